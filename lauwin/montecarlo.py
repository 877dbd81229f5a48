"""Monte Carlo of a study's benches at one point, and the yield of each row over the samples.

Sample N is one ngspice process per bench with the kit's mismatch drawn from seed N, exactly as
signoff draws its mismatch sample N, and optionally the kit's process variation on top. A failed
sample stops the run with its log, because a dropped sample would flatter the yield.
"""

import csv
import math
import os
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lauwin import limits, spice, tomlfile
from lauwin.study import Study, StudyError, parameter, settle
from lauwin.report import limit_text, plural, point_text


class MonteCarloError(RuntimeError):
    pass


class Stored:
    """A sweep's progress callback that only notes whether the point came from stored results."""

    def __init__(self):
        self.count = 0

    def __call__(self, done: int, total: int) -> None:
        pass

    def resume(self, count: int) -> None:
        self.count += count


class Samples(dict):
    """Figure name ("bench.name") to its values in seed order, with what the samples were drawn at."""

    def __init__(self, values, point: dict[str, float], corner: str, process: bool, seeds: tuple[int, ...]):
        super().__init__(values)
        self.point = dict(point)
        self.corner = corner
        self.process = process
        self.seeds = tuple(seeds)

    @property
    def count(self) -> int:
        return len(self.seeds)


# the point

def nominal_point(study: Study) -> dict[str, float]:
    """The block's own sizes on the two axes, with the study's scenario."""
    point = dict(study.scenario)
    for axis in (study.x, study.y):
        point[axis.param] = settle(axis.param, study.nominal[axis.param])
    return point


def checked(name: str, value, where: str) -> float:
    try:
        return parameter(name, value, (), where)
    except StudyError as error:
        raise MonteCarloError(str(error)) from None


def parse_point(study: Study, text: str) -> dict[str, float]:
    """NAME=VALUE,... over the nominal point."""
    given = {}
    for item in text.split(","):
        name, equals, value = item.partition("=")
        name, value = name.strip(), value.strip()
        if not equals or not name or not value:
            raise MonteCarloError(f"--point {text!r}: {item.strip()!r} is not NAME=VALUE")
        if name in given:
            raise MonteCarloError(f"--point {text!r}: {name} is given twice")
        given[name] = checked(name, value, "--point")
    return nominal_point(study) | given


def read_pick(study: Study, path: str | Path) -> dict[str, float]:
    """A pick file (parameter name = value) over the nominal point."""
    path = Path(path)
    data = tomlfile.load(path, MonteCarloError)
    if not data:
        raise MonteCarloError(f"{path}: no parameter")
    given = {}
    for name, value in data.items():
        if isinstance(value, (dict, list)):
            raise MonteCarloError(f"{path}: {name} is not NAME = VALUE")
        given[name] = checked(name, value, str(path))
    return nominal_point(study) | given


# sampling

def count_checked(count) -> int:
    if isinstance(count, bool) or not isinstance(count, int):
        raise MonteCarloError(f"sample count {count!r} is not a whole number")
    if count < 2:
        raise MonteCarloError(f"{count} samples give no spread (at least 2)")
    return count


def samples(study: Study, point: dict[str, float], count: int, jobs: int | None = None,
            folder: str | Path = Path("build/mc"), process: bool = False, corner: str = "tt",
            sweep=None, progress=None) -> Samples:
    """Every bench of the study at one point for seeds 1 to count, each figure an array in seed order."""
    count = count_checked(count)
    jobs = (os.cpu_count() or 1) if jobs is None else jobs
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise MonteCarloError(f"jobs = {jobs!r}: needs at least one")
    try:
        where = study.limits.corner(corner)
    except limits.LimitsError as error:
        raise MonteCarloError(str(error)) from None
    try:
        study.check_netlist()
    except StudyError as error:
        raise MonteCarloError(str(error)) from None
    sweep = sweep or spice.sweep
    point = dict(point)
    seeds = tuple(range(1, count + 1))
    kind = "process" if process else "mismatch"
    runs = Path(folder) / "runs" / f"{corner}-{kind}"
    needed = {bench: sorted({row.figure.partition(".")[2] for row in (*study.rows, *study.design)
                             if row.bench == bench}) for bench in study.benches}

    def one(seed: int, bench: str) -> tuple[dict[str, float], bool]:
        stored = Stored()
        try:
            outcomes = sweep(study.netlist, study.bench(bench), where, [point], runs / f"{bench}-{seed}", jobs=1,
                             seed=seed, mismatch=True, process=process, progress=stored)
        except spice.SpiceError as error:
            raise MonteCarloError(f"seed {seed}, {bench} at {corner}: {error}") from None
        if len(outcomes) != 1 or outcomes[0].bench != bench or outcomes[0].corner != corner:
            raise MonteCarloError(f"seed {seed}, {bench} at {corner}: the sweep returned the wrong outcome")
        outcome = outcomes[0]
        error = outcome.error
        if outcome.figures is None:
            error = error or "no figures"
        elif missing := [name for name in needed[bench] if name not in outcome.figures]:
            error = f"printed no {', '.join(missing)}"
        elif broken := [f"{name} = {value}" for name, value in outcome.figures.items() if not math.isfinite(value)]:
            error = ", ".join(broken)
        if error:
            log = str(outcome.log)
            raise MonteCarloError(f"seed {seed}, {bench} at {corner}: {error}"
                                  + ("" if log in error else f" (log {log})"))
        return outcome.figures, stored.count > 0

    # One sweep call a sample and bench, each its own ngspice process. A sample counts as done
    # when all its benches are, and as resumed when all of them came from stored results.
    tasks = [(seed, bench) for seed in seeds for bench in study.benches]
    results: dict[tuple[int, str], dict[str, float]] = {}
    errors: dict[tuple[int, str], BaseException] = {}
    left = {seed: len(study.benches) for seed in seeds}
    resumed = {seed: True for seed in seeds}
    done = 0
    futures = {}
    with ThreadPoolExecutor(min(jobs, len(tasks))) as pool:
        try:
            for seed, bench in tasks:
                futures[pool.submit(one, seed, bench)] = (seed, bench)
            pending = set(futures)
            while pending:
                finished, pending = wait(pending, return_when=FIRST_EXCEPTION)
                for future in finished:
                    if future.cancelled():
                        continue
                    if future.exception():
                        errors[futures[future]] = future.exception()
                        continue
                    seed, bench = futures[future]
                    results[(seed, bench)], resumed_here = future.result()
                    resumed[seed] &= resumed_here
                    left[seed] -= 1
                    if left[seed]:
                        continue
                    done += 1
                    if resumed[seed] and hasattr(progress, "resume"):
                        progress.resume(1)
                    if progress:
                        progress(done, count)
                if errors:
                    for future in pending:
                        future.cancel()
        except BaseException:
            # a Ctrl-C: leaving the pool waits for the runs in flight, not for every sample
            for future in futures:
                future.cancel()
            raise

    # the first failure in seed order, so the message does not depend on timing
    if errors:
        order = {bench: index for index, bench in enumerate(study.benches)}
        first = min(errors, key=lambda key: (key[0], order[key[1]]))
        error = errors[first]
        if not isinstance(error, MonteCarloError):
            raise error
        more = f" ({plural(len(errors) - 1, 'other sample run')} failed too)" if len(errors) > 1 else ""
        raise MonteCarloError(f"{error}{more}")

    values: dict[str, np.ndarray] = {}
    for bench in study.benches:
        names = sorted(results[(1, bench)])
        for seed in seeds:
            found = sorted(results[(seed, bench)])
            if found != names:
                raise MonteCarloError(f"seed {seed}, {bench} at {corner}: printed {', '.join(found)} "
                                      f"where seed 1 printed {', '.join(names)}")
        for name in names:
            values[f"{bench}.{name}"] = np.array([results[(seed, bench)][name] for seed in seeds])
    return Samples(values, point, corner, process, seeds)


# yield

@dataclass(frozen=True)
class Line:
    row: limits.Row
    mean: float
    deviation: float
    holds: np.ndarray

    @property
    def share(self) -> float:
        return float(self.holds.mean())


def judged(row: limits.Row, figures: Samples) -> Line:
    values = np.asarray(figures[row.figure], dtype=float)
    if values.shape != (figures.count,):
        raise MonteCarloError(f"{row.figure}: {values.size} values for {plural(figures.count, 'sample')}")
    try:
        holds = np.array([row.distance(float(value)) >= 0 for value in values])
    except limits.LimitsError as error:
        raise MonteCarloError(f"{row.figure}: {error}") from None
    return Line(row, float(values.mean()), float(values.std(ddof=1)), holds)


def lines(study: Study, figures: Samples) -> tuple[list[Line], list[Line], list[Line]]:
    """The study's rows, its design rows, and the limits file's other measured rows."""
    if figures.count < 2:
        raise MonteCarloError(f"{plural(figures.count, 'sample')} give no spread (at least 2)")
    if missing := [row.figure for row in study.rows if row.figure not in figures]:
        raise MonteCarloError(f"no samples of {', '.join(missing)}, which the study's rows need")
    chosen = [judged(row, figures) for row in study.rows]
    design = [judged(row, figures) for row in study.design if row.figure in figures]
    others = [judged(row, figures) for row in study.limits.rows
              if row not in study.rows and row.figure in figures]
    return chosen, design, others


def overall(chosen: list[Line]) -> np.ndarray:
    """The samples where every row holds."""
    return np.logical_and.reduce([line.holds for line in chosen])


def axis_text(study: Study, point: dict[str, float]) -> str:
    parts = [f"{axis.label} {point[axis.param] * axis.scale:g} {axis.unit}".rstrip()
             for axis in (study.x, study.y) if axis.param in point]
    return f" ({', '.join(parts)})" if parts else ""


def table(study: Study, figures: Samples, samples: int) -> str:
    """Mean, standard deviation, limit and yield of each row, and the yield of the study's rows together."""
    if samples != figures.count:
        raise MonteCarloError(f"{plural(figures.count, 'sample')} were drawn, not {samples}")
    chosen, design, others = lines(study, figures)
    variation = "mismatch and process variation" if figures.process else "mismatch only, process at the corner"
    seeds = figures.seeds
    head = [
        f"Monte Carlo of {study.path}: {samples} samples at {figures.corner}, {variation}",
        f"seeds {seeds[0]} to {seeds[-1]}" if seeds == tuple(range(seeds[0], seeds[-1] + 1))
        else f"seeds {', '.join(str(seed) for seed in seeds)}",
        f"point: {point_text(figures.point) or 'the netlist as drawn'}{axis_text(study, figures.point)}",
        "",
    ]

    named = [*chosen, *design, *others]
    width = max(len("every row of the study"), *(len(line.row.name) for line in named)) + 2
    figure = max(len(line.row.figure) for line in named) + 2

    def text(line: Line) -> str:
        unit = f" {line.row.unit}" if line.row.unit else ""
        return (f"{line.row.name:<{width}}{line.row.figure:<{figure}}{f'{line.mean:.5g}{unit}':>14}"
                f"{f'{line.deviation:.3g}{unit}':>14}{limit_text(line.row):>16}{100 * line.share:>10.1f}"
                f"{int(line.holds.sum()):>8}")

    every = overall(chosen)
    body = [f"{'row':<{width}}{'figure':<{figure}}{'mean':>14}{'std dev':>14}{'limit':>16}{'yield %':>10}{'holds':>8}",
            *(text(line) for line in chosen),
            f"{'every row of the study':<{width + figure + 44}}{100 * every.mean():>10.1f}{int(every.sum()):>8}"]
    for name, group in (("design rows of the study", design), ("other rows of the limits file", others)):
        if group:
            body += ["", name, *(text(line) for line in group)]
    notes = ["", "The standard deviation is taken with n - 1. A row holds in a sample where its distance to "
             "the limit is zero or more."]
    return "\n".join(head + body + notes) + "\n"


def write_csv(study: Study, figures: Samples, path: Path) -> None:
    order = {bench: index for index, bench in enumerate(study.benches)}
    names = sorted(figures, key=lambda name: (order.get(name.partition(".")[0], len(order)), name))
    with path.open("w", newline="") as stream:
        rows = csv.writer(stream)
        rows.writerow(["seed", *names])
        for index, seed in enumerate(figures.seeds):
            rows.writerow([seed, *(f"{figures[name][index]:.8g}" for name in names)])


def write(study: Study, figures: Samples, folder: str | Path) -> str:
    """The table and every sample's figures under folder; returns the table."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = table(study, figures, figures.count)
    kind = "process" if figures.process else "mismatch"
    (folder / f"table_{figures.corner}_{kind}.txt").write_text(text)
    write_csv(study, figures, folder / f"samples_{figures.corner}_{kind}.csv")
    return text
