import dataclasses
import subprocess
from pathlib import Path

import pytest

from stave import sta
from stave.corners import StaveError

CASES = Path(__file__).parent / "cases"
CHAIN = sta.read_chain(CASES / "sta_chain.toml")
THREE = sta.read_chain(CASES / "sta_three.toml")


def report(name="sta_three.txt"):
    return (CASES / name).read_text()


def parse(text):
    return sta.parse(text, sta.connections(THREE))


def path_of(timing, driver, check):
    [path] = [path for path in timing.paths if path.driver == driver and path.check == check]
    return path


def swap_paths(text, section):
    """The report with the two paths of one section in the opposite order."""
    head, marker, rest = text.partition(f"section {section}\n")
    body, next_marker, tail = rest.partition("section ")
    first, second = body.split("Startpoint:")[1:]
    return head + marker + "Startpoint:" + second + "Startpoint:" + first + next_marker + tail


# floor runs on the committed Liberty

@pytest.fixture(scope="module", params=["typ", "slow"])
def floor(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(f"sta_{request.param}")
    return request.param, sta.run(CHAIN, request.param, folder=folder)


def test_every_connection_has_one_path_of_each_check(floor):
    _, timing = floor
    wanted = {(connection.driver, connection.receiver) for connection in sta.connections(CHAIN)}
    assert len(wanted) == 7
    for check in ("setup", "hold"):
        found = [(path.driver, path.receiver) for path in timing.paths if path.check == check]
        assert len(found) == len(wanted)
        assert set(found) == wanted


def test_no_direct_path_fails_at_the_floor(floor):
    corner_name, timing = floor
    failing = [f"{path.check} {path.driver} to {path.receiver}: {path.slack}" for path in timing.paths if path.fails]
    assert not failing, f"{corner_name}: {failing}"


def test_no_path_runs_through_a_stage(floor):
    _, timing = floor
    assert not timing.through


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(StaveError, match="not on the PATH"):
        sta.run(THREE, "typ", folder=tmp_path / "run")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(StaveError, match="no Liberty file"):
        sta.run(THREE, "typ", folder=tmp_path / "run", liberty=tmp_path)


# report reading

def test_report_gives_each_connection_its_worst_path():
    timing = parse(report())
    assert [(path.driver, path.receiver, path.check) for path in timing.paths] == [
        ("s1", "s2", "setup"), ("s1", "s2", "hold"), ("s2", "s3", "setup"), ("s2", "s3", "hold")]
    setup = path_of(timing, "s1", "setup")
    assert setup.slack == 0.3532
    assert setup.pins == ("s1/PHI", "s1/Y", "s2/A")
    assert (setup.launch, setup.capture, setup.limit) == ("phi fall", "phi_b fall", 0.6203)


def test_path_through_a_stage_is_kept_apart():
    [through] = [path for path in parse(report()).through if path.check == "setup"]
    assert (through.driver, through.receiver, sta.crosses(through)) == ("s1", "s3", ["s2"])
    assert through.borrowed == 0.5932 and through.fails


@pytest.mark.parametrize("name, slack, fails", [("sta_three_failing.txt", -0.001, True),
                                                ("sta_three_passing.txt", 0.001, False)])
def test_slack_just_past_zero(name, slack, fails):
    path = path_of(parse(report(name)), "s1", "setup")
    assert path.slack == slack
    assert path.fails is fails


@pytest.mark.parametrize("name", ["sta_three.txt", "sta_three_failing.txt"])
def test_worst_path_is_picked_in_either_order(name):
    forward = path_of(parse(report(name)), "s1", "setup")
    backward = path_of(parse(swap_paths(report(name), "direct s1 s2 max")), "s1", "setup")
    assert forward == backward
    assert forward.pins[-1] == ("s2/A" if name == "sta_three.txt" else "s2/A_N")


@pytest.mark.parametrize("old, new", [
    ("0.3532   slack (MET)", "0.3532   slack (MTE)"),
    ("0.3532   slack (MET)", "0.3532   slack (VIOLATED)"),
    ("0.3532   slack (MET)", "0.3632   slack (MET)"),
    ("0.3135    0.9802 ^ s1/Y", "0.3135    0.98O2 ^ s1/Y"),
    ("section direct s1 s2 min", "section direct s1 s2 mid"),
    ("section any s2 s3 max", "section any s2 s3 min"),
    ("end of report", ""),
    ("section direct s2 s3 max\n", "section direct s2 s3 max\nNo paths found.\n"),
])
def test_garbled_report_fails(old, new):
    text = report()
    assert old in text
    with pytest.raises(StaveError):
        parse(text.replace(old, new, 1))


def test_missing_path_fails():
    text = report()
    head, _, rest = text.partition("section direct s2 s3 min\n")
    _, _, tail = rest.partition("section any s2 s3 max\n")
    with pytest.raises(StaveError, match="no path|no section"):
        parse(head + "section direct s2 s3 min\n" + "section any s2 s3 max\n" + tail)


def test_crossing_path_in_a_direct_section_fails():
    text = report().replace("section direct s2 s3 max", "section swap").replace(
        "section any s2 s3 max", "section direct s2 s3 max").replace("section swap", "section any s2 s3 max")
    with pytest.raises(StaveError, match="Startpoint s1"):
        parse(text)


@pytest.mark.parametrize("text", ["", "Error: cannot read chain.v\n"])
def test_empty_or_foreign_report_fails(text):
    with pytest.raises(StaveError):
        parse(text)


# chain description

def test_chain_netlist_alternates_phases():
    text = sta.verilog(THREE)
    assert "boost_buf s1 (.A(a), .A_N(a_n), .PHI(phi), .PHI_B(phi_b), .Y(s1_y), .Y_N(s1_y_n));" in text
    assert ".B(b), .B_N(b_n), .PHI(phi_b), .PHI_B(phi)" in text
    assert "output s3_y, s3_y_n;" in text


def test_clocks_are_complementary_at_the_floor():
    text = sta.sdc(THREE, 750e6)
    assert "create_clock -name phi -period 1.33333 -waveform {0 0.666667} [get_ports phi]" in text
    assert "create_clock -name phi_b -period 1.33333 -waveform {0.666667 1.33333} [get_ports phi_b]" in text
    assert sta.clock_slew(1.5e9) == pytest.approx(0.02157, abs=1e-5)


@pytest.mark.parametrize("old, new, words", [
    ('inputs = ["s2"]', 'inputs = ["s1"]', "same phase"),
    ('inputs = ["s2"]', 'inputs = ["s9"]', "neither a stage"),
    ('cell = "boost_pp"', 'cell = "boost_nand"', "none of"),
    ('phase = "b"', 'phase = "c"', "neither a nor b"),
    ('inputs = ["s1", "b"]', 'inputs = ["s1"]', "takes 2 inputs"),
    ('name = "s3"', 'name = "s1"', "used twice"),
    ('name = "s3"', 'name = "s3', "cannot read"),
])
def test_bad_chain_fails(tmp_path, old, new, words):
    path = tmp_path / "chain.toml"
    text = (CASES / "sta_three.toml").read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(StaveError, match=words):
        sta.read_chain(path)


# pulse width and borrowing

WIDTHS = """section width
                                      Required    Actual
Pin                                      Width     Width     Slack
------------------------------------------------------------------
s2/PHI (low)                            0.6668    0.6667   -0.0001 (VIOLATED)
s1/PHI (low)                            0.6667    0.6667    0.0000 (MET)
s3/PHI (low)                            0.6000    0.6667    0.0667 (MET)
"""


def with_widths(rows=WIDTHS):
    return report().replace("section width\n", rows)


def test_pulse_widths_are_read_and_a_short_one_fails():
    timing = parse(with_widths())
    assert [(row.pin, row.slack) for row in timing.widths] == [("s2/PHI", -0.0001), ("s1/PHI", 0.0), ("s3/PHI", 0.0667)]
    assert sta.faults("typ", sta.Timing([], [], timing.widths)) == [
        "too narrow: typ s2/PHI (low) needs 0.6668 ns, gets 0.6667 ns"]


def test_no_pulse_width_rows_where_the_liberty_has_none():
    assert parse(report()).widths == ()


@pytest.mark.parametrize("old, new", [
    ("-0.0001 (VIOLATED)", "-0.0001 (MET)"),
    ("0.0667 (MET)", "0.0767 (MET)"),
    ("s3/PHI (low)", "s9/PHI (low)"),
    ("s3/PHI (low)", "s3/A (low)"),
    ("s3/PHI (low)", "s1/PHI (low)"),
    ("Pin                                      Width     Width     Slack\n", ""),
    ("0.6000", "0.6OOO"),
])
def test_garbled_pulse_width_fails(old, new):
    with pytest.raises(StaveError):
        parse(with_widths(WIDTHS.replace(old, new, 1)))


def test_missing_pulse_width_section_fails():
    with pytest.raises(StaveError, match="no section for width"):
        parse(report().replace("section width\n", ""))


@pytest.mark.parametrize("borrowed, flagged", [(0.0, False), (0.0001, True)])
def test_borrowing_path_fails(borrowed, flagged):
    timing = parse(report())
    path = dataclasses.replace(path_of(timing, "s1", "setup"), borrowed=borrowed)
    found = sta.faults("slow", sta.Timing([path], [], ()))
    assert found == ([f"borrows: slow setup s1 to s2, {borrowed:.4f} ns"] if flagged else [])


LOADS = """section capacitance
max capacitance

Pin                                      Limit       Cap     Slack
------------------------------------------------------------------
s2/Y                                   20.0000   20.0001   -0.0001 (VIOLATED)

s1/Y_N                                 20.0000   20.0000    0.0000 (MET)

s3/Y                                   20.0000    3.5244   16.4756 (MET)
"""


def test_loads_are_read_and_one_past_max_capacitance_fails():
    timing = parse(report().replace("section capacitance\n", LOADS))
    assert [(row.pin, row.slack) for row in timing.loads] == [("s2/Y", -0.0001), ("s1/Y_N", 0.0), ("s3/Y", 16.4756)]
    assert sta.faults("typ", sta.Timing([], [], (), timing.loads)) == [
        "overloaded: typ s2/Y drives 20.0001 fF, above 20.0000 fF"]


@pytest.mark.parametrize("old, new", [
    ("-0.0001 (VIOLATED)", "-0.0001 (MET)"),
    ("16.4756 (MET)", "16.4856 (MET)"),
    ("s3/Y ", "s9/Y "),
    ("s3/Y ", "s3/A "),
    ("max capacitance\n", ""),
])
def test_garbled_load_fails(old, new):
    with pytest.raises(StaveError):
        parse(report().replace("section capacitance\n", LOADS.replace(old, new, 1)))


# each output's load on its own pulse, on the committed Liberty

def pulse_widths(tmp_path, net):
    """The pulse-width rows of the three-stage chain at the typ floor with 15 fF more on one net."""
    folder = tmp_path / net
    paths = sta.libraries(THREE, "typ")
    netlist = sta.write_file(folder / "chain.v", sta.verilog(THREE))
    constraints = sta.write_file(folder / "chain.sdc", sta.sdc(THREE, sta.FLOORS["typ"]) + f"set_load 15 [get_nets {net}]\n")
    lines = [*(f"read_liberty {path}" for path in paths), f"read_verilog {netlist}", "link_design chain",
             f"read_sdc {constraints}", "report_check_types -min_pulse_width -format end -max_count 100 -digits 4"]
    script = sta.write_file(folder / "width.tcl", "\n".join(lines) + "\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0 and "Warning" not in done.stdout + done.stderr
    rows = [" ".join(line.split()) for line in done.stdout.splitlines() if line.strip()]
    return {(row.pin, row.level): row.required for row in sta.widths(rows, {"s1", "s2", "s3"})}


def test_each_output_load_is_read_on_its_own_pulse(tmp_path):
    plain = pulse_widths(tmp_path, "s1_y")
    heavy = pulse_widths(tmp_path, "s2_y_n")
    # 15 fF more on s1's Y raises its low-pulse check alone, and on s2's Y_N its high-pulse check alone
    assert plain[("s1/PHI", "low")] > plain[("s1/PHI", "high")]
    assert heavy[("s2/PHI", "high")] > heavy[("s2/PHI", "low")]
    assert heavy[("s2/PHI", "low")] == plain[("s2/PHI", "low")]
    assert heavy[("s1/PHI", "low")] < plain[("s1/PHI", "low")]
