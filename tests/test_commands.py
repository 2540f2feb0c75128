import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PERIPHERY = ["sram10t_precharge.spice", "sram10t_sense_amp.spice", "sram10t_reference.spice", "sram10t_col16.spice"]
OUTPUTS = {"netlist": ["sram10t_cell.spice", "sram10t_array8x8.spice", *PERIPHERY], "layout": ["sram10t_cell.gds", "sram10t_array8x8.gds", "sram10t_precharge.gds", "sram10t_sense_amp.gds", "sram10t_col16.gds"]}
EACH_OUTPUT = [(command, name) for command, names in OUTPUTS.items() for name in names]


def girsa(*words):
    return subprocess.run([sys.executable, "-m", "girsa", *words], cwd=ROOT, capture_output=True, text=True, timeout=120)


def refused(run, message):
    assert run.returncode == 2, run.stderr
    assert run.stdout == ""
    assert len(run.stderr.splitlines()) == 1, run.stderr
    assert run.stderr.startswith("girsa: ")
    assert message in run.stderr


@pytest.mark.parametrize("command", ["netlist", "layout"])
@pytest.mark.parametrize("case, message", [
    ("tests/cases/sizing_absent.toml", "no such sizing file"),
    ("tests/cases/sizing_garbled.toml", "Expected ']'"),
    ("tests/cases/sizing_other_cell.toml", "cell must be"),
    ("tests/cases/sizing_unknown_device.toml", "no device MXX"),
    ("tests/cases/sizing_missing_device.toml", "no size for MRA"),
    ("tests/cases/sizing_off_grid.toml", "MRS w = 0.421 um is off the 0.005 um grid"),
    ("tests/cases/sizing_too_narrow.toml", "MAL w = 0.36 um is below 0.42 um"),
    ("tests/cases/sizing_too_wide.toml", "MRS w = 1000.005 um is above 1.68 um"),
    ("tests/cases/sizing_boolean_width.toml", "MRS w must be a number in um"),
    ("tests/cases/sizing_nan_width.toml", "MRS w is nan, not a finite number"),
    ("tests/cases/sizing_infinite_length.toml", "MRS l is inf, not a finite number"),
    ("tests/cases/sizing_entry_not_table.toml", "sram10t_cell MRS needs a table of w and l in um"),
    ("tests/cases/sizing_device_not_table.toml", "device must be a table"),
    ("tests/cases/sizing_binary.toml", "not a text file"),
    ("tests/cases", "a folder, not a sizing file"),
])
def test_a_bad_sizing_writes_nothing(tmp_path, command, case, message):
    out = tmp_path / "out"
    refused(girsa(command, "--sizing", case, "--out", str(out)), f"girsa: {case}: {message}")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("command", OUTPUTS)
def test_commands_write_the_cell_and_the_array(tmp_path, command):
    run = girsa(command, "--out", str(tmp_path))
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""
    assert run.stdout == "".join(f"wrote {tmp_path / name}\n" for name in OUTPUTS[command])
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(OUTPUTS[command])


@pytest.mark.parametrize("folder", ["out", "out/cells"])
@pytest.mark.parametrize("command", OUTPUTS)
def test_a_file_where_the_folder_should_be(tmp_path, command, folder):
    blocker = tmp_path / "out"
    blocker.write_text("kept\n")
    out = tmp_path / folder
    run = girsa(command, "--out", str(out))
    refused(run, f"girsa: cannot write {out / OUTPUTS[command][0]}: Not a directory")
    assert list(tmp_path.iterdir()) == [blocker]
    assert blocker.read_text() == "kept\n"


@pytest.mark.parametrize("command, name", EACH_OUTPUT)
def test_a_folder_at_an_output_name_writes_neither_file(tmp_path, command, name):
    out = tmp_path / "out"
    (out / name).mkdir(parents=True)
    run = girsa(command, "--out", str(out))
    refused(run, f"girsa: cannot write {out / name}: Is a directory")
    assert list(out.iterdir()) == [out / name]
    assert list((out / name).iterdir()) == []


@pytest.mark.parametrize("words, message", [
    (["predict", "--corner", "nokit"], "no corner nokit"),
    (["start", "--corner", "nokit"], "no corner nokit"),
    (["predict", "--netlist", "tests/cases/retention_no_cell.spice"], "no subcircuit sram10t_cell"),
    (["check-model", "tests/cases/retention_no_cell.spice"], "no subcircuit sram10t_cell"),
])
def test_prediction_commands_refuse_bad_input_in_one_line(tmp_path, words, message):
    refused(girsa(*words, "--fit", str(tmp_path / "fit")), message)


def test_the_netlist_of_a_6t_sizing_is_the_6t_cell_alone(tmp_path):
    run = girsa("netlist", "--sizing", "tests/cases/sram6t_minimum.toml", "--out", str(tmp_path))
    assert run.returncode == 0, run.stderr
    assert run.stdout == f"wrote {tmp_path / 'sram6t_cell.spice'}\n"
    lines = (tmp_path / "sram6t_cell.spice").read_text().splitlines()
    assert lines[1] == ".subckt sram6t_cell BL BLB WL VDD VSS" and len(lines) == 9


def test_the_layout_of_a_6t_sizing_is_refused(tmp_path):
    refused(girsa("layout", "--sizing", "tests/cases/sram6t_minimum.toml", "--out", str(tmp_path / "out")),
            "girsa: tests/cases/sram6t_minimum.toml: cell must be sram10t_cell")


@pytest.mark.parametrize("case, message", [
    ("tests/cases/sizing_absent.toml", "no such sizing file"),
    ("tests/cases/sizing_other_cell.toml", "cell must be one of sram10t_cell, sram6t_cell"),
    ("tests/cases/sizing_cell_list.toml", "cell must be one of sram10t_cell, sram6t_cell"),
    ("tests/cases/sizing_off_grid.toml", "MRS w = 0.421 um is off the 0.005 um grid"),
])
def test_refine_refuses_a_bad_start_and_writes_nothing(tmp_path, case, message):
    out = tmp_path / "refined.toml"
    run = girsa("refine", "--start", case, "--out", str(out), "--runs", str(tmp_path / "runs"))
    refused(run, f"girsa: {case}: {message}")
    assert not out.exists()
