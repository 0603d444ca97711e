# Layout pictures of the drawn cells, made by make layout_png

import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

COMMAND = "make layout_png"
# each drawn cell and the script that draws it
CELLS = {
    "lo_buffer": "layout/lo_buffer.tcl",
    "gm_core": "layout/core.tcl",
    "if_load": "layout/core.tcl",
    "bias_mirror": "layout/bias_mirror.tcl",
    "trim_dac": "layout/trim_dac.tcl",
    "shim_rail": "layout/macro.tcl",
}
LONGEST = 800


def render(cell, script):
    gds = os.path.join("build", "extracted", cell + ".gds")
    png = os.path.join("doc", cell + ".png")
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: {gds} is missing, run signoff extract first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()
    view.zoom_fit()

    # keep the picture's shape that of the cell
    box = view.cellview(index).layout().top_cell().dbbox()
    scale = LONGEST / max(box.width(), box.height())
    width = max(100, int(box.width() * scale))
    height = max(100, int(box.height() * scale))
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)

    # name the command that made the picture in its own text chunk
    add_title(png, f"{cell} layout, drawn by {script}, rendered by {COMMAND}")
    print(f"layout_png: wrote {png} ({os.path.getsize(png)} bytes) from {gds}")


def add_title(png, title):
    with open(png, "rb") as handle:
        data = handle.read()
    chunk = b"Title\x00" + title.encode("latin-1")
    record = struct.pack(">I", len(chunk)) + b"tEXt" + chunk
    record += struct.pack(">I", zlib.crc32(b"tEXt" + chunk) & 0xFFFFFFFF)
    # the tEXt chunk goes right after IHDR, which is 8 + 25 bytes in
    with open(png, "wb") as handle:
        handle.write(data[:33] + record + data[33:])


for name, script in CELLS.items():
    print(f"layout_png: rendering {name}")
    render(name, script)
