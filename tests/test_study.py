import re
from pathlib import Path

import numpy as np
import pytest

from lauwin import study
from lauwin.resistor import res_high_po_length

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"


def edited(tmp_path, old, new, case="study_field.toml"):
    """A copy of a case study with one edit, its relative paths made absolute."""
    text = (CASES / case).read_text()
    if old:
        assert re.search(old, text, re.M), f"{case} has no {old!r}"
        text = re.sub(old, new, text, count=1, flags=re.M)
    text = re.sub(r'^(limits|schematic|netlist) = "(?!/)', rf'\1 = "{CASES}/', text, flags=re.M)
    path = tmp_path / "study.toml"
    path.write_text(text)
    return path


def test_lna_study_reads():
    plan = study.read(CASES / "study_lna.toml")
    assert [row.name for row in plan.rows] == ["s11", "gain", "nf", "f3db", "idd"]
    assert [corner.name for corner in plan.corners] == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert plan.bench("noise") == ROOT / "designs/lna/benches/noise.sp"
    assert plan.x.values.tolist() == list(range(24, 73, 4))
    assert plan.y.values[0] == pytest.approx(100e-6) and plan.y.values[-1] == pytest.approx(150e-6)
    assert plan.y.axis[0] == pytest.approx(0.8)
    assert plan.scenario == {"rcg_l": 5.78, "i_cs_bias": pytest.approx(215e-6)}


def test_points_carry_the_scenario_and_whole_fingers():
    plan = study.read(CASES / "study_field.toml")
    points = plan.points()
    assert len(points) == 41 * 21
    # the second axis runs fastest
    assert points[0] == {"cc_n": 4, "nf_cs": 10, "nf_cg": 4}
    assert points[1]["nf_cg"] == 5 and points[21]["nf_cs"] == 11
    assert all(isinstance(point["nf_cs"], int) for point in points)
    assert plan.x.step == 5 and plan.y.step == 5


def test_default_rows_are_binding_rows_of_the_benches_run():
    plan = study.read(CASES / "study_field.toml")
    # current needs op, circle_mismatch has samples, low and circle_stretch are stretch rows
    assert [row.name for row in plan.rows] == ["line_a", "band", "circle"]
    assert [row.name for row in plan.design] == ["halo"]
    assert plan.design[0].maximum == 6


def test_rows_and_corners_as_given(tmp_path):
    path = edited(tmp_path, r'^benches = .*$', 'benches = ["ac", "noise"]\nrows = ["low", "line_a"]\ncorners = ["far"]')
    plan = study.read(path)
    assert [row.name for row in plan.rows] == ["low", "line_a"]
    assert [corner.name for corner in plan.corners] == ["far"]


def test_current_axis_is_not_rounded(tmp_path):
    path = edited(tmp_path, r'param = "nf_cg"\n(.*\n){3}from = 4\nto = 24\nsteps = 21',
                  'param = "i_cg_bias"\nlabel = "I_CG"\nunit = "mA"\nscale = 8000\nfrom = 1e-4\nto = 1.5e-4\nsteps = 3')
    plan = study.read(path)
    assert plan.y.values == pytest.approx([1e-4, 1.25e-4, 1.5e-4])
    assert isinstance(plan.points()[1]["i_cg_bias"], float)


@pytest.mark.parametrize("old, new, words", [
    # garbled, missing, unknown
    (r"^\[x\]", "[x", "not TOML"),
    (r"^netlist = .*$", "", "missing key netlist"),
    (r"^benches = ", 'colour = "red"\nbenches = ', "unknown key colour"),
    (r"^scale = 5\nfrom = 10", "scale = 5\nstart = 10\nfrom = 10", r"\[x\]: unknown key start"),
    (r"^label = \"W_CG\"\n", "", r"\[y\]: missing key label"),
    (r"^\[\[design\]\]\n", "[[design]]\nabout = 'x'\n", "design 1: unknown key about"),
    # variables
    (r'param = "nf_cs"', 'param = "nf_xx"', "'nf_xx' is not a main variable"),
    (r'param = "nf_cs"', 'param = "rcg_l"', "'rcg_l' is not a main variable"),
    (r'param = "nf_cs"', 'param = "nf_cg"', "both axes sweep nf_cg"),
    (r"^cc_n = 4", "cc_x = 4", "cc_x is not a parameter of lna.param"),
    (r"^cc_n = 4", "nf_cs = 4", "nf_cs is swept on an axis"),
    (r"^cc_n = 4", "cc_n = 4.5", "cc_n = 4.5 is not a whole number"),
    (r"^cc_n = 4", "cc_n = 0", "must be above zero"),
    (r"^cc_n = 4", "cc_n = 'many'", "'many' is not a number"),
    # rows, corners, benches
    (r"^benches = .*$", 'benches = ["ac", "noise"]\nrows = ["nope"]', "no row 'nope'"),
    (r"^benches = .*$", 'benches = ["ac", "noise"]\nrows = ["current"]', "current needs the op bench"),
    (r"^benches = .*$", 'benches = ["ac", "noise"]\nrows = ["circle_mismatch"]', "40 mismatch samples"),
    (r"^benches = .*$", 'benches = ["ac", "noise"]\nrows = []', "rows is empty"),
    (r"^benches = .*$", 'benches = ["ac", "noise"]\nrows = ["band", "band"]', "rows names band twice"),
    (r"^benches = .*$", 'benches = ["sparam"]\n', "no binding row"),
    (r"^benches = .*$", 'benches = ["ac", "noise"]\ncorners = ["warm"]', "no corner warm"),
    (r"^benches = .*$", 'benches = ["ac", "noise"]\ncorners = []', "corners is empty"),
    (r"^benches = .*$", 'benches = ["ac", "nobench"]', "no bench 'nobench'"),
    (r"^benches = .*$", 'benches = ["ac", "../benches/ac"]', "is not a bench name"),
    (r"^benches = .*$", 'benches = "ac"', "benches must be a list of names"),
    # ranges
    (r"^from = 10\nto = 50", "from = 50\nto = 50", "the range 50 to 50 is empty or reversed"),
    (r"^from = 10\nto = 50", "from = 51\nto = 50", "the range 51 to 50 is empty or reversed"),
    (r"^steps = 41", "steps = 1", "steps = 1 leaves no grid"),
    (r"^steps = 41", "steps = 2.5", "steps = 2.5 is not a whole number"),
    (r"^from = 10\nto = 50", "from = 10.5\nto = 50", "not whole finger counts"),
    (r"^steps = 41", "steps = 7", "7 steps from 10 to 50 fall between whole finger counts"),
    (r"^from = 10\nto = 50", "from = 0\nto = 50", "from = 0 must be above zero"),
    (r"^scale = 5\nfrom = 10", "scale = -5\nfrom = 10", "scale = -5 must be above zero"),
    # design rows
    (r'^figure = "noise.r"\nmax = 6', 'figure = "op.i"\nmax = 10', "needs the op bench"),
    (r'^figure = "noise.r"\nmax = 6', 'figure = "noise"\nmax = 10', "is not BENCH.NAME"),
    (r'^figure = "noise.r"\nmax = 6', 'figure = "noise.r"', "halo has neither min nor max"),
    (r'^figure = "noise.r"\nmax = 6', 'figure = "noise.r"\nmin = 10\nmax = 10', "min 10 at or above max 10"),
    (r'^name = "halo"', 'name = "circle"', "the name circle is taken"),
    # files
    (r'^schematic = .*$', 'schematic = "../../designs/lna/none.sch"', "no schematic"),
    (r'^limits = .*$', 'limits = "none.limits.toml"', "limits: .*No such file"),
])
def test_bad_study_fails(tmp_path, old, new, words):
    with pytest.raises(study.StudyError, match=words):
        study.read(edited(tmp_path, old, new))


def test_missing_study_fails(tmp_path):
    with pytest.raises(study.StudyError, match="No such file"):
        study.read(tmp_path / "none.toml")


def test_resistor_in_ohms_sets_the_length():
    plan = study.read(CASES / "study_field.toml")
    width = plan.nominal["rcg_w"]
    assert study.scenario_values(plan, "R_CG", 250, "test") == {"rcg_l": res_high_po_length(width, 250)}
    assert study.scenario_values(plan, "R_B", "1k", "test") == {
        "rb_l": res_high_po_length(plan.nominal["rb_w"], 1000)}


@pytest.mark.parametrize("name, value, words", [
    ("R_CG", 10, "under the 0.51 um minimum"),
    ("R_CG", -300, "must be above zero"),
    ("R_XY", 300, "R_XY is not a parameter"),
    ("nf_cg", 12, "nf_cg is swept on an axis"),
    ("i_cg_bias", 0, "must be above zero"),
    ("rcg_l", "long", "'long' is not a number"),
])
def test_bad_scenario_value_fails(name, value, words):
    plan = study.read(CASES / "study_field.toml")
    with pytest.raises(study.StudyError, match=words):
        study.scenario_values(plan, name, value, "test")


def test_grid_values_are_exact():
    plan = study.read(CASES / "study_field.toml")
    assert np.array_equal(plan.x.values, np.arange(10, 51))
    assert np.array_equal(plan.y.axis, 5 * np.arange(4, 25))
