"""Wire resistance of the LNA's nets in an extracted netlist, and the extraction penalty tables."""

import argparse
import csv
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import limits
from ..limits import Corner
from ..params import number as parse_value
from ..spice import ERROR as SPICE_ERROR
from ..spice import environment, prepare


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


def statements(text: str, where: str) -> list[tuple[int, str]]:
    """Lines of a netlist with their continuations joined, each with the number of its first line."""
    joined: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{where}:{number}: a continuation line with no line before it")
            first, previous = joined[-1]
            joined[-1] = (first, previous + " " + line[1:].strip())
            continue
        joined.append((number, line))
    return joined


def read(path: str | Path) -> tuple[dict[str, list[tuple[str, str, float, int]]], list[Element]]:
    """Resistors by net, and the subcircuit instances, of a flat extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist; run signoff extract first")
    resistors: dict[str, list[tuple[str, str, float, int]]] = {}
    devices = []
    for number, line in statements(path.read_text(), str(path)):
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
    if not resistors:
        raise NetlistError(f"{path}: the netlist has no wire resistors, so it is not an extracted one; "
                           "signoff extract signoff/lna.toml writes one to build/extracted/lna.spice")
    if short_above is not None:
        resistors = {net: [(a, b, value * 1e-9 if value >= short_above else value, line) for a, b, value, line in pieces]
                     for net, pieces in resistors.items()}

    # Mcg and Mcs drain into the cascodes Mkg and Mkc, on dg and dc
    channel = slice(0, 3, 2)
    cin = terminals(devices, MIM, {"in", "x"}, "x")
    mcg_sources = terminals(devices, NFET, {"dg", "x"}, "x", channel)
    rb = terminals(devices, POLY, {"x", "vss"}, "x", slice(0, 2))
    cc_bottom = terminals(devices, MIM, {"g", "x"}, "x")
    cc_top = terminals(devices, MIM, {"g", "x"}, "g")
    mcs_gates = gates(devices, {"dc", "vss"})
    mcs_sources = terminals(devices, NFET, {"dc", "vss"}, "vss", channel)
    cb_top = terminals(devices, MIM, {"ibcg", "vss"}, "ibcg")
    mcg_gates = gates(devices, {"dg", "x"})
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
FIGURE = re.compile(r"^(op|ac|sparam|noise) ([^:]+): (.+)$")
COLUMNS = [("nf", "nf_db", "NF dB"), ("gain", "gain_db", "Gain dB"), ("f3db", "f3db_ghz", "f3db GHz"),
           ("s11", "s11_db", "S11 dB"), ("idd", "idd_ma", "idd mA")]


def configured_corners(config: str | Path) -> list[Corner]:
    """The corners of a signoff configuration, with those of the limits file that it includes."""
    try:
        return list(limits.read(config).corners)
    except limits.LimitsError as error:
        raise NetlistError(str(error)) from None


def sim_figures(path: str | Path, corners: list[str]) -> dict[tuple[str, str], float]:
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
        corner = match.group(2)
        if corner not in corners:
            raise NetlistError(f"{path}:{number}: {corner!r} is not a corner of the configuration "
                               f"({', '.join(corners)}); run signoff sim with --corner and --samples 0")
        for pair in match.group(3).split(","):
            name, _, value = pair.strip().partition("=")
            if name not in rows:
                continue
            key = (rows[name], corner)
            try:
                found_value = float(value)
            except ValueError:
                raise NetlistError(f"{path}:{number}: figure {pair.strip()!r} is not a number") from None
            if key in found:
                raise NetlistError(f"{path}:{number}: {name} at {corner} is printed twice")
            found[key] = found_value
    return found


def run_figures(path: str | Path, corners: list[str]) -> dict[tuple[str, str], float]:
    """Figures by (row, corner) from the values.csv of a signoff run, at the corners themselves.

    A sample or another point of a corner ("tt sample 3") is left out.
    """
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise NetlistError(f"{path}:1: expected the header row,where,value,unit,netlist")
    wanted = {row for row, _, _ in COLUMNS}
    found: dict[tuple[str, str], float] = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != 5:
            raise NetlistError(f"{path}:{number}: expected row,where,value,unit,netlist: {','.join(fields)}")
        row, where, value, _, netlist = fields
        if row not in wanted:
            continue
        corner = where.split(" ", 1)[0]
        if corner not in corners:
            raise NetlistError(f"{path}:{number}: {corner!r} is not a corner of the configuration ({', '.join(corners)})")
        if where != corner:
            continue

        # a row that the run took from the schematic would give no penalty at all
        if netlist != "layout":
            raise NetlistError(f"{path}:{number}: {row} at {corner} was simulated on the {netlist} netlist, not the layout")
        try:
            figure = float(value)
        except ValueError:
            raise NetlistError(f"{path}:{number}: value {value!r} is not a number") from None
        if (row, corner) in found:
            raise NetlistError(f"{path}:{number}: {row} at {corner} is listed twice")
        found[(row, corner)] = figure
    return found


def penalty_table(extracted: dict, schematic: dict, corners: list[str]) -> list[list[str]]:
    """Rows of extracted, schematic and their difference for every corner and column."""
    in_values = {corner for _, corner in extracted}
    in_log = {corner for _, corner in schematic}
    if only := sorted(in_values - in_log):
        raise NetlistError(f"corner {', '.join(only)} is in the values file but not in the sim log")
    if only := sorted(in_log - in_values):
        raise NetlistError(f"corner {', '.join(only)} is in the sim log but not in the values file")
    if absent := [corner for corner in corners if corner not in in_values]:
        raise NetlistError(f"corner {', '.join(absent)} of the configuration is in neither the values file nor the sim log")

    table = []
    for corner in corners:
        cells = [corner]
        for row, _, _ in COLUMNS:
            for source, where in ((extracted, "values file"), (schematic, "sim log")):
                if (row, corner) not in source:
                    raise NetlistError(f"{row} at {corner} is missing from the {where}")
            after, before = extracted[(row, corner)], schematic[(row, corner)]
            cells.append(f"{after:.2f} / {before:.2f} / {after - before:+.2f}")
        table.append(cells)
    return table


# The one-net-shorted study reruns signoff's own decks of a run with one net's wire resistors at
# 1 milliohm, one ngspice thread a run.
SHORT_BENCHES = ("op", "ac", "noise")
SHORT_FIGURES = [("noise", "nf_db", "NF dB"), ("ac", "gain_db", "Gain dB"), ("ac", "f3db_ghz", "f3db GHz"),
                 ("op", "idd_ma", "idd mA")]
MEASURED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def shorted(text: str, nets: set[str] | None, where: str = "cells.spice") -> str:
    """The extracted cells with every wire resistor of `nets` at 1 milliohm, or of every net with None.

    A wire resistor joins two pieces of one net. Each net named must have at least one.
    """
    lines, found = [], set()
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if fields and fields[0][0] in "Rr" and len(fields) >= 3 and net_of(fields[1]) == net_of(fields[2]):
            net = net_of(fields[1])
            if nets is None or net in nets:
                if len(fields) != 4:
                    raise NetlistError(f"{where}:{number}: a wire resistor needs a name, two nodes and a value: {line.strip()}")
                line = " ".join(fields[:3] + ["1m"])
                found.add(net)
        lines.append(line)
    if nets is None and not found:
        raise NetlistError(f"{where}: no wire resistors to short")
    if nets and (missing := sorted(nets - found)):
        raise NetlistError(f"{where}: net {', '.join(missing)} has no wire resistors to short")
    return "\n".join(lines) + "\n"


def short_run(spec: Path, out: Path, bench: str, corner: str, nets: set[str] | None, temp: float) -> dict[str, float]:
    """One bench at one corner of a signoff run, rerun with `nets` shorted, and its figures."""
    source = spec / bench / corner
    if not (source / "run.sp").is_file() or not (source / "cells.spice").is_file():
        raise NetlistError(f"{source}: no run.sp or cells.spice; run signoff run with the spec group first")
    folder = out / bench / corner
    if folder.exists():
        shutil.rmtree(folder)
    prepare(folder)
    shutil.copy(source / "run.sp", folder / "run.sp")
    (folder / "cells.spice").write_text(shorted((source / "cells.spice").read_text(), nets, str(source / "cells.spice")))

    if not shutil.which("ngspice"):
        raise NetlistError("ngspice is not on the path")
    try:
        run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                             env=environment(folder))
    except subprocess.TimeoutExpired:
        raise NetlistError(f"{folder}: ngspice did not finish in 600 s") from None
    log = run.stdout + run.stderr
    (folder / "run.log").write_text(log)
    if run.returncode != 0:
        raise NetlistError(f"{folder}/run.log: ngspice ended with {run.returncode}")
    if errors := [line.strip() for line in log.splitlines() if SPICE_ERROR.search(line)]:
        raise NetlistError(f"{folder}/run.log: {errors[0]}")

    environ = environment(folder) | {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner, "SIGNOFF_TEMP": f"{temp:g}"}
    try:
        post = subprocess.run([sys.executable, "-m", "lauwin.measure", bench, str(folder)], capture_output=True,
                              text=True, env=environ, timeout=600)
    except subprocess.TimeoutExpired:
        raise NetlistError(f"{folder}: lauwin.measure {bench} did not finish in 600 s") from None
    if post.returncode != 0:
        raise NetlistError(f"{folder}: lauwin.measure {bench} failed: {post.stderr.strip()}")
    found = {}
    for line in post.stdout.splitlines():
        match = MEASURED.match(line)
        try:
            found[match[1]] = float(match[2])
        except (TypeError, ValueError):
            raise NetlistError(f"{folder}: lauwin.measure {bench} printed {line!r}") from None
    return found


def short_table(spec: Path, out: Path, corners: list[str], cases: list[tuple[str, set[str] | None]],
                temps: dict[str, float], jobs: int) -> list[list[str]]:
    """Rows of corner, case and figures, corners in the order given and the cases of each in theirs."""
    labels = [label for label, _ in cases]
    if len(set(labels)) != len(labels):
        raise NetlistError(f"a case label is given twice: {', '.join(labels)}")
    if unknown := [corner for corner in corners if corner not in temps]:
        raise NetlistError(f"corner {', '.join(unknown)} is not in the configuration")

    work = [(label, nets, bench, corner) for label, nets in cases for corner in corners for bench in SHORT_BENCHES]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda item: short_run(spec, out / item[0], item[2], item[3], item[1], temps[item[3]]),
                                work))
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
    table = sub.add_parser("table", help="extracted against schematic figures at every corner of the configuration")
    table.add_argument("extracted", help="spec/values.csv of a signoff run")
    table.add_argument("schematic", help="printout of signoff sim --schematic for op, ac, sparam and noise")
    table.add_argument("--config", default="signoff/lna.toml", help="the signoff configuration whose corners to pair")
    study = sub.add_parser("short", help="rerun a signoff run's decks with one net's wire resistors shorted at a time")
    study.add_argument("spec", help="the spec folder of a signoff run, build/signoff/NAME/spec")
    study.add_argument("out", help="a scratch folder for the runs")
    study.add_argument("--config", default="signoff/lna.toml", help="the signoff configuration of the run")
    study.add_argument("--corners", default="tt,ss_hot")
    study.add_argument("--nets", default="g,x,vss,ibcg,outn,outp,vdd")
    study.add_argument("-j", "--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        if args.command == "nets":
            rows = lna_nets(args.netlist, args.short_above)
            print(f"{'net':6} {'joined ohm':>10} {'worst ohm':>10} {'budget':>7}  {'verdict':7}  path")
            for net, what, joined, worst, budget in rows:
                verdict = "over" if joined > budget else "within"
                print(f"{net:6} {joined:10.3f} {worst:10.3f} {budget:7.1f}  {verdict:7}  {what}")
            over = sum(joined > budget for _, _, joined, _, budget in rows)
            print(f"{over} of {len(rows)} paths over their budgets")
            return 1 if over else 0

        corners = configured_corners(args.config)
        names = [corner.name for corner in corners]
        if args.command == "short":
            chosen = [corner for corner in args.corners.split(",") if corner]
            if unknown := [corner for corner in chosen if corner not in names]:
                raise NetlistError(f"corner {', '.join(unknown)} is not in {args.config} ({', '.join(names)})")
            nets = [net for net in args.nets.split(",") if net]
            cases = [("none", set())] + [(net, {net}) for net in nets] + [("all", None)]
            temps = {corner.name: corner.temp for corner in corners}
            rows = short_table(Path(args.spec), Path(args.out), chosen, cases, temps, args.jobs)
            print("corner  shorted  " + "  ".join(title for _, _, title in SHORT_FIGURES))
            for cells in rows:
                print("  ".join(cells))
            return 0

        rows = penalty_table(run_figures(args.extracted, names), sim_figures(args.schematic, names), names)
        print("extracted / schematic / difference")
        print("corner   " + "  ".join(title for _, _, title in COLUMNS))
        for cells in rows:
            print("  ".join(cells))
        return 0
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
