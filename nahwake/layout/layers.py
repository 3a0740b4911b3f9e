# ===========================================================================
#  layers.py              SG13G2 drawing layers and grid
# ===========================================================================
# Layer and datatype pairs follow the kit's sg13g2.lyp layer properties.

import klayout.db as db

DBU = 0.001
GRID = 0.005

# ---------------------------------------------------------------------------
#  Front end
# ---------------------------------------------------------------------------
ACTIV       = (1, 0)
ACTIV_PIN   = (1, 2)
GATPOLY     = (5, 0)
GATPOLY_PIN = (5, 2)
CONT        = (6, 0)
NSD         = (7, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
SALBLOCK    = (28, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
SUBSTRATE   = (40, 0)
THICKGATEOX = (44, 0)
RES         = (24, 0)
POLYRES     = (128, 0)
EXTBLOCK    = (111, 0)
RECOG       = (99, 0)

# ---------------------------------------------------------------------------
#  Back end
# ---------------------------------------------------------------------------
METAL1         = (8, 0)
METAL1_PIN     = (8, 2)
METAL1_TEXT    = (8, 25)
VIA1           = (19, 0)
METAL2         = (10, 0)
METAL2_PIN     = (10, 2)
METAL2_TEXT    = (10, 25)
VIA2           = (29, 0)
METAL3         = (30, 0)
METAL3_PIN     = (30, 2)
METAL3_TEXT    = (30, 25)
VIA3           = (49, 0)
METAL4         = (50, 0)
METAL4_PIN     = (50, 2)
METAL4_TEXT    = (50, 25)
VIA4           = (66, 0)
METAL5         = (67, 0)
METAL5_PIN     = (67, 2)
METAL5_TEXT    = (67, 25)
MIM            = (36, 0)
VMIM           = (129, 0)
TOPVIA1        = (125, 0)
TOPMETAL1      = (126, 0)
TOPMETAL1_PIN  = (126, 2)
TOPMETAL1_TEXT = (126, 25)
TOPMETAL2      = (134, 0)
IND            = (27, 0)
BOUNDARY       = (189, 0)


def layer(layout, pair):
    """Layer index of a (layer, datatype) pair in a layout."""
    return layout.layer(*pair)


def um(value):
    """Database units of a length in micrometres, on the manufacturing grid."""
    steps = round(value / GRID)
    return int(round(steps * GRID / DBU))
