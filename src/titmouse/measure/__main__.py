"""Post steps of the multiplier benches"""

import argparse
import math
import os
import sys
from pathlib import Path

from . import MeasureError
from .bandwidth import bandwidth
from .bilinear import SPAN, bilinear, constant_error_pct, full_scale, nonlinearity_pct_fs
from .intermodulation import imd_suppression_db
from .offset import offset_pct_fs
from .plateau import LEVELS, grid_samples
from .release import release_time
from .settling import settling
from .supply import largest
from .thd import thd_pct
from .wrdata import read

THD_FREQUENCY = 1e6
THD_STOP = 6e-6
SETTLE_STOP = 11e-6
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
    if args.hand_constant is not None:
        value = args.hand_constant
    else:
        # import late, so that the benches that need no hand value run without the analysis
        try:
            from titmouse.analysis import hand_constant
            value = hand_constant()
        except Exception as error:
            raise FileError("hand constant", f"cannot be formed ({error})") from None
    if not math.isfinite(value) or value == 0:
        raise FileError("hand constant", f"{value} is not a finite, non-zero number")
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
    found = {}
    for port in ("v1", "v2"):
        path, data = load(folder, f"ac_{port}.txt", "frequency", ["gain"])
        try:
            found[port] = bandwidth(data["frequency"], data["gain"]) / 1e6
        except MeasureError as error:
            raise FileError(path, error) from None
    return [("bandwidth_mhz", min(found.values())),
            ("bandwidth_v1_mhz", found["v1"]),
            ("bandwidth_v2_mhz", found["v2"])]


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
    path, data = load(folder, "settle.txt", "time", ["pd", "vout"])
    try:
        time = settling(data["time"], data["pd"], data["vout"], hand_full_scale(args), end=SETTLE_STOP)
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


BENCHES = {"dc": dc, "ac": ac, "thd": thd, "supply": supply, "settle": settle, "twotone": twotone}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m titmouse.measure")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--dir", type=Path, help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--hand-constant", type=float, help="hand value of k in 1/V")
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
