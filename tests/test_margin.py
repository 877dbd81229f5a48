import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from lauwin import cli, margin, montecarlo, spice, study, window
from lauwin.spice import Outcome

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
ROWS = ["left", "right", "low", "high"]
SPREADS = {"ac.u": 1.0, "ac.w": 3.0, "noise.v": 3.0, "noise.z": 1.0, "noise.t": 2.0, "op.headroom_v": 0.01}
BEST = (5, 15)
CENTRE = (10, 10)


class Sweep:
    """Stands in for spice.sweep with x = (nf_cs - 20) / 20 and y = (nf_cg - 20) / 20 on grid index (i, j)."""

    def __init__(self, change=None, failing=()):
        self.change = change
        self.failing = set(failing)
        self.calls = 0

    def __call__(self, netlist, bench, corner, points, folder, jobs=None, seed=1, progress=None, **options):
        bench = Path(bench).stem
        self.calls += 1
        outcomes = []
        for point in points:
            at = (int(point["nf_cs"]) - 20, int(point["nf_cg"]) - 20)
            x, y = at[0] / 20, at[1] / 20
            if (bench, corner.name, at) in self.failing:
                outcomes.append(Outcome(dict(point), corner.name, bench, None, "no convergence", Path(folder) / "log"))
                continue
            figures = {"ac": {"u": x, "w": x}, "noise": {"v": y, "z": y, "t": y}, "op": {"headroom_v": 0.5}}[bench]
            if self.change:
                self.change(bench, corner.name, at, figures)
            outcomes.append(Outcome(dict(point), corner.name, bench, figures, None, Path(folder) / "log"))
        return outcomes


def standard(count):
    """Fixed values of mean zero and standard deviation (n - 1) one."""
    values = np.linspace(-1.0, 1.0, count)
    return (values - values.mean()) / values.std(ddof=1)


class MonteCarlo:
    """Stands in for montecarlo.samples: every figure at 1 plus its spread times fixed standard values."""

    def __init__(self, spreads=None, edit=None, error=None):
        self.spreads = spreads or (lambda point: SPREADS)
        self.edit = edit
        self.error = error
        self.calls = []

    def __call__(self, plan, point, count, jobs=None, folder=None, process=False, corner="tt", **options):
        self.calls.append((dict(point), count))
        if self.error:
            raise montecarlo.MonteCarloError(self.error)
        values = {figure: 1.0 + spread * standard(count) for figure, spread in self.spreads(point).items()}
        if self.edit:
            self.edit(values)
        return values


def case(tmp_path, rows=None, corners=None, limits_text=None, study_text=None):
    """The margin study, optionally with other rows, corners or an edited limits or study file."""
    text = (CASES / "margin_study.toml").read_text()
    if study_text:
        text = study_text(text)
    if limits_text:
        (tmp_path / "limits.toml").write_text(limits_text((CASES / "margin_limits.toml").read_text()))
        text = text.replace('limits = "margin_limits.toml"', f'limits = "{tmp_path}/limits.toml"')
    text = re.sub(r'^(limits|schematic|netlist) = "(?!/)', rf'\1 = "{CASES}/', text, flags=re.M)
    if rows:
        text = re.sub(r"^rows = .*$", f"rows = {rows!r}".replace("'", '"'), text, flags=re.M)
    if corners:
        text = text.replace("rows = ", f"corners = {corners!r}\nrows = ".replace("'", '"'), 1)
    path = tmp_path / "study.toml"
    path.write_text(text)
    return study.read(path)


def picked(plan, sweep=None, monte_carlo=None):
    result = window.run(plan, sweep or Sweep())
    return margin.settle(result, monte_carlo or MonteCarlo())


def changed(edits):
    """A sweep change that sets figures by bench, corner (or None for both) and grid index (or None for all)."""
    def change(bench, corner, at, figures):
        for (name, where, index), value in edits.items():
            if name.startswith(bench + ".") and where in (None, corner) and index in (None, at):
                figures[name.partition(".")[2]] = value(at) if callable(value) else value
    return change


# the analytic pick

@pytest.mark.parametrize("rows", [ROWS, ROWS[::-1]])
@pytest.mark.parametrize("corners", [["near", "far"], ["far", "near"]])
def test_pick_is_the_analytic_point(tmp_path, rows, corners):
    chosen = picked(case(tmp_path, rows, corners))
    assert chosen.pick == BEST, f"pick {chosen.pick} is not the analytic best point {BEST}"
    assert chosen.point(chosen.pick) == {"nf_cs": 25, "nf_cg": 35}
    assert chosen.centre == CENTRE
    assert chosen.at(chosen.pick)[0] == pytest.approx(0.25)
    assert chosen.at(chosen.centre)[0] == pytest.approx(0.5 / 3)
    assert chosen.spreads == pytest.approx({"left": 1.0, "right": 3.0, "low": 3.0, "high": 1.0})
    assert chosen.settled and len(chosen.runs) == 2


def swap_band(text):
    assert "min = 0\nmax = 1\nunit" in text
    return text.replace("min = 0\nmax = 1\nunit", "max = 1\nmin = 0\nunit")


@pytest.mark.parametrize("limits_text", [None, swap_band], ids=["min_first", "max_first"])
@pytest.mark.parametrize("rows", [["left", "right", "band"], ["band", "right", "left"]])
def test_min_and_max_in_both_orders(tmp_path, limits_text, rows):
    # left has a min only, right a max only and band both
    chosen = picked(case(tmp_path, rows, limits_text=limits_text))
    assert chosen.allowed.all(), (f"the window holds {int(chosen.allowed.sum())} of 441 points, not the whole "
                                  "grid: a limit's sense is inverted")
    assert chosen.pick == (5, 10), f"pick {chosen.pick} is not the analytic best point (5, 10)"
    assert chosen.at(chosen.pick)[0] == pytest.approx(0.25)
    band = chosen.margins()["band"][0]
    assert band[0, 4] == pytest.approx(0.1) and band[0, 16] == pytest.approx(0.1)


@pytest.mark.parametrize("design", ["min = 0.2\nmax = 0.3", "max = 0.3\nmin = 0.2"])
def test_design_row_with_min_and_max_in_both_orders(tmp_path, design):
    # headroom = 0.125 + x holds for x from 0.075 to 0.175, which keeps the grid columns 2 and 3
    def edit(text):
        return text.replace("min = 0.2", design)

    plan = case(tmp_path, study_text=edit)
    chosen = picked(plan, Sweep(changed({("op.headroom_v", None, None): lambda at: 0.125 + at[0] / 20})))
    columns = np.zeros((21, 21), dtype=bool)
    columns[2:4] = True
    assert np.array_equal(chosen.allowed, columns), "the design row keeps other columns than 2 and 3"
    assert chosen.pick[0] == 3 and chosen.at(chosen.pick)[0] == pytest.approx(0.15)


def test_a_corner_moves_the_pick(tmp_path):
    # at far ac.w = x + 0.2, so right holds to x = 0.8 and the best x is 0.2
    for corners in (["near", "far"], ["far", "near"]):
        sweep = Sweep(changed({("ac.w", "far", None): lambda at: at[0] / 20 + 0.2}))
        chosen = picked(case(tmp_path, corners=corners), sweep)
        assert chosen.pick[0] == 4 and chosen.at(chosen.pick)[0] == pytest.approx(0.2)
        assert not chosen.allowed[17:].any() and chosen.allowed[:17].all()


# least and greatest, each in both orders

@pytest.mark.parametrize("order", [["a", "b"], ["b", "a"]])
def test_least_margin_over_rows_in_both_orders(order):
    # a has the larger distance but the smaller margin
    distances = {"a": np.full((1, 1, 1), 0.9), "b": np.full((1, 1, 1), 0.2)}
    spreads = {"a": 0.9, "b": 0.05}
    margins = margin.margins({name: distances[name] for name in order}, spreads)
    assert margin.score(margins)[0, 0] == pytest.approx(1.0), "the score is not the least margin over the rows"
    assert margin.setting(margins, (0, 0), ["only"]) == (pytest.approx(1.0), "a", "only")


@pytest.mark.parametrize("flip", [False, True])
def test_least_margin_over_corners_in_both_orders(flip):
    values = np.array([[[1.0]], [[0.5]]])
    corners = ["near", "far"]
    if flip:
        values, corners = values[::-1], corners[::-1]
    margins = margin.margins({"a": values}, {"a": 0.5})
    assert margin.score(margins)[0, 0] == pytest.approx(1.0), "the score is not the least margin over the corners"
    assert margin.setting(margins, (0, 0), corners) == (pytest.approx(1.0), "a", "far")


@pytest.mark.parametrize("scores", [[[1.0, 2.0]], [[2.0, 1.0]]])
def test_greatest_score_in_both_orders(scores):
    scores = np.array(scores)
    allowed = np.ones(scores.shape, dtype=bool)
    greatest = tuple(int(i) for i in np.argwhere(scores == 2.0)[0])
    assert margin.best(scores, allowed) == greatest, "the pick does not take the greatest score"
    allowed[greatest] = False
    assert margin.best(scores, allowed) != greatest


@pytest.mark.parametrize("flip", [False, True])
def test_centre_is_the_nearest_point_in_both_orders(flip):
    # window columns 0 to 4 of one row, centroid at 2; columns 1 and 4 are allowed, 1 is nearer
    inside = np.zeros((5, 1), dtype=bool)
    inside[:, 0] = True
    allowed = np.zeros((5, 1), dtype=bool)
    allowed[[1, 4], 0] = True
    x = np.arange(5.0)
    if flip:
        inside, allowed, x = inside[::-1], allowed[::-1], x[::-1]
    nearest = (3, 0) if flip else (1, 0)
    assert margin.centre(inside, allowed, x, np.zeros(1)) == nearest


def test_pickable_needs_window_design_and_no_failure():
    inside = np.array([[True, True, True, False]])
    design = [np.array([[[True, True, False, True]], [[True, True, True, True]]])]
    failed = np.zeros((2, 1, 4), dtype=bool)
    failed[1, 0, 1] = True
    assert margin.pickable(inside, design, failed).tolist() == [[True, False, False, False]]


# just past each limit

@pytest.mark.parametrize("value, holds", [(-0.001, False), (0.0, True), (0.001, True)])
def test_just_past_the_window_limit(tmp_path, value, holds):
    # left sits on its limit everywhere but at one point, where its margin is value
    sweep = Sweep(changed({("ac.u", None, None): lambda at: value if at == BEST else 0.0}))
    chosen = picked(case(tmp_path), sweep)
    assert bool(chosen.allowed[BEST]) == holds, f"a margin of {value:+g} is {'not ' * holds}pickable"
    assert chosen.allowed.sum() == 441 - (not holds)
    if value > 0:
        assert chosen.pick == BEST and chosen.runs[-1].score == pytest.approx(0.001)
    else:
        assert chosen.pick != BEST and chosen.runs[-1].score == 0


@pytest.mark.parametrize("value, holds", [(0.199, False), (0.201, True)])
@pytest.mark.parametrize("corner", ["near", "far"])
def test_just_past_the_headroom_limit(tmp_path, value, holds, corner):
    sweep = Sweep(changed({("op.headroom_v", corner, BEST): value}))
    chosen = picked(case(tmp_path), sweep)
    assert bool(chosen.allowed[BEST]) == holds
    assert (chosen.pick == BEST) == holds, f"headroom {value} V at {corner}: pick {chosen.pick}"


def moving(first, then):
    """Spreads of left and right that sum to 4, so the best x is left's spread over 4 and the score stays 0.25."""
    def spreads(point):
        left = first if point == {"nf_cs": 30, "nf_cg": 30} else then(point)
        return SPREADS | {"ac.u": left, "ac.w": 4.0 - left}
    return spreads


@pytest.mark.parametrize("second, ends", [(1.2, (6, 15)), (1.4, (7, 15))])
def test_just_past_one_grid_step(tmp_path, second, ends):
    # the second run moves the pick by one step, which settles, or by two, which runs a third time
    fake = MonteCarlo(moving(1.0, lambda point: second))
    chosen = picked(case(tmp_path), monte_carlo=fake)
    assert [run.pick for run in chosen.runs][:2] == [BEST, ends]
    assert chosen.settled and chosen.pick == ends
    assert len(fake.calls) == (2 if second == 1.2 else 3)


# the loop

def test_loop_settles_at_the_pick(tmp_path):
    fake = MonteCarlo()
    chosen = picked(case(tmp_path), monte_carlo=fake)
    assert fake.calls == [({"nf_cs": 30, "nf_cg": 30}, 40), ({"nf_cs": 25, "nf_cg": 35}, 40)]
    assert [(run.at, run.pick, run.move) for run in chosen.runs] == [(CENTRE, BEST, 5), (BEST, BEST, 0)]
    assert margin.ending(chosen).startswith("settled after 2 Monte Carlo runs")


def test_loop_settles_at_once_when_the_centre_is_best(tmp_path):
    fake = MonteCarlo(lambda point: SPREADS | {"ac.w": 1.0, "noise.v": 1.0})
    chosen = picked(case(tmp_path), monte_carlo=fake)
    assert chosen.pick == CENTRE and len(fake.calls) == 1
    assert margin.ending(chosen).startswith("settled after 1 Monte Carlo run,")


def test_loop_stops_after_three_runs_still_moving(tmp_path):
    # left's spread is 3 where the run is left of the middle and 1 elsewhere, so the pick flips each run
    fake = MonteCarlo(moving(1.0, lambda point: 3.0 if point["nf_cs"] < 30 else 1.0))
    chosen = picked(case(tmp_path), monte_carlo=fake)
    assert len(fake.calls) == 3
    assert [run.pick for run in chosen.runs] == [BEST, (15, 15), BEST]
    assert not chosen.settled and chosen.pick == BEST
    assert margin.ending(chosen) == ("stopped after 3 Monte Carlo runs while still moving, the last move 10 grid "
                                     "steps from W_CS 175 um, W_CG 175 um to W_CS 125 um, W_CG 175 um")


# empty windows and failed points

def test_empty_window_gives_no_pick(tmp_path):
    fake = MonteCarlo()
    chosen = picked(case(tmp_path), Sweep(changed({("ac.u", None, None): -0.5})), fake)
    assert chosen.pick is None and chosen.centre is None and not fake.calls
    text = margin.report(chosen)
    assert "window: empty, no point of 441 holds every row at every corner" in text
    assert "tightest row by corner: near left, far left" in text and "no pick" in text


def test_window_without_design_room_gives_no_pick(tmp_path):
    fake = MonteCarlo()
    chosen = picked(case(tmp_path), Sweep(changed({("op.headroom_v", "far", None): 0.1})), fake)
    assert chosen.window.points == 441 and chosen.pick is None and not fake.calls
    assert "no window point holds every design row at every corner" in margin.report(chosen)


@pytest.mark.parametrize("corner", ["near", "far"])
def test_failed_point_is_never_picked(tmp_path, corner):
    chosen = picked(case(tmp_path), Sweep(failing={("noise", corner, BEST)}))
    assert not chosen.allowed[BEST] and chosen.allowed.sum() == 440
    assert chosen.pick != BEST and chosen.runs[-1].score < 0.25
    assert f"noise at {corner}, nf_cs 25, nf_cg 35: no convergence" in margin.report(chosen)


def test_failed_centre_is_never_sampled(tmp_path):
    fake = MonteCarlo()
    chosen = picked(case(tmp_path), Sweep(failing={("ac", "near", CENTRE)}), fake)
    assert chosen.centre != CENTRE and margin.steps(chosen.centre, CENTRE) == 1
    assert fake.calls[0][0] != {"nf_cs": 30, "nf_cg": 30}


def test_failed_point_has_no_score():
    distances = {"a": np.array([[[1.0, np.nan]], [[1.0, 2.0]]])}
    score = margin.score(margin.margins(distances, {"a": 1.0}))
    assert score.tolist() == [[1.0, -np.inf]]


# the grid's edges and what the pick leaves out

def test_pick_inside_the_grid_is_said(tmp_path):
    text = margin.report(picked(case(tmp_path)))
    assert "The pick lies inside the grid, on no edge." in text
    # the window is the whole grid, so it touches every side
    assert ("edges: the window touches W_CS at its lower end (100 um), W_CS at its upper end (200 um), "
            "W_CG at its lower end (100 um) and W_CG at its upper end (200 um)") in text


@pytest.mark.parametrize("rows", [ROWS, ROWS[::-1]])
def test_pick_on_an_edge_is_named(tmp_path, rows):
    # right never binds and low and high have tiny spreads, so left's margin x takes the pick to x = 1
    sweep = Sweep(changed({("ac.w", None, None): -10.0}))
    fake = MonteCarlo(lambda point: SPREADS | {"noise.v": 0.001, "noise.z": 0.001})
    chosen = picked(case(tmp_path, rows), sweep, fake)
    assert chosen.pick == (20, 1) and chosen.at(chosen.pick)[0] == pytest.approx(1.0)
    text = margin.report(chosen)
    assert ("The pick lies on the grid's edge, W_CS at its upper end (200 um), so a better point can lie "
            "outside the grid.") in text
    figure = margin.plot(chosen, tmp_path / "pick.png")
    legend = [text.get_text() for text in figure.axes[0].get_legend().get_texts()]
    assert "pick, score +1.00, on the grid's edge" in legend
    assert "centre, score +0.50" in legend


def test_pick_at_a_corner_of_the_grid_names_both_sides(tmp_path):
    # with right and high out of the way the score is min(x, y) / 3, greatest at (1, 1)
    sweep = Sweep(changed({("ac.w", None, None): -10.0, ("noise.z", None, None): -10.0}))
    chosen = picked(case(tmp_path), sweep, MonteCarlo(lambda point: SPREADS | {"ac.u": 3.0}))
    assert chosen.pick == (20, 20)
    assert ("The pick lies on the grid's edge, W_CS at its upper end (200 um) and W_CG at its upper end "
            "(200 um), so a better point can lie outside the grid.") in margin.report(chosen)


def test_pick_report_names_rows_left_out(tmp_path):
    text = margin.report(picked(case(tmp_path)))
    assert ("binding rows left out, so the window can hold points where they fail: "
            "band (not among the study's rows)") in text


def test_pick_plot_marks_the_nominal_point(tmp_path):
    chosen = picked(case(tmp_path))
    figure = margin.plot(chosen, tmp_path / "pick.png")
    legend = [text.get_text() for text in figure.axes[0].get_legend().get_texts()]
    nominal = chosen.study.nominal
    # lna.param's own widths lie past this small grid
    assert f"lna.param: W_CS {5 * nominal['nf_cs']:g} um, W_CG {5 * nominal['nf_cg']:g} um, off the grid" in legend
    assert "ticks on the failing side" in legend


def test_spreads_of_a_level_in_dbm_print_in_db(tmp_path):
    def edit(text):
        return text.replace('name = "left"\nfigure = "ac.u"\nmin = 0\nunit = "fingers"',
                            'name = "left"\nfigure = "ac.u"\nmin = 0\nunit = "dBm"')

    text = margin.report(picked(case(tmp_path, limits_text=edit)))
    assert re.search(r"^left\s+ac\.u\s+1 dB$", text, re.M)


# spreads

@pytest.mark.parametrize("edit, words", [
    (lambda values: values.update({"ac.w": np.full(40, 0.7)}),
     r"right \(ac.w\): every sample reads 0.7, a spread of zero"),
    (lambda values: values["ac.w"].__setitem__(2, np.nan), r"right \(ac.w\): sample 3 is not a number"),
    (lambda values: values["noise.z"].__setitem__(39, np.inf), r"high \(noise.z\): sample 40 is not a number"),
    (lambda values: values["noise.z"].__setitem__([4, 9], np.nan), r"high \(noise.z\): samples 5, 10 are not numbers"),
    (lambda values: values.pop("noise.v"), "low: the Monte Carlo gave no noise.v"),
    (lambda values: values.update({"ac.u": values["ac.u"][:39]}), "39 values for 40 samples"),
])
def test_bad_spread_fails(tmp_path, edit, words):
    with pytest.raises(margin.MarginError, match=words):
        picked(case(tmp_path), monte_carlo=MonteCarlo(edit=edit))


@pytest.mark.parametrize("value", [0.0, -1.0, np.nan, np.inf])
def test_spread_that_gives_no_margin_fails(value):
    with pytest.raises(margin.MarginError, match="gives no margin"):
        margin.margins({"a": np.ones((1, 1, 1))}, {"a": value})


def test_small_spread_is_a_spread():
    rows = study.read(CASES / "margin_study.toml").rows
    samples = {row.figure: np.array([1.0, 1.0 + 1e-12]) for row in rows}
    found = margin.spreads(samples, rows)
    assert all(0 < value < 1e-11 for value in found.values())


def test_single_sample_fails():
    rows = study.read(CASES / "margin_study.toml").rows
    with pytest.raises(margin.MarginError, match="1 samples give no spread"):
        margin.spreads({row.figure: np.array([1.0]) for row in rows}, rows)


# the command

@pytest.fixture
def command(tmp_path, monkeypatch, capsys):
    sweep, fake = Sweep(), MonteCarlo()
    monkeypatch.setattr(spice, "sweep", sweep, raising=False)
    monkeypatch.setattr(montecarlo, "samples", fake)

    def run(study_path=None):
        out = tmp_path / "out"
        code = cli.main(["pick", str(study_path or CASES / "margin_study.toml"), "-j", "2", "--out", str(out)])
        captured = capsys.readouterr()
        return code, captured.out, captured.err, out

    run.sweep, run.fake = sweep, fake
    return run


def test_command_writes_the_pick(command):
    code, out, err, folder = command()
    assert code == 0, err
    assert (folder / "pick.txt").read_text() in out
    assert (folder / "pick.png").read_bytes()[:4] == b"\x89PNG"
    assert tomllib.loads((folder / "pick.toml").read_text()) == {"nf_cs": 25, "nf_cg": 35}
    plan = study.read(CASES / "margin_study.toml")
    assert montecarlo.read_pick(plan, folder / "pick.toml")["nf_cs"] == 25
    assert "Monte Carlo run 1: 40 samples at W_CS 150 um, W_CG 150 um" in err
    assert re.search(r"^pick\s+W_CS 125 um, W_CG 175 um \(nf_cs 25, nf_cg 35\), score \+0\.250 ", out, re.M)
    assert re.search(r"^centre\s+W_CS 150 um, W_CG 150 um \(nf_cs 30, nf_cg 30\), score \+0\.167 ", out, re.M)
    assert re.search(r"^right\s+ac\.w\s+3 fingers$", out, re.M)
    assert "settled after 2 Monte Carlo runs" in out


def test_empty_window_exits_after_its_report(command):
    command.sweep.change = changed({("ac.u", None, None): -0.5})
    folder = command()[3]
    (folder / "pick.toml").write_text("nf_cs = 1\n")
    code, out, err, folder = command()
    assert code == 1 and "no pick" in err
    assert "window: empty" in (folder / "pick.txt").read_text()
    assert not (folder / "pick.toml").exists()


def test_failed_window_run_exits_with_its_pick(command):
    command.sweep.failing = {("ac", "far", (0, 0))}
    code, out, err, folder = command()
    assert code == 1 and "1 window run failed" in err
    assert (folder / "pick.toml").is_file()


def test_monte_carlo_failure_fails(command):
    command.fake.error = "seed 3, ac at tt: no convergence"
    code, out, err, folder = command()
    assert code == 1 and "lauwin: seed 3, ac at tt: no convergence" in err
    assert not (folder / "pick.toml").exists()


@pytest.mark.parametrize("study_text, limits_text", [
    (lambda text: text.replace('"margin_limits.toml"', '"none.toml"'), None),
    (lambda text: text.replace("[x]", "[x"), None),
    (lambda text: text.replace("steps = 21", "steps = twenty-one", 1), None),
    (None, lambda text: text.replace("min = 0\n", 'min = "zero"\n', 1)),
    (None, lambda text: text.replace("[[spec]]", "[[spec]", 1)),
    (None, lambda text: ""),
], ids=["missing limits", "study not TOML", "garbled axis", "garbled limit", "limits not TOML", "empty limits"])
def test_missing_or_garbled_field_file_fails(tmp_path, command, study_text, limits_text):
    text = (CASES / "margin_study.toml").read_text()
    if study_text:
        text = study_text(text)
    text = re.sub(r'^(schematic|netlist) = "', rf'\1 = "{CASES}/', text, flags=re.M)
    if limits_text:
        (tmp_path / "margin_limits.toml").write_text(limits_text((CASES / "margin_limits.toml").read_text()))
    else:
        text = text.replace('"margin_limits.toml"', f'"{CASES}/margin_limits.toml"')
    path = tmp_path / "study.toml"
    path.write_text(text)
    code, out, err, folder = command(path)
    assert code == 1 and err.startswith("lauwin: "), err
    assert not folder.exists() and not command.sweep.calls and not command.fake.calls


def test_missing_study_fails(tmp_path, command):
    code, out, err, folder = command(tmp_path / "none.toml")
    assert code == 1 and "No such file" in err and not folder.exists()
