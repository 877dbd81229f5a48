"""Count the licon and mcon cuts of every res_high_po head in a built layout.

Magic builds a head contact from poly and rpm alone, so signoff's DRC and LVS pass a head
that has lost its licon. This check stands in for them: every head must hold as many cuts
as the rules fit in it.
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import layers
from .part import read_top

# sky130 rules in nm: licon slots of res_high_po heads, and mcon
SLOT_WIDTH = 190
SLOT_SPACE = 510
POLY_OVER_SLOT = 80
MCON = 170
MCON_SPACE = 190
LI_OVER_MCON = 90


class HeadError(RuntimeError):
    pass


@dataclass
class Head:
    owner: str
    box: db.Box
    across: int
    along: int
    licon: int
    mcon: int

    def fits(self, size: int, space: int, margin: int, span: int) -> int:
        return max(0, (span - 2 * margin + space) // (size + space))

    @property
    def licon_full(self) -> int:
        return self.fits(SLOT_WIDTH, SLOT_SPACE, POLY_OVER_SLOT, self.across)

    @property
    def mcon_full(self) -> int:
        return (self.fits(MCON, MCON_SPACE, LI_OVER_MCON, self.across)
                * self.fits(MCON, MCON_SPACE, LI_OVER_MCON, self.along))

    @property
    def full(self) -> bool:
        return self.licon == self.licon_full and self.mcon == self.mcon_full

    def describe(self, dbu: float) -> str:
        center = self.box.center()
        return (f"{self.owner} head at ({center.x * dbu:.2f}, {center.y * dbu:.2f}) um: "
                f"{self.licon} of {self.licon_full} licon, {self.mcon} of {self.mcon_full} mcon")


def flat_boxes(top: db.Cell, layer: tuple[int, int]) -> list[db.Box]:
    layout = top.layout()
    index = layout.find_layer(*layer)
    if index is None:
        return []
    boxes = []
    for item in top.begin_shapes_rec(index).each():
        boxes.append(item.shape().bbox().transformed(item.trans()))
    return boxes


def owner(top: db.Cell, box: db.Box) -> str:
    for instance in top.each_inst():
        if instance.bbox().contains(box.center()):
            return instance.cell.name
    return top.name


def heads(path: str | Path) -> tuple[list[Head], float]:
    path = Path(path)
    layout, top = read_top(path, HeadError)

    bodies = flat_boxes(top, layers.POLY_RES)
    if not bodies:
        raise HeadError(f"{path}: no res_high_po body (poly_res marker) in {top.name}")
    poly = db.Region(top.begin_shapes_rec(layout.find_layer(*layers.POLY)))
    licons = flat_boxes(top, layers.LICON)
    mcons = flat_boxes(top, layers.MCON)

    found = []
    for body in bodies:
        strips = [polygon.bbox() for polygon in poly.interacting(db.Region(body)).each()]
        if len(strips) != 1:
            raise HeadError(f"{path}: the resistor body at {body} lies in {len(strips)} poly shapes")
        pieces = (db.Region(strips[0]) - db.Region(body)).each()
        ends = [piece.bbox() for piece in pieces]
        if len(ends) != 2:
            raise HeadError(f"{path}: the resistor body at {body} has {len(ends)} heads, not 2")
        for end in ends:
            sideways = end.right <= body.left or end.left >= body.right
            lengthwise, across = (end.width(), end.height()) if sideways else (end.height(), end.width())
            found.append(Head(
                owner(top, end), end, across, lengthwise,
                sum(1 for cut in licons if end.contains(cut.p1) and end.contains(cut.p2)),
                sum(1 for cut in mcons if end.contains(cut.p1) and end.contains(cut.p2)),
            ))
    return found, layout.dbu


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m lauwin.layout.heads",
                                     description="Count the licon and mcon cuts of every res_high_po head.")
    parser.add_argument("layout", help="the built block, such as build/gds/lna.gds")
    args = parser.parse_args(argv)
    try:
        found, dbu = heads(args.layout)
    except HeadError as error:
        print(f"head cuts: error: {error}", file=sys.stderr)
        return 1
    short = [head for head in found if not head.full]
    for head in found:
        print(("ok    " if head.full else "SHORT ") + head.describe(dbu))
    if short:
        print(f"head cuts: {len(short)} of {len(found)} resistor heads short of cuts")
        return 1
    print(f"head cuts: all {len(found)} resistor heads full")
    return 0


if __name__ == "__main__":
    sys.exit(main())
