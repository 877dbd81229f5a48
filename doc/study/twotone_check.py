"""Runs a version of the twotone bench under signoff's header for one corner (doc/window_speed.rst).

The header is the op deck that `signoff sim signoff/lna.toml op --corner C --samples 0` leaves,
with its cells.spice beside it. With --level the bench's control block becomes one transient.
"""

import argparse
import json
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from lauwin.measure import MeasureError, twotone
from lauwin.measure.data import read

ROOT = Path(__file__).resolve().parents[2]
SAMPLE_NS = 97.65625e-3

ONE_LEVEL = """.control
set wr_singlescale
set wr_vecnames
alterparam pin_dbm = -{level}
reset
tran 97.65625p {stop}n {start}n {step}
linearize v(outp) v(outn)
let last = length(time) - 2
let time = time[0,$&last]
let vout = v(outp)[0,$&last] - v(outn)[0,$&last]
setscale time
wrdata twotone_m{level}dbm.txt vout
.endc
"""


def deck(header: str, bench: str, level: int | None, start: float, step: str | None) -> str:
    head, found, tail = header.partition(".include cells.spice\n")
    assert found, "the header has no '.include cells.spice' line"
    after = tail[tail.index(".endc\n") + len(".endc\n"):]

    params = (ROOT / "designs/lna/lna.param").read_text()
    body = bench.split("\n", 1)[1].replace(".include ../lna.param\n", params)
    if level is not None:
        own_step = re.search(r"^\s*tran 97\.65625p 520n 420n (\S+)$", bench, re.M)
        assert own_step, "the bench has no 'tran 97.65625p 520n 420n STEP' line"
        control = ONE_LEVEL.format(level=level, start=f"{start:g}", stop=f"{start + 1024 * SAMPLE_NS:g}",
                                   step=step or own_step[1])
        body = body[:body.index(".control\n")] + control + body[body.index(".endc\n") + len(".endc\n"):]
    body = body.replace("\n.end\n", "\n")
    return head + found + body + after


def figures_at_each_level(folder: Path) -> dict[str, float]:
    """IIP3 and the larger product's level at each record, and the extractor's figures where it gives them."""
    spectra = {}
    for level in twotone.LEVELS_DBM:
        path = folder / twotone.record_name(level)
        if path.exists():
            columns = read(path, ("time", "vout"))
            spectra[level] = twotone.spectrum_db(columns["time"], columns["vout"])
    found = {}
    for level, spectrum in spectra.items():
        product = twotone.worse_product(spectrum)
        found[f"iip3_at_m{-level}dbm"] = twotone.intercept_dbm(level, spectrum, product)
        found[f"im3_at_m{-level}dbm"] = float(spectrum[product])
        found[f"clearance_at_m{-level}dbm"] = twotone.clearance_db(spectrum)
    try:
        found.update(twotone.iip3(spectra))
    except MeasureError as error:
        found["extractor"] = str(error)
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("header", type=Path, help="signoff's run.sp of the op bench at one corner")
    parser.add_argument("bench", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--level", type=int, help="one tone level in dBm below 0, such as 40")
    parser.add_argument("--start", type=float, default=420, help="start of the record in ns")
    parser.add_argument("--step", help="maximum step, such as 13.950892857p")
    options = parser.parse_args()

    options.out.mkdir(parents=True, exist_ok=True)
    shutil.copy(options.header.parent / "cells.spice", options.out / "cells.spice")
    (options.out / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    (options.out / "run.sp").write_text(deck(options.header.read_text(), options.bench.read_text(),
                                              options.level, options.start, options.step))

    begin = time.monotonic()
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=options.out, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(options.out), "OMP_NUM_THREADS": "1"})
    wall = time.monotonic() - begin
    (options.out / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^Error", done.stdout + done.stderr, re.M):
        raise SystemExit(f"{options.out / 'run.log'}: ngspice failed")

    found = {"wall_s": round(wall, 1), **figures_at_each_level(options.out)}
    (options.out / "figures.json").write_text(json.dumps(found, indent=1) + "\n")
    print(json.dumps(found, indent=1))


if __name__ == "__main__":
    main()
