# ==============================================================================
# plot_layout.py  -  picture of the drawn ts_sense
# ==============================================================================

# Generated from build/gds/ts_sense.gds (make layout) into
# doc/ts_sense_layout.png. Run with the Python that has klayout's module.

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "ts_sense.gds"
PNG = ROOT / "doc" / "ts_sense_layout.png"
WIDTH = 1600

# layer, datatype, colour, dither pattern
LAYERS = [
    (64, 18, 0x9090ff, 1),   # deep n-well
    (64, 20, 0x40a040, 5),   # n-well
    (65, 20, 0x30c030, 0),   # diffusion
    (65, 44, 0x208020, 0),   # tap
    (66, 20, 0xd03030, 0),   # poly
    (67, 20, 0x8040c0, 2),   # li
    (68, 20, 0x3070f0, 3),   # metal1
    (69, 20, 0xe0a000, 3),   # metal2
    (70, 20, 0x00b0b0, 3),   # metal3
    (71, 20, 0xb000b0, 3),   # metal4
    (89, 44, 0x606060, 9),   # MIM
]


def main():
    if not GDS.is_file():
        print(f"{GDS} is missing; run make layout", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.max_hier()
    for layer, datatype, colour, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, round(WIDTH * box.height() / box.width()) + 40)
    view.save_image(str(PNG), WIDTH, height)
    print(f"wrote {PNG.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
