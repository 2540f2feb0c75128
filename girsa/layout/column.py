import klayout.db as db

from girsa import cell, column
from girsa.layout import array, bitcell, precharge, rules, sense_amp
from girsa.layout.array import LINE, STRAP_GAP

LABEL_OF = {rules.MET1: rules.MET1_LABEL, rules.MET2: rules.MET2_LABEL}


def texts(top):
    """Every label of the cell as (name, layer of its metal, position)."""
    found = []
    for drawn, label in LABEL_OF.items():
        found += [(text.string, drawn, text.position()) for text in db.Texts(top.shapes(top.layout().layer(*label))).each()]
    return found


def rails(top, name):
    """The bottom and top of each met1 rail labelled name that crosses the cell's left edge."""
    edge = db.Region(top.begin_shapes_rec(top.layout().layer(*rules.MET1))) & db.Region(db.Box(0, 0, 1, top.bbox().top))
    pieces = [piece.bbox() for piece in edge.merged().each()]
    spans = sorted({(box.bottom, box.top) for text, layer, point in texts(top) if text == name and layer == rules.MET1
                    for box in pieces if box.bottom <= point.y <= box.top})
    if not spans:
        raise ValueError(f"{top.name} has no met1 rail labelled {name} across its left edge")
    return spans


def periphery_cell(layout, drawn, width):
    """A copy of the top cell of a periphery block's layout in the column's layout, checked to fit the pitch."""
    source = drawn.top_cell()
    part = layout.create_cell(source.name)
    part.copy_tree(source)
    box = part.bbox()
    if (box.left, box.bottom, box.width()) != (0, 0, width):
        raise ValueError(f"{source.name} spans {box}, where the column needs a cell from the origin {width} nm wide")
    return part


def draw(sizes, periphery):
    layout = bitcell.draw(sizes)
    unit = layout.top_cell()
    box = unit.bbox()
    if (box.left, box.bottom) != (0, 0):
        raise ValueError(f"{cell.NAME} does not start at the origin, so it cannot be stacked")
    width = box.width()
    sense = periphery_cell(layout, sense_amp.draw(periphery[column.SENSE_AMP], sizes), width)
    charge = periphery_cell(layout, precharge.draw(periphery[column.PRECHARGE], sizes), width)
    top = layout.create_cell(column.COLUMN)

    def shapes(layer):
        return top.shapes(layout.layer(*layer))

    # sense amplifier, precharge and the rows, from the bottom up
    places = {sense: db.Trans(0, 0), charge: db.Trans(0, sense.bbox().height())}
    base = sense.bbox().height() + charge.bbox().height()
    rows = [db.Trans(0, base) * array.placement(box, row, 0) for row in range(column.ROWS)]
    for part, place in places.items():
        top.insert(db.CellInstArray(part.cell_index(), place))
    for place in rows:
        top.insert(db.CellInstArray(unit.cell_index(), place))
    height = base + column.ROWS * box.height()

    # supply straps, VDD beyond the left edge and VSS beyond the right
    for name, x, side in (("VDD", -STRAP_GAP - LINE // 2, 0), ("VSS", width + STRAP_GAP + LINE // 2, width)):
        spans = [tuple(sorted((place * db.Point(0, y)).y for y in span)) for place in rows for span in rails(unit, name)]
        spans += [tuple(y + place.disp.y for y in span) for part, place in places.items() for span in rails(part, name)]
        array.strap(shapes, x, sorted(spans), side, height)
        shapes(rules.MET2_LABEL).insert(db.Text(name, x, height // 2))

    # row and column ports
    row_labels = array.labels(unit, rules.MET1_LABEL)
    for row, place in enumerate(rows):
        for name in cell.ROW_PORTS:
            point = place * row_labels[name]
            shapes(rules.MET1_LABEL).insert(db.Text(f"{name}{row}", point.x, point.y))
    for name, point in array.labels(unit, rules.MET2_LABEL).items():
        point = rows[0] * point
        shapes(rules.MET2_LABEL).insert(db.Text(name, point.x, point.y))

    # periphery ports
    for part, names in ((charge, ("RBLR", "PRE_N")), (sense, ("SAE", "Q"))):
        for name, layer, point in texts(part):
            if name in names:
                point = places[part] * point
                shapes(LABEL_OF[layer]).insert(db.Text(name, point.x, point.y))
    return layout
