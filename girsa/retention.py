import os
import subprocess
import sys
from pathlib import Path

from girsa import measure, spice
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
    place.mkdir(parents=True, exist_ok=True)
    deck = place / "butterfly.sp"
    deck.write_text(butterfly_deck(header, netlist, supply))
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        (place / ".spiceinit").write_text(spice.START)
        environment["SPICE_USERINIT_DIR"] = str(place)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=place, capture_output=True, text=True, env=environment)
    (place / "ngspice.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or spice.ERRORS.search(done.stdout + done.stderr):
        raise MeasureError(f"ngspice failed at {supply:.4f} V; see {place / 'ngspice.out'}")
    right = list(zip(*(measure.column(measure.read_table(place / "right.txt"), name) for name in ("v(xdut.q)", "v(xdut.qb)"))))
    left = list(zip(*(measure.column(measure.read_table(place / "left.txt"), name) for name in ("v(xdut.q)", "v(xdut.qb)"))))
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
