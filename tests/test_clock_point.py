import re

import pytest

from stave import char, circuits
from stave.corners import corner, model_lines, rails

TYP = corner("typ")
SOURCES = ("vddp", "vssp", "vdd", "vss", "a", "a_n", "phi", "phi_b")


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    path = tmp_path_factory.mktemp("netlists") / "boost_buf.spice"
    path.write_text(circuits.netlist("boost_buf"))
    return path


def plain_deck(netlist, work, run, windows, stop):
    vphi = TYP.vphi
    levels = rails(TYP)
    lines = ["* plain transient of boost_buf, PHI falling with A set while PHI was high",
             *model_lines(TYP), f".temp {TYP.temp}", f'.include "{netlist}"',
             "xdut a a_n y y_n phi phi_b vddp vssp vdd vss boost_buf",
             f"vvddp vddp 0 {levels['vddp']}", f"vvssp vssp 0 {levels['vssp']}", f"vvdd vdd 0 {vphi}", "vvss vss 0 0"]
    lines += [f"v{name.lower()} {name.lower()} 0 pwl({work.bench.pwl(run.drives[name])})" for name in ("A", "A_N", "PHI", "PHI_B")]
    lines += [f"cy y 0 {run.load}", f"cy_n y_n 0 {run.load}", ".option klu method=gear reltol=1e-4",
              ".control", f"tran 0.2p {stop + 10e-12:.6e}",
              "let p = -(" + " + ".join(f"v({name}) * i(v{name})" for name in SOURCES) + ")"]
    for number, (start, end) in enumerate(windows):
        lines += [f"meas tran delay{number} trig v(phi) val={0.5 * vphi} fall=1 td={start:.6e} "
                  f"targ v(y) val={0.5 * vphi} rise=1 td={start:.6e}",
                  f"meas tran slew{number} trig v(y) val={0.45 * vphi} rise=1 td={start:.6e} "
                  f"targ v(y) val={0.55 * vphi} rise=1 td={start:.6e}",
                  f"meas tran standing{number} find p at={end:.6e}",
                  f"meas tran total{number} integ p from={start:.6e} to={end:.6e}"]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def measured(schematic, tmp_path, index, slew=0):
    work = char.Characterisation("boost_buf", TYP, schematic, tmp_path / "char")
    work.clock_slews, work.loads = (work.clock_slews[slew],), (work.loads[index],)
    runs, events = work.clock_runs()
    tables = work.clock_tables(work.measure_clock(*char.simulate_runs(work, "clock", (runs, events))))
    delay, slew, energy = (value[0, 0] for value in tables["Y", 1])

    # events that set Y high
    run, load = runs[0], work.loads[0]
    marks = [(at, ramp) for at, ramp, _, after, _, _ in events[0] if work.outputs_for(after)["Y"] == 1]
    assert marks
    windows = [(at - ramp / 2, at + ramp / 2 + char.settle(load)) for at, ramp in marks]

    deck = plain_deck(schematic, work, run, windows, max(end for _, end in windows))
    text = char.simulate(tmp_path / "plain", "plain", deck)
    found = {name: float(value) for name, value in
             re.findall(r"^(\w+\d+)\s*=\s*(\S+)", text, re.M)}
    measured = []
    for number, (start, end) in enumerate(windows):
        total = found[f"total{number}"] - found[f"standing{number}"] * (end - start)
        measured.append((found[f"delay{number}"], found[f"slew{number}"],
                         (total - 2 * 0.5 * load * TYP.vphi ** 2) / 2))
    expected = max(measured)

    print(f"delay {delay * 1e12:.3f} ps against {expected[0] * 1e12:.3f} ps, "
          f"slew {slew * 1e12:.3f} ps against {expected[1] * 1e12:.3f} ps, "
          f"energy {energy * 1e15:.4f} fJ against {expected[2] * 1e15:.4f} fJ")
    return (delay, slew, energy), expected


# the slowest PHI edge at the heaviest load is where the time-step control of the characterisation's runs
# (trtol=1) moved the PHI tables of boost_pp most against trtol=0.15: 0.9 ps of delay and 1.3 ps of slew
@pytest.mark.parametrize("index, slew", [(0, 0), (-1, 0), (-1, -1)],
                         ids=["lightest load", "heaviest load", "heaviest load, slowest edge"])
def test_clock_point_against_a_plain_transient(schematic, tmp_path, index, slew):
    (delay, slew, energy), expected = measured(schematic, tmp_path, index, slew)
    assert delay == pytest.approx(expected[0], rel=0.01, abs=0.5e-12)
    assert slew == pytest.approx(expected[1], rel=0.01, abs=0.5e-12)
    assert energy == pytest.approx(expected[2], rel=0.03, abs=0.02e-15)


def test_clock_energy_at_the_lightest_load_within_ten_percent(schematic, tmp_path):
    (_, _, energy), expected = measured(schematic, tmp_path, 0)
    assert energy == pytest.approx(expected[2], rel=0.1, abs=0)
