"""Small PNG pictures of the drawn blocks for the documents, from their GDS."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# layer (GDS number, datatype): colour, dither pattern (0 solid, 1 hollow, 5 hatched)
STYLE = {
    (31, 0): (0xd8f0d8, 0),   # NWell
    (1, 0): (0x00a000, 5),    # Activ
    (14, 0): (0xe0a000, 1),   # pSD
    (5, 0): (0xd00000, 5),    # GatPoly
    (6, 0): (0x000000, 0),    # Cont
    (8, 0): (0x2040ff, 5),    # Metal1
    (10, 0): (0xc000c0, 5),   # Metal2
    (30, 0): (0x00b0b0, 5),   # Metal3
    (50, 0): (0x806000, 5),   # Metal4
    (128, 0): (0x606060, 1),  # PolyRes
}
WIDTH = 900


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.max_hier()
    node = view.begin_layers()
    while not node.at_end():
        properties = node.current().dup()
        key = (properties.source_layer, properties.source_datatype)
        properties.visible = key in STYLE
        if key in STYLE:
            colour, pattern = STYLE[key]
            properties.fill_color = colour
            properties.frame_color = colour
            properties.dither_pattern = pattern
            properties.transparent = True
        view.set_layer_properties(node, properties)
        node.next()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(200, min(900, int(WIDTH * box.height() / max(box.width(), 1e-9))))
    view.resize(WIDTH, height)
    view.zoom_fit()
    view.save_image(str(png), WIDTH, height)


def main(arguments):
    if len(arguments) < 2:
        print("plot: usage: plot.py OUTPUT_FOLDER LAYOUT.gds ...")
        return 1
    folder = Path(arguments[0])
    folder.mkdir(parents=True, exist_ok=True)
    for gds in map(Path, arguments[1:]):
        if not gds.is_file():
            print(f"plot: {gds}: no layout")
            return 1
        png = folder / f"{gds.stem}_layout.png"
        render(gds, png)
        print(f"plot: {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
