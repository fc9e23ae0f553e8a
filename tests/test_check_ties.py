"""Tie net check"""

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from titmouse.checks import CheckError
from titmouse.checks.ties import check

from gds_cases import CASES, cut

ROOT = Path(__file__).resolve().parents[1]
DESCRIPTIONS = sorted((ROOT / "tests" / "cases").glob("*.yaml"))
ENV = dict(os.environ, PDK="ihp-sg13g2", PYTHONPATH=str(ROOT / "src"))
ACTIV, METAL1, METAL1_LABEL, PSD, NWELL, NBULAY = (1, 0), (8, 0), (8, 25), (14, 0), (31, 0), (32, 0)


def description(name):
    return ROOT / "tests" / "cases" / f"{name}.yaml"


class Labels:
    """A built cell whose label texts are edited in a copy"""

    def __init__(self, gds):
        self.layout = db.Layout()
        self.layout.read(str(gds))
        self.top = self.layout.top_cell()

    def texts(self, text):
        found = []
        for index in self.layout.layer_indexes():
            found += [shape for shape in self.top.shapes(index).each() if shape.is_text() and shape.text_string == text]
        assert found, f"no label {text}"
        return found

    def rename(self, swaps):
        """Give each label its new text, all at once"""
        shapes = [(shape, swaps[old]) for old in swaps for shape in self.texts(old)]
        for shape, new in shapes:
            print(f"label {shape.text_string} at {shape.text_pos} becomes {new}")
            shape.text_string = new
        return self

    def delete(self, text):
        for shape in self.texts(text):
            print(f"label {text} at {shape.text_pos} deleted")
            shape.delete()
        return self

    def move(self, text, dy):
        for shape in self.texts(text):
            shape.text_trans = db.Trans(shape.text_trans.disp + db.Vector(0, dy))
            print(f"label {text} moved to {shape.text_pos}")
        return self

    def save(self, case):
        CASES.mkdir(parents=True, exist_ok=True)
        path = CASES / f"ties_{case}.gds"
        self.layout.write(str(path))
        return path


def run(path, name):
    findings = check(path, description(name))
    print(path.name, findings or "pass")
    return findings


def place(finding):
    """A finding without its boxes and points, which the generator's numbers set"""
    return re.sub(r" \([-0-9., ]+\)(-\([-0-9., ]+\))?", "", finding)


# every described cell passes
@pytest.mark.parametrize("path", DESCRIPTIONS, ids=lambda path: path.stem)
def test_built_cell_passes(built, path):
    gds = built / f"{path.stem}.gds"
    assert gds.exists(), f"{path.stem} was not built"
    assert run(gds, path.stem) == []


# The triode pair's VDD reaches only its n-well wall and its VSS only the substrate ring, so
# LVS sees two nets of other names and no device terminal changes.
def test_supplies_swapped_on_isolated_pair(built):
    path = Labels(built / "triode_pair.gds").rename({"VDD": "VSS", "VSS": "VDD"}).save("swapped")
    findings = run(path, "triode_pair")
    assert [place(line) for line in findings] == [
        "p+ tap in the substrate: on the net labelled VDD, described VSS",
        "n+ tap on the n-well wall: on the net labelled VSS, described VDD",
        "label VSS at is on a net of no tap described on VSS",
        "label VDD at is on a net of no tap described on VDD",
    ]


# The wall's label moved from the wall's top side to its bottom side stays on the wall's net.
def test_wall_label_moved_along_its_own_net(built):
    edit = Labels(built / "triode_pair.gds")
    wall = db.Region(edit.top.begin_shapes_rec(edit.layout.layer(*METAL1))).merged()
    label = edit.texts("VDD")[0].text_pos
    ring = [polygon for polygon in wall.each() if polygon.inside(label)]
    assert len(ring) == 1 and ring[0].holes() == 1
    bottom = ring[0].bbox().bottom + (ring[0].bbox().top - label.y)
    findings = run(edit.move("VDD", bottom - label.y).save("wall_label_moved"), "triode_pair")
    assert findings == []


def test_wall_label_removed(built):
    findings = run(Labels(built / "triode_pair.gds").delete("VDD").save("wall_unlabelled"), "triode_pair")
    assert [place(line) for line in findings] == ["n+ tap on the n-well wall: its net carries no label, described VDD"]


# A label of a net the description does not know leaves the units to the reference netlist.
def test_pwell_labelled_as_other_net(built):
    findings = run(Labels(built / "triode_pair.gds").rename({"VREF": "VX"}).save("pwell_renamed"), "triode_pair")
    assert [place(line) for line in findings] == [
        "p+ tap in the isolated p-well: on the net labelled VX, described VREF"]


# A PMOS group's well labelled as the ring's net carries both the ring's and its own label.
def test_nwell_labelled_as_ring_net(built):
    findings = run(Labels(built / "pmos_mirror.gds").rename({"VDD": "VSS"}).save("nwell_as_ring"), "pmos_mirror")
    assert [place(line) for line in findings] == ["n+ tap in the n-well: on the net labelled VSS, described VDD",
                                                  "label VSS at is on a net of no tap described on VSS"]


# Each of the four wells of a split-well pair is held to its own member's source.
def test_split_wells_renamed(built):
    findings = run(Labels(built / "split_well_pair.gds").rename({"SA": "SX"}).save("split_renamed"),
                   "split_well_pair")
    assert [place(line) for line in findings] == ["n+ tap in the n-well: on the net labelled SX, described SA"] * 2


def test_substrate_with_a_second_label(built):
    edit = Labels(built / "nmos_row.gds")
    shape = edit.texts("VSS")[0]
    edit.top.shapes(edit.layout.find_layer(*METAL1_LABEL)).insert(db.Text("S", shape.text_trans))
    findings = run(edit.save("substrate_two_labels"), "nmos_row")
    assert [place(line) for line in findings] == ["p+ tap in the substrate: on the net labelled S and VSS, described VSS"]


# a second text of the same name on the same ring is one label
def test_ring_labelled_twice_with_one_name(built):
    edit = Labels(built / "triode_pair.gds")
    shape = edit.texts("VSS")[0]
    edit.top.shapes(edit.layout.find_layer(*METAL1_LABEL)).insert(
        db.Text("VSS", db.Trans(shape.text_trans.disp + db.Vector(-2000, 0))))
    assert run(edit.save("ring_labelled_twice"), "triode_pair") == []


def test_label_off_metal(built):
    edit = Labels(built / "triode_pair.gds")
    findings = run(edit.move("VDD", 5000).save("label_off_metal"), "triode_pair")
    assert [place(line) for line in findings] == ["label VDD at lies on no Metal1",
                                                  "n+ tap on the n-well wall: its net carries no label, described VDD"]


# a tie net's name on a signal's track, while the ring keeps its own label
def test_tie_label_on_a_signal_net(built):
    edit = Labels(built / "triode_pair.gds")
    track = edit.texts("V1")[0]
    edit.top.shapes(track.layer).insert(db.Text("VSS", track.text_trans))
    findings = run(edit.save("tie_label_on_signal"), "triode_pair")
    assert [place(line) for line in findings] == ["label VSS at is on a net of no tap described on VSS"]


# A plain NMOS group's ring joined to the substrate ring only through the substrate has a
# metal net of its own, with no label.
def test_group_ring_tie_cut(built):
    edit = Labels(built / "mixed_groups.gds")
    edit.top.flatten(-1, True)
    activ, psd = (db.Region(edit.top.begin_shapes_rec(edit.layout.layer(*spec))).merged() for spec in (ACTIV, PSD))
    nwell, nbulay = (db.Region(edit.top.begin_shapes_rec(edit.layout.layer(*spec))).merged() for spec in (NWELL, NBULAY))
    rings = sorted(((activ & psd) - nwell - nbulay).each_merged(), key=lambda polygon: -polygon.area())
    outer, group = rings[0].bbox(), rings[1].bbox()
    gap = db.Box(outer.left + 360, group.bottom, group.left, group.top)
    print("cutting Metal1 in", gap)
    cut(edit.layout, edit.top, METAL1, gap)
    findings = run(edit.save("group_ring_tie_cut"), "mixed_groups")
    assert [place(line) for line in findings] == ["p+ tap in the substrate: its net carries no label, described VSS"]


# inputs that cannot be read fail, never pass
@pytest.mark.parametrize("case", ["missing_gds", "garbled_gds", "missing_description", "garbled_description",
                                  "no_description", "other_cell"])
def test_unreadable_input_fails(built, tmp_path, case):
    gds, yaml = built / "triode_pair.gds", description("triode_pair")
    if case == "missing_gds":
        gds = tmp_path / "absent.gds"
    elif case == "garbled_gds":
        gds = tmp_path / "garbled.gds"
        gds.write_bytes((built / "triode_pair.gds").read_bytes()[:300])
    elif case == "missing_description":
        yaml = tmp_path / "absent.yaml"
    elif case == "garbled_description":
        yaml = tmp_path / "triode_pair.yaml"
        yaml.write_text("cell: triode_pair\ngroups: [\n")
    elif case == "other_cell":
        yaml = description("nmos_row")
    elif case == "no_description":
        yaml = None
    with pytest.raises(CheckError) as error:
        check(gds, yaml)
    print(case, error.value)

    # the command line says it cannot run and exits 1
    command = [sys.executable, "-m", "titmouse.checks", "ties", str(gds)]
    command += ["--description", str(yaml)] if yaml else []
    result = subprocess.run(command, capture_output=True, text=True, env=ENV, cwd=ROOT, timeout=300)
    print(result.stdout.strip())
    assert result.returncode == 1
    assert "ties: cannot run:" in result.stdout


def test_command_line(built):
    swapped = Labels(built / "triode_pair.gds").rename({"VDD": "VSS", "VSS": "VDD"}).save("swapped")
    for gds, code in ((built / "triode_pair.gds", 0), (swapped, 1)):
        command = [sys.executable, "-m", "titmouse.checks", "ties", str(gds),
                   "--description", str(description("triode_pair"))]
        result = subprocess.run(command, capture_output=True, text=True, env=ENV, cwd=ROOT, timeout=300)
        print(result.stdout.strip())
        assert result.returncode == code


# Labels swapped onto the units' own terminals leave the p-well and its wall with no unit to
# give them a net.
def test_isolated_units_unplaced(built):
    findings = run(Labels(built / "triode_pair.gds").rename({"VREF": "V1", "V1": "VREF"}).save("units_unplaced"),
                   "triode_pair")
    places = [place(line) for line in findings if "no net is described" in line]
    assert places == ["isolated p-well: holds no described unit, so no net is described for it",
                      "n-well: holds no described PMOS unit and walls no isolated group's units, "
                      "so no net is described for it"]


def test_no_substrate_tap(built):
    edit = Labels(built / "nmos_row.gds")
    edit.top.flatten(-1, True)
    edit.top.shapes(edit.layout.layer(*PSD)).clear()
    findings = run(edit.save("no_substrate_tap"), "nmos_row")
    assert "no p+ tap in the substrate, so no ring carries the ring's net VSS" in findings
