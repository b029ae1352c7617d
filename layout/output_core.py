# ==============================================================================
# output_core.py - output core layout, cell row and top assembly
# ==============================================================================

import os
import pya

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

LAYERS = {
    "Activ":   (1, 0),   "GatPoly": (5, 0),   "Cont":    (6, 0),
    "Metal1":  (8, 0),   "Via1":    (19, 0),  "Metal2":  (10, 0),
    "Via2":    (29, 0),  "Metal3":  (30, 0),  "Via3":    (49, 0),
    "Metal4":  (50, 0),  "Via4":    (66, 0),  "Metal5":  (67, 0),
    "TGO":     (44, 0),   "TopVia1": (125, 0),  "TopMetal1": (126, 0),
    "TopVia2": (133, 0),  "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS   = ["Via1", "Via2", "Via3", "Via4"]
LABELS = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25), 7: (134, 25)}

VIA_SIZE   = 0.19
VIA_PITCH  = 0.48    # array spacing of 0.29 (V1.b1 and up)
VIA_MARGIN = 0.06    # metal enclosure on every side

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.shapes(index[layer]).insert(pya.DBox(x0, y0, x1, y1))
    return (x0, y0, x1, y1)


def run(cell, metal, x0, y0, x1, y1, width):
    """Straight run from (x0, y0) to (x1, y1), centred, with square ends."""
    half = width / 2
    if abs(y1 - y0) < 1e-6:
        return rect(cell, METALS[metal - 1], min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
    if abs(x1 - x0) < 1e-6:
        return rect(cell, METALS[metal - 1], x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
    raise ValueError("run is not straight")


def via_array(cell, level, x0, y0, x1, y1):
    """Via level (1 = Via1) filling the box, pitch VIA_PITCH, at least one."""
    nx = max(1, int((x1 - x0 - VIA_SIZE) / VIA_PITCH) + 1)
    ny = max(1, int((y1 - y0 - VIA_SIZE) / VIA_PITCH) + 1)
    pitch = 0.41 if nx < 3 and ny < 3 else VIA_PITCH
    if nx > 1:
        nx = max(1, int((x1 - x0 - VIA_SIZE) / pitch) + 1)
    if ny > 1:
        ny = max(1, int((y1 - y0 - VIA_SIZE) / pitch) + 1)
    xs = (x0 + x1) / 2 - ((nx - 1) * pitch) / 2
    ys = (y0 + y1) / 2 - ((ny - 1) * pitch) / 2
    for i in range(nx):
        for j in range(ny):
            cx, cy = snap(xs + i * pitch), snap(ys + j * pitch)
            rect(cell, VIAS[level - 1], cx - VIA_SIZE / 2, cy - VIA_SIZE / 2, cx + VIA_SIZE / 2, cy + VIA_SIZE / 2)


def stack(cell, lower, upper, x, y, width=0.42, height=0.42):
    """Via stack from metal `lower` to metal `upper` centred at (x, y)."""
    width, height = max(width, 0.42), max(height, 0.42)
    x0, y0, x1, y1 = x - width / 2, y - height / 2, x + width / 2, y + height / 2
    for metal in range(lower, upper + 1):
        rect(cell, METALS[metal - 1], x0, y0, x1, y1)
    for level in range(lower, upper):
        via_array(cell, level, x0 + VIA_MARGIN, y0 + VIA_MARGIN, x1 - VIA_MARGIN, y1 - VIA_MARGIN)
    return (x0, y0, x1, y1)


def label(cell, metal, text, x, y):
    cell.shapes(layout.layer(*LABELS[metal])).insert(pya.DText(text, pya.DTrans(snap(x), snap(y))))


def device(cell, name, params, x, y, rotation=0, mirror=False):
    """Kit PCell placed with its origin at (x, y)."""
    pcell = layout.create_cell(name, "SG13_dev", params)
    trans = pya.DCplxTrans(1.0, rotation, mirror, pya.DVector(x, y))
    cell.insert(pya.DCellInstArray(pcell.cell_index(), trans))
    return trans


def moved(trans, box):
    return trans * pya.DBox(*box)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def npn(cell, nx, x, y, rotation=0, mirror=False):
    """npn13G2 with its origin at (x, y); terminal bars in parent units."""
    trans = device(cell, "npn13G2", {"Nx": nx}, x, y, rotation, mirror)
    span = 1.85 * (nx - 1)
    top = 1.25 if nx == 1 else 1.46
    bottom = 1.01 if nx == 1 else 1.02
    parts = {
        "collector": (-0.925, bottom, 0.925 + span, top),
        "base":      (-0.975, -1.26, 0.975 + span, -1.02),
        "emitter":   (-0.925, -0.785, 0.925 + span, 0.77),
    }
    out = {}
    for key, box in parts.items():
        b = moved(trans, box)
        out[key] = (b.left, b.bottom, b.right, b.top)
    return out


def mos_cell(name, finger, fingers, length="0.5u"):
    """nmosHV with its strips strapped up: even strips to a lower Metal3 bus,
    odd strips to an upper one, gates joined by a poly bar on top."""
    cell = layout.create_cell(name)
    pcell = layout.create_cell("nmosHV", "SG13_dev", {
        "w": "%.3fu" % (finger * fingers), "l": length, "ng": fingers})
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans()))
    strips, gates = set(), []
    shapes = pcell.begin_shapes_rec(index["Metal1"])
    while not shapes.at_end():
        box = shapes.shape().dbbox().transformed(shapes.dtrans())
        if box.height() > finger - 0.01:
            strips.add(round(box.center().x, 3))
        shapes.next()
    shapes = pcell.begin_shapes_rec(index["GatPoly"])
    while not shapes.at_end():
        box = shapes.shape().dbbox().transformed(shapes.dtrans())
        gates.append((box.left, box.right))
        shapes.next()
    strips = sorted(strips)
    gates = sorted(set(gates))
    assert len(strips) == fingers + 1 and len(gates) == fingers, (name, len(strips), len(gates))

    # strips on Metal2
    half = finger / 2
    bus_a = (0.25, half - 0.35)
    bus_b = (half + 0.35, finger - 0.25)
    for i, sx in enumerate(strips):
        rect(cell, "Metal1", sx - 0.105, 0, sx + 0.105, finger)
        rect(cell, "Metal2", sx - 0.13, 0, sx + 0.13, finger)
        via_array(cell, 1, sx - 0.095, 0.3, sx + 0.095, finger - 0.3)
        bus = bus_a if i % 2 == 0 else bus_b
        via_array(cell, 2, sx - 0.095, bus[0] + 0.1, sx + 0.095, bus[1] - 0.1)
    left, right = strips[0] - 0.3, strips[-1] + 0.3
    rect(cell, "Metal3", left, bus_a[0], right, bus_a[1])
    rect(cell, "Metal3", left, bus_b[0], right, bus_b[1])

    # gate bar
    g0, g1 = gates[0][0], gates[-1][1]
    rect(cell, "GatPoly", g0, finger + 0.18, g1, finger + 0.64)
    tgo = (-0.52, finger + 1.0)
    rect(cell, "TGO", -0.27, tgo[0], strips[-1] + 0.35, tgo[1])
    for a, b in gates:
        c = (a + b) / 2
        rect(cell, "Cont", c - 0.08, finger + 0.33, c + 0.08, finger + 0.49)
    rect(cell, "Metal1", g0, finger + 0.28, g1, finger + 0.54)
    info = {"left": left, "right": right, "bus_a": bus_a, "bus_b": bus_b,
            "gate": finger + 0.41, "top": finger + 0.64, "tgo": tgo,
            "strips": strips, "cell": cell}
    return info


def place(cell, info, x, y):
    """Place a strapped MOS; returns its buses and gate bar in parent units."""
    cell.insert(pya.DCellInstArray(info["cell"].cell_index(), pya.DTrans(pya.DVector(x, y))))
    return {"left": x + info["left"], "right": x + info["right"],
            "bus_a": (y + info["bus_a"][0], y + info["bus_a"][1]),
            "bus_b": (y + info["bus_b"][0], y + info["bus_b"][1]),
            "gate": y + info["gate"], "top": y + info["top"], "tgo": (y + info["tgo"][0], y + info["tgo"][1]),
            "strips": [x + sx for sx in info["strips"]]}


def gate_tap(cell, mos, x, track_y):
    """Gate bar to a Metal3 track above it through a short Metal2 run."""
    rect(cell, "Metal1", x - 0.25, mos["gate"] - 0.13, x + 0.25, mos["gate"] + 0.5)
    stack(cell, 1, 2, x, mos["gate"] + 0.3, 0.5, 0.5)
    run(cell, 2, x, mos["gate"] + 0.3, x, track_y, 0.5)
    stack(cell, 2, 3, x, track_y, 0.5, 0.5)


def bus_y(mos, which):
    lo, hi = mos[which]
    return (lo + hi) / 2


def mim_load(cell, x, y0):
    """cap_cmim centred on x, its Metal5 plate from y0 up; returns the height
    of the Metal5 island above it that takes the top plate down to Metal4."""
    device(cell, "cmim", {"w": "%gu" % MIM_SIDE, "l": "%gu" % MIM_SIDE},
           x - MIM_SIDE / 2, y0 + MIM_PLATE)
    island = y0 + MIM_SIDE + 2 * MIM_PLATE + 0.75
    stack(cell, 4, 5, x, island, 1.0, 1.0)
    rect(cell, "TopVia1", x - 0.21, island - 0.21, x + 0.21, island + 0.21)
    rect(cell, "TopMetal1", x - 0.82, y0 + MIM_PLATE + 1.0, x + 0.82, island + 0.82)
    return island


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
# Floorplan
# ------------------------------------------------------------------------------
# Rows of the cell row from the south edge: pad rails, data pairs, clock
# pairs with their followers, follower sources and tap cascodes, main
# cascodes, main sources, then the channel under the slice tiles.

PITCH   = 100.0
WIDTH   = 3 * PITCH
# Pad rails on TopMetal2: the near band over the data pairs' collector
# bars, the far band 8.05 um clear of it, beyond the 8 um coupling halo of
# Magic's extraction.
Y_DATA  = 20.0
BAR_Y   = Y_DATA - 1.42          # near rail, over the collector bars
NEAR    = (BAR_Y - 1.0, BAR_Y + 1.0)
FAR     = (NEAR[0] - 10.05, NEAR[0] - 8.05)
# The pad rails change places once, in the middle column gap, so that each
# rail is near three cells and far from the other three.
TWISTS  = (152.75,)
TWIST_JOG = 8.0
TERM_X  = 44.0
TERM_HEADS = (0.2, 11.8)
DROPS   = {"padp": [], "padn": []}    # (x, band) of each collector's TopVia2
TERM_Y  = (6.5, 13.0)    # origins of the two loads, clear of the cells' pSD
Y_CLOCK = Y_DATA + 11.1
Y_FOLLOW = Y_CLOCK + 8.2
Y_CASC  = Y_FOLLOW + 14.2
Y_SOURCE = Y_CASC + 13.0
Y_CHANNEL = Y_SOURCE + 12.8
TRACK   = 1.0
VCC_RAIL = (Y_DATA + 4.5, Y_FOLLOW - 0.5)
VSS_FOLLOW = (Y_FOLLOW + 0.25, Y_FOLLOW + 4.65)
VSS_SOURCE = (Y_SOURCE + 0.25, Y_SOURCE + 4.65)

# tap follower loads: cap_cmim side, Metal5 beyond it (MIM.c)
MIM_SIDE  = 4.6
MIM_PLATE = 0.6

COLUMNS = {
    # kind: centre in the slice, clock Nx, data Nx
    "main": (23.5, 4, 3),
    "tap":  (78.35, 2, 1),
}
BASES = {
    # (side, position): net stem of the base; a and b pairs of the switch
    "main": {(-1, "outer"): "e%d_n", (-1, "inner"): "e%d_p",
             (1, "inner"): "o%d_p", (1, "outer"): "o%d_n"},
    "tap":  {(-1, "outer"): "ep%d_n", (-1, "inner"): "ep%d_p",
             (1, "inner"): "op%d_p", (1, "outer"): "op%d_n"},
}
# A main cell steers a set bit into padn, a tap cell into padp.
SET_PAD = {"main": "padn", "tap": "padp"}
UNSET_PAD = {"main": "padp", "tap": "padn"}
FOLLOWER_TRACK = {"main": {-1: "k2_p", 1: "k2_n"}, "tap": {-1: "k2_n", 1: "k2_p"}}
DROP_WIDTH = {"main": 2.7, "tap": 1.2}
CHANNEL_NETS = ["ms1", "ms2", "ms3", "mt1", "mt2", "mt3"]
TRACKS = {
    "vbn_follow": Y_FOLLOW + 12.0,
    "vcas_tap":   Y_FOLLOW + 13.0,
    "vcas_main":  Y_CASC + 11.8,
    "vbn_main":   Y_SOURCE + 11.8,
    "k2_p":       Y_DATA + 5.0,
    "k2_n":       Y_DATA + 6.0,
}
XMS_SHIFT = 50.0    # main source centred in the slice, under both columns
MS_STRAPS = (34.0, 37.6)
MS_PORT   = 71.1    # between the tap cell's two west base lines
MT_PORT   = 0.0     # from the tap column centre, clear of both data pairs
VSS_STACKS = (26.5, 44.5, 59.0, 66.0, 70.8)

# Metal4 feeds from the row's supply rails up to the tile's, clear of the
# tile's own Metal4
VCC_FEEDS = ((98.4, 101.6),)
VSS_FEED  = (47.5, 52.5)
DATA_TRACKS = ["e_n", "e_p", "ep_n", "ep_p", "op_p", "op_n", "o_p", "o_n"]


# ------------------------------------------------------------------------------
# Switch column
# ------------------------------------------------------------------------------

def column(cell, kind, slice_index, x0, devices):
    """One mux-switch cell with its follower pair, sources and cascode."""
    centre, nx_clock, nx_data = COLUMNS[kind]
    c = x0 + centre
    k = slice_index
    lines = {}
    core_data = 1.85 * nx_data + 0.05
    inner = 0.3 + 2.375 + core_data / 2
    outer = inner + core_data + 2 * 2.375 + 0.6
    drop_half = (2 * 2.375 + 0.6 - 1.0) / 2
    drop_u = (inner + outer) / 2
    drop_out = drop_u + drop_half
    base_out = drop_out + 0.05
    follow_u = base_out + 2.375 + 0.5 + 3.35
    source_edge = follow_u + 3.35 - 0.5

    def x(side, u):
        return c + side * u

    for side in (-1, 1):
        data_trans = (0, True) if side < 0 else (180, False)
        follow_trans = (0, False) if side < 0 else (180, True)

        # data pairs
        for position, u_core in (("inner", inner), ("outer", outer)):
            span = 1.85 * (nx_data - 1)
            q = npn(cell, nx_data, x(side, u_core + span / 2), Y_DATA, *data_trans)
            # Metal2 straight off the collector bar: a Metal1 strap would
            # add to the pad nets at twice the area capacitance.
            cx0, cbot, cx1, ctop = q["collector"]
            net = BASES[kind][(side, position)]
            pad = SET_PAD[kind] if net.endswith("_p") else UNSET_PAD[kind]
            rail = band(pad, cx0)
            drop = DROP_WIDTH[kind]
            xd = (cx0 + cx1) / 2
            rail_y = (rail[0] + rail[1]) / 2
            DROPS[pad].append((xd, rail))
            if nx_data == 1:
                # A one-unit bar is too thin for Via1 inside the Metal2
                # that stops short of it, so the vias straddle its south
                # edge over a short Metal1 step.
                via_y = cbot + 0.015
                rect(cell, "Metal1", xd - drop / 2, via_y - 0.15, xd + drop / 2, cbot + 0.01)
                via_array(cell, 1, xd - drop / 2 + 0.06, via_y - 0.095, xd + drop / 2 - 0.06, via_y + 0.095)
            else:
                via_array(cell, 1, xd - drop / 2 + 0.06, cbot + 0.06, xd + drop / 2 - 0.06, ctop - 0.06)
            # The stack sits south of the bar and its Metal2 stops short of
            # the bar's top edge, away from the emitter's Metal2.
            stack_y = cbot - 0.14
            rect(cell, "Metal2", xd - drop / 2, stack_y - 0.25, xd + drop / 2, ctop - 0.075)
            stack(cell, 2, 5, xd, stack_y, drop, 0.5)
            if rail == NEAR:
                near_stack(cell, xd, stack_y, drop)
            else:
                rect(cell, "Metal5", xd - drop / 2, rail_y, xd + drop / 2, stack_y + 0.25)
                top_stack(cell, xd, rail_y, drop)
            bx0, bbot, bx1, _ = q["base"]
            rect(cell, "Metal1", bx0, bbot, bx1, Y_DATA + 4.3)
            xb = c + side * u_core
            stack(cell, 1, 4, xb, Y_DATA + 3.9, 1.0, 0.8)
            lines[xb] = net % k
            ex0, ey0, ex1, ey1 = q["emitter"]
            via_array(cell, 2, ex0 + 0.06, Y_DATA - 0.24, ex1 - 0.06, ey1 - 0.06)

        # emitter bus of the pair, kept off the collectors below it, and the
        # clock collector dropping onto it
        rect(cell, "Metal3", x(side, inner - core_data / 2), Y_DATA - 0.3,
             x(side, outer + core_data / 2), Y_DATA + 2.6)
        origin = x(side, drop_out - 0.925)
        clock = npn(cell, nx_clock, origin, Y_CLOCK, *data_trans)
        cx0, cbot, cx1, _ = clock["collector"]
        rect(cell, "Metal1", cx0, Y_DATA + 6.6, cx1, cbot + 0.1)
        dx0, dx1 = sorted((x(side, drop_u - drop_half), x(side, drop_u + drop_half)))
        via_array(cell, 1, max(dx0, cx0) + 0.06, Y_DATA + 6.66, min(dx1, cx1) - 0.06, Y_DATA + 7.24)
        rect(cell, "Metal2", dx0, Y_DATA - 0.3, dx1, Y_DATA + 7.3)
        via_array(cell, 2, dx0 + 0.06, Y_DATA - 0.24, dx1 - 0.06, Y_DATA + 2.54)
        ex0, ey0, ex1, ey1 = clock["emitter"]
        via_array(cell, 2, ex0 + 0.06, ey0 + 0.06, ex1 - 0.06, ey1 - 0.06)
        bx0, _, bx1, btop = clock["base"]
        rect(cell, "Metal1", bx0, btop - 0.1, bx1, Y_CLOCK + 4.7)
        clock_base = x(side, base_out - 0.4)
        stack(cell, 1, 3, clock_base, Y_CLOCK + 4.3, 0.6, 0.8)

        # follower: npn on k2, its source in the row above
        fx = x(side, follow_u)
        follower = npn(cell, 1, fx, Y_CLOCK, *follow_trans)
        cx0, cbot, cx1, ctop = follower["collector"]
        rect(cell, "Metal1", cx0, cbot, cx1, Y_CLOCK + 6.0)
        vx = x(side, follow_u + 2.5)
        rect(cell, "Metal1", min(cx0, vx - 0.4), Y_CLOCK + 5.2, max(cx1, vx + 0.4), Y_CLOCK + 6.0)
        stack(cell, 1, 5, vx, Y_CLOCK + 5.6, 0.8, 0.8)
        bx0, bbot, bx1, btop = follower["base"]
        track = TRACKS[FOLLOWER_TRACK[kind][side]]
        rect(cell, "Metal1", bx0, track - 0.3, bx1, btop)
        stack(cell, 1, 3, fx, track, 0.6, 0.6)
        stack(cell, 2, 4, fx, Y_CLOCK, 1.0, 1.0)
        stack(cell, 3, 4, fx, Y_CLOCK + 4.3, 1.0, 0.8)
        run(cell, 3, fx, Y_CLOCK + 4.3, clock_base, Y_CLOCK + 4.3, 0.8)

        source_info = devices["follower"]
        width = source_info["right"] - source_info["left"]
        left = x(side, source_edge) if side < 0 else x(side, source_edge) - width
        source = place(cell, source_info, left - source_info["left"], Y_FOLLOW)
        run(cell, 4, fx, Y_CLOCK, fx, bus_y(source, "bus_b"), 1.0)
        if kind == "tap":
            # The plate overlaps the vss rail, so it needs no feed of its own.
            island = mim_load(cell, fx, VSS_FOLLOW[1] - 0.5)
            run(cell, 4, fx, bus_y(source, "bus_b"), fx, island, 1.0)
        stack(cell, 3, 4, fx, bus_y(source, "bus_b"), 1.0, 3.0)
        stack(cell, 3, 5, x(side, source_edge - width + 0.6), bus_y(source, "bus_a"), 0.8, 3.0)
        gate_x = x(side, source_edge - width / 2 + 1.0)
        gate_tap(cell, source, gate_x, TRACKS["vbn_follow"])

    # clock tail bus
    rect(cell, "Metal3", x(-1, drop_out), Y_CLOCK - 2.6, x(1, drop_out), Y_CLOCK + 2.6)

    # cascode, and for the main cell its source
    if kind == "main":
        casc_info = devices["cascode"]
        half = (casc_info["right"] - casc_info["left"]) / 2
        cascode = place(cell, casc_info, c - half - casc_info["left"], Y_CASC)
        gate_tap(cell, cascode, c - 3.0, TRACKS["vcas_main"])
        source_info = devices["source"]
        half = (source_info["right"] - source_info["left"]) / 2
        source = place(cell, source_info, x0 + XMS_SHIFT - half - source_info["left"], Y_SOURCE)
        gate_tap(cell, source, x0 + XMS_SHIFT - 3.0, TRACKS["vbn_main"])
        for sx in MS_STRAPS:
            run(cell, 4, x0 + sx, bus_y(cascode, "bus_b"), x0 + sx, bus_y(source, "bus_b"), 2.4)
            stack(cell, 3, 4, x0 + sx, bus_y(cascode, "bus_b"), 2.4, 3.0)
            stack(cell, 3, 4, x0 + sx, bus_y(source, "bus_b"), 2.4, 3.0)
        for sx in VSS_STACKS:
            stack(cell, 3, 5, x0 + sx, bus_y(source, "bus_a"), 0.8, 3.0)
        # Substrate tie strip in the gap between cascode and source, 0.29 um
        # clear of both thick-oxide regions (TGO.b 0.27), so that no part of
        # either device lies more than 12 um from a tie (LU.b 20 um). Metal1
        # tabs join it to the source's even strips, which are vss.
        tie_x0 = cascode["left"] + 0.15
        tie_x1 = source["right"] - 0.15
        tie_y0 = cascode["tgo"][1] + 0.29
        tie_y1 = source["tgo"][0] - 0.29
        device(cell, "ptap1", {"w": "%.3fu" % (tie_x1 - tie_x0), "l": "%.3fu" % (tie_y1 - tie_y0)},
               tie_x0, tie_y0)
        for sx in source["strips"][::2]:
            rect(cell, "Metal1", sx - 0.105, tie_y0 + 0.5, sx + 0.105, Y_SOURCE + 0.3)
        port_x = x0 + MS_PORT
        stack(cell, 3, 4, port_x, bus_y(source, "bus_b"), 0.6, 3.0)
        port_track = Y_CHANNEL + CHANNEL_NETS.index("ms%d" % k) * TRACK
        tail = cascode
        ptap = (c + 3.5, Y_FOLLOW + 2.45)
    else:
        casc_info = devices["tap"]
        half = (casc_info["right"] - casc_info["left"]) / 2
        cascode = place(cell, casc_info, c - half - casc_info["left"], Y_FOLLOW)
        gate_tap(cell, cascode, c - 3.0, TRACKS["vcas_tap"])
        port_x = c + MT_PORT
        stack(cell, 3, 4, port_x, bus_y(cascode, "bus_b"), 0.6, 3.0)
        port_track = Y_CHANNEL + CHANNEL_NETS.index("mt%d" % k) * TRACK
        tail = cascode
        ptap = (c + 2.5, Y_SOURCE + 2.45)
    run(cell, 4, port_x, bus_y(cascode if kind == "tap" else source, "bus_b"), port_x, port_track, 0.6)
    stack(cell, 3, 4, port_x, port_track, 0.6, 0.5)
    run(cell, 3, port_x, port_track, WIDTH, port_track, 0.5)
    for side in (-1, 1):
        tx = x(side, 1.4)
        run(cell, 4, tx, Y_CLOCK, tx, bus_y(tail, "bus_a"), 2.4)
        stack(cell, 3, 4, tx, Y_CLOCK, 2.4, 4.0)
        stack(cell, 3, 4, tx, bus_y(tail, "bus_a"), 2.4, 3.0)

    # substrate tie
    device(cell, "ptap1", {"w": "1u", "l": "1u"}, ptap[0] - 0.5, ptap[1] - 0.5)
    stack(cell, 1, 5, ptap[0], ptap[1], 0.8, 0.8)
    return lines


# ------------------------------------------------------------------------------
# Cell row
# ------------------------------------------------------------------------------

def band(pad, x):
    """Band of a pad rail at x: padp runs in the near band west of the
    twist."""
    near = "padp" if x < TWISTS[0] else "padn"
    return NEAR if pad == near else FAR


def top_vias(cell, x, y, vias):
    """TopVia1 at each of vias, one TopVia2 at (x, y), TopMetal1 over all."""
    for cx, cy in vias:
        rect(cell, "TopVia1", cx - 0.21, cy - 0.21, cx + 0.21, cy + 0.21)
    xs = [cx for cx, _ in vias]
    ys = [cy for _, cy in vias]
    rect(cell, "TopMetal1", min(min(xs) - 0.63, x - 0.95), min(min(ys) - 0.63, y - 0.95),
         max(max(xs) + 0.63, x + 0.95), max(max(ys) + 0.63, y + 0.95))
    rect(cell, "TopVia2", x - 0.45, y - 0.45, x + 0.45, y + 0.45)


def top_stack(cell, x, y, width):
    """Metal5 to TopMetal2 at (x, y): TopVia1 pairs under one TopVia2."""
    rect(cell, "Metal5", x - width / 2, y - 0.8, x + width / 2, y + 0.8)
    columns = [x] if width < 1.5 else [x - 0.42, x + 0.42]
    top_vias(cell, x, y, [(cx, cy) for cx in columns for cy in (y - 0.42, y + 0.42)])


def near_stack(cell, x, y, width):
    """Near rail over a collector's via stack at height y: two TopVia1 in
    its Metal5 pad, one more row to the south where the pad is narrow."""
    if width >= 1.5:
        vias = [(x - 0.42, y), (x + 0.42, y)]
    else:
        vias = [(x, y), (x, y - 0.84)]
    rect(cell, "Metal5", x - width / 2, min(vy for _, vy in vias) - 0.31, x + width / 2, y + 0.31)
    top_vias(cell, x, BAR_Y, vias)


def pad_rails(cell):
    """Both pad rails on TopMetal2 with their twists; at a twist the rail
    that climbs crosses under the other on TopMetal1."""
    ends = [0.0] + [t for t in TWISTS] + [WIDTH]
    half = (NEAR[1] - NEAR[0]) / 2
    last = len(ends) - 2
    for i in range(last + 1):
        west, east = ends[i], ends[i + 1]
        for pad in ("padp", "padn"):
            y0, y1 = band(pad, (west + east) / 2)
            near = (y0, y1) == NEAR
            # the outer ends stop 0.95 um past the last TopVia2 on them
            heads = [TERM_X + dx for dx in TERM_HEADS]
            xs = [x for x, rail in DROPS[pad] if rail == (y0, y1)] + heads
            xs = [x for x in xs if west < x < east]
            if i == 0:
                x0 = min(xs) - 0.95
            else:
                x0 = west + TWIST_JOG - half if near else west - half
            if i == last:
                x1 = max(xs) + 0.95
            else:
                x1 = east + half if near else east - TWIST_JOG + half
            rect(cell, "TopMetal2", x0, y0, x1, y1)
            label(cell, 7, pad, (x0 + x1) / 2, (y0 + y1) / 2)
    far_y, near_y = sum(FAR) / 2, sum(NEAR) / 2
    middle = (far_y + near_y) / 2
    for xt in TWISTS:
        # falling rail: straight down on TopMetal2
        rect(cell, "TopMetal2", xt - half, far_y, xt + half, near_y)
        # climbing rail: up to the middle, across on TopMetal1, and up again
        for x, y0, y1 in ((xt - TWIST_JOG, far_y, middle + 1.05), (xt + TWIST_JOG, middle - 1.05, near_y)):
            rect(cell, "TopMetal2", x - half, y0, x + half, y1)
            rect(cell, "TopMetal1", x - 1.05, middle - 1.05, x + 1.05, middle + 1.05)
            rect(cell, "TopVia2", x - 0.45, middle - 0.45, x + 0.45, middle + 0.45)
        rect(cell, "TopMetal1", xt - TWIST_JOG, middle - 0.95, xt + TWIST_JOG, middle + 0.95)


def rail(cell, net, y0, y1, x0=0.0, x1=WIDTH):
    rect(cell, "Metal5", x0, y0, x1, y1)
    label(cell, 5, net, (x0 + x1) / 2, (y0 + y1) / 2)


def termination(cell):
    """Both 50 ohm loads in the first column gap, mirrored about the vcc
    strip between them, each with its pad head under its own rail."""
    x0 = TERM_X
    low, high = TERM_Y
    device(cell, "rppd", {"w": "12u", "l": "2.06u"}, x0, low)
    device(cell, "rppd", {"w": "12u", "l": "2.06u"}, x0, high, 0, True)
    rect(cell, "Metal1", x0 + 0.02, low + 2.19, x0 + 11.98, high - 2.19)
    for (y0, y1), rail in (((low - 2.5, low - 0.13), FAR), ((high + 0.13, high + 2.5), NEAR)):
        rect(cell, "Metal1", x0 - 1.0, y0, x0 + 13.0, y1)
        head = (y0 + y1) / 2
        for sx in (x0 + dx for dx in TERM_HEADS):
            stack(cell, 1, 5, sx, head, 2.2, y1 - y0)
            top_stack(cell, sx, head, 2.2)
            rect(cell, "TopMetal2", sx - 1.05, head, sx + 1.05, sum(rail) / 2)
            rect(cell, "TopMetal2", sx - 1.05, head - 1.05, sx + 1.05, head + 1.05)

    # vcc from the row rail, on Metal2 and Metal3 between the loads
    gx0, gx1 = x0 + 2.0, x0 + 10.0
    top = high + 5.1
    rect(cell, "Metal4", x0 + 2.8, top, x0 + 13.0, VCC_RAIL[1])
    via_array(cell, 4, x0 + 2.86, VCC_RAIL[0] + 0.06, x0 + 12.94, VCC_RAIL[1] - 0.06)
    stack(cell, 2, 4, (x0 + 2.8 + gx1) / 2, top + 0.5, gx1 - x0 - 2.8, 1.0)
    rect(cell, "Metal2", gx0, low + 2.3, gx1, top + 1.0)
    rect(cell, "Metal3", gx0, low + 2.3, gx1, top + 1.0)
    via_array(cell, 1, gx0 + 0.06, low + 2.36, gx1 - 0.06, high - 2.36)
    via_array(cell, 2, gx0 + 0.06, low + 2.36, gx1 - 0.06, high - 2.36)


def cell_row(cell, data_labels=True):
    devices = {
        "follower": mos_cell("output_core_follower_source", 10.0, 10),
        "cascode":  mos_cell("output_core_cascode", 10.0, 50),
        "source":   mos_cell("output_core_source", 10.08, 57),
        "tap":      mos_cell("output_core_tap_cascode", 10.0, 17),
    }
    lines = {}
    for k in (1, 2, 3):
        x0 = (k - 1) * PITCH
        for kind in ("main", "tap"):
            lines.update(column(cell, kind, k, x0, devices))

    # pad rails and termination
    pad_rails(cell)
    termination(cell)

    # supplies: vcc over the pairs and followers, vss over the source rows
    vss_follow, vss_source = VSS_FOLLOW, VSS_SOURCE
    rail(cell, "vcc", *VCC_RAIL)
    rail(cell, "vss", *vss_follow)
    rail(cell, "vss", *vss_source)
    for k in (1, 2, 3):
        gx0, gx1 = (k - 1) * PITCH + VSS_FEED[0], (k - 1) * PITCH + VSS_FEED[1]
        rect(cell, "Metal4", gx0, vss_follow[0], gx1, vss_source[1])
        for y0, y1 in (vss_follow, vss_source):
            via_array(cell, 4, gx0 + 0.06, y0 + 0.06, gx1 - 0.06, y1 - 0.06)

    # bias tracks, joined at the east edge
    for name, y in TRACKS.items():
        start = 0.0 if name.startswith("k2") else 0.5
        run(cell, 3, start + 0.25, y, WIDTH - 0.25, y, 0.5)
    for net, names, jx in (("vbn", ("vbn_follow", "vbn_main"), WIDTH - 1.0),
                           ("vcas", ("vcas_tap", "vcas_main"), WIDTH - 2.5)):
        ys = [TRACKS[n] for n in names]
        run(cell, 4, jx, min(ys), jx, max(ys), 0.6)
        for y in ys:
            stack(cell, 3, 4, jx, y, 0.6, 0.5)
        label(cell, 4, net, jx, max(ys))
    label(cell, 3, "k2_p", 0.3, TRACKS["k2_p"])
    label(cell, 3, "k2_n", 0.3, TRACKS["k2_n"])
    for i, net in enumerate(CHANNEL_NETS):
        label(cell, 3, net, WIDTH - 0.3, Y_CHANNEL + i * TRACK)

    if data_labels:
        top = Y_CHANNEL + 14.0
        for xl, net in lines.items():
            run(cell, 4, xl, Y_DATA + 3.9, xl, top, 0.6)
            label(cell, 4, net, xl, top - 0.3)
    return lines


# ------------------------------------------------------------------------------
# Top assembly
# ------------------------------------------------------------------------------
# The three tiles abut above the channel, so their rails and the k3 pair
# join. Each tile output drops on Metal2 to its own channel track and
# reaches its switch's base line on Metal4.

def core(cell):
    lines = {net: xl for xl, net in cell_row(cell, data_labels=False).items()}
    tile, places = draw_slice(layout)
    y_tile = Y_CHANNEL + (len(CHANNEL_NETS) + len(DATA_TRACKS)) * TRACK - 0.25
    first = Y_CHANNEL + len(CHANNEL_NETS) * TRACK

    for k in (1, 2, 3):
        x0 = (k - 1) * PITCH
        cell.insert(pya.DCellInstArray(tile.cell_index(), pya.DTrans(pya.DVector(x0, y_tile))))

        # outputs down to the switch bases; the shorter run of a pair goes
        # on past its pin to the length of the other
        def span(pin):
            stem, polarity = pin.split("_")
            return x0 + places[pin][0], lines["%s%d_%s" % (stem, k, polarity)]

        for i, pin in enumerate(DATA_TRACKS):
            xp, xl = span(pin)
            other = pin[:-1] + ("n" if pin.endswith("p") else "p")
            extra = max(0.0, abs(span(other)[1] - span(other)[0]) - abs(xl - xp))
            end = xp + extra * (1 if xp > xl else -1)
            y = first + i * TRACK
            run(cell, 2, xp, y, xp, y_tile + 0.12, 0.24)
            stack(cell, 2, 3, xp, y, 0.42, 0.5)
            run(cell, 3, end, y, xl, y, 0.5)
            stack(cell, 3, 4, xl, y, 0.6, 0.5)
            run(cell, 4, xl, Y_DATA + 3.9, xl, y, 0.6)

        # inputs on the north edge
        for pin, port in (("te_p", "t%de_p"), ("te_n", "t%de_n"), ("to_p", "t%do_p"), ("to_n", "t%do_n")):
            x, y = places[pin]
            label(cell, 2, port % k, x0 + x, y_tile + y - 0.2)

        # supplies up to the tile's lowest rails
        vcc = places["vcc"][0]
        vcc_band = (y_tile + vcc[0] - vcc[1] / 2 + 0.2, y_tile + vcc[0] + vcc[1] / 2 - 0.2)
        # vcc feeds only on the slice edges: inside a tile they would run
        # over the data lines on one side of a pair. Via4 sits between the
        # follower collector stacks that a feed covers.
        for a, b in VCC_FEEDS:
            if x0 + b > WIDTH:
                continue
            rect(cell, "Metal4", x0 + a, VCC_RAIL[1] - 3.0, x0 + b, vcc_band[1])
            via_array(cell, 4, x0 + a + 0.7, VCC_RAIL[1] - 2.94, x0 + b - 0.7, VCC_RAIL[1] - 0.06)
            via_array(cell, 4, x0 + a + 0.7, vcc_band[0], x0 + b - 0.7, vcc_band[1])
        vss = places["vss"][0]
        vss_band = (y_tile + vss[0] - vss[1] / 2 + 0.2, y_tile + vss[0] + vss[1] / 2 - 0.2)
        gx0, gx1 = x0 + VSS_FEED[0], x0 + VSS_FEED[1]
        rect(cell, "Metal4", gx0, Y_SOURCE, gx1, y_tile + 1.0)

    # vbn on to the tiles' run, k3 from the west edge
    vbn = y_tile + places["vbn"][0][0]
    run(cell, 4, WIDTH - 1.0, TRACKS["vbn_main"], WIDTH - 1.0, vbn, 0.6)
    stack(cell, 3, 4, WIDTH - 1.0, vbn, 0.6, 0.42)
    for net in ("k3_p", "k3_n"):
        label(cell, 3, net, 0.3, y_tile + places[net][0])
    return y_tile + places["height"]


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


# ------------------------------------------------------------------------------
# Script
# ------------------------------------------------------------------------------

output = globals().get("output", "build/layout/output_core.gds")
png = globals().get("png", "")
part = globals().get("part", "core")

if part == "slice":
    slice_main()
else:
    top = layout.create_cell("output_core_row" if part == "row" else "output_core")
    if part == "row":
        cell_row(top)
    else:
        core(top)
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    layout.write(output)

# picture in the kit's layer colours
if png:
    view = pya.LayoutView()
    view.load_layout(output)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image(png, 1000, 1000)
