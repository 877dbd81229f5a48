import math
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from lauwin import montecarlo, params, study, window
from lauwin.resistor import GRID, res_high_po_length, res_high_po_ohms

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"

# the block as drawn, and its replica ratio N, which a study takes where its scenario sets neither width
NOMINAL = params.read(ROOT / "designs/lna/lna.param")
RATIO = NOMINAL["nf_cg"] / NOMINAL["nf_bg"]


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


# the y axis of study_field.toml, and a current axis in its place
WIDTH_AXIS = r'param = "nf_cg"\n(.*\n){3}from = 4\nto = 24\nsteps = 21'


def current_axis(scale):
    return f'param = "i_cg_bias"\nlabel = "I_CG"\nunit = "mA"\nscale = {scale!r}\nfrom = 1e-4\nto = 1.5e-4\nsteps = 3'


def test_lna_study_reads():
    plan = study.read(CASES / "study_lna.toml")
    assert [row.name for row in plan.rows] == ["s11", "gain", "nf", "f3db", "idd"]
    assert [corner.name for corner in plan.corners] == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert plan.bench("noise") == ROOT / "designs/lna/benches/noise.sp"
    assert plan.x.values.tolist() == list(range(24, 73, 4))
    assert plan.y.values[0] == pytest.approx(100e-6) and plan.y.values[-1] == pytest.approx(150e-6)
    assert plan.y.axis[0] == pytest.approx(0.8)
    assert plan.scenario == {"rcg_l": 5.78, "i_cs_bias": pytest.approx(215e-6), "nf_cg": 16, "nf_bg": 2}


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
    path = edited(tmp_path, WIDTH_AXIS, current_axis(RATIO * 1000))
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
    # suffixes only on values in SI units, never on a scale, a finger count, a size or a design limit
    (r"^scale = 5\nfrom = 10", 'scale = "5u"\nfrom = 10', r"\[x\]: scale: '5u' is a string; write a plain TOML number"),
    (r"^scale = 5\nfrom = 10", 'scale = "5"\nfrom = 10', r"\[x\]: scale: '5' is a string"),
    (r"^from = 10\nto = 50", 'from = "10u"\nto = 50', r"\[x\]: from: '10u' has a scale suffix"),
    (r"^from = 10\nto = 50", 'from = 10\nto = "50k"', r"\[x\]: to: '50k' has a scale suffix"),
    (r"^cc_n = 4", 'cc_n = "4k"', r"cc_n: '4k' has a scale suffix"),
    (r"^cc_n = 4", 'rcg_l = "5u"', r"rcg_l: '5u' has a scale suffix"),
    (r'^figure = "noise.r"\nmax = 6', 'figure = "noise.r"\nmax = "6m"', r"design 1: max: '6m' is a string"),
    # resistors in ohms, and what they set
    (r"^cc_n = 4", "R_B = 400\nrb_l = 3", "R_B in ohms sets rb_l and rbr_l, so give R_B or rb_l, not both"),
    (r"^cc_n = 4", "rbr_l = 6\nR_B = 400", "R_B in ohms sets rb_l and rbr_l, so give R_B or rbr_l, not both"),
    (r"^cc_n = 4", "R_CG = 400\nrcg_l = 6", "R_CG in ohms sets rcg_l, so give R_CG or rcg_l, not both"),
    (r"^cc_n = 4", "R_CS = 10", "R_CS = 10 ohm: .*under the 0.51 um minimum"),
    (r"^cc_n = 4", f"R_B = 400\nnf_bg = {NOMINAL['nf_cg']:g}",
     "R_B = 400 ohm, its replica Rbr = 1 R_B = 400 ohm: .*under the 0.51 um"),
    (r"^cc_n = 4", "R_B = -400", "R_B = -400 ohm must be above zero"),
    (r"^cc_n = 4", 'R_B = "many"', "R_B: 'many' is not a number"),
])
def test_bad_study_fails(tmp_path, old, new, words):
    with pytest.raises(study.StudyError, match=words):
        study.read(edited(tmp_path, old, new))


# every device and MIM unit count, those of the cascodes too, is a whole number in a scenario
@pytest.mark.parametrize("name", [name for name in params.COUNTS if name not in ("nf_cs", "nf_cg")])
def test_every_count_of_lna_param_is_whole_in_a_scenario(tmp_path, name):
    plan = study.read(edited(tmp_path, r"^cc_n = 4", f"{name} = 5"))
    assert plan.scenario[name] == 5 and isinstance(plan.scenario[name], int)
    with pytest.raises(study.StudyError, match=f"{name} = 5.5 is not a whole number"):
        study.read(edited(tmp_path, r"^cc_n = 4", f"{name} = 5.5"))
    with pytest.raises(study.StudyError, match=f"{name} = 4.5 is not a whole number"):
        study.scenario_values(plan, name, 4.5, "test")


def test_missing_study_fails(tmp_path):
    with pytest.raises(study.StudyError, match="No such file"):
        study.read(tmp_path / "none.toml")


def test_resistor_in_ohms_sets_the_length():
    plan = study.read(CASES / "study_field.toml")
    width = plan.nominal["rcg_w"]
    assert study.scenario_values(plan, "R_CG", 250, "test") == {"rcg_l": res_high_po_length(width, 250)}
    # R_B takes its replica Rbr along at N = nf_cg / nf_bg of lna.param
    assert study.scenario_values(plan, "R_B", "1k", "test") == {
        "rb_l": res_high_po_length(plan.nominal["rb_w"], 1000),
        "rbr_l": res_high_po_length(plan.nominal["rbr_w"], RATIO * 1000)}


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


# resistors in ohms

def ratio_tolerance(plan, rb_l, rbr_l):
    """How far Rbr / Rb can be from N when each length is rounded to the 5 nm grid."""
    half = GRID / 2000
    rb = res_high_po_ohms(plan.nominal["rb_w"], rb_l)
    rbr = res_high_po_ohms(plan.nominal["rbr_w"], rbr_l)
    rb_step = res_high_po_ohms(plan.nominal["rb_w"], rb_l + half) - rb
    rbr_step = res_high_po_ohms(plan.nominal["rbr_w"], rbr_l + half) - rbr
    return rbr / rb, rbr / rb * (rb_step / rb + rbr_step / rbr)


def test_scenario_takes_resistors_in_ohms(tmp_path):
    plan = study.read(edited(tmp_path, r"^cc_n = 4", 'cc_n = 4\nR_CS = 300\nR_B = "500"\nR_CG = "0.45k"'))
    nominal = plan.nominal
    assert plan.scenario == {
        "cc_n": 4,
        "rcs_l": res_high_po_length(nominal["rcs_w"], 300),
        "rcg_l": res_high_po_length(nominal["rcg_w"], 450),
        "rb_l": res_high_po_length(nominal["rb_w"], 500),
        "rbr_l": res_high_po_length(nominal["rbr_w"], RATIO * 500),
    }
    assert plan.ohms == {"R_CS": 300, "R_B": 500, "R_CG": 450}
    assert all(point["rbr_l"] == plan.scenario["rbr_l"] for point in plan.points()[:5])


@pytest.mark.parametrize("ohms", [300, 400, 650, 1000])
def test_r_b_keeps_rbr_at_the_replica_ratio(ohms):
    plan = study.read(CASES / "study_field.toml")
    ratio = plan.nominal["nf_cg"] / plan.nominal["nf_bg"]
    assert ratio == RATIO and ratio > 1
    values = study.scenario_values(plan, "R_B", ohms, "test")
    assert values["rb_l"] == res_high_po_length(plan.nominal["rb_w"], ohms)
    found, tolerance = ratio_tolerance(plan, values["rb_l"], values["rbr_l"])
    assert abs(found - ratio) <= tolerance
    assert abs(res_high_po_ohms(plan.nominal["rb_w"], values["rb_l"]) - ohms) < 2


def test_replica_ratio_comes_from_the_scenario(tmp_path):
    # the y axis sweeps a current here, so the scenario may set nf_cg too
    for extra, ratio in (("nf_bg = 4", NOMINAL["nf_cg"] / 4), ("nf_cg = 24", 24 / NOMINAL["nf_bg"]),
                         ("nf_cg = 24\nnf_bg = 4", 6)):
        assert not math.isclose(ratio, RATIO), f"lna.param has the ratio of {extra} already"
        path = edited(tmp_path, WIDTH_AXIS, current_axis(ratio * 1000))
        path.write_text(path.read_text().replace("cc_n = 4", f"{extra}\nR_B = 400"))
        plan = study.read(path)
        found, tolerance = ratio_tolerance(plan, plan.scenario["rb_l"], plan.scenario["rbr_l"])
        assert abs(found - ratio) <= tolerance, extra
        assert plan.scenario["rbr_l"] == res_high_po_length(plan.nominal["rbr_w"], ratio * 400)


def test_moving_n_moves_rbr_of_a_scenario_r_b(tmp_path):
    plan = study.read(edited(tmp_path, r"^cc_n = 4", "cc_n = 4\nR_B = 400"))
    assert plan.nominal["nf_bg"] != 4
    assert study.scenario_values(plan, "nf_bg", 4, "--vary nf_bg") == {
        "nf_bg": 4, "rb_l": res_high_po_length(plan.nominal["rb_w"], 400),
        "rbr_l": res_high_po_length(plan.nominal["rbr_w"], plan.nominal["nf_cg"] / 4 * 400)}
    assert study.scenario_values(plan, "cc_n", 2, "--vary cc_n") == {"cc_n": 2}
    with pytest.raises(study.StudyError, match="R_B in ohms sets rb_l and rbr_l, so give R_B or rbr_l, not both"):
        study.scenario_values(plan, "rbr_l", 6, "--vary rbr_l")


def test_r_b_over_a_scenario_length_fails(tmp_path):
    plan = study.read(edited(tmp_path, r"^cc_n = 4", "cc_n = 4\nrb_l = 3"))
    with pytest.raises(study.StudyError, match="^--vary R_B: R_B in ohms sets rb_l and rbr_l, so give R_B or rb_l"):
        study.scenario_values(plan, "R_B", 400, "--vary R_B")


@pytest.mark.parametrize("name, value, words", [
    ("nf_bg", "2k", "'2k' has a scale suffix"),
    ("rcg_l", "6u", "'6u' has a scale suffix"),
    ("i_cs_bias", "x215u", "'x215u' is not a number"),
])
def test_suffix_only_on_values_in_si_units(name, value, words):
    plan = study.read(CASES / "study_field.toml")
    with pytest.raises(study.StudyError, match=words):
        study.scenario_values(plan, name, value, "test")
    assert study.scenario_values(plan, "i_cs_bias", "215u", "test") == {"i_cs_bias": pytest.approx(215e-6)}
    assert study.scenario_values(plan, "nf_bg", "4", "test") == {"nf_bg": 4}


PLAIN_CURRENT = "is read in amperes"


@pytest.mark.parametrize("value, current", [
    ('"215u"', 215e-6), ("0.00999", 0.00999), ('"0.00999"', 0.00999), ("0.01", 0.01), ('"9.99m"', 9.99e-3),
    ('"10.01m"', 10.01e-3),
])
def test_a_scenario_current_just_under_10_ma_or_with_a_suffix_reads(tmp_path, value, current):
    plan = study.read(edited(tmp_path, r'^i_cs_bias = "215u"$', f"i_cs_bias = {value}", case="study_lna.toml"))
    assert plan.scenario["i_cs_bias"] == pytest.approx(current)


@pytest.mark.parametrize("value, words", [
    ("0.01001", "i_cs_bias = 0.01001 is read in amperes (0.01001 A), and a bias current above 10 mA must carry "
                "a scale suffix, such as 10.01m for 10.01 mA"),
    ('"0.01001"', "i_cs_bias = 0.01001 is read in amperes"),
    ("270", "i_cs_bias = 270 is read in amperes (270 A), and a bias current above 10 mA must carry a scale "
            "suffix, such as 270u for 270 uA"),
    ('"270"', "i_cs_bias = 270 is read in amperes"),
])
def test_a_scenario_current_over_10_ma_without_a_suffix_fails(tmp_path, value, words):
    path = edited(tmp_path, r'^i_cs_bias = "215u"$', f"i_cs_bias = {value}", case="study_lna.toml")
    with pytest.raises(study.StudyError) as caught:
        study.read(path)
    assert str(caught.value).startswith(f"{path}: [scenario]: {words}")


@pytest.mark.parametrize("value, refused", [
    ("0.00999", False), ('"10.01m"', False), ("0.01001", True), ('"270"', True),
])
def test_a_current_axis_end_is_read_the_same_way(tmp_path, value, refused):
    path = edited(tmp_path, r'^to = "150u"$', f"to = {value}", case="study_lna.toml")
    if not refused:
        assert study.read(path).y.stop == pytest.approx(study.number(value.strip('"'), "", scaled=True))
        return
    with pytest.raises(study.StudyError, match=rf"^{re.escape(str(path))}: \[y\]: to = .* {PLAIN_CURRENT}"):
        study.read(path)


def test_a_vary_current_over_10_ma_without_a_suffix_fails():
    from lauwin import cli

    assert cli.parse_vary("i_cs_bias=9.99m,10.01m")[1] == pytest.approx([9.99e-3, 10.01e-3])
    with pytest.raises(study.StudyError, match=f"^--vary i_cs_bias = 270 {PLAIN_CURRENT}"):
        cli.parse_vary("i_cs_bias=270u,270")


def test_a_current_read_before_keeps_its_value():
    # a move or a --vary hands over the number that '11m' was read as, which carries no suffix any more
    plan = study.read(CASES / "study_field.toml")
    assert study.scenario_values(plan, "i_cs_bias", 0.011, "test") == {"i_cs_bias": pytest.approx(0.011)}
    with pytest.raises(study.StudyError, match=PLAIN_CURRENT):
        study.scenario_values(plan, "i_cs_bias", "0.011", "test")


# the netlist

XSCHEM = """** sch_path: lna.sch
.subckt lna in out vss
XR1 in out vss sky130_fd_pr__res_high_po W=rcg_w L=rcg_l mult=1 m=1
.include lna.param
.ends
"""


@pytest.fixture
def design(tmp_path):
    """A copy of the design folder with its own lna.param and a netlist rendered from it."""
    folder = tmp_path / "design"
    folder.mkdir()
    shutil.copy(ROOT / "designs/lna/lna.sch", folder / "lna.sch")
    shutil.copy(ROOT / "designs/lna/lna.param", folder / "lna.param")
    (folder / "benches").symlink_to(ROOT / "designs/lna/benches")
    (folder / "lna.xschem.spice").write_text(XSCHEM)
    params.render(folder / "lna.param", folder / "lna.xschem.spice", folder / "lna.spice")
    text = (CASES / "study_field.toml").read_text()
    text = text.replace('"../../designs/lna/lna.sch"', '"lna.sch"').replace('"field_netlist.spice"', '"lna.spice"')
    text = text.replace('"field_limits.toml"', f'"{CASES}/field_limits.toml"')
    (folder / "study.toml").write_text(text)
    return folder


def set_param(path, name, value):
    """Give one .param line of a copy of lna.param another value."""
    text, count = re.subn(rf"^\.param {name} = \S+$", f".param {name} = {value}", path.read_text(), flags=re.M)
    assert count == 1, f"{path} sets no {name}"
    path.write_text(text)


def test_fresh_netlist_passes(design):
    study.read(design / "study.toml").check_netlist()


def test_netlist_of_other_values_is_stale(design):
    old = NOMINAL["rcg_l"]
    new = round(old + 0.3, 3)
    set_param(design / "lna.param", "rcg_l", new)
    plan = study.read(design / "study.toml")
    words = (rf"^{design}/lna.spice is stale, its values differ from {design}/lna.param: "
             rf"{design}/lna.spice:\d+: rcg_l = {re.escape(f'{old:g}')} where {design}/lna.param has "
             rf"{re.escape(f'{new:g}')}; make netlist renders it again$")
    with pytest.raises(study.StudyError, match=words):
        plan.check_netlist()


def test_netlist_that_misses_a_value_is_stale(design):
    netlist = design / "lna.spice"
    netlist.write_text(re.sub(r"^\.param cb_n = \S+\n", "", netlist.read_text(), count=1, flags=re.M))
    with pytest.raises(study.StudyError, match="sets no cb_n; make netlist"):
        study.read(design / "study.toml").check_netlist()


def test_netlist_older_than_the_schematic_is_stale(design):
    netlist, schematic = design / "lna.spice", design / "lna.sch"
    then = schematic.stat().st_mtime
    os.utime(netlist, (then - 1, then - 1))
    words = rf"^{netlist} is older than {schematic}; make netlist renders it again$"
    with pytest.raises(study.StudyError, match=words):
        study.read(design / "study.toml").check_netlist()
    os.utime(netlist, (then, then))
    study.read(design / "study.toml").check_netlist()


def test_netlist_not_rendered_by_make_fails(design):
    (design / "lna.spice").write_text((design / "lna.xschem.spice").read_text())
    with pytest.raises(study.StudyError, match="has no '\\* from' line .* can't be checked; make netlist"):
        study.read(design / "study.toml").check_netlist()


def test_stand_in_without_a_circuit_passes():
    study.read(CASES / "study_field.toml").check_netlist()


def test_stale_netlist_stops_window_and_monte_carlo_before_any_run(design, tmp_path):
    old = int(NOMINAL["nf_bg"])
    set_param(design / "lna.param", "nf_bg", old + 2)
    plan = study.read(design / "study.toml")
    calls = []

    def sweep(*args, **options):
        calls.append(args)
        raise AssertionError("the sweep was reached")

    with pytest.raises(study.StudyError, match=f"nf_bg = {old} where .* has {old + 2}"):
        window.run(plan, sweep, folder=tmp_path / "window")
    with pytest.raises(montecarlo.MonteCarloError, match=f"nf_bg = {old} where .* has {old + 2}"):
        montecarlo.samples(plan, montecarlo.nominal_point(plan), 4, folder=tmp_path / "mc", corner="near",
                           sweep=sweep)
    assert not calls and not (tmp_path / "window").exists() and not (tmp_path / "mc").exists()


# a current axis reads the branch current at tt

@pytest.mark.parametrize("scale, unit, holds", [
    (RATIO * 1000, "mA", True), (RATIO * 1e6, "uA", True), (RATIO, "A", True),
    (RATIO * 1000 - 0.1, "mA", False), (RATIO * 1000 + 0.1, "mA", False), (1000, "mA", False),
    (RATIO * 1000, "uA", False),
])
def test_current_axis_scale_is_the_replica_ratio(tmp_path, scale, unit, holds):
    # N = nf_cg / nf_bg of lna.param, which must not be 1 for the scale of 1000 to be wrong
    assert RATIO != 1
    path = edited(tmp_path, WIDTH_AXIS, current_axis(scale).replace('unit = "mA"', f'unit = "{unit}"'))
    if holds:
        assert study.read(path).y.scale == scale
    else:
        with pytest.raises(study.StudyError, match=re.escape(f"N = nf_cg / nf_bg = {RATIO:g} times the pin current")):
            study.read(path)


def test_current_axis_follows_a_scenario_replica_ratio(tmp_path):
    # nf_cg of 6 and 5 times lna.param's nf_bg, with the scale of the first
    bias = int(NOMINAL["nf_bg"])
    assert NOMINAL["nf_cg"] not in (6 * bias, 5 * bias)
    path = edited(tmp_path, WIDTH_AXIS, current_axis(6000))
    path.write_text(path.read_text().replace("cc_n = 4", f"nf_cg = {6 * bias}"))
    assert study.read(path).y.scale == 6000
    path.write_text(path.read_text().replace(f"nf_cg = {6 * bias}", f"nf_cg = {5 * bias}"))
    with pytest.raises(study.StudyError, match="= 5 times the pin current, so an axis in mA takes scale = 5000"):
        study.read(path)


def test_current_axis_refuses_its_width_on_the_other_axis(tmp_path):
    path = edited(tmp_path, r'param = "nf_cs"\n(.*\n){3}from = 10\nto = 50\nsteps = 41',
                  current_axis(3000).replace("i_cg_bias", "i_cs_bias").replace("I_CG", "I_CS"))
    path.write_text(path.read_text().replace('param = "nf_cg"', 'param = "nf_cs"'))
    with pytest.raises(study.StudyError, match="nf_cs is swept on the other axis"):
        study.read(path)


def test_current_axis_refuses_a_unit_that_is_not_a_current(tmp_path):
    path = edited(tmp_path, WIDTH_AXIS, current_axis(RATIO * 1000).replace('unit = "mA"', 'unit = "mV"'))
    with pytest.raises(study.StudyError, match="unit 'mV' is not a current"):
        study.read(path)
