# PMOS differential pair, ABBA with dummies
cell: pmos_common_centroid
kit: ihp-sg13g2
groups:
  - name: pair
    device: sg13_hv_pmos
    nwell: VDD
    w: 4u
    l: 1u
    fingers: 2
    members:
      MA: {d: DA, g: GA, s: S}
      MB: {d: DB, g: GB, s: S}
    pattern: common_centroid
    dummies: 1
ring: {kind: substrate, net: VSS}
ports: [DA, DB, GA, GB, S, VDD, VSS]
