#!/usr/bin/env python3
"""Datasheet picture of a drawn block, from its GDS in build/.

    python3 doc/plot_layout.py cap_array

draws build/cap_array.gds, as `make gds` left it, into doc/img/cap_array_layout.png, the
picture in the datasheet. Needs the klayout Python module and the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LONGEST_SIDE = 800
HIDDEN = {(129, 0)}


def fail(message):
    print(f"plot_layout.py: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    if len(sys.argv) != 2:
        fail("give the block's name, for example cap_array")
    block = sys.argv[1]
    gds = ROOT / "build" / f"{block}.gds"
    if not gds.is_file():
        fail(f"{gds} is missing; run make gds")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    layer_properties = Path(pdk_root) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not layer_properties.is_file():
        fail(f"{layer_properties} is missing; set PDK_ROOT to the kit's root")

    # A truncated or foreign file stops here rather than giving an empty picture.
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        fail(f"cannot read {gds}: {error}")
    top = [cell for cell in layout.top_cells() if cell.name == block]
    if not top:
        fail(f"{gds} has no top cell named {block}")

    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.load_layer_props(str(layer_properties))
    view.active_cellview().cell = top[0]
    view.max_hier()
    view.set_config("background-color", "#000000")
    view.set_config("default-text-size", "6")
    view.set_config("text-font", "1")

    # Vmim's thousands of cuts only grey the plates and swell the file, so they are hidden.
    for node in view.each_layer():
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
    view.zoom_fit()
    box = top[0].dbbox()
    scale = LONGEST_SIDE / max(box.width(), box.height())
    width, height = round(scale * box.width()), round(scale * box.height())
    out = ROOT / "doc" / "img" / f"{block}_layout.png"
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), width, height)
    print(f"{out.relative_to(ROOT)}: {out.stat().st_size} bytes")


if __name__ == "__main__":
    main()
