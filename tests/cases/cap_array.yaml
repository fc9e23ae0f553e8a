# Three cap_cmim members in a 1:2:4 common centroid row inside a ring of dummy units
cell: cap_array
kit: ihp-sg13g2
groups:
  - name: caps
    device: cap_cmim
    w: 5u
    l: 5u
    members: {CA: {top: A, bottom: BOT}, CB: {top: B, bottom: BOT}, CC: {top: C, bottom: BOT}}
    ratio: [1, 2, 4]
    pattern: common_centroid
    dummies: 1
ring: {kind: substrate, net: VSS}
ports: [A, B, C, BOT, VSS]
