import os
from pathlib import Path

import numpy as np
import pytest

import plain_decks
from lauwin import study, window

ROOT = Path(__file__).resolve().parents[1]

# how closely the plain decks must give the batch runner's figures, by unit
CLOSE = {"dB": 0.05, "GHz": 0.02, "mA": 0.005}


@pytest.fixture(scope="module")
def lna_window(tmp_path_factory):
    lna = study.read(ROOT / "tests/cases/study_agreement.toml")
    return window.run(lna, jobs=os.cpu_count(), folder=tmp_path_factory.mktemp("window"))


def straddle(mask: np.ndarray, failed: np.ndarray):
    """The first pair of neighbouring grid points on either side of a row's isoline."""
    rows, columns = mask.shape
    for i in range(rows):
        for j in range(columns):
            for ni, nj in ((i + 1, j), (i, j + 1)):
                if ni < rows and nj < columns and mask[i, j] != mask[ni, nj] \
                        and not failed[i, j] and not failed[ni, nj]:
                    return (i, j), (ni, nj)
    return None


@pytest.mark.ngspice
def test_isolines_agree_with_plain_decks(lna_window, tmp_path):
    lna = lna_window.study
    assert not lna_window.failures, [failure.error for failure in lna_window.failures]
    points = lna.points()
    columns = len(lna.y.values)
    checked, missed = [], []
    for c, corner in enumerate(lna.corners):
        for row in lna.rows:
            pair = straddle(lna_window.mask(row.name)[c], lna_window.failed[c])
            if pair is None:
                continue
            for i, j in pair:
                point = points[i * columns + j]
                batch = lna_window.figures[row.figure][c, i, j]
                name = row.figure.partition(".")[2]
                plain = plain_decks.figure(name, corner, point, tmp_path / f"{corner.name}-{row.name}-{i}-{j}")
                inside = bool(lna_window.mask(row.name)[c, i, j])
                checked.append((corner.name, row.name, point, batch, plain, inside))
                if abs(plain - batch) > CLOSE[row.unit] or (row.distance(plain) >= 0) != inside:
                    missed.append(checked[-1])
    print("\n".join(f"{c} {r} {p}: batch {b:.4f}, plain {q:.4f}, inside {s}" for c, r, p, b, q, s in checked))
    assert len(checked) >= 4, "too few isolines cross the grid to test"
    assert not missed, f"plain decks disagree with the window: {missed}"
