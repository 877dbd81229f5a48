"""Print a bench's figures from the files it wrote: python -m lauwin.measure BENCH [FOLDER]."""

import importlib
import os
import sys

from . import MeasureError

BENCHES = ("op", "ac", "sparam", "noise", "twotone")
USAGE = f"usage: python -m lauwin.measure {{{','.join(BENCHES)}}} [FOLDER]"
HELP = """
Reads the files that a bench's ngspice run wrote in FOLDER, or in $SIGNOFF_DIR where no folder
is given, and prints each figure as NAME = VALUE. signoff runs it after every bench. Exit
status 1 means a missing or garbled file, which is named."""


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if "-h" in argv or "--help" in argv:
        print(USAGE + "\n" + HELP)
        return 0
    if not argv or argv[0] not in BENCHES or len(argv) > 2:
        print(USAGE, file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("lauwin.measure: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    bench = importlib.import_module(f"lauwin.measure.{argv[0]}")
    try:
        figures = bench.figures(folder, os.environ)
    except MeasureError as error:
        print(f"lauwin.measure {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
