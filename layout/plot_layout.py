import argparse

import klayout.db as db
import klayout.lay as lay

# LAYERS
# GDS layer, fill colour and dither pattern, drawn bottom to top
LAYERS = [
    ((64, 20), 0x9ec5e8, 1),   # nwell
    ((65, 20), 0x3cb371, 0),   # diff
    ((65, 44), 0xb3a14c, 0),   # tap
    ((66, 20), 0xd62728, 0),   # poly
    ((67, 20), 0x8c564b, 2),   # li
    ((68, 20), 0x1f77b4, 3),   # met1
    ((69, 20), 0xe377c2, 3),   # met2
    ((70, 20), 0x17becf, 3),   # met3
]


def main():
    parser = argparse.ArgumentParser(
        description="Draws the slice layout from its GDS into doc/img/saarl_slice_layout.png; run it with $PYTHON_EXE, "
        "whose Python has the klayout module.")
    parser.add_argument("gds", nargs="?", default="build/layout/saarl_slice.gds")
    parser.add_argument("png", nargs="?", default="doc/img/saarl_slice_layout.png")
    parser.add_argument("--width", type=int, default=500)
    parser.add_argument("--window", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"))
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, pattern in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    labels = lay.LayerPropertiesNode()
    labels.source = "*/5@1"
    view.insert_layer(view.end_layers(), labels)

    if args.window:
        box = db.DBox(*args.window)
    else:
        box = view.cellview(0).layout().top_cell().dbbox().enlarged(0.5, 0.5)
    height = int(args.width * box.height() / box.width())
    view.resize(args.width, height)
    view.zoom_box(box)
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
