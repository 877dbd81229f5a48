import math
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import run_with_cell, with_params
from lauwin.measure import MeasureError, sparam

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
BENCH = ROOT / "designs/lna/benches/sparam.sp"

LOW, HIGH = 0.3e9, 1e9
SWEEP = np.linspace(LOW, HIGH, 141)

# 0.001 dB is far inside what a wrong reference, band edge or sense would move
TOLERANCE_DB = 1e-3


def resistor_db(r_ohm: float) -> float:
    return 20 * math.log10(abs(r_ohm - 50) / (r_ohm + 50))


def rc_db(frequency: float, corner: float) -> float:
    """50 ohm in parallel with C: S11 = -jx / (2 + jx), x = f / f_c, rising with f."""
    x = frequency / corner
    return 20 * math.log10(x / math.sqrt(4 + x * x))


def rl_db(frequency: float, corner: float) -> float:
    """50 ohm in parallel with L: S11 = -1 / (1 + 2jx), x = f / f_c, falling with f."""
    x = frequency / corner
    return -10 * math.log10(1 + 4 * x * x)


def rc_impedance(frequency, corner):
    return 50 / (1 + 1j * frequency / corner)


def rl_impedance(frequency, corner):
    jx = 1j * frequency / corner
    return 50 * jx / (1 + jx)


def write_data(folder: Path, frequency, z_in) -> Path:
    lines = [" frequency z_in z_in"]
    lines += [f" {f:.10e} {z.real:.10e} {z.imag:.10e}" for f, z in zip(frequency, z_in)]
    (folder / sparam.DATA).write_text("\n".join(lines) + "\n")
    return folder


def run_bench(case: str, folder: Path, **values) -> dict[str, float]:
    """The sparam bench with a known impedance as the lna cell, assembled as signoff does, then its post."""
    run_with_cell(folder, "sparam.sp", with_params((CASES / f"sparam_{case}.sp").read_text(), **values))
    return sparam.figures(folder, {"SIGNOFF_TEMP": "27"})


# Hand values

@pytest.mark.parametrize("r_ohm", [150.0, 30.0])
def test_resistor_by_hand(r_ohm):
    worst = sparam.s11_db(SWEEP, np.full(SWEEP.size, r_ohm, dtype=complex))
    assert abs(worst - resistor_db(r_ohm)) < TOLERANCE_DB, \
        f"S11 disagrees with the hand value: {worst:.4f} against {resistor_db(r_ohm):.4f} dB"


def test_rc_worst_at_the_high_edge_by_hand():
    worst = sparam.s11_db(SWEEP, rc_impedance(SWEEP, 1e9))
    assert abs(worst - rc_db(HIGH, 1e9)) < TOLERANCE_DB, \
        f"S11 disagrees with the hand value: {worst:.4f} against {rc_db(HIGH, 1e9):.4f} dB"


def test_rl_worst_at_the_low_edge_by_hand():
    worst = sparam.s11_db(SWEEP, rl_impedance(SWEEP, 1e9))
    assert abs(worst - rl_db(LOW, 1e9)) < TOLERANCE_DB, \
        f"S11 disagrees with the hand value: {worst:.4f} against {rl_db(LOW, 1e9):.4f} dB"


def test_s11_of_a_matched_port_is_zero():
    assert np.allclose(sparam.s11(SWEEP, np.full(SWEEP.size, 50 + 0j)), 0)
    assert sparam.s11([1e9], [150 + 0j])[0] == pytest.approx(0.5)
    assert sparam.s11([1e9], [50 / 3 + 0j])[0] == pytest.approx(-0.5)


# Worst of the band, in both orders

@pytest.mark.parametrize("worst_at", [0, -1])
def test_worst_at_either_edge(worst_at):
    z_in = np.full(SWEEP.size, 60 + 0j)
    z_in[worst_at] = 100
    worst = sparam.s11_db(SWEEP, z_in)
    assert abs(worst - resistor_db(100)) < TOLERANCE_DB, \
        f"S11 misses the worst point at {SWEEP[worst_at] / 1e9:g} GHz: {worst:.4f} dB"


def test_points_outside_the_band_do_not_count():
    frequency = np.linspace(0.2e9, 1.1e9, 181)
    z_in = np.full(frequency.size, 60 + 0j)
    z_in[(frequency < LOW * 0.999) | (frequency > HIGH * 1.001)] = 200
    assert sparam.s11_db(frequency, z_in) == pytest.approx(resistor_db(60), abs=TOLERANCE_DB)


# Band edges and point density

@pytest.mark.parametrize("drop", [0, -1])
def test_band_edge_missing_by_one_point_fails(drop):
    frequency = np.delete(SWEEP, drop)
    with pytest.raises(MeasureError, match="band edge"):
        sparam.s11_db(frequency, np.full(frequency.size, 60 + 0j))


def test_edge_off_by_a_hair_fails():
    frequency = SWEEP.copy()
    frequency[-1] = HIGH * (1 - 1e-6)
    with pytest.raises(MeasureError, match="band edge"):
        sparam.s11_db(frequency, np.full(frequency.size, 60 + 0j))


def test_forty_points_a_decade_pass_and_39_fail():
    forty = np.logspace(8, 9, 41)
    assert sparam.s11_db(forty, np.full(forty.size, 60 + 0j), 1e8, 1e9) == pytest.approx(resistor_db(60))
    thirty_nine = np.logspace(8, 9, 40)
    with pytest.raises(MeasureError, match="a decade"):
        sparam.s11_db(thirty_nine, np.full(thirty_nine.size, 60 + 0j), 1e8, 1e9)


def test_a_sparse_stretch_fails_though_the_count_is_enough():
    dense = np.logspace(8, 8.5, 61)
    frequency = np.concatenate([dense, np.logspace(8.5, 9, 11)[1:]])
    assert len(frequency) - 1 >= 40
    with pytest.raises(MeasureError, match="a step of"):
        sparam.s11_db(frequency, np.full(frequency.size, 60 + 0j), 1e8, 1e9)


def test_swapped_band_fails():
    with pytest.raises(MeasureError, match="empty band"):
        sparam.s11_db(SWEEP, np.full(SWEEP.size, 60 + 0j), HIGH, LOW)


# Bad input

def test_nan_fails():
    z_in = np.full(SWEEP.size, 60 + 0j)
    z_in[70] = complex(math.nan, 0)
    with pytest.raises(MeasureError, match="finite"):
        sparam.s11_db(SWEEP, z_in)


def test_length_mismatch_fails():
    with pytest.raises(MeasureError, match="impedances for"):
        sparam.s11_db(SWEEP, np.full(SWEEP.size - 1, 60 + 0j))


def test_falling_frequencies_fail():
    with pytest.raises(MeasureError, match="do not rise"):
        sparam.s11_db(SWEEP[::-1], np.full(SWEEP.size, 60 + 0j))


def test_figures_from_a_file(tmp_path):
    write_data(tmp_path, SWEEP, rc_impedance(SWEEP, 1e9))
    figures = sparam.figures(tmp_path, {})
    assert list(figures) == ["s11_db"]
    assert figures["s11_db"] == pytest.approx(rc_db(HIGH, 1e9), abs=TOLERANCE_DB)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such data file"):
        sparam.figures(tmp_path, {})


def test_garbled_line_fails(tmp_path):
    write_data(tmp_path, SWEEP, np.full(SWEEP.size, 60 + 0j))
    path = tmp_path / sparam.DATA
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e+01", "e+O1", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="unparsed"):
        sparam.figures(tmp_path, {})


def test_nan_in_the_file_fails(tmp_path):
    write_data(tmp_path, SWEEP, np.full(SWEEP.size, 60 + 0j))
    path = tmp_path / sparam.DATA
    lines = path.read_text().splitlines()
    lines[40] = " ".join(lines[40].split()[:2] + ["nan"])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="finite"):
        sparam.figures(tmp_path, {})


def test_real_impedance_column_fails(tmp_path):
    lines = [" frequency z_in"] + [f" {f:.10e} 6.0e+01" for f in SWEEP]
    (tmp_path / sparam.DATA).write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not complex"):
        sparam.figures(tmp_path, {})


# Through the bench deck in ngspice

@pytest.mark.ngspice
@pytest.mark.parametrize("r_ohm", [150.0, 30.0])
def test_bench_with_a_resistor(tmp_path, r_ohm):
    worst = run_bench("resistor", tmp_path / "run", r_port=r_ohm)["s11_db"]
    assert abs(worst - resistor_db(r_ohm)) < TOLERANCE_DB, \
        f"S11 disagrees with the hand value: {worst:.4f} against {resistor_db(r_ohm):.4f} dB"


@pytest.mark.ngspice
def test_bench_with_an_rc_worst_at_the_high_edge(tmp_path):
    corner = 1e9
    worst = run_bench("rc", tmp_path / "run", c_port=f"{1 / (2 * math.pi * 50 * corner):.10g}")["s11_db"]
    assert abs(worst - rc_db(HIGH, corner)) < TOLERANCE_DB, \
        f"S11 disagrees with the hand value: {worst:.4f} against {rc_db(HIGH, corner):.4f} dB"


@pytest.mark.ngspice
def test_bench_with_an_rl_worst_at_the_low_edge(tmp_path):
    corner = 1e9
    worst = run_bench("rl", tmp_path / "run", l_port=f"{50 / (2 * math.pi * corner):.10g}")["s11_db"]
    assert abs(worst - rl_db(LOW, corner)) < TOLERANCE_DB, \
        f"S11 disagrees with the hand value: {worst:.4f} against {rl_db(LOW, corner):.4f} dB"


def test_bench_sweep_holds_both_edges():
    sweep = re.search(r"^ac lin (\d+) (\S+) (\S+)$", BENCH.read_text(), re.M)
    assert sweep, f"{BENCH} has no linear ac sweep"
    points, start, stop = int(sweep[1]), sweep[2], sweep[3]
    assert (start, stop) == ("300meg", "1g")
    frequency = np.linspace(LOW, HIGH, points)
    assert sparam.s11_db(frequency, np.full(points, 60 + 0j)) == pytest.approx(resistor_db(60))
