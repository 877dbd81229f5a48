import io
import math
import os
import re
import signal
import sys
import threading
import time
from pathlib import Path

import pytest

from lauwin import cli, spice, study
from lauwin.progress import Progress, Relay, duration
from lauwin.resistor import GRID, res_high_po_ohms
from lauwin.spice import Outcome

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
INTERRUPTED = "lauwin: interrupted; a rerun with the same --out resumes from the {} already run"


def field(bench, point, corner, seed):
    """The field study's analytic figures (u = nf_cs, v = nf_cg), which the Monte Carlo study reads too,
    moved a little by each Monte Carlo seed (seed 0 outside the Monte Carlo)."""
    u, v = point["nf_cs"], point["nf_cg"]
    wobble = 0.01 * ((7 * seed) % 11 - 5) if seed else 0.0
    return {"ac": {"a": u - 12.0 - 2 * point.get("cc_n", 4) + wobble, "b": u + v - wobble, "c": 1.0 + wobble},
            "noise": {"r": math.hypot(u - 30, v - 14) + wobble}}[bench]


class Fake:
    """Stands in for spice.sweep, with the first `stored` points of each call taken as stored results
    and a Ctrl-C at call number `interrupt`."""

    def __init__(self, figures=field, stored=0, interrupt=None, signal=False, delay=0.0):
        self.figures = figures
        self.stored = stored
        self.interrupt = interrupt
        self.signal = signal
        self.delay = delay
        self.calls = []
        self.lock = threading.Lock()

    def __call__(self, netlist, bench, corner, points, folder, jobs=None, seed=1, progress=None, mismatch=False,
                 process=False):
        bench = Path(bench).stem
        with self.lock:
            self.calls.append((bench, corner.name, seed, [dict(point) for point in points]))
            number = len(self.calls)
        time.sleep(self.delay)
        if number == self.interrupt:
            if not self.signal:
                raise KeyboardInterrupt
            # as a Ctrl-C at a terminal, which reaches the main thread
            os.kill(os.getpid(), signal.SIGINT)
        stored = min(self.stored, len(points))
        if stored and hasattr(progress, "resume"):
            progress.resume(stored)
        outcomes = []
        for done, point in enumerate(points, 1):
            figures = self.figures(bench, point, corner.name, seed if mismatch else 0)
            outcomes.append(Outcome(dict(point), corner.name, bench, figures, None, Path(folder) / "point.log"))
            if progress:
                progress(done, len(points))
        return outcomes


@pytest.fixture
def lauwin(tmp_path, monkeypatch, capsys):
    """Runs the command with a fake sweep; returns the exit code, stdout and stderr."""
    fake = Fake()
    monkeypatch.setattr(spice, "sweep", fake)

    def run(*args):
        code = cli.main([str(arg) for arg in args])
        captured = capsys.readouterr()
        return code, captured.out, captured.err

    run.fake = fake
    return run


def edited(tmp_path, old="", new="", case="study_field.toml", name="study.toml"):
    """A copy of a case study with one edit, its relative paths made absolute."""
    text = (CASES / case).read_text()
    if old:
        assert re.search(old, text, re.M), f"{case} has no {old!r}"
        text = re.sub(old, new, text, count=1, flags=re.M)
    text = re.sub(r'^(limits|schematic|netlist) = "(?!/)', rf'\1 = "{CASES}/', text, flags=re.M)
    path = tmp_path / name
    path.write_text(text)
    return path


FIELD = CASES / "study_field.toml"


# output folders

def test_another_study_in_the_folder_is_refused(tmp_path, lauwin):
    out = tmp_path / "out"
    assert lauwin("window", FIELD, "--out", out)[0] == 0
    report = (out / "report.txt").read_text()
    calls = len(lauwin.fake.calls)
    other = edited(tmp_path, r"^steps = 41", "steps = 21")
    code, text, error = lauwin("window", other, "--out", out)
    assert code == 1
    assert error == (f"lauwin: {out} holds the results of another study, {FIELD} ({out}/lauwin.stamp); "
                     f"give another --out, or remove {out} to start afresh\n")
    assert (out / "report.txt").read_text() == report and len(lauwin.fake.calls) == calls


def test_the_same_study_runs_again_into_its_folder(tmp_path, lauwin):
    out = tmp_path / "out"
    assert lauwin("window", FIELD, "--out", out)[0] == 0
    assert lauwin("window", FIELD, "--out", out, "--vary", "cc_n=2,4")[0] == 0
    assert lauwin("window", FIELD, "--out", out)[0] == 0
    stamp = (out / "lauwin.stamp").read_text()
    assert f'study = "{FIELD}"' in stamp and re.search(r'^sha256 = "[0-9a-f]{64}"$', stamp, re.M)


def test_an_edited_study_is_an_earlier_version(tmp_path, lauwin):
    out, path = tmp_path / "out", edited(tmp_path)
    assert lauwin("window", path, "--out", out)[0] == 0
    path.write_text(path.read_text().replace("steps = 41", "steps = 21"))
    code, text, error = lauwin("window", path, "--out", out)
    assert code == 1 and f"{out} holds the results of an earlier version of {path}" in error


@pytest.mark.parametrize("command", [["pick", CASES / "margin_study.toml"], ["mc", CASES / "mc_study.toml"],
                                     ["window", CASES / "margin_study.toml"]])
def test_every_command_refuses_another_studys_folder(tmp_path, lauwin, command):
    out = tmp_path / "out"
    assert lauwin("window", FIELD, "--out", out)[0] == 0
    calls = len(lauwin.fake.calls)
    code, text, error = lauwin(*command, "--out", out)
    assert code == 1 and f"holds the results of another study, {FIELD}" in error
    assert len(lauwin.fake.calls) == calls


@pytest.mark.parametrize("stamp, words", [
    (None, "holds files but no lauwin.stamp, so they may be another study's results"),
    ("study = ", "lauwin.stamp is garbled"),
    ('study = "/somewhere/else.toml"\nsha256 = "00"\n', "holds the results of another study, /somewhere/else.toml"),
])
def test_a_folder_of_unknown_results_is_refused(tmp_path, lauwin, stamp, words):
    out = tmp_path / "out"
    out.mkdir()
    (out / "pick.txt").write_text("an old pick\n")
    if stamp is not None:
        (out / "lauwin.stamp").write_text(stamp)
    code, text, error = lauwin("window", FIELD, "--out", out)
    assert code == 1 and words in error and "give another --out" in error
    assert not lauwin.fake.calls and (out / "pick.txt").read_text() == "an old pick\n"


def test_an_empty_folder_is_taken(tmp_path, lauwin):
    (tmp_path / "out").mkdir()
    assert lauwin("window", FIELD, "--out", tmp_path / "out")[0] == 0


# --vary

def test_vary_given_twice_is_refused(tmp_path, lauwin):
    out = tmp_path / "out"
    code, text, error = lauwin("window", FIELD, "--out", out, "--vary", "cc_n=2", "--vary", "R_CG=400")
    assert code == 1
    assert "--vary is given 2 times (cc_n=2, R_CG=400), and a run moves one scenario variable" in error
    assert not out.exists() and not lauwin.fake.calls


@pytest.mark.parametrize("vary, words", [
    ("cc_n=4k", "'4k' has a scale suffix"),
    ("rcg_l=5u", "'5u' has a scale suffix"),
    ("R_B=100", "R_B = 100 ohm: "),
    ("rb_l=3,4", None),
])
def test_bad_vary_writes_nothing(tmp_path, lauwin, vary, words):
    out = tmp_path / "out"
    study_path = edited(tmp_path, r"^cc_n = 4", "cc_n = 4\nR_B = 400")
    code, text, error = lauwin("window", study_path, "--out", out, "--vary", vary)
    assert code == 1 and (words or "R_B in ohms sets rb_l and rbr_l, so give R_B or rb_l, not both") in error
    assert not out.exists() and not lauwin.fake.calls


def test_vary_r_b_moves_rbr_at_the_replica_ratio(tmp_path, lauwin):
    code, text, error = lauwin("window", FIELD, "--out", tmp_path / "out", "--vary", "R_B=0.5k,800")
    assert code == 0, error
    plan = study.read(FIELD)
    ratio = plan.nominal["nf_cg"] / plan.nominal["nf_bg"]
    pairs = sorted({(point["rb_l"], point["rbr_l"]) for _, _, _, points in lauwin.fake.calls for point in points})
    assert len(pairs) == 2
    half = GRID / 2000
    for rb_l, rbr_l in pairs:
        rb, rbr = res_high_po_ohms(plan.nominal["rb_w"], rb_l), res_high_po_ohms(plan.nominal["rbr_w"], rbr_l)
        rounding = (res_high_po_ohms(plan.nominal["rb_w"], rb_l + half) - rb) / rb \
            + (res_high_po_ohms(plan.nominal["rbr_w"], rbr_l + half) - rbr) / rbr
        assert abs(rbr / rb - ratio) <= ratio * rounding
    assert re.search(r"^R_B \(ohm\)\s+rb_l\s+rbr_l\s+points", text, re.M)


# progress

class Clock:
    def __init__(self):
        self.now = 0.0

    def __call__(self):
        return self.now


class Terminal(io.StringIO):
    def isatty(self):
        return True


def test_progress_gives_time_taken_time_left_and_runs_resumed():
    stream, clock = io.StringIO(), Clock()
    progress = Progress(stream=stream, clock=clock)
    progress.resume(40)
    progress(40, 100)
    clock.now = 30
    progress(70, 100)
    progress(70, 100)
    clock.now = 60
    progress(100, 100)
    assert stream.getvalue().splitlines() == [
        "window: 40/100 points, 40 resumed, 0 s elapsed, time left unknown",
        # 30 points run in 30 s, so 30 more take about 30 s; the resumed ones don't count
        "window: 70/100 points, 40 resumed, 30 s elapsed, about 30 s left",
        "window: 100/100 points, 40 resumed, 1 min 0 s elapsed",
    ]


def test_progress_counts_resumed_points_as_they_come():
    stream, clock = io.StringIO(), Clock()
    progress = Progress(stream=stream, clock=clock)
    progress.resume(40)
    progress(10, 100)
    clock.now = 0.2
    progress(41, 100)
    assert stream.getvalue().splitlines() == [
        "window: 10/100 points, 10 resumed, 0 s elapsed, time left unknown",
        # one point in 0.2 s leaves about 11.8 s, which is rounded up
        "window: 41/100 points, 40 resumed, 0 s elapsed, about 12 s left",
    ]


def test_progress_on_a_terminal_rewrites_one_line():
    stream, clock = Terminal(), Clock()
    progress = Progress("monte carlo", stream=stream, noun="samples", clock=clock)
    progress(1, 4)
    clock.now = 3725
    progress(3, 4)
    progress(4, 4)
    assert stream.getvalue() == ("\rmonte carlo: 1/4 samples, 0 s elapsed, time left unknown\x1b[K"
                                 "\rmonte carlo: 3/4 samples, 1 h 2 min 5 s elapsed, about 20 min 42 s left\x1b[K"
                                 "\rmonte carlo: 4/4 samples, 1 h 2 min 5 s elapsed\x1b[K\n")


def test_progress_off_a_terminal_gives_every_tenth():
    stream = io.StringIO()
    progress = Progress(stream=stream, clock=Clock())
    for done in range(1, 1001):
        progress(done, 1000)
    lines = stream.getvalue().splitlines()
    assert len(lines) == 11 and lines[0].startswith("window: 1/1000 points, ")
    assert lines[1].startswith("window: 100/1000 points, ")
    assert lines[-1] == "window: 1000/1000 points, 0 s elapsed"


def test_progress_starts_again_after_a_finished_run():
    stream, clock = io.StringIO(), Clock()
    progress = Progress(stream=stream, clock=clock)
    progress.resume(2)
    progress(2, 2)
    clock.now = 100
    progress.label = "again"
    progress(1, 2)
    clock.now = 110
    progress(2, 2)
    assert stream.getvalue().splitlines()[-2:] == ["again: 1/2 points, 0 s elapsed, time left unknown",
                                                   "again: 2/2 points, 10 s elapsed"]


def test_relay_passes_resumed_runs_on():
    seen, progress = [], Progress(stream=io.StringIO(), clock=Clock())
    relay = Relay(lambda done, total: seen.append((done, total)), progress)
    relay.resume(3)
    relay(3, 5)
    assert seen == [(3, 5)] and progress.resumed == 3


@pytest.mark.parametrize("seconds, text", [(0, "0 s"), (59.6, "1 min 0 s"), (3599, "59 min 59 s"),
                                           (3600, "1 h 0 min 0 s"), (90061, "25 h 1 min 1 s")])
def test_durations(seconds, text):
    assert duration(seconds) == text


def test_window_says_how_many_points_were_resumed(tmp_path, lauwin):
    lauwin.fake.stored = 861
    code, text, error = lauwin("window", FIELD, "--out", tmp_path / "out")
    assert code == 0
    assert re.search(r"^window: 3444/3444 points, 3444 resumed, (?:\d+ h )?(?:\d+ min )?\d+ s elapsed$", error, re.M)


def test_monte_carlo_counts_samples(tmp_path, lauwin):
    lauwin.fake.stored = 1
    code, text, error = lauwin("mc", CASES / "mc_study.toml", "--samples", "4", "-j", "2", "--out", tmp_path / "out")
    assert code == 0, error
    assert re.search(r"^monte carlo: 4/4 samples, 4 resumed, (?:\d+ h )?(?:\d+ min )?\d+ s elapsed$", error, re.M)
    assert "points" not in error


def test_pick_shows_progress_of_every_monte_carlo_run(tmp_path, lauwin):
    code, text, error = lauwin("pick", CASES / "mc_study.toml", "-j", "2", "--out", tmp_path / "out")
    assert code == 0, error
    runs = int(re.search(r"after (\d) Monte Carlo runs?", text)[1])
    finals = re.findall(r"^monte carlo run (\d): 40/40 samples, (?:\d+ h )?(?:\d+ min )?\d+ s elapsed$", error, re.M)
    assert finals == [str(number) for number in range(1, runs + 1)]
    assert re.search(r"^window: 3844/3844 points", error, re.M)


# Ctrl-C

@pytest.mark.parametrize("command, what", [
    (["window", FIELD], "points"),
    (["window", FIELD, "--vary", "cc_n=2,4"], "points"),
    (["pick", CASES / "mc_study.toml"], "points and samples"),
    (["mc", CASES / "mc_study.toml", "--samples", "4", "-j", "1"], "samples"),
])
def test_ctrl_c_gives_one_line_and_130(tmp_path, lauwin, command, what):
    lauwin.fake.interrupt = 1
    code, text, error = lauwin(*command, "--out", tmp_path / "out")
    assert code == 130
    assert error == INTERRUPTED.format(what) + "\n"


def test_ctrl_c_in_the_monte_carlo_of_a_pick(tmp_path, lauwin):
    lauwin.fake.interrupt = 20
    code, text, error = lauwin("pick", CASES / "mc_study.toml", "--out", tmp_path / "out")
    assert code == 130 and error.endswith("\n" + INTERRUPTED.format("points and samples") + "\n")
    assert "Traceback" not in error


def test_ctrl_c_on_a_terminal_ends_the_progress_line(tmp_path, lauwin, monkeypatch):
    terminal = Terminal()
    monkeypatch.setattr(sys, "stderr", terminal)
    lauwin.fake.interrupt = 2
    code = cli.main(["window", str(FIELD), "--out", str(tmp_path / "out")])
    assert code == 130
    assert terminal.getvalue().endswith("\x1b[K\n" + INTERRUPTED.format("points") + "\n")
    assert "window: 861/3444 points" in terminal.getvalue()


def test_ctrl_c_stops_the_monte_carlo_without_running_the_rest(tmp_path, lauwin):
    # Python keeps SIGINT ignored when it starts with it ignored, as under a background job of a shell
    # without job control, so the test puts back the handler that an interactive start would have
    previous = signal.signal(signal.SIGINT, signal.default_int_handler)
    try:
        check_ctrl_c_stops_the_monte_carlo(tmp_path, lauwin)
    finally:
        signal.signal(signal.SIGINT, previous)


def check_ctrl_c_stops_the_monte_carlo(tmp_path, lauwin):
    lauwin.fake.interrupt, lauwin.fake.signal, lauwin.fake.delay = 3, True, 0.02
    code, text, error = lauwin("mc", CASES / "mc_study.toml", "--samples", "40", "-j", "1",
                               "--out", tmp_path / "out")
    assert code == 130 and error.endswith(INTERRUPTED.format("samples") + "\n")
    assert len(lauwin.fake.calls) < 10


# the real runner

@pytest.mark.ngspice
def test_a_rerun_resumes_every_point(tmp_path, capsys):
    netlist = ROOT / "build/netlist/lna.spice"
    assert netlist.is_file(), "run make netlist"
    path = edited(tmp_path, case="study_lna.toml")
    text = path.read_text()
    text = re.sub(r"^benches = .*$", 'benches = ["op"]\ncorners = ["tt"]\nrows = ["idd"]', text, flags=re.M)
    text = text.replace("to = 72\nsteps = 13", "to = 28\nsteps = 2").replace('to = "150u"\nsteps = 6',
                                                                             'to = "110u"\nsteps = 2')
    path.write_text(text)
    out = tmp_path / "out"
    for resumed in ("", ", 4 resumed"):
        assert cli.main(["window", str(path), "-j", "2", "--out", str(out)]) == 0
        error = capsys.readouterr().err
        assert re.search(rf"^window: 4/4 points{resumed}, (?:\d+ h )?(?:\d+ min )?\d+ s elapsed$", error, re.M), error


@pytest.mark.ngspice
def test_a_monte_carlo_rerun_resumes_every_sample(tmp_path, capsys):
    assert (ROOT / "build/netlist/lna.spice").is_file(), "run make netlist"
    out = tmp_path / "out"
    for resumed in ("", ", 3 resumed"):
        assert cli.main(["mc", str(CASES / "mc_lna.toml"), "--samples", "3", "-j", "2", "--out", str(out)]) == 0
        error = capsys.readouterr().err
        assert re.search(rf"^monte carlo: 3/3 samples{resumed}, (?:\d+ h )?(?:\d+ min )?\d+ s elapsed$", error, re.M), error


# logs of failed runs

def failing(fake):
    """The fake sweep with one point failed at the near corner, its log absolute as spice.sweep gives it."""
    def sweep(netlist, bench, corner, points, folder, **options):
        outcomes = fake(netlist, bench, corner, points, folder, **options)
        if (Path(bench).stem, corner.name) == ("ac", "near"):
            log = Path(folder).resolve() / "points/0123/point.log"
            outcomes[0] = Outcome(outcomes[0].values, corner.name, "ac", None, f"no convergence (see {log})", log)
        return outcomes
    return sweep


@pytest.mark.parametrize("given", ["relative", "absolute"])
def test_window_names_failed_logs_relative_to_out(tmp_path, monkeypatch, lauwin, given):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(spice, "sweep", failing(lauwin.fake))
    out = Path("out") if given == "relative" else tmp_path / "out"
    code, text, error = lauwin("window", FIELD, "--out", out)
    assert code == 1 and "1 run failed; the report lists them with their logs" in error
    line = "ac at near, nf_cs 10, nf_cg 4: no convergence (see runs/ac-near/points/0123/point.log)\n"
    assert f"  {line}" in text and f"  {line}" in (tmp_path / "out/report.txt").read_text()
    assert (tmp_path / "out/failures.txt").read_text() == line
    assert str(tmp_path) not in (tmp_path / "out/report.txt").read_text()


def test_vary_names_failed_logs_relative_to_each_windows_folder(tmp_path, monkeypatch, lauwin):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(spice, "sweep", failing(lauwin.fake))
    code, text, error = lauwin("window", FIELD, "--out", "out", "--vary", "cc_n=2,4")
    assert code == 1
    for value in (2, 4):
        report = (tmp_path / f"out/cc_n={value}/report.txt").read_text()
        assert "no convergence (see ../runs/ac-near/points/0123/point.log)\n" in report
