# NMOS mirror 1:2:4 from one unit size, input in the middle
cell: nmos_mirror
kit: ihp-sg13g2
groups:
  - name: mirror
    device: sg13_hv_nmos
    w: 2u
    l: 2u
    fingers: 2
    members:
      IN: {d: G, g: G, s: VSS}
      OA: {d: OA, g: G, s: VSS}
      OB: {d: OB, g: G, s: VSS}
    ratio: [1, 2, 4]
    pattern: common_centroid
    dummies: 1
ring: {kind: substrate, net: VSS}
ports: [G, OA, OB, VSS]
