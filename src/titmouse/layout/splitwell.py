"""Split-well PMOS pairs"""

import klayout.db as db

from ..description import Group, Member
from . import layers
from .canvas import Canvas, snap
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
            block = GroupBlock(Canvas(layout, child), part, ring_net, link_sides=False)
            dx = x - block.outer.left
            canvas.place(child, dx, 0)
            wells.append((member, block, dx))
            x = block.outer.right + dx + layers.NWELL_SPACE
        outer = db.Box()
        for _, block, dx in wells:
            outer += block.outer.moved(dx, 0)

        # leave each well by a Metal2 riser at the same place in every well, drains and sources
        # up to Metal3 buses above the wells and gates down to buses below
        drains_sources = unique([member.nets["d"] for member, _, _ in wells] + [member.nets["s"] for member, _, _ in wells])
        gates = unique(member.nets["g"] for member, _, _ in wells)
        # a net on both sides is joined at the left by a Metal3 link; its buses lie outside the
        # others in the same order on both sides, so that no link crosses another net's bus
        linked = [net for net in gates if net in drains_sources and net != ring_net]
        above = [net for net in drains_sources if net not in linked] + linked
        below = [net for net in gates if net not in linked] + linked
        half = layers.TRACK_WIDTH // 2
        bus_y = {("up", net): outer.top + layers.BUS_CLEARANCE + k * layers.TRACK_PITCH + half
                 for k, net in enumerate(above)}
        bus_y.update({("down", net): outer.bottom - layers.BUS_CLEARANCE - k * layers.TRACK_PITCH - half
                      for k, net in enumerate(below)})
        reach = {}
        for member, block, dx in wells:
            nets = member.nets
            centre = snap(dx + block.tie.center().x)
            risers = [("up", nets["d"], centre, block.labels[nets["d"]][2]),
                      ("down", nets["g"], centre, block.labels[nets["g"]][2]),
                      ("up", nets["s"], centre + layers.SOURCE_RISER_OFFSET, block.labels[nets["s"]][2])]
            for side, net, riser_x, start in risers:
                end = bus_y[side, net]
                canvas.rect(layers.METAL2, riser_x - half, min(start, end), riser_x + half, max(start, end))
                via2(canvas, riser_x, end)
                if net == nets["s"]:
                    via1(canvas, riser_x, start)
                low, high = reach.get((side, net), (riser_x, riser_x))
                reach[side, net] = (min(low, riser_x), max(high, riser_x))

        links_x = {net: outer.left - layers.BUS_CLEARANCE - k * layers.TRACK_PITCH - half
                   for k, net in enumerate(linked)}
        for net, x in links_x.items():
            for side in ("up", "down"):
                low, high = reach[side, net]
                reach[side, net] = (x, high)
            link = db.Box(x - half, bus_y["down", net] - half, x + half, bus_y["up", net] + half)
            canvas.box(layers.METAL3, link)
            outer += link

        # join the wells of each net on a Metal3 bus; a bus on the ring's net runs on to the ring
        self.ring_joins = []
        for (side, net), y in bus_y.items():
            low, high = reach[side, net]
            pad = layers.VIA2_PAD // 2
            bus = db.Box(low - pad, y - half, high + pad, y + half)
            canvas.box(layers.METAL3, bus)
            outer += bus
            self.labels.setdefault(net, (layers.METAL3_LABEL, (low + high) // 2, y))
            if net == ring_net:
                self.ring_joins.append((y, bus.right, layers.METAL3))
        self.outer = outer
