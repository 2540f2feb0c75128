import argparse
import sys

from girsa import netlist, sizing

SIZING = "design/sram10t.toml"


def run_netlist(args):
    sizes = sizing.load(args.sizing)
    print(f"wrote {netlist.write(sizes, args.sizing, args.out)}")


def run_layout(args):
    from girsa.layout import bitcell

    sizes = sizing.load(args.sizing)
    print(f"wrote {bitcell.write(sizes, args.out)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="girsa", description="sizes, netlists and layouts of the sram10t cell")
    commands = parser.add_subparsers(dest="command", required=True)

    step = commands.add_parser("netlist", help="write the schematic netlist from a sizing")
    step.add_argument("--sizing", default=SIZING)
    step.add_argument("--out", default="netlists")
    step.set_defaults(run=run_netlist)

    step = commands.add_parser("layout", help="draw the cell's GDS from a sizing")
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
