from pathlib import Path

import pytest

from stave import circuits
from stave.cli import main
from stave.corners import StaveError

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("name", [*circuits.GATES, *circuits.ENTRIES])
def test_networks_are_apart(name):
    assert circuits.joined_outputs(circuits.netlist(name)) == set()


def test_shared_tree_is_found():
    text = (CASES / "shared_tree_xor2.spice").read_text()
    assert circuits.joined_outputs(text) >= {"n1", "n2"}


def test_one_shared_device_is_found():
    text = "Xtop Y A n1 VSS sg13_lv_nmos\nXother Y_N B n1 VSS sg13_lv_nmos\n"
    assert circuits.joined_outputs(text) == {"Y", "Y_N", "n1"}


def test_one_network_missing_fails():
    with pytest.raises(StaveError, match="Y_N"):
        circuits.joined_outputs("Xtree Y A_N foot_y VSS sg13_lv_nmos\nXfooter foot_y PHI_B VSSP VSS sg13_lv_nmos\n")


def test_netlist_without_nmos_fails():
    with pytest.raises(StaveError):
        circuits.joined_outputs("* nothing here\n")


def test_garbled_transistor_line_fails():
    with pytest.raises(StaveError):
        circuits.transistors("Xbroken Y A\n")


@pytest.mark.parametrize("name, inputs", [("boost_buf", 1), ("boost_pp", 2)])
def test_device_count_is_2n_plus_8(name, inputs):
    assert len(circuits.devices(circuits.GATES[name])) == 2 * inputs + 8


def test_port_order():
    assert circuits.cell("boost_pp").ports == ("A", "A_N", "B", "B_N", "Y", "Y_N",
                                                "PHI", "PHI_B", "VDDP", "VSSP", "VDD", "VSS")


def conducts(network, levels):
    if isinstance(network, str):
        return levels[network]
    kind, parts = network
    found = [conducts(part, levels) for part in parts]
    return all(found) if kind == "series" else any(found)


@pytest.mark.parametrize("level", [0, 1])
def test_entry_networks_compute_the_input_and_its_complement(level):
    entry = circuits.cell("boost_s2d")
    levels = {"D": level, "D_N": 1 - level}
    assert conducts(entry.true_network, levels) == bool(level)
    assert conducts(entry.false_network, levels) == (not level)


def test_entry_inverter_makes_the_complement_on_vdd():
    found = sorted((model, gate, {drain, source}, bulk) for _, model, drain, gate, source, bulk
                   in circuits.transistors(circuits.netlist("boost_s2d")) if "D_N" in (drain, source))
    assert found == [("sg13_lv_nmos", "D", {"D_N", "VSS"}, "VSS"), ("sg13_lv_pmos", "D", {"D_N", "VDD"}, "VDD")]


def test_entry_ports_leave_the_complement_inside():
    entry = circuits.cell("boost_s2d")
    assert entry.ports == ("D", "Y", "Y_N", "PHI", "PHI_B", "VDDP", "VSSP", "VDD", "VSS")
    assert f".subckt boost_s2d {' '.join(entry.ports)}\n" in circuits.netlist("boost_s2d")
    assert len(circuits.devices(entry)) == len(circuits.devices(entry.core)) + 2


def test_unknown_cell_fails():
    with pytest.raises(StaveError):
        circuits.cell("nocell")


@pytest.mark.parametrize("arguments", [["cell", "nocell"], ["cell", "boost_buf", "--corner", "nocorner"],
                                       ["char", "boost_buf", "--corners", "typ,nocorner"],
                                       ["rails", "--corners", ""]])
def test_bad_names_exit_nonzero(arguments, capsys):
    assert main(arguments) != 0
    assert "stave:" in capsys.readouterr().err
