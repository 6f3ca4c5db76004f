import sys

import klayout.lay as lay

LAYERS = [
    ("64/18", "#d0d0ff", "dnwell"), ("64/20", "#b0ffb0", "nwell"), ("65/44", "#808000", "tap"),
    ("65/20", "#30a030", "diff"), ("66/20", "#d02020", "poly"), ("79/20", "#ff80ff", "urpm"),
    ("68/20", "#2060ff", "met1"), ("69/20", "#d0a000", "met2"), ("70/20", "#a040c0", "met3"),
    ("71/20", "#00a0a0", "met4"), ("70/5", "#000000", "met3 label"),
]


def render(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "3")
    view.set_config("default-text-size", "2")
    view.load_layout(gds, True)
    view.clear_layers()
    for source, color, name in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = source
        properties.name = name
        properties.fill_color = int(color[1:], 16)
        properties.frame_color = int(color[1:], 16)
        properties.dither_pattern = 5 if name.startswith("met") else 1
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = round(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2])
