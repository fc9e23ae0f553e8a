"""Tie net check"""

import klayout.db as db

from . import CheckError, layers, region
from .extract import LABELS
from .geometry import box_text, p_wells, polygons
from .matching import Report, read, sort_devices


def inner_point(polygon):
    """A point inside a merged polygon and clear of its holes: the middle of its largest trapezoid"""
    pieces = polygon.decompose_trapezoids()
    return max((piece.bbox() for piece in pieces), key=lambda box: box.area()).center()


def labels_by_net(extraction):
    """Every label text, gathered by the net of the metal under it"""
    layout, top = extraction.layout, extraction.top
    found = {}
    for metal, label in LABELS.items():
        index = layout.find_layer(*label)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            net = extraction.net_at(f"{metal[0]}/{metal[1]}", shape.text_trans.disp.to_p())
            if net is not None:
                found.setdefault(net.cluster_id, set()).add(shape.text_string)
    return found


class Judge:
    """Hold each tie region's net to the one the description gives it"""

    def __init__(self, extraction, labels, findings):
        self.extraction, self.labels, self.findings = extraction, labels, findings
        self.dbu = extraction.layout.dbu

    def __call__(self, name, layer, polygon, expected):
        place = f"{name} {box_text(polygon.bbox(), self.dbu)}"
        if len(expected) > 1:
            self.findings.append(f"{place}: holds units described on {' and '.join(sorted(expected))}")
            return
        want = next(iter(expected))
        point = inner_point(polygon)
        net = self.extraction.net_at(layer, point)
        if net is None:
            raise CheckError(f"{place}: no {layer} shape at {point}, where its net was to be read")
        found = self.labels.get(net.cluster_id, set())
        if not found:
            self.findings.append(f"{place}: its net carries no label, described {want}")
        elif found != {want}:
            self.findings.append(f"{place}: on the net labelled {' and '.join(sorted(found))}, described {want}")


def check(gds_path, description=None):
    cell, extraction = read(gds_path, description)
    report = Report()
    units, _, _ = sort_devices(cell, extraction, report)
    findings = report.findings
    layout, top = extraction.layout, extraction.top
    judge = Judge(extraction, labels_by_net(extraction), findings)

    # the described body of every unit, with its group
    bodies = []
    for name, devices in units.items():
        group, member = cell.member(name)
        bodies += [(device, group, cell.bulk(group, member)) for device in devices]

    def held(polygon, kind=None):
        return [(device, group, body) for device, group, body in bodies
                if kind in (None, device.device) and polygon.inside(centre(device))]

    activ = region(layout, top, layers.ACTIV)
    psd = region(layout, top, layers.PSD)
    nwell = region(layout, top, layers.NWELL)
    nbulay = region(layout, top, layers.NBULAY)

    # every p+ tap in the substrate on the ring's net
    ring_net = cell.ring["net"]
    substrate_taps = ((activ & psd) - nwell) - nbulay
    if substrate_taps.is_empty():
        findings.append(f"no p+ tap in the substrate, so no ring carries the ring's net {ring_net}")
    for polygon in substrate_taps.each_merged():
        judge("p+ tap in the substrate", "substrate_tap", polygon, {ring_net})

    # every isolated p-well on the body of its units
    for well in p_wells(nbulay, nwell):
        polygon = next(well.each_merged())
        inside = held(polygon)
        if not inside:
            findings.append(f"isolated p-well {box_text(polygon.bbox(), layout.dbu)}: holds no described unit, "
                            "so no net is described for it")
            continue
        judge("isolated p-well", "pwell", polygon, {body for _, _, body in inside})

    # every n-well on the body of its PMOS units, or as a wall on its p-well's n-well net
    for polygon in nwell.each_merged():
        inside = held(polygon, "sg13_hv_pmos")
        if inside:
            judge("n-well", "nwell", polygon, {body for _, _, body in inside})
            continue
        walled = held(db.Polygon(polygon.bbox()), "sg13_hv_nmos") if polygon.holes() else []
        walls = {group.isolated["nwell"] for _, group, _ in walled if group.isolated}
        if not walls:
            findings.append(f"n-well {box_text(polygon.bbox(), layout.dbu)}: holds no described PMOS unit and "
                            "walls no isolated group's p-well, so no net is described for it")
            continue
        judge("n-well wall", "nwell", polygon, walls)
    return findings


def centre(device):
    x, y = device.centre
    return db.Point(round(x), round(y))
