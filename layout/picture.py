# ==============================================================================
# picture.py    Small PNG of a GDS layout for the documents
# ==============================================================================

import sys

import klayout.db as db
import klayout.lay as lay

# IHP SG13G2 layers worth showing, drawing order from the substrate up
LAYERS = [
    ((1, 0), "#40a040", "Activ"),
    ((5, 0), "#d04040", "GatPoly"),
    ((128, 0), "#c08040", "PolyRes"),
    ((8, 0), "#4060d0", "Metal1"),
    ((10, 0), "#c040c0", "Metal2"),
    ((30, 0), "#40c0c0", "Metal3"),
    ((50, 0), "#c0c040", "Metal4"),
    ((67, 0), "#808080", "Metal5"),
    ((36, 0), "#e08020", "MIM"),
    ((126, 0), "#a0a0ff", "TopMetal1"),
]


def draw(gds_path, png_path, width=640, height=720):
    view = lay.LayoutView()
    view.load_layout(gds_path)
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(png_path, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py FILE.gds FILE.png")
    draw(sys.argv[1], sys.argv[2])
