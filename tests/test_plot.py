import re
from pathlib import Path

import numpy as np
import pytest
from matplotlib.image import imread

from lauwin import cli, margin, report, study, window
from test_window import CASES, Fake

ROOT = Path(__file__).resolve().parents[1]
STUDY = ROOT / "doc/study"


@pytest.fixture
def run(tmp_path):
    """The field study's window with one failed run, written as lauwin window writes it."""
    fake = Fake(failing={("ac", "near", 30, 14)})
    result = window.run(study.read(CASES / "study_field.toml"), fake, folder=tmp_path / "out")
    report.write(result, tmp_path / "out")
    return result, tmp_path / "out"


def drawn(figure):
    """What a window plot draws: its title, legend, labels, marks and every contour's segments."""
    axes = figure.axes[0]
    return {
        "title": axes.get_title(),
        "legend": [text.get_text() for text in axes.get_legend().get_texts()],
        "labels": sorted(text.get_text() for text in axes.texts),
        "marks": [(line.get_marker(), line.get_color(), np.column_stack(line.get_data()).tolist())
                  for line in axes.lines],
        "contours": [[segment.tolist() for level in collection.allsegs for segment in level]
                     for collection in axes.collections if hasattr(collection, "allsegs")],
        "limits": (axes.get_xlim(), axes.get_ylim()),
    }


def lauwin(*argv):
    return cli.main(["plot", *(str(part) for part in argv)])


# the redraw against the run's own plot

def test_csv_holds_the_window(run):
    result, folder = run
    again = report.read_csv(folder / "window.csv")
    for name in ("line_a", "band", "circle", "halo"):
        assert np.array_equal(again.distances[name], result.distances[name], equal_nan=True), name
    assert np.array_equal(again.failed, result.failed)
    assert np.array_equal(again.feasible, result.feasible) and again.points == result.points
    assert again.study.x == result.study.x and again.study.y == result.study.y
    assert again.study.corners == result.study.corners
    assert again.study.rows == result.study.rows and again.study.design == result.study.design


@pytest.mark.parametrize("corner", [None, 0, 1], ids=["all", "near", "far"])
def test_redraw_draws_what_the_run_drew(run, tmp_path, corner):
    result, folder = run
    first = report.plot(result, tmp_path / "run.png", corner)
    second = report.plot(report.read_csv(folder / "window.csv"), tmp_path / "again.png", corner)
    assert drawn(second) == drawn(first)
    assert sum(len(contour) for contour in drawn(first)["contours"]) > 4
    assert np.array_equal(imread(tmp_path / "again.png"), imread(tmp_path / "run.png"))


def test_command_redraws_the_plots_of_the_run(run, capsys):
    _, folder = run
    assert lauwin(folder / "window.csv") == 0
    assert capsys.readouterr().out == f"plot in {folder / 'plot_all.png'}\n"
    assert np.array_equal(imread(folder / "plot_all.png"), imread(folder / "window_all.png"))
    out = folder / "far.png"
    assert lauwin(folder / "window.csv", "--corner", "far", "--out", out) == 0
    assert np.array_equal(imread(out), imread(folder / "window_far.png"))


def test_unknown_corner_fails(run, capsys):
    _, folder = run
    assert lauwin(folder / "window.csv", "--corner", "nokit_tt") == 1
    assert "--corner nokit_tt: " in capsys.readouterr().err
    assert not (folder / "plot_nokit_tt.png").exists()


# ranges

def test_ranges_set_the_view(run, tmp_path):
    _, folder = run
    view = ((100.0, 200.0), None)
    figure = report.plot(report.read_csv(folder / "window.csv"), tmp_path / "view.png", None, view)
    assert figure.axes[0].get_xlim() == (100.0, 200.0)
    assert figure.axes[0].get_ylim() == (20.0, 120.0)
    assert lauwin(folder / "window.csv", "--x-range", "100,200", "--y-range", "40,60", "--out", tmp_path / "a.png") == 0
    assert (tmp_path / "a.png").read_bytes()[:4] == b"\x89PNG"


@pytest.mark.parametrize("option, text, words", [
    ("--x-range", "200,100", "the lower end comes first"),
    ("--y-range", "60,40", "the lower end comes first"),
    ("--x-range", "150,150", "the two must differ"),
    ("--x-range", "150", "is not A,B"),
    ("--x-range", "a,200", "is not A,B"),
    ("--x-range", "100,inf", "both ends must be finite"),
    ("--x-range", "300,400", "misses the grid's W_CS, 50 to 250 um"),
    ("--y-range", "0,19", "misses the grid's W_CG, 20 to 120 um"),
])
def test_bad_range_fails(run, capsys, option, text, words):
    _, folder = run
    assert lauwin(folder / "window.csv", f"{option}={text}") == 1
    assert words in capsys.readouterr().err
    assert not (folder / "plot_all.png").exists()


# broken CSVs

def first_line(lines, corner="near"):
    return next(number for number, line in enumerate(lines) if line.startswith(f"{corner},"))


def swap_sign(lines):
    # a distance of a study row flipped from holding to failing, leaving feasible as written
    number = next(n for n, line in enumerate(lines) if line.startswith("near,31,14,"))
    fields = lines[number].split(",")
    fields[7] = str(-abs(float(fields[7])) - 1.0)
    lines[number] = ",".join(fields)


def edit_field(lines, column, value):
    number = first_line(lines)
    fields = lines[number].split(",")
    fields[column] = value
    lines[number] = ",".join(fields)


def drop_corner(lines):
    lines[:] = [line for line in lines if not line.startswith("far,")]


def drop_description(key):
    def edit(lines):
        lines[:] = [line for line in lines if not line.startswith(f"# {key}:")]
    return edit


def replace_in(prefix, old, new):
    def edit(lines):
        number = next(n for n, line in enumerate(lines) if line.startswith(prefix))
        assert old in lines[number]
        lines[number] = lines[number].replace(old, new)
    return edit


@pytest.mark.parametrize("edit, words", [
    (lambda lines: lines.pop(first_line(lines) + 5), "1 points are missing, the first near, nf_cs 10, nf_cg 9"),
    (drop_corner, "861 points are missing, the first far"),
    (lambda lines: lines.insert(first_line(lines), lines[first_line(lines)]), "is given twice"),
    (lambda lines: edit_field(lines, 7, "abc"), "d_line_a is 'abc', not a number"),
    (lambda lines: edit_field(lines, 7, "nan"), "d_line_a is nan"),
    (lambda lines: edit_field(lines, 14, "2"), "feasible is '2', not 0 or 1"),
    (lambda lines: edit_field(lines, 0, "nokit"), "no corner 'nokit'"),
    (lambda lines: edit_field(lines, 1, "10.5"), "nf_cs 10.5, nf_cg 4 is not a point of the grid"),
    (lambda lines: lines.__setitem__(first_line(lines), lines[first_line(lines)] + ",0"), "has 17 fields"),
    (swap_sign, "feasible at near, nf_cs 31, nf_cg 14 does not follow from its distances"),
    (replace_in("corner,", "d_circle,", "d_circle_x,"), "has no column d_circle"),
    (drop_description("rows"), "give no rows"),
    (replace_in("# x:", '"steps": 41}', '"steps": 41'), "x is not JSON"),
    (replace_in("# x:", '"steps": 41', '"steps": "41"'), "the axis of nf_cs is garbled"),
    (replace_in("# x:", '"scale"', '"scaling"'), "the description does not read"),
    (replace_in("# rows:", '"maximum": 8.0', '"maximum": "8"'), "the row circle is garbled"),
    (lambda lines: lines.insert(0, "# colour: 1"), "line 1 is not one of study, x, y"),
    (lambda lines: lines.__setitem__(slice(None), [line for line in lines if line.startswith("#")]), "no table"),
], ids=["missing line", "missing corner", "line twice", "garbled number", "nan distance", "garbled flag",
        "unknown corner", "off the grid", "long line", "flipped sign", "missing row column",
        "missing description", "garbled description", "axis steps a string", "unknown axis key",
        "limit a string", "unknown key", "only the description"])
def test_broken_csv_fails(run, capsys, edit, words):
    _, folder = run
    path = folder / "window.csv"
    lines = path.read_text().splitlines()
    edit(lines)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(window.WindowError, match=re.escape(words)):
        report.read_csv(path)
    assert lauwin(path) == 1
    assert words in capsys.readouterr().err
    assert not (folder / "plot_all.png").exists()


def test_missing_csv_fails(tmp_path, capsys):
    assert lauwin(tmp_path / "window.csv") == 1
    assert capsys.readouterr().err == f"lauwin: no window CSV {tmp_path / 'window.csv'}\n"


def test_empty_csv_fails(tmp_path, capsys):
    (tmp_path / "window.csv").write_text("")
    assert lauwin(tmp_path / "window.csv") == 1
    assert "give no study, x, y, corners, rows, design, nominal" in capsys.readouterr().err


# the study's committed windows

WINDOWS = [f"window_{axes}_{step}" for axes in ("w", "i") for step in ("start", "intermediate", "final")]


@pytest.mark.parametrize("name", WINDOWS)
def test_committed_window_redraws_as_its_report(name, tmp_path):
    text = (STUDY / f"{name}.txt").read_text()
    assert "/work/" not in text and re.search(r"\(see (\.\./)?runs/twotone-", text)
    again = report.read_csv(STUDY / f"{name}.csv")
    grid = again.window.size
    if again.points:
        assert f"window: {again.points} of {grid} points, area {again.area:g}" in text
    else:
        assert f"window: empty, no point of {grid} holds" in text
    worst = again.worst_corner()
    count = int(again.feasible[[corner.name for corner in again.study.corners].index(worst)].sum())
    assert f"worst corner: {worst}, {count} feasible point" in text
    figure = report.plot(again, tmp_path / "all.png")
    assert figure.axes[0].get_title() == (f"every corner: {again.points} of {grid} points" if again.points
                                          else "every corner: empty window")
    assert np.array_equal(imread(tmp_path / "all.png"), imread(STUDY / f"{name}.png"))


@pytest.mark.parametrize("name", WINDOWS)
def test_committed_window_gives_its_report_tables(name):
    # the CSV keeps no failure logs and no rows outside the study, so the tables of the window are compared
    again = report.read_csv(STUDY / f"{name}.csv")
    spreads = margin.read_spreads(STUDY / "spreads_start.csv", again.study.rows)
    tables = report.report(again, spreads).split("\n\n", 1)[1]
    committed = {" ".join(line.split()) for line in (STUDY / f"{name}.txt").read_text().splitlines()}
    lines = [line for line in tables.splitlines() if line.strip()]
    assert any(line.startswith("best margin") for line in lines) and len(lines) > 20
    assert [line for line in lines if " ".join(line.split()) not in committed] == []
