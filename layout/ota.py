# ------------------------------------------------------------------
# ota.py   places and wires the OTA with its CMFB
# ------------------------------------------------------------------

import os
import pya

OUT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds", "ota.gds"))

# ==================================================================
# Devices
# ==================================================================

# A place is a group, with the slots of a device drawn in parts. Devices of a
# group are drawn in the order of this table, and an h group lists each left
# device with its mirrored partner.
# name          kind    w      l     ng   place       nets (d g s b), (1 2 bn) or (plus minus)
DEVICES = {
    "bias_n":      ("nmos", 4,     1,    1,  "l0",       "ibn ibn vss vss"),
    "nc_diode":    ("nmos", 0.3,   0.3,  1,  "l0",       "bias_nc bias_nc vss vss"),
    "pc_sink":     ("nmos", 4,     1,    1,  "l0",       "bias_pc ibn vss vss"),
    "qfg_diode":   ("nmos", 2,     0.13, 1,  "l0",       "qfg_bias qfg_bias vss vss"),
    "rep_diode":   ("nmos", 5,     1,    1,  "l0",       "pseudo_g pseudo_g qfg_bias vss"),
    "rep_sink":    ("nmos", 16,    1,    4,  "l0",       "rep_fold ibn vss vss"),
    "rep_casn":    ("nmos", 6.4,   0.3,  1,  "l0",       "rep_need bias_nc rep_fold vss"),
    "bias_p":      ("pmos", 12,    0.5,  1,  "l1",       "ibp ibp vdd vdd"),
    "nc_src":      ("pmos", 12,    0.5,  1,  "l1",       "bias_nc ibp vdd vdd"),
    "pc_diode":    ("pmos", 0.45,  0.3,  1,  "l1",       "bias_pc bias_pc vdd vdd"),
    "qfg_src":     ("pmos", 12,    0.5,  1,  "l1",       "qfg_bias ibp vdd vdd"),
    "rep_src":     ("pmos", 0.3,   2,    1,  "l1",       "pseudo_g ibp vdd vdd"),
    "rep_tail":    ("pmos", 24,    0.5,  2,  "l1",       "rep_tail ibp vdd vdd"),
    "rep_need":    ("pmos", 12,    0.3,  1,  "l1",       "rep_top rep_need vdd vdd"),
    "rep_casp":    ("pmos", 16,    0.5,  2,  "l1",       "rep_need bias_pc rep_top vdd"),
    "rep_pair":    ("pmos", 20,    1,    2,  "l2",       "rep_fold vicm rep_tail rep_tail"),
    "dummy_l":     ("pmos", 24,    1,    2,  "pair:0",   "tail tail tail tail"),
    "rescue_p":    ("pmos", 32,    1,    2,  "pair:1",   "fold_p vicm tail tail"),
    "pair_p":      ("pmos", 192,   1,    16, "pair:2,5", "fold_p inp tail tail"),
    "pair_n":      ("pmos", 192,   1,    16, "pair:3,4", "fold_n inn tail tail"),
    "rescue_n":    ("pmos", 32,    1,    2,  "pair:6",   "fold_n vicm tail tail"),
    "dummy_r":     ("pmos", 24,    1,    2,  "pair:7",   "tail tail tail tail"),
    "casn_p":      ("nmos", 64,    0.3,  4,  "h0",       "drive_p bias_nc fold_p vss"),
    "casn_n":      ("nmos", 64,    0.3,  4,  "h0",       "drive_n bias_nc fold_n vss"),
    "sink_p":      ("nmos", 192,   1,    48, "h0",       "fold_p ibn vss vss"),
    "sink_n":      ("nmos", 192,   1,    48, "h0",       "fold_n ibn vss vss"),
    "casp_p":      ("pmos", 96,    0.5,  8,  "h1",       "drive_p bias_pc top_p vdd"),
    "casp_n":      ("pmos", 96,    0.5,  8,  "h1",       "drive_n bias_pc top_n vdd"),
    "load_p":      ("pmos", 36,    0.3,  3,  "h1",       "top_p cmfb_out vdd vdd"),
    "load_n":      ("pmos", 36,    0.3,  3,  "h1",       "top_n cmfb_out vdd vdd"),
    "fix_p":       ("pmos", 60,    0.3,  5,  "h1",       "top_p rep_need vdd vdd"),
    "fix_n":       ("pmos", 60,    0.3,  5,  "h1",       "top_n rep_need vdd vdd"),
    "trim_p":      ("pmos", 48,    0.3,  4,  "h1",       "top_p trim vdd vdd"),
    "trim_n":      ("pmos", 48,    0.3,  4,  "h1",       "top_n trim vdd vdd"),
    "out_pp":      ("pmos", 60,    0.13, 6,  "h1",       "outp drive_p vdd vdd"),
    "out_pn":      ("pmos", 60,    0.13, 6,  "h1",       "outn drive_n vdd vdd"),
    "out_np":      ("nmos", 52,    0.13, 4,  "h2",       "outp qfg_p vss vss"),
    "out_nn":      ("nmos", 52,    0.13, 4,  "h2",       "outn qfg_n vss vss"),
    "reset_p":     ("nmos", 0.5,   0.5,  1,  "h2",       "qfg_p settle qfg_bias vss"),
    "reset_n":     ("nmos", 0.5,   0.5,  1,  "h2",       "qfg_n settle qfg_bias vss"),
    "pseudo_p":    ("nmos", 0.15,  20,   1,  "h2",       "qfg_p pseudo_g qfg_bias vss"),
    "pseudo_n":    ("nmos", 0.15,  20,   1,  "h2",       "qfg_n pseudo_g qfg_bias vss"),
    "rz_p":        ("rppd", 2,     3,    1,  "h2",       "drive_p miller_p vss"),
    "rz_n":        ("rppd", 2,     3,    1,  "h2",       "drive_n miller_n vss"),
    "mtail":       ("pmos", 576,   0.5,  48, "h3",       "tail ibp vdd vdd"),
    "cm_amp":      ("nmos", 12,    1,    3,  "r0",       "cmfb_out cm_cap vss vss"),
    "cm_prep":     ("nmos", 5,     1,    1,  "r0",       "cm_pg cm_pg ibn vss"),
    "cm_switch":   ("nmos", 0.5,   0.5,  1,  "r0",       "cm_cap settle cm_return vss"),
    "cm_restore":  ("nmos", 0.15,  30,   1,  "r0",       "cm_return vdd ibn vss"),
    "cm_pseudo":   ("nmos", 0.15,  20,   1,  "r0",       "cm_cap cm_pg ibn vss"),
    "tr_tail_a":   ("nmos", 0.4,   4,    1,  "r0",       "tr_tail_a ibn vss vss"),
    "tr_sense_p":  ("nmos", 2,     4,    1,  "r0",       "trim senp tr_tail_a vss"),
    "tr_ref_p":    ("nmos", 2,     4,    1,  "r0",       "tr_ref vocm tr_tail_a vss"),
    "tr_ref_n":    ("nmos", 2,     4,    1,  "r0",       "tr_ref vocm tr_tail_b vss"),
    "tr_sense_n":  ("nmos", 2,     4,    1,  "r0",       "trim senn tr_tail_b vss"),
    "tr_tail_b":   ("nmos", 0.4,   4,    1,  "r0",       "tr_tail_b ibn vss vss"),
    "cm_diode":    ("pmos", 36,    0.3,  3,  "r1",       "cmfb_out cmfb_out vdd vdd"),
    "cm_psrc":     ("pmos", 0.3,   2,    1,  "r1",       "cm_pg ibp vdd vdd"),
    "tr_refload":  ("pmos", 1,     4,    1,  "r1",       "tr_ref tr_ref vdd vdd"),
    "tr_mirror":   ("pmos", 1,     4,    1,  "r1",       "trim tr_ref vdd vdd"),
    "cm_cp":       ("cmim", 11,    11,   1,  "caps",     "cm_cap senp"),
    "cm_cn":       ("cmim", 11,    11,   1,  "caps",     "cm_cap senn"),
    "cb_p":        ("cmim", 26,    26,   1,  "caps",     "qfg_p drive_p"),
    "cb_n":        ("cmim", 26,    26,   1,  "caps",     "qfg_n drive_n"),
    "cc_p":        ("cmim", 26,    26,   1,  "caps",     "miller_p outp"),
    "cc_n":        ("cmim", 26,    26,   1,  "caps",     "miller_n outn"),
    "tr_cap":      ("cmim", 36,    36,   1,  "caps_right","trim vdd"),
    "ibp_hold":    ("cmim", 72,    36,   1,  "caps_right","ibp vdd"),
}

# ==================================================================
# Floor plan
# ==================================================================

# Each group shares one tap ring and one well. The input pair's well is a
# common centroid about the axis. The h groups follow from the axis outwards,
# the left one with the _p devices and the right one its mirror image with the
# _n devices. The l and r groups close the row at the left and right ends.
# name     bulk        where
GROUPS = [
    ("pair",   "tail",     "centre"),
    ("h0",     "vss",      "halves"),
    ("h1",     "vdd",      "halves"),
    ("h2",     "vss",      "halves"),
    ("h3",     "vdd",      "halves"),
    ("l0",     "vss",      "left"),
    ("l1",     "vdd",      "left"),
    ("l2",     "rep_tail", "left"),
    ("r0",     "vss",      "right"),
    ("r1",     "vdd",      "right"),
]
MIRRORED = {"out_pp": "out_pn", "out_np": "out_nn", "cm_cp": "cm_cn"}


def partner(name):
    if name in MIRRORED:
        return MIRRORED[name]
    return name[:-2] + "_n" if name.endswith("_p") else name


def members(group):
    slots = []
    for index, (name, row) in enumerate(DEVICES.items()):
        where = row[4].split(":")
        if where[0] != group:
            continue
        if len(where) > 1:
            slots += [(int(slot), name) for slot in where[1].split(",")]
        else:
            slots.append((index, name))
    return [name for _, name in sorted(slots)]


def left_half(group):
    names = members(group)
    right = {partner(name) for name in names if partner(name) != name}
    return [name for name in names if name not in right]


PARTS = {}
for group, _, where in GROUPS:
    drawn = members(group)
    if where == "halves":
        drawn = left_half(group) + [partner(name) for name in left_half(group)]
    for name in drawn:
        PARTS[name] = PARTS.get(name, 0) + 1

# capacitor row above the wiring channel, from the axis outwards
CAP_HALF = left_half("caps")
CAP_RIGHT = members("caps_right")

# Tracks from the devices upwards. Each fast node has a quiet neighbour on
# both sides, and the CMFB sense and control nodes sit between the supplies,
# because long parallel tracks of the fast nodes coupled 10 to 15 fF into
# each other and cost the common-mode loop 5 degrees.
TRACK_ORDER = """
    fold_p ibn fold_n bias_nc drive_p tail drive_n bias_pc top_p rep_need top_n
    vss cm_cap vdd cmfb_out ibp outp qfg_bias outn pseudo_g qfg_p settle qfg_n
    vicm miller_p vocm miller_n rep_tail trim rep_fold senp rep_top senn tr_ref
    inp tr_tail_a inn tr_tail_b cm_pg
""".split()

PORTS = "inp inn outp outn senp senn vocm vicm ibp ibn settle vdd vss".split()
WIDE_NETS = {"vdd": 2.0, "vss": 2.0, "tail": 1.0}


# ==================================================================
# Layers and rules
# ==================================================================

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
L = {name: ly.layer(num, dt) for name, (num, dt) in {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0),
    "tm1": (126, 0), "m4pin": (50, 2), "m4text": (50, 25),
}.items()}

VIA = 0.19
PAD = 0.40              # intermediate metal pad, meets the 0.144 um2 minimum area
RAIL = 0.26             # vertical Metal3 from a pin to its track
TRACK = 0.30
TRACK_GAP = 0.80
RING = 0.50
RING_MARGIN = 1.0
DEVICE_GAP = 1.7
GROUP_GAP = 2.5
NARROW = 1.5            # fingers below this are contacted below the active area


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(L[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(cell, x, y, bottom, top):
    """Vias from metal `bottom` up to metal `top` at one point, with pads between."""
    for level in range(bottom, top):
        square(cell, "v%d" % level, x, y, VIA)
        if level > bottom:
            square(cell, "m%d" % level, x, y, PAD)


def um(value):
    return ("%.4f" % value).rstrip("0").rstrip(".") + "u"


# ==================================================================
# Devices and groups
# ==================================================================

def shape_boxes(cell, layer):
    boxes = []
    it = cell.begin_shapes_rec(L[layer])
    while not it.at_end():
        boxes.append(it.shape().dbbox().transformed(it.dtrans()))
        it.next()
    return boxes


def draw_mos(group, name, kind, w, l, ng, nets, x0):
    """One transistor with gate bar above, drain and source straps; returns pins and width."""
    d, g, s, _ = nets
    pcell = ly.create_cell(kind, "SG13_dev", {"w": um(w), "l": um(l), "ng": ng})
    group.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(pya.DVector(x0, 0))))
    height = w / ng
    width = max(b.right for b in shape_boxes(pcell, "activ"))
    roof = max(b.top for b in shape_boxes(pcell, "activ"))
    stripes = sorted({round(b.center().x, 3) for b in shape_boxes(pcell, "m1")})
    gates = sorted({(round(b.left, 3), round(b.right, 3)) for b in shape_boxes(pcell, "poly")})
    poly_top = min(b.top for b in shape_boxes(pcell, "poly"))
    pins = []

    # gate bar and its pin to the right
    ygate = roof + 0.48
    bar_l = min(gl for gl, _ in gates) - 0.1
    bar_r = max(gr for _, gr in gates) + 0.1
    box(group, "poly", x0 + bar_l, min(poly_top, roof + 0.18), x0 + bar_r, roof + 0.66)
    for gl, gr in gates:
        square(group, "cont", x0 + (gl + gr) / 2, ygate, 0.16)
    xg = x0 + width + 0.5
    box(group, "m1", x0 + bar_l, ygate - 0.15, xg + 0.15, ygate + 0.15)
    stack(group, xg, ygate, 1, 3)
    pins.append((g, xg, ygate))

    if height >= NARROW:
        # drain strap near the top of the fingers, source strap near the bottom
        ys, yd = 0.35, height - 0.35
        for index, xs in enumerate(stripes):
            y = ys if index % 2 == 0 else yd
            box(group, "m1", x0 + xs - 0.105, y - 0.145, x0 + xs + 0.105, y + 0.145)
            square(group, "v1", x0 + xs, y, VIA)
        box(group, "m2", x0, ys - 0.2, x0 + width, ys + 0.2)
        box(group, "m2", x0, yd - 0.2, x0 + width, yd + 0.2)
        xd, xs = x0 + width / 2 - 0.3, x0 + width / 2 + 0.3
        square(group, "v2", xd, yd, VIA)
        square(group, "v2", xs, ys, VIA)
        pins += [(d, xd, yd), (s, xs, ys)]
    else:
        # a single narrow finger: both contacts run down below the active area
        for xc, net in ((stripes[0], s), (stripes[-1], d)):
            box(group, "m1", x0 + xc - 0.13, -1.0, x0 + xc + 0.13, 0.1)
            stack(group, x0 + xc, -0.7, 1, 3)
            pins.append((net, x0 + xc, -0.7))
    return pins, width + 0.8, roof + 0.66


def draw_rppd(group, name, w, l, nets, x0):
    a, b, _ = nets
    pcell = ly.create_cell("rppd", "SG13_dev", {"w": um(w), "l": um(l), "b": 0})
    group.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(pya.DVector(x0, 0))))
    stack(group, x0 + 0.5, -0.28, 1, 3)
    stack(group, x0 + w - 0.5, l + 0.28, 1, 3)
    return [(a, x0 + 0.5, -0.28), (b, x0 + w - 0.5, l + 0.28)], w, l + 0.43


def draw_group(name, bulk, names):
    """Devices in a row inside one tap ring; returns the cell, its pins and its box."""
    group = ly.create_cell(name)
    pins = []
    x = RING_MARGIN + RING
    top = 0.0
    is_pmos = False
    for member in names:
        kind, w, l, ng, _, nets = DEVICES[member]
        nets = nets.split()
        parts = PARTS[member]
        if kind == "rppd":
            new, width, height = draw_rppd(group, member, w, l, nets, x)
        else:
            is_pmos = kind == "pmos"
            new, width, height = draw_mos(group, member, kind, w / parts, l, ng // parts, nets, x)
        pins += new
        x += width + DEVICE_GAP
        top = max(top, height)

    # tap ring
    x1, x2 = 0.0, x - DEVICE_GAP + RING_MARGIN + RING
    y1, y2 = -1.6 - RING, top + 1.0 + RING
    sides = [(x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2),
             (x1, y1, x1 + RING, y2), (x2 - RING, y1, x2, y2)]
    for side in sides:
        box(group, "activ", *side)
        box(group, "m1", *side)
    for sx1, sy1, sx2, sy2 in sides:
        horizontal = sx2 - sx1 > sy2 - sy1
        length = (sx2 - sx1) if horizontal else (sy2 - sy1 - 2 * RING)
        count = int((length - 0.4) / 0.5) + 1
        for i in range(count):
            t = (length - (count - 1) * 0.5) / 2 + i * 0.5
            if horizontal:
                square(group, "cont", sx1 + t, (sy1 + sy2) / 2, 0.16)
            else:
                square(group, "cont", (sx1 + sx2) / 2, sy1 + RING + t, 0.16)
    if is_pmos:
        box(group, "nwell", x1 - 0.4, y1 - 0.4, x2 + 0.4, y2 + 0.4)
    else:
        for sx1, sy1, sx2, sy2 in sides:
            box(group, "psd", sx1 - 0.1, sy1 - 0.1, sx2 + 0.1, sy2 + 0.1)
    xr, yr = x1 + RING_MARGIN / 2 + RING / 2, y2 - RING / 2
    stack(group, xr, yr, 1, 3)
    pins.append((bulk, xr, yr))
    return group, pins, pya.DBox(x1 - 0.4, y1 - 0.4, x2 + 0.4, y2 + 0.4)


# ==================================================================
# Placement
# ==================================================================

top = ly.create_cell("ota")
pins = []
groups = []


def place(name, bulk, names, right_of=None, left_of=None):
    cell, local, bbox = draw_group(name, bulk, names)
    if right_of is None and left_of is None:
        trans = pya.DTrans(pya.DVector(-bbox.center().x, 0))
    elif right_of is not None:
        trans = pya.DTrans(pya.DVector(right_of - bbox.left, 0))
    else:
        trans = pya.DTrans(pya.DTrans.M90, pya.DVector(left_of + bbox.left, 0))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    for net, x, y in local:
        p = trans * pya.DPoint(x, y)
        pins.append((net, p.x, p.y))
    groups.append(trans * bbox)
    return trans * bbox


left_edge = right_edge = 0.0
for group, bulk, where in GROUPS:
    if where == "centre":
        centre = place(group, bulk, members(group))
        left_edge, right_edge = centre.left, centre.right
    if where in ("halves", "left"):
        names = left_half(group) if where == "halves" else members(group)
        left_edge = place(group + "_left", bulk, names, left_of=left_edge - GROUP_GAP).left
    if where == "halves":
        names = [partner(name) for name in left_half(group)]
        right_edge = place(group + "_right", bulk, names, right_of=right_edge + GROUP_GAP).right
    if where == "right":
        right_edge = place(group, bulk, members(group), right_of=right_edge + GROUP_GAP).right

# ==================================================================
# Wiring channel
# ==================================================================

nets = []
for net, _, _ in pins:
    if net not in nets:
        nets.append(net)
for name in CAP_HALF + [partner(c) for c in CAP_HALF] + CAP_RIGHT:
    for net in DEVICES[name][5].split():
        if net not in nets:
            nets.append(net)
nets.sort(key=lambda n: TRACK_ORDER.index(n) if n in TRACK_ORDER else len(TRACK_ORDER))

channel = max(g.top for g in groups) + 1.5
tracks = {}
y = channel
for net in nets:
    width = WIDE_NETS.get(net, TRACK)
    tracks[net] = (y + width / 2, width)
    y += width + TRACK_GAP
caps_y = y + 4.0

# ==================================================================
# Capacitors
# ==================================================================

leads = []


def draw_cap(name, xc):
    plus, minus = DEVICES[name][5].split()
    width, height = DEVICES[name][1], DEVICES[name][2]
    pcell = ly.create_cell("cmim", "SG13_dev", {"w": um(width), "l": um(height)})
    top.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(pya.DVector(xc - width / 2, caps_y))))

    # bottom plate runs down on Metal5
    xb = xc + width / 4
    leads.append((minus, xb, caps_y - 0.6))

    # The top plate leaves on TopMetal1 below the plate and drops to Metal5
    # clear of the bottom plate, since a TopVia1 there would short the two.
    xt = xc - width / 4
    box(top, "tm1", xt - 1.0, caps_y + 1.0, xt + 1.0, caps_y - 3.4)
    square(top, "tv1", xt, caps_y - 2.6, 0.42)
    box(top, "m5", xt - 0.6, caps_y - 3.2, xt + 0.6, caps_y - 2.0)
    leads.append((plus, xt, caps_y - 2.0))


x_right = 2.0
x_left = -2.0
for name in CAP_HALF:
    side = DEVICES[name][1] + 1.2
    draw_cap(partner(name), x_right + side / 2)
    x_right += side + 4.0
    draw_cap(name, x_left - side / 2)
    x_left -= side + 4.0
for name in CAP_RIGHT:
    side = DEVICES[name][1] + 1.2
    draw_cap(name, x_right + side / 2)
    x_right += side + 4.0

# ==================================================================
# Tracks, rails and leads
# ==================================================================

span = {}
for net, x, y in pins:
    yt, _ = tracks[net]
    box(top, "m3", x - RAIL / 2, y - 0.15, x + RAIL / 2, yt + 0.15)
    square(top, "v3", x, yt, VIA)
    span.setdefault(net, []).append(x)
for net, x, y in leads:
    yt, _ = tracks[net]
    box(top, "m5", x - 0.2, y, x + 0.2, yt - 0.2)
    square(top, "v4", x, yt, VIA)
    span.setdefault(net, []).append(x)
for net, xs in span.items():
    yt, width = tracks[net]
    box(top, "m4", min(xs) - 0.3, yt - width / 2, max(xs) + 0.3, yt + width / 2)

# port labels on Metal4
for net in PORTS:
    yt, width = tracks[net]
    x = min(span[net]) - 0.3
    box(top, "m4pin", x, yt - width / 2, x + 0.3, yt + width / 2)
    top.shapes(L["m4text"]).insert(pya.DText(net, pya.DTrans(pya.DVector(x + 0.15, yt))))
    top.shapes(L["m4pin"]).insert(pya.DText(net, pya.DTrans(pya.DVector(x + 0.15, yt))))

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
print("wrote %s, %.1f by %.1f um" % (OUT, top.dbbox().width(), top.dbbox().height()))
