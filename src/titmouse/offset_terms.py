"""Offset of the multiplier term by term"""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .kit import CORNERS
from .measure import MeasureError
from .measure.wrdata import read

NETLIST = Path("build/spice/fqam.spice")
SPAN = 0.2

# devices whose mismatch makes each term, by subcircuit
TERMS = {
    "pair": {"fqam": ["XMP", "XMN"]},
    "followers": {"fqam": ["XFP", "XFN", "XMG5", "XMG6"]},
    "servo": {"cdta": ["XES1", "XES2", "XES3", "XES4", "XES5"]},
    "p_amplifier": {"cdta": ["XEA1", "XEA2", "XEA3", "XEA4", "XEA5"]},
    "ota": {"cdta": ["XON1", "XON2", "XON3", "XON4", "XMB1", "XMB2"]},
    "copies": {"cdta": ["XPD1", "XPC1", "XPK1", "XPK2", "XPD2", "XPC2",
                        "XND1", "XNC1", "XNK1", "XNK2", "XND2", "XNC2"]},
    "all": None,
}

# the terms of titmouse.analysis that each simulated term stands beside
BUDGET = {
    "pair": ["offset_pair_vt_3sigma", "offset_pair_beta_3sigma"],
    "followers": ["offset_followers_3sigma", "offset_follower_sources_3sigma"],
    "servo": ["offset_vp_vn_3sigma"],
    "ota": ["offset_ota_3sigma"],
    "copies": ["offset_cdu_copies_3sigma"],
    "all": ["offset_total_3sigma"],
}

# plateaus after the release: (v1, v2), each 10 us
PLATEAUS = [(0, 0), (SPAN, 0), (0, SPAN), (SPAN, SPAN), (SPAN, -SPAN), (-SPAN, SPAN), (-SPAN, -SPAN)]
RELEASE, HOLD, STEP = 0.5e-6, 20e-6, 10e-6


class TermError(Exception):
    pass


def restrict(netlist, devices):
    """Netlist with mm_ok=0 on every MOS instance outside devices ({subckt: [names]}, None for all)"""
    wanted = {(subckt, name.upper()) for subckt, names in (devices or {}).items() for name in names}
    seen = set()
    lines, subckt = [], None
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subckt = words[1].lower()
        elif words and words[0].lower() == ".ends":
            subckt = None
        elif words and words[0][0] in "xX" and any(word.startswith("sg13_hv_") for word in words):
            key = (subckt, words[0].upper())
            if devices is not None and key not in wanted:
                line += " mm_ok=0"
            seen.add(key)
        lines.append(line)
    missing = sorted(f"{subckt}.{name}" for subckt, name in wanted - seen)
    if missing:
        raise TermError(f"not in the netlist: {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def sources():
    """PWL text of v1 and of v2 over the plateaus"""
    first, second = ["0 0"], ["0 0"]
    for index, (v1, v2) in enumerate(PLATEAUS):
        start = HOLD + index * STEP
        for wave, value in ((first, v1), (second, v2)):
            wave.append(f"{start * 1e9 + 10:.0f}n {value}")
            wave.append(f"{(start + STEP) * 1e9:.0f}n {value}")
    return " ".join(first), " ".join(second)


def deck(corner, seed, kit):
    """Deck of one sample at a corner, with the cells in cells.spice beside it"""
    models = Path(kit) / "libs.tech" / "ngspice" / "models"
    first, second = sources()
    stop = HOLD + len(PLATEAUS) * STEP
    return "\n".join([
        f"* offset terms at {corner.name}, sample {seed}",
        f".lib {models}/cornerMOShv.lib {corner.section}_mismatch",
        f".option seed={seed}",
        f".temp {corner.temp}",
        f".param vdd={corner.vdd}",
        ".include cells.spice",
        "VDD VDD 0 {vdd}",
        "VREF VREF 0 {vdd/2}",
        f"VPD PD 0 pwl(0 {{vdd}} {RELEASE * 1e9:.0f}n {{vdd}} {RELEASE * 1e9 + 10:.0f}n 0)",
        f"VSIG1 V1 VREF pwl({first})",
        f"VSIG2 V2D 0 pwl({second})",
        "E2P V2P VREF V2D 0 0.5",
        "E2N V2N VREF V2D 0 -0.5",
        "XDUT VDD 0 VREF PD V1 V2P V2N VO IO fqam",
        "CL VO 0 0.5p",
        "VIO IO VREF 0",
        ".options reltol=1e-4",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 0.1u {stop * 1e9:.0f}n 0 0.5u",
        "let vout = v(vo) - v(vref)",
        "wrdata terms.txt vout",
        ".endc",
        ".end", ""])


def plateau_ends(time, vout):
    """Output at the end of each plateau"""
    values = []
    for index in range(len(PLATEAUS)):
        end = HOLD + (index + 1) * STEP
        if time[-1] < end - 1e-9:
            raise TermError(f"the record ends at {time[-1]:.4g} s, before the plateau ending {end:.4g} s")
        values.append(float(np.interp(end, time, vout)))
    return dict(zip(PLATEAUS, values))


def offsets(ends):
    """Offset at (+span, 0) and at (0, +span) in % of the four-point full scale"""
    scale = (ends[(SPAN, SPAN)] - ends[(SPAN, -SPAN)] - ends[(-SPAN, SPAN)] + ends[(-SPAN, -SPAN)]) / 4
    if not math.isfinite(scale) or scale <= 0:
        raise TermError(f"full scale {scale * 1e3:.4g} mV is not positive, so there is no product")
    return 100 * ends[(SPAN, 0)] / scale, 100 * ends[(0, SPAN)] / scale, scale


def read_record(path):
    """time and vout of a wrdata file"""
    try:
        data = read(path, "time", ["vout"])
    except MeasureError as error:
        raise TermError(f"{path}: {error}") from None
    if len(data["time"]) < 2:
        raise TermError(f"{path}: fewer than two rows")
    return data["time"], data["vout"]


def run_sample(folder, text, cells, spiceinit):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.spice").write_text(text)
    (folder / "cells.spice").write_text(cells)
    (folder / ".spiceinit").write_text(spiceinit)
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, env=env, capture_output=True,
                            text=True, timeout=900)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^error", result.stdout + result.stderr, re.I | re.M):
        raise TermError(f"ngspice failed in {folder}")
    return offsets(plateau_ends(*read_record(folder / "terms.txt")))


def statistics(values):
    """mean, sigma (n - 1) and the larger magnitude of mean +- 3 sigma"""
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise TermError("fewer than two samples")
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    return mean, sigma, max(abs(mean - 3 * sigma), abs(mean + 3 * sigma))


def compare(simulated, budget, factor=1.5):
    """'within' when the simulated 3 sigma is within factor of the budget's, else 'apart'"""
    if simulated <= 0 or budget <= 0:
        raise TermError(f"3 sigma {simulated:.4g} against budget {budget:.4g}: both must be positive")
    ratio = simulated / budget
    return ratio, "within" if 1 / factor <= ratio <= factor else "apart"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Monte Carlo of the multiplier's offset, one term at a time")
    parser.add_argument("--corner", action="append", help="corner (default: tt, ss_hot and ff_cold)")
    parser.add_argument("--term", action="append", choices=sorted(TERMS), help="term (default: all terms)")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", type=Path, default=Path("build/terms"))
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    args = parser.parse_args(argv)

    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    spiceinit = (kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    corners = {corner.name: corner for corner in CORNERS}
    chosen = args.corner or ["tt", "ss_hot", "ff_cold"]
    try:
        netlist = args.netlist.read_text()
    except OSError as error:
        sys.exit(f"offset_terms: {args.netlist}: {error.strerror}")

    # the analysis's budget at each corner, read late so that a failing table still lets terms run
    from . import analysis
    budgets = {}
    try:
        kit_table = analysis.KitTable(analysis.TABLE)
        intent = analysis.Intent(analysis.SIZES)
        for name in chosen:
            budgets[name] = {figure.name: figure.value for figure in analysis.offset_budget(kit_table, intent, name)}
    except Exception as error:
        sys.exit(f"offset_terms: the budget cannot be formed ({error})")

    print("term         corner    offset mean  sigma  mean+-3s budget  ratio   offset_v2 mean  sigma  mean+-3s")
    failed = False
    for term in args.term or list(TERMS):
        cells = restrict(netlist, TERMS[term])
        for name in chosen:
            corner = corners[name]
            folders = [args.work / term / name / f"sample_{seed}" for seed in range(1, args.samples + 1)]
            with ThreadPoolExecutor(args.jobs) as pool:
                results = list(pool.map(lambda item: run_sample(item[1], deck(corner, item[0], kit), cells, spiceinit),
                                        enumerate(folders, 1)))
            first = statistics([result[0] for result in results])
            second = statistics([result[1] for result in results])
            budget = math.sqrt(sum(budgets[name][key] ** 2 for key in BUDGET[term])) if term in BUDGET else None
            if budget is None:
                shown = "       -      -      -"
            else:
                # the budget has no systematic part, so its 3 sigma stands beside 3 sigma alone
                ratio, verdict = compare(3 * first[1], budget)
                failed |= verdict != "within"
                shown = f"{budget:8.2f} {ratio:6.2f} {verdict:6}"
            print(f"{term:12} {name:8} {first[0]:+7.2f} {first[1]:6.2f} {first[2]:7.2f} {shown} "
                  f"{second[0]:+7.2f} {second[1]:6.2f} {second[2]:7.2f}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
