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


def corner_header(corner, seed: int = 1, mismatch: bool = False, pdk_root: str | None = None) -> str:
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
        ".param MC_PR_SWITCH=0",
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
        match = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)['\"]?\s*$", line, re.I)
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
