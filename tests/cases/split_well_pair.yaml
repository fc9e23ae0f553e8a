# PMOS followers, each n-well on its own source, ABBA over four wells
cell: split_well_pair
kit: ihp-sg13g2
groups:
  - name: followers
    device: sg13_hv_pmos
    w: 4u
    l: 1u
    fingers: 4
    members:
      MA: {d: D, g: GA, s: SA}
      MB: {d: D, g: GB, s: SB}
    pattern: split_well
    dummies: 1
ring: {kind: substrate, net: VSS}
ports: [D, GA, GB, SA, SB, VSS]
