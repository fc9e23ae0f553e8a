"""Split-well PMOS pairs"""

import klayout.db as db

from ..description import Group, Member
from . import layers
from .canvas import Canvas
from .group import GroupBlock, unique


def via2(canvas, x, y):
    half_pad, half_via = layers.VIA2_PAD // 2, layers.VIA2_SIZE // 2
    canvas.rect(layers.METAL2, x - half_pad, y - half_pad, x + half_pad, y + half_pad)
    canvas.rect(layers.METAL3, x - half_pad, y - half_pad, x + half_pad, y + half_pad)
    canvas.rect(layers.VIA2, x - half_via, y - half_via, x + half_via, y + half_via)


def via1(canvas, x, y):
    half_pad, half_via = layers.VIA1_PAD // 2, layers.VIA1_SIZE // 2
    canvas.rect(layers.METAL1, x - half_pad, y - half_pad, x + half_pad, y + half_pad)
    canvas.rect(layers.METAL2, x - half_pad, y - half_pad, x + half_pad, y + half_pad)
    canvas.rect(layers.VIA1, x - half_via, y - half_via, x + half_via, y + half_via)


class SplitWellPair:
    """Two PMOS members in four n-wells, A B B A, each well on its member's source"""

    def __init__(self, canvas, group, ring_net):
        self.canvas, self.group = canvas, group
        self.labels = {}
        self.draw(ring_net)

    def draw(self, ring_net):
        canvas, group = self.canvas, self.group
        layout = canvas.layout
        first, second = group.members

        # draw each well as a one-member row with its own n+ ring on the member's source
        wells, x = [], 0
        for index, member in enumerate((first, second, second, first)):
            part = Group(f"{group.name}_well{index}", group.device, group.w_nm, group.l_nm, 1,
                         [Member(member.name, member.nets, member.units // 2)], "row",
                         group.dummies, nwell=member.nets["s"])
            child = layout.create_cell(f"{canvas.cell.name}_well{index}")
            block = GroupBlock(Canvas(layout, child), part, ring_net)
            dx = x - block.outer.left
            canvas.place(child, dx, 0)
            wells.append((member, block, dx))
            x = block.outer.right + dx + layers.NWELL_SPACE
        outer = db.Box()
        for _, block, dx in wells:
            outer += block.outer.moved(dx, 0)

        # leave each well by a Metal2 riser at the same place in every well
        above = unique([member.nets["d"] for member, _, _ in wells] + [member.nets["s"] for member, _, _ in wells])
        below = unique(member.nets["g"] for member, _, _ in wells)
        bus_y = {net: outer.top + layers.BUS_CLEARANCE + k * layers.TRACK_PITCH + layers.TRACK_WIDTH // 2
                 for k, net in enumerate(above)}
        bus_y.update({net: outer.bottom - layers.BUS_CLEARANCE - k * layers.TRACK_PITCH - layers.TRACK_WIDTH // 2
                      for k, net in enumerate(below)})
        reach = {}
        half = layers.TRACK_WIDTH // 2
        for member, block, dx in wells:
            nets = member.nets
            centre = dx + block.tie.center().x
            risers = [(nets["d"], centre, block.labels[nets["d"]][2]),
                      (nets["g"], centre, block.labels[nets["g"]][2]),
                      (nets["s"], centre + layers.SOURCE_RISER_OFFSET, block.labels[nets["s"]][2])]
            for net, riser_x, start in risers:
                end = bus_y[net]
                canvas.rect(layers.METAL2, riser_x - half, min(start, end), riser_x + half, max(start, end))
                via2(canvas, riser_x, end)
                if net == nets["s"]:
                    via1(canvas, riser_x, start)
                low, high = reach.get(net, (riser_x, riser_x))
                reach[net] = (min(low, riser_x), max(high, riser_x))

        # join the wells of each net on a Metal3 bus
        for net, y in bus_y.items():
            low, high = reach[net]
            pad = layers.VIA2_PAD // 2
            bus = db.Box(low - pad, y - half, high + pad, y + half)
            canvas.box(layers.METAL3, bus)
            outer += bus
            self.labels[net] = (layers.METAL3_LABEL, (low + high) // 2, y)
        self.outer = outer
