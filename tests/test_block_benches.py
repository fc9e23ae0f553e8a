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


COPIES = ("PC1", "PD1", "PC2", "PD2", "NC1", "ND1", "NC2", "ND2")


def metered_cdta(folder):
    """The built CDTA with a 0 V source on the drain of every copy and diode of the copies"""
    lines = []
    for line in (ROOT / "build" / "spice" / "cdta.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].upper() in {f"X{name}" for name in COPIES}:
            name = words[0][1:].upper()
            lines.append(f"VM{name} {words[1]} {words[1]}_{name} 0")
            words[1] = f"{words[1]}_{name}"
            line = " ".join(words)
        lines.append(line)
    path = folder / "cdta_metered.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_copy_mismatch_matches_the_branch_currents(operating, match, tmp_path):
    sink = printed(operating, "pair_sink_ua")[0] * 1e-6
    bench = printed(match, "copy_sink_pct")[0]

    # Each meter reads the current into a drain, so a PMOS branch reads negative. The current into
    # Z is the error of the P-to-N copies plus that of the Z copies, both inputs carrying I_cm.
    reads = "".join(f"let {name.lower()} = i(v.xdut.vm{name.lower()})[1]\n" for name in COPIES)
    figures = simulate(tmp_path, f"IP vref p {sink}\nIN vref n {sink}", f"""
dc vz 0 1n 1n
{reads}let p_to_n = (pc2 - pd2) - (pd1 - pc1)
let to_z = (nd1 - nc1) - (nc2 - nd2)
let branches_pct = 100 * (p_to_n + to_z) / {sink!r}
print branches_pct""", cdta=metered_cdta(tmp_path))
    print(f"copy mismatch sinking {sink * 1e6:.4g} uA: bench {bench:+.4f}%, branch currents "
          f"{figures['branches_pct']:+.4f}%")
    assert figures["branches_pct"] == pytest.approx(bench, abs=0.05)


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


@pytest.mark.xfail(strict=True, reason="review case CR-1: the copies' long mirrors at 5 uA and the P loop leave "
                                       "about 0.17 of the difference at Z at 10 MHz; the multiplier needs 20 MHz")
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
