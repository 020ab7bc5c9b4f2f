import argparse
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# GDS layer, colour and name, drawn bottom to top
LAYERS = [
    ((64, 20), 0xa6d96a, "nwell"),
    ((65, 20), 0x1a9850, "diffusion"),
    ((66, 20), 0xd73027, "poly"),
    ((67, 20), 0x984ea3, "li1"),
    ((68, 20), 0x377eb8, "metal1"),
    ((69, 20), 0xff7f00, "metal2"),
    ((70, 20), 0x8c510a, "metal3"),
]
OUTLINE = (235, 0)
TITLE = (236, 0)


def main():
    parser = argparse.ArgumentParser(description="Picture of a drawn cell, one colour a layer")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", default="strongarm")
    parser.add_argument("--title", default="strongarm, drawn comparator (layout/strongarm.tcl)")
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(str(args.gds))
    cell = layout.cell(args.cell)
    box = cell.dbbox()

    # outline and title go on layers of their own in this copy only
    cell.shapes(layout.layer(*OUTLINE)).insert(box)
    size = f"{box.width():.1f} x {box.height():.1f} um"
    text = f"{args.title}, {size}"
    # a tall cell would push a title sized by its height off the picture
    text_height = min(0.03 * box.height(), 1.1 * box.width() / len(text))
    title = db.DText(text, box.left, box.top + 0.04 * box.height())
    title.size = text_height
    cell.shapes(layout.layer(*TITLE)).insert(title)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.set_config("default-text-size", str(title.size))
    view.set_config("apply-text-trans", "true")
    index = view.show_layout(layout, True)
    view.select_cell(cell.cell_index(), 0)
    view.clear_layers()
    for (number, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1 if name in ("nwell", "metal3") else 0
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    for source, colour in ((OUTLINE, 0x000000), (TITLE, 0x000000)):
        props = lay.LayerPropertiesNode()
        props.source = f"{source[0]}/{source[1]}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        props.width = 2
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    margin = 0.06 * min(box.width(), box.height())
    view.zoom_box(db.DBox(box.left - margin, box.bottom - margin, box.right + margin, box.top + 3 * margin))
    height = int(args.width * (box.height() + 4 * margin) / (box.width() + 2 * margin))
    view.save_image(str(args.output), args.width, height)


if __name__ == "__main__":
    main()
