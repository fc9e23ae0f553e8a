"""Bias start-up and power-down release"""

import numpy as np

from . import MeasureError, covers, increasing
from .settling import band_entry, time_mean

WINDOW = 2e-6
BAND = 0.01
SKIP = 1e-6

# The file holds nine significant digits, so a span's start is tested with 1 ps slack.
SLACK = 1e-12


def _record(time, *vectors):
    time = np.asarray(time, dtype=float)
    vectors = [np.asarray(vector, dtype=float) for vector in vectors]
    if any(len(vector) != len(time) for vector in vectors):
        raise MeasureError("vectors differ in length from the time scale")
    if len(time) < 2:
        raise MeasureError("too few points")
    increasing(time, "time")
    return time, vectors


def window_mean(time, values, window=WINDOW):
    """Time-weighted mean over the last window of the record"""
    time, (values,) = _record(time, values)
    end = float(time[-1])
    start = end - window
    covers(time, start, end, slack=SLACK)
    return time_mean(time, values, start, end)


def final_current(time, iout, release, window=WINDOW):
    """Mean output current over the last window, which must follow the release, in A"""
    time, (iout,) = _record(time, iout)
    if time[-1] - window < release:
        raise MeasureError(f"the last {window * 1e6:g} us of the record start before the release "
                           f"at {release * 1e6:.6g} us")
    final = window_mean(time, iout, window)
    if not final > 0:
        raise MeasureError(f"final current {final * 1e6:.4g} uA is not positive")
    return final


def release_settling(time, iout, release, final, band=BAND):
    """Time from the release until iout stays within the band about the final current, in s"""
    time, (iout,) = _record(time, iout)
    if not np.any(time >= release):
        raise MeasureError("no point after the release")
    return band_entry(time, iout, final, band, release, float(time[-1]), "output current") - release


def asserted_until(time, pd, tolerance=1e-6):
    """Last time PD still lies within the tolerance (V) of its high level, before the release edge

    The gates that PD drives draw a displacement current as soon as PD moves, which is not the
    power-down current.
    """
    time, (pd,) = _record(time, pd)
    high = float(np.max(pd))
    below = np.flatnonzero(pd < high - tolerance)
    if high <= tolerance or not below.size or below[0] == 0:
        raise MeasureError(f"PD is not asserted at the start and then released (highest {high:.4g} V)")
    return float(time[below[0] - 1])


def powered_down_current(time, idd, release, skip=SKIP):
    """Largest |idd| from skip after the record's start up to the release, in A"""
    time, (idd,) = _record(time, idd)
    span = (time >= time[0] + skip - SLACK) & (time <= release)
    if not span.any():
        raise MeasureError(f"no point between {(time[0] + skip) * 1e6:.6g} us and the release "
                           f"at {release * 1e6:.6g} us")
    return float(np.max(np.abs(idd[span])))


def started(time, iout, final, band=BAND, window=WINDOW):
    """1 if the mean current over the last window lies within the band about final, else 0"""
    mean = window_mean(time, iout, window)
    return 1 if abs(mean - final) <= band * abs(final) else 0
