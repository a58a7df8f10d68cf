import re
from pathlib import Path

import pytest

from stave import agreement, chain, sta
from stave.benches import simulate
from stave.corners import StaveError, corner

CASES = Path(__file__).parent / "cases"
VPHI = 1.2
TYP = agreement.FCLK["typ"]
BOUNDS = chain.bounds("boost_pp")
PASSING = agreement.Timing(0.1, 0.1, ())

# a pulse width check on PHI against the load of Y, as a later Liberty may hold it
WIDTH_TEMPLATE = """  lu_table_template (width_template) {
    variable_1 : related_pin_transition;
    variable_2 : related_out_total_output_net_capacitance;
    index_1 ("0.02, 0.05");
    index_2 ("2, 5");
  }
"""
WIDTH_GROUP = """      timing () {
        related_pin : "PHI";
        related_output_pin : "Y";
        timing_type : min_pulse_width;
        rise_constraint (width_template) {
          values ("0.30, 0.33", "0.36, 0.42");
        }
        fall_constraint (width_template) {
          values ("0.20, 0.24", "0.26, 0.30");
        }
      }
"""


def with_width(text):
    """The Liberty with the pulse width group at the end of pin PHI and its template before the cell."""
    for anchor in ("  cell (boost_pp) {", "    }\n    pin (PHI_B) {"):
        assert text.count(anchor) == 1
    text = text.replace("  cell (boost_pp) {", WIDTH_TEMPLATE + "  cell (boost_pp) {")
    return text.replace("    }\n    pin (PHI_B) {", WIDTH_GROUP + "    }\n    pin (PHI_B) {")


def case(name):
    """A fixed input without its first line, which says what generated it."""
    return (CASES / name).read_text().split("\n", 1)[1]


# cells

def log(changes=None):
    """Sample lines with every true output at 0.98 of Vphi and the other at 0.02, but for `changes`, which give
    (true, other) as shares of Vphi by (stage, cycle) and are printed in their own order after the others."""
    changes = changes or {}
    lines = []
    keys = [(stage, cycle) for stage in range(agreement.SAMPLED) for cycle in agreement.cycles()]
    for stage, cycle in [key for key in keys if key not in changes] + list(changes):
        true, false = changes.get((stage, cycle), (0.98, 0.02))
        y, y_n = (true, false) if agreement.expected(stage, cycle) else (false, true)
        lines.append(f"sample {stage} {cycle} {y * VPHI:.6g} {y_n * VPHI:.6g}")
    return "\n".join(lines) + "\n"


def cells(changes=None):
    return agreement.judge(agreement.samples(log(changes)), VPHI)


def test_clean_chain_holds():
    result = cells()
    assert (result.wrong, result.high, result.low) == (0, pytest.approx(0.98), pytest.approx(0.02))
    assert agreement.Agreement(PASSING, result, BOUNDS).cells_pass


def test_extracted_chain_at_typ_holds_wrong_values():
    result = agreement.judge(agreement.samples(case("agreement_samples_typ.txt")), VPHI)
    assert result.wrong == 20
    assert result.high == pytest.approx(0.0102, abs=1e-4) and result.high_at == (3, 5)
    assert result.low == pytest.approx(0.9887, abs=1e-4) and result.low_at == (3, 3)
    assert not agreement.Agreement(PASSING, result, BOUNDS).cells_pass


@pytest.mark.parametrize("sample, holds", [((0.8999, 0.02), False), ((0.9001, 0.02), True),
                                           ((0.98, 0.1001), False), ((0.98, 0.0999), True)])
def test_bounds_just_past_and_inside(sample, holds):
    result = cells({(2, 9): sample})
    assert result.wrong == 0
    assert agreement.Agreement(PASSING, result, BOUNDS).cells_pass is holds


@pytest.mark.parametrize("order", [1, -1])
def test_least_high_and_greatest_low_in_either_order(order):
    changes = dict([((1, 5), (0.93, 0.05)), ((4, 7), (0.91, 0.07))][::order])
    result = cells(changes)
    assert (result.high, result.high_at) == (pytest.approx(0.91), (4, 7))
    assert (result.low, result.low_at) == (pytest.approx(0.07), (4, 7))


@pytest.mark.parametrize("sample, wrong", [((0.4, 0.6), 1), ((0.5, 0.5), 1), ((0.5001, 0.5), 0)])
def test_wrong_sample_is_one_whose_true_output_is_not_above(sample, wrong):
    assert cells({(3, 12): sample}).wrong == wrong


def test_every_stage_holds_the_pattern():
    assert [agreement.expected(stage, 5) for stage in range(agreement.SAMPLED)] == [agreement.bits()[5]] * 6
    assert agreement.bits() == (0, 0, *agreement.PATTERN, 0, 0, 0, 0)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("sample 3 9 ", "gone 3 9 "),
    lambda text: text + "sample 3 9 1.1 0.1\n",
    lambda text: re.sub(r"^sample 3 9 \S+", "sample 3 9 1.1x7", text, flags=re.M),
    lambda text: text + "sample 6 9 1.1 0.1\n",
    lambda text: text + "sample 3 9\n",
    lambda text: "",
])
def test_missing_repeated_unknown_or_garbled_sample_fails(edit):
    with pytest.raises(StaveError):
        agreement.samples(edit(log()))


# the deck

def test_samples_are_at_the_phi_peak_of_each_stage():
    deck = agreement.deck("typ", TYP, [], "cells.spice")
    # stage 3 holds cycle 5 at (5 + 0.5 + 1.5) / 1.25 GHz
    assert "meas tran y find v(s3_y) at=5.600000e-09" in deck
    assert 'echo "sample 3 5 $&y $&y_n"' in deck
    assert deck.count('echo "sample ') == 96
    assert ".save " + " ".join(f"v(s{stage}_y) v(s{stage}_y_n)" for stage in range(6)) in deck.splitlines()


def test_stages_alternate_and_the_last_drives_nothing():
    deck = agreement.deck("typ", TYP, [], "cells.spice")
    lines = {line.split()[0]: line.split() for line in deck.splitlines() if line.startswith("xs")}
    assert lines["xs0"] == "xs0 a a_n b b_n s0_y s0_y_n phi phib vddp vssp vdd 0 boost_pp".split()
    assert lines["xs1"][1:9] == "s0_y s0_y_n b b_n s1_y s1_y_n phib phi".split()
    assert [words[7:9] for words in lines.values()] == [["phi", "phib"], ["phib", "phi"]] * 3 + [["phi", "phib"]]
    assert deck.count("s6_y ") == 1 and deck.count("s6_y_n ") == 1


def test_pattern_reaches_past_the_run():
    points = agreement.source_lines(TYP)[-3]
    assert points.endswith(f"{len(agreement.bits())},0)")
    assert agreement.run_end() <= len(agreement.bits())


def test_source_follows_phi_b_for_a_1_and_phi_for_a_0(tmp_path):
    typ = corner("typ")
    bits = agreement.bits()
    one, zero = bits.index(1, 2), bits.index(0, 2)
    # a tenth of a cycle after the phi_b peak of each cycle, where the data holds and phi and phi_b differ
    times = {"one": (one + 0.1) / TYP, "zero": (zero + 0.1) / TYP}
    deck = ["source of stage 0 alone", *chain.local_header(typ), *agreement.source_lines(TYP),
            f".tran {{1 / fclk / 100}} {{{len(bits)} / fclk}}", ".control", "run"]
    for name, when in times.items():
        for node in ("a", "a_n", "phi", "phib"):
            deck.append(f"meas tran {node}_{name} find v({node}) at={when:.6e}")
        deck.append(f'echo "at {name} $&a_{name} $&a_n_{name} $&phi_{name} $&phib_{name}"')
    deck += ["quit", ".endc", ".end", ""]
    text = simulate("\n".join(deck), tmp_path, minutes=2)
    found = {line.split()[1]: [float(word) for word in line.split()[2:]] for line in text.splitlines()
             if line.startswith("at ")}
    a, a_n, phi, phib = found["one"]
    assert phib - phi > 0.5 * typ.vphi
    assert (a, a_n) == (pytest.approx(phib, abs=1e-6), pytest.approx(phi, abs=1e-6))
    a, a_n, phi, phib = found["zero"]
    assert phib - phi > 0.5 * typ.vphi
    assert (a, a_n) == (pytest.approx(phi, abs=1e-6), pytest.approx(phib, abs=1e-6))


# OpenSTA report

def report(setup="0.1189", hold="0.0382", rows=()):
    head = ["                                      Required    Actual",
            "Pin                                      Width     Width     Slack",
            "------------------------------------------------------------------"] if rows else []
    return "\n".join(["section setup", f"worst slack max {setup}", "section hold", f"worst slack min {hold}",
                      "section width", *head, *rows, "end of report", ""])


def test_report_without_width_checks():
    timing = agreement.parse(case("agreement_sta.txt"), False)
    assert (timing.setup, timing.hold, timing.widths, timing.width) == (0.1189, 0.0382, (), None)


def test_report_with_width_checks():
    timing = agreement.parse(case("agreement_width.txt"), True)
    assert len(timing.widths) == 14
    assert timing.widths[0] == sta.Width("s0/PHI", "high", 0.33, 0.4, 0.07)
    assert timing.widths[6] == sta.Width("s6/PHI", "high", 0.2879, 0.4, 0.1121)
    assert timing.width == 0.07


@pytest.mark.parametrize("order", [1, -1])
def test_worst_width_in_either_order(order):
    rows = ["s1/PHI (high)  0.3500  0.4000  0.0500 (MET)", "s2/PHI (low)  0.3900  0.4000  0.0100 (MET)"][::order]
    timing = agreement.parse(report(rows=rows), True)
    assert timing.width == 0.01 and len(timing.widths) == 2


@pytest.mark.parametrize("setup, hold, rows, passes", [
    ("-0.0001", "0.0382", (), False), ("0.0000", "0.0382", (), True),
    ("0.1189", "-0.0001", (), False), ("0.1189", "0.0000", (), True),
    ("0.1189", "0.0382", ("s0/PHI (high) 0.4001 0.4000 -0.0001 (VIOLATED)",), False),
    ("0.1189", "0.0382", ("s0/PHI (high) 0.4000 0.4000 0.0000 (MET)",), True),
])
def test_slack_just_past_zero(setup, hold, rows, passes):
    timing = agreement.parse(report(setup, hold, rows), bool(rows))
    assert agreement.Agreement(timing, cells(), BOUNDS).sta_pass is passes


@pytest.mark.parametrize("sta_pass, cells_pass, unsafe", [(True, True, False), (True, False, True),
                                                           (False, True, False), (False, False, False)])
def test_unsafe_only_where_sta_passes_and_the_cells_fail(sta_pass, cells_pass, unsafe):
    timing = agreement.Timing(0.0 if sta_pass else -0.0001, 0.0, ())
    result = agreement.Agreement(timing, cells() if cells_pass else cells({(0, 2): (0.8999, 0.02)}), BOUNDS)
    assert (result.sta_pass, result.cells_pass, result.unsafe) == (sta_pass, cells_pass, unsafe)
    assert f"unsafe = {int(unsafe)}" in agreement.figures(result)


ROW = "s0/PHI (high) 0.3326 0.4000 0.0674 (MET)"


@pytest.mark.parametrize("text, checked", [
    (report().replace("section hold\nworst slack min 0.0382\n", ""), False),
    (report().replace("section width\n", ""), False),
    (report().replace("end of report\n", ""), False),
    (report() + "worst slack max 0.1189\n", False),
    ("Warning: boost_pp.lib line 3, unknown attribute\n" + report(), False),
    (report().replace("section width\n", "section width\nWarning: no pulse width check\n"), False),
    (report().replace("worst slack max 0.1189", "worst slack max 0.1189\nworst slack max 0.2"), False),
    (report().replace("worst slack max 0.1189", "worst slack max 0.11a9"), False),
    (report().replace("worst slack max 0.1189", "worst slack max INF"), False),
    (report().replace("worst slack min 0.0382", "worst slack max 0.0382"), False),
    (report().replace("section hold", "section hold\nsection setup"), False),
    (report(), True),
    (report(rows=[ROW]), False),
    (report(rows=[ROW, ROW]), True),
    (report(rows=[ROW.replace("0.0674", "0.0684")]), True),
    (report(rows=[ROW.replace("(MET)", "(VIOLATED)")]), True),
    (report(rows=[ROW.replace("s0/PHI", "s7/PHI")]), True),
    (report(rows=[ROW.replace("s0/PHI", "s0/A")]), True),
    (report(rows=[ROW]).replace("Pin ", "Pins "), True),
    (report(rows=[ROW.replace("0.3326", "0.33x6")]), True),
])
def test_missing_garbled_or_unknown_report_fails(text, checked):
    with pytest.raises(StaveError):
        agreement.parse(text, checked)


def test_width_check_of_the_liberty_is_found():
    text = (CASES / "agreement_boost_pp.lib").read_text()
    assert not agreement.WIDTH_CHECK.search(text)
    assert agreement.WIDTH_CHECK.search(with_width(text))
    assert agreement.WIDTH_CHECK.search("      min_pulse_width_high : 0.2;")


# OpenSTA runs

def liberty(tmp_path, text):
    path = tmp_path / "lib" / "typ" / "boost_pp.lib"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path.parent.parent


def test_chain_in_sta_is_the_seven_stages():
    text = sta.verilog(agreement.sta_chain())
    assert "boost_pp s0 (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .PHI(phi), .PHI_B(phi_b)" in text
    assert "boost_pp s6 (.A(s5_y), .A_N(s5_y_n), .B(b), .B_N(b_n), .PHI(phi), .PHI_B(phi_b)" in text
    assert "output s6_y, s6_y_n;" in text and "set_load" not in sta.sdc(agreement.sta_chain(), TYP)


def test_sta_without_width_checks(tmp_path):
    folder = liberty(tmp_path, (CASES / "agreement_boost_pp.lib").read_text())
    timing = agreement.timing("typ", TYP, tmp_path / "run", folder)
    assert timing.widths == () and timing.setup > 0 and timing.hold > 0


def test_width_slack_is_half_a_period_less_the_table(tmp_path):
    folder = liberty(tmp_path, with_width((CASES / "agreement_boost_pp.lib").read_text()))
    timing = agreement.timing("typ", TYP, tmp_path / "run", folder)
    # bilinear in the rise table of WIDTH_GROUP at the clock slew and at the A capacitance of the next stage
    # (3.52439 fF in the Liberty), with slews 0.02 and 0.05 ns and loads 2 and 5 fF
    slew = (sta.clock_slew(TYP) - 0.02) / (0.05 - 0.02)
    load = (3.52439 - 2) / (5 - 2)
    width = (0.30 * (1 - slew) * (1 - load) + 0.33 * (1 - slew) * load + 0.36 * slew * (1 - load)
             + 0.42 * slew * load)
    [row] = [row for row in timing.widths if row.pin == "s2/PHI" and row.level == "high"]
    assert row.slack == pytest.approx(0.5e9 / TYP - width, abs=1e-4)
    assert len(timing.widths) == 14


def test_missing_sta_fails(tmp_path, monkeypatch):
    folder = liberty(tmp_path, (CASES / "agreement_boost_pp.lib").read_text())
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(StaveError, match="not on the PATH"):
        agreement.timing("typ", TYP, tmp_path / "run", folder)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(StaveError, match="no Liberty file"):
        agreement.timing("typ", TYP, tmp_path / "run", tmp_path)


def test_sta_error_fails(tmp_path):
    folder = liberty(tmp_path, (CASES / "agreement_boost_pp.lib").read_text().replace("cell (boost_pp)", "cell (boost_p)"))
    with pytest.raises(StaveError, match="sta failed"):
        agreement.timing("typ", TYP, tmp_path / "run", folder)


# command

def test_signoff_mode_without_its_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert agreement.main(["--signoff"]) == 1
    assert "set no SIGNOFF_CORNER" in capsys.readouterr().err


def test_signoff_mode_takes_no_corners(capsys):
    assert agreement.main(["--signoff", "--corners", "typ"]) == 1
    assert "not from --corners" in capsys.readouterr().err


def test_corner_without_a_frequency_needs_one():
    with pytest.raises(StaveError, match="give one with --fclk"):
        agreement.default_frequency("fast")
    assert agreement.default_frequency("fast", 1e9) == 1e9


def test_broken_netlist_fails_before_anything_runs(tmp_path):
    netlist = tmp_path / "boost_pp.spice"
    netlist.write_text(".subckt boost_pp A A_N\n.ends boost_pp\n")
    folder = liberty(tmp_path, (CASES / "agreement_boost_pp.lib").read_text())
    with pytest.raises(StaveError, match="has ports"):
        agreement.agree("typ", TYP, [], netlist, tmp_path / "run", VPHI, folder)
    assert not (tmp_path / "run").exists()
