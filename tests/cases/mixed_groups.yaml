# NMOS, PMOS and isolated NMOS groups stacked in one ring
cell: mixed_groups
kit: ihp-sg13g2
groups:
  - name: n1
    device: sg13_hv_nmos
    w: 1u
    l: 0.6u
    fingers: 1
    members: {M1: {d: A, g: B, s: VSS}, M2: {d: B, g: B, s: VSS}}
    pattern: common_centroid
    ratio: [2, 2]
    dummies: 1
  - name: p1
    device: sg13_hv_pmos
    nwell: VDD
    w: 2u
    l: 0.5u
    members: {M3: {d: C, g: D, s: VDD}, M4: {d: D, g: D, s: VDD}}
    pattern: interdigitated
    ratio: [3, 3]
  - name: i1
    device: sg13_hv_nmos
    isolated: {pwell: E, nwell: F}
    w: 3u
    l: 2u
    members: {M5: {d: G, g: H, s: E}, M6: {d: I, g: H, s: E}, M7: {d: J, g: H, s: E}}
    ratio: [2, 1, 2]
    pattern: common_centroid
ring: {kind: substrate, net: VSS}
ports: [A, B, C, D, E, F, G, H, I, J, VDD, VSS]
