"""Rewrite the absolute log paths in a committed window report to paths relative to the folder it was written in.

Reports written before lauwin/report.py named logs relative to the output folder carry the absolute
path of the run folder on the machine that ran them. This script changes only those paths. Every
other character of the report, the figures included, stays as it was. It is run from the repository
root, with the reports to rewrite as arguments:

    python3 doc/study/relative_logs.py doc/study/window_w_start.txt doc/study/window_w_intermediate.txt
"""

import os
import re
import sys
from pathlib import Path

# the folder each report was written in, as doc/study/README.rst names its run
FOLDERS = {
    "window_w_start.txt": "build/moves/00-start",
    "window_w_intermediate.txt": "build/moves/10-i_cg_bias=110u",
    "window_w_final.txt": "build/moves_second/10-nf_bs=5",
    "window_i_start.txt": "build/current_start",
    "window_i_intermediate.txt": "build/current_first",
    "window_i_final.txt": "build/current_final",
}

# an absolute path whose part from build/ on is what the report means
ABSOLUTE = re.compile(r"(?<![\w.~])/[^\s()]*?/(build/[^\s()]+)")


def rewrite(text: str, folder: str) -> tuple[str, int]:
    return ABSOLUTE.subn(lambda match: os.path.relpath(match[1], folder), text)


def main(paths: list[str]) -> int:
    for name in paths:
        path = Path(name)
        if path.name not in FOLDERS:
            print(f"relative_logs: {name} is not one of {', '.join(FOLDERS)}", file=sys.stderr)
            return 1
        text, count = rewrite(path.read_text(), FOLDERS[path.name])
        if ABSOLUTE.search(text) or re.search(r"(?<![\w.~])/(work|tmp|root|home)/", text):
            print(f"relative_logs: {name} still holds an absolute path", file=sys.stderr)
            return 1
        path.write_text(text)
        print(f"{name}: {count} paths made relative to {FOLDERS[path.name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
