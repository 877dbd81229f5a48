"""Window study files: the grid, the scenario and the rows that make the window."""

import hashlib
import math
import os
import re
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from lauwin import crossings as crossing_file, limits, params, tomlfile
from lauwin.resistor import res_high_po_length

# Widths are finger counts of one kit device repeated, so they stay whole. The bias
# currents are those of the bench's own sources into ibcg and ibcs.
MAIN = ("nf_cs", "nf_cg", "i_cs_bias", "i_cg_bias")
WHOLE = params.COUNTS
CURRENTS = ("i_cg_bias", "i_cs_bias")

# scenario resistors given in ohms, and the parameters that carry them
RESISTORS = {"R_CG": ("rcg_w", "rcg_l"), "R_CS": ("rcs_w", "rcs_l"), "R_B": ("rb_w", "rb_l")}

# A current axis reads the branch current at tt, N times the pin current with N the replica ratio
BRANCH = {"i_cg_bias": ("nf_cg", "nf_bg"), "i_cs_bias": ("nf_cs", "nf_bs")}
PER_AMPERE = {"A": 1.0, "mA": 1e3, "uA": 1e6}

# Rbr is the replica of Rb in the source of Mbg, which is Mcg scaled down by N = nf_cg / nf_bg.
REPLICA = ("rbr_w", "rbr_l")

# The values in SI units, which may carry a SPICE scale suffix ('125u', '3.2k'). Sizes are
# in um and counts are counts, so a suffix there is refused.
SCALED = (*CURRENTS, *RESISTORS)

# written into an output folder, naming the study whose results it holds
STAMP = "lauwin.stamp"

KEYS = ("limits", "schematic", "netlist", "benches", "corners", "crossings", "rows", "x", "y", "scenario", "design")
REQUIRED = ("limits", "schematic", "netlist", "benches", "x", "y")
AXIS_KEYS = ("param", "label", "unit", "scale", "from", "to", "steps")
DESIGN_KEYS = ("name", "figure", "min", "max", "unit")


class StudyError(ValueError):
    pass


@dataclass(frozen=True)
class Axis:
    param: str
    label: str
    unit: str
    scale: float
    start: float
    stop: float
    steps: int

    @property
    def values(self) -> np.ndarray:
        """Parameter values of the grid, in the parameter's own unit."""
        values = np.linspace(self.start, self.stop, self.steps)
        return np.round(values) if self.param in WHOLE else values

    @property
    def axis(self) -> np.ndarray:
        return self.values * self.scale

    @property
    def step(self) -> float:
        return (self.stop - self.start) / (self.steps - 1) * self.scale

    @property
    def title(self) -> str:
        return f"{self.label} ({self.unit})" if self.unit else self.label


@dataclass(frozen=True)
class Study:
    path: Path
    limits_path: Path
    limits: limits.Limits
    schematic: Path
    netlist: Path
    param_path: Path
    nominal: dict[str, float]
    benches: tuple[str, ...]
    corners: tuple[limits.Corner, ...]
    x: Axis
    y: Axis
    rows: tuple[limits.Row, ...]
    design: tuple[limits.Row, ...] = ()
    scenario: dict[str, float] = field(default_factory=dict)
    ohms: dict[str, float] = field(default_factory=dict)
    crossings: tuple[limits.Corner, ...] = ()

    def bench(self, name: str) -> Path:
        return self.schematic.parent / "benches" / f"{name}.sp"

    def points(self) -> list[dict[str, float]]:
        """Every grid point with the scenario, the second axis running fastest."""
        points = []
        for x in self.x.values:
            for y in self.y.values:
                point = dict(self.scenario)
                point[self.x.param] = settle(self.x.param, x)
                point[self.y.param] = settle(self.y.param, y)
                points.append(point)
        return points

    def at_corner(self, point: dict[str, float], corner: limits.Corner) -> dict[str, float]:
        """A point as it runs at a corner: a bias crossing scales both pin currents."""
        if corner.bias == 1:
            return point
        return point | {name: corner.bias * point.get(name, self.nominal[name]) for name in CURRENTS}

    def with_scenario(self, values: dict[str, float]) -> "Study":
        return replace(self, scenario=self.scenario | values)

    def check_netlist(self) -> None:
        """Refuse a missing or stale netlist, so that no run takes the sizes of an older lna.param.

        make netlist writes the values of lna.param into the netlist as .param lines after a
        '* from' line, and those must be the values that the study read. The schematic carries
        no values, so there the netlist must only be no older than it. A netlist that defines no
        subcircuit (the stand-in of a test whose sweep never loads it) has nothing to go stale.
        """
        again = "make netlist renders it again"
        if not self.netlist.is_file():
            raise StudyError(f"no netlist {self.netlist} (make netlist renders it)")
        try:
            lines = self.netlist.read_text().splitlines()
        except (OSError, UnicodeDecodeError) as error:
            raise StudyError(f"{self.netlist}: can't be read ({error}); {again}") from None
        start = next((number for number, line in enumerate(lines) if line.startswith("* from ")), None)
        if start is None:
            if any(re.match(r"\s*\.subckt\b", line, re.I) for line in lines):
                raise StudyError(f"{self.netlist} has no '* from' line with the values of {self.param_path}, "
                                 f"so it was not rendered by make netlist and can't be checked; {again}")
            return

        # the values it was rendered from
        found, where = {}, {}
        for number in range(start + 1, len(lines)):
            match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\S+)", lines[number].strip(), re.I)
            if not match:
                break
            name = match[1].lower()
            where[name] = f"{self.netlist}:{number + 1}"
            try:
                found[name] = params.number(match[2])
            except ValueError:
                raise StudyError(f"{where[name]}: {name} = {match[2]!r} is not a number; {again}") from None
        differ = []
        for name, value in self.nominal.items():
            if name not in found:
                differ.append(f"{self.netlist} sets no {name}")
            elif not math.isclose(found[name], float(f"{value:.6g}"), rel_tol=1e-12):
                differ.append(f"{where[name]}: {name} = {found[name]:g} where {self.param_path} has {value:g}")
        differ += [f"{where[name]}: {name} is not in {self.param_path}" for name in found if name not in self.nominal]
        if differ:
            more = f" and {len(differ) - 3} more" if len(differ) > 3 else ""
            raise StudyError(f"{self.netlist} is stale, its values differ from {self.param_path}: "
                             f"{'; '.join(differ[:3])}{more}; {again}")
        if self.netlist.stat().st_mtime < self.schematic.stat().st_mtime:
            raise StudyError(f"{self.netlist} is older than {self.schematic}; {again}")

    def identity(self) -> str:
        """A hash of the study file with the corners and rows it takes from the limits file."""
        digest = hashlib.sha256(self.path.read_bytes())
        digest.update(repr((self.corners, self.rows, self.design)).encode())
        return digest.hexdigest()

    def claim(self, folder: str | Path) -> None:
        """Take folder for this study's results, or refuse it when it holds another study's.

        The stamp names the study and its hash. A rerun of the same study finds its own stamp,
        so it resumes from the points already stored there.
        """
        folder = Path(folder)
        stamp = folder / STAMP
        study = str(self.path.resolve())
        identity = self.identity()
        fix = f"give another --out, or remove {folder} to start afresh"
        if stamp.is_file():
            try:
                theirs = tomllib.loads(stamp.read_text())
            except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError):
                raise StudyError(f"{stamp} is garbled, so whose results {folder} holds can't be told; {fix}") from None
            if theirs.get("sha256") == identity:
                return
            other = theirs.get("study")
            if other == study:
                raise StudyError(f"{folder} holds the results of an earlier version of {study} or of the limits "
                                 f"it reads ({stamp}); {fix}")
            raise StudyError(f"{folder} holds the results of another study, {other or 'not named'} ({stamp}); {fix}")
        if folder.exists():
            if not folder.is_dir():
                raise StudyError(f"{folder} is not a folder; {fix}")
            if any(folder.iterdir()):
                raise StudyError(f"{folder} holds files but no {STAMP}, so they may be another study's results; {fix}")
        folder.mkdir(parents=True, exist_ok=True)
        text = f"# the study whose results this folder holds\nstudy = {quoted(study)}\nsha256 = \"{identity}\"\n"
        temporary = stamp.with_suffix(".tmp")
        temporary.write_text(text)
        os.replace(temporary, stamp)


def quoted(text: str) -> str:
    """A TOML basic string."""
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


def settle(name: str, value: float) -> float:
    return int(round(value)) if name in WHOLE else float(value)


def number(value, where: str, scaled: bool = False, current: bool = False) -> float:
    """A TOML number, or a string of one; only a scaled value (in SI units) may take a suffix such as '125u'.

    A current written without a suffix is refused above 10 mA (params.PLAIN_CURRENT_MAX).
    """
    written, suffixed = value, False
    if isinstance(value, str):
        text = value.strip()
        try:
            parsed = params.number(text)
        except ValueError:
            raise StudyError(f"{where}: {value!r} is not a number") from None
        suffixed = text[-1:].isalpha()
        if suffixed and not scaled:
            raise StudyError(f"{where}: {value!r} has a scale suffix, which only a bias current or a resistance "
                             "in ohms may take; write the plain number")
        written, value = text, parsed
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{where}: {value!r} is not a number")
    if current and not suffixed and (problem := params.plain_current(str(written), float(value))):
        raise StudyError(f"{where} = {problem}")
    return float(value)


def plain(value, where: str) -> float:
    """A TOML number and nothing else."""
    if isinstance(value, str):
        raise StudyError(f"{where}: {value!r} is a string; write a plain TOML number, without quotes or suffix")
    return number(value, where)


def parameter(name: str, value, axes: tuple[str, ...], where: str, written: bool = True) -> float:
    """A scenario value, checked for its parameter.

    written is False for a number that was read and checked before, such as a move's value,
    because a current given as '11m' is then 0.011 and has lost its suffix.
    """
    if name not in params.LNA_NAMES:
        raise StudyError(f"{where}: {name} is not a parameter of lna.param (nor one of "
                         f"{', '.join(RESISTORS)} in ohms)")
    if name in axes:
        raise StudyError(f"{where}: {name} is swept on an axis, not a scenario variable")
    value = number(value, f"{where}: {name}", scaled=name in CURRENTS, current=name in CURRENTS and written)
    if value <= 0:
        raise StudyError(f"{where}: {name} = {value:g} must be above zero")
    if name in WHOLE and value != round(value):
        raise StudyError(f"{where}: {name} = {value:g} is not a whole number")
    return settle(name, value)


def carried(name: str) -> tuple[str, ...]:
    """The lengths that a resistor in ohms sets."""
    return (RESISTORS[name][1], REPLICA[1]) if name == "R_B" else (RESISTORS[name][1],)


def inputs(name: str) -> tuple[str, ...]:
    """The parameters that a resistor's lengths are worked out from."""
    return (RESISTORS[name][0], REPLICA[0], "nf_cg", "nf_bg") if name == "R_B" else (RESISTORS[name][0],)


def resistor(name: str, ohms: float, values: dict[str, float], where: str) -> dict[str, float]:
    """The body lengths that give a scenario resistor its value in ohms, at the widths in values.

    values is lna.param with the scenario's own parameters over it. R_B sets Rbr too, to N R_B
    with N = nf_cg / nf_bg from the scenario where it sets nf_cg or nf_bg, else from lna.param.
    An axis never sets N, so Rbr keeps one value over the grid as the drawn replica does.
    """
    if ohms <= 0:
        raise StudyError(f"{where}: {name} = {ohms:g} ohm must be above zero")
    wanted = [(name, RESISTORS[name], ohms)]
    if name == "R_B":
        ratio = values["nf_cg"] / values["nf_bg"]
        wanted.append((f"its replica Rbr = {ratio:g} R_B", REPLICA, ratio * ohms))
    lengths = {}
    for label, (width_name, length_name), target in wanted:
        try:
            lengths[length_name] = res_high_po_length(values[width_name], target)
        except ValueError as error:
            said = f"{name} = {ohms:g} ohm" + (f", {label} = {target:g} ohm" if label != name else "")
            raise StudyError(f"{where}: {said}: {error}") from None
    return lengths


def resolve(nominal: dict[str, float], given: dict[str, float], ohms: dict[str, float],
            where: str) -> dict[str, float]:
    """Scenario parameters from the parameters given and the resistors given in ohms."""
    values = dict(given)
    for name, value in ohms.items():
        if both := [length for length in carried(name) if length in given]:
            raise StudyError(f"{where}: {name} in ohms sets {' and '.join(carried(name))}, so give "
                             f"{name} or {' and '.join(both)}, not both")
        values |= resistor(name, value, nominal | given, where)
    return values


def scenario_values(plan: "Study", name: str, value, where: str) -> dict[str, float]:
    """Parameter values for one scenario variable, which may be a resistor in ohms.

    A resistor of the study's scenario in ohms whose width or replica ratio the variable moves
    gets its lengths again, so R_B keeps its value and Rbr stays N R_B. A number in value was read
    before (a move's, a --vary's), so only a string is checked as written.
    """
    ohms = dict(plan.ohms)
    set_by_ohms = {length for resistor_name in ohms for length in carried(resistor_name)}
    given = {key: value for key, value in plan.scenario.items() if key not in set_by_ohms}
    if name in RESISTORS:
        ohms[name] = number(value, f"{where}: {name}", scaled=True)
        moved = [name]
    else:
        given[name] = parameter(name, value, (plan.x.param, plan.y.param), where, written=isinstance(value, str))
        moved = [resistor_name for resistor_name in ohms if name in inputs(resistor_name)]
    values = resolve(plan.nominal, given, ohms, where)
    chosen = {} if name in RESISTORS else {name: values[name]}
    for resistor_name in moved:
        chosen |= {length: values[length] for length in carried(resistor_name)}
    return chosen


def check_keys(table: dict, allowed, required, where: str) -> None:
    if unknown := [key for key in table if key not in allowed]:
        raise StudyError(f"{where}: unknown key {', '.join(unknown)} (allowed: {', '.join(allowed)})")
    if missing := [key for key in required if key not in table]:
        raise StudyError(f"{where}: missing key {', '.join(missing)}")


def names(value, key: str, where: str) -> tuple[str, ...]:
    if not isinstance(value, list) or not all(isinstance(item, str) for item in value):
        raise StudyError(f"{where}: {key} must be a list of names")
    if not value:
        raise StudyError(f"{where}: {key} is empty")
    if twice := sorted({item for item in value if value.count(item) > 1}):
        raise StudyError(f"{where}: {key} names {', '.join(twice)} twice")
    return tuple(value)


def text(table: dict, key: str, where: str) -> str:
    value = table[key]
    if not isinstance(value, str):
        raise StudyError(f"{where}: {key} = {value!r} is not a string")
    return value


def read_axis(table, key: str, where: str) -> Axis:
    where = f"{where}: [{key}]"
    if not isinstance(table, dict):
        raise StudyError(f"{where} is not a table")
    check_keys(table, AXIS_KEYS, AXIS_KEYS, where)
    name = text(table, "param", where)
    if name not in MAIN:
        raise StudyError(f"{where}: {name!r} is not a main variable (one of {', '.join(MAIN)})")
    scaled = name in CURRENTS
    start = number(table["from"], f"{where}: from", scaled, current=scaled)
    stop = number(table["to"], f"{where}: to", scaled, current=scaled)
    scale = plain(table["scale"], f"{where}: scale")
    steps = table["steps"]
    if isinstance(steps, bool) or not isinstance(steps, int):
        raise StudyError(f"{where}: steps = {steps!r} is not a whole number")
    if steps < 2:
        raise StudyError(f"{where}: steps = {steps} leaves no grid (at least 2)")
    if start >= stop:
        raise StudyError(f"{where}: the range {start:g} to {stop:g} is empty or reversed")
    if start <= 0:
        raise StudyError(f"{where}: from = {start:g} must be above zero")
    if scale <= 0:
        raise StudyError(f"{where}: scale = {scale:g} must be above zero")
    if name in WHOLE:
        if start != round(start) or stop != round(stop):
            raise StudyError(f"{where}: {name} runs {start:g} to {stop:g}, which are not whole finger counts")
        if (stop - start) % (steps - 1):
            raise StudyError(f"{where}: {steps} steps from {start:g} to {stop:g} fall between whole finger counts")
    return Axis(name, text(table, "label", where), text(table, "unit", where), scale, start, stop, steps)


def check_branch_axis(axis: Axis, values: dict[str, float], axes: tuple[str, str], where: str) -> None:
    """A current axis must read its branch current at tt: scale = N times the unit's count per ampere."""
    where = f"{where}: axis {axis.param}"
    width, replica = BRANCH[axis.param]
    if width in axes:
        raise StudyError(f"{where}: {width} is swept on the other axis, so the replica ratio and the branch "
                         "current change over the grid; sweep the current at a fixed width")
    if axis.unit not in PER_AMPERE:
        raise StudyError(f"{where}: unit {axis.unit!r} is not a current (one of {', '.join(PER_AMPERE)})")
    ratio = values[width] / values[replica]
    wanted = ratio * PER_AMPERE[axis.unit]
    if not math.isclose(axis.scale, wanted, rel_tol=1e-9):
        raise StudyError(f"{where}: scale = {axis.scale:g}, but the branch current at tt is N = {width} / {replica} "
                         f"= {ratio:g} times the pin current, so an axis in {axis.unit} takes scale = {wanted:g}")


def read_design(tables, benches: tuple[str, ...], taken: set[str], where: str) -> tuple[limits.Row, ...]:
    if not isinstance(tables, list) or not all(isinstance(table, dict) for table in tables):
        raise StudyError(f"{where}: design must be [[design]] tables")
    rows = []
    for index, table in enumerate(tables, 1):
        at = f"{where}: design {index}"
        check_keys(table, DESIGN_KEYS, ("name", "figure"), at)
        name, figure = text(table, "name", at), text(table, "figure", at)
        if name in taken:
            raise StudyError(f"{at}: the name {name} is taken")
        taken.add(name)
        bench, dot, figure_name = figure.partition(".")
        if not dot or not figure_name:
            raise StudyError(f"{at}: figure {figure!r} is not BENCH.NAME")
        if bench not in benches:
            raise StudyError(f"{at}: figure {figure} needs the {bench} bench, which the study does not run")
        minimum = plain(table["min"], f"{at}: min") if "min" in table else None
        maximum = plain(table["max"], f"{at}: max") if "max" in table else None
        if minimum is None and maximum is None:
            raise StudyError(f"{at}: {name} has neither min nor max")
        if minimum is not None and maximum is not None and minimum >= maximum:
            raise StudyError(f"{at}: {name} has min {minimum:g} at or above max {maximum:g}")
        unit = text(table, "unit", at) if "unit" in table else ""
        rows.append(limits.Row(name, figure, minimum, maximum, unit))
    return tuple(rows)


def read_rows(chosen, spec: tuple[limits.Row, ...], benches: tuple[str, ...], where: str) -> tuple[limits.Row, ...]:
    """The rows named in the study, or by default every binding row whose bench the study runs."""
    by_name = {row.name: row for row in spec}
    if chosen is None:
        rows = tuple(row for row in spec if row.binding and row.bench in benches)
        if not rows:
            raise StudyError(f"{where}: no binding row of the limits file is measured by {', '.join(benches)}, "
                             "so the window would be the whole grid")
        return rows
    rows = []
    for name in names(chosen, "rows", where):
        if name not in by_name:
            raise StudyError(f"{where}: no row {name!r} in the limits file")
        row = by_name[name]
        if row.samples:
            raise StudyError(f"{where}: row {name} is judged over {row.samples} mismatch samples, "
                             "which the window does not run")
        if row.bench not in benches:
            raise StudyError(f"{where}: row {name} needs the {row.bench} bench, which the study does not run")
        rows.append(row)
    return tuple(rows)


def read(path: str | Path) -> Study:
    path = Path(path)
    data = tomlfile.load(path, StudyError)
    where = str(path)
    check_keys(data, KEYS, REQUIRED, where)

    # files, relative to the study
    here = path.resolve().parent
    limits_path = (here / text(data, "limits", where)).resolve()
    schematic = (here / text(data, "schematic", where)).resolve()
    netlist = (here / text(data, "netlist", where)).resolve()
    if not schematic.is_file():
        raise StudyError(f"{where}: no schematic {schematic}")
    try:
        spec = limits.read(limits_path)
    except limits.LimitsError as error:
        raise StudyError(f"{where}: limits: {error}") from None
    param_path = schematic.with_suffix(".param")
    try:
        nominal = params.read(param_path)
    except params.ParamError as error:
        raise StudyError(f"{where}: {error}") from None

    # benches and corners
    benches = names(data["benches"], "benches", where)
    for bench in benches:
        if not bench.isidentifier():
            raise StudyError(f"{where}: {bench!r} is not a bench name")
        deck = schematic.parent / "benches" / f"{bench}.sp"
        if not deck.is_file():
            raise StudyError(f"{where}: no bench {bench!r} ({deck} does not exist)")
    # corners: the specification's, then the kept crossings
    crossed = ()
    if "crossings" in data:
        crossings_path = (here / text(data, "crossings", where)).resolve()
        try:
            crossed = crossing_file.read(crossings_path)
        except crossing_file.CrossingError as error:
            raise StudyError(f"{where}: crossings: {error}") from None
        # a kept crossing that has become a corner of the sign-off configuration is run as that corner
        signed = {corner.name: corner for corner in spec.corners}
        for corner, kept in crossed:
            if corner.name not in signed:
                continue
            if corner != signed[corner.name]:
                raise StudyError(f"{where}: crossing {corner.name} of {crossings_path} is a corner of {limits_path} "
                                 f"with other conditions ({corner} against {signed[corner.name]})")
            if not kept:
                raise StudyError(f"{where}: crossing {corner.name} of {crossings_path} is a corner of {limits_path}, "
                                 f"which every study holds, so it must be kept = true")
        crossed = tuple((corner, kept) for corner, kept in crossed if corner.name not in signed)
    corners = spec.corners + tuple(corner for corner, kept in crossed if kept)
    if "corners" in data:
        known = {corner.name: corner for corner in (*spec.corners, *(corner for corner, _ in crossed))}
        chosen = names(data["corners"], "corners", where)
        if unknown := [name for name in chosen if name not in known]:
            raise StudyError(f"{where}: no corner {', '.join(unknown)} in {limits_path}"
                             f"{' or its crossings' if crossed else ''} (have {', '.join(known)})")
        corners = tuple(known[name] for name in chosen)

    # the grid
    x, y = read_axis(data["x"], "x", where), read_axis(data["y"], "y", where)
    if x.param == y.param:
        raise StudyError(f"{where}: both axes sweep {x.param}")

    # the scenario, resistors in ohms last so that they see the parameters they depend on
    table = data.get("scenario", {})
    if not isinstance(table, dict):
        raise StudyError(f"{where}: scenario is not a table")
    at = f"{where}: [scenario]"
    given = {name: parameter(name, value, (x.param, y.param), at)
             for name, value in table.items() if name not in RESISTORS}
    ohms = {name: number(value, f"{at}: {name}", scaled=True) for name, value in table.items() if name in RESISTORS}
    scenario = resolve(nominal, given, ohms, at)
    for axis in (x, y):
        if axis.param in CURRENTS:
            check_branch_axis(axis, nominal | scenario, (x.param, y.param), where)

    # rows
    rows = read_rows(data.get("rows"), spec.rows, benches, where)
    design = read_design(data.get("design", []), benches, {row.name for row in spec.rows}, where)

    return Study(path, limits_path, spec, schematic, netlist, param_path, nominal, benches, corners,
                 x, y, rows, design, scenario, ohms, tuple(corner for corner, _ in crossed))
