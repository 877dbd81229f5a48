"""Value of a sky130 res_high_po from its drawn width and length, after the kit's model."""

# Widths with their own model and LVS device, in um
WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)

# Magic reads the body 80 nm shorter at each end and holds what is left to the 0.35 um
# width rule (P+ poly.1a), so the shortest body is 0.51 um rather than the generator's 0.5.
MIN_LENGTH = 0.51

# tt values of the kit's scalable model (libs.tech/combined, continuous/models_resistors.spice)
BODY_SHEET = 325.0
HEAD_SHEET = 345.8312
HEAD_WIDTH_GAIN = 0.1558
LENGTH_GAIN = 0.247
TC1 = 0.514e-3
TC2 = 0.122e-5
TNOM = 30.0

# the layout grid in nm, on which a body length must fall
GRID = 5


def model_name(width: float) -> str:
    return "sky130_fd_pr__res_high_po_" + f"{width:.2f}".replace(".", "p")


def standard_width(width: float) -> float:
    for standard in WIDTHS:
        if abs(width - standard) < 1e-9:
            return standard
    raise ValueError(f"res_high_po comes in widths {', '.join(map(str, WIDTHS))} um, not {width}")


def effective_width(width: float) -> float:
    width = standard_width(width)
    # The kit narrows bodies under 0.69 um for current crowding, in its weff of
    # sky130_fd_pr__res_high_po (continuous/models_resistors.spice).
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
