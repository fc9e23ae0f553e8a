"""LEF abstract view"""

from pathlib import Path

import klayout.db as db

# LEF name, drawing layer and label layer
METALS = (
    ("Metal1", (8, 0), (8, 25)),
    ("Metal2", (10, 0), (10, 25)),
    ("Metal3", (30, 0), (30, 25)),
    ("Metal4", (50, 0), (50, 25)),
    ("Metal5", (67, 0), (67, 25)),
    ("TopMetal1", (126, 0), (126, 25)),
    ("TopMetal2", (134, 0), (134, 25)),
)
DBU_UM = 0.001


class LefError(Exception):
    def __init__(self, cell, key, reason):
        self.cell, self.key, self.reason = cell, key, reason
        super().__init__(f"{cell}: {key}: {reason}")


def _um(value):
    """Write whole database units as um, exactly"""
    sign = "-" if value < 0 else ""
    whole, fraction = divmod(abs(int(value)), 1000)
    return f"{sign}{whole}.{fraction:03d}"


def _region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def _labels(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return [shape.text for shape in top.shapes(index).each(db.Shapes.STexts)]


def _use(cell, port):
    if port == cell.ring["net"]:
        return "GROUND"
    wells = {group.nwell for group in cell.groups if group.nwell}
    wells |= {group.isolated["nwell"] for group in cell.groups if group.isolated}
    return "POWER" if port in wells else "SIGNAL"


def abstract(cell, gds_path):
    """Read a cell's GDS into its box, pin metal and obstruction metal"""
    layout = db.Layout()
    layout.read(str(gds_path))
    if abs(layout.dbu - DBU_UM) > 1e-12:
        raise LefError(cell.name, "gds", f"{gds_path} has a database unit of {layout.dbu} um, not {DBU_UM}")
    top = layout.cell(cell.name)
    if top is None:
        raise LefError(cell.name, "gds", f"{gds_path} holds no cell {cell.name}")
    box = top.bbox()
    if box.empty():
        raise LefError(cell.name, "gds", f"cell {cell.name} in {gds_path} is empty")

    pins = {port: {} for port in cell.ports}
    obstructions = {}
    for name, drawing, label_layer in METALS:
        metal = _region(layout, top, drawing)
        labels = _labels(layout, top, label_layer)

        # gather the metal under each label
        owned = {}
        for text in labels:
            port = text.string
            where = f"label on {name} at ({_um(text.x)}, {_um(text.y)})"
            if port not in pins:
                raise LefError(cell.name, port, f"{where} names no port of the description")
            touched = metal.interacting(db.Texts([text]))
            if touched.is_empty():
                raise LefError(cell.name, port, f"{where} sits on no {name} metal")
            owned[port] = owned.get(port, db.Region()) + touched

        # refuse metal claimed by two ports
        ports = sorted(owned)
        for index, first in enumerate(ports):
            for second in ports[index + 1:]:
                if not (owned[first] & owned[second]).is_empty():
                    raise LefError(cell.name, first, f"shares {name} metal with port {second}")

        for port, region in owned.items():
            pins[port][name] = region.merged()
        obstructions[name] = metal.not_interacting(db.Texts(labels)) if labels else metal

    # require a label for every port
    for port, layers in pins.items():
        if not layers:
            raise LefError(cell.name, port, "has no label on "
                           + ", ".join(f"{name} {label[0]}/{label[1]}" for name, _, label in METALS))

    # Keep the layout with the regions: with klayout 0.30.8 a region taken from a
    # layout empties when that layout is freed.
    return {"box": box, "pins": pins, "obstructions": obstructions, "layout": layout}


def _geometry(region, indent):
    lines = []
    for piece in region.decompose_trapezoids_to_region().each():
        if piece.is_box():
            box = piece.bbox()
            corners = (box.left, box.bottom, box.right, box.top)
            lines.append(f"{indent}RECT {' '.join(_um(value) for value in corners)} ;")
        else:
            points = " ".join(f"{_um(point.x)} {_um(point.y)}" for point in piece.each_point_hull())
            lines.append(f"{indent}POLYGON {points} ;")
    return lines


def write_lef(cell, gds_path, lef_path):
    """Write the LEF macro of a cell from its GDS and return the abstract"""
    found = abstract(cell, gds_path)
    box = found["box"]

    # Shapes keep their GDS coordinates, because a LEF reader adds ORIGIN to every
    # shape of the macro. ORIGIN moves the lower-left corner of the box to 0 0.
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;',
             "UNITS", "  DATABASE MICRONS 1000 ;", "END UNITS", "",
             f"MACRO {cell.name}",
             "  CLASS BLOCK ;",
             f"  ORIGIN {_um(-box.left)} {_um(-box.bottom)} ;",
             f"  SIZE {_um(box.width())} BY {_um(box.height())} ;",
             "  SYMMETRY X Y ;"]

    # write the pins in port order
    for port in cell.ports:
        lines += [f"  PIN {port}", "    DIRECTION INOUT ;", f"    USE {_use(cell, port)} ;", "    PORT"]
        for name, _, _ in METALS:
            if name in found["pins"][port]:
                lines.append(f"      LAYER {name} ;")
                lines += _geometry(found["pins"][port][name], "        ")
        lines += ["    END", f"  END {port}"]

    # write the remaining metal as obstructions
    layers = [(name, region) for name, region in found["obstructions"].items() if not region.is_empty()]
    if layers:
        lines.append("  OBS")
        for name, region in layers:
            lines.append(f"    LAYER {name} ;")
            lines += _geometry(region, "      ")
        lines.append("  END")

    lines += [f"END {cell.name}", "", "END LIBRARY"]
    lef_path = Path(lef_path)
    lef_path.parent.mkdir(parents=True, exist_ok=True)
    lef_path.write_text("\n".join(lines) + "\n")
    return found
