import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).absolute().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
XSCHEMRC = KIT / "libs.tech" / "xschem" / "xschemrc"
LEAVES = ["culvert_transconductor", "culvert_switches", "culvert_switches_iq", "culvert_loads", "culvert_loads_iq",
          "culvert_bias", "culvert_test_mux"]
TOPS = ["culvert_mixer", "culvert_mixer_iq"]
PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{[^}]*\bname=(\w+)", re.M)
SCHEMATIC_PIN = re.compile(r"^C \{devices/(?:ipin|opin|iopin)\.sym\}.*\blab=(\w+)", re.M)
HEADER = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]


def subckt_ports(path, cell):
    found = re.search(rf"^\.subckt {cell}\s(.*(?:\n\+.*)*)", Path(path).read_text(), re.M | re.I)
    assert found, f"{path} has no .subckt {cell}"
    return found.group(1).replace("\n+", " ").split()


def ports(cell):
    if cell in TOPS:
        return subckt_ports(ROOT / "spice" / f"{cell}.spice", cell)
    return subckt_ports(ROOT / "build" / "xschem" / f"{cell}.spice", cell)


def schematic_pins(path):
    return SCHEMATIC_PIN.findall(Path(path).read_text())


def symbol_pins(path):
    return {name: ((float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2)
            for x1, y1, x2, y2, name in PIN.findall(path.read_text())}


def netlist(schematic, folder):
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    log = folder / "xschem.log"
    command = ["xschem", "-n", "-s", "-q", "-x", "-l", str(log), "--rcfile", str(XSCHEMRC),
               "--tcl", "set top_is_subckt 1; set undo_type memory", "-o", str(folder), str(schematic)]
    done = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    output = folder / f"{schematic.stem}.spice"
    # xschem exits with 10 on an error, such as a symbol pin that its schematic lacks
    assert done.returncode == 0 and output.exists(), \
        f"xschem exited with {done.returncode}\n{log.read_text() if log.exists() else done.stdout + done.stderr}"
    return output.read_text()


def top_calls(text):
    text = text.replace("\n+", " ")
    body = text.split(".subckt symbols", 1)[1].split("\n.ends", 1)[0]
    return {words[0]: words[1:] for words in (line.split() for line in body.splitlines()[1:]) if words}


def check(symbols, folder):
    """Places one instance of every cell's symbol, each pin on a net named after it, and returns the
    cells whose netlisted instance differs from the cell's .subckt."""
    problems = {}
    lines = list(HEADER)
    placed = []
    for index, cell in enumerate(LEAVES + TOPS):
        symbol = symbols / f"{cell}.sym"
        if not symbol.exists():
            problems[cell] = "no symbol"
            continue
        offset = 1000 * index
        lines.append(f"C {{{symbol}}} {offset} 0 0 0 {{name=x{index}}}")
        for pin, (x, y) in symbol_pins(symbol).items():
            label = f"name=l{index}_{pin} lab=n{index}_{pin}"
            lines.append(f"C {{devices/lab_pin.sym}} {offset + x:g} {y:g} 0 0 {{{label}}}")
        placed.append((index, cell))
    schematic = folder / "symbols.sch"
    schematic.write_text("\n".join(lines) + "\n")

    text = netlist(schematic, folder)
    calls = top_calls(text)
    for index, cell in placed:
        expected = [f"n{index}_{port}" for port in ports(cell)] + [cell]
        found = calls.get(f"x{index}")
        if found != expected:
            problems[cell] = f"instance reads {found}, expected {expected}"
        elif cell in TOPS and re.search(rf"^\.subckt {cell}\s", text, re.M | re.I):
            problems[cell] = "writes a .subckt of its own over the hand SPICE"
    return problems


def copy_of_symbols(folder):
    copy = folder / "xschem"
    copy.mkdir()
    for path in (ROOT / "xschem").iterdir():
        if path.suffix in (".sym", ".sch"):
            shutil.copy(path, copy)
    return copy


def swap_pins(path, first, second):
    text = path.read_text()
    assert f"name={first} " in text and f"name={second} " in text
    text = text.replace(f"name={first} ", "name=swapped ").replace(f"name={second} ", f"name={first} ")
    path.write_text(text.replace("name=swapped ", f"name={second} "))


# the project's symbols

def test_every_symbol_calls_its_cell_with_the_ports_in_order(tmp_path):
    assert check(ROOT / "xschem", tmp_path) == {}


@pytest.mark.parametrize("cell", LEAVES)
def test_built_netlists_keep_the_schematic_pin_order(cell):
    # xschem takes a .subckt's port order from the symbol beside the schematic, so a symbol with its pins
    # out of order would reorder the built netlist as well; the schematic's own pin order is the reference
    pins = schematic_pins(ROOT / "xschem" / f"{cell}.sch")
    assert pins and ports(cell) == pins


@pytest.mark.parametrize("cell", TOPS)
def test_top_symbols_have_no_schematic(cell):
    assert not (ROOT / "xschem" / f"{cell}.sch").exists()
    assert "default_schematic=ignore" in (ROOT / "xschem" / f"{cell}.sym").read_text()


# broken copies

@pytest.mark.parametrize("cell, first, second", [
    ("culvert_test_mux", "if_p", "if_n"),
    ("culvert_switches", "lo_p", "x"),
    ("culvert_mixer_iq", "lo_i_p", "lo_q_p"),
])
def test_swapped_pins_are_caught(tmp_path, cell, first, second):
    symbols = copy_of_symbols(tmp_path)
    swap_pins(symbols / f"{cell}.sym", first, second)
    problems = check(symbols, tmp_path)
    assert list(problems) == [cell]
    assert "instance reads" in problems[cell]


def test_missing_symbol_is_caught(tmp_path):
    symbols = copy_of_symbols(tmp_path)
    (symbols / "culvert_bias.sym").unlink()
    assert check(symbols, tmp_path) == {"culvert_bias": "no symbol"}


def test_top_symbol_with_a_definition_is_caught(tmp_path):
    symbols = copy_of_symbols(tmp_path)
    path = symbols / "culvert_mixer.sym"
    path.write_text(path.read_text().replace("default_schematic=ignore\n", ""))
    assert list(check(symbols, tmp_path)) == ["culvert_mixer"]


def test_leaf_without_its_ports_fails(tmp_path):
    symbols = copy_of_symbols(tmp_path)
    path = symbols / "culvert_loads.sym"
    path.write_text(re.sub(r"^B 5 .*name=if_n .*\n", "", path.read_text(), flags=re.M))
    with pytest.raises(AssertionError, match="exited with 10"):
        check(symbols, tmp_path)


def test_swapped_leaf_symbol_reorders_its_own_netlist(tmp_path):
    symbols = copy_of_symbols(tmp_path)
    swap_pins(symbols / "culvert_loads.sym", "if_p", "if_n")
    netlist(symbols / "culvert_loads.sch", tmp_path)
    assert subckt_ports(tmp_path / "culvert_loads.spice", "culvert_loads") == ["vdd", "if_n", "if_p", "vss"]
    assert schematic_pins(symbols / "culvert_loads.sch") == ["vdd", "if_p", "if_n", "vss"]
