"""Layout generator tests"""

from pathlib import Path

import klayout.db as db
import pytest
import yaml

from titmouse.build import BuildError, build, outputs
from titmouse.checks.extract import Extraction
from titmouse.description import DescriptionError, load
from titmouse.layout import layers
from titmouse.layout.group import sequence
from titmouse.views.spice import cards

ROOT = Path(__file__).resolve().parents[1]
CASES = sorted((ROOT / "tests" / "cases").glob("*.yaml"))
MOS_CASES = [case for case in CASES if all(group.is_mos for group in load(case, "ihp-sg13g2").groups)]
CAP_CASE = ROOT / "tests" / "cases" / "cap_array.yaml"


def described(tmp_path, name, edit):
    data = yaml.safe_load((ROOT / "tests" / "cases" / "nmos_common_centroid.yaml").read_text())
    data["cell"] = name
    edit(data)
    path = tmp_path / f"{name}.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


def centroid(order, name):
    places = [index for index, unit in enumerate(order) if unit == name]
    return sum(places) / len(places)


# unit order of each pattern
@pytest.mark.parametrize("pattern, units, dummies, expected", [
    ("common_centroid", 2, 1, [None, "MA", "MB", "MB", "MA", None]),
    ("common_centroid", 4, 0, ["MA", "MB", "MA", "MB", "MB", "MA", "MB", "MA"]),
    ("interdigitated", 2, 0, ["MA", "MB", "MA", "MB"]),
    ("row", 2, 2, [None, None, "MA", "MA", "MB", "MB", None, None]),
])
def test_sequence(tmp_path, pattern, units, dummies, expected):
    path = described(tmp_path, "order", lambda data: data["groups"][0].update(
        pattern=pattern, fingers=units, dummies=dummies))
    group = load(path, "ihp-sg13g2").groups[0]
    order = sequence(group)
    print(pattern, order)
    assert order == expected


def test_common_centroid_odd_member_in_middle(tmp_path):
    path = described(tmp_path, "odd", lambda data: data["groups"][0].update(fingers=1, ratio=[2, 3]))
    order = sequence(load(path, "ihp-sg13g2").groups[0])
    print(order)
    assert order == order[::-1]
    assert centroid(order, "MA") == centroid(order, "MB")


def test_refused_cell_leaves_no_view(tmp_path):
    path = described(tmp_path, "stale", lambda data: data["groups"][0].update(l="0.595u"))
    for view in outputs("stale", tmp_path / "build").values():
        view.parent.mkdir(parents=True, exist_ok=True)
        view.write_text("stale\n")
    with pytest.raises(DescriptionError, match="groups\\[0\\].l"):
        build(path, tmp_path / "build")
    left = [str(view) for view in outputs("stale", tmp_path / "build").values() if view.exists()]
    print("left behind:", left)
    assert not left


def test_missing_klayout_fails_the_build(tmp_path, monkeypatch):
    path = ROOT / "tests" / "cases" / "nmos_interdigitated.yaml"
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(Exception, match="klayout did not run"):
        build(path, tmp_path / "build")
    assert not any(view.exists() for view in outputs("nmos_interdigitated", tmp_path / "build").values())


# built layouts
def region(layout, cell, spec):
    return db.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged()


@pytest.mark.parametrize("case", MOS_CASES, ids=[case.stem for case in MOS_CASES])
def test_built_layout(built, case):
    gds = built / f"{case.stem}.gds"
    assert gds.exists(), f"{case.name} did not build"
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    cell = load(case, "ihp-sg13g2")
    assert top.name == cell.name

    # one ThickGateOx box over each group, or over each well of a split-well pair
    gateox = region(layout, top, layers.THICKGATEOX)
    boxes = sum(4 if group.split else 1 for group in cell.groups)
    print(case.stem, "ThickGateOx polygons:", gateox.count())
    assert gateox.count() == boxes
    assert gateox.is_box() or boxes > 1

    # every gate lies under a ThickGateOx box
    gates = region(layout, top, layers.GATPOLY) & region(layout, top, layers.ACTIV)
    expected = sum(sum(m.units for m in g.members) + (8 if g.split else 2) * g.dummies for g in cell.groups)
    print(case.stem, "gates:", gates.count(), "expected:", expected)
    assert gates.count() == expected
    assert (gates - gateox).is_empty()

    # each port labelled once, on metal, in the top cell
    texts = {}
    for spec in (layers.METAL1_LABEL, layers.METAL2_LABEL, layers.METAL3_LABEL):
        for shape in top.shapes(layout.layer(*spec)).each():
            if shape.is_text():
                texts.setdefault(shape.text_string, []).append(spec)
    print(case.stem, "labels:", sorted(texts))
    assert sorted(texts) == sorted(cell.ports)
    assert all(len(specs) == 1 for specs in texts.values())


# cap_cmim array
@pytest.fixture(scope="session")
def cap_layout(built):
    """Read the cap test cell's GDS once"""
    layout = db.Layout()
    layout.read(str(built / f"{CAP_CASE.stem}.gds"))
    return layout, layout.top_cell(), load(CAP_CASE, "ihp-sg13g2")


def member_mims(layout, top, port):
    """MIM boxes whose top plates reach the labelled bus of one port"""
    tm1 = region(layout, top, layers.TOPMETAL1)
    vias = region(layout, top, layers.TOPVIA2)
    texts = [shape.text for shape in top.shapes(layout.layer(*layers.TOPMETAL1_LABEL)).each()
             if shape.is_text() and shape.text_string == port]
    bus = tm1.interacting(db.Texts(texts))
    straps = region(layout, top, layers.TOPMETAL2).interacting(vias & bus)
    plates = tm1.interacting(vias.interacting(straps)) - bus
    return [polygon.bbox() for polygon in region(layout, top, layers.MIM).interacting(plates).each()]


def test_cap_units_and_dummies_drawn(cap_layout):
    layout, top, cell = cap_layout
    mims = [polygon.bbox() for polygon in region(layout, top, layers.MIM).each()]
    sizes = {(box.width(), box.height()) for box in mims}
    print("MIM shapes:", len(mims), "sizes:", sizes)
    assert len(mims) == len(cards(cell)) == 7 + 20
    assert sizes == {(5000, 5000)}

    # one row of nine places between a dummy row above and below, 1.8 um apart but 2.98 um at the ends
    outline = db.Box()
    for box in mims:
        outline += box
    print("MIM outline:", outline)
    assert (outline.width(), outline.height()) == (9 * 5000 + 6 * 1800 + 2 * 2980, 3 * 5000 + 2 * 1800)


def test_cap_members_share_the_centre(cap_layout):
    layout, top, cell = cap_layout
    outline = db.Box()
    for polygon in region(layout, top, layers.MIM).each():
        outline += polygon.bbox()
    centre = outline.center()
    for member in cell.groups[0].members:
        mims = member_mims(layout, top, member.nets["top"])
        x = sum(box.center().x for box in mims) / len(mims)
        y = sum(box.center().y for box in mims) / len(mims)
        print(member.name, len(mims), "units, centroid", (x, y), "array centre", centre)
        assert len(mims) == member.units
        assert abs(x - centre.x) <= 5 and abs(y - centre.y) <= 5

    # CA is the middle one of nine places on a 6.8 um pitch, the end dummies 1.18 um further out
    middle = member_mims(layout, top, "A")[0]
    assert middle.center().x - outline.left == 4 * 6800 + 1180 + 2500


def test_cap_ports_labelled_on_their_metal(cap_layout):
    layout, top, cell = cap_layout
    found = {}
    for spec in (layers.METAL1_LABEL, layers.METAL4_LABEL, layers.METAL5_LABEL, layers.TOPMETAL1_LABEL):
        for shape in top.shapes(layout.layer(*spec)).each():
            if shape.is_text():
                found.setdefault(shape.text_string, []).append(spec)
    print("labels:", found)
    assert found == {"A": [layers.TOPMETAL1_LABEL], "B": [layers.TOPMETAL1_LABEL], "C": [layers.TOPMETAL1_LABEL],
                     "BOT": [layers.METAL4_LABEL], "VSS": [layers.METAL1_LABEL]}


def test_cap_dummies_on_the_ring(cap_layout):
    layout, top, cell = cap_layout
    extraction = Extraction(layout, top)
    names = {net.cluster_id: net.name for net in extraction.circuit.each_net()}
    found = {}
    for device in extraction.devices:
        nets = (names.get(device.nets["top"].cluster_id), names.get(device.nets["bottom"].cluster_id))
        found[nets] = found.get(nets, 0) + 1
    print("plates of the extracted MIMs:", found)
    assert found == {("A", "BOT"): 1, ("B", "BOT"): 2, ("C", "BOT"): 4, ("VSS", "VSS"): 20}


def test_cap_bottom_plate_apart_from_dummies(cap_layout):
    layout, top, cell = cap_layout
    metal5 = region(layout, top, layers.METAL5)
    mims = region(layout, top, layers.MIM)
    members = [box for port in ("A", "B", "C") for box in member_mims(layout, top, port)]
    plane = metal5.interacting(db.Region(members))
    frame = metal5 - plane
    print("Metal5 pieces:", metal5.count(), "plane:", plane.bbox(), "frame:", frame.bbox())
    assert metal5.count() == 2 and plane.count() == 1

    # the plane carries the members alone, 0.6 um from the dummies' Metal5 (M5.f)
    assert (mims & plane).count() == len(members)
    assert plane.separation_check(frame, 600).is_empty()
    assert not plane.separation_check(frame, 601).is_empty()

    # an end unit sees as much bare plate beside it as a unit between two others
    plates = sorted((region(layout, top, layers.TOPMETAL1) & plane).each(), key=lambda polygon: polygon.bbox().left)
    plates = [polygon.bbox() for polygon in plates]
    between = plates[1].left - plates[0].right
    ends = (plates[0].left - plane.bbox().left, plane.bbox().right - plates[-1].right)
    print("bare plate between units:", between, "at the ends:", ends)
    assert ends == (between, between)

    # the bottom plate leaves on a Metal4 strap at each end
    straps = region(layout, top, layers.METAL4).interacting(region(layout, top, layers.VIA4) & plane)
    print("bottom plate straps:", list(straps.each()))
    assert straps.count() == 2
    assert (straps - metal5).count() == 2 + 2   # beyond the frame and across the 0.6 um gap


# tap strips and split wells

def test_tap_strips_cut_each_ring(built):
    layout = db.Layout()
    layout.read(str(built / "tap_rows.gds"))
    top = layout.top_cell()
    activ, psd, nwell = (region(layout, top, spec) for spec in (layers.ACTIV, layers.PSD, layers.NWELL))

    # each group's ring and strips are one Activ polygon with a hole for each run of units
    nmos_ring = [p for p in ((activ & psd) - nwell).each() if p.holes()]
    pmos_ring = [p for p in (activ & nwell - psd).each() if p.holes()]
    print("holes:", [p.holes() for p in nmos_ring], [p.holes() for p in pmos_ring])
    assert sorted(p.holes() for p in nmos_ring) == [1, 2]     # the cell's ring, the NMOS row's ring
    assert [p.holes() for p in pmos_ring] == [2]


# a net on a drain or gate of one well and the source of another, or on the ring, must leave the wells alike
@pytest.mark.parametrize("name", ["split_well_pair", "split_well_chain", "split_well_stack"])
def test_split_wells_apart(built, name):
    layout = db.Layout()
    layout.read(str(built / f"{name}.gds"))
    top = layout.top_cell()
    wells = region(layout, top, layers.NWELL)
    boxes = sorted((polygon.bbox() for polygon in wells.each()), key=lambda box: box.left)
    gaps = [right.left - left.right for left, right in zip(boxes, boxes[1:])]
    print("wells:", len(boxes), "gaps:", gaps)
    assert len(boxes) == 4
    assert gaps == [layers.NWELL_SPACE] * 3
    assert len({(box.width(), box.height()) for box in boxes}) == 1


# latch-up distance held at build

def tall_row(tmp_path, gates):
    members = {f"M{k}": {"d": f"D{k}", "g": f"G{k % gates}", "s": "VSS"} for k in range(8)}
    data = {"cell": "tall", "kit": "ihp-sg13g2",
            "groups": [{"name": "row", "device": "sg13_hv_nmos", "w": "30u", "l": "0.6u",
                        "members": members, "ratio": [4] * 8, "pattern": "row"}],
            "ring": {"kind": "substrate", "net": "VSS"},
            "ports": [f"D{k}" for k in range(8)] + [f"G{k}" for k in range(gates)] + ["VSS"]}
    path = tmp_path / "tall.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def test_far_nplus_is_refused(tmp_path):
    # eight gate tracks below and eight drain tracks above push the ring past 20 um from the fingers' middle
    path = tall_row(tmp_path, gates=8)
    with pytest.raises(BuildError, match="LU.b is not held: N\\+ at .* lies 20.7[0-9]* um from the nearest tie"):
        build(path, tmp_path / "out")
    assert not any((tmp_path / "out").rglob("tall.*"))


def test_near_nplus_is_built(tmp_path):
    path = tall_row(tmp_path, gates=1)
    paths = build(path, tmp_path / "out")
    print("built", paths["gds"])
    assert paths["gds"].exists()
