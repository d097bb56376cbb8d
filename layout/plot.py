"""Draw the laid-out core as a small PNG, with KLayout's own viewer.

    python3 layout/plot.py build/layout/lna_core.gds doc/lna_core_layout.png

Only the layers that show the plan are drawn: diffusion, poly, metal 1 to metal 4 and the MIM plates.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# (GDS layer, datatype): (fill colour, frame colour, dither pattern), bottom to top
LAYERS = {
    (65, 20): (0x3cb043, 0x2a7a2f, 0),   # diffusion
    (66, 20): (0xd03030, 0xa02020, 0),   # poly
    (68, 20): (0x4060ff, 0x2030c0, 2),   # metal 1
    (69, 20): (0xc060ff, 0x8030c0, 3),   # metal 2
    (70, 20): (0x30c0c0, 0x208080, 5),   # metal 3
    (71, 20): (0xffa020, 0xc07010, 9),   # metal 4
    (89, 44): (0x808080, 0x404040, 13),  # MIM top plate
}


def main(gds, png, width=1000):
    view = lay.LayoutView()
    view.load_layout(gds, False)
    for (layer, datatype), (fill, frame, dither) in LAYERS.items():
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color, props.frame_color, props.dither_pattern = fill, frame, dither
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png, width, height)
    if not os.path.getsize(png):
        sys.exit(f"{png} is empty")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
