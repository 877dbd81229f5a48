"""Precision p+ poly resistor (sky130_fd_pr__res_high_po) with contacted heads."""

import sys

import klayout.db as db

from . import layers
from .part import GRID, Part, Pin, cuts, nm, shape, um, up

# Widths with their own model and LVS device, in um
WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)

# Magic reads the body 80 nm shorter at each end and holds what is left to the 0.35 um
# width rule (P+ poly.1a), so the shortest body is 0.51 um rather than the generator's 0.5.
MIN_LENGTH = 0.51

# tt values of the kit's scalable model (libs.tech/combined, models_resistors.spice)
BODY_SHEET = 325.0
HEAD_SHEET = 345.8312
HEAD_WIDTH_GAIN = 0.1558
LENGTH_GAIN = 0.247
TC1 = 0.514e-3
TC2 = 0.122e-5
TNOM = 30.0

# sky130 rules in nm
SLOT_WIDTH = 190  # licon.1b
SLOT_LENGTH = 2000  # licon.1c
SLOT_SPACE = 510  # licon.2c
POLY_OVER_SLOT = 80  # licon.8a
HEAD = SLOT_LENGTH + POLY_OVER_SLOT
MCON = 170
MCON_SPACE = 190
MET1_OVER_MCON = 90
NPC_OVER_POLY = 95
PSDM_OVER_POLY = 110
RPM_OVER_POLY = 200
RPM_MIN_WIDTH = 1270  # rpm.1a


def model_name(width: float) -> str:
    return "sky130_fd_pr__res_high_po_" + f"{width:.2f}".replace(".", "p")


def _standard(width: float) -> float:
    for standard in WIDTHS:
        if abs(width - standard) < 1e-9:
            return standard
    raise ValueError(f"res_high_po comes in widths {', '.join(map(str, WIDTHS))} um, not {width}")


def effective_width(width: float) -> float:
    width = _standard(width)
    return width - 0.001 - 0.0672 * max(0.69 - width, 0.0)


def head_resistance(width: float) -> float:
    """Both heads together, in ohms; the model lumps them into one series element."""
    return HEAD_SHEET / (effective_width(width) + HEAD_WIDTH_GAIN)


def body_factor(temp: float) -> float:
    return 1 + TC1 * (temp - TNOM) + TC2 * (temp - TNOM) ** 2


def res_high_po_ohms(width: float, length: float, temp: float = 27.0) -> float:
    body = BODY_SHEET * (length + LENGTH_GAIN) / effective_width(width) * body_factor(temp)
    return head_resistance(width) + body


def res_high_po_length(width: float, ohms: float, temp: float = 27.0) -> float:
    """Body length in um, on the 5 nm grid, that gives `ohms` at tt."""
    body = ohms - head_resistance(width)
    length = body * effective_width(width) / (BODY_SHEET * body_factor(temp)) - LENGTH_GAIN
    length = round(length * 1000 / GRID) * GRID / 1000
    if length < MIN_LENGTH:
        raise ValueError(f"{ohms} ohm needs a body of {length} um at width {width}, under the {MIN_LENGTH} um minimum")
    return length






def head(cell: db.Cell, width: int, near: int, far: int) -> db.DBox:
    """Contact stack of one head, from the body's end at `near` out to `far`. Returns its met1 box."""
    bottom, top = min(near, far), max(near, far)
    box = um(0, bottom, width, top)
    shape(cell, layers.LI, box)
    shape(cell, layers.MET1, box)

    # The slots start right at the poly_res edge, as the kit's own heads do. Magic derives the
    # head contact from poly and rpm alone, so a head without slots still passes DRC and LVS.
    # lauwin.layout.heads counts them in the built block instead.
    slot_bottom = near if far > near else near - SLOT_LENGTH
    for x in cuts(POLY_OVER_SLOT, width - POLY_OVER_SLOT, SLOT_WIDTH, SLOT_SPACE):
        shape(cell, layers.LICON, um(x, slot_bottom, x + SLOT_WIDTH, slot_bottom + SLOT_LENGTH))

    for x in cuts(MET1_OVER_MCON, width - MET1_OVER_MCON, MCON, MCON_SPACE):
        for y in cuts(bottom + MET1_OVER_MCON, top - MET1_OVER_MCON, MCON, MCON_SPACE):
            shape(cell, layers.MCON, um(x, y, x + MCON, y + MCON))
    return box


def poly_resistor(layout: db.Layout, name: str, width: float, length: float) -> Part:
    """A res_high_po of a standard `width` and a body `length` in um, with pins p and m.

    The body runs up from the origin, its poly_res marker spanning exactly `length`, which is
    the l that LVS and the model take. Head p sits below the body and head m above it. The
    third terminal of the device is the substrate (or an nwell drawn around it).
    """
    width_nm = nm(_standard(width), "width")
    length_nm = nm(length, "length")
    if length_nm < MIN_LENGTH * 1000:
        raise ValueError(f"length must be at least {MIN_LENGTH} um, not {length}")

    cell = layout.create_cell(name)
    poly = db.Box(0, -HEAD, width_nm, length_nm + HEAD)
    shape(cell, layers.POLY, um(poly.left, poly.bottom, poly.right, poly.top))
    shape(cell, layers.POLY_RES, um(0, 0, width_nm, length_nm))

    # implants and markers
    npc = poly.enlarged(NPC_OVER_POLY, NPC_OVER_POLY)
    shape(cell, layers.NPC, um(npc.left, npc.bottom, npc.right, npc.top))
    psdm = poly.enlarged(PSDM_OVER_POLY, PSDM_OVER_POLY)
    shape(cell, layers.PSDM, um(psdm.left, psdm.bottom, psdm.right, psdm.top))
    side = max(RPM_OVER_POLY, up((RPM_MIN_WIDTH - width_nm + 1) // 2))
    shape(cell, layers.RPM, um(-side, poly.bottom - RPM_OVER_POLY, width_nm + side, poly.top + RPM_OVER_POLY))

    # heads
    p = head(cell, width_nm, 0, -HEAD)
    m = head(cell, width_nm, length_nm, length_nm + HEAD)
    return Part(cell, [Pin("p", layers.MET1, p), Pin("m", layers.MET1, m)])


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    poly_resistor(layout, "res_high_po_5p73", 5.73, res_high_po_length(5.73, 300.0))
    layout.write(sys.argv[1])
