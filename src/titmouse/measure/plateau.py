"""Grid plateaus of the dc bench"""

import numpy as np

from . import MeasureError

LEVELS = np.linspace(-0.2, 0.2, 9)
TOLERANCE = 0.5e-3
HOLD = 10e-3

# A diagonal ramp between two plateaus crosses grid points on the way, and a time point that
# happens to fall there would read as a plateau of its own. Runs shorter than 1 us are dropped
# for that reason, which is far shorter than the bench's 5 us plateaus.
SHORTEST = 1e-6

# The file holds nine significant digits, 0.1 ns at 10 ms, so the hold is tested with 1 ns slack.
SLACK = 1e-9


def grid_samples(time, vin1, vin2, vout, release, levels=LEVELS, tolerance=TOLERANCE, hold=HOLD,
                 shortest=SHORTEST):
    """(vin1, vin2, vout) at the end of each grid point's plateau, as arrays [v1 index, v2 index]"""
    levels = np.asarray(levels, dtype=float)
    count = len(levels)

    # label each time point with its grid point, -1 off the grid
    first, second = _nearest(vin1, levels, tolerance), _nearest(vin2, levels, tolerance)
    label = np.where((first >= 0) & (second >= 0), first * count + second, -1)

    # split into runs of one label
    edges = np.flatnonzero(np.diff(label)) + 1
    starts = np.concatenate(([0], edges))
    ends = np.concatenate((edges, [len(label)])) - 1

    # keep the runs that start after the hold and last long enough
    found = {}
    for start, end in zip(starts, ends):
        if label[start] < 0 or time[start] - release < hold - SLACK:
            continue
        if time[end] - time[start] < shortest - SLACK:
            continue
        found.setdefault(int(label[start]), []).append(end)

    # demand every grid point exactly once
    missing = [cell for cell in range(count * count) if cell not in found]
    repeated = [cell for cell, runs in found.items() if len(runs) > 1]
    if missing or repeated:
        def names(cells):
            shown = ", ".join(f"({levels[cell // count]:+.3g}, {levels[cell % count]:+.3g})"
                              for cell in cells[:4])
            return shown + (f" and {len(cells) - 4} more" if len(cells) > 4 else "")
        reasons = []
        if missing:
            reasons.append(f"{len(missing)} grid points not found after the hold: {names(missing)}")
        if repeated:
            reasons.append(f"{len(repeated)} grid points found twice: {names(repeated)}")
        raise MeasureError("; ".join(reasons))

    index = np.array([found[cell][0] for cell in range(count * count)]).reshape(count, count)
    return vin1[index], vin2[index], vout[index]


def _nearest(values, levels, tolerance):
    """Index of the level within tolerance of each value, -1 if none"""
    step = levels[1] - levels[0]
    index = np.rint((values - levels[0]) / step).astype(int)
    inside = (index >= 0) & (index < len(levels))
    clipped = np.clip(index, 0, len(levels) - 1)
    near = inside & (np.abs(values - levels[clipped]) <= tolerance)
    return np.where(near, clipped, -1)
