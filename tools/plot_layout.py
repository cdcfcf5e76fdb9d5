import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers of SG13G2 with a fill colour, lowest first
STYLE = [
    ((31, 0), "NWell", 0xd0d0d0),
    ((1, 0), "Activ", 0x00b000),
    ((14, 0), "pSD", 0xc0a000),
    ((5, 0), "GatPoly", 0xe00000),
    ((128, 0), "PolyRes", 0x800000),
    ((8, 0), "Metal1", 0x2060ff),
    ((10, 0), "Metal2", 0xa040ff),
    ((30, 0), "Metal3", 0x00c0c0),
    ((50, 0), "Metal4", 0xff8000),
    ((67, 0), "Metal5", 0x806000),
    ((36, 0), "MIM", 0xff40a0),
    ((126, 0), "TopMetal1", 0x808080),
    ((63, 0), "name", 0x000000),
]


def combine(paths, gap_um=20.0):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tank_core")
    x = 0.0
    for path in paths:
        part = db.Layout()
        part.read(path)
        cells = list(part.each_top_cell())
        if len(cells) != 1:
            raise SystemExit(f"{path}: expected one top cell, found {len(cells)}")
        source = part.cell(cells[0])
        box = source.dbbox()
        if box.empty():
            raise SystemExit(f"{path}: empty layout")
        target = layout.create_cell(source.name)
        target.copy_tree(source)
        shift = db.DTrans(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(target.cell_index(), shift))
        label = db.DText(source.name, db.DTrans(x, -6.0))
        top.shapes(layout.layer(63, 0)).insert(label)
        x += box.width() + gap_um
    return layout, top


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args()

    layout, top = combine(args.gds)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.show_layout(layout, False)
    view.active_cellview_index = index
    view.select_cell(top.cell_index(), index)
    view.clear_layers()
    for (layer, datatype), name, colour in STYLE:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = 0xff000000 | colour
        node.frame_color = 0xff000000 | colour
        node.dither_pattern = 2 if layer != 63 else 1
        node.transparent = False
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()

    box = top.dbbox()
    height = max(200, int(args.width * box.height() / box.width()) + 40)
    view.save_image_with_options(args.output, args.width, height, 1, 1, 0, db.DBox(), False)
    if os.path.getsize(args.output) > 300_000:
        sys.exit(f"{args.output} is over 300 kB")


if __name__ == "__main__":
    main()
