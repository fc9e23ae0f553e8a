"""Own layout checks from the command line"""

import argparse
import importlib
import sys
from pathlib import Path

from . import CheckError

CHECKS = ("matching", "ring", "ties", "latchup", "widemetal")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m titmouse.checks")
    parser.add_argument("check", choices=CHECKS)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--description", type=Path, help="the cell's YAML, which matching and ties need")
    args = parser.parse_args(argv)

    # print one line a finding and fail on any finding or unreadable input
    module = importlib.import_module(f"titmouse.checks.{args.check}")
    try:
        findings = module.check(args.gds, description=args.description)
    except CheckError as error:
        print(f"{args.gds}: {args.check}: cannot run: {error}")
        return 1
    for finding in findings:
        print(f"{args.gds}: {args.check}: {finding}")
    if not findings:
        print(f"{args.gds}: {args.check}: pass")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
