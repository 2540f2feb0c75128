import fcntl
import re
from functools import partial
from pathlib import Path

import numpy as np

from girsa import cell, device, measure, sizing
from girsa.device import FitError
from girsa.measure import MeasureError

POINTS = 201
HALVINGS = 26
TRIP_RESOLUTION = 1e-4
TRIP_HALVINGS = 16
STATE_PASSES = 6


class PredictError(Exception):
    pass


def sizes_from_netlist(path):
    """The size of each device of sram10t_cell in a schematic or extracted netlist, found by its terminals.

    Devices in parallel, as an extraction may split one, add their widths and must share their length.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PredictError(f"{path}: cannot read the netlist ({error})") from None
    text = re.sub(r"\n\+", " ", text)
    body = re.search(rf"(?ims)^\.subckt\s+{cell.NAME}\b(.*?)^\.ends", text)
    if not body:
        raise PredictError(f"{path}: no subcircuit {cell.NAME}")
    roles = {}
    for one in cell.DEVICES:
        key = (one.kind, one.gate.lower(), frozenset((one.drain.lower(), one.source.lower())))
        roles[key] = one.name
    found = {}
    for line in body[1].splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x"):
            continue
        model = words[5].lower()
        kind = next((kind for kind in device.KINDS if model == f"sky130_fd_pr__{kind}_01v8"), None)
        if kind is None:
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        name = roles.get((kind, gate, frozenset((drain, source))))
        if name is None:
            raise PredictError(f"{path}: {words[0]} ({kind}, gate {gate}, {drain} to {source}) is no device of {cell.NAME}")
        values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        try:
            w, l = float(values["w"]), float(values["l"])
        except (KeyError, ValueError):
            raise PredictError(f"{path}: {words[0]} has no w and l in um") from None
        if name in found and abs(found[name].l - l) > 1e-9:
            raise PredictError(f"{path}: the parts of {name} differ in length")
        found[name] = sizing.Size(sizing.nm(found[name].w + w if name in found else w) / 1000, l)
    missing = [one.name for one in cell.DEVICES if one.name not in found]
    if missing:
        raise PredictError(f"{path}: no device found for {', '.join(missing)}")
    return found


class Cell:
    """The fitted devices of one sizing at one corner, temperature and supply."""

    def __init__(self, sizes, table, temp, vdd):
        self.temp, self.vdd = temp, vdd
        self.devices = {}
        for one in cell.DEVICES:
            size = sizes[one.name]
            self.devices[one.name] = (one.kind, size.w, size.l, device.parameters(table, one.kind, size.w, size.l, temp))

    def current(self, name, vg, vd, vs, vb):
        kind, w, l, params = self.devices[name]
        return device.drain_current(params, kind, w, l, vg, vd, vs, vb, self.temp)


def bisect(function, low, high, halvings):
    """The root of a function that rises with its argument, elementwise between arrays low and high."""
    low, high = np.array(low, dtype=float), np.array(high, dtype=float)
    for _ in range(halvings):
        middle = (low + high) / 2
        above = function(middle) > 0
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return (low + high) / 2


def tail_node(model, pull_down, tail, gate, output):
    """The node between a pull-down and its tail switch, which is on, where the two carry one current."""
    def excess(node):
        return model.current(tail, model.vdd, node, 0.0, 0.0) - model.current(pull_down, gate, output, node, 0.0)
    return bisect(excess, np.zeros_like(output), output, HALVINGS)


def inverter(model, side, vin, bitline, word):
    """The output of one half of the latch for each input voltage, with both tails on and its access device on the
    bitline.

    side "left" drives Q from QB through MPL, MNL and MTL, with MAL to BL; side "right" drives QB from Q through MPR,
    MNR and MTR, with MAR to BLB.
    """
    pull_up, pull_down, tail, access = (("MPL", "MNL", "MTL", "MAL") if side == "left" else ("MPR", "MNR", "MTR", "MAR"))
    vdd = model.vdd
    vin = np.asarray(vin, dtype=float)

    def leaving(vout):
        node = tail_node(model, pull_down, tail, vin, vout)
        return (model.current(pull_up, vin, vout, vdd, vdd) + model.current(pull_down, vin, vout, node, 0.0)
                - model.current(access, word, bitline, vout, 0.0))

    return bisect(leaving, np.zeros_like(vin), np.full_like(vin, vdd), HALVINGS)


def right_curve(model, blb, word):
    sweep = np.linspace(0.0, model.vdd, POINTS)
    return list(zip(sweep, inverter(model, "right", sweep, blb, word)))


def left_curve(model, bl, word):
    sweep = np.linspace(0.0, model.vdd, POINTS)
    return list(zip(inverter(model, "left", sweep, bl, word), sweep))


def hold_snm(model):
    """The smaller lobe of the hold butterfly in volts, with both bitlines at VDD and WL low."""
    return min(measure.lobes(right_curve(model, model.vdd, 0.0), left_curve(model, model.vdd, 0.0)))


def write_trip(model):
    """The bitline level in percent of VDD at which each stored value is lost, with WL high and both tails on, and the
    worse of the two. A direction in which the cell holds with its bitline at 0 gives 0."""
    vdd = model.vdd
    steady = {"left": left_curve(model, vdd, vdd), "right": right_curve(model, vdd, vdd)}

    def holds(high, level):
        if high:
            right, left = steady["right"], left_curve(model, level, vdd)
        else:
            right, left = right_curve(model, level, vdd), steady["left"]
        low_lobe, high_lobe = measure.lobes(right, left)
        return (high_lobe if high else low_lobe) > 0

    trips = {}
    for name, high in (("trip0_pct", True), ("trip1_pct", False)):
        if not holds(high, vdd):
            raise PredictError(f"the cell loses its {'1' if high else '0'} before the bitline moves")
        if holds(high, 0.0):
            trips[name] = 0.0
            continue
        try:
            level = measure.bisect(partial(holds, high), vdd, 0.0, TRIP_RESOLUTION * vdd, TRIP_HALVINGS)
        except MeasureError as error:
            raise PredictError(f"the {name[:5]} search: {error}") from None
        trips[name] = 100 * level / vdd
    return trips | {"trip_pct": min(trips.values())}


def predict(sizes, table, temp, vdd):
    model = Cell(sizes, table, temp, vdd)
    return {"snm_mv": hold_snm(model) * 1e3} | write_trip(model)


def table(folder, corner):
    """The fit table of a corner, fitted first if it is missing. Runs that need the same missing table at once wait
    for each other on a lock beside the tables, so that the table is fitted once."""
    folder = Path(folder)
    if not device.table_path(folder, corner).exists():
        from girsa import fit

        folder.mkdir(parents=True, exist_ok=True)
        with open(folder / ".lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            if not device.table_path(folder, corner).exists():
                try:
                    for _ in fit.build([corner], folder, folder.parent / "runs" / "fit", 1):
                        pass
                except FitError as error:
                    raise PredictError(str(error)) from None
    return load_table(folder, corner)


def load_table(folder, corner):
    try:
        return device.load(folder, corner)
    except FitError as error:
        raise PredictError(str(error)) from None


def state(model, high):
    """Q, QB and the left tail node TL of the cell in hold, holding Q high or low."""
    vdd = model.vdd
    q, qb = (np.array([vdd]), np.array([0.0])) if high else (np.array([0.0]), np.array([vdd]))
    for _ in range(STATE_PASSES):
        q = inverter(model, "left", qb, vdd, 0.0)
        qb = inverter(model, "right", q, vdd, 0.0)
    if (q[0] > qb[0]) != high:
        raise PredictError(f"the cell does not hold Q {'high' if high else 'low'} at {vdd:g} V")
    return q, qb, tail_node(model, "MNL", "MTL", qb, q)


def leakage(model, high):
    """Current drawn from VDD, BL, BLB and RBL in hold, in amperes."""
    vdd = model.vdd
    q, qb, tl = state(model, high)

    def excess(node):
        return model.current("MRS", q, node, tl, 0.0) - model.current("MRA", 0.0, vdd, node, 0.0)

    rx = bisect(excess, tl, np.full(1, vdd), HALVINGS)
    drawn = (-model.current("MPL", qb, q, vdd, vdd) - model.current("MPR", q, qb, vdd, vdd)
             + model.current("MAL", 0.0, vdd, q, 0.0) + model.current("MAR", 0.0, vdd, qb, 0.0)
             + model.current("MRA", 0.0, vdd, rx, 0.0))
    return float(drawn[0])


def retention(sizes, table, temp, top):
    """The lowest supply at which both hold lobes stay open, searched as the retention bench searches."""
    from girsa import retention as search

    def is_open(supply):
        return hold_snm(Cell(sizes, table, temp, supply)) > 0

    return measure.descend(lambda supplies: map(is_open, supplies), is_open, top, search.FLOOR, search.STEP,
                           search.RESOLUTION, search.LEVELS, search.HALVINGS)
