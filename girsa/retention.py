import shutil
import sys
from functools import partial
from pathlib import Path

from girsa import measure, post, spice
from girsa.measure import MeasureError

STEP = 0.05
FLOOR = 0.02
RESOLUTION = 0.005
LEVELS = 50
HALVINGS = 4
POINTS = 200
CHUNK = 8
BUTTERFLY = Path(__file__).resolve().parent.parent / "benches" / "hold.sp"


def circuit(butterfly=BUTTERFLY):
    """The lines of the butterfly bench before its control block, and the sources in them that sit at the supply."""
    lines = Path(butterfly).read_text().splitlines()[1:]
    starts = [i for i, line in enumerate(lines) if line.strip().lower() == ".control"]
    if not starts:
        raise MeasureError(f"{butterfly} has no .control block")
    lines = lines[:starts[0]]
    sources = [words[0] for words in map(str.split, lines) if words and words[0][0] in "vV" and words[-1] == "{vdd}"]
    if not sources:
        raise MeasureError(f"{butterfly} has no source at {{vdd}}")
    return lines, sources


def sweep_deck(header, netlist, supplies, butterfly=BUTTERFLY):
    lines, sources = circuit(butterfly)
    return "\n".join([
        f"retention sweep from {supplies[0]:.4f} to {supplies[-1]:.4f} V",
        f".include {header}",
        f".include {netlist}",
        *lines,
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "let number = 0",
        f"foreach supply {' '.join(f'{supply:.6f}' for supply in supplies)}",
        "  let number = number + 1",
        *(f"  alter {source} dc = $supply" for source in sources),
        "  let step = $supply / points",
        "  let stop = $supply + step / 2",
        "",
        "  alter rqb = 1e15",
        "  alter rq = 1e-3",
        "  dc vq 0 $&stop $&step",
        "  wrdata step{$&number}/right.txt v(vdd) v(xdut.q) v(xdut.qb)",
        "",
        "  alter rq = 1e15",
        "  alter rqb = 1e-3",
        "  dc vqb 0 $&stop $&step",
        "  wrdata step{$&number}/left.txt v(vdd) v(xdut.q) v(xdut.qb)",
        "end",
        ".endc",
        f".param vdd={supplies[0]:.6f} points={POINTS}",
        ".end",
        "",
    ])


def opened(place, supply):
    try:
        right, left, _ = post.butterfly(place, supply)
        return measure.both_open(right, left)
    except MeasureError as error:
        raise MeasureError(f"{place} at {supply:.4f} V: {error}") from None


def sweep(folder, header, netlist, supplies, runs=None, butterfly=BUTTERFLY):
    """Verdicts for the supplies in order, from one ngspice run for each CHUNK of them, run only as they are read."""
    for first in range(0, len(supplies), CHUNK):
        chunk = supplies[first:first + CHUNK]
        place = folder / f"sweep{first // CHUNK + 1}"
        shutil.rmtree(place, ignore_errors=True)
        for number in range(1, len(chunk) + 1):
            (place / f"step{number}").mkdir(parents=True)
        if runs is not None:
            runs.append(place)
        spice.run(place, sweep_deck(header, netlist, chunk, butterfly), "sweep.sp")
        for number, supply in enumerate(chunk, 1):
            yield opened(place / f"step{number}", supply)


def retention(folder, header, netlist, vdd, butterfly=BUTTERFLY):
    """The lowest supply found with both lobes open, and the number of ngspice runs that it took."""
    trials, sweeps = [], []

    # a trial of the bisection is a sweep of one supply in a folder of its own
    def is_open(supply):
        trials.append(supply)
        return next(sweep(folder / f"trial{len(trials)}", header, netlist, [supply], butterfly=butterfly))

    are_open = partial(sweep, folder, header, netlist, runs=sweeps, butterfly=butterfly)
    try:
        lowest = measure.descend(are_open, is_open, vdd, FLOOR, STEP, RESOLUTION, LEVELS, HALVINGS)
    except MeasureError as error:
        raise MeasureError(f"searching down from {vdd:g} V for a closed lobe: {error}") from None
    return lowest, len(sweeps) + len(trials)


def main():
    try:
        folder, header, netlist, vdd = spice.command_inputs()
    except ValueError as error:
        print(f"girsa.retention: {error}", file=sys.stderr)
        return 2
    try:
        lowest, runs = retention(folder, header, netlist, vdd)
    except (MeasureError, OSError) as error:
        print(f"girsa.retention: {error}", file=sys.stderr)
        return 1
    print(f"runs = {runs}")
    print(f"drv_mv = {lowest * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
