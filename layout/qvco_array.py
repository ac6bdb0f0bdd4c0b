"""qvco_array layout for SKY130, drawn with klayout.db: writes build/gds/qvco_array.gds."""

import math
import os
import sys

import klayout.db as db

# kit layers (GDS layer, datatype), as in the Magic tech file's cifinput section
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "polyres": (66, 13), "npc": (95, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "rpm": (86, 20), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "capm": (89, 44),
}
LABELS = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

GRID = 0.005


def nm(value):
    """Microns to database units, refusing anything off the 5 nm grid."""
    steps = value / GRID
    if abs(steps - round(steps)) > 1e-6:
        raise ValueError(f"{value} um is off the 5 nm grid")
    return int(round(steps)) * 5


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    """A cell with box drawing in microns."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x1, y1, x2, y2):
        if x2 < x1:
            x1, x2 = x2, x1
        if y2 < y1:
            y1, y2 = y2, y1
        self.cell.shapes(self.layer(name)).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))

    def square(self, name, x, y, size):
        half = size / 2
        self.box(name, x - half, y - half, x + half, y + half)

    def place(self, child, x, y, mirror_x=False, mirror_y=False):
        """Place a child cell; mirror_x flips x (about the y axis), mirror_y flips y."""
        if mirror_x:
            trans = db.Trans(db.Trans.M90, nm(x), nm(y))
        elif mirror_y:
            trans = db.Trans(db.Trans.M0, nm(x), nm(y))
        else:
            trans = db.Trans(db.Trans.R0, nm(x), nm(y))
        self.cell.insert(db.CellInstArray(child.cell.cell_index(), trans))

    def label(self, metal, text, x, y):
        index = self.layout.layer(*LABELS[metal])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(nm(snap(x)), nm(snap(y)))))


def cuts(start, stop, size, pitch, margin):
    """Centres of as many cuts as fit in [start, stop], centred."""
    room = stop - start - 2 * margin - size
    if room < -1e-9:
        return []
    count = int(math.floor(room / pitch + 1e-9)) + 1
    span = (count - 1) * pitch
    first = snap((start + stop) / 2 - span / 2)
    return [snap(first + i * pitch) for i in range(count)]


# contacts and vias

def via1(d, x, y):
    d.square("via1", x, y, 0.15)
    d.square("m1", x, y, 0.32)
    d.square("m2", x, y, 0.32)


def via2(d, x, y):
    d.square("via2", x, y, 0.2)
    d.square("m2", x, y, 0.38)
    d.square("m3", x, y, 0.5)


def via3(d, x, y):
    d.square("via3", x, y, 0.2)
    d.square("m3", x, y, 0.5)
    d.square("m4", x, y, 0.5)


def stack(d, x, y, low, high):
    """Via stack between two metals at one point, with landing pads."""
    order = ["m1", "m2", "m3", "m4"]
    steps = {"m1": via1, "m2": via2, "m3": via3}
    for metal in order[order.index(low):order.index(high)]:
        steps[metal](d, x, y)


# devices

class Mos:
    """Geometry of a drawn MOSFET: fingers along y, source/drain stripes on met1."""

    def __init__(self, **kw):
        self.__dict__.update(kw)


def mos_cell(layout, name, kind, finger_w, length, fingers, bars=("top", "bottom")):
    """One MOSFET with vertical gate fingers and gate bars on li, origin at the diffusion's
    lower left. Every source/drain region gets a met1 stripe over the diffusion."""
    d = Drawing(layout, name)
    end, inner = 0.31, 0.33
    gates = []
    x = end
    for _ in range(fingers):
        gates.append(x)
        x += length + inner
    width = x - inner + end
    d.box("diff", 0, 0, width, finger_w)
    implant = "nsdm" if kind == "n" else "psdm"
    d.box(implant, -0.125, -0.125, width + 0.125, finger_w + 0.125)

    # source/drain contacts
    centres = [end - 0.08 - 0.085] + [g + length + 0.08 + 0.085 for g in gates[:-1]]
    centres.append(gates[-1] + length + 0.08 + 0.085)
    rows = cuts(0, finger_w, 0.17, 0.34, 0.06)
    stripes = []
    for cx in centres:
        cx = snap(cx)
        for cy in rows:
            d.square("licon", cx, cy, 0.17)
        li_y1, li_y2 = rows[0] - 0.085 - 0.08, rows[-1] + 0.085 + 0.08
        d.box("li", cx - 0.085, li_y1, cx + 0.085, li_y2)
        mrows = cuts(li_y1, li_y2, 0.17, 0.36, 0.0)
        for cy in mrows:
            d.square("mcon", cx, cy, 0.17)
        y1, y2 = mrows[0] - 0.085 - 0.06, mrows[-1] + 0.085 + 0.06
        d.box("m1", cx - 0.13, y1, cx + 0.13, y2)
        stripes.append((cx, y1, y2))

    # gates and bars
    bottom = -0.49 if "bottom" in bars else -0.13
    top = finger_w + 0.49 if "top" in bars else finger_w + 0.13
    for g in gates:
        d.box("poly", g, bottom, g + length, top)
    bar_x1, bar_x2 = gates[0] - 0.1, gates[-1] + length + 0.1
    bar_li = {}
    for side in bars:
        y1 = finger_w + 0.13 if side == "top" else -0.49
        y2 = y1 + 0.36
        d.box("poly", bar_x1, y1, bar_x2, y2)
        ly = finger_w + 0.325 if side == "top" else -0.325
        xs = cuts(bar_x1, bar_x2, 0.17, 0.34, 0.08)
        for cx in xs:
            d.square("licon", cx, ly, 0.17)
        d.box("npc", min(xs) - 0.1 - 0.085, ly - 0.185, max(xs) + 0.1 + 0.085, ly + 0.185)
        bar_li[side] = (min(xs) - 0.085 - 0.08, ly, max(xs) + 0.085 + 0.08)
        d.box("li", bar_li[side][0], ly - 0.085, bar_li[side][2], ly + 0.085)
    return d, Mos(width=width, height=finger_w, gates=gates, length=length,
                  stripes=stripes, bars=bar_li)


def gate_contact(d, mos, side, extend_to):
    """Extend a gate bar on li to one end of the device and bring it up to met1 there."""
    x1, ly, x2 = mos.bars[side]
    if extend_to == "right":
        cx = snap(mos.width + 0.4)
        d.box("li", x2 - 0.01, ly - 0.085, cx + 0.085, ly + 0.085)
    else:
        cx = snap(-0.4)
        d.box("li", cx - 0.085, ly - 0.085, x1 + 0.01, ly + 0.085)
    d.square("mcon", cx, ly, 0.17)
    d.box("m1", cx - 0.16, ly - 0.16, cx + 0.16, ly + 0.16)
    return cx, ly


def res_cell(layout, name, length):
    """sky130_fd_pr__res_high_po, 0.35 um wide, body along x from 0 to length, heads with a
    met1 pad at each end. Returns the cell and the head centres."""
    d = Drawing(layout, name)
    head = 2.08
    d.box("poly", -head, -0.175, length + head, 0.175)
    d.box("polyres", 0, -0.175, length, 0.175)
    d.box("rpm", -head - 0.2, -0.635, length + head + 0.2, 0.635)
    d.box("psdm", -head - 0.2, -0.635, length + head + 0.2, 0.635)
    d.box("npc", -head - 0.095, -0.27, length + head + 0.095, 0.27)
    heads = []
    for x0, sign in ((0, -1), (length, 1)):
        inner, outer = x0, x0 + sign * 2.0
        d.box("licon", inner, -0.095, outer, 0.095)
        d.box("li", x0 - sign * 0.08, -0.175, x0 + sign * head, 0.175)
        for cx in cuts(min(inner, outer), max(inner, outer), 0.17, 0.36, 0.0):
            d.square("mcon", cx, 0, 0.17)
        d.box("m1", x0 - sign * 0.055, -0.125, x0 + sign * 2.05, 0.125)
        heads.append(snap(x0 + sign * head / 2))
    return d, heads


def mim_cell(layout, name, w, l):
    """sky130_fd_pr__cap_mim_m3_1 centred on the origin: capm, met3 plate, via3 array and a
    met4 top plate over the vias."""
    d = Drawing(layout, name)
    d.box("capm", -w / 2, -l / 2, w / 2, l / 2)
    d.box("m3", -w / 2 - 0.15, -l / 2 - 0.15, w / 2 + 0.15, l / 2 + 0.15)
    xs = cuts(-w / 2, w / 2, 0.2, 0.4, 0.2)
    ys = cuts(-l / 2, l / 2, 0.2, 0.4, 0.2)
    for x in xs:
        for y in ys:
            d.square("via3", x, y, 0.2)
    d.box("m4", xs[0] - 0.2, ys[0] - 0.2, xs[-1] + 0.2, ys[-1] + 0.2)
    return d


def tap(d, kind, x1, y1, x2, y2, metal=True):
    """Substrate (p) or well (n) tap strip along its longer side, with li and met1."""
    implant = "psdm" if kind == "p" else "nsdm"
    d.box("tap", x1, y1, x2, y2)
    d.box(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    along_x = (x2 - x1) >= (y2 - y1)
    cx, cy = snap((x1 + x2) / 2), snap((y1 + y2) / 2)
    if along_x:
        xs = cuts(x1, x2, 0.17, 0.34, 0.12)
        for x in xs:
            d.square("licon", x, cy, 0.17)
        d.box("li", xs[0] - 0.085 - 0.08, cy - 0.085, xs[-1] + 0.085 + 0.08, cy + 0.085)
        if metal:
            ms = cuts(xs[0] - 0.085, xs[-1] + 0.085, 0.17, 0.36, 0.0)
            for x in ms:
                d.square("mcon", x, cy, 0.17)
            d.box("m1", ms[0] - 0.145, cy - 0.115, ms[-1] + 0.145, cy + 0.115)
    else:
        ys = cuts(y1, y2, 0.17, 0.34, 0.12)
        for y in ys:
            d.square("licon", cx, y, 0.17)
        d.box("li", cx - 0.085, ys[0] - 0.085 - 0.08, cx + 0.085, ys[-1] + 0.085 + 0.08)
        if metal:
            ms = cuts(ys[0] - 0.085, ys[-1] + 0.085, 0.17, 0.36, 0.0)
            for y in ms:
                d.square("mcon", cx, y, 0.17)
            d.box("m1", cx - 0.115, ms[0] - 0.145, cx + 0.115, ms[-1] + 0.145)


# floorplan of one half (one tank and its core's coupling pair), in the half's own frame:
# x runs from the outer end to the centre of the block, y = 0 is the tank's axis of symmetry
Y_TOP = 18.5                      # outer edge of the MIM rows
BAND_PITCH, TRIM_PITCH = 6.5, 3.0
TRIM_X0, BAND_X0 = 2.0, 98.0      # first column centres
LAND = 3.35                       # where the switch stripes meet the plate paths
LANES = (4.5, 6.7, 8.9)           # resistor lanes
BIT_Y0 = 9.9                      # first bit line
BUS_Y1 = 19.3                     # outer edge of the tank bus


def bit_y(bank, bit):
    """Bit line heights. The longest line sits beside the shortest, and band lines are
    1 um apart, so a bit's plate load hardly depends on its neighbours' state."""
    if bank == "band":
        return BIT_Y0 + 1.0 * [1, 2, 3, 0][bit]
    return BIT_Y0 + 0.5 * [1, 3, 0, 4, 2][bit]


# channel lines over the switch row, met2 0.2 wide; c is tx on the I side and t on the Q side
LINE = {"vdd_p": 2.75, "b3": 2.25, "b2": 1.75, "b1": 1.25, "b0": 0.75, "vss": 0.25,
        "c4": -0.25, "c3": -0.75, "c2": -1.25, "c1": -1.75, "c0": -2.25, "vdd_n": -2.75}

# Common-centroid unit order, each bit symmetric about the middle column. Every bit's units
# lie close together, so the bit line that joins them is about as long per unit for all bits.
BAND_BITS = [3, 3, 3, 3, 2, 1, 2, 0, 2, 1, 2, 3, 3, 3, 3]
TRIM_BITS = [4] * 8 + [3] * 4 + [2, 2, 1, 0, 1, 2, 2] + [3] * 4 + [4] * 8

# plate bias resistors: (bit, lane, body start, plate end on the left or right, control drop x)
BAND_RES = [(0, 0, 98.0, "right", 95.95), (1, 0, 148.0, "left", 186.95),
            (2, 1, 99.5, "right", 100.05), (3, 1, 149.5, "left", 191.05)]
TRIM_RES = [(0, 0, 3.0, "right", 3.5), (1, 0, 48.5, "left", 90.5),
            (2, 1, 4.5, "right", 6.5), (3, 1, 51.0, "left", 93.5),
            (4, 2, 26.0, "left", 66.5)]
RES_L = 40.0


def band_x(i):
    return BAND_X0 + BAND_PITCH * i


def trim_x(i):
    return TRIM_X0 + TRIM_PITCH * i


def hline(d, name, y, x1, x2, width=0.2):
    d.box(name, x1, y - width / 2, x2, y + width / 2)


def vline(d, name, x, y1, y2, width=0.26):
    d.box(name, x - width / 2, y1, x + width / 2, y2)


def draw_tank(layout, d, x_end):
    """Band bank, trim bank, their switches, plate bias resistors and the channel lines."""
    band_sw, band_mos = mos_cell(layout, "band_switch", "n", 5.0, 0.15, 3)
    gate_contact(band_sw, band_mos, "top", "right")
    gate_contact(band_sw, band_mos, "bottom", "left")
    trim_sw, trim_mos = mos_cell(layout, "trim_switch", "n", 2.0, 0.15, 1)
    gate_contact(trim_sw, trim_mos, "top", "right")
    gate_contact(trim_sw, trim_mos, "bottom", "left")
    band_unit = mim_cell(layout, "band_unit", 4.9, 4.9)
    trim_unit = mim_cell(layout, "trim_unit", 1.0, 1.0)
    trim_shunt = mim_cell(layout, "trim_shunt", 1.73, 1.73)
    resistor, heads = res_cell(layout, "plate_bias", RES_L)

    trim_x1, trim_x2 = trim_x(0) - 1.5, trim_x(30) + 1.5
    band_x1, band_x2 = band_x(0) - 3.25, band_x(14) + 3.25

    # switches, gate bars to the vdd lines
    for mos, cell, xs in ((band_mos, band_sw, [band_x(i) for i in range(15)]),
                          (trim_mos, trim_sw, [trim_x(i) for i in range(31)])):
        for xc in xs:
            d.place(cell, xc - mos.width / 2, -mos.height / 2)
            gx = snap(mos.width / 2 + 0.4)
            gy = snap(mos.height / 2 + 0.325)
            for side in (1, -1):
                x, y = xc + side * gx, side * gy
                vline(d, "m1", x, min(y, side * LINE["vdd_p"]), max(y, side * LINE["vdd_p"]), 0.32)
                via1(d, x, side * LINE["vdd_p"])

    for side in (1, -1):
        # band columns: unit, plate path, landing on the switch stripes
        for i, bit in enumerate(BAND_BITS):
            xc = band_x(i)
            d.place(band_unit, xc, side * (Y_TOP - 2.45))
            px = xc - side * 0.24
            d.box("m3", px - 0.25, side * (LAND - 0.25), px + 0.25, side * (Y_TOP - 5.05))
            stripes = band_mos.stripes[0::2] if side == 1 else band_mos.stripes[1::2]
            xs = [xc - band_mos.width / 2 + s[0] for s in stripes]
            for sx, s in zip(xs, stripes):
                end = s[2] - band_mos.height / 2 if side == 1 else s[1] - band_mos.height / 2
                vline(d, "m1", sx, min(end, side * LAND), max(end, side * LAND))
                via1(d, sx, side * LAND)
            d.box("m2", min(xs) - 0.16, side * LAND - 0.16, max(xs) + 0.16, side * LAND + 0.16)
            via2(d, px, side * LAND)
            via2(d, px, side * bit_y("band", bit))

        # trim columns: unit, tab, shunt, plate path down to the switch
        for i, bit in enumerate(TRIM_BITS):
            xc = trim_x(i)
            px = xc - side * 0.24
            d.place(trim_unit, xc, side * (Y_TOP - 0.5))
            d.box("m3", px - 0.25, side * (Y_TOP - 1.15), px + 0.25, side * (Y_TOP - 1.85))
            via3(d, px, side * (Y_TOP - 1.6))
            d.place(trim_shunt, xc, side * (Y_TOP - 4.115))
            d.box("m4", px - 0.25, side * (Y_TOP - 1.35), px + 0.25, side * (Y_TOP - 6.88))
            via3(d, px, side * (Y_TOP - 6.63))
            d.box("m3", px - 0.25, side * (LAND - 0.25), px + 0.25, side * (Y_TOP - 6.38))
            s = trim_mos.stripes[0] if side == 1 else trim_mos.stripes[1]
            sx = xc - trim_mos.width / 2 + s[0]
            end = s[2] - trim_mos.height / 2 if side == 1 else s[1] - trim_mos.height / 2
            vline(d, "m1", sx, min(end, side * LAND), max(end, side * LAND))
            via1(d, sx, side * LAND)
            via2(d, px, side * LAND)
            via2(d, px, side * bit_y("trim", bit))

        # shunt bottom plates, one vss strip a side
        d.box("m3", trim_x1, side * (Y_TOP - 5.13), trim_x2, side * (Y_TOP - 3.1))

        # tank bus: a met4 sheet over every unit of this side
        d.box("m4", trim_x1, side * (Y_TOP - 0.9), band_x2, side * BUS_Y1)
        d.box("m4", band_x1, side * (Y_TOP - 4.8), band_x2, side * BUS_Y1)

        # bit lines, from the plate paths and the resistor's plate end
        ends = {}
        for bank, bits, xs in (("band", BAND_BITS, [band_x(i) for i in range(15)]),
                               ("trim", TRIM_BITS, [trim_x(i) for i in range(31)])):
            for bit, xc in zip(bits, xs):
                ends.setdefault((bank, bit), []).append(xc - side * 0.24)
        for bank, table in (("band", BAND_RES), ("trim", TRIM_RES)):
            for bit, lane, x0, plate_end, drop in table:
                d.place(resistor, x0, side * LANES[lane])
                plate_x = x0 + (heads[1] if plate_end == "right" else heads[0])
                ctrl_x = x0 + (heads[0] if plate_end == "right" else heads[1])
                y_lane = side * LANES[lane]
                y_bit = side * bit_y(bank, bit)
                vline(d, "m1", plate_x, min(y_lane, y_bit), max(y_lane, y_bit))
                via1(d, plate_x, y_bit)
                ends[(bank, bit)].append(plate_x)
                # control end: jog in the lane to a free gap, then down to the line
                hline(d, "m1", y_lane, min(ctrl_x, drop) - 0.13, max(ctrl_x, drop) + 0.13, 0.25)
                name = ("b" if bank == "band" else "c") + str(bit)
                y_ctrl = LINE[name]
                vline(d, "m1", drop, min(y_lane, y_ctrl), max(y_lane, y_ctrl))
                via1(d, drop, y_ctrl)
        for (bank, bit), xs in ends.items():
            hline(d, "m2", side * bit_y(bank, bit), min(xs) - 0.19, max(xs) + 0.19)

    # channel lines
    for name, y in LINE.items():
        if name.startswith("b"):
            x1 = min(r[4] for r in BAND_RES) - 0.2
        elif name.startswith("c"):
            x1 = min(r[4] for r in TRIM_RES) - 0.2
        else:
            x1 = trim_x1
        hline(d, "m2", y, x1, x_end)

    # substrate taps between the switches, tied to the vss line
    used = {round(r[4], 3) for r in TRIM_RES}
    for i in range(32):
        xb = trim_x1 + TRIM_PITCH * i
        if round(xb, 3) in used:
            continue
        tap(d, "p", xb - 0.205, -1.5, xb + 0.205, 1.5)
        via1(d, xb, LINE["vss"])
        if i % 4 == 2:
            # vss strips of the shunts come down here
            for side in (1, -1):
                d.box("m3", xb - 0.25, side * (Y_TOP - 5.13), xb + 0.25, side * (LINE["vss"] - 0.25))
            via2(d, xb, LINE["vss"])
    for i in range(16):
        xb = band_x1 + BAND_PITCH * i
        tap(d, "p", xb - 0.205, -2.3, xb + 0.205, 2.3)
        via1(d, xb, LINE["vss"])


# core region of a half, x measured from CORE_X0 in the half's frame
CORE_X0 = 193.5
CORE_W = 61.5
BUS_CORE = (18.9, 20.9)           # tank bus over the core region
CORE_LINE = {"ict": 3.35, "nb": 3.85, "cbias_p": 4.35, "en": -3.35, "cbias_n": -3.85}
ICS_BAR, GATE_IN, VCAS = 4.35, 7.4, 7.9   # mirrored about y = 0
RES_BIAS_Y, RES_LAG_Y = 5.2, 7.4
TAIL_W, TAIL_L, TAIL_NF = 4.0, 0.5, 33
ENABLE_X = 29.18                  # enable's origin; the tail halves sit either side
PAIR_X = ENABLE_X - 0.48          # coupling device, stripes aligned with the enable's
CASCODE_X = PAIR_X + 0.48
PAIR_Y, CASCODE_Y = 5.0, 10.8
LAG_C = (20.0, 11.45)             # centre of the 14 x 14 lag MIM
GATE_C = (55.0, 13.45)            # centre of the 10 x 10 gate coupling MIM
GATE_R_X0 = 35.2                  # body start of both gate resistors


def draw_core(layout, d):
    """Tail, enable, coupling pairs and cascodes, lag and gate MIMs of one core."""
    x0 = CORE_X0
    tail_cell, tail = mos_cell(layout, "tail", "n", TAIL_W, TAIL_L, TAIL_NF, bars=("top",))
    en_cell, en = mos_cell(layout, "enable", "n", TAIL_W, 0.15, 4)
    pair_cell, pair = mos_cell(layout, "coupling", "n", 5.0, 0.15, 6, bars=("bottom",))
    cas_cell, cas = mos_cell(layout, "cascode", "n", 5.0, 0.15, 6, bars=("top",))
    gx_pair = gate_contact(pair_cell, pair, "bottom", "right")
    gx_cas = gate_contact(cas_cell, cas, "top", "right")
    gx_en = gate_contact(en_cell, en, "bottom", "right")
    tail_left_cell = Drawing(layout, "tail_left")
    tail_left_cell.place(tail_cell, 0, 0)
    gx_tail_l = gate_contact(tail_left_cell, tail, "top", "left")
    tail_right_cell = Drawing(layout, "tail_right")
    tail_right_cell.place(tail_cell, 0, 0)
    gx_tail_r = gate_contact(tail_right_cell, tail, "top", "right")
    lag = mim_cell(layout, "lag", 14.0, 14.0)
    gate_cap = mim_cell(layout, "gate_coupling", 10.0, 10.0)
    r_lag, lag_heads = res_cell(layout, "gate_lag", 1.0)
    r_bias, bias_heads = res_cell(layout, "gate_bias", 20.0)

    # tail halves and enable in the channel: drains up to the ict bar, sources to vss and
    # to a substrate tap under each tail half
    tail_l_x = x0 + 0.5
    en_x = x0 + ENABLE_X
    tail_r_x = en_x + en.width + 1.0
    yc = -TAIL_W / 2
    d.place(tail_left_cell, tail_l_x, yc)
    d.place(en_cell, en_x, yc)
    d.place(tail_right_cell, tail_r_x, yc)
    tap_y = yc - 0.27 - 0.205
    for ox in (tail_l_x, tail_r_x):
        tap(d, "p", ox, tap_y - 0.205, ox + tail.width, tap_y + 0.205)
        for k, (sx, y1, y2) in enumerate(tail.stripes):
            x = ox + sx
            if k % 2 == 0:
                vline(d, "m1", x, tap_y, yc + y1)
                via1(d, x, LINE["vss"])
            else:
                vline(d, "m1", x, yc + y2, CORE_LINE["ict"])
                via1(d, x, CORE_LINE["ict"])
    hline(d, "m2", CORE_LINE["ict"], tail_l_x, tail_r_x + tail.width)
    for ox, (cx, ly) in ((tail_l_x, gx_tail_l), (tail_r_x, gx_tail_r)):
        vline(d, "m1", ox + cx, yc + ly, CORE_LINE["nb"], 0.32)
        via1(d, ox + cx, CORE_LINE["nb"])
    vline(d, "m1", en_x + gx_en[0], CORE_LINE["en"], yc + gx_en[1], 0.32)
    via1(d, en_x + gx_en[0], CORE_LINE["en"])
    for k, (sx, y1, y2) in enumerate(en.stripes):
        x = en_x + sx
        if k % 2 == 0:
            vline(d, "m1", x, yc + y2, CORE_LINE["ict"])
            via1(d, x, CORE_LINE["ict"])
        else:
            vline(d, "m1", x, -PAIR_Y - 0.1, PAIR_Y + 0.1)

    # the last source stripe of the left tail half runs up and down to the taps by the pairs
    guard_x = tail_l_x + tail.stripes[-2][0]
    vline(d, "m1", guard_x, -(CASCODE_Y + 5.0), CASCODE_Y + 5.0)

    for sy in (1, -1):
        def Y(y):
            return sy * y

        def vspan(x, a, b, width=0.26):
            vline(d, "m1", x, min(Y(a), Y(b)), max(Y(a), Y(b)), width)

        # substrate tap beside the pair, on the tail's source stripe
        tx = x0 + PAIR_X - 0.79 - 0.205
        if sy == 1:
            tap(d, "p", tx - 0.205, PAIR_Y, tx + 0.205, CASCODE_Y + 5.0)
        else:
            tap(d, "p", tx - 0.205, -CASCODE_Y - 5.0, tx + 0.205, -PAIR_Y)
        for y in (PAIR_Y + 1.0, CASCODE_Y + 4.0):
            d.box("m1", guard_x, Y(y) - 0.15, tx, Y(y) + 0.15)

        # coupling device and cascode, stacked with their ixp stripes shared
        px, cx = x0 + PAIR_X, x0 + CASCODE_X
        d.place(pair_cell, px, Y(PAIR_Y), mirror_y=(sy == -1))
        d.place(cas_cell, cx, Y(CASCODE_Y), mirror_y=(sy == -1))
        for k, (sx, y1, y2) in enumerate(pair.stripes):
            x = px + sx
            if k % 2 == 0:
                vspan(x, ICS_BAR, PAIR_Y + y1)
                via1(d, x, Y(ICS_BAR))
            else:
                vspan(x, PAIR_Y + y1, CASCODE_Y + cas.stripes[0][2])
        hline(d, "m2", Y(ICS_BAR), px + pair.stripes[0][0] - 0.16, px + pair.stripes[-1][0] + 0.16)
        ixp = (PAIR_Y + 5.0 + CASCODE_Y) / 2
        bus = BUS_CORE[0] + 0.5
        for k, (sx, y1, y2) in enumerate(cas.stripes):
            x = cx + sx
            if k % 2 == 0:
                vspan(x, ixp, CASCODE_Y + y2)
                via1(d, x, Y(ixp))
            else:
                vspan(x, CASCODE_Y + y1, bus)
                stack(d, x, Y(bus), "m1", "m4")

        # lag MIM to vss, its top plate on ixp
        lx = x0 + LAG_C[0]
        d.place(lag, lx, Y(LAG_C[1]))
        via_x = lx + 7.0 + 1.34 + 0.25 + 0.01
        hline(d, "m2", Y(ixp), via_x - 0.19, cx + cas.stripes[-1][0] + 0.16, 0.32)
        via2(d, via_x, Y(ixp))
        via3(d, via_x, Y(ixp))
        hline(d, "m4", Y(ixp), lx + 6.5, via_x + 0.25, 0.5)
        d.box("m3", lx - 1.0, Y(LAG_C[1] - 7.15), lx + 1.0, Y(LINE["vss"] - 0.25))
        via2(d, lx - 0.5, LINE["vss"])
        via2(d, lx + 0.5, LINE["vss"])

        # gate resistors: lag resistor from the gate input line, bias resistor to cbias
        rx = x0 + GATE_R_X0
        d.place(r_bias, rx, Y(RES_BIAS_Y))
        d.place(r_lag, rx, Y(RES_LAG_Y))
        gate_x = rx + bias_heads[0]
        vspan(gate_x, RES_BIAS_Y, RES_LAG_Y)
        pad_x, pad_y = px + gx_pair[0], PAIR_Y + gx_pair[1]
        ya, yb = sorted((Y(pad_y - 0.16), Y(RES_BIAS_Y + 0.125)))
        d.box("m1", pad_x - 0.16, ya, gate_x, yb)
        cb_x = rx + bias_heads[1]
        cb_y = CORE_LINE["cbias_p"] if sy == 1 else CORE_LINE["cbias_n"]
        vline(d, "m1", cb_x, min(cb_y, Y(RES_BIAS_Y)), max(cb_y, Y(RES_BIAS_Y)))
        via1(d, cb_x, cb_y)
        in_x = rx + lag_heads[1]
        via1(d, in_x, Y(GATE_IN))
        hline(d, "m2", Y(GATE_IN), in_x - 0.16, x0 + CORE_W)

        # cascode gate down to its vcas line
        vx, vy = cx + gx_cas[0], CASCODE_Y + gx_cas[1]
        vspan(vx, VCAS, vy, 0.32)
        via1(d, vx, Y(VCAS))
        hline(d, "m2", Y(VCAS), vx - 0.16, x0 + CORE_W)

        # gate coupling MIM of the other core: top plate on this tank's bus
        gcx = x0 + GATE_C[0]
        d.place(gate_cap, gcx, Y(GATE_C[1]))
        d.box("m4", gcx - 4.0, Y(GATE_C[1] + 4.5), gcx + 4.0, Y(BUS_CORE[0] + 0.2))
        d.box("m3", gcx + 5.0, Y(GATE_C[1] - 5.15), x0 + CORE_W, Y(GATE_C[1] + 5.15))

        # tank bus over the core region
        d.box("m4", BAND_X0 + BAND_PITCH * 14, Y(BUS_CORE[0]), x0 + CORE_W, Y(BUS_CORE[1]))

    # core lines to the centre
    hline(d, "m2", CORE_LINE["nb"], x0 - 0.3, x0 + CORE_W)
    hline(d, "m2", CORE_LINE["en"], x0 - 0.3, x0 + CORE_W)
    hline(d, "m2", CORE_LINE["cbias_n"], x0 - 0.7, x0 + CORE_W)
    hline(d, "m2", CORE_LINE["cbias_p"], x0 + GATE_R_X0 - 3.0, x0 + CORE_W)


# top level: the I half on the left, the Q half mirrored on the right, a gap between them
HALF_X = CORE_X0 + CORE_W
GAP = 16.0
OFFSET = HALF_X + GAP / 2


def draw_centre(layout, d):
    """Gate crossings between the cores, trim inverters and the joined control lines."""
    edge = GAP / 2

    # lines common to both halves
    for name in ("vdd_p", "vdd_n", "b0", "b1", "b2", "b3", "vss"):
        hline(d, "m2", LINE[name], -edge, edge)
    for name in ("nb", "en", "cbias_n", "cbias_p"):
        hline(d, "m2", CORE_LINE[name], -edge, edge)
    for y in (VCAS, -VCAS):
        hline(d, "m2", y, -edge, edge)
    for x, y1, y2 in ((6.0, -VCAS, VCAS), (-6.0, CORE_LINE["cbias_n"], CORE_LINE["cbias_p"]),
                      (-7.0, LINE["vdd_n"], LINE["vdd_p"])):
        d.box("m3", x - 0.25, y1 - 0.25, x + 0.25, y2 + 0.25)
        via2(d, x, y1)
        via2(d, x, y2)

    # Gate crossings. The I core is driven by Q straight across, the Q core by -I, so the
    # four lines need met4 where they pass over each other.
    top_a, top_b = GATE_C[1] + 3.0, GATE_C[1] - 3.0
    # qp -> igp: Q half's upper gate MIM to the I half's upper gate input
    d.box("m3", 1.0 - 0.25, top_b - 0.25, edge, top_b + 0.25)
    d.box("m3", 1.0 - 0.25, GATE_IN - 0.25, 1.0 + 0.25, top_b + 0.25)
    via2(d, 1.0, GATE_IN)
    hline(d, "m2", GATE_IN, -edge, 1.0)
    # qn -> ign
    d.box("m3", -3.0 - 0.25, -top_a - 0.25, edge, -top_a + 0.25)
    via3(d, -3.0, -top_a)
    d.box("m4", -3.0 - 0.25, -top_a - 0.25, -3.0 + 0.25, -GATE_IN + 0.25)
    via3(d, -3.0, -GATE_IN)
    via2(d, -3.0, -GATE_IN)
    hline(d, "m2", -GATE_IN, -edge, -3.0)
    # ip -> qgn: I half's upper gate MIM to the Q half's lower gate input
    d.box("m3", -edge, top_a - 0.25, -1.0 + 0.25, top_a + 0.25)
    via3(d, -1.0, top_a)
    d.box("m4", -1.0 - 0.25, -GATE_IN - 0.25, -1.0 + 0.25, top_a + 0.25)
    via3(d, -1.0, -GATE_IN)
    via2(d, -1.0, -GATE_IN)
    hline(d, "m2", -GATE_IN, -1.0, edge)
    # in -> qgp
    d.box("m3", -edge, -top_b - 0.25, 3.0 + 0.25, -top_b + 0.25)
    via3(d, 3.0, -top_b)
    d.box("m4", 3.0 - 0.25, -top_b - 0.25, 3.0 + 0.25, GATE_IN + 0.25)
    via3(d, 3.0, GATE_IN)
    via2(d, 3.0, GATE_IN)
    hline(d, "m2", GATE_IN, 3.0, edge)

    # trim inverters below the channel: input from t (Q side), output to tx (I side)
    n_cell, nmos = mos_cell(layout, "trim_inv_n", "n", 2.0, 0.15, 1, bars=("bottom",))
    p_cell, pmos = mos_cell(layout, "trim_inv_p", "p", 2.0, 0.15, 1, bars=("top",))
    ng = gate_contact(n_cell, nmos, "bottom", "right")
    pg = gate_contact(p_cell, pmos, "top", "right")
    ny, py = -11.0, -14.6
    x_first, pitch = -4.7, 2.0
    tap_n = (ny + 2.0 + 0.27, ny + 2.0 + 0.68)
    tap(d, "p", x_first - 0.4, tap_n[0], x_first + 4 * pitch + 1.4, tap_n[1], metal=False)
    ntap_y = (py - 0.27 - 0.41 - 0.02, py - 0.27 - 0.02)
    tap(d, "n", x_first - 1.3, ntap_y[0], x_first + 4 * pitch + 1.4, ntap_y[1])
    d.box("nwell", x_first - 1.7, ntap_y[0] - 0.3, x_first + 4 * pitch + 1.8, ny - 0.9)
    vdd_x = x_first - 1.0
    vline(d, "m1", vdd_x, (ntap_y[0] + ntap_y[1]) / 2, LINE["vdd_n"])
    via1(d, vdd_x, LINE["vdd_n"])
    for k in range(5):
        x = x_first + pitch * k
        d.place(n_cell, x, ny)
        d.place(p_cell, x, py)
        gx = x + ng[0]
        vline(d, "m1", gx, py + pg[1], LINE[f"c{k}"], 0.32)
        via1(d, gx, LINE[f"c{k}"])
        hline(d, "m2", LINE[f"c{k}"], gx - 0.16, edge)
        drain, source = nmos.stripes[0], nmos.stripes[1]
        ox = x + drain[0]
        vline(d, "m1", ox, py + pmos.stripes[0][1], LINE[f"c{k}"])
        via1(d, ox, LINE[f"c{k}"])
        hline(d, "m2", LINE[f"c{k}"], -edge, ox + 0.16)
        sx = x + source[0]
        vline(d, "m1", sx, ny + source[1], LINE["vss"])
        via1(d, sx, LINE["vss"])
        d.box("li", sx - 0.085, ny + source[2] - 0.2, sx + 0.085, (tap_n[0] + tap_n[1]) / 2)
        vline(d, "m1", sx, (ntap_y[0] + ntap_y[1]) / 2, py + pmos.stripes[1][2])


def draw_divider(layout, d):
    """Gate bias divider in the I half's third resistor lanes (band side)."""
    shift = -OFFSET
    top_r, top_heads = res_cell(layout, "bias_top", 45.0)
    bot_r, bot_heads = res_cell(layout, "bias_bottom", 90.0)
    lane = LANES[2]
    drop = CORE_X0 - 0.5 + shift

    # cbias to vss on the upper side, its vss end into the first band tap
    x0 = 97.3 + shift
    d.place(bot_r, x0, lane)
    vss_x = BAND_X0 - 3.25 + shift
    hline(d, "m1", lane, vss_x - 0.13, x0 + bot_heads[0] + 0.13, 0.25)
    vline(d, "m1", vss_x, 2.0, lane)
    hline(d, "m1", lane, x0 + bot_heads[1] - 0.13, drop + 0.13, 0.25)
    vline(d, "m1", drop, CORE_LINE["cbias_n"], lane)

    # vdd to cbias on the lower side
    x0 = 143.5 + shift
    d.place(top_r, x0, -lane)
    vdd_x = 145.55 + shift
    hline(d, "m1", -lane, x0 + top_heads[0] - 0.13, vdd_x + 0.13, 0.25)
    vline(d, "m1", vdd_x, -lane, LINE["vdd_n"])
    via1(d, vdd_x, LINE["vdd_n"])
    hline(d, "m1", -lane, x0 + top_heads[1] - 0.13, drop + 0.13, 0.25)
    vline(d, "m1", drop, -lane, CORE_LINE["cbias_n"])
    via1(d, drop, CORE_LINE["cbias_n"])


def draw_labels(d):
    bus_y = (Y_TOP + BUS_Y1) / 2 + 0.2
    x = -OFFSET + BAND_X0
    for name, px, py in (("ip", x, bus_y), ("in", x, -bus_y), ("qp", -x, bus_y), ("qn", -x, -bus_y)):
        d.label("m4", name, px, py)
    for k in range(4):
        d.label("m2", f"b{k}", 0, LINE[f"b{k}"])
    for k in range(5):
        d.label("m2", f"t{k}", GAP / 2 - 0.3, LINE[f"c{k}"])
    d.label("m2", "vcas", 0, VCAS)
    d.label("m2", "en", 0, CORE_LINE["en"])
    d.label("m2", "nb", 0, CORE_LINE["nb"])
    d.label("m2", "vdd", 0, LINE["vdd_p"])
    d.label("m2", "vss", 0, LINE["vss"])


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    half = Drawing(layout, "qvco_array_half")
    draw_tank(layout, half, HALF_X)
    draw_core(layout, half)
    top = Drawing(layout, "qvco_array")
    top.place(half, -OFFSET, 0)
    top.place(half, OFFSET, 0, mirror_x=True)
    draw_centre(layout, top)
    draw_divider(layout, top)
    draw_labels(top)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")
    build(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds",
                       "qvco_array.gds"))
