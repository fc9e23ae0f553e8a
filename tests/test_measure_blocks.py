"""Bench measurements of the CDTA and bias blocks"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from titmouse import analysis
from titmouse.measure import MeasureError
from titmouse.measure.linear import linear_range
from titmouse.measure.ratio import ratio_at, read_rows
from titmouse.measure.release import release_time
from titmouse.measure.startup import (asserted_until, final_current, powered_down_current, release_settling,
                                      started)

from test_measure import fails, figures, write_wrdata

ROOT = Path(__file__).resolve().parents[1]
VDD = 3.3
GM = 160e-6


def measure(bench, folder, *options):
    arguments = [sys.executable, "-m", "titmouse.measure", bench, "--dir", str(folder), *options]
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment["PYTHONPATH"] = str(ROOT / "src")
    result = subprocess.run(arguments, capture_output=True, text=True, env=environment, cwd=ROOT, timeout=60)
    print(bench, *options, "exit", result.returncode, "|", result.stdout.strip().replace("\n", "; "), "|",
          result.stderr.strip())
    return result


def replace_cell(path, line, column, text):
    lines = path.read_text().splitlines()
    cells = lines[line].split()
    cells[column] = text
    lines[line] = " ".join(cells)
    path.write_text("\n".join(lines) + "\n")


# cdta bench
def sweep(low=-0.3, high=0.3, step=0.01):
    return np.round(np.arange(round(low / step), round(high / step) + 1) * step, 12)


def cubic(v, below=1.0, above=1.0):
    """g v (1 - (v/a)^2), whose chord error is (v/a)^2, with its own a on each side"""
    a = np.where(v < 0, below, above)
    return GM * v * (1 - (v / a) ** 2)


def test_linear_range_by_hand():
    v = sweep()
    found = linear_range(v, cubic(v))
    print("a = 1 V, 10 mV steps, range", found)
    assert found == pytest.approx(0.1, abs=1e-12)


@pytest.mark.parametrize("below, above", [(1.0, 2.0), (2.0, 1.0)])
def test_linear_range_takes_the_narrower_side(below, above):
    v = sweep()
    found = linear_range(v, cubic(v, below, above))
    print("a", below, "below,", above, "above, range", found)
    assert found == pytest.approx(0.1, abs=1e-12)


@pytest.mark.parametrize("side", [-1, 1])
@pytest.mark.parametrize("error, expected", [(0.0099, 0.3), (0.0101, 0.04)])
def test_linear_tolerance_edge(side, error, expected):
    v = sweep()
    current = GM * v
    point = np.flatnonzero(np.isclose(v, side * 0.05))[0]
    current[point] *= 1 + error
    found = linear_range(v, current)
    print("chord off by", error, "at", v[point], "V, range", found)
    assert found == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("low, high", [(-0.2, 0.3), (-0.3, 0.2)])
def test_linear_range_is_the_shorter_sweep_when_nothing_fails(low, high):
    v = sweep(low, high)
    found = linear_range(v, GM * v + 1e-6)
    print("straight line from", low, "to", high, "V, range", found)
    assert found == pytest.approx(0.2, abs=1e-12)


def test_linear_range_is_zero_when_the_first_point_fails():
    v = sweep()
    current = GM * v
    current[31] *= 1.05
    print("first point above 0 off by 5 %, range", linear_range(v, current))
    assert linear_range(v, current) == 0.0


@pytest.mark.parametrize("v, current, reason", [
    ([-0.02, -0.01, 0.0, 0.01], [-2.0, -1.0, 0.0, 1.0], "fewer than 5"),
    ([-0.02, -0.01, 0.0, 0.0, 0.01], [-2.0, -1.0, 0.0, 0.0, 1.0], "does not rise"),
    ([-0.02, 0.01, 0.0, 0.01, 0.02], [-2.0, 1.0, 0.0, 1.0, 2.0], "does not rise"),
    ([-0.02, -0.01, 2e-9, 0.01, 0.02], [-2.0, -1.0, 0.0, 1.0, 2.0], "no sweep point within"),
    ([0.0, 0.01, 0.02, 0.03, 0.04], [0.0, 1.0, 2.0, 3.0, 4.0], "no sweep point below 0"),
    ([-0.04, -0.03, -0.02, -0.01, 0.0], [-4.0, -3.0, -2.0, -1.0, 0.0], "no sweep point above 0"),
    ([-0.02, -0.01, 0.0, 0.01, 0.02], [1.0, 1.0, 1.0, 1.0, 1.0], "gm at 0 is 0"),
    ([-0.02, -0.01, 0.0, 0.01, 0.02], [-2.0, -1.0, 0.0, math.inf, 2.0], "not finite"),
])
def test_linear_range_refuses_bad_sweeps(v, current, reason):
    with pytest.raises(MeasureError, match=reason) as error:
        linear_range(np.array(v), np.array(current) * 1e-6)
    print(v, "->", error.value)


def test_linear_range_takes_a_zero_within_a_nanovolt():
    v = sweep()
    v[30] = 0.9e-9
    assert linear_range(v, cubic(v)) == pytest.approx(0.1, abs=1e-12)


def write_ota(folder, below=(1.0, 1.0), above=(2.0, 2.0)):
    v = sweep()
    return write_wrdata(folder / "ota.txt", ["v-sweep", "ixn", "ixp"],
                        [v, cubic(v, *below), cubic(v, *above)])


def test_cdta_command_prints_both_outputs(tmp_path):
    write_ota(tmp_path)
    found = figures(measure("cdta", tmp_path))
    assert found == {"linear_range_mv": [pytest.approx(100)], "linear_range_xp_mv": [pytest.approx(200)]}


@pytest.mark.parametrize("case, reason", [
    ("missing file", "no such file"),
    ("missing vector", "no vector 'ixp'"),
    ("garbled value", "'1.2x-05' is not a number"),
    ("nan", "ixn is nan"),
    ("flat output", "ixn: small-signal gm"),
])
def test_cdta_command_fails_on_bad_data(tmp_path, case, reason):
    path = write_ota(tmp_path)
    if case == "missing file":
        path.unlink()
    elif case == "missing vector":
        path.write_text(path.read_text().replace("ixp", "ixq", 1))
    elif case == "garbled value":
        replace_cell(path, 5, 1, "1.2x-05")
    elif case == "nan":
        replace_cell(path, 5, 1, "nan")
    elif case == "flat output":
        v = sweep()
        write_wrdata(path, ["v-sweep", "ixn", "ixp"], [v, np.full_like(v, 1e-6), cubic(v)])
    result = measure("cdta", tmp_path)
    fails(result)
    assert "ota.txt" in result.stderr and reason in result.stderr


# ratio bench
HAND_RATIO = 0.4


def write_ratio(folder, rows, header="vdd gm kn_wl"):
    lines = [header] + [" ".join(str(cell) for cell in row) for row in rows]
    path = folder / "ratio.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_hand_ratio_of_the_committed_table():
    found = analysis.hand_ratio(ROOT / "design" / "fqam.yaml", ROOT / "design" / "kit_parameters.csv")
    expected = 167.004e-6 / (162.045e-6 * 10 / 8.5)
    print("hand ratio", found, "V, from the tt rows", expected, "V")
    assert found == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("order", [(3.0, 3.3), (3.3, 3.0)])
def test_ratio_command_by_hand(tmp_path, order):
    # r is 0.5 V at 3.0 V and 0.32 V at 3.3 V
    rows = {3.0: (3.0, 250e-6, 500e-6), 3.3: (3.3, 160e-6, 500e-6)}
    write_ratio(tmp_path, [rows[vdd] for vdd in order] + [(3.6, 100e-6, 500e-6)])
    found = figures(measure("ratio", tmp_path, "--hand-ratio", str(HAND_RATIO)))
    assert list(found) == ["constant_error_pct", "constant_error_3v0_pct", "constant_error_3v3_pct",
                           "vdd_term_pct", "ratio_3v0_v", "ratio_3v3_v"]
    assert found["ratio_3v0_v"] == [pytest.approx(0.5)]
    assert found["ratio_3v3_v"] == [pytest.approx(0.32)]
    assert found["constant_error_pct"] == [pytest.approx(-20), pytest.approx(25)]
    assert found["constant_error_3v0_pct"] == [pytest.approx(-20)]
    assert found["constant_error_3v3_pct"] == [pytest.approx(25)]
    assert found["vdd_term_pct"] == [pytest.approx(-36)]


def test_ratio_command_takes_the_hand_ratio_from_the_analysis(tmp_path):
    write_ratio(tmp_path, [(3.0, 0.000472364, 0.000629625), (3.3, 0.000490, 0.000600)])
    found = figures(measure("ratio", tmp_path))
    hand = analysis.hand_ratio(ROOT / "design" / "fqam.yaml", ROOT / "design" / "kit_parameters.csv")
    assert found["constant_error_3v0_pct"][0] == pytest.approx(
        100 * (hand / (0.000472364 / 0.000629625) - 1), abs=1e-4)


@pytest.mark.parametrize("vdd, present", [(3.0009, True), (3.0011, False)])
def test_ratio_supply_tolerance(tmp_path, vdd, present):
    rows = read_rows(write_ratio(tmp_path, [(vdd, 1e-4, 2e-4), (3.3, 1e-4, 2e-4)]))
    if present:
        print("row at", vdd, "V taken for 3.0 V")
        assert ratio_at(rows, 3.0) == pytest.approx(0.5)
    else:
        with pytest.raises(MeasureError, match="0 rows for VDD 3 V") as error:
            ratio_at(rows, 3.0)
        print("row at", vdd, "V ->", error.value)


@pytest.mark.parametrize("header, rows, reason", [
    ("vdd gm", [(3.0, 1e-4, 2e-4), (3.3, 1e-4, 2e-4)], "first line is 'vdd gm'"),
    ("vdd kn_wl gm", [(3.0, 1e-4, 2e-4), (3.3, 1e-4, 2e-4)], "not 'vdd gm kn_wl'"),
    ("3.0 1e-4 2e-4", [(3.3, 1e-4, 2e-4)], "first line"),
    ("vdd gm kn_wl", [(3.0, 1e-4), (3.3, 1e-4, 2e-4)], "line 2 has 2 cells"),
    ("vdd gm kn_wl", [(3.0, 1e-4, 2e-4, 1.0), (3.3, 1e-4, 2e-4)], "line 2 has 4 cells"),
    ("vdd gm kn_wl", [(3.0, "1e-4x", 2e-4), (3.3, 1e-4, 2e-4)], "'1e-4x' is not a number"),
    ("vdd gm kn_wl", [(3.0, 1e-4, 2e-4), (3.3, "nan", 2e-4)], "line 3: gm is nan"),
    ("vdd gm kn_wl", [(3.0, 1e-4, "inf"), (3.3, 1e-4, 2e-4)], "line 2: kn_wl is inf"),
    ("vdd gm kn_wl", [(3.0, 0.0, 2e-4), (3.3, 1e-4, 2e-4)], "gm 0 is not positive"),
    ("vdd gm kn_wl", [(3.0, 1e-4, -2e-4), (3.3, 1e-4, 2e-4)], "kn_wl -0.0002 is not positive"),
    ("vdd gm kn_wl", [(3.0, 1e-4, 2e-4)], "0 rows for VDD 3.3 V"),
    ("vdd gm kn_wl", [(3.0, 1e-4, 2e-4), (3.3, 1e-4, 2e-4), (3.0, 1e-4, 2e-4)], "2 rows for VDD 3 V"),
    ("vdd gm kn_wl", [], "no data rows"),
    ("", [], "empty file"),
])
def test_ratio_command_fails_on_bad_data(tmp_path, header, rows, reason):
    path = write_ratio(tmp_path, rows, header)
    if not header:
        path.write_text("")
    result = measure("ratio", tmp_path, "--hand-ratio", str(HAND_RATIO))
    fails(result)
    assert "ratio.txt" in result.stderr and reason in result.stderr


@pytest.mark.parametrize("hand", ["0", "nan", "-0.4"])
def test_ratio_command_fails_on_a_bad_hand_ratio(tmp_path, hand):
    write_ratio(tmp_path, [(3.0, 1e-4, 2e-4), (3.3, 1e-4, 2e-4)])
    result = measure("ratio", tmp_path, "--hand-ratio", hand)
    fails(result)
    assert "hand ratio" in result.stderr


def test_ratio_command_fails_on_a_missing_file(tmp_path):
    result = measure("ratio", tmp_path, "--hand-ratio", str(HAND_RATIO))
    fails(result)
    assert "ratio.txt: no such file" in result.stderr


# startup bench
FINAL = 20e-6
EDGE = 3e-6
STOP = 12e-6
IDD_PD = 2e-9
IDD_ACTIVE = 150e-6


def release_record(tau=0.2e-6, final=FINAL, edge=EDGE, stop=STOP, bump=None, peaks=()):
    """PD falls between two samples after edge, then iout settles exponentially"""
    time = np.round(np.arange(0, stop + 1e-12, 5e-9), 12)
    pd = np.where(time <= edge, VDD, 0.0)
    release = release_time(time, pd)
    active = time > release
    iout = np.where(active, final * (1 - np.exp(-(time - release) / tau)), 0.0)
    if bump is not None:
        iout[np.searchsorted(time, release + 5e-6)] = final * (1 + bump)
    idd = np.where(active, -IDD_ACTIVE, -IDD_PD)
    idd[0] = -10e-6
    for when, size in peaks:
        idd[np.searchsorted(time, when - 1e-15)] = -size
    return time, pd, iout, idd


def startup_record(level, stop=20e-6):
    """VDD ramp, then the current rises to level"""
    time = np.round(np.arange(0, stop + 1e-12, 10e-9), 12)
    return time, level * (1 - np.exp(-np.maximum(time - 5e-6, 0) / 0.5e-6))


def release_figures(record):
    time, pd, iout, idd = record
    release = release_time(time, pd)
    final = final_current(time, iout, release)
    return final, release_settling(time, iout, release, final), powered_down_current(time, idd, release)


def test_release_settling_by_hand():
    tau = 0.2e-6
    final, settled, _ = release_figures(release_record(tau))
    print("tau 0.2 us, by hand", tau * math.log(100), "measured", settled)
    assert final == pytest.approx(FINAL, rel=1e-9)
    assert settled == pytest.approx(tau * math.log(100), rel=0.005)


@pytest.mark.parametrize("bump, outside", [(0.0101, True), (0.0099, False), (-0.0101, True)])
def test_release_band_edge(bump, outside):
    _, settled, _ = release_figures(release_record(0.1e-6, bump=bump))
    print("excursion", bump, "settling", settled)
    if outside:
        assert 5e-6 < settled < 5.01e-6
    else:
        assert settled == pytest.approx(0.1e-6 * math.log(100), rel=0.01)


def test_release_settling_is_zero_when_never_outside():
    time, pd, _, idd = release_record()
    _, settled, _ = release_figures((time, pd, np.full_like(time, FINAL), idd))
    assert settled == 0.0


def test_release_fails_when_the_current_never_reaches_the_band():
    with pytest.raises(MeasureError, match="still outside 1%") as error:
        release_figures(release_record(tau=5e-6))
    print("tau 5 us ->", error.value)


@pytest.mark.parametrize("final, reason", [(0.0, "not positive"), (-FINAL, "not positive")])
def test_release_refuses_a_final_current_that_is_not_positive(final, reason):
    with pytest.raises(MeasureError, match=reason):
        release_figures(release_record(final=final))


@pytest.mark.parametrize("stop, passes", [(EDGE + 2.0e-6, False), (EDGE + 2.01e-6, True)])
def test_release_needs_two_microseconds_after_the_release(stop, passes):
    record = release_record(tau=0.02e-6, stop=stop)
    if passes:
        print("record to", stop, "settling", release_figures(record)[1])
    else:
        with pytest.raises(MeasureError, match="start before the release") as error:
            release_figures(record)
        print("record to", stop, "->", error.value)


@pytest.mark.parametrize("when, counted", [(1.0e-6, True), (0.995e-6, False)])
def test_powered_down_current_span_starts_after_one_microsecond(when, counted):
    _, _, found = release_figures(release_record(peaks=[(when, 50e-9)]))
    print("peak at", when, "largest", found)
    assert found == pytest.approx(50e-9 if counted else IDD_PD)


@pytest.mark.parametrize("peaks", [[(1.5e-6, 30e-9), (2.5e-6, 20e-9)], [(1.5e-6, 20e-9), (2.5e-6, 30e-9)]])
def test_powered_down_current_takes_the_largest(peaks):
    _, _, found = release_figures(release_record(peaks=peaks))
    print(peaks, "largest", found)
    assert found == pytest.approx(30e-9)


def test_powered_down_current_stops_at_the_release():
    time, pd, _, idd = release_record()
    release = release_time(time, pd)
    print("last PD sample", time[time <= release][-1], "release", release)
    assert powered_down_current(time, idd, release) == pytest.approx(IDD_PD)


def test_powered_down_current_needs_a_span():
    time, pd, _, idd = release_record(edge=0.9e-6)
    with pytest.raises(MeasureError, match="no point between 1 us and the release") as error:
        powered_down_current(time, idd, release_time(time, pd))
    print("release at 0.9 us ->", error.value)


@pytest.mark.parametrize("share, expected", [
    (1.0, 1), (1.0099, 1), (0.9901, 1), (1.0101, 0), (0.9899, 0), (1.05, 0), (0.0, 0)])
def test_started_band(share, expected):
    time, iout = startup_record(share * FINAL)
    found = started(time, iout, FINAL)
    print("start-up at", share, "of the final current, started", found)
    assert found == expected


def test_started_needs_two_microseconds():
    with pytest.raises(MeasureError, match="starts at"):
        started(*startup_record(FINAL, stop=1.9e-6), FINAL)


def write_startup(folder, level=FINAL, record=None):
    write_wrdata(folder / "startup.txt", ["time", "iout"], startup_record(level))
    time, pd, iout, idd = record or release_record(peaks=[(2e-6, 40e-9)])
    write_wrdata(folder / "release.txt", ["time", "pd", "iout", "idd"], [time, pd, iout, idd])


@pytest.mark.parametrize("level, expected", [(FINAL, 1), (0.0, 0), (1.05 * FINAL, 0)])
def test_startup_command(tmp_path, level, expected):
    write_startup(tmp_path, level)
    found = figures(measure("startup", tmp_path))
    assert list(found) == ["started", "idd_pd_ua", "release_us"]
    assert found["started"] == [expected]
    assert found["idd_pd_ua"] == [pytest.approx(0.04)]
    assert found["release_us"] == [pytest.approx(0.2 * math.log(100), rel=0.005)]


@pytest.mark.parametrize("case, file, reason", [
    ("missing startup", "startup.txt", "no such file"),
    ("missing release", "release.txt", "no such file"),
    ("missing vector", "release.txt", "no vector 'idd'"),
    ("garbled value", "startup.txt", "'4.0x-06' is not a number"),
    ("nan", "release.txt", "iout is nan"),
    ("unsettled", "release.txt", "still outside"),
    ("short start-up", "startup.txt", "starts at"),
])
def test_startup_command_fails_on_bad_data(tmp_path, case, file, reason):
    write_startup(tmp_path, record=release_record(tau=5e-6) if case == "unsettled" else None)
    if case.startswith("missing") and case != "missing vector":
        (tmp_path / file).unlink()
    elif case == "missing vector":
        path = tmp_path / file
        path.write_text(path.read_text().replace("idd", "ivdd", 1))
    elif case == "garbled value":
        replace_cell(tmp_path / file, 700, 1, "4.0x-06")
    elif case == "nan":
        replace_cell(tmp_path / file, 1000, 2, "nan")
    elif case == "short start-up":
        write_wrdata(tmp_path / file, ["time", "iout"], startup_record(FINAL, stop=1.5e-6))
    result = measure("startup", tmp_path)
    fails(result)
    assert file in result.stderr and reason in result.stderr


def ramped_release_record():
    """PD falls over 20 ns, and the block draws its active current from the edge's middle"""
    time = np.round(np.arange(0, STOP + 1e-12, 5e-9), 12)
    pd = np.interp(time, [0, EDGE, EDGE + 20e-9, STOP], [VDD, VDD, 0.0, 0.0])
    idd = np.where(pd < 0.95 * VDD, -IDD_ACTIVE, -IDD_PD)
    return time, pd, idd


def test_powered_down_current_ends_where_the_release_edge_starts():
    time, pd, idd = ramped_release_record()
    end = asserted_until(time, pd)
    print("PD falls below 90% after", end, "s; release at", release_time(time, pd), "s")
    assert end < release_time(time, pd)
    assert powered_down_current(time, idd, end) == pytest.approx(IDD_PD)


def test_powered_down_current_to_the_release_would_count_the_turn_on():
    time, pd, idd = ramped_release_record()
    assert powered_down_current(time, idd, release_time(time, pd)) == pytest.approx(IDD_ACTIVE)


@pytest.mark.parametrize("pd", [np.zeros(5), np.array([0.0, 3.3, 3.3, 0.0, 0.0]), np.full(5, 3.3)])
def test_asserted_until_needs_pd_high_then_released(pd):
    with pytest.raises(MeasureError, match="not asserted"):
        asserted_until(np.arange(5) * 1e-6, pd)
