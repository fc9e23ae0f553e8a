"""Own layout checks"""

from pathlib import Path

import klayout.db as db


class CheckError(Exception):
    """An input that a check cannot read, which fails the check"""


def read_gds(path):
    """Load a GDS with exactly one top cell"""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path} cannot be read ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, spec):
    """Merged shapes of one layer over the whole hierarchy"""
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result
