"""Unit cap_cmim arrays"""

import klayout.db as db

from ..description import format_um
from . import layers
from .canvas import LayoutError, snap
from .group import PCELL_LIBRARY, sequence, shape_box

PCELL = "cmim"
SEARCHED_MEMBERS = 12
OUTWARD = {"up": (0, 1), "down": (0, -1), "left": (-1, 0), "right": (1, 0)}


def unit_cell(layout, group):
    """One cmim PCell of the group's unit size"""
    params = {"w": format_um(group.w_nm), "l": format_um(group.l_nm)}
    cell = layout.create_cell(PCELL, PCELL_LIBRARY, params)
    if cell is None:
        raise LayoutError(f"PCell {PCELL} of {PCELL_LIBRARY} not found; "
                          "is KLAYOUT_PATH set to the kit's klayout folder?")
    return cell


def grid_offsets(count):
    """Centre offsets of a line of vias at their least space, about zero"""
    pitch = layers.VIA_SIZE + layers.VIA_SPACE
    return [snap((index - (count - 1) / 2) * pitch) for index in range(count)]


def via_stack(canvas, centre):
    """Metal1 to Metal4 pads joined by 2 by 2 vias from Via1 to Via4, and the Metal1 pad"""
    half_pad, half_via = layers.STACK_PAD // 2, layers.VIA_SIZE // 2
    pad = db.Box(centre, centre).enlarged(half_pad, half_pad)
    for metal in (layers.METAL1, layers.METAL2, layers.METAL3, layers.METAL4):
        canvas.box(metal, pad)
    for via in (layers.VIA1, layers.VIA2, layers.VIA3, layers.VIA4):
        for dx in grid_offsets(2):
            for dy in grid_offsets(2):
                spot = centre + db.Vector(dx, dy)
                canvas.box(via, db.Box(spot, spot).enlarged(half_via, half_via))
    return pad


def round_up(value, grid=10):
    return -(-int(value) // grid) * grid


def sides(group, order):
    """Side and bus level of each member, the widest bus innermost on its side

    Neighbouring units of two members take opposite sides where they can, so that no two
    members' straps run side by side. Ties go to the split nearest to half up and half down,
    then to members alternating up and down in their order.
    """
    names = [member.name for member in group.members]
    pairs = {(left, right) for left, right in zip(order, order[1:]) if left and right and left != right}

    def cost(ups):
        beside = sum((left in ups) == (right in ups) for left, right in pairs)
        alternate = sum((name in ups) != (index % 2 == 0) for index, name in enumerate(names))
        return beside, abs(2 * len(ups) - len(names)), alternate

    # try every split of a few members, and plain alternation beyond that
    if len(names) <= SEARCHED_MEMBERS:
        choices = [{name for bit, name in enumerate(names) if mask >> bit & 1} for mask in range(1 << len(names))]
    else:
        choices = [set(names[::2])]
    ups = min(choices, key=cost)

    columns = {}
    for column, name in enumerate(order):
        if name:
            columns.setdefault(name, []).append(column)
    chosen = {}
    for side in ("up", "down"):
        members = [name for name in names if (name in ups) == (side == "up")]
        span = {name: max(columns[name]) - min(columns[name]) for name in members}
        for level, name in enumerate(sorted(members, key=lambda name: -span[name])):
            chosen[name] = (side, level)
    return chosen


class CapArray:
    """A cap_cmim group drawn at the origin: one row of units, its dummy ring, straps and buses

    `ties` holds the Metal1 pads under the dummies' Metal5, which the cell bridges to its ring.
    """

    def __init__(self, canvas, group):
        self.canvas, self.group = canvas, group
        self.labels = {}          # net -> (layer, x, y) on that net's metal
        self.ring_joins = []      # a plate on the ring's net is refused, so there is none
        self.draw()

    def draw(self):
        canvas, group = self.canvas, self.group
        unit = unit_cell(canvas.layout, group)
        mim = shape_box(unit, canvas.layout, layers.MIM)
        top_plate = shape_box(unit, canvas.layout, layers.TOPMETAL1)
        bottom_plate = shape_box(unit, canvas.layout, layers.METAL5)
        landing = layers.TOPVIA2_SIZE + 2 * layers.TOPVIA2_ENCLOSURE
        if top_plate.width() < landing or top_plate.height() < landing:
            raise LayoutError(f"group {group.name}: the unit's TopMetal1 of {top_plate.width()} by "
                              f"{top_plate.height()} nm has no room for a TopVia2 ({landing} nm)")

        # set the pitch from TM1.b around the widest TopMetal1 of a unit and TM2.b between straps
        half_tie = layers.TOPMETAL1_WIDTH // 2
        overhang_x = max(top_plate.right - mim.right, mim.left - top_plate.left, half_tie - mim.width() // 2)
        overhang_y = max(top_plate.top - mim.top, mim.bottom - top_plate.bottom, half_tie - mim.height() // 2)
        gap_x = max(layers.CAP_GAP, layers.TOPMETAL1_SPACE + 2 * overhang_x,
                    layers.TOPMETAL2_WIDTH + layers.TOPMETAL2_SPACE - mim.width())
        gap_y = max(layers.CAP_GAP, layers.TOPMETAL1_SPACE + 2 * overhang_y)
        self.pitch = (mim.width() + round_up(gap_x), mim.height() + round_up(gap_y))

        # Run the members' bottom plate past each end unit's top plate as far as the bare Metal5
        # between two units, and move the end dummies out to keep M5.f from it, so that an end
        # unit sees as much of its own bottom plate beside it as every other unit does.
        bare = self.pitch[0] - top_plate.width()
        extension = max(0, top_plate.right + bare - bottom_plate.right, bottom_plate.left - top_plate.left + bare)
        shift = max(0, extension + layers.METAL5_WIDE_SPACE - (self.pitch[0] - bottom_plate.width()))

        # place the units, a dummy row above and below when asked
        order = sequence(group)
        rows = 3 if group.dummies else 1
        core_row = rows // 2
        self.units, self.dummies = [], []
        plane, core = db.Box(), db.Box()
        for row in range(rows):
            for column, name in enumerate(order):
                outward = (column >= len(order) - group.dummies) - (column < group.dummies)
                x, y = column * self.pitch[0] + outward * shift, row * self.pitch[1]
                canvas.place(unit, x, y)
                plane += bottom_plate.moved(x, y)
                slot = (column, row, mim.moved(x, y), top_plate.moved(x, y))
                if row == core_row and name:
                    self.units.append((name,) + slot)
                    core += bottom_plate.moved(x, y)
                else:
                    self.dummies.append(slot)

        # tie every dummy's top plate outward to the dummies' Metal5
        top_metal = db.Box()
        for column, row, unit_mim, unit_top in self.dummies:
            if row == core_row:
                way = "left" if column == 0 else "right"
            else:
                way = "up" if row > core_row else "down"
            tie, via = self.tie(unit_mim, way)
            canvas.box(layers.TOPMETAL1, tie)
            canvas.box(layers.TOPVIA1, via)
            plane += via.enlarged(layers.TOPVIA1_IN_METAL5, layers.TOPVIA1_IN_METAL5)
            top_metal += tie + unit_top

        # Draw the members' bottom plate under the core row alone and give the dummies a Metal5
        # frame of their own around it, so that no member's top plate sees a dummy on its net.
        core = core.enlarged(extension, 0)
        plane += core
        canvas.box(layers.METAL5, core)
        self.ties = []
        if self.dummies:
            inner = core.enlarged(layers.METAL5_WIDE_SPACE, layers.METAL5_WIDE_SPACE)
            for band in (db.Box(plane.left, plane.bottom, plane.right, inner.bottom),
                         db.Box(plane.left, inner.top, plane.right, plane.top),
                         db.Box(plane.left, inner.bottom, inner.left, inner.top),
                         db.Box(inner.right, inner.bottom, plane.right, inner.top)):
                canvas.box(layers.METAL5, band)

            # stack vias from the frame down to a Metal1 pad at each side for the ring's bridge
            stack_y = snap(mim.center().y)
            margin = layers.STACK_PAD // 2 + layers.TOPVIA1_IN_METAL5
            for stack_x in (plane.left + margin, plane.right - margin):
                self.ties.append(via_stack(canvas, db.Point(stack_x, stack_y)))

        # take the bottom plate down to a Metal4 strap at each end that runs out under the frame
        middle = snap(core_row * self.pitch[1] + mim.center().y)
        outer = db.Box(plane) + top_metal
        via_x = layers.VIA_IN_METAL + layers.VIA_SIZE // 2
        beyond = layers.CAP_STRAP_REACH
        for sign, edge, end in ((1, core.left, plane.left - beyond), (-1, core.right, plane.right + beyond)):
            for offset in grid_offsets(2):
                centre = db.Point(edge + sign * via_x, middle + offset)
                canvas.box(layers.VIA4, db.Box(centre, centre).enlarged(layers.VIA_SIZE // 2, layers.VIA_SIZE // 2))
            inside = edge + sign * (via_x + layers.VIA_SIZE // 2 + layers.VIA_IN_METAL)
            strap = db.Box(min(end, inside), middle - layers.CAP_STRAP_WIDTH // 2,
                           max(end, inside), middle + layers.CAP_STRAP_WIDTH // 2)
            canvas.box(layers.METAL4, strap)
            outer += strap
        bottom_net = group.members[0].nets["bottom"]
        self.labels[bottom_net] = (layers.METAL4_LABEL, plane.left - beyond // 2, middle)

        # measure the array's reach from the core row's middle, the same above and below
        for unit_top in [slot[-1] for slot in self.units]:
            top_metal += unit_top
        reach = max(top_metal.top - middle, middle - top_metal.bottom)

        # choose each member's side and bus level
        placement = sides(group, order)
        levels = max(level for _, level in placement.values()) + 1
        step = layers.CAP_BUS_WIDTH + layers.TOPMETAL1_SPACE
        first = reach + layers.CAP_BUS_CLEARANCE
        far = first + levels * layers.CAP_BUS_WIDTH + (levels - 1) * layers.TOPMETAL1_SPACE

        # draw one strap a unit, every strap of the same shape and length
        half_strap = layers.TOPMETAL2_WIDTH // 2
        half_via = layers.TOPVIA2_SIZE // 2
        near = half_via + layers.TOPVIA2_ENCLOSURE
        buses = {}
        for name, _, _, _, unit_top in self.units:
            side, level = placement[name]
            sign = 1 if side == "up" else -1
            x, y = snap(unit_top.center().x), snap(unit_top.center().y)
            ends = sorted((y - sign * near, middle + sign * far))
            strap = db.Box(x - half_strap, ends[0], x + half_strap, ends[1])
            canvas.box(layers.TOPMETAL2, strap)
            canvas.rect(layers.TOPVIA2, x - half_via, y - half_via, x + half_via, y + half_via)
            outer += strap

            # drop a TopVia2 onto the member's bus
            inner_edge = middle + sign * (first + level * step)
            bus_y = inner_edge + sign * layers.CAP_BUS_WIDTH // 2
            canvas.rect(layers.TOPVIA2, x - half_via, bus_y - half_via, x + half_via, bus_y + half_via)
            span = db.Box(x - half_strap, bus_y - layers.CAP_BUS_WIDTH // 2,
                          x + half_strap, bus_y + layers.CAP_BUS_WIDTH // 2)
            buses[name] = buses.get(name, db.Box()) + span

        # draw the buses and label the tops on them
        for member in group.members:
            bus = buses[member.name]
            canvas.box(layers.TOPMETAL1, bus)
            outer += bus
            self.labels[member.nets["top"]] = (layers.TOPMETAL1_LABEL, bus.left + 250, bus.center().y)
        self.outer = outer

    def tie(self, unit_mim, way):
        """TopMetal1 of TM1.a width from a dummy's MIM middle past its edge, and a TopVia1 down to Metal5"""
        dx, dy = OUTWARD[way]
        half, half_via = layers.TOPMETAL1_WIDTH // 2, layers.TOPVIA1_SIZE // 2
        centre = db.Point(snap(unit_mim.center().x), snap(unit_mim.center().y))
        edge = db.Point((unit_mim.left, centre.x, unit_mim.right)[dx + 1],
                        (unit_mim.bottom, centre.y, unit_mim.top)[dy + 1])
        via = edge + db.Vector(dx, dy) * (layers.TOPVIA1_TO_MIM + half_via)
        end = via + db.Vector(dx, dy) * (half_via + layers.TOPVIA1_IN_TOPMETAL1)
        tie = db.Box(centre, end).enlarged(half * abs(dy), half * abs(dx))
        return tie, db.Box(via, via).enlarged(half_via, half_via)
