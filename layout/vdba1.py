# VDBA1 of cells/vdba1.sp: one transconductor unit beside buffer 1, with their buses below
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/vdba1.py [-rd out=PATH]
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import buf_qfg  # noqa: E402
from ota_qfg import METAL, MIM_SIZE, MIM_X, MIM_Y, N_Y, TEXT, Sheet, draw_unit  # noqa: E402

try:
    out_path = out  # noqa: F821, set by -rd out=PATH
except NameError:
    out_path = "build/vdba1.gds"

# The buffer sits right of the unit with its entry row at the same height, so both cells'
# code pads line up on the buses; z runs up the channel between them to the buffer's input plate.
BUFFER_X = 88.0
CHANNEL_X = 85.6

layout = buf_qfg.layout


def labels(cell):
    """Points of a cell's port labels on the metal text layers."""
    points = {}
    for level in (1, 2, 3, 5):
        for shape in cell.shapes(layout.layer(*TEXT[level])).each():
            text = shape.dtext
            points[text.string] = (text.x, text.y)
    return points


unit, pins = draw_unit(layout, "ota_qfg", 47, 10)
buffer = layout.cell("buf_qfg_x1")
pins.update({name: point for name, point in labels(unit).items() if name not in pins})
buffer_pins = {name: (x + BUFFER_X, y) for name, (x, y) in labels(buffer).items()}

top = layout.create_cell("vdba1")
sheet = Sheet(layout, top)
box, label, hline, vline, via, ptap = sheet.box, sheet.label, sheet.hline, sheet.vline, sheet.via, sheet.ptap

sheet.place(unit, 0, 0)
sheet.place(buffer, BUFFER_X, 0)


def port(level, name, point, half_width):
    """A label in the top cell, on a pad inside the sub-block's own shape."""
    x, y = point
    box(METAL[level], x - half_width, y - half_width, x + half_width, y + half_width)
    label(level, name, x, y)


# ---------------------------------------------------------------- unit plates
# refp goes to the Cb plates (vcm), refn straight up to the N input's plate
mim_low = MIM_Y - 0.6
JUMP_Y = 106.3
x, y = pins["refp"]
plate_x = MIM_X[1] + 0.2
via(x, y, 1, 5)
vline(5, x, y, JUMP_Y, 0.4)
hline(5, x, plate_x, JUMP_Y, 0.4)
vline(5, plate_x, JUMP_Y, mim_low + 0.3, 0.4)

x, y = pins["refn"]
via(x, y, 1, 5)
vline(5, x, y, mim_low + 0.3)

port(5, "p", pins["inp"], 0.5)
port(5, "n", pins["inn"], 0.5)
port(5, "vcm", pins["vcm"], 0.5)

# ---------------------------------------------------------------- z
# From the unit's output across on Metal5, which is free under the capacitors, then up the
# channel and into the left edge of the buffer's input plate.
out_x, out_y = pins["out"]
plate_left = BUFFER_X + buf_qfg.MIM_X[0] - 0.6
in_y = buffer_pins["in"][1] + 1.0
via(out_x, out_y, 2, 5)
hline(5, out_x, CHANNEL_X, out_y)
vline(5, CHANNEL_X, out_y, in_y)
hline(5, CHANNEL_X, plate_left + 1.0, in_y)
label(5, "z", CHANNEL_X, MIM_Y + MIM_SIZE / 2)

# w on the buffer's output plate
port(5, "w", (BUFFER_X + buf_qfg.MIM_X[1] + MIM_SIZE / 2, buffer_pins["in"][1]), 0.5)

# ---------------------------------------------------------------- bias
# vbp on Metal4 from the unit's cascode gates to the buffer's vbp line
x, y = pins["vbp"]
buffer_vbp = buffer_pins["vbp"]
via(x, y, 3, 4)
hline(4, x, buffer_vbp[0], y)
vline(4, buffer_vbp[0], y, buffer_vbp[1])
via(*buffer_vbp, 3, 4)
label(3, "vbp", x, y)

port(2, "vbn", pins["vbn"], 0.1)
port(2, "vbnb", buffer_pins["vbnb"], 0.1)

# ---------------------------------------------------------------- code, preset and hold buses
BUS_Y = {"preset": -9.6, "code4": -10.2, "code3": -10.8, "code2": -11.4, "code1": -12.0, "code0": -12.6}
for name, bus_y in BUS_Y.items():
    for x, y in (pins[name], buffer_pins[name]):
        via(x, y, 1, 2)
        vline(2, x, y, bus_y)
        via(x, bus_y, 2, 3)
    hline(3, pins[name][0], buffer_pins[name][0], bus_y)
    label(3, name, pins[name][0], bus_y)

# hold lines, on their own buses below the code buses
# The buffer's hn drive takes preset on Metal2 right under its vhn pin, so that pin drops on Metal4.
HOLD_Y = {"vhp": -13.8, "vhn": -14.4}
for name, bus_y in HOLD_Y.items():
    for x, y in (pins[name], buffer_pins[name]):
        if name == "vhn" and (x, y) == buffer_pins[name]:
            via(x, y, 2, 4)
            vline(4, x, y, bus_y)
            via(x, bus_y, 3, 4)
            continue
        vline(2, x, y, bus_y)
        via(x, bus_y, 2, 3)
    hline(3, pins[name][0], buffer_pins[name][0], bus_y)
    label(3, name, pins[name][0], bus_y)

# ---------------------------------------------------------------- supplies
# vdd joins the two cells' Metal2 entry lines on Metal3, above the buses; 0.2 um wide, because
# the unit's preset stack sits just above it
vdd_left, vdd_right = pins["vdd"], buffer_pins["vdd"]
via(*vdd_left, 2, 3)
via(*vdd_right, 2, 3)
hline(3, vdd_left[0], vdd_right[0], vdd_left[1])
label(3, "vdd", vdd_left[0], vdd_left[1])

# vss: a tie across the channel joins the entry rails
RAIL = (N_Y + 1.0, N_Y + 1.3)
rail_left, rail_right = unit.dbbox().right - 0.38, BUFFER_X - 0.66
ptap(rail_left, RAIL[0], rail_right, RAIL[1], (rail_left + 0.3, rail_right - 0.3))
label(1, "vss", (rail_left + rail_right) / 2, sum(RAIL) / 2)

# Only the new top cell and what it holds are written, not the second buffer.
options = db.SaveLayoutOptions()
options.select_cell(top.cell_index())
os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
layout.write(out_path, options)
