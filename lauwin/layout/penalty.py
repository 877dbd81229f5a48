"""Wire resistance of the LNA's nets in an extracted netlist, and the extraction penalty tables."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..params import number as parse_value


class NetlistError(ValueError):
    pass


@dataclass
class Element:
    name: str
    nodes: list[str]
    model: str
    line: int


def net_of(node: str) -> str:
    return node.split("__", 1)[0]


def read(path: str | Path) -> tuple[dict[str, list[tuple[str, str, float, int]]], list[Element]]:
    """Resistors by net, and the subcircuit instances, of a flat extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist; run signoff extract first")
    resistors: dict[str, list[tuple[str, str, float, int]]] = {}
    devices = []
    lines = path.read_text().splitlines()
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            raise NetlistError(f"{path}:{number}: continuation lines are not read; join them")
        fields = line.split()
        kind = fields[0][0].upper()
        if kind == "R":
            if len(fields) != 4:
                raise NetlistError(f"{path}:{number}: a resistor needs a name, two nodes and a value: {line}")
            try:
                value = parse_value(fields[3])
            except ValueError:
                raise NetlistError(f"{path}:{number}: resistor value {fields[3]!r} is not a number") from None
            if not value > 0:
                raise NetlistError(f"{path}:{number}: resistor value {fields[3]} is not positive")
            first, second = fields[1], fields[2]
            if net_of(first) != net_of(second):
                raise NetlistError(f"{path}:{number}: resistor {fields[0]} joins nets {net_of(first)} and {net_of(second)}")
            resistors.setdefault(net_of(first), []).append((first, second, value, number))
        elif kind == "X":
            nodes = [field for field in fields[1:] if "=" not in field]
            if len(nodes) < 2:
                raise NetlistError(f"{path}:{number}: instance {fields[0]} has no model: {line}")
            devices.append(Element(fields[0], nodes[:-1], nodes[-1], number))
        elif kind not in "C.":
            raise NetlistError(f"{path}:{number}: unexpected line: {line}")
    return resistors, devices


def terminals(devices: list[Element], model: str, nets: set[str], net: str, which: slice = slice(None)) -> set[str]:
    """Nodes on `net` of the devices of `model` whose terminals in `which` lie on exactly `nets`."""
    found = set()
    for device in devices:
        if model not in device.model:
            continue
        chosen = device.nodes[which]
        if {net_of(node) for node in chosen} == nets:
            found |= {node for node in chosen if net_of(node) == net}
    if not found:
        raise NetlistError(f"no {model} with terminals on {', '.join(sorted(nets))}")
    return found


def resistance(resistors: dict, net: str, first: set[str], second: set[str]) -> tuple[float, float]:
    """Resistance between two node sets of one net, each joined, and the greatest to any one node of `second`.

    The net's resistors form a Laplacian, the `first` set is grounded, and one amp into the
    joined `second` set gives the first figure.
    """
    if net not in resistors:
        raise NetlistError(f"net {net} has no resistors in the netlist")
    if not first or not second:
        raise NetlistError(f"net {net}: both node sets must hold at least one node")
    if first & second:
        raise NetlistError(f"net {net}: {', '.join(sorted(first & second))} is in both node sets")
    nodes = sorted({node for element in resistors[net] for node in element[:2]})
    missing = (first | second) - set(nodes)
    if missing:
        raise NetlistError(f"net {net}: no resistor reaches {', '.join(sorted(missing))}")

    # the grounded set becomes one node, the others keep an index each
    index = {}
    for node in nodes:
        if node not in first:
            index[node] = len(index)
    ground = len(index)
    size = len(index)
    conductance = np.zeros((size + 1, size + 1))
    for start, end, value, _ in resistors[net]:
        a, b = index.get(start, ground), index.get(end, ground)
        if a == b:
            continue
        conductance[a, a] += 1 / value
        conductance[b, b] += 1 / value
        conductance[a, b] -= 1 / value
        conductance[b, a] -= 1 / value

    # every node of `second` must reach the grounded set
    seen, front = {ground}, [ground]
    while front:
        node = front.pop()
        for other in np.nonzero(conductance[node])[0]:
            if other not in seen:
                seen.add(int(other))
                front.append(int(other))
    apart = sorted(node for node in second if index[node] not in seen)
    if apart:
        raise NetlistError(f"net {net}: {', '.join(apart)} has no resistive path to the first set")

    # drop the parts of the net that the grounded set does not reach
    keep = sorted(node for node in seen if node != ground)
    reduced = conductance[np.ix_(keep, keep)]
    position = {node: place for place, node in enumerate(keep)}
    targets = [position[index[node]] for node in sorted(second)]
    unit = np.zeros((len(keep), len(targets)))
    for column, target in enumerate(targets):
        unit[target, column] = 1.0
    solved = np.linalg.solve(reduced, unit)
    worst = max(solved[target, column] for column, target in enumerate(targets))

    # the joined set: one amp shared so that every node of `second` sits at one voltage
    block = solved[np.ix_(targets, range(len(targets)))]
    joined = 1.0 / np.linalg.solve(block, np.ones(len(targets))).sum()
    return float(joined), float(worst)


NFET, MIM, POLY = "nfet_01v8", "cap_mim_m3_1", "res_high_po"
BUDGETS = {"x": 1.0, "g": 5.0, "vss": 1.0, "ibcg": 5.0}


def lna_nets(path: str | Path, short_above: float | None = None) -> list[tuple[str, str, float, float, float]]:
    """The four budgeted nets of the LNA: net, path, joined and worst-node resistance, budget.

    With `short_above`, every piece of that many ohms or more is shorted. No metal piece of the
    block comes near 20 ohm, so at that value what is left is the wiring without the transistors'
    own contacts and gate poly.
    """
    resistors, devices = read(path)
    if short_above is not None:
        resistors = {net: [(a, b, value * 1e-9 if value >= short_above else value, line) for a, b, value, line in pieces]
                     for net, pieces in resistors.items()}
    channel = slice(0, 3, 2)
    cin = terminals(devices, MIM, {"in", "x"}, "x")
    mcg_sources = terminals(devices, NFET, {"outp", "x"}, "x", channel)
    rb = terminals(devices, POLY, {"x", "vss"}, "x", slice(0, 2))
    cc_bottom = terminals(devices, MIM, {"g", "x"}, "x")
    cc_top = terminals(devices, MIM, {"g", "x"}, "g")
    mcs_gates = gates(devices, {"outn", "vss"})
    mcs_sources = terminals(devices, NFET, {"outn", "vss"}, "vss", channel)
    cb_top = terminals(devices, MIM, {"ibcg", "vss"}, "ibcg")
    mcg_gates = gates(devices, {"outp", "x"})
    rows = []
    for net, what, first, second in (
        ("x", "Cin bottom plates to the Mcg sources", cin, mcg_sources),
        ("x", "Cin bottom plates to Rb", cin, rb),
        ("x", "Cin bottom plates to the Cc bottom plates", cin, cc_bottom),
        ("g", "Cc top plates to the Mcs gates", cc_top, mcs_gates),
        ("vss", "Mcs sources to the vss pin", {"vss"}, mcs_sources),
        ("ibcg", "Cb top plates to the Mcg gates", cb_top, mcg_gates),
    ):
        joined, worst = resistance(resistors, net, first, second)
        rows.append((net, what, joined, worst, BUDGETS[net]))
    return rows


def gates(devices: list[Element], channel: set[str]) -> set[str]:
    """Gate nodes of the nfets whose drain and source lie on `channel`."""
    found = {device.nodes[1] for device in devices
             if NFET in device.model and {net_of(device.nodes[0]), net_of(device.nodes[2])} == channel}
    if not found:
        raise NetlistError(f"no nfet with drain and source on {', '.join(sorted(channel))}")
    return found


# figures as signoff sim prints them ("noise tt: nf_db=4.1389") and as signoff run lists them
FIGURE = re.compile(r"^(op|ac|sparam|noise) (tt|ss_cold|ss_hot|ff_cold|ff_hot): (.+)$")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
COLUMNS = [("nf", "nf_db", "NF dB"), ("gain", "gain_db", "Gain dB"), ("f3db", "f3db_ghz", "f3db GHz"),
           ("s11", "s11_db", "S11 dB"), ("idd", "idd_ma", "idd mA")]


def sim_figures(path: str | Path) -> dict[tuple[str, str], float]:
    """Figures by (row, corner) from the printout of signoff sim runs, each printed once."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such log")
    rows = {printed: row for row, printed, _ in COLUMNS}
    found: dict[tuple[str, str], float] = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = FIGURE.match(line.strip())
        if not match:
            continue
        for pair in match.group(3).split(","):
            name, _, value = pair.strip().partition("=")
            if name not in rows:
                continue
            key = (rows[name], match.group(2))
            try:
                found_value = float(value)
            except ValueError:
                raise NetlistError(f"{path}:{number}: figure {pair.strip()!r} is not a number") from None
            if key in found:
                raise NetlistError(f"{path}:{number}: {name} at {key[1]} is printed twice")
            found[key] = found_value
    return found


def run_figures(path: str | Path) -> dict[tuple[str, str], float]:
    """Figures by (row, corner) from the values.csv of a signoff run, corners only."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split(",")[:3] != ["row", "where", "value"]:
        raise NetlistError(f"{path}:1: expected the header row,where,value,unit,netlist")
    found: dict[tuple[str, str], float] = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) < 3:
            raise NetlistError(f"{path}:{number}: expected row,where,value: {line}")
        if fields[1] not in CORNERS:
            continue
        try:
            found[(fields[0], fields[1])] = float(fields[2])
        except ValueError:
            raise NetlistError(f"{path}:{number}: value {fields[2]!r} is not a number") from None
    return found


def penalty_table(extracted: dict, schematic: dict) -> list[list[str]]:
    """Rows of extracted, schematic and their difference for every corner and column."""
    table = []
    for corner in CORNERS:
        cells = [corner]
        for row, _, _ in COLUMNS:
            for source in (extracted, schematic):
                if (row, corner) not in source:
                    raise NetlistError(f"{row} at {corner} is missing")
            after, before = extracted[(row, corner)], schematic[(row, corner)]
            cells.append(f"{after:.2f} / {before:.2f} / {after - before:+.2f}")
        table.append(cells)
    return table


# The one-net-shorted study reruns signoff's own decks of a run with one net's wire resistors at
# 1 milliohm, one ngspice thread a run.
SHORT_BENCHES = ("op", "ac", "noise")
SHORT_FIGURES = [("noise", "nf_db", "NF dB"), ("ac", "gain_db", "Gain dB"), ("ac", "f3db_ghz", "f3db GHz"),
                 ("op", "idd_ma", "idd mA")]
TEMPS = {"tt": 27, "ss_cold": -40, "ss_hot": 125, "ff_cold": -40, "ff_hot": 125}


def shorted(text: str, nets: set[str]) -> str:
    """The extracted cells with every wire resistor of `nets` at 1 milliohm."""
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Rr" and len(fields) == 4 and net_of(fields[1]) in nets:
            line = " ".join(fields[:3] + ["1m"])
        lines.append(line)
    return "\n".join(lines) + "\n"


def short_run(spec: Path, out: Path, bench: str, corner: str, nets: set[str]) -> dict[str, float]:
    """One bench at one corner of a signoff run, rerun with `nets` shorted, and its figures."""
    import shutil
    import subprocess

    source = spec / bench / corner
    if not (source / "run.sp").is_file() or not (source / "cells.spice").is_file():
        raise NetlistError(f"{source}: no run.sp or cells.spice; run signoff run with the spec group first")
    folder = out / bench / corner
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(source / "run.sp", folder / "run.sp")
    (folder / "cells.spice").write_text(shorted((source / "cells.spice").read_text(), nets))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise NetlistError(f"{folder}/run.log: ngspice ended with {run.returncode}")
    environ = {"SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": str(TEMPS[corner]), "PATH": "/usr/bin:/bin"}
    post = subprocess.run([sys.executable, "-m", "lauwin.measure", bench, str(folder)], capture_output=True,
                          text=True, env=environ, timeout=600)
    if post.returncode != 0:
        raise NetlistError(f"{folder}: lauwin.measure {bench} failed: {post.stderr.strip()}")
    found = {}
    for line in post.stdout.splitlines():
        name, _, value = line.partition(" = ")
        found[name.strip()] = float(value)
    return found


def short_table(spec: Path, out: Path, corners: list[str], cases: list[tuple[str, set[str]]], jobs: int) -> list[list[str]]:
    from concurrent.futures import ThreadPoolExecutor

    work = [(label, nets, bench, corner) for label, nets in cases for corner in corners for bench in SHORT_BENCHES]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda item: short_run(spec, out / item[0], item[2], item[3], item[1]), work))
    figures = {(label, bench, corner): result for (label, _, bench, corner), result in zip(work, results)}
    table = []
    for corner in corners:
        for label, _ in cases:
            cells = [corner, label]
            for bench, name, _ in SHORT_FIGURES:
                value = figures[(label, bench, corner)].get(name)
                if value is None:
                    raise NetlistError(f"{out / label / bench / corner}: no {name}")
                cells.append(f"{value:.3f}")
            table.append(cells)
    return table


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m lauwin.layout.penalty", description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)
    nets = sub.add_parser("nets", help="resistance of the budgeted nets in an extracted netlist")
    nets.add_argument("netlist")
    nets.add_argument("--short-above", type=float, metavar="OHMS",
                      help="short every piece of at least OHMS, to see the wiring without the device contacts")
    table = sub.add_parser("table", help="extracted against schematic figures, five corners")
    table.add_argument("extracted", help="spec/values.csv of a signoff run")
    table.add_argument("schematic", help="printout of signoff sim --schematic for op, ac, sparam and noise")
    study = sub.add_parser("short", help="rerun a signoff run's decks with one net's wire resistors shorted at a time")
    study.add_argument("spec", help="the spec folder of a signoff run, build/signoff/NAME/spec")
    study.add_argument("out", help="a scratch folder for the runs")
    study.add_argument("--corners", default="tt,ss_hot")
    study.add_argument("--nets", default="g,x,vss,ibcg,outn,outp,vdd")
    study.add_argument("-j", "--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        if args.command == "nets":
            over = 0
            print(f"{'net':6} {'joined ohm':>10} {'worst ohm':>10} {'budget':>7}  path")
            for net, what, joined, worst, budget in lna_nets(args.netlist, args.short_above):
                print(f"{net:6} {joined:10.3f} {worst:10.3f} {budget:7.1f}  {what}")
                over += joined > budget
            return 1 if over else 0
        if args.command == "short":
            nets = [net for net in args.nets.split(",") if net]
            cases = [("none", set())] + [(net, {net}) for net in nets] + [("all", set(nets) | {"in", "ibcs", "sbg"})]
            print("corner  shorted  " + "  ".join(title for _, _, title in SHORT_FIGURES))
            for cells in short_table(Path(args.spec), Path(args.out), args.corners.split(","), cases, args.jobs):
                print("  ".join(cells))
            return 0
        table = penalty_table(run_figures(args.extracted), sim_figures(args.schematic))
        print("extracted / schematic / difference")
        print("corner   " + "  ".join(title for _, _, title in COLUMNS))
        for cells in table:
            print("  ".join(cells))
        return 0
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
