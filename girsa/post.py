import os
import sys
from pathlib import Path

from girsa import measure
from girsa.measure import MeasureError


def points(table):
    return list(zip(measure.column(table, "v(xdut.q)"), measure.column(table, "v(xdut.qb)")))


def _held(table, high, name):
    q, qb = measure.column(table, "v(xdut.q)")[0], measure.column(table, "v(xdut.qb)")[0]
    if (q > qb) != high:
        raise MeasureError(f"{name}: the cell did not start with q {'high' if high else 'low'}")
    return table


def hold(folder):
    right = points(measure.read_table(folder / "right.txt"))
    left = points(measure.read_table(folder / "left.txt"))
    low, high = measure.lobes(right, left)
    return {"lobe_q0_mv": low * 1e3, "lobe_q1_mv": high * 1e3, "snm_mv": min(low, high) * 1e3}


def trip(table, bitline):
    """Bitline level in percent of its start where q and qb first cross, which is 100 where the cell lost its state
    before the bitline moved, and 0 where it never flipped."""
    sweep = measure.column(table, f"v({bitline})")
    q, qb = measure.column(table, "v(xdut.q)"), measure.column(table, "v(xdut.qb)")
    if sweep[0] <= sweep[-1] or sweep[0] <= 0:
        raise MeasureError(f"the sweep of {bitline} does not fall")
    crossing = measure.first_crossing(sweep, q, qb)
    return 0.0 if crossing is None else 100 * crossing / sweep[0]


def write(folder):
    to_zero = _held(measure.read_table(folder / "write0.txt"), True, "write0.txt")
    to_one = _held(measure.read_table(folder / "write1.txt"), False, "write1.txt")
    figures = {"trip0_pct": trip(to_zero, "bl"), "trip1_pct": trip(to_one, "blb")}
    return figures | {"trip_pct": min(figures.values())}


def leakage(folder):
    figures = {}
    for state in (0, 1):
        table = _held(measure.read_table(folder / f"leak{state}.txt"), bool(state), f"leak{state}.txt")
        currents = [measure.column(table, f"i({source})")[0] for source in ("vdd", "vbl", "vblb", "vrbl")]
        figures[f"leak_q{state}_pa"] = measure.supply_current(currents) * 1e12
    return figures | {"cell_pa": max(figures.values())}


BENCHES = {"hold": hold, "write": write, "leakage": leakage}


def main(argv):
    if not argv or argv[0] not in BENCHES or len(argv) > 2:
        print(f"usage: python3 -m girsa.post {'|'.join(BENCHES)} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[0]](folder)
    except MeasureError as error:
        print(f"girsa.post {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
