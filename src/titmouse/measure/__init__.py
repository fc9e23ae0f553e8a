"""Bench measurements"""

import os

# Keep numpy's BLAS to one thread. Its pool spins up at import and burns a core-second in
# every post step, which runs once for each corner and sample, for fits of 81 points.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402


class MeasureError(Exception):
    """Data from which a figure cannot be formed, which fails the bench"""


def increasing(values, name, strict=False):
    """Refuse a scale that runs backwards (or repeats, when strict)"""
    steps = np.diff(values)
    bad = np.flatnonzero(steps <= 0 if strict else steps < 0)
    if bad.size:
        index = bad[0] + 1
        raise MeasureError(f"{name} {'does not rise' if strict else 'falls'} at point {index + 1} "
                           f"({values[index - 1]:.9g} to {values[index]:.9g})")


def covers(time, start, stop, slack):
    """Refuse a record that does not span start to stop"""
    if time[0] > start + slack:
        raise MeasureError(f"record starts at {time[0]:.9g} s, after the window's start {start:.9g} s")
    if time[-1] < stop - slack:
        raise MeasureError(f"record ends at {time[-1]:.9g} s, before {stop:.9g} s")
