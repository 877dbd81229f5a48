import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = (ROOT / "designs/lna/benches/twotone.sp").read_text()
HEADER = """* run at tt
.include /kit/models.spice
.temp 27
.include cells.spice
Vdd vdd 0 {vdd}
.control
op
.endc
.param vdd=1.8
.end
"""

spec = importlib.util.spec_from_file_location("twotone_check", ROOT / "doc/study/twotone_check.py")
twotone_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(twotone_check)


def test_whole_bench_under_the_header():
    deck = twotone_check.deck(HEADER, BENCH, None, 420, None)
    assert deck.startswith("* run at tt\n.include /kit/models.spice\n.temp 27\n.include cells.spice\n")
    assert deck.endswith(".endc\n.param vdd=1.8\n.end\n")
    assert "foreach level 30 25 20 40 35" in deck
    assert ".include ../lna.param" not in deck and ".param i_cs_bias" in deck
    assert deck.count(".control\n") == 1 and deck.count("\n.end\n") == 1


@pytest.mark.parametrize("start, step, line", [
    (420, None, "tran 97.65625p 520n 420n 10p\n"),
    (1680, "13.950892857p", "tran 97.65625p 1780n 1680n 13.950892857p\n"),
])
def test_one_level_keeps_a_100_ns_record(start, step, line):
    deck = twotone_check.deck(HEADER, BENCH, 40, start, step)
    assert line in deck
    assert "alterparam pin_dbm = -40\n" in deck and "wrdata twotone_m40dbm.txt vout\n" in deck
    assert "foreach" not in deck and deck.count(".control\n") == 1


def test_header_without_cells_fails():
    with pytest.raises(AssertionError, match="include cells.spice"):
        twotone_check.deck(HEADER.replace(".include cells.spice\n", ""), BENCH, None, 420, None)


def test_bench_without_its_transient_fails():
    with pytest.raises(AssertionError, match="tran 97.65625p 520n 420n STEP"):
        twotone_check.deck(HEADER, BENCH.replace("520n 420n 10p", "520n 400n 10p"), 40, 420, None)
