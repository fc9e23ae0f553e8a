"""Offset terms of the multiplier"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from titmouse.kit import CORNERS
from titmouse.offset_terms import (HOLD, PLATEAUS, SPAN, STEP, TermError, compare, deck, offsets, plateau_ends,
                                   read_record, restrict, run_sample, sources, statistics)

NETLIST = """.subckt fqam VDD VSS VREF PD V1 V2P V2N VO IO
XMP V1 GP P VREF sg13_hv_nmos w=10u l=8.5u ng=1 m=1
XMN V1 GN N VREF sg13_hv_nmos w=10u l=8.5u ng=1 m=1
XCD VDD VSS VREF PD IBF IB P N VO IO VO cdta
.ends
.subckt cdta VDD VSS VREF PD IBF IB P N Z XP XN
XMP A B C VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends
"""


def record(values, tail=0.0):
    """time and vout whose plateaus end at the given outputs"""
    time, vout = [0.0], [0.0]
    for index, value in enumerate(values):
        end = HOLD + (index + 1) * STEP
        time += [end - STEP / 2, end]
        vout += [value + 1e-3, value]
    time.append(time[-1] + tail)
    vout.append(vout[-1])
    return np.array(time), np.array(vout)


def test_restrict_keeps_mismatch_on_the_term_alone():
    text = restrict(NETLIST, {"fqam": ["XMP"]})
    lines = text.splitlines()
    print(text)

    # the pair's XMP keeps its mismatch, the same name in another subcircuit does not
    assert not lines[1].endswith("mm_ok=0")
    assert lines[2].endswith("mm_ok=0")
    assert not lines[3].endswith("mm_ok=0"), "a block instance is not a device"
    assert lines[6].endswith("mm_ok=0")


def test_restrict_all_changes_nothing():
    assert "mm_ok" not in restrict(NETLIST, None)


def test_restrict_refuses_a_device_not_in_the_netlist():
    with pytest.raises(TermError, match="fqam.XMQ"):
        restrict(NETLIST, {"fqam": ["XMP", "XMQ"]})


def test_sources_hold_each_plateau():
    first, second = sources()
    times = [float(word.rstrip("n")) * 1e-9 for word in first.split()[0::2]]
    print(first)
    assert len(times) == 1 + 2 * len(PLATEAUS)
    assert times[-1] == pytest.approx(HOLD + len(PLATEAUS) * STEP)
    assert first.split()[-1] == "-0.2" and second.split()[-1] == "-0.2"


def test_offsets_against_a_hand_bilinear_output():
    # VO = k v1 v2 + a v1 + b v2 + c with k 1.1 /V, a 2 mV/V, b -1 mV/V, c 0.1 mV
    k, a, b, c = 1.1, 2e-3, -1e-3, 1e-4
    values = [k * v1 * v2 + a * v1 + b * v2 + c for v1, v2 in PLATEAUS]
    offset, offset_v2, scale = offsets(plateau_ends(*record(values)))
    print(offset, offset_v2, scale)
    assert scale == pytest.approx(k * SPAN * SPAN)
    assert offset == pytest.approx(100 * (a * SPAN + c) / (k * SPAN * SPAN))
    assert offset_v2 == pytest.approx(100 * (b * SPAN + c) / (k * SPAN * SPAN))


def test_offsets_refuse_an_inverted_product():
    values = [-1.1 * v1 * v2 for v1, v2 in PLATEAUS]
    with pytest.raises(TermError, match="not positive"):
        offsets(plateau_ends(*record(values)))


def test_a_short_record_fails():
    time, vout = record([0.0] * len(PLATEAUS))
    with pytest.raises(TermError, match="before the plateau"):
        plateau_ends(time[:-3], vout[:-3])


@pytest.mark.parametrize("text, reason", [
    ("", "empty file"),
    ("time vo\n0 0\n1 1\n", "no vector 'vout'"),
    ("time vout\n0 0\n1 x\n", "not a number"),
    ("time vout\n0 0\n", "fewer than two"),
])
def test_garbled_records_fail(tmp_path, text, reason):
    path = tmp_path / "terms.txt"
    path.write_text(text)
    with pytest.raises(TermError, match=reason):
        read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(TermError, match="terms.txt"):
        read_record(tmp_path / "terms.txt")


@pytest.mark.parametrize("values, worst", [([1.0, 3.0], 2.0 + 3 * 2 ** 0.5), ([-3.0, -1.0], 2.0 + 3 * 2 ** 0.5)])
def test_statistics_takes_the_larger_side(values, worst):
    mean, sigma, largest = statistics(values)
    assert sigma == pytest.approx(2 ** 0.5)
    assert largest == pytest.approx(worst)


def test_statistics_needs_two_samples():
    with pytest.raises(TermError):
        statistics([1.0])


@pytest.mark.parametrize("simulated, budget, verdict", [
    (1.49, 1.0, "within"), (1.51, 1.0, "apart"), (1.0, 1.49, "within"), (1.0, 1.51, "apart")])
def test_compare_just_inside_and_past_a_factor_of_one_and_a_half(simulated, budget, verdict):
    assert compare(simulated, budget)[1] == verdict


def test_compare_refuses_a_zero_budget():
    with pytest.raises(TermError):
        compare(1.0, 0.0)


def test_terms_read_the_dc_bench_sample_again(tmp_path):
    # the dc bench's first mismatch sample at tt, as signoff draws it (two is its fewest samples)
    root = Path(__file__).resolve().parents[1]
    for path in ("build/spice/fqam.spice", "build/benches/fqam/dc.spice"):
        assert (root / path).exists(), f"build first with make blocks benches: {path} is missing"
    environment = dict(os.environ, PDK="ihp-sg13g2", PYTHONPATH=str(root / "src"))
    result = subprocess.run(["signoff", "sim", "signoff/fqam.toml", "dc", "--corner", "tt", "--schematic",
                             "--samples", "2"], cwd=root, env=environment, capture_output=True, text=True,
                            timeout=900)
    print(result.stdout[-1500:])
    folder = root / "build" / "signoff" / "fqam.sim.dc" / "spec" / "dc" / "tt_sample_1"
    figures = dict(re.findall(r"^(\w+) = (\S+)$", (folder / "post.log").read_text(), re.M))
    bench = float(figures["offset_pct_fs"]), float(figures["offset_v2_pct_fs"])

    # the same sample in the short deck of the terms, every device mismatched
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    corner = next(corner for corner in CORNERS if corner.name == "tt")
    cells = restrict((root / "build" / "spice" / "fqam.spice").read_text(), None)
    spiceinit = (kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    offset, offset_v2, _ = run_sample(tmp_path / "sample_1", deck(corner, 1, kit), cells, spiceinit)
    print(f"sample 1 at tt: bench {bench[0]:+.3f} and {bench[1]:+.3f} % FS, terms {offset:+.3f} and "
          f"{offset_v2:+.3f} % FS")

    # a tenth of a percent of full scale is the hold's drift and the two fits' difference
    assert abs(bench[0]) > 0.5, "the sample shows too little offset to compare"
    assert offset == pytest.approx(bench[0], abs=0.15)
    assert offset_v2 == pytest.approx(bench[1], abs=0.15)
