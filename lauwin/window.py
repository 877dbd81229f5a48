"""The design window of a study: every row's mask and isoline at every corner, and their intersection.

The grid runs through the batch runner one bench and corner at a time, and every row of the
limits file whose figure was measured gets a signed distance at each point. The window is where
every row of the study holds at every corner. A failed point holds nowhere, and an empty window
is reported with the share of the grid that each row keeps.
"""

import math
import warnings
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from lauwin import limits, spice
from lauwin.study import Study, StudyError, scenario_values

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
        self.distances = {}
        for name, row in self.rows.items():
            values = self.figures.get(row.figure)
            distance = np.full(self.failed.shape, np.nan)
            if values is not None:
                for index in np.ndindex(values.shape):
                    if math.isfinite(values[index]) and not self.failed[index]:
                        distance[index] = row.distance(float(values[index]))
            self.distances[name] = distance

    # masks

    def mask(self, name: str) -> np.ndarray:
        """Where a row holds, by corner. A NaN distance (a failed point) is never >= 0."""
        with np.errstate(invalid="ignore"):
            return self.distances[name] >= 0

    @property
    def feasible(self) -> np.ndarray:
        masks = [self.mask(row.name) for row in self.study.rows]
        return np.logical_and.reduce(masks)

    @property
    def window(self) -> np.ndarray:
        return self.feasible.all(axis=0)

    @property
    def score(self) -> np.ndarray:
        """The smallest distance over the study's rows, by corner, and minus infinity where a point failed."""
        stack = np.stack([self.distances[row.name] for row in self.study.rows])
        least = stack.min(axis=0)
        return np.where(np.isnan(least), -np.inf, least)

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

    def margin(self) -> tuple[float, str, str, tuple[int, int]] | None:
        """The worst-row margin: the largest over the grid of the smallest distance over rows and corners.

        Returns the margin, the row and corner that set it, and the grid index of the best point,
        or None when every point failed.
        """
        across = self.score.min(axis=0)
        best = np.unravel_index(int(np.argmax(across)), across.shape)
        if not math.isfinite(across[best]):
            return None
        worst = None
        for index, corner in enumerate(self.study.corners):
            for row in self.study.rows:
                distance = self.distances[row.name][(index, *best)]
                if worst is None or distance < worst[0]:
                    worst = (float(distance), row.name, corner.name)
        return (*worst, (int(best[0]), int(best[1])))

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
            outcomes = sweep(study.netlist, study.bench(bench), corner, points, runs, jobs=jobs, seed=seed,
                             progress=forward)
            if len(outcomes) != len(points):
                raise WindowError(f"{bench} at {corner.name}: the sweep returned {len(outcomes)} outcomes "
                                  f"for {len(points)} points")
            for index, (point, outcome) in enumerate(zip(points, outcomes)):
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
