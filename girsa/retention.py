import os
import sys
from pathlib import Path

from girsa import measure, post, spice
from girsa.measure import MeasureError

RESOLUTION = 0.005
FLOOR = 0.02
STEPS = 12
POINTS = 200
BUTTERFLY = Path(__file__).resolve().parent.parent / "benches" / "hold.sp"


def butterfly_deck(header, netlist, supply):
    body = BUTTERFLY.read_text().split("\n", 1)[1]
    return "\n".join([
        f"retention trial at {supply:.4f} V",
        f".include {header}",
        f".include {netlist}",
        body,
        # a later .param wins, so these set the supply and a coarser sweep for every trial
        f".param vdd={supply:.6f} points={POINTS}",
        ".end",
        "",
    ])


def simulate(folder, header, netlist, supply, trial):
    place = folder / f"trial{trial}"
    try:
        spice.run(place, butterfly_deck(header, netlist, supply), "butterfly.sp")
    except spice.SpiceError as error:
        raise MeasureError(f"at {supply:.4f} V: {error}") from None
    right = post.points(measure.read_table(place / "right.txt"))
    left = post.points(measure.read_table(place / "left.txt"))
    if abs(max(point[1] for point in left) - supply) > supply * 0.01:
        raise MeasureError(f"the butterfly at {supply:.4f} V was not swept to that supply")
    return measure.both_open(right, left)


def retention(folder, header, netlist, vdd):
    trials = []

    def is_open(supply):
        trials.append(supply)
        return simulate(folder, header, netlist, supply, len(trials))

    lowest = measure.bisect(is_open, vdd, FLOOR, RESOLUTION, STEPS)
    return lowest, len(trials)


def main():
    try:
        folder, header, netlist = (Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"girsa.retention: needs SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD ({error})", file=sys.stderr)
        return 2
    try:
        lowest, trials = retention(folder, header, netlist, vdd)
    except MeasureError as error:
        print(f"girsa.retention: {error}", file=sys.stderr)
        return 1
    print(f"trials = {trials}")
    print(f"drv_mv = {lowest * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
