import itertools
import json
import math
import os
import re
import shutil
from pathlib import Path

import pytest

from lauwin import limits, spice
from lauwin.bench_window import fresh
from lauwin.measure import MeasureError, op

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/netlist/lna.spice"
BENCHES = ROOT / "designs/lna/benches"
CASES = ROOT / "tests/cases"
TT = limits.read(ROOT / "signoff/lna.limits.toml").corner("tt")

# sizes inside the lna subcircuit and bias currents at the bench's top level
POINTS = [
    {"nf_cs": 40, "nf_cg": 12, "i_cg_bias": 110e-6, "i_cs_bias": 200e-6},
    {"nf_cs": 56, "nf_cg": 20, "i_cg_bias": 140e-6, "i_cs_bias": 235e-6},
]


def begun(folder: Path) -> int:
    """How many points the worker decks in a sweep folder asked ngspice to run."""
    return sum(deck.read_text().count(f"echo {spice.MARK} begin") for deck in folder.glob("worker*/walk-*.sp"))


@pytest.fixture(autouse=True)
def netlist_present():
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make netlist"


# figures

@pytest.mark.ngspice
@pytest.mark.parametrize("bench", ["op", "ac", "noise"])
def test_sweep_gives_the_figures_of_fresh_runs(tmp_path, bench):
    outcomes = spice.sweep(NETLIST, BENCHES / f"{bench}.sp", TT, POINTS, tmp_path / "sweep", jobs=1)
    assert [outcome.values for outcome in outcomes] == POINTS
    for number, (point, outcome) in enumerate(zip(POINTS, outcomes)):
        assert outcome.error is None, outcome.error
        assert (outcome.corner, outcome.bench) == ("tt", bench)
        expected = fresh(NETLIST, BENCHES / f"{bench}.sp", TT, point, tmp_path / f"fresh{number}")
        assert outcome.figures.keys() == expected.keys()
        for name, value in expected.items():
            assert outcome.figures[name] == pytest.approx(value, rel=1e-6), f"{bench} {name} at {point}"

    # the two points must really differ, or a lost alterparam would pass
    first, second = (outcome.figures for outcome in outcomes)
    assert any(not math.isclose(first[name], second[name], rel_tol=1e-3) for name in first)


@pytest.mark.ngspice
def test_multipliers_take_the_new_finger_counts(tmp_path):
    points = [{"nf_cs": 41, "nf_cg": 9}, {"nf_cs": 40.0, "nf_cg": 16}, {"nf_cs": 41, "nf_cg": 9}]
    progress = []
    outcomes = spice.sweep(NETLIST, CASES / "sweep_fingers.sp", TT, points, tmp_path, jobs=1,
                           progress=lambda done, total: progress.append((done, total)))
    assert [outcome.figures for outcome in outcomes] == [
        {"mcs_fingers": 41, "mcg_fingers": 9}, {"mcs_fingers": 40, "mcg_fingers": 16},
        {"mcs_fingers": 41, "mcg_fingers": 9}]
    # the repeated point runs once and counts twice
    assert begun(tmp_path) == 2
    assert progress[-1] == (3, 3)


def test_fractional_finger_count_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="nf_cs = 40.5 is not a whole number"):
        spice.sweep(NETLIST, BENCHES / "op.sp", TT, [{"nf_cs": 40}, {"nf_cs": 40.5}], tmp_path)


@pytest.mark.ngspice
def test_one_or_two_workers_give_the_same_outcomes(tmp_path):
    points = [{"nf_cs": nf_cs, "nf_cg": nf_cg} for nf_cs, nf_cg in ((64, 8), (32, 24), (48, 16), (40, 20))]
    one = spice.sweep(NETLIST, BENCHES / "op.sp", TT, points, tmp_path / "one", jobs=1)
    two = spice.sweep(NETLIST, BENCHES / "op.sp", TT, points, tmp_path / "two", jobs=2)
    assert sorted(path.name for path in (tmp_path / "two").glob("worker*")) == ["worker1", "worker2"]
    assert [outcome.values for outcome in two] == points
    assert [(o.figures, o.error) for o in one] == [(o.figures, o.error) for o in two]
    assert all(outcome.error is None for outcome in one)


# failed points

@pytest.mark.ngspice
def test_failed_points_are_kept_and_the_walk_goes_on(tmp_path):
    # no finger is no device, and ngspice then drops its circuit
    points = [{"nf_cs": 40}, {"nf_cs": 0}, {"nf_cs": 30}]
    outcomes = spice.sweep(NETLIST, BENCHES / "op.sp", TT, points, tmp_path / "sweep", jobs=1)
    assert [outcome.values for outcome in outcomes] == points
    assert outcomes[1].figures is None and "unknown parameter (-nan)" in outcomes[1].error
    assert str(outcomes[1].log) in outcomes[1].error and outcomes[1].log.is_file()
    for number in (0, 2):
        expected = fresh(NETLIST, BENCHES / "op.sp", TT, points[number], tmp_path / f"fresh{number}")
        assert outcomes[number].error is None
        assert outcomes[number].figures["idd_ma"] == pytest.approx(expected["idd_ma"], rel=1e-6)


@pytest.mark.ngspice
def test_point_that_does_not_converge_fails(tmp_path):
    points = [{"diverge": 0, "ratio": 0.25}, {"diverge": 1, "ratio": 0.5}, {"diverge": 0, "ratio": 0.75}]
    first, failed, last = spice.sweep(NETLIST, CASES / "sweep_trouble.sp", TT, points, tmp_path, jobs=1)
    assert failed.figures is None and "timestep too small" in failed.error and str(failed.log) in failed.error
    assert first.figures == {"divided": pytest.approx(0.25, rel=1e-9)}
    assert last.figures == {"divided": pytest.approx(0.75, rel=1e-9)}


@pytest.mark.ngspice
def test_extractor_failure_is_kept(tmp_path, monkeypatch):
    real = op.figures
    points = [{"nf_cs": 40}, {"nf_cs": 48}]

    # the fake's limit lies halfway between the two points' supply currents, from runs of their own
    probe = spice.sweep(NETLIST, BENCHES / "op.sp", TT, points, tmp_path / "probe", jobs=1)
    low, high = (outcome.figures["idd_ma"] for outcome in probe)
    assert high > low + 0.1
    limit = (low + high) / 2

    def picky(folder, environ=None):
        figures = real(folder, environ)
        if figures["idd_ma"] > limit:
            raise MeasureError("idd past the fake's limit")
        return figures

    monkeypatch.setattr(op, "figures", picky)
    first, second = spice.sweep(NETLIST, BENCHES / "op.sp", TT, points, tmp_path / "sweep", jobs=1)
    assert first.error is None and first.figures["idd_ma"] < limit
    assert second.figures is None
    assert second.error.startswith("op: idd past the fake's limit") and str(second.log) in second.error

    # figures are read again on every call, so a mended extractor needs no new run
    monkeypatch.setattr(op, "figures", real)
    shutil.rmtree(tmp_path / "sweep/worker1")
    outcomes = spice.sweep(NETLIST, BENCHES / "op.sp", TT, points, tmp_path / "sweep", jobs=1)
    assert [outcome.error for outcome in outcomes] == [None, None]
    assert outcomes[1].figures["idd_ma"] > limit
    assert not (tmp_path / "sweep/worker1").exists()


@pytest.mark.ngspice
def test_printed_figures_must_appear_once(tmp_path):
    points = [{"quiet": 0, "twice": 0}, {"quiet": 1, "twice": 0}, {"quiet": 0, "twice": 1}]
    good, quiet, twice = spice.sweep(NETLIST, CASES / "sweep_trouble.sp", TT, points, tmp_path, jobs=1)
    assert good.figures == {"divided": pytest.approx(0.5, rel=1e-9)} and good.error is None
    assert quiet.figures is None and "printed no figure" in quiet.error
    assert twice.figures is None and "divided printed 2 times" in twice.error


@pytest.mark.ngspice
def test_dead_worker_fails_its_remaining_points(tmp_path):
    points = [{"crash": 0, "ratio": 0.25}, {"crash": 1, "ratio": 0.5}, {"crash": 0, "ratio": 0.75}]
    outcomes = spice.sweep(NETLIST, CASES / "sweep_trouble.sp", TT, points, tmp_path, jobs=1)
    assert outcomes[0].figures == {"divided": pytest.approx(0.25, rel=1e-9)}
    assert outcomes[1].figures is None and "killed by signal 9 during this point" in outcomes[1].error
    assert outcomes[2].figures is None and outcomes[2].error.startswith("not run: ngspice was killed by signal 9")
    assert str(outcomes[1].log) in outcomes[2].error

    # a death is not stored, so the next call tries both points again
    shutil.rmtree(tmp_path / "worker1")
    spice.sweep(NETLIST, CASES / "sweep_trouble.sp", TT, points, tmp_path, jobs=1)
    assert begun(tmp_path) == 2


class StallClock:
    """A clock that reads 0 at the walk's start and a slow load's 50 s after it, and stands there
    until a point has left its 'stalled' file. From then on every reading is a day later than the
    last. No point but the stall can run late, however slow the machine."""

    def __init__(self, folder: Path):
        self.folder = folder
        self.readings = 0
        self.stalled = 0

    def __call__(self) -> float:
        self.readings += 1
        if self.readings == 1:
            return 0.0
        if any(self.folder.glob("points/*/stalled")):
            self.stalled += 1
        return 50.0 + 86400.0 * self.stalled


def ended(folder: Path) -> int:
    """How many points the ngspice processes of a sweep folder finished, by their own logs."""
    return sum(log.read_text().count(f"{spice.MARK} end") for log in folder.glob("worker*/ngspice-*.log"))


def running_under(folder: Path) -> list[str]:
    """Ids of the processes whose working folder lies under folder."""
    found = []
    for entry in Path("/proc").iterdir():
        try:
            if entry.name.isdigit() and Path(os.readlink(entry / "cwd")).is_relative_to(folder):
                found.append(entry.name)
        except OSError:
            pass
    return found


@pytest.mark.ngspice
def test_stalled_worker_is_stopped(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "LOAD_TIMEOUT", 100.0)
    monkeypatch.setattr(spice, "POINT_TIMEOUT", 10.0)
    monkeypatch.setattr(spice, "clock", StallClock(tmp_path))
    points = [{"stall": 0, "ratio": 0.25}, {"stall": 1, "ratio": 0.5}, {"stall": 0, "ratio": 0.75}]
    outcomes = spice.sweep(NETLIST, CASES / "sweep_stall.sp", TT, points, tmp_path, jobs=1)

    # the 50 s load is past a point's 10 s, and the first point still counts from its own begin
    assert outcomes[0].error is None and outcomes[0].figures == {"divided": pytest.approx(0.25, rel=1e-9)}
    assert "did not finish the point in 10 s and was stopped during this point" in outcomes[1].error
    assert outcomes[2].error.startswith("not run: ngspice did not finish the point in 10 s")

    # stopped, not waited for
    assert ended(tmp_path) == 1
    assert running_under(tmp_path) == []


@pytest.mark.ngspice
def test_stalled_worker_is_stopped_on_the_real_clock(tmp_path, monkeypatch):
    # the stall is the first point and never ends, so only it can reach the second
    monkeypatch.setattr(spice, "POINT_TIMEOUT", 1.0)
    points = [{"stall": 1, "ratio": 0.5}, {"stall": 0, "ratio": 0.75}]
    stalled, after = spice.sweep(NETLIST, CASES / "sweep_stall.sp", TT, points, tmp_path, jobs=1)
    assert "did not finish the point in 1 s and was stopped during this point" in stalled.error
    assert str(stalled.log) in stalled.error and stalled.log.is_file()
    assert after.error.startswith("not run")
    assert ended(tmp_path) == 0
    assert running_under(tmp_path) == []


@pytest.mark.ngspice
def test_deck_that_does_not_load_in_time_is_stopped(tmp_path, monkeypatch):
    # every reading after the first is a day later than the last, and the stall keeps ngspice from ending first
    monkeypatch.setattr(spice, "LOAD_TIMEOUT", 100.0)
    readings = itertools.count()
    monkeypatch.setattr(spice, "clock", lambda: 86400.0 * next(readings))
    (outcome,) = spice.sweep(NETLIST, CASES / "sweep_stall.sp", TT, [{"stall": 1}], tmp_path, jobs=1)
    assert outcome.figures is None
    assert outcome.error.startswith("ngspice did not load the deck in 100 s and was stopped")
    assert running_under(tmp_path) == []


# resume

@pytest.mark.ngspice
def test_interrupted_sweep_runs_only_what_is_missing(tmp_path):
    points = [{"nf_cs": nf_cs} for nf_cs in (36, 44, 52)]
    bench = BENCHES / "op.sp"

    class Interrupt(Exception):
        pass

    def interrupt(done, total):
        raise Interrupt

    with pytest.raises(Interrupt):
        spice.sweep(NETLIST, bench, TT, points, tmp_path / "sweep", jobs=1, progress=interrupt)
    assert begun(tmp_path / "sweep") == 3

    shutil.rmtree(tmp_path / "sweep/worker1")
    progress = []
    resumed = spice.sweep(NETLIST, bench, TT, points, tmp_path / "sweep", jobs=1,
                          progress=lambda done, total: progress.append((done, total)))
    assert begun(tmp_path / "sweep") == 2
    assert progress == [(1, 3), (2, 3), (3, 3)]
    clean = spice.sweep(NETLIST, bench, TT, points, tmp_path / "clean", jobs=1)
    assert [o.figures for o in resumed] == [o.figures for o in clean]

    # a garbled record counts as missing
    record = next((tmp_path / "sweep/points").glob("*/done.json"))
    record.write_text('{"values": ')
    shutil.rmtree(tmp_path / "sweep/worker1")
    assert [o.figures for o in spice.sweep(NETLIST, bench, TT, points, tmp_path / "sweep", jobs=1)] == \
        [o.figures for o in clean]
    assert begun(tmp_path / "sweep") == 1
    assert json.loads(record.read_text())["failure"] is None


@pytest.mark.ngspice
def test_changed_inputs_run_everything_again(tmp_path):
    points = [{"nf_cs": 36}, {"nf_cs": 44}]
    folder = tmp_path / "sweep"
    spice.sweep(NETLIST, BENCHES / "op.sp", TT, points, folder, jobs=1)

    def again(netlist, bench, seed=1) -> int:
        shutil.rmtree(folder / "worker1", ignore_errors=True)
        spice.sweep(netlist, bench, TT, points, folder, jobs=1, seed=seed)
        return begun(folder)

    assert again(NETLIST, BENCHES / "op.sp") == 0

    netlist = tmp_path / "lna.spice"
    netlist.write_text(NETLIST.read_text() + "* changed\n")
    assert again(netlist, BENCHES / "op.sp") == 2

    # a copy of the bench with its parameter file where its include looks
    (tmp_path / "benches").mkdir()
    bench = tmp_path / "benches/op.sp"
    bench.write_text((BENCHES / "op.sp").read_text().replace(".end\n", "* changed\n.end\n"))
    shutil.copy(ROOT / "designs/lna/lna.param", tmp_path / "lna.param")
    assert again(NETLIST, bench) == 2
    assert again(NETLIST, bench) == 0

    (tmp_path / "lna.param").write_text((ROOT / "designs/lna/lna.param").read_text() + "* changed\n")
    assert again(NETLIST, bench) == 2
    assert again(NETLIST, bench, seed=2) == 2


# inputs

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no such netlist"):
        spice.sweep(tmp_path / "none.spice", BENCHES / "op.sp", TT, [{"nf_cs": 40}], tmp_path)


def test_missing_bench_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no such bench"):
        spice.sweep(NETLIST, tmp_path / "none.sp", TT, [{"nf_cs": 40}], tmp_path)


def test_unknown_parameter_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="unknown parameter nf_zz"):
        spice.sweep(NETLIST, BENCHES / "op.sp", TT, [{"nf_cs": 40}, {"nf_cs": 44, "nf_zz": 3}], tmp_path)
    # vdd comes from the corner header, not from the bench
    with pytest.raises(spice.SpiceError, match="unknown parameter vdd"):
        spice.sweep(NETLIST, BENCHES / "op.sp", TT, [{"vdd": 1.7}], tmp_path)


def test_points_setting_different_parameters_fail(tmp_path):
    with pytest.raises(spice.SpiceError, match="every point must set the same parameters"):
        spice.sweep(NETLIST, BENCHES / "op.sp", TT, [{"nf_cs": 40, "nf_cg": 16}, {"nf_cs": 44}], tmp_path)


@pytest.mark.parametrize("value", [math.nan, math.inf, "40", True])
def test_value_that_is_not_a_number_fails(tmp_path, value):
    with pytest.raises(spice.SpiceError, match="is not a number"):
        spice.sweep(NETLIST, BENCHES / "op.sp", TT, [{"i_cs_bias": value}], tmp_path)


def test_no_workers_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="needs at least one worker"):
        spice.sweep(NETLIST, BENCHES / "op.sp", TT, [{"nf_cs": 40}], tmp_path, jobs=0)


def test_bench_without_control_block_fails(tmp_path):
    bench = tmp_path / "plain.sp"
    bench.write_text("Plain\nR1 a 0 1k\n.op\n.end\n")
    with pytest.raises(spice.SpiceError, match="exactly one .control block"):
        spice.sweep(NETLIST, bench, TT, [{"nf_cs": 40}], tmp_path)


def test_no_points_runs_nothing(tmp_path):
    assert spice.sweep(NETLIST, BENCHES / "op.sp", TT, [], tmp_path) == []
    assert not list(tmp_path.glob("worker*"))


def test_parameters_are_found_in_their_subcircuits():
    text = (".param top = 1\n.subckt amp a b\n.param w = 2 l = 3\n+ nf = 4\nM1 a b 0 0 nch m=nf\n.ends\n"
            "* .param hidden = 5\n")
    assert spice.parameters(text) == {"top": {None}, "w": {"amp"}, "l": {"amp"}, "nf": {"amp"}}
    assert spice.multipliers(text) == {"nf"}
    assert re.fullmatch(r"alterparam amp nf = 4", spice.walk_script(
        [spice.Task("k", {"nf": 4}, Path("/w/points/k"))], {"nf": {"amp"}}, [], Path("/w/worker1"))[2])
