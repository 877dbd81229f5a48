import math
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from lauwin import params
from lauwin.resistor import res_high_po_length
from lauwin.layout import layers, lna
from lauwin.layout.guard_ring import guard_ring
from lauwin.layout.mos import mos

ROOT = Path(__file__).resolve().parents[1]
FINGERS = ("nf_cg", "nf_cs", "nf_bg", "nf_bs", "nf_kg", "nf_kc", "nf_kbs")


def sized(fingers_cs, fingers_cg, ohms):
    """lna.param at a corner of the range: finger counts, the replicas at an eighth, and the resistors at `ohms`."""
    values = params.read(ROOT / "designs/lna/lna.param")
    values |= {"nf_cs": fingers_cs, "nf_cg": fingers_cg, "nf_bg": max(1, round(fingers_cg / 8)),
               "nf_bs": max(1, round(fingers_cs / 8)), "nf_kc": fingers_cs, "nf_kg": max(1, round(fingers_cg / 2))}
    values["nf_kbs"] = values["nf_bs"]
    for name in ("rcg", "rcs", "rb"):
        width = values[f"{name}_w"] if ohms > 300 else 5.73
        values[f"{name}_w"], values[f"{name}_l"] = width, res_high_po_length(width, ohms)
    ratio = values["nf_cg"] / values["nf_bg"]
    values["rbr_l"] = res_high_po_length(values["rbr_w"], ohms * ratio)
    return values


def narrowed(finger_width):
    """lna.param at another finger width, every finger count scaled to keep the device widths."""
    values = params.read(ROOT / "designs/lna/lna.param")
    scale = values["w_finger"] / finger_width
    values["w_finger"] = finger_width
    for name in FINGERS[:-1]:
        values[name] = math.floor(values[name] * scale + 0.5)
    values["nf_kbs"] = values["nf_bs"]
    return values


RANGE = [(24, 8, 700), (120, 50, 150), (24, 50, 700), (120, 8, 150)]
CASES = {"lna.param": lambda: params.read(ROOT / "designs/lna/lna.param")}
CASES |= {f"range {cs}/{cg} {ohms} ohm": (lambda cs=cs, cg=cg, ohms=ohms: sized(cs, cg, ohms)) for cs, cg, ohms in RANGE}
CASES |= {f"w_finger {width}": (lambda width=width: narrowed(width)) for width in (2.5, 2.0)}


@pytest.fixture(scope="module", params=list(CASES))
def case(request):
    values = CASES[request.param]()
    return values, lna.build(values)


@pytest.fixture(scope="module")
def board():
    return lna.build(params.read(ROOT / "designs/lna/lna.param"))


def test_finger_width_cases_keep_the_widths():
    first = params.read(ROOT / "designs/lna/lna.param")
    for width, counts in ((2.5, (90, 140, 10, 10, 44, 140, 10)), (2.0, (113, 175, 13, 13, 55, 175, 13))):
        values = narrowed(width)
        assert tuple(values[name] for name in FINGERS) == counts
        for name in FINGERS:
            assert abs(values[name] * width - first[name] * first["w_finger"]) <= width / 2 or name == "nf_kbs"


def test_every_port_is_labelled_on_metal(case):
    _, board = case
    found = {}
    for layer in (layers.MET3_LABEL, layers.MET4_LABEL):
        for text in board.top.shapes(board.layout.layer(*layer)).each():
            found.setdefault(text.text_string, []).append(layer)
    assert sorted(found) == sorted(lna.PORTS)
    assert all(len(where) == 1 for where in found.values())


def test_net_check_is_clean(case):
    _, board = case
    assert board.check() == []


def test_device_counts_follow_the_parameter_file(case):
    values, board = case
    gates = db.Region(board.top.begin_shapes_rec(board.layout.layer(*layers.POLY))) & db.Region(
        board.top.begin_shapes_rec(board.layout.layer(*layers.DIFF)))
    assert gates.count() == sum(int(values[name]) for name in FINGERS)
    capm = db.Region(board.top.begin_shapes_rec(board.layout.layer(*layers.CAPM)))
    assert capm.count() == sum(int(values[name]) for name in ("cin_n", "cc_n", "cb_n", "ckg_n", "ckc_n"))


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


def transistors_between(board, first, second):
    low, high = sorted((first.bbox().center().x, second.bbox().center().x))
    return [part.part.cell.name for part in board.placed if part.part.cell.name.startswith("m")
            and low < part.bbox().center().x < high]


@pytest.mark.parametrize("replica, device, side", [("mbg", "mcg", "left"), ("mbs", "mcs", "right")])
def test_replicas_stand_beside_their_devices(case, replica, device, side):
    _, board = case
    mirror, original = placed(board, replica), placed(board, device)
    assert mirror.transform.angle == original.transform.angle
    assert mirror.transform.is_mirror() == original.transform.is_mirror()
    assert mirror.pin("d").bottom == original.pin("d").bottom
    gap = original.bbox().left - mirror.bbox().right if side == "left" else mirror.bbox().left - original.bbox().right
    assert 0 < gap < 10
    assert transistors_between(board, mirror, original) == []


# Each cascode stands right beside its device, flipped so that its source bar lies level with the
# device's drain bar, and a met2 bridge of their net joins the two across the gap.
@pytest.mark.parametrize("cascode, device, side, net", [("mkg", "mcg", "right", "dg"), ("mkc", "mcs", "left", "dc"),
                                                         ("mkbs", "mbs", "right", "dbs")])
def test_cascodes_stand_beside_their_devices(case, cascode, device, side, net):
    _, board = case
    upper, lower = placed(board, cascode), placed(board, device)
    assert upper.transform.is_mirror() and not lower.transform.is_mirror()
    assert upper.nets["s"] == lower.nets["d"] == net
    source, drain = upper.pin("s"), lower.pin("d")
    assert (source.bottom, source.top) == pytest.approx((drain.bottom, drain.top), abs=0.005)
    gap = upper.bbox().left - lower.bbox().right if side == "right" else lower.bbox().left - upper.bbox().right
    assert 0 < gap <= lna.DEVICE_GAP + 1e-9
    assert transistors_between(board, upper, lower) == []
    bridges = [box for name, layer, box in board.shapes if name == net and layer == layers.MET2]
    assert len(bridges) == 1 and bridges[0].height() == pytest.approx(drain.height(), abs=0.005)
    assert bridges[0].overlaps(source) and bridges[0].overlaps(drain)


def test_outputs_leave_from_the_cascode_drains(case):
    _, board = case
    for cascode, net in (("mkg", "outp"), ("mkc", "outn")):
        drain = placed(board, cascode).pin("d")
        runs = [box for name, layer, box in board.shapes if name == net and layer == layers.MET4 and box.overlaps(drain)]
        assert runs, f"no {net} run from the drain of {cascode}"
    assert all(part.nets.get("d") not in ("outp", "outn") for part in board.placed if part.part.cell.name in ("mcg", "mcs"))


def inside(box, outer):
    return outer.contains(box.p1) and outer.contains(box.p2)


def test_input_pair_and_cascodes_share_one_ring(case):
    _, board = case
    ring = placed(board, "ring_pair").bbox()
    for name in ("mcg", "mkg", "mkc", "mcs"):
        assert inside(placed(board, name).bbox(), ring)
    for name in ("mbs", "mkbs"):
        assert inside(placed(board, name).bbox(), placed(board, "ring_bs").bbox())


def test_branch_currents_from_the_mirror_ratios():
    values = params.read(ROOT / "designs/lna/lna.param")
    values |= {"i_cg_bias": 100e-6, "nf_cg": 40, "nf_bg": 5, "i_cs_bias": 200e-6, "nf_cs": 60, "nf_bs": 4}
    currents = lna.branch_currents(values)
    assert currents["cg"] == pytest.approx(0.8 * lna.SPREAD) and currents["cs"] == pytest.approx(3.0 * lna.SPREAD)
    assert lna.bar_heights(values)["cs"] == pytest.approx(1.5 * 3.0 * lna.SPREAD / 2.8)


# Each met2 bar of a device carries its whole current, so it must be as tall as the current needs.
def test_bars_are_tall_enough_for_their_branch(case):
    values, board = case
    bars = lna.bar_heights(values)
    for name, branch in (("mcg", "cg"), ("mkg", "cg"), ("mcs", "cs"), ("mkc", "cs")):
        for pin in ("d", "s"):
            assert placed(board, name).pin(pin).height() >= bars[branch] - 1e-9


def test_vss_pin_sits_on_the_mcs_sources(case):
    _, board = case
    sources = placed(board, "mcs").pin("s")
    labels = [text for text in board.top.shapes(board.layout.layer(*layers.MET3_LABEL)).each()
              if text.text_string == "vss"]
    assert len(labels) == 1
    assert sources.contains(labels[0].dtext.position())


def test_gate_bars_are_fed_along_their_length(case):
    _, board = case
    vias = db.Region(board.top.shapes(board.layout.layer(*layers.VIA)))
    for name in ("mcs", "mcg"):
        bar = placed(board, name).pin("g")
        on_bar = vias & db.Region(db.Box.from_dbox(bar * (1 / board.layout.dbu)))
        assert on_bar.bbox().width() * board.layout.dbu > 0.9 * bar.width()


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


# The rule deck must find Mcg and Mcs behind the cascodes that now sit on outp and outn, so a
# ring around the cascodes alone leaves both of the input pair outside.
def test_rule_deck_finds_the_input_pair_behind_the_cascodes(board, tmp_path):
    layout = board.layout.dup()
    top = layout.top_cell()
    boxes = {instance.cell.name: instance.dbbox() for instance in top.each_inst()}
    layout.delete_cell(layout.cell("ring_pair").cell_index())
    ring = guard_ring(layout, "ring_cascodes", boxes["mkg"] + boxes["mkc"], lna.RING)
    top.insert(db.DCellInstArray(ring.cell.cell_index(), db.DCplxTrans()))
    for cell in layout.each_cell():
        if not cell.shapes(layout.layer(*layers.CAPM)).is_empty():
            cell.shapes(layout.layer(*layers.VIA3)).clear()
    layout.write(str(tmp_path / "lna.gds"))

    done = subprocess.run(["klayout", "-b", "-r", str(ROOT / "rules/lna.lydrc"), "-rd", f"input={tmp_path / 'lna.gds'}"],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 1, done.stdout + done.stderr
    for net, name in (("outp", "mcg"), ("outn", "mcs")):
        box = boxes[name]
        assert f"guard ring: {net} device at ({box.left + 0.6:.2f}, " in done.stdout
    assert done.stdout.count("lies in no closed p-tap ring, no p-tap ring surrounds it") == 2
