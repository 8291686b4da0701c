# Common-centroid MIM array of cells/cap_array.sp, plain shapes around the kit's cmim
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/cap_array.py [-rd out=PATH]
import os

import klayout.db as db

try:
    out_path = out  # noqa: F821, set by -rd out=PATH
except NameError:
    out_path = "build/cap_array.gds"

# unit and grid, um
unit = 20.41
pitch_x = unit + 2.0
pitch_y = unit + 10.0

# Unit map, top row first, centre at column 0 and row 0: C1 (a), C2 (b), CR (r), dummy (d).
# C1 and C2 are point-symmetric about CR, so both centroids sit on its centre.
rows = [
    "ddddddddd",
    "ddababadd",
    "dbbarabbd",
    "ddababadd",
    "ddddddddd",
]
nets = {"a": "c1", "b": "c2", "r": "cr"}
half_cols = len(rows[0]) // 2
half_rows = len(rows) // 2

# Tabs of the upper half point up and those of the lower half down. CR's wiring must stay near an
# eighth of C1's to hold C1/CR to 8, so in the middle row only CR points up, into a channel of its own.
def points_up(kind, row):
    return row > 0 or kind == "r"


# Track slots, from the edge of the units that the channel serves
track_width = 2.0
slot = {"c1": 1.49, "c2": 5.49, "cr": 1.49}
tab_length = 7.46
tab_half = 2.0
dummy_tab_length = 3.54

# layers
layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
metal5 = layout.layer(67, 0)
metal5_text = layout.layer(67, 25)
top_via1 = layout.layer(125, 0)
top_metal1 = layout.layer(126, 0)
top_metal1_text = layout.layer(126, 25)
top_via2 = layout.layer(133, 0)
top_metal2 = layout.layer(134, 0)
top_metal2_text = layout.layer(134, 25)

top = layout.create_cell("cap_array")
cmim = layout.create_cell("cmim", "SG13_dev", {"w": f"{unit}u", "l": f"{unit}u"})
if cmim is None:
    raise RuntimeError("cap_array.py: no cmim PCell in SG13_dev; set KLAYOUT_PATH to the kit's klayout folder")


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, text, x, y):
    top.shapes(layer).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


# units and tabs
for row_index, line in enumerate(rows):
    row = half_rows - row_index
    for col_index, kind in enumerate(line):
        col = col_index - half_cols
        x0 = col * pitch_x
        y0 = row * pitch_y
        centre = x0 + unit / 2
        top.insert(db.DCellInstArray(cmim.cell_index(), db.DTrans(db.DVector(x0, y0))))
        up = points_up(kind, row)
        sign = 1 if up else -1
        edge = y0 + unit if up else y0

        # dummy top plate to the vss sheet, through TopVia1 beside the MIM
        if kind == "d":
            box(top_metal1, centre - tab_half, edge - sign * 0.41, centre + tab_half, edge + sign * dummy_tab_length)
            for dx in (-0.63, 0.21):
                for dy in (1.86, 2.70):
                    y_via = edge + sign * dy
                    box(top_via1, centre + dx, y_via, centre + dx + 0.42, y_via + sign * 0.42)
            continue

        box(top_metal1, centre - tab_half, edge - sign * 0.41, centre + tab_half, edge + sign * tab_length)
        y_via = edge + sign * (slot[nets[kind]] + 0.55)
        for dx in (-1.48, 0.58):
            box(top_via2, centre + dx, y_via, centre + dx + 0.9, y_via + sign * 0.9)

# array edges
left = -half_cols * pitch_x
right = half_cols * pitch_x + unit
bottom = -half_rows * pitch_y
top_edge = half_rows * pitch_y + unit

# vss sheet: every bottom plate and every dummy's vias
box(metal5, left - 0.6, bottom - 4.0, right + 0.6, top_edge + 4.0)
label(metal5_text, "vss", left - 0.3, bottom)


# track heights, taken from the tabs that reach each channel
def track_y(row, up, net):
    edge = row * pitch_y + unit if up else row * pitch_y
    return edge + slot[net] if up else edge - slot[net] - track_width


tracks = {"c1": [], "c2": []}
for row_index, line in enumerate(rows):
    row = half_rows - row_index
    for up in (True, False):
        if any(kind in "ab" and points_up(kind, row) == up for kind in line):
            for net in tracks:
                tracks[net].append(track_y(row, up, net))

cr_row = next(half_rows - index for index, line in enumerate(rows) if "r" in line)
cr_col = rows[half_rows - cr_row].index("r") - half_cols
y_cr = track_y(cr_row, True, "cr")
riser_west = (left - 8.0, left - 4.0)
riser_east = (right + 4.0, right + 8.0)

# C1 and C2 tracks, full width in every channel of signal tabs
for y in tracks["c1"]:
    box(top_metal2, riser_west[0], y, right + 1.0, y + track_width)
for y in tracks["c2"]:
    box(top_metal2, left - 1.0, y, riser_east[1], y + track_width)


# Each riser drops to TopMetal1 where it crosses the CR track's height. The C1 riser needs it to
# pass under that track, and the C2 riser copies it, so C1 and C2 carry the same wiring.
def riser(x1, x2, y_low, y_high):
    gap_low = y_cr - 2.0
    gap_high = y_cr + track_width + 2.0
    box(top_metal2, x1, y_low, x2, gap_low)
    box(top_metal2, x1, gap_high, x2, y_high)
    box(top_metal1, x1, gap_low - 1.9, x2, gap_high + 1.9)
    for dx in (0.5, x2 - x1 - 1.4):
        for y_via in (gap_low - 1.4, gap_high + 0.5):
            box(top_via2, x1 + dx, y_via, x1 + dx + 0.9, y_via + 0.9)


riser(*riser_west, min(tracks["c1"]), max(tracks["c1"]) + track_width)
riser(*riser_east, min(tracks["c2"]), max(tracks["c2"]) + track_width)
label(top_metal2_text, "c1", sum(riser_west) / 2, min(tracks["c1"]) + 1.0)
label(top_metal2_text, "c2", sum(riser_east) / 2, min(tracks["c2"]) + 1.0)

# CR track, on TopMetal2 past the C1 riser to its pin
box(top_metal2, riser_west[0] - 2.0, y_cr, cr_col * pitch_x + unit / 2 + tab_half, y_cr + track_width)
label(top_metal2_text, "cr", riser_west[0] - 1.0, y_cr + 1.0)

os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
layout.write(out_path)
