"""Noise figure of the noise bench at 900 MHz, for a 290 K source."""

import math
from pathlib import Path

import numpy as np

from . import MeasureError
from .data import read

DATA = "noise.txt"
FREQUENCY = 900e6
REFERENCE_K = 290.0
ZERO_C_K = 273.15


def nf_db(total_density, source_density, temp_c):
    """Noise figure in dB from the total output noise and the source resistor's share of it.

    Both densities are in V^2/Hz and come from one run at temp_c (degrees C). ngspice holds
    the source resistor at that temperature too, so the ratio is the noise factor F_T of a
    source at T, and a 290 K source sees F = 1 + (F_T - 1) T / 290 K.
    """
    total = np.asarray(total_density, dtype=float)
    source = np.asarray(source_density, dtype=float)
    temp = np.asarray(temp_c, dtype=float)
    for name, value in (("total density", total), ("source density", source), ("temperature", temp)):
        if not np.all(np.isfinite(value)):
            raise MeasureError(f"a {name} is not a finite number")
    if not np.all(source > 0):
        raise MeasureError("the source resistor adds no output noise")
    if not np.all(temp > -ZERO_C_K):
        raise MeasureError(f"a temperature of {temp.min():g} C is below absolute zero")

    # Independent sources add in power, so a total below the source's own share means a
    # device model gave negative noise (the kit does that for some switches).
    ratio = total / source
    if not np.all(ratio >= 1 - 1e-9):
        raise MeasureError(f"total output noise {ratio.min():.6g} times the source's own, below 1")

    factor = 1 + (ratio - 1) * (temp + ZERO_C_K) / REFERENCE_K
    result = 10 * np.log10(factor)
    return float(result) if result.ndim == 0 else result


def temperature(environ) -> float:
    """The run's temperature in degrees C, from SIGNOFF_TEMP."""
    word = environ.get("SIGNOFF_TEMP")
    if word is None:
        raise MeasureError("SIGNOFF_TEMP is not set")
    try:
        value = float(word)
    except ValueError:
        raise MeasureError(f"SIGNOFF_TEMP = {word!r} is not a temperature in C") from None
    if not math.isfinite(value):
        raise MeasureError(f"SIGNOFF_TEMP = {word!r} is not a temperature in C")
    return value


def figures(folder, environ) -> dict[str, float]:
    path = Path(folder) / DATA
    columns = read(path, ("frequency", "onoise_spectrum", "onoise_rsrc", "temp_c"))
    if len(columns["frequency"]) != 1:
        raise MeasureError(f"{path}: {len(columns['frequency'])} frequencies where the bench writes one")
    if not math.isclose(columns["frequency"][0], FREQUENCY, rel_tol=1e-9):
        raise MeasureError(f"{path}: noise at {columns['frequency'][0] / 1e6:.10g} MHz, not {FREQUENCY / 1e6:g} MHz")

    # the temperature that ngspice ran at must be the one the conversion uses
    temp_c = temperature(environ)
    simulated = float(columns["temp_c"][0])
    if abs(simulated - temp_c) > 1e-3:
        raise MeasureError(f"{path}: simulated at {simulated:g} C while SIGNOFF_TEMP is {temp_c:g} C")

    # ngspice gives densities in V/sqrt(Hz)
    total = columns["onoise_spectrum"][0] ** 2
    source = columns["onoise_rsrc"][0] ** 2
    return {"nf_db": nf_db(total, source, temp_c)}
