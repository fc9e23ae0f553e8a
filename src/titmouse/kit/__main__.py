"""Kit characterisation from the command line"""

import argparse
import sys
from pathlib import Path

from . import KitError, characterise, log_to_stderr, write_table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m titmouse.kit")
    parser.add_argument("--sizes", type=Path, default=Path("design/fqam.yaml"))
    parser.add_argument("--memristor", type=Path, default=Path("design/memristor.yaml"))
    parser.add_argument("--out", type=Path, default=Path("design/kit_parameters.csv"))
    parser.add_argument("--ngspice", default="ngspice", help="simulator executable, looked up on PATH")
    args = parser.parse_args(argv)

    # measure everything before writing, so a failure leaves any old table in place
    try:
        rows = characterise(args.sizes, args.memristor, args.ngspice, log_to_stderr)
    except KitError as error:
        print(f"kit: cannot characterise: {error}", file=sys.stderr)
        return 1
    write_table(rows, args.out)
    log_to_stderr(f"kit: wrote {len(rows)} rows to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
