"""Cell assembly"""

import klayout.db as db

from . import layers
from .canvas import Canvas, LayoutError
from .caparray import CapArray
from .group import GroupBlock, via
from .rings import tap_ring
from .splitwell import SplitWellPair, via2

# clearance from a block's outer edge to the cell's substrate ring
RING_CLEARANCE = {"pmos": layers.NWELL_TO_TIE, "split": layers.NWELL_TO_TIE,
                  "isolated": layers.WALL_TO_RING, "nmos": 500, "cap": layers.CAP_TO_RING}


def kind(group):
    if not group.is_mos:
        return "cap"
    if group.split:
        return "split"
    if group.device == "sg13_hv_pmos":
        return "pmos"
    return "isolated" if group.isolated else "nmos"


def block(canvas, group, ring_net):
    """Draw one group with the generator of its kind"""
    if kind(group) == "cap":
        return CapArray(canvas, group)
    if kind(group) == "split":
        return SplitWellPair(canvas, group, ring_net)
    return GroupBlock(canvas, group, ring_net)


def draw(layout, cell):
    """Draw a described cell into a new top cell and return it"""
    top = layout.create_cell(cell.name)
    canvas = Canvas(layout, top)
    ring_net = cell.ring["net"]

    # stack the groups' blocks upwards
    labels, keepout, y = {}, None, 0
    plain_ties, dummy_ties, ring_joins = [], [], []
    for group in cell.groups:
        child = layout.create_cell(f"{cell.name}_{group.name}")
        drawn = block(Canvas(layout, child), group, ring_net)
        dy = y - drawn.outer.bottom
        canvas.place(child, 0, dy)
        for net, (spec, x, label_y) in drawn.labels.items():
            labels.setdefault(net, (spec, x, label_y + dy))
        clearance = RING_CLEARANCE[kind(group)]
        area = drawn.outer.moved(0, dy).enlarged(clearance, clearance)
        keepout = area if keepout is None else keepout + area
        if kind(group) == "nmos":
            plain_ties.append(drawn.tie.moved(0, dy))
        if kind(group) == "cap":
            dummy_ties += [pad.moved(0, dy) for pad in drawn.ties]
        ring_joins += [(track_y + dy, right, layer) for track_y, right, layer in drawn.ring_joins]
        y = drawn.outer.top + dy + layers.BLOCK_SPACE

    # substrate ring around every block unless one plain NMOS group's own ring serves
    if len(cell.groups) > 1 or kind(cell.groups[0]) != "nmos":
        outer = tap_ring(canvas, keepout, p_plus=True)
        labels[ring_net] = (layers.METAL1_LABEL, outer.center().x, outer.top - layers.RING_WIDTH // 2)
        for tie in plain_ties:
            middle = tie.center().y
            canvas.rect(layers.METAL1, keepout.left - 10, middle - 250, tie.left + 10, middle + 250)

        # run each track or bus on the ring's net on to the ring's right side
        ring_x = outer.right - layers.RING_WIDTH // 2
        for track_y, right, layer in ring_joins:
            half = layers.TRACK_WIDTH // 2
            canvas.rect(layer, right - 10, track_y - half, ring_x + layers.VIA1_PAD // 2, track_y + half)
            if layer == layers.METAL3:
                via2(canvas, ring_x, track_y)
                pad = layers.STACK_METAL2_PAD // 2
                canvas.rect(layers.METAL2, ring_x - pad, track_y - pad, ring_x + pad, track_y + pad)
            via(canvas, ring_x, track_y)

        # bridge each cap array's dummy pads to the nearer side of the ring
        for pad in dummy_ties:
            middle = pad.center().y
            if pad.center().x < keepout.center().x:
                canvas.rect(layers.METAL1, keepout.left - 10, middle - 250, pad.left + 10, middle + 250)
            else:
                canvas.rect(layers.METAL1, pad.right - 10, middle - 250, keepout.right + 10, middle + 250)

    # label every port on its metal
    for port in cell.ports:
        if port not in labels:
            raise LayoutError(f"port {port} has no metal to label")
        spec, x, label_y = labels[port]
        canvas.label(spec, port, x, label_y)

    top.flatten(-1, True)
    return top


def write(cell, gds_path):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = draw(layout, cell)
    options = db.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    layout.write(str(gds_path), options)
    return top
