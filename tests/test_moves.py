import csv
import json
import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from lauwin import cli, moves, spice, study
from lauwin.resistor import res_high_po_length, res_high_po_ohms
from lauwin.spice import Outcome

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
STUDY = CASES / "moves_study.toml"
SPREADS = CASES / "moves_spreads.csv"
NOMINAL = study.read(STUDY).nominal
CENTRE = (10, 10)

# the start's CS bias current and cb_n, which moves_study.toml takes from lna.param
START_CURRENT = f"{NOMINAL['i_cs_bias'] * 1e6:.6g}u"
CB_N = int(NOMINAL["cb_n"])


def length(ohms):
    return res_high_po_length(NOMINAL["rcg_w"], ohms)


def given(point, name):
    return point.get(name, NOMINAL[name])


def peak_by_cc_n(point):
    """2 fingers at cc_n 4, one more a unit, and a little more with R_CG above 400 ohm."""
    return 2.0 + (given(point, "cc_n") - 4) + (given(point, "rcg_l") - length(400))


class Fake:
    """Stands in for spice.sweep with ac.a a pyramid of height peak(point) at nf_cs 30, nf_cg 14, half a
    finger lower at far, ac.b = 40 and noise.r the distance from that point plus offset(point).

    Results are kept by folder and point as spice.sweep keeps them, so a rerun runs nothing again.
    """

    def __init__(self, peak=peak_by_cc_n, offset=None, failing=None, interrupt=None):
        self.peak = peak
        self.offset = offset or (lambda point: 0.0)
        self.failing = failing or (lambda bench, corner, u, v, point: False)
        self.interrupt = interrupt
        self.calls = []
        self.stored = {}
        self.computed = 0

    def figures(self, bench, corner, point):
        u, v = point["nf_cs"], point["nf_cg"]
        if self.failing(bench, corner, u, v, point):
            return None
        if bench == "ac":
            drop = 0.5 if corner == "far" else 0.0
            return {"a": self.peak(point) - drop - abs(u - 30) - abs(v - 14), "b": 40.0}
        return {"r": math.hypot(u - 30, v - 14) + self.offset(point)}

    def __call__(self, netlist, bench, corner, points, folder, jobs=None, seed=1, progress=None, **options):
        bench = Path(bench).stem
        self.calls.append((Path(folder), bench, corner.name, [dict(point) for point in points]))
        if len(self.calls) == self.interrupt:
            raise KeyboardInterrupt
        keys = [(str(folder), json.dumps(sorted(point.items()))) for point in points]
        if progress and hasattr(progress, "resume"):
            progress.resume(sum(key in self.stored for key in keys))
        outcomes = []
        for key, point in zip(keys, points):
            if key not in self.stored:
                self.computed += 1
                self.stored[key] = self.figures(bench, corner.name, point)
            figures = self.stored[key]
            error = None if figures else "no convergence"
            outcomes.append(Outcome(dict(point), corner.name, bench, figures, error, Path(folder) / "worker1.log"))
        if progress:
            progress(len(points), len(points))
        return outcomes

    def points(self, folder_name, bench="ac", corner="near"):
        """The points that one step's window ran: every window runs each bench and corner once, in step order."""
        step = int(folder_name.split("-", 1)[0])
        runs = [points for folder, name, where, points in self.calls if (name, where) == (bench, corner)]
        return runs[step]


def study_file(tmp_path, corners=None, rows=None):
    text = STUDY.read_text()
    text = re.sub(r'^(limits|schematic|netlist) = "(?!/)', rf'\1 = "{CASES}/', text, flags=re.M)
    if rows:
        text = text.replace('rows = ["line_a", "band"]', f"rows = {json.dumps(rows)}")
    if corners:
        text = text.replace("rows = ", f"corners = {json.dumps(corners)}\nrows = ", 1)
    path = tmp_path / "study.toml"
    path.write_text(text)
    return path


def moves_file(tmp_path, tables, study_path=STUDY, spreads=SPREADS, extra=""):
    """A moves file with one [[move]] table for each TOML snippet in tables."""
    lines = ["# moves of one test", f'study = "{study_path}"', f'spreads = "{spreads}"', extra]
    for table in tables:
        lines += ["", "[[move]]", table]
    path = tmp_path / "moves.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def moved(tmp_path, tables, fake=None, corners=None, rows=None):
    path = moves_file(tmp_path, tables, study_file(tmp_path, corners, rows) if corners or rows else STUDY)
    return moves.run(moves.read(path), fake or Fake(), folder=tmp_path / "out")


def summary(result):
    return [(step.name, step.kept, step.score.value, step.score.row, step.score.corner) for step in result.steps]


# the keep rule

@pytest.mark.parametrize("corners", [None, ["far", "near"]])
@pytest.mark.parametrize("order", [["cc_n = 5", "cc_n = 3"], ["cc_n = 3", "cc_n = 5"]], ids=["grow_first", "shrink_first"])
def test_a_move_is_kept_only_when_it_grows_the_score(tmp_path, order, corners):
    # peak 2 at cc_n 4 scores 1.5 at far; cc_n 5 scores 2.5 and cc_n 3 scores 0.5
    result = moved(tmp_path, order, corners=corners)
    scores = {"start": 1.5, "cc_n=5": 2.5, "cc_n=3": 0.5}
    expected = [("start", False, 1.5, "line_a", "far")]
    expected += [(name, name == "cc_n=5", scores[name], "line_a", "far")
                 for name in (table.replace(" ", "") for table in order)]
    assert summary(result) == expected, "the keep rule does not keep exactly the move that grows the score"
    assert all(step.score.at == CENTRE and step.score.pickable for step in result.steps)
    assert result.final.scenario["cc_n"] == 5 and result.best.name == "cc_n=5"


@pytest.mark.parametrize("rows", [["line_a", "band"], ["band", "line_a"]])
def test_the_least_row_sets_the_score_in_both_orders(tmp_path, rows):
    # at peak 7 line_a keeps 6.5 std devs at far and band 10 fingers over a spread of 2, so band sets it
    result = moved(tmp_path, ["cc_n = 9", "cc_n = 5"], rows=rows)
    assert summary(result) == [("start", False, 1.5, "line_a", "far"), ("cc_n=9", True, 5.0, "band", "near"),
                               ("cc_n=5", False, 2.5, "line_a", "far")]


def test_an_equal_score_is_not_kept(tmp_path):
    # the fields do not depend on cb_n
    result = moved(tmp_path, ["cb_n = 5"])
    assert result.steps[1].score.value == result.steps[0].score.value
    assert not result.steps[1].kept and "cb_n" not in result.final.scenario


@pytest.mark.parametrize("towards, kept", [(math.inf, True), (-math.inf, False)], ids=["above", "below"])
def test_a_move_just_past_the_score(tmp_path, towards, kept):
    def peak(point):
        return float(np.nextafter(2.0, towards)) if given(point, "cin_n") == 26 else 2.0

    result = moved(tmp_path, ["cin_n = 26"], Fake(peak))
    start, move = result.steps
    assert (move.score.value > start.score.value) == kept and move.score.value != start.score.value
    assert move.kept == kept, "the keep rule misjudges a score one step past the current one"


def test_the_next_move_starts_from_the_kept_scenario(tmp_path):
    fake = Fake()
    result = moved(tmp_path, ["cc_n = 5", "cb_n = 3", "R_CG = 450", "cc_n = 6"], fake)
    assert [step.kept for step in result.steps[1:]] == [True, False, True, True]
    start = fake.points("00-start")[0]
    assert (start["cc_n"], start["rcg_l"]) == (4, length(400)) and "cb_n" not in start
    assert fake.points("02-cb_n=3")[0]["cc_n"] == 5 and fake.points("02-cb_n=3")[0]["cb_n"] == 3
    third = fake.points("03-R_CG=450")[0]
    assert (third["cc_n"], third["rcg_l"]) == (5, length(450)) and "cb_n" not in third
    fourth = fake.points("04-cc_n=6")[0]
    assert (fourth["cc_n"], fourth["rcg_l"]) == (6, length(450)) and "cb_n" not in fourth
    assert [step.old for step in result.steps] == [None, 4, NOMINAL["cb_n"], 400, 5]
    assert result.final.scenario == {"cc_n": 6, "rcg_l": length(450)} and result.final.ohms == {"R_CG": 450}


# windows without a pickable point

def test_moves_out_of_an_empty_window_rank(tmp_path):
    # peak 0.25 leaves the far corner below zero everywhere, 0.4 less so, and 2 opens a window
    heights = {4: 0.25, 5: 0.4, 6: 2.0}
    result = moved(tmp_path, ["cc_n = 5", "cc_n = 6"], Fake(lambda point: heights[given(point, "cc_n")]))
    assert [step.window.points for step in result.steps] == [0, 0, 5]
    assert [step.score.pickable for step in result.steps] == [False, False, True]
    assert [step.score.value for step in result.steps] == pytest.approx([-0.25, -0.1, 1.5])
    assert [step.kept for step in result.steps[1:]] == [True, True]
    assert [moves.over_text(step) for step in result.steps] == ["grid, empty window", "grid, empty window", "window"]


@pytest.mark.parametrize("start_pickable", [True, False])
def test_a_grid_score_ranks_below_any_window_score(tmp_path, start_pickable):
    # at the unpickable cc_n the halo design row fails everywhere while the window stays, at a higher peak
    blocked = 5 if start_pickable else 4

    def peak(point):
        return 4.0 if given(point, "cc_n") == blocked else 2.0

    def offset(point):
        return 7.0 if given(point, "cc_n") == blocked else 0.0

    result = moved(tmp_path, ["cc_n = 5"], Fake(peak, offset))
    start, move = result.steps
    unpickable = move if start_pickable else start
    assert unpickable.window.points == 25 and not unpickable.score.pickable
    assert unpickable.score.value == 3.5 and moves.over_text(unpickable) == "grid, no pickable point"
    assert move.kept == (not start_pickable)


# failed runs

def test_a_failed_point_never_sets_the_score(tmp_path):
    # cc_n 5 fails at its own best point, so its best is a neighbour at 1.5, equal to the start's
    def failing(bench, corner, u, v, point):
        return (bench, corner, u, v, given(point, "cc_n")) == ("ac", "near", 30, 14, 5)

    result = moved(tmp_path, ["cc_n = 5"], Fake(failing=failing))
    move = result.steps[1]
    assert len(move.window.failures) == 1 and move.score.at != CENTRE
    assert move.score.value == 1.5 and not move.kept


@pytest.mark.parametrize("cc_n, words", [(4, "00-start: every point failed"), (5, "01-cc_n=5: every point failed")])
def test_every_point_failed_fails(tmp_path, cc_n, words):
    def failing(bench, corner, u, v, point):
        return bench == "ac" and corner == "far" and given(point, "cc_n") == cc_n

    with pytest.raises(moves.MovesError, match=words):
        moved(tmp_path, ["cc_n = 5", "cc_n = 6"], Fake(failing=failing))
    assert not (tmp_path / "out/moves.txt").exists()


# resistors and old values

def test_resistor_old_values(tmp_path):
    result = moved(tmp_path, ["R_CS = 300", "R_CG = 350"])
    r_cs, r_cg = result.steps[1:]
    # R_CS is not in the scenario, so its old value comes from lna.param's drawn body
    assert r_cs.old == pytest.approx(res_high_po_ohms(NOMINAL["rcs_w"], NOMINAL["rcs_l"]))
    assert r_cs.old != 300 and moves.value_text("R_CS", r_cs.old) == f"{r_cs.old:.4g} ohm"
    assert moves.value_text("R_CS", 350.26) == "350.3 ohm"
    assert r_cg.old == 400 and moves.value_text("R_CG", r_cg.old) == "400 ohm"
    assert moves.value_text("i_cs_bias", 240e-6) == "240 uA" and moves.value_text("rcg_w", 5.73) == "5.73 um"


# a count is shown and written whole, the cascodes' and bypass units' too, and a size in um
@pytest.mark.parametrize("name", ["nf_cs", "cb_n", "nf_kg", "nf_kc", "nf_kbs", "ckg_n", "ckc_n"])
def test_a_count_is_written_whole(name):
    assert moves.unit(name) == "" and moves.value_text(name, 22.0) == "22" and moves.toml_value(name, 22.0) == "22"
    assert moves.unit("rkg1_l") == "um" and moves.value_text("rkg1_l", 5.06) == "5.06 um"
    assert moves.toml_value("rkg1_l", 22.0) == "22.0"


def test_a_cascode_move_reads_as_a_whole_count(tmp_path):
    plan = moves.read(moves_file(tmp_path, [f"nf_kc = {int(NOMINAL['nf_kc']) + 2}"]))
    assert moves.applied(plan.study, plan.moves[0])[1] == {"nf_kc": int(NOMINAL["nf_kc"]) + 2}
    with pytest.raises(moves.MovesError, match="move 1: nf_kg = 22.5 is not a whole number"):
        moves.read(moves_file(tmp_path, ["nf_kg = 22.5"]))


def test_a_length_takes_over_from_a_resistor_in_ohms_and_back(tmp_path):
    plan = moves.read(moves_file(tmp_path, ["rcg_l = 6", "R_CG = 450"]))
    by_length, values = moves.applied(plan.study, plan.moves[0])
    assert values == {"rcg_l": 6.0} and by_length.ohms == {} and by_length.scenario["rcg_l"] == 6.0
    assert moves.value_of(by_length, "R_CG") == pytest.approx(res_high_po_ohms(NOMINAL["rcg_w"], 6.0))
    by_ohms, values = moves.applied(by_length, plan.moves[1])
    assert values == {"rcg_l": length(450)} and by_ohms.ohms == {"R_CG": 450}


# refusals

@pytest.mark.parametrize("tables, extra, words", [
    (["cc_n = 5"], "colour = 1", "unknown key colour"),
    ([""], "", "move 1 has no key, and a move sets exactly one scenario variable"),
    (["cc_n = 5\ncb_n = 3"], "", r"move 1 has 2 keys \(cc_n, cb_n\)"),
    (["cc_n = 5", "nf_cs = 30"], "", "move 2: nf_cs is swept on an axis"),
    (["nf_cg = 10"], "", "move 1: nf_cg is swept on an axis"),
    (["bogus = 1"], "", "move 1: bogus is not a parameter of lna.param"),
    (['cc_n = "x"'], "", "move 1: cc_n: 'x' is not a number"),
    (["cc_n = 4.5"], "", "move 1: cc_n = 4.5 is not a whole number"),
    (["cc_n = true"], "", "move 1: cc_n: True is not a number"),
    (['cc_n = "5k"'], "", "'5k' has a scale suffix"),
    (["i_cs_bias = -1"], "", "i_cs_bias = -1 must be above zero"),
    (['i_cs_bias = "270"'], "", r"move 1: i_cs_bias = 270 is read in amperes \(270 A\), and a bias current above "
                                "10 mA must carry a scale suffix, such as 270u for 270 uA"),
    (["i_cs_bias = 270"], "", "move 1: i_cs_bias = 270 is read in amperes"),
    (["i_cg_bias = 0.01001"], "", r"move 1: i_cg_bias = 0.01001 is read in amperes \(0.01001 A\), .* such as "
                                  "10.01m for 10.01 mA"),
    (["R_CG = 10"], "", "R_CG = 10 ohm: .*under the 0.51 um minimum"),
    (["R_CG = -5"], "", "R_CG = -5 ohm must be above zero"),
    (["R_CG = [450]"], "", r"R_CG: \[450\] is not a number"),
    ([], "", "no \\[\\[move\\]\\] tables"),
    ([], "move = 3", "move must be \\[\\[move\\]\\] tables"),
], ids=["unknown key", "no key", "two keys", "axis x", "axis y", "unknown variable", "garbled value",
        "fraction of a count", "boolean", "suffix on a count", "negative current", "current in amperes",
        "current as a number", "current just over 10 mA", "resistor too short",
        "negative resistor", "list", "no moves", "move not a table"])
def test_bad_moves_file_is_refused(tmp_path, tables, extra, words):
    path = moves_file(tmp_path, tables, extra=extra)
    with pytest.raises(moves.MovesError, match=words) as caught:
        moves.read(path)
    assert str(caught.value).startswith(str(path))


@pytest.mark.parametrize("table, current", [
    ("i_cg_bias = 0.00999", 0.00999), ('i_cg_bias = "9.99m"', 9.99e-3), ('i_cg_bias = "10.01m"', 10.01e-3),
    ('i_cs_bias = "270u"', 270e-6),
])
def test_a_move_s_current_under_10_ma_or_with_a_suffix_reads(tmp_path, table, current):
    plan = moves.read(moves_file(tmp_path, [table]))
    assert plan.moves[0].value == pytest.approx(current)
    assert moves.applied(plan.study, plan.moves[0])[1] == {plan.moves[0].name: pytest.approx(current)}


@pytest.mark.parametrize("tables, words", [
    (["cc_n = 4"], "move 1: cc_n = 4 is the value that the start already has"),
    ([f"cb_n = {CB_N}"], f"move 1: cb_n = {CB_N} is the value that the start already has"),
    ([f'i_cs_bias = "{START_CURRENT}"'], f"move 1: i_cs_bias = {START_CURRENT} is the value that the start already has"),
    (["R_CG = 400"], "move 1: R_CG = 400 is the value that the start already has"),
    (["cb_n = 3", "cc_n = 4.0"], "move 2: cc_n = 4 is the value that the start already has"),
    (["cc_n = 5", "cc_n = 5"], "move 2: cc_n = 5 repeats move 1"),
    (["R_CG = 450", 'R_CG = "0.45k"'], "move 2: R_CG = 0.45k repeats move 1"),
], ids=["count", "count from lna.param", "current", "resistor", "after another variable", "repeat",
        "repeat written otherwise"])
def test_a_move_that_changes_nothing_is_refused(tmp_path, tables, words):
    path = moves_file(tmp_path, tables)
    with pytest.raises(moves.MovesError) as caught:
        moves.read(path)
    assert str(caught.value).startswith(f"{path}: {words}")


@pytest.mark.parametrize("tables", [
    ["cc_n = 5"], [f"cb_n = {CB_N + 1}"], [f'i_cs_bias = "{NOMINAL["i_cs_bias"] * 1e6 + 1:.6g}u"'], ["R_CG = 401"],
    ["cc_n = 5", "cc_n = 4"],
    ["cc_n = 5", "cb_n = 3", "cc_n = 5"], ["R_CG = 450", "rcg_l = 5"],
], ids=["count", "count from lna.param", "current", "resistor", "back to the start", "again after another move",
        "length after its resistor"])
def test_a_move_that_may_change_something_reads(tmp_path, tables):
    assert len(moves.read(moves_file(tmp_path, tables)).moves) == len(tables)


def test_a_move_to_the_value_kept_so_far_is_refused_when_it_comes(tmp_path):
    fake = Fake()
    with pytest.raises(moves.MovesError) as caught:
        moved(tmp_path, ["cc_n = 5", "cb_n = 3", "cc_n = 5"], fake)
    assert str(caught.value).endswith("move 3: cc_n = 5 is the value that the scenario kept so far already has "
                                      "(step 01, cc_n=5), so the step would change nothing; drop the move")
    # three windows of two benches at two corners, and none for the refused move
    assert len(fake.calls) == 3 * 2 * 2

    # where cc_n 5 was not kept, the same moves run to the end
    result = moved(tmp_path, ["cc_n = 5", "cb_n = 3", "cc_n = 5"],
                   Fake(lambda point: 2.0 - (given(point, "cc_n") - 4)))
    assert [step.kept for step in result.steps[1:]] == [False, False, False]


def spreads_with(tmp_path, edit):
    path = tmp_path / "spreads.csv"
    path.write_text(edit(SPREADS.read_text()))
    return path


@pytest.mark.parametrize("edit, words", [
    (None, "No such file"),
    (lambda text: "", "empty, no header line"),
    (lambda text: text.replace("seed,", "run,"), "line 1 must be seed and the figures"),
    (lambda text: text.replace("3,10,10,2", "3,10,x,2"), "line 4: ac.b = 'x' is not a number"),
    (lambda text: text.replace("4,11,12,3", "4,11"), "line 5 has 2 fields, the header 4"),
    (lambda text: text.replace("ac.b", "ac.c"), "band: the Monte Carlo gave no ac.b"),
    (lambda text: re.sub(r"(?m)^(\d),(\d+),", r"\1,7,", text), "line_a .*a spread of zero"),
], ids=["missing", "empty", "no seed column", "garbled value", "short line", "lacks a row", "zero spread"])
def test_bad_spreads_file_is_refused(tmp_path, edit, words):
    spreads = tmp_path / "none.csv" if edit is None else spreads_with(tmp_path, edit)
    path = moves_file(tmp_path, ["cc_n = 5"], spreads=spreads)
    with pytest.raises(moves.MovesError, match=words) as caught:
        moves.read(path)
    assert str(caught.value).startswith(f"{path}: spreads {spreads}")


@pytest.mark.parametrize("text, words", [
    ('spreads = "s.csv"\n[[move]]\ncc_n = 5\n', "missing key study"),
    ('study = "none.toml"\nspreads = "s.csv"\n[[move]]\ncc_n = 5\n', "no study .*none.toml"),
    ('study = 3\nspreads = "s.csv"\n[[move]]\ncc_n = 5\n', "study = 3 is not a file name"),
    (f'study = "{STUDY}"\n[[move]]\ncc_n = 5\n', "missing key spreads"),
    ("study = ", "not TOML"),
], ids=["no study key", "missing study", "study not a name", "no spreads key", "garbled"])
def test_bad_study_entry_is_refused(tmp_path, text, words):
    path = tmp_path / "moves.toml"
    path.write_text(text)
    with pytest.raises(moves.MovesError, match=words):
        moves.read(path)


def test_missing_moves_file_is_refused(tmp_path):
    with pytest.raises(moves.MovesError, match="No such file"):
        moves.read(tmp_path / "none.toml")


def test_paths_are_relative_to_the_moves_file():
    plan = moves.read(CASES / "moves_case.toml")
    assert plan.study.path == STUDY and plan.spreads == {"line_a": 1.0, "band": 2.0}
    assert [move.label for move in plan.moves] == ["cc_n=5", "R_CG=450"]


# the command

@pytest.fixture
def command(tmp_path, monkeypatch, capsys):
    fake = Fake()
    monkeypatch.setattr(spice, "sweep", fake, raising=False)

    def run(path, *args):
        out = tmp_path / "out"
        code = cli.main(["moves", str(path), "--out", str(out), *args])
        captured = capsys.readouterr()
        return code, captured.out, captured.err, out

    run.fake = fake
    return run


def test_command_writes_the_table_and_the_final_scenario(tmp_path, command):
    assert START_CURRENT != "240u"
    path = moves_file(tmp_path, ["cc_n = 3", "R_CG = 450", "i_cs_bias = \"240u\""])
    code, out, err, folder = command(path, "-j", "2")
    assert code == 0, err
    text = (folder / "moves.txt").read_text()
    assert text in out
    lines = text.splitlines()
    assert lines[0] == f"lauwin moves {path}, spreads from {SPREADS}, 5 samples, standard deviation with n - 1"
    head = next(number for number, line in enumerate(lines) if line.startswith("step"))
    assert re.fullmatch(r"step\s+variable\s+old\s+new\s+points\s+line_a\s+band\s+score \(std devs\)\s+over\s+kept\s+"
                        r"grid edges\s+failed runs", lines[head])
    start, cc_n, r_cg, current = lines[head + 1:head + 5]
    assert re.fullmatch(r"00\s+start\s+-\s+-\s+5\s+\+1\.5 fingers\s+\+10 fingers\s+\+1\.500 \(line_a at far\)\s+"
                        r"window\s+start\s+-\s+0", start)
    assert re.fullmatch(r"01\s+cc_n\s+4\s+3\s+1\s+\+0\.5 fingers\s+\+10 fingers\s+\+0\.500 \(line_a at far\)\s+"
                        r"window\s+not kept\s+-\s+0", cc_n)
    assert re.fullmatch(r"02\s+R_CG\s+400 ohm\s+450 ohm\s+13\s+\+2\.385 fingers\s+\+10 fingers\s+"
                        r"\+2\.385 \(line_a at far\)\s+window\s+kept\s+-\s+0", r_cg)
    start_current = re.escape(moves.value_text("i_cs_bias", NOMINAL["i_cs_bias"]))
    assert re.fullmatch(rf"03\s+i_cs_bias\s+{start_current}\s+240 uA\s+13\s+.*\s+not kept\s+-\s+0", current)
    assert "kept: 02 R_CG=450" in text and "final score +2.385 (line_a at far) over the window" in text

    # the CSV
    with (folder / "moves.csv").open() as stream:
        table = list(csv.DictReader(stream))
    assert [line["variable"] for line in table] == ["start", "cc_n", "R_CG", "i_cs_bias"]
    assert table[2]["old"] == "400" and table[2]["new"] == "450" and table[2]["unit"] == "ohm"
    assert table[3]["unit"] == "A" and float(table[3]["new"]) == pytest.approx(240e-6)
    assert float(table[2]["score_std_devs"]) == pytest.approx(2.385) and table[2]["kept"] == "kept"
    assert (table[2]["score_nf_cs"], table[2]["score_nf_cg"]) == ("30", "14")
    assert float(table[0]["margin_line_a (fingers)"]) == 1.5 and table[1]["folder"] == "01-cc_n=3"

    # the final scenario, which a study takes whole
    final = (folder / "final.toml").read_text()
    assert final.splitlines()[0].startswith(f"# made by lauwin moves {path}, score +2.385")
    assert tomllib.loads(final) == {"scenario": {"cc_n": 4, "R_CG": 450}}
    copy = study_file(tmp_path).read_text()
    copy = copy[:copy.index("[scenario]")] + final + copy[copy.index("[[design]]") - 1:]
    (tmp_path / "final_study.toml").write_text(copy)
    again = study.read(tmp_path / "final_study.toml")
    assert again.scenario == {"cc_n": 4, "rcg_l": length(450)} and again.ohms == {"R_CG": 450}

    # each window's own report
    for name in ("00-start", "01-cc_n=3", "02-R_CG=450", "03-i_cs_bias=240u"):
        assert (folder / name / "report.txt").is_file() and (folder / name / "window_all.png").is_file()
    assert "spreads:" in (folder / "02-R_CG=450/report.txt").read_text()


def test_final_scenario_keeps_a_current_and_a_length(tmp_path, command):
    # 25 uA over the start's current, which the peak rewards from 15 uA over
    raised = f"{NOMINAL['i_cs_bias'] * 1e6 + 25:.6g}u"

    def peak(point):
        return 2.0 + (given(point, "i_cs_bias") > NOMINAL["i_cs_bias"] + 15e-6) + (given(point, "rcg_l") > 6)

    command.fake.peak = peak
    code, out, err, folder = command(moves_file(tmp_path, [f'i_cs_bias = "{raised}"', "rcg_l = 7"]))
    assert code == 0, err
    text = (folder / "final.toml").read_text()
    assert tomllib.loads(text)["scenario"] == {"cc_n": 4, "rcg_l": 7.0, "i_cs_bias": raised}
    copy = study_file(tmp_path).read_text()
    (tmp_path / "final_study.toml").write_text(copy[:copy.index("[scenario]")] + text)
    again = study.read(tmp_path / "final_study.toml")
    assert again.scenario == {"cc_n": 4, "rcg_l": 7.0, "i_cs_bias": study.number(raised, "", scaled=True)}


@pytest.mark.parametrize("tables, words", [
    (["nf_cs = 30"], "nf_cs is swept on an axis"),
    (["R_CG = 10"], "under the 0.51 um minimum"),
    (["cc_n = 5", ""], "move 2 has no key"),
])
def test_refused_command_writes_nothing(tmp_path, command, tables, words):
    code, out, err, folder = command(moves_file(tmp_path, tables))
    assert code == 1 and err.startswith("lauwin: ") and words in err
    assert not folder.exists() and not command.fake.calls


def test_command_refuses_bad_spreads_and_missing_study(tmp_path, command):
    for path in (moves_file(tmp_path, ["cc_n = 5"], spreads=tmp_path / "none.csv"),
                 moves_file(tmp_path, ["cc_n = 5"], study_path=tmp_path / "none.toml")):
        code, out, err, folder = command(path)
        assert code == 1 and err.startswith(f"lauwin: {path}: ")
        assert not folder.exists() and not command.fake.calls


def test_command_refuses_another_studys_folder(tmp_path, command):
    out = tmp_path / "out"
    assert cli.main(["window", str(CASES / "study_field.toml"), "--out", str(out)]) == 0
    calls = len(command.fake.calls)
    code, text, err, folder = command(moves_file(tmp_path, ["cc_n = 5"]))
    assert code == 1 and "holds the results of another study" in err
    assert len(command.fake.calls) == calls


def test_command_with_every_point_failed_fails(tmp_path, command):
    command.fake.failing = lambda bench, corner, u, v, point: bench == "noise" and given(point, "cc_n") == 5
    code, out, err, folder = command(moves_file(tmp_path, ["cc_n = 5"]))
    assert code == 1 and "01-cc_n=5: every point failed, so the window has no score" in err
    assert (folder / "01-cc_n=5/report.txt").is_file() and not (folder / "moves.txt").exists()


def test_command_with_failed_runs_fails_after_writing(tmp_path, command):
    command.fake.failing = lambda bench, corner, u, v, point: (bench, u, v) == ("noise", 20, 4)
    code, out, err, folder = command(moves_file(tmp_path, ["cc_n = 5"]))
    assert code == 1 and "4 runs failed; each window's report lists them" in err
    assert re.search(r"^01\s+cc_n\s.*kept\s+-\s+2$", out, re.M) and (folder / "moves.txt").is_file()


def tables_of(folder):
    return {name: (folder / name).read_bytes() for name in moves.OUTPUTS}


@pytest.mark.parametrize("stop", ["every point failed", "interrupted", "refused move", "write failed"])
def test_a_run_that_stops_part_way_leaves_the_old_tables(tmp_path, command, monkeypatch, stop):
    code, out, err, folder = command(moves_file(tmp_path, ["cc_n = 5", "cb_n = 3"]))
    assert code == 0, err
    old = tables_of(folder)

    # a second run of other moves into the same folder, stopped after its first window
    tables = ["cc_n = 6", "cb_n = 3"]
    if stop == "every point failed":
        command.fake.failing = lambda bench, corner, u, v, point: given(point, "cc_n") == 6
    elif stop == "interrupted":
        command.fake.interrupt = len(command.fake.calls) + 5
    elif stop == "refused move":
        tables = ["cc_n = 6", "cb_n = 3", "cc_n = 6"]
    else:
        monkeypatch.setattr(moves, "final_text", lambda result, command: 1 / 0)
    if stop == "write failed":
        with pytest.raises(ZeroDivisionError):
            command(moves_file(tmp_path, tables))
    else:
        code, out, err, folder = command(moves_file(tmp_path, tables))
        assert code == (130 if stop == "interrupted" else 1), err
    assert tables_of(folder) == old, "a run that stopped early replaced the earlier tables"
    assert not list(folder.glob("*.tmp"))


def test_a_finished_run_replaces_the_old_tables(tmp_path, command):
    code, out, err, folder = command(moves_file(tmp_path, ["cc_n = 5", "cb_n = 3"]))
    old = tables_of(folder)
    code, out, err, folder = command(moves_file(tmp_path, ["cc_n = 6"]))
    assert code == 0, err
    new = tables_of(folder)
    assert all(new[name] != old[name] for name in moves.OUTPUTS)
    assert new["moves.txt"].decode() in out and not list(folder.glob("*.tmp"))


def test_a_rerun_resumes_every_point(tmp_path, command):
    path = moves_file(tmp_path, ["cc_n = 5", "cb_n = 3"])
    code, first, err, folder = command(path)
    assert code == 0, err
    computed, calls = command.fake.computed, len(command.fake.calls)
    assert computed == 3 * 2 * 2 * 441
    code, again, err, folder = command(path)
    assert code == 0, err
    assert command.fake.computed == computed and len(command.fake.calls) == 2 * calls
    assert again == first
    for name in ("00-start", "01-cc_n=5", "02-cb_n=3"):
        assert re.search(rf"^window {name}: 1764/1764 points, 1764 resumed, ", err, re.M), err


def test_an_interrupted_run_resumes(tmp_path, command):
    path = moves_file(tmp_path, ["cc_n = 5", "cb_n = 3"])
    command.fake.interrupt = 7
    code, out, err, folder = command(path)
    assert code == 130 and err.endswith("\nlauwin: interrupted; a rerun with the same --out resumes from the points "
                                        "already run\n")
    assert command.fake.computed == 6 * 441 and not (folder / "moves.txt").exists()
    command.fake.interrupt = None
    code, out, err, folder = command(path)
    assert code == 0, err
    assert command.fake.computed == 12 * 441 and (folder / "moves.txt").is_file()
    assert "window 01-cc_n=5: 1764/1764 points, 882 resumed" in err


def test_command_that_cannot_write_its_tables_fails_in_one_line(tmp_path, command):
    path = moves_file(tmp_path, ["cc_n = 3"])
    code, out, err, folder = command(path, "-j", "2")
    assert code == 0, err
    (folder / "moves.txt").unlink()
    (folder / "moves.txt").mkdir()
    (folder / "moves.txt/kept").write_text("a folder where the table goes\n")
    code, out, err, folder = command(path, "-j", "2")
    last = err.splitlines()[-1]
    assert code == 1 and last.startswith("lauwin: ") and "moves.txt" in last and "Traceback" not in err
    assert not list(folder.glob("*.tmp"))
