from pathlib import Path

import pytest

from lauwin import limits, spice

ROOT = Path(__file__).resolve().parents[1]
LIMITS = limits.read(ROOT / "signoff/lna.limits.toml")


@pytest.mark.ngspice
@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_saturation_margin_reads_the_devices(tmp_path, corner):
    deck = tmp_path / "saturation.sp"
    deck.write_text(spice.bench_deck(ROOT / "designs/lna/benches/saturation.sp",
                                     spice.corner_header(LIMITS.corner(corner)), ROOT / "build/netlist/lna.spice"))
    figures = spice.run(deck, tmp_path)
    for device in ("mcg", "mcs"):
        vds, margin = figures[f"{device}_vds_v"], figures[f"{device}_saturation_v"]
        # the model's own drain and source resistance takes a few mV off the node voltages
        assert vds == pytest.approx(figures[f"{device}_nodes_v"], abs=0.01), f"{device} V_DS is not its nodes'"
        assert 0 < margin < vds, f"{device}: V_DS - V_DSAT of {margin} V against V_DS of {vds} V"
