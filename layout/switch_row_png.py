import sys

import klayout.db as db
import klayout.lay as lay

# LAYERS
# GDS layer, datatype, colour, filled; drawn bottom up
LAYERS = [
    (64, 18, "#808080", False),  # deep n-well
    (64, 20, "#c0a000", False),  # n-well
    (65, 20, "#40a040", True),   # diffusion
    (65, 44, "#206020", True),   # tap
    (66, 20, "#d04040", True),   # poly
    (67, 20, "#8060c0", True),   # li1
    (68, 20, "#4080ff", True),   # met1
    (69, 20, "#e0a020", True),   # met2
    (70, 20, "#20c0c0", False),  # met3
    (71, 20, "#a0a0a0", False),  # met4
]


def main():
    gds, png = sys.argv[1:3]
    # x0 y0 x1 y1 in um: one weight-16 slot by default
    x0, y0, x1, y1 = (float(v) for v in (sys.argv[3:7] or (-0.5, 377.5, 24.0, 400.0)))
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for layer, datatype, colour, filled in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 5 if filled else 1
        props.transparent = not filled
        if not filled:
            props.width = 2
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_box(db.DBox(x0, y0, x1, y1))
    view.save_image(png, 820, 750)


if __name__ == "__main__":
    main()
