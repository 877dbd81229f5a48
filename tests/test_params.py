import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from lauwin import params

ROOT = Path(__file__).resolve().parents[1]
PARAM = ROOT / "designs/lna/lna.param"

# each value as lna.param writes it, so the cases below follow the block's sizing
WRITTEN = dict(re.findall(r"^\.param (\w+) = (\S+)$", PARAM.read_text(), re.M))


def line(name):
    return f".param {name} = {WRITTEN[name]}"


def microamps(name):
    """A current's count of uA with no suffix, as a value missing its u would be written."""
    return f"{params.number(WRITTEN[name]) * 1e6:g}"


def garbled(tmp_path, old, new):
    text = PARAM.read_text()
    assert old in text
    path = tmp_path / "lna.param"
    path.write_text(text.replace(old, new, 1))
    return path


def line_of(old):
    text = PARAM.read_text()
    return text[:text.index(old)].count("\n") + 1


def project_copy(tmp_path):
    """The parts of the repository that make netlist and make layout need, with the venv linked in."""
    copy = tmp_path / "project"
    for name in ("designs", "lauwin"):
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy2(ROOT / name, copy / name)
    (copy / ".venv").symlink_to(ROOT / ".venv")
    return copy


def test_block_file_reads():
    values = params.read(PARAM)
    assert set(values) == set(params.LNA_NAMES)
    assert values["l_gate"] == pytest.approx(0.15)


@pytest.mark.parametrize("text, value", [
    ("125u", 125e-6), ("40p", 40e-12), ("2.5meg", 2.5e6), ("2.5MEG", 2.5e6), ("1e-3", 1e-3), ("-3", -3.0),
    ("1E3k", 1e6), (".5", 0.5), ("+5.", 5.0), ("2mil", 50.8e-6), ("3m", 3e-3), ("1f", 1e-15),
])
def test_spice_numbers(text, value):
    assert params.number(text) == pytest.approx(value, rel=1e-12)


# ngspice would read each of these as some number and say nothing
@pytest.mark.parametrize("text", ["4O", "125uA", "40pF", "5um", "2megohm", "1x", "e3", "1e", "--3", "1.2.3", "0x10",
                                  "1,5", "inf", "nan", "", "u"])
def test_trailing_letters_and_other_words_are_refused(text):
    with pytest.raises(ValueError, match="is not a number"):
        params.number(text)


@pytest.mark.parametrize("name, text", [
    ("nf_cg", "1"), ("nf_cs", "16.0"), ("cb_n", "1.6e1"), ("w_finger", "0.42"), ("rg_l", "1e-3"),
    ("i_cg_bias", "125u"), ("i_cs_bias", "1e-9"), ("i_cs_bias", "0.00999"), ("i_cs_bias", "0.01"),
    ("i_cg_bias", "9.99m"), ("i_cg_bias", "10.01m"),
])
def test_values_just_inside_the_rules_pass(name, text):
    assert params.fault(name, text, params.number(text)) is None


@pytest.mark.parametrize("name, text, words", [
    ("nf_cs", "16.5", "nf_cs = 16.5 is a device count, so it must be a whole number of at least 1"),
    ("nf_bg", "2.000001", "whole number"),
    ("cin_n", "0", "whole number of at least 1"),
    ("cc_n", "-4", "whole number of at least 1"),
    ("w_finger", "-5", "w_finger = -5 must be above zero"),
    ("l_gate", "0", "l_gate = 0 must be above zero"),
    ("rcg_l", "-1e-9", "must be above zero"),
    ("i_cg_bias", "0", "i_cg_bias = 0 must be above zero"),
    ("i_cs_bias", "-215u", "must be above zero"),
    ("w_finger", "5u", "sizes are in um"),
    ("cin_w", "28k", "sizes are in um"),
    ("rg_l", "1e999", "not a finite number"),
    ("i_cs_bias", "0.01001", "i_cs_bias = 0.01001 is read in amperes (0.01001 A), and a bias current above 10 mA "
                             "must carry a scale suffix, such as 10.01m for 10.01 mA"),
    ("i_cg_bias", "270", "i_cg_bias = 270 is read in amperes (270 A), and a bias current above 10 mA must carry a "
                         "scale suffix, such as 270u for 270 uA"),
])
def test_values_past_the_rules_fail(name, text, words):
    assert words in params.fault(name, text, params.number(text))


@pytest.mark.parametrize("old, new, words", [
    (".param nf_cs = ", ".param nf_cs = \n*", "nf_cs has no value"),
    (".param nf_cs = ", ".param nf_cz = ", "unknown parameter nf_cz"),
    (".param rb_w = ", ".param rb_w = wide\n*", "'wide' is not a number"),
    (".param rg_l = ", "param rg_l = ", "expected '.param NAME = VALUE'"),
    (".param cb_n = ", "* .param cb_n = ", "missing cb_n"),
    (".param cb_n = ", ".param cc_n = 3\n.param cb_n = ", "cc_n is set twice"),
])
def test_garbled_file_names_the_line(tmp_path, old, new, words):
    path = garbled(tmp_path, old, new)
    with pytest.raises(params.ParamError, match=words) as error:
        params.read(path)
    if "missing" not in words:
        assert f"{path}:" in str(error.value)


@pytest.mark.parametrize("old, new, words", [
    (line("nf_cs"), ".param nf_cs = 4O", "'4O' is not a number (write digits with at most a SPICE scale suffix"),
    (line("i_cg_bias"), f"{line('i_cg_bias')}A", f"'{WRITTEN['i_cg_bias']}A' is not a number"),
    (line("nf_cs"), ".param nf_cs = 16.5", "nf_cs = 16.5 is a device count"),
    (line("cb_n"), ".param cb_n = 0", "cb_n = 0 is a device count"),
    (line("w_finger"), ".param w_finger = -5", "w_finger = -5 must be above zero"),
    (line("rb_l"), ".param rb_l = 0", "rb_l = 0 must be above zero"),
    (line("i_cs_bias"), f".param i_cs_bias = -{WRITTEN['i_cs_bias']}",
     f"i_cs_bias = -{WRITTEN['i_cs_bias']} must be above zero"),
    (line("l_gate"), f"{line('l_gate')}u", "sizes are in um"),
    (line("i_cs_bias"), f".param i_cs_bias = {microamps('i_cs_bias')}",
     f"i_cs_bias = {microamps('i_cs_bias')} is read in amperes"),
])
def test_bad_value_names_the_file_line_and_reason(tmp_path, old, new, words):
    path = garbled(tmp_path, old, new)
    with pytest.raises(params.ParamError) as error:
        params.read(path)
    assert str(error.value).startswith(f"{path}:{line_of(old)}: {new!r}: ")
    assert words in str(error.value)


def test_whole_count_written_with_a_point_reads(tmp_path):
    assert "." not in WRITTEN["nf_cs"]
    values = params.read(garbled(tmp_path, line("nf_cs"), f"{line('nf_cs')}.0"))
    assert values["nf_cs"] == int(WRITTEN["nf_cs"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(params.ParamError, match="no such parameter file"):
        params.read(tmp_path / "none.param")


def test_render_puts_params_first_in_subcircuit(tmp_path):
    netlist = tmp_path / "in.spice"
    netlist.write_text(".subckt lna in out vss\nX1 out in vss vss sky130_fd_pr__nfet_01v8 W='w_finger*nf_cg'\n.include lna.param\n.ends\n")
    out = tmp_path / "out.spice"
    params.render(PARAM, netlist, out)
    lines = out.read_text().splitlines()
    assert lines[0].startswith(".subckt lna")
    assert lines[2].startswith(".param l_gate =")
    assert not any(line.startswith(".include") for line in lines)


def test_render_without_include_fails(tmp_path):
    netlist = tmp_path / "in.spice"
    netlist.write_text(".subckt lna in out vss\n.ends\n")
    with pytest.raises(params.ParamError, match="expected one '.include lna.param'"):
        params.render(PARAM, netlist, tmp_path / "out.spice")


# make netlist and make layout must both stop on a garbled file, naming its line
@pytest.mark.parametrize("target", ["netlist", "layout"])
@pytest.mark.parametrize("old, new, words", [
    (".param nf_cs = ", ".param nf_cs = x", f"'x{WRITTEN['nf_cs']}' is not a number"),
    (line("nf_cs"), ".param nf_cs = 4O", "'4O' is not a number"),
    (line("nf_cs"), ".param nf_cs = 16.5", "nf_cs = 16.5 is a device count, so it must be a whole number"),
    (line("w_finger"), ".param w_finger = -5", "w_finger = -5 must be above zero"),
])
def test_make_stops_on_garbled_file(tmp_path, target, old, new, words):
    copy = project_copy(tmp_path)
    param = copy / "designs/lna/lna.param"
    param.write_text(param.read_text().replace(old, new, 1))

    result = subprocess.run(["make", "-s", "-o", ".venv/.done", target], cwd=copy, capture_output=True, text=True,
                            env=os.environ | {"HOME": str(tmp_path)})
    assert result.returncode != 0
    assert f"designs/lna/lna.param:{line_of(old)}: " in result.stderr, result.stderr
    assert words in result.stderr, result.stderr
    assert not (copy / "build/netlist/lna.spice").exists()
    assert not (copy / "build/gds/lna.gds").exists()


# xschem writes its ~/.xschem under build/, never into the user's HOME
@pytest.mark.parametrize("home", ["an empty folder", "an empty string"])
def test_netlist_leaves_home_alone(tmp_path, home):
    copy = project_copy(tmp_path)
    folder = tmp_path / "home"
    folder.mkdir()
    environ = os.environ | {"HOME": str(folder) if home == "an empty folder" else ""}
    before = root_xschem()

    result = subprocess.run(["make", "-s", "-o", ".venv/.done", "netlist"], cwd=copy, capture_output=True, text=True,
                            env=environ, timeout=20)
    assert result.returncode == 0, result.stderr
    assert (copy / "build/netlist/lna.spice").stat().st_size > 0
    assert list(folder.iterdir()) == []
    assert root_xschem() == before
    assert (copy / "build/xschem-home/.xschem").is_dir()


def root_xschem():
    """What /.xschem holds, with times, or None."""
    folder = Path("/.xschem")
    if not folder.is_dir():
        return None
    return sorted((path.name, path.stat().st_mtime_ns) for path in folder.iterdir())


# command lines

@pytest.mark.parametrize("module", ["lauwin.params", "lauwin.measure", "lauwin.bench_window"])
@pytest.mark.parametrize("option", ["--help", "-h"])
def test_command_line_answers_help(tmp_path, module, option):
    done = subprocess.run([ROOT / ".venv/bin/python", "-m", module, option], cwd=tmp_path, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith(f"usage: python -m {module}") and not done.stderr
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("module, arguments", [
    ("lauwin.params", []), ("lauwin.params", ["a", "b"]), ("lauwin.measure", []), ("lauwin.measure", ["nokit"]),
    ("lauwin.bench_window", ["extra"]),
])
def test_command_line_with_wrong_arguments_gives_usage_and_fails(tmp_path, module, arguments):
    done = subprocess.run([ROOT / ".venv/bin/python", "-m", module, *arguments], cwd=tmp_path, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 2 and done.stderr.startswith(f"usage: python -m {module}") and not done.stdout
