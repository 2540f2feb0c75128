import argparse
import os
import sys
from pathlib import Path

from girsa import cell, column, netlist, sizing, spice
from girsa.measure import MeasureError
from girsa.predict import PredictError
from girsa.spice import SpiceError

SIZING = "design/sram10t.toml"
FIT = "build/fit"


def replace(files):
    for path in netlist.replace_files(files):
        print(f"wrote {path}")


def run_netlist(args):
    name, sizes = sizing.load_cell(args.sizing)
    out = Path(args.out)
    files = [(out / f"{name}.spice", netlist.cell_text(sizes, args.sizing, name).encode())]
    if name == cell.NAME:
        files.append((out / f"{cell.ARRAY}.spice", netlist.array_text(args.sizing).encode()))
        periphery = column.load(args.column)
        files += [(out / file, text.encode()) for file, text in column.texts(periphery, args.column).items()]
    replace(files)


def run_layout(args):
    from girsa.layout import array, bitcell, precharge, sense_amp
    from girsa.layout import column as stack

    sizes = sizing.load(args.sizing)
    periphery = column.load(args.column)
    out = Path(args.out)
    replace([(out / f"{cell.NAME}.gds", bitcell.gds(bitcell.draw(sizes))),
             (out / f"{cell.ARRAY}.gds", bitcell.gds(array.draw(sizes))),
             (out / f"{column.PRECHARGE}.gds", bitcell.gds(precharge.draw(periphery[column.PRECHARGE], sizes))),
             (out / f"{column.SENSE_AMP}.gds", bitcell.gds(sense_amp.draw(periphery[column.SENSE_AMP], sizes))),
             (out / f"{column.COLUMN}.gds", bitcell.gds(stack.draw(sizes, periphery)))])


def run_start(args):
    from girsa import device, predict, start

    table = predict.table(args.fit, args.corner)
    supply = spice.corner(args.corner)["vdd"]
    vtn, electrons = start.measured(table, "nfet", args.temp)
    vtp, holes = start.measured(table, "pfet", args.temp)
    vtp, ratio = -vtp, electrons / holes
    read, write = start.read_bound(supply, vtn), start.write_bound(supply, vtn, vtp, ratio)
    bounds = (f"{args.corner} at {args.temp:g} C and {supply:g} V: Vtn {vtn:.3f} V, Vtp {vtp:.3f} V, mobility ratio "
              f"{ratio:.2f}, access over pull-down at most {read:.3f}, pull-up over access at most {write:.3f}")
    sizes = start.first_sizing(supply, vtn, vtp, ratio, args.cell)
    print(bounds)
    replace([(Path(args.out), start.text(sizes, device.table_path(args.fit, args.corner), bounds, args.cell).encode())])


def run_predict(args):
    from girsa import predict

    sizes = predict.sizes_from_netlist(args.netlist) if args.netlist else sizing.load(args.sizing)
    table = predict.table(args.fit, args.corner)
    supply = args.vdd if args.vdd is not None else spice.corner(args.corner)["vdd"]
    model = predict.Cell(sizes, table, args.temp, supply)
    figures = {"hold.snm_mv": predict.hold_snm(model) * 1e3}
    figures |= {f"write.{name}": value for name, value in predict.write_trip(model).items()}
    figures["retention.drv_mv"] = predict.retention(sizes, table, args.temp, supply) * 1e3
    figures["leakage.cell_pa"] = max(predict.leakage(model, high) for high in (False, True)) * 1e12
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run_check_model(args):
    from girsa import model

    rows, passed = model.check(args.netlist, args.out, args.fit)
    print(model.report(rows))
    print(f"check-model {'passed' if passed else 'failed'}: the limit is {model.LIMIT:g} % at every point")
    return 0 if passed else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="girsa", description="sizes, netlists and layouts of the sram10t cell and array")
    commands = parser.add_subparsers(dest="command", required=True)

    step = commands.add_parser("netlist", help="write the schematic netlist of the cell of a sizing, and of the array for sram10t_cell")
    step.add_argument("--sizing", default=SIZING)
    step.add_argument("--column", default=column.SIZING, help="the sizing of the column periphery, for a sizing of sram10t_cell")
    step.add_argument("--out", default="netlists")
    step.set_defaults(run=run_netlist)

    step = commands.add_parser("layout", help="draw the GDS of the cell, the array and the 16-row column from a sizing")
    step.add_argument("--sizing", default=SIZING)
    step.add_argument("--column", default=column.SIZING, help="the sizing of the column periphery")
    step.add_argument("--out", default="build/gds")
    step.set_defaults(run=run_layout)

    from girsa import fit

    step = commands.add_parser("fit", help="fit the device model to the kit's transistors at every corner and temperature")
    step.add_argument("-j", "--jobs", type=int, help="most ngspice runs at once, the number of cores by default")
    step.add_argument("--corner", action="append", help="a corner to fit, repeated for more; every corner by default")
    step.add_argument("--out", default="build/fit")
    step.add_argument("--runs", default="build/runs/fit")
    step.set_defaults(run=fit.command)

    step = commands.add_parser("start", help="write the first sizing from the cell-ratio and pull-up-ratio bounds")
    step.add_argument("--fit", default=FIT)
    step.add_argument("--corner", default="tt")
    step.add_argument("--temp", type=float, default=27.0)
    step.add_argument("--cell", choices=tuple(cell.DEVICES_OF), default=cell.NAME)
    step.add_argument("--out", default="build/start.toml")
    step.set_defaults(run=run_start)

    from girsa import refine

    step = commands.add_parser("refine", help="search the smallest sizing that meets every cell row with margin")
    step.add_argument("--start", default="build/start.toml", help="the sizing the search starts from")
    step.add_argument("--out", help="design/sram10t.toml or design/sram6t.toml by the cell of the start")
    step.add_argument("--from", dest="begin", choices=("start", "random"), default="start")
    step.add_argument("--compare", action="store_true", help="run the search from the start and from a random sizing")
    step.add_argument("--seed", type=int, default=refine.BUDGET["seed"])
    step.add_argument("--population", type=int, default=refine.BUDGET["population"],
                      help="members of the population for each varied size")
    step.add_argument("--generations", type=int, default=refine.BUDGET["generations"])
    step.add_argument("--rounds", type=int, default=refine.BUDGET["rounds"], help="rounds of the closing pattern search")
    step.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    step.add_argument("--runs", default="build/runs/refine")
    step.set_defaults(run=refine.command)

    step = commands.add_parser("predict", help="predict the cell's figures from the fitted devices, without ngspice")
    source = step.add_mutually_exclusive_group()
    source.add_argument("--sizing", default=SIZING)
    source.add_argument("--netlist")
    step.add_argument("--fit", default=FIT)
    step.add_argument("--corner", default="tt")
    step.add_argument("--temp", type=float, default=27.0)
    step.add_argument("--vdd", type=float)
    step.set_defaults(run=run_predict)

    step = commands.add_parser("check-model", help="hold the prediction against ngspice at the nine corner points")
    step.add_argument("netlist")
    step.add_argument("--fit", default=FIT)
    step.add_argument("--out", default="build/check-model")
    step.set_defaults(run=run_check_model)

    args = parser.parse_args(argv)
    try:
        return args.run(args) or 0
    except sizing.SizingError as error:
        print(f"girsa: {error}", file=sys.stderr)
        return 2
    except (PredictError, MeasureError, SpiceError) as error:
        print(f"girsa: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        place = f"cannot write {error.filename}: " if error.filename else ""
        print(f"girsa: {place}{error.strerror or error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
