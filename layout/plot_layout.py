import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype, colour, dither pattern
LAYERS = [
    (65, 20, 0x2E9E3E, 2, "diff"),
    (65, 44, 0x7A5A2E, 1, "tap"),
    (86, 20, 0xE8C060, 9, "rpm"),
    (66, 20, 0xD03030, 5, "poly"),
    (67, 20, 0x9A6BC0, 9, "li1"),
    (68, 20, 0x2F5FD0, 9, "met1"),
    (69, 20, 0xC040B0, 13, "met2"),
    (70, 20, 0x20A0A0, 5, "met3"),
    (71, 20, 0xE07020, 13, "met4"),
    (69, 44, 0x000000, 0, "via2"),
]
TEXT_LAYERS = [(69, 5), (70, 5), (68, 5)]


def main(gds, png, width=720, height=1750):
    view = lay.LayoutView(True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1.2")
    view.set_config("text-color", "#000000")
    index = view.load_layout(gds, False)
    view.clear_layers()

    # Magic writes a box with each label; only the text is drawn
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    for layer, datatype in TEXT_LAYERS:
        shapes = top.shapes(layout.layer(layer, datatype))
        for shape in list(shapes.each()):
            if not shape.is_text():
                shapes.erase(shape)

    for layer, datatype, colour, dither, name in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = dither
        properties.width = 1
        view.insert_layer(view.end_layers(), properties)
    for layer, datatype in TEXT_LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.fill_color = 0x000000
        properties.frame_color = 0x000000
        view.insert_layer(view.end_layers(), properties)

    view.max_hier()
    box = top.dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
