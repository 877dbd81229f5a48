"""Input third-order intercept from the two-tone bench's differential output records."""

from pathlib import Path

import numpy as np

from . import MeasureError
from .data import read

LEVELS_DBM = (-30, -25, -20)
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


def clear_bins() -> np.ndarray:
    bins = np.arange(1, SAMPLES // 2)
    centres = [abs(k * 90 - SAMPLES * round(k * 90 / SAMPLES)) for k in range(MULTIPLES)]
    near = np.min(np.abs(bins[:, None] - np.array(centres)[None, :]), axis=1)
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


def iip3(spectra: dict[int, np.ndarray]) -> dict[str, float]:
    """IIP3 at -30 dBm with the slope to -25 dBm, or at -25 dBm with the slope to -20 dBm
    when the larger product at -30 dBm stands less than 20 dB above the floor."""
    for level in LEVELS_DBM[:2]:
        if level not in spectra:
            raise MeasureError(f"no record at {level} dBm")

    first = spectra[LEVELS_DBM[0]]
    clearance = first[worse_product(first)] - floor_db(first)
    if clearance >= CLEARANCE_DB:
        level, other = LEVELS_DBM[0], LEVELS_DBM[1]
    else:
        level, other = LEVELS_DBM[1], LEVELS_DBM[2]
        if other not in spectra:
            raise MeasureError(f"the product at {LEVELS_DBM[0]} dBm is {clearance:.1f} dB above the floor "
                               f"and there is no record at {other} dBm")

    product = worse_product(spectra[level])
    figure = intercept_dbm(level, spectra[level], product)
    if not np.isfinite(spectra[other][product]):
        raise MeasureError(f"no signal at {product * 10} MHz at {other} dBm")
    slope = (spectra[other][product] - spectra[level][product]) / (other - level)
    if not SLOPE_DB[0] <= slope <= SLOPE_DB[1]:
        raise MeasureError(f"the product at {product * 10} MHz rises {slope:.2f} dB/dB from {level} to {other} dBm, "
                           f"outside {SLOPE_DB[0]:g} to {SLOPE_DB[1]:g}")
    return {"iip3_dbm": float(figure), "iip3_slope_db": float(slope), "iip3_level_dbm": float(level)}


def spectra_from(folder: str | Path) -> dict[int, np.ndarray]:
    spectra = {}
    for level in LEVELS_DBM:
        path = Path(folder) / record_name(level)
        columns = read(path, ("time", "vout"))
        try:
            spectra[level] = spectrum_db(columns["time"], columns["vout"])
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
    return spectra


def figures(folder, environ) -> dict[str, float]:
    return iip3(spectra_from(folder))
