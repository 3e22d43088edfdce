"""Readers for ngspice files: subcircuits, wrdata output, print tables and name = number lines."""

import math
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

_NAME = re.compile(r"[A-Za-z_][\w.\[\]@#()/:,+-]*")
_DASHES = re.compile(r"-{20,}")


class SpiceFileError(ValueError):
    def __init__(self, path, line_number, message):
        super().__init__(f"{path}:{line_number}: {message}" if line_number else f"{path}: {message}")


def _lines(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file; the simulation that writes it did not run or failed")
    return path, path.read_text().split("\n")


def _number(path, line_number, word):
    try:
        value = float(word)
    except ValueError:
        raise SpiceFileError(path, line_number, f"{word!r} is not a number") from None
    if not math.isfinite(value):
        raise SpiceFileError(path, line_number, f"{word} where a finite number belongs")
    return value


def read_wrdata(path, names, complex_values=False):
    """A file from wrdata without wr_singlescale or wr_vecnames: for each vector in names, its scale and then its
    value (real and imaginary parts for complex vectors). Returns the scale and {name: values}."""
    path, lines = _lines(path)
    names = list(names)
    if not names or len(set(names)) != len(names):
        raise ValueError(f"{path}: give each vector name once")
    width = 3 if complex_values else 2
    rows = []
    for line_number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != width * len(names):
            raise SpiceFileError(path, line_number, f"{len(words)} columns where {len(names)} vectors "
                                   f"give {width * len(names)}")
        rows.append([_number(path, line_number, word) for word in words])
    if not rows:
        raise SpiceFileError(path, 0, "holds no data")

    table = np.array(rows)
    scale = table[:, 0]
    values = {}
    for index, name in enumerate(names):
        column = table[:, width * index:width * (index + 1)]
        if not np.array_equal(column[:, 0], scale):
            raise SpiceFileError(path, 0, f"the scale beside {name} differs from the first vector's")
        values[name] = column[:, 1] + 1j * column[:, 2] if complex_values else column[:, 1]
    return scale, values


def read_wrdata_named(path):
    """A file from wrdata with wr_singlescale and wr_vecnames set: a header of names, then one scale column and a
    real column for each vector. Returns the scale's name, the scale and {name: values}."""
    path, lines = _lines(path)
    body = [(number, line) for number, line in enumerate(lines, 1) if line.strip()]
    if not body:
        raise SpiceFileError(path, 0, "holds no data")
    header_number, header = body[0]
    names = header.split()
    if len(names) < 2 or not all(_NAME.fullmatch(name) for name in names):
        raise SpiceFileError(path, header_number, "the first line is not a header of vector names")
    if len(set(names[1:])) != len(names) - 1 or names[0] in names[2:]:
        raise SpiceFileError(path, header_number, "a vector name appears twice, so wr_singlescale was not set")
    rows = []
    for line_number, line in body[1:]:
        words = line.split()
        if len(words) != len(names):
            raise SpiceFileError(path, line_number, f"{len(words)} columns under a header of {len(names)}")
        rows.append([_number(path, line_number, word) for word in words])
    if not rows:
        raise SpiceFileError(path, 0, "holds a header and no data")
    table = np.array(rows)

    # wrdata all lists the scale again as the first vector
    if names[1] == names[0]:
        if not np.array_equal(table[:, 0], table[:, 1]):
            raise SpiceFileError(path, header_number, f"two different columns are both named {names[0]}")
        names, table = names[:1] + names[2:], np.delete(table, 1, axis=1)
    return names[0], table[:, 0], {name: table[:, index] for index, name in enumerate(names[1:], 1)}


def read_print(path):
    """Tables that ngspice's print writes, also split over pages or over several tables of the same analysis.
    Returns {column name: values}, the scale included, with complex values where the table gives two parts."""
    path, lines = _lines(path)
    columns, last_index = {}, {}
    header, in_data, after_header, title_lines = None, False, False, 0
    for line_number, raw in enumerate(lines, 1):
        line = raw.replace("\f", "").strip()
        words = line.split()
        if not line:
            in_data = False
        elif _DASHES.fullmatch(line):
            in_data, after_header, title_lines = after_header, False, 0
        elif after_header:
            raise SpiceFileError(path, line_number, "a table header must be followed by a line of dashes")
        elif words[0] == "Index" and not in_data and not title_lines:
            header = words[1:]
            if not header or not all(_NAME.fullmatch(name) for name in header):
                raise SpiceFileError(path, line_number, "a table header with no column names")
            after_header = True
        elif in_data:
            index = _row(path, line_number, raw, header, columns)
            expected = last_index.get(tuple(header), -1) + 1
            if index != expected:
                raise SpiceFileError(path, line_number, f"row {index} where row {expected} belongs")
            last_index[tuple(header)] = index
        elif title_lines < 2:
            title_lines += 1
        else:
            raise SpiceFileError(path, line_number, f"cannot read {line!r}")
    if title_lines or after_header:
        raise SpiceFileError(path, len(lines), "the file ends inside a table heading")
    if not columns:
        raise SpiceFileError(path, 0, "holds no print table")
    lengths = {name: len(values) for name, values in columns.items()}
    if len(set(lengths.values())) != 1:
        raise SpiceFileError(path, 0, f"columns of unequal length: {lengths}")
    return {name: np.array(values) for name, values in columns.items()}


def _row(path, line_number, raw, header, columns):
    words = [word.strip() for word in raw.split("\t") if word.strip()] if "\t" in raw else raw.split()
    if not re.fullmatch(r"\d+", words[0]):
        raise SpiceFileError(path, line_number, f"cannot read {raw.strip()!r}")
    index, cells = int(words[0]), words[1:]
    values, position = [], 0
    while position < len(cells):
        if cells[position].endswith(","):
            if position + 1 >= len(cells):
                raise SpiceFileError(path, line_number, "a complex value with no imaginary part")
            real = _number(path, line_number, cells[position][:-1])
            values.append(complex(real, _number(path, line_number, cells[position + 1])))
            position += 2
        else:
            values.append(_number(path, line_number, cells[position]))
            position += 1
    if len(values) != len(header):
        raise SpiceFileError(path, line_number, f"{len(values)} values under a header of {len(header)} columns")

    scale, *rest = header
    known = columns.setdefault(scale, [])
    if index < len(known):
        if known[index] != values[0]:
            raise SpiceFileError(path, line_number, f"row {index} gives another {scale} than an earlier table")
    else:
        known.append(values[0])
    for name, value in zip(rest, values[1:]):
        column = columns.setdefault(name, [])
        if column and isinstance(column[0], complex) != isinstance(value, complex):
            raise SpiceFileError(path, line_number, f"{name} changes between real and complex values")
        column.append(value)
    return index


def read_values(path):
    """Lines 'name = number', as print writes for a scalar. Every line that is not blank must be one."""
    path, lines = _lines(path)
    values = {}
    for line_number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if not match:
            raise SpiceFileError(path, line_number, f"cannot read {line.strip()!r} as name = number")
        name = match[1].lower()
        if name in values:
            raise SpiceFileError(path, line_number, f"{name} is given twice")
        values[name] = _number(path, line_number, match[2])
    if not values:
        raise SpiceFileError(path, 0, "holds no values")
    return values


class Subckt:
    def __init__(self, name, ports, cards):
        self.name, self.ports, self.cards = name, ports, cards

    def instances(self):
        """Each card that instantiates a device or a subcircuit, as (name, nodes, model, parameters)."""
        found = []
        for card in self.cards:
            if card.startswith("."):
                continue
            words = split_card(card)
            positional = [word for word in words if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words if "=" in word)
            if len(positional) < 3:
                raise ValueError(f"subcircuit {self.name}: cannot read the card {card!r}")
            found.append((positional[0], positional[1:-1], positional[-1], parameters))
        return found


def split_card(card):
    """The words of a SPICE card, keeping quoted and braced expressions whole and 'name = value' as one word."""
    words, word, closing = [], "", []
    for character in card:
        if closing:
            word += character
            if character == closing[-1]:
                closing.pop()
            elif character in "{'" and not (character == "'" and closing[-1] == "'"):
                closing.append("}" if character == "{" else "'")
        elif character in "{'":
            word += character
            closing.append("}" if character == "{" else "'")
        elif character.isspace():
            if word:
                words.append(word)
            word = ""
        else:
            word += character
    if closing:
        raise ValueError(f"unbalanced quote or brace in {card!r}")
    if word:
        words.append(word)

    joined = []
    for word in words:
        if joined and (word.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += word
        else:
            joined.append(word)
    return joined


def read_subckts(paths):
    """{name: Subckt} of every .subckt in the files, in lower case. .include is not followed."""
    found = {}
    for path in paths:
        path, lines = _lines(path)
        cards, current = [], None
        for line_number, line in enumerate(lines, 1):
            text = line.strip()
            if not text or text.startswith("*"):
                continue
            if text.startswith("+"):
                if not cards:
                    raise SpiceFileError(path, line_number, "a continuation line with no card before it")
                cards[-1] = (cards[-1][0], cards[-1][1] + " " + text[1:].strip())
            else:
                cards.append((line_number, text))

        for line_number, card in cards:
            lowered = card.lower()
            words = split_card(lowered)
            if words[0] == ".subckt":
                if len(words) < 2:
                    raise SpiceFileError(path, line_number, "a .subckt with no name")
                if current:
                    raise SpiceFileError(path, line_number, f"subcircuit {words[1]} opens inside {current.name}")
                current = Subckt(words[1], [word for word in words[2:] if "=" not in word], [])
            elif words[0] == ".ends":
                if not current:
                    raise SpiceFileError(path, line_number, ".ends with no .subckt open")
                earlier = found.get(current.name)
                if earlier and (earlier.ports, earlier.cards) != (current.ports, current.cards):
                    raise SpiceFileError(path, line_number,
                                           f"subcircuit {current.name} is defined twice, differently")
                found.setdefault(current.name, current)
                current = None
            elif current:
                current.cards.append(lowered)
        if current:
            raise SpiceFileError(path, 0, f"subcircuit {current.name} has no .ends")
        if not any(card.lower().startswith(".subckt") for _, card in cards):
            raise SpiceFileError(path, 0, "holds no subcircuit")
    return found


# terminals of each primitive element, by its first letter
_TERMINALS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "f": 2, "h": 2, "w": 2,
              "e": 4, "g": 4, "s": 4, "m": 4, "q": 3, "j": 3, "z": 3, "k": 0}
GROUND = {"0", "gnd"}


class Instance(NamedTuple):
    """One card of a flattened netlist. path is the card's name behind the names of the subcircuit instances
    above it (xdut.xcore.xm1), as ngspice names it; nets are the top-level names of its terminals."""
    path: str
    model: str
    nets: tuple
    parameters: dict
    leaf: bool


def card_terminals(card):
    """(name, terminals, model, parameters) of one card. A subcircuit call lists all its nodes; a primitive the
    number its letter takes, and its first value after them as the model."""
    words = split_card(card)
    name = words[0]
    positional = [word for word in words if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    if name[0] == "x":
        if len(positional) < 3:
            raise ValueError(f"cannot read the card {card!r}")
        return name, positional[1:-1], positional[-1], parameters
    if name[0] not in _TERMINALS:
        raise ValueError(f"no known element letter in the card {card!r}")
    count = _TERMINALS[name[0]]
    if len(words) < count + 1:
        raise ValueError(f"the card {card!r} has fewer than {count} terminals")
    model = words[count + 1] if len(words) > count + 1 else ""
    return name, words[1:count + 1], model, {}


def flatten(cells, top, depth_limit=20):
    """Every card below the cards of top (a Subckt), subcircuit calls included, as Instances in netlist order.
    A call of a subcircuit that cells does not hold (a kit device) is a leaf."""
    found = []

    def expand(cell, prefix, nets, chain):
        if len(chain) > depth_limit:
            raise ValueError(f"subcircuits nest deeper than {depth_limit}: {' > '.join(chain)}")
        for card in cell.cards:
            if card.startswith("."):
                continue
            name, terminals, model, parameters = card_terminals(card)
            path = prefix + name
            mapped = tuple(net_name(node, prefix, nets) for node in terminals)
            inner = cells.get(model) if name[0] == "x" else None
            found.append(Instance(path, model, mapped, parameters, inner is None))
            if inner is None:
                continue
            if len(terminals) != len(inner.ports):
                raise ValueError(f"{path} connects {len(terminals)} nodes to the {len(inner.ports)} ports of "
                                 f"{inner.name}")
            expand(inner, path + ".", dict(zip(inner.ports, mapped)), chain + [inner.name])

    expand(top, "", {}, [top.name])
    paths = [instance.path for instance in found]
    if len(set(paths)) != len(paths):
        twice = sorted({path for path in paths if paths.count(path) > 1})
        raise ValueError(f"instances named twice: {', '.join(twice)}")
    return found


def net_name(node, prefix, ports):
    if node in GROUND:
        return "0"
    if node in ports:
        return ports[node]
    return prefix + node
