"""Reading what a bench wrote with wrdata (wr_singlescale and wr_vecnames set)."""

import math
from pathlib import Path

import numpy as np

from . import MeasureError


def read(path: str | Path, names=()) -> dict[str, np.ndarray]:
    """Columns by vector name, the scale first. A name written twice in a row is complex.

    A missing file, a short or unparsed row, a NaN or a missing name raises MeasureError.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such data file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data under the header")
    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} columns where the header has {len(header)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: not a finite number in {line.strip()!r}")
        rows.append(row)
    table = np.array(rows)

    columns: dict[str, np.ndarray] = {}
    index = 0
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            columns[name] = table[:, index]
            index += 1
    for name in names:
        if name not in columns:
            raise MeasureError(f"{path}: no vector {name} (have {', '.join(columns)})")
    return columns


def band(frequency: np.ndarray, low: float, high: float, per_decade: int = 0) -> np.ndarray:
    """Indices of the points from low to high, which must both be points of the sweep."""
    for edge in (low, high):
        if not np.any(np.isclose(frequency, edge, rtol=1e-9, atol=0)):
            raise MeasureError(f"the sweep has no point at {edge / 1e9:g} GHz, a band edge")
    inside = np.flatnonzero((frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9)))
    if per_decade:
        # every step is checked, so a sweep that is sparse in one stretch fails too
        steps = np.diff(np.log10(frequency[inside]))
        if len(steps) == 0 or steps.max() > (1 + 1e-6) / per_decade:
            where = frequency[inside][np.argmax(steps)] if len(steps) else low
            raise MeasureError(f"a step of {steps.max() if len(steps) else math.log10(high / low):.4f} decades "
                               f"at {where / 1e9:g} GHz, fewer than {per_decade} points a decade")
    return inside
