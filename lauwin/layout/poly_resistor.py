"""Precision p+ poly resistor (sky130_fd_pr__res_high_po) with contacted heads."""

import klayout.db as db

from lauwin.resistor import MIN_LENGTH, res_high_po_length, standard_width

from . import layers
from .part import Part, Pin, cuts, nm, sample_path, shape, um, up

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
    width_nm = nm(standard_width(width), "width")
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
    layout.write(sample_path("poly_resistor", "a sample 300 ohm res_high_po of 5.73 um width"))
