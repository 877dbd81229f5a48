import re
import shutil
import subprocess
from pathlib import Path

import pytest

from lauwin import limits, spice
from lauwin.measure import ac

ROOT = Path(__file__).resolve().parents[1]
LIMITS = limits.read(ROOT / "signoff/lna.limits.toml")
NETLIST = ROOT / "build/netlist/lna.spice"


def signoff_ac(corner: str) -> dict[str, float]:
    assert shutil.which("signoff"), "signoff is not on the path"
    done = subprocess.run(["signoff", "sim", "signoff/lna.toml", "ac", "--corner", corner, "--schematic", "--samples", "0"],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    line = re.search(rf"^ac {corner}: (.*)$", done.stdout, re.M)
    assert line, f"signoff sim printed no ac figures at {corner}:\n{done.stdout}{done.stderr}"
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+.\deE]+)", line[1])}


@pytest.mark.ngspice
@pytest.mark.parametrize("corner", [corner.name for corner in LIMITS.corners])
def test_corner_header_matches_signoff(tmp_path, corner):
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make netlist"
    header = spice.corner_header(LIMITS.corner(corner))
    deck = tmp_path / "ac.sp"
    deck.write_text(spice.bench_deck(ROOT / "designs/lna/benches/ac.sp", header, NETLIST))
    spice.run(deck, tmp_path)
    ours = ac.figures(tmp_path)
    theirs = signoff_ac(corner)
    for name in ("gain_db", "f3db_ghz", "imbalance_db", "imbalance_deg"):
        assert ours[name] == pytest.approx(theirs[name], rel=1e-4), f"{name} at {corner}"


def test_header_takes_the_passive_corner():
    header = spice.corner_header(LIMITS.corner("ss_hot"))
    assert "parameters_fet_ss.spice" in header
    assert "parameters_res_high.spice" in header and "res_high__cap_high.spice" in header
    assert ".temp 125" in header and ".param vdd=1.71" in header
    typical = spice.corner_header(LIMITS.corner("tt"))
    assert "parameters_res_nom.spice" in typical and "res_typical__cap_typical.spice" in typical


def test_mismatch_sample_header():
    header = spice.corner_header(LIMITS.corner("tt"), seed=7, mismatch=True)
    assert ".param MC_MM_SWITCH=1" in header and ".option seed=7" in header


def test_missing_model_library_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no sky130A model library"):
        spice.corner_header(LIMITS.corner("tt"), pdk_root=str(tmp_path))


def test_bench_with_a_missing_include_fails(tmp_path):
    (tmp_path / "bench.sp").write_text("Bench\n.include ../none.param\n.end\n")
    with pytest.raises(spice.SpiceError, match="does not exist"):
        spice.bench_deck(tmp_path / "bench.sp", "", NETLIST)
