"""Fingered thin-oxide nfet (sky130_fd_pr__nfet_01v8)."""

import klayout.db as db

from . import layers
from .part import GRID, Part, Pin, cuts, nm, sample_path, shape, um, up

# sky130 rules in nm
MIN_LENGTH = 150
MIN_WIDTH = 420
CUT = 170  # licon and mcon
LICON_SPACE = 170
MCON_SPACE = 190
VIA = 150
VIA_SPACE = 170
CONTACT_TO_GATE = 60
DIFF_OVER_CONTACT = 60
POLY_ENDCAP = 130
POLY_TO_DIFF = 80
POLY_OVER_CONTACT = 80
POLY_CONTACT_TO_DIFF = 190
NPC_OVER_CONTACT = 100
LI_OVER_CONTACT = 80
LI_SPACE = 170
MET1_OVER_MCON = 60
MET1_OVER_VIA = 55
MET1_OVER_VIA_END = 85
MET2_OVER_VIA = 85
NSDM_OVER_DIFF = 125

# source and drain column between gates: licon plus its gate spacing on both sides
COLUMN = CUT + 2 * CONTACT_TO_GATE
STRAP = VIA + 2 * MET1_OVER_VIA

# Collectors carry the whole RF current and pins take a 2 by 2 via2 array from the block.
COLLECTOR = 1000
PIN = 800
METAL_GAP = 200

# With the gate contacted at both ends, source and drain share the channel in met2: sources
# below the split, drains above it. A met1 frame joins the two gate bars at the ends.
SPLIT = 300
SIDE = 400


def mos(layout: db.Layout, name: str, finger_width: float, length: float = 0.15, fingers: int = 1,
        dummies: bool = False, both_ends: bool = False, bar: float = 0.0) -> Part:
    """An nfet_01v8 of `fingers` gates of `finger_width` by `length` um, with pins d, g and s.

    The lower left corner of the diffusion is the origin. Source straps run down to a met1 bus
    below the device, drain straps reach a met2 bar over the channel through via1, and the
    gate fingers are joined in poly above the diffusion and contacted up to a met1 bar. The
    body is the p substrate, so a guard ring around the device must tie it.

    With `both_ends` the fingers are contacted below the diffusion as well, the sources reach a
    met2 bar over the lower half of the channel and the drains one over the upper half. Each bar
    is at least `bar` um tall, reaching out past the diffusion where the channel is narrower, and
    the gate contact rows move out with it.
    """
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"fingers must be a whole number of at least 1, not {fingers!r}")
    if finger_width * 1000 < MIN_WIDTH:
        raise ValueError(f"finger width {finger_width} um is under the kit's {MIN_WIDTH / 1000} um")
    if length * 1000 < MIN_LENGTH - 1e-6:
        raise ValueError(f"length {length} um is under the kit's {MIN_LENGTH / 1000} um")
    if both_ends and dummies:
        raise ValueError("dummies tie to the source bus, which a device contacted at both ends has not")
    if bar and not both_ends:
        raise ValueError("only a device contacted at both ends has source and drain bars")
    if bar < 0:
        raise ValueError(f"bar height {bar} um is negative")
    width, gate = nm(finger_width, "finger width"), nm(length, "length")
    least_bar = up(round(bar * 1000))

    # columns, fingers and dummies along x
    pitch = gate + COLUMN
    diff_right = fingers * pitch + COLUMN
    gates = [COLUMN + index * pitch for index in range(fingers)]
    columns = [index * pitch for index in range(fingers + 1)]
    straps = [column + (COLUMN - STRAP) // 2 for column in columns]
    bar_left, bar_right = gates[0], gates[-1] + gate
    short = CUT + 2 * POLY_OVER_CONTACT - (bar_right - bar_left)
    if short > 0:
        bar_left -= up(short // 2)
        bar_right = bar_left + CUT + 2 * POLY_OVER_CONTACT
    pad = max(gate, CUT + 2 * POLY_OVER_CONTACT)
    ends = [-POLY_TO_DIFF - gate, diff_right + POLY_TO_DIFF] if dummies else []
    pads = [end - up((pad - gate) // 2) for end in ends]
    left = min([0, straps[0], bar_left] + pads)
    right = max([diff_right, straps[-1] + STRAP, bar_right] + [x + pad for x in pads])
    narrow = PIN - (right - left)
    if narrow > 0:
        left -= up(narrow // 2)
        right = left + PIN

    # contacts, straps and collectors along y
    licons = cuts(DIFF_OVER_CONTACT, width - DIFF_OVER_CONTACT, CUT, LICON_SPACE)
    li_bottom, li_top = licons[0] - LI_OVER_CONTACT, licons[-1] + CUT + LI_OVER_CONTACT
    mcons = cuts(li_bottom, li_top, CUT, MCON_SPACE)
    strap_bottom, strap_top = mcons[0] - MET1_OVER_MCON, mcons[-1] + CUT + MET1_OVER_MCON
    strap_bottom -= up(max(0, VIA + 2 * MET1_OVER_VIA_END - (strap_top - strap_bottom)) // 2)
    strap_top = max(strap_top, strap_bottom + VIA + 2 * MET1_OVER_VIA_END)
    vias = cuts(strap_bottom + MET1_OVER_VIA_END, strap_top - MET1_OVER_VIA_END, VIA, VIA_SPACE)
    drain_bottom = min(0, vias[0] - MET2_OVER_VIA)
    drain_top = max(width, vias[-1] + VIA + MET2_OVER_VIA)
    drain_bottom -= up(max(0, PIN - (drain_top - drain_bottom)) // 2)
    drain_top = max(drain_top, drain_bottom + PIN)
    middle = (strap_bottom + strap_top) // 2 // GRID * GRID
    if both_ends:
        drain_top = max(drain_top, middle + SPLIT // 2 + least_bar)
    gate_bottom = max(strap_top, drain_top) + METAL_GAP
    gate_cut = max(width + POLY_CONTACT_TO_DIFF, li_top + LI_SPACE + LI_OVER_CONTACT, gate_bottom + MET1_OVER_MCON)
    row_bottom, row_top = gate_cut - POLY_OVER_CONTACT, gate_cut + CUT + POLY_OVER_CONTACT
    source_top = min(strap_bottom, drain_bottom) - METAL_GAP
    tie = source_top - (COLLECTOR + CUT) // 2

    drain_box = (left, drain_bottom, right, drain_top)
    gate_box = (left, gate_bottom, right, max(gate_bottom + PIN, gate_cut + CUT + MET1_OVER_MCON))
    source_box = (left, source_top - COLLECTOR, right, source_top)
    source_vias = drain_vias = vias
    if both_ends:
        source_box = (left, min(0, strap_bottom, middle - SPLIT // 2 - least_bar), right, middle - SPLIT // 2)
        drain_box = (left, middle + SPLIT // 2, right, max(width, strap_top, middle + SPLIT // 2 + least_bar))
        source_vias = [y for y in vias if y + VIA + MET2_OVER_VIA <= source_box[3] and y - MET2_OVER_VIA >= source_box[1]]
        drain_vias = [y for y in vias if y - MET2_OVER_VIA >= drain_box[1] and y + VIA + MET2_OVER_VIA <= drain_box[3]]
        if min(source_box[3] - source_box[1], drain_box[3] - drain_box[1]) < PIN or not source_vias or not drain_vias:
            raise ValueError(f"finger width {finger_width} um is too narrow to split the channel between source and drain")
        low_top = min(strap_bottom, source_box[1]) - METAL_GAP
        low_cut = min(-POLY_CONTACT_TO_DIFF - CUT, li_bottom - LI_SPACE - LI_OVER_CONTACT - CUT,
                      low_top - MET1_OVER_MCON - CUT)
        low_row = (low_cut - POLY_OVER_CONTACT, low_cut + CUT + POLY_OVER_CONTACT)
        low_box = (left - METAL_GAP - SIDE, min(low_top - PIN, low_cut - MET1_OVER_MCON), right + METAL_GAP + SIDE, low_top)
        gate_box = (low_box[0], gate_box[1], low_box[2], gate_box[3])

    cell = layout.create_cell(name)

    def draw(layer, x1, y1, x2, y2):
        shape(cell, layer, um(x1, y1, x2, y2))

    def contact(layer, x, y):
        draw(layer, x, y, x + CUT, y + CUT)

    # diffusion and implant
    draw(layers.DIFF, 0, 0, diff_right, width)
    draw(layers.NSDM, -NSDM_OVER_DIFF, -NSDM_OVER_DIFF, diff_right + NSDM_OVER_DIFF, width + NSDM_OVER_DIFF)

    # source and drain columns
    for column in columns:
        x = column + CONTACT_TO_GATE
        for y in licons:
            contact(layers.LICON, x, y)
        draw(layers.LI, x, li_bottom, x + CUT, li_top)
        for y in mcons:
            contact(layers.MCON, x, y)

    # gate fingers and contact rows
    for x in gates:
        draw(layers.POLY, x, low_row[0] if both_ends else -POLY_ENDCAP, x + gate, row_bottom)
    rows = [(gate_cut, row_bottom, row_top)] + ([(low_cut, *low_row)] if both_ends else [])
    for cut_y, bottom, top in rows:
        draw(layers.POLY, bar_left, bottom, bar_right, top)
        draw(layers.LI, bar_left, bottom, bar_right, top)
        row = cuts(bar_left + POLY_OVER_CONTACT, bar_right - POLY_OVER_CONTACT, CUT, LICON_SPACE)
        for x in row:
            contact(layers.LICON, x, cut_y)
        draw(layers.NPC, row[0] - NPC_OVER_CONTACT, cut_y - NPC_OVER_CONTACT,
             row[-1] + CUT + NPC_OVER_CONTACT, cut_y + CUT + NPC_OVER_CONTACT)
        for x in cuts(bar_left, bar_right, CUT, MCON_SPACE):
            contact(layers.MCON, x, cut_y)
    draw(layers.MET1, *gate_box)
    if both_ends:
        draw(layers.MET1, *low_box)
        for x in (low_box[0], low_box[2] - SIDE):
            draw(layers.MET1, x, low_box[1], x + SIDE, gate_box[3])

    # dummies on field, tied down to the source bus
    for end, pad_left in zip(ends, pads):
        x = pad_left + (pad - CUT) // 2 // GRID * GRID
        draw(layers.POLY, end, tie, end + gate, width + POLY_ENDCAP)
        draw(layers.POLY, pad_left, tie - POLY_OVER_CONTACT, pad_left + pad, tie + CUT + POLY_OVER_CONTACT)
        draw(layers.NPC, x - NPC_OVER_CONTACT, tie - NPC_OVER_CONTACT, x + CUT + NPC_OVER_CONTACT, tie + CUT + NPC_OVER_CONTACT)
        draw(layers.LI, x - LI_OVER_CONTACT, tie - LI_OVER_CONTACT, x + CUT + LI_OVER_CONTACT, tie + CUT + LI_OVER_CONTACT)
        contact(layers.LICON, x, tie)
        contact(layers.MCON, x, tie)

    # source straps and bus, or bar in the split channel
    if both_ends:
        for x in straps[0::2]:
            draw(layers.MET1, x, strap_bottom, x + STRAP, strap_top)
            for y in source_vias:
                draw(layers.VIA, x + MET1_OVER_VIA, y, x + MET1_OVER_VIA + VIA, y + VIA)
        draw(layers.MET2, *source_box)
    else:
        draw(layers.MET1, *source_box)
        for x in straps[0::2]:
            draw(layers.MET1, x, source_top - COLLECTOR, x + STRAP, strap_top)

    # drain straps and bar
    for x in straps[1::2]:
        draw(layers.MET1, x, strap_bottom, x + STRAP, strap_top)
        for y in drain_vias:
            draw(layers.VIA, x + MET1_OVER_VIA, y, x + MET1_OVER_VIA + VIA, y + VIA)
    draw(layers.MET2, *drain_box)

    pins = [Pin("d", layers.MET2, um(*drain_box)), Pin("g", layers.MET1, um(*gate_box)),
            Pin("s", layers.MET2 if both_ends else layers.MET1, um(*source_box))]
    if both_ends:
        pins.append(Pin("g", layers.MET1, um(*low_box)))
    return Part(cell, pins)


if __name__ == "__main__":
    sample = db.Layout()
    sample.dbu = 0.001
    part = mos(sample, "nfet_8x5", 5.0, fingers=8, dummies=True)
    part.cell.write(sample_path("mos", "a sample nfet of 8 fingers of 5 um with dummies"))
