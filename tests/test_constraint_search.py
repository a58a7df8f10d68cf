from pathlib import Path

import numpy as np
import pytest

from stave import char
from stave.corners import StaveError, corner

CASES = Path(__file__).parent / "cases"
TYP = corner("typ")
GRID = [(0, 0), (0, 1)]
LIMITS = {(0, 0): 40e-12, (0, 1): 42e-12}


@pytest.fixture
def work(tmp_path):
    return char.Characterisation("boost_buf", TYP, CASES / "char_passive_boost_buf.spice", tmp_path)


def searched(low, high, limit, ramp, wide=None, step=None):
    """(trials, failing end, passing end) of the deck's search for a cell that passes from limit on."""
    trials = []

    def trial(gap):
        trials.append((gap, gap >= limit))
        return gap >= limit

    def halve(low, high):
        while high - low > char.resolution(low, high, ramp):
            gap = (low + high) / 2
            low, high = (low, gap) if trial(gap) else (gap, high)
        return low, high

    low, high = halve(low, high)
    outcomes = {passed for _, passed in trials}
    if step is not None and len(outcomes) == 1:
        up = not outcomes.pop()
        end = wide[1] if up else wide[0]
        while True:
            gap = min(low + step, end) if up else max(high - step, end)
            passed = trial(gap)
            low, high = (low, gap) if passed else (gap, high)
            if passed == up or gap == end:
                break
            step *= 2
        low, high = halve(low, high)
    return trials, low, high


def lines(point, trials, low, high):
    found = [f"TRIAL 0 {point[0]} {point[1]} {gap:.6e} {int(passed)}" for gap, passed in trials]
    passes = sum(passed for _, passed in trials)
    return found + [f"SEARCH 0 {point[0]} {point[1]} {high:.6e} {low:.6e} {passes} {len(trials)}"]


def session(work, monkeypatch, text):
    monkeypatch.setattr(char, "simulate", lambda folder, stem, deck: "\n".join(["* log", *text, ""]))
    return work.constraint("A", True, "setup", grid=GRID)


def wide_search(work, limit=LIMITS[0, 0]):
    return searched(*work.wide_bracket("setup", 0, 0), limit, work.ramp(0, 0))


def first_value(work):
    _, _, high = wide_search(work)
    return float(f"{high:.6e}")


def forecast_search(work, limit=LIMITS[0, 1]):
    value, ramp = first_value(work), work.ramp(0, 1)
    step = char.resolution(value, value, ramp)
    return searched(value - step, value + step, limit, ramp, work.wide_bracket("setup", 0, 1), step)


def test_forecast_point_searches_around_its_neighbour(work, monkeypatch):
    first, second = wide_search(work), forecast_search(work)
    found = session(work, monkeypatch, lines((0, 0), *first) + lines((0, 1), *second))
    assert found[0, 1] == pytest.approx(second[2], rel=1e-5, abs=0)
    assert LIMITS[0, 1] <= found[0, 1] <= LIMITS[0, 1] + char.resolution(found[0, 1], found[0, 1], work.ramp(0, 1))
    assert work.searches == [("setup", "A", True, 2, 0, len(first[0]) + len(second[0]))]


@pytest.mark.parametrize("shift", [-150e-12, 300e-12], ids=["down", "up"])
def test_limit_outside_the_forecast_bracket_is_counted_and_printed(work, monkeypatch, capsys, shift):
    limit = LIMITS[0, 1] + shift
    second = forecast_search(work, limit)
    found = session(work, monkeypatch, lines((0, 0), *wide_search(work)) + lines((0, 1), *second))
    assert limit <= found[0, 1] <= limit + char.resolution(found[0, 1], found[0, 1], work.ramp(0, 1))
    assert work.searches[0][4] == 1
    assert "outside the forecast bracket at 1 of 2 points" in capsys.readouterr().out


@pytest.mark.parametrize("limit, message", [(-5e-9, "passed down"), (5e-9, "failed up")])
def test_step_to_the_end_of_the_wide_bracket_with_one_outcome_fails(work, monkeypatch, limit, message):
    second = forecast_search(work, limit)
    with pytest.raises(StaveError, match=message):
        session(work, monkeypatch, lines((0, 0), *wide_search(work)) + lines((0, 1), *second))


@pytest.mark.parametrize("shift", [-0.5e-12, 0.5e-12])
def test_trial_other_than_the_forecast_bracket_fails(work, monkeypatch, shift):
    trials, low, high = forecast_search(work)
    moved = [(gap + shift, passed) for gap, passed in trials]
    with pytest.raises(StaveError, match="where the search puts one"):
        session(work, monkeypatch, lines((0, 0), *wide_search(work)) + lines((0, 1), moved, low + shift, high + shift))


def test_missing_last_trial_fails(work, monkeypatch):
    trials, low, high = wide_search(work)
    with pytest.raises(StaveError, match="stopped before"):
        session(work, monkeypatch, lines((0, 0), trials[:-1], low, high))


def test_extra_trial_fails(work, monkeypatch):
    trials, low, high = wide_search(work)
    extra = trials + [((low + high) / 2, True)]
    with pytest.raises(StaveError, match="after the search had ended"):
        session(work, monkeypatch, lines((0, 0), extra, low, high))


def test_result_that_disagrees_with_its_trials_fails(work, monkeypatch):
    trials, low, high = wide_search(work)
    with pytest.raises(StaveError, match="the search ended"):
        session(work, monkeypatch, lines((0, 0), trials, low, high + 1e-12))


def test_missing_point_fails(work, monkeypatch):
    with pytest.raises(StaveError, match="no result at point 0, 1"):
        session(work, monkeypatch, lines((0, 0), *wide_search(work)))


def test_trials_at_a_point_with_no_result_fails(work, monkeypatch):
    first, second = wide_search(work), forecast_search(work)
    stray = ["TRIAL 0 1 1 1.000000e-11 1"]
    with pytest.raises(StaveError, match="no result"):
        session(work, monkeypatch, lines((0, 0), *first) + lines((0, 1), *second) + stray)


@pytest.mark.parametrize("change", [lambda line: line.replace("e-", "x-", 1), lambda line: line[:-1] + "2",
                                    lambda line: " ".join([*line.split()[:4], "nan", line.split()[5]])],
                         ids=["gap", "verdict", "nan"])
def test_garbled_trial_fails(work, monkeypatch, change):
    text = lines((0, 0), *wide_search(work))
    text[0] = change(text[0])
    with pytest.raises(StaveError, match="cannot read"):
        session(work, monkeypatch, text)


def test_undecided_wide_search_fails(work, monkeypatch):
    fail, _ = work.wide_bracket("setup", 0, 0)
    trials, low, high = wide_search(work, fail - 1e-9)
    assert all(passed for _, passed in trials)
    with pytest.raises(StaveError, match="every trial passed"):
        session(work, monkeypatch, lines((0, 0), trials, low, high))


# the search on its own

@pytest.mark.parametrize("trials, ends", [([(0.0, False), (2e-12, True)], (0.0, 2e-12)),
                                          ([(0.0, False), (2e-12, True), (1e-12, False)], (1e-12, 2e-12))],
                         ids=["stops", "goes on"])
def test_search_within_rounding_of_its_resolution_may_stop_or_go_on(trials, ends):
    fail, passing, stepped = char.replay(trials, (-4e-12, 4e-12), 0.0, 1e-15)
    assert (fail, passing, stepped) == (*ends, False)


def test_search_that_stops_just_short_of_its_resolution_fails():
    with pytest.raises(StaveError, match="stopped before"):
        char.replay([(0.0, False), (2.01e-12, True)], (-4.02e-12, 4.02e-12), 0.0, 1e-15)


def test_search_without_a_failing_end_below_its_passing_end_fails():
    with pytest.raises(StaveError, match="failing end below"):
        char.replay([], (4e-12, -4e-12), 0.0, 1e-15)


# brackets, resolution and forecasts

@pytest.mark.parametrize("order", [(1, 2, 3), (3, 1, 2), (2, 3, 1)])
def test_bracket_spans_the_least_and_greatest_forecast(order):
    values = [value * 1e-12 for value in order]
    assert char.bracket(values, 4e-12) == pytest.approx((-3e-12, 7e-12), rel=0, abs=1e-18)


@pytest.mark.parametrize("values, margin", [([], 4e-12), ([1e-12, np.nan], 4e-12), ([1e-12], 0.0)],
                         ids=["none", "nan", "no margin"])
def test_bracket_without_forecasts_or_margin_fails(values, margin):
    with pytest.raises(StaveError):
        char.bracket(values, margin)


@pytest.mark.parametrize("terms", [(1e-12, 3e-12, 2e-12), (3e-12, 1e-12, 2e-12), (2e-12, 1e-12, 3e-12)])
def test_greatest_and_least_expressions(terms):
    names = ["a", "b", "c"]
    scope = dict(zip(names, terms)) | {"abs": abs}
    assert eval(char.largest(names), scope) == pytest.approx(3e-12, rel=0, abs=1e-20)
    assert eval(char.smallest(names), scope) == pytest.approx(1e-12, rel=0, abs=1e-20)


@pytest.mark.parametrize("low, high, ramp, width", [
    (-1e-9, 1e-9, 0.0, 2e-12), (100e-12, 200e-12, 0.0, 5e-12), (-1e-9, 0.0, 0.0, 2e-12), (-300e-12, -200e-12, 0.0, 10e-12),
    (10e-12, 30e-12, 0.0, 2e-12), (39e-12, 50e-12, 0.0, 2e-12), (41e-12, 50e-12, 0.0, 2.05e-12),
    (-1e-9, 1e-9, 190e-12, 2e-12), (-1e-9, 1e-9, 210e-12, 2.1e-12), (100e-12, 200e-12, 600e-12, 6e-12)])
def test_resolution_is_two_ps_five_percent_of_the_least_magnitude_or_one_percent_of_the_edge(low, high, ramp, width):
    assert char.resolution(low, high, ramp) == pytest.approx(width, rel=1e-9, abs=0)
    assert char.resolution(high, low, ramp) == pytest.approx(width, rel=1e-9, abs=0)


def test_point_ramp_is_the_longer_edge(work):
    clock, data = work.shape.ramp(work.clock_slews[0]), work.shape.ramp(work.data_slews[4])
    assert clock < data
    assert work.ramp(0, 4) == data
    assert work.ramp(0, 0) == max(clock, work.shape.ramp(work.data_slews[0]))


def test_forecasts_are_exact_for_a_limit_linear_in_both_ramps(work):
    ramps = [[work.shape.ramp(slew) for slew in slews] for slews in (work.clock_slews, work.data_slews)]

    def limit(i, j):
        return 5e-12 + 0.13 * ramps[0][i] - 0.07 * ramps[1][j]

    solved = {(a, b) for a in range(3) for b in range(5) if (a, b) < (2, 3)}
    found = work.forecasts(2, 3, solved)
    assert len(found) == 3
    for forecast in found:
        value = sum(weight * limit(*point) for point, weight in forecast.items())
        assert value == pytest.approx(limit(2, 3), rel=0, abs=1e-16)


def test_forecasts_use_only_solved_points(work):
    assert work.forecasts(0, 0, set()) == []
    assert work.forecasts(0, 1, {(0, 0)}) == [{(0, 0): 1.0}]
    assert work.forecasts(1, 1, {(0, 1)}) == [{(0, 1): 1.0}]
