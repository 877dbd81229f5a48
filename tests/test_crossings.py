import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from lauwin import cli, crossings, limits, spice, study, window
from lauwin.spice import Outcome

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
CROSSINGS = ROOT / "designs/lna/crossings.toml"


def field_study(tmp_path, extra='crossings = "crossings.toml"', crossings_text=None):
    """The window tests' field study with a crossings file beside it."""
    text = (CASES / "study_field.toml").read_text()
    text = re.sub(r'^(limits|schematic|netlist) = "(?!/)', rf'\1 = "{CASES}/', text, flags=re.M)
    text = text.replace('benches = ["ac", "noise"]', f'benches = ["ac", "noise"]\n{extra}', 1)
    (tmp_path / "study.toml").write_text(text)
    (tmp_path / "crossings.toml").write_text(crossings_text or (CASES / "crossings_field.toml").read_text())
    return tmp_path / "study.toml"


class Fake:
    """spice.sweep with figures from the point and corner, recording every point it is given."""

    def __init__(self, failing=()):
        self.calls = []
        self.failing = set(failing)

    def __call__(self, netlist, bench, corner, points, folder, jobs=None, seed=1, progress=None):
        bench = Path(bench).stem
        outcomes = []
        for point in points:
            self.calls.append((bench, corner.name, dict(point)))
            u, v = point["nf_cs"], point["nf_cg"]
            log = Path(folder) / "worker1.log"
            if (bench, corner.name) in self.failing:
                outcomes.append(Outcome(dict(point), corner.name, bench, None, "no convergence", log))
                continue
            stretch = {"far": 1.25, "far_low": 1.5}.get(corner.name, 1.0)
            figures = {"ac": {"a": u - 12.0 - 2 * point["cc_n"], "b": float(u + v)},
                       "noise": {"r": stretch * math.hypot(u - 30, v - 14)}}[bench]
            outcomes.append(Outcome(dict(point), corner.name, bench, figures, None, log))
        return outcomes


# the crossings file

def test_lna_crossings_are_the_plan_s():
    found = {corner.name: corner for corner, _ in crossings.read(CROSSINGS)}
    assert len(found) == 12
    against = [c for c in found.values() if c.res and c.process in ("ss", "ff") and c.res == {"ss": "low", "ff": "high"}[c.process]]
    assert sorted((c.process, c.temp, c.vdd) for c in against) == sorted(
        (process, temp, vdd) for process in ("ff", "ss") for temp in (-40, 125) for vdd in (1.71, 1.89))
    assert (found["ff_low_hot_lv"].res, found["ff_low_hot_lv"].temp, found["ff_low_hot_lv"].vdd) == ("low", 125, 1.71)
    assert (found["ss_high_cold_hv"].res, found["ss_high_cold_hv"].temp, found["ss_high_cold_hv"].vdd) == ("high", -40, 1.89)
    assert (found["tt_bias_low"].bias, found["tt_bias_high"].bias) == (0.9, 1.1)
    assert found["tt_bias_low"].res is None and found["tt_bias_low"].process == "tt"


@pytest.mark.parametrize("old, new, words", [
    ("kept = true", "kept = 1", "kept = 1 must be true or false"),
    ("kept = true\n", "", "kept = None must be true or false"),
    ("bias = 0.9", "bias = 0", "not a factor above zero"),
    ("bias = 0.9", "bias = -0.9", "not a factor above zero"),
    ("bias = 0.9", 'bias = "0.9"', "not a factor above zero"),
    ('cap = "low"\n', "", "res and cap must both"),
    ('process = "ss"', 'process = "nokit"', "is not one of"),
    ('name = "far_low"', 'name = "far_low"\ncolour = "red"', "unknown key 'colour'"),
    ('name = "near_bias_low"', 'name = "far_low"', "far_low is given twice"),
    ("[[corner]]\nname = \"far_low\"", "[[corner]\nname = \"far_low\"", None),
])
def test_a_bad_crossing_fails(tmp_path, old, new, words):
    text = (CASES / "crossings_field.toml").read_text()
    assert old in text
    (tmp_path / "bad.toml").write_text(text.replace(old, new, 1))
    with pytest.raises(crossings.CrossingError, match=re.escape(words) if words else None):
        crossings.read(tmp_path / "bad.toml")


@pytest.mark.parametrize("vdd", ["1.62", "1.98"])
def test_a_crossing_at_the_ends_of_the_supply_range_reads(tmp_path, vdd):
    text = (CASES / "crossings_field.toml").read_text().replace("vdd = 1.8", f"vdd = {vdd}", 1)
    (tmp_path / "ends.toml").write_text(text)
    assert crossings.read(tmp_path / "ends.toml")[1][0].vdd == float(vdd)


@pytest.mark.parametrize("vdd", ["1.619", "1.981", "17.1"])
def test_a_crossing_past_the_supply_range_names_file_and_crossing(tmp_path, vdd):
    text = (CASES / "crossings_field.toml").read_text().replace("vdd = 1.8", f"vdd = {vdd}", 1)
    (tmp_path / "past.toml").write_text(text)
    with pytest.raises(crossings.CrossingError) as caught:
        crossings.read(tmp_path / "past.toml")
    assert str(caught.value).startswith(f"{tmp_path / 'past.toml'}: corner 2 (near_bias_low): vdd = {vdd} V is "
                                        "outside 1.62 to 1.98 V")

    # and through a study that names the file
    path = field_study(tmp_path, crossings_text=text)
    with pytest.raises(study.StudyError, match=rf"crossings: .*crossings\.toml: corner 2 \(near_bias_low\): "
                                               rf"vdd = {re.escape(vdd)} V is outside"):
        study.read(path)


def test_missing_or_empty_crossings_file_fails(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.read(tmp_path / "none.toml")
    (tmp_path / "empty.toml").write_text("# nothing\n")
    with pytest.raises(crossings.CrossingError, match="no \\[\\[corner\\]\\]"):
        crossings.read(tmp_path / "empty.toml")
    (tmp_path / "other.toml").write_text("kept = true\n")
    with pytest.raises(crossings.CrossingError, match="unknown key"):
        crossings.read(tmp_path / "other.toml")


# the study's corners

def test_kept_crossings_follow_the_specification_s_corners(tmp_path):
    plan = study.read(field_study(tmp_path))
    assert [corner.name for corner in plan.corners] == ["near", "far", "far_low"]
    assert [corner.name for corner in plan.crossings] == ["far_low", "near_bias_low"]


def test_a_study_may_name_a_crossing_that_is_not_kept(tmp_path):
    plan = study.read(field_study(tmp_path, 'crossings = "crossings.toml"\ncorners = ["near_bias_low", "near"]'))
    assert [corner.name for corner in plan.corners] == ["near_bias_low", "near"]


def test_a_crossing_named_as_a_corner_of_the_specification_with_other_conditions_fails(tmp_path):
    text = (CASES / "crossings_field.toml").read_text().replace('name = "far_low"', 'name = "far"')
    with pytest.raises(study.StudyError, match="is a corner of .* with other conditions"):
        study.read(field_study(tmp_path, crossings_text=text))


FAR = """
[[corner]]
name = "far"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
cap = "high"
kept = {kept}
"""


def test_a_kept_crossing_that_is_a_corner_of_the_configuration_runs_once_as_that_corner(tmp_path):
    text = (CASES / "crossings_field.toml").read_text() + FAR.format(kept="true")
    plan = study.read(field_study(tmp_path, crossings_text=text))
    assert [corner.name for corner in plan.corners] == ["near", "far", "far_low"]
    assert [corner.name for corner in plan.crossings] == ["far_low", "near_bias_low"]
    fake = Fake()
    runs = crossings.run(plan, point_at(plan, 20, 10), folder=tmp_path / "out", sweep=fake)
    assert [corner.name for corner in runs.corners] == ["near", "far", "far_low", "near_bias_low"]
    assert sorted(corner for _, corner, _ in fake.calls).count("far") == len(plan.benches)
    assert re.search(r"^far +spec ", crossings.table(runs, "test"), re.M)


def test_a_crossing_that_is_a_corner_of_the_configuration_but_not_kept_fails(tmp_path):
    text = (CASES / "crossings_field.toml").read_text() + FAR.format(kept="false")
    with pytest.raises(study.StudyError, match="must be kept = true"):
        study.read(field_study(tmp_path, crossings_text=text))


def test_an_unknown_corner_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no corner hot in .* or its crossings"):
        study.read(field_study(tmp_path, 'crossings = "crossings.toml"\ncorners = ["hot"]'))


def test_a_missing_crossings_file_fails(tmp_path):
    path = field_study(tmp_path, 'crossings = "nothing.toml"')
    with pytest.raises(study.StudyError, match="crossings"):
        study.read(path)


def test_bias_scales_both_pin_currents(tmp_path):
    plan = study.read(field_study(tmp_path))
    low = next(corner for corner in plan.crossings if corner.name == "near_bias_low")
    point = {"nf_cs": 20, "nf_cg": 10, "i_cs_bias": 200e-6}
    placed = plan.at_corner(point, low)
    assert placed["i_cs_bias"] == pytest.approx(180e-6, rel=1e-12)
    assert placed["i_cg_bias"] == pytest.approx(0.9 * plan.nominal["i_cg_bias"], rel=1e-12)
    assert point == {"nf_cs": 20, "nf_cg": 10, "i_cs_bias": 200e-6}
    assert plan.at_corner(point, plan.corners[0]) is point


def test_window_runs_a_bias_crossing_at_the_scaled_currents(tmp_path):
    plan = study.read(field_study(tmp_path, 'crossings = "crossings.toml"\ncorners = ["near", "near_bias_low"]'))
    fake = Fake()
    result = window.run(plan, fake, folder=tmp_path / "out")
    assert not result.failures
    for bench, corner, point in fake.calls:
        expected = 0.9 if corner == "near_bias_low" else None
        if expected:
            assert point["i_cg_bias"] == pytest.approx(expected * plan.nominal["i_cg_bias"])
            assert point["i_cs_bias"] == pytest.approx(expected * plan.nominal["i_cs_bias"])
        else:
            assert "i_cg_bias" not in point


# one run at each corner and crossing

def point_at(plan, u, v):
    return dict(plan.scenario) | {"nf_cs": u, "nf_cg": v}


@pytest.mark.parametrize("u, misses", [(34, []), (35, [("far", "halo"), ("far_low", "halo")])])
def test_a_crossing_just_past_a_limit_is_a_miss(tmp_path, u, misses):
    # the design row halo holds r <= 6, with r stretched 1.25 at far and 1.5 at far_low: (34, 14) reads
    # 6.0 at far_low, exactly on the limit, and (35, 14) reads 6.25 at far and 7.5 at far_low
    plan = study.read(field_study(tmp_path))
    runs = crossings.run(plan, point_at(plan, u, 14), folder=tmp_path / "out", sweep=Fake())
    assert [(corner, row.name) for corner, row, _ in runs.misses()] == misses
    text = crossings.table(runs, "lauwin crossings study.toml")
    assert ("halo at far_low: 7.5 fingers against <= 6 fingers" in text) == bool(misses)
    assert ("no binding or design row misses" in text) != bool(misses)


def test_every_corner_and_crossing_runs_once_a_bench(tmp_path):
    plan = study.read(field_study(tmp_path))
    fake = Fake()
    runs = crossings.run(plan, point_at(plan, 30, 14), jobs=2, folder=tmp_path / "out", sweep=fake)
    assert sorted((bench, corner) for bench, corner, _ in fake.calls) == sorted(
        (bench, corner) for bench in ("ac", "noise") for corner in ("near", "far", "far_low", "near_bias_low"))
    assert [corner.name for corner in runs.corners] == ["near", "far", "far_low", "near_bias_low"]


def test_a_failed_run_is_never_a_pass(tmp_path):
    plan = study.read(field_study(tmp_path))
    runs = crossings.run(plan, point_at(plan, 30, 14), folder=tmp_path / "out", sweep=Fake(failing={("noise", "far_low")}))
    row = next(row for row in plan.rows if row.name == "circle")
    assert math.isnan(runs.distance(row, "far_low"))
    text = crossings.table(runs, "lauwin crossings study.toml")
    assert "failed" in text and "noise at far_low: no convergence" in text
    assert runs.errors


def test_a_study_without_crossings_fails(tmp_path):
    plan = study.read(field_study(tmp_path, extra=""))
    with pytest.raises(crossings.CrossingError, match="names no crossings file"):
        crossings.run(plan, point_at(plan, 30, 14), folder=tmp_path / "out", sweep=Fake())


def test_csv_holds_every_corner(tmp_path):
    plan = study.read(field_study(tmp_path))
    runs = crossings.run(plan, point_at(plan, 30, 14), folder=tmp_path / "out", sweep=Fake())
    crossings.write(runs, tmp_path / "out", "lauwin crossings study.toml")
    lines = (tmp_path / "out/crossings.csv").read_text().splitlines()
    assert lines[0].startswith("corner,process,res,cap,vdd,temp,bias,")
    assert [line.split(",")[0] for line in lines[1:]] == ["near", "far", "far_low", "near_bias_low"]
    assert lines[4].split(",")[6] == "0.9"


# a second path for the bias crossing: a plain op deck whose own .param lines set both pin currents

@pytest.mark.ngspice
def test_bias_crossing_agrees_with_an_edited_deck(tmp_path):
    netlist = ROOT / "build/netlist/lna.spice"
    assert netlist.is_file(), "make netlist renders it"
    plan = study.read(ROOT / "designs/lna/study.toml")
    low = next(corner for corner in plan.crossings if corner.name == "tt_bias_low")
    point = {"nf_cs": plan.nominal["nf_cs"], "nf_cg": plan.nominal["nf_cg"]}
    outcome, = spice.sweep(plan.netlist, plan.bench("op"), low, [plan.at_corner(point, low)], tmp_path / "sweep", jobs=1)

    # the same deck at the pin currents of lna.param, and with both scaled by hand
    assert low.bias == 0.9
    header = spice.corner_header(limits.Corner("tt", "tt", 1.8, 27))
    deck = spice.bench_deck(plan.bench("op"), header, netlist)
    low_currents = (f".param i_cg_bias = {0.9 * plan.nominal['i_cg_bias']:.6g}\n"
                    f".param i_cs_bias = {0.9 * plan.nominal['i_cs_bias']:.6g}\n.control")
    from lauwin.measure import op
    plain = {}
    for name, text in (("nominal", deck), ("low", deck.replace(".control", low_currents, 1))):
        (tmp_path / name).mkdir()
        (tmp_path / name / "op.sp").write_text(text)
        spice.run(tmp_path / name / "op.sp", tmp_path / name)
        plain[name] = op.figures(tmp_path / name)
    assert outcome.figures["idd_ma"] == pytest.approx(plain["low"]["idd_ma"], rel=1e-6)
    assert plain["low"]["idd_ma"] < 0.95 * plain["nominal"]["idd_ma"]
