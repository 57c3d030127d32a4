# ============================================================================
# plot_layout.py: generates the PNG of the drawn TIA from its GDS
# ============================================================================

import sys

import klayout.db as db
import klayout.lay as lay

# ---- layers shown, bottom to top (GDS layer, datatype, colour) --------------
LAYERS = [
    (64, 20, 0x8080ff, "nwell"),
    (65, 20, 0x20a020, "diff"),
    (65, 44, 0x60c060, "tap"),
    (66, 20, 0xd02020, "poly"),
    (67, 20, 0xa060ff, "li1"),
    (68, 20, 0x2060ff, "met1"),
    (69, 20, 0xe0a000, "met2"),
    (70, 20, 0x00b0b0, "met3"),
    (89, 44, 0xff60c0, "capm"),
    (71, 20, 0x806040, "met4"),
    (72, 20, 0x404040, "met5"),
]


def main(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "2")
    index = view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    cell = view.cellview(index).layout().top_cell()
    box = cell.dbbox().enlarged(2.0, 2.0)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 1, 1, 0, box, False)

if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 1200)
