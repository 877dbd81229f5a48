"""Batch ngspice runs in their own folders, read back as named figures."""

import fcntl
import hashlib
import importlib
import json
import math
import os
import re
import shutil
import subprocess
import threading
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

# the start-up settings of signoff's own runs
SPICEINIT = (
    "set ngbehavior=hsa",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set num_threads=1",
)

FIGURE = re.compile(r"^\s*([A-Za-z]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|\bmeas\w*\b.*\bfailed\b|could not find a valid modelname|is not available", re.I)
FAILED_RUN = re.compile(r"simulation\(s\) aborted|timestep too small", re.I)
INCLUDE = re.compile(r"\s*\.include\s+['\"]?([^'\"\s]+)['\"]?\s*$", re.I)
MARK = "@@lauwin"


class SpiceError(RuntimeError):
    pass


def prepare(folder: str | Path) -> Path:
    """A run folder with its own .spiceinit, which ngspice reads through SPICE_USERINIT_DIR."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    return folder


def environment(folder: Path) -> dict[str, str]:
    return os.environ | {"SPICE_USERINIT_DIR": str(folder.resolve()), "OMP_NUM_THREADS": "1"}


def run(deck: str | Path, folder: str | Path, figures=(), timeout: float = 300) -> dict[str, float]:
    """Run one deck in batch mode and return every 'name = number' line it printed.

    Each name in figures must be printed exactly once. A missing tool, an ngspice error,
    a failed measure, a NaN or an unparsed value raises SpiceError with the log's path.
    """
    if not shutil.which("ngspice"):
        raise SpiceError("ngspice is not on the path")
    deck = Path(deck).resolve()
    if not deck.is_file():
        raise SpiceError(f"{deck}: no such deck")
    folder = prepare(folder)
    log = folder / (deck.stem + ".log")
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                              timeout=timeout, env=environment(folder))
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{deck}: ngspice did not finish in {timeout} s") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise SpiceError(f"{deck}: ngspice exited {done.returncode}, see {log}")
    if errors := [line.strip() for line in text.splitlines() if ERROR.search(line)]:
        raise SpiceError(f"{deck}: {errors[0]} (see {log})")
    return parse(text, figures, where=str(log))


def parse(text: str, figures=(), where: str = "output") -> dict[str, float]:
    values, counts = {}, {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, word = match[1], match[2]
        try:
            value = float(word)
        except ValueError:
            if name in figures:
                raise SpiceError(f"{where}: {name} = {word!r} is not a number") from None
            continue
        if not math.isfinite(value):
            raise SpiceError(f"{where}: {name} = {word}")
        values[name] = value
        counts[name] = counts.get(name, 0) + 1
    for name in figures:
        if name not in values:
            raise SpiceError(f"{where}: no {name} printed")
        if counts[name] > 1:
            raise SpiceError(f"{where}: {name} printed {counts[name]} times")
    return values


def corner_header(corner, seed: int = 1, mismatch: bool = False, pdk_root: str | None = None,
                  process: bool = False) -> str:
    """Model header of one corner, built as signoff builds it.

    The kit has no library section for a process corner with high or low passives, so the
    fet parameters come from the process corner and the resistor and capacitor parameters
    from the passive corner. A mismatch sample turns MC_MM_SWITCH on and takes its seed.
    """
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    if not root.is_dir():
        raise SpiceError(f"{root}: no sky130A model library")
    res = {"low": "low", "high": "high", None: "nom"}[corner.res]
    cap = {"low": "low", "high": "high", None: "nom"}[corner.cap]
    rescap = f"res_{corner.res}__cap_{corner.cap}" if corner.res else "res_typical__cap_typical"
    passives = f", res {corner.res}, cap {corner.cap}" if corner.res else ""
    files = [
        f"continuous/parameters_fet_{corner.process}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{cap}.spice",
        *(f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
        f"corners/{corner.process}.spice",
        f"corners/{corner.process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    lines = [
        f"* run at {corner.process}, {corner.vdd:g} V, {corner.temp:g} C{passives}",
        f".param MC_MM_SWITCH={int(mismatch)}",
        f".param MC_PR_SWITCH={int(process)}",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    for name in files:
        if not (root / name).is_file():
            raise SpiceError(f"{root / name}: no such model file")
        lines.append(f".include {root / name}")
    lines += [f".option seed={seed}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


def bench_deck(bench: str | Path, header: str, netlist: str | Path) -> str:
    """A bench deck under a corner header, with its .include lines made absolute."""
    bench = Path(bench).resolve()
    lines = bench.read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            target = (bench.parent / match[1]).resolve()
            if not target.is_file():
                raise SpiceError(f"{bench}: includes {target}, which does not exist")
            line = f".include {target}"
        body.append(line)
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise SpiceError(f"{netlist}: no such netlist")
    return "\n".join([lines[0], header.rstrip(), f".include {netlist}", *body]) + "\n"


# sweeps

# A walk is stopped when it takes longer than LOAD_TIMEOUT seconds from its start to its
# first begin mark, or longer than POINT_TIMEOUT seconds from a begin mark to the point's end
# mark or from an end mark to the next begin. Each point gets its own allowance, so a slow
# model load never counts against the first point. Tests replace the clock.
LOAD_TIMEOUT = 300.0
POINT_TIMEOUT = 300.0
POLL = 0.05
clock = time.monotonic


@dataclass
class Outcome:
    values: dict[str, float]
    corner: str
    bench: str
    figures: dict[str, float] | None
    error: str | None
    log: Path


@dataclass
class Task:
    key: str
    values: dict[str, float]
    folder: Path

    @property
    def log(self) -> Path:
        return self.folder / "point.log"

    @property
    def record(self) -> Path:
        return self.folder / "done.json"


def logical_lines(text: str) -> list[str]:
    """Deck lines with '+' continuations joined and comment lines dropped."""
    lines: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def parameters(text: str) -> dict[str, set]:
    """Each .param name of a deck, in lower case, with the subcircuits that define it (None for the top level)."""
    places: dict[str, set] = {}
    subckt = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            subckt = words[1].lower()
        elif keyword == ".ends":
            subckt = None
        elif keyword == ".param" and len(words) > 1:
            for name in re.findall(r"([A-Za-z_]\w*)\s*=(?!=)", line.split(None, 1)[1]):
                places.setdefault(name.lower(), set()).add(subckt)
    return places


def multipliers(text: str) -> set[str]:
    """Parameters that a netlist uses as an instance multiplier (m= or mult=)."""
    return {name.lower() for name in re.findall(r"\b(?:m|mult)\s*=\s*\{?([A-Za-z_]\w*)\}?", text, re.I)}


def bench_includes(bench: Path) -> list[Path]:
    return [(bench.parent / match[1]).resolve()
            for line in bench.read_text().splitlines()[1:] if (match := INCLUDE.match(line))]


def word(value: float) -> str:
    """A value as alterparam and a .param line get it, whole numbers without a point."""
    value = float(value)
    return str(int(value)) if value.is_integer() and abs(value) < 1e15 else repr(value)


def split_control(deck: str, where) -> tuple[str, list[str], str]:
    """The deck ahead of its .control block, the block's own lines, and what follows .endc."""
    starts = list(re.finditer(r"^[ \t]*\.control\b.*$", deck, re.M | re.I))
    ends = list(re.finditer(r"^[ \t]*\.endc\b.*$", deck, re.M | re.I))
    if len(starts) != 1 or len(ends) != 1 or ends[0].start() < starts[0].end():
        raise SpiceError(f"{where}: a bench needs exactly one .control block")
    body = deck[starts[0].end():ends[0].start()].strip("\n").splitlines()
    return deck[:starts[0].start()], body, deck[ends[0].end():]


def check_points(points, places, whole, netlist, bench):
    names = sorted(points[0]) if points else []
    for number, point in enumerate(points):
        for name, value in point.items():
            if name.lower() not in places:
                raise SpiceError(f"unknown parameter {name}: no .param of that name in {netlist} "
                                 f"or at the top level of {bench}")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SpiceError(f"point {number}: {name} = {value!r} is not a number")
            if name.lower() in whole and not float(value).is_integer():
                raise SpiceError(f"point {number}: {name} = {value!r} is not a whole number, "
                                 f"and the netlist uses it as a device multiplier")
        if sorted(point) != names:
            raise SpiceError(f"point {number} sets {', '.join(sorted(point)) or 'nothing'} where point 0 sets "
                             f"{', '.join(names) or 'nothing'}, and every point must set the same parameters")


def walk_script(tasks: list[Task], places, control: list[str], worker: Path) -> list[str]:
    """The control block that runs each task's point in turn between begin and end marks."""
    lines = [".control"]
    for task in tasks:
        lines.append(f"echo {MARK} begin {task.key}")
        for name, value in sorted(task.values.items()):
            for subckt in sorted(places[name.lower()], key=lambda place: place or ""):
                lines.append(f"alterparam {subckt + ' ' if subckt else ''}{name.lower()} = {word(value)}")
        lines += ["reset", f"cd {os.path.relpath(task.folder, worker)}", *control,
                  f"cd {os.path.relpath(worker, task.folder)}"]

        # A bench may name its plots (setplot noise1, op1.sim_temp), and ngspice numbers new
        # plots on from those left, so every point starts with none.
        lines += ["destroy all", f"echo {MARK} end {task.key}"]
    lines += [f"echo {MARK} done", "quit", ".endc"]
    return lines


def point_errors(lines: list[str]) -> list[str]:
    """The error lines of a stretch of log, each with the detail lines that ngspice puts under it."""
    errors = []
    for number, line in enumerate(lines):
        if ERROR.search(line) or FAILED_RUN.search(line):
            text = line.strip()
            if text.endswith(":"):
                # "Error on line N or its substitute:" is followed by the line and then the reason
                detail = [below.strip() for below in lines[number + 1:number + 3] if below.strip()]
                text = " ".join([text, *(part if len(part) <= 60 else part[:57] + "..." for part in detail)])
            errors.append(text)
    return errors


def printed(text: str, where: str) -> dict[str, float]:
    """The 'name = value' lines of one point, each name printed once."""
    names = [match[1] for line in text.splitlines() if (match := FIGURE.match(line))]
    if not names:
        raise SpiceError(f"{where}: printed no figure")
    return parse(text, names, where)


def extractor(bench: str):
    """The lauwin.measure module of a bench, or None for a bench that prints its own figures."""
    if not bench.isidentifier():
        return None
    try:
        module = importlib.import_module(f"lauwin.measure.{bench}")
    except ModuleNotFoundError as error:
        if error.name == f"lauwin.measure.{bench}":
            return None
        raise
    return module if callable(getattr(module, "figures", None)) else None


class Walk:
    """One ngspice process walking its tasks, its log read back as it grows."""

    def __init__(self, worker: Path, deck: str, tasks: list[Task], start: int):
        self.tasks = tasks
        self.log = worker / f"ngspice-{start}.log"
        self.log.unlink(missing_ok=True)
        (worker / f"walk-{start}.sp").write_text(deck)
        for task in tasks:
            shutil.rmtree(task.folder, ignore_errors=True)
            task.folder.mkdir(parents=True)
        with open(worker / f"console-{start}.txt", "w") as console:
            self.process = subprocess.Popen(["ngspice", "-b", "-o", self.log.name, f"walk-{start}.sp"], cwd=worker,
                                            stdin=subprocess.DEVNULL, stdout=console, stderr=subprocess.STDOUT,
                                            env=environment(worker))
        self.offset = 0
        self.partial = b""

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
        self.process.wait()

    def lines(self, final: bool = False) -> list[str]:
        """The whole lines written since the last call, and the last partial one when final."""
        if self.log.is_file():
            with open(self.log, "rb") as file:
                file.seek(self.offset)
                data = file.read()
            self.offset += len(data)
            self.partial += data
        *whole, self.partial = self.partial.split(b"\n")
        if final and self.partial:
            whole.append(self.partial)
            self.partial = b""
        return [line.decode(errors="replace").rstrip("\r") for line in whole]


def exit_reason(process) -> str:
    code = process.returncode
    return f"was killed by signal {-code}" if code < 0 else f"exited with code {code}"


def follow(walk: Walk, settle, stop: threading.Event) -> list[Task]:
    """Record each point as the walk finishes it. Returns the tasks to walk again in a new process.

    A point that made ngspice print an error may have left no circuit behind (a netlist that
    no longer parses is dropped, and later alterparam lines are ignored), so the walk is
    stopped there and the rest starts afresh. A process that dies takes its points with it.
    """
    pending = list(walk.tasks)
    preamble: list[str] = []
    segment: list[str] | None = None
    deadline, limit = clock() + LOAD_TIMEOUT, f"did not load the deck in {LOAD_TIMEOUT:g} s"
    while True:
        try:
            walk.process.wait(timeout=POLL)
        except subprocess.TimeoutExpired:
            pass
        exited = walk.process.poll() is not None
        late, overrun = False, limit

        # Lateness is judged after this poll's marks are read, so a point that has just begun
        # has its own allowance. A second reading after a stop takes what ngspice wrote last.
        for reading in ("marks", "last"):
            if reading == "last":
                if not pending:
                    return []
                late, overrun = not exited and clock() > deadline, limit
                if late or stop.is_set():
                    walk.stop()
                elif not exited:
                    break
            for line in walk.lines(final=reading == "last" and (exited or late)):
                words = line.split()
                if words[:1] != [MARK]:
                    (preamble if segment is None else segment).append(line)
                    continue
                if words[1] == "begin":
                    if words[2] != pending[0].key:
                        raise SpiceError(f"{walk.log}: began {words[2]} where {pending[0].key} was next")
                    if errors := point_errors(preamble):
                        walk.stop()
                        for task in pending:
                            settle(task, f"the deck did not load: {errors[0]} (see {walk.log})", walk.log)
                        return []
                    preamble, segment = [], [line]
                    deadline, limit = clock() + POINT_TIMEOUT, f"did not finish the point in {POINT_TIMEOUT:g} s"
                elif words[1] == "end":
                    task = pending.pop(0)
                    segment.append(line)
                    task.log.write_text("\n".join(segment) + "\n")
                    errors = point_errors(segment)
                    failure = f"{errors[0]} (see {task.log})" if errors else None
                    temporary = task.record.with_suffix(".tmp")
                    temporary.write_text(json.dumps({"values": task.values, "failure": failure}))
                    temporary.replace(task.record)
                    settle(task, failure, task.log)
                    segment = None
                    deadline, limit = clock() + POINT_TIMEOUT, f"did not begin the next point in {POINT_TIMEOUT:g} s"
                    if failure and pending:
                        walk.stop()
                        return pending
        if stop.is_set() or not pending:
            return []
        if exited or late:
            how = f"{overrun} and was stopped" if late else exit_reason(walk.process)
            if segment is None:
                log = walk.log
                pending[0].log.write_text("\n".join(preamble) + "\n")
                settle(pending[0], f"ngspice {how} before this point began (see {log})", log)
            else:
                log = pending[0].log
                log.write_text("\n".join(segment) + "\n")
                settle(pending[0], f"ngspice {how} during this point (see {log})", log)
            for task in pending[1:]:
                settle(task, f"not run: ngspice {how} at an earlier point (see {log})", log)
            return []


def walk_worker(worker: Path, head: str, tail: str, control, places, tasks, settle, stop):
    prepare(worker)
    for old in (*worker.glob("walk-*.sp"), *worker.glob("ngspice-*.log"), *worker.glob("console-*.txt")):
        old.unlink()
    start = 0
    while tasks and not stop.is_set():
        start += 1
        deck = head + "\n".join(walk_script(tasks, places, control, worker)) + tail
        walk = Walk(worker, deck, tasks, start)
        try:
            tasks = follow(walk, settle, stop)
        finally:
            walk.stop()


def cached(task: Task):
    """The stored ngspice result of a task: (True, failure) when there is one, else (False, None)."""
    try:
        record = json.loads(task.record.read_text())
        same = {name: word(value) for name, value in record["values"].items()} == \
               {name: word(value) for name, value in task.values.items()}
        if same and (record["failure"] is None or isinstance(record["failure"], str)):
            return True, record["failure"]
    except (OSError, ValueError, KeyError, TypeError, AttributeError):
        pass
    return False, None


def sweep(netlist: Path, bench: Path, corner, points: list[dict[str, float]], folder: Path,
          jobs: int | None = None, seed: int = 1, progress=None, mismatch: bool = False,
          process: bool = False) -> list[Outcome]:
    """Run one bench at one corner over every point, jobs workers at once (default: os.cpu_count()).

    Each worker is an ngspice process in its own run folder under `folder` that loads the
    netlist and models once and walks its share of the points with alterparam and reset.
    Outcomes come back in the order of `points`. A point whose figures can't be read is an
    Outcome with figures None. `progress`, if given, is called with (done, total) as points
    finish, and first, if it has a resume() method, with the number of points that come
    from stored results. Results are kept under `folder` by a hash of everything that went
    into them, so a second call runs only the points that have none. With `mismatch` (and
    `process`) the kit draws one Monte Carlo sample from `seed`, as signoff draws its
    mismatch samples.
    """
    netlist, bench, folder = Path(netlist).resolve(), Path(bench).resolve(), Path(folder).resolve()
    if not netlist.is_file():
        raise SpiceError(f"{netlist}: no such netlist")
    if not bench.is_file():
        raise SpiceError(f"{bench}: no such bench")
    jobs = (os.cpu_count() or 1) if jobs is None else jobs
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise SpiceError(f"jobs = {jobs!r}: needs at least one worker")
    if not shutil.which("ngspice"):
        raise SpiceError("ngspice is not on the path")

    # where each parameter is set
    header = corner_header(corner, seed, mismatch, process=process)
    head, control, tail = split_control(bench_deck(bench, header, netlist), bench)
    netlist_text, bench_text = netlist.read_text(), bench.read_text()
    includes = bench_includes(bench)
    places: dict[str, set] = {}
    for text in (netlist_text, bench_text, *(path.read_text() for path in includes)):
        for name, scopes in parameters(text).items():
            places.setdefault(name, set()).update(scopes)
    check_points(points, places, multipliers(netlist_text), netlist, bench)

    # one task a distinct point, keyed by what went into it
    inputs = "\0".join([netlist_text, bench_text, *(path.read_text() for path in includes),
                        header, str(seed), *SPICEINIT, ""])
    keys, tasks = [], {}
    for point in points:
        values = json.dumps({name.lower(): word(value) for name, value in sorted(point.items())})
        key = hashlib.sha256((inputs + values).encode()).hexdigest()[:24]
        keys.append(key)
        tasks.setdefault(key, Task(key, dict(point), folder / "points" / key))
    shares = {key: keys.count(key) for key in tasks}

    name = bench.stem
    module = extractor(name)
    environ = dict(os.environ, SIGNOFF_TEMP=f"{corner.temp:g}", SIGNOFF_CORNER=corner.name)
    results: dict[str, tuple] = {}
    lock = threading.Lock()
    count = 0

    def settle(task: Task, failure: str | None, log: Path):
        nonlocal count
        figures = None
        if failure is None:
            try:
                if module:
                    figures = {figure: float(value) for figure, value in module.figures(task.folder, environ).items()}
                else:
                    figures = printed(task.log.read_text(), str(task.log))
                if not figures:
                    raise SpiceError("no figures")
                if broken := [figure for figure, value in figures.items() if not math.isfinite(value)]:
                    raise SpiceError(f"{broken[0]} = {figures[broken[0]]}")
            except Exception as error:
                figures, failure = None, f"{name}: {error} (see {log})"
        with lock:
            results[task.key] = (figures, failure, log)
            count += shares[task.key]
            if progress:
                progress(count, len(points))

    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "sweep.lock", "w") as held:
        # two sweeps in one folder would share its worker folders
        fcntl.flock(held, fcntl.LOCK_EX)
        pending, stored = [], []
        for task in tasks.values():
            found, failure = cached(task)
            if found:
                stored.append((task, failure))
            else:
                pending.append(task)
        if stored and hasattr(progress, "resume"):
            progress.resume(sum(shares[task.key] for task, _ in stored))
        for task, failure in stored:
            settle(task, failure, task.log)

        workers = min(jobs, len(pending))
        stop = threading.Event()
        if workers:
            size, extra = divmod(len(pending), workers)
            chunks, begin = [], 0
            for number in range(workers):
                end = begin + size + (number < extra)
                chunks.append(pending[begin:end])
                begin = end
            with ThreadPoolExecutor(workers) as pool:
                futures = [pool.submit(walk_worker, folder / f"worker{number + 1}", head, tail, control, places,
                                       chunk, settle, stop) for number, chunk in enumerate(chunks)]
                try:
                    _, running = wait(futures, return_when=FIRST_EXCEPTION)
                    if running:
                        stop.set()
                    for future in futures:
                        future.result()
                except BaseException:
                    stop.set()
                    raise

    outcomes = []
    for point, key in zip(points, keys):
        figures, failure, log = results[key]
        figures = None if figures is None else dict(figures)
        outcomes.append(Outcome(dict(point), corner.name, name, figures, failure, log))
    return outcomes
