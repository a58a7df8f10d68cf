import itertools
import re

import numpy as np

from . import char, circuits
from .corners import StaveError

# the settling cycle evaluates and boosts the old state on quick edges with these flat parts, and the inputs
# take the new state while PHI is high
START = 0.2e-9
SETTLE_LOW = 1.0e-9
SETTLE_HIGH = 0.3e-9
SELECT_EDGE = 20e-12
# a search ends when its failing and passing widths lie 2 ps or 2 % of the passing one apart
RESOLUTION = 2e-12
RESOLUTION_SHARE = 0.02
# a bracket end that sees the wrong outcome moves at most this often
MOVES = 16
# a width that no pulse up to this one gives, as where the boost stage cannot bring a heavy load to the rails by
# the peak of a fast PHI edge, is written as this: half the period of a 50 MHz PHI, slower than the index's slowest
REACH = 10e-9
# largest time step, as a share of the shorter of the measured and the settling edges
STEPS = 10
# ngspice prints six digits
ROUNDING = 1e-5


def slews(work):
    """The clock slews of the table: the fastest edge of the index, the edges of the corner's stretch goal and of
    its floor, and the next edge of the index. A point between 1.5 GHz and the stretch goal that no pulse reaches
    would otherwise stand next to the floor."""
    found = (work.clock_slews[0], char.phi_slew(work.corner.stretch), *work.clock_slews[1:3])
    if list(found) != sorted(set(found)):
        raise StaveError(f"the clock slews of the pulse-width table do not rise: {found}")
    return found


def targets(work):
    """(output value, old state, new state) of every change of the output: each state of each value after each state
    of the other value."""
    states = [dict(zip(work.spec.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(work.spec.inputs))]
    return [(value, old, new) for value in (1, 0) for new in states if work.level(new) == value
            for old in states if work.level(old) != value]


def bounds(cell):
    """(least high, greatest low) share of Vphi at the PHI peak: the bounds of the cell's chain rows."""
    from .chain import bounds as chain_bounds

    return chain_bounds(cell)


def input_lines(work, old, new, switch):
    """Each data input as an ideal boosted fan-in of the other phase at full swing, in the old state until the switch
    and in the new one after it.

    A 1 is PHI_B's waveform and a 0 is PHI's, so while the gate boosts every input shows the opposite value at
    full swing, which no Boost output does. A static input (the D of an entry cell) holds its level."""
    lines = []
    for name in work.spec.inputs:
        pin = char.node(name)
        lines.append(f"vselect_{pin} select_{pin} 0 pwl(0 {old[name]} {switch:.6e} {old[name]} "
                     f"{switch + SELECT_EDGE:.6e} {new[name]})")
        if circuits.complement(work.spec, name):
            lines += [f"b{pin} {pin} 0 v = v(select_{pin}) * v(phi_b) + (1 - v(select_{pin})) * v(phi)",
                      f"b{pin}_n {pin}_n 0 v = (1 - v(select_{pin})) * v(phi_b) + v(select_{pin}) * v(phi)"]
        else:
            lines.append(f"b{pin} {pin} 0 v = v(select_{pin}) * {work.vphi:.9g}")
    return lines


def schedule(shape):
    """(times, shares) of PHI's settling cycle, the start of the measured fall, and the time the inputs switch."""
    quick = shape.ramp(char.QUICK_SLEW)
    times, shares = [0.0], [1.0]
    rise = START + quick + SETTLE_LOW
    for start, rising in ((START, False), (rise, True)):
        edge_times, edge_shares = shape.points(start - shape.offsets(char.QUICK_SLEW)[0], char.QUICK_SLEW, rising, 0.0, 1.0)
        times += list(edge_times)
        shares += list(edge_shares)
    switch = rise + quick + SETTLE_HIGH
    return times, shares, switch + SELECT_EDGE + SETTLE_HIGH, switch


def starts(points, ramps, loads, known=()):
    """ngspice expressions of the start bracket of each point of a session, run in order.

    A point forecasts from the points before it in load, or else in clock slew, that the session has solved or
    knows, by a straight line through two of them or a step from one; a point with neither starts from its edge's
    ramp. Each value is the ngspice vector w_I_J."""
    found, solved = [], set(known)
    for i, j in points:
        before = lambda a, b: f"w_{a}_{b}"
        if {(i, j - 1), (i, j - 2)} <= solved:
            share = (loads[j] - loads[j - 1]) / (loads[j - 1] - loads[j - 2])
            forecast = f"({before(i, j - 1)} + {share:.6g} * ({before(i, j - 1)} - {before(i, j - 2)}))"
            found.append((f"0.98 * {forecast}", f"1.03 * {forecast}", [(i, j - 1), (i, j - 2)]))
        elif (i, j - 1) in solved:
            found.append((f"0.97 * {before(i, j - 1)}", f"1.15 * {before(i, j - 1)}", [(i, j - 1)]))
        elif {(i - 1, j), (i - 2, j)} <= solved:
            share = (ramps[i] - ramps[i - 1]) / (ramps[i - 1] - ramps[i - 2])
            forecast = f"({before(i - 1, j)} + {share:.6g} * ({before(i - 1, j)} - {before(i - 2, j)}))"
            found.append((f"0.95 * {forecast}", f"1.03 * {forecast}", [(i - 1, j), (i - 2, j)]))
        elif (i - 1, j) in solved:
            found.append((f"1.1 * {before(i - 1, j)}", f"1.8 * {before(i - 1, j)}", [(i - 1, j)]))
        else:
            found.append((f"{0.5 * ramps[i]:.6e}", f"{ramps[i] + 0.5e-9:.6e}", []))
        solved.add((i, j))
    return found


def deck(work, target, points, known=None, ceilings=None):
    """One ngspice session that searches the least PHI-low width at each (clock slew, load) point in turn.

    Each trial evaluates and boosts the old state, takes the new one while PHI is high, and ends at the peak of the
    PHI rise after the measured low pulse. Where ceilings gives a point the widest pulse
    that another state needs there, a first trial at that width decides whether this state needs more; if not,
    the point is logged as below it."""
    shape = work.shape
    value, old, new = target
    high, low = bounds(work.cell)
    true, false = ("y", "y_n") if value else ("y_n", "y")
    edges = slews(work)
    ramps = [shape.ramp(slew) for slew in edges]
    times, shares, measured, switch = schedule(shape)
    body = work.bench.head(f"least PHI-low width of {work.cell} at {work.corner.name}, output {value}")
    body += [f"bphi phi 0 v = {work.vphi:.9g} * max(v(falling), v(rising))",
             f"bphi_b phi_b 0 v = {work.vphi:.9g} - v(phi)",
             "vfalling falling 0 pwl(0 1)", "vrising rising 0 pwl(0 0)",
             *input_lines(work, old, new, switch),
             *(f"cload_{char.node(pin)} {char.node(pin)} 0 {work.loads[0]:.6g}" for pin in work.bench.outputs),
             char.OPTIONS, ".control"]
    body += [f"let w_{i}_{j} = {width:.9e}" for (i, j), width in sorted((known or {}).items())]
    resolution = char.largest([f"{RESOLUTION:.3e}", f"{RESOLUTION_SHARE:g} * upper"])
    solved = set(known or {})
    for index, ((i, j), (lower, upper, used)) in enumerate(zip(points, starts(points, ramps, work.loads, known or {}))):
        slew, load = edges[i], work.loads[j]
        offsets = shape.offsets(slew)
        middle = measured - offsets[0]
        fall_times, fall_shares = shape.points(middle, slew, False, 0.0, 1.0)
        falling = " ".join(f"{t:.6e} {s:.6g}" for t, s in zip([*times, *fall_times], [*shares, *fall_shares]))
        rising = " ".join(f"$&edge{k} {s:.6g}" for k, s in enumerate(shape.shares))
        trial = [*(f"let edge{k} = {middle:.9e} + width + {offset:.6e}" for k, offset in enumerate(offsets)),
                 f"let peak = edge{len(offsets) - 1}", "let tstop = peak + 10e-12",
                 f"alter @vrising[pwl] = [ 0 0 {rising} ]",
                 f"tran 1e-12 $&tstop 0 {min(ramps[i], shape.ramp(char.QUICK_SLEW)) / STEPS:.4e}",
                 f"meas tran high_end find v({true}) at=$&peak",
                 f"meas tran low_end find v({false}) at=$&peak",
                 f"let good = (high_end ge {high * work.vphi:.6g}) * (low_end le {low * work.vphi:.6g})",
                 f"echo TRIAL {index} $&width $&good", "let trials = trials + 1"]
        ceiling = (ceilings or {}).get((i, j))
        if (i, j - 1) in solved:
            # a heavier load than one out of reach is out of reach too
            body += [f"if w_{i}_{j - 1} ge {REACH:.3e}", f"let w_{i}_{j} = {REACH:.3e}", f"echo OUT {index} 0", "else"]
        body += [f"alter @vfalling[pwl] = [ {falling} ]",
                 *(f"alter cload_{char.node(pin)} = {load:.6g}" for pin in work.bench.outputs),
                 "let trials = 0", "let checked = 0"]
        # each branch below opens the block that the search's last "end" closes
        if ceiling is None:
            body += [f"let lower = {lower}", f"let upper = {upper}",
                     # a forecast from a point out of reach starts wide
                     *itertools.chain.from_iterable(
                         (f"if w_{a}_{b} ge {REACH:.3e}", f"let lower = {0.5 * ramps[i]:.6e}",
                          f"let upper = {ramps[i] + 0.5e-9:.6e}", "end") for a, b in used),
                     "if 1"]
        elif ceiling >= REACH:
            # no change can need more than a width out of reach
            body += [f"let w_{i}_{j} = {ceiling:.9e}", f"echo BELOW {index} 0", "if 0"]
        else:
            body += [f"let width = {ceiling:.9e}", *trial, "if good", "destroy all", f"let w_{i}_{j} = {ceiling:.9e}",
                     f"echo BELOW {index} $&trials", "else", "destroy all", f"let lower = {ceiling:.9e}",
                     f"let upper = {1.15 * ceiling:.9e}", "let checked = 1"]
        body += ["let step = upper - lower",

                 # the passing end, or none within reach
                 "let moves = 0", "let reach = 1", "let width = upper", *trial,
                 "while good eq 0", "destroy all",
                 f"if upper ge {REACH:.3e}", "let reach = 0", "break", "end",
                 "let lower = upper", f"let upper = {char.smallest(['upper + step', f'{REACH:.3e}'])}",
                 "let step = 2 * step", "let moves = moves + 1", f"if moves gt {MOVES}", f"echo UNBOUND {index}", "quit", "end",
                 "let width = upper", *trial, "end", "destroy all",
                 "if reach eq 0", f"let w_{i}_{j} = {REACH:.3e}", f"echo OUT {index} $&trials", "else",

                 # the failing end
                 "if checked eq 0", "let moves = 0", "let width = lower", *trial,
                 "while good", "destroy all", "let upper = lower", f"let lower = {char.largest(['lower - step', '0.5 * lower'])}",
                 "let step = 2 * step", "let moves = moves + 1", f"if moves gt {MOVES}", f"echo UNBOUND {index}", "quit", "end",
                 "let width = lower", *trial, "end", "destroy all", "end",

                 # halve
                 f"while upper - lower gt {resolution}", "let width = (lower + upper) / 2", *trial,
                 "if good", "let upper = width", "else", "let lower = width", "end", "destroy all", "end",
                 f"let w_{i}_{j} = upper", f"echo WIDTH {index} $&upper $&lower $&trials", "end", "end"]
        if (i, j - 1) in solved:
            body.append("end")
        solved.add((i, j))
    body += ["quit", ".endc", ".end", ""]
    return "\n".join(body)


def limit(trials, upper, lower, count):
    """(failing, passing) width of one point from its logged trials, each (width, passed).

    The passing end must be a passing trial and the failing end a failing one, within the resolution, no trial
    may pass below one that failed, and the search must have logged as many trials as it counted."""
    if len(trials) != count:
        raise StaveError(f"the search counted {count:g} trials and logged {len(trials)}")
    passing = [width for width, passed in trials if passed]
    failing = [width for width, passed in trials if not passed]
    if not passing or not failing:
        raise StaveError("the search needs a passing and a failing trial")
    if not any(abs(width - upper) <= ROUNDING * abs(upper) for width in passing):
        raise StaveError(f"the passing end {upper * 1e12:.4g} ps is no passing trial")
    if not any(abs(width - lower) <= ROUNDING * abs(lower) for width in failing):
        raise StaveError(f"the failing end {lower * 1e12:.4g} ps is no failing trial")
    if not lower < upper or upper - lower > max(RESOLUTION, RESOLUTION_SHARE * upper) * (1 + ROUNDING):
        raise StaveError(f"the search ended at {lower * 1e12:.4g} to {upper * 1e12:.4g} ps, wider than its resolution")
    if min(passing) < max(failing) * (1 - ROUNDING):
        raise StaveError(f"a width of {min(passing) * 1e12:.4g} ps passed below one of {max(failing) * 1e12:.4g} ps "
                         f"that failed")
    return lower, upper


def beyond(trials, count, lighter):
    """REACH for a point where no trial passed and the last one tried a pulse of REACH or more, or with no trial
    where the point at the next lighter load is out of reach."""
    if len(trials) != count:
        raise StaveError(f"the search counted {count:g} trials and logged {len(trials)}")
    if not trials and lighter == REACH:
        return REACH
    if not trials or any(passed for _, passed in trials) or trials[-1][0] < REACH * (1 - ROUNDING):
        raise StaveError(f"the search gave up short of {REACH * 1e9:g} ns or after a passing trial")
    return REACH


def below(trials, count, ceiling):
    """None for a point whose one trial passed at the ceiling that another state set there, or that ran no trial
    because that ceiling is out of reach."""
    if ceiling is not None and ceiling >= REACH and count == 0 and not trials:
        return None
    if ceiling is None or count != 1 or len(trials) != 1 or not trials[0][1] \
            or abs(trials[0][0] - ceiling) > ROUNDING * ceiling:
        raise StaveError("a point logged as below its ceiling needs one passing trial at that ceiling")
    return None


LINE = re.compile(r"^(TRIAL|WIDTH|OUT|BELOW|UNBOUND)\b(.*?)\s*$", re.M)


def read(text, points, ceilings=None, known=None):
    """{point: passing width} from a session's log, None at a point that passed at its ceiling; an unread line, a
    missing point or an unbounded search fails."""
    trials, ends = {}, {}
    for kind, rest in LINE.findall(text):
        fields = rest.split()
        try:
            index = int(fields[0])
            numbers = [float(field) for field in fields[1:]]
        except (ValueError, IndexError):
            raise StaveError(f"cannot read the line {kind}{rest!r}") from None
        if not 0 <= index < len(points) or not np.isfinite(numbers).all():
            raise StaveError(f"cannot read the line {kind}{rest!r}")
        if kind == "UNBOUND":
            raise StaveError(f"the search at point {points[index]} found no bracket in {MOVES} moves")
        if kind == "TRIAL" and len(numbers) == 2 and numbers[1] in (0, 1):
            trials.setdefault(index, []).append((numbers[0], bool(numbers[1])))
        elif kind == "WIDTH" and len(numbers) == 3 and index not in ends:
            ends[index] = numbers
        elif kind in ("OUT", "BELOW") and len(numbers) == 1 and index not in ends:
            ends[index] = [kind, None, numbers[0]]
        else:
            raise StaveError(f"cannot read the line {kind}{rest!r}")
    found = {}
    for index, point in enumerate(points):
        if index not in ends:
            raise StaveError(f"no width at point {point}")
        upper, lower, count = ends[index]
        tried = trials.get(index, [])
        try:
            if upper == "BELOW":
                found[point] = below(tried, count, (ceilings or {}).get(point))
            elif upper == "OUT":
                found[point] = beyond(tried, count, {**(known or {}), **found}.get((point[0], point[1] - 1)))
            else:
                found[point] = limit(tried, upper, lower, count)[1]
        except StaveError as error:
            raise StaveError(f"at point {point}: {error}") from None
    return found


def named(state):
    return ", ".join(f"{pin} = {level}" for pin, level in state.items())


def search(work, targets_, points, number, stem, known=None, ceilings=None):
    """{point: width} of one target in one session, None where it passed at a ceiling; known gives widths already
    found for it, from which the session forecasts."""
    value, old, new = targets_[number]
    name = f"{stem}_{number}"
    folder = work.folder / name
    text = char.simulate(folder, name, deck(work, targets_[number], points, known, ceilings))
    try:
        return read(text, points, ceilings, known)
    except StaveError as error:
        raise StaveError(f"{work.cell} at {work.corner.name}, least PHI-low width for output {value} from "
                         f"{named(old)} to {named(new)}: {error}; see {folder}") from None


def table(work):
    """The least PHI-low width over the clock slew and load grid, worst over output values and input changes.

    Every change runs at the five probe points, each from the widest pulse that the changes before it need there,
    and the changes that need the widest pulse at a probe run at the other points."""
    states = targets(work)
    rows = len(slews(work))
    grid = list(itertools.product(range(rows), range(len(work.loads))))
    if work.full:
        found = {number: search(work, states, grid, number, "width") for number in range(len(states))}
    else:
        probes = char.probe_points(range(rows), range(len(work.loads)))
        found, worst = {}, {}
        for number in range(len(states)):
            ceilings = {point: found[worst[point]][point] for point in worst}
            found[number] = search(work, states, probes, number, "width_probes", ceilings=ceilings)
            for point, width in found[number].items():
                if width is not None and (point not in worst or width > found[worst[point]][point]):
                    worst[point] = number
        kept = sorted(set(worst.values()))
        rest = [point for point in grid if point not in probes]
        for number in sorted(set(found) - set(kept)):
            value, old, new = states[number]
            work.notes.append(f"the least PHI-low width for output {value} from the input state {named(old)} to "
                              f"{named(new)} was searched at the five probe points only, where another change needed "
                              f"a wider pulse")
        for number in kept:
            known = {point: width for point, width in found[number].items() if width is not None}
            found[number] = known | search(work, states, rest, number, "width", known)
        found = {number: found[number] for number in kept}
    widths = np.full((rows, len(work.loads)), np.nan)
    for i, j in grid:
        widths[i, j] = max(found[number][i, j] for number in found if found[number].get((i, j)) is not None)
    return widths
