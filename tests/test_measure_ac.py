import math

import numpy as np
import pytest

from conftest import run_case
from lauwin.measure import MeasureError, ac, data, op

POLE = 2e9
BAND_F = np.linspace(0.3e9, 1e9, 701)
WIDE_F = np.logspace(7, math.log10(20e9), 301)


def single_pole(frequency, gain=20.0, pole=POLE):
    return gain / (1 + 1j * frequency / pole)


def db(values):
    return 20 * np.log10(np.abs(values))


# Hand values of the differential VCCS case

def crossing(pole, low_edge):
    """f where a single pole's gain is 3 dB under its value at the low band edge."""
    return pole * math.sqrt(10 ** 0.3 * (1 + (low_edge / pole) ** 2) - 1)


@pytest.mark.ngspice
def test_vccs_gain_and_bandwidth_by_hand(tmp_path):
    figures = ac.figures(run_case(tmp_path, "ac_vccs.sp", "ac.sp"))
    # 2 gm R = 20 under a pole at 2 GHz
    assert figures["gain_db"] == pytest.approx(20 * math.log10(20 / math.sqrt(1 + (0.9 / 2) ** 2)), abs=0.01), \
        "gain differs from the hand value"
    assert figures["f3db_ghz"] == pytest.approx(crossing(POLE, 0.3e9) / 1e9, rel=0.002), \
        "f3db differs from the hand value"
    assert figures["imbalance_db"] == pytest.approx(0, abs=1e-3)
    assert figures["imbalance_deg"] == pytest.approx(0, abs=1e-3)


@pytest.mark.ngspice
def test_vccs_imbalance_by_hand(tmp_path):
    figures = ac.figures(run_case(tmp_path, "ac_vccs.sp", "ac.sp", rn=400))
    plus, minus = 2e9, 2.5e9

    # amplitude worst at the low edge, phase worst at the high edge
    amplitude = 20 * math.log10(500 / 400) + 10 * math.log10((1 + (0.3e9 / minus) ** 2) / (1 + (0.3e9 / plus) ** 2))
    phase = math.degrees(math.atan(1e9 / plus) - math.atan(1e9 / minus))
    assert figures["imbalance_db"] == pytest.approx(amplitude, abs=0.005), "imbalance differs from the hand value"
    assert figures["imbalance_deg"] == pytest.approx(phase, abs=0.02), "phase error differs from the hand value"


@pytest.mark.ngspice
def test_supply_current_and_headroom_by_hand(tmp_path):
    figures = op.figures(run_case(tmp_path, "op_resistors.sp", "op.sp"))
    assert figures["idd_ma"] == pytest.approx(1.8 + 0.6 + 0.45, abs=1e-4), "idd differs from the hand value"
    assert figures["ibcg_headroom_v"] == pytest.approx(0.6, abs=1e-6)
    assert figures["ibcs_headroom_v"] == pytest.approx(1.35, abs=1e-6)


# Picks on synthetic sweeps

def test_f3db_interpolates_between_points():
    band, wide = single_pole(BAND_F), single_pole(WIDE_F)
    found = ac.f3db_ghz(BAND_F, db(band), WIDE_F, db(wide))
    assert found == pytest.approx(crossing(POLE, 0.3e9) / 1e9, rel=0.002)


def test_f3db_starts_at_the_in_band_peak():
    # a peak at 1 GHz in band, above which the gain falls
    shaped = lambda f: single_pole(f) * (1 + (f / 1e9) ** 2) / (1 + (f / 1.2e9) ** 4)
    band, wide = shaped(BAND_F), shaped(WIDE_F)
    found = ac.f3db_ghz(BAND_F, db(band), WIDE_F, db(wide))
    peak = db(band).max()
    assert np.interp(found * 1e9, WIDE_F, db(wide)) == pytest.approx(peak - 3, abs=0.05)
    assert found > 1.0


def test_f3db_without_a_fall_fails():
    flat = np.full(len(WIDE_F), 20.0)
    with pytest.raises(MeasureError, match="never falls 3 dB"):
        ac.f3db_ghz(BAND_F, np.full(len(BAND_F), 20.0), WIDE_F, flat)


def test_f3db_just_past_the_sweep_end_fails():
    # the crossing lies just above 20 GHz, so the sweep must not invent it
    pole = 20.1e9
    band, wide = single_pole(BAND_F, pole=pole), single_pole(WIDE_F, pole=pole)
    assert crossing(pole, 0.3e9) > WIDE_F[-1]
    with pytest.raises(MeasureError, match="never falls 3 dB"):
        ac.f3db_ghz(BAND_F, db(band), WIDE_F, db(wide))
    pole = 19.9e9
    band, wide = single_pole(BAND_F, pole=pole), single_pole(WIDE_F, pole=pole)
    assert crossing(pole, 0.3e9) < WIDE_F[-1]
    assert ac.f3db_ghz(BAND_F, db(band), WIDE_F, db(wide)) == pytest.approx(crossing(pole, 0.3e9) / 1e9, rel=0.002)


# The first wide point above the peak must still be less than 3 dB down, or the crossing
# could lie anywhere below it.
@pytest.mark.parametrize("first_db", [17.01, 16.99])
def test_first_point_above_the_peak(first_db):
    frequency = np.array([0.1e9, 0.3e9, 0.5e9, 1e9, 2e9])
    gain = np.array([20.0, 20.0, first_db, 10.0, 5.0])
    if first_db > 17:
        found = ac.f3db_ghz(BAND_F, np.full(len(BAND_F), 20.0), frequency, gain)
        share = (first_db - 17) / (first_db - 10)
        assert found == pytest.approx(10 ** (math.log10(0.5) + share * math.log10(2)), rel=1e-9)
    else:
        with pytest.raises(MeasureError, match="the gain is already 3 dB down at the first point above the peak"):
            ac.f3db_ghz(BAND_F, np.full(len(BAND_F), 20.0), frequency, gain)


# the gain peaks at the upper band edge, 1 GHz, and the wide sweep ends there or just above it
@pytest.mark.parametrize("above", [0, 2])
def test_wide_sweep_ending_at_the_peak(above):
    band_gain = np.linspace(19.0, 20.0, len(BAND_F))
    frequency = np.array([0.1e9, 0.3e9, 0.6e9, 1e9, 1.001e9, 2e9])[:4 + above]
    gain = np.array([19.0, 19.0, 19.5, 20.0, 18.0, 15.0])[:4 + above]
    if above:
        share = (18 - 17) / (18 - 15)
        assert ac.f3db_ghz(BAND_F, band_gain, frequency, gain) == pytest.approx(
            10 ** (math.log10(1.001e9) + share * math.log10(2 / 1.001)) / 1e9, rel=1e-9)
    else:
        with pytest.raises(MeasureError, match="the wide sweep stops below the gain peak"):
            ac.f3db_ghz(BAND_F, band_gain, frequency, gain)


def test_gain_needs_the_spot_frequency():
    ones = np.ones(len(BAND_F))
    assert ac.gain_db(BAND_F, 10 * ones, ones) == pytest.approx(20.0)
    with pytest.raises(MeasureError, match="900 MHz"):
        ac.gain_db(BAND_F + 0.5e6, ones, ones)


# the spot may be off 900 MHz by 1e-9 of it for rounding, and no further
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("offset", [0.5e-9, 2e-9])
def test_spot_just_off_900_mhz(sign, offset):
    frequency = BAND_F.copy()
    spot = int(np.argmin(np.abs(frequency - 900e6)))
    frequency[spot] = 900e6 * (1 + sign * offset)
    ones = np.ones(len(frequency))
    if offset < 1e-9:
        assert ac.gain_db(frequency, 10 * ones, ones) == pytest.approx(20.0)
    else:
        with pytest.raises(MeasureError, match="no single point at 900 MHz"):
            ac.gain_db(frequency, 10 * ones, ones)


# a band edge may be off by 1e-9 of it for rounding, and no further
@pytest.mark.parametrize("edge", [0, -1])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("offset", [0.5e-9, 2e-9])
def test_band_edge_just_off(edge, sign, offset):
    frequency = BAND_F.copy()
    frequency[edge] *= 1 + sign * offset
    if offset < 1e-9:
        assert len(data.band(frequency, *ac.BAND)) == len(BAND_F)
    else:
        with pytest.raises(MeasureError, match="band edge"):
            data.band(frequency, *ac.BAND)


# a step may be 1e-6 longer than a 40th of a decade for rounding, and no further
@pytest.mark.parametrize("excess", [0.5e-6, 2e-6])
def test_band_density_just_short(excess):
    step = (1 + excess) / 40
    logs = np.arange(math.log10(0.3e9), 9, step)
    frequency = np.append(10 ** logs, 1e9)
    assert np.diff(np.log10(frequency)).max() == pytest.approx(step, rel=1e-9)
    if excess < 1e-6:
        assert len(data.band(frequency, 0.3e9, 1e9, per_decade=40)) == len(frequency)
    else:
        with pytest.raises(MeasureError, match="fewer than 40 points a decade"):
            data.band(frequency, 0.3e9, 1e9, per_decade=40)


@pytest.mark.parametrize("worst_at", [0, -1])
def test_imbalance_takes_the_worst_point_in_both_orders(worst_at):
    ratio = np.full(len(BAND_F), 1.1, dtype=complex)
    ratio[worst_at] = 1.5 * np.exp(1j * np.radians(20))
    plus, minus = ratio, -np.ones(len(BAND_F))
    assert ac.imbalance_db(BAND_F, plus, minus) == pytest.approx(20 * math.log10(1.5))
    assert ac.imbalance_deg(BAND_F, plus, minus) == pytest.approx(20)


@pytest.mark.parametrize("worst_at", [0, -1])
def test_imbalance_counts_a_smaller_plus_side_too(worst_at):
    ratio = np.full(len(BAND_F), 1.0, dtype=complex)
    ratio[worst_at] = 1 / 1.5
    assert ac.imbalance_db(BAND_F, ratio, -np.ones(len(BAND_F))) == pytest.approx(20 * math.log10(1.5))


@pytest.mark.parametrize("frequency", [BAND_F[1:], BAND_F[:-1], np.linspace(0.31e9, 1e9, 700)])
def test_band_edge_missing_fails(frequency):
    ones = np.ones(len(frequency))
    with pytest.raises(MeasureError, match="band edge"):
        ac.imbalance_db(frequency, ones, -ones)


def test_band_density():
    edges = np.logspace(math.log10(0.3e9), 9, 22)
    assert len(data.band(edges, 0.3e9, 1e9, per_decade=40)) == 22
    with pytest.raises(MeasureError, match="fewer than 41 points a decade"):
        data.band(edges, 0.3e9, 1e9, per_decade=41)


def test_idd_sense():
    assert op.idd_ma(-2e-3) == pytest.approx(2.0)


# Bad input

def test_missing_data_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such data file"):
        ac.figures(tmp_path)


@pytest.mark.parametrize("text, words", [
    (" frequency v(in) v(in)\n 3e8 1.0\n", "2 columns where the header has 3"),
    (" frequency v(in) v(in)\n 3e8 1.0 zero\n", "unparsed line"),
    (" frequency v(in) v(in)\n 3e8 nan 0\n", "not a finite number"),
    (" frequency v(in) v(in)\n", "no data under the header"),
])
def test_garbled_data_fails(tmp_path, text, words):
    (tmp_path / "ac_band.data").write_text(text)
    with pytest.raises(MeasureError, match=words):
        data.read(tmp_path / "ac_band.data")


def test_missing_vector_fails(tmp_path):
    (tmp_path / "op.data").write_text(" v(vdd) i(vdd) v(ibcg)\n 1.8 -1e-3 1.2\n")
    with pytest.raises(MeasureError, match="no vector v\\(ibcs\\)"):
        op.figures(tmp_path)


def test_op_with_two_points_fails(tmp_path):
    (tmp_path / "op.data").write_text(" v(vdd) i(vdd) v(ibcg) v(ibcs)\n 1.8 -1e-3 1.2 1\n 1.8 -1e-3 1.2 1\n")
    with pytest.raises(MeasureError, match="2 points"):
        op.figures(tmp_path)


def test_command_prints_figures_and_fails_loudly(tmp_path, capsys):
    from lauwin.measure.__main__ import main

    (tmp_path / "op.data").write_text(" v(vdd) i(vdd) v(ibcg) v(ibcs)\n 1.8 -2e-3 1.2 1\n")
    assert main(["op", str(tmp_path)]) == 0
    assert "idd_ma = 2" in capsys.readouterr().out
    assert main(["ac", str(tmp_path)]) == 1
    assert "no such data file" in capsys.readouterr().err
    assert main(["nokit", str(tmp_path)]) == 2
