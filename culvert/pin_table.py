"""Pin tables of the drawn blocks from the LEF abstracts that `make views` writes, for the datasheet.

    python3 -m culvert.pin_table build/views --datasheet doc/datasheet.md

Positions are the centre of each pin's shapes on a layer, in um from the block's lower left corner, which is
where a placement puts the LEF origin.
"""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from culvert import datasheet as datasheet_part

# the blocks of each mode, in the order of the datasheet's tables
MODES = {
    "culvert_mixer": ("culvert_core", "culvert_bias", "culvert_test_mux"),
    "culvert_mixer_iq": ("culvert_core_iq", "culvert_bias", "culvert_test_mux"),
}
METALS = ("li1", "met1", "met2", "met3", "met4", "met5")
NUMBER = r"-?\d+(?:\.\d+)?"


class LefError(Exception):
    pass


@dataclass
class Macro:
    name: str
    width: float
    height: float
    origin: tuple
    pins: dict = field(default_factory=dict)   # name: [(layer, (x1, y1, x2, y2))]


def numbers(words, count, where):
    if len(words) != count or not all(re.fullmatch(NUMBER, word) for word in words):
        raise LefError(f"{where}: expected {count} numbers, read {' '.join(words)!r}")
    return tuple(float(word) for word in words)


def parse(text, source="LEF"):
    """The one MACRO of a LEF file with its size, origin and the rectangles of each pin."""
    macros = []
    macro = pin = layer = None
    in_port = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.replace(";", " ; ").split()
        where = f"{source}:{number}"
        if not words:
            continue
        keyword = words[0]
        if keyword == "MACRO":
            if macro is not None:
                raise LefError(f"{where}: MACRO inside MACRO {macro.name}")
            macro = Macro(words[1], None, None, (0.0, 0.0))
        elif macro is None:
            continue
        elif keyword == "SIZE":
            if words[2] != "BY":
                raise LefError(f"{where}: SIZE without BY")
            macro.width, macro.height = numbers([words[1], words[3]], 2, where)
        elif keyword == "ORIGIN":
            macro.origin = numbers(words[1:3], 2, where)
        elif keyword == "PIN":
            pin = words[1]
            if pin in macro.pins:
                raise LefError(f"{where}: pin {pin} twice")
            macro.pins[pin] = []
        elif keyword == "PORT":
            in_port = True
        elif keyword == "LAYER" and in_port:
            layer = words[1]
        elif keyword == "RECT" and in_port:
            if layer is None:
                raise LefError(f"{where}: RECT before any LAYER")
            macro.pins[pin].append((layer, numbers(words[1:5], 4, where)))
        elif keyword == "END":
            name = words[1] if len(words) > 1 and words[1] != ";" else None
            if name is None:
                if in_port:
                    in_port, layer = False, None
            elif name == pin:
                pin = None
            elif name == macro.name:
                macros.append(macro)
                macro = None
    if macro is not None:
        raise LefError(f"{source}: MACRO {macro.name} has no END")
    if len(macros) != 1:
        raise LefError(f"{source}: {len(macros)} macros, not 1")
    found = macros[0]
    if found.width is None or found.width <= 0 or found.height <= 0:
        raise LefError(f"{source}: MACRO {found.name} has no size")
    for name, shapes in found.pins.items():
        if not shapes:
            raise LefError(f"{source}: pin {name} has no shape")
        for layer, _ in shapes:
            if layer not in METALS:
                raise LefError(f"{source}: pin {name} on {layer}, which is no metal")
    return found


def placed(macro):
    """[(pin, layer, x, y, width, height)] with each layer's shapes of a pin merged into their bounding box,
    in um from the lower left corner."""
    rows = []
    dx, dy = macro.origin
    for name, shapes in macro.pins.items():
        for layer in sorted({layer for layer, _ in shapes}, key=METALS.index):
            boxes = [box for shape_layer, box in shapes if shape_layer == layer]
            x1 = min(box[0] for box in boxes) + dx
            y1 = min(box[1] for box in boxes) + dy
            x2 = max(box[2] for box in boxes) + dx
            y2 = max(box[3] for box in boxes) + dy
            if x1 < -1e-6 or y1 < -1e-6 or x2 > macro.width + 1e-6 or y2 > macro.height + 1e-6:
                raise LefError(f"{macro.name}: pin {name} on {layer} lies outside the block")
            rows.append((name, layer, (x1 + x2) / 2, (y1 + y2) / 2, x2 - x1, y2 - y1))
    return rows


def table(macro):
    lines = [f"{macro.name}, {macro.width:.2f} by {macro.height:.2f} um:", "",
             "| pin | layer | x (um) | y (um) | width by height (um) |", "|---|---|---|---|---|"]
    for name, layer, x, y, width, height in placed(macro):
        lines.append(f"| {name} | {layer} | {x:.2f} | {y:.2f} | {width:.2f} by {height:.2f} |")
    return lines


def tables(folder):
    """The datasheet's lines: for each mode, the pin table of each of its blocks."""
    lines = ["The tables below are generated by `python3 -m culvert.pin_table` from the LEF abstracts in "
             "build/views, which `make views` writes; x and y are each pin shape's centre from the block's lower "
             "left corner."]
    for mode, blocks in MODES.items():
        lines += ["", f"{mode}:"]
        for block in blocks:
            path = Path(folder) / f"{block}.lef"
            if not path.is_file():
                raise LefError(f"{path} is missing: run make views")
            macro = parse(path.read_text(), str(path))
            if macro.name != block:
                raise LefError(f"{path} holds MACRO {macro.name}, not {block}")
            lines += [""] + table(macro)
    return lines


BEGIN = "<!-- pin tables: begin -->"
END = "<!-- pin tables: end -->"


def write_datasheet(datasheet, lines):
    """Replaces the text between the datasheet's two markers."""
    datasheet_part.replace_marked(datasheet, BEGIN, END, lines, LefError)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("folder", help="folder of the LEF abstracts")
    parser.add_argument("--datasheet", help="markdown file whose marked pin tables are rewritten")
    args = parser.parse_args(argv)
    try:
        lines = tables(args.folder)
        if args.datasheet:
            write_datasheet(args.datasheet, lines)
        else:
            print("\n".join(lines))
    except (LefError, OSError) as error:
        print(f"pin_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
