import argparse
import dataclasses
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from .char import Shape
from .corners import ROOT, StaveError, corner_list, write_file

LIBERTY = ROOT / "lib"
RUNS = ROOT / "build" / "sta"
FLOORS = {"typ": 750e6, "slow": 475e6}
DATA_PINS = {"boost_buf": ("A",), "boost_pp": ("A", "B")}
CLOCK_NETS = {"a": ("phi", "phi_b"), "b": ("phi_b", "phi")}
CHECKS = {"max": "setup", "min": "hold"}
KINDS = ("direct", "any")
NAME = re.compile(r"[a-z][a-z0-9_]*$")
MINUTES = 2
DIGITS = 4

# a slack may differ from required minus arrival by the rounding of three printed values
ROUNDING = 1.5 * 10 ** -DIGITS


@dataclasses.dataclass(frozen=True)
class Stage:
    name: str
    cell: str
    phase: str
    inputs: tuple


@dataclasses.dataclass(frozen=True)
class Chain:
    inputs: tuple
    stages: tuple

    def stage(self, name):
        return next((stage for stage in self.stages if stage.name == name), None)


@dataclasses.dataclass(frozen=True)
class Connection:
    driver: str
    receiver: str
    pins: tuple


@dataclasses.dataclass(frozen=True)
class StagePath:
    driver: str
    receiver: str
    check: str
    pins: tuple
    launch: str
    capture: str
    arrival: float
    required: float
    slack: float
    met: bool
    borrowed: float
    limit: float | None
    given: float

    @property
    def fails(self):
        return self.slack < 0 or not self.met


@dataclasses.dataclass(frozen=True)
class Width:
    pin: str
    level: str
    required: float
    actual: float
    slack: float


@dataclasses.dataclass(frozen=True)
class Load:
    pin: str
    limit: float
    capacitance: float
    slack: float


@dataclasses.dataclass(frozen=True)
class Timing:
    paths: list
    through: list
    widths: tuple = ()
    loads: tuple = ()


# chain description

def read_chain(path):
    """The chain of a TOML file with `inputs` and [[stage]] rows (name, cell, phase, inputs)."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise StaveError(f"cannot read the chain {path}: {error}") from None
    try:
        inputs = tuple(data["inputs"])
        stages = tuple(Stage(row["name"], row["cell"], row["phase"], tuple(row["inputs"])) for row in data["stage"])
    except (KeyError, TypeError) as error:
        raise StaveError(f"{path}: every chain needs inputs and [[stage]] rows with name, cell, phase and inputs ({error})") from None
    chain = Chain(inputs, stages)
    check_chain(chain)
    return chain


def check_chain(chain):
    names = [*chain.inputs, *(stage.name for stage in chain.stages)]
    bad = [name for name in names if not isinstance(name, str) or not NAME.match(name)]
    if bad:
        raise StaveError(f"chain names must be lower-case identifiers: {bad}")
    if len(set(names)) != len(names):
        raise StaveError("a chain name is used twice")
    for stage in chain.stages:
        if stage.cell not in DATA_PINS:
            raise StaveError(f"stage {stage.name}: cell {stage.cell} is none of {', '.join(DATA_PINS)}")
        if stage.phase not in CLOCK_NETS:
            raise StaveError(f"stage {stage.name}: phase {stage.phase!r} is neither a nor b")
        if len(stage.inputs) != len(DATA_PINS[stage.cell]):
            raise StaveError(f"stage {stage.name}: {stage.cell} takes {len(DATA_PINS[stage.cell])} inputs")
        for source in stage.inputs:
            driver = chain.stage(source)
            if driver is None and source not in chain.inputs:
                raise StaveError(f"stage {stage.name}: input {source} is neither a stage nor a chain input")
            if driver is not None and driver.phase == stage.phase:
                raise StaveError(f"stage {stage.name} is fed by {source} of the same phase {stage.phase}")


def connections(chain):
    """Every stage-to-stage connection, with the receiver's pins on the driver's nets."""
    found = {}
    for stage in chain.stages:
        for pin, source in zip(DATA_PINS[stage.cell], stage.inputs):
            if chain.stage(source):
                found.setdefault((source, stage.name), []).extend([pin, f"{pin}_N"])
    return [Connection(driver, receiver, tuple(pins)) for (driver, receiver), pins in found.items()]


def outputs(chain):
    used = {source for stage in chain.stages for source in stage.inputs}
    return [stage.name for stage in chain.stages if stage.name not in used]


# sta inputs

def verilog(chain):
    ports = [name for source in chain.inputs for name in (source, f"{source}_n")]
    ends = [name for stage in outputs(chain) for name in (f"{stage}_y", f"{stage}_y_n")]
    inner = [name for stage in chain.stages if stage.name not in outputs(chain)
             for name in (f"{stage.name}_y", f"{stage.name}_y_n")]
    lines = [f"module chain ({', '.join(['phi', 'phi_b', *ports, *ends])});",
             f"  input {', '.join(['phi', 'phi_b', *ports])};",
             f"  output {', '.join(ends)};"]
    if inner:
        lines.append(f"  wire {', '.join(inner)};")
    for stage in chain.stages:
        clock, clock_b = CLOCK_NETS[stage.phase]
        nets = []
        for pin, source in zip(DATA_PINS[stage.cell], stage.inputs):
            net = f"{source}_y" if chain.stage(source) else source
            nets += [f".{pin}({net})", f".{pin}_N({net}_n)"]
        nets += [f".PHI({clock})", f".PHI_B({clock_b})", f".Y({stage.name}_y)", f".Y_N({stage.name}_y_n)"]
        lines.append(f"  {stage.cell} {stage.name} ({', '.join(nets)});")
    return "\n".join([*lines, "endmodule", ""])


def clock_slew(frequency):
    """Slew of the sinusoidal power clock between the Liberty thresholds, in ns."""
    return Shape.read().slew_of_rate(frequency) * 1e9


def sdc(chain, frequency):
    # phi rises at 0 and closes phase a, phi_b rises at half a period and closes phase b; each phase
    # opens on the falling edge of its own PHI pin
    period = 1e9 / frequency
    slew = clock_slew(frequency)
    ports = " ".join(name for source in chain.inputs for name in (source, f"{source}_n"))
    lines = [f"create_clock -name phi -period {period:.6g} -waveform {{0 {period / 2:.6g}}} [get_ports phi]",
             f"create_clock -name phi_b -period {period:.6g} -waveform {{{period / 2:.6g} {period:.6g}}} [get_ports phi_b]",
             f"set_clock_transition {slew:.6g} [all_clocks]"]
    if ports:
        lines.append(f"set_input_transition {slew:.6g} [get_ports {{{ports}}}]")
    return "\n".join([*lines, ""])


def script(chain, libraries, verilog_path, sdc_path):
    lines = [f"read_liberty {path}" for path in libraries]
    lines += [f"read_verilog {verilog_path}", "link_design chain", f"read_sdc {sdc_path}"]
    for connection in connections(chain):
        pins = " ".join(f"{connection.receiver}/{pin}" for pin in connection.pins)
        for kind in KINDS:
            start = f" -from [get_cells {connection.driver}]" if kind == "direct" else ""
            for check in CHECKS:
                lines.append(f'puts "section {kind} {connection.driver} {connection.receiver} {check}"')
                lines.append(f"report_checks -path_delay {check} -format full -digits {DIGITS} "
                             f"-group_path_count {len(connection.pins)} -endpoint_path_count 1"
                             f"{start} -to [get_pins {{{pins}}}]")
    lines += ['puts "section width"', f"report_check_types -min_pulse_width -format end -max_count 1000 -digits {DIGITS}",
              'puts "section capacitance"', f"report_check_types -max_capacitance -format end -max_count 1000 -digits {DIGITS}",
              'puts "end of report"']
    return "\n".join([*lines, ""])


def libraries(chain, corner_name, folder=LIBERTY):
    paths = [Path(folder) / corner_name / f"{cell}.lib" for cell in sorted({stage.cell for stage in chain.stages})]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise StaveError(f"no Liberty file {', '.join(missing)}")
    return paths


def run(chain, corner_name, frequency=None, folder=None, liberty=LIBERTY):
    """Write the chain, its constraints and script, and run sta on them; the timing as parse gives it."""
    if shutil.which("sta") is None:
        raise StaveError("sta (OpenSTA) is not on the PATH")
    frequency = frequency or FLOORS[corner_name]
    folder = Path(folder or RUNS / corner_name)
    paths = libraries(chain, corner_name, liberty)
    netlist = write_file(folder / "chain.v", verilog(chain))
    constraints = write_file(folder / "chain.sdc", sdc(chain, frequency))
    commands = write_file(folder / "chain.tcl", script(chain, paths, netlist, constraints))
    return parse(execute(commands, folder), connections(chain))


def execute(commands, folder):
    """Run sta in batch mode on one thread in the folder and return its log, which is kept as sta.log; an error
    or warning line, a non-zero exit and a time-out fail."""
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(commands)],
                              cwd=folder, capture_output=True, text=True, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise StaveError(f"sta ran past {MINUTES} minutes on {commands}") from None
    log = done.stdout + done.stderr
    write_file(Path(folder) / "sta.log", log)
    problems = [line.strip() for line in log.splitlines() if re.match(r"\s*(Error|Warning)\b", line)]
    if done.returncode or problems:
        raise StaveError(f"sta failed on {commands}: {problems[0] if problems else f'exit code {done.returncode}'}")
    return log


# report

VALUE = r"(-?\d+\.\d+)"
FULL_LINE = re.compile(rf"^{VALUE}\s+{VALUE}\s+(.+)$")
TIME_LINE = re.compile(rf"^{VALUE}\s+(.+)$")
PIN = re.compile(r"^([v^])\s+(\S+)/(\w+)\s+\((\w+)\)$")
CLOCK = re.compile(r"^clock (\w+) \((rise|fall) edge\)$")
POINT = re.compile(r"^(Startpoint|Endpoint): (\S+) \((.+)\)$")
SLACK = re.compile(rf"^{VALUE}\s+slack \((MET|VIOLATED)\)$")
BORROW_LINE = re.compile(rf"^(\w+ pulse width|library setup time|max time borrow|actual time borrow)\s+{VALUE}$")
PLAIN = {"Time Borrowing Information", "Delay Time Description", "No paths found."}
STEPS = {"clock network delay (ideal)", "clock reconvergence pessimism", "time given to startpoint",
         "library setup time", "library hold time", "time borrowed from endpoint"}


def sections(text, expected):
    """{(kind, driver, receiver, check): lines} between the markers that the script prints."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["section"] and len(words) in (2, 5):
            current = tuple(words[1:])
            if current in found:
                raise StaveError(f"the report holds section {' '.join(current)} twice")
            found[current] = []
        elif line.strip() == "end of report":
            current = "end"
        elif current == "end" and line.strip():
            raise StaveError(f"the report goes on after its end: {line.strip()}")
        elif current and current != "end":
            found[current].append(line)
        elif line.strip():
            raise StaveError(f"the report starts with an unknown line: {line.strip()}")
    if current != "end":
        raise StaveError("the report stops before its end")
    missing = [key for key in expected if key not in found]
    if missing:
        raise StaveError(f"the report has no section for {', '.join(' '.join(key) for key in missing)}")
    return found


def blocks(lines):
    """Each path of a section as its lines with single spaces, split at the Startpoint lines."""
    paths = []
    for line in lines:
        line = " ".join(line.split())
        if line.startswith("Startpoint:"):
            paths.append([])
        if line and not re.fullmatch(r"-+", line):
            if not paths:
                raise StaveError("sta found no path" if line == "No paths found." else f"unreadable report line: {line}")
            paths[-1].append(line)
    return paths


def read_path(lines, connection, check, straight=True):
    """One path of a full report into the receiver, refused unless it runs straight from the driver when asked."""
    name = f"{connection.driver if straight else 'any stage'} to {connection.receiver} ({check})"
    points, pins, clocks, times, steps, borrowing, slack = {}, [], [], {}, {}, {}, None
    for line in lines:
        if match := POINT.match(line):
            points[match[1]] = (match[2], match[3])
        elif line.startswith("Path Group:"):
            continue
        elif line.startswith("Path Type:"):
            if line.split(":", 1)[1].strip() != check:
                raise StaveError(f"path {name} is of type {line.split(':', 1)[1].strip()}")
        elif line in PLAIN:
            if line == "No paths found.":
                raise StaveError(f"sta found no path {name}")
        elif match := SLACK.match(line):
            slack = (float(match[1]), match[2])
        elif match := BORROW_LINE.match(line):
            borrowing[match[1]] = float(match[2])
        elif match := FULL_LINE.match(line):
            delay, description = float(match[1]), match[3]
            if match_clock := CLOCK.match(description):
                clocks.append(f"{match_clock[1]} {match_clock[2]}")
            elif match_pin := PIN.match(description):
                pins.append((match_pin[2], match_pin[3]))
            elif description in STEPS:
                steps.setdefault(description, delay)
            else:
                raise StaveError(f"unreadable line in path {name}: {line}")
        elif match := TIME_LINE.match(line):
            time, description = float(match[1]), match[2]
            if description in ("data arrival time", "data required time"):
                times.setdefault(description, time)
            elif not PIN.match(description):
                raise StaveError(f"unreadable line in path {name}: {line}")
        else:
            raise StaveError(f"unreadable line in path {name}: {line}")

    for key, instance in (("Startpoint", connection.driver if straight else None), ("Endpoint", connection.receiver)):
        if key not in points:
            raise StaveError(f"path {name} has no {key}")
        if instance not in (None, points[key][0]) or "level-sensitive latch" not in points[key][1]:
            raise StaveError(f"path {name} has {key} {points[key][0]} ({points[key][1]})")
    if slack is None or len(clocks) != 2 or set(times) != {"data arrival time", "data required time"}:
        raise StaveError(f"path {name} lacks its slack, clock edges, arrival or required time")
    start = points["Startpoint"][0]
    route = [instance for instance, _ in pins]
    if straight:
        bent = route != [start, start, connection.receiver]
    else:
        bent = len(route) < 3 or route[:2] != [start, start] or route[-1] != connection.receiver
    if bent or pins[-1][1] not in connection.pins:
        raise StaveError(f"path {name} does not run {'straight ' * straight}from its start into the receiver: "
                         f"{' '.join('/'.join(pin) for pin in pins)}")

    arrival, required = times["data arrival time"], times["data required time"]
    value, verdict = slack
    margin = required - arrival if check == "max" else arrival - required
    if abs(margin - value) > ROUNDING:
        raise StaveError(f"path {name}: slack {value} is not required time {required} against arrival {arrival}")
    if (value < 0 and verdict == "MET") or (value > 0 and verdict == "VIOLATED"):
        raise StaveError(f"path {name}: slack {value} is marked {verdict}")
    borrowed = steps.get("time borrowed from endpoint", 0.0)
    if borrowed and abs(borrowing.get("actual time borrow", float("nan")) - borrowed) > ROUNDING:
        raise StaveError(f"path {name}: time borrowed {borrowed} differs from its borrowing table")
    return StagePath(start, connection.receiver, CHECKS[check], tuple("/".join(pin) for pin in pins),
                     clocks[0], clocks[1], arrival, required, value, verdict == "MET", borrowed,
                     borrowing.get("max time borrow"), steps.get("time given to startpoint", 0.0))


WIDTH_HEAD = ("Required Actual", "Pin Width Width Slack")
WIDTH_ROW = re.compile(rf"^(\w+)/(\w+) \((high|low)\) {VALUE} {VALUE} {VALUE} \((MET|VIOLATED)\)$")


def widths(lines, instances):
    """Every row of the pulse width table of the named instances; the slack must be the actual width less the
    required one."""
    if not lines:
        return ()
    if tuple(lines[:2]) != WIDTH_HEAD or len(lines) < 3 or not re.fullmatch(r"-+", lines[2]):
        raise StaveError(f"the width section does not start with the table's head: {lines[:3]}")
    rows, seen = [], set()
    for line in lines[3:]:
        match = WIDTH_ROW.match(line)
        if not match:
            raise StaveError(f"unreadable line in the width section: {line}")
        instance, pin, level = match[1], match[2], match[3]
        required, actual, slack = float(match[4]), float(match[5]), float(match[6])
        if instance not in instances or pin not in ("PHI", "PHI_B"):
            raise StaveError(f"the width section names {instance}/{pin}, which is no clock pin of the chain")
        if (instance, pin, level) in seen:
            raise StaveError(f"the width section holds {instance}/{pin} ({level}) twice")
        seen.add((instance, pin, level))
        if abs(actual - required - slack) > ROUNDING:
            raise StaveError(f"width slack {slack} of {instance}/{pin} is not actual {actual} less required {required}")
        if (slack < 0 and match[7] == "MET") or (slack > 0 and match[7] == "VIOLATED"):
            raise StaveError(f"width slack {slack} of {instance}/{pin} is marked {match[7]}")
        rows.append(Width(f"{instance}/{pin}", level, required, actual, slack))
    return tuple(rows)


LOAD_HEAD = ("max capacitance", "Pin Limit Cap Slack")
LOAD_ROW = re.compile(rf"^(\w+)/(Y|Y_N) {VALUE} {VALUE} {VALUE} \((MET|VIOLATED)\)$")


def loads(lines, instances):
    """Every output's load against its max_capacitance; the slack must be the limit less the load."""
    if not lines:
        return ()
    if tuple(lines[:2]) != LOAD_HEAD or len(lines) < 3 or not re.fullmatch(r"-+", lines[2]):
        raise StaveError(f"the capacitance section does not start with the table's head: {lines[:3]}")
    rows, seen = [], set()
    for line in lines[3:]:
        match = LOAD_ROW.match(line)
        if not match or match[1] not in instances or (match[1], match[2]) in seen:
            raise StaveError(f"unreadable line in the capacitance section: {line}")
        seen.add((match[1], match[2]))
        limit, capacitance, slack = float(match[3]), float(match[4]), float(match[5])
        marked = (slack < 0) == (match[6] == "VIOLATED") or slack == 0
        if abs(limit - capacitance - slack) > ROUNDING or not marked:
            raise StaveError(f"capacitance slack {slack} of {match[1]}/{match[2]} does not fit limit {limit} and load {capacitance}")
        rows.append(Load(f"{match[1]}/{match[2]}", limit, capacitance, slack))
    return tuple(rows)


def worst(paths):
    return min(paths, key=lambda path: (path.slack, path.met))


def crosses(path):
    """The stages that a path runs through between its start and its end."""
    return sorted({pin.split("/")[0] for pin in path.pins} - {path.driver, path.receiver})


def parse(text, wanted):
    """The worst direct path of every connection and check, and the worst path into the same pins that runs
    through another stage; a missing or unreadable path fails."""
    keys = {(kind, connection.driver, connection.receiver, check): connection
            for connection in wanted for kind in KINDS for check in CHECKS}
    found = sections(text, [*keys, ("width",), ("capacitance",)])
    unknown = [key for key in found if key not in keys and key not in (("width",), ("capacitance",))]
    if unknown:
        raise StaveError(f"the report has a section for an unknown connection {' '.join(unknown[0])}")
    direct, through = [], []
    for key, connection in keys.items():
        kind, driver, receiver, check = key
        paths = [read_path(lines, connection, check, kind == "direct") for lines in blocks(found[key])]
        if not paths:
            raise StaveError(f"the report has no path from {driver} to {receiver} ({check})")
        if kind == "direct":
            direct.append(worst(paths))
        elif any(crosses(path) for path in paths):
            through.append(worst([path for path in paths if crosses(path)]))
    instances = {name for connection in wanted for name in (connection.driver, connection.receiver)}
    rows = {key: [" ".join(line.split()) for line in found[(key,)] if line.strip()] for key in ("width", "capacitance")}
    return Timing(direct, through, widths(rows["width"], instances), loads(rows["capacitance"], instances))


def table(paths):
    lines = ["| from | to | check | path | launch | capture | borrowed | max borrow | slack |",
             "|---|---|---|---|---|---|---|---|---|"]
    for path in paths:
        lines.append(f"| {path.driver} | {path.receiver} | {path.check} | {' '.join(path.pins)} | {path.launch} | "
                     f"{path.capture} | {path.borrowed:.4f} | {'' if path.limit is None else f'{path.limit:.4f}'} | "
                     f"{path.slack:.4f}{' (fails)' if path.fails else ''} |")
    return "\n".join(lines)


def width_table(rows):
    lines = ["| pin | pulse | required | actual | slack |", "|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.pin} | {row.level} | {row.required:.4f} | {row.actual:.4f} | "
                     f"{row.slack:.4f}{' (fails)' if row.slack < 0 else ''} |")
    return "\n".join(lines)


def faults(corner_name, timing):
    """A line for each failing path, path through a stage, borrowing path and pulse shorter than its cell needs.

    A Boost gate boosts whatever split it has when PHI rises, so a path that borrows into the next stage's window
    fails although OpenSTA meets it."""
    lines = [f"fails: {corner_name} {path.check} {path.driver} to {path.receiver}, slack {path.slack:.4f} ns"
             for path in timing.paths if path.fails]
    lines += [f"through: {corner_name} {path.check} {path.driver} to {path.receiver} through {', '.join(crosses(path))}, "
              f"slack {path.slack:.4f} ns" for path in timing.through]
    lines += [f"borrows: {corner_name} {path.check} {path.driver} to {path.receiver}, {path.borrowed:.4f} ns"
              for path in timing.paths if path.borrowed > 0]
    lines += [f"too narrow: {corner_name} {row.pin} ({row.level}) needs {row.required:.4f} ns, gets {row.actual:.4f} ns"
              for row in timing.widths if row.slack < 0]
    # beyond max_capacitance OpenSTA extrapolates the pulse-width table, and the width grows faster than that
    lines += [f"overloaded: {corner_name} {row.pin} drives {row.capacitance:.4f} fF, above {row.limit:.4f} fF"
              for row in timing.loads if row.slack < 0]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stave.sta", description="time a chain of Boost gates in OpenSTA")
    parser.add_argument("chain", help="TOML chain description")
    parser.add_argument("--corners", default="typ,slow")
    parser.add_argument("--fclk", type=float, help="phi frequency in Hz (default: the floor of the corner)")
    arguments = parser.parse_args(argv)
    found = []
    try:
        chain = read_chain(arguments.chain)
        for corner in corner_list(arguments.corners):
            frequency = arguments.fclk or FLOORS[corner.name]
            timing = run(chain, corner.name, frequency)
            print(f"\n{corner.name} at {frequency / 1e6:g} MHz, {len(connections(chain))} connections\n")
            print(table(timing.paths))
            if timing.through:
                print(f"\n{corner.name}: worst paths through another stage into the same pins\n")
                print(table(timing.through))
            if timing.widths:
                print(f"\n{corner.name}: pulse width of every clock pin\n")
                print(width_table(timing.widths))
            found += faults(corner.name, timing)
    except StaveError as error:
        print(f"stave: {error}", file=sys.stderr)
        return 1
    for line in found:
        print(line)
    return 1 if found else 0


if __name__ == "__main__":
    raise SystemExit(main())
