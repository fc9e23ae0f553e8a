"""Tie net check"""

import klayout.db as db

from . import CheckError, layers, region
from .extract import LABELS, connect_stack
from .geometry import box_text, p_wells, point_text
from .matching import Report, read, sort_devices

METAL_NAMES = {layers.METAL1: "Metal1", layers.METAL2: "Metal2", layers.METAL3: "Metal3", layers.METAL4: "Metal4",
               layers.METAL5: "Metal5", layers.TOPMETAL1: "TopMetal1", layers.TOPMETAL2: "TopMetal2"}


def inner_point(polygon):
    """A point inside a merged polygon and clear of its holes: the middle of its largest trapezoid"""
    pieces = polygon.decompose_trapezoids()
    return max((piece.bbox() for piece in pieces), key=lambda box: box.area()).center()


class MetalNets:
    """Nets of the taps through contacts and metal alone

    Neither the substrate nor a well joins two taps here, so a ring that reaches its net only
    through the silicon shows up as a net of its own.
    """

    def __init__(self, layout, top):
        self.layout, self.top = layout, top
        self.lvs = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        lvs = self.lvs
        try:
            activ, psd, nwell = (lvs.make_polygon_layer(layout.layer(*spec), f"{spec[0]}/{spec[1]}")
                                 for spec in (layers.ACTIV, layers.PSD, layers.NWELL))
            self.metals = connect_stack(lvs, layout)
            self.taps = {"p+": (activ & psd) - nwell, "n+": (activ & nwell) - psd}
            for kind, taps in self.taps.items():
                lvs.register(taps, f"{kind} tap")
                lvs.connect(taps)
                lvs.connect(taps, self.metals[layers.CONT])
            lvs.extract_netlist()
        except RuntimeError as error:
            raise CheckError(f"extraction failed ({str(error).splitlines()[0]})") from None

    def tap_net(self, kind, polygon):
        point = inner_point(polygon)
        net = self.lvs.probe_net(self.taps[kind], point)
        if net is None:
            raise CheckError(f"no {kind} tap at {point}, where its net was to be read")
        return net.cluster_id

    def labels(self):
        """Every label text as (text, point, its metal layer, net id or None where no metal of that layer lies under it)"""
        found = []
        for metal, label in LABELS.items():
            index = self.layout.find_layer(*label)
            if index is None:
                continue
            for shape in self.top.shapes(index).each():
                if shape.is_text():
                    point = shape.text_trans.disp.to_p()
                    net = self.lvs.probe_net(self.metals[metal], point)
                    found.append((shape.text_string, point, metal, None if net is None else net.cluster_id))
        return found


def check(gds_path, description=None):
    cell, extraction = read(gds_path, description)
    report = Report()
    units, _, _ = sort_devices(cell, extraction, report)
    findings = report.findings
    layout, top = extraction.layout, extraction.top
    dbu = layout.dbu
    nets = MetalNets(layout, top)
    labels = nets.labels()

    # read every label onto the net of the metal under it
    names = {}
    for text, point, metal, net in labels:
        if net is None:
            findings.append(f"label {text} at {point_text(point, dbu)} lies on no {METAL_NAMES[metal]}")
        else:
            names.setdefault(net, set()).add(text)

    # the described body of every unit, with its group
    bodies = []
    for name, devices in units.items():
        group, member = cell.member(name)
        bodies += [(device, group, cell.bulk(group, member)) for device in devices]

    def held(polygon, kind):
        return [(group, body) for device, group, body in bodies
                if device.device == kind and polygon.inside(centre(device))]

    nwell = region(layout, top, layers.NWELL)
    nbulay = region(layout, top, layers.NBULAY)
    p_taps, n_taps = nets.taps["p+"], nets.taps["n+"]
    places = []          # (where, tap kind, taps, described nets)

    # every p+ tap in the substrate is on the ring's net
    ring_net = cell.ring["net"]
    substrate_taps = p_taps - nbulay
    if substrate_taps.is_empty():
        findings.append(f"no p+ tap in the substrate, so no ring carries the ring's net {ring_net}")
    places.append(("in the substrate", "p+", substrate_taps, {ring_net}))

    # every isolated p-well is on the body of its units
    for well in p_wells(nbulay, nwell):
        polygon = next(well.each_merged())
        name = f"isolated p-well {box_text(polygon.bbox(), dbu)}"
        inside = held(polygon, "sg13_hv_nmos")
        if not inside:
            findings.append(f"{name}: holds no described unit, so no net is described for it")
            continue
        places.append((f"in the {name}", "p+", p_taps & well, {body for _, body in inside}))

    # every n-well is on the body of its PMOS units, or as a wall on its p-well's n-well net
    for polygon in nwell.each_merged():
        well = db.Region(polygon)
        inside = held(polygon, "sg13_hv_pmos")
        walled = held(db.Polygon(polygon.bbox()), "sg13_hv_nmos") if polygon.holes() else []
        walls = {group.isolated["nwell"] for group, _ in walled if group.isolated}
        if inside:
            places.append((f"in the n-well {box_text(polygon.bbox(), dbu)}", "n+", n_taps & well,
                           {body for _, body in inside}))
        elif walls:
            places.append((f"on the n-well wall {box_text(polygon.bbox(), dbu)}", "n+", n_taps & well, walls))
        else:
            findings.append(f"n-well {box_text(polygon.bbox(), dbu)}: holds no described PMOS unit and walls no "
                            "isolated group's units, so no net is described for it")

    # hold every tap to its described net, and every tie net's label to a tap of that net
    tie_nets = {}
    for where, kind, taps, described in places:
        if len(described) > 1:
            findings.append(f"{kind} taps {where}: its units are described on {' and '.join(sorted(described))}")
            continue
        want = next(iter(described))
        if taps.is_empty() and where != "in the substrate":
            findings.append(f"no {kind} tap {where}, so its net {want} cannot be read")
        for polygon in taps.each_merged():
            net = nets.tap_net(kind, polygon)
            tie_nets.setdefault(want, set()).add(net)
            found = names.get(net, set())
            tap = f"{kind} tap {box_text(polygon.bbox(), dbu)} {where}"
            if not found:
                findings.append(f"{tap}: its net carries no label, described {want}")
            elif found != {want}:
                findings.append(f"{tap}: on the net labelled {' and '.join(sorted(found))}, described {want}")
    for text, point, _, net in labels:
        if net is not None and text in tie_nets and net not in tie_nets[text]:
            findings.append(f"label {text} at {point_text(point, dbu)} is on a net of no tap described on {text}")
    return findings


def centre(device):
    x, y = device.centre
    return db.Point(round(x), round(y))
