"""Core layout picture"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/pregap_core.gds"
PNG = "doc/pregap_core_layout.png"

# Layers drawn, bottom to top, with their colours
LAYERS = [
    ((64, 20), "nwell", 0xC0C0C0),
    ((65, 20), "diff", 0x40A040),
    ((65, 44), "tap", 0x208020),
    ((66, 20), "poly", 0xD04040),
    ((67, 20), "li", 0x9060C0),
    ((68, 20), "met1", 0x3070E0),
    ((69, 20), "met2", 0xE0A020),
    ((70, 20), "met3", 0x20B0B0),
    ((89, 44), "capm", 0xE060A0),
    ((71, 20), "met4", 0x806040),
]


def main():
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing; run make layout first")

    print(f"reading {GDS}")
    view = lay.LayoutView()
    index = view.load_layout(GDS, False)
    view.max_hier()
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    box = top.dbbox()
    width, height = box.width(), box.height()
    print(f"{top.name}: {width:.2f} x {height:.2f} um, {width * height:.0f} um2")

    # Draw each layer with its own colour, half transparent
    for (number, datatype), name, colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5
        node.transparent = True
        view.insert_layer(view.end_layers(), node)

    # Add rulers along the bottom and the left edge
    for start, end in (((box.left, box.bottom - 10), (box.right, box.bottom - 10)),
                       ((box.left - 4, box.bottom), (box.left - 4, box.top))):
        ruler = lay.Annotation()
        ruler.p1 = db.DPoint(*start)
        ruler.p2 = db.DPoint(*end)
        ruler.style = lay.Annotation.StyleArrowBoth
        ruler.fmt = "$D um"
        ruler.main_position = lay.Annotation.PositionCenter
        view.insert_annotation(ruler)

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_box(db.DBox(box.left - 40, box.bottom - 24, box.right + 12, box.top + 12))

    # Write the picture
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    view.save_image(PNG, 900, 800)
    print(f"wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")


if __name__ == "__main__":
    main()
