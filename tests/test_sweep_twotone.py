from pathlib import Path

import numpy as np
import pytest

from lauwin import limits, spice
from lauwin.bench_window import fresh
from lauwin.measure import twotone

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/netlist/lna.spice"
BENCH = ROOT / "designs/lna/benches/twotone.sp"
SPEC = limits.read(ROOT / "signoff/lna.limits.toml")
TT = SPEC.corner("tt")

# a corner away from tt, where IIP3 reads well off its tt value
FF = SPEC.corner("ff_cold")

# NARROW is under the CS current of lna.param and WIDE over it. At tt the cascoded block reads 1.90
# and 3.13 dBm at these points.
NARROW = {"nf_cs": 40, "nf_cg": 12, "i_cg_bias": 110e-6, "i_cs_bias": 200e-6}
WIDE = {"nf_cs": 64, "nf_cg": 24, "i_cg_bias": 140e-6, "i_cs_bias": 320e-6}
FIGURES = {"iip3_dbm", "iip3_slope_db", "iip3_level_dbm"}


@pytest.fixture(autouse=True)
def netlist_present():
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make netlist"


def order(worker: Path) -> list[str]:
    """The point keys that one worker's first walk ran, in turn."""
    deck = (worker / "walk-1.sp").read_text()
    return [line.split()[-1] for line in deck.splitlines() if line.startswith(f"echo {spice.MARK} begin")]


def same(found: dict, expected: dict, rel: float, where: str):
    assert found.keys() == FIGURES, f"{where}: figures {sorted(found)}"
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=rel), f"{where}: {name}"


def records_hold_1024_samples(outcome):
    paths = [outcome.log.parent / twotone.record_name(level) for level in twotone.LEVELS_DBM]
    present = [path for path in paths if path.exists()]
    assert len(present) >= len(twotone.BASE_DBM), f"{outcome.log.parent}: records {[path.name for path in present]}"
    for path in present:
        table = np.loadtxt(path, skiprows=1)
        assert table.shape == (1024, 2), f"{path}: {table.shape[0]} samples"


@pytest.mark.ngspice
def test_twotone_sweep_gives_the_figures_of_fresh_runs(tmp_path):
    expected = [fresh(NETLIST, BENCH, TT, point, tmp_path / f"fresh{number}")
                for number, point in enumerate((NARROW, WIDE))]

    # the wide point after the narrow one in one worker, then each alone in its own worker
    one = spice.sweep(NETLIST, BENCH, TT, [NARROW, WIDE], tmp_path / "one", jobs=1)
    two = spice.sweep(NETLIST, BENCH, TT, [NARROW, WIDE], tmp_path / "two", jobs=2)
    keys = [outcome.log.parent.name for outcome in one]
    assert order(tmp_path / "one/worker1") == keys
    assert [order(tmp_path / f"two/worker{number}") for number in (1, 2)] == [[keys[0]], [keys[1]]]

    for outcomes, how in ((one, "one worker"), (two, "two workers")):
        assert [outcome.values for outcome in outcomes] == [NARROW, WIDE]
        for outcome, figures in zip(outcomes, expected):
            assert outcome.error is None, outcome.error
            same(outcome.figures, figures, 1e-6, f"{how} at {outcome.values}")
            records_hold_1024_samples(outcome)

    # pin_dbm and the bench's level decision are left over from the narrow point and must not reach the wide one
    same(one[1].figures, two[1].figures, 1e-9, "the wide point after the narrow one")
    same(one[0].figures, two[0].figures, 1e-9, "the narrow point")

    # the two points must really differ, or a lost alterparam would pass
    assert abs(one[0].figures["iip3_dbm"] - one[1].figures["iip3_dbm"]) > 0.3
    assert all(outcome.figures["iip3_level_dbm"] == -30 for outcome in one)


@pytest.mark.ngspice
def test_narrow_point_after_the_wide_one_is_unchanged(tmp_path):
    alone = fresh(NETLIST, BENCH, TT, NARROW, tmp_path / "fresh")
    wide, narrow = spice.sweep(NETLIST, BENCH, TT, [WIDE, NARROW], tmp_path / "sweep", jobs=1)
    assert order(tmp_path / "sweep/worker1") == [wide.log.parent.name, narrow.log.parent.name]
    assert wide.error is None and narrow.error is None
    same(narrow.figures, alone, 1e-6, "the narrow point after the wide one")


@pytest.mark.ngspice
def test_ff_cold_point_gives_the_figures_of_a_fresh_run(tmp_path):
    expected = fresh(NETLIST, BENCH, FF, NARROW, tmp_path / "fresh")
    at_ff, = spice.sweep(NETLIST, BENCH, FF, [NARROW], tmp_path / "ff", jobs=1)
    assert at_ff.error is None and at_ff.corner == "ff_cold"
    same(at_ff.figures, expected, 1e-6, "ff_cold")
    records_hold_1024_samples(at_ff)

    # the corner took hold, or ff_cold would read as tt
    at_tt = fresh(NETLIST, BENCH, TT, NARROW, tmp_path / "tt")
    assert abs(at_ff.figures["iip3_dbm"] - at_tt["iip3_dbm"]) > 1


@pytest.mark.ngspice
@pytest.mark.parametrize("damage", ["missing", "short"])
def test_damaged_record_fails_the_point(tmp_path, damage):
    outcome, = spice.sweep(NETLIST, BENCH, TT, [NARROW], tmp_path, jobs=1)
    assert outcome.error is None
    record = outcome.log.parent / twotone.record_name(-25)
    if damage == "missing":
        record.unlink()
    else:
        lines = record.read_text().splitlines()
        record.write_text("\n".join(lines[:-1]) + "\n")

    # the stored run is kept and its figures are read again
    again, = spice.sweep(NETLIST, BENCH, TT, [NARROW], tmp_path, jobs=1)
    assert again.figures is None
    assert again.error.startswith("twotone: ") and record.name in again.error
    reason = {"missing": "no such data file", "short": "1023 samples"}[damage]
    assert reason in again.error, again.error
