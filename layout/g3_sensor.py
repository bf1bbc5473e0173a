# ==========================================================================
# g3_sensor.py    Layout of the g3 sensor on SKY130
# ==========================================================================

import argparse
import math
import os
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------- sizes
# Every size comes from spice/g3_sensor.spice. MOS w is the total width over
# nf fingers, as in the schematic.
#            instance   w (um)  l (um)  nf
UNIT_M1   = ("xm1",     20.0,   0.18,   4)    # g3_unit: mid / gate_m / vss
UNIT_M3   = ("xm3",     30.0,   0.20,   3)    # g3_unit: mid / gate_a / vss
UNIT_M2   = ("xm2",     25.0,   0.15,   5)    # g3_unit: drain / vb_casc_s / mid
LEV_MBL   = ("xmbl",    35.0,   0.30,   4)    # g3_level: olev / vb_bleed / vdd
DRV_PSRC  = ("xpsrc1",  64.0,   4.00,   8)    # g3_drive: xpsrc1, xpsrc2
DRV_PCAS  = ("xpcas1",  32.0,   1.00,   4)    # g3_drive: xpcas1, xpcas2
DRV_JOIN  = ("xjoin",    4.0,   0.35,   1)    # g3_drive: xjoin, xpass, lvt
DRV_SWP   = ("xsa1",     8.0,   0.35,   1)    # g3_drive: xsa1, xsb1, xcp, lvt
DRV_SWN   = ("xsa2",     4.0,   0.15,   1)    # g3_drive: xsa2, xsb2
DRV_NCAS  = ("xncas",   64.0,   1.00,   8)    # g3_drive: snk / vn_casc / ns
DRV_NSNK  = ("xnsnk",   32.0,   4.00,   8)    # g3_drive: ns / hold / vss, lvt
DRV_AZN   = ("xazn",     0.42,  0.15,   1)    # g3_drive: hold / az / center, lvt
DRV_AZP   = ("xazp",     0.42,  0.35,   1)    # g3_drive: hold / az_b / center, lvt
DRV_CN    = ("xcn",      4.0,   0.15,   1)    # g3_drive: center / center_on / bias, lvt
REPLICA   = ("xmra1",  360.0,   0.20,  36)    # xmra1 to xmra6: iaux / iaux / vss
LOGIC_N   = ("xcnn1",    1.0,   0.15,   1)    # xcnn1, xcnn2, xcin, xvno, xtco, xoffc, xpgo ...
LOGIC_P   = ("xcnp1",    1.0,   0.15,   1)    # xcnp1, xcnp2, xvpo, xucz, xcgz, xpgo, xoffc
LOGIC_PB  = ("xcip",     2.0,   0.15,   1)    # xcip
VPD       = ("xvpd",     4.0,   1.00,   1)    # vp_casc diode
VND       = ("xvnd",     2.0,   1.00,   1)    # vn_casc diode
CASC_SW   = ("xtcn",     2.0,   0.15,   1)    # xtcn, xtcp
HOLD_CG   = ("xcgp",   400.0,   0.90,  80)    # xcgp, xcgn, nfet_03v3_nvt
HOLD_CGD  = ("xcgd",     5.0,   0.90,   1)    # vg diode, nfet_03v3_nvt
UC_D      = ("xucd",   800.0,   2.00,  20)    # ucd / ucg / vdd, lvt
UC_L      = ("xucl",    40.0,   0.50,   4)    # level shift, body on ucd, lvt
UC_G      = ("xucg",    40.0,   2.00,   1)    # xucg, xucr, lvt
UC_N      = ("xucn",     8.0,   2.00,   1)    # xucn, xuco
MIR       = ("xmpp",   600.0,   1.00,  60)    # xmpp, xmpn, lvt
MIR_LS    = ("xlsp",   400.0,   0.50,  40)    # level shift, body on p, lvt
COPIER    = ("xcop",   100.0,   1.00,  10)    # sense / cg / vdd, lvt
COPIER_LS = ("xlsc",    80.0,   0.50,   8)    # level shift, body on sense, lvt
SENSE_AZN = ("xazn",     0.5,   0.15,   1)    # cg / sense_az / tap, lvt
SENSE_AZP = ("xazp",     0.5,   0.35,   1)    # cg / sense_az_b / tap, lvt

#            instance   mirror and switch w (um): l 1 and 0.15 (g3_nsink), 1 and 0.15 (g3_psource)
SINK_VP   = ("xvpi",     8.0)
SOURCE_VN = ("xvni",    16.0)
SINK_UC   = ("xucs",     1.0)
SINK_LS   = ("xlsi",    20.0)
SINK_LC   = ("xlci",     4.0)
SINK_SK   = ("xmsk",    60.0)
SINK_L    = (1.0, 0.15)

#            instance   w (um)  l (um)        res_generic_po
LADDER    = ("xr1",     14.0,   75.6)         # g3_ladder segment, both ladders
RL        = ("xrl1",    10.0,   37.0)         # g3_level, twelve in series

#            instance   w (um)  l (um)        res_high_po
RFN       = ("xrfn",     0.35,   1.84)         # vn_unit / vn_f
RFP       = ("xrfp",     0.35,   1.84)         # vp_unit / vp_f
RFC       = ("xrfc",     0.35,  20.0)         # vb_casc / vb_casc_f
RS        = ("xrs",      0.35,   9.2)         # sense / vmid

#            instance   w (um)  l (um)        cap_mim_m3_1, top plate first
CC        = ("xcc",     70.0,   70.0)         # g3_drive: center / bias
CS        = ("xcs",     63.0,   63.0)         # sense / vss
CFC       = ("xcfc",    45.0,   45.0)         # vb_casc_f / vss
CFN       = ("xcfn",    32.0,   32.0)         # vn_f / vss
CFP       = ("xcfp",    32.0,   32.0)         # vp_f / vdd
CHOLD     = ("xhold",   25.0,   25.0)         # g3_drive: hold / vss
CCOP      = ("xchold",  20.0,   20.0)         # cg / vdd

# Fingers wider than this are folded, at the same total width
FINGER_MAX = 10.0

# ---------------------------------------------------------------- layers
LAYERS = {
    "nwell":  (64, 20), "diff":  (65, 20), "tap":    (65, 44), "poly":   (66, 20),
    "licon":  (66, 44), "npc":   (95, 20), "nsdm":   (93, 44), "psdm":   (94, 20),
    "polyres": (66, 13), "rpm":  (86, 20), "li":     (67, 20), "mcon":   (67, 44),
    "met1":   (68, 20), "via1":  (68, 44), "met2":   (69, 20), "via2":   (69, 44),
    "met3":   (70, 20), "via3":  (70, 44), "met4":   (71, 20), "capm":   (89, 44),
    "lvtn":   (125, 44), "hvi":  (75, 20), "lvid":   (81, 60),
    "met3.pin": (70, 16), "met3.label": (70, 5),
}

# ---------------------------------------------------------------- rules
END        = 0.295    # outer source strip: licon 0.06 from the diff edge, 0.065 from the gate
INNER      = 0.300    # inner strip between two gates
ENDCAP     = 0.130    # poly past the diffusion
BAR        = 0.330    # gate contact bar, poly height
BAR_GAP    = {"n": 0.110, "p": 0.170, "nvt": 0.300}    # diffusion to its gate bar
GATE_EXT   = 0.600    # gate bar past the island, room for the gate leg
ISLAND_GAP = 0.700
WELL_GAP   = 2.500    # between nwells of different bodies
IMPLANT    = 0.125
MIM_M3     = 0.200    # bottom plate past the capm edge
MIM_KEEP   = 1.500    # unrelated metal3 to capm
VIA3_PITCH = 1.200
TRACK      = 0.340    # metal2 track width in a row's channel
PITCH      = 0.640
SPINE      = 0.600    # metal3 spine width (power: POWER_SPINE)
POWER_SPINE = 2.000
SPINE_PITCH = 1.200
ROW_GAP    = 2.000

CUTS = {  # cut: (lower, upper, size, space, enclosure used on both metals)
    "mcon": ("li",   "met1", 0.17, 0.19, 0.06),
    "via1": ("met1", "met2", 0.15, 0.17, 0.085),
    "via2": ("met2", "met3", 0.20, 0.20, 0.085),
    "via3": ("met3", "met4", 0.20, 0.20, 0.09),
}
METALS = ["li", "met1", "met2", "met3", "met4"]
POWER = ("vss", "vdd")
PORTS = ["vdd", "vss", "vb_main", "vb_casc", "vb_bleed", "vp_unit", "vn_unit", "iaux", "sensor_en",
         "sensor_en_b", "ladder_amp", "ladder_amp_b", "ladder_dir", "ladder_dir_b", "sense_az",
         "sense_az_b", "ladder_az", "ladder_az_b", "vmid", "sense"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("g3_sensor")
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


# ---------------------------------------------------------------- device pieces
def sd_strip(xc, y0, width):
    """Licon, li, mcon and metal1 on one source or drain strip; returns the metal1 bottom."""
    count = int((width - 0.24 - 0.17) / 0.34 + 1e-6) + 1
    span = (count - 1) * 0.34 + 0.17
    start = grid(y0 + (width - span) / 2)
    for k in range(count):
        rect("licon", xc - 0.085, start + k * 0.34, xc + 0.085, start + k * 0.34 + 0.17)
    low, high = start - 0.08, start + span + 0.08
    rect("li", xc - 0.085, low, xc + 0.085, high)
    _, low, _, high = cut_array("mcon", xc - 0.085, low, xc + 0.085, high, 0.17, 0.19)
    rect("met1", xc - 0.13, low - 0.06, xc + 0.13, high + 0.06)
    return low - 0.06


class Resistor:
    """A straight poly resistor, drawn along +y in its own frame and placed by a transform.

    The body (66/13) is exactly w by l. Each head ends in a metal1 pad.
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


def mim(size, x0, y0):
    """cap_mim_m3_1 with its lower-left capm corner at (x0, y0); returns capm, plate and top boxes."""
    _, w, l = size
    capm = rect("capm", x0, y0, x0 + w, y0 + l)
    plate = rect("met3", x0 - MIM_M3, y0 - MIM_M3, x0 + w + MIM_M3, y0 + l + MIM_M3)
    topm = rect("met4", x0 + 0.2, y0 + 0.2, x0 + w - 0.2, y0 + l - 0.2)
    cut_array("via3", x0 + 0.3, y0 + 0.3, x0 + w - 0.3, y0 + l - 0.3, 0.2, VIA3_PITCH - 0.2)
    return capm, plate, topm


# ---------------------------------------------------------------- row items
# A row is a line of items above a channel of metal2 tracks, one track per
# net. Every terminal leaves its item as a metal1 leg straight down to its
# net's track. Nets used in more than one row continue on metal3 spines at
# the left of the rows.
class Island:
    """One diffusion island; strips alternate source, drain from the left edge."""

    def __init__(self, kind, flavour, nf, wf, l, d, g, s, body):
        self.kind, self.flavour, self.nf, self.wf, self.l = kind, flavour, nf, wf, l
        self.d, self.g, self.s, self.body = d, g, s, body
        self.width = 2 * END + nf * l + (nf - 1) * INNER + GATE_EXT
        self.nets = {d, g, s}

    def draw(self, x0, y_bar, legs):
        gap = BAR_GAP[self.flavour if self.flavour == "nvt" else self.kind]
        y0 = y_bar + BAR + gap
        wf, l, nf = self.wf, self.l, self.nf
        right = x0 + 2 * END + nf * l + (nf - 1) * INNER
        rect("diff", x0, y0, right, y0 + wf)
        strips = [x0 + 0.145]
        for k in range(nf):
            gate = x0 + END + k * (l + INNER)
            rect("poly", gate, y_bar, gate + l, y0 + wf + ENDCAP)
            strips.append(gate + l + 0.15 if k < nf - 1 else right - 0.145)
        for k, xc in enumerate(strips):
            bottom = sd_strip(xc, y0, wf)
            legs.append((xc - 0.13, xc + 0.13, bottom + 0.1, self.d if k % 2 else self.s))

        # gate bar under the island, contacted at its right end
        x_end = right + GATE_EXT
        rect("poly", x0 + END, y_bar, x_end, y_bar + BAR)
        lx1, ly1, lx2, ly2 = cut_array("licon", x0 + END + 0.08, y_bar + 0.08, x_end - 0.08, y_bar + 0.25,
                                       0.17, 0.17)
        rect("npc", lx1 - 0.1, ly1 - 0.1, lx2 + 0.1, ly2 + 0.1)
        rect("li", lx1 - 0.08, ly1, lx2 + 0.08, ly2)
        xg = grid(x_end - 0.3)
        rect("mcon", xg - 0.085, y_bar + 0.08, xg + 0.085, y_bar + 0.25)
        legs.append((xg - 0.13, xg + 0.13, y_bar + 0.31, self.g))

        rect("nsdm" if self.kind == "n" else "psdm", x0 - IMPLANT, y0 - IMPLANT, right + IMPLANT, y0 + wf + IMPLANT)
        if self.flavour in ("lvt", "nvt"):
            rect("lvtn", x0 - 0.25, y_bar - 0.05, right + 0.25, y0 + wf + ENDCAP + 0.2)
        if self.flavour == "nvt":
            rect("lvid", x0 - 0.25, y_bar - 0.05, right + 0.25, y0 + wf + ENDCAP + 0.2)
        return y0 + wf + ENDCAP


class Piece:
    """A poly resistor lying in a row, with one leg from each named head."""

    def __init__(self, size, kind, direction, nets):
        self.size, self.kind, self.direction, self.nets_by_head = size, kind, direction, nets
        self.nets = set(nets.values())
        _, w, l = size
        self.width = (l + 5.5) if direction == "right" else (w + 2.0)
        self.body = None
        self.resistor = None

    def height(self):
        _, w, l = self.size
        return (w / 2 + 2.6) if self.direction == "right" else (l + 5.0)

    def draw(self, x0, y_bar, legs):
        _, w, l = self.size
        if self.direction == "right":
            origin = (x0 + 2.5, y_bar + 1.5)
        else:
            origin = (x0 + self.width / 2, y_bar + 2.5)
        self.resistor = Resistor(self.size, self.kind, origin, self.direction)
        for head, net in self.nets_by_head.items():
            box = self.resistor.heads[head]
            xc = box.center().x
            legs.append((xc - 0.45, xc + 0.45, box.top, net))
        return y_bar + self.height()


class Row:
    def __init__(self, kind, items, name):
        self.kind, self.items, self.name = kind, items, name
        nets = []
        for item in items:
            for net in sorted(item.nets) + ([item.body] if kind == "p" else []):
                if net not in nets:
                    nets.append(net)
        if kind == "n" and "vss" not in nets:
            nets.append("vss")
        self.nets = nets
        self.after = []          # extra drawing once items are placed (bridges)

    def channel(self):
        return 0.6 + len(self.nets) * PITCH

    def draw(self, y_base, spines):
        y_bar = grid(y_base + self.channel())
        track = {net: grid(y_bar - 0.6 - k * PITCH) for k, net in enumerate(self.nets)}
        legs = []
        tops = [y_bar]
        x = 0.0
        groups = []
        previous = object()
        for item in self.items:
            if self.kind in ("n", "p") and (not groups or (self.kind == "p" and item.body != previous)):
                if groups:
                    x += WELL_GAP
                groups.append([x, None, item.body if self.kind == "p" else "vss"])
                x += 1.2
                previous = item.body
            tops.append(item.draw(x, y_bar, legs))
            x += item.width + (ISLAND_GAP if isinstance(item, Island) else 0.0)
            if groups:
                groups[-1][1] = x
        y_top = max(tops)
        self.x_right = x

        # taps above the islands, one run per well
        y_tap = grid(y_top + 0.3 + 0.205)
        for left, right, net in groups:
            tap = "p" if self.kind == "n" else "n"
            rect("tap", left + 0.3, y_tap - 0.205, right, y_tap + 0.205)
            rect("psdm" if tap == "p" else "nsdm", left + 0.3 - IMPLANT, y_tap - 0.33, right + IMPLANT,
                 y_tap + 0.33)
            lx1, _, lx2, _ = cut_array("licon", left + 0.42, y_tap - 0.085, right - 0.12, y_tap + 0.085, 0.17, 0.17)
            rect("li", lx1 - 0.08, y_tap - 0.085, lx2 + 0.08, y_tap + 0.085)
            mx1, _, mx2, _ = cut_array("mcon", lx1 - 0.08, y_tap - 0.085, lx2 + 0.08, y_tap + 0.085, 0.17, 0.19)
            rect("met1", mx1 - 0.06, y_tap - 0.15, mx2 + 0.06, y_tap + 0.15)
            rect("met1", left + 0.3, y_tap - 0.15, mx1, y_tap + 0.15)
            legs.append((left + 0.3, left + 0.56, y_tap, net))
            if self.kind == "p":
                rect("nwell", left, y_bar - 0.3, right + 0.4, y_tap + 0.6)
            y_top = y_tap + 0.6
        for step in self.after:
            step()

        # channel: legs, vias and tracks
        span = {}
        for x1, x2, y_leg, net in legs:
            ty = track[net]
            rect("met1", x1, ty - TRACK, x2, y_leg)
            cut_array("via1", x1 + 0.055, ty - TRACK + 0.085, x2 - 0.055, ty - 0.085, 0.15, 0.17)
            low, high = span.get(net, (x1, x2))
            span[net] = (min(low, x1), max(high, x2))
        for net, (x1, x2) in span.items():
            ty = track[net]
            if net in spines:
                xs1, xs2 = spines[net]
                rect("met2", xs1, ty - TRACK, x2 + 0.05, ty)
                via("via2", xs1, ty - TRACK, xs2, ty)
                spine_reach[net].append(ty - TRACK)
                spine_reach[net].append(ty)
            else:
                rect("met2", x1 - 0.05, ty - TRACK, x2 + 0.05, ty)
        if self.name == "hold":
            rect("hvi", -0.5, y_bar - 0.5, x + 0.5, y_top + 0.2)
        return y_top


# ---------------------------------------------------------------- device lists
def fingers(size):
    _, w, l, nf = size
    wf = w / nf
    fold = max(1, math.ceil(wf / FINGER_MAX - 1e-9))
    return nf * fold, grid(wf / fold), l


def device(kind, size, d, g, s, body=None, flavour="", group=None):
    """A device as islands of at most group fingers."""
    body = body or ("vss" if kind == "n" else "vdd")
    nf, wf, l = fingers(size)
    group = group or nf
    counts = [group] * (nf // group) + ([nf % group] if nf % group else [])
    return [Island(kind, flavour, count, wf, l, d, g, s, body) for count in counts]


def mos(kind, w, l, d, g, s, body=None, flavour=""):
    return device(kind, ("", w, l, 1), d, g, s, body or ("vss" if kind == "n" else "vdd"), flavour)


def abba(first, second):
    """Islands of two matched devices in ABBA order."""
    order = []
    for k in range(max(len(first), len(second))):
        pair = (first, second) if k % 2 == 0 else (second, first)
        order += [pair[0][k]] if k < len(pair[0]) else []
        order += [pair[1][k]] if k < len(pair[1]) else []
    return order


def unit(name, gate_m, gate_a, drain):
    mid = name + "_mid"
    return (device("n", UNIT_M1, mid, gate_m, "vss") + device("n", UNIT_M3, mid, gate_a, "vss")
            + device("n", UNIT_M2, drain, "vb_casc_s", mid))


def dummy():
    return [island for size in (UNIT_M1, UNIT_M3, UNIT_M2) for island in device("n", size, "vss", "vss", "vss")]


def sink(name, size, out, en):
    _, w = size
    mirror, switch = SINK_L
    return mos("n", w, mirror, out, "vn_f", name + "_s") + mos("n", w, switch, name + "_s", en, "vss")


def drive_p(name, bias, center, end_a, end_b):
    net = lambda local: f"{name}_{local}"
    sources = abba(device("p", DRV_PSRC, net("ps1"), "vp_f", "vdd", group=4),
                   device("p", DRV_PSRC, net("ps2"), "vp_f", "vdd", group=4))
    return (sources
            + device("p", DRV_PCAS, net("src1"), "vp_casc", net("ps1"))
            + device("p", DRV_PCAS, net("src2"), "vp_casc", net("ps2"))
            + mos("p", DRV_JOIN[1], DRV_JOIN[2], net("src1"), "ladder_amp_b", net("src2"), flavour="lvt")
            + mos("p", DRV_JOIN[1], DRV_JOIN[2], net("snk"), "ladder_amp", net("src2"), flavour="lvt")
            + mos("p", DRV_SWP[1], DRV_SWP[2], end_a, "ladder_dir_b", net("src1"), flavour="lvt")
            + mos("p", DRV_SWP[1], DRV_SWP[2], end_b, "ladder_dir", net("src1"), flavour="lvt")
            + mos("p", DRV_AZP[1], DRV_AZP[2], net("hold"), "ladder_az_b", center, flavour="lvt")
            + mos("p", DRV_SWP[1], DRV_SWP[2], center, "center_on_b", bias, flavour="lvt"))


def drive_n(name, bias, center, end_a, end_b):
    net = lambda local: f"{name}_{local}"
    return (mos("n", DRV_SWN[1], DRV_SWN[2], end_b, "ladder_dir", net("snk"))
            + mos("n", DRV_SWN[1], DRV_SWN[2], end_a, "ladder_dir_b", net("snk"))
            + device("n", DRV_NCAS, net("snk"), "vn_casc", net("ns"))
            + device("n", DRV_NSNK, net("ns"), net("hold"), "vss", flavour="lvt")
            + mos("n", DRV_AZN[1], DRV_AZN[2], net("hold"), "ladder_az", center, flavour="lvt")
            + mos("n", DRV_CN[1], DRV_CN[2], center, "center_on", bias, flavour="lvt"))


# ---------------------------------------------------------------- matched slices
# Slices, left to right: dummy, then P and N in the order below, then dummy.
# P (xu1 once, xu2 to xu4 thrice) and N (xu5 to xu7 thrice, xu8 once) share
# their centroid at the array's middle. The level slice and the spare slice
# sit beside the dummies, and the auxiliary replica is split in three copies
# on each side, centred on the array.
SLICES = {
    "xu1": ("mea", "aea", "dp"), "xu2": ("mb05", "ab05", "dp"), "xu3": ("mb05", "ab05", "dp"),
    "xu4": ("mb05", "ab05", "dp"), "xu5": ("ma05", "aa05", "dn"), "xu6": ("ma05", "aa05", "dn"),
    "xu7": ("ma05", "aa05", "dn"), "xu8": ("meb", "aeb", "dn"),
}
ORDER = ["xu2", "xu5", "xu6", "xu1", "xu8", "xu3", "xu4", "xu7"]
replica = lambda: device("n", REPLICA, "iaux", "iaux", "vss")
slice_row = (replica() * 3 + unit("xlev_xul", "vb_main", "iaux", "olev") + dummy()
             + [island for name in ORDER for island in unit(name, *SLICES[name])]
             + dummy() + unit("xuc", "vb_main", "iaux", "ucd") + replica() * 3)

# Both drain-hold devices in ABBA islands of 20 fingers, the vg diode at the end
hold_row = (abba(device("n", HOLD_CG, "p", "vg", "dp", flavour="nvt", group=20),
                 device("n", HOLD_CG, "sense", "vg", "dn", flavour="nvt", group=20))
            + device("n", HOLD_CGD, "vg", "vg", "olev", flavour="nvt"))

mirror_row = (abba(device("p", MIR, "p", "pg", "vdd", flavour="lvt", group=6),
                   device("p", MIR, "sense", "pg", "vdd", flavour="lvt", group=6))
              + device("p", COPIER, "sense", "cg", "vdd", flavour="lvt")
              + device("p", LEV_MBL, "olev", "vb_bleed", "vdd"))

shift_row = (device("p", MIR_LS, "pg", "pg", "p", body="p", flavour="lvt")
             + device("p", COPIER_LS, "tap", "tap", "sense", body="sense", flavour="lvt")
             + mos("p", SENSE_AZP[1], SENSE_AZP[2], "cg", "sense_az_b", "tap", body="vdd", flavour="lvt")
             + device("p", UC_L, "ucg", "ucg", "ucd", body="ucd", flavour="lvt"))

ucd_row = (device("p", UC_D, "ucd", "ucg", "vdd", flavour="lvt")
           + device("p", UC_G, "vg", "ucg", "vdd", flavour="lvt")
           + device("p", UC_G, "ucr", "ucg", "vdd", flavour="lvt")
           + mos("p", LOGIC_P[1], LOGIC_P[2], "ucg", "sensor_en", "vdd")
           + mos("p", LOGIC_P[1], LOGIC_P[2], "vg", "sensor_en", "vdd")
           + mos("p", LOGIC_P[1], LOGIC_P[2], "pg", "sensor_en", "vdd")
           + mos("p", LOGIC_P[1], LOGIC_P[2], "cg", "sensor_en", "vdd")
           + mos("p", LOGIC_P[1], LOGIC_P[2], "center_on", "ladder_az", "vdd")
           + mos("p", LOGIC_P[1], LOGIC_P[2], "center_on", "sensor_en", "vdd")
           + mos("p", LOGIC_PB[1], LOGIC_PB[2], "center_on_b", "center_on", "vdd")
           + mos("p", VPD[1], VPD[2], "vp_casc", "vp_casc", "vdd")
           + mos("p", LOGIC_P[1], LOGIC_P[2], "vp_casc", "sensor_en", "vdd")
           + mos("p", SOURCE_VN[1], SINK_L[0], "vn_casc", "vp_f", "xvni_s")
           + mos("p", SOURCE_VN[1], SINK_L[1], "xvni_s", "sensor_en_b", "vdd")
           + mos("p", CASC_SW[1], CASC_SW[2], "vb_casc_f", "sensor_en_b", "vb_casc_s"))

logic_row = (sink("xmsk", SINK_SK, "sense", "sensor_en") + sink("xlsi", SINK_LS, "pg", "sensor_en")
             + sink("xlci", SINK_LC, "tap", "sensor_en") + sink("xucs", SINK_UC, "ucg", "sensor_en")
             + sink("xvpi", SINK_VP, "vp_casc", "sensor_en")
             + mos("n", UC_N[1], UC_N[2], "ucr", "ucr", "vss") + mos("n", UC_N[1], UC_N[2], "olev", "ucr", "vss")
             + mos("n", SENSE_AZN[1], SENSE_AZN[2], "cg", "sense_az", "tap", flavour="lvt")
             + mos("n", LOGIC_N[1], LOGIC_N[2], "center_on", "ladder_az", "xcnm")
             + mos("n", LOGIC_N[1], LOGIC_N[2], "xcnm", "sensor_en", "vss")
             + mos("n", LOGIC_N[1], LOGIC_N[2], "center_on_b", "center_on", "vss")
             + mos("n", VND[1], VND[2], "vn_casc", "vn_casc", "vss")
             + mos("n", LOGIC_N[1], LOGIC_N[2], "vn_casc", "sensor_en_b", "vss")
             + mos("n", CASC_SW[1], CASC_SW[2], "vb_casc_f", "sensor_en", "vb_casc_s")
             + mos("n", LOGIC_N[1], LOGIC_N[2], "vb_casc_s", "sensor_en_b", "vss"))

drive_p_row = (drive_p("xdm", "vb_main", "mcen", "mea", "meb")
               + drive_p("xda", "iaux", "acen", "aea", "aeb"))
drive_n_row = (drive_n("xdm", "vb_main", "mcen", "mea", "meb")
               + drive_n("xda", "iaux", "acen", "aea", "aeb"))

# ---------------------------------------------------------------- ladders
# Every segment is two series halves. The halves of one main segment and of
# the aux segment at the same tap form an ABBA quad (main, aux, aux, main),
# so each main segment shares its centroid with its aux segment and the
# ladders' ratio holds under a gradient. Tap heads face the channel; the
# halves are joined at the far end.
MAIN = ["mea", "xlm_a1", "ma05", "mcen", "mb05", "xlm_b1", "meb"]
AUX = ["aea", "xla_a1", "aa05", "acen", "ab05", "xla_b1", "aeb"]
HALF = ("xr1", LADDER[1], LADDER[2] / 2)


def ladder_row(segments):
    items = []
    for k in segments:
        items += [Piece(HALF, "generic", "up", {"lo": MAIN[k]}),
                  Piece(HALF, "generic", "up", {"lo": AUX[k]}),
                  Piece(HALF, "generic", "up", {"lo": AUX[k + 1]}),
                  Piece(HALF, "generic", "up", {"lo": MAIN[k + 1]})]
    row = Row("r", items, "ladder")

    def bridges():
        for quad in range(len(segments)):
            pieces = [item.resistor.heads["hi"] for item in items[4 * quad:4 * quad + 4]]
            rect("met1", pieces[1].left, pieces[1].bottom, pieces[2].right, pieces[1].top)
            for head in (pieces[0], pieces[3]):
                via("via1", head.left, head.bottom, head.right, head.top)
            rect("met2", pieces[0].left, pieces[0].bottom, pieces[3].right, pieces[0].top)
    row.after.append(bridges)
    return row


# ---------------------------------------------------------------- level resistors
# Twelve RL in a snake from vdd to olev, joined head to head
def level_row():
    items = [Piece(RL, "generic", "up", {"lo": "vdd"})]
    items += [Piece(RL, "generic", "up", {}) for _ in range(10)]
    items += [Piece(RL, "generic", "up", {"lo": "olev"})]
    items += [Piece(RFC, "high", "right", {"lo": "vb_casc", "hi": "vb_casc_f"}),
              Piece(RS, "high", "right", {"lo": "sense", "hi": "vmid"})]
    row = Row("r", items, "level")

    def bridges():
        for k in range(11):
            head = "hi" if k % 2 == 0 else "lo"
            first, second = items[k].resistor.heads[head], items[k + 1].resistor.heads[head]
            rect("met1", first.left, first.bottom, second.right, first.top)
    row.after.append(bridges)
    return row


filter_row = Row("r", [Piece(RFN, "high", "right", {"lo": "vn_unit", "hi": "vn_f"}),
                       Piece(RFP, "high", "right", {"lo": "vp_unit", "hi": "vp_f"})], "filters")

ROWS = [Row("n", hold_row, "hold"), Row("n", slice_row, "slices"), Row("p", mirror_row, "mirror"),
        Row("p", shift_row, "shift"), Row("p", ucd_row, "ucd"), Row("n", logic_row, "logic"),
        Row("p", drive_p_row, "drive_p"), Row("n", drive_n_row, "drive_n"),
        ladder_row([0, 1, 2]), ladder_row([3, 4, 5]), level_row(), filter_row]

# ---------------------------------------------------------------- capacitors
#          size    top plate   bottom plate
MIMS = [(CC,    "mcen",      "vb_main"), (CC,    "acen",     "iaux"),
        (CS,    "sense",     "vss"),     (CFC,   "vb_casc_f", "vss"),
        (CFN,   "vn_f",      "vss"),     (CFP,   "vp_f",     "vdd"),
        (CHOLD, "xdm_hold",  "vss"),     (CHOLD, "xda_hold", "vss"),
        (CCOP,  "cg",        "vdd")]

# ---------------------------------------------------------------- spines
rows_of = {}
for index, row in enumerate(ROWS):
    for net in row.nets:
        rows_of.setdefault(net, set()).add(index)
GLOBAL = [net for net in POWER] + sorted(
    {net for net, rows in rows_of.items() if len(rows) > 1 or net in PORTS}
    | {net for _, top_net, bottom_net in MIMS for net in (top_net, bottom_net)} - set(POWER))
spines = {}
x = -3.0
for net in GLOBAL:
    width = POWER_SPINE if net in POWER else SPINE
    spines[net] = (grid(x - width), grid(x))
    x -= width + SPINE_PITCH - SPINE
spine_reach = {net: [] for net in GLOBAL}
x_spines = x

# ---------------------------------------------------------------- rows, bottom up
y = 0.0
for row in ROWS:
    y = grid(row.draw(y, spines) + ROW_GAP)
y_rows = y

# ---------------------------------------------------------------- capacitor column
x_caps = x_spines - MIM_KEEP - MIM_M3 - 4.0
y = 0.0
for size, top_net, bottom_net in MIMS:
    _, w, l = size
    capm, plate, topm = mim(size, x_caps - w, y)
    tab = (plate.right, capm.bottom + 1.0, plate.right + 3.0, capm.bottom + 3.0)
    rect("met3", plate.right - 0.1, tab[1], tab[2], tab[3])
    stack(tab[2] - 1.0, tab[1], tab[2], tab[3], "met3", "met4")
    for net, y1, y2, x1 in ((bottom_net, tab[1], tab[3], tab[2] - 1.0),
                            (top_net, capm.top - 3.0, capm.top - 1.0, topm.right - 1.0)):
        xs1, xs2 = spines[net]
        rect("met4", x1, y1, xs2, y2)
        stack(xs1, y1, xs2, y2, "met3", "met4")
        spine_reach[net] += [y1, y2]
    y = plate.top + 3.0

for net, (x1, x2) in spines.items():
    reach = spine_reach[net]
    assert reach, f"spine {net} has no connection"
    y_top = max(reach)
    if net in PORTS:
        y_top = max(y_top, max(y_rows, y) - 1.0)
        pin("met3", net, db.DBox(x1, y_top - 1.0, x2, y_top))
    rect("met3", x1, min(reach), x2, y_top)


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
    view.save_image_with_options(str(path), 1000, 1000, 0, 0, 0, db.DBox(), False)


parser = argparse.ArgumentParser(description="Draw the g3 sensor")
parser.add_argument("--gds", default=str(ROOT / "build/layout/g3_sensor.gds"))
parser.add_argument("--png", help="also write a picture of the layout")
arguments = parser.parse_args()
GDS = Path(arguments.gds)
GDS.parent.mkdir(parents=True, exist_ok=True)
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(str(GDS), options)
bbox = top.dbbox()
print(f"g3_sensor: {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.area():.0f} um2, written to {GDS}")
if arguments.png:
    render(arguments.png)
