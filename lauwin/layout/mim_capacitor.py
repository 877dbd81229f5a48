"""MiM capacitor (sky130_fd_pr__cap_mim_m3_1) as an array of units on one met3 bottom plate."""

import klayout.db as db

from . import layers
from .part import Part, Pin, cuts, nm, sample_path, shape, um

# The kit's xschem symbol: C = W * L * 2 fF/um2 + (W + L) * 0.38 fF/um per unit
AREA_CAP = 2e-15
EDGE_CAP = 0.38e-15

# Unit side that we use in the block, about 0.815 pF a unit
UNIT = 20.0

# The kit's generator limits units to 2 to 30 um a side, which also keeps them inside the
# aspect ratio of 20 (capm.6).
MIN_SIDE = 2.0
MAX_SIDE = 30.0

# sky130 rules in nm
CAPM_SPACE = 840  # capm.2a
MET3_OVER_CAPM = 140  # capm.3
CAPM_OVER_VIA3 = 140  # capm.4
VIA3 = 200
VIA3_SPACE = 200

# The bottom pin is a met3 strip along the lower edge, held back from the capm edge so that
# via2 landing on it keeps clear of the top plate (capm.8).
STRIP = 1200
STRIP_GAP = 300


def mim_unit_farads(width: float, length: float) -> float:
    return width * length * AREA_CAP + (width + length) * EDGE_CAP


def mim_units(farads: float, width: float = UNIT, length: float = UNIT) -> int:
    """Number of width by length units closest to `farads`, at least one."""
    if farads <= 0:
        raise ValueError(f"capacitance must be positive, not {farads}")
    return max(1, round(farads / mim_unit_farads(width, length)))


def mim_capacitor(layout: db.Layout, name: str, width: float, length: float, columns: int = 1, rows: int = 1) -> Part:
    """`columns` by `rows` cap_mim_m3_1 units of `width` (x) by `length` (y) um, with pins top and bottom.

    The lower left unit's capm starts at the origin. Every unit's top plate is covered with via3
    and one met4 sheet over the whole array joins them, which is the top pin. The bottom pin is
    the met3 strip below the array.
    """
    for count, what in ((columns, "columns"), (rows, "rows")):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"{what} must be a whole number of at least 1, not {count!r}")
    for side, what in ((width, "width"), (length, "length")):
        if not MIN_SIDE <= side <= MAX_SIDE:
            raise ValueError(f"{what} must be from {MIN_SIDE} to {MAX_SIDE} um, not {side}")
    width_nm, length_nm = nm(width, "width"), nm(length, "length")

    cell = layout.create_cell(name)
    pitch_x, pitch_y = width_nm + CAPM_SPACE, length_nm + CAPM_SPACE
    right = columns * pitch_x - CAPM_SPACE
    top = rows * pitch_y - CAPM_SPACE

    # units
    via_x = cuts(CAPM_OVER_VIA3, width_nm - CAPM_OVER_VIA3, VIA3, VIA3_SPACE)
    via_y = cuts(CAPM_OVER_VIA3, length_nm - CAPM_OVER_VIA3, VIA3, VIA3_SPACE)
    for column in range(columns):
        for row in range(rows):
            x0, y0 = column * pitch_x, row * pitch_y
            shape(cell, layers.CAPM, um(x0, y0, x0 + width_nm, y0 + length_nm))
            for x in via_x:
                for y in via_y:
                    shape(cell, layers.VIA3, um(x0 + x, y0 + y, x0 + x + VIA3, y0 + y + VIA3))

    # plates
    bottom = -MET3_OVER_CAPM - STRIP_GAP - STRIP
    shape(cell, layers.MET3, um(-MET3_OVER_CAPM, bottom, right + MET3_OVER_CAPM, top + MET3_OVER_CAPM))
    sheet = um(0, 0, right, top)
    shape(cell, layers.MET4, sheet)

    strip = um(-MET3_OVER_CAPM, bottom, right + MET3_OVER_CAPM, bottom + STRIP)
    return Part(cell, [Pin("top", layers.MET4, sheet), Pin("bottom", layers.MET3, strip)])


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    mim_capacitor(layout, "cap_mim_2x2", UNIT, UNIT, 2, 2)
    layout.write(sample_path("mim_capacitor", "a sample 2 by 2 array of cap_mim_m3_1 units"))
