"""Draw one cell under klayout -zz -r"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from titmouse.description import DescriptionError, load  # noqa: E402
from titmouse.layout.canvas import LayoutError  # noqa: E402
from titmouse.layout.cell import write  # noqa: E402

# description and gds come from klayout's -rd options
try:
    cell = load(description, "ihp-sg13g2")  # noqa: F821
    write(cell, gds)  # noqa: F821
except (DescriptionError, LayoutError) as error:
    print(f"{description}: layout: {error}" if isinstance(error, LayoutError) else error,  # noqa: F821
          file=sys.stderr)
    sys.exit(1)
