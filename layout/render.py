import sys

import klayout.db as db
import klayout.lay as lay

# LAYERS
# sky130 drawing layers, back to front, with the colours of the usual layout views
LAYERS = [
    ((64, 18), "#c8a0ff", 0),   # dnwell
    ((64, 20), "#a0c8ff", 0),   # nwell
    ((65, 20), "#40c040", 1),   # diff
    ((65, 44), "#80e080", 1),   # tap
    ((66, 20), "#e04040", 1),   # poly
    ((67, 20), "#a040a0", 2),   # li1
    ((68, 20), "#4060ff", 2),   # met1
    ((69, 20), "#ff60ff", 2),   # met2
    ((70, 20), "#40c0c0", 2),   # met3
    ((89, 44), "#ffa040", 3),   # capm
    ((71, 20), "#c0c040", 2),   # met4
]


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit("usage: render.py IN.gds OUT.png [width_px]")
    source, target = argv[1], argv[2]
    width = int(argv[3]) if len(argv) == 4 else 1200
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(source, True)
    layout = view.cellview(index).layout()
    for (layer, datatype), colour, pattern in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(1, int(width * box.height() / box.width()))
    view.save_image(target, width, height)


if __name__ == "__main__":
    main(sys.argv)
