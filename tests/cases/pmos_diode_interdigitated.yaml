# Shortest PMOS pair with one member diode-connected, ABAB
cell: pmos_diode_interdigitated
kit: ihp-sg13g2
groups:
  - name: pair
    device: sg13_hv_pmos
    nwell: VDD
    w: 0.3u
    l: 0.5u
    fingers: 2
    members:
      MA: {d: A, g: A, s: VDD}
      MB: {d: B, g: A, s: VDD}
    pattern: interdigitated
    dummies: 1
ring: {kind: substrate, net: VSS}
ports: [A, B, VDD, VSS]
