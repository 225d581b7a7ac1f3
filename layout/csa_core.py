import os
import klayout.db as db

# GDS LAYERS
NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, MET1, VIA1, MET2, VIA2, MET3 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
NSDM, PSDM, NPC, URPM, POLYRES = (93, 44), (94, 20), (95, 20), (79, 20), (66, 13)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("csa_core")


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, text, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(db.DText(text, x, y))


def cuts(layer, x1, y1, x2, y2, size, pitch):
    columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    left = round(((x1 + x2 - (columns - 1) * pitch - size) / 2) / 0.005) * 0.005
    bottom = round(((y1 + y2 - (rows - 1) * pitch - size) / 2) / 0.005) * 0.005
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            box(layer, x, y, x + size, y + size)


def via1(x, y):
    box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    box(MET2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def drop(x, diff_y):
    """A source strip's foot on met1, down to the tap rail below."""
    cuts(MCON, x - 0.085, diff_y + 0.1, x + 0.085, diff_y + 1.0, 0.17, 0.5)
    box(MET1, x - 0.16, diff_y - 0.85, x + 0.16, diff_y + 1.0)


def via2(x, y):
    box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(MET2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box(MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def tap(x1, x2, y, implant):
    box(TAP, x1, y, x2, y + 0.5)
    box(implant, x1 - 0.125, y - 0.125, x2 + 0.125, y + 0.625)
    cuts(LICON, x1 + 0.05, y + 0.05, x2 - 0.05, y + 0.45, 0.17, 0.5)
    box(LI, x1, y + 0.08, x2, y + 0.42)
    cuts(MCON, x1 + 0.05, y + 0.05, x2 - 0.05, y + 0.45, 0.17, 0.5)
    box(MET1, x1, y, x2, y + 0.5)


# DEVICES
SD = 0.4  # source and drain width between gates


def transistor(x, y, w, l, fingers, implant, bar="top", strap=True, metal=True):
    """Fingers on one diffusion joined by a poly bar; returns the strip centres and the bar."""
    pitch = l + SD
    right = x + fingers * pitch + SD
    box(DIFF, x, y, right, y + w)
    box(implant, x - 0.125, y - 0.125, right + 0.125, y + w + 0.125)
    bar_y = (y + w + 0.3, y + w + 0.9) if bar == "top" else (y - 0.9, y - 0.3)
    for finger in range(fingers):
        gate = x + SD + finger * pitch
        box(POLY, gate, min(y - 0.13, bar_y[0]), gate + l, max(y + w + 0.13, bar_y[1]))
    bar_box = (x + SD - 0.2, bar_y[0], right - SD + 0.2, bar_y[1])
    box(POLY, *bar_box)
    box(NPC, *bar_box)
    cuts(LICON, bar_box[0] + 0.1, bar_y[0], bar_box[2] - 0.1, bar_y[1], 0.17, 0.5)
    box(LI, bar_box[0] + 0.05, bar_y[0] + 0.13, bar_box[2] - 0.05, bar_y[1] - 0.13)
    if strap:
        cuts(MCON, bar_box[0] + 0.1, bar_y[0], bar_box[2] - 0.1, bar_y[1], 0.17, 0.5)
        box(MET1, *bar_box)
    strips = [x + SD / 2 + index * pitch for index in range(fingers + 1)]
    for centre in strips:
        cuts(LICON, centre - 0.085, y + 0.1, centre + 0.085, y + w - 0.1, 0.17, 0.5)
        box(LI, centre - 0.125, y + 0.04, centre + 0.125, y + w - 0.04)
        if metal:
            cuts(MCON, centre - 0.085, y + 0.1, centre + 0.085, y + w - 0.1, 0.17, 0.5)
            box(MET1, centre - 0.16, y, centre + 0.16, y + w)
    return strips, bar_box


def resistor(x, top_y, w, l):
    """A straight res_xhigh_po with the heads of the kit's generator; returns the bottom and top pads."""
    # Lengths off the 5 nm grid (11.666 um) are drawn to the nearest grid point, which
    # moves the value by less than 0.1 %.
    head = 2.08
    bottom_y = top_y - round(l / 0.005) * 0.005 - 2 * head
    box(POLY, x - w / 2, bottom_y, x + w / 2, top_y)
    box(POLYRES, x - w / 2, bottom_y + head, x + w / 2, top_y - head)
    box(PSDM, x - w / 2 - 0.11, bottom_y - 0.11, x + w / 2 + 0.11, top_y + 0.11)
    half = max(w / 2 + 0.2, 0.635)  # urpm is at least 1.27 um wide
    box(URPM, x - half, bottom_y - 0.2, x + half, top_y + 0.2)
    box(NPC, x - w / 2 - 0.095, bottom_y - 0.095, x + w / 2 + 0.095, top_y + 0.095)
    slots = int((w - 0.59) / 0.71 + 1e-6) + 1
    pads = []
    for inner, sign in ((bottom_y + head, -1), (top_y - head, 1)):
        for slot in range(slots):
            centre = x + (slot - (slots - 1) / 2) * 0.71
            box(LICON, centre - 0.095, inner, centre + 0.095, inner + sign * 2.0)
        box(LI, x - w / 2, inner - sign * 0.08, x + w / 2, inner + sign * head)
        ends = (inner + sign * 0.01, inner + sign * (head - 0.1))
        cuts(MCON, x - w / 2 + 0.08, min(ends), x + w / 2 - 0.08, max(ends), 0.17, 0.36)
        pad = (x - w / 2 + 0.05, inner - sign * 0.055, x + w / 2 - 0.05, inner + sign * (head - 0.03))
        box(MET1, *pad)
        pads.append((pad[0], min(pad[1], pad[3]), pad[2], max(pad[1], pad[3])))
    return pads


# INPUT ARRAY GRID
UNIT_W, UNIT_L, UNIT_FINGERS = 15, 0.35, 28
COLUMNS, ROWS = 9, 5
GAP = 0.8
SLOT = UNIT_FINGERS * (UNIT_L + SD) + SD + GAP
REPLICA = (2, 4)  # row from the bottom, column from the left
INNER_DUMMIES = {(0, 0), (0, 8), (4, 0), (4, 8)}
SHORT_W = 2  # ring dummies above and below the grid
X_LINES = (7.5,)  # met2 drain line, above the diffusion's bottom edge
DUMMY = 2 * SD + UNIT_L
LEFT, ARRAY_END = -GAP - DUMMY, COLUMNS * SLOT - GAP
RIGHT = ARRAY_END + GAP
X_TRUNK, IN_TRUNK, VDDP_BAR = (-3.5, RIGHT + DUMMY + 2.5), (-5.5, RIGHT + DUMMY + 4.5), (-7.5, RIGHT + DUMMY + 6.5)
XR_TRUNK, VREF_TRUNK = REPLICA[1] * SLOT + 10.3, REPLICA[1] * SLOT + 11.7

dummies = 0


def dummy(x, y, w, next_tap):
    """One finger with every terminal on vddp, its gate tied to the tap rail above on li."""
    global dummies
    strips, bar = transistor(x, y, w, UNIT_L, 1, PSDM, strap=False, metal=False)
    for centre in strips:
        drop(centre, y)
    box(LI, bar[0] + 0.05, bar[1] + 0.13, bar[2] - 0.05, next_tap + 0.42)
    dummies += 1


def ring_row(y):
    lefts = [LEFT] + [column * SLOT + (SLOT - GAP - DUMMY) / 2 for column in range(COLUMNS)] + [RIGHT]
    next_tap = y + 1.1 + SHORT_W + 1.4
    for x in lefts:
        dummy(x, y + 1.1, SHORT_W, next_tap)
    return next_tap


def unit_row(row, y):
    """Units of one row, with the drain lines and gate straps cut around the replica."""
    diff_y = y + 1.1
    next_tap = diff_y + UNIT_W + 1.4
    dummy(LEFT, diff_y, UNIT_W, next_tap)
    dummy(RIGHT, diff_y, UNIT_W, next_tap)
    groups = []
    for column in range(COLUMNS):
        x = column * SLOT
        if (row, column) in INNER_DUMMIES:
            dummy(x + (SLOT - GAP - DUMMY if column == 0 else 0), diff_y, UNIT_W, next_tap)
            continue
        strips, bar = transistor(x, diff_y, UNIT_W, UNIT_L, UNIT_FINGERS, PSDM, metal=False)
        for index, centre in enumerate(strips):
            if index % 2 == 0:
                drop(centre, diff_y)
            else:
                for line in X_LINES:
                    box(MCON, centre - 0.085, diff_y + line - 0.085, centre + 0.085, diff_y + line + 0.085)
                    via1(centre, diff_y + line)
        replica = (row, column) == REPLICA
        if groups and not replica and not groups[-1]["replica"]:
            groups[-1]["bar"][2] = bar[2]
            groups[-1]["right"] = x + SLOT - GAP
        else:
            groups.append({"replica": replica, "bar": list(bar), "left": x, "right": x + SLOT - GAP})
    for index, group in enumerate(groups):
        first, last = index == 0, index == len(groups) - 1
        bar, left, right = group["bar"], group["left"] - 0.1, group["right"] + 0.1
        box(POLY, *bar)
        if not group["replica"]:
            box(MET1, IN_TRUNK[0] - 0.3 if first else bar[0], bar[1], IN_TRUNK[1] + 0.3 if last else bar[2], bar[3])
        for line in X_LINES:
            box(MET2, X_TRUNK[0] - 0.3 if first else left, diff_y + line - 0.3, X_TRUNK[1] + 0.3 if last else right, diff_y + line + 0.3)
            if group["replica"]:
                via2(XR_TRUNK, diff_y + line)
        if group["replica"]:
            via1(VREF_TRUNK, (bar[1] + bar[3]) / 2)
            via2(VREF_TRUNK, (bar[1] + bar[3]) / 2)
    for x in IN_TRUNK:
        via1(x, (bar[1] + bar[3]) / 2)
        via2(x, (bar[1] + bar[3]) / 2)
    for x in X_TRUNK:
        for line in X_LINES:
            via2(x, diff_y + line)
    return next_tap, diff_y, bar


rails = [-(SHORT_W + 2.5)]
rails.append(ring_row(rails[0]))
straps, lines = [], []
for row in range(ROWS):
    next_tap, diff_y, bar = unit_row(row, rails[-1])
    straps.append((bar[1] + bar[3]) / 2)
    lines += [diff_y + line for line in X_LINES]
    if row == REPLICA[0]:
        replica_lines = [diff_y + line for line in X_LINES]
        replica_strap = straps[-1]
    rails.append(next_tap)
rails.append(ring_row(rails[-1]))
top_rail = rails[-1]

for rail in rails:
    tap(LEFT - 0.6, RIGHT + DUMMY + 0.6, rail, NSDM)
    box(MET1, VDDP_BAR[0] - 0.5, rail, VDDP_BAR[1] + 0.5, rail + 0.5)
box(NWELL, LEFT - 1.1, rails[0] - 0.5, RIGHT + DUMMY + 1.1, top_rail + 1.0)
for x in VDDP_BAR:
    box(MET1, x - 0.5, rails[0], x + 0.5, top_rail + 0.5)
for x in IN_TRUNK:
    box(MET3, x - 0.5, straps[0] - 0.5, x + 0.5, straps[-1] + 0.5)
label(MET1, "vddp", VDDP_BAR[0], (rails[0] + top_rail) / 2)
label(MET3, "in", IN_TRUNK[0], (straps[0] + straps[-1]) / 2)

# CASCODE PAIR
# Xcasr's source sits under the xr trunk and its drain under the vref trunk.
VSS_X = (19.5, 187.5)
tap(VSS_X[0] - 0.5, VSS_X[1] + 0.5, -7.5, PSDM)
CAS_TOP = -9.0
A_X, A_OUT = CAS_TOP - 1.2, CAS_TOP - 3.1  # x and xr line, outn and vref line
casr_x = XR_TRUNK - SD / 2
cas_x = casr_x - GAP - (12 * (1 + SD) + SD)
cas, cas_bar = transistor(cas_x, CAS_TOP - 10, 10, 1, 12, NSDM)
casr, casr_bar = transistor(casr_x, CAS_TOP - 8, 8, 1, 1, NSDM)
box(POLY, cas_bar[0], cas_bar[1], casr_bar[2], cas_bar[3])
box(MET1, cas_bar[0], cas_bar[1], casr_bar[2], cas_bar[3])
label(MET1, "vbc", cas_bar[0] + 0.5, (cas_bar[1] + cas_bar[3]) / 2)
for index, centre in enumerate(cas):
    via1(centre, A_X if index % 2 == 0 else A_OUT)
box(MET2, X_TRUNK[0] - 0.3, A_X - 0.3, cas[-1] + 0.2, A_X + 0.3)
via2(X_TRUNK[0], A_X)
box(MET2, cas[1] - 0.2, A_OUT - 0.3, cas[-2] + 0.2, A_OUT + 0.3)
label(MET2, "outn", cas[3], A_OUT)
via1(casr[0], A_X)
via2(casr[0], A_X)
via1(casr[1], A_OUT)
via2(casr[1], A_OUT)

# FOLDING SOURCE
# Xfoldr sits between the two halves of Xfold, under the xr trunk.
tap(VSS_X[0] - 0.5, VSS_X[1] + 0.5, CAS_TOP - 11.5, PSDM)
FOLD_TOP, FOLD_W, FOLD_L = CAS_TOP - 12.8, 16, 4
FOLD_BOTTOM = FOLD_TOP - FOLD_W
B_X = FOLD_TOP - 1.2
SF_RAIL = FOLD_BOTTOM - 1.2
LOW_TAP = SF_RAIL - 1.1
foldr_x = XR_TRUNK - SD / 2
foldr, foldr_bar = transistor(foldr_x, FOLD_BOTTOM, FOLD_W, FOLD_L, 1, NSDM)
half = 16 * (FOLD_L + SD) + SD
left, left_bar = transistor(foldr_x - GAP - half, FOLD_BOTTOM, FOLD_W, FOLD_L, 16, NSDM)
right, right_bar = transistor(foldr_x + FOLD_L + 2 * SD + GAP, FOLD_BOTTOM, FOLD_W, FOLD_L, 16, NSDM)
box(POLY, left_bar[0], left_bar[1], right_bar[2], left_bar[3])
box(MET1, left_bar[0], left_bar[1], right_bar[2], left_bar[3])
label(MET1, "vbn", left_bar[0] + 0.5, (left_bar[1] + left_bar[3]) / 2)
for strips in (left, right):
    for index, centre in enumerate(strips):
        if index % 2 == 0:
            box(MET1, centre - 0.16, SF_RAIL + 0.3, centre + 0.16, FOLD_BOTTOM)
        else:
            via1(centre, B_X)
box(MET1, left[0] - 0.2, SF_RAIL, right[-1] + 0.2, SF_RAIL + 0.6)
box(MET2, X_TRUNK[0] - 0.3, B_X - 0.3, left[-2] + 0.2, B_X + 0.3)
box(MET2, right[1] - 0.2, B_X - 0.3, X_TRUNK[1] + 0.3, B_X + 0.3)
for x in X_TRUNK:
    via2(x, B_X)
via1(foldr[0], B_X)
via2(foldr[0], B_X)

# DEGENERATION RESISTORS
RES_TOP = LOW_TAP - 1.5
rsf = resistor(foldr[0] - 4.1, RES_TOP, 5.73, 3.171)
rsfr = resistor(foldr[1], RES_TOP, 0.69, 11.666)
box(MET1, rsf[1][0], rsf[1][3], rsf[1][2], SF_RAIL + 0.3)

# A 16 um finger leaves its lower end over 15 um from the tap above (LU.2), so a second
# tap runs under the sf rail, cut where Xrsf's head rises to the rail.
tap(VSS_X[0] - 0.5, rsf[1][0] - 0.5, LOW_TAP, PSDM)
tap(rsf[1][2] + 0.5, VSS_X[1] + 0.5, LOW_TAP, PSDM)

sfr_y = round((rsfr[1][1] + rsfr[1][3]) / 2, 2)
via1(foldr[1], FOLD_BOTTOM + 0.5)
box(MET2, foldr[1] - 0.3, sfr_y - 0.3, foldr[1] + 0.3, FOLD_BOTTOM + 0.8)
via1(foldr[1], sfr_y)
VSS_RAIL = rsfr[0][1] - 1.3
tap(VSS_X[0] - 0.5, VSS_X[1] + 0.5, VSS_RAIL, PSDM)
for pad in (rsf[0], rsfr[0]):
    box(MET1, pad[0], VSS_RAIL + 0.25, pad[2], pad[1])
for x in VSS_X:
    box(MET1, x - 0.5, VSS_RAIL, x + 0.5, -7.0)
label(MET1, "vss", VSS_X[0], VSS_RAIL + 0.25)

# TRUNKS
for x in X_TRUNK:
    box(MET3, x - 0.25, B_X - 0.25, x + 0.25, lines[-1] + 0.25)
box(MET3, XR_TRUNK - 0.25, B_X - 0.25, XR_TRUNK + 0.25, replica_lines[-1] + 0.25)
box(MET3, VREF_TRUNK - 0.25, A_OUT - 0.25, VREF_TRUNK + 0.25, replica_strap + 0.25)
label(MET3, "vref", VREF_TRUNK, (A_OUT + replica_strap) / 2)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/csa_core.gds")
print(f"csa_core: {dummies} dummies, {top.dbbox().width():.1f} um x {top.dbbox().height():.1f} um")
