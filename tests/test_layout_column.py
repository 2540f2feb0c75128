import dataclasses
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from girsa import cell, column, sizing
from girsa.layout import array, bitcell, precharge, rules
from girsa.layout import column as stack
from girsa.sizing import SizingError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
PITCHES = ["design/sram10t.toml", "tests/cases/layout_minimum.toml", "tests/cases/layout_longest.toml"]


def committed():
    return sizing.load(ROOT / "design/sram10t.toml")


def periphery():
    return column.load(ROOT / column.SIZING)


def ports(name):
    for line in (ROOT / "netlists" / f"{name}.spice").read_text().splitlines():
        if line.startswith(f".subckt {name} "):
            return line.split()[2:]
    raise AssertionError(f"netlists/{name}.spice has no subcircuit {name}")


def region(top, layer):
    return db.Region(top.begin_shapes_rec(top.layout().layer(*layer))).merged()


def labelled(top):
    """The names of the cell's labels that lie on drawn shapes of their own metal."""
    found = set()
    for drawn, label in ((rules.MET1, rules.MET1_LABEL), (rules.MET2, rules.MET2_LABEL)):
        shapes = region(top, drawn)
        for text in db.Texts(top.shapes(top.layout().layer(*label))).each():
            if shapes.interacting(db.Region(db.Box(text.position(), text.position()).enlarged(1, 1))):
                found.add(text.string)
    return found


def girsa(*words):
    return subprocess.run([sys.executable, "-m", "girsa", *words], cwd=ROOT, capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module")
def stacked():
    layout = stack.draw(committed(), periphery())
    return layout, layout.cell(cell.NAME), layout.cell(column.COLUMN)


@pytest.mark.parametrize("pitch", PITCHES)
def test_precharge_is_as_wide_as_the_bit_cell_and_meets_its_lines(pitch):
    sizes = sizing.load(ROOT / pitch)
    unit_layout = bitcell.draw(sizes)
    unit = unit_layout.top_cell()
    layout = precharge.draw(periphery()[column.PRECHARGE], sizes)
    top = layout.top_cell()
    box = top.bbox()
    assert top.name == column.PRECHARGE
    assert (box.left, box.bottom, box.width()) == (0, 0, unit.bbox().width())
    lines = array.labels(unit, rules.MET2_LABEL)
    at_top = region(top, rules.MET2) & db.Region(db.Box(0, box.top - 1, box.right, box.top))
    assert sorted(piece.bbox().center().x for piece in at_top.each()) == sorted(lines[name].x for name in ("BL", "RBL", "BLB"))
    rblr = region(top, rules.MET2).interacting(db.Region(db.Box(lines["LW"].x, 0, lines["LW"].x + 1, 1)))
    assert rblr.bbox().bottom == 0 and rblr.bbox().top <= box.top - sizing.nm(rules.MET2_SPACE)


def test_column_cells_are_as_wide_as_the_bit_cell_and_abut(stacked):
    layout, unit, top = stacked
    pitch = unit.bbox()
    placed = sorted((instance.bbox(), layout.cell(instance.cell_index).name) for instance in top.each_inst())
    assert [name for _, name in placed] == [column.SENSE_AMP, column.PRECHARGE] + [cell.NAME] * column.ROWS
    assert all((box.left, box.right) == (0, pitch.width()) for box, _ in placed)
    assert all(box.height() == pitch.height() for box, _ in placed[2:])
    assert [box.bottom for box, _ in placed] == [0] + [box.top for box, _ in placed[:-1]]


def test_column_ports_are_labelled_on_metal(stacked):
    assert labelled(stacked[2]) == set(ports(column.COLUMN))


def test_precharge_ports_are_labelled_on_metal():
    layout = precharge.draw(periphery()[column.PRECHARGE], committed())
    assert labelled(layout.top_cell()) == set(ports(column.PRECHARGE))


@pytest.mark.parametrize("name, start", [("RBL", "top"), ("RBLR", "precharge")])
def test_read_line_runs_unbroken_into_the_sense_amplifier(stacked, name, start):
    layout, unit, top = stacked
    boxes = {layout.cell(instance.cell_index).name: instance.bbox() for instance in top.each_inst()}
    x = next(text.x for text in db.Texts(top.shapes(layout.layer(*rules.MET2_LABEL))).each() if text.string == name)
    y = top.bbox().top - 1 if start == "top" else boxes[column.PRECHARGE].center().y
    line = region(top, rules.MET2).interacting(db.Region(db.Box(x, y, x + 1, y + 1)))
    assert line.count() == 1
    assert line.bbox().bottom < boxes[column.SENSE_AMP].top - sizing.nm(rules.MET2_SPACE)
    if start == "top":
        assert line.bbox().top == top.bbox().top


def test_precharge_refuses_a_device_wider_than_its_well():
    sizes = committed()
    unit_layout = bitcell.draw(sizes)
    room = unit_layout.top_cell().bbox().width() - 2 * (precharge.NWELL_EDGE + bitcell.NWELL_PDIFF)
    devices = periphery()[column.PRECHARGE]
    widest = devices | {"MPBL": dataclasses.replace(devices["MPBL"], w=room / 1000)}
    assert precharge.draw(widest, sizes).top_cell().bbox().width() == unit_layout.top_cell().bbox().width()
    with pytest.raises(SizingError, match=f"MPBL w = {sizing.microns(room + 5)} um is wider than the "
                                          f"{sizing.microns(room)} um of n-well"):
        precharge.draw(devices | {"MPBL": dataclasses.replace(devices["MPBL"], w=(room + 5) / 1000)}, sizes)


@pytest.mark.parametrize("case, message", [
    ("tests/cases/column_absent.toml", "no such sizing file"),
    ("tests/cases/sizing_garbled.toml", "Expected ']'"),
    ("tests/cases/column_no_sense_amp.toml", "no table of sizes for sram10t_sense_amp"),
    ("tests/cases/column_precharge_too_wide.toml", "sram10t_precharge MPBL w = 1.415 um is wider than the 1.41 um"),
])
def test_a_bad_periphery_sizing_writes_no_layout(tmp_path, case, message):
    out = tmp_path / "out"
    run = girsa("layout", "--column", case, "--out", str(out))
    assert run.returncode == 2, run.stderr
    assert run.stdout == ""
    assert len(run.stderr.splitlines()) == 1, run.stderr
    assert run.stderr.startswith("girsa: ") and message in run.stderr
    assert list(tmp_path.iterdir()) == []
