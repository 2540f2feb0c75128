import argparse
import sys
from pathlib import Path

from girsa import cell, netlist, sizing

SIZING = "design/sram10t.toml"


def replace(files):
    for path in netlist.replace_files(files):
        print(f"wrote {path}")


def run_netlist(args):
    sizes = sizing.load(args.sizing)
    out = Path(args.out)
    replace([(out / f"{cell.NAME}.spice", netlist.cell_text(sizes, args.sizing).encode()),
             (out / f"{cell.ARRAY}.spice", netlist.array_text(args.sizing).encode())])


def run_layout(args):
    from girsa.layout import array, bitcell

    sizes = sizing.load(args.sizing)
    out = Path(args.out)
    replace([(out / f"{cell.NAME}.gds", bitcell.gds(bitcell.draw(sizes))),
             (out / f"{cell.ARRAY}.gds", bitcell.gds(array.draw(sizes)))])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="girsa", description="sizes, netlists and layouts of the sram10t cell and array")
    commands = parser.add_subparsers(dest="command", required=True)

    step = commands.add_parser("netlist", help="write the schematic netlists of the cell and the array from a sizing")
    step.add_argument("--sizing", default=SIZING)
    step.add_argument("--out", default="netlists")
    step.set_defaults(run=run_netlist)

    step = commands.add_parser("layout", help="draw the GDS of the cell and the array from a sizing")
    step.add_argument("--sizing", default=SIZING)
    step.add_argument("--out", default="build/gds")
    step.set_defaults(run=run_layout)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except sizing.SizingError as error:
        print(f"girsa: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        place = f"cannot write {error.filename}: " if error.filename else ""
        print(f"girsa: {place}{error.strerror or error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
