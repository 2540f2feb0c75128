import dataclasses
import os
import subprocess
from collections import Counter
from pathlib import Path
from xml.etree import ElementTree

import klayout.db as db
import pytest

from girsa import cell, sizing
from girsa.layout import bitcell, rules

ROOT = Path(__file__).resolve().parent.parent
DECK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
ROW_PORTS = ("WL", "RWL", "VDD", "VSS")
COLUMN_PORTS = ("BL", "BLB", "RBL", "LW", "RW")


def committed():
    return sizing.load(ROOT / "design/sram10t.toml")


def pullup_wide():
    sizes = committed()
    return sizes | {"MPR": dataclasses.replace(sizes["MPR"], w=4 * sizes["MPR"].w)}


def read_stack_weak():
    return committed() | {"MRS": sizing.Size(0.42, 1.0)}


SIZINGS = {"committed": committed, "pullup_wide": pullup_wide, "read_stack_weak": read_stack_weak}


def region(top, layer):
    return db.Region(top.begin_shapes_rec(top.layout().layer(*layer))).merged()


def mirrored_array(top, columns, rows):
    """Copies of top, mirrored about the vertical edge for each next column and the horizontal edge for each next row."""
    layout = top.layout()
    box = top.bbox()
    array = layout.create_cell("array")
    for column in range(columns):
        for row in range(rows):
            turn = (db.Trans.M90 if column % 2 else db.Trans.R0) * (db.Trans.M0 if row % 2 else db.Trans.R0)
            placed = turn * box
            move = db.Trans(column * box.width() - placed.left, row * box.height() - placed.bottom)
            array.insert(db.CellInstArray(top.cell_index(), move * turn))
    array.flatten(True)
    return array


def kit_drc(gds, top_name, folder):
    """Markers of the kit's deck by rule. Fails unless the deck ran to its end and wrote a report on this cell."""
    report = folder / f"{top_name}.lyrdb"
    report.unlink(missing_ok=True)
    run = subprocess.run(
        ["klayout", "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd", f"report={report}", "-rd", f"top_cell={top_name}",
         "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "thr=2"],
        capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, f"the deck stopped: {run.stdout[-1500:]}{run.stderr[-1500:]}"
    assert report.exists(), "the deck wrote no report"
    root = ElementTree.parse(report).getroot()
    assert root.findtext("top-cell") == top_name
    declared = {category.findtext("name") for category in root.iterfind(".//categories/category")}
    assert {"poly.2", "licon.1", "m1.2", "m2.2"} <= declared, "the deck skipped the front or back end"
    return Counter(item.findtext("category").strip("'\"") for item in root.iterfind("items/item"))


def label_faults(top):
    """What is wrong with the port, Q and QB labels: each must lie on drawn shapes of its own layer."""
    wanted = {port: rules.MET1 for port in ROW_PORTS} | {port: rules.MET2 for port in COLUMN_PORTS}
    wanted |= {"Q": rules.LI, "QB": rules.LI}
    label_of = {rules.MET1: rules.MET1_LABEL, rules.MET2: rules.MET2_LABEL, rules.LI: rules.LI_LABEL}
    faults = []
    for name, drawn in wanted.items():
        layer = top.layout().layer(*label_of[drawn])
        places = [text.position() for text in db.Texts(top.shapes(layer)).each() if text.string == name]
        shapes = region(top, drawn)
        if not places:
            faults.append(f"{name} has no label on {label_of[drawn]}")
        elif not all(shapes.interacting(db.Region(db.Box(point, point).enlarged(1, 1))) for point in places):
            faults.append(f"{name} is labelled off its {drawn} shapes")
    return faults


@pytest.fixture(params=SIZINGS)
def drawn(request, tmp_path):
    sizes = SIZINGS[request.param]()
    path = bitcell.write(sizes, tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    return sizes, path, layout


def test_generator_writes_the_cell(drawn):
    sizes, path, layout = drawn
    assert path.name == f"{cell.NAME}.gds"
    assert [top.name for top in layout.top_cells()] == [cell.NAME]


def test_gates_are_drawn_at_the_sized_width_and_length(drawn):
    sizes, _, layout = drawn
    top = layout.top_cell()
    gates = region(top, rules.POLY) & region(top, rules.DIFF)
    well = region(top, rules.NWELL)

    def found(inside):
        part = gates.inside(well) if inside else gates.outside(well)
        return sorted((gate.bbox().height(), gate.bbox().width()) for gate in part.each())

    def sized(kind):
        return sorted((bitcell.nm(sizes[one.name].w), bitcell.nm(sizes[one.name].l)) for one in cell.DEVICES if one.kind == kind)

    assert found(True) == sized("pfet")
    assert found(False) == sized("nfet")


def test_ports_and_storage_nodes_are_labelled(drawn):
    assert label_faults(drawn[2].top_cell()) == []


def test_mirrored_array_passes_the_kit_deck(drawn, tmp_path):
    _, _, layout = drawn
    box = layout.top_cell().bbox()
    array = mirrored_array(layout.top_cell(), 2, 2)
    assert (array.bbox().width(), array.bbox().height()) == (2 * box.width(), 2 * box.height())
    path = tmp_path / "array.gds"
    layout.write(str(path))
    assert kit_drc(path, "array", tmp_path) == Counter()


def test_label_check_finds_a_missing_and_a_misplaced_label():
    layout = bitcell.draw(committed())
    top = layout.top_cell()
    texts = top.shapes(layout.layer(*rules.MET2_LABEL))
    for shape in list(texts.each()):
        if shape.text_string == "RBL":
            texts.erase(shape)
        elif shape.text_string == "BL":
            shape.text = db.Text("BL", -5000, -5000)
    assert label_faults(top) == ["BL is labelled off its (69, 20) shapes", "RBL has no label on (69, 5)"]


def test_drc_counts_a_planted_violation(tmp_path):
    layout = bitcell.draw(committed())
    top = layout.top_cell()
    box = top.bbox()
    top.shapes(layout.layer(*rules.MET1)).insert(db.Box(box.left, box.top + 1000, box.left + 100, box.top + 2000))
    path = tmp_path / "planted.gds"
    layout.write(str(path))
    assert kit_drc(path, cell.NAME, tmp_path)["m1.1"] == 1


def test_drc_fails_on_a_garbled_layout(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(AssertionError):
        kit_drc(path, cell.NAME, tmp_path)
