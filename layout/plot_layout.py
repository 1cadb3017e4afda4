"""Layout pictures of the drawn blocks"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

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


def plot(cell):
    gds = f"build/layout/{cell}.gds"
    png = f"doc/{cell}_layout.png"
    if not os.path.exists(gds):
        sys.exit(f"{gds} is missing; run make layout first")

    print(f"reading {gds}")
    view = lay.LayoutView()
    index = view.load_layout(gds, False)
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
    pad = 0.04 * max(width, height)
    for start, end in (((box.left, box.bottom - 2 * pad), (box.right, box.bottom - 2 * pad)),
                       ((box.left - pad, box.bottom), (box.left - pad, box.top))):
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
    view.zoom_box(db.DBox(box.left - 8 * pad, box.bottom - 5 * pad, box.right + 3 * pad, box.top + 3 * pad))

    # Write the picture
    os.makedirs(os.path.dirname(png), exist_ok=True)
    view.save_image(png, 900, 800)
    print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")


def main():
    cells = sys.argv[1:] or ["pregap_core"]
    for cell in cells:
        plot(cell)


if __name__ == "__main__":
    main()
