"""Simulations of the mixer's switches, tail and noise at one corner, shared by the noise and model benches of
both mixers.

Every function takes the switches as found by culvert.netlist.Switches, one entry a drain side, so that a pair
and the quadrature mixer's four switches go through the same steps.
"""

from typing import NamedTuple

import numpy as np

from culvert import lptv, netlist, spice_io
from culvert.bench import (F_IF, F_LO, IREF_VECTOR, LO_AMPLITUDE, NOMINAL_VECTOR, BenchError, check_bias, deck,
                           last_periods, mixer_deck, simulate, voltage)

ORDERS = 25
SAMPLES = lptv.SAMPLES_PER_ORDER * ORDERS
SETTLED_VOLTS = 1e-3
CP_CHECK = 50e-15
CP_CHECK_TOLERANCE = 3e-15
TRUNCATION_TOLERANCE = 1e-3
T0_KELVIN = 290.0


# switch bias over one lo period

class LoPeriod(NamedTuple):
    """vgs, vds and vbs of each switch side over the last LO period, and the period's samples of every node."""
    bias: list
    period_of: object
    iref_ua: float
    nominal_ua: float

    def mean(self, node):
        return float(np.mean(self.period_of(voltage(node), 1)))


def lo_period(corner, mixer, switches, name, settle, nodes=()):
    """A transient with the LO running and the RF idle, sampled over its last LO period after settle seconds.
    nodes: further nodes whose means the bench reads."""
    period = 1 / F_LO
    every = [*(gate for gates in switches.gates for gate in gates), *switches.drain, switches.tail, switches.body,
             *nodes]
    probes = list(dict.fromkeys(voltage(node) for node in every if node not in spice_io.GROUND))
    vectors = probes + [IREF_VECTOR, NOMINAL_VECTOR]
    stop = settle + 2 * period
    control = [
        "save " + " ".join(vectors),
        f"tran {period / SAMPLES:.6g} {stop:.9g} {settle - 0.1 * period:.9g}",
        f"wrdata {name}.txt " + " ".join(vectors),
    ]
    simulate(corner, name, mixer_deck(corner, mixer, "transient with the lo running",
                                      mixer.lines(0, LO_AMPLITUDE), control))
    period_of = last_periods(corner.folder / f"{name}.txt", vectors, period, SAMPLES, stop, SETTLED_VOLTS, probes)

    # a side of several units is taken at the mean of its gates
    tail = period_of(voltage(switches.tail), 1)
    bias = [np.column_stack([sum(period_of(voltage(gate), 1) for gate in gates) / len(gates) - tail,
                             period_of(voltage(drain), 1) - tail,
                             period_of(voltage(switches.body), 1) - tail])
            for gates, drain in zip(switches.gates, switches.drain)]
    return LoPeriod(bias, period_of, float(np.mean(period_of(IREF_VECTOR, 1))),
                    float(np.mean(period_of(NOMINAL_VECTOR, 1))))


# switch conductances from dc tables of the same fingers

def table_parts(corner, switches):
    """Every switch side between its own drain node and the shared gate, source and body nodes, each drain
    sensed by a 0 V source from one drain supply."""
    parts = [f'.include "{corner.header}"', "vg g 0 dc 0", "vd d 0 dc 0", "vb b 0 dc 0"]
    parts += [f"vm{index} d d{index} dc 0" for index in range(1, len(switches.sides) + 1)]
    for index, side in enumerate(switches.sides, 1):
        parts += netlist.device_lines(side, f"d{index}", "g", "0", "b")
    return parts


def read_tables(corner, switches, stem, vgs, vds, vbs):
    """Drain currents of each side from the files of a table sweep, as (side, vgs, vds, vbs)."""
    currents = [f"i(vm{index})" for index in range(1, len(switches.sides) + 1)]
    current = np.empty((len(switches.sides), vgs.size, vds.size, vbs.size))
    for index in range(vbs.size):
        scale, values = spice_io.read_wrdata(corner.folder / f"{stem}_{index}.txt", [*currents, "v(d)", "v(b)"])
        asked = (np.tile(vgs, vds.size), np.repeat(vds, vgs.size), np.full(vgs.size * vds.size, vbs[index]))
        found = (scale, values["v(d)"], values["v(b)"])
        if scale.size != vgs.size * vds.size or not all(np.allclose(read, wanted, rtol=0, atol=1e-6)
                                                        for read, wanted in zip(found, asked)):
            raise BenchError(f"{stem}_{index}.txt does not hold the {vgs.size} by {vds.size} points asked for")
        for side, vector in enumerate(currents):
            current[side, :, :, index] = values[vector].reshape(vds.size, vgs.size).T
    return current


def table_control(switches, stem, vgs, vds, vbs):
    currents = " ".join(f"i(vm{index})" for index in range(1, len(switches.sides) + 1))
    vgs_step, vds_step = vgs[1] - vgs[0], vds[1] - vds[0]
    sweep = (f"dc vg {vgs[0]:.9g} {vgs[-1] + vgs_step / 2:.9g} {vgs_step:.9g} "
             f"vd {vds[0]:.9g} {vds[-1] + vds_step / 2:.9g} {vds_step:.9g}")
    control = []
    for index, level in enumerate(vbs):
        control += [f"alter vb dc = {level:.9g}", sweep, f"wrdata {stem}_{index}.txt {currents} v(d) v(b)"]
    return control


def gm_waveforms(corner, switches, bias):
    """gm of each side over the LO period, from a table of 2 mV steps in vgs around the bias."""
    points = np.vstack(bias)
    low, span = points.min(axis=0), np.ptp(points, axis=0)
    vgs_step = 2e-3
    vgs = np.round(low[0], 3) - 10 * vgs_step + vgs_step * np.arange(int(span[0] / vgs_step) + 21)
    vds_step = np.round(span[1] / 4 + 0.01, 3)
    vds = np.round(low[1], 3) - 0.02 + vds_step * np.arange(5)
    vbs = np.round(low[2], 3) - 0.02 + 0.5 * (span[2] + 0.04) * np.arange(3)

    simulate(corner, "gm_table", deck(corner, f"switch gm table at {corner.name}", table_parts(corner, switches),
                                      table_control(switches, "table", vgs, vds, vbs)))
    current = read_tables(corner, switches, "table", vgs, vds, vbs)
    table = np.gradient(current, vgs, axis=1)
    return [lptv.grid_lookup([vgs, vds, vbs], table[side], bias[side]) for side in range(len(bias))]


class Conductances(NamedTuple):
    gm: list
    gds: list
    gmb: list


def switch_conductances(corner, switches, bias):
    """gm, gds and gmb of each switch side over the LO period, from DC tables of the same fingers at the corner.
    The tables span the bias of every side with one step to spare on every axis, so the central differences
    hold at the edges of the bias."""
    points = np.vstack(bias)
    low, high = points.min(axis=0), points.max(axis=0)
    axes = []
    for dimension, (count, finest) in enumerate(((None, 2e-3), (8, 5e-3), (4, 0.02))):
        step = finest if count is None else max(finest, float(high[dimension] - low[dimension]) / (count - 2))
        first = float(np.floor(low[dimension] / step) - 1) * step
        last = float(np.ceil(high[dimension] / step) + 1) * step
        axes.append(first + step * np.arange(int(round((last - first) / step)) + 1))
    vgs, vds, vbs = axes

    simulate(corner, "conductance", deck(corner, "switch current over vgs, vds and vbs",
                                         table_parts(corner, switches),
                                         table_control(switches, "conductance", vgs, vds, vbs)))
    current = read_tables(corner, switches, "conductance", vgs, vds, vbs)

    waveforms = [[], [], []]
    for side in range(len(bias)):
        for found, table in zip(waveforms, np.gradient(current[side], vgs, vds, vbs)):
            found.append(lptv.grid_lookup(axes, table, bias[side]))
    return Conductances(*waveforms)


# one switch side at the bias of its peak gm

def switch_noise(corner, switches, bias, gm_max, side=0):
    """White drain current density (A^2/Hz) and gate-referred flicker density (V^2/Hz) at the IF of one switch
    side at this bias."""
    vgs, vds, vbs = bias
    parts = [f'.include "{corner.header}"', f"vg g 0 dc {vgs:.6g} ac 1", f"vd d 0 dc {vds:.6g}",
             f"vb b 0 dc {vbs:.6g}", "vm1 d d1 dc 0", "hout out 0 vm1 1"]
    parts += netlist.device_lines(switches.sides[side], "d1", "g", "0", "b")
    control = ["set sqrnoise", f"noise v(out) vg lin 2 {F_IF:.6g} {2 * F_IF:.6g} 1", "setplot previous",
               "set wr_singlescale", "set wr_vecnames", "wrdata switch_noise.txt all"]
    simulate(corner, "switch_noise", deck(corner, f"one switch at the bias of gm1max at {corner.name}", parts,
                                          control))

    _, frequency, values = spice_io.read_wrdata_named(corner.folder / "switch_noise.txt")
    at = int(np.argmin(abs(frequency - F_IF)))
    total = values["onoise_spectrum"][at]
    flicker = sum(vector[at] for name, vector in values.items() if name.endswith(".1overf"))
    if not (total > 0 and flicker > 0):
        raise BenchError("the switch shows no drain current noise or no flicker noise in .noise")
    return total - flicker, flicker / gm_max ** 2


# tail capacitance

def tail_capacitance(corner, mixer, tail, extra=0.0):
    """Cp at the LO, Im(Y)/omega of an AC probe at the tail with the LO at its common mode; extra adds a known
    capacitor there."""
    parts = [f"iprobe 0 {tail} dc 0 ac 1"]
    if extra:
        parts.append(f"cknown {tail} 0 {extra:.6g}")
    name = "cp_check" if extra else "cp_probe"
    control = [f"ac lin 2 {F_LO:.6g} {F_LO * 1.001:.6g}", f"wrdata {name}.txt {voltage(tail)}"]
    simulate(corner, name, mixer_deck(corner, mixer, "ac probe at the tail, lo at its common mode",
                                      mixer.lines(0, 0, parts), control))
    frequency, values = spice_io.read_wrdata(corner.folder / f"{name}.txt", [voltage(tail)], complex_values=True)
    admittance = 1 / values[voltage(tail)][0]
    return admittance.imag / (2 * np.pi * frequency[0])


def checked_tail_capacitance(corner, mixer, tail):
    """Cp at the LO, held against a known capacitor added at the tail."""
    cp = tail_capacitance(corner, mixer, tail)
    moved = tail_capacitance(corner, mixer, tail, CP_CHECK) - cp
    if abs(moved - CP_CHECK) > CP_CHECK_TOLERANCE:
        raise BenchError(f"a known {CP_CHECK * 1e15:g} fF at the tail moved the Cp reading by {moved * 1e15:.2f} fF")
    return cp


def tail_capacitance_by_frequency(corner, mixer, tail, harmonics):
    """Cp at the frequency of each harmonic of the tail solution, |f_if + k f_lo| for |k| up to harmonics, as
    Im(Y)/omega of an AC probe at the tail with the LO at its common mode. Returns Cp as a function of frequency,
    exact at those frequencies."""
    runs = [(1, F_IF, F_IF), (harmonics, F_LO + F_IF, harmonics * F_LO + F_IF),
            (harmonics, F_LO - F_IF, harmonics * F_LO - F_IF)]
    control = []
    for index, (points, start, stop) in enumerate(runs):
        control += [f"ac lin {points} {start:.9g} {stop:.9g}", f"wrdata tail_{index}.txt {voltage(tail)}"]
    simulate(corner, "tail", mixer_deck(corner, mixer, "ac probe at the tail over the harmonics, lo at its common "
                                        "mode", mixer.lines(0, 0, [f"iprobe 0 {tail} dc 0 ac 1"]), control))
    frequencies, capacitances = [], []
    for index, (points, start, stop) in enumerate(runs):
        frequency, values = spice_io.read_wrdata(corner.folder / f"tail_{index}.txt", [voltage(tail)],
                                                 complex_values=True)
        if frequency.size != points or not np.allclose(frequency, np.linspace(start, stop, points), rtol=1e-9):
            raise BenchError(f"tail_{index}.txt does not hold the {points} frequencies asked for")
        admittance = 1 / values[voltage(tail)]
        frequencies += list(frequency)
        capacitances += list(admittance.imag / (2 * np.pi * frequency))
    return lptv.tabulated(frequencies, capacitances)


# densities at the quiescent point

def noise_tables(corner, mixer, cells, switches, name, title, parts, runs, devices=None):
    """.noise for each (output, vector, band) of runs. Returns {(output, term): (frequencies, densities)}, and
    fills devices, where given, with {(output, path): (frequencies, densities)} of each device."""
    bands = {"upper": (ORDERS + 1, F_IF, F_IF + ORDERS * F_LO),
             "lower": (ORDERS, F_LO - F_IF, ORDERS * F_LO - F_IF),
             "if": (2, F_IF, 2 * F_IF)}
    control = ["save all", "op", f"let iref_ua = {IREF_VECTOR}", f"let nominal_ua = {NOMINAL_VECTOR}",
               f"print iref_ua > {name}_op.txt", f"print nominal_ua >> {name}_op.txt",
               "set sqrnoise", "set wr_singlescale", "set wr_vecnames"]
    for output, vector, band in runs:
        points, start, stop = bands[band]
        control += [f"noise {vector} vsup lin {points} {start:.9g} {stop:.9g} 1", "setplot previous",
                    f"wrdata noise_{output}_{band}.txt all"]
    simulate(corner, name, mixer_deck(corner, mixer, title, mixer.lines(0, 0, parts, supply_ac=True), control))

    quiescent = spice_io.read_values(corner.folder / f"{name}_op.txt")
    check_bias(quiescent["iref_ua"], quiescent["nominal_ua"], f"the operating point of {name}.sp")

    terms = netlist.device_terms(mixer, cells, switches, parts)
    tables = {}
    for output, _, band in runs:
        _, frequency, values = spice_io.read_wrdata_named(corner.folder / f"noise_{output}_{band}.txt")
        found = netlist.contributions(values)
        if not np.allclose(sum(found.values()), values["onoise_spectrum"], rtol=1e-3, atol=0):
            raise BenchError(f"the generators in noise_{output}_{band}.txt do not add up to onoise_spectrum")
        by_group = {}
        for generator, density in found.items():
            device = netlist.generator_device(generator, terms)
            key = (output, terms[device])
            by_group[key] = by_group.get(key, 0) + density
            if devices is not None:
                earlier = devices.get((output, device), (np.empty(0), np.empty(0)))
                devices[(output, device)] = (np.r_[earlier[0], frequency], np.r_[earlier[1], density])
        for key, density in by_group.items():
            earlier = tables.get(key, (np.empty(0), np.empty(0)))
            tables[key] = (np.r_[earlier[0], frequency], np.r_[earlier[1], density])
    return tables


def table(tables, output, name):
    if (output, name) not in tables:
        raise BenchError(f"no noise generator of the {name} group reaches the {output} output")
    return tables[(output, name)]


def tail_parts(switches, branch=0):
    """AC shorts at the tail, every switch gate and every drain side, the tail and the drains sensed by 0 V
    sources, and the branch's output current as if_current."""
    # the gates are ac-grounded here, so that gate noise does not enter the tail's short
    lines = [
        "* ac shorts at the tail, the gates and each output, the tail and outputs sensed by 0 V sources",
        f"cxs {switches.tail} xs 1",
        "vxs xs 0 dc 0",
        "hx tail_current 0 vxs 1",
    ]
    suffixes = [(f"p{pair or ''}", f"n{pair or ''}") for pair in range(len(switches.drain) // 2)]
    names = [name for pair in suffixes for name in pair]
    for name, gates in zip(names, switches.gates):
        lines += [f"cg{name}{f'_{unit}' if len(gates) > 1 else ''} {gate} 0 1" for unit, gate in enumerate(gates, 1)]
    for name, drain in zip(names, switches.drain):
        lines += [f"c{name}s {drain} {name}s 1", f"v{name}s {name}s 0 dc 0"]
    positive, negative = suffixes[branch]
    lines += [f"hif{positive} if_current mid v{positive}s 1", f"hif{negative} mid 0 v{negative}s -1"]
    return lines


def densities(corner, mixer, cells, switches, branch=0):
    """The densities of the estimate at the quiescent point, for the output of one branch: the transconductor's
    short-circuit current at the tail with the source's, its source part alone at 290 K, one gate's share of the
    noise across the branch's gates, and the loads' density at the output at the IF."""
    tail_runs = [("tail", "v(tail_current)", "upper"), ("tail", "v(tail_current)", "lower"),
                 ("output", "v(if_current)", "if")]
    tail = noise_tables(corner, mixer, cells, switches, "tail_noise",
                        ".noise into an ac short at the tail, lo at its common mode", tail_parts(switches, branch),
                        tail_runs)
    # The switching instants move with the difference of the gate voltages, so the gate noise is taken across
    # the pair and halved into one gate's share. The bias noise is common to both gates and only its difference
    # between them is counted this way, where one gate alone would count all of it.
    devices = {}
    sides = switches.gates[2 * branch:2 * branch + 2]
    parts = gate_means(sides)
    across = f"v({','.join(means_of(sides))})"
    gate = noise_tables(corner, mixer, cells, switches, "gate_noise",
                        ".noise across the switch gates, lo at its common mode", parts,
                        [("gate", across, "upper"), ("gate", across, "lower")], devices)
    resistors = netlist.gate_resistors(mixer, cells, switches)
    measured = {gate for gates in sides for gate in gates}
    netlist.check_gate_resistors({gate: paths for gate, paths in resistors.items() if gate in measured}, devices)
    gate_frequency, gate_density = table(gate, "gate", "gate")
    bias_frequency, bias_density = table(gate, "gate", "bias")
    if not np.array_equal(gate_frequency, bias_frequency):
        raise BenchError("the gate and the bias densities were not taken at the same frequencies")
    gate_density = (gate_density + bias_density) / 2

    load_frequency, load_density = table(tail, "output", "loads")
    if not np.all(load_density > 0):
        raise BenchError("the loads show no noise in .noise")

    # the source is taken at 290 K, as the noise figure defines it, and the rest at the corner's temperature
    source_frequency, source = table(tail, "tail", "source")
    trans_frequency, trans = table(tail, "tail", "transconductor")
    bias_frequency, bias = table(tail, "tail", "bias")
    if not np.array_equal(trans_frequency, bias_frequency):
        raise BenchError("the transconductor and the bias densities were not taken at the same frequencies")
    trans = trans + bias
    if not np.array_equal(source_frequency, trans_frequency):
        raise BenchError("the source and the transconductor densities were not taken at the same frequencies")
    source = source * T0_KELVIN / corner.kelvin
    return (lptv.tabulated(trans_frequency, trans + source), lptv.tabulated(source_frequency, source),
            lptv.tabulated(gate_frequency, gate_density), float(np.interp(F_IF, load_frequency, load_density)))


def means_of(sides):
    """The node that stands for each side's gate: its gate net, or the mean of its units' gates."""
    return [gates[0] if len(gates) == 1 else f"gate_mean_{index}" for index, gates in enumerate(sides)]


def gate_means(sides):
    """Noiseless sources that sum half of each unit's gate voltage for the sides of several units. Each unit
    carries half of the side's gm, so the side's output follows the mean of its gates, and the noise common to
    the units (the LO source's) counts whole while that of each unit's own Rlo counts by half its power."""
    lines = []
    for index, (gates, node) in enumerate(zip(sides, means_of(sides))):
        if len(gates) == 1:
            continue
        nodes = [node, *(f"{node}_{unit}" for unit in range(1, len(gates))), "0"]
        lines += [f"emean{index}_{unit} {nodes[unit]} {nodes[unit + 1]} {gate} 0 {1 / len(gates):.6g}"
                  for unit, gate in enumerate(gates)]
    return lines


def check_truncation(gm1, gm2, cp, result):
    """Twice the harmonics in the tail solution must leave c and beta_eff where they are."""
    doubled = lptv.periodic(gm1, gm2, cp, F_LO, F_IF, ORDERS, 2 * lptv.HARMONICS)
    for name in ("c", "beta_eff"):
        change = getattr(doubled, name) / getattr(result, name) - 1
        if not abs(change) <= TRUNCATION_TOLERANCE:
            raise BenchError(f"{name} moves by {change:.2%} from {lptv.HARMONICS} to {2 * lptv.HARMONICS} "
                             "harmonics in the tail solution")


def check_branch_truncation(gm, sides, cp, branch, result):
    """The same for one branch of switches on a shared tail."""
    doubled = lptv.periodic_branches(gm, sides, cp, F_LO, F_IF, ORDERS, 2 * lptv.HARMONICS)[branch]
    for name in ("c", "beta_eff"):
        change = getattr(doubled, name) / getattr(result, name) - 1
        if not abs(change) <= TRUNCATION_TOLERANCE:
            raise BenchError(f"{name} of branch {branch} moves by {change:.2%} from {lptv.HARMONICS} to "
                             f"{2 * lptv.HARMONICS} harmonics in the tail solution")
