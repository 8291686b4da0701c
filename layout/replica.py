# Replica of cells/replica.sp: two replica units mirrored about a middle channel, with the gates
# and switches in a row below
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/replica.py [-rd out=PATH]
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ota_qfg import (CONT, METAL, MIM_SIZE, MIM_X, MIM_Y, NWELL, P_Y, POLY, VB_LINES,  # noqa: E402
                     VDD_X, Sheet, draw_unit, inverter, new_layout)

try:
    out_path = out  # noqa: F821, set by -rd out=PATH
except NameError:
    out_path = "build/replica.gds"

# The second unit is the first mirrored about x = MIDDLE, so both outputs, bias lines and vcm
# plates face the channel between them.
MIDDLE = 92.0


def mirrored(x):
    return 2 * MIDDLE - x


SIDES = (lambda x: x, mirrored)

layout = new_layout()
unit, pins = draw_unit(layout, "replica_unit", 46, 1)
unit_right = unit.dbbox().right
top = layout.create_cell("replica")
sheet = Sheet(layout, top)
box, label, hline, vline, via = sheet.box, sheet.label, sheet.hline, sheet.vline, sheet.via
poly_contact, ptap, ntap, mos = sheet.poly_contact, sheet.ptap, sheet.ntap, sheet.mos

sheet.place(unit, 0, 0)
sheet.place(unit, 2 * MIDDLE, 0, mirror=True)

# ---------------------------------------------------------------- capacitor plates
# Both units' N inputs (inn) and Cb plates are vcm, joined on Metal5 across each unit and the
# channel. The P inputs (plate) are the outer Cs plates, joined by a bus above the array.
PLATE_Y = 128.8
mim_low, mim_high = MIM_Y - 0.6, MIM_Y + MIM_SIZE + 0.6
for side in SIDES:
    box(METAL[5], side(MIM_X[2] + MIM_SIZE + 0.6), mim_low, side(MIM_X[3] - 0.6), mim_high)
    box(METAL[5], side(MIM_X[0] + 3.5), mim_high - 0.5, side(MIM_X[0] + MIM_SIZE - 3.5), PLATE_Y + 0.5)
box(METAL[5], MIM_X[3] + MIM_SIZE + 0.6, mim_low, mirrored(MIM_X[3] + MIM_SIZE + 0.6), mim_high)
hline(5, MIM_X[0] + 3.5, mirrored(MIM_X[0] + 3.5), PLATE_Y, 1.0, 0)
label(5, "vcm", MIDDLE, MIM_Y + MIM_SIZE / 2)

# refp up to the Cb plate beside it on Metal5
JUMP_Y = 106.3
for side in SIDES:
    x, y = pins["refp"]
    plate_x = MIM_X[1] + 0.2
    via(side(x), y, 1, 5)
    vline(5, side(x), y, JUMP_Y, 0.4)
    hline(5, side(x), side(plate_x), JUMP_Y, 0.4)
    vline(5, side(plate_x), JUMP_Y, mim_low + 0.3, 0.4)

# ---------------------------------------------------------------- channel
# out, vbp, vbn and refn go straight across, so the output node stays short: CR integrates
# whatever capacitance it has.
OUT_Y, VBN_Y = pins["out"][1], 42.0
for side in SIDES:
    via(side(pins["out"][0]), OUT_Y, 2, 3)
    via(side(VB_LINES[1]), VBN_Y, 2, 3)
    via(side(pins["refn"][0]), pins["refn"][1], 1, 2)
hline(3, pins["out"][0], mirrored(pins["out"][0]), OUT_Y)
hline(3, pins["vbp"][0], mirrored(pins["vbp"][0]), pins["vbp"][1])
hline(3, VB_LINES[1], mirrored(VB_LINES[1]), VBN_Y)
hline(2, pins["refn"][0], mirrored(pins["refn"][0]), pins["refn"][1])
label(3, "vbp", MIDDLE + 5.0, pins["vbp"][1])
label(3, "vbn", MIDDLE, VBN_Y)

# refn to out on Metal4, past the vbp line
JUNCTION_X = MIDDLE + 3.0
via(JUNCTION_X, pins["refn"][1], 2, 4)
vline(4, JUNCTION_X, OUT_Y, pins["refn"][1])
via(JUNCTION_X, OUT_Y, 3, 4)
label(3, "out", MIDDLE + 5.0, OUT_Y)

# ---------------------------------------------------------------- reset switches
# xsr (vrefl) and xsc (vcm) share the output; their gates come up the channel from the NOR gates.
RESET_Y = 97.0
NOR_X = {"torefl": MIDDLE - 4.0, "tovcm": MIDDLE - 1.4}
reset_source = {}
for net, source in (("torefl", "vrefl"), ("tovcm", "vcm")):
    gate_x = NOR_X[net] + 0.66
    switch = mos("nmos", gate_x - 0.405, RESET_Y, 0.13, 0.3)
    box(POLY, switch.gates[0][0], RESET_Y - 0.7, switch.gates[0][1], RESET_Y)
    poly_contact(gate_x, RESET_Y - 0.55)
    via(gate_x, RESET_Y - 0.55, 1, 2)
    switch.pad(0, RESET_Y, RESET_Y + 0.85)
    switch.pad(1, RESET_Y, RESET_Y + 1.45)
    via(switch.pads[1], RESET_Y + 1.3, 1, 2)
    vline(2, switch.pads[1], RESET_Y + 1.3, pins["refn"][1])
    reset_source[source] = switch.pads[0]
via(reset_source["vrefl"], RESET_Y + 0.7, 1, 4)
via(reset_source["vcm"], RESET_Y + 0.7, 1, 5)
vline(5, reset_source["vcm"], RESET_Y + 0.7, mim_low + 0.3, 0.4)

# their substrate tie, from the first unit's vss spine
ptap(unit_right + 1.1, RESET_Y - 0.15, NOR_X["torefl"] - 0.25, RESET_Y + 0.45)
box(METAL[1], unit_right - 0.4, RESET_Y - 0.15, unit_right + 1.1, RESET_Y + 0.45)

# ---------------------------------------------------------------- code, az and supply buses
# Every entry pad of both units drops on Metal2 to its own Metal3 bus under the units.
BUS_Y = {"preset": -9.6, "code4": -10.2, "code3": -10.8, "code2": -11.4, "code1": -12.0, "code0": -12.6}
VDDR_Y, VDDR_X = -13.2, VDD_X + 12.0
for name, bus_y in BUS_Y.items():
    x, y = pins[name]
    for side in SIDES:
        via(side(x), y, 1, 2)
        vline(2, side(x), y, bus_y)
        via(side(x), bus_y, 2, 3)
    hline(3, x, mirrored(x), bus_y)
    label(3, "az" if name == "preset" else name, MIDDLE - 12.0, bus_y)

# hold lines, on their own buses below the switched supply
HOLD_Y = {"vhp": -13.8, "vhn": -14.4}
for name, bus_y in HOLD_Y.items():
    x, y = pins[name]
    for side in SIDES:
        vline(2, side(x), y, bus_y)
        via(side(x), bus_y, 2, 3)
    hline(3, x, mirrored(x), bus_y)
    label(3, name, MIDDLE - 12.0, bus_y)

# switched supply from each unit's vdd line
for side in SIDES:
    vline(2, side(VDDR_X), P_Y - 0.85, VDDR_Y)
    via(side(VDDR_X), VDDR_Y, 2, 3)
hline(3, VDDR_X, mirrored(VDDR_X), VDDR_Y, 0.4)

# vss: the units' entry rails joined across the channel, and down to the row
ENTRY_RAIL = (-4.5, -4.2)
ptap(unit_right - 0.38, ENTRY_RAIL[0], mirrored(unit_right - 0.38), ENTRY_RAIL[1])

# ---------------------------------------------------------------- gates and switches
# One row as in the unit's entry row: pmos on the vdd rail below, nmos on the vss rail above.
N_ROW = -15.7
P_ROW = N_ROW - 1.9
ROW_LEFT, ROW_RIGHT = 77.5, 100.3
WELL_RIGHT = 96.1
VSS_X = 87.0


def power_switch(x):
    """xh: pmos of 1 um on the row's vdd rail with its gate contact where an inverter has its
    input; returns the x of its drain."""
    pmos = mos("pmos", x, P_ROW - 0.2, 0.13, 1.0)
    gate = pmos.gates[0]
    box(POLY, gate[0], P_ROW + 0.8, gate[1], P_ROW + 1.35)
    box(POLY, x + 0.05, P_ROW + 1.05, gate[1], P_ROW + 1.35)
    box(CONT, x + 0.12, P_ROW + 1.12, x + 0.28, P_ROW + 1.28)
    box(METAL[1], x + 0.05, P_ROW + 1.05, x + 0.35, P_ROW + 1.35)
    pmos.pad(0, P_ROW - 0.7, P_ROW + 0.8)
    pmos.pad(1, P_ROW - 0.2, N_ROW + 0.65)
    box(METAL[1], x + 0.51, N_ROW + 0.3, x + 0.81, N_ROW + 0.65)
    return pmos.pads[1]


def nor(x):
    """Two-input NOR: series pmos and parallel nmos, each pair in one diffusion. Returns the
    points of its first and second input contacts."""
    pmos = mos("pmos", x, P_ROW, 0.13, 0.6, 2)
    nmos = mos("nmos", x, N_ROW, 0.13, 0.3, 2)
    for gate in nmos.gates:
        box(POLY, gate[0], P_ROW + 0.6, gate[1], N_ROW)

    # first input to the left at the inverters' height, second to the right and higher
    box(POLY, x + 0.05, P_ROW + 1.05, nmos.gates[0][1], P_ROW + 1.35)
    box(CONT, x + 0.12, P_ROW + 1.12, x + 0.28, P_ROW + 1.28)
    box(METAL[1], x + 0.05, P_ROW + 1.05, x + 0.35, P_ROW + 1.35)
    box(POLY, nmos.gates[1][0], P_ROW + 1.2, x + 1.4, P_ROW + 1.5)
    box(CONT, x + 1.17, P_ROW + 1.27, x + 1.33, P_ROW + 1.43)
    box(METAL[1], x + 1.1, P_ROW + 1.2, x + 1.4, P_ROW + 1.5)

    # rails, and the output from the middle nmos drain to the last pmos drain
    pmos.pad(0, P_ROW - 0.7, P_ROW + 0.6)
    nmos.pad(0, N_ROW, N_ROW + 1.0)
    nmos.pad(2, N_ROW, N_ROW + 1.0)
    box(METAL[1], x + 0.58, P_ROW + 0.8, x + 0.74, N_ROW + 0.3)
    box(METAL[1], x + 0.58, P_ROW + 0.8, x + 1.25, P_ROW + 1.0)
    pmos.pad(2, P_ROW, P_ROW + 1.0)
    box(METAL[1], x + 0.51, N_ROW + 0.3, x + 0.81, N_ROW + 0.65)
    return (x + 0.2, P_ROW + 1.2), (x + 1.25, P_ROW + 1.35)


def step_switch(x):
    """A step switch in the nmos row: source up, drain down and the gate contact to the left, where
    the pmos row is empty. Returns the gate point."""
    nmos = mos("nmos", x, N_ROW, 0.13, 0.3)
    gate = nmos.gates[0]
    box(POLY, gate[0], P_ROW + 1.05, gate[1], N_ROW)
    box(POLY, x - 0.35, P_ROW + 1.05, gate[1], P_ROW + 1.35)
    poly_contact(x - 0.2, P_ROW + 1.2)
    nmos.pad(0, N_ROW, N_ROW + 0.65)
    nmos.pad(1, P_ROW + 0.3, N_ROW + 0.3)
    return nmos, (x - 0.2, P_ROW + 1.2)


def output(x):
    """Output point of an inverter or NOR drawn at x."""
    return x + 0.66, N_ROW + 0.5


# power switch and enable
inverter(sheet, 78.0, N_ROW, P_ROW)
label(1, "en", 78.2, P_ROW + 1.2)
box(METAL[1], 78.66 - 0.08, P_ROW + 1.05, 79.6 + 0.35, P_ROW + 1.35)
drain = power_switch(79.6)
via(drain, N_ROW + 0.5, 1, 2)
vline(2, drain, N_ROW + 0.5, VDDR_Y)
via(drain, VDDR_Y, 2, 3)

# az and its two inverters
inverter(sheet, 81.6, N_ROW, P_ROW)
inverter(sheet, 83.2, N_ROW, P_ROW)
box(METAL[1], 82.26 - 0.08, P_ROW + 1.05, 83.2 + 0.35, P_ROW + 1.35)
via(81.8, P_ROW + 1.2, 1, 2)
vline(2, 81.8, P_ROW + 1.2, BUS_Y["preset"])
via(81.8, BUS_Y["preset"], 2, 3)

# rst
inverter(sheet, 85.2, N_ROW, P_ROW)
label(1, "rst", 85.4, P_ROW + 1.2)

# NOR gates, whose outputs go straight up the channel to the reset switches
nor_inputs = {net: nor(x) for net, x in NOR_X.items()}
for net, x in NOR_X.items():
    point = output(x)
    via(*point, 1, 2)
    vline(2, point[0], point[1], RESET_Y - 0.55)

# step and its two inverters
inverter(sheet, 93.2, N_ROW, P_ROW)
inverter(sheet, 94.8, N_ROW, P_ROW)
box(METAL[1], 93.86 - 0.08, P_ROW + 1.05, 94.8 + 0.35, P_ROW + 1.35)
label(1, "step", 93.4, P_ROW + 1.2)

# step switches: xsa from vrefl, xsb from t1, both onto the plate
xsa, xsa_gate = step_switch(97.0)
xsb, xsb_gate = step_switch(99.0)
via(xsa.pads[0], N_ROW + 0.5, 1, 4)
via(xsa.pads[1], P_ROW + 0.45, 1, 4)
via(xsb.pads[0], N_ROW + 0.5, 1, 4)
label(1, "t1", xsb.pads[1], P_ROW + 0.5)

# vrefl from xsr down the channel to xsa, and the plate from its bus down to both switches
vline(4, reset_source["vrefl"], RESET_Y + 0.7, N_ROW + 0.5)
hline(4, reset_source["vrefl"], xsa.pads[0], N_ROW + 0.5)
label(4, "vrefl", reset_source["vrefl"], 20.0)
hline(4, xsa.pads[1], xsb.pads[0], P_ROW + 0.45)
vline(4, xsb.pads[0], P_ROW + 0.45, PLATE_Y)
via(xsb.pads[0], PLATE_Y, 4, 5)

# row rails and well
ptap(ROW_LEFT, N_ROW + 1.0, ROW_RIGHT, N_ROW + 1.3)
ntap(ROW_LEFT, P_ROW - 1.0, WELL_RIGHT, P_ROW - 0.7)
box(NWELL, ROW_LEFT - 0.24, P_ROW - 1.24, WELL_RIGHT + 0.24, P_ROW + 1.11)
label(1, "vdd", ROW_LEFT + 0.3, P_ROW - 0.85)
box(METAL[1], VSS_X - 0.2, N_ROW + 1.0, VSS_X + 0.2, ENTRY_RAIL[1])
label(1, "vss", VSS_X, N_ROW + 1.15)

# ---------------------------------------------------------------- row channel
# Each net between the row's cells has a Metal3 track under the well, reached on Metal2.
TRACKS = [
    ("azb", -19.6, output(81.6), [nor_inputs["tovcm"][0]]),
    ("azo", -20.2, output(83.2), [nor_inputs["torefl"][0]]),
    ("rstb", -20.8, output(85.2), [nor_inputs["torefl"][1], nor_inputs["tovcm"][1]]),
    ("stepb", -21.4, output(93.2), [xsa_gate]),
    ("stepo", -22.0, output(94.8), [xsb_gate]),
]
for net, track_y, source, sinks in TRACKS:
    xs = []
    for x, y in [source] + sinks:
        via(x, y, 1, 2)
        vline(2, x, y, track_y)
        via(x, track_y, 2, 3)
        xs.append(x)
    hline(3, min(xs), max(xs), track_y)

os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
layout.write(out_path)
