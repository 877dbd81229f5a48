from pathlib import Path

import pytest

from lauwin.layout import penalty

CASES = Path(__file__).resolve().parent / "cases"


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


def test_joined_set_and_worst_node(network):
    resistors, _ = network
    joined, worst = penalty.resistance(resistors, "j", {"j__a"}, {"j__b", "j__c"})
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


def test_lna_nets_just_inside_their_budgets(capsys):
    rows = penalty.lna_nets(CASES / "penalty_lna.spice")
    assert [(net, round(joined, 3)) for net, _, joined, _, _ in rows] == [
        ("x", 0.99), ("x", 0.5), ("x", 0.1), ("g", 4.99), ("vss", 0.99), ("ibcg", 4.99)]
    assert penalty.main(["nets", str(CASES / "penalty_lna.spice")]) == 0


@pytest.mark.parametrize("element, value", [("Rx1", "1.01"), ("Rg1", "5.01"), ("Rv1", "1.01"), ("Rb1", "5.01")])
def test_lna_net_just_past_its_budget_fails(tmp_path, capsys, element, value):
    lines = (CASES / "penalty_lna.spice").read_text().splitlines()
    netlist = tmp_path / "lna.spice"
    netlist.write_text("\n".join(" ".join(line.split()[:3] + [value]) if line.startswith(element + " ") else line
                                 for line in lines) + "\n")
    assert penalty.main(["nets", str(netlist)]) == 1


def test_netlist_without_the_lna_devices_fails(tmp_path, capsys):
    netlist = tmp_path / "lna.spice"
    netlist.write_text(".subckt lna in vss\nR1 in__1 in__2 1\n.ends\n")
    assert penalty.main(["nets", str(netlist)]) == 1
    assert "no cap_mim_m3_1" in capsys.readouterr().err


def test_penalty_table_from_run_and_sim(tmp_path):
    extracted = penalty.run_figures(CASES / "penalty_extracted.csv")
    schematic = penalty.sim_figures(CASES / "penalty_schematic.txt")
    assert extracted[("nf", "tt")] == 4.5 and ("nf_mismatch", "tt sample 1") not in extracted
    assert schematic[("nf", "tt")] == 4.1 and schematic[("idd", "tt")] == 3.4
    with pytest.raises(penalty.NetlistError, match="at ss_cold is missing"):
        penalty.penalty_table(extracted, schematic)
    everywhere = {(row, corner): value for (row, _), value in extracted.items() for corner in penalty.CORNERS}
    below = {(row, corner): value for (row, _), value in schematic.items() for corner in penalty.CORNERS}
    table = penalty.penalty_table(everywhere, below)
    assert table[0][:3] == ["tt", "4.50 / 4.10 / +0.40", "20.00 / 20.50 / -0.50"]


def test_figure_printed_twice_fails(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text("noise tt: nf_db=4.1\nnoise tt: nf_db=4.2\n")
    with pytest.raises(penalty.NetlistError, match="printed twice"):
        penalty.sim_figures(log)


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text("noise tt: nf_db=four\n")
    with pytest.raises(penalty.NetlistError, match=":1: figure 'nf_db=four'"):
        penalty.sim_figures(log)
