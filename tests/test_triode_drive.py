"""Gate drive of the triode pair, fixed against antiphase"""

from pathlib import Path

import numpy as np
import pytest

from titmouse.analysis import Intent, KitTable, NONLINEAR_LIMIT_PCT

import kit_decks

ROOT = Path(__file__).resolve().parents[1]


# The reference paper holds MN's gate at VREF + VG and drives only MP's gate with v2. Mobility
# degradation then leaves a term in v1 v2^2 that the antiphase drive cancels.
@pytest.mark.parametrize("corner, drive, over_limit", [
    ("tt", "fixed", True), ("ss_hot", "fixed", True), ("ff_cold", "fixed", True),
    ("tt", "antiphase", False), ("ss_hot", "antiphase", False), ("ff_cold", "antiphase", False),
])
def test_pair_alone_nonlinearity(tmp_path, corner, drive, over_limit):
    kit = KitTable(ROOT / "design" / "kit_parameters.csv")
    w, l = Intent(ROOT / "design" / "fqam.yaml").aspect("triode")
    gate = kit.get(corner, "follower_vsg").value
    deck = kit_decks.triode_pair(corner, f"{w * 1e6:.6g}u", f"{l * 1e6:.6g}u", gate, drive=drive)
    data = kit_decks.run(deck, tmp_path, ["pair.txt"])["pair.txt"]
    coefficients, residual = kit_decks.bilinear(data)
    full_scale = abs(coefficients[0]) * 0.2 * 0.2
    nonlinearity = 100 * np.max(np.abs(residual)) / full_scale
    print(f"{drive} drive at {corner}, V_G {gate:.3f} V: largest residual {nonlinearity:.2f} % FS")
    assert coefficients[0] > 0
    assert (nonlinearity > NONLINEAR_LIMIT_PCT) == over_limit
