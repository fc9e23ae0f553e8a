"""Second readings of the CDTA benches' figures"""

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

# the benches' bias blocks, CDTA and current inputs, as drawn in benches/cdta
BLOCKS = """
VDD vdd 0 3.3
VREF vref 0 1.65
VPD pd 0 0
XB1 vdd 0 vref pd ib bias
XB2 vdd 0 vref pd ibf bias
XDUT vdd 0 vref pd ibf ib p n z xp xn cdta
VZ z vref 0
VXN xn vref 0
VXP xp vref 0
"""

pytestmark = pytest.mark.skipif(shutil.which("signoff") is None or shutil.which("ngspice") is None,
                                reason="needs signoff and ngspice")


def built(*paths):
    missing = [path for path in paths if not (ROOT / path).exists()]
    if missing:
        pytest.fail(f"build first with make blocks benches: missing {', '.join(missing)}")


@pytest.fixture(scope="module")
def operating():
    """Run folder of the operating bench at tt, on the schematics, without mismatch"""
    return bench_run("operating")


@pytest.fixture(scope="module")
def match():
    return bench_run("match")


def bench_run(bench):
    built("build/spice/bias.spice", "build/spice/cdta.spice", f"build/benches/cdta/{bench}.spice")
    environment = dict(os.environ, PDK=KIT, PYTHONPATH=str(ROOT / "src"))
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", "tt", "--schematic", "--samples", "0"],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=900)
    print(result.stdout[-2000:])

    # a row that the figures miss also ends the run with 1; only a run that gave no figures fails here
    assert result.returncode in (0, 1), result.stdout[-2000:] + result.stderr[-2000:]
    folder = ROOT / "build" / "signoff" / f"fqam.sim.{bench}" / "spec" / bench / "tt"
    assert (folder / "run.log").exists(), f"no run log in {folder}"
    return folder


def printed(folder, name):
    """Every value the deck printed under a name, in order"""
    values = [float(value) for value in re.findall(rf"^{name} = (\S+)$", (folder / "run.log").read_text(), re.M)]
    assert values, f"{name} not printed in {folder / 'run.log'}"
    return values


def simulate(tmp_path, body, control, cdta=None):
    """Run a deck of the built blocks at tt and return its printed figures"""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech" / "ngspice"
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {models}/osdi/psp103.osdi\n")
    deck = tmp_path / "second.spice"
    deck.write_text("\n".join([
        "second reading", f".lib {models}/models/cornerMOShv.lib mos_tt", ".temp 27",
        f".include {ROOT}/build/spice/bias.spice", f".include {cdta or ROOT / 'build' / 'spice' / 'cdta.spice'}",
        BLOCKS, body, ".options reltol=1e-6 abstol=1e-14 rshunt=1e12", ".control", "set num_threads=1",
        "set numdgt=10", control, ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    print("second reading:", figures)
    return {name: float(value) for name, value in figures.items()}


def test_input_resistance_matches_a_current_step(operating, tmp_path):
    # the AC figure at no pair current is the fifth of the nine points
    ac = printed(operating, "rin_p_ohm")[4]

    # step P from -5 to +5 uA and take the change of V(P) once settled
    figures = simulate(tmp_path, "IP vref p pwl(0 -5u 4u -5u 4.01u 5u)\nIN vref n 0", """
tran 5n 8u
let rise = v(p) - v(vref)
meas tran before avg rise from=3.5u to=3.99u
meas tran after avg rise from=7.5u to=8u
let rin_step = (after - before) / 10u
print rin_step""")
    print(f"input resistance at P: {ac:.4g} ohm at 1 kHz, {figures['rin_step']:.4g} ohm from the step")
    assert figures["rin_step"] == pytest.approx(ac, rel=0.1)


def test_ota_gm_matches_the_slope_of_the_dc_sweep(operating):
    gm = printed(operating, "gm_us")[0]

    # least-squares slope of the bench's own sweep over 5 mV either side of VREF
    data = np.loadtxt(operating / "ota.txt", skiprows=1)
    names = (operating / "ota.txt").read_text().split()[:3]
    assert names == ["v-sweep", "ixn", "ixp"], names
    near = np.abs(data[:, 0]) <= 5e-3 + 1e-9
    slope = np.polyfit(data[near, 0], data[near, 1], 1)[0] * 1e6
    print(f"OTA gm: {gm:.5g} uS at 1 kHz, {slope:.5g} uS from the DC sweep over {near.sum()} points")
    assert slope == pytest.approx(gm, rel=0.01)


# the two branches into Z: the PMOS copy of N's sourcing half and the cascode of its sinking half
BRANCHES = ("NC1", "NK2")


def metered_cells(text):
    """The cells of a bench with a 0 V source on the drain of each of the CDTA's branches into Z"""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "cdta"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        if inside and words and words[0].upper() in {f"X{name}" for name in BRANCHES}:
            name = words[0][1:].upper()
            assert words[1].upper() == "Z", line
            lines.append(f"VM{name} {words[1]} {words[1]}_{name} 0")
            words[1] = f"{words[1]}_{name}"
            line = " ".join(words)
        lines.append(line)
    metered = sum(line.startswith("VM") for line in lines)
    assert metered == len(BRANCHES), f"{metered} branches into Z found in the cells"
    return "\n".join(lines) + "\n"


def test_copy_mismatch_matches_the_branch_currents(match, tmp_path):
    bench = printed(match, "copy_sink_pct")[0]

    # The bench's own deck again, with a meter on each drain into Z. Each meter reads the current
    # into its drain, so the PMOS copy's reads negative; what the two leave over flows into VZ,
    # less the 0.2 nA that the OTA's input gates take at tt. The two meters alone move the solved
    # current into Z by 3 nA (0.007 points) at tt, so the two readings are held within 0.02 points,
    # which the bench's figure doubled, halved or turned in sign still exceeds.
    deck = (match / "run.sp").read_text()
    anchor = "print copy_sink_pct\n"
    assert deck.count(anchor) == 1, "the match deck does not print copy_sink_pct once"
    deck = deck.replace(anchor, anchor + "let branches_pct = -100 * (i(v.xdut.vmnc1)[1] + i(v.xdut.vmnk2)[1]) / $sinkv\n"
                                         "print branches_pct\n")
    (tmp_path / "run.sp").write_text(deck)
    (tmp_path / "cells.spice").write_text(metered_cells((match / "cells.spice").read_text()))
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech" / "ngspice"
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {models}/osdi/psp103.osdi\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = re.findall(r"^branches_pct = (\S+)$", result.stdout, re.M)
    assert len(found) == 1, result.stdout[-2000:]
    branches = float(found[0])
    print(f"copy mismatch sinking: bench {bench:+.4f}%, branch currents {branches:+.4f}%")
    assert branches == pytest.approx(bench, abs=0.02)


def transfer(tmp_path, p, n, frequency):
    """|current into Z| per unit of AC current at P and N, at one frequency and at 10 kHz"""
    figures = simulate(tmp_path, f"IP vref p dc 0 ac {p}\nIN vref n dc 0 ac {n}", f"""
ac lin 1 10k 10k
let low = abs(i(vz))
print low
ac lin 1 {frequency} {frequency}
let high = abs(i(vz))
print high""")
    return figures["low"], figures["high"]


@pytest.mark.xfail(strict=True, reason="review case CR-1: the copies' long mirrors at 5 uA and the P and N loops, "
                                       "whose unity gain is near 2 MHz, leave 0.06 of the difference at Z at 20 MHz")
def test_difference_reaches_z_at_20_mhz(tmp_path):
    low, high = transfer(tmp_path, 0.5, -0.5, "20meg")
    print(f"difference into Z: {low:.4f} at 10 kHz, {high:.4f} at 20 MHz")
    assert low == pytest.approx(1, rel=0.01)
    assert high >= low / 2 ** 0.5


@pytest.mark.xfail(strict=True, reason="review case CR-2: P's current reaches Z through the copies into N and N's "
                                       "follower, so a common-mode current leaks into Z once the copies lag")
def test_common_mode_stays_out_of_z_at_1_mhz(tmp_path):
    low, high = transfer(tmp_path, 1, 1, "1meg")
    print(f"common mode into Z: {low:.5f} at 10 kHz, {high:.5f} at 1 MHz")
    assert low <= 0.01
    assert high <= 0.01
