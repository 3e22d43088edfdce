#!/usr/bin/env python3
"""Model bench: conversion gain, IIP3 and IF offset of culvert_mixer from block simulations at one corner, and the
whole-circuit conversion transient that the model's gain is held against."""

import os
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

# one blas thread, as in the noise bench: a thread pool made the small tail solves slow on a loaded machine
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).absolute().parent.parent))

from culvert import lptv, measure, model, netlist, spice_io  # noqa: E402
from culvert.bench import (BENCH_PARTS, F_IF, F_LO, F_RF, IREF_VECTOR, LO_AMPLITUDE, NOMINAL_VECTOR,  # noqa: E402
                           SINGLE, BenchError, Corner, check_bias, deck, mixer_deck, read_cells, simulate, voltage,
                           window)

ORDERS = measure.ORDERS
SETTLE = 0.5e-6
SOURCE_OHMS = 50.0

# transconductor sweep: gate span around its operating point, polynomial degree, emulated two-tone levels
GATE_SPAN = 0.1
GATE_STEP = 0.5e-3
GATE_DEGREE = 9
GATE_TONES = np.geomspace(1e-3, 40e-3, 12)

# pair two-tone: tones 1.0 and 1.5 MHz above the lo, products at 0.5 and 2.0 MHz. The window is 2 us so that
# the lo (805 periods) and every tone and product fall on whole periods. Steps of 25 ps, because at 50 ps the
# products 70 dB down read 10 % off and the slopes miss 3 by more than 0.05.
PAIR_IF = (1.0e6, 1.5e6)
PAIR_PRODUCTS = (0.5e6, 2.0e6)
PAIR_STEP = 25e-12
PAIR_SETTLE = 0.4e-6
PAIR_WINDOW = 2e-6
PAIR_LEVELS = (1 / 48, 1 / 24, 1 / 12)

# conversion transient, as benches/conversion.sp
CONVERSION_STEP = 0.05e-9
CONVERSION_SETTLE = 1e-6
CONVERSION_WINDOW = 2e-6
CONVERSION_RF = 1e-3


def probes(corner, cells, switches, transconductor):
    """The netlist with the three probes, and the probes: the tail current into M3, then each side's drains."""
    instances = netlist.bench_instances(SINGLE, cells)
    found = [netlist.probe(instances, cells, transconductor.fingers, switches.tail, "vprobe_tail")]
    for index, side in enumerate(switches.sides):
        found.append(netlist.probe(instances, cells, side, switches.drain[index], f"vprobe_drain{index + 1}"))
    netlist.check_probe_nets(cells, found)
    probed = corner.folder / "probed.spice"
    probed.write_text(netlist.insert_probes(corner.netlist.read_text(), found))
    return probed, found


def check_truncation(gm1, gm2, cp, tail, result):
    """Twice the harmonics in the tail solution must leave c where it is."""
    doubled = model.switching(gm1, gm2, cp, F_LO, F_IF, ORDERS, harmonics=2 * lptv.HARMONICS, **tail)
    change = doubled.c / result.c - 1
    if not abs(change) <= measure.TRUNCATION_TOLERANCE:
        raise BenchError(f"c moves by {change:.2%} from {lptv.HARMONICS} to {2 * lptv.HARMONICS} harmonics in the "
                         "tail solution")


# simulations

class Operating(NamedTuple):
    bias: list
    x_v: float
    gate_v: float
    if_v: tuple
    vdd_v: float
    iref_ua: float
    nominal_ua: float


def operating(corner, switches, transconductor):
    """Switch bias over one LO period and the mean node voltages, with the LO running and the RF idle."""
    period = measure.lo_period(corner, SINGLE, switches, "operating", SETTLE, [transconductor.gate, "vdd"])
    return Operating(period.bias, period.mean(switches.tail), period.mean(transconductor.gate),
                     tuple(period.mean(drain) for drain in switches.drain), period.mean("vdd"), period.iref_ua,
                     period.nominal_ua)


class SmallSignal(NamedTuple):
    kin: float
    match: float
    gm: float


def small_signal(corner, switches, transconductor, x_v):
    """kin, the match gain and Gm at the RF, with the LO idle and x held at its mean in operation."""
    gate = voltage(transconductor.gate)
    vectors = ["v(rf_in)", gate, "i(vhold)", "v(xrf.emf)"]
    parts = ["* x held at its mean with the lo running", f"vhold {switches.tail} 0 dc {x_v:.6g}"]
    control = ["alter @v.xrf.vsrc[acmag] = 1", f"ac lin 1 {F_RF:.9g} {F_RF:.9g}",
               "wrdata small_signal.txt " + " ".join(vectors)]
    simulate(corner, "small_signal", mixer_deck(corner, SINGLE, "ac from the rf source, x held",
                                                SINGLE.lines(0, 0, parts), control))
    _, values = spice_io.read_wrdata(corner.folder / "small_signal.txt", vectors, complex_values=True)
    emf, pad, gate_v, current = (complex(values[name][0]) for name in ("v(xrf.emf)", "v(rf_in)", gate, "i(vhold)"))
    if abs(emf - 1) > 1e-9:
        raise BenchError(f"the rf source's emf reads {emf:.6g} V in the ac run, not 1 V")
    return SmallSignal(kin=abs(gate_v / pad), match=abs(pad / emf), gm=abs(current / gate_v))


def load_impedance(corner, loads, frequencies):
    """Differential load at each frequency (ohm, complex): the IF voltage per difference of the currents drawn
    from if_p and if_n. The floating 1 A source draws 1 A from if_p and feeds 1 A into if_n, a difference of 2 A,
    and pulls if_p below if_n."""
    positive, negative = loads.outputs
    parts = [f'.include "{corner.header}"', f'.include "{BENCH_PARTS}"', "", *loads.cards(), "",
             "vsup vdd 0 dc {vdd}", f"xif {positive} {negative} 0 bench_if_load",
             f"iprobe {positive} {negative} dc 0 ac 1"]
    control = []
    for index, frequency in enumerate(frequencies):
        control += [f"ac lin 1 {frequency:.9g} {frequency:.9g}",
                    f"wrdata loads_{index}.txt {voltage(positive)} {voltage(negative)}"]
    simulate(corner, "loads", deck(corner, "loads, if filter and if amplifier input", parts, control))
    result = []
    for index, frequency in enumerate(frequencies):
        found, values = spice_io.read_wrdata(corner.folder / f"loads_{index}.txt",
                                             [voltage(positive), voltage(negative)], complex_values=True)
        if abs(found[0] - frequency) > 1e-6 * frequency:
            raise BenchError(f"loads_{index}.txt is at {found[0]:g} Hz, not {frequency:g} Hz")
        result.append(-complex(values[voltage(positive)][0] - values[voltage(negative)][0]) / 2)
    return result


class Curve(NamedTuple):
    gate_iip3_v: float
    gm_dc: float


def transconductor_curve(corner, switches, transconductor, x_v, gate_v):
    """The current into x against the gate voltage, x held at its mean, fitted by a polynomial around the gate's
    operating point. The two-tone products of that polynomial give the transconductor's gate-referred IIP3."""
    points = int(round(2 * GATE_SPAN / GATE_STEP)) + 1
    start = gate_v - GATE_SPAN
    parts = ["* tight tolerances, because the third-order term is read from the swept current",
             ".option reltol=1e-7 abstol=1e-15 vntol=1e-10",
             f"vhold {switches.tail} 0 dc {x_v:.6g}", f"vgate {transconductor.gate} 0 dc {gate_v:.6g}"]
    control = [f"dc vgate {start:.9g} {start + (points - 0.5) * GATE_STEP:.9g} {GATE_STEP:.9g}",
               "wrdata transconductor.txt i(vhold)"]
    simulate(corner, "transconductor", mixer_deck(corner, SINGLE, "gate swept, x held", SINGLE.lines(0, 0, parts),
                                                  control))
    sweep, values = spice_io.read_wrdata(corner.folder / "transconductor.txt", ["i(vhold)"])
    if sweep.size != points or abs(sweep[0] - start) > 1e-9:
        raise BenchError(f"transconductor.txt holds {sweep.size} points from {sweep[0]:g} V, not {points} "
                         f"from {start:g} V")
    polynomial = np.polynomial.Polynomial.fit(sweep - gate_v, values["i(vhold)"], GATE_DEGREE).convert()
    origin = polynomial(0.0)
    products = model.two_tone_products(lambda drive: polynomial(drive) - origin, GATE_TONES)
    try:
        iip3 = model.intercept(GATE_TONES, *products)
    except ValueError as error:
        raise BenchError(f"transconductor: {error}") from None
    return Curve(iip3, abs(polynomial.deriv()(0.0)))


class Kit(NamedTuple):
    head_ohms: float
    body_ohms: float
    head_coefficient: float
    body_coefficient: float
    switch_coefficient: float
    transconductor_coefficient: float


def kit(corner, resistor, switch_model, transconductor_model):
    """The kit's matching coefficients at this corner, as ngspice evaluates them, and the head and body resistance
    of one load resistor, read at the node between its head and body with 1 mA through it."""
    device, width, length, mult = resistor
    names = {"head": "sw_mm_sky130_fd_pr__res_generic_po_head", "body": f"sw_mm_{device}",
             "switch": f"sw_mm_vth0_{switch_model}", "transconductor": f"sw_mm_vth0_{transconductor_model}"}
    parts = [f'.include "{corner.header}"', ""]
    parts += [f"v{key} {key} 0 dc {{{name}*mismatch_factor}}" for key, name in names.items()]
    parts += [f"xload r0 0 0 {device} w={width:g} l={length:g} mult={mult:g}", "iload 0 r0 dc 1m"]
    control = ["op"]
    for index, key in enumerate(names):
        control += [f"let {key} = v({key})", f"print {key} {'>' if index == 0 else '>>'} kit.txt"]
    control += ["let head_ohms = (v(r0) - v(xload.rb))/1m", "let body_ohms = v(xload.rb)/1m",
                "print head_ohms >> kit.txt", "print body_ohms >> kit.txt"]
    simulate(corner, "kit", deck(corner, "kit matching coefficients and one load resistor", parts, control))
    values = spice_io.read_values(corner.folder / "kit.txt")
    missing = {"head", "body", "switch", "transconductor", "head_ohms", "body_ohms"} - set(values)
    if missing:
        raise BenchError(f"kit.txt lacks {', '.join(sorted(missing))}")
    return Kit(values["head_ohms"], values["body_ohms"], values["head"], values["body"], values["switch"],
               values["transconductor"])


def pair_two_tone(corner, switches, tail_current, zloads):
    """Two tones of current into x with the LO running and the RF idle: the pair's own intercept, as a tail
    current amplitude. zloads: the load at 0.5, 1.0, 1.5 and 2.0 MHz, by which each IF bin is divided."""
    levels = [tail_current * share for share in PAIR_LEVELS]
    frequencies = [F_LO + offset for offset in PAIR_IF]
    vectors = ["v(if_p)", "v(if_n)", IREF_VECTOR, NOMINAL_VECTOR]
    parts = [".param itone=0",
             f"itone1 0 {switches.tail} dc 0 sin(0 {{itone}} {frequencies[0]:.9g})",
             f"itone2 0 {switches.tail} dc 0 sin(0 {{itone}} {frequencies[1]:.9g})"]
    stop = PAIR_SETTLE + PAIR_WINDOW
    # save goes after each reset, which drops the device vectors that an earlier save asked for
    control = []
    for index, level in enumerate(levels):
        control += [f"alterparam itone = {level:.6g}", "reset", "save " + " ".join(vectors),
                    f"tran {PAIR_STEP:.6g} {stop:.9g} 0 {PAIR_STEP:.6g}",
                    "linearize " + " ".join(vectors), f"wrdata pair_{index}.txt " + " ".join(vectors), "destroy all"]
    simulate(corner, "pair", mixer_deck(corner, SINGLE, "two tones of current into x, lo running",
                                        SINGLE.lines(0, LO_AMPLITUDE, parts), control))

    bins = sorted(PAIR_PRODUCTS + PAIR_IF)
    load_at = dict(zip(bins, zloads))
    readings = []
    for index in range(len(levels)):
        time, values = window(corner.folder / f"pair_{index}.txt", vectors, PAIR_STEP, PAIR_SETTLE, PAIR_WINDOW)
        check_bias(np.mean(values[IREF_VECTOR]), np.mean(values[NOMINAL_VECTOR]),
                               f"pair_{index} of pair.sp")
        output = values["v(if_p)"] - values["v(if_n)"]
        readings.append({frequency: abs(model.tone(time, output, frequency)) / load_at[frequency]
                         for frequency in bins})
    columns = [[reading[frequency] for reading in readings] for frequency in bins]
    try:
        iip3 = model.intercept(levels, *columns)
    except ValueError as error:
        raise BenchError(f"pair: {error}") from None

    # the if current per tail current at the lowest level
    c_pair = readings[0][PAIR_IF[0]] / levels[0]
    return iip3, c_pair


class Conversion(NamedTuple):
    cg_db: float
    c_pair: float
    tail_per_pad: float


def conversion(corner, probed, found):
    """The whole mixer's conversion gain from a transient, with the stimulus of benches/conversion.sp, and from
    the same run the pair's c and M3's RF current per volt at the pad.

    The pair's c is the difference of the currents that the two switch sides draw from if_p and if_n at the IF,
    over the current that M3 draws from the tail at the RF. Both are read from the 0 V sources of the probed
    netlist, which change no node voltage.
    """
    tail, *drains = (item.vector for item in found)
    vectors = ["v(rf_in)", "v(if_p)", "v(if_n)", tail, *drains, IREF_VECTOR, NOMINAL_VECTOR]
    stop = CONVERSION_SETTLE + CONVERSION_WINDOW
    # at the default reltol the time steps left the pair's c 0.6 % and the gain 0.05 dB high; 1e-5 and 1e-6
    # agree to 0.03 %
    control = ["option reltol=1e-5", "save " + " ".join(vectors),
               f"tran {CONVERSION_STEP:.6g} {stop:.9g} 0 {CONVERSION_STEP:.6g}",
               "linearize " + " ".join(vectors), "wrdata conversion.txt " + " ".join(vectors)]
    simulate(corner, "conversion", mixer_deck(corner, SINGLE, "conversion gain, whole mixer on transistors",
                                              SINGLE.lines(CONVERSION_RF, LO_AMPLITUDE), control, probed))
    time, values = window(corner.folder / "conversion.txt", vectors, CONVERSION_STEP, CONVERSION_SETTLE,
                          CONVERSION_WINDOW)
    iref_ua = float(np.mean(values[IREF_VECTOR]))
    nominal_ua = float(np.mean(values[NOMINAL_VECTOR]))
    check_bias(iref_ua, nominal_ua, "conversion.sp")
    output = abs(model.tone(time, values["v(if_p)"] - values["v(if_n)"], F_IF))
    pad = abs(model.tone(time, values["v(rf_in)"], F_RF))
    c_pair = model.pair_gain(time, values[drains[0]], values[drains[1]], values[tail], F_IF, F_RF)
    current = abs(model.tone(time, values[tail], F_RF))
    return Conversion(model.db20(output / pad), c_pair, current / pad)


def tail_admittance(corner, switches, probed, found, x_v):
    """M3's own admittance at the tail at the RF, with the LO idle and x held at its mean in operation: the AC
    source in the tail probe drives M3's side alone."""
    tail = found[0]
    parts = ["* x held at its mean with the lo running", f"vhold {switches.tail} 0 dc {x_v:.6g}"]
    source = tail.vector[2:-1]
    control = [f"alter @{source}[acmag] = 1", f"ac lin 1 {F_RF:.9g} {F_RF:.9g}",
               f"wrdata tail_admittance.txt {tail.vector}"]
    simulate(corner, "tail_admittance", mixer_deck(corner, SINGLE, "ac into m3 at the tail, x held",
                                                   SINGLE.lines(0, 0, parts), control, probed))
    frequency, values = spice_io.read_wrdata(corner.folder / "tail_admittance.txt", [tail.vector],
                                             complex_values=True)
    if abs(frequency[0] - F_RF) > 1e-6 * F_RF:
        raise BenchError(f"tail_admittance.txt is at {frequency[0]:g} Hz, not {F_RF:g} Hz")
    # the source's + side is the held tail, so M3's drain sits at -1 V
    admittance = -complex(values[tail.vector][0])
    if not admittance.real > 0:
        raise BenchError(f"M3's admittance at the tail reads {admittance:.4g} S, with no positive conductance")
    return admittance


def main():
    corner = Corner("model")
    cells = read_cells(SINGLE, corner.netlist)
    switches = netlist.Switches(SINGLE, cells)
    transconductor = netlist.Transconductor(SINGLE, cells, switches)
    loads = netlist.Loads(SINGLE, cells)

    # operating point with the lo running
    state = operating(corner, switches, transconductor)
    print(f"iref_ua = {state.iref_ua:.4g} model input from the transient")
    print(f"iref_nominal_ua = {state.nominal_ua:.4g} model input from the bench copy of RB")
    check_bias(state.iref_ua, state.nominal_ua, "operating.sp")

    # probes at m3's drain and the switch drains
    probed, found = probes(corner, cells, switches, transconductor)

    # switching pair
    conductances = measure.switch_conductances(corner, switches, state.bias)
    gm1, gm2 = conductances.gm
    cp = measure.checked_tail_capacitance(corner, SINGLE, switches.tail)

    # noise: the noise bench's densities through the same tail solver, so an estimate as that bench's is
    peak = int(np.argmax(gm1))
    s_switch, v_flicker = measure.switch_noise(corner, switches, state.bias[0][peak], gm1[peak])
    s_trans, s_src, s_gate, s_load = measure.densities(corner, SINGLE, cells, switches)
    noise = lptv.estimate(gm1, gm2, cp, F_LO, F_IF, s_trans, s_src, s_gate, s_switch, v_flicker, s_load,
                          orders=ORDERS)

    # transconductor, input and loads
    signal = small_signal(corner, switches, transconductor, state.x_v)
    curve = transconductor_curve(corner, switches, transconductor, state.x_v, state.gate_v)
    bins = sorted(PAIR_PRODUCTS + PAIR_IF)
    zloads = load_impedance(corner, loads, [1e3, F_IF, *bins])
    zload_dc, zload = abs(zloads[0]), abs(zloads[1])
    admittance = tail_admittance(corner, switches, probed, found, state.x_v)

    # the pair with gmb and gds of each switch, its drains on the if load, and m3's admittance at the tail
    tail = dict(source=[sum(parts) for parts in zip(conductances.gm, conductances.gds, conductances.gmb)],
                drain=conductances.gds, load=zloads[1], transconductor=admittance)
    capacitance = measure.tail_capacitance_by_frequency(corner, SINGLE, switches.tail, 2 * lptv.HARMONICS)
    pair = model.switching(gm1, gm2, capacitance, F_LO, F_IF, ORDERS, **tail)
    check_truncation(gm1, gm2, capacitance, tail, pair)
    measure.check_truncation(gm1, gm2, cp, noise)

    # kit matching and the load resistor
    resistor = netlist.resistor_size(loads.resistors[0])
    if netlist.resistor_size(loads.resistors[1]) != resistor:
        raise BenchError("the two load resistors differ in size")
    constants = kit(corner, resistor, netlist.SWITCH_MODEL, netlist.GM_MODEL)
    load_ohms = constants.head_ohms + constants.body_ohms
    drops = [state.vdd_v - level for level in state.if_v]
    tail_current = sum(drops) / load_ohms

    # pair nonlinearity
    # a pair whose products never reach slopes of 1 and 3 leaves IIP3 unmeasured; the other figures still print
    try:
        pair_iip3_a, c_injected = pair_two_tone(corner, switches, tail_current, [abs(z) for z in zloads[2:]])
        pair_error = None
    except BenchError as error:
        pair_iip3_a = c_injected = None
        pair_error = error

    gm_delivered = signal.gm * pair.delivered
    cg = model.conversion_gain(pair.c, gm_delivered, zload, signal.kin)
    iip3 = None if pair_error else model.iip3_dbm(curve.gate_iip3_v, signal.gm, pair_iip3_a, signal.match,
                                                  signal.kin, SOURCE_OHMS)
    load_sigma = model.resistor_sigma(constants.head_ohms, constants.body_ohms, resistor[1], resistor[2],
                                      constants.head_coefficient, constants.body_coefficient, resistor[3])
    sides = [model.vt_sigma(constants.switch_coefficient, [netlist.area(finger) for finger in side])
             for side in switches.sides]
    gm_sigma = model.vt_sigma(constants.transconductor_coefficient,
                              [netlist.area(finger) for finger in transconductor.fingers])
    offset = model.offset(float(np.mean(drops)), load_sigma, load_ohms, sides, (pair.g0, pair.h0), pair.p0,
                          curve.gm_dc, gm_sigma, zload_dc)

    # whole circuit on transistors
    transistors = conversion(corner, probed, found)
    cg_transistor_db = transistors.cg_db

    figures = [
        ("c_gain", pair.c, "model factor, LPTV of the pair per current delivered to the tail"),
        ("c_pair", transistors.c_pair, "whole circuit on transistors, transient, currents at the probes"),
        ("c_error_db", model.db20(pair.c / transistors.c_pair), "model minus transistors"),
        ("cp_ff", cp * 1e15, "model input, ac probe at the tail at the lo"),
        ("cp_2lo_ff", capacitance(2 * F_LO + F_IF) * 1e15, "model input, ac probe at the tail at twice the lo"),
        ("tail_admittance_us", abs(admittance) * 1e6, "model input, ac into m3 at the tail"),
        ("pair_output_us", pair.transfers.output_conductance.real * 1e6, "from the model, pair at the if"),
        ("gm_ms", signal.gm * 1e3, "model factor, ac at the rf with x held"),
        ("delivered", pair.delivered, "model factor, share of m3's short-circuit current that reaches the tail"),
        ("zload_kohm", zload / 1e3, "model factor, ac of the loads at the if"),
        ("kin", signal.kin, "model factor, ac at the rf"),
        ("tail_per_pad_ms", gm_delivered * signal.kin * 1e3, "from the model, m3's rf current per pad volt"),
        ("tail_per_pad_transistor_ms", transistors.tail_per_pad * 1e3, "whole circuit on transistors, transient"),
        ("match_gain", signal.match, "model input, ac at the rf"),
        ("cg_model_db", model.db20(cg), "from the model"),
        ("nf_ssb_db", noise.nf_db, "estimate from the model, .noise densities and the LPTV tail solution"),
        *((f"nf_share_{name}_pct", share * 100, "estimate from the model, share of the output noise")
          for name, share in noise.shares().items()),
        ("c_injected", c_injected, "if current per current injected at the tail, two-tone transient"),
        ("gate_iip3_mv", curve.gate_iip3_v * 1e3, "model input, transconductor dc sweep"),
        ("pair_iip3_ua", None if pair_error else pair_iip3_a * 1e6, "model input, pair two-tone transient"),
        ("iip3_dbm", iip3, "from the model"),
        ("offset_loads_mv", offset.loads_v * 1e3, "one sigma, from the model"),
        ("offset_switches_mv", offset.switches_v * 1e3, "one sigma, from the model"),
        ("offset_transconductor_mv", offset.transconductor_v * 1e3, "one sigma, from the model"),
        ("offset_3sigma_mv", offset.three_sigma_v * 1e3, "from the model"),
        ("cg_transistor_db", cg_transistor_db, "whole circuit on transistors, transient"),
        ("cg_error_db", model.db20(cg) - cg_transistor_db, "model minus transistors"),
    ]
    for name, value, source in figures:
        if value is not None:
            print(f"{name} = {value:.4g} {source}")
    if pair_error:
        raise pair_error


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError, subprocess.SubprocessError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
