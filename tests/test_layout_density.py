import math
import os
from pathlib import Path

import klayout.db as db
import pytest

from lauwin import limits, spice
from lauwin.layout import density, layers, lna
from lauwin.layout.mos import mos
from lauwin.measure import op

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
NETLIST = ROOT / "build/netlist/lna.spice"
LIMITS = ROOT / "signoff/lna.limits.toml"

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


def write_currents(path, nets=None, devices=None):
    nets = {net: 0.0 for net in density.NET_CURRENT} | (nets or {})
    devices = {device: 0.0 for device in density.DEVICES} | (devices or {})
    lines = ["[net]"] + [f'{net} = {{ ma = {value!r}, corner = "tt" }}' for net, value in nets.items()]
    lines += ["[device]"] + [f'{name} = {{ ma = {value!r}, corner = "tt" }}' for name, value in devices.items()]
    path.write_text("\n".join(lines) + "\n")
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
    labels = [(layers.MET3, "vss", 10, 0.3), (layers.MET3, "vdd", 10, 5.3)][::order]
    code, text = run(capsys, write_layout(tmp_path / "two.gds", wires, labels),
                     write_currents(tmp_path / "currents.toml", {"vss": 2.0, "vdd": 3.0}), {})
    assert code == 0, text
    assert "worst wire: vss met3 wire at (10.00, 0.30) um: 0.600 um, needs 0.441 um" in text
    assert "worst wire: vdd met3 wire at (10.00, 5.45) um: 0.900 um, needs 0.662 um" in text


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
    """Mcg alone, two fingers of 5 um, with outp on its drain bar and ibcg on its gate bar."""
    part = {}

    def device(layout):
        part["mcg"] = mos(layout, "mcg", 5.0, 0.15, fingers=2)
        return part["mcg"]

    gds = write_layout(tmp_path / "mcg.gds", [], parts=[(device, 0, 0)])
    drain, gate = part["mcg"].pin("d")[0].box.center(), part["mcg"].pin("g")[0].box.center()
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cells()[0]
    top.shapes(layout.layer(*layers.MET2_LABEL)).insert(db.DText("outp", db.DTrans(db.DVector(drain))))
    top.shapes(layout.layer(*layers.MET1_LABEL)).insert(db.DText("ibcg", db.DTrans(db.DVector(gate))))
    layout.write(str(gds))
    return gds


@pytest.mark.parametrize("scale, passes", [(0.99, True), (1.01, False)])
def test_inner_strap_carries_two_fingers(tmp_path, capsys, scale, passes):
    limit = 0.26 * density.PER_UM[layers.MET1] / density.FACTOR  # the inner strap's own limit
    currents = write_currents(tmp_path / "currents.toml", devices={"mcg": limit * scale})
    code, text = run(capsys, single_transistor(tmp_path), currents, {"mcg": density.TRANSISTORS["mcg"]})
    assert code == (0 if passes else 1), text
    assert "mcg: worst outp mcg column 2 of 3 met1 strap at (0.58, 2.50) um: 0.260 um" in text
    assert ("OVER outp mcg column 2 of 3 met1 strap" in text) != passes
    assert "column 1 of 3 met1 strap" not in text and "column 3 of 3 met1 strap" not in text


@pytest.mark.parametrize("scale, passes", [(0.99, True), (1.01, False)])
def test_source_bus_carries_the_device(tmp_path, capsys, scale, passes):
    limit = 1.0 * density.PER_UM[layers.MET1] / density.FACTOR  # the 1 um source bus
    currents = write_currents(tmp_path / "currents.toml", devices={"mcg": limit * scale})
    code, text = run(capsys, single_transistor(tmp_path), currents, {"mcg": density.TRANSISTORS["mcg"]})
    assert code == 1, text  # the straps are far over at this current
    assert ("OVER x mcg bar met1 wire" in text) != passes
    assert "mcg: worst x mcg bar met1 wire" in text or "mcg: worst outp mcg column" in text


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
    assert code == 1 and "no transistor cell mcg" in text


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
])
def test_garbled_currents_fail(tmp_path, capsys, case, message):
    gds = write_layout(tmp_path / "wire.gds", [(layers.MET3, (0, 0, 5, 2))], [(layers.MET3, "vss", 1, 1)])
    code, text = run(capsys, gds, CASES / case)
    assert code == 1 and f"{case}: {message}" in text


@pytest.mark.parametrize("value", ["-1.0", "nan", "true", '"3 mA"'])
def test_bad_current_values_fail(tmp_path, value):
    path = write_currents(tmp_path / "currents.toml")
    path.write_text(path.read_text().replace('vss = { ma = 0.0', f"vss = {{ ma = {value}"))
    with pytest.raises(density.DensityError, match="vss has ma"):
        density.read_currents(path)


def test_current_flowing_the_wrong_way_fails():
    values = {"idd": 3.48, "vdd_pin": 3.14, "vss_pin": 3.48, "mcg": -1.01, "mcs": 2.13, "mbg": 0.125, "mbs": 0.215}
    with pytest.raises(density.DensityError, match="mcg is -1.01 mA, flowing the wrong way"):
        density.agree(values, "bench")


def test_currents_that_break_kirchhoff_fail():
    values = {"idd": 3.48, "vdd_pin": 3.14, "vss_pin": 3.48, "mcg": 1.01 / 16, "mcs": 2.13, "mbg": 0.125, "mbs": 0.215}
    with pytest.raises(density.DensityError, match="vdd pin 3.14 mA against mcg \\+ mcs"):
        density.agree(values, "bench")


# the built block and its currents

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("block")
    gds = folder / "lna.gds"
    assert lna.main([str(ROOT / "designs/lna/lna.param"), str(gds)]) == 0
    per_corner = density.simulate(NETLIST, LIMITS, folder / "currents")
    currents = folder / "currents.toml"
    density.write_currents(currents, per_corner, NETLIST)
    return gds, currents, per_corner


@pytest.mark.ngspice
def test_currents_agree_with_the_op_bench(built, tmp_path):
    _, currents, per_corner = built
    corner = limits.read(LIMITS).corner("ff_cold")
    deck = tmp_path / "op.sp"
    deck.write_text(spice.bench_deck(ROOT / "designs/lna/benches/op.sp", spice.corner_header(corner), NETLIST))
    spice.run(deck, tmp_path)
    idd = op.figures(tmp_path)["idd_ma"]
    assert math.isclose(per_corner["ff_cold"]["idd"], idd, rel_tol=1e-6)
    nets, devices = density.read_currents(currents)
    assert nets["vss"].ma == nets["vdd"].ma == max(values["idd"] for values in per_corner.values())
    assert nets["outn"] == devices["mcs"] and nets["x"] == devices["mcg"]


@pytest.mark.ngspice
def test_built_block_nets_are_named(built):
    gds, _, _ = built
    block = density.Block(gds)
    assert set(block.names.values()) == set(density.NET_CURRENT)
    assert {name: len(device["columns"]) - 1 for name, device in block.devices.items()} == \
        {"mcg": 16, "mcs": 48, "mbg": 2, "mbs": 6}


@pytest.mark.ngspice
def test_built_block_within_limits(built, capsys):
    gds, currents, _ = built
    code, text = run(capsys, gds, currents)
    assert code == 0, text
