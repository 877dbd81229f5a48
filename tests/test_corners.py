import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from lauwin import crossings, limits, spice
from lauwin.measure import ac

ROOT = Path(__file__).resolve().parents[1]
LIMITS = limits.read(ROOT / "signoff/lna.limits.toml")
# the sign-off configuration's corners: the specification's and the crossings that it took in
CONFIG = limits.read(ROOT / "signoff/lna.toml")
NETLIST = ROOT / "build/netlist/lna.spice"
CROSSINGS = ROOT / "designs/lna/crossings.toml"
CELLS = ".include cells.spice"

# The signoff side of a crossing comes from the file's own tables and the lauwin side from its reader,
# so a field that the reader gets wrong shows up as a header line.
CROSSING_TABLES = tomllib.loads(CROSSINGS.read_text())["corner"]
CROSSING_CORNERS = {corner.name: corner for corner, _ in crossings.read(CROSSINGS)}
PLAIN = [table["name"] for table in CROSSING_TABLES if "bias" not in table]
BIASED = [table["name"] for table in CROSSING_TABLES if "bias" in table]


def signoff_ac(corner: str) -> dict[str, float]:
    assert shutil.which("signoff"), "signoff is not on the path"
    done = subprocess.run(["signoff", "sim", "signoff/lna.toml", "ac", "--corner", corner, "--schematic", "--samples", "0"],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    line = re.search(rf"^ac {corner}: (.*)$", done.stdout, re.M)
    assert line, f"signoff sim printed no ac figures at {corner}:\n{done.stdout}{done.stderr}"
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+.\deE]+)", line[1])}


def signoff_op_deck(root: Path, corner: str) -> str:
    """The run.sp that signoff sim writes for the op bench at one corner."""
    assert shutil.which("signoff"), "signoff is not on the path"
    done = subprocess.run(["signoff", "sim", "signoff/lna.toml", "op", "--corner", corner, "--schematic", "--samples", "0"],
                          cwd=root, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, f"signoff sim op at {corner} exited {done.returncode}:\n{done.stdout}{done.stderr}"
    deck = root / "build/signoff/lna.sim.op/spec/op" / corner / "run.sp"
    assert deck.is_file(), f"signoff sim op at {corner} wrote no {deck}"
    return deck.read_text()


def header_section(deck: str, where: str) -> list[str]:
    lines = [line.rstrip() for line in deck.splitlines()]
    start = next((index for index, line in enumerate(lines) if line.startswith(".param MC_MM_SWITCH")), None)
    assert start is not None, f"{where}: no .param MC_MM_SWITCH line, so no header"
    end = next((index for index in range(start, len(lines)) if lines[index] == CELLS), None)
    assert end is not None, f"{where}: no '{CELLS}' after the header"
    return lines[start:end]


def check_header(deck: str, header: str, where: str) -> None:
    """Fail on every line where signoff's header in deck and ours differ, or where one has no line."""
    title, *rest = header.splitlines()
    assert title.startswith("*"), f"{where}: lauwin's header starts with {title!r}, not its comment line"
    theirs, ours = header_section(deck, where), [line.rstrip() for line in rest]
    differences = []
    for index in range(max(len(theirs), len(ours))):
        signoff_line = theirs[index] if index < len(theirs) else None
        lauwin_line = ours[index] if index < len(ours) else None
        if signoff_line == lauwin_line:
            continue
        if lauwin_line is None:
            differences.append(f"line {index + 1} only in signoff's: {signoff_line}")
        elif signoff_line is None:
            differences.append(f"line {index + 1} only in lauwin's: {lauwin_line}")
        else:
            differences.append(f"line {index + 1}: signoff's {signoff_line!r}, lauwin's {lauwin_line!r}")
    assert not differences, f"{where}: the header differs from signoff's\n" + "\n".join(differences)


def corner_table(table: dict) -> str:
    lines = ["", "[[corner]]"]
    for key in limits.CORNER_KEYS:
        if key in table:
            value = table[key]
            lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value!r}")
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def crossing_decks(tmp_path_factory) -> dict[str, str | Exception]:
    """signoff's op deck at every crossing without a bias factor, from one scratch copy of the project.

    A crossing whose run failed maps to the failure, so that its own test shows it.
    """
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make netlist"
    root = tmp_path_factory.mktemp("crossings")
    shutil.copytree(ROOT / "signoff", root / "signoff")
    shutil.copytree(ROOT / "designs/lna", root / "designs/lna")
    shutil.copytree(ROOT / "build/netlist", root / "build/netlist")
    (root / ".venv").symlink_to(ROOT / ".venv")

    config = root / "signoff/lna.toml"
    signed = {corner.name for corner in CONFIG.corners}
    tables = [table for table in CROSSING_TABLES if table["name"] in PLAIN and table["name"] not in signed]
    config.write_text(config.read_text() + "".join(corner_table(table) for table in tables))
    done = subprocess.run(["signoff", "validate", "signoff/lna.toml"], cwd=root, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, f"signoff validate refused the crossings:\n{done.stdout}{done.stderr}"

    decks = {}
    for name in PLAIN:
        try:
            decks[name] = signoff_op_deck(root, name)
        except (AssertionError, subprocess.TimeoutExpired) as error:
            decks[name] = error
    return decks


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


@pytest.mark.ngspice
@pytest.mark.parametrize("corner", [corner.name for corner in CONFIG.corners])
def test_header_lines_match_signoff(corner):
    check_header(signoff_op_deck(ROOT, corner), spice.corner_header(CONFIG.corner(corner)), corner)


@pytest.mark.ngspice
@pytest.mark.parametrize("name", PLAIN)
def test_crossing_header_lines_match_signoff(crossing_decks, name):
    deck = crossing_decks[name]
    if isinstance(deck, BaseException):
        pytest.fail(f"{name}: {deck}")
    check_header(deck, spice.corner_header(CROSSING_CORNERS[name]), name)


def test_crossings_file_has_plain_and_bias_crossings():
    assert PLAIN and BIASED, f"{CROSSINGS} should hold crossings with and without a bias factor"
    assert sorted(CROSSING_CORNERS) == sorted(PLAIN + BIASED)


@pytest.mark.parametrize("name", BIASED)
def test_bias_crossing_has_the_typical_header(name):
    corner = CROSSING_CORNERS[name]
    assert corner.bias != 1.0, f"{name} has no bias factor"
    assert spice.corner_header(corner) == spice.corner_header(LIMITS.corner("tt"))


# header comparison

def signoff_like_deck(header: str) -> str:
    """A deck laid out as signoff writes run.sp, with its trailing blank after the seed."""
    title, *rest = header.splitlines()
    rest = [line + " " if line.startswith(".option seed") else line for line in rest]
    return "\n".join([title, *rest, CELLS, ".param l_gate = 0.15", ".end"]) + "\n"


TT_HEADER = spice.corner_header(LIMITS.corner("tt"))


def test_equal_headers_pass():
    check_header(signoff_like_deck(TT_HEADER), TT_HEADER, "tt")


def test_extra_signoff_line_fails():
    deck = signoff_like_deck(TT_HEADER + ".param extra=1\n")
    with pytest.raises(AssertionError, match=r"only in signoff's: \.param extra=1"):
        check_header(deck, TT_HEADER, "tt")


def test_missing_signoff_line_fails():
    deck = signoff_like_deck(TT_HEADER.replace(".temp 27\n", ""))
    with pytest.raises(AssertionError, match=r"only in lauwin's: \.param vdd=1\.8"):
        check_header(deck, TT_HEADER, "tt")


@pytest.mark.parametrize("signoff_temp, lauwin_temp", [("27", "28"), ("28", "27")])
def test_changed_line_fails(signoff_temp, lauwin_temp):
    deck = signoff_like_deck(TT_HEADER.replace(".temp 27", f".temp {signoff_temp}"))
    header = TT_HEADER.replace(".temp 27", f".temp {lauwin_temp}")
    with pytest.raises(AssertionError, match=rf"signoff's '\.temp {signoff_temp}', lauwin's '\.temp {lauwin_temp}'"):
        check_header(deck, header, "tt")


def test_deck_without_header_fails():
    with pytest.raises(AssertionError, match="no header"):
        check_header("LNA operating point\n.include cells.spice\n.end\n", TT_HEADER, "tt")


def test_deck_without_cells_fails():
    deck = signoff_like_deck(TT_HEADER).replace(CELLS + "\n", "")
    with pytest.raises(AssertionError, match="no '.include cells.spice' after the header"):
        check_header(deck, TT_HEADER, "tt")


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
