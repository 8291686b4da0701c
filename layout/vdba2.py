# VDBA2 of cells/vdba2.sp: two transconductor units mirrored about a channel, and buffer 2 beside them
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/vdba2.py [-rd out=PATH]
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import buf_qfg  # noqa: E402
from ota_qfg import (METAL, MIM_SIZE, MIM_X, MIM_Y, N_Y, P_Y, SPINE_LEFT, TEXT, VB_LINES,  # noqa: E402
                     VDD_X, Sheet, draw_unit)

try:
    out_path = out  # noqa: F821, set by -rd out=PATH
except NameError:
    out_path = "build/vdba2.gds"

# The second unit is the first mirrored about x = MIDDLE, so both outputs face the channel and
# z leaves from its middle. The buffer stands right of the second unit on the same entry row.
MIDDLE = 88.0
GAP = 3.0
VBP_CONTACT_X = 39.5


def mirrored(x):
    return 2 * MIDDLE - x


SIDES = (lambda x: x, mirrored)

layout = buf_qfg.layout
unit, pins = draw_unit(layout, "ota_qfg", 47, 10)
buffer = layout.cell("buf_qfg_x3")
top = layout.create_cell("vdba2")
sheet = Sheet(layout, top)
box, label, hline, vline, via, ptap = sheet.box, sheet.label, sheet.hline, sheet.vline, sheet.via, sheet.ptap

unit_box = unit.dbbox()
outer_edge = mirrored(unit_box.left)
buffer_x = outer_edge + GAP - buffer.dbbox().left


def in_buffer(x):
    return buffer_x + x


sheet.place(unit, 0, 0)
sheet.place(unit, 2 * MIDDLE, 0, mirror=True)
sheet.place(buffer, buffer_x, 0)

# buffer points, from its labels
buffer_pins = {}
for level in (1, 2, 3, 5):
    for shape in buffer.shapes(layout.layer(*TEXT[level])).each():
        if shape.is_text():
            buffer_pins[shape.text_string] = (in_buffer(shape.dtext.x), shape.dtext.y)

# ---------------------------------------------------------------- capacitor plates
# The plates are joined by three nested buses above the array: n between the inner plates,
# vcm between the Cb pairs and p between the outer plates, so no two of them cross.
mim_low, mim_high = MIM_Y - 0.6, MIM_Y + MIM_SIZE + 0.6
PLATE_BUS = {"n": (MIM_X[3] + MIM_SIZE - 3.0, 128.0),
             "vcm": (MIM_X[1] + MIM_SIZE / 2, 129.2),
             "p": (MIM_X[0] + MIM_SIZE / 2, 130.4)}
for name, (x, bus_y) in PLATE_BUS.items():
    for side in SIDES:
        box(METAL[5], side(x - 1.0), mim_high - 0.5, side(x + 1.0), bus_y + 0.25)
    hline(5, x, mirrored(x), bus_y, 0.5, 0)
    label(5, name, MIDDLE, bus_y)

# refp up to its own P plate and refn up to its own N plate
for side in SIDES:
    for name in ("refp", "refn"):
        x, y = pins[name]
        via(side(x), y, 1, 5)
        vline(5, side(x), y, mim_low + 0.3, 0.4)

# ---------------------------------------------------------------- channel
# out, vbp and vbn go straight across. z rises on Metal4 under the plate buses, clear of the
# units, and runs over to the buffer's input plate on Metal5.
OUT_Y, VBN_Y, VBP_Y = pins["out"][1], 42.0, pins["vbp"][1]
for side in SIDES:
    via(side(pins["out"][0]), OUT_Y, 2, 3)
    via(side(VB_LINES[1]), VBN_Y, 2, 3)
hline(3, pins["out"][0], mirrored(pins["out"][0]), OUT_Y)
hline(3, pins["vbp"][0], mirrored(pins["vbp"][0]), VBP_Y)
hline(3, VB_LINES[1], mirrored(VB_LINES[1]), VBN_Y)
label(3, "z", MIDDLE + 2.0, OUT_Y)
label(3, "vbp", MIDDLE + 2.0, VBP_Y)
label(3, "vbn", MIDDLE + 2.0, VBN_Y)

plate_x, plate_y = buffer_pins["in"]
z_y = plate_y + 0.8
via(MIDDLE, OUT_Y, 3, 4)
vline(4, MIDDLE, OUT_Y, z_y)
via(MIDDLE, z_y, 4, 5)
hline(5, MIDDLE, plate_x, z_y)

# ---------------------------------------------------------------- buffer
# vbp leaves the second unit at its plate contact and climbs the gap to the buffer's vbp line.
gap_x = outer_edge + GAP / 2
contact_x = mirrored(VBP_CONTACT_X)
buffer_vbp_x, buffer_vbp_y = buffer_pins["vbp"]
via(contact_x, VBP_Y, 3, 5)
hline(5, contact_x, gap_x, VBP_Y)
via(gap_x, VBP_Y, 4, 5)
vline(4, gap_x, VBP_Y, buffer_vbp_y)
via(gap_x, buffer_vbp_y, 3, 4)
hline(3, gap_x, buffer_vbp_x, buffer_vbp_y)

label(2, "w", *buffer_pins["out"])
label(2, "vbnb", *buffer_pins["vbnb"])

# ---------------------------------------------------------------- code, preset, supply and hold buses
# Every entry pad of the three blocks drops on Metal2 to its own Metal3 bus underneath.
BUS_Y = {"preset": -9.6, "code4": -10.2, "code3": -10.8, "code2": -11.4, "code1": -12.0, "code0": -12.6}
VDD_Y, VDD_DROP = -13.2, VDD_X + 12.0
for name, bus_y in BUS_Y.items():
    x, y = pins[name]
    for pad_x in (x, mirrored(x), in_buffer(x)):
        via(pad_x, y, 1, 2)
        vline(2, pad_x, y, bus_y)
        via(pad_x, bus_y, 2, 3)
    hline(3, x, in_buffer(x), bus_y)
    label(3, name, MIDDLE, bus_y)

for drop_x in (VDD_DROP, mirrored(VDD_DROP), in_buffer(VDD_DROP)):
    vline(2, drop_x, P_Y - 0.85, VDD_Y)
    via(drop_x, VDD_Y, 2, 3)
hline(3, VDD_DROP, in_buffer(VDD_DROP), VDD_Y, 0.4)
label(3, "vdd", MIDDLE, VDD_Y)

# hold lines, on their own buses below the supply bus
# The buffer's hn drive takes preset on Metal2 right under its vhn pin, so that pin drops on Metal4.
HOLD_Y = {"vhp": -13.8, "vhn": -14.4}
for name, bus_y in HOLD_Y.items():
    x, y = pins[name]
    for drop_x, drop_y in ((x, y), (mirrored(x), y), buffer_pins[name]):
        if name == "vhn" and (drop_x, drop_y) == tuple(buffer_pins[name]):
            via(drop_x, drop_y, 2, 4)
            vline(4, drop_x, drop_y, bus_y)
            via(drop_x, bus_y, 3, 4)
            continue
        vline(2, drop_x, drop_y, bus_y)
        via(drop_x, bus_y, 2, 3)
    hline(3, x, buffer_pins[name][0], bus_y)
    label(3, name, MIDDLE, bus_y)

# vss: the entry rails joined across the channel and the gap
rail = (N_Y + 1.0, N_Y + 1.3)
rail_end = SPINE_LEFT[0] - 0.05
ptap(unit_box.right - 0.38, rail[0], mirrored(unit_box.right - 0.38), rail[1])
ptap(mirrored(rail_end) - 0.2, rail[0], in_buffer(rail_end) + 0.2, rail[1])
label(1, "vss", MIDDLE, sum(rail) / 2)

os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
options = db.SaveLayoutOptions()
options.select_cell(top.cell_index())
layout.write(out_path, options)
