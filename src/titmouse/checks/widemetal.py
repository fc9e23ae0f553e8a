"""Wide metal space check"""

import klayout.db as db

from . import layers, read_gds, region
from .geometry import counted, length_text, point_text, to_dbu

# layer, width and run above which the space applies, space in um
RULES = [
    ("Metal1", layers.METAL1, 0.3, 1.0, 0.22),
    ("Metal1", layers.METAL1, 10.0, 10.0, 0.6),
    ("Metal2", layers.METAL2, 0.39, 1.0, 0.24),
    ("Metal2", layers.METAL2, 10.0, 10.0, 0.6),
    ("Metal3", layers.METAL3, 0.39, 1.0, 0.24),
    ("Metal3", layers.METAL3, 10.0, 10.0, 0.6),
    ("Metal4", layers.METAL4, 0.39, 1.0, 0.24),
    ("Metal4", layers.METAL4, 10.0, 10.0, 0.6),
    ("Metal5", layers.METAL5, 0.39, 1.0, 0.24),
    ("Metal5", layers.METAL5, 10.0, 10.0, 0.6),
    ("TopMetal2", layers.TOPMETAL2, 5.0, 50.0, 5.0),
]


def wide_part(metal, width):
    """The parts of a layer wider than a width, by opening with half of it"""
    half = width // 2
    return metal.sized(-half).sized(half) & metal


def narrow_spaces(metal, width, run, space):
    """Edge pairs closer than the space from a wide part's sides to any edge of the layer"""
    sides = wide_part(metal, width).edges() & metal.edges()
    if sides.is_empty():
        return []
    pairs = sides.separation_check(metal.edges(), space, False, db.Metrics.Projection, None, run + 1, None)

    # drop the mirror of a pair found from both of its sides
    found = {}
    for pair in pairs.each():
        ends = sorted(tuple(sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y))))
                      for edge in (pair.first, pair.second))
        found[tuple(ends)] = pair
    return list(found.values())


def check(gds_path, description=None):
    layout, top = read_gds(gds_path)
    dbu = layout.dbu
    findings = []
    for name, spec, width, run, space in RULES:
        metal = region(layout, top, spec)
        if metal.is_empty():
            continue
        pairs = narrow_spaces(metal, to_dbu(width, dbu), to_dbu(run, dbu), to_dbu(space, dbu))
        if not pairs:
            continue

        # report the smallest space of the rule
        closest = min(pairs, key=lambda pair: (pair.distance(), pair.bbox().center().x, pair.bbox().center().y))
        findings.append(f"{name}: space {length_text(closest.distance(), dbu)} um at "
                        f"{point_text(closest.bbox().center(), dbu)} beside a line wider than {width:g} um "
                        f"over a run above {run:g} um, below {space:g} um ({counted(len(pairs), 'place')})")
    return findings
