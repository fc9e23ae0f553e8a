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
