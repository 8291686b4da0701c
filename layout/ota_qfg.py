# Transconductor unit of cells/ota_qfg.sp with its tail DAC and entry inverters, drawn twice as two
# top cells: ota_qfg at the filter's fixed=47 with 10 um pseudo-resistor halves and replica_unit at
# the replica's fixed=46 with 1 um halves
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ota_qfg.py [-rd out=PATH]
import os

import klayout.db as db

ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25)}
TOP_VIA1, TOP_METAL1 = (125, 0), (126, 0)


def snap(value):
    return round(value / 0.005) * 0.005


def new_layout():
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


class Sheet:
    """Plain shapes and kit devices, drawn into one cell."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def label(self, level, text, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[level])).insert(
            db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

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

    def contact_row(self, x1, x2, y1, y2, pitch=0.5):
        yc = (y1 + y2) / 2
        count = int((x2 - x1 - 0.3) / pitch) + 1
        start = (x1 + x2) / 2 - (count - 1) * pitch / 2
        for index in range(count):
            x = start + index * pitch
            self.box(CONT, x - 0.08, yc - 0.08, x + 0.08, yc + 0.08)

    def contact_column(self, x1, x2, y1, y2, pitch=0.5):
        xc = (x1 + x2) / 2
        count = int((y2 - y1 - 0.3) / pitch) + 1
        start = (y1 + y2) / 2 - (count - 1) * pitch / 2
        for index in range(count):
            y = start + index * pitch
            self.box(CONT, xc - 0.08, y - 0.08, xc + 0.08, y + 0.08)

    def ptap(self, x1, y1, x2, y2, contacts=None):
        """A substrate tie; contacts=(start, end) limits its contacts along its length."""
        self.box(ACTIV, x1, y1, x2, y2)
        self.box(PSD, x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
        self.box(METAL[1], x1, y1, x2, y2)
        if x2 - x1 >= y2 - y1:
            self.contact_row(*(contacts or (x1, x2)), y1, y2)
        else:
            self.contact_column(x1, x2, *(contacts or (y1, y2)))

    def ntap(self, x1, y1, x2, y2):
        self.box(ACTIV, x1, y1, x2, y2)
        self.box(METAL[1], x1, y1, x2, y2)
        if x2 - x1 >= y2 - y1:
            self.contact_row(x1, x2, y1, y2)
        else:
            self.contact_column(x1, x2, y1, y2)

    def pcell(self, name, params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"no {name} PCell in SG13_dev; set KLAYOUT_PATH to the kit's klayout folder")
        return cell

    def place(self, cell, x, y, mirror=False):
        """An instance at (x, y); mirror flips it about its own y axis."""
        rotation = db.DTrans.M90 if mirror else db.DTrans.R0
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, db.DVector(x, y))))

    def mos(self, kind, x, y, length, finger, ng=1):
        return Mos(self, kind, x, y, length, finger, ng)


class Mos:
    """A kit PCell of ng gates in one diffusion; pads[k] is the x of the k-th source/drain."""

    def __init__(self, sheet, kind, x, y, length, finger, ng=1):
        self.sheet = sheet
        cell = sheet.pcell(kind, {"w": f"{finger * ng:.3f}u", "l": f"{length}u", "ng": ng})
        sheet.place(cell, x, y)
        pitch = length + 0.38
        self.x = x
        self.right = x + ng * pitch + 0.3
        self.pads = [x + 0.15 + k * pitch for k in range(ng + 1)]
        self.gates = [(x + 0.34 + k * pitch, x + 0.34 + k * pitch + length) for k in range(ng)]

    def pad(self, k, y1, y2, width=0.16):
        self.sheet.box(METAL[1], self.pads[k] - width / 2, y1, self.pads[k] + width / 2, y2)

    def gate_middle(self, k):
        return sum(self.gates[k]) / 2


def inverter(sheet, x, n_y, p_y, pmos_rail=True, nmos_rail=True):
    """Entry inverter with its pmos on the vdd rail below and its nmos on the vss rail above;
    returns the x of its output strip. A source taken off its rail ends on its own diffusion."""
    pmos = sheet.mos("pmos", x, p_y, 0.13, 0.6)
    nmos = sheet.mos("nmos", x, n_y, 0.13, 0.3)
    gate = nmos.gates[0]
    sheet.box(POLY, gate[0], p_y + 0.6, gate[1], n_y)
    sheet.box(POLY, x + 0.05, p_y + 1.05, gate[1], p_y + 1.35)
    sheet.box(CONT, x + 0.12, p_y + 1.12, x + 0.28, p_y + 1.28)
    sheet.box(METAL[1], x + 0.05, p_y + 1.05, x + 0.35, p_y + 1.35)
    pmos.pad(0, p_y - 0.7 if pmos_rail else p_y, p_y + 0.6)
    nmos.pad(0, n_y, n_y + 1.0 if nmos_rail else n_y + 0.3)
    sheet.box(METAL[1], x + 0.58, p_y, x + 0.74, n_y + 0.3)
    sheet.box(METAL[1], x + 0.51, n_y + 0.3, x + 0.81, n_y + 0.65)
    return x + 0.66


# tail DAC rows
ROW_PITCH = 1.4
DAC_RIGHT = 8 * 10.38 + 0.3
SPINE_LEFT, SPINE_RIGHT = (-0.81, -0.55), (DAC_RIGHT + 0.55, DAC_RIGHT + 0.81)


def dac_rows(fixed):
    """Row kinds from the bottom. The fixed segment's 23 full rows hold 46 fingers, and at 47 the
    row above the bottom dummy holds the odd stack (F/2)."""
    if fixed not in (46, 47):
        raise ValueError(f"the tail DAC is drawn for a fixed segment of 46 or 47 fingers, not {fixed}")
    return (["tie", "dummy", "F/2" if fixed == 47 else "dummy"] + ["F"] * 11 + ["S4"] * 5 + ["tie"]
            + ["S4"] * 3 + ["S3"] * 4 + ["S2"] * 2 + ["S1", "S0", "S1"] + ["S2"] * 2 + ["S3"] * 4
            + ["S4"] * 3 + ["tie"] + ["S4"] * 5 + ["F"] * 12 + ["dummy", "tie"])


DAC_TOP = (len(dac_rows(47)) - 1) * ROW_PITCH

# Metal2 columns of each segment's a, b and s nets
A_LINE = {"F": 22.0, "S4": 22.6, "S3": 23.2, "S2": 23.8, "S1": 24.4, "S0": 25.0}
B_LINE = {"F": 45.0, "S4": 45.6, "S3": 46.2, "S2": 46.8, "S1": 47.4, "S0": 48.0}
S_LINE = {"F": 40.8, "S4": 37.2, "S3": 38.4, "S2": 39.6, "S1": 42.0, "S0": 43.2}
VB_LINES = (15.72, 67.62)

# switches and code entry
SWITCH_Y = -1.2
N_Y = SWITCH_Y - 4.3
P_Y = N_Y - 1.9
SEGMENTS = ["S4", "S3", "S2", "S1", "S0"]
JOG = {"S4": N_Y + 2.0, "S3": N_Y + 1.5, "S2": N_Y + 1.0, "S1": N_Y + 1.5, "S0": N_Y + 2.0}
INVERTER_X = {"preset": 27.4, "S4": 31.0, "S3": 34.6, "S2": 38.2, "S1": 41.8, "S0": 45.4}
CODE_BIT = {"S4": 4, "S3": 3, "S2": 2, "S1": 1, "S0": 0}
VDD_X = -2.0

# analog rows and capacitors
MIRROR_X = 8.0
FOLD_X = 2.0
PAIR_Y = 99.6
MIM_Y = 108.0
MIM_SIZE = 18.26
MIM_X = [2.45, 22.51, 42.57, 62.63]


def draw_unit(layout, cell_name, fixed, halves):
    """The unit as a new top cell of layout, with a fixed tail segment of fixed fingers and
    pseudo-resistor halves halves um long, and the points of the labels that a cell above
    connects to."""
    top = layout.create_cell(cell_name)
    pins = {}
    sheet = Sheet(layout, top)
    box, label, hline, vline, via = sheet.box, sheet.label, sheet.hline, sheet.vline, sheet.via
    poly_contact, ptap, ntap, mos = sheet.poly_contact, sheet.ptap, sheet.ntap, sheet.mos

    # ---------------------------------------------------------------- tail DAC
    # Every row holds one pair of three-high stacks (vss a b s b a vss) between two dummy gates,
    # so all fingers of a segment share one diffusion pattern. The binary segments are split
    # about the array's centre row, and ptap rows keep every N+ area within 20 um of a tie.
    def dac_tie_row(y):
        ptap(SPINE_LEFT[0] - 0.05, y, SPINE_RIGHT[1] + 0.05, y + 0.3, (0, DAC_RIGHT))

    def dummy_row(y):
        row = mos("nmos", 0, y, 10, 0.3, 8)
        box(METAL[1], SPINE_LEFT[0], y, SPINE_RIGHT[1], y + 0.3)
        box(POLY, row.gates[0][0], y - 0.32, row.gates[-1][1], y - 0.12)
        poly_contact(row.gate_middle(0), y - 0.29)
        box(METAL[1], row.gate_middle(0) - 0.15, y - 0.44, row.gate_middle(0) + 0.15, y + 0.3)

    def dummy_gate_tie(row, k, y):
        x = row.gate_middle(k)
        box(POLY, x - 0.15, y + 0.44, x + 0.15, y + 0.74)
        box(CONT, x - 0.08, y + 0.51, x + 0.08, y + 0.67)
        box(METAL[1], x - 0.13, y, x + 0.13, y + 0.72)

    def stack_row(y, segment, rows_of):
        """One row of a segment; F/2 is the fixed segment's odd stack, followed by dummy gates."""
        half = segment == "F/2"
        name = "F" if half else segment
        row = mos("nmos", 0, y, 10, 0.3, 4 if half else 8)
        pads = row.pads
        box(METAL[1], SPINE_LEFT[0], y, pads[1] + 0.08, y + 0.3)
        dummy_gate_tie(row, 0, y)

        # vb bar under the active gates
        last = 3 if half else 6
        box(POLY, row.gates[1][0], y - 0.32, row.gates[last][1], y - 0.12)
        for x in VB_LINES[:1] if half else VB_LINES:
            poly_contact(x, y - 0.29)
            via(x, y - 0.29, 1, 2)

        # a strap above, b strap below, s into the middle band
        xa, xb, xs = A_LINE[name], B_LINE[name], S_LINE[name]
        a_pads = [2] if half else [2, 6]
        b_pads = [3] if half else [3, 5]
        box(METAL[1], pads[2] - 0.08, y + 0.48, max(pads[a_pads[-1]] + 0.08, xa + 0.15), y + 0.70)
        for k in a_pads:
            row.pad(k, y, y + 0.70)
        box(METAL[1], pads[3] - 0.08, y - 0.40, max(pads[b_pads[-1]] + 0.08, xb + 0.15), y - 0.18)
        for k in b_pads:
            row.pad(k, y - 0.40, y + 0.3)
        box(METAL[1], min(pads[4] - 0.08, xs - 0.15), y, max(pads[4] + 0.08, xs + 0.15), y + 0.3)
        via(xa, y + 0.59, 1, 2)
        via(xb, y - 0.29, 1, 2)
        via(xs, y + 0.15, 1, 2)
        rows_of.setdefault(name, []).append(y)

        if half:
            # The odd stack ends on tail, so the row's right end is a separate all-vss dummy.
            rest = mos("nmos", 5 * 10.38, y, 10, 0.3, 3)
            box(METAL[1], rest.pads[0] - 0.08, y, SPINE_RIGHT[1], y + 0.3)
            box(POLY, rest.gates[0][0], y - 0.32, rest.gates[-1][1], y - 0.12)
            poly_contact(rest.gate_middle(2), y - 0.29)
            box(METAL[1], rest.gate_middle(2) - 0.15, y - 0.44, rest.gate_middle(2) + 0.15, y + 0.3)
        else:
            box(METAL[1], pads[7] - 0.08, y, SPINE_RIGHT[1], y + 0.3)
            dummy_gate_tie(row, 7, y)

    rows_of = {}
    for slot, kind in enumerate(dac_rows(fixed)):
        y = slot * ROW_PITCH
        if kind == "tie":
            dac_tie_row(y)
        elif kind == "dummy":
            dummy_row(y)
        else:
            stack_row(y, kind, rows_of)

    # ptap columns at both ends of the rows, and vss spines on them
    for x1, x2 in (SPINE_LEFT, SPINE_RIGHT):
        ptap(x1 - 0.05, 0, x2 + 0.05, DAC_TOP + 0.3)

    # segment columns
    for name, ys in rows_of.items():
        vline(2, A_LINE[name], min(ys) + 0.59, max(ys) + 0.59)
        vline(2, B_LINE[name], min(ys) - 0.29, max(ys) - 0.29)
    vb_low = min(min(ys) for ys in rows_of.values()) - 0.29
    for x in VB_LINES:
        vline(2, x, vb_low, DAC_TOP - ROW_PITCH * 2 - 0.29)
    label(2, "vbn", VB_LINES[0], ROW_PITCH * 10)

    # ---------------------------------------------------------------- switches and code entry
    switch_gate = {}
    tail_left, tail_right = None, None
    for name in SEGMENTS:
        x = S_LINE[name] - 0.15
        switch = mos("nmos", x, SWITCH_Y, 0.13, 0.3)
        box(METAL[1], x, SWITCH_Y, x + 0.3, SWITCH_Y + 0.65)
        via(S_LINE[name], SWITCH_Y + 0.5, 1, 2)
        vline(2, S_LINE[name], SWITCH_Y + 0.5, max(rows_of[name]) + 0.15)
        switch.pad(1, SWITCH_Y - 0.9, SWITCH_Y + 0.3)
        gate_x = switch.gate_middle(0)
        box(POLY, switch.gates[0][0], SWITCH_Y - 1.7, switch.gates[0][1], SWITCH_Y)
        poly_contact(gate_x, SWITCH_Y - 1.65)
        via(gate_x, SWITCH_Y - 1.65, 1, 2)
        switch_gate[name] = gate_x
        tail_left = x if tail_left is None else min(tail_left, x)
        tail_right = switch.pads[1] + 0.08 if tail_right is None else max(tail_right, switch.pads[1] + 0.08)
    box(METAL[1], tail_left, SWITCH_Y - 0.9, tail_right, SWITCH_Y - 0.6)
    via(S_LINE["F"], SWITCH_Y - 0.75, 1, 2)
    vline(2, S_LINE["F"], SWITCH_Y - 0.75, max(rows_of["F"]) + 0.15)

    for name, x in INVERTER_X.items():
        output = inverter(sheet, x, N_Y, P_Y)
        pin = "preset" if name == "preset" else f"code{CODE_BIT[name]}"
        label(1, pin, x + 0.2, P_Y + 1.2)
        pins[pin] = (x + 0.2, P_Y + 1.2)
        if name == "preset":
            continue
        drive = inverter(sheet, x + 1.6, N_Y, P_Y)
        box(METAL[1], output - 0.08, P_Y + 1.05, x + 1.6 + 0.35, P_Y + 1.35)
        via(drive, N_Y + 0.5, 1, 2)
        vline(2, drive, N_Y + 0.5, JOG[name], end=0.1)
        hline(2, drive, switch_gate[name], JOG[name], end=0.1)
        vline(2, switch_gate[name], JOG[name], SWITCH_Y - 1.65, end=0.1)

    # hold drives either side of the preset inverter
    # The hp drive sits left, its gate joined to the preset input in poly and its pmos source on
    # vhp. The hn drive takes presetb like a code bit's drive, with its nmos source on vhn.
    # Neither touches a rail: the hp drive's nmos source is on presetb and the hn drive's pmos
    # source on preset.
    preset_x = INVERTER_X["preset"]
    hp_drive = inverter(sheet, preset_x - 1.6, N_Y, P_Y, pmos_rail=False, nmos_rail=False)
    box(POLY, preset_x - 1.2, P_Y + 1.05, preset_x + 0.1, P_Y + 1.35)
    via(preset_x - 1.45, P_Y + 0.3, 1, 2)
    vline(2, preset_x - 1.45, P_Y + 0.3, P_Y + 0.3)
    label(2, "vhp", preset_x - 1.45, P_Y + 0.3)
    pins["vhp"] = (preset_x - 1.45, P_Y + 0.3)

    hn_drive = inverter(sheet, preset_x + 1.6, N_Y, P_Y, pmos_rail=False, nmos_rail=False)
    box(METAL[1], preset_x + 0.58, P_Y + 1.05, preset_x + 1.95, P_Y + 1.35)
    box(METAL[1], preset_x + 1.35, N_Y, preset_x + 1.83, N_Y + 0.3)
    via(preset_x + 1.5, N_Y + 0.15, 1, 2)
    vline(2, preset_x + 1.5, N_Y + 0.15, N_Y + 0.15)
    label(2, "vhn", preset_x + 1.5, N_Y + 0.15)
    pins["vhn"] = (preset_x + 1.5, N_Y + 0.15)

    # hp and hn up the cell on Metal3
    # The hp drive's own column would run into the vss line across the pair, so hp jogs right
    # onto the column above the preset inverter.
    hp_x, hn_x = preset_x + 0.66, hn_drive
    via(hp_drive, N_Y + 0.5, 1, 3)
    hline(3, hp_drive, hp_x, N_Y + 0.5)
    via(hn_drive, N_Y + 0.5, 1, 3)

    # preset and presetb to the drives' sources on Metal3
    # The cells above drop vhp, preset and vhn from their labels on Metal2, so these two cross
    # on Metal3, through stacks whose Metal2 pads are narrow and drawn long for their area.
    def stack(x, y, rise):
        via(x, y, 1, 2)
        via(x, y, 2, 3)
        box(METAL[2], x - 0.15, y - 0.15 + min(rise, 0), x + 0.15, y + 0.15 + max(rise, 0))

    presetb_x, preset_drop = preset_x + 0.66, preset_x + 1.0
    box(METAL[1], preset_x - 2.05, N_Y, preset_x - 1.37, N_Y + 0.3)
    via(preset_x - 1.9, N_Y - 0.05, 1, 3)
    hline(3, preset_x - 1.9, presetb_x, N_Y - 0.05)
    stack(presetb_x, N_Y - 0.05, 0.2)

    box(METAL[1], preset_x + 1.67, P_Y - 0.5, preset_x + 1.83, P_Y)
    box(METAL[1], preset_x + 0.85, P_Y - 0.5, preset_x + 1.83, P_Y - 0.2)
    stack(preset_drop, P_Y - 0.35, 0.2)
    vline(3, preset_drop, P_Y - 0.35, P_Y + 1.2)
    stack(preset_x + 0.2, P_Y + 1.2, -0.2)
    hline(3, preset_x + 0.2, preset_drop, P_Y + 1.2)

    # rails of the entry row
    ptap(SPINE_LEFT[0] - 0.05, N_Y + 1.0, SPINE_RIGHT[1] + 0.05, N_Y + 1.3, (0, DAC_RIGHT))
    for x1, x2 in (SPINE_LEFT, SPINE_RIGHT):
        box(METAL[1], x1, N_Y + 1.0, x2, 0)
    entry_left, entry_right = INVERTER_X["preset"] - 2.1, INVERTER_X["S0"] + 1.6 + 1.3
    ntap(entry_left, P_Y - 1.0, entry_right, P_Y - 0.7)
    box(NWELL, entry_left - 0.24, P_Y - 1.24, entry_right + 0.24, P_Y + 0.91)
    label(1, "vss", SPINE_LEFT[0] + 0.13, N_Y + 1.15)

    # vdd spine on Metal2, outside the vss spine
    via(entry_left + 0.15, P_Y - 0.85, 1, 2)
    hline(2, VDD_X, entry_left + 0.15, P_Y - 0.85, 0.3)
    label(2, "vdd", VDD_X, P_Y - 0.85)

    # ---------------------------------------------------------------- mirror and nmos cascodes
    # Rows dummy, xm3, xm4, dummy; the two working gates are one poly plate on y.
    mirror = {name: mos("nmos", MIRROR_X, y, 30, 0.3) for name, y in
              (("below", 85.2), ("xm3", 86.4), ("xm4", 87.6), ("above", 88.8))}
    right_pad = mirror["xm3"].pads[1]
    box(METAL[1], MIRROR_X + 0.07, DAC_TOP, MIRROR_X + 0.23, 89.54)
    for name, y in (("below", 84.91), ("above", 89.39)):
        poly_contact(MIRROR_X + 2.0, y)
        box(METAL[1], MIRROR_X + 0.07, y - 0.15, right_pad + 0.08, y + 0.15)
    mirror["below"].pad(1, 84.76, 85.5)
    mirror["above"].pad(1, 88.8, 89.54)
    box(POLY, mirror["xm3"].gates[0][0], 86.22, mirror["xm3"].gates[0][1], 88.08)
    poly_contact(right_pad - 1.03, 87.15)
    box(METAL[1], right_pad - 1.18, 87.0, right_pad + 0.08, 87.3)
    mirror["xm3"].pad(1, 86.4, 87.3)

    xm5 = mos("nmos", 40.0, 85.2, 1, 4)
    xm6 = mos("nmos", 42.4, 85.2, 1, 4)
    box(METAL[1], right_pad - 0.08, 86.4, xm5.pads[0] + 0.08, 86.7)
    box(METAL[1], right_pad - 0.08, 87.6, 39.35, 87.9)
    via(39.2, 87.75, 1, 2)
    hline(2, 39.2, xm6.pads[0], 87.75)
    via(xm6.pads[0], 87.75, 1, 2)
    for device in (xm5, xm6):
        box(POLY, device.gates[0][0], 89.2, device.gates[0][1], 89.85)
        poly_contact(device.gate_middle(0), 89.6)
    box(METAL[1], xm5.gate_middle(0) - 0.15, 89.45, xm6.gate_middle(0) + 0.15, 89.75)
    xm5.pad(1, 85.2, 89.75)

    # ---------------------------------------------------------------- folding sources and pmos cascodes
    # Rows dummy, xm7, xm8, xm8, xm7, dummy, sources on the left; the four working gates are one plate on vbp.
    fold = [mos("pmos", FOLD_X, y, 40, 0.3) for y in (91.0, 92.2, 93.4, 94.6, 95.8, 97.0)]
    fold_right = fold[0].right
    drain = fold[0].pads[1]
    ntap(FOLD_X, 90.05, fold_right, 90.35)
    ntap(FOLD_X, 97.95, fold_right, 98.25)
    box(NWELL, FOLD_X - 0.31, 89.81, fold_right + 0.31, 98.49)
    box(PSD, FOLD_X - 0.18, 90.7, fold_right + 0.18, 97.6)
    box(METAL[1], FOLD_X + 0.07, 90.05, FOLD_X + 0.23, 98.25)
    for y, y_end in ((90.71, 90.05), (97.59, 98.25)):
        poly_contact(22.34, y)
        box(METAL[1], 22.19, min(y - 0.15, y_end), 22.49, max(y + 0.15, y_end))
    fold[0].pad(1, 90.05, 91.3)
    fold[5].pad(1, 97.0, 98.25)
    box(POLY, fold[1].gates[0][0], 92.02, fold[1].gates[0][1], 96.28)
    box(METAL[1], drain - 0.08, 93.4, drain + 0.08, 94.9)
    box(METAL[1], drain - 0.08, 95.8, 43.5, 96.1)
    box(METAL[1], 43.2, 92.2, 43.5, 96.1)

    xm9 = mos("pmos", 45.2, 92.8, 1, 1)
    xm10 = mos("pmos", 49.3, 92.8, 1, 1)
    box(METAL[1], drain - 0.08, 92.2, xm9.pads[0] + 0.08, 92.5)
    for device in (xm9, xm10):
        ntap(device.x, 92.05, device.right, 92.35)
        box(NWELL, device.x - 0.31, 91.81, device.right + 0.31, 94.11)
        device.pad(0, 92.05, 93.8)
        box(POLY, device.gates[0][0], 93.8, device.gates[0][1], 94.3)
        poly_contact(device.gate_middle(0), 94.15)
        via(device.gate_middle(0), 94.15, 1, 3)

    # vbp from the plate to the cascode gates
    poly_contact(39.5, 94.15)
    via(39.5, 94.15, 1, 3)
    hline(3, 39.5, xm10.gate_middle(0), 94.15)
    label(3, "vbp", 44.0, 94.15)
    pins["vbp"] = (xm10.gate_middle(0), 94.15)

    # f2 from the folding drains to xm10, x and out down to the nmos cascodes
    via(drain, 93.6, 1, 2)
    via(xm10.pads[0], 93.6, 1, 2)
    hline(2, 41.67, xm10.pads[0], 93.6)
    via(xm9.pads[1], 92.95, 1, 2)
    vline(2, xm9.pads[1], 92.95, 89.6)
    hline(2, 43.0, xm9.pads[1], 89.6)
    via(43.0, 89.6, 1, 2)
    via(xm10.pads[1], 92.95, 1, 2)
    vline(2, xm10.pads[1], 92.95, 88.5)
    hline(2, xm6.pads[1], xm10.pads[1], 88.5)
    via(xm6.pads[1], 88.5, 1, 2)
    label(2, "out", xm10.pads[1], 90.0)
    pins["out"] = (xm10.pads[1], 90.0)

    # vdd from the spine
    via(FOLD_X + 0.15, 90.2, 1, 2)
    hline(2, VDD_X, FOLD_X + 0.15, 90.2, 0.3)
    vline(2, VDD_X, P_Y - 0.85, 90.2, 0.3)

    # ---------------------------------------------------------------- input pair
    # xm1 and xm2 in two fingers each, ABBA, with all-vss dummies in their own diffusion at both ends.
    pair = mos("nmos", 32.76, PAIR_Y, 4, 2, 4)
    dummies = [mos("nmos", 27.78, PAIR_Y, 4, 2), mos("nmos", 50.88, PAIR_Y, 4, 2)]
    for k in (1, 3):
        pair.pad(k, 99.1, PAIR_Y + 2)
    for k in (0, 4):
        pair.pad(k, 98.6, PAIR_Y + 2)
    box(METAL[1], pair.pads[1] - 0.08, 99.1, pair.pads[3] + 0.08, 99.36)
    box(METAL[1], pair.pads[0] - 0.08, 98.6, pair.pads[4] + 0.08, 98.86)
    via(pair.pads[2], 100.6, 1, 2)
    vline(2, pair.pads[2], 93.6, 100.6)
    via(44.5, 98.73, 1, 2)
    vline(2, 44.5, 95.95, 98.73)
    hline(2, 43.35, 44.5, 95.95)
    via(43.35, 95.95, 1, 2)

    # tail from the DAC on Metal4
    via(S_LINE["F"], max(rows_of["F"]) + 0.15, 2, 4)
    vline(4, S_LINE["F"], max(rows_of["F"]) + 0.15, 99.23)
    via(S_LINE["F"], 99.23, 1, 4)

    # gates: gn joined on Metal1 and taken up past the gp bridge
    for device in [pair] + dummies:
        for gate in device.gates:
            box(POLY, gate[0], PAIR_Y + 2, gate[1], 102.3)
            poly_contact((gate[0] + gate[1]) / 2, 102.1)
    box(METAL[1], pair.gate_middle(1) - 0.15, 101.95, pair.gate_middle(2) + 0.15, 102.25)
    box(METAL[1], pair.pads[2] - 0.13, 101.95, pair.pads[2] + 0.13, 102.85)
    via(pair.pads[2], 102.7, 1, 3)
    for k in (0, 3):
        via(pair.gate_middle(k), 102.1, 1, 2)
    hline(2, 21.6, pair.gate_middle(3), 102.1)

    # dummy ties and their ptaps
    for device, (x1, x2) in zip(dummies, ((26.9, 27.26), (56.0, 56.36))):
        ptap(x1, PAIR_Y, x2, PAIR_Y + 2)
        device.pad(0, PAIR_Y, 102.25)
        device.pad(1, PAIR_Y, 102.25)
        box(METAL[1], min(x1, device.pads[0] - 0.08), 101.95, max(x2, device.pads[1] + 0.08), 102.25)
        box(METAL[1], x1, PAIR_Y, x2, 102.25)
        via((x1 + x2) / 2, 100.6, 1, 3)

    # vss across the pair on Metal3, from the spines
    for x1, x2 in (SPINE_LEFT, SPINE_RIGHT):
        box(METAL[1], x1, DAC_TOP, x2, 100.75)
        via((x1 + x2) / 2, 100.6, 1, 3)
    hline(3, sum(SPINE_LEFT) / 2, 27.08, 100.6, 0.3)
    hline(3, 56.18, sum(SPINE_RIGHT) / 2, 100.6, 0.3)

    # ---------------------------------------------------------------- pseudo-resistors
    # Per gate a PMOS half in a well on its reference, above an NMOS half of the same length. The
    # reference's well tie is the point that the level above reaches, and both halves run outward
    # from it, so the two gates see mirror images. hp and hn cross the cell on Metal4.
    hold_y = {"hp": 103.35, "hn": 103.9}
    vline(3, hp_x, N_Y + 0.5, hold_y["hp"])
    via(hp_x, hold_y["hp"], 3, 4)
    vline(3, hn_x, N_Y + 0.5, hold_y["hn"])
    via(hn_x, hold_y["hn"], 3, 4)
    hold_ends = {}
    for name, tie_x, gate_line in (("refp", 17.55, 21.6), ("refn", 65.39, 61.73)):
        outward = -1 if name == "refp" else 1
        tie = (tie_x, tie_x + 0.4)
        x = tie[0] - 0.55 - (halves + 0.68) if outward < 0 else tie[1] + 0.55
        upper = mos("pmos", x, 102.5, halves, 0.3)
        lower = mos("nmos", x, 101.0, halves, 0.3)
        inner, outer = (1, 0) if outward < 0 else (0, 1)

        # well and reference
        ntap(tie[0], 102.45, tie[1], 102.85)
        box(NWELL, min(tie[0] - 0.24, x - 0.31), 102.19, max(tie[1] + 0.24, upper.right + 0.31), 103.11)
        pad = upper.pads[inner]
        box(METAL[1], min(tie[0], pad - 0.08), 102.5, max(tie[1], pad + 0.08), 102.8)
        label(1, name, sum(tie) / 2, 102.65)
        pins[name] = (sum(tie) / 2, 102.65)

        # middle node at the outer end, floating gate at the inner end
        lower.pad(outer, 101.0, 102.8)
        via(lower.pads[inner], 101.15, 1, 2)
        hline(2, lower.pads[inner], gate_line, 101.15)
        if outward > 0:
            via(gate_line, 101.15, 2, 3)

        # NMOS half's substrate tie on the vss line
        tap_x = x - 0.7 if outward < 0 else upper.right + 0.7
        ptap(tap_x - 0.2, 100.45, tap_x + 0.2, 101.3)
        via(tap_x, 100.6, 1, 3)

        # gate contacts, hp above the PMOS half and hn between the halves
        # A 1 um gate has room for the two only 0.5 um apart, with the hn one clear of the outer pad.
        middle = upper.gate_middle(0)
        if halves > 2:
            hp_contact, hn_contact = middle, middle + 3.0 * outward
        else:
            hp_contact, hn_contact = middle - 0.26 * outward, middle + 0.24 * outward
        box(POLY, hp_contact - 0.15, 102.8, hp_contact + 0.15, 103.5)
        poly_contact(hp_contact, 103.35)
        via(hp_contact, 103.35, 1, 4)
        box(POLY, hn_contact - 0.15, 101.3, hn_contact + 0.15, 101.75)
        poly_contact(hn_contact, 101.6)
        via(hn_contact, 101.6, 1, 4)
        vline(4, hn_contact, 101.6, hold_y["hn"])
        hold_ends[name] = (hp_contact, hn_contact)
    for line, index in (("hp", 0), ("hn", 1)):
        hline(4, hold_ends["refp"][index], hold_ends["refn"][index], hold_y[line])

    # ---------------------------------------------------------------- Cs and Cb, floating gates on the top plates
    # Order Csp Cbp Cbn Csn: each gate's two plates are joined by a TopMetal1 U under them, which
    # comes down through a via stack between the pair's two caps.
    cmim = sheet.pcell("cmim", {"w": f"{MIM_SIZE}u", "l": f"{MIM_SIZE}u"})
    for x in MIM_X:
        sheet.place(cmim, x, MIM_Y)
    box(METAL[5], MIM_X[1] + MIM_SIZE + 0.6, MIM_Y - 0.6, MIM_X[2] - 0.6, MIM_Y + MIM_SIZE + 0.6)
    for name, x in (("inp", MIM_X[0]), ("vcm", MIM_X[1]), ("inn", MIM_X[3])):
        label(5, name, x + MIM_SIZE / 2, MIM_Y - 0.3)

    for (left, right), x, bottom in (((0, 1), 21.6, 2), ((2, 3), 61.73, 3)):
        tab_left = MIM_X[left] + MIM_SIZE - 2.71
        tab_right = MIM_X[right] + 0.69
        box(TOP_METAL1, tab_left, 103.5, tab_left + 2.0, MIM_Y + 1.0)
        box(TOP_METAL1, tab_right, 103.5, tab_right + 2.0, MIM_Y + 1.0)
        box(TOP_METAL1, tab_left, 103.5, tab_right + 2.0, 105.5)
        box(TOP_VIA1, x - 0.21, 104.29, x + 0.21, 104.71)
        box(METAL[5], x - 0.31, 104.19, x + 0.31, 104.81)
        via(x, 104.5, bottom, 5)
    vline(2, 21.6, 101.15, 104.5)
    vline(3, pair.pads[2], 102.7, 104.5)
    hline(3, pair.pads[2], 61.73, 104.5)
    vline(3, 61.73, 101.15, 104.5)

    return top, pins


if __name__ == "__main__":
    try:
        out_path = out  # noqa: F821, set by -rd out=PATH
    except NameError:
        out_path = "build/ota_qfg.gds"
    layout = new_layout()
    draw_unit(layout, "ota_qfg", 47, 10)
    draw_unit(layout, "replica_unit", 46, 1)
    os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
    layout.write(out_path)
