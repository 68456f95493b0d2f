"""PNG pictures of the built layouts in build/layout, written to doc/layout_NAME.png."""

import glob
import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 400
MARGIN_UM = 0.5
TEXT_UM = 0.35
NOTE_LAYER = db.LayerInfo(1000, 0)
GENERATOR = "layout/picture.py"


def add_png_text(path, key, value):
    with open(path, "rb") as handle:
        data = handle.read()

    # tEXt chunk placed right after IHDR (8-byte signature, then 25 bytes of IHDR)
    body = key.encode("latin-1") + b"\0" + value.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    with open(path, "wb") as handle:
        handle.write(data[:33] + chunk + data[33:])


def draw(gds, png, layer_props):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.load_layer_props(layer_props)

    cellview = view.cellview(0)
    layout = cellview.layout()
    top = cellview.cell
    box = top.dbbox()

    # name and size in the top left corner
    caption = f"{top.name}  {round(box.width(), 3):g} x {round(box.height(), 3):g} um"
    # caption sized to the block's width, margin and port labels to its size, so
    # that they read alike at every size
    scale = max(1.0, max(box.width(), box.height()) / 6.0)
    margin, label_size = MARGIN_UM * scale, 0.6 * TEXT_UM * scale
    text_size = min(3 * label_size, box.width() / (0.9 * len(caption)))
    text = db.DText(caption, db.DTrans(box.left, box.top + margin))
    text.size = text_size
    top.shapes(layout.layer(NOTE_LAYER)).insert(text)

    node = lay.LayerPropertiesNode()
    node.source = f"{NOTE_LAYER.layer}/{NOTE_LAYER.datatype}@1"
    node.frame_color = 0x000000
    node.fill_color = 0x000000
    view.insert_layer(view.end_layers(), node)

    for key, value in (
        ("background-color", "#ffffff"),
        ("grid-visible", "false"),
        ("grid-show-ruler", "false"),
        ("text-font", "1"),
        ("apply-text-trans", "true"),
        ("default-text-size", str(label_size)),
        ("text-color", "#000000"),
    ):
        view.set_config(key, value)

    frame = db.DBox(box.left, box.bottom, box.right, box.top + margin + 2 * text_size)
    frame = frame.enlarged(margin, margin)
    height_px = max(1, round(WIDTH_PX * frame.height() / frame.width()))
    view.zoom_box(frame)
    view.save_image(png, WIDTH_PX, height_px)
    add_png_text(png, "Software", GENERATOR)
    return caption


def main():
    layer_props = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(layer_props):
        sys.exit(f"no KLayout layer properties at {layer_props} (is PDK_ROOT set?)")

    layouts = sorted(glob.glob("build/layout/*.gds"))
    if not layouts:
        sys.exit("no layout in build/layout/*.gds; build one first (make layout)")

    os.makedirs("doc", exist_ok=True)
    for gds in layouts:
        name = os.path.splitext(os.path.basename(gds))[0]
        png = os.path.join("doc", f"layout_{name}.png")
        caption = draw(gds, png, layer_props)
        print(f"{png}: {caption}")


if __name__ == "__main__":
    main()
