import argparse
import dataclasses
import math
import os
import re
import shutil
import sys
from pathlib import Path

from . import chain, circuits, spice, sta
from .benches import number, simulate
from .char import check_netlist, workers
from .corners import BUILD, StaveError, corner_list, write_file
from .logic import evaluate
from .sta import widths

CELL = "boost_pp"
# the frequency of each corner: the extracted chain holds wrong values there, and OpenSTA on the Liberty
# without a pulse width check passes it with slack
FCLK = {"typ": 1.25e9, "slow": 800e6}
PATTERN = (0, 1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 0, 0, 1, 0, 0)
STAGES = 7
# the last stage is the load of the one before it and is not sampled
SAMPLED = STAGES - 1
# ohms in series with each power clock and rail
SERIES = 2
SOURCE = ("a", "b")
LIBERTY = BUILD / "lib"
RUNS = BUILD / "agreement"
MINUTES = 10

SAMPLE = re.compile(r"^sample (\d+) (\d+) (\S+) (\S+)\s*$")


def phase(stage):
    return "a" if stage % 2 == 0 else "b"


def bits():
    return (0,) * chain.LEAD + PATTERN + (PATTERN[-1],) * chain.TAIL


def cycles():
    """The cycles of the pattern after its lead, which every sampled stage holds in turn."""
    return range(chain.LEAD, chain.LEAD + len(PATTERN))


def sample_time(stage, cycle, fclk):
    """The PHI peak at which a stage holds the bit of a cycle: s0 at the phi peak half a cycle after the
    cycle starts, and each stage after it half a cycle later."""
    return (cycle + 0.5 + stage / 2) / fclk


def run_end():
    """The run's end in cycles, half a cycle after the last sample."""
    return cycles()[-1] + 0.5 + (SAMPLED - 1) / 2 + 0.5


def expected(stage, cycle):
    """The value that a stage holds at its sample of a cycle, with B held at 1."""
    value = bits()[cycle]
    for _ in range(stage + 1):
        value = evaluate(circuits.cell(CELL).function, {"A": value, "B": 1})
    return value


# deck

def source_lines(fclk):
    """Power clocks and rails through their series resistance, B held, and the pattern on s0's A and A_N.

    The source is an ideal boosted fan-in of phase b: the rail of the value carries phi_b and the other
    rail phi, each at full swing.
    """
    return [f".param fclk={fclk:.6g}",
            "vphi phi_s 0 dc 0 sin({vdd / 2} {vdd / 2} {fclk} 0 0 -90)",
            "vphib phib_s 0 dc {vdd} sin({vdd / 2} {vdd / 2} {fclk} 0 0 90)",
            f"rphi phi_s phi {SERIES}",
            f"rphib phib_s phib {SERIES}",
            "vvddp vddp_s 0 {(vdd + vth) / 2}",
            f"rvddp vddp_s vddp {SERIES}",
            "vvssp vssp_s 0 {(vdd - vth) / 2}",
            f"rvssp vssp_s vssp {SERIES}",
            "vvdd vdd_s 0 {vdd}",
            f"rvdd vdd_s vdd {SERIES}",
            "vb b 0 {vdd}",
            "vb_n b_n 0 0",
            f"bdata data 0 v = pwl(time * {{fclk}}, {chain.data_points(bits(), max(len(bits()), run_end()))})",
            "bsource a 0 v = v(data) * v(phib) + (1 - v(data)) * v(phi)",
            "bsource_n a_n 0 v = (1 - v(data)) * v(phib) + v(data) * v(phi)"]


def stage_line(stage):
    """One stage on its phase, on the outputs of the stage before it or on the source."""
    source = f"s{stage - 1}_y" if stage else SOURCE[0]
    clocks = ("phi", "phib") if phase(stage) == "a" else ("phib", "phi")
    pins = {"A": source, "A_N": f"{source}_n", "B": "b", "B_N": "b_n", "Y": f"s{stage}_y", "Y_N": f"s{stage}_y_n",
            "PHI": clocks[0], "PHI_B": clocks[1], "VDDP": "vddp", "VSSP": "vssp", "VDD": "vdd", "VSS": "0"}
    return f"xs{stage} {' '.join(pins[port] for port in circuits.cell(CELL).ports)} {CELL}"


def deck(corner_name, fclk, header, netlist):
    nets = " ".join(f"v(s{stage}_y) v(s{stage}_y_n)" for stage in range(SAMPLED))
    lines = [f"agreement chain of {STAGES} {CELL} at {corner_name}, {fclk / 1e6:g} MHz", *header,
             f'.include "{netlist}"', *source_lines(fclk), "", *(stage_line(stage) for stage in range(STAGES)), "",
             ".option klu", f".save {nets}",
             f".tran {{1 / fclk / {chain.STEPS}}} {{{run_end():g} / fclk}} 0 {{1 / fclk / {chain.STEPS}}}", "",
             ".control", "run"]
    for stage in range(SAMPLED):
        for cycle in cycles():
            when = sample_time(stage, cycle, fclk)
            lines += [f"meas tran y find v(s{stage}_y) at={when:.6e}",
                      f"meas tran y_n find v(s{stage}_y_n) at={when:.6e}",
                      f'echo "sample {stage} {cycle} $&y $&y_n"']
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# cells

@dataclasses.dataclass(frozen=True)
class Cells:
    wrong: int
    high: float
    low: float
    high_at: tuple
    low_at: tuple


def samples(text):
    """{(stage, cycle): (v(Y), v(Y_N))} of every sample line; a missing, repeated, unknown or garbled one fails."""
    wanted = {(stage, cycle) for stage in range(SAMPLED) for cycle in cycles()}
    found = {}
    for line in text.splitlines():
        if not line.startswith("sample"):
            continue
        match = SAMPLE.match(line)
        if not match:
            raise StaveError(f"cannot read the sample line {line.strip()!r}")
        key = (int(match[1]), int(match[2]))
        if key not in wanted:
            raise StaveError(f"ngspice printed a sample of stage {key[0]} at cycle {key[1]}, which the chain does not take")
        if key in found:
            raise StaveError(f"stage {key[0]} cycle {key[1]} was printed twice")
        found[key] = (number(match[3], "v(Y)"), number(match[4], "v(Y_N)"))
    missing = sorted(wanted - set(found))
    if missing:
        raise StaveError(f"no sample of stage {missing[0][0]} at cycle {missing[0][1]} ({len(missing)} missing)")
    return found


def judge(found, vphi):
    """Wrong samples, and the least high and greatest low output as shares of Vphi with where they were.

    A sample is wrong when the output that should be high is not above the other one.
    """
    wrong, high, low = 0, (math.inf, None), (-math.inf, None)
    for (stage, cycle), (y, y_n) in sorted(found.items()):
        true, false = (y, y_n) if expected(stage, cycle) else (y_n, y)
        wrong += true <= false
        if true / vphi < high[0]:
            high = (true / vphi, (stage, cycle))
        if false / vphi > low[0]:
            low = (false / vphi, (stage, cycle))
    return Cells(wrong, high[0], low[0], high[1], low[1])


# OpenSTA

@dataclasses.dataclass(frozen=True)
class Timing:
    setup: float
    hold: float
    widths: tuple

    @property
    def width(self):
        """The worst pulse width slack, None without checks."""
        return min((width.slack for width in self.widths), default=None)


SECTIONS = ("setup", "hold", "width")
WORST = {"setup": "max", "hold": "min"}
VALUE = r"(-?\d+\.\d+)"
WORST_LINE = re.compile(r"^worst slack (max|min) (\S+)$")
WIDTH_CHECK = re.compile(r"\btiming_type\s*:\s*\"?min_pulse_width\"?\s*;|\bmin_pulse_width_(high|low)\s*:")


def sta_chain():
    """The chain as stave.sta's Chain: s0 on the chain inputs a and b, the others on the stage before and on b."""
    stages = tuple(sta.Stage(f"s{stage}", CELL, phase(stage), (f"s{stage - 1}" if stage else SOURCE[0], SOURCE[1]))
                   for stage in range(STAGES))
    found = sta.Chain(SOURCE, stages)
    sta.check_chain(found)
    return found


def script(liberty, netlist, constraints):
    lines = [f"read_liberty {liberty}", f"read_verilog {netlist}", "link_design chain", f"read_sdc {constraints}"]
    for section in SECTIONS:
        lines.append(f'puts "section {section}"')
        if section in WORST:
            lines.append(f"report_worst_slack -{WORST[section]} -digits {sta.DIGITS}")
        else:
            lines.append(f"report_check_types -min_pulse_width -format end -max_count 100 -digits {sta.DIGITS}")
    lines.append('puts "end of report"')
    return "\n".join([*lines, ""])


def sections(text):
    """{section: its non-blank lines, with single spaces} between the markers that the script prints."""
    keys = [(section,) for section in SECTIONS]
    found = sta.sections(text, keys)
    unknown = [key for key in found if key not in keys]
    if unknown:
        raise StaveError(f"the report has an unknown section {' '.join(unknown[0])}")
    return {key[0]: [" ".join(line.split()) for line in lines if line.strip()] for key, lines in found.items()}


def worst_slack(lines, section):
    if len(lines) != 1:
        raise StaveError(f"the {section} section holds {len(lines)} lines, not one worst slack: {lines}")
    match = WORST_LINE.match(lines[0])
    if not match or match[1] != WORST[section]:
        raise StaveError(f"unreadable line in the {section} section: {lines[0]}")
    if match[2] in ("INF", "-INF"):
        raise StaveError(f"sta gives the worst {section} slack as {match[2]}, so it timed no path")
    if not re.fullmatch(VALUE, match[2]):
        raise StaveError(f"cannot read the worst {section} slack {match[2]!r}")
    return float(match[2])


def parse(text, checked):
    """The worst setup and hold slack and every pulse width row; `checked` says whether the Liberty holds a
    pulse width check, without which no row may stand, and with which one must."""
    found = sections(text)
    timing = Timing(worst_slack(found["setup"], "setup"), worst_slack(found["hold"], "hold"), widths(found["width"], {stage.name for stage in sta_chain().stages}))
    if checked and not timing.widths:
        raise StaveError("the Liberty holds a pulse width check, and sta reports none")
    if timing.widths and not checked:
        raise StaveError("sta reports pulse width checks that the Liberty does not hold")
    return timing


def liberty_file(corner_name, folder=LIBERTY):
    path = Path(folder) / corner_name / f"{CELL}.lib"
    if not path.is_file():
        raise StaveError(f"no Liberty file {path}; run stave char {CELL} first, or give its folder with --liberty")
    return path


def timing(corner_name, fclk, folder, liberty=LIBERTY):
    """Write the chain, its clocks and script, run sta on them, and read the report."""
    if shutil.which("sta") is None:
        raise StaveError("sta (OpenSTA) is not on the PATH")
    path = liberty_file(corner_name, liberty).resolve()
    try:
        checked = bool(WIDTH_CHECK.search(path.read_text()))
    except (OSError, UnicodeDecodeError) as error:
        raise StaveError(f"cannot read {path}: {error}") from None
    folder = Path(folder).resolve()
    found = sta_chain()
    netlist = write_file(folder / "chain.v", sta.verilog(found))
    constraints = write_file(folder / "chain.sdc", sta.sdc(found, fclk))
    commands = write_file(folder / "agreement.tcl", script(path, netlist, constraints))
    log = sta.execute(commands, folder)
    try:
        return parse(log, checked)
    except StaveError as error:
        raise StaveError(f"{error} ({folder / 'sta.log'})") from None


# both

@dataclasses.dataclass(frozen=True)
class Agreement:
    timing: Timing
    cells: Cells
    bounds: tuple

    @property
    def sta_pass(self):
        return self.timing.setup >= 0 and self.timing.hold >= 0 and all(width.slack >= 0 for width in self.timing.widths)

    @property
    def cells_pass(self):
        high, low = self.bounds
        return self.cells.wrong == 0 and self.cells.high >= high and self.cells.low <= low

    @property
    def unsafe(self):
        return self.sta_pass and not self.cells_pass


def agree(corner_name, fclk, header, netlist, folder, vphi, liberty=LIBERTY):
    """OpenSTA and ngspice on the chain at one corner; every input is checked before either runs."""
    chain.frequency(fclk)
    bounds = chain.bounds(CELL)
    liberty_file(corner_name, liberty)
    netlist = check_netlist(CELL, netlist).resolve()
    folder = Path(folder)
    found = timing(corner_name, fclk, folder / "sta", liberty)
    try:
        text = simulate(deck(corner_name, fclk, header, netlist), folder / "cells", minutes=MINUTES)
    except StaveError as error:
        log = folder / "cells" / "run.log"
        said = chain.cause(log.read_text(errors="replace")) if log.is_file() else []
        raise StaveError("\n  ".join([str(error).splitlines()[0], *said, f"(log: {log})"])) from None
    return Agreement(found, judge(samples(text), vphi), bounds)


def figures(result):
    """The lines `name = number` that the sign-off command reads."""
    lines = [f"setup = {result.timing.setup:.4f}", f"hold = {result.timing.hold:.4f}"]
    if result.timing.widths:
        lines.append(f"width = {result.timing.width:.4f}")
    lines += [f"width_checks = {len(result.timing.widths)}", f"sta_pass = {int(result.sta_pass)}",
              f"wrong = {result.cells.wrong}", f"least_high = {result.cells.high:.5f}",
              f"greatest_low = {result.cells.low:.5f}", f"cells_pass = {int(result.cells_pass)}",
              f"unsafe = {int(result.unsafe)}"]
    return lines


def summary(corner_name, fclk, result):
    found, cells = result.timing, result.cells
    width = f", worst {found.width:.4f} ns" if found.widths else ""
    return (f"{corner_name} {fclk / 1e6:g} MHz: OpenSTA {'passes' if result.sta_pass else 'fails'} "
            f"(setup {found.setup:.4f} ns, hold {found.hold:.4f} ns, {len(found.widths)} width checks{width}); "
            f"cells {'hold' if result.cells_pass else 'fail'} ({cells.wrong} of {SAMPLED * len(cycles())} samples wrong, "
            f"least high {cells.high:.4f} at stage {cells.high_at[0]} cycle {cells.high_at[1]}, "
            f"greatest low {cells.low:.4f} at stage {cells.low_at[0]} cycle {cells.low_at[1]}); "
            f"{'unsafe' if result.unsafe else 'safe'}")


def default_frequency(corner_name, fclk=None):
    if fclk is not None:
        return chain.frequency(fclk)
    if corner_name not in FCLK:
        raise StaveError(f"no frequency is stated for corner {corner_name}; give one with --fclk")
    return FCLK[corner_name]


def under_signoff(fclk=None, liberty=LIBERTY):
    """One corner as the sign-off command runs it: its header, netlist, folder and Vphi."""
    try:
        corner_name = os.environ["SIGNOFF_CORNER"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = [f".include {os.environ['SIGNOFF_HEADER']}"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vphi = number(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD")
    except KeyError as error:
        raise StaveError(f"the sign-off command set no {error.args[0]}") from None
    return agree(corner_name, default_frequency(corner_name, fclk), header, netlist, folder, vphi, liberty)


def local(corners, fclk, extracted, liberty):
    """Every corner on the extracted netlist, run side by side; {corner name: (frequency, agreement)}."""
    netlist = Path(extracted) / f"{CELL}.spice"
    frequencies = {corner_.name: default_frequency(corner_.name, fclk) for corner_ in corners}

    def one(corner_):
        frequency = frequencies[corner_.name]
        folder = RUNS / f"{corner_.name}_{frequency / 1e6:g}"
        return frequency, agree(corner_.name, frequency, chain.local_header(corner_), netlist, folder, corner_.vphi,
                                liberty)

    with spice.pool(min(workers(), len(corners))) as pool:
        return dict(zip((corner_.name for corner_ in corners), pool.map(one, corners)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stave.agreement",
                                     description=f"OpenSTA on the Liberty view against ngspice on the extracted cells, "
                                                 f"on a chain of {STAGES} {CELL}")
    parser.add_argument("--corners", help="corners to run side by side (default: typ,slow; not with --signoff)")
    parser.add_argument("--fclk", type=float, help="phi frequency in Hz (default: "
                        + ", ".join(f"{value / 1e6:g} MHz at {name}" for name, value in FCLK.items()) + ")")
    parser.add_argument("--extracted", help=f"folder of {CELL}.spice (default: build/extracted; not with --signoff)")
    parser.add_argument("--liberty", default=str(LIBERTY), help=f"folder of CORNER/{CELL}.lib (default: build/lib)")
    parser.add_argument("--signoff", action="store_true", help="run one corner as a [[bench]] command of signoff")
    arguments = parser.parse_args(argv)
    try:
        if arguments.fclk is not None:
            chain.frequency(arguments.fclk)
        if arguments.signoff:
            if arguments.corners is not None or arguments.extracted is not None:
                raise StaveError("--signoff takes its corner and netlist from the sign-off command, "
                                 "not from --corners or --extracted")
            print("\n".join(figures(under_signoff(arguments.fclk, arguments.liberty))))
            return 0
        corners = corner_list(arguments.corners or "typ,slow")
        results = local(corners, arguments.fclk, arguments.extracted or BUILD / "extracted", arguments.liberty)
        for name, (frequency, result) in results.items():
            print(summary(name, frequency, result), flush=True)
    except StaveError as error:
        print(f"stave: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print("stave: interrupted", file=sys.stderr)
        return 130
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
