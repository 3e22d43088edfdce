import math

import numpy as np
import pytest

from bench_cases import (ALL_EXTRACTED, BIAS_EXTRACTED, BIAS_SCHEMATIC, CASES, EXTRACTED, QUADRATURE, SCHEMATIC,
                         corner_on, standin_tail, switches_of, write_netlist)
from culvert import bench, lptv, measure, netlist, spice_io

SINGLE = bench.SINGLE


# bias window

@pytest.mark.parametrize("iref_ua, nominal_ua", [(10.0, 10.0), (12.9, 10.0), (7.1, 10.0), (13.74, 13.44)])
def test_bias_within_its_window_passes(iref_ua, nominal_ua):
    bench.check_bias(iref_ua, nominal_ua, "a test")


@pytest.mark.parametrize("iref_ua, nominal_ua", [(13.1, 10.0), (6.9, 10.0), (0.0, 10.0), (math.nan, 10.0),
                                                  (10.0, 0.0)])
def test_bias_outside_its_window_fails(iref_ua, nominal_ua):
    with pytest.raises(bench.BenchError):
        bench.check_bias(iref_ua, nominal_ua, "a test")


# truncation of the tail solution

def test_truncation_check_passes_a_smooth_pair():
    theta = 2 * np.pi * np.arange(measure.SAMPLES) / measure.SAMPLES
    share = (1 + np.tanh(4 * np.cos(theta))) / 2
    gm1, gm2 = 2e-3 * np.sqrt(share), 2e-3 * np.sqrt(1 - share)
    result = lptv.periodic(gm1, gm2, 120e-15, bench.F_LO, bench.F_IF, measure.ORDERS)
    measure.check_truncation(gm1, gm2, 120e-15, result)


def test_truncation_check_refuses_a_step():
    # a step's harmonics fall as 1/n, so beta_eff still moves when the harmonics are doubled
    on = np.arange(measure.SAMPLES) < measure.SAMPLES // 2
    gm1, gm2 = np.where(on, 2e-3, 1e-9), np.where(on, 1e-9, 2e-3)
    result = lptv.periodic(gm1, gm2, 0.0, bench.F_LO, bench.F_IF, measure.ORDERS)
    with pytest.raises(bench.BenchError, match="beta_eff moves"):
        measure.check_truncation(gm1, gm2, 0.0, result)


# the shorts and sensing sources at the tail

def test_tail_parts_short_every_gate_and_drain_and_sense_one_branch(tmp_path):
    _, switches = switches_of(tmp_path, EXTRACTED)
    lines = measure.tail_parts(switches)
    assert "cgp xdut.xcore.xsw_gp 0 1" in lines and "cgn xdut.xcore.xsw_gn 0 1" in lines
    assert "cps if_p ps 1" in lines and "cns if_n ns 1" in lines
    assert lines[-2:] == ["hifp if_current mid vps 1", "hifn mid 0 vns -1"]


def test_quadrature_tail_parts_short_every_unit_and_sense_the_i_branch(tmp_path):
    _, switches = switches_of(tmp_path, QUADRATURE, mixer=bench.QUADRATURE)
    lines = measure.tail_parts(switches)
    shorted = {line.split()[1] for line in lines if line.startswith("cg")}
    assert shorted == {gate for gates in switches.gates for gate in gates}
    assert {line.split()[1] for line in lines if line.startswith("c") and line.split()[0].endswith("s")} == {
        "xdut.x", "if_i_p", "if_i_n", "if_q_p", "if_q_n"}
    assert lines[-2:] == ["hifp if_current mid vps 1", "hifn mid 0 vns -1"]
    assert "cp1s if_q_p p1s 1" in lines
    assert measure.tail_parts(switches, branch=1)[-2:] == ["hifp1 if_current mid vp1s 1", "hifn1 mid 0 vn1s -1"]


def test_a_single_unit_gate_is_its_own_mean():
    sides = [["gp"], ["gn"]]
    assert measure.means_of(sides) == ["gp", "gn"]
    assert measure.gate_means(sides) == []


def test_gate_means_read_the_mean_of_each_sides_units(tmp_path, monkeypatch):
    sides = [["xa", "xb"], ["xc", "xd", "xe"]]
    parts = [".include \"{}\"".format(tmp_path / "header.spice"), "va xa 0 dc 0.3", "vb xb 0 dc 0.5",
             "vc xc 0 dc 0.1", "vd xd 0 dc 0.2", "ve xe 0 dc 0.6", *measure.gate_means(sides)]
    corner = corner_on(tmp_path, monkeypatch, CASES / "cells.spice")
    names = measure.means_of(sides)
    control = ["op", f"let first = v({names[0]})", f"let second = v({names[1]})", "print first > means.txt",
               "print second >> means.txt"]
    bench.simulate(corner, "means", bench.deck(corner, "gate means", parts, control))
    found = spice_io.read_values(corner.folder / "means.txt")
    assert found["first"] == pytest.approx(0.4, abs=1e-6)
    assert found["second"] == pytest.approx(0.3, abs=1e-6)


QUADRATURE_SIDES = [("i", 1), ("i", -1), ("q", 1), ("q", -1)]


def quadrature_gm(sharpness):
    theta = 2 * np.pi * np.arange(measure.SAMPLES) / measure.SAMPLES
    phases = np.array([0.0, np.pi, -np.pi / 2, np.pi / 2])
    weight = np.exp(sharpness * np.cos(theta[None, :] - phases[:, None]))
    return list(2e-3 * np.sqrt(weight / weight.sum(axis=0)))


def test_branch_truncation_check_passes_smooth_quadrature():
    gm = quadrature_gm(6.0)
    found = lptv.periodic_branches(gm, QUADRATURE_SIDES, 300e-15, bench.F_LO, bench.F_IF, measure.ORDERS)
    measure.check_branch_truncation(gm, QUADRATURE_SIDES, 300e-15, "i", found["i"])


def test_branch_truncation_check_refuses_quarter_steps():
    quarter = np.arange(measure.SAMPLES) * 4 // measure.SAMPLES
    gm = [np.where(quarter == slot, 2e-3, 1e-9) for slot in (0, 2, 3, 1)]
    found = lptv.periodic_branches(gm, QUADRATURE_SIDES, 0.0, bench.F_LO, bench.F_IF, measure.ORDERS)
    with pytest.raises(bench.BenchError, match="beta_eff of branch i moves"):
        measure.check_branch_truncation(gm, QUADRATURE_SIDES, 0.0, "i", found["i"])


# simulations at tt

@pytest.fixture
def standin_corner(tmp_path, monkeypatch):
    return corner_on(tmp_path, monkeypatch, CASES / "cells.spice")


def test_tail_probe_reads_the_standin_capacitance(standin_corner):
    assert standin_tail() == "xdut.x"
    assert measure.tail_capacitance(standin_corner, SINGLE, standin_tail()) == pytest.approx(100e-15, abs=0.5e-15)


def test_known_50_ff_at_the_tail_raises_the_reading_by_50_ff(standin_corner):
    plain = measure.tail_capacitance(standin_corner, SINGLE, standin_tail())
    added = measure.tail_capacitance(standin_corner, SINGLE, standin_tail(), 50e-15)
    assert added - plain == pytest.approx(50e-15, abs=2e-15)
    assert (standin_corner.folder / "cp_check.sp").read_text().count("cknown") == 1
    assert measure.checked_tail_capacitance(standin_corner, SINGLE, standin_tail()) == pytest.approx(plain)


def test_the_run_folder_holds_its_own_start_up_file(standin_corner):
    measure.tail_capacitance(standin_corner, SINGLE, standin_tail())
    assert (standin_corner.folder / ".spiceinit").read_text() == bench.SPICEINIT
    assert "Compatibility modes selected: hs a" in (standin_corner.folder / "cp_probe.log").read_text()


def tail_tables(folder, monkeypatch, case):
    folder.mkdir()
    corner = corner_on(folder, monkeypatch, write_netlist(folder, case))
    cells = bench.read_cells(SINGLE, corner.netlist)
    switches = netlist.Switches(SINGLE, cells)
    runs = [("tail", "v(tail_current)", "lower"), ("output", "v(if_current)", "if")]
    return measure.noise_tables(corner, SINGLE, cells, switches, "tail_noise", "a test",
                                measure.tail_parts(switches), runs)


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


# rlo at the switch gates

def silent_rlo(text):
    """The case's Rlo at the positive gate as a resistor of the same value that makes no noise."""
    line = "X8 xsw_gp vlocm vss sky130_fd_pr__res_high_po w=1.41 l=11.8"
    assert line in text
    return text.replace(line, "R8 xsw_gp vlocm 3.2k noisy=0")


def gate_devices(folder, monkeypatch, edit=None):
    folder.mkdir()
    corner = corner_on(folder, monkeypatch, write_netlist(folder, EXTRACTED, edit))
    cells = bench.read_cells(SINGLE, corner.netlist)
    switches = netlist.Switches(SINGLE, cells)
    devices = {}
    runs = [("gate", f"v({switches.gate[0]},{switches.gate[1]})", "upper")]
    measure.noise_tables(corner, SINGLE, cells, switches, "gate_noise", "a test", [], runs, devices)
    return cells, switches, devices


def test_rlo_that_makes_noise_passes(tmp_path, monkeypatch):
    cells, switches, devices = gate_devices(tmp_path / "run", monkeypatch)
    netlist.check_gate_resistors(netlist.gate_resistors(SINGLE, cells, switches), devices)
    for path in ("xdut.xcore.x8", "xdut.xcore.x9", "xlo.rlop", "xlo.rlon"):
        assert np.all(devices[("gate", path)][1] > 0), path


def test_silent_rlo_fails_though_the_lo_source_makes_noise(tmp_path, monkeypatch):
    cells, switches, devices = gate_devices(tmp_path / "run", monkeypatch, silent_rlo)
    assert netlist.gate_resistors(SINGLE, cells, switches)["xdut.xcore.xsw_gp"] == ["xdut.xcore.r8"]
    assert np.all(devices[("gate", "xlo.rlop")][1] > 0)
    with pytest.raises(bench.BenchError, match="r8 at the switch gate xdut.xcore.xsw_gp"):
        netlist.check_gate_resistors(netlist.gate_resistors(SINGLE, cells, switches), devices)


# the bias block's noise, on its schematic and flat

def bias_tables(folder, monkeypatch, case):
    """The bias group's densities across the switch gates and into the tail short, and the operating point's
    reading of the reference current."""
    folder.mkdir()
    corner = corner_on(folder, monkeypatch, write_netlist(folder, case))
    cells = bench.read_cells(SINGLE, corner.netlist)
    switches = netlist.Switches(SINGLE, cells)
    across = f"v({switches.gate[0]},{switches.gate[1]})"
    gate = measure.noise_tables(corner, SINGLE, cells, switches, "gate_noise", "a test", [],
                                [("gate", across, "upper")])
    tail = measure.noise_tables(corner, SINGLE, cells, switches, "tail_noise", "a test",
                                measure.tail_parts(switches), [("tail", "v(tail_current)", "lower")])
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
