"""Draws a built GDS as a small PNG with klayout: .venv/bin/python tools/layout_png.py GDS PNG [WIDTH]

docs/lf4_filter.png is drawn by this from build/gds/lf4_filter.gds (make layout first).
"""

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer: fill colour; MIM top plates hatched
COLOURS = {
    (64, 20): 0x9a9a9a,   # n-well
    (65, 20): 0x00a000,   # diffusion
    (65, 44): 0x40d040,   # tap
    (66, 20): 0xd00000,   # poly
    (68, 20): 0x2040ff,   # metal1
    (69, 20): 0xe000e0,   # metal2
    (70, 20): 0x00b0b0,   # metal3
    (71, 20): 0xc08000,   # metal4
    (89, 44): 0x604000,   # MIM
}


def main(argv: list[str]) -> int:
    if len(argv) not in (2, 3):
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    gds, png = argv[0], argv[1]
    width = int(argv[2]) if len(argv) == 3 else 1400
    view = lay.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    view.clear_layers()
    layout = view.cellview(0).layout()
    drawn = 0
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        colour = COLOURS.get((info.layer, info.datatype))
        if colour is None:
            continue
        props = lay.LayerProperties()
        props.source = f"{info.layer}/{info.datatype}@1"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = 5 if (info.layer, info.datatype) == (89, 44) else 1
        view.insert_layer(view.end_layers(), props)
        drawn += 1
    if not drawn:
        print(f"{gds}: none of the drawn layers is in the file", file=sys.stderr)
        return 1
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    view.save_image(png, width, round(width * box.height() / box.width()))
    print(f"{png}: {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
