"""Plot a layout to a PNG."""

import os
import sys

import klayout.lay as lay

LAYERS = {
    "nwell": (64, 20, "#c8c8c8", 1),
    "diff": (65, 20, "#3cb44b", 1),
    "tap": (65, 44, "#3cb44b", 1),
    "poly": (66, 20, "#e6194b", 1),
    "li": (67, 20, "#911eb4", 1),
    "met1": (68, 20, "#4363d8", 1),
    "met2": (69, 20, "#f58231", 1),
    "met3": (70, 20, "#008080", 1),
    "via1": (68, 44, "#000000", 0),
    "via2": (69, 44, "#000000", 0),
    "capm": (89, 44, "#e6194b", 0),
    "met4": (71, 20, "#911eb4", 0),
    "via3": (70, 44, "#000000", 0),
    # Label layers last, so that the port names are drawn over the metal
    "met1.label": (68, 5, "#000000", 0),
    "met2.label": (69, 5, "#000000", 0),
    "met3.label": (70, 5, "#000000", 0),
    "met4.label": (71, 5, "#000000", 0),
}


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 560

    # Load the layout and show each layer as a filled, half-transparent shape
    print(f"plot_layout: reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    for name, (layer, datatype, color, filled) in LAYERS.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}"
        props.name = name
        props.fill_color = int(color[1:], 16)
        props.frame_color = int(color[1:], 16)
        props.dither_pattern = 0 if filled else 1
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.6")

    # Frame the cell with a margin that keeps port labels at its edge in view
    box = view.active_cellview().cell.dbbox().enlarged(2.5, 1.0)
    view.zoom_box(box)

    # Size the picture to the framed aspect ratio
    height = int(width * box.height() / box.width())
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    view.save_image(png, width, height)
    print(f"plot_layout: wrote {png} ({width} x {height}, {os.path.getsize(png)} bytes)")


if __name__ == "__main__":
    main()
