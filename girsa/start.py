import math

from girsa import cell, sizing
from girsa.predict import PredictError


MINIMUM = sizing.Size(sizing.MIN_WIDTH, sizing.MIN_LENGTH)


def measured(table, kind, temp):
    """Vt at 50 mV of drain voltage and the mobility term of a minimum device, as the fit extracted them from
    ngspice, both positive for either kind."""
    entries = table["temps"].get(f"{temp:g}", {}).get(kind, [])
    entry = next((one for one in entries if (one.get("w"), one.get("l")) == (MINIMUM.w, MINIMUM.l)), None)
    values = [entry.get(name) if entry else None for name in ("vt_linear", "mobility")]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise PredictError(f"the fit table of corner {table.get('corner')} has no threshold and mobility of a minimum "
                           f"{kind} at {temp:g} C; refit it with girsa fit")
    return values


def read_bound(vdd, vtn):
    """Largest (W/L) of the access device over (W/L) of the pull-down for which a read, or a half-selected cell with
    WL high and its bitlines at VDD, leaves the low node below the other pull-down's threshold."""
    if not 0 < 2 * vtn < vdd:
        raise PredictError(f"no read bound for VDD {vdd:g} V and Vtn {vtn:g} V")
    return 2 * vtn * (vdd - 1.5 * vtn) / (vdd - 2 * vtn) ** 2


def write_bound(vdd, vtn, vtp, mobility_ratio):
    """Largest (W/L) of the pull-up over (W/L) of the access device for which the access device pulls the high node
    below the other pull-down's threshold. vtp is negative, as for a pfet."""
    if not (0 < 1.5 * vtn < vdd and vtp < 0 < vdd + vtp and mobility_ratio > 0):
        raise PredictError(f"no write bound for VDD {vdd:g} V, Vtn {vtn:g} V and Vtp {vtp:g} V")
    return mobility_ratio * 2 * vtn * (vdd - 1.5 * vtn) / (vdd + vtp) ** 2


def aspect(size):
    return size.w / size.l


def effective(pull_down, tail):
    """(W/L) of a pull-down in series with its tail switch, taken as one device."""
    return 1 / (1 / aspect(pull_down) + 1 / aspect(tail))


def up_to_grid(width):
    steps = math.ceil(round(width / sizing.GRID, 6))
    return max(sizing.MIN_WIDTH, steps * sizing.GRID)


def first_sizing(vdd, vtn, vtp, mobility_ratio, name=cell.NAME):
    """The smallest cell that meets both bounds with the access devices, the pull-ups and the read stack at the
    minimum size. In the 10T cell the pull-downs and tails share one width, so that each pair meets the read bound
    together."""
    ratio_limit = read_bound(vdd, vtn)
    if aspect(MINIMUM) / aspect(MINIMUM) > write_bound(vdd, vtn, vtp, mobility_ratio):
        raise PredictError("a minimum pull-up is too strong for a minimum access device to write the cell")

    # series pair of equal width W at minimum length gives W / (2 L) as one device
    stack = 2 if name == cell.NAME else 1
    width = up_to_grid(stack * MINIMUM.l * aspect(MINIMUM) / ratio_limit)
    if width > sizing.MAX_WIDTH:
        raise PredictError(f"the pull-downs would need W {width:g} um, above the {sizing.MAX_WIDTH} um GIRSA accepts")
    strong = sizing.Size(width, MINIMUM.l)
    return {one.name: strong if one.name in ("MNL", "MNR", "MTL", "MTR") else MINIMUM for one in cell.DEVICES_OF[name]}


def text(sizes, source, bounds, name=cell.NAME):
    return sizing.text(name, sizes, [f"written by girsa start from {source}", bounds])
