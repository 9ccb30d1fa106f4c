import argparse
import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 800
WHITE = 0xffffff
SHAPES = ["nwell.drawing", "diff.drawing", "tap.drawing", "poly.drawing", "licon1.drawing", "li1.drawing",
          "mcon.drawing", "met1.drawing", "li1.pin", "met1.pin"]
LABELS = ["li1.label", "met1.label"]
STANDARD_CELL = "areaid.standardc"
LEGEND = db.LayerInfo("legend")
GDS_HEADER = b"\x00\x06\x00\x02"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"

# klayout's scalable sans serif font, which unlike its polygon font has lower case
SANS_FONT = "2"

# advance of that font's glyphs in text heights, rounded up from a measured 0.83
CHARACTER_WIDTH = 0.9


class Failure(Exception):
    pass


def kit_name(node):
    return node.name.split(" - ")[0]


def layer_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Failure("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not path.is_file():
        raise Failure(f"{path} is missing")
    return path


def kit_layers(lyp: Path):
    view = lay.LayoutView()
    try:
        view.load_layer_props(str(lyp))
    except RuntimeError as error:
        raise Failure(f"{lyp}: {str(error).splitlines()[0]}")
    layers = {}
    node = view.begin_layers()
    while not node.at_end():
        layers[kit_name(node.current())] = db.LayerInfo(node.current().source_layer, node.current().source_datatype)
        node.next()
    missing = [name for name in SHAPES + LABELS + [STANDARD_CELL] if name not in layers]
    if missing:
        raise Failure(f"{lyp} has no layer {', '.join(missing)}")
    return layers


def read_gds(path: Path):
    if not path.is_file():
        raise Failure(f"{path}: no such file")
    try:
        with path.open("rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise Failure(f"{path}: {error.strerror}")
    if header != GDS_HEADER:
        raise Failure(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        # the reader's message ends by naming the file again
        raise Failure(f"{path}: {str(error).splitlines()[0].split(', in file: ')[0]}")
    tops = layout.top_cells()
    if not tops:
        raise Failure(f"{path}: no top cell")
    if len(tops) > 1:
        raise Failure(f"{path}: several top cells ({', '.join(sorted(cell.name for cell in tops))})")
    return layout, tops[0]


def shape_count(cell, layer):
    count = 0
    shapes = cell.begin_shapes_rec(layer)
    while not shapes.at_end():
        count += 1
        shapes.next()
    return count


def present(layout, cell, layers, names):
    found = []
    for name in names:
        index = layout.find_layer(layers[name])
        if index is not None and shape_count(cell, index):
            found.append(name)
    return found


def cell_width(layout, cell, layers):
    index = layout.find_layer(layers[STANDARD_CELL])
    if index is not None and not cell.dbbox_per_layer(index).empty():
        return cell.dbbox_per_layer(index).width()
    return cell.dbbox().width()


def text_width(string, size):
    return len(string) * size * CHARACTER_WIDTH


def text(string, x, y, size, halign, valign):
    shape = db.DText(string, db.DTrans(db.DVector(x, y)), size, -1)
    shape.halign = halign
    shape.valign = valign
    return shape


def add_legend(layout, cell, layers, names, title):
    bbox = cell.dbbox()
    pitch = bbox.height() / max(len(names), 10)
    size = 0.5 * pitch
    legend = layout.layer(LEGEND)
    left = bbox.right + pitch
    right = left
    top = bbox.top - pitch / 2

    # one swatch and name per layer
    for row, name in enumerate(names):
        middle = top - row * pitch
        swatch = db.DBox(left, middle - 0.35 * pitch, left + 2 * pitch, middle + 0.35 * pitch)
        shapes = cell.shapes(layout.layer(layers[name]))
        if name in LABELS:
            shapes.insert(text("pin", swatch.center().x, middle, size, db.HAlign.HAlignCenter, db.VAlign.VAlignCenter))
        else:
            shapes.insert(swatch)
        label = f"{name} {layers[name].layer}/{layers[name].datatype}"
        start = swatch.right + 0.4 * pitch
        cell.shapes(legend).insert(text(label, start, middle, size, db.HAlign.HAlignLeft, db.VAlign.VAlignCenter))
        right = max(right, start + text_width(label, size))

    # title above the cell
    title_size = 0.8 * pitch
    baseline = bbox.top + 0.5 * pitch
    cell.shapes(legend).insert(text(title, bbox.left, baseline, title_size, db.HAlign.HAlignLeft,
                                    db.VAlign.VAlignBottom))
    right = max(right, bbox.left + text_width(title, title_size))
    bottom = min(bbox.bottom, top - (len(names) - 0.5) * pitch)
    frame = db.DBox(bbox.left, bottom, right, baseline + 1.3 * title_size)
    return frame.enlarged(pitch / 2, pitch / 2)


def render(layout, lyp, shown, frame):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", SANS_FONT)
    view.show_layout(layout, False)
    view.max_hier()

    # kit styles, only the shown layers visible
    view.load_layer_props(str(lyp), False)
    node = view.begin_layers()
    while not node.at_end():
        node.current().visible = kit_name(node.current()) in shown
        node.next()
    legend = lay.LayerProperties()
    legend.source = LEGEND.name
    legend.fill_color = 0
    legend.frame_color = 0

    # a frame width of zero drops the dot klayout puts at each text origin but still draws the glyphs
    legend.width = 0
    view.insert_layer(view.end_layers(), legend)

    height = round(WIDTH * frame.height() / frame.width())
    return view.get_pixels_with_options(WIDTH, height, 0, 1, 0, frame)


def with_comment(png: bytes, comment: str):
    # klayout writes no text chunks, so the comment is inserted here right after the IHDR chunk
    if not png.startswith(PNG_SIGNATURE) or png[12:16] != b"IHDR":
        raise Failure("klayout wrote no PNG")
    end = len(PNG_SIGNATURE) + 8 + struct.unpack(">I", png[8:12])[0] + 4
    data = b"Comment\0" + comment.encode("latin-1")
    chunk = struct.pack(">I", len(data)) + b"tEXt" + data + struct.pack(">I", zlib.crc32(b"tEXt" + data))
    return png[:end] + chunk + png[end:]


def blank(pixels, frame, bbox):
    scale = pixels.width() / frame.width()
    left, right = (round((x - frame.left) * scale) for x in (bbox.left, bbox.right))
    first, last = (round((frame.top - y) * scale) for y in (bbox.top, bbox.bottom))
    for row in range(first, last):
        if any(pixels.pixel(column, row) & WHITE != WHITE for column in range(left, right)):
            return False
    return True


def picture(gds: Path, out: Path, lyp: Path, layers):
    layout, cell = read_gds(gds)
    shapes = present(layout, cell, layers, SHAPES)
    if not shapes:
        raise Failure(f"{gds}: no shapes on {', '.join(SHAPES)}")
    shown = shapes + present(layout, cell, layers, LABELS)

    bbox = cell.dbbox()
    title = f"{cell.name}, {cell_width(layout, cell, layers):.2f} um wide"
    frame = add_legend(layout, cell, layers, shown, title)
    pixels = render(layout, lyp, shown, frame)
    if blank(pixels, frame, bbox):
        raise Failure(f"{gds}: the picture of the cell is empty")
    png = with_comment(pixels.to_png_data(), f"generated by tools/pictures.py (make pictures) from {gds.name}")

    target = out / f"{gds.stem}.png"
    partial = out / f".{target.name}.{os.getpid()}"
    try:
        out.mkdir(parents=True, exist_ok=True)
        partial.write_bytes(png)
        os.replace(partial, target)
    except OSError as error:
        partial.unlink(missing_ok=True)
        raise Failure(f"{target}: {error.strerror}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("gds", nargs="+", type=Path)
    args = parser.parse_args()
    try:
        lyp = layer_file()
        layers = kit_layers(lyp)
    except Failure as failure:
        print(f"pictures: {failure}", file=sys.stderr)
        return 1
    status = 0
    for gds in args.gds:
        try:
            picture(gds, args.out, lyp, layers)
        except Failure as failure:
            print(f"pictures: {failure}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
