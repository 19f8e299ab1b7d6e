#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_picture.py    PNG picture of a drawn cell
# ----------------------------------------------------------------------------

import argparse
import os
import struct
import zlib

import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=360, help="pixels")
args = parser.parse_args()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(args.gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# drawing layers and the cell outline only
for node in view.each_layer():
    source = (node.source_layer, node.source_datatype)
    node.visible = source[1] in (20, 44) or source == (235, 4)

box = view.active_cellview().cell.dbbox()
view.zoom_box(box)
view.save_image(args.png, args.width, round(args.width * box.height() / box.width()))

# name the generator in a text chunk after the header
with open(args.png, "rb") as handle:
    data = handle.read()
text = b"Software\0scripts/layout_picture.py from " + os.path.basename(args.gds).encode()
chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
with open(args.png, "wb") as handle:
    handle.write(data[:33] + chunk + data[33:])
