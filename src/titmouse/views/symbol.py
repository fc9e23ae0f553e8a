"""xschem symbol view"""

from pathlib import Path

PITCH = 20
STUB = 30
HEADER = "v {xschem version=3.4.7 file_version=1.2}"


def _gate_only(cell, port):
    """Whether a port reaches gates and nothing else"""
    terminals = cell.nets.get(port, [])
    return bool(terminals) and all(terminal.endswith(".g") for terminal in terminals)


def _snap(value):
    """Round up to the 10-unit grid"""
    return -(-value // 10) * 10


def pins(cell):
    """Pin points in port order, gate-only nets on the left, and the body outline"""
    left = [port for port in cell.ports if _gate_only(cell, port)]
    right = [port for port in cell.ports if port not in left]
    rows = max(len(left), len(right))
    longest = max(len(port) for port in cell.ports)
    half_width = max(60, _snap(6 * longest + 20))
    top = -(PITCH // 2) * (rows - 1)

    result = []
    for port in cell.ports:
        if port in left:
            x, row = -half_width - STUB, left.index(port)
        else:
            x, row = half_width + STUB, right.index(port)
        result.append({"name": port, "x": x, "y": top + PITCH * row})
    return result, half_width, top - PITCH, top + PITCH * rows


def write_symbol(cell, path):
    """Write an xschem .sym whose pins follow the cell's port order"""
    placed, half_width, box_top, box_bottom = pins(cell)

    # Stop xschem from descending into a schematic, because the cell has none and the
    # empty .subckt it would write into a bench netlist clashes with the SPICE view.
    # Every pin is inout, because xschem reports an input pin on an undriven net as an error.
    lines = [HEADER, "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n'
             'default_schematic=ignore\n}',
             "V {}", "S {}", "E {}"]

    # draw the body
    corners = [(-half_width, box_top), (half_width, box_top),
               (half_width, box_bottom), (-half_width, box_bottom)]
    for (x1, y1), (x2, y2) in zip(corners, corners[1:] + corners[:1]):
        lines.append(f"L 4 {x1} {y1} {x2} {y2} {{}}")

    # draw stubs, pins and their names
    for number, pin in enumerate(placed, start=1):
        x, y = pin["x"], pin["y"]
        edge = -half_width if x < 0 else half_width
        lines.append(f"L 4 {x} {y} {edge} {y} {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} "
                     f"{{name={pin['name']} dir=inout pinnumber={number}}}")
        if x < 0:
            lines.append(f"T {{{pin['name']}}} {edge + 5} {y - 6} 0 0 0.2 0.2 {{}}")
        else:
            lines.append(f"T {{{pin['name']}}} {edge - 5} {y - 6} 0 1 0.2 0.2 {{}}")

    # label the instance
    lines.append(f"T {{@symname}} {-half_width} {box_top - 30} 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} {-half_width} {box_bottom + 5} 0 0 0.2 0.2 {{}}")

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return placed
