"""Power-down release"""

import numpy as np

from . import MeasureError


def release_time(time, pd):
    """First time PD falls through half its high level, interpolated"""
    if len(time) < 2:
        raise MeasureError("too few points for a PD edge")
    high = float(np.max(pd))
    half = high / 2
    if high <= 0 or pd[0] < half:
        raise MeasureError(f"no PD release edge (PD starts at {pd[0]:.4g} V, highest {high:.4g} V)")
    below = np.flatnonzero(pd < half)
    if not below.size:
        raise MeasureError(f"no PD release edge (PD never falls below {half:.4g} V)")

    # interpolate between the last point above and the first below
    index = below[0]
    fraction = (pd[index - 1] - half) / (pd[index - 1] - pd[index])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))
