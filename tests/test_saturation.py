import re
from pathlib import Path

import pytest

from conftest import run_ngspice
from lauwin import limits, spice

ROOT = Path(__file__).resolve().parents[1]
LIMITS = limits.read(ROOT / "signoff/lna.limits.toml")
NETLIST = ROOT / "build/netlist/lna.spice"
PLAIN = ROOT / "tests/cases/saturation_plain.sp"

# the bench prints six digits, and V_DSAT is near 0.08 V, so 1e-4 V still sees a factor of 2 in it
TOLERANCE_V = 1e-4
DEVICE = "@m.xlna.x{}.msky130_fd_pr__nfet_01v8[{}]"


def bench_figures(folder: Path, corner: str) -> dict[str, float]:
    deck = folder / "saturation.sp"
    folder.mkdir(parents=True, exist_ok=True)
    deck.write_text(spice.bench_deck(ROOT / "designs/lna/benches/saturation.sp",
                                     spice.corner_header(LIMITS.corner(corner)), NETLIST))
    return spice.run(deck, folder)


def plain_figures(folder: Path) -> dict[str, float]:
    """What the plain deck printed, read from the kit's tt library section rather than the corner header."""
    folder.mkdir(parents=True, exist_ok=True)
    title, *circuit = PLAIN.read_text().splitlines()
    body = [".param vdd=1.8", f".include {ROOT / 'designs/lna/lna.param'}", f".include {NETLIST}", *circuit]
    text = run_ngspice(folder, title, body)
    return {name: float(value) for name, value in re.findall(r"^(\S+) = (\S+)$", text, re.M)}


DEVICES = ("mcg", "mcs", "mbg", "mbs", "mkg", "mkc", "mkbs")

# drain and source node of each device in the plain deck's print names
NODES = {"mcg": ("v(xlna.dg)", "v(xlna.x)"), "mcs": ("v(xlna.dc)", None), "mbg": ("v(ibcg)", "v(xlna.sbg)"),
         "mbs": ("v(xlna.dbs)", None), "mkg": ("v(outp)", "v(xlna.dg)"), "mkc": ("v(outn)", "v(xlna.dc)"),
         "mkbs": ("v(ibcs)", "v(xlna.dbs)")}


@pytest.mark.ngspice
@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_saturation_margin_reads_every_device(tmp_path, corner):
    figures = bench_figures(tmp_path, corner)
    for device in DEVICES:
        vds, margin = figures[f"{device}_vds_v"], figures[f"{device}_saturation_v"]
        assert 0 < margin < vds, f"{device}: V_DS - V_DSAT of {margin} V against V_DS of {vds} V"


@pytest.mark.ngspice
def test_saturation_margin_agrees_with_a_plain_deck(tmp_path):
    tt = LIMITS.corner("tt")
    assert (tt.process, tt.temp, tt.vdd) == ("tt", 27, 1.8), "the plain deck runs at tt, 27 C and 1.8 V"
    bench = bench_figures(tmp_path / "bench", "tt")
    plain = plain_figures(tmp_path / "plain")

    margins = {}
    for device in DEVICES:
        drain, source = NODES[device]
        nodes = plain[drain] - (plain[source] if source else 0.0)
        vds, vdsat = plain[DEVICE.format(device, "vds")], plain[DEVICE.format(device, "vdsat")]
        # the model's own drain and source resistance takes a few mV off the node voltages
        assert vds == pytest.approx(nodes, abs=0.01), f"{device} of the plain deck is not between its nodes"
        assert vdsat > 10 * TOLERANCE_V
        margins[device] = vds - vdsat
        assert abs(bench[f"{device}_saturation_v"] - margins[device]) < TOLERANCE_V, \
            f"{device}: bench V_DS - V_DSAT {bench[f'{device}_saturation_v']} V against {vds} - {vdsat} V"
        assert abs(bench[f"{device}_vds_v"] - vds) < TOLERANCE_V

    # every margin differs from every other, or a swap of two in the bench would pass
    values = sorted(margins.values())
    assert min(b - a for a, b in zip(values, values[1:])) > 10 * TOLERANCE_V
