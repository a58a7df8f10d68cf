import math
from pathlib import Path

import pytest

from stave import chain, circuits
from stave.benches import simulate
from stave.corners import StaveError, corner

CASES = Path(__file__).parent / "cases"
VPHI = 1.2


def verdict(name):
    return chain.judge("boost_buf", chain.Case("A"), chain.samples((CASES / name).read_text()), VPHI)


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
    case = chain.Case("B", (("A", 1),))
    assert [chain.expected("boost_pp", case, stage, 9) for stage in range(1, 7)] == [bits[9]] * 6


def test_expected_value_follows_the_side_value():
    # maj3 on A: with B = 1, C = 0 and with B = 0, C = 1 the output follows A, and xor2 on A with B = 1 inverts it
    bits = chain.bits()
    for side in ((("B", 1), ("C", 0)), (("B", 0), ("C", 1))):
        assert chain.expected("boost_maj3", chain.Case("A", side), 3, 9) == bits[9]
    assert chain.expected("boost_xor2", chain.Case("A", (("B", 1),)), 1, 9) == 1 - bits[9]
    assert chain.expected("boost_xor2", chain.Case("A", (("B", 1),)), 2, 9) == bits[9]


# worst case

def fake(high, low):
    return chain.Verdict(high, low, (1, 2), (1, 2))


MAJ3_A = [chain.Case("A", (("B", 0), ("C", 1))), chain.Case("A", (("B", 1), ("C", 0)))]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_case_in_either_order(order):
    results = dict([(MAJ3_A[0], fake(0.97, 0.02)), (MAJ3_A[1], fake(0.87, 0.10))][::order])
    assert chain.worst_case(results, MAJ3_A) == (MAJ3_A[1], [])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_case_reads_the_low_output_too(order):
    # 1 - 0.15 = 0.85 lies below the other case's 0.88
    results = dict([(MAJ3_A[0], fake(0.95, 0.15)), (MAJ3_A[1], fake(0.88, 0.05))][::order])
    assert chain.worst_case(results, MAJ3_A) == (MAJ3_A[0], [])


@pytest.mark.parametrize("order", [1, -1])
def test_tied_side_values_go_to_the_first_and_are_named(order):
    results = dict([(MAJ3_A[0], fake(0.91, 0.02)), (MAJ3_A[1], fake(0.95, 0.09))][::order])
    assert chain.worst_case(results, MAJ3_A) == (MAJ3_A[0], [MAJ3_A[1]])


def test_missing_run_fails():
    with pytest.raises(StaveError, match="no chain result for A with B=1,C=0"):
        chain.worst_case({MAJ3_A[0]: fake(0.95, 0.02)}, MAJ3_A)


def test_result_of_another_case_fails():
    results = {MAJ3_A[0]: fake(0.95, 0.02), MAJ3_A[1]: fake(0.95, 0.02), chain.Case("D"): fake(0.99, 0.0)}
    with pytest.raises(StaveError, match="not the gate's"):
        chain.worst_case(results, MAJ3_A)


def test_every_sensitising_side_value_is_a_case():
    assert [str(case) for case in chain.cases("boost_maj3")] == [
        "A with B=0,C=1", "A with B=1,C=0", "B with A=0,C=1", "B with A=1,C=0", "C with A=0,B=1", "C with A=1,B=0"]
    assert [str(case) for case in chain.cases("boost_xor2")] == ["A with B=0", "A with B=1", "B with A=0", "B with A=1"]
    assert [str(case) for case in chain.cases("boost_buf")] == ["A"]


@pytest.mark.parametrize("high, low, holds", [(0.9, 0.1, True), (0.8999, 0.05, False), (0.95, 0.1001, False)])
def test_bounds_just_inside_and_past(high, low, holds):
    assert chain.holds(fake(high, low), chain.bounds("boost_buf")) is holds


def test_bounds_are_the_specification_rows():
    assert chain.bounds("boost_maj3") == (0.9, 0.1)


def test_missing_bounds_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "chain_buf_high_typ"\nfigure = "chain_buf.high"\nmin = 0.9\n')
    with pytest.raises(StaveError, match="no chain rows of boost_buf"):
        chain.bounds("boost_buf", path)


def test_fmax_stops_at_the_first_step_past_the_bound(monkeypatch):
    levels = {500e6: 0.95, 550e6: 0.9, 600e6: 0.8999, 650e6: 0.95}
    monkeypatch.setattr(chain, "search", lambda name, chosen, corner_, fclk, offset, extracted:
                        {chosen[0]: fake(levels[round(fclk)], 0.05)})
    assert chain.fmax("boost_buf", chain.Case("A"), corner("typ"), 500e6, 50e6, 650e6, False, "") == 550e6


@pytest.mark.parametrize("start, stop, words", [(5e8, 1.1e10, "STOP must lie"), (5e6, 5e8, "START must lie"),
                                               (6e8, 5e8, "START below STOP")])
def test_fmax_search_outside_its_range_fails(start, stop, words):
    with pytest.raises(StaveError, match=words):
        chain.fmax("boost_buf", chain.Case("A"), corner("typ"), start, 50e6, stop, False, "")


def test_fmax_of_a_chain_that_never_holds_is_zero(monkeypatch):
    monkeypatch.setattr(chain, "search", lambda *arguments: {arguments[1][0]: fake(0.5, 0.5)})
    assert chain.fmax("boost_buf", chain.Case("A"), corner("typ"), 500e6, 50e6, 650e6, False, "") == 0.0


# cases and frequencies

def test_only_side_value_needs_no_naming():
    assert chain.parse_case("boost_pp", "B") == chain.Case("B", (("A", 1),))


@pytest.mark.parametrize("side, words", [(None, "name one with --side"), ("B=1", "not sensitised"),
                                         ("B=1,C=1", "not sensitised"), ("B:1", "cannot read"), ("B=2", "cannot read")])
def test_side_value_must_be_one_that_sensitises(side, words):
    with pytest.raises(StaveError, match=words):
        chain.parse_case("boost_maj3", "A", side)


def test_side_value_is_read():
    assert chain.parse_case("boost_maj3", "A", "C=0, B=1") == MAJ3_A[1]


@pytest.mark.parametrize("value", [9.99e6, 10.01e9, 0.0, -1.0, 750.0, math.inf, math.nan])
def test_frequency_outside_its_range_fails(value):
    with pytest.raises(StaveError, match="from 10 MHz to 10 GHz"):
        chain.frequency(value)


@pytest.mark.parametrize("value", [10e6, 750e6, 10e9])
def test_frequency_inside_its_range(value):
    assert chain.frequency(value) == value


@pytest.mark.parametrize("argument", ["0", "750", "-1", "nan"])
def test_command_refuses_the_frequency(argument, capsys):
    assert chain.main(["boost_buf", "--input", "A", "--corners", "typ", "--fclk", argument]) == 1
    assert "from 10 MHz to 10 GHz" in capsys.readouterr().err


def test_unknown_input_lists_the_inputs(capsys):
    assert chain.main(["boost_pp", "--input", "C", "--corners", "typ"]) == 1
    assert "its inputs are A, B" in capsys.readouterr().err


def test_unknown_gate_lists_the_gates(capsys):
    assert chain.main(["boost_nand", "--corners", "typ"]) == 1
    assert "the gates are boost_buf, boost_buf_2, boost_pp" in capsys.readouterr().err


def test_signoff_mode_names_the_side_value(capsys):
    assert chain.main(["boost_maj3", "--input", "A", "--signoff"]) == 1
    assert "name one with --side" in capsys.readouterr().err


def test_signoff_mode_names_its_input(capsys):
    assert chain.main(["boost_pp", "--signoff"]) == 1
    assert "name the input with --input" in capsys.readouterr().err


def test_value_that_is_no_number_fails_with_file_and_line(tmp_path):
    path = tmp_path / "boost_buf.spice"
    text = circuits.netlist("boost_buf").replace(".ends boost_buf", "Cw0 A A_N 6.3x-16\n.ends boost_buf")
    path.write_text(text)
    line = text.splitlines().index("Cw0 A A_N 6.3x-16") + 1
    netlists = {"boost_buf": path, "boost_pp": path}
    with pytest.raises(StaveError, match=rf"boost_buf.spice:{line}: .*'6.3x-16'"):
        chain.run("boost_buf", chain.Case("A"), "typ", 750e6, [], netlists, tmp_path / "run", VPHI)
    assert not (tmp_path / "run").exists()


def test_missing_load_netlist_fails(tmp_path):
    (tmp_path / "boost_buf.spice").write_text(circuits.netlist("boost_buf"))
    with pytest.raises(StaveError, match="no netlist .*boost_pp.spice; run stave cell boost_pp first"):
        chain.local_netlists("boost_buf", tmp_path)


def test_ngspice_cause_is_read_from_the_log():
    said = chain.cause((CASES / "chain_tstep.log").read_text())
    assert said[:2] == ["Error on line 163 or its substitute:",
                        ".tran   -1.000000000000000e-02       -2.200000000000000e+01     0   -1.000000000000000e-02"]
    assert "TSTEP is invalid, must be greater than zero." in said


def test_failed_run_prints_the_cause(tmp_path):
    typ = corner("typ")
    netlists = {name: tmp_path / f"{name}.spice" for name in chain.cells_of("boost_buf")}
    for name, path in netlists.items():
        path.write_text(circuits.netlist(name))
    netlists["boost_buf"].write_text(circuits.netlist("boost_buf").replace("sg13_lv_nmos", "nokit_nmos"))
    with pytest.raises(StaveError) as raised:
        chain.run("boost_buf", chain.Case("A"), "typ", 750e6, chain.local_header(typ), netlists, tmp_path / "run", typ.vphi)
    assert "nokit_nmos" in str(raised.value) and "run.log" in str(raised.value)


# pattern

def test_pattern_holds_each_value_from_boost_to_boost():
    assert chain.data_points((0, 1, 1, 0), 5) == "0,0, 0.45,0, 0.55,1, 2.45,1, 2.55,0, 5,0"


def test_pattern_without_a_change_holds_its_value():
    assert chain.data_points((1, 1, 1), 4) == "0,1, 4,1"


@pytest.mark.parametrize("end", [3.99, 2.55])
def test_pattern_end_inside_the_run_fails(end):
    with pytest.raises(StaveError, match="does not reach the end of its 4 cycles"):
        chain.data_points((0, 1, 1, 0), end)


def test_pattern_end_at_the_last_cycle_holds():
    assert chain.data_points((0, 1, 1, 0), 4).endswith("2.55,0, 4,0")


def test_pattern_has_every_transition():
    pairs = set(zip(chain.PATTERN, chain.PATTERN[1:]))
    assert pairs == {(0, 0), (0, 1), (1, 0), (1, 1)} and len(chain.PATTERN) == 16


def test_pattern_source_stays_within_the_rails(tmp_path):
    typ = corner("typ")
    fclk = 750e6
    cycles = len(chain.bits())
    deck = ["pattern source alone", *chain.local_header(typ), *chain.source_lines(fclk),
            f".tran {{1 / fclk / 100}} {{{cycles} / fclk}}", ".control", "run"]
    for node in ("data", "y0", "y0_n"):
        deck += [f"meas tran top_{node} max v({node})", f"meas tran bottom_{node} min v({node})",
                 f'echo "range {node} $&top_{node} $&bottom_{node}"']
    deck += ["meas tran last_data find v(data) at={:.6e}".format(cycles / fclk), 'echo "last $&last_data"',
             "quit", ".endc", ".end", ""]
    text = simulate("\n".join(deck), tmp_path, minutes=2)
    ranges = {line.split()[1]: (float(line.split()[2]), float(line.split()[3]))
              for line in text.splitlines() if line.startswith("range ")}
    assert ranges["data"][0] <= 1.0 + 1e-9 and ranges["data"][1] >= -1e-9
    for node in ("y0", "y0_n"):
        assert ranges[node][0] <= typ.vphi + 1e-6 and ranges[node][1] >= -1e-6
    last = [float(line.split()[1]) for line in text.splitlines() if line.startswith("last ")]
    assert last == [pytest.approx(chain.bits()[-1], abs=1e-9)]


# loads

def test_wire_capacitance_by_hand():
    # 0.2 um x 18.18 aF/um2 + 2 x 34.8 aF/um = 73.2 aF/um
    assert chain.WIRE_PER_UM == pytest.approx(73.236e-18, rel=1e-6, abs=0)
    net = chain.array_net("boost_buf_2")
    assert net.wire == pytest.approx(4 * 112 * 0.48, abs=1e-9)
    assert net.wire_capacitance == pytest.approx(215.04 * 73.236e-18, rel=1e-6, abs=0)


def test_buffer_nets():
    assert chain.array_net("boost_buf_2").loads == (chain.Load("boost_pp", "B", 4),)
    assert chain.array_net("boost_buf").loads == (chain.Load("boost_pp", "A"),)
    assert chain.array_net("boost_buf").wire == pytest.approx(112 * 0.48, abs=1e-9)


def test_adder_net_is_one_xor2_and_one_pp_input():
    for name in ("boost_pp", "boost_xor2"):
        net = chain.array_net(name)
        assert sorted(net.cells) == ["boost_pp", "boost_xor2"]
        assert net.wire == pytest.approx(7.56, abs=1e-9)


def test_next_stage_stands_for_its_own_input():
    assert chain.array_net("boost_pp").beside("boost_pp") == (chain.Load("boost_xor2", "A"),)
    assert chain.array_net("boost_xor2").beside("boost_xor2") == (chain.Load("boost_pp", "A"),)
    assert chain.array_net("boost_maj3").beside("boost_maj3") == (chain.Load("boost_xor2", "A"),)
    assert chain.array_net("boost_buf_2").beside("boost_buf_2") == (chain.Load("boost_pp", "B", 4),)
    assert chain.Net("", (chain.Load("boost_pp", "B", 4),), 0).beside("boost_pp") == (chain.Load("boost_pp", "B", 3),)


def test_unknown_net_fails():
    with pytest.raises(StaveError, match="no array net is known for slice_tap"):
        chain.array_net("slice_tap")


def instances_of(deck):
    return [line.split() for line in deck.splitlines() if line.startswith("x")]


def test_loads_are_extracted_cells_on_the_next_phase():
    deck = chain.deck("boost_buf_2", chain.Case("A"), "typ", 750e6, [], ["cells.spice"])
    lines = instances_of(deck)
    loads = [words for words in lines if words[0].startswith("xload1_")]
    assert len(loads) == 1 and loads[0][-2:] == ["boost_pp", "m=4"]
    # boost_pp ports: A A_N B B_N Y Y_N PHI PHI_B; B on y1, A held true by phase A, PHI on phib
    assert loads[0][1:5] == ["true_a", "false_a", "y1", "y1_n"] and loads[0][7:9] == ["phib", "phi"]
    after = [words for words in lines if words[0].startswith("xafter1_")]
    assert len(after) == 1 and after[0][3] == "l1_1" and after[0][7:9] == ["phi", "phib"] and after[0][-1] == "m=4"
    assert [words[-1] for words in lines if words[0].startswith("xload6_")] == ["m=4", "boost_buf_2"]


def test_offsets_apply_to_the_stages_only():
    cells = chain.renamed(chain.subcircuit((CASES / "chain_offset_boost_buf.spice").read_text(), "boost_buf"),
                          "boost_buf", "boost_buf_offset")
    assert cells[0].startswith(".subckt boost_buf_offset ") and cells[-1] == ".ends boost_buf_offset"
    deck = chain.deck("boost_buf", chain.Case("A"), "typ", 750e6, [], ["cells.spice"], cells)
    lines = instances_of(deck)
    assert all(words[-1] == "boost_buf_offset" for words in lines if words[0].startswith("xstage"))
    assert all(words[-1] in ("boost_buf", "boost_pp") for words in lines if not words[0].startswith("xstage"))


def test_side_inputs_are_held_by_the_other_phase():
    deck = chain.deck("boost_maj3", MAJ3_A[1], "typ", 475e6, [], ["cells.spice"])
    stages = {words[0]: words for words in instances_of(deck) if words[0].startswith("xstage")}
    # ports: A A_N B B_N C C_N; B = 1 and C = 0
    assert stages["xstage1"][3:7] == ["true_b", "false_b", "false_b", "true_b"]
    assert stages["xstage2"][3:7] == ["true_a", "false_a", "false_a", "true_a"]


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
    moves = chain.offsets("boost_buf", chain.Case("A"), value, {"nmos": 0.0039, "pmos": 0.0022})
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
    moves = chain.offsets("boost_buf", chain.Case("A"), 1, {"nmos": 0.0039, "pmos": 0.0022})
    assert combined_sigma("boost_buf") == pytest.approx(0.01902, abs=1e-5)
    tree = 0.0039 ** 2 / 0.13
    assert moves[0][3] == pytest.approx(-4 * tree / combined_sigma("boost_buf"), rel=1e-9, abs=0)
    assert moves[0][3] == pytest.approx(-0.02461, abs=1e-5)


def test_offsets_move_every_finger():
    text = (CASES / "chain_offset_boost_buf.spice").read_text()
    moves = chain.offsets("boost_buf", chain.Case("A"), 1, {"nmos": 0.0039, "pmos": 0.0022})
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
    moves = chain.offsets("boost_buf", chain.Case("A"), 1, {"nmos": 0.0039, "pmos": 0.0022})
    with pytest.raises(StaveError, match=words):
        chain.apply_offsets(text, "boost_buf", moves)


def test_netlist_of_another_cell_fails():
    text = (CASES / "chain_offset_boost_buf.spice").read_text()
    with pytest.raises(StaveError):
        chain.apply_offsets(text, "boost_pp", [])
    with pytest.raises(StaveError, match="no subcircuit boost_pp"):
        chain.subcircuit(text, "boost_pp")


@pytest.mark.parametrize("value, output, literal", [(1, "Y_N", "A"), (0, "Y", "B_N")])
def test_top_device_of_a_series_network(value, output, literal):
    # the pattern on B of boost_pp: A sits at Y_N in the series network, B_N at Y in the parallel one
    moves = chain.offsets("boost_pp", chain.Case("B", (("A", 1),)), value, {"nmos": 0.0039, "pmos": 0.0022})
    assert moves[0][1:3] == (output, literal)


@pytest.mark.parametrize("word, width", [("w=1.3u", 1.3), ("w=1.3e-6", 1.3), ("w=1300n", 1.3), ("w=0.0013m", 1.3)])
def test_finger_width_reads_spice_values(word, width):
    words = ["X0", "d", "g", "s", "b", "sg13_lv_nmos", "l=0.13u", word]
    assert chain.finger_width(words) == pytest.approx(width, rel=1e-9, abs=0)


@pytest.mark.parametrize("word", ["w=1.3x", "w=", "l=0.13u"])
def test_garbled_or_missing_width_fails(word):
    with pytest.raises(StaveError):
        chain.finger_width(["X0", "d", "g", "s", "b", "sg13_lv_nmos", word])


# signoff mode and ngspice

def test_signoff_mode_needs_its_variables(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_FCLK", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert chain.main(["boost_buf", "--input", "A", "--signoff"]) == 1


def test_signoff_frequency_is_checked(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_CORNER", "typ"), ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header"),
                        ("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_FCLK", "750"), ("SIGNOFF_VDD", "1.2")):
        monkeypatch.setenv(name, value)
    with pytest.raises(StaveError, match="SIGNOFF_FCLK must lie from 10 MHz"):
        chain.under_signoff("boost_buf", chain.Case("A"), False)


def test_chain_runs_in_ngspice(tmp_path):
    typ = corner("typ")
    netlists = {}
    for name in chain.cells_of("boost_buf"):
        netlists[name] = tmp_path / f"{name}.spice"
        netlists[name].write_text(circuits.netlist(name))
    result = chain.run("boost_buf", chain.Case("A"), "typ", 300e6, chain.local_header(typ), netlists, tmp_path / "run",
                       typ.vphi)
    assert result.high > 0.9 and result.low < 0.1
    assert (tmp_path / "run" / "chain.txt").read_text().startswith("boost_buf input A at typ, 300 MHz")


def test_run_ends_after_the_last_sample():
    deck = chain.deck("boost_buf", chain.Case("A"), "typ", 750e6, [], ["cells.spice"])
    last = max(float(line.split("at=")[1]) for line in deck.splitlines() if line.startswith("meas tran"))
    stop = chain.run_end() / 750e6
    assert ".tran {1 / fclk / 100} {20.5 / fclk} 0 {1 / fclk / 100}" in deck
    assert stop - last == pytest.approx(0.5 / 750e6, rel=1e-6)


def test_equal_loads_as_one_instance_with_m(tmp_path):
    typ = corner("typ")
    netlist = tmp_path / "boost_pp.spice"
    netlist.write_text(circuits.netlist("boost_pp"))
    case = chain.Case("B", (("A", 1),))
    separate = [chain.instance(f"load{index}", "boost_pp", case, "y", f"l{index}", "b") for index in range(4)]
    merged = [chain.instance("load0", "boost_pp", case, "y", "l0", "b", count=4)]
    found = []
    for loads in (separate, merged):
        deck = ["equal loads", *chain.local_header(typ), f'.include "{netlist}"', *chain.source_lines(750e6), *loads,
                "rnet y0 y 1k", "rnet_n y0_n y_n 1k", ".tran 13p 5.3n", ".control", "run", "meas tran net find v(y) at=4.2n",
                "meas tran load find v(l0) at=4.5n", 'echo "found $&net $&load"', "quit", ".endc", ".end", ""]
        text = simulate("\n".join(deck), tmp_path / str(len(loads)), minutes=2)
        found.append([line.split()[1:] for line in text.splitlines() if line.startswith("found ")])
    assert found[0] == found[1] and len(found[0]) == 1


def test_named_input_runs_each_of_its_side_values(monkeypatch, capsys):
    asked = []
    monkeypatch.setattr(chain, "search", lambda name, chosen, corner_, fclk, offset, extracted:
                        asked.append(chosen) or {case: fake(0.95 - 0.01 * index, 0.02) for index, case in enumerate(chosen)})
    assert chain.main(["boost_maj3", "--input", "A", "--corners", "typ"]) == 0
    assert asked == [MAJ3_A]
    assert "worst A with B=1,C=0" in capsys.readouterr().out


# the chain's time step

def test_a_fiftieth_of_the_period_moves_a_marginal_chain_past_the_bound(tmp_path, monkeypatch):
    """boost_buf_2 at slow and 475 MHz on a four-bit pattern, with the largest step at a hundredth and at a
    fiftieth of the period: the fiftieth moves a sample by more than 0.2 % of Vphi (1.3 % when measured),
    which is why the bench keeps a hundredth."""
    assert chain.STEPS == 100
    slow = corner("slow")
    netlists = chain.local_netlists("boost_buf_2", chain.BUILD / "extracted")
    monkeypatch.setattr(chain, "PATTERN", (1, 1, 0, 1))
    found = {}
    for steps in (100, 50):
        monkeypatch.setattr(chain, "STEPS", steps)
        folder = tmp_path / str(steps)
        chain.run("boost_buf_2", chain.parse_case("boost_buf_2", "A"), "slow", slow.floor, chain.local_header(slow),
                  netlists, folder, slow.vphi)
        found[steps] = chain.samples((folder / "run.log").read_text())
    assert found[100].keys() == found[50].keys()
    move = max(abs(a - b) for key in found[100] for a, b in zip(found[100][key], found[50][key])) / slow.vphi
    print(f"largest move {move:.4f} of Vphi")
    assert move > 0.002


# entry cell

def test_entry_source_leads_the_boost_by_one_cycle():
    assert chain.data_points((0, 0, 1, 1, 0), 6, lead=1.0) == "0,0, 0.95,0, 1.05,1, 2.95,1, 3.05,0, 6,0"


def test_entry_source_that_cannot_lead_fails():
    with pytest.raises(StaveError, match="before its source can lead it"):
        chain.data_points((0, 1, 1), 4, lead=1.0)


def test_entry_chain_starts_at_a_kit_flip_flop():
    assert chain.entry("boost_s2d") and not chain.entry("boost_buf")
    deck = chain.deck("boost_s2d", chain.Case("D"), "typ", 750e6, [], ["cells.spice"])
    lines = instances_of(deck)
    flop = [words for words in lines if words[0] == "xflop"]
    # sg13g2_dfrbpq_1 ports: Q CLK D RESET_B VDD VSS, reset held off
    assert flop == [["xflop", "q", "clk", "d", "vdd", "vdd", "0", "sg13g2_dfrbpq_1"]]
    stages = {words[0]: words for words in lines if words[0].startswith("xstage")}
    # boost_s2d ports: D Y Y_N PHI PHI_B; its D on the flip-flop's Q, phase A
    assert stages["xstage1"][1:6] == ["q", "y1", "y1_n", "phi", "phib"] and stages["xstage1"][-1] == "boost_s2d"
    # beyond it boost_pp on B with A held true, phase B first
    assert stages["xstage2"][-1] == "boost_pp" and stages["xstage2"][3:5] == ["y1", "y1_n"]
    assert stages["xstage2"][1:3] == ["true_a", "false_a"] and stages["xstage2"][7:9] == ["phib", "phi"]
    # three more boost_pp B inputs on the entry cell's net, and its four bit pitches of Metal2
    loads = [words for words in lines if words[0].startswith("xload1_")]
    assert len(loads) == 1 and loads[0][-2:] == ["boost_pp", "m=3"]
    assert any(line.startswith("cwire_y1 y1 0 ") for line in deck.splitlines())
    assert any(line.startswith("vclock clk 0 pulse(0 {vdd} {0.5 / fclk") for line in deck.splitlines())


def test_entry_chain_expects_the_pattern_on_every_stage():
    case = chain.Case("D")
    for stage in range(1, chain.STAGES + 1):
        for cycle in (chain.LEAD, chain.LEAD + 3):
            assert chain.expected("boost_s2d", case, stage, cycle) == chain.bits()[cycle]


def test_entry_chain_brings_the_loads_of_the_gate_beyond():
    assert chain.cells_of("boost_s2d") == ("boost_s2d", "boost_pp", "boost_xor2")


def test_offsets_find_an_inner_net_in_lower_case():
    text = "\n".join([".subckt cell D Y Y_N VSS", "X1 Y d_n foot VSS sg13_lv_nmos w=2.4u l=0.13u",
                      "X2 d_n D VSS VSS sg13_lv_nmos w=0.8u l=0.13u", ".ends cell", ""])
    moved = chain.apply_offsets(text, "cell", [("nmos", "Y", "D_N", 0.01, 2.4)])
    assert "X1 Y D_N__offset0 foot VSS" in moved and "Voffset0 D_N__offset0 D_N dc 0.01" in moved
    assert "X2 d_n D VSS VSS" in moved
