"""Spectrum over a window"""

import numpy as np

from . import MeasureError, covers, increasing


def spectrum(time, values, length, points, end=None):
    """Amplitude at each multiple of 1/length over the last length of the record

    The record is resampled by linear interpolation at points uniform samples, the last one
    length/points before the window's end, so that the window is exactly periodic.
    """
    if len(time) < 2:
        raise MeasureError("too few points for a spectrum")
    increasing(time, "time")
    end = float(time[-1] if end is None else end)
    start = end - length
    covers(time, start, end, slack=length * 1e-6)
    uniform = start + length * np.arange(points) / points
    samples = np.interp(uniform, time, values)
    return np.abs(np.fft.rfft(samples)) * 2 / points
