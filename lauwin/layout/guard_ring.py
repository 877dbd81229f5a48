"""Closed p-tap guard ring, the substrate tie of the devices it surrounds."""

import klayout.db as db

from . import layers
from .mos import CUT, LICON_SPACE, MCON_SPACE
from .part import GRID, Part, Pin, cuts, nm, sample_path, shape, um

# The opening keeps 0.3 um from `inner` on every layer. That covers tap to n diffusion (0.27 um)
# with the psdm edge clear of the devices' nsdm, and wide met1 spacing (0.28 um).
CLEARANCE = 300
PSDM_OVER_TAP = 125
MIN_RING = 410  # licon plus 0.12 um of tap on each side


def guard_ring(layout: db.Layout, name: str, inner: db.DBox, ring_width: float = 0.7) -> Part:
    """A tap ring whose opening holds `inner` (um, caller's coordinates), with pin vss on its met1.

    The cell is drawn in the caller's coordinates, so it is placed without a shift. `inner` must
    include the implants of the devices inside.
    """
    if inner.empty() or inner.width() <= 0 or inner.height() <= 0:
        raise ValueError(f"inner box {inner} is empty")
    ring = nm(ring_width, "ring width")
    if ring < MIN_RING:
        raise ValueError(f"ring width {ring_width} um is under {MIN_RING / 1000} um")

    # opening on the grid, never smaller than inner plus clearance
    left = round(inner.left * 1000) // GRID * GRID - CLEARANCE
    bottom = round(inner.bottom * 1000) // GRID * GRID - CLEARANCE
    right = -(-round(inner.right * 1000) // GRID) * GRID + CLEARANCE
    top = -(-round(inner.top * 1000) // GRID) * GRID + CLEARANCE
    outer = (left - ring, bottom - ring, right + ring, top + ring)

    cell = layout.create_cell(name)
    sides = {
        "bottom": (outer[0], outer[1], outer[2], bottom),
        "top": (outer[0], top, outer[2], outer[3]),
        "left": (outer[0], bottom, left, top),
        "right": (right, bottom, outer[2], top),
    }
    for layer in (layers.TAP, layers.LI, layers.MET1):
        for box in sides.values():
            shape(cell, layer, um(*box))
    implant = db.Region(db.Box(*outer).enlarged(PSDM_OVER_TAP, PSDM_OVER_TAP))
    implant -= db.Region(db.Box(left, bottom, right, top).enlarged(-PSDM_OVER_TAP, -PSDM_OVER_TAP))
    cell.shapes(layout.layer(*layers.PSDM)).insert(implant)

    # contacts down the middle of each side, the corners belonging to the top and bottom rows
    margin = (ring - CUT) // 2 // GRID * GRID
    for layer, space in ((layers.LICON, LICON_SPACE), (layers.MCON, MCON_SPACE)):
        for y in (outer[1] + margin, top + margin):
            for x in cuts(outer[0] + margin, outer[2] - margin, CUT, space):
                shape(cell, layer, um(x, y, x + CUT, y + CUT))
        low, high = outer[1] + margin + CUT + space, outer[3] - margin - CUT - space
        for x in (outer[0] + margin, right + margin):
            for y in cuts(low, high, CUT, space):
                shape(cell, layer, um(x, y, x + CUT, y + CUT))

    return Part(cell, [Pin("vss", layers.MET1, um(*box)) for box in sides.values()])


if __name__ == "__main__":
    sample = db.Layout()
    sample.dbu = 0.001
    guard_ring(sample, "ring", db.DBox(0, 0, 10, 6)).cell.write(sample_path("guard_ring", "a sample p-tap ring around a 10 by 6 um box"))
