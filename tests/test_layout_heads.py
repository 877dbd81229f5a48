from pathlib import Path

import klayout.db as db
import pytest

from lauwin import params
from lauwin.layout import heads, layers, lna
from lauwin.layout.mim_capacitor import mim_capacitor
from lauwin.layout.poly_resistor import poly_resistor
from lauwin.resistor import WIDTHS

ROOT = Path(__file__).resolve().parents[1]

# licon slots and mcon cuts of one head, for each width
FULL = {0.35: (1, 5), 0.69: (1, 5), 1.41: (2, 15), 2.85: (4, 35), 5.73: (8, 75)}


def block_with_resistor(path, width, rotation=0, drop=None):
    """A top cell with one resistor in it, less one cut of its first head where asked."""
    layout = db.Layout()
    layout.dbu = 0.001
    part = poly_resistor(layout, "res", width, 3.0)
    if drop:
        shapes = part.cell.shapes(layout.layer(*drop))
        first = min(shapes.each(), key=lambda shape: (shape.bbox().bottom, shape.bbox().left))
        shapes.erase(first)
    top = layout.create_cell("block")
    top.insert(db.DCellInstArray(part.cell.cell_index(), db.DCplxTrans(1, rotation, False, 10, 20)))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("width", WIDTHS)
@pytest.mark.parametrize("rotation", [0, 270])
def test_full_heads_pass(tmp_path, capsys, width, rotation):
    path = block_with_resistor(tmp_path / "block.gds", width, rotation)
    found, _ = heads.heads(path)
    assert [(head.licon, head.mcon) for head in found] == [FULL[width]] * 2
    assert heads.main([str(path)]) == 0
    assert "all 2 resistor heads full" in capsys.readouterr().out


@pytest.mark.parametrize("width", [0.35, 5.73])
@pytest.mark.parametrize("layer, name", [(layers.LICON, "licon"), (layers.MCON, "mcon")])
def test_head_one_cut_short_fails(tmp_path, capsys, width, layer, name):
    path = block_with_resistor(tmp_path / "block.gds", width, 270, drop=layer)
    assert heads.main([str(path)]) == 1
    out = capsys.readouterr().out
    licon, mcon = FULL[width]
    short = f"{licon - 1} of {licon} licon" if name == "licon" else f"{mcon - 1} of {mcon} mcon"
    assert short in out
    assert "1 of 2 resistor heads short of cuts" in out


def test_built_block_passes(tmp_path, capsys):
    board = lna.build(params.read(ROOT / "designs/lna/lna.param"))
    board.layout.write(str(tmp_path / "lna.gds"))
    assert heads.main([str(tmp_path / "lna.gds")]) == 0
    out = capsys.readouterr().out
    assert f"all {2 * len(lna.UPPER_RESISTORS | lna.LOWER_RESISTORS)} resistor heads full" in out
    for name in ("rkg1", "rkg2", "rkc1", "rkc2"):
        assert out.count(f"ok    {name} head at") == 2


def test_missing_layout_fails(tmp_path, capsys):
    assert heads.main([str(tmp_path / "none.gds")]) == 1
    assert "no such layout" in capsys.readouterr().err


def test_garbled_layout_fails(tmp_path, capsys):
    (tmp_path / "bad.gds").write_text("not a layout\n")
    assert heads.main([str(tmp_path / "bad.gds")]) == 1
    assert "unreadable layout" in capsys.readouterr().err


def test_layout_without_resistor_fails(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.001
    part = mim_capacitor(layout, "cap", 10, 10, 1, 1)
    top = layout.create_cell("block")
    top.insert(db.DCellInstArray(part.cell.cell_index(), db.DCplxTrans()))
    layout.write(str(tmp_path / "caps.gds"))
    assert heads.main([str(tmp_path / "caps.gds")]) == 1
    assert "no res_high_po body" in capsys.readouterr().err


def test_layout_with_two_top_cells_fails(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in ("first", "second"):
        poly_resistor(layout, name, 0.35, 3.0)
    layout.write(str(tmp_path / "two.gds"))
    assert heads.main([str(tmp_path / "two.gds")]) == 1
    assert "expected one top cell, found 2" in capsys.readouterr().err


@pytest.mark.parametrize("argv", [["--help"], ["-h"]])
def test_help(capsys, argv):
    with pytest.raises(SystemExit) as exit:
        heads.main(argv)
    assert exit.value.code == 0
    out = capsys.readouterr().out
    assert "usage: python -m lauwin.layout.heads" in out and "layout" in out



@pytest.mark.parametrize("argv", [[], ["one.gds", "two.gds"]])
def test_wrong_arguments_fail(capsys, argv):
    with pytest.raises(SystemExit) as exit:
        heads.main(argv)
    assert exit.value.code == 2
    assert "usage:" in capsys.readouterr().err
