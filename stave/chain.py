import argparse
import dataclasses
import math
import os
import re
import sys
from pathlib import Path

from . import circuits, template
from .benches import number, simulate
from .char import sensitising
from .logic import evaluate
from .corners import BUILD, StaveError, corner_list, model_lines, pdk_root, thresholds, write_file

FLOOR = {"typ": 750e6, "slow": 475e6}
STAGES = 6
PATTERN = (1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 0, 1, 0, 1, 0)
LEAD = 2
TAIL = 4
SIGMAS = 4
MINUTES = 10

# Metal2 of the least width, area and fringe to substrate, from the kit's Magic extraction rules
# (18.18 aF/um2 and 34.8 aF/um a side)
WIRE_PER_UM = (0.20 * 18.18 + 2 * 34.8) * 1e-18

# The bit pitch holds the widest content of one bit column in any stage row, which is not fixed until
# the tiler is built. It is taken at the width per device of boost_pp (15.36 um for 12 devices) for a
# boost_maj3 beside a boost_xor3 (18 and 24 devices).
BIT_PITCH = 112 * template.SITE_WIDTH

SAMPLE = re.compile(r"^sample (\d+) (\d+) (\S+) (\S+)\s*$")


@dataclasses.dataclass(frozen=True)
class Net:
    about: str
    gates: tuple
    wire: float
    member: tuple = None

    @property
    def wire_capacitance(self):
        return self.wire * WIRE_PER_UM

    def loads(self, name, pin):
        """Tree widths that each stage drives beside its next stage.

        Where the net holds an input of the chain's own cell, the next stage stands for as much of that
        input as its own pin drives, so those devices are left out once.
        """
        if not self.member or self.member[0] != name:
            return self.gates
        others, left = list(self.gates), list(self.member[1])
        for width in left:
            others.remove(width)
        for width in input_widths(name, pin):
            if width in left:
                left.remove(width)
        return tuple(others + left)


def input_widths(name, pin):
    """Widths of the tree devices that one rail of an input drives, the heavier rail."""
    gate = circuits.GATES[name]
    rails = [[width for _, kind, _, gate_, _, _, width in circuits.devices(gate) if gate_ == literal]
             for literal in (pin, f"{pin}_N")]
    if not any(rails):
        raise StaveError(f"{name} has no input {pin}")
    return tuple(max(rails, key=sum))


def heaviest_input(name):
    """The input whose rail drives the most tree width, the first of equal ones."""
    gate = circuits.GATES[name]
    return max(gate.inputs, key=lambda pin: (sum(input_widths(name, pin)), -gate.inputs.index(pin)))


def array_net(name):
    """The heaviest net that a cell drives in the array.

    A full adder is a boost_xor2 beside a boost_maj3, then a second boost_xor2, so a sum, a carry and a
    partial product each reach one input of both cells of the next adder stage.
    """
    if name in ("boost_buf_2", "boost_s2d"):
        return Net("the B inputs of four boost_pp in one row, plus four bit pitches of Metal2",
                   input_widths("boost_pp", "B") * 4, 4 * BIT_PITCH)
    if name == "boost_buf":
        return Net("one boost_pp input, plus one bit pitch of Metal2", input_widths("boost_pp", "A"), BIT_PITCH)
    if name in ("boost_pp", "boost_maj3", "boost_xor2"):
        inputs = {cell: heaviest_input(cell) for cell in ("boost_xor2", "boost_maj3")}
        gates = tuple(width for cell, pin in inputs.items() for width in input_widths(cell, pin))
        member = (name, input_widths(name, inputs[name])) if name in inputs else None
        return Net("one boost_xor2 input and one boost_maj3 input of the next adder stage, plus one row height of Metal2",
                   gates, template.HEIGHT, member)
    raise StaveError(f"no array net is known for {name}")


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


def offsets(name, pin, value, coefficients):
    """(kind, output, gate net, shift of the gate voltage, width) for each device that an offset moves.

    The offsets weaken the decision of the outputs for `value` of the function: the top tree device
    of the network that must pull down, and every device of the boost pair towards the old value.
    Their sum is SIGMAS times the sigma of the sum, shared in proportion to each device's variance,
    which is the likeliest way for the decision to lose that much.
    """
    gate = circuits.GATES[name]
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
        hits = [(index, words) for index, words in found
                if words[5] == f"sg13_lv_{kind}" and words[2] == net and output in (words[1], words[3])]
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

def data_points(bits):
    """pwl pairs of the data in cycles: each value holds from the middle of one phase-A boost to the next."""
    pairs = [f"0,{bits[0]}"]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            pairs += [f"{index - 0.55:g},{bits[index - 1]}", f"{index - 0.45:g},{bits[index]}"]
    return ", ".join(pairs)


def bits():
    return (0,) * LEAD + PATTERN + (PATTERN[-1],) * TAIL


def deck(name, pin, corner_name, fclk, header, netlist):
    gate = circuits.GATES[name]
    side = sensitising(gate, pin)[0]
    net = array_net(name)
    cycles = len(bits())
    lines = [f"chain of six {name} on input {pin} at {corner_name}, {fclk / 1e6:g} MHz", *header, *netlist,
             f".param fclk={fclk:.6g}",
             "vphi phi 0 dc 0 sin({vdd / 2} {vdd / 2} {fclk} 0 0 -90)",
             "vphib phib 0 dc {vdd} sin({vdd / 2} {vdd / 2} {fclk} 0 0 90)",
             "vvddp vddp 0 {(vdd + vth) / 2}",
             "vvssp vssp 0 {(vdd - vth) / 2}",
             "vvdd vdd 0 {vdd}",
             "",
             "* pattern and boost-like source of phase B",
             f"bdata data 0 v = pwl(time * {{fclk}}, {data_points(bits())})",
             "bsource y0 0 v = v(data) * max(v(phib), v(vddp)) + (1 - v(data)) * min(v(phi), v(vssp))",
             "bsource_n y0_n 0 v = (1 - v(data)) * max(v(phib), v(vddp)) + v(data) * min(v(phi), v(vssp))",
             "",
             "* held inputs, as outputs of either phase",
             "bhold_b true_b 0 v = max(v(phib), v(vddp))",
             "bhold_b_n false_b 0 v = min(v(phi), v(vssp))",
             "bhold_a true_a 0 v = max(v(phi), v(vddp))",
             "bhold_a_n false_a 0 v = min(v(phib), v(vssp))",
             ""]
    for stage in range(1, STAGES + 1):
        clocks = ("phi", "phib") if stage % 2 else ("phib", "phi")
        fan_in = "b" if stage % 2 else "a"
        pins = {pin: f"y{stage - 1}", f"{pin}_N": f"y{stage - 1}_n"}
        for other, level in side.items():
            pins[other] = f"{'true' if level else 'false'}_{fan_in}"
            pins[f"{other}_N"] = f"{'false' if level else 'true'}_{fan_in}"
        pins |= {"Y": f"y{stage}", "Y_N": f"y{stage}_n", "PHI": clocks[0], "PHI_B": clocks[1],
                 "VDDP": "vddp", "VSSP": "vssp", "VDD": "vdd", "VSS": "0"}
        lines.append(f"xstage{stage} {' '.join(pins[port] for port in gate.ports)} {name}")
        for output in (f"y{stage}", f"y{stage}_n"):
            for number_, width in enumerate(net.loads(name, pin), 1):
                lines.append(f"xload_{output}_{number_} vssp {output} vssp 0 sg13_lv_nmos w={width:g}u l={circuits.LENGTH:g}u")
            lines.append(f"cwire_{output} {output} 0 {net.wire_capacitance:.4g}")
        if stage == STAGES:
            for output in (f"y{stage}", f"y{stage}_n"):
                for number_, width in enumerate(input_widths(name, pin), 1):
                    lines.append(f"xnext_{output}_{number_} vssp {output} vssp 0 sg13_lv_nmos w={width:g}u l={circuits.LENGTH:g}u")
    lines += ["", f".tran {{1 / fclk / 100}} {{{cycles} / fclk}} 0 {{1 / fclk / 100}}", "", ".control", "run"]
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
    expected = {(stage, cycle) for stage in range(1, STAGES + 1) for cycle in range(LEAD, LEAD + len(PATTERN))}
    missing = sorted(expected - set(found))
    if missing:
        raise StaveError(f"no sample of stage {missing[0][0]} at cycle {missing[0][1]} ({len(missing)} missing)")
    return found


def expected(name, pin, stage, cycle):
    gate = circuits.GATES[name]
    side = sensitising(gate, pin)[0]
    value = bits()[cycle]
    for _ in range(stage):
        value = evaluate(gate.function, side | {pin: value})
    return value


@dataclasses.dataclass(frozen=True)
class Verdict:
    high: float
    low: float
    high_at: tuple
    low_at: tuple


def judge(name, pin, found, vphi):
    """Least high and greatest low output at the boost peaks, as shares of Vphi, with where they were."""
    high, low = (math.inf, None), (-math.inf, None)
    for (stage, cycle), (y, y_n) in sorted(found.items()):
        value = expected(name, pin, stage, cycle)
        true, false = (y, y_n) if value else (y_n, y)
        if true / vphi < high[0]:
            high = (true / vphi, (stage, cycle))
        if false / vphi > low[0]:
            low = (false / vphi, (stage, cycle))
    return Verdict(high[0], low[0], high[1], low[1])


# runs

def run(name, pin, corner_name, fclk, header, netlist, folder, vphi, moves=None):
    netlist_text = netlist.read_text() if isinstance(netlist, Path) else netlist
    if moves:
        netlist_text = apply_offsets(netlist_text, name, moves)
    text = simulate(deck(name, pin, corner_name, fclk, header, [netlist_text]), folder, minutes=MINUTES)
    verdict = judge(name, pin, samples(text), vphi)
    lines = [f"{name} input {pin} at {corner_name}, {fclk / 1e6:g} MHz",
             f"least high {verdict.high:.4f} of Vphi at stage {verdict.high_at[0]}, cycle {verdict.high_at[1]}",
             f"greatest low {verdict.low:.4f} of Vphi at stage {verdict.low_at[0]}, cycle {verdict.low_at[1]}", ""]
    write_file(Path(folder) / "chain.txt", "\n".join(lines))
    return verdict


def local_header(corner_):
    vth = thresholds()[corner_.name]
    return [*model_lines(corner_), f".temp {corner_.temp:g}", f".param vdd={corner_.vphi:g} vth={vth:g}"]


def worst(verdicts):
    return Verdict(min(verdict.high for verdict in verdicts), max(verdict.low for verdict in verdicts),
                   min(verdicts, key=lambda verdict: verdict.high).high_at,
                   max(verdicts, key=lambda verdict: verdict.low).low_at)


def chain(name, pin, corner_name, fclk, header, netlist, folder, vphi, offset):
    """The worst of one run without offsets, or of the two runs with offsets against each decision."""
    if not offset:
        return run(name, pin, corner_name, fclk, header, netlist, Path(folder) / "nominal", vphi)
    coefficients = mismatch()
    return worst([run(name, pin, corner_name, fclk, header, netlist, Path(folder) / f"against_{value}", vphi,
                      offsets(name, pin, value, coefficients)) for value in (1, 0)])


def under_signoff(name, pin, offset):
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
    return chain(name, pin, corner_name, fclk, header, netlist, folder, vphi, offset)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stave.chain",
                                     description="six-stage chain of a Boost gate on its heaviest array net")
    parser.add_argument("cell")
    parser.add_argument("--input", help="the input that carries the pattern (default: every input in turn)")
    parser.add_argument("--offset", action="store_true", help="4 sigma offsets against each decision")
    parser.add_argument("--corners", default="typ,slow")
    parser.add_argument("--fclk", type=float, help="phi frequency in Hz (default: the floor of each corner)")
    parser.add_argument("--extracted", default=str(BUILD / "extracted"), help="folder of CELL.spice")
    parser.add_argument("--signoff", action="store_true", help="run one corner as a [[bench]] command of signoff")
    arguments = parser.parse_args(argv)
    try:
        if arguments.cell not in circuits.GATES:
            raise StaveError(f"{arguments.cell} is no Boost gate")
        gate = circuits.GATES[arguments.cell]
        pins = [arguments.input] if arguments.input else list(gate.inputs)
        if any(pin not in gate.inputs for pin in pins):
            raise StaveError(f"{arguments.cell} has no input {arguments.input}")
        if arguments.signoff:
            verdict = under_signoff(arguments.cell, pins[0], arguments.offset)
            print(f"high = {verdict.high:.5f}")
            print(f"low = {verdict.low:.5f}")
            return 0
        netlist = Path(arguments.extracted) / f"{arguments.cell}.spice"
        if not netlist.is_file():
            raise StaveError(f"no netlist {netlist}; run stave cell {arguments.cell} first")
        for corner_ in corner_list(arguments.corners):
            fclk = arguments.fclk or FLOOR[corner_.name]
            for pin in pins:
                folder = BUILD / "chain" / arguments.cell / f"{pin}_{corner_.name}_{fclk / 1e6:g}"
                verdict = chain(arguments.cell, pin, corner_.name, fclk, local_header(corner_), netlist, folder,
                                corner_.vphi, arguments.offset)
                print(f"{arguments.cell} {pin} {corner_.name} {fclk / 1e6:g} MHz{' offsets' * arguments.offset}: "
                      f"high {verdict.high:.4f} (stage {verdict.high_at[0]}, cycle {verdict.high_at[1]}), "
                      f"low {verdict.low:.4f} (stage {verdict.low_at[0]}, cycle {verdict.low_at[1]})", flush=True)
    except StaveError as error:
        print(f"stave: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
