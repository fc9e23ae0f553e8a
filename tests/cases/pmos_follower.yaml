# PMOS gate follower with its n-well on its source and its drain on the ring's net, and an
# always-on PMOS from its output with the gate on the ring's net
cell: pmos_follower
kit: ihp-sg13g2
groups:
  - name: follower
    device: sg13_hv_pmos
    nwell: OUT
    w: 4u
    l: 1u
    fingers: 2
    members:
      MF: {d: VSS, g: IN, s: OUT}
      MS: {d: X, g: VSS, s: OUT}
    ratio: [2, 1]
    pattern: row
    dummies: 1
ring: {kind: substrate, net: VSS}
ports: [IN, OUT, X, VSS]
