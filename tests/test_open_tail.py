import math
import shutil
from pathlib import Path

import pytest

from girsa import measure, open_tail, sizing, spice
from girsa.layout import bitcell
from girsa.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
MINIMUM = CASES / "layout_minimum.toml"
BENCH = ROOT / "benches" / "open_tail.sp"
SUPPLY = 1.98
STOP = 500e-9
FREQUENCY = 10e6


def hold_corner():
    """Header and supply of the open-tail runs, after a check that ngspice and every file the tests read are there."""
    files = (spice.LIMITS, BENCH, ROOT / "benches" / "write.sp", MINIMUM)
    missing = [str(path) for path in files if not path.is_file()]
    if shutil.which("ngspice") is None:
        missing.append("ngspice on the PATH")
    if missing:
        pytest.fail(f"missing {', '.join(missing)}")
    corner, temp = open_tail.HOLD
    return spice.header(corner, temp=temp), spice.corner(corner)["vdd"]


def test_flip_and_rise_are_interpolated():
    figures = open_tail.read(CASES / "open_tail_flip", SUPPLY, STOP)
    assert figures == pytest.approx({"flipped": 1, "flip_ns": 237.5, "risen": 1, "rise_100mv_ns": 50.0})


def test_a_cell_that_never_flips_gives_the_stop_as_a_lower_bound():
    figures = open_tail.read(CASES / "open_tail_hold", SUPPLY, STOP)
    assert figures == {"flipped": 0, "flip_ns": pytest.approx(500.0), "risen": 0, "rise_100mv_ns": pytest.approx(500.0)}


def test_rise_counts_from_the_starting_level_of_q():
    # q starts at 1 mV, so reaching 100 mV is not yet a rise of 100 mV
    figures = open_tail.read(CASES / "open_tail_just_past", SUPPLY, STOP)
    assert figures["risen"] == 1 and figures["flipped"] == 0
    assert figures["rise_100mv_ns"] == pytest.approx(200 + 100 * 2 / 3)


@pytest.mark.parametrize("case, supply, stop, message", [
    ("open_tail_missing", SUPPLY, STOP, "no such file"),
    ("open_tail_garbled", SUPPLY, STOP, "'garbage' is not a number"),
    ("open_tail_no_lw", SUPPLY, STOP, "no column v(lw)"),
    ("open_tail_flip", 1.62, STOP, "ran at 1.98 V, not at the bench's 1.62 V"),
    ("open_tail_flip", SUPPLY, 1e-6, "ends at 500 ns, not at its stop of 1000 ns"),
    ("open_tail_lw_high", SUPPLY, STOP, "v(lw) reaches 1.98 V, so the tail is not open"),
    ("open_tail_q_high", SUPPLY, STOP, "q starts at 1.98 V and qb at 0 V, so the cell does not hold 0"),
    ("open_tail_time_back", SUPPLY, STOP, "time does not increase, 200 ns after 200 ns"),
])
def test_a_garbled_table_is_refused_in_one_line(case, supply, stop, message):
    with pytest.raises(MeasureError) as caught:
        open_tail.read(CASES / case, supply, stop)
    assert message in str(caught.value)
    assert "\n" not in str(caught.value)


def minimum_cell(folder):
    return open_tail.prepare(0.15, folder, MINIMUM)[1]


def test_a_short_run_of_the_minimum_cell_rises_but_does_not_flip(tmp_path):
    header, supply = hold_corner()
    figures = open_tail.survival(tmp_path, header, minimum_cell(tmp_path / "cell"), supply, 100e-9)
    print(f"all-minimum cell to 100 ns: {figures}")
    assert figures["flipped"] == 0 and figures["flip_ns"] == pytest.approx(100.0)
    assert figures["risen"] == 1 and 0 < figures["rise_100mv_ns"] < 100


def test_rise_of_100_mv_matches_the_charge_over_the_leakage(tmp_path):
    header, supply = hold_corner()
    cell_netlist = minimum_cell(tmp_path / "cell")
    figures = open_tail.survival(tmp_path / "survival", header, cell_netlist, supply, 100e-9)

    # the bench's circuit without its initial conditions, with q held at 0 by a source that also measures it
    lines = spice.bench_body(BENCH).splitlines()
    circuit = [line for line in lines[:lines.index(".control")] if not line.lower().startswith(".ic")]
    deck = "\n".join(["leakage and capacitance of q with the tail open", header, f".include {cell_netlist}", *circuit,
                      "vhold xdut.q 0 dc 0 ac 1", ".control", "set wr_vecnames", "set wr_singlescale", "op",
                      "wrdata op.txt v(vdd) v(xdut.q) v(xdut.qb) v(lw) i(vhold)",
                      f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", "wrdata ac.txt imag(i(vhold))", ".endc", ".end", ""])
    spice.run(tmp_path / "hand", deck)
    operating = measure.read_table(tmp_path / "hand" / "op.txt")
    assert measure.column(operating, "v(lw)")[0] == 0
    assert measure.column(operating, "v(xdut.qb)")[0] > 0.99 * supply

    # ngspice gives a source's current into its + node, which is the leakage charging q
    current = measure.column(operating, "i(vhold)")[0]
    susceptance = measure.column(measure.read_table(tmp_path / "hand" / "ac.txt"), "imag(i(vhold))")[0]
    capacitance = -susceptance / (2 * math.pi * FREQUENCY)
    expected_ns = capacitance * open_tail.RISE / current * 1e9
    print(f"leakage {current * 1e9:.3f} nA, capacitance of q {capacitance * 1e15:.3f} fF, C dV / I "
          f"{expected_ns:.2f} ns, bench {figures['rise_100mv_ns']:.2f} ns")
    assert current > 0

    # MNL is on, so tl moves with q and the wiring of both, 1.25 fF, is the least the node can hold
    assert 1.25e-15 < capacitance < 10e-15
    assert figures["rise_100mv_ns"] == pytest.approx(expected_ns, rel=0.2)


def test_study_writes_the_pull_up_length_into_its_sizing_and_netlist(tmp_path):
    sizes, path = open_tail.prepare(0.35, tmp_path, MINIMUM)
    assert {name: (size.w, size.l) for name, size in sizes.items() if name in open_tail.PULL_UPS} == {
        "MPL": (0.42, 0.35), "MPR": (0.42, 0.35)}
    assert all(size == sizing.Size(0.42, 0.15) for name, size in sizes.items() if name not in open_tail.PULL_UPS)
    text = path.read_text()
    assert "XMPL Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35" in text
    assert "XMPR QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35" in text


def test_area_of_the_minimum_cell(tmp_path):
    sizes, _ = open_tail.prepare(0.15, tmp_path, MINIMUM)
    assert bitcell.area(sizes) == pytest.approx(10.842, abs=5e-4)


def test_study_refuses_an_output_folder_inside_the_repository(capsys):
    assert open_tail.main(["--out", str(ROOT / "build" / "open_tail")]) == 2
    assert "inside the repository" in capsys.readouterr().err


def test_study_refuses_a_length_off_the_grid(tmp_path, capsys):
    assert open_tail.main(["--lengths", "0.151", "--out", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert len(err.splitlines()) == 1 and "off the 0.005 um grid" in err


def test_study_prints_one_row_for_the_minimum_cell(tmp_path, capsys):
    hold_corner()
    arguments = ["--sizing", str(MINIMUM), "--lengths", "0.15", "--stop-us", "0.3", "--out", str(tmp_path), "-j", "2"]
    assert open_tail.main(arguments) == 0
    out, err = capsys.readouterr()
    print(out)
    assert err == ""
    words = out.splitlines()[-1].split()
    assert words[0] == "0.15" and not words[1].startswith(">") and words[-1] == "10.842"
    assert 150 < float(words[1]) < 300
