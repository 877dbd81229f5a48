"""Placement and point-to-point routing of a block, with every shape tagged by its net."""

from dataclasses import dataclass

import klayout.db as db

from . import layers
from .part import Part

GRID = 0.005

# cut size, cut space, enclosure below, enclosure above (um), generous where the rules allow
CUTS = {
    (layers.LI, layers.MET1): (layers.MCON, 0.17, 0.19, 0.08, 0.085),
    (layers.MET1, layers.MET2): (layers.VIA, 0.15, 0.17, 0.085, 0.085),
    (layers.MET2, layers.MET3): (layers.VIA2, 0.20, 0.20, 0.085, 0.09),
    (layers.MET3, layers.MET4): (layers.VIA3, 0.20, 0.20, 0.09, 0.09),
}
STACK = [layers.LI, layers.MET1, layers.MET2, layers.MET3, layers.MET4]

# least spacing between two nets, taken at the wide-metal value where a layer has one
SPACE = {layers.MET1: 0.28, layers.MET2: 0.28, layers.MET3: 0.4, layers.MET4: 0.4}

WIRE = 0.8


def snap(value: float) -> float:
    return round(value / GRID) * GRID


@dataclass
class Placed:
    part: Part
    transform: db.DCplxTrans
    nets: dict[str, str]

    def pin(self, name: str) -> db.DBox:
        """The pin's box in the top cell. A pin drawn as several boxes gives its first (a ring's lower side)."""
        boxes = [self.transform * pin.box for pin in self.part.pin(name)]
        return boxes[0]

    def bbox(self) -> db.DBox:
        return self.transform * self.part.bbox


class Board:
    """A top cell that knows which net each of its metal shapes belongs to."""

    def __init__(self, layout: db.Layout, name: str):
        self.layout = layout
        self.top = layout.create_cell(name)
        self.shapes: list[tuple[str, tuple[int, int], db.DBox]] = []
        self.placed: list[Placed] = []

    def place(self, part: Part, transform: db.DCplxTrans, nets: dict[str, str]) -> Placed:
        unknown = set(nets) - {pin.name for pin in part.pins}
        if unknown:
            raise ValueError(f"{part.cell.name} has no pin {', '.join(sorted(unknown))}")
        self.top.insert(db.DCellInstArray(part.cell.cell_index(), transform))
        placed = Placed(part, transform, nets)
        self.placed.append(placed)
        return placed

    def draw(self, net: str, layer: tuple[int, int], box: db.DBox) -> None:
        box = db.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))
        self.top.shapes(self.layout.layer(*layer)).insert(box)
        self.shapes.append((net, layer, box))

    def wire(self, net: str, layer: tuple[int, int], start: db.DPoint, end: db.DPoint, width: float = WIRE) -> None:
        if start.x != end.x and start.y != end.y:
            raise ValueError(f"wire of {net} from {start} to {end} is not straight")
        half = width / 2
        self.draw(net, layer, db.DBox(min(start.x, end.x) - half, min(start.y, end.y) - half,
                                      max(start.x, end.x) + half, max(start.y, end.y) + half))

    def stack(self, net: str, at: db.DPoint, bottom: tuple[int, int], top: tuple[int, int],
              columns: int = 2, rows: int = 2, pad: float = WIRE) -> None:
        """Via arrays of columns by rows cuts from `bottom` up to `top`, with a pad on every metal.

        Pads on met3 and met4 are at least `pad` square, to meet the wires. Lower pads only
        enclose their cuts, so a stack can land on a narrow bar next to wide metal.
        """
        levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
        sizes = {level: (pad, pad) if level in (layers.MET3, layers.MET4) else (0.0, 0.0) for level in levels}
        for lower, upper in zip(levels, levels[1:]):
            cut, size, space, below, above = CUTS[(lower, upper)]
            span_x = columns * size + (columns - 1) * space
            span_y = rows * size + (rows - 1) * space
            for level, enclosure in ((lower, below), (upper, above)):
                sizes[level] = (max(sizes[level][0], span_x + 2 * enclosure), max(sizes[level][1], span_y + 2 * enclosure))
            first_x, first_y = snap(-span_x / 2), snap(-span_y / 2)
            for i in range(columns):
                for j in range(rows):
                    x = snap(at.x + first_x + i * (size + space))
                    y = snap(at.y + first_y + j * (size + space))
                    self.top.shapes(self.layout.layer(*cut)).insert(db.DBox(x, y, x + size, y + size))
        for level in levels:
            if level not in SPACE:
                continue
            half_x, half_y = (snap(value / 2 + GRID / 2) for value in sizes[level])
            self.draw(net, level, db.DBox(at.x - half_x, at.y - half_y, at.x + half_x, at.y + half_y))

    def array(self, net: str, box: db.DBox, bottom: tuple[int, int], top: tuple[int, int]) -> int:
        """As many cuts as `box` holds on every level from `bottom` up to `top`, with the box on every metal.

        Returns the least cut count of a level, and refuses a box too small for one cut.
        """
        levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
        least = None
        for lower, upper in zip(levels, levels[1:]):
            cut, size, space, below, above = CUTS[(lower, upper)]
            margin = max(below, above) + GRID
            xs = spread(box.left + margin, box.right - margin, size, space)
            ys = spread(box.bottom + margin, box.top - margin, size, space)
            if not xs or not ys:
                raise ValueError(f"{net}: box {box} holds no {cut} cut")
            for x in xs:
                for y in ys:
                    self.top.shapes(self.layout.layer(*cut)).insert(db.DBox(x, y, x + size, y + size))
            least = len(xs) * len(ys) if least is None else min(least, len(xs) * len(ys))
        for level in levels:
            if level in SPACE:
                self.draw(net, level, box)
        return least

    def label(self, net: str, layer: tuple[int, int], box: db.DBox) -> None:
        self.top.shapes(self.layout.layer(*layers.PIN_OF[layer])).insert(box)
        text = db.DText(net, db.DTrans(box.center().x, box.center().y))
        self.top.shapes(self.layout.layer(*layers.LABEL_OF[layer])).insert(text)

    def regions(self) -> dict[tuple[int, int], dict[str, tuple[db.Region, db.Region]]]:
        """Metal by layer and net, as (routing drawn here, metal of the placed parts).

        A part's polygon takes the net of the pin that it touches on the same layer. One that
        touches no pin is a net of its own, so any route that lands on it is reported.
        """
        found: dict = {layer: {} for layer in SPACE}

        def add(layer, net, which, shape):
            found[layer].setdefault(net, (db.Region(), db.Region()))[which].insert(shape)

        for net, layer, box in self.shapes:
            if not isinstance(net, str) or not net:
                raise ValueError(f"shape {box} on {layer} has no net name ({net!r})")
            if layer not in found:
                raise ValueError(f"{net} has a shape on {layer}, which has no spacing rule here")
            if not isinstance(box, db.DBox) or box.empty() or box.width() <= 0 or box.height() <= 0:
                raise ValueError(f"{net} has an empty shape {box} on {layer}")
            add(layer, net, 0, db.Box.from_dbox(box * (1 / self.layout.dbu)))
        for index, placed in enumerate(self.placed):
            trans = (db.CplxTrans(self.layout.dbu).inverted() * placed.transform * db.CplxTrans(self.layout.dbu)).s_trans()
            for layer in SPACE:
                region = db.Region(placed.part.cell.begin_shapes_rec(self.layout.layer(*layer)))
                region.transform(trans)
                region.merge()
                pins = {pin.name: db.Region(db.Box.from_dbox((placed.transform * pin.box) * (1 / self.layout.dbu)))
                        for pin in placed.part.pins if pin.layer == layer}
                for number, polygon in enumerate(region.each()):
                    piece = db.Region(polygon)
                    touched = [name for name, pin in pins.items() if not (piece & pin).is_empty()]
                    nets = {placed.nets.get(name, f"{placed.part.cell.name}.{name}") for name in touched}
                    if len(nets) > 1:
                        raise ValueError(f"{placed.part.cell.name} joins {', '.join(sorted(nets))} on {layer}")
                    net = nets.pop() if nets else f"{placed.part.cell.name}#{index}.{layer[0]}.{number}"
                    add(layer, net, 1, polygon)
        return found

    def check(self) -> list[str]:
        """Shorts and spacing faults on each routing layer, where routing is involved.

        Two nets must keep apart. Shapes of one net must touch or keep apart as well, because
        DRC measures the space between them the same way. Parts are drawn to the rules on their
        own, so metal of parts alone is left to DRC.
        """
        faults = []
        for layer, nets in self.regions().items():
            space = round(SPACE[layer] / self.layout.dbu)
            names = sorted(nets)

            # one net
            for net in names:
                routed = nets[net][0].merged()
                if routed.is_empty():
                    continue
                whole = (nets[net][0] + nets[net][1]).merged()
                involved, rest = whole.interacting(routed), whole.not_interacting(routed)
                pairs = involved.isolated_check(space) + involved.separation_check(rest, space)
                if pairs.count():
                    box = pairs.bbox().to_dtype(self.layout.dbu)
                    faults.append(f"{net} closer than {SPACE[layer]} um to itself on {layer} at {box}")

            # two nets
            for i, first in enumerate(names):
                for second in names[i + 1:]:
                    for a, b in ((nets[first][0], nets[second][0] + nets[second][1]), (nets[first][1], nets[second][0])):
                        a, b = a.merged(), b.merged()
                        if a.is_empty() or b.is_empty():
                            continue
                        if not (a & b).is_empty():
                            box = (a & b).bbox().to_dtype(self.layout.dbu)
                            faults.append(f"{first} and {second} overlap on {layer} at {box}")
                        elif (pairs := a.separation_check(b, space)).count():
                            box = pairs.bbox().to_dtype(self.layout.dbu)
                            faults.append(f"{first} and {second} closer than {SPACE[layer]} um on {layer} at {box}")
        return faults


def spread(start: float, stop: float, size: float, space: float) -> list[float]:
    """Lower edges of as many cuts as fit in [start, stop], centred and on the grid."""
    count = int((stop - start + space) / (size + space) + 1e-9)
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    first = snap(start + (stop - start - span) / 2)
    if first < start - 1e-9:
        first = snap(first + GRID)
        if first + span > stop + 1e-9:
            count -= 1
    return [snap(first + index * (size + space)) for index in range(count)]


def pin_center(box: db.DBox) -> db.DPoint:
    return db.DPoint(snap(box.center().x), snap(box.center().y))

