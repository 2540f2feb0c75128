import math
import os
import sys
from pathlib import Path

from girsa import measure, post, predict, spice
from girsa.measure import MeasureError
from girsa.predict import PredictError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
FIT = ROOT / "build" / "fit"
LIMIT = 15.0
CORNERS = ("tt", "ss", "ff")
TEMPS = (-40, 27, 125)


def simulate(folder, header_text, netlist, supply):
    """Hold SNM in mV and write trip in percent of VDD from the project's own benches on one netlist."""
    folder = Path(folder)
    figures = {}
    for name, read in (("hold", post.hold), ("write", post.write)):
        place = folder / name
        spice.run_bench(place, BENCHES / f"{name}.sp", header_text, netlist, f"{name} bench for the model check")
        figures |= read(place, supply)
    return {"snm_mv": figures["snm_mv"], "trip_pct": figures["trip_pct"]}


def error_pct(predicted, simulated):
    if not (math.isfinite(predicted) and math.isfinite(simulated)) or simulated <= 0:
        raise MeasureError(f"no error against a simulated {simulated:g}")
    return abs(predicted - simulated) / simulated * 100


def compare(predicted, simulated):
    return {"snm_error_pct": error_pct(predicted["snm_mv"], simulated["snm_mv"]),
            "trip_error_pct": error_pct(predicted["trip_pct"], simulated["trip_pct"])}


def point(folder, netlist, corner, temp, supply, header_text=None, fit=FIT):
    """Predicted and simulated figures of one netlist at one corner, temperature and supply, and their errors."""
    sizes = predict.sizes_from_netlist(netlist)
    table = predict.table(fit, corner)
    predicted = predict.predict(sizes, table, temp, supply)
    if header_text is None:
        header_text = spice.header(corner, temp=temp, vdd=supply)
    simulated = simulate(folder, header_text, netlist, supply)
    return predicted, simulated, compare(predicted, simulated)


def check(netlist, folder, fit=FIT):
    """Rows of (corner, temp, predicted, simulated, errors) over the nine points, and whether all are within LIMIT."""
    rows = []
    for corner in CORNERS:
        supply = spice.corner(corner)["vdd"]
        for temp in TEMPS:
            place = Path(folder) / f"{corner}_{temp}"
            rows.append((corner, temp, *point(place, netlist, corner, temp, supply, fit=fit)))
    return rows, passes(rows)


def passes(rows):
    return all(max(errors.values()) <= LIMIT for *_, errors in rows)


def report(rows):
    lines = ["corner  temp  SNM predicted  SNM simulated  error  trip predicted  trip simulated  error"]
    for corner, temp, predicted, simulated, errors in rows:
        lines.append(f"{corner:6} {temp:5d}  {predicted['snm_mv']:10.1f} mV  {simulated['snm_mv']:10.1f} mV "
                     f"{errors['snm_error_pct']:5.1f} %  {predicted['trip_pct']:11.2f} %  {simulated['trip_pct']:11.2f} % "
                     f"{errors['trip_error_pct']:5.1f} %")
    return "\n".join(lines)


def main():
    try:
        folder, header, netlist, supply = spice.command_inputs()
        corner = os.environ["SIGNOFF_CORNER"]
        temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as error:
        print(f"girsa.model: needs SIGNOFF_CORNER and SIGNOFF_TEMP ({error})", file=sys.stderr)
        return 2
    except ValueError as error:
        print(f"girsa.model: {error}", file=sys.stderr)
        return 2
    if not math.isfinite(temp):
        print(f"girsa.model: SIGNOFF_TEMP is {os.environ['SIGNOFF_TEMP']!r}, not a temperature", file=sys.stderr)
        return 2
    try:
        header_text = f".include {header}"
        predicted, simulated, errors = point(folder, netlist, corner, temp, supply, header_text)
    except (MeasureError, PredictError, OSError) as error:
        print(f"girsa.model: {error}", file=sys.stderr)
        return 1
    for name, value in [("predicted_snm_mv", predicted["snm_mv"]), ("simulated_snm_mv", simulated["snm_mv"]),
                        ("predicted_trip_pct", predicted["trip_pct"]), ("simulated_trip_pct", simulated["trip_pct"]),
                        *errors.items()]:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
