"""Settling after power-down release"""

import numpy as np

from . import MeasureError, covers, increasing
from .release import release_time


def settling(time, pd, vout, hand_full_scale, band=0.01, window=1e-6, least=0.1, end=None):
    """Time from the PD release until vout stays within the band about its final value, in s"""
    if len(time) < 2:
        raise MeasureError("too few points for settling")
    increasing(time, "time")
    release = release_time(time, pd)
    end = float(time[-1] if end is None else end)
    covers(time, release, end, slack=1e-12)
    if end - window < release:
        raise MeasureError(f"the last {window:g} s of the record start before the release")

    # final value over the last window, weighted by time
    inside = (time >= end - window) & (time <= end)
    start_value = np.interp(end - window, time, vout)
    stretch = np.concatenate(([end - window], time[inside]))
    values = np.concatenate(([start_value], vout[inside]))
    final = float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(stretch)) / window)
    if final * np.sign(hand_full_scale) < 0:
        raise MeasureError(f"final output {final * 1e3:.4g} mV has the opposite sign of the hand "
                           f"full scale {hand_full_scale * 1e3:.4g} mV, so there is no product to settle to")
    if final * np.sign(hand_full_scale) < least * abs(hand_full_scale):
        raise MeasureError(f"final output {final * 1e3:.4g} mV is under {least:.0%} of the hand "
                           f"full scale {hand_full_scale * 1e3:.4g} mV, so there is no product to settle to")

    # last point outside the band after the release
    limit = band * abs(final)
    error = np.abs(vout - final)
    after = np.flatnonzero((time >= release) & (time <= end))
    outside = after[error[after] > limit]
    if not outside.size:
        return 0.0
    index = outside[-1]
    if index == after[-1]:
        raise MeasureError(f"output is still outside {band:.0%} of its final value at the end")

    # interpolate the return into the band
    fraction = (error[index] - limit) / (error[index] - error[index + 1])
    leaves = time[index] + fraction * (time[index + 1] - time[index])
    return float(leaves - release)
