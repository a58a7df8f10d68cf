import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from . import circuits, spice
from .corners import ROOT, StaveError, corner_list, model_lines, thresholds

BENCHES = ROOT / "benches"
LIMITS_FILE = ROOT / "signoff" / "stave.limits.toml"
CELLS = ("boost_buf", "boost_buf_2", "boost_pp", "boost_xor2", "boost_maj3", "boost_s2d")
PREFIXES = {"boost_buf": "buf", "boost_buf_2": "buf2", "boost_pp": "pp", "boost_xor2": "xor2", "boost_maj3": "maj3",
            "boost_s2d": "s2d"}

FAILED_MEASURE = re.compile(r"^\s*(Error: measure\b|\.?meas\w*\s+\w+\s+\S+.*failed!)", re.I)
FAILED_NAME = re.compile(r"(?i)^\s*\.?meas\w*\s+\w+\s+(\w+).*failed!")
FOLLOW_ON = re.compile(r"RHS .* invalid|no such vector|no such variable|Can't evaluate")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def simulate(deck, folder, minutes=5, failed_measures=False):
    """Run a deck in ngspice, alone in its folder, and return what it printed."""
    text, code = spice.run(folder, "deck.sp", deck, "run.log", minutes)
    measures = [line.strip() for line in text.splitlines() if FAILED_MEASURE.match(line)]
    errors = [line for line in spice.errors(text) if not FAILED_MEASURE.match(line)]
    if failed_measures and measures:
        errors = [line for line in errors if not FOLLOW_ON.search(line)]
    if not failed_measures:
        errors += measures
    if code or errors:
        raise StaveError(f"ngspice failed in {folder}: {errors[0] if errors else f'exit code {code}'}")
    return text


def number(word, name):
    try:
        value = float(word)
    except ValueError:
        raise StaveError(f"ngspice printed {name} = {word!r}, which is no number") from None
    if not math.isfinite(value):
        raise StaveError(f"ngspice printed {name} = {word}")
    return value


def series(text, names):
    """Every value printed as 'name = number' for each of the names."""
    found = {name: [] for name in names}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match[1] in found:
            found[match[1]].append(number(match[2], match[1]))
    missing = [name for name, values in found.items() if not values]
    if missing:
        raise StaveError(f"ngspice printed no value of {', '.join(missing)}")
    return found


def figures(text, names):
    """The one value printed for each of the names."""
    found = series(text, names)
    repeated = [name for name, values in found.items() if len(values) > 1]
    if repeated:
        raise StaveError(f"ngspice printed {', '.join(repeated)} more than once")
    return {name: values[0] for name, values in found.items()}


def cell_netlist(gate):
    lines = [f".subckt {gate.name} {' '.join(gate.ports)}"]
    for name, kind, drain, gate_, source, bulk, width in circuits.devices(gate):
        lines.append(f"X{name} {drain} {gate_} {source} {bulk} sg13_lv_{kind} l={circuits.LENGTH}u w={width:g}u")
    return "\n".join([*lines, f".ends {gate.name}", ""])


def read_netlist(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise StaveError(f"cannot read the extracted netlist {path}: {error}") from None


def deck(name, corner, fclk=None, gates=None, vth=None, extracted=None):
    """A bench deck with models, cells and the corner's parameters, ready for ngspice."""
    path = BENCHES / f"{name}.sp"
    try:
        title, *body = path.read_text().splitlines()
    except (OSError, ValueError) as error:
        raise StaveError(f"cannot read bench {name}: {error}") from None
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    body = [re.sub(r"(?i)^\.include\s+(?![/$])(\S+)", lambda match: f".include {BENCHES / match[1]}", line) for line in body]
    body = [re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), line) for line in body]
    gates = gates or {}
    if extracted:
        cells = [read_netlist(Path(extracted) / f"{cell}.spice") for cell in CELLS]
    else:
        cells = [cell_netlist(gates[cell]) if cell in gates else circuits.netlist(cell) for cell in CELLS]
    vth = thresholds()[corner.name] if vth is None else vth
    params = [f".param vdd={corner.vphi:g} vth={vth:g}"]
    if fclk is not None:
        params.append(f".param fclk={fclk:g}")
    return "\n".join([title, *model_lines(corner), f".temp {corner.temp:g}", *cells, *body, *params, ".end", ""])


def run(name, corner, fclk=None, gates=None, folder=None, extracted=None):
    """Every figure that a bench prints, and the measures that found nothing."""
    tag = (f"{corner.name}_{fclk:g}" if fclk else corner.name) + "_extracted" * bool(extracted)
    folder = folder or ROOT / "build" / "benches" / name / tag
    text = simulate(deck(name, corner, fclk, gates, extracted=extracted), folder, failed_measures=True)
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found.setdefault(match[1], []).append(number(match[2], match[1]))
    failed = sorted({match[1] for match in map(FAILED_NAME.match, text.splitlines()) if match})
    return found, failed


def limits(path=LIMITS_FILE):
    """{bench: {figure: (min, max, cell)}} from the [[spec]] rows."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, ValueError) as error:
        raise StaveError(f"cannot read {path}: {error}") from None
    found = {}
    for row in rows:
        bench, _, figure = row.get("figure", "").rpartition(".")
        if bench and not row.get("stretch"):
            found.setdefault(bench, {})[figure] = (row.get("min"), row.get("max"), row.get("cell", ""))
    return found


def owner(measure):
    """The prefix of the cell that a measure belongs to, the longest that fits (buf2 before buf)."""
    fitting = [prefix for prefix in PREFIXES.values() if measure.startswith(prefix)]
    return max(fitting, key=len) if fitting else None


def verdicts(found, failed, rows):
    """{cell: (holds, worst margin)} for the rows of one bench; a missing figure or a failed measure never holds."""
    result = {}
    for figure, (low, high, cell) in rows.items():
        values = found.get(figure, [])
        margins = [margin for value in values for margin in
                   ([value - low] if low is not None else []) + ([high - value] if high is not None else [])]
        owners = [owner(measure) for measure in failed]
        broken = not values or any(found_owner is None or found_owner == PREFIXES.get(cell) for found_owner in owners)
        worst = min(margins) if margins and not broken else -math.inf
        holds, before = result.get(cell, (True, math.inf))
        result[cell] = (holds and worst >= 0, min(before, worst))
    return result


def fmax(name, corner, start, step, stop, gates=None, extracted=None):
    """Highest fclk of a fixed-step search upwards at which each cell's rows hold, 0 where the first step misses."""
    rows = limits().get(name)
    if not rows:
        raise StaveError(f"no [[spec]] row names bench {name}")
    best, open_ = {}, {row[2] for row in rows.values()}
    steps = round((stop - start) / step)
    for index in range(steps + 1):
        fclk = start + index * step
        found, failed = run(name, corner, fclk, gates, extracted=extracted)
        print(f"{name} at {corner.name}: step {index + 1} of {steps + 1}, {fclk / 1e6:g} MHz", flush=True)
        for cell, (holds, _) in verdicts(found, failed, rows).items():
            if cell in open_:
                if holds:
                    best[cell] = fclk
                else:
                    open_.discard(cell)
        if not open_:
            break
    return {cell: best.get(cell, 0.0) for cell in sorted({row[2] for row in rows.values()})}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stave.benches", description="run a bench deck in ngspice on the schematic cells")
    parser.add_argument("bench")
    parser.add_argument("--corners", default="typ,slow")
    parser.add_argument("--fclk", type=float, help="phi frequency in Hz (default: the deck's own)")
    parser.add_argument("--fmax", nargs=3, type=float, metavar=("START", "STEP", "STOP"),
                        help="fixed-step search upwards for the highest fclk at which each cell's rows hold")
    parser.add_argument("--extracted", metavar="FOLDER", help="take CELL.spice from this folder in place of the schematics")
    arguments = parser.parse_args(argv)
    try:
        for corner in corner_list(arguments.corners):
            if arguments.fmax:
                for cell, fclk in fmax(arguments.bench, corner, *arguments.fmax, extracted=arguments.extracted).items():
                    print(f"{corner.name} {arguments.bench} {cell}: {fclk / 1e6:g} MHz")
                continue
            found, failed = run(arguments.bench, corner, arguments.fclk, extracted=arguments.extracted)
            for name, values in found.items():
                print(f"{corner.name} {name} = {' '.join(f'{value:.5g}' for value in values)}")
            if failed:
                print(f"{corner.name} measures that found nothing: {', '.join(failed)}")
    except StaveError as error:
        print(f"stave: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
