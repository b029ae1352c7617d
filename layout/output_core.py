# ==============================================================================
# output_core.py - drawn output core from kit device cells
# ==============================================================================

import pya


# ==============================================================================
# Retiming slice
# ==============================================================================
# One slice of the retiming (seven latches, the even buffer and the eight
# level-shift resistors) with its latch clock follower, as the cell
# output_core_slice. Every figure is in um, in the tile's own coordinates.

SLICE_LAYERS = {
    "poly":    (5, 0),
    "cont":    (6, 0),
    "metal1":  (8, 0),
    "via1":    (19, 0),
    "metal2":  (10, 0),
    "via2":    (29, 0),
    "metal3":  (30, 0),
    "via3":    (49, 0),
    "metal4":  (50, 0),
    "via4":    (66, 0),
    "metal5":  (67, 0),
}

# tile
SLICE_WIDTH        = 100.0
SLICE_STAGE_PITCH  = 25.0
SLICE_ROW_GAP      = 3.0

# rotated npn13G2: device pitch, terminal lines and vias off its centre
SLICE_NPN_PITCH    = 7.11
SLICE_NPN_HALF     = 3.35
SLICE_LINE_C       = -1.16
SLICE_VIA_C        = -1.13
SLICE_LINE_B       = 1.145
SLICE_BAR_C        = 0.925
SLICE_BAR_B        = 0.975

# wires; a line that carries bias current is at least 1 um wide per mA
SLICE_LINE_W       = 0.24
SLICE_COLLECTOR_W  = 0.30
SLICE_EMIT_W       = 0.30
SLICE_TAIL_W       = 0.60
SLICE_FOLLOWER_W   = 1.00
SLICE_RUN_W        = 0.30
SLICE_RUN_PITCH    = 0.65
SLICE_VIA          = 0.19
SLICE_VIA_GAP      = 0.22
SLICE_STACK_PAD    = 0.80

# stage, with row H of the npns at y = 0
SLICE_ROW_T        = 10.3
SLICE_RUN_B        = {"ck": 6.45, "xt": 5.80, "qp": 5.15, "qn": 4.50, "xh": 3.85}
SLICE_RUN_C        = {"upper": -3.85, "lower": -4.50, "vbn": -5.15}
SLICE_RUN_A        = [14.15, 14.80, 16.10, 16.75]
SLICE_CHANNEL_A    = 16.90
SLICE_LOAD_Y       = 17.80
SLICE_TOP_RUN      = 20.12
SLICE_SHIFT_Y      = 21.02
SLICE_TAIL_Y       = -17.55
SLICE_STAGE_BOTTOM = -20.3
SLICE_STAGE_TOP    = 25.25
SLICE_CK_JOG       = 3.5

# supply rails of a stage row, against its own origin
SLICE_VSS_BAND     = (-21.5, -15.5)
SLICE_VCC_BAND     = (20.15, 26.15)


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

def slice_box(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*SLICE_LAYERS[layer])
    cell.shapes(index).insert(pya.DBox(min(x1, x2), min(y1, y2),
                                       max(x1, x2), max(y1, y2)))


def slice_vline(cell, layer, x, y1, y2, width=SLICE_LINE_W):
    slice_box(cell, layer, x - width / 2, y1, x + width / 2, y2)


def slice_hline(cell, layer, y, x1, x2, width=SLICE_RUN_W):
    slice_box(cell, layer, x1, y - width / 2, x2, y + width / 2)


def slice_via(cell, level, x, y, nx=1, ny=1):
    # via squares only; the metals around them are drawn by the caller
    layer = ["via1", "via2", "via3", "via4"][level - 1]
    step = SLICE_VIA + SLICE_VIA_GAP
    for i in range(nx):
        for j in range(ny):
            cx = x + (i - (nx - 1) / 2) * step
            cy = y + (j - (ny - 1) / 2) * step
            slice_box(cell, layer, cx - SLICE_VIA / 2, cy - SLICE_VIA / 2,
                      cx + SLICE_VIA / 2, cy + SLICE_VIA / 2)


def slice_stack(cell, x, y, first=1, last=4, nx=2, ny=2):
    # via stack from metal `first` up to metal `last` + 1, with pads between
    half_x = max(SLICE_STACK_PAD, nx * SLICE_VIA + (nx - 1) * SLICE_VIA_GAP + 0.2) / 2
    half_y = max(SLICE_STACK_PAD, ny * SLICE_VIA + (ny - 1) * SLICE_VIA_GAP + 0.2) / 2
    for level in range(first, last + 1):
        slice_via(cell, level, x, y, nx, ny)
        slice_box(cell, "metal%d" % (level + 1), x - half_x, y - half_y,
                  x + half_x, y + half_y)


def slice_run(cell, y, xs, layer="metal3"):
    # horizontal run through the given via points, with via2 on each
    slice_hline(cell, layer, y, min(xs) - 0.15, max(xs) + 0.15)
    for x in xs:
        slice_via(cell, 2, x, y)


def slice_place(cell, child, x, y, trans=pya.DTrans.R0):
    cell.insert(pya.DCellInstArray(child.cell_index(),
                                   pya.DTrans(trans, pya.DVector(x, y))))


def slice_device(layout, name, params):
    # the library hands back its existing variant for equal parameters
    return layout.create_cell(name, "SG13_dev", params)


# ------------------------------------------------------------------------------
# Source transistor
# ------------------------------------------------------------------------------
# nmosHV of ng fingers of 10 um with its active area from (0, 0). Sources are
# joined on a Metal1 bar below, drains on a bar above, and the gates by a
# poly bar with a contact at its west end. The PCell leaves the gates bare.

SLICE_MOS_SOURCE   = (-1.3, -0.5)
SLICE_MOS_DRAIN    = (11.0, 11.9)
SLICE_MOS_GATE     = (-0.82, 10.33)


def slice_mos(layout, ng):
    name = "output_core_slice_nmos%d" % ng
    cell = layout.cell(name)
    if cell is not None:
        return cell
    cell = layout.create_cell(name)
    mos = slice_device(layout, "nmosHV", {"w": "%du" % (10 * ng), "l": "0.5u", "ng": ng})
    slice_place(cell, mos, 0, 0)
    width = 0.88 * ng + 0.3

    # sources and drains
    for i in range(ng + 1):
        x = 0.07 + 0.88 * i
        if i % 2 == 0:
            slice_box(cell, "metal1", x, SLICE_MOS_SOURCE[1], x + 0.16, 0)
        else:
            slice_box(cell, "metal1", x, 10, x + 0.16, SLICE_MOS_DRAIN[0])
    last_drain = 0.07 + 0.88 * (ng if ng % 2 else ng - 1)
    slice_box(cell, "metal1", 0.07, SLICE_MOS_SOURCE[0], width - 0.07, SLICE_MOS_SOURCE[1])
    slice_box(cell, "metal1", 0.95, SLICE_MOS_DRAIN[0], last_drain + 0.16, SLICE_MOS_DRAIN[1])

    # gates
    slice_box(cell, "poly", -1.05, 10.1, 0.34 + 0.88 * (ng - 1) + 0.5, 10.56)
    slice_box(cell, "cont", SLICE_MOS_GATE[0] - 0.08, SLICE_MOS_GATE[1] - 0.08,
              SLICE_MOS_GATE[0] + 0.08, SLICE_MOS_GATE[1] + 0.08)
    slice_box(cell, "metal1", -1.1, 10.08, -0.54, 10.58)
    slice_via(cell, 1, *SLICE_MOS_GATE)

    # substrate tie under the source bar
    tap = slice_device(layout, "ptap1", {"w": "1u", "l": "1u"})
    slice_place(cell, tap, width / 2 - 0.5, -2.6)
    slice_box(cell, "metal1", width / 2 - 0.42, -2.52, width / 2 + 0.42, SLICE_MOS_SOURCE[1])

    # source bar up to a Metal5 pad every few um
    count = max(1, int(width // 4))
    for k in range(count):
        x = round(width * (k + 0.5) / count / 0.005) * 0.005
        slice_stack(cell, x, sum(SLICE_MOS_SOURCE) / 2, 1, 4, 3, 1)
    return cell


# ------------------------------------------------------------------------------
# CML stage
# ------------------------------------------------------------------------------
# Three columns of rotated npn13G2 (p half west, clock pair in the middle,
# n half east) in two rows: the track pair at SLICE_ROW_T over the hold pair. Each
# terminal leaves its device as a Metal2 line: collector west of the
# emitter, base east (mirrored in the east column). Internal nets join on
# Metal3 runs in the channel between the rows.

def slice_npn(layout, cell, x, y, east):
    npn = slice_device(layout, "npn13G2", {"Nx": 1})
    slice_place(cell, npn, x, y, pya.DTrans.M45 if east else pya.DTrans.R90)
    sign = -1 if east else 1
    for dy in (-0.4, 0.4):
        slice_via(cell, 1, x + sign * SLICE_VIA_C, y + dy)
        slice_via(cell, 1, x + sign * SLICE_LINE_B, y + dy)
    return x + sign * SLICE_LINE_C, x, x + sign * SLICE_LINE_B


def slice_stage(layout, kind, load, shift):
    name = "output_core_slice_%s_%s_%s" % (kind, load, shift)
    name = name.replace(".", "p")
    cell = layout.cell(name)
    if cell is not None:
        return cell
    cell = layout.create_cell(name)
    m2, m3 = "metal2", "metal3"
    west, east = -SLICE_NPN_PITCH, SLICE_NPN_PITCH
    tail_top = SLICE_ROW_T

    # track row: data pair, and the clock transistor in a latch
    cw, ew, bw = slice_npn(layout, cell, west, SLICE_ROW_T, False)
    ce, ee, be = slice_npn(layout, cell, east, SLICE_ROW_T, True)
    slice_vline(cell, m2, ew, SLICE_RUN_B["xt"] - 0.15, SLICE_ROW_T, SLICE_EMIT_W)
    slice_vline(cell, m2, ee, SLICE_RUN_B["xt"] - 0.15, SLICE_ROW_T, SLICE_EMIT_W)
    slice_vline(cell, m2, bw, SLICE_ROW_T - SLICE_BAR_B, SLICE_CHANNEL_A)
    slice_vline(cell, m2, be, SLICE_ROW_T - SLICE_BAR_B, SLICE_CHANNEL_A)
    bottom_q = SLICE_ROW_T - SLICE_BAR_C
    if kind == "latch":
        cc, ec, bc = slice_npn(layout, cell, 0, SLICE_ROW_T, False)
        slice_vline(cell, m2, cc, SLICE_RUN_B["xt"] - 0.15, SLICE_ROW_T + SLICE_BAR_C,
                    SLICE_COLLECTOR_W)
        slice_vline(cell, m2, bc, SLICE_RUN_B["ck"] - 0.15, SLICE_ROW_T + SLICE_BAR_B)
        slice_run(cell, SLICE_RUN_B["xt"], [ew, cc, ee])
        slice_run(cell, SLICE_RUN_B["ck"], [bc, SLICE_CK_JOG])
        slice_vline(cell, m2, SLICE_CK_JOG, SLICE_RUN_C["lower"] - 0.15, SLICE_RUN_B["ck"] + 0.15)

        # hold row
        cw2, ew2, bw2 = slice_npn(layout, cell, west, 0, False)
        cc2, ec2, bc2 = slice_npn(layout, cell, 0, 0, False)
        ce2, ee2, be2 = slice_npn(layout, cell, east, 0, True)
        slice_vline(cell, m2, ew2, 0, SLICE_RUN_B["xh"] + 0.15, SLICE_EMIT_W)
        slice_vline(cell, m2, ee2, 0, SLICE_RUN_B["xh"] + 0.15, SLICE_EMIT_W)
        slice_vline(cell, m2, cc2, -SLICE_BAR_C, SLICE_RUN_B["xh"] + 0.15, SLICE_COLLECTOR_W)
        slice_run(cell, SLICE_RUN_B["xh"], [ew2, cc2, ee2])
        slice_vline(cell, m2, bw2, -SLICE_BAR_B, SLICE_RUN_B["qp"] + 0.15)
        slice_vline(cell, m2, be2, -SLICE_BAR_B, SLICE_RUN_B["qn"] + 0.15)
        slice_run(cell, SLICE_RUN_B["qp"], [bw2, ce])
        slice_run(cell, SLICE_RUN_B["qn"], [cw, be2])
        slice_vline(cell, m2, bc2, SLICE_RUN_C["lower"] - 0.15, SLICE_BAR_B)
        bottom_q = -SLICE_BAR_C
    else:
        slice_run(cell, SLICE_RUN_B["xt"], [ew, 0, ee])
        tail_top = SLICE_RUN_B["xt"] + 0.15

    # tail
    mos = slice_mos(layout, 5)
    slice_place(cell, mos, -2.35, SLICE_TAIL_Y)
    drain_y = SLICE_TAIL_Y + sum(SLICE_MOS_DRAIN) / 2
    slice_via(cell, 1, 0, drain_y, 1, 2)
    slice_vline(cell, m2, 0, drain_y - 0.4, tail_top, SLICE_TAIL_W)
    gate_x, gate_y = -2.35 + SLICE_MOS_GATE[0], SLICE_TAIL_Y + SLICE_MOS_GATE[1]
    slice_box(cell, m2, gate_x - 0.2, gate_y - 0.2, gate_x + 0.2, gate_y + 0.2)
    slice_vline(cell, m2, gate_x, gate_y, SLICE_RUN_C["vbn"] + 0.15)
    slice_via(cell, 2, gate_x, SLICE_RUN_C["vbn"])

    # loads on the collector lines
    resistor = slice_device(layout, "rppd", {"w": "1u", "l": "%su" % load})
    top_via = SLICE_LOAD_Y + float(load) + 0.28
    for x in (cw, ce):
        slice_place(cell, resistor, x - 0.5, SLICE_LOAD_Y)
        slice_vline(cell, m2, x, bottom_q, SLICE_LOAD_Y - 0.05, SLICE_COLLECTOR_W)
        slice_via(cell, 1, x, SLICE_LOAD_Y - 0.28)
        slice_via(cell, 1, x, top_via)
        slice_vline(cell, m2, x, top_via - 0.15, SLICE_TOP_RUN + 0.15, SLICE_COLLECTOR_W)
    slice_hline(cell, m3, SLICE_TOP_RUN, cw - 0.15, ce + 0.15)
    slice_via(cell, 2, cw, SLICE_TOP_RUN)
    slice_via(cell, 2, ce, SLICE_TOP_RUN)

    # level shift from vcc
    shifter = slice_device(layout, "rppd", {"w": "2u", "l": "%su" % shift})
    slice_place(cell, shifter, -1, SLICE_SHIFT_Y)
    slice_via(cell, 1, 0, SLICE_SHIFT_Y - 0.28, 2, 1)
    slice_via(cell, 2, 0, SLICE_TOP_RUN, 2, 1)
    slice_vline(cell, m2, 0, SLICE_TOP_RUN - 0.15, SLICE_SHIFT_Y - 0.05, 0.8)
    slice_stack(cell, 0, SLICE_SHIFT_Y + float(shift) + 0.28, 1, 4, 3, 1)
    return cell


# ------------------------------------------------------------------------------
# Slice tile
# ------------------------------------------------------------------------------
# Even path in the west half, odd path mirrored in the east half. The first
# row holds the input latches, the second the stages that drive the cells,
# whose outputs run straight down to the south edge. The follower sits on
# top, and lc and vbn go down the middle of the tile.

def draw_slice(layout):
    # Returns the cell and its places: each pin as (x, y) on Metal2, the k3
    # runs as (y, width) on Metal3, and vbn (Metal3), vcc and vss (Metal5) as
    # lists of (y, width) of runs that cross the tile from edge to edge.
    tile = layout.create_cell("output_core_slice")
    m2, m3 = "metal2", "metal3"
    ck_polarity = {"e1": "p", "e2": "n", "ep": "p", "o1": "p", "o2": "n",
                   "o3": "p", "op": "n"}
    stages = {  # name: row, column, kind, load, shift
        "e1": (1, 0, "latch", "1.17", "1.17"),
        "e2": (1, 1, "latch", "1.17", "2.61"),
        "e":  (2, 0, "buffer", "1.44", "3.28"),
        "ep": (2, 1, "latch", "1.44", "3.28"),
        "o1": (1, 3, "latch", "1.17", "1.17"),
        "o2": (1, 2, "latch", "1.17", "2.61"),
        "o3": (2, 3, "latch", "1.44", "3.28"),
        "op": (2, 2, "latch", "1.44", "3.28"),
    }
    row_y = {2: -SLICE_VSS_BAND[0]}
    row_y[1] = row_y[2] + SLICE_STAGE_TOP - SLICE_STAGE_BOTTOM + SLICE_ROW_GAP

    def at(name, local_x):
        # tile x of a stage's local x; the east half is mirrored
        row, column, _, _, _ = stages[name]
        centre = SLICE_STAGE_PITCH * (column + 0.5)
        return centre - local_x if column >= 2 else centre + local_x

    # stages
    for name, (row, column, kind, load, shift) in stages.items():
        cell = slice_stage(layout, kind, load, shift)
        mirror = pya.DTrans.M90 if column >= 2 else pya.DTrans.R0
        slice_place(tile, cell, at(name, 0), row_y[row], mirror)

    # The two rows take lc_p and lc_n in opposite order, so both nets see
    # the same neighbours in all.
    upper, lower, vbn = SLICE_RUN_C["upper"], SLICE_RUN_C["lower"], SLICE_RUN_C["vbn"]
    lc_run = {1: {"lc_p": upper, "lc_n": lower, "vbn": vbn},
              2: {"lc_n": upper, "lc_p": lower, "vbn": vbn}}

    # clock lines onto the row's lc runs
    for name, polarity in ck_polarity.items():
        row = stages[name][0]
        track, hold = ("lc_p", "lc_n") if polarity == "p" else ("lc_n", "lc_p")
        slice_via(tile, 2, at(name, SLICE_CK_JOG), row_y[row] + lc_run[row][track])
        slice_via(tile, 2, at(name, SLICE_LINE_B), row_y[row] + lc_run[row][hold])

    # row runs of lc and vbn, fed down the middle
    middle = {"lc_p": 49.3, "vbn": 50.0, "lc_n": 50.7}
    for row in (1, 2):
        for net, y in lc_run[row].items():
            slice_hline(tile, m3, row_y[row] + y, 0.5, SLICE_WIDTH - 0.5)
            slice_via(tile, 2, middle[net], row_y[row] + y)

    # data between stages, mirrored into the east half
    q_p, q_n = SLICE_NPN_PITCH - SLICE_LINE_C, SLICE_LINE_C - SLICE_NPN_PITCH
    d_p, d_n = SLICE_LINE_B - SLICE_NPN_PITCH, SLICE_NPN_PITCH - SLICE_LINE_B
    gap_n, gap_p = 24.4, 25.6
    links = [  # row, run, (stage, local x) or tile x of each end
        (1, 0, ("e1", q_p), ("e2", d_p)),
        (1, 1, ("e1", q_n), ("e2", d_n)),
        (1, 2, ("e2", q_n), gap_n),
        (1, 3, ("e2", q_p), gap_p),
        (2, 0, ("e", q_p), ("ep", d_p)),
        (2, 1, ("e", q_n), ("ep", d_n)),
        (2, 2, gap_n, ("e", d_n)),
        (2, 3, gap_p, ("e", d_p)),
    ]
    # The p and n runs of a link are drawn over the same span, so the
    # crossing from one side of a stage to the other loads both alike.
    mirror_name = {"e1": "o1", "e2": "o2", "e": "o3", "ep": "op"}
    for east in (False, True):
        ends = []
        for row, run, first, second in links:
            xs = []
            for end in (first, second):
                if isinstance(end, tuple):
                    name = mirror_name[end[0]] if east else end[0]
                    xs.append(at(name, end[1]))
                else:
                    xs.append(SLICE_WIDTH - end if east else end)
            ends.append((row, run, xs))
        for row, run, xs in ends:
            pair = [other for r, n, other in ends if r == row and n // 2 == run // 2]
            span = [min(min(x) for x in pair), max(max(x) for x in pair)]
            y = row_y[row] + SLICE_RUN_A[run]
            slice_hline(tile, m3, y, span[0] - 0.15, span[1] + 0.15)
            for x in xs:
                slice_via(tile, 2, x, y)
    for x, run in ((gap_n, 2), (gap_p, 3)):
        for xx in (x, SLICE_WIDTH - x):
            slice_vline(tile, m2, xx, row_y[2] + SLICE_RUN_A[run] - 0.15,
                        row_y[1] + SLICE_RUN_A[run] + 0.15)

    # outputs down to the south edge
    pins = {}
    outputs = {"e": "e", "ep": "ep", "o3": "o", "op": "op"}
    for name, port in outputs.items():
        top = row_y[2] - SLICE_BAR_C + (SLICE_ROW_T if name == "e" else 0)
        for suffix, local in (("_p", q_p), ("_n", q_n)):
            x = at(name, local)
            slice_vline(tile, m2, x, 0, top, SLICE_COLLECTOR_W)
            pins[port + suffix] = (round(x, 3), 0.0)

    # follower on top, its npn beside the source transistor over the runs;
    # the k3 pair runs between two vbn runs
    run_lc = row_y[1] + SLICE_VCC_BAND[1] + 1.1
    run_vbn = run_lc + 1.0
    run_k3p = run_vbn + SLICE_RUN_PITCH
    run_k3n = run_k3p + SLICE_RUN_PITCH
    run_gate = run_k3n + SLICE_RUN_PITCH
    mos_y = run_gate + 0.5 + SLICE_MOS_DRAIN[1]
    npn_y = mos_y - SLICE_MOS_DRAIN[1] + 0.3 + SLICE_NPN_HALF
    height = mos_y + 3.9
    vcc_y = row_y[1] + SLICE_VCC_BAND[1] - 1.0
    follower = slice_mos(layout, 16)
    mos_x, npn_x = 34.5, 29.0
    mos_width = 0.88 * 16 + 0.3
    for east in (False, True):
        def fx(x):
            return SLICE_WIDTH - x if east else x

        # npn: collector down to vcc, base down to k3, emitter down to lc
        npn = slice_device(layout, "npn13G2", {"Nx": 1})
        slice_place(tile, npn, fx(npn_x), npn_y, pya.DTrans.M45 if east else pya.DTrans.R90)
        xc, xe, xb = fx(npn_x + SLICE_LINE_C), fx(npn_x), fx(npn_x + SLICE_LINE_B)
        for dy in (-0.4, 0.4):
            slice_via(tile, 1, fx(npn_x + SLICE_VIA_C), npn_y + dy)
            slice_via(tile, 1, xb, npn_y + dy)
        slice_vline(tile, m2, xc, npn_y - SLICE_NPN_HALF, npn_y + SLICE_BAR_C, SLICE_COLLECTOR_W)
        xv = fx(npn_x + SLICE_LINE_C - 0.35)
        slice_vline(tile, m2, xv, vcc_y - 0.5, npn_y - SLICE_NPN_HALF + 0.3, SLICE_FOLLOWER_W)
        slice_stack(tile, xv, vcc_y, 2, 4, 2, 2)
        slice_vline(tile, m2, xe, run_lc - 0.5, npn_y, SLICE_FOLLOWER_W)
        k3 = run_k3n if east else run_k3p
        slice_vline(tile, m2, xb, k3 - 0.15, npn_y + SLICE_BAR_B)
        slice_via(tile, 2, xb, k3)

        # source transistor, turned over so that its drain faces the runs
        slice_place(tile, follower, fx(mos_x), mos_y,
                    pya.DTrans.R180 if east else pya.DTrans.M0)
        drain_x = fx(mos_x + mos_width / 2)
        drain_y = mos_y - sum(SLICE_MOS_DRAIN) / 2
        slice_via(tile, 1, drain_x, drain_y, 2, 2)
        slice_vline(tile, m2, drain_x, run_lc - 0.5, drain_y + 0.4, SLICE_FOLLOWER_W)
        gate_x, gate_y = fx(mos_x + SLICE_MOS_GATE[0]), mos_y - SLICE_MOS_GATE[1]
        slice_box(tile, m2, gate_x - 0.2, gate_y - 0.2, gate_x + 0.2, gate_y + 0.2)
        slice_vline(tile, m2, gate_x, run_gate - 0.15, gate_y)
        slice_via(tile, 2, gate_x, run_gate)

        # lc run to the middle line
        lc = middle["lc_n" if east else "lc_p"]
        slice_hline(tile, m3, run_lc, min(xe, lc) - 0.5, max(xe, lc) + 0.5, SLICE_FOLLOWER_W)
        slice_via(tile, 2, xe, run_lc, 2, 2)
        slice_via(tile, 2, drain_x, run_lc, 2, 2)
        slice_via(tile, 2, lc, run_lc)
    for net, x in middle.items():
        top = run_gate if net == "vbn" else run_lc
        slice_vline(tile, m2, x, row_y[2] + lc_run[2][net] - 0.15, top + 0.15)
    slice_via(tile, 2, middle["vbn"], run_vbn)
    slice_via(tile, 2, middle["vbn"], run_gate)

    # inputs from the north edge
    for port, name, local in (("te_p", "e1", d_p), ("te_n", "e1", d_n),
                              ("to_p", "o1", d_p), ("to_n", "o1", d_n)):
        x = at(name, local)
        slice_vline(tile, m2, x, row_y[1] + SLICE_CHANNEL_A - 0.1, height)
        pins[port] = (round(x, 3), round(height, 3))

    # rails and crossing runs
    rails = {
        "vss": [(row_y[row] + SLICE_VSS_BAND[0], row_y[row] + SLICE_VSS_BAND[1]) for row in (2, 1)]
               + [(height - 6.0, height)],
        "vcc": [(row_y[2] + SLICE_VCC_BAND[0], row_y[2] + SLICE_VCC_BAND[1]),
                (row_y[1] + SLICE_VCC_BAND[0], row_y[1] + SLICE_VCC_BAND[1])],
    }
    for bands in rails.values():
        for y1, y2 in bands:
            slice_box(tile, "metal5", 0, y1, SLICE_WIDTH, y2)

    # Metal4 straps join the rails of a net inside the tile
    straps = {"vcc": ((25.0, 3.0), (SLICE_WIDTH - 25.0, 3.0)),
              "vss": ((SLICE_WIDTH / 2, 5.0),)}
    for net, places in straps.items():
        bands = rails[net]
        for x, width in places:
            slice_box(tile, "metal4", x - width / 2, min(b[0] for b in bands) + 0.5,
                      x + width / 2, max(b[1] for b in bands) - 0.5)
            for y1, y2 in bands:
                slice_via(tile, 4, x, (y1 + y2) / 2, int(width / 0.41), 3)
    for y in (run_vbn, run_k3p, run_k3n, run_gate):
        slice_hline(tile, m3, y, 0, SLICE_WIDTH)

    places = {"width": SLICE_WIDTH, "height": round(height, 3)}
    places.update(pins)
    places["k3_p"] = (round(run_k3p, 3), SLICE_RUN_W)
    places["k3_n"] = (round(run_k3n, 3), SLICE_RUN_W)
    places["vbn"] = [(round(run_vbn, 3), SLICE_RUN_W), (round(run_gate, 3), SLICE_RUN_W)]
    for net, bands in rails.items():
        places[net] = [(round((a + b) / 2, 3), round(b - a, 3)) for a, b in bands]
    return tile, places


# ------------------------------------------------------------------------------
# Tile alone
# ------------------------------------------------------------------------------

def slice_main():
    # Labels go into the tile only when it is drawn alone as the top cell.
    layout = pya.Layout()
    layout.dbu = 0.001
    tile, places = draw_slice(layout)
    texts = {"metal2": (10, 25), "metal3": (30, 25), "metal5": (67, 25)}

    def label(layer, port, x, y):
        tile.shapes(layout.layer(*texts[layer])).insert(pya.DText(port, x, y))

    for port in ("te_p", "te_n", "to_p", "to_n", "e_p", "e_n", "o_p", "o_n",
                 "ep_p", "ep_n", "op_p", "op_n"):
        x, y = places[port]
        label("metal2", port, x, y - 0.2 if y > 0 else 0.2)
    label("metal3", "k3_p", 0.5, places["k3_p"][0])
    label("metal3", "k3_n", 0.5, places["k3_n"][0])
    label("metal3", "vbn", 0.5, places["vbn"][0][0])
    label("metal5", "vcc", 0.5, places["vcc"][0][0])
    label("metal5", "vss", 0.5, places["vss"][0][0])
    layout.write(globals().get("output", "build/layout/output_core_slice.gds"))


slice_main()
