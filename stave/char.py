import concurrent.futures
import dataclasses
import itertools
import math
import os
import re
import shutil
import time
import tomllib
from pathlib import Path

import numpy as np

from . import circuits, liberty, pulse, spice, verilog
from .corners import BUILD, ROOT, StaveError, model_lines, osdi_lines, rails, write_file
from .logic import evaluate
from .thresholds import LOWER, MIDDLE, UPPER

CONFIG = ROOT / "signoff" / "stave.toml"
EXTRACTED = ROOT / "build" / "extracted"
RUNS = ROOT / "build" / "char"

LOADS = (1e-15, 2.5e-15, 5e-15, 10e-15, 20e-15)
CLOCK_RATES = (1.5e9, 0.1e9)
# data edges between 45 % and 55 % of Vphi: the fastest is a kit flip-flop output at 1 fF (20-80 % in
# sg13g2_dfrbpq_1 Q, typ, 14.5 ps, times 10/60 for a ramp); the slowest is a Boost output moved by PHI
# (boost_buf at slow, 20 fF, on the slowest PHI edge: 334 ps in the tables of the floor sizing)
FASTEST_DATA_SLEW = 2.4e-12
SLOWEST_DATA_SLEW = 0.34e-9
QUICK_SLEW = 50e-12
# a constraint search stops when its failing and passing trials lie 2 ps, 5 % of the smaller magnitude or 1 % of
# the longer edge apart. signoff's arcs check wants the cell to fail short of the value by 30 % of it, 10 % of the
# cell's delay or 5 % of the longer edge, whichever is most, and no clock edge of the grid is shorter than 333 ps,
# so the resolution takes at most a fifth of that disturbance
RESOLUTION = 2e-12
RESOLUTION_SHARE = 0.05
RESOLUTION_RAMP = 0.01
# time the outputs get to settle after the later of the clock and data edges of a constraint trial
CONSTRAINT_SETTLE = 0.5e-9
HELD = 0.1
VERILOG_CORNER = "typ"
SUPPLIES = ("VDDP", "VSSP", "VDD", "VSS")
CLOCKS = ("PHI", "PHI_B")
OPTIONS = ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=1 abstol=1e-12"
# 48 limits of boost_pp at typ and slow, each searched to 0.2 ps, moved by at most 7.8 ps and 0.35 of their
# resolution against the gear rule of OPTIONS with a step of up to a five-hundredth of the run (7.0 ps with trtol=1,
# reltol=1e-3, chgtol=1e-16, a step of up to a fiftieth and 1 ns to settle), with 28 % fewer Newton iterations
CONSTRAINT_OPTIONS = ".option klu method=trap reltol=3e-3 chgtol=1e-14 trtol=7 abstol=1e-12"
CONSTRAINT_STEPS = 25
# a constraint table keeps data slews 1, 3 and 5 where its full 5 by 5 table shows every dropped point within
# 5 % or 2 ps of the value interpolated linearly from the kept ones; otherwise it keeps all five
DATA_KEPT = liberty.KEPT
DROP_SHARE = 0.05
DROP_TIME = 2e-12
GRIDS = ROOT / "lib" / "grid"
# a side value that lies within this of the worst at every probe point is named as covered by the worst
SIDE_TIE = 2e-12


def waveform(path=CONFIG):
    """The driver edge of the sign-off configuration as (times, shares)."""
    try:
        points = np.array(tomllib.loads(Path(path).read_text())["models"]["waveform"], float)
    except (OSError, ValueError, KeyError) as error:
        raise StaveError(f"{path}: no [models] waveform ({error})") from None
    if points.ndim != 2 or points.shape[1] != 2 or (np.diff(points, axis=0) <= 0).any() \
            or tuple(points[[0, -1], 1]) != (0.0, 1.0):
        raise StaveError(f"{path}: [models] waveform must rise from share 0 to share 1")
    return points[:, 0], points[:, 1]


@dataclasses.dataclass(frozen=True)
class Shape:
    times: tuple
    shares: tuple

    @classmethod
    def read(cls, path=CONFIG):
        times, shares = waveform(path)
        return cls(tuple(times), tuple(shares))

    def marks(self):
        return np.interp([LOWER, MIDDLE, UPPER], self.shares, self.times)

    def scale(self, slew):
        lower, _, upper = self.marks()
        return slew / (upper - lower)

    def ramp(self, slew):
        return self.scale(slew) * (self.times[-1] - self.times[0])

    def offsets(self, slew):
        """Times of the edge points relative to the 50 % crossing."""
        middle = self.marks()[1]
        return (np.array(self.times) - middle) * self.scale(slew)

    def points(self, at, slew, rising, low, high):
        shares = np.array(self.shares)
        volts = low + (high - low) * (shares if rising else 1 - shares)
        return at + self.offsets(slew), volts

    def slew_of_rate(self, rate):
        """Slew between the thresholds of a sinusoidal edge lasting half a period."""
        return 0.5 / rate / self.ramp(1.0)


def phi_slew(rate):
    """Slew between the thresholds of a sinusoidal PHI at rate: 42.5 ps at 750 MHz, 67.1 ps at 475 MHz."""
    return (math.acos(1 - 2 * UPPER) - math.acos(1 - 2 * LOWER)) / (2 * math.pi * rate)


def clock_slews(shape, corner):
    """The PHI edges of the index, from the fastest to the slowest: the edge of the fast clock rate, the edge of
    the corner's frequency floor, and three more spaced evenly in ratio up to the edge of the slow clock rate."""
    fast, slow = (shape.slew_of_rate(rate) for rate in CLOCK_RATES)
    floor = phi_slew(corner.floor)
    if not 0 < fast < floor < slow:
        raise StaveError(f"the clock slew index needs the fast clock rate first and a slower edge at the slow one, "
                         f"with the floor's edge ({floor * 1e12:.4g} ps at {corner.name}) between them")
    return (float(fast), *(float(value) for value in np.geomspace(floor, slow, 4)))


def data_slews():
    """The data edges that kit flip-flops and Boost outputs give, from the fastest to the slowest."""
    if not 0 < FASTEST_DATA_SLEW < SLOWEST_DATA_SLEW:
        raise StaveError("the data slew index needs a fastest edge above zero and below the slowest")
    return tuple(float(value) for value in np.geomspace(FASTEST_DATA_SLEW, SLOWEST_DATA_SLEW, 5))


# netlists

def netlist_path(cell, netlist=None):
    """build/extracted/CELL.spice unless another netlist is named."""
    if netlist is None:
        return EXTRACTED / f"{cell}.spice"
    if netlist == "schematic":
        return BUILD / "spice" / f"{cell}.spice"
    return Path(netlist)


NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(meg|mil|[tgkmunpfa])?", re.I)
NAME = re.compile(r"[A-Za-z0-9_#.:\[\]<>/|-]+")
CARDS = (".subckt", ".ends")


def statements(text):
    """(first line number, words) of every statement, continuation lines joined and comments dropped."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == "+" or words[0].startswith("+"):
            if not found:
                raise StaveError(f"line {number}: a continuation with nothing before it")
            found[-1][1].extend(" ".join(words)[1:].split())
            continue
        found.append((number, words))
    return found


def element(words):
    """Refuse an element line whose nodes, model or values do not read; return its nodes."""
    letter = words[0][0].upper()
    if letter in "CR":
        if len(words) < 4:
            raise ValueError("needs two nodes and a value")
        nodes, values = words[1:3], [words[3]]
        parameters = words[4:]
    elif letter in "XM":
        positional = [word for word in words[1:] if "=" not in word]
        parameters = words[1 + len(positional):]
        if any("=" not in word for word in parameters) or len(positional) < 2:
            raise ValueError("needs nodes, then a model, then name=value parameters")
        nodes, model = positional[:-1], positional[-1]
        if (letter == "M" or model.lower().startswith("sg13_")) and len(nodes) != 4:
            raise ValueError(f"a transistor of model {model} needs four nodes, not {len(nodes)}")
        values = []
    else:
        raise ValueError("is no capacitor, resistor, transistor or subcircuit")
    for word in parameters:
        key, _, value = word.partition("=")
        if not re.fullmatch(r"[A-Za-z_]\w*", key):
            raise ValueError(f"has a parameter without a name: {word!r}")
        values.append(value)
    bad = [value for value in values if not NUMBER.fullmatch(value)]
    if bad:
        raise ValueError(f"has a value that is no number: {bad[0]!r}")
    odd = [name for name in [words[0], *nodes] if not NAME.fullmatch(name)]
    if odd:
        raise ValueError(f"has a name that does not read: {odd[0]!r}")
    return nodes


def check_netlist(cell, path):
    """Read every line of a netlist that characterisation will include, and find the cell with its ports."""
    ports = circuits.cell(cell).ports
    path = Path(path)
    if not path.is_file():
        raise StaveError(f"{path} is missing; run `stave cell {cell}` first")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StaveError(f"cannot read {path}: {error}") from None
    try:
        found = statements(text)
    except StaveError as error:
        raise StaveError(f"{path}: {error}") from None
    inside, header, ended = None, None, False
    for number, words in found:
        card = words[0].lower()
        if card.startswith("."):
            if card not in CARDS or (card == ".subckt") == (inside is not None) or (card == ".subckt" and len(words) < 2):
                raise StaveError(f"{path}:{number}: cannot read {' '.join(words)!r}")
            if card == ".subckt":
                inside = words[1]
                if inside.lower() == cell.lower():
                    header = [word for word in words[2:] if "=" not in word]
            else:
                ended = ended or inside.lower() == cell.lower()
                inside = None
            continue
        try:
            element(words)
        except ValueError as error:
            raise StaveError(f"{path}:{number}: element {words[0]}: {error}") from None
    if header is None:
        raise StaveError(f"{path} holds no .subckt {cell}")
    if [port.upper() for port in header] != [port.upper() for port in ports]:
        raise StaveError(f"{path}: .subckt {cell} has ports {' '.join(header)}, expected {' '.join(ports)}")
    if not ended:
        raise StaveError(f"{path}: .subckt {cell} has no .ends")
    return path


# ngspice

def simulate(folder, stem, body, minutes=30):
    """Run one ngspice session in its own folder; return the log text."""
    text, code = spice.run(folder, f"{stem}.sp", body, f"{stem}.log", minutes)
    found = spice.errors(text)
    if code != 0 or found:
        reason = found[0] if found else f"exit code {code}"
        raise StaveError(f"ngspice failed on {Path(folder) / stem}.sp ({reason}); see {Path(folder) / stem}.log")
    return text


def constraint_session(folder, stem, deck):
    """A constraint search; where the trapezoidal rule loses the time step, the session is run again with gear."""
    try:
        return simulate(folder, stem, deck)
    except StaveError:
        log = Path(folder) / f"{stem}.log"
        if "Timestep too small" not in (log.read_text(errors="replace") if log.is_file() else ""):
            raise
    return simulate(folder, f"{stem}_gear", deck.replace(CONSTRAINT_OPTIONS, OPTIONS))


def node(pin):
    return pin.lower()


@dataclasses.dataclass
class Drive:
    start: int
    edges: list = dataclasses.field(default_factory=list)

    def toggle(self, at, slew):
        self.edges.append((at, slew))


@dataclasses.dataclass
class Run:
    drives: dict
    load: float
    end: float


class Bench:
    """One cell at one corner: its supplies, sources and loads."""

    def __init__(self, cell, corner, netlist, shape):
        self.cell, self.corner, self.netlist, self.shape = cell, corner, Path(netlist).resolve(), shape
        self.spec = circuits.cell(cell)
        self.levels = rails(corner)
        self.vphi = self.levels["vphi"]
        self.fixed = {"VDDP": self.levels["vddp"], "VSSP": self.levels["vssp"], "VDD": self.vphi, "VSS": 0.0}
        self.outputs = [port for port in self.spec.ports if port in ("Y", "Y_N")]
        self.inputs = [port for port in self.spec.ports if port not in self.outputs and port not in SUPPLIES]
        self.sources = [*self.inputs, *SUPPLIES]

    def pwl(self, drive):
        low, high = 0.0, self.vphi
        level = drive.start
        times, volts = [0.0], [high if level else low]
        for at, slew in sorted(drive.edges):
            edge_times, edge_volts = self.shape.points(at, slew, not level, low, high)
            if edge_times[0] <= times[-1]:
                raise StaveError(f"{self.cell}: driver edges overlap at {at * 1e9:.4g} ns")
            times += list(edge_times)
            volts += list(edge_volts)
            level = 1 - level
        return " ".join(f"{t:.6e} {v:.6g}" for t, v in zip(times, volts))

    def head(self, title):
        return [f"* {title}", *model_lines(self.corner), f".temp {self.corner.temp}",
                f'.include "{self.netlist}"',
                f"xdut {' '.join(node(port) for port in self.spec.ports)} {self.cell}",
                *(f"v{node(port)} {node(port)} 0 {volts:.9g}" for port, volts in self.fixed.items())]

    def deck(self, title, runs, stem):
        first = runs[0]
        lines = self.head(title)
        lines += [f"v{node(pin)} {node(pin)} 0 pwl({self.pwl(first.drives[pin])})" for pin in self.inputs]
        lines += [f"cload_{node(pin)} {node(pin)} 0 {first.load:.6g}" for pin in self.outputs]
        lines += [OPTIONS, ".control", "set wr_singlescale"]
        probes = " ".join([*(f"v({node(pin)})" for pin in [*self.inputs, *self.outputs]),
                           *(f"i(v{node(pin)})" for pin in self.sources)])
        for index, run in enumerate(runs):
            if index:
                lines += [f"alter @v{node(pin)}[pwl] = [ {self.pwl(run.drives[pin])} ]" for pin in self.inputs]
                lines += [f"alter cload_{node(pin)} = {run.load:.6g}" for pin in self.outputs]
            lines += [f"tran {min(1e-12, run.end / 2000):.4g} {run.end:.6e} 0 {run.end / 400:.4g}",
                      f"wrdata {stem}.{index}.txt {probes}", "destroy all"]
        return "\n".join(lines + ["quit", ".endc", ".end", ""])

    def simulate(self, folder, stem, title, runs):
        simulate(folder, stem, self.deck(title, runs, stem))
        return [self.read(Path(folder) / f"{stem}.{index}.txt", run) for index, run in enumerate(runs)]

    def read(self, path, run):
        names = [*[f"v:{pin}" for pin in [*self.inputs, *self.outputs]], *[f"i:{pin}" for pin in self.sources]]
        try:
            data = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            raise StaveError(f"cannot read {path}: {error}") from None
        if data.shape[1] != 1 + len(names) or not np.isfinite(data).all() or data[-1, 0] < 0.9999 * run.end:
            raise StaveError(f"{path} is short or broken")
        waves = Waves(data[:, 0], {name[2:]: data[:, 1 + k] for k, name in enumerate(names) if name[0] == "v"},
                      {name[2:]: -data[:, 1 + k] for k, name in enumerate(names) if name[0] == "i"})
        waves.volts |= {pin: np.full_like(waves.time, volts) for pin, volts in self.fixed.items()}
        return waves


class Waves:
    def __init__(self, time_, volts, amperes):
        self.time, self.volts, self.amperes = time_, volts, amperes

    def at(self, pin, when):
        return float(np.interp(when, self.time, self.volts[pin]))

    def energy(self, pins, start, stop):
        """Energy the sources deliver between two times, less their power at stop."""
        return sum(window_energy(self.time, self.volts[pin], self.amperes[pin], start, stop) for pin in pins)

    def charge(self, pin, start, stop):
        return window_charge(self.time, self.amperes[pin], start, stop)


# measurements

def crossings(times, volts, level, rising, start=-np.inf, stop=np.inf):
    over = (np.asarray(volts) - level) * (1 if rising else -1)
    at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    found = times[at] + (times[at + 1] - times[at]) * over[at] / (over[at] - over[at + 1])
    return [float(t) for t in found if start <= t < stop]


def edge(times, volts, rising, vphi, reference, start, stop):
    """(delay, slew) of the last crossings of 50 % and of 40 % and 60 % of vphi after reference."""
    marks = {share: crossings(times, volts, share * vphi, rising, start, stop) for share in (LOWER, MIDDLE, UPPER)}
    if not all(marks.values()):
        missing = [f"{share:.0%}" for share, found in marks.items() if not found]
        raise StaveError(f"the output never crosses {', '.join(missing)} of {vphi:g} V")
    return marks[MIDDLE][-1] - reference, abs(marks[UPPER][-1] - marks[LOWER][-1])


def window_charge(times, amperes, start, stop):
    inside = (times >= start) & (times <= stop)
    grid = np.concatenate([[start], times[inside], [stop]])
    current = np.interp(grid, times, amperes)
    standing = current[-1]
    return float(np.trapezoid(current - standing, grid))


def window_energy(times, volts, amperes, start, stop):
    inside = (times >= start) & (times <= stop)
    grid = np.concatenate([[start], times[inside], [stop]])
    power = np.interp(grid, times, np.asarray(volts) * np.asarray(amperes))
    return float(np.trapezoid(power - power[-1], grid))


def worst(found):
    """The (key, value) pair with the greatest first element of value."""
    if not found:
        raise StaveError("nothing was measured")
    return max(found.items(), key=lambda item: item[1][0])


def check_held(found, expected, vphi, what):
    """An operating point must keep the level that the transient left, within a tenth of Vphi."""
    if not abs(found - expected) <= HELD * vphi:
        raise StaveError(f"{what} lost its level: {found:.4g} V at the operating point, {expected:.4g} V in the transient")


def settle(load):
    return 1e-9 + load * 1e5


# functions

def sensitising(spec, pin):
    """Side levels of the other inputs under which pin sets the output."""
    others = [name for name in spec.inputs if name != pin]
    found = []
    for values in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, values))
        if evaluate(spec.function, side | {pin: 1}) != evaluate(spec.function, side | {pin: 0}):
            found.append(side)
    return found


def data_drives(spec, levels):
    drives = {}
    for name, level in levels.items():
        drives[name] = Drive(level)
        if circuits.complement(spec, name):
            drives[f"{name}_N"] = Drive(1 - level)
    return drives


def toggle_data(drives, name, at, slew):
    drives[name].toggle(at, slew)
    if f"{name}_N" in drives:
        drives[f"{name}_N"].toggle(at, slew)


def clock_drives(high=False):
    return {"PHI": Drive(int(high)), "PHI_B": Drive(int(not high))}


def toggle_clock(drives, at, slew):
    drives["PHI"].toggle(at, slew)
    drives["PHI_B"].toggle(at, slew)


# stated swing

def arithmetic(text, names):
    words = re.sub(r"[A-Za-z_]\w*", lambda match: f"({names[match[0].lower()]})" if match[0].lower() in names else "?", str(text))
    if not re.fullmatch(r"[-+*/().\deE\s]+", words):
        raise StaveError(f"cannot evaluate {text!r}")
    try:
        value = float(eval(words, {"__builtins__": {}}))
    except (SyntaxError, ArithmeticError, TypeError):
        raise StaveError(f"cannot evaluate {text!r}") from None
    if not np.isfinite(value):
        raise StaveError(f"{text!r} is {value}")
    return value


def stated_levels(cell, bench, path=CONFIG):
    """[highest 0, lowest 1] of each output, from the cell's levels in the sign-off configuration."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise StaveError(f"cannot read {path}: {error}") from None
    entry = next((item for item in data.get("cell", []) if item.get("name") == cell), {})
    given = {**data.get("library", {}).get("levels", {}), **entry.get("levels", {})}
    names = {"vdd": bench.vphi, "vth": bench.levels["vth"]}
    found = {}
    for pin in bench.outputs:
        if pin not in given:
            raise StaveError(f"{path}: {cell} states no levels for {pin}")
        low, high = (arithmetic(value, names) for value in given[pin])
        if not low < high:
            raise StaveError(f"{path}: levels of {cell} {pin} do not rise")
        found[pin] = (low, high)
    return found


# tables

@dataclasses.dataclass
class Arc:
    pin: str
    related: str
    kind: str
    sense: str = ""
    delay: dict = dataclasses.field(default_factory=dict)
    slew: dict = dataclasses.field(default_factory=dict)
    energy: dict = dataclasses.field(default_factory=dict)


@dataclasses.dataclass
class Constraint:
    pin: str
    related: str
    kind: str
    tables: dict = dataclasses.field(default_factory=dict)


@dataclasses.dataclass
class Result:
    cell: str
    corner: object
    levels: dict
    clock_slews: tuple
    data_slews: tuple
    loads: tuple
    netlist: Path
    arcs: list = dataclasses.field(default_factory=list)
    constraints: list = dataclasses.field(default_factory=list)
    capacitance: dict = dataclasses.field(default_factory=dict)
    leakage: list = dataclasses.field(default_factory=list)
    clock_energy: dict = dataclasses.field(default_factory=dict)
    seconds: float = 0.0
    area: float = None
    searches: list = dataclasses.field(default_factory=list)
    # least PHI-low width over (clock slew, load), worst over output values and input states
    width: object = None
    width_slews: tuple = ()
    # what the Liberty comment says of the constraint tables' points and side values
    notes: list = dataclasses.field(default_factory=list)
    full: bool = False
    # CPU seconds of the ngspice runs by kind
    cpu: dict = dataclasses.field(default_factory=dict)


class Characterisation:
    def __init__(self, cell, corner, netlist, folder=None, shape=None, config=CONFIG, full=False, grid=None):
        self.cell, self.corner, self.full = cell, corner, full
        # the cell's full 5 by 5 constraint tables, from which data-slew points are dropped
        self.grid = read_grid(cell) if grid is None else grid
        self.shape = shape or Shape.read(config)
        self.bench = Bench(cell, corner, netlist, self.shape)
        self.spec = self.bench.spec
        self.levels = stated_levels(cell, self.bench, config)
        self.clock_slews = clock_slews(self.shape, corner)
        self.data_slews = data_slews()
        self.loads = LOADS
        self.folder = Path(folder or RUNS / cell / corner.name).resolve()
        self.vphi = self.bench.vphi
        # (kind, pin, rising, points, points outside their forecast bracket, trials) of every search
        self.searches = []
        # what the Liberty comment says of side values searched at the probe points only
        self.notes = []

    def level(self, levels):
        return evaluate(self.spec.function, levels)

    def outputs_for(self, value):
        return {"Y": value, "Y_N": 1 - value}

    def edge(self, waves, pin, value, at, start, stop, related, point):
        try:
            return edge(waves.time, waves.volts[pin], bool(value), self.vphi, at, start, stop)
        except StaveError as error:
            raise StaveError(f"{related} to {pin} {'rising' if value else 'falling'} at slew {point[0] + 1} "
                             f"and load {point[1] + 1} of the table, {at * 1e9:.4g} ns into the run: {error}") from None

    # data to output while PHI is low

    def data_runs(self, pin):
        sides = sensitising(self.spec, pin)
        runs, events = [], []
        for slew, load in itertools.product(self.data_slews, self.loads):
            ramp = self.shape.ramp(slew)
            current = sides[0] | {pin: 0}
            drives = clock_drives(high=False) | data_drives(self.spec, current)
            at, marks = 0.2e-9 + ramp / 2, []
            for number, side in enumerate(sides):
                if number:
                    # the change of side state ends the window of the edge before it, whose output
                    # would otherwise take in the glitch that the side inputs cause
                    level = self.level(current)
                    marks.append((at, self.shape.ramp(QUICK_SLEW), level, level, tuple(sorted(side.items())), None))
                    for name, value in side.items():
                        if current[name] != value:
                            toggle_data(drives, name, at, QUICK_SLEW)
                            current[name] = value
                    at += self.shape.ramp(QUICK_SLEW) / 2 + settle(load) + ramp / 2
                for new in (1, 0):
                    toggle_data(drives, pin, at, slew)
                    before = self.level(current)
                    current[pin] = new
                    marks.append((at, ramp, before, self.level(current), tuple(sorted(side.items())), new))
                    at += ramp + settle(load)
            runs.append(Run(drives, load, at))
            events.append(marks)
        return runs, events

    def measure_data(self, pin, waves_list, events):
        moved = {pin, circuits.complement(self.spec, pin)} - {None}
        sources = [name for name in self.bench.sources if name not in moved]
        return self.measure(waves_list, events, sources, pin)

    def measure(self, waves_list, events, sources, related):
        arcs = {}
        grid = list(itertools.product(range(len(self.data_slews)), range(len(self.loads))))
        for (i, j), waves, marks in zip(grid, waves_list, events):
            load = self.loads[j]
            for number, (at, ramp, before, after, side, new) in enumerate(marks):
                if before == after:
                    continue
                stop = marks[number + 1][0] - marks[number + 1][1] / 2 if number + 1 < len(marks) else waves.time[-1]
                start = at - ramp / 2
                energy = waves.energy(sources, start, stop) - len(self.bench.outputs) * 0.5 * load * self.vphi ** 2
                for pin in self.bench.outputs:
                    value = self.outputs_for(after)[pin]
                    delay, slew = self.edge(waves, pin, value, at, start, stop, related, (i, j))
                    found = arcs.setdefault((pin, value, new), {}).setdefault((i, j), {})
                    found[side] = (delay, slew, energy / len(self.bench.outputs))
        tables = {}
        for (pin, value, new), points in arcs.items():
            shape = (len(self.data_slews), len(self.loads))
            delay, slew, energy = (np.full(shape, np.nan) for _ in range(3))
            for (i, j), sides in points.items():
                _, (delay[i, j], slew[i, j], energy[i, j]) = worst(sides)
            if np.isnan(delay).any():
                raise StaveError(f"{self.cell}: {related} to {pin} was not measured at every point")
            tables[pin, value, new] = (delay, slew, energy)
        return tables

    # clock to output

    def clock_targets(self):
        """(old, new) input states of every PHI-to-output event: each new state of each output value, from the
        first state of the other value."""
        assignments = [dict(zip(self.spec.inputs, values)) for values in itertools.product((0, 1), repeat=len(self.spec.inputs))]
        targets = []
        for value in (1, 0):
            old = next(item for item in assignments if self.level(item) != value)
            targets += [(old, new) for new in assignments if self.level(new) == value]
        return targets

    def clock_runs(self, points=None, targets=None):
        """One transient at each (clock slew, load) point, with a PHI fall to measure for each target."""
        quick = self.shape.slew_of_rate(CLOCK_RATES[0])
        targets = self.clock_targets() if targets is None else targets
        points = list(itertools.product(range(len(self.clock_slews)), range(len(self.loads)))) if points is None else points
        runs, events = [], []
        for i, j in points:
            slew, load = self.clock_slews[i], self.loads[j]
            ramp = self.shape.ramp(slew)
            drives = clock_drives(high=False) | data_drives(self.spec, targets[0][0])
            current, at, marks = dict(targets[0][0]), 0.2e-9, []
            for old, new in targets:
                for name in self.spec.inputs:
                    if current[name] != old[name]:
                        toggle_data(drives, name, at, QUICK_SLEW)
                        current[name] = old[name]
                at += self.shape.ramp(QUICK_SLEW) + settle(load)
                toggle_clock(drives, at, quick)
                at += self.shape.ramp(quick) + 0.6e-9
                for name in self.spec.inputs:
                    if current[name] != new[name]:
                        toggle_data(drives, name, at, QUICK_SLEW)
                        current[name] = new[name]
                at += self.shape.ramp(QUICK_SLEW) + 0.3e-9 + ramp / 2
                side = tuple(sorted(new.items()))
                marks.append((at, ramp, self.level(old), self.level(new), side, 0))
                toggle_clock(drives, at, slew)
                at += ramp / 2 + settle(load)
            runs.append(Run(drives, load, at))
            events.append(marks)
        return runs, events

    def measure_clock(self, waves_list, events, points=None):
        """{(output, value): {point: {side: (delay, slew, energy)}}} of every PHI fall."""
        points = list(itertools.product(range(len(self.clock_slews)), range(len(self.loads)))) if points is None else points
        arcs = {}
        for (i, j), waves, marks in zip(points, waves_list, events):
            load = self.loads[j]
            for at, ramp, before, after, side, _ in marks:
                start, stop = at - ramp / 2, at + ramp / 2 + settle(load)
                energy = waves.energy(self.bench.sources, start, stop) - len(self.bench.outputs) * 0.5 * load * self.vphi ** 2
                for pin in self.bench.outputs:
                    value = self.outputs_for(after)[pin]
                    delay, slew = self.edge(waves, pin, value, at, start, stop, "PHI", (i, j))
                    arcs.setdefault((pin, value), {}).setdefault((i, j), {})[side] = (delay, slew, energy / len(self.bench.outputs))
        return arcs

    def clock_tables(self, arcs):
        """Delay, slew and energy tables of each output edge, point by point from the side state of longest delay."""
        tables = {}
        shape = (len(self.clock_slews), len(self.loads))
        for key, points in arcs.items():
            delay, slew, energy = (np.full(shape, np.nan) for _ in range(3))
            for (i, j), sides in points.items():
                _, (delay[i, j], slew[i, j], energy[i, j]) = worst(sides)
            if np.isnan(delay).any():
                raise StaveError(f"{self.cell}: PHI to {key[0]} was not measured at every point")
            tables[key] = (delay, slew, energy)
        return tables

    def clock(self):
        """The PHI tables. Where an output value has more than one input state, every state is run at the five
        probe points, and the other points run the states whose delay is longest at a probe."""
        targets = self.clock_targets()
        every = list(itertools.product(range(len(self.clock_slews)), range(len(self.loads))))
        values = [self.level(new) for _, new in targets]
        if self.full or all(values.count(value) == 1 for value in values):
            return self.clock_tables(self.measure_clock(*simulate_runs(self, "clock", self.clock_runs(every, targets)), every))
        probes = probe_points(range(len(self.clock_slews)), range(len(self.loads)))
        arcs = self.measure_clock(*simulate_runs(self, "clock_probes", self.clock_runs(probes, targets)), probes)
        sides = [tuple(sorted(new.items())) for _, new in targets]
        kept = set()
        for (pin, value), found in arcs.items():
            numbers = [k for k, side in enumerate(sides) if side in found[probes[0]]]
            chosen, _ = prune_sides({k: [found[point][sides[k]][0] for point in probes] for k in numbers}, tolerance=0.0)
            kept |= set(chosen)
        rest = [point for point in every if point not in probes]
        more = self.measure_clock(*simulate_runs(self, "clock", self.clock_runs(rest, [targets[k] for k in sorted(kept)])), rest)
        for key, found in more.items():
            arcs[key] |= found
        for k in sorted(set(range(len(targets))) - kept):
            state = ", ".join(f"{name} = {value}" for name, value in targets[k][1].items())
            self.notes.append(f"PHI to Y and Y_N from the input state {state} was run at the five probe points only, "
                              f"where another state of the same output value was slower")
        return self.clock_tables(arcs)

    # setup and hold

    def wide_bracket(self, kind, i, j):
        """(failing, passing) gap that holds any limit: the ramps' span, and a nanosecond more on one side."""
        span = (self.shape.ramp(self.clock_slews[i]) + self.shape.ramp(self.data_slews[j])) / 2
        if kind == "setup":
            return -span, span + 1e-9
        return -span - 1e-9, span + 0.2e-9

    def ramp(self, i, j):
        """The longer of the clock and data edges at a point of the grid."""
        return max(self.shape.ramp(self.clock_slews[i]), self.shape.ramp(self.data_slews[j]))

    def forecasts(self, i, j, solved, columns=None):
        """Linear forecasts of the limit at (i, j) from solved points, each as {point: weight}.

        The neighbours along each axis are the points before (i, j) in the clock index and in columns, the data
        slews that the table keeps."""
        columns = list(range(len(self.data_slews)) if columns is None else columns)
        ramps = [[self.shape.ramp(slew) for slew in slews] for slews in (self.clock_slews, self.data_slews)]
        found = []
        for axis in (0, 1):
            order = list(range(len(self.clock_slews))) if axis == 0 else columns
            k = order.index((i, j)[axis])
            point = (lambda n: (n, j)) if axis == 0 else (lambda n: (i, n))
            if k >= 2 and {point(order[k - 1]), point(order[k - 2])} <= solved:
                last, before = order[k - 1], order[k - 2]
                share = (ramps[axis][order[k]] - ramps[axis][last]) / (ramps[axis][last] - ramps[axis][before])
                found.append({point(last): 1 + share, point(before): -share})
            elif k >= 1 and point(order[k - 1]) in solved:
                found.append({point(order[k - 1]): 1.0})
        k = columns.index(j)
        if i >= 1 and k >= 1 and {(i - 1, j), (i, columns[k - 1]), (i - 1, columns[k - 1])} <= solved:
            found.append({(i - 1, j): 1.0, (i, columns[k - 1]): 1.0, (i - 1, columns[k - 1]): -1.0})
        return found

    def constraint_deck(self, pin, rising, kind, stem, grid=None, bounds=None, numbers=None, known=None, columns=None):
        """One ngspice session that searches every point for the side values numbered; a point with solved
        neighbours, in this session or known from an earlier one, starts from their forecast."""
        sides = sensitising(self.spec, pin)
        numbers = list(range(len(sides)) if numbers is None else numbers)
        known = dict(known or {})
        load = self.loads[0]
        old = 0 if rising else 1
        points, blocks = [], [[f"let r_{n}_{i}_{j} = {value:.9e}" for (n, i, j), value in sorted(known.items())]]
        grid = sorted(grid or itertools.product(range(len(self.clock_slews)), range(len(self.data_slews))))
        done = set(known)
        for number in numbers:
            side = sides[number]
            before = self.level(side | {pin: old})
            after = self.level(side | {pin: 1 - old})
            expected = self.outputs_for(after if kind == "setup" else before)
            tests, measures = [], []
            for output in self.bench.outputs:
                low, high = self.levels[output]
                measures.append(f"meas tran end_{node(output)} find v({node(output)}) at=$&tend")
                if expected[output]:
                    tests.append(f"(end_{node(output)} gt {high - 0.3 * (high - low):.6g})")
                else:
                    tests.append(f"(end_{node(output)} lt {low + 0.3 * (high - low):.6g})")
                if kind == "hold":
                    # an output that holds its value must not move past half its stated swing on the way
                    extreme = "min" if expected[output] else "max"
                    measures.append(f"meas tran far_{node(output)} {extreme} v({node(output)}) from=0 to=$&tend")
                    if expected[output]:
                        tests.append(f"(far_{node(output)} gt {high - 0.5 * (high - low):.6g})")
                    else:
                        tests.append(f"(far_{node(output)} lt {low + 0.5 * (high - low):.6g})")
            solved = {(i, j) for n, i, j in known if n == number}
            for i, j in grid:
                clock_ramp, data_ramp = self.shape.ramp(self.clock_slews[i]), self.shape.ramp(self.data_slews[j])
                wide = bounds or self.wide_bracket(kind, i, j)
                forecasts = [] if bounds else self.forecasts(i, j, solved, columns)
                if not forecasts and not bounds:
                    # a point with no solved neighbour of its own side value starts from the limit that an
                    # earlier side value has there, where there is one
                    earlier = [n for n in numbers[:numbers.index(number)] if (n, i, j) in done]
                    forecasts = [{(earlier[0], i, j): 1.0}] if earlier else []
                points.append((number, i, j, wide, forecasts))
                solved.add((i, j))
                done.add((number, i, j))
                drives = clock_drives(high=False) | data_drives(self.spec, side | {pin: old})
                clock_times, clock_volts = self.shape.points(0.0, self.clock_slews[i], True, 0.0, self.vphi)
                data_times, data_volts = self.shape.points(0.0, self.data_slews[j], bool(1 - old), 0.0, self.vphi)

                # one trial at gap
                # both edges start 0.1 ns into the run at the earliest; setup moves the data before PHI, hold after
                sign, other = ("-", "+") if kind == "setup" else ("+", "-")
                trial = [f"let clk = 0.1e-9 + {largest([f'{data_ramp / 2:.6e} {other} gap', f'{clock_ramp / 2:.6e}'])}",
                         f"let td = clk {sign} gap",
                         f"let tend = {largest([f'td + {data_ramp / 2:.6e}', f'clk + {clock_ramp / 2:.6e}'])} + {CONSTRAINT_SETTLE:.6e}"]
                trial += [f"let c{k} = clk + {offset:.6e}" for k, offset in enumerate(clock_times)]
                trial += [f"let p{k} = td + {offset:.6e}" for k, offset in enumerate(data_times)]
                edges = [("PHI", clock_volts, "c"), ("PHI_B", self.vphi - clock_volts, "c"), (pin, data_volts, "p")]
                if circuits.complement(self.spec, pin):
                    edges.append((f"{pin}_N", self.vphi - data_volts, "p"))
                for name, volts, times in edges:
                    pairs = " ".join(f"$&{times}{k} {value:.6g}" for k, value in enumerate(volts))
                    trial.append(f"alter @v{node(name)}[pwl] = [ 0 {volts[0]:.6g} {pairs} ]")
                trial += ["let tstop = tend + 20e-12", f"let tmax = tend / {CONSTRAINT_STEPS}", "let tstep = tend / 2000",
                          "if tstep gt 1e-12", "let tstep = 1e-12", "end",
                          "tran $&tstep $&tstop 0 $&tmax", *measures, f"let good = {' * '.join(tests)}",
                          f"echo TRIAL {number} {i} {j} $&gap $&good", "let trials = trials + 1"]

                # halve the bracket down to the resolution
                floor = max(RESOLUTION, RESOLUTION_RAMP * self.ramp(i, j))
                nearest = largest(["lo", smallest(["hi", "0"])])
                width = largest([f"{floor:.6e}", f"{RESOLUTION_SHARE:.6g} * abs({nearest})"])
                halve = [f"while hi - lo gt {width}", "let gap = (lo + hi) / 2", *trial,
                         "if good", "let hi = gap", "let passes = passes + 1", "else", "let lo = gap", "end", "destroy all", "end"]

                lines = [f"alter @v{node(name)}[pwl] = [ {self.bench.pwl(drives[name])} ]"
                         for name in self.bench.inputs if name not in (pin, f"{pin}_N", *CLOCKS)]
                lines += ["let passes = 0", "let trials = 0"]
                if forecasts:
                    values = [" + ".join(f"({weight:.9g}) * r_{'_'.join(map(str, (number, *point)[-3:]))}"
                                         for point, weight in forecast.items())
                              for forecast in forecasts]
                    near = largest(["least", smallest(["most", "0"])])
                    lines += [f"let least = {smallest(values)}", f"let most = {largest(values)}",
                              f"let step = {largest([f'{floor:.6e}', f'{RESOLUTION_SHARE:.6g} * abs({near})'])}",
                              "let lo = least - step", "let hi = most + step", *halve,
                              # a bracket that saw one outcome is left by steps that double, up to the wide bracket
                              "let up = passes eq 0", "let down = passes eq trials", "let open = up + down",
                              "while open", "if up", "let gap = lo + step", f"if gap ge {wide[1]:.9e}",
                              f"let gap = {wide[1]:.9e}", "let open = 0", "end", "else", "let gap = hi - step",
                              f"if gap le {wide[0]:.9e}", f"let gap = {wide[0]:.9e}", "let open = 0", "end", "end",
                              *trial, "if good", "let hi = gap", "let passes = passes + 1", "let open = open * down",
                              "else", "let lo = gap", "let open = open * up", "end", "destroy all", "let step = step * 2", "end",
                              *halve]
                else:
                    lines += [f"let lo = {wide[0]:.9e}", f"let hi = {wide[1]:.9e}", *halve]
                lines += [f"let r_{number}_{i}_{j} = hi", f"echo SEARCH {number} {i} {j} $&hi $&lo $&passes $&trials"]
                blocks.append(lines)
        first = clock_drives(high=False) | data_drives(self.spec, sides[numbers[0]] | {pin: old})
        body = self.bench.head(f"{kind} of {pin} {'rising' if rising else 'falling'} against PHI rising, {self.cell} at {self.corner.name}")
        body += [f"v{node(name)} {node(name)} 0 pwl({self.bench.pwl(first[name])})" for name in self.bench.inputs]
        body += [f"cload_{node(name)} {node(name)} 0 {load:.6g}" for name in self.bench.outputs]
        body += [CONSTRAINT_OPTIONS, ".control", *itertools.chain.from_iterable(blocks), "quit", ".endc", ".end", ""]
        return "\n".join(body), points, sides

    def constraint(self, pin, rising, kind, grid=None, bounds=None):
        """Setup or hold of one data pin and edge over the grid of clock and data slews; the worst side state.

        A grid or bounds given searches every side value at those points. Otherwise the table's own points are
        searched: where more than one side value sensitises the pin, every side value at the five probe points
        (the table's corners and its middle), and the rest of the table for the side values that are worst at a
        probe. Unsearched points are NaN."""
        stem = f"{kind}_{node(pin)}_{'rise' if rising else 'fall'}"
        sides = sensitising(self.spec, pin)
        columns = self.columns(pin, rising, kind)[0]
        table = [(i, j) for i in range(len(self.clock_slews)) for j in columns]
        if grid is not None or bounds is not None or len(sides) == 1 or self.full:
            values = self.search(pin, rising, kind, stem, grid or table, bounds, range(len(sides)), {}, columns)
            return values.max(axis=0)
        probes = probe_points(range(len(self.clock_slews)), columns)
        found = self.search(pin, rising, kind, f"{stem}_probes", probes, None, range(len(sides)), {}, columns)
        at_probes = {number: [found[number][point] for point in probes] for number in range(len(sides))}
        kept, close = prune_sides(at_probes)
        known = {(number, *point): found[number][point] for number in kept for point in probes}
        rest = [point for point in table if point not in probes]
        more = self.search(pin, rising, kind, stem, rest, None, kept, known, columns)
        values = np.fmax(found, more)
        names = {number: ", ".join(f"{name} = {value}" for name, value in sides[number].items()) for number in range(len(sides))}
        for number in sorted(set(range(len(sides))) - set(kept)):
            worse = " or ".join(names[k] for k in kept)
            how = f"covered by {worse}, within {SIDE_TIE * 1e12:g} ps at every probe" if close[number] else \
                f"below {worse} at every probe"
            self.notes.append(f"{kind} of {pin} {'rising' if rising else 'falling'}: side {names[number]} searched at the "
                              f"five probe points only, {how}")
        return np.max(values[kept], axis=0)

    def search(self, pin, rising, kind, stem, grid, bounds, numbers, known, columns):
        """The limit at every point of grid for each side value numbered, as an array over (side, clock, data)."""
        what = f"{self.cell} at {self.corner.name}, {kind} of {pin} {'rising' if rising else 'falling'}"
        deck, points, sides = self.constraint_deck(pin, rising, kind, stem, grid, bounds, numbers, known, columns)
        text = constraint_session(self.folder / stem, stem, deck)
        trials, ends = {}, {}
        for words in re.findall(r"^(TRIAL|SEARCH) (\d+) (\d+) (\d+) (.*?)\s*$", text, re.M):
            point = tuple(int(word) for word in words[1:4])
            try:
                fields = [float(word) for word in words[4].split()]
            except ValueError:
                fields = []
            if not np.isfinite(fields).all():
                fields = []
            if words[0] == "TRIAL" and len(fields) == 2 and fields[1] in (0, 1):
                trials.setdefault(point, []).append((fields[0], bool(fields[1])))
            elif words[0] == "SEARCH" and len(fields) == 4:
                ends[point] = fields
            else:
                raise StaveError(f"{what}: cannot read the line {' '.join(words)!r}; see {self.folder / stem}")
        values = np.full((len(sides), len(self.clock_slews), len(self.data_slews)), np.nan)
        for (number, i, j), value in known.items():
            values[number, i, j] = value
        count = outside = 0
        for number, i, j, wide, forecasts in points:
            if (number, i, j) not in ends:
                raise StaveError(f"{what}: no result at point {i}, {j}; see {self.folder / stem}")
            ramp, tried = self.ramp(i, j), trials.get((number, i, j), [])
            try:
                if forecasts:
                    terms = [[weight * values[(number, *point)[-3:]] for point, weight in weights.items()] for weights in forecasts]
                    least, most = min(map(sum, terms)), max(map(sum, terms))
                    step = resolution(least, most, ramp)
                    # ngspice prints six digits, so the forecast from the printed values is that close
                    rounding = 1e-14 + 1e-5 * max(abs(term) for term in itertools.chain(*terms, wide))
                    fail, passing, moved = replay(tried, bracket([least, most], step), ramp, rounding, wide, step)
                else:
                    rounding = 1e-15 + 1e-5 * max(map(abs, wide))
                    fail, passing, moved = replay(tried, wide, ramp, rounding)
                logged = ends[number, i, j]
                if not np.allclose(logged[:2], (passing, fail), rtol=1e-5, atol=rounding) \
                        or logged[2:] != [sum(passed for _, passed in tried), len(tried)]:
                    raise StaveError(f"the search ended at {logged[1] * 1e12:.4g} to {logged[0] * 1e12:.4g} ps after "
                                     f"{logged[2]:g} passes in {logged[3]:g} trials, not {fail * 1e12:.4g} to "
                                     f"{passing * 1e12:.4g} ps")
            except StaveError as error:
                raise StaveError(f"{what}: at point {i}, {j}: {error}; see {self.folder / stem}") from None
            values[number, i, j] = passing
            count += len(tried)
            outside += moved
        if set(trials) - set(ends):
            raise StaveError(f"{what}: trials at a point that has no result; see {self.folder / stem}")
        self.searches.append((kind, pin, rising, len(points), outside, count))
        if outside:
            print(f"{what}: the limit lay outside the forecast bracket at {outside} of {len(points)} points", flush=True)
        return values

    def columns(self, pin, rising, kind):
        """(data-slew points, why all five stay, the furthest dropped point) of a constraint table, from the cell's
        full-grid tables; the furthest point is (clock point, data point, value, interpolated value) or None."""
        every = tuple(range(len(self.data_slews)))
        if self.full:
            return every, None, None
        edge = "rise" if rising else "fall"
        reference = (self.grid or {}).get((self.corner.name, kind, pin, edge))
        if reference is None:
            return every, f"there is no full 5 by 5 table of them at {self.corner.name}", None
        clock, data, values = reference
        if len(clock) != len(self.clock_slews) or len(data) != len(self.data_slews) \
                or not np.allclose(clock, self.clock_slews, rtol=1e-5, atol=0) \
                or not np.allclose(data, self.data_slews, rtol=1e-5, atol=0):
            return every, "their full tables were taken on another slew index", None
        misses = drop_misses(data, values)
        if misses:
            return every, (f"dropped points of their full tables lie further than {DROP_SHARE * 100:g} % and "
                           f"{DROP_TIME * 1e12:g} ps from the value interpolated from the kept ones"), \
                max(misses, key=lambda miss: abs(miss[2] - miss[3]))
        return DATA_KEPT, None, None

    # capacitance, leakage and clock energy

    def extras_run(self):
        spec, load = self.spec, self.loads[0]
        quick = QUICK_SLEW
        ramp = self.shape.ramp(quick)
        script = Script(self, sensitising(spec, spec.inputs[0])[0] | {spec.inputs[0]: 0})
        pause = settle(load) + ramp

        # pin charge
        for name in spec.inputs:
            side = sensitising(spec, name)[0]
            script.data(side | {name: 0}, pause)
            for phi in (0, 1):
                script.clock(phi, self.shape.slew_of_rate(CLOCK_RATES[0]), pause)
                for value in (1, 0):
                    script.data(side | {name: value}, pause, mark=("charge", name, phi))
            script.clock(0, self.shape.slew_of_rate(CLOCK_RATES[0]), pause)
        for value in (1, 0):
            script.data({name: value for name in spec.inputs}, pause)
            script.clock(1, quick, pause, mark=("charge", "PHI", 0))
            script.data({name: 1 - value for name in spec.inputs}, pause)
            script.clock(0, quick, pause, mark=("charge", "PHI", 1))
            script.clock(1, quick, pause, mark=("charge", "PHI", 0))
            script.data({name: value for name in spec.inputs}, pause)
            script.clock(0, quick, pause, mark=("charge", "PHI", 0))

        # clock energy with no output change
        for slew in self.clock_slews:
            script.clock(1, slew, settle(load) + self.shape.ramp(slew) / 2, mark=("clock", "rise", slew))
            script.clock(0, slew, settle(load) + self.shape.ramp(slew) / 2, mark=("clock", "fall", slew))

        # leakage states
        assignments = [dict(zip(spec.inputs, values)) for values in itertools.product((0, 1), repeat=len(spec.inputs))]
        for levels in assignments:
            script.data(levels, 2e-9, mark=("leak", 0, self.level(levels), tuple(levels.items())))
        for stored, levels in itertools.product((0, 1), assignments):
            script.data(next(item for item in assignments if self.level(item) == stored), pause)
            script.clock(1, quick, pause)
            script.data(levels, 2e-9, mark=("leak", 1, stored, tuple(levels.items())))
            script.clock(0, quick, pause)
        return script

    def extras(self):
        script = self.extras_run()
        stem = "extras"
        run = Run(script.drives, self.loads[0], script.at + 0.2e-9)
        waves, = self.bench.simulate(self.folder / stem, stem, f"capacitance, leakage and clock energy of {self.cell}", [run])
        charges, clock, leakage = {}, {}, []
        for kind, start, stop, key in script.marks:
            if kind == "charge":
                name = key[1]
                pins = [name, "PHI_B" if name == "PHI" else circuits.complement(self.spec, name)]
                pins = [pin for pin in pins if pin]
                for pin in pins:
                    charges.setdefault(pin, []).append(abs(waves.charge(pin, start, stop)) / self.vphi)
            elif kind == "clock":
                clock.setdefault(key[1], []).append(waves.energy(self.bench.sources, start, stop))
            else:
                outputs = {pin: waves.at(pin, stop) for pin in self.bench.outputs}
                leakage.append((key[1], key[2], dict(key[3]), outputs))
        capacitance = {pin: float(np.mean(values)) for pin, values in charges.items()}
        return capacitance, {edge: np.array(values) for edge, values in clock.items()}, self.leakage(leakage)

    def leakage(self, states):
        """Power of every source at the operating point of each state, started from the levels the transient left."""
        bench = self.bench
        lines = [f"* leakage of {self.cell} at {self.corner.name}", *model_lines(self.corner), f".temp {self.corner.temp}",
                 f'.include "{bench.netlist}"']
        prints = []
        for number, (phi, _, levels, outputs) in enumerate(states):
            volts = {"PHI": phi * self.vphi, "PHI_B": (1 - phi) * self.vphi}
            for name, value in levels.items():
                volts[name] = value * self.vphi
                if circuits.complement(self.spec, name):
                    volts[f"{name}_N"] = (1 - value) * self.vphi
            volts |= bench.fixed
            lines += [f".subckt state{number}", f"xdut {' '.join(node(port) for port in self.spec.ports)} {self.cell}",
                      *(f"v{node(pin)} {node(pin)} 0 {value:.9g}" for pin, value in volts.items()),
                      *(f"cload_{node(pin)} {node(pin)} 0 {self.loads[0]:.6g}" for pin in bench.outputs),
                      ".ends", f"xstate{number} state{number}"]
            lines += [f".nodeset v(xstate{number}.{node(pin)})={value:.6g}" for pin, value in outputs.items()]
            terms = " ".join(f"- ({value:.9g}) * i(v.xstate{number}.v{node(pin)})" for pin, value in volts.items())
            prints += [f"let watts{number} = {terms}", f"print watts{number}"]
            prints += [f"print v(xstate{number}.{node(pin)})" for pin in bench.outputs]
        lines += [OPTIONS, ".control", "op", *prints, "quit", ".endc", ".end", ""]
        text = simulate(self.folder / "leakage", "leakage", "\n".join(lines))
        found = []
        for number, (phi, stored, levels, outputs) in enumerate(states):
            match = re.search(rf"^watts{number}\s*=\s*(\S+)", text, re.M)
            if not match:
                raise StaveError(f"{self.cell}: no operating point for leakage state {number}; see {self.folder / 'leakage'}")
            for pin, value in outputs.items():
                held = re.search(rf"^v\(xstate{number}\.{node(pin)}\)\s*=\s*(\S+)", text, re.M)
                if not held:
                    raise StaveError(f"{self.cell}: no level of {pin} in leakage state {number}; see {self.folder / 'leakage'}")
                check_held(float(held[1]), value, self.vphi, f"{self.cell}: leakage state {number} on {pin}")
            found.append((phi, stored, levels, float(match[1])))
        return found


class Script:
    """A sequence of input moves on one transient run, with the windows to measure."""

    def __init__(self, owner, levels):
        self.owner = owner
        self.drives = clock_drives(high=False) | data_drives(owner.spec, levels)
        self.current, self.phi, self.at, self.marks = dict(levels), 0, 0.2e-9, []

    def data(self, levels, pause, mark=None):
        moved = [name for name, value in levels.items() if self.current[name] != value]
        ramp = self.owner.shape.ramp(QUICK_SLEW)
        at = self.at + ramp / 2
        for name in moved:
            toggle_data(self.drives, name, at, QUICK_SLEW)
            self.current[name] = levels[name]
        self.at = at + ramp / 2 + pause
        if mark and (moved or mark[0] == "leak"):
            self.marks.append((mark[0], at - ramp / 2, self.at, mark))

    def clock(self, high, slew, pause, mark=None):
        if self.phi == high:
            return
        ramp = self.owner.shape.ramp(slew)
        at = self.at + ramp / 2
        toggle_clock(self.drives, at, slew)
        self.phi = high
        self.at = at + ramp / 2 + pause
        if mark:
            self.marks.append((mark[0], at - ramp / 2, self.at, mark))


# constraint tables

def probe_points(rows, columns):
    """The four corners and the middle of a table."""
    rows, columns = list(rows), list(columns)
    if not rows or not columns:
        raise StaveError("a table needs one row and one column or more")
    found = [(rows[a], columns[b]) for a in (0, -1) for b in (0, -1)] + [(rows[len(rows) // 2], columns[len(columns) // 2])]
    return sorted(set(found))


def prune_sides(values, tolerance=SIDE_TIE):
    """(kept, close) of side values from {side number: [limit at each probe point]}.

    A side value is kept where it is the worst (the greatest limit) at one probe or more, a tie going to the
    first in the gate's order. close names each other side value that lies within tolerance of the worst at
    every probe."""
    if not values:
        raise StaveError("no side value was searched at the probe points")
    counts = {len(found) for found in values.values()}
    if len(counts) != 1 or not counts.pop():
        raise StaveError("every side value needs a limit at every probe point")
    table = np.array([values[number] for number in sorted(values)], dtype=float)
    if not np.isfinite(table).all():
        raise StaveError("every side value needs a finite limit at every probe point")
    order = sorted(values)
    kept = sorted({order[int(np.argmax(table[:, probe]))] for probe in range(table.shape[1])})
    worst = table.max(axis=0)
    close = {number: bool((worst - table[order.index(number)] <= tolerance).all()) for number in order if number not in kept}
    return kept, close


def drop_misses(data, values, kept=DATA_KEPT):
    """(row, column, value, interpolated) of every point of a full table that is not kept and lies further than
    DROP_SHARE of its value and DROP_TIME from the value interpolated linearly in data slew from the kept points."""
    data, values = np.asarray(data, dtype=float), np.asarray(values, dtype=float)
    kept = list(kept)
    if data.ndim != 1 or values.ndim != 2 or values.shape[1] != len(data) or not values.shape[0] \
            or not set(kept) < set(range(len(data))) or not np.isfinite(values).all() or not np.isfinite(data).all() \
            or (np.diff(data) <= 0).any():
        raise StaveError("a full table needs a finite value at each point of a rising data-slew index, more points than it keeps")
    misses = []
    for i, row in enumerate(values):
        guess = np.interp(data, data[kept], row[kept])
        for j in sorted(set(range(len(data))) - set(kept)):
            error = abs(row[j] - guess[j])
            if error > DROP_TIME and error > DROP_SHARE * abs(row[j]):
                misses.append((i, j, float(row[j]), float(guess[j])))
    return misses


def read_grid(cell, folder=GRIDS):
    """{(corner, kind, pin, edge): (clock slews, data slews, values)} of a cell's full constraint tables, or
    {} where the cell has none; a file that cannot be read whole fails."""
    path = Path(folder) / f"{cell}.toml"
    if not path.is_file():
        return {}
    try:
        records = tomllib.loads(path.read_text())["table"]
        found = {}
        for record in records:
            key = tuple(str(record[name]) for name in ("corner", "kind", "pin", "edge"))
            clock, data, values = (np.array(record[name], dtype=float) for name in ("clock_slews", "data_slews", "values"))
            if key in found or key[1] not in ("setup", "hold") or key[3] not in ("rise", "fall") \
                    or values.shape != (len(clock), len(data)) or clock.ndim != 1 or data.ndim != 1 \
                    or not np.isfinite(values).all():
                raise ValueError(f"a bad table {' '.join(key)}")
            found[key] = (clock * 1e-12, data * 1e-12, values * 1e-12)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise StaveError(f"cannot read the full constraint tables in {path}: {error}") from None
    return found


def write_grid(cell, results, folder=BUILD / "lib" / "grid"):
    """The full 5 by 5 constraint tables of every corner run, for later runs to drop data-slew points from."""
    lines = ["# generated by stave char --full-grid (stave/char.py): the full 5 by 5 setup and hold tables of "
             f"{cell}, in ps, worst over side values; do not edit", ""]
    for result in results:
        for constraint in result.constraints:
            if constraint.pin.endswith("_N"):
                continue
            for value, edge in ((1, "rise"), (0, "fall")):
                rows = ", ".join("[" + ", ".join(f"{number * 1e12:.6g}" for number in row) + "]"
                                 for row in constraint.tables[value])
                lines += ["[[table]]", f'corner = "{result.corner.name}"', f'kind = "{constraint.kind}"',
                          f'pin = "{constraint.pin}"', f'edge = "{edge}"',
                          "clock_slews = [" + ", ".join(f"{slew * 1e12:.9g}" for slew in result.clock_slews) + "]",
                          "data_slews = [" + ", ".join(f"{slew * 1e12:.9g}" for slew in result.data_slews) + "]",
                          f"values = [{rows}]", ""]
    return write_file(Path(folder) / f"{cell}.toml", "\n".join(lines))


def largest(terms):
    """An ngspice expression for the greatest of the terms."""
    found = f"({terms[0]})"
    for term in terms[1:]:
        found = f"(({found} + ({term}) + abs({found} - ({term}))) / 2)"
    return found


def smallest(terms):
    """An ngspice expression for the least of the terms."""
    found = f"({terms[0]})"
    for term in terms[1:]:
        found = f"(({found} + ({term}) - abs({found} - ({term}))) / 2)"
    return found


def bracket(forecasts, margin):
    """(failing, passing) ends around every forecast, a margin beyond the least and the greatest."""
    if not forecasts or not margin > 0 or not np.isfinite(forecasts).all():
        raise StaveError("a forecast bracket needs one finite forecast or more and a margin above zero")
    return min(forecasts) - margin, max(forecasts) + margin


def resolution(low, high, ramp=0.0):
    """The width at which a search between these ends stops: RESOLUTION, a share of the least magnitude between
    them, or a share of the longer edge."""
    low, high = sorted((low, high))
    return max(RESOLUTION, RESOLUTION_SHARE * abs(max(low, min(high, 0.0))), RESOLUTION_RAMP * ramp)


def replay(trials, start, ramp, rounding, wide=None, step=None):
    """(failing, passing, whether the limit lay outside the start bracket) of a search, each logged (gap, passed)
    trial re-derived from the start bracket.

    A start from a forecast also names the wide bracket and the first step: a forecast bracket that saw one outcome
    is left by steps that double, up to the end of the wide bracket, and the bracket found is halved again.
    A trial where the search puts none, a missing trial and an undecided search are errors."""
    queue, seen = list(trials), []
    low, high = start
    if not low < high:
        raise StaveError("a search needs a failing end below its passing end")

    def take(gap):
        if not queue:
            raise StaveError(f"the search stopped before its trial at {gap * 1e12:.4g} ps")
        logged, passed = queue.pop(0)
        if not abs(logged - gap) <= rounding:
            raise StaveError(f"a trial at {logged * 1e12:.4g} ps, where the search puts one at {gap * 1e12:.4g} ps")
        seen.append(passed)
        return logged, passed

    def halve(low, high):
        while True:
            width, middle = resolution(low, high, ramp), (low + high) / 2
            # within rounding of the resolution, ngspice may have gone either way
            if high - low <= width - rounding or high - low <= width + rounding \
                    and not (queue and abs(queue[0][0] - middle) <= rounding):
                return low, high
            gap, passed = take(middle)
            low, high = (low, gap) if passed else (gap, high)

    low, high = halve(low, high)
    stepped = step is not None and len(set(seen)) == 1
    if stepped:
        up = not seen[0]
        end = wide[1] if up else wide[0]
        while True:
            gap, passed = take(min(low + step, end) if up else max(high - step, end))
            low, high = (low, gap) if passed else (gap, high)
            if passed == up:
                break
            if abs(gap - end) <= rounding:
                raise StaveError(f"every trial {'failed up' if up else 'passed down'} to {end * 1e12:.4g} ps, "
                                 f"the end of the wide bracket, so the limit lies outside the search")
            step *= 2
        low, high = halve(low, high)
    outside = stepped and (high > start[1] + rounding or low < start[0] - rounding)
    if queue:
        raise StaveError(f"{len(queue)} trials after the search had ended")
    if True not in seen:
        raise StaveError(f"no trial passed between {start[0] * 1e12:.4g} ps and {start[1] * 1e12:.4g} ps")
    if False not in seen:
        raise StaveError(f"every trial passed down to {low * 1e12:.4g} ps, so the limit lies outside the search")
    return low, high, outside


# jobs

def counted(number, noun):
    return f"{number} {noun}{'' if number == 1 else 's'}"


def workers(text=None):
    """Parallel ngspice runs: STAVE_JOBS, or every core that this process may run on."""
    text = os.environ.get("STAVE_JOBS", "") if text is None else text
    if not text.strip():
        return len(os.sched_getaffinity(0)) or 1
    try:
        count = int(text)
    except ValueError:
        count = 0
    if count < 1:
        raise StaveError(f"STAVE_JOBS must be a whole number of 1 or more, not {text!r}")
    return count


def plan(work):
    """{key: (what it measures, run folder, job)} of one cell at one corner."""
    corner = work.corner.name
    found = {(corner, "clock"): ("PHI to Y and Y_N", work.folder / "clock", work.clock),
             (corner, "extras"): ("capacitance, leakage and clock energy", work.folder / "extras", work.extras)}
    found[corner, "width"] = ("least PHI-low width", work.folder / "width", lambda: pulse.table(work))
    for pin in work.spec.inputs:
        stem = f"data_{node(pin)}"
        found[corner, "data", pin] = (f"{pin} to Y and Y_N", work.folder / stem,
                                      lambda pin=pin, stem=stem: work.measure_data(pin, *simulate_runs(work, stem, work.data_runs(pin))))
        for rising, kind in itertools.product((True, False), ("setup", "hold")):
            stem = f"{kind}_{node(pin)}_{'rise' if rising else 'fall'}"
            found[corner, "constraint", pin, rising, kind] = (
                f"{kind} of {pin} {'rising' if rising else 'falling'} against PHI", work.folder / stem,
                lambda pin=pin, rising=rising, kind=kind: work.constraint(pin, rising, kind))
    return found


def execute(cell, jobs, count):
    """Run every job in a pool, print progress, and name the cell, corner, arc and folder of a failure."""
    done, results, failures = 0, {}, []
    with spice.pool(count) as pool:
        futures = {pool.submit(job): key for key, (_, _, job) in jobs.items()}
        for future in concurrent.futures.as_completed(futures):
            key = futures[future]
            what, folder, _ = jobs[key]
            done += 1
            try:
                results[key] = future.result()
            except Exception as error:
                reason = error if isinstance(error, StaveError) else f"{type(error).__name__}: {error}"
                failures.append(f"{cell} at {key[0]}, {what} (run folder {liberty.relative(folder)}): {reason}")
                print(f"{cell}: run {done} of {len(jobs)} failed, {what} at {key[0]}", flush=True)
                continue
            print(f"{cell}: run {done} of {len(jobs)} done, {what} at {key[0]}", flush=True)
    if failures:
        raise StaveError("\n".join(failures))
    return results


def assemble(work, found):
    """The Result of one corner from the outcomes of its jobs."""
    spec, corner = work.spec, work.corner.name
    result = Result(work.cell, work.corner, work.levels, work.clock_slews, work.data_slews, work.loads, work.bench.netlist)
    clock = found[corner, "clock"]
    for output in work.bench.outputs:
        arc = Arc(output, "PHI", "falling_edge")
        for value in (1, 0):
            arc.delay[value], arc.slew[value], arc.energy[value] = clock[output, value]
        result.arcs.append(arc)
        for pin in spec.inputs:
            tables = found[corner, "data", pin]
            for value in (1, 0):
                if not any(key[:2] == (output, value) for key in tables):
                    raise StaveError(f"{work.cell} at {corner}: {pin} never sets {output} {'high' if value else 'low'}")
            senses = {key[2] == key[1] for key in tables if key[0] == output}
            for name, inverted in ((pin, False), (circuits.complement(spec, pin), True)):
                if name is None:
                    continue
                if len(senses) > 1:
                    sense = "non_unate"
                else:
                    sense = "positive_unate" if (senses == {True}) != inverted else "negative_unate"
                arc = Arc(output, name, "combinational", sense)
                for value in (1, 0):
                    arc.delay[value], arc.slew[value], arc.energy[value] = slowest(
                        [tables[key] for key in sorted(tables) if key[:2] == (output, value)])
                result.arcs.append(arc)
    kept = {}
    for pin in spec.inputs:
        for kind in ("setup", "hold"):
            tables = {}
            for rising in (True, False):
                columns, reason, furthest = work.columns(pin, rising, kind)
                tables[rising] = found[corner, "constraint", pin, rising, kind][:, list(columns)]
                if np.isnan(tables[rising]).any():
                    raise StaveError(f"{work.cell} at {corner}: the {kind} of {pin} was not searched at every point")
                if reason:
                    kept.setdefault(reason, []).append((f"{kind} of {pin} {'rising' if rising else 'falling'}", furthest))
            result.constraints.append(Constraint(pin, "PHI", kind, {1: tables[True], 0: tables[False]}))
            if circuits.complement(spec, pin):
                result.constraints.append(Constraint(f"{pin}_N", "PHI", kind, {1: tables[False], 0: tables[True]}))
    for reason, tables in kept.items():
        # one sentence for the tables that keep five points for one reason, with the furthest dropped point
        if len(tables) == 4 * len(spec.inputs):
            text = f"every setup and hold table keeps all five data slews, because {reason}"
        else:
            text = f"the tables of {', '.join(name for name, _ in tables)} keep all five data slews, because {reason}"
        misses = [(name, miss) for name, miss in tables if miss]
        if misses:
            name, (i, j, value, guess) = max(misses, key=lambda item: abs(item[1][2] - item[1][3]))
            text += (f" (furthest: {name} at clock slew {i + 1} and data slew {j + 1}, {value * 1e12:.4g} ps against "
                     f"{guess * 1e12:.4g} ps)")
        result.notes.append(text)
    result.capacitance, result.clock_energy, result.leakage = found[corner, "extras"]
    result.width, result.width_slews = found[corner, "width"], pulse.slews(work)
    if np.isnan(result.width).any():
        raise StaveError(f"{work.cell} at {corner}: the least PHI-low width was not searched at every point")
    result.searches = list(work.searches)
    result.notes = sorted(result.notes) + sorted(work.notes)
    result.full = work.full
    return result


def slowest(ways):
    """The tables of an output edge that more than one input edge can cause (a non-unate arc), point by point
    from the way with the longer delay, with that way's slew and energy."""
    delay, slew, energy = (np.array(table, dtype=float) for table in ways[0])
    for other in ways[1:]:
        later = other[0] > delay
        delay, slew, energy = (np.where(later, new, old) for new, old in zip(other, (delay, slew, energy)))
    return delay, slew, energy


def characterise(cell, corners, netlist, count=None, config=CONFIG, full=False):
    """Results of every corner, all corners' runs sharing one pool."""
    count = workers() if count is None else count
    started = time.monotonic()
    works = [Characterisation(cell, corner, netlist, config=config, full=full) for corner in corners]
    jobs = {key: job for work in works for key, job in plan(work).items()}
    found = execute(cell, jobs, count)
    results = [assemble(work, found) for work in works]
    for result, work in zip(results, works):
        result.seconds = time.monotonic() - started
        result.cpu = cpu_by_kind(work.folder)
    return results


KINDS = {"setup": "setup and hold", "hold": "setup and hold", "clock": "PHI tables", "data": "data tables",
         "width": "PHI-low width"}


def cpu_by_kind(folder):
    """CPU seconds of the ngspice runs under a corner's run folder, by the kind of run its folder names."""
    found = {}
    for path in sorted(Path(folder).iterdir()) if Path(folder).is_dir() else []:
        kind = KINDS.get(path.name.split("_")[0], "capacitance, clock energy and leakage")
        found[kind] = found.get(kind, 0.0) + spice.cpu_seconds(path)
    return found


def simulate_runs(work, stem, planned):
    runs, events = planned
    waves = work.bench.simulate(work.folder / stem, stem, f"{stem} of {work.cell} at {work.corner.name}", runs)
    return waves, events


def verilog_result(results):
    """The result whose tables give the Verilog delays, whatever the order of the corners."""
    found = [result for result in results if result.corner.name == VERILOG_CORNER]
    return found[0] if found else None


def preflight(corners):
    """Tools, kit, corner file and configuration, before any run and any write."""
    if not shutil.which("ngspice"):
        raise StaveError("ngspice is not on the PATH")
    for corner in corners:
        library = model_lines(corner)[0].split()[1]
        if not Path(library).is_file():
            raise StaveError(f"the kit has no {library}; check PDK_ROOT")
        rails(corner)
    if not osdi_lines():
        raise StaveError("the kit has no PSP 103 model under libs.tech/ngspice/osdi; check PDK_ROOT")
    workers()
    Shape.read()


def run(cell, corners, netlist=None, lib_folder=BUILD / "lib", verilog_folder=BUILD / "verilog", config=CONFIG, area=None,
        full=False, grid_folder=BUILD / "lib" / "grid"):
    """Characterise a cell at every corner, then write its Liberty files and its Verilog model."""
    spec = circuits.cell(cell)
    preflight(corners)
    path = netlist_path(cell, netlist)
    check_netlist(cell, path)
    area = liberty.lef_area(cell) if area is None else area
    started = time.monotonic()

    if isinstance(spec, circuits.Plain):
        capacitances = [tap_capacitance(cell, corner, path) for corner in corners]
        written = [liberty.write_tap(cell, corner, capacitance, path, Path(lib_folder) / corner.name / f"{cell}.lib", area)
                   for corner, capacitance in zip(corners, capacitances)]
        written.append(verilog.write_tap(cell, Path(verilog_folder) / f"{cell}.v"))
        print(f"{cell}: {counted(len(corners), 'corner')} in {time.monotonic() - started:.1f} s")
        return written

    # work on a copy, because extraction of the same cell may rewrite the file during the run
    copy = RUNS / cell / f"{cell}.spice"
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(path.read_text())
    check_netlist(cell, copy)
    results = characterise(cell, corners, copy, config=config, full=full)
    for result in results:
        result.area, result.netlist = area, path
        liberty.write(result, Path(lib_folder) / result.corner.name / f"{cell}.lib")
        points, outside, trials = (sum(search[k] for search in result.searches) for k in (3, 4, 5))
        print(f"{cell} at {result.corner.name}: {points} constraint points in {trials:g} trials, "
              f"{outside} of them outside their forecast bracket")
        print(f"{cell} at {result.corner.name}: ngspice CPU {sum(result.cpu.values()):.0f} s ("
              + ", ".join(f"{kind} {seconds:.0f} s" for kind, seconds in sorted(result.cpu.items())) + ")")
    if full:
        print(f"{cell}: full constraint tables written to {liberty.relative(write_grid(cell, results, grid_folder))}")
    chosen = verilog_result(results)
    if chosen:
        verilog.write(chosen, Path(verilog_folder) / f"{cell}.v")
    else:
        print(f"{cell}: Verilog not written, because its delays come from the {VERILOG_CORNER} corner, which was not run")
    cpu = sum(sum(result.cpu.values()) for result in results)
    print(f"{cell}: {counted(len(corners), 'corner')} in {time.monotonic() - started:.1f} s, ngspice CPU {cpu:.0f} s "
          f"({cpu / 60:.1f} core-minutes)")
    return results


def tap_capacitance(cell, corner, netlist, folder=None):
    """Charge over swing of the clock rails of a cell that has no devices on them."""
    shape = Shape.read()
    bench = Bench(cell, corner, netlist, shape)
    ramp = shape.ramp(QUICK_SLEW)
    drives = clock_drives(high=False)
    toggle_clock(drives, 0.2e-9 + ramp / 2, QUICK_SLEW)
    stop = 0.4e-9 + ramp
    folder = Path(folder or RUNS / cell / corner.name)
    waves, = bench.simulate(folder, "rails", f"rail capacitance of {cell}", [Run(drives, 0.0, stop)])
    return {pin: abs(waves.charge(pin, 0.0, stop)) / bench.vphi for pin in CLOCKS}
