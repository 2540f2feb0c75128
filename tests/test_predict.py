import shutil
from pathlib import Path

import pytest

from girsa import cell, model, post, predict, sizing, spice
from girsa.measure import MeasureError
from girsa.predict import PredictError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SQUARE_LAW = CASES / "square_law_cell.spice"

# the level-1 devices of square_law_cell.spice in the terms of the compact model, with subthreshold conduction
# squeezed out since level 1 has none
NFET = {"vt0": 0.5, "k": 150e-6, "alpha": 2.0, "kv": 1.0, "gamma": 0.0, "phi": 0.8, "eta": 0.0, "lam": 0.0, "n": 0.5}
PFET = dict(NFET, k=50e-6)


def square_law_table():
    return {"corner": "tt", "temps": {"27": {"nfet": [{"w": 0.42, "l": 0.15, "params": NFET}],
                                            "pfet": [{"w": 0.42, "l": 0.15, "params": PFET}]}}}


def minimum():
    return {one.name: sizing.Size(0.42, 0.15) for one in cell.DEVICES}


def test_prediction_agrees_with_ngspice_on_a_square_law_cell(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    simulated = model.simulate(tmp_path, ".temp 27\n.param vdd=1.8", SQUARE_LAW, 1.8)
    predicted = predict.predict(minimum(), square_law_table(), 27, 1.8)
    print(f"square-law cell: SNM {predicted['snm_mv']:.1f} mV predicted, {simulated['snm_mv']:.1f} mV simulated; "
          f"trip {predicted['trip_pct']:.2f} % predicted, {simulated['trip_pct']:.2f} % simulated")
    assert predicted["snm_mv"] == pytest.approx(simulated["snm_mv"], rel=0.03)
    assert predicted["trip_pct"] == pytest.approx(simulated["trip_pct"], rel=0.03)


@pytest.mark.parametrize("wide", ["MPL", "MPR"])
def test_write_trip_is_the_worse_direction_in_both_orders(wide):
    sizes = minimum() | {wide: sizing.Size(0.84, 0.15)}
    table = square_law_table()
    table["temps"]["27"]["pfet"].append({"w": 0.84, "l": 0.15, "params": PFET})
    found = predict.write_trip(predict.Cell(sizes, table, 27, 1.8))
    weaker, stronger = ("trip0_pct", "trip1_pct") if wide == "MPL" else ("trip1_pct", "trip0_pct")
    assert found[stronger] > found[weaker] + 1
    assert found["trip_pct"] == found[weaker]


def test_a_cell_that_loses_its_value_with_both_bitlines_high_is_refused():
    sizes = minimum() | {"MAL": sizing.Size(1.68, 0.15), "MAR": sizing.Size(1.68, 0.15)}
    table = square_law_table()
    table["temps"]["27"]["nfet"].append({"w": 1.68, "l": 0.15, "params": NFET})
    with pytest.raises(PredictError, match="before the bitline moves"):
        predict.write_trip(predict.Cell(sizes, table, 27, 1.8))


def test_sizes_come_from_the_schematic_netlist():
    assert predict.sizes_from_netlist(ROOT / "netlists/sram10t_cell.spice") == sizing.load(ROOT / "design/sram10t.toml")


def extracted(tmp_path, lines):
    path = tmp_path / "cells.spice"
    path.write_text("* extracted\n.subckt sram10t_cell BL BLB RBL LW RW WL RWL VDD VSS\n" + "\n".join(lines) + "\n.ends\n")
    return path


EXTRACTED = [
    "X0 qb q tr VSS sky130_fd_pr__nfet_01v8 ad=0.0588 w=0.42 l=0.15",
    "X1 qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15",
    "X2 BLB WL qb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
    "X3 tl qb q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
    "X4 q WL BL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
    "X5 VDD qb q VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15",
    "X6 RBL RWL rx VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
    "X7 rx q tl VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
    "X8 tl LW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
    "X9 VSS RW tr VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
]


def test_sizes_come_from_an_extracted_netlist_by_terminals(tmp_path):
    assert predict.sizes_from_netlist(extracted(tmp_path, EXTRACTED)) == minimum()


def test_parallel_parts_add_their_widths(tmp_path):
    lines = EXTRACTED[:1] + ["X10 tr q qb VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15"] + EXTRACTED[1:]
    assert predict.sizes_from_netlist(extracted(tmp_path, lines))["MNR"] == sizing.Size(0.92, 0.15)


@pytest.mark.parametrize("lines, message", [
    (EXTRACTED[:-1], "no device found for MTR"),
    (EXTRACTED + ["X10 q RW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"], "is no device of sram10t_cell"),
    (EXTRACTED[:1] + ["X10 tr q qb VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3"] + EXTRACTED[1:], "differ in length"),
    (EXTRACTED[:-1] + ["X9 VSS RW tr VSS sky130_fd_pr__nfet_01v8 w=wide l=0.15"], "has no w and l"),
])
def test_a_netlist_that_is_not_the_cell_is_refused(tmp_path, lines, message):
    with pytest.raises(PredictError, match=message):
        predict.sizes_from_netlist(extracted(tmp_path, lines))


@pytest.mark.parametrize("text, message", [(None, "cannot read"), ("* nothing here\n", "no subcircuit sram10t_cell")])
def test_a_missing_or_empty_netlist_is_refused(tmp_path, text, message):
    path = tmp_path / "cells.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(PredictError, match=message):
        predict.sizes_from_netlist(path)


@pytest.mark.parametrize("text, message", [(None, "no fit table"), ("", "not a fit table"), ("{\"corner\": 3", "not a fit table"),
                                           ("{\"corner\": \"ss\", \"temps\": {}}", "not a fit table of corner tt")])
def test_a_missing_or_garbled_fit_table_is_refused(tmp_path, text, message):
    if text is not None:
        (tmp_path / "tt.json").write_text(text)
    with pytest.raises(PredictError, match=message):
        predict.load_table(tmp_path, "tt")


def test_a_corner_of_another_kit_is_refused(tmp_path):
    with pytest.raises(spice.SpiceError, match="no corner nokit"):
        spice.corner("nokit")


@pytest.mark.parametrize("predicted, passed", [(115.0, True), (115.01, False), (85.0, True), (84.99, False)])
def test_error_just_inside_and_just_past_the_limit(predicted, passed):
    errors = model.compare({"snm_mv": predicted, "trip_pct": 50.0}, {"snm_mv": 100.0, "trip_pct": 50.0})
    assert (max(errors.values()) <= model.LIMIT) == passed


@pytest.mark.parametrize("first, second", [(3.0, 16.0), (16.0, 3.0)])
def test_the_worse_point_decides(first, second):
    rows = [("tt", -40, {}, {}, {"snm_error_pct": first, "trip_error_pct": 1.0}),
            ("tt", 27, {}, {}, {"snm_error_pct": second, "trip_error_pct": 1.0})]
    assert model.passes(rows) is False
    assert model.passes(rows[:1] if first < second else rows[1:]) is True


def test_error_needs_a_positive_simulated_figure():
    with pytest.raises(MeasureError):
        model.error_pct(10.0, 0.0)


def signoff_environment(monkeypatch, tmp_path, netlist, **changes):
    values = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
              "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8"}
    for name, value in (values | changes).items():
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)


@pytest.mark.parametrize("changes", [{"SIGNOFF_CORNER": None}, {"SIGNOFF_VDD": "1,8"}, {"SIGNOFF_VDD": "nan"},
                                     {"SIGNOFF_TEMP": "hot"}, {"SIGNOFF_TEMP": "nan"}])
def test_model_bench_needs_its_variables(monkeypatch, tmp_path, capsys, changes):
    signoff_environment(monkeypatch, tmp_path, ROOT / "netlists/sram10t_cell.spice", **changes)
    assert model.main() == 2
    out, err = capsys.readouterr()
    assert out == "" and len(err.splitlines()) == 1


def test_model_bench_refuses_a_netlist_without_the_cell(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path, CASES / "retention_no_cell.spice")
    assert model.main() == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("girsa.model: ") and "no subcircuit sram10t_cell" in err and len(err.splitlines()) == 1


def test_a_missing_table_is_fitted_once_and_then_read(tmp_path, monkeypatch):
    from girsa import fit

    calls = []

    def build(corners, out, runs, jobs):
        calls.append((tuple(corners), Path(out), jobs))
        (Path(out) / "tt.json").write_text((CASES / "fit_tables" / "small.json").read_text().replace('"small"', '"tt"'))
        yield "wrote tt.json"

    monkeypatch.setattr(fit, "build", build)
    first = predict.table(tmp_path / "fit", "tt")
    second = predict.table(tmp_path / "fit", "tt")
    assert calls == [(("tt",), tmp_path / "fit", 1)]
    assert first == second and first["corner"] == "tt"


def test_a_fit_that_fails_while_building_a_table_is_refused(tmp_path, monkeypatch):
    from girsa import fit
    from girsa.device import FitError

    def build(corners, out, runs, jobs):
        raise FitError("no corner nokit")
        yield

    monkeypatch.setattr(fit, "build", build)
    with pytest.raises(PredictError, match="no corner nokit"):
        predict.table(tmp_path / "fit", "nokit")
