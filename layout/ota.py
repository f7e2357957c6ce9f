# ------------------------------------------------------------------
# ota.py   places and wires the OTA with its CMFB
# ------------------------------------------------------------------

import os
import pya

OUT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds", "ota.gds"))

# ==================================================================
# Devices
# ==================================================================

# name          kind    w      l     ng  nets (d g s b), (1 2 bn) or (plus minus)
DEVICES = {
    "bias_p":      ("pmos", 12,    0.5,  1,  "ibp ibp vdd vdd"),
    "bias_n":      ("nmos", 4,     1,    1,  "ibn ibn vss vss"),
    "nc_src":      ("pmos", 12,    0.5,  1,  "bias_nc ibp vdd vdd"),
    "nc_diode":    ("nmos", 0.3,   0.3,  1,  "bias_nc bias_nc vss vss"),
    "pc_sink":     ("nmos", 4,     1,    1,  "bias_pc ibn vss vss"),
    "pc_diode":    ("pmos", 0.45,  0.3,  1,  "bias_pc bias_pc vdd vdd"),
    "mtail":       ("pmos", 576,   0.5,  48, "tail ibp vdd vdd"),
    "pair_p":      ("pmos", 192,   1,    16, "fold_p inp tail tail"),
    "pair_n":      ("pmos", 192,   1,    16, "fold_n inn tail tail"),
    "dummy_l":     ("pmos", 24,    1,    2,  "tail tail tail tail"),
    "dummy_r":     ("pmos", 24,    1,    2,  "tail tail tail tail"),
    "rescue_p":    ("pmos", 32,    1,    2,  "fold_p vicm tail tail"),
    "rescue_n":    ("pmos", 32,    1,    2,  "fold_n vicm tail tail"),
    "sink_p":      ("nmos", 192,   1,    48, "fold_p ibn vss vss"),
    "sink_n":      ("nmos", 192,   1,    48, "fold_n ibn vss vss"),
    "casn_p":      ("nmos", 64,    0.3,  4,  "drive_p bias_nc fold_p vss"),
    "casn_n":      ("nmos", 64,    0.3,  4,  "drive_n bias_nc fold_n vss"),
    "load_p":      ("pmos", 36,    0.3,  3,  "top_p cmfb_out vdd vdd"),
    "load_n":      ("pmos", 36,    0.3,  3,  "top_n cmfb_out vdd vdd"),
    "fix_p":       ("pmos", 60,    0.3,  5,  "top_p rep_need vdd vdd"),
    "fix_n":       ("pmos", 60,    0.3,  5,  "top_n rep_need vdd vdd"),
    "trim_p":      ("pmos", 48,    0.3,  4,  "top_p trim vdd vdd"),
    "trim_n":      ("pmos", 48,    0.3,  4,  "top_n trim vdd vdd"),
    "casp_p":      ("pmos", 96,    0.5,  8,  "drive_p bias_pc top_p vdd"),
    "casp_n":      ("pmos", 96,    0.5,  8,  "drive_n bias_pc top_n vdd"),
    "out_pp":      ("pmos", 60,    0.13, 6,  "outp drive_p vdd vdd"),
    "out_np":      ("nmos", 52,    0.13, 4,  "outp qfg_p vss vss"),
    "out_pn":      ("pmos", 60,    0.13, 6,  "outn drive_n vdd vdd"),
    "out_nn":      ("nmos", 52,    0.13, 4,  "outn qfg_n vss vss"),
    "cb_p":        ("cmim", 26,    26,   1,  "qfg_p drive_p"),
    "cb_n":        ("cmim", 26,    26,   1,  "qfg_n drive_n"),
    "qfg_src":     ("pmos", 12,    0.5,  1,  "qfg_bias ibp vdd vdd"),
    "qfg_diode":   ("nmos", 2,     0.13, 1,  "qfg_bias qfg_bias vss vss"),
    "rep_src":     ("pmos", 0.3,   2,    1,  "pseudo_g ibp vdd vdd"),
    "rep_diode":   ("nmos", 5,     1,    1,  "pseudo_g pseudo_g qfg_bias vss"),
    "pseudo_p":    ("nmos", 0.15,  20,   1,  "qfg_p pseudo_g qfg_bias vss"),
    "pseudo_n":    ("nmos", 0.15,  20,   1,  "qfg_n pseudo_g qfg_bias vss"),
    "reset_p":     ("nmos", 0.5,   0.5,  1,  "qfg_p settle qfg_bias vss"),
    "reset_n":     ("nmos", 0.5,   0.5,  1,  "qfg_n settle qfg_bias vss"),
    "rz_p":        ("rppd", 2,     2,    1,  "drive_p miller_p vss"),
    "rz_n":        ("rppd", 2,     2,    1,  "drive_n miller_n vss"),
    "cc_p":        ("cmim", 29.7,  29.7, 1,  "miller_p outp"),
    "cc_n":        ("cmim", 29.7,  29.7, 1,  "miller_n outn"),
    "ibp_hold":    ("cmim", 72,    36,   1,  "ibp vdd"),
    "rep_tail":    ("pmos", 24,    0.5,  2,  "rep_tail ibp vdd vdd"),
    "rep_pair":    ("pmos", 20,    1,    2,  "rep_fold vicm rep_tail rep_tail"),
    "rep_sink":    ("nmos", 16,    1,    4,  "rep_fold ibn vss vss"),
    "rep_casn":    ("nmos", 6.4,   0.3,  1,  "rep_need bias_nc rep_fold vss"),
    "rep_need":    ("pmos", 12,    0.3,  1,  "rep_top rep_need vdd vdd"),
    "rep_casp":    ("pmos", 16,    0.5,  2,  "rep_need bias_pc rep_top vdd"),
    "cm_cp":       ("cmim", 11,    11,   1,  "cm_cap senp"),
    "cm_cn":       ("cmim", 11,    11,   1,  "cm_cap senn"),
    "cm_amp":      ("nmos", 12,    1,    3,  "cmfb_out cm_cap vss vss"),
    "cm_diode":    ("pmos", 36,    0.3,  3,  "cmfb_out cmfb_out vdd vdd"),
    "cm_psrc":     ("pmos", 0.3,   2,    1,  "cm_pg ibp vdd vdd"),
    "cm_prep":     ("nmos", 5,     1,    1,  "cm_pg cm_pg ibn vss"),
    "cm_pseudo":   ("nmos", 0.15,  20,   1,  "cm_cap cm_pg ibn vss"),
    "cm_switch":   ("nmos", 0.5,   0.5,  1,  "cm_cap settle cm_return vss"),
    "cm_restore_a": ("nmos", 0.15, 28,   1,  "cm_return vdd restore_a vss"),
    "cm_restore_b": ("nmos", 0.15, 30,   1,  "restore_a vdd restore_b vss"),
    "cm_restore_c": ("nmos", 0.15, 32,   1,  "restore_b vdd ibn vss"),
    "tr_tail_a":   ("nmos", 0.4,   4,    1,  "tr_tail_a ibn vss vss"),
    "tr_tail_b":   ("nmos", 0.4,   4,    1,  "tr_tail_b ibn vss vss"),
    "tr_sense_p":  ("nmos", 2,     4,    1,  "trim senp tr_tail_a vss"),
    "tr_ref_p":    ("nmos", 2,     4,    1,  "tr_ref vocm tr_tail_a vss"),
    "tr_sense_n":  ("nmos", 2,     4,    1,  "trim senn tr_tail_b vss"),
    "tr_ref_n":    ("nmos", 2,     4,    1,  "tr_ref vocm tr_tail_b vss"),
    "tr_refload":  ("pmos", 1,     4,    1,  "tr_ref tr_ref vdd vdd"),
    "tr_mirror":   ("pmos", 1,     4,    1,  "trim tr_ref vdd vdd"),
    "tr_cap":      ("cmim", 36,    36,   1,  "trim vdd"),
}

# ==================================================================
# Floor plan
# ==================================================================

# Rows from the bottom up, each on one supply rail. A centre group is drawn
# whole about the axis, and its units right of the axis are mirrored. A side
# group is drawn for the left half, outwards from the centre, and its mirror
# image with the partner devices forms the right half. A device named n times
# is drawn in n equal parts. Lines: "down" hangs below the rail, "up" stands
# on it, "up2" stands above "up" and reaches the supplies through tracks, and
# so on upwards.
# group         bulk        ring      lines
GROUPS = {
    "cm_misc":   ("vss",      "single", {"up": "cm_amp cm_prep pc_sink",
                                        "up2": "rep_sink rep_casn rep_diode",
                                        "up3": "cm_pseudo cm_switch nc_diode",
                                        "up4": "cm_restore_a",
                                        "up5": "cm_restore_b",
                                        "up6": "cm_restore_c"}),
    "sinks":     ("vss",      "double", {"down": "sink_p bias_n sink_n",
                                        "up": "casn_p sink_p out_np qfg_diode out_nn sink_n casn_n"}),
    "qfg_l":     ("vss",      "single", {"up": "rz_p reset_p", "up2": "pseudo_p",
                                        "up3": "tr_tail_a tr_sense_p tr_ref_p"}),
    "tail_l":    ("vdd",      "single", {"up": "bias_p mtail mtail"}),
    "pair":      ("tail",     "single", {"up": "rescue_p dummy_l pair_p pair_n pair_n pair_p dummy_r rescue_n"}),
    "loads":     ("vdd",      "single", {"up": "casp_p trim_p fix_p load_p out_pp cm_diode out_pn load_n fix_n trim_n casp_n"}),
    "bias_l":    ("vdd",      "single", {"up": "tr_refload rep_src rep_need"}),
    "rep_l":     ("rep_tail", "single", {"up": "rep_pair"}),
    "rep_r":     ("vdd",      "single", {"up": "pc_diode rep_tail rep_casp"}),
}

# Right halves of the side groups, device by device; the rest are partners.
RIGHT = {
    "tail_l": {"bias_p": "nc_src"},
    "bias_l": {"tr_refload": "tr_mirror", "rep_src": "cm_psrc", "rep_need": "qfg_src"},
    "rep_l": "rep_r",
}

# row        rail   centre     side groups from the centre out
ROWS = [
    ("misc",  "vss",  None,      []),
    ("sinks", "vss",  "sinks",   ["qfg_l"]),
    ("pair",  "vdd",  "pair",    ["tail_l"]),
    ("loads", "vdd",  "loads",   ["bias_l", "rep_l"]),
]

# capacitor bands, left half from the axis out; right halves are partners
TOP_CAPS = ["cb_p", "cc_p", "cm_cp"]
BOTTOM_CAPS = {"ibp_hold": "left", "tr_cap": "right"}

# Lead positions across a capacitor's width, top plate first. The ibp lead
# rose 2.5 um beside the miller_p riser, 0.72 fF that miller_n did not see:
# it now rises midway between the senp and miller_p risers, and the vdd lead
# mirrors the trim capacitor's.
LEADS = {"ibp_hold": (0.20, 0.625)}


def lead_shares(name, mirrored):
    if name in LEADS:
        return LEADS[name]
    return (0.75, 0.25) if mirrored else (0.25, 0.75)

# Ports and the row whose track carries each label to the cell's edge
PORT_ROW = {"inp": "pair", "inn": "pair", "vicm": "pair", "ibp": "pair",
            "outp": "sinks", "outn": "sinks", "ibn": "sinks", "settle": "sinks",
            "senp": "sinks", "senn": "sinks", "vocm": "sinks"}

# Nets held between supply shields in every row
SHIELDED = {"drive_p", "drive_n", "fold_p", "fold_n", "qfg_p", "qfg_n", "miller_p",
            "miller_n", "outp", "outn", "senp", "senn", "inp", "inn"}

# Nets whose full-swing edges must keep their risers away from bias risers
NOISY = {"settle"}

PARTNERS = {"inp": "inn", "outp": "outn", "senp": "senn", "tr_tail_a": "tr_tail_b", "cm_cp": "cm_cn"}


def partner(net):
    for a, b in PARTNERS.items():
        if net == a:
            return b
        if net == b:
            return a
    if net.endswith("_p"):
        return net[:-2] + "_n"
    if net.endswith("_n") and net != "ibn":
        return net[:-2] + "_p"
    return net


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
    "tm1": (126, 0), "m4pin": (50, 2), "m4text": (50, 25), "m5pin": (67, 2), "m5text": (67, 25),
    "tm1pin": (126, 2), "tm1text": (126, 25),
}.items()}

VIA = 0.19
PAD = 0.40
RAIL = 0.26             # vertical Metal3 from a pin to its track
TRACK = 0.30
PITCH = 0.80
RISER = 0.50            # vertical Metal5 between rows
RING = 0.50
RING_MARGIN = 1.0
DEVICE_GAP = 1.7
GROUP_GAP = 2.5
ROW_GAP = 1.2
LINE_GAP = 2.2
CAP_GAP = 2.0
GAP = 0.6               # from the rail centre to the first active edge
RAIL_HALF = 2.0         # Metal4 supply rail, each side of its centre
NARROW = 1.5
SPINE = (0.6, 3.6)      # supply strips from the axis out, vdd inside, vss outside
STRIPS = {"vdd": [(-1.8, -0.6), (0.6, 1.8)], "vss": [(-3.6, -2.4), (2.4, 3.6)]}
TOP_STRAP = 3.53        # vss TopMetal1 strap, each side of the axis, 1.66 from the capacitors' TopMetal1
TOP_VIA = 0.42          # TopVia1, at its minimum space along the vss strips
TOP_VIA_X = 2.9         # TopVia1 column on each vss strip, moved in for the strap's enclosure
KEEP = 3.0              # riser of a shielded net to its neighbours
STACK_PITCH = 1.4
VIA_PITCH = 0.41        # via arrays at the minimum space of three rows

# The output devices carry 0.55 to 0.72 mA on 10 to 13 um fingers. Their
# straps cover half the finger and land on the rail through full via arrays,
# since one strap at the finger's end with three vias left them 2.3 mV above
# the QFG diode that sets their current.
HEAVY = {"out_pp", "out_pn", "out_np", "out_nn"}

# The output nets carry the class-AB current between the rows: a Via2
# column on several rails from each drain strap, and wide risers with Via4
# rows, where single vias left 92 ohm between the output PMOS and NMOS.
HEAVY_RAIL_PITCH = 1.6
WIDE_RISERS = {"outp": 1.5, "outn": 1.5}

# A reference whose source strap joins the source straps of the devices it
# sets, beside it in one line, so that it sits at their rail potential.
SENSED = {"qfg_diode": ("out_np", "out_nn")}


def grid(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = grid(x1), grid(y1), grid(x2), grid(y2)
    cell.shapes(L[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(cell, x, y, bottom, top):
    for level in range(bottom, top):
        square(cell, "v%d" % level, x, y, VIA)
        if level > bottom:
            square(cell, "m%d" % level, x, y, PAD)


def um(value):
    return ("%.4f" % value).rstrip("0").rstrip(".") + "u"


def shape_boxes(cell, layer):
    boxes = []
    it = cell.begin_shapes_rec(L[layer])
    while not it.at_end():
        boxes.append(it.shape().dbbox().transformed(it.dtrans()))
        it.next()
    return boxes


def right_names(group):
    """Right half of a side group, or None where another group stands there."""
    right = RIGHT.get(group, {})
    if isinstance(right, str):
        return None
    return lambda name: right.get(name, partner(name))


def drawn_groups():
    """(group, name map or None, side) for every group in the floor plan."""
    placed = [("cm_misc", None, "misc")]
    for _, _, centre, sides in ROWS:
        if centre:
            placed.append((centre, None, "centre"))
        for group in sides:
            placed.append((group, None, "left"))
            other = RIGHT.get(group)
            if isinstance(other, str):
                placed.append((other, None, "right"))
            else:
                placed.append((group, right_names(group), "right"))
    return placed


PARTS = {}
for group, rename, _ in drawn_groups():
    for text in GROUPS[group][2].values():
        for name in text.split():
            name = rename(name) if rename else name
            PARTS[name] = PARTS.get(name, 0) + 1

# ==================================================================
# Units
# ==================================================================

# A unit is one PCell with its straps. Pins are (role, x_low, x_high, y,
# kind): a strap pin may sit anywhere along its Metal2 strap, a gate pin along
# its Metal1 bar, a lead pin only at its lead.
UNITS = {}


def draw_mos(kind, w, l, ng, heavy=False):
    key = (kind, w, l, ng, heavy)
    if key in UNITS:
        return UNITS[key]
    cell = ly.create_cell("unit_%s_%s_%s_%d%s" % (kind, um(w), um(l), ng, "_heavy" if heavy else ""))
    pcell = ly.create_cell(kind, "SG13_dev", {"w": um(w), "l": um(l), "ng": ng})
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans()))
    height = w / ng
    width = max(b.right for b in shape_boxes(pcell, "activ"))
    roof = max(b.top for b in shape_boxes(pcell, "activ"))
    stripes = sorted({round(b.center().x, 3) for b in shape_boxes(pcell, "m1")})
    gates = sorted({(round(b.left, 3), round(b.right, 3)) for b in shape_boxes(pcell, "poly")})
    poly_top = min(b.top for b in shape_boxes(pcell, "poly"))
    pins = []

    # gate bar above the fingers
    ygate = roof + 0.48
    bar_l = min(gl for gl, _ in gates) - 0.1
    bar_r = max(gr for _, gr in gates) + 0.1
    box(cell, "poly", bar_l, min(poly_top, roof + 0.18), bar_r, roof + 0.66)
    for gl, gr in gates:
        square(cell, "cont", (gl + gr) / 2, ygate, 0.16)
    box(cell, "m1", -0.65, ygate - 0.15, width + 0.65, ygate + 0.15)
    pins.append(("g", -0.45, width + 0.45, ygate, "gate"))

    if height >= NARROW:
        # source strap at the bottom, drain strap at the top
        strap = (height - 0.5) / 2 if heavy else min(1.2, (height - 0.5) / 2)
        vias = max(1, int((strap - 0.29) / 0.41) + 1)
        for index, xs in enumerate(stripes):
            y0 = 0.1 if index % 2 == 0 else height - 0.1 - strap
            box(cell, "m1", xs - 0.105, y0 + 0.02, xs + 0.105, y0 + strap - 0.02)
            for k in range(vias):
                square(cell, "v1", xs, y0 + strap / 2 + (k - (vias - 1) / 2) * 0.41, VIA)
        box(cell, "m2", -0.7, 0.1, width + 0.7, 0.1 + strap)
        box(cell, "m2", -0.7, height - 0.1 - strap, width + 0.7, height - 0.1)
        pins.append(("s", -0.45, width + 0.45, 0.1 + strap / 2, "strap", strap))
        pins.append(("d", -0.45, width + 0.45, height - 0.1 - strap / 2, "strap", strap))
    else:
        # a single narrow finger: both contacts run down below the active area
        for xc, role in ((stripes[0], "s"), (stripes[-1], "d")):
            box(cell, "m1", xc - 0.13, -1.0, xc + 0.13, 0.1)
            stack(cell, xc, -0.7, 1, 2)
            square(cell, "m2", xc, -0.7, PAD)
            pins.append((role, xc, xc, -0.7, "lead"))
    UNITS[key] = (cell, width, roof + 0.66, pins)
    return UNITS[key]


def draw_rppd(w, l):
    key = ("rppd", w, l)
    if key in UNITS:
        return UNITS[key]
    cell = ly.create_cell("unit_rppd_%s_%s" % (um(w), um(l)))
    pcell = ly.create_cell("rppd", "SG13_dev", {"w": um(w), "l": um(l), "b": 0})
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans()))
    for x, y in ((0.5, -0.28), (w - 0.5, l + 0.28)):
        stack(cell, x, y, 1, 2)
        square(cell, "m2", x, y, PAD)
    pins = [("1", 0.5, 0.5, -0.28, "lead"), ("2", w - 0.5, w - 0.5, l + 0.28, "lead")]
    UNITS[key] = (cell, w, l + 0.43, pins)
    return UNITS[key]


def unit_of(name):
    kind, w, l, ng, nets = DEVICES[name]
    parts = PARTS[name]
    if kind == "rppd":
        cell, width, top, pins = draw_rppd(w, l)
        roles = dict(zip("12", nets.split()))
    else:
        cell, width, top, pins = draw_mos(kind, w / parts, l, ng // parts, name in HEAVY)
        roles = dict(zip("dgs", nets.split()))
    return cell, width, top, [(roles[p[0]],) + tuple(p[1:]) for p in pins]


# ==================================================================
# Groups
# ==================================================================

def ring(cell, x1, y1, x2, y2, tap):
    sides = [(x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2),
             (x1, y1, x1 + RING, y2), (x2 - RING, y1, x2, y2)]
    for side in sides:
        box(cell, "activ", *side)
        box(cell, "m1", *side)
        if tap == "p":
            sx1, sy1, sx2, sy2 = side
            box(cell, "psd", sx1 - 0.1, sy1 - 0.1, sx2 + 0.1, sy2 + 0.1)
    for sx1, sy1, sx2, sy2 in sides:
        horizontal = sx2 - sx1 > sy2 - sy1
        length = (sx2 - sx1) if horizontal else (sy2 - sy1 - 2 * RING)
        count = int((length - 0.4) / 0.5) + 1
        for i in range(count):
            t = (length - (count - 1) * 0.5) / 2 + i * 0.5
            if horizontal:
                square(cell, "cont", sx1 + t, (sy1 + sy2) / 2, 0.16)
            else:
                square(cell, "cont", (sx1 + sx2) / 2, sy1 + RING + t, 0.16)


LINES = ("down", "up", "up2", "up3", "up4", "up5", "up6")


def draw_group(name, names_map=None):
    """Lines of units inside tap rings; returns cell, pins, box, supply stacks."""
    bulk, style, lines = GROUPS[name]
    cell = ly.create_cell(name if names_map is None else name + "_right")
    pins = []
    is_pmos = False
    centre = name in [row[2] for row in ROWS]
    tops = {}
    bottom = GAP
    y_line = {"up": GAP}
    for line in LINES:
        if line not in lines:
            continue
        names = lines[line].split()
        if names_map is not None:
            names = [names_map(n) for n in names]
        drawn = [unit_of(n) for n in names]
        total = sum(u[1] for u in drawn) + DEVICE_GAP * (len(drawn) - 1)
        x = -total / 2
        if line.startswith("up") and line != "up":
            previous = LINES[LINES.index(line) - 1]
            y_line[line] = tops[previous] + LINE_GAP
        for unit_name, (ucell, width, top, upins) in zip(names, drawn):
            kind = DEVICES[unit_name][0]
            is_pmos = is_pmos or kind == "pmos"
            mirror = centre and x + width / 2 > 0.01
            if line == "down":
                trans = pya.DTrans(pya.DTrans.R180 if mirror else pya.DTrans.M0,
                                   pya.DVector(x + width if mirror else x, -GAP))
            else:
                trans = pya.DTrans(pya.DTrans.M90 if mirror else pya.DTrans.R0,
                                   pya.DVector(x + width if mirror else x, y_line[line]))
            cell.insert(pya.DCellInstArray(ucell.cell_index(), trans))
            for pin in upins:
                net, xl, xh, y, kind_ = pin[:5]
                a = trans * pya.DPoint(xl, y)
                b = trans * pya.DPoint(xh, y)
                extra = pin[5] if len(pin) > 5 else 0
                pins.append({"net": net, "lo": min(a.x, b.x), "hi": max(a.x, b.x), "y": a.y,
                             "kind": kind_, "strap": extra, "line": line, "role": unit_name})
            x += width + DEVICE_GAP
            if line == "down":
                bottom = max(bottom, GAP + top)
            else:
                tops[line] = max(tops.get(line, 0), y_line[line] + top)

        # reference sources on the straps of their devices
        for reference, devices in SENSED.items():
            if reference not in names or not all(d in names for d in devices):
                continue
            net = DEVICES[reference][4].split()[2]
            strap = [p for p in pins if p["line"] == line and p["role"] == reference and p["net"] == net][0]
            ends = [p for p in pins if p["line"] == line and p["role"] in devices and p["net"] == net]
            inner_left = max(p["hi"] for p in ends if p["hi"] < strap["lo"])
            inner_right = min(p["lo"] for p in ends if p["lo"] > strap["hi"])
            box(cell, "m2", inner_left - 0.2, strap["y"] - strap["strap"] / 2,
                inner_right + 0.2, strap["y"] + strap["strap"] / 2)

    widths = []
    for line, text in lines.items():
        names = text.split()
        if names_map is not None:
            names = [names_map(n) for n in names]
        widths.append(sum(unit_of(n)[1] for n in names) + DEVICE_GAP * (len(names) - 1))
    half = max(widths) / 2 + RING_MARGIN + RING
    x1, x2 = -half, half
    y1 = -max(bottom, GAP + 1.6) - RING_MARGIN if "down" in lines else GAP - 1.6 - RING
    y2 = max(tops.values()) + 1.0 + RING
    ring(cell, x1, y1, x2, y2, "n" if is_pmos else "p")
    outer = pya.DBox(x1, y1, x2, y2)
    if is_pmos:
        box(cell, "nwell", x1 - 0.4, y1 - 0.4, x2 + 0.4, y2 + 0.4)
        outer = outer.enlarged(0.4, 0.4)
    ties = []
    for xs in (x1 + RING / 2, x2 - RING / 2):
        ties.append((bulk, xs, 0.0))
    pins.append({"net": bulk, "lo": x1 + 1.0, "hi": x2 - 1.0, "y": y2 - RING / 2, "kind": "gate",
                 "strap": 0, "line": "ring", "role": name})
    if style == "double":
        # n-well guard ring tied to vdd around the NMOS ring
        d = 1.6
        ox1, oy1, ox2, oy2 = x1 - d - RING, y1 - d - RING, x2 + d + RING, y2 + d + RING
        ring(cell, ox1, oy1, ox2, oy2, "n")
        for sx1, sy1, sx2, sy2 in [(ox1, oy1, ox2, oy1 + RING), (ox1, oy2 - RING, ox2, oy2),
                                   (ox1, oy1, ox1 + RING, oy2), (ox2 - RING, oy1, ox2, oy2)]:
            box(cell, "nwell", sx1 - 0.5, sy1 - 0.5, sx2 + 0.5, sy2 + 0.5)
        pins.append({"net": "vdd", "lo": ox1 + 1.0, "hi": ox2 - 1.0, "y": oy2 - RING / 2,
                     "kind": "gate", "strap": 0, "line": "ring", "role": name})
        outer = pya.DBox(ox1 - 0.5, oy1 - 0.5, ox2 + 0.5, oy2 + 0.5)
    return cell, pins, outer, ties


# ==================================================================
# Placement
# ==================================================================

top = ly.create_cell("ota")
drawn = {}
for group, rename, side in drawn_groups():
    drawn[(group, side)] = draw_group(group, rename)


def row_extent(row):
    """Groups of a row as (cell, pins, box, ties, x_centre, mirrored), unplaced in y."""
    name, _, centre, sides = row
    placed = []
    if centre:
        cell, pins, bbox, ties = drawn[(centre, "centre")]
        placed.append((cell, pins, bbox, ties, 0.0, False))
        left, right = bbox.left, bbox.right
        for group in sides:
            cell, pins, bbox, ties = drawn[(group, "left")]
            x = left - GROUP_GAP - bbox.right
            placed.append((cell, pins, bbox, ties, x, False))
            left = x + bbox.left
            other = RIGHT.get(group)
            key = (other, "right") if isinstance(other, str) else (group, "right")
            cell, pins, bbox, ties = drawn[key]
            x = right + GROUP_GAP + bbox.right
            placed.append((cell, pins, bbox, ties, x, True))
            right = x - bbox.left
    return placed


# capacitor sizes with their Metal5 plates
def cap_size(name):
    return DEVICES[name][1] + 1.2, DEVICES[name][2] + 1.2


rows = [row_extent(row) for row in ROWS]

# bottom band: ibp_hold left of the spines, tr_cap right, the CMFB group beyond
bottom_caps = {}
x_left = -SPINE[1] - 0.9
width, height = cap_size("ibp_hold")
bottom_caps["ibp_hold"] = x_left - width
x_right = SPINE[1] + 0.9
bottom_caps["tr_cap"] = x_right
width, _ = cap_size("tr_cap")
cell, pins, bbox, ties = drawn[("cm_misc", "misc")]
rows[0] = [(cell, pins, bbox, ties, x_right + width + GROUP_GAP - bbox.left, False)]
band_bottom = max(cap_size(n)[1] for n in bottom_caps)

top_caps = {}
x = -SPINE[1] - 0.9
for name in TOP_CAPS:
    width, height = cap_size(name)
    top_caps[name] = x - width
    top_caps[partner(name)] = -x
    x -= width + CAP_GAP

# ==================================================================
# Tracks
# ==================================================================

ROW_NAMES = [row[0] for row in ROWS]
RAILS = {row[0]: row[1] for row in ROWS}


def global_pins(index):
    result = []
    for cell, pins, bbox, ties, xc, mirrored in rows[index]:
        for pin in pins:
            lo, hi = (xc - pin["hi"], xc - pin["lo"]) if mirrored else (xc + pin["lo"], xc + pin["hi"])
            item = dict(pin)
            item.update(lo=lo, hi=hi, row=ROW_NAMES[index], local=pin["y"])
            result.append(item)
    return result


PINS = [global_pins(i) for i in range(len(ROWS))]


def stackable(pin, rail):
    if pin["role"] in HEAVY:
        return pin["net"] == rail and pin["kind"] == "strap" and rail_overlap(pin)[1] - rail_overlap(pin)[0] > 0.6
    return pin["net"] == rail and pin["line"] in ("up", "down") and abs(pin["local"]) < RAIL_HALF \
        and (pin["kind"] == "lead" or pin["kind"] == "strap")


def rail_overlap(pin):
    """Part of a strap over its row's rail, in the rail's own y."""
    return (max(pin["local"] - pin["strap"] / 2, -RAIL_HALF + 0.25),
            min(pin["local"] + pin["strap"] / 2, RAIL_HALF - 0.25))


# Each net of a row gets a level above the rail; partners share a level when
# their spans do not meet. Shielded nets sit between supply tracks.
zone_nets = []
for index, row in enumerate(ROWS):
    rail = row[1]
    nets = []
    for pin in PINS[index]:
        if not stackable(pin, rail) and pin["net"] not in nets:
            nets.append(pin["net"])
    zone_nets.append(nets)

# capacitor terminals land in the nearest row that holds their net
CAP_LANDING = {}


def landing(name, net, downwards):
    """Nearest row that holds the net; the bottom band's capacitors block the lowest row from above."""
    order = list(range(len(ROWS)))[:0:-1] if downwards else list(range(1, len(ROWS)))
    for index in order:
        if net in zone_nets[index] or net == RAILS[ROW_NAMES[index]]:
            return index
    return order[-1]


for name in TOP_CAPS + [partner(n) for n in TOP_CAPS]:
    for net in DEVICES[name][4].split():
        CAP_LANDING[(name, net)] = landing(name, net, True)
for name in bottom_caps:
    for net in DEVICES[name][4].split():
        CAP_LANDING[(name, net)] = landing(name, net, False)
for (name, net), index in CAP_LANDING.items():
    if net not in zone_nets[index]:
        zone_nets[index].append(net)

# Nets of the bottom band change risers in the sinks row, so that their long
# risers stand near the axis and not beside the capacitor leads of one half.
for net in zone_nets[0]:
    if net not in ("vdd", "vss") and any(net in zone_nets[i] for i in range(2, len(ROWS))):
        if net not in zone_nets[1]:
            zone_nets[1].append(net)

# risers between rows for every net in more than one row
RISER_NETS = {}
for index, nets in enumerate(zone_nets):
    for net in nets:
        if net not in ("vdd", "vss"):
            RISER_NETS.setdefault(net, []).append(index)
RISER_NETS = {net: rows_ for net, rows_ in RISER_NETS.items() if len(rows_) > 1}


def levels_for(index):
    rail = ROWS[index][1]
    nets = [n for n in zone_nets[index] if n != rail]
    done, shielded, plain = set(), [], []
    for net in nets:
        if net in done:
            continue
        mate = partner(net)
        pair = [net, mate] if mate != net and mate in nets else [net]
        done.update(pair)
        if len(pair) == 2:
            lows = [min(p["lo"] for p in PINS[index] if p["net"] == n) if any(p["net"] == n for p in PINS[index]) else 0 for n in pair]
            highs = [max(p["hi"] for p in PINS[index] if p["net"] == n) if any(p["net"] == n for p in PINS[index]) else 0 for n in pair]
            crosses = any(lo < 0 < hi for lo, hi in zip(lows, highs)) or net in PORT_ROW and PORT_ROW[net] == ROW_NAMES[index] and False
            entry = [pair] if not crosses else [[pair[0]], [pair[1]]]
        else:
            entry = [pair]
        (shielded if net in SHIELDED else plain).extend(entry)
    levels = [[rail]]
    for item in shielded:
        levels.append(item)
        levels.append([rail])
    levels += plain
    return levels


LEVELS = [levels_for(i) for i in range(len(ROWS))]

# ==================================================================
# Heights
# ==================================================================

ZONE_LOW = RAIL_HALF + 0.7
rail_y = []
y = 0.0
for index, placed in enumerate(rows):
    below = min(b.bottom for _, _, b, _, _, _ in placed)
    above = max(b.top for _, _, b, _, _, _ in placed)
    zone_top = ZONE_LOW + (len(LEVELS[index]) - 1) * PITCH + TRACK / 2 + 0.6
    if index == 0:
        base = -below
        rail_y.append(base)
        y = max(base + max(above, zone_top), band_bottom)
    else:
        base = y + ROW_GAP - below
        rail_y.append(base)
        y = base + max(above, zone_top)
bottom_band_y = 0.0
top_caps_y = y + ROW_GAP
cell_top = top_caps_y + max(cap_size(n)[1] for n in TOP_CAPS) - 0.6


def track_y(index, net):
    for level, nets in enumerate(LEVELS[index]):
        if net in nets:
            return rail_y[index] + ZONE_LOW + level * PITCH
    raise KeyError("%s has no track in row %s" % (net, ROW_NAMES[index]))


for index, placed in enumerate(rows):
    for cell, pins, bbox, ties, xc, mirrored in placed:
        trans = pya.DTrans(pya.DTrans.M90 if mirrored else pya.DTrans.R0, pya.DVector(xc, rail_y[index]))
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))
for pins, base in zip(PINS, rail_y):
    for pin in pins:
        pin["y"] += base

# ==================================================================
# Claims
# ==================================================================


class Claims:
    def __init__(self, space):
        self.boxes = []
        self.space = space

    def free(self, x1, y1, x2, y2, net=None):
        s = self.space
        for a in self.boxes:
            if net is not None and a[4] == net:
                continue
            if x1 < a[2] + s and x2 > a[0] - s and y1 < a[3] + s and y2 > a[1] - s:
                return False
        return True

    def add(self, x1, y1, x2, y2, net=None):
        self.boxes.append((x1, y1, x2, y2, net))


def choose(claims, lo, hi, prefer, half, y1, y2, mirror=False, nets=(None, None)):
    """Nearest free x to prefer within lo..hi for a wire of half-width half."""
    steps = int((hi - lo) / 0.05) + 1
    prefer = round(prefer / 0.05) * 0.05
    candidates = sorted({round(min(hi, max(lo, prefer)) + k * 0.05 * sign, 3)
                         for k in range(steps + 1) for sign in (1, -1)},
                        key=lambda x: abs(x - prefer))
    for x in candidates:
        if x < lo - 1e-6 or x > hi + 1e-6:
            continue
        if not claims.free(x - half, y1, x + half, y2, nets[0]):
            continue
        if mirror and not claims.free(-x - half, y1, -x + half, y2, nets[1]):
            continue
        return x
    raise ValueError("no room between %.2f and %.2f at y %.2f" % (lo, hi, y1))


M3 = [Claims(0.22) for _ in ROWS]
M5 = Claims(0.65)

# spines and capacitor plates
CELL_BOTTOM = 0.0
M5.add(-SPINE[1], CELL_BOTTOM, SPINE[1], cell_top)
for name, x0 in list(bottom_caps.items()):
    width, height = cap_size(name)
    M5.add(x0, bottom_band_y, x0 + width, bottom_band_y + height)
for name, x0 in top_caps.items():
    width, height = cap_size(name)
    M5.add(x0, top_caps_y, x0 + width, top_caps_y + height)

# Rails stay clear of the capacitor leads that cross a row, so that the
# leads of partner capacitors see the same wiring below them.
for name, x0 in list(top_caps.items()) + list(bottom_caps.items()):
    width = DEVICES[name][1]
    left = x0 + 0.6
    mirrored = left > 0 and name in [partner(n) for n in TOP_CAPS]
    downwards = name in top_caps
    for net, share in zip(DEVICES[name][4].split(), lead_shares(name, mirrored)):
        x = grid(left + share * width)
        landing_row = CAP_LANDING[(name, net)]
        for index in range(len(ROWS)):
            if (index > landing_row) if downwards else (0 < index < landing_row):
                M3[index].add(x - 0.25, rail_y[index] - 20, x + 0.25, rail_y[index] + 40)

# ==================================================================
# Supply stacks
# ==================================================================

for index, placed in enumerate(rows):
    rail = ROWS[index][1]
    for cell, pins, bbox, ties, xc, mirrored in placed:
        for net, xs, ys in ties:
            if net != rail:
                continue
            x = xc - xs if mirrored else xc + xs
            y = rail_y[index] + ys
            stack(top, x, y, 1, 4)
            square(top, "m3", x, y, PAD)
            M3[index].add(x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    for pin in PINS[index]:
        if not stackable(pin, rail):
            continue
        pin["done"] = True
        if pin["kind"] == "lead":
            x, y = pin["lo"], pin["y"]
            square(top, "v2", x, y, VIA)
            square(top, "m3", x, y, PAD)
            square(top, "v3", x, y, VIA)
            M3[index].add(x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
            continue
        strap = pin["strap"]
        if pin["role"] in HEAVY:
            # one Metal3 plate with Via2 and Via3 arrays over the rail
            low, high = rail_overlap(pin)
            via_rows = min(3, int((high - low - 0.19) / VIA_PITCH) + 1)
            via_columns = int((pin["hi"] - pin["lo"] - 0.19) / VIA_PITCH) + 1
            x0 = (pin["lo"] + pin["hi"]) / 2 - (via_columns - 1) * VIA_PITCH / 2
            y0 = rail_y[index] + (low + high) / 2 - (via_rows - 1) * VIA_PITCH / 2
            y1 = y0 + (via_rows - 1) * VIA_PITCH
            box(top, "m3", pin["lo"] - 0.1, y0 - 0.2, pin["hi"] + 0.1, y1 + 0.2)
            for i in range(via_columns):
                for j in range(via_rows):
                    square(top, "v2", x0 + i * VIA_PITCH, y0 + j * VIA_PITCH, VIA)
                    square(top, "v3", x0 + i * VIA_PITCH, y0 + j * VIA_PITCH, VIA)
            M3[index].add(pin["lo"] - 0.1, y0 - 0.2, pin["hi"] + 0.1, y1 + 0.2)
            continue
        fingers = DEVICES[pin["role"]][3] // PARTS[pin["role"]]
        length = pin["hi"] - pin["lo"] - 0.9
        count = max(1, min(int(length / STACK_PITCH) + 1, (fingers + 2) // 2))
        step = length / (count - 1) if count > 1 else 0
        start = (pin["lo"] + pin["hi"]) / 2 - step * (count - 1) / 2
        STACK_STEP = step
        vias = max(1, int((strap - 0.29) / 0.41) + 1)
        for k in range(count):
            x = start + k * STACK_STEP
            box(top, "m3", x - PAD / 2, pin["y"] - strap / 2, x + PAD / 2, pin["y"] + strap / 2)
            for v in range(vias):
                yv = pin["y"] + (v - (vias - 1) / 2) * 0.41
                square(top, "v2", x, yv, VIA)
                square(top, "v3", x, yv, VIA)
            M3[index].add(x - PAD / 2, pin["y"] - strap / 2, x + PAD / 2, pin["y"] + strap / 2)

# ==================================================================
# Rails from pins to tracks
# ==================================================================

SPANS = [{} for _ in ROWS]


def reach(index, net, x):
    SPANS[index].setdefault(net, []).append(x)


def via_column(pin):
    """Heights of the Via2 column on a heavy drain strap, or only the pin's."""
    if pin["role"] not in HEAVY or pin["kind"] != "strap":
        return [pin["y"]]
    count = int((pin["strap"] - 0.4 - VIA) / VIA_PITCH) + 1
    return [pin["y"] + (k - (count - 1) / 2) * VIA_PITCH for k in range(count)]


def draw_pin(index, pin, x):
    yt = track_y(index, pin["net"] if pin["net"] != ROWS[index][1] else ROWS[index][1])
    y = pin["y"]
    if pin["kind"] == "gate":
        stack(top, x, y, 1, 3)
    else:
        for yv in via_column(pin):
            square(top, "v2", x, yv, VIA)
    y1, y2 = min(via_column(pin) + [yt]) - 0.15, max(via_column(pin) + [yt]) + 0.15
    if y2 - y1 < 0.6:
        y1, y2 = (y1 + y2) / 2 - 0.3, (y1 + y2) / 2 + 0.3
    box(top, "m3", x - RAIL / 2, y1, x + RAIL / 2, y2)
    square(top, "v3", x, yt, VIA)
    M3[index].add(x - RAIL / 2, y1, x + RAIL / 2, y2)
    reach(index, pin["net"], x)


for index in range(len(ROWS)):
    pins = [p for p in PINS[index] if not p.get("done")]
    keys = {}
    for pin in pins:
        keys[(round(pin["y"], 2), round(pin["lo"], 2), round(pin["hi"], 2))] = pin
    pins.sort(key=lambda p: (round(p["hi"] - p["lo"], 1), (p["lo"] + p["hi"]) / 2, p["y"]))
    for pin in pins:
        if pin.get("done"):
            continue
        yt = track_y(index, pin["net"])
        y1, y2 = min(pin["y"], yt) - 0.15, max(pin["y"], yt) + 0.15
        if y2 - y1 < 0.6:
            y1, y2 = (y1 + y2) / 2 - 0.3, (y1 + y2) / 2 + 0.3
        mate = keys.get((round(pin["y"], 2), round(-pin["hi"], 2), round(-pin["lo"], 2)))
        if mate is not None and not mate.get("done") and mate is not pin and pin["lo"] + pin["hi"] > 0:
            pin, mate = mate, pin
            yt = track_y(index, pin["net"])
            y1, y2 = min(pin["y"], yt) - 0.15, max(pin["y"], yt) + 0.15
            if y2 - y1 < 0.6:
                y1, y2 = (y1 + y2) / 2 - 0.3, (y1 + y2) / 2 + 0.3
        if mate is pin or (mate is not None and mate.get("done")) or pin["hi"] >= 0:
            mate = None
        if mate is not None and abs(track_y(index, mate["net"]) - yt) > 1e-6:
            mate = None
        # several rails on a heavy drain strap, one on any other pin
        count = 1
        if len(via_column(pin)) > 1:
            count = int((pin["hi"] - pin["lo"] - 0.4) / HEAVY_RAIL_PITCH) + 1
            y1, y2 = min(via_column(pin) + [yt]) - 0.15, max(via_column(pin) + [yt]) + 0.15
        step = (pin["hi"] - pin["lo"]) / count
        for k in range(count):
            prefer = pin["lo"] + step * (k + 0.5)
            try:
                x = choose(M3[index], pin["lo"], pin["hi"], prefer, RAIL / 2 + 0.07, y1, y2, mate is not None)
            except ValueError:
                raise ValueError("%s %s of %s in row %s" % (pin["net"], pin["kind"], pin["role"], ROW_NAMES[index]))
            draw_pin(index, pin, x)
            if mate is not None:
                draw_pin(index, mate, -x)
        pin["done"] = True
        if mate is not None:
            mate["done"] = True

# ==================================================================
# Risers
# ==================================================================

VIA4 = []


RISER_LOG = []


def riser(x, y1, y2, net, width=RISER):
    RISER_LOG.append((net, x, y1, y2))
    box(top, "m5", x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))
    keep = KEEP if net in SHIELDED or net in NOISY else 0.0
    M5.add(x - width / 2 - keep, min(y1, y2), x + width / 2 + keep, max(y1, y2), net)


def side(net):
    """-1 for the left partner of a pair, 1 for the right one."""
    mate = partner(net)
    if mate == net:
        return 0
    return -1 if pin_centres(net) < pin_centres(mate) or (pin_centres(net) == pin_centres(mate) and net < mate) else 1


def pin_centres(net):
    xs = []
    for pins in PINS:
        xs += [(p["lo"] + p["hi"]) / 2 for p in pins if p["net"] == net]
    return sum(xs) / len(xs) if xs else 0.0


# ==================================================================
# Capacitors
# ==================================================================


def draw_cap(name, x0, y0, downwards):
    plus, minus = DEVICES[name][4].split()
    width, height = DEVICES[name][1], DEVICES[name][2]
    pcell = ly.create_cell("cmim", "SG13_dev", {"w": um(width), "l": um(height)})
    top.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(pya.DVector(x0 + 0.6, y0 + 0.6))))
    left = x0 + 0.6
    mirrored = left > 0 and name in [partner(n) for n in TOP_CAPS]
    share_top, share_bottom = lead_shares(name, mirrored)
    xt = grid(left + share_top * width)
    xb = grid(left + share_bottom * width)
    if downwards:
        edge = y0 + 0.6
        box(top, "tm1", xt - 1.0, edge + 1.0, xt + 1.0, edge - 3.4)
        square(top, "tv1", xt, edge - 2.6, 0.42)
        box(top, "m5", xt - 0.6, edge - 3.2, xt + 0.6, edge - 2.0)
        start_t, start_b = edge - 2.0, edge - 0.6
    else:
        edge = y0 + 0.6 + height
        box(top, "tm1", xt - 1.0, edge - 1.0, xt + 1.0, edge + 3.4)
        square(top, "tv1", xt, edge + 2.6, 0.42)
        box(top, "m5", xt - 0.6, edge + 2.0, xt + 0.6, edge + 3.2)
        start_t, start_b = edge + 2.0, edge + 0.6
    for net, xr, start in ((plus, xt, start_t), (minus, xb, start_b)):
        index = CAP_LANDING[(name, net)]
        yt = track_y(index, net) if net != ROWS[index][1] else track_y(index, net)
        riser(xr, start, yt + (-0.3 if downwards else 0.3), net)
        VIA4.append((xr, yt))
        reach(index, net, xr)


for name, x0 in top_caps.items():
    draw_cap(name, x0, top_caps_y - 0.6, True)
for name, x0 in bottom_caps.items():
    draw_cap(name, x0, bottom_band_y, False)

done = set()
for net in sorted(RISER_NETS, key=lambda n: (partner(n) == n, n)):
    if net in done:
        continue
    indices = RISER_NETS[net]
    if partner(net) == net and 0 in indices:
        upper = [i for i in indices if i > 0]
        ys = [track_y(i, net) for i in upper] if len(upper) > 1 else []
    else:
        upper = indices
        ys = [track_y(i, net) for i in indices]
    mate = partner(net)
    paired = mate != net and mate in RISER_NETS and RISER_NETS[mate] == indices
    prefer = pin_centres(net)
    if paired and prefer > 0:
        net, mate = mate, net
        prefer = pin_centres(net)
    if not ys:
        pass
    elif paired:
        prefer = min(prefer, -SPINE[1] - 1.5)
        # a wide riser may meet its own net's capacitor lead
        half = WIDE_RISERS.get(net, RISER) / 2 + (KEEP if net in SHIELDED else 0.0)
        own = (net, mate) if net in WIDE_RISERS else (None, None)
        x = choose(M5, -200, -SPINE[1] - 0.5, prefer, half, min(ys) - 0.3, max(ys) + 0.3, True, own)
    else:
        # shared nets rise beside the supply strips on the axis
        half = RISER / 2 + (KEEP if net in SHIELDED else 0.0)
        x = choose(M5, -200, 200, 0.0, half, min(ys) - 0.3, max(ys) + 0.3)
    for one, sign in ((net, 1), (mate, -1)) if paired else ((net, 1),):
        if not ys:
            break
        width = WIDE_RISERS.get(one, RISER)
        riser(sign * x, min(ys) - 0.3, max(ys) + 0.3, one, width)
        columns = int((width - 0.2 - VIA) / VIA_PITCH) + 1
        for i in upper:
            for k in range(columns):
                xv = sign * x + (k - (columns - 1) / 2) * VIA_PITCH
                VIA4.append((xv, track_y(i, one)))
                reach(i, one, xv)
        done.add(one)
    if not paired and 0 in indices:
        # short riser from the bottom band into the sinks row
        low = [p for p in PINS[0] if p["net"] == net]
        near = sum((p["lo"] + p["hi"]) / 2 for p in low) / len(low)
        y0, y1 = track_y(0, net), track_y(1, net)
        x = choose(M5, -200, 200, near, RISER / 2 + (KEEP if net in NOISY else 0.0), y0 - 0.3, y1 + 0.3)
        riser(x, y0 - 0.3, y1 + 0.3, net)
        for i in (0, 1):
            VIA4.append((x, track_y(i, net)))
            reach(i, net, x)

# ==================================================================
# Tracks, rails, spines
# ==================================================================

EDGE = max(max(abs(b.left + xc) if not m else abs(xc - b.left), abs(b.right + xc) if not m else abs(xc - b.right))
           for placed in rows for _, _, b, _, xc, m in placed)
EDGE = max([EDGE] + [abs(x0) for x0 in top_caps.values()] + [abs(x0) for x0 in bottom_caps.values()]
           + [abs(x0 + cap_size(n)[0]) for n, x0 in list(top_caps.items()) + list(bottom_caps.items())]) + 1.0

EDGE = max([EDGE] + [abs(x) + 0.8 for spans in SPANS for xs in spans.values() for x in xs])
SPINE_X = {net: [(a + b) / 2 for a, b in strips] for net, strips in STRIPS.items()}
LABELS = []

# The vss strips end above the highest vss rail or track, and vdd takes the
# whole spine from there to the top edge.
VSS_TOP = max([rail_y[i] for i in range(len(ROWS)) if ROWS[i][1] == "vss"]
              + [rail_y[i] + ZONE_LOW + level * PITCH for i in range(len(ROWS))
                 for level, nets in enumerate(LEVELS[i]) if "vss" in nets]) + RAIL_HALF
VDD_BOTTOM = VSS_TOP + 0.6


def spine_xs(net, y):
    """Spine strips that a supply's vias may land on at height y."""
    if net == "vdd" and y - RAIL_HALF > VDD_BOTTOM:
        return SPINE_X["vdd"] + SPINE_X["vss"]
    return SPINE_X[net]


for index, placed in enumerate(rows):
    rail = ROWS[index][1]
    xs = [xc + b.left if not m else xc - b.right for _, _, b, _, xc, m in placed]
    xe = [xc + b.right if not m else xc - b.left for _, _, b, _, xc, m in placed]
    row_lo, row_hi = min(xs + [-SPINE[1]]) , max(xe + [SPINE[1]])
    yr = rail_y[index]
    box(top, "m4", row_lo, yr - RAIL_HALF, row_hi, yr + RAIL_HALF)
    for xs_ in spine_xs(rail, yr):
        for vx in range(2):
            for vy in range(6):
                square(top, "v4", xs_ - 0.25 + vx * 0.5, yr - 1.25 + vy * 0.5, VIA)
    spans = SPANS[index]

    def points(net):
        found = list(spans.get(net, []))
        if net in ("vdd", "vss"):
            found += SPINE_X[net]
        if PORT_ROW.get(net) == ROW_NAMES[index]:
            mate = partner(net)
            if mate == net:
                found += [-EDGE, EDGE]
            else:
                found.append(-EDGE if side(net) < 0 else EDGE)
        return found

    for level, nets in enumerate(LEVELS[index]):
        y = yr + ZONE_LOW + level * PITCH
        if nets == [rail]:
            box(top, "m4", row_lo, y - TRACK / 2, row_hi, y + TRACK / 2)
            VIA4.extend((x, y) for x in spine_xs(rail, yr))
            continue
        for net in nets:
            if net in ("vdd", "vss"):
                VIA4.extend((x, y) for x in SPINE_X[net])
            own = points(net)
            mate = partner(net)
            if mate != net and any(mate in lv for lv in LEVELS[index]):
                # partners run the same length, mirrored
                both = own + [-x for x in points(mate)]
                lo, hi = min(both) - 0.3, max(both) + 0.3
            else:
                lo, hi = min(own) - 0.3, max(own) + 0.3
            if len(nets) == 2 and hi > 0 and lo < 0:
                raise ValueError("%s and %s meet on one track: %s %s" % (nets[0], nets[1], points(nets[0]), points(nets[1])))
            lo, hi = max(lo, -EDGE), min(hi, EDGE)
            if PORT_ROW.get(net) == ROW_NAMES[index]:
                LABELS.append((net, "m4", lo if lo <= -EDGE + 1e-6 else hi - 0.3, y))
            box(top, "m4", lo, y - TRACK / 2, hi, y + TRACK / 2)

# vdd strips from the bottom edge to the top edge
for x1, x2 in STRIPS["vdd"]:
    box(top, "m5", x1, CELL_BOTTOM, x2, cell_top)
box(top, "m5", -SPINE[1], VDD_BOTTOM, SPINE[1], cell_top)

# The vss strips carried 2.1 mA down 100 um of Metal5, 10 mV before any
# device. A TopMetal1 strap over the spine feeds them along their length.
for x1, x2 in STRIPS["vss"]:
    box(top, "m5", x1, CELL_BOTTOM, x2, VSS_TOP)
    count = int((VSS_TOP - CELL_BOTTOM - 1.0) / (2 * TOP_VIA)) + 1
    for k in range(count):
        xv = TOP_VIA_X if x1 > 0 else -TOP_VIA_X
        square(top, "tv1", xv, CELL_BOTTOM + 0.5 + TOP_VIA / 2 + k * 2 * TOP_VIA, TOP_VIA)
box(top, "tm1", -TOP_STRAP, CELL_BOTTOM, TOP_STRAP, cell_top)

# vdd on Metal5 and vss on TopMetal1 at the top edge, on the axis
LABELS.append(("vdd", "m5", 0.0, cell_top - 1.0))
LABELS.append(("vss", "tm1", 0.0, cell_top - 1.0))

for x, y in VIA4:
    square(top, "v4", x, y, VIA)

# ==================================================================
# Labels
# ==================================================================

for net, layer, x, y in LABELS:
    if layer == "tm1":
        box(top, "tm1pin", x - 0.8, y - 0.8, x + 0.8, y + 0.8)
        top.shapes(L["tm1text"]).insert(pya.DText(net, pya.DTrans(pya.DVector(x, y))))
        top.shapes(L["tm1pin"]).insert(pya.DText(net, pya.DTrans(pya.DVector(x, y))))
    elif layer == "m4":
        box(top, "m4pin", x, y - TRACK / 2, x + 0.3, y + TRACK / 2)
        top.shapes(L["m4text"]).insert(pya.DText(net, pya.DTrans(pya.DVector(x + 0.15, y))))
        top.shapes(L["m4pin"]).insert(pya.DText(net, pya.DTrans(pya.DVector(x + 0.15, y))))
    else:
        box(top, "m5pin", x - 0.6, y - 0.3, x + 0.6, y + 0.3)
        top.shapes(L["m5text"]).insert(pya.DText(net, pya.DTrans(pya.DVector(x, y))))
        top.shapes(L["m5pin"]).insert(pya.DText(net, pya.DTrans(pya.DVector(x, y))))

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
bbox = top.dbbox()
print("wrote %s, %.1f by %.1f um, %.0f um2" % (OUT, bbox.width(), bbox.height(), bbox.width() * bbox.height()))
