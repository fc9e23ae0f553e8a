"""Matching check"""

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from titmouse.build import build
from titmouse.checks import CheckError
from titmouse.checks.matching import check, inspect
from titmouse.description import load
from titmouse.layout.group import sequence

from gds_cases import cut

ROOT = Path(__file__).resolve().parents[1]
DESCRIPTIONS = sorted((ROOT / "tests" / "cases").glob("*.yaml"))
CASES = ROOT / "tests" / "cases" / "checks"
ACTIV, GATPOLY, PSD, NWELL, MIM = (1, 0), (5, 0), (14, 0), (31, 0), (36, 0)
MIRROR = ROOT / "tests" / "cases" / "nmos_mirror.yaml"
SPLIT = ROOT / "tests" / "cases" / "split_well_pair.yaml"
CAPS = ROOT / "tests" / "cases" / "cap_array.yaml"
TAPS = ROOT / "tests" / "cases" / "tap_rows.yaml"
ENV = dict(os.environ, PDK="ihp-sg13g2", PYTHONPATH=str(ROOT / "src"))


def description(name):
    return ROOT / "tests" / "cases" / f"{name}.yaml"


def run(path, name):
    report = inspect(path, description(name))
    print(path.name, f"({report.naming})", report.findings or "pass")
    return report.findings


def figure(findings, pattern):
    """The number of the one finding that matches a pattern, in um"""
    found = [float(match.group(1)) for match in map(re.compile(pattern).search, findings) if match]
    assert len(found) == 1, (pattern, findings)
    return found[0]


def off_pitch(findings, group, name, move):
    """The one finding of a unit off its row's pitch, checked to be off by the move"""
    lines = [line for line in findings if line.startswith(f"{group}: {name} at ") and " off its place " in line]
    assert len(lines) == 1, findings
    assert figure(lines, r"um is ([+-][0-9.]+) um off its place") == pytest.approx(move / 1000)
    return lines[0]


class Edit:
    """A built cell loaded flat, with its units found from the drawn gates or MIMs"""

    def __init__(self, gds, name, group=0):
        self.name, self.group = name, group
        self.layout = db.Layout()
        self.layout.read(str(gds))
        self.top = self.layout.top_cell()
        self.top.flatten(-1, True)
        described = load(description(name), "ihp-sg13g2").groups[group]
        self.order = None if described.split else sequence(described)
        region = self.region(GATPOLY) & self.region(ACTIV)
        self.caps = region.is_empty()
        if self.caps:
            region = self.region(MIM)
        self.units = sorted((polygon.bbox() for polygon in region.each()),
                            key=lambda box: (box.center().y, box.left))

    def region(self, spec):
        return db.Region(self.top.begin_shapes_rec(self.layout.layer(*spec))).merged()

    def row(self):
        """Units of the group's row from left to right, as long as its sequence where it has one

        Groups are stacked upwards in their described order, and a cap array's row is the
        middle one of its three.
        """
        rows = sorted({box.center().y for box in self.units})
        middle = rows[len(rows) // 2] if self.caps else rows[self.group]
        found = [box for box in self.units if box.center().y == middle]
        assert self.order is None or len(found) == len(self.order), (len(found), self.order)
        return found

    def box(self, unit):
        """Everything drawn for one unit: half the way to its neighbours, and inside a transistor's tap ring"""
        others = [box for box in self.units if box != unit]
        across = [abs(box.center().x - unit.center().x) for box in others if box.center().y == unit.center().y]
        half_x = min(across) // 2 - 1
        left, right = unit.center().x - half_x, unit.center().x + half_x
        if self.caps:
            up = [abs(box.center().y - unit.center().y) for box in others if box.center().x == unit.center().x]
            half_y = min(up) // 2 - 1
            return db.Box(left, unit.center().y - half_y, right, unit.center().y + half_y)
        inner = self.ring_inside(unit)
        return db.Box(max(left, inner.left), inner.bottom - 20, min(right, inner.right), inner.top + 20)

    def ring_inside(self, unit):
        """Inside of the smallest Activ ring around a unit, so the ring's own contacts stay put"""
        holes = []
        for polygon in self.region(ACTIV).each():
            for index in range(polygon.holes()):
                hole = db.Box()
                for point in polygon.each_point_hole(index):
                    hole += point
                if hole.contains(unit.center()):
                    holes.append(hole)
        return min(holes, key=lambda hole: hole.area())

    def shapes(self, unit):
        """Every shape but text inside one unit's box"""
        box = self.box(unit)
        found = []
        for index in self.layout.layer_indexes():
            for shape in self.top.shapes(index).each():
                if not shape.is_text() and shape.bbox().inside(box):
                    found.append(shape)
        return found

    def move(self, index, dx, dy=0):
        print(f"place {index} of the row:", end=" ")
        return self.move_unit(self.row()[index], dx, dy)

    def move_unit(self, unit, dx, dy=0):
        shapes = self.shapes(unit)
        print(f"moving {len(shapes)} shapes of the unit at {unit.center()} by ({dx}, {dy}) nm")
        for shape in shapes:
            shape.transform(db.Trans(dx, dy))
        return self

    def remove_unit(self, unit):
        shapes = self.shapes(unit)
        print(f"removing {len(shapes)} shapes of the unit at {unit.center()}")
        for shape in shapes:
            shape.delete()
        return self

    def line(self, side):
        """A cap array's row of dummies above or below its units, left to right"""
        rows = sorted({box.center().y for box in self.units})
        level = rows[-1] if side == "above" else rows[0]
        return sorted((box for box in self.units if box.center().y == level), key=lambda box: box.left)

    def swap(self, first, second):
        """Exchange two units of the row, each moved onto the other's place"""
        row = self.row()
        shift = row[second].center().x - row[first].center().x
        moves = [(self.shapes(row[first]), shift), (self.shapes(row[second]), -shift)]
        for shapes, dx in moves:
            for shape in shapes:
                shape.transform(db.Trans(dx, 0))
        return self

    def mirror(self, index):
        unit = self.row()[index]
        flip = db.Trans(db.Trans.M90, db.Vector(unit.left + unit.right, 0))
        for shape in self.shapes(unit):
            shape.transform(flip)
        return self

    def remove(self, index):
        return self.remove_unit(self.row()[index])

    def remove_column(self, spec, x):
        """Delete a layer's shapes over one column of units"""
        for box in [box for box in self.units if box.center().x == x]:
            for shape in list(self.top.shapes(self.layout.layer(*spec)).each_overlapping(box)):
                shape.delete()
        return self

    def strip_labels(self):
        for index in self.layout.layer_indexes():
            if self.layout.get_info(index).datatype == 25:
                self.top.shapes(index).clear()
        return self

    def save(self, case):
        CASES.mkdir(parents=True, exist_ok=True)
        path = CASES / f"matching_{case}.gds"
        self.layout.write(str(path))
        print("wrote", path.name)
        return path

    def index(self, member, which=0):
        return [index for index, name in enumerate(self.order) if name == member][which]


# every built cell passes
@pytest.mark.parametrize("path", DESCRIPTIONS, ids=lambda path: path.stem)
def test_built_cell_passes(built, path):
    gds = built / f"{path.stem}.gds"
    assert gds.exists(), f"{path.stem} was not built"
    report = inspect(gds, path)
    shown = {group: f"{distance / 1000:.4f} um ({first}, {second})"
             for group, (distance, first, second) in report.offsets.items()}
    print(path.stem, report.naming, "largest centroid offsets:", shown or "one member a group")
    assert report.findings == []


def test_labels_removed_pass_by_reference(built):
    path = Edit(built / "nmos_mirror.gds", "nmos_mirror").strip_labels().save("no_labels")
    report = inspect(path, MIRROR)
    print("naming by", report.naming, report.findings or "pass")
    assert report.naming == "reference"
    assert report.findings == []


# The mirror's 16 places at a 3.280 um pitch are: dummy, IN, OA, OB, OA, OB x6, OA, OB, OA, IN,
# dummy. The IN unit at place 1 swaps with the OB unit at place 3, two pitches away, so IN (2 units)
# moves +1 pitch and OB (8 units) -1/4 pitch, which puts IN 1 pitch from OA, 1.25 pitches from OB,
# and OA 1/4 pitch from OB.
HAND = {("IN", "OA"): 3.280, ("IN", "OB"): 4.100, ("OA", "OB"): 0.820}


@pytest.mark.parametrize("labels", [True, False], ids=["labels", "reference"])
def test_mirror_input_moved_two_pitches(built, labels):
    edit = Edit(built / "nmos_mirror.gds", "nmos_mirror")
    row = edit.row()
    print("places", edit.order, "pitch", row[1].center().x - row[0].center().x, "nm")
    assert edit.order[1] == "IN" and edit.order[3] == "OB"

    # swap rather than move, because a plain move would land IN on the OB unit
    edit.swap(1, 3)
    if not labels:
        edit.strip_labels()
    findings = run(edit.save(f"mirror_moved_{'labels' if labels else 'bare'}"), "nmos_mirror")
    for (first, second), expected in HAND.items():
        assert figure(findings, rf"centroids of {first} and {second} are ([0-9.]+) um apart") == expected
    assert len(findings) == 3


def test_unit_moved_0p3_um(built):
    edit = Edit(built / "nmos_common_centroid.gds", "nmos_common_centroid")
    findings = run(edit.move(edit.index("MA"), 300).save("moved_0p3"), "nmos_common_centroid")
    assert figure(findings, r"centroids of MA and MB are ([0-9.]+) um apart") == pytest.approx(0.150)


@pytest.mark.parametrize("member", ["MA", "MB"])
def test_unit_mirrored(built, member):
    edit = Edit(built / "nmos_common_centroid.gds", "nmos_common_centroid")
    findings = run(edit.mirror(edit.index(member)).save(f"mirrored_{member}"), "nmos_common_centroid")
    other = "MB" if member == "MA" else "MA"
    assert len(findings) == 1
    majority, minority = findings[0].split("; ")
    assert "point source to drain 2 ways" in majority
    assert re.search(rf"-x for {member} x1 at \(", minority) and other not in minority


@pytest.mark.parametrize("side, index", [("left", 0), ("right", -1)])
def test_end_dummy_removed(built, side, index):
    edit = Edit(built / "nmos_common_centroid.gds", "nmos_common_centroid")
    findings = run(edit.remove(index).save(f"dummy_removed_{side}"), "nmos_common_centroid")
    assert findings == [f"pair: 0 dummies at the {side} end of its row, described 1"]


# A unit of MA (two units) moved 8 nm shifts its centroid 4 nm, and 12 nm shifts it 6 nm.
@pytest.mark.parametrize("move, offset", [(8, None), (12, 0.006)])
def test_centroid_limit(built, move, offset):
    edit = Edit(built / "nmos_common_centroid.gds", "nmos_common_centroid")
    findings = run(edit.move(edit.index("MA"), move).save(f"limit_{move}nm"), "nmos_common_centroid")
    if offset is None:
        assert findings == [off_pitch(findings, "pair", "MA", move)]
    else:
        assert figure(findings, r"centroids of MA and MB are ([0-9.]+) um apart") == pytest.approx(offset)


# Interdigitated MA and MB sit one pitch apart, so MA (two units) off by 4 nm passes and 6 nm fails.
@pytest.mark.parametrize("move, offset", [(8, None), (12, 0.006)])
def test_interdigitated_limit(built, move, offset):
    edit = Edit(built / "nmos_interdigitated.gds", "nmos_interdigitated")
    findings = run(edit.move(edit.index("MA"), -move).save(f"interdigitated_{move}nm"), "nmos_interdigitated")
    if offset is None:
        assert findings == [off_pitch(findings, "pair", "MA", -move)]
    else:
        assert figure(findings, r"centroids of MA and MB are off the pattern by ([0-9.]+) um") == pytest.approx(offset)


# MA of the NMOS row has three units with a tap strip among them, so 12 nm moves it 4 nm and 18 nm 6 nm.
@pytest.mark.parametrize("move, offset", [(12, None), (18, 0.006)])
def test_tap_row_limit(built, move, offset):
    edit = Edit(built / "tap_rows.gds", "tap_rows", group=0)
    findings = run(edit.move(edit.index("MA"), move).save(f"tap_row_{move}nm"), "tap_rows")
    if offset is None:
        assert findings == [off_pitch(findings, "nrow", "MA", move)]
    else:
        assert figure(findings, r"nrow: centroids of MA and MB are off the pattern by ([0-9.]+) um") == \
            pytest.approx(offset)


def test_gate_longer(built):
    edit = Edit(built / "nmos_common_centroid.gds", "nmos_common_centroid")
    unit = edit.row()[edit.index("MB")]
    poly = edit.top.shapes(edit.layout.layer(*GATPOLY))
    for shape in list(poly.each_overlapping(unit)):
        box = shape.bbox()
        shape.delete()
        poly.insert(db.Box(box.left - 50, box.bottom, box.right + 50, box.top))
    findings = run(edit.save("gate_longer"), "nmos_common_centroid")
    assert findings == ["pair: MB has 1 at W 2.000 L 1.100 um of 2 units, described W 2.000 L 1.000 um"]


@pytest.mark.parametrize("removed, expected", [
    (["MA"], "pair: MA has 1 unit, described 2"),
    (["MA", "MA"], "pair: MA has no devices, described 2 units"),
])
def test_unit_count(built, removed, expected):
    edit = Edit(built / "nmos_common_centroid.gds", "nmos_common_centroid")
    for which, member in enumerate(removed):
        edit.remove(edit.index(member, which))
    findings = run(edit.save(f"removed_{len(removed)}_MA"), "nmos_common_centroid")
    assert expected in findings


# The same edits without labels, named by the reference netlist instead. With a unit missing
# the netlists differ, and the check says so before its other findings.
BARE = {
    "dummy_removed": lambda edit: edit.remove(0),
    "mirrored": lambda edit: edit.mirror(edit.index("MB")),
    "limit_12nm": lambda edit: edit.move(edit.index("MA"), 12),
    "unit_removed": lambda edit: edit.remove(edit.index("MA")),
}


@pytest.mark.parametrize("case", BARE)
def test_labels_removed_same_findings(built, case):
    edit = Edit(built / "nmos_common_centroid.gds", "nmos_common_centroid")
    BARE[case](edit)
    labelled = run(edit.save(f"{case}_labelled"), "nmos_common_centroid")
    bare = run(edit.strip_labels().save(f"{case}_bare"), "nmos_common_centroid")
    assert labelled
    if case == "unit_removed":
        assert bare[0].startswith("the layout's netlist differs from the description's")
    else:
        assert bare == labelled


# two members moved by different amounts, then the amounts swapped between them
@pytest.mark.parametrize("moves, largest", [
    ({"IN": 12, "OA": 40}, ("OA", "OB", 0.010)),
    ({"IN": 20, "OA": 24}, ("IN", "OB", 0.010)),
], ids=["IN_less", "IN_more"])
def test_unequal_offsets_both_orders(built, moves, largest):
    edit = Edit(built / "nmos_mirror.gds", "nmos_mirror")
    for member, move in moves.items():
        edit.move(edit.index(member), move)
    path = edit.save("offsets_" + "_".join(f"{member}{move}" for member, move in moves.items()))
    report = inspect(path, description("nmos_mirror"))
    print(report.findings)

    # IN has 2 units, OA 4, OB 8, so one unit moved shifts its member by the move over the count
    shift = {"IN": moves["IN"] / 2, "OA": moves["OA"] / 4, "OB": 0}
    for a, b in (("IN", "OA"), ("IN", "OB"), ("OA", "OB")):
        expected = abs(shift[a] - shift[b]) / 1000
        pattern = rf"centroids of {a} and {b} are ([0-9.]+) um apart"
        if expected > 0.005:
            assert figure(report.findings, pattern) == pytest.approx(expected)
        else:
            assert not any(re.search(pattern, line) for line in report.findings)
    distance, first, second = report.offsets["mirror"]
    print("largest", distance, first, second)
    assert (first, second, round(distance / 1000, 4)) == largest


def test_cap_unit_moved(built):
    edit = Edit(built / "cap_array.gds", "cap_array")
    findings = run(edit.move(edit.index("CA"), 12).save("cap_moved"), "cap_array")
    assert figure(findings, r"centroids of CA and CB are ([0-9.]+) um apart") == pytest.approx(0.012)
    assert figure(findings, r"centroids of CA and CC are ([0-9.]+) um apart") == pytest.approx(0.012)


def test_cap_mim_of_other_size(built):
    edit = Edit(built / "cap_array.gds", "cap_array")
    unit = edit.row()[edit.index("CC")]
    shapes = edit.top.shapes(edit.layout.layer(*MIM))
    for shape in list(shapes.each_overlapping(unit)):
        shape.delete()
    shapes.insert(unit.enlarged(50, 0))
    findings = run(edit.save("cap_mim_wider"), "cap_array")
    assert findings == ["caps: CC has 1 at 5.100 x 5.000 um of 4 MIMs, described 5.000 x 5.000 um"]


def test_cap_dummy_column_removed(built):
    edit = Edit(built / "cap_array.gds", "cap_array")
    first = edit.row()[0]
    findings = run(edit.remove_column(MIM, first.center().x).save("cap_column_removed"), "cap_array")
    assert "caps: 0 dummies at the left end of its row, described 1" in findings
    assert any(line.startswith(f"caps: {edit.order[1]} has 1 unit on the array's outer edge") for line in findings)


# one unit a member between end dummies that stand further out than the pitch
def test_cap_pair_between_far_dummies(tmp_path):
    data = {"cell": "cap_pair", "kit": "ihp-sg13g2",
            "groups": [{"name": "caps", "device": "cap_cmim", "w": "5u", "l": "5u",
                        "members": {"CA": {"top": "A", "bottom": "BOT"}, "CB": {"top": "B", "bottom": "BOT"}},
                        "pattern": "interdigitated", "dummies": 1}],
            "ring": {"kind": "substrate", "net": "VSS"}, "ports": ["A", "B", "BOT", "VSS"]}
    path = tmp_path / "cap_pair.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    paths = build(path, tmp_path / "out")
    report = inspect(paths["gds"], path)
    print(report.findings or "pass", report.offsets)
    assert report.findings == []
    assert round(report.offsets["caps"][0]) == 6800      # one pitch, the 5 um unit and its 1.8 um gap


def test_split_well_dummy_removed(built):
    edit = Edit(built / "split_well_pair.gds", "split_well_pair")
    findings = run(edit.remove(0).save("split_dummy_removed"), "split_well_pair")
    assert any(re.search(r"0 dummies at the left end of n-well 1 ", line) for line in findings), findings


def test_split_well_unit_moved(built):
    group = load(SPLIT, "ihp-sg13g2").groups[0]
    edit = Edit(built / "split_well_pair.gds", "split_well_pair")

    # The first unit after the left dummies of the first well is the first member's, whose
    # centroid moves 6 nm when that unit moves 6 nm times its unit count.
    move = 6 * group.members[0].units
    findings = run(edit.move(group.dummies, move).save("split_moved"), "split_well_pair")
    assert figure(findings, r"centroids of \w+ and \w+ are ([0-9.]+) um apart") == pytest.approx(0.006)


def test_split_well_wells_joined(built):
    edit = Edit(built / "split_well_pair.gds", "split_well_pair")
    wells = sorted((polygon.bbox() for polygon in edit.region(NWELL).each()), key=lambda box: box.left)
    assert len(wells) == 4
    second, third = wells[1], wells[2]
    middle = second.center().y
    edit.top.shapes(edit.layout.layer(*NWELL)).insert(
        db.Box(second.right - 100, middle - 500, third.left + 100, middle + 500))
    findings = run(edit.save("split_wells_joined"), "split_well_pair")
    assert "followers: the pair sits in 3 n-wells, described four" in findings


# inputs that cannot be read fail, never pass
def test_no_devices(built):
    edit = Edit(built / "nmos_row.gds", "nmos_row")
    edit.top.shapes(edit.layout.layer(*GATPOLY)).clear()
    path = edit.save("no_devices")
    with pytest.raises(CheckError, match="no devices"):
        check(path, description("nmos_row"))


def garbled(built):
    CASES.mkdir(parents=True, exist_ok=True)
    path = CASES / "matching_garbled.gds"
    path.write_bytes((built / "nmos_row.gds").read_bytes()[:300])
    return path


@pytest.mark.parametrize("case", ["missing_gds", "garbled_gds", "missing_description", "garbled_description",
                                  "no_description", "other_cell"])
def test_unreadable_input_fails(built, tmp_path, case):
    gds, yaml = built / "nmos_row.gds", description("nmos_row")
    if case == "missing_gds":
        gds = CASES / "matching_absent.gds"
    elif case == "garbled_gds":
        gds = garbled(built)
    elif case == "missing_description":
        yaml = CASES / "matching_absent.yaml"
    elif case == "garbled_description":
        yaml = tmp_path / "nmos_row.yaml"
        yaml.write_text("cell: nmos_row\ngroups: [\n")
    elif case == "other_cell":
        yaml = description("nmos_common_centroid")
    elif case == "no_description":
        yaml = None
    with pytest.raises(CheckError) as error:
        check(gds, yaml)
    print(case, error.value)

    # the command line says it cannot run and exits 1
    command = [sys.executable, "-m", "titmouse.checks", "matching", str(gds)]
    command += ["--description", str(yaml)] if yaml else []
    result = subprocess.run(command, capture_output=True, text=True, env=ENV, cwd=ROOT, timeout=300)
    print(result.stdout.strip())
    assert result.returncode == 1
    assert "matching: cannot run:" in result.stdout


def test_command_line(built):
    moved = Edit(built / "nmos_common_centroid.gds", "nmos_common_centroid")
    bad = moved.move(moved.index("MA"), 300).save("moved_0p3")
    for gds, code in ((built / "nmos_common_centroid.gds", 0), (bad, 1)):
        command = [sys.executable, "-m", "titmouse.checks", "matching", str(gds),
                   "--description", str(description("nmos_common_centroid"))]
        result = subprocess.run(command, capture_output=True, text=True, env=ENV, cwd=ROOT, timeout=300)
        print(result.stdout.strip())
        assert result.returncode == code


# A unit moved 0.3 um along a row pattern's row keeps every centroid rule quiet, and only the
# pitch rule finds it. One unit a cell: the 1:2:1 NMOS row and the two follower cells.
ROWS = {"nmos_row": "MB", "pmos_follower": "MF", "isolated_follower": "MB"}


@pytest.mark.parametrize("name", ROWS)
def test_row_unit_off_pitch(built, name):
    edit = Edit(built / f"{name}.gds", name)
    member = ROWS[name]
    findings = run(edit.move(edit.index(member), 300).save(f"row_moved_{name}"), name)
    assert findings == [off_pitch(findings, "row" if name == "nmos_row" else "follower", member, 300)]


# on the place passes; a move under half the 5 nm grid passes, one past it fails, one grid step fails
@pytest.mark.parametrize("move", [0, 2, 3, 5, -5])
def test_row_pitch_limit(built, move):
    edit = Edit(built / "nmos_row.gds", "nmos_row")
    findings = run(edit.move(edit.index("MB"), move).save(f"row_pitch_{move}nm"), "nmos_row")
    if abs(move) < 2.5:
        assert findings == []
    else:
        assert findings == [off_pitch(findings, "row", "MB", move)]


# two units moved by unequal amounts, then the amounts swapped between them
@pytest.mark.parametrize("moves", [{"MA": 300, "MC": 100}, {"MA": 100, "MC": 300}], ids=["MA_more", "MC_more"])
def test_row_two_units_off_pitch(built, moves):
    edit = Edit(built / "nmos_row.gds", "nmos_row")
    for member, move in moves.items():
        edit.move(edit.index(member), move)
    findings = run(edit.save("row_two_" + "_".join(f"{member}{move}" for member, move in moves.items())), "nmos_row")
    assert len(findings) == 2
    for member, move in moves.items():
        off_pitch(findings, "row", member, move)


# A unit at the end of the run before the strip. By hand the strip stands midway across the
# 2.28 um pitch plus its own 0.36 um and one 0.6 um unit gap, 1.62 um from each gate, so the
# unit moved 0.3 um left leaves 1.92 um on the strip's left.
def test_tap_row_unit_beside_strip_off_pitch(built):
    group = load(TAPS, "ihp-sg13g2").groups[0]
    edit = Edit(built / "tap_rows.gds", "tap_rows", group=0)
    index = group.taps - 1
    name = edit.order[index]
    print("place", index, "before the first strip holds", name or "a dummy")
    findings = run(edit.move(index, -300).save("tap_row_beside_strip"), "tap_rows")
    assert findings == [off_pitch(findings, "nrow", name or "a dummy", -300),
                        "nrow: the tap strip at x 9.300 um stands 1.920 um from the gate on its left "
                        "and 1.620 um from the one on its right, not midway"]


def test_split_well_dummy_off_pitch(built):
    edit = Edit(built / "split_well_pair.gds", "split_well_pair")
    findings = run(edit.move(0, 300).save("split_dummy_moved"), "split_well_pair")

    # the moved dummy is its well's first gate, so the well's left edges read 0.3 um farther
    edges = [line for line in findings if " off the other wells" in line]
    assert findings == [off_pitch(findings, "followers", "a dummy", 300)] + edges
    assert [re.sub(r"stands [0-9.]+ um", "stands", line) for line in edges] == [
        f"followers: the left edge of the {part} of n-well 1 stands from its gates, +0.300 um off the other wells"
        for part in ("n-well", "n+ ring")]


# The left end dummy of the core row moved out 0.1 um leaves the ring's left column behind. By
# hand an end dummy stands the 6.8 um pitch (5 um unit, 1.8 um gap) plus 1.18 um out, 7.98 um.
def test_cap_end_dummy_moved_out(built):
    edit = Edit(built / "cap_array.gds", "cap_array")
    findings = run(edit.move(0, -100).save("cap_end_dummy_out"), "cap_array")
    assert findings == ["caps: its end dummies stand 8.080 and 7.980 um from the end units, not alike",
                        "caps: no dummy above the place at x 1.220 um",
                        "caps: a dummy at (1.320, 28.780) um is +0.100 um off the column of the place at x 1.220 um",
                        "caps: no dummy below the place at x 1.220 um",
                        "caps: a dummy at (1.320, 15.180) um is +0.100 um off the column of the place at x 1.220 um"]


# One dummy of the cap array's ring removed leaves every centroid where it was.
@pytest.mark.parametrize("side, column", [("above", 4), ("below", 4), ("above", 0), ("below", -1)])
def test_cap_ring_dummy_removed(built, side, column):
    edit = Edit(built / "cap_array.gds", "cap_array")
    line = edit.line(side)
    assert len(line) == len(edit.order) == 9
    unit = line[column]
    findings = run(edit.remove_unit(unit).save(f"cap_ring_{side}_{column}_removed"), "cap_array")
    assert findings == [f"caps: 8 dummies in the row {side} its units, described 9",
                        f"caps: no dummy {side} the place at x {unit.center().x / 1000:.3f} um"]


# a ring dummy moved under half the 5 nm grid passes, one past it fails
@pytest.mark.parametrize("move", [2, 3, 300])
def test_cap_ring_dummy_moved(built, move):
    edit = Edit(built / "cap_array.gds", "cap_array")
    unit = edit.line("above")[4]
    findings = run(edit.move_unit(unit, move).save(f"cap_ring_moved_{move}nm"), "cap_array")
    if move < 2.5:
        assert findings == []
    else:
        assert len(findings) == 2
        assert figure(findings, r"a dummy at .* is ([+-][0-9.]+) um off the column") == pytest.approx(move / 1000)
        assert "caps: no dummy above the place at x" in findings[0]


# The last of the four wells moved 0.3 um out, every device in it alike.
def test_split_well_gap_off(built):
    edit = Edit(built / "split_well_pair.gds", "split_well_pair")
    wells = load(SPLIT, "ihp-sg13g2").groups[0]
    count = wells.members[0].units // 2 + 2 * wells.dummies
    for index in range(-1, -count - 1, -1):
        edit.move(index, 300)
    findings = run(edit.save("split_well_gap"), "split_well_pair")
    gaps = [line for line in findings if " off the other gaps" in line]
    assert len(gaps) == 1 and re.search(r"along its n-wells is \+0\.300 um off the other gaps", gaps[0])
    assert not any(" off its place " in line for line in findings)


# With one tap strip in a row there is no second gap to hold the first against, so the strip is
# held midway between the gates beside it: the run after it moved 0.3 um out, every unit alike.
def test_tap_row_run_moved_off_strip(built):
    group = load(TAPS, "ihp-sg13g2").groups[0]
    edit = Edit(built / "tap_rows.gds", "tap_rows", group=0)
    for index in range(len(edit.order) - 1, group.taps - 1, -1):
        edit.move(index, 300)
    findings = run(edit.save("tap_row_run_moved"), "tap_rows")
    strips = [line for line in findings if "tap strip" in line]
    assert len(strips) == 1 and strips[0].endswith("not midway")
    assert figure(strips, r"and ([0-9.]+) um from the one on its right") - \
        figure(strips, r"stands ([0-9.]+) um from the gate on its left") == pytest.approx(0.3)
    assert not any(" off its place " in line for line in findings)


def test_tap_strip_removed(built):
    edit = Edit(built / "tap_rows.gds", "tap_rows", group=0)
    row = edit.row()
    taps = load(TAPS, "ihp-sg13g2").groups[0].taps
    gap = db.Region(db.Box(row[taps - 1].right, row[0].bottom, row[taps].left, row[0].top))
    strip = ((edit.region(ACTIV) & edit.region(PSD)) & gap).bbox()
    print("tap strip across the row at", strip)
    cut(edit.layout, edit.top, ACTIV, strip)
    findings = run(edit.save("tap_strip_removed"), "tap_rows")
    assert findings == ["nrow: 0 tap strips across its row, described 1"]


# The first well's n-well drawn 0.3 um wider on its outer side moves no gate, yet its units see
# a farther well edge than those of the other wells.
def test_split_well_edge_moved(built):
    edit = Edit(built / "split_well_pair.gds", "split_well_pair")
    wells = sorted((polygon.bbox() for polygon in edit.region(NWELL).each()), key=lambda box: box.left)
    first = wells[0]
    edit.top.shapes(edit.layout.layer(*NWELL)).insert(db.Box(first.left - 300, first.bottom, first.left + 10, first.top))
    findings = run(edit.save("split_well_edge"), "split_well_pair")
    assert len(findings) == 1
    assert re.fullmatch(r"followers: the left edge of the n-well of n-well 1 stands [0-9.]+ um from its gates, "
                        r"\+0\.300 um off the other wells", findings[0])


# A cap array's dummy frame cut from the substrate ring leaves every dummy's plates on a net
# with no label, so no dummy is on the ring's net.
def test_cap_dummy_frame_cut_from_ring(built):
    edit = Edit(built / "cap_array.gds", "cap_array")
    edit.top.shapes(edit.layout.layer(19, 0)).clear()
    findings = run(edit.save("cap_frame_cut"), "cap_array")
    loose = [line for line in findings if line.endswith("(top=?, bottom=?) is no described unit or dummy")]
    assert len(loose) == 2 * len(edit.order) + 2 and len(findings) > len(loose)


# Both end columns of the cap array moved out 0.1 um alike: the ends still stand alike and the
# ring stays full, so no rule holds the end dummies' distance from the end units (review
# finding TR-11). The members' bottom plate does not move with them.
@pytest.mark.xfail(strict=True, reason="the end dummies are held only to stand alike, not at their drawn "
                                       "distance from the end units")
def test_cap_end_columns_moved_out_alike(built):
    edit = Edit(built / "cap_array.gds", "cap_array")
    ends = [edit.row()[0], edit.row()[-1]] + [unit for side in ("above", "below")
                                              for unit in (edit.line(side)[0], edit.line(side)[-1])]
    for unit in ends:
        edit.move_unit(unit, -100 if unit.center().x < edit.row()[1].center().x else 100)
    findings = run(edit.save("cap_end_columns_out"), "cap_array")
    assert findings


# the outer dummy of a row with a tap strip belongs to the first run
def test_tap_row_end_dummy_off_pitch(built):
    edit = Edit(built / "tap_rows.gds", "tap_rows", group=0)
    findings = run(edit.move(0, -300).save("tap_row_end_dummy"), "tap_rows")
    assert findings == [off_pitch(findings, "nrow", "a dummy", -300)]


def test_row_unit_off_line(built):
    edit = Edit(built / "nmos_row.gds", "nmos_row")
    findings = run(edit.move(edit.index("MB"), 0, 5).save("row_off_line"), "nmos_row")
    assert len(findings) == 1
    assert re.fullmatch(r"row: MB at \([0-9.]+, [0-9.]+\) um is \+0\.005 um off the line of its row", findings[0])


def test_cap_ring_dummy_off_line(built):
    edit = Edit(built / "cap_array.gds", "cap_array")
    findings = run(edit.move_unit(edit.line("above")[4], 0, 5).save("cap_ring_off_line"), "cap_array")
    assert len(findings) == 1
    assert re.fullmatch(r"caps: a dummy at \([0-9.]+, [0-9.]+\) um is \+0\.005 um off the line of the row above "
                        r"its units", findings[0])


# The whole row of dummies above the units moved 0.1 um up, every dummy alike. By hand the rows
# stand one 6.8 um pitch (5 um unit, 1.8 um gap) from the units, so 6.9 um above and 6.8 um below.
def test_cap_ring_rows_not_alike(built):
    edit = Edit(built / "cap_array.gds", "cap_array")
    for unit in reversed(edit.line("above")):
        edit.move_unit(unit, 0, 100)
    findings = run(edit.save("cap_ring_row_up"), "cap_array")
    assert findings == ["caps: the rows of dummies stand 6.900 um above and 6.800 um below its units, not alike"]
    assert figure(findings, r"stand ([0-9.]+) um above") - figure(findings, r"and ([0-9.]+) um below") == \
        pytest.approx(0.1)
