"""LEF view from GDS"""

import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from titmouse import description
from titmouse.views.lef import LefError, write_lef

ROOT = Path(__file__).resolve().parents[1]
CASES = sorted((ROOT / "tests" / "cases").glob("*.yaml"))
LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0)}
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}

PROBE = {
    "cell": "probe",
    "groups": [{"name": "pair", "device": "sg13_hv_pmos", "nwell": "VDD", "w": "1u", "l": "1u",
                "members": {"MA": {"d": "A", "g": "B", "s": "VDD"}}, "pattern": "row"}],
    "ring": {"kind": "substrate", "net": "VSS"},
    "ports": ["A", "B", "VDD", "VSS"],
}
VSS_OUTLINE = [(1000, 5000), (1000, 5600), (2000, 5600), (2000, 6000), (2400, 6000), (2400, 5000)]


def dbu(text):
    return round(float(text) * 1000)


def read_lef(path):
    """Parse a one-macro LEF written by write_lef"""
    macro = {"pins": {}, "obs": {}}
    shapes = None
    layer = None
    for line in Path(path).read_text().splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        keyword = words[0]
        if keyword == "MACRO":
            macro["name"] = words[1]
        elif keyword == "ORIGIN":
            macro["origin"] = (dbu(words[1]), dbu(words[2]))
        elif keyword == "SIZE":
            macro["size"] = (dbu(words[1]), dbu(words[3]))
        elif keyword == "PIN":
            shapes = {"layers": {}}
            macro["pins"][words[1]] = shapes
        elif keyword in ("DIRECTION", "USE") and shapes is not None:
            shapes[keyword.lower()] = words[1]
        elif keyword == "OBS":
            shapes = {"layers": macro["obs"]}
        elif keyword == "LAYER":
            layer = words[1]
            shapes["layers"].setdefault(layer, db.Region())
        elif keyword == "RECT":
            left, bottom, right, top = (dbu(value) for value in words[1:5])
            shapes["layers"][layer].insert(db.Box(left, bottom, right, top))
        elif keyword == "POLYGON":
            values = [dbu(value) for value in words[1:]]
            points = [db.Point(x, y) for x, y in zip(values[::2], values[1::2])]
            shapes["layers"][layer].insert(db.Polygon(points))
    return macro


def draw_probe(path, skip=(), extra=()):
    """Draw a small cell away from 0,0: labelled metal, unlabelled metal and a wide base layer"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    leaf = layout.create_cell("leaf")
    layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
    label = {name: layout.layer(*pair) for name, pair in LABELS.items()}

    # draw the base, which sets the box
    top.shapes(layout.layer(1, 0)).insert(db.Box(500, 1000, 6000, 7000))

    # draw labelled metal, B in a placed subcell
    top.shapes(layer["Metal1"]).insert(db.Box(1000, 2000, 3000, 2500))
    leaf.shapes(layer["Metal1"]).insert(db.Box(0, 0, 500, 2000))
    top.insert(db.CellInstArray(leaf.cell_index(), db.Trans(db.Vector(4000, 1500))))
    top.shapes(layer["Metal2"]).insert(db.Box(1000, 4000, 5000, 4400))
    top.shapes(layer["Metal2"]).insert(db.Polygon([db.Point(x, y) for x, y in VSS_OUTLINE]))

    # draw unlabelled metal
    top.shapes(layer["Metal1"]).insert(db.Box(1000, 3000, 1500, 3500))
    top.shapes(layer["Metal3"]).insert(db.Box(3000, 6200, 5000, 6800))

    # place the labels
    texts = {"A": ("Metal1", 1500, 2200), "B": ("Metal1", 4200, 2000),
             "VDD": ("Metal2", 3000, 4200), "VSS": ("Metal2", 1100, 5100)}
    texts.update(dict(extra))
    for name, (metal, x, y) in texts.items():
        if name not in skip:
            top.shapes(label[metal]).insert(db.Text(name, db.Trans(db.Vector(x, y))))
    layout.write(str(path))
    return layout


def probe_cell():
    return description.validate(PROBE, "probe.yaml", description.KIT)


def test_probe_macro(tmp_path):
    gds = tmp_path / "probe.gds"
    layout = draw_probe(gds)
    lef = tmp_path / "probe.lef"
    write_lef(probe_cell(), gds, lef)
    macro = read_lef(lef)
    print(lef.read_text())

    # check the box
    assert macro["name"] == "probe"
    assert macro["origin"] == (-500, -1000)
    assert macro["size"] == (5500, 6000)

    # check the pins
    assert list(macro["pins"]) == PROBE["ports"]
    assert [pin["use"] for pin in macro["pins"].values()] == ["SIGNAL", "SIGNAL", "POWER", "GROUND"]
    assert {pin["direction"] for pin in macro["pins"].values()} == {"INOUT"}
    expected = {
        "A": ("Metal1", db.Region(db.Box(1000, 2000, 3000, 2500))),
        "B": ("Metal1", db.Region(db.Box(4000, 1500, 4500, 3500))),
        "VDD": ("Metal2", db.Region(db.Box(1000, 4000, 5000, 4400))),
        "VSS": ("Metal2", db.Region(db.Polygon([db.Point(x, y) for x, y in VSS_OUTLINE]))),
    }
    for port, (metal, region) in expected.items():
        layers = macro["pins"][port]["layers"]
        assert list(layers) == [metal], port
        assert (layers[metal] ^ region).is_empty(), port

    # check the obstructions
    assert sorted(macro["obs"]) == ["Metal1", "Metal3"]
    assert (macro["obs"]["Metal1"] ^ db.Region(db.Box(1000, 3000, 1500, 3500))).is_empty()
    assert (macro["obs"]["Metal3"] ^ db.Region(db.Box(3000, 6200, 5000, 6800))).is_empty()

    # check that pins and obstructions cover all metal once, inside the macro
    top = layout.cell("probe")
    outline = db.Box(0, 0, 5500, 6000)
    for metal, pair in LAYERS.items():
        drawn = db.Region(top.begin_shapes_rec(layout.layer(*pair))).merged()
        pieces = [pin["layers"][metal] for pin in macro["pins"].values() if metal in pin["layers"]]
        pieces.append(macro["obs"].get(metal, db.Region()))
        covered = db.Region()
        for piece in pieces:
            assert (covered & piece).is_empty(), metal
            covered += piece
        assert (covered ^ drawn).is_empty(), metal
        moved = covered.moved(*macro["origin"])
        assert (moved - db.Region(outline)).is_empty(), metal


PLACE = """
read_lef {tech}
read_lef {lef}
set db [ord::get_db]
set block [odb::dbBlock_create [odb::dbChip_create $db [$db getTech]] bench]
set inst [odb::dbInst_create $block [$db findMaster probe] u1]
$inst setLocation 0 0
$inst setPlacementStatus PLACED
set box [$inst getBBox]
puts "BOX [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
foreach iterm [$inst getITerms] {{
  set box [$iterm getBBox]
  puts "PIN [[$iterm getMTerm] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
}}
"""


def test_probe_placed_by_openroad(tmp_path):
    openroad = shutil.which("openroad")
    if openroad is None:
        pytest.fail("openroad is not on PATH")
    tech = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    gds = tmp_path / "probe.gds"
    draw_probe(gds)
    found = write_lef(probe_cell(), gds, tmp_path / "probe.lef")

    # place the macro at 0 0 and read back its box and pin boxes
    script = tmp_path / "place.tcl"
    script.write_text(PLACE.format(tech=tech, lef=tmp_path / "probe.lef"))
    run = subprocess.run([openroad, "-no_init", "-exit", str(script)],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    placed = {}
    for line in run.stdout.splitlines():
        words = line.split()
        if words and words[0] in ("BOX", "PIN"):
            placed[words[1] if words[0] == "PIN" else "BOX"] = [int(value) for value in words[-4:]]

    # expect every pin where its GDS metal lies, moved by ORIGIN
    assert placed["BOX"] == [0, 0, 5500, 6000]
    for port, layers in found["pins"].items():
        metal = db.Region()
        for region in layers.values():
            metal += region
        box = metal.bbox().moved(-500, -1000)
        assert placed[port] == [box.left, box.bottom, box.right, box.top], port


@pytest.mark.parametrize("skip, extra, port", [
    (("VSS",), (), "VSS"),
    ((), (("Q", ("Metal1", 2000, 2200)),), "Q"),
    ((), (("A", ("Metal1", 5800, 1200)),), "A"),
    ((), (("VDD", ("Metal1", 4200, 3000)),), "B"),
], ids=["missing label", "label not a port", "label on no metal", "two ports on one metal"])
def test_probe_faults(tmp_path, skip, extra, port):
    gds = tmp_path / "probe.gds"
    draw_probe(gds, skip=skip, extra=extra)
    with pytest.raises(LefError) as caught:
        write_lef(probe_cell(), gds, tmp_path / "probe.lef")
    print(caught.value)
    assert caught.value.cell == "probe"
    assert caught.value.key == port
    assert str(caught.value).startswith(f"probe: {port}: ")


@pytest.mark.parametrize("case", CASES, ids=[case.stem for case in CASES])
def test_built_cell(built, case):
    cell = description.load(case, description.KIT)
    gds = built / f"{cell.name}.gds"
    lef = built.parent / "lef" / f"{cell.name}.lef"
    assert gds.is_file(), f"{case.name} did not build"
    assert lef.is_file(), f"{case.name} did not build"

    # compare the macro with the GDS box
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell.name)
    assert top is not None, f"{gds} holds no cell {cell.name}"
    box = top.bbox()
    macro = read_lef(lef)
    assert macro["name"] == cell.name
    assert macro["origin"] == (-box.left, -box.bottom)
    assert macro["size"] == (box.width(), box.height())
    assert list(macro["pins"]) == cell.ports


@pytest.fixture(scope="session")
def cap_macro(built):
    """Read the cap test cell's LEF once"""
    return read_lef(built.parent / "lef" / "cap_array.lef")


def test_cap_pins_on_top_metals(cap_macro):
    layers = {port: sorted(pin["layers"]) for port, pin in cap_macro["pins"].items()}
    print("pin layers:", layers, "obstructions:", sorted(cap_macro["obs"]))
    assert layers == {"A": ["TopMetal1"], "B": ["TopMetal1"], "C": ["TopMetal1"],
                      "BOT": ["Metal4"], "VSS": ["Metal1"]}

    # the straps and the unit plates are obstructions
    assert {"TopMetal1", "TopMetal2"} <= set(cap_macro["obs"])

    # every top bus is one TopMetal1 box, 2 um high
    for port in ("A", "B", "C"):
        bus = cap_macro["pins"][port]["layers"]["TopMetal1"]
        assert bus.count() == 1 and bus.is_box() and bus.bbox().height() == 2000, port
