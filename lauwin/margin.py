"""The operating point: each row's distance over its Monte Carlo spread, and the point that keeps the most.

The spread of every row's figure comes from a fixed-seed mismatch Monte Carlo at one point and is
taken as constant over the window. The pick is the window point whose least margin over rows and
corners is greatest, among the points where the design rows hold too. The Monte Carlo is then run
again at the pick, up to three runs, until the pick stays within one grid step.
"""

import csv
import math
from collections.abc import Callable, Iterable, Mapping, Sequence
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure
from matplotlib.lines import Line2D

from lauwin import limits, montecarlo
from lauwin.study import Study
from lauwin.report import (LISTED, SHADE, coverage, dots, failure_text, finish, isolines, limit_text, margin_unit,
                           nominal, plural, point_sides, quantity, shade, sides_text, where_text)
from lauwin.window import Spreads, Window

SAMPLES = 40
RUNS = 3
CORNER = "tt"


class MarginError(ValueError):
    pass


# spreads and margins on plain arrays

def spread(name: str, value: float) -> float:
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise MarginError(f"{name}: a spread of {value:g} gives no margin")
    return value


def spreads(samples: Mapping[str, Sequence[float]], rows: Iterable[limits.Row],
            count: int | None = None) -> dict[str, float]:
    """Standard deviation (n - 1) of each row's figure over the samples, by row name."""
    found = {}
    for row in rows:
        if row.figure not in samples:
            raise MarginError(f"{row.name}: the Monte Carlo gave no {row.figure}")
        values = np.asarray(samples[row.figure], dtype=float)
        where = f"{row.name} ({row.figure})"
        if values.ndim != 1 or values.size < 2:
            raise MarginError(f"{where}: {values.size} samples give no spread (at least 2)")
        if count is not None and values.size != count:
            raise MarginError(f"{where}: {values.size} values for {plural(count, 'sample')}")
        if bad := [str(index + 1) for index in np.flatnonzero(~np.isfinite(values))]:
            said = f"sample {bad[0]} is not a number" if len(bad) == 1 else f"samples {', '.join(bad)} are not numbers"
            raise MarginError(f"{where}: {said}, so the spread is not finite")
        # equal samples can leave a standard deviation of a few ulps rather than zero
        if np.ptp(values) == 0:
            raise MarginError(f"{where}: every sample reads {values[0]:g}, a spread of zero")
        found[row.name] = spread(where, values.std(ddof=1))
    return found


def read_samples(path: str | Path) -> dict[str, np.ndarray]:
    """The samples CSV that lauwin mc writes: a seed column, then one column a figure."""
    path = Path(path)
    try:
        with path.open(newline="") as stream:
            table = list(csv.reader(stream))
    except OSError as error:
        raise MarginError(f"{path}: {error.strerror or error}") from None
    if not table or not table[0]:
        raise MarginError(f"{path}: empty, no header line")
    header = table[0]
    if header[0] != "seed" or len(header) < 2:
        raise MarginError(f"{path}: line 1 must be seed and the figures, as lauwin mc writes it")
    if twice := sorted({name for name in header if header.count(name) > 1}):
        raise MarginError(f"{path}: line 1 names {', '.join(twice)} twice")
    columns = {name: [] for name in header[1:]}
    for number, line in enumerate(table[1:], 2):
        if len(line) != len(header):
            raise MarginError(f"{path}: line {number} has {len(line)} fields, the header {len(header)}")
        for name, field in zip(header[1:], line[1:]):
            try:
                columns[name].append(float(field))
            except ValueError:
                raise MarginError(f"{path}: line {number}: {name} = {field!r} is not a number") from None
    if len(table) < 2:
        raise MarginError(f"{path}: no samples")
    return {name: np.array(values) for name, values in columns.items()}


def read_spreads(path: str | Path, rows: Iterable[limits.Row]) -> Spreads:
    """Each row's spread from a samples file of lauwin mc."""
    figures = read_samples(path)
    count = len(next(iter(figures.values())))
    try:
        found = spreads(figures, rows, count)
    except MarginError as error:
        raise MarginError(f"{path}: {error}") from None
    return Spreads(found, f"{path}, {plural(count, 'sample')}, standard deviation with n - 1")


def margins(distances: Mapping[str, np.ndarray], spreads: Mapping[str, float]) -> dict[str, np.ndarray]:
    """Each row's distance over its spread, in the distance's own shape."""
    if not distances:
        raise MarginError("no rows to judge")
    found = {}
    for name, distance in distances.items():
        if name not in spreads:
            raise MarginError(f"{name}: no spread")
        found[name] = np.asarray(distance, dtype=float) / spread(name, spreads[name])
    return found


def score(margins: Mapping[str, np.ndarray]) -> np.ndarray:
    """The least margin over rows and corners at each point; minus infinity where one is missing."""
    stack = np.stack(list(margins.values()))
    least = stack.min(axis=(0, 1))
    return np.where(np.isnan(least), -np.inf, least)


def pickable(inside: np.ndarray, design: Iterable[np.ndarray], failed: np.ndarray) -> np.ndarray:
    """Window points where every design mask holds at every corner and no run failed."""
    allowed = np.array(inside, dtype=bool) & ~np.asarray(failed, dtype=bool).any(axis=0)
    for mask in design:
        allowed &= np.asarray(mask, dtype=bool).all(axis=0)
    return allowed


def best(score: np.ndarray, allowed: np.ndarray) -> tuple[int, int] | None:
    """The allowed point of greatest score, the first in grid order on a tie; None if none is allowed."""
    if not allowed.any():
        return None
    candidates = np.where(allowed, score, -np.inf)
    index = tuple(int(i) for i in np.unravel_index(int(np.argmax(candidates)), candidates.shape))
    if not math.isfinite(candidates[index]):
        raise MarginError(f"point {index} is allowed but has no score")
    return index


def centre(inside: np.ndarray, allowed: np.ndarray, x: np.ndarray, y: np.ndarray) -> tuple[int, int] | None:
    """The allowed point nearest the window's centroid in axis units, the first in grid order on a tie."""
    if not allowed.any():
        return None
    columns, rows = np.nonzero(inside)
    middle = (x[columns].mean(), y[rows].mean())
    columns, rows = np.nonzero(allowed)
    reach = np.hypot(x[columns] - middle[0], y[rows] - middle[1])
    nearest = int(np.argmin(reach))
    return int(columns[nearest]), int(rows[nearest])


def setting(margins: Mapping[str, np.ndarray], index: tuple[int, int],
            corners: Sequence[str]) -> tuple[float, str, str]:
    """The least margin at one point, with the row and corner that give it (the first on a tie)."""
    least = None
    for c, corner in enumerate(corners):
        for name, values in margins.items():
            value = float(values[(c, *index)])
            if least is None or value < least[0]:
                least = (value, name, corner)
    return least


def steps(first: tuple[int, int], second: tuple[int, int]) -> int:
    return max(abs(first[0] - second[0]), abs(first[1] - second[1]))


# the loop

@dataclass(frozen=True)
class Run:
    at: tuple[int, int]
    spreads: dict[str, float]
    pick: tuple[int, int]
    score: float

    @property
    def move(self) -> int:
        return steps(self.at, self.pick)


@dataclass
class Pick:
    window: Window
    allowed: np.ndarray
    centre: tuple[int, int] | None
    runs: list[Run]
    samples: int = SAMPLES

    @property
    def study(self) -> Study:
        return self.window.study

    @property
    def pick(self) -> tuple[int, int] | None:
        return self.runs[-1].pick if self.runs else None

    @property
    def settled(self) -> bool:
        return bool(self.runs) and self.runs[-1].move <= 1

    @property
    def spreads(self) -> dict[str, float]:
        return self.runs[-1].spreads

    def margins(self) -> dict[str, np.ndarray]:
        return margins({row.name: self.window.distances[row.name] for row in self.study.rows}, self.spreads)

    def at(self, index: tuple[int, int]) -> tuple[float, str, str]:
        return setting(self.margins(), index, [corner.name for corner in self.study.corners])

    def point(self, index: tuple[int, int]) -> dict[str, float]:
        return self.study.points()[index[0] * len(self.study.y.values) + index[1]]


def design_masks(result: Window) -> list[np.ndarray]:
    return [result.mask(row.name) for row in result.study.design]


def settle(result: Window, samples: Callable | None = None, count: int = SAMPLES, runs: int = RUNS,
           jobs: int | None = None, folder: str | Path = "build/window/mc", announce=None, progress=None) -> Pick:
    """Monte Carlo at the window's centre, pick, and again at the pick until it stays within one grid step.

    announce, if given, is called with the run's number and place before each run, and progress
    goes to every run's samples.
    """
    samples = samples or montecarlo.samples
    counted = {"progress": progress} if progress else {}
    plan = result.study
    distances = {row.name: result.distances[row.name] for row in plan.rows}
    allowed = pickable(result.window, design_masks(result), result.failed)
    middle = centre(result.window, allowed, plan.x.axis, plan.y.axis)
    chosen = Pick(result, allowed, middle, [], count)
    candidate = middle
    while candidate is not None and len(chosen.runs) < runs:
        if announce:
            announce(len(chosen.runs) + 1, where_text(plan, candidate))
        figures = samples(plan, chosen.point(candidate), count, jobs=jobs, folder=folder, corner=CORNER, **counted)
        found = spreads(figures, plan.rows, count)
        values = score(margins(distances, found))
        index = best(values, allowed)
        chosen.runs.append(Run(candidate, found, index, float(values[index])))
        if chosen.settled:
            break
        candidate = index
    return chosen


# output

def index_text(result: Pick, index: tuple[int, int]) -> str:
    plan = result.study
    point = result.point(index)
    return f"{where_text(plan, index)} ({plan.x.param} {point[plan.x.param]:g}, {plan.y.param} {point[plan.y.param]:g})"


def ending(result: Pick) -> str:
    runs = plural(len(result.runs), "Monte Carlo run")
    if result.settled:
        return f"settled after {runs}, the last pick within one grid step of the point sampled"
    last = result.runs[-1]
    return (f"stopped after {runs} while still moving, the last move {plural(last.move, 'grid step')} "
            f"from {where_text(result.study, last.at)} to {where_text(result.study, last.pick)}")


def report(result: Pick) -> str:
    source = result.window
    plan = result.study
    corners = [corner.name for corner in plan.corners]
    grid = len(plan.x.values) * len(plan.y.values)
    lines = [f"operating point of {plan.path}", *coverage(plan)]
    if source.points:
        design = ", ".join(f"{row.name} {limit_text(row)}" for row in plan.design)
        kept = f"{int(result.allowed.sum())} of them hold every design row at every corner" if design \
            else "the study has no design rows"
        lines.append(f"window: {source.points} of {grid} points, {kept}")
        if design:
            lines.append(f"design rows: {design}")
        if edges := source.edges:
            lines.append(f"edges: the window touches {sides_text(edges)}")
        else:
            lines.append("edges: the window touches no side of the grid")
    else:
        lines.append(f"window: empty, no point of {grid} holds every row at every corner")
        tightest = [f"{name} {source.tightest(c) or '-'}" for c, name in enumerate(corners)]
        lines.append(f"tightest row by corner: {', '.join(tightest)}")
    if source.failures:
        lines.append(f"failed runs in the window: {len(source.failures)}, never picked")
        lines += [f"  {failure_text(plan, failure)}" for failure in source.failures[:LISTED]]
        if len(source.failures) > LISTED:
            lines.append(f"  and {len(source.failures) - LISTED} more, which lauwin window lists")
    if result.pick is None:
        if source.points:
            lines.append("no window point holds every design row at every corner")
        lines.append("no pick, and no Monte Carlo was run")
        return "\n".join(lines) + "\n"

    lines += [
        f"spread: {result.samples} mismatch samples at {CORNER} a run (seeds 1 to {result.samples}), "
        "standard deviation with n - 1",
        "margin: distance to the limit over its row's spread, the score the least over rows and corners",
        "",
        ending(result),
    ]

    # the runs
    width = max(len(where_text(plan, index)) for run in result.runs for index in (run.at, run.pick)) + 2
    lines.append(f"{'run':<5}{'Monte Carlo at':<{width}}{'pick':<{width}}{'score':>8}{'move':>8}")
    for number, run in enumerate(result.runs, 1):
        lines.append(f"{number:<5}{where_text(plan, run.at):<{width}}{where_text(plan, run.pick):<{width}}"
                     f"{run.score:>+8.3f}{run.move:>8}")
    lines.append("")

    # pick and centre
    for label, index in (("pick", result.pick), ("centre", result.centre)):
        value, name, corner = result.at(index)
        lines.append(f"{label:<8}{index_text(result, index)}, score {value:+.3f} ({name} at {corner})")
    if edges := point_sides(plan, result.pick):
        lines.append(f"The pick lies on the grid's edge, {sides_text(edges)}, so a better point can lie "
                     "outside the grid.")
    else:
        lines.append("The pick lies inside the grid, on no edge.")
    lines.append("")

    # spreads
    lines.append(f"spreads of run {len(result.runs)}, at {where_text(plan, result.runs[-1].at)}")
    named = max(len("row"), *(len(row.name) for row in plan.rows)) + 2
    figured = max(len("figure"), *(len(row.figure) for row in plan.rows)) + 2
    lines.append(f"{'row':<{named}}{'figure':<{figured}}{'std dev':>14}")
    for row in plan.rows:
        deviation = quantity(result.spreads[row.name], margin_unit(row.unit), ".4g")
        lines.append(f"{row.name:<{named}}{row.figure:<{figured}}{deviation:>14}")
    lines.append("")

    # margins at the pick
    column = max(10, *(len(name) + 2 for name in corners))
    table = result.margins()
    lines.append("margins at the pick (distance over std dev)")
    lines.append(f"{'row':<{named}}" + "".join(f"{name:>{column}}" for name in corners))
    for row in plan.rows:
        values = table[row.name][(slice(None), *result.pick)]
        lines.append(f"{row.name:<{named}}" + "".join(f"{value:>+{column}.3f}" for value in values))
    return "\n".join(lines) + "\n"


def plot(result: Pick, path: Path) -> Figure:
    """The window over every corner with the design rows dashed, the pick and the centre."""
    source = result.window
    plan = result.study
    figure = Figure(figsize=(8.5, 5.5), layout="constrained")
    axes = figure.add_subplot()
    shade(axes, plan, source.score.min(axis=0), colors=[SHADE])
    dots(axes, plan, result.allowed, "tab:green")
    handles = [Line2D([], [], color=SHADE, linewidth=8, label="window"),
               Line2D([], [], color="tab:green", marker=".", linestyle="", label="pickable")]
    isolines(axes, source, None, handles)
    broken = source.failed.any(axis=0)
    if broken.any():
        dots(axes, plan, broken, "tab:red", "x", 6)
        handles.append(Line2D([], [], color="tab:red", marker="x", linestyle="", label="failed"))

    # score contours up to the pick's
    if result.pick is not None:
        values = score(result.margins())
        top = float(values[result.pick])
        if top > 0:
            levels = np.linspace(0.0, top, 6)[1:-1]
            shown = np.ma.masked_invalid(np.where(result.allowed, values, np.nan))
            lines = axes.contour(plan.x.axis, plan.y.axis, shown.T, levels=levels, colors=["0.45"], linewidths=0.7)
            axes.clabel(lines, fmt="%.2g", fontsize=7)
            handles.append(Line2D([], [], color="0.45", linewidth=0.7, label="score (least margin)"))

    # the centre and the pick
    for index, marker, colour, label in ((result.centre, "s", "tab:gray", "centre"),
                                         (result.pick, "*", "black", "pick")):
        if index is None:
            continue
        mask = np.zeros(result.allowed.shape, dtype=bool)
        mask[index] = True
        dots(axes, plan, mask, colour, marker, 12)
        value = result.at(index)[0]
        edge = ", on the grid's edge" if label == "pick" and point_sides(plan, index) else ""
        handles.append(Line2D([], [], color=colour, marker=marker, linestyle="",
                              label=f"{label}, score {value:+.2f}{edge}"))
    nominal(axes, plan, handles)

    if result.pick is None:
        axes.set_title("every corner: no pick")
    else:
        axes.set_title(f"every corner: pick at {where_text(plan, result.pick)}")
    finish(figure, axes, plan, handles, path)
    return figure


def pick_file(result: Pick) -> str:
    value, name, corner = result.at(result.pick)
    lines = [f"# operating point of {result.study.path}, score {value:+.3f} ({name} at {corner})"]
    for key, number in result.point(result.pick).items():
        lines.append(f"{key} = {number}" if isinstance(number, int) else f"{key} = {float(number)!r}")
    return "\n".join(lines) + "\n"


def write(result: Pick, folder: str | Path) -> str:
    """Report, plot and pick.toml; returns the report. An empty window leaves no pick.toml behind."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = report(result)
    (folder / "pick.txt").write_text(text)
    plot(result, folder / "pick.png")
    target = folder / "pick.toml"
    if result.pick is None:
        target.unlink(missing_ok=True)
    else:
        target.write_text(pick_file(result))
    return text
