"""Generates doc/layout_pa_out.png and doc/layout_pa_det_core.png, the pictures of the drawn cells, from their GDS."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers only, bottom to top
LAYERS = {
    (64, 18): ("dnwell", "#c7c7c7"),
    (64, 20): ("nwell", "#dbdb8d"),
    (65, 20): ("diff", "#2ca02c"),
    (65, 44): ("tap", "#98df8a"),
    (66, 20): ("poly", "#d62728"),
    (67, 20): ("li1", "#9467bd"),
    (68, 20): ("met1", "#1f77b4"),
    (69, 20): ("met2", "#e377c2"),
    (70, 20): ("met3", "#17becf"),
    (89, 44): ("capm", "#8c564b"),
    (71, 20): ("met4", "#bcbd22"),
    (72, 20): ("met5", "#ff7f0e"),
}


def main(gds, png, width=1400, height=380):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    view.clear_layers()
    layout = view.cellview(index).layout()
    for (layer, datatype), (name, colour) in LAYERS.items():
        if layout.find_layer(db.LayerInfo(layer, datatype)) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 0 if name in ("diff", "tap", "poly") else 1 if name in ("met5", "capm", "dnwell", "nwell") else 5
        props.width = 2 if name in ("met5", "capm") else 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    gds, png = sys.argv[1:3] if len(sys.argv) > 2 else ("build/gds/pa_out.gds", "doc/layout_pa_out.png")
    size = [int(value) for value in sys.argv[3:5]]
    if not os.path.exists(gds):
        sys.exit(f"{gds} is missing: run make layout first")
    main(gds, png, *size)
