"""Speed budget against small-signal simulations of its parts"""

import csv
import math
from pathlib import Path

import numpy as np
import pytest

from titmouse import speed
from titmouse.analysis import AnalysisError, Intent, KitTable
from titmouse.kit import SPEED_CORNERS, speed_devices

import speed_decks

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "fqam.yaml"
TABLE = ROOT / "design" / "kit_parameters.csv"
AC_VALUES = ROOT / "build" / "signoff" / "fqam.sim.ac" / "spec" / "values.csv"

# A budget off by a factor of 2 in one conductance or capacitance moves a gain or a pole by 50 to
# 100 % and a crossover's phase by well over 10 degrees, so these limits catch it.
TOLERANCE = 0.25
MARGIN_TOLERANCE_DEG = 10.0

# ac bench on the drawing in the signoff run of the change that added the bleeds of the CDTA's
# sourcing mirrors
MEASURED_V2_BANDWIDTH_MHZ = {"tt": 2.00, "ss_hot": 1.03, "ff_cold": 2.85}
MEASURED_V1_PEAKING = 1.60
BANDWIDTH_FACTOR = 1.5
PEAKING_TOLERANCE_DB = 3.0

# settle bench in the signoff run of the change that added the bleeds, in us
MEASURED_SETTLING_US = {"tt": 1.83, "ss_hot": 3.26, "ff_cold": 1.41}
# The release budget starts the walk at the clamp and lets the mirror conduct only at its end,
# so it lies above the bench; a factor of 2 in C or in the current moves it past this.
SETTLING_FACTOR = 1.5

# 3 sqrt(sigma^2 with the bleeds - sigma^2 without) of the offset over the same 40 mismatch
# samples at ff_cold, from the dc bench of the signoff runs of the drawing just before the bleeds
# and of the drawing with them, in % FS
MEASURED_BLEED_OFFSET_3SIGMA = 0.84
OFFSET_TOLERANCE = 0.3


@pytest.fixture(scope="module")
def kit():
    return KitTable(TABLE)


@pytest.fixture(scope="module")
def intent():
    return Intent(SIZES)


def currents(intent, corner):
    table, _ = speed_devices(intent.data)
    return {name: values[SPEED_CORNERS.index(corner)] for name, values in table.items()}


def cascode_vsb(intent):
    return intent.number("speed.devices.XNK1.vsb").value


def compare_frequency(label, budget, simulated):
    print(f"{label}: budget {budget / 1e6:.3f} MHz, simulated {simulated / 1e6:.3f} MHz "
          f"({budget / simulated - 1:+.0%})")
    assert budget == pytest.approx(simulated, rel=TOLERANCE)


def compare_margin(label, budget, simulated):
    print(f"{label}: budget {budget:.1f} deg, simulated {simulated:.1f} deg ({budget - simulated:+.1f} deg)")
    assert abs(budget - simulated) <= MARGIN_TOLERANCE_DEG


# check the deck helpers on known answers
def test_double_injection_recovers_a_known_loop(tmp_path):
    transconductance, source, load, capacitance = 1e-3, 10e3, 1e3, 1e-9
    print("running both injections of an ideal transconductor loop")
    frequency, gain = speed_decks.loop_gain(
        lambda injection: speed_decks.known_loop(injection, transconductance, source, load, capacitance),
        tmp_path)
    impedance = load / (1 + 2j * math.pi * frequency * load * capacitance)
    expected = transconductance * source * impedance / (source + impedance)
    print(f"at {frequency[0]:.3g} Hz: simulated {gain[0]:.4g}, expected {expected[0]:.4g}")
    assert np.allclose(gain, expected, rtol=1e-3)


def test_double_injection_of_a_single_run_is_not_the_loop():
    voltage, current = np.array([10.0 + 0j]), np.array([4.0 + 0j])
    assert speed_decks.middlebrook(voltage, current)[0] == pytest.approx((40 - 1) / (10 + 4 + 2))
    assert speed_decks.middlebrook(voltage, current)[0] != pytest.approx(voltage[0])


def test_bandwidth_of_a_response_that_never_falls_fails():
    frequency = np.logspace(4, 6, 21)
    with pytest.raises(AnalysisError):
        speed_decks.bandwidth(frequency, np.ones_like(frequency))


def test_bandwidth_of_one_pole_is_its_pole():
    frequency = np.logspace(4, 9, 801)
    response = np.abs(1 / (1 + 1j * frequency / 3e6))
    assert speed_decks.bandwidth(frequency, response) == pytest.approx(3e6, rel=1e-3)


def test_loop_deck_without_the_bench_fails(tmp_path):
    with pytest.raises(RuntimeError, match="make benches"):
        speed_decks.multiplier_loop("tt", "voltage", bench=tmp_path / "ac.spice")


def test_loop_deck_without_the_drawn_follower_fails(tmp_path):
    bench = tmp_path / "ac.spice"
    bench.write_text(speed_decks.BENCH.read_text().replace("XPF1 VDD OA MP MP", "XPF1 VDD OB MP MP"))
    with pytest.raises(RuntimeError, match="XPF1"):
        speed_decks.multiplier_loop("tt", "voltage", bench=bench)


def test_drawn_sizes_of_a_cell_that_holds_no_transistor_fail(tmp_path, monkeypatch):
    (tmp_path / "empty.cir").write_text("* empty\n.subckt empty A B\nR1 A B 1k\n.ends\n")
    monkeypatch.setattr(speed_decks, "DRAWING", tmp_path)
    with pytest.raises(RuntimeError, match="no transistor"):
        speed_decks.drawn("empty")


# compare N's mirrors, each fed by its class-AB device
@pytest.mark.parametrize("half, node", [("sink", "sink_N"), ("source", "source_N")])
def test_mirror_of_n_matches_its_pole(kit, intent, tmp_path, half, node):
    print(f"running N's mirrors at tt, state v1, in {tmp_path}")
    deck = speed_decks.mirrors("tt", currents(intent, "tt"), cascode_vsb(intent))
    frequency, data = speed_decks.run(deck, tmp_path, "mirrors.txt")
    copied = np.abs(speed_decks.read_complex(data, half))
    print(f"copy over input at {frequency[0]:.3g} Hz: {copied[0]:.4f}")
    assert copied[0] == pytest.approx(1, abs=0.05)
    budget = speed.model(kit, intent, "tt", "v1").nodes[node].pole
    compare_frequency(f"{node} -3 dB", budget, speed_decks.bandwidth(frequency, copied))


# compare the gate follower on the triode gate
@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_follower_matches_its_pole(kit, intent, tmp_path, corner):
    print(f"running the gate follower at {corner}, state v2, in {tmp_path}")
    deck = speed_decks.follower(corner, currents(intent, corner)["follower"], "v2")
    frequency, data = speed_decks.run(deck, tmp_path, "follower.txt")
    gate = np.abs(speed_decks.read_complex(data, "gate"))
    print(f"triode gate over input at {frequency[0]:.3g} Hz: {gate[0]:.4f}")
    assert gate[0] == pytest.approx(1, abs=0.05)
    budget = speed.model(kit, intent, corner, "v2").nodes["follower"].pole
    compare_frequency(f"follower -3 dB at {corner}", budget, speed_decks.bandwidth(frequency, gate))


# compare P with its loops open
def test_open_input_p_matches_its_bandwidth(kit, intent, tmp_path):
    print(f"running input P at tt, state v1, in {tmp_path}")
    gate_drive = kit.get("tt", "follower_vsg").value
    deck = speed_decks.input_node("tt", currents(intent, "tt"), gate_drive, cascode_vsb(intent))
    frequency, data = speed_decks.run(deck, tmp_path, "input.txt")
    simulated = np.abs(speed_decks.read_complex(data, "impedance"))
    circuit = speed.model(kit, intent, "tt", "v1")
    predicted = np.abs(circuit.open_input("P", speed.FREQUENCIES))
    print(f"|V(P)/I| at {frequency[0]:.3g} Hz: budget {predicted[0]:.1f} ohm, simulated {simulated[0]:.1f} ohm")
    assert predicted[0] == pytest.approx(simulated[0], rel=TOLERANCE)
    compare_frequency("open input P -3 dB", speed_decks.bandwidth(speed.FREQUENCIES, predicted),
                      speed_decks.bandwidth(frequency, simulated))


# compare Z held by the OTA to XN
def test_z_response_matches_its_bandwidth(kit, intent, tmp_path):
    print(f"running Z at tt in {tmp_path}")
    deck = speed_decks.z_node("tt", currents(intent, "tt"), intent.number("load").value, cascode_vsb(intent))
    frequency, data = speed_decks.run(deck, tmp_path, "z.txt")
    simulated = np.abs(speed_decks.read_complex(data, "impedance"))
    predicted = np.abs(speed.model(kit, intent, "tt", "v1").z_response(speed.FREQUENCIES))
    print(f"|V(Z)/I| at {frequency[0]:.3g} Hz: budget {predicted[0]:.1f} ohm, simulated {simulated[0]:.1f} ohm")
    assert predicted[0] == pytest.approx(simulated[0], rel=TOLERANCE)
    compare_frequency("Z -3 dB", speed_decks.bandwidth(speed.FREQUENCIES, predicted),
                      speed_decks.bandwidth(frequency, simulated))


# compare the loops, Z's in its own deck and P's in the whole multiplier
@pytest.fixture(scope="module")
def z_loop(kit, intent, tmp_path_factory):
    folder = tmp_path_factory.mktemp("z_loop")
    print(f"running both injections of the Z loop at tt in {folder}")
    load = intent.number("load").value
    frequency, gain = speed_decks.loop_gain(
        lambda injection: speed_decks.z_node("tt", currents(intent, "tt"), load, cascode_vsb(intent), injection),
        folder)
    simulated = speed.loop_figures(frequency, gain)
    budget = speed.loop_figures(speed.FREQUENCIES, speed.model(kit, intent, "tt", "v1").loop_gain("Z", speed.FREQUENCIES))
    return budget, simulated


@pytest.fixture(scope="module")
def p_loop(kit, intent, tmp_path_factory):
    folder = tmp_path_factory.mktemp("p_loop")
    print(f"running both injections of P's loop in the multiplier at tt, state v1, in {folder}")
    log = []
    vref = speed_decks.Deck("tt").vref
    frequency, gain = speed_decks.loop_gain(lambda injection: speed_decks.multiplier_loop("tt", injection),
                                            folder, log)
    for vector in ("v(xdut.p)", "v(vo)"):
        values = speed_decks.printed(log, vector)
        print(f"{vector}: {', '.join(f'{value:.4f}' for value in values)} V")
        assert len(values) == 2 and all(abs(value - vref) < 5e-3 for value in values)
    simulated = speed.loop_figures(frequency, gain)
    budget = speed.loop_figures(speed.FREQUENCIES, speed.model(kit, intent, "tt", "v1").loop_gain("P", speed.FREQUENCIES))
    return budget, simulated


def test_z_loop_unity_gain_matches(z_loop):
    budget, simulated = z_loop
    compare_frequency("Z loop unity gain", budget[0], simulated[0])


def test_z_loop_margin_matches(z_loop):
    budget, simulated = z_loop
    compare_margin("Z loop margin", budget[1], simulated[1])


def test_p_loop_unity_gain_matches(p_loop):
    budget, simulated = p_loop
    compare_frequency("P loop unity gain", budget[0], simulated[0])


def test_p_loop_margin_matches(p_loop):
    budget, simulated = p_loop
    compare_margin("P loop margin", budget[1], simulated[1])


# compare the whole budget with the ac bench on the drawing
def bench_figure(row, corner):
    """the last ac bench run's figure in the build folder, if there is one"""
    if not AC_VALUES.exists():
        return None
    with AC_VALUES.open() as stream:
        found = [float(line["value"]) for line in csv.DictReader(stream)
                 if line["row"] == row and line["where"] == corner]
    return max(found) if found else None


@pytest.mark.parametrize("corner", SPEED_CORNERS)
def test_v2_bandwidth_is_near_the_ac_bench(kit, intent, corner):
    figures = {figure.name: figure.value for figure in speed.speed_budget(kit, intent, corner)}
    predicted = figures["bandwidth_v2_predicted"]
    measured = MEASURED_V2_BANDWIDTH_MHZ[corner]
    last = bench_figure("bandwidth", corner)
    print(f"v2 bandwidth at {corner}: budget {predicted:.3f} MHz, ac bench {measured:.2f} MHz"
          + (f" (last run in build: {last:.3f} MHz)" if last is not None else ""))
    assert measured / BANDWIDTH_FACTOR <= predicted <= measured * BANDWIDTH_FACTOR


def test_v1_peaking_is_near_the_ac_bench(kit, intent):
    figures = {figure.name: figure.value for figure in speed.speed_budget(kit, intent, "tt")}
    predicted = figures["peaking_v1_predicted"]
    measured = 20 * math.log10(MEASURED_V1_PEAKING)
    last = bench_figure("peaking", "tt")
    print(f"v1 peaking at tt: budget {predicted:.2f} dB, ac bench {measured:.2f} dB"
          + (f" (largest of the last run in build: {last:.2f} dB)" if last is not None else ""))
    assert abs(predicted - measured) <= PEAKING_TOLERANCE_DB


# the release budget against the settle and dc benches
def release(kit, intent, corner):
    return {figure.name: figure for figure in speed.release_budget(kit, intent, corner)}


@pytest.mark.parametrize("corner", SPEED_CORNERS)
def test_total_is_near_the_settle_bench(kit, intent, corner):
    predicted = release(kit, intent, corner)["release_total_us"].value
    measured = MEASURED_SETTLING_US[corner]
    print(f"release at {corner}: budget {predicted:.3f} us, settle bench {measured:.2f} us")
    assert measured <= predicted <= SETTLING_FACTOR * measured


def test_bleed_offset_is_near_the_paired_samples(kit, intent):
    predicted = release(kit, intent, "ff_cold")["release_bleed_offset_3sigma"].value
    print(f"bleed offset at ff_cold: budget {predicted:.3f} % FS, paired samples {MEASURED_BLEED_OFFSET_3SIGMA} % FS")
    assert predicted == pytest.approx(MEASURED_BLEED_OFFSET_3SIGMA, rel=OFFSET_TOLERANCE)
