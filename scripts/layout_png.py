#!/usr/bin/env python3
"""Render a drawn block's GDS to a small PNG for the datasheet."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype, fill colour: wells, diffusion, poly, local interconnect, metal 1 to 4
LAYERS = [
    (64, 20, 0xC8E6C9),
    (65, 20, 0x66BB6A),
    (66, 20, 0xE53935),
    (67, 20, 0x8D6E63),
    (68, 20, 0x42A5F5),
    (69, 20, 0xAB47BC),
    (70, 20, 0xFFB300),
    (71, 20, 0x26C6DA),
]

# label layers of metal 3 and metal 4, and a free layer to show the top cell's labels on
LABELS = [(70, 5), (71, 5)]
PINS = (255, 0)


def placed(text, box, dbu):
    """A label turned along the top edge, and set inside the outline at the right edge."""
    text = text.dup()
    x, y = text.x * dbu, text.y * dbu
    if y > box.top - 0.02 * box.height():
        text.trans = db.Trans(db.Trans.R90, text.trans.disp)
        text.halign = db.Text.HAlignRight
    elif x > box.right - 0.02 * box.width():
        text.halign = db.Text.HAlignRight
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=900, help="longer side in pixels")
    parser.add_argument("--labels", action="store_true", help="print the top cell's port labels")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    if top is None:
        sys.exit(f"{args.gds}: no single top cell")
    box = top.dbbox()
    if box.empty():
        sys.exit(f"{args.gds}: empty layout")
    scale = args.size / max(box.width(), box.height())
    width = max(50, round(box.width() * scale))
    height = max(50, round(box.height() * scale))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if args.labels else "false")
    view.set_config("default-text-size", str(max(box.width(), box.height()) / 60))
    view.set_config("apply-text-trans", "true")
    view.set_config("text-font", "3")
    index = view.load_layout(args.gds, True)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0
        node.transparent = False
        view.insert_layer(view.end_layers(), node)
    # The top cell's own labels go on a layer of their own, so the blocks' labels stay hidden.
    if args.labels:
        shown = view.cellview(index).layout()
        pins = shown.layer(*PINS)
        for layer, datatype in LABELS:
            for shape in shown.top_cell().shapes(shown.layer(layer, datatype)).each(db.Shapes.STexts):
                shown.top_cell().shapes(pins).insert(placed(shape.text, box, shown.dbu))
        node = lay.LayerPropertiesNode()
        node.source = f"{PINS[0]}/{PINS[1]}@{index + 1}"
        node.frame_color = 0x000000
        node.fill_color = 0x000000
        view.insert_layer(view.end_layers(), node)
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image_with_options(args.png, width, height, 0, 2, 0, db.DBox(), False)


if __name__ == "__main__":
    main()
