import dataclasses
from pathlib import Path

import klayout.db as db
import pytest

from girsa import cell, sizing
from girsa.layout import array, bitcell, rules

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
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
SIZINGS |= {path.stem: (lambda path=path: sizing.load(path)) for path in sorted(CASES.glob("layout_*.toml"))}


def region(top, layer):
    return db.Region(top.begin_shapes_rec(top.layout().layer(*layer))).merged()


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
    path = tmp_path / f"{cell.NAME}.gds"
    path.write_bytes(bitcell.gds(bitcell.draw(sizes)))
    layout = db.Layout()
    layout.read(str(path))
    return sizes, path, layout


def test_generator_writes_the_cell(drawn):
    sizes, path, layout = drawn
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


def box(left, bottom, right, top):
    return db.Box(left, bottom, right, top)


@pytest.mark.parametrize("gap, bridged", [(0, False), (1, True), (209, True), (210, False)])
def test_poly_bridge_closes_only_a_gap_below_the_spacing_rule(gap, bridged):
    sheet = bitcell.Sheet()
    bitcell.poly_bridge(sheet, box(0, 0, 500, 300), box(200, 300 + gap, 800, 600))
    drawn = sheet.regions.get(rules.POLY, db.Region())
    wanted = db.Region(box(200, 300, 500, 300 + gap)) if bridged else db.Region()
    assert (drawn ^ wanted).is_empty() and drawn.is_empty() != bridged


@pytest.mark.parametrize("upper", [box(500, 400, 800, 600), box(600, 400, 800, 600)])
def test_poly_bridge_leaves_boxes_that_do_not_face_each_other(upper):
    sheet = bitcell.Sheet()
    bitcell.poly_bridge(sheet, box(0, 0, 500, 300), upper)
    assert rules.POLY not in sheet.regions


@pytest.fixture(scope="module")
def tiled():
    layout = array.draw(committed())
    return layout, layout.cell(cell.NAME), layout.cell(cell.ARRAY)


def test_array_tiles_the_cell_by_mirroring(tiled):
    layout, unit, top = tiled
    pitch = unit.bbox()
    assert [one.name for one in layout.top_cells()] == [cell.ARRAY]
    placed = {}
    for instance in top.each_inst():
        assert instance.cell_index == unit.cell_index()
        tile = instance.bbox()
        assert tile.width() == pitch.width() and tile.height() == pitch.height()
        column, row = tile.left // pitch.width(), tile.bottom // pitch.height()
        assert (tile.left, tile.bottom) == (column * pitch.width(), row * pitch.height())
        origin = instance.trans * db.Point(0, 0)
        assert origin.x == (tile.right if column % 2 else tile.left)
        assert origin.y == (tile.top if row % 2 else tile.bottom)
        placed[row, column] = instance
    assert sorted(placed) == [(row, column) for row in range(cell.ROWS) for column in range(cell.COLUMNS)]


def test_array_ports_are_labelled_on_their_own_row_and_column(tiled):
    layout, unit, top = tiled
    pitch = unit.bbox()
    flat = {layer: region(top, layer) for layer in (rules.MET1, rules.MET2)}
    found = {}
    for drawn, label in ((rules.MET1, rules.MET1_LABEL), (rules.MET2, rules.MET2_LABEL)):
        for text in db.Texts(top.shapes(layout.layer(*label))).each():
            point = text.position()
            assert flat[drawn].interacting(db.Region(db.Box(point, point).enlarged(1, 1))), text.string
            found[text.string] = point
    assert sorted(found) == sorted(cell.array_ports())
    for number in range(8):
        for name in cell.ROW_PORTS:
            assert found[f"{name}{number}"].y // pitch.height() == number
        for name in cell.COLUMN_PORTS:
            assert found[f"{name}{number}"].x // pitch.width() == number


def test_array_straps_reach_a_rail_of_every_row(tiled):
    layout, unit, top = tiled
    pitch = unit.bbox()
    vias = db.Region(top.shapes(layout.layer(*rules.VIA)))
    for name in cell.SUPPLIES:
        label = next(text for text in db.Texts(top.shapes(layout.layer(*rules.MET2_LABEL))).each() if text.string == name)
        strap = db.Region(top.shapes(layout.layer(*rules.MET2))).interacting(db.Region(db.Box(label.position(), label.position()).enlarged(1, 1)))
        on_strap = vias & strap
        assert sorted(via.bbox().center().y // pitch.height() for via in on_strap.each()) == list(range(cell.ROWS))
