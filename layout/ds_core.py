# ==========================================================================
# ds_core.py    Layout of the DS core on SKY130
# ==========================================================================

import argparse
import os
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------- sizes
# Every size comes from spice/ds_core.spice. MOS w is the total width over
# nf fingers, as in the schematic. A change of the core's sizes is an edit
# of this table only.
#          instance   w (um)  l (um)  nf
M1     = ("xm1",     240.0,   0.18,   48)   # mid / gate_m / vss
M3     = ("xm3",     360.0,   0.20,   36)   # mid / gate_a / vss
M2     = ("xm2",     300.0,   0.15,   60)   # out / gate_c / mid
MBL    = ("xmbl",    420.0,   0.30,   50)   # out / vb_bleed / vdd, pfet

#          instance   w (um)  l (um)        cap_mim_m3_1, top plate first
CCM    = ("xccm",     31.2,   31.2)         # gate_m / rf_in
CCA    = ("xcca",     66.0,   66.0)         # gate_a / rf_in
CFB    = ("xcfb",     45.0,   45.0)         # vb_bleed / vdd
CFC    = ("xcfc",     45.0,   45.0)         # gate_c / vss
CF     = ("xcf",      45.0,   45.0)         # out / fb
COUT   = ("xcout",    50.0,   50.0)         # out / rf_out

#          instance   w (um)  l (um)        res_high_po
RBM    = ("xrbm",      0.35,  74.0)         # vb_main / gate_m
RBA    = ("xrba",      0.35,  18.0)         # vb_aux / gate_a
RFC    = ("xrfc",      0.35,  20.0)         # vb_casc / gate_c
RDC    = ("xrdc",      0.35,  10.0)         # rf_in / vss
RDO    = ("xrdo",      0.35,   2.05)        # rf_out / vss

#          instance   w (um)  l (um)        res_generic_po
RL     = ("xrl",      10.0,   37.0)         # vdd / out
RF     = ("xrf",      10.0,   52.0)         # fb / rf_in

# M1 and M3 are interleaved in islands of this many fingers (even, so that
# both island edges are vss sources). The bleeder is split into islands of
# at most BLEED_GROUP fingers with well taps between them, which keeps every
# p-diffusion within 15 um of a tap (LU.3).
GROUP       = 4
BLEED_GROUP = 24

# ---------------------------------------------------------------- layers
LAYERS = {
    "nwell":  (64, 20), "diff":  (65, 20), "tap":    (65, 44), "poly":   (66, 20),
    "licon":  (66, 44), "npc":   (95, 20), "nsdm":   (93, 44), "psdm":   (94, 20),
    "polyres": (66, 13), "rpm":  (86, 20), "li":     (67, 20), "mcon":   (67, 44),
    "met1":   (68, 20), "via1":  (68, 44), "met2":   (69, 20), "via2":   (69, 44),
    "met3":   (70, 20), "via3":  (70, 44), "met4":   (71, 20), "capm":   (89, 44),
    "met1.pin": (68, 16), "met2.pin": (69, 16), "met3.pin": (70, 16), "met4.pin": (71, 16),
    "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5), "met4.label": (71, 5),
}

# ---------------------------------------------------------------- rules
# A few kit rules (um), with the margins used here
END        = 0.295    # outer source strip: licon 0.06 from the diff edge, 0.065 from the gate
INNER      = 0.300    # inner strip between two gates
ENDCAP     = 0.130    # poly past the diffusion
DIFF_SPACE = 0.270
BAR_GAP    = 0.110    # n-diffusion to a gate contact bar
BAR_GAP_P  = 0.170    # p-diffusion to a gate contact bar (licon.9 with psdm.5a, 0.235)
BAR        = 0.330    # gate contact bar, poly height
IMPLANT    = 0.125
NW_ENC     = 0.180
NW_SPACE   = 0.340
MIM_M3     = 0.200    # bottom plate past the capm edge
MIM_KEEP   = 1.500    # unrelated metal3 to capm (1.34 in Magic's rules)
VIA3_PITCH = 1.200    # top-plate via3 pitch

CUTS = {  # cut: (lower, upper, size, space, enclosure used on both metals)
    "mcon": ("li",   "met1", 0.17, 0.19, 0.06),
    "via1": ("met1", "met2", 0.15, 0.17, 0.085),
    "via2": ("met2", "met3", 0.20, 0.20, 0.085),
    "via3": ("met3", "met4", 0.20, 0.20, 0.09),
}
METALS = ["li", "met1", "met2", "met3", "met4"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ds_core")
INDEX = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def grid(value):
    return round(value * 200) / 200


def rect(name, x1, y1, x2, y2):
    box = db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
    top.shapes(INDEX[name]).insert(box)
    return box


def cut_array(name, x1, y1, x2, y2, size, space):
    """Cuts centred in a box, as many as fit."""
    pitch = size + space
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    ox = grid(x1 + (x2 - x1 - (nx - 1) * pitch - size) / 2)
    oy = grid(y1 + (y2 - y1 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(name, ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size)
    return ox, oy, ox + (nx - 1) * pitch + size, oy + (ny - 1) * pitch + size


def via(cut, x1, y1, x2, y2):
    lower, upper, size, space, enclosure = CUTS[cut]
    rect(lower, x1, y1, x2, y2)
    rect(upper, x1, y1, x2, y2)
    cut_array(cut, x1 + enclosure, y1 + enclosure, x2 - enclosure, y2 - enclosure, size, space)


def stack(x1, y1, x2, y2, lower, upper):
    """Metal pads from lower to upper with full via arrays between them."""
    for cut, (low, high, *_rest) in CUTS.items():
        if METALS.index(low) >= METALS.index(lower) and METALS.index(high) <= METALS.index(upper):
            via(cut, x1, y1, x2, y2)


def pin(metal, text, box):
    rect(metal + ".pin", box.left, box.bottom, box.right, box.top)
    centre = box.center()
    top.shapes(INDEX[metal + ".label"]).insert(db.DText(text, db.DTrans(centre.x, centre.y)))


def via1_column(xc, y1, y2):
    cut_array("via1", xc - 0.075, y1 + 0.085, xc + 0.075, y2 - 0.085, 0.15, 0.17)


# ---------------------------------------------------------------- devices
def sd_strip(xc, y0, width, reach=None):
    """Licon, li, mcon and metal1 on one source or drain strip.

    With reach = (y1, y2), metal1 covers only that part of the strip, so that it
    does not face the metal1 of the neighbouring strips over the whole finger.
    """
    count = int((width - 0.24 - 0.17) / 0.34 + 1e-6) + 1
    span = (count - 1) * 0.34 + 0.17
    start = grid(y0 + (width - span) / 2)
    for k in range(count):
        rect("licon", xc - 0.085, start + k * 0.34, xc + 0.085, start + k * 0.34 + 0.17)
    low, high = start - 0.08, start + span + 0.08
    rect("li", xc - 0.085, low, xc + 0.085, high)
    if reach is not None:
        low, high = max(low, reach[0]), min(high, reach[1])
    _, low, _, high = cut_array("mcon", xc - 0.085, low, xc + 0.085, high, 0.17, 0.19)
    rect("met1", xc - 0.13, low - 0.06, xc + 0.13, high + 0.06)


def island(x0, y0, nf, width, length, below, above, reach=lambda k: None):
    """One diffusion island of nf fingers; returns strip centres and the island's right edge.

    Gates run from y0 - below to y0 + width + above, so that they reach a contact bar.
    reach(k) gives the metal1 extent of strip k.
    """
    right = x0 + 2 * END + nf * length + (nf - 1) * INNER
    rect("diff", x0, y0, right, y0 + width)
    strips = [x0 + 0.145]
    for k in range(nf):
        gate = x0 + END + k * (length + INNER)
        rect("poly", gate, y0 - below, gate + length, y0 + width + above)
        strips.append(gate + length + 0.15 if k < nf - 1 else right - 0.145)
    for k, xc in enumerate(strips):
        sd_strip(xc, y0, width, reach(k))
    return strips, right


def gate_bar(x1, x2, bottom, metal_to=None):
    """Poly bar with licons, li, mcons and a 0.32 um metal1 bar; returns the metal1 y range."""
    rect("poly", x1, bottom, x2, bottom + BAR)
    lx1, ly1, lx2, ly2 = cut_array("licon", x1 + 0.08, bottom + 0.08, x2 - 0.08, bottom + 0.25, 0.17, 0.17)
    rect("npc", lx1 - 0.1, ly1 - 0.1, lx2 + 0.1, ly2 + 0.1)
    rect("li", lx1 - 0.08, ly1, lx2 + 0.08, ly2)
    mx1, _, mx2, _ = cut_array("mcon", lx1 - 0.08, ly1, lx2 + 0.08, ly2, 0.17, 0.19)
    centre = bottom + BAR / 2
    left, right = mx1 - 0.06, mx2 + 0.06
    if metal_to is not None:
        left, right = min(left, metal_to), max(right, metal_to)
    rect("met1", left, centre - 0.16, right, centre + 0.16)
    return centre - 0.16, centre + 0.16


def tap_row(x1, x2, yc, kind):
    """Horizontal substrate (p) or well (n) tap; returns the metal1 y range."""
    rect("tap", x1, yc - 0.205, x2, yc + 0.205)
    rect("psdm" if kind == "p" else "nsdm", x1 - IMPLANT, yc - 0.33, x2 + IMPLANT, yc + 0.33)
    lx1, _, lx2, _ = cut_array("licon", x1 + 0.12, yc - 0.085, x2 - 0.12, yc + 0.085, 0.17, 0.17)
    rect("li", lx1 - 0.08, yc - 0.085, lx2 + 0.08, yc + 0.085)
    mx1, _, mx2, _ = cut_array("mcon", lx1 - 0.08, yc - 0.085, lx2 + 0.08, yc + 0.085, 0.17, 0.19)
    rect("met1", mx1 - 0.06, yc - 0.15, mx2 + 0.06, yc + 0.15)
    return yc - 0.15, yc + 0.15


def tap_column(xc, y1, y2, kind):
    """Vertical tap; returns the metal1 x range."""
    rect("tap", xc - 0.205, y1, xc + 0.205, y2)
    rect("psdm" if kind == "p" else "nsdm", xc - 0.33, y1 - IMPLANT, xc + 0.33, y2 + IMPLANT)
    _, ly1, _, ly2 = cut_array("licon", xc - 0.085, y1 + 0.12, xc + 0.085, y2 - 0.12, 0.17, 0.17)
    rect("li", xc - 0.085, ly1 - 0.08, xc + 0.085, ly2 + 0.08)
    _, my1, _, my2 = cut_array("mcon", xc - 0.085, ly1 - 0.08, xc + 0.085, ly2 + 0.08, 0.17, 0.19)
    rect("met1", xc - 0.15, my1 - 0.06, xc + 0.15, my2 + 0.06)
    return xc - 0.15, xc + 0.15


class Resistor:
    """A straight poly resistor, drawn along +y in its own frame and placed by a transform.

    The body (66/13) is exactly w by l. Each head ends in a 0.9 um metal1 pad.
    """

    def __init__(self, size, kind, origin, direction):
        _, self.w, self.l = size
        self.kind = kind
        rotation = {"up": 0, "down": 2, "left": 1, "right": 3}[direction]
        self.trans = db.DCplxTrans(1, 90 * rotation, False, origin[0], origin[1])
        self.draw()

    def put(self, name, x1, y1, x2, y2):
        box = db.DBox(x1, y1, x2, y2).transformed(self.trans)
        return rect(name, box.left, box.bottom, box.right, box.top)

    def cuts(self, name, x1, y1, x2, y2, size, space):
        box = db.DBox(x1, y1, x2, y2).transformed(self.trans)
        cut_array(name, box.left, box.bottom, box.right, box.top, size, space)

    def draw(self):
        w, l, half = self.w, self.l, self.w / 2
        self.put("polyres", -half, 0, half, l)
        if self.kind == "high":
            # res_high_po: P+ implant, RPM and NPC over poly, a 0.19 x 2.0 licon slot per
            # 0.36 um of width, body marker ending at the slot
            slots = max(1, int(0.5 + (w - 0.33) / 0.36))
            self.put("poly", -half, -2.08, half, l + 2.08)
            self.put("rpm", -half - 0.46, -2.28, half + 0.46, l + 2.28)
            self.put("psdm", -half - 0.11, -2.19, half + 0.11, l + 2.19)
            self.put("npc", -half - 0.095, -2.175, half + 0.095, l + 2.175)
            for end, sign in ((l, 1), (0, -1)):
                for k in range(slots):
                    x = -(slots - 1) * 0.18 + k * 0.36
                    self.put("licon", x - 0.095, end, x + 0.095, end + sign * 2.0)
                    for j in range(6):
                        y = end + sign * (0.01 + j * 0.36)
                        self.put("mcon", x - 0.085, y, x + 0.085, y + sign * 0.17)
                self.put("li", -half, end - sign * 0.08, half, end + sign * 2.08)
                self.put("met1", -max(half - 0.05, 0.125), end - sign * 0.055, max(half - 0.05, 0.125),
                         end + sign * 2.05)
            reach = 2.05
        else:
            # res_generic_po: bare poly under the body marker, one licon row at each end
            self.put("poly", -half, -2.15, half, l + 2.15)
            for end, sign in ((l, 1), (0, -1)):
                row = (end + sign * 1.9, end + sign * 2.07)
                self.put("npc", -half + 0.055, end + sign * 1.8, half - 0.055, end + sign * 2.17)
                self.cuts("licon", -half + 0.155, row[0], half - 0.155, row[1], 0.17, 0.17)
                self.put("li", -half, row[0], half, row[1])
                self.cuts("mcon", -half, row[0], half, row[1], 0.17, 0.19)
                self.put("met1", -half + 0.02, end + sign * 0.9, half - 0.02, end + sign * 2.13)
            reach = 2.13
        self.heads = {}
        for name, end, sign in (("hi", l, 1), ("lo", 0, -1)):
            pad = max(0.9, min(self.w, 3.0)) / 2
            box = self.put("met1", -pad, end + sign * (reach - 0.9), pad, end + sign * reach)
            self.heads[name] = box

    def footprint(self):
        margin = 2.3 if self.kind == "high" else 2.2
        return db.DBox(-max(self.w / 2 + 0.46, 0.64), -margin, max(self.w / 2 + 0.46, 0.64),
                       self.l + margin).transformed(self.trans)


def mim(size, x0, y0):
    """cap_mim_m3_1 with its lower-left capm corner at (x0, y0); returns capm, plate and top boxes."""
    _, w, l = size
    capm = rect("capm", x0, y0, x0 + w, y0 + l)
    plate = rect("met3", x0 - MIM_M3, y0 - MIM_M3, x0 + w + MIM_M3, y0 + l + MIM_M3)
    topm = rect("met4", x0 + 0.2, y0 + 0.2, x0 + w - 0.2, y0 + l - 0.2)
    cut_array("via3", x0 + 0.3, y0 + 0.3, x0 + w - 0.3, y0 + l - 0.3, 0.2, VIA3_PITCH - 0.2)
    return capm, plate, topm


def fingers(device):
    _, width, length, nf = device
    return width / nf, length, nf


# ---------------------------------------------------------------- row A: M1 and M3 interleaved
w1, l1, nf1 = fingers(M1)
w3, l3, nf3 = fingers(M3)
wb, lb, nfb = fingers(MBL)
w2, l2, nf2 = fingers(M2)
assert nf1 % 2 == 0 and nf3 % 2 == 0 and GROUP % 2 == 0, "M1 and M3 islands need vss at both edges"


def split(nf):
    groups = [GROUP] * (nf // GROUP)
    if nf % GROUP:
        groups.append(nf % GROUP)
    return groups


def split_bleeder(nf):
    count = -(-nf // BLEED_GROUP)
    return [nf // count + (1 if k < nf % count else 0) for k in range(count)]


# Islands of both devices in proportion along the row, M1 first on a tie
groups = {"m1": split(nf1), "m3": split(nf3)}
order = sorted(((k + 0.5) / len(groups[key]), key, count)
               for key in groups for k, count in enumerate(groups[key]))

# Islands share their top edge. M1's gates reach a bar above the row, which
# clears M3's end caps; M3's gates reach a bar below.
y_top = max(w1, w3)
geometry = {"m1": (w1, l1), "m3": (w3, l3)}
bottom_m1, bottom_m3 = y_top - w1, y_top - w3
bar_m1 = y_top + ENDCAP + 0.21
bar_m3 = min(bottom_m3 - BAR_GAP, bottom_m1 - ENDCAP - 0.21) - BAR

bus_a = min(2.0, (min(w1, w3) - 0.8) / 2)
mid_a = (y_top - 0.25 - bus_a, y_top - 0.25)
vss_a = (y_top - 0.55 - 2 * bus_a, y_top - 0.55 - bus_a)
BIG = 1e3

x = 0.0
islands = []
for _, key, count in order:
    width, length = geometry[key]
    y0 = y_top - width
    below = y0 - bar_m3 if key == "m3" else ENDCAP
    above = bar_m1 + BAR - y_top if key == "m1" else ENDCAP
    strips, right = island(x, y0, count, width, length, below, above,
                           lambda k: (mid_a[0] - 0.1, BIG) if k % 2 else None)
    islands.append((key, x, right, strips))
    x = right + DIFF_SPACE
x_row_a = islands[-1][2]
rect("nsdm", -IMPLANT, min(bottom_m1, bottom_m3) - IMPLANT, x_row_a + IMPLANT, y_top + IMPLANT)

gate_x = {key: [] for key in geometry}
for key, left, right, strips in islands:
    gate_x[key] += [left + END, right - END]

# ---------------------------------------------------------------- buses of row A
for key, left, right, strips in islands:
    for k, xc in enumerate(strips):
        via1_column(xc, *(mid_a if k % 2 else vss_a))

# ---------------------------------------------------------------- row B: bleeder, then M2
# Both drain to out, on one bus across the row. The bleeder's vdd bus lies
# above the out bus, so that vdd leaves the row upwards.
assert wb >= 2 * min(2.0, (w2 - 0.8) / 2) + 1.4, "the bleeder's fingers must be taller than M2's buses"
y_b = bar_m1 + BAR + 0.21 + ENDCAP + 0.09
bus_b = min(2.0, (w2 - 0.8) / 2)
mid_b = (y_b + 0.25, y_b + 0.25 + bus_b)
out_b = (y_b + 0.55 + bus_b, y_b + 0.55 + 2 * bus_b)
vdd_b = (out_b[1] + 0.3, y_b + wb - 0.25)
x = 0.0
taps_bl, islands_bl = [], []
for count in split_bleeder(nfb):
    taps_bl.append(x + 0.205)
    x0 = x + 0.41 + 0.3
    strips, right = island(x0, y_b, count, wb, lb, ENDCAP, BAR_GAP_P + BAR,
                           lambda k: (out_b[0] - 0.1, out_b[1] + 0.1) if k % 2 else (vdd_b[0] - 0.1, BIG))
    rect("psdm", x0 - 0.15, y_b - IMPLANT, right + 0.15, y_b + wb + IMPLANT)
    islands_bl.append((x0, right, strips))
    x = right + 0.3
taps_bl.append(x + 0.205)
for xc in taps_bl:
    tap_column(xc, y_b, y_b + wb - 0.3, "n")
    rect("nsdm", xc - 0.355, y_b - IMPLANT, xc + 0.355, y_b + wb + IMPLANT)
x_ntap = taps_bl[-1]
x_nw = x_ntap + 0.205 + NW_ENC + 0.1
rect("nwell", -NW_ENC - 0.1, y_b - NW_ENC - 0.1, x_nw, y_b + wb + BAR_GAP_P + BAR + 0.2)
x_m2 = x_nw + NW_SPACE + 0.25
strips_b, x_row_b = island(x_m2, y_b, nf2, w2, l2, ENDCAP, BAR_GAP + BAR,
                           lambda k: (out_b[0] - 0.1, BIG) if k % 2 else (-BIG, mid_b[1] + 0.1))
rect("nsdm", x_m2 - IMPLANT, y_b - IMPLANT, x_row_b + IMPLANT, y_b + w2 + IMPLANT)

for k, xc in enumerate(strips_b):
    via1_column(xc, *(out_b if k % 2 else mid_b))
for x0, right, strips in islands_bl:
    for k, xc in enumerate(strips):
        via1_column(xc, *(out_b if k % 2 else vdd_b))
for xc in taps_bl:
    via1_column(xc, vdd_b[0], y_b + wb - 0.6)

# ---------------------------------------------------------------- taps, buses and straps
x_jumper = max(x_row_a, x_row_b) + 0.5          # vss in metal3 from tap row to tap row
jumper = (x_jumper, x_jumper + 1.0)
y_tap_a = bar_m3 - 0.3 - 0.205
tap_a = tap_row(-0.5, jumper[1], y_tap_a, "p")
y_gc = y_b + w2 + BAR_GAP
y_tap_b = y_gc + BAR + 0.3 + 0.205
tap_b = tap_row(x_m2 + 0.3, jumper[1], y_tap_b, "p")

for (_, _, right, _), (_, left, _, _) in zip(islands, islands[1:]):
    rect("met2", right - 0.1, tap_a[0], left + 0.1, vss_a[1])
    cut_array("via1", right - 0.04, tap_a[0] + 0.075, left + 0.04, tap_a[1] - 0.075, 0.15, 0.17)

# mid of row A reaches at least 2 um under M2 for the straps to row B
overlap = (x_m2 + 0.5, max(min(x_row_a, x_row_b), x_m2 + 2.0) - 0.5)
rect("met2", -0.1, mid_a[0], max(x_row_a + 0.1, overlap[1] + 0.5), mid_a[1])
rect("met2", -0.1, vss_a[0], jumper[1], vss_a[1])
rect("met2", x_m2 - 0.1, mid_b[0], x_row_b + 0.1, mid_b[1])
rect("met2", -0.1, vdd_b[0], x_ntap + 0.5, vdd_b[1])
count = max(2, int((overlap[1] - overlap[0]) / 4.0))
for k in range(count):
    xc = overlap[0] + (overlap[1] - overlap[0]) * (k + 0.5) / count
    rect("met2", xc - 0.5, mid_a[1] - 0.1, xc + 0.5, mid_b[0] + 0.1)

# ---------------------------------------------------------------- channel below the core
ybar_m3 = gate_bar(min(gate_x["m3"]), max(gate_x["m3"]), bar_m3)
ga_bar = (y_tap_a - 2.7, y_tap_a - 1.1)
drops = []
for key, left, right, strips in islands:
    if key == "m3":
        xc, half = grid((left + right) / 2), min(0.4, grid((right - left) / 2 - 0.3))
        assert half >= 0.2, "an M3 island is too narrow for its gate_a drop"
        rect("met2", xc - half, ga_bar[0], xc + half, ybar_m3[1])
        cut_array("via1", xc - half + 0.085, ybar_m3[0] + 0.075, xc + half - 0.085, ybar_m3[1] - 0.075, 0.15, 0.17)
        stack(xc - half, ga_bar[0], xc + half, ga_bar[1], "met2", "met4")
        drops.append(xc)
rect("met1", min(drops) - 0.4, ybar_m3[0], max(drops) + 0.4, ybar_m3[1])
y_channel = ga_bar[0] - 0.35 - 0.45
y_caps = y_channel - 0.45 - MIM_KEEP - MIM_M3       # top edge of the lower row of capm

# gate_m: metal2 down the left side to a pad above Cc_m
gm = (-3.3, -2.3)
ybar_m1 = gate_bar(min(gate_x["m1"]), max(gate_x["m1"]), bar_m1, metal_to=gm[0])
stack(gm[0], ybar_m1[0] - 0.34, gm[1], ybar_m1[1] + 0.34, "met1", "met2")
rect("met2", gm[0], ga_bar[0], gm[1], ybar_m1[1] + 0.34)
stack(gm[0], ga_bar[0], gm[1], ga_bar[1], "met2", "met4")

rdc = Resistor(RDC, "high", (1.0 + 2.3, y_channel), "right")
rba = Resistor(RBA, "high", (rdc.footprint().right + 1.5 + 2.3, y_channel), "right")
assert rba.footprint().right < x_jumper - 0.5, "Rdc and Rb_a must fit below row A"

# ---------------------------------------------------------------- lower row of capacitors
cca = mim(CCA, 0.0, y_caps - CCA[2])
ccm = mim(CCM, -2.0 - CCM[1], y_caps - CCM[2])
rect("met3", ccm[1].right - 0.1, max(ccm[1].bottom, cca[1].bottom), cca[1].left + 0.1, y_caps + MIM_M3)
pin("met3", "rf_in", db.DBox(ccm[1].left + 1, y_caps - 3, ccm[1].left + 4, y_caps - 1))

ga_x = (min(drops) - 0.4, max(max(drops) + 0.4, rba.heads["hi"].right))
rect("met3", ga_x[0], ga_bar[0], ga_x[1], ga_bar[1])
rect("met4", ga_x[0], ga_bar[0], ga_x[1], ga_bar[1])
rect("met4", max(ga_x[0], cca[2].left), cca[2].top - 1.0, min(ga_x[1], cca[2].right), ga_bar[1])
rect("met4", gm[0], ccm[2].top - 1.0, gm[1], ga_bar[1])
rect("met4", min(gm[0], ccm[2].right - 1.0), ccm[2].top - 1.0, gm[1], ccm[2].top)

head = rba.heads["hi"]
stack(head.left, head.bottom, head.right, head.top, "met1", "met3")
rect("met3", head.left, head.top, head.right, ga_bar[0] + 0.1)
pin("met1", "vb_aux", rba.heads["lo"])

head = rdc.heads["hi"]
stack(head.left, head.bottom, head.right, head.top, "met1", "met3")
rect("met3", head.left, cca[1].top - 0.1, head.right, head.top)
head = rdc.heads["lo"]
rect("met1", head.left, head.bottom, head.right, tap_a[1])

# Rb_m runs down beside Cc_m, from the channel
rbm = Resistor(RBM, "high", (ccm[1].left - 2.0 - 0.64, y_channel - 1.6), "down")
head = rbm.heads["lo"]
stack(head.left, head.bottom, head.right, head.top, "met1", "met3")
rect("met3", head.left, ga_bar[0], gm[1], ga_bar[1])
rect("met3", head.left, head.bottom, head.right, ga_bar[1])
pin("met1", "vb_main", rbm.heads["hi"])

# ---------------------------------------------------------------- left: out to Cf, Rf
cf = mim(CF, -4.3 - CF[1], y_b)
out_stack = (-2.6, -1.2)
stack(out_stack[0], out_b[0], out_stack[1], out_b[1], "met2", "met4")
rect("met4", cf[2].right - 1.0, out_b[0], out_stack[1], out_b[1])

x_rf = min(cf[1].left, rbm.footprint().left) - 3.0 - RF[1] / 2
rf = Resistor(RF, "generic", (x_rf, ccm[1].top - 4.0), "up")
head = rf.heads["lo"]
stack(head.left, head.bottom, head.right, head.top, "met1", "met3")
rect("met3", head.left, head.bottom, ccm[1].left + 1.0, head.top)
head = rf.heads["hi"]
stack(head.left, head.bottom, head.right, head.top, "met1", "met3")
y_fb = min(max(head.bottom, cf[1].bottom + 1.0), cf[1].top - 2.0)
rect("met3", head.left, min(head.bottom, y_fb), head.right, max(head.top, y_fb + 1.0))
rect("met3", head.left, y_fb, cf[1].left + 1.0, y_fb + 1.0)

# ---------------------------------------------------------------- top: Rdo, Cfb, RL, Cout
y_rdo = y_tap_b + 2.6
rdo = Resistor(RDO, "high", (x_m2 + 1.0 + 2.3, y_rdo), "right")
head = rdo.heads["lo"]
rect("met1", head.left, tap_b[0], head.right, head.top)

# vb_bleed: the bleeder's bar, up to metal4 at its left end
vbb = (-1.8, -0.8)
ybar_bl = gate_bar(islands_bl[0][0] + END, islands_bl[-1][1] - END, y_b + wb + BAR_GAP_P, metal_to=vbb[0])
y_vbb = (ybar_bl[0] + ybar_bl[1]) / 2
stack(vbb[0], y_vbb - 0.5, vbb[1], y_vbb + 0.5, "met1", "met4")
pin("met1", "vb_bleed", db.DBox(vbb[1], ybar_bl[0], vbb[1] + 1.0, ybar_bl[1]))

y_upper = max(y_rdo + 0.45, y_vbb + 0.5) + MIM_KEEP + MIM_M3
cfb = mim(CFB, 0.0, y_upper)
rect("met4", vbb[0], y_vbb - 0.5, vbb[1], cfb[2].bottom + 1.0)
rect("met4", vbb[0], cfb[2].bottom, cfb[2].left + 1.0, cfb[2].bottom + 1.0)
pin("met3", "vdd", db.DBox(cfb[1].left + 1, cfb[1].top - 3, cfb[1].left + 4, cfb[1].top - 1))

# vdd: bleeder bus up to a tab of Cfb's plate
rect("met2", x_ntap - 0.5, vdd_b[0], x_ntap + 0.5, y_rdo + 1.0)
stack(x_ntap - 0.5, y_rdo, x_ntap + 0.5, y_rdo + 1.0, "met2", "met3")
rect("met3", x_ntap - 0.5, y_rdo, x_ntap + 0.5, cfb[1].bottom + 0.1)

x_rl = max(cfb[1].right + 1.5, jumper[1] + 0.5) + RL[1] / 2
rl = Resistor(RL, "generic", (x_rl, y_rdo + 3.5), "up")
cout = mim(COUT, rl.footprint().right + 2.5, y_rdo + 0.45 + MIM_KEEP + MIM_M3)
pin("met3", "rf_out", db.DBox(cout[1].right - 4, cout[1].top - 3, cout[1].right - 1, cout[1].top - 1))

# out: bus to the right, up to RL, then metal4 onto Cout
head = rl.heads["lo"]
rect("met2", x_row_b, out_b[0], head.right, out_b[1])
rect("met2", head.left, out_b[0], head.right, head.top)
stack(head.left, head.bottom, head.right, head.top, "met1", "met4")
rect("met4", head.left, head.bottom, cout[2].left + 1.0, head.top)
rect("met4", cout[2].left, head.bottom, cout[2].left + 1.0, cout[2].bottom + 1.0)
rect("met2", out_stack[0], out_b[0], x_row_b, out_b[1])
pin("met2", "out", db.DBox(out_stack[1] + 0.2, out_b[0], out_stack[1] + 1.2, out_b[1]))

# vdd: RL's upper head left to Cfb's plate
head = rl.heads["hi"]
stack(head.left, head.bottom, head.right, head.top, "met1", "met3")
y_to = min(max(head.bottom, cfb[1].bottom + 1.0), cfb[1].top - 2.0)
rect("met3", head.left, min(head.bottom, y_to), head.right, max(head.top, y_to + 1.0))
rect("met3", cfb[1].right - 1.0, y_to, head.right, y_to + 1.0)

# rf_out: Rdo's right head to a tab below Cout's plate
head = rdo.heads["hi"]
stack(head.left, head.bottom, head.right, head.top, "met1", "met3")
rect("met3", head.left, y_rdo - 0.45, cout[1].left + 1.0, y_rdo + 0.45)
rect("met3", cout[1].left, y_rdo - 0.45, cout[1].left + 1.0, cout[1].bottom + 0.1)

# ---------------------------------------------------------------- right: gate_c, Cfc, Rfc, vss
gc = (max(rl.footprint().right, cca[1].right) + 0.6, max(rl.footprint().right, cca[1].right) + 1.6)
ybar_m2 = gate_bar(strips_b[0] - 0.145 + END, x_row_b - END, y_gc, metal_to=gc[1])
y_gcc = (ybar_m2[0] + ybar_m2[1]) / 2
stack(gc[0], y_gcc - 0.5, gc[1], y_gcc + 0.5, "met1", "met4")
cfc = mim(CFC, max(cca[0].right + 1.6, gc[0]), y_caps - CFC[2])
rect("met4", gc[0], cfc[2].top - 1.0, gc[1], y_gcc + 0.5)
rect("met4", gc[0], cfc[2].top - 1.0, max(gc[1], cfc[2].left + 1.0), cfc[2].top)

x_rr = cfc[0].right + MIM_M3 + MIM_KEEP + 0.5 + 0.64
rfc = Resistor(RFC, "high", (x_rr, cfc[0].top - 2.5), "down")
head = rfc.heads["lo"]
stack(head.left, head.bottom, head.right, head.top, "met1", "met4")
rect("met4", cfc[2].right - 1.0, head.bottom, head.right, head.top)
pin("met1", "vb_casc", rfc.heads["hi"])

# vss jumper: upper tap row, vss bus, lower tap row, then across the channel to Cfc's plate
stack(jumper[0], tap_b[0], jumper[1], tap_b[0] + 1.0, "met1", "met3")
stack(jumper[0], vss_a[0], jumper[1], vss_a[1], "met2", "met3")
stack(jumper[0], tap_a[1] - 1.0, jumper[1], tap_a[1], "met1", "met3")
rect("met3", jumper[0], y_channel - 0.45, jumper[1], tap_b[0] + 1.0)
rect("met3", jumper[0], y_channel - 0.45, cfc[1].left + 1.0, y_channel + 0.45)
rect("met3", cfc[1].left, cfc[1].top - 0.5, cfc[1].left + 1.0, y_channel + 0.45)
pin("met1", "vss", db.DBox(0.0, tap_a[0], 2.0, tap_a[1]))


# ---------------------------------------------------------------- output
def render(path):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(path), 1000, 830, 0, 0, 0, db.DBox(), False)


parser = argparse.ArgumentParser(description="Draw the DS core")
parser.add_argument("--gds", default=str(ROOT / "build/layout/ds_core.gds"))
parser.add_argument("--png", help="also write a picture of the layout")
arguments = parser.parse_args()
GDS = Path(arguments.gds)
GDS.parent.mkdir(parents=True, exist_ok=True)
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(str(GDS), options)
bbox = top.dbbox()
print(f"ds_core: {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.area():.0f} um2, written to {GDS}")
if arguments.png:
    render(arguments.png)
