from pathlib import Path

import pytest

from girsa import cell, cli, column
from girsa.sizing import SizingError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def test_committed_periphery_netlists_equal_a_rebuild(tmp_path):
    assert cli.main(["netlist", "--out", str(tmp_path)]) == 0
    for name in [*column.BLOCKS, column.COLUMN]:
        built = (tmp_path / f"{name}.spice").read_text()
        assert built == (ROOT / "netlists" / f"{name}.spice").read_text()


def test_the_column_holds_16_rows_on_shared_column_lines():
    lines = column.column_text("design/column.toml").splitlines()
    assert lines[1].split()[2:] == column.column_ports()
    rows = [line.split() for line in lines[2:-1] if line.endswith(cell.NAME)]
    assert len(rows) == 16
    for row, words in enumerate(rows):
        nets = dict(zip(cell.PORTS, words[1:-1]))
        assert nets == {"BL": "BL", "BLB": "BLB", "RBL": "RBL", "LW": "LW", "RW": "RW", "WL": f"WL{row}",
                        "RWL": f"RWL{row}", "VDD": "VDD", "VSS": "VSS"}
    assert lines[-3].split() == ["Xprecharge", "BL", "BLB", "RBL", "RBLR", "PRE_N", "VDD", "VSS", column.PRECHARGE]
    assert lines[-2].split() == ["Xsense", "RBL", "RBLR", "SAE", "Q", "VDD", "VSS", column.SENSE_AMP]
    assert not any(word.lower().startswith("m=") for line in lines for word in line.split())


def test_the_input_pair_is_matched_and_balanced():
    sizes = column.load(ROOT / column.SIZING)[column.SENSE_AMP]
    devices = {one.name: one for one in column.BLOCKS[column.SENSE_AMP].devices}
    inputs = [name for name, one in devices.items() if one.gate in ("RBL", "RBLR")]
    assert sorted(devices[name].gate for name in inputs) == ["RBL", "RBL", "RBLR", "RBLR"]
    assert len({sizes[name] for name in inputs}) == 1
    assert all(sizes[name].l >= 0.5 for name in inputs)
    dummies = [one for one in devices.values() if one.gate == "VSS"]
    assert sorted(one.drain for one in dummies) == ["XA", "XA", "XB", "XB"]
    assert {sizes[one.name] for one in dummies} == {sizes[inputs[0]]}


def test_the_four_precharge_devices_are_equal():
    sizes = column.load(ROOT / column.SIZING)[column.PRECHARGE]
    assert len(set(sizes.values())) == 1


@pytest.mark.parametrize("case, message", [
    ("column_missing_block.toml", "no table of sizes for sram10t_reference"),
    ("column_unknown_block.toml", "no block sram10t_decoder"),
    ("column_unknown_device.toml", "no device MXX in sram10t_sense_amp"),
    ("column_missing_device.toml", "no size for MTAIL in sram10t_sense_amp"),
    ("column_entry_not_table.toml", "sram10t_sense_amp MTAIL needs a table of w and l in um"),
    ("column_entry_extra_key.toml", "sram10t_sense_amp MTAIL needs w and l in um, and nothing else"),
    ("column_off_grid.toml", "MTAIL w = 1.001 um is off the 0.005 um grid"),
    ("column_block_not_table.toml", "no table of sizes for sram10t_precharge"),
    ("sizing_absent.toml", "no such sizing file"),
])
def test_a_bad_periphery_sizing_is_refused(case, message):
    with pytest.raises(SizingError, match=message):
        column.load(CASES / case)


def test_a_bad_periphery_sizing_writes_no_netlist(tmp_path, capsys):
    out = tmp_path / "out"
    assert cli.main(["netlist", "--column", str(CASES / "column_off_grid.toml"), "--out", str(out)]) == 2
    assert "MTAIL w = 1.001 um is off the 0.005 um grid" in capsys.readouterr().err
    assert not out.exists()
