"""Hand analysis against second simulations and hand figures"""

import math
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from titmouse import analysis
from titmouse.analysis import AnalysisError, Intent, KitTable

import kit_decks

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "fqam.yaml"
MEMRISTOR = ROOT / "design" / "memristor.yaml"
TABLE = ROOT / "design" / "kit_parameters.csv"
SIGNOFF = ROOT / "signoff" / "fqam.toml"


@pytest.fixture(scope="module")
def kit():
    return KitTable(TABLE)


@pytest.fixture(scope="module")
def intent():
    return Intent(SIZES)


def size(intent, dotted):
    w, l = intent.aspect(dotted)
    return f"{w * 1e6:.6g}u", f"{l * 1e6:.6g}u", w / l


# second simulations
def test_ota_gm_matches_a_differential_pair(kit, intent, tmp_path):
    w, l, _ = size(intent, "ota.input")
    tail = intent.number("ota.tail").value
    drop = intent.number("ota.load_drop").value
    print(f"differential pair {w}/{l} on a {tail * 1e6:g} uA tail")
    data = kit_decks.run(kit_decks.differential_pair("tt", w, l, tail, drop), tmp_path, ["pair.txt"])
    current = data["pair.txt"]["difference"]
    simulated = (current[2] - current[0]) / 2e-3
    hand = analysis.ota_gm(kit, intent, "tt").value
    print(f"gm: eq. (3) {hand * 1e6:.2f} uS, simulated {simulated * 1e6:.2f} uS")
    assert simulated > 0
    assert hand == pytest.approx(simulated, rel=0.05)


def test_pair_constant_matches_the_pair_with_ideal_virtual_grounds(kit, intent, tmp_path):
    w, l, aspect = size(intent, "triode")
    gate = kit.get("tt", "follower_vsg").value
    data = kit_decks.run(kit_decks.triode_pair("tt", w, l, gate), tmp_path, ["pair.txt"])
    coefficients, _ = kit_decks.bilinear(data["pair.txt"])
    hand = kit.get("tt", "triode_kn").value * aspect
    print(f"pair K_N W/L: hand {hand * 1e6:.2f} uA/V2, fitted {coefficients[0] * 1e6:.2f} uA/V2")
    assert coefficients[0] > 0
    assert hand == pytest.approx(coefficients[0], rel=0.05)


def test_follower_loss_matches_a_pair_behind_its_input_resistance(kit, intent, tmp_path):
    # a resistance far above the intended one, so that the loss is large enough to check
    w, l, _ = size(intent, "triode")
    gate = kit.get("tt", "follower_vsg").value
    resistance = 2000.0
    ideal = kit_decks.run(kit_decks.triode_pair("tt", w, l, gate), tmp_path / "ideal", ["pair.txt"])
    loaded = kit_decks.run(kit_decks.triode_pair("tt", w, l, gate, source_resistance=resistance),
                           tmp_path / "loaded", ["pair.txt"])
    simulated = kit_decks.bilinear(loaded["pair.txt"])[0][0] / kit_decks.bilinear(ideal["pair.txt"])[0][0]
    hand = 1 / (1 + kit.get("tt", "triode_gsource").value * resistance) ** 2
    print(f"loss behind {resistance:g} ohm: hand {hand:.4f}, simulated {simulated:.4f}")
    assert hand == pytest.approx(simulated, rel=0.05)


def offset_shift(kit, intent, folder, **change):
    """offset at v1 = +200 mV, v2 = 0 that one change to the pair gives, % FS"""
    w, l, _ = size(intent, "triode")
    gate = kit.get("tt", "follower_vsg").value
    base = kit_decks.run(kit_decks.triode_pair("tt", w, l, gate), folder / "base", ["pair.txt"])
    moved = kit_decks.run(kit_decks.triode_pair("tt", w, l, gate, **change), folder / "moved",
                          ["pair.txt"])
    full_scale = kit_decks.bilinear(base["pair.txt"])[0][0] * 0.2 * 0.2

    def at_point(data):
        pick = (np.abs(data["v1"] - 0.2) < 1e-9) & (np.abs(data["v-sweep"]) < 1e-9)
        assert pick.sum() == 1
        return data["difference"][pick][0]

    return 100 * (at_point(moved["pair.txt"]) - at_point(base["pair.txt"])) / full_scale


def test_offset_per_mv_of_source_difference_matches_the_pair(kit, intent, tmp_path):
    simulated = abs(offset_shift(kit, intent, tmp_path, source_offset=1e-3))
    hand = analysis.offset_coefficients(kit, intent, "tt")["source"]
    print(f"offset per mV of V_P - V_N: hand {hand:.3f} % FS, simulated {simulated:.3f} % FS")
    assert hand == pytest.approx(simulated, rel=0.10)


def test_offset_per_mv_at_the_gate_matches_the_pair(kit, intent, tmp_path):
    simulated = offset_shift(kit, intent, tmp_path, gate_offset=1e-3)
    hand = analysis.offset_coefficients(kit, intent, "tt")["gate"]
    print(f"offset per mV at MP's gate, eq. (26): hand {hand:.3f} % FS, simulated {simulated:.3f} % FS")
    assert simulated > 0
    assert hand == pytest.approx(simulated, rel=0.10)


def test_offset_per_percent_of_width_matches_the_pair(kit, intent, tmp_path):
    w, _ = intent.aspect("triode")
    simulated = offset_shift(kit, intent, tmp_path, mp_width=f"{w * 1.01 * 1e6:.6g}u")
    hand = analysis.offset_coefficients(kit, intent, "tt")["beta"] * 0.01
    print(f"offset per % of MP's W, eq. (30): hand {hand:.3f} % FS, simulated {simulated:.3f} % FS")
    assert simulated > 0
    assert hand == pytest.approx(simulated, rel=0.10)


def test_copy_mismatch_matches_a_monte_carlo_of_the_mirror(kit, intent, tmp_path):
    # 100 samples estimate sigma to about 7 %, so 25 % still catches a factor of 2
    w, l, _ = size(intent, "cdu.copy")
    current = kit.get("tt", "triode_peak_current").value
    log = []
    kit_decks.run(kit_decks.mirror_montecarlo(w, l, current, 100), tmp_path, [], log)
    ratios = np.array([float(line.split("=")[1]) for line in log[0].splitlines()
                       if line.startswith("mirror_ratio =")])
    assert len(ratios) == 100 and np.unique(ratios).size == 100
    simulated = np.std(ratios, ddof=1)
    hand, _ = analysis.copy_mismatch(kit, intent, "tt")
    print(f"copy mirror {w}/{l} at {current * 1e6:.1f} uA: sigma(dI/I) hand {hand * 100:.3f} %, "
          f"Monte Carlo {simulated * 100:.3f} %")
    assert hand == pytest.approx(simulated, rel=0.25)


@pytest.mark.parametrize("corner", ["ss_cold_3v0", "ff_hot_3v0"])
def test_copy_saturation_voltage_marks_its_knee(kit, intent, tmp_path, corner):
    # the copy has lost about 1 % of its current at the kit's saturation voltage and far more at half
    # of it, so a saturation voltage off by a factor of 2 fails one of the two
    source_w, source_l, _ = size(intent, "follower.source")
    vdsat = kit.get(corner, "follower_source_vdsat").value
    current = kit.get(corner, "follower_current").value
    text, vdd = kit_decks.header(corner)
    text += (f"vdd vdd 0 {vdd}\nibias fp 0 dc {current}\n"
             f"xd fp fp vdd vdd sg13_hv_pmos w={source_w} l={source_l} ng=1\n"
             f"vd d 0 0\nxs d fp vdd vdd sg13_hv_pmos w={source_w} l={source_l} ng=1\n")
    text += kit_decks.control(f"dc vd {vdd - 0.8} {vdd} 0.005\nlet drop = {vdd} - v(d)\nlet copy = abs(i(vd))\n"
                              "wrdata copy.txt drop copy")
    data = kit_decks.run(text, tmp_path, ["copy.txt"])["copy.txt"]
    drop, copy = data["drop"][::-1], data["copy"][::-1]
    saturated = np.interp(vdsat + 0.3, drop, copy)
    loss = {point: 100 * (1 - np.interp(point * vdsat, drop, copy) / saturated) for point in (1.0, 0.5)}
    print(f"{corner}: saturation voltage {vdsat:.3f} V; the copy loses {loss[1.0]:.2f} % there and "
          f"{loss[0.5]:.2f} % at half of it")
    assert 0.3 <= loss[1.0] <= 3.0
    assert loss[0.5] >= 10.0


# the drawn gate drive against its own window, at every corner and crossing of the table
def test_drawn_gate_drive_sits_inside_its_window(kit, intent):
    for corner in kit.corners():
        figures = {figure.name: figure.value for figure in analysis.headroom(kit, intent, corner)}
        print(f"{corner}: source headroom {figures['source_headroom']:+.4f} V, "
              f"floor margin {figures['gate_floor_margin']:+.4f} V")
        assert figures["source_headroom"] >= 0 and figures["gate_floor_margin"] >= 0, corner
    least, most = analysis.follower_widths(kit, intent)
    w, _ = intent.aspect("follower")
    assert least.value <= w * 1e6 <= most.value


@pytest.mark.parametrize("corner", ["ss_cold_3v0", "ff_cold"])
def test_gate_droop_matches_a_follower_on_its_copy(kit, intent, tmp_path, corner):
    w, l, _ = size(intent, "follower")
    source_w, source_l, _ = size(intent, "follower.source")
    current = kit.get(corner, "follower_current").value
    gate = kit.get(corner, "vdd").value / 2
    swings = {}
    for source in ("copy", "ideal"):
        deck = kit_decks.gate_follower(corner, w, l, source_w, source_l, current, gate, source=source)
        data = kit_decks.run(deck, tmp_path / source, ["follower.txt"])["follower.txt"]
        swings[source] = data["out"][-1] - data["out"][0]
    simulated = 1e3 * (swings["ideal"] - swings["copy"])
    hand = next(figure for figure in analysis.headroom(kit, intent, corner) if figure.name == "gate_droop").value
    print(f"{corner}: swing {swings['copy'] * 1e3:.2f} mV on the copy, {swings['ideal'] * 1e3:.2f} mV on an "
          f"ideal source; droop simulated {simulated:.3f} mV, budget {hand:.3f} mV")
    assert simulated > 0
    assert hand == pytest.approx(simulated, rel=0.3)


@pytest.mark.parametrize("corner, end", [("ss_cold_3v0", "least"), ("ff_hot_3v0", "most")])
def test_follower_width_ends_match_a_follower_at_that_width(kit, intent, tmp_path, corner, end):
    # the width at one end of the window must put V_G on that end's bound, here by a second simulation
    width = next(figure for figure in analysis.follower_widths(kit, intent)
                 if figure.name == f"follower_width_{end}").value
    _, l, _ = size(intent, "follower")
    source_w, source_l, _ = size(intent, "follower.source")
    current = kit.get(corner, "follower_current").value
    vref = kit.get(corner, "vdd").value / 2
    deck = kit_decks.gate_follower(corner, f"{width:.4g}u", l, source_w, source_l, current, vref, source="ideal")
    data = kit_decks.run(deck, tmp_path, ["follower.txt"])["follower.txt"]
    vg = float(np.interp(vref, data["gate"], data["out"])) - vref
    if end == "least":
        bound = vref - 0.1 - kit.get(corner, "follower_source_vdsat").value
    else:
        bound = kit.get(corner, "triode_vg_floor").value
    drawn = kit.get(corner, "follower_vsg").value
    print(f"{corner}: {width:.3f}u gives V_G {vg:.4f} V against the bound {bound:.4f} V (drawn {drawn:.4f} V)")
    assert abs(vg - bound) <= 0.25 * abs(drawn - bound) + 2e-3


@pytest.mark.parametrize("corner", ["tt", "ss_cold_3v0", "ff_cold"])
def test_follower_current_matches_the_drawn_multiplier(kit, tmp_path, corner):
    # the kit scales the followers' current with its own run of the bias block; the multiplier's
    # operating point with PD released and both inputs at zero must carry the same
    deck = ROOT / "build" / "benches" / "fqam" / "supply.spice"
    assert deck.exists(), "run make benches first"
    process, temp, vdd = kit_decks.PROCESS[corner]
    body = deck.read_text().split("\n", 1)[1]
    body = body[:body.lower().index(".control")] + body[body.lower().index(".endc") + len(".endc"):]
    text = (f"* follower current at {corner}\n.lib {kit_decks.KIT}/models/cornerMOShv.lib mos_{process}\n"
            f".temp {temp}\n.param vdd={vdd}\n{body}\n"
            + kit_decks.control("op\nlet follower = abs(@n.xdut.xfp.nsg13_hv_pmos[ids])\n"
                                "echo follower = $&follower"))
    folder = tmp_path / corner
    folder.mkdir()
    (folder / "deck.cir").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True, text=True, timeout=300)
    found = [float(line.split("=")[1]) for line in result.stdout.splitlines() if line.startswith("follower =")]
    assert result.returncode == 0 and len(found) == 1, result.stdout[-2000:]
    predicted = kit.get(corner, "follower_current").value
    print(f"{corner}: follower current {found[0] * 1e6:.3f} uA in the multiplier, {predicted * 1e6:.3f} uA in the kit")
    assert predicted == pytest.approx(found[0], rel=0.03)


# hand figures at one point
TABLE_HEAD = "# Generated by python -m titmouse.kit for a test; not edited by hand\n" \
             "corner,name,value,unit,device,bias,source\n"


def write_table(path, rows):
    path.write_text(TABLE_HEAD + "".join(f"{corner},{name},{value},,,,test\n"
                                         for corner, name, value in rows))
    return path


def test_constant_by_hand(tmp_path):
    sizes = tmp_path / "sizes.yaml"
    sizes.write_text("ota:\n  input: {w: 10u, l: 1u}\n  tail: 20u\ntriode: {w: 4u, l: 2u}\n"
                     "cdu: {input_resistance: 100}\n")
    table = write_table(tmp_path / "kit.csv", [
        ("tt", "ota_ksat", 2e-4), ("tt", "ota_n", 1.25), ("tt", "ota_current", 10e-6),
        ("tt", "triode_kn", 1.5e-4), ("tt", "triode_gsource", 1e-4)])
    # gm = sqrt(2e-4 x 10 x 20e-6 / 1.25) = 178.885 uS; loss = 1 / 1.01^2; k = 1.5e-4 x 2 x loss / gm
    expected = 1.5e-4 * 2 / 1.01 ** 2 / math.sqrt(2e-4 * 10 * 20e-6 / 1.25)
    print(f"hand k {expected:.5f} 1/V")
    assert analysis.hand_constant(sizes, table) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(1.64401, rel=1e-5)


def test_pinch_frequency_by_hand(tmp_path):
    memristor = tmp_path / "memristor.yaml"
    memristor.write_text("capacitor: 2p\namplitude: 0.05\nvg: 0.5\n")
    table = write_table(tmp_path / "kit.csv", [("tt", "memristor_ota_gm", 1.2566e-7)])
    figure = analysis.pinch_frequency(KitTable(table), Intent(memristor), "tt")
    # 1.2566e-7 x 0.05 / (2 pi x 2e-12 x 0.5) = 1000 Hz
    print(f"lowest pinched frequency {figure.value:.4f} kHz")
    assert figure.value == pytest.approx(1.0, rel=1e-4)


def test_supply_budget_by_hand(tmp_path):
    sizes = tmp_path / "sizes.yaml"
    sizes.write_text("signal_copies: 2\nsupply:\n  - {name: a, current: 100u, tracks: kn, block: cdta}\n"
                     "  - {name: b, current: 10u, tracks: none, block: bias}\n")
    table = write_table(tmp_path / "kit.csv", [
        ("ff_cold", "kn_ratio", 1.5), ("ff_cold", "triode_peak_current", 40e-6)])
    figure = analysis.supply_budget(KitTable(table), Intent(sizes), "ff_cold")
    # 150 + 10 + 2 x 2 x 40 = 320 uA
    print(f"supply {figure.value:.3f} uA")
    assert figure.value == pytest.approx(320.0, rel=1e-9)


def test_bandwidth_by_hand(tmp_path):
    sizes = tmp_path / "sizes.yaml"
    sizes.write_text("ota:\n  input: {w: 10u, l: 1u}\n  tail: 20u\nload: 0.5p\nz_capacitance: 0.2p\n")
    table = write_table(tmp_path / "kit.csv", [
        ("tt", "ota_ksat", 2e-4), ("tt", "ota_n", 1.25), ("tt", "ota_current", 10e-6)])

    # 178.885 uS / (2 pi 0.7 pF) = 40.672 MHz
    assert analysis.bandwidth(KitTable(table), Intent(sizes), "tt").value == pytest.approx(40.672, rel=1e-4)


GATE_DRIVE = [("vdd", 3.0), ("follower_vsg", 1.2), ("follower_vt", 0.8), ("follower_source_vdsat", 0.15),
              ("follower_source_droop", 0.006), ("follower_gm_over_id", 4.0), ("triode_vg_floor", 1.1),
              ("triode_residual", 1.0)]


def gate_drive(tmp_path, corners, width="16u"):
    sizes = tmp_path / "sizes.yaml"
    sizes.write_text(f"inputs: {{v1: 0.2, v2: 0.2}}\nfollower: {{w: {width}, l: 6.7u}}\n")
    rows = [(corner, name, changes.get(name, value)) for corner, changes in corners.items()
            for name, value in GATE_DRIVE]
    return KitTable(write_table(tmp_path / "kit.csv", rows)), Intent(sizes)


def test_headroom_by_hand(tmp_path):
    kit, intent = gate_drive(tmp_path, {"tt": {}})
    figures = {figure.name: figure.value for figure in analysis.headroom(kit, intent, "tt")}
    print(figures)

    # 3.0 - (1.5 + 1.2 + 0.1) = 0.2 V; less 0.15 V; 0.6 % over 4 1/V = 1.5 mV; 1.2 - 1.1 = 0.1 V
    assert figures["gate_headroom"] == pytest.approx(0.2, abs=1e-12)
    assert figures["source_headroom"] == pytest.approx(0.05, abs=1e-12)
    assert figures["gate_droop"] == pytest.approx(1.5, rel=1e-12)
    assert figures["gate_floor_margin"] == pytest.approx(0.1, abs=1e-12)


def test_follower_widths_by_hand(tmp_path):
    kit, intent = gate_drive(tmp_path, {"tt": {}})
    least, most = analysis.follower_widths(kit, intent)
    print(least.line(), most.line())

    # overdrive 0.4 V; ceiling 1.5 - 0.1 - 0.15 = 1.25 V, floor 1.1 V:
    # 16u (0.4 / 0.45)^2 = 12.642u and 16u (0.4 / 0.3)^2 = 28.444u
    assert least.value == pytest.approx(16 * (0.4 / 0.45) ** 2, rel=1e-9)
    assert most.value == pytest.approx(16 * (0.4 / 0.3) ** 2, rel=1e-9)
    assert "lies inside" in most.sources[0]


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_follower_widths_take_the_tightest_corner_in_either_order(tmp_path, order):
    # ss_hot has the lower ceiling, tt the higher floor; the table's order must not matter
    changes = {"tt": {"triode_vg_floor": 1.15}, "ss_hot": {"follower_source_vdsat": 0.2}}
    kit, intent = gate_drive(tmp_path, {corner: changes[corner] for corner in order})
    least, most = analysis.follower_widths(kit, intent)
    print(least.line(), most.line())
    assert least.value == pytest.approx(16 * (0.4 / 0.4) ** 2, rel=1e-9)
    assert most.value == pytest.approx(16 * (0.4 / 0.35) ** 2, rel=1e-9)


@pytest.mark.parametrize("width, inside", [("12.6u", False), ("12.7u", True), ("28.4u", True), ("28.5u", False)])
def test_follower_width_just_past_each_end(tmp_path, width, inside):
    # the window of test_follower_widths_by_hand scales with the drawn width, so hold V_G and move
    # the drawn width about 12.642u and 28.444u by keeping the kit's V_G as if drawn at 16u
    kit, intent = gate_drive(tmp_path, {"tt": {}})
    least, most = analysis.follower_widths(kit, intent)
    drawn = float(width[:-1])
    found = least.value <= drawn <= most.value
    print(width, least.value, most.value, found)
    assert found == inside


def test_headroom_needs_every_row(tmp_path):
    kit, intent = gate_drive(tmp_path, {"tt": {}})
    del kit.rows["tt", "follower_source_droop"]
    with pytest.raises(AnalysisError, match="no row follower_source_droop at corner tt"):
        analysis.headroom(kit, intent, "tt")


def test_follower_widths_refuse_a_window_under_the_threshold(tmp_path):
    kit, intent = gate_drive(tmp_path, {"tt": {"follower_source_vdsat": 0.65}})
    with pytest.raises(AnalysisError, match="leave no overdrive"):
        analysis.follower_widths(kit, intent)


# budgets of the blocks and the measured figures
def figures_by_name(corner):
    return {figure.name: figure for figure in analysis.analyse(SIZES, MEMRISTOR, TABLE)
            if figure.corner == corner}


@pytest.fixture(scope="module")
def budgets():
    found = {figure.name: figure for figure in analysis.block_budgets(KitTable(TABLE), Intent(SIZES))}
    for figure in found.values():
        print(figure.line())
    return found


def test_block_budgets_by_hand(kit, intent, budgets):
    v1, v2 = analysis.full_scale_inputs(intent)
    full_scale_mv = analysis.hand_constant(SIZES, TABLE) * v1 * v2 * 1e3
    terms = {figure.name: figure.value for figure in analysis.offset_budget(kit, intent, "tt")}
    per_mv = analysis.offset_coefficients(kit, intent, "tt")["source"]
    epsilon, _ = analysis.copy_mismatch(kit, intent, "tt")
    highest = max(kit.get(corner, "kn_ratio").value for corner in ("tt", "ss_hot", "ff_cold"))

    # 400 uA less the bias branch of 20 uA, the gate followers' 16 uA and the bias copies' 30.6 uA,
    # all tracking K_N
    expected = {
        "budget_vp_vn_3sigma_mv": terms["offset_vp_vn_3sigma"] / per_mv,
        "budget_ota_offset_3sigma_mv": terms["offset_ota_3sigma"] * full_scale_mv / 100,
        "budget_copy_3sigma_pct": 3 * math.sqrt(2) * epsilon * 100,
        "budget_ota_gm_us": 2 * math.pi * 20e6 * 0.7e-12 * 1e6,
        "budget_linear_range_mv": full_scale_mv,
        "budget_cdta_supply_ua": 400 - (20 + 16 + 30.6) * highest,
        "budget_bias_supply_ua": 20 * highest,
    }
    assert set(budgets) == set(expected)
    for name, value in expected.items():
        print(f"{name}: {budgets[name].value:.4f}, by hand {value:.4f}")
        assert budgets[name].corner == "tt" and budgets[name].sources
        assert budgets[name].value == pytest.approx(value, rel=1e-9)


# Each own row's limit is a budget figure of make analysis at tt with the first sizing (triode
# 12u/5u, followers 9u/5.5u, OTA input 40u/4u, servo 36u/8u, copies 40u/8u), rounded as the row
# writes it. A limit is never eased, so the rows keep these figures as the sizes move; the
# budgets of the present sizes are printed beside them.
FIRST_SIZING = {
    "budget_vp_vn_3sigma_mv": 1.7500,
    "budget_ota_offset_3sigma_mv": 2.4021,
    "budget_copy_3sigma_pct": 0.9482,
    "budget_ota_gm_us": 87.9646,
    "budget_linear_range_mv": 91.8587,
    "budget_cdta_supply_ua": 342.2013,
    "budget_bias_supply_ua": 32.1104,
}
OWN_ROWS = [
    ("vp_vn_sink", "budget_vp_vn_3sigma_mv", ("min", "max")),
    ("vp_vn_source", "budget_vp_vn_3sigma_mv", ("min", "max")),
    ("ota_offset", "budget_ota_offset_3sigma_mv", ("min", "max")),
    ("copy_sink", "budget_copy_3sigma_pct", ("min", "max")),
    ("copy_source", "budget_copy_3sigma_pct", ("min", "max")),
    ("ota_gm", "budget_ota_gm_us", ("min",)),
    ("ota_linear_range", "budget_linear_range_mv", ("min",)),
    ("cdta_supply", "budget_cdta_supply_ua", ("max",)),
    ("bias_supply", "budget_bias_supply_ua", ("max",)),
]


@pytest.mark.parametrize("row, budget, bounds", OWN_ROWS)
def test_own_rows_hold_the_budgets(budgets, row, budget, bounds):
    specs = {spec["name"]: spec for spec in tomllib.loads(SIGNOFF.read_text())["spec"]}
    spec = specs[row]
    value = FIRST_SIZING[budget]
    print(f"{row}: budget {value:.4f} with the first sizing, {budgets[budget].value:.4f} with the present one")
    for bound in ("min", "max"):
        if bound not in bounds:
            assert bound not in spec, f"{row} has a {bound} that no budget gives"
            continue
        written = spec[bound]
        # half a unit of the last decimal the row writes, with some slack
        decimals = 0 if isinstance(written, int) else len(repr(written).split(".")[1])
        tolerance = 0.6 * 10.0 ** -decimals
        expected = -value if bound == "min" and "max" in bounds else value
        print(f"{row}.{bound}: written {written}, budget {expected:.4f}")
        assert written == pytest.approx(expected, abs=tolerance)


def block_copy(tmp_path, old, new):
    text = SIZES.read_text()
    assert text.count(old) == 1
    sizes = tmp_path / "fqam.yaml"
    sizes.write_text(text.replace(old, new))
    return sizes


@pytest.mark.parametrize("new, reason", [
    ("tracks: kn}", "needs name, current, tracks and block"),
    ("tracks: kn, block: opamp}", "block is 'opamp', not bias, fqam, cdta"),
])
def test_branch_needs_a_known_block(tmp_path, new, reason):
    sizes = block_copy(tmp_path, "tracks: kn, block: bias}", new)
    with pytest.raises(AnalysisError, match=reason):
        Intent(sizes).branches()
    with pytest.raises(AnalysisError, match=reason):
        analysis.analyse(sizes, MEMRISTOR, TABLE)


def test_measured_figures_by_hand(kit):
    found = figures_by_name("tt")
    hand = analysis.hand_constant(SIZES, TABLE)
    row = lambda name: kit.get("tt", name).value
    v1 = v2 = 0.2
    aspect = 10 / 8.5

    # offset: the pair's and the followers' terms as estimated, the blocks' terms measured
    # at the offset point v1 = +200 mV, with the wells on V1 above the sources
    per_mv = 100 * row("triode_gsource_offset") / (row("triode_kn") * aspect * v1 * v2) * 1e-3
    overdrive = row("follower_vsg") - row("triode_vt_offset")
    per_epsilon = 100 * math.sqrt(2) * (overdrive * v1 - v1 ** 2 / 2) / (v1 * v2)
    kept = [found[f"offset_{name}_3sigma"].value for name in ("pair_vt", "pair_beta", "followers")]
    measured = [per_mv * 1.38, 100 * 1.11e-3 / (hand * v1 * v2), per_epsilon * 0.82e-2 / math.sqrt(2)]
    offset = math.sqrt(sum(term ** 2 for term in kept + measured))

    # loss and k with 7.80 ohm and 180.3 uS; supply with one bias block, its copies and the gate
    # followers
    loss = 1 / (1 + row("triode_gsource") * 7.80) ** 2
    error = 100 * (row("triode_kn") * aspect * loss / 180.3e-6 / hand - 1)
    supply = 176.0 + 19.0 + (16 + 30.6) * row("kn_ratio")

    expected = {"offset_total_measured_3sigma": offset, "follower_loss_measured": loss,
                "constant_error_measured": error, "supply_measured": supply}
    for name, value in expected.items():
        print(f"{name}: {found[name].value:.5g}, by hand {value:.5g}")
        assert found[name].value == pytest.approx(value, rel=1e-6)
    assert "upper estimate" in " ".join(found["offset_total_measured_3sigma"].sources)


def test_measured_figures_only_at_the_measured_corners():
    figures = analysis.analyse(SIZES, MEMRISTOR, TABLE)
    for corner in analysis.CORNERS:
        names = {figure.name for figure in figures if figure.corner == corner}
        has = "supply_measured" in names
        print(f"{corner}: measured figures {has}")
        assert has == (corner in ("tt", "ss_hot", "ff_cold"))

    # the estimates stay as they were
    tt = figures_by_name("tt")
    assert tt["constant_error"].value == 0
    assert tt["hand_constant"].value == pytest.approx(1.1104, abs=1e-4)


@pytest.mark.parametrize("old, new, reason", [
    ("  ota_gm: {tt: 180.3u, ", "  ota_gm: {", "measured.ota_gm.tt is missing"),
    ("  copy_3sigma_pct: 0.82\n", "", "measured.copy_3sigma_pct is missing"),
    ("measured:\n", "unmeasured:\n", "fqam.yaml: measured is missing"),
])
def test_missing_measurement_fails(tmp_path, old, new, reason):
    sizes = block_copy(tmp_path, old, new)
    with pytest.raises(AnalysisError, match=reason):
        analysis.analyse(sizes, MEMRISTOR, TABLE)


@pytest.mark.parametrize("tt_ohm, ss_ohm", [(10.0, 40.0), (40.0, 10.0)])
def test_measured_loss_takes_each_corner_resistance(tmp_path, tt_ohm, ss_ohm):
    sizes = tmp_path / "sizes.yaml"
    sizes.write_text(f"measured:\n  input_resistance: {{tt: {tt_ohm}, ss_hot: {ss_ohm}}}\n")
    table = write_table(tmp_path / "kit.csv", [("tt", "triode_gsource", 2e-4),
                                               ("ss_hot", "triode_gsource", 1e-3)])
    kit, intent = KitTable(table), Intent(sizes)
    for corner, conductance, resistance in (("tt", 2e-4, tt_ohm), ("ss_hot", 1e-3, ss_ohm)):
        figure = analysis.measured_follower_loss(kit, intent, corner)
        print(f"{corner}: R_in {resistance:g} ohm, loss {figure.value:.5f}")
        assert figure.value == pytest.approx(1 / (1 + conductance * resistance) ** 2, rel=1e-12)


# the budget over the committed table
def test_every_corner_has_every_figure(kit):
    figures = analysis.analyse(SIZES, MEMRISTOR, TABLE)
    names = {"gm", "constant_error", "offset_total_3sigma", "supply_active", "bandwidth",
             "pinch_lowest_frequency"}
    for corner in analysis.CORNERS:
        found = {figure.name for figure in figures if figure.corner == corner}
        print(f"{corner}: {len(found)} figures")
        assert names <= found
    for figure in figures:
        assert math.isfinite(figure.value), figure.line()
        assert figure.sources, figure.line()


def test_cli_prints_each_corner_and_its_sources():
    result = subprocess.run([sys.executable, "-m", "titmouse.analysis"], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    print(result.stdout[-2000:])
    assert result.returncode == 0, result.stderr
    for corner in analysis.CORNERS:
        assert f"{corner} " in result.stdout
    assert "hand_constant" in result.stdout
    assert "eq. (3)" in result.stdout and "eq. (25)" in result.stdout


# missing or garbled input
@pytest.mark.parametrize("text, reason", [
    ("corner,name,value,unit,device,bias,source\ntt,kn_ratio,1,,,,x\n", "comment line"),
    ("# a table\ncorner,name,value,unit,device,bias,source\ntt,kn_ratio,1,,,,x\n", "generated"),
    (TABLE_HEAD + "tt,kn_ratio,one,,,,x\n", "not a number"),
    (TABLE_HEAD + "tt,kn_ratio,nan,,,,x\n", "not a number"),
    (TABLE_HEAD + "tt,kn_ratio,1,,,\n", "expected 7 fields"),
    (TABLE_HEAD + "tt,kn_ratio,1,,,,x\ntt,kn_ratio,1,,,,x\n", "twice"),
    ("", "comment line"),
    (TABLE_HEAD, "no rows"),
    ("# generated\ncorner,name,value\ntt,kn_ratio,1\n", "header"),
])
def test_garbled_table_fails(tmp_path, text, reason):
    path = tmp_path / "kit.csv"
    path.write_text(text)
    with pytest.raises(AnalysisError, match=reason):
        KitTable(path)


def test_missing_row_fails(tmp_path):
    table = write_table(tmp_path / "kit.csv", [("tt", "kn_ratio", 1.0)])
    with pytest.raises(AnalysisError, match="no row ota_ksat at corner tt"):
        analysis.ota_gm(KitTable(table), Intent(SIZES), "tt")


def test_missing_files_fail(tmp_path):
    with pytest.raises(AnalysisError, match="cannot read"):
        KitTable(tmp_path / "absent.csv")
    with pytest.raises(AnalysisError, match="cannot read"):
        Intent(tmp_path / "absent.yaml")
    result = subprocess.run([sys.executable, "-m", "titmouse.analysis", "--table",
                             str(tmp_path / "absent.csv")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1 and not result.stdout


@pytest.mark.parametrize("text, reason", [
    ("ota: {input: {w: 10u, l: 1u}, tail: 20 uA}\n", "not a number"),
    ("ota: {input: {w: 10u}, tail: 20u}\n", "ota.input.l is missing"),
    ("ota: {input: {w: -10u, l: 1u}, tail: 20u}\n", "not positive"),
    ("supply:\n  - {name: a, current: 1u, tracks: vdd, block: cdta}\n", "not kn or none"),
    ("supply: []\n", "not a list"),
    ("- a\n", "does not hold a mapping"),
])
def test_garbled_sizes_fail(tmp_path, text, reason):
    sizes = tmp_path / "sizes.yaml"
    sizes.write_text(text)
    with pytest.raises(AnalysisError, match=reason):
        intent = Intent(sizes)
        if "supply" in text:
            intent.branches()
        else:
            intent.number("ota.tail")
            intent.aspect("ota.input")


def test_follower_copies_term_by_hand(kit, intent):
    # a copy's current error over the follower's gm/I_D is a gate difference, 0.5 % FS per mV or so
    term = {figure.name: figure.value for figure in analysis.offset_budget(kit, intent, "tt")}
    per_mv = analysis.offset_coefficients(kit, intent, "tt")["gate"]
    area = 128 * 8
    sigma_vt = math.sqrt(2) * kit.get("all", "avt_pmos").value * 1e-3 / math.sqrt(area)
    sigma_beta = math.sqrt(2) * kit.get("all", "abeta_pmos").value * 1e-2 / math.sqrt(area)
    current = math.hypot(kit.get("tt", "follower_source_gm_over_id").value * sigma_vt, sigma_beta)
    shift_mv = current / kit.get("tt", "follower_gm_over_id").value * 1e3
    print(f"followers' copies: {term['offset_follower_sources_3sigma']:.4f} % FS, by hand {3 * per_mv * shift_mv:.4f}")
    assert term["offset_follower_sources_3sigma"] == pytest.approx(3 * per_mv * shift_mv, rel=1e-9)
