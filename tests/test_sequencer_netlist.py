import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sequencer_netlist"
_spec = importlib.util.spec_from_file_location("verilog_to_spice", ROOT / "flow" / "verilog_to_spice.py")
verilog_to_spice = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(verilog_to_spice)

PORTS = ["clk", "en", "out[0]", "out[1]"]


def lines(text):
    return [line.split() for line in text.splitlines()]


def test_writes_each_gate_with_its_pins_in_the_kit_order():
    text = verilog_to_spice.convert(CASES / "gates.v", PORTS)
    cards = lines(text)
    assert [".subckt", "standin", "vdd", "vss", "clk", "en", "out_0", "out_1"] in cards
    assert ["xcount_0__dff_pn0_", "clk", "_1_", "tie", "vss", "vss", "vdd", "vdd", "count_0",
            "sky130_fd_sc_hd__dfrtp_1"] in cards
    assert ["x_7_", "en", "count_0", "vss", "vss", "vdd", "vdd", "out_0", "sky130_fd_sc_hd__and2_1"] in cards
    assert ["x_5_", "vss", "vss", "vdd", "vdd", "tie", "unused__5__lo", "sky130_fd_sc_hd__conb_1"] in cards


def test_copies_each_used_kit_cell_once():
    text = verilog_to_spice.convert(CASES / "gates.v", PORTS)
    for cell in ("conb_1", "dfrtp_1", "inv_1", "and2_1", "nor2_1"):
        assert text.count(f".subckt sky130_fd_sc_hd__{cell} ") == 1
    assert ".subckt sky130_fd_sc_hd__or2_1 " not in text


def test_follows_the_port_order_given():
    text = verilog_to_spice.convert(CASES / "gates.v", ["out[1]", "out[0]", "en", "clk"])
    assert [".subckt", "standin", "vdd", "vss", "out_1", "out_0", "en", "clk"] in lines(text)


@pytest.mark.parametrize("case", ["constant.v", "open_input.v", "unknown_cell.v", "name_clash.v"])
def test_a_netlist_that_cannot_be_simulated_as_written_fails(case):
    with pytest.raises(verilog_to_spice.NetlistError):
        verilog_to_spice.convert(CASES / case, PORTS)


def test_ports_that_differ_from_the_module_fail():
    with pytest.raises(verilog_to_spice.NetlistError):
        verilog_to_spice.convert(CASES / "gates.v", ["clk", "en", "out[0]"])


def test_takes_the_subcircuit_name_given():
    text = verilog_to_spice.convert(CASES / "gates.v", PORTS, subcircuit="standin_iq")
    assert [".subckt", "standin_iq", "vdd", "vss", "clk", "en", "out_0", "out_1"] in lines(text)
    assert [".ends", "standin_iq"] in lines(text)
    assert "standin " not in text
