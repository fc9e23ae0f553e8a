"""Matched device groups"""

import klayout.db as db

from ..description import format_um
from . import layers
from .canvas import LayoutError
from .rings import tap_ring, tap_strip, well_wall

PCELLS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
PCELL_LIBRARY = "SG13_dev"


def sequence(group):
    """Member name of every unit from left to right, None for a dummy"""
    names = [member.name for member in group.members]
    counts = {member.name: member.units for member in group.members}
    if group.pattern == "row":
        order = [name for name in names for _ in range(counts[name])]
    elif group.pattern == "interdigitated":
        order = [name for _ in range(counts[names[0]]) for name in names]
    else:
        half, left = [], {name: counts[name] // 2 for name in names}
        while any(left.values()):
            for name in names:
                if left[name]:
                    half.append(name)
                    left[name] -= 1
        middle = [name for name in names if counts[name] % 2]
        order = half + middle + half[::-1]
    ends = [None] * group.dummies
    return ends + order + ends


def shape_box(cell, layout, spec):
    return cell.bbox_per_layer(layout.layer(*spec))


def unit_cell(layout, group):
    """One-finger PCell of the group's unit size"""
    params = {"w": format_um(group.w_nm), "l": format_um(group.l_nm), "ng": "1"}
    cell = layout.create_cell(PCELLS[group.device], PCELL_LIBRARY, params)
    if cell is None:
        raise LayoutError(f"PCell {PCELLS[group.device]} of {PCELL_LIBRARY} not found; "
                          "is KLAYOUT_PATH set to the kit's klayout folder?")
    return cell


def unique(nets):
    seen = []
    for net in nets:
        if net not in seen:
            seen.append(net)
    return seen


def via(canvas, x, y):
    half_pad, half_via = layers.VIA1_PAD // 2, layers.VIA1_SIZE // 2
    canvas.rect(layers.METAL1, x - half_pad, y - half_pad, x + half_pad, y + half_pad)
    canvas.rect(layers.VIA1, x - half_via, y - half_via, x + half_via, y + half_via)


class GroupBlock:
    """A group drawn at the origin: units, straps, tracks and its own rings"""

    def __init__(self, canvas, group, ring_net, link_sides=True):
        self.canvas, self.group = canvas, group
        self.link_sides = link_sides    # False where the caller joins a net's two tracks itself
        self.bulk = group.bulk or ring_net
        self.ring_net = ring_net
        self.labels = {}          # net -> (layer, x, y) on that net's metal
        self.ring_joins = []      # (y, right end, layer) of a track to run on to the substrate ring
        self.draw()

    def draw(self):
        canvas, group = self.canvas, self.group
        if not group.is_mos:
            raise LayoutError(f"group {group.name}: cap_cmim arrays are not built yet")
        layout = canvas.layout
        unit = unit_cell(layout, group)
        activ = shape_box(unit, layout, layers.ACTIV)
        poly = shape_box(unit, layout, layers.GATPOLY)
        gateox = shape_box(unit, layout, layers.THICKGATEOX)
        width, height = activ.width(), group.w_nm
        pitch = width + layers.UNIT_GAP
        members = {member.name: member for member in group.members}
        units = sequence(group)

        # place units, one orientation, with room for a tap strip after every run of taps units
        terminals, strips = [], []
        strip_room = layers.RING_WIDTH + layers.UNIT_GAP
        for index, name in enumerate(units):
            x = index * pitch + (index // group.taps * strip_room if group.taps else 0)
            if group.taps and index and index % group.taps == 0:
                strips.append(x - strip_room)
            canvas.place(unit, x, 0)
            nets = members[name].nets if name else {"s": self.bulk, "d": self.bulk, "g": self.bulk}
            terminals.append((x, nets))
        span = terminals[-1][0] + width

        # tracks: drains and sources above, gates below
        top_nets = unique(n for _, nets in terminals for n in (nets["s"], nets["d"]) if n != self.bulk)
        gate_nets = unique(nets["g"] for _, nets in terminals if nets["g"] != self.bulk)
        top_base = height + layers.TRACK_PITCH
        gate_top = -layers.GATE_CONTACT_DROP - layers.TRACK_PITCH
        top_y = {net: top_base + k * layers.TRACK_PITCH + layers.TRACK_WIDTH // 2
                 for k, net in enumerate(top_nets)}
        gate_y = {net: gate_top - k * layers.TRACK_PITCH - layers.TRACK_WIDTH // 2
                  for k, net in enumerate(gate_nets)}
        both = [net for net in top_nets if net in gate_y] if self.link_sides else []
        links_x = {net: -800 - k * layers.TRACK_PITCH for k, net in enumerate(both)}

        routed = db.Box(0, 0, span, height)
        for net, y in list(top_y.items()) + list(gate_y.items()):
            left = links_x.get(net, 0) - layers.VIA1_PAD // 2 - 100 if net in links_x else -100
            track = db.Box(left, y - layers.TRACK_WIDTH // 2, span + 100, y + layers.TRACK_WIDTH // 2)
            canvas.box(layers.METAL2, track)
            routed += track
            self.labels.setdefault(net, (layers.METAL2_LABEL, span // 2, y))
            if net == self.ring_net:
                self.ring_joins.append((y, track.right, layers.METAL2))

        # join a net that has a track on both sides
        for net, x in links_x.items():
            half = layers.VIA1_PAD // 2
            canvas.rect(layers.METAL1, x - half, gate_y[net], x + half, top_y[net])
            via(canvas, x, gate_y[net])
            via(canvas, x, top_y[net])

        # gate box and rings around the routing
        tgo = db.Box(gateox.left, gateox.bottom, span - width + gateox.right, gateox.top)
        tgo += db.Box(tgo.left, -layers.GATE_CONTACT_DROP - 270, tgo.right, tgo.top)
        canvas.box(layers.THICKGATEOX, tgo)
        if group.device == "sg13_hv_pmos":
            implant = db.Region(db.Box(-180, -layers.GATE_CONTACT_DROP - 100, span + 180, height + 400))
            for left in strips:
                implant -= db.Region(db.Box(left - layers.STRIP_TO_PSD, implant.bbox().bottom,
                                            left + layers.RING_WIDTH + layers.STRIP_TO_PSD, implant.bbox().top))
            for piece in implant.each():
                canvas.box(layers.PSD, piece.bbox())
        inner = tgo.enlarged(layers.RING_TO_GATEOX, layers.RING_TO_GATEOX)
        inner += routed.enlarged(layers.RING_TO_METAL, layers.RING_TO_METAL)
        self.tie = tap_ring(canvas, inner, p_plus=group.device != "sg13_hv_pmos")

        # tap strips across the row, joined to the ring at both ends
        for left in strips:
            tap_strip(canvas, db.Box(left, inner.bottom, left + layers.RING_WIDTH, inner.top),
                      p_plus=group.device != "sg13_hv_pmos")
        tie_ring_top = self.tie.top - layers.RING_WIDTH // 2
        self.labels[self.bulk] = (layers.METAL1_LABEL, self.tie.center().x, tie_ring_top)

        # source, drain and gate straps
        for x, nets in terminals:
            for net, strip in ((nets["s"], x + 70), (nets["d"], x + width - 230)):
                centre = strip + 80
                if net == self.bulk:
                    canvas.rect(layers.METAL1, strip, height, strip + 160, inner.top + 10)
                else:
                    canvas.rect(layers.METAL1, strip, height, strip + 160, top_y[net])
                    via(canvas, centre, top_y[net])
            self.gate(x + poly.left, x + poly.right, nets["g"], gate_y, inner)

        # wells
        self.outer = self.tie
        if group.device == "sg13_hv_pmos":
            self.outer = self.tie.enlarged(layers.NWELL_OVER_TAP, layers.NWELL_OVER_TAP)
            canvas.box(layers.NWELL, self.outer)
        elif group.isolated:
            wall = well_wall(canvas, self.tie.enlarged(layers.WALL_TO_TIE, layers.WALL_TO_TIE))
            middle = wall.top - layers.WALL_WIDTH // 2
            self.labels[group.isolated["nwell"]] = (layers.METAL1_LABEL, wall.center().x, middle)
            self.outer = wall

            # run a track on the wall's net over the p-well tie to the wall's n+ ring
            tap_x = wall.right - layers.WALL_WIDTH // 2
            half = layers.TRACK_WIDTH // 2
            for net, y in list(top_y.items()) + list(gate_y.items()):
                if net == group.isolated["nwell"]:
                    canvas.rect(layers.METAL2, span, y - half, tap_x + layers.VIA1_PAD // 2, y + half)
                    via(canvas, tap_x, y)

    def gate(self, left, right, net, gate_y, inner):
        """Poly extension, contact and Metal1 strap below one gate"""
        canvas = self.canvas
        drop = layers.GATE_CONTACT_DROP
        canvas.rect(layers.GATPOLY, left, -drop, right, 0)
        centre = (left + right) // 2 // 5 * 5
        size = layers.CONT_SIZE
        contact_bottom = -drop + layers.CONT_IN_POLY
        canvas.rect(layers.CONT, centre - size // 2, contact_bottom, centre + size // 2, contact_bottom + size)
        half = layers.VIA1_PAD // 2
        strap_top = contact_bottom + size + 50
        if net == self.bulk:
            canvas.rect(layers.METAL1, centre - half, inner.bottom - 10, centre + half, strap_top)
        else:
            canvas.rect(layers.METAL1, centre - half, gate_y[net], centre + half, strap_top)
            via(canvas, centre, gate_y[net])
