"""Text, CSV and plots of a design window."""

import csv
import json
import math
import os
import re
import warnings
from collections.abc import Mapping
from dataclasses import asdict
from pathlib import Path

import numpy as np
from matplotlib import patheffects
from matplotlib.figure import Figure
from matplotlib.lines import Line2D

from lauwin import limits
from lauwin.study import RESISTORS, Axis, Study
from lauwin.window import Failure, Room, Side, Window, WindowError, draw_contour, segments, sides

COLOURS = ("tab:blue", "tab:orange", "tab:purple", "tab:brown", "tab:pink", "tab:olive", "tab:cyan",
           "tab:gray", "tab:red", "tab:green")
SHADE = "#b9e3b0"
LISTED = 20

# Contour lines run with the larger distance on their left, so ticks at a negative angle stand on
# the right, the side where the row fails. tests/test_window.py checks the direction on a known field.
TICK_ANGLE = -90


def ticks() -> list:
    return [patheffects.withTickedStroke(angle=TICK_ANGLE, spacing=6, length=0.7)]


def shade(axes, study: Study, score: np.ndarray, **style) -> None:
    """Fill where the score is at least zero."""
    finite = score[np.isfinite(score)]
    if finite.size and finite.max() >= 0:
        with warnings.catch_warnings():
            warnings.filterwarnings("ignore", "No contour levels were found")
            axes.contourf(study.x.axis, study.y.axis, np.ma.masked_invalid(score).T,
                          levels=[0.0, float(finite.max()) + 1.0], **style)


def dots(axes, study: Study, mask: np.ndarray, colour: str, marker: str = ".", size: float = 3) -> None:
    xs, ys = np.nonzero(mask)
    axes.plot(study.x.axis[xs], study.y.axis[ys], marker, color=colour, markersize=size, linestyle="",
              clip_on=False, zorder=3)


def plural(count: int, noun: str) -> str:
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def limit_text(row: limits.Row) -> str:
    unit = f" {row.unit}" if row.unit else ""
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g} to {row.maximum:g}{unit}"
    if row.minimum is not None:
        return f">= {row.minimum:g}{unit}"
    return f"<= {row.maximum:g}{unit}"


def quantity(value: float, unit: str, form: str = "g") -> str:
    return f"{value:{form}} {unit}" if unit else f"{value:{form}}"


def margin_unit(unit: str) -> str:
    """The unit of a difference of two figures: levels in dBm, dBW, dBV and the like differ in dB."""
    return "dB" if re.fullmatch(r"dB[A-Za-z]+", unit) else unit


def where_text(study: Study, index: tuple[int, int]) -> str:
    x, y = study.x, study.y
    return f"{x.label} {quantity(x.axis[index[0]], x.unit)}, {y.label} {quantity(y.axis[index[1]], y.unit)}"


def side_text(side: Side) -> str:
    end = "lower" if side.end == 0 else "upper"
    return f"{side.axis.label} at its {end} end ({quantity(side.value, side.axis.unit)})"


def sides_text(found: list[Side]) -> str:
    texts = [side_text(side) for side in found]
    return texts[0] if len(texts) == 1 else f"{', '.join(texts[:-1])} and {texts[-1]}"


def point_sides(study: Study, index: tuple[int, int]) -> list[Side]:
    mask = np.zeros((len(study.x.values), len(study.y.values)), dtype=bool)
    mask[index] = True
    return sides(study, mask)


def short_sides(found: list[Side]) -> str:
    return ", ".join(f"{side.axis.label} {'lower' if side.end == 0 else 'upper'}" for side in found) or "-"


def area_unit(study: Study) -> str:
    return f"{study.x.unit or 'x'} x {study.y.unit or 'y'}"


def point_text(point: dict[str, float]) -> str:
    return ", ".join(f"{name} {value:g}" for name, value in point.items())


def grid_text(study: Study, point: dict[str, float]) -> str:
    return f"{study.x.param} {point[study.x.param]:g}, {study.y.param} {point[study.y.param]:g}"


# rows the window leaves to others

def left_out(study: Study) -> list[tuple[limits.Row, str]]:
    """Binding rows of the limits file that the study's window does not judge, each with the reason."""
    found = []
    for row in study.limits.rows:
        if row.binding and row not in study.rows:
            why = f"the study runs no {row.bench} bench" if row.bench not in study.benches \
                else "not among the study's rows"
            found.append((row, why))
    return found


def coverage(study: Study) -> list[str]:
    lines = []
    if missing := left_out(study):
        lines.append("binding rows left out, so the window can hold points where they fail: "
                     + ", ".join(f"{row.name} ({why})" for row, why in missing))
    else:
        lines.append("every binding row of the specification is in the window")
    if sampled := [row.name for row in study.limits.rows if row.samples]:
        lines.append(f"judged over mismatch samples by the Monte Carlo, not by the window: {', '.join(sampled)}")
    return lines


# margins

def room_value(window: Window, room: Room) -> str:
    return quantity(room.value, margin_unit(window.rows[room.row].unit), "+.4g")


def ranked_text(window: Window, spreads: Mapping[str, float]) -> str:
    room = window.ranked(spreads)
    if room is None:
        return "none, every point failed"
    text = f"{room.value:+.3f} std devs ({room.row} at {room.corner}), at {where_text(window.study, room.at)}"
    if found := point_sides(window.study, room.at):
        text += f", on the grid's edge: {sides_text(found)}"
    return text


def room_lines(window: Window, spreads: Mapping[str, float] | None = None) -> list[str]:
    """Each row's best margin in its own unit, and a ranking across rows only in standard deviations."""
    study = window.study
    region = "window" if window.points else "grid (the window is empty)"
    lines = [f"best margin of each row over the {region}: the least over corners, at the point where "
             "that is greatest, in the row's own unit"]
    rooms = {row.name: window.room(row.name) for row in study.rows}
    named = max(len("row"), *(len(name) for name in rooms)) + 2
    places = [where_text(study, room.at) for room in rooms.values() if room]
    place = max(len("at"), *(len(text) for text in places), 0) + 2
    corner = max(len("corner"), *(len(room.corner) for room in rooms.values() if room), 0) + 2
    head = f"{'row':<{named}}{'margin':>14}  {'corner':<{corner}}{'at':<{place}}{'grid edge':<20}"
    if spreads:
        head += f"{'std dev':>14}{'std devs':>10}"
    lines.append(head.rstrip())
    for row in study.rows:
        room = rooms[row.name]
        if room is None:
            lines.append(f"{row.name:<{named}}{'none':>14}  every point failed")
            continue
        line = (f"{row.name:<{named}}{room_value(window, room):>14}  {room.corner:<{corner}}"
                f"{where_text(study, room.at):<{place}}{short_sides(point_sides(study, room.at)):<20}")
        if spreads:
            spread = spreads[row.name]
            line += f"{quantity(spread, margin_unit(row.unit), '.4g'):>14}{room.value / spread:>+10.3f}"
        lines.append(line.rstrip())
    if spreads:
        lines.append(f"least margin over rows and corners: {ranked_text(window, spreads)}")
    elif len(study.rows) > 1:
        lines.append("Rows are not ranked against each other, because margins in different units do not "
                     "compare. lauwin window --spreads ranks them in standard deviations of a Monte Carlo.")
    return lines


def report(window: Window, spreads: Mapping[str, float] | None = None, folder: str | Path | None = None) -> str:
    """The text report; with a folder, the logs of failed runs are named relative to it."""
    study = window.study
    x, y = study.x, study.y
    grid = len(x.values) * len(y.values)
    corners = [corner.name for corner in study.corners]
    lines = [
        f"window of {study.path}",
        f"grid: {x.label} {x.axis[0]:g} to {x.axis[-1]:g} {x.unit} ({x.param} {x.start:g} to {x.stop:g}), "
        f"{y.label} {y.axis[0]:g} to {y.axis[-1]:g} {y.unit} ({y.param} {y.start:g} to {y.stop:g}), "
        f"{x.steps} by {y.steps} points",
    ]
    if study.scenario:
        lines.append(f"scenario: {point_text(study.scenario)}")
    lines += [
        f"benches {', '.join(study.benches)} at {', '.join(corners)}",
        f"rows: {', '.join(f'{row.name} {limit_text(row)}' for row in study.rows)}",
        *coverage(study),
    ]
    if study.design:
        lines.append(f"design rows, not part of the window: "
                     f"{', '.join(f'{row.name} {limit_text(row)}' for row in study.design)}")
    if spreads:
        source = getattr(spreads, "source", "given")
        lines.append(f"spreads: {source}, taken as constant over the grid")
    lines.append("")

    # the window and its edges
    if window.points:
        lines.append(f"window: {window.points} of {grid} points, area {window.area:g} {area_unit(study)} "
                     f"(one {abs(x.step):g} by {abs(y.step):g} cell a point)")
        if edges := window.edges:
            those = "that side" if len(edges) == 1 else "those sides"
            lines.append(f"edges: the window touches {sides_text(edges)}, so the grid has not found {those} of it")
        else:
            lines.append("edges: the window touches no side of the grid")
    else:
        lines.append(f"window: empty, no point of {grid} holds every row at every corner")
    feasible = window.feasible.sum(axis=(1, 2))
    worst = window.worst_corner()
    count = int(feasible[corners.index(worst)])
    lines.append(f"worst corner: {worst}, {plural(count, 'feasible point')}")
    lines.append("")
    lines += room_lines(window, spreads)
    lines.append("")

    # shares
    width = max(len(name) for name in [*window.rows, "row", "window"]) + 2
    column = max(10, *(len(name) + 2 for name in [*corners, *(row.name for row in study.rows)]))
    head = "".join(f"{name:>{column}}" for name in corners)
    lines.append("share of the grid where each row holds (%)")
    lines.append(f"{'row':<{width}}{head}")
    chosen = {row.name for row in study.rows}
    for name in window.rows:
        if name in chosen:
            shares = window.share(name)
            lines.append(f"{name:<{width}}" + "".join(f"{100 * share:>{column}.1f}" for share in shares))
    lines.append(f"{'window':<{width}}" + "".join(f"{100 * count / grid:>{column}.1f}" for count in feasible))
    lines.append(f"{'tightest':<{width}}" + "".join(f"{window.tightest(c) or '-':>{column}}"
                                                     for c in range(len(corners))))
    design = [row.name for row in study.design]
    others = [name for name in window.rows if name not in chosen and name not in design]
    for title, group in (("design rows", design), ("other rows, not part of the window", others)):
        if group:
            lines.append(title)
            for name in group:
                shares = window.share(name)
                lines.append(f"{name:<{width}}" + "".join(f"{100 * share:>{column}.1f}" for share in shares))
    if design and window.points:
        inside = window.window
        for name in design:
            holds = int((window.mask(name).all(axis=0) & inside).sum())
            lines.append(f"{name} holds at {holds} of the {window.points} window points at every corner")

    # failures
    if window.failures:
        lines += ["", f"failed runs: {len(window.failures)}, never feasible"]
        lines += [f"  {failure_text(study, failure, folder)}" for failure in window.failures[:LISTED]]
        if len(window.failures) > LISTED:
            lines.append(f"  and {len(window.failures) - LISTED} more, all of them in failures.txt")
    return "\n".join(lines) + "\n"


def failure_text(study: Study, failure: Failure, folder: str | Path | None = None) -> str:
    log, error = str(failure.log), failure.error
    if folder is not None:
        log, error = relative(failure.log, folder), relative_paths(error, failure.log, folder)
    text = f"{failure.bench} at {failure.corner}, {grid_text(study, failure.point)}: {error}"
    return text if log in error else f"{text} (log {log})"


# paths in a report

PATH = re.compile(r"(?<![\w.~])/[^\s()'\"]+")


def relative(path: str | Path, folder: str | Path) -> str:
    return os.path.relpath(Path(path).resolve(), Path(folder).resolve())


def relative_paths(text: str, log: str | Path, folder: str | Path) -> str:
    """The text with the log and every absolute path under the run's folder made relative to folder.

    The runner resolves its folders, so the logs come back absolute. Paths elsewhere, such as the
    PDK's, are left as they are.
    """
    log = Path(log)
    base = Path(folder).resolve()
    root = Path(os.path.commonpath([base, log.resolve()]))
    if root == Path(root.anchor):
        root = base

    def shown(match: re.Match) -> str:
        path = Path(match[0])
        return relative(path, base) if path.resolve().is_relative_to(root) else match[0]

    text = PATH.sub(shown, text)
    if not log.is_absolute():
        text = re.sub(rf"(?<![\w./~]){re.escape(str(log))}", lambda _match: relative(log, folder), text)
    return text


def write_csv(window: Window, path: Path) -> None:
    study = window.study
    figures = sorted(window.figures, key=lambda name: (study.benches.index(name.partition(".")[0]), name))
    rows = list(window.rows)
    header = ["corner", study.x.param, study.y.param, "failed", *figures, *(f"d_{name}" for name in rows),
              "feasible", "window"]
    feasible, inside = window.feasible, window.window
    failed = {}
    for failure in window.failures:
        failed.setdefault(failure.at, []).append(failure.bench)
    with path.open("w", newline="") as stream:
        for key, value in described(study).items():
            stream.write(f"# {key}: {json.dumps(value)}\n")
        table = csv.writer(stream)
        table.writerow(header)
        points = study.points()
        columns = len(study.y.values)
        for c, corner in enumerate(study.corners):
            for index, point in enumerate(points):
                at = (c, *divmod(index, columns))
                benches = failed.get(at, [])
                line = [corner.name, f"{point[study.x.param]:g}", f"{point[study.y.param]:g}", " ".join(benches)]
                line += [cell(window.figures[name][at]) for name in figures]
                line += [exact(window.distances[name][at]) for name in rows]
                line += [int(feasible[at]), int(inside[at[1:]])]
                table.writerow(line)


def cell(value: float) -> str:
    return f"{value:.6g}" if math.isfinite(value) else ""


def exact(value: float) -> str:
    return repr(float(value)) if math.isfinite(value) else ""


# what lauwin plot needs besides the table

DESCRIBED = ("study", "x", "y", "corners", "rows", "design", "nominal")


def described(study: Study) -> dict:
    values = {name: study.nominal[name] for name in (study.x.param, study.y.param) if name in study.nominal}
    return {
        "study": str(study.path),
        "x": asdict(study.x),
        "y": asdict(study.y),
        "corners": [asdict(corner) for corner in study.corners],
        "rows": [asdict(row) for row in study.rows],
        "design": [asdict(row) for row in study.design],
        "nominal": {"source": study.param_path.name, "values": values},
    }


def read_csv(path: str | Path) -> Window:
    """A window as its CSV holds it, to be drawn again. Anything garbled, missing or inconsistent fails."""
    path = Path(path)
    if not path.is_file():
        raise WindowError(f"no window CSV {path}")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise WindowError(f"{path}: {error}") from None

    # the description
    meta = {}
    start = 0
    while start < len(lines) and lines[start].startswith("#"):
        key, colon, value = lines[start][1:].partition(":")
        key = key.strip()
        where = f"{path}: line {start + 1}"
        if not colon or key not in DESCRIBED:
            raise WindowError(f"{where} is not one of {', '.join(DESCRIBED)}")
        if key in meta:
            raise WindowError(f"{where} gives {key} twice")
        try:
            meta[key] = json.loads(value)
        except json.JSONDecodeError as error:
            raise WindowError(f"{where}: {key} is not JSON ({error})") from None
        start += 1
    if missing := [key for key in DESCRIBED if key not in meta]:
        raise WindowError(f"{path}: the lines before the table give no {', '.join(missing)}, so it was not "
                          "written by lauwin window or was cut")
    study = described_study(path, meta)

    # the table
    try:
        table = list(csv.reader(lines[start:]))
    except csv.Error as error:
        raise WindowError(f"{path}: {error}") from None
    if not table:
        raise WindowError(f"{path}: no table")
    header, body = table[0], table[1:]
    names = [*study.rows, *study.design]
    for need in ("corner", study.x.param, study.y.param, "failed", *(f"d_{row.name}" for row in names),
                 "feasible", "window"):
        if need not in header:
            raise WindowError(f"{path}: line {start + 1} has no column {need}")
    if len(set(header)) != len(header):
        raise WindowError(f"{path}: line {start + 1} names a column twice")
    column = {name: index for index, name in enumerate(header)}
    corners = {corner.name: c for c, corner in enumerate(study.corners)}
    xs = {f"{value:g}": i for i, value in enumerate(study.x.values)}
    ys = {f"{value:g}": j for j, value in enumerate(study.y.values)}
    shape = (len(corners), len(xs), len(ys))
    distances = {row.name: np.full(shape, np.nan) for row in names}
    failed = np.zeros(shape, dtype=bool)
    feasible = np.zeros(shape, dtype=bool)
    inside = np.zeros(shape, dtype=bool)
    seen = np.zeros(shape, dtype=bool)
    for number, line in enumerate(body, start + 2):
        where = f"{path}: line {number}"
        if len(line) != len(header):
            raise WindowError(f"{where} has {len(line)} fields, the header {len(header)}")
        corner, x, y = line[column["corner"]], line[column[study.x.param]], line[column[study.y.param]]
        if corner not in corners:
            raise WindowError(f"{where}: no corner {corner!r} in the description")
        if x not in xs or y not in ys:
            raise WindowError(f"{where}: {study.x.param} {x}, {study.y.param} {y} is not a point of the grid")
        at = (corners[corner], xs[x], ys[y])
        if seen[at]:
            raise WindowError(f"{where}: {corner}, {study.x.param} {x}, {study.y.param} {y} is given twice")
        seen[at] = True
        failed[at] = bool(line[column["failed"]].strip())
        for row in names:
            text = line[column[f"d_{row.name}"]]
            if text:
                distances[row.name][at] = finite(text, f"{where}: d_{row.name}")
        feasible[at] = flag(line[column["feasible"]], f"{where}: feasible")
        inside[at] = flag(line[column["window"]], f"{where}: window")
    if not seen.all():
        c, i, j = np.argwhere(~seen)[0]
        raise WindowError(f"{path}: {int((~seen).sum())} points are missing, the first {study.corners[c].name}, "
                          f"{study.x.param} {study.x.values[i]:g}, {study.y.param} {study.y.values[j]:g}")

    # the verdicts must follow from the distances
    window = Window.drawn(study, distances, failed)
    if (wrong := np.argwhere(window.feasible != feasible)).size:
        c, i, j = wrong[0]
        raise WindowError(f"{path}: feasible at {study.corners[c].name}, {study.x.param} {study.x.values[i]:g}, "
                          f"{study.y.param} {study.y.values[j]:g} does not follow from its distances")
    if (wrong := np.argwhere(inside != window.window[np.newaxis])).size:
        c, i, j = wrong[0]
        raise WindowError(f"{path}: window at {study.corners[c].name}, {study.x.param} {study.x.values[i]:g}, "
                          f"{study.y.param} {study.y.values[j]:g} does not follow from feasible")
    return window


def described_study(path: Path, meta: dict) -> Study:
    try:
        axes = [Axis(**meta[key]) for key in ("x", "y")]
        corners = tuple(limits.Corner(**corner) for corner in meta["corners"])
        rows = tuple(limits.Row(**row) for row in meta["rows"])
        design = tuple(limits.Row(**row) for row in meta["design"])
        source, values = meta["nominal"]["source"], meta["nominal"]["values"]
    except (TypeError, KeyError) as error:
        raise WindowError(f"{path}: the description does not read ({error})") from None
    for axis in axes:
        if not (isinstance(axis.steps, int) and axis.steps >= 2 and all(
                isinstance(value, (int, float)) and math.isfinite(value) and not isinstance(value, bool)
                for value in (axis.start, axis.stop, axis.scale))
                and isinstance(axis.param, str) and isinstance(axis.label, str) and isinstance(axis.unit, str)):
            raise WindowError(f"{path}: the axis of {axis.param} is garbled")
    for row in (*rows, *design):
        if not (isinstance(row.name, str) and isinstance(row.unit, str) and (row.minimum, row.maximum) != (None, None)
                and all(value is None or (isinstance(value, (int, float)) and math.isfinite(value))
                        for value in (row.minimum, row.maximum))):
            raise WindowError(f"{path}: the row {row.name} is garbled")
    if not corners or not rows or len({corner.name for corner in corners}) != len(corners):
        raise WindowError(f"{path}: the description needs corners and rows, each named once")
    if not isinstance(source, str) or not isinstance(values, dict):
        raise WindowError(f"{path}: nominal is garbled")
    nominal = {name: float(value) for name, value in values.items()}
    benches = tuple(dict.fromkeys(row.bench for row in (*rows, *design)))
    return Study(Path(str(meta["study"])), path, limits.Limits(corners, rows), path, path, Path(source), nominal,
                 benches, corners, axes[0], axes[1], rows, design)


def finite(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise WindowError(f"{where} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise WindowError(f"{where} is {text}, which lauwin window writes as an empty field")
    return value


def flag(text: str, where: str) -> bool:
    if text not in ("0", "1"):
        raise WindowError(f"{where} is {text!r}, not 0 or 1")
    return text == "1"


# plots

def nominal(axes, study: Study, handles: list) -> None:
    """Mark the block's own sizes from its parameter file, or say in the legend that they lie off the grid."""
    x, y = study.x, study.y
    source = study.param_path.name
    if x.param not in study.nominal or y.param not in study.nominal:
        handles.append(Line2D([], [], linestyle="", label=f"{source} sets no {x.param} or {y.param}"))
        return
    u, v = study.nominal[x.param] * x.scale, study.nominal[y.param] * y.scale
    label = f"{source}: {x.label} {quantity(u, x.unit)}, {y.label} {quantity(v, y.unit)}"
    slack = 1e-9 * (abs(x.step) + abs(y.step))
    inside = (min(x.axis) - slack <= u <= max(x.axis) + slack) and (min(y.axis) - slack <= v <= max(y.axis) + slack)
    style = {"marker": "D", "color": "black", "markerfacecolor": "white", "markersize": 7, "linestyle": ""}
    if inside:
        axes.plot([u], [v], zorder=5, clip_on=False, **style)
    else:
        label += ", off the grid"
        style["color"] = "0.6"
    handles.append(Line2D([], [], label=label, **style))


def isolines(axes, window: Window, corner: int | None, handles: list, labels: bool = True) -> None:
    """Each row's isoline, the design rows dashed, ticked on the side where the row fails."""
    study = window.study
    for number, row in enumerate([*study.rows, *study.design]):
        distance = window.distances[row.name]
        values = distance.min(axis=0) if corner is None else distance[corner]
        colour = COLOURS[number % len(COLOURS)]
        style = "--" if row in study.design else "-"
        lines = draw_contour(axes, study, values, colors=[colour], linestyles=[style], linewidths=1.4)
        label = f"{row.name} {limit_text(row)}"
        if segments(lines):
            lines.set(path_effects=ticks())
            setters = window.setters(row.name) if corner is None else []
            name = f"{row.name} ({', '.join(setters)})" if setters else row.name
            if labels:
                axes.clabel(lines, fmt=lambda _level, name=name: name, fontsize=8)
            if setters:
                label += f", set at {', '.join(setters)}"
        else:
            holds = (window.mask(row.name).all(axis=0) if corner is None else window.mask(row.name)[corner]).all()
            label += ", holds everywhere" if holds else ", no line on the grid"
        handles.append(Line2D([], [], color=colour, linestyle=style, path_effects=ticks(), label=label))


def finish(figure, axes, study: Study, handles, path: Path, view: tuple | None = None) -> None:
    axes.set_xlabel(study.x.title)
    axes.set_ylabel(study.y.title)
    x_range, y_range = view or (None, None)
    axes.set_xlim(*(x_range or (study.x.axis[0], study.x.axis[-1])))
    axes.set_ylim(*(y_range or (study.y.axis[0], study.y.axis[-1])))
    handles.append(Line2D([], [], color="0.3", path_effects=ticks(), label="ticks on the failing side"))
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8, frameon=False)
    figure.savefig(path, dpi=120)


def plot(window: Window, path: Path, corner: int | None = None, view: tuple | None = None) -> Figure:
    """One corner's window, or with corner None the intersection over the corners. view, if given, is
    (x range, y range) in axis units, either None for the whole axis."""
    study = window.study
    figure = Figure(figsize=(8.5, 5.5), layout="constrained")
    axes = figure.add_subplot()
    score = window.score.min(axis=0) if corner is None else window.score[corner]
    inside = window.window if corner is None else window.feasible[corner]

    # the feasible region
    shade(axes, study, score, colors=[SHADE])
    dots(axes, study, inside, "tab:green")
    handles = [Line2D([], [], color=SHADE, linewidth=8, label="window")]
    isolines(axes, window, corner, handles)

    # failed points
    broken = window.failed.any(axis=0) if corner is None else window.failed[corner]
    if broken.any():
        dots(axes, study, broken, "tab:red", "x", 6)
        handles.append(Line2D([], [], color="tab:red", marker="x", linestyle="", label="failed"))
    nominal(axes, study, handles)

    where = "every corner" if corner is None else study.corners[corner].name
    count = int(inside.sum())
    axes.set_title(f"{where}: {count} of {plural(inside.size, 'point')}" if count else f"{where}: empty window")
    # Clip the marks and labels to a narrowed view, or those outside it collapse the layout.
    if view and any(view):
        for artist in (*axes.texts, *axes.lines):
            artist.set_clip_on(True)
    finish(figure, axes, study, handles, path, view)
    return figure


def write(window: Window, folder: str | Path, spreads: Mapping[str, float] | None = None) -> str:
    """Plots, the CSV and the report; returns the report."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for index, corner in enumerate(window.study.corners):
        plot(window, folder / f"window_{corner.name}.png", index)
    plot(window, folder / "window_all.png")
    write_csv(window, folder / "window.csv")
    failures = folder / "failures.txt"
    if window.failures:
        failures.write_text("".join(f"{failure_text(window.study, failure, folder)}\n"
                                    for failure in window.failures))
    elif failures.exists():
        failures.unlink()
    text = report(window, spreads, folder)
    (folder / "report.txt").write_text(text)
    return text


# scenario moves

def vary_table(name: str, values: list[float], settings: list[dict[str, float]], windows: list[Window],
               spreads: Mapping[str, float] | None = None) -> str:
    study = windows[0].study
    unit = " (ohm)" if name in RESISTORS else ""
    label = f"{name}{unit}"
    extra = [key for key in settings[0] if key != name]
    rows = [row.name for row in study.rows]
    widths = max(len(label), 10) + 2
    area = f"area ({area_unit(study)})"
    head = f"{label:<{widths}}" + "".join(f"{key:>10}" for key in extra)
    head += f"{'points':>8}{area:>18}" + "".join(f"{row:>14}" for row in rows)
    head += f"  {'least margin (std devs)':<30}" if spreads else ""
    head += "  grid edges"
    lines = [f"{name} varied, window area in axis units squared (one grid point = one "
             f"{abs(study.x.step):g} by {abs(study.y.step):g} cell)",
             "each row's best margin over the window in its own unit, the least over corners "
             "(over the grid where the window is empty)",
             head]
    for value, setting, window in zip(values, settings, windows):
        line = f"{value:<{widths}g}" + "".join(f"{setting[key]:>10g}" for key in extra)
        line += f"{window.points:>8}{window.area:>18g}"
        for row in rows:
            room = window.room(row)
            line += f"{room_value(window, room) if room else 'none':>14}"
        if spreads:
            room = window.ranked(spreads)
            ranked = f"{room.value:+.3f} ({room.row} at {room.corner})" if room else "none"
            line += f"  {ranked:<30}"
        line += f"  {short_sides(window.edges) if window.points else '-'}"
        if window.failures:
            line += f", {len(window.failures)} failed runs"
        lines.append(line)
    if not spreads and len(rows) > 1:
        lines.append("Rows are not ranked against each other without spreads (lauwin window --spreads).")
    return "\n".join(lines) + "\n"


def plot_overlay(name: str, values: list[float], windows: list[Window], path: Path) -> Figure:
    study = windows[0].study
    figure = Figure(figsize=(8.5, 5.5), layout="constrained")
    axes = figure.add_subplot()
    handles = []
    for number, (value, window) in enumerate(zip(values, windows)):
        colour = COLOURS[number % len(COLOURS)]
        score = window.score.min(axis=0)
        shade(axes, study, score, colors=[colour], alpha=0.15)
        lines = draw_contour(axes, study, score, colors=[colour], linewidths=1.6)
        if segments(lines):
            lines.set(path_effects=ticks())
        dots(axes, study, window.window, colour)
        handles.append(Line2D([], [], color=colour, marker=".",
                              label=f"{name} = {value:g}: {plural(window.points, 'point')}"))
    nominal(axes, study, handles)
    axes.set_title(f"window at every corner as {name} moves")
    finish(figure, axes, study, handles, path)
    return figure


def write_vary(name: str, values: list[float], settings: list[dict[str, float]], windows: list[Window],
               folder: str | Path, spreads: Mapping[str, float] | None = None) -> str:
    """The table and the overlay of a --vary run; returns the table."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table = vary_table(name, values, settings, windows, spreads)
    (folder / f"vary_{name}.txt").write_text(table)
    plot_overlay(name, values, windows, folder / f"vary_{name}.png")
    return table
