# Buffers of cells/buf_qfg.sp at scale 1 and 3, and a top cell buf_qfg holding both for the picture
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/buf_qfg.py [-rd out=PATH]
import math
import os

import klayout.db as db

try:
    out_path = out  # noqa: F821, set by -rd out=PATH
except NameError:
    out_path = "build/buf_qfg.gds"

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

ACTIV, POLY, CONT, PSD, NWELL = (layout.layer(n, 0) for n in (1, 5, 6, 14, 31))
METAL = {1: layout.layer(8, 0), 2: layout.layer(10, 0), 3: layout.layer(30, 0), 4: layout.layer(50, 0),
         5: layout.layer(67, 0)}
VIA = {1: layout.layer(19, 0), 2: layout.layer(29, 0), 3: layout.layer(49, 0), 4: layout.layer(66, 0)}
TEXT = {1: layout.layer(8, 25), 2: layout.layer(10, 25), 3: layout.layer(30, 25), 5: layout.layer(67, 25)}
TOP_VIA1, TOP_METAL1 = layout.layer(125, 0), layout.layer(126, 0)


def snap(value):
    return round(value / 0.005) * 0.005


def kit_cell(name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"buf_qfg.py: no {name} PCell in SG13_dev; set KLAYOUT_PATH to the kit's klayout folder")
    return cell


class Sheet:
    """Shapes of one top cell, in um."""

    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.pins = {}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(layer).insert(db.DBox(x1, y1, x2, y2))

    def place(self, cell, x, y):
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))

    def label(self, level, text, x, y):
        self.cell.shapes(TEXT[level]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))
        self.pins[text] = (snap(x), snap(y))

    def hline(self, level, x1, x2, y, width=0.2, end=0.15):
        self.box(METAL[level], min(x1, x2) - end, y - width / 2, max(x1, x2) + end, y + width / 2)

    def vline(self, level, x, y1, y2, width=0.2, end=0.15):
        low, high = min(y1, y2) - end, max(y1, y2) + end
        if high - low < 0.8:
            low, high = (low + high) / 2 - 0.4, (low + high) / 2 + 0.4
        self.box(METAL[level], x - width / 2, low, x + width / 2, high)

    def via(self, x, y, lower, upper):
        for level in range(lower, upper):
            self.box(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for level in range(lower, upper + 1):
            size = 0.15 if level in (1, upper) or level == lower else 0.2
            self.box(METAL[level], x - size, y - size, x + size, y + size)

    def poly_contact(self, x, y):
        self.box(POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box(METAL[1], x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def contacts(self, x1, y1, x2, y2, pitch=0.5):
        """A row or column of contacts along the longer side of the box."""
        along_x = x2 - x1 >= y2 - y1
        low, high = (x1, x2) if along_x else (y1, y2)
        count = int((high - low - 0.3) / pitch) + 1
        start = (low + high) / 2 - (count - 1) * pitch / 2
        for index in range(count):
            at = start + index * pitch
            x, y = (at, (y1 + y2) / 2) if along_x else ((x1 + x2) / 2, at)
            self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def ptap(self, x1, y1, x2, y2, span=None):
        """A substrate tie; span=(start, end) limits its contacts along its length."""
        self.box(ACTIV, x1, y1, x2, y2)
        self.box(PSD, x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
        self.box(METAL[1], x1, y1, x2, y2)
        if span and x2 - x1 >= y2 - y1:
            self.contacts(span[0], y1, span[1], y2)
        elif span:
            self.contacts(x1, span[0], x2, span[1])
        else:
            self.contacts(x1, y1, x2, y2)

    def ntap(self, x1, y1, x2, y2):
        self.box(ACTIV, x1, y1, x2, y2)
        self.box(METAL[1], x1, y1, x2, y2)
        self.contacts(x1, y1, x2, y2)

    def mos(self, kind, x, y, length, finger, ng=1):
        return Mos(self, kind, x, y, length, finger, ng)


class Mos:
    """A kit PCell of ng gates in one diffusion; pads[k] is the x of the k-th source/drain."""

    def __init__(self, sheet, kind, x, y, length, finger, ng):
        cell = kit_cell(kind, {"w": f"{finger * ng:.3f}u", "l": f"{length}u", "ng": ng})
        sheet.place(cell, x, y)
        pitch = length + 0.38
        self.sheet = sheet
        self.x, self.y, self.top = x, y, y + finger
        self.right = x + ng * pitch + 0.3
        self.pads = [x + 0.15 + k * pitch for k in range(ng + 1)]
        self.gates = [(x + 0.34 + k * pitch, x + 0.34 + k * pitch + length) for k in range(ng)]

    def pad(self, k, y1, y2, width=0.16):
        self.sheet.box(METAL[1], self.pads[k] - width / 2, y1, self.pads[k] + width / 2, y2)

    def gate_middle(self, k):
        return sum(self.gates[k]) / 2

    def stub(self, k, y1, y2):
        """Gate poly carried from the diffusion's edge at y1 to a contact at y2."""
        self.sheet.box(POLY, self.gates[k][0], y1, self.gates[k][1], y2)
        self.sheet.poly_contact(self.gate_middle(k), y2)


def alternating(count):
    """Side (0 or 1) of each of 2 count fingers in the order A BB AA BB ..., which keeps
    neighbouring fingers of one side on a shared drain."""
    return [((k + 1) // 2) % 2 for k in range(2 * count)]


# ---------------------------------------------------------------- tail DAC
# Every row holds one pair of three-high stacks (vss a b s b a vss) between two dummy gates,
# so all fingers of a segment share one diffusion pattern. Each segment is split evenly about
# the centre row, and tie rows keep every N+ area within 20 um of a substrate tie.
ROW_PITCH = 1.4
DAC_RIGHT = 8 * 10.38 + 0.3
SPINE_LEFT, SPINE_RIGHT = (-0.81, -0.55), (DAC_RIGHT + 0.55, DAC_RIGHT + 0.81)
LONGEST_RUN = 21

# Metal2 columns of each segment's a, b and s nets
A_LINE = {"F": 22.0, "S4": 22.6, "S3": 23.2, "S2": 23.8, "S1": 24.4, "S0": 25.0}
B_LINE = {"F": 45.0, "S4": 45.6, "S3": 46.2, "S2": 46.8, "S1": 47.4, "S0": 48.0}
S_LINE = {"F": 40.8, "S4": 37.2, "S3": 38.4, "S2": 39.6, "S1": 42.0, "S0": 43.2}
VB_LINES = (15.72, 67.62)


def dac_rows(scale):
    """Row kinds from the bottom: 47 scale fingers of the fixed segment (one row holds two)
    and 2, 4, 8, 16, 32 scale fingers of the binary segments."""
    fixed = 47 * scale // 2
    half = []
    for name, rows in (("S1", 1), ("S2", 2), ("S3", 4), ("S4", 8)):
        half = [name] * (rows * scale) + half
    body = (["dummy", "F/2"] + ["F"] * (fixed // 2) + half + ["S0"] * scale + half[::-1]
            + ["F"] * (fixed - fixed // 2) + ["dummy"])
    runs = math.ceil(len(body) / LONGEST_RUN)
    rows, start = ["tie"], 0
    for run in range(runs):
        end = round(len(body) * (run + 1) / runs)
        rows += body[start:end] + ["tie"]
        start = end
    return rows


def tie_row(sheet, y):
    sheet.ptap(SPINE_LEFT[0] - 0.05, y, SPINE_RIGHT[1] + 0.05, y + 0.3, (0, DAC_RIGHT))


def dummy_row(sheet, y):
    row = sheet.mos("nmos", 0, y, 10, 0.3, 8)
    sheet.box(METAL[1], SPINE_LEFT[0], y, SPINE_RIGHT[1], y + 0.3)
    sheet.box(POLY, row.gates[0][0], y - 0.32, row.gates[-1][1], y - 0.12)
    sheet.poly_contact(row.gate_middle(0), y - 0.29)
    sheet.box(METAL[1], row.gate_middle(0) - 0.15, y - 0.44, row.gate_middle(0) + 0.15, y + 0.3)


def dummy_gate_tie(sheet, row, k, y):
    x = row.gate_middle(k)
    sheet.box(POLY, x - 0.15, y + 0.44, x + 0.15, y + 0.74)
    sheet.box(CONT, x - 0.08, y + 0.51, x + 0.08, y + 0.67)
    sheet.box(METAL[1], x - 0.13, y, x + 0.13, y + 0.72)


def stack_row(sheet, y, segment, rows_of):
    """One row of a segment; F/2 is the fixed segment's odd stack, followed by dummy gates."""
    half = segment == "F/2"
    name = "F" if half else segment
    row = sheet.mos("nmos", 0, y, 10, 0.3, 4 if half else 8)
    pads = row.pads
    sheet.box(METAL[1], SPINE_LEFT[0], y, pads[1] + 0.08, y + 0.3)
    dummy_gate_tie(sheet, row, 0, y)

    # vb bar under the active gates
    last = 3 if half else 6
    sheet.box(POLY, row.gates[1][0], y - 0.32, row.gates[last][1], y - 0.12)
    for x in VB_LINES[:1] if half else VB_LINES:
        sheet.poly_contact(x, y - 0.29)
        sheet.via(x, y - 0.29, 1, 2)

    # a strap above, b strap below, s into the middle band
    xa, xb, xs = A_LINE[name], B_LINE[name], S_LINE[name]
    a_pads = [2] if half else [2, 6]
    b_pads = [3] if half else [3, 5]
    sheet.box(METAL[1], pads[2] - 0.08, y + 0.48, max(pads[a_pads[-1]] + 0.08, xa + 0.15), y + 0.70)
    for k in a_pads:
        row.pad(k, y, y + 0.70)
    sheet.box(METAL[1], pads[3] - 0.08, y - 0.40, max(pads[b_pads[-1]] + 0.08, xb + 0.15), y - 0.18)
    for k in b_pads:
        row.pad(k, y - 0.40, y + 0.3)
    sheet.box(METAL[1], min(pads[4] - 0.08, xs - 0.15), y, max(pads[4] + 0.08, xs + 0.15), y + 0.3)
    sheet.via(xa, y + 0.59, 1, 2)
    sheet.via(xb, y - 0.29, 1, 2)
    sheet.via(xs, y + 0.15, 1, 2)
    rows_of.setdefault(name, []).append(y)

    if half:
        # The odd stack ends on tail, so the row's right end is a separate all-vss dummy.
        rest = sheet.mos("nmos", 5 * 10.38, y, 10, 0.3, 3)
        sheet.box(METAL[1], rest.pads[0] - 0.08, y, SPINE_RIGHT[1], y + 0.3)
        sheet.box(POLY, rest.gates[0][0], y - 0.32, rest.gates[-1][1], y - 0.12)
        sheet.poly_contact(rest.gate_middle(2), y - 0.29)
        sheet.box(METAL[1], rest.gate_middle(2) - 0.15, y - 0.44, rest.gate_middle(2) + 0.15, y + 0.3)
    else:
        sheet.box(METAL[1], pads[7] - 0.08, y, SPINE_RIGHT[1], y + 0.3)
        dummy_gate_tie(sheet, row, 7, y)


def draw_dac(sheet, scale):
    """The DAC rows with their segment columns; returns the rows of each segment and the
    y of the top tie row."""
    rows = dac_rows(scale)
    rows_of = {}
    for slot, kind in enumerate(rows):
        y = slot * ROW_PITCH
        if kind == "tie":
            tie_row(sheet, y)
        elif kind == "dummy":
            dummy_row(sheet, y)
        else:
            stack_row(sheet, y, kind, rows_of)
    top = (len(rows) - 1) * ROW_PITCH

    # ptap columns at both ends of the rows, and vss spines on them
    for x1, x2 in (SPINE_LEFT, SPINE_RIGHT):
        sheet.ptap(x1 - 0.05, 0, x2 + 0.05, top + 0.3)

    # segment columns
    for name, ys in rows_of.items():
        sheet.vline(2, A_LINE[name], min(ys) + 0.59, max(ys) + 0.59)
        sheet.vline(2, B_LINE[name], min(ys) - 0.29, max(ys) - 0.29)
    stacks = [y for ys in rows_of.values() for y in ys]
    for x in VB_LINES:
        sheet.vline(2, x, min(stacks) - 0.29, max(stacks) - 0.29)
    sheet.label(2, "vbnb", VB_LINES[0], min(stacks) + 10 * ROW_PITCH - 0.29)
    return rows_of, top


# ---------------------------------------------------------------- switches and code entry
SWITCH_Y = -1.2
N_Y = SWITCH_Y - 4.3
P_Y = N_Y - 1.9
SEGMENTS = ["S4", "S3", "S2", "S1", "S0"]
JOG = {"S4": N_Y + 2.0, "S3": N_Y + 1.5, "S2": N_Y + 1.0, "S1": N_Y + 1.5, "S0": N_Y + 2.0}
INVERTER_X = {"preset": 27.4, "S4": 31.0, "S3": 34.6, "S2": 38.2, "S1": 41.8, "S0": 45.4}
CODE_BIT = {"S4": 4, "S3": 3, "S2": 2, "S1": 1, "S0": 0}
HOLD_X = {"hp": INVERTER_X["preset"] - 1.6, "hn": INVERTER_X["preset"] + 1.6}
VDD_X = -2.0


def inverter(sheet, x, to_vdd=True, to_vss=True):
    """Entry inverter with its pmos on the vdd rail below and its nmos on the vss rail above;
    a source taken off its rail is left for the caller. Returns the x of the output strip."""
    pmos = sheet.mos("pmos", x, P_Y, 0.13, 0.6)
    nmos = sheet.mos("nmos", x, N_Y, 0.13, 0.3)
    gate = nmos.gates[0]
    sheet.box(POLY, gate[0], P_Y + 0.6, gate[1], N_Y)
    sheet.box(POLY, x + 0.05, P_Y + 1.05, gate[1], P_Y + 1.35)
    sheet.box(CONT, x + 0.12, P_Y + 1.12, x + 0.28, P_Y + 1.28)
    sheet.box(METAL[1], x + 0.05, P_Y + 1.05, x + 0.35, P_Y + 1.35)
    if to_vdd:
        pmos.pad(0, P_Y - 0.7, P_Y + 0.6)
    if to_vss:
        nmos.pad(0, N_Y, N_Y + 1.0)
    sheet.box(METAL[1], x + 0.58, P_Y, x + 0.74, N_Y + 0.3)
    sheet.box(METAL[1], x + 0.51, N_Y + 0.3, x + 0.81, N_Y + 0.65)
    return x + 0.66


def draw_entry(sheet, rows_of):
    """Drain switches under the DAC, the entry inverters below them and the hold drives
    beside the preset inverter; returns the x of the hp and hn columns."""
    switch_gate = {}
    tail_left, tail_right = None, None
    for name in SEGMENTS:
        x = S_LINE[name] - 0.15
        switch = sheet.mos("nmos", x, SWITCH_Y, 0.13, 0.3)
        sheet.box(METAL[1], x, SWITCH_Y, x + 0.3, SWITCH_Y + 0.65)
        sheet.via(S_LINE[name], SWITCH_Y + 0.5, 1, 2)
        sheet.vline(2, S_LINE[name], SWITCH_Y + 0.5, max(rows_of[name]) + 0.15)
        switch.pad(1, SWITCH_Y - 0.9, SWITCH_Y + 0.3)
        gate_x = switch.gate_middle(0)
        sheet.box(POLY, switch.gates[0][0], SWITCH_Y - 1.7, switch.gates[0][1], SWITCH_Y)
        sheet.poly_contact(gate_x, SWITCH_Y - 1.65)
        sheet.via(gate_x, SWITCH_Y - 1.65, 1, 2)
        switch_gate[name] = gate_x
        tail_left = x if tail_left is None else min(tail_left, x)
        tail_right = switch.pads[1] + 0.08 if tail_right is None else max(tail_right, switch.pads[1] + 0.08)
    sheet.box(METAL[1], tail_left, SWITCH_Y - 0.9, tail_right, SWITCH_Y - 0.6)
    sheet.via(S_LINE["F"], SWITCH_Y - 0.75, 1, 2)
    sheet.vline(2, S_LINE["F"], SWITCH_Y - 0.75, max(rows_of["F"]) + 0.15)

    presetb_x = None
    for name, x in INVERTER_X.items():
        output = inverter(sheet, x)
        sheet.label(1, "preset" if name == "preset" else f"code{CODE_BIT[name]}", x + 0.2, P_Y + 1.2)
        if name == "preset":
            presetb_x = output
            continue
        drive = inverter(sheet, x + 1.6)
        sheet.box(METAL[1], output - 0.08, P_Y + 1.05, x + 1.6 + 0.35, P_Y + 1.35)
        sheet.via(drive, N_Y + 0.5, 1, 2)
        sheet.vline(2, drive, N_Y + 0.5, JOG[name], end=0.1)
        sheet.hline(2, drive, switch_gate[name], JOG[name], end=0.1)
        sheet.vline(2, switch_gate[name], JOG[name], SWITCH_Y - 1.65, end=0.1)

    # Hold drives, shaped like the inverters. The hp one sits left of the preset inverter and
    # takes preset by poly under its own output strip. Its pmos source is vhp, the hn one's
    # nmos source is vhn, and both pins face down so the level above can drop straight to a bus.
    # The other two sources are off the rails, on presetb and preset, with only their bodies
    # left on vss and vdd.
    x = HOLD_X["hp"]
    hp_x = inverter(sheet, x, to_vdd=False, to_vss=False)
    sheet.box(POLY, x + 0.05, P_Y + 1.05, INVERTER_X["preset"] + 0.35, P_Y + 1.35)
    sheet.via(x + 0.15, P_Y + 0.3, 1, 2)
    sheet.vline(2, x + 0.15, P_Y + 0.3, P_Y)
    sheet.label(2, "vhp", x + 0.15, P_Y + 0.3)

    # nmos source to presetb, clear of the hp column's via stack
    sheet.box(METAL[1], x + 0.07, N_Y - 0.1, x + 0.23, N_Y + 0.3)
    sheet.via(x + 0.15, N_Y - 0.1, 1, 2)
    sheet.via(presetb_x, N_Y - 0.1, 1, 2)
    sheet.hline(2, x + 0.15, presetb_x, N_Y - 0.1)

    x = HOLD_X["hn"]
    hn_x = inverter(sheet, x, to_vdd=False, to_vss=False)
    sheet.box(METAL[1], presetb_x - 0.08, P_Y + 1.05, x + 0.35, P_Y + 1.35)

    # pmos source to preset at the preset inverter's gate contact
    preset_x = INVERTER_X["preset"] + 0.2
    sheet.via(x + 0.15, P_Y + 0.3, 1, 2)
    sheet.hline(2, preset_x, x + 0.15, P_Y + 0.3)
    sheet.vline(2, preset_x, P_Y + 0.3, P_Y + 1.2)
    sheet.via(preset_x, P_Y + 1.2, 1, 2)

    sheet.box(METAL[1], x + 0.07, N_Y - 0.3, x + 0.23, N_Y + 0.3)
    sheet.via(x + 0.15, N_Y - 0.15, 1, 2)
    sheet.vline(2, x + 0.15, N_Y - 0.15, N_Y - 0.45)
    sheet.label(2, "vhn", x + 0.15, N_Y - 0.15)
    for column in (hp_x, hn_x):
        sheet.via(column, N_Y + 0.5, 1, 4)

    # rails of the entry row
    sheet.ptap(SPINE_LEFT[0] - 0.05, N_Y + 1.0, SPINE_RIGHT[1] + 0.05, N_Y + 1.3, (0, DAC_RIGHT))
    for x1, x2 in (SPINE_LEFT, SPINE_RIGHT):
        sheet.box(METAL[1], x1, N_Y + 1.0, x2, 0)
    entry_left, entry_right = HOLD_X["hp"] - 0.9, INVERTER_X["S0"] + 1.6 + 1.3
    sheet.ntap(entry_left, P_Y - 1.0, entry_right, P_Y - 0.7)
    sheet.box(NWELL, entry_left - 0.24, P_Y - 1.24, entry_right + 0.24, P_Y + 0.91)
    sheet.label(1, "vss", SPINE_LEFT[0] + 0.13, N_Y + 1.15)

    # vdd spine on Metal2, outside the vss spine
    sheet.via(entry_left + 0.15, P_Y - 0.85, 1, 2)
    sheet.hline(2, VDD_X, entry_left + 0.15, P_Y - 0.85, 0.3)
    sheet.label(2, "vdd", VDD_X, P_Y - 0.85)
    return {"hp": hp_x, "hn": hn_x}


# ---------------------------------------------------------------- follower
FOLD_X = 2.0
F1_X, F2_X = 23.5, 24.3
TAIL_X = S_LINE["F"]
GI_X, GF_X, OUT_X = 19.0, 64.3, 70.0
MIM_X = (2.45, 62.63)
MIM_SIZE = 18.26


def draw_mirror(sheet, scale, base):
    """xm3 and xm4 on one diffusion with a shared source between dummies, the cascodes xm5
    and xm6 above them; returns the y of the x strap and of the out strap."""
    y = base + 2.6
    width = 2 * scale
    left = sheet.mos("nmos", 6.0, y, 10, width)
    pair = sheet.mos("nmos", 17.2, y, 10, width, 2)
    right = sheet.mos("nmos", 38.78, y, 10, width)

    # dummies and the shared source down to the DAC's top tie row
    for dummy in (left, right):
        dummy.pad(0, base, y + 0.3)
        dummy.pad(1, base, y + 0.3)
        dummy.stub(0, y, y - 0.6)
        x = dummy.gate_middle(0)
        sheet.box(METAL[1], x - 0.15, base, x + 0.15, y - 0.45)
    pair.pad(1, base, y + 0.3)

    # one gate bridge above, diode-connected to xm3's drain by the y strap
    top = pair.top
    strap = top + 0.38
    sheet.box(POLY, pair.gates[0][0], top + 0.1, pair.gates[1][1], top + 0.55)
    sheet.poly_contact(19.6, strap)
    pair.pad(0, top - 0.3, strap + 0.15)
    pair.pad(2, top - 0.3, strap + 0.15)

    fingers = math.ceil(0.8 * scale)
    xm5 = sheet.mos("nmos", 17.2, top + 1.5, 1, 8, fingers)
    xm6 = sheet.mos("nmos", 37.96, top + 1.5, 1, 8, fingers)
    sources = range(0, fingers + 1, 2)
    sheet.box(METAL[1], 17.27, strap - 0.15, max(19.75, xm5.pads[sources[-1]] + 0.08), strap + 0.15)
    sheet.box(METAL[1], 37.9, strap - 0.15, max(38.7, xm6.pads[sources[-1]] + 0.08), strap + 0.15)
    for device in (xm5, xm6):
        for k in sources:
            device.pad(k, strap - 0.15, device.y + 0.3)

    # x strap over both cascodes' gates, with xm5's drains
    x_strap = xm5.top + 0.6
    for device in (xm5, xm6):
        for k in range(fingers):
            device.stub(k, device.top, x_strap)
    for k in range(1, fingers + 1, 2):
        xm5.pad(k, xm5.top - 0.3, x_strap)
    sheet.box(METAL[1], xm5.gate_middle(0) - 0.15, x_strap - 0.15, xm6.gate_middle(fingers - 1) + 0.15,
              x_strap + 0.15)

    # out strap through xm6's drains
    out_strap = xm6.y + 4.0
    for k in range(1, fingers + 1, 2):
        sheet.via(xm6.pads[k], out_strap, 1, 2)
    return x_strap, out_strap


def draw_fold(sheet, scale, base):
    """Folding sources as single-finger rows in one well, with the pmos cascodes in wells of
    their own to the right; returns the rows of f1 and f2, the top of the block and the
    places of the x and out drains."""
    count = 5 * scale
    ntap_low = base
    first = ntap_low + 0.95
    rows = [first + 1.2 * k for k in range(2 * count + 2)]
    ntap_high = rows[-1] + 0.95
    fold = [sheet.mos("pmos", FOLD_X, y, 20, 0.3) for y in rows]
    fold_right = fold[0].right
    drain = fold[0].pads[1]
    gate = fold[0].gate_middle(0)

    # well, ties and the vdd strip of the sources
    sheet.ntap(FOLD_X, ntap_low, fold_right, ntap_low + 0.3)
    sheet.ntap(FOLD_X, ntap_high, fold_right, ntap_high + 0.3)
    sheet.box(NWELL, FOLD_X - 0.31, ntap_low - 0.24, fold_right + 0.31, ntap_high + 0.54)
    sheet.box(PSD, FOLD_X - 0.18, rows[0] - 0.3, fold_right + 0.18, rows[-1] + 0.6)
    sheet.box(METAL[1], FOLD_X + 0.07, ntap_low, FOLD_X + 0.23, ntap_high + 0.3)
    sheet.via(FOLD_X + 0.15, ntap_low + 0.15, 1, 2)
    sheet.hline(2, VDD_X, FOLD_X + 0.15, ntap_low + 0.15, 0.3)

    # dummy rows at both ends, all on vdd
    for y, tie in ((rows[0] - 0.29, ntap_low), (rows[-1] + 0.59, ntap_high + 0.3)):
        sheet.poly_contact(gate, y)
        sheet.box(METAL[1], gate - 0.15, min(y - 0.15, tie), gate + 0.15, max(y + 0.15, tie))
    fold[0].pad(1, ntap_low, rows[0] + 0.3)
    fold[-1].pad(1, rows[-1], ntap_high + 0.3)

    # working rows A BB AA ..., drains out to the f1 and f2 columns, all gates on one plate
    sides = alternating(count)
    f_rows = ([], [])
    for device, side in zip(fold[1:-1], sides):
        column = (F1_X, F2_X)[side]
        sheet.box(METAL[1], drain - 0.08, device.y, column + 0.15, device.y + 0.3)
        sheet.via(column, device.y + 0.15, 1, 2)
        f_rows[side].append(device.y + 0.15)
    sheet.box(POLY, fold[1].gates[0][0], rows[1] - 0.18, fold[1].gates[0][1], rows[-2] + 0.48)
    vbp_y = rows[-4] + 0.75
    sheet.poly_contact(20.0, vbp_y)
    sheet.via(20.0, vbp_y, 1, 3)

    # cascodes: source and well on f1 (xm9) or f2 (xm10), drain on x or out
    fingers = scale
    y = vbp_y - 5.35
    width = 0.3 + fingers * 1.38
    cascodes = []
    for x in (25.11, 25.11 + width + 2.42):
        device = sheet.mos("pmos", x, y, 1, 5, fingers)
        sheet.ntap(x, y - 0.95, device.right, y - 0.65)
        sheet.box(NWELL, x - 0.31, y - 1.19, device.right + 0.31, y + 5.31)
        for k in range(0, fingers + 1, 2):
            device.pad(k, y - 0.95, y + 5)
        for k in range(1, fingers + 1, 2):
            sheet.via(device.pads[k], y + 4.0, 1, 2)
        if fingers > 1:
            sheet.hline(2, device.pads[1], device.pads[fingers], y + 4.0)
        for k in range(fingers):
            device.stub(k, device.top, vbp_y)
            sheet.via(device.gate_middle(k), vbp_y, 1, 3)
        cascodes.append(device)
    xm9, xm10 = cascodes
    sheet.hline(3, 20.0, xm10.gate_middle(fingers - 1), vbp_y)
    sheet.label(3, "vbp", 21.0, vbp_y)

    # sources to the f columns on Metal3
    sheet.via(xm9.x + 0.5, y - 0.8, 1, 3)
    sheet.via(F1_X, y - 0.8, 2, 3)
    sheet.hline(3, F1_X, xm9.x + 0.5, y - 0.8)
    sheet.via(xm10.pads[0], y + 2.5, 1, 3)
    sheet.via(F2_X, y + 2.5, 2, 3)
    sheet.hline(3, F2_X, xm10.pads[0], y + 2.5)

    top = max(ntap_high + 0.54, vbp_y + 0.15)
    return f_rows, top, (xm9.pads[1], y + 4.0), (xm10.pads[1], y + 4.0)


def draw_pair(sheet, scale, base):
    """Input pair on one diffusion, fingers A BB AA ... about the tail column, with dummies
    at both ends and a ptap row under it; returns the y of the f1 and f2 straps and of the
    gate straps."""
    fingers = math.ceil(1.6 * scale)
    finger = 16 * scale / fingers
    tie = base
    tail = tie + 0.7
    y = tail + 0.5
    x = TAIL_X - 0.15 - 2.38 * fingers
    pair = sheet.mos("nmos", x, y, 2, finger, 2 * fingers)
    dummies = [sheet.mos("nmos", x - 0.52 - 2.68, y, 2, finger), sheet.mos("nmos", pair.right + 0.52, y, 2, finger)]

    # ptap row across the whole cell, joined to the DAC's spines
    sheet.ptap(SPINE_LEFT[0] - 0.05, tie, SPINE_RIGHT[1] + 0.05, tie + 0.3, (0, DAC_RIGHT))
    for dummy in dummies:
        dummy.pad(0, tie, y + 0.3)
        dummy.pad(1, tie, y + 0.3)
        dummy.stub(0, y, y - 0.5)
        x_gate = dummy.gate_middle(0)
        sheet.box(METAL[1], x_gate - 0.15, tie, x_gate + 0.15, y - 0.35)

    # tail strap under the pair, up from the DAC on Metal4
    for k in range(1, 2 * fingers, 2):
        pair.pad(k, tail, y + 0.3)
    sheet.box(METAL[1], pair.pads[1] - 0.08, tail, pair.pads[2 * fingers - 1] + 0.08, tail + 0.26)
    sheet.via(TAIL_X, tail + 0.13, 1, 4)

    # drains: f1 and f2 straps on Metal2 across the diffusion
    sides = alternating(fingers)
    f_straps = (y + 0.7 * finger, y + 0.3 * finger)
    last = [None, None]
    for k in range(0, 2 * fingers + 1, 2):
        side = sides[min(k, 2 * fingers - 1)]
        sheet.via(pair.pads[k], f_straps[side], 1, 2)
        last[side] = pair.pads[k]
    sheet.hline(2, F1_X, last[0], f_straps[0])
    sheet.hline(2, F2_X, last[1], f_straps[1])

    # gates: gi from the short stubs, gf from the long ones, both on Metal1
    gi_y = pair.top + 0.55
    gf_y = gi_y + 0.8
    for k, side in enumerate(sides):
        pair.stub(k, pair.top, (gi_y, gf_y)[side])
    a_gates = [pair.gate_middle(k) for k, side in enumerate(sides) if side == 0]
    b_gates = [pair.gate_middle(k) for k, side in enumerate(sides) if side == 1]
    sheet.box(METAL[1], GI_X - 0.15, gi_y - 0.15, a_gates[-1] + 0.15, gi_y + 0.15)
    sheet.box(METAL[1], b_gates[0] - 0.15, gf_y - 0.15, GF_X + 0.15, gf_y + 0.15)
    sheet.via(GI_X, gi_y, 1, 2)
    sheet.via(GF_X, gf_y, 1, 2)
    return f_straps, gi_y, gf_y


def draw_inputs(sheet, base, gi_y, gf_y, hold_x):
    """Pseudo-resistors, each a pmos half in a well on its own signal node under an nmos half,
    the two MIM capacitors with the floating gates on their top plates, and the hold lines
    across to the halves' gates; returns the y where out reaches its pseudo-resistor."""
    y = base
    upper = y + 1.5
    hp_gates, hn_gates, nodes = [], [], []
    for name, x, gate_line in (("in", 5.8, GI_X), ("out", 66.82, GF_X)):
        pmos = sheet.mos("pmos", x, y, 10, 0.3)
        nmos = sheet.mos("nmos", x, upper, 10, 0.3)
        near, far = (1, 0) if name == "in" else (0, 1)

        # reference node on the pmos pad next to its well tie
        tie = (pmos.right + 0.55, pmos.right + 0.95) if name == "in" else (x - 0.95, x - 0.55)
        sheet.ntap(tie[0], y - 0.05, tie[1], y + 0.35)
        sheet.box(NWELL, min(tie[0] - 0.24, x - 0.31), y - 0.29, max(tie[1] + 0.24, pmos.right + 0.31), y + 0.61)
        pad = pmos.pads[near]
        sheet.box(METAL[1], min(tie[0], pad - 0.08), y, max(tie[1], pad + 0.08), y + 0.3)
        sheet.via(sum(tie) / 2, y + 0.15, 1, 5)

        # middle node up the far pads, floating gate off the near nmos pad
        pmos.pad(far, y, upper + 0.3)
        sheet.via(nmos.pads[near], upper + 0.15, 1, 2)
        sheet.hline(2, nmos.pads[near], gate_line, upper + 0.15)

        # pmos gate down to hp, nmos gate up to hn
        pmos.stub(0, y, y - 0.5)
        sheet.via(pmos.gate_middle(0), y - 0.5, 1, 3)
        nmos.stub(0, nmos.top, nmos.top + 0.5)
        sheet.via(nmos.gate_middle(0), nmos.top + 0.5, 1, 4)
        hp_gates.append(pmos.gate_middle(0))
        hn_gates.append(nmos.gate_middle(0))

        # signal node up to the bottom plate on Metal5
        nodes.append(sum(tie) / 2)
        sheet.box(METAL[5], nodes[-1] - 0.15, y, nodes[-1] + 0.15, y + 5.5)

    # hold lines: hp across on Metal3, hn on Metal4 above it, both up from the entry row on Metal4
    hp_y, hn_y = y - 0.5, upper + 0.8
    sheet.hline(3, hp_gates[0], hp_gates[1], hp_y)
    sheet.vline(4, hold_x["hp"], N_Y + 0.5, hp_y)
    sheet.via(hold_x["hp"], hp_y, 3, 4)
    sheet.hline(4, hn_gates[0], hn_gates[1], hn_y)
    sheet.vline(4, hold_x["hn"], N_Y + 0.5, hn_y)

    # out from the mirror, on the right
    sheet.hline(2, OUT_X, nodes[1], y + 0.15)

    # gi and gf up to their capacitors' top plates, over the hn line
    mim_y = y + 5.5
    via_y = y + 3.2
    sheet.vline(2, GI_X, gi_y, via_y)
    sheet.vline(2, GF_X, gf_y, via_y)
    cmim = kit_cell("cmim", {"w": f"{MIM_SIZE}u", "l": f"{MIM_SIZE}u"})
    for x, line in zip(MIM_X, (GI_X, GF_X)):
        sheet.place(cmim, x, mim_y)
        sheet.box(TOP_METAL1, line - 1.0, via_y - 1.0, line + 1.0, mim_y + 1.0)
        sheet.box(TOP_VIA1, line - 0.21, via_y - 0.21, line + 0.21, via_y + 0.21)
        sheet.box(METAL[5], line - 0.31, via_y - 0.31, line + 0.31, via_y + 0.31)
        sheet.via(line, via_y, 2, 5)
    sheet.label(5, "in", MIM_X[0] + MIM_SIZE / 2, mim_y - 0.3)
    return y + 0.15


def draw_buffer(name, scale):
    sheet = Sheet(name)
    rows_of, dac_top = draw_dac(sheet, scale)
    hold_x = draw_entry(sheet, rows_of)
    x_strap, out_strap = draw_mirror(sheet, scale, dac_top)
    f_rows, fold_top, x_drain, out_drain = draw_fold(sheet, scale, x_strap + 1.75)
    pair_base = fold_top + 0.6
    f_straps, gi_y, gf_y = draw_pair(sheet, scale, pair_base)
    out_y = draw_inputs(sheet, gf_y + 1.2, gi_y, gf_y, hold_x)

    # vss spines up to the pair's tie row
    for x1, x2 in (SPINE_LEFT, SPINE_RIGHT):
        sheet.box(METAL[1], x1, dac_top, x2, pair_base + 0.3)

    # f columns from the fold rows up to the pair's straps
    sheet.vline(2, F1_X, min(f_rows[0]), f_straps[0])
    sheet.vline(2, F2_X, min(f_rows[1]), f_straps[1])

    # x down to the cascodes' strap, out down to xm6 and across to its column
    sheet.vline(2, x_drain[0], x_drain[1], x_strap)
    sheet.via(x_drain[0], x_strap, 1, 2)
    sheet.vline(2, out_drain[0], out_drain[1], out_strap)
    sheet.hline(2, out_drain[0], OUT_X, out_strap)
    sheet.vline(2, OUT_X, out_strap, out_y)
    sheet.label(2, "out", OUT_X, out_strap + 2.0)

    # tail from the DAC's fixed column on Metal4
    top_fixed = max(rows_of["F"]) + 0.15
    sheet.via(TAIL_X, top_fixed, 2, 4)
    sheet.vline(4, TAIL_X, top_fixed, pair_base + 0.83)

    # vdd spine up to the folding sources
    sheet.vline(2, VDD_X, P_Y - 0.85, x_strap + 1.9, 0.3)
    return sheet.cell, sheet.pins


# The VDBA scripts import this one and place these two cells. pins[cell][port] is the point
# of each port label, on the metal that the label names.
cells, pins = [], {}
for name, scale in (("buf_qfg_x1", 1), ("buf_qfg_x3", 3)):
    cell, pins[name] = draw_buffer(name, scale)
    cells.append(cell)

if __name__ == "__main__":
    # both drawings side by side, for the picture
    both = layout.create_cell("buf_qfg")
    x = 0.0
    for cell in cells:
        box = cell.dbbox()
        both.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x - box.left, -box.bottom))))
        x += box.width() + 20.0

    os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
    layout.write(out_path)
