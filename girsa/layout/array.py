import klayout.db as db

from girsa import cell
from girsa.layout import bitcell, rules
from girsa.sizing import nm

VIA = nm(rules.VIA_SIZE)
VIA_SIDE = nm(rules.MET_ENCLOSES_VIA)
VIA_END = nm(rules.MET_ENCLOSES_VIA_ONE_WAY)
LINE = VIA + 2 * VIA_SIDE
STRAP_GAP = nm(rules.MET2_SPACE)


def orientation(row, column):
    """Odd columns are mirrored about the vertical edge and odd rows about the horizontal edge."""
    return (db.Trans.M90 if column % 2 else db.Trans.R0) * (db.Trans.M0 if row % 2 else db.Trans.R0)


def placement(box, row, column):
    turn = orientation(row, column)
    placed = turn * box
    return db.Trans(column * box.width() - placed.left, row * box.height() - placed.bottom) * turn


def labels(top, layer):
    shapes = top.shapes(top.layout().layer(*layer))
    return {text.string: text.position() for text in db.Texts(shapes).each()}


def rail_span(top, y):
    """The bottom and top of the met1 rail that crosses the cell's left edge at height y."""
    edge = db.Region(top.shapes(top.layout().layer(*rules.MET1))) & db.Region(db.Box(0, 0, 1, top.bbox().top))
    for piece in edge.merged().each():
        box = piece.bbox()
        if box.bottom <= y <= box.top:
            return box.bottom, box.top
    raise ValueError(f"{cell.NAME} has no met1 rail across its left edge at y = {y}")


def strap(shapes, x, rails, side, height):
    """A met2 strap centred on x from the bottom to the top of the array, tied by a via to each rail, with each rail
    drawn on from the array's edge at side to the strap."""
    shapes(rules.MET2).insert(db.Box(x - LINE // 2, 0, x + LINE // 2, height))
    for bottom, top in rails:
        middle = (bottom + top) // 2
        shapes(rules.VIA).insert(db.Box(x - VIA // 2, middle - VIA // 2, x + VIA // 2, middle + VIA // 2))
        shapes(rules.MET1).insert(db.Box(x - VIA // 2 - VIA_END, middle - VIA // 2 - VIA_SIDE,
                                         x + VIA // 2 + VIA_END, middle + VIA // 2 + VIA_SIDE))
        shapes(rules.MET1).insert(db.Box(min(x, side), bottom, max(x, side), top))


def draw(sizes):
    layout = bitcell.draw(sizes)
    unit = layout.top_cell()
    box = unit.bbox()
    if (box.left, box.bottom) != (0, 0):
        raise ValueError(f"{cell.NAME} does not start at the origin, so it cannot be tiled")
    array = layout.create_cell(cell.ARRAY)

    def shapes(layer):
        return array.shapes(layout.layer(*layer))

    # cells
    places = {}
    for row in range(cell.ROWS):
        for column in range(cell.COLUMNS):
            places[row, column] = placement(box, row, column)
            array.insert(db.CellInstArray(unit.cell_index(), places[row, column]))
    width, height = cell.COLUMNS * box.width(), cell.ROWS * box.height()

    # supply straps, VDD beyond the left edge and VSS beyond the right
    rows = labels(unit, rules.MET1_LABEL)
    for name, x, side in (("VDD", -STRAP_GAP - LINE // 2, 0), ("VSS", width + STRAP_GAP + LINE // 2, width)):
        span = rail_span(unit, rows[name].y)
        rails = []
        for row in range(cell.ROWS):
            ends = sorted((places[row, 0] * db.Point(0, y)).y for y in span)
            rails.append(tuple(ends))
        strap(shapes, x, rails, side, height)
        shapes(rules.MET2_LABEL).insert(db.Text(name, x, height // 2))

    # row and column labels
    for row in range(cell.ROWS):
        for name in cell.ROW_PORTS:
            point = places[row, 0] * rows[name]
            shapes(rules.MET1_LABEL).insert(db.Text(f"{name}{row}", point.x, point.y))
    columns = labels(unit, rules.MET2_LABEL)
    for column in range(cell.COLUMNS):
        for name in cell.COLUMN_PORTS:
            point = places[0, column] * columns[name]
            shapes(rules.MET2_LABEL).insert(db.Text(f"{name}{column}", point.x, point.y))
    return layout
