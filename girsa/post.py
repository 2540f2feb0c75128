import math
import os
import sys
from pathlib import Path

from girsa import measure, window
from girsa.measure import MeasureError

# a sweep ends within this share of the supply from its rail, which covers the half step that hold.sp adds
SWEEP_END = 0.01


def points(table):
    return list(zip(measure.column(table, "v(xdut.q)"), measure.column(table, "v(xdut.qb)")))


def ran_at(table, name, supply=None):
    """The supply that a table's deck ran at, from its v(vdd) column, checked against the supply it was meant for."""
    levels = measure.column(table, "v(vdd)")
    if max(levels) - min(levels) > 1e-6 * max(abs(level) for level in levels):
        raise MeasureError(f"{name}: the supply moved during the run")
    level = levels[0]
    if level <= 0:
        raise MeasureError(f"{name}: the supply is {level:g} V")
    if supply is not None and abs(level - supply) > 1e-3 * supply:
        raise MeasureError(f"{name}: ran at {level:g} V, not at the bench's {supply:g} V")
    return level


def swept(table, name, node, start, stop):
    """The values of a swept node, after a check that they run steadily from start to stop."""
    values = measure.column(table, node)
    span = abs(stop - start)
    if abs(values[0] - start) > SWEEP_END * span or abs(values[-1] - stop) > SWEEP_END * span:
        raise MeasureError(f"{name}: {node} runs from {values[0]:g} to {values[-1]:g} V, not from {start:g} to {stop:g} V")
    sense = 1 if stop > start else -1
    if any(sense * (after - before) < 0 for before, after in zip(values, values[1:])):
        raise MeasureError(f"{name}: {node} turns back during its sweep")
    return values


def one_supply(levels):
    """The supply of several tables, each named with the level it ran at, which must be one."""
    first, *others = levels
    for name in others:
        if abs(levels[name] - levels[first]) > 1e-3 * levels[first]:
            raise MeasureError(f"{first} ran at {levels[first]:g} V and {name} at {levels[name]:g} V")
    return levels[first]


def butterfly(folder, supply=None):
    """Both transfer curves as (q, qb) points and the supply they ran at. Each forced node must run from 0 to that
    supply, and both sweeps must have run at one supply."""
    curves, levels = [], {}
    for name, forced in (("right.txt", "v(xdut.q)"), ("left.txt", "v(xdut.qb)")):
        table = measure.read_table(folder / name)
        levels[name] = ran_at(table, name, supply)
        swept(table, name, forced, 0.0, levels[name])
        curves.append(points(table))
    return curves[0], curves[1], one_supply(levels)


def hold(folder, supply=None):
    right, left, _ = butterfly(folder, supply)
    low, high = measure.lobes(right, left)
    return {"lobe_q0_mv": low * 1e3, "lobe_q1_mv": high * 1e3, "snm_mv": min(low, high) * 1e3}


def holds(table, high):
    return (measure.column(table, "v(xdut.q)")[0] > measure.column(table, "v(xdut.qb)")[0]) == high


def trip(table, name, bitline, high, supply=None):
    """Bitline level in percent of the supply where q and qb first cross, 0 where the cell never flips, and None where
    the cell had already lost the value high before its bitline moved."""
    level = ran_at(table, name, supply)
    sweep = swept(table, name, f"v({bitline})", level, 0.0)
    if not holds(table, high):
        return None
    crossing = measure.first_crossing(sweep, measure.column(table, "v(xdut.q)"), measure.column(table, "v(xdut.qb)"))
    return 0.0 if crossing is None else 100 * crossing / level


def write(folder, supply=None):
    figures, early = {}, []
    for name, bitline, high, figure in (("write0.txt", "bl", True, "trip0_pct"), ("write1.txt", "blb", False, "trip1_pct")):
        found = trip(measure.read_table(folder / name), name, bitline, high, supply)
        if found is None:
            early.append(name)
        else:
            figures[figure] = found
    if not figures:
        raise MeasureError("both directions lost their value before the bitline moved, which no bistable cell does")
    return figures | {"early_flips": len(early), "trip_pct": min(figures.values())}


def leakage(folder, supply=None, sources=("vdd", "vbl", "vblb", "vrbl")):
    figures = {}
    for state in (0, 1):
        name = f"leak{state}.txt"
        table = measure.read_table(folder / name)
        ran_at(table, name, supply)
        if not holds(table, bool(state)):
            raise MeasureError(f"{name}: the cell did not hold q {'high' if state else 'low'}")
        currents = [measure.column(table, f"i({source})")[0] for source in sources]
        drawn = measure.supply_current(currents)
        if drawn <= 0:
            raise MeasureError(f"{name}: the cell gives {-drawn * 1e12:.4g} pA back to its sources, so a current has the wrong sign")
        figures[f"leak_q{state}_pa"] = drawn * 1e12
    return figures | {"cell_pa": max(figures.values())}


def tails(table, name, level, left, right):
    """Checks that the tail gates of a table sat at the levels of its run, where 1 is on and 0 is open."""
    for node, on in (("v(lw)", left), ("v(rw)", right)):
        wanted = on * level
        if any(abs(value - wanted) > SWEEP_END * level for value in measure.column(table, node)):
            raise MeasureError(f"{name}: {node} is not held at {wanted:g} V, so its tail is not {'on' if on else 'open'}")


def assist(folder, supply=None):
    """Rise of the write trip when the tail under the rising node is open, in points of the supply, for the worse
    direction. A cell that flips with its tail open before the bitline moves has an assisted trip of 100 %."""
    tables = {}
    for direction in (0, 1):
        for name in (f"write{direction}.txt", f"assist{direction}.txt"):
            tables[name] = measure.read_table(folder / name)
    levels = {name: ran_at(table, name, supply) for name, table in tables.items()}
    one_supply(levels)

    figures, rises = {}, {}
    for direction, bitline, high in ((0, "bl", True), (1, "blb", False)):
        both, opened = f"write{direction}.txt", f"assist{direction}.txt"
        tails(tables[both], both, levels[both], 1, 1)
        tails(tables[opened], opened, levels[opened], int(high), int(not high))
        assisted = trip(tables[opened], opened, bitline, high, supply)
        figures[f"assisted{direction}_pct"] = 100.0 if assisted is None else assisted
        found = trip(tables[both], both, bitline, high, supply)
        if found is not None:
            figures[f"trip{direction}_pct"] = found
            rises[f"rise{direction}_pp"] = figures[f"assisted{direction}_pct"] - found
    if not rises:
        raise MeasureError("both directions lost their value with both tails on before the bitline moved, which no bistable cell does")
    return figures | rises | {"early_flips": 2 - len(rises), "rise_pp": min(rises.values())}


BENCHES = {"hold": hold, "write": write, "leakage": leakage, "assist": assist,
           "study_reference": lambda folder, supply: window.study(folder)}


def main(argv):
    if not argv or argv[0] not in BENCHES or len(argv) > 2:
        print(f"usage: python3 -m girsa.post {'|'.join(BENCHES)} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    supply = None
    if "SIGNOFF_VDD" in os.environ:
        try:
            supply = float(os.environ["SIGNOFF_VDD"])
        except ValueError:
            supply = math.nan
        if not (math.isfinite(supply) and supply > 0):
            print(f"girsa.post {argv[0]}: SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}, not a supply in volts", file=sys.stderr)
            return 2
    try:
        figures = BENCHES[argv[0]](folder, supply)
    except MeasureError as error:
        print(f"girsa.post {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
