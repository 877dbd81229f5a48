import math
import tomllib
from pathlib import Path

import pytest

from lauwin import spice
from lauwin.layout import penalty

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
CONFIG = ROOT / "signoff/lna.toml"


def corner_names(path):
    """The corners of a signoff configuration, those of the file it includes first, read apart from penalty."""
    data = tomllib.loads(path.read_text())
    included = corner_names(ROOT / data["include"]) if "include" in data else []
    return included + [corner["name"] for corner in data.get("corner", [])]


CORNERS = corner_names(CONFIG)


@pytest.fixture(scope="module")
def network():
    return penalty.read(CASES / "penalty_network.spice")


def test_series(network):
    resistors, _ = network
    assert penalty.resistance(resistors, "s", {"s__1"}, {"s__3"}) == pytest.approx((30.0, 30.0))


def test_parallel(network):
    resistors, _ = network
    assert penalty.resistance(resistors, "p", {"p__1"}, {"p__2"}) == pytest.approx((20.0, 20.0))


@pytest.mark.parametrize("first, second", [("b__in", "b__out"), ("b__out", "b__in")])
def test_bridge_either_way(network, first, second):
    resistors, _ = network
    joined, worst = penalty.resistance(resistors, "b", {first}, {second})
    assert joined == pytest.approx(155 / 74) and worst == pytest.approx(155 / 74)


# the far node of 40 ohm sorts last on j and first on k
@pytest.mark.parametrize("net", ["j", "k"])
def test_joined_set_and_worst_node(network, net):
    resistors, _ = network
    joined, worst = penalty.resistance(resistors, net, {f"{net}__a"}, {f"{net}__b", f"{net}__c"})
    assert joined == pytest.approx(8.0)
    assert worst == pytest.approx(40.0)


def test_joined_first_set(network):
    resistors, _ = network
    joined, _ = penalty.resistance(resistors, "j", {"j__b", "j__c"}, {"j__a"})
    assert joined == pytest.approx(8.0)


def test_device_terminals(network):
    _, devices = network
    assert penalty.terminals(devices, penalty.MIM, {"s", "p"}, "s") == {"s__1"}
    with pytest.raises(penalty.NetlistError, match="no cap_mim_m3_1"):
        penalty.terminals(devices, penalty.MIM, {"s", "x"}, "x")


def test_missing_net_fails(network):
    resistors, _ = network
    with pytest.raises(penalty.NetlistError, match="net x has no resistors"):
        penalty.resistance(resistors, "x", {"x__1"}, {"x__2"})


def test_missing_node_fails(network):
    resistors, _ = network
    with pytest.raises(penalty.NetlistError, match="no resistor reaches s__9"):
        penalty.resistance(resistors, "s", {"s__1"}, {"s__9"})


def test_unconnected_node_fails(network):
    resistors, _ = network
    with pytest.raises(penalty.NetlistError, match="no resistive path"):
        penalty.resistance(resistors, "s", {"s__1"}, {"s__5"})


def test_node_in_both_sets_fails(network):
    resistors, _ = network
    with pytest.raises(penalty.NetlistError, match="in both node sets"):
        penalty.resistance(resistors, "s", {"s__1"}, {"s__1", "s__3"})


@pytest.mark.parametrize("name, message", [("penalty_garbled.spice", ":4: a resistor needs"),
                                           ("penalty_bad_value.spice", ":4: resistor value 'ten'")])
def test_garbled_line_fails(name, message):
    with pytest.raises(penalty.NetlistError, match=message):
        penalty.read(CASES / name)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(penalty.NetlistError, match="no such netlist"):
        penalty.read(tmp_path / "lna.spice")


def verdicts(printed: str) -> dict[str, str]:
    """The verdict of each path in the table of the nets command, by path."""
    found = {}
    for line in printed.splitlines()[1:-1]:
        fields = line.split(None, 5)
        found[fields[5]] = fields[4]
    return found


def test_lna_nets_just_inside_their_budgets(capsys):
    rows = penalty.lna_nets(CASES / "penalty_lna.spice")
    assert [(net, round(joined, 3)) for net, _, joined, _, _ in rows] == [
        ("x", 0.99), ("x", 0.5), ("x", 0.1), ("g", 4.99), ("vss", 0.99), ("ibcg", 4.99)]
    assert penalty.main(["nets", str(CASES / "penalty_lna.spice")]) == 0
    printed = capsys.readouterr().out
    assert set(verdicts(printed).values()) == {"within"} and len(verdicts(printed)) == 6
    assert printed.splitlines()[-1] == "0 of 6 paths over their budgets"


@pytest.mark.parametrize("element, value, path", [
    ("Rx1", "1.01", "Cin bottom plates to the Mcg sources"),
    ("Rg1", "5.01", "Cc top plates to the Mcs gates"),
    ("Rv1", "1.01", "Mcs sources to the vss pin"),
    ("Rb1", "5.01", "Cb top plates to the Mcg gates"),
])
def test_lna_net_just_past_its_budget_fails(tmp_path, capsys, element, value, path):
    lines = (CASES / "penalty_lna.spice").read_text().splitlines()
    netlist = tmp_path / "lna.spice"
    netlist.write_text("\n".join(" ".join(line.split()[:3] + [value]) if line.startswith(element + " ") else line
                                 for line in lines) + "\n")
    assert penalty.main(["nets", str(netlist)]) == 1
    printed = capsys.readouterr().out
    assert [where for where, verdict in verdicts(printed).items() if verdict == "over"] == [path]
    assert printed.splitlines()[-1] == "1 of 6 paths over their budgets"


def test_lna_without_its_cascodes_fails(tmp_path, capsys):
    # the first circuit, Mcg and Mcs draining straight into outp and outn
    netlist = tmp_path / "lna.spice"
    netlist.write_text((CASES / "penalty_lna.spice").read_text().replace("dg__1", "outp__1").replace("dc__1", "outn__1"))
    assert penalty.main(["nets", str(netlist)]) == 1
    assert "no nfet_01v8 with terminals on dg, x" in capsys.readouterr().err


def test_schematic_netlist_fails_with_the_command_that_extracts(capsys):
    assert penalty.main(["nets", str(CASES / "penalty_schematic.spice")]) == 1
    captured = capsys.readouterr()
    assert "the netlist has no wire resistors" in captured.err
    assert "signoff extract signoff/lna.toml" in captured.err
    assert "continuation" not in captured.err and captured.out == ""


def test_continuation_lines_are_joined():
    resistors, devices = penalty.read(CASES / "penalty_continued.spice")
    assert [(device.name, device.nodes, device.model, device.line) for device in devices] == [
        ("X0", ["in__1", "x__cin"], "sky130_fd_pr__cap_mim_m3_1", 3)]
    assert resistors["x"] == [("x__cin", "x__source", 0.5, 6)]


def test_continuation_with_no_line_before_it_fails():
    with pytest.raises(penalty.NetlistError, match=":1: a continuation line with no line before it"):
        penalty.read(CASES / "penalty_leading_plus.spice")


def test_netlist_without_the_lna_devices_fails(tmp_path, capsys):
    netlist = tmp_path / "lna.spice"
    netlist.write_text(".subckt lna in vss\nR1 in__1 in__2 1\n.ends\n")
    assert penalty.main(["nets", str(netlist)]) == 1
    assert "no cap_mim_m3_1" in capsys.readouterr().err


def made_up(folder: Path) -> tuple[Path, Path]:
    """A values file and a sim log of made-up figures at every corner of the configuration.

    Corner number i reads nf 4 + i/10, gain 20 - i/10, f3db 3 + i/10, s11 -12 + i/10 and idd 3 + i/10 on
    the layout, and the schematic is off by -0.5, +0.25, +1, -1 and -0.01.
    """
    values = ["row,where,value,unit,netlist"]
    log = ["signoff 1.6c: scratch (analog, sky130); made-up figures at the corners of signoff/lna.toml"]
    for index, corner in enumerate(CORNERS):
        step = index / 10
        nf, gain, f3db, s11, idd = 4.0 + step, 20.0 - step, 3.0 + step, -12.0 + step, 3.0 + step
        values += [f"s11,{corner},{s11:.2f},dB,layout", f"gain,{corner},{gain:.2f},dB,layout",
                   f"nf,{corner},{nf:.2f},dB,layout", f"f3db,{corner},{f3db:.2f},GHz,layout",
                   f"idd,{corner},{idd:.2f},mA,layout"]
        log += [f"op {corner}: idd_ma={idd - 0.01:.2f}, ibcg_headroom_v=0.57, ibcs_headroom_v=1.06",
                f"row idd, met on the schematic: {idd - 0.01:.2f} mA (at most 6) at {corner}",
                f"ac {corner}: gain_db={gain + 0.25:.2f}, f3db_ghz={f3db + 1:.2f}, imbalance_db=2.1, imbalance_deg=5.6",
                f"sparam {corner}: s11_db={s11 - 1:.2f}",
                f"noise {corner}: nf_db={nf - 0.5:.2f}"]
    (folder / "values.csv").write_text("\n".join(values) + "\n")
    (folder / "sim.txt").write_text("\n".join(log) + "\n")
    return folder / "values.csv", folder / "sim.txt"


def test_penalty_table_from_run_and_sim(tmp_path):
    extracted = penalty.run_figures(CASES / "penalty_extracted.csv", CORNERS)
    schematic = penalty.sim_figures(CASES / "penalty_schematic.txt", CORNERS)
    assert extracted[("nf", "tt")] == 4.5 and ("nf_mismatch", "tt sample 1") not in extracted
    assert schematic[("nf", "tt")] == 4.1 and schematic[("idd", "tt")] == 3.4
    with pytest.raises(penalty.NetlistError,
                       match=f"corner {CORNERS[1]}, .*{CORNERS[-1]} of the configuration is in neither"):
        penalty.penalty_table(extracted, schematic, CORNERS)
    table = penalty.penalty_table(extracted, schematic, ["tt"])
    assert table == [["tt", "4.50 / 4.10 / +0.40", "20.00 / 20.50 / -0.50", "3.00 / 4.00 / -1.00",
                      "-11.50 / -13.00 / +1.50", "3.50 / 3.40 / +0.10"]]


def test_every_corner_of_the_configuration(tmp_path, capsys):
    assert [corner.name for corner in penalty.configured_corners(CONFIG)] == CORNERS
    values, log = made_up(tmp_path)
    code = penalty.main(["table", str(values), str(log), "--config", str(CONFIG)])
    assert code == 0
    rows = [line.split("  ") for line in capsys.readouterr().out.splitlines()[2:]]
    assert [row[0] for row in rows] == CORNERS
    for index, row in enumerate(rows):
        nf, gain, f3db, s11, idd = (value + index / 10 for value in (4.0, 20.0 - 2 * index / 10, 3.0, -12.0, 3.0))
        assert row[1:] == [f"{nf:.2f} / {nf - 0.5:.2f} / +0.50", f"{gain:.2f} / {gain + 0.25:.2f} / -0.25",
                           f"{f3db:.2f} / {f3db + 1:.2f} / -1.00", f"{s11:.2f} / {s11 - 1:.2f} / +1.00",
                           f"{idd:.2f} / {idd - 0.01:.2f} / +0.01"]


def without(source: Path, folder: Path, corner: str) -> Path:
    """A copy of a case file with every line of one corner left out."""
    folder.mkdir(exist_ok=True)
    copy = folder / source.name
    copy.write_text("".join(line for line in source.read_text().splitlines(keepends=True)
                            if f",{corner}," not in line and f" {corner}:" not in line))
    return copy


# a corner late in the configuration and the first, then another pair
@pytest.mark.parametrize("corner", [CORNERS[-2], CORNERS[0]])
def test_values_corner_missing_from_sim_log_fails(tmp_path, capsys, corner):
    values, full_log = made_up(tmp_path)
    log = without(full_log, tmp_path / "without", corner)
    assert penalty.main(["table", str(values), str(log), "--config", str(CONFIG)]) == 1
    assert f"corner {corner} is in the values file but not in the sim log" in capsys.readouterr().err


@pytest.mark.parametrize("corner", [CORNERS[-1], CORNERS[1]])
def test_sim_log_corner_missing_from_values_fails(tmp_path, capsys, corner):
    full_values, log = made_up(tmp_path)
    values = without(full_values, tmp_path / "without", corner)
    assert penalty.main(["table", str(values), str(log), "--config", str(CONFIG)]) == 1
    assert f"corner {corner} is in the sim log but not in the values file" in capsys.readouterr().err


def test_corner_in_neither_fails(tmp_path, capsys):
    corner = CORNERS[len(CORNERS) // 2]
    full_values, full_log = made_up(tmp_path)
    values = without(full_values, tmp_path / "without", corner)
    log = without(full_log, tmp_path / "without", corner)
    assert penalty.main(["table", str(values), str(log), "--config", str(CONFIG)]) == 1
    assert f"error: corner {corner} of the configuration is in neither" in capsys.readouterr().err


def test_one_figure_missing_fails(tmp_path):
    values, log = made_up(tmp_path)
    corner = CORNERS[4]
    line = f"sparam {corner}: s11_db={-12.0 + 0.4 - 1:.2f}\n"
    assert line in log.read_text()
    log.write_text(log.read_text().replace(line, ""))
    with pytest.raises(penalty.NetlistError, match=f"s11 at {corner} is missing from the sim log"):
        penalty.penalty_table(penalty.run_figures(values, CORNERS), penalty.sim_figures(log, CORNERS), CORNERS)


def test_corner_outside_the_configuration_fails(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text("noise tt: nf_db=4.1\nnoise ss_nowhere: nf_db=4.2\n")
    with pytest.raises(penalty.NetlistError, match=":2: 'ss_nowhere' is not a corner of the configuration"):
        penalty.sim_figures(log, CORNERS)
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nnf,tt,4.5,dB,layout\nnf,ss_nowhere,4.6,dB,layout\n")
    with pytest.raises(penalty.NetlistError, match=":3: 'ss_nowhere' is not a corner of the configuration"):
        penalty.run_figures(values, CORNERS)


def test_sample_in_sim_log_fails(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text("noise tt sample 1: nf_db=4.1\n")
    with pytest.raises(penalty.NetlistError, match="'tt sample 1' is not a corner"):
        penalty.sim_figures(log, CORNERS)


def test_schematic_row_in_values_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nnf,tt,4.1,dB,schematic\n")
    with pytest.raises(penalty.NetlistError, match=":2: nf at tt was simulated on the schematic netlist"):
        penalty.run_figures(values, CORNERS)


@pytest.mark.parametrize("text, message", [
    ("row,where,value\nnf,tt,4.5\n", ":1: expected the header"),
    ("row,where,value,unit,netlist\nnf,tt,4.5\n", ":2: expected row,where,value,unit,netlist"),
    ("row,where,value,unit,netlist\nnf,tt,four,dB,layout\n", ":2: value 'four' is not a number"),
    ("row,where,value,unit,netlist\nnf,tt,4.5,dB,layout\nnf,tt,4.6,dB,layout\n", ":3: nf at tt is listed twice"),
    ("", ":1: expected the header"),
])
def test_garbled_values_fail(tmp_path, text, message):
    values = tmp_path / "values.csv"
    values.write_text(text)
    with pytest.raises(penalty.NetlistError, match=message):
        penalty.run_figures(values, CORNERS)


def test_missing_config_fails(tmp_path, capsys):
    values, log = made_up(tmp_path)
    code = penalty.main(["table", str(values), str(log), "--config", str(tmp_path / "lna.toml")])
    assert code == 1
    assert "lna.toml" in capsys.readouterr().err


def test_figure_printed_twice_fails(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text("noise tt: nf_db=4.1\nnoise tt: nf_db=4.2\n")
    with pytest.raises(penalty.NetlistError, match="printed twice"):
        penalty.sim_figures(log, CORNERS)


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text("noise tt: nf_db=four\n")
    with pytest.raises(penalty.NetlistError, match=":1: figure 'nf_db=four'"):
        penalty.sim_figures(log, CORNERS)


# The short-study case: 50 ohm of wire on in (20 + 30) ahead of a 50 ohm series resistor into
# 900 ohm and 0.5 pF on outp, with outn = -outp, and 10 ohm of wire on vdd ahead of an 890 ohm
# load. A shorted wire resistor is 1 milliohm.
SPEC = CASES / "short_spec"
SHORT = 1e-3
RUNS = {"tt": (27.0, 1.8), "ss_hot": (125.0, 1.6)}


def by_hand(corner: str, nets: set[str] | None) -> dict[str, float]:
    temp, vdd = RUNS[corner]
    everything = nets is None
    wire_in = 2 * SHORT if everything or "in" in nets else 50.0
    wire_vdd = 2 * SHORT if everything or "vdd" in nets else 10.0
    series, load, cap, source = wire_in + 50.0, 900.0, 0.5e-12, 50.0

    # outp over in, so the differential gain is twice that
    def response(frequency):
        return abs(load / (series + load + 2j * math.pi * frequency * cap * series * load))
    pole = (series + load) / (2 * math.pi * cap * series * load)
    # the measure takes 3.0 dB below the in-band peak, which for one pole is at 300 MHz
    f3db = pole * math.sqrt((1 + (300e6 / pole) ** 2) * 10 ** 0.3 - 1)

    # the load's noise over the source's is (Rs + series)^2 / (Rs R_load) whatever the capacitor
    factor_at_temp = 1 + series / source + (source + series) ** 2 / (source * load)
    factor = 1 + (factor_at_temp - 1) * (temp + 273.15) / 290
    return {"nf_db": 10 * math.log10(factor), "gain_db": 20 * math.log10(2 * response(900e6)),
            "f3db_ghz": f3db / 1e9, "idd_ma": vdd / (wire_vdd + 890.0) * 1e3}


def agrees(cells: list[str], expected: dict[str, float]) -> bool:
    nf, gain, f3db, idd = (float(cell) for cell in cells)
    return (abs(nf - expected["nf_db"]) < 2e-3 and abs(gain - expected["gain_db"]) < 2e-3
            and abs(f3db / expected["f3db_ghz"] - 1) < 1e-3 and abs(idd - expected["idd_ma"]) < 2e-3)


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
@pytest.mark.parametrize("label, nets", [("none", set()), ("in", {"in"}), ("vdd", {"vdd"}), ("all", None)])
def test_short_run_by_hand(tmp_path, corner, label, nets):
    expected = by_hand(corner, nets)
    temp, _ = RUNS[corner]
    op = penalty.short_run(SPEC, tmp_path, "op", corner, nets, temp)
    ac = penalty.short_run(SPEC, tmp_path, "ac", corner, nets, temp)
    noise = penalty.short_run(SPEC, tmp_path, "noise", corner, nets, temp)
    assert op["idd_ma"] == pytest.approx(expected["idd_ma"], rel=1e-5)
    assert ac["gain_db"] == pytest.approx(expected["gain_db"], abs=1e-4)
    assert ac["f3db_ghz"] == pytest.approx(expected["f3db_ghz"], rel=1e-4)
    assert noise["nf_db"] == pytest.approx(expected["nf_db"], abs=1e-4)


def test_short_changes_what_the_hand_values_say():
    # the case must move each figure by far more than the tolerances
    before, after = by_hand("tt", set()), by_hand("tt", None)
    assert after["gain_db"] - before["gain_db"] > 0.5 and after["f3db_ghz"] / before["f3db_ghz"] > 1.5
    assert before["nf_db"] - after["nf_db"] > 1.5 and after["idd_ma"] - before["idd_ma"] > 0.02


def test_short_run_folder_has_the_signoff_spiceinit(tmp_path):
    penalty.short_run(SPEC, tmp_path, "op", "tt", {"in"}, 27.0)
    assert (tmp_path / "op/tt/.spiceinit").read_text() == "\n".join(spice.SPICEINIT) + "\n"


def test_short_run_at_another_temperature_fails(tmp_path):
    with pytest.raises(penalty.NetlistError, match="SIGNOFF_TEMP is 125 C"):
        penalty.short_run(SPEC, tmp_path, "noise", "tt", set(), 125.0)


@pytest.mark.parametrize("nets", [{"outn"}, {"in", "outn"}])
def test_short_net_without_wire_resistors_fails(tmp_path, nets):
    with pytest.raises(penalty.NetlistError, match="net outn has no wire resistors"):
        penalty.short_run(SPEC, tmp_path, "op", "tt", nets, 27.0)


def test_shorted_leaves_resistors_between_nets():
    text = "Rw in in__1 20\nRs in__1 outp 50\nrl in__2 in__1 5\n"
    assert penalty.shorted(text, {"in"}) == "Rw in in__1 1m\nRs in__1 outp 50\nrl in__2 in__1 1m\n"
    assert penalty.shorted(text, set()) == text


@pytest.mark.parametrize("text, nets, message", [
    ("Rw in in__1 20 tc1=0.01\n", {"in"}, ":1: a wire resistor needs a name, two nodes and a value"),
    ("Rw in in__1\n+ 20\n", None, ":1: a wire resistor needs"),
    ("Rs in outp 50\nC1 in 0 1p\n", None, "no wire resistors to short"),
])
def test_shorted_garbled_or_empty_fails(text, nets, message):
    with pytest.raises(penalty.NetlistError, match=message):
        penalty.shorted(text, nets)


def test_short_spec_folder_missing_fails(tmp_path):
    with pytest.raises(penalty.NetlistError, match="no run.sp or cells.spice"):
        penalty.short_run(tmp_path, tmp_path / "out", "op", "tt", set(), 27.0)


CASES_FORWARD = [("none", set()), ("in", {"in"}), ("vdd", {"vdd"}), ("all", None)]


@pytest.mark.parametrize("corners, cases", [(["tt", "ss_hot"], CASES_FORWARD),
                                            (["ss_hot", "tt"], CASES_FORWARD[::-1])])
def test_short_table_keeps_the_order_given(tmp_path, corners, cases):
    table = penalty.short_table(SPEC, tmp_path, corners, cases, {"tt": 27.0, "ss_hot": 125.0}, 2)
    assert [row[:2] for row in table] == [[corner, label] for corner in corners for label, _ in cases]
    for row, (corner, (_, nets)) in zip(table, [(corner, case) for corner in corners for case in cases]):
        assert agrees(row[2:], by_hand(corner, nets)), row


def test_short_table_repeated_label_fails(tmp_path):
    with pytest.raises(penalty.NetlistError, match="a case label is given twice"):
        penalty.short_table(SPEC, tmp_path, ["tt"], [("in", {"in"}), ("in", {"vdd"})], {"tt": 27.0}, 1)


def test_short_command_takes_the_corners_of_the_configuration(tmp_path, capsys):
    code = penalty.main(["short", str(SPEC), str(tmp_path), "--config", str(CONFIG), "--corners", "ss_hot,tt",
                         "--nets", "vdd,in", "-j", "2"])
    assert code == 0
    rows = [line.split("  ") for line in capsys.readouterr().out.splitlines()[1:]]
    assert [row[:2] for row in rows] == [[corner, label] for corner in ("ss_hot", "tt")
                                         for label in ("none", "vdd", "in", "all")]
    assert agrees(rows[3][2:], by_hand("ss_hot", None)) and agrees(rows[6][2:], by_hand("tt", {"in"}))


@pytest.mark.parametrize("arguments, message", [
    (["--corners", "tt,ss_nowhere"], "corner ss_nowhere is not in"),
    (["--corners", "tt", "--nets", "in,outn"], "net outn has no wire resistors"),
])
def test_short_command_fails(tmp_path, capsys, arguments, message):
    assert penalty.main(["short", str(SPEC), str(tmp_path), "--config", str(CONFIG), *arguments]) == 1
    assert message in capsys.readouterr().err


def test_quoted_where_is_read(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text('row,where,value,unit,netlist\nnf,tt,4.5,dB,layout\ngain,"tt vdd=1.7, cload=1p",19.0,dB,layout\n')
    assert penalty.run_figures(values, CORNERS) == {("nf", "tt"): 4.5}
