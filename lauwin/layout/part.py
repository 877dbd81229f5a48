import argparse
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db


@dataclass
class Pin:
    """A terminal of a part: a box in um on a routing layer."""

    name: str
    layer: tuple[int, int]
    box: db.DBox


@dataclass
class Part:
    """A drawn cell with its terminals, in the cell's own coordinates."""

    cell: db.Cell
    pins: list[Pin] = field(default_factory=list)

    def pin(self, name: str) -> list[Pin]:
        found = [pin for pin in self.pins if pin.name == name]
        if not found:
            raise KeyError(f"{self.cell.name} has no pin {name}")
        return found

    @property
    def bbox(self) -> db.DBox:
        return self.cell.dbbox()


def shape(cell: db.Cell, layer: tuple[int, int], box: db.DBox) -> None:
    layout = cell.layout()
    cell.shapes(layout.layer(*layer)).insert(box)


GRID = 5


def nm(value: float, what: str) -> int:
    """A length in um as whole nm, refused when it is off the 5 nm grid."""
    drawn = round(value * 1000)
    if abs(drawn - value * 1000) > 1e-6 or drawn % GRID:
        raise ValueError(f"{what} of {value} um is not on the 5 nm grid")
    return drawn


def um(x1: int, y1: int, x2: int, y2: int) -> db.DBox:
    return db.DBox(x1 / 1000, y1 / 1000, x2 / 1000, y2 / 1000)


def up(value: int) -> int:
    return -(-value // GRID) * GRID


def cuts(start: int, stop: int, size: int, space: int) -> list[int]:
    """Lower edges of as many cuts as fit in [start, stop], centred on the grid."""
    count = (stop - start + space) // (size + space)
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    first = start + (stop - start - span) // 2 // GRID * GRID
    return [first + index * (size + space) for index in range(count)]


def read_top(path: str | Path, error: type[Exception]) -> tuple[db.Layout, db.Cell]:
    """A GDS file and its one top cell. Anything else raises error with the file's name."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such layout (make layout writes it)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise error(f"{path}: unreadable layout ({problem})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise error(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def sample_path(module: str, what: str) -> str:
    """The output path of a primitive's sample run, from its command line."""
    parser = argparse.ArgumentParser(prog=f"python -m lauwin.layout.{module}", description=f"Writes {what} to GDS.")
    parser.add_argument("gds", help="the GDS file to write")
    return parser.parse_args().gds
