import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import run_with_cell, with_params
from lauwin.measure import MeasureError, noise

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"

# 0.005 dB is far inside what a wrong power ratio or temperature conversion would move
TOLERANCE_DB = 0.005


def attenuator_db(loss: float, temp_c: float) -> float:
    """A matched passive attenuator at T against a 290 K source: F = 1 + (L - 1) T / 290 K."""
    return 10 * math.log10(1 + (loss - 1) * (temp_c + 273.15) / 290)


def write_data(folder: Path, rows, names=("frequency", "onoise_spectrum", "onoise_rsrc", "temp_c")) -> Path:
    lines = [" " + " ".join(names)] + [" " + " ".join(f"{value:.10e}" for value in row) for row in rows]
    (folder / noise.DATA).write_text("\n".join(lines) + "\n")
    return folder


def run_bench(folder: Path, temp_c: float, loss: float) -> Path:
    """The noise bench with an attenuator as the lna cell, assembled as signoff does."""
    return run_with_cell(folder, "noise.sp", with_params((CASES / "noise_attenuator.sp").read_text(), loss=loss), temp_c)


# Hand values

def test_nf_by_hand_at_290_k():
    assert noise.nf_db(2.0, 1.0, 290 - 273.15) == pytest.approx(10 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("temp_c", [-40, 27, 125])
def test_nf_converts_to_a_290_k_source(temp_c):
    nf = noise.nf_db(4e-18, 1e-18, temp_c)
    assert abs(nf - attenuator_db(4, temp_c)) < TOLERANCE_DB, \
        f"NF disagrees with the hand value: {nf:.4f} against {attenuator_db(4, temp_c):.4f} dB"


def test_nf_of_a_noiseless_block_is_zero_at_any_temperature():
    assert noise.nf_db(1e-18, 1e-18, 125) == pytest.approx(0, abs=1e-9)


def test_nf_works_on_arrays():
    nf = noise.nf_db([2e-18, 4e-18], [1e-18, 1e-18], 290 - 273.15)
    assert nf == pytest.approx([10 * math.log10(2), 10 * math.log10(4)])


# Limits

def test_total_below_the_source_share_fails():
    assert noise.nf_db(1e-18 * (1 - 1e-10), 1e-18, 27) == pytest.approx(0, abs=1e-6)
    with pytest.raises(MeasureError, match="below 1"):
        noise.nf_db(1e-18 * (1 - 1e-6), 1e-18, 27)


# the ratio may fall 1e-9 below 1 for rounding, and no further
@pytest.mark.parametrize("short", [0.5e-9, 2e-9])
def test_total_just_past_rounding_fails(short):
    if short < 1e-9:
        assert noise.nf_db(1 - short, 1.0, 27) == pytest.approx(0, abs=1e-6)
    else:
        with pytest.raises(MeasureError, match="below 1"):
            noise.nf_db(1 - short, 1.0, 27)


def test_temperature_just_above_absolute_zero_passes():
    assert noise.nf_db(2.0, 1.0, -273.14) == pytest.approx(10 * math.log10(1 + 0.01 / 290), abs=1e-9)
    with pytest.raises(MeasureError, match="absolute zero"):
        noise.nf_db(2.0, 1.0, -273.15)


@pytest.mark.parametrize("total, source, temp_c, message", [
    (math.nan, 1e-18, 27, "finite"),
    (2e-18, math.nan, 27, "finite"),
    (2e-18, 1e-18, math.nan, "finite"),
    (2e-18, math.inf, 27, "finite"),
    (2e-18, 0.0, 27, "no output noise"),
    (2e-18, -1e-18, 27, "no output noise"),
    (2e-18, 1e-18, -274, "absolute zero"),
])
def test_bad_values_fail(total, source, temp_c, message):
    with pytest.raises(MeasureError, match=message):
        noise.nf_db(total, source, temp_c)


@pytest.mark.parametrize("word, value", [("27", 27.0), ("-40", -40.0), ("125.0", 125.0)])
def test_temperature_read(word, value):
    assert noise.temperature({"SIGNOFF_TEMP": word}) == value


@pytest.mark.parametrize("environ", [{}, {"SIGNOFF_TEMP": ""}, {"SIGNOFF_TEMP": "hot"},
                                     {"SIGNOFF_TEMP": "27C"}, {"SIGNOFF_TEMP": "nan"}, {"SIGNOFF_TEMP": "inf"}])
def test_missing_or_garbled_temperature_fails(tmp_path, environ):
    write_data(tmp_path, [(900e6, 2e-9, 1e-9, 27)])
    with pytest.raises(MeasureError, match="SIGNOFF_TEMP"):
        noise.figures(tmp_path, environ)


# The bench's file

def test_figures_from_a_file(tmp_path):
    write_data(tmp_path, [(900e6, 2e-9, 1e-9, 125)])
    figures = noise.figures(tmp_path, {"SIGNOFF_TEMP": "125"})
    assert list(figures) == ["nf_db"]
    # the file holds V/sqrt(Hz), so the power ratio is 4
    assert abs(figures["nf_db"] - attenuator_db(4, 125)) < TOLERANCE_DB, \
        f"NF disagrees with the hand value: {figures['nf_db']:.4f} against {attenuator_db(4, 125):.4f} dB"


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such data file"):
        noise.figures(tmp_path, {"SIGNOFF_TEMP": "27"})


def test_garbled_line_fails(tmp_path):
    write_data(tmp_path, [(900e6, 2e-9, 1e-9, 27)])
    path = tmp_path / noise.DATA
    path.write_text(path.read_text().replace("2.0000000000e-09", "2.0000000000e-O9"))
    with pytest.raises(MeasureError, match="unparsed"):
        noise.figures(tmp_path, {"SIGNOFF_TEMP": "27"})


def test_nan_in_the_file_fails(tmp_path):
    write_data(tmp_path, [(900e6, math.nan, 1e-9, 27)])
    with pytest.raises(MeasureError, match="finite"):
        noise.figures(tmp_path, {"SIGNOFF_TEMP": "27"})


def test_missing_column_fails(tmp_path):
    write_data(tmp_path, [(900e6, 2e-9, 27)], names=("frequency", "onoise_spectrum", "temp_c"))
    with pytest.raises(MeasureError, match="no vector onoise_rsrc"):
        noise.figures(tmp_path, {"SIGNOFF_TEMP": "27"})


def test_two_frequencies_fail(tmp_path):
    write_data(tmp_path, [(900e6, 2e-9, 1e-9, 27), (910e6, 2e-9, 1e-9, 27)])
    with pytest.raises(MeasureError, match="2 frequencies"):
        noise.figures(tmp_path, {"SIGNOFF_TEMP": "27"})


def test_wrong_frequency_fails(tmp_path):
    write_data(tmp_path, [(1e9, 2e-9, 1e-9, 27)])
    with pytest.raises(MeasureError, match="not 900 MHz"):
        noise.figures(tmp_path, {"SIGNOFF_TEMP": "27"})


# the point may be off 900 MHz by 1e-9 of it (0.9 Hz) for rounding, and no further
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("offset", [0.5e-9, 2e-9])
def test_frequency_just_off_900_mhz(tmp_path, sign, offset):
    frequency = 900e6 * (1 + sign * offset)
    write_data(tmp_path, [(frequency, 2e-9, 1e-9, 27)])
    if offset < 1e-9:
        assert noise.figures(tmp_path, {"SIGNOFF_TEMP": "27"})["nf_db"] == pytest.approx(attenuator_db(4, 27), abs=1e-9)
    else:
        with pytest.raises(MeasureError, match=rf"noise at {frequency / 1e6:.10g} MHz, not 900 MHz"):
            noise.figures(tmp_path, {"SIGNOFF_TEMP": "27"})


def test_run_at_another_temperature_fails(tmp_path):
    write_data(tmp_path, [(900e6, 2e-9, 1e-9, 27)])
    with pytest.raises(MeasureError, match="while SIGNOFF_TEMP is 125"):
        noise.figures(tmp_path, {"SIGNOFF_TEMP": "125"})


# the simulated temperature may differ from SIGNOFF_TEMP by 1 mC for rounding, and no further
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("offset", [0.9e-3, 1.1e-3])
def test_temperature_just_off_signoff_temp(tmp_path, sign, offset):
    write_data(tmp_path, [(900e6, 2e-9, 1e-9, 125 + sign * offset)])
    if offset < 1e-3:
        assert noise.figures(tmp_path, {"SIGNOFF_TEMP": "125"})["nf_db"] == pytest.approx(attenuator_db(4, 125),
                                                                                         abs=1e-9)
    else:
        with pytest.raises(MeasureError, match=f"simulated at {125 + sign * offset:g} C while SIGNOFF_TEMP is 125 C"):
            noise.figures(tmp_path, {"SIGNOFF_TEMP": "125"})


# Through the bench deck in ngspice

@pytest.mark.ngspice
@pytest.mark.parametrize("loss, temp_c", [(4, 27), (4, 125), (10, -40)])
def test_bench_with_an_attenuator(tmp_path, loss, temp_c):
    folder = run_bench(tmp_path / "run", temp_c, loss)
    nf = noise.figures(folder, {"SIGNOFF_TEMP": str(temp_c)})["nf_db"]
    assert abs(nf - attenuator_db(loss, temp_c)) < TOLERANCE_DB, \
        f"NF disagrees with the attenuator's: {nf:.4f} against {attenuator_db(loss, temp_c):.4f} dB"


@pytest.mark.ngspice
def test_post_command_prints_the_figure_and_fails_without_a_temperature(tmp_path):
    folder = run_bench(tmp_path / "run", 125, 4)
    command = [sys.executable, "-m", "lauwin.measure", "noise"]
    environ = {name: value for name, value in os.environ.items() if name != "SIGNOFF_TEMP"}

    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                          env=environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": "125"})
    assert done.returncode == 0, done.stderr
    assert re.fullmatch(r"nf_db = \S+\n", done.stdout)
    assert float(done.stdout.split()[-1]) == pytest.approx(attenuator_db(4, 125), abs=TOLERANCE_DB)

    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environ | {"SIGNOFF_DIR": str(folder)})
    assert done.returncode == 1
    assert done.stdout == ""
    assert "SIGNOFF_TEMP is not set" in done.stderr
