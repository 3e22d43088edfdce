import math
from pathlib import Path

import numpy as np
import pytest

from culvert import spice_io

CASES = Path(__file__).parent / "cases" / "spice_io"

# the cases' circuit: 1 kohm into 1 pF, driven at in
R = 1e3
C = 1e-12


def rc_output(frequency):
    return 1 / (1 + 2j * np.pi * frequency * R * C)


def source_current(frequency):
    return -1 / (R + 1 / (2j * np.pi * frequency * C))


# wrdata

def test_wrdata_real_pairs():
    time, values = spice_io.read_wrdata(CASES / "wrdata_tran.txt", ["v(in)", "v(out)"])
    assert len(time) == len(values["v(in)"]) == len(values["v(out)"]) == 62
    assert time[0] == 0 and time[-1] == pytest.approx(2e-9)
    at_1ns = np.argmin(abs(time - 1e-9))
    assert values["v(in)"][at_1ns] == pytest.approx(1.0)
    assert np.all(np.diff(values["v(out)"]) >= 0)
    assert values["v(out)"][at_1ns] == pytest.approx(math.exp(-1), abs=0.01)


def test_wrdata_complex_triples():
    frequency, values = spice_io.read_wrdata(CASES / "wrdata_ac.txt", ["v(out)", "i(v1)"], complex_values=True)
    assert frequency == pytest.approx([1e6, 50.5e6, 100e6])
    assert values["v(out)"] == pytest.approx(rc_output(frequency), rel=1e-8)
    assert values["i(v1)"] == pytest.approx(source_current(frequency), rel=1e-8)


def test_wrdata_named_columns():
    scale, frequency, values = spice_io.read_wrdata_named(CASES / "wrdata_named.txt")
    assert scale == "frequency"
    assert sorted(values) == ["onoise_r1", "onoise_spectrum"]
    thermal = math.sqrt(4 * 1.380649e-23 * 300.15 * R) * abs(rc_output(frequency))
    assert values["onoise_r1"] == pytest.approx(thermal, rel=1e-4)
    assert values["onoise_spectrum"] == pytest.approx(values["onoise_r1"])


@pytest.mark.parametrize("name", ["wrdata_tran_short_row.txt", "wrdata_tran_nan.txt", "wrdata_tran_header.txt",
                                  "wrdata_tran_scale.txt"])
def test_wrdata_garbled_raises(name):
    with pytest.raises(ValueError):
        spice_io.read_wrdata(CASES / name, ["v(in)", "v(out)"])


def test_wrdata_wrong_vector_count_raises():
    with pytest.raises(ValueError):
        spice_io.read_wrdata(CASES / "wrdata_tran.txt", ["v(out)"])
    with pytest.raises(ValueError):
        spice_io.read_wrdata(CASES / "wrdata_ac.txt", ["v(out)", "i(v1)"])


def test_wrdata_named_all_drops_the_repeated_scale():
    scale, frequency, values = spice_io.read_wrdata_named(CASES / "wrdata_named_all.txt")
    _, _, chosen = spice_io.read_wrdata_named(CASES / "wrdata_named.txt")
    assert scale == "frequency" and "frequency" not in values
    assert sorted(values) == ["inoise_spectrum", "onoise_r1", "onoise_r1_1overf", "onoise_r1_thermal",
                              "onoise_spectrum"]
    assert frequency == pytest.approx([1e6, 50.5e6, 100e6])
    assert values["onoise_r1"] == pytest.approx(chosen["onoise_r1"])
    assert values["onoise_r1_thermal"] == pytest.approx(values["onoise_r1"])


@pytest.mark.parametrize("name", ["wrdata_named_nan.txt", "wrdata_named_no_singlescale.txt", "wrdata_tran.txt"])
def test_wrdata_named_garbled_raises(name):
    with pytest.raises(ValueError):
        spice_io.read_wrdata_named(CASES / name)


# print tables

def test_print_table_over_pages_and_tables():
    columns = spice_io.read_print(CASES / "print_ac.txt")
    assert sorted(columns) == ["frequency", "i(v1)", "v(out)"]
    frequency = columns["frequency"]
    assert len(frequency) == 60
    assert frequency[0] == pytest.approx(1e6) and frequency[-1] == pytest.approx(100e6)
    assert np.all(np.diff(frequency) > 0)
    assert columns["v(out)"] == pytest.approx(rc_output(frequency), rel=1e-8)
    assert columns["i(v1)"] == pytest.approx(source_current(frequency), rel=1e-8)


@pytest.mark.parametrize("name", ["print_ac_half_complex.txt", "print_ac_stray.txt", "print_ac_nan.txt",
                                  "print_ac_gap.txt", "print_ac_cut.txt", "values.txt"])
def test_print_garbled_raises(name):
    with pytest.raises(ValueError):
        spice_io.read_print(CASES / name)


# name = number

def test_values():
    assert spice_io.read_values(CASES / "values.txt") == {"rc_ns": pytest.approx(1.0), "half": pytest.approx(0.5)}


@pytest.mark.parametrize("name", ["values_no_equals.txt", "values_nan.txt", "values_empty.txt", "wrdata_tran.txt"])
def test_values_garbled_raises(name):
    with pytest.raises(ValueError):
        spice_io.read_values(CASES / name)


# subcircuits

def test_subcircuits_with_continuations_and_expressions():
    cells = spice_io.read_subckts([CASES / "netlist.spice"])
    assert sorted(cells) == ["divider", "stage"]
    assert cells["divider"].ports == ["top", "bottom", "out"]
    assert cells["stage"].ports == ["in", "out", "vdd", "vss"]
    instances = {name: (nodes, model, parameters) for name, nodes, model, parameters in cells["stage"].instances()}
    assert instances["xd"] == (["vdd", "vss", "mid"], "divider", {"w": "2"})
    nodes, model, parameters = instances["xm1"]
    assert nodes == ["out", "mid", "vss", "vss"] and model == "sky130_fd_pr__nfet_01v8"
    assert parameters["ad"] == "'int((nf+1)/2) * w/nf * 0.29'"
    assert parameters["as"] == "'int((nf+2)/2) * w/nf * 0.29'"
    assert parameters["m"] == "1"
    assert [name for name, *_ in cells["divider"].instances()] == ["r1", "r2"]


def test_split_card_keeps_expressions_whole():
    words = spice_io.split_card("r2 out bottom {10k * 2} tc = 0.1")
    assert words == ["r2", "out", "bottom", "{10k * 2}", "tc=0.1"]
    with pytest.raises(ValueError):
        spice_io.split_card("r2 out bottom {10k * 2")


@pytest.mark.parametrize("name", ["netlist_twice.spice", "netlist_quote.spice", "netlist_continuation.spice",
                                  "values.txt"])
def test_garbled_netlist_raises(name):
    with pytest.raises(ValueError):
        spice_io.read_subckts([CASES / name])


def test_same_subcircuit_from_two_files_is_read_once():
    cells = spice_io.read_subckts([CASES / "netlist.spice", CASES / "netlist.spice"])
    assert sorted(cells) == ["divider", "stage"]


# missing files

@pytest.mark.parametrize("reader", [
    lambda path: spice_io.read_wrdata(path, ["v(out)"]),
    spice_io.read_wrdata_named,
    spice_io.read_print,
    spice_io.read_values,
    lambda path: spice_io.read_subckts([path]),
])
def test_missing_file_raises(reader):
    with pytest.raises(FileNotFoundError):
        reader(CASES / "no_such_file.txt")
