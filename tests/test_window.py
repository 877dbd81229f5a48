import csv
import io
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lauwin import cli, params, report, spice, study, window
from lauwin.progress import Progress
from lauwin.spice import Outcome
from lauwin.resistor import res_high_po_length

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
U, V = np.meshgrid(np.arange(10, 51), np.arange(4, 25), indexing="ij")


def ac(u, v, corner, point):
    return {"a": u - 12.0 - 2 * point["cc_n"], "b": float(u + v)}


def noise(u, v, corner, point):
    return {"r": (1.25 if corner == "far" else 1.0) * math.hypot(u - 30, v - 14)}


class Fake:
    """Stands in for spice.sweep with analytic fields in u = nf_cs and v = nf_cg."""

    def __init__(self, fields=None, failing=(), broken=None):
        self.fields = {"ac": ac, "noise": noise} | (fields or {})
        self.failing = set(failing)
        self.broken = broken
        self.calls = []

    def __call__(self, netlist, bench, corner, points, folder, jobs=None, seed=1, progress=None):
        bench = Path(bench).stem
        self.calls.append((bench, corner.name, [dict(point) for point in points]))
        log = Path(folder) / "worker1.log"
        outcomes = []
        for done, point in enumerate(points, 1):
            u, v = point["nf_cs"], point["nf_cg"]
            if (bench, corner.name, u, v) in self.failing:
                outcome = Outcome(dict(point), corner.name, bench, None, f"no convergence, see {log}", log)
            else:
                figures = self.fields[bench](u, v, corner.name, point)
                outcome = Outcome(dict(point), corner.name, bench, figures, None, log)
            outcomes.append(outcome)
            if progress:
                progress(done, len(points))
        return self.broken(outcomes) if self.broken else outcomes


def edited(tmp_path, old="", new=""):
    """A copy of the field study with one edit, its relative paths made absolute."""
    text = (CASES / "study_field.toml").read_text()
    if old:
        assert re.search(old, text, re.M), f"the field study has no {old!r}"
        text = re.sub(old, new, text, count=1, flags=re.M)
    text = re.sub(r'^(limits|schematic|netlist) = "(?!/)', rf'\1 = "{CASES}/', text, flags=re.M)
    path = tmp_path / "study.toml"
    path.write_text(text)
    return path


def with_rows(tmp_path, rows, corners=None):
    extra = f"\nrows = {rows!r}".replace("'", '"')
    if corners:
        extra += f"\ncorners = {corners!r}".replace("'", '"')
    return study.read(edited(tmp_path, r'^benches = .*$', f'benches = ["ac", "noise"]{extra}'))


def near_mask(stretch=1.0):
    return (U >= 20) & (U + V >= 30) & (U + V <= 50) & (stretch * np.hypot(U - 30, V - 14) <= 8)


@pytest.fixture
def field(tmp_path):
    return window.run(study.read(CASES / "study_field.toml"), Fake(), folder=tmp_path)


# masks and the intersection

def test_row_masks_are_the_analytic_ones(field):
    near, far = 0, 1
    assert np.array_equal(field.mask("line_a")[near], U >= 20)
    assert np.array_equal(field.mask("band")[far], (U + V >= 30) & (U + V <= 50))
    assert np.array_equal(field.mask("circle")[near], np.hypot(U - 30, V - 14) <= 8)
    assert np.array_equal(field.mask("circle")[far], 1.25 * np.hypot(U - 30, V - 14) <= 8)
    assert np.array_equal(field.distances["band"][near], np.minimum(U + V - 30, 50 - U - V))


def test_intersection_over_two_corners(field):
    assert np.array_equal(field.feasible[0], near_mask())
    assert np.array_equal(field.feasible[1], near_mask(1.25))
    assert field.feasible[1].sum() < field.feasible[0].sum()
    assert np.array_equal(field.window, near_mask() & near_mask(1.25))
    assert field.points == int((near_mask() & near_mask(1.25)).sum())
    assert field.area == field.points * 25


def test_design_rows_stay_out_of_the_window(field):
    # halo (r <= 6) is tighter than circle, so mixing it in would shrink the window
    assert np.array_equal(field.mask("halo")[0], np.hypot(U - 30, V - 14) <= 6)
    assert np.array_equal(field.window, near_mask() & near_mask(1.25))


def test_every_measured_row_gets_a_distance(field):
    assert list(field.rows) == ["line_a", "band", "circle", "circle_mismatch", "low", "circle_stretch", "halo"]
    assert np.array_equal(field.mask("circle_stretch")[0], np.hypot(U - 30, V - 14) <= 4)


def test_isolines_lie_on_the_limits(field):
    line = np.concatenate(field.isolines("line_a", 0))
    assert np.allclose(line[:, 0], 100.0)
    assert line[:, 1].min() == pytest.approx(20.0) and line[:, 1].max() == pytest.approx(120.0)
    for corner, radius in ((0, 40.0), (1, 32.0)):
        ring = np.concatenate(field.isolines("circle", corner))
        assert np.allclose(np.hypot(ring[:, 0] - 150, ring[:, 1] - 70), radius, atol=0.5)
    # across the corners the far corner's tighter circle is the one drawn
    ring = np.concatenate(field.isolines("circle"))
    assert np.allclose(np.hypot(ring[:, 0] - 150, ring[:, 1] - 70), 32.0, atol=0.5)


def test_a_row_that_never_crosses_has_no_isoline(tmp_path):
    plan = with_rows(tmp_path, ["line_a"])
    result = window.run(plan, Fake({"ac": lambda u, v, corner, point: {"a": 1.0, "b": 40.0}}), folder=tmp_path)
    assert result.isolines("line_a", 0) == []
    assert result.window.all()
    assert result.tightest(0) is None
    assert re.search(r"^tightest\s+-\s+-$", report.report(result), re.M)


@pytest.mark.parametrize("row, figure, value, holds", [
    ("line_a", "a", -0.001, False),
    ("line_a", "a", 0.0, True),
    ("line_a", "a", 0.001, True),
    ("band", "b", 29.999, False),
    ("band", "b", 30.001, True),
    ("band", "b", 49.999, True),
    ("band", "b", 50.001, False),
])
def test_just_past_each_limit(tmp_path, row, figure, value, holds):
    def fields(u, v, corner, point):
        figures = {"a": 1.0, "b": 40.0}
        if (u, v) == (25, 10):
            figures[figure] = value
        return figures

    result = window.run(with_rows(tmp_path, [row]), Fake({"ac": fields}), folder=tmp_path)
    assert result.window[15, 6] == holds
    assert result.window.sum() == 41 * 21 - (not holds)


# worst, least and greatest, each in both orders

@pytest.mark.parametrize("rows", [["line_a", "band", "circle"], ["circle", "band", "line_a"]])
@pytest.mark.parametrize("corners", [["near", "far"], ["far", "near"]])
def test_each_row_margin_in_both_orders(tmp_path, rows, corners):
    result = window.run(with_rows(tmp_path, rows, corners), Fake(), folder=tmp_path)
    inside = near_mask() & near_mask(1.25)
    for name, least in (("line_a", U - 20.0), ("band", np.minimum(U + V - 30.0, 50.0 - U - V)),
                        ("circle", 8 - np.hypot(U - 30, V - 14))):
        room = result.room(name)
        assert room.row == name and room.value == pytest.approx(least[inside].max()), name
        assert inside[room.at] and least[room.at] == least[inside].max(), name
    # line_a holds best at nf_cs 36 from nf_cg 12 to 16, and the tie goes to the middle
    assert result.room("line_a").at == (26, 10)
    # line_a is the same at both corners, circle's least is at far except at its centre
    assert result.room("line_a").corner == ", ".join(corners)
    assert result.room("circle").corner == ", ".join(corners) and result.room("circle").at == (20, 10)
    text = report.report(result)
    assert "least margin" not in text and "Rows are not ranked against each other" in text
    assert re.search(r"^line_a\s+\+16 fingers\s+" + ", ".join(corners) + r"\s+W_CS 180 um, W_CG 70 um\s+-$",
                     text, re.M)


@pytest.mark.parametrize("rows", [["line_a", "low"], ["low", "line_a"]])
def test_empty_window_gives_shares(tmp_path, rows):
    result = window.run(with_rows(tmp_path, rows), Fake(), folder=tmp_path)
    assert result.points == 0 and result.area == 0
    assert result.share("line_a") == pytest.approx([31 / 41, 31 / 41])
    assert result.share("low") == pytest.approx([6 / 41, 6 / 41])
    # each row's best over the whole grid, at opposite ends of W_CS, and nothing ranked
    line_a, low = result.room("line_a"), result.room("low")
    assert (line_a.value, line_a.at) == (30.0, (40, 10)) and (low.value, low.at) == (5.0, (0, 10))
    text = report.report(result)
    assert "window: empty" in text and "edges:" not in text
    assert "best margin of each row over the grid (the window is empty)" in text
    assert re.search(r"^line_a\s+\+30 fingers\s+near, far\s+W_CS 250 um, W_CG 70 um\s+W_CS upper$", text, re.M)
    assert re.search(r"^low\s+\+5\s+near, far\s+W_CS 50 um, W_CG 70 um\s+W_CS lower$", text, re.M)
    assert re.search(r"^line_a\s+75\.6\s+75\.6$", text, re.M)
    assert re.search(r"^low\s+14\.6\s+14\.6$", text, re.M)
    assert re.search(r"^tightest\s+low\s+low$", text, re.M)
    assert "least margin" not in text


@pytest.mark.parametrize("corners", [["near", "far"], ["far", "near"]])
def test_worst_corner_in_both_orders(tmp_path, corners):
    result = window.run(with_rows(tmp_path, ["line_a", "band", "circle"], corners), Fake(), folder=tmp_path)
    assert result.worst_corner() == "far"


@pytest.mark.parametrize("rows", [["line_a", "circle"], ["circle", "line_a"]])
def test_tightest_row_in_both_orders(tmp_path, rows):
    result = window.run(with_rows(tmp_path, rows), Fake(), folder=tmp_path)
    assert result.tightest(1) == "circle"
    assert result.tightest(0) == "circle"


def test_worst_corner_tie_takes_the_first(tmp_path):
    for corners in (["near", "far"], ["far", "near"]):
        result = window.run(with_rows(tmp_path, ["line_a"], corners), Fake(), folder=tmp_path)
        assert result.worst_corner() == corners[0]


# failed points

def test_failed_point_is_never_feasible(tmp_path, field):
    fake = Fake(failing={("ac", "near", 30, 14)})
    result = window.run(study.read(CASES / "study_field.toml"), fake, folder=tmp_path)
    assert field.window[20, 10] and not result.window[20, 10]
    assert not result.feasible[0, 20, 10] and result.feasible[1, 20, 10]
    # the failed bench's rows hold nowhere there, while noise keeps its own figure and its verdict
    for name, row in result.rows.items():
        if row.bench == "ac":
            assert not result.mask(name)[0, 20, 10], name
        elif row.bench == "noise":
            assert result.mask(name)[0, 20, 10] == field.mask(name)[0, 20, 10], name
    assert result.score[0, 20, 10] == -np.inf
    assert (result.window ^ field.window).sum() == 1
    [failure] = result.failures
    assert (failure.bench, failure.corner, failure.at) == ("ac", "near", (0, 20, 10))
    text = report.report(result)
    assert f"ac at near, nf_cs 30, nf_cg 14: no convergence, see {tmp_path}/runs/ac-near/worker1.log" in text
    assert "failed runs: 1" in text


def test_failure_names_its_log(tmp_path):
    def fields(u, v, corner, point):
        return {"b": 40.0} if (u, v, corner) == (25, 10, "far") else {"a": 1.0, "b": 40.0}

    result = window.run(with_rows(tmp_path, ["line_a"]), Fake({"ac": fields}), folder=tmp_path)
    text = report.report(result)
    assert f"ac at far, nf_cs 25, nf_cg 10: printed no a (log {tmp_path}/runs/ac-far/worker1.log)" in text


# logs named relative to the report's folder

def failing_field(folder):
    fake = Fake(failing={("ac", "near", 30, 14)})
    return window.run(study.read(CASES / "study_field.toml"), fake, folder=folder)


@pytest.mark.parametrize("given", ["relative", "absolute"])
def test_report_names_logs_relative_to_its_folder(tmp_path, monkeypatch, given):
    monkeypatch.chdir(tmp_path)
    folder = Path("out") if given == "relative" else tmp_path / "out"
    text = report.write(failing_field(folder), folder)
    line = "ac at near, nf_cs 30, nf_cg 14: no convergence, see runs/ac-near/worker1.log"
    assert f"  {line}\n" in text
    assert (tmp_path / "out/report.txt").read_text() == text
    assert (tmp_path / "out/failures.txt").read_text() == f"{line}\n"
    assert str(tmp_path) not in text


def test_report_in_a_subfolder_climbs_to_the_runs(tmp_path, monkeypatch):
    # lauwin window --vary and lauwin moves write each window below the folder that holds the runs
    monkeypatch.chdir(tmp_path)
    text = report.write(failing_field(tmp_path / "out"), Path("out/R_CG=400"))
    assert "no convergence, see ../runs/ac-near/worker1.log\n" in text


def test_log_missing_from_the_error_is_named_relative(tmp_path, monkeypatch):
    def fields(u, v, corner, point):
        return {"b": 40.0} if (u, v, corner) == (25, 10, "far") else {"a": 1.0, "b": 40.0}

    monkeypatch.chdir(tmp_path)
    result = window.run(with_rows(tmp_path, ["line_a"]), Fake({"ac": fields}), folder=tmp_path / "out")
    text = report.write(result, "out")
    assert "ac at far, nf_cs 25, nf_cg 10: printed no a (log runs/ac-far/worker1.log)\n" in text


def test_paths_outside_the_runs_stay_as_they_are(tmp_path):
    log = tmp_path / "out/runs/ac-near/worker1.log"
    error = f"{tmp_path}/out/runs/ac-near/walk.sp: cannot open /opt/pdk/nokit/models.spice (see {log})"
    failure = window.Failure("ac", "near", {"nf_cs": 30.0, "nf_cg": 14.0}, error, log, (0, 20, 10))
    plan = study.read(CASES / "study_field.toml")
    text = report.failure_text(plan, failure, tmp_path / "out")
    assert text == ("ac at near, nf_cs 30, nf_cg 14: runs/ac-near/walk.sp: cannot open "
                    "/opt/pdk/nokit/models.spice (see runs/ac-near/worker1.log)")


@pytest.mark.parametrize("figures, words", [
    ({"b": 40.0}, "printed no a"),
    ({"a": float("nan"), "b": 40.0}, "a = nan"),
    ({"a": 1.0, "b": float("inf")}, "b = inf"),
])
def test_missing_or_broken_figure_fails_the_point(tmp_path, figures, words):
    def fields(u, v, corner, point):
        return figures if (u, v, corner) == (25, 10, "far") else {"a": 1.0, "b": 40.0}

    result = window.run(with_rows(tmp_path, ["line_a", "band"]), Fake({"ac": fields}), folder=tmp_path)
    [failure] = result.failures
    assert failure.error == words and failure.at == (1, 15, 6)
    assert not result.window[15, 6] and result.window.sum() == 41 * 21 - 1


def test_every_point_failed(tmp_path):
    failing = {("noise", corner, u, v) for corner in ("near", "far") for u in range(10, 51) for v in range(4, 25)}
    result = window.run(study.read(CASES / "study_field.toml"), Fake(failing=failing), folder=tmp_path)
    assert result.room("circle") is None and result.points == 0
    assert result.ranked({"line_a": 1.0, "band": 1.0, "circle": 1.0}) is None
    text = report.write(result, tmp_path / "out")
    assert re.search(r"^circle\s+none\s+every point failed$", text, re.M)
    # the report lists twenty, the file every one
    assert "failed runs: 1722" in text and "and 1702 more, all of them in failures.txt" in text
    assert len(re.findall(r"^  noise at ", text, re.M)) == 20
    assert len((tmp_path / "out/failures.txt").read_text().splitlines()) == 1722
    report.write(window.run(study.read(CASES / "study_field.toml"), Fake(), folder=tmp_path), tmp_path / "out")
    assert not (tmp_path / "out/failures.txt").exists()


@pytest.mark.parametrize("broken, words", [
    (lambda outcomes: outcomes[:-1], "returned 860 outcomes for 861 points"),
    (lambda outcomes: outcomes[::-1], "outcome 0 is for ac at near"),
])
def test_runner_out_of_step_fails(tmp_path, broken, words):
    with pytest.raises(window.WindowError, match=words):
        window.run(study.read(CASES / "study_field.toml"), Fake(broken=broken), folder=tmp_path)


def test_missing_netlist_fails_before_running(tmp_path):
    plan = study.read(edited(tmp_path, r"^netlist = .*$", 'netlist = "none.spice"'))
    fake = Fake()
    with pytest.raises(window.WindowError, match="make netlist"):
        window.run(plan, fake, folder=tmp_path / "out")
    assert not fake.calls and not (tmp_path / "out").exists()


def test_runner_without_sweep_fails(tmp_path, monkeypatch):
    monkeypatch.delattr(spice, "sweep", raising=False)
    with pytest.raises(window.WindowError, match="no sweep"):
        window.run(study.read(CASES / "study_field.toml"), folder=tmp_path)


# what is passed to the runner

def test_runner_gets_every_bench_corner_and_point(tmp_path):
    fake = Fake()
    window.run(study.read(CASES / "study_field.toml"), fake, jobs=2, folder=tmp_path)
    assert [(bench, corner) for bench, corner, _ in fake.calls] == [
        ("ac", "near"), ("noise", "near"), ("ac", "far"), ("noise", "far")]
    points = fake.calls[0][2]
    assert len(points) == 861 and points[22] == {"cc_n": 4, "nf_cs": 11, "nf_cg": 5}


# output

def table_of(path):
    """The CSV's table, below the lines that describe the study for lauwin plot."""
    lines = path.read_text().splitlines()
    described = [line.partition(":")[0] for line in lines if line.startswith("#")]
    assert described == [f"# {key}" for key in report.DESCRIBED]
    return list(csv.DictReader(lines[len(described):]))


def test_outputs(tmp_path, field):
    text = report.write(field, tmp_path / "out")
    for name in ("window_near.png", "window_far.png", "window_all.png"):
        assert (tmp_path / "out" / name).read_bytes()[:4] == b"\x89PNG"
    assert (tmp_path / "out/report.txt").read_text() == text
    table = table_of(tmp_path / "out/window.csv")
    assert len(table) == 2 * 861
    line = next(line for line in table if (line["corner"], line["nf_cs"], line["nf_cg"]) == ("far", "30", "14"))
    assert float(line["ac.a"]) == 10 and float(line["noise.r"]) == 0
    assert float(line["d_circle"]) == 8 and float(line["d_halo"]) == 6 and float(line["d_low"]) == -15
    assert (line["failed"], line["feasible"], line["window"]) == ("", "1", "1")
    assert f"window: {field.points} of 861 points, area {field.points * 25} um x um" in text


def test_failed_point_in_the_csv(tmp_path):
    result = window.run(study.read(CASES / "study_field.toml"), Fake(failing={("noise", "far", 30, 14)}),
                        folder=tmp_path)
    report.write(result, tmp_path / "out")
    line = next(line for line in table_of(tmp_path / "out/window.csv")
                if (line["corner"], line["nf_cs"], line["nf_cg"]) == ("far", "30", "14"))
    assert (line["failed"], line["noise.r"], line["d_circle"], line["window"]) == ("noise", "", "", "0")


def test_progress_counts_every_run(tmp_path):
    stream = io.StringIO()
    window.run(study.read(CASES / "study_field.toml"), Fake(), folder=tmp_path,
               progress=Progress(stream=stream))
    lines = stream.getvalue().splitlines()
    assert lines[-1].startswith("window: 3444/3444 points, ")
    assert 10 <= len(lines) <= 11


# the command

@pytest.fixture
def command(tmp_path, monkeypatch, capsys):
    fake = Fake()
    monkeypatch.setattr(spice, "sweep", fake, raising=False)

    def run(*args, study_path=None):
        out = tmp_path / "out"
        code = cli.main(["window", str(study_path or CASES / "study_field.toml"), "--out", str(out), *args])
        captured = capsys.readouterr()
        return code, captured.out, captured.err, out

    run.fake = fake
    return run


def test_command_writes_the_window(command):
    code, out, err, folder = command("-j", "2")
    assert code == 0
    assert out.startswith("window of ") and "window_" not in err
    assert (folder / "report.txt").read_text() in out
    assert "window: 3444/3444 points" in err
    assert {call[0] for call in command.fake.calls} == {"ac", "noise"}


def test_command_with_failed_points_fails(command):
    command.fake.failing = {("ac", "near", 30, 14)}
    code, out, err, folder = command()
    assert code == 1
    assert "1 run failed" in err and (folder / "report.txt").is_file()


@pytest.mark.parametrize("old, new", [
    (r"^\[x\]", "[x"),
    (r"^from = 10\nto = 50", "from = 50\nto = 10"),
    (r"^schematic = .*$", 'schematic = "none.sch"'),
    (r"^netlist = .*$", 'netlist = "none.spice"'),
])
def test_command_with_bad_study_writes_nothing(tmp_path, command, old, new):
    code, out, err, folder = command(study_path=edited(tmp_path, old, new))
    assert code == 1 and err.startswith("lauwin: ")
    assert not folder.exists() and not command.fake.calls


@pytest.mark.parametrize("vary, words", [
    ("R_CG=10", "under the 0.51 um minimum"),
    ("nf_cs=10,20", "nf_cs is swept on an axis"),
    ("cc_n=4,4", "given twice"),
    ("cc_n=4,4.0000001", "given twice"),
    ("cc_n=4.5", "not a whole number"),
    ("cc_n=", "is not NAME=V1,V2"),
    ("cc_n", "is not NAME=V1,V2"),
    ("cc_n=2,x", "'x' is not a number"),
    ("bogus=1", "bogus is not a parameter"),
])
def test_bad_vary_writes_nothing(command, vary, words):
    code, out, err, folder = command("--vary", vary)
    assert code == 1 and words in err
    assert not folder.exists() and not command.fake.calls


def test_bad_job_count_fails(command):
    code, out, err, folder = command("-j", "0")
    assert code == 1 and "at least one job" in err and not folder.exists()


def test_vary_table_on_a_known_area(tmp_path, command):
    # ac.a = u - 12 - 2 cc_n, so the window is nf_cs >= 16 at cc_n 2 and nf_cs >= 20 at cc_n 4
    code, out, err, folder = command("--vary", "cc_n=2,4", study_path=edited(tmp_path, r"^benches = .*$",
                                     'benches = ["ac", "noise"]\nrows = ["line_a"]'))
    assert code == 0
    lines = out.splitlines()
    assert "area in axis units squared" in lines[0] and "own unit" in lines[1]
    assert "area (um x um)" in lines[2] and "line_a" in lines[2]
    assert re.fullmatch(r"2\s+735\s+18375\s+\+34 fingers\s+W_CS upper, W_CG lower, W_CG upper", lines[3])
    assert re.fullmatch(r"4\s+651\s+16275\s+\+30 fingers\s+W_CS upper, W_CG lower, W_CG upper", lines[4])
    assert (folder / "vary_cc_n.txt").read_text() in out
    assert (folder / "vary_cc_n.png").read_bytes()[:4] == b"\x89PNG"
    assert (folder / "cc_n=2/report.txt").is_file() and (folder / "cc_n=4/window_all.png").is_file()


def samples_file(path, spreads, count=40, edit=None):
    """A samples CSV as lauwin mc writes it, each figure at 1 plus its spread times fixed standard values."""
    values = np.linspace(-1.0, 1.0, count)
    values = (values - values.mean()) / values.std(ddof=1)
    names = list(spreads)
    lines = [",".join(["seed", *names])]
    for index in range(count):
        lines.append(",".join([str(index + 1), *(f"{1 + spreads[name] * values[index]:.12g}" for name in names)]))
    text = "\n".join(lines) + "\n"
    path.write_text(edit(text) if edit else text)
    return path


SAMPLED = {"ac.gain_db": 0.5, "op.idd_ma": 0.05, "twotone.iip3_dbm": 1.0}


def test_command_ranks_by_the_spreads_file(tmp_path, command):
    command.fake.fields.update(UNITS)
    spreads = samples_file(tmp_path / "samples_tt_mismatch.csv", SAMPLED)
    code, out, err, folder = command("--spreads", str(spreads), study_path=CASES / "units_study.toml")
    assert code == 0, err
    assert f"spreads: {spreads}, 40 samples, standard deviation with n - 1" in out
    assert re.search(r"^least margin over rows and corners: \+1\.800 std devs \(gain at near\), "
                     r"at W_CS 220 um, W_CG 70 um$", out, re.M)
    assert re.search(r"^idd\s+\+1 mA\s+far\s+W_CS 175 um, W_CG 70 um\s+-\s+0\.05 mA\s+\+20\.000$", out, re.M)


def test_command_without_spreads_ranks_nothing(command):
    command.fake.fields.update(UNITS)
    code, out, err, folder = command(study_path=CASES / "units_study.toml")
    assert code == 0, err
    assert "least margin" not in out and "Rows are not ranked against each other" in out


def test_vary_table_with_spreads(tmp_path, command):
    command.fake.fields.update(UNITS)
    spreads = samples_file(tmp_path / "samples.csv", SAMPLED)
    code, out, err, folder = command("--vary", "cc_n=2,4", "--spreads", str(spreads),
                                     study_path=CASES / "units_study.toml")
    assert code == 0, err
    lines = out.splitlines()
    assert re.fullmatch(r"R?cc_n\s+points\s+area \(um x um\)\s+gain\s+idd\s+iip3\s+least margin \(std devs\)\s+"
                        r"grid edges", lines[2])
    assert re.fullmatch(r"2\s+231\s+5775\s+\+1 dB\s+\+1 mA\s+\+7\.9 dB\s+\+1\.800 \(gain at near\)\s+"
                        r"W_CG lower, W_CG upper", lines[3])
    assert "spreads:" in (folder / "cc_n=2/report.txt").read_text()


@pytest.mark.parametrize("edit, words", [
    (None, "No such file"),
    (lambda text: "", "empty, no header line"),
    (lambda text: text.replace("seed,", "run,", 1), "line 1 must be seed and the figures"),
    (lambda text: text.replace("op.idd_ma", "ac.gain_db", 1), "line 1 names ac.gain_db twice"),
    (lambda text: text.splitlines()[0] + "\n", "no samples"),
    (lambda text: re.sub(r"(?m)^3,([^,]*),[^,]*,", r"3,\1,x1,", text), "line 4: op.idd_ma = 'x1' is not a number"),
    (lambda text: re.sub(r"(?m)^5,.*$", "5,1", text), "line 6 has 2 fields, the header 4"),
    (lambda text: text.replace("op.idd_ma", "op.other", 1), "idd: the Monte Carlo gave no op.idd_ma"),
    (lambda text: "\n".join(text.splitlines()[:2]) + "\n", "1 samples give no spread"),
    (lambda text: re.sub(r"(?m)^(\d+),([^,]*),([^,]*),", r"\1,\2,1,", text), "idd .*a spread of zero"),
    (lambda text: re.sub(r"(?m)^7,([^,]*),[^,]*,", r"7,\1,nan,", text), "idd .*sample 7 is not a number"),
], ids=["missing", "empty", "no seed column", "figure twice", "no samples", "garbled value", "short line",
        "missing figure", "one sample", "zero spread", "nan sample"])
def test_bad_spreads_file_fails_before_running(tmp_path, command, edit, words):
    path = tmp_path / "samples.csv"
    if edit is not None:
        samples_file(path, SAMPLED, edit=edit)
    code, out, err, folder = command("--spreads", str(path), study_path=CASES / "units_study.toml")
    assert code == 1 and re.search(words, err), err
    assert err.startswith(f"lauwin: --spreads {path}")
    assert not folder.exists() and not command.fake.calls


def test_vary_resistor_sets_its_length(tmp_path, command):
    code, out, err, folder = command("--vary", "R_CG=300,450")
    assert code == 0
    width = study.read(CASES / "study_field.toml").nominal["rcg_w"]
    lengths = sorted({point["rcg_l"] for _, _, points in command.fake.calls for point in points})
    assert lengths == [res_high_po_length(width, 300), res_high_po_length(width, 450)]
    assert "R_CG (ohm)" in out and "rcg_l" in out
    assert re.search(rf"^300\s+{res_high_po_length(width, 300):g}\s", out, re.M)


# rows in unlike units

def gain(u, v, corner, point):
    return {"gain_db": (11.0 if corner == "far" else 10.5) + u / 10}


def supply(u, v, corner, point):
    return {"idd_ma": (1.5 if corner == "far" else 1.0) + u / 10}


def twotone(u, v, corner, point):
    return {"iip3_dbm": (0.5 if corner == "far" else 1.0) + v / 10}


UNITS = {"ac": gain, "op": supply, "twotone": twotone}


def units_study(tmp_path, rows=None, corners=None):
    text = (CASES / "units_study.toml").read_text()
    text = re.sub(r'^(limits|schematic|netlist) = "(?!/)', rf'\1 = "{CASES}/', text, flags=re.M)
    extra = ""
    if rows:
        extra += f"\nrows = {rows!r}".replace("'", '"')
    if corners:
        extra += f"\ncorners = {corners!r}".replace("'", '"')
    text = text.replace('benches = ["ac", "op", "twotone"]', 'benches = ["ac", "op", "twotone"]' + extra)
    path = tmp_path / "units.toml"
    path.write_text(text)
    return study.read(path)


def units_window(tmp_path, rows=None, corners=None):
    return window.run(units_study(tmp_path, rows, corners), Fake(UNITS), folder=tmp_path)


@pytest.mark.parametrize("unit, difference", [
    ("dBm", "dB"), ("dBW", "dB"), ("dBV", "dB"), ("dBc", "dB"), ("dB", "dB"), ("mA", "mA"), ("GHz", "GHz"),
    ("deg", "deg"), ("", ""), ("dbm", "dbm"),
])
def test_margin_unit(unit, difference):
    assert report.margin_unit(unit) == difference


@pytest.mark.parametrize("rows", [["gain", "idd", "iip3"], ["iip3", "idd", "gain"]])
@pytest.mark.parametrize("corners", [["near", "far"], ["far", "near"]])
def test_unlike_units_are_not_ranked_without_spreads(tmp_path, rows, corners):
    result = units_window(tmp_path, rows, corners)
    assert np.array_equal(result.window, (U >= 35) & (U <= 45))

    # gain is best at nf_cs 45 and idd at 35, each in its own unit and at its own corner
    assert result.room("gain") == window.Room(pytest.approx(1.0), "gain", "near", (35, 10))
    assert result.room("idd") == window.Room(pytest.approx(1.0), "idd", "far", (25, 10))
    assert result.room("iip3") == window.Room(pytest.approx(7.9), "iip3", "far", (30, 20))
    text = report.report(result)
    assert re.search(r"^gain\s+\+1 dB\s+near\s+W_CS 225 um, W_CG 70 um\s+-$", text, re.M)
    assert re.search(r"^idd\s+\+1 mA\s+far\s+W_CS 175 um, W_CG 70 um\s+-$", text, re.M)
    assert re.search(r"^iip3\s+\+7\.9 dB\s+far\s+W_CS 200 um, W_CG 120 um\s+W_CG upper$", text, re.M)
    assert "dBm" not in text.split("best margin of each row")[1].split("share of the grid")[0]
    assert "least margin" not in text and "worst" not in text.replace("worst corner", "")
    assert "Rows are not ranked against each other" in text


@pytest.mark.parametrize("rows", [["gain", "idd", "iip3"], ["iip3", "idd", "gain"]])
@pytest.mark.parametrize("spreads, value, row, corner, at", [
    # gain/0.5 = u/5 - 7 and idd/0.05 = 90 - 2u cross at u = 44.1: gain sets it at 44
    ({"gain": 0.5, "idd": 0.05, "iip3": 1.0}, 1.8, "gain", "near", (34, 10)),
    # gain/0.01 = 10u - 350 and idd/1 = 4.5 - u/10 cross at u = 35.1: idd sets it at 36
    ({"gain": 0.01, "idd": 1.0, "iip3": 1.0}, 0.9, "idd", "far", (26, 10)),
])
def test_spreads_rank_rows_in_standard_deviations(tmp_path, rows, spreads, value, row, corner, at):
    result = units_window(tmp_path, rows)
    found = result.ranked(spreads)
    assert (found.value, found.row, found.corner, found.at) == (pytest.approx(value), row, corner, at)
    text = report.report(result, window.Spreads(spreads, "test spreads"))
    assert "spreads: test spreads, taken as constant over the grid" in text
    assert re.search(rf"^least margin over rows and corners: \+{value:.3f} std devs \({row} at {corner}\), "
                     rf"at W_CS {5 * (at[0] + 10)} um, W_CG 70 um$", text, re.M)
    assert "Rows are not ranked" not in text


@pytest.mark.parametrize("spreads", [{"gain": 0.5, "idd": 0.05}, {"gain": 0.5, "idd": 0.0, "iip3": 1.0},
                                     {"gain": 0.5, "idd": float("nan"), "iip3": 1.0}])
def test_missing_or_bad_spread_fails(tmp_path, spreads):
    with pytest.raises(window.WindowError, match="gives no margin"):
        units_window(tmp_path).ranked(spreads)


# binding rows the window leaves out

def test_default_rows_and_left_out_rows(tmp_path):
    result = units_window(tmp_path)
    assert [row.name for row in result.study.rows] == ["gain", "idd", "iip3"]
    text = report.report(result)
    assert ("binding rows left out, so the window can hold points where they fail: "
            "nf (the study runs no noise bench)") in text
    assert "judged over mismatch samples by the Monte Carlo, not by the window: gain_mismatch" in text


def test_rows_left_out_by_the_study_are_named(tmp_path):
    text = report.report(units_window(tmp_path, ["iip3", "gain"]))
    assert ("binding rows left out, so the window can hold points where they fail: "
            "idd (not among the study's rows), nf (the study runs no noise bench)") in text


def test_no_binding_row_left_out(tmp_path):
    # current moved onto the ac bench, which the study runs
    limits_text = (CASES / "field_limits.toml").read_text()
    assert 'figure = "op.i"' in limits_text
    (tmp_path / "limits.toml").write_text(limits_text.replace('figure = "op.i"', 'figure = "ac.b"'))
    plan = study.read(edited(tmp_path, r"^limits = .*$", f'limits = "{tmp_path}/limits.toml"'))
    text = report.report(window.run(plan, Fake(), folder=tmp_path))
    assert "every binding row of the specification is in the window" in text
    assert "left out" not in text


# the grid's edges

@pytest.mark.parametrize("centre, words", [
    ((30, 14), []),
    ((50, 14), ["W_CS at its upper end (250 um)"]),
    ((10, 24), ["W_CS at its lower end (50 um)", "W_CG at its upper end (120 um)"]),
    ((50, 4), ["W_CS at its upper end (250 um)", "W_CG at its lower end (20 um)"]),
])
def test_window_names_the_sides_it_touches(tmp_path, centre, words):
    def disc(u, v, corner, point):
        return {"r": math.hypot(u - centre[0], v - centre[1])}

    result = window.run(with_rows(tmp_path, ["circle"]), Fake({"noise": disc}), folder=tmp_path)
    assert [report.side_text(side) for side in result.edges] == words
    text = report.report(result)
    if not words:
        assert "edges: the window touches no side of the grid" in text
    elif len(words) == 1:
        assert f"edges: the window touches {words[0]}, so the grid has not found that side of it" in text
    else:
        assert f"edges: the window touches {words[0]} and {words[1]}, so the grid has not found those sides" in text


def test_empty_window_has_no_edges(tmp_path):
    result = window.run(with_rows(tmp_path, ["line_a", "low"]), Fake(), folder=tmp_path)
    assert result.edges == [] and "edges:" not in report.report(result)


# plots

@pytest.mark.parametrize("corners", [["near", "far"], ["far", "near"]])
def test_all_corner_label_names_the_binding_corner(tmp_path, corners):
    # circle is tighter at far everywhere but its centre, line_a is the same at both corners
    result = window.run(with_rows(tmp_path, ["line_a", "circle"], corners), Fake(), folder=tmp_path)
    assert result.setters("circle") == ["far"]
    assert result.setters("line_a") == corners
    figure = report.plot(result, tmp_path / "all.png")
    labels = {text.get_text() for text in figure.axes[0].texts}
    assert "circle (far)" in labels and f"line_a ({', '.join(corners)})" in labels
    legend = [text.get_text() for text in figure.axes[0].get_legend().get_texts()]
    assert "circle <= 8 fingers, set at far" in legend
    # a corner's own plot names no corner
    figure = report.plot(result, tmp_path / "one.png", 0)
    assert {text.get_text() for text in figure.axes[0].texts} >= {"circle", "line_a"}


def test_corners_that_each_set_part_of_a_line_are_both_named(tmp_path):
    # far's circle is tighter on the right half only, so both corners set part of the ring
    def lopsided(u, v, corner, point):
        stretch = 1.25 if corner == "far" and u > 30 else 1.0
        return {"r": stretch * math.hypot(u - 30, v - 14)}

    result = window.run(with_rows(tmp_path, ["circle"]), Fake({"noise": lopsided}), folder=tmp_path)
    assert set(result.setters("circle")) == {"near", "far"}


def test_isolines_run_with_the_holding_side_on_their_left(field):
    # the ticks stand at a negative angle, on the right of the line, so they mark the failing side
    assert report.TICK_ANGLE < 0
    for name, corner, holds in (("line_a", 0, lambda x, y: x >= 100),
                                ("circle", 1, lambda x, y: 1.25 * math.hypot(x / 5 - 30, y / 5 - 14) <= 8),
                                ("band", 0, lambda x, y: 30 <= (x + y) / 5 <= 50)):
        for line in field.isolines(name, corner):
            for start, end in zip(line[:-1], line[1:]):
                if np.allclose(start, end):
                    continue
                direction = (end - start) / np.linalg.norm(end - start)
                middle = (start + end) / 2
                left = middle + 0.5 * np.array([-direction[1], direction[0]])
                right = middle - 0.5 * np.array([-direction[1], direction[0]])
                assert holds(*left) and not holds(*right), f"{name} at {middle}"


def test_plot_marks_the_nominal_point(tmp_path):
    # a grid of whole fingers from the field study's start to a little past the sizes of lna.param
    nominal = study.read(CASES / "study_field.toml").nominal
    cs, cg = int(nominal["nf_cs"]), int(nominal["nf_cg"])
    path = edited(tmp_path, r"^from = 10\nto = 50\nsteps = 41", f"from = 10\nto = {cs + 4}\nsteps = {cs - 5}")
    path.write_text(re.sub(r"^from = 4\nto = 24\nsteps = 21", f"from = 4\nto = {cg + 2}\nsteps = {cg - 1}",
                           path.read_text(), count=1, flags=re.M))
    plan = study.read(path)
    assert cs in plan.x.values and cg in plan.y.values
    result = window.run(plan, Fake(), folder=tmp_path / "window")
    figure = report.plot(result, tmp_path / "all.png")
    legend = [text.get_text() for text in figure.axes[0].get_legend().get_texts()]
    u, v = nominal["nf_cs"] * 5, nominal["nf_cg"] * 5
    assert f"lna.param: W_CS {u:g} um, W_CG {v:g} um" in legend
    marks = [line for line in figure.axes[0].lines if line.get_marker() == "D"]
    assert [(list(line.get_xdata()), list(line.get_ydata())) for line in marks] == [([u], [v])]


def test_nominal_point_off_the_grid_is_said(tmp_path):
    nominal = study.read(CASES / "study_field.toml").nominal
    assert nominal["nf_cs"] > 30, "the nominal W_CS must lie past the shortened grid"
    plan = study.read(edited(tmp_path, r"^from = 10\nto = 50\nsteps = 41", "from = 10\nto = 30\nsteps = 21"))
    result = window.run(plan, Fake(), folder=tmp_path)
    figure = report.plot(result, tmp_path / "all.png")
    legend = [text.get_text() for text in figure.axes[0].get_legend().get_texts()]
    assert any(text.startswith("lna.param: W_CS") and text.endswith(", off the grid") for text in legend)
    assert not [line for line in figure.axes[0].lines if line.get_marker() == "D"]


def test_plots_are_drawn(tmp_path, field):
    folder = tmp_path / "out"
    report.write(field, folder)
    report.write_vary("cc_n", [4], [{"cc_n": 4}], [field], folder)
    for name in ("window_all.png", "window_near.png", "vary_cc_n.png"):
        assert (folder / name).read_bytes()[:4] == b"\x89PNG"


# the real runner

def signoff_figures(bench: str, corner: str) -> dict[str, float]:
    assert shutil.which("signoff"), "signoff is not on the path"
    command = ["signoff", "sim", "signoff/lna.toml", bench, "--corner", corner, "--schematic", "--samples", "0"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    line = re.search(rf"^{bench} {corner}: (.*)$", done.stdout, re.M)
    assert line, f"signoff sim printed no {bench} figures at {corner}:\n{done.stdout}{done.stderr}"
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+.\deE]+)", line[1])}


def lna_study(tmp_path, name, x, y):
    text = (CASES / "study_lna.toml").read_text()
    text = re.sub(r'^(limits|schematic|netlist) = "', rf'\1 = "{CASES}/', text, flags=re.M)
    text = re.sub(r"^benches = .*$", 'benches = ["op", "noise"]\ncorners = ["ff_cold"]', text, flags=re.M)
    text = text[:text.index("[x]")] + x + "\n" + y + "\n"
    path = tmp_path / f"{name}.toml"
    path.write_text(text)
    return study.read(path)


def two_steps(key, param, label, unit, scale, start, stop):
    return (f'[{key}]\nparam = "{param}"\nlabel = "{label}"\nunit = "{unit}"\nscale = {scale!r}\n'
            f'from = {start!r}\nto = {stop!r}\nsteps = 2')


@pytest.mark.ngspice
def test_one_point_in_both_axis_modes_and_in_signoff(tmp_path):
    # Both grids hold the block's own sizes and bias, where the two modes and signoff must agree.
    assert (ROOT / "build/netlist/lna.spice").is_file(), "run make netlist"
    drawn = params.read(ROOT / "designs/lna/lna.param")
    cs, cg = int(drawn["nf_cs"]), int(drawn["nf_cg"])
    i_cs, i_cg = drawn["i_cs_bias"], drawn["i_cg_bias"]
    widths = lna_study(tmp_path, "widths", two_steps("x", "nf_cs", "W_CS", "um", 5, cs - 4, cs),
                       two_steps("y", "nf_cg", "W_CG", "um", 5, cg, cg + 4))

    # each current axis reads its branch current at the replica ratio of lna.param
    currents = lna_study(tmp_path, "currents",
                         two_steps("x", "i_cs_bias", "I_CS", "mA", drawn["nf_cs"] / drawn["nf_bs"] * 1000, i_cs,
                                   i_cs + 35e-6),
                         two_steps("y", "i_cg_bias", "I_CG", "mA", drawn["nf_cg"] / drawn["nf_bg"] * 1000,
                                   i_cg - 25e-6, i_cg))
    assert widths.nominal == currents.nominal == drawn
    assert widths.points()[2] == {"nf_cs": cs, "nf_cg": cg}
    assert currents.points()[1] == {"i_cs_bias": i_cs, "i_cg_bias": pytest.approx(i_cg, rel=1e-12)}
    by_width = window.run(widths, jobs=2, folder=tmp_path / "widths")
    by_current = window.run(currents, jobs=2, folder=tmp_path / "currents")
    assert not by_width.failures and not by_current.failures
    theirs = signoff_figures("op", "ff_cold") | signoff_figures("noise", "ff_cold")
    for figure, name in (("op.idd_ma", "idd_ma"), ("noise.nf_db", "nf_db")):
        width_mode = by_width.figures[figure][0, 1, 0]
        current_mode = by_current.figures[figure][0, 0, 1]
        assert width_mode == pytest.approx(current_mode, rel=1e-9), figure
        assert width_mode == pytest.approx(theirs[name], rel=2e-4), figure
    # and a point off the nominal one does move
    assert by_width.figures["op.idd_ma"][0, 0, 0] != pytest.approx(by_width.figures["op.idd_ma"][0, 1, 0], rel=1e-3)


def test_relative_log_inside_its_absolute_form(tmp_path, monkeypatch):
    # the log as the runner was given it, and the error naming it absolute
    monkeypatch.chdir(tmp_path)
    log = Path("out/runs/ac-near/worker1.log")
    error = f"no convergence (see {tmp_path}/out/runs/ac-near/worker1.log), and {log} again"
    failure = window.Failure("ac", "near", {"nf_cs": 30.0, "nf_cg": 14.0}, error, log, (0, 20, 10))
    text = report.failure_text(study.read(CASES / "study_field.toml"), failure, "out")
    assert text.endswith(": no convergence (see runs/ac-near/worker1.log), and runs/ac-near/worker1.log again")
