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
    final = time_mean(time, vout, end - window, end)
    if final * np.sign(hand_full_scale) < 0:
        raise MeasureError(f"final output {final * 1e3:.4g} mV has the opposite sign of the hand "
                           f"full scale {hand_full_scale * 1e3:.4g} mV, so there is no product to settle to")
    if final * np.sign(hand_full_scale) < least * abs(hand_full_scale):
        raise MeasureError(f"final output {final * 1e3:.4g} mV is under {least:.0%} of the hand "
                           f"full scale {hand_full_scale * 1e3:.4g} mV, so there is no product to settle to")

    return band_entry(time, vout, final, band, release, end, "output") - release


def time_mean(time, values, start, end):
    """Mean of values from start to end, weighted by time, with the value at start interpolated"""
    inside = (time > start) & (time <= end)
    stretch = np.concatenate(([start], time[inside]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside]))
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(stretch)) / (end - start))


def band_entry(time, values, final, band, start, end, what):
    """Time after which values stay within the band about final, from start to end, in s

    start itself when they never leave it; the last return into the band is interpolated.
    """
    limit = band * abs(final)
    error = np.abs(values - final)
    after = np.flatnonzero((time >= start) & (time <= end))
    if not after.size:
        raise MeasureError(f"no point after {start:.9g} s")
    outside = after[error[after] > limit]
    if not outside.size:
        return float(start)
    index = outside[-1]
    if index == after[-1]:
        raise MeasureError(f"{what} is still outside {band:.0%} of its final value at the end")
    fraction = (error[index] - limit) / (error[index] - error[index + 1])
    return float(time[index] + fraction * (time[index + 1] - time[index]))
