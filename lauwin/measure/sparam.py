"""Input reflection of the sparam bench: worst S11 over the band, 50 ohm reference."""

import math
from pathlib import Path

import numpy as np
import skrf

from . import MeasureError
from .data import band, read

DATA = "zin.txt"
REFERENCE_OHM = 50.0
PER_DECADE = 40


def s11(frequency, z_in) -> np.ndarray:
    """Complex S11 of the impedance z_in at each frequency."""
    frequency = np.asarray(frequency, dtype=float)
    z_in = np.asarray(z_in, dtype=complex)
    if frequency.ndim != 1 or z_in.shape != frequency.shape:
        raise MeasureError(f"{z_in.size} impedances for {frequency.size} frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(z_in))):
        raise MeasureError("a frequency or an impedance is not a finite number")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequencies do not rise")
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                           z=z_in.reshape(-1, 1, 1), z0=REFERENCE_OHM)
    return network.s[:, 0, 0]


def s11_db(frequency, z_in, low=0.3e9, high=1e9) -> float:
    """Worst (largest) S11 in dB from low to high."""
    if not low < high:
        raise MeasureError(f"an empty band from {low / 1e9:g} to {high / 1e9:g} GHz")
    frequency = np.asarray(frequency, dtype=float)
    reflection = s11(frequency, z_in)
    inside = band(frequency, low, high, PER_DECADE)

    with np.errstate(divide="ignore"):
        worst = float(20 * np.log10(np.abs(reflection[inside])).max())
    if not math.isfinite(worst):
        raise MeasureError(f"S11 of {worst} dB")
    return worst


def figures(folder, environ) -> dict[str, float]:
    columns = read(Path(folder) / DATA, ("frequency", "z_in"))
    if not np.iscomplexobj(columns["z_in"]):
        raise MeasureError(f"{Path(folder) / DATA}: z_in is not complex")
    return {"s11_db": s11_db(columns["frequency"], columns["z_in"])}
