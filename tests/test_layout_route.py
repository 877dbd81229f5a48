import klayout.db as db
import pytest

from lauwin.layout import layers
from lauwin.layout.part import Part, Pin, shape
from lauwin.layout.route import SPACE, Board, snap, spread


def board():
    layout = db.Layout()
    layout.dbu = 0.001
    return Board(layout, "top")


def two_wires(gap, layer=layers.MET3, first="a", second="b"):
    test = board()
    test.wire(first, layer, db.DPoint(0, 0), db.DPoint(10, 0))
    y = snap(0.8 + gap)
    test.wire(second, layer, db.DPoint(0, y), db.DPoint(10, y))
    return test.check()


@pytest.mark.parametrize("layer", [layers.MET1, layers.MET2, layers.MET3, layers.MET4])
def test_spacing_just_inside_and_just_outside(layer):
    assert two_wires(SPACE[layer], layer) == []
    faults = two_wires(SPACE[layer] - 0.005, layer)
    assert len(faults) == 1 and "closer than" in faults[0]


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_short_is_found_in_either_order(first, second):
    faults = two_wires(-0.2, first=first, second=second)
    assert len(faults) == 1 and "a and b overlap" in faults[0]


def test_same_net_may_touch():
    assert two_wires(-0.2, first="a", second="a") == []
    assert two_wires(0.0, first="a", second="a") == []


@pytest.mark.parametrize("layer", [layers.MET1, layers.MET2, layers.MET3, layers.MET4])
def test_same_net_spacing_just_inside_and_just_outside(layer):
    assert two_wires(SPACE[layer], layer, "a", "a") == []
    faults = two_wires(SPACE[layer] - 0.005, layer, "a", "a")
    assert len(faults) == 1 and "a closer than" in faults[0] and "to itself" in faults[0]


def test_same_net_route_near_its_own_part_pin():
    def near(gap):
        test = board()
        test.place(part_with_loose_metal(test.layout), db.DCplxTrans(), {"p": "a"})
        test.wire("a", layers.MET1, db.DPoint(-5, 1.4 + gap), db.DPoint(1, 1.4 + gap))
        return test.check()

    assert near(SPACE[layers.MET1]) == []
    faults = near(SPACE[layers.MET1] - 0.005)
    assert len(faults) == 1 and "to itself" in faults[0]


def test_same_net_metal_of_parts_alone_is_left_to_drc():
    test = board()
    cell = test.layout.create_cell("pads")
    shape(cell, layers.MET1, db.DBox(0, 0, 1, 1))
    shape(cell, layers.MET1, db.DBox(1.1, 0, 2, 1))
    part = Part(cell, [Pin("p", layers.MET1, db.DBox(0, 0, 1, 1)), Pin("m", layers.MET1, db.DBox(1.1, 0, 2, 1))])
    test.place(part, db.DCplxTrans(), {"p": "a", "m": "a"})
    test.wire("b", layers.MET1, db.DPoint(0, 5), db.DPoint(2, 5))
    assert test.check() == []


@pytest.mark.parametrize("garble, message", [
    (("", layers.MET3, db.DBox(0, 0, 1, 1)), "no net name"),
    ((None, layers.MET3, db.DBox(0, 0, 1, 1)), "no net name"),
    (("a", layers.LI, db.DBox(0, 0, 1, 1)), "no spacing rule"),
    (("a", layers.MET3, db.DBox(0, 0, 0, 1)), "empty shape"),
    (("a", layers.MET3, db.DBox()), "empty shape"),
    (("a", layers.MET3, "0,0;1,1"), "empty shape"),
])
def test_garbled_shapes_are_refused(garble, message):
    test = board()
    test.wire("a", layers.MET3, db.DPoint(0, 0), db.DPoint(10, 0))
    test.shapes.append(garble)
    with pytest.raises(ValueError, match=message):
        test.check()


def test_bent_wire_is_refused():
    with pytest.raises(ValueError, match="not straight"):
        board().wire("a", layers.MET3, db.DPoint(0, 0), db.DPoint(1, 1))


def part_with_loose_metal(layout):
    cell = layout.create_cell("part")
    shape(cell, layers.MET1, db.DBox(0, 0, 1, 1))
    shape(cell, layers.MET1, db.DBox(3, 0, 4, 1))
    return Part(cell, [Pin("p", layers.MET1, db.DBox(0, 0, 1, 1))])


def test_route_on_a_part_pin_takes_its_net():
    test = board()
    test.place(part_with_loose_metal(test.layout), db.DCplxTrans(1, 0, False, 10, 0), {"p": "a"})
    test.stack("a", db.DPoint(10.5, 0.5), layers.MET1, layers.MET2, columns=1, rows=1)
    assert test.check() == []


def test_route_on_unpinned_part_metal_is_a_short():
    test = board()
    test.place(part_with_loose_metal(test.layout), db.DCplxTrans(1, 0, False, 10, 0), {"p": "a"})
    test.stack("a", db.DPoint(13.5, 0.5), layers.MET1, layers.MET2, columns=1, rows=1)
    faults = test.check()
    assert len(faults) == 1 and "overlap" in faults[0]


def test_part_pins_on_two_nets_joined_by_metal_are_refused():
    test = board()
    cell = test.layout.create_cell("joined")
    shape(cell, layers.MET1, db.DBox(0, 0, 4, 1))
    part = Part(cell, [Pin("p", layers.MET1, db.DBox(0, 0, 1, 1)), Pin("m", layers.MET1, db.DBox(3, 0, 4, 1))])
    test.place(part, db.DCplxTrans(), {"p": "a", "m": "b"})
    with pytest.raises(ValueError, match="joins a, b"):
        test.check()


def test_unknown_pin_is_refused():
    test = board()
    with pytest.raises(ValueError, match="no pin q"):
        test.place(part_with_loose_metal(test.layout), db.DCplxTrans(), {"q": "a"})


def test_stack_encloses_every_cut():
    test = board()
    test.stack("a", db.DPoint(0, 0), layers.MET1, layers.MET4)
    top = test.top
    for cut, below, above in ((layers.VIA, layers.MET1, layers.MET2), (layers.VIA2, layers.MET2, layers.MET3),
                              (layers.VIA3, layers.MET3, layers.MET4)):
        cuts = db.Region(top.begin_shapes_rec(test.layout.layer(*cut)))
        assert cuts.count() == 4
        for metal in (below, above):
            plate = db.Region(top.begin_shapes_rec(test.layout.layer(*metal)))
            assert (cuts - plate.sized(-50)).is_empty()


def test_array_fills_the_box_and_encloses_every_cut():
    test = board()
    least = test.array("a", db.DBox(0, 0, 3, 1), layers.MET1, layers.MET3)
    top = test.top
    vias = db.Region(top.begin_shapes_rec(test.layout.layer(*layers.VIA)))
    assert vias.count() == 9 * 3 and least == 7 * 2
    for cut in (layers.VIA, layers.VIA2):
        cuts = db.Region(top.begin_shapes_rec(test.layout.layer(*cut)))
        inside = db.Region(db.Box(0, 0, 3000, 1000)).sized(-85)
        assert (cuts - inside).is_empty()
    assert test.check() == []


def test_array_refuses_a_box_too_small_for_one_cut():
    with pytest.raises(ValueError, match="holds no"):
        board().array("a", db.DBox(0, 0, 3, 0.3), layers.MET2, layers.MET3)


@pytest.mark.parametrize("start, stop", [(0.0, 1.0), (0.1, 2.37), (0.003, 0.5)])
def test_spread_stays_inside_its_span(start, stop):
    edges = spread(start, stop, 0.2, 0.2)
    assert edges and edges[0] >= start - 1e-9 and edges[-1] + 0.2 <= stop + 1e-9
