import math
import re
from pathlib import Path

import numpy as np
import pytest

from lauwin import spice
from lauwin.measure import MeasureError, twotone

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "designs/lna/benches/twotone.sp"
CUBIC = ROOT / "tests/cases/cubic_lna.sp"

# the bench's output load, which forms the stand-in's RC with r_out
LOAD_F = 50e-15
DB_TOLERANCE = 0.05


def case_param(name: str) -> float:
    match = re.search(rf"^\.param {name} = (\S+)$", CUBIC.read_text(), re.M)
    assert match, f"{CUBIC} sets no .param {name}"
    return float(match[1])


def cubic_iip3_dbm(level_dbm: float, product: int) -> float:
    """What the extractor must read at one level for the stand-in, with the product at bin 87 or 93."""
    a1, a3, r_out = case_param("a1"), case_param("a3"), case_param("r_out")

    # textbook intercept at the cubic's input, which sees half the source EMF across its 50 ohm
    intercept_v = math.sqrt(4 / 3 * abs(a1 / a3))
    textbook = 10 * math.log10((2 * intercept_v) ** 2 / (8 * 50) / 1e-3)

    # the fundamental of two equal tones is a1 a + 9/4 a3 a^3, so it compresses slightly
    amplitude = math.sqrt(8 * 50 * 1e-3 * 10 ** (level_dbm / 10)) / 2
    compression = 20 * math.log10(abs(1 + 9 / 4 * a3 / a1 * amplitude ** 2)) / 2

    def rc(bin_index):
        return 1 / math.hypot(1, 2 * math.pi * bin_index * 10e6 * r_out * LOAD_F)

    pole = 20 * math.log10(rc(twotone.NEIGHBOUR[product]) / rc(product)) / 2
    return textbook + compression + pole


# Synthetic records

def record(tones_db, products_db, floor_db=-140.0, samples=twotone.SAMPLES, step=twotone.STEP_S, extra=None):
    """Cosines on the exact bins: tones at 890 and 910 MHz, products at 870 and 930 MHz, the floor elsewhere."""
    amplitude = np.full(twotone.SAMPLES // 2, 10 ** (floor_db / 20))
    amplitude[0] = 0
    amplitude[list(twotone.TONES)] = 10 ** (np.array(tones_db) / 20)
    amplitude[list(twotone.PRODUCTS)] = 10 ** (np.array(products_db) / 20)
    for index, value_db in (extra or {}).items():
        amplitude[index] = 10 ** (value_db / 20)
    phase = np.random.default_rng(1).uniform(0, 2 * np.pi, len(amplitude))
    time = 420e-9 + np.arange(samples) * step
    frequency = np.arange(len(amplitude)) * 10e6
    signal = np.cos(2 * np.pi * np.outer(time, frequency) + phase) @ amplitude
    return time, signal


def levels(tones_db=(-20.0, -20.5), products_db=(-80.0, -83.0), slope=3.0, floor_db=-140.0):
    """Records at every bench level, the tones rising 1 dB/dB and the products at slope from -30 dBm."""
    found = {}
    for level in twotone.LEVELS_DBM:
        rise = level - twotone.LEVELS_DBM[0]
        found[level] = record(np.add(tones_db, rise), np.add(products_db, slope * rise), floor_db)
    return found


def spectra(records):
    return {level: twotone.spectrum_db(*pair) for level, pair in records.items()}


def write(folder: Path, records):
    for level, (time, signal) in records.items():
        rows = "".join(f" {t:.10e} {v:.10e}\n" for t, v in zip(time, signal))
        (folder / twotone.record_name(level)).write_text(" time              vout             \n" + rows)


@pytest.mark.parametrize("products_db, expected", [
    ((-80.0, -83.0), -30 + (-20.0 + 80.0) / 2),
    ((-83.0, -80.0), -30 + (-20.5 + 80.0) / 2),
])
def test_larger_product_and_its_neighbouring_tone_are_taken(products_db, expected):
    found = twotone.iip3(spectra(levels(products_db=products_db)))
    assert found["iip3_dbm"] == pytest.approx(expected, abs=1e-6)
    assert found["iip3_level_dbm"] == -30
    assert found["iip3_slope_db"] == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("products_db", [(-80.0, -83.0), (-125.0, -126.0)])
@pytest.mark.parametrize("slope", [2.51, 3.49])
def test_slope_inside_the_limits_passes(products_db, slope):
    found = twotone.iip3(spectra(levels(products_db=products_db, slope=slope)))
    assert found["iip3_slope_db"] == pytest.approx(slope, abs=1e-6)


@pytest.mark.parametrize("products_db", [(-80.0, -83.0), (-125.0, -126.0)])
@pytest.mark.parametrize("slope", [2.49, 3.51])
def test_slope_outside_the_limits_fails(products_db, slope):
    with pytest.raises(MeasureError, match=f"rises {slope:.2f} dB/dB"):
        twotone.iip3(spectra(levels(products_db=products_db, slope=slope)))


@pytest.mark.parametrize("above_floor_db, level", [(19.0, -25), (19.99, -25), (20.01, -30), (21.0, -30)])
def test_product_near_the_floor_moves_to_the_upper_pair(above_floor_db, level):
    products_db = (-140.0 + above_floor_db, -140.0 + above_floor_db - 3)
    found = twotone.iip3(spectra(levels(products_db=products_db)))
    assert found["iip3_level_dbm"] == level
    rise = level - twotone.LEVELS_DBM[0]
    expected = level + ((-20.0 + rise) - (products_db[0] + 3 * rise)) / 2
    assert found["iip3_dbm"] == pytest.approx(expected, abs=1e-6)


def test_upper_pair_without_its_record_fails():
    records = levels(products_db=(-125.0, -126.0))
    del records[-20]
    with pytest.raises(MeasureError, match="no record at -20 dBm"):
        twotone.iip3(spectra(records))


def test_floor_is_the_median_of_clear_bins():
    extra = {0: -10.0, 2: -60.0, 85: -100.0, 95: -100.0, 178: -50.0, 180: -50.0, 182: -50.0, 267: -70.0, 273: -70.0}
    spectrum = twotone.spectrum_db(*record((-20.0, -20.0), (-80.0, -80.0), extra=extra))
    assert twotone.floor_db(spectrum) == pytest.approx(-140.0, abs=1e-6)


def test_clear_bins_miss_every_product_to_fifth_order():
    products = set()
    for m in range(-5, 6):
        for n in range(-5, 6):
            if abs(m) + abs(n) <= 5:
                index = abs(m * 89 + n * 91) % twotone.SAMPLES
                products.add(min(index, twotone.SAMPLES - index))
    clear = set(twotone.clear_bins())
    assert not clear & products
    assert len(clear) > 300


@pytest.mark.parametrize("samples", [1023, 1025])
def test_record_one_sample_off_fails(samples):
    with pytest.raises(MeasureError, match=f"{samples} samples"):
        twotone.spectrum_db(*record((-20.0, -20.0), (-80.0, -80.0), samples=samples))


def test_record_at_another_step_fails():
    with pytest.raises(MeasureError, match="time step"):
        twotone.spectrum_db(*record((-20.0, -20.0), (-80.0, -80.0), step=100e-12))


# One sample moved by a share of a step lengthens one step and shortens the next, and
# leaves the span alone. A single step may be off by 1e-6, and no further.
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share", [0.5e-6, 1.5e-6])
def test_one_step_just_off_the_grid(sign, share):
    time, signal = record((-20.0, -20.0), (-80.0, -80.0))
    time = time.copy()
    time[500] += sign * share * twotone.STEP_S
    if share < 1e-6:
        assert twotone.spectrum_db(time, signal)[twotone.TONES[0]] == pytest.approx(-20.0, abs=1e-6)
    else:
        with pytest.raises(MeasureError, match="time step is not 97.6562 ps throughout"):
            twotone.spectrum_db(time, signal)


# Every step a little long or short: the steps stay inside 1e-6 and the span may be off by 1e-7, and no further.
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share", [0.5e-7, 2e-7])
def test_span_just_off_the_grid(sign, share):
    step = twotone.STEP_S * (1 + sign * share)
    time, signal = record((-20.0, -20.0), (-80.0, -80.0), step=step)
    assert np.allclose(np.diff(time), twotone.STEP_S, rtol=1e-6, atol=0)
    if share < 1e-7:
        # the tone itself now sits a little off its bin
        assert twotone.spectrum_db(time, signal)[twotone.TONES[0]] == pytest.approx(-20.0, abs=1e-4)
    else:
        with pytest.raises(MeasureError, match="time step is not 97.6562 ps throughout"):
            twotone.spectrum_db(time, signal)


def test_figures_from_the_files(tmp_path):
    write(tmp_path, levels())
    found = twotone.figures(tmp_path, {})
    assert found == pytest.approx({"iip3_dbm": 0.0, "iip3_slope_db": 3.0, "iip3_level_dbm": -30}, abs=1e-6)


def test_missing_file_fails(tmp_path):
    write(tmp_path, levels())
    (tmp_path / twotone.record_name(-20)).unlink()
    with pytest.raises(MeasureError, match="no such data file"):
        twotone.figures(tmp_path, {})


@pytest.mark.parametrize("line, words", [
    (" 4.2e-07 oops\n", "unparsed line"),
    (" 4.2e-07 nan\n", "not a finite number"),
    (" 4.2e-07\n", "1 columns"),
])
def test_garbled_line_fails(tmp_path, line, words):
    write(tmp_path, levels())
    path = tmp_path / twotone.record_name(-25)
    lines = path.read_text().splitlines(keepends=True)
    lines[500] = line
    path.write_text("".join(lines))
    with pytest.raises(MeasureError, match=words):
        twotone.figures(tmp_path, {})


# Against ngspice: the bench itself, with the cubic in place of the LNA

@pytest.fixture(scope="module")
def cubic_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cubic")
    text = BENCH.read_text()
    assert text.count(".include ../lna.param\n") == 1
    deck = folder / "twotone.sp"
    deck.write_text(text.replace(".include ../lna.param\n", f".include {CUBIC}\n"))
    spice.run(deck, folder / "run")
    return folder / "run"


@pytest.mark.ngspice
@pytest.mark.parametrize("level", twotone.LEVELS_DBM)
def test_cubic_reads_its_intercept(cubic_run, level):
    spectrum = twotone.spectra_from(cubic_run)[level]
    product = twotone.worse_product(spectrum)
    found = twotone.intercept_dbm(level, spectrum, product)
    expected = cubic_iip3_dbm(level, product)
    assert abs(found - expected) < DB_TOLERANCE, \
        f"IIP3 {found:.3f} dBm at {level} dBm against the cubic's {expected:.3f} dBm"
    # the RC passes 870 MHz a little better than 930 MHz
    assert product == 87


@pytest.mark.ngspice
def test_cubic_figures(cubic_run):
    found = twotone.figures(cubic_run, {})
    expected = cubic_iip3_dbm(-30, 87)
    assert abs(found["iip3_dbm"] - expected) < DB_TOLERANCE, \
        f"IIP3 {found['iip3_dbm']:.3f} dBm against the cubic's {expected:.3f} dBm"
    assert found["iip3_level_dbm"] == -30
    assert found["iip3_slope_db"] == pytest.approx(3.0, abs=0.02)
