# A PMOS diode on the ring's net under a PMOS follower, each n-well on its own source: the
# follower's drain on the diode's source and well, the diode's drain and gate on the ring's net
cell: split_well_stack
kit: ihp-sg13g2
groups:
  - name: stack
    device: sg13_hv_pmos
    w: 4u
    l: 1u
    fingers: 2
    members:
      MA: {d: VSS, g: VSS, s: X}
      MB: {d: X, g: IN, s: OUT}
    pattern: split_well
    dummies: 1
ring: {kind: substrate, net: VSS}
ports: [IN, X, OUT, VSS]
