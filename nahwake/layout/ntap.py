# ===========================================================================
#  ntap.py                NWell tie primitive
# ===========================================================================

from nahwake.layout.layers import NWELL, um
from nahwake.layout.ptap import tie

# ---------------------------------------------------------------------------
#  Rules (um)
# ---------------------------------------------------------------------------
NWELL_OVER     = 0.24    # NW.e
NWELL_SIDE_MIN = 0.62    # NW.a


def ntap(layout, width, height):
    """An n+ tie with an Activ of width x height (um) in its own NWell."""
    return tie(layout, "ntap", width, height, NWELL, um(NWELL_OVER), um(NWELL_SIDE_MIN))
