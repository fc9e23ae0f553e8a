"""Linear range of the OTA"""

import numpy as np

from . import MeasureError, increasing

ZERO = 1e-9


def linear_range(v, current, tolerance=0.01):
    """Smaller of the two sides' input spans over which the chord gm stays within tolerance of gm0, in V"""
    v, current = np.asarray(v, dtype=float), np.asarray(current, dtype=float)
    if len(v) != len(current):
        raise MeasureError(f"{len(v)} input points against {len(current)} currents")
    if len(v) < 5:
        raise MeasureError(f"{len(v)} sweep points, fewer than 5")
    if not np.all(np.isfinite(v)) or not np.all(np.isfinite(current)):
        raise MeasureError("the sweep holds a value that is not finite")
    increasing(v, "input", strict=True)

    # point at zero and one on either side
    zero = np.flatnonzero(np.abs(v) <= ZERO)
    if not zero.size:
        raise MeasureError(f"no sweep point within {ZERO:g} V of 0")
    center = zero[0]
    if center == 0:
        raise MeasureError("no sweep point below 0")
    if center == len(v) - 1:
        raise MeasureError("no sweep point above 0")

    # small-signal gm from the neighbours of zero
    gm0 = (current[center + 1] - current[center - 1]) / (v[center + 1] - v[center - 1])
    if not np.isfinite(gm0) or gm0 == 0:
        raise MeasureError(f"small-signal gm at 0 is {gm0:.4g} S")

    # walk out from zero on each side
    spans = []
    for side in (np.arange(center - 1, -1, -1), np.arange(center + 1, len(v))):
        chord = (current[side] - current[center]) / (v[side] - v[center])
        failed = np.flatnonzero(np.abs(chord - gm0) > tolerance * abs(gm0))
        if not failed.size:
            spans.append(abs(v[side[-1]]))
        elif failed[0] == 0:
            spans.append(0.0)
        else:
            spans.append(abs(v[side[failed[0] - 1]]))
    return float(min(spans))
