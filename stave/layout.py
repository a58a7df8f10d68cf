import dataclasses
import functools
import heapq
import itertools
import os
import random
import re
from pathlib import Path

from . import circuits, template as tp
from .corners import ROOT, StaveError

LOWER, PMOS, UPPER = "lower", "pmos", "upper"
METAL1, METAL2 = 1, 2
DATA_OUTPUTS = ("Y", "Y_N")

# sidewall coupling to a neighbour one track away, in units of a lone wire's own capacitance
COUPLING = {METAL1: 1.7, METAL2: 3.0}

# an input's wiring is loaded onto its driver once for each of the gates that it drives
FANOUT = 4


@dataclasses.dataclass
class Rect:
    layer: str
    left: float
    bottom: float
    right: float
    top: float
    net: str = None

    def grown(self, margin):
        return Rect(self.layer, self.left - margin, self.bottom - margin, self.right + margin, self.top + margin, self.net)

    def overlaps(self, other):
        return self.left < other.right and other.left < self.right and self.bottom < other.top and other.bottom < self.top


@dataclasses.dataclass
class Slice:
    """A drawn slice: its size, the shapes of each port and the other metal, and its PDKMaster layout."""
    name: str
    width: float
    height: float
    pins: dict
    directions: dict
    shapes: list
    layout: object = None
    circuit: object = None


# series-parallel networks as diffusion strings

def oriented(network, top, bottom, leaves):
    """The tree's devices as a walk from top to bottom: (device, from node, to node)."""
    if isinstance(network, str):
        device = next(leaves)
        if device[3] != network:
            raise StaveError(f"device {device[0]} has gate {device[3]}, the network expects {network}")
        return [(device, device[2], device[4])]
    kind, parts = network
    if kind == "series":
        return [step for part in parts for step in oriented(part, None, None, leaves)]
    walk = []
    for index, part in enumerate(parts):
        branch = oriented(part, None, None, leaves)
        walk += reversed_walk(branch) if index % 2 else branch
    return walk


def reversed_walk(walk):
    return [(device, end, start) for device, start, end in reversed(walk)]


def segments(walk):
    """Split a walk into diffusion strings wherever two neighbours share no node."""
    found = [[walk[0]]]
    for step in walk[1:]:
        if step[1] == found[-1][-1][2]:
            found[-1].append(step)
        else:
            found.append([step])
    return found


def trails(walk):
    """The same devices as few diffusion strings as the row's graph allows (Euler trails)."""
    adjacency, order = {}, []
    for number, (_, start, end) in enumerate(walk):
        for node, other in ((start, end), (end, start)):
            if node not in adjacency:
                adjacency[node] = []
                order.append(node)
            adjacency[node].append((number, other))
    odd = [node for node in order if len(adjacency[node]) % 2]
    steps = list(walk)
    for first, second in zip(odd[::2], odd[1::2]):
        steps.append((None, first, second))
        adjacency[first].append((len(steps) - 1, second))
        adjacency[second].append((len(steps) - 1, first))
    used, pointer, stack, circuit = set(), {node: 0 for node in adjacency}, [(odd[0] if odd else order[0], None)], []
    while stack:
        node, edge = stack[-1]
        while pointer[node] < len(adjacency[node]) and adjacency[node][pointer[node]][0] in used:
            pointer[node] += 1
        if pointer[node] == len(adjacency[node]):
            circuit.append(stack.pop())
        else:
            number, other = adjacency[node][pointer[node]]
            used.add(number)
            stack.append((other, number))
    circuit.reverse()
    found = []
    for (start, _), (end, number) in zip(circuit, circuit[1:]):
        if steps[number][0] is not None:
            found.append((steps[number][0], start, end))
    return found


def row_walks(gate, limit=tp.NMOS_MAX, euler=False):
    """The device walks of the lower nMOS row (Y side), the pMOS row and the upper nMOS row (Y_N side)."""
    found = {device[0]: device for device in circuits.devices(gate)}
    walks = {}
    for row, output, network in ((LOWER, "Y", gate.false_network), (UPPER, "Y_N", gate.true_network)):
        suffix = output.lower()
        tree = iter(device for name, device in found.items() if re.fullmatch(rf"tree_{suffix}_\d+", name))
        boost = found[f"boost_n_{suffix}"]
        footer = found[f"footer_{suffix}"]
        walk = [(boost, boost[4], boost[2])] + oriented(network, output, f"foot_{suffix}", tree) + [(footer, footer[2], footer[4])]
        walks[row] = trails(folded(walk, limit)) if euler else folded(walk, limit)
    walks[PMOS] = folded([(found["boost_p_y"], "PHI", "Y"), (found["header_y"], "Y", "VDDP"),
                          (found["header_y_n"], "VDDP", "Y_N"), (found["boost_p_y_n"], "Y_N", "PHI")], tp.PMOS_MAX)
    return walks


def fingers(width, limit):
    """Finger widths on the 0.01 um grid that add up to the device width, none above the limit."""
    count = int(width / limit - 1e-9) + 1
    hundredths = int(round(width * 100))
    return [(hundredths // count + (index < hundredths % count)) / 100 for index in range(count)]


def folded(walk, limit):
    """A device wider than the row is drawn as fingers that walk back and forth between its two nodes."""
    found = []
    for device, start, end in walk:
        for index, width in enumerate(fingers(device[6], limit)):
            finger = (*device[:6], width)
            found.append((finger, start, end) if index % 2 == 0 else (finger, end, start))
    return found


# columns

@dataclasses.dataclass
class Place:
    row: str
    items: list  # ("diffusion", node, column, contacted, segment) and ("gate", device, column)


def columns(walk, row, ports, compact=True):
    """Columns of a row's diffusion and gates. Gates of equal width around an uncontacted node sit one column apart."""
    counts = {}
    for part in segments(walk):
        for node in [part[0][1]] + [step[2] for step in part]:
            counts[node] = counts.get(node, 0) + 1
    items, start = [], 0
    for number, part in enumerate(segments(walk)):
        nodes = [part[0][1]] + [step[2] for step in part]
        gate_column = None
        for index, node in enumerate(nodes):
            contacted = index in (0, len(nodes) - 1) or node in ports or counts[node] > 1
            if index == 0:
                place = start
            elif contacted:
                place = gate_column + 1
            else:
                step = 1 if compact and abs(part[index - 1][0][6] - part[index][0][6]) < 1e-9 else 2
                place = gate_column + step / 2
            items.append(("diffusion", node, place, contacted, number))
            if index < len(part):
                gate_column = place + 1 if contacted else gate_column + 2 * (place - gate_column)
                items.append(("gate", part[index][0], int(gate_column)))
        start = place + 2
    return Place(row, items)


def shifted(place, offset):
    return Place(place.row, [(*item[:2], item[2] + offset, *item[3:]) for item in place.items])


def reversed_place(place):
    last = max(item[2] for item in place.items)
    return Place(place.row, [(*item[:2], last - item[2], *item[3:]) for item in place.items])


def first_column(place, node):
    return next((item[2] for item in place.items if item[0] == "diffusion" and item[1] == node and item[3]), None)


def arrangement(gate, limit=tp.NMOS_MAX, compact=True, euler=False):
    """Columns of the three rows, with the outputs of the nMOS rows over those of the pMOS row where it fits."""
    ports = set(gate.ports)
    walks = row_walks(gate, limit, euler)
    pmos = columns(walks[PMOS], PMOS, ports)
    best = None
    pmos_end = max(item[2] for item in pmos.items)

    def offsets(place, output):
        low, high = min(item[2] for item in place.items), max(item[2] for item in place.items)
        return [first_column(pmos, output) - first_column(place, output), -low, pmos_end - high]

    for flip_lower, flip_upper in itertools.product((False, True), repeat=2):
        lower = columns(walks[LOWER], LOWER, ports, compact)
        upper = columns(walks[UPPER], UPPER, ports, compact)
        lower = reversed_place(lower) if flip_lower else lower
        upper = reversed_place(upper) if flip_upper else upper
        for lower_offset, upper_offset in itertools.product(offsets(lower, "Y"), offsets(upper, "Y_N")):
            rows = [shifted(lower, lower_offset), pmos, shifted(upper, upper_offset)]
            low = min(item[2] for place in rows for item in place.items)
            rows = [shifted(place, -low) for place in rows]
            span = max(item[2] for place in rows for item in place.items)
            if best is None or span < best[0]:
                best = (span, rows)
    return {place.row: place for place in best[1]}


# router

class Grid:
    """Owners of the routing nodes (column, track) on Metal1 and Metal2, and the wiring laid on them."""

    def __init__(self, columns_count):
        self.columns = columns_count
        self.owner = {METAL1: {}, METAL2: {}}
        self.blocked = {}
        self.pads = {}
        self.vias = {}
        self.rail_vias = []
        self.edges = []

    def inside(self, k, j):
        return 0 <= k < self.columns and 1 <= j <= tp.TRACKS - 1


# drawing

class Drawer:
    def __init__(self, name):
        from c4m.pdk import ihpsg13g2 as kit
        from pdkmaster.technology import geometry

        self.kit, self.geometry = kit, geometry
        self.primitives = kit.tech.primitives
        self.circuit = circuits.circuit(name)
        self.name = name
        self.rects = []
        self.layout = None

    def start(self, width):
        box = self.geometry.Rect(left=0.0, bottom=0.0, right=width, top=tp.HEIGHT)
        self.layouter = self.kit.layoutfab.new_circuitlayouter(circuit=self.circuit, boundary=box)
        self.layout = self.layouter.layout
        self.width = width

    def net(self, name):
        return self.circuit.nets[name] if name in self.circuit.nets.keys() else None

    def rect(self, layer, left, bottom, right, top, net=None):
        snap = lambda value: round(round(value / tp.GRID) * tp.GRID, 3)
        shape = Rect(layer, snap(left), snap(bottom), snap(right), snap(top), net)
        self.rects.append(shape)
        if self.layout is not None:
            self.layout.add_shape(layer=self.primitives[layer], net=self.net(net) if net else None,
                                  shape=self.geometry.Rect(left=shape.left, bottom=shape.bottom, right=shape.right, top=shape.top))
        return shape


def active_span(row, width):
    if row == LOWER:
        return tp.NMOS_OFFSET, tp.NMOS_OFFSET + width
    if row == UPPER:
        return tp.HEIGHT - tp.NMOS_OFFSET - width, tp.HEIGHT - tp.NMOS_OFFSET
    return tp.PMOS_CENTRE - width / 2, tp.PMOS_CENTRE + width / 2


def plan(name):
    """Place the devices, gate contacts and pins of a Boost gate, route it and return its drawn slice."""
    gate = circuits.cell(name)
    if not isinstance(gate, circuits.Gate):
        raise StaveError(f"{name} is no Boost gate")
    shared = circuits.joined_outputs(circuits.netlist(name))
    if shared:
        raise StaveError(f"the two networks of {name} share {', '.join(sorted(shared))}")
    for device in circuits.devices(gate):
        if device[6] < tp.MIN_WIDTH - 1e-9:
            raise StaveError(f"{name}/{device[0]} is {device[6]} um wide, under the {tp.MIN_WIDTH} um that the kit allows")
    found, failure, tried = [], None, set()
    for limit, compact, euler in itertools.product(tp.FINGER_LIMITS, (True, False), (False, True)):
        rows = arrangement(gate, limit, compact, euler)
        key = repr(sorted((row, place.items) for row, place in rows.items()))
        if key in tried:
            continue
        tried.add(key)
        span = max(item[2] for place in rows.values() for item in place.items)
        width = tp.sites_for(2 * tp.EDGE + span * tp.COLUMN) * tp.SITE_WIDTH
        if found and width > narrowest(found).width:
            continue
        for extra in range(3):
            for attempt, coupled in [(attempt, True) for attempt in range(ATTEMPTS)] + [(attempt, False) for attempt in range(3)]:
                try:
                    found.append(draw_gate(gate, rows, round(width + extra * tp.SITE_WIDTH, 3), attempt, coupled))
                except RoutingError as error:
                    failure = error
            if found and narrowest(found).width <= width + extra * tp.SITE_WIDTH + 1e-9:
                break
    if not found:
        raise StaveError(f"{name} could not be drawn: {failure}")
    return narrowest(found)


def narrowest(drawn):
    """The narrowest of several drawings of one cell, and of equal ones the one with least wiring load."""
    if not drawn:
        raise StaveError("no drawing to choose from")
    return min(drawn, key=lambda one: (one.width, round(wiring_load(one), 3), round(signal_metal(one), 3)))


def wiring_load(drawn):
    """Grid places of the data ports on Metal1 and Metal2, each with the coupling to other nets next to it."""
    columns_count = int(round((drawn.width - 2 * tp.EDGE) / tp.COLUMN)) + 1
    occupied = {}
    for shape in drawn.shapes:
        if shape.layer not in ("Metal1", "Metal2") or not shape.net:
            continue
        layer = METAL1 if shape.layer == "Metal1" else METAL2
        for k in range(columns_count):
            if shape.left <= tp.column_x(k) <= shape.right:
                for j in range(tp.TRACKS + 1):
                    if shape.bottom <= tp.track_y(j) <= shape.top:
                        occupied.setdefault((layer, k, j), set()).add(shape.net)
    weights = {"INPUT": FANOUT, "OUTPUT": 1}
    total = 0.0
    for (layer, k, j), nets in occupied.items():
        for net in nets:
            if drawn.directions.get(net) not in weights:
                continue
            neighbours = set()
            for step_k, step_j in ((-1, 0), (1, 0), (0, -1), (0, 1)):
                neighbours |= occupied.get((layer, k + step_k, j + step_j), set())
            total += weights[drawn.directions[net]] * (1 + COUPLING[layer] * len(neighbours - {net}))
    return total


def signal_metal(drawn):
    """Metal1 and Metal2 area on every net but the rails, in um2."""
    return sum((shape.right - shape.left) * (shape.top - shape.bottom) for shape in drawn.shapes
               if shape.layer in ("Metal1", "Metal2") and shape.net and shape.net not in circuits.RAILS)


ATTEMPTS = 10


class RoutingError(Exception):
    pass


def draw_gate(gate, rows, width, attempt, coupled=True):
    drawer = Drawer(gate.name)
    drawer.start(width)
    count = int(round((width - 2 * tp.EDGE) / tp.COLUMN)) + 1
    while tp.column_x(count - 1) > width - tp.EDGE + 1e-9:
        count -= 1
    grid = Grid(count)
    primitives = drawer.primitives
    actives, polys, terminals, own_poly = [], [], {}, {}

    def terminal(net, nodes):
        terminals.setdefault(net, []).append(set(nodes))

    # devices and diffusion
    for row, place in rows.items():
        gates = {item[2]: item[1] for item in place.items if item[0] == "gate"}
        for number, item in enumerate(place.items):
            if item[0] == "gate":
                device, column = item[1], item[2]
                sides = []
                for side in (place.items[number - 1], place.items[number + 1]):
                    away = 1 if side[2] > column else -1
                    sides.append(tp.column_x(side[2]) + away * tp.CONTACT_REACH * side[3])
                sides.sort()
                bottom, top = active_span(row, device[6])
                x = tp.column_x(column)
                instance = drawer.circuit.instances[device[0]]
                portnets = {port.name: net for net in drawer.circuit.nets for port in net.childports if port.inst == instance}
                drawer.layout.add_primitive(prim=instance.prim, x=x, y=(bottom + top) / 2, portnets=portnets,
                                            w=device[6], l=instance.params["l"])
                actives.append(drawer.rect("Activ", sides[0], bottom, sides[1], top))
                own_poly[(row, column)] = Rect("GatPoly", x - tp.GATE_HALF, bottom - tp.POLY_EXTENSION, x + tp.GATE_HALF, top + tp.POLY_EXTENSION)
                polys.append(own_poly[(row, column)])
        for item in place.items:
            if item[0] != "diffusion" or not item[3]:
                continue
            _, node, column, _, _ = item
            near = [gates[column + step][6] for step in (-1, 1) if column + step in gates]
            height = max(max(near), tp.CONTACT_ACTIVE)
            bottom, top = active_span(row, height)
            x = tp.column_x(column)
            drawer.layouter.add_wire(net=drawer.net(node), wire=primitives["Cont"], x=x, y=(bottom + top) / 2,
                                     bottom=primitives["Activ"], bottom_height=height)
            actives.append(Rect("Activ", x - tp.CONTACT_REACH, bottom, x + tp.CONTACT_REACH, top))
            strip_bottom, strip_top = bottom + tp.STRIP_INSET, top - tp.STRIP_INSET
            if strip_top - strip_bottom < tp.METAL1_MIN_LENGTH:
                middle = (bottom + top) / 2
                strip_bottom, strip_top = middle - tp.METAL1_MIN_LENGTH / 2, middle + tp.METAL1_MIN_LENGTH / 2
            nodes = [j for j in range(tp.TRACKS + 1) if strip_bottom - 1e-9 <= tp.track_y(j) <= strip_top + 1e-9]
            if not nodes:
                nearest = min(range(1, tp.TRACKS), key=lambda j: abs(tp.track_y(j) - (bottom + top) / 2))
                strip_bottom = min(strip_bottom, tp.track_y(nearest) - tp.METAL1_HALF)
                strip_top = max(strip_top, tp.track_y(nearest) + tp.METAL1_HALF)
                nodes = [nearest]
            drawer.rect("Metal1", x - tp.METAL1_HALF, strip_bottom, x + tp.METAL1_HALF, strip_top, node)
            for j in range(1, tp.TRACKS):
                y = tp.track_y(j)
                if j in nodes:
                    grid.owner[METAL1][(column, j)] = node
                elif y - tp.VIA1_LANDING[1] / 2 < strip_top + tp.METAL1_SPACE and y + tp.VIA1_LANDING[1] / 2 > strip_bottom - tp.METAL1_SPACE:
                    grid.blocked[(column, j)] = node
            terminal(node, [(METAL1, column, j) for j in nodes])

    # gate contacts: fingers of one device share a poly bridge and one contact, and so does
    # a gate over a gate of the same net in the next row
    gates = {(row, item[2]): item[1] for row, place in rows.items() for item in place.items if item[0] == "gate"}
    units, taken = [], set()
    for (row, column), device in sorted(gates.items(), key=lambda entry: (entry[0][1], entry[0][0])):
        for first, second, track in ((LOWER, PMOS, max(tp.GATE_TRACKS[LOWER])), (PMOS, UPPER, min(tp.GATE_TRACKS[UPPER]))):
            other = gates.get((second, column))
            if row == first and other and other[3] == device[3] and not {(first, column), (second, column)} & taken:
                if not any(gates.get((place, column + step), ("",))[0] in (device[0], other[0])
                           for place in (first, second) for step in (-2, 2)):
                    units.append(([(first, column, device), (second, column, other)], [(track, column)]))
                    taken |= {(first, column), (second, column)}
    for (row, column), device in sorted(gates.items(), key=lambda entry: (entry[0][1], entry[0][0])):
        if (row, column) in taken:
            continue
        members = [(row, column, device)]
        while True:
            following = next(((row, members[-1][1] + step) for step in (1, 2) if (row, members[-1][1] + step) in gates), None)
            if following is None or following in taken or gates[following][0] != device[0]:
                break
            members.append((row, following[1], gates[following]))
        taken |= {(row, member[1]) for member in members}
        tracks = list(tp.GATE_TRACKS[row])
        if row == LOWER or row == UPPER and device[3] not in ("Y", "Y_N", "PHI_B"):
            tracks.sort(reverse=True)
        elif row == UPPER:
            tracks.sort()
        if attempt % 3 == 2 and row != PMOS or attempt % 2 and row == PMOS:
            tracks = tracks[::-1]
        middle = members[len(members) // 2][1]
        places = sorted({member[1] for member in members}, key=lambda place: abs(place - middle))
        units.append((members, [(track, place) for track in tracks for place in places]))
    if attempt:
        random.Random(attempt).shuffle(units)
    units.sort(key=lambda unit: (len({member[0] for member in unit[0]}) == 1, unit[0][0][0] != PMOS))

    for members, choices in units:
        net = members[0][2][3]
        mine = [own_poly[(row, column)] for row, column, _ in members]
        others = [poly for poly in polys if all(poly is not own for own in mine)]
        for track, place in choices:
            x, y = tp.column_x(place), tp.track_y(track)
            pad = Rect("GatPoly", x - tp.POLY_PAD_HALF, y - tp.POLY_PAD_HALF, x + tp.POLY_PAD_HALF, y + tp.POLY_PAD_HALF)
            reaches = []
            if len({row for row, _, _ in members}) > 1:
                (_, column, lower_device), (second, _, upper_device) = members
                reaches.append(Rect("GatPoly", x - tp.GATE_HALF, active_span(members[0][0], lower_device[6])[1], x + tp.GATE_HALF,
                                    active_span(second, upper_device[6])[0]))
                checked = []
            else:
                for row, column, device in members:
                    bottom, top = active_span(row, device[6])
                    column_x = tp.column_x(column)
                    if y > top:
                        reaches.append(Rect("GatPoly", column_x - tp.GATE_HALF, top + tp.POLY_EXTENSION, column_x + tp.GATE_HALF, y + tp.GATE_HALF))
                    else:
                        reaches.append(Rect("GatPoly", column_x - tp.GATE_HALF, y - tp.GATE_HALF, column_x + tp.GATE_HALF, bottom - tp.POLY_EXTENSION))
                if len(members) > 1:
                    reaches.append(Rect("GatPoly", tp.column_x(members[0][1]) - tp.GATE_HALF, y - tp.GATE_HALF,
                                        tp.column_x(members[-1][1]) + tp.GATE_HALF, y + tp.GATE_HALF))
                checked = reaches
            if (place, track) in grid.owner[METAL1] or (place, track) in grid.blocked:
                continue
            if any(shape.overlaps(pad.grown(tp.POLY_ACTIVE_SPACE)) or any(shape.overlaps(reach.grown(tp.POLY_ACTIVE_SPACE)) for reach in checked) for shape in actives):
                continue
            if any(shape.overlaps(pad.grown(tp.POLY_SPACE)) or any(shape.overlaps(reach.grown(tp.POLY_SPACE)) for reach in reaches) for shape in others):
                continue
            break
        else:
            raise RoutingError(f"no room for the gate contact of {members[0][2][0]}")
        polys.append(pad)
        for reach in reaches:
            polys.append(reach)
            if reach.top > reach.bottom:
                drawer.rect("GatPoly", reach.left, reach.bottom, reach.right, reach.top, net)
        drawer.layouter.add_wire(net=drawer.net(net), wire=primitives["Cont"], x=x, y=y, bottom=primitives["GatPoly"])
        grid.owner[METAL1][(place, track)] = net
        grid.pads[(place, track)] = net
        terminal(net, [(METAL1, place, track)])

    inputs = [port for port in gate.ports if port not in circuits.RAILS and port not in DATA_OUTPUTS]
    pin_shapes = {}

    # pins, then routing
    order = sorted(inputs, key=lambda port: sum(k for nodes in terminals[port] for _, k, _ in nodes) / len(terminals[port]))
    for port in order + list(DATA_OUTPUTS):
        pin_shapes[port] = [choose_pin(grid, port, terminals, attempt)]
    weights = {port: FANOUT for port in inputs} | {port: 1 for port in DATA_OUTPUTS} if coupled else {}
    Router(grid, attempt, weights).run(terminals, set(gate.ports))

    # same-net neighbours are joined, to leave no notch between them
    done = {(net, *sorted([a, b])) for net, a, b in grid.edges}
    for layer in (METAL1, METAL2):
        for (k, j), net in list(grid.owner[layer].items()):
            for other in ((k + 1, j), (k, j + 1)):
                if grid.owner[layer].get(other) == net:
                    a, b = (layer, k, j), (layer, *other)
                    if (net, a, b) not in done:
                        grid.edges.append((net, a, b))
                        done.add((net, a, b))

    # wiring shapes
    for net, a, b in grid.edges:
        (layer, k1, j1), (_, k2, j2) = sorted([a, b])
        x1, x2, y1, y2 = tp.column_x(k1), tp.column_x(k2), tp.track_y(j1), tp.track_y(j2)
        if layer == METAL1 and j1 != j2:
            drawer.rect("Metal1", x1 - tp.VIA1_LANDING[0] / 2, y1 - tp.METAL1_HALF, x2 + tp.VIA1_LANDING[0] / 2, y2 + tp.METAL1_HALF, net)
        elif layer == METAL1:
            drawer.rect("Metal1", x1 - tp.METAL1_HALF, y1 - tp.METAL1_HALF, x2 + tp.METAL1_HALF, y2 + tp.METAL1_HALF, net)
        else:
            drawer.rect("Metal2", x1 - tp.METAL2_WIDTH / 2, y1 - tp.METAL2_WIDTH / 2, x2 + tp.METAL2_WIDTH / 2, y2 + tp.METAL2_WIDTH / 2, net)
    degree = {}
    for net, a, b in grid.edges:
        for node in (a, b):
            if node[0] == METAL2:
                degree[node] = degree.get(node, 0) + 1
    for (layer, k, j), count in degree.items():
        if count == 1:
            x, y = tp.column_x(k), tp.track_y(j)
            drawer.rect("Metal2", x - tp.METAL2_WIDTH / 2, y - tp.VIA2_LANDING[1] / 2, x + tp.METAL2_WIDTH / 2, y + tp.VIA2_LANDING[1] / 2, grid.owner[METAL2].get((k, j)))
    for (k, j), net in grid.vias.items():
        x, y = tp.column_x(k), tp.track_y(j)
        drawer.rect("Via1", x - tp.VIA_HALF, y - tp.VIA_HALF, x + tp.VIA_HALF, y + tp.VIA_HALF, net)
        drawer.rect("Metal1", x - tp.VIA1_LANDING[0] / 2, y - tp.VIA1_LANDING[1] / 2, x + tp.VIA1_LANDING[0] / 2, y + tp.VIA1_LANDING[1] / 2, net)
        drawer.rect("Metal2", x - tp.METAL2_WIDTH / 2, y - tp.VIA2_LANDING[1] / 2, x + tp.METAL2_WIDTH / 2, y + tp.VIA2_LANDING[1] / 2, net)
    for net, k, j in grid.rail_vias:
        x, y = tp.column_x(k), tp.track_y(j)
        drawer.rect("Via2", x - tp.VIA_HALF, y - tp.VIA_HALF, x + tp.VIA_HALF, y + tp.VIA_HALF, net)
        drawer.rect("Metal2", x - tp.METAL2_WIDTH / 2, y - tp.VIA2_LANDING[1] / 2, x + tp.METAL2_WIDTH / 2, y + tp.VIA2_LANDING[1] / 2, net)

    for port, shapes in pin_shapes.items():
        for shape in shapes:
            drawer.rect(*shape, port)
    return finish(drawer, gate.ports, pin_shapes, {port: "INPUT" for port in inputs} | {port: "OUTPUT" for port in DATA_OUTPUTS})


def choose_pin(grid, net, terminals, attempt):
    """A Metal2 pin on the net's fixed tracks, in the free column nearest to the net's contacts."""
    low, high = tp.OUTPUT_TRACKS if net in DATA_OUTPUTS else tp.INPUT_TRACKS
    places = [k for nodes in terminals[net] for _, k, _ in nodes]
    centre = sum(places) / len(places) + (0, 1, -1, 2, -2)[attempt % 5]
    def covers(k):
        return any(grid.owner[METAL1].get((k, j)) not in (None, net) for j in range(low - 1, high + 2))

    def crowded(k):
        return sum(grid.owner[METAL2].get((k + step, j)) not in (None, net) for step in (-1, 1) for j in range(low, high + 1))

    for k in sorted(range(grid.columns), key=lambda k: (covers(k), abs(k - centre) + crowded(k), k)):
        nodes = [(METAL2, k, j) for j in range(low - 1, high + 2)]
        if all(grid.owner[METAL2].get(node[1:]) is None for node in nodes):
            path = nodes[1:-1]
            for node in path:
                grid.owner[METAL2][node[1:]] = net
            grid.edges += [(net, first, second) for first, second in zip(path, path[1:])]
            terminals[net].append(set(path))
            x = tp.column_x(k)
            return ("Metal2", x - tp.METAL2_WIDTH / 2, tp.track_y(low) - tp.PIN_END, x + tp.METAL2_WIDTH / 2, tp.track_y(high) + tp.PIN_END)
    raise RoutingError(f"no free column for the pin {net}")


class Router:
    """Negotiated routing on the slice grid: nets may share a resource while their cost rises, until none do."""

    def __init__(self, grid, attempt, weights=None):
        self.grid, self.attempt, self.weights = grid, attempt, weights or {}
        self.fixed = {}
        for (k, j), net in grid.blocked.items():
            self.fixed[("1", k, j)] = net
        for (k, j), net in grid.owner[METAL1].items():
            self.fixed[("1", k, j)] = net
        for (k, j), net in grid.pads.items():
            self.fixed[("ve", k, j)] = self.fixed[("ve", k, j - 1)] = net
        for (k, j), net in grid.owner[METAL2].items():
            for resource in self.resources((METAL2, k, j)):
                self.fixed[resource] = net
        self.history, self.usage, self.pressure = {}, {}, 0.5
        self.routes = {}

    @staticmethod
    def resources(node):
        layer, k, j = node
        if layer == METAL1:
            return [("1", k, j)]
        if layer == METAL2:
            return [("2", k, j), ("2e", k, j), ("2e", k, j - 1)]
        return [("v", k, j), ("ve", k, j), ("ve", k, j - 1)]

    def price(self, net, node):
        total_history, sharing = 0.0, 0
        for resource in self.resources(node):
            owner = self.fixed.get(resource)
            if owner is not None and owner != net:
                return None
            total_history += self.history.get(resource, 0.0)
            sharing += sum(1 for other in self.usage.get(resource, ()) if other != net)
        return (1 + total_history + self.coupling(net, node)) * (1 + self.pressure * sharing)

    def coupling(self, net, node):
        """Cost of the other nets next to a node on its own layer, each at the weight of the heavier net of the pair."""
        layer, k, j = node
        if layer not in (METAL1, METAL2):
            return 0.0
        key = str(layer)
        neighbours = set()
        for step_k, step_j in ((-1, 0), (1, 0), (0, -1), (0, 1)):
            place = (key, k + step_k, j + step_j)
            owner = self.fixed.get(place)
            if layer == METAL1 and not 0 < place[2] < tp.TRACKS:
                owner = "VSS"
            neighbours |= {owner} if owner is not None else set(self.usage.get(place, ()))
        neighbours.discard(net)
        own = self.weights.get(net, 0)
        return COUPLING[layer] * sum(max(own, self.weights.get(other, 0)) for other in neighbours)

    def via_allowed(self, k, j):
        return j not in tp.RAIL_NEIGHBOURS and (k, j) not in self.grid.pads

    def search(self, net, sources, targets, rail=None):
        grid = self.grid
        queue, seen, count = [], {}, itertools.count()
        for node in sources:
            heapq.heappush(queue, (0.0, next(count), node, None))
        while queue:
            cost, _, node, before = heapq.heappop(queue)
            if node in seen:
                continue
            seen[node] = before
            if node[0] == "spare":
                path = [(METAL2, node[1], node[2])]
                node = before
                while node is not None:
                    path.append(node)
                    node = seen[node]
                return path[::-1], path[1]
            layer, k, j = node
            if before is not None and (node in targets or rail is not None and layer == METAL2 and j == rail and before[0] == METAL2):
                path = [node]
                while seen[path[-1]] is not None:
                    path.append(seen[path[-1]])
                return path[::-1], node if rail is not None and node not in targets else None
            if rail is not None and layer == METAL2 and j == rail and before is not None:
                for step in (-1, 1):
                    spare = (METAL2, k, j + step)
                    price = self.price(net, spare) if grid.inside(k, j + step) else None
                    if price is not None and spare not in seen:
                        heapq.heappush(queue, (cost + price, next(count), ("spare", k, j + step), node))
            for step_k, step_j, along in ((-1, 0, 1), (1, 0, 1), (0, -1, 2), (0, 1, 2)):
                step = (layer, k + step_k, j + step_j)
                if step in seen or not grid.inside(step[1], step[2]):
                    continue
                price = self.price(net, step)
                if price is not None:
                    heapq.heappush(queue, (cost + price * (1 if (along == 1) == (layer == METAL1) else 3), next(count), step, node))
            other = (METAL2 if layer == METAL1 else METAL1, k, j)
            if other not in seen and self.via_allowed(k, j):
                prices = [self.price(net, other), self.price(net, ("via", k, j))]
                if None not in prices:
                    heapq.heappush(queue, (cost + 2 * sum(prices), next(count), other, node))
        return None, None

    def route(self, net, groups):
        rail = tp.RAIL_TRACKS.get(net)
        nodes, vias, edges, rails = set(), set(), [], []
        tree = set(groups[0])
        rest = groups[1:] if rail is None else groups
        for group in rest:
            if group & tree and rail is None:
                tree |= group
                continue
            path, rail_node = self.search(net, group if rail is not None else tree,
                                          tree - group if rail is not None else group, rail)
            if path is None:
                raise RoutingError(f"{net} cannot reach all its terminals")
            for first, second in zip(path, path[1:]):
                if first[0] != second[0]:
                    vias.add(first[1:])
                else:
                    edges.append((first, second))
            nodes |= set(path)
            if rail_node is not None:
                rails.append(rail_node[1:])
            tree |= set(path) | group
        return nodes, vias, edges, rails

    def claimed(self, route):
        nodes, vias, _, _ = route
        return [resource for node in nodes for resource in self.resources(node)] + \
               [resource for k, j in vias for resource in self.resources(("via", k, j))]

    def use(self, net, route, sign):
        for resource in self.claimed(route):
            users = self.usage.setdefault(resource, {})
            users[net] = users.get(net, 0) + sign
            if users[net] <= 0:
                del users[net]

    def run(self, terminals, ports):
        nets = sorted(terminals, key=lambda net: (net in ports, net))
        if self.attempt:
            random.Random(self.attempt).shuffle(nets)
        shuffle = random.Random(self.attempt)
        best, since = None, 0
        for iteration in range(80):
            if iteration:
                shuffle.shuffle(nets)
            for net in nets:
                if net in self.routes:
                    self.use(net, self.routes[net], -1)
                self.routes[net] = self.route(net, [set(group) for group in terminals[net]])
                self.use(net, self.routes[net], 1)
            crowded = [resource for resource, users in self.usage.items() if len(users) > 1]
            if not crowded:
                break
            best, since = (len(crowded), 0) if best is None or len(crowded) < best else (best, since + 1)
            if since > 30:
                raise RoutingError(f"{len(crowded)} grid places stay shared")
            for resource in crowded:
                self.history[resource] = self.history.get(resource, 0.0) + 1.0
            self.pressure *= 1.5
        else:
            raise RoutingError(f"{len(crowded)} grid places stay shared")

        # rip up each net once more with all others in place, keeping the new route only where it is free
        for net in nets:
            before = self.routes[net]
            self.use(net, before, -1)
            try:
                after = self.route(net, [set(group) for group in terminals[net]])
            except RoutingError:
                after = before
            if any(set(self.usage.get(resource, ())) - {net} for resource in self.claimed(after)):
                after = before
            self.routes[net] = after
            self.use(net, after, 1)

        grid = self.grid
        for net, (nodes, vias, edges, rails) in self.routes.items():
            for layer, k, j in nodes:
                grid.owner[layer][(k, j)] = net
            for k, j in vias:
                grid.vias[(k, j)] = net
            grid.edges += [(net, first, second) for first, second in edges]
            grid.rail_vias += [(net, k, j) for k, j in rails]


def frame(drawer, ports, pin_shapes, wells=True):
    """Rails, NWell and pSD bands and the boundary that every slice has."""
    width, height = drawer.width, tp.HEIGHT
    drawer.rect("NWell", 0, tp.NWELL_OFFSET, width, height - tp.NWELL_OFFSET)
    if wells:
        drawer.rect("pSD", 0, tp.PSD_OFFSET, width, height - tp.PSD_OFFSET)
    for y in (0, height):
        drawer.rect("Metal1", 0, y - tp.VSS_RAIL_HALF, width, y + tp.VSS_RAIL_HALF, "VSS")
    pin_shapes.setdefault("VSS", [])
    pin_shapes["VSS"] += [("Metal1", 0, y - tp.VSS_RAIL_HALF, width, y + tp.VSS_RAIL_HALF) for y in (0, height)]
    for net, track in tp.RAIL_TRACKS.items():
        if net in ports:
            y = tp.track_y(track)
            drawer.rect("Metal3", 0, y - tp.RAIL_WIDTH / 2, width, y + tp.RAIL_WIDTH / 2, net)
            pin_shapes[net] = [("Metal3", 0, y - tp.RAIL_WIDTH / 2, width, y + tp.RAIL_WIDTH / 2)]
    drawer.rect("prBoundary", 0, 0, width, height)


def finish(drawer, ports, pin_shapes, directions):
    frame(drawer, ports, pin_shapes, wells=drawer.name not in circuits.TAPS)
    for port, shapes in pin_shapes.items():
        for layer, *box in shapes:
            drawer.layout.add_shape(layer=drawer.primitives[layer].pin, net=drawer.net(port),
                                    shape=drawer.geometry.Rect(left=box[0], bottom=box[1], right=box[2], top=box[3]))
    directions = {port: directions.get(port, "INOUT") for port in ports}
    return Slice(drawer.name, drawer.width, tp.HEIGHT, pin_shapes, directions, drawer.rects, drawer.layout, drawer.circuit)


def draw_tap(name):
    drawer = Drawer(name)
    width = tp.TAP_SITES * tp.SITE_WIDTH
    drawer.start(width)
    primitives, middle = drawer.primitives, width / 2

    # ntap to VDDP
    y = tp.PMOS_CENTRE
    drawer.rect("Activ", middle - tp.NTAP_WIDTH / 2, y - tp.NTAP_HEIGHT / 2, middle + tp.NTAP_WIDTH / 2, y + tp.NTAP_HEIGHT / 2, "VDDP")
    drawer.layouter.add_wire(net=drawer.net("VDDP"), wire=primitives["Cont"], x=middle, y=y, bottom=primitives["Activ"],
                             bottom_height=tp.NTAP_HEIGHT, columns=2)
    drawer.rect("Metal1", middle - tp.TAP_METAL_HALF, y - tp.VIA1_LANDING[1] / 2, middle + tp.TAP_METAL_HALF, y + tp.VIA1_LANDING[1] / 2, "VDDP")
    drawer.rect("Via1", middle - tp.VIA_HALF, y - tp.VIA_HALF, middle + tp.VIA_HALF, y + tp.VIA_HALF, "VDDP")
    rail = tp.track_y(tp.RAIL_TRACKS["VDDP"])
    drawer.rect("Metal2", middle - tp.TAP_METAL_HALF, min(y, rail) - tp.METAL2_WIDTH / 2, middle + tp.TAP_METAL_HALF, max(y, rail) + tp.METAL2_WIDTH / 2, "VDDP")
    drawer.rect("Via2", middle - tp.VIA_HALF, rail - tp.VIA_HALF, middle + tp.VIA_HALF, rail + tp.VIA_HALF, "VDDP")

    # ptap to VSS
    y = tp.PTAP_CENTRE
    left, right = middle - tp.PTAP_WIDTH / 2, middle + tp.PTAP_WIDTH / 2
    drawer.rect("Activ", left, y - tp.PTAP_HEIGHT / 2, right, y + tp.PTAP_HEIGHT / 2, "VSS")
    drawer.rect("pSD", 0, tp.PTAP_PSD_OFFSET, width, y + tp.PTAP_HEIGHT / 2 + tp.IMPLANT_ENCLOSURE)
    drawer.layouter.add_wire(net=drawer.net("VSS"), wire=primitives["Cont"], x=middle, y=y, bottom=primitives["Activ"],
                             bottom_height=tp.PTAP_HEIGHT, columns=2)
    drawer.rect("Metal1", middle - tp.TAP_METAL_HALF, 0, middle + tp.TAP_METAL_HALF, y + tp.METAL1_HALF, "VSS")
    return finish(drawer, circuits.cell(name).ports, {}, {})


def draw(name):
    """The drawn slice of a cell."""
    return drawn(name, circuits.cell(name))


@functools.lru_cache(maxsize=16)
def drawn(name, spec):
    if isinstance(spec, circuits.Tap):
        return draw_tap(name)
    return plan(name)


def klayout_cell(name):
    """The drawn slice and its klayout.db layout, with wells and implants trimmed to the outline."""
    from c4m.pdk import ihpsg13g2 as kit
    from pdkmaster.io.klayout import export2db

    drawn = draw(name)
    layout = export2db(drawn.layout, gds_layers=kit.gds_layers, textgds_layers=kit.textgds_layers,
                       cell_name=name, merge=True, add_pin_label=True)
    trim(layout, name, drawn.width)
    return drawn, layout


def write_gds(name, path=None):
    """Write the cell's GDS (default build/gds/NAME.gds) and return its path."""
    path = Path(path) if path else ROOT / "build" / "gds" / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    _, layout = klayout_cell(name)
    partial = path.with_name(f".{path.stem}.partial{path.suffix}")
    layout.write(str(partial))
    os.replace(partial, path)
    return path


def trim(layout, name, width):
    """Clip wells and implants to the slice outline.

    PDKMaster draws a minimum NWell and pSD around each device; next to the side of a slice those
    reach into the neighbour, so klayout.db cuts them back to the fixed bands.
    """
    import klayout.db as db

    cell = layout.cell(name)
    outline = db.Region(db.Box(0, 0, int(round(width * 1000)), int(round(tp.HEIGHT * 1000))))
    for number in (31, 14):
        index = layout.find_layer(number, 0)
        if index is None:
            continue
        region = db.Region(cell.shapes(index)) & outline
        cell.shapes(index).clear()
        cell.shapes(index).insert(region.merged())
