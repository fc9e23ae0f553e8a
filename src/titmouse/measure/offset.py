"""Fixed-point offsets"""

import numpy as np

from . import MeasureError


def offset_pct_fs(levels, vout, v1, v2, scale):
    """Output sampled at the grid point (v1, v2), signed, in % of full scale"""
    levels = np.asarray(levels)
    first, second = np.flatnonzero(np.isclose(levels, v1)), np.flatnonzero(np.isclose(levels, v2))
    if not first.size or not second.size:
        raise MeasureError(f"({v1:+g}, {v2:+g}) is not a grid point")
    return 100 * float(vout[first[0], second[0]]) / scale
