import argparse
import dataclasses
import math
import os
import re
import sys
from pathlib import Path

from . import circuits, spice, template
from .benches import PREFIXES, limits, number, simulate
from .char import check_netlist, sensitising, workers
from .logic import evaluate
from .corners import BUILD, CORNERS, StaveError, corner_list, model_lines, pdk_root, thresholds, write_file

FLOOR = {name: corner_.floor for name, corner_ in CORNERS.items()}
LOWEST = 10e6
HIGHEST = 10e9
STAGES = 6
PATTERN = (1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 0, 1, 0, 1, 0)
LEAD = 2
TAIL = 4
SIGMAS = 4
MINUTES = 10
# A largest step of a fiftieth of the period was 1.85 times cheaper, but moved samples of the marginal
# chains by 0.21 to 1.33 % of Vphi against a hundredth (doc/cells.rst), so the step stays at a hundredth.
STEPS = 100

# Metal2 of the least width, area and fringe to substrate, from the kit's Magic extraction rules
# (18.18 aF/um2 and 34.8 aF/um a side)
WIRE_PER_UM = (0.20 * 18.18 + 2 * 34.8) * 1e-18

# The bit pitch holds the widest content of one bit column in any stage row, which is not fixed until
# the tiler's plan step is built. It is taken at the width per device of boost_pp (15.36 um for 12
# devices) for a boost_maj3 beside a boost_xor3 (18 and 24 devices), the column of the first plan.
BIT_PITCH = 112 * template.SITE_WIDTH

SAMPLE = re.compile(r"^sample (\d+) (\d+) (\S+) (\S+)\s*$")


@dataclasses.dataclass(frozen=True)
class Load:
    cell: str
    pin: str
    count: int = 1


@dataclasses.dataclass(frozen=True)
class Net:
    about: str
    loads: tuple
    wire: float

    @property
    def wire_capacitance(self):
        return self.wire * WIRE_PER_UM

    @property
    def cells(self):
        return tuple(dict.fromkeys(load.cell for load in self.loads))

    def beside(self, name):
        """The loads that a stage drives beside the chain's next stage.

        Where the net holds an input of the chain's own cell, the next stage stands for one such input.
        """
        found, stood = [], False
        for load in self.loads:
            if load.cell == name and not stood:
                stood = True
                if load.count > 1:
                    found.append(Load(load.cell, load.pin, load.count - 1))
                continue
            found.append(load)
        return tuple(found)


# The adder net follows the fast array: a sum or a partial product is an adder input x or y, which the next
# stage takes into boost_xor2 (t = x ^ y) and boost_pp (g = x y). boost_maj3 drives the next row of the
# single-stage array, where a boost_xor2 input stands for the boost_xor3 input until boost_xor3 is drawn.
ADDER = Net("one boost_xor2 input and one boost_pp input of the next stage, plus one row height of Metal2",
            (Load("boost_xor2", "A"), Load("boost_pp", "A")), template.HEIGHT)
NETS = {
    "boost_buf": Net("one boost_pp input, plus one bit pitch of Metal2", (Load("boost_pp", "A"),), BIT_PITCH),
    "boost_buf_2": Net("the B inputs of four boost_pp in one row, plus four bit pitches of Metal2",
                       (Load("boost_pp", "B", 4),), 4 * BIT_PITCH),
    "boost_pp": ADDER,
    "boost_xor2": ADDER,
    "boost_maj3": Net("one boost_maj3 input and one boost_xor2 input in place of the boost_xor3 input of the next row, "
                      "plus one row height of Metal2", (Load("boost_xor2", "A"), Load("boost_maj3", "A")), template.HEIGHT),
    "boost_s2d": Net("the B inputs of four boost_pp in one row, plus four bit pitches of Metal2",
                     (Load("boost_pp", "B", 4),), 4 * BIT_PITCH),
}

# An entry cell takes a static input from a kit flip-flop and starts a chain of the Boost gate that
# its net feeds, on that gate's own array net. The flip-flop is clocked at the PHI peak, so that its
# output changes while the entry cell holds.
FLOP = "sg13g2_dfrbpq_1"
FLOP_EDGE = 50e-12
BEYOND = {"boost_s2d": ("boost_pp", "B", (("A", 1),))}


def array_net(name):
    if name not in NETS:
        raise StaveError(f"no array net is known for {name}; the chain takes {', '.join(NETS)}")
    return NETS[name]


def cells_of(name):
    """Every cell that the chain of a gate instantiates, its own first."""
    beyond = (BEYOND[name][0], *array_net(BEYOND[name][0]).cells) if name in BEYOND else ()
    return tuple(dict.fromkeys((name, *array_net(name).cells, *beyond)))


def entry(name):
    """True for a cell whose inputs are static and single-rail."""
    gate = gate_of(name)
    return all(circuits.complement(gate, pin) is None for pin in gate.inputs)


# cases

@dataclasses.dataclass(frozen=True)
class Case:
    """The input that carries the pattern and the side value that the other inputs hold."""
    pin: str
    side: tuple = ()

    @property
    def levels(self):
        return dict(self.side)

    def __str__(self):
        held = ",".join(f"{name}={level}" for name, level in self.side)
        return f"{self.pin} with {held}" if held else self.pin


def cases(name, pins=None):
    """Every input with every side value that sensitises it, in the gate's order."""
    gate = gate_of(name)
    return [Case(pin, tuple(sorted(side.items()))) for pin in (pins or gate.inputs) for side in sensitising(gate, pin)]


def gate_of(name):
    spec = circuits.CELLS.get(name)
    if not isinstance(spec, circuits.Gate):
        gates = [cell for cell, spec_ in circuits.CELLS.items() if isinstance(spec_, circuits.Gate)]
        raise StaveError(f"{name} is no Boost gate; the gates are {', '.join(gates)}")
    return spec


def parse_case(name, pin, side=None):
    """The case of an input and a side value written as B=1,C=0; the only sensitising one where none is given."""
    gate = gate_of(name)
    if pin not in gate.inputs:
        raise StaveError(f"{name} has no input {pin}; its inputs are {', '.join(gate.inputs)}")
    found = cases(name, [pin])
    if side is None:
        if len(found) > 1:
            raise StaveError(f"input {pin} of {name} is sensitised by {' or '.join(str(case) for case in found)}; "
                             f"name one with --side")
        return found[0]
    levels = {}
    for part in filter(None, (part.strip() for part in side.split(","))):
        other, equals, level = part.partition("=")
        if not equals or level.strip() not in ("0", "1"):
            raise StaveError(f"cannot read the side value {part!r}; write it as B=1,C=0")
        levels[other.strip()] = int(level)
    case = Case(pin, tuple(sorted(levels.items())))
    if case not in found:
        raise StaveError(f"{name} input {pin} is not sensitised by {side!r}; "
                         f"its side values are {' or '.join(str(one) for one in found)}")
    return case


def frequency(value, what="the phi frequency"):
    """A phi frequency in Hz that the chain can run: positive, finite and from 10 MHz to 10 GHz."""
    if not (math.isfinite(value) and LOWEST <= value <= HIGHEST):
        raise StaveError(f"{what} must lie from {LOWEST / 1e6:g} MHz to {HIGHEST / 1e9:g} GHz, "
                         f"not {value:g} Hz; give it in Hz, as 7.5e8")
    return value


def mismatch():
    """The kit's Vth mismatch coefficients in V um, for nMOS and pMOS."""
    path = pdk_root() / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib"
    try:
        text = path.read_text()
    except OSError as error:
        raise StaveError(f"cannot read the kit's mismatch parameters: {error}") from None
    found = {}
    for kind in ("nmos", "pmos"):
        match = re.search(rf"^\.param\s+sg13g2_lv_{kind}_delvto_mm\s*=\s*(\S+)\s*$", text, re.M)
        if not match:
            raise StaveError(f"{path} holds no sg13g2_lv_{kind}_delvto_mm")
        found[kind] = number(match[1], f"sg13g2_lv_{kind}_delvto_mm")
    return found


def sigma(coefficient, width, length=circuits.LENGTH):
    return coefficient / math.sqrt(width * length)


# offsets

def subcircuit(text, cell):
    """The lines of one cell's subcircuit, from .subckt to .ends."""
    lines = text.splitlines()
    first = next((index for index, line in enumerate(lines)
                  if line.split()[:2] in ([".subckt", cell], [".SUBCKT", cell])), None)
    if first is None:
        raise StaveError(f"the netlist holds no subcircuit {cell}")
    last = next((index for index in range(first + 1, len(lines)) if lines[index].split()[:1] in ([".ends"], [".ENDS"])), None)
    if last is None:
        raise StaveError(f"the subcircuit {cell} has no .ends")
    return lines[first:last + 1]


def renamed(lines, cell, name):
    """A subcircuit under another name, so that the chain's stages and its loads can differ."""
    head, *body, tail = lines
    return [head.replace(f" {cell}", f" {name}", 1), *body, f"{tail.split()[0]} {name}"]


def instances(text, cell):
    """(line index, words) of every kit transistor in a cell's subcircuit."""
    lines = text.splitlines()
    inside, found = False, []
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx" and len(words) > 5 and words[5].startswith("sg13_lv_"):
            found.append((index, words))
    if not found:
        raise StaveError(f"the netlist holds no transistor of {cell}")
    return lines, found


def offsets(name, case, value, coefficients):
    """(kind, output, gate net, shift of the gate voltage, width) for each device that an offset moves.

    The offsets weaken the decision of the outputs for `value` of the function: the top tree device
    of the network that must pull down, and every device of the boost pair towards the old value.
    Their sum is SIGMAS times the sigma of the sum, shared in proportion to each device's variance,
    which is the likeliest way for the decision to lose that much.
    """
    gate = gate_of(name)
    pin = case.pin
    low = "Y_N" if value else "Y"
    high = "Y" if value else "Y_N"
    literal = top_device(gate, low, pin if value else f"{pin}_N")
    devices = [("nmos", low, literal, -1, gate.tree_width),
               ("nmos", low, high, -1, gate.boost_n_width),
               ("nmos", high, low, +1, gate.boost_n_width),
               ("pmos", high, low, +1, gate.boost_p_width),
               ("pmos", low, high, -1, gate.boost_p_width)]
    variances = [sigma(coefficients[kind], width) ** 2 for kind, _, _, _, width in devices]
    total = math.sqrt(sum(variances))
    return [(kind, output, net, sense * SIGMAS * variance / total, width)
            for (kind, output, net, sense, width), variance in zip(devices, variances)]


SCALES = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}


def finger_width(words):
    """The w of a transistor line in um, from a SPICE value in metres with an optional scale letter."""
    for word in words[6:]:
        key, _, value = word.partition("=")
        if key.lower() == "w":
            match = re.fullmatch(r"(.*?)([munp]?)", value.lower())
            return number(match[1], "w") * SCALES[match[2]]
    raise StaveError(f"no width on {' '.join(words)}")


def top_device(gate, output, literal):
    """The input literal of the tree device at an output: the pattern's own where it sits there."""
    found = [device[3] for device in circuits.devices(gate) if device[0].startswith("tree_") and device[2] == output]
    if not found:
        raise StaveError(f"{gate.name} has no tree device at {output}")
    return literal if literal in found else found[0]


def apply_offsets(text, name, moves):
    """The netlist with a voltage source in series with the gate of every finger of each moved device."""
    lines, found = instances(text, name)
    added = []
    for number_, (kind, output, net, shift, width) in enumerate(moves):
        # SPICE names are case-blind, and the extraction may write an inner net in lower case
        hits = [(index, words) for index, words in found
                if words[5] == f"sg13_lv_{kind}" and words[2].lower() == net.lower()
                and output.lower() in (words[1].lower(), words[3].lower())]
        if not hits:
            raise StaveError(f"{name}: no {kind} at {output} with its gate on {net}")
        fingers = sum(finger_width(words) for _, words in hits)
        if abs(fingers / width - 1) > 0.01:
            raise StaveError(f"{name}: the {kind} at {output} with its gate on {net} has {fingers:g} um of fingers "
                             f"against {width:g} um drawn")
        moved = f"{net}__offset{number_}"
        for index, words in hits:
            lines[index] = " ".join([words[0], words[1], moved, *words[3:]])
        added.append(f"Voffset{number_} {moved} {net} dc {shift:.6g}")
    ends = next(index for index, line in enumerate(lines) if index > found[-1][0] and line.split()[:1] in ([".ends"], [".ENDS"]))
    return "\n".join(lines[:ends] + added + lines[ends:]) + "\n"


# deck

def bits():
    return (0,) * LEAD + PATTERN + (PATTERN[-1],) * TAIL


def run_end():
    """The run's end in cycles, half a cycle after the last stage's last sample."""
    return LEAD + len(PATTERN) - 1 + STAGES / 2 + 0.5


def data_points(bits_, end, lead=0.5):
    """pwl pairs of the data in cycles: each value holds from the middle of one phase-A boost to the next,
    or from `lead` cycles before its cycle.

    ngspice carries a B source's pwl() on along its last segment, so a last pair at `end`, at or past the
    end of the last cycle and of the run, holds the last value.
    """
    pairs = [f"0,{bits_[0]}"]
    for index in range(1, len(bits_)):
        if bits_[index] != bits_[index - 1]:
            if index - lead - 0.05 <= 0:
                raise StaveError(f"the pattern changes at cycle {index}, before its source can lead it by {lead:g} cycles")
            pairs += [f"{index - lead - 0.05:g},{bits_[index - 1]}", f"{index - lead + 0.05:g},{bits_[index]}"]
    if not end >= len(bits_):
        raise StaveError(f"the pattern's last pair at cycle {end:g} does not reach the end of its {len(bits_)} cycles")
    return ", ".join([*pairs, f"{end:g},{bits_[-1]}"])


def source_lines(fclk):
    """Power clocks, rails, the pattern's phase-B source and the held inputs of either phase."""
    return [f".param fclk={fclk:.6g}",
            "vphi phi 0 dc 0 sin({vdd / 2} {vdd / 2} {fclk} 0 0 -90)",
            "vphib phib 0 dc {vdd} sin({vdd / 2} {vdd / 2} {fclk} 0 0 90)",
            "vvddp vddp 0 {(vdd + vth) / 2}",
            "vvssp vssp 0 {(vdd - vth) / 2}",
            "vvdd vdd 0 {vdd}",
            "",
            "* pattern and boost-like source of phase B",
            f"bdata data 0 v = pwl(time * {{fclk}}, {data_points(bits(), len(bits()) + 1)})",
            "bsource y0 0 v = v(data) * max(v(phib), v(vddp)) + (1 - v(data)) * min(v(phi), v(vssp))",
            "bsource_n y0_n 0 v = (1 - v(data)) * max(v(phib), v(vddp)) + v(data) * min(v(phi), v(vssp))",
            "",
            "* held inputs, as outputs of either phase",
            "bhold_b true_b 0 v = max(v(phib), v(vddp))",
            "bhold_b_n false_b 0 v = min(v(phi), v(vssp))",
            "bhold_a true_a 0 v = max(v(phi), v(vddp))",
            "bhold_a_n false_a 0 v = min(v(phib), v(vssp))"]


def phase(stage):
    return "a" if stage % 2 else "b"


def instance(label, cell, case, source, output, phase_, subckt=None, count=1):
    """One gate on a phase: the case's input on the source pair, its side inputs held by the other phase.

    Equal loads on one net are one instance with m, which ngspice simulates exactly as that many in parallel.
    """
    gate = gate_of(cell)
    held = "b" if phase_ == "a" else "a"
    pins = {case.pin: source, f"{case.pin}_N": f"{source}_n"}
    for other, level in case.side:
        pins[other] = f"{'true' if level else 'false'}_{held}"
        pins[f"{other}_N"] = f"{'false' if level else 'true'}_{held}"
    clocks = ("phi", "phib") if phase_ == "a" else ("phib", "phi")
    pins |= {"Y": output, "Y_N": f"{output}_n", "PHI": clocks[0], "PHI_B": clocks[1],
             "VDDP": "vddp", "VSSP": "vssp", "VDD": "vdd", "VSS": "0"}
    return f"x{label} {' '.join(pins[port] for port in gate.ports)} {subckt or cell}" + (f" m={count}" if count > 1 else "")


def load_lines(name, case, stage):
    """The array net on a stage's outputs: extracted cells on the next phase, each loaded by one more such input.

    The last stage also drives the chain's next stage, which is one more instance of the gate.
    """
    net = array_net(name)
    loads = [(load, Case(load.pin, tuple(sorted(sensitising(gate_of(load.cell), load.pin)[0].items()))))
             for load in net.beside(name)]
    if stage == STAGES:
        loads.append((Load(name, case.pin), case))
    lines = []
    for count, (load, load_case) in enumerate(loads, 1):
        node = f"l{stage}_{count}"
        lines += [instance(f"load{stage}_{count}", load.cell, load_case, f"y{stage}", node, phase(stage + 1),
                           count=load.count),
                  instance(f"after{stage}_{count}", load.cell, load_case, node, f"m{stage}_{count}", phase(stage),
                           count=load.count)]
    lines += [f"cwire_y{stage} y{stage} 0 {net.wire_capacitance:.4g}",
              f"cwire_y{stage}_n y{stage}_n 0 {net.wire_capacitance:.4g}"]
    return lines


def flop_lines():
    """The kit flip-flop that drives an entry cell's input, with its clock rising at every PHI peak."""
    return ["* static input from a kit flip-flop, clocked at the PHI peak",
            f"bflop d 0 v = {{vdd}} * pwl(time * {{fclk}}, {data_points(bits(), len(bits()) + 1, lead=1.0)})",
            f"vclock clk 0 pulse(0 {{vdd}} {{0.5 / fclk - {FLOP_EDGE / 2:g}}} {FLOP_EDGE:g} {FLOP_EDGE:g} "
            f"{{0.5 / fclk - {FLOP_EDGE:g}}} {{1 / fclk}})",
            f"xflop q clk d vdd vdd 0 {FLOP}"]


def entry_lines(name, case, subckt):
    """An entry cell on the flip-flop's output and, beyond it, five stages of the gate that its net feeds."""
    cell, pin, side = BEYOND[name]
    following = Case(pin, side)
    lines = [*flop_lines(), instance("stage1", name, case, "q", "y1", phase(1), subckt)]
    net = array_net(name)
    loads = [(load, Case(load.pin, tuple(sorted(sensitising(gate_of(load.cell), load.pin)[0].items()))))
             for load in net.beside(cell)]
    for count, (load, load_case) in enumerate(loads, 1):
        node = f"l1_{count}"
        lines += [instance(f"load1_{count}", load.cell, load_case, "y1", node, phase(2), count=load.count),
                  instance(f"after1_{count}", load.cell, load_case, node, f"m1_{count}", phase(1), count=load.count)]
    lines += [f"cwire_y1 y1 0 {net.wire_capacitance:.4g}", f"cwire_y1_n y1_n 0 {net.wire_capacitance:.4g}"]
    for stage in range(2, STAGES + 1):
        lines.append(instance(f"stage{stage}", cell, following, f"y{stage - 1}", f"y{stage}", phase(stage)))
        lines += load_lines(cell, following, stage)
    return lines


def deck(name, case, corner_name, fclk, header, includes, cells=()):
    """The chain deck; `includes` are netlist files, and `cells` the stages' own copy of the gate with offsets."""
    subckt = f"{name}_offset" if cells else name
    lines = [f"chain of six {name} on input {case} at {corner_name}, {fclk / 1e6:g} MHz", *header,
             *(f'.include "{path}"' for path in includes), *cells, *source_lines(fclk), ""]
    if name in BEYOND:
        lines += entry_lines(name, case, subckt)
    for stage in range(1, STAGES + 1) if name not in BEYOND else ():
        lines.append(instance(f"stage{stage}", name, case, f"y{stage - 1}", f"y{stage}", phase(stage), subckt))
        lines += load_lines(name, case, stage)
    lines += ["", ".option klu", f".save {' '.join(f'v(y{stage}) v(y{stage}_n)' for stage in range(1, STAGES + 1))}",
              f".tran {{1 / fclk / {STEPS}}} {{{run_end()} / fclk}} 0 {{1 / fclk / {STEPS}}}", "", ".control", "run"]
    for stage in range(1, STAGES + 1):
        for cycle in range(LEAD, LEAD + len(PATTERN)):
            when = (cycle + stage / 2) / fclk
            lines += [f"meas tran high find v(y{stage}) at={when:.6e}",
                      f"meas tran low find v(y{stage}_n) at={when:.6e}",
                      f'echo "sample {stage} {cycle} $&high $&low"']
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# judgement

def samples(text):
    found = {}
    for line in text.splitlines():
        match = SAMPLE.match(line)
        if match:
            key = (int(match[1]), int(match[2]))
            if key in found:
                raise StaveError(f"stage {key[0]} cycle {key[1]} was printed twice")
            found[key] = (number(match[3], "v(Y)"), number(match[4], "v(Y_N)"))
    expected_ = {(stage, cycle) for stage in range(1, STAGES + 1) for cycle in range(LEAD, LEAD + len(PATTERN))}
    missing = sorted(expected_ - set(found))
    if missing:
        raise StaveError(f"no sample of stage {missing[0][0]} at cycle {missing[0][1]} ({len(missing)} missing)")
    return found


def expected(name, case, stage, cycle):
    value = bits()[cycle]
    for number in range(1, stage + 1):
        if name in BEYOND and number > 1:
            cell, pin, side = BEYOND[name]
            value = evaluate(gate_of(cell).function, dict(side) | {pin: value})
        else:
            value = evaluate(gate_of(name).function, case.levels | {case.pin: value})
    return value


@dataclasses.dataclass(frozen=True)
class Verdict:
    high: float
    low: float
    high_at: tuple
    low_at: tuple

    @property
    def weaker(self):
        """The output that lies further from its rail, as its level towards that rail in shares of Vphi."""
        return min(self.high, 1 - self.low)


def judge(name, case, found, vphi):
    """Least high and greatest low output at the boost peaks, as shares of Vphi, with where they were."""
    high, low = (math.inf, None), (-math.inf, None)
    for (stage, cycle), (y, y_n) in sorted(found.items()):
        value = expected(name, case, stage, cycle)
        true, false = (y, y_n) if value else (y_n, y)
        if true / vphi < high[0]:
            high = (true / vphi, (stage, cycle))
        if false / vphi > low[0]:
            low = (false / vphi, (stage, cycle))
    return Verdict(high[0], low[0], high[1], low[1])


def worst(verdicts):
    return Verdict(min(verdict.high for verdict in verdicts), max(verdict.low for verdict in verdicts),
                   min(verdicts, key=lambda verdict: verdict.high).high_at,
                   max(verdicts, key=lambda verdict: verdict.low).low_at)


def worst_case(results, expected_cases):
    """The case whose weaker output lies furthest from its rail, and the cases that tie with it.

    Every expected case must have its result; ties go to the first in the gate's order.
    """
    missing = [str(case) for case in expected_cases if case not in results]
    if missing:
        raise StaveError(f"no chain result for {', '.join(missing)}")
    unknown = [str(case) for case in results if case not in expected_cases]
    if unknown:
        raise StaveError(f"chain results for cases that are not the gate's: {', '.join(unknown)}")
    least = min(results[case].weaker for case in expected_cases)
    tied = [case for case in expected_cases if results[case].weaker == least]
    return tied[0], tied[1:]


def holds(verdict, bounds):
    high, low = bounds
    return verdict.high >= high and verdict.low <= low


def bounds(name, path=None):
    """The least high and greatest low output that the gate's chain rows allow."""
    rows = (limits(path) if path else limits()).get(f"chain_{PREFIXES.get(name, name)}", {})
    high, low = rows.get("high", (None,) * 3)[0], rows.get("low", (None,) * 3)[1]
    if high is None or low is None:
        raise StaveError(f"the specification has no chain rows of {name} with a least high and a greatest low output")
    return high, low


# runs

def cause(text):
    """The lines of an ngspice log that say why it stopped: each error line and the two lines after it."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    found = []
    for index, line in enumerate(lines):
        if re.search(r"(?i)\berror\b|invalid|aborted|too small|could not|unable to|no such", line):
            found += [one for one in lines[index:index + 3] if one not in found]
    return found[:6]


def run(name, case, corner_name, fclk, header, netlists, folder, vphi, moves=None):
    """One chain; `netlists` gives the netlist file of each cell that the chain instantiates."""
    for cell in cells_of(name):
        if cell not in netlists:
            raise StaveError(f"no netlist of {cell}, which the chain of {name} loads its outputs with")
        check_netlist(cell, netlists[cell])
    cells = []
    if moves:
        lines = subcircuit(Path(netlists[name]).read_text(), name)
        cells = renamed(apply_offsets("\n".join(lines), name, moves).splitlines(), name, f"{name}_offset")
    includes = [str(Path(path).resolve()) for path in dict.fromkeys(netlists[cell] for cell in cells_of(name))]
    if name in BEYOND:
        includes.append(str(kit_cells()))
    text_ = deck(name, case, corner_name, fclk, header, includes, cells)
    try:
        text = simulate(text_, folder, minutes=MINUTES)
    except StaveError as error:
        log = Path(folder) / "run.log"
        said = cause(log.read_text(errors="replace")) if log.is_file() else []
        raise StaveError("\n  ".join([str(error).splitlines()[0], *said, f"(log: {log})"])) from None
    verdict = judge(name, case, samples(text), vphi)
    lines = [f"{name} input {case} at {corner_name}, {fclk / 1e6:g} MHz",
             f"least high {verdict.high:.4f} of Vphi at stage {verdict.high_at[0]}, cycle {verdict.high_at[1]}",
             f"greatest low {verdict.low:.4f} of Vphi at stage {verdict.low_at[0]}, cycle {verdict.low_at[1]}", ""]
    write_file(Path(folder) / "chain.txt", "\n".join(lines))
    return verdict


def kit_cells():
    path = pdk_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise StaveError(f"the kit's cell netlist {path} is missing")
    return path


def local_header(corner_):
    vth = thresholds()[corner_.name]
    return [*model_lines(corner_), f".temp {corner_.temp:g}", f".param vdd={corner_.vphi:g} vth={vth:g}"]


def chain(name, case, corner_name, fclk, header, netlists, folder, vphi, offset):
    """The worst of one run without offsets, or of the two runs with offsets against each decision."""
    frequency(fclk)
    if not offset:
        return run(name, case, corner_name, fclk, header, netlists, Path(folder) / "nominal", vphi)
    coefficients = mismatch()
    return worst([run(name, case, corner_name, fclk, header, netlists, Path(folder) / f"against_{value}", vphi,
                      offsets(name, case, value, coefficients)) for value in (1, 0)])


def under_signoff(name, case, offset):
    """One corner as the sign-off command runs it: its header, netlist, folder and parameters."""
    try:
        corner_name = os.environ["SIGNOFF_CORNER"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = [f".include {os.environ['SIGNOFF_HEADER']}"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        fclk = number(os.environ["SIGNOFF_FCLK"], "SIGNOFF_FCLK")
        vphi = number(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD")
    except KeyError as error:
        raise StaveError(f"the sign-off command set no {error.args[0]}") from None
    frequency(fclk, "SIGNOFF_FCLK")
    netlists = {cell: netlist for cell in cells_of(name)}
    return chain(name, case, corner_name, fclk, header, netlists, folder, vphi, offset)


def local_netlists(name, folder):
    netlists = {cell: Path(folder) / f"{cell}.spice" for cell in cells_of(name)}
    for cell, path in netlists.items():
        if not path.is_file():
            raise StaveError(f"no netlist {path}; run stave cell {cell} first")
    return netlists


def search(name, chosen, corner_, fclk, offset, extracted):
    """The chain of every chosen case at one corner and frequency, run side by side."""
    netlists = local_netlists(name, extracted)
    header = local_header(corner_)

    def one(case):
        folder = BUILD / "chain" / name / f"{case.pin}{''.join(f'_{k}{v}' for k, v in case.side)}_{corner_.name}_" \
                                          f"{fclk / 1e6:g}{'_offset' * offset}"
        return chain(name, case, corner_.name, fclk, header, netlists, folder, corner_.vphi, offset)

    with spice.pool(min(workers(), len(chosen))) as pool:
        return dict(zip(chosen, pool.map(one, chosen)))


def fmax(name, case, corner_, start, step, stop, offset, extracted):
    """Highest frequency of a fixed-step search upwards at which the chain holds its rows' bounds, 0 if none."""
    if step <= 0 or stop < start:
        raise StaveError("an fmax search needs START below STOP and a step above zero")
    frequency(start, "START")
    frequency(stop, "STOP")
    limit, best, steps = bounds(name), 0.0, round((stop - start) / step)
    for index in range(steps + 1):
        fclk = start + index * step
        verdict = search(name, [case], corner_, fclk, offset, extracted)[case]
        print(f"{name} {case} {corner_.name} {fclk / 1e6:g} MHz{' offsets' * offset}: "
              f"high {verdict.high:.4f}, low {verdict.low:.4f}", flush=True)
        if not holds(verdict, limit):
            break
        best = fclk
    return best


def report(name, case, corner_, fclk, offset, verdict):
    return (f"{name} {case} {corner_.name} {fclk / 1e6:g} MHz{' offsets' * offset}: "
            f"high {verdict.high:.4f} (stage {verdict.high_at[0]}, cycle {verdict.high_at[1]}), "
            f"low {verdict.low:.4f} (stage {verdict.low_at[0]}, cycle {verdict.low_at[1]})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stave.chain",
                                     description="six-stage chain of a Boost gate on its heaviest array net")
    parser.add_argument("cell")
    parser.add_argument("--input", help="the input that carries the pattern (default: every input in turn)")
    parser.add_argument("--side", help="the side value, as B=1,C=0 (default: every one that sensitises the input)")
    parser.add_argument("--offset", action="store_true", help="4 sigma offsets against each decision")
    parser.add_argument("--corners", default="typ,slow")
    parser.add_argument("--fclk", type=float, help="phi frequency in Hz (default: the floor of each corner)")
    parser.add_argument("--fmax", nargs=3, type=float, metavar=("START", "STEP", "STOP"),
                        help="fixed-step search upwards in Hz for the highest frequency that holds the rows")
    parser.add_argument("--extracted", default=str(BUILD / "extracted"), help="folder of CELL.spice")
    parser.add_argument("--signoff", action="store_true", help="run one corner as a [[bench]] command of signoff")
    arguments = parser.parse_args(argv)
    try:
        array_net(gate_of(arguments.cell).name)
        if arguments.input and (arguments.side is not None or arguments.signoff):
            chosen = [parse_case(arguments.cell, arguments.input, arguments.side)]
        elif arguments.input:
            chosen = [case for case in cases(arguments.cell) if case.pin == arguments.input] \
                or [parse_case(arguments.cell, arguments.input)]
        elif arguments.side is not None or arguments.signoff:
            raise StaveError(f"name the input with --input; the inputs of {arguments.cell} are "
                             f"{', '.join(circuits.GATES[arguments.cell].inputs)}")
        else:
            chosen = cases(arguments.cell)
        if arguments.signoff:
            verdict = under_signoff(arguments.cell, chosen[0], arguments.offset)
            print(f"high = {verdict.high:.5f}")
            print(f"low = {verdict.low:.5f}")
            return 0
        if arguments.fclk is not None:
            frequency(arguments.fclk)
        for corner_ in corner_list(arguments.corners):
            if arguments.fmax:
                for case in chosen:
                    found = fmax(arguments.cell, case, corner_, *arguments.fmax, arguments.offset, arguments.extracted)
                    print(f"{arguments.cell} {case} {corner_.name}{' offsets' * arguments.offset}: "
                          f"highest {found / 1e6:g} MHz", flush=True)
                continue
            fclk = arguments.fclk or FLOOR[corner_.name]
            results = search(arguments.cell, chosen, corner_, fclk, arguments.offset, arguments.extracted)
            for case, verdict in results.items():
                print(report(arguments.cell, case, corner_, fclk, arguments.offset, verdict), flush=True)
            if len(chosen) > 1:
                found, tied = worst_case(results, chosen)
                print(f"{arguments.cell} {corner_.name} {fclk / 1e6:g} MHz{' offsets' * arguments.offset}: worst {found}"
                      + (f", tied with {', '.join(map(str, tied))}" if tied else ""), flush=True)
    except StaveError as error:
        print(f"stave: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print("stave: interrupted", file=sys.stderr)
        return 130
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
