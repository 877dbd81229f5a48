"""Layout of the CG-CS balun LNA, drawn from designs/lna/lna.param."""

import math
import sys
from pathlib import Path

import klayout.db as db

from .. import params
from . import layers
from .guard_ring import CLEARANCE as RING_CLEARANCE
from .guard_ring import guard_ring
from .mim_capacitor import mim_capacitor
from .mos import mos
from .poly_resistor import poly_resistor
from .route import WIRE, Board, Placed, pin_center, snap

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

# branch and supply currents: met4 run width, drain stack length, tie length
WIDE = 1.6
DRAIN_STACK = 3.0
TIE = 6.0

# track widths (um), nearest the transistor row first
UPPER_TRACKS = {"g": 8.0, "ibcg": 5.0, "outp": 1.2, "outn": 1.6, "ibcs": 0.8}
LOWER_TRACKS = {"vss": 3.0, "sbg": 0.8}
VDD_TRACK = 2.0

# widths of the met4 runs from the capacitors' top plates
CC_STRAP = 8.0
CB_STRAP = 5.0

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


def shift(x: float, y: float, rotation: int = 0, mirror: bool = False) -> db.DCplxTrans:
    return db.DCplxTrans(1, rotation, mirror, snap(x), snap(y))


def place_at(board: Board, part, nets: dict, left: float, middle: float, rotation: int = 0,
             mirror: bool = False) -> Placed:
    """Place a part with its bounding box's left edge at `left` and its centre at height `middle`."""
    box = shift(0, 0, rotation, mirror) * part.bbox
    return board.place(part, shift(left - box.left, middle - box.center().y, rotation, mirror), nets)


class Router:
    def __init__(self, board: Board, tracks: dict[str, float], widths: dict[str, float]):
        self.board = board
        self.tracks = tracks
        self.widths = widths
        self.reach: dict[str, list[float]] = {net: [] for net in tracks}

    def add_track(self, net: str, y: float, width: float = WIRE) -> None:
        self.tracks[net] = snap(y)
        self.widths[net] = width
        self.reach[net] = []

    def edges(self, net: str) -> tuple[float, float]:
        half = self.widths[net] / 2
        return snap(self.tracks[net] - half), snap(self.tracks[net] + half)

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


def build(values: dict) -> Board:
    layout = db.Layout()
    layout.dbu = 0.001
    board = Board(layout, "lna")
    width, length = values["w_finger"], values["l_gate"]

    # input pair in one ring
    mcg = mos(layout, "mcg", width, length, whole(values, "nf_cg"), both_ends=True)
    mcs = mos(layout, "mcs", width, length, whole(values, "nf_cs"), both_ends=True)
    cg = board.place(mcg, shift(0, 0), {"d": "outp", "g": "ibcg", "s": "x"})
    cs = board.place(mcs, shift(cg.bbox().right + DEVICE_GAP - mcs.bbox.left, 0), {"d": "outn", "g": "g", "s": "vss"})
    pair_ring = board.place(guard_ring(layout, "ring_pair", cg.bbox() + cs.bbox(), RING), shift(0, 0), {"vss": "vss"})

    # bias replicas beside their devices in the same orientation, Mbg left and Mbs right
    step = RING_GAP + RING + CLEARANCE
    mbg = mos(layout, "mbg", width, length, whole(values, "nf_bg"), both_ends=True)
    mbs = mos(layout, "mbs", width, length, whole(values, "nf_bs"), both_ends=True)
    bg = board.place(mbg, shift(pair_ring.bbox().left - step - mbg.bbox.right, 0), {"d": "ibcg", "g": "ibcg", "s": "sbg"})
    bg_ring = board.place(guard_ring(layout, "ring_bg", bg.bbox(), RING), shift(0, 0), {"vss": "vss"})
    bs = board.place(mbs, shift(pair_ring.bbox().right + step - mbs.bbox.left, 0), {"d": "ibcs", "g": "ibcs", "s": "vss"})
    bs_ring = board.place(guard_ring(layout, "ring_bs", bs.bbox(), RING), shift(0, 0), {"vss": "vss"})

    # tracks above and below the transistor row
    rings = pair_ring.bbox() + bg_ring.bbox() + bs_ring.bbox()
    tracks = stack_tracks(rings.top + 2.0, UPPER_TRACKS, 1) | stack_tracks(rings.bottom - 2.0, LOWER_TRACKS, -1)
    router = Router(board, tracks, dict(UPPER_TRACKS) | dict(LOWER_TRACKS))
    upper_edge = max(router.edges(net)[1] for net in UPPER_TRACKS)
    lower_edge = min(router.edges(net)[0] for net in LOWER_TRACKS)

    # resistors, turned so that their heads sit left and right
    left = snap(rings.right + 6.0)
    resistor_row = snap(upper_edge + 6.0)
    resistors = {}
    for name, nets in (("rcg", {"p": "outp", "m": "vdd"}), ("rcs", {"p": "outn", "m": "vdd"}), ("rg", {"p": "ibcs", "m": "g"})):
        part = poly_resistor(layout, name, values[f"{name}_w"], values[f"{name}_l"])
        resistors[name] = place_at(board, part, nets, left, resistor_row, rotation=270)
        left = snap(resistors[name].bbox().right + DEVICE_GAP)
    router.add_track("vdd", max(r.bbox().top for r in resistors.values()) + 2.0 + VDD_TRACK / 2, VDD_TRACK)

    left = snap(rings.right + 6.0)
    lower_row = snap(lower_edge - 5.0)
    for name, nets in (("rb", {"p": "x", "m": "vss"}), ("rbr", {"p": "sbg", "m": "vss"})):
        part = poly_resistor(layout, name, values[f"{name}_w"], values[f"{name}_l"])
        resistors[name] = place_at(board, part, nets, left, lower_row, rotation=270)
        left = snap(resistors[name].bbox().right + DEVICE_GAP)

    # MIM capacitors under everything, mirrored so the bottom-plate strip faces the tracks. Cc
    # and Cb stand in a column right of Cin, Cb the wider, so its plates reach up past Cc.
    cap_top = snap(min(r.bbox().bottom for r in resistors.values() if r.nets["m"] == "vss") - CAP_GAP)
    caps = {}
    left, top = 0.0, cap_top
    for name, nets in (("cin", {"top": "in", "bottom": "x"}), ("cc", {"top": "g", "bottom": "x"}),
                       ("cb", {"top": "ibcg", "bottom": "vss"})):
        columns, rows = array_shape(whole(values, f"{name}_n"))
        part = mim_capacitor(layout, name, values[f"{name}_w"], values[f"{name}_l"], columns, rows)
        box = shift(0, 0, 0, True) * part.bbox
        caps[name] = board.place(part, shift(left - box.left, top - box.top, 0, True), nets)
        if name == "cin":
            left = snap(caps[name].bbox().right + CAP_GAP)
        else:
            top = snap(caps[name].bbox().bottom - CAP_GAP)
    if caps["cb"].bbox().right < caps["cc"].bbox().right + 3.0:
        raise ValueError("Cb must be at least 3 um wider than Cc, so its plates can reach the tracks")
    cin_strip = caps["cin"].pin("bottom")

    def on_strip(net: str, left: float, right: float) -> None:
        """Met4 from above down onto the Cin strip, with via3 across it."""
        board.array(net, db.DBox(left, snap(cin_strip.bottom + 0.15), right, snap(cin_strip.top - 0.15)),
                    layers.MET3, layers.MET4)

    # x: the Mcg sources, Rb and Cc all meet the Cin bottom plate directly
    source = cg.pin("s")
    feed = db.DBox(source.left, source.bottom, source.right, snap(source.top - DRAIN_GAP / 2))
    board.array("x", feed, layers.MET2, layers.MET4)
    board.draw("x", layers.MET4, db.DBox(source.left, cin_strip.center().y, source.right, feed.top))
    on_strip("x", source.left, source.right)

    head = resistors["rb"].pin("p")
    board.array("x", head, layers.MET1, layers.MET4)
    board.draw("x", layers.MET4, db.DBox(head.left, cin_strip.center().y, head.right, head.center().y))
    on_strip("x", head.left, head.right)

    # Cc joins Cin through a met3 bridge between their bottom plates
    cin_box, cc_box = caps["cin"].bbox(), caps["cc"].bbox()
    board.draw("x", layers.MET3, db.DBox(cin_box.right - 0.1, cc_box.bottom + 0.5, cc_box.left + 0.1, cc_box.top))

    # vss: a met3 sheet over the Mcs sources holds the pin, ties the ring below across the
    # whole device and runs on down to the vss track
    source, side = cs.pin("s"), pair_ring.pin("vss")
    vss_pin = db.DBox(source.left, source.bottom, source.right, snap(source.top - DRAIN_GAP / 2))
    board.array("vss", vss_pin, layers.MET2, layers.MET3)
    board.array("vss", db.DBox(source.left, side.bottom, source.right, side.top), layers.MET1, layers.MET3)
    board.draw("vss", layers.MET3, db.DBox(source.left, router.tracks["vss"], source.right, vss_pin.top))
    router.reach["vss"] += [source.left, source.right]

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

    # drains, from the right end of each bar; cuts along the whole bar would add output capacitance
    for placed in (cg, cs):
        drain = placed.pin("d")
        box = db.DBox(snap(drain.right - DRAIN_STACK), snap(drain.bottom + 0.1), drain.right, drain.top)
        router.drop_box(placed.nets["d"], box, layers.MET2, WIDE)

    # replicas; every vss stack takes the whole supply current
    for placed in (bg, bs):
        router.drop(placed.nets["d"], pin_center(placed.pin("d")), layers.MET2)
        router.drop(placed.nets["g"], pin_center(placed.pin("g")), layers.MET1, rows=1)
    router.drop("sbg", pin_center(bg.pin("s")), layers.MET2)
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

    # resistor heads, filled with cuts where they are wide enough
    for name, placed in resistors.items():
        for pin in ("p", "m"):
            net, box = placed.nets[pin], placed.pin(pin)
            if net == "x":
                continue
            # a narrow vss head gets a met1 pad beside it, outside the resistor, for enough cuts
            if net == "vss" and box.height() < 1.0:
                box = db.DBox(box.left, snap(box.center().y - TIE / 4), box.right + TIE / 2, snap(box.center().y + TIE / 4))
                board.draw(net, layers.MET1, box)
            if min(box.width(), box.height()) >= 1.0:
                router.drop_box(net, box, layers.MET1, min(box.width(), 1.6))
            else:
                router.drop(net, pin_center(box), layers.MET1)

    # capacitor plates: Cc's top plate up to the g track at its left, Cb's past Cc at the right
    cc_sheet = caps["cc"].pin("top")
    board.draw("g", layers.MET4, db.DBox(cc_sheet.left, cc_sheet.center().y, cc_sheet.left + CC_STRAP, router.tracks["g"]))
    router.land("g", snap(cc_sheet.left + CC_STRAP / 2), CC_STRAP)
    strip, sheet = caps["cb"].pin("bottom"), caps["cb"].pin("top")
    box = db.DBox(snap(cc_sheet.right - TIE), snap(strip.bottom + 0.15), snap(sheet.right - 1.5), snap(strip.top - 0.15))
    router.drop_box("vss", box, layers.MET3, 2.0, x=snap((cc_sheet.right + sheet.right - 1.0) / 2))
    left = snap(sheet.right - 1.0)
    board.draw("ibcg", layers.MET4, db.DBox(left, sheet.bottom, left + CB_STRAP, router.tracks["ibcg"]))
    router.land("ibcg", snap(left + CB_STRAP / 2), CB_STRAP)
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
