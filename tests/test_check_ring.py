"""Guard ring check"""

from pathlib import Path

import klayout.db as db
import pytest

from titmouse.checks.geometry import box_text, point_text
from titmouse.checks.ring import check

from gds_cases import CASES, findings_of, save, write_case

ROOT = Path(__file__).resolve().parents[1]
DESCRIPTIONS = sorted((ROOT / "tests" / "cases").glob("*.yaml"))
ACTIV, GATPOLY, CONT, METAL1, PSD = (1, 0), (5, 0), (6, 0), (8, 0), (14, 0)
NWELL, NBULAY, MIM = (31, 0), (32, 0), (36, 0)


def load(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.flatten(-1, True)
    return layout, top


def shapes(layout, top, spec):
    return db.Region(top.begin_shapes_rec(layout.layer(*spec))).merged()


def replace(layout, top, spec, region):
    target = top.shapes(layout.layer(*spec))
    target.clear()
    target.insert(region)


def run(path):
    return findings_of(check, path)


def rings(layout, top):
    """Closed p+ and n+ tap rings as (kind, polygon), drawn the way the generator does"""
    activ, psd, nwell = (shapes(layout, top, spec) for spec in (ACTIV, PSD, NWELL))
    found = []
    for kind, taps in (("p+", (activ & psd) - nwell), ("n+", (activ & nwell) - psd)):
        found += [(kind, polygon) for polygon in taps.each_merged() if polygon.holes() > 0]
    return found


def pick_ring(layout, top, role):
    """The substrate ring, the p-well's p+ ring or a PMOS group's n+ ring"""
    nbulay = shapes(layout, top, NBULAY)
    found = rings(layout, top)
    if role == "substrate":
        return max((polygon for kind, polygon in found if kind == "p+"), key=lambda polygon: polygon.bbox().area())
    kind = "p+" if role == "p-well" else "n+"
    for found_kind, polygon in found:
        in_nbulay = not (db.Region(polygon) & nbulay).is_empty()
        if found_kind == kind and in_nbulay == (role == "p-well"):
            return polygon
    raise AssertionError(f"no {role} ring drawn")


def bottom_row(layout, top, polygon):
    """Contacts of a ring's bottom side, left to right"""
    contacts = [item.bbox() for item in (shapes(layout, top, CONT) & db.Region(polygon)).each()]
    low = min(box.bottom for box in contacts)
    return sorted((box for box in contacts if box.bottom == low), key=lambda box: box.left)


def remove(layout, top, spec, box):
    replace(layout, top, spec, shapes(layout, top, spec) - db.Region(box))


# every described cell passes
@pytest.mark.parametrize("description", DESCRIPTIONS, ids=[path.stem for path in DESCRIPTIONS])
def test_built_cell_passes(built, description):
    gds = built / f"{description.stem}.gds"
    assert gds.exists(), f"{description.name} did not build"
    assert run(gds) == []


# each ring of each cell with one contact missing
STRIP_MISS = pytest.mark.xfail(strict=True, reason="a contact removed where a tap strip meets the ring "
                               "is not found, because the strip's own contacts lie within the 0.22 um reach")
CONTACT_CASES = [pytest.param(path, marks=STRIP_MISS) if path.stem == "tap_rows" else path
                 for path in DESCRIPTIONS]


@pytest.mark.parametrize("description", CONTACT_CASES, ids=[path.stem for path in DESCRIPTIONS])
def test_every_ring_needs_every_contact(built, tmp_path, description):
    gds = built / f"{description.stem}.gds"
    layout, top = load(gds)
    tried = 0
    for index, (kind, polygon) in enumerate(rings(layout, top)):
        name = box_text(polygon.bbox(), layout.dbu)
        row = bottom_row(layout, top, polygon)
        for where, contact in (("middle", row[len(row) // 2]), ("corner", row[0])):
            layout, top = load(gds)
            remove(layout, top, CONT, contact)
            findings = run(save(layout, tmp_path / f"{gds.stem}_{index}_{where}.gds"))
            print(" ", gds.stem, kind, name, where, "contact removed")
            if where == "middle":
                expected = f"{name}: contacts leave a gap at"
            else:
                expected = f"{name}: no contact within 0.35 um of its corner at {point_text(polygon.bbox().p1, layout.dbu)}"
            assert any(expected in finding for finding in findings)
            tried += 1
    print(tried, "rings with a contact removed")
    assert tried >= 2


# a contact removed away from the tap strips of a row
def test_tap_row_contact_off_the_strip(built, tmp_path):
    gds = built / "tap_rows.gds"
    layout, top = load(gds)
    found = 0
    for index, (kind, polygon) in enumerate(rings(layout, top)):
        row = bottom_row(layout, top, polygon)
        layout, top = load(gds)
        remove(layout, top, CONT, row[len(row) // 4])
        findings = run(save(layout, tmp_path / f"tap_rows_{index}_quarter.gds"))
        print(" ", kind, box_text(polygon.bbox(), layout.dbu), findings)
        found += any("contacts leave a gap at" in finding for finding in findings)
    assert found == len(rings(layout, top))


def test_one_contact_missing_case(built):
    layout, top = load(built / "mixed_groups.gds")
    ring = pick_ring(layout, top, "substrate")
    hole = db.Region(ring).holes().bbox()
    row = bottom_row(layout, top, ring)
    middle = len(row) // 2
    remove(layout, top, CONT, row[middle])
    findings = run(save(layout, CASES / "ring_contact_missing.gds"))

    # The neighbours' edges are 0.52 um apart; grown by 0.22 um each they leave 0.08 um open
    # across the whole side.
    gap = db.Box(row[middle - 1].right + 220, ring.bbox().bottom, row[middle + 1].left - 220, hole.bottom)
    assert gap.width() == 80
    assert findings == [f"substrate ring {box_text(ring.bbox(), layout.dbu)}: contacts leave a gap at "
                        f"{box_text(gap, layout.dbu)}"]


# a ring with one side removed
@pytest.mark.parametrize("cell, role, expected", [
    ("mixed_groups", "substrate", "not closed, its p+ tie Activ has no hole"),
    ("nmos_row", "substrate", "NMOS gates in the substrate without a closed p+ ring"),
    ("triode_pair", "p-well", "NMOS gates in the p-well"),
    ("pmos_common_centroid", "n-well", "PMOS gates in the NWell"),
], ids=["cell_ring", "group_ring", "p_well_ring", "n_well_ring"])
def test_ring_side_removed(built, cell, role, expected):
    layout, top = load(built / f"{cell}.gds")
    ring = pick_ring(layout, top, role)
    hole = db.Region(ring).holes().bbox()
    side = db.Box(ring.bbox().left, hole.bottom, hole.left, hole.top)
    for spec in (ACTIV, CONT, METAL1):
        remove(layout, top, spec, side)
    findings = run(save(layout, CASES / f"ring_side_removed_{cell}.gds"))
    assert any(expected in finding for finding in findings)


# an isolated pair's n-well wall with a gap and without a wall
def wall_of(layout, top):
    nbulay = shapes(layout, top, NBULAY)
    return shapes(layout, top, NWELL).interacting(nbulay), nbulay


def test_wall_with_gap(built):
    layout, top = load(built / "triode_pair.gds")
    wall, nbulay = wall_of(layout, top)
    hole = wall.holes().bbox()
    middle = hole.center().x
    remove(layout, top, NWELL, db.Box(middle - 500, wall.bbox().bottom - 100, middle + 500, hole.bottom + 100))
    findings = run(save(layout, CASES / "ring_wall_gap.gds"))
    expected = (f"isolated p-well {box_text(nbulay.bbox(), layout.dbu)}: n-well wall leaves the nBuLay "
                f"outline open at {box_text(db.Box(middle - 500, nbulay.bbox().bottom, middle + 500, nbulay.bbox().bottom + 5), layout.dbu)}")
    assert expected in findings


def test_no_wall(built):
    layout, top = load(built / "triode_pair.gds")
    wall, nbulay = wall_of(layout, top)
    replace(layout, top, NWELL, shapes(layout, top, NWELL) - wall)
    findings = run(save(layout, CASES / "ring_no_wall.gds"))
    assert f"isolated p-well {box_text(nbulay.bbox(), layout.dbu)}: no n-well wall over its nBuLay" in findings


def test_nbulay_past_wall(built):
    # nBuLay grown 1 um past the wall's outer edge leaves its outline bare
    layout, top = load(built / "triode_pair.gds")
    wall, nbulay = wall_of(layout, top)
    replace(layout, top, NBULAY, nbulay.sized(1000))
    findings = run(save(layout, CASES / "ring_nbulay_past_wall.gds"))
    assert any("n-well wall leaves the nBuLay outline open" in finding for finding in findings)


# a ring without Metal1 on part of it
def test_ring_partly_without_metal1(built):
    layout, top = load(built / "mixed_groups.gds")
    ring = pick_ring(layout, top, "n-well")
    hole = db.Region(ring).holes().bbox()
    middle = ring.bbox().center().x
    remove(layout, top, METAL1, db.Box(middle - 500, hole.top, middle + 500, ring.bbox().top))
    findings = run(save(layout, CASES / "ring_metal1_missing.gds"))
    assert findings == [f"n+ ring {box_text(ring.bbox(), layout.dbu)}: Activ without Metal1 at "
                        f"{box_text(db.Box(middle - 500, hole.top, middle + 500, ring.bbox().top), layout.dbu)}"]


# a device outside the substrate ring
@pytest.mark.parametrize("device", ["gate", "mim"])
def test_device_outside_ring(built, device):
    layout, top = load(built / "mixed_groups.gds")
    ring = pick_ring(layout, top, "substrate")
    x, y = ring.bbox().right + 5000, ring.bbox().center().y
    if device == "gate":
        top.shapes(layout.layer(*ACTIV)).insert(db.Box(x, y, x + 1000, y + 2000))
        top.shapes(layout.layer(*GATPOLY)).insert(db.Box(x + 250, y - 500, x + 750, y + 2500))
        centre = db.Point(x + 500, y + 1000)
    else:
        top.shapes(layout.layer(*MIM)).insert(db.Box(x, y, x + 5000, y + 5000))
        centre = db.Point(x + 2500, y + 2500)
    findings = run(save(layout, CASES / f"ring_{device}_outside.gds"))
    assert (f"substrate ring {box_text(ring.bbox(), layout.dbu)}: 1 device outside it, "
            f"first at {point_text(centre, layout.dbu)}") in findings


# cells that leave nothing to check
def test_gate_without_any_ring():
    findings = run(write_case("ring_bare_gate", [(ACTIV, (0, 0, 1, 2)), (GATPOLY, (0.25, -0.5, 0.75, 2.5))]))
    assert "substrate ring: no p+ tie Activ in the substrate" in findings
    assert any("1 NMOS gate in the substrate without a closed p+ ring" in finding for finding in findings)


def test_no_device():
    findings = run(write_case("ring_no_device", [(METAL1, (0, 0, 1, 1))]))
    assert len(findings) == 1 and findings[0].startswith("no device")
