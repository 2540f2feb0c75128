import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from girsa import cell, measure, netlist, post, sizing, spice
from girsa.layout import bitcell
from girsa.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SIZING = ROOT / "design" / "sram10t.toml"
TABLE = "survival.txt"
RISE = 0.1
STOP = 50e-6
LENGTHS = (0.15, 0.25, 0.35, 0.5, 0.75, 1.0)
PULL_UPS = ("MPL", "MPR")
HOLD = ("ff", 125)
WRITE = ("fs", (-40, 125))


def crossing(time, first, second):
    found = measure.first_crossing(time, first, second)
    return (0, time[-1]) if found is None else (1, found)


def read(folder, supply, stop):
    """Survival figures of one open-tail table. A flip or a rise that the run did not reach is given as 0 in flipped
    or risen, with its time at the stop as a lower bound."""
    name = Path(folder) / TABLE
    table = measure.read_table(name)
    level = post.ran_at(table, name, supply)
    time = measure.column(table, "time")
    q = measure.column(table, "v(xdut.q)")
    qb = measure.column(table, "v(xdut.qb)")
    tail_gate = measure.column(table, "v(lw)")

    if time[0] != 0:
        raise MeasureError(f"{name}: the run starts at {time[0] * 1e9:g} ns, not at 0")
    for row, (before, after) in enumerate(zip(time, time[1:]), 3):
        if after <= before:
            raise MeasureError(f"{name}:{row}: time does not increase, {after * 1e9:g} ns after {before * 1e9:g} ns")
    if abs(time[-1] - stop) > 1e-6 * stop:
        raise MeasureError(f"{name}: the run ends at {time[-1] * 1e9:g} ns, not at its stop of {stop * 1e9:g} ns")
    highest = max(tail_gate, key=abs)
    if abs(highest) > post.SWEEP_END * level:
        raise MeasureError(f"{name}: v(lw) reaches {highest:g} V, so the tail is not open")
    if q[0] > post.SWEEP_END * level or qb[0] < (1 - post.SWEEP_END) * level:
        raise MeasureError(f"{name}: q starts at {q[0]:g} V and qb at {qb[0]:g} V, so the cell does not hold 0")

    flipped, flip = crossing(time, q, qb)
    risen, rise = crossing(time, q, [q[0] + RISE] * len(q))
    return {"flipped": flipped, "flip_ns": flip * 1e9, "risen": risen, "rise_100mv_ns": rise * 1e9}


def survival(folder, header_text, netlist_path, supply, stop):
    """Time for which a stored 0 survives with its tail open, and the time for q to rise 100 mV, from the open-tail
    bench run to stop in seconds."""
    spice.run_bench(folder, BENCHES / "open_tail.sp", header_text, netlist_path, "open tail bench",
                    [f".param stop={stop:.9g}"])
    return read(folder, supply, stop)


def write_trip(folder, header_text, netlist_path, supply):
    spice.run_bench(folder, BENCHES / "write.sp", header_text, netlist_path, "write bench of the pull-up length study")
    return post.write(Path(folder), supply)


def prepare(length, folder, base=SIZING):
    """The sizing and netlist of a base sizing with both pull-ups at one length, written into folder, and the sizes
    read back through the sizing checks."""
    sizes = dict(sizing.load(base))
    for name in PULL_UPS:
        sizes[name] = sizing.Size(sizes[name].w, length)
    place = Path(folder)
    text = sizing.text(cell.NAME, sizes, [f"the pull-up length study at L {length:g} um"])
    netlist.replace_file(place / "sram10t.toml", text.encode())
    sizes = sizing.load(place / "sram10t.toml")
    netlist.replace_file(place / f"{cell.NAME}.spice", netlist.cell_text(sizes, place / "sram10t.toml").encode())
    return sizes, place / f"{cell.NAME}.spice"


def study(lengths, out, stop, jobs, base=SIZING):
    """Rows of (length, survival figures, write figures at each temperature of WRITE, area), one per length."""
    hold_corner, hold_temp = HOLD
    write_corner, write_temps = WRITE
    hold_supply = spice.corner(hold_corner)["vdd"]
    write_supply = spice.corner(write_corner)["vdd"]
    hold_header = spice.header(hold_corner, temp=hold_temp)
    write_headers = {temp: spice.header(write_corner, temp=temp) for temp in write_temps}

    prepared = {}
    for length in lengths:
        place = Path(out) / f"length_{length:g}"
        prepared[length] = (place, *prepare(length, place, base))

    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        pending = {}
        for length, (place, _, path) in prepared.items():
            pending[length, "hold"] = pool.submit(survival, place / "survival", hold_header, path, hold_supply, stop)
            for temp in write_temps:
                pending[length, temp] = pool.submit(write_trip, place / f"write_{temp:g}c", write_headers[temp], path,
                                                    write_supply)
        for length, (_, sizes, _) in prepared.items():
            writes = {temp: pending[length, temp].result() for temp in write_temps}
            yield length, pending[length, "hold"].result(), writes, bitcell.area(sizes)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def bound(figures, done, name):
    return f"{'' if figures[done] else '>'}{figures[name]:.1f}"


def heading():
    temps = "".join(f"{f'trip {temp:g} C':>12}" for temp in WRITE[1])
    return f"{'L (um)':>8}{'flip (ns)':>12}{'100 mV (ns)':>13}{temps}{'area (um2)':>12}"


def report_line(length, held, writes, cell_area):
    trips = "".join(f"{writes[temp]['trip_pct']:10.2f} %" for temp in WRITE[1])
    early = sum(figures["early_flips"] for figures in writes.values())
    note = f"  early flips {early}" if early else ""
    return (f"{length:8.2f}{bound(held, 'flipped', 'flip_ns'):>12}{bound(held, 'risen', 'rise_100mv_ns'):>13}"
            f"{trips}{cell_area:12.3f}{note}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m girsa.open_tail", description="survival of an unselected stored 0 "
                                     "with its tail open, against the pull-up length")
    parser.add_argument("--lengths", type=float, nargs="+", default=list(LENGTHS), help="pull-up lengths in um")
    parser.add_argument("--sizing", default=str(SIZING), help="the sizing whose pull-up length is varied")
    parser.add_argument("--out", required=True, help="folder outside the repository for the sizings, netlists and runs")
    parser.add_argument("--stop-us", type=float, default=STOP * 1e6, help="stop of the open-tail transient in us")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="most ngspice runs at once")
    args = parser.parse_args(argv)

    out = Path(args.out).resolve()
    if out.is_relative_to(ROOT):
        print(f"girsa.open_tail: {out} lies inside the repository; give a folder outside it", file=sys.stderr)
        return 2
    if args.jobs < 1 or not args.stop_us > 0:
        print("girsa.open_tail: -j needs at least one job and --stop-us a positive time", file=sys.stderr)
        return 2

    hold_corner, hold_temp = HOLD
    write_corner = WRITE[0]
    try:
        print(f"survival at {hold_corner}, {spice.corner(hold_corner)['vdd']:g} V and {hold_temp} C, a lower bound "
              f"where marked >; write trip at {write_corner}, {spice.corner(write_corner)['vdd']:g} V, worse direction")
        print(heading())
        for row in study(args.lengths, out, args.stop_us * 1e-6, args.jobs, args.sizing):
            print(report_line(*row), flush=True)
    except (MeasureError, sizing.SizingError) as error:
        print(f"girsa.open_tail: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"girsa.open_tail: cannot write {error.filename}: {error.strerror or error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
