"""Supply current"""

import numpy as np

from . import MeasureError


def largest(current, points=81):
    """Largest current over the sweep, in the file's unit"""
    if len(current) != points:
        raise MeasureError(f"{len(current)} sweep points, not {points}")
    return float(np.max(current))
