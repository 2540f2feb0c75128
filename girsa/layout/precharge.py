import klayout.db as db

from girsa import column, sizing
from girsa.layout import array, bitcell, rules
from girsa.layout.bitcell import (CT, DIFF_END, DIFF_SPACE, ENDCAP, GATE_GAP, IMPLANT, IMPLANT_EDGE, LI_EDGE, LI_END,
                                  LI_SPACE, LINE, M1_END, M1_SIDE, M1_SPACE, M2_SPACE, M_EDGE, MCON_EDGE, NPC, NPC_EDGE,
                                  NWELL_NTAP, NWELL_PDIFF, PAD_TO_PDIFF, POLY_EDGE, POLY_END, POLY_TO_DIFF, POLY_WIDTH,
                                  TAP_END, VIA, VIA_END, down)
from girsa.sizing import SizingError, nm

NWELL_EDGE = nm(rules.NWELL_SPACE) // 2
PTAP_TO_NWELL = nm(rules.PTAP_TO_NWELL)
LI_WIDTH = nm(rules.LI_WIDTH)

# each strip runs up the cell with its source between the two gates, lower device first
STRIPS = (("MPRBL", "MPRBLR"), ("MPBLB", "MPBL"))

# RBLR has no line of its own in the bit cell and takes the place of LW, which ends at the row above
LINE_OF = {"BL": "BL", "BLB": "BLB", "RBL": "RBL", "RBLR": "LW"}


def strip(sheet, x, y, names, width, length):
    """Two pfets on one diffusion that runs up from y, drain, gate, source, gate, drain, with their widths along x
    from x. Returns the licon rows of the lower drain, the source and the upper drain as (y, [x]), the bottom of each
    gate and the top of the diffusion."""
    lower, upper = names
    gate = {lower: DIFF_END + CT + GATE_GAP}
    gate[upper] = gate[lower] + length[lower] + bitcell.region_length(lower, upper, True, width)
    contacts = {0: DIFF_END, 1: bitcell.centred(gate[lower] + length[lower], gate[upper]),
                2: gate[upper] + length[upper] + GATE_GAP}
    end = contacts[2] + CT + DIFF_END

    # drawn along x by the cell's strip routine, then turned about the diagonal
    local = bitcell.Sheet()
    placed = bitcell.draw_strip(local, 0, 0, end, [lower, upper], contacts, gate, length, width)
    turn = db.Trans(x, y) * db.Trans.M45
    for layer, region in local.regions.items():
        sheet.regions.setdefault(layer, db.Region()).insert(region.transformed(turn))
    rows = [(y + along, [x + across for across in acrosses]) for along, acrosses in (placed[n] for n in range(3))]
    return rows, {name: y + gate[name] for name in names}, y + end


def mcons(sheet, places, y):
    """An mcon on every other licon of a row, as licons sit closer than the mcon spacing."""
    for x in places[::2]:
        sheet.cut(rules.MCON, x, y)


def tap_row(sheet, left, right, y):
    """A tap from left to right with a row of licons at y under li, and an mcon on every other licon."""
    sheet.box(rules.TAP, left, y - DIFF_END, right, y + CT + DIFF_END)
    count = (right - left - 2 * TAP_END + CT) // (2 * CT)
    first = left + down((right - left - (2 * count - 1) * CT) // 2)
    places = [first + 2 * CT * n for n in range(count)]
    for x in places:
        sheet.cut(rules.LICON, x, y)
    mcons(sheet, places, y)
    sheet.box(rules.LI, places[0] - LI_END, y, places[-1] + CT + LI_END, y + CT)
    return places


def rail(sheet, width, y, name):
    sheet.box(rules.MET1, 0, y - M1_SIDE, width, y + CT + M1_SIDE)
    sheet.text(rules.MET1_LABEL, name, width // 2, y + CT // 2)


def draw(sizes, cell_sizes):
    """The precharge cell at the pitch of the bit cell of cell_sizes."""
    pitch = bitcell.draw(cell_sizes)
    unit = pitch.top_cell()
    width = unit.bbox().width()
    lines = {name: point.x for name, point in array.labels(unit, rules.MET2_LABEL).items()}
    drain = {one.name: one.drain for one in column.BLOCKS[column.PRECHARGE].devices}
    width_of = {name: nm(size.w) for name, size in sizes.items()}
    length_of = {name: nm(size.l) for name, size in sizes.items()}

    # the n-well keeps half its spacing from each side, as neighbours in the macro are mirrored
    zone = NWELL_EDGE + NWELL_PDIFF, width - NWELL_EDGE - NWELL_PDIFF
    widest = max(width_of, key=width_of.get)
    if width_of[widest] > zone[1] - zone[0]:
        raise SizingError(f"{column.PRECHARGE} {widest} w = {sizing.microns(width_of[widest])} um is wider than the "
                          f"{sizing.microns(zone[1] - zone[0])} um of n-well that the bit cell's pitch of "
                          f"{sizing.microns(width)} um leaves")
    span = width_of[widest]
    centre = down((lines[LINE_OF["RBL"]] + lines[LINE_OF["RBLR"]]) // 2)
    left = min(max(centre - down(span // 2), zone[0]), zone[1] - span)

    sheet = bitcell.Sheet()

    # PRE_N contact below the n-well
    pad_y = max(NPC_EDGE + NPC, POLY_EDGE + POLY_END, M_EDGE + M1_SIDE, LI_EDGE, MCON_EDGE)
    spine = left + span + POLY_TO_DIFF
    pad_x = spine + down((POLY_WIDTH - CT) // 2)
    bitcell.poly_pad(sheet, pad_x, pad_y, spine, spine + POLY_WIDTH)
    bitcell.li_across(sheet, pad_x, pad_y)
    sheet.cut(rules.MCON, pad_x, pad_y)
    rail(sheet, width, pad_y, "PRE_N")
    sheet.box(rules.NPC, pad_x - NPC, pad_y - NPC, pad_x + CT + NPC, pad_y + CT + NPC)

    # two strips, the read bit line pair below the write pair
    drain_pad_below = (LINE - CT) // 2
    bottom = max(NWELL_EDGE + NWELL_PDIFF, pad_y + CT + PAD_TO_PDIFF,
                 pad_y + CT + M1_SIDE + M1_SPACE + drain_pad_below - DIFF_END)
    rows, gates, tops = {}, {}, []
    y = bottom
    for names in STRIPS:
        found, starts, end = strip(sheet, left, y, names, width_of, length_of)
        rows[drain[names[0]]], rows[names], rows[drain[names[1]]] = found
        gates |= starts
        tops.append(end)
        y = end + DIFF_SPACE

    # gates joined by a poly spine beyond the widest device
    top_gate = max(gates[name] + length_of[name] for name in gates)
    for name, start in gates.items():
        sheet.box(rules.POLY, left - ENDCAP, start, spine + POLY_WIDTH, start + length_of[name])
    sheet.box(rules.POLY, spine, pad_y, spine + POLY_WIDTH, top_gate)

    # well tap and VDD
    ntap_y = tops[-1] + DIFF_SPACE + DIFF_END
    ntap = tap_row(sheet, zone[0], zone[1], ntap_y)
    rail(sheet, width, ntap_y, "VDD")
    well_top = ntap_y + CT + DIFF_END + NWELL_NTAP
    ptap_y = well_top + PTAP_TO_NWELL + DIFF_END
    height = max(ptap_y + CT + DIFF_END + IMPLANT + IMPLANT_EDGE, well_top + NWELL_EDGE)
    sheet.box(rules.NWELL, NWELL_EDGE, NWELL_EDGE, width - NWELL_EDGE, well_top)
    sheet.box(rules.NSDM, zone[0] - IMPLANT, ntap_y - DIFF_END - IMPLANT, zone[1] + IMPLANT, ntap_y + CT + DIFF_END + IMPLANT)
    sheet.box(rules.PSDM, left - IMPLANT, bottom - IMPLANT, left + span + IMPLANT, tops[-1] + IMPLANT)

    # sources, tied to the well tap by an li spine left of the drains and to their own VDD rails
    drains = [rows[drain[name]][1][0] for names in STRIPS for name in names]
    li_right = min(drains) - LI_END - LI_SPACE
    li_left = li_right - LI_WIDTH
    sheet.box(rules.LI, li_left, rows[STRIPS[0]][0], li_right, ntap_y + CT)
    sheet.box(rules.LI, li_left, ntap_y, ntap[0], ntap_y + CT)
    for names in STRIPS:
        source_y, places = rows[names]
        sheet.box(rules.LI, li_left, source_y, places[0], source_y + CT)
        mcons(sheet, places, source_y)
        rail(sheet, width, source_y, "VDD")

    # drains, each to its bit line by a via on the line, and the read lines on down to the sense amplifier
    for net in LINE_OF:
        y, places = rows[net]
        line = lines[LINE_OF[net]]
        nearest = min(places, key=lambda x: abs(x + CT // 2 - line))
        sheet.cut(rules.MCON, nearest, y)
        middle = y + CT // 2
        sheet.box(rules.VIA, line - VIA // 2, middle - VIA // 2, line + VIA // 2, middle + VIA // 2)
        sheet.box(rules.MET1, min(nearest - M1_END, line - VIA // 2 - VIA_END), middle - LINE // 2,
                  max(nearest + CT + M1_END, line + VIA // 2 + VIA_END), middle + LINE // 2)
        low = 0 if net in ("RBL", "RBLR") else middle - VIA // 2 - VIA_END
        high = height - M2_SPACE if net == "RBLR" else height
        sheet.box(rules.MET2, line - LINE // 2, low, line + LINE // 2, high)
        sheet.text(rules.MET2_LABEL, net, line, (max(low, middle) + high) // 2)

    # substrate tap and VSS above the n-well
    tap_row(sheet, IMPLANT_EDGE + IMPLANT, width - IMPLANT_EDGE - IMPLANT, ptap_y)
    rail(sheet, width, ptap_y, "VSS")
    sheet.box(rules.PSDM, IMPLANT_EDGE, ptap_y - DIFF_END - IMPLANT, width - IMPLANT_EDGE, ptap_y + CT + DIFF_END + IMPLANT)

    return sheet.layout(column.PRECHARGE)
