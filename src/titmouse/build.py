"""Build a cell's layout and views"""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

from .checks import latchup
from .description import KIT, DescriptionError, load
from .views.lef import write_lef
from .views.spice import write_spice
from .views.symbol import write_symbol

VIEWS = {"gds": ".gds", "spice": ".spice", "lef": ".lef", "sym": ".sym"}
LAYOUT_SCRIPT = Path(__file__).resolve().parent / "layout" / "run.py"


class BuildError(Exception):
    pass


def outputs(name, out):
    return {view: Path(out) / view / f"{name}{suffix}" for view, suffix in VIEWS.items()}


def draw_layout(description, gds):
    """Run the layout script in KLayout with the kit's PCells"""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BuildError("PDK_ROOT is not set")
    klayout_path = Path(pdk_root) / KIT / "libs.tech" / "klayout"
    if not klayout_path.is_dir():
        raise BuildError(f"{klayout_path} is missing")
    command = ["klayout", "-zz", "-rd", f"description={description}", "-rd", f"gds={gds}",
               "-r", str(LAYOUT_SCRIPT)]

    # Give each run a temporary folder of its own, because the kit's PCell library writes
    # and deletes fixed file names there and parallel runs would lose each other's files.
    with tempfile.TemporaryDirectory(prefix="titmouse-klayout-") as scratch:
        env = dict(os.environ, KLAYOUT_PATH=str(klayout_path), PDK=KIT, TMPDIR=scratch)
        try:
            result = subprocess.run(command, env=env, capture_output=True, text=True, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise BuildError(f"klayout did not run: {error}") from None
    if result.returncode != 0 or not gds.exists():
        reason = (result.stderr.strip() or result.stdout.strip() or "no GDS written").splitlines()[-1]
        raise BuildError(reason)


def build(description, out="build", kit=KIT):
    """Write every view of one cell, or none of them"""
    description = Path(description)
    paths = outputs(description.stem, out)

    # remove stale views first, so a refused cell leaves nothing behind
    for path in paths.values():
        path.unlink(missing_ok=True)
    try:
        cell = load(description, kit)
        for path in paths.values():
            path.parent.mkdir(parents=True, exist_ok=True)
        draw_layout(description, paths["gds"])

        # refuse a layout that leaves N+ too far from its ties, because no strip can mend a tall finger
        far = latchup.check(paths["gds"])
        if far:
            raise BuildError(f"LU.b is not held: {far[0]}")
        write_spice(cell, paths["spice"])
        write_lef(cell, paths["gds"], paths["lef"])
        write_symbol(cell, paths["sym"])
    except BaseException:
        for path in paths.values():
            path.unlink(missing_ok=True)
        raise
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="titmouse")
    commands = parser.add_subparsers(dest="command", required=True)
    build_command = commands.add_parser("build", help="draw a cell and write its views")
    build_command.add_argument("descriptions", nargs="+", type=Path)
    build_command.add_argument("--out", default="build")
    build_command.add_argument("--kit", default=os.environ.get("PDK", KIT))
    args = parser.parse_args(argv)

    failed = 0
    for description in args.descriptions:
        try:
            build(description, args.out, args.kit)
            print(f"built {description.stem}")
        except DescriptionError as error:
            print(error, file=sys.stderr)
            failed += 1
        except Exception as error:
            print(f"{description}: build: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0
