"""Layout of the CG-CS balun LNA, drawn from designs/lna/lna.param."""

import math
import sys
from pathlib import Path

import klayout.db as db

from .. import params
from . import layers
from .density import FACTOR, PER_UM
from .guard_ring import CLEARANCE as RING_CLEARANCE
from .guard_ring import guard_ring
from .mim_capacitor import mim_capacitor
from .mos import mos
from .poly_resistor import poly_resistor
from .route import SPACE, WIRE, Board, Placed, pin_center, snap

# The routing runs horizontally in met3 on one track a net and vertically in met4, so two nets
# only cross between those layers. Vertical runs come straight from each pin's via stack. The
# signal nets x, g and ibcg and the Mcs source return get wide sheets of their own instead,
# because a few ohms in them add noise that nothing cancels.
PITCH = 1.0
DEVICE_GAP = 3.0
RING_GAP = 4.0
RING = 1.0
CAP_GAP = 6.0
CLEARANCE = RING_CLEARANCE / 1000
DRAIN_GAP = 0.3
GATE_CLEARANCE = 0.25

# branch and supply currents: met4 run width, drain stack length, tie length
WIDE = 1.6
DRAIN_STACK = 3.0
TIE = 6.0

# Each branch is sized for its mirror ratio times its bias current and this much more, which
# covers the cascoded CS branch at every corner (up to 1.07 times its ratio at the first sizing).
SPREAD = 1.1

# track widths (um), nearest the transistor row first
UPPER_TRACKS = {"g": 8.0, "ibcg": 5.0, "outp": 1.2, "outn": 1.6, "ibcs": 0.8}
LOWER_TRACKS = {"vss": 3.0, "sbg": 0.8, "vkg": WIRE, "vkc": WIRE}
VDD_TRACK = 2.0

# resistors by row, with the nets of their heads p and m
UPPER_RESISTORS = {"rcg": {"p": "outp", "m": "vdd"}, "rcs": {"p": "outn", "m": "vdd"}, "rg": {"p": "ibcs", "m": "g"},
                   "rkg1": {"p": "vkg", "m": "vdd"}, "rkc1": {"p": "vkc", "m": "vdd"}}
LOWER_RESISTORS = {"rb": {"p": "x", "m": "vss"}, "rbr": {"p": "sbg", "m": "vss"},
                   "rkg2": {"p": "vss", "m": "vkg"}, "rkc2": {"p": "vss", "m": "vkc"}}

# A narrow supply head gets a met1 pad across it, tall enough for the cuts that the whole
# supply current needs.
SUPPLIES = ("vdd", "vss")
SUPPLY_PAD = 3.5

# widths of the met4 runs from the capacitors' top plates, and the room between the bypass lanes
CC_STRAP = 8.0
CB_STRAP = 5.0
BYPASS_STRAP = 2.0
LANE_GAP = 1.0

# a run that reaches down to the MIM array, below every track
FAR = 1000.0

PORTS = ["in", "outp", "outn", "ibcg", "ibcs", "vdd", "vss"]


def whole(values: dict, name: str) -> int:
    value = values[name]
    if value != int(value) or value < 1:
        raise params.ParamError(f"{name} must be a whole number of at least 1, not {value:g}")
    return int(value)


def array_shape(count: int) -> tuple[int, int]:
    """Columns and rows of a MIM array, as near square as the count allows."""
    rows = max(divisor for divisor in range(1, math.isqrt(count) + 1) if count % divisor == 0)
    return count // rows, rows


def branch_currents(values: dict) -> dict[str, float]:
    """Largest current of the CG and CS branches in mA, from their mirror ratios."""
    return {"cg": 1000 * values["i_cg_bias"] * whole(values, "nf_cg") / whole(values, "nf_bg") * SPREAD,
            "cs": 1000 * values["i_cs_bias"] * whole(values, "nf_cs") / whole(values, "nf_bs") * SPREAD}


def bar_heights(values: dict) -> dict[str, float]:
    """Least met2 bar height of each branch's devices, since a bar carries the whole device current."""
    return {branch: FACTOR * current / PER_UM[layers.MET2] for branch, current in branch_currents(values).items()}


def shift(x: float, y: float, rotation: int = 0, mirror: bool = False) -> db.DCplxTrans:
    return db.DCplxTrans(1, rotation, mirror, snap(x), snap(y))


def placing(part, left: float, middle: float, rotation: int = 0, mirror: bool = False) -> db.DCplxTrans:
    """The transform that puts a part's bounding box left edge at `left` and its centre at height `middle`."""
    box = shift(0, 0, rotation, mirror) * part.bbox
    return shift(left - box.left, middle - box.center().y, rotation, mirror)


def place_in_row(board: Board, part, nets: dict, left: float, mirror: bool = False) -> Placed:
    """Place a transistor with its left edge at `left`, its diffusion on the row's.

    A mirrored transistor is flipped about its source and drain split, so its source bar lies
    where an unmirrored one has its drain bar.
    """
    flip = db.DCplxTrans()
    if mirror:
        source, drain = part.pin("s")[0].box, part.pin("d")[0].box
        flip = db.DCplxTrans(1, 0, True, 0, source.top + drain.bottom)
    box = flip * part.bbox
    return board.place(part, shift(left - box.left, 0) * flip, nets)


class Router:
    def __init__(self, board: Board, tracks: dict[str, float], widths: dict[str, float]):
        self.board = board
        self.tracks = tracks
        self.widths = widths
        self.reach: dict[str, list[float]] = {net: [] for net in tracks}
        self.reserved: list[db.DBox] = []

    def add_track(self, net: str, y: float, width: float = WIRE) -> None:
        self.tracks[net] = snap(y)
        self.widths[net] = width
        self.reach[net] = []

    def edges(self, net: str) -> tuple[float, float]:
        half = self.widths[net] / 2
        return snap(self.tracks[net] - half), snap(self.tracks[net] + half)

    def blocker(self, box: db.DBox) -> db.DBox | None:
        """The first met4, drawn or reserved, that comes closer to `box` than the spacing and a margin."""
        reach = box.enlarged(SPACE[layers.MET4] + 0.1, SPACE[layers.MET4] + 0.1)
        drawn = (shape for _, layer, shape in self.board.shapes if layer == layers.MET4)
        for shape in list(drawn) + self.reserved:
            if reach.overlaps(shape):
                return shape
        return None

    def drop(self, net: str, at: db.DPoint, layer: tuple[int, int], rows: int = 2, columns: int = 2,
             width: float = WIRE) -> None:
        """Stack from a pin up to met4, then run in met4 to the net's track."""
        if layer != layers.MET4:
            self.board.stack(net, at, layer, layers.MET4, columns=columns, rows=rows)
        self.board.wire(net, layers.MET4, at, db.DPoint(at.x, self.tracks[net]), width)
        self.land(net, at.x, width)

    def drop_box(self, net: str, box: db.DBox, layer: tuple[int, int], width: float, x: float | None = None) -> None:
        """Fill a pin box with cuts up to met4, then run in met4 from its centre (or `x`) to the net's track."""
        self.board.array(net, box, layer, layers.MET4)
        x = pin_center(box).x if x is None else x
        y = self.tracks[net]
        half = width / 2
        self.board.draw(net, layers.MET4, db.DBox(x - half, min(y, box.bottom), x + half, max(y, box.top)))
        self.land(net, x, width)

    def land(self, net: str, x: float, width: float) -> None:
        """Via3 from a met4 run of `width` down onto the net's track."""
        low, high = self.edges(net)
        half = max(width, WIRE) / 2
        self.board.array(net, db.DBox(snap(x - half), low, snap(x + half), high), layers.MET3, layers.MET4)
        self.reach[net] += [snap(x - half), snap(x + half)]

    def finish(self) -> None:
        for net, xs in self.reach.items():
            if xs:
                low, high = self.edges(net)
                self.board.draw(net, layers.MET3, db.DBox(min(xs), low, max(xs), high))


def stack_tracks(start: float, widths: dict[str, float], sense: int) -> dict[str, float]:
    """Track centres from `start` outwards (sense +1 up, -1 down), PITCH apart edge to edge."""
    tracks, edge = {}, start
    for net, width in widths.items():
        tracks[net] = snap(edge + sense * width / 2)
        edge = edge + sense * (width + PITCH)
    return tracks


def landing(net: str, box: db.DBox) -> db.DBox:
    """The met1 that a resistor head is routed from: the head itself, or a pad across a narrow supply head."""
    if net not in SUPPLIES or min(box.width(), box.height()) >= 1.0:
        return box
    center, half = box.center(), SUPPLY_PAD / 2
    if box.height() < box.width():
        return db.DBox(box.left, snap(center.y - half), box.right, snap(center.y + half))
    return db.DBox(snap(center.x - half), box.bottom, snap(center.x + half), box.top)


class Resistors:
    """Rows of resistors, each placed clear of the met4 already drawn or reserved."""

    def __init__(self, board: Board, router: Router, values: dict):
        self.board, self.router, self.values = board, router, values
        self.placed: dict[str, Placed] = {}

    def footprints(self, part, transform: db.DCplxTrans, nets: dict) -> list[db.DBox]:
        """The met4 that each head will take, from its landing to its track (x runs down to the MIM array)."""
        boxes = []
        for pin in part.pins:
            net = nets[pin.name]
            box = landing(net, transform * pin.box)
            if net == "x":
                low, high = box.bottom - FAR, box.top
            elif net in self.router.tracks:
                track_low, track_high = self.router.edges(net)
                low, high = min(box.bottom, track_low), max(box.top, track_high)
            else:
                # vdd, whose track is laid above the finished row
                low, high = box.bottom, box.top
            boxes.append(db.DBox(box.left, low, box.right, high))
        return boxes

    def row(self, specs: dict[str, dict], left: float, middle: float) -> list[Placed]:
        """Place resistors left to right from `left`, each moved on right until its heads' runs are clear."""
        row = []
        for name, nets in specs.items():
            part = poly_resistor(self.board.layout, name, self.values[f"{name}_w"], self.values[f"{name}_l"])
            for _ in range(200):
                transform = placing(part, left, middle, rotation=270)
                clash = next(((mark, found) for mark in self.footprints(part, transform, nets)
                              if (found := self.router.blocker(mark))), None)
                if clash is None:
                    break
                mark, found = clash
                left = snap(left + found.right - mark.left + SPACE[layers.MET4] + 0.2)
            else:
                raise ValueError(f"no place for {name.upper()} in its row clear of the vertical runs")
            placed = self.board.place(part, transform, nets)
            self.placed[name] = placed
            row.append(placed)
            left = snap(max(box.right for box in [placed.bbox()] + self.heads(placed)) + DEVICE_GAP)
        return row

    def heads(self, placed: Placed) -> list[db.DBox]:
        return [landing(placed.nets[pin.name], placed.transform * pin.box) for pin in placed.part.pins]

    def extent(self, row: list[Placed]) -> db.DBox:
        box = db.DBox()
        for placed in row:
            box += placed.bbox()
            for head in self.heads(placed):
                box += head
        return box

    def route(self, row: list[Placed]) -> None:
        """Heads filled with cuts where they are wide enough, each run to its track (x is left to the caller)."""
        for placed in row:
            for pin in placed.part.pins:
                net, box = placed.nets[pin.name], placed.transform * pin.box
                if net == "x":
                    continue
                pad = landing(net, box)
                if pad != box:
                    self.board.draw(net, layers.MET1, pad)
                if min(pad.width(), pad.height()) >= 1.0:
                    self.router.drop_box(net, pad, layers.MET1, min(pad.width(), WIDE))
                else:
                    self.router.drop(net, pin_center(pad), layers.MET1)


def build(values: dict) -> Board:
    layout = db.Layout()
    layout.dbu = 0.001
    board = Board(layout, "lna")
    width, length = values["w_finger"], values["l_gate"]
    bars = bar_heights(values)

    def transistor(name: str, fingers: str, branch: str):
        return mos(layout, name, width, length, whole(values, fingers), both_ends=True, bar=bars[branch])

    # input pair and cascodes in one ring, each cascode mirrored so that its source bar meets its
    # device's drain bar across the gap
    cg = board.place(transistor("mcg", "nf_cg", "cg"), shift(0, 0), {"d": "dg", "g": "ibcg", "s": "x"})
    kg = place_in_row(board, transistor("mkg", "nf_kg", "cg"), {"d": "outp", "g": "vkg", "s": "dg"},
                      cg.bbox().right + DEVICE_GAP, mirror=True)
    kc = place_in_row(board, transistor("mkc", "nf_kc", "cs"), {"d": "outn", "g": "vkc", "s": "dc"},
                      kg.bbox().right + DEVICE_GAP, mirror=True)
    cs = place_in_row(board, transistor("mcs", "nf_cs", "cs"), {"d": "dc", "g": "g", "s": "vss"},
                      kc.bbox().right + DEVICE_GAP)
    pair_ring = board.place(guard_ring(layout, "ring_pair", cg.bbox() + kg.bbox() + kc.bbox() + cs.bbox(), RING),
                            shift(0, 0), {"vss": "vss"})

    # bias replicas beside their devices in the same orientation, Mbg left and Mbs right with its cascode
    step = RING_GAP + RING + CLEARANCE
    mbg = transistor("mbg", "nf_bg", "cg")
    bg = board.place(mbg, shift(pair_ring.bbox().left - step - mbg.bbox.right, 0), {"d": "ibcg", "g": "ibcg", "s": "sbg"})
    bg_ring = board.place(guard_ring(layout, "ring_bg", bg.bbox(), RING), shift(0, 0), {"vss": "vss"})
    bs = place_in_row(board, transistor("mbs", "nf_bs", "cs"), {"d": "dbs", "g": "ibcs", "s": "vss"},
                      pair_ring.bbox().right + step)
    kbs = place_in_row(board, transistor("mkbs", "nf_kbs", "cs"), {"d": "ibcs", "g": "vkc", "s": "dbs"},
                       bs.bbox().right + DEVICE_GAP, mirror=True)
    bs_ring = board.place(guard_ring(layout, "ring_bs", bs.bbox() + kbs.bbox(), RING), shift(0, 0), {"vss": "vss"})

    # tracks above and below the transistor row
    rings = pair_ring.bbox() + bg_ring.bbox() + bs_ring.bbox()
    tracks = stack_tracks(rings.top + 2.0, UPPER_TRACKS, 1) | stack_tracks(rings.bottom - 2.0, LOWER_TRACKS, -1)
    router = Router(board, tracks, dict(UPPER_TRACKS) | dict(LOWER_TRACKS))
    upper_edge = max(router.edges(net)[1] for net in UPPER_TRACKS)
    lower_edge = min(router.edges(net)[0] for net in LOWER_TRACKS)

    # vss: a met3 sheet over the Mcs sources holds the pin, ties the ring below across the
    # whole device and runs on down to the vss track
    source, side = cs.pin("s"), pair_ring.pin("vss")
    vss_pin = db.DBox(source.left, source.bottom, source.right, snap(source.top - DRAIN_GAP / 2))
    board.array("vss", vss_pin, layers.MET2, layers.MET3)
    board.array("vss", db.DBox(source.left, side.bottom, source.right, side.top), layers.MET1, layers.MET3)
    board.draw("vss", layers.MET3, db.DBox(source.left, router.tracks["vss"], source.right, vss_pin.top))
    router.reach["vss"] += [source.left, source.right]

    # x leaves the Mcg sources straight down to the Cin plate, drawn once Cin is placed
    x_source = cg.pin("s")
    x_feed = db.DBox(x_source.left, x_source.bottom, x_source.right, snap(x_source.top - DRAIN_GAP / 2))
    router.reserved.append(db.DBox(x_source.left, x_feed.top - FAR, x_source.right, x_feed.top))

    # gate bars fed along their whole length: g onto its track, ibcg past it onto its own
    for placed in (cs, cg):
        gate, drain = placed.pin("g"), placed.pin("d")
        net = placed.nets["g"]
        floor = snap(max(gate.bottom, drain.top + DRAIN_GAP))
        low, high = router.edges(net)
        board.array(net, db.DBox(gate.left, floor, gate.right, gate.top), layers.MET1, layers.MET2)
        board.draw(net, layers.MET2, db.DBox(gate.left, floor, gate.right, high))
        board.array(net, db.DBox(gate.left, low, gate.right, high), layers.MET2, layers.MET3)
        router.reach[net] += [gate.left, gate.right]

    # dg, dc and dbs: met2 across the gap from each drain bar to its cascode's source bar
    for net, left, right in (("dg", cg.pin("d"), kg.pin("s")), ("dc", kc.pin("s"), cs.pin("d")),
                             ("dbs", bs.pin("d"), kbs.pin("s"))):
        bottom, top = max(left.bottom, right.bottom), min(left.top, right.top)
        board.draw(net, layers.MET2, db.DBox(snap(left.right - 0.5), bottom, snap(right.left + 0.5), top))

    # outputs from the right end of each cascode's drain bar, kept clear of the split above it
    # and of the gate stack below it, which a short cascode has under its drain stack; cuts along
    # the whole bar would add output capacitance
    for placed in (kg, kc):
        drain = placed.pin("d")
        box = db.DBox(max(drain.left, snap(drain.right - DRAIN_STACK)), snap(drain.bottom + GATE_CLEARANCE),
                      drain.right, snap(drain.top - 0.1))
        router.drop_box(placed.nets["d"], box, layers.MET2, WIDE)

    # cascode gates from the left end of their lower bars, down to the bias tracks
    for placed in (kg, kc, kbs):
        gate = placed.pin("g")
        at = db.DPoint(snap(placed.pin("d").left + WIRE / 2), pin_center(gate).y)
        router.drop(placed.nets["g"], at, layers.MET1, rows=1)

    # Mbg is diode connected in met2 over its gate bar, so its drain and gate leave as one stack
    gate, drain = bg.pin("g"), bg.pin("d")
    board.array("ibcg", db.DBox(gate.left, snap(max(gate.bottom, drain.top + DRAIN_GAP)), gate.right, gate.top),
                layers.MET1, layers.MET2)
    board.draw("ibcg", layers.MET2, db.DBox(drain.left, drain.bottom, drain.right, gate.top))
    router.drop("ibcg", pin_center(drain), layers.MET2)
    router.drop("sbg", pin_center(bg.pin("s")), layers.MET2)

    # Mbs gate and Mkbs drain up to ibcs, Mkbs from the right end of its bar
    router.drop("ibcs", pin_center(bs.pin("g")), layers.MET1, rows=1)
    drain = kbs.pin("d")
    router.drop("ibcs", db.DPoint(snap(drain.right - WIRE / 2), pin_center(drain).y), layers.MET2)

    # every vss stack takes the whole supply current
    source = bs.pin("s")
    router.drop_box("vss", db.DBox(source.left, source.bottom, source.right, snap(source.top - DRAIN_GAP / 2)),
                    layers.MET2, WIDE)
    side, x = bs_ring.pin("vss"), pin_center(source).x
    board.array("vss", db.DBox(max(side.left, snap(x - TIE / 2)), side.bottom, min(side.right, snap(x + TIE / 2)), side.top),
                layers.MET1, layers.MET4)
    # The sbg run leaves Mbg through the middle of its ring's lower side, so the ring ties
    # from its left side instead.
    side = bg_ring.transform * bg_ring.part.pin("vss")[2].box
    router.drop_box("vss", side, layers.MET1, WIDE)

    # MIM arrays, mirrored so the bottom-plate strip faces the tracks: Cin under the row, Cc
    # beside it and a column of Cb, Ckg and Ckc beside Cc, whose bottom plates all go to vss
    parts = {}
    for name in ("cin", "cc", "cb", "ckg", "ckc"):
        columns, rows = array_shape(whole(values, f"{name}_n"))
        parts[name] = mim_capacitor(layout, name, values[f"{name}_w"], values[f"{name}_l"], columns, rows)

    def mirrored(name: str) -> db.DBox:
        return shift(0, 0, 0, True) * parts[name].bbox

    lefts = {"cin": 0.0}
    lefts["cc"] = snap(lefts["cin"] + mirrored("cin").width() + CAP_GAP)
    column = snap(lefts["cc"] + mirrored("cc").width() + CAP_GAP)
    lefts |= {name: column for name in ("cb", "ckg", "ckc")}

    def sheet_x(name: str) -> tuple[float, float]:
        sheet = parts[name].pin("top")[0].box
        offset = lefts[name] - mirrored(name).left
        return snap(sheet.left + offset), snap(sheet.right + offset)

    # The g strap leaves Cc at its left edge unless the transistor row reaches over it.
    cc_left, cc_right = sheet_x("cc")
    strap_left = cc_left if cc_left >= rings.right + RING_GAP else snap(cc_right - CC_STRAP)
    if strap_left < rings.right + RING_GAP:
        raise ValueError("the transistor row reaches over Cc, so the g strap can't come up beside it")
    cb_left, cb_right = sheet_x("cb")
    lanes = {}
    for index, name in enumerate(("ckg", "ckc")):
        lane = snap(cb_right + LANE_GAP + index * (BYPASS_STRAP + LANE_GAP))
        lanes[name] = (lane, snap(lane + BYPASS_STRAP))
    cb_tie = (snap(cb_left + 1.0), snap(cb_left + 1.0 + TIE))
    straps = {"g": (strap_left, snap(strap_left + CC_STRAP)), "ibcg": (snap(cb_right - CB_STRAP), cb_right),
              "vss": cb_tie, "vkg": lanes["ckg"], "vkc": lanes["ckc"]}
    for net, (left, right) in straps.items():
        router.reserved.append(db.DBox(left, -FAR, right, router.edges(net)[1]))

    # resistors, turned so that their heads sit left and right: Rcg, Rcs, Rg and the dividers'
    # upper halves above the tracks, right of the rings; Rb, Rbr and the lower halves below them,
    # right of Mcg, so that Rb meets the Cin plate
    resistors = Resistors(board, router, values)
    upper = resistors.row(UPPER_RESISTORS, snap(rings.right + 6.0), snap(upper_edge + 6.0))
    router.add_track("vdd", resistors.extent(upper).top + 2.0 + VDD_TRACK / 2, VDD_TRACK)
    resistors.route(upper)
    lower = resistors.row(LOWER_RESISTORS, snap(cg.bbox().right + 6.0), snap(lower_edge - 5.0))
    resistors.route(lower)

    # capacitors under everything, tops level
    cap_top = snap(resistors.extent(lower).bottom - CAP_GAP)
    caps = {}

    def place_cap(name: str, nets: dict, top: float) -> db.DBox:
        box = mirrored(name)
        caps[name] = board.place(parts[name], shift(lefts[name] - box.left, top - box.top, 0, True), nets)
        return caps[name].bbox()

    place_cap("cin", {"top": "in", "bottom": "x"}, cap_top)
    place_cap("cc", {"top": "g", "bottom": "x"}, cap_top)
    top = cap_top
    for name, net in (("cb", "ibcg"), ("ckg", "vkg"), ("ckc", "vkc")):
        top = snap(place_cap(name, {"top": net, "bottom": "vss"}, top).bottom - CAP_GAP)
    cin_strip = caps["cin"].pin("bottom")

    def on_strip(net: str, left: float, right: float) -> None:
        """Met4 from above down onto the Cin strip, with via3 across it."""
        board.array(net, db.DBox(left, snap(cin_strip.bottom + 0.15), right, snap(cin_strip.top - 0.15)),
                    layers.MET3, layers.MET4)

    # x: the Mcg sources, Rb and Cc all meet the Cin bottom plate directly
    board.array("x", x_feed, layers.MET2, layers.MET4)
    board.draw("x", layers.MET4, db.DBox(x_source.left, cin_strip.center().y, x_source.right, x_feed.top))
    on_strip("x", x_source.left, x_source.right)

    head = resistors.placed["rb"].pin("p")
    board.array("x", head, layers.MET1, layers.MET4)
    board.draw("x", layers.MET4, db.DBox(head.left, cin_strip.center().y, head.right, head.center().y))
    on_strip("x", head.left, head.right)

    # Cc joins Cin through a met3 bridge between their bottom plates
    cin_box, cc_box = caps["cin"].bbox(), caps["cc"].bbox()
    board.draw("x", layers.MET3, db.DBox(cin_box.right - 0.1, cc_box.bottom + 0.5, cc_box.left + 0.1, cc_box.top))

    # Cc's top plate up to the g track
    left, right = straps["g"]
    board.draw("g", layers.MET4, db.DBox(left, caps["cc"].pin("top").center().y, right, router.tracks["g"]))
    router.land("g", snap((left + right) / 2), CC_STRAP)

    # the column's bottom plates joined in met3, and tied to the vss track from Cb's strip
    for upper_cap, lower_cap in (("cb", "ckg"), ("ckg", "ckc")):
        above, below = caps[upper_cap].bbox(), caps[lower_cap].bbox()
        board.draw("vss", layers.MET3, db.DBox(below.left + 0.5, below.top - 0.5, below.right - 0.5, above.bottom + 0.5))
    strip = caps["cb"].pin("bottom")
    left, right = straps["vss"]
    router.drop_box("vss", db.DBox(left, snap(strip.bottom + 0.15), right, snap(strip.top - 0.15)), layers.MET3, 2.0)

    # top plates: Cb's straight up to ibcg, Ckg and Ckc out to their lanes past Cb and up
    left, right = straps["ibcg"]
    board.draw("ibcg", layers.MET4, db.DBox(left, caps["cb"].pin("top").bottom, right, router.tracks["ibcg"]))
    router.land("ibcg", snap((left + right) / 2), CB_STRAP)
    for name in ("ckg", "ckc"):
        sheet, net = caps[name].pin("top"), caps[name].nets["top"]
        left, right = lanes[name]
        board.draw(net, layers.MET4, db.DBox(snap(sheet.right - BYPASS_STRAP), snap(sheet.top - BYPASS_STRAP), right, sheet.top))
        board.draw(net, layers.MET4, db.DBox(left, snap(sheet.top - BYPASS_STRAP), right, router.tracks[net]))
        router.land(net, snap((left + right) / 2), BYPASS_STRAP)
    router.finish()

    # port labels, vss at the Mcs sources
    for net in PORTS:
        if net == "in":
            center = caps["cin"].pin("top").center()
            board.label("in", layers.MET4, db.DBox(center.x - 1, center.y - 1, center.x + 1, center.y + 1))
        elif net == "vss":
            center = pin_center(vss_pin)
            board.label("vss", layers.MET3, db.DBox(center.x - 0.4, center.y - 0.4, center.x + 0.4, center.y + 0.4))
        else:
            y, xs = router.tracks[net], router.reach[net]
            x = snap((min(xs) + max(xs)) / 2)
            board.label(net, layers.MET3, db.DBox(x - 0.4, y - 0.4, x + 0.4, y + 0.4))

    faults = board.check()
    if faults:
        raise RuntimeError("layout has shorts or spacing faults:\n  " + "\n  ".join(faults))
    return board


USAGE = "usage: python -m lauwin.layout.lna PARAM_FILE OUT.gds"
HELP = """
Draws the LNA with the sizes of PARAM_FILE (designs/lna/lna.param) and writes it to OUT.gds,
as make layout does. The layout is refused, and nothing written, where a size is bad or the
drawn nets short or break a spacing rule."""


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if "-h" in argv or "--help" in argv:
        print(USAGE + "\n" + HELP)
        return 0
    if len(argv) != 2:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        values = params.read(argv[0])
        board = build(values)
    except (params.ParamError, ValueError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(argv[1]).parent.mkdir(parents=True, exist_ok=True)
    board.layout.write(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
