"""Time the batch runner against a fresh ngspice process a point: python -m lauwin.bench_window."""

import math
import re
import shutil
import sys
import time
from pathlib import Path

from lauwin import limits, spice

ROOT = Path(__file__).resolve().parents[1]
NF_CS = (32, 40, 48, 56, 64)
NF_CG = (8, 12, 16, 20, 24)
BENCHES = ("op", "ac", "noise")


def with_values(text: str, values: dict[str, float]) -> tuple[str, set[str]]:
    """The text with the given .param values written in, and the names it held."""
    found = set()
    for name, value in values.items():
        text, count = re.subn(rf"^(\s*\.param\s+{name}\s*=\s*)\S+", rf"\g<1>{spice.word(value)}", text,
                              flags=re.M | re.I)
        if count:
            found.add(name)
    return text, found


def fresh(netlist, bench, corner, values: dict[str, float], folder, seed: int = 1) -> dict[str, float]:
    """One point the slow way: the values written into copies of the netlist and of the bench's
    parameter files, and a new ngspice process that loads everything for this point alone."""
    folder = spice.prepare(folder)
    bench = Path(bench).resolve()
    text, found = with_values(Path(netlist).read_text(), values)
    copy = folder / "netlist.spice"
    copy.write_text(text)
    deck = spice.bench_deck(bench, spice.corner_header(corner, seed), copy)

    # point the bench's includes at copies that hold the values
    for number, path in enumerate(spice.bench_includes(bench)):
        text, names = with_values(path.read_text(), values)
        if names:
            include = folder / f"include{number}_{path.name}"
            include.write_text(text)
            deck = deck.replace(f".include {path}\n", f".include {include}\n")
            found |= names
    if missing := sorted(set(values) - found):
        raise spice.SpiceError(f"no .param {', '.join(missing)} in {netlist} or the includes of {bench}")

    (folder / "deck.sp").write_text(deck)
    printed = spice.run(folder / "deck.sp", folder)
    module = spice.extractor(bench.stem)
    if module is None:
        return printed
    environ = {"SIGNOFF_TEMP": f"{corner.temp:g}", "SIGNOFF_CORNER": corner.name}
    return {name: float(value) for name, value in module.figures(folder, environ).items()}


USAGE = "usage: python -m lauwin.bench_window"
HELP = """
Runs a 5 by 5 grid of (nf_cs, nf_cg) at tt with the op, ac and noise benches twice, once
through the sweep and once as a fresh ngspice process a point, and prints both times. It
takes no arguments, needs build/netlist/lna.spice (make netlist) and starts
build/bench_window afresh. Exit status 1 means the two ways gave different figures."""


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if "-h" in argv or "--help" in argv:
        print(USAGE + "\n" + HELP)
        return 0
    if argv:
        print(USAGE, file=sys.stderr)
        return 2
    netlist = ROOT / "build/netlist/lna.spice"
    if not netlist.is_file():
        print(f"bench_window: {netlist} is missing (make netlist)", file=sys.stderr)
        return 1
    corner = limits.read(ROOT / "signoff/lna.limits.toml").corner("tt")
    points = [{"nf_cs": cs, "nf_cg": cg} for cs in NF_CS for cg in NF_CG]
    folder = ROOT / "build/bench_window"

    # start empty, so the sweep finds nothing of an earlier run
    shutil.rmtree(folder, ignore_errors=True)

    swept = {}
    start = time.perf_counter()
    for bench in BENCHES:
        swept[bench] = spice.sweep(netlist, ROOT / f"designs/lna/benches/{bench}.sp", corner, points,
                                   folder / "sweep" / bench, jobs=1)
    sweep_time = time.perf_counter() - start

    single = {}
    start = time.perf_counter()
    for bench in BENCHES:
        single[bench] = [fresh(netlist, ROOT / f"designs/lna/benches/{bench}.sp", corner, point,
                               folder / "fresh" / bench / str(number)) for number, point in enumerate(points)]
    fresh_time = time.perf_counter() - start

    # both ways must give the same figures, or the times compare different work
    status = 0
    for bench in BENCHES:
        for outcome, figures in zip(swept[bench], single[bench]):
            if outcome.figures is None:
                print(f"{bench} {outcome.values}: {outcome.error}", file=sys.stderr)
                status = 1
            elif outcome.figures.keys() != figures.keys() or not all(
                    math.isclose(outcome.figures[name], figures[name], rel_tol=1e-6) for name in figures):
                print(f"{bench} {outcome.values}: swept {outcome.figures}, fresh {figures}", file=sys.stderr)
                status = 1

    runs = len(points) * len(BENCHES)
    print(f"window speed at {corner.name}: {len(NF_CS)} x {len(NF_CG)} grid of (nf_cs, nf_cg), "
          f"benches {', '.join(BENCHES)}, {runs} runs, one worker")
    print(f"sweep   {sweep_time:7.2f} s  {sweep_time / runs * 1e3:6.1f} ms a run")
    print(f"fresh   {fresh_time:7.2f} s  {fresh_time / runs * 1e3:6.1f} ms a run")
    print(f"ratio   {fresh_time / sweep_time:7.1f}")
    if status:
        print("bench_window: the two ways disagree, see above", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
