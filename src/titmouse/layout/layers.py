"""SG13G2 layers and drawing rules"""

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_LABEL = (8, 25)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_LABEL = (10, 25)
NWELL = (31, 0)
NBULAY = (32, 0)
THICKGATEOX = (44, 0)
MIM = (36, 0)
METAL5 = (67, 0)
METAL5_LABEL = (67, 25)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPMETAL1_LABEL = (126, 25)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
TOPMETAL2_LABEL = (134, 25)

# sizes in nm
CONT_SIZE = 160
CONT_PITCH = 340
CONT_IN_POLY = 70
VIA1_SIZE = 190
VIA1_PAD = 290          # Metal1 and Metal2 pad over one Via1
TRACK_WIDTH = 300
TRACK_PITCH = 600

RING_WIDTH = 360
RING_PSD_MARGIN = 30
RING_TO_GATEOX = 300    # ring's inner edge outside the group's ThickGateOx box
RING_TO_METAL = 400     # ring's inner edge outside the group's routing

WALL_WIDTH = 840        # n-well wall of an isolated p-well
WALL_TO_TIE = 400       # wall's inner edge outside the p-well tie ring
WALL_TO_RING = 500      # substrate ring outside the wall and nBuLay

NWELL_OVER_TAP = 310    # n-well beyond the n+ well ring
NWELL_TO_TIE = 620      # n-well to a p+ substrate tie

UNIT_GAP = 600          # Activ to Activ between units of a group
GATE_CONTACT_DROP = 600 # poly drawn this far below the Activ for the gate contact
BLOCK_SPACE = 3000      # between the blocks of a cell with several groups

CAP_TO_RING = 1000      # array's outer metal to the substrate ring

CAP_GAP = 1800          # MIM to MIM between units, above TM1.b with the PCell's 20 nm of TopMetal1 overhang
TOPMETAL1_WIDTH = 1640  # TM1.a
TOPMETAL1_SPACE = 1640  # TM1.b
TOPMETAL2_WIDTH = 2000  # TM2.a
TOPMETAL2_SPACE = 2000  # TM2.b
TOPVIA1_SIZE = 420
TOPVIA1_IN_METAL5 = 100
TOPVIA1_IN_TOPMETAL1 = 420
TOPVIA1_TO_MIM = 1200   # a dummy's tie via outside its own MIM, clear of MIM.d and Magic's via-to-Vmim rule
TOPVIA2_SIZE = 900
TOPVIA2_ENCLOSURE = 500 # TopMetal1 and TopMetal2 around a TopVia2
CAP_BUS_WIDTH = 2000    # TopMetal1 bus of a member's tops
CAP_BUS_CLEARANCE = 5000  # outer TopMetal1 to the first bus, kept wide to cut the bus's coupling to the bottom plate
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_LABEL = (30, 25)
VIA2_SIZE = 190
VIA2_PAD = 290          # Metal2 and Metal3 pad over one Via2
NWELL_SPACE = 1800      # NW.b1, between the wells of a split-well pair
BUS_CLEARANCE = 600     # a split-well pair's Metal3 buses outside its wells
SOURCE_RISER_OFFSET = 800
STACK_METAL2_PAD = 400  # Metal2 between a Via1 and the Via2 on it, 0.16 um2 against M2.d's 0.144
STRIP_TO_PSD = 300      # n+ tap strip of a PMOS row to the row's pSD
METAL4 = (50, 0)
METAL4_LABEL = (50, 25)
VIA3 = (49, 0)
VIA4 = (66, 0)
VIA_SIZE = 190          # V1.a to V4.a
VIA_SPACE = 220         # V1.b to V4.b
VIA_IN_METAL = 50       # endcap enclosure of a via, V1.c1, Vn.c1 and Mn.c1
STACK_PAD = 800         # Metal1 to Metal4 pad of a 2 by 2 via stack
METAL5_WIDE_SPACE = 600 # M5.f, the dummy frame to the members' bottom plate
CAP_STRAP_WIDTH = 800   # Metal4 strap of a cap array's bottom plate
CAP_STRAP_REACH = 1000  # the strap beyond the array's Metal5, where its label sits
