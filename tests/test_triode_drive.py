"""Gate drive of the triode pair, fixed against antiphase"""

from pathlib import Path

import numpy as np
import pytest

from titmouse.analysis import CORNERS, Intent, KitTable, NONLINEAR_LIMIT_PCT

import kit_decks

ROOT = Path(__file__).resolve().parents[1]


def pair_residual(folder, corner, gate, drive="antiphase", well="d"):
    """largest residual of the drawn pair alone over the input square, % FS"""
    w, l = Intent(ROOT / "design" / "fqam.yaml").aspect("triode")
    deck = kit_decks.triode_pair(corner, f"{w * 1e6:.6g}u", f"{l * 1e6:.6g}u", gate, drive=drive, well=well)
    data = kit_decks.run(deck, folder, ["pair.txt"])["pair.txt"]
    coefficients, residual = kit_decks.bilinear(data)
    assert coefficients[0] > 0
    return 100 * np.max(np.abs(residual)) / (coefficients[0] * 0.2 * 0.2)


# The reference paper holds MN's gate at VREF + VG and drives only MP's gate with v2. Mobility
# degradation then leaves a term in v1 v2^2 that the antiphase drive cancels.
@pytest.mark.parametrize("corner, drive, over_limit", [
    ("tt", "fixed", True), ("ss_hot", "fixed", True), ("ff_cold", "fixed", True),
    ("tt", "antiphase", False), ("ss_hot", "antiphase", False), ("ff_cold", "antiphase", False),
])
def test_pair_alone_nonlinearity(tmp_path, corner, drive, over_limit):
    kit = KitTable(ROOT / "design" / "kit_parameters.csv")
    gate = kit.get(corner, "follower_vsg").value
    nonlinearity = pair_residual(tmp_path, corner, gate, drive=drive)
    print(f"{drive} drive at {corner}, V_G {gate:.3f} V: largest residual {nonlinearity:.2f} % FS")
    assert (nonlinearity > NONLINEAR_LIMIT_PCT) == over_limit




# The wells on VREF need a high VG at -40 C, and the headroom of the followers' copies at 3.0 V
# allows no such VG. On the drains the body effect never raises the threshold.
@pytest.mark.parametrize("corner", ["ss_cold_3v0", "ss_cold_3v3"])
def test_wells_on_vref_fail_at_the_cold_crossings(tmp_path, corner):
    kit = KitTable(ROOT / "design" / "kit_parameters.csv")
    gate = kit.get(corner, "follower_vsg").value
    on_vref = pair_residual(tmp_path / "vref", corner, gate, well="vref")
    on_drains = pair_residual(tmp_path / "drains", corner, gate)
    print(f"{corner}, V_G {gate:.3f} V: wells on VREF {on_vref:.2f} % FS, on the drains {on_drains:.2f} % FS")
    assert on_vref > NONLINEAR_LIMIT_PCT
    assert on_drains < NONLINEAR_LIMIT_PCT


@pytest.mark.parametrize("corner", CORNERS)
def test_kit_residual_and_floor_match_the_pair(tmp_path, corner):
    kit = KitTable(ROOT / "design" / "kit_parameters.csv")
    gate = kit.get(corner, "follower_vsg").value
    floor = kit.get(corner, "triode_vg_floor").value
    share = Intent(ROOT / "design" / "fqam.yaml").number("triode.residual_share").value
    at_gate = pair_residual(tmp_path / "gate", corner, gate)
    under = pair_residual(tmp_path / "under", corner, floor - 0.01)
    over = pair_residual(tmp_path / "over", corner, floor + 0.01)
    print(f"{corner}: residual at V_G {at_gate:.3f} against the table's {kit.get(corner, 'triode_residual').value:.3f}"
          f" % FS; floor {floor:.3f} V, {under:.3f} % FS 10 mV under it and {over:.3f} % FS 10 mV over")
    assert at_gate == pytest.approx(kit.get(corner, "triode_residual").value, rel=0.02)
    assert under > share >= over
