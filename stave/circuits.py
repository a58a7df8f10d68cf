import dataclasses
from pathlib import Path

from .corners import BUILD, StaveError, write_file

RAILS = ("PHI", "PHI_B", "VDDP", "VSSP", "VDD", "VSS")
LENGTH = 0.13


def series(*parts):
    return ("series", parts)


def parallel(*parts):
    return ("parallel", parts)


@dataclasses.dataclass(frozen=True)
class Gate:
    """A Boost gate: two separate pull-down networks, header, footer and boost stage.

    `true_network` pulls Y_N down when the function is true; `false_network` pulls Y down
    when it is false. Each is a series-parallel tree of input literals.
    """
    name: str
    function: str
    inputs: tuple
    true_network: object
    false_network: object
    tree_width: float
    footer_width: float
    header_width: float = 0.40
    boost_p_width: float = 0.60
    boost_n_width: float = 0.50

    @property
    def ports(self):
        data = [port for name in self.inputs for port in (name, f"{name}_N")]
        return (*data, "Y", "Y_N", *RAILS)


@dataclasses.dataclass(frozen=True)
class Entry(Gate):
    """A Boost gate behind a static inverter on VDD, so that a static input enters dual rail.

    The input's complement is an internal net of the cell, not a port.
    """
    inverter_p_width: float = 1.2
    inverter_n_width: float = 0.8

    @property
    def ports(self):
        return (*self.inputs, "Y", "Y_N", *RAILS)

    @property
    def core(self):
        """The Boost part alone, as a gate whose inputs come with their complements."""
        return Gate(**{field.name: getattr(self, field.name) for field in dataclasses.fields(Gate)})


@dataclasses.dataclass(frozen=True)
class Plain:
    """A slice with no transistors: its rails and wells, and its own metal."""
    name: str

    @property
    def ports(self):
        return RAILS


class Tap(Plain):
    pass


class End(Plain):
    pass


class ClockStrap(Plain):
    pass


GATES = {
    "boost_buf": Gate("boost_buf", "A", ("A",), "A", "A_N", tree_width=1.0, footer_width=2.6,
                      header_width=0.8, boost_p_width=1.5, boost_n_width=1.2),
    "boost_buf_2": Gate("boost_buf_2", "A", ("A",), "A", "A_N", tree_width=2.4, footer_width=12.0,
                        header_width=1.6, boost_p_width=5.0, boost_n_width=4.0),
    "boost_pp": Gate("boost_pp", "A & B", ("A", "B"), series("A", "B"), parallel("A_N", "B_N"),
                     tree_width=2.6, footer_width=12.0, header_width=1.3, boost_p_width=4.0, boost_n_width=3.0),
    "boost_xor2": Gate("boost_xor2", "A ^ B", ("A", "B"),
                       parallel(series("A", "B_N"), series("A_N", "B")),
                       parallel(series("A", "B"), series("A_N", "B_N")),
                       tree_width=3.0, footer_width=14.0, header_width=1.5, boost_p_width=4.0, boost_n_width=3.0),
    "boost_maj3": Gate("boost_maj3", "(A & B) | (A & C) | (B & C)", ("A", "B", "C"),
                       parallel(series("A", "B"), series("C", parallel("A", "B"))),
                       parallel(series("A_N", "B_N"), series("C_N", parallel("A_N", "B_N"))),
                       tree_width=2.6, footer_width=12.0, header_width=1.3, boost_p_width=4.0, boost_n_width=3.0),
}
ENTRIES = {
    "boost_s2d": Entry("boost_s2d", "D", ("D",), "D", "D_N", tree_width=2.4, footer_width=12.0,
                       header_width=1.6, boost_p_width=5.0, boost_n_width=4.0,
                       inverter_p_width=1.2, inverter_n_width=0.8),
}
TAPS = {"slice_tap": Tap("slice_tap")}
PLAIN = {**TAPS, "slice_end": End("slice_end"), "slice_clkstrap": ClockStrap("slice_clkstrap")}
CELLS = {**GATES, **ENTRIES, **PLAIN}


def complement(spec, pin):
    """The complement port of a dual-rail input, or None where the cell takes the input single-rail."""
    name = f"{pin}_N"
    return name if name in spec.ports else None


def cell(name):
    if name not in CELLS:
        raise StaveError(f"unknown cell {name!r}; the cells are {', '.join(CELLS)}")
    return CELLS[name]


def literals(network):
    if isinstance(network, str):
        return [network]
    return [name for part in network[1] for name in literals(part)]


def devices(gate):
    """(name, kind, drain, gate, source, bulk, width) for every transistor of a Boost gate."""
    found = []

    def place(network, top, bottom, prefix, counter):
        if isinstance(network, str):
            counter[0] += 1
            found.append((f"{prefix}{counter[0]}", "nmos", top, network, bottom, "VSS", gate.tree_width))
            return
        kind, parts = network
        if kind == "parallel":
            for part in parts:
                place(part, top, bottom, prefix, counter)
            return
        nodes = [top] + [f"{prefix.lower()}n{counter[0] + index + 1}" for index in range(len(parts) - 1)] + [bottom]
        for part, upper, lower in zip(parts, nodes, nodes[1:]):
            place(part, upper, lower, prefix, counter)

    for output, network in (("Y_N", gate.true_network), ("Y", gate.false_network)):
        suffix = output.lower()
        foot = f"foot_{suffix}"
        place(network, output, foot, f"tree_{suffix}_", [0])
        found.append((f"footer_{suffix}", "nmos", foot, "PHI_B", "VSSP", "VSS", gate.footer_width))
        found.append((f"header_{suffix}", "pmos", output, "PHI", "VDDP", "VDDP", gate.header_width))
    for output, other in (("Y", "Y_N"), ("Y_N", "Y")):
        suffix = output.lower()
        found.append((f"boost_p_{suffix}", "pmos", output, other, "PHI", "VDDP", gate.boost_p_width))
        found.append((f"boost_n_{suffix}", "nmos", output, other, "PHI_B", "VSS", gate.boost_n_width))
    if isinstance(gate, Entry):
        for name in gate.inputs:
            found.append((f"inverter_p_{name.lower()}", "pmos", f"{name}_N", name, "VDD", "VDD", gate.inverter_p_width))
            found.append((f"inverter_n_{name.lower()}", "nmos", f"{name}_N", name, "VSS", "VSS", gate.inverter_n_width))
    return found


def circuit(name):
    """The PDKMaster circuit of a cell."""
    from c4m.pdk import ihpsg13g2 as kit

    spec = cell(name)
    circuit_ = kit.cktfab.new_circuit(name=name)
    nets = {port: [] for port in spec.ports}
    if isinstance(spec, Gate):
        primitives = kit.tech.primitives
        kinds = {"nmos": primitives["sg13g2_lv_nmos"], "pmos": primitives["sg13g2_lv_pmos"]}
        for device, kind, drain, gate_, source, bulk, width in devices(spec):
            instance = circuit_.instantiate(kinds[kind], name=device, w=width, l=LENGTH)
            for port, net in (("sourcedrain1", drain), ("gate", gate_), ("sourcedrain2", source), ("bulk", bulk)):
                nets.setdefault(net, []).append(instance.ports[port])
    for net, children in nets.items():
        circuit_.new_net(name=net, external=net in spec.ports, childports=children)
    return circuit_


def netlist(name):
    """SPICE text of a cell's schematic, with the ports in the cell's own order."""
    from c4m.pdk.ihpsg13g2.spice import netlistfab

    spec = cell(name)
    lines = netlistfab.export_circuit(circuit(name)).strip().splitlines()
    if not lines or not lines[0].lower().startswith(".subckt"):
        raise StaveError(f"PDKMaster wrote no subcircuit for {name}")
    body = [line for line in lines[1:] if not line.lower().startswith(".ends")]
    return "\n".join([f"* {name}: written by stave.circuits from its PDKMaster circuit",
                      f".subckt {name} {' '.join(spec.ports)}", *body, f".ends {name}", ""])


def write_netlist(name, folder=BUILD / "spice"):
    return write_file(Path(folder) / f"{name}.spice", netlist(name))


def transistors(text):
    """(name, model, drain, gate, source, bulk) of every transistor line of a SPICE netlist."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        if words[0][0] not in "XxMm":
            continue
        if len(words) < 6:
            raise StaveError(f"line {number}: a transistor needs four nodes and a model: {line.strip()}")
        found.append((words[0], words[5].lower(), *words[1:5]))
    return found


def joined_outputs(text, outputs=("Y", "Y_N"), rails=RAILS):
    """Nodes that both outputs reach through nMOS channels, rails excluded; empty when the networks are apart."""
    devices_ = [device for device in transistors(text) if "nmos" in device[1]]
    if not devices_:
        raise StaveError("the netlist holds no nMOS transistor")
    reached = []
    for output in outputs:
        seen, todo = {output}, [output]
        while todo:
            node = todo.pop()
            for _, _, drain, _, source, _ in devices_:
                for here, there in ((drain, source), (source, drain)):
                    if here == node and there not in seen and there not in rails:
                        seen.add(there)
                        todo.append(there)
        if seen == {output}:
            raise StaveError(f"no pull-down network reaches {output}")
        reached.append(seen)
    return reached[0] & reached[1]
