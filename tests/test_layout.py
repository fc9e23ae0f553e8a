"""Layout generator tests"""

from pathlib import Path

import klayout.db as db
import pytest
import yaml

from titmouse.build import build, outputs
from titmouse.description import DescriptionError, load
from titmouse.layout import layers
from titmouse.layout.canvas import LayoutError
from titmouse.layout.cell import draw
from titmouse.layout.group import sequence

ROOT = Path(__file__).resolve().parents[1]
CASES = sorted((ROOT / "tests" / "cases").glob("*.yaml"))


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


def test_net_joining_groups_is_refused(tmp_path):
    def second_group(data):
        group = dict(data["groups"][0], name="other")
        group["members"] = {"MC": {"d": "DA", "g": "GA", "s": "VSS"}, "MD": {"d": "DB", "g": "GB", "s": "VSS"}}
        data["groups"].append(group)
    cell = load(described(tmp_path, "joined", second_group), "ihp-sg13g2")
    layout = db.Layout()
    with pytest.raises(LayoutError, match="net DA joins groups pair and other"):
        draw(layout, cell)


def test_cap_group_is_not_drawn_yet(tmp_path):
    def cap(data):
        data["groups"][0].update(device="cap_cmim", w="5u", l="5u", dummies=0,
                                 members={"CA": {"top": "DA", "bottom": "VSS"}, "CB": {"top": "DB", "bottom": "VSS"}})
        data["ports"] = ["DA", "DB", "VSS"]
    cell = load(described(tmp_path, "caps", cap), "ihp-sg13g2")
    with pytest.raises(LayoutError, match="cap_cmim arrays are not built yet"):
        draw(db.Layout(), cell)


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


@pytest.mark.parametrize("case", CASES, ids=[case.stem for case in CASES])
def test_built_layout(case):
    gds = ROOT / "build" / "gds" / f"{case.stem}.gds"
    assert gds.exists(), f"{gds} is missing; run make first"
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    cell = load(case, "ihp-sg13g2")
    assert top.name == cell.name

    # one ThickGateOx box over each group
    gateox = region(layout, top, layers.THICKGATEOX)
    print(case.stem, "ThickGateOx polygons:", gateox.count())
    assert gateox.count() == len(cell.groups)
    assert gateox.is_box() or len(cell.groups) > 1

    # every gate lies under the ThickGateOx box
    gates = region(layout, top, layers.GATPOLY) & region(layout, top, layers.ACTIV)
    expected = sum(sum(m.units for m in g.members) + 2 * g.dummies for g in cell.groups)
    print(case.stem, "gates:", gates.count(), "expected:", expected)
    assert gates.count() == expected
    assert (gates - gateox).is_empty()

    # each port labelled once, on metal, in the top cell
    texts = {}
    for spec in (layers.METAL1_LABEL, layers.METAL2_LABEL):
        for shape in top.shapes(layout.layer(*spec)).each():
            if shape.is_text():
                texts.setdefault(shape.text_string, []).append(spec)
    print(case.stem, "labels:", sorted(texts))
    assert sorted(texts) == sorted(cell.ports)
    assert all(len(specs) == 1 for specs in texts.values())
