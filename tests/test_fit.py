import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from girsa import device, fit
from girsa.device import FitError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
TABLES = CASES / "fit_tables"
SQUARE_LAW = {"nfet": (0.6, 200e-6), "pfet": (0.6, 100e-6)}


def square_law_device(kind, name, drain, gate, source, bulk, w, l):
    return f"M{name} {drain} {gate} {source} {bulk} square_{kind} w={w:g}u l={l:g}u"


@pytest.fixture(scope="module", params=["nfet", "pfet"])
def square_law(request, tmp_path_factory):
    kind = request.param
    header = f".include {CASES / 'fit_square_law.spice'}\n"
    [sample] = fit.simulate(tmp_path_factory.mktemp(kind), header, kind, [(1.0, 1.0)], 1.8, square_law_device)
    return kind, sample


def test_the_extraction_recovers_a_square_law_device(square_law):
    kind, sample = square_law
    threshold, transconductance = SQUARE_LAW[kind]
    start = fit.extract(sample, 1.0, 1.0, 27)
    assert start["vt0"] == pytest.approx(threshold, abs=0.003)
    assert start["k"] == pytest.approx(transconductance / 2, rel=0.03)
    assert start["alpha"] == pytest.approx(2.0, abs=0.05)
    assert start["gamma"] == pytest.approx(0.0, abs=0.01)


def test_the_linear_threshold_and_mobility_of_a_square_law_device(square_law):
    # the linear current is KP (W/L) (Vgs - Vt - Vds/2) Vds, so the largest slope per square and per volt is KP
    kind, sample = square_law
    threshold, transconductance = SQUARE_LAW[kind]
    vt, mobility = fit.linear(sample, 1.0, 1.0)
    assert vt == pytest.approx(threshold, abs=0.003)
    assert mobility == pytest.approx(transconductance, rel=0.02)


def test_the_refined_fit_follows_a_square_law_device_in_strong_inversion(square_law):
    _, sample = square_law
    params, _, (strong_rms, _) = fit.fit(sample, 1.0, 1.0, 27)
    assert set(params) == set(device.PARAMETERS)
    assert strong_rms < 5


def test_a_refinement_past_its_count_fails(square_law, monkeypatch):
    _, sample = square_law
    monkeypatch.setattr(fit, "EVALUATIONS", 1)
    with pytest.raises(FitError, match="did not converge within 1 evaluations"):
        fit.fit(sample, 1.0, 1.0, 27)


def test_a_failed_ngspice_run_fails(tmp_path):
    with pytest.raises(FitError, match="ngspice failed"):
        fit.simulate(tmp_path, "", "nfet", [(1.0, 1.0)], 1.8, square_law_device)


def girsa(*words):
    return subprocess.run([sys.executable, "-m", "girsa", *words], cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("words, message", [
    (["--corner", "nokit"], "girsa: no corner nokit; the corners are tt, ss, ff"),
    (["--corner", "tt", "-j", "0"], "girsa: -j 0: at least one job is needed"),
])
def test_a_bad_request_fails_in_one_line(tmp_path, words, message):
    run = girsa("fit", *words, "--out", str(tmp_path / "fit"), "--runs", str(tmp_path / "runs"))
    assert run.returncode == 2
    assert run.stdout == ""
    assert len(run.stderr.splitlines()) == 1 and run.stderr.startswith(message), run.stderr
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("folder, corner, message", [
    (CASES, "absent", "no fit table; run girsa fit"),
    (TABLES, "empty", "not a fit table (Expecting value"),
    (TABLES, "garbled", "not a fit table (Expecting"),
    (TABLES, "renamed", "not a fit table of corner renamed"),
    (TABLES, "no_slope", "nfet W 1.68 um L 0.15 um at 27 C has no finite n"),
])
def test_a_missing_or_garbled_table_fails(folder, corner, message):
    with pytest.raises(FitError) as error:
        device.load(folder, corner)
    assert str(error.value).startswith(f"{folder / corner}.json: ")
    assert message in str(error.value)


def test_a_written_table_reads_back(tmp_path):
    params = dict.fromkeys(device.PARAMETERS, 1.0)
    found = {(temp, kind): [{"w": 0.42, "l": 0.15, "params": params, "vt_linear": 0.7, "mobility": 3e-4,
                             "rms_error_pct": 1.0, "max_error_pct": 2.0, "strong_rms_pct": 0.5, "strong_max_pct": 1.5}]
             for temp in fit.TEMPS for kind in device.KINDS}
    fit.write(device.table_path(tmp_path, "tt"), fit.table("tt", {"process": "tt", "vdd": 1.8, "temp": 27}, found))
    table = device.load(tmp_path, "tt")
    assert (table["corner"], table["process"], table["vdd"]) == ("tt", "tt", 1.8)
    assert sorted(table["temps"]) == ["-40", "125", "27"]
    written = {"w": 0.42, "l": 0.15, "params": params, "vt_linear": 0.7, "mobility": 3e-4, "rms_error_pct": 1.0,
               "max_error_pct": 2.0}
    assert table["temps"]["-40"]["pfet"] == [written]
    assert list(tmp_path.iterdir()) == [tmp_path / "tt.json"]


@pytest.fixture(params=["listed", "reversed"])
def small(request):
    table = device.load(TABLES, "small")
    if request.param == "reversed":
        table["temps"]["27"]["nfet"].reverse()
    return table


@pytest.mark.parametrize("w, l", [(0.42 - 1e-6, 0.5), (1.68 + 1e-6, 0.5), (0.84, 0.15 - 1e-6), (0.84, 1.0 + 1e-6)])
def test_a_device_just_outside_the_grid_fails(small, w, l):
    with pytest.raises(FitError, match="outside the fitted grid"):
        device.parameters(small, "nfet", w, l, 27)


@pytest.mark.parametrize("w, l, vt0, k", [(0.42, 0.15, 0.75, 5e-05), (1.68, 1.0, 0.6, 6e-05), (0.42, 1.0, 0.6, 5e-05),
                                          (1.68, 0.15, 0.75, 6e-05)])
def test_the_grid_edges_are_inside(small, w, l, vt0, k):
    params = device.parameters(small, "nfet", w, l, 27)
    assert params["vt0"] == pytest.approx(vt0) and params["k"] == pytest.approx(k)


def test_interpolation_is_linear_in_the_inverse_width(small):
    params = device.parameters(small, "nfet", 0.84, 0.15, 27)
    share = (1 / 0.84 - 1 / 0.42) / (1 / 1.68 - 1 / 0.42)
    assert params["k"] == pytest.approx(5e-05 + share * 1e-05)


def test_a_temperature_or_kind_not_fitted_fails(small):
    with pytest.raises(FitError, match="has no pfet at 27 C"):
        device.parameters(small, "pfet", 0.42, 0.15, 27)
    with pytest.raises(FitError, match="has no nfet at 125 C"):
        device.parameters(small, "nfet", 0.42, 0.15, 125)


@pytest.mark.parametrize("first, second, expected", [(2.0, 1.0, 0.5), (1.0, 3.0, 1 - 0.5 / 3)])
def test_threshold_takes_the_steepest_segment(first, second, expected):
    gate = np.linspace(0, 2, 201)
    current = np.where(gate < 0.5, 0.0, first * (gate - 0.5))
    current = np.where(gate < 1.0, current, first * 0.5 + second * (gate - 1.0))
    assert fit.threshold(gate, current, 0.0) == pytest.approx(expected, abs=1e-9)
    assert fit.threshold(gate, current, 0.05) == pytest.approx(expected - 0.025, abs=1e-9)


@pytest.mark.parametrize("first, second", [(30.0, 20.0), (20.0, 30.0)])
def test_the_subthreshold_slope_is_the_steepest_rise(first, second):
    gate = np.linspace(0, 0.4, 41)
    logs = np.where(gate < 0.2, first * gate, first * 0.2 + second * (gate - 0.2))
    assert fit.log_slope(gate, 1e-8 * np.exp(logs), 0.4) == pytest.approx(30.0)
    assert fit.log_slope(gate, 1e-8 * np.exp(logs), 0.2) == pytest.approx(first)


def test_no_subthreshold_slope_without_two_currents_above_the_floor():
    gate = np.linspace(0, 0.4, 41)
    assert fit.log_slope(gate, np.where(gate < 0.4, 0.0, 1e-6), 0.4) is None


def test_a_current_that_never_rises_has_no_threshold():
    gate = np.linspace(0, 1, 11)
    with pytest.raises(FitError, match="does not rise"):
        fit.threshold(gate, np.zeros_like(gate), 0.05)


def result(w, rms):
    return {"w": w, "l": 0.15, "rms_error_pct": rms, "max_error_pct": 10 * rms, "strong_rms_pct": rms / 2,
            "strong_max_pct": rms}


@pytest.mark.parametrize("order", [1, -1])
def test_the_summary_names_the_worst_geometry_in_either_order(order):
    found = [(27, result(0.42, 2.0)), (-40, result(1.68, 3.0))][::order]
    line = fit.summary("tt", "nfet", found)
    assert line.startswith("tt nfet: worst rms 3.0 % at W 1.68 L 0.15 um -40 C, max 30.0 % at W 1.68 L 0.15 um -40 C")
    assert fit.worst([found[0][1], found[1][1]], "rms_error_pct")["w"] == 1.68


def test_no_results_have_no_worst():
    with pytest.raises(FitError, match="no fit results"):
        fit.worst([], "rms_error_pct")


def test_the_body_effect_recovers_gamma_and_phi():
    biases = np.array(fit.BODY)
    for gamma, phi in ((0.4, 0.7), (0.2, 0.3)):
        thresholds = 0.5 + gamma * (np.sqrt(phi + biases) - np.sqrt(phi))
        vt0, found_gamma, found_phi = fit.body_effect(biases, thresholds)
        assert (vt0, found_gamma, found_phi) == pytest.approx((0.5, gamma, phi), abs=1e-6)
