import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import with_params
from lauwin import cli, model, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
FAULTS = ROOT / "tests/faults"
FIGURES = ("zin_ohm", "gain_db", "nf_db", "cg_share")

# 0.05 dB of |Z_in| is 0.58 %
ZIN_TOLERANCE = 0.005
DB_TOLERANCE = 0.05


def simulate(netlist: Path, folder: Path, **values) -> dict[str, float]:
    """Run an ideal netlist, with some of its .param values replaced in a copy."""
    text = with_params(netlist.read_text(), **values)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / netlist.name
    copy.write_text(text)
    return spice.run(copy, folder, FIGURES)


def disagreements(simulated: dict[str, float], point: model.Point) -> list[str]:
    found = []
    if abs(simulated["zin_ohm"] / point.z_in_ohm - 1) > ZIN_TOLERANCE:
        found.append(f"Z_in {simulated['zin_ohm']:.3f} against {point.z_in_ohm:.3f} ohm")
    if abs(simulated["gain_db"] - point.gain_db) > DB_TOLERANCE:
        found.append(f"G {simulated['gain_db']:.3f} against {point.gain_db:.3f} dB")
    if abs(simulated["nf_db"] - point.nf_db) > DB_TOLERANCE:
        found.append(f"NF {simulated['nf_db']:.3f} against {point.nf_db:.3f} dB")
    return found


# Hand values

def test_input_match_by_hand():
    assert model.z_in(0.02) == pytest.approx(50.0)
    assert model.z_in(0.02, 600) == pytest.approx(1 / (0.02 + 1 / 600))
    assert model.g_cg_match(50) == pytest.approx(0.02)
    assert model.g_cg_match(50, 500) == pytest.approx(0.018)


def test_no_match_below_source_resistance():
    with pytest.raises(model.ModelError, match="no g_mCG matches"):
        model.g_cg_match(50, 40)


def test_stage_gains_by_hand():
    assert model.out_cg(0.02, 400) == pytest.approx(8.0)
    assert model.out_cs(0.04, 200) == pytest.approx(-8.0)
    assert model.gain(0.02, 0.04, 400, 200) == pytest.approx(16.0)
    assert model.gain_cancelled(400, 50) == pytest.approx(16.0)


def test_cancellation_conditions_by_hand():
    assert model.g_cs_eq7(0.02, 400, 200) == pytest.approx(0.04)
    assert model.g_cs_cancel(400, 200, 50) == pytest.approx(0.04)
    assert model.g_cs_cancel(400, 200, 50, 600) == pytest.approx(400 * (1 / 50 + 1 / 600) / 200)


def test_eq9_by_hand():
    final = model.scenario("final")
    assert model.noise_factor_eq9(final) == pytest.approx(1 + 1 + 50 / 300 * 2)
    start = model.scenario("start")
    assert model.noise_factor_eq9(start) == pytest.approx(1 + 0.5 + 50 / 400 * 1.5)


def test_f_c_by_hand():
    assert model.f_c(300, 100e-15) == pytest.approx(5.305e9, rel=1e-3)


@pytest.mark.parametrize("g_cg, g_cs", [(0.02, 0.04), (0.015, 0.05), (0.03, 0.01)])
def test_eq6_is_the_exact_form_with_rb_open(g_cg, g_cs):
    s = model.scenario("start").open_rb()
    assert model.noise_factor_eq6(s, g_cg, g_cs) == pytest.approx(model.noise_factor(s, g_cg, g_cs))


@pytest.mark.parametrize("name", ["start", "final"])
def test_exact_form_reduces_to_eq9(name):
    s = model.scenario(name).open_rb()
    point = model.Point.designed(s)
    assert model.noise_factor(s, point.g_cg, point.g_cs) == pytest.approx(model.noise_factor_eq9(s))


# Against ngspice

@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["start", "final"])
def test_ngspice_agrees_with_the_exact_model(tmp_path, name):
    simulated = simulate(CASES / f"cgcs_{name}.sp", tmp_path)
    point = model.Point.designed(model.scenario(name))
    assert not disagreements(simulated, point), f"ngspice and the model disagree: {disagreements(simulated, point)}"
    assert simulated["zin_ohm"] == pytest.approx(50.0, rel=ZIN_TOLERANCE)


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["start", "final"])
def test_eq9_holds_with_rb_open(tmp_path, name):
    simulated = simulate(CASES / f"cgcs_{name}.sp", tmp_path, rb="1e15")
    eq9 = model.db10(model.noise_factor_eq9(model.scenario(name)))
    assert simulated["nf_db"] == pytest.approx(eq9, abs=DB_TOLERANCE)


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["start", "final"])
def test_error_of_eq9_with_rb(tmp_path, name):
    s = model.scenario(name)
    simulated = simulate(CASES / f"cgcs_{name}.sp", tmp_path)
    eq9 = model.db10(model.noise_factor_eq9(s))
    predicted = eq9 - model.Point.designed(s).nf_db
    print(f"{name}: eq. (9) {eq9:.3f} dB, ngspice {simulated['nf_db']:.3f} dB, "
          f"error {eq9 - simulated['nf_db']:+.3f} dB against {predicted:+.3f} dB from the exact form")
    assert eq9 - simulated["nf_db"] == pytest.approx(predicted, abs=DB_TOLERANCE)
    assert predicted < -0.2


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["start", "final"])
def test_cg_noise_cancels_at_the_exact_condition_only(tmp_path, name):
    s = model.scenario(name)
    exact = simulate(CASES / f"cgcs_{name}.sp", tmp_path / "exact")
    assert exact["cg_share"] < 1e-9

    g_cg = model.g_cg_match(s.r_s, s.r_b)
    g_cs = model.g_cs_eq7(g_cg, s.r_cg, s.r_cs)
    eq7 = simulate(CASES / f"cgcs_{name}.sp", tmp_path / "eq7", gcs=f"{g_cs:.9g}")
    share = model.Point(s, g_cg, g_cs).cg_noise_share
    assert share > 1e-3
    assert eq7["cg_share"] == pytest.approx(share, rel=0.02)


@pytest.mark.ngspice
@pytest.mark.parametrize("patch, name, caught", [
    ("ideal_gcs_doubled", "start", ["G", "NF"]),
    ("ideal_loads_swapped", "start", ["G", "NF"]),
    ("ideal_gcg_doubled", "final", ["Z_in", "G"]),
    ("ideal_rb_rcg_swapped", "final", ["Z_in", "G", "NF"]),
])
def test_planted_netlist_faults_are_caught(tmp_path, patch, name, caught):
    assert shutil.which("patch"), "patch is not on the path"
    (tmp_path / "tests/cases").mkdir(parents=True)
    shutil.copy(CASES / f"cgcs_{name}.sp", tmp_path / "tests/cases")
    text = (FAULTS / f"{patch}.patch").read_text()
    assert "deliberate test bug" in text.splitlines()[0].lower()
    subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path)], input=text, text=True, check=True)
    simulated = simulate(tmp_path / f"tests/cases/cgcs_{name}.sp", tmp_path / "run")
    found = disagreements(simulated, model.Point.designed(model.scenario(name)))
    assert [entry.split()[0] for entry in found] == caught


# Bad input

@pytest.mark.parametrize("text, words", [
    ("[start]\nr_cg = 400\nr_cs = 200\nr_b = 600\nr_s = 50\n", "misses gamma"),
    ("[start]\nr_cg = 400\nr_cs = 'high'\nr_b = 600\nr_s = 50\ngamma = 1\n", "r_cs = 'high' is not a positive number"),
    ("[start]\nr_cg = 400\nr_cs = 200\nr_b = -600\nr_s = 50\ngamma = 1\n", "r_b = -600 is not a positive"),
    ("[start]\nr_cg = 400\nr_cs = 200\nr_b = 600\nr_s = 50\ngamma = 1\nr_x = 3\n", "unknown keys r_x"),
    ("[start\nr_cg = 400\n", "not TOML"),
    ("r_cg = 400\n", "not a \\[scenario\\] table"),
    ("", "no scenario"),
])
def test_garbled_scenario_file_fails(tmp_path, text, words):
    path = tmp_path / "scenarios.toml"
    path.write_text(text)
    with pytest.raises(model.ModelError, match=words):
        model.scenario("start", path)


def test_missing_scenario_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no scenario 'middle'"):
        model.scenario("middle")
    with pytest.raises(model.ModelError, match="No such file"):
        model.scenario("start", tmp_path / "none.toml")


@pytest.mark.ngspice
def test_garbled_netlist_fails(tmp_path):
    text = (CASES / "cgcs_start.sp").read_text().replace("Gcs outn 0 x 0 {gcs}", "Gcs outn 0 x {gcs}")
    (tmp_path / "bad.sp").write_text(text)
    with pytest.raises(spice.SpiceError):
        spice.run(tmp_path / "bad.sp", tmp_path / "run", FIGURES)


@pytest.mark.ngspice
def test_netlist_that_prints_no_figure_fails(tmp_path):
    text = (CASES / "cgcs_start.sp").read_text().replace('echo "nf_db', 'echo "nfdb')
    (tmp_path / "quiet.sp").write_text(text)
    with pytest.raises(spice.SpiceError, match="no nf_db printed"):
        spice.run(tmp_path / "quiet.sp", tmp_path / "run", FIGURES)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no such deck"):
        spice.run(tmp_path / "none.sp", tmp_path / "run", FIGURES)


def test_unreadable_figure_fails():
    with pytest.raises(spice.SpiceError, match="is not a number"):
        spice.parse("nf_db = 3.2.1\n", ["nf_db"])
    with pytest.raises(spice.SpiceError, match="nan"):
        spice.parse("nf_db = nan\n", ["nf_db"])
    with pytest.raises(spice.SpiceError, match="printed 2 times"):
        spice.parse("nf_db = 3\nnf_db = 4\n", ["nf_db"])


# The command

def test_command_prints_the_scenario(capsys):
    assert cli.main(["model", "--scenario", "final"]) == 0
    out = capsys.readouterr().out
    assert "R_CG 300, R_CS 300, R_B 500" in out
    assert re.search(r"NF by eq\. \(9\)\s+3\.6798", out)
    assert re.search(r"g_mCS for cancellation\s+22\.0000", out)


@pytest.mark.ngspice
def test_command_runs_a_netlist_beside_the_model(capsys):
    assert cli.main(["model", "--scenario", "start", "--netlist", str(CASES / "cgcs_start.sp")]) == 0
    assert re.search(r"NF exact\s+2\.5828\s+2\.5828", capsys.readouterr().out)


def test_command_refuses_unknown_scenario(capsys):
    assert cli.main(["model", "--scenario", "middle"]) == 1
    assert "no scenario 'middle'" in capsys.readouterr().err


def test_given_transconductances_are_used(capsys):
    assert cli.main(["model", "--scenario", "start", "--open-rb", "--gm-cg", "20", "--gm-cs", "40"]) == 0
    out = capsys.readouterr().out
    assert re.search(r"Z_in\s+50\.0000", out)
    assert math.isclose(float(re.search(r"NF exact\s+(\S+)", out)[1]), 2.2724, abs_tol=1e-4)


@pytest.mark.parametrize("option", ["--gm-cg", "--gm-cs"])
@pytest.mark.parametrize("value", ["0", "-0", "-5", "-1e-9", "nan", "inf", "-inf", "1e999"])
def test_transconductance_that_is_not_above_zero_fails(capsys, option, value):
    assert cli.main(["model", "--scenario", "start", f"{option}={value}"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert f"{option} " in captured.err and "give a transconductance in mS above zero" in captured.err


def test_small_transconductance_is_used_not_replaced(capsys):
    assert cli.main(["model", "--scenario", "start", "--open-rb", "--gm-cg", "0.001", "--gm-cs", "40"]) == 0
    assert re.search(r"Z_in\s+1000000\.0000", capsys.readouterr().out)


@pytest.mark.parametrize("option", ["--gm-cg", "--gm-cs"])
def test_zero_transconductance_beside_a_netlist_fails(capsys, option):
    assert cli.main(["model", "--scenario", "start", "--netlist", str(CASES / "cgcs_start.sp"), option, "0"]) == 1
    assert "above zero" in capsys.readouterr().err
