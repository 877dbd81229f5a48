import itertools

import klayout.db as db
import pytest

from lauwin.layout import layers
from lauwin.layout.mos import mos

# the block's devices, then the ends of the range the parameter file may reach
CASES = [
    (5.0, 0.15, 8, True),
    (5.0, 0.15, 24, True),
    (5.0, 0.15, 1, False),
    (5.0, 0.15, 3, False),
    (1.0, 0.15, 1, False),
    (1.0, 0.5, 2, True),
    (10.0, 0.15, 64, True),
    (2.505, 0.155, 5, True),
]


# The layout must outlive its cells, so it is kept here for the test that drew them.
LAYOUTS = []


def build(finger_width, length, fingers, dummies):
    layout = db.Layout()
    layout.dbu = 0.001
    LAYOUTS[:] = [layout]
    return mos(layout, "nfet", finger_width, length, fingers, dummies)


def region(part, layer):
    layout = part.cell.layout()
    return db.Region(part.cell.begin_shapes_rec(layout.layer(*layer))).merged()


def box_nm(box):
    return db.Box(round(box.left * 1000), round(box.bottom * 1000), round(box.right * 1000), round(box.top * 1000))


@pytest.mark.parametrize("finger_width, length, fingers, dummies", CASES)
def test_fingers_and_sizes(finger_width, length, fingers, dummies):
    part = build(finger_width, length, fingers, dummies)
    channels = list((region(part, layers.POLY) & region(part, layers.DIFF)).each())

    assert len(channels) == fingers
    for channel in channels:
        assert channel.is_box()
        assert channel.bbox().width() == round(length * 1000)
        assert channel.bbox().height() == round(finger_width * 1000)


@pytest.mark.parametrize("finger_width, length, fingers, dummies", CASES)
def test_dummies_stay_off_the_diffusion(finger_width, length, fingers, dummies):
    part = build(finger_width, length, fingers, dummies)
    loose = region(part, layers.POLY).not_interacting(region(part, layers.DIFF))

    assert loose.count() == (2 if dummies else 0)


@pytest.mark.parametrize("finger_width, length, fingers, dummies", CASES)
def test_pins_on_metal_apart_and_large(finger_width, length, fingers, dummies):
    part = build(finger_width, length, fingers, dummies)

    assert sorted(pin.name for pin in part.pins) == ["d", "g", "s"]
    for pin in part.pins:
        assert pin.layer in (layers.MET1, layers.MET2)
        assert (db.Region(box_nm(pin.box)) - region(part, pin.layer)).is_empty()
        assert box_nm(pin.box).width() >= 800 and box_nm(pin.box).height() >= 800
    for first, second in itertools.combinations(part.pins, 2):
        assert not first.box.overlaps(second.box), (first.name, second.name)


@pytest.mark.parametrize("finger_width, length, fingers, dummies", CASES)
def test_collectors_reach_every_column(finger_width, length, fingers, dummies):
    part = build(finger_width, length, fingers, dummies)
    columns = region(part, layers.LI) & region(part, layers.DIFF).sized(-1)
    source = region(part, layers.MET1).interacting(db.Region(box_nm(part.pin("s")[0].box)))
    drains = region(part, layers.MET1).interacting(region(part, layers.VIA))

    assert columns.count() == fingers + 1
    assert columns.interacting(region(part, layers.MCON) & source).count() == fingers // 2 + 1
    assert columns.interacting(region(part, layers.MCON) & drains).count() == (fingers + 1) // 2
    assert (region(part, layers.VIA) - region(part, layers.MET2)).is_empty()
    assert not source.interacting(region(part, layers.VIA)).count()


@pytest.mark.parametrize("finger_width, length, fingers, dummies", CASES)
def test_on_grid(finger_width, length, fingers, dummies):
    part = build(finger_width, length, fingers, dummies)
    layout = part.cell.layout()

    for index in layout.layer_indexes():
        for shape in part.cell.each_shape(index):
            for point in shape.polygon.each_point_hull():
                assert point.x % 5 == 0 and point.y % 5 == 0, (layout.get_info(index), point)
    for pin in part.pins:
        box = box_nm(pin.box)
        assert all(value % 5 == 0 for value in (box.left, box.bottom, box.right, box.top))


@pytest.mark.parametrize("arguments", [
    dict(finger_width=5.0, fingers=0),
    dict(finger_width=5.0, fingers=-2),
    dict(finger_width=5.0, fingers=2.0),
    dict(finger_width=5.0, length=0.14),
    dict(finger_width=-5.0),
    dict(finger_width=0.0),
    dict(finger_width=5.0025),
    dict(finger_width=5.0, length=0.1525),
])
def test_bad_arguments(arguments):
    layout = db.Layout()
    layout.dbu = 0.001
    with pytest.raises(ValueError):
        mos(layout, "nfet", **arguments)


def pins_of(part):
    return {name: [pin.box for pin in part.pins if pin.name == name] for name in ("d", "g", "s")}


@pytest.mark.parametrize("finger_width", [5.0, 2.5, 2.0])
def test_bars_grow_to_the_height_asked(finger_width):
    layout = db.Layout()
    layout.dbu = 0.001
    plain = pins_of(mos(layout, "plain", finger_width, 0.15, 6, both_ends=True))
    tall = pins_of(mos(layout, "tall", finger_width, 0.15, 6, both_ends=True, bar=2.31))
    for name in ("d", "s"):
        assert tall[name][0].height() >= 2.31 - 1e-9
        assert tall[name][0].height() == pytest.approx(max(2.31, plain[name][0].height()), abs=0.005)

    # gate bars stay clear of the taller drain and source bars, and the device stays symmetric about its split
    drain, source = tall["d"][0], tall["s"][0]
    upper, lower = tall["g"]
    assert upper.bottom >= drain.top + 0.2 - 1e-9 and lower.top <= source.bottom - 0.2 + 1e-9
    axis = (source.top + drain.bottom) / 2
    assert drain.top - axis == pytest.approx(axis - source.bottom) and upper.top - axis == pytest.approx(axis - lower.bottom)


def test_bar_just_under_the_natural_height_changes_nothing():
    layout = db.Layout()
    layout.dbu = 0.001
    natural = pins_of(mos(layout, "plain", 5.0, 0.15, 6, both_ends=True))
    assert pins_of(mos(layout, "under", 5.0, 0.15, 6, both_ends=True, bar=natural["d"][0].height())) == natural
    over = pins_of(mos(layout, "over", 5.0, 0.15, 6, both_ends=True, bar=natural["d"][0].height() + 0.005))
    assert over["d"][0].height() == pytest.approx(natural["d"][0].height() + 0.005)


@pytest.mark.parametrize("arguments, message", [(dict(bar=1.0), "contacted at both ends"),
                                                 (dict(bar=-1.0, both_ends=True), "negative")])
def test_bad_bar(arguments, message):
    layout = db.Layout()
    layout.dbu = 0.001
    with pytest.raises(ValueError, match=message):
        mos(layout, "nfet", 5.0, 0.15, 4, **arguments)
