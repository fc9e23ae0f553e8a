"""Two-tone intermodulation"""

import numpy as np

from . import MeasureError
from .spectrum import spectrum


def imd_suppression_db(time, vout, f1, f2, points=2000, order=3, end=None):
    """Smaller of the products at f2 -+ f1 against the largest other p f2 +- q f1, in dB

    The window is one period of f1, so f2 must be a whole multiple of f1.
    """
    ratio = f2 / f1
    if abs(ratio - round(ratio)) > 1e-9 or round(ratio) <= order:
        raise MeasureError(f"f2 {f2:g} Hz is not a multiple of f1 {f1:g} Hz above {order}")
    amplitude = spectrum(time, vout, 1 / f1, points, end)
    bin_of = {}
    for p in range(1, order + 1):
        for q in range(1, order + 1):
            for sign in (-1, 1):
                bin_of[(p, sign * q)] = p * round(ratio) + sign * q
    if max(bin_of.values()) >= len(amplitude):
        raise MeasureError(f"{points} points do not reach the highest product")

    # wanted and unwanted products
    wanted = min(amplitude[bin_of[(1, -1)]], amplitude[bin_of[(1, 1)]])
    unwanted = max(amplitude[index] for key, index in bin_of.items() if key not in ((1, -1), (1, 1)))
    if not wanted > 0:
        raise MeasureError("no product at f2 - f1 or f2 + f1")
    if not unwanted > 0:
        raise MeasureError("no intermodulation product at all, so the suppression is unbounded")
    return 20 * float(np.log10(wanted / unwanted))
