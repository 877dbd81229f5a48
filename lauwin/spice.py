"""Batch ngspice runs in their own folders, read back as named figures."""

import math
import os
import re
import shutil
import subprocess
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
