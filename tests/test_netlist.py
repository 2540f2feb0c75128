from pathlib import Path

import pytest

from girsa import cell, cli, netlist, sizing
from girsa.sizing import SizingError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def test_committed_netlist_equals_a_rebuild(tmp_path):
    assert cli.main(["netlist", "--sizing", str(ROOT / "design/sram10t.toml"), "--out", str(tmp_path)]) == 0
    built = (tmp_path / "sram10t_cell.spice").read_text().replace(str(ROOT / "design/sram10t.toml"), "design/sram10t.toml")
    assert built == (ROOT / "netlists/sram10t_cell.spice").read_text()


def test_netlist_follows_the_device_table():
    sizes = sizing.load(ROOT / "design/sram10t.toml")
    lines = netlist.cell_text(sizes, "design/sram10t.toml").splitlines()
    assert lines[1] == ".subckt sram10t_cell BL BLB RBL LW RW WL RWL VDD VSS"
    devices = [line.split() for line in lines[2:-1]]
    assert [words[0] for words in devices] == [f"X{one.name}" for one in cell.DEVICES]
    assert devices[2][:6] == ["XMTL", "TL", "LW", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"]
    assert devices[0][5] == "sky130_fd_pr__pfet_01v8"
    assert not any(word.lower().startswith("m=") for words in devices for word in words)


@pytest.mark.parametrize("case, message", [
    ("sizing_absent.toml", "no such sizing file"),
    ("sizing_garbled.toml", "Expected"),
    ("sizing_unknown_device.toml", "no device MXX"),
    ("sizing_missing_device.toml", "no size for MRA"),
    ("sizing_off_grid.toml", "off the 0.005 um grid"),
    ("sizing_too_narrow.toml", "below 0.42 um"),
    ("sizing_other_cell.toml", "cell must be"),
])
def test_bad_sizings_are_refused(case, message):
    with pytest.raises(SizingError, match=message):
        sizing.load(CASES / case)


def test_widths_just_at_and_just_past_the_minimum(tmp_path):
    text = (ROOT / "design/sram10t.toml").read_text()
    (tmp_path / "at.toml").write_text(text.replace("MRA = { w = 0.42", "MRA = { w = 0.420"))
    (tmp_path / "past.toml").write_text(text.replace("MRA = { w = 0.42", "MRA = { w = 0.415"))
    assert sizing.load(tmp_path / "at.toml")["MRA"].w == 0.42
    with pytest.raises(SizingError, match="below"):
        sizing.load(tmp_path / "past.toml")


def test_command_reports_a_bad_sizing(capsys):
    assert cli.main(["netlist", "--sizing", str(CASES / "sizing_off_grid.toml"), "--out", "/nonexistent"]) == 2
    assert "off the" in capsys.readouterr().err
