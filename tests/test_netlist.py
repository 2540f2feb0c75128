import errno
import os
from decimal import Decimal
from pathlib import Path

import klayout.db as db
import pytest

from girsa import cell, cli, netlist, sizing
from girsa.layout import rules
from girsa.sizing import SizingError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def test_committed_netlist_equals_a_rebuild(tmp_path):
    assert cli.main(["netlist", "--sizing", str(ROOT / "design/sram10t.toml"), "--out", str(tmp_path)]) == 0
    built = (tmp_path / "sram10t_cell.spice").read_text().replace(str(ROOT / "design/sram10t.toml"), "design/sram10t.toml")
    assert built == (ROOT / "netlists/sram10t_cell.spice").read_text()


def test_committed_array_netlist_equals_a_rebuild(tmp_path):
    assert cli.main(["netlist", "--sizing", str(ROOT / "design/sram10t.toml"), "--out", str(tmp_path)]) == 0
    built = (tmp_path / "sram10t_array8x8.spice").read_text()
    assert built.replace(str(ROOT / "design/sram10t.toml"), "design/sram10t.toml") == (ROOT / "netlists/sram10t_array8x8.spice").read_text()


def test_array_netlist_puts_each_cell_on_its_row_and_column():
    lines = netlist.array_text("design/sram10t.toml").splitlines()
    assert lines[0] == "* written by girsa netlist from design/sram10t.toml"
    assert lines[1].split()[:2] == [".subckt", "sram10t_array8x8"]
    assert lines[1].split()[2:] == cell.array_ports()
    assert len(set(cell.array_ports())) == 5 * 8 + 2 * 8 + 2
    assert lines[-1] == ".ends"
    instances = [line.split() for line in lines[2:-1]]
    assert len(instances) == 64 and len({words[0] for words in instances}) == 64
    for words in instances:
        row, column = (int(part) for part in words[0].split("_")[1:])
        assert words[-1] == "sram10t_cell"
        assert dict(zip(cell.PORTS, words[1:-1])) == {
            "BL": f"BL{column}", "BLB": f"BLB{column}", "RBL": f"RBL{column}", "LW": f"LW{column}", "RW": f"RW{column}",
            "WL": f"WL{row}", "RWL": f"RWL{row}", "VDD": "VDD", "VSS": "VSS"}
    assert not any(word.lower().startswith("m=") for words in instances for word in words)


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
    ("sizing_too_wide.toml", "MRS w = 1000.005 um is above 1.68 um"),
    ("sizing_boolean_width.toml", "MRS w must be a number in um"),
    ("sizing_nan_width.toml", "MRS w is nan, not a finite number"),
    ("sizing_infinite_length.toml", "MRS l is inf, not a finite number"),
    ("sizing_entry_not_table.toml", "MRS needs a table of w and l"),
    ("sizing_device_not_table.toml", "device must be a table"),
    ("sizing_binary.toml", "not a text file"),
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


def test_a_folder_is_not_a_sizing():
    with pytest.raises(SizingError, match="a folder, not a sizing file"):
        sizing.load(CASES)


@pytest.mark.parametrize("at, past, key, bound, message", [
    ("MRA = { w = 0.42, l = 0.150 }", "MRA = { w = 0.42, l = 0.145 }", "l", 0.15, "below 0.15 um"),
    ("MRA = { w = 1.680, l = 0.15 }", "MRA = { w = 1.685, l = 0.15 }", "w", 1.68, "above 1.68 um"),
    ("MRA = { w = 0.42, l = 1.000 }", "MRA = { w = 0.42, l = 1.005 }", "l", 1.0, "above 1.0 um"),
])
def test_sizes_just_at_and_just_past_the_other_bounds(tmp_path, at, past, key, bound, message):
    text = (ROOT / "design/sram10t.toml").read_text()
    committed = "MRA = { w = 0.42, l = 0.15 }"
    assert committed in text
    (tmp_path / "at.toml").write_text(text.replace(committed, at))
    (tmp_path / "past.toml").write_text(text.replace(committed, past))
    assert getattr(sizing.load(tmp_path / "at.toml")["MRA"], key) == bound
    with pytest.raises(SizingError, match=message):
        sizing.load(tmp_path / "past.toml")


@pytest.mark.parametrize("microns, printed", [
    (0.42, "0.42"), (0.155, "0.155"), (1.675, "1.675"), (1.0, "1"), (1000.005, "1000.005"), (4 * 0.42, "1.68"),
])
def test_sizes_are_printed_without_loss(microns, printed):
    sizes = {one.name: sizing.Size(microns, 0.15) for one in cell.DEVICES}
    line = netlist.cell_text(sizes, "a sizing").splitlines()[2]
    assert line.endswith(f" w={printed} l=0.15")


def drawn_gates(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    gates = region(rules.POLY) & region(rules.DIFF)
    well = region(rules.NWELL)
    return {
        "pfet": sorted((gate.bbox().height(), gate.bbox().width()) for gate in gates.inside(well).each()),
        "nfet": sorted((gate.bbox().height(), gate.bbox().width()) for gate in gates.outside(well).each()),
    }


def printed_sizes(path):
    """Printed w and l of each device, in nm, kept exact so that a stray digit is not rounded away."""
    sizes = {}
    for line in path.read_text().splitlines()[2:-1]:
        words = line.split()
        values = dict(word.split("=") for word in words[6:])
        sizes[words[0].removeprefix("X")] = (Decimal(values["w"]) * 1000, Decimal(values["l"]) * 1000)
    return sizes


def test_netlist_prints_the_sizes_the_layout_draws(tmp_path):
    case = str(CASES / "sizing_off_round.toml")
    assert cli.main(["netlist", "--sizing", case, "--out", str(tmp_path)]) == 0
    assert cli.main(["layout", "--sizing", case, "--out", str(tmp_path)]) == 0

    printed = printed_sizes(tmp_path / "sram10t_cell.spice")
    assert sorted(printed) == sorted(one.name for one in cell.DEVICES)
    assert len(set(printed.values())) == len(printed)
    assert (1675, 155) in printed.values()

    drawn = drawn_gates(tmp_path / "sram10t_cell.gds")
    for kind in ("pfet", "nfet"):
        assert drawn[kind] == sorted(size for name, size in printed.items() if cell.device(name).kind == kind)


def test_a_failed_write_keeps_the_old_file_and_leaves_no_temporary(tmp_path, monkeypatch):
    sizes = sizing.load(ROOT / "design/sram10t.toml")
    path = tmp_path / "sram10t_cell.spice"
    path.write_text("old\n")

    def half_written(self, data):
        self.write_text("half")
        raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC))

    monkeypatch.setattr(Path, "write_bytes", half_written)
    with pytest.raises(OSError) as raised:
        netlist.replace_file(path, netlist.cell_text(sizes, "a sizing").encode())
    assert raised.value.filename == str(path)
    assert raised.value.errno == errno.ENOSPC
    assert list(tmp_path.iterdir()) == [path]
    assert path.read_text() == "old\n"


def test_a_failed_rename_leaves_no_temporary(tmp_path, monkeypatch):
    def refused(source, target):
        raise PermissionError(errno.EACCES, os.strerror(errno.EACCES))

    monkeypatch.setattr(os, "replace", refused)
    with pytest.raises(PermissionError):
        netlist.replace_file(tmp_path / "sram10t_cell.spice", b"text")
    assert list(tmp_path.iterdir()) == []


def test_command_reports_a_bad_sizing(capsys):
    assert cli.main(["netlist", "--sizing", str(CASES / "sizing_off_grid.toml"), "--out", "/nonexistent"]) == 2
    assert "off the" in capsys.readouterr().err
