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
    "TGO":     (44, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS   = ["Via1", "Via2", "Via3", "Via4"]
LABELS = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25)}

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
        "box":       (-3.35, -3.33, 3.35 + span, 3.78),
    }
    out = {}
    for key, box in parts.items():
        b = moved(trans, box)
        out[key] = (b.left, b.bottom, b.right, b.top)
    out["centre"] = x + span / 2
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
    rect(cell, "TGO", -0.27, -0.52, strips[-1] + 0.35, finger + 1.0)
    for a, b in gates:
        c = (a + b) / 2
        rect(cell, "Cont", c - 0.08, finger + 0.33, c + 0.08, finger + 0.49)
    rect(cell, "Metal1", g0, finger + 0.28, g1, finger + 0.54)
    info = {"left": left, "right": right, "bus_a": bus_a, "bus_b": bus_b,
            "gate": finger + 0.41, "top": finger + 0.64, "cell": cell}
    return info


def place(cell, info, x, y):
    """Place a strapped MOS; returns its buses and gate bar in parent units."""
    cell.insert(pya.DCellInstArray(info["cell"].cell_index(), pya.DTrans(x, y)))
    return {"left": x + info["left"], "right": x + info["right"],
            "bus_a": (y + info["bus_a"][0], y + info["bus_a"][1]),
            "bus_b": (y + info["bus_b"][0], y + info["bus_b"][1]),
            "gate": y + info["gate"], "top": y + info["top"]}


def gate_tap(cell, mos, x, track_y):
    """Gate bar to a Metal3 track above it through a short Metal2 run."""
    rect(cell, "Metal1", x - 0.25, mos["gate"] - 0.13, x + 0.25, mos["gate"] + 0.5)
    stack(cell, 1, 2, x, mos["gate"] + 0.3, 0.5, 0.5)
    run(cell, 2, x, mos["gate"] + 0.3, x, track_y, 0.5)
    stack(cell, 2, 3, x, track_y, 0.5, 0.5)


def bus_y(mos, which):
    lo, hi = mos[which]
    return (lo + hi) / 2


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Rows of the cell row from the south edge: pad rails, data pairs, clock
# pairs with their followers, follower sources and tap cascodes, main
# cascodes, main sources, then the channel under the slice tiles.

PITCH   = 100.0
WIDTH   = 3 * PITCH
PADN    = (0.0, 4.5)
PADP    = (11.0, 15.5)
PAD_SPAN = (5.0, 293.5)
Y_DATA  = 20.0
Y_CLOCK = Y_DATA + 11.1
Y_FOLLOW = Y_CLOCK + 8.2
Y_CASC  = Y_FOLLOW + 14.2
Y_SOURCE = Y_CASC + 13.0
Y_CHANNEL = Y_SOURCE + 12.8
TRACK   = 1.0
VCC_RAIL = (Y_DATA + 4.5, Y_FOLLOW - 0.5)

COLUMNS = {
    # kind: centre in the slice, clock Nx, data Nx
    "main": (23.5, 4, 3),
    "tap":  (78.35, 2, 2),
}
BASES = {
    # (side, position): net stem of the base; a and b pairs of the switch
    "main": {(-1, "outer"): "e%d_n", (-1, "inner"): "e%d_p",
             (1, "inner"): "o%d_p", (1, "outer"): "o%d_n"},
    "tap":  {(-1, "outer"): "ep%d_n", (-1, "inner"): "ep%d_p",
             (1, "inner"): "op%d_p", (1, "outer"): "op%d_n"},
}
# A main cell steers a set bit into padn, a tap cell into padp.
SET_RAIL = {"main": PADN, "tap": PADP}
UNSET_RAIL = {"main": PADP, "tap": PADN}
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
MS_STRAPS = (33.0, 37.0)
MS_PORT   = 68.0
MT_PORT   = 3.0     # from the tap column centre
VSS_STACKS = (26.5, 35.0, 44.5, 59.0, 66.0, 70.8)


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
            origin = c + side * u_core - span / 2 if side < 0 else c + side * u_core + span / 2
            q = npn(cell, nx_data, origin, Y_DATA, *data_trans)
            # Metal2 straight off the collector bar: a Metal1 strap would
            # add to the pad nets at twice the area capacitance.
            cx0, cbot, cx1, ctop = q["collector"]
            net = BASES[kind][(side, position)]
            rail = SET_RAIL[kind] if net.endswith("_p") else UNSET_RAIL[kind]
            via_array(cell, 1, cx0 + 0.06, cbot + 0.06, cx1 - 0.06, ctop - 0.06)
            rect(cell, "Metal2", cx0, cbot, cx1, ctop)
            drop = DROP_WIDTH[kind]
            xd = (cx0 + cx1) / 2
            rect(cell, "Metal2", xd - drop / 2, rail[0] + 0.5, xd + drop / 2, ctop)
            stack(cell, 2, 5, xd, (rail[0] + rail[1]) / 2, drop, rail[1] - rail[0] - 1.0)
            bx0, bbot, bx1, _ = q["base"]
            rect(cell, "Metal1", bx0, bbot, bx1, Y_DATA + 4.3)
            xb = c + side * u_core
            stack(cell, 1, 4, xb, Y_DATA + 3.9, 1.0, 0.8)
            lines[xb] = BASES[kind][(side, position)] % k
            ex0, ey0, ex1, ey1 = q["emitter"]
            via_array(cell, 2, ex0 + 0.06, ey0 + 0.06, ex1 - 0.06, ey1 - 0.06)

        # emitter bus of the pair, kept off the collectors below it, and the
        # clock collector dropping onto it
        rect(cell, "Metal3", x(side, inner - core_data / 2), Y_DATA - 0.7,
             x(side, outer + core_data / 2), Y_DATA + 2.6)
        origin = x(side, drop_out - 0.925)
        clock = npn(cell, nx_clock, origin, Y_CLOCK, *data_trans)
        cx0, cbot, cx1, _ = clock["collector"]
        rect(cell, "Metal1", cx0, Y_DATA + 6.6, cx1, cbot + 0.1)
        dx0, dx1 = sorted((x(side, drop_u - drop_half), x(side, drop_u + drop_half)))
        via_array(cell, 1, max(dx0, cx0) + 0.06, Y_DATA + 6.66, min(dx1, cx1) - 0.06, Y_DATA + 7.24)
        rect(cell, "Metal2", dx0, Y_DATA - 0.7, dx1, Y_DATA + 7.3)
        via_array(cell, 2, dx0 + 0.06, Y_DATA - 0.64, dx1 - 0.06, Y_DATA + 2.54)
        ex0, ey0, ex1, ey1 = clock["emitter"]
        via_array(cell, 2, ex0 + 0.06, ey0 + 0.06, ex1 - 0.06, ey1 - 0.06)
        bx0, _, bx1, btop = clock["base"]
        rect(cell, "Metal1", bx0, btop - 0.1, bx1, Y_CLOCK + 4.7)
        clock_base = x(side, base_out - 0.4)
        stack(cell, 1, 3, clock_base, Y_CLOCK + 4.3, 0.6, 0.8)

        # follower: npn on k2, its source below the cascode row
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
        stack(cell, 2, 4, fx, Y_CLOCK, 0.6, 0.6)
        stack(cell, 3, 4, fx, Y_CLOCK + 4.3, 0.6, 0.8)
        run(cell, 3, fx, Y_CLOCK + 4.3, clock_base, Y_CLOCK + 4.3, 0.8)

        source_info = devices["follower"]
        width = source_info["right"] - source_info["left"]
        left = x(side, source_edge) if side < 0 else x(side, source_edge) - width
        source = place(cell, source_info, left - source_info["left"], Y_FOLLOW)
        run(cell, 4, fx, Y_CLOCK, fx, bus_y(source, "bus_b"), 0.6)
        stack(cell, 3, 4, fx, bus_y(source, "bus_b"), 0.6, 3.0)
        for u in (source_edge - 0.6, source_edge - width + 0.6):
            stack(cell, 3, 5, x(side, u), bus_y(source, "bus_a"), 0.8, 3.0)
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
            run(cell, 4, x0 + sx, bus_y(cascode, "bus_b"), x0 + sx, bus_y(source, "bus_b"), 1.6)
            stack(cell, 3, 4, x0 + sx, bus_y(cascode, "bus_b"), 1.6, 3.0)
            stack(cell, 3, 4, x0 + sx, bus_y(source, "bus_b"), 1.6, 3.0)
        for sx in VSS_STACKS:
            stack(cell, 3, 5, x0 + sx, bus_y(source, "bus_a"), 0.8, 3.0)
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
        ptap = (c, Y_SOURCE + 2.45)
    run(cell, 4, port_x, bus_y(cascode if kind == "tap" else source, "bus_b"), port_x, port_track, 0.6)
    stack(cell, 3, 4, port_x, port_track, 0.6, 0.5)
    run(cell, 3, port_x, port_track, WIDTH, port_track, 0.5)
    for side in (-1, 1):
        tx = x(side, 1.0)
        run(cell, 4, tx, Y_CLOCK, tx, bus_y(tail, "bus_a"), 1.6)
        stack(cell, 3, 4, tx, Y_CLOCK, 1.6, 4.0)
        stack(cell, 3, 4, tx, bus_y(tail, "bus_a"), 1.6, 3.0)

    # substrate tie
    device(cell, "ptap1", {"w": "1u", "l": "1u"}, ptap[0] - 0.5, ptap[1] - 0.5)
    stack(cell, 1, 5, ptap[0], ptap[1], 0.8, 0.8)
    return lines


# ------------------------------------------------------------------------------
# Cell row
# ------------------------------------------------------------------------------

def rail(cell, net, y0, y1, x0=0.0, x1=WIDTH):
    rect(cell, "Metal5", x0, y0, x1, y1)
    label(cell, 5, net, (x0 + x1) / 2, (y0 + y1) / 2)


def termination(cell):
    """Both 50 ohm loads at the middle of the south edge, mirrored about the
    vcc strip between them, each with its pad head under its own rail."""
    x0 = WIDTH / 2 - 6.0
    device(cell, "rppd", {"w": "12u", "l": "2.06u"}, x0, PADN[1])
    device(cell, "rppd", {"w": "12u", "l": "2.06u"}, x0, PADP[0], 0, True)
    rect(cell, "Metal1", x0 + 0.02, PADN[1] + 2.19, x0 + 11.98, PADP[0] - 2.19)
    for y0, y1 in ((PADN[1] - 2.5, PADN[1] - 0.13), (PADP[0] + 0.13, PADP[0] + 2.5)):
        rect(cell, "Metal1", x0 - 1.0, y0, x0 + 13.0, y1)
        for sx in (x0 + 0.2, x0 + 11.8):
            stack(cell, 1, 5, sx, (y0 + y1) / 2, 2.2, y1 - y0)

    # vcc from the row rail, Metal2 and Metal3 under the padp rail
    gx0, gx1 = x0 + 2.0, x0 + 10.0
    top = PADP[1] + 0.6
    rect(cell, "Metal4", x0 + 2.8, top, x0 + 13.0, VCC_RAIL[1])
    via_array(cell, 4, x0 + 2.86, VCC_RAIL[0] + 0.06, x0 + 12.94, VCC_RAIL[1] - 0.06)
    stack(cell, 2, 4, (x0 + 2.8 + gx1) / 2, top + 0.5, gx1 - x0 - 2.8, 1.0)
    rect(cell, "Metal2", gx0, PADN[1] + 2.3, gx1, top + 1.0)
    rect(cell, "Metal3", gx0, PADN[1] + 2.3, gx1, top + 1.0)
    via_array(cell, 1, gx0 + 0.06, PADN[1] + 2.36, gx1 - 0.06, PADP[0] - 2.36)
    via_array(cell, 2, gx0 + 0.06, PADN[1] + 2.36, gx1 - 0.06, PADP[0] - 2.36)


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
    rail(cell, "padn", *PADN, *PAD_SPAN)
    rail(cell, "padp", *PADP, *PAD_SPAN)
    termination(cell)

    # supplies: vcc over the followers, vss over the source rows
    vss_follow = (Y_FOLLOW + 0.25, Y_FOLLOW + 4.65)
    vss_source = (Y_SOURCE + 0.25, Y_SOURCE + 4.65)
    rail(cell, "vcc", *VCC_RAIL)
    rail(cell, "vss", *vss_follow)
    rail(cell, "vss", *vss_source)
    for k in (1, 3):
        gx0, gx1 = (k - 1) * PITCH + 52.0, (k - 1) * PITCH + 56.0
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
# Script
# ------------------------------------------------------------------------------

output = globals().get("output", "build/layout/output_core.gds")
png = globals().get("png", "")
part = globals().get("part", "core")

if part == "row":
    top = layout.create_cell("output_core_row")
    cell_row(top)
os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
