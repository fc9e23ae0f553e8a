# Two PMOS gate followers in a chain, each n-well on its own source: drains on the ring's net,
# and the second follower's gate on the first one's source and well
cell: split_well_chain
kit: ihp-sg13g2
groups:
  - name: chain
    device: sg13_hv_pmos
    w: 4u
    l: 1u
    fingers: 2
    members:
      MA: {d: VSS, g: IN, s: X}
      MB: {d: VSS, g: X, s: OUT}
    pattern: split_well
    dummies: 1
ring: {kind: substrate, net: VSS}
ports: [IN, X, OUT, VSS]
