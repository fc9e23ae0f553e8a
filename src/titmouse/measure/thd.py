"""Total harmonic distortion"""

import numpy as np

from . import MeasureError
from .spectrum import spectrum


def thd_pct(time, vout, frequency, periods=4, points=256, harmonics=10, end=None):
    """Harmonics 2 to 10 against the fundamental over the last whole periods, in %"""
    amplitude = spectrum(time, vout, periods / frequency, periods * points, end)
    fundamental = amplitude[periods]
    if not fundamental > 0:
        raise MeasureError("no fundamental in the window")
    distortion = amplitude[periods * np.arange(2, harmonics + 1)]
    return 100 * float(np.sqrt(np.sum(distortion ** 2))) / float(fundamental)
