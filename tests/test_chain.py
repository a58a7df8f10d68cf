import math
from pathlib import Path

import pytest

from stave import chain, circuits
from stave.corners import StaveError, corner

CASES = Path(__file__).parent / "cases"
VPHI = 1.2


def verdict(name):
    return chain.judge("boost_buf", "A", chain.samples((CASES / name).read_text()), VPHI)


# judgement

def test_good_chain():
    result = verdict("chain_boost_buf_300.log")
    assert result.high > 0.9 and result.low < 0.1


def test_just_inside_both_bounds():
    result = verdict("chain_inside.log")
    assert result.high == pytest.approx(0.9001, abs=1e-6)
    assert result.high_at == (4, 9)
    assert result.low == pytest.approx(0.0999, abs=1e-6)
    assert result.low_at == (2, 8)


def test_just_outside_the_high_bound():
    result = verdict("chain_outside_high.log")
    assert result.high == pytest.approx(0.8999, abs=1e-6)
    assert result.high < 0.9


def test_just_outside_the_low_bound():
    result = verdict("chain_outside_low.log")
    assert result.low == pytest.approx(0.1001, abs=1e-6)
    assert result.low > 0.1


def test_wrong_value_on_one_stage():
    result = verdict("chain_wrong.log")
    assert result.high_at == (3, 9) and result.low_at == (3, 9)
    assert result.high < 0.01 and result.low > 0.98


@pytest.mark.parametrize("name", ["chain_missing.log", "chain_garbled.log"])
def test_missing_or_garbled_sample_fails(name):
    with pytest.raises(StaveError):
        chain.samples((CASES / name).read_text())


def test_repeated_sample_fails():
    text = (CASES / "chain_boost_buf_300.log").read_text()
    with pytest.raises(StaveError):
        chain.samples(text + "sample 1 2 1.2 0\n")


def test_empty_output_fails():
    with pytest.raises(StaveError):
        chain.samples("")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_runs_in_either_order(order):
    first = chain.Verdict(0.95, 0.02, (1, 2), (2, 3))
    second = chain.Verdict(0.91, 0.07, (5, 6), (6, 7))
    worst = chain.worst([first, second][::order])
    assert (worst.high, worst.high_at, worst.low, worst.low_at) == (0.91, (5, 6), 0.07, (6, 7))


def test_expected_value_runs_one_stage_a_half_cycle():
    bits = chain.bits()
    assert [chain.expected("boost_pp", "B", stage, 9) for stage in range(1, 7)] == [bits[9]] * 6


# pattern and loads

def test_pattern_holds_each_value_from_boost_to_boost():
    assert chain.data_points((0, 1, 1, 0)) == "0,0, 0.45,0, 0.55,1, 2.45,1, 2.55,0"


def test_pattern_has_every_transition():
    pairs = set(zip(chain.PATTERN, chain.PATTERN[1:]))
    assert pairs == {(0, 0), (0, 1), (1, 0), (1, 1)} and len(chain.PATTERN) == 16


def test_wire_capacitance_by_hand():
    # 0.2 um x 18.18 aF/um2 + 2 x 34.8 aF/um = 73.2 aF/um
    assert chain.WIRE_PER_UM == pytest.approx(73.236e-18, rel=1e-6, abs=0)
    net = chain.array_net("boost_buf_2")
    assert net.wire == pytest.approx(4 * 112 * 0.48, abs=1e-9)
    assert net.wire_capacitance == pytest.approx(215.04 * 73.236e-18, rel=1e-6, abs=0)


def test_buffer_nets():
    width = circuits.GATES["boost_pp"].tree_width
    assert chain.array_net("boost_buf_2").gates == (width,) * 4
    assert chain.array_net("boost_buf").gates == (width,)
    assert chain.array_net("boost_buf").wire == pytest.approx(112 * 0.48, abs=1e-9)


def test_input_widths_of_each_rail():
    width = circuits.GATES["boost_pp"].tree_width
    assert chain.input_widths("boost_pp", "A") == (width,)
    with pytest.raises(StaveError):
        chain.input_widths("boost_pp", "C")


def test_adder_net_is_one_xor2_and_one_maj3_input():
    xor2, maj3 = chain.input_widths("boost_xor2", "A"), chain.input_widths("boost_maj3", "A")
    assert len(xor2) == 2 and len(maj3) == 2
    for name in ("boost_pp", "boost_xor2", "boost_maj3"):
        net = chain.array_net(name)
        assert sorted(net.gates) == sorted(xor2 + maj3)
        assert net.wire == pytest.approx(7.56, abs=1e-9)


def test_next_stage_stands_for_its_own_input():
    xor2, maj3 = chain.input_widths("boost_xor2", "A"), chain.input_widths("boost_maj3", "A")
    assert sorted(chain.array_net("boost_maj3").loads("boost_maj3", "B")) == sorted(xor2)
    assert sorted(chain.array_net("boost_xor2").loads("boost_xor2", "B")) == sorted(maj3)


def test_lighter_input_leaves_the_rest_of_the_member():
    # C of boost_maj3 drives one device a rail, so one device of the net's boost_maj3 input stays
    xor2, maj3 = chain.input_widths("boost_xor2", "A"), chain.input_widths("boost_maj3", "A")
    assert chain.input_widths("boost_maj3", "C") == maj3[:1]
    assert sorted(chain.array_net("boost_maj3").loads("boost_maj3", "C")) == sorted(xor2 + maj3[:1])


def test_other_cells_drive_the_whole_net():
    net = chain.array_net("boost_pp")
    assert net.loads("boost_pp", "B") == net.gates


@pytest.mark.parametrize("networks", [
    (circuits.parallel("A", circuits.series("B", "A")), "A"),
    (circuits.parallel("B", circuits.series("A", "B")), "B"),
])
def test_heaviest_input_in_both_orders(monkeypatch, networks):
    network, heavy = networks
    gate = circuits.Gate("trial", "A | B", ("A", "B"), network, "X", 1.0, 2.0)
    monkeypatch.setitem(circuits.GATES, "trial", gate)
    assert chain.heaviest_input("trial") == heavy


def test_unknown_net_fails():
    with pytest.raises(StaveError):
        chain.array_net("slice_tap")


# offsets

def test_sigma_by_hand():
    # 3.9 mV um / sqrt(1.4 um x 0.13 um)
    assert chain.sigma(0.0039, 1.4) == pytest.approx(0.0039 / math.sqrt(0.182), rel=1e-9, abs=0)
    assert chain.sigma(0.0039, 1.4) == pytest.approx(9.1418e-3, rel=1e-4, abs=0)


def test_kit_coefficients_are_read():
    assert chain.mismatch() == {"nmos": 0.0039, "pmos": 0.0022}


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/tmp/nokit")
    with pytest.raises(StaveError):
        chain.mismatch()


@pytest.mark.parametrize("value, low, literal", [(1, "Y_N", "A"), (0, "Y", "A_N")])
def test_offsets_weaken_the_decision(value, low, literal):
    moves = chain.offsets("boost_buf", "A", value, {"nmos": 0.0039, "pmos": 0.0022})
    tree, boost_low, boost_high, boost_p_high, boost_p_low = moves
    assert tree[:3] == ("nmos", low, literal) and tree[3] < 0 and tree[4] == circuits.GATES["boost_buf"].tree_width
    assert boost_low[1] == low and boost_low[3] < 0
    assert boost_high[2] == low and boost_high[3] > 0
    assert boost_p_high[2] == low and boost_p_high[3] > 0
    assert boost_p_low[1] == low and boost_p_low[3] < 0
    assert sum(abs(move[3]) for move in moves) == pytest.approx(4 * combined_sigma("boost_buf"), rel=1e-9, abs=0)


def combined_sigma(name):
    gate = circuits.GATES[name]
    tree = 0.0039 ** 2 / (gate.tree_width * 0.13)
    boost = 2 * 0.0039 ** 2 / (gate.boost_n_width * 0.13) + 2 * 0.0022 ** 2 / (gate.boost_p_width * 0.13)
    return math.sqrt(tree + boost)


def test_offsets_by_hand():
    # boost_buf: tree 1.0 um, boost nMOS 1.2 um, boost pMOS 1.5 um, so sigma of the sum is 19.0 mV
    moves = chain.offsets("boost_buf", "A", 1, {"nmos": 0.0039, "pmos": 0.0022})
    assert combined_sigma("boost_buf") == pytest.approx(0.01902, abs=1e-5)
    tree = 0.0039 ** 2 / 0.13
    assert moves[0][3] == pytest.approx(-4 * tree / combined_sigma("boost_buf"), rel=1e-9, abs=0)
    assert moves[0][3] == pytest.approx(-0.02461, abs=1e-5)


def test_offsets_move_every_finger():
    text = (CASES / "chain_offset_boost_buf.spice").read_text()
    moves = chain.offsets("boost_buf", "A", 1, {"nmos": 0.0039, "pmos": 0.0022})
    moved = chain.apply_offsets(text, "boost_buf", moves)
    lines = moved.splitlines()
    tree = [line for line in lines if line.startswith("X") and " A__offset0 " in line]
    assert len(tree) == 2
    assert all(line.split()[1] == "Y_N" or line.split()[3] == "Y_N" for line in tree)
    assert any(line.startswith("Voffset0 A__offset0 A dc -") for line in lines)
    assert lines.index(".ends boost_buf") > max(index for index, line in enumerate(lines) if line.startswith("Voffset"))
    assert sum(line.startswith("Voffset") for line in lines) == 5


@pytest.mark.parametrize("old, new, words", [(" A Y_N ", " B Y_N ", "0.5 um of fingers"),
                                             (" A ", " B ", "no nmos at Y_N with its gate on A")])
def test_offset_on_a_missing_finger_fails(old, new, words):
    text = (CASES / "chain_offset_boost_buf.spice").read_text().replace(old, new)
    moves = chain.offsets("boost_buf", "A", 1, {"nmos": 0.0039, "pmos": 0.0022})
    with pytest.raises(StaveError, match=words):
        chain.apply_offsets(text, "boost_buf", moves)


def test_netlist_of_another_cell_fails():
    text = (CASES / "chain_offset_boost_buf.spice").read_text()
    with pytest.raises(StaveError):
        chain.apply_offsets(text, "boost_pp", [])


# signoff mode

def test_signoff_mode_needs_its_variables(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_FCLK", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert chain.main(["boost_buf", "--input", "A", "--signoff"]) == 1


def test_unknown_input_fails():
    assert chain.main(["boost_pp", "--input", "C", "--corners", "typ"]) == 1


def test_chain_runs_in_ngspice(tmp_path):
    typ = corner("typ")
    netlist = circuits.netlist("boost_buf")
    result = chain.run("boost_buf", "A", "typ", 300e6, chain.local_header(typ), netlist, tmp_path, typ.vphi)
    assert result.high > 0.9 and result.low < 0.1
    assert (tmp_path / "chain.txt").read_text().startswith("boost_buf input A at typ, 300 MHz")


@pytest.mark.parametrize("value, output, literal", [(1, "Y_N", "A"), (0, "Y", "B_N")])
def test_top_device_of_a_series_network(value, output, literal):
    # the pattern on B of boost_pp: A sits at Y_N in the series network, B_N at Y in the parallel one
    moves = chain.offsets("boost_pp", "B", value, {"nmos": 0.0039, "pmos": 0.0022})
    assert moves[0][1:3] == (output, literal)


@pytest.mark.parametrize("word, width", [("w=1.3u", 1.3), ("w=1.3e-6", 1.3), ("w=1300n", 1.3), ("w=0.0013m", 1.3)])
def test_finger_width_reads_spice_values(word, width):
    words = ["X0", "d", "g", "s", "b", "sg13_lv_nmos", "l=0.13u", word]
    assert chain.finger_width(words) == pytest.approx(width, rel=1e-9, abs=0)


@pytest.mark.parametrize("word", ["w=1.3x", "w=", "l=0.13u"])
def test_garbled_or_missing_width_fails(word):
    with pytest.raises(StaveError):
        chain.finger_width(["X0", "d", "g", "s", "b", "sg13_lv_nmos", word])
