# PMOS mirror 1:3:3 from one unit size
cell: pmos_mirror
kit: ihp-sg13g2
groups:
  - name: mirror
    device: sg13_hv_pmos
    nwell: VDD
    w: 4u
    l: 2u
    fingers: 2
    members:
      IN: {d: G, g: G, s: VDD}
      OA: {d: OA, g: G, s: VDD}
      OB: {d: OB, g: G, s: VDD}
    ratio: [1, 3, 3]
    pattern: common_centroid
    dummies: 1
ring: {kind: substrate, net: VSS}
ports: [G, OA, OB, VDD, VSS]
