#!/usr/bin/env python3
"""Writes a routed gate netlist of sky130_fd_sc_hd cells as a SPICE subcircuit, followed by the kit's own
SPICE of each cell that it uses."""

import argparse
import os
import re
import sys
from pathlib import Path

KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / \
    "spice" / "sky130_fd_sc_hd.spice"
CELL_PREFIX = "sky130_fd_sc_hd__"
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET = rf"{IDENTIFIER}(?:\s*\[\d+\])?"


class NetlistError(Exception):
    pass


def plain(name):
    """A Verilog name without its escape, with bus bits written as name[index]."""
    name = re.sub(r"\s+", "", name)
    return name[1:] if name.startswith("\\") else name


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", plain(name).replace("[", "_").replace("]", "")).lower()


def read_kit_cells(path):
    """{cell: (ports, text)} of every subcircuit in the kit's SPICE."""
    cells, current = {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"] or words[:1] == [".SUBCKT"]:
            current = (words[1], words[2:], [line])
        elif current:
            current[2].append(line)
            if words[:1] in ([".ends"], [".ENDS"]):
                cells[current[0]] = (current[1], "\n".join(current[2]))
                current = None
    if not cells:
        raise NetlistError(f"no subcircuit in {path}")
    return cells


def read_module(text):
    """(name, {port: width or None}, [(cell, instance, {pin: net or None})]) of a flat structural module."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    modules = re.findall(r"\bmodule\s+(\S+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if len(modules) != 1:
        raise NetlistError(f"{len(modules)} modules in the netlist, not 1")
    name, _, body = modules[0]

    ports, instances = {}, []
    for statement in (part.strip() for part in body.split(";")):
        if not statement:
            continue
        declaration = re.fullmatch(r"(input|output|inout|wire)\s*(?:\[(\d+):(\d+)\])?\s*(.+)", statement, re.S)
        if declaration:
            kind, high, low, names = declaration.groups()
            for port in (plain(part) for part in names.split(",")):
                if kind == "inout":
                    raise NetlistError(f"inout port {port} is not handled")
                if kind != "wire":
                    if high is not None and int(low) != 0:
                        raise NetlistError(f"bus {port} does not start at bit 0")
                    ports[port] = None if high is None else int(high) + 1
            continue
        instance = re.fullmatch(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", statement, re.S)
        if not instance:
            raise NetlistError(f"statement not understood: {' '.join(statement.split())[:120]}")
        cell, label, connections = instance.groups()
        pins = {}
        for pin, net in re.findall(r"\.\s*(\w+)\s*\(\s*([^()]*?)\s*\)", connections):
            if net and not re.fullmatch(NET, net):
                raise NetlistError(f"{plain(label)}.{pin} is tied to '{net}', not to a net; "
                                   "constants must come from tie cells")
            pins[pin] = net or None
        instances.append((cell, plain(label), pins))
    return name, ports, instances


def convert(verilog, order, kit_spice=KIT_SPICE, subcircuit=None):
    name, ports, instances = read_module(Path(verilog).read_text())
    name = subcircuit or name
    expanded = [port if width is None else f"{port}[{index}]"
                for port, width in ports.items() for index in range(width or 1)]
    if sorted(order) != sorted(expanded):
        raise NetlistError(f"ports {' '.join(order)} differ from the module's {' '.join(expanded)}")
    kit = read_kit_cells(Path(kit_spice))

    names = {}

    def net(verilog_name):
        spice = spice_name(verilog_name)
        if names.setdefault(spice, plain(verilog_name)) != plain(verilog_name):
            raise NetlistError(f"nets {names[spice]} and {plain(verilog_name)} both become {spice}")
        return spice

    for supply in ("vdd", "vss"):
        names[supply] = supply
    port_nets = [net(port) for port in order]

    lines, used = [], {}
    for cell, label, pins in instances:
        if not cell.startswith(CELL_PREFIX) or cell not in kit:
            raise NetlistError(f"{label} is a {cell}, which is not a cell of the kit's SPICE")
        cell_ports, text = kit[cell]
        used[cell] = text
        unknown = set(pins) - set(cell_ports)
        if unknown:
            raise NetlistError(f"{label} connects {', '.join(sorted(unknown))}, which {cell} does not have")
        nodes = []
        for pin in cell_ports:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pins.get(pin):
                nodes.append(net(pins[pin]))
            elif pin in ("X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM"):
                nodes.append(net(f"unused_{label}_{pin}"))
            else:
                raise NetlistError(f"input {pin} of {label} ({cell}) is left open")
        lines.append(f"x{spice_name(label)} {' '.join(nodes)} {cell}")

    instance_names = [line.split()[0] for line in lines]
    if len(set(instance_names)) != len(instance_names):
        raise NetlistError("two instances have the same SPICE name")

    return "\n".join([
        f"* {name}: gate netlist of {Path(verilog).name}, generated by flow/verilog_to_spice.py; do not edit",
        f".subckt {name} vdd vss {' '.join(port_nets)}",
        *lines,
        f".ends {name}",
        "",
        "* kit cells used above, from the sky130_fd_sc_hd SPICE",
        *(used[cell] for cell in sorted(used)),
        "",
    ])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", type=Path)
    parser.add_argument("spice", type=Path)
    parser.add_argument("--ports", required=True, help="port order of the subcircuit after vdd and vss")
    parser.add_argument("--name", help="subcircuit name, the module's unless given")
    arguments = parser.parse_args()
    try:
        text = convert(arguments.verilog, arguments.ports.split(), subcircuit=arguments.name)
    except (NetlistError, OSError) as error:
        print(f"error: {error}")
        return 1
    arguments.spice.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
