import math
from pathlib import Path

import numpy as np
import pytest

from stave import char, liberty, verilog
from stave.corners import ROOT, StaveError, corner, thresholds

CASES = Path(__file__).parent / "cases"
TYP = corner("typ")


# corner file

def test_corner_file_gives_both_corners():
    assert thresholds(CASES / "corners_typ_slow.toml") == {"typ": 0.4532, "slow": 0.4475}


@pytest.mark.parametrize("text", [
    "",
    '[[corner]\nname = "typ"\n',
    '[[corner]]\nname = "typ"\nparams = {vth = "0.45 V"}\n[[corner]]\nname = "slow"\nparams = {vth = 0.4475}\n',
    '[[corner]]\nname = "typ"\nparams = {vth = 0.4532}\n',
], ids=["empty", "broken toml", "vth not a number", "slow missing"])
def test_bad_corner_file_fails(tmp_path, text):
    path = tmp_path / "corners.toml"
    path.write_text(text)
    with pytest.raises(StaveError):
        thresholds(path)


@pytest.mark.parametrize("vth, words", [(5.476, "5.476 V, outside 0.2 to 0.8 V"), (0.199, "outside"), (0.801, "outside"),
                                        ('"0.45 V"', "which is no number")])
def test_implausible_vth_names_the_file_and_corner(tmp_path, vth, words):
    path = tmp_path / "corners.toml"
    path.write_text(f'[[corner]]\nname = "typ"\nparams = {{vth = {vth}}}\n[[corner]]\nname = "slow"\nparams = {{vth = 0.4475}}\n')
    with pytest.raises(StaveError, match=f"{path}: params.vth of corner typ is .*{words}"):
        thresholds(path)


@pytest.mark.parametrize("vth", [0.2, 0.8])
def test_vth_at_the_ends_of_its_range_is_read(tmp_path, vth):
    path = tmp_path / "corners.toml"
    path.write_text(f'[[corner]]\nname = "typ"\nparams = {{vth = {vth}}}\n[[corner]]\nname = "slow"\nparams = {{vth = 0.4475}}\n')
    assert thresholds(path)["typ"] == vth


def test_missing_vth_is_named_as_missing(tmp_path):
    path = tmp_path / "corners.toml"
    path.write_text('[[corner]]\nname = "typ"\nparams = {}\n')
    with pytest.raises(StaveError, match="without params.vth"):
        thresholds(path)


def test_missing_corner_file_fails(tmp_path):
    with pytest.raises(StaveError):
        thresholds(tmp_path / "corners.toml")


# cell area from the lef

def lef(folder, text):
    (folder / "boost_buf.lef").write_text(f"VERSION 5.8 ;\n{text}\nEND LIBRARY\n")
    return folder


def test_area_of_a_small_lef(tmp_path):
    folder = lef(tmp_path, "MACRO boost_buf\n  CLASS CORE ;\n  SIZE 2.4 BY 7.56 ;\nEND boost_buf")
    assert liberty.lef_area("boost_buf", folder) == pytest.approx(18.144, rel=1e-12)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(StaveError, match="missing"):
        liberty.lef_area("boost_buf", tmp_path)


def test_lef_without_size_fails(tmp_path):
    folder = lef(tmp_path, "MACRO boost_buf\n  CLASS CORE ;\n  SYMMETRY X Y ;\nEND boost_buf")
    with pytest.raises(StaveError, match="SIZE"):
        liberty.lef_area("boost_buf", folder)


def test_lef_with_a_garbled_size_fails(tmp_path):
    folder = lef(tmp_path, "MACRO boost_buf\n  CLASS CORE ;\n  SIZE 2.4 BY 7..56 ;\nEND boost_buf")
    with pytest.raises(StaveError):
        liberty.lef_area("boost_buf", folder)


def test_size_of_the_next_macro_is_not_taken(tmp_path):
    folder = lef(tmp_path, "MACRO boost_buf\n  CLASS CORE ;\nEND boost_buf\n"
                           "MACRO slice_tap\n  CLASS CORE ;\n  SIZE 0.48 BY 7.56 ;\nEND slice_tap")
    with pytest.raises(StaveError):
        liberty.lef_area("boost_buf", folder)


# verilog entries

@pytest.mark.parametrize("entry, written", [(-1e-15, 0.0), (-40e-12, 0.0), (1e-15, 1e-15), (40e-12, 40e-12)])
def test_negative_delay_is_written_as_zero(entry, written):
    values = np.full((5, 5), 99e-12)
    values[verilog.POINT] = entry
    assert verilog.pick(values) == written


def test_garbled_delay_entry_fails():
    values = np.full((5, 5), 99e-12)
    values[verilog.POINT] = math.nan
    with pytest.raises(StaveError):
        verilog.pick(values)


def constraint(rise, fall):
    tables = {1: np.full((5, 5), 9e-12), 0: np.full((5, 5), 9e-12)}
    tables[1][0, 0], tables[0][0, 0] = rise, fall
    return char.Constraint("A", "PHI", "setup", tables)


@pytest.mark.parametrize("rise, fall", [(30e-12, -20e-12), (-20e-12, 30e-12), (30e-12, 29.9e-12), (29.9e-12, 30e-12)])
def test_constraint_takes_the_greater_edge(rise, fall):
    assert verilog.constraint_value(constraint(rise, fall)) == max(rise, fall)


@pytest.mark.parametrize("rise, fall", [(math.nan, 30e-12), (30e-12, math.nan)], ids=["rise", "fall"])
def test_garbled_constraint_entry_fails(rise, fall):
    with pytest.raises(StaveError):
        verilog.constraint_value(constraint(rise, fall))


def test_constraint_without_a_fall_table_fails():
    garbled = char.Constraint("A", "PHI", "setup", {1: np.zeros((5, 5))})
    with pytest.raises(StaveError):
        verilog.constraint_value(garbled)


# held level at the operating point

@pytest.mark.parametrize("vphi", [1.2, 1.08])
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_held_level_just_inside(vphi, sign):
    char.check_held(0.6 + sign * 0.0999 * vphi, 0.6, vphi, "Y")


@pytest.mark.parametrize("vphi", [1.2, 1.08])
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_held_level_just_past(vphi, sign):
    with pytest.raises(StaveError, match="lost its level"):
        char.check_held(0.6 + sign * 0.1001 * vphi, 0.6, vphi, "Y")


def test_held_level_that_did_not_read_fails():
    with pytest.raises(StaveError):
        char.check_held(math.nan, 0.6, 1.2, "Y")


# stated levels

BOOST_BUF_LEVELS = 'levels = {Y = ["vdd / 2", "(vdd + vth) / 2 - 0.05"]'


@pytest.fixture(scope="module")
def bench():
    return char.Bench("boost_buf", TYP, CASES / "char_passive_boost_buf.spice", char.Shape.read())


def config_with(folder, low, high):
    text = (ROOT / "signoff" / "stave.toml").read_text()
    assert BOOST_BUF_LEVELS in text
    path = folder / "stave.toml"
    path.write_text(text.replace(BOOST_BUF_LEVELS, f'levels = {{Y = ["{low}", "{high}"]', 1))
    return path


@pytest.mark.parametrize("low, high", [("vdd / 2", "vdd / 4"), ("vdd / 2", "vdd / 2"), ("vdd / 2", "vdd / 2 - 0.001")])
def test_levels_that_do_not_rise_fail(tmp_path, bench, low, high):
    with pytest.raises(StaveError, match="do not rise"):
        char.stated_levels("boost_buf", bench, config_with(tmp_path, low, high))


@pytest.mark.parametrize("low, high, expected", [("vdd / 4", "vdd / 2", (0.3, 0.6)), ("vdd / 2", "vdd / 2 + 0.001", (0.6, 0.601))])
def test_levels_that_rise_are_read(tmp_path, bench, low, high, expected):
    found = char.stated_levels("boost_buf", bench, config_with(tmp_path, low, high))
    assert found["Y"] == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("low, high", [("vdd / 2", "vdd + nosuchname"), ("vdd / 2", "import os"),
    ("vdd / 2", "vdd /")])
def test_level_that_does_not_evaluate_fails(tmp_path, bench, low, high):
    with pytest.raises(StaveError):
        char.stated_levels("boost_buf", bench, config_with(tmp_path, low, high))


def test_missing_configuration_fails(tmp_path, bench):
    with pytest.raises(StaveError):
        char.stated_levels("boost_buf", bench, tmp_path / "stave.toml")


# slew index

@pytest.mark.parametrize("name", ["typ", "slow"])
def test_clock_index_runs_from_the_fast_to_the_slow_clock_edge_through_the_floor(name):
    shape = char.Shape.read()
    found = char.clock_slews(shape, corner(name))
    assert len(found) == 5 and all(np.diff(found) > 0)
    assert found[0] == pytest.approx(shape.slew_of_rate(char.CLOCK_RATES[0]), rel=1e-12, abs=0)
    assert found[-1] == pytest.approx(shape.slew_of_rate(char.CLOCK_RATES[1]), rel=1e-12, abs=0)
    assert found[1] == pytest.approx(char.phi_slew(corner(name).floor), rel=1e-12, abs=0)


@pytest.mark.parametrize("rate, picoseconds", [(750e6, 42.51), (475e6, 67.13)])
def test_floor_edge_is_the_sine_between_the_thresholds(rate, picoseconds):
    # by hand: a sine crosses 45 % and 55 % of its swing at acos(0.1) and acos(-0.1), 0.20034 rad apart,
    # which is 0.20034 / (2 pi 750 MHz) = 42.51 ps
    assert char.phi_slew(rate) * 1e12 == pytest.approx(picoseconds, abs=0.01)


def test_clock_rates_in_the_wrong_order_fail(monkeypatch):
    monkeypatch.setattr(char, "CLOCK_RATES", char.CLOCK_RATES[::-1])
    with pytest.raises(StaveError, match="slew index"):
        char.clock_slews(char.Shape.read(), corner("typ"))


def test_floor_outside_the_clock_rates_fails(monkeypatch):
    monkeypatch.setattr(char, "CLOCK_RATES", (0.5e9, 0.1e9))
    with pytest.raises(StaveError, match="floor"):
        char.clock_slews(char.Shape.read(), corner("typ"))


def test_data_index_runs_between_its_ends():
    found = char.data_slews()
    assert len(found) == 5 and all(np.diff(found) > 0)
    assert found[0] == pytest.approx(char.FASTEST_DATA_SLEW, rel=1e-12, abs=0)
    assert found[-1] == pytest.approx(char.SLOWEST_DATA_SLEW, rel=1e-12, abs=0)


@pytest.mark.parametrize("fastest, slowest", [(0.46e-9, 2.4e-12), (0.0, 0.46e-9), (0.46e-9, 0.46e-9)],
                         ids=["swapped", "zero", "equal"])
def test_data_index_with_bad_ends_fails(monkeypatch, fastest, slowest):
    monkeypatch.setattr(char, "FASTEST_DATA_SLEW", fastest)
    monkeypatch.setattr(char, "SLOWEST_DATA_SLEW", slowest)
    with pytest.raises(StaveError, match="slew index"):
        char.data_slews()


# search ends

FAIL, PASSING = -1e-9, 1e-9


def halving(limit, low=FAIL, high=PASSING):
    trials = []
    while high - low > char.resolution(low, high):
        gap = (low + high) / 2
        trials.append((gap, gap >= limit))
        low, high = (low, gap) if gap >= limit else (gap, high)
    return trials


@pytest.mark.parametrize("limit", [FAIL + 0.1e-9, 0.25e-9, PASSING - 0.1e-9], ids=["near the failing end", "inside", "near the passing end"])
def test_search_end_inside_its_range(limit):
    fail, passing, _ = char.replay(halving(limit), (FAIL, PASSING), 0.0, 1e-15)
    assert fail < limit <= passing
    assert passing - fail <= char.resolution(fail, passing)


@pytest.mark.parametrize("limit", [FAIL, PASSING + 1e-12], ids=["below", "above"])
def test_search_for_a_limit_just_past_its_range_fails(limit):
    with pytest.raises(StaveError, match="every trial passed|no trial passed"):
        char.replay(halving(limit), (FAIL, PASSING), 0.0, 1e-15)


def test_search_with_a_nan_trial_fails():
    trials = halving(0.25e-9)
    trials[0] = (math.nan, trials[0][1])
    with pytest.raises(StaveError, match="where the search puts one"):
        char.replay(trials, (FAIL, PASSING), 0.0, 1e-15)


def test_search_with_its_ends_swapped_fails():
    with pytest.raises(StaveError):
        char.replay(halving(0.25e-9), (PASSING, FAIL), 0.0, 1e-15)
