"""The locked limits files: corners and rows, as signoff reads them."""

import math
from dataclasses import dataclass
from pathlib import Path

from lauwin import tomlfile

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("low", "high")


class LimitsError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str | None = None
    cap: str | None = None


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float | None = None
    maximum: float | None = None
    unit: str = ""
    samples: int = 0
    stretch: bool = False

    @property
    def bench(self) -> str:
        return self.figure.split(".", 1)[0]

    def distance(self, value: float) -> float:
        """Signed distance to the limit: at least zero where the row holds."""
        if not math.isfinite(value):
            raise LimitsError(f"{self.name}: {value} is not a figure")
        distances = []
        if self.minimum is not None:
            distances.append(value - self.minimum)
        if self.maximum is not None:
            distances.append(self.maximum - value)
        return min(distances)


@dataclass(frozen=True)
class Limits:
    corners: tuple[Corner, ...]
    rows: tuple[Row, ...]

    def corner(self, name: str) -> Corner:
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise LimitsError(f"no corner {name!r} (have {', '.join(c.name for c in self.corners)})")


def number(table: dict, key: str, where: str) -> float | None:
    value = table.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LimitsError(f"{where}: {key} = {value!r} is not a number")
    return float(value)


def read(path: str | Path) -> Limits:
    path = Path(path)
    data = tomlfile.load(path, LimitsError)

    corners = []
    for index, table in enumerate(data.get("corner", []), 1):
        where = f"{path}: corner {index}"
        try:
            name, process = table["name"], table["process"]
        except KeyError as error:
            raise LimitsError(f"{where}: no {error.args[0]}") from None
        if process not in PROCESSES:
            raise LimitsError(f"{where}: process {process!r} is not one of {', '.join(PROCESSES)}")
        res, cap = table.get("res"), table.get("cap")
        if (res is None) != (cap is None) or (res is not None and (res not in PASSIVES or cap not in PASSIVES)):
            raise LimitsError(f"{where}: res and cap must both be low or high, or both be left out")
        vdd, temp = number(table, "vdd", where), number(table, "temp", where)
        if vdd is None or temp is None:
            raise LimitsError(f"{where}: needs vdd and temp")
        corners.append(Corner(name, process, vdd, temp, res, cap))
    if not corners:
        raise LimitsError(f"{path}: no [[corner]]")

    rows = []
    for index, table in enumerate(data.get("spec", []), 1):
        where = f"{path}: spec {index}"
        if "name" not in table or "figure" not in table:
            raise LimitsError(f"{where}: needs name and figure")
        minimum, maximum = number(table, "min", where), number(table, "max", where)
        if minimum is None and maximum is None:
            raise LimitsError(f"{where}: {table['name']} has neither min nor max")
        rows.append(Row(table["name"], table["figure"], minimum, maximum, table.get("unit", ""),
                        int(table.get("samples", 0)), bool(table.get("stretch", False))))
    return Limits(tuple(corners), tuple(rows))
