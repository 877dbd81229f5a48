"""Supply current and bias-pin headroom from the op bench."""

from pathlib import Path

from . import MeasureError, data


def idd_ma(supply_current: float) -> float:
    """Current out of the supply's positive terminal, from ngspice's i(V) (into it), in mA."""
    return -supply_current * 1e3


def figures(folder, environ=None) -> dict[str, float]:
    columns = data.read(Path(folder) / "op.data", ("i(vdd)", "v(vdd)", "v(ibcg)", "v(ibcs)"))
    if len(columns["i(vdd)"]) != 1:
        raise MeasureError(f"op.data holds {len(columns['i(vdd)'])} points, not one")
    vdd = columns["v(vdd)"][0]
    return {
        "idd_ma": idd_ma(columns["i(vdd)"][0]),
        "ibcg_headroom_v": float(vdd - columns["v(ibcg)"][0]),
        "ibcs_headroom_v": float(vdd - columns["v(ibcs)"][0]),
    }
