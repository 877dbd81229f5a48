"""The design window of a study: every row's mask and isoline at every corner, and their intersection.

The grid runs through the batch runner one bench and corner at a time, and every row of the
limits file whose figure was measured gets a signed distance at each point. The window is where
every row of the study holds at every corner. A failed run voids its bench's rows at that point
and keeps the point out of the window, and an empty window is reported with the share of the
grid that each row keeps.
"""

import math
import warnings
from collections.abc import Mapping
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from lauwin import limits, spice
from lauwin.study import Axis, Study, StudyError, scenario_values

class WindowError(RuntimeError):
    pass


@dataclass(frozen=True)
class Failure:
    bench: str
    corner: str
    point: dict[str, float]
    error: str
    log: Path
    at: tuple[int, int, int]


class Spreads(dict):
    """Standard deviation of each row's figure over a Monte Carlo, by row name, with where it came from."""

    def __init__(self, values, source: str):
        super().__init__(values)
        self.source = source


@dataclass(frozen=True)
class Room:
    """A margin at one grid point, in the row's own unit or in standard deviations, with the row and
    the corner (or tied corners, comma-separated) that set it."""
    value: float
    row: str
    corner: str
    at: tuple[int, int]


@dataclass(frozen=True)
class Side:
    """One end of one axis of the grid: end 0 is the axis's first value, -1 its last."""
    axis: Axis
    end: int

    @property
    def value(self) -> float:
        return float(self.axis.axis[self.end])


def sides(study: Study, mask: np.ndarray) -> list[Side]:
    """The sides of the grid that a mask of grid points touches, x first, lower end first."""
    found = []
    mask = np.asarray(mask, dtype=bool)
    for number, axis in enumerate((study.x, study.y)):
        for end in (0, -1):
            line = mask[end, :] if number == 0 else mask[:, end]
            if line.any():
                found.append(Side(axis, end))
    return found


@dataclass
class Window:
    study: Study
    figures: dict[str, np.ndarray]
    failed: np.ndarray
    failures: list[Failure]
    rows: dict[str, limits.Row] = field(init=False)
    distances: dict[str, np.ndarray] = field(init=False)

    def __post_init__(self):
        # every row that can be judged from what was run, the study's design rows last
        measured = [row for row in self.study.limits.rows if row.figure in self.figures or row in self.study.rows]
        self.rows = {row.name: row for row in [*measured, *self.study.design]}
        # A failed run voids the rows of its own bench there, and the point for the window.
        voided: dict[str, np.ndarray] = {}
        for failure in self.failures:
            voided.setdefault(failure.bench, np.zeros(self.failed.shape, dtype=bool))[failure.at] = True
        self.distances = {}
        for name, row in self.rows.items():
            values = self.figures.get(row.figure)
            distance = np.full(self.failed.shape, np.nan)
            if values is not None:
                void = voided.get(row.bench, np.zeros(self.failed.shape, dtype=bool))
                for index in np.ndindex(values.shape):
                    if math.isfinite(values[index]) and not void[index]:
                        distance[index] = row.distance(float(values[index]))
            self.distances[name] = distance

    @classmethod
    def drawn(cls, study: Study, distances: dict[str, np.ndarray], failed: np.ndarray) -> "Window":
        """A window from distances already judged, such as those of its CSV, with no figures behind them."""
        window = cls.__new__(cls)
        window.study, window.figures, window.failed, window.failures = study, {}, failed, []
        window.rows = {row.name: row for row in [*study.rows, *study.design]}
        window.distances = {name: distances[name] for name in window.rows}
        return window

    # masks

    def mask(self, name: str) -> np.ndarray:
        """Where a row holds, by corner. A NaN distance (a failed run of its bench) is never >= 0."""
        with np.errstate(invalid="ignore"):
            return self.distances[name] >= 0

    @property
    def feasible(self) -> np.ndarray:
        masks = [self.mask(row.name) for row in self.study.rows]
        return np.logical_and.reduce(masks) & ~self.failed

    @property
    def window(self) -> np.ndarray:
        return self.feasible.all(axis=0)

    @property
    def score(self) -> np.ndarray:
        """The smallest distance over the study's rows, by corner, and minus infinity where a point failed.

        Rows of different units are mixed here, so only the sign means anything: it is at least zero
        exactly where every row holds.
        """
        stack = np.stack([self.distances[row.name] for row in self.study.rows])
        least = stack.min(axis=0)
        return np.where(np.isnan(least) | self.failed, -np.inf, least)

    def share(self, name: str) -> np.ndarray:
        """Share of the grid where a row holds, one value per corner."""
        return self.mask(name).mean(axis=(1, 2))

    # figures of merit

    @property
    def points(self) -> int:
        return int(self.window.sum())

    @property
    def cell(self) -> float:
        return abs(self.study.x.step * self.study.y.step)

    @property
    def area(self) -> float:
        """Window area in axis units squared, each grid point standing for one cell of the grid."""
        return self.points * self.cell

    @property
    def region(self) -> np.ndarray:
        """Where a row's best margin is looked for: the window, or the whole grid when the window is empty."""
        return self.window if self.points else np.ones(self.window.shape, dtype=bool)

    def room(self, name: str) -> Room | None:
        """A row's best margin in its own unit over the region: the least over corners at the point where
        that is greatest. None when every point failed."""
        return self.best({name: self.distances[name]})

    def ranked(self, spreads: Mapping[str, float]) -> Room | None:
        """The least margin in standard deviations over the study's rows and corners, at the point of the
        region where it is greatest. Rows of different units are compared only this way."""
        scaled = {}
        for row in self.study.rows:
            spread = spreads.get(row.name)
            if spread is None or not math.isfinite(spread) or spread <= 0:
                raise WindowError(f"{row.name}: the spread {spread} gives no margin")
            scaled[row.name] = self.distances[row.name] / spread
        return self.best(scaled)

    def best(self, margins: dict[str, np.ndarray]) -> Room | None:
        """The greatest over the region of the least over rows and corners.

        A NaN anywhere at a point (a failed run) leaves the point out. A margin that does not depend
        on one axis ties along it, and the first point in grid order would then sit on the grid's
        edge, so a tie goes to the point nearest the region's centroid in axis units.
        """
        stack = np.stack(list(margins.values()))
        least = stack.min(axis=(0, 1))
        region = self.region
        candidates = np.where(region & np.isfinite(least), least, -np.inf)
        top = candidates.max()
        if not math.isfinite(top):
            return None
        ties = np.argwhere(candidates == top)
        x, y = self.study.x.axis, self.study.y.axis
        columns, rows = np.nonzero(region)
        reach = np.hypot(x[ties[:, 0]] - x[columns].mean(), y[ties[:, 1]] - y[rows].mean())
        at = tuple(int(i) for i in ties[int(np.argmin(reach))])

        # the row that sets it, the first on a tie, and every corner where that row is as close
        here = stack[(slice(None), slice(None), *at)].T
        corner, row = np.unravel_index(int(np.argmin(here)), here.shape)
        value = here[corner, row]
        corners = [self.study.corners[c].name for c in np.flatnonzero(here[:, row] == value)]
        return Room(float(value), list(margins)[row], ", ".join(corners), at)

    @property
    def edges(self) -> list[Side]:
        """The sides of the grid that the window touches."""
        return sides(self.study, self.window)

    def setters(self, name: str) -> list[str]:
        """The corners that set a row's isoline over every corner, those next to more of it first.

        The grid points next to the line are those whose least distance over corners holds while a
        neighbour's fails. Every corner whose distance is the least there counts, so a tie names each.
        """
        distance = self.distances[name]
        least = distance.min(axis=0)
        valid = np.isfinite(least)
        holds = valid & (np.where(valid, least, -1.0) >= 0)
        near = np.zeros(least.shape, dtype=bool)
        for axis in (0, 1):
            ahead = [slice(None), slice(None)]
            behind = [slice(None), slice(None)]
            ahead[axis], behind[axis] = slice(1, None), slice(None, -1)
            ahead, behind = tuple(ahead), tuple(behind)
            crossing = (holds[ahead] != holds[behind]) & valid[ahead] & valid[behind]
            near[ahead] |= crossing
            near[behind] |= crossing
        counts = [int((distance[c][near] == least[near]).sum()) for c in range(len(self.study.corners))]
        order = sorted(range(len(counts)), key=lambda c: -counts[c])
        return [self.study.corners[c].name for c in order if counts[c]]

    def worst_corner(self) -> str:
        """The corner with the fewest feasible points, the first of them on a tie."""
        counts = self.feasible.sum(axis=(1, 2))
        return self.study.corners[int(np.argmin(counts))].name

    def tightest(self, corner: int) -> str | None:
        """The study's row that holds on the smallest share of the grid at one corner, or None if none fails."""
        shares = [self.share(row.name)[corner] for row in self.study.rows]
        least = int(np.argmin(shares))
        return None if shares[least] == 1 else self.study.rows[least].name

    # isolines

    def isolines(self, name: str, corner: int | None = None) -> list[np.ndarray]:
        """The zero contour of a row's distance, in axis units; corner None takes the worst corner at each point."""
        distance = self.distances[name]
        values = distance.min(axis=0) if corner is None else distance[corner]
        return contour(self.study, values)


def contour(study: Study, values: np.ndarray) -> list[np.ndarray]:
    figure = Figure()
    lines = draw_contour(figure.add_subplot(), study, values)
    return segments(lines)


def segments(lines) -> list[np.ndarray]:
    if lines is None:
        return []
    return [np.asarray(line) for line in lines.allsegs[0] if len(line)]


def draw_contour(axes, study: Study, values: np.ndarray, **style):
    masked = np.ma.masked_invalid(values)
    if masked.count() == 0:
        return None
    # matplotlib warns rather than fails when the distance never crosses zero
    with warnings.catch_warnings():
        warnings.filterwarnings("ignore", "No contour levels were found")
        return axes.contour(study.x.axis, study.y.axis, masked.T, levels=[0.0], **style)


# running

def matches(outcome, point: dict[str, float], corner: str, bench: str) -> bool:
    if outcome.corner != corner or outcome.bench != bench:
        return False
    return all(name in outcome.values and math.isclose(outcome.values[name], value, rel_tol=1e-9)
               for name, value in point.items())


def run(study: Study, sweep=None, jobs: int | None = None, folder: str | Path = "build/window",
        progress=None, seed: int = 1) -> Window:
    """Run the study's grid at each corner and bench and judge every row on it."""
    if sweep is None:
        sweep = getattr(spice, "sweep", None)
        if sweep is None:
            raise WindowError("lauwin.spice has no sweep(), so the grid cannot be run")
    if not study.netlist.is_file():
        raise WindowError(f"no netlist {study.netlist} (make netlist renders it)")
    study.check_netlist()
    folder = Path(folder)
    points = study.points()
    columns = len(study.y.values)
    shape = (len(study.corners), len(study.x.values), columns)
    total = len(points) * len(study.corners) * len(study.benches)
    needed = {row.figure for row in (*study.rows, *study.design)}

    figures: dict[str, np.ndarray] = {}
    failed = np.zeros(shape, dtype=bool)
    failures = []
    done = 0
    for c, corner in enumerate(study.corners):
        for bench in study.benches:
            forward = None
            if progress:
                def forward(count, _total, base=done):
                    progress(base + count, total)
            runs = folder / "runs" / f"{bench}-{corner.name}"
            placed = [study.at_corner(point, corner) for point in points]
            outcomes = sweep(study.netlist, study.bench(bench), corner, placed, runs, jobs=jobs, seed=seed,
                             progress=forward)
            if len(outcomes) != len(points):
                raise WindowError(f"{bench} at {corner.name}: the sweep returned {len(outcomes)} outcomes "
                                  f"for {len(points)} points")
            for index, (point, outcome) in enumerate(zip(placed, outcomes)):
                if not matches(outcome, point, corner.name, bench):
                    raise WindowError(f"{bench} at {corner.name}: outcome {index} is for {outcome.bench} at "
                                      f"{outcome.corner}, {outcome.values}, not for {point}")
                at = (c, *divmod(index, columns))
                error = outcome.error
                if outcome.figures is None:
                    error = error or "no figures"
                else:
                    for name, value in outcome.figures.items():
                        figures.setdefault(f"{bench}.{name}", np.full(shape, np.nan))[at] = value
                    missing = sorted(figure.partition(".")[2] for figure in needed
                                     if figure.partition(".")[0] == bench
                                     and figure.partition(".")[2] not in outcome.figures)
                    broken = [f"{name} = {value}" for name, value in outcome.figures.items()
                              if not math.isfinite(value)]
                    if missing:
                        error = f"printed no {', '.join(missing)}"
                    elif broken:
                        error = ", ".join(broken)
                if error:
                    failed[at] = True
                    failures.append(Failure(bench, corner.name, point, error, Path(outcome.log), at))
            done += len(points)
            if progress:
                progress(done, total)
    return Window(study, figures, failed, failures)


def vary_settings(study: Study, name: str, values: list[float]) -> list[dict[str, float]]:
    """Checked parameter values for each step of a --vary, before anything runs."""
    if not values:
        raise StudyError(f"--vary {name}: no values")
    if len({f"{value:g}" for value in values}) != len(values):
        raise StudyError(f"--vary {name}: a value is given twice")
    return [scenario_values(study, name, value, f"--vary {name}") for value in values]


def vary(study: Study, name: str, values: list[float], sweep=None, jobs: int | None = None,
         folder: str | Path = "build/window", progress=None, seed: int = 1,
         each=None) -> tuple[list[dict[str, float]], list[Window]]:
    """Run the window once per value of one scenario variable; returns the settings and the windows.

    each, if given, is called with (value, window) as each window is done.
    """
    settings = vary_settings(study, name, values)
    windows = []
    for value, setting in zip(values, settings):
        if hasattr(progress, "label"):
            progress.label = f"window {name}={value:g}"
        window = run(study.with_scenario(setting), sweep, jobs, folder, progress, seed)
        if each:
            each(value, window)
        windows.append(window)
    return settings, windows
