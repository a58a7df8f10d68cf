import re

import numpy as np
import pytest

from stave import char, circuits, pulse
from stave.corners import StaveError, corner, model_lines, rails

TYP = corner("typ")


def trials(*pairs):
    return [(width * 1e-12, passed) for width, passed in pairs]


# one point of a search

def test_limit_of_a_search():
    found = pulse.limit(trials((600, True), (400, False), (500, False), (550, True), (525, True), (512.5, False),
                               (518.75, True)), 518.75e-12, 512.5e-12, 7)
    assert found == (512.5e-12, 518.75e-12)


def test_limit_just_inside_and_just_past_the_resolution():
    # the resolution at 505 ps is 2 % of the passing end, 10.1 ps
    assert pulse.limit(trials((505, True), (494.91, False)), 505e-12, 494.91e-12, 2)
    with pytest.raises(StaveError, match="wider than its resolution"):
        pulse.limit(trials((505, True), (494.8, False)), 505e-12, 494.8e-12, 2)


def test_limit_at_the_least_resolution():
    assert pulse.limit(trials((101.9, True), (100, False)), 101.9e-12, 100e-12, 2)
    with pytest.raises(StaveError, match="wider than its resolution"):
        pulse.limit(trials((102.1, True), (100, False)), 102.1e-12, 100e-12, 2)


@pytest.mark.parametrize("upper, lower", [(520, 518), (521, 517)])
def test_ends_must_be_trials(upper, lower):
    with pytest.raises(StaveError, match="no (passing|failing) trial"):
        pulse.limit(trials((521, True), (518, False)), upper * 1e-12, lower * 1e-12, 2)


def test_a_pass_below_a_failure_fails():
    with pytest.raises(StaveError, match="passed below"):
        pulse.limit(trials((521, True), (518, False), (400, True)), 521e-12, 518e-12, 3)


def test_the_count_of_trials_must_agree():
    with pytest.raises(StaveError, match="counted"):
        pulse.limit(trials((521, True), (518, False)), 521e-12, 518e-12, 3)


# a session's log

LOG = """TRIAL 0 6E-10 1
TRIAL 0 5E-10 0
TRIAL 0 5.05E-10 1
WIDTH 0 5.05E-10 5E-10 3
TRIAL 1 1E-8 0
OUT 1 1
TRIAL 2 4E-10 1
BELOW 2 1
"""
POINTS = [(1, 2), (0, 4), (2, 2)]


def test_log_of_a_session():
    found = pulse.read(LOG, POINTS, {(2, 2): 4e-10})
    assert found == {(1, 2): 5.05e-10, (0, 4): pulse.REACH, (2, 2): None}


@pytest.mark.parametrize("text, reason", [
    (LOG.replace("WIDTH 0 5.05E-10 5E-10 3\n", ""), "no width at point"),
    (LOG.replace("TRIAL 0 5E-10 0", "TRIAL 0 5E-1O 0"), "cannot read"),
    (LOG.replace("TRIAL 0 5E-10 0", "TRIAL 0 5E-10 2"), "cannot read"),
    (LOG.replace("WIDTH 0", "WIDTH 7"), "cannot read"),
    (LOG + "UNBOUND 1\n", "found no bracket"),
    (LOG.replace("TRIAL 1 1E-8 0", "TRIAL 1 5E-9 0"), "gave up short"),
    (LOG + "WIDTH 0 5.05E-10 5E-10 3\n", "cannot read"),
])
def test_broken_log_fails(text, reason):
    with pytest.raises(StaveError, match=reason):
        pulse.read(text, POINTS, {(2, 2): 4e-10})


def test_below_needs_its_ceiling():
    with pytest.raises(StaveError, match="below its ceiling"):
        pulse.read(LOG, POINTS, {})
    with pytest.raises(StaveError, match="below its ceiling"):
        pulse.read(LOG, POINTS, {(2, 2): 3e-10})


# start brackets

def test_forecast_along_the_load():
    ramps = [1.0, 2.0, 4.0]
    loads = [1.0, 2.5, 5.0]
    found = pulse.starts([(0, 0), (0, 1), (0, 2)], ramps, loads)
    # a straight line through the two points before it: 2.5 -> 5 is 1.667 times 1 -> 2.5
    assert found[2][0] == "0.98 * (w_0_1 + 1.66667 * (w_0_1 - w_0_0))"
    assert found[1][:2] == ("0.97 * w_0_0", "1.15 * w_0_0")
    assert found[0][2] == []


def test_forecast_along_the_clock_slew_from_known_points():
    found = pulse.starts([(2, 0)], [1.0, 2.0, 4.0], [1.0], known={(0, 0): 1.0, (1, 0): 2.0})
    assert found[0][0] == "0.95 * (w_1_0 + 2 * (w_1_0 - w_0_0))"


# the table over states

class Work:
    def __init__(self):
        self.clock_slews, self.loads, self.full, self.notes = (20e-12, 42e-12, 84e-12), (1, 2, 3), False, []
        self.spec = circuits.cell("boost_pp")
        self.cell, self.corner = "boost_pp", TYP

    def level(self, state):
        return state["A"] & state["B"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_table_takes_the_widest_state_at_each_point(monkeypatch, order):
    # two states that are each the widest at some probe, in either order
    grids = [np.arange(12.0).reshape(4, 3) * 1e-12, (11.0 - np.arange(12.0)).reshape(4, 3) * 1e-12]
    grids = [grids[k] for k in order]

    def search(work, targets, points, number, stem, known=None, ceilings=None):
        grid = grids[number] if number < 2 else np.zeros((4, 3))
        return {point: (None if ceilings and point in ceilings and grid[point] <= ceilings[point] else grid[point])
                for point in points}

    monkeypatch.setattr(pulse, "search", search)
    found = pulse.table(Work())
    assert np.array_equal(found, np.fmax(grids[0], grids[1]))


# one point against a plain transient

@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    path = tmp_path_factory.mktemp("netlists") / "boost_pp.spice"
    path.write_text(circuits.netlist("boost_pp"))
    return path


def plain_deck(netlist, work, width, load, slew):
    """boost_pp with A = B = 1 after a cycle that boosted 0 from A = B = 0, PHI written point by point, the inputs
    following the clocks at full swing."""
    vphi = TYP.vphi
    levels = rails(TYP)
    shape = work.shape
    quick = char.QUICK_SLEW

    # a whole cycle with A = B = 0, then the measured pulse with A = B = 1; where the measured edges overlap,
    # PHI follows the higher of the two
    times, volts = [0.0], [vphi]
    for middle, rising in ((0.5e-9, False), (2.5e-9, True)):
        edge_times, edge_volts = shape.points(middle, quick, rising, 0.0, vphi)
        times += list(edge_times)
        volts += list(edge_volts)
    middle = 4e-9
    fall_times, fall_volts = shape.points(middle, slew, False, 0.0, vphi)
    rise_times, rise_volts = shape.points(middle + width, slew, True, 0.0, vphi)
    grid = np.union1d(fall_times, rise_times)
    times += list(grid)
    volts += list(np.maximum(np.interp(grid, fall_times, fall_volts), np.interp(grid, rise_times, rise_volts)))
    peak = times[-1]
    phi = " ".join(f"{t:.6e} {v:.6g}" for t, v in zip(times, volts))
    phi_b = " ".join(f"{t:.6e} {vphi - v:.6g}" for t, v in zip(times, volts))
    lines = ["* plain transient of boost_pp, one PHI-low pulse from a boosted 0",
             *model_lines(TYP), f".temp {TYP.temp}", f'.include "{netlist}"',
             "xdut a a_n b b_n y y_n phi phi_b vddp vssp vdd vss boost_pp",
             f"vvddp vddp 0 {levels['vddp']}", f"vvssp vssp 0 {levels['vssp']}", f"vvdd vdd 0 {vphi}", "vvss vss 0 0",
             f"vphi phi 0 pwl({phi})", f"vphi_b phi_b 0 pwl({phi_b})",
             "vselect select 0 pwl(0 0 3.2e-9 0 3.22e-9 1)",
             "ba a 0 v = v(select) * v(phi_b) + (1 - v(select)) * v(phi)",
             "ba_n a_n 0 v = (1 - v(select)) * v(phi_b) + v(select) * v(phi)",
             "bb b 0 v = v(select) * v(phi_b) + (1 - v(select)) * v(phi)",
             "bb_n b_n 0 v = (1 - v(select)) * v(phi_b) + v(select) * v(phi)",
             f"cy y 0 {load}", f"cy_n y_n 0 {load}", ".option klu method=gear reltol=1e-4",
             ".control", f"tran 0.5p {peak + 10e-12:.6e}",
             f"meas tran high find v(y) at={peak:.6e}", f"meas tran low find v(y_n) at={peak:.6e}",
             "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def test_width_point_against_a_plain_transient(schematic, tmp_path):
    work = char.Characterisation("boost_pp", TYP, schematic, tmp_path / "char")
    targets = [(1, {"A": 0, "B": 0}, {"A": 1, "B": 1})]
    point = (2, 2)
    width = pulse.search(work, targets, [point], 0, "width")[point]
    slew, load = pulse.slews(work)[point[0]], work.loads[point[1]]
    high, low = pulse.bounds("boost_pp")

    outcomes = []
    for share in (1.0, 0.97):
        text = char.simulate(tmp_path / f"plain_{share}", "plain", plain_deck(schematic, work, share * width, load, slew))
        found = {name: float(value) for name, value in re.findall(r"^(high|low)\s*=\s*(\S+)", text, re.M)}
        outcomes.append(found["high"] >= high * TYP.vphi and found["low"] <= low * TYP.vphi)
    print(f"least PHI-low width {width * 1e12:.1f} ps at clock slew {slew * 1e12:.1f} ps and {load * 1e15:g} fF")
    assert outcomes == [True, False]


def test_slews_of_the_table():
    work = Work()
    found = pulse.slews(work)
    assert found[0] == 20e-12 and found[2:] == (42e-12, 84e-12)
    assert found[1] == pytest.approx(char.phi_slew(TYP.stretch))
    work.clock_slews = (20e-12, 30e-12, 84e-12)
    with pytest.raises(StaveError, match="do not rise"):
        pulse.slews(work)
