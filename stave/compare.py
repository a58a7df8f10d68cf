import concurrent.futures
import dataclasses
import functools
import itertools
import re
import subprocess
import time
import tomllib
from pathlib import Path

import numpy as np

from . import chain, circuits, spice
from .benches import number, simulate
from .char import check_netlist, waveform, workers
from .logic import TIES, Expression, evaluate
from .corners import BUILD, ROOT, StaveError, model_lines, pdk_root, rails, write_file
from .liberty import lef_area

CONFIG = ROOT / "signoff" / "stave.toml"
REPORT = ROOT / "reports" / "kit_compare.md"
DRAFT = BUILD / "compare" / "kit_compare.md"
RUNS = BUILD / "compare"

LATCH = "sg13g2_dlhq_1"
CLOCK = "clock"
OUTPUT = "Y"

# stated conditions of the delay and energy figures
SLEW = 100e-12
SLEW_SHARES = (0.2, 0.8)
LOAD = 5e-15
FLOOR = chain.FLOOR
PATTERN = chain.PATTERN
SHIFT = 4
MINUTES = 10

# the Boost output must reach these shares of Vphi at the PHI peak, as in the chain rows
HIGH, LOW = 0.9, 0.1


# kit equivalents

@dataclasses.dataclass(frozen=True)
class Part:
    cell: str
    pins: tuple

    def net(self, pin):
        return dict(self.pins).get(pin)


def part(cell, **pins):
    return Part(cell, tuple(pins.items()))


def latch(data):
    return part(LATCH, D=data, GATE=CLOCK, Q=OUTPUT)


# the architecture's cell table; the data of the latch is the net "d" where a logic cell comes first.
# boost_s2d's inverter gives the complement rail, which the kit pair makes from the latch's output.
# Of every two-cell majority in the kit Liberty, only xnor2_1 with mux2_1 matches xor2_1 with mux2_1 in area.
EQUIVALENTS = {
    "boost_buf": (latch("A"),),
    "boost_buf_2": (latch("A"),),
    "boost_pp": (part("sg13g2_and2_1", A="A", B="B", X="d"), latch("d")),
    "boost_xor2": (part("sg13g2_xor2_1", A="A", B="B", X="d"), latch("d")),
    "boost_maj3": (part("sg13g2_xor2_1", A="A", B="B", X="s"),
                   part("sg13g2_mux2_1", A0="A", A1="C", S="s", X="d"), latch("d")),
    "boost_s2d": (latch("D"), part("sg13g2_inv_1", A="Y", Y="y_n")),
    "boost_xor3": (part("sg13g2_xor2_1", A="A", B="B", X="ab"),
                   part("sg13g2_xor2_1", A="ab", B="C", X="d"), latch("d")),
}


def equivalent(cell):
    if cell not in EQUIVALENTS:
        raise StaveError(f"{cell} has no kit equivalent in the cell table of stave/compare.py")
    return EQUIVALENTS[cell]


def kit_cells(cell):
    return [item.cell for item in equivalent(cell)]


def describe(cell):
    return " + ".join(kit_cells(cell))


# liberty

TOKEN = re.compile(r'(?P<skip>\s+|\\\r?\n|/\*.*?\*/|//[^\n]*)|(?P<string>"(?:[^"\\\n]|\\.)*")'
                   r'|(?P<mark>[{}();:,])|(?P<word>[^\s{}();:,"\\/]+|/(?![*/]))', re.S)


@dataclasses.dataclass
class Group:
    kind: str
    names: list
    line: int
    attributes: dict = dataclasses.field(default_factory=dict)
    groups: list = dataclasses.field(default_factory=list)

    def find(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or group.names[:1] == [name])]

    def one(self, kind, name, where):
        found = self.find(kind, name)
        if len(found) != 1:
            raise StaveError(f"{where}: {'no' if not found else len(found)} {kind} ({name})")
        return found[0]

    def value(self, name, where, default=None):
        values = self.attributes.get(name)
        if values is None:
            if default is not None:
                return default
            raise StaveError(f"{where}: {self.kind} ({', '.join(self.names)}) has no {name}")
        return values[-1]


def tokens(text, path):
    found, line, position = [], 1, 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise StaveError(f"{path}:{line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        if kind != "skip":
            word = match[0][1:-1] if kind == "string" else match[0]
            found.append((kind, word, line))
        line += match[0].count("\n")
        position = match.end()
    return found


def parse(text, path):
    found = tokens(text, path)
    index = 0

    def take(expected=None):
        nonlocal index
        if index >= len(found):
            raise StaveError(f"{path}: ends inside a group")
        kind, word, line = found[index]
        if expected is not None and not (kind == "mark" and word == expected):
            raise StaveError(f"{path}:{line}: expected {expected!r}, found {word!r}")
        index += 1
        return kind, word, line

    def body(group):
        while True:
            kind, word, line = take()
            if kind == "mark" and word == "}":
                return
            if kind not in ("word", "string"):
                raise StaveError(f"{path}:{line}: expected a name, found {word!r}")
            _, mark, _ = take()
            if mark == ":":
                _, value, _ = take()
                take(";")
                group.attributes.setdefault(word, []).append(value)
                continue
            if mark != "(":
                raise StaveError(f"{path}:{line}: expected ':' or '(' after {word}, found {mark!r}")
            arguments = []
            while True:
                kind_, item, line_ = take()
                if kind_ == "mark" and item == ")":
                    break
                if kind_ == "mark" and item == ",":
                    continue
                if kind_ == "mark":
                    raise StaveError(f"{path}:{line_}: unexpected {item!r} in {word} (...)")
                arguments.append(item)
            _, after, line_ = take()
            if after == "{":
                child = Group(word, arguments, line)
                body(child)
                group.groups.append(child)
            elif after == ";":
                group.attributes.setdefault(word, []).append(arguments)
            else:
                raise StaveError(f"{path}:{line_}: expected '{{' or ';' after {word} (...), found {after!r}")

    kind, word, line = take()
    if word != "library":
        raise StaveError(f"{path}:{line}: a Liberty file starts with library (...), not {word!r}")
    take("(")
    _, name, _ = take()
    take(")")
    take("{")
    top = Group("library", [name], line)
    body(top)
    if index != len(found):
        raise StaveError(f"{path}:{found[index][2]}: text after the library group")
    return top


@functools.lru_cache(maxsize=None)
def read_cached(path, stamp):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StaveError(f"cannot read the Liberty file {path}: {error}") from None
    return parse(text, path)


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise StaveError(f"{path} is missing")
    return read_cached(str(path), path.stat().st_mtime_ns)


UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
FARADS = {"pf": 1e-12, "ff": 1e-15, "nf": 1e-9}


@dataclasses.dataclass
class Library:
    path: Path
    top: Group
    second: float
    farad: float

    def cell(self, name):
        return self.top.one("cell", name, self.path)

    def number(self, text, what):
        try:
            value = float(text)
        except (TypeError, ValueError):
            raise StaveError(f"{self.path}: {what} is {text!r}, which is no number") from None
        if not np.isfinite(value):
            raise StaveError(f"{self.path}: {what} is {text}")
        return value


def library(path):
    top = read_library(path)
    found = re.fullmatch(r"\s*(\d*\.?\d+)\s*([a-z]+)\s*", top.value("time_unit", path).lower())
    if not found or found[2] not in UNITS:
        raise StaveError(f"{path}: cannot read time_unit {top.value('time_unit', path)!r}")
    second = float(found[1]) * UNITS[found[2]]
    load = top.value("capacitive_load_unit", path)
    if not isinstance(load, list) or len(load) != 2 or load[1].strip().lower() not in FARADS:
        raise StaveError(f"{path}: cannot read capacitive_load_unit {load!r}")
    try:
        farad = float(load[0]) * FARADS[load[1].strip().lower()]
    except ValueError:
        raise StaveError(f"{path}: cannot read capacitive_load_unit {load!r}") from None
    return Library(Path(path), top, second, farad)


def kit_liberty(corner):
    return pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / f"{corner.kit_liberty}.lib"


def kit_netlist():
    return pdk_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def area(library_, cell):
    return library_.number(library_.cell(cell).value("area", f"{library_.path} cell {cell}"), f"the area of {cell}")


def pins(library_, cell):
    """{pin: group} of the signal pins of a Liberty cell."""
    return {group.names[0]: group for group in library_.cell(cell).find("pin") if group.names}


def direction(library_, cell, pin):
    return pins(library_, cell)[pin].value("direction", f"{library_.path} {cell} pin {pin}")


def capacitance(library_, cell, pin):
    found = pins(library_, cell)
    if pin not in found:
        raise StaveError(f"{library_.path}: {cell} has no pin {pin}")
    value = found[pin].value("capacitance", f"{library_.path} {cell} pin {pin}")
    return library_.number(value, f"the capacitance of {cell} {pin}") * library_.farad


# tables

@dataclasses.dataclass(frozen=True)
class Table:
    slews: tuple
    loads: tuple
    values: tuple
    where: str

    def at(self, slew, load):
        """Bilinear interpolation inside the index; a point outside it is refused."""
        slews, loads, values = np.array(self.slews), np.array(self.loads), np.array(self.values)
        for name, value, index in (("slew", slew, slews), ("load", load, loads)):
            if not index[0] <= value <= index[-1]:
                raise StaveError(f"{self.where}: the {name} {value:.4g} lies outside the index "
                                 f"{index[0]:.4g} to {index[-1]:.4g}")
        i = min(int(np.searchsorted(slews, slew, side="right")) - 1, len(slews) - 2)
        j = min(int(np.searchsorted(loads, load, side="right")) - 1, len(loads) - 2)
        x = (slew - slews[i]) / (slews[i + 1] - slews[i])
        y = (load - loads[j]) / (loads[j + 1] - loads[j])
        corners = values[i:i + 2, j:j + 2]
        return float((1 - x) * (1 - y) * corners[0, 0] + x * (1 - y) * corners[1, 0]
                     + (1 - x) * y * corners[0, 1] + x * y * corners[1, 1])


def numbers(library_, words, where):
    text = ",".join(words) if isinstance(words, list) else words
    items = [item for item in re.split(r"[,\s]+", text.strip()) if item]
    return [library_.number(item, where) for item in items]


def table(library_, group, where):
    """A delay or transition table with its index in seconds and farads, from the table or its template."""
    if not group.names:
        raise StaveError(f"{where}: {group.kind} names no template")
    templates = library_.top.find("lu_table_template", group.names[0])
    if len(templates) != 1:
        raise StaveError(f"{where}: {'no' if not templates else len(templates)} lu_table_template ({group.names[0]})")
    template = templates[0]
    scales = {"input_net_transition": library_.second, "total_output_net_capacitance": library_.farad}
    axes = {}
    for number_ in (1, 2):
        variable = template.value(f"variable_{number_}", where)
        if variable not in scales:
            raise StaveError(f"{where}: cannot use variable_{number_} {variable} of template {group.names[0]}")
        index = group.attributes.get(f"index_{number_}") or template.attributes.get(f"index_{number_}")
        if not index:
            raise StaveError(f"{where}: no index_{number_}")
        axis = np.array(numbers(library_, index[-1], f"{where} index_{number_}")) * scales[variable]
        if len(axis) < 2 or (np.diff(axis) <= 0).any():
            raise StaveError(f"{where}: index_{number_} must rise through two or more points")
        axes[variable] = axis
    if len(axes) != 2:
        raise StaveError(f"{where}: template {group.names[0]} needs a slew and a load axis")
    rows = group.attributes.get("values")
    if not rows:
        raise StaveError(f"{where}: no values")
    values = [numbers(library_, row, f"{where} values") for row in rows[-1]]
    slews, loads = axes["input_net_transition"], axes["total_output_net_capacitance"]
    first = template.value("variable_1", where)
    shape = (len(slews), len(loads)) if first == "input_net_transition" else (len(loads), len(slews))
    if len(values) != shape[0] or any(len(row) != shape[1] for row in values):
        raise StaveError(f"{where}: values are not {shape[0]} rows of {shape[1]}")
    grid = np.array(values) * library_.second
    if first != "input_net_transition":
        grid = grid.T
    return Table(tuple(slews), tuple(loads), tuple(map(tuple, grid)), where)


def arcs(library_, cell, pin, related):
    """Every combinational timing group of pin from related, one for each when condition."""
    where = f"{library_.path} {cell} {related} to {pin}"
    found = pins(library_, cell)
    if pin not in found:
        raise StaveError(f"{library_.path}: {cell} has no pin {pin}")
    groups = [group for group in found[pin].find("timing")
              if group.value("related_pin", where, "").split() == [related]
              and group.value("timing_type", where, "combinational") == "combinational"]
    if not groups:
        raise StaveError(f"{where}: no combinational timing group")
    return groups, where


# functions

def output_pins(library_, cell):
    return [name for name in pins(library_, cell) if direction(library_, cell, name) == "output"]


def input_pins(library_, cell):
    return [name for name in pins(library_, cell) if direction(library_, cell, name) == "input"]


def state(library_, cell, values):
    """The value the storage of a kit cell takes with its clock asserted: a latch passes its data, a flip-flop takes it."""
    group = library_.cell(cell)
    where = f"{library_.path} {cell}"
    latches, flops = group.find("latch"), group.find("ff")
    if len(latches) + len(flops) != 1:
        raise StaveError(f"{where}: no single latch or ff group")
    if latches:
        storage = latches[0]
        if not Expression(storage.value("enable", where), where)(values):
            raise StaveError(f"{where}: the latch is not transparent with its clock net high")
        return storage.names, Expression(storage.value("data_in", where), where)(values)
    storage = flops[0]
    for name in ("clear", "preset"):
        if name in storage.attributes and Expression(storage.value(name, where), where)(values):
            raise StaveError(f"{where}: the flip-flop is held by its {name} pin")
    return storage.names, Expression(storage.value("next_state", where), where)(values)


def check_parts(library_, cell):
    """Every signal pin of every kit cell is connected, and no other pin is named."""
    for item in equivalent(cell):
        names = set(pins(library_, item.cell))
        given = set(dict(item.pins))
        if names != given:
            raise StaveError(f"{cell}: {item.cell} has pins {', '.join(sorted(names))}, the cell table names "
                             f"{', '.join(sorted(given))}")
        outputs = output_pins(library_, item.cell)
        if len(outputs) != 1:
            raise StaveError(f"{library_.path}: {item.cell} has {len(outputs)} outputs; the cell table takes one")


def compose(cell, library_, values):
    """The value on Y of the kit equivalent for one set of input values, the latch transparent."""
    check_parts(library_, cell)
    nets = {**values, CLOCK: 1, **TIES}
    for item in equivalent(cell):
        where = f"{library_.path} {item.cell}"
        inputs = {pin: nets[item.net(pin)] for pin in input_pins(library_, item.cell) if item.net(pin) in nets}
        missing = [pin for pin in input_pins(library_, item.cell) if pin not in inputs]
        if missing:
            raise StaveError(f"{cell}: {item.cell} pin {missing[0]} is on net {item.net(missing[0])}, "
                             "which nothing before it drives")
        (pin,) = output_pins(library_, item.cell)
        function = Expression(pins(library_, item.cell)[pin].value("function", where), where)
        levels = dict(inputs)
        if function.names() - set(inputs):
            names, stored = state(library_, item.cell, inputs)
            levels |= {names[0]: stored, names[1]: 1 - stored} if len(names) == 2 else {names[0]: stored}
        nets[item.net(pin)] = function(levels)
    if OUTPUT not in nets:
        raise StaveError(f"{cell}: no kit cell of the equivalent drives {OUTPUT}")
    return nets[OUTPUT]


def truth_table(cell, library_, gate):
    """Every input combination with the Boost function and the kit equivalent's value; raises on the first difference."""
    rows = []
    for values in itertools.product((0, 1), repeat=len(gate.inputs)):
        levels = dict(zip(gate.inputs, values))
        boost, kit = evaluate(gate.function, levels), compose(cell, library_, levels)
        if boost != kit:
            raise StaveError(f"{cell}: {describe(cell)} gives {kit} for {levels}, the Boost function {gate.function!r} "
                             f"gives {boost}")
        rows.append((levels, boost))
    return rows


# delay

EDGES = ("rise", "fall")
# output edge: the input edges that can cause it
SENSES = {"positive_unate": {"rise": ("rise",), "fall": ("fall",)},
          "negative_unate": {"rise": ("fall",), "fall": ("rise",)},
          "non_unate": {"rise": EDGES, "fall": EDGES}}


@dataclasses.dataclass(frozen=True)
class Delay:
    edge: str
    seconds: float
    path: str
    slew: float = None
    latch_slew: float = None


def later(delays):
    """The latest of several arrivals, the first of equal ones."""
    delays = list(delays)
    if not delays:
        raise StaveError("no delay was found")
    return max(delays, key=lambda delay: delay.seconds)


def boost_slew(slew=SLEW, path=CONFIG):
    """The stated edge, given between the kit's slew thresholds, between the Boost Liberty's on the raised cosine."""
    from .thresholds import LOWER, UPPER

    times, shares = waveform(path)
    lower, upper = np.interp([LOWER, UPPER], shares, times)
    first, last = np.interp(SLEW_SHARES, shares, times)
    return slew * (upper - lower) / (last - first)


def single(group, kind, where):
    found = group.find(kind)
    if len(found) != 1:
        raise StaveError(f"{where}: {'no' if not found else len(found)} {kind} table")
    return found[0]


def boost_delays(library_, cell, pin, slew, load):
    """{edge: Delay} of the data arc from pin to Y in the Boost gate's own Liberty."""
    groups, where = arcs(library_, cell, OUTPUT, pin)
    found = {}
    for edge in EDGES:
        found[edge] = later(Delay(edge, table(library_, single(group, f"cell_{edge}", where), f"{where} cell_{edge}").at(slew, load),
                                  f"{cell} {pin} to {OUTPUT}") for group in groups)
    return found


def sinks(library_, cell, net):
    return [(item.cell, pin) for item in equivalent(cell) for pin, name in item.pins
            if name == net and pin in input_pins(library_, item.cell)]


def net_load(library_, cell, net, load):
    if net == OUTPUT:
        return load
    return sum(capacitance(library_, kit, pin) for kit, pin in sinks(library_, cell, net))


def kit_delays(library_, cell, pin, slew, load):
    """{edge at Y: Delay} of the latest path from pin through the kit equivalent, over every when condition."""
    check_parts(library_, cell)
    found = []

    def walk(net, edge, arrival, slew_, steps, latch_slew):
        if net == OUTPUT:
            found.append(Delay(edge, arrival, ", ".join(steps), slew_, latch_slew))
            return
        for item in equivalent(cell):
            for input_, name in item.pins:
                if name != net or input_ not in input_pins(library_, item.cell):
                    continue
                (output,) = output_pins(library_, item.cell)
                groups, where = arcs(library_, item.cell, output, input_)
                capacitance_ = net_load(library_, cell, item.net(output), load)
                for group in groups:
                    sense = group.value("timing_sense", where)
                    if sense not in SENSES:
                        raise StaveError(f"{where}: cannot use timing_sense {sense}")
                    when = group.value("when", where, "")
                    for out in EDGES:
                        if edge not in SENSES[sense][out]:
                            continue
                        delay = table(library_, single(group, f"cell_{out}", where), f"{where} cell_{out}").at(slew_, capacitance_)
                        transition = table(library_, single(group, f"{out}_transition", where),
                                           f"{where} {out}_transition").at(slew_, capacitance_)
                        step = f"{item.cell} {input_} {edge} to {output} {out}" + (f" when {when}" if when else "")
                        walk(item.net(output), out, arrival + delay, transition, steps + [step],
                             slew_ if item.cell == LATCH else latch_slew)

    for edge in EDGES:
        walk(pin, edge, 0.0, slew, [], None)
    missing = [edge for edge in EDGES if not any(delay.edge == edge for delay in found)]
    if missing:
        raise StaveError(f"{cell}: no timing path from {pin} to a {missing[0]} at {OUTPUT} through {describe(cell)}")
    return {edge: later(delay for delay in found if delay.edge == edge) for edge in EDGES}


# transistors

def subcircuit(text, cell, path):
    """The lines of one .subckt of a netlist, without the .subckt and .ends cards."""
    inside, body, ports = False, [], None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        card = words[0].lower() if words else ""
        if card == ".subckt" and len(words) > 1 and words[1] == cell:
            if ports is not None:
                raise StaveError(f"{path}:{number}: a second .subckt {cell}")
            inside, ports = True, [word for word in words[2:] if "=" not in word]
        elif card == ".ends" and inside:
            inside = False
        elif card == ".subckt" and inside:
            raise StaveError(f"{path}:{number}: .subckt {cell} has no .ends")
        elif inside:
            body.append(line)
    if ports is None:
        raise StaveError(f"{path} holds no .subckt {cell}")
    if inside:
        raise StaveError(f"{path}: .subckt {cell} has no .ends")
    return ports, "\n".join(body)


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise StaveError(f"{path} is missing, so {what}")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StaveError(f"cannot read {path}: {error}") from None


def kit_transistors(text, cell, path):
    found = circuits.transistors(subcircuit(text, cell, path)[1])
    if not found or any(not model.startswith("sg13_") for _, model, *_ in found):
        raise StaveError(f"{path}: .subckt {cell} holds {'no transistor' if not found else 'a device that is no kit transistor'}")
    return len(found)


def networks(gate, text, path):
    """(devices, devices of the larger pull-down network) of a Boost gate's schematic."""
    _, body = subcircuit(text, gate.name, path)
    devices = circuits.transistors(body)
    data = {port for name in gate.inputs for port in (name, f"{name}_N")}
    nmos = [device for device in devices if "nmos" in device[1]]
    sizes = []
    for output in ("Y_N", "Y"):
        seen, todo = {output}, [output]
        while todo:
            node_ = todo.pop()
            for _, _, drain, _, source, _ in nmos:
                for here, there in ((drain, source), (source, drain)):
                    if here == node_ and there not in seen and there not in circuits.RAILS:
                        seen.add(there)
                        todo.append(there)
        sizes.append(sum(1 for _, _, drain, gate_, source, _ in nmos if gate_ in data and {drain, source} & seen))
    if not all(sizes):
        raise StaveError(f"{path}: {gate.name} has no pull-down network on {('Y_N', 'Y')[sizes.index(0)]}")
    return len(devices), max(sizes)


# energy

def patterns(gate):
    """{input: bit of every cycle}: two passes of the pattern, each input shifted by SHIFT cycles from the one before."""
    cycles = 2 * len(PATTERN) + 1
    return {name: tuple(PATTERN[(cycle + index * SHIFT) % len(PATTERN)] for cycle in range(cycles))
            for index, name in enumerate(gate.inputs)}


def window():
    """First and last cycle boundary of the energy window: the second pass of the pattern."""
    return len(PATTERN), 2 * len(PATTERN)


def expected(gate, cycle):
    return evaluate(gate.function, {name: bits[cycle] for name, bits in patterns(gate).items()})


def boost_circuit(cell, corner, fclk, netlist, load=LOAD):
    gate = circuits.cell(cell)
    levels = rails(corner)
    lines = [f"* energy of {cell} at {corner.name}, {fclk / 1e6:g} MHz", *model_lines(corner), f".temp {corner.temp:g}",
             f".param vdd={corner.vphi:g} vth={levels['vth']:g} fclk={fclk:.6g}", f'.include "{netlist}"',
             "vphi phi 0 dc 0 sin({vdd / 2} {vdd / 2} {fclk} 0 0 -90)",
             "vphib phi_b 0 dc {vdd} sin({vdd / 2} {vdd / 2} {fclk} 0 0 90)",
             "vvddp vddp 0 {(vdd + vth) / 2}",
             "vvssp vssp 0 {(vdd - vth) / 2}",
             "vvdd vdd 0 {vdd}",
             "",
             "* data from boost-like sources of phase B, static data as the kit cells get it"]
    period, ramp = 1 / fclk, SLEW / (SLEW_SHARES[1] - SLEW_SHARES[0])
    for name, bits in patterns(gate).items():
        pin = name.lower()
        if not circuits.complement(gate, name):
            lines.append(f"v{pin} {pin} 0 pwl({kit_points(bits, period, ramp, corner.vphi)})")
            continue
        lines += [f"bdata_{pin} data_{pin} 0 v = pwl(time * {{fclk}}, {chain.data_points(bits, window()[1] + 1)})",
                  f"bin_{pin} {pin} 0 v = v(data_{pin}) * max(v(phi_b), v(vddp)) + (1 - v(data_{pin})) * min(v(phi), v(vssp))",
                  f"bin_{pin}_n {pin}_n 0 v = (1 - v(data_{pin})) * max(v(phi_b), v(vddp)) + v(data_{pin}) * min(v(phi), v(vssp))"]
    nodes = {port: port.lower() for port in gate.ports} | {"VSS": "0"}
    lines += ["", f"xdut {' '.join(nodes[port] for port in gate.ports)} {cell}",
              f"cload_y y 0 {load:.6g}", f"cload_y_n y_n 0 {load:.6g}",
              f".tran {{1 / fclk / 200}} {{{window()[1] + 0.6} / fclk}} 0 {{1 / fclk / 200}}"]
    return lines


BOOST_SOURCES = {"PHI": ("phi", "vphi"), "PHI_B": ("phi_b", "vphib"), "VDDP": ("vddp", "vvddp"),
                 "VSSP": ("vssp", "vvssp"), "VDD": ("vdd", "vvdd")}
KIT_SOURCES = {"VDD": ("vdd", "vvdd"), "GATE": (CLOCK, "vclock")}


def control(sources, fclk, outputs, charges=()):
    first, last = (cycle / fclk for cycle in window())
    lines = [".control", "run"]
    for name, (net, source) in sources.items():
        lines += [f"let power_{name.lower()} = -v({net}) * i({source})",
                  f"meas tran energy_{name.lower()} integ power_{name.lower()} from={first:.6e} to={last:.6e}",
                  f'echo "energy {name} $&energy_{name.lower()}"']
    for name in charges:
        net, source = sources[name]
        lines += [f"let current_{name.lower()} = -i({source})",
                  f"let delivered_{name.lower()} = (current_{name.lower()} + abs(current_{name.lower()})) / 2",
                  f"meas tran charge_{name.lower()} integ delivered_{name.lower()} from={first:.6e} to={last:.6e}",
                  f'echo "charge {name} $&charge_{name.lower()}"']
    for cycle in range(*window()):
        at = (cycle + 0.5) / fclk
        names = [f"{output}_{cycle}" for output in outputs]
        lines += [f"meas tran {name} find v({output}) at={at:.6e}" for name, output in zip(names, outputs)]
        lines.append(f'echo "sample {cycle} {" ".join(f"$&{name}" for name in names)}"')
    return lines + ["quit", ".endc", ".end", ""]


def boost_deck(cell, corner, fclk, netlist, load=LOAD):
    return "\n".join(boost_circuit(cell, corner, fclk, netlist, load) + control(BOOST_SOURCES, fclk, ("y", "y_n")))


def kit_ports(text, path, cells):
    found = {}
    for cell in cells:
        ports, _ = subcircuit(text, cell, path)
        if not {"VDD", "VSS"} <= set(ports):
            raise StaveError(f"{path}: .subckt {cell} has no VDD and VSS ports")
        found[cell] = ports
    return found


def kit_points(bits, period, ramp, vdd):
    """pwl pairs of static data: each bit holds for a cycle around its PHI-low instant, the edges centred between."""
    pairs = [(0.0, bits[0])]
    for cycle in range(1, len(bits)):
        if bits[cycle] != bits[cycle - 1]:
            middle = (cycle - 0.5) * period
            pairs += [(middle - ramp / 2, bits[cycle - 1]), (middle + ramp / 2, bits[cycle])]
    return " ".join(f"{at:.6e} {value * vdd:.6g}" for at, value in pairs)


def kit_circuit(cell, corner, fclk, text, path, load=LOAD):
    gate = circuits.cell(cell)
    parts = equivalent(cell)
    ports = kit_ports(text, path, {item.cell for item in parts})
    period, ramp, vdd = 1 / fclk, SLEW / (SLEW_SHARES[1] - SLEW_SHARES[0]), corner.vphi
    lines = [f"* energy of {describe(cell)} for {cell} at {corner.name}, {fclk / 1e6:g} MHz", *model_lines(corner),
             f".temp {corner.temp:g}", f".param vdd={vdd:g} fclk={fclk:.6g}", f'.include "{path}"',
             "vvdd vdd 0 {vdd}",
             "* transparent while high, around each PHI-low instant of the Boost gate",
             f"vclock {CLOCK} 0 pulse(0 {{vdd}} {0.75 * period - ramp / 2:.6e} {ramp:.6e} {ramp:.6e} "
             f"{0.5 * period - ramp:.6e} {period:.6e})"]
    lines += [f"v{name.lower()} {name.lower()} 0 pwl({kit_points(bits, period, ramp, vdd)})"
              for name, bits in patterns(gate).items()]

    def node_(net):
        return {"1": "vdd", "0": "0"}.get(net, net.lower())

    for number_, item in enumerate(parts, 1):
        nodes = [{"VDD": "vdd", "VSS": "0"}.get(port) or node_(item.net(port) or "") for port in ports[item.cell]]
        if "" in nodes:
            raise StaveError(f"{path}: .subckt {item.cell} has a port that the cell table leaves open")
        lines.append(f"xpart{number_} {' '.join(nodes)} {item.cell}")
    return lines + [f"cload_y y 0 {load:.6g}", f".tran {{1 / fclk / 200}} {{{window()[1] + 0.6} / fclk}} 0 {{1 / fclk / 200}}"]


def kit_deck(cell, corner, fclk, text, path, load=LOAD):
    return "\n".join(kit_circuit(cell, corner, fclk, text, path, load) + control(KIT_SOURCES, fclk, ("y",), charges=("GATE",)))


ENERGY = re.compile(r"^(energy|charge) (\w+) (\S+)\s*$")
SAMPLE = re.compile(r"^sample (\d+) (.*)$")


@dataclasses.dataclass
class Energy:
    sources: dict
    charges: dict
    seconds: float

    @property
    def total(self):
        return sum(self.sources.values())


def readings(text, sources, charges, outputs):
    """(energy of each source, charge of each named source, samples of each cycle) that a run printed."""
    energies, delivered, samples = {}, {}, {}
    for line in text.splitlines():
        match = ENERGY.match(line.strip())
        if match:
            target = energies if match[1] == "energy" else delivered
            if match[2] in target:
                raise StaveError(f"ngspice printed the {match[1]} of {match[2]} twice")
            target[match[2]] = number(match[3], f"{match[1]} {match[2]}")
            continue
        match = SAMPLE.match(line.strip())
        if match:
            values = match[2].split()
            if len(values) != len(outputs) or int(match[1]) in samples:
                raise StaveError(f"cannot read {line.strip()!r}")
            samples[int(match[1])] = [number(value, f"sample {match[1]}") for value in values]
    missing = [name for name in sources if name not in energies] + [name for name in charges if name not in delivered]
    if missing:
        raise StaveError(f"ngspice printed no energy or charge of {', '.join(missing)}")
    absent = [cycle for cycle in range(*window()) if cycle not in samples]
    if absent:
        raise StaveError(f"ngspice printed no output sample of cycle {absent[0]}")
    return energies, delivered, samples


def boost_energy(cell, corner, fclk, netlist, folder, load=LOAD):
    gate = circuits.cell(cell)
    started = time.monotonic()
    text = simulate(boost_deck(cell, corner, fclk, netlist, load), folder, minutes=MINUTES)
    energies, _, samples = readings(text, BOOST_SOURCES, (), ("y", "y_n"))
    for cycle, (y, y_n) in samples.items():
        high, low = (y, y_n) if expected(gate, cycle) else (y_n, y)
        if not (high >= HIGH * corner.vphi and low <= LOW * corner.vphi):
            raise StaveError(f"{cell} at {corner.name}, {fclk / 1e6:g} MHz: Y {y:.3f} V and Y_N {y_n:.3f} V at the PHI peak "
                             f"of cycle {cycle}, expected {expected(gate, cycle)} within {LOW * 100:.0f} % of the rails; see {folder}")
    cycles = window()[1] - window()[0]
    return Energy({name: value / cycles for name, value in energies.items()}, {}, time.monotonic() - started)


def kit_energy(cell, corner, fclk, folder, load=LOAD):
    gate = circuits.cell(cell)
    path = kit_netlist()
    text_ = read_text(path, "the kit cells have no transistor netlist")
    started = time.monotonic()
    text = simulate(kit_deck(cell, corner, fclk, text_, path, load), folder, minutes=MINUTES)
    energies, charges, samples = readings(text, KIT_SOURCES, ("GATE",), ("y",))
    for cycle, (y,) in samples.items():
        if abs(y - expected(gate, cycle) * corner.vphi) > LOW * corner.vphi:
            raise StaveError(f"{describe(cell)} for {cell} at {corner.name}, {fclk / 1e6:g} MHz: Q is {y:.3f} V in cycle "
                             f"{cycle}, expected {expected(gate, cycle)}; see {folder}")
    cycles = window()[1] - window()[0]
    return Energy({name: value / cycles for name, value in energies.items()},
                  {name: value / cycles for name, value in charges.items()}, time.monotonic() - started)


# views

def compared_cells(config=CONFIG):
    """The Boost gates among the [library] cells of the sign-off configuration, in its order."""
    try:
        cells = tomllib.loads(Path(config).read_text())["library"]["cells"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise StaveError(f"cannot read the [library] cells of {config}: {error}") from None
    found = [name for name in cells if isinstance(circuits.CELLS.get(name), circuits.Gate)]
    if not found:
        raise StaveError(f"{config} names no Boost gate among its [library] cells")
    return found


@dataclasses.dataclass(frozen=True)
class Views:
    lef: Path
    schematic: Path
    extracted: Path
    liberty: dict


def views(cells, corners, build=BUILD):
    """The built views of every cell; every missing one is named, with the command that builds it."""
    found, missing = {}, {}
    for cell in cells:
        equivalent(cell)
        item = Views(build / "lef" / f"{cell}.lef", build / "spice" / f"{cell}.spice", build / "extracted" / f"{cell}.spice",
                     {corner.name: build / "lib" / corner.name / f"{cell}.lib" for corner in corners})
        for path, view in ((item.lef, "lef"), (item.schematic, "schematic"), (item.extracted, "extracted"),
                           *((path, f"lib/{name}") for name, path in item.liberty.items())):
            if not path.is_file():
                missing.setdefault(cell, []).append(view)
        found[cell] = item
    if missing:
        cells_ = " ".join(missing)
        lines = [f"{cell}: {', '.join(views_)}" for cell, views_ in missing.items()]
        raise StaveError(f"no comparison was made, because views are missing under {build}:\n  " + "\n  ".join(lines)
                         + f"\nbuild them with `make cells char` or `stave cell CELL` and `stave char CELL` ({cells_})")
    for cell, item in found.items():
        check_netlist(cell, item.extracted)
    return found


def revision():
    """(commit, whether the tree differs from it)."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise StaveError(f"cannot read the commit with git: {error}") from None
    if not re.fullmatch(r"[0-9a-f]{40}", head):
        raise StaveError(f"git rev-parse HEAD printed {head!r}")
    return head, bool(status.strip())


# comparison

@dataclasses.dataclass
class Row:
    cell: str
    corner: object
    fclk: float
    boost_area: float
    kit_area: float
    boost_delay: dict
    kit_delay: dict
    boost_energy: Energy = None
    kit_energy: Energy = None


def timing_rows(cells, corners, found, slew, boost_slew_):
    rows = {}
    for corner in corners:
        kit = library(kit_liberty(corner))
        for cell in cells:
            gate = circuits.cell(cell)
            truth_table(cell, kit, gate)
            own = library(found[cell].liberty[corner.name])
            pin = gate.inputs[0]
            rows[cell, corner.name] = Row(
                cell, corner, FLOOR[corner.name], lef_area(cell, found[cell].lef.parent),
                sum(area(kit, name) for name in kit_cells(cell)),
                boost_delays(own, cell, pin, boost_slew_, LOAD), kit_delays(kit, cell, pin, slew, LOAD))
    return rows


def energy_rows(rows, found, folder=RUNS):
    """Both energy runs of every row, in parallel; a failure names its cell, corner and folder."""
    jobs = {}
    for (cell, corner_name), row in rows.items():
        where = Path(folder) / cell / corner_name
        jobs[cell, corner_name, "boost"] = lambda row=row, where=where: boost_energy(
            row.cell, row.corner, row.fclk, found[row.cell].extracted.resolve(), where / "boost")
        jobs[cell, corner_name, "kit"] = lambda row=row, where=where: kit_energy(row.cell, row.corner, row.fclk, where / "kit")
    failures, done = [], 0
    with spice.pool(min(workers(), len(jobs))) as pool:
        futures = {pool.submit(job): key for key, job in jobs.items()}
        for future in concurrent.futures.as_completed(futures):
            cell, corner_name, side = futures[future]
            done += 1
            try:
                result = future.result()
            except StaveError as error:
                failures.append(f"{cell} at {corner_name} ({side}): {error}")
                print(f"energy run {done} of {len(jobs)} failed: {cell} {side} at {corner_name}", flush=True)
                continue
            setattr(rows[cell, corner_name], f"{side}_energy", result)
            print(f"energy run {done} of {len(jobs)} done: {cell} {side} at {corner_name} in {result.seconds:.1f} s", flush=True)
    if failures:
        raise StaveError("energy runs failed: " + " | ".join(failures))


def counts(cells, found):
    path = kit_netlist()
    text = read_text(path, "the kit cells have no transistor netlist")
    rows = {}
    for cell in cells:
        gate = circuits.cell(cell)
        total, network = networks(gate, read_text(found[cell].schematic, f"{cell} has no schematic"), found[cell].schematic)
        rows[cell] = (total, network, 2 * network + 8, sum(kit_transistors(text, name, path) for name in kit_cells(cell)))
    return rows


# report

def picoseconds(seconds):
    return f"{seconds * 1e12:.1f}"


def femtojoules(joules):
    return f"{joules * 1e15:.2f}"


def table_lines(header, rows):
    return [f"| {' | '.join(header)} |", f"|{'---|' * len(header)}", *(f"| {' | '.join(row)} |" for row in rows)]


def pattern_text(gates):
    widest = max(gates, key=lambda gate: len(gate.inputs))
    pattern = "".join(str(bit) for bit in PATTERN)
    text = f"Input A carries the {len(PATTERN)}-cycle pattern {pattern}, which holds every transition"
    later_ = [f"{name} the same pattern {index * SHIFT} cycles later" for index, name in enumerate(widest.inputs) if index]
    return text + (f", and {' and '.join(later_)}." if later_ else ".")


def report(rows, transistors, command, head, dirty, corners, boost_slew_):
    cells = list(dict.fromkeys(cell for cell, _ in rows))
    gates = [circuits.cell(cell) for cell in cells]
    ramp = SLEW / (SLEW_SHARES[1] - SLEW_SHARES[0])
    first, last = window()
    state = "with uncommitted changes in the tree" if dirty else "on a clean tree"
    lines = ["Generated by `stave compare` (stave/compare.py) from the built views and its own ngspice runs; do not edit.", "",
             "# Boost gates against their kit equivalents", "",
             f"This report was written by `{command}` at commit {head}, {state}. It sets every Boost gate of the "
             f"library ({', '.join(cells)}) against the kit cells that do the same work in a latch-based design. "
             f"The gate's function is built from sg13g2 standard cells and followed by the transparent latch {LATCH}, "
             "whose GATE is high while the Boost gate's PHI is low.", "",
             "## Figures", ""]
    lines += table_lines(
        ["cell", "corner", "area Boost (um2)", "area kit (um2)", "delay Boost (ps)", "delay kit (ps)",
         "energy Boost (fJ/cycle)", "energy kit (fJ/cycle)"],
        [[row.cell, row.corner.name, f"{row.boost_area:.2f}", f"{row.kit_area:.2f}",
          picoseconds(later(row.boost_delay.values()).seconds), picoseconds(later(row.kit_delay.values()).seconds),
          femtojoules(row.boost_energy.total), femtojoules(row.kit_energy.total)] for row in rows.values()])
    floors = " and ".join(f"{FLOOR[corner.name] / 1e6:g} MHz at {corner.name}" for corner in corners)
    lines += ["", f"Each delay is the worse edge of the data arc from A to Y, and each energy is taken per cycle at the "
              f"frequency floor ({floors}) from every source. The conditions of both are given below.", "",
              "## Equivalents", ""]
    lines += table_lines(["cell", "function", "kit equivalent", "input combinations"],
                         [[cell, f"`{circuits.cell(cell).function}`", describe(cell).replace(" + ", " with "),
                           str(2 ** len(circuits.cell(cell).inputs))] for cell in cells])
    lines += ["", "The function of each kit equivalent is composed from the `function` of each kit cell in the kit "
              "Liberty of each corner, with the latch transparent (its `enable` true while GATE is high). It was compared "
              "with the Boost gate's function on every input combination at every corner, and every combination agreed. "
              "A difference stops the command.", "",
              "## Area", "",
              "The Boost area is the SIZE of the cell in its LEF (`build/lef/CELL.lef`). The kit area is the sum of the "
              "`area` of the kit cells in the kit Liberty of the corner "
              f"({', '.join(f'`{corner.kit_liberty}`' for corner in corners)}). Neither includes routing.", "",
              "## Delay", "",
              "Both delays are read from Liberty tables by bilinear interpolation, and a point outside the index of a "
              "table stops the command.", ""]
    lines += table_lines(["item", "Boost gate", "kit equivalent"], [
        ["tables", "`build/lib/CORNER/CELL.lib`, written by `stave char` from ngspice runs of the extracted netlist",
         "the kit Liberty of the corner"],
        ["arc", "A to Y, the data arc while PHI is low", f"A through the logic cells to D of {LATCH}, then D to Q"],
        ["input edge", f"{boost_slew_ * 1e12:.1f} ps from 45 % to 55 % of Vphi", f"{SLEW * 1e12:.0f} ps from 20 % to 80 % of VDD"],
        ["load", f"{LOAD * 1e15:g} fF on Y and on Y_N",
         f"{LOAD * 1e15:g} fF on Q, and the `capacitance` of each driven kit pin on an inner net"],
        ["delay thresholds", "50 % of Vphi on input and output", "50 % of VDD on input and output"],
        ["edge", "the worse of Y rising and Y falling",
         "the worse of Q rising and Q falling, over every path and every `when` condition of each arc"]])
    lines += ["", f"The Boost figure is read at the edge that the raised cosine of `[models] waveform` in the sign-off "
              f"configuration gives between 45 % and 55 % when it takes {SLEW * 1e12:.0f} ps from 20 % to 80 %. The "
              "latch's D to Q arc is read at the transition that the logic cell gives at its load. No wire load is "
              "added on either side.", ""]
    lines += table_lines(
        ["cell", "corner", "Boost Y rise (ps)", "Boost Y fall (ps)", "kit Q rise (ps)", "kit Q fall (ps)", "D slew (ps)",
         "worse kit path"],
        [[row.cell, row.corner.name, picoseconds(row.boost_delay["rise"].seconds), picoseconds(row.boost_delay["fall"].seconds),
          picoseconds(row.kit_delay["rise"].seconds), picoseconds(row.kit_delay["fall"].seconds),
          picoseconds(later(row.kit_delay.values()).latch_slew), later(row.kit_delay.values()).path]
         for row in rows.values()])
    lines += ["", "## Energy", "",
              f"Each energy is the integral of v times i of the counted sources over {last - first} whole cycles, divided "
              f"by {last - first}. A run lasts {last} cycles and a little more at the floor frequency of its corner, and "
              f"the window runs from cycle {first} to cycle {last}, the second pass of the data pattern. The window starts "
              "and ends on the same data, so the charge stored on the nodes cancels and the figure is what the circuit "
              "draws in steady operation.", ""]
    lines += table_lines(["item", "Boost gate", "kit equivalent"], [
        ["netlist", "extracted, `build/extracted/CELL.spice`", "the kit transistor netlist `sg13g2_stdcell.spice`, without wiring"],
        ["models", "`cornerMOSlv.lib` section of the corner, PSP 103", "the same"],
        ["clock", "sinusoidal PHI and PHI_B between 0 and Vphi",
         f"square GATE between 0 and VDD, 50 % duty, {ramp * 1e12:.0f} ps linear edges, high around each PHI-low instant"],
        ["supplies", "VDDP at Vdd', VSSP at Vss', VDD at Vphi, VSS at 0", "VDD at Vphi, VSS at 0"],
        ["data", "ideal sources that follow a phase-B Boost output on every true and complement input",
         f"ideal sources with {ramp * 1e12:.0f} ps linear edges centred between the PHI-low instants"],
        ["load", f"{LOAD * 1e15:g} fF on Y and on Y_N", f"{LOAD * 1e15:g} fF on Q"],
        ["counted", "PHI, PHI_B, VDDP, VSSP and VDD", "VDD and the GATE source"],
        ["not counted", "the data sources", "the data sources"]])
    lines += ["", f"{pattern_text(gates)} Both sides see the same bits in the same cycles. Every run samples its outputs in the middle of each "
              f"window cycle and fails unless the Boost gate's true output is above {HIGH * 100:.0f} % of Vphi and its false "
              f"output below {LOW * 100:.0f} %, or the latch's Q is within {LOW * 100:.0f} % of VDD of the expected value.", "",
              "The clock's charge is part of the Boost gate's PHI energy, so the GATE source is counted on the kit side as "
              "well. As an ideal source it takes back on each falling edge most of the charge that it delivered on the "
              "rising edge, as PHI does. A CMOS clock driver would instead draw the delivered charge from VDD, and the "
              "last column gives that charge times VDD for information. It is not part of the kit total. Energies are in "
              "fJ per cycle, and a negative figure is energy that the source took back.", ""]
    lines += table_lines(
        ["cell", "corner", "MHz", "PHI", "PHI_B", "VDDP", "VSSP", "VDD", "Boost total", "kit VDD", "kit GATE", "kit total",
         "GATE charge x VDD"],
        [[row.cell, row.corner.name, f"{row.fclk / 1e6:g}", *(femtojoules(row.boost_energy.sources[name]) for name in BOOST_SOURCES),
          femtojoules(row.boost_energy.total), femtojoules(row.kit_energy.sources["VDD"]), femtojoules(row.kit_energy.sources["GATE"]),
          femtojoules(row.kit_energy.total), femtojoules(row.kit_energy.charges["GATE"] * row.corner.vphi)]
         for row in rows.values()])
    lines += ["", "## Transistors", "",
              "The Boost count is read from the schematic netlist (`build/spice/CELL.spice`), and n is the number of "
              "devices in the larger of the two pull-down networks. The kit count is read from the kit transistor netlist "
              "and is given for information.", ""]
    lines += table_lines(["cell", "transistors", "n", "2n + 8", "kit equivalent", "kit transistors"],
                         [[cell, str(total), str(network), str(rule), describe(cell).replace(" + ", " with "), str(kit)]
                          for cell, (total, network, rule, kit) in transistors.items()])
    lines += ["", "## Limits", "",
              "The kit netlist carries no wiring capacitance while the Boost netlist is extracted, so the kit energies "
              "lack their wiring. PHI and PHI_B are ideal sinusoidal sources, so the Boost energies leave out the loss of "
              "the resonant clock driver, and the kit figures leave out the clock buffer. Setup and hold, leakage and the "
              "PHI to Y arc are not compared.", ""]
    return "\n".join(lines)


def run(corners, out=DRAFT, command="stave compare", config=CONFIG, build=BUILD):
    started = time.monotonic()
    head, dirty = revision()
    cells = compared_cells(config)
    found = views(cells, corners, build)
    kit_netlist_text = read_text(kit_netlist(), "the kit cells have no transistor netlist")
    for cell in cells:
        kit_ports(kit_netlist_text, kit_netlist(), set(kit_cells(cell)))
    boost_slew_ = boost_slew()
    rows = timing_rows(cells, corners, found, SLEW, boost_slew_)
    print(f"equivalents, areas and delays of {', '.join(cells)} read at {', '.join(corner.name for corner in corners)}", flush=True)
    transistors = counts(cells, found)
    energy_rows(rows, found, build / "compare")
    path = write_file(out, report(rows, transistors, command, head, dirty, corners, boost_slew_))
    print(f"wrote {path} in {time.monotonic() - started:.0f} s")
    return path
