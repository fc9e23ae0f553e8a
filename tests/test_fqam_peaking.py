"""Peaking of the multiplier's paths"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT = "ihp-sg13g2"
CONFIG = "signoff/fqam.toml"
SOURCE = "VSIG1 V1 VREF dc 0 ac 1"
AMPLITUDE = 5e-3
POINTS = 100

pytestmark = pytest.mark.skipif(shutil.which("signoff") is None or shutil.which("ngspice") is None,
                                reason="needs signoff and ngspice")


@pytest.fixture(scope="module")
def ac():
    """Run folder of the ac bench at tt, on the schematics, without mismatch"""
    missing = [path for path in ("build/spice/fqam.spice", "build/benches/fqam/ac.spice") if not (ROOT / path).exists()]
    if missing:
        pytest.fail(f"build first with make blocks benches: missing {', '.join(missing)}")
    environment = dict(os.environ, PDK=KIT, PYTHONPATH=str(ROOT / "src"))
    result = subprocess.run(["signoff", "sim", CONFIG, "ac", "--corner", "tt", "--schematic", "--samples", "0"],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=900)
    print(result.stdout[-2000:])

    # a missed row also ends the run with 1; only a run that gave no figures fails here
    assert result.returncode in (0, 1), result.stdout[-2000:] + result.stderr[-2000:]
    folder = ROOT / "build" / "signoff" / "fqam.sim.ac" / "spec" / "ac" / "tt"
    assert (folder / "post.log").exists(), f"no post step log in {folder}"
    return folder


def printed(folder, name):
    """Every value the post step printed under a name, in order"""
    values = [float(value) for value in re.findall(rf"^{name} = (\S+)$", (folder / "post.log").read_text(), re.M)]
    assert values, f"{name} not printed in {folder / 'post.log'}"
    return values


@pytest.mark.xfail(strict=True, reason="review case CR-2: the v1 path rises to 1.60 times its 10 kHz gain at "
                                       "1.78 MHz at tt (4.07 dB), because the pair's common-mode current reaches Z")
def test_peaking_is_at_most_1_db(ac):
    v1, v2 = printed(ac, "peaking_v1_db")[0], printed(ac, "peaking_v2_db")[0]
    print(f"peaking at tt: {v1:.3f} dB on v1, {v2:.3f} dB on v2")
    assert v1 <= 1 and v2 <= 1


def transient(folder, work, frequency, periods):
    """VO of the ac deck with a sine on v1 in place of the AC drive"""
    deck = (folder / "run.sp").read_text()
    assert deck.count(SOURCE) == 1, f"the ac deck has no line '{SOURCE}'"
    deck = deck.replace(SOURCE, f"VSIG1 V1 VREF dc 0 sin(0 {AMPLITUDE} {frequency:.9g})")

    # replace the AC analyses with one transient, stepped at a fixed fraction of the period
    step = 1 / frequency / POINTS
    control = "\n".join([".options reltol=1e-5", ".control", "set num_threads=1", "set wr_singlescale",
                         "set wr_vecnames", f"tran {step:.9g} {periods / frequency:.9g} 0 {step:.9g}",
                         "wrdata tran.txt v(vo)", ".endc"])
    deck, count = re.subn(r"(?s)^\.control$.*?^\.endc$", lambda match: control, deck, flags=re.M)
    assert count == 1, "the ac deck has no single .control block"

    work.mkdir()
    (work / "run.sp").write_text(deck)
    shutil.copy(folder / "cells.spice", work / "cells.spice")
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech" / "ngspice"
    (work / ".spiceinit").write_text(f"set num_threads=1\nosdi {models}/osdi/psp103.osdi\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    lines = (work / "tran.txt").read_text().splitlines()
    assert lines[0].split() == ["time", "v(vo)"], lines[0]
    data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    return data[:, 0], data[:, 1]


def amplitude(time, vout, frequency, first, count):
    """Sine amplitude fitted over count whole periods from period first, with an offset and a drift"""
    grid = (first + np.arange(count * POINTS) / POINTS) / frequency
    assert grid[-1] <= time[-1], "the run ends before the window"
    sampled = np.interp(grid, time, vout)
    phase = 2 * np.pi * frequency * grid
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(grid), grid - grid[0]])
    fit = np.linalg.lstsq(basis, sampled, rcond=None)[0]
    return float(np.hypot(fit[0], fit[1]))


def test_peaking_matches_a_transient(ac, tmp_path):
    figure = printed(ac, "peaking_v1_db")[0]
    names = (ac / "ac_v1.txt").read_text().split()[:2]
    assert names == ["frequency", "gain"], names
    sweep = np.loadtxt(ac / "ac_v1.txt", skiprows=1)
    peak = float(sweep[np.argmax(sweep[:, 1]), 0])

    # run 10 periods at the peak and 3 at 10 kHz, and hold the last windows against the ones before
    time, vout = transient(ac, tmp_path / "peak", peak, 10)
    high, earlier = amplitude(time, vout, peak, 6, 4), amplitude(time, vout, peak, 2, 4)
    time, vout = transient(ac, tmp_path / "low", 1e4, 3)
    low, start = amplitude(time, vout, 1e4, 2, 1), amplitude(time, vout, 1e4, 1, 1)
    assert high == pytest.approx(earlier, rel=0.005), "VO has not settled at the peak"
    assert low == pytest.approx(start, rel=0.005), "VO has not settled at 10 kHz"

    # 0.2 dB is far inside the 6 dB of a doubled ratio and the 3 dB of a halved figure
    reading = 20 * np.log10(high / low)
    print(f"v1 peaking at {peak / 1e6:.3f} MHz: {figure:.3f} dB from the ac bench, {reading:.3f} dB from "
          f"{high * 1e3:.4f} mV over {low * 1e3:.4f} mV")
    assert reading == pytest.approx(figure, abs=0.2)
