"""Guard rings"""

import klayout.db as db

from . import layers
from .canvas import snap


def segments(inner, width):
    """Four sides of a ring around a box: bottom, top, left, right"""
    outer = inner.enlarged(width, width)
    return [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]


def contacts(canvas, side, along_x):
    """Fill one ring side with a line of contacts"""
    size, pitch = layers.CONT_SIZE, layers.CONT_PITCH
    margin = 100
    if along_x:
        start, stop, across = side.left, side.right, side.center().y
    else:
        start, stop, across = side.bottom, side.top, side.center().x
    length = stop - start - 2 * margin - size
    if length < 0:
        return
    count = length // pitch + 1
    first = snap(start + margin + (length - (count - 1) * pitch) / 2)
    low = snap(across - size / 2)
    for index in range(count):
        position = first + index * pitch
        if along_x:
            canvas.rect(layers.CONT, position, low, position + size, low + size)
        else:
            canvas.rect(layers.CONT, low, position, low + size, position + size)


def tap_ring(canvas, inner, p_plus, width=layers.RING_WIDTH):
    """Contacted Activ and Metal1 ring, p+ or n+, around a box"""
    for index, side in enumerate(segments(inner, width)):
        canvas.box(layers.ACTIV, side)
        canvas.box(layers.METAL1, side)
        if p_plus:
            canvas.box(layers.PSD, side.enlarged(layers.RING_PSD_MARGIN, layers.RING_PSD_MARGIN))
        contacts(canvas, side, along_x=index < 2)
    return inner.enlarged(width, width)


def tap_strip(canvas, strip, p_plus):
    """Contacted Activ and Metal1 across a ring, p+ or n+"""
    canvas.box(layers.ACTIV, strip)
    canvas.box(layers.METAL1, strip)
    if p_plus:
        canvas.box(layers.PSD, strip.enlarged(layers.RING_PSD_MARGIN, 0))
    contacts(canvas, strip, along_x=False)


def well_wall(canvas, inner):
    """N-well wall with an n+ tap ring and nBuLay under the whole wall"""
    width = layers.WALL_WIDTH
    outer = inner.enlarged(width, width)
    for side in segments(inner, width):
        canvas.box(layers.NWELL, side)
    tap_margin = (width - layers.RING_WIDTH) // 2
    tap_ring(canvas, inner.enlarged(tap_margin, tap_margin), p_plus=False)
    canvas.box(layers.NBULAY, outer)
    return outer
