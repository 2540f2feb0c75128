from pathlib import Path

import klayout.db as db
import pytest

from girsa import column, sizing
from girsa.layout import array, bitcell, rules, sense_amp
from girsa.sizing import SizingError

ROOT = Path(__file__).resolve().parent.parent
PORTS = {"RBL": rules.MET2, "RBLR": rules.MET2, "Q": rules.MET2, "SAE": rules.MET1, "VDD": rules.MET1,
         "VSS": rules.MET1}
LABEL_OF = {rules.MET1: rules.MET1_LABEL, rules.MET2: rules.MET2_LABEL, rules.LI: rules.LI_LABEL}


def committed():
    return column.load(ROOT / column.SIZING)[column.SENSE_AMP]


def cell_sizes():
    return sizing.load(ROOT / "design/sram10t.toml")


@pytest.fixture(scope="module")
def drawn():
    return sense_amp.draw(committed(), cell_sizes())


@pytest.fixture(scope="module")
def unit():
    return bitcell.draw(cell_sizes())


def region(top, layer):
    return db.Region(top.begin_shapes_rec(top.layout().layer(*layer))).merged()


def at(point):
    return db.Region(db.Box(point, point).enlarged(1, 1))


def label_faults(top):
    """What is wrong with the port labels: each must lie on drawn metal of its own layer."""
    faults = []
    for name, drawn_layer in PORTS.items():
        label = LABEL_OF[drawn_layer]
        places = [text.position() for text in db.Texts(top.shapes(top.layout().layer(*label))).each()
                  if text.string == name]
        shapes = region(top, drawn_layer)
        if not places:
            faults.append(f"{name} has no label on {label}")
        elif any(shapes.interacting(at(point)).is_empty() for point in places):
            faults.append(f"{name} is labelled off its {drawn_layer} shapes")
    return faults


def pfet_gates(top):
    gates = region(top, rules.NWELL) & region(top, rules.DIFF) & region(top, rules.POLY)
    return sorted(piece.bbox() for piece in gates.each())


def strip_nets(top):
    """The nets of the gates on the diffusion with the most gates, and of the diffusion between them, bottom to
    top, as connectivity through every contact and via names them."""
    layout = top.layout()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {key: l2n.make_layer(layout.layer(*key), f"{key[0]}_{key[1]}")
              for key in (rules.DIFF, rules.TAP, rules.POLY, rules.LICON, rules.LI, rules.MCON, rules.MET1, rules.VIA,
                          rules.MET2)}
    poly = layers[rules.POLY]
    diffusion = layers[rules.DIFF] - poly
    l2n.register(diffusion, "diffusion")
    for one in (diffusion, layers[rules.TAP], poly, layers[rules.LI], layers[rules.MET1], layers[rules.MET2]):
        l2n.connect(one)
    for lower, upper in ((diffusion, rules.LICON), (layers[rules.TAP], rules.LICON), (poly, rules.LICON),
                         (layers[rules.LICON], rules.LI), (layers[rules.LI], rules.MCON),
                         (layers[rules.MCON], rules.MET1), (layers[rules.MET1], rules.VIA),
                         (layers[rules.VIA], rules.MET2)):
        l2n.connect(lower, layers[upper])
    for drawn_layer, label in LABEL_OF.items():
        l2n.connect(layers[drawn_layer], l2n.make_text_layer(layout.layer(*label), f"{label[0]}_{label[1]}"))
    l2n.extract_netlist()

    gates = region(top, rules.DIFF) & region(top, rules.POLY)
    strip = max(region(top, rules.DIFF).each(), key=lambda piece: gates.interacting(db.Region(piece)).count())
    fingers = sorted((gate.bbox() for gate in gates.interacting(db.Region(strip)).each()), key=lambda box: box.bottom)
    middle = strip.bbox().center().x
    gate_nets = [l2n.probe_net(poly, box.center()).name for box in fingers]
    between = [strip.bbox().bottom + 1] + [box.top + 1 for box in fingers]
    diffusion_nets = [l2n.probe_net(diffusion, db.Point(middle, y)).name for y in between]
    return fingers, gate_nets, diffusion_nets


def test_cell_is_as_wide_as_the_bit_cell_and_starts_at_the_origin(drawn, unit):
    box = drawn.top_cell().bbox()
    assert [one.name for one in drawn.top_cells()] == [column.SENSE_AMP]
    assert (box.left, box.bottom, box.width()) == (0, 0, unit.top_cell().bbox().width())


def test_ports_are_labelled_on_metal(drawn):
    assert label_faults(drawn.top_cell()) == []


def test_label_check_finds_a_missing_and_a_misplaced_label():
    layout = sense_amp.draw(committed(), cell_sizes())
    top = layout.top_cell()
    texts = top.shapes(layout.layer(*rules.MET1_LABEL))
    for shape in list(texts.each()):
        if shape.text_string == "SAE":
            texts.erase(shape)
        elif shape.text_string == "VDD":
            shape.text = db.Text("VDD", -5000, -5000)
    assert label_faults(top) == ["SAE has no label on (68, 5)", "VDD is labelled off its (68, 20) shapes"]


def test_met2_crosses_the_edges_only_in_the_column_lines(drawn, unit):
    top = drawn.top_cell()
    box = top.bbox()
    lines = array.labels(unit.top_cell(), rules.MET2_LABEL)
    metal = region(top, rules.MET2)
    q = next(text.position() for text in db.Texts(top.shapes(drawn.layer(*rules.MET2_LABEL))).each()
             if text.string == "Q")

    def crossing(y):
        pieces = metal & db.Region(db.Box(box.left, y, box.right, y + 1))
        return sorted((piece.bbox().center().x, piece.bbox().width()) for piece in pieces.each())

    assert crossing(box.top - 1) == sorted([(lines["LW"].x, bitcell.LINE), (lines["RBL"].x, bitcell.LINE)])
    assert crossing(box.bottom) == [(q.x, bitcell.LINE)]
    assert not metal.interacting(at(q)).is_empty()


def test_input_fingers_are_in_the_stated_order(drawn):
    fingers, gate_nets, diffusion_nets = strip_nets(drawn.top_cell())
    sizes = committed()
    assert gate_nets == ["VSS", "RBL", "RBLR", "VSS", "VSS", "RBLR", "RBL", "VSS"]
    assert diffusion_nets == ["VSS", "XA", "TAIL", "XB", "VSS", "XB", "TAIL", "XA", "VSS"]
    assert [(box.width(), box.height()) for box in fingers] == [
        (sizing.nm(sizes[name].w), sizing.nm(sizes[name].l)) for name in sense_amp.FINGERS]


def test_a_missing_size_fails_with_one_line():
    sizes = committed()
    del sizes["MINA1"]
    with pytest.raises(SizingError, match="^sram10t_sense_amp: no size for MINA1$"):
        sense_amp.draw(sizes, cell_sizes())


@pytest.mark.parametrize("changed, message", [
    ({"MINB2": sizing.Size(1.5, 0.5)}, "MDUMA1, MINA1, .* need one size, as they share one diffusion"),
    ({"MLNB": sizing.Size(1.68, 0.45)}, "MLNB must have the size of MLNA, as the right half mirrors the left"),
    ({"MROA": sizing.Size(1.14, 1), "MROB": sizing.Size(1.14, 1)}, "the four reset devices do not fit the cell's width"),
    ({"MRXA": sizing.Size(1.1, 1), "MRXB": sizing.Size(1.1, 1)}, "the four reset devices do not fit the cell's width"),
])
def test_a_size_the_layout_cannot_follow_fails_with_one_line(changed, message):
    with pytest.raises(SizingError, match=f"^sram10t_sense_amp: {message}") as caught:
        sense_amp.draw(committed() | changed, cell_sizes())
    assert "\n" not in str(caught.value)


def test_reset_devices_as_wide_as_the_half_allows_are_drawn():
    sense_amp.draw(committed() | {"MROA": sizing.Size(1.135, 1), "MROB": sizing.Size(1.135, 1)}, cell_sizes())


def test_pfets_are_mirror_images_about_the_centre(drawn):
    gates = pfet_gates(drawn.top_cell())
    width = drawn.top_cell().bbox().width()
    assert gates == sorted(db.Box(width - box.right, box.bottom, width - box.left, box.top) for box in gates)


@pytest.mark.parametrize("longer", ["MROA", "MRXA"])
def test_reset_devices_are_drawn_at_their_sizes_with_unequal_lengths(longer):
    sizes = committed() | {name: sizing.Size(committed()[name].w, 1.5) for name in (longer, sense_amp.TWINS[longer])}
    layout = sense_amp.draw(sizes, cell_sizes())
    gates = pfet_gates(layout.top_cell())
    for name in ("MROA", "MRXA"):
        drawn_size = (sizing.nm(sizes[name].w), sizing.nm(sizes[name].l))
        assert [(box.width(), box.height()) for box in gates].count(drawn_size) == 2


def test_a_bit_cell_too_narrow_for_the_reset_rows_fails_with_one_line():
    wide = {"MROA": sizing.Size(1.1, 1), "MROB": sizing.Size(1.1, 1)}
    sense_amp.draw(committed() | wide, cell_sizes())
    minimum = sizing.load(ROOT / "tests/cases/layout_minimum.toml")
    with pytest.raises(SizingError, match="^sram10t_sense_amp: the four reset devices do not fit the cell's width$"):
        sense_amp.draw(committed() | wide, minimum)


def test_a_garbled_column_sizing_fails_with_one_line(tmp_path):
    garbled = tmp_path / "column.toml"
    garbled.write_text((ROOT / column.SIZING).read_text().replace("MINA1 = { w = 1.68", "MINA1 = { w = 1.68,,"))
    with pytest.raises(SizingError) as caught:
        column.load(garbled)
    assert str(caught.value).startswith(str(garbled)) and "\n" not in str(caught.value)
