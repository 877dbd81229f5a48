"""The specification's corners and rows, read from a locked limits file or a signoff configuration."""

import math
from dataclasses import dataclass
from pathlib import Path

from lauwin import tomlfile

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("low", "high")

# The block is built of 1.8 V devices (nfet_01v8), so a corner's supply stays within 1.8 V +-10 %.
VDD_RANGE = (1.62, 1.98)

# top-level keys of an analog configuration, as `signoff help settings` lists them
TOP_KEYS = ("include", "bench", "cell", "corner", "fault", "goal", "kind", "kit", "library", "limits", "name",
            "patience", "rebuilt", "spec", "spice", "vars")
CORNER_KEYS = ("name", "process", "vdd", "temp", "res", "cap")
ROW_KEYS = ("name", "figure", "min", "max", "unit", "about", "samples", "stretch", "reason", "out_of_reach")

# keys that signoff takes but that would change what a row or corner means here
NOT_HANDLED = {
    "corner": ("params", "hbt", "lib"),
    "spec": ("at", "corners", "statistic", "cell"),
}


class LimitsError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str | None = None
    cap: str | None = None
    # both pin currents times this (a crossing of lauwin's own; sign-off corners leave it at 1)
    bias: float = 1.0


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float | None = None
    maximum: float | None = None
    unit: str = ""
    samples: int = 0
    stretch: bool = False

    @property
    def bench(self) -> str:
        return self.figure.split(".", 1)[0]

    @property
    def binding(self) -> bool:
        """Judged at every corner on one netlist: neither a stretch row nor one over mismatch samples."""
        return not self.stretch and not self.samples

    def distance(self, value: float) -> float:
        """Signed distance to the limit: at least zero where the row holds."""
        if not math.isfinite(value):
            raise LimitsError(f"{self.name}: {value} is not a figure")
        distances = []
        if self.minimum is not None:
            distances.append(value - self.minimum)
        if self.maximum is not None:
            distances.append(self.maximum - value)
        return min(distances)


@dataclass(frozen=True)
class Limits:
    corners: tuple[Corner, ...]
    rows: tuple[Row, ...]

    def corner(self, name: str) -> Corner:
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise LimitsError(f"no corner {name!r} (have {', '.join(c.name for c in self.corners)})")


def number(table: dict, key: str, where: str) -> float | None:
    value = table.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LimitsError(f"{where}: {key} = {value!r} is not a number")
    return float(value)


def text(table: dict, key: str, where: str, default: str | None = None) -> str:
    value = table.get(key, default)
    if value is None:
        raise LimitsError(f"{where}: no {key}")
    if not isinstance(value, str) or not value:
        raise LimitsError(f"{where}: {key} = {value!r} is not a name")
    return value


def check_keys(table, allowed, kind: str, where: str) -> None:
    if not isinstance(table, dict):
        raise LimitsError(f"{where} is not a table")
    for key in table:
        if key in NOT_HANDLED.get(kind, ()):
            raise LimitsError(f"{where}: lauwin does not handle {key} in a [[{kind}]]")
        if key not in allowed:
            raise LimitsError(f"{where}: unknown key {key!r} (allowed: {', '.join(allowed)})")


def tables(data: dict, key: str, where: str) -> list:
    found = data.get(key, [])
    if not isinstance(found, list):
        raise LimitsError(f"{where}: {key} must be [[{key}]] tables")
    return found


def read_corner(table, where: str) -> Corner:
    check_keys(table, CORNER_KEYS, "corner", where)
    name, process = text(table, "name", where), text(table, "process", where)
    if process not in PROCESSES:
        raise LimitsError(f"{where}: process {process!r} is not one of {', '.join(PROCESSES)}")
    res, cap = table.get("res"), table.get("cap")
    if (res is None) != (cap is None) or (res is not None and (res not in PASSIVES or cap not in PASSIVES)):
        raise LimitsError(f"{where}: res and cap must both be low or high, or both be left out")
    vdd, temp = number(table, "vdd", where), number(table, "temp", where)
    if vdd is None or temp is None:
        raise LimitsError(f"{where}: needs vdd and temp")
    if vdd <= 0:
        raise LimitsError(f"{where}: vdd = {vdd:g} must be above zero")
    low, high = VDD_RANGE
    if not low <= vdd <= high:
        raise LimitsError(f"{where} ({name}): vdd = {vdd:g} V is outside {low:g} to {high:g} V, the range of the "
                          "block's 1.8 V devices (nfet_01v8)")
    return Corner(name, process, vdd, temp, res, cap)


def read_row(table, where: str) -> Row:
    check_keys(table, ROW_KEYS, "spec", where)
    name, figure = text(table, "name", where), text(table, "figure", where)
    bench, dot, figure_name = figure.partition(".")
    if not dot or not bench or not figure_name:
        raise LimitsError(f"{where}: figure {figure!r} is not BENCH.NAME")
    minimum, maximum = number(table, "min", where), number(table, "max", where)
    if minimum is None and maximum is None:
        raise LimitsError(f"{where}: {name} has neither min nor max")
    if minimum is not None and maximum is not None and minimum >= maximum:
        raise LimitsError(f"{where}: {name} has min {minimum:g} at or above max {maximum:g}, an empty range")
    unit = table.get("unit", "")
    if not isinstance(unit, str):
        raise LimitsError(f"{where}: unit = {unit!r} is not a string")
    samples = table.get("samples", 0)
    if "samples" in table and (isinstance(samples, bool) or not isinstance(samples, int) or samples < 1):
        raise LimitsError(f"{where}: samples = {samples!r} is not a count of one or more")
    stretch = table.get("stretch", False)
    if not isinstance(stretch, bool):
        raise LimitsError(f"{where}: stretch = {stretch!r} is not true or false")
    return Row(name, figure, minimum, maximum, unit, samples, stretch)


def root_of(path: Path, include: str) -> Path:
    """The project's root for an include: the nearest folder above the file that holds it.

    signoff reads paths from the project's root, which is where it runs.
    """
    for folder in path.resolve().parents:
        if (folder / include).is_file():
            return folder
    raise LimitsError(f"{path}: includes {include}, which is in no folder above it")


def gather(path: Path, seen: tuple[Path, ...] = ()) -> tuple[list, list]:
    """The [[corner]] and [[spec]] tables of a file and of everything that it includes, each with its place."""
    if path.resolve() in seen:
        raise LimitsError(f"{path}: includes itself")
    data = tomlfile.load(path, LimitsError)
    if unknown := [key for key in data if key not in TOP_KEYS]:
        raise LimitsError(f"{path}: unknown key {', '.join(map(repr, unknown))} (allowed: {', '.join(TOP_KEYS)})")
    corners, rows = [], []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        if not isinstance(include, str) or "$" in include:
            raise LimitsError(f"{path}: include = {include!r} is not a plain path")
        more_corners, more_rows = gather(root_of(path, include) / include, (*seen, path.resolve()))
        corners += more_corners
        rows += more_rows
    corners += [(table, f"{path}: corner {index}") for index, table in enumerate(tables(data, "corner", path), 1)]
    rows += [(table, f"{path}: spec {index}") for index, table in enumerate(tables(data, "spec", path), 1)]
    return corners, rows


def unique(items: list, kind: str) -> None:
    places = {}
    for item, where in items:
        if item.name in places:
            raise LimitsError(f"{where}: {kind} {item.name} is given twice (first at {places[item.name]})")
        places[item.name] = where


def read(path: str | Path) -> Limits:
    """Corners and rows of a limits file, or of a signoff configuration with what it includes."""
    path = Path(path)
    corner_tables, row_tables = gather(path)
    corners = [(read_corner(table, where), where) for table, where in corner_tables]
    rows = [(read_row(table, where), where) for table, where in row_tables]
    if not corners:
        raise LimitsError(f"{path}: no [[corner]]")
    unique(corners, "corner")
    unique(rows, "row")
    return Limits(tuple(corner for corner, _ in corners), tuple(row for row, _ in rows))
