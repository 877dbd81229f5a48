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


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(limits.LimitsError, match="No such file"):
        limits.read(tmp_path / "none.limits.toml")
