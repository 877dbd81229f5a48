"""Window study files: the grid, the scenario and the rows that make the window."""

import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from lauwin import limits, params, tomlfile
from lauwin.resistor import res_high_po_length

# Widths are finger counts of one kit device repeated, so they stay whole. The bias
# currents are those of the bench's own sources into ibcg and ibcs.
MAIN = ("nf_cs", "nf_cg", "i_cs_bias", "i_cg_bias")
WHOLE = ("nf_cg", "nf_cs", "nf_bg", "nf_bs", "cin_n", "cc_n", "cb_n")

# scenario resistors given in ohms, and the parameters that carry them
RESISTORS = {"R_CG": ("rcg_w", "rcg_l"), "R_CS": ("rcs_w", "rcs_l"), "R_B": ("rb_w", "rb_l")}

KEYS = ("limits", "schematic", "netlist", "benches", "corners", "rows", "x", "y", "scenario", "design")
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

    def with_scenario(self, values: dict[str, float]) -> "Study":
        return replace(self, scenario=self.scenario | values)


def settle(name: str, value: float) -> float:
    return int(round(value)) if name in WHOLE else float(value)


def number(value, where: str) -> float:
    """A TOML number, or a string with a SPICE suffix such as '125u'."""
    if isinstance(value, str):
        try:
            value = params.number(value)
        except ValueError:
            raise StudyError(f"{where}: {value!r} is not a number") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{where}: {value!r} is not a number")
    return float(value)


def parameter(name: str, value, axes: tuple[str, ...], where: str) -> float:
    """A scenario value, checked for its parameter."""
    if name not in params.LNA_NAMES:
        raise StudyError(f"{where}: {name} is not a parameter of lna.param")
    if name in axes:
        raise StudyError(f"{where}: {name} is swept on an axis, not a scenario variable")
    value = number(value, f"{where}: {name}")
    if value <= 0:
        raise StudyError(f"{where}: {name} = {value:g} must be above zero")
    if name in WHOLE and value != round(value):
        raise StudyError(f"{where}: {name} = {value:g} is not a whole number")
    return settle(name, value)


def resistor(name: str, ohms: float, nominal: dict[str, float], where: str) -> dict[str, float]:
    """The body length that gives a scenario resistor its value, at the width in lna.param."""
    width_name, length_name = RESISTORS[name]
    if ohms <= 0:
        raise StudyError(f"{where}: {name} = {ohms:g} ohm must be above zero")
    try:
        length = res_high_po_length(nominal[width_name], ohms)
    except ValueError as error:
        raise StudyError(f"{where}: {name} = {ohms:g} ohm: {error}") from None
    return {length_name: length}


def scenario_values(plan: "Study", name: str, value, where: str) -> dict[str, float]:
    """Parameter values for one scenario variable, which may be a resistor in ohms."""
    if name in RESISTORS:
        return resistor(name, number(value, f"{where}: {name}"), plan.nominal, where)
    return {name: parameter(name, value, (plan.x.param, plan.y.param), where)}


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
    start, stop = number(table["from"], f"{where}: from"), number(table["to"], f"{where}: to")
    scale = number(table["scale"], f"{where}: scale")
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
        minimum = number(table["min"], f"{at}: min") if "min" in table else None
        maximum = number(table["max"], f"{at}: max") if "max" in table else None
        if minimum is None and maximum is None:
            raise StudyError(f"{at}: {name} has neither min nor max")
        if minimum is not None and maximum is not None and minimum >= maximum:
            raise StudyError(f"{at}: {name} has min {minimum:g} at or above max {maximum:g}")
        unit = text(table, "unit", at) if "unit" in table else ""
        rows.append(limits.Row(name, figure, minimum, maximum, unit))
    return tuple(rows)


def read_rows(chosen, spec: tuple[limits.Row, ...], benches: tuple[str, ...], where: str) -> tuple[limits.Row, ...]:
    by_name = {row.name: row for row in spec}
    if chosen is None:
        rows = tuple(row for row in spec if not row.stretch and not row.samples and row.bench in benches)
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
    corners = spec.corners
    if "corners" in data:
        known = {corner.name: corner for corner in spec.corners}
        chosen = names(data["corners"], "corners", where)
        if unknown := [name for name in chosen if name not in known]:
            raise StudyError(f"{where}: no corner {', '.join(unknown)} in {limits_path} "
                             f"(have {', '.join(known)})")
        corners = tuple(known[name] for name in chosen)

    # the grid
    x, y = read_axis(data["x"], "x", where), read_axis(data["y"], "y", where)
    if x.param == y.param:
        raise StudyError(f"{where}: both axes sweep {x.param}")

    # the scenario
    scenario = {}
    table = data.get("scenario", {})
    if not isinstance(table, dict):
        raise StudyError(f"{where}: scenario is not a table")
    for name, value in table.items():
        scenario[name] = parameter(name, value, (x.param, y.param), f"{where}: [scenario]")

    # rows
    rows = read_rows(data.get("rows"), spec.rows, benches, where)
    design = read_design(data.get("design", []), benches, {row.name for row in spec.rows}, where)

    return Study(path, limits_path, spec, schematic, netlist, param_path, nominal, benches, corners,
                 x, y, rows, design, scenario)
