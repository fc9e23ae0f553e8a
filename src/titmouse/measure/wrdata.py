"""ngspice wrdata reader"""

from pathlib import Path

import numpy as np

from . import MeasureError


def read(path, scale, vectors):
    """Columns of a file written with wr_singlescale and wr_vecnames, by name

    Every name must head exactly one column. A complex vector is written as two columns under
    one name and is refused, as is a scale written again before each vector.
    """
    lines = text_lines(path)

    # header of names
    names = lines[0].split()
    if not names or names[0] != scale:
        raise MeasureError(f"first column is {names[0] if names else 'missing'!r}, not the scale {scale!r}")
    columns = {}
    for name in [scale, *vectors]:
        count = names.count(name)
        if count == 0:
            raise MeasureError(f"no vector {name!r} in the header")
        if count > 1:
            raise MeasureError(f"{name!r} heads {count} columns (a complex vector or a repeated scale)")
        columns[name] = names.index(name)

    # rows of numbers
    rows = [numbers(line, number, len(names)) for number, line in enumerate(lines[1:], start=2)]
    if not rows:
        raise MeasureError("header but no data rows")

    # refuse nan and inf anywhere
    table = np.array(rows)
    bad = np.argwhere(~np.isfinite(table))
    if bad.size:
        row, column = bad[0]
        raise MeasureError(f"line {row + 2}: {names[column]} is {table[row, column]}")
    return {name: table[:, index] for name, index in columns.items()}


def text_lines(path):
    """Lines of a text file without its trailing blank lines, refusing a missing or empty file"""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError("no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot be read ({error})") from None
    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError("empty file")
    return lines


def numbers(line, number, count):
    """The count numbers of one line, numbered for the messages"""
    cells = line.split()
    if len(cells) != count:
        raise MeasureError(f"line {number} has {len(cells)} cells, not {count}")
    try:
        return [float(cell) for cell in cells]
    except ValueError:
        bad = next(cell for cell in cells if not _is_number(cell))
        raise MeasureError(f"line {number}: {bad!r} is not a number") from None


def _is_number(cell):
    try:
        float(cell)
    except ValueError:
        return False
    return True
