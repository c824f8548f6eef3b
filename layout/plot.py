"""Draw doc/plots/lna_layout.png from build/gds/lna.gds with KLayout in batch mode."""
import sys

import klayout.db as db
import klayout.lay as lay

# layer, colour and a short name for the legend-free picture
LAYERS = [
    ((64, 20), 0x9fc5e8, "nwell"),
    ((65, 20), 0x38761d, "diff"),
    ((66, 20), 0xcc0000, "poly"),
    ((67, 20), 0x8e7cc3, "li"),
    ((68, 20), 0x3d85c6, "met1"),
    ((69, 20), 0xe69138, "met2"),
    ((70, 20), 0x6aa84f, "met3"),
    ((89, 44), 0x741b47, "capm"),
    ((71, 20), 0xc27ba0, "met4"),
    ((72, 20), 0x999999, "met5"),
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    layout = view.cellview(index).layout()
    for (layer, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 560)
    return layout.top_cell().dbbox()


if __name__ == "__main__":
    print(main(sys.argv[1], sys.argv[2]))
