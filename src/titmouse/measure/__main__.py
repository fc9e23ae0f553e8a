"""Post steps of the block benches"""

import argparse
import math
import os
import sys
from pathlib import Path

from . import MeasureError
from .bandwidth import bandwidth
from .bilinear import SPAN, bilinear, constant_error_pct, full_scale, nonlinearity_pct_fs
from .intermodulation import imd_suppression_db
from .linear import linear_range
from .offset import offset_pct_fs
from .peaking import peaking_db
from .plateau import LEVELS, grid_samples
from .ratio import SUPPLIES, ratio_at, ratio_error_pct, read_rows, vdd_term_pct
from .release import release_time
from .settling import released_product, settling
from .startup import asserted_until, final_current, powered_down_current, release_settling, started
from .supply import largest
from .thd import thd_pct
from .wrdata import read

THD_FREQUENCY = 1e6
THD_STOP = 6e-6
SETTLE_STOP = 31e-6
TWOTONE_F1, TWOTONE_F2 = 1e3, 30e3
TWOTONE_STOP = 2e-3


class FileError(Exception):
    def __init__(self, path, reason):
        super().__init__(f"{path}: {reason}")


def load(folder, name, scale, vectors):
    path = folder / name
    try:
        return path, read(path, scale, vectors)
    except MeasureError as error:
        raise FileError(path, error) from None


def hand_full_scale(args):
    """Hand constant times the full-scale square"""
    return hand(args) * SPAN * SPAN


def hand(args):
    return _hand_value(args.hand_constant, "hand constant", "hand_constant")


def hand_ratio(args):
    value = _hand_value(args.hand_ratio, "hand ratio", "hand_ratio")
    if value < 0:
        raise FileError("hand ratio", f"{value} is not positive")
    return value


def _hand_value(given, label, function):
    if given is not None:
        value = given
    else:
        # import late, so that the benches that need no hand value run without the analysis
        try:
            from titmouse import analysis
            value = getattr(analysis, function)()
        except Exception as error:
            raise FileError(label, f"cannot be formed ({error})") from None
    if not math.isfinite(value) or value == 0:
        raise FileError(label, f"{value} is not a finite, non-zero number")
    return value


# benches
def dc(folder, args):
    path, data = load(folder, "dc.txt", "time", ["pd", "vin1", "vin2", "vout"])
    try:
        release = release_time(data["time"], data["pd"])
        v1, v2, vout = grid_samples(data["time"], data["vin1"], data["vin2"], data["vout"], release)
        fit = bilinear(v1, v2, vout)
        scale = full_scale(fit)
        figures = [
            ("constant_error_pct", constant_error_pct(fit.k, hand(args))),
            ("nonlinearity_pct_fs", nonlinearity_pct_fs(fit.residual, scale)),
            ("offset_pct_fs", offset_pct_fs(LEVELS, vout, SPAN, 0.0, scale)),
            ("offset_v2_pct_fs", offset_pct_fs(LEVELS, vout, 0.0, SPAN, scale)),
            ("constant_per_v", fit.k),
        ]
    except MeasureError as error:
        raise FileError(path, error) from None
    return figures


def ac(folder, args):
    found, peaking = {}, {}
    for port in ("v1", "v2"):
        path, data = load(folder, f"ac_{port}.txt", "frequency", ["gain"])
        try:
            peaking[port] = peaking_db(data["frequency"], data["gain"])
            found[port] = bandwidth(data["frequency"], data["gain"]) / 1e6
        except MeasureError as error:
            raise FileError(path, error) from None
    return [("bandwidth_mhz", min(found.values())),
            ("bandwidth_v1_mhz", found["v1"]),
            ("bandwidth_v2_mhz", found["v2"]),
            ("peaking_db", peaking["v1"]),
            ("peaking_db", peaking["v2"]),
            ("peaking_v1_db", peaking["v1"]),
            ("peaking_v2_db", peaking["v2"])]


def thd(folder, args):
    figures = []
    for port in ("v1", "v2"):
        path, data = load(folder, f"thd_{port}.txt", "time", ["vout"])
        try:
            figures.append(("thd_pct", thd_pct(data["time"], data["vout"], THD_FREQUENCY, end=THD_STOP)))
        except MeasureError as error:
            raise FileError(path, error) from None
    return figures


def supply(folder, args):
    figures = []
    for state in ("active", "pd"):
        path, data = load(folder, f"supply_{state}.txt", "v-sweep", ["idd"])
        try:
            figures.append((f"idd_{state}_ua", largest(data["idd"]) * 1e6))
        except MeasureError as error:
            raise FileError(path, error) from None
    return figures


def settle(folder, args):
    final_path, final_data = load(folder, "settle_final.txt", "v-sweep", ["vout"])
    try:
        final = released_product(final_data["v-sweep"], final_data["vout"])
    except MeasureError as error:
        raise FileError(final_path, error) from None
    path, data = load(folder, "settle.txt", "time", ["pd", "vout"])
    try:
        time = settling(data["time"], data["pd"], data["vout"], final, hand_full_scale(args), end=SETTLE_STOP)
    except MeasureError as error:
        raise FileError(path, error) from None
    return [("settling_us", time * 1e6)]


def twotone(folder, args):
    path, data = load(folder, "twotone.txt", "time", ["vout"])
    try:
        suppression = imd_suppression_db(data["time"], data["vout"], TWOTONE_F1, TWOTONE_F2, end=TWOTONE_STOP)
    except MeasureError as error:
        raise FileError(path, error) from None
    return [("imd_suppression_db", suppression)]


def cdta(folder, args):
    path, data = load(folder, "ota.txt", "v-sweep", ["ixn", "ixp"])
    figures = []
    for name, vector in (("linear_range_mv", "ixn"), ("linear_range_xp_mv", "ixp")):
        try:
            figures.append((name, linear_range(data["v-sweep"], data[vector]) * 1e3))
        except MeasureError as error:
            raise FileError(path, f"{vector}: {error}") from None
    return figures


def ratio(folder, args):
    path = folder / "ratio.txt"
    try:
        rows = read_rows(path)
        low, high = (ratio_at(rows, vdd) for vdd in SUPPLIES)
    except MeasureError as error:
        raise FileError(path, error) from None
    hand_value = hand_ratio(args)
    errors = [ratio_error_pct(hand_value, value) for value in (low, high)]
    return [("constant_error_pct", errors[0]),
            ("constant_error_pct", errors[1]),
            ("constant_error_3v0_pct", errors[0]),
            ("constant_error_3v3_pct", errors[1]),
            ("vdd_term_pct", vdd_term_pct(low, high)),
            ("ratio_3v0_v", low),
            ("ratio_3v3_v", high)]


def startup(folder, args):
    path, data = load(folder, "release.txt", "time", ["pd", "iout", "idd"])
    try:
        release = release_time(data["time"], data["pd"])
        final = final_current(data["time"], data["iout"], release)
        settled = release_settling(data["time"], data["iout"], release, final)
        # count only while PD holds its level, not the gates' charging at its falling edge
        leakage = powered_down_current(data["time"], data["idd"], asserted_until(data["time"], data["pd"]))
    except MeasureError as error:
        raise FileError(path, error) from None
    path, data = load(folder, "startup.txt", "time", ["iout"])
    try:
        running = started(data["time"], data["iout"], final)
    except MeasureError as error:
        raise FileError(path, error) from None
    return [("started", running), ("idd_pd_ua", leakage * 1e6), ("release_us", settled * 1e6)]


BENCHES = {"dc": dc, "ac": ac, "thd": thd, "supply": supply, "settle": settle, "twotone": twotone,
           "cdta": cdta, "ratio": ratio, "startup": startup}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m titmouse.measure")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--dir", type=Path, help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--hand-constant", type=float, help="hand value of k in 1/V")
    parser.add_argument("--hand-ratio", type=float, help="hand value of gm / (K_N W/L) in V")
    args = parser.parse_args(argv)

    # find the run folder
    folder = args.dir or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if folder is None:
        print(f"measure {args.bench}: no run folder (give --dir or set SIGNOFF_DIR)", file=sys.stderr)
        return 1

    # form every figure before printing any
    try:
        figures = BENCHES[args.bench](folder, args)
        for name, value in figures:
            if not math.isfinite(value):
                raise FileError(folder, f"{name} came out {value}")
    except FileError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
