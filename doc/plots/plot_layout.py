"""Pictures of the drawn blocks, from the GDS that `make layout` writes.

Run with a Python that has the klayout module ($PYTHON_EXE).
"""
import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
CELLS = ("culvert_core", "culvert_bias", "culvert_test_mux", "culvert_core_iq")
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 1000


def tag_png(path, text):
    # a tEXt chunk after IHDR names the script that drew the picture
    data = path.read_bytes()
    body = b"Software\0" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end_of_header = 8 + 4 + 4 + 13 + 4
    path.write_bytes(data[:end_of_header] + chunk + data[end_of_header:])


def pins(layout, top):
    """(name, position) of each text on a metal's label or pin layer (datatype 5 or 16) in the top cell."""
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype not in (5, 16) or not 67 <= info.layer <= 72:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.append((shape.text_string, db.DPoint(shape.dtext.x, shape.dtext.y)))
    if not found:
        sys.exit(f"{top.name} has no pin labels")
    return sorted(set(found), key=lambda item: item[0])


def draw(cell):
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    png = Path(__file__).resolve().parent / f"{cell}_layout.png"
    if not gds.is_file():
        sys.exit(f"{gds} is missing: run make layout")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        sys.exit(f"{gds} holds no {cell} cell")
    box = top.dbbox()
    height = round(WIDTH * box.height() / box.width())

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.cellview(0).cell = view.cellview(0).layout().cell(cell)
    view.max_hier()

    # pin names as annotations, which keep a readable size at any zoom; a name that would overprint an
    # earlier one is drawn lower, on a leader from its pin
    placed = []
    step = 0.035 * box.height()
    for name, point in pins(layout, top):
        text = db.DPoint(point.x, point.y)
        while any(abs(text.x - other.x) < 0.08 * box.width() and abs(text.y - other.y) < step for other in placed):
            text = db.DPoint(text.x, text.y - step)
        placed.append(text)
        label = lay.Annotation()
        label.p1 = point
        label.p2 = text
        label.style = lay.Annotation.StyleCrossStart
        label.fmt = name
        view.insert_annotation(label)

    # scale bar under the cell, a round length near a fifth of its width
    length = next(step for step in (1, 2, 5, 10, 20, 50, 100) if step >= box.width() / 5)
    margin = max(1.0, box.height() * 0.08)
    bar = lay.Annotation()
    bar.p1 = db.DPoint(box.left, box.bottom - margin / 2)
    bar.p2 = db.DPoint(box.left + length, box.bottom - margin / 2)
    bar.style = lay.Annotation.StyleRuler
    bar.fmt = f"{length} um"
    view.insert_annotation(bar)
    # room on the right and above for the pin names drawn beside their points
    frame = db.DBox(box.left - 1.0, box.bottom - margin - 1.0, box.right + 0.1 * box.width(), box.top + 0.04 * box.height())
    height = round(WIDTH * frame.height() / frame.width())
    view.zoom_box(frame)
    view.save_image(str(png), WIDTH, height)
    tag_png(png, "doc/plots/plot_layout.py")
    print(f"wrote {png.relative_to(ROOT)}, {box.width():.1f} x {box.height():.1f} um")


def main():
    for cell in sys.argv[1:] or CELLS:
        draw(cell)


if __name__ == "__main__":
    main()
