"""Crossings of the corners: the combinations that the specification's ranges allow beside its own corners."""

import csv
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from lauwin import limits, tomlfile

KEYS = (*limits.CORNER_KEYS, "bias", "kept")


class CrossingError(ValueError):
    pass


def read(path: str | Path) -> tuple[tuple[limits.Corner, bool], ...]:
    """Each crossing of a crossings file as a corner, with whether it is kept."""
    path = Path(path)
    data = tomlfile.load(path, CrossingError)
    if unknown := [key for key in data if key != "corner"]:
        raise CrossingError(f"{path}: unknown key {', '.join(map(repr, unknown))} (only [[corner]] tables)")
    tables = data.get("corner")
    if not isinstance(tables, list) or not tables:
        raise CrossingError(f"{path}: no [[corner]]")
    found, places = [], {}
    for index, table in enumerate(tables, 1):
        where = f"{path}: corner {index}"
        if not isinstance(table, dict):
            raise CrossingError(f"{where} is not a table")
        if unknown := [key for key in table if key not in KEYS]:
            raise CrossingError(f"{where}: unknown key {', '.join(map(repr, unknown))} (allowed: {', '.join(KEYS)})")
        kept = table.get("kept")
        if not isinstance(kept, bool):
            raise CrossingError(f"{where}: kept = {kept!r} must be true or false")
        bias = table.get("bias", 1.0)
        if isinstance(bias, bool) or not isinstance(bias, (int, float)) or not math.isfinite(bias) or bias <= 0:
            raise CrossingError(f"{where}: bias = {bias!r} is not a factor above zero")
        plain = {key: value for key, value in table.items() if key in limits.CORNER_KEYS}
        try:
            corner = limits.read_corner(plain, where)
        except limits.LimitsError as error:
            raise CrossingError(str(error)) from None
        if corner.name in places:
            raise CrossingError(f"{where}: crossing {corner.name} is given twice (first at {places[corner.name]})")
        places[corner.name] = where
        found.append((replace(corner, bias=float(bias)), kept))
    return tuple(found)


# one run of every bench at every corner and crossing

class Runs:
    """The figures of every bench at each corner of one point, and the runs that failed."""

    def __init__(self, study, point: dict[str, float], corners, figures: dict[str, dict[str, float]],
                 failures: dict[str, list[str]], errors: list[str]):
        self.study, self.point, self.corners = study, point, corners
        self.figures, self.failures, self.errors = figures, failures, errors

    def rows(self) -> list[limits.Row]:
        """The study's rows, its design rows, then the stretch rows whose figures were run."""
        measured = {name for figures in self.figures.values() for name in figures}
        stretch = [row for row in self.study.limits.rows if row.stretch and row.figure in measured]
        return [*self.study.rows, *self.study.design, *stretch]

    def distance(self, row: limits.Row, corner: str) -> float:
        """The row's distance at a corner; NaN where its bench failed or printed no figure."""
        value = self.figures[corner].get(row.figure)
        if value is None or row.bench in self.failures.get(corner, ()) or not math.isfinite(value):
            return math.nan
        return row.distance(value)

    def misses(self) -> list[tuple[str, limits.Row, float]]:
        """Every corner and binding or design row that misses, with its figure."""
        found = []
        for corner in self.corners:
            for row in (*self.study.rows, *self.study.design):
                if self.distance(row, corner.name) < 0:
                    found.append((corner.name, row, self.figures[corner.name][row.figure]))
        return found


def run(study, point: dict[str, float], jobs: int = 1, folder: str | Path = "build/crossings",
        sweep=None, progress=None) -> Runs:
    """Every bench of the study once at the specification's corners and at every crossing of its file."""
    from lauwin import spice

    if not study.crossings:
        raise CrossingError(f"{study.path} names no crossings file (crossings = \"crossings.toml\")")
    sweep = sweep or spice.sweep
    corners = (*study.limits.corners, *study.crossings)
    tasks = [(corner, bench) for corner in corners for bench in study.benches]
    needed = {row.figure for row in (*study.rows, *study.design)}

    def one(task):
        corner, bench = task
        placed = study.at_corner(point, corner)
        outcomes = sweep(study.netlist, study.bench(bench), corner, [placed],
                         Path(folder) / "runs" / f"{bench}-{corner.name}", jobs=1)
        if len(outcomes) != 1 or outcomes[0].bench != bench or outcomes[0].corner != corner.name:
            raise CrossingError(f"{bench} at {corner.name}: the sweep returned the wrong outcome")
        return outcomes[0]

    figures = {corner.name: {} for corner in corners}
    failures: dict[str, list[str]] = {}
    errors = []
    with ThreadPoolExecutor(max(1, min(jobs, len(tasks)))) as pool:
        for done, ((corner, bench), outcome) in enumerate(zip(tasks, pool.map(one, tasks)), 1):
            error = outcome.error
            if outcome.figures is None:
                error = error or "no figures"
            else:
                figures[corner.name] |= {f"{bench}.{name}": value for name, value in outcome.figures.items()}
                if missing := sorted(name for name in needed
                                     if name.partition(".")[0] == bench and name not in figures[corner.name]):
                    error = f"printed no {', '.join(missing)}"
            if error:
                failures.setdefault(corner.name, []).append(bench)
                errors.append(f"{bench} at {corner.name}: {error} (log {outcome.log})")
            if progress:
                progress(done, len(tasks))
    return Runs(study, point, corners, figures, failures, errors)


def corner_text(corner: limits.Corner) -> str:
    passives = f"{corner.res} passives" if corner.res else "typical passives"
    bias = f", bias x{corner.bias:g}" if corner.bias != 1 else ""
    return f"{corner.process} {passives}, {corner.vdd:g} V, {corner.temp:g} C{bias}"


def table(runs: Runs, command: str) -> str:
    """Each row's figure at every corner and crossing, a miss marked with '!'."""
    rows = runs.rows()
    kept = {corner.name for corner in runs.study.corners}
    spec = {corner.name for corner in runs.study.limits.corners}
    width = max(len(corner.name) for corner in runs.corners) + 2
    lines = [f"Crossings of {runs.study.path.name} at {', '.join(f'{k} {v:g}' for k, v in sorted(runs.point.items()))}",
             f"made by {command}",
             "each figure once on the schematic; ! marks a miss of a binding or design row, ~ of a stretch row",
             "kind: spec = a corner of the specification, kept = a crossing every study holds, crossing = run here only",
             ""]
    head = f"{'corner':<{width}}{'kind':<10}" + "".join(f"{row.name:>16}" for row in rows) + "  conditions"
    units = f"{'':<{width}}{'':<10}" + "".join(f"{'(' + row.unit + ')' if row.unit else '':>16}" for row in rows)
    lines += [head, units]
    for corner in runs.corners:
        kind = "spec" if corner.name in spec else "kept" if corner.name in kept else "crossing"
        line = f"{corner.name:<{width}}{kind:<10}"
        for row in rows:
            distance = runs.distance(row, corner.name)
            if math.isnan(distance):
                line += f"{'failed':>16}"
                continue
            mark = ("~" if row.stretch else "!") if distance < 0 else " "
            line += f"{runs.figures[corner.name][row.figure]:>15.4g}{mark}"
        lines.append(f"{line}  {corner_text(corner)}")
    lines.append("")
    misses = runs.misses()
    if misses:
        lines.append("misses:")
        for corner, row, value in misses:
            limit = f">= {row.minimum:g}" if row.minimum is not None else f"<= {row.maximum:g}"
            lines.append(f"  {row.name} at {corner}: {value:.4g} {row.unit} against {limit} {row.unit}".rstrip())
    else:
        lines.append("no binding or design row misses at any corner or crossing")
    for error in runs.errors:
        lines.append(f"failed: {error}")
    return "\n".join(lines) + "\n"


def write_csv(runs: Runs, path: Path) -> None:
    rows = runs.rows()
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "process", "res", "cap", "vdd", "temp", "bias", *(row.figure for row in rows)])
        for corner in runs.corners:
            values = [runs.figures[corner.name].get(row.figure, math.nan) for row in rows]
            writer.writerow([corner.name, corner.process, corner.res or "", corner.cap or "", f"{corner.vdd:g}",
                             f"{corner.temp:g}", f"{corner.bias:g}", *(f"{value:.6g}" for value in values)])


def write(runs: Runs, folder: str | Path, command: str) -> str:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = table(runs, command)
    (folder / "crossings.txt").write_text(text)
    write_csv(runs, folder / "crossings.csv")
    return text
