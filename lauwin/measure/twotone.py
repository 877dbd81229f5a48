"""Input third-order intercept from the two-tone bench's differential output records."""

from pathlib import Path

import numpy as np

from . import MeasureError
from .data import read

# -30 and -25 dBm always run, -20 dBm when the product at -30 dBm is near the floor,
# -40 and -35 dBm when its slope from -30 to -25 dBm is off
BASE_DBM = (-30, -25)
UPPER_DBM = -20
LOWER_DBM = (-40, -35)
LEVELS_DBM = (*BASE_DBM, UPPER_DBM, *LOWER_DBM)
SAMPLES = 1024
STEP_S = 97.65625e-12
TONES = (89, 91)
PRODUCTS = (87, 93)
# a product is referred to the input through the gain of the tone beside it, the nearest in frequency
NEIGHBOUR = {87: 89, 93: 91}
CLEARANCE_DB = 20
SLOPE_DB = (2.5, 3.5)

# Bins within this many bins of a multiple of 900 MHz, folded about Nyquist, hold the tones,
# their harmonics and every product up to fifth order, so the floor leaves them out.
KEEP_OUT = 6
MULTIPLES = 12


def record_name(level_dbm: int) -> str:
    return f"twotone_m{-level_dbm}dbm.txt"


def spectrum_db(time: np.ndarray, signal: np.ndarray) -> np.ndarray:
    """Peak amplitude of each 10 MHz bin in dBV, rectangular window."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if len(time) != SAMPLES or len(signal) != SAMPLES:
        raise MeasureError(f"{len(signal)} samples where the record must hold exactly {SAMPLES}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("the record holds a value that is not a finite number")

    # The span is held to 1e-7 because a tone only 0.001 bin off the grid leaks into the
    # product bins 66 dB below itself, which is where the products sit at -30 dBm.
    # Single steps carry the rounding of 10 printed digits, so they get 1e-6.
    steps = np.diff(time)
    span = time[-1] - time[0]
    if not np.allclose(steps, STEP_S, rtol=1e-6, atol=0) or abs(span / ((SAMPLES - 1) * STEP_S) - 1) > 1e-7:
        raise MeasureError(f"the time step is not {STEP_S * 1e12:g} ps throughout "
                           f"(from {steps.min() * 1e12:.6g} to {steps.max() * 1e12:.6g} ps)")

    amplitude = 2 * np.abs(np.fft.rfft(signal)) / SAMPLES
    with np.errstate(divide="ignore"):
        return 20 * np.log10(amplitude)


def centres() -> list[int]:
    return [abs(k * 90 - SAMPLES * round(k * 90 / SAMPLES)) for k in range(MULTIPLES)]


def clear_bins() -> np.ndarray:
    bins = np.arange(1, SAMPLES // 2)
    near = np.min(np.abs(bins[:, None] - np.array(centres())[None, :]), axis=1)
    return bins[near > KEEP_OUT]


def floor_db(spectrum: np.ndarray) -> float:
    return float(np.median(spectrum[clear_bins()]))


def worse_product(spectrum: np.ndarray) -> int:
    low, high = PRODUCTS
    return low if spectrum[low] >= spectrum[high] else high


def intercept_dbm(level_dbm: float, spectrum: np.ndarray, product: int) -> float:
    fundamental = NEIGHBOUR[product]
    for index in (fundamental, product):
        if not np.isfinite(spectrum[index]):
            raise MeasureError(f"no signal at {index * 10} MHz at {level_dbm:g} dBm")
    return level_dbm + (spectrum[fundamental] - spectrum[product]) / 2


def clearance_db(spectrum: np.ndarray) -> float:
    return float(spectrum[worse_product(spectrum)] - floor_db(spectrum))


def slope_db(spectra: dict[int, np.ndarray], level: int, other: int) -> tuple[int, float]:
    """The larger product at level and its rise in dB/dB from level to other."""
    product = worse_product(spectra[level])
    for at in (level, other):
        if not np.isfinite(spectra[at][product]):
            raise MeasureError(f"no signal at {product * 10} MHz at {at} dBm")
    return product, float((spectra[other][product] - spectra[level][product]) / (other - level))


def slope_fits(slope: float) -> bool:
    return SLOPE_DB[0] <= slope <= SLOPE_DB[1]


def plan(spectra: dict[int, np.ndarray]) -> tuple[tuple[int, int], tuple[int, ...]]:
    """The pair of levels that gives IIP3, and every level that the bench must have run.

    The bench makes the same decision in its own control block. Both read the same records,
    so they can only part within about 1e-5 dB of a limit, where ngspice's FFT and numpy's differ.
    """
    for level in BASE_DBM:
        if level not in spectra:
            raise MeasureError(f"no record at {level} dBm")
    if clearance_db(spectra[BASE_DBM[0]]) < CLEARANCE_DB:
        return (BASE_DBM[1], UPPER_DBM), (*BASE_DBM, UPPER_DBM)
    if slope_fits(slope_db(spectra, *BASE_DBM)[1]):
        return BASE_DBM, BASE_DBM
    return LOWER_DBM, (*BASE_DBM, *LOWER_DBM)


def iip3(spectra: dict[int, np.ndarray]) -> dict[str, float]:
    """IIP3 at the lower level of the pair that plan() picks, with the slope to the upper one."""
    (level, other), needed = plan(spectra)
    clearance = clearance_db(spectra[BASE_DBM[0]])
    for missing in sorted(set(needed) - set(spectra), reverse=True):
        if missing == UPPER_DBM:
            raise MeasureError(f"the product at {BASE_DBM[0]} dBm is {clearance:.1f} dB above the floor "
                               f"and there is no record at {missing} dBm")
        _, slope = slope_db(spectra, *BASE_DBM)
        raise MeasureError(f"the product rises {slope:.2f} dB/dB from {BASE_DBM[0]} to {BASE_DBM[1]} dBm "
                           f"and there is no record at {missing} dBm")
    if extra := sorted(set(spectra) - set(needed), reverse=True):
        raise MeasureError(f"a record at {extra[0]} dBm, which the bench runs only when it is needed, and the "
                           f"records at {BASE_DBM[0]} and {BASE_DBM[1]} dBm call for "
                           f"{', '.join(f'{at}' for at in needed)} dBm")

    if level == LOWER_DBM[0]:
        below = clearance_db(spectra[level])
        if below < CLEARANCE_DB:
            raise MeasureError(f"the product at {BASE_DBM[0]} dBm rises off slope to {BASE_DBM[1]} dBm, and at "
                               f"{level} dBm it is only {below:.1f} dB above the floor")

    product, slope = slope_db(spectra, level, other)
    figure = intercept_dbm(level, spectra[level], product)
    if not slope_fits(slope):
        raise MeasureError(f"the product at {product * 10} MHz rises {slope:.2f} dB/dB from {level} to {other} dBm, "
                           f"outside {SLOPE_DB[0]:g} to {SLOPE_DB[1]:g}")
    return {"iip3_dbm": float(figure), "iip3_slope_db": float(slope), "iip3_level_dbm": float(level)}


def spectra_from(folder: str | Path) -> dict[int, np.ndarray]:
    """Every record the bench wrote. The base levels must be there, the others only when present."""
    spectra = {}
    for level in LEVELS_DBM:
        path = Path(folder) / record_name(level)
        if level not in BASE_DBM and not path.exists():
            continue
        columns = read(path, ("time", "vout"))
        try:
            spectra[level] = spectrum_db(columns["time"], columns["vout"])
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
    return spectra


def figures(folder, environ) -> dict[str, float]:
    return iip3(spectra_from(folder))
