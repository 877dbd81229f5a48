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
SEVENTH = ROOT / "tests/cases/cubic_seventh.sp"
FIFTH = ROOT / "tests/cases/cubic_fifth.sp"

# the bench's output load, which forms the stand-in's RC with r_out
LOAD_F = 50e-15
DB_TOLERANCE = 0.05


def case_param(name: str, case: Path = CUBIC, default: float | None = None) -> float:
    match = re.search(rf"^\.param {name} = (\S+)$", case.read_text(), re.M)
    if match is None and default is not None:
        return default
    assert match, f"{case} sets no .param {name}"
    return float(match[1])


def two_tone_share(order: int, low: int, high: int) -> float:
    """Amplitude of cos(low a + high b) in (cos a + cos b)^order: 3/4 for IM3 and 9/4 for the tone at third order."""
    total = 0
    for from_low in range(order + 1):
        from_high = order - from_low
        if (from_low + low) % 2 or (from_high + high) % 2:
            continue
        up_low, up_high = (from_low + low) // 2, (from_high + high) // 2
        if 0 <= up_low <= from_low and 0 <= up_high <= from_high:
            total += math.comb(order, from_low) * math.comb(from_low, up_low) * math.comb(from_high, up_high)
    return 2 * total / 2 ** order


def cubic_iip3_dbm(level_dbm: float, product: int, case: Path = CUBIC) -> float:
    """What the extractor must read at one level for a stand-in, with the product at bin 87 or 93.

    The products and tones of the odd terms up to seventh order add at each level, and the RC
    passes each bin with its own gain.
    """
    r_out = case_param("r_out", case)
    terms = {order: case_param(f"a{order}", case, default=0.0) for order in (1, 3, 5, 7)}

    # the polynomial sees half the source EMF across its 50 ohm
    amplitude = math.sqrt(8 * 50 * 1e-3 * 10 ** (level_dbm / 10)) / 2
    tone = sum(value * two_tone_share(order, 1, 0) * amplitude ** order for order, value in terms.items())
    im3 = sum(value * two_tone_share(order, 2, -1) * amplitude ** order for order, value in terms.items())

    def rc(bin_index):
        return 1 / math.hypot(1, 2 * math.pi * bin_index * 10e6 * r_out * LOAD_F)

    ratio = abs(tone) * rc(twotone.NEIGHBOUR[product]) / (abs(im3) * rc(product))
    return level_dbm + 20 * math.log10(ratio) / 2


def textbook_iip3_dbm(case: Path) -> float:
    """The small-signal intercept sqrt(4/3 |a1/a3|) at the polynomial's input, as available power."""
    intercept_v = math.sqrt(4 / 3 * abs(case_param("a1", case) / case_param("a3", case)))
    return 10 * math.log10((2 * intercept_v) ** 2 / (8 * 50) / 1e-3)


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


BASE = twotone.BASE_DBM
UPPER = (*twotone.BASE_DBM, twotone.UPPER_DBM)
LOWER = (*twotone.BASE_DBM, *twotone.LOWER_DBM)


def product_at(level, products_db, slope, base_slope):
    if level == -25 and base_slope is not None:
        return np.add(products_db, 5 * base_slope)
    return np.add(products_db, slope * (level + 30))


def levels(tones_db=(-20.0, -20.5), products_db=(-80.0, -83.0), slope=3.0, floor_db=-140.0, at=BASE,
           base_slope=None):
    """Records at the levels in at, the tones rising 1 dB/dB and the products at slope from -30 dBm.

    With base_slope, the products at -25 dBm sit base_slope dB/dB above those at -30 dBm instead.
    """
    found = {}
    for level in at:
        rise = level + 30
        found[level] = record(np.add(tones_db, rise), product_at(level, products_db, slope, base_slope), floor_db)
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


@pytest.mark.parametrize("products_db, at", [((-80.0, -83.0), BASE), ((-125.0, -126.0), UPPER)])
@pytest.mark.parametrize("slope", [2.51, 3.49])
def test_slope_inside_the_limits_passes(products_db, at, slope):
    found = twotone.iip3(spectra(levels(products_db=products_db, slope=slope, at=at)))
    assert found["iip3_slope_db"] == pytest.approx(slope, abs=1e-6)


# Off at -30 and -25 dBm with the product clear of the floor, the lower pair is run and is off too.
# Near the floor at -30 dBm, the upper pair is off.
@pytest.mark.parametrize("products_db, at, pair", [((-80.0, -83.0), LOWER, "-40 to -35"),
                                                   ((-125.0, -126.0), UPPER, "-25 to -20")])
@pytest.mark.parametrize("slope", [2.49, 3.51])
def test_slope_outside_the_limits_fails(products_db, at, pair, slope):
    with pytest.raises(MeasureError, match=f"rises {slope:.2f} dB/dB from {pair} dBm"):
        twotone.iip3(spectra(levels(products_db=products_db, slope=slope, at=at)))


@pytest.mark.parametrize("above_floor_db, level", [(19.0, -25), (19.99, -25), (20.01, -30), (21.0, -30)])
def test_product_near_the_floor_moves_to_the_upper_pair(above_floor_db, level):
    products_db = (-140.0 + above_floor_db, -140.0 + above_floor_db - 3)
    found = twotone.iip3(spectra(levels(products_db=products_db, at=UPPER if level == -25 else BASE)))
    assert found["iip3_level_dbm"] == level
    rise = level + 30
    expected = level + ((-20.0 + rise) - (products_db[0] + 3 * rise)) / 2
    assert found["iip3_dbm"] == pytest.approx(expected, abs=1e-6)


def test_upper_pair_without_its_record_fails():
    with pytest.raises(MeasureError, match="no record at -20 dBm"):
        twotone.iip3(spectra(levels(products_db=(-125.0, -126.0))))


@pytest.mark.parametrize("base_slope, level", [(2.49, -40), (2.51, -30), (3.49, -30), (3.51, -40), (4.2, -40)])
def test_slope_off_at_the_base_pair_moves_to_the_lower_pair(base_slope, level):
    found = twotone.iip3(spectra(levels(base_slope=base_slope, at=LOWER if level == -40 else BASE)))
    assert found["iip3_level_dbm"] == level
    rise = level + 30
    product = -80.0 + (5 * base_slope if level == -25 else 3 * rise)
    assert found["iip3_dbm"] == pytest.approx(level + (-20.0 + rise - product) / 2, abs=1e-6)
    assert found["iip3_slope_db"] == pytest.approx(base_slope if level == -30 else 3.0, abs=1e-6)


@pytest.mark.parametrize("above_floor_db", [19.99, 20.01])
def test_lower_pair_needs_the_product_clear_of_the_floor(above_floor_db):
    # the product at -40 dBm stands above_floor_db over the floor, 30 dB below -30 dBm
    products_db = (-140.0 + above_floor_db + 30, -140.0 + above_floor_db + 27)
    records = levels(products_db=products_db, base_slope=4.0, at=LOWER)
    if above_floor_db < 20:
        with pytest.raises(MeasureError, match=f"at -40 dBm it is only {above_floor_db:.1f} dB above the floor"):
            twotone.iip3(spectra(records))
    else:
        assert twotone.iip3(spectra(records))["iip3_level_dbm"] == -40


# The bench decides which levels to run, and the extractor fails when the records it finds
# are not exactly the ones its own decision calls for.
@pytest.mark.parametrize("products_db, base_slope, at, words", [
    ((-80.0, -83.0), None, (*BASE, -20), "a record at -20 dBm"),
    ((-80.0, -83.0), None, LOWER, "a record at -35 dBm"),
    ((-80.0, -83.0), None, (*BASE, -40), "a record at -40 dBm"),
    ((-80.0, -83.0), 4.0, BASE, "rises 4.00 dB/dB from -30 to -25 dBm and there is no record at -35 dBm"),
    ((-80.0, -83.0), 4.0, (*BASE, -35), "no record at -40 dBm"),
    ((-80.0, -83.0), 4.0, (*BASE, -40), "no record at -35 dBm"),
    ((-80.0, -83.0), 4.0, (*LOWER, -20), "a record at -20 dBm"),
    ((-80.0, -83.0), 4.0, (*BASE, -20), "no record at -35 dBm"),
    ((-125.0, -126.0), None, (*UPPER, -40, -35), "a record at -35 dBm"),
    ((-125.0, -126.0), None, LOWER, "no record at -20 dBm"),
])
def test_records_that_differ_from_the_decision_fail(products_db, base_slope, at, words):
    with pytest.raises(MeasureError, match=words):
        twotone.iip3(spectra(levels(products_db=products_db, base_slope=base_slope, at=at)))


def test_bench_decides_with_the_extractor_limits():
    """The bench's own control block repeats the extractor's limits, which must stay the same."""
    text = BENCH.read_text()
    assert re.search(r"^foreach level 30 25 20 40 35$", text, re.M)
    assert f"clearance lt {twotone.CLEARANCE_DB:g}\n" in text
    assert f"(slope lt {twotone.SLOPE_DB[0]:g}) + (slope gt {twotone.SLOPE_DB[1]:g})" in text
    centres = re.search(r"^\s*foreach centre ([\d ]+)$", text, re.M)
    assert centres and sorted(int(word) for word in centres[1].split()) == sorted(twotone.centres())
    assert f"abs(bins - $centre) gt {twotone.KEEP_OUT}" in text
    assert f"(bins ge 1) * (bins le {twotone.SAMPLES // 2 - 1})" in text
    assert re.search(rf"87 \+ 6 \* \(spectrum\[93\] gt spectrum\[87\]\)", text)
    assert twotone.PRODUCTS == (87, 93)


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


def test_figures_from_the_lower_levels(tmp_path):
    write(tmp_path, levels(base_slope=4.0, at=LOWER))
    found = twotone.figures(tmp_path, {})
    assert found == pytest.approx({"iip3_dbm": 0.0, "iip3_slope_db": 3.0, "iip3_level_dbm": -40}, abs=1e-6)


@pytest.mark.parametrize("level", BASE)
def test_missing_file_fails(tmp_path, level):
    write(tmp_path, levels())
    (tmp_path / twotone.record_name(level)).unlink()
    with pytest.raises(MeasureError, match="no such data file"):
        twotone.figures(tmp_path, {})


def test_extra_file_fails(tmp_path):
    write(tmp_path, levels(at=(*BASE, -40, -35)))
    with pytest.raises(MeasureError, match="a record at -35 dBm"):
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


# Against ngspice: the bench itself, with a stand-in in place of the LNA

def bench_run(case: Path, folder: Path) -> Path:
    text = BENCH.read_text()
    assert text.count(".include ../lna.param\n") == 1
    deck = folder / "twotone.sp"
    deck.write_text(text.replace(".include ../lna.param\n", f".include {case}\n"))
    spice.run(deck, folder / "run")
    return folder / "run"


def levels_run(folder: Path) -> set[int]:
    return {level for level in twotone.LEVELS_DBM if (folder / twotone.record_name(level)).exists()}


@pytest.fixture(scope="module")
def cubic_run(tmp_path_factory):
    return bench_run(CUBIC, tmp_path_factory.mktemp("cubic"))


@pytest.fixture(scope="module")
def seventh_run(tmp_path_factory):
    return bench_run(SEVENTH, tmp_path_factory.mktemp("seventh"))


@pytest.fixture(scope="module")
def fifth_run(tmp_path_factory):
    return bench_run(FIFTH, tmp_path_factory.mktemp("fifth"))


@pytest.mark.ngspice
@pytest.mark.parametrize("level", BASE)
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
    assert levels_run(cubic_run) == set(BASE)


@pytest.mark.ngspice
def test_cubic_seventh_reads_its_intercept_at_the_lower_levels(seventh_run):
    spectra_run = twotone.spectra_from(seventh_run)
    assert levels_run(seventh_run) == set(LOWER)
    _, base_slope = twotone.slope_db(spectra_run, *BASE)
    assert base_slope > 3.5

    found = twotone.figures(seventh_run, {})
    product = twotone.worse_product(spectra_run[-40])
    expected = cubic_iip3_dbm(-40, product, SEVENTH)
    assert abs(found["iip3_dbm"] - expected) < DB_TOLERANCE, \
        f"IIP3 {found['iip3_dbm']:.3f} dBm against the cubic's {expected:.3f} dBm"
    assert found["iip3_level_dbm"] == -40

    # the seventh-order term moves the intercept at -40 dBm by under 0.02 dB
    assert abs(expected - textbook_iip3_dbm(SEVENTH)) < 0.02
    assert abs(found["iip3_dbm"] - 1.249) < DB_TOLERANCE


@pytest.mark.ngspice
def test_cubic_fifth_fails_at_every_level(fifth_run):
    assert levels_run(fifth_run) == set(LOWER)
    with pytest.raises(MeasureError, match=r"rises 5\.\d\d dB/dB from -40 to -35 dBm"):
        twotone.figures(fifth_run, {})
