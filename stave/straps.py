"""Stated benches of the strap slices: supply drop over the array's rows and the balance of the clock pair."""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from . import template as tp
from .corners import BUILD, StaveError, corner, pdk_root, rails

# rows of the taller region of the 4-bit arrays (the fast form's stages)
ROWS = 13

# current of one row in A: the mean current per gate of the boost_xor2 chain at the floor (20 gates with
# its boost_pp loads, cycles 6 to 18) for a row of 16 gates. VDD and VSS feed no Boost gate, and their
# figure is a bound for the rows of boost_s2d and boost_d2s.
GATES_PER_ROW = 16
ROW_CURRENT = {
    "typ": {"VDDP": GATES_PER_ROW * 24.5e-6, "VSSP": GATES_PER_ROW * 20.4e-6, "VDD": 100e-6, "VSS": 100e-6},
    "slow": {"VDDP": GATES_PER_ROW * 14.5e-6, "VSSP": GATES_PER_ROW * 12.1e-6, "VDD": 100e-6, "VSS": 100e-6},
}

# share of each supply that the drop may take; VSS sits at 0 V, so its drop is a share of Vphi
DROP_LIMIT = 0.01

ITF = "libs.tech/parasitics/itf/sg13g2_typ.itf"
LAYERS = {"Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
          "Via3": (49, 0), "Metal4": (50, 0)}
LABEL = (50, 25)


def sheet(path=None):
    """Sheet resistance of each metal and resistance of each via in ohm, from the kit's ITF file."""
    path = Path(path) if path else pdk_root() / ITF
    try:
        text = path.read_text()
    except OSError as error:
        raise StaveError(f"cannot read the kit's ITF file {path}: {error}") from None
    found = {}
    for kind, name, body in re.findall(r"^\s*(CONDUCTOR|VIA)\s+(\w+)\s*\{([^}]*)\}", text, re.M):
        key = "RPSQ" if kind == "CONDUCTOR" else "RPV"
        value = re.search(rf"\b{key}\s*=\s*([0-9.eE+-]+)", body)
        if value:
            found[name] = float(value.group(1))
    missing = [name for name in LAYERS if name not in found]
    if missing:
        raise StaveError(f"{path} gives no resistance for {', '.join(missing)}")
    return found


def ladder(rows, segment, tap):
    """Largest drop in V of a strap fed at both ends, with `rows` taps drawing 1 A each through `tap` ohm.

    The strap runs `segment` ohm between taps and half of it from each end to the nearest tap.
    """
    if rows < 1 or segment < 0 or tap < 0:
        raise StaveError("a ladder needs at least one row and resistances of zero or more")
    if segment == 0:
        return tap
    size = rows
    conductance = [[0.0] * size for _ in range(size)]
    for index in range(size):
        for other in (index - 1, index + 1):
            if 0 <= other < size:
                conductance[index][index] += 1 / segment
                conductance[index][other] -= 1 / segment
        for end in (0, size - 1):
            if index == end:
                conductance[index][index] += 2 / segment
    voltages = solve(conductance, [-1.0] * size)
    return -min(voltages) + tap


def solve(matrix, vector):
    size = len(vector)
    rows = [row[:] + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column and rows[row][column]:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [rows[index][size] / rows[index][index] for index in range(size)]


def read_cell(gds, name):
    import klayout.db as db

    if not Path(gds).is_file():
        raise StaveError(f"{gds} is missing; build it with `stave cell {name}`")
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        raise StaveError(f"{gds} holds no cell {name}")
    return layout, cell


def straps(layout, cell):
    """(net, width, via count to the rails) of every labelled Metal4 strap, widths in um."""
    import klayout.db as db

    metal = layout.find_layer(*LAYERS["Metal4"])
    label = layout.find_layer(*LABEL)
    via = layout.find_layer(*LAYERS["Via3"])
    if metal is None or label is None:
        raise StaveError(f"{cell.name} has no labelled Metal4")
    shapes = [shape.bbox() for shape in cell.shapes(metal).each() if shape.is_box() or shape.is_polygon()]
    vias = [shape.bbox() for shape in cell.shapes(via).each()] if via is not None else []
    found = []
    for text in cell.shapes(label).each():
        if not text.is_text():
            continue
        point = db.Point(text.text.x, text.text.y)
        box = next((shape for shape in shapes if shape.contains(point)), None)
        if box is None:
            raise StaveError(f"label {text.text.string} of {cell.name} lies on no Metal4 strap")
        count = sum(1 for shape in vias if box.contains(shape.center()))
        found.append((text.text.string, box.width() * layout.dbu, box.height() * layout.dbu, count))
    return found


def strap_resistance(width, resistances):
    """Ohm of one row height of a Metal4 strap of the given width, the place step's join included."""
    if width <= 0:
        raise StaveError("a strap needs a width above zero")
    return tp.HEIGHT / width * resistances["Metal4"]


def via_resistance(count, resistances, levels=("Via3",)):
    if count < 1:
        raise StaveError("a strap joins its rail by no via")
    return sum(resistances[level] for level in levels) / count


def end_figures(corner_name, gds=None, itf=None):
    """Drop of each supply strap over the rows, as a share of the supply, and its resistances."""
    gds = gds or BUILD / "gds" / "slice_end.gds"
    layout, cell = read_cell(gds, "slice_end")
    resistances = sheet(itf)
    supplies = rails(corner(corner_name))
    levels = {"VDDP": supplies["vddp"], "VSSP": supplies["vssp"], "VDD": supplies["vphi"], "VSS": supplies["vphi"]}
    currents = ROW_CURRENT[corner_name]
    found, seen = {}, set()
    for net, width, _, vias in straps(layout, cell):
        if net not in levels or net in seen:
            raise StaveError(f"slice_end: unexpected or repeated strap {net}")
        seen.add(net)
        strap = strap_resistance(width, resistances)
        if net == "VSS":
            # one stack of Via1, Via2 and Via3 at each Metal1 rail, each level as wide as GROUND_VIAS
            joint = via_resistance(2 * len(tp.GROUND_VIAS), resistances, ("Via1", "Via2", "Via3"))
        else:
            joint = via_resistance(vias, resistances)
        half = currents[net] / 2
        drop = ladder(ROWS, strap * half, joint * half)
        found[f"{net.lower()}_strap_ohm"] = strap
        found[f"{net.lower()}_joint_ohm"] = joint
        found[f"{net.lower()}_drop"] = drop / levels[net]
    missing = set(levels) - seen
    if missing:
        raise StaveError(f"slice_end has no strap for {', '.join(sorted(missing))}")
    return found


def clock_figures(gds=None, itf=None, work=None, netlist_path=None):
    """Capacitance of each clock strap alone in R0 and mirrored, their balance, and their resistance; with the
    extracted netlist of the whole slice, also the capacitance of its PHI and PHI_B nets, rail pieces included."""
    gds = gds or BUILD / "gds" / "slice_clkstrap.gds"
    layout, cell = read_cell(gds, "slice_clkstrap")
    resistances = sheet(itf)
    found = {}
    pair = {net: (width, vias) for net, width, _, vias in straps(layout, cell)}
    if set(pair) != {"PHI", "PHI_B"}:
        raise StaveError(f"slice_clkstrap has the straps {', '.join(sorted(pair)) or 'none'}, not PHI and PHI_B")
    for net, (width, vias) in pair.items():
        found[f"{net.lower()}_strap_ohm"] = strap_resistance(width, resistances)
        found[f"{net.lower()}_joint_ohm"] = via_resistance(vias, resistances)
    work = Path(work or tempfile.mkdtemp(prefix="straps."))
    capacitance = {}
    for orientation in ("r0", "mirrored"):
        netlist = extract_alone(gds, work / orientation, mirrored=orientation == "mirrored")
        totals = net_capacitance(netlist.read_text())
        for net in ("PHI", "PHI_B"):
            strap = f"{net.lower()}_strap"
            if strap not in totals:
                raise StaveError(f"the extraction of slice_clkstrap ({orientation}) has no net {strap}")
            capacitance[(orientation, net)] = totals[strap]
            found[f"{net.lower()}_ff_{orientation}"] = totals[strap] * 1e15
    found["balance"] = balance(capacitance)
    if netlist_path:
        totals = net_capacitance(Path(netlist_path).read_text())
        for net in ("PHI", "PHI_B"):
            if net not in totals:
                raise StaveError(f"{netlist_path} has no net {net}")
            found[f"{net.lower()}_net_ff"] = totals[net] * 1e15
    return found


def balance(capacitance):
    """Largest difference between the phi and phi_b straps over the orientations, as a share of the smaller."""
    worst = 0.0
    orientations = sorted({orientation for orientation, _ in capacitance})
    if not orientations:
        raise StaveError("no capacitance to compare")
    for orientation in orientations:
        phi, phi_b = capacitance[(orientation, "PHI")], capacitance[(orientation, "PHI_B")]
        if min(phi, phi_b) <= 0:
            raise StaveError(f"a clock strap has no capacitance ({orientation})")
        worst = max(worst, abs(phi - phi_b) / min(phi, phi_b))
    return worst


def strap_variant(gds, out, mirrored=False):
    """The slice with its Via3 removed and each strap labelled on its own, so that the extraction keeps
    the straps apart from the rails."""
    import klayout.db as db

    layout, cell = read_cell(gds, "slice_clkstrap")
    via = layout.find_layer(*LAYERS["Via3"])
    label = layout.find_layer(*LABEL)
    if via is not None:
        cell.shapes(via).clear()
    texts = [shape for shape in cell.shapes(label).each() if shape.is_text()]
    for shape in texts:
        shape.text = db.Text(f"{shape.text.string.lower()}_strap", shape.text.trans)
    if mirrored:
        width = cell.bbox().width()
        cell.transform(db.Trans(db.Trans.M90, db.Vector(width, 0)))
    cell.name = "flat"
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out


MAGIC_SCRIPT = """crashbackups stop
drc off
gds read "{gds}"
load flat
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract all
ext2spice -o flat.spice
quit -noprompt
"""


def extract_alone(gds, folder, mirrored=False):
    if not shutil.which("magic"):
        raise StaveError("magic is not on the PATH")
    folder.mkdir(parents=True, exist_ok=True)
    variant = strap_variant(gds, folder / "flat.gds", mirrored)
    (folder / "extract.tcl").write_text(MAGIC_SCRIPT.format(gds=variant))
    rcfile = pdk_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(folder / "extract.tcl")],
                            cwd=folder, capture_output=True, text=True, timeout=300)
    netlist = folder / "flat.spice"
    if result.returncode != 0 or not netlist.is_file():
        raise StaveError(f"magic failed on {variant}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return netlist


def net_capacitance(text):
    """Sum of every capacitor on each net of a SPICE netlist, in F."""
    totals = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise StaveError(f"line {number}: a capacitor needs two nodes and a value: {line.strip()}")
        value = spice_number(words[3], number)
        for net in words[1:3]:
            totals[net] = totals.get(net, 0.0) + value
    if not totals:
        raise StaveError("the netlist holds no capacitor")
    return totals


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(word, number=0):
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([fpnumk]?)[fF]?", word)
    if not match:
        raise StaveError(f"line {number}: {word!r} is no number")
    return float(match.group(1)) * SCALE.get(match.group(2).lower(), 1.0)


def exceeded(found, limit=DROP_LIMIT):
    """Names of the drops above the limit."""
    drops = {name: value for name, value in found.items() if name.endswith("_drop")}
    if not drops:
        raise StaveError("no drop to judge")
    return sorted(name for name, value in drops.items() if value > limit)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stave.straps", description=__doc__)
    parser.add_argument("bench", choices=("end", "clock"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    arguments = parser.parse_args(argv)
    try:
        if arguments.bench == "end":
            found = end_figures(arguments.corner)
        else:
            found = clock_figures(work=os.environ.get("SIGNOFF_DIR"), netlist_path=os.environ.get("SIGNOFF_NETLIST"))
    except StaveError as error:
        print(f"stave: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
