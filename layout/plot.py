import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [  # GDS layer, datatype, fill colour
    (64, 20, 0x2a7fff),   # nwell
    (65, 20, 0x20a040),   # diff
    (66, 20, 0xd03030),   # poly
    (67, 20, 0x8080ff),   # li1
    (68, 20, 0x2080c0),   # met1
    (69, 20, 0xc040c0),   # met2
    (70, 20, 0x40c0c0),   # met3
    (75, 20, 0xe0a020),   # capm
    (71, 20, 0x606060),   # met4
]


def main(gds, png, window=None, width=1400):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    for layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if layer in (64, 75) else 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    bbox = db.DBox(*window) if window else view.active_cellview().layout().top_cell().dbbox().enlarged(2, 2)
    height = int(width * bbox.height() / bbox.width())
    view.resize(width, height)
    view.zoom_box(bbox)
    view.save_image(png, width, height)


if __name__ == "__main__":
    window = [float(v) for v in sys.argv[3].split(",")] if len(sys.argv) > 3 else None
    main(sys.argv[1], sys.argv[2], window)
