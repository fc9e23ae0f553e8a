"""Latch-up tie distance check"""

import math

from . import layers, read_gds, region
from .geometry import box_text, counted, distance, grow, length_text, p_wells, point_text, to_dbu

# The kit's LU.b only flags an N+ polygon that touches no grown tie at all. This check
# grows the ties with round corners and wants every part of the N+ inside.
LIMIT = 20.0


def beyond(nplus, ties, radius):
    return nplus - grow(ties, radius)


def worst(nplus, ties, limit):
    """Farthest N+ point from the ties and its distance, or None within the limit"""
    rest = beyond(nplus, ties, limit)
    if rest.is_empty():
        return None
    reach = nplus.bbox() + ties.bbox()
    low, high = limit, int(math.hypot(reach.width(), reach.height())) + 2

    # halve the radius range down to one database unit
    while high - low > 1:
        middle = (low + high) // 2
        left = beyond(nplus, ties, middle)
        if left.is_empty():
            high = middle
        else:
            low, rest = middle, left

    # measure the last points left outside exactly
    far = max((point for polygon in rest.each() for point in polygon.each_point_hull()),
              key=lambda point: distance(point, ties))
    return far, distance(far, ties)


def check(gds_path, description=None):
    layout, top = read_gds(gds_path)
    dbu = layout.dbu
    activ = region(layout, top, layers.ACTIV)
    psd = region(layout, top, layers.PSD)
    nwell = region(layout, top, layers.NWELL)
    nbulay = region(layout, top, layers.NBULAY)
    cont = region(layout, top, layers.CONT)

    # take N+ outside wells and contacted p+ ties
    nplus = activ - psd - nwell
    ties = ((activ & psd) - nwell).overlapping(cont)

    # pair them by p-region
    places = [("the substrate", nplus - nbulay, ties - nbulay)]
    for well in p_wells(nbulay, nwell):
        places.append((f"the p-well {box_text(well.bbox(), dbu)}", nplus & well, ties & well))

    limit = to_dbu(LIMIT, dbu)
    findings = []
    for name, area, near in places:
        if area.is_empty():
            continue
        if near.is_empty():
            findings.append(f"N+ at {box_text(area.bbox(), dbu)} in {name}: no tie in that p-region")
            continue
        result = worst(area, near, limit)

        # ignore a residue of the polygon circle that lies within the limit
        if result is None or result[1] <= limit + 0.5:
            continue
        far, length = result
        count = area.interacting(beyond(area, near, limit)).count()
        findings.append(f"N+ at {point_text(far, dbu)} in {name} lies {length_text(length, dbu)} um "
                        f"from the nearest tie, above {LIMIT:g} um ({counted(count, 'N+ area')} beyond)")
    return findings
