"""Bilinear fit of the dc transfer"""

from dataclasses import dataclass

import numpy as np

from . import MeasureError

SPAN = 0.2


@dataclass
class Fit:
    """VO = k v1 v2 + a v1 + b v2 + c"""

    k: float
    a: float
    b: float
    c: float
    residual: np.ndarray


def bilinear(v1, v2, vout):
    """Least-squares fit over the samples"""
    v1, v2, vout = (np.ravel(np.asarray(values, dtype=float)) for values in (v1, v2, vout))
    if not len(v1) == len(v2) == len(vout):
        raise MeasureError("inputs and output differ in length")
    design = np.column_stack((v1 * v2, v1, v2, np.ones_like(v1)))
    if len(vout) < 4 or np.linalg.matrix_rank(design) < 4:
        raise MeasureError("the samples do not determine a bilinear fit")
    coefficients, *_ = np.linalg.lstsq(design, vout, rcond=None)
    k, a, b, c = (float(value) for value in coefficients)
    return Fit(k, a, b, c, vout - design @ coefficients)


def full_scale(fit):
    """|k| times the full-scale square, refused when the fit holds no product"""
    scale = abs(fit.k) * SPAN * SPAN
    if not scale > 0:
        raise MeasureError("fitted constant is zero, so there is no full scale")
    return scale


def nonlinearity_pct_fs(residual, scale):
    """Largest residual of either sign, in % of full scale"""
    return 100 * float(np.max(np.abs(residual))) / scale


def constant_error_pct(k, hand):
    if not np.isfinite(hand) or hand == 0:
        raise MeasureError(f"hand constant {hand} is not a finite, non-zero number")
    return 100 * (k / hand - 1)
