# NMOS and PMOS rows with a tap strip after every four unit places
cell: tap_rows
kit: ihp-sg13g2
groups:
  - name: nrow
    device: sg13_hv_nmos
    w: 2u
    l: 1u
    fingers: 3
    members:
      MA: {d: DA, g: G, s: VSS}
      MB: {d: DB, g: G, s: VSS}
    pattern: interdigitated
    dummies: 1
    taps: 4
  - name: prow
    device: sg13_hv_pmos
    nwell: VDD
    w: 2u
    l: 1u
    fingers: 4
    members:
      MC: {d: DC, g: H, s: VDD}
      MD: {d: DD, g: H, s: VDD}
    pattern: common_centroid
    dummies: 1
    taps: 5
ring: {kind: substrate, net: VSS}
ports: [DA, DB, DC, DD, G, H, VDD, VSS]
