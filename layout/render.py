#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# render.py                  PNG of the drawn OTA and bias
# ------------------------------------------------------------------------------

import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 900
GAP_UM = 10.0


def text_chunk(keyword, text):
    data = keyword.encode("latin-1") + b"\0" + text.encode("latin-1")
    return struct.pack(">I", len(data)) + b"tEXt" + data + struct.pack(">I", zlib.crc32(b"tEXt" + data))


def main(argv):
    if len(argv) != 5:
        sys.exit(f"usage: {argv[0]} OTA_GDS BIAS_GDS OUT_PNG NOTE")
    ota_gds, bias_gds, out_png, note = argv[1:]

    # both cells side by side in one top cell
    layout = db.Layout()
    layout.read(ota_gds)
    layout.read(bias_gds)
    top = layout.create_cell("core")
    x = 0.0
    for name in ("ota", "bias"):
        cell = layout.cell(name)
        if cell is None:
            sys.exit(f"error: no cell {name}")
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM

    view = lay.LayoutView()
    index = view.show_layout(layout, False)
    view.active_cellview().cell = top
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = top.dbbox()
    view.save_image(out_png, WIDTH_PX, int(WIDTH_PX * box.height() / box.width()))
    del index

    # The note goes in a text chunk right after the header chunk.
    with open(out_png, "rb") as f:
        png = f.read()
    header_end = 8 + 8 + 13 + 4
    with open(out_png, "wb") as f:
        f.write(png[:header_end] + text_chunk("Comment", note) + png[header_end:])


if __name__ == "__main__":
    main(sys.argv)
