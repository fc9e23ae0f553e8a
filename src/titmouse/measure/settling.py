"""Settling after power-down release"""

import numpy as np

from . import MeasureError, covers, increasing
from .release import release_time

# The run's last window must lie within this share of the band about the final product, and
# move by no more than it, or the run ended before VO settled.
STILL = 0.1


def released_product(pd, vout, released=1e-9):
    """Output at the deck's DC point with PD released, from a sweep of one point at PD = 0 V, in V"""
    if len(pd) != 1:
        raise MeasureError(f"{len(pd)} DC points, not the one with PD released")
    if abs(pd[0]) > released:
        raise MeasureError(f"the DC point has PD at {pd[0]:.6g} V, not released at 0 V")
    return float(vout[0])


def settling(time, pd, vout, final, hand_full_scale, band=0.01, window=1e-6, least=0.1, end=None):
    """Time from the PD release until vout stays within the band about the final product, in s

    final is the output at the DC point with PD released. Over the run's last window vout must
    lie within STILL of the band about it and move by no more than that.
    """
    if len(time) < 2:
        raise MeasureError("too few points for settling")
    increasing(time, "time")
    release = release_time(time, pd)
    end = float(time[-1] if end is None else end)
    covers(time, release, end, slack=1e-12)
    if end - window < release:
        raise MeasureError(f"the last {window:g} s of the record start before the release")
    if not np.isfinite(final):
        raise MeasureError(f"final product {final} is not a number")
    if final * np.sign(hand_full_scale) < 0:
        raise MeasureError(f"final output {final * 1e3:.4g} mV has the opposite sign of the hand "
                           f"full scale {hand_full_scale * 1e3:.4g} mV, so there is no product to settle to")
    if final * np.sign(hand_full_scale) < least * abs(hand_full_scale):
        raise MeasureError(f"final output {final * 1e3:.4g} mV is under {least:.0%} of the hand "
                           f"full scale {hand_full_scale * 1e3:.4g} mV, so there is no product to settle to")

    # the end of the run must have settled on the final product
    still = STILL * band * abs(final)
    start = end - window
    _, last = window_samples(time, vout, start, end)
    if np.ptp(last) > still:
        raise MeasureError(f"output still moves by {np.ptp(last) / abs(final):.3%} of the final product "
                           f"over the last {window * 1e6:g} us, more than {STILL:.0%} of the band")
    offset = time_mean(time, vout, start, end) - final
    if abs(offset) > still:
        raise MeasureError(f"output over the last {window * 1e6:g} us lies {offset / abs(final):+.3%} from "
                           f"the final product, more than {STILL:.0%} of the band")

    return band_entry(time, vout, final, band, release, end, "output") - release


def window_samples(time, values, start, end):
    """Times and values from start to end, with the values at both ends interpolated"""
    inside = (time > start) & (time < end)
    stretch = np.concatenate(([start], time[inside], [end]))
    return stretch, np.interp(stretch, time, values)


def time_mean(time, values, start, end):
    """Mean of values from start to end, weighted by time"""
    stretch, samples = window_samples(time, values, start, end)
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
