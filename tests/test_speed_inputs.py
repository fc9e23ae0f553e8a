"""Speed budget: hand cases, bounds and refused inputs"""

import math
from pathlib import Path

import numpy as np
import pytest

from titmouse import analysis, speed
from titmouse.analysis import AnalysisError, Intent, KitTable
from titmouse.kit import SPEED_CORNERS, KitError, speed_devices

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "fqam.yaml"
TABLE = ROOT / "design" / "kit_parameters.csv"
REDRAWN = ROOT / "design" / "redrawn.yaml"
REDRAWN_TABLE = ROOT / "design" / "kit_redrawn.csv"
FREQUENCY = np.logspace(3, 10, 2801)


@pytest.fixture(scope="module")
def kit():
    return KitTable(TABLE)


@pytest.fixture(scope="module")
def intent():
    return Intent(SIZES)


# crossings and loops on curves worked by hand
def test_single_pole_crosses_at_its_pole():
    gain = np.abs(1 / (1 + 1j * FREQUENCY / 3e6))
    found = speed.first_crossing(FREQUENCY, gain, 1 / math.sqrt(2))
    print(f"-3 dB of a 3 MHz pole: {found / 1e6:.4f} MHz")
    assert found == pytest.approx(3e6, rel=2e-3)


def test_crossing_refuses_a_curve_that_never_falls_or_starts_below():
    flat = np.ones_like(FREQUENCY)
    with pytest.raises(AnalysisError, match="stays above"):
        speed.first_crossing(FREQUENCY, flat, 0.5)
    with pytest.raises(AnalysisError, match="starts below"):
        speed.first_crossing(FREQUENCY, flat * 0.4, 0.5)


@pytest.mark.parametrize("first, second", [(1e3, 10e6), (10e6, 1e3)])
def test_two_pole_loop_by_hand(first, second):
    # T = 1000 / ((1 + jf/1 kHz)(1 + jf/10 MHz)): |T| = 1 where f^2 (1 + f^2 / 1e14) = 1e12,
    # f = 0.786 MHz, and the margin is 90 - atan(f / 10 MHz) = 85.5 degrees
    gain = 1000 / ((1 + 1j * FREQUENCY / first) * (1 + 1j * FREQUENCY / second))
    unity, margin = speed.loop_figures(FREQUENCY, gain)
    expected = math.sqrt((-1 + math.sqrt(1 + 4e12 / 1e14)) / 2 * 1e14)
    print(f"unity {unity / 1e6:.4f} MHz (hand {expected / 1e6:.4f}), margin {margin:.2f} deg")
    assert unity == pytest.approx(expected, rel=2e-3)
    assert margin == pytest.approx(90 - math.degrees(math.atan(expected / 10e6)), abs=0.2)


def test_three_pole_loop_just_past_unity_margin():
    # three equal poles at 1 MHz with a gain of 8 cross at sqrt(3) MHz with no margin left
    gain = 8 / (1 + 1j * FREQUENCY / 1e6) ** 3
    unity, margin = speed.loop_figures(FREQUENCY, gain)
    print(f"unity {unity / 1e6:.4f} MHz, margin {margin:.3f} deg")
    assert unity == pytest.approx(math.sqrt(3) * 1e6, rel=2e-3)
    assert margin == pytest.approx(0, abs=0.3)


def test_loop_below_unity_at_the_start_fails():
    with pytest.raises(AnalysisError, match="not above 1"):
        speed.loop_figures(FREQUENCY, 0.5 / (1 + 1j * FREQUENCY / 1e6))


# the budget on the committed tables
def test_budget_prints_every_figure_at_every_corner(kit, intent):
    for corner in ("tt", "ss_hot", "ff_cold"):
        figures = {figure.name: figure for figure in speed.speed_budget(kit, intent, corner)}
        print(corner, len(figures), "figures")
        for state in ("v1", "v2"):
            assert f"bandwidth_{state}_predicted" in figures
            assert f"peaking_{state}_predicted" in figures
            for loop in ("P", "N", "Z"):
                assert figures[f"loop_{state}_{loop}_margin"].sources
        assert "common_mode_leak_predicted" in figures
        assert all(math.isfinite(figure.value) for figure in figures.values())


def test_node_pole_is_conductance_over_capacitance(kit, intent):
    circuit = speed.model(kit, intent, "tt", "v1")
    node = circuit.nodes["source_N"]
    devices = circuit.devices
    conductance = devices("XND1", "gm")
    capacitance = (2 * devices("XND1", "cgg") + devices("XNO1", "cjd") + devices("XNO1", "cgov")
                   + devices("XND1", "cjd") + devices("XND1", "cgov"))
    print(f"N's sourcing mirror: {conductance * 1e6:.4g} uS over {capacitance * 1e15:.4g} fF")
    assert node.pole == pytest.approx(conductance / (2 * math.pi * capacitance), rel=1e-12)
    assert abs(node.response(node.pole)) == pytest.approx(1 / math.sqrt(2), rel=1e-12)


def test_difference_passes_whole_at_low_frequency(kit, intent):
    # a difference fed into P and N reaches Z whole once every loop has gain
    for corner in ("tt", "ss_hot", "ff_cold"):
        circuit = speed.model(kit, intent, corner, "v2")
        low = circuit.output(1.0, 0.0, 1e2) / circuit.z_response(1e2)
        print(f"{corner}: share of P's current in Z at 100 Hz {abs(low):.5f}")
        assert abs(low) == pytest.approx(1, abs=0.01)


def test_redrawn_design_cancels_a_common_mode_current(tmp_path):
    kit, intent = KitTable(REDRAWN_TABLE), Intent(REDRAWN)
    for corner in ("tt", "ss_hot", "ff_cold"):
        leak = abs(speed.model(kit, intent, corner, "v1").common_mode(2e6))
        drawn = abs(speed.model(KitTable(TABLE), Intent(SIZES), corner, "v1").common_mode(2e6))
        print(f"{corner}: common-mode leak at 2 MHz {100 * leak:.2f} %, drawn {100 * drawn:.1f} %")
        assert leak < 0.08 < drawn


# the SR-1 bound
def test_bound_falls_with_trim_and_rises_with_bandwidth(kit, intent):
    untrimmed = speed.supply_bound(kit, intent, 20e6, trimmed=False)
    trimmed = speed.supply_bound(kit, intent, 20e6, trimmed=True)
    lower = speed.supply_bound(kit, intent, 10e6, trimmed=True)
    floors = speed.supply_bound(kit, intent, 20e6, trimmed=True, floors=True)
    print(f"bound at 20 MHz: {untrimmed.value:.1f} uA untrimmed, {trimmed.value:.1f} trimmed, "
          f"{floors.value:.1f} with floors; {lower.value:.1f} uA at 10 MHz")
    assert lower.value < trimmed.value < untrimmed.value
    assert trimmed.value < floors.value


def test_bound_by_hand_where_the_gates_vanish(kit, intent, monkeypatch):
    # With no OTA gate capacitance and no floors the total grows with the full scale, so the
    # least lies at the smallest full scale of the search, 5 mV, and reads as the formula there.
    monkeypatch.setattr(speed.Devices, "pair_input", lambda self, device: 0.0)
    figure = speed.supply_bound(kit, intent, 20e6, trimmed=True)
    pole = 20e6 / math.sqrt(10 ** 0.25 - 1)
    ratio = kit.get("ff_cold", "kn_ratio").value / kit.get("ss_hot", "kn_ratio").value
    gm = 2 * math.pi * pole * 0.5e-12 * ratio
    gm_over_id = kit.get("ff_cold", "ota_gm").value / kit.get("ff_cold", "ota_current").value
    square = kit.get("ff_cold", "triode_peak_current").value / (kit.get("ff_cold", "triode_kn").value * 10 / 8.5)
    fixed = 2 * kit.get("ff_cold", "follower_current").value + 20e-6 * kit.get("ff_cold", "kn_ratio").value
    expected = 4 * gm / gm_over_id + 2 * 2 * 5e-3 * gm * square / 0.04 + fixed
    print(f"bound {figure.value:.3f} uA, by hand {expected * 1e6:.3f} uA")
    assert figure.value == pytest.approx(expected * 1e6, rel=1e-9)


def test_reach_lies_just_inside_the_supply_row(kit, intent):
    best = speed.reach(kit, intent, trimmed=True)
    inside = speed.supply_bound(kit, intent, best, trimmed=True, floors=True).value
    past = speed.supply_bound(kit, intent, best * 1.01, trimmed=True, floors=True).value
    print(f"reach {best / 1e6:.3f} MHz: {inside:.2f} uA there, {past:.2f} uA 1 % past it")
    assert inside <= 400 < past


def test_supply_predicted_by_hand(tmp_path):
    kit = KitTable(REDRAWN_TABLE)
    text = REDRAWN.read_text()
    start = text.index("  supply:\n")
    end = text.index("  devices:\n")
    sizes = tmp_path / "redrawn.yaml"
    sizes.write_text(text[:start] + "  supply:\n    - {name: a, current: ota, count: 4}\n"
                     "    - {name: b, current: follower, count: 2}\n" + text[end:])
    figure = speed.supply_predicted(kit, Intent(sizes), "ff_cold")
    expected = 4 * 27.3 + 2 * 10.8 + 4 * kit.get("ff_cold", "triode_peak_current").value * 1e6
    print(f"supply {figure.value:.3f} uA, by hand {expected:.3f} uA")
    assert figure.value == pytest.approx(expected, rel=1e-9)


# release after power-down
def release(kit, intent, corner):
    return {figure.name: figure for figure in speed.release_budget(kit, intent, corner)}


def test_release_time_by_hand():
    total, walk, tail = speed.release_time(0.2e-6, 5e-12, 0.7, 0.2, 15.0, 2e-6, 0.1e-6)
    assert walk == pytest.approx(5e-12 * 0.5 / 2e-6, rel=1e-12)
    assert tail == pytest.approx(5e-12 / (15 * 2e-6) * math.log(20), rel=1e-12)
    assert total == pytest.approx(0.2e-6 + walk + tail, rel=1e-12)


def test_least_current_meets_the_row_just():
    arguments = (0.2e-6, 5e-12, 0.7, 0.2, 15.0)
    band = 0.1e-6
    least = speed.least_release_current(*arguments, band)
    at = speed.release_time(*arguments, least, band)[0]
    below = speed.release_time(*arguments, least * 0.999, band)[0]
    print(f"least {least * 1e6:.4g} uA: {at * 1e6:.5g} us, and {below * 1e6:.5g} us just below it")
    assert at <= speed.SETTLING_LIMIT_S < below


@pytest.mark.parametrize("capacitance, faster", [(5e-12, 2.5e-12), (2.5e-12, 5e-12)])
def test_least_current_follows_the_capacitance_in_either_order(capacitance, faster):
    first = speed.least_release_current(0.2e-6, capacitance, 0.7, 0.2, 15.0, 0.1e-6)
    second = speed.least_release_current(0.2e-6, faster, 0.7, 0.2, 15.0, 0.1e-6)
    assert (first > second) == (capacitance > faster)


def test_release_budget_by_hand(kit, intent):
    found = release(kit, intent, "ff_cold")
    row = lambda name: kit.get("ff_cold", f"speed.{name}").value
    capacitance = 2 * row("XPD1.v2.cgg")
    start = row("XMF3.v2.vgs") - row("XCP1.v2.vgs")
    current = row("XPD1.v2.ids")
    walk = capacitance * (row("XPD1.v2.vgs") - start) / current
    # the band: 1% of K_N W/L v1 v2 with the follower loss, the full-scale current at Z
    loss = analysis.follower_loss(kit, intent, "ff_cold").value
    band = 0.01 * kit.get("ff_cold", "triode_kn").value * 10 / 8.5 * loss * 0.2 * 0.2
    tail = capacitance / row("XPD1.v2.gm") * math.log(current / band)
    total = 0.21e-6 + walk + tail
    for name, value in (("walk", walk), ("tail", tail), ("total", total)):
        print(f"{name}: {found[f'release_{name}_us'].value:.5g} us, by hand {value * 1e6:.5g} us")
        assert found[f"release_{name}_us"].value == pytest.approx(value * 1e6, rel=1e-6)
    assert 0 < start < row("XPD1.v2.vgs")


@pytest.mark.parametrize("clamp, below", [(0.5, True), (1.5, False)])
def test_clamp_helps_only_below_fbp(kit, intent, tmp_path, clamp, below):
    """a clamp whose V_SG exceeds FBP's leaves the walk to start at VDD"""
    key = "ff_cold,speed.XCP1.v2.vgs,"
    lines = TABLE.read_text().splitlines(keepends=True)
    index = next(number for number, line in enumerate(lines) if line.startswith(key))
    fields = lines[index].split(",")
    fields[2] = repr(clamp)
    lines[index] = ",".join(fields)
    table = tmp_path / "kit.csv"
    table.write_text("".join(lines))
    changed = KitTable(table)
    row = lambda name: changed.get("ff_cold", f"speed.{name}").value
    start = max(row("XMF3.v2.vgs") - clamp, 0.0)
    assert (start > 0) == below
    walk = 2 * row("XPD1.v2.cgg") * (row("XPD1.v2.vgs") - start) / row("XPD1.v2.ids")
    assert release(changed, intent, "ff_cold")["release_walk_us"].value == pytest.approx(walk * 1e6, rel=1e-9)


@pytest.mark.parametrize("corner", SPEED_CORNERS)
def test_release_gives_every_figure_at_every_corner(kit, intent, corner):
    found = release(kit, intent, corner)
    assert set(found) == {"release_walk_us", "release_tail_us", "release_total_us", "release_bleed_least_ua",
                          "release_bleed_offset_3sigma"}
    assert found["release_total_us"].limit == "2"


# refused inputs
def speed_copy(tmp_path, old, new, source=SIZES):
    text = source.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, reason", [
    ("topology: regulated", "topology: folded", "is not one of"),
    ("  topology: regulated\n", "", "is not one of"),
    ("  topology: regulated\n", "  topology: regulated\n  n_reference: Z\n", "is not P or VREF"),
])
def test_garbled_speed_section_fails(kit, tmp_path, old, new, reason):
    sizes = speed_copy(tmp_path, old, new)
    with pytest.raises(AnalysisError, match=reason):
        speed.speed_budget(kit, Intent(sizes), "tt")


def test_missing_speed_section_fails(kit, tmp_path):
    text = SIZES.read_text()
    start, end = text.index("speed:\n"), text.index("# Measured by")
    sizes = tmp_path / "fqam.yaml"
    sizes.write_text(text[:start] + text[end:])
    with pytest.raises(AnalysisError, match="speed is missing"):
        speed.speed_budget(kit, Intent(sizes), "tt")


@pytest.mark.parametrize("corner, row, budget", [("ss_hot", "speed.XND1.v2.gm", speed.speed_budget),
                                                ("ff_cold", "speed.XCP1.v2.vgs", speed.release_budget)])
def test_missing_kit_row_fails(intent, tmp_path, corner, row, budget):
    lines = TABLE.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(f"{corner},{row},")]
    assert len(kept) == len(lines) - 1
    table = tmp_path / "kit.csv"
    table.write_text("".join(kept))
    with pytest.raises(AnalysisError, match=f"no row {row} at corner {corner}"):
        budget(KitTable(table), intent, corner)


def test_supply_branch_needs_a_known_current(tmp_path):
    sizes = speed_copy(tmp_path, "{name: K_P replica, current: replica, count: 1}",
                       "{name: K_P replica, current: spare, count: 1}", REDRAWN)
    with pytest.raises(AnalysisError, match="'spare' is not in speed.currents"):
        speed.supply_predicted(KitTable(REDRAWN_TABLE), Intent(sizes), "tt")


@pytest.mark.parametrize("old, new, reason", [
    ("quiescent: [5.08u, 2.28u, 7.65u]", "quiescent: [5.08u, 2.28u]", "one current for each of"),
    ("quiescent: [5.08u, 2.28u, 7.65u]", "quiescent: [5.08u, 0, 7.65u]", "not positive"),
    ("quiescent: [5.08u, 2.28u, 7.65u]", "quiescent: [5.08u, fast, 7.65u]", "is not a number"),
    ("current: {v1: quiescent, v2: least}}\n    XPO2", "current: {v1: quiescent}}\n    XPO2", "one for each of"),
    ("XNO1: {device: sg13_hv_nmos, w: 20u, l: 1u, current: quiescent}",
     "XNO1: {device: sg13_hv_nmos, w: 20u, l: 1u, current: idle}", "'idle' is not in speed.currents"),
    ("XKA: {device: sg13_hv_nmos, w: 16u, l: 16u, gate: 2.34}",
     "XKA: {device: sg13_hv_nmos, w: 16u, l: 16u, gate: 2.34, current: battery}", "carries no current"),
    ("XKA: {device: sg13_hv_nmos, w: 16u, l: 16u, gate: 2.34}",
     "XKA: {device: sg13_hv_nmos, w: 16u, l: 16u, gate: 2.34, m: 2}", "unknown key m"),
    ("XKA: {device: sg13_hv_nmos,", "XKA: {device: cap_cmim,", "is not an HV MOS device"),
])
def test_garbled_speed_devices_fail(old, new, reason):
    import yaml

    text = SIZES.read_text()
    assert text.count(old) == 1, old
    with pytest.raises(KitError, match=reason):
        speed_devices(yaml.safe_load(text.replace(old, new)))


@pytest.mark.parametrize("arguments, reason", [
    ((0.2e-6, 5e-12, 0.7, 0.2, 15.0, 0.1e-6, 0.1e-6), "is not above the band"),
    ((0.2e-6, 5e-12, 0.7, 0.7, 15.0, 2e-6, 0.1e-6), "outside 0 to V_SG"),
    ((0.2e-6, 5e-12, 0.7, -0.01, 15.0, 2e-6, 0.1e-6), "outside 0 to V_SG"),
])
def test_release_time_refuses(arguments, reason):
    with pytest.raises(AnalysisError, match=reason):
        speed.release_time(*arguments)


def test_no_current_meets_a_bias_past_the_row():
    with pytest.raises(AnalysisError, match="no current up to"):
        speed.least_release_current(2.1e-6, 5e-12, 0.7, 0.2, 15.0, 0.1e-6)


@pytest.mark.parametrize("old, new, reason", [
    ("    bleed: [", "    drain: [", "speed.currents.bleed is missing"),
    ("    bleed: [1.66u,", "    bleed: [some,", "speed.currents.bleed: 'some' is not a number"),
    ("  bias_release: {tt: 0.30u, ", "  bias_release: {", "measured.bias_release.tt is missing"),
    ("  bias_release: {tt: 0.30u, ", "  bias_release: {tt: soon, ", "is not a number"),
])
def test_missing_or_garbled_release_input_fails(kit, tmp_path, old, new, reason):
    sizes = speed_copy(tmp_path, old, new)
    with pytest.raises(AnalysisError, match=reason):
        speed.release_budget(kit, Intent(sizes), "tt")
