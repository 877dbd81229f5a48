import re

import klayout.db as db
import pytest

from conftest import run_ngspice
from lauwin.layout import layers
from lauwin.layout.poly_resistor import poly_resistor
from lauwin.resistor import WIDTHS, head_resistance, model_name, res_high_po_length, res_high_po_ohms

# slots across the head and mcon columns by rows, for each width
CUTS = {0.35: (1, 1, 5), 0.69: (1, 1, 5), 1.41: (2, 3, 5), 2.85: (4, 7, 5), 5.73: (8, 15, 5)}


def build(width, length):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, poly_resistor(layout, "res", width, length)


def region(part, layer):
    return db.Region(part.cell.begin_shapes_rec(part.cell.layout().layer(*layer)))


def dbu_box(box):
    return db.Box(round(box.left * 1000), round(box.bottom * 1000), round(box.right * 1000), round(box.top * 1000))


@pytest.mark.parametrize("width, length", [(0.35, 3.05), (5.73, 4.01), (1.41, 0.51)])
def test_body_is_width_by_length(width, length):
    layout, part = build(width, length)
    body = region(part, layers.POLY_RES).merged()
    assert body.count() == 1
    assert body.bbox() == db.Box(0, 0, round(width * 1000), round(length * 1000))
    for layer in (layers.POLY, layers.NPC, layers.PSDM, layers.RPM):
        assert region(part, layer).merged().covering(body).count() == 1, layer


@pytest.mark.parametrize("width", WIDTHS)
def test_each_head_has_its_cuts(width):
    layout, part = build(width, 2.0)
    slots, columns, rows = CUTS[width]
    licon, mcon = region(part, layers.LICON), region(part, layers.MCON)
    assert licon.count() == 2 * slots
    assert mcon.count() == 2 * columns * rows
    for name in ("p", "m"):
        (pin,) = part.pin(name)
        head = db.Region(dbu_box(pin.box))
        assert licon.inside(head).count() == slots, name
        assert mcon.inside(head).count() == columns * rows, name
        for slot in licon.inside(head).each():
            box = slot.bbox()
            assert (box.width(), box.height()) == (190, 2000)
    assert licon.overlapping(region(part, layers.POLY_RES)).is_empty()


def test_pins():
    layout, part = build(5.73, 4.01)
    assert sorted(pin.name for pin in part.pins) == ["m", "p"]
    (p,), (m,) = part.pin("p"), part.pin("m")
    assert p.layer == m.layer == layers.MET1
    metal = region(part, layers.MET1)
    for pin in (p, m):
        assert not metal.covering(db.Region(dbu_box(pin.box))).is_empty()
    assert not p.box.overlaps(m.box)
    assert p.box.top <= 0 and m.box.bottom >= 4.01


@pytest.mark.parametrize("width, length", [(0.35, 19.135), (0.69, 0.965), (2.85, 1.375), (5.73, 4.01)])
def test_on_grid(width, length):
    layout, part = build(width, length)
    for index in layout.layer_indexes():
        for item in part.cell.begin_shapes_rec(index).each():
            for point in item.shape().polygon.transformed(item.trans()).each_point_hull():
                assert point.x % 5 == 0 and point.y % 5 == 0, (layout.get_info(index), point)
    for pin in part.pins:
        box = dbu_box(pin.box)
        assert all(value % 5 == 0 for value in (box.left, box.bottom, box.right, box.top))


@pytest.mark.parametrize("width, length", [(1.0, 2.0), (0.36, 2.0), (0.35, 0.0), (0.35, 0.5), (0.35, 3.052)])
def test_bad_size_raises(width, length):
    with pytest.raises(ValueError):
        build(width, length)


def test_model_names():
    assert [model_name(width) for width in WIDTHS] == [f"sky130_fd_pr__res_high_po_{tag}" for tag in
                                                       ("0p35", "0p69", "1p41", "2p85", "5p73")]


def test_length_for_the_block_resistors():
    assert head_resistance(5.73) == pytest.approx(58.77, abs=0.01)
    assert head_resistance(0.35) == pytest.approx(717.56, abs=0.01)
    assert res_high_po_length(5.73, 300) == pytest.approx(4.01)
    assert res_high_po_length(0.35, 4000) == pytest.approx(3.05)
    assert res_high_po_length(0.35, 20000) == pytest.approx(19.135)
    for width, ohms in ((5.73, 300), (2.85, 300), (1.41, 500), (0.35, 4000), (0.35, 20000)):
        length = res_high_po_length(width, ohms)
        assert round(length * 1000) % 5 == 0
        assert res_high_po_ohms(width, length) == pytest.approx(ohms, rel=2e-3)
    with pytest.raises(ValueError):
        res_high_po_length(0.69, 500)
    with pytest.raises(ValueError):
        res_high_po_length(2.0, 500)


@pytest.mark.ngspice
def test_length_agrees_with_ngspice(tmp_path):
    cases = [(5.73, 300.0), (0.35, 4000.0)]
    body = []
    for index, (width, ohms) in enumerate(cases):
        body += [f"v{index} n{index} 0 0.1", f"xr{index} n{index} 0 0 {model_name(width)} l={res_high_po_length(width, ohms)}"]
    body += [".control", "op", *[f"print v(n{index})/i(v{index})" for index in range(len(cases))], ".endc"]
    printed = run_ngspice(tmp_path, "* res_high_po length check", body)
    found = dict(re.findall(r"v\(n(\d+)\)/i\(v\d+\) = (\S+)", printed))
    assert len(found) == len(cases), printed
    for index, (width, ohms) in enumerate(cases):
        simulated = -float(found[str(index)])
        assert simulated == pytest.approx(res_high_po_ohms(width, res_high_po_length(width, ohms)), rel=5e-4)
        assert simulated == pytest.approx(ohms, rel=2e-3)
