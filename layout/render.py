"""Layout picture of the slice array."""
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, bottom to top, as GDS layer, datatype and colour
LAYERS = [
    ((31, 0), 0x7f7f7f, "NWell"),
    ((1, 0), 0x00c000, "Activ"),
    ((5, 0), 0xd00000, "GatPoly"),
    ((8, 0), 0x2040ff, "Metal1"),
    ((10, 0), 0xc040c0, "Metal2"),
    ((30, 0), 0x00a0a0, "Metal3"),
    ((50, 0), 0xc08000, "Metal4"),
    ((67, 0), 0x606060, "Metal5"),
    ((36, 0), 0xff8080, "MIM"),
    ((126, 0), 0xa0a000, "TopMetal1"),
]


def main(gds, png, width=560, height=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()
    for (layer, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"render: wrote {png} from {gds}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
