# Minimum-size NMOS row of three members, 1:2:1
cell: nmos_row
kit: ihp-sg13g2
groups:
  - name: row
    device: sg13_hv_nmos
    w: 0.3u
    l: 0.6u
    members:
      MA: {d: DA, g: G, s: S}
      MB: {d: DB, g: G, s: S}
      MC: {d: DC, g: G, s: S}
    ratio: [1, 2, 1]
    pattern: row
    dummies: 2
ring: {kind: substrate, net: VSS}
ports: [DA, DB, DC, G, S, VSS]
