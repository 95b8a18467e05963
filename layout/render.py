import argparse

import klayout.lay as lay

# sky130 drawing layers, bottom to top
LAYERS = [
    ("dnwell", 64, 18, "#c7c7c7", 1),
    ("nwell", 64, 20, "#7f7f7f", 1),
    ("diff", 65, 20, "#2e8b57", 1),
    ("tap", 65, 44, "#8fbc8f", 1),
    ("poly", 66, 20, "#d62728", 1),
    ("li1", 67, 20, "#9467bd", 1),
    ("met1", 68, 20, "#1f77b4", 1),
    ("met2", 69, 20, "#ff7f0e", 1),
    ("met3", 70, 20, "#17becf", 1),
    ("met4", 71, 20, "#bcbd22", 1),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(args.gds, True)
    view.max_hier()
    view.clear_layers()
    for name, layer, datatype, colour, dither in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = int(colour[1:], 16)
        node.frame_color = int(colour[1:], 16)
        node.dither_pattern = dither
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    box = view.cellview(index).layout().top_cell().dbbox().enlarged(2, 2)
    view.zoom_box(box)
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
