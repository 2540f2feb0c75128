import klayout.db as db

from girsa import cell
from girsa.layout import rules
from girsa.sizing import nm


def down(value):
    return value // 5 * 5


CT = nm(rules.LICON_SIZE)
GATE_GAP = nm(rules.LICON_TO_GATE)
DIFF_END = nm(rules.DIFF_ENCLOSES_LICON)
EDGE_DIFF = nm(rules.DIFF_SPACE) // 2
DIFF_SPACE = nm(rules.DIFF_SPACE)
CONTACTED = CT + 2 * GATE_GAP
BARE = nm(rules.POLY_SPACE)
STEP = nm(rules.DIFF_PAST_GATE) + nm(rules.POLY_TO_DIFF)
DIFF_PAST_GATE = nm(rules.DIFF_PAST_GATE)
ENDCAP = nm(rules.POLY_PAST_DIFF)
POLY_SPACE = nm(rules.POLY_SPACE)
POLY_SIDE = nm(rules.POLY_ENCLOSES_LICON)
POLY_END = nm(rules.POLY_ENCLOSES_LICON_ONE_WAY)
PAD = CT + 2 * POLY_SIDE
PAD_TO_DIFF = nm(rules.POLY_LICON_TO_DIFF)
PAD_TO_PDIFF = nm(rules.POLY_LICON_TO_PDIFF)
NPC = nm(rules.NPC_ENCLOSES_LICON)
NPC_EDGE = nm(rules.NPC_SPACE) // 2
LI_SPACE = nm(rules.LI_SPACE)
LI_SIDE = nm(rules.LI_ENCLOSES_LICON_ONE_WAY)
# li pads run 5 nm past the li.6 area minimum, which a 0.08 um extension meets only exactly
LI_END = max(LI_SIDE, nm(rules.LI_AREA / rules.LI_WIDTH - rules.LICON_SIZE) // 2) + 5
# licons keep this far inside their diffusion, so their li stays clear of li on the next strip
LICON_INSET = LI_END + 40
TAP_END = nm(rules.TAP_ENCLOSES_LICON_ONE_WAY)
IMPLANT = nm(rules.IMPLANT_ENCLOSES_DIFF)
IMPLANT_EDGE = nm(rules.IMPLANT_SPACE) // 2
POLY_TO_DIFF = nm(rules.POLY_TO_DIFF)
POLY_WIDTH = nm(rules.POLY_WIDTH)
NWELL_PDIFF = nm(rules.NWELL_ENCLOSES_PDIFF)
NWELL_NTAP = nm(rules.NWELL_ENCLOSES_NTAP)
NWELL_WIDTH = nm(rules.NWELL_WIDTH)
M1_SIDE = nm(rules.MET1_ENCLOSES_MCON)
M1_END = nm(rules.MET1_ENCLOSES_MCON_ONE_WAY)
M1_SPACE = nm(rules.MET1_SPACE)
MCON_EDGE = nm(rules.MCON_SPACE) // 2
VIA = nm(rules.VIA_SIZE)
VIA_SIDE = nm(rules.MET_ENCLOSES_VIA)
VIA_END = nm(rules.MET_ENCLOSES_VIA_ONE_WAY)
M2_SPACE = nm(rules.MET2_SPACE)
M_EDGE = nm(rules.MET1_SPACE) // 2
LI_EDGE = LI_SPACE // 2
POLY_EDGE = POLY_SPACE // 2

VIA_PAD_X = VIA + 2 * VIA_END
LINE = VIA + 2 * VIA_SIDE

# the tail gate pads below the read strip are pulled apart so that their poly, li and via pads clear each other
TAIL_PAD_SHIFT = 25
TAIL_PAD_PITCH = CT + 2 * LI_SIDE + LI_SPACE
RWL_PAD_SHIFT = 60
RWL_MCON = MCON_EDGE + 5
PTAP_LICON = MCON_EDGE - 10
PTAP_RIGHT = PTAP_LICON + CT + 10 + DIFF_END


class Sheet:
    def __init__(self):
        self.regions = {}
        self.texts = []
        self.poly_contacts = []

    def box(self, layer, left, bottom, right, top):
        region = self.regions.setdefault(layer, db.Region())
        region.insert(db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))

    def text(self, layer, label, x, y):
        self.texts.append((layer, label, x, y))

    def cut(self, layer, x, y, size=CT):
        self.box(layer, x, y, x + size, y + size)

    def layout(self, name):
        """A layout whose top cell, named name, holds the sheet's shapes merged by layer and its labels."""
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(name)
        for layer, region in self.regions.items():
            top.shapes(layout.layer(*layer)).insert(region.merged())
        for layer, label, x, y in self.texts:
            top.shapes(layout.layer(*layer)).insert(db.Text(label, x, y))
        return layout


def npc_boxes(contacts):
    """npc rectangles over the poly licons at contacts, each swallowing any neighbour closer than the npc spacing."""
    boxes = [db.Box(x - NPC, y - NPC, x + CT + NPC, y + CT + NPC) for x, y in contacts]
    merged = True
    while merged:
        merged = False
        for a in range(len(boxes)):
            for b in range(a + 1, len(boxes)):
                if boxes[a].enlarged(2 * NPC_EDGE - 5, 2 * NPC_EDGE - 5).overlaps(boxes[b]):
                    boxes[a] = boxes[a] + boxes.pop(b)
                    merged = True
                    break
            if merged:
                break
    return boxes


def rows(width):
    count = max(1, (width - 2 * LICON_INSET + CT) // (2 * CT))
    span = (2 * count - 1) * CT
    first = down((width - span) // 2)
    return [first + 2 * CT * n for n in range(count)]


def region_length(first, second, contacted, width):
    length = CONTACTED if contacted else BARE
    if width[first] != width[second]:
        length = max(length, STEP)
    return length


def centred(left, right):
    return left + down((right - left - CT) // 2)


def draw_strip(sheet, y, start, end, gates, contacts, gate, length, width):
    """Diffusion and licons of one strip. contacts maps a region index to its licon x; returns {index: (x, [y])}."""
    placed = {}
    for name in gates:
        sheet.box(rules.DIFF, gate[name], y, gate[name] + length[name], y + width[name])
    for n in range(len(gates) + 1):
        if n == 0:
            left, right, high = start, gate[gates[0]], width[gates[0]]
        elif n == len(gates):
            left, right, high = gate[gates[-1]] + length[gates[-1]], end, width[gates[-1]]
        else:
            before, after = gates[n - 1], gates[n]
            left, right = gate[before] + length[before], gate[after]
            high = min(width[before], width[after])
            if width[before] > width[after]:
                sheet.box(rules.DIFF, left, y, left + DIFF_PAST_GATE, y + width[before])
            elif width[after] > width[before]:
                sheet.box(rules.DIFF, right - DIFF_PAST_GATE, y, right, y + width[after])
        sheet.box(rules.DIFF, left, y, right, y + high)
        if n in contacts:
            x = contacts[n]
            ys = [y + offset for offset in rows(high)]
            for each in ys:
                sheet.cut(rules.LICON, x, each)
            sheet.box(rules.LI, x, ys[0] - LI_END, x + CT, ys[-1] + CT + LI_END)
            placed[n] = (x, ys)
    return placed


def poly_pad(sheet, licon_x, licon_y, column_left, column_right):
    sheet.cut(rules.LICON, licon_x, licon_y)
    pad = db.Box(min(licon_x - POLY_SIDE, column_left), licon_y - POLY_END,
                 max(licon_x + CT + POLY_SIDE, column_right), licon_y + CT + POLY_END)
    sheet.box(rules.POLY, pad.left, pad.bottom, pad.right, pad.top)
    sheet.poly_contacts.append((licon_x, licon_y))
    return pad


def poly_bridge(sheet, lower, upper):
    """Poly across the gap between two boxes of one net, one above the other, where the gap is narrower than the
    spacing rule and would leave a notch."""
    left, right = max(lower.left, upper.left), min(lower.right, upper.right)
    if left < right and 0 < upper.bottom - lower.top < POLY_SPACE:
        sheet.box(rules.POLY, left, lower.top, right, upper.bottom)


def li_across(sheet, x, y):
    sheet.box(rules.LI, x - LI_SIDE, y, x + CT + LI_SIDE, y + CT)


def mcon(sheet, x, y, along=False):
    """An mcon with its met1, enclosed the long way across x for a rail, or along y for a track where asked."""
    sheet.cut(rules.MCON, x, y)
    wide, high = (M1_SIDE, M1_END) if along else (M1_END, M1_SIDE)
    sheet.box(rules.MET1, x - wide, y - high, x + CT + wide, y + CT + high)


def via_stack(sheet, x, y, with_mcon=True):
    """A via centred on the mcon place x, y, with the mcon below it if asked."""
    if with_mcon:
        sheet.cut(rules.MCON, x, y)
    via_x, via_y = x + (CT - VIA) // 2, y + (CT - VIA) // 2
    sheet.cut(rules.VIA, via_x, via_y, VIA)
    sheet.box(rules.MET1, via_x - VIA_END, via_y - VIA_SIDE, via_x + VIA + VIA_END, via_y + VIA + VIA_SIDE)


def draw(sizes):
    width = {name: nm(size.w) for name, size in sizes.items()}
    length = {name: nm(size.l) for name, size in sizes.items()}

    def half(name):
        return down(length[name] // 2)

    def narrow(*names):
        return min(names, key=lambda name: length[name])

    sheet = Sheet()
    gate = {}

    # left write strip: BL | MAL | Q | MNL | TL, moved right when a long MPL brings the pull-up strip near the edge
    bl = EDGE_DIFF + DIFF_END
    q_pull_at_edge = (bl + CT + GATE_GAP + length["MAL"] + region_length("MAL", "MNL", True, width)
                      + half("MNL") - half("MPL") - GATE_GAP - CT - DIFF_END)
    bl += max(0, NWELL_PDIFF - q_pull_at_edge)
    gate["MAL"] = bl + CT + GATE_GAP
    q_region = region_length("MAL", "MNL", True, width)
    gate["MNL"] = gate["MAL"] + length["MAL"] + q_region
    q_write = centred(gate["MAL"] + length["MAL"], gate["MNL"])
    tl_write = gate["MNL"] + length["MNL"] + GATE_GAP
    write_left_end = tl_write + CT + DIFF_END
    qb_centre = gate["MNL"] + half("MNL")
    gate["MPL"] = qb_centre - half("MPL")

    # every column right of the left write strip hangs on the Q poly centre, found from its lower bounds
    def offsets(centre):
        at = {name: centre - half(name) for name in ("MNR", "MRS", "MPR")}
        at["MTL"] = min(at["MRS"] - region_length("MTL", "MRS", True, width) - length["MTL"],
                        at["MRS"] - POLY_SPACE - max(length["MTL"], half("MTL") - CT // 2 + TAIL_PAD_SHIFT + CT + POLY_SIDE))
        lw = at["MTL"] + half("MTL") - CT // 2 + TAIL_PAD_SHIFT
        lw_pad_left = min(at["MTL"], lw - POLY_SIDE)
        rw_offset = half("MTR") - CT // 2 - TAIL_PAD_SHIFT
        at["MTR"] = min(at["MTL"] - region_length("MTR", "MTL", True, width) - length["MTR"],
                        lw_pad_left - POLY_SPACE - max(length["MTR"], rw_offset + CT + POLY_SIDE),
                        lw - TAIL_PAD_PITCH - rw_offset)
        return at, lw, at["MTR"] + rw_offset

    relative, _, rw_relative = offsets(0)
    widest_qb = max(gate["MNL"] + length["MNL"], gate["MPL"] + length["MPL"])
    centre = max(
        write_left_end + DIFF_SPACE + DIFF_END + CT + GATE_GAP - relative["MNR"],
        gate["MPL"] + length["MPL"] + region_length("MPL", "MPR", True, width) - relative["MPR"],
        widest_qb + 2 * PAD + POLY_SPACE - min(relative["MNR"], relative["MPR"]),
        PTAP_RIGHT + DIFF_SPACE + DIFF_END + CT + GATE_GAP - relative["MTR"],
        PTAP_RIGHT + DIFF_SPACE + DIFF_END + CT + LI_SPACE - (relative["MRS"] - GATE_GAP - CT),
        POLY_EDGE - min(relative["MTR"], rw_relative - POLY_SIDE),
    )
    at, lw, rw = offsets(centre)
    gate.update(at)

    # right write strip: TR | MNR | QB | MAR | BLB
    tr_write = gate["MNR"] - GATE_GAP - CT
    qb_region = region_length("MNR", "MAR", True, width)
    gate["MAR"] = gate["MNR"] + length["MNR"] + qb_region
    qb_write = centred(gate["MNR"] + length["MNR"], gate["MAR"])
    blb = gate["MAR"] + length["MAR"] + GATE_GAP
    write_right_end = blb + CT + DIFF_END

    # read strip: TR | MTR | VSS | MTL | TL | MRS | RX | MRA | RBL
    tl_read = gate["MRS"] - GATE_GAP - CT
    tr_read = min(gate["MTR"] - GATE_GAP - CT, min(tl_read, tl_write) - CT - LI_SPACE)
    vss = centred(gate["MTR"] + length["MTR"], gate["MTL"])
    gate["MRA"] = gate["MRS"] + length["MRS"] + region_length("MRS", "MRA", False, width)
    rbl = gate["MRA"] + length["MRA"] + GATE_GAP
    read_end = rbl + CT + DIFF_END
    rwl = gate["MRA"] + half("MRA") - CT // 2 + RWL_PAD_SHIFT

    # pull-up strip: Q | MPL | VDD | MPR | QB
    q_pull = gate["MPL"] - GATE_GAP - CT
    vdd = centred(gate["MPL"] + length["MPL"], gate["MPR"])
    qb_pull = gate["MPR"] + length["MPR"] + GATE_GAP
    pull_end = qb_pull + CT + DIFF_END
    ntap = pull_end + DIFF_SPACE
    ntap_right = ntap + DIFF_END + CT + DIFF_END

    # poly columns through the gaps, and the cross-coupling stubs
    qb_column = narrow("MNL", "MPL")
    qb_left, qb_right = gate[qb_column], gate[qb_column] + length[qb_column]
    q_lower = narrow("MRS", "MNR")
    q_upper = narrow("MNR", "MPR")
    q_left, q_right = gate[q_upper], gate[q_upper] + length[q_upper]
    qb_stub = qb_right + POLY_SIDE
    q_stub = q_left - POLY_SIDE - CT
    qb_most = max(qb_write, qb_pull)
    q_least = min(q_write, q_pull)
    wl_left = min(q_write - LI_SPACE - CT - LI_SIDE, gate["MAL"] + half("MAL") - CT // 2)
    wl_right = max(qb_most + CT + LI_SPACE + LI_SIDE, gate["MAR"] + half("MAR") - CT // 2)

    # vertical placement
    read_band = max(width[name] for name in ("MTR", "MTL", "MRS", "MRA"))
    write_band = max(width[name] for name in ("MAL", "MNL", "MNR", "MAR"))
    pull_band = max(width["MPL"], width["MPR"])
    rwl_y = RWL_MCON
    via_below_mcon = VIA_SIDE - (CT - VIA) // 2
    pad_y = rwl_y + CT + M1_SIDE + M1_SPACE + via_below_mcon
    y_read = pad_y + CT + PAD_TO_DIFF
    vss_y = y_read + rows(min(width["MTR"], width["MTL"]))[0]
    rail_top = vss_y + CT + M1_SIDE
    y_write = max(y_read + read_band + 2 * ENDCAP + POLY_SPACE, rail_top + M1_SPACE + via_below_mcon + LI_SPACE + CT)
    track = y_write - LI_SPACE - CT
    y_write_top = y_write + write_band
    qb_y = y_write_top + PAD_TO_DIFF
    q_y = qb_y + CT + LI_SPACE
    y_pull = q_y + CT + PAD_TO_PDIFF
    y_pull_top = y_pull + pull_band
    height = y_pull_top + max(NWELL_PDIFF, ENDCAP + POLY_EDGE)
    vdd_y = y_pull + rows(min(width["MPL"], width["MPR"]))[0]

    # met2 line centres
    bl_line = bl + CT // 2
    lw_line = lw + CT // 2
    rw_line = rw + CT // 2
    blb_line = blb + CT // 2
    rbl_line = max(tr_write + CT + M1_END + M1_SPACE + VIA_PAD_X // 2, lw_line + LINE + M2_SPACE)

    cell_width = max(write_right_end + EDGE_DIFF, read_end + EDGE_DIFF, ntap_right + NWELL_NTAP,
                     wl_right + CT + POLY_SIDE + POLY_EDGE, wl_right + CT + LI_SIDE + LI_EDGE,
                     wl_right + CT + MCON_EDGE, gate["MAR"] + length["MAR"] + POLY_EDGE,
                     rwl + CT + LI_SIDE + LI_EDGE, rwl + CT + POLY_SIDE + POLY_EDGE,
                     gate["MRA"] + length["MRA"] + POLY_EDGE, blb_line + LINE // 2 + M_EDGE,
                     rbl + CT + M1_END + M_EDGE)

    # diffusion and contacts
    write_left = draw_strip(sheet, y_write, EDGE_DIFF, write_left_end, ["MAL", "MNL"],
                            {0: bl, 1: q_write, 2: tl_write}, gate, length, width)
    write_right = draw_strip(sheet, y_write, tr_write - DIFF_END, write_right_end, ["MNR", "MAR"],
                             {0: tr_write, 1: qb_write, 2: blb}, gate, length, width)
    read = draw_strip(sheet, y_read, tr_read - DIFF_END, read_end, ["MTR", "MTL", "MRS", "MRA"],
                      {0: tr_read, 1: vss, 2: tl_read, 4: rbl}, gate, length, width)
    pull = draw_strip(sheet, y_pull, q_pull - DIFF_END, pull_end, ["MPL", "MPR"],
                      {0: q_pull, 1: vdd, 2: qb_pull}, gate, length, width)

    # gates
    poly = {}
    for name, y in [("MAL", y_write), ("MNL", y_write), ("MNR", y_write), ("MAR", y_write),
                    ("MTR", y_read), ("MTL", y_read), ("MRS", y_read), ("MRA", y_read),
                    ("MPL", y_pull), ("MPR", y_pull)]:
        poly[name] = db.Box(gate[name], y - ENDCAP, gate[name] + length[name], y + width[name] + ENDCAP)
        sheet.box(rules.POLY, poly[name].left, poly[name].bottom, poly[name].right, poly[name].top)
    sheet.box(rules.POLY, qb_left, y_write, qb_right, y_pull + width["MPL"])
    sheet.box(rules.POLY, gate[q_lower], y_read, gate[q_lower] + length[q_lower], y_write + width["MNR"])
    sheet.box(rules.POLY, q_left, y_write, q_right, y_pull + width["MPR"])

    # cross-coupling in li
    qb_pad = poly_pad(sheet, qb_stub, qb_y, qb_left, qb_right)
    q_pad = poly_pad(sheet, q_stub, q_y, q_left, q_right)

    # a pull-down longer than the QB column ends just below the QB pad unless it is the widest of its strip, and a
    # pull-up longer than the Q column starts 25 nm above the Q pad, so each is joined to its pad
    poly_bridge(sheet, poly["MNL"], qb_pad)
    poly_bridge(sheet, q_pad, poly["MPR"])
    sheet.box(rules.LI, qb_stub - LI_SIDE, qb_y, qb_most + CT, qb_y + CT)
    sheet.box(rules.LI, q_least, q_y, q_stub + CT + LI_SIDE, q_y + CT)
    sheet.box(rules.LI, q_write, write_left[1][1][-1], q_write + CT, q_y + CT)
    sheet.box(rules.LI, q_pull, q_y, q_pull + CT, pull[0][1][0])
    sheet.box(rules.LI, qb_write, write_right[1][1][-1], qb_write + CT, qb_y + CT)
    sheet.box(rules.LI, qb_pull, qb_y, qb_pull + CT, pull[2][1][0])
    sheet.text(rules.LI_LABEL, "Q", (q_least + q_stub) // 2, q_y + CT // 2)
    sheet.text(rules.LI_LABEL, "QB", (qb_stub + qb_most) // 2, qb_y + CT // 2)

    # word line
    for column, licon in [("MAL", wl_left), ("MAR", wl_right)]:
        sheet.box(rules.POLY, gate[column], y_write, gate[column] + length[column], qb_y + CT + POLY_END)
        poly_pad(sheet, licon, qb_y, gate[column], gate[column] + length[column])
        li_across(sheet, licon, qb_y)
        mcon(sheet, licon, qb_y)
    sheet.box(rules.MET1, 0, qb_y - M1_SIDE, cell_width, qb_y + CT + M1_SIDE)
    sheet.text(rules.MET1_LABEL, "WL", cell_width // 2, qb_y + CT // 2)

    # tails and read word line, contacted below the read strip
    for column, licon in [("MTR", rw), ("MTL", lw), ("MRA", rwl)]:
        sheet.box(rules.POLY, gate[column], pad_y - POLY_END, gate[column] + length[column], y_read)
        poly_pad(sheet, licon, pad_y, gate[column], gate[column] + length[column])
        li_across(sheet, licon, pad_y)
    sheet.box(rules.LI, rwl, rwl_y, rwl + CT, pad_y + CT)
    mcon(sheet, rwl, rwl_y)
    sheet.box(rules.MET1, 0, rwl_y - M1_SIDE, cell_width, rwl_y + CT + M1_SIDE)
    sheet.text(rules.MET1_LABEL, "RWL", cell_width // 2, rwl_y + CT // 2)
    via_stack(sheet, rw, pad_y)
    via_stack(sheet, lw, pad_y)

    # tail nodes between the strips: TL in li, TR in met1
    tl_low = read[2][1][-1]
    sheet.box(rules.LI, tl_read, tl_low, tl_read + CT, track + CT)
    sheet.box(rules.LI, min(tl_read, tl_write), track, max(tl_read, tl_write) + CT, track + CT)
    sheet.box(rules.LI, tl_write, track, tl_write + CT, write_left[2][1][0])
    sheet.box(rules.LI, tr_read, read[0][1][-1], tr_read + CT, track + CT)
    mcon(sheet, tr_read, track)
    tr_top = write_right[0][1][0]
    mcon(sheet, tr_write, tr_top)
    sheet.box(rules.MET1, tr_read - M1_END, track - M1_SIDE, tr_write + CT + M1_SIDE, track + CT + M1_SIDE)
    sheet.box(rules.MET1, tr_write - M1_SIDE, track - M1_SIDE, tr_write + CT + M1_SIDE, tr_top + CT + M1_END)

    # read bit line, lifted into the gap and moved clear of BLB
    sheet.box(rules.LI, rbl, read[4][1][-1], rbl + CT, track + CT)
    mcon(sheet, rbl, track)
    rbl_via = rbl_line - CT // 2
    via_stack(sheet, rbl_via, track, with_mcon=False)
    sheet.box(rules.MET1, min(rbl_via, rbl), track - M1_SIDE, max(rbl_via, rbl) + CT, track + CT + M1_SIDE)

    # write bit lines
    via_stack(sheet, bl, write_left[0][1][0])
    via_stack(sheet, blb, write_right[2][1][0])

    # substrate tap and VSS
    tap_bottom = vss_y - TAP_END
    sheet.box(rules.TAP, 0, tap_bottom, PTAP_RIGHT, vss_y + CT + TAP_END)
    sheet.cut(rules.LICON, PTAP_LICON, vss_y)
    sheet.box(rules.LI, PTAP_LICON, vss_y - LI_END, PTAP_LICON + CT + 10, vss_y + CT + LI_END)
    mcon(sheet, PTAP_LICON + 10, vss_y)
    mcon(sheet, vss, vss_y)
    sheet.box(rules.MET1, 0, vss_y - M1_SIDE, cell_width, vss_y + CT + M1_SIDE)
    sheet.text(rules.MET1_LABEL, "VSS", cell_width // 2, vss_y + CT // 2)

    # well tap and VDD
    sheet.box(rules.TAP, ntap, y_pull, ntap_right, y_pull_top)
    sheet.cut(rules.LICON, ntap + DIFF_END, vdd_y)
    sheet.box(rules.LI, ntap + DIFF_END, vdd_y - LI_END, ntap + DIFF_END + CT, vdd_y + CT + LI_END)
    mcon(sheet, ntap + DIFF_END, vdd_y)
    mcon(sheet, vdd, vdd_y)
    sheet.box(rules.MET1, 0, vdd_y - M1_SIDE, cell_width, vdd_y + CT + M1_SIDE)
    sheet.text(rules.MET1_LABEL, "VDD", cell_width // 2, vdd_y + CT // 2)

    # column lines
    for name, line in [("BL", bl_line), ("RW", rw_line), ("LW", lw_line), ("RBL", rbl_line), ("BLB", blb_line)]:
        sheet.box(rules.MET2, line - LINE // 2, 0, line + LINE // 2, height)
        sheet.text(rules.MET2_LABEL, name, line, height // 2)

    # npc over poly licons
    for one in npc_boxes(sheet.poly_contacts):
        sheet.box(rules.NPC, 0 if one.left < NPC_EDGE else one.left, one.bottom,
                  cell_width if one.right > cell_width - NPC_EDGE else one.right, one.top)

    # wells and implants
    well_bottom = min(y_pull - NWELL_PDIFF, height - NWELL_WIDTH)
    sheet.box(rules.NWELL, 0, well_bottom, cell_width, height)
    split = y_pull - IMPLANT
    ptap_implant = db.Region(db.Box(0, tap_bottom - IMPLANT, PTAP_RIGHT + IMPLANT, vss_y + CT + TAP_END + IMPLANT))
    sheet.regions[rules.PSDM] = ptap_implant + db.Region(db.Box(0, split, ntap - IMPLANT, height))
    sheet.regions[rules.NSDM] = (db.Region(db.Box(0, 0, cell_width, split)) - ptap_implant
                                 + db.Region(db.Box(ntap - IMPLANT, split, cell_width, height)))

    return sheet.layout(cell.NAME)


def area(sizes):
    """Bounding box of every drawn layer in um2, as sign-off measures a cell's area."""
    layout = draw(sizes)
    return layout.top_cell().dbbox().area()


def gds(layout):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    return layout.write_bytes(options)
