import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

GAP_UM = 20.0

if len(sys.argv) < 3:
    sys.exit("usage: plot.py GDS [GDS ...] PNG [WIDTH]")
arguments = sys.argv[1:]
width = int(arguments.pop()) if arguments[-1].isdigit() else 900
png = arguments.pop()
sources = arguments

# BLOCKS SIDE BY SIDE
# Each block's top cell is copied into one layout, bottoms aligned, left to right in the order given
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("bouts_blocks")
x = 0.0
for path in sources:
    block = db.Layout()
    block.read(path)
    copy = layout.create_cell(block.top_cell().name)
    copy.copy_tree(block.top_cell())
    box = copy.dbbox()
    top.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + GAP_UM

with tempfile.TemporaryDirectory() as folder:
    merged = str(Path(folder) / "blocks.gds")
    layout.write(merged)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(merged, True)
    view.max_hier()

    # LAYERS
    # GDS layer, colour and stipple of every layer shown, bottom up
    shown = [
        (31, 0, "#b0e0b0", 0),   # NWell
        (1, 0, "#30a030", 1),    # Activ
        (5, 0, "#d03030", 1),    # GatPoly
        (8, 0, "#3050d0", 5),    # Metal1
        (10, 0, "#a040c0", 5),   # Metal2
        (30, 0, "#30a0a0", 5),   # Metal3
        (50, 0, "#d08020", 9),   # Metal4
        (67, 0, "#808080", 9),   # Metal5
        (36, 0, "#503010", 1),   # MIM
        (126, 0, "#c0a000", 9),  # TopMetal1
    ]
    view.clear_layers()
    for number, datatype, colour, stipple in shown:
        node = lay.LayerProperties()
        node.source = f"{number}/{datatype}"
        node.fill_color = int(colour[1:], 16)
        node.frame_color = int(colour[1:], 16)
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)

    box = view.cellview(0).layout().top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(png, width, height)
