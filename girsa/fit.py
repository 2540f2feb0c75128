import dataclasses
import json
import math
import multiprocessing
import os
import shutil
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

import numpy as np

from girsa import device, spice
from girsa.device import FitError

WIDTHS = (0.42, 0.84, 1.68)
LENGTHS = (0.15, 0.25, 0.5, 1.0)
TEMPS = (-40, 27, 125)
MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
BODY = (0.0, 0.3, 0.6, 0.9)
LINEAR = 0.05
FINE_STEPS = 180
STEPS = 36
FLOOR = 1e-9
STRONG = 0.2
SUBTHRESHOLD = 0.1
EVALUATIONS = 300
PHI = np.linspace(0.1, 1.5, 141)
LIMITS = {
    "vt0": (-1.0, 2.0), "k": (1e-12, 1.0), "alpha": (1.0, 2.5), "kv": (0.01, 10.0), "gamma": (0.0, 2.0),
    "phi": (0.05, 2.0), "eta": (-0.2, 0.5), "lam": (-0.5, 2.0), "n": (0.1, 4.0),
}
THREADS = ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS")


@dataclasses.dataclass
class Sample:
    """Currents of one geometry in the n-type sense, from a gate sweep at LINEAR volts and from a grid of gate and drain
    voltages, each at every BODY bias."""
    gate: np.ndarray
    transfer: np.ndarray
    grid_gate: np.ndarray
    grid_drain: np.ndarray
    grid: np.ndarray


def kit_device(kind, name, drain, gate, source, bulk, w, l):
    return f"X{name} {drain} {gate} {source} {bulk} {MODELS[kind]} w={w:g} l={l:g}"


def step(supply, steps):
    return supply / steps, supply * (1 + 0.5 / steps)


def deck(title, header, kind, geometries, supply, instance=kit_device):
    sign = 1 if kind == "nfet" else -1
    lines = [title, header.rstrip(), "vg g 0 0", f"vd d 0 {LINEAR:g}", f"eg gate 0 g 0 {sign}", f"ed drain 0 d 0 {sign}"]
    lines += [f"vb{j} b{j} 0 {-sign * bias if bias else 0:g}" for j, bias in enumerate(BODY)]
    currents = []
    for i, (w, l) in enumerate(geometries):
        for j in range(len(BODY)):
            name = f"{i}_{j}"
            lines.append(f"va{name} drain d{name} 0")
            lines.append(instance(kind, name, f"d{name}", "gate", "0", f"b{j}", w, l))
            currents.append(f"i(va{name})")
    fine, fine_stop = step(supply, FINE_STEPS)
    coarse, coarse_stop = step(supply, STEPS)
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vg 0 {fine_stop:.9g} {fine:.9g}",
        f"wrdata transfer.txt v(g) {' '.join(currents)}",
        f"dc vd 0 {coarse_stop:.9g} {coarse:.9g} vg 0 {coarse_stop:.9g} {coarse:.9g}",
        f"wrdata grid.txt v(g) v(d) {' '.join(currents)}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read(path, columns, rows):
    try:
        with open(path) as file:
            names = file.readline().split()
            values = np.loadtxt(file, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: not an ngspice table ({error})") from None
    if names[1:] != columns:
        raise FitError(f"{path}: the vectors are not those that the deck writes")
    if values.shape != (rows, len(columns) + 1):
        raise FitError(f"{path}: {values.shape[0]} rows of {values.shape[1]} columns, not {rows} of {len(columns) + 1}")
    if not np.all(np.isfinite(values)):
        raise FitError(f"{path}: a value is not a finite number")
    return values[:, 1:]


def simulate(folder, header, kind, geometries, supply, instance=kit_device):
    """One ngspice run for every geometry at every body bias, read into a Sample per geometry."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    text = deck(f"device fit of {kind}", header, kind, geometries, supply, instance)
    try:
        spice.run(folder, text, "fit.sp")
    except spice.SpiceError as error:
        raise FitError(str(error)) from None

    sign = 1.0 if kind == "nfet" else -1.0
    currents = [f"i(va{i}_{j})" for i in range(len(geometries)) for j in range(len(BODY))]
    transfer = read(folder / "transfer.txt", ["v(g)", *currents], FINE_STEPS + 1)
    grid = read(folder / "grid.txt", ["v(g)", "v(d)", *currents], (STEPS + 1) ** 2)
    gate = grid[:, 0].reshape(STEPS + 1, STEPS + 1)
    drain = grid[:, 1].reshape(STEPS + 1, STEPS + 1)
    if np.ptp(gate, axis=1).max() > 1e-9 or np.ptp(drain, axis=0).max() > 1e-9:
        raise FitError(f"{folder / 'grid.txt'}: the gate and drain sweeps are not nested as the deck asks")

    samples = []
    for i in range(len(geometries)):
        columns = slice(i * len(BODY), (i + 1) * len(BODY))
        samples.append(Sample(
            gate=transfer[:, 0],
            transfer=sign * transfer[:, 1:][:, columns].T,
            grid_gate=gate[:, 0],
            grid_drain=drain[0],
            grid=sign * grid[:, 2:][:, columns].T.reshape(len(BODY), STEPS + 1, STEPS + 1),
        ))
    return samples


def threshold(gate, current, drain):
    """Vt by extrapolating the tangent at the largest transconductance to zero current, less half the drain voltage."""
    slope = np.gradient(current, gate)
    best = int(np.argmax(slope))
    if not slope[best] > 0:
        raise FitError("the current does not rise with the gate voltage")
    return gate[best] - current[best] / slope[best] - drain / 2


def linear(sample, w, l):
    """Vt at 50 mV of drain voltage and no body bias, and the largest transconductance there per square and per volt
    of drain voltage, the mobility term of the first sizing's bounds."""
    zero = sample.transfer[0]
    return threshold(sample.gate, zero, LINEAR), float(np.max(np.gradient(zero, sample.gate))) / (w / l) / LINEAR


def body_effect(biases, thresholds):
    """vt0, gamma and phi of Vt = vt0 + gamma (sqrt(phi + Vsb) - sqrt(phi)), by least squares over a fixed set of phi."""
    biases, thresholds = np.asarray(biases, dtype=float), np.asarray(thresholds, dtype=float)
    best = None
    for phi in PHI:
        rise = np.sqrt(phi + biases) - math.sqrt(phi)
        design = np.column_stack([np.ones_like(rise), rise])
        (vt0, gamma), *_ = np.linalg.lstsq(design, thresholds, rcond=None)
        gamma = max(gamma, 0.0)
        vt0 = float(np.mean(thresholds - gamma * rise))
        error = float(np.sum((vt0 + gamma * rise - thresholds) ** 2))
        if best is None or error < best[0]:
            best = (error, vt0, gamma, phi)
    return best[1], best[2], float(best[3])


def log_slope(gate, current, upper):
    """The steepest rise of ln Id per volt below the gate voltage upper, over currents above FLOOR, or None without
    two such points."""
    chosen = (gate <= upper) & (current > FLOOR)
    if np.count_nonzero(chosen) < 2:
        return None
    logs = np.log(current[chosen])
    slopes = np.diff(logs) / np.diff(gate[chosen])
    return float(np.max(slopes)) if slopes.size else None


def crossing(gate, current, level):
    """The gate voltage at which a rising current first reaches level, interpolated in log current, or None."""
    above = np.nonzero(current >= level)[0]
    if above.size == 0 or above[0] == 0 or current[above[0] - 1] <= 0:
        return None
    i = above[0]
    low, high = math.log(current[i - 1]), math.log(current[i])
    return gate[i - 1] + (math.log(level) - low) / (high - low) * (gate[i] - gate[i - 1])


def extract(sample, w, l, temp):
    """A starting point for the refinement, taken from the curves step by step as a device engineer would."""
    ut = device.thermal_voltage(temp)
    ratio = w / l

    # threshold and body effect at 50 mV
    linear = [threshold(sample.gate, current, LINEAR) for current in sample.transfer]
    vt_linear, gamma, phi = body_effect(BODY, linear)
    zero = sample.transfer[0]

    # barrier lowering at a subthreshold current
    saturated = sample.grid[0][:, -1]
    drain = sample.grid_drain[-1]
    level = np.interp(vt_linear - SUBTHRESHOLD, sample.gate, zero)
    low, high = crossing(sample.gate, zero, level), crossing(sample.grid_gate, saturated, level)
    eta = 0.0 if level <= FLOOR or low is None or high is None else (low - high) / (drain - LINEAR)
    vt0 = vt_linear + eta * LINEAR

    # saturation index and mobility term
    overdrive = sample.grid_gate - (vt0 - eta * drain)
    chosen = (overdrive >= STRONG) & (saturated > FLOOR)
    if np.count_nonzero(chosen) < 3:
        raise FitError(f"fewer than 3 points lie {STRONG:g} V above threshold at full drain voltage")
    alpha, scale = np.polyfit(np.log(overdrive[chosen]), np.log(saturated[chosen]), 1)

    # output conductance beyond barrier lowering
    output = sample.grid[0][-1]
    top = sample.grid_drain >= 0.75 * drain
    conductance = np.polyfit(sample.grid_drain[top], output[top], 1)[0]
    lam = conductance / output[-1] - alpha * eta / overdrive[-1]
    k = math.exp(scale) / (ratio * (1 + lam * drain))

    # knee from the linear current
    linear_overdrive = sample.gate[-1] - vt_linear
    if linear_overdrive < STRONG:
        raise FitError(f"Vt {vt_linear:.3f} V lies within {STRONG:g} V of the full gate voltage")
    fraction = zero[-1] / (k * ratio * linear_overdrive ** alpha * (1 + lam * LINEAR))
    knee = LINEAR / (1 - math.sqrt(1 - min(fraction, 0.99)))
    kv = max(knee - 2 * ut, 0.1 * knee) / linear_overdrive ** (alpha / 2)

    # subthreshold slope
    rise = log_slope(sample.gate, zero, vt_linear - SUBTHRESHOLD)
    # a device without subthreshold conduction, such as a level-1 model, starts from n = 1
    n = 1.0 if rise is None else alpha / (2 * ut * rise)

    start = {"vt0": vt0, "k": k, "alpha": alpha, "kv": kv, "gamma": gamma, "phi": phi, "eta": eta, "lam": lam, "n": n}
    return {name: float(value) for name, value in start.items()}


def points(sample):
    """Gate-source, drain-source and source-bulk voltages with the currents, over both sweeps and every body bias."""
    gate, drain = np.meshgrid(sample.grid_gate, sample.grid_drain, indexing="ij")
    parts = []
    for j, bias in enumerate(BODY):
        parts.append((sample.gate, np.full_like(sample.gate, LINEAR), np.full_like(sample.gate, bias), sample.transfer[j]))
        parts.append((gate.ravel(), drain.ravel(), np.full(gate.size, bias), sample.grid[j].ravel()))
    return tuple(np.concatenate(column) for column in zip(*parts))


def strong(sample):
    """A mask over points() of the points at least STRONG volts above the threshold at their body bias."""
    masks = []
    for j, current in enumerate(sample.transfer):
        vt = threshold(sample.gate, current, LINEAR)
        masks.append(sample.gate >= vt + STRONG)
        masks.append(np.repeat(sample.grid_gate >= vt + STRONG, sample.grid_drain.size))
    return np.concatenate(masks)


def errors(relative, chosen):
    """rms and largest magnitude of the relative errors that chosen selects, in percent."""
    picked = relative[chosen]
    if picked.size == 0:
        raise FitError(f"no simulated current lies above {FLOOR:g} A")
    return 100 * float(np.sqrt(np.mean(picked ** 2))), 100 * float(np.max(np.abs(picked)))


def refine(sample, start, w, l, temp):
    """least_squares from start over every point, each weighted by the simulated current plus FLOOR."""
    from scipy.optimize import least_squares

    vgs, vds, vsb, current = points(sample)
    weight = 1 / (np.abs(current) + FLOOR)
    lower = np.array([LIMITS[name][0] for name in device.PARAMETERS])
    upper = np.array([LIMITS[name][1] for name in device.PARAMETERS])
    # least_squares needs a start inside the bounds, and a clipped extraction is still the better start
    margin = 1e-9 * (upper - lower)
    inside = np.clip([start[name] for name in device.PARAMETERS], lower + margin, upper - margin)

    def model(values):
        return device.forward_current(dict(zip(device.PARAMETERS, values)), w, l, vgs, vds, vsb, temp)

    result = least_squares(lambda values: (model(values) - current) * weight, inside, bounds=(lower, upper),
                           x_scale="jac", max_nfev=EVALUATIONS)
    if result.status <= 0 or not np.all(np.isfinite(result.fun)):
        raise FitError(f"the refinement did not converge within {EVALUATIONS} evaluations ({result.message})")
    params = {name: float(value) for name, value in zip(device.PARAMETERS, result.x)}
    relative = (model(result.x) - current) / np.maximum(np.abs(current), FLOOR)
    above = current > FLOOR
    return params, errors(relative, above), errors(relative, above & strong(sample))


def fit(sample, w, l, temp):
    """The fitted parameters, the errors above FLOOR and the errors in strong inversion of one geometry."""
    try:
        with np.errstate(all="ignore"):
            start = extract(sample, w, l, temp)
            if not all(math.isfinite(value) for value in start.values()):
                raise FitError(f"the extraction gave {', '.join(f'{name} {value:.4g}' for name, value in start.items())}")
            return refine(sample, start, w, l, temp)
    except (ValueError, ArithmeticError, np.linalg.LinAlgError) as error:
        raise FitError(f"the fit failed: {error}") from None


def task(job):
    corner, temp, kind, runs = job
    place = f"{corner} {kind} at {temp:g} C"
    try:
        entry = spice.corner(corner)
        header = spice.header(corner, temp=temp)
        geometries = [(w, l) for w in WIDTHS for l in LENGTHS]
        samples = simulate(Path(runs) / corner / f"{temp:g}" / kind, header, kind, geometries, entry["vdd"])
        results = []
        for (w, l), sample in zip(geometries, samples):
            try:
                params, (rms, largest), (strong_rms, strong_largest) = fit(sample, w, l, temp)
                vt_linear, mobility = linear(sample, w, l)
            except FitError as error:
                raise FitError(f"W {w:g} um L {l:g} um: {error}") from None
            results.append({"w": w, "l": l, "params": params, "vt_linear": vt_linear, "mobility": mobility,
                            "rms_error_pct": rms, "max_error_pct": largest, "strong_rms_pct": strong_rms,
                            "strong_max_pct": strong_largest})
        return results
    except (FitError, spice.SpiceError) as error:
        raise FitError(f"{place}: {error}") from None


def worst(results, key):
    """The result with the largest value of key; the first such result on a tie."""
    if not results:
        raise FitError("no fit results to compare")
    return max(results, key=lambda result: result[key])


def summary(corner, kind, found):
    """One line on the worst geometries of one corner and kind; found holds (temp, result) pairs."""
    results = [dict(result, temp=temp) for temp, result in found]
    parts = []
    for label, key in (("rms", "rms_error_pct"), ("max", "max_error_pct"),
                       ("strong inversion rms", "strong_rms_pct"), ("strong inversion max", "strong_max_pct")):
        chosen = worst(results, key)
        parts.append(f"{label} {chosen[key]:.1f} % at W {chosen['w']:g} L {chosen['l']:g} um {chosen['temp']:g} C")
    return f"{corner} {kind}: worst " + ", ".join(parts)


def table(corner, entry, found):
    temps = {}
    for (temp, kind), results in found.items():
        slot = temps.setdefault(f"{temp:g}", {})
        slot[kind] = [{key: result[key] for key in ("w", "l", "params", "vt_linear", "mobility", "rms_error_pct",
                                                    "max_error_pct")}
                      for result in results]
    return {"corner": corner, "process": entry["process"], "vdd": entry["vdd"], "temps": temps}


def write(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(json.dumps(data, indent=1) + "\n")
    os.replace(partial, path)


def build(corners, out, runs, jobs):
    """Fit both kinds at every temperature of the named corners, or of every corner when corners is empty, and write
    one table per corner. Yields the lines of the report as each table is written."""
    if jobs < 1:
        raise FitError(f"-j {jobs}: at least one job is needed")
    try:
        known = spice.corners()
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FitError(f"cannot read the corners: {error}") from None
    corners = list(dict.fromkeys(corners or known))
    unknown = [corner for corner in corners if corner not in known]
    if unknown:
        raise FitError(f"no corner {', '.join(unknown)}; the corners are {', '.join(known)}")
    work = [(corner, temp, kind, str(runs)) for corner in corners for temp in TEMPS for kind in device.KINDS]

    # spawned workers read these before numpy starts, so each fit uses one core as its ngspice run does
    saved = {name: os.environ.get(name) for name in THREADS}
    os.environ.update({name: "1" for name in THREADS})
    pool = ProcessPoolExecutor(max_workers=min(jobs, len(work)), mp_context=multiprocessing.get_context("spawn"))
    try:
        futures = [pool.submit(task, job) for job in work]
        done = {}
        for job, future in zip(work, futures):
            corner, temp, kind, _ = job
            try:
                done[corner, temp, kind] = future.result()
            except BrokenProcessPool:
                raise FitError(f"a worker of the fit stopped while fitting {corner} {kind} at {temp:g} C") from None
            if all((corner, each, other) in done for each in TEMPS for other in device.KINDS):
                found = {(each, other): done[corner, each, other] for each in TEMPS for other in device.KINDS}
                path = device.table_path(out, corner)
                write(path, table(corner, known[corner], found))
                yield f"wrote {path}"
                for other in device.KINDS:
                    yield summary(corner, other, [(each, result) for each in TEMPS for result in found[each, other]])
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
        for name, value in saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value


def command(args):
    jobs = (os.cpu_count() or 1) if args.jobs is None else args.jobs
    try:
        for line in build(args.corner, Path(args.out), Path(args.runs), jobs):
            print(line, flush=True)
    except FitError as error:
        print(f"girsa: {error}", file=sys.stderr)
        return 2
    return 0
