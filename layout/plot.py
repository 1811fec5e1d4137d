"""Render build/layout/ota_core.gds to a PNG with KLayout's layout view."""
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = {
    (64, 20): ("#80c080", "nwell"),
    (65, 20): ("#40a040", "diff"),
    (66, 20): ("#d04040", "poly"),
    (67, 20): ("#a060d0", "li"),
    (68, 20): ("#4060ff", "m1"),
    (69, 20): ("#d0a000", "m2"),
    (70, 20): ("#00b0b0", "m3"),
    (71, 20): ("#c040c0", "m4"),
    (89, 44): ("#ff8040", "capm"),
}


def render(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    for (layer, datatype), (color, name) in LAYERS.items():
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = int(color[1:], 16)
        props.frame_color = int(color[1:], 16)
        props.dither_pattern = 2
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2])
