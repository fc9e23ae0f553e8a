# Multiplier triode pair in an isolated p-well, 60 um2 of gate a device
cell: triode_pair
kit: ihp-sg13g2
groups:
  - name: triode
    device: sg13_hv_nmos
    isolated: {pwell: VREF, nwell: VDD}
    w: 5u
    l: 6u
    fingers: 2
    members:
      MP: {d: V1, g: GP, s: P}
      MN: {d: V1, g: GN, s: N}
    pattern: common_centroid
    dummies: 1
ring: {kind: substrate, net: VSS}
ports: [V1, GP, GN, P, N, VREF, VDD, VSS]
