import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from lauwin import params
from lauwin.resistor import res_high_po_length
from lauwin.layout import layers, lna
from lauwin.layout.mos import mos

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def board():
    return lna.build(params.read(ROOT / "designs/lna/lna.param"))


def test_every_port_is_labelled_on_metal(board):
    found = {}
    for layer in (layers.MET3_LABEL, layers.MET4_LABEL):
        for text in board.top.shapes(board.layout.layer(*layer)).each():
            found[text.text_string] = layer
    assert sorted(found) == sorted(lna.PORTS)


def test_net_check_is_clean(board):
    assert board.check() == []


def test_device_counts_follow_the_parameter_file(board):
    values = params.read(ROOT / "designs/lna/lna.param")
    gates = db.Region(board.top.begin_shapes_rec(board.layout.layer(*layers.POLY))) & db.Region(
        board.top.begin_shapes_rec(board.layout.layer(*layers.DIFF)))
    assert gates.count() == sum(int(values[name]) for name in ("nf_cg", "nf_cs", "nf_bg", "nf_bs"))
    capm = db.Region(board.top.begin_shapes_rec(board.layout.layer(*layers.CAPM)))
    assert capm.count() == sum(int(values[name]) for name in ("cin_n", "cc_n", "cb_n"))


@pytest.mark.parametrize("count, shape", [(25, (5, 5)), (4, (2, 2)), (6, (3, 2)), (7, (7, 1)), (1, (1, 1))])
def test_array_shape(count, shape):
    assert lna.array_shape(count) == shape


@pytest.mark.parametrize("value", [0, 2.5, -3])
def test_finger_count_must_be_whole(value):
    with pytest.raises(params.ParamError, match="whole number"):
        lna.whole({"nf_cg": value}, "nf_cg")


def test_missing_parameter_file_fails(tmp_path, capsys):
    assert lna.main([str(tmp_path / "none.param"), str(tmp_path / "lna.gds")]) == 1
    assert "no such parameter file" in capsys.readouterr().err
    assert not (tmp_path / "lna.gds").exists()


@pytest.mark.parametrize("option", ["--help", "-h"])
def test_command_line_answers_help(tmp_path, capsys, option):
    assert lna.main([option]) == 0
    captured = capsys.readouterr()
    assert captured.out.startswith("usage: python -m lauwin.layout.lna PARAM_FILE OUT.gds\n") and not captured.err
    assert lna.main([option, str(tmp_path / "lna.gds")]) == 0 and not list(tmp_path.iterdir())
    done = subprocess.run([ROOT / ".venv/bin/python", "-m", "lauwin.layout.lna", option], cwd=tmp_path,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0 and done.stdout.startswith("usage: python -m lauwin.layout.lna "), done.stderr


@pytest.mark.parametrize("arguments", [[], ["lna.param"], ["lna.param", "lna.gds", "extra"]])
def test_command_line_with_wrong_arguments_gives_usage_and_fails(capsys, arguments):
    assert lna.main(arguments) == 2
    captured = capsys.readouterr()
    assert captured.err.startswith("usage: python -m lauwin.layout.lna") and not captured.out


def placed(board, name):
    return next(part for part in board.placed if part.part.cell.name == name)


@pytest.mark.parametrize("replica, device, side", [("mbg", "mcg", "left"), ("mbs", "mcs", "right")])
def test_replicas_stand_beside_their_devices(board, replica, device, side):
    mirror, original = placed(board, replica), placed(board, device)
    assert mirror.transform.angle == original.transform.angle
    assert mirror.transform.is_mirror() == original.transform.is_mirror()
    assert mirror.pin("d").bottom == original.pin("d").bottom
    gap = original.bbox().left - mirror.bbox().right if side == "left" else mirror.bbox().left - original.bbox().right
    assert 0 < gap < 10
    between = [part.part.cell.name for part in board.placed if part.part.cell.name.startswith("m")
               and min(mirror.bbox().center().x, original.bbox().center().x) < part.bbox().center().x
               < max(mirror.bbox().center().x, original.bbox().center().x)]
    assert between == []


def test_vss_pin_sits_on_the_mcs_sources(board):
    sources = placed(board, "mcs").pin("s")
    labels = [text for text in board.top.shapes(board.layout.layer(*layers.MET3_LABEL)).each()
              if text.text_string == "vss"]
    assert len(labels) == 1
    assert sources.contains(labels[0].dtext.position())


def test_gate_bars_are_fed_along_their_length(board):
    vias = db.Region(board.top.shapes(board.layout.layer(*layers.VIA)))
    for name in ("mcs", "mcg"):
        bar = placed(board, name).pin("g")
        on_bar = vias & db.Region(db.Box.from_dbox(bar * (1 / board.layout.dbu)))
        assert on_bar.bbox().width() * board.layout.dbu > 0.9 * bar.width()


def sized(fingers_cs, fingers_cg, ohms):
    values = params.read(ROOT / "designs/lna/lna.param")
    values |= {"nf_cs": fingers_cs, "nf_cg": fingers_cg, "nf_bg": max(1, round(fingers_cg / 8)),
               "nf_bs": max(1, round(fingers_cs / 8))}
    for name in ("rcg", "rcs", "rb"):
        width = values[f"{name}_w"] if ohms > 300 else 5.73
        values[f"{name}_w"], values[f"{name}_l"] = width, res_high_po_length(width, ohms)
    ratio = values["nf_cg"] / values["nf_bg"]
    values["rbr_l"] = res_high_po_length(values["rbr_w"], ohms * ratio)
    return values


@pytest.mark.parametrize("fingers_cs, fingers_cg, ohms", [(24, 8, 700), (120, 50, 150), (24, 50, 700), (120, 8, 150)])
def test_range_corners_pass_the_net_check(fingers_cs, fingers_cg, ohms):
    assert lna.build(sized(fingers_cs, fingers_cg, ohms)).check() == []


def contacted_rows(part):
    """Heights (um) of the gate contact rows of a mos part: licon on poly off the diffusion."""
    cell, layout = part.cell, part.cell.layout()

    def region(layer):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))

    gate_cuts = (region(layers.LICON) & region(layers.POLY)) - region(layers.DIFF)
    return sorted({round(box.center().y * layout.dbu, 3) for box in (polygon.bbox() for polygon in gate_cuts.each())})


def test_fingers_contacted_at_both_ends():
    layout = db.Layout()
    layout.dbu = 0.001
    rows = contacted_rows(mos(layout, "both", 5.0, 0.15, 8, both_ends=True))
    assert len(rows) == 2 and rows[0] < 0 < 5 < rows[1]
    assert len(contacted_rows(mos(layout, "one", 5.0, 0.15, 8))) == 1


def test_both_ends_pins_are_apart():
    layout = db.Layout()
    layout.dbu = 0.001
    part = mos(layout, "both", 5.0, 0.15, 8, both_ends=True)
    assert [pin.name for pin in part.pins] == ["d", "g", "s", "g"]
    drain, source = part.pin("d")[0].box, part.pin("s")[0].box
    assert source.top + 0.28 <= drain.bottom and min(drain.height(), source.height()) >= 0.8


@pytest.mark.parametrize("arguments, message", [((0.42, 0.15, 4, False), "too narrow"), ((5.0, 0.15, 4, True), "dummies")])
def test_both_ends_refusals(arguments, message):
    layout = db.Layout()
    layout.dbu = 0.001
    width, length, fingers, dummies = arguments
    with pytest.raises(ValueError, match=message):
        mos(layout, "bad", width, length, fingers, dummies=dummies, both_ends=True)
