from pathlib import Path

import pytest

from stave import circuits
from stave.cli import main
from stave.corners import StaveError

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("name", list(circuits.GATES))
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


def test_unknown_cell_fails():
    with pytest.raises(StaveError):
        circuits.cell("nocell")


@pytest.mark.parametrize("arguments", [["cell", "nocell"], ["cell", "boost_buf", "--corner", "nocorner"],
                                       ["char", "boost_buf", "--corners", "typ,nocorner"],
                                       ["rails", "--corners", ""]])
def test_bad_names_exit_nonzero(arguments, capsys):
    assert main(arguments) != 0
    assert "stave:" in capsys.readouterr().err
