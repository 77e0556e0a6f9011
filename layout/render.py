import sys
from pathlib import Path

import klayout.lay as lay

# Drawn layers, bottom up: (layer, datatype, fill colour, dither pattern)
STYLE = [
    (64, 20, 0x8c8cff, 9), (65, 20, 0x00cc66, 5), (65, 44, 0x009999, 5), (66, 20, 0xff0000, 9),
    (66, 13, 0xffaa00, 2), (67, 20, 0xcc99ff, 10), (68, 20, 0x0066ff, 2), (69, 20, 0xff66cc, 4),
    (70, 20, 0x33cc33, 8), (89, 44, 0xcccc00, 1), (71, 20, 0x996633, 7),
]


def render(source, target, width=1200):
    view = lay.LayoutView()
    view.load_layout(str(source), True)
    view.clear_layers()
    for layer, datatype, colour, pattern in STYLE:
        properties = lay.LayerProperties()
        properties.source = f"{layer}/{datatype}"
        properties.fill_color = properties.frame_color = colour
        properties.dither_pattern = pattern
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(1, 1)
    view.zoom_box(box)
    height = round(width * box.height() / box.width())
    target.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(target), width, height)


if __name__ == "__main__":
    render(Path(sys.argv[1]), Path(sys.argv[2]))
