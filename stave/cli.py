import argparse
import shlex
import sys
from pathlib import Path

from . import circuits
from .corners import BUILD, CORNERS_FILE, ROOT, StaveError, corner, corner_list

PENDING = ROOT / "signoff" / "pending"
PLANNED_CELLS = ("boost_xor3", "boost_d2s")
PLANNED_COMMANDS = {"tile": "open/array4:tile", "block": "open/block:report", "sweep": "open/sweep:fmax"}


def pending_reason(key, path=PENDING):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise StaveError(f"cannot read {path}: {error}") from None
    for line in lines:
        words = line.split(None, 1)
        if words and words[0] == key:
            return words[1].strip() if len(words) > 1 else ""
    raise StaveError(f"{path} has no row {key}")


def not_built(what, key, path=PENDING):
    raise StaveError(f"{what}: {pending_reason(key, path) or 'not built yet'} (row {key} of signoff/pending)")


def known_cell(name):
    if name in PLANNED_CELLS:
        not_built(name, f"open/{name}:cell")
    return circuits.cell(name)


def command_line(arguments):
    return shlex.join(["stave", arguments.command, *arguments.words])


def rails_command(arguments):
    corners = corner_list(arguments.corners)
    from . import rails
    out = Path(arguments.out)
    rails.run(corners, out=out)
    if out.resolve() != CORNERS_FILE:
        print(f"characterisation, the benches and signoff read {CORNERS_FILE.relative_to(ROOT)}; "
              "`make views` copies this file there")


def cell_command(arguments):
    spec = known_cell(arguments.cell)
    chosen = corner(arguments.corner) if arguments.corner else None
    from . import build
    if arguments.search and not isinstance(spec, circuits.Gate):
        raise StaveError(f"{arguments.cell} is no Boost gate and has nothing to search")
    with build.locked(arguments.cell, command_line(arguments)):
        if arguments.search:
            from . import layout
            choice = layout.record(arguments.cell)
            print(f"{arguments.cell}: recorded a drawing whose Boost part is {choice.width:g} um wide in {layout.DRAWINGS.relative_to(ROOT)}")
        build.cell(arguments.cell, chosen)


def char_command(arguments):
    known_cell(arguments.cell)
    corners = corner_list(arguments.corners)
    from . import build, char
    with build.locked(arguments.cell, command_line(arguments)):
        char.run(arguments.cell, corners, full=arguments.full_grid)


def compare_command(arguments):
    corners = corner_list(arguments.corners)
    from . import compare
    compare.run(corners, out=Path(arguments.out), command=command_line(arguments))


def planned_command(arguments):
    not_built(f"stave {arguments.command}", PLANNED_COMMANDS[arguments.command])


def parser():
    top = argparse.ArgumentParser(prog="stave", description="Boost Logic cells for IHP SG13G2")
    commands = top.add_subparsers(dest="command", required=True)

    rails = commands.add_parser("rails", help="measure Vth in ngspice and write the rails of every corner")
    rails.add_argument("--corners", default="typ,slow")
    rails.add_argument("--out", default="build/rails/corners.toml")
    rails.set_defaults(run=rails_command)

    cell = commands.add_parser("cell", help="schematic, slice layout, LEF and extracted netlist of one cell")
    cell.add_argument("cell")
    cell.add_argument("--corner", help="also print the swing bench's boost-phase levels at this corner")
    cell.add_argument("--search", action="store_true", help="search every arrangement for the narrowest drawing and record it")
    cell.set_defaults(run=cell_command)

    char = commands.add_parser("char", help="characterise one cell on its extracted netlist")
    char.add_argument("cell")
    char.add_argument("--corners", default="typ,slow")
    char.add_argument("--full-grid", action="store_true",
                      help="search every setup and hold table at all 5 by 5 points and every side value, and write "
                           "build/lib/grid/CELL.toml, from which later runs drop data-slew points")
    char.set_defaults(run=char_command)

    compare = commands.add_parser("compare", help="area, delay, energy and transistors of every Boost gate against its kit cells")
    compare.add_argument("--corners", default="typ,slow")
    compare.add_argument("--out", default=str(BUILD / "compare" / "kit_compare.md"),
                         help="where the report goes; the committed one is reports/kit_compare.md")
    compare.set_defaults(run=compare_command)

    tile = commands.add_parser("tile", help="the abutted array (not built yet)")
    tile.add_argument("--bits", type=int, default=4)
    block = commands.add_parser("block", help="the LFSR-fed array and its signature (not built yet)")
    block.add_argument("--bits", type=int, default=4)
    block.add_argument("--fclk", type=float)
    block.add_argument("--cycles", type=int, default=200)
    sweep = commands.add_parser("sweep", help="highest phi frequency with correct signatures (not built yet)")
    sweep.add_argument("--bits", type=int, default=4)
    for planned in (tile, block, sweep):
        planned.set_defaults(run=planned_command)
    return top


def exit_status(command, *arguments):
    """Run a command and return its exit status, with an error or an interrupt as one line on stderr."""
    try:
        command(*arguments)
    except StaveError as error:
        print(f"stave: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print("stave: interrupted", file=sys.stderr)
        return 130
    return 0


def main(argv=None):
    words = sys.argv[1:] if argv is None else list(argv)
    arguments = parser().parse_args(words)
    arguments.words = words[1:]
    return exit_status(arguments.run, arguments)


if __name__ == "__main__":
    sys.exit(main())
