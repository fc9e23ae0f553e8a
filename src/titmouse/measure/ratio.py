"""Constant against supply"""

import numpy as np

from . import MeasureError
from .wrdata import numbers, text_lines

HEADER = ["vdd", "gm", "kn_wl"]
SUPPLIES = (3.0, 3.3)
SUPPLY_TOLERANCE = 1e-3


def read_rows(path):
    """Rows of vdd, gm and K_N W/L as the deck echoes them"""
    lines = text_lines(path)
    if lines[0].split() != HEADER:
        raise MeasureError(f"first line is {lines[0].strip()!r}, not {' '.join(HEADER)!r}")

    # rows of three finite numbers, gm and K_N W/L positive
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        row = numbers(line, number, len(HEADER))
        for name, value in zip(HEADER, row):
            if not np.isfinite(value):
                raise MeasureError(f"line {number}: {name} is {value}")
            if name != "vdd" and value <= 0:
                raise MeasureError(f"line {number}: {name} {value:.6g} is not positive")
        rows.append(row)
    if not rows:
        raise MeasureError("header but no data rows")
    return rows


def ratio_at(rows, vdd, tolerance=SUPPLY_TOLERANCE):
    """gm / (K_N W/L) of the one row at this supply, in V"""
    found = [row for row in rows if abs(row[0] - vdd) <= tolerance]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} rows for VDD {vdd:g} V, not 1")
    _, gm, kn_wl = found[0]
    return gm / kn_wl


def ratio_error_pct(hand, ratio):
    """Error of k = K_N W/L loss / gm against the hand ratio, in %"""
    if not np.isfinite(hand) or hand <= 0:
        raise MeasureError(f"hand ratio {hand} is not a finite, positive number")
    return 100 * (hand / ratio - 1)


def vdd_term_pct(low, high):
    """Change of k from the higher supply to the lower one, in %"""
    return 100 * (high / low - 1)
