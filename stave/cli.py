import argparse
import sys
from pathlib import Path

from . import circuits
from .corners import StaveError, corner, corner_list


def rails_command(arguments):
    corners = corner_list(arguments.corners)
    from . import rails
    rails.run(corners, out=Path(arguments.out))


def cell_command(arguments):
    circuits.cell(arguments.cell)
    chosen = corner(arguments.corner) if arguments.corner else None
    from . import build
    build.cell(arguments.cell, chosen)


def char_command(arguments):
    circuits.cell(arguments.cell)
    corners = corner_list(arguments.corners)
    from . import char
    char.run(arguments.cell, corners)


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
    cell.set_defaults(run=cell_command)

    char = commands.add_parser("char", help="characterise one cell on its extracted netlist")
    char.add_argument("cell")
    char.add_argument("--corners", default="typ,slow")
    char.set_defaults(run=char_command)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.run(arguments)
    except StaveError as error:
        print(f"stave: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
