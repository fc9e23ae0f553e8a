# NMOS pair with grounded sources, ABBA with dummies
cell: nmos_common_centroid
kit: ihp-sg13g2
groups:
  - name: pair
    device: sg13_hv_nmos
    w: 2u
    l: 1u
    fingers: 2
    members:
      MA: {d: DA, g: GA, s: VSS}
      MB: {d: DB, g: GB, s: VSS}
    pattern: common_centroid
    dummies: 1
ring: {kind: substrate, net: VSS}
ports: [DA, DB, GA, GB, VSS]
