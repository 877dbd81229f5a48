import math
import os
import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from lauwin import limits, params, spice
from lauwin.layout import density, layers, lna
from lauwin.layout.mos import mos
from lauwin.measure import op

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
NETLIST = ROOT / "build/netlist/lna.spice"
CONFIG = ROOT / "signoff/lna.toml"

CUT_SIZE = {layers.MCON: 0.17, layers.VIA: 0.15, layers.VIA2: 0.2, layers.VIA3: 0.2}


def write_layout(path, shapes, labels=(), parts=()):
    """A top cell lna with boxes in um, labels on metal and placed parts."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lna")
    for make, x, y in parts:
        top.insert(db.DCellInstArray(make(layout).cell.cell_index(), db.DCplxTrans(x, y)))
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for layer, text, x, y in labels:
        top.shapes(layout.layer(*layers.LABEL_OF[layer])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


CASCODES = {"mcg": "mkg", "mcs": "mkc", "mbs": "mkbs"}


def write_currents(path, nets=None, devices=None):
    """A one-corner currents file with the net and device currents asked for and 1 uA elsewhere.

    Each cascode takes its device's current, and the supply takes what the branches and the
    dividers leave of a requested vss or vdd current, so that the corner obeys Kirchhoff's law
    as a simulated one does.
    """
    nets, devices = nets or {}, devices or {}
    figures = dict(devices)
    for net, value in nets.items():
        if density.NET_CURRENT[net] not in (None, "idd"):
            figures[density.NET_CURRENT[net]] = value
    partner = CASCODES | {cascode: device for device, cascode in CASCODES.items()}
    for name in density.DEVICES + ("rkg1", "rkc1"):
        figures.setdefault(name, figures.get(partner.get(name), 0.001))
    for device, cascode in CASCODES.items():
        assert figures[cascode] == figures[device], f"{cascode} and {device} asked for different currents"
    supply = {nets[net] for net in ("vdd", "vss") if net in nets}
    assert len(supply) <= 1, "vdd and vss both take idd"
    if supply:
        taker = "mcg" if {"mcs", "mkc"} & set(devices) or {"outn", "dc"} & set(nets) else "mcs"
        rest = sum(figures[name] for name in ("mcg", "mcs", "mbg", "mbs", "rkg1", "rkc1") if name != taker)
        figures[taker] = figures[CASCODES[taker]] = supply.pop() - rest
        assert figures[taker] > 0
    figures["vdd_pin"] = figures["mkg"] + figures["mkc"] + figures["rkg1"] + figures["rkc1"]
    figures["idd"] = figures["vss_pin"] = figures["vdd_pin"] + figures["mbg"] + figures["mbs"]
    figures["ibcg_pin"], figures["ibcs_pin"] = figures["mbg"], figures["mkbs"]
    density.write_currents(path, {"tt": {name: figures[name] for name in density.NAMES_MA}}, "lna.spice", "lna.toml")
    return path


def run(capsys, gds, currents, transistors=None):
    """Exit code and printed text of the check, with the transistors given."""
    if transistors is None:
        code = density.main([str(gds), str(currents)])
    else:
        try:
            findings, nets = density.check(gds, currents, transistors)
        except density.DensityError as error:
            return 1, str(error)
        over = [finding for finding in findings if finding.over]
        text = "\n".join(density.report(findings, nets) + ["OVER " + finding.describe() for finding in over])
        return (1 if over else 0), text
    captured = capsys.readouterr()
    return code, captured.out + captured.err


# wires and stacks just past their limits

@pytest.mark.parametrize("layer", list(density.PER_UM), ids=lambda layer: density.NAMES[layer])
@pytest.mark.parametrize("width, passes", [(1.005, True), (0.995, False)])
def test_wire_just_past_limit(tmp_path, capsys, layer, width, passes):
    gds = write_layout(tmp_path / "wire.gds", [(layer, (0, 0, 20, width))], [(layer, "vss", 10, width / 2)])
    current = density.PER_UM[layer] / density.FACTOR  # needs exactly 1 um
    code, text = run(capsys, gds, write_currents(tmp_path / "currents.toml", {"vss": current}), {})
    name = density.NAMES[layer]
    assert code == (0 if passes else 1), text
    assert f"worst wire: vss {name} wire at (10.00, {width / 2:.2f}) um: {width:.3f} um, needs 1.000 um" in text
    assert ("OVER vss " + name) in text if not passes else "OVER" not in text


@pytest.mark.parametrize("cut", list(density.PER_CUT), ids=lambda layer: density.NAMES[layer])
@pytest.mark.parametrize("scale, passes", [(0.99, True), (1.01, False)])
def test_stack_just_past_limit(tmp_path, capsys, cut, scale, passes):
    lower, upper = density.JOINS[cut]
    size = CUT_SIZE[cut]
    cuts = [(cut, (x, y, x + size, y + size)) for x in (1.0, 1.5) for y in (1.0, 1.5)]
    gds = write_layout(tmp_path / "stack.gds", [(lower, (0, 0, 3, 3)), (upper, (0, 0, 3, 3))] + cuts,
                       [(upper, "vss", 0.5, 0.5)])
    current = 4 * density.PER_CUT[cut] / density.FACTOR * scale  # just under or over four cuts
    code, text = run(capsys, gds, write_currents(tmp_path / "currents.toml", {"vss": current}), {})
    name = density.NAMES[cut]
    assert code == (0 if passes else 1), text
    needs = 4 if passes else 5
    assert f"vss {name} stack at" in text and f"4 cuts, needs {needs} cuts" in text
    assert (f"OVER vss {name} stack" in text) != passes


def test_pad_judged_by_its_cuts_not_its_width(tmp_path, capsys):
    """A met3 pad around a 2 by 2 via3 array is narrower than a wire for the current would be."""
    cuts = [(layers.VIA3, (x, y, x + 0.2, y + 0.2)) for x in (4.7, 5.1) for y in (0.1, 0.5)]
    gds = write_layout(tmp_path / "pad.gds", [(layers.MET3, (4.6, 0.0, 5.4, 0.8)), (layers.MET4, (0, -2, 10, 3))] + cuts,
                       [(layers.MET4, "vss", 1, 1)])
    current = 4 * density.PER_CUT[layers.VIA3] / density.FACTOR * 0.99
    code, text = run(capsys, gds, write_currents(tmp_path / "currents.toml", {"vss": current}), {})
    assert code == 0, text
    assert "met3 wire" not in text


def test_limits_match_the_kit_lef():
    lef = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
    rated, layer = {}, None
    for line in lef.read_text().splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:2] == ["DCCURRENTDENSITY", "AVERAGE"]:
            assert "90oC" in line, line
            rated[layer] = float(words[2])
    ours = {density.NAMES[layer]: value for layer, value in (density.PER_UM | density.PER_CUT).items()}
    assert ours == {name: rated[name] for name in ours}
    assert "li1" not in rated and "licon" not in rated


def test_first_cut_track_by_hand(tmp_path, capsys):
    """The first cut's 0.8 um vss track at 3.98 mA: 5.98 mA against 5.44 mA, 1.10 times over."""
    gds = write_layout(tmp_path / "track.gds", [(layers.MET3, (0, 0, 100, 0.8))], [(layers.MET3, "vss", 50, 0.4)])
    code, text = run(capsys, gds, write_currents(tmp_path / "currents.toml", {"vss": 3.98}), {})
    assert code == 1
    assert "OVER vss met3 wire at (50.00, 0.40) um: 0.800 um, needs 0.878 um for 1.5 x 3.98 mA (1.10 of its limit)" in text


@pytest.mark.parametrize("pitch, strip", [(0.4, True), (0.405, False)])
def test_tie_strip_judged_by_its_cuts(tmp_path, capsys, pitch, strip):
    """A met3 strip with via3 cuts all along it is a stack; with gaps over 0.4 um it is a wire."""
    cuts = [(layers.VIA3, (0.2 + number * pitch, 0.2, 0.4 + number * pitch, 0.4)) for number in range(20)]
    right = cuts[-1][1][2] + 0.2
    gds = write_layout(tmp_path / "strip.gds", [(layers.MET3, (0, 0, right, 0.6)), (layers.MET4, (0, 0, right, 3))] + cuts,
                       [(layers.MET4, "vss", 1, 2)])
    code, text = run(capsys, gds, write_currents(tmp_path / "currents.toml", {"vss": 3.0}), {})
    assert ("met3 wire" not in text) == strip, text
    assert code == (0 if strip else 1), text
    assert "worst stack: vss via3 stack" in text and "20 cuts, needs 10 cuts" in text


# worst picks in both orders

@pytest.mark.parametrize("order", [1, -1])
def test_worst_wire_in_either_order(tmp_path, capsys, order):
    wires = [(layers.MET3, (0, 0, 20, 0.6)), (layers.MET3, (0, 5, 20, 5.9))][::order]
    labels = [(layers.MET3, "outn", 10, 0.3), (layers.MET3, "vss", 10, 5.3)][::order]
    code, text = run(capsys, write_layout(tmp_path / "two.gds", wires, labels),
                     write_currents(tmp_path / "currents.toml", {"outn": 2.0, "vss": 3.0}), {})
    assert code == 0, text
    assert "worst wire: outn met3 wire at (10.00, 0.30) um: 0.600 um, needs 0.441 um" in text
    assert "worst wire: vss met3 wire at (10.00, 5.45) um: 0.900 um, needs 0.662 um" in text


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_one_net_in_either_order(tmp_path, capsys, order):
    wires = [(layers.MET3, (0, 0, 20, 0.8)), (layers.MET3, (0, 0, 0.7, 20))][::order]
    code, text = run(capsys, write_layout(tmp_path / "ell.gds", wires, [(layers.MET3, "vss", 10, 0.4)]),
                     write_currents(tmp_path / "currents.toml", {"vss": 3.3}), {})
    assert code == 1, text
    assert "worst wire: vss met3 wire at (0.35, 10.40) um: 0.700 um, needs 0.728 um" in text


@pytest.mark.parametrize("order", [1, -1])
def test_largest_current_over_corners_in_either_order(order):
    corners = [("ff_cold", {"idd": 3.98, "mcg": 1.04}), ("ff_hot", {"idd": 3.94, "mcg": 1.07})][::order]
    found = density.largest(dict(corners))
    assert found["idd"] == (3.98, "ff_cold")
    assert found["mcg"] == (1.07, "ff_hot")


# transistor straps

def single_transistor(tmp_path):
    """Mkg alone, two fingers of 5 um, with outp on its drain bar and vkg on its gate bar."""
    part = {}

    def device(layout):
        part["mkg"] = mos(layout, "mkg", 5.0, 0.15, fingers=2)
        return part["mkg"]

    gds = write_layout(tmp_path / "mkg.gds", [], parts=[(device, 0, 0)])
    drain, gate = part["mkg"].pin("d")[0].box.center(), part["mkg"].pin("g")[0].box.center()
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cells()[0]
    top.shapes(layout.layer(*layers.MET2_LABEL)).insert(db.DText("outp", db.DTrans(db.DVector(drain))))
    top.shapes(layout.layer(*layers.MET1_LABEL)).insert(db.DText("vkg", db.DTrans(db.DVector(gate))))
    layout.write(str(gds))
    return gds


@pytest.mark.parametrize("scale, passes", [(0.99, True), (1.01, False)])
def test_inner_strap_carries_two_fingers(tmp_path, capsys, scale, passes):
    limit = 0.26 * density.PER_UM[layers.MET1] / density.FACTOR  # the inner strap's own limit
    currents = write_currents(tmp_path / "currents.toml", devices={"mkg": limit * scale})
    code, text = run(capsys, single_transistor(tmp_path), currents, {"mkg": density.TRANSISTORS["mkg"]})
    assert code == (0 if passes else 1), text
    assert "mkg: worst outp mkg column 2 of 3 met1 strap at (0.58, 2.50) um: 0.260 um" in text
    assert ("OVER outp mkg column 2 of 3 met1 strap" in text) != passes
    assert "column 1 of 3 met1 strap" not in text and "column 3 of 3 met1 strap" not in text


@pytest.mark.parametrize("scale, passes", [(0.99, True), (1.01, False)])
def test_source_bus_carries_the_device(tmp_path, capsys, scale, passes):
    limit = 1.0 * density.PER_UM[layers.MET1] / density.FACTOR  # the 1 um source bus
    currents = write_currents(tmp_path / "currents.toml", devices={"mkg": limit * scale})
    code, text = run(capsys, single_transistor(tmp_path), currents, {"mkg": density.TRANSISTORS["mkg"]})
    assert code == 1, text  # the straps are far over at this current
    assert ("OVER dg mkg bar met1 wire" in text) != passes
    assert "mkg: worst dg mkg bar met1 wire" in text or "mkg: worst outp mkg column" in text


def cascode_pair(tmp_path, labels):
    """Mkg over Mcg as drawn in the block: Mkg's source bus joins Mcg's drain bar in met2."""
    part = {}

    def maker(name):
        def make(layout):
            part[name] = mos(layout, name, 5.0, 0.15, fingers=2)
            return part[name]
        return make

    gds = write_layout(tmp_path / "pair.gds", [], parts=[(maker("mkg"), 0, 0), (maker("mcg"), 10, 0)])
    source, drain = part["mkg"].pin("s")[0].box, part["mcg"].pin("d")[0].box.moved(db.DVector(10, 0))
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cells()[0]
    middle = source.center()
    for layer, box in ((layers.MET2, db.DBox(source.left, source.bottom, drain.left + 0.5, source.top)),
                       (layers.MET2, db.DBox(drain.left, source.bottom, drain.left + 0.5, drain.center().y)),
                       (layers.VIA, db.DBox(middle.x - 0.075, middle.y - 0.075, middle.x + 0.075, middle.y + 0.075))):
        top.shapes(layout.layer(*layer)).insert(box)
    for name, pin, layer in labels:
        center = part[name].pin(pin)[0].box.center() + (db.DVector(10, 0) if name == "mcg" else db.DVector())
        top.shapes(layout.layer(*layers.LABEL_OF[layer])).insert(db.DText("outp", db.DTrans(db.DVector(center))))
    layout.write(str(gds))
    return gds


@pytest.mark.parametrize("order", [1, -1])
def test_unlabelled_drain_named_by_its_cascode_in_either_order(tmp_path, order):
    """dg has no label, so Mcg must wait until Mkg names it, whichever comes first."""
    gds = cascode_pair(tmp_path, [("mkg", "d", layers.MET2)])
    transistors = dict([(name, density.TRANSISTORS[name]) for name in ("mkg", "mcg")][::order])
    block = density.Block(gds, transistors)
    assert sorted(block.names.values()) == ["dg", "ibcg", "outp", "vkg", "x"]
    columns = block.devices["mcg"]["columns"]
    nets = {block.net(layers.LI, block.metal[layers.LI].at(column.bbox().center())) for column in columns}
    assert nets == {"dg", "x"}


@pytest.mark.parametrize("order", [1, -1])
def test_pair_without_a_channel_label_fails(tmp_path, order):
    gds = cascode_pair(tmp_path, [])
    transistors = dict([(name, density.TRANSISTORS[name]) for name in ("mkg", "mcg")][::order])
    first = next(iter(transistors))
    with pytest.raises(density.DensityError, match=f"neither channel net of {first} has a label"):
        density.Block(gds, transistors)


def test_pair_labelled_on_the_wrong_side_fails(tmp_path):
    """outp on the Mcg drain puts it on dg. Mkg alone can't tell its drain from its source, but Mcg can."""
    gds = cascode_pair(tmp_path, [("mcg", "d", layers.MET2)])
    with pytest.raises(density.DensityError, match="the channel of mcg reaches outp, not dg and x"):
        density.Block(gds, {name: density.TRANSISTORS[name] for name in ("mkg", "mcg")})


# nets

def test_two_names_on_one_net_fail(tmp_path, capsys):
    gds = write_layout(tmp_path / "short.gds", [(layers.MET3, (0, 0, 20, 2))],
                       [(layers.MET3, "vss", 1, 1), (layers.MET3, "vdd", 19, 1)])
    code, text = run(capsys, gds, write_currents(tmp_path / "currents.toml"), {})
    assert code == 1 and "one net is both vss" in text and "and vdd" in text


def test_split_net_fails(tmp_path, capsys):
    gds = write_layout(tmp_path / "open.gds", [(layers.MET3, (0, 0, 5, 2)), (layers.MET3, (10, 0, 15, 2))],
                       [(layers.MET3, "vss", 1, 1), (layers.MET3, "vss", 11, 1)])
    code, text = run(capsys, gds, write_currents(tmp_path / "currents.toml"), {})
    assert code == 1 and "vss is split" in text


def test_unnamed_metal_fails(tmp_path, capsys):
    gds = write_layout(tmp_path / "stray.gds", [(layers.MET3, (0, 0, 5, 2)), (layers.MET2, (10, 0, 15, 2))],
                       [(layers.MET3, "vss", 1, 1)])
    code, text = run(capsys, gds, write_currents(tmp_path / "currents.toml"), {})
    assert code == 1 and "met2 at (12.50, 1.00) um is on no named net" in text


def test_missing_transistor_fails(tmp_path, capsys):
    gds = write_layout(tmp_path / "bare.gds", [(layers.MET3, (0, 0, 5, 2))], [(layers.MET3, "vss", 1, 1)])
    code, text = run(capsys, gds, write_currents(tmp_path / "currents.toml"))
    assert code == 1 and "no transistor cell mkg" in text


def test_net_without_current_fails(tmp_path, capsys):
    gds = write_layout(tmp_path / "odd.gds", [(layers.MET3, (0, 0, 5, 2))], [(layers.MET3, "vref", 1, 1)])
    code, text = run(capsys, gds, write_currents(tmp_path / "currents.toml"), {})
    assert code == 1 and "no current for net vref" in text


# missing and garbled inputs

def test_missing_layout_fails(tmp_path, capsys):
    code, text = run(capsys, tmp_path / "none.gds", write_currents(tmp_path / "currents.toml"))
    assert code == 1 and "none.gds: no such layout" in text


def test_garbled_layout_fails(tmp_path, capsys):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    code, text = run(capsys, gds, write_currents(tmp_path / "currents.toml"))
    assert code == 1 and "garbled.gds: unreadable layout" in text


def test_layout_with_two_top_cells_fails(tmp_path, capsys):
    layout = db.Layout()
    for name in ("lna", "spare"):
        layout.create_cell(name).shapes(layout.layer(*layers.MET3)).insert(db.DBox(0, 0, 5, 2))
    layout.write(str(tmp_path / "two.gds"))
    code, text = run(capsys, tmp_path / "two.gds", write_currents(tmp_path / "currents.toml"))
    assert code == 1 and "two.gds: expected one top cell, found 2" in text


def test_layout_without_metal_fails(tmp_path, capsys):
    gds = write_layout(tmp_path / "empty.gds", [(layers.POLY, (0, 0, 1, 1))])
    code, text = run(capsys, gds, write_currents(tmp_path / "currents.toml"))
    assert code == 1 and "no metal in lna" in text


def test_missing_currents_fail(tmp_path, capsys):
    gds = write_layout(tmp_path / "wire.gds", [(layers.MET3, (0, 0, 5, 2))], [(layers.MET3, "vss", 1, 1)])
    code, text = run(capsys, gds, tmp_path / "none.toml")
    assert code == 1 and "none.toml: no such currents file" in text


@pytest.mark.parametrize("case, message", [
    ("currents_garbled.toml", "not a currents file"),
    ("currents_no_outn.toml", "[net] needs outn = { ma = ..., corner = ... }"),
    ("currents_no_mkbs.toml", "[device] needs mkbs = { ma = ..., corner = ... }"),
])
def test_garbled_currents_fail(tmp_path, capsys, case, message):
    gds = write_layout(tmp_path / "wire.gds", [(layers.MET3, (0, 0, 5, 2))], [(layers.MET3, "vss", 1, 1)])
    code, text = run(capsys, gds, CASES / case)
    assert code == 1 and f"{case}: {message}" in text


@pytest.mark.parametrize("value", ["-1.0", "nan", "true", '"3 mA"'])
def test_bad_current_values_fail(tmp_path, value):
    path = write_currents(tmp_path / "currents.toml")
    text = path.read_text()
    path.write_text(re.sub(r"^vss = \{ ma = [^,]+", f"vss = {{ ma = {value}", text, flags=re.M))
    assert path.read_text() != text
    with pytest.raises(density.DensityError, match="vss has ma"):
        density.read_currents(path)


TT = {"idd": 5.3732, "vdd_pin": 4.9832, "vss_pin": 5.3732, "ibcg_pin": 0.11, "ibcs_pin": 0.28,
      "mcg": 0.950219, "mcs": 3.97298, "mbg": 0.11, "mbs": 0.28, "mkg": 0.950219, "mkc": 3.97298, "mkbs": 0.28,
      "rkg1": 0.0300018, "rkc1": 0.0299993}
SIZES = {"nf_cg": 45, "nf_bg": 5, "nf_cs": 70, "nf_bs": 5}


def test_tt_currents_agree():
    density.agree(TT, "bench")


def test_current_flowing_the_wrong_way_fails():
    values = TT | {"mcg": -0.95}
    with pytest.raises(density.DensityError, match="mcg is -0.95 mA, flowing the wrong way"):
        density.agree(values, "bench")


@pytest.mark.parametrize("divider", ["rkg1", "rkc1"])
def test_lost_divider_probe_fails(divider):
    """Either divider alone is over the tolerance: 0.6 % of the vdd pin here, 0.50 % at ss_hot."""
    with pytest.raises(density.DensityError, match=r"vdd pin 4.9832 mA against mkg \+ mkc \+ rkg1 \+ rkc1 4.953"):
        density.agree(TT | {divider: 0.0}, "bench")


def test_vdd_pin_without_the_dividers_fails():
    """The vdd pin against the two branches alone, as before the cascodes, is 1.2 % off."""
    values = TT | {"vdd_pin": TT["mcg"] + TT["mcs"]}
    values["idd"] = values["vss_pin"] = values["vdd_pin"] + TT["mbg"] + TT["mbs"]
    with pytest.raises(density.DensityError, match="vdd pin 4.9232 mA against mkg"):
        density.agree(values, "bench")


@pytest.mark.parametrize("step, passes", [(0.9e-3, True), (1.1e-3, False), (-0.9e-3, True), (-1.1e-3, False)])
def test_vdd_pin_sum_at_the_tolerance(step, passes):
    """Mkc and Mcs moved together so the vdd pin sum alone is off by the step."""
    shifted = TT["mcs"] + step * TT["vdd_pin"]
    values = TT | {"mcs": shifted, "mkc": shifted}
    if passes:
        density.agree(values, "bench")
    else:
        with pytest.raises(density.DensityError, match="vdd pin 4.9832 mA against mkg"):
            density.agree(values, "bench")


@pytest.mark.parametrize("cascode, device", [("mkg", "mcg"), ("mkc", "mcs"), ("mkbs", "mbs")])
@pytest.mark.parametrize("step, passes", [(0.9e-3, True), (1.1e-3, False), (-0.9e-3, True), (-1.1e-3, False)])
def test_cascode_against_its_device_at_the_tolerance(cascode, device, step, passes):
    values = TT | {device: TT[device] * (1 + step)}
    if passes:
        density.agree(values, "bench")
    else:
        with pytest.raises(density.DensityError, match=f"{cascode} .* mA against {device} "):
            density.agree(values, "bench")


def test_swapped_cascode_probe_fails():
    """A bench that reads Mkg for Mkc and back keeps the vdd pin sum, but not the cascode law."""
    values = TT | {"mkg": TT["mkc"], "mkc": TT["mkg"]}
    with pytest.raises(density.DensityError, match="mkg 3.973 mA against mcg 0.95022 mA"):
        density.agree(values, "bench")


@pytest.mark.parametrize("pin, device", [("ibcg_pin", "mbg"), ("ibcs_pin", "mkbs")])
def test_pin_current_apart_from_its_replica_fails(pin, device):
    values = TT | {pin: TT[pin] * 1.01}
    with pytest.raises(density.DensityError, match=f"{pin.replace('_', ' ')} .* against {device}"):
        density.agree(values, "bench")


# the second path: branches against the replica ratios times the pin currents

def test_tt_branches_follow_their_replicas():
    lines = density.replica(TT, SIZES, "tt")
    assert "net outp: mkg 0.95022 mA, 0.960 times 0.99 mA from the pins" in lines
    assert "net dg: mcg 0.95022 mA, 0.960 times 0.99 mA from the pins" in lines
    assert "net outn: mkc 3.973 mA, 1.014 times 3.92 mA from the pins" in lines
    assert "net dbs: mbs 0.28 mA, 1.000 times 0.28 mA from the pins" in lines
    assert "net vdd: idd 5.3732 mA, 1.014 times 5.3 mA from the pins" in lines
    assert "net vkg: rkg1 0.030002 mA, a divider, held only by the vdd pin sum" in lines
    assert "device mkbs: mkbs 0.28 mA, 1.000 times 0.28 mA from the pins" in lines
    assert "net g: no DC" in lines and "net in: no DC" in lines
    assert len(lines) == len(density.NET_CURRENT) + len(density.DEVICES)


def test_swapped_branches_fail(monkeypatch):
    for net, figure in (("outp", "mkc"), ("dg", "mcs"), ("x", "mcs"), ("outn", "mkg"), ("dc", "mcg")):
        monkeypatch.setitem(density.NET_CURRENT, net, figure)
    with pytest.raises(density.DensityError, match="net outp: mkc 3.973 mA, 4.013 times 0.99 mA from the pins, "
                                                   "outside 0.8 to 1.6"):
        density.replica(TT, SIZES, "tt")


@pytest.mark.parametrize("net, figure", [("outp", "mkg"), ("dg", "mcg"), ("outn", "mkc"), ("dc", "mcs"),
                                         ("ibcg", "mbg"), ("ibcs", "mkbs"), ("dbs", "mbs")])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_branch_off_by_two_fails(net, figure, factor):
    with pytest.raises(density.DensityError, match=f"net {net}: {figure} .* outside 0.8 to 1.6"):
        density.replica(TT | {figure: TT[figure] * factor}, SIZES, "tt")


@pytest.mark.parametrize("branch", ["cg", "cs"])
@pytest.mark.parametrize("edge, scale, inside", [(0.8, 1.01, True), (0.8, 0.99, False),
                                                 (1.6, 0.99, True), (1.6, 1.01, False)])
def test_branch_at_the_edge_of_the_band(branch, edge, scale, inside):
    """Each branch and its cascode at 1 % inside and 1 % outside each edge of the band."""
    pin, fingers, replica_fingers = density.MIRRORS[branch]
    device, cascode, net = {"cg": ("mcg", "mkg", "outp"), "cs": ("mcs", "mkc", "outn")}[branch]
    current = edge * scale * SIZES[fingers] / SIZES[replica_fingers] * TT[pin]
    values = TT | {device: current, cascode: current}
    if inside:
        density.replica(values, SIZES, "tt")
    else:
        with pytest.raises(density.DensityError, match=f"net {net}: {cascode} .* outside 0.8 to 1.6"):
            density.replica(values, SIZES, "tt")


def test_net_with_no_dc_taking_a_branch_fails(monkeypatch):
    monkeypatch.setitem(density.NET_CURRENT, "g", "mcs")
    with pytest.raises(density.DensityError, match="net g takes mcs .*, but its pins give it no DC"):
        density.replica(TT, SIZES, "tt")


def test_net_that_loses_its_branch_fails(monkeypatch):
    monkeypatch.setitem(density.NET_CURRENT, "dg", None)
    with pytest.raises(density.DensityError, match="net dg takes no DC, but its pins give it 0.99 mA"):
        density.replica(TT, SIZES, "tt")


@pytest.mark.parametrize("figure, have", [(None, "no DC"), ("mkg", "mkg"), ("rkc1", "rkc1")])
def test_divider_net_taking_another_current_fails(monkeypatch, figure, have):
    monkeypatch.setitem(density.NET_CURRENT, "vkg", figure)
    with pytest.raises(density.DensityError, match=f"net vkg takes {have}, not its divider current rkg1"):
        density.replica(TT, SIZES, "tt")


def test_bench_net_unknown_to_the_pins_fails(monkeypatch):
    monkeypatch.setitem(density.NET_CURRENT, "vref", "rkg1")
    with pytest.raises(density.DensityError, match="are not those of the bench"):
        density.replica(TT, SIZES, "tt")


def test_replica_sizes_from_the_netlist(tmp_path):
    netlist = tmp_path / "lna.spice"
    netlist.write_text(".subckt lna in out\n.param nf_cg = 45\n.param nf_cs = 70\n.param nf_bg = 5\n"
                       ".param nf_bs = 5\n.param nf_kbs = 5\n.param w_finger = 5\n.ends\n")
    assert density.replica_sizes(netlist) == SIZES


@pytest.mark.parametrize("text, message", [
    (".param nf_cg = 16\n.param nf_cs = 48\n.param nf_bg = 2\n", "no .param nf_bs"),
    (".param nf_cg = 16\n.param nf_cs = 48\n.param nf_bg = 2\n.param nf_bs = 6\n.param nf_bs = 3\n",
     "nf_bs is given twice"),
    (".param nf_cg = 16\n.param nf_cs = 48\n.param nf_bg = two\n.param nf_bs = 6\n", "nf_bg = two is not a number"),
    (".param nf_cg = 16\n.param nf_cs = 48\n.param nf_bg = 0\n.param nf_bs = 6\n", "nf_bg = 0 is not a finger count"),
])
def test_replica_sizes_missing_or_garbled_fail(tmp_path, text, message):
    netlist = tmp_path / "lna.spice"
    netlist.write_text(text)
    with pytest.raises(density.DensityError, match=re.escape(message)):
        density.replica_sizes(netlist)


def test_replica_sizes_without_netlist_fail(tmp_path):
    with pytest.raises(density.DensityError, match="none.spice: no such netlist"):
        density.replica_sizes(tmp_path / "none.spice")


def test_configuration_without_tt_fails(tmp_path):
    config = tmp_path / "hot.toml"
    config.write_text('[[corner]]\nname = "ff_hot"\nprocess = "ff"\nvdd = 1.89\ntemp = 125\n')
    with pytest.raises(density.DensityError, match="hot.toml: no tt corner"):
        density.simulate(NETLIST, config, tmp_path / "runs")


# the currents file against its own corner tables

def test_good_currents_file_passes():
    nets, devices = density.read_currents(CASES / "currents_good.toml")
    assert nets["vdd"] == density.Current(5.61138, "ff_hot")
    assert nets["dg"] == nets["x"] == devices["mcg"] == density.Current(0.988601, "ff_hot")
    assert nets["outp"] == devices["mkg"] == density.Current(0.988604, "ff_hot")
    assert nets["outn"] == nets["dc"] == devices["mkc"] == devices["mcs"] == density.Current(4.16861, "ff_cold")
    assert nets["vkg"] == density.Current(0.0367229, "ff_cold")
    assert nets["g"].ma == nets["in"].ma == 0


@pytest.mark.parametrize("case, message", [
    ("currents_vdd_zero.toml", "[net] vdd has ma = 0, but vdd carries DC (idd)"),
    ("currents_ibcs_zero.toml", "[net] ibcs has ma = 0, but ibcs carries DC (mkbs)"),
    ("currents_vkc_zero.toml", "[net] vkc has ma = 0, but vkc carries DC (rkc1)"),
    ("currents_vdd_far.toml", "[net] vdd has ma = 2.1, but the largest idd is 5.61138 mA at ff_hot"),
    ("currents_outn_corner.toml", "[net] outn names corner tt, where mkc is 3.97298 mA, not its largest 4.16861 mA"),
    ("currents_sbg_unknown_corner.toml", "[net] sbg names corner ss_warm, which has no [corner.ss_warm] table"),
    ("currents_mcs_at_tt.toml", "[device] mcs has ma = 3.97298, but the largest mcs is 4.16861 mA at ff_cold"),
    ("currents_g_dc.toml", "[net] g has ma = 1, but g carries no DC"),
    ("currents_ff_hot_kirchhoff.toml", "[corner.ff_hot]: vss pin 5.2114 mA against idd 5.6114 mA"),
    ("currents_tt_cascode_apart.toml", "[corner.tt]: mkc 3.973 mA against mcs 3.963 mA"),
    ("currents_ss_hot_no_mcs.toml", "[corner.ss_hot] has no mcs"),
    ("currents_ff_cold_no_rkg1.toml", "[corner.ff_cold] has no rkg1"),
    ("currents_no_corners.toml", "no [corner.NAME] tables"),
    ("currents_no_config.toml", 'no config = "..."'),
])
def test_currents_file_against_itself_fails(case, message):
    with pytest.raises(density.DensityError) as error:
        density.read_currents(CASES / case)
    assert f"{case}: {message}" in str(error.value)


def test_currents_file_with_vdd_zero_stops_the_check(tmp_path, capsys):
    gds = write_layout(tmp_path / "wire.gds", [(layers.MET3, (0, 0, 5, 2))], [(layers.MET3, "vdd", 1, 1)])
    code, text = run(capsys, gds, CASES / "currents_vdd_zero.toml", {})
    assert code == 1 and "vdd has ma = 0, but vdd carries DC" in text


def two_corners(order):
    corners = [("ff_cold", TT | {"mcs": 4.16861, "mkc": 4.16861, "rkg1": 0.0367229, "rkc1": 0.0367198}),
               ("ff_hot", TT | {"mcg": 0.988601, "mkg": 0.988601, "rkg1": 0.0336807, "rkc1": 0.0336782})][::order]
    per_corner = {}
    for name, values in corners:
        values = dict(values)
        values["vdd_pin"] = values["mkg"] + values["mkc"] + values["rkg1"] + values["rkc1"]
        values["idd"] = values["vss_pin"] = values["vdd_pin"] + values["mbg"] + values["mbs"]
        per_corner[name] = values
    return per_corner


@pytest.mark.parametrize("order", [1, -1])
def test_currents_file_largest_in_either_order(tmp_path, order):
    path = tmp_path / "currents.toml"
    density.write_currents(path, two_corners(order), "lna.spice", "lna.toml")
    nets, devices = density.read_currents(path)
    assert nets["outn"] == nets["dc"] == devices["mkc"] == density.Current(4.16861, "ff_cold")
    assert nets["outp"] == nets["dg"] == devices["mcg"] == density.Current(0.988601, "ff_hot")
    assert nets["vkg"] == density.Current(0.0367229, "ff_cold") and nets["vkc"] == density.Current(0.0367198, "ff_cold")
    assert nets["vss"] == density.Current(5.58227, "ff_cold")


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("entry, claim, message", [
    ('outn = { ma = 4.16861, corner = "ff_cold" }', 'outn = { ma = 3.97298, corner = "ff_hot" }',
     "[net] outn has ma = 3.97298, but the largest mkc is 4.16861 mA at ff_cold"),
    ('mcg = { ma = 0.988601, corner = "ff_hot" }', 'mcg = { ma = 0.988601, corner = "ff_cold" }',
     "[device] mcg names corner ff_cold, where mcg is 0.950219 mA, not its largest 0.988601 mA (at ff_hot)"),
    ('vkg = { ma = 0.0367229, corner = "ff_cold" }', 'vkg = { ma = 0.0336807, corner = "ff_hot" }',
     "[net] vkg has ma = 0.0336807, but the largest rkg1 is 0.0367229 mA at ff_cold"),
])
def test_currents_file_claiming_the_smaller_fails(tmp_path, order, entry, claim, message):
    path = tmp_path / "currents.toml"
    density.write_currents(path, two_corners(order), "lna.spice", "lna.toml")
    assert entry in path.read_text()
    path.write_text(path.read_text().replace(entry, claim))
    with pytest.raises(density.DensityError) as error:
        density.read_currents(path)
    assert message in str(error.value)


@pytest.mark.parametrize("scale, passes", [(1 + 0.9e-5, True), (1 + 1.1e-5, False)])
def test_currents_file_rounding(tmp_path, scale, passes):
    """An entry may differ from its corner's figure by the 6-digit rounding of the file, no more."""
    path = tmp_path / "currents.toml"
    density.write_currents(path, two_corners(1), "lna.spice", "lna.toml")
    path.write_text(path.read_text().replace("outn = { ma = 4.16861,", f"outn = {{ ma = {4.16861 * scale!r},"))
    if passes:
        density.read_currents(path)
    else:
        with pytest.raises(density.DensityError, match="outn has ma"):
            density.read_currents(path)


def test_written_file_names_its_configuration(tmp_path):
    path = tmp_path / "currents.toml"
    density.write_currents(path, two_corners(1), "build/netlist/lna.spice", "signoff/lna.toml")
    data = tomllib.loads(path.read_text())
    assert data["config"] == "signoff/lna.toml" and data["netlist"] == "build/netlist/lna.spice"
    assert list(data["corner"]) == ["ff_cold", "ff_hot"]


GOOD_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "ss_low_hot_lv", "ss_low_hot_hv", "ff_low_hot_lv"]


def write_config(path, names):
    path.write_text("".join(f'[[corner]]\nname = "{name}"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n\n' for name in names))
    return path


def test_currents_file_holds_the_corners_of_its_configuration(tmp_path):
    config = write_config(tmp_path / "corners.toml", GOOD_CORNERS[::-1])
    nets, _ = density.read_currents(CASES / "currents_good.toml", config)
    assert nets["vdd"].corner == "ff_hot"


@pytest.mark.parametrize("names, message", [
    (GOOD_CORNERS[:-1], "it adds ff_low_hot_lv"),
    (GOOD_CORNERS + ["ss_warm"], "it lacks ss_warm"),
    (["ss_warm"] + GOOD_CORNERS[1:], "it lacks ss_warm and adds tt"),
])
def test_currents_file_against_other_corners_fails(tmp_path, names, message):
    config = write_config(tmp_path / "corners.toml", names)
    with pytest.raises(density.DensityError, match=f"against the corners of .*corners.toml, {message} "):
        density.read_currents(CASES / "currents_good.toml", config)


def test_check_with_a_missing_configuration_fails(tmp_path, capsys):
    gds = write_layout(tmp_path / "wire.gds", [(layers.MET3, (0, 0, 5, 2))], [(layers.MET3, "vss", 1, 1)])
    code = density.main([str(gds), str(CASES / "currents_good.toml"), "--config", str(tmp_path / "none.toml")])
    assert code == 1
    err = capsys.readouterr().err
    assert "current density: error: " in err and "none.toml" in err


# command line

@pytest.mark.parametrize("argv", [["--help"], ["-h"]])
def test_help(capsys, argv):
    with pytest.raises(SystemExit) as exit:
        density.main(argv)
    assert exit.value.code == 0
    out = capsys.readouterr().out
    assert "usage: python -m lauwin.layout.density" in out and "--simulate NETLIST CONFIG OUT" in out



@pytest.mark.parametrize("argv", [[], ["lna.gds"], ["lna.gds", "currents.toml", "more"],
                                  ["lna.gds", "--simulate", "lna.spice", "lna.toml", "out.toml"],
                                  ["--simulate", "lna.spice", "lna.toml"],
                                  ["--simulate", "lna.spice", "lna.toml", "out.toml", "--config", "lna.toml"]])
def test_wrong_arguments_fail(capsys, argv):
    with pytest.raises(SystemExit) as exit:
        density.main(argv)
    assert exit.value.code == 2
    assert "usage:" in capsys.readouterr().err


# the simulated currents and the built block

@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("currents")
    per_corner, lines = density.simulate(NETLIST, CONFIG, folder / "runs")
    currents = folder / "currents.toml"
    density.write_currents(currents, per_corner, NETLIST, CONFIG)
    return currents, per_corner, lines


@pytest.fixture(scope="module")
def built(tmp_path_factory, simulated):
    gds = tmp_path_factory.mktemp("block") / "lna.gds"
    assert lna.main([str(ROOT / "designs/lna/lna.param"), str(gds)]) == 0
    currents, per_corner, _ = simulated
    return gds, currents, per_corner


@pytest.mark.ngspice
def test_currents_at_every_corner_of_the_configuration(simulated):
    _, per_corner, _ = simulated
    names = [corner.name for corner in limits.read(CONFIG).corners]
    assert list(per_corner) == names
    assert len(names) > len(limits.read(ROOT / "signoff/lna.limits.toml").corners)


@pytest.mark.ngspice
def test_simulated_mirrors_at_tt(simulated):
    """The ratios that the comment on MIRROR_BAND gives, at the sizes of lna.param."""
    _, _, lines = simulated
    assert "net outp: mkg 0.95022 mA, 0.960 times 0.99 mA from the pins" in lines
    assert "net outn: mkc 3.973 mA, 1.014 times 3.92 mA from the pins" in lines


@pytest.mark.ngspice
def test_simulate_with_swapped_branches_fails(monkeypatch, tmp_path, capsys):
    for net, figure in (("outp", "mkc"), ("dg", "mcs"), ("x", "mcs"), ("outn", "mkg"), ("dc", "mcg")):
        monkeypatch.setitem(density.NET_CURRENT, net, figure)
    out = tmp_path / "currents.toml"
    assert density.main(["--simulate", str(NETLIST), str(CONFIG), str(out)]) == 1
    assert "net outp: mkc 3.973 mA, 4.013 times 0.99 mA from the pins, outside 0.8 to 1.6" in capsys.readouterr().err
    assert not out.exists()


def swap_probes(text, first, second):
    swapped = text.replace(f"x{first}.msky", "xswap.msky").replace(f"x{second}.msky", f"x{first}.msky")
    swapped = swapped.replace("xswap.msky", f"x{second}.msky")
    assert swapped.count(f"x{second}.msky") == text.count(f"x{first}.msky") == 1
    return swapped


def swapped_bench(tmp_path, text):
    bench = tmp_path / "benches" / "currents.sp"
    bench.parent.mkdir()
    bench.write_text(text.replace(".include ../lna.param", f".include {ROOT / 'designs/lna/lna.param'}"))
    return bench


@pytest.mark.ngspice
def test_simulate_with_swapped_probes_fails(monkeypatch, tmp_path):
    """A bench that reads both CG devices from the CS ones and back obeys Kirchhoff's law.

    Only the replicas see it.
    """
    text = swap_probes(swap_probes(density.BENCH.read_text(), "mcg", "mcs"), "mkg", "mkc")
    monkeypatch.setattr(density, "BENCH", swapped_bench(tmp_path, text))
    with pytest.raises(density.DensityError, match="net outp: mkg 3.973 mA, 4.013 times 0.99 mA from the pins"):
        density.simulate(NETLIST, CONFIG, tmp_path / "runs")


@pytest.mark.ngspice
def test_simulate_with_one_cascode_probe_swapped_fails(monkeypatch, tmp_path):
    text = swap_probes(density.BENCH.read_text(), "mkg", "mkc")
    monkeypatch.setattr(density, "BENCH", swapped_bench(tmp_path, text))
    with pytest.raises(density.DensityError, match="at tt: mkg 3.973 mA against mcg 0.95022 mA"):
        density.simulate(NETLIST, CONFIG, tmp_path / "runs")


@pytest.mark.ngspice
def test_simulate_with_a_divider_probe_on_rg_fails(monkeypatch, tmp_path):
    text = density.BENCH.read_text()
    assert text.count("xrkc1.rbody") == 1
    monkeypatch.setattr(density, "BENCH", swapped_bench(tmp_path, text.replace("xrkc1.rbody", "xrg.rbody")))
    message = "at tt: vdd pin 4.9832 mA against mkg + mkc + rkg1 + rkc1 4.9532 mA"
    with pytest.raises(density.DensityError, match=re.escape(message)):
        density.simulate(NETLIST, CONFIG, tmp_path / "runs")


@pytest.mark.ngspice
def test_currents_agree_with_the_op_bench(simulated, tmp_path):
    currents, per_corner, _ = simulated
    corner = limits.read(CONFIG).corner("ff_cold")
    deck = tmp_path / "op.sp"
    deck.write_text(spice.bench_deck(ROOT / "designs/lna/benches/op.sp", spice.corner_header(corner), NETLIST))
    spice.run(deck, tmp_path)
    idd = op.figures(tmp_path)["idd_ma"]
    assert math.isclose(per_corner["ff_cold"]["idd"], idd, rel_tol=1e-6)
    nets, devices = density.read_currents(currents, CONFIG)
    assert nets["vss"].ma == nets["vdd"].ma == max(values["idd"] for values in per_corner.values())
    assert nets["outn"] == devices["mkc"] and nets["dc"] == devices["mcs"] and nets["x"] == devices["mcg"]
    assert nets["ibcs"] == devices["mkbs"] and nets["dbs"] == devices["mbs"]


@pytest.mark.ngspice
def test_built_block_nets_are_named(built):
    gds, _, _ = built
    block = density.Block(gds)
    assert set(block.names.values()) == set(density.NET_CURRENT)
    sizes = params.read(ROOT / "designs/lna/lna.param")
    fingers = {"mcg": "nf_cg", "mcs": "nf_cs", "mbg": "nf_bg", "mbs": "nf_bs", "mkg": "nf_kg", "mkc": "nf_kc",
               "mkbs": "nf_kbs"}
    assert {name: len(device["columns"]) - 1 for name, device in block.devices.items()} == \
        {name: int(sizes[count]) for name, count in fingers.items()}


@pytest.mark.ngspice
def test_built_block_within_limits(built, capsys):
    gds, currents, _ = built
    code, text = run(capsys, gds, currents)
    assert code == 0, text
    assert re.search(r"all \d+ wires, stacks and straps within their limits, the closest at 0\.\d\d \(", text), text
