import itertools
import re
from pathlib import Path

import numpy as np
import pytest

from stave import char, circuits, spice
from stave.corners import ROOT, StaveError, corner, model_lines, rails

CASES = Path(__file__).parent / "cases"
TYP = corner("typ")


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    path = tmp_path_factory.mktemp("netlists") / "boost_buf.spice"
    path.write_text(circuits.netlist("boost_buf"))
    return path


def small(netlist, folder):
    work = char.Characterisation("boost_buf", TYP, netlist, folder)
    work.clock_slews, work.data_slews, work.loads = work.clock_slews[:1], work.data_slews[:1], work.loads[:1]
    return work


# netlists

def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(StaveError, match="run `stave cell boost_buf` first"):
        char.run("boost_buf", [TYP], netlist=tmp_path / "boost_buf.spice", area=1.0)


def test_default_netlist_is_the_extracted_one():
    assert char.netlist_path("boost_buf") == ROOT / "build" / "extracted" / "boost_buf.spice"


@pytest.mark.parametrize("name", ["char_ports_boost_buf.spice", "char_truncated_boost_buf.spice", "char_garbled_boost_buf.spice"])
def test_garbled_netlist_fails(name):
    with pytest.raises(StaveError):
        char.check_netlist("boost_buf", CASES / name)


@pytest.mark.parametrize("name, line, words", [("char_value_boost_buf.spice", 5, "6.3171x-16"),
                                               ("char_width_boost_buf.spice", 3, "''"),
                                               ("char_nodes_boost_buf.spice", 3, "four nodes"),
                                               ("char_garbled_boost_buf.spice", 4, "@@")])
def test_bad_value_names_the_file_and_line(name, line, words):
    with pytest.raises(StaveError, match=re.escape(f"{name}:{line}:") + ".*" + re.escape(words)):
        char.check_netlist("boost_buf", CASES / name)


def test_bad_element_is_named_in_plain_words():
    with pytest.raises(StaveError, match=r"element X4: a transistor of model sg13_lv_nmos needs four nodes, not 3"):
        char.check_netlist("boost_buf", CASES / "char_nodes_boost_buf.spice")


def test_one_corner_is_one_corner():
    assert char.counted(1, "corner") == "1 corner" and char.counted(2, "corner") == "2 corners"


def test_every_line_form_in_use_is_read():
    assert char.check_netlist("boost_buf", CASES / "char_good_boost_buf.spice")


def test_bad_netlist_leaves_the_views(tmp_path):
    libs, verilogs = tmp_path / "lib", tmp_path / "verilog"
    with pytest.raises(StaveError, match="char_value_boost_buf.spice:5"):
        char.run("boost_buf", [TYP], netlist=CASES / "char_value_boost_buf.spice", lib_folder=libs,
                 verilog_folder=verilogs, area=1.0)
    assert not libs.exists() and not verilogs.exists()


def test_netlist_of_another_cell_fails():
    with pytest.raises(StaveError, match="no .subckt boost_buf"):
        char.check_netlist("boost_buf", CASES / "shared_tree_xor2.spice")


# hand calculations

def test_ramp_of_the_raised_cosine():
    shape = char.Shape.read()
    lower = 0.4 + 0.1 * (0.45 - 0.3455) / (0.5 - 0.3455)
    assert shape.ramp(1.0) == pytest.approx(1 / (2 * (0.5 - lower)), rel=1e-6)
    assert shape.slew_of_rate(1e9) == pytest.approx(0.5e-9 * 2 * (0.5 - lower), rel=1e-6, abs=0)


def test_slew_and_delay_of_a_straight_ramp():
    times = np.linspace(0, 1e-9, 1001)
    volts = np.clip((times - 0.2e-9) / 0.5e-9, 0, 1) * 1.2
    delay, slew = char.edge(times, volts, True, 1.2, 0.3e-9, 0, 1e-9)
    assert delay == pytest.approx(0.15e-9, abs=1e-14)
    assert slew == pytest.approx(0.05e-9, abs=1e-14)
    delay, slew = char.edge(times, 1.2 - volts, False, 1.2, 0.3e-9, 0, 1e-9)
    assert delay == pytest.approx(0.15e-9, abs=1e-14)


def test_output_that_never_reaches_the_slew_threshold_fails():
    times = np.linspace(0, 1e-9, 101)
    volts = 0.3734 + (0.52 - 0.3734) * times / 1e-9
    with pytest.raises(StaveError, match="never crosses"):
        char.edge(times, volts, True, 1.2, 0.0, 0, 1e-9)


def test_charge_and_energy_of_a_known_capacitor(tmp_path):
    bench = char.Bench("boost_buf", TYP, CASES / "char_passive_boost_buf.spice", char.Shape.read())
    drives = char.clock_drives() | char.data_drives(bench.spec, {"A": 0})
    char.toggle_data(drives, "A", 0.5e-9, 50e-12)
    waves, = bench.simulate(tmp_path, "passive", "passive stand-in", [char.Run(drives, 1e-15, 1.5e-9)])
    assert waves.charge("A", 0, 1.5e-9) / 1.2 == pytest.approx(2e-15, rel=0.01, abs=0)
    assert waves.charge("A_N", 0, 1.5e-9) / 1.2 == pytest.approx(-2e-15, rel=0.01, abs=0)
    assert waves.energy(["A"], 0, 1.5e-9) == pytest.approx(0.5 * 2e-15 * 1.2 ** 2, rel=0.01, abs=0)


# second simulation

def plain_deck(netlist, at, slew, load, stop, start):
    shape = char.Shape.read()
    vddp, vssp = rails(TYP)["vddp"], rails(TYP)["vssp"]
    times, volts = shape.points(at, slew, True, 0.0, 1.2)
    rise = " ".join(f"{t:.6e} {v:.6g}" for t, v in zip(times, volts))
    fall = " ".join(f"{t:.6e} {1.2 - v:.6g}" for t, v in zip(times, volts))
    return "\n".join([
        "* plain transient of boost_buf, A rising while PHI is low",
        *model_lines(TYP), ".temp 25", f'.include "{netlist}"',
        "xdut a a_n y y_n phi phi_b vddp vssp vdd vss boost_buf",
        f"vvddp vddp 0 {vddp}", f"vvssp vssp 0 {vssp}", "vvdd vdd 0 1.2", "vvss vss 0 0",
        "vphi phi 0 0", "vphi_b phi_b 0 1.2", "va_n a_n 0 pwl(0 1.2 " + fall + ")", "va a 0 pwl(0 0 " + rise + ")",
        f"cy y 0 {load}", f"cy_n y_n 0 {load}",
        ".option klu method=gear reltol=1e-4",
        ".control", f"tran 0.1p {stop + 10e-12}",
        f"let p = -({vddp} * i(vvddp) + {vssp} * i(vvssp) + 1.2 * i(vvdd) + v(phi) * i(vphi) + v(phi_b) * i(vphi_b))",
        f"meas tran standing find p at={stop}", f"meas tran total integ p from={start} to={stop}",
        "meas tran delay trig v(a) val=0.6 rise=1 targ v(y) val=0.6 rise=1",
        "meas tran slew trig v(y) val=0.54 rise=1 targ v(y) val=0.66 rise=1",
        "quit", ".endc", ".end", ""])


def test_one_point_against_a_plain_transient(schematic, tmp_path):
    work = small(schematic, tmp_path / "char")
    runs, events = work.data_runs("A")
    tables = work.measure_data("A", *char.simulate_runs(work, "one", (runs, events)))
    delay, slew, energy = (value[0, 0] for value in tables["Y", 1, 1])

    at, ramp = events[0][0][:2]
    start, stop = at - ramp / 2, at + ramp / 2 + char.settle(work.loads[0])
    deck = plain_deck(schematic, at, work.data_slews[0], work.loads[0], stop, start)
    text = char.simulate(tmp_path / "plain", "plain", deck)
    found = {name: float(value) for name, value in
             re.findall(r"^(delay|slew|standing|total)\s*=\s*(\S+)", text, re.M)}
    assert delay == pytest.approx(found["delay"], rel=0.01, abs=0.5e-12)
    assert slew == pytest.approx(found["slew"], rel=0.01, abs=0.5e-12)
    expected = (found["total"] - found["standing"] * (stop - start) - 2 * 0.5 * work.loads[0] * 1.2 ** 2) / 2
    assert energy == pytest.approx(expected, rel=0.03, abs=0.02e-15)


# worst of several side states

def test_side_change_ends_the_window_of_the_edge_before(tmp_path):
    netlist = tmp_path / "boost_maj3.spice"
    netlist.write_text(circuits.netlist("boost_maj3"))
    work = char.Characterisation("boost_maj3", TYP, netlist, tmp_path / "char")
    work.data_slews, work.loads = work.data_slews[:1], work.loads[:1]
    runs, events = work.data_runs("A")
    marks = events[0]
    changes = [number for number, mark in enumerate(marks) if mark[5] is None]
    assert len(changes) == len(char.sensitising(work.spec, "A")) - 1 == 1
    change = marks[changes[0]]
    assert change[2] == change[3]
    before = marks[changes[0] - 1]
    assert before[5] is not None and before[0] < change[0]
    assert all(mark[5] is not None for mark in marks[changes[0] + 1:])
    assert min(mark[0] for mark in marks[changes[0] + 1:]) > change[0] + change[1] / 2

@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_worst_picks_the_greatest_delay_in_either_order(order):
    values = {"low": (100e-12, 40e-12, 1e-15), "high": (130e-12, 35e-12, 2e-15)}
    key, picked = char.worst({name: values[name] for name in order})
    assert key == "high" and picked == values["high"]


def test_worst_of_nothing_fails():
    with pytest.raises(StaveError):
        char.worst({})


# search

def halving(low, high, limit, ramp=0.0):
    """The (gap, passed) trials of a search that halves its bracket down to the resolution."""
    trials = []
    while high - low > char.resolution(low, high, ramp):
        gap = (low + high) / 2
        trials.append((gap, gap >= limit))
        low, high = (low, gap) if gap >= limit else (gap, high)
    return trials


def test_search_finds_a_limit_inside_its_range():
    fail, passing, stepped = char.replay(halving(-1e-9, 1e-9, 0.25e-9), (-1e-9, 1e-9), 0.0, 1e-15)
    assert fail < 0.25e-9 <= passing
    assert passing - fail <= char.resolution(fail, passing)
    assert not stepped


@pytest.mark.parametrize("limit, message", [(1.5e-9, "no trial passed"), (-1.5e-9, "every trial passed")])
def test_search_that_sees_one_outcome_only_fails(limit, message):
    with pytest.raises(StaveError, match=message):
        char.replay(halving(-1e-9, 1e-9, limit), (-1e-9, 1e-9), 0.0, 1e-15)


def test_search_with_a_trial_out_of_place_fails():
    trials = halving(-1e-9, 1e-9, 0.25e-9)
    trials[2] = (trials[2][0] + 1e-12, trials[2][1])
    with pytest.raises(StaveError, match="where the search puts one"):
        char.replay(trials, (-1e-9, 1e-9), 0.0, 1e-15)


def test_setup_search_one_step_past_its_limit(schematic, tmp_path):
    work = small(schematic, tmp_path)
    found = work.constraint("A", True, "setup", grid=[(0, 0)])[0, 0]
    step = char.resolution(found, found, work.ramp(0, 0))
    inside = work.constraint("A", True, "setup", grid=[(0, 0)], bounds=(found - 1e-9, found + 1e-9))[0, 0]
    assert inside == pytest.approx(found, abs=2 * step)
    with pytest.raises(StaveError, match="every trial passed"):
        work.constraint("A", True, "setup", grid=[(0, 0)], bounds=(found + step, found + step + 2e-9))
    with pytest.raises(StaveError, match="no trial passed"):
        work.constraint("A", True, "setup", grid=[(0, 0)], bounds=(found - 2e-9 - 2 * step, found - 2 * step))


# configuration

def test_missing_levels_fail(tmp_path):
    config = tmp_path / "stave.toml"
    config.write_text((ROOT / "signoff" / "stave.toml").read_text().replace("levels = ", "# levels = "))
    with pytest.raises(StaveError, match="levels"):
        char.Characterisation("boost_buf", TYP, CASES / "char_passive_boost_buf.spice", tmp_path, config=config)


def test_garbled_waveform_fails(tmp_path):
    config = tmp_path / "stave.toml"
    config.write_text("[models]\nwaveform = [[0.0, 0.0], [0.5, 0.7], [0.4, 1.0]]\n")
    with pytest.raises(StaveError, match="waveform"):
        char.Shape.read(config)


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(StaveError, match="ngspice failed"):
        char.simulate(tmp_path, "broken", "* broken\nxnothing a b nosuchcell\n.end\n")


def test_tap_rail_capacitance_is_the_sum_of_its_capacitors(tmp_path):
    found = char.tap_capacitance("slice_tap", TYP, CASES / "char_tap.spice", tmp_path)
    assert found["PHI"] == pytest.approx(1.5e-15, rel=0.01, abs=0)
    assert found["PHI_B"] == pytest.approx(0.25e-15, rel=0.01, abs=0)


# safe failure

def test_missing_kit_names_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(StaveError, match="PDK_ROOT"):
        char.run("boost_buf", [TYP], netlist=CASES / "char_passive_boost_buf.spice", area=1.0,
                 lib_folder=tmp_path / "lib", verilog_folder=tmp_path / "verilog")
    assert not (tmp_path / "lib").exists()


def test_one_failed_corner_writes_nothing(tmp_path, monkeypatch):
    libs, verilogs = tmp_path / "lib", tmp_path / "verilog"
    for folder, name in ((libs / "typ", "boost_buf.lib"), (libs / "slow", "boost_buf.lib"), (verilogs, "boost_buf.v")):
        folder.mkdir(parents=True)
        (folder / name).write_text("old")

    def broken(cell, corners, netlist, count=None, config=None, full=False):
        raise StaveError("boost_buf at slow, PHI to Y and Y_N: the output never crosses 45%")

    monkeypatch.setattr(char, "characterise", broken)
    with pytest.raises(StaveError, match="slow"):
        char.run("boost_buf", [TYP, corner("slow")], netlist=CASES / "char_passive_boost_buf.spice", area=1.0,
                 lib_folder=libs, verilog_folder=verilogs)
    assert [path.read_text() for path in sorted(tmp_path.rglob("*.*"))] == ["old"] * 3


@pytest.mark.parametrize("names", [("typ", "slow"), ("slow", "typ")])
def test_verilog_comes_from_typ_in_either_order(names):
    results = [char.Result("boost_buf", corner(name), {}, (), (), (), None) for name in names]
    assert char.verilog_result(results).corner.name == "typ"


def test_verilog_without_typ_is_not_chosen():
    assert char.verilog_result([char.Result("boost_buf", corner("slow"), {}, (), (), (), None)]) is None


def test_failure_names_cell_corner_arc_and_folder(tmp_path, capsys):
    def fails():
        raise StaveError("the output never crosses 45% of 1.2 V")

    def crashes():
        return {}["Y"]

    jobs = {("typ", "clock"): ("PHI to Y and Y_N", tmp_path / "clock", fails),
            ("slow", "data", "A"): ("A to Y and Y_N", tmp_path / "data_a", crashes),
            ("slow", "extras"): ("capacitance, leakage and clock energy", tmp_path / "extras", lambda: 1)}
    with pytest.raises(StaveError) as caught:
        char.execute("boost_buf", jobs, 2)
    message = str(caught.value)
    for words in ("boost_buf at typ", "PHI to Y and Y_N", str(tmp_path / "clock"), "never crosses",
                  "boost_buf at slow", "A to Y and Y_N", str(tmp_path / "data_a"), "KeyError"):
        assert words in message
    printed = capsys.readouterr().out
    assert "of 3 done" in printed and "of 3 failed" in printed


def test_edge_failure_names_the_arc_and_point(tmp_path):
    work = small(CASES / "char_passive_boost_buf.spice", tmp_path)
    times = np.linspace(0, 1e-9, 11)
    waves = char.Waves(times, {"Y": np.full_like(times, 0.4)}, {})
    with pytest.raises(StaveError, match="A to Y rising at slew 1 and load 2 .*never crosses"):
        work.edge(waves, "Y", 1, 0.2e-9, 0.0, 1e-9, "A", (0, 1))


# latch data

@pytest.mark.parametrize("name", sorted(circuits.GATES))
def test_latch_data_is_the_function_on_legal_inputs(name):
    from stave import liberty
    gate = circuits.GATES[name]
    data = liberty.latch_data(gate)
    for values in itertools.product((0, 1), repeat=len(gate.inputs)):
        levels = dict(zip(gate.inputs, values))
        both = levels | {f"{pin}_N": 1 - level for pin, level in levels.items()}
        assert char.evaluate(data, both) == char.evaluate(gate.function, levels)


@pytest.mark.parametrize("name", sorted(circuits.GATES))
def test_latch_data_reads_each_complement(name):
    # X and X_N both high read as X low, so the complement is part of the data
    from stave import liberty
    gate = circuits.GATES[name]
    data = liberty.latch_data(gate)
    for pin in gate.inputs:
        for values in itertools.product((0, 1), repeat=len(gate.inputs)):
            levels = dict(zip(gate.inputs, values)) | {pin: 1}
            both = levels | {f"{port}_N": 1 - level for port, level in levels.items()} | {f"{pin}_N": 1}
            assert char.evaluate(data, both) == char.evaluate(gate.function, levels | {pin: 0})


# constraint sessions

def lost_step(calls, log_text):
    def simulate(folder, stem, deck):
        calls.append((stem, deck))
        if len(calls) == 1:
            folder.mkdir(parents=True, exist_ok=True)
            (folder / f"{stem}.log").write_text(log_text)
            raise StaveError("ngspice failed")
        return "done"
    return simulate


def test_lost_time_step_is_run_again_with_gear(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(char, "simulate", lost_step(calls, "doAnalyses: TRAN:  Timestep too small; time = 3.6e-09"))
    deck = f"title\n{char.CONSTRAINT_OPTIONS}\n.end\n"
    assert char.constraint_session(tmp_path / "setup", "setup", deck) == "done"
    assert [stem for stem, _ in calls] == ["setup", "setup_gear"]
    assert char.OPTIONS in calls[1][1] and char.CONSTRAINT_OPTIONS not in calls[1][1]


def test_other_failures_are_not_run_again(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(char, "simulate", lost_step(calls, "Error: measure end_y find(AT) : out of interval"))
    with pytest.raises(StaveError):
        char.constraint_session(tmp_path / "setup", "setup", f"title\n{char.CONSTRAINT_OPTIONS}\n.end\n")
    assert len(calls) == 1


# arcs that more than one input edge can cause

def test_slowest_way_in_both_orders():
    early = (np.array([[1.0, 5.0]]), np.array([[10.0, 50.0]]), np.array([[0.1, 0.5]]))
    late = (np.array([[2.0, 4.0]]), np.array([[20.0, 40.0]]), np.array([[0.2, 0.4]]))
    for ways in ([early, late], [late, early]):
        delay, slew, energy = char.slowest(ways)
        assert delay.tolist() == [[2.0, 5.0]]
        assert slew.tolist() == [[20.0, 50.0]]
        assert energy.tolist() == [[0.2, 0.5]]


def test_one_way_is_kept():
    only = (np.array([[1.0]]), np.array([[2.0]]), np.array([[3.0]]))
    assert [table.tolist() for table in char.slowest([only])] == [[[1.0]], [[2.0]], [[3.0]]]


# CPU time

def test_ngspice_cpu_time_is_recorded_under_its_folder(tmp_path):
    deck = "* cpu\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nquit\n.endc\n.end\n"
    char.simulate(tmp_path / "setup_a_rise", "cpu", deck)
    char.simulate(tmp_path / "clock", "cpu", deck)
    found = spice.cpu_seconds(tmp_path / "setup_a_rise")
    assert found > 0
    assert spice.cpu_seconds(tmp_path) == pytest.approx(found + spice.cpu_seconds(tmp_path / "clock"))


def test_ngspice_past_its_time_limit_fails(tmp_path):
    deck = "* long\nv1 a 0 sin(0 1 1g)\nr1 a 0 1k\n.control\ntran 1p 10u\nquit\n.endc\n.end\n"
    with pytest.raises(StaveError, match="ran past"):
        spice.run(tmp_path, "long.sp", deck, "long.log", 0.02)


def test_cpu_time_is_summed_by_the_kind_of_run(tmp_path, monkeypatch):
    times = {"setup_a_rise": 5.0, "setup_a_rise_probes": 2.0, "hold_b_fall": 3.0, "clock": 7.0, "clock_probes": 1.0,
             "data_a": 4.0, "extras": 0.5, "leakage": 0.25}
    for name in times:
        (tmp_path / name).mkdir()
    monkeypatch.setattr(spice, "CPU", {(tmp_path / name).resolve(): seconds for name, seconds in times.items()})
    assert char.cpu_by_kind(tmp_path) == {"setup and hold": 10.0, "PHI tables": 8.0, "data tables": 4.0,
                                          "capacitance, clock energy and leakage": 0.75}
