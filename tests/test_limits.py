from pathlib import Path

import pytest

from lauwin import limits

ROOT = Path(__file__).resolve().parents[1]


def test_locked_files_read():
    lna = limits.read(ROOT / "signoff/lna.limits.toml")
    assert [corner.name for corner in lna.corners] == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert lna.corner("ss_hot").res == "high" and lna.corner("tt").res is None
    nf = next(row for row in lna.rows if row.name == "nf")
    assert (nf.bench, nf.maximum, nf.minimum) == ("noise", 5.0, None)
    assert next(row for row in lna.rows if row.name == "nf_mismatch").samples == 40
    assert limits.read(ROOT / "signoff/xo.limits.toml").rows


@pytest.mark.parametrize("row, value, distance", [
    (limits.Row("nf", "noise.nf_db", maximum=5.0), 4.99, 0.01),
    (limits.Row("nf", "noise.nf_db", maximum=5.0), 5.01, -0.01),
    (limits.Row("gain", "ac.gain_db", minimum=14.0), 14.01, 0.01),
    (limits.Row("gain", "ac.gain_db", minimum=14.0), 13.99, -0.01),
    (limits.Row("amplitude", "startup.vpp_xin", minimum=0.4, maximum=1.4), 1.41, -0.01),
    (limits.Row("amplitude", "startup.vpp_xin", minimum=0.4, maximum=1.4), 0.39, -0.01),
    (limits.Row("amplitude", "startup.vpp_xin", minimum=0.4, maximum=1.4), 0.5, 0.1),
])
def test_signed_distance(row, value, distance):
    assert row.distance(value) == pytest.approx(distance)


def test_distance_of_nan_fails():
    with pytest.raises(limits.LimitsError):
        limits.Row("nf", "noise.nf_db", maximum=5.0).distance(float("nan"))


@pytest.mark.parametrize("text, words", [
    ('[[corner]]\nname = "tt"\nprocess = "nokit"\nvdd = 1.8\ntemp = 27\n', "process 'nokit'"),
    ('[[corner]]\nname = "ss"\nprocess = "ss"\nvdd = 1.8\ntemp = 27\nres = "high"\n', "res and cap"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n', "needs vdd and temp"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = "high"\ntemp = 27\n', "vdd = 'high' is not a number"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n[[spec]]\nname = "nf"\nfigure = "noise.nf_db"\n',
     "neither min nor max"),
    ('kind = "analog"\n', "no \\[\\[corner\\]\\]"),
    ('[[corner]\n', "not TOML"),
])
def test_garbled_limits_fail(tmp_path, text, words):
    path = tmp_path / "x.limits.toml"
    path.write_text(text)
    with pytest.raises(limits.LimitsError, match=words):
        limits.read(path)


CORNER = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n'
NF = '[[spec]]\nname = "nf"\nfigure = "noise.nf_db"\n'


@pytest.mark.parametrize("row, words", [
    ('max = 5\nstretch = "false"\n', "stretch = 'false' is not true or false"),
    ('max = 5\nstretch = 0\n', "stretch = 0 is not true or false"),
    ('max = 5\nsamples = 40.9\n', "samples = 40.9 is not a count"),
    ('max = 5\nsamples = 0\n', "samples = 0 is not a count"),
    ('max = 5\nsamples = true\n', "samples = True is not a count"),
    ('mxa = 5\n', "unknown key 'mxa'"),
    ('max = 5\nat = {vdd = 1.0}\n', "does not handle at"),
    ('min = 5\nmax = 4\n', "min 5 at or above max 4, an empty range"),
    ('min = 5\nmax = 5\n', "min 5 at or above max 5, an empty range"),
    ('max = "5"\n', "max = '5' is not a number"),
    ('max = 5\nunit = 3\n', "unit = 3 is not a string"),
])
def test_strict_rows_fail(tmp_path, row, words):
    path = tmp_path / "x.limits.toml"
    path.write_text(CORNER + NF + row)
    with pytest.raises(limits.LimitsError, match=words):
        limits.read(path)


def test_range_just_inside_reads(tmp_path):
    path = tmp_path / "x.limits.toml"
    path.write_text(CORNER + NF + "min = 5\nmax = 5.000001\nsamples = 1\nstretch = false\n")
    row = limits.read(path).rows[0]
    assert (row.minimum, row.maximum, row.samples, row.stretch) == (5.0, 5.000001, 1, False)


@pytest.mark.parametrize("text, words", [
    (CORNER.replace("vdd = 1.8", "vdd = 1.8\nvdd_typo = 1"), "unknown key 'vdd_typo'"),
    (CORNER.replace("vdd = 1.8", "vdd = 1.8\nparams = {x = 1}"), "does not handle params"),
    (CORNER.replace("vdd = 1.8", "vdd = 0"), "vdd = 0 must be above zero"),
    (CORNER + CORNER, "corner tt is given twice"),
    (CORNER + NF + "max = 5\n" + NF + "max = 4\n", "row nf is given twice"),
    ('kinds = "analog"\n' + CORNER, "unknown key 'kinds'"),
    (CORNER + '[[spec]]\nname = "nf"\nfigure = "nf_db"\nmax = 5\n', "figure 'nf_db' is not BENCH.NAME"),
])
def test_strict_files_fail(tmp_path, text, words):
    path = tmp_path / "x.limits.toml"
    path.write_text(text)
    with pytest.raises(limits.LimitsError, match=words):
        limits.read(path)


@pytest.mark.parametrize("vdd", ["1.62", "1.98", "1.8"])
def test_supply_at_the_ends_of_the_device_range_reads(tmp_path, vdd):
    path = tmp_path / "x.limits.toml"
    path.write_text(CORNER + CORNER.replace('"tt"', '"hv"', 1).replace("vdd = 1.8", f"vdd = {vdd}"))
    assert limits.read(path).corner("hv").vdd == float(vdd)


@pytest.mark.parametrize("vdd", ["1.619", "1.981", "17.1", "0.18", "3.3"])
def test_supply_past_the_device_range_names_file_and_corner(tmp_path, vdd):
    path = tmp_path / "x.limits.toml"
    path.write_text(CORNER + CORNER.replace('"tt"', '"hv"', 1).replace("vdd = 1.8", f"vdd = {vdd}"))
    with pytest.raises(limits.LimitsError) as caught:
        limits.read(path)
    assert str(caught.value) == (f"{path}: corner 2 (hv): vdd = {vdd} V is outside 1.62 to 1.98 V, the range of "
                                 "the block's 1.8 V devices (nfet_01v8)")


def test_configuration_adds_its_own_rows():
    spec = limits.read(ROOT / "signoff/lna.toml")
    locked = limits.read(ROOT / "signoff/lna.limits.toml")
    # the configuration adds the crossings where a row missed (designs/lna/crossings.toml)
    assert spec.corners[:len(locked.corners)] == locked.corners
    assert [corner.name for corner in spec.corners[len(locked.corners):]] == [
        "ss_low_hot_lv", "ss_low_hot_hv", "ff_low_hot_lv", "ff_high_hot_lv", "ff_high_hot_hv"]
    assert spec.rows[:len(locked.rows)] == locked.rows
    headroom = {row.name: row for row in spec.rows[len(locked.rows):]}
    assert sorted(headroom) == ["ibcg_headroom", "ibcs_headroom"]
    assert headroom["ibcg_headroom"] == limits.Row("ibcg_headroom", "op.ibcg_headroom_v", minimum=0.2, unit="V")
    assert [row.name for row in spec.rows if row.binding] == [
        "s11", "gain", "nf", "iip3", "f3db", "idd", "ibcg_headroom", "ibcs_headroom"]


def test_configuration_include_is_read_from_the_project_root(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/x.limits.toml").write_text(CORNER + NF + "max = 5\n")
    config = tmp_path / "signoff/x.toml"
    config.write_text('include = "signoff/x.limits.toml"\n[[spec]]\nname = "idd"\nfigure = "op.idd_ma"\nmax = 6\n'
                      + CORNER.replace('"tt"', '"ff_low"', 1).replace('process = "tt"', 'process = "ff"')
                      + 'res = "low"\ncap = "low"\n')
    spec = limits.read(config)
    assert [row.name for row in spec.rows] == ["nf", "idd"]
    assert [corner.name for corner in spec.corners] == ["tt", "ff_low"]
    assert spec.corner("ff_low") == limits.Corner("ff_low", "ff", 1.8, 27.0, "low", "low")

    config.write_text('include = "signoff/none.limits.toml"\n')
    with pytest.raises(limits.LimitsError, match="includes signoff/none.limits.toml, which is in no folder"):
        limits.read(config)
    config.write_text('include = "signoff/x.toml"\n')
    with pytest.raises(limits.LimitsError, match="includes itself"):
        limits.read(config)
    config.write_text('include = "signoff/x.limits.toml"\n' + NF + "max = 4\n")
    with pytest.raises(limits.LimitsError, match="row nf is given twice"):
        limits.read(config)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(limits.LimitsError, match="No such file"):
        limits.read(tmp_path / "none.limits.toml")
