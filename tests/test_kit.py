"""Kit characterisation"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import yaml

from titmouse import kit
from titmouse.kit import KitError, Row

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "design" / "kit_parameters.csv"
TOLERANCE = 1e-5


def run_kit(*arguments, path=None):
    env = dict(os.environ, PDK="ihp-sg13g2", PYTHONPATH=str(ROOT / "src"))
    if path is not None:
        env["PATH"] = str(path)
    result = subprocess.run([sys.executable, "-m", "titmouse.kit", *map(str, arguments)], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=300)
    print("exit", result.returncode, result.stderr.strip().splitlines()[-1:] or "")
    return result


@pytest.fixture(scope="module")
def regenerated(tmp_path_factory):
    out = tmp_path_factory.mktemp("kit") / "kit_parameters.csv"
    print("regenerating the table into", out)
    result = run_kit("--out", out)
    assert result.returncode == 0, result.stderr
    return kit.read_table(out)


def sane_table():
    return {key: Row(key[0], key[1], (low + high) / 2, "") for key, (low, high) in kit.SANITY.items()}


# committed table against its generator

def test_committed_table_matches_generator(regenerated):
    committed = kit.read_table(COMMITTED)
    assert list(committed) == list(regenerated)
    for key, row in regenerated.items():
        old = committed[key]
        print(*key, old.value, row.value)
        assert math.isclose(old.value, row.value, rel_tol=TOLERANCE, abs_tol=0), key
        assert (old.unit, old.device, old.bias, old.source) == (row.unit, row.device, row.bias, row.source), key


def test_redrawn_table_matches_generator(tmp_path):
    out = tmp_path / "kit_redrawn.csv"
    print("regenerating the redrawn CDTA's table into", out)
    result = run_kit("--sizes", ROOT / "design" / "redrawn.yaml", "--out", out)
    assert result.returncode == 0, result.stderr
    committed, regenerated = kit.read_table(ROOT / "design" / "kit_redrawn.csv"), kit.read_table(out)
    assert list(committed) == list(regenerated)
    for key, row in regenerated.items():
        assert math.isclose(committed[key].value, row.value, rel_tol=TOLERANCE, abs_tol=0), key


def test_committed_table_begins_with_its_comment():
    first = COMMITTED.read_text().splitlines()[0]
    assert first == kit.COMMENT
    assert "python -m titmouse.kit" in first and "not edit by hand" in first.lower()


def test_every_corner_has_every_row(regenerated):
    names = [name for corner, name in regenerated if corner == "tt"]
    for corner in kit.CORNERS:
        found = [name for key, name in regenerated if key == corner.name]
        if corner.name in kit.SPEED_CORNERS:
            assert found == names
        else:
            # the speed rows are characterised at the specification's corners only
            assert found == [name for name in names if not name.startswith("speed.")]
            assert len(found) < len(names)
    assert sorted(name for key, name in regenerated if key == "all") == sorted(
        ["avt_nmos", "abeta_nmos", "avt_pmos", "abeta_pmos", "avt_nmos_mc", "avt_pmos_mc"])


# sanity against earlier measurements

def test_sanity_against_earlier_measurements(regenerated):
    for key in kit.SANITY:
        print(*key, regenerated[key].value)
    assert kit.sanity_findings(regenerated) == []


@pytest.mark.parametrize("key", list(kit.SANITY))
def test_sanity_limits(key):
    low, high = kit.SANITY[key]
    for value, expected in ((low, 0), (high, 0), (low * (1 - 1e-6), 1), (high * (1 + 1e-6), 1)):
        values = sane_table()
        values[key].value = value
        findings = kit.sanity_findings(values)
        print(*key, value, findings)
        assert len(findings) == expected


def test_sanity_refuses_a_missing_figure():
    values = sane_table()
    del values["tt", "triode_kn"]
    assert kit.sanity_findings(values) == ["tt triode_kn is missing"]


# mismatch coefficients

def test_library_and_monte_carlo_agree(regenerated):
    for kind in ("nmos", "pmos"):
        print(kind, regenerated["all", f"avt_{kind}"].value, regenerated["all", f"avt_{kind}_mc"].value)
    assert regenerated["all", "avt_nmos"].value == 7.0
    assert regenerated["all", "abeta_pmos"].value == 0.4
    assert kit.mismatch_findings(regenerated) == []


@pytest.mark.parametrize("factor, expected", [(1.149, 0), (1.151, 1), (0.851, 0), (0.849, 1)])
def test_mismatch_limit(factor, expected):
    values = {("all", name): Row("all", name, value, "mV*um")
              for name, value in (("avt_nmos", 7.0), ("avt_nmos_mc", 7.0 * factor), ("avt_pmos", 4.5),
                                  ("avt_pmos_mc", 4.5))}
    findings = kit.mismatch_findings(values)
    print(factor, findings)
    assert len(findings) == expected


def test_mismatch_refuses_a_missing_coefficient():
    values = {("all", "avt_nmos"): Row("all", "avt_nmos", 7.0, ""), ("all", "avt_pmos"): Row("all", "avt_pmos", 4.5, "")}
    assert len(kit.mismatch_findings(values)) == 2


def test_mismatch_library_missing_a_parameter(tmp_path):
    (tmp_path / "sg13g2_moshv_mismatch.lib").write_text(".param sg13g2_hv_nmos_delvto_mm = 0.007\n")
    with pytest.raises(KitError, match="factuo"):
        kit.mismatch_parameters(tmp_path)


def test_mismatch_library_garbled(tmp_path):
    (tmp_path / "sg13g2_moshv_mismatch.lib").write_text(
        ".param sg13g2_hv_nmos_delvto_mm = 0.007\n.param sg13g2_hv_nmos_factuo_mm = 0.005\n"
        ".param sg13g2_hv_pmos_delvto_mm = 0.0O45\n.param sg13g2_hv_pmos_factuo_mm = 0.004\n")
    with pytest.raises(KitError, match="not a number"):
        kit.mismatch_parameters(tmp_path)


# output parser

GOOD = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
vsg = 1.258288904705e+00
vds = 2.908288904705e+00
vdss = 3.939821937627e-01
kit-end
"""


def test_parser_reads_a_finished_run():
    assert kit.parse_output(GOOD, ("vsg", "vds", "vdss")) == {"vsg": 1.258288904705, "vds": 2.908288904705,
                                                              "vdss": 0.3939821937627}


@pytest.mark.parametrize("text", [
    GOOD.replace("kit-end\n", ""),
    GOOD[:GOOD.index("vds =") + 8],
    GOOD.replace("2.908288904705e+00", "2.90828x904705e+00"),
    GOOD.replace("2.908288904705e+00", "nan"),
    GOOD.replace("vds = 2.908288904705e+00", "vds = "),
    GOOD.replace("vds = 2.908288904705e+00", "vds 2.908288904705e+00"),
    GOOD.replace("vds = 2.908288904705e+00\n", ""),
    GOOD.replace("vdss = 3.939821937627e-01", "vdss = 3.9e-01\nvdss = 4.0e-01"),
    "",
], ids=["no closing line", "truncated", "garbled value", "nan", "empty value", "no equals sign",
        "missing value", "value twice", "empty"])
def test_parser_refuses_bad_output(text):
    with pytest.raises(KitError) as error:
        kit.parse_output(text, ("vsg", "vds", "vdss"))
    print(error.value)


def test_parser_counts_repeated_values():
    text = "gate = 0.1\ndrain = 1e-9\ngate = 0.2\ndrain = 2e-9\nkit-end\n"
    assert kit.parse_output(text, ("gate", "drain"), repeat=2) == {"gate": [0.1, 0.2], "drain": [1e-9, 2e-9]}
    with pytest.raises(KitError):
        kit.parse_output(text, ("gate", "drain"), repeat=3)


def test_fill_refuses_missing_and_unused_placeholders():
    assert kit.fill("x {{a}} {{b}}", {"a": 1, "b": 2}) == "x 1 2"
    with pytest.raises(KitError):
        kit.fill("x {{a}} {{b}}", {"a": 1})
    with pytest.raises(KitError):
        kit.fill("x {{a}}", {"a": 1, "b": 2})


@pytest.mark.parametrize("deck", sorted(path.name for path in kit.DECKS.glob("*.cir")))
def test_decks_begin_with_a_title(deck):
    first = (kit.DECKS / deck).read_text().splitlines()[0]
    print(deck, first)
    assert first and not first.startswith((".", "*", "+"))


# numbers picked out of sweeps and pairs

def test_steepest_tangent_picks_the_steepest_part():
    gate = [index * 0.01 for index in range(101)]
    steep_first = [2 * min(max(v - 0.2, 0), 0.3) + max(v - 0.5, 0) for v in gate]
    steep_last = [min(max(v - 0.2, 0), 0.3) + 2 * max(v - 0.5, 0) for v in gate]
    assert kit.steepest_tangent(gate, steep_first, 0.1) == pytest.approx(0.2 - 0.05)
    assert kit.steepest_tangent(gate, steep_last, 0.1) == pytest.approx(0.35 - 0.05)


def test_steepest_tangent_refuses_a_slope_at_the_sweep_end():
    gate = [index * 0.01 for index in range(50)]
    with pytest.raises(KitError):
        kit.steepest_tangent(gate, [value**2 for value in gate], 0.1)


@pytest.mark.parametrize("first, second, larger", [(5e-6, -7e-6, -7e-6), (-7e-6, 5e-6, -7e-6),
                                                   (7e-6, -5e-6, 7e-6), (-5e-6, 7e-6, 7e-6)])
def test_larger_magnitude(first, second, larger):
    assert kit.larger_magnitude(first, second) == larger


@pytest.mark.parametrize("text, value", [("12u", 12e-6), ("0.5p", 0.5e-12), ("20e6", 20e6), (1.1, 1.1),
                                         ("10n", 10e-9), ("2meg", 2e6), ("5.5u", 5.5e-6)])
def test_quantity(text, value):
    assert kit.quantity(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["twelve", "12x", "", True, None, "1.2.3u"])
def test_quantity_refuses_garbage(text):
    with pytest.raises(KitError):
        kit.quantity(text)


def test_read_table_refuses_a_garbled_value(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text(COMMITTED.read_text().replace("tt,triode_kn,", "tt,triode_kn,x", 1))
    with pytest.raises(KitError):
        kit.read_table(path)
    path.write_text("\n".join(COMMITTED.read_text().splitlines()[1:]))
    with pytest.raises(KitError):
        kit.read_table(path)


# the pair's residual over the input square

def grid(function, steps=8):
    first = np.tile(np.linspace(-0.2, 0.2, steps + 1), steps + 1)
    second = np.repeat(np.linspace(-0.2, 0.2, steps + 1), steps + 1)
    return first, function(first, second)


def test_residual_of_a_pure_product_is_nil():
    first, current = grid(lambda v1, v2: 100e-6 * v1 * v2 + 3e-6 * v1 - 2e-6 * v2 + 1e-6)
    assert kit.residual_pct(first, current, 0.2, 8) == pytest.approx(0, abs=1e-9)


def test_residual_by_hand():
    # v1^2 v2 projects onto v2 with mean(v1^2) = 0.015 V^2 over the grid; its largest residual is
    # at v1 = +-0.2, v2 = +-0.2: 1e-3 x 0.2 x (0.04 - 0.015) = 5e-6 A, against 100e-6 x 0.04
    first, current = grid(lambda v1, v2: 100e-6 * v1 * v2 + 1e-3 * v1 ** 2 * v2)
    mean_square = np.mean(np.linspace(-0.2, 0.2, 9) ** 2)
    expected = 100 * 1e-3 * 0.2 * (0.04 - mean_square) / (100e-6 * 0.04)
    print(f"mean v1^2 {mean_square:.5f} V^2, residual {expected:.3f} % FS")
    assert kit.residual_pct(first, current, 0.2, 8) == pytest.approx(expected, rel=1e-9)


def test_residual_refuses_a_short_grid_and_no_product():
    first, current = grid(lambda v1, v2: 100e-6 * v1 * v2)
    with pytest.raises(KitError, match="80 points, expected 81"):
        kit.residual_pct(first[:-1], current[:-1], 0.2, 8)
    with pytest.raises(KitError, match="no product"):
        kit.residual_pct(first, np.zeros_like(first), 0.2, 8)


class Floor:
    """The gate floor's search on a residual given as a function of VG"""

    def __init__(self, residual, share=1.5):
        self.residual, self.residual_share, self.calls = residual, share, []

    def pair_residual(self, corner, vg):
        self.calls.append(vg)
        return self.residual(vg)

    def floor(self, vg):
        return kit.Characterisation.gate_floor(self, kit.CORNERS[0], vg, self.residual(vg))


# crossings under the drawn VG of 1.2 V are searched below it, those over it stepwise above it
@pytest.mark.parametrize("crossing", [0.95, 1.18, 1.21, 1.57])
def test_floor_on_either_side_of_the_drawn_gate(crossing):
    search = Floor(lambda vg: 1.5 + 10 * (crossing - vg))
    found = search.floor(1.2)
    print(f"crossing {crossing} V, found {found:.4f} V in {len(search.calls)} runs")
    assert crossing <= found <= crossing + kit.FLOOR_RESOLUTION


def test_floor_refuses_a_residual_that_never_crosses():
    with pytest.raises(KitError, match="below the search"):
        Floor(lambda vg: 0.5).floor(1.2)
    with pytest.raises(KitError, match="exceeds 1.5 % FS from VG"):
        Floor(lambda vg: 3.0).floor(1.2)


def sizes_with(old, new):
    text = (ROOT / "design" / "fqam.yaml").read_text()
    assert old in text
    return yaml.safe_load(text.replace(old, new))


@pytest.mark.parametrize("old, new, reason", [
    ("tracks: bias", "tracks: vdd", "follower.tracks is 'vdd', not kn or bias"),
    ("netlist: ../xschem/bias.cir", "netlist: ../xschem/absent.cir", "absent.cir is missing"),
    ("residual_share: 1.5", "residual_share: 0", "not a percentage between 0 and 100"),
    ("residual_share: 1.5", "residual_share: 100", "not a percentage between 0 and 100"),
    ("netlist: ../xschem/bias.cir\n", "", "bias.netlist is missing"),
    ("well: drain", "well: source", "triode.well is 'source', not drain or vref"),
])
def test_characterisation_refuses_bad_sizes(old, new, reason):
    memristor = kit.load_yaml(ROOT / "design" / "memristor.yaml")
    with pytest.raises(KitError, match=reason):
        kit.Characterisation(None, sizes_with(old, new), memristor, ROOT / "design")


def test_characterisation_reads_the_drawn_sizes():
    memristor = kit.load_yaml(ROOT / "design" / "memristor.yaml")
    found = kit.Characterisation(None, sizes_with("", ""), memristor, ROOT / "design")
    assert found.follower_tracks == "bias" and found.bias_netlist == ROOT / "xschem" / "bias.cir"
    assert found.residual_share == 1.5


# command line failures write no table

def test_missing_ngspice_fails_clearly(tmp_path):
    out = tmp_path / "kit_parameters.csv"
    result = run_kit("--out", out, path=tmp_path)
    assert result.returncode == 1
    assert "cannot find the ngspice executable" in result.stderr
    assert not out.exists()


def test_garbled_ngspice_output_keeps_the_old_table(tmp_path):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'iout = 1.2x'\necho 'vsg = 1.2x'\necho 'vds = 2.9'\necho 'vdss = 0.4'\n"
                    "echo kit-end\n")
    fake.chmod(0o755)
    out = tmp_path / "kit_parameters.csv"
    out.write_text("old\n")
    result = run_kit("--out", out, path=fake.parent)
    assert result.returncode == 1
    assert "garbled" in result.stderr
    assert out.read_text() == "old\n"


def test_missing_sizes_file_fails(tmp_path):
    out = tmp_path / "kit_parameters.csv"
    result = run_kit("--sizes", tmp_path / "absent.yaml", "--out", out)
    assert result.returncode == 1
    assert "absent.yaml" in result.stderr
    assert not out.exists()


def test_sizes_missing_a_key_fails(tmp_path):
    sizes = tmp_path / "fqam.yaml"
    sizes.write_text((ROOT / "design" / "fqam.yaml").read_text().replace("w: 10u, ", ""))
    out = tmp_path / "kit_parameters.csv"
    result = run_kit("--sizes", sizes, "--out", out)
    assert result.returncode == 1
    assert "triode.w is missing" in result.stderr
    assert not out.exists()
