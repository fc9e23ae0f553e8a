"""Bench measurements of the multiplier"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from titmouse.measure import MeasureError
from titmouse.measure import __main__ as command
from titmouse.measure.bandwidth import bandwidth
from titmouse.measure.bilinear import bilinear, constant_error_pct, full_scale, nonlinearity_pct_fs
from titmouse.measure.intermodulation import imd_suppression_db
from titmouse.measure.offset import offset_pct_fs
from titmouse.measure.peaking import peaking_db
from titmouse.measure.plateau import LEVELS, grid_samples
from titmouse.measure.release import release_time
from titmouse.measure.settling import settling, time_mean
from titmouse.measure.supply import largest
from titmouse.measure.thd import thd_pct
from titmouse.measure.wrdata import read

ROOT = Path(__file__).resolve().parents[1]
VDD = 3.3
RELEASE = 1.005e-6
K = 4.0
HAND = 5.0
FULL_SCALE = K * 0.04


# files as ngspice writes them with wr_singlescale and wr_vecnames
def write_wrdata(path, names, columns):
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(bench, folder=None, hand=HAND, env=None, cwd=ROOT):
    arguments = [sys.executable, "-m", "titmouse.measure", bench]
    if folder is not None:
        arguments += ["--dir", str(folder)]
    if hand is not None:
        arguments += ["--hand-constant", str(hand)]
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment |= {"PYTHONPATH": str(ROOT / "src")} | (env or {})
    result = subprocess.run(arguments, capture_output=True, text=True, env=environment, cwd=cwd, timeout=60)
    print(bench, "exit", result.returncode, "|", result.stdout.strip().replace("\n", "; "), "|",
          result.stderr.strip())
    return result


def figures(result):
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        found.setdefault(name, []).append(float(value))
    return found


def fails(result):
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.strip()


# dc bench record
def plant(k=K, a=0.0, b=0.0, c=0.0, bumps=None):
    bumps = bumps or {}

    def output(v1, v2):
        vout = k * v1 * v2 + a * v1 + b * v2 + c
        for (x, y), size in bumps.items():
            vout = vout + size * (np.isclose(v1, x, atol=1e-9) & np.isclose(v2, y, atol=1e-9))
        return vout
    return output


def dc_record(output, first=10.000005e-3, gap=10e-9, length=5e-6, skip=(), repeat=(), shift=None,
              diagonal=False, pd=None):
    """PD released at 1.005 us, inputs held at zero, then v1 outer and v2 inner plateaus"""
    rows = [(0.0, VDD, 0.0, 0.0), (1e-6, VDD, 0.0, 0.0), (1.01e-6, 0.0, 0.0, 0.0)]
    start = RELEASE + first
    rows.append((start - 10e-9, 0.0, 0.0, 0.0))
    if diagonal:
        rows.append((start - 5e-9, 0.0, -0.1, -0.1))
    order = [(v1, v2) for v1 in LEVELS for v2 in LEVELS if (round(v1, 3), round(v2, 3)) not in skip]
    order += list(repeat)
    for number, (v1, v2) in enumerate(order):
        if shift and (round(v1, 3), round(v2, 3)) == shift[0]:
            v1, v2 = v1 + shift[1], v2 + shift[2]
        for step in (0.0, length / 2, length):
            rows.append((start + step, 0.0, v1, v2))
        rows.append((start + length + 5e-9, 0.0, v1 + 0.025, v2 - 0.0125))
        start += length + (gap if number == 0 else 10e-9)
    time, power, vin1, vin2 = (np.array(column) for column in zip(*rows))
    if pd is not None:
        power = np.full_like(time, pd)
    return time, power, vin1, vin2, output(vin1, vin2)


def write_dc(folder, record):
    return write_wrdata(folder / "dc.txt", ["time", "pd", "vin1", "vin2", "vout"], record)


def measure_dc(record):
    time, power, vin1, vin2, vout = record
    release = release_time(time, power)
    return grid_samples(time, vin1, vin2, vout, release)


def leverage(p, q):
    """Hat matrix entry of the bilinear fit over the full 9 x 9 grid, whose columns are orthogonal"""
    square = np.sum(LEVELS ** 2)
    return (1 / 81 + p[0] * q[0] / (9 * square) + p[1] * q[1] / (9 * square)
            + p[0] * p[1] * q[0] * q[1] / square ** 2)


# reader
def test_reader_takes_the_written_format(tmp_path):
    path = write_wrdata(tmp_path / "a.txt", ["time", "pd", "vout"], [[0, 1e-6], [3.3, 0], [-0.2, 1.5e-3]])
    print(path.read_text())
    data = read(path, "time", ["vout", "pd"])
    assert list(data) == ["time", "vout", "pd"]
    assert data["vout"].tolist() == [-0.2, 1.5e-3]


@pytest.mark.parametrize("header, reason", [
    (" frequency       gain            gain           ", "heads 2 columns"),
    (" frequency       frequency       gain           ", "heads 2 columns"),
    (" time            gain            extra          ", "not the scale"),
    (" frequency       phase           extra          ", "no vector 'gain'"),
])
def test_reader_refuses_other_columns(tmp_path, header, reason):
    path = tmp_path / "ac.txt"
    path.write_text(header + "\n 1.00000000e+04  1.00000000e+00  0.00000000e+00 \n")
    with pytest.raises(MeasureError, match=reason) as error:
        read(path, "frequency", ["gain"])
    print(header.split(), "->", error.value)


@pytest.mark.parametrize("body, reason", [
    ("", "empty"),
    (" time            vout           \n", "no data rows"),
    (" time            vout           \n 0.0  1.0 \n 1.0 \n", "line 3 has 1 cells"),
    (" time            vout           \n 0.0  1.0 \n 1.0 abc \n", "'abc' is not a number"),
    (" time            vout           \n 0.0  1.0 \n\n 1.0  1.0 \n", "line 3 has 0 cells"),
    (" time            vout           \n 0.0  nan \n", "vout is nan"),
    (" time            vout           \n 0.0 -nan \n", "vout is nan"),
    (" time            vout           \n -inf  0.0 \n", "time is -inf"),
])
def test_reader_refuses_garbled_files(tmp_path, body, reason):
    path = tmp_path / "x.txt"
    path.write_text(body)
    with pytest.raises(MeasureError, match=reason) as error:
        read(path, "time", ["vout"])
    print(repr(body[-20:]), "->", error.value)


def test_reader_refuses_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read(tmp_path / "absent.txt", "time", ["vout"])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_reader_takes_what_ngspice_writes(tmp_path):
    deck = tmp_path / "tiny.cir"
    deck.write_text("""tiny rc for the reader
v1 in 0 dc 0 ac 1 pwl(0 0 1u -1)
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 2u
let vout = v(out) - v(in)
wrdata tran.txt vout v(in)
ac dec 10 1k 10meg
let gain = mag(v(out))
wrdata ac.txt gain
wrdata complex.txt v(out)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    tran = read(tmp_path / "tran.txt", "time", ["vout", "v(in)"])
    ac = read(tmp_path / "ac.txt", "frequency", ["gain"])
    print("tran", len(tran["time"]), "points, ac", len(ac["frequency"]), "points")
    assert tran["v(in)"][-1] == pytest.approx(-1.0)
    assert bandwidth(ac["frequency"], ac["gain"]) == pytest.approx(1 / (2 * math.pi * 1e-6), rel=0.01)
    with pytest.raises(MeasureError, match="heads 2 columns"):
        read(tmp_path / "complex.txt", "frequency", ["v(out)"])


# dc bench
def test_pure_product_by_hand():
    v1, v2, vout = measure_dc(dc_record(plant()))
    fit = bilinear(v1, v2, vout)
    scale = full_scale(fit)
    print("k", fit.k, "residual", np.max(np.abs(fit.residual)), "error", constant_error_pct(fit.k, HAND))
    assert fit.k == pytest.approx(K, rel=1e-9)
    assert nonlinearity_pct_fs(fit.residual, scale) == pytest.approx(0, abs=1e-6)
    assert constant_error_pct(fit.k, HAND) == pytest.approx(-20.0, abs=1e-6)
    assert offset_pct_fs(LEVELS, vout, 0.2, 0.0, scale) == pytest.approx(0, abs=1e-6)


def test_dc_command_prints_its_figures(tmp_path):
    write_dc(tmp_path, dc_record(plant(a=0.01, b=-0.02, c=0.001)))
    found = figures(run("dc", tmp_path))
    assert list(found) == ["constant_error_pct", "nonlinearity_pct_fs", "offset_pct_fs",
                           "offset_v2_pct_fs", "constant_per_v"]
    assert found["constant_per_v"][0] == pytest.approx(K, rel=1e-5)
    assert found["constant_error_pct"][0] == pytest.approx(-20.0, abs=1e-3)
    assert found["nonlinearity_pct_fs"][0] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("a, b", [(0.01, -0.02), (-0.02, 0.01)])
def test_offsets_keep_their_signs(tmp_path, a, b):
    c = 0.001
    write_dc(tmp_path, dc_record(plant(a=a, b=b, c=c)))
    found = figures(run("dc", tmp_path))
    assert found["offset_pct_fs"][0] == pytest.approx(100 * (0.2 * a + c) / FULL_SCALE, abs=1e-4)
    assert found["offset_v2_pct_fs"][0] == pytest.approx(100 * (0.2 * b + c) / FULL_SCALE, abs=1e-4)


@pytest.mark.parametrize("bumps", [{(0.0, 0.0): 1e-3, (0.2, 0.2): -2e-3},
                                   {(0.0, 0.0): -1e-3, (0.2, 0.2): 2e-3}])
def test_nonlinearity_takes_the_largest_residual_of_either_sign(bumps):
    v1, v2, vout = measure_dc(dc_record(plant(bumps=bumps)))
    fit = bilinear(v1, v2, vout)

    # residual at each bump by hand from the hat matrix
    points = list(bumps)
    expected = [bumps[p] - sum(leverage(p, q) * bumps[q] for q in points) for p in points]
    largest_residual = max(expected, key=abs)
    print("bumps", bumps, "residuals by hand", expected)
    assert np.max(np.abs(fit.residual)) == pytest.approx(abs(largest_residual), rel=1e-6)
    assert fit.residual[np.argmax(np.abs(fit.residual))] == pytest.approx(largest_residual, rel=1e-6)
    assert nonlinearity_pct_fs(fit.residual, full_scale(fit)) == pytest.approx(
        100 * abs(largest_residual) / full_scale(fit), rel=1e-6)


@pytest.mark.parametrize("residual", [[0.001, -0.003, 0.002], [-0.001, 0.003, -0.002],
                                      [0.003, -0.001, 0.0], [0.0, -0.001, -0.003]])
def test_nonlinearity_picks_the_largest_magnitude(residual):
    print(residual, nonlinearity_pct_fs(np.array(residual), 0.1))
    assert nonlinearity_pct_fs(np.array(residual), 0.1) == pytest.approx(3.0)


@pytest.mark.parametrize("first, counted", [(9.99e-3, False), (10.0e-3, True)])
def test_plateau_counts_only_after_the_hold(first, counted):
    record = dc_record(plant(), first=first, gap=20e-6)
    if counted:
        v1, v2, vout = measure_dc(record)
        print("first plateau at", first, "counted, sample", vout[0, 0])
        assert vout[0, 0] == pytest.approx(K * 0.04)
    else:
        with pytest.raises(MeasureError, match=r"1 grid points not found .*\(-0\.2, -0\.2\)") as error:
            measure_dc(record)
        print("first plateau at", first, "->", error.value)


@pytest.mark.parametrize("vector", ["vin1", "vin2"])
@pytest.mark.parametrize("off, counted", [(0.49e-3, True), (0.51e-3, False)])
def test_plateau_tolerance(vector, off, counted):
    shift = ((0.1, -0.05), off if vector == "vin1" else 0.0, off if vector == "vin2" else 0.0)
    record = dc_record(plant(), shift=shift)
    if counted:
        v1, v2, vout = measure_dc(record)
        print(vector, off, "in, sample", v1[6, 3], v2[6, 3])
        assert (v1[6, 3], v2[6, 3]) == pytest.approx((0.1 + shift[1], -0.05 + shift[2]))
    else:
        with pytest.raises(MeasureError, match=r"\(\+0\.1, -0\.05\)") as error:
            measure_dc(record)
        print(vector, off, "->", error.value)


@pytest.mark.parametrize("length, counted", [(0.99e-6, False), (1.0e-6, True)])
def test_plateau_shortest_run(length, counted):
    record = dc_record(plant(), length=length)
    if counted:
        print("plateaus of", length, "s counted")
        measure_dc(record)
    else:
        with pytest.raises(MeasureError, match="81 grid points not found"):
            measure_dc(record)
        print("plateaus of", length, "s not counted")


def test_plateau_sample_is_its_last_point():
    time, power, vin1, vin2, vout = dc_record(plant())
    points = np.flatnonzero(np.isclose(vin1, 0.2) & np.isclose(vin2, 0.0))
    vout[points[:-1]] += 1e-3
    _, _, sampled = grid_samples(time, vin1, vin2, vout, release_time(time, power))
    print("plateau (0.2, 0) at", time[points], "values", vout[points], "sample", sampled[8, 4])
    assert sampled[8, 4] == vout[points[-1]] == pytest.approx(K * 0.2 * 0.0)


def test_plateau_ignores_a_point_on_a_diagonal_ramp():
    v1, v2, vout = measure_dc(dc_record(plant(), diagonal=True))
    print("ramp point through (-0.1, -0.1) left out, sample", vout[2, 2])
    assert vout[2, 2] == pytest.approx(K * 0.01)


@pytest.mark.parametrize("case, reason", [
    ("missing", r"1 grid points not found .*\(\+0\.05, -0\.15\)"),
    ("repeated", r"1 grid points found twice: \(\+0\.05, -0\.15\)"),
])
def test_dc_command_fails_on_a_bad_grid(tmp_path, case, reason):
    point = (0.05, -0.15)
    record = dc_record(plant(), skip=[point] if case == "missing" else [],
                       repeat=[point] if case == "repeated" else [])
    with pytest.raises(MeasureError, match=reason):
        measure_dc(record)
    write_dc(tmp_path, record)
    result = run("dc", tmp_path)
    fails(result)
    assert "dc.txt" in result.stderr


@pytest.mark.parametrize("bench", ["dc", "settle"])
@pytest.mark.parametrize("level", [VDD, 0.0])
def test_command_fails_without_a_release_edge(tmp_path, bench, level):
    time, _, vin1, vin2, vout = dc_record(plant())
    power = np.full_like(time, level)
    if bench == "dc":
        write_dc(tmp_path, (time, power, vin1, vin2, vout))
    else:
        write_wrdata(tmp_path / "settle.txt", ["time", "pd", "vout"], [time, power, vout])
        write_wrdata(tmp_path / "settle_final.txt", ["v-sweep", "vout"], [[0.0], [FULL_SCALE]])
    result = run(bench, tmp_path)
    fails(result)
    assert "no PD release edge" in result.stderr


def test_release_is_interpolated():
    time = np.array([0.0, 1e-6, 1.01e-6, 2e-6])
    power = np.array([VDD, VDD, 0.0, 0.0])
    print("release", release_time(time, power))
    assert release_time(time, power) == pytest.approx(RELEASE, rel=1e-12)


@pytest.mark.parametrize("hand", [None, 0.0])
def test_dc_fails_without_a_hand_constant(tmp_path, hand):
    write_dc(tmp_path, dc_record(plant()))
    result = run("dc", tmp_path, hand=hand, cwd=tmp_path)
    fails(result)
    assert "hand constant" in result.stderr


def test_fit_refuses_an_output_without_a_product():
    v1, v2 = np.meshgrid(LEVELS, LEVELS)
    with pytest.raises(MeasureError, match="no full scale") as error:
        full_scale(bilinear(v1, v2, np.zeros_like(v1)))
    print("k = 0 ->", error.value)


def test_dead_multiplier_reads_as_a_constant_error_of_minus_100(tmp_path):
    write_dc(tmp_path, dc_record(plant(k=0.0, a=0.1)))
    found = figures(run("dc", tmp_path))
    assert found["constant_error_pct"][0] == pytest.approx(-100)


def test_fit_refuses_too_few_samples():
    with pytest.raises(MeasureError, match="do not determine"):
        bilinear([0.1, 0.2, 0.1], [0.1, 0.1, 0.2], [0.0, 0.0, 0.0])


# ac bench
def single_pole(pole, low=1e4, high=1e10, per_decade=20):
    decades = round(math.log10(high / low))
    frequency = low * 10 ** (np.arange(decades * per_decade + 1) / per_decade)
    return frequency, 1 / np.sqrt(1 + (frequency / pole) ** 2)


def test_single_pole_by_hand():
    found = bandwidth(*single_pole(25e6))
    print("pole 25 MHz, measured", found / 1e6, "MHz")
    assert found == pytest.approx(25e6, rel=0.01)


@pytest.mark.parametrize("floor, crosses", [(0.7072, False), (0.7070, True)])
def test_bandwidth_needs_a_crossing(floor, crosses):
    frequency = np.array([1e4, 1e6, 1e7, 1e8, 1e9])
    gain = np.array([2.0, 2.0, 2.0, 2 * floor, 2 * floor])
    if crosses:
        found = bandwidth(frequency, gain)
        print("floor", floor, "crosses at", found)
        assert 1e7 < found <= 1e8
    else:
        with pytest.raises(MeasureError, match="no -3 dB point") as error:
            bandwidth(frequency, gain)
        print("floor", floor, "->", error.value)


@pytest.mark.parametrize("gain", [[0.0, 0.0], [-1.0, -0.1]])
def test_bandwidth_refuses_a_reference_that_is_not_positive(gain):
    with pytest.raises(MeasureError, match="reference"):
        bandwidth(np.array([1e4, 1e5]), np.array(gain))


def test_bandwidth_refuses_a_falling_frequency():
    with pytest.raises(MeasureError, match="frequency does not rise"):
        bandwidth(np.array([1e4, 1e6, 1e5]), np.array([1.0, 0.5, 0.1]))


@pytest.mark.parametrize("poles", [(25e6, 40e6), (40e6, 25e6)])
def test_ac_command_prints_the_lower(tmp_path, poles):
    for port, pole in zip(("v1", "v2"), poles):
        write_wrdata(tmp_path / f"ac_{port}.txt", ["frequency", "gain"], single_pole(pole))
    found = figures(run("ac", tmp_path))
    assert list(found) == ["bandwidth_mhz", "bandwidth_v1_mhz", "bandwidth_v2_mhz", "peaking_db", "peaking_v1_db",
                           "peaking_v2_db"]
    assert found["bandwidth_mhz"][0] == pytest.approx(25, rel=0.01)
    assert found["bandwidth_v1_mhz"][0] == pytest.approx(poles[0] / 1e6, rel=0.01)
    assert found["bandwidth_v2_mhz"][0] == pytest.approx(poles[1] / 1e6, rel=0.01)


def test_flat_gain_has_no_peaking():
    frequency = np.array([1e4, 1e5, 1e6, 1e7])
    assert peaking_db(frequency, np.full(4, 0.2)) == 0


def test_peak_of_two_by_hand():
    found = peaking_db(np.array([1e4, 1e5, 1e6, 1e7, 1e8]), np.array([0.2, 0.25, 0.4, 0.2, 0.05]))
    print("peak of 2, measured", found, "dB")
    assert found == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert found == pytest.approx(6.02, abs=0.005)


def test_falling_gain_has_no_peaking():
    assert peaking_db(*single_pole(25e6)) == 0


@pytest.mark.parametrize("rise, rises", [(0.0, False), (1e-6, True)])
def test_peaking_counts_any_rise_over_the_first_point(rise, rises):
    found = peaking_db(np.array([1e4, 1e5, 1e6]), np.array([1.0, 1.0 + rise, 0.5]))
    print("rise", rise, "->", found, "dB")
    assert (found > 0) == rises
    assert found == pytest.approx(20 * math.log10(1 + rise), abs=1e-12)


@pytest.mark.parametrize("frequency, gain, reason", [
    ([1e4], [1.0], "too few points"),
    ([1e4, 1e6, 1e5], [1.0, 1.5, 0.5], "frequency does not rise"),
    ([1e4, 1e4, 1e5], [1.0, 1.5, 0.5], "frequency does not rise"),
    ([0.0, 1e4, 1e5], [1.0, 1.5, 0.5], "not positive"),
    ([1e4, 1e5, 1e6], [0.0, 1.5, 0.5], "reference gain"),
    ([1e4, 1e5, 1e6], [-1.0, 1.5, 0.5], "reference gain"),
    ([1e4, 1e5, 1e6], [1.0, -1.5, 0.5], "negative"),
])
def test_peaking_refuses_bad_sweeps(frequency, gain, reason):
    with pytest.raises(MeasureError, match=reason) as error:
        peaking_db(np.array(frequency), np.array(gain))
    print(frequency, gain, "->", error.value)


def peaked(pole, peak, at=1e6):
    """Single pole with the gain raised to peak times its first value at one sweep point"""
    frequency, gain = single_pole(pole)
    gain[np.argmin(np.abs(frequency - at))] = peak * gain[0]
    return frequency, gain


@pytest.mark.parametrize("peaks", [(2.0, 1.25), (1.25, 2.0)])
def test_ac_command_keeps_each_peaking_with_its_path(tmp_path, peaks):
    for port, peak in zip(("v1", "v2"), peaks):
        write_wrdata(tmp_path / f"ac_{port}.txt", ["frequency", "gain"], peaked(25e6, peak))
    found = figures(run("ac", tmp_path))
    expected = [20 * math.log10(peak) for peak in peaks]
    assert found["peaking_db"] == pytest.approx(expected, abs=1e-4)
    assert found["peaking_v1_db"] == pytest.approx([expected[0]], abs=1e-4)
    assert found["peaking_v2_db"] == pytest.approx([expected[1]], abs=1e-4)


@pytest.mark.parametrize("port", ["v1", "v2"])
def test_ac_command_fails_without_either_file(tmp_path, port):
    write_wrdata(tmp_path / f"ac_{port}.txt", ["frequency", "gain"], peaked(25e6, 2.0))
    result = run("ac", tmp_path)
    fails(result)
    other = "v2" if port == "v1" else "v1"
    assert f"ac_{other}.txt" in result.stderr and "no such file" in result.stderr


@pytest.mark.parametrize("case", ["non-numeric cell", "truncated row", "zero reference", "negative gain"])
def test_ac_command_fails_on_garbled_data(tmp_path, case):
    for port in ("v1", "v2"):
        write_wrdata(tmp_path / f"ac_{port}.txt", ["frequency", "gain"], peaked(25e6, 2.0))
    path = tmp_path / "ac_v2.txt"
    lines = path.read_text().splitlines()
    if case == "non-numeric cell":
        lines[30] = lines[30].replace("e+", "x+", 1)
    elif case == "truncated row":
        lines[40] = lines[40][:16]
    else:
        row = 1 if case == "zero reference" else 50
        cells = lines[row].split()
        cells[1] = "0.0" if case == "zero reference" else "-0.5"
        lines[row] = " ".join(cells)
    path.write_text("\n".join(lines) + "\n")
    result = run("ac", tmp_path)
    fails(result)
    assert "ac_v2.txt" in result.stderr


# thd bench
def tone(time, amplitudes, frequency=1e6):
    return sum(amplitude * np.sin(2 * np.pi * order * frequency * time)
               for order, amplitude in amplitudes.items()) + 0.003


def test_third_harmonic_by_hand():
    time = np.linspace(0, 6e-6, 6001)
    found = thd_pct(time, tone(time, {1: 0.05, 3: 0.001}), 1e6)
    print("2 % third harmonic, measured", found)
    assert found == pytest.approx(2.0, abs=0.005)


def test_thd_sums_harmonics_two_to_ten():
    time = np.linspace(0, 6e-6, 6001)
    found = thd_pct(time, tone(time, {1: 0.1, 2: 0.0012, 10: 0.0016, 11: 0.01}), 1e6)
    print("1.2 % second, 1.6 % tenth, eleventh left out, measured", found)
    assert found == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("periods, passes", [(3.99, False), (4.0, True)])
def test_thd_needs_four_whole_periods(periods, passes):
    time = np.linspace(6e-6 - periods * 1e-6, 6e-6, 4001)
    vout = tone(time, {1: 0.05, 3: 0.001})
    if passes:
        found = thd_pct(time, vout, 1e6)
        print(periods, "periods, thd", found)
        assert found == pytest.approx(2.0, abs=0.01)
    else:
        with pytest.raises(MeasureError, match="starts at") as error:
            thd_pct(time, vout, 1e6)
        print(periods, "periods ->", error.value)


def test_thd_command_prints_both_inputs(tmp_path):
    time = np.linspace(0, 6e-6, 6001)
    write_wrdata(tmp_path / "thd_v1.txt", ["time", "vout"], [time, tone(time, {1: 0.05, 3: 0.001})])
    write_wrdata(tmp_path / "thd_v2.txt", ["time", "vout"], [time, tone(time, {1: 0.05, 2: 0.0005})])
    found = figures(run("thd", tmp_path))
    assert found["thd_pct"] == pytest.approx([2.0, 1.0], abs=0.01)


def test_thd_command_fails_on_a_short_run(tmp_path):
    time = np.linspace(0, 5.5e-6, 5501)
    for port in ("v1", "v2"):
        write_wrdata(tmp_path / f"thd_{port}.txt", ["time", "vout"], [time, tone(time, {1: 0.05})])
    fails(run("thd", tmp_path))


# supply bench
@pytest.mark.parametrize("where", [0, 80])
def test_supply_takes_the_largest(where):
    current = np.full(81, 200e-6)
    current[40] = 250e-6
    current[where] = 300e-6
    print("largest at row", where, largest(current))
    assert largest(current) == 300e-6


def test_supply_needs_the_whole_sweep():
    with pytest.raises(MeasureError, match="80 sweep points"):
        largest(np.ones(80))


@pytest.mark.parametrize("where", [0, 80])
def test_supply_command(tmp_path, where):
    sweep = np.tile(LEVELS, 9)
    active, pd = np.linspace(150e-6, 160e-6, 81), np.full(81, 2e-9)
    active[where], pd[80 - where] = 310e-6, 5e-9
    write_wrdata(tmp_path / "supply_active.txt", ["v-sweep", "idd"], [sweep, active])
    write_wrdata(tmp_path / "supply_pd.txt", ["v-sweep", "idd"], [sweep, pd])
    found = figures(run("supply", tmp_path))
    assert found == {"idd_active_ua": [pytest.approx(310)], "idd_pd_ua": [pytest.approx(0.005)]}


# settle bench
def settle_record(final, tau, bump=None, stop=31e-6):
    time = np.round(np.arange(0, stop + 1e-12, 5e-9), 12)
    power = np.interp(time, [0, 1e-6, 1.01e-6, stop], [VDD, VDD, 0, 0])
    vout = np.where(time > RELEASE, final * (1 - np.exp(-(time - RELEASE) / tau)), 0.0)
    if bump is not None:
        vout[np.searchsorted(time, RELEASE + 5e-6)] = final * (1 + bump)
    return time, power, vout


def settle(record, final=FULL_SCALE):
    return settling(*record, final, K * 0.04)


def test_settling_by_hand():
    tau = 0.2e-6
    found = settle(settle_record(FULL_SCALE, tau))
    print("tau 0.2 us, by hand", tau * math.log(100), "measured", found)
    assert found == pytest.approx(tau * math.log(100), rel=0.005)


@pytest.mark.parametrize("bump, outside", [(0.0101, True), (0.0099, False)])
def test_settling_band_edge(bump, outside):
    found = settle(settle_record(FULL_SCALE, 0.1e-6, bump=bump))
    print("excursion", bump, "settling", found)
    if outside:
        assert 5e-6 < found < 5.01e-6
    else:
        assert found == pytest.approx(0.1e-6 * math.log(100), rel=0.01)


def test_settling_is_zero_when_never_outside():
    time, power, _ = settle_record(FULL_SCALE, 0.1e-6)
    found = settle((time, power, np.full_like(time, FULL_SCALE)))
    print("flat output, settling", found)
    assert found == 0.0


@pytest.mark.parametrize("share, passes, reason", [
    (0.099, False, "under 10%"), (0.101, True, ""), (-0.5, False, "opposite sign")])
def test_settling_needs_a_product(share, passes, reason):
    record = settle_record(share * FULL_SCALE, 0.2e-6)
    if passes:
        print("final", share, "of hand full scale, settling", settle(record, share * FULL_SCALE))
    else:
        with pytest.raises(MeasureError, match=reason) as error:
            settle(record, share * FULL_SCALE)
        print("final", share, "->", error.value)


def test_settling_fails_when_the_last_point_leaves_the_band():
    time, power, vout = settle_record(FULL_SCALE, 0.2e-6)
    vout[-1] *= 1.011
    with pytest.raises(MeasureError, match="still moves"):
        settle((time, power, vout))


# The last microsecond may move by a tenth of the band, 0.1 % of the product, and no more.
@pytest.mark.parametrize("sense", [1, -1])
@pytest.mark.parametrize("move, passes", [(0.00101, False), (0.00099, True)])
def test_settling_refuses_a_moving_end(sense, move, passes):
    time, power, vout = settle_record(FULL_SCALE, 0.2e-6)
    ramp = np.clip((time - 30e-6) / 1e-6, 0, 1)
    vout = vout * (1 + sense * move * (ramp - 0.5))
    if passes:
        print("end moves", sense * move, "settling", settle((time, power, vout)))
    else:
        with pytest.raises(MeasureError, match="still moves") as error:
            settle((time, power, vout))
        print("end moves", sense * move, "->", error.value)


# The last microsecond may lie a tenth of the band, 0.1 %, from the DC product, and no further.
@pytest.mark.parametrize("sense", [1, -1])
@pytest.mark.parametrize("gap, passes", [(0.00101, False), (0.00099, True)])
def test_settling_refuses_an_end_away_from_the_product(sense, gap, passes):
    record = settle_record(FULL_SCALE * (1 + sense * gap), 0.2e-6)
    if passes:
        print("end off by", sense * gap, "settling", settle(record))
    else:
        with pytest.raises(MeasureError, match="from the final product") as error:
            settle(record)
        print("end off by", sense * gap, "->", error.value)


def test_time_mean_between_samples():
    # a ramp of 1 V/s sampled each 5 ns, averaged over a window whose ends fall between samples
    time = np.arange(0, 2001) * 5e-9
    found = time_mean(time, time.copy(), 1.002e-6, 9.998e-6)
    assert found == pytest.approx((1.002e-6 + 9.998e-6) / 2, rel=1e-9)


# A fast step to 95 % of the product, then the last 5 % with a 5 us time constant. VO comes
# within 1 % of the product once 0.05 exp(-t / 5 us) = 0.01, 5 ln 5 = 8.05 us after the release.
# At 11 us it still lies 0.68 % under the product and moves by 0.15 % of it in the last microsecond.
SLOW = 5e-6


def slow_record(final, stop):
    time, power, _ = settle_record(final, 0.1e-6, stop=stop)
    after = np.maximum(time - RELEASE, 0.0)
    vout = np.where(time > RELEASE, final * (1 - 0.95 * np.exp(-after / 0.1e-6) - 0.05 * np.exp(-after / SLOW)), 0.0)
    return time, power, vout


def write_settle(folder, record, final=FULL_SCALE):
    write_wrdata(folder / "settle.txt", ["time", "pd", "vout"], record)
    write_wrdata(folder / "settle_final.txt", ["v-sweep", "vout"], [[0.0], [final]])


def test_settle_command_refuses_a_run_that_ends_while_vo_moves(tmp_path):
    write_settle(tmp_path, slow_record(FULL_SCALE, 11e-6))
    fails(run("settle", tmp_path, hand=K))


def test_settle_command_waits_for_the_slow_approach(tmp_path):
    write_settle(tmp_path, slow_record(FULL_SCALE, 31e-6))
    found = figures(run("settle", tmp_path, hand=K))
    print("slow approach, by hand", SLOW * math.log(5) * 1e6, "us")
    assert found["settling_us"][0] == pytest.approx(SLOW * math.log(5) * 1e6, rel=0.002)


def test_settle_command(tmp_path):
    write_settle(tmp_path, settle_record(FULL_SCALE, 0.2e-6))
    found = figures(run("settle", tmp_path, hand=K))
    assert found["settling_us"][0] == pytest.approx(0.2 * math.log(100), rel=0.005)


def test_settle_command_fails_on_a_short_run(tmp_path):
    write_settle(tmp_path, settle_record(FULL_SCALE, 0.2e-6, stop=30e-6))
    fails(run("settle", tmp_path, hand=K))


@pytest.mark.parametrize("case, reason", [
    ("missing", "no such file"), ("garbled", "not a number"), ("two points", "2 DC points"),
    ("asserted", "not released")])
def test_settle_command_needs_the_released_product(tmp_path, case, reason):
    write_settle(tmp_path, settle_record(FULL_SCALE, 0.2e-6))
    final = tmp_path / "settle_final.txt"
    if case == "missing":
        final.unlink()
    elif case == "garbled":
        final.write_text(final.read_text().replace("1.60000000e-01", "1.6OOOOOOOe-01"))
    elif case == "two points":
        write_wrdata(final, ["v-sweep", "vout"], [[0.0, 0.0], [FULL_SCALE, FULL_SCALE]])
    else:
        write_wrdata(final, ["v-sweep", "vout"], [[VDD], [FULL_SCALE]])
    result = run("settle", tmp_path, hand=K)
    fails(result)
    assert "settle_final.txt" in result.stderr and reason in result.stderr


# twotone bench
def two_tone(products, start=0.0, stop=2e-3):
    """Output with 10 mV feedthrough of each input and the given products, kHz to volts"""
    time = np.linspace(start, stop, round((stop - start) / 0.2e-6) + 1)
    vout = 0.01 * np.sin(2 * np.pi * 1e3 * time) + 0.01 * np.sin(2 * np.pi * 30e3 * time)
    vout += 0.005 * np.sin(2 * np.pi * 2e3 * time)
    for frequency, amplitude in products.items():
        vout += amplitude * np.cos(2 * np.pi * frequency * 1e3 * time + 0.3)
    return time, vout


def test_intermodulation_by_hand():
    found = imd_suppression_db(*two_tone({29: 0.01, 31: 0.01, 61: 1e-4}), 1e3, 30e3)
    print("wanted 10 mV, product 0.1 mV at 61 kHz, measured", found, "dB")
    assert found == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("products", [{28: 2e-4, 93: 1e-4}, {28: 1e-4, 93: 2e-4}])
def test_intermodulation_takes_the_largest_product(products):
    found = imd_suppression_db(*two_tone({29: 0.01, 31: 0.01} | products), 1e3, 30e3)
    print(products, found)
    assert found == pytest.approx(20 * math.log10(0.01 / 2e-4), abs=0.01)


@pytest.mark.parametrize("wanted", [(0.01, 0.008), (0.008, 0.01)])
def test_intermodulation_takes_the_smaller_wanted(wanted):
    found = imd_suppression_db(*two_tone({29: wanted[0], 31: wanted[1], 57: 1e-4}), 1e3, 30e3)
    print(wanted, found)
    assert found == pytest.approx(20 * math.log10(0.008 / 1e-4), abs=0.01)


@pytest.mark.parametrize("start, passes", [(1.001e-3, False), (1.0e-3, True)])
def test_intermodulation_needs_one_millisecond(start, passes):
    record = two_tone({29: 0.01, 31: 0.01, 61: 1e-4}, start=start)
    if passes:
        found = imd_suppression_db(*record, 1e3, 30e3)
        print("from", start, found)
        assert found == pytest.approx(40.0, abs=0.01)
    else:
        with pytest.raises(MeasureError, match="starts at") as error:
            imd_suppression_db(*record, 1e3, 30e3)
        print("from", start, "->", error.value)


def test_twotone_command(tmp_path):
    write_wrdata(tmp_path / "twotone.txt", ["time", "vout"], two_tone({29: 0.01, 31: 0.012, 32: 3e-4}))
    found = figures(run("twotone", tmp_path))
    assert found["imd_suppression_db"][0] == pytest.approx(20 * math.log10(0.01 / 3e-4), abs=0.01)


def test_twotone_command_fails_on_a_short_run(tmp_path):
    write_wrdata(tmp_path / "twotone.txt", ["time", "vout"], two_tone({29: 0.01, 31: 0.01}, stop=1.9e-3))
    fails(run("twotone", tmp_path))


# command line on missing and garbled input
@pytest.mark.parametrize("bench", list(command.BENCHES))
def test_command_fails_on_a_missing_file(tmp_path, bench):
    result = run(bench, tmp_path)
    fails(result)
    assert "no such file" in result.stderr


def garble(path, case):
    lines = path.read_text().splitlines()
    if case == "missing vector":
        lines[0] = lines[0].replace("vin2", "vin3")
    elif case == "non-numeric cell":
        lines[200] = lines[200].replace("e-", "x-", 1)
    elif case == "truncated row":
        lines[-1] = lines[-1][:40]
    elif case == "empty file":
        lines = []
    elif case == "nan":
        cells = lines[150].split()
        cells[4] = "nan"
        lines[150] = " ".join(cells)
    path.write_text("\n".join(lines) + ("\n" if lines else ""))


@pytest.mark.parametrize("case", ["missing vector", "non-numeric cell", "truncated row", "empty file", "nan"])
def test_dc_command_fails_on_garbled_data(tmp_path, case):
    garble(write_dc(tmp_path, dc_record(plant())), case)
    result = run("dc", tmp_path)
    fails(result)
    assert "dc.txt" in result.stderr


def test_command_fails_without_a_folder(tmp_path):
    write_dc(tmp_path, dc_record(plant()))
    fails(run("dc", None))


def test_command_takes_the_folder_from_signoff_dir(tmp_path):
    write_dc(tmp_path, dc_record(plant()))
    assert "constant_per_v" in figures(run("dc", None, env={"SIGNOFF_DIR": str(tmp_path)}))


def test_command_never_prints_a_figure_that_is_not_finite(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(command.BENCHES, "supply", lambda folder, args: [("idd_active_ua", 1.0),
                                                                         ("idd_pd_ua", math.nan)])
    assert command.main(["supply", "--dir", str(tmp_path)]) == 1
    output = capsys.readouterr()
    print(output.err.strip())
    assert output.out == ""
    assert "idd_pd_ua came out nan" in output.err
