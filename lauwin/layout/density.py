"""Current density of every wire and via stack of the built LNA against the kit's 90 C limits.

We recover the nets from the layout's metal and cuts, name them from the port labels and the
transistor pins, and judge each wire's width and each via stack's cut count against 1.5 times
the largest current of its net over the corners. Inside the transistors each strap is judged
against its fingers' share of the device current.
"""

import argparse
import datetime
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import limits as limits_file
from .. import params, spice
from . import layers
from .part import read_top

# DCCURRENTDENSITY AVERAGE at Tj = 90 C from the kit's technology LEF,
# $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef.
# li1 and licon have no entry there, so they are unrated.
PER_UM = {layers.MET1: 2.8, layers.MET2: 2.8, layers.MET3: 6.8, layers.MET4: 6.8}
PER_CUT = {layers.MCON: 0.36, layers.VIA: 0.29, layers.VIA2: 0.48, layers.VIA3: 0.48}
FACTOR = 1.5

METALS = [layers.LI, layers.MET1, layers.MET2, layers.MET3, layers.MET4]
JOINS = {layers.MCON: (layers.LI, layers.MET1), layers.VIA: (layers.MET1, layers.MET2),
         layers.VIA2: (layers.MET2, layers.MET3), layers.VIA3: (layers.MET3, layers.MET4)}
NAMES = {layers.LI: "li1", layers.MET1: "met1", layers.MET2: "met2", layers.MET3: "met3", layers.MET4: "met4",
         layers.MCON: "mcon", layers.VIA: "via", layers.VIA2: "via2", layers.VIA3: "via3"}

# the pins that name the nets without a port label, and the device currents
TRANSISTORS = {
    "mkg": {"channel": {"outp", "dg"}, "gate": "vkg"},
    "mcg": {"channel": {"dg", "x"}, "gate": "ibcg"},
    "mkc": {"channel": {"outn", "dc"}, "gate": "vkc"},
    "mcs": {"channel": {"dc", "vss"}, "gate": "g"},
    "mbg": {"channel": {"ibcg", "sbg"}, "gate": "ibcg"},
    "mkbs": {"channel": {"ibcs", "dbs"}, "gate": "vkc"},
    "mbs": {"channel": {"dbs", "vss"}, "gate": "ibcs"},
}

# which simulated current each net and device carries
NET_CURRENT = {"vdd": "idd", "vss": "idd", "outp": "mkg", "dg": "mcg", "x": "mcg", "outn": "mkc", "dc": "mcs",
               "ibcg": "mbg", "sbg": "mbg", "ibcs": "mkbs", "dbs": "mbs", "vkg": "rkg1", "vkc": "rkc1",
               "g": None, "in": None}
DEVICES = ("mcg", "mcs", "mbg", "mbs", "mkg", "mkc", "mkbs")
FIGURES = ("idd_ma", "vdd_pin_ma", "vss_pin_ma", "ibcg_pin_ma", "ibcs_pin_ma",
           "mcg_ma", "mcs_ma", "mbg_ma", "mbs_ma", "mkg_ma", "mkc_ma", "mkbs_ma", "rkg1_ma", "rkc1_ma")
NAMES_MA = tuple(name.removesuffix("_ma") for name in FIGURES)

# The simulated currents obey Kirchhoff's law to a few parts per million (junction leakage at
# 125 C and the 6-digit file). We allow 1e-3, which stays under the share of either divider in
# the vdd pin (0.50 % at ss_hot), so a divider probe that reads nothing still fails.
KIRCHHOFF = 1e-3

# the replicas and the finger counts that set each branch from its pin
MIRRORS = {"cg": ("ibcg_pin", "nf_cg", "nf_bg"), "cs": ("ibcs_pin", "nf_cs", "nf_bs")}

# The dividers have no replica. Their sum is held against the vdd pin by agree() instead.
DIVIDERS = {"vkg": "rkg1", "vkc": "rkc1"}

# At tt on lna.param (45/5 and 70/5 fingers) Mcg runs 0.960 times its replica ratio times its pin
# current and Mcs 1.014 times. The cascodes hold both drains near the replicas' V_DS, and Mkbs gives
# Mbs the V_DS of Mcs. The other corners sit from 0.94 to 1.06. A branch is accepted from 0.8 to 1.6
# times, so Mcg sits 1.20 times inside the band and Mcs 1.27 times. A factor of 2 in either branch
# lands at least 1.20 times outside, and a swap of the branches reads 4.0 on outp and 0.24 on outn.
MIRROR_BAND = (0.8, 1.6)
REPLICA_CORNER = "tt"

# the currents file is written to 6 significant digits
ROUNDING = 1e-5

# A box covered by cuts, with no gap or overhang over this, is a via pad or tie strip and is
# judged by its cuts. Current along a strip is shared with the metal that its cuts join.
PAD_MARGIN = 0.4
BENCH = Path(__file__).resolve().parents[2] / "designs/lna/benches/currents.sp"


class DensityError(RuntimeError):
    pass


# currents

def simulate(netlist: str | Path, config: str | Path, folder: str | Path) -> tuple[dict[str, dict[str, float]], list[str]]:
    """The bench's currents in mA at every corner of a signoff configuration, checked two ways.

    Returns the currents by corner and the lines of the replica comparison.
    """
    netlist, folder = Path(netlist), Path(folder)
    corners = limits_file.read(config).corners
    if REPLICA_CORNER not in [corner.name for corner in corners]:
        raise DensityError(f"{config}: no {REPLICA_CORNER} corner, where the branches are checked against their replicas")
    sizes = replica_sizes(netlist)
    found = {}
    for corner in corners:
        run = folder / corner.name
        run.mkdir(parents=True, exist_ok=True)
        deck = run / "currents.sp"
        deck.write_text(spice.bench_deck(BENCH, spice.corner_header(corner), netlist))
        values = spice.run(deck, run, FIGURES)
        found[corner.name] = {name.removesuffix("_ma"): values[name] for name in FIGURES}
        agree(found[corner.name], f"{deck} at {corner.name}")
    lines = replica(found[REPLICA_CORNER], sizes, f"{netlist} at {REPLICA_CORNER}")
    return found, lines


def agree(values: dict[str, float], where: str) -> None:
    """Kirchhoff's current law between the pins and the devices, to catch a wrong probe."""
    for name, value in values.items():
        if value < 0:
            raise DensityError(f"{where}: {name} is {value:.5g} mA, flowing the wrong way")
    pairs = [("vdd pin", values["vdd_pin"], "mkg + mkc + rkg1 + rkc1",
              values["mkg"] + values["mkc"] + values["rkg1"] + values["rkc1"]),
             ("vss pin", values["vss_pin"], "idd", values["idd"]),
             ("idd", values["idd"], "vdd pin + mbg + mbs", values["vdd_pin"] + values["mbg"] + values["mbs"]),
             ("mkg", values["mkg"], "mcg", values["mcg"]),
             ("mkc", values["mkc"], "mcs", values["mcs"]),
             ("mkbs", values["mkbs"], "mbs", values["mbs"]),
             ("ibcg pin", values["ibcg_pin"], "mbg", values["mbg"]),
             ("ibcs pin", values["ibcs_pin"], "mkbs", values["mkbs"])]
    for name, value, other, expected in pairs:
        if not math.isclose(value, expected, rel_tol=KIRCHHOFF, abs_tol=1e-6):
            raise DensityError(f"{where}: {name} {value:.5g} mA against {other} {expected:.5g} mA")


def replica_sizes(netlist: str | Path) -> dict[str, float]:
    """The finger counts of the branches and their replicas, from the netlist's .param lines."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise DensityError(f"{netlist}: no such netlist")
    wanted = {name for _, *counts in MIRRORS.values() for name in counts}
    found = {}
    for line in spice.logical_lines(netlist.read_text()):
        match = re.fullmatch(r"\s*\.param\s+(\w+)\s*=\s*(\S+)\s*", line, re.I)
        if not match or match[1].lower() not in wanted:
            continue
        name = match[1].lower()
        if name in found:
            raise DensityError(f"{netlist}: .param {name} is given twice")
        try:
            value = params.number(match[2])
        except ValueError:
            raise DensityError(f"{netlist}: .param {name} = {match[2]} is not a number") from None
        if not value > 0:
            raise DensityError(f"{netlist}: .param {name} = {match[2]} is not a finger count")
        found[name] = value
    if missing := sorted(wanted - set(found)):
        raise DensityError(f"{netlist}: no .param {', '.join(missing)}, so the replica ratios are unknown")
    return found


def from_pins(values: dict[str, float], sizes: dict[str, float]) -> tuple[dict, dict]:
    """Each net's and device's current from the pin currents and the replica ratios alone.

    The divider nets are left out, because no pin and no replica sets their current.
    """
    branch = {name: sizes[fingers] / sizes[replica_fingers] * values[pin]
              for name, (pin, fingers, replica_fingers) in MIRRORS.items()}
    cg_pin, cs_pin = values["ibcg_pin"], values["ibcs_pin"]
    supply = branch["cg"] + branch["cs"] + cg_pin + cs_pin
    nets = {"vdd": supply, "vss": supply, "outp": branch["cg"], "dg": branch["cg"], "x": branch["cg"],
            "outn": branch["cs"], "dc": branch["cs"], "ibcg": cg_pin, "sbg": cg_pin, "ibcs": cs_pin, "dbs": cs_pin,
            "g": None, "in": None}
    devices = {"mcg": branch["cg"], "mcs": branch["cs"], "mbg": cg_pin, "mbs": cs_pin,
               "mkg": branch["cg"], "mkc": branch["cs"], "mkbs": cs_pin}
    return nets, devices


def replica(values: dict[str, float], sizes: dict[str, float], where: str) -> list[str]:
    """Every net and device current against its value from the pins, one line each."""
    nets, devices = from_pins(values, sizes)
    covered = set(nets) | set(DIVIDERS)
    if covered != set(NET_CURRENT) or set(nets) & set(DIVIDERS):
        raise DensityError(f"{where}: the nets from the pins and the dividers ({', '.join(sorted(covered))}) "
                           f"are not those of the bench ({', '.join(sorted(NET_CURRENT))})")
    if set(devices) != set(DEVICES):
        raise DensityError(f"{where}: the devices from the pins ({', '.join(sorted(devices))}) are not those "
                           f"of the bench ({', '.join(sorted(DEVICES))})")
    low, high = MIRROR_BAND
    pairs = ([("net", net, NET_CURRENT[net], nets.get(net)) for net in NET_CURRENT]
             + [("device", device, device, devices[device]) for device in DEVICES])
    lines = []
    for kind, name, source, value in pairs:
        if name in DIVIDERS and kind == "net":
            if source != DIVIDERS[name]:
                raise DensityError(f"{where}: net {name} takes {source or 'no DC'}, "
                                   f"not its divider current {DIVIDERS[name]}")
            lines.append(f"net {name}: {source} {values[source]:.5g} mA, a divider, held only by the vdd pin sum")
            continue
        if value is None or source is None:
            if value is not None or source is not None:
                have = "no DC" if source is None else f"{source} ({values[source]:.5g} mA)"
                want = "no DC" if value is None else f"{value:.5g} mA"
                raise DensityError(f"{where}: {kind} {name} takes {have}, but its pins give it {want}")
            lines.append(f"{kind} {name}: no DC")
            continue
        ratio = values[source] / value if value > 0 else math.inf
        line = f"{kind} {name}: {source} {values[source]:.5g} mA, {ratio:.3f} times {value:.5g} mA from the pins"
        if not low <= ratio <= high:
            raise DensityError(f"{where}: {line}, outside {low:g} to {high:g}")
        lines.append(line)
    return lines


def largest(per_corner: dict[str, dict[str, float]]) -> dict[str, tuple[float, str]]:
    """Each figure's largest value over the corners, with the corner."""
    found = {}
    for corner, values in per_corner.items():
        for name, value in values.items():
            if name not in found or value > found[name][0]:
                found[name] = (value, corner)
    return found


def write_currents(path: str | Path, per_corner: dict[str, dict[str, float]], netlist: str | Path,
                   config: str | Path, notes=()) -> None:
    top = largest(per_corner)
    lines = ["# currents of the LNA at its operating point in mA, from " + BENCH.name,
             f'config = "{config}"',
             f'netlist = "{netlist}"',
             f'made = "{datetime.datetime.now(datetime.UTC).strftime("%Y-%m-%d %H:%M UTC")}"', ""]
    if notes:
        lines += [f"# {note}" for note in notes] + [""]
    lines += ["# largest over the corners, where the gate and capacitor nets carry no DC", "[net]"]
    for net, source in NET_CURRENT.items():
        value, corner = top[source] if source else (0.0, "all")
        lines.append(f'{net} = {{ ma = {value:.6g}, corner = "{corner}" }}')
    lines += ["", "[device]"]
    for device in DEVICES:
        value, corner = top[device]
        lines.append(f'{device} = {{ ma = {value:.6g}, corner = "{corner}" }}')
    for corner, values in per_corner.items():
        lines += ["", f"[corner.{corner}]"] + [f"{name} = {value:.6g}" for name, value in values.items()]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


@dataclass(frozen=True)
class Current:
    ma: float
    corner: str


def is_current(value) -> bool:
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value) and value >= 0


def read_corners(path: Path, data: dict) -> dict[str, dict[str, float]]:
    """The [corner.*] tables, each a full set of figures that obeys Kirchhoff's law."""
    tables = data.get("corner")
    if not isinstance(tables, dict) or not tables:
        raise DensityError(f"{path}: no [corner.NAME] tables, so its currents can't be traced")
    corners = {}
    for corner, table in tables.items():
        where = f"{path}: [corner.{corner}]"
        if not isinstance(table, dict):
            raise DensityError(f"{where} is not a table")
        if missing := [name for name in NAMES_MA if name not in table]:
            raise DensityError(f"{where} has no {', '.join(missing)}")
        if extra := sorted(set(table) - set(NAMES_MA)):
            raise DensityError(f"{where} has unknown entries {', '.join(extra)}")
        for name, value in table.items():
            if not is_current(value):
                raise DensityError(f"{where} {name} = {value!r} is not a current of at least 0")
        corners[corner] = {name: float(table[name]) for name in NAMES_MA}
        agree(corners[corner], where)
    return corners


def traced(path: Path, kind: str, key: str, entry: Current, source: str | None,
           corners: dict[str, dict[str, float]]) -> None:
    """An entry must be the largest of its figure over the corners, at a corner where that occurs."""
    where = f"{path}: [{kind}] {key}"
    if source is None:
        if entry.ma != 0:
            raise DensityError(f"{where} has ma = {entry.ma:g}, but {key} carries no DC")
        return
    if entry.ma == 0:
        raise DensityError(f"{where} has ma = 0, but {key} carries DC ({source})")
    value, corner = largest({name: {source: values[source]} for name, values in corners.items()})[source]
    if not math.isclose(entry.ma, value, rel_tol=ROUNDING):
        raise DensityError(f"{where} has ma = {entry.ma:g}, but the largest {source} is {value:g} mA at {corner}")
    if entry.corner not in corners:
        raise DensityError(f"{where} names corner {entry.corner}, which has no [corner.{entry.corner}] table")
    if not math.isclose(corners[entry.corner][source], value, rel_tol=ROUNDING):
        raise DensityError(f"{where} names corner {entry.corner}, where {source} is "
                           f"{corners[entry.corner][source]:g} mA, not its largest {value:g} mA (at {corner})")


def read_currents(path: str | Path, config: str | Path | None = None) -> tuple[dict[str, Current], dict[str, Current]]:
    """The [net] and [device] tables of a currents file, each entry traced to its [corner.*] tables.

    With a signoff configuration, the file must hold exactly its corners.
    """
    path = Path(path)
    if not path.is_file():
        raise DensityError(f"{path}: no such currents file (make check writes it)")
    try:
        data = tomllib.loads(path.read_text())
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DensityError(f"{path}: not a currents file ({error})") from None
    tables = []
    for name, wanted in (("net", NET_CURRENT), ("device", DEVICES)):
        table = data.get(name)
        if not isinstance(table, dict):
            raise DensityError(f"{path}: no [{name}] table")
        found = {}
        for key in wanted:
            entry = table.get(key)
            if not isinstance(entry, dict) or set(entry) != {"ma", "corner"}:
                raise DensityError(f"{path}: [{name}] needs {key} = {{ ma = ..., corner = ... }}")
            value = entry["ma"]
            if not is_current(value):
                raise DensityError(f"{path}: [{name}] {key} has ma = {value!r}, not a current of at least 0")
            found[key] = Current(float(value), str(entry["corner"]))
        if extra := set(table) - set(wanted):
            raise DensityError(f"{path}: [{name}] has unknown entries {', '.join(sorted(extra))}")
        tables.append(found)
    nets, devices = tables

    for key in ("config", "netlist"):
        if not isinstance(data.get(key), str) or not data[key]:
            raise DensityError(f"{path}: no {key} = \"...\", the {key} that the currents came from")
    corners = read_corners(path, data)
    if config is not None:
        wanted = [corner.name for corner in limits_file.read(config).corners]
        missing, extra = [name for name in wanted if name not in corners], [name for name in corners if name not in wanted]
        differences = [f"{verb} {', '.join(names)}" for verb, names in (("lacks", missing), ("adds", extra)) if names]
        if differences:
            raise DensityError(f"{path}: against the corners of {config}, it {' and '.join(differences)} "
                               "(make check simulates them again)")
    for net, entry in nets.items():
        traced(path, "net", net, entry, NET_CURRENT[net], corners)
    for device, entry in devices.items():
        traced(path, "device", device, entry, device, corners)
    return nets, devices


# layout

@dataclass
class Cut:
    layer: tuple[int, int]
    box: db.Box
    owner: str
    lower: int = -1
    upper: int = -1


@dataclass
class Metal:
    """Merged polygons of one layer with a coarse grid index."""

    polygons: list[db.Polygon]
    grid: dict = field(default_factory=dict)
    STEP = 10000

    def __post_init__(self):
        for index, polygon in enumerate(self.polygons):
            box = polygon.bbox()
            for i in range(box.left // self.STEP, box.right // self.STEP + 1):
                for j in range(box.bottom // self.STEP, box.top // self.STEP + 1):
                    self.grid.setdefault((i, j), []).append(index)

    def at(self, point: db.Point) -> int:
        for index in self.grid.get((point.x // self.STEP, point.y // self.STEP), []):
            polygon = self.polygons[index]
            if polygon.bbox().contains(point) and polygon.inside(point):
                return index
        return -1


class Block:
    """The nets of a built layout: metal, cuts, labels and transistor pins."""

    def __init__(self, path: str | Path, transistors: dict = TRANSISTORS):
        path = Path(path)
        self.path = path
        layout, top = read_top(path, DensityError)
        self.layout, self.top, self.dbu = layout, top, layout.dbu

        self.metal = {layer: Metal(list(self.region(layer).merged().each())) for layer in METALS}
        if not any(self.metal[layer].polygons for layer in PER_UM):
            raise DensityError(f"{path}: no metal in {self.top.name}")
        self.transistors = transistors
        self.cuts = self.read_cuts()
        self.top_boxes = {layer: self.own_boxes(layer) for layer in PER_UM}
        self.group = self.connect()
        self.names = self.name_nets()

    def region(self, layer) -> db.Region:
        index = self.layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))

    def own_boxes(self, layer) -> list[db.Polygon]:
        """The top cell's own shapes on a layer: boxes from the router, any other shape as drawn."""
        index = self.layout.find_layer(*layer)
        return [] if index is None else [shape.polygon for shape in self.top.shapes(index).each() if shape.polygon]

    def um(self, point: db.Point) -> str:
        return f"({point.x * self.dbu:.2f}, {point.y * self.dbu:.2f}) um"

    def read_cuts(self) -> list[Cut]:
        # via3 over capm lands on the MIM top plate, not on met3, and carries no DC
        plates = self.region(layers.CAPM)
        cuts = []
        for layer, (lower, upper) in JOINS.items():
            index = self.layout.find_layer(*layer)
            if index is None:
                continue
            for item in self.top.begin_shapes_rec(index).each():
                box = item.shape().bbox().transformed(item.trans())
                if layer == layers.VIA3 and not plates.is_empty() and plates.interacting(db.Region(box)).count():
                    continue
                path = item.path()
                owner = path[0].inst().cell.name + "@" + str(path[0].inst().trans) if path else ""
                cut = Cut(layer, box, owner, self.metal[lower].at(box.center()), self.metal[upper].at(box.center()))
                if cut.lower < 0 or cut.upper < 0:
                    missing = NAMES[lower] if cut.lower < 0 else NAMES[upper]
                    raise DensityError(f"{self.path}: {NAMES[layer]} cut at {self.um(box.center())} has no {missing}")
                cuts.append(cut)
        return cuts

    def connect(self) -> dict[tuple, tuple]:
        """The group (net) of every polygon, joined through the cuts."""
        parent = {(layer, index): (layer, index) for layer in METALS for index in range(len(self.metal[layer].polygons))}

        def root(key):
            while parent[key] != key:
                parent[key] = parent[parent[key]]
                key = parent[key]
            return key

        for cut in self.cuts:
            lower, upper = JOINS[cut.layer]
            a, b = root((lower, cut.lower)), root((upper, cut.upper))
            if a != b:
                parent[a] = b
        return {key: root(key) for key in parent}

    def transistor(self, instance) -> dict:
        """Columns (li1 over diffusion, left to right) and gate li1 of one transistor instance."""
        trans = instance.trans
        cell = instance.cell

        def shapes(layer):
            index = self.layout.find_layer(*layer)
            return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).transformed(trans)

        diffusion, poly, li = shapes(layers.DIFF), shapes(layers.POLY), shapes(layers.LI).merged()
        columns = sorted(li.interacting(diffusion).each(), key=lambda polygon: polygon.bbox().center().x)
        gates = list((li - li.interacting(diffusion)).interacting(poly).each())
        if len(columns) < 2 or not gates:
            raise DensityError(f"{self.path}: transistor {cell.name} has {len(columns)} source and drain columns "
                               f"and {len(gates)} gate contacts")
        return {"columns": columns, "gates": gates}

    def group_at(self, layer, polygon: db.Polygon) -> tuple:
        index = self.metal[layer].at(polygon.bbox().center())
        if index < 0:
            raise DensityError(f"{self.path}: no {NAMES[layer]} at {self.um(polygon.bbox().center())}")
        return self.group[(layer, index)]

    def name_nets(self) -> dict[tuple, str]:
        names: dict[tuple, str] = {}
        where: dict[str, str] = {}

        def give(group, name, reason):
            if names.get(group, name) != name:
                raise DensityError(f"{self.path}: one net is both {names[group]} ({where[names[group]]}) "
                                   f"and {name} ({reason})")
            for other, known in names.items():
                if known == name and other != group:
                    raise DensityError(f"{self.path}: {name} is split: {where[name]} and {reason} are not joined")
            names[group] = name
            where.setdefault(name, reason)

        # port labels
        for metal in METALS:
            index = self.layout.find_layer(*layers.LABEL_OF[metal])
            if index is None:
                continue
            for item in self.top.begin_shapes_rec(index).each():
                if not item.shape().is_text():
                    continue
                text = item.shape().text.transformed(item.trans())
                polygon = self.metal[metal].at(text.position())
                if polygon < 0:
                    raise DensityError(f"{self.path}: label {text.string} at {self.um(text.position())} "
                                       f"is off the {NAMES[metal]}")
                give(self.group[(metal, polygon)], text.string, f"label at {self.um(text.position())}")

        # transistor pins: the channel's unlabelled side and the gate take their expected names
        found = {instance.cell.name: instance for instance in self.top.each_inst()}
        self.devices = {}
        pending = []
        for name, pins in self.transistors.items():
            if name not in found:
                raise DensityError(f"{self.path}: no transistor cell {name} in {self.top.name}")
            device = self.transistor(found[name])
            self.devices[name] = device
            channel = {self.group_at(layers.LI, column) for column in device["columns"]}
            gate = {self.group_at(layers.LI, polygon) for polygon in device["gates"]}
            if len(channel) != 2 or len(gate) != 1:
                raise DensityError(f"{self.path}: {name} has {len(channel)} channel nets and {len(gate)} gate nets, "
                                   "not 2 and 1")
            pending.append((name, pins, channel, gate.pop()))

        # A channel with no label on either side waits until another device names one, as dg
        # and dc are named by the cascodes.
        while pending:
            ready = [item for item in pending if any(group in names for group in item[2])]
            if not ready:
                raise DensityError(f"{self.path}: neither channel net of {pending[0][0]} has a label, "
                                   "so neither can be named")
            for name, pins, channel, gate in ready:
                known = {names[group] for group in channel if group in names}
                if known - pins["channel"]:
                    raise DensityError(f"{self.path}: the channel of {name} reaches "
                                       f"{', '.join(sorted(known - pins['channel']))}, "
                                       f"not {' and '.join(sorted(pins['channel']))}")
                for group in channel:
                    if group not in names:
                        give(group, (pins["channel"] - known).pop(), f"{name} channel")
                give(gate, pins["gate"], f"{name} gate")
            pending = [item for item in pending if item not in ready]

        unnamed = [key for key, group in self.group.items() if group not in names and key[0] != layers.LI]
        if unnamed:
            layer, index = unnamed[0]
            center = self.metal[layer].polygons[index].bbox().center()
            raise DensityError(f"{self.path}: the {NAMES[layer]} at {self.um(center)} is on no named net; "
                               "label it or tie it to a pin")
        return names

    def net(self, layer, index: int) -> str:
        return self.names.get(self.group[(layer, index)], "")


# checks

@dataclass
class Finding:
    net: str
    kind: str  # wire, stack or strap
    layer: tuple[int, int]
    place: str
    have: float  # um of width or cuts
    need: float
    current: float  # mA before the factor
    what: str = ""
    device: str = ""
    wider: bool = False  # no narrower place found than `have`

    @property
    def ratio(self) -> float:
        return self.need / self.have if self.have else math.inf

    @property
    def over(self) -> bool:
        return self.have < self.need - 1e-9

    def describe(self) -> str:
        unit = "um" if self.kind != "stack" else "cuts"
        cuts = math.ceil(self.need - 1e-9)
        have = f"{'over ' * self.wider}{self.have:.3f} um" if unit == "um" else f"{self.have:g} cut{'s' * (self.have != 1)}"
        need = f"{self.need:.3f} um" if unit == "um" else f"{cuts} cut{'s' * (cuts != 1)}"
        subject = f"{self.what} " if self.what else ""
        return (f"{self.net} {subject}{NAMES[self.layer]} {self.kind} at {self.place}: {have}, "
                f"needs {need} for {FACTOR:g} x {self.current:.3g} mA ({self.ratio:.2f} of its limit)")


def need_width(current: float, layer) -> float:
    return FACTOR * current / PER_UM[layer]


def need_cuts(current: float, layer) -> float:
    return FACTOR * current / PER_CUT[layer]


def is_pad(box: db.Box, cuts: list[db.Box], margin: int) -> bool:
    """A box covered by cuts end to end: no gap between cut rows and no overhang over `margin`."""
    inside = [cut for cut in cuts if box.contains(cut.p1) and box.contains(cut.p2)]
    if not inside:
        return False
    for edges in ({cut.left for cut in inside}, {cut.bottom for cut in inside}):
        ordered = sorted(edges)
        if any(later - earlier > margin for earlier, later in zip(ordered, ordered[1:])):
            return False
    span = db.Box()
    for cut in inside:
        span += cut
    return span.enlarged(margin, margin).contains(box.p1) and span.enlarged(margin, margin).contains(box.p2)


def wires(block: Block, nets: dict[str, Current]) -> list[Finding]:
    """The narrowest place of each routed wire, from a width check on the net's whole metal."""
    dbu = block.dbu
    own_cuts = {}
    for cut in block.cuts:
        if not cut.owner:
            own_cuts.setdefault(cut.layer, []).append(cut.box)
    adjacent = {metal: [cut for cut, pair in JOINS.items() if metal in pair] for metal in PER_UM}
    found = []
    for layer in PER_UM:
        cuts = [box for cut in adjacent[layer] for box in own_cuts.get(cut, [])]
        metal = block.metal[layer]
        by_net: dict[str, list] = {}
        for box in block.top_boxes[layer]:
            if box.is_box() and is_pad(box.bbox(), cuts, round(PAD_MARGIN / dbu)):
                continue
            inner = db.Region(box).sized(-1)
            index = metal.at(box.bbox().center() if box.is_box() or inner.is_empty()
                             else next(next(inner.each()).each_point_hull()))
            net = block.net(layer, index) if index >= 0 else ""
            by_net.setdefault(net, []).append(box)
        for net, boxes in sorted(by_net.items()):
            found += judge_wires(block, layer, net, boxes, nets[net].ma)
    return found


def judge_wires(block: Block, layer, net: str, boxes: list, current: float) -> list[Finding]:
    """Effective width of each box within the merged metal of its net, one finding per box."""
    if current <= 0:
        return []
    dbu = block.dbu
    metal = block.metal[layer]
    whole = db.Region([polygon for index, polygon in enumerate(metal.polygons) if block.net(layer, index) == net])
    need = need_width(current, layer)
    reach = max(4 * need, 1.0)
    pairs = [(pair.distance() * dbu, pair.polygon(0)) for pair in
             whole.width_check(round(reach / dbu), False, db.Metrics.Projection).each()]
    found = []
    for box in boxes:
        area = db.Region(box)
        widths = [(distance, polygon.bbox().center()) for distance, polygon in pairs
                  if polygon.bbox().overlaps(area.bbox()) and (area & db.Region(polygon)).area() > 0]
        width, place = min(widths, key=lambda pair: pair[0]) if widths else (reach, area.bbox().center())
        found.append(Finding(net, "wire", layer, block.um(place), width, need, current, wider=not widths))
    return found


def stacks(block: Block, nets: dict[str, Current]) -> list[Finding]:
    """Every stack: the cuts of one layer that join the same two metal shapes."""
    grouped: dict[tuple, list[Cut]] = {}
    for cut in block.cuts:
        grouped.setdefault((cut.layer, cut.lower, cut.upper), []).append(cut)
    owners_nets: dict[str, set] = {}
    for (layer, lower, _), cuts in grouped.items():
        for owner in {cut.owner for cut in cuts}:
            owners_nets.setdefault(owner, set()).add(block.net(JOINS[layer][0], lower))

    found = []
    for (layer, lower, upper), cuts in grouped.items():
        net = block.net(JOINS[layer][0], lower)
        owners = {cut.owner for cut in cuts}
        if all(owner.split("@")[0] in block.transistors for owner in owners):
            continue  # judged with the straps
        if owners == {""} or len(owners) > 1:
            current, what = nets[net].ma, ""
        else:
            # a device's own contacts carry no more than the smaller of its nets' currents
            owner = owners.pop()
            current = min(nets[name].ma for name in owners_nets[owner])
            what = owner.split("@")[0]
        if current <= 0:
            continue
        span = db.Box()
        for cut in cuts:
            span += cut.box
        found.append(Finding(net, "stack", layer, block.um(span.center()), len(cuts), need_cuts(current, layer),
                             current, what))
    return found


def straps(block: Block, devices: dict[str, Current]) -> list[Finding]:
    """Each source or drain strap against its fingers' share: I / nf at the ends, 2 I / nf inside.

    The bars and buses that gather the straps are judged against the whole device current.
    """
    found = []
    for name, device in block.devices.items():
        columns = device["columns"]
        fingers = len(columns) - 1
        instance = next(i for i in block.top.each_inst() if i.cell.name == name)

        def boxes(layer):
            index = block.layout.find_layer(*layer)
            return [] if index is None else [shape.bbox().transformed(instance.trans)
                                             for shape in instance.cell.shapes(index).each()]

        metal1 = boxes(layers.MET1)
        used = []
        for number, column in enumerate(columns):
            share = devices[name].ma / fingers * (1 if number in (0, fingers) else 2)
            net = block.net(layers.LI, block.metal[layers.LI].at(column.bbox().center()))
            where = f"{name} column {number + 1} of {fingers + 1}"
            mcons = [cut for cut in block.cuts if cut.layer == layers.MCON and column.inside(cut.box.center())]
            if not mcons:
                raise DensityError(f"{block.path}: {where} has no mcon")
            span = db.Box()
            for cut in mcons:
                span += cut.box
            holders = [box for box in metal1 if box.contains(span.p1) and box.contains(span.p2)]
            if not holders:
                raise DensityError(f"{block.path}: {where} has no met1 strap over its mcon")
            strap = min(holders, key=lambda box: box.area())
            used.append(strap)
            place = block.um(span.center())
            found.append(Finding(net, "strap", layers.MET1, place, min(strap.width(), strap.height()) * block.dbu,
                                 need_width(share, layers.MET1), share, where, name))
            found.append(Finding(net, "stack", layers.MCON, place, len(mcons), need_cuts(share, layers.MCON),
                                 share, where, name))
            vias = [cut for cut in block.cuts if cut.layer == layers.VIA and strap.contains(cut.box.center())]
            if vias:
                found.append(Finding(net, "stack", layers.VIA, place, len(vias), need_cuts(share, layers.VIA),
                                     share, where, name))

        gate = block.transistors[name]["gate"]
        for layer, candidates in ((layers.MET1, metal1), (layers.MET2, boxes(layers.MET2))):
            for box in candidates:
                index = block.metal[layer].at(box.center())
                net = block.net(layer, index) if index >= 0 else ""
                if box in used or net in ("", gate):
                    continue
                for finding in judge_wires(block, layer, net, [box], devices[name].ma):
                    finding.what, finding.device = f"{name} bar", name
                    found.append(finding)
    return found


def check(gds: str | Path, currents: str | Path, transistors: dict = TRANSISTORS,
          config: str | Path | None = None) -> tuple[list[Finding], dict[str, Current]]:
    nets, devices = read_currents(currents, config)
    block = Block(gds, transistors)
    missing = sorted(set(block.names.values()) - set(nets))
    if missing:
        raise DensityError(f"{currents}: no current for net {', '.join(missing)} of {gds}")
    return wires(block, nets) + stacks(block, nets) + straps(block, devices), nets


def report(findings: list[Finding], nets: dict[str, Current]) -> list[str]:
    """Each net's worst wire and worst stack outside the transistors, then each transistor's worst strap."""
    lines = []
    for net, current in nets.items():
        if current.ma <= 0:
            lines.append(f"{net}: no DC current")
            continue
        lines.append(f"{net}: {current.ma:.3g} mA at {current.corner}")
        for kind in ("wire", "stack"):
            mine = [finding for finding in findings if finding.net == net and finding.kind == kind and not finding.device]
            if mine:
                worst = max(mine, key=lambda finding: finding.ratio)
                lines.append(f"  worst {kind}: {worst.describe()}")
    for device in sorted({finding.device for finding in findings if finding.device}):
        worst = max((finding for finding in findings if finding.device == device), key=lambda finding: finding.ratio)
        lines.append(f"{device}: worst {worst.describe()}")
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m lauwin.layout.density",
        description="Check every wire and via stack of a built LNA against the kit's current-density limits, "
                    "or simulate the currents that the check needs.")
    parser.add_argument("layout", nargs="?", help="the built block, such as build/gds/lna.gds")
    parser.add_argument("currents", nargs="?", help="the currents file that --simulate writes")
    parser.add_argument("--simulate", nargs=3, metavar=("NETLIST", "CONFIG", "OUT"),
                        help=f"run {BENCH.name} on NETLIST at every corner of the signoff configuration CONFIG "
                             "(such as signoff/lna.toml) and write the currents to OUT")
    parser.add_argument("--config", help="a signoff configuration whose corners the currents file must hold exactly")
    args = parser.parse_args(argv)
    if bool(args.simulate) == bool(args.layout):
        parser.error("give LAYOUT and CURRENTS, or --simulate NETLIST CONFIG OUT")
    if args.layout and not args.currents:
        parser.error("give the currents file after the layout")
    if args.simulate and args.config:
        parser.error("--simulate takes its configuration as its second argument, not from --config")

    if args.simulate:
        netlist, config, out = args.simulate
        try:
            per_corner, lines = simulate(netlist, config, Path(out).parent / "currents")
            notes = [f"at {REPLICA_CORNER}, against the replica ratios times the pin currents:"] + lines
            write_currents(out, per_corner, netlist, config, notes)
        except (DensityError, spice.SpiceError, limits_file.LimitsError) as error:
            print(f"currents: error: {error}", file=sys.stderr)
            return 1
        for note in notes:
            print(f"currents: {note}")
        print(f"currents: {out} from {netlist} at {len(per_corner)} corners of {config}")
        return 0

    try:
        findings, nets = check(args.layout, args.currents, config=args.config)
    except (DensityError, limits_file.LimitsError) as error:
        print(f"current density: error: {error}", file=sys.stderr)
        return 1
    print(f"current density of {args.layout} at {FACTOR:g} times the largest corner current ({args.currents}); "
          "li1 and licon are unrated")
    for line in report(findings, nets):
        print(line)
    over = sorted((finding for finding in findings if finding.over), key=lambda finding: -finding.ratio)
    for finding in over:
        print("OVER " + finding.describe())
    if over:
        print(f"current density: {len(over)} of {len(findings)} wires, stacks and straps over their limit")
        return 1
    worst = max(findings, key=lambda finding: finding.ratio)
    print(f"current density: all {len(findings)} wires, stacks and straps within their limits, "
          f"the closest at {worst.ratio:.2f} ({worst.net} {NAMES[worst.layer]} {worst.kind} at {worst.place})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
