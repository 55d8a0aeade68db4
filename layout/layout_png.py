# --------------------------------------------------------------------------
# layout_png.py    Makes a layout picture for doc/ from a drawn cell's GDS
# --------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/layout_png.py GDS PNG WIDTH HEIGHT

import os
import struct
import sys
import zlib

import klayout.lay as lay

# Drawing layers shown, as GDS layer/datatype. Implants, marker layers and
# the fifth metal, which no drawn cell uses, are left out.
SHOWN = {
    (64, 20),   # nwell
    (65, 20),   # diffusion and taps
    (66, 20),   # poly
    (66, 44),   # licon
    (67, 20),   # local interconnect
    (67, 44),   # mcon
    (68, 20),   # metal1
    (69, 20),   # metal2
    (70, 20),   # metal3
    (70, 44),   # via3
    (71, 20),   # metal4
    (89, 44),   # MIM capacitor
}


def add_comment(png, text):
    """Insert a tEXt chunk after the PNG header chunk."""
    data = open(png, "rb").read()
    header_end = 8 + 8 + struct.unpack(">I", data[8:12])[0] + 4
    body = b"Comment\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    with open(png, "wb") as out:
        out.write(data[:header_end] + chunk + data[header_end:])


def main(gds, png, width, height):
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech",
                              "klayout", "tech", "sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()

    # Hide every layer outside the list
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        if not node.has_children():
            node.visible = (node.source_layer, node.source_datatype) in SHOWN
            view.set_layer_properties(layer, node)
        layer.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(png, width, height)
    add_comment(png, "Made by layout/layout_png.py from " + gds)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: layout_png.py GDS PNG WIDTH HEIGHT")
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]), int(sys.argv[4]))
