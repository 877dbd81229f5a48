"""Text, CSV and plots of a design window."""

import csv
import math
import warnings
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure
from matplotlib.lines import Line2D

from lauwin import limits
from lauwin.study import RESISTORS, Study
from lauwin.window import Failure, Window, draw_contour, segments

COLOURS = ("tab:blue", "tab:orange", "tab:purple", "tab:brown", "tab:pink", "tab:olive", "tab:cyan",
           "tab:gray", "tab:red", "tab:green")
SHADE = "#b9e3b0"
LISTED = 20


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


def where_text(study: Study, index: tuple[int, int]) -> str:
    x, y = study.x, study.y
    return f"{x.label} {quantity(x.axis[index[0]], x.unit)}, {y.label} {quantity(y.axis[index[1]], y.unit)}"


def margin_text(window: Window) -> str:
    margin = window.margin()
    if margin is None:
        return "none, every point failed"
    value, name, corner, best = margin
    unit = window.rows[name].unit
    return f"{quantity(value, unit, '+.4g')} ({name} at {corner}), at {where_text(window.study, best)}"


def area_unit(study: Study) -> str:
    return f"{study.x.unit or 'x'} x {study.y.unit or 'y'}"


def point_text(point: dict[str, float]) -> str:
    return ", ".join(f"{name} {value:g}" for name, value in point.items())


def grid_text(study: Study, point: dict[str, float]) -> str:
    return f"{study.x.param} {point[study.x.param]:g}, {study.y.param} {point[study.y.param]:g}"


def report(window: Window) -> str:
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
    ]
    if study.design:
        lines.append(f"design rows, not part of the window: "
                     f"{', '.join(f'{row.name} {limit_text(row)}' for row in study.design)}")
    lines.append("")

    # the window
    if window.points:
        lines.append(f"window: {window.points} of {grid} points, area {window.area:g} {area_unit(study)} "
                     f"(one {abs(x.step):g} by {abs(y.step):g} cell a point)")
    else:
        lines.append(f"window: empty, no point of {grid} holds every row at every corner")
    lines.append(f"worst-row margin: {margin_text(window)}")
    feasible = window.feasible.sum(axis=(1, 2))
    worst = window.worst_corner()
    count = int(feasible[[corner.name for corner in study.corners].index(worst)])
    lines.append(f"worst corner: {worst}, {plural(count, 'feasible point')}")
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
        lines += [f"  {failure_text(study, failure)}" for failure in window.failures[:LISTED]]
        if len(window.failures) > LISTED:
            lines.append(f"  and {len(window.failures) - LISTED} more, all of them in failures.txt")
    return "\n".join(lines) + "\n"


def failure_text(study: Study, failure: Failure) -> str:
    text = f"{failure.bench} at {failure.corner}, {grid_text(study, failure.point)}: {failure.error}"
    return text if str(failure.log) in failure.error else f"{text} (log {failure.log})"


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
                line += [cell(window.distances[name][at]) for name in rows]
                line += [int(feasible[at]), int(inside[at[1:]])]
                table.writerow(line)


def cell(value: float) -> str:
    return f"{value:.6g}" if math.isfinite(value) else ""


def finish(figure, axes, study: Study, handles, path: Path) -> None:
    axes.set_xlabel(study.x.title)
    axes.set_ylabel(study.y.title)
    axes.set_xlim(study.x.axis[0], study.x.axis[-1])
    axes.set_ylim(study.y.axis[0], study.y.axis[-1])
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8, frameon=False)
    figure.savefig(path, dpi=120)


def plot(window: Window, path: Path, corner: int | None = None) -> None:
    """One corner's window, or with corner None the intersection over the corners."""
    study = window.study
    figure = Figure(figsize=(7.5, 5.5), layout="constrained")
    axes = figure.add_subplot()
    score = window.score.min(axis=0) if corner is None else window.score[corner]
    inside = window.window if corner is None else window.feasible[corner]

    # the feasible region
    shade(axes, study, score, colors=[SHADE])
    dots(axes, study, inside, "tab:green")

    # isolines, the design rows dashed
    handles = [Line2D([], [], color=SHADE, linewidth=8, label="window")]
    for number, name in enumerate([row.name for row in study.rows] + [row.name for row in study.design]):
        row = window.rows[name]
        dashed = row in study.design
        distance = window.distances[name]
        values = distance.min(axis=0) if corner is None else distance[corner]
        colour = COLOURS[number % len(COLOURS)]
        style = "--" if dashed else "-"
        lines = draw_contour(axes, study, values, colors=[colour], linestyles=[style], linewidths=1.4)
        label = f"{name} {limit_text(row)}"
        if segments(lines):
            axes.clabel(lines, fmt=lambda _level, name=name: name, fontsize=8)
        else:
            holds = (window.mask(name).all(axis=0) if corner is None else window.mask(name)[corner]).all()
            label += ", holds everywhere" if holds else ", no line on the grid"
        handles.append(Line2D([], [], color=colour, linestyle=style, label=label))

    # failed points
    broken = window.failed.any(axis=0) if corner is None else window.failed[corner]
    if broken.any():
        dots(axes, study, broken, "tab:red", "x", 6)
        handles.append(Line2D([], [], color="tab:red", marker="x", linestyle="", label="failed"))

    where = "every corner" if corner is None else study.corners[corner].name
    count = int(inside.sum())
    axes.set_title(f"{where}: {count} of {plural(inside.size, 'point')}" if count else f"{where}: empty window")
    finish(figure, axes, study, handles, path)


def write(window: Window, folder: str | Path) -> str:
    """Plots, the CSV and the report; returns the report."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for index, corner in enumerate(window.study.corners):
        plot(window, folder / f"window_{corner.name}.png", index)
    plot(window, folder / "window_all.png")
    write_csv(window, folder / "window.csv")
    failures = folder / "failures.txt"
    if window.failures:
        failures.write_text("".join(f"{failure_text(window.study, failure)}\n" for failure in window.failures))
    elif failures.exists():
        failures.unlink()
    text = report(window)
    (folder / "report.txt").write_text(text)
    return text


def vary_table(name: str, values: list[float], settings: list[dict[str, float]], windows: list[Window]) -> str:
    study = windows[0].study
    unit = " (ohm)" if name in RESISTORS else ""
    label = f"{name}{unit}"
    extra = [key for key in settings[0] if key != name]
    widths = max(len(label), 10) + 2
    head = f"{label:<{widths}}" + "".join(f"{key:>10}" for key in extra)
    head += f"{'points':>8}{'area (' + area_unit(study) + ')':>18}  worst-row margin"
    lines = [f"{name} varied, window area in axis units squared (one grid point = one "
             f"{abs(study.x.step):g} by {abs(study.y.step):g} cell)", head]
    for value, setting, window in zip(values, settings, windows):
        line = f"{value:<{widths}g}" + "".join(f"{setting[key]:>10g}" for key in extra)
        line += f"{window.points:>8}{window.area:>18g}  {margin_text(window)}"
        if window.failures:
            line += f", {len(window.failures)} failed runs"
        lines.append(line)
    return "\n".join(lines) + "\n"


def plot_overlay(name: str, values: list[float], windows: list[Window], path: Path) -> None:
    study = windows[0].study
    figure = Figure(figsize=(7.5, 5.5), layout="constrained")
    axes = figure.add_subplot()
    handles = []
    for number, (value, window) in enumerate(zip(values, windows)):
        colour = COLOURS[number % len(COLOURS)]
        score = window.score.min(axis=0)
        shade(axes, study, score, colors=[colour], alpha=0.15)
        draw_contour(axes, study, score, colors=[colour], linewidths=1.6)
        dots(axes, study, window.window, colour)
        handles.append(Line2D([], [], color=colour, marker=".",
                              label=f"{name} = {value:g}: {plural(window.points, 'point')}"))
    axes.set_title(f"window at every corner as {name} moves")
    finish(figure, axes, study, handles, path)


def write_vary(name: str, values: list[float], settings: list[dict[str, float]], windows: list[Window],
               folder: str | Path) -> str:
    """The table and the overlay of a --vary run; returns the table."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table = vary_table(name, values, settings, windows)
    (folder / f"vary_{name}.txt").write_text(table)
    plot_overlay(name, values, windows, folder / f"vary_{name}.png")
    return table
