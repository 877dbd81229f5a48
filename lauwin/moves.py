"""Scenario moves of a window study, one variable at a time, each kept only when the score grows."""

import csv
import math
import os
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from lauwin import margin, report, tomlfile, window
from lauwin.resistor import res_high_po_ohms
from lauwin.study import (CURRENTS, RESISTORS, WHOLE, Study, StudyError, carried, inputs, number, parameter,
                          scenario_values)
from lauwin.study import read as read_study
from lauwin.window import Spreads, Window

KEYS = ("study", "spreads", "move")
OUTPUTS = ("moves.txt", "moves.csv", "final.toml")


class MovesError(ValueError):
    pass


@dataclass(frozen=True)
class Move:
    name: str
    value: float
    written: str
    where: str

    @property
    def label(self) -> str:
        return f"{self.name}={self.written}"


@dataclass(frozen=True)
class Plan:
    path: Path
    study: Study
    spreads: Spreads
    moves: tuple[Move, ...]


@dataclass(frozen=True)
class Score:
    """The least margin in standard deviations over rows and corners at the best point, and the row and
    corner that set it. pickable is False where the point was taken from the whole grid."""
    value: float
    row: str
    corner: str
    at: tuple[int, int]
    pickable: bool

    def beats(self, other: "Score") -> bool:
        # a grid score can reach zero or more when the window holds no pickable point, so it
        # ranks below every pickable one whatever its value
        return (self.pickable, self.value) > (other.pickable, other.value)


@dataclass(frozen=True)
class Step:
    number: int
    move: Move | None
    old: float | None
    study: Study
    window: Window
    score: Score
    kept: bool
    folder: Path

    @property
    def name(self) -> str:
        return "start" if self.move is None else self.move.label


@dataclass(frozen=True)
class Result:
    plan: Plan
    steps: tuple[Step, ...]
    final: Study

    @property
    def best(self) -> Step:
        return [step for step in self.steps if step.move is None or step.kept][-1]


# reading

def shown(path: Path) -> Path:
    return Path(os.path.normpath(path))


def read(path: str | Path) -> Plan:
    path = Path(path)
    data = tomlfile.load(path, MovesError)
    where = str(path)
    if unknown := [key for key in data if key not in KEYS]:
        raise MovesError(f"{where}: unknown key {', '.join(unknown)} (allowed: {', '.join(KEYS)})")
    for key in ("study", "spreads"):
        if key not in data:
            raise MovesError(f"{where}: missing key {key}")
        if not isinstance(data[key], str) or not data[key].strip():
            raise MovesError(f"{where}: {key} = {data[key]!r} is not a file name")

    # the study and its spreads, relative to this file
    study_path = shown(path.parent / data["study"])
    if not study_path.is_file():
        raise MovesError(f"{where}: no study {study_path}")
    plan = read_study(study_path)
    try:
        spreads = margin.read_spreads(shown(path.parent / data["spreads"]), plan.rows)
    except margin.MarginError as error:
        raise MovesError(f"{where}: spreads {error}") from None

    # the moves, each checked against the start
    tables = data.get("move")
    if tables is None or tables == []:
        raise MovesError(f"{where}: no [[move]] tables, so nothing moves")
    if not isinstance(tables, list) or not all(isinstance(table, dict) for table in tables):
        raise MovesError(f"{where}: move must be [[move]] tables")
    moves = []
    for index, table in enumerate(tables, 1):
        at = f"{where}: move {index}"
        if len(table) != 1:
            said = "no key" if not table else f"{len(table)} keys ({', '.join(table)})"
            raise MovesError(f"{at} has {said}, and a move sets exactly one scenario variable")
        [(name, value)] = table.items()
        try:
            if name in RESISTORS:
                value_read = number(value, f"{at}: {name}", scaled=True)
            else:
                value_read = parameter(name, value, (plan.x.param, plan.y.param), at)
            move = Move(name, value_read, value.strip() if isinstance(value, str) else f"{value_read:g}", at)
            applied(plan, move)
        except StudyError as error:
            raise MovesError(str(error)) from None
        moves.append(move)
    refuse_wasted(plan, moves)
    return Plan(path, plan, spreads, tuple(moves))


def refuse_wasted(plan: Study, moves: list[Move]) -> None:
    """Refuse a move that certainly changes nothing: one to the start's value before any earlier move
    touches what it sets, or one that repeats the move just before it.

    Whether a later move changes anything depends on which moves are kept, so run() checks those.
    """
    reached = set()
    for index, move in enumerate(moves):
        here = reach(plan, move)
        if not here & reached and unchanged(plan, applied(plan, move)[0]):
            raise MovesError(f"{move.where}: {move.name} = {move.written} is the value that the start already "
                             "has, so the move would run the start's window again; drop it or give another value")
        before = moves[index - 1] if index else None
        if before and before.name == move.name and math.isclose(before.value, move.value, rel_tol=1e-9):
            raise MovesError(f"{move.where}: {move.name} = {move.written} repeats move {index}, so it would run "
                             "the same window again or, where that move is kept, change nothing; drop it")
        reached |= here


def reach(plan: Study, move: Move) -> set[str]:
    """The parameters that a move sets on the start, and those that its values are worked out from."""
    names = set(applied(plan, move)[1])
    return names | set(inputs(move.name)) if move.name in RESISTORS else names | {move.name}


def unchanged(before: Study, after: Study) -> bool:
    """Whether two scenarios give every parameter the same value."""
    old, new = before.nominal | before.scenario, after.nominal | after.scenario
    return old.keys() == new.keys() and all(math.isclose(old[name], new[name], rel_tol=1e-9) for name in old)


# one move

def applied(plan: Study, move: Move) -> tuple[Study, dict[str, float]]:
    """The study with one move made, and the parameter values that the move sets.

    A move replaces whatever set its variable before, so a resistor in ohms drops body lengths
    given for it, and a body length drops the resistor in ohms that had set it.
    """
    scenario, ohms = dict(plan.scenario), dict(plan.ohms)
    if move.name in RESISTORS:
        for length in carried(move.name):
            scenario.pop(length, None)
    else:
        for name in [name for name in ohms if move.name in carried(name)]:
            del ohms[name]
    base = replace(plan, scenario=scenario, ohms=ohms)
    values = scenario_values(base, move.name, move.value, move.where)
    if move.name in RESISTORS:
        ohms[move.name] = move.value
    return replace(base, scenario=scenario | values, ohms=ohms), values


def value_of(plan: Study, name: str) -> float:
    """A scenario variable's value in a study: a resistor from its ohms, or else from its drawn body."""
    values = plan.nominal | plan.scenario
    if name not in RESISTORS:
        return values[name]
    if name in plan.ohms:
        return plan.ohms[name]
    width, length = RESISTORS[name]
    return res_high_po_ohms(values[width], values[length])


def score(result: Window, spreads: Spreads) -> Score | None:
    """The first step of a pick: the best pickable point's least margin over rows and corners.

    With no pickable point the best over the grid's points that did not fail is taken instead.
    None when every point failed.
    """
    plan = result.study
    margins = margin.margins({row.name: result.distances[row.name] for row in plan.rows}, spreads)
    values = margin.score(margins)
    allowed = margin.pickable(result.window, margin.design_masks(result), result.failed)
    pickable = bool(allowed.any())
    if not pickable:
        allowed = ~result.failed.any(axis=0) & np.isfinite(values)
    index = margin.best(values, allowed)
    if index is None:
        return None
    value, row, corner = margin.setting(margins, index, [corner.name for corner in plan.corners])
    return Score(value, row, corner, index, pickable)


# the study

def run(plan: Plan, sweep=None, jobs: int | None = None, folder: str | Path = "build/moves",
        progress=None) -> Result:
    """The start's window, then each move's from the scenario kept so far, each in a folder of its own."""
    folder = Path(folder)
    current, best = plan.study, None
    steps = []
    for count, move in enumerate((None, *plan.moves)):
        if move is None:
            trial, old = current, None
        else:
            try:
                trial = applied(current, move)[0]
            except StudyError as error:
                raise MovesError(f"{error}, from the scenario kept so far") from None
            if unchanged(current, trial):
                raise MovesError(f"{move.where}: {move.name} = {move.written} is the value that the scenario kept "
                                 f"so far already has (step {best.number:02d}, {best.name}), so the step would "
                                 "change nothing; drop the move")
            old = value_of(current, move.name)
        place = folder / f"{count:02d}-{'start' if move is None else move.label}"
        if hasattr(progress, "label"):
            progress.label = f"window {place.name}"
        # every window's runs in one folder: a sweep stores each point by what went into it, so a move
        # back to an earlier value, or a --vary run into the same folder, is not run again
        result = window.run(trial, sweep, jobs, folder, progress)
        report.write(result, place, plan.spreads)
        found = score(result, plan.spreads)
        if found is None:
            raise MovesError(f"{place.name}: every point failed, so the window has no score; "
                             f"{place / 'report.txt'} lists the failed runs")
        kept = move is not None and found.beats(best.score)
        step = Step(count, move, old, trial, result, found, kept, place)
        if move is None or kept:
            current, best = trial, step
        steps.append(step)
    return Result(plan, tuple(steps), current)


# output

def unit(name: str) -> str:
    if name in RESISTORS:
        return "ohm"
    if name in CURRENTS:
        return "A"
    return "" if name in WHOLE else "um"


def value_text(name: str, value: float | None) -> str:
    if value is None:
        return "-"
    if name in RESISTORS:
        return f"{value:.4g} ohm"
    if name in CURRENTS:
        return f"{value * 1e6:.4g} uA"
    return f"{value:g}" if name in WHOLE else f"{value:g} um"


def new_value(step: Step) -> float | None:
    return None if step.move is None else value_of(step.study, step.move.name)


def score_text(found: Score) -> str:
    return f"{found.value:+.3f} ({found.row} at {found.corner})"


def over_text(step: Step) -> str:
    if step.score.pickable:
        return "window"
    return "grid, no pickable point" if step.window.points else "grid, empty window"


def kept_text(step: Step) -> str:
    return "start" if step.move is None else ("kept" if step.kept else "not kept")


def margin_texts(step: Step) -> list[str]:
    texts = []
    for row in step.study.rows:
        room = step.window.room(row.name)
        texts.append(report.room_value(step.window, room) if room else "none")
    return texts


def columns(lines: list[list[str]], right: set[int]) -> list[str]:
    widths = [max(len(line[index]) for line in lines) for index in range(len(lines[0]))]
    out = []
    for line in lines:
        cells = [cell.rjust(width) if index in right else cell.ljust(width)
                 for index, (cell, width) in enumerate(zip(line, widths))]
        out.append("  ".join(cells).rstrip())
    return out


def table(result: Result, command: str) -> str:
    plan = result.plan.study
    names = [row.name for row in plan.rows]
    lines = [
        f"{command}, spreads from {result.plan.spreads.source}",
        f"study {plan.path}: {plan.x.label} by {plan.y.label}, {plan.x.steps} by {plan.y.steps} points "
        f"at {', '.join(corner.name for corner in plan.corners)}",
        "score: the least margin over rows and corners in std devs, at the best pickable window point, or over the "
        "grid's points that did not fail where none is pickable, which ranks below any window score",
        "margins: each row's best in its own unit over the window (over the grid where the window is empty)",
        "",
    ]
    head = ["step", "variable", "old", "new", "points", *names, "score (std devs)", "over", "kept", "grid edges",
            "failed runs"]
    cells = [head]
    for step in result.steps:
        variable = "start" if step.move is None else step.move.name
        name = step.move.name if step.move else ""
        cells.append([f"{step.number:02d}", variable, value_text(name, step.old), value_text(name, new_value(step)),
                      str(step.window.points), *margin_texts(step), score_text(step.score), over_text(step),
                      kept_text(step), report.short_sides(step.window.edges) if step.window.points else "-",
                      str(len(step.window.failures))])
    lines += columns(cells, {4, *range(5, 5 + len(names)), len(head) - 1})
    lines.append("")

    # the outcome
    kept = [step for step in result.steps if step.kept]
    best = result.best
    if kept:
        lines.append(f"kept: {', '.join(f'{step.number:02d} {step.name}' for step in kept)}")
    else:
        lines.append("kept: none, no move raised the start's score")
    lines.append(f"final score {score_text(best.score)} over the {over_text(best)}, the scenario in final.toml")
    return "\n".join(lines) + "\n"


def write_csv(result: Result, path: Path) -> None:
    plan = result.plan.study
    x, y = plan.x.param, plan.y.param
    rows = plan.rows
    head = ["step", "variable", "unit", "old", "new", "folder", "points",
            *(f"margin_{row.name}" + (f" ({report.margin_unit(row.unit)})" if row.unit else "") for row in rows),
            "score_std_devs", "score_row", "score_corner", f"score_{x}", f"score_{y}", "over", "kept",
            "grid_edges", "failed_runs"]
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(head)
        for step in result.steps:
            name = step.move.name if step.move else ""
            point = step.study.points()[step.score.at[0] * len(plan.y.values) + step.score.at[1]]
            rooms = [step.window.room(row.name) for row in rows]
            writer.writerow([
                step.number, name or "start", unit(name) if name else "", cell(step.old), cell(new_value(step)),
                step.folder.name, step.window.points, *(cell(room.value if room else None) for room in rooms),
                cell(step.score.value), step.score.row, step.score.corner, f"{point[x]:g}", f"{point[y]:g}",
                over_text(step), kept_text(step),
                report.short_sides(step.window.edges) if step.window.points else "",
                len(step.window.failures)])


def cell(value: float | None) -> str:
    return "" if value is None else f"{value:.10g}"


def toml_value(name: str, value: float) -> str:
    if name in WHOLE or (name in RESISTORS and float(value).is_integer()):
        return str(int(value))
    if name in CURRENTS:
        return f'"{value * 1e6:.12g}u"'
    return repr(float(value))


def final_text(result: Result, command: str) -> str:
    """The final scenario as a study's [scenario] table, resistors in ohms where a move or the start gave them so."""
    final = result.final
    set_by_ohms = {length for name in final.ohms for length in carried(name)}
    best = result.best
    lines = [f"# made by {command}, score {score_text(best.score)} over the {over_text(best)}", "[scenario]"]
    lines += [f"{name} = {toml_value(name, value)}" for name, value in final.scenario.items()
              if name not in set_by_ohms]
    lines += [f"{name} = {toml_value(name, value)}" for name, value in final.ohms.items()]
    return "\n".join(lines) + "\n"


def write(result: Result, folder: str | Path, command: str | None = None) -> str:
    """moves.txt, moves.csv and final.toml; returns the table. Each window's report is written as it runs.

    The tables of an earlier run are replaced only once all three new ones are written, so a run
    that stops early leaves them as they were.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = command or f"lauwin moves {result.plan.path}"
    text = table(result, command)
    temporary = {name: folder / f"{name}.tmp" for name in OUTPUTS}
    try:
        write_csv(result, temporary["moves.csv"])
        temporary["final.toml"].write_text(final_text(result, command))
        temporary["moves.txt"].write_text(text)
        for name in OUTPUTS:
            os.replace(temporary[name], folder / name)
    finally:
        for path in temporary.values():
            path.unlink(missing_ok=True)
    return text
