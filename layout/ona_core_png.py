# ------------------------------------------------------------------------------
# ona_core_png.py  Picture of the drawn core for the layout notes
# ------------------------------------------------------------------------------

import os
import struct
import sys
import zlib

import klayout.lay as lay


def stamp(png, text):
    """Insert a tEXt chunk after the header, saying what made the picture."""
    data = open(png, "rb").read()
    body = b"Software\0" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    header_end = 8 + 25
    open(png, "wb").write(data[:header_end] + chunk + data[header_end:])


def main():
    gds, png = sys.argv[1], sys.argv[2]
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(props)
    view.max_hier()
    view.zoom_fit()

    # wells, devices and the routing metals only, in light solid fills
    shown = {(64, 20), (65, 20), (65, 44), (66, 20), (75, 20), (70, 20), (71, 20), (89, 44)}
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in shown
        layer.dither_pattern = 0
        layer.transparent = True
    view.save_image(png, 900, 1000)
    stamp(png, "made by make layout-png (layout/ona_core_png.py) from build/layout/ona_core.gds")


if __name__ == "__main__":
    main()
