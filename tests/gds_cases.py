"""Small GDS cases for the checks' tests"""

from pathlib import Path

import klayout.db as db

CASES = Path(__file__).resolve().parent / "cases" / "checks"


def save(layout, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def write_case(name, shapes):
    """Write (layer, box in um) pairs into one top cell under tests/cases/checks"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for spec, box in shapes:
        top.shapes(layout.layer(*spec)).insert(db.DBox(*box))
    return save(layout, CASES / f"{name}.gds")


def findings_of(check, path, **options):
    findings = check(path, **options)
    print(path.name, findings or "pass")
    return findings


def cut(layout, top, spec, box):
    """Remove one layer's shapes within a box from a flat top cell"""
    shapes = top.shapes(layout.layer(*spec))
    kept = db.Region(shapes) - db.Region(box)
    shapes.clear()
    shapes.insert(kept)
