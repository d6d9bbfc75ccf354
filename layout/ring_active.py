#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# ring_active.py   Layout of the ring's amplifiers, gate taps and banks
# -----------------------------------------------------------------------------
import sys

import klayout.db as db

# ---- layers (GDS layer, datatype) -------------------------------------------
LAYER = {
    "nwell": (64, 20), "diff":  (65, 20), "tap":   (65, 44), "poly":  (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li":  (67, 20), "mcon":  (67, 44),
    "m1":    (68, 20), "via":   (68, 44), "m2":    (69, 20), "via2":  (69, 44),
    "m3":    (70, 20), "via3":  (70, 44), "m4":    (71, 20), "capm":  (89, 44),
    "nsdm":  (93, 44), "psdm":  (94, 20), "lvtn":  (125, 44), "npc":  (95, 20),
    "rpm":   (86, 20), "urpm": (79, 20),
}
LABEL = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
PIN = {"m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16)}

# ---- rules used for placement (um) ------------------------------------------
SD          = 0.29    # source/drain strip: licon 0.17 and 0.06 to gate or diff edge
ENDCAP      = 0.13
BAR_GAP     = 0.15    # diffusion to the shared gate bar
BAR_H       = 0.33
GAP_GROUP   = 0.30    # diffusions that share one gate bar
GAP_CONTACT = 0.65    # room for a gate contact and its riser left of a group
NWELL_NDIFF = 0.34
RISER_W     = 0.29
TRACK_W     = 0.32
TRACK_P     = 0.46
M3_W        = 0.40
Y_DIFF      = 0.50    # diffusion bottom above the rail centre
ROW_TOP_GAP = 0.90    # last track (line b) centre to the next rail centre

UNIT        = 2.50    # coarse MIM unit, across the row
UNIT_H      = 3.40    # and along the section
CAPM_SP     = 0.84
CAPM_SP_X   = 1.60    # capm under different bottom plates
PLATE_ENC   = 0.14
INSET       = 0.45    # via3 cluster centre to the capm edges
X_STRAP_A   = 2.5     # line straps, between the coarse nodes' verticals
X_STRAP_B   = 24.0
X_VSS       = 12.2    # supply straps of a section, clear of the line tracks and landings
X_VR        = 13.55
X_VDD       = 16.8
X_RES       = 7.55    # first gate resistor: both landings clear of the supply straps
OFF_PITCH   = 0.90    # off-level resistors: 0.35 poly and 0.55 apart
OFF_BODY    = 8.0     # l of XRA and XRB in circuits/ring_section.sp


def nm(value):
    return int(round(value * 200.0)) * 5


class Painter:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.implants = {name: db.Region() for name in ("nsdm", "psdm", "lvtn", "rpm", "urpm", "npc")}

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYER[layer])
        rect = db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))
        if layer in self.implants:
            self.implants[layer].insert(rect)
        else:
            self.cell.shapes(index).insert(rect)

    def finish(self):
        # Implants closer than their spacing rule are merged to one shape.
        for name, region in self.implants.items():
            merged = region.merged().sized(nm(0.2)).sized(-nm(0.2))
            self.cell.shapes(self.layout.layer(*LAYER[name])).insert(merged)


# ---- contacts and vias ------------------------------------------------------
def cuts(lo, hi, size, pitch, margin):
    count = max(1, int((hi - lo - 2 * margin - size) / pitch + 1e-6) + 1)
    start = (lo + hi) / 2 - ((count - 1) * pitch + size) / 2
    return [start + k * pitch for k in range(count)]


def cut(p, layer, x, y, half):
    # centred on the grid, so the cut keeps its size
    x, y = nm(x) / 1000.0, nm(y) / 1000.0
    p.box(layer, x - half, y - half, x + half, y + half)


def via1(p, x, y):
    cut(p, "via", x, y, 0.075)


def via2(p, x, y):
    cut(p, "via2", x, y, 0.1)


def via3(p, x, y):
    cut(p, "via3", x, y, 0.1)


def tap_rail(p, y, start, end, implant):
    p.box("tap", start, y - 0.2, end, y + 0.2)
    p.box(implant, start - 0.125, y - 0.325, end + 0.125, y + 0.325)
    for lx in cuts(start, end, 0.17, 0.34, 0.12):
        p.box("licon", lx, y - 0.085, lx + 0.17, y + 0.085)
    p.box("li", start + 0.04, y - 0.085, end - 0.04, y + 0.085)
    for mx in cuts(start, end, 0.17, 0.36, 0.1):
        p.box("mcon", mx, y - 0.085, mx + 0.17, y + 0.085)
    p.box("m1", start, y - 0.24, end, y + 0.24)
    for vx in cuts(start, end, 0.15, 2.0, 0.2):
        via1(p, vx + 0.075, y)


def landing(p, x, y):
    # The half coil's mid node lands here from met4.
    for dx in (-0.2, 0.2):
        for dy in (-0.2, 0.2):
            via1(p, x + dx, y + dy)
            via2(p, x + dx * 1.5, y + dy * 1.5)
            via3(p, x + dx * 1.5, y + dy * 1.5)
    for metal in ("m2", "m3", "m4"):
        p.box(metal, x - 0.6, y - 0.6, x + 0.6, y + 0.6)


# ---- row model --------------------------------------------------------------
class Mos:
    def __init__(self, kind, lvt, w, l, nf, g, d, s):
        self.kind, self.lvt, self.w, self.l, self.nf = kind, lvt, w, l, nf
        self.g, self.d, self.s = g, d, s

    def width(self):
        return self.nf * self.l + (self.nf + 1) * SD


class Row:
    """Devices on one rail, facing one channel of horizontal met2 tracks above."""

    def __init__(self, p, y, tracks, wmax):
        self.p, self.y = p, y
        self.tracks = tracks
        self.wmax = wmax
        self.track0 = y + Y_DIFF + wmax + BAR_GAP + BAR_H + 0.45
        self.risers = []
        self.rail_gaps = []
        self.x = 0.0

    def height(self):
        return self.track0 - self.y + TRACK_P * (len(self.tracks) - 1) + ROW_TOP_GAP

    def track_y(self, net):
        return self.track0 + TRACK_P * self.tracks.index(net)

    # -- a transistor group sharing one gate bar, contact at the left --
    def group(self, devices, supply):
        p = self.p
        self.x += GAP_CONTACT
        left = self.x
        y0 = self.y + Y_DIFF
        wtop = max(d.w for d in devices)
        bar_y = y0 + wtop + BAR_GAP
        for number, dev in enumerate(devices):
            if number:
                self.x += GAP_GROUP
            x0 = self.x
            x1 = x0 + dev.width()
            p.box("diff", x0, y0, x1, y0 + dev.w)
            implant = "nsdm" if dev.kind == "n" else "psdm"
            p.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + dev.w + 0.125)
            if dev.lvt:
                p.box("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y0 + dev.w + 0.18)
            for finger in range(dev.nf):
                gx = x0 + SD + finger * (dev.l + SD)
                p.box("poly", gx, y0 - ENDCAP, gx + dev.l, bar_y + 0.01)
            for strip in range(dev.nf + 1):
                sx = x0 + SD / 2 + strip * (dev.l + SD)
                net = dev.s if strip % 2 == 0 else dev.d
                self.strip(sx, y0, dev.w, net, supply)
            self.x = x1
        right = self.x
        # gate bar and contact
        cx = left - 0.335
        p.box("poly", cx - 0.135, bar_y, right - SD + 0.0, bar_y + BAR_H)
        lc = bar_y + BAR_H / 2
        p.box("licon", cx - 0.085, lc - 0.085, cx + 0.085, lc + 0.085)
        p.box("npc", cx - 0.185, lc - 0.185, cx + 0.185, lc + 0.185)
        p.box("li", cx - 0.085, lc - 0.18, cx + 0.085, lc + 0.18)
        p.box("mcon", cx - 0.085, lc - 0.085, cx + 0.085, lc + 0.085)
        self.risers.append((cx, lc - 0.145, devices[0].g))

    def strip(self, sx, y0, w, net, supply):
        p = self.p
        licons = cuts(y0, y0 + w, 0.17, 0.34, 0.06)
        for ly in licons:
            p.box("licon", sx - 0.085, ly, sx + 0.085, ly + 0.17)
        li0 = min(y0, licons[0] - 0.08)
        li1 = max(y0 + w, licons[-1] + 0.25)
        p.box("li", sx - 0.085, li0, sx + 0.085, li1)
        mcons = cuts(y0, y0 + w, 0.17, 0.36, 0.06)
        for my in mcons:
            p.box("mcon", sx - 0.085, my, sx + 0.085, my + 0.17)
        if net == supply:
            p.box("m1", sx - RISER_W / 2, self.y, sx + RISER_W / 2, mcons[-1] + 0.23)
        else:
            self.risers.append((sx, mcons[0] - 0.06, net))

    # -- P devices in an n-well island with its own tap --
    def island(self, groups):
        p = self.p
        x0 = self.x + NWELL_NDIFF
        self.x = x0
        top = 0.0
        for devices in groups:
            self.group(devices, "vr")
            top = max(top, max(d.w for d in devices))
        right = self.x
        x1 = right + 0.55
        p.box("nwell", x0, self.y - 0.38, x1, self.y + Y_DIFF + top + 0.18)
        # The tap stays 0.3 inside the well so its implant clears the corners of nsdm outside.
        p.box("tap", x0 + 0.3, self.y - 0.2, x1 - 0.3, self.y + 0.2)
        p.box("nsdm", x0 + 0.175, self.y - 0.325, x1 - 0.175, self.y + 0.325)
        for lx in cuts(x0 + 0.3, x1 - 0.3, 0.17, 0.34, 0.12):
            p.box("licon", lx, self.y - 0.085, lx + 0.17, self.y + 0.085)
        p.box("li", x0 + 0.3, self.y - 0.085, x1 - 0.3, self.y + 0.085)
        for mx in cuts(x0 + 0.3, x1 - 0.3, 0.17, 0.36, 0.06):
            p.box("mcon", mx, self.y - 0.085, mx + 0.17, self.y + 0.085)
        p.box("m1", x0 + 0.18, self.y - 0.24, x1 - 0.05, self.y + 0.24)
        self.risers.append((right + 0.35, self.y, "vr"))
        self.rail_gaps.append((x0 - 0.13, x1 + 0.13))
        self.x = x1 + NWELL_NDIFF - GAP_CONTACT + 0.55

    # -- high-sheet poly resistor, input head at the rail, output head up --
    def resistor(self, net_out, gap_before):
        p = self.p
        rx = self.x + gap_before
        ry = self.y + 0.75
        width = 5.73
        body = 0.51      # Magic reads the body 0.16 short and needs 0.35
        head = 2.2
        top = ry + 2 * head + body
        p.box("poly", rx, ry, rx + width, top)
        p.box("polyres", rx, ry + head, rx + width, ry + head + body)
        p.box("npc", rx - 0.1, ry - 0.1, rx + width + 0.1, top + 0.1)
        p.box("rpm", rx - 0.2, ry - 0.2, rx + width + 0.2, top + 0.2)
        p.box("psdm", rx - 0.2, ry - 0.2, rx + width + 0.2, top + 0.2)
        pins = []
        for h0 in (ry, ry + head + body):
            for k in range(8):
                sx = rx + 0.285 + k * 0.71
                p.box("licon", sx, h0 + 0.08 + (0.04 if h0 > ry else 0.0),
                      sx + 0.19, h0 + 2.08 + (0.04 if h0 > ry else 0.0))
            l0 = h0 + (0.04 if h0 > ry else 0.0)
            p.box("li", rx + 0.205, l0, rx + width - 0.205, l0 + 2.16)
            for mx in cuts(rx + 0.205, rx + width - 0.205, 0.17, 0.36, 0.06):
                for my in cuts(l0 + 0.3, l0 + 1.86, 0.17, 0.36, 0.0):
                    p.box("mcon", mx, my, mx + 0.17, my + 0.17)
            p.box("m1", rx + 0.2, l0 + 0.24, rx + width - 0.2, l0 + 1.92)
            pins.append((rx + width / 2, l0 + 1.08))
        self.risers.append((rx + width / 2, pins[1][1], net_out))
        self.x = rx + width
        landing(p, *pins[0])
        return pins[0]

    # -- channel: risers and vias, track extents collected by net --
    def channel(self, segments):
        p = self.p
        for x, y_from, net in self.risers:
            ty = self.track_y(net)
            p.box("m1", x - RISER_W / 2, y_from, x + RISER_W / 2, ty + 0.16)
            via1(p, x + 0.015, ty)
            segments.setdefault((id(self), self.tracks.index(net), net), []).append(x)

    def rail(self, x0, x1):
        p = self.p
        pieces = [(x0, x1)]
        for g0, g1 in self.rail_gaps:
            kept = []
            for start, end in pieces:
                if g1 <= start or g0 >= end:
                    kept.append((start, end))
                    continue
                if g0 > start:
                    kept.append((start, g0))
                if g1 < end:
                    kept.append((g1, end))
            pieces = kept
        for start, end in pieces:
            if end - start >= 1.0:
                tap_rail(self.p, self.y, start, end, "psdm")


# ---- coarse bank and amplifiers ---------------------------------------------
# Every coarse cell is one group: its switch and its two pull-downs under one gate bar.
def coarse(row):
    for bit in (2, 1, 0):
        x, y, ctrl = "xc%d" % bit, "yc%d" % bit, "c%d" % bit
        for _ in range(1 << bit):
            row.group([Mos("n", False, 3.5, 0.15, 1, ctrl, x, y),
                       Mos("n", False, 0.42, 0.15, 1, ctrl, x, "vss"),
                       Mos("n", False, 0.42, 0.15, 1, ctrl, y, "vss")], "vss")


# ---- off-level resistors ------------------------------------------------------
def off_resistor(p, rx, ry):
    """One xhigh poly resistor of 0.35 um, upright; returns its lower and upper pins."""
    width, head = 0.35, 2.2
    top = ry + 2 * head + OFF_BODY
    p.box("poly", rx, ry, rx + width, top)
    p.box("polyres", rx, ry + head, rx + width, ry + head + OFF_BODY)
    pins = []
    for h0 in (ry, ry + head + OFF_BODY):
        shift = 0.04 if h0 > ry else 0.0
        p.box("licon", rx + 0.08, h0 + 0.08 + shift, rx + 0.27, h0 + 2.08 + shift)
        l0 = h0 + shift
        p.box("li", rx, l0, rx + width, l0 + 2.16)
        for my in cuts(l0 + 0.3, l0 + 1.86, 0.17, 0.36, 0.0):
            p.box("mcon", rx + 0.09, my, rx + 0.26, my + 0.17)
        p.box("m1", rx, l0 + 0.24, rx + width, l0 + 1.92)
        pins.append((rx + width / 2, l0 + 1.08))
    return pins


def off_level(p, ry, landings, straps):
    """A resistor from its line to each coarse cell's x and y, those of one bit around the
    bit's landing."""
    left, right, top = None, None, ry
    buses = {"a": [straps["a"]], "b": [straps["b"]]}
    for net, line in (("xc2", "a"), ("xc1", "a"), ("xc0", "a"),
                      ("yc0", "b"), ("yc1", "b"), ("yc2", "b")):
        count = 1 << int(net[-1])
        lx = landings[net][0]
        xs = [lx + (k - (count - 1) / 2) * OFF_PITCH for k in range(count)]
        if count == 1:
            # beside the landing, so via1 and via2 do not stack
            xs = [lx - OFF_PITCH / 2]
        low_y = None
        for cx in xs:
            (_, low_y), (_, high_y) = off_resistor(p, cx - 0.175, ry)
            via1(p, cx, low_y)
            via1(p, cx, high_y)
            buses[line].append(cx)
        p.box("m2", min(xs + [lx]) - 0.25, low_y - 0.2, max(xs + [lx]) + 0.25, low_y + 0.2)
        via2(p, lx, low_y)
        left = xs[0] if left is None else min(left, xs[0])
        right = max(right or xs[-1], xs[-1])
        top = high_y
    for line, xs in buses.items():
        p.box("m2", min(xs) - 0.25, top - 0.2, max(xs) + 0.25, top + 0.2)
        via2(p, xs[0], top)
    end = ry + 4.4 + OFF_BODY
    for layer, grow in (("npc", 0.1), ("urpm", 0.2), ("psdm", 0.2)):
        p.box(layer, left - 0.175 - grow, ry - grow, right + 0.175 + grow, end + grow)


def amplifiers(row):
    row.group([Mos("n", True, 10.0, 0.3, 1, "ga", "a", "vss")], "vss")
    row.island([[Mos("p", True, 10.0, 0.35, 2, "ga", "a", "vr")]])
    pins = [row.resistor("ga", X_RES - row.x), row.resistor("gb", 0.6)]
    row.x += 0.8
    row.island([[Mos("p", True, 10.0, 0.35, 2, "gb", "b", "vr")]])
    row.group([Mos("n", True, 10.0, 0.3, 1, "gb", "b", "vss")], "vss")
    return pins


# ---- rows of a section ------------------------------------------------------
ROWS = [
    ("amp", 10.0, ["a", "vr", "ga", "gb", "b"]),
    ("c",   3.5,  ["a", "xc0", "xc1", "xc2", "c0", "c1", "c2", "vr", "yc0", "yc1", "yc2", "b"]),
]
GLOBAL = {"c0", "c1", "c2", "vr"}


# ---- bank cell --------------------------------------------------------------
# A cell is one column: the NMOS strips from the vss rail up (vss, g, x, a, x, b, x) and the
# pull-up's (x, g, vdd) above them. Lines a and b and each bit's gate cross the columns of a
# row as poly lines. Lines a and b are contacted together in a wide gap every fourth column,
# and each bit's gate in a gap of its own.
BANK_FINGER_L = 0.20    # l of XFA and XFB in circuits/bank_cell.sp
COL_W         = 0.42
GAP_WIDE      = 0.55    # poly licon 0.19 from the diffusion on either side
GAP_NARROW    = 0.27
GAP_GATE      = 0.64    # Magic keeps a poly licon 0.235 from P+ diffusion (licon.9, psdm.5a)
X_BANK        = 0.6
STRIP_LVT     = 0.42    # Magic wants the low-Vt gate 0.415 from the switch's gate (lvtn.3b)
STRIP_MID     = 0.50    # parts the poly lines a and b (Magic: 1.12 fF on a row of 40, 1.79 at 0.29)
M1_LINE       = 0.23
AMP_GAP       = 1.0     # bank's top rail to the amplifier row's rail


def stack(y, parts):
    spans = {}
    for name, height in parts:
        spans.setdefault(name, []).append((y, y + height))
        y += height
    return spans, y


NMOS, N_TOP = stack(Y_DIFF, [("vss", SD), ("gn", 0.15), ("x", STRIP_LVT), ("a", BANK_FINGER_L),
                             ("x", STRIP_MID), ("b", BANK_FINGER_L), ("x", SD)])
P_BOT = N_TOP + NWELL_NDIFF + 0.18
PMOS, P_TOP = stack(P_BOT, [("x", SD), ("gp", 0.15), ("vdd", SD)])
BANK_H = P_TOP + Y_DIFF
LINE_Y = {name: sum(spans[0]) / 2 for name, spans in list(NMOS.items()) + list(PMOS.items())
          if name in ("gn", "a", "b", "gp")}
Y_B = LINE_Y["b"] + 0.30      # line b's met2 track, clear of line a's met1
Y_X = Y_B + 0.385             # x joins its bit's columns in met1


def slots():
    lower = [0.54 + k * TRACK_P for k in range(4)]
    upper = [Y_X + 0.415 + k * TRACK_P for k in range(4)]
    return ([y for y in lower if y <= LINE_Y["a"] - 0.415] +
            [y for y in upper if y <= BANK_H - 0.54])


G_SLOTS = slots()   # gate tracks on met2, clear of the rails, the line tracks and x

# Rows from the bottom, each with its direction from the vss rail to the vdd rail and its bits.
# The tracking row is drawn in sections 0 and 4 only.
BANK_ROWS = [
    ("tracking", -1, [("t3", 16), ("t2", 8), ("t1", 4), ("t0", 2)]),
    ("medium",   +1, [("m3", 40)]),
    ("medium",   -1, [("m2", 20), ("m1", 10), ("m0", 5)]),
]


def bank_rail(index, sign):
    """(vss rail, vdd rail) of a bank row."""
    low, high = index * BANK_H, (index + 1) * BANK_H
    return (low, high) if sign > 0 else (high, low)


Y_AMP = len(BANK_ROWS) * BANK_H + AMP_GAP

# met4 buses over the bank's rails, clear of the line tracks
VSS_BUS = [(BANK_H - LINE_Y["a"] + 0.415, BANK_H + LINE_Y["a"] - 0.415),
           (3 * BANK_H - LINE_Y["a"] + 0.415, Y_AMP + 0.2)]
VR_BUS  = [(BANK_H - Y_B - 4.83, BANK_H - Y_B - 0.43)]
VDD_BUS = [(2 * BANK_H - 0.5, 2 * BANK_H + 0.5)]


def bank_cell(p, x, rail, sign):
    def box(layer, x0, y0, x1, y1):
        p.box(layer, x + x0, rail + sign * y0, x + x1, rail + sign * y1)

    cx = COL_W / 2
    box("diff", 0, Y_DIFF, COL_W, N_TOP)
    box("nsdm", -0.125, Y_DIFF - 0.125, COL_W + 0.125, N_TOP + 0.125)
    box("lvtn", -0.18, NMOS["a"][0][0] - 0.18, COL_W + 0.18, NMOS["b"][0][1] + 0.18)
    box("diff", 0, P_BOT, COL_W, P_TOP)
    box("psdm", -0.125, P_BOT - 0.125, COL_W + 0.125, P_TOP + 0.125)
    centres = {}
    for spans in (NMOS, PMOS):
        for net in ("vss", "x", "vdd"):
            for y0, y1 in spans.get(net, []):
                yc = (y0 + y1) / 2
                cut(p, "licon", x + cx, rail + sign * yc, 0.085)
                centres.setdefault(net, []).append(yc)
    box("li", cx - 0.165, -0.085, cx + 0.165, centres["vss"][0] + 0.085)
    box("li", cx - 0.165, centres["x"][0] - 0.085, cx + 0.165, centres["x"][-1] + 0.085)
    box("li", cx - 0.165, centres["vdd"][0] - 0.085, cx + 0.165, BANK_H + 0.085)
    cut(p, "mcon", x + cx, rail + sign * Y_X, 0.085)


def poly_contact(p, x, y, line0, line1):
    p.box("poly", x - 0.165, min(y - 0.135, line0), x + 0.165, max(y + 0.135, line1))
    cut(p, "licon", x, y, 0.085)
    p.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)


def columns(bits):
    """Column positions, contact gap centres and each bit's gate gap of a row."""
    count = sum(n for _, n in bits)
    if len(bits) > len(G_SLOTS):
        raise SystemExit("bank row: %d bits and %d gate tracks" % (len(bits), len(G_SLOTS)))
    gate_gap, bounds = {}, set()
    start = 0
    for net, n in bits:
        k = start + n // 2 - 1
        gate_gap[net] = k - 1 if k % 4 == 3 and k > start else k
        start += n
        bounds.add(start - 1)
    lines = {k for k in range(count - 1) if k % 4 == 3 or k in bounds} - set(gate_gap.values())

    def gap(k):
        if k in gate_gap.values():
            return GAP_GATE
        return GAP_WIDE if k in lines else GAP_NARROW

    xs = [X_BANK]
    for k in range(count - 1):
        xs.append(xs[-1] + COL_W + gap(k))
    centre = {k: xs[k] + COL_W + gap(k) / 2 for k in lines | set(gate_gap.values())}
    centre[-1] = X_BANK - GAP_WIDE / 2
    centre[count - 1] = xs[-1] + COL_W + GAP_WIDE / 2
    return xs, centre, gate_gap


def bank_width():
    return max(columns(bits)[1][sum(n for _, n in bits) - 1] for _, _, bits in BANK_ROWS) + 0.6


def bank_row(p, rail, sign, bits):
    """Cells, poly lines and tracks of one row; returns its gate tracks and line taps."""
    def at(y):
        return rail + sign * y

    def line(name):
        y0, y1 = NMOS[name][0] if name in NMOS else PMOS[name][0]
        return min(at(y0), at(y1)), max(at(y0), at(y1))

    xs, centre, gate_gap = columns(bits)
    count = len(xs)
    for x in xs:
        bank_cell(p, x, rail, sign)

    # gate lines, gate contacts and x
    tracks = []
    start = 0
    for (net, n), slot in zip(bits, G_SLOTS):
        first, last = xs[start], xs[start + n - 1] + COL_W
        gx = centre[gate_gap[net]]
        for name in ("gn", "gp"):
            y0, y1 = line(name)
            p.box("poly", first - ENDCAP, y0, max(last + ENDCAP, gx + 0.165), y1)
            poly_contact(p, gx, at(LINE_Y[name]), y0, y1)
        ys = sorted(at(y) for y in (LINE_Y["gn"], LINE_Y["gp"], slot))
        p.box("li", gx - 0.085, ys[0] - 0.165, gx + 0.085, ys[-1] + 0.165)
        cut(p, "mcon", gx, at(slot), 0.085)
        p.box("m1", gx - 0.145, at(slot) - 0.16, gx + 0.145, at(slot) + 0.16)
        via1(p, gx, at(slot))
        p.box("m1", first + COL_W / 2 - 0.145, at(Y_X) - M1_LINE / 2,
              xs[start + n - 1] + COL_W / 2 + 0.145, at(Y_X) + M1_LINE / 2)
        tracks.append((net, at(slot)))
        start += n

    # Line a runs on met1 and line b on met2, so the two tracks never face each other on one
    # layer.
    ends = (centre[-1] - 0.165, centre[count - 1] + 0.165)
    for k, gx in sorted(centre.items()):
        if k in gate_gap.values():
            continue
        for name in "ab":
            y0, y1 = line(name)
            y = at(LINE_Y[name])
            poly_contact(p, gx, y, y0, y1)
            p.box("li", gx - 0.085, y - 0.165, gx + 0.085, y + 0.165)
            cut(p, "mcon", gx, y, 0.085)
            if name == "a":
                p.box("m1", gx - 0.145, y - M1_LINE / 2, gx + 0.145, y + M1_LINE / 2)
            else:
                p.box("m1", gx - 0.16, min(y - 0.115, at(Y_B) - 0.13),
                      gx + 0.16, max(y + 0.115, at(Y_B) + 0.13))
                via1(p, gx, at(Y_B))
    taps = {}
    for name, sx in (("a", X_STRAP_A), ("b", X_STRAP_B)):
        y0, y1 = line(name)
        p.box("poly", ends[0], y0, ends[1], y1)
        y = at(LINE_Y[name] if name == "a" else Y_B)
        start, stop = min(ends[0], sx - 0.185), max(ends[1], sx + 0.185)
        if name == "a":
            p.box("m1", start, y - M1_LINE / 2, stop, y + M1_LINE / 2)
            p.box("m1", sx - 0.16, y - 0.13, sx + 0.16, y + 0.13)
            via1(p, sx, y)
            p.box("m2", sx - 0.185, y - 0.145, sx + 0.185, y + 0.145)
        else:
            p.box("m2", start, y - 0.13, stop, y + 0.13)
            p.box("m2", sx - 0.185, y - 0.145, sx + 0.185, y + 0.145)
        via2(p, sx, y)
        taps[name] = y
    return tracks, taps


def bank(p, tracking, width):
    """Rows of the bank; returns the gate tracks, the line taps and the rails by net."""
    tracks, taps, rails = [], {"a": [], "b": []}, {"vss": set(), "vdd": set()}
    for index, (kind, sign, bits) in enumerate(BANK_ROWS):
        if kind == "tracking" and not tracking:
            continue
        vss, vdd = bank_rail(index, sign)
        row_tracks, row_taps = bank_row(p, vss, sign, bits)
        tracks += row_tracks
        for net, y in row_taps.items():
            taps[net].append(y)
        rails["vss"].add(vss)
        rails["vdd"].add(vdd)
        well = sorted((vss + sign * (N_TOP + NWELL_NDIFF), vdd + sign * 0.38))
        p.box("nwell", -0.3, well[0], width + 0.3, well[1])
    for net, implant in (("vss", "psdm"), ("vdd", "nsdm")):
        for y in rails[net]:
            tap_rail(p, y, 0.2, width - 0.2, implant)
    return tracks, taps, {net: sorted(ys) for net, ys in rails.items()}


# ---- MIM region -------------------------------------------------------------
def mim(p, x, y):
    p.box("capm", x, y, x + UNIT, y + UNIT_H)


def top_contact(p, cx, cy):
    # Top plates are reached by small via3 clusters near the middle of each group: Magic
    # counts met4 over a capm as capacitance between the plates, 1.4 fF for a covered unit.
    p.box("m4", cx - 0.39, cy - 0.39, cx + 0.39, cy + 0.39)
    for dx in (-0.2, 0.2):
        for dy in (-0.2, 0.2):
            via3(p, cx + dx, cy + dy)


def m4_link(p, x0, y0, x1, y1):
    p.box("m4", min(x0, x1) - 0.15, min(y0, y1) - 0.15, max(x0, x1) + 0.15, max(y0, y1) + 0.15)


def unit_group(p, gx, ym, cols, rows, low=False):
    """Units of one bottom plate, contacts at the corners that face the group's middle."""
    step = UNIT + CAPM_SP
    step_y = UNIT_H + CAPM_SP
    xs = [gx + UNIT / 2] if cols == 1 else [gx + UNIT - INSET, gx + step + INSET]
    ys = [ym + UNIT_H - INSET, ym + step_y + INSET][:rows]
    if low:
        ys = [ym + INSET]
    for c in range(cols):
        for r in range(rows):
            mim(p, gx + c * step, ym + r * step_y)
            top_contact(p, xs[c], ys[r])
    p.box("m4", xs[0] - 0.39, ys[0] - 0.39, xs[-1] + 0.39, ys[-1] + 0.39)
    return (xs[0] + xs[-1]) / 2, ys[0] - 0.39


def section(layout, tracking):
    cell = layout.create_cell("ring_section_track" if tracking else "ring_section")
    p = Painter(layout, cell)
    y = Y_AMP
    rows = {}
    for name, wmax, tracks in ROWS:
        rows[name] = Row(p, y, tracks, wmax)
        y += rows[name].height()
    pins = dict(zip(("bm_up", "am_up"), amplifiers(rows["amp"])))
    coarse(rows["c"])

    # MIM region above the off-level resistors: coarse units on a (three bottom plates), then
    # the units on b
    ry = y + 0.3
    ym = ry + 4.4 + OFF_BODY + 1.2
    step = UNIT + CAPM_SP
    step_y = UNIT_H + CAPM_SP
    gap = ym + UNIT_H + CAPM_SP / 2
    x0 = 1.0
    plates = {"xc2": (x0, 2, 2), "xc1": (x0 + 2 * step + CAPM_SP_X - CAPM_SP, 1, 2),
              "xc0": (x0 + 3 * step + 2 * CAPM_SP_X - CAPM_SP, 1, 1)}
    landings = {}
    reach = 0.0
    for net, (px, cols, tiers) in plates.items():
        cx, _ = unit_group(p, px, ym, cols, tiers)
        m4_link(p, cx, ym + UNIT_H - INSET, cx, gap)
        reach = max(reach, cx)
        wx = cols * step - CAPM_SP
        wy = tiers * step_y - CAPM_SP
        p.box("m3", px - PLATE_ENC, ym - PLATE_ENC, px + wx + PLATE_ENC, ym + wy + PLATE_ENC)
        landings[net] = (px + wx / 2, ym - PLATE_ENC)
    xa, xb = X_STRAP_A, X_STRAP_B
    m4_link(p, xa, gap, reach, gap)
    p.box("m4", xa - 0.3, ym - 1.9, xa + 0.3, gap)
    via3(p, xa, ym - 1.6)
    x4 = plates["xc0"][0] + UNIT + CAPM_SP_X
    groups = {"yc0": (0, 1, 1), "yc1": (1, 1, 2), "yc2": (2, 2, 2)}
    for net, (col, cols, tiers) in groups.items():
        lx, bottom = unit_group(p, x4 + col * step, ym, cols, tiers, low=(tiers == 1))
        p.box("m4", lx - 0.3, ym - 1.9, lx + 0.3, bottom + 0.1)
        via3(p, lx, ym - 1.6)
        landings[net] = (lx, ym - 1.4)
    bx1 = x4 + 3 * step + UNIT
    p.box("m3", x4 - PLATE_ENC, ym - PLATE_ENC, bx1 + PLATE_ENC, ym + step_y + UNIT_H + PLATE_ENC)
    off_level(p, ry, landings, {"a": xa, "b": xb})
    width = max(bx1 + PLATE_ENC + 1.0, bank_width())
    gates, line_taps, rails = bank(p, tracking, width)

    # verticals: line straps from the bank through every row, coarse nodes into the top channel
    segments = {}
    for row in rows.values():
        row.channel(segments)
    straps = {"a": (xa, ym - 1.4), "b": (xb, ym)}
    for net, (sx, stop) in straps.items():
        bottom = min(line_taps[net])
        for row in rows.values():
            if (id(row), row.tracks.index(net), net) in segments:
                ty = row.track_y(net)
                via2(p, sx, ty)
                segments.setdefault((id(row), row.tracks.index(net), net), []).append(sx)
        p.box("m3", sx - M3_W / 2, bottom - 0.2, sx + M3_W / 2, stop)

    # supply straps: every rail and vr track of the section to the met4 buses
    supplies = (("vss", X_VSS, VSS_BUS, rails["vss"] + [row.y for row in rows.values()]),
                ("vr", X_VR, VR_BUS, [row.track_y("vr") for row in rows.values()]),
                ("vdd", X_VDD, VDD_BUS, rails["vdd"]))
    for _, sx, buses, taps in supplies:
        low = min([bus[0] + 0.1 for bus in buses] + [ty - 0.25 for ty in taps])
        high = max([bus[1] - 0.1 for bus in buses] + [ty + 0.25 for ty in taps])
        p.box("m3", sx - 0.5, low, sx + 0.5, high)
        for ty in taps:
            via2(p, sx - 0.25, ty)
            via2(p, sx + 0.25, ty)
        for bus in buses:
            for vy in cuts(bus[0] + 0.1, bus[1] - 0.1, 0.2, 0.4, 0.1):
                via3(p, sx - 0.2, vy + 0.1)
                via3(p, sx + 0.2, vy + 0.1)
    crow = rows["c"]
    for net, (lx, stop) in landings.items():
        ty = crow.track_y(net)
        p.box("m3", lx - M3_W / 2, ty - 0.2, lx + M3_W / 2, stop)
        via2(p, lx, ty)
        segments.setdefault((id(crow), crow.tracks.index(net), net), []).append(lx)

    # local tracks
    rowmap = {id(row): row for row in rows.values()}
    by_track = {}
    for (rid, index, net), xs in segments.items():
        if net in GLOBAL:
            continue
        row = rowmap[rid]
        ty = row.track0 + TRACK_P * index
        start, end = min(xs) - 0.3, max(xs) + 0.3
        p.box("m2", start, ty - TRACK_W / 2, end, ty + TRACK_W / 2)
        by_track.setdefault((rid, index), []).append((start, end, net))
    for spans in by_track.values():
        spans.sort()
        for (_, end, first), (start, _, second) in zip(spans, spans[1:]):
            if start - end < 0.14:
                raise SystemExit("track overlap: %s and %s" % (first, second))

    for row in rows.values():
        row.rail(0.2, width - 0.2)
    p.finish()
    info = {"width": width, "rows": rows, "pins": pins, "a": (xa, ym - 2.0), "b": (xb, ym - 2.0),
            "gates": gates, "rails": rails}
    return cell, info


# ---- ring: eight sections and the global tracks -----------------------------
def label(layout, cell, metal, text, x, y):
    cell.shapes(layout.layer(*PIN[metal])).insert(db.Box(nm(x - 0.1), nm(y - 0.1), nm(x + 0.1), nm(y + 0.1)))
    cell.shapes(layout.layer(*LABEL[metal])).insert(db.Text(text, db.Trans(db.Point(nm(x), nm(y)))))


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ring_active")
    plain, info = section(layout, False)
    track, track_info = section(layout, True)
    pitch = info["width"] + 0.6
    for k in range(8):
        cell = track if k in (0, 4) else plain
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(nm(k * pitch), 0))))
    p = Painter(layout, top)
    right = 8 * pitch
    rows = info["rows"]
    for row in rows.values():
        p.box("m2", -0.5, row.y - 0.16, right, row.y + 0.16)
        for net in row.tracks:
            if net in GLOBAL:
                ty = row.track_y(net)
                p.box("m2", -0.5, ty - TRACK_W / 2, right, ty + TRACK_W / 2)
                if net != "vr":
                    label(layout, top, "m2", net, -0.3, ty)
    for ys in track_info["rails"].values():
        for y in ys:
            p.box("m2", -0.5, y - 0.16, right, y + 0.16)
    for net, ty in track_info["gates"]:
        p.box("m2", -0.5, ty - 0.13, right, ty + 0.13)
        label(layout, top, "m2", net, -0.3, ty)
    for net, buses in (("vss", VSS_BUS), ("vr", VR_BUS), ("vdd", VDD_BUS)):
        for bus in buses:
            p.box("m4", -0.5, bus[0], right, bus[1])
        label(layout, top, "m4", net, -0.3, (buses[0][0] + buses[0][1]) / 2)

    for k in range(8):
        ox = k * pitch
        label(layout, top, "m3", "a%d" % k, ox + info["a"][0], info["a"][1])
        label(layout, top, "m3", "b%d" % k, ox + info["b"][0], info["b"][1])
        up = (k - 1) % 8
        bm_up = "am7" if k == 0 else "bm%d" % up
        am_up = "bm7" if k == 0 else "am%d" % up
        label(layout, top, "m4", bm_up, ox + info["pins"]["bm_up"][0], info["pins"]["bm_up"][1])
        label(layout, top, "m4", am_up, ox + info["pins"]["am_up"][0], info["pins"]["am_up"][1])
    p.finish()
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: ring_active.py OUT.gds")
    main(sys.argv[1])
