from pathlib import Path

import numpy as np
import pytest

from stave import char
from stave.corners import StaveError, corner

CASES = Path(__file__).parent / "cases"
TYP = corner("typ")
GRID = [(0, 0), (0, 1)]


@pytest.fixture
def work(tmp_path):
    return char.Characterisation("boost_buf", TYP, CASES / "char_passive_boost_buf.spice", tmp_path)


def bisect(fail, passing, limit):
    """The echo of an ngspice search between two ends for a limit: hi, lo, passes, trials, fail, passing."""
    low, high, passes, trials = fail, passing, 0, 0
    while high - low > char.resolution(low, high):
        gap = (low + high) / 2
        trials += 1
        if gap >= limit:
            high, passes = gap, passes + 1
        else:
            low = gap
    return high, low, passes, trials, fail, passing


def line(word, point, *values):
    return " ".join([word, "0", *map(str, point), *(f"{value:.6e}" for value in values)])


def session(work, monkeypatch, lines):
    monkeypatch.setattr(char, "simulate", lambda folder, stem, deck: "\n".join(["* log", *lines, ""]))
    return work.constraint("A", True, "setup", grid=GRID)


LIMITS = {(0, 0): 40e-12, (0, 1): 47e-12}


def wide_line(work, point, limit=None):
    return line("BISECT", point, *bisect(*work.wide_bracket("setup", *point), LIMITS[point] if limit is None else limit))


def first_value(work):
    return float(wide_line(work, (0, 0)).split()[4])


def forecast_bracket(work):
    return char.bracket([first_value(work)], work.margin(0, 1))


def test_forecast_point_searches_around_its_neighbour(work, monkeypatch):
    echo = bisect(*forecast_bracket(work), LIMITS[0, 1])
    found = session(work, monkeypatch, [wide_line(work, (0, 0)), line("BISECT", (0, 1), *echo)])
    assert found[0, 1] == pytest.approx(echo[0], rel=1e-5, abs=0)
    assert LIMITS[0, 1] <= found[0, 1] <= LIMITS[0, 1] + char.RESOLUTION
    first = bisect(*work.wide_bracket("setup", 0, 0), LIMITS[0, 0])
    assert work.searches == [("setup", "A", True, 2, 0, first[3] + echo[3])]


def test_fallback_is_counted_and_printed(work, monkeypatch, capsys):
    fail, passing = forecast_bracket(work)
    narrow = bisect(fail, passing, passing + 1e-9)
    assert narrow[2] == 0
    session(work, monkeypatch, [wide_line(work, (0, 0)), line("FALLBACK", (0, 1), fail, passing, 0, narrow[3]),
                                wide_line(work, (0, 1), passing + 1e-9)])
    assert work.searches[0][4] == 1
    assert "1 of 2 points fell back to the wide bracket" in capsys.readouterr().out


@pytest.mark.parametrize("passes", [1, 4])
def test_fallback_from_a_bracket_that_saw_both_outcomes_fails(work, monkeypatch, passes):
    fail, passing = forecast_bracket(work)
    with pytest.raises(StaveError, match="fallback"):
        session(work, monkeypatch, [wide_line(work, (0, 0)), line("FALLBACK", (0, 1), fail, passing, passes, 5),
                                    wide_line(work, (0, 1))])


def test_fallback_at_a_point_with_no_forecast_fails(work, monkeypatch):
    fail, passing = work.wide_bracket("setup", 0, 0)
    with pytest.raises(StaveError, match="fallback"):
        session(work, monkeypatch, [line("FALLBACK", (0, 0), fail, passing, 0, 5), wide_line(work, (0, 0)),
                                    line("BISECT", (0, 1), *bisect(*forecast_bracket(work), LIMITS[0, 1]))])


@pytest.mark.parametrize("shift", [-0.5e-12, 0.5e-12])
def test_bracket_other_than_the_forecast_fails(work, monkeypatch, shift):
    fail, passing = forecast_bracket(work)
    with pytest.raises(StaveError, match="searched"):
        session(work, monkeypatch, [wide_line(work, (0, 0)),
                                    line("BISECT", (0, 1), *bisect(fail + shift, passing + shift, LIMITS[0, 1]))])


@pytest.mark.parametrize("change", [-1, 1])
def test_wrong_number_of_trials_fails(work, monkeypatch, change):
    high, low, passes, trials, fail, passing = bisect(*work.wide_bracket("setup", 0, 0), LIMITS[0, 0])
    with pytest.raises(StaveError, match="wide"):
        session(work, monkeypatch, [line("BISECT", (0, 0), high, low, passes, trials + change, fail, passing)])


def test_missing_point_fails(work, monkeypatch):
    with pytest.raises(StaveError, match="no result at point 0, 1"):
        session(work, monkeypatch, [wide_line(work, (0, 0))])


def test_garbled_result_fails(work, monkeypatch):
    garbled = wide_line(work, (0, 0)).replace("e-", "x-", 1)
    with pytest.raises(StaveError, match="cannot read"):
        session(work, monkeypatch, [garbled])


def test_undecided_wide_search_fails(work, monkeypatch):
    fail, passing = work.wide_bracket("setup", 0, 0)
    echo = bisect(fail, passing, fail - 1e-9)
    assert echo[2] == echo[3]
    with pytest.raises(StaveError, match="every trial passed"):
        session(work, monkeypatch, [line("BISECT", (0, 0), *echo)])


# brackets, steps and forecasts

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


@pytest.mark.parametrize("low, high, width", [(-1e-9, 1e-9, 2e-12), (100e-12, 200e-12, 5e-12), (-1e-9, 0.0, 2e-12),
                                             (-300e-12, -200e-12, 10e-12), (10e-12, 30e-12, 2e-12)])
def test_resolution_is_two_ps_or_five_percent_of_the_least_magnitude(low, high, width):
    assert char.resolution(low, high) == pytest.approx(width, rel=1e-9, abs=0)
    assert char.resolution(high, low) == pytest.approx(width, rel=1e-9, abs=0)


def test_search_that_stopped_at_its_resolution():
    char.resolved(0.0, 16e-12, 3, 8e-12, 10e-12)


@pytest.mark.parametrize("steps, low, high", [(2, 8e-12, 12e-12), (3, 8e-12, 9e-12)], ids=["coarser", "width not halved"])
def test_search_past_its_resolution_fails(steps, low, high):
    with pytest.raises(StaveError):
        char.resolved(0.0, 16e-12, steps, low, high)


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
