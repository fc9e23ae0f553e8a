"""Guard ring check"""

import klayout.db as db

from . import layers, read_gds, region
from .geometry import box_text, counted, largest, p_wells, point_text, polygons, to_dbu

# The generator's contacts sit 0.18 um apart along a side, and at a corner the last contact of
# one side and the first of the next are at most 0.37 um apart by box distance (0.36 um in the
# cells built now). Contacts grown by 0.22 um close gaps up to 0.44 um, so both pass with
# 0.07 um to spare, while one missing contact leaves 0.52 um, open by 0.08 um.
CONTACT_REACH = 0.22

# A side's first contact is at most 0.27 um (box distance) from the ring's outer corner, 0.26 um
# in the cells built now. Without it the nearest contact is at least 0.44 um away, a gap that
# the grown contacts above still bridge diagonally, so every outer corner needs a contact
# within 0.35 um of its own.
CORNER_REACH = 0.35

# width of the nBuLay outline that the n-well wall must cover
OUTLINE = 0.005


class Ring:
    """One closed tap ring: a merged Activ polygon with a hole"""

    def __init__(self, polygon, kind, dbu):
        self.polygon, self.kind = polygon, kind
        self.area = db.Region(polygon)
        self.holes = self.area.holes()
        self.role = f"{kind} ring"
        self.dbu = dbu

    def name(self):
        return f"{self.role} {box_text(self.polygon.bbox(), self.dbu)}"

    def encloses(self, shapes):
        return shapes.not_inside(self.holes).is_empty()


def closed_rings(taps, kind, dbu):
    return [Ring(polygon, kind, dbu) for polygon in taps.each_merged() if polygon.holes() > 0]


def p_region(shape, wells, nbulay):
    """Index of the isolated p-well a shape lies in, -1 for the substrate, None if neither"""
    if (shape & nbulay).is_empty():
        return -1
    for index, well in enumerate(wells):
        if (shape - well).is_empty():
            return index
    return None


def place_name(index, wells, dbu):
    if index == -1:
        return "the substrate"
    if index is None:
        return "no single p-region"
    return f"the p-well {box_text(wells[index].bbox(), dbu)}"


def lowest(shapes):
    """Centre of the lowest, then leftmost, shape"""
    return min((polygon.bbox() for polygon in shapes.each()),
               key=lambda box: (box.bottom, box.left)).center()


def open_around(taps, point, dbu):
    """Name the smallest tap Activ without a hole whose box holds a point"""
    boxes = [polygon.bbox() for polygon in taps.each_merged()
             if polygon.holes() == 0 and polygon.bbox().contains(point)]
    if not boxes:
        return ""
    box = min(boxes, key=lambda item: item.area())
    return f"; the Activ {box_text(box, dbu)} around it is open"


def convex_corners(polygon):
    points = list(polygon.each_point_hull())
    corners = []
    for index, point in enumerate(points):
        before, after = points[index - 1], points[(index + 1) % len(points)]
        turn = (point.x - before.x) * (after.y - point.y) - (point.y - before.y) * (after.x - point.x)
        if turn < 0:
            corners.append(point)
    return corners


def contact_findings(ring, cont, dbu):
    """Gaps in a ring's contacts, by the two rules above"""
    contacts = cont & ring.area
    if contacts.is_empty():
        return [f"{ring.name()}: no contacts"]
    findings = []

    # grow the contacts within the ring and look for a hole left open
    reach = contacts.sized(to_dbu(CONTACT_REACH, dbu)) & ring.area
    if not (ring.holes - reach.holes()).is_empty():
        outside = ring.area.hulls().sized(1) - ring.area.hulls()
        gaps = [gap for gap in polygons(ring.area - reach)
                if not gap.sized(1).interacting(outside).is_empty()
                and not gap.sized(1).interacting(ring.holes).is_empty()]
        for gap in gaps or [ring.area - reach]:
            findings.append(f"{ring.name()}: contacts leave a gap at {box_text(gap.bbox(), dbu)}")

    # look for a contact near every outer corner
    corner_reach = to_dbu(CORNER_REACH, dbu)
    for corner in convex_corners(ring.polygon):
        window = db.Region(db.Box(corner, corner).enlarged(corner_reach, corner_reach))
        if contacts.interacting(window).is_empty():
            findings.append(f"{ring.name()}: no contact within {CORNER_REACH} um of its corner "
                            f"at {point_text(corner, dbu)}")
    return findings


def strap_findings(ring, metal1, dbu):
    bare = ring.area - metal1
    if bare.is_empty():
        return []
    return [f"{ring.name()}: Activ without Metal1 at {box_text(largest(bare).bbox(), dbu)}"]


def check(gds_path, description=None):
    layout, top = read_gds(gds_path)
    dbu = layout.dbu
    activ = region(layout, top, layers.ACTIV)
    gatpoly = region(layout, top, layers.GATPOLY)
    cont = region(layout, top, layers.CONT)
    metal1 = region(layout, top, layers.METAL1)
    psd = region(layout, top, layers.PSD)
    nwell = region(layout, top, layers.NWELL)
    nbulay = region(layout, top, layers.NBULAY)
    mim = region(layout, top, layers.MIM)

    # find the devices
    gates = gatpoly & activ
    devices = gates + mim
    if devices.is_empty():
        return ["no device (GatPoly over Activ, or MIM) found, so no guard ring can be checked"]

    # find the closed tap rings and the isolated p-wells
    p_taps = (activ & psd) - nwell
    n_taps = (activ & nwell) - psd
    p_rings = closed_rings(p_taps, "p+", dbu)
    n_rings = closed_rings(n_taps, "n+", dbu)
    wells = p_wells(nbulay, nwell)
    homes = [p_region(ring.area, wells, nbulay) for ring in p_rings]
    findings = []

    # require a substrate ring around every device
    substrate_rings = [ring for ring in p_rings if (ring.area & nbulay).is_empty()]
    substrate_taps = p_taps - nbulay
    enclosing = [ring for ring in substrate_rings if ring.encloses(devices)]
    around = [polygon.bbox() for polygon in substrate_taps.each_merged()
              if polygon.holes() == 0 and devices.bbox().inside(polygon.bbox())]
    if enclosing:
        min(enclosing, key=lambda ring: ring.polygon.area()).role = "substrate ring"
    elif around:
        box = max(around, key=lambda item: item.area())
        findings.append(f"substrate ring {box_text(box, dbu)}: not closed, its p+ tie Activ has no hole")
    elif substrate_rings:
        outer = max(substrate_rings, key=lambda ring: ring.area.hulls().area())
        outer.role = "substrate ring"
        outside = devices.not_inside(outer.holes)
        findings.append(f"{outer.name()}: {counted(outside.count(), 'device')} outside it, "
                        f"first at {point_text(lowest(outside), dbu)}")
    elif substrate_taps.is_empty():
        findings.append("substrate ring: no p+ tie Activ in the substrate")
    else:
        findings.append(f"substrate ring: none closed; the largest p+ tie Activ "
                        f"{box_text(largest(substrate_taps).bbox(), dbu)} has no hole")

    # require a p+ ring of its own p-region around each NMOS gate
    bare = {}
    for gate in polygons(gates.not_interacting(nwell)):
        home = p_region(gate, wells, nbulay)
        if not any(ring_home == home and ring.encloses(gate) for ring, ring_home in zip(p_rings, homes)):
            bare.setdefault(home, db.Region()).insert(gate)
    for home, lonely in bare.items():
        point = lowest(lonely)
        findings.append(f"p+ ring: {counted(lonely.count(), 'NMOS gate')} in {place_name(home, wells, dbu)} "
                        f"without a closed p+ ring of that p-region, first at {point_text(point, dbu)}"
                        + open_around(p_taps, point, dbu))

    # require an n+ ring in the same NWell around each PMOS gate
    bare = {}
    for gate in polygons(gates.interacting(nwell)):
        well = polygons(nwell.interacting(gate))[0]
        if not any(ring.encloses(gate) and (ring.area - well).is_empty() for ring in n_rings):
            bare.setdefault(well.bbox(), db.Region()).insert(gate)
    for box, lonely in bare.items():
        point = lowest(lonely)
        findings.append(f"n+ ring: {counted(lonely.count(), 'PMOS gate')} in the NWell {box_text(box, dbu)} "
                        f"without a closed n+ ring in that NWell, first at {point_text(point, dbu)}"
                        + open_around(n_taps, point, dbu))

    # require a closed n-well wall over the outline of each nBuLay
    outline_width = to_dbu(OUTLINE, dbu)
    for buried in polygons(nbulay):
        name = f"isolated p-well {box_text(buried.bbox(), dbu)}"
        outline = buried - buried.sized(-outline_width)
        uncovered = outline - nwell
        if nwell.interacting(buried).is_empty():
            findings.append(f"{name}: no n-well wall over its nBuLay")
            continue
        if not uncovered.is_empty():
            gaps = ", ".join(box_text(gap.bbox(), dbu) for gap in polygons(uncovered)[:3])
            findings.append(f"{name}: n-well wall leaves the nBuLay outline open at {gaps}")
            continue
        wall = nwell.interacting(outline)
        inside = buried - nwell
        if inside.is_empty():
            continue
        wall_name = f"n-well wall {box_text(wall.bbox(), dbu)}"
        if not (inside - wall.holes()).is_empty():
            findings.append(f"{name}: {wall_name} is not closed around the p-well")
            continue
        taps = [ring for ring in n_rings if (ring.area - wall).is_empty() and ring.encloses(inside)]
        if not taps:
            findings.append(f"{name}: {wall_name} has no closed n+ tap ring around the p-well")

    # check contacts and Metal1 on every closed ring
    for ring in p_rings + n_rings:
        findings += contact_findings(ring, cont, dbu)
        findings += strap_findings(ring, metal1, dbu)
    return findings
