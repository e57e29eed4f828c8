import sys

import klayout.db as db
import klayout.lay as lay

# LAYERS
# GDS layer, datatype, colour; drawn bottom up
LAYERS = [
    (64, 18, "#f0e0c0"),   # deep n-well
    (64, 20, "#e8d8a8"),   # n-well
    (65, 20, "#40a040"),   # diffusion
    (66, 20, "#d04040"),   # poly
    (67, 20, "#8060c0"),   # li1
    (68, 20, "#4080ff"),   # met1
    (69, 20, "#e0a020"),   # met2
    (70, 20, "#20c0c0"),   # met3
    (89, 44, "#c04080"),   # MIM
    (71, 20, "#a0a0a0"),   # met4
    (72, 20, "#606060"),   # met5
]


def main():
    gds, png = sys.argv[1:3]
    width, height = (int(value) for value in sys.argv[3:5]) if len(sys.argv) > 3 else (900, 1400)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 1 if layer in (71, 72) else 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
