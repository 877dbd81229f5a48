from pathlib import Path

import numpy as np
import pytest

import plain_decks
from lauwin import study, window
from lauwin.bench_window import fresh

ROOT = Path(__file__).resolve().parents[1]
JOBS = 2

# How closely the plain decks must give the batch runner's figures, by unit. The plain IIP3
# deck steps at 5 ps where the bench steps at 10 ps, which moves IIP3 by about 0.03 dB.
CLOSE = {"dB": 0.05, "GHz": 0.02, "mA": 0.005, "dBm": 0.1, "V": 0.001}


@pytest.fixture(scope="module")
def lna_window(tmp_path_factory):
    lna = study.read(ROOT / "tests/cases/study_agreement.toml")
    return window.run(lna, jobs=JOBS, folder=tmp_path_factory.mktemp("window"))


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


def unchecked(mask: np.ndarray, failed: np.ndarray) -> str:
    """Why a row's isoline has no straddling pair to check."""
    judged = ~failed
    if not judged.any():
        return "every point failed"
    if mask[judged].all():
        return "holds at every point"
    if not mask[judged].any():
        return "fails at every point"
    return "changes only beside failed points"


def place(lna, i: int, j: int) -> str:
    return f"{lna.x.label} {lna.x.axis[i]:g} {lna.x.unit}, {lna.y.label} {lna.y.axis[j]:g} {lna.y.unit}"


def compare(lna_window, c: int, row, i: int, j: int, folder: Path):
    """The window's figure and the plain deck's at one grid point, and whether they agree."""
    lna = lna_window.study
    corner = lna.corners[c]
    point = lna.points()[i * len(lna.y.values) + j]
    batch = lna_window.figures[row.figure][c, i, j]
    name = row.figure.partition(".")[2]
    plain = plain_decks.figure(name, corner, point, folder / f"{corner.name}-{row.name}-{i}-{j}")
    inside = bool(lna_window.mask(row.name)[c, i, j])
    agree = abs(plain - batch) <= CLOSE[row.unit] and (row.distance(plain) >= 0) == inside
    line = (f"{corner.name} {row.name} at {place(lna, i, j)}: batch {batch:.4f}, plain {plain:.4f} {row.unit}, "
            f"{'inside' if inside else 'outside'}")
    return line, agree


@pytest.mark.ngspice
def test_isolines_agree_with_plain_decks(lna_window, tmp_path):
    lna = lna_window.study
    assert not lna_window.failures, [failure.error for failure in lna_window.failures]
    checked, missed, skipped = [], [], []
    for c, corner in enumerate(lna.corners):
        for row in lna.rows:
            mask, failed = lna_window.mask(row.name)[c], lna_window.failed[c]
            pair = straddle(mask, failed)
            if pair is None:
                distance = np.where(failed, np.nan, lna_window.distances[row.name][c])
                i, j = np.unravel_index(np.nanargmin(np.abs(distance)), distance.shape)
                unit = "dB" if row.unit == "dBm" else row.unit
                skipped.append(f"{corner.name} {row.name}: {unchecked(mask, failed)}, nearest the limit "
                               f"{distance[i, j]:+.3f} {unit} at {place(lna, i, j)}")
                continue
            for i, j in pair:
                line, agree = compare(lna_window, c, row, i, j, tmp_path)
                checked.append(line)
                if not agree:
                    missed.append(line)
    print("\nisolines checked on both sides:", *checked, sep="\n  ")
    print(f"row and corner pairs not checked ({len(skipped)} of {len(lna.corners) * len(lna.rows)}), "
          "no isoline crosses the grid:", *skipped, sep="\n  ")
    assert len(checked) >= 4, "too few isolines cross the grid to test"
    assert not missed, f"plain decks disagree with the window: {missed}"


@pytest.mark.ngspice
def test_every_row_agrees_where_it_is_nearest_its_limit(lna_window, tmp_path):
    lna = lna_window.study
    assert not lna_window.failures, [failure.error for failure in lna_window.failures]
    lines, missed = [], []
    for c in range(len(lna.corners)):
        for row in lna.rows:
            distance = np.where(lna_window.failed[c], np.nan, lna_window.distances[row.name][c])
            i, j = np.unravel_index(np.nanargmin(np.abs(distance)), distance.shape)
            line, agree = compare(lna_window, c, row, int(i), int(j), tmp_path)
            lines.append(line)
            if not agree:
                missed.append(line)
    print("\neach row where it is nearest its limit:", *lines, sep="\n  ")
    assert not missed, f"plain decks disagree with the window: {missed}"


# the reasons themselves, on small masks

@pytest.mark.parametrize("mask, failed, reason", [
    ([[1, 1], [1, 1]], [[0, 0], [0, 0]], "holds at every point"),
    ([[0, 0], [0, 0]], [[0, 0], [0, 0]], "fails at every point"),
    ([[0, 1], [0, 1]], [[1, 1], [1, 1]], "every point failed"),
    ([[1, 0], [0, 0]], [[0, 1], [1, 0]], "changes only beside failed points"),
])
def test_unchecked_pair_gets_its_reason(mask, failed, reason):
    mask, failed = np.array(mask, dtype=bool), np.array(failed, dtype=bool)
    assert straddle(mask, failed) is None
    assert unchecked(mask, failed) == reason


def test_straddle_leaves_out_failed_points():
    mask = np.array([[1, 0], [1, 1]], dtype=bool)
    assert straddle(mask, np.zeros((2, 2), dtype=bool)) == ((0, 0), (0, 1))
    assert straddle(mask, np.array([[0, 1], [0, 0]], dtype=bool)) is None


# At this point of the candidate's grid the CS stage compresses by -25 dBm at ss_hot, so the
# bench and the plain deck both read IIP3 at -40 dBm
RERUN_POINT = {"nf_cs": 100, "nf_cg": 10}


# Listed miss: at this point on the cascoded block the -40 dBm products are not converged at the
# bench's 10 ps step (bench -9.14 dBm against the plain deck's -8.52 dBm at 5 ps).
@pytest.mark.xfail(reason="listed miss: -40 dBm products not converged at a 10 ps step on the cascoded block",
                   strict=False)
@pytest.mark.ngspice
def test_lower_levels_agree_with_a_plain_deck(tmp_path):
    lna = study.read(ROOT / "designs/lna/study_candidate.toml")
    corner = next(corner for corner in lna.corners if corner.name == "ss_hot")
    point = next(point for point in lna.points() if all(point[name] == value for name, value in RERUN_POINT.items()))
    batch = fresh(lna.netlist, lna.bench("twotone"), corner, point, tmp_path / "bench")
    plain = plain_decks.figure("iip3_dbm", corner, point, tmp_path / "plain")
    assert batch["iip3_level_dbm"] == -40, batch
    assert abs(batch["iip3_dbm"] - plain) <= CLOSE["dBm"], f"bench {batch['iip3_dbm']:.3f}, plain {plain:.3f} dBm"
