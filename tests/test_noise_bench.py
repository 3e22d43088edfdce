import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from culvert import spice_io

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "noise_bench"
_spec = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches" / "noise.py")
noise_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(noise_bench)

SCHEMATIC = ["schematic_core.spice", "standin_bias_mux.spice"]
EXTRACTED = ["extracted_core.spice", "standin_bias_mux.spice"]

# the bias block on transistors, as xschem writes it and flat as Magic extracts it
BIAS_SCHEMATIC = ["schematic_core.spice", "schematic_bias.spice", "standin_mux.spice"]
BIAS_EXTRACTED = ["schematic_core.spice", "extracted_bias.spice", "standin_mux.spice"]
ALL_EXTRACTED = ["extracted_core.spice", "extracted_bias.spice", "standin_mux.spice"]


def netlist(folder, names, edit=None):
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
        if len(words) > 5 and words[5] == noise_bench.SWITCH_MODEL and len(set(words[1:5])) > 1:
            words[1], words[3] = words[3], words[1]
            words[6:] = [swapped.get(word.split("=")[0], word.split("=")[0]) + "=" + word.split("=")[1]
                         for word in words[6:]]
        lines.append(" ".join(words))
    return "\n".join(lines)


def switches_of(folder, names, edit=None):
    cells = noise_bench.read_cells(netlist(folder, names, edit))
    return cells, noise_bench.Switches(cells)


# finding the pair

def test_schematic_pair_resolves_to_hierarchical_names(tmp_path):
    _, switches = switches_of(tmp_path, SCHEMATIC)
    assert switches.gate == ["xdut.xcore.xsw.gp", "xdut.xcore.xsw.gn"]
    assert switches.drain == ["if_p", "if_n"]
    assert switches.tail == "xdut.x"
    assert switches.body == "0"
    assert [[finger.path for finger in side] for side in switches.sides] == [
        ["xdut.xcore.xsw.xm1", "xdut.xcore.xsw.xm3"], ["xdut.xcore.xsw.xm2", "xdut.xcore.xsw.xm4"]]


@pytest.mark.parametrize("edit", [None, reverse_fingers], ids=["as_extracted", "fingers_reversed"])
def test_extracted_pair_resolves_to_flat_names(tmp_path, edit):
    _, switches = switches_of(tmp_path, EXTRACTED, edit)
    assert switches.gate == ["xdut.xcore.xsw_gp", "xdut.xcore.xsw_gn"]
    assert switches.drain == ["if_p", "if_n"]
    assert switches.tail == "xdut.x"
    assert switches.body == "0"
    assert [[finger.path for finger in side] for side in switches.sides] == [
        ["xdut.xcore.x10", "xdut.xcore.x11"], ["xdut.xcore.x12", "xdut.xcore.x13"]]
    assert "xdut.xcore.x0" not in switches.paths


@pytest.mark.parametrize("edit", [None, reverse_fingers], ids=["as_extracted", "fingers_reversed"])
def test_fingers_are_turned_drain_to_the_if_side(tmp_path, edit):
    _, switches = switches_of(tmp_path, EXTRACTED, edit)
    for drain, gate, side in zip(switches.drain, switches.gate, switches.sides):
        for finger in side:
            assert finger.nets == (drain, gate, "xdut.x", "0")
            assert (finger.parameters["ad"], finger.parameters["as"]) == ("1.45", "2.9")
            assert (finger.parameters["pd"], finger.parameters["ps"]) == ("10.58", "20.58")


def test_device_lines_put_every_finger_drain_first(tmp_path):
    _, switches = switches_of(tmp_path, EXTRACTED)
    lines = noise_bench.device_lines(switches.sides[0], "d1", "g", "0", "b")
    assert [line.split()[:6] for line in lines] == [
        ["xxdut_xcore_x10_d1", "d1", "g", "0", "b", noise_bench.SWITCH_MODEL],
        ["xxdut_xcore_x11_d1", "d1", "g", "0", "b", noise_bench.SWITCH_MODEL]]
    assert all("ad=1.45" in line and "as=2.9" in line for line in lines)


@pytest.mark.parametrize("case, message", [
    ("extracted_one_side.spice", "joins the tail xdut.x to if_n"),
    ("extracted_two_gates.spice", "gates on 2 nets"),
    ("extracted_off_tail.spice", "not to the tail"),
])
def test_garbled_pair_is_refused(tmp_path, case, message):
    with pytest.raises(noise_bench.BenchError, match=message):
        switches_of(tmp_path, [case, "standin_bias_mux.spice"])


def test_pair_with_both_sides_on_one_gate_is_refused(tmp_path):
    with pytest.raises(noise_bench.BenchError, match="both switch sides"):
        switches_of(tmp_path, EXTRACTED, lambda text: text.replace("xsw_gn", "xsw_gp"))


def test_missing_cell_is_refused(tmp_path):
    with pytest.raises(noise_bench.BenchError, match="culvert_bias, which is neither a cell nor a kit device"):
        switches_of(tmp_path, ["extracted_core.spice"])


def test_unclosed_subcircuit_is_refused(tmp_path):
    with pytest.raises(ValueError):
        switches_of(tmp_path, ["switches_unclosed.spice"])


def test_hand_levels_leave_out_an_extracted_core(tmp_path, monkeypatch):
    for name, case, expected in (("schematic", SCHEMATIC, ["culvert_core", "culvert_mixer"]),
                                 ("extracted", EXTRACTED, ["culvert_mixer"])):
        folder = tmp_path / name
        folder.mkdir()
        levels = noise_bench.hand_levels(corner_on(folder, monkeypatch, netlist(folder, case)))
        assert sorted(spice_io.read_subckts([levels])) == expected
        assert ".include" not in levels.read_text()


# grouping the noise generators

EXPECTED_TERMS = {
    "schematic": {
        "xdut.xcore.xsw.xm1": "switch", "xdut.xcore.xsw.xm4": "switch",
        "xdut.xcore.xsw.xrlop": "gate", "xdut.xcore.xsw.xccn": "gate",
        "xdut.xcore.xload.xrlp": "loads", "xdut.xcore.xload.xrln": "loads",
        "xdut.xcore.xgm.xm3": "transconductor", "xdut.xcore.xgm.xrg": "transconductor",
    },
    "extracted": {
        "xdut.xcore.x10": "switch", "xdut.xcore.x11": "switch", "xdut.xcore.x12": "switch",
        "xdut.xcore.x13": "switch",
        "xdut.xcore.x8": "gate", "xdut.xcore.x9": "gate", "xdut.xcore.x6": "gate",
        "xdut.xcore.x14": "loads", "xdut.xcore.x15": "loads",
        "xdut.xcore.x3": "transconductor", "xdut.xcore.x2": "transconductor",
        "xdut.xcore.x0": "transconductor", "xdut.xcore.c0": "transconductor",
    },
}
BENCH_TERMS = {
    "xlo.rlop": "gate", "xlo.rlon": "gate", "xif.rif": "if_model", "xrf.rsrc": "source",
    "xrf.rcoil": "transconductor", "rsel0": "transconductor", "xnominal.xrsense1": "transconductor",
    "xiref.xrsense1": "transconductor", "xdut.xmux.xmp1": "transconductor", "xdut.xmux.xmn2": "transconductor",
    "xdut.xbias.xrb1": "bias",
}


@pytest.mark.parametrize("name, case, edit", [
    ("schematic", SCHEMATIC, None),
    ("extracted", EXTRACTED, None),
    ("extracted", EXTRACTED, reverse_fingers),
], ids=["schematic", "extracted", "extracted_fingers_reversed"])
def test_devices_fall_into_their_terms_by_their_nets(tmp_path, name, case, edit):
    cells, switches = switches_of(tmp_path, case, edit)
    terms = noise_bench.device_terms(cells, switches, noise_bench.tail_parts(switches))
    for path, term in {**EXPECTED_TERMS[name], **BENCH_TERMS}.items():
        assert terms[path] == term, path
    counts = {term: list(terms.values()).count(term) for term in set(terms.values())}
    assert counts["switch"] == 4
    assert counts["loads"] == 2
    assert counts["if_model"] == 3
    assert counts["source"] == 1


@pytest.mark.parametrize("generator, device", [
    ("onoise.m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8_lvt", "xdut.xcore.x1"),
    ("onoise.m.xdut.xcore.x10.msky130_fd_pr__nfet_01v8_lvt", "xdut.xcore.x10"),
    ("onoise_r.xdut.xcore.x9.rbody", "xdut.xcore.x9"),
    ("onoise.m.xdut.xcore.xsw.xm1.msky130_fd_pr__nfet_01v8_lvt", "xdut.xcore.xsw.xm1"),
    ("onoise_r.xrf.rsrc", "xrf.rsrc"),
    ("onoise_rsel0", "rsel0"),
])
def test_generators_find_their_device(generator, device):
    paths = {"xdut.xcore.x1", "xdut.xcore.x10", "xdut.xcore.x9", "xdut.xcore.xsw.xm1", "xrf.rsrc", "rsel0",
             "rsel1"}
    assert noise_bench.generator_device(generator, paths) == device


@pytest.mark.parametrize("generator", ["onoise.m.xdut.xcore.x7.msky130_fd_pr__nfet_01v8", "onoise_rsel9"])
def test_generator_of_no_device_is_refused(generator):
    with pytest.raises(noise_bench.BenchError):
        noise_bench.generator_device(generator, {"xdut.xcore.x1", "rsel0"})


def test_noise_generators_are_counted_once_each():
    values = {
        "frequency": np.array([1e6]),
        "inoise_spectrum": np.array([9.0]),
        "onoise_spectrum": np.array([6.0]),
        "onoise.m.xdut.xcore.xsw.xm1.msky130_fd_pr__nfet_01v8_lvt": np.array([3.0]),
        "onoise.m.xdut.xcore.xsw.xm1.msky130_fd_pr__nfet_01v8_lvt.id": np.array([2.0]),
        "onoise.m.xdut.xcore.xsw.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf": np.array([1.0]),
        "onoise_r.xrf.rsrc": np.array([1.0]),
        "onoise_r.xdut.xcore.xload.xrlp.rbody": np.array([2.0]),
        "onoise_r.xdut.xcore.xload.xrlp.rbody_thermal": np.array([2.0]),
    }
    found = noise_bench.contributions(values)
    assert sorted(found) == ["onoise.m.xdut.xcore.xsw.xm1.msky130_fd_pr__nfet_01v8_lvt",
                             "onoise_r.xdut.xcore.xload.xrlp.rbody", "onoise_r.xrf.rsrc"]
    assert sum(found.values())[0] == values["onoise_spectrum"][0]


# bias window

@pytest.mark.parametrize("iref_ua, nominal_ua", [(10.0, 10.0), (12.9, 10.0), (7.1, 10.0), (13.74, 13.44)])
def test_bias_within_its_window_passes(iref_ua, nominal_ua):
    noise_bench.check_bias(iref_ua, nominal_ua, "a test")


@pytest.mark.parametrize("iref_ua, nominal_ua", [(13.1, 10.0), (6.9, 10.0), (0.0, 10.0), (math.nan, 10.0),
                                                  (10.0, 0.0)])
def test_bias_outside_its_window_fails(iref_ua, nominal_ua):
    with pytest.raises(noise_bench.BenchError):
        noise_bench.check_bias(iref_ua, nominal_ua, "a test")


# truncation of the tail solution

def test_truncation_check_passes_a_smooth_pair():
    theta = 2 * np.pi * np.arange(noise_bench.SAMPLES) / noise_bench.SAMPLES
    share = (1 + np.tanh(4 * np.cos(theta))) / 2
    gm1, gm2 = 2e-3 * np.sqrt(share), 2e-3 * np.sqrt(1 - share)
    result = noise_bench.lptv.periodic(gm1, gm2, 120e-15, noise_bench.F_LO, noise_bench.F_IF, noise_bench.ORDERS)
    noise_bench.check_truncation(gm1, gm2, 120e-15, result)


def test_truncation_check_refuses_a_step():
    # a step's harmonics fall as 1/n, so beta_eff still moves when the harmonics are doubled
    on = np.arange(noise_bench.SAMPLES) < noise_bench.SAMPLES // 2
    gm1, gm2 = np.where(on, 2e-3, 1e-9), np.where(on, 1e-9, 2e-3)
    result = noise_bench.lptv.periodic(gm1, gm2, 0.0, noise_bench.F_LO, noise_bench.F_IF, noise_bench.ORDERS)
    with pytest.raises(noise_bench.BenchError, match="beta_eff moves"):
        noise_bench.check_truncation(gm1, gm2, 0.0, result)


# simulations at tt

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
    return noise_bench.Corner()


@pytest.fixture
def standin_corner(tmp_path, monkeypatch):
    return corner_on(tmp_path, monkeypatch, CASES / "cells.spice")


def standin_tail():
    cells = noise_bench.read_cells(CASES / "cells.spice")
    return noise_bench.core_ports(cells, noise_bench.bench_instances(cells))[1]["x"]


def test_tail_probe_reads_the_standin_capacitance(standin_corner):
    assert standin_tail() == "xdut.x"
    assert noise_bench.tail_capacitance(standin_corner, standin_tail()) == pytest.approx(100e-15, abs=0.5e-15)


def test_known_50_ff_at_the_tail_raises_the_reading_by_50_ff(standin_corner):
    plain = noise_bench.tail_capacitance(standin_corner, standin_tail())
    added = noise_bench.tail_capacitance(standin_corner, standin_tail(), 50e-15)
    assert added - plain == pytest.approx(50e-15, abs=2e-15)
    assert (standin_corner.folder / "cp_check.sp").read_text().count("cknown") == 1


def tail_tables(folder, monkeypatch, case):
    folder.mkdir()
    corner = corner_on(folder, monkeypatch, netlist(folder, case))
    cells = noise_bench.read_cells(corner.netlist)
    switches = noise_bench.Switches(cells)
    runs = [("tail", "v(tail_current)", "lower"), ("output", "v(if_current)", "if")]
    return noise_bench.noise_tables(corner, cells, switches, "tail_noise", "a test", noise_bench.tail_parts(switches),
                                    runs)


def test_flat_and_hierarchical_core_give_the_same_terms(tmp_path, monkeypatch):
    schematic = tail_tables(tmp_path / "schematic", monkeypatch, SCHEMATIC)
    extracted = tail_tables(tmp_path / "extracted", monkeypatch, EXTRACTED)
    terms = {"transconductor", "switch", "gate", "loads", "if_model", "source", "bias"}
    assert {term for _, term in schematic} == terms
    assert sorted(extracted) == sorted(schematic)
    for key, (frequency, density) in schematic.items():
        assert np.array_equal(extracted[key][0], frequency)
        assert extracted[key][1] == pytest.approx(density, rel=1e-3, abs=0), key
    assert np.all(schematic[("tail", "switch")][1] > 0)
    assert np.all(schematic[("output", "loads")][1] > 0)


def run_bench(tmp_path, **settings):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update({f"SIGNOFF_{name}": str(value) for name, value in settings.items()})
    return subprocess.run([sys.executable, str(ROOT / "benches" / "noise.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_bench_without_its_settings_exits_non_zero(tmp_path):
    done = run_bench(tmp_path, DIR=tmp_path, CORNER="tt", VDD="1.8", TEMP="27")
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr
    assert done.stdout == ""


def test_bench_exits_non_zero_when_ngspice_fails(tmp_path):
    header = typical_header(tmp_path, models=("models_resistors", "models_capacitors"))
    done = run_bench(tmp_path, HEADER=header, NETLIST=netlist(tmp_path, EXTRACTED), DIR=tmp_path / "run",
                     CORNER="tt", VDD="1.8", TEMP="27")
    assert done.returncode != 0
    assert "ngspice failed" in done.stderr
    assert "nf_ssb_db" not in done.stdout


def test_bench_on_a_garbled_pair_exits_non_zero_before_simulating(tmp_path):
    done = run_bench(tmp_path, HEADER=typical_header(tmp_path),
                     NETLIST=netlist(tmp_path, ["extracted_two_gates.spice", "standin_bias_mux.spice"]),
                     DIR=tmp_path / "run", CORNER="tt", VDD="1.8", TEMP="27")
    assert done.returncode != 0
    assert "gates on 2 nets" in done.stderr
    assert not list((tmp_path / "run").glob("*.sp"))


# Rlo at the switch gates

def silent_rlo(text):
    """The case's Rlo at the positive gate as a resistor of the same value that makes no noise."""
    line = "X8 xsw_gp vlocm vss sky130_fd_pr__res_high_po w=1.41 l=11.8"
    assert line in text
    return text.replace(line, "R8 xsw_gp vlocm 3.2k noisy=0")


def gate_devices(folder, monkeypatch, edit=None):
    folder.mkdir()
    corner = corner_on(folder, monkeypatch, netlist(folder, EXTRACTED, edit))
    cells = noise_bench.read_cells(corner.netlist)
    switches = noise_bench.Switches(cells)
    devices = {}
    runs = [("gate", f"v({switches.gate[0]},{switches.gate[1]})", "upper")]
    noise_bench.noise_tables(corner, cells, switches, "gate_noise", "a test", [], runs, devices)
    return cells, switches, devices


def test_each_gate_has_its_own_rlo_and_not_the_lo_source(tmp_path):
    cells, switches = switches_of(tmp_path, EXTRACTED)
    resistors = noise_bench.gate_resistors(cells, switches)
    assert resistors == {"xdut.xcore.xsw_gp": ["xdut.xcore.x8"], "xdut.xcore.xsw_gn": ["xdut.xcore.x9"]}


def test_rlo_that_makes_noise_passes(tmp_path, monkeypatch):
    cells, switches, devices = gate_devices(tmp_path / "run", monkeypatch)
    noise_bench.check_gate_resistors(noise_bench.gate_resistors(cells, switches), devices)
    for path in ("xdut.xcore.x8", "xdut.xcore.x9", "xlo.rlop", "xlo.rlon"):
        assert np.all(devices[("gate", path)][1] > 0), path


def test_silent_rlo_fails_though_the_lo_source_makes_noise(tmp_path, monkeypatch):
    cells, switches, devices = gate_devices(tmp_path / "run", monkeypatch, silent_rlo)
    assert noise_bench.gate_resistors(cells, switches)["xdut.xcore.xsw_gp"] == ["xdut.xcore.r8"]
    assert np.all(devices[("gate", "xlo.rlop")][1] > 0)
    with pytest.raises(noise_bench.BenchError, match="r8 at the switch gate xdut.xcore.xsw_gp"):
        noise_bench.check_gate_resistors(noise_bench.gate_resistors(cells, switches), devices)


def test_silent_rlo_with_a_zero_density_fails():
    resistors = {"gp": ["xrlo"]}
    frequency = np.array([1e6, 2e6])
    noise_bench.check_gate_resistors(resistors, {("gate", "xrlo"): (frequency, np.array([1e-18, 2e-18]))})
    with pytest.raises(noise_bench.BenchError, match="shows no noise"):
        noise_bench.check_gate_resistors(resistors, {("gate", "xrlo"): (frequency, np.array([1e-18, 0.0]))})


def test_gate_with_no_resistor_is_refused(tmp_path):
    cells, switches = switches_of(tmp_path, EXTRACTED, lambda text: text.replace(
        "X9 xsw_gn vlocm vss sky130_fd_pr__res_high_po w=1.41 l=11.8", ""))
    with pytest.raises(noise_bench.BenchError, match="touches the switch gate xdut.xcore.xsw_gn"):
        noise_bench.gate_resistors(cells, switches)


# the bias block, on its schematic and flat

@pytest.mark.parametrize("case, reference, resistor, count", [
    (SCHEMATIC, None, "xdut.xbias.xrb1", 12),
    (BIAS_SCHEMATIC, "xdut.xbias.xmref", "xdut.xbias.xrb", 29),
    (BIAS_EXTRACTED, "xdut.xbias.x32", "xdut.xbias.x2", 48),
    (ALL_EXTRACTED, "xdut.xbias.x40", "xdut.xbias.x2", 48),
], ids=["standin", "schematic", "extracted", "extracted_with_core"])
def test_bias_block_is_found_by_the_vlocm_net(tmp_path, case, reference, resistor, count):
    cells, switches = switches_of(tmp_path, case)
    instances = noise_bench.bench_instances(cells)
    core, ports = noise_bench.core_ports(cells, instances)
    assert noise_bench.bias_path(instances, core, ports) == "xdut.xbias"
    terms = noise_bench.device_terms(cells, switches)
    bias = {path for path, term in terms.items() if term == "bias"}
    assert bias == {path for path in terms if path.startswith("xdut.xbias.")}
    assert len(bias) == count
    assert resistor in bias
    if reference:
        assert reference in bias


def test_reading_sits_on_the_top_node_of_rb(tmp_path):
    for name, case, resistor in (("schematic", BIAS_SCHEMATIC, "xdut.xbias.xrb"),
                                 ("extracted", BIAS_EXTRACTED, "xdut.xbias.x2")):
        folder = tmp_path / name
        folder.mkdir()
        cells, _ = switches_of(folder, case)
        by_path = {instance.path: instance for instance in noise_bench.bench_instances(cells)}
        assert by_path["xiref"].nets == ("iref", noise_bench.IREF_NET, "0")
        assert noise_bench.IREF_NET in by_path[resistor].nets


def bias_tables(folder, monkeypatch, case):
    """The bias group's densities across the switch gates and into the tail short, and the operating point's
    reading of the reference current."""
    folder.mkdir()
    corner = corner_on(folder, monkeypatch, netlist(folder, case))
    cells = noise_bench.read_cells(corner.netlist)
    switches = noise_bench.Switches(cells)
    across = f"v({switches.gate[0]},{switches.gate[1]})"
    gate = noise_bench.noise_tables(corner, cells, switches, "gate_noise", "a test", [],
                                    [("gate", across, "upper")])
    tail = noise_bench.noise_tables(corner, cells, switches, "tail_noise", "a test",
                                    noise_bench.tail_parts(switches), [("tail", "v(tail_current)", "lower")])
    quiescent = spice_io.read_values(corner.folder / "gate_noise_op.txt")
    return gate[("gate", "bias")], tail[("tail", "bias")], quiescent


def test_flat_bias_counts_its_noise_as_on_the_schematic(tmp_path, monkeypatch):
    schematic = bias_tables(tmp_path / "schematic", monkeypatch, BIAS_SCHEMATIC)
    extracted = bias_tables(tmp_path / "extracted", monkeypatch, BIAS_EXTRACTED)
    # compared up to the fourth LO harmonic, which carries nearly all of it; above, the flat case's single
    # fingers and the schematic's nf=2 devices with their nrd and nrs part by up to 17 %
    for (frequency, density), (flat_frequency, flat_density) in zip(schematic[:2], extracted[:2]):
        assert np.all(density > 0) and np.all(flat_density > 0)
        assert np.array_equal(flat_frequency, frequency)
        low = frequency < 1.7e9
        assert flat_density[low] == pytest.approx(density[low], rel=0.02, abs=0)

    # the reading is RB's current, near the 10 uA design value at tt, and alike on both
    assert schematic[2]["iref_ua"] == pytest.approx(10.1, rel=0.02)
    assert extracted[2]["iref_ua"] == pytest.approx(schematic[2]["iref_ua"], rel=1e-3)
    assert extracted[2]["nominal_ua"] == pytest.approx(schematic[2]["nominal_ua"], rel=1e-9)


def test_flat_bias_beside_a_flat_core_counts_its_noise(tmp_path, monkeypatch):
    (_, gate), (_, tail), quiescent = bias_tables(tmp_path / "run", monkeypatch, ALL_EXTRACTED)
    assert np.all(gate > 0) and np.all(tail > 0)
    assert quiescent["iref_ua"] == pytest.approx(10.1, rel=0.02)
