import itertools
import re
from pathlib import Path

import pytest

from stave import char, circuits, cli, compare
from stave.corners import CORNERS, ROOT, StaveError, corner

CASES = Path(__file__).parent / "cases"
TYP = corner("typ")
NS, PF = 1e-9, 1e-12

# functions of the table's cells that are not drawn yet, from the architecture
PLANNED = {"boost_xor2": ("A ^ B", ("A", "B")),
           "boost_maj3": ("(A & B) | (A & C) | (B & C)", ("A", "B", "C")),
           "boost_xor3": ("(A ^ B) ^ C", ("A", "B", "C"))}


def boost_function(cell):
    if isinstance(circuits.CELLS.get(cell), circuits.Gate):
        return circuits.cell(cell).function, circuits.cell(cell).inputs
    return PLANNED[cell]


@pytest.fixture(scope="module")
def small():
    return compare.library(CASES / "compare_small.lib")


@pytest.fixture
def case_row(monkeypatch):
    monkeypatch.setitem(compare.EQUIVALENTS, "boost_pp", (compare.part("case_and2", A="A", B="B", X="d"),
                                                         compare.part("case_latch", D="d", GATE=compare.CLOCK, Q="Y")))
    monkeypatch.setattr(compare, "LATCH", "case_latch")


# equivalence

@pytest.mark.parametrize("corner_name", list(CORNERS))
@pytest.mark.parametrize("cell", list(compare.EQUIVALENTS))
def test_kit_equivalent_has_the_boost_function(cell, corner_name):
    kit = compare.library(compare.kit_liberty(CORNERS[corner_name]))
    function, inputs = boost_function(cell)
    for values in itertools.product((0, 1), repeat=len(inputs)):
        levels = dict(zip(inputs, values))
        assert compare.compose(cell, kit, levels) == char.evaluate(function, levels), levels


def test_every_built_gate_has_a_kit_equivalent():
    assert all(cell in compare.EQUIVALENTS for cell in compare.compared_cells())


def test_wrong_equivalent_is_refused(monkeypatch):
    kit = compare.library(compare.kit_liberty(TYP))
    monkeypatch.setitem(compare.EQUIVALENTS, "boost_pp", (compare.part("sg13g2_or2_1", A="A", B="B", X="d"), compare.latch("d")))
    with pytest.raises(StaveError, match="gives 1 for"):
        compare.truth_table("boost_pp", kit, circuits.GATES["boost_pp"])


def test_unconnected_kit_pin_is_refused(monkeypatch):
    kit = compare.library(compare.kit_liberty(TYP))
    monkeypatch.setitem(compare.EQUIVALENTS, "boost_pp", (compare.part("sg13g2_and2_1", A="A", X="d"), compare.latch("d")))
    with pytest.raises(StaveError, match="sg13g2_and2_1 has pins A, B, X"):
        compare.compose("boost_pp", kit, {"A": 1, "B": 1})


@pytest.mark.parametrize("text, values, expected", [
    ("(!S*A0)+(S*A1)", {"S": 1, "A0": 0, "A1": 1}, 1),
    ("(!S*A0)+(S*A1)", {"S": 1, "A0": 1, "A1": 0}, 0),
    ("A B'", {"A": 1, "B": 0}, 1),
    ("A^B*C", {"A": 1, "B": 0, "C": 0}, 0),
    ("A+B^C", {"A": 0, "B": 1, "C": 1}, 0),
    ("!(A)", {"A": 0}, 1),
])
def test_liberty_function(text, values, expected):
    assert compare.Expression(text, "test")(values) == expected


@pytest.mark.parametrize("text", ["A*(B", "A % B", "A*", "(A))"])
def test_garbled_function_fails(text):
    with pytest.raises(StaveError, match="function"):
        compare.Expression(text, "test")


# tables

def test_interpolation_by_hand(small):
    groups, where = compare.arcs(small, "case_and2", "X", "A")
    rise = compare.table(small, compare.single(groups[0], "cell_rise", where), where)
    # x = (0.02 - 0.01) / 0.02 = 0.5, y = (0.002 - 0.001) / 0.004 = 0.25:
    # 0.375 * 0.1 + 0.375 * 0.3 + 0.125 * 0.2 + 0.125 * 0.5
    assert rise.at(0.02 * NS, 0.002 * PF) == pytest.approx(0.2375 * NS, rel=1e-12)


def test_template_with_the_load_first(small):
    groups, where = compare.arcs(small, "case_latch", "Q", "D")
    rise = compare.table(small, compare.single(groups[0], "cell_rise", where), where)
    assert rise.at(0.02 * NS, 0.001 * PF) == pytest.approx(0.2 * NS)
    assert rise.at(0.04 * NS, 0.001 * PF) == pytest.approx(0.4 * NS)
    assert rise.at(0.02 * NS, 0.009 * PF) == pytest.approx(0.6 * NS)


def test_kit_grid_points_are_the_table_entries():
    kit = compare.library(compare.kit_liberty(TYP))
    groups, where = compare.arcs(kit, "sg13g2_dlhq_1", "Q", "D")
    rise = compare.table(kit, compare.single(groups[0], "cell_rise", where), where)
    assert rise.at(0.0186 * NS, 0.001 * PF) == pytest.approx(0.17648 * NS)
    assert rise.at(0.0966 * NS, 0.001 * PF) == pytest.approx(0.210095 * NS)
    assert rise.at(0.0186 * NS, 0.0234 * PF) == pytest.approx(0.243252 * NS)


@pytest.mark.parametrize("slew, load", [(0.00999, 0.003), (0.03001, 0.003), (0.02, 0.000999), (0.02, 0.005001)])
def test_point_just_past_each_limit_fails(small, slew, load):
    groups, where = compare.arcs(small, "case_and2", "X", "A")
    rise = compare.table(small, compare.single(groups[0], "cell_rise", where), where)
    with pytest.raises(StaveError, match="outside the index"):
        rise.at(slew * NS, load * PF)


@pytest.mark.parametrize("slew, load, expected", [(0.01, 0.001, 0.1), (0.03, 0.005, 0.5)])
def test_point_on_each_limit_holds(small, slew, load, expected):
    groups, where = compare.arcs(small, "case_and2", "X", "A")
    rise = compare.table(small, compare.single(groups[0], "cell_rise", where), where)
    assert rise.at(slew * NS, load * PF) == pytest.approx(expected * NS)


def test_table_with_a_short_row_fails():
    short = compare.library(CASES / "compare_short_row.lib")
    groups, where = compare.arcs(short, "case_and2", "X", "A")
    with pytest.raises(StaveError, match="values are not 2 rows of 2"):
        compare.table(short, compare.single(groups[0], "cell_fall", where), where)


def test_garbled_liberty_names_the_line():
    with pytest.raises(StaveError, match=re.escape("compare_garbled.lib:27")):
        compare.library(CASES / "compare_garbled.lib")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(StaveError, match="is missing"):
        compare.library(tmp_path / "absent.lib")


def test_missing_arc_fails(small):
    with pytest.raises(StaveError, match="no combinational timing group"):
        compare.arcs(small, "case_and2", "X", "GATE")


def test_missing_kit_cell_fails(small):
    with pytest.raises(StaveError, match="no cell"):
        small.cell("case_or2")


def test_wrong_kit_fails(tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(StaveError, match="no ihp-sg13g2 kit under PDK_ROOT"):
        compare.kit_liberty(TYP)


# delay

def test_kit_path_by_hand(small, case_row):
    delays = compare.kit_delays(small, "boost_pp", "A", 0.02 * NS, 5e-15)
    # rise: case_and2 when B, 0.2375 ns with a 0.030 ns transition, then the latch at (0.005 pF, 0.030 ns), 0.55 ns
    assert delays["rise"].seconds == pytest.approx(0.7875 * NS)
    assert "when B" in delays["rise"].path and "when !B" not in delays["rise"].path
    # fall: case_and2 when !B, 0.2625 ns with a 0.020 ns transition, then the latch at (0.005 pF, 0.020 ns), 0.30 ns
    assert delays["fall"].seconds == pytest.approx(0.5625 * NS)
    assert "when !B" in delays["fall"].path
    assert delays["rise"].latch_slew == pytest.approx(0.030 * NS)
    assert compare.later(delays.values()).edge == "rise"


@pytest.mark.parametrize("order", [("rise", "fall"), ("fall", "rise")])
def test_later_takes_the_greater_in_both_orders(order):
    values = {"rise": 2e-10, "fall": 1e-10}
    assert compare.later(compare.Delay(edge, values[edge], "") for edge in order).edge == "rise"
    values = {"rise": 1e-10, "fall": 2e-10}
    assert compare.later(compare.Delay(edge, values[edge], "") for edge in order).edge == "fall"


def test_later_of_nothing_fails():
    with pytest.raises(StaveError):
        compare.later([])


def test_boost_liberty_tables_read_their_template():
    own = compare.library(ROOT / "lib" / "typ" / "boost_buf.lib")
    delays = compare.boost_delays(own, "boost_buf", "A", compare.boost_slew(), compare.LOAD)
    assert set(delays) == {"rise", "fall"} and all(abs(delay.seconds) < 1e-9 for delay in delays.values())
    with pytest.raises(StaveError, match="outside the index"):
        compare.boost_delays(own, "boost_buf", "A", 0.0023e-9, compare.LOAD)


def test_stated_edge_between_the_boost_thresholds():
    # on the points of [models] waveform: 45 % and 55 % at 0.46764 and 0.53236, 20 % and 80 % at 0.294485 and 0.705515
    assert compare.boost_slew() == pytest.approx(compare.SLEW * 0.064725 / 0.41103, rel=1e-4)


# transistors

@pytest.mark.parametrize("cell, expected", [("boost_buf", (10, 1)), ("boost_pp", (12, 2))])
def test_boost_counts(cell, expected):
    assert compare.networks(circuits.GATES[cell], circuits.netlist(cell), cell) == expected


@pytest.mark.parametrize("name", ["compare_wide_true.spice", "compare_wide_false.spice"])
def test_larger_network_in_both_orders(name):
    assert compare.networks(circuits.GATES["boost_pp"], (CASES / name).read_text(), name) == (12, 3)


@pytest.mark.parametrize("name, message", [("compare_truncated.spice", "has no .ends"),
                                           ("compare_short_device.spice", "four nodes and a model")])
def test_broken_schematic_fails(name, message):
    with pytest.raises(StaveError, match=message):
        compare.networks(circuits.GATES["boost_pp"], (CASES / name).read_text(), name)


def test_kit_counts():
    path = compare.kit_netlist()
    text = path.read_text()
    found = {cell: compare.kit_transistors(text, cell, path) for cell in
             ("sg13g2_and2_1", "sg13g2_dlhq_1", "sg13g2_xor2_1", "sg13g2_mux2_1")}
    assert found == {"sg13g2_and2_1": 6, "sg13g2_dlhq_1": 18, "sg13g2_xor2_1": 10, "sg13g2_mux2_1": 12}


def test_missing_kit_subcircuit_fails():
    path = compare.kit_netlist()
    with pytest.raises(StaveError, match="holds no .subckt sg13g2_nokit_1"):
        compare.kit_transistors(path.read_text(), "sg13g2_nokit_1", path)


# views

def test_compared_cells_are_the_boost_gates_in_order():
    assert compare.compared_cells(CASES / "compare_stave.toml") == ["boost_pp", "boost_buf"]


def test_configuration_without_a_boost_gate_fails():
    with pytest.raises(StaveError, match="names no Boost gate"):
        compare.compared_cells(CASES / "compare_taps.toml")


def test_every_missing_view_is_named_in_short(tmp_path):
    with pytest.raises(StaveError) as caught:
        compare.views(["boost_buf", "boost_pp"], [TYP, corner("slow")], tmp_path / "build")
    lines = str(caught.value).splitlines()
    assert "  boost_buf: lef, schematic, extracted, lib/typ, lib/slow" in lines
    assert "  boost_pp: lef, schematic, extracted, lib/typ, lib/slow" in lines
    assert "stave cell CELL" in lines[-1] and "boost_buf boost_pp" in lines[-1]
    assert len(lines) == 4 and max(len(line) for line in lines[1:]) < 120


def test_one_missing_corner_fails(tmp_path):
    build = tmp_path / "build"
    for folder, name in (("lef", "boost_buf.lef"), ("spice", "boost_buf.spice"), ("extracted", "boost_buf.spice"),
                         ("lib/typ", "boost_buf.lib")):
        (build / folder).mkdir(parents=True)
        (build / folder / name).write_text((CASES / "char_good_boost_buf.spice").read_text())
    with pytest.raises(StaveError, match=r"views are missing") as caught:
        compare.views(["boost_buf"], [TYP, corner("slow")], build)
    assert "  boost_buf: lib/slow" in str(caught.value).splitlines()


def test_report_goes_to_the_build_folder_unless_asked():
    arguments = cli.parser().parse_args(["compare"])
    assert Path(arguments.out) == compare.DRAFT and compare.DRAFT.is_relative_to(ROOT / "build")
    arguments = cli.parser().parse_args(["compare", "--out", "reports/kit_compare.md"])
    assert arguments.out == "reports/kit_compare.md"


def test_cell_without_equivalent_fails(tmp_path, monkeypatch):
    monkeypatch.delitem(compare.EQUIVALENTS, "boost_pp")
    with pytest.raises(StaveError, match="boost_pp has no kit equivalent"):
        compare.views(["boost_pp"], [TYP], tmp_path)


def test_compare_is_a_command():
    arguments = cli.parser().parse_args(["compare", "--corners", "typ"])
    assert arguments.run is cli.compare_command and arguments.corners == "typ"


# energy

def test_run_output_without_a_sample_fails():
    text = "\n".join(f"energy {name} 1e-15" for name in compare.BOOST_SOURCES)
    with pytest.raises(StaveError, match="no output sample"):
        compare.readings(text, compare.BOOST_SOURCES, (), ("y", "y_n"))


def test_run_output_with_a_garbled_energy_fails():
    text = "energy PHI 1.2e-15x\n"
    with pytest.raises(StaveError, match="no number"):
        compare.readings(text, compare.BOOST_SOURCES, (), ("y", "y_n"))


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    path = tmp_path_factory.mktemp("netlists") / "boost_buf.spice"
    path.write_text(circuits.netlist("boost_buf"))
    return path


def integrated(lines, sources, fclk, folder):
    """Energy per cycle of each source from a second run, its power into a 1 pF integrator read at both ends of the window."""
    first, last = (cycle / fclk for cycle in compare.window())
    control = [".control", "run"]
    for name, (net, source) in sources.items():
        low = name.lower()
        lines = lines + [f"bintegrate_{low} 0 sum_{low} i = time > 0 ? -v({net}) * i({source}) : 0",
                         f"cintegrate_{low} sum_{low} 0 1p", f"rintegrate_{low} sum_{low} 0 1e15"]
        control += [f"meas tran first_{low} find v(sum_{low}) at={first:.6e}",
                    f"meas tran last_{low} find v(sum_{low}) at={last:.6e}",
                    f'echo "integrated {name} $&first_{low} $&last_{low}"']
    text = char.simulate(folder, "integrated", "\n".join(lines + control + ["quit", ".endc", ".end", ""]))
    cycles = compare.window()[1] - compare.window()[0]
    found = {name: (float(end) - float(start)) * 1e-12 / cycles
             for name, start, end in re.findall(r"^integrated (\w+) (\S+) (\S+)\s*$", text, re.M)}
    assert set(found) == set(sources)
    return found


def agree(found, second):
    print(", ".join(f"{name} {found.sources[name] * 1e15:.4f} fJ against {value * 1e15:.4f} fJ" for name, value in second.items()))
    largest = max(abs(value) for value in second.values())
    for name, value in second.items():
        assert found.sources[name] == pytest.approx(value, rel=0.03, abs=0.01 * largest), name
    assert found.total == pytest.approx(sum(second.values()), rel=0.03)
    assert found.total > 0


def test_boost_energy_against_integrators(schematic, tmp_path):
    fclk = compare.FLOOR["typ"]
    found = compare.boost_energy("boost_buf", TYP, fclk, schematic, tmp_path / "measured")
    lines = compare.boost_circuit("boost_buf", TYP, fclk, schematic)
    agree(found, integrated(lines, compare.BOOST_SOURCES, fclk, tmp_path / "integrated"))


def test_kit_energy_against_integrators(tmp_path):
    fclk = compare.FLOOR["typ"]
    found = compare.kit_energy("boost_pp", TYP, fclk, tmp_path / "measured")
    path = compare.kit_netlist()
    lines = compare.kit_circuit("boost_pp", TYP, fclk, path.read_text(), path)
    agree(found, integrated(lines, compare.KIT_SOURCES, fclk, tmp_path / "integrated"))


# report

def synthetic_rows():
    rows = {}
    for name in ("typ", "slow"):
        delay = {"rise": compare.Delay("rise", 1e-10, "a"), "fall": compare.Delay("fall", 2e-10, "b")}
        kit = {"rise": compare.Delay("rise", 3e-10, "c", 1e-10, 1e-10), "fall": compare.Delay("fall", 2e-10, "d", 1e-10, 1e-10)}
        row = compare.Row("boost_buf", corner(name), compare.FLOOR[name], 83.46, 30.84, delay, kit)
        row.boost_energy = compare.Energy({source: 1e-15 for source in compare.BOOST_SOURCES}, {}, 1.0)
        row.kit_energy = compare.Energy({"VDD": 2e-15, "GATE": 1e-15}, {"GATE": 3e-15}, 1.0)
        rows["boost_buf", name] = row
    return rows


@pytest.mark.parametrize("dirty, words", [(True, "with uncommitted changes"), (False, "on a clean tree")])
def test_report_names_its_generator_command_and_commit(dirty, words):
    text = compare.report(synthetic_rows(), {"boost_buf": (10, 1, 10, 18)}, "stave compare --corners typ,slow",
                          "0" * 40, dirty, [TYP, corner("slow")], 15.7e-12)
    first, *rest = text.splitlines()
    assert first.startswith("Generated by `stave compare` (stave/compare.py)")
    assert f"`stave compare --corners typ,slow` at commit {'0' * 40}, {words}" in text
    assert "| boost_buf | typ | 83.46 | 30.84 | 200.0 | 300.0 | 5.00 | 3.00 |" in text


def test_static_input_gets_the_kit_cells_source():
    lines = compare.boost_circuit("boost_s2d", TYP, 750e6, "cells.spice")
    assert any(line.startswith("vd d 0 pwl(") for line in lines)
    assert not any(line.startswith(("bdata_d", "bin_d")) for line in lines)
    assert any(line.split()[:2] == ["xdut", "d"] and line.split()[-1] == "boost_s2d" for line in lines)
