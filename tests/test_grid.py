"""Reduced constraint tables: the data-slew points dropped from a full table, and the side values searched at
the probe points only."""
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from stave import char, circuits, liberty
from stave.corners import ROOT, StaveError, corner

PS = 1e-12
DATA = [2.4, 8.28, 28.57, 98.55, 340.0]
LIBRARY_CELLS = [entry["name"] for entry in tomllib.loads((ROOT / "signoff" / "stave.toml").read_text())["cell"]
                 if not isinstance(circuits.cell(entry["name"]), circuits.Plain)]


def line(values):
    """A table of one row that is linear in data slew at the kept points, with the dropped points given."""
    row = np.interp(DATA, [DATA[k] for k in char.DATA_KEPT], [values[k] for k in char.DATA_KEPT])
    for k, value in enumerate(values):
        if value is not None:
            row[k] = value
    return [list(row * PS)]


def guess(column):
    return float(np.interp(DATA[column], [DATA[k] for k in char.DATA_KEPT], [100.0, 200.0, 400.0]))


# dropped points

def test_dropped_points_on_the_line_pass():
    assert char.drop_misses(np.array(DATA) * PS, line([100, None, 200, None, 400])) == []


@pytest.mark.parametrize("offset, missed", [(1.99, False), (2.01, True)], ids=["inside 2 ps", "past 2 ps"])
def test_a_small_value_is_judged_by_2_ps(offset, missed):
    # 5 % of a 10 ps value is 0.5 ps, so 2 ps is the wider limit
    values = [10, None, 12, None, 20]
    near = float(np.interp(DATA[1], [DATA[0], DATA[2]], [10, 12]))
    values[1] = near + offset
    found = char.drop_misses(np.array(DATA) * PS, line(values))
    assert bool(found) == missed


@pytest.mark.parametrize("share, missed", [(0.049, False), (0.051, True)], ids=["inside 5 %", "past 5 %"])
def test_a_large_value_is_judged_by_5_percent(share, missed):
    # at 200 ps, 5 % is 10 ps, so 5 % is the wider limit; the dropped value v lies share * v from the line
    near = guess(3)
    value = near / (1 - share)
    found = char.drop_misses(np.array(DATA) * PS, line([100, None, 200, value, 400]))
    assert bool(found) == missed
    if missed:
        (row, column, got, interpolated), = found
        assert (row, column) == (0, 3) and got == pytest.approx(value * PS) and interpolated == pytest.approx(near * PS)


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_a_miss_either_side_of_the_line_counts(sign):
    values = [100, None, 200, guess(3) + sign * 30, 400]
    assert len(char.drop_misses(np.array(DATA) * PS, line(values))) == 1


@pytest.mark.parametrize("data, values", [
    (DATA[:4], line([100, None, 200, None, 400])),
    (DATA, [[1e-10, 2e-10, float("nan"), 3e-10, 4e-10]]),
    (DATA[::-1], line([100, None, 200, None, 400])),
    (DATA, []),
], ids=["short index", "not a number", "falling index", "empty"])
def test_a_garbled_full_table_fails(data, values):
    with pytest.raises(StaveError, match="full table"):
        char.drop_misses(np.array(data) * PS, values)


# probe points and side values

def test_probe_points_are_the_corners_and_the_middle():
    assert char.probe_points(range(5), (0, 2, 4)) == [(0, 0), (0, 4), (2, 2), (4, 0), (4, 4)]
    assert char.probe_points(range(5), range(5)) == [(0, 0), (0, 4), (2, 2), (4, 0), (4, 4)]


@pytest.mark.parametrize("first, second, kept", [(10, 20, [1]), (20, 10, [0])], ids=["second worse", "first worse"])
def test_the_worse_side_is_kept_in_both_orders(first, second, kept):
    found, close = char.prune_sides({0: [first * PS] * 5, 1: [second * PS] * 5})
    assert found == kept
    assert close == {1 - kept[0]: False}


def test_a_side_worse_at_one_probe_only_is_kept():
    found, close = char.prune_sides({0: [50 * PS] * 5, 1: [40 * PS, 40 * PS, 60 * PS, 40 * PS, 40 * PS]})
    assert found == [0, 1] and close == {}


def test_a_tie_keeps_the_first_and_names_the_second_covered():
    found, close = char.prune_sides({0: [30 * PS] * 5, 1: [30 * PS] * 5})
    assert found == [0] and close == {1: True}


@pytest.mark.parametrize("below, close", [(1.9, True), (2.1, False)], ids=["within 2 ps", "past 2 ps"])
def test_a_side_below_the_worst_is_covered_only_within_2_ps_at_every_probe(below, close):
    _, found = char.prune_sides({0: [30 * PS] * 5, 1: [30 * PS] * 4 + [(30 - below) * PS]})
    assert found == {1: close}


@pytest.mark.parametrize("values", [{}, {0: [1e-12] * 5, 1: [1e-12] * 4}, {0: [1e-12] * 4 + [float("nan")]}],
                         ids=["none", "unequal counts", "not a number"])
def test_garbled_probe_values_fail(values):
    with pytest.raises(StaveError):
        char.prune_sides(values)


# the full-grid file

def results(tmp_path):
    work = char.Characterisation("boost_buf", corner("typ"), ROOT / "tests" / "cases" / "char_passive_boost_buf.spice",
                                 tmp_path, grid={})
    full = np.outer(np.arange(1, 6), np.arange(1, 6)) * 10 * PS
    result = char.Result("boost_buf", corner("typ"), work.levels, work.clock_slews, work.data_slews, work.loads, Path("x"))
    result.constraints = [char.Constraint("A", "PHI", kind, {1: full + k * PS, 0: full - k * PS})
                          for k, kind in enumerate(("setup", "hold"))]
    result.constraints += [char.Constraint("A_N", "PHI", "setup", {1: full, 0: full})]
    return work, result, full


def test_full_tables_are_written_and_read_back(tmp_path):
    work, result, full = results(tmp_path)
    path = char.write_grid("boost_buf", [result], tmp_path)
    assert path.read_text().startswith("# generated by stave char --full-grid")
    found = char.read_grid("boost_buf", tmp_path)
    assert set(found) == {("typ", kind, "A", edge) for kind in ("setup", "hold") for edge in ("rise", "fall")}
    clock, data, values = found["typ", "hold", "A", "fall"]
    assert np.allclose(clock, work.clock_slews, rtol=1e-8) and np.allclose(data, work.data_slews, rtol=1e-8)
    assert np.allclose(values, full - PS, rtol=1e-6)


def test_a_missing_full_grid_file_reads_as_none(tmp_path):
    assert char.read_grid("boost_buf", tmp_path) == {}


@pytest.mark.parametrize("text", ["[[table]]\ncorner = \"typ\"\n", "not toml [", 
                                  "[[table]]\ncorner = \"typ\"\nkind = \"setup\"\npin = \"A\"\nedge = \"rise\"\n"
                                  "clock_slews = [1, 2]\ndata_slews = [1, 2, 3]\nvalues = [[1, 2], [3, 4]]\n"],
                         ids=["fields missing", "not toml", "wrong shape"])
def test_a_garbled_full_grid_file_fails(tmp_path, text):
    (tmp_path / "boost_buf.toml").write_text(text)
    with pytest.raises(StaveError, match="full constraint tables"):
        char.read_grid("boost_buf", tmp_path)


def test_columns_follow_the_full_table(tmp_path):
    work, result, full = results(tmp_path)
    char.write_grid("boost_buf", [result], tmp_path)
    work.grid = char.read_grid("boost_buf", tmp_path)
    # each row of the test table is linear in the column number, which is not linear in the data slew
    columns, reason, furthest = work.columns("A", True, "setup")
    assert columns == tuple(range(5)) and "dropped points of their full tables" in reason and furthest[:2] == (4, 3)
    work.grid = {key: (clock, data, np.tile(np.interp(data, data[[0, 4]], [10 * PS, 50 * PS]), (5, 1)))
                 for key, (clock, data, _) in work.grid.items()}
    assert work.columns("A", True, "setup") == (char.DATA_KEPT, None, None)
    assert work.columns("B", True, "setup")[0] == tuple(range(5))
    work.clock_slews = tuple(slew * 1.01 for slew in work.clock_slews)
    assert "another slew index" in work.columns("A", True, "setup")[1]


def test_liberty_names_a_template_for_each_table_width():
    lines = liberty.header("x", corner("typ"), {"vddp": 0.87, "vssp": 0.33}, ROOT / "x.spice", [1e-11] * 5,
                           [k * 1e-11 for k in range(1, 6)], [1e-15] * 5, widths=[3, 5, 3], remarks=["a remark"])
    text = "\n".join(lines)
    assert "lu_table_template (constraint_template)" in text and "lu_table_template (constraint_kept_template)" in text
    kept = re.search(r"constraint_kept_template\) \{.*?index_2 \(\"([^\"]*)\"\)", text, re.S)[1]
    assert kept == "0.01, 0.03, 0.05"
    assert "A remark." in text


# the committed library

def constraint_tables(text):
    """(pin, kind, edge, template, values) of every setup and hold table of a Liberty file."""
    found = []
    for block in re.split(r"\n    pin \(", text)[1:]:
        pin = block.split(")")[0]
        for kind, body in re.findall(r"timing_type : (setup|hold)_rising;(.*?)\n      \}", block, re.S):
            for edge, template, values in re.findall(r"(rise|fall)_constraint \((\w+)\) \{\s*values \((.*?)\);", body, re.S):
                rows = re.findall(r'"([^"]*)"', values)
                found.append((pin, kind, edge, template, np.array([[float(word) for word in row.split(",")] for row in rows]) * 1e-9))
    return found


@pytest.mark.parametrize("cell", LIBRARY_CELLS)
def test_committed_tables_drop_points_only_where_the_full_table_allows(cell):
    """Every reduced setup and hold table of the committed Liberty has a full table on the same index whose
    dropped points lie within 5 % or 2 ps of the interpolated value, and values within two search
    resolutions of its own."""
    grid = char.read_grid(cell)
    assert grid, f"{cell} has no full-grid tables in lib/grid"
    shape = char.Shape.read()
    for name in ("typ", "slow"):
        text = (ROOT / "lib" / name / f"{cell}.lib").read_text()
        tables = constraint_tables(text)
        spec = circuits.cell(cell)
        rails = sum(2 if circuits.complement(spec, pin) else 1 for pin in spec.inputs)
        assert len(tables) == 4 * rails
        kept = re.search(r"constraint_kept_template\) \{.*?index_1 \(\"([^\"]*)\"\).*?index_2 \(\"([^\"]*)\"\)", text, re.S)
        for pin, kind, edge, template, table in tables:
            base = pin[:-2] if pin.endswith("_N") else pin
            rising = (edge == "rise") != pin.endswith("_N")
            clock, data, full = grid[name, kind, base, "rise" if rising else "fall"]
            where = (cell, name, pin, kind, edge)
            if template == "constraint_template":
                # a table keeps all five points only where its full table does not allow dropping
                assert table.shape == (5, 5) and char.drop_misses(data, full), where
                continue
            assert char.drop_misses(data, full) == [], where
            assert np.allclose([float(word) * 1e-9 for word in kept[2].split(",")], data[list(char.DATA_KEPT)], rtol=1e-5)
            assert np.allclose([float(word) * 1e-9 for word in kept[1].split(",")], clock, rtol=1e-5)
            for (i, k), value in np.ndenumerate(table):
                j = char.DATA_KEPT[k]
                step = char.resolution(value, full[i, j], max(shape.ramp(clock[i]), shape.ramp(data[j])))
                assert abs(value - full[i, j]) <= 2 * step, (*where, i, j, value, full[i, j])


# probe points in real runs

@pytest.fixture(scope="module")
def pp_schematic(tmp_path_factory):
    path = tmp_path_factory.mktemp("netlists") / "boost_pp.spice"
    path.write_text(circuits.netlist("boost_pp"))
    return path


def test_phi_tables_from_probes_match_every_state_on_a_small_grid(pp_schematic, tmp_path):
    """boost_pp on a 3 by 3 grid: the PHI tables that run every state at the probes and the slowest states
    elsewhere against a run of every state at every point."""
    pruned = char.Characterisation("boost_pp", corner("typ"), pp_schematic, tmp_path / "pruned", grid={})
    every = char.Characterisation("boost_pp", corner("typ"), pp_schematic, tmp_path / "every", grid={}, full=True)
    for work in (pruned, every):
        work.clock_slews, work.loads = work.clock_slews[::2][:3], work.loads[::2][:3]
    found, expected = pruned.clock(), every.clock()
    assert set(found) == set(expected)
    # a run with fewer events takes other time steps, which moved a delay by up to 0.2 ps at the slowest edge;
    # a missed slower state would move it by picoseconds
    for key in expected:
        (delay, slew, energy), (delay_every, slew_every, energy_every) = found[key], expected[key]
        assert np.allclose(delay, delay_every, rtol=0, atol=0.5e-12), key
        assert np.allclose(slew, slew_every, rtol=0, atol=0.5e-12), key
        assert np.allclose(energy, energy_every, rtol=0.02, atol=1e-17), key
    # boost_pp sets Y low from three input states, so two of them run at the probes only
    assert [note for note in pruned.notes if "probe points only" in note]
    assert not every.notes


def test_side_values_searched_at_the_probes_only_are_named(tmp_path, monkeypatch):
    """A two-side pin whose second side value is 10 ps below the first at every probe: the rest of the table
    is searched for the first only, and the note names the second as below it."""
    work = char.Characterisation("boost_xor2", corner("typ"), ROOT / "tests" / "cases" / "char_passive_boost_buf.spice",
                                 tmp_path, grid={})
    calls = []

    def search(pin, rising, kind, stem, grid, bounds, numbers, known, columns):
        calls.append((stem, list(grid), list(numbers), dict(known)))
        values = np.full((2, 5, 5), np.nan)
        for number in numbers:
            for i, j in grid:
                values[number, i, j] = (100 - 10 * number + i + j) * PS
        for (number, i, j), value in known.items():
            values[number, i, j] = value
        return values

    monkeypatch.setattr(work, "search", search)
    table = work.constraint("A", True, "setup")
    assert not np.isnan(table).any()
    assert calls[0][0].endswith("_probes") and calls[0][2] == [0, 1] and len(calls[0][1]) == 5
    assert calls[1][2] == [0] and len(calls[1][1]) == 20 and len(calls[1][3]) == 5
    assert np.allclose(table, (100 + np.add.outer(np.arange(5), np.arange(5))) * PS)
    note, = work.notes
    assert "side B = 1 searched at the five probe points only, below B = 0 at every probe" in note


# the integration rule of the constraint searches (a listed miss)

@pytest.mark.xfail(reason="listed miss: the trapezoidal rule of the constraint searches (trtol=7) puts the hold of "
                          "boost_buf's A falling at typ, clock slew 5 and data slew 2, about 100 ps before the gear "
                          "rule does, two search resolutions away; open/char:constraint_rule in signoff/pending",
                   strict=True)
def test_constraint_rule_against_gear_at_one_point(tmp_path, monkeypatch):
    netlist = char.EXTRACTED / "boost_buf.spice"
    assert netlist.is_file(), "the extracted boost_buf is built by `stave cell boost_buf`"
    found = {}
    for rule in ("trap", "gear"):
        if rule == "gear":
            monkeypatch.setattr(char, "CONSTRAINT_OPTIONS", char.OPTIONS)
        work = char.Characterisation("boost_buf", corner("typ"), netlist, tmp_path / rule, grid={}, full=True)
        found[rule] = work.constraint("A", False, "hold", grid=[(4, 1)])[4, 1]
    step = char.resolution(found["gear"], found["gear"], work.ramp(4, 1))
    print(f"hold {found['trap'] * 1e12:.1f} ps with trap against {found['gear'] * 1e12:.1f} ps with gear")
    assert abs(found["trap"] - found["gear"]) <= step
