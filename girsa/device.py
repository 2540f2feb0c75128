import json
import math
from pathlib import Path

import numpy as np

BOLTZMANN_PER_CHARGE = 8.617333262e-5
PARAMETERS = ("vt0", "k", "alpha", "kv", "gamma", "phi", "eta", "lam", "n")
KINDS = ("nfet", "pfet")


class FitError(Exception):
    pass


def thermal_voltage(temp):
    return BOLTZMANN_PER_CHARGE * (temp + 273.15)


def forward_current(params, w, l, vgs, vds, vsb, temp):
    """Drain current of an n-type device with its drain at or above its source, in the sense of the n-type device.

    Vt rises with the source-bulk voltage and falls with the drain voltage. The overdrive is smoothed into
    subthreshold, where the current falls by a decade for every ln(10) * 2 * n * Ut / alpha of gate voltage, and the
    alpha-power law of Sakurai and Newton holds above threshold. n is taken at zero source-bulk voltage and scales
    with the slope factor of the depletion charge, 1 + gamma / (2 sqrt(phi + Vsb)), so the subthreshold slope
    steepens under reverse body bias.
    """
    ut = thermal_voltage(temp)
    vsb = np.maximum(vsb, -0.9 * params["phi"])
    root = np.sqrt(params["phi"] + vsb)
    vt = params["vt0"] + params["gamma"] * (root - math.sqrt(params["phi"])) - params["eta"] * vds
    body = (1 + params["gamma"] / (2 * root)) / (1 + params["gamma"] / (2 * math.sqrt(params["phi"])))
    spread = 2 * params["n"] * body * ut
    overdrive = spread * np.logaddexp(0.0, (vgs - vt) / spread)
    saturated = params["k"] * (w / l) * overdrive ** params["alpha"]
    knee = params["kv"] * overdrive ** (params["alpha"] / 2) + 2 * ut
    ratio = np.minimum(vds / knee, 1.0)
    return saturated * ratio * (2 - ratio) * (1 + params["lam"] * vds)


def drain_current(params, kind, w, l, vg, vd, vs, vb, temp):
    """Current into the drain terminal of one device, for either sign of drain-source voltage."""
    sign = 1.0 if kind == "nfet" else -1.0
    vg, vd, vs, vb = (sign * np.asarray(value, dtype=float) for value in (vg, vd, vs, vb))
    swapped = vd < vs
    low = np.where(swapped, vd, vs)
    high = np.where(swapped, vs, vd)
    current = forward_current(params, w, l, vg - low, high - low, low - vb, temp)
    return sign * np.where(swapped, -current, current)


def table_path(folder, corner):
    return Path(folder) / f"{corner}.json"


def load(folder, corner):
    path = table_path(folder, corner)
    try:
        table = json.loads(path.read_text())
    except FileNotFoundError:
        raise FitError(f"{path}: no fit table; run girsa fit") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise FitError(f"{path}: not a fit table ({error})") from None
    if not isinstance(table, dict) or table.get("corner") != corner or not isinstance(table.get("temps"), dict):
        raise FitError(f"{path}: not a fit table of corner {corner}")
    defect = first_defect(table["temps"])
    if defect:
        raise FitError(f"{path}: {defect}")
    return table


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def first_defect(temps):
    for temp, kinds in temps.items():
        if not isinstance(kinds, dict) or not kinds:
            return f"no devices at {temp} C"
        for kind, entries in kinds.items():
            if kind not in KINDS or not isinstance(entries, list) or not entries:
                return f"{kind} at {temp} C is not a list of fitted devices"
            for entry in entries:
                if not isinstance(entry, dict) or not all(finite(entry.get(key)) and entry[key] > 0 for key in ("w", "l")):
                    return f"{kind} at {temp} C has an entry without a positive W and L"
                params = entry.get("params")
                missing = [name for name in PARAMETERS if not (isinstance(params, dict) and finite(params.get(name)))]
                if missing:
                    return f"{kind} W {entry['w']:g} um L {entry['l']:g} um at {temp} C has no finite {', '.join(missing)}"
    return None


def parameters(table, kind, w, l, temp):
    """The fitted parameters of one device, interpolated in 1/W and 1/L between the four nearest grid points."""
    entries = table["temps"].get(f"{temp:g}", {}).get(kind)
    if not entries:
        raise FitError(f"the fit table of corner {table['corner']} has no {kind} at {temp:g} C")
    widths = sorted({entry["w"] for entry in entries})
    lengths = sorted({entry["l"] for entry in entries})
    if not (widths[0] <= w <= widths[-1] and lengths[0] <= l <= lengths[-1]):
        raise FitError(f"{kind} W {w:g} um L {l:g} um lies outside the fitted grid")
    found = {(entry["w"], entry["l"]): entry["params"] for entry in entries}

    def bracket(values, value):
        upper = next(i for i, each in enumerate(values) if each >= value)
        lower = max(upper - 1, 0)
        if values[upper] == value or lower == upper:
            return values[upper], values[upper], 0.0
        a, b = values[lower], values[upper]
        return a, b, (1 / value - 1 / a) / (1 / b - 1 / a)

    w0, w1, s = bracket(widths, w)
    l0, l1, t = bracket(lengths, l)
    corners = [(w0, l0, (1 - s) * (1 - t)), (w1, l0, s * (1 - t)), (w0, l1, (1 - s) * t), (w1, l1, s * t)]
    result = {}
    for name in PARAMETERS:
        total = 0.0
        for width, length, weight in corners:
            if weight:
                if (width, length) not in found:
                    raise FitError(f"the fit table has no {kind} at W {width:g} um L {length:g} um")
                total += weight * found[width, length][name]
        result[name] = total
    return result
