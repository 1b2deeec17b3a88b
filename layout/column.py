# Drawn column: 16 bitcells above the NBL write driver, the RBL precharge and the read ground footer.
# Run as: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/column.py [-rd out=FILE]
import os

import pya

OUT = globals().get("out") or "build/layout/column.gds"

LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "poly": (5, 0), "cont": (6, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25)}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
text_layer = {name: layout.layer(*number) for name, number in TEXT.items()}


def nm(value):
    """Database units on the kit's 5 nm grid."""
    return 5 * int(round(value * 200))


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(cell, name, x, y, width, height=None):
    height = width if height is None else height
    rect(cell, name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(cell, metal, text, x, y):
    cell.shapes(text_layer[metal]).insert(pya.Text(text, pya.Trans(nm(x), nm(y))))


# via stacks
# Lines are 0.2 um wide, so a 0.19 um via sits in a crossing with 5 nm at its sides and
# 50 nm past the line's end. Lone landings get pads big enough for the minimum areas.
def via1(cell, x, y, pad1=True, pad2=False):
    square(cell, "via1", x, y, 0.19)
    if pad1:
        square(cell, "m1", x, y, 0.26, 0.35)
    if pad2:
        square(cell, "m2", x, y, 0.4)


def via2(cell, x, y, pad2=False, pad3=False):
    square(cell, "via2", x, y, 0.19)
    if pad2:
        square(cell, "m2", x, y, 0.4)
    if pad3:
        square(cell, "m3", x, y, 0.4)


def via3(cell, x, y, pad3=False):
    square(cell, "via3", x, y, 0.19)
    if pad3:
        square(cell, "m3", x, y, 0.4)


def gate_contact(cell, x, y):
    """Poly landing with a contact and a Via1 stacked on it."""
    square(cell, "poly", x, y, 0.3)
    square(cell, "cont", x, y, 0.16)
    square(cell, "m1", x, y, 0.3, 0.34)
    square(cell, "via1", x, y, 0.19)


def poly_contact(cell, x, y):
    square(cell, "poly", x, y, 0.3)
    square(cell, "cont", x, y, 0.16)
    square(cell, "m1", x, y, 0.31)


def vline(cell, name, x, y1, y2, width=0.2):
    rect(cell, name, x - width / 2, y1, x + width / 2, y2)


def hline(cell, name, y, x1, x2, width=0.2):
    rect(cell, name, x1, y - width / 2, x2, y + width / 2)


# kit devices
devices = {}


def device(kind, w, l, ng=1):
    """One SG13_dev PCell variant: (cell, strip centres, finger centres, right, top, poly bottom, strip top)."""
    key = (kind, w, l, ng)
    if key not in devices:
        cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng})
        strips = sorted((box.center().x / 1000, box) for box in
                        (poly.bbox() for poly in pya.Region(cell.begin_shapes_rec(layer["m1"])).each_merged()))
        gates = sorted(box.center().x / 1000 for box in
                       (poly.bbox() for poly in pya.Region(cell.begin_shapes_rec(layer["poly"])).each_merged()))
        active = pya.Region(cell.begin_shapes_rec(layer["activ"])).bbox()
        poly = pya.Region(cell.begin_shapes_rec(layer["poly"])).bbox()
        devices[key] = (cell, [x for x, _ in strips], gates, active.right / 1000, active.top / 1000,
                        poly.bottom / 1000, strips[0][1].top / 1000)
    return devices[key]


def place(cell, kind, w, l, x, y, ng=1):
    pcell = device(kind, w, l, ng)
    cell.insert(pya.CellInstArray(pcell[0].cell_index(), pya.Trans(nm(x), nm(y))))
    return pcell


# bitcell
# Every cell has the same orientation, so the sixteen read stacks are drawn alike. Bitlines and
# the read ground run on Metal4, wordlines on Metal3, and each cell has its own substrate and
# well ties.
CELL_HEIGHT = 4.6
CELL_WIDTH = 10.8
X_WBL, X_WBLB, X_RBL = 0.85, 4.0, 9.8
X_RVSS = 6.9
X_VDD, X_VSS = 0.2, 10.4
Y_WWL, Y_RWL = 0.85, 0.3


def draw_bitcell():
    cell = layout.create_cell("bitcell")
    x0, yn, yp = 1.3, 1.3, 3.0
    y_q, y_qb = 2.15, 2.65

    # latch and write access on one diffusion: WBL | WWL | q | qb | VSS | q | qb | WWL | WBLB
    for k in range(4):
        place(cell, "nmos", 0.3, 0.13, x0 + 0.51 * k, yn)
    # pull-ups: q | qb | VDD | q | qb
    xp = x0 + 0.4
    place(cell, "pmos", 0.15, 0.18, xp, yp)
    place(cell, "pmos", 0.15, 0.18, xp + 0.62, yp)
    # read stack: RVSS | q | read, read | RWL | RBL
    x_read, x_access = 4.6, 8.58
    place(cell, "nmos", 0.4, 3.0, x_read, yn)
    place(cell, "nmos", 0.3, 0.13, x_access, yn)

    # gate bridges from each pull-down to its pull-up
    rect(cell, "poly", x0 + 0.77, yn + 0.48, x0 + 0.98, yp - 0.105)
    rect(cell, "poly", x0 + 1.36, yn + 0.48, x0 + 1.57, yp - 0.105)
    poly_contact(cell, x0 + 0.875, y_qb)
    poly_contact(cell, x0 + 1.465, y_q)

    # q: pull-down drain up to its track, then on to the gates it drives
    rect(cell, "m1", x0 + 0.58, yn + 0.3, x0 + 0.74, y_q)
    q_end = x_read + 1.84
    hline(cell, "m1", y_q, xp + 0.15 - 0.145, q_end + 0.155, 0.29)
    rect(cell, "poly", q_end - 0.15, yn + 0.58, q_end + 0.15, y_q)
    poly_contact(cell, q_end, y_q)
    # pull-up drain of q reaches the track on Metal2
    via1(cell, xp + 0.15, yp + 0.2)
    via1(cell, xp + 0.15, y_q, pad1=False)
    vline(cell, "m2", xp + 0.15, y_q - 0.145, yp + 0.345)

    # qb: pull-up drain down to its track, pull-down drain up to it on Metal2
    rect(cell, "m1", xp + 1.31, y_qb, xp + 1.47, yp + 0.28)
    hline(cell, "m1", y_qb, x0 + 0.725, xp + 1.47, 0.29)
    via1(cell, x0 + 1.68, yn + 0.2)
    via1(cell, x0 + 1.68, y_qb, pad1=False)
    vline(cell, "m2", x0 + 1.68, yn + 0.2 - 0.145, y_qb + 0.145)

    # read node between the two read devices
    hline(cell, "m1", yn + 0.2, x_read + 3.53, x_access + 0.15)

    # bitlines: Metal1 stubs from the outer drains, up to Metal4 lines away from the supply straps
    hline(cell, "m1", yn + 0.15, X_WBL - 0.145, x0 + 0.23)
    hline(cell, "m1", yn + 0.15, x0 + 2.11, X_WBLB + 0.145)
    hline(cell, "m1", yn + 0.15, x_access + 0.58, X_RBL + 0.145)
    for x in (X_WBL, X_WBLB, X_RBL):
        via1(cell, x, yn + 0.15, pad2=True)
        via2(cell, x, yn + 0.15, pad3=True)
        via3(cell, x, yn + 0.15)
        vline(cell, "m4", x, 0, CELL_HEIGHT)

    # read ground
    # The line keeps well away from WBLB. Next to it, it added 9 fF to that bitline and cost
    # 14 mV of NBL undershoot.
    via1(cell, x_read + 0.15, yn + 0.2)
    hline(cell, "m2", yn + 0.2, x_read + 0.005, X_RVSS + 0.145)
    via2(cell, X_RVSS, yn + 0.2, pad3=True)
    via3(cell, X_RVSS, yn + 0.2)
    vline(cell, "m4", X_RVSS, 0, CELL_HEIGHT)

    # wordlines: gate contacts under the row, Metal3 across the cell
    for x in (x0 + 0.405, x0 + 1.935):
        rect(cell, "poly", x - 0.065, Y_WWL, x + 0.065, yn)
        gate_contact(cell, x, Y_WWL)
        via2(cell, x, Y_WWL, pad2=True)
    x = x_access + 0.405
    rect(cell, "poly", x - 0.065, Y_WWL, x + 0.065, yn)
    gate_contact(cell, x, Y_WWL)
    vline(cell, "m2", x, Y_RWL - 0.145, Y_WWL + 0.145)
    via2(cell, x, Y_RWL)
    hline(cell, "m3", Y_WWL, 0, CELL_WIDTH)
    hline(cell, "m3", Y_RWL, 0, CELL_WIDTH)

    # supplies: rails on Metal1, straps on Metal2
    hline(cell, "m1", 0.3, 0.05, CELL_WIDTH - 0.05, 0.4)
    hline(cell, "m1", 4.0, 0.05, CELL_WIDTH - 0.05, 0.4)
    vline(cell, "m2", X_VDD, 0, CELL_HEIGHT, 0.3)
    vline(cell, "m2", X_VSS, 0, CELL_HEIGHT, 0.3)
    via1(cell, X_VDD, 4.0)
    via1(cell, X_VSS, 0.3)
    rect(cell, "m1", x0 + 1.09, 0.3, x0 + 1.25, yn + 0.1)
    rect(cell, "m1", xp + 0.69, yp + 0.1, xp + 0.85, 4.0)

    # ties
    for x in (2.3, 6.3, 9.0):
        tie(cell, x, 0.3, substrate=True)
    tie(cell, 2.6, 4.0, substrate=False)
    rect(cell, "nwell", 1.2, 2.4, 3.8, 4.4)
    return cell


def tie(cell, x, y, substrate):
    """A 1 um tap under a rail with two contacts; substrate ties get pSD."""
    rect(cell, "activ", x - 0.5, y - 0.15, x + 0.5, y + 0.15)
    for dx in (-0.25, 0.25):
        square(cell, "cont", x + dx, y, 0.16)
    if substrate:
        rect(cell, "psd", x - 0.53, y - 0.18, x + 0.53, y + 0.18)


# write driver and precharge
# Each row has its gate contacts below it and its drains above it. Every terminal goes on
# Metal2 to a Metal3 track of its net, and every net has one Metal4 spine, so no two wires cross
# on the same metal. Supply terminals go straight up on Metal1 to the row's rail.
PITCH = 0.42
SPINES = {"WBL": X_WBL, "WBLB": X_WBLB, "RBL": X_RBL}
# BST, bstb and boost have quiet neighbours, so no spine beside them moves against the boost edge.
# The capacitor lies over the boost spine, with NEG's landing three spines to its left. The spines
# step over the WBLB line.
for number, net in enumerate(["BST", "D", "bstb", "WEN", "db", "setb", "seta", "clrb", "clra", "set",
                              "clear", "neg", "NGND", "PREB", "boost"]):
    SPINES[net] = 1.3 + PITCH * number + (0.6 if 1.3 + PITCH * number > X_WBLB - 0.45 else 0)
# The footer rows lie above every spine but the bitlines', so their own spines reuse x positions
# from lower down. The read ground's spine carries on up as the array's RVSS line.
SPINES.update({"FOOT": 1.72, "foot": 3.4, "RVSS": X_RVSS})
SUPPLIES = {"VDD", "VSS"}

# (kind, w, l, ng, source, gate, drain), from the bottom up; the footer rows lie next to the array
ROWS = [
    ("nmos", [("nmos", 0.15, 0.13, 1, "VSS", "D", "db"), ("nmos", 0.3, 0.13, 1, "seta", "WEN", "setb"),
              ("nmos", 0.3, 0.13, 1, "VSS", "D", "seta"), ("nmos", 0.3, 0.13, 1, "clra", "WEN", "clrb"),
              ("nmos", 0.3, 0.13, 1, "VSS", "db", "clra"), ("nmos", 0.3, 0.13, 1, "VSS", "setb", "set"),
              ("nmos", 0.3, 0.13, 1, "VSS", "clrb", "clear")]),
    ("pmos", [("pmos", 0.3, 0.18, 1, "VDD", "D", "db"), ("pmos", 0.3, 0.13, 1, "VDD", "WEN", "setb"),
              ("pmos", 0.3, 0.13, 1, "VDD", "D", "setb"), ("pmos", 0.3, 0.13, 1, "VDD", "WEN", "clrb"),
              ("pmos", 0.3, 0.13, 1, "VDD", "db", "clrb"), ("pmos", 0.4, 0.18, 1, "VDD", "setb", "set"),
              ("pmos", 0.4, 0.18, 1, "VDD", "clrb", "clear")]),
    ("nmos", [("nmos", 1.0, 0.13, 1, "VSS", "bstb", "boost"), ("nmos", 1.0, 0.13, 1, "VSS", "NGND", "neg"),
              ("nmos", 0.3, 0.13, 1, "VSS", "BST", "bstb"), ("nmos", 1.0, 0.13, 1, "WBL", "clear", "neg"),
              ("nmos", 1.0, 0.13, 1, "WBLB", "set", "neg")]),
    ("pmos", [("pmos", 0.5, 0.13, 1, "VDD", "WEN", "WBL"), ("pmos", 0.5, 0.13, 1, "VDD", "WEN", "WBLB"),
              ("pmos", 0.15, 0.13, 1, "VDD", "WBLB", "WBL"), ("pmos", 0.15, 0.13, 1, "VDD", "WBL", "WBLB"),
              ("pmos", 0.8, 0.18, 1, "VDD", "BST", "bstb"), ("pmos", 8.0, 0.13, 4, "VDD", "PREB", "RBL"),
              ("pmos", 1.2, 0.13, 1, "VDD", "bstb", "boost")]),
    ("nmos", [("nmos", 12.0, 0.13, 4, "VSS", "FOOT", "foot"), ("nmos", 12.0, 0.13, 4, "foot", "FOOT", "RVSS")]),
    ("pmos", [("pmos", 0.3, 0.13, 1, "VDD", "FOOT", "RVSS")]),
]
GAP = 0.3
ROW_LEFT = 0.7


def draw_row(cell, kind, entries, bottom, reach):
    """One row of devices with its gate channel below and drain channel above; returns its top."""
    gate_nets = list(dict.fromkeys(entry[5] for entry in entries))
    drain_nets = list(dict.fromkeys(net for entry in entries for net in (entry[4], entry[6]) if net not in SUPPLIES))
    y_device = bottom + 0.3 + 0.9 + PITCH * (len(gate_nets) - 1)
    tallest = max(entry[1] / entry[3] for entry in entries)
    gate_track = {net: y_device - 0.9 - PITCH * n for n, net in enumerate(gate_nets)}
    drain_track = {net: y_device + tallest + 0.75 + PITCH * n for n, net in enumerate(drain_nets)}
    rail = y_device + tallest + 0.75 + PITCH * len(drain_nets) + 0.3
    supply = "VDD" if kind == "pmos" else "VSS"
    taps = {net: [] for net in gate_nets + drain_nets}

    x = ROW_LEFT
    for model, w, l, ng, source, gate, drain in entries:
        _, strips, gates, width, top, poly_bottom, strip_top = place(cell, model, w, l, x, y_device, ng)
        # fingers joined under the device, one contact for all
        y_contact = y_device - 0.45
        half = min(l, 0.3) / 2
        rect(cell, "poly", x + gates[0] - half, y_contact, x + gates[-1] + half, y_device + poly_bottom + 0.01)
        gate_contact(cell, x + gates[0], y_contact)
        taps[gate].append((x + gates[0], y_contact))
        for n, strip in enumerate(strips):
            net = source if n % 2 == 0 else drain
            if net in SUPPLIES:
                rect(cell, "m1", x + strip - 0.08, y_device + strip_top - 0.1, x + strip + 0.08, rail)
            else:
                y_via = y_device + top + 0.25
                rect(cell, "m1", x + strip - 0.08, y_device + strip_top - 0.1, x + strip + 0.08, y_via)
                via1(cell, x + strip, y_via)
                taps[net].append((x + strip, y_via))
        x += width + GAP

    for net, points in taps.items():
        for track in ({gate_track[net]} if net in gate_track else set()) | ({drain_track[net]} if net in drain_track else set()):
            ends = [SPINES[net]]
            for xt, yt in points:
                if (yt < y_device) == (track < y_device):
                    vline(cell, "m2", xt, min(yt, track) - 0.145, max(yt, track) + 0.145)
                    square(cell, "via2", xt, track, 0.19)
                    ends.append(xt)
            middle, length = (min(ends) + max(ends)) / 2, max(max(ends) - min(ends) + 0.29, 0.8)
            hline(cell, "m3", track, middle - length / 2, middle + length / 2)
            square(cell, "via3", SPINES[net], track, 0.19)
            reach.setdefault(net, []).append(track)

    # rail, ties and well
    hline(cell, "m1", rail, 0.05, CELL_WIDTH - 0.05, 0.4)
    via1(cell, X_VDD if supply == "VDD" else X_VSS, rail)
    for xt in (1.5, 4.5, 7.5):
        tie(cell, xt, rail, substrate=(kind == "nmos"))
    if kind == "pmos":
        # the well reaches the last tie, even in a short row
        rect(cell, "nwell", 0.4, y_device - 0.31, max(x - GAP, 8.0) + 0.31, rail + 0.45)
        rect(cell, "psd", ROW_LEFT - 0.18, y_device - 0.18, x - GAP + 0.18, y_device + tallest + 0.18)
    return rail + 0.65


def draw_column():
    column = layout.create_cell("column")
    reach = {}
    y, bottoms = 0.0, []
    for kind, entries in ROWS:
        bottoms.append(y)
        y = draw_row(column, kind, entries, y, reach)

    # boost capacitor over the pull-down row: top plate on NEG through TopMetal1
    landing_x, landing_y = SPINES["neg"], bottoms[2] + 3.9
    cap_x, cap_y = landing_x + 1.21, landing_y - 0.9
    cap = layout.create_cell("cmim", "SG13_dev", {"w": "1.8u", "l": "1.8u"})
    column.insert(pya.CellInstArray(cap.cell_index(), pya.Trans(nm(cap_x), nm(cap_y))))
    # TopMetal1 covers the MIM by 0.6 um on every side, so it has no edge near the MIM's
    rect(column, "tm1", landing_x - 0.82, cap_y - 0.6, cap_x + 2.4, cap_y + 2.4)
    square(column, "topvia1", landing_x, landing_y, 0.42)
    square(column, "m5", landing_x, landing_y, 0.62)
    square(column, "via4", SPINES["neg"], landing_y, 0.19)
    square(column, "via4", SPINES["boost"], landing_y, 0.19)
    reach["neg"].append(landing_y)
    reach["boost"].append(landing_y)

    # array above the driver
    array_bottom = y + 0.4
    bitcell = draw_bitcell()
    for row in range(16):
        column.insert(pya.CellInstArray(bitcell.cell_index(), pya.Trans(0, nm(array_bottom + row * CELL_HEIGHT))))
        label(column, "m3", f"WWL{row}", 0.5, array_bottom + row * CELL_HEIGHT + Y_WWL)
        label(column, "m3", f"RWL{row}", 0.5, array_bottom + row * CELL_HEIGHT + Y_RWL)
    top = array_bottom + 16 * CELL_HEIGHT

    # bitlines and read ground go on down as their spines
    for net in ("WBL", "WBLB", "RBL", "RVSS"):
        reach[net].append(array_bottom)
    for net, ys in reach.items():
        middle, length = (min(ys) + max(ys)) / 2, max(max(ys) - min(ys) + 0.29, 0.8)
        vline(column, "m4", SPINES[net], middle - length / 2, middle + length / 2)

    # supply straps through the driver
    # VDD stops short of the array, whose strap on the same line is VDDC.
    vline(column, "m2", X_VDD, 0, array_bottom - 0.5, 0.3)
    vline(column, "m2", X_VSS, 0, array_bottom, 0.3)

    # ports
    for net in ("D", "WEN", "NGND", "BST", "PREB", "FOOT"):
        label(column, "m4", net, SPINES[net], min(reach[net]))
    label(column, "m4", "RBL", X_RBL, top - 0.5)
    label(column, "m4", "RVSS", X_RVSS, top - 0.5)
    label(column, "m2", "VDDC", X_VDD, top - 0.5)
    label(column, "m2", "VDD", X_VDD, 0.5)
    label(column, "m2", "VSS", X_VSS, top - 0.5)
    return column


column = draw_column()
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
box = column.dbbox()
print(f"wrote {OUT}: column {box.width():.2f} x {box.height():.2f} um")
