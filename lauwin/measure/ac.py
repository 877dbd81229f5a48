"""Gain, bandwidth and output balance from the ac bench."""

from pathlib import Path

import numpy as np

from . import MeasureError, data

SPOT = 900e6
BAND = (0.3e9, 1e9)


def gain_db(frequency: np.ndarray, v_out: np.ndarray, v_in: np.ndarray, at: float = SPOT) -> float:
    """20 log10 |v_out / v_in| at the sweep point `at`."""
    points = np.flatnonzero(np.isclose(frequency, at, rtol=1e-9, atol=0))
    if len(points) != 1:
        raise MeasureError(f"the sweep has no single point at {at / 1e6:g} MHz")
    return float(20 * np.log10(np.abs(v_out[points[0]] / v_in[points[0]])))


def f3db_ghz(band_frequency: np.ndarray, band_gain_db: np.ndarray,
             frequency: np.ndarray, gain: np.ndarray, band=BAND) -> float:
    """First frequency above the in-band gain peak where the gain is 3 dB below that peak.

    The peak comes from the band sweep, the crossing from the wide sweep, interpolated in
    log frequency. A wide sweep that never falls 3 dB is an error.
    """
    inside = data.band(band_frequency, *band)
    peak = int(inside[np.argmax(band_gain_db[inside])])
    target = band_gain_db[peak] - 3.0
    above = np.flatnonzero(frequency > band_frequency[peak])
    if len(above) == 0:
        raise MeasureError("the wide sweep stops below the gain peak")
    previous = None
    for index in above:
        if gain[index] <= target:
            if previous is None:
                raise MeasureError("the gain is already 3 dB down at the first point above the peak")
            low, high = np.log10(frequency[previous]), np.log10(frequency[index])
            share = (gain[previous] - target) / (gain[previous] - gain[index])
            return float(10 ** (low + share * (high - low)) / 1e9)
        previous = index
    raise MeasureError(f"the gain never falls 3 dB below its {band_gain_db[peak]:.2f} dB peak "
                       f"up to {frequency[-1] / 1e9:g} GHz")


def imbalance_db(frequency: np.ndarray, v_plus: np.ndarray, v_minus: np.ndarray, band=BAND) -> float:
    inside = data.band(frequency, *band)
    return float(np.max(np.abs(20 * np.log10(np.abs(v_plus[inside] / v_minus[inside])))))


def imbalance_deg(frequency: np.ndarray, v_plus: np.ndarray, v_minus: np.ndarray, band=BAND) -> float:
    inside = data.band(frequency, *band)
    phase = np.degrees(np.angle(v_plus[inside] / v_minus[inside]))
    return float(np.max(np.abs(180.0 - np.abs(phase))))


def figures(folder, environ=None) -> dict[str, float]:
    folder = Path(folder)
    names = ("v(in)", "v(outp)", "v(outn)")
    band = data.read(folder / "ac_band.data", names)
    wide = data.read(folder / "ac_wide.data", names)
    band_f, wide_f = band["frequency"], wide["frequency"]
    band_out, wide_out = band["v(outp)"] - band["v(outn)"], wide["v(outp)"] - wide["v(outn)"]
    band_gain = 20 * np.log10(np.abs(band_out / band["v(in)"]))
    wide_gain = 20 * np.log10(np.abs(wide_out / wide["v(in)"]))
    return {
        "gain_db": gain_db(band_f, band_out, band["v(in)"]),
        "f3db_ghz": f3db_ghz(band_f, band_gain, wide_f, wide_gain),
        "imbalance_db": imbalance_db(band_f, band["v(outp)"], band["v(outn)"]),
        "imbalance_deg": imbalance_deg(band_f, band["v(outp)"], band["v(outn)"]),
    }
