"""Multiplier benches on the behavioural stand-in"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ["dc", "ac", "thd", "supply", "settle", "twotone"]
STANDIN = ROOT / "tests" / "cases" / "fqam_standin.spice"
KIT = "ihp-sg13g2"

# stand-in parameters of the run
FP = 8e6
FP2 = 16e6
BOOST1, FZ1 = 1.0, 3e6
C3 = -2.0
A, B, C = 0.02, -0.01, 1e-3
IDD_PD, IDD0, G1, G2 = 0.2e-6, 150e-6, 200e-6, -100e-6
CONSTANT_ERROR = 8.0

# grid sums over the nine levels -0.2 to +0.2 V
SUM_SQUARES = 0.15
SUM_FOURTHS = 4.425e-3
BETA = SUM_FOURTHS / SUM_SQUARES
# The largest |v^3 - BETA v| on the grid is at |v| = 0.2 V: 0.008 - 0.2 BETA = 2.1e-3 V^3
# (1.95e-3 at 0.1 V, 1.35e-3 at 0.05 V, 1.05e-3 at 0.15 V).
CUBIC_RESIDUAL = 0.2**3 - 0.2 * BETA


def netlist(benches, folder):
    """Netlist benches/fqam/NAME.sch to folder/NAME.spice as the Makefile does"""
    folder.mkdir(parents=True, exist_ok=True)
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    rcfile = Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "xschem" / "xschemrc"
    library = f"{ROOT / 'xschem'}:{ROOT / 'build' / 'sym'}"
    env = dict(os.environ, PDK=KIT, HOME=str(home), XSCHEM_USER_LIBRARY_PATH=library)
    decks = {}
    for bench in benches:
        command = ["xschem", "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory", "--rcfile", str(rcfile),
                   "-o", str(folder), f"{bench}.sch"]
        subprocess.run(command, cwd=ROOT / "benches" / "fqam", env=env, check=True, capture_output=True,
                       timeout=120)
        deck = folder / f"{bench}.spice"
        text = deck.read_text()
        assert "IS MISSING" not in text, f"{deck}: a symbol is missing"
        deck.write_text(without_subcircuits(text))
        decks[bench] = deck
    return decks


def without_subcircuits(text):
    """Deck without the block subcircuits that xschem writes after the bench, as signoff drops them"""
    kept, inside = [], False
    for line in text.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            inside = True
        elif word == ".ends" and inside:
            inside = False
        elif not inside:
            kept.append(line)
    return "\n".join(kept) + "\n"


def standin(**values):
    """Stand-in text with the given parameters in place of the defaults"""
    lines = STANDIN.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("+ params:"))
    for name, value in values.items():
        lines[index], count = re.subn(rf"(?<=\s){name}=\S+", f"{name}={value}", lines[index])
        assert count == 1, f"stand-in parameter {name} not found"
    return "\n".join(lines) + "\n"


def hand_constant():
    from titmouse.analysis import hand_constant as value
    return value()


def standin_k(hand):
    """k whose fit sits CONSTANT_ERROR percent above the hand value"""
    # Over the symmetric grid the fit takes up BETA of the cubic term into k.
    return hand * (1 + CONSTANT_ERROR / 100) / (1 + C3 * BETA)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Run every bench once on the stand-in and return k and the run folders"""
    work = tmp_path_factory.mktemp("fqam_benches")
    decks = netlist(BENCHES, work / "netlists")
    k = float(f"{standin_k(hand_constant()):.9g}")
    model = work / "standin.spice"
    model.write_text(standin(k=k, c3=C3, a=A, b=B, c=C, fp=FP, fp2=FP2, boost1=BOOST1, fz1=FZ1, idd_pd=IDD_PD,
                             idd0=IDD0, g1=G1, g2=G2))

    folders = {}
    for bench in BENCHES:
        folder = work / bench
        folder.mkdir()
        body = decks[bench].read_text().splitlines()[1:]
        header = [f"* fqam {bench} bench on the stand-in", ".param vdd=3.3", ".temp 27", f".include {model}"]
        (folder / "deck.spice").write_text("\n".join(header + body) + "\n")

        # run ngspice in the run folder, as signoff does
        start = time.monotonic()
        result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True,
                                timeout=600)
        print(f"{bench}: ngspice took {time.monotonic() - start:.2f} s")
        (folder / "ngspice.log").write_text(result.stdout + result.stderr)
        assert result.returncode == 0, f"{bench}: ngspice failed, see {folder / 'ngspice.log'}"
        assert "error" not in (result.stdout + result.stderr).lower(), f"{bench}: see {folder / 'ngspice.log'}"
        folders[bench] = folder
    return k, folders


def measure(bench, folder):
    """Figures printed by titmouse.measure, in order"""
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    result = subprocess.run([sys.executable, "-m", "titmouse.measure", bench, "--dir", str(folder)],
                            cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, f"measure {bench} failed: {result.stderr.strip()}"
    figures = []
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures.append((match[1], float(match[2])))
    print(bench, figures)
    return figures


def read(path):
    lines = path.read_text().splitlines()
    return lines[0].split(), np.array([[float(value) for value in line.split()] for line in lines[1:]])


# predictions
def predicted_dc(k):
    # k is taken up by the fit as k (1 + C3 BETA), and a, b and c come out exactly.
    fitted = k * (1 + C3 * BETA)
    scale = fitted * 0.2 * 0.2
    return [("constant_error_pct", CONSTANT_ERROR, 0.05),
            ("nonlinearity_pct_fs", 100 * abs(k * C3) * 0.2 * CUBIC_RESIDUAL / scale, 0.02),
            ("offset_pct_fs", 100 * (A * 0.2 + C) / scale, 0.01),
            ("offset_v2_pct_fs", 100 * (B * 0.2 + C) / scale, 0.01),
            ("constant_per_v", fitted, 1e-3 * fitted)]


SWEEP = 1e4 * 10 ** (np.arange(121) / 20)


def boost(frequency):
    """Gain of the v1 boost alone"""
    s = 1j * np.asarray(frequency, dtype=float)
    return np.abs(1 + BOOST1 * (s / FZ1) / (1 + s / FZ1))


def v1_path(frequency):
    """Gain of the v1 path through its boost and the output pole"""
    return boost(frequency) / np.abs(1 + 1j * np.asarray(frequency, dtype=float) / FP)


def v2_path(frequency):
    """Gain of the v2 path through its own pole and the output pole"""
    s = 1j * np.asarray(frequency, dtype=float)
    return np.abs(1 / ((1 + s / FP) * (1 + s / FP2)))


def corner(path):
    """First -3 dB frequency of a path, bisected between the sweep points around it"""
    limit = path(SWEEP[0]) / math.sqrt(2)
    index = np.flatnonzero(path(SWEEP) < limit)[0]
    low, high = SWEEP[index - 1], SWEEP[index]
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if path(middle) >= limit else (low, middle)
    return low


def sweep_peaking(path):
    """Largest gain at the sweep points over the first, in dB"""
    gain = path(SWEEP)
    return 20 * math.log10(gain.max() / gain[0])


def predicted_ac(k):
    # v1 rises through its boost (3.69 dB at 4.47 MHz, corner 21 MHz), v2 sees two poles and cannot peak
    v1, v2 = corner(v1_path) / 1e6, corner(v2_path) / 1e6
    peaking = sweep_peaking(v1_path)
    return [("bandwidth_mhz", v2, 0.01 * v2),
            ("bandwidth_v1_mhz", v1, 0.01 * v1),
            ("bandwidth_v2_mhz", v2, 0.01 * v2),
            ("peaking_db", peaking, 0.01),
            ("peaking_db", 0.0, 1e-6),
            ("peaking_v1_db", peaking, 0.01),
            ("peaking_v2_db", 0.0, 1e-6)]


def pole(frequency):
    return 1 / math.sqrt(1 + (frequency / FP) ** 2)


def predicted_thd(k):
    # With v1 = A sin, v1^3 = A^3 (3 sin - sin 3x) / 4; only the third harmonic appears. The boost
    # raises the sine before the cubic term.
    amplitude = 0.1 * float(boost(1e6))
    fundamental = (0.2 * k + A) * amplitude + 0.2 * k * C3 * 0.75 * amplitude**3
    third = 0.2 * k * abs(C3) * amplitude**3 / 4
    thd_v1 = 100 * third * pole(3e6) / (abs(fundamental) * pole(1e6))
    return [("thd_pct", thd_v1, 0.02 * thd_v1), ("thd_pct", 0.0, 0.01)]


def predicted_supply(k):
    # The largest active current is at v1 = +0.2 V, v2 = -0.2 V because G2 is negative.
    active = (IDD_PD + IDD0 + G1 * 0.2 - G2 * 0.2) * 1e6
    return [("idd_active_ua", active, 0.01), ("idd_pd_ua", IDD_PD * 1e6, 1e-3)]


def predicted_settle(k):
    # one pole from zero: within 1% after ln(100) time constants
    settling = math.log(100) / (2 * math.pi * FP) * 1e6
    return [("settling_us", settling, 0.05 * settling)]


def predicted_twotone(k):
    # v2 v1 gives f2 +- f1 at k B A (1 + 3 C3 A^2 / 4) / 2, v2 v1^3 gives f2 +- 3 f1 at k B |C3| A^3 / 8.
    amplitude = 0.1
    wanted = 1 + 0.75 * C3 * amplitude**2
    unwanted = abs(C3) * amplitude**2 / 4
    return [("imd_suppression_db", 20 * math.log10(wanted / unwanted), 0.3)]


PREDICTIONS = {"dc": predicted_dc, "ac": predicted_ac, "thd": predicted_thd, "supply": predicted_supply,
               "settle": predicted_settle, "twotone": predicted_twotone}


@pytest.mark.parametrize("bench", BENCHES)
def test_figures_match_the_standin(runs, bench):
    k, folders = runs
    figures = measure(bench, folders[bench])
    expected = PREDICTIONS[bench](k)
    assert [name for name, _ in figures] == [name for name, _, _ in expected]
    for (name, value), (_, prediction, tolerance) in zip(figures, expected):
        print(f"{bench}.{name}: measured {value:.6g}, predicted {prediction:.6g}")
        assert abs(value - prediction) <= tolerance, f"{bench}.{name} = {value}, predicted {prediction}"


def test_predictions_tell_the_inputs_apart():
    # the v2 path must be the slower one, only v1 may peak, and the two offsets must differ in sign
    assert corner(v2_path) < 0.9 * corner(v1_path)
    assert sweep_peaking(v1_path) > 1 and sweep_peaking(v2_path) == 0
    offsets = dict((name, value) for name, value, _ in predicted_dc(2.5))
    assert offsets["offset_pct_fs"] > 1 and offsets["offset_v2_pct_fs"] < -0.5


def test_dc_schedule(runs):
    _, folders = runs
    names, data = read(folders["dc"] / "dc.txt")
    assert names == ["time", "pd", "vin1", "vin2", "vout"]
    time_, pd, vin1, vin2 = data[:, 0], data[:, 1], data[:, 2], data[:, 3]

    # PD falls from VDD between 0.5 us and 0.51 us, and the inputs rest at 0 until 10.001 ms
    assert pd[time_ <= 0.5e-6] == pytest.approx(3.3)
    assert pd[time_ >= 0.51e-6] == pytest.approx(0, abs=1e-9)
    resting = time_ <= 10.001e-3
    assert np.abs(vin1[resting]).max() < 1e-9 and np.abs(vin2[resting]).max() < 1e-9

    # each plateau ends on a time point, v1 outer and v2 inner
    levels = np.linspace(-0.2, 0.2, 9)
    for index in range(81):
        end = 10.001e-3 + (index + 1) * 5.01e-6
        point = np.argmin(np.abs(time_ - end))
        assert abs(time_[point] - end) < 1e-12, f"no time point at the end of plateau {index}"
        assert vin1[point] == pytest.approx(levels[index // 9], abs=1e-6)
        assert vin2[point] == pytest.approx(levels[index % 9], abs=1e-6)
        assert time_[point - 1] > end - 5e-6 + 10e-9, f"plateau {index} has a single point"
    assert time_[-1] == pytest.approx(10.001e-3 + 81 * 5.01e-6, abs=1e-12)


def test_data_files_follow_the_contract(runs):
    k, folders = runs
    expected = {
        "ac": {"ac_v1.txt": ["frequency", "gain"], "ac_v2.txt": ["frequency", "gain"]},
        "thd": {"thd_v1.txt": ["time", "vout"], "thd_v2.txt": ["time", "vout"]},
        "supply": {"supply_active.txt": ["v-sweep", "idd"], "supply_pd.txt": ["v-sweep", "idd"]},
        "settle": {"settle.txt": ["time", "pd", "vout"], "settle_final.txt": ["v-sweep", "vout"]},
        "twotone": {"twotone.txt": ["time", "vout"]},
    }
    spans = {"ac_v1.txt": (1e4, 1e10), "ac_v2.txt": (1e4, 1e10), "thd_v1.txt": (0, 6e-6),
             "thd_v2.txt": (0, 6e-6), "settle.txt": (0, 31e-6), "settle_final.txt": (0, 0), "twotone.txt": (0, 2e-3)}
    for bench, files in expected.items():
        for name, vectors in files.items():
            names, data = read(folders[bench] / name)
            print(f"{bench}/{name}: {names}, {len(data)} rows")
            assert names == vectors, f"{bench}/{name}"
            if name in spans:
                assert data[0, 0] == pytest.approx(spans[name][0], abs=1e-15)
                assert data[-1, 0] == pytest.approx(spans[name][1], rel=1e-9)
    assert len(read(folders["supply"] / "supply_active.txt")[1]) == 81
    assert len(read(folders["supply"] / "supply_pd.txt")[1]) == 81

    # 20 points a decade, v2 at +200 mV under the v1 drive and v1 at +200 mV under the v2 drive
    first, second = read(folders["ac"] / "ac_v1.txt")[1], read(folders["ac"] / "ac_v2.txt")[1]
    assert len(first) == len(second) == 121
    assert first[0, 1] == pytest.approx(0.2 * k + A, rel=1e-4)
    assert second[0, 1] == pytest.approx(k * (0.2 + C3 * 0.2**3) + B, rel=1e-4)

    # largest time steps as the contract gives them, read from times of nine digits
    for name, step in (("thd_v1.txt", 1e-9), ("settle.txt", 5e-9), ("twotone.txt", 0.2e-6)):
        bench = name.split("_")[0].split(".")[0]
        times = read(folders[bench] / name)[1][:, 0]
        assert np.diff(times).max() <= step * (1 + 1e-4), name
