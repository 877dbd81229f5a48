import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

KIT_LIBRARY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")


def run_ngspice(folder, title, body):
    """Run a deck of kit devices at tt in one thread and return what ngspice printed."""
    assert shutil.which("ngspice"), "ngspice is not on the path"
    (folder / "check.spice").write_text("\n".join([title, f".lib {KIT_LIBRARY} tt", ".temp 27", *body, ".end"]) + "\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", "check.spice"], cwd=folder, capture_output=True, text=True, timeout=120,
                         env=os.environ | {"OMP_NUM_THREADS": "1"})
    return run.stdout + run.stderr


def with_params(text, **values):
    """The deck text with some of its .param values replaced."""
    for name, value in values.items():
        text, count = re.subn(rf"(\.param\b.*\b{name} = )('[^']*'|\S+)", rf"\g<1>{value}", text)
        assert count == 1, f"the deck sets no .param {name}"
    return text


def control_block(bench):
    """The .control block of a bench deck, so a case circuit runs the bench's own analyses."""
    text = (ROOT / "designs/lna/benches" / bench).read_text()
    start, end = text.index(".control"), text.index(".endc")
    return text[start:end + len(".endc")]


def run_case(folder, case, bench, **values):
    """Run a circuit from tests/cases under a bench's control block; return the run folder."""
    from lauwin import spice

    text = with_params((ROOT / "tests/cases" / case).read_text(), **values)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / case
    deck.write_text(text.rstrip() + "\n\n" + control_block(bench) + "\n.end\n")
    spice.run(deck, folder)
    return folder


def run_with_cell(folder, bench, cell, temp_c=27, vdd=1.8):
    """A bench deck with a stand-in lna cell, assembled as signoff assembles it, run in folder."""
    from lauwin import spice

    params = (ROOT / "designs/lna/lna.param").read_text()
    title, *body = (ROOT / "designs/lna/benches" / bench).read_text().splitlines()
    body = [params if line.strip() == ".include ../lna.param" else line for line in body]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell.sp").write_text(cell)
    (folder / "run.sp").write_text("\n".join([title, f".temp {temp_c}", f".param vdd={vdd}", ".include cell.sp", *body]) + "\n")
    spice.run(folder / "run.sp", folder)
    return folder
