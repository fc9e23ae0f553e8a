# NMOS differential pair, ABAB
cell: nmos_interdigitated
kit: ihp-sg13g2
groups:
  - name: pair
    device: sg13_hv_nmos
    w: 2u
    l: 1u
    fingers: 2
    members:
      MA: {d: DA, g: GA, s: S}
      MB: {d: DB, g: GB, s: S}
    pattern: interdigitated
ring: {kind: substrate, net: VSS}
ports: [DA, DB, GA, GB, S, VSS]
