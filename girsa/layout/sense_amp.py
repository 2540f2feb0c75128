import klayout.db as db

from girsa import column
from girsa.layout import array, bitcell, rules
from girsa.layout.bitcell import (CT, DIFF_END, DIFF_SPACE, EDGE_DIFF, ENDCAP, GATE_GAP, IMPLANT, IMPLANT_EDGE, LI_END,
                                  LI_SPACE, LINE, M1_END, M1_SIDE, M1_SPACE, M2_SPACE, M_EDGE, NPC_EDGE, NWELL_PDIFF,
                                  PAD_TO_DIFF, PAD_TO_PDIFF, POLY_EDGE, POLY_END, POLY_SIDE, POLY_SPACE, POLY_TO_DIFF,
                                  POLY_WIDTH, TAP_END, VIA, VIA_END, VIA_SIDE, Sheet, down, mcon, rows)
from girsa.sizing import SizingError, nm

NAME = column.SENSE_AMP

# the input strip from the bottom: its fingers, the nets of its nine diffusions and the nets of its eight gates
FINGERS = ("MDUMA1", "MINA1", "MINB1", "MDUMB1", "MDUMB2", "MINB2", "MINA2", "MDUMA2")
REGIONS = ("VSS", "XA", "TAIL", "XB", "VSS", "XB", "TAIL", "XA", "VSS")
GATE_NETS = ("VSS", "RBL", "RBLR", "VSS", "VSS", "RBLR", "RBL", "VSS")

# the right half is the left half mirrored, so each device on the left names its twin on the right
TWINS = {"MLNA": "MLNB", "MLPA": "MLPB", "MQN": "MBN", "MQP": "MBP", "MROA": "MROB", "MRXA": "MRXB"}

M1_WIDTH = nm(rules.MET1_WIDTH)
MCON_SPACE = nm(rules.MCON_SPACE)
NDIFF_TO_WELL = nm(rules.NWELL_TO_NDIFF)
CONTACT_ROW = GATE_GAP + CT + GATE_GAP
CONTACT_END = DIFF_END + CT + GATE_GAP
RAIL = max(CT + 2 * M1_SIDE, VIA + 2 * VIA_SIDE)
PAD_HIGH = VIA + 2 * VIA_END
TRACK = CT + 2 * M1_SIDE
STEP = LINE + M2_SPACE


def check(sizes):
    wanted = [one.name for one in column.BLOCKS[NAME].devices]
    if missing := [name for name in wanted if name not in sizes]:
        raise SizingError(f"{NAME}: no size for {', '.join(missing)}")
    if len({sizes[name] for name in FINGERS}) > 1:
        raise SizingError(f"{NAME}: {', '.join(FINGERS)} need one size, as they share one diffusion")
    for left, right in TWINS.items():
        if sizes[left] != sizes[right]:
            raise SizingError(f"{NAME}: {right} must have the size of {left}, as the right half mirrors the left")


def via(sheet, x, y):
    """A via centred on x, y with its met1 and met2 pads."""
    half = VIA // 2
    sheet.box(rules.VIA, x - half, y - half, x + half, y + half)
    for layer in (rules.MET1, rules.MET2):
        sheet.box(layer, x - half - VIA_SIDE, y - half - VIA_END, x + half + VIA_SIDE, y + half + VIA_END)


def drop(sheet, x, y, line):
    """An mcon on the li at x, y and a via at the same height onto the met2 line centred on line, joined on met1."""
    sheet.cut(rules.MCON, x, y)
    middle = y + CT // 2
    via(sheet, line, middle)
    sheet.box(rules.MET1, min(x - M1_SIDE, line - LINE // 2), middle - PAD_HIGH // 2,
              max(x + CT + M1_SIDE, line + LINE // 2), middle + PAD_HIGH // 2)


def licon_column(sheet, x, ys):
    for y in ys:
        sheet.cut(rules.LICON, x, y)
    sheet.box(rules.LI, x, ys[0] - LI_END, x + CT, ys[-1] + CT + LI_END)


def licon_row(sheet, xs, y):
    for x in xs:
        sheet.cut(rules.LICON, x, y)
    sheet.box(rules.LI, xs[0] - LI_END, y, xs[-1] + CT + LI_END, y + CT)


def poly_contact(sheet, x, y, pad=True):
    sheet.cut(rules.LICON, x, y)
    if pad:
        sheet.box(rules.LI, x, y - LI_END, x + CT, y + CT + LI_END)
    sheet.poly_contacts.append((x, y))


def column_device(sheet, centre, size, bottom):
    """A device with its gate across a vertical diffusion; returns the x of its outer and inner licon columns and
    the y of their licons."""
    length, width = nm(size.l), nm(size.w)
    gate = centre - down(length // 2)
    outer, inner = gate - GATE_GAP - CT, gate + length + GATE_GAP
    sheet.box(rules.DIFF, outer - DIFF_END, bottom, inner + CT + DIFF_END, bottom + width)
    sheet.box(rules.POLY, gate, bottom - ENDCAP, gate + length, bottom + width + ENDCAP)
    ys = [bottom + offset for offset in rows(width)]
    licon_column(sheet, outer, ys)
    licon_column(sheet, inner, ys)
    return outer, inner, ys


def tap(sheet, x, y):
    """A tap around the licon at x, y, enclosed the long way across x; returns its box."""
    box = db.Box(x - TAP_END, y - DIFF_END, x + CT + TAP_END, y + CT + DIFF_END)
    sheet.box(rules.TAP, box.left, box.bottom, box.right, box.top)
    sheet.cut(rules.LICON, x, y)
    sheet.box(rules.LI, x, y - LI_END, x + CT, y + CT + LI_END)
    return box


def npc(sheet, width):
    """npc over the poly licons, refused where it would come too close to the cell's edge."""
    for one in bitcell.npc_boxes(sheet.poly_contacts):
        if one.left < NPC_EDGE or one.right > width - NPC_EDGE:
            raise SizingError(f"{NAME}: a poly contact comes too close to the cell's edge")
        sheet.box(rules.NPC, one.left, one.bottom, one.right, one.top)


def draw(sizes, cell_sizes):
    check(sizes)
    drawn = bitcell.draw(cell_sizes)
    unit = drawn.top_cell()
    width = unit.bbox().width()
    lines = array.labels(unit, rules.MET2_LABEL)
    rbl_entry, rblr_entry = lines["RBL"].x, lines["LW"].x
    centre = down(width // 2)

    def mirror(x):
        return width - x

    size = {name: (nm(one.w), nm(one.l)) for name, one in sizes.items()}
    sheet, half = Sheet(), Sheet()

    # x of the left half: the shared gate of each latch column, the licons of the cross-coupling and the met2 lines
    widest = max(size[name][1] for name in ("MLNA", "MLPA", "MQN", "MQP"))
    gate_centre = max(EDGE_DIFF, NWELL_PDIFF) + DIFF_END + CT + GATE_GAP + down(widest // 2)
    gate_right = gate_centre - down(widest // 2) + widest
    cross = gate_right + POLY_SPACE + POLY_END
    xa_line = LINE // 2 + M_EDGE
    outa_line = centre - STEP
    q_line = down((xa_line + outa_line) // 2)
    if q_line - xa_line < STEP or outa_line - q_line < STEP:
        raise SizingError(f"{NAME}: the cell is too narrow for the met2 lines of the latch")
    if cross + CT + LI_END + LI_SPACE > mirror(gate_right + GATE_GAP + CT):
        raise SizingError(f"{NAME}: the cell is too narrow for the cross-coupling of the latch")

    # x of the reset devices: MRXA at the edge of the lower row, MROA against the centre gap of the upper row, which
    # takes the gate strip and the VDD li of the upper row
    edge_left = max(EDGE_DIFF, POLY_EDGE + ENDCAP)
    gap_right = centre - POLY_WIDTH // 2 - POLY_TO_DIFF
    ro_left = gap_right - size["MROA"][0]
    rx_right = edge_left + size["MRXA"][0]
    rx_li = edge_left + rows(size["MRXA"][0])[-1] + CT + LI_END
    if ro_left < edge_left or rx_right > gap_right or rx_li + LI_SPACE > centre - CT // 2:
        raise SizingError(f"{NAME}: the four reset devices do not fit the cell's width")

    # bottom rail, VSS, with the substrate tap under it
    vss_y = IMPLANT_EDGE + IMPLANT + DIFF_END
    vss_rail = vss_y + CT // 2 - RAIL // 2
    sheet.box(rules.MET1, 0, vss_rail, width, vss_rail + RAIL)
    bottom_tap = tap(sheet, centre - CT // 2, vss_y)
    mcon(sheet, centre - CT // 2, vss_y)
    via(sheet, centre, vss_y + CT // 2)

    # output inverter nfet on the latch gate, its source on the rail
    qn_width, _ = size["MQN"]
    qn_bottom = vss_rail + RAIL + M1_SPACE + PAD_HIGH // 2 - CT // 2 - rows(qn_width)[0]
    qn_outer, qn_inner, qn_ys = column_device(half, gate_centre, sizes["MQN"], qn_bottom)
    half.box(rules.LI, qn_outer, vss_y, qn_outer + CT, qn_ys[-1] + CT + LI_END)
    mcon(half, qn_outer, vss_y)
    drop(half, qn_inner, qn_ys[0], q_line)

    # latch nfet, source XA on the outer column and drain OUTA on the inner
    ln_width, ln_length = size["MLNA"]
    ln_bottom = qn_bottom + qn_width + max(DIFF_SPACE, 2 * ENDCAP)
    ln_outer, ln_inner, ln_ys = column_device(half, gate_centre, sizes["MLNA"], ln_bottom)
    drop(half, ln_outer, ln_ys[-1], xa_line)
    ln_top = ln_bottom + ln_width

    # cross-coupling, OUTB's poly bar below OUTA's
    outb_y = ln_top + PAD_TO_DIFF
    outa_y = outb_y + CT + 2 * POLY_SIDE + POLY_SPACE
    lp_width, lp_length = size["MLPA"]
    lp_bottom = max(outa_y + CT + PAD_TO_PDIFF, ln_top + NDIFF_TO_WELL + NWELL_PDIFF)
    lp_outer, lp_inner, lp_ys = column_device(half, gate_centre, sizes["MLPA"], lp_bottom)
    narrow = min(ln_length, lp_length)
    half.box(rules.POLY, gate_centre - down(narrow // 2), ln_top, gate_centre - down(narrow // 2) + narrow, lp_bottom)
    half.box(rules.LI, ln_inner, ln_ys[0] - LI_END, ln_inner + CT, lp_ys[-1] + CT + LI_END)
    for y, licon, reach in ((outa_y, cross, mirror(gate_centre)), (outb_y, mirror(cross) - CT, gate_centre)):
        sheet.box(rules.POLY, min(licon - POLY_END, reach), y - POLY_SIDE, max(licon + CT + POLY_END, reach),
                  y + CT + POLY_SIDE)
        poly_contact(sheet, licon, y, pad=False)
    sheet.box(rules.LI, ln_inner, outa_y, cross + CT + LI_END, outa_y + CT)
    sheet.box(rules.LI, mirror(cross) - CT - LI_END, outb_y, mirror(ln_inner), outb_y + CT)
    drop(half, lp_inner, lp_ys[-1], outa_line)

    # output inverter pfet, with its VDD column joined to the latch pfet's
    qp_width, _ = size["MQP"]
    qp_bottom = lp_bottom + lp_width + max(DIFF_SPACE, 2 * ENDCAP)
    qp_outer, qp_inner, qp_ys = column_device(half, gate_centre, sizes["MQP"], qp_bottom)
    for lower, upper, pair in ((qn_bottom + qn_width, ln_bottom, ("MQN", "MLNA")),
                               (lp_bottom + lp_width, qp_bottom, ("MLPA", "MQP"))):
        thin = min(size[name][1] for name in pair)
        half.box(rules.POLY, gate_centre - down(thin // 2), lower, gate_centre - down(thin // 2) + thin, upper)
    half.box(rules.LI, lp_outer, lp_ys[-1], qp_outer + CT, qp_ys[0] + CT)
    drop(half, qp_inner, qp_ys[0], q_line)
    half.box(rules.MET2, q_line - LINE // 2, qn_ys[0], q_line + LINE // 2, qp_ys[0] + CT)

    # VDD rail with the well tap under it
    vdd_y = qp_ys[0] + CT // 2 + PAD_HIGH // 2 + M1_SPACE + RAIL // 2 - CT // 2
    vdd_rail = vdd_y + CT // 2 - RAIL // 2
    sheet.box(rules.MET1, 0, vdd_rail, width, vdd_rail + RAIL)
    well_tap = tap(sheet, centre - CT // 2, vdd_y)
    mcon(sheet, centre - CT // 2, vdd_y)
    half.box(rules.LI, qp_outer, qp_ys[0], qp_outer + CT, vdd_y + CT)
    mcon(half, qp_outer, vdd_y)

    # reset devices in two rows, each with its sources down and its drains up
    reset_x, reset_y = {}, {}
    bottom = max(well_tap.top, qp_bottom + qp_width) + DIFF_SPACE
    for name, left in (("MRXA", edge_left), ("MROA", ro_left)):
        piece, length = size[name]
        gate = bottom + CONTACT_END
        drain = gate + length + GATE_GAP
        top = drain + CT + DIFF_END
        half.box(rules.DIFF, left, bottom, left + piece, top)
        xs = [left + offset for offset in rows(piece)]
        licon_row(half, xs, bottom + DIFF_END)
        licon_row(half, xs, drain)
        sheet.box(rules.POLY, left - ENDCAP, gate, mirror(left - ENDCAP), gate + length)
        reset_x[name] = xs[0]
        reset_y[name] = (bottom + DIFF_END, gate, drain)
        bottom = top + DIFF_SPACE
    reset_top = top

    # MRXA's source joins the inverter pfet's VDD column, and the MROA and MROB sources join over the centre down to
    # the well tap
    rx_source, rx_gate, rx_drain = reset_y["MRXA"]
    ro_source, _, ro_drain = reset_y["MROA"]
    half.box(rules.LI, reset_x["MRXA"], vdd_y, reset_x["MRXA"] + CT, rx_source + CT)
    sheet.box(rules.LI, reset_x["MROA"], ro_source, mirror(reset_x["MROA"]), ro_source + CT)
    sheet.box(rules.LI, centre - CT // 2, vdd_y, centre + CT // 2, ro_source + CT)
    drop(half, reset_x["MRXA"], rx_drain, xa_line)
    drop(half, reset_x["MROA"], ro_drain, outa_line)
    half.box(rules.MET2, outa_line - LINE // 2, lp_ys[-1], outa_line + LINE // 2, ro_drain + CT)

    # SAE rail, on a contact above the centre gap joined to both reset gates by one poly strip
    sae_y = reset_top + PAD_TO_PDIFF
    sheet.box(rules.POLY, centre - POLY_WIDTH // 2, rx_gate, centre + POLY_WIDTH // 2, sae_y)
    sheet.box(rules.POLY, centre - CT // 2 - POLY_SIDE, sae_y - POLY_END, centre + CT // 2 + POLY_SIDE,
              sae_y + CT + POLY_END)
    poly_contact(sheet, centre - CT // 2, sae_y)
    mcon(sheet, centre - CT // 2, sae_y)
    sae_rail = sae_y + CT // 2 - RAIL // 2
    sheet.box(rules.MET1, 0, sae_rail, width, sae_rail + RAIL)
    well_top = reset_top + NWELL_PDIFF
    select_top = reset_top + IMPLANT

    # tail device, centred, with a substrate tap at its left
    tail_width, tail_length = size["MTAIL"]
    tail_bottom = max(well_top + NDIFF_TO_WELL, sae_rail + RAIL + M1_SPACE + PAD_HIGH // 2 - CT // 2 - DIFF_END,
                      select_top + 2 * IMPLANT_EDGE + IMPLANT)
    tail_left = centre - down(tail_width // 2)
    tail_right = tail_left + tail_width
    tail_gate = tail_bottom + CONTACT_END
    tail_xs = [tail_left + offset for offset in rows(tail_width)]
    source_y, drain_y = tail_bottom + DIFF_END, tail_gate + tail_length + GATE_GAP
    tail_top = drain_y + CT + DIFF_END
    sheet.box(rules.DIFF, tail_left, tail_bottom, tail_right, tail_top)
    licon_row(sheet, tail_xs, source_y)
    licon_row(sheet, tail_xs, drain_y)
    tail_tap = tap(sheet, tail_left - DIFF_SPACE - TAP_END - CT, source_y)
    sheet.box(rules.LI, tail_tap.left + TAP_END, source_y, tail_xs[0], source_y + CT)
    tail_pad = tail_right + PAD_TO_DIFF
    pad_y = tail_gate + down((tail_length - CT) // 2)
    sheet.box(rules.POLY, tail_left - ENDCAP, tail_gate, tail_pad, tail_gate + tail_length)
    sheet.box(rules.POLY, tail_pad - POLY_END, pad_y - POLY_SIDE, tail_pad + CT + POLY_END, pad_y + CT + POLY_SIDE)
    poly_contact(sheet, tail_pad, pad_y)
    sheet.box(rules.LI, tail_pad, sae_y, tail_pad + CT, pad_y + CT + LI_END)
    mcon(sheet, tail_pad, sae_y)

    # input strip: eight horizontal gates on one diffusion
    finger_width, finger_length = size["MINA1"]
    strip_left = centre - down(finger_width // 2)
    strip_right = strip_left + finger_width
    strip_bottom = tail_top + DIFF_SPACE
    gates = [strip_bottom + CONTACT_END + k * (finger_length + CONTACT_ROW) for k in range(len(FINGERS))]
    regions = [strip_bottom + DIFF_END] + [gate + finger_length + GATE_GAP for gate in gates]
    strip_top = regions[-1] + CT + DIFF_END
    sheet.box(rules.DIFF, strip_left, strip_bottom, strip_right, strip_top)
    strip_xs = [strip_left + offset for offset in rows(finger_width)]
    for y in regions:
        licon_row(sheet, strip_xs, y)

    # wiring over the strip, mirrored about the centre: TAIL down the centre and XA and XB beside it on met2, and VSS
    # on a met1 track at each side, between the XA or XB drops and the gate contacts
    left_pad = strip_left - PAD_TO_DIFF - CT
    right_pad = strip_right + PAD_TO_DIFF
    rblr_x, rbl_x = left_pad + CT // 2, right_pad + CT // 2
    xa_x, xb_x = centre - STEP, centre + STEP
    vss_x = down((rblr_x + xa_x) // 2)
    if left_pad - POLY_SIDE < POLY_EDGE or rblr_x - LINE // 2 < M_EDGE:
        raise SizingError(f"{NAME}: the cell is too narrow for the input strip's gate contacts")
    if xa_x - rblr_x < LINE + 2 * M1_SPACE + M1_WIDTH or xa_x - CT // 2 < strip_xs[0] - LI_END:
        raise SizingError(f"{NAME}: the input strip is too narrow for the wiring over it")

    # gate contacts: RBLR at the left, RBL at the right, each dummy at the side away from its input neighbour's
    # contact and joined in li to its VSS diffusion
    side = {"RBLR": left_pad, "RBL": right_pad}
    pads = {}
    for k, gate in enumerate(gates):
        if GATE_NETS[k] == "VSS":
            neighbour = next(GATE_NETS[j] for j in (k - 1, k + 1) if 0 <= j < len(GATE_NETS) and GATE_NETS[j] != "VSS")
            pad = right_pad if side[neighbour] == left_pad else left_pad
        else:
            pad = side[GATE_NETS[k]]
        y = gate + down((finger_length - CT) // 2)
        if pad == left_pad:
            sheet.box(rules.POLY, pad - POLY_SIDE, gate, strip_right + ENDCAP, gate + finger_length)
        else:
            sheet.box(rules.POLY, strip_left - ENDCAP, gate, pad + CT + POLY_SIDE, gate + finger_length)
        poly_contact(sheet, pad, y)
        pads[k] = (pad, y)
        if GATE_NETS[k] == "VSS":
            region = regions[k if REGIONS[k] == "VSS" else k + 1]
            sheet.box(rules.LI, pad, min(region, y) - LI_END, pad + CT, max(region, y) + CT + LI_END)
            sheet.box(rules.LI, min(pad, strip_xs[0]), region, max(pad + CT, strip_xs[-1] + CT), region + CT)
        else:
            drop(sheet, pad, y, pad + CT // 2)

    # drops from each diffusion to its line or track
    line_of = {"XA": xa_x, "XB": xb_x, "TAIL": centre}
    for k, net in enumerate(REGIONS):
        if net == "VSS":
            sheet.box(rules.LI, vss_x - CT // 2, regions[k], mirror(vss_x - CT // 2), regions[k] + CT)
            for x in (vss_x - CT // 2, mirror(vss_x) - CT // 2):
                mcon(sheet, x, regions[k], along=True)
        else:
            drop(sheet, line_of[net] - CT // 2, regions[k], line_of[net])
    for x in (vss_x, mirror(vss_x)):
        sheet.box(rules.MET1, x - M1_WIDTH // 2, source_y, x + M1_WIDTH // 2, regions[-1] + CT + M1_END)
    tops = {net: max(regions[k] for k, one in enumerate(REGIONS) if one == net) + CT // 2 for net in line_of}
    drop(sheet, centre - CT // 2, drain_y, centre)
    sheet.box(rules.MET2, centre - LINE // 2, drain_y + CT // 2, centre + LINE // 2, tops["TAIL"])

    # VSS of the tail device, joined to both tracks and taken down the centre to the bottom rail
    sheet.box(rules.MET1, vss_x - TRACK // 2, source_y - M1_SIDE, mirror(vss_x - TRACK // 2), source_y + CT + M1_SIDE)
    ends = [tail_xs[0] - LI_END, tail_xs[-1] + LI_END]
    if ends[1] - ends[0] < CT + MCON_SPACE:
        ends = [centre - CT // 2]
    for x in ends:
        mcon(sheet, x, source_y)
    # the via sits two line steps off the centre, as the TAIL drop above it holds the centre line
    vss_via = centre + 2 * STEP
    via(sheet, vss_via, source_y + CT // 2)
    sheet.box(rules.MET2, centre - LINE // 2, source_y + CT // 2 - LINE // 2, vss_via, source_y + CT // 2 + LINE // 2)
    sheet.box(rules.MET2, centre - LINE // 2, vss_y, centre + LINE // 2, source_y + CT // 2)

    # XA and XB from the strip to the latch, alike: the same length over the strip and the same jog below it
    jog = regions[0] + CT // 2
    half.box(rules.MET2, xa_x - LINE // 2, jog - LINE // 2, xa_x + LINE // 2, max(tops["XA"], tops["XB"]))
    half.box(rules.MET2, xa_line - LINE // 2, jog - LINE // 2, xa_x + LINE // 2, jog + LINE // 2)
    half.box(rules.MET2, xa_line - LINE // 2, ln_ys[-1], xa_line + LINE // 2, jog)

    # RBL and RBLR lines, the same length over the strip, jogging to their entries at the top edge
    lowest = min(y for k, (_, y) in pads.items() if GATE_NETS[k] != "VSS") + CT // 2 - PAD_HIGH // 2
    turn = regions[-1] + CT // 2
    height = max(strip_top + IMPLANT + IMPLANT_EDGE, turn + LINE // 2 + M_EDGE)
    for line, entry in ((rblr_x, rblr_entry), (rbl_x, rbl_entry)):
        sheet.box(rules.MET2, line - LINE // 2, lowest, line + LINE // 2, turn + LINE // 2)
        sheet.box(rules.MET2, min(line, entry) - LINE // 2, turn - LINE // 2, max(line, entry) + LINE // 2,
                  turn + LINE // 2)
        sheet.box(rules.MET2, entry - LINE // 2, turn - LINE // 2, entry + LINE // 2, height)

    # Q continues to the bottom edge
    sheet.box(rules.MET2, q_line - LINE // 2, 0, q_line + LINE // 2, qn_ys[0] + CT)

    # the right half
    flip = db.Trans(db.Trans.M90, width, 0)
    for layer, region in half.regions.items():
        sheet.regions.setdefault(layer, db.Region())
        sheet.regions[layer] += region + region.transformed(flip)

    # wells and implants
    lp_select = lp_bottom - IMPLANT
    sheet.box(rules.NWELL, 0, lp_bottom - NWELL_PDIFF, width, well_top)
    n_island = db.Region(well_tap.enlarged(IMPLANT, IMPLANT))
    tail_island = tail_tap.enlarged(IMPLANT, IMPLANT)
    p_islands = db.Region(bottom_tap.enlarged(IMPLANT, IMPLANT)) + db.Region(tail_island)
    # an island this near the edge would leave a sliver of nsdm beside it, so it runs to the edge instead
    if tail_island.left < 2 * IMPLANT_EDGE:
        p_islands += db.Region(db.Box(0, tail_island.bottom, tail_island.right, tail_island.top))
    sheet.regions[rules.PSDM] = db.Region(db.Box(0, lp_select, width, select_top)) - n_island + p_islands
    sheet.regions[rules.NSDM] = (db.Region(db.Box(0, IMPLANT_EDGE, width, lp_select))
                                 + db.Region(db.Box(0, select_top, width, height - IMPLANT_EDGE)) - p_islands
                                 + n_island)
    npc(sheet, width)

    # labels: ports on metal, inner nets on li
    for name, y in (("VSS", vss_y), ("VDD", vdd_y), ("SAE", sae_y)):
        sheet.text(rules.MET1_LABEL, name, centre, y + CT // 2)
    sheet.text(rules.MET2_LABEL, "RBL", rbl_entry, height - LINE)
    sheet.text(rules.MET2_LABEL, "RBLR", rblr_entry, height - LINE)
    sheet.text(rules.MET2_LABEL, "Q", q_line, (qn_ys[0] + qp_ys[0]) // 2)
    first = {net: regions[REGIONS.index(net)] for net in ("XA", "XB", "TAIL")}
    for net, y in first.items():
        sheet.text(rules.LI_LABEL, net, centre, y + CT // 2)
    sheet.text(rules.LI_LABEL, "OUTA", ln_inner + CT // 2, ln_ys[0] + CT // 2)
    sheet.text(rules.LI_LABEL, "OUTB", mirror(ln_inner + CT // 2), ln_ys[0] + CT // 2)
    sheet.text(rules.LI_LABEL, "QB", mirror(qn_inner + CT // 2), qn_ys[0] + CT // 2)

    return sheet.layout(NAME)
