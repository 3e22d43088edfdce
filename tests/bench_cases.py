import os
from pathlib import Path

from culvert import bench, netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "noise_bench"

SCHEMATIC = ["schematic_core.spice", "standin_bias_mux.spice"]
EXTRACTED = ["extracted_core.spice", "standin_bias_mux.spice"]

# the bias block on transistors, as xschem writes it and flat as Magic extracts it
BIAS_SCHEMATIC = ["schematic_core.spice", "schematic_bias.spice", "standin_mux.spice"]
BIAS_EXTRACTED = ["schematic_core.spice", "extracted_bias.spice", "standin_mux.spice"]
ALL_EXTRACTED = ["extracted_core.spice", "extracted_bias.spice", "standin_mux.spice"]

# the quadrature mixer from its leaves, and flat as Magic extracts its drawn core
QUADRATURE = ["schematic_core.spice", "quadrature_core.spice", "standin_bias_mux.spice"]
QUADRATURE_EXTRACTED = ["extracted_core_iq.spice", "standin_bias_mux.spice"]


def write_netlist(folder, names, edit=None):
    """One netlist from case files, as $SIGNOFF_NETLIST holds every cell in one file."""
    text = "\n".join((CASES / name).read_text() for name in names)
    path = folder / "netlist.spice"
    path.write_text(edit(text) if edit else text)
    return path


def reverse_fingers(text):
    """Lists every switch finger of a flat case with source and drain the other way round."""
    swapped = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
    lines = []
    for line in text.split("\n"):
        words = line.split()
        if len(words) > 5 and words[5] == netlist.SWITCH_MODEL and len(set(words[1:5])) > 1:
            words[1], words[3] = words[3], words[1]
            words[6:] = [swapped.get(word.split("=")[0], word.split("=")[0]) + "=" + word.split("=")[1]
                         for word in words[6:]]
        lines.append(" ".join(words))
    return "\n".join(lines)


def switches_of(folder, names, edit=None, mixer=bench.SINGLE):
    cells = bench.read_cells(mixer, write_netlist(folder, names, edit))
    return cells, netlist.Switches(mixer, cells)


def typical_header(folder, models=("models_fet", "models_resistors", "models_capacitors")):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    combined = kit / "libs.tech" / "combined"
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {combined}/continuous/{name}.spice" for name in
              ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", *models)]
    # the fixed-width resistors that Magic writes (res_high_po_1p41)
    lines += [f".include {combined}/rescap/sky130_fd_pr__model__res.model.spice"]
    lines += [".temp 27", ".param vdd=1.8"]
    header = folder / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    return header


def corner_on(folder, monkeypatch, path):
    settings = {"HEADER": typical_header(folder), "NETLIST": path, "DIR": folder / "run", "CORNER": "tt",
                "VDD": "1.8", "TEMP": "27"}
    for name, value in settings.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    return bench.Corner("noise")


def standin_tail():
    cells = bench.read_cells(bench.SINGLE, CASES / "cells.spice")
    return netlist.core_ports(bench.SINGLE, cells, netlist.bench_instances(bench.SINGLE, cells))[1]["x"]
