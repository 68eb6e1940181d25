import argparse

import klayout.db as db
import klayout.lay as lay

# (layer, datatype): fill colour and stipple, drawn bottom up
LAYERS = [
    ((64, 20), 0x9fd89f, 1),   # nwell
    ((65, 20), 0x2e9e2e, 2),   # diffusion
    ((66, 20), 0xd84848, 2),   # poly
    ((67, 20), 0x9a7fd6, 3),   # li
    ((68, 20), 0x3a6fd8, 3),   # metal 1
    ((69, 20), 0x48b848, 3),   # metal 2
    ((70, 20), 0xe0b800, 3),   # metal 3
    ((89, 44), 0x606060, 5),   # MIM dielectric
    ((71, 20), 0xd050d0, 3),   # metal 4
    ((72, 20), 0x20b8c8, 3),   # metal 5
]
LABELS = [(68, 5), (69, 5), (70, 5), (71, 5), (72, 5)]


def main():
    parser = argparse.ArgumentParser(description="Plot a GDS layout to a PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, stipple in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)
    for layer, datatype in LABELS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.frame_color = props.text_color = 0x000000
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.set_config("default-text-size", "3")
    box = view.cellview(0).layout().top_cell().dbbox()
    view.zoom_box(box.enlarged(0.06 * box.width(), 0.06 * box.height()))
    view.save_image(args.png, args.size, args.size)


if __name__ == "__main__":
    main()
