# NMOS source follower in an isolated p-well on its source: drain on the n-well wall's net,
# a sink to the ring's net in the same well, and an always-on device with its gate on the wall's net
cell: isolated_follower
kit: ihp-sg13g2
groups:
  - name: follower
    device: sg13_hv_nmos
    isolated: {pwell: OUT, nwell: VDD}
    w: 3u
    l: 1u
    fingers: 2
    members:
      MF: {d: VDD, g: IN, s: OUT}
      MB: {d: OUT, g: VB, s: VSS}
      MS: {d: X, g: VDD, s: OUT}
    pattern: row
    dummies: 1
ring: {kind: substrate, net: VSS}
ports: [IN, VB, OUT, X, VDD, VSS]
