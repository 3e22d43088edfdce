#!/usr/bin/env python3
"""Noise bench: the SSB noise figure estimate of culvert_mixer at one corner.

ngspice has no periodic noise analysis, so every figure printed here is an estimate. The densities come from
.noise at the quiescent point and the switching from one LO period of a transient, combined by the method of
"Periodic Time-Varying Noise in Current-Commutating CMOS Mixers" (B. Guo and G. Wen, Progress In
Electromagnetics Research, 2011), Section 2, with the tail node solved over the LO period with its capacitance.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

# one blas thread: signoff runs benches side by side, and a thread pool made the small tail solves a hundred
# times slower on a loaded machine
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).absolute().parent.parent
sys.path.insert(0, str(ROOT))

from culvert import lptv, spice_io  # noqa: E402

F_LO = 402.5e6
F_IF = 1e6
F_RF = F_LO + F_IF
LO_AMPLITUDE = 0.3
ORDERS = 25
SAMPLES = lptv.SAMPLES_PER_ORDER * ORDERS
SETTLE = 1e-6
SETTLED_VOLTS = 1e-3
# RB's top node by its hierarchical name, which a flat extracted bias keeps
IREF_NET = "xdut.xbias.nrb"
IREF_VECTOR = "v(iref)"
IREF_WINDOW = 0.3
CP_CHECK = 50e-15
CP_CHECK_TOLERANCE = 3e-15
TRUNCATION_TOLERANCE = 1e-3
T0_KELVIN = 290.0

KIT_PREFIX = "sky130_fd_pr__"
SWITCH_MODEL = KIT_PREFIX + "nfet_01v8_lvt"
CORE = "culvert_core"
TOP_NODES = "vdd 0 rf_in lo_p lo_n if_p if_n test_out sel_0 sel_1 sel_2 sel_3".split()
GROUND = spice_io.GROUND
SPICE = [ROOT / "spice" / "culvert_core.spice", ROOT / "spice" / "culvert_mixer.spice"]
BENCH_PARTS = ROOT / "benches" / "bench_parts.spice"
IF_LOAD = "xif"
SOURCE_RESISTOR = "xrf.rsrc"
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd", "nrd": "nrs", "nrs": "nrd"}

# a log line that voids a run
FAILURE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                     r"interrupted due to error|Timestep too small|no such command|"
                     r"is not a valid .* line, ignored|"
                     r"^Undefined parameter|Unable to open input file|no such vector|no such plot|has no AC value|"
                     r"Transient op started|^Too (few|many) parameters for subcircuit", re.M)


class BenchError(Exception):
    pass


class Corner:
    def __init__(self):
        names = ("HEADER", "NETLIST", "DIR", "CORNER", "TEMP")
        missing = [f"SIGNOFF_{name}" for name in names if not os.environ.get(f"SIGNOFF_{name}")]
        if missing:
            raise BenchError("not set: " + ", ".join(missing))
        self.header = Path(os.environ["SIGNOFF_HEADER"]).absolute()
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).absolute()
        self.folder = Path(os.environ["SIGNOFF_DIR"]).absolute()
        self.name = os.environ["SIGNOFF_CORNER"]
        self.kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} does not exist")
        self.folder.mkdir(parents=True, exist_ok=True)


def simulate(corner, name, text):
    deck, log = corner.folder / f"{name}.sp", corner.folder / f"{name}.log"
    deck.write_text(text)
    # HOME on the run folder: a start-up file in the caller's HOME would otherwise change the run
    environment = {name: value for name, value in os.environ.items() if not name.startswith("XDG_")}
    environment["HOME"] = str(corner.folder)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, env=environment, stdout=handle,
                              stderr=subprocess.STDOUT)
    output = log.read_text()
    found = FAILURE.search(output)
    if done.returncode != 0 or found:
        reason = f"exit code {done.returncode}"
        if found:
            reason = output[output.rfind("\n", 0, found.start()) + 1:].split("\n")[0].strip()
        raise BenchError(f"ngspice failed on {deck}: {reason}; see {log}")


def deck(title, parts, control):
    return "\n".join([f"* culvert-mixer noise bench: {title}", *parts, "", ".control", "set num_threads=1",
                      *control, ".endc", ".end", ""])


# netlist

def read_cells(netlist):
    """The cells as simulated: those of $SIGNOFF_NETLIST, then the hand SPICE levels and bench parts that it
    does not define. An extracted culvert_core in the netlist replaces the hand one."""
    cells = spice_io.read_subckts([netlist])
    for name, cell in spice_io.read_subckts([*SPICE, BENCH_PARTS]).items():
        cells.setdefault(name, cell)
    for name in ("culvert_mixer", CORE):
        if name not in cells:
            raise BenchError(f"{name} is neither in $SIGNOFF_NETLIST nor in spice/")
    return cells


def hand_levels(corner):
    """Writes the hand SPICE levels for the decks, less their .include lines and the subcircuits that
    $SIGNOFF_NETLIST defines, and returns the file's path."""
    defined = spice_io.read_subckts([corner.netlist])
    lines = ["* hand SPICE levels above the cells of $SIGNOFF_NETLIST, written by benches/noise.py"]
    for path in SPICE:
        skipping = False
        for line in path.read_text().split("\n"):
            words = line.lower().split()
            if words[:1] == [".subckt"] and len(words) > 1 and words[1] in defined:
                skipping = True
            if not skipping and words[:1] != [".include"]:
                lines.append(line)
            if words[:1] == [".ends"]:
                skipping = False
    levels = corner.folder / "hand_levels.spice"
    levels.write_text("\n".join(lines) + "\n")
    return levels


def bench_lines(lo_amplitude, parts, supply_ac=False):
    return [
        f"vsup vdd 0 dc {{vdd}}{' ac 1' if supply_ac else ''}",
        "xdut " + " ".join(TOP_NODES) + " culvert_mixer",
        f"xrf rf_in 0 bench_rf_source vrf=0 frf={F_RF:.6g}",
        f"xlo lo_p lo_n 0 bench_lo_source vlo={lo_amplitude} flo={F_LO:.6g}",
        "xif if_p if_n 0 bench_if_load",
        "xpin test_out 0 bench_test_pin",
        "xnominal inom 0 bench_iref_nominal",
        f"xiref iref {IREF_NET} 0 bench_iref_reading",
        "",
        "* test mode off",
        *(f"rsel{index} sel_{index} 0 1k" for index in range(4)),
        "",
        *parts,
    ]


def bench_instances(cells, parts=()):
    """Every instance of a bench with these parts added, flattened, with the top-level names of its nets."""
    cards = [line.strip().lower() for line in bench_lines(0, parts) if line.strip() and not line.startswith("*")]
    try:
        instances = spice_io.flatten(cells, spice_io.Subckt("bench", [], cards))
    except ValueError as error:
        raise BenchError(f"cannot flatten the bench: {error}") from None
    for instance in instances:
        if instance.leaf and instance.path.split(".")[-1].startswith("x") and \
                not instance.model.startswith(KIT_PREFIX):
            raise BenchError(f"{instance.path} calls {instance.model}, which is neither a cell nor a kit device")
    return instances


def core_ports(cells, instances):
    """The path of the one culvert_core instance and {port: top-level net} of it."""
    cores = [instance for instance in instances if instance.model == CORE and not instance.leaf]
    if len(cores) != 1:
        raise BenchError(f"the bench holds {len(cores)} instances of {CORE}, not 1")
    return cores[0].path, dict(zip(cells[CORE].ports, cores[0].nets))


class Switches:
    """The switching pair, found by the nets its devices touch: the nfet_01v8_lvt fingers in culvert_core
    between the tail x and if_p or if_n, each listed with its drain on the IF side."""

    def __init__(self, cells):
        instances = bench_instances(cells)
        core, ports = core_ports(cells, instances)
        for port in ("if_p", "if_n", "x"):
            if port not in ports:
                raise BenchError(f"{CORE} has no port {port}")
        self.drain = [ports["if_p"], ports["if_n"]]
        self.tail = ports["x"]

        # dummies have every terminal on one net
        self.sides = [[], []]
        for finger in instances:
            if not (finger.leaf and finger.model == SWITCH_MODEL and finger.path.startswith(core + ".")):
                continue
            if len(finger.nets) != 4:
                raise BenchError(f"{finger.path} has {len(finger.nets)} terminals, not 4")
            drain, gate, source, body = finger.nets
            if len(set(finger.nets)) == 1 or not {drain, source} & set(self.drain):
                continue
            if drain not in self.drain or source in self.drain:
                drain, source = source, drain
            if source != self.tail:
                raise BenchError(f"the switch finger {finger.path} joins {drain} to {source}, "
                                 f"not to the tail {self.tail}")
            parameters = finger.parameters
            if drain != finger.nets[0]:
                parameters = {SWAPPED.get(key, key): value for key, value in parameters.items()}
            self.sides[self.drain.index(drain)].append(finger._replace(nets=(drain, gate, source, body),
                                                                       parameters=parameters))

        self.gate = []
        for drain, side in zip(self.drain, self.sides):
            if not side:
                raise BenchError(f"no {SWITCH_MODEL} finger in {CORE} joins the tail {self.tail} to {drain}")
            gates = sorted({finger.nets[1] for finger in side})
            if len(gates) != 1:
                raise BenchError(f"the switch fingers between the tail and {drain} have their gates on "
                                 f"{len(gates)} nets ({', '.join(gates)}), not 1")
            self.gate += gates
        if self.gate[0] == self.gate[1]:
            raise BenchError(f"both switch sides have their gates on {self.gate[0]}")
        bodies = sorted({finger.nets[3] for side in self.sides for finger in side})
        if len(bodies) != 1:
            raise BenchError(f"the switch fingers sit on {len(bodies)} body nets ({', '.join(bodies)}), not 1")
        self.body = bodies[0]
        self.paths = {finger.path for side in self.sides for finger in side}


def bias_path(instances, core, ports):
    """The path of the block that drives vlocm into the core, found by its nets."""
    blocks = [instance.path for instance in instances
              if not instance.leaf and ports["vlocm"] in instance.nets
              and instance.path != core and not instance.path.startswith(core + ".")]
    drivers = [path for path in blocks if not any(path.startswith(other + ".") for other in blocks)]
    if len(drivers) != 1:
        raise BenchError(f"{len(drivers)} blocks beside {CORE} reach vlocm, not 1")
    return drivers[0]


def device_terms(cells, switches, parts=()):
    """{path: term} of every leaf device of a bench with these parts added, from the nets it touches. The bias
    block that drives vlocm is a term of its own, because its noise reaches the switch gates through Rlo."""
    instances = bench_instances(cells, parts)
    core, ports = core_ports(cells, instances)
    bias = bias_path(instances, core, ports)
    gate_nets = {*switches.gate, ports["lo_p"], ports["lo_n"]}
    terms = {}
    for device in instances:
        if not device.leaf:
            continue
        nets = set(device.nets)
        if device.path in switches.paths:
            term = "switch"
        elif device.path.split(".")[0] == IF_LOAD:
            term = "if_model"
        elif device.path == SOURCE_RESISTOR:
            term = "source"
        elif nets & gate_nets:
            term = "gate"
        elif device.path.startswith(core + ".") and ports["vdd"] in nets and nets & set(switches.drain):
            term = "loads"
        elif device.path.startswith(bias + "."):
            term = "bias"
        else:
            term = "transconductor"
        terms[device.path] = term
    return terms


def gate_resistors(cells, switches):
    """{gate net: [paths]} of the core's resistors that touch each switch gate (Rlo); the LO sources' own
    resistors lie outside the core and are left out."""
    instances = bench_instances(cells)
    core, _ = core_ports(cells, instances)
    found = {gate: [] for gate in switches.gate}
    for device in instances:
        name = device.path.split(".")[-1]
        resistor = device.model.startswith(KIT_PREFIX + "res_") or name.startswith("r")
        if device.leaf and resistor and device.path.startswith(core + "."):
            for gate in set(device.nets) & set(found):
                found[gate].append(device.path)
    for gate, paths in found.items():
        if not paths:
            raise BenchError(f"no resistor of {CORE} touches the switch gate {gate}")
    return found


def check_gate_resistors(resistors, devices, output="gate"):
    """Each Rlo must make noise across the gates; devices holds {(output, path): (frequencies, density)}."""
    for gate, paths in resistors.items():
        for path in paths:
            if (output, path) not in devices:
                raise BenchError(f"the resistor {path} at the switch gate {gate} has no noise generator")
            if not np.all(devices[(output, path)][1] > 0):
                raise BenchError(f"the resistor {path} at the switch gate {gate} shows no noise in .noise")


def generator_device(generator, paths):
    """The device of a noise generator. ngspice names one onoise.m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8_lvt
    or onoise_r.xrf.rsrc below the top level, and onoise_rsel0 at it."""
    name = re.sub(r"^onoise[._]", "", generator)
    if re.match(r"[a-z]\.", name):
        name = name[2:]
    words = name.split(".")
    for end in range(len(words), 0, -1):
        if ".".join(words[:end]) in paths:
            return ".".join(words[:end])
    raise BenchError(f"the noise generator {generator} belongs to no device of the bench")


def voltage(node):
    return "0" if node in GROUND else f"v({node})"


def mixer_deck(corner, title, lo_amplitude, parts, control, supply_ac=False):
    include = [corner.header, corner.netlist, hand_levels(corner), BENCH_PARTS]
    lines = [f'.include "{path}"' for path in include]
    lines += ["", *bench_lines(lo_amplitude, parts, supply_ac)]
    return deck(title, lines, control)


def check_truncation(gm1, gm2, cp, result):
    """Twice the harmonics in the tail solution must leave c and beta_eff where they are."""
    doubled = lptv.periodic(gm1, gm2, cp, F_LO, F_IF, ORDERS, 2 * lptv.HARMONICS)
    for name in ("c", "beta_eff"):
        change = getattr(doubled, name) / getattr(result, name) - 1
        if not abs(change) <= TRUNCATION_TOLERANCE:
            raise BenchError(f"{name} moves by {change:.2%} from {lptv.HARMONICS} to {2 * lptv.HARMONICS} "
                             "harmonics in the tail solution")


def check_bias(iref_ua, nominal_ua, where):
    """A dead or runaway bias loop is a valid operating point, so no estimate is formed from one."""
    if not (nominal_ua > 0 and abs(iref_ua / nominal_ua - 1) <= IREF_WINDOW):
        raise BenchError(f"the bias reference current in {where} is {iref_ua:.3g} uA, more than "
                         f"{IREF_WINDOW:.0%} from its nominal {nominal_ua:.3g} uA")


# switch bias over one LO period

def switching(corner, switches):
    period = 1 / F_LO
    nodes = [*switches.gate, *switches.drain, switches.tail, switches.body]
    probes = list(dict.fromkeys(voltage(node) for node in nodes if node not in GROUND))
    vectors = probes + [IREF_VECTOR, "v(inom)"]
    stop = SETTLE + 2 * period
    control = [
        "save " + " ".join(vectors),
        f"tran {period / SAMPLES:.6g} {stop:.9g} {SETTLE - 0.1 * period:.9g}",
        "wrdata transient.txt " + " ".join(vectors),
    ]
    simulate(corner, "transient", mixer_deck(corner, "transient with the lo running", LO_AMPLITUDE, [], control))
    time, values = spice_io.read_wrdata(corner.folder / "transient.txt", vectors)
    values["0"] = np.zeros_like(time)

    def period_of(vector, back):
        grid = stop - back * period + period * np.arange(SAMPLES) / SAMPLES
        if grid[0] < time[0]:
            raise BenchError("the transient saved less than two LO periods")
        return np.interp(grid, time, values[vector])

    for vector in probes:
        drift = abs(np.mean(period_of(vector, 1)) - np.mean(period_of(vector, 2)))
        if drift > SETTLED_VOLTS:
            raise BenchError(f"{vector} moves {drift * 1e3:.2f} mV between the last two LO periods, "
                             "so it has not settled")

    # vgs, vds and vbs of each side over the last period
    tail = period_of(voltage(switches.tail), 1)
    bias = [np.column_stack([period_of(voltage(switches.gate[side]), 1) - tail,
                             period_of(voltage(switches.drain[side]), 1) - tail,
                             period_of(voltage(switches.body), 1) - tail]) for side in (0, 1)]
    iref_ua = float(np.mean(period_of(IREF_VECTOR, 1)))
    nominal_ua = float(np.mean(period_of("v(inom)", 1)))
    return bias, iref_ua, nominal_ua


# gm of each side from a dc table of the same devices

def device_lines(side, drain, gate, source, body):
    lines = []
    for finger in side:
        values = " ".join(f"{key}={value}" for key, value in finger.parameters.items())
        name = finger.path.replace(".", "_")
        lines.append(f"x{name}_{drain} {drain} {gate} {source} {body} {finger.model} {values}")
    return lines


def gm_waveforms(corner, switches, bias):
    points = np.vstack(bias)
    low, span = points.min(axis=0), np.ptp(points, axis=0)
    vgs_step = 2e-3
    vgs = np.round(low[0], 3) - 10 * vgs_step + vgs_step * np.arange(int(span[0] / vgs_step) + 21)
    vds_step = np.round(span[1] / 4 + 0.01, 3)
    vds = np.round(low[1], 3) - 0.02 + vds_step * np.arange(5)
    vbs = np.round(low[2], 3) - 0.02 + 0.5 * (span[2] + 0.04) * np.arange(3)

    parts = [f'.include "{corner.header}"', "vg g 0 dc 0", "vd d 0 dc 0", "vb b 0 dc 0",
             "vm1 d d1 dc 0", "vm2 d d2 dc 0"]
    parts += device_lines(switches.sides[0], "d1", "g", "0", "b")
    parts += device_lines(switches.sides[1], "d2", "g", "0", "b")
    sweep = (f"dc vg {vgs[0]:.9g} {vgs[-1] + vgs_step / 2:.9g} {vgs_step:.9g} "
             f"vd {vds[0]:.9g} {vds[-1] + vds_step / 2:.9g} {vds_step:.9g}")
    control = []
    for index, level in enumerate(vbs):
        control += [f"alter vb dc = {level:.9g}", sweep, f"wrdata table_{index}.txt i(vm1) i(vm2) v(d) v(b)"]
    simulate(corner, "gm_table", deck(f"switch gm table at {corner.name}", parts, control))

    table = np.empty((2, vgs.size, vds.size, vbs.size))
    for index in range(vbs.size):
        scale, values = spice_io.read_wrdata(corner.folder / f"table_{index}.txt",
                                             ["i(vm1)", "i(vm2)", "v(d)", "v(b)"])
        asked = (np.tile(vgs, vds.size), np.repeat(vds, vgs.size), np.full(vgs.size * vds.size, vbs[index]))
        found = (scale, values["v(d)"], values["v(b)"])
        if scale.size != vgs.size * vds.size or not all(np.allclose(read, wanted, rtol=0, atol=1e-6)
                                                        for read, wanted in zip(found, asked)):
            raise BenchError(f"table_{index}.txt does not hold the {vgs.size} by {vds.size} points asked for")
        for side, vector in enumerate(("i(vm1)", "i(vm2)")):
            current = values[vector].reshape(vds.size, vgs.size).T
            table[side, :, :, index] = np.gradient(current, vgs, axis=0)
    return [lptv.grid_lookup([vgs, vds, vbs], table[side], bias[side]) for side in (0, 1)]


# one switch side at the bias of gm1max

def switch_noise(corner, switches, bias, gm_max):
    vgs, vds, vbs = bias
    parts = [f'.include "{corner.header}"', f"vg g 0 dc {vgs:.6g} ac 1", f"vd d 0 dc {vds:.6g}",
             f"vb b 0 dc {vbs:.6g}", "vm1 d d1 dc 0", "hout out 0 vm1 1"]
    parts += device_lines(switches.sides[0], "d1", "g", "0", "b")
    control = ["set sqrnoise", f"noise v(out) vg lin 2 {F_IF:.6g} {2 * F_IF:.6g} 1", "setplot previous",
               "set wr_singlescale", "set wr_vecnames", "wrdata switch_noise.txt all"]
    simulate(corner, "switch_noise", deck(f"one switch at the bias of gm1max at {corner.name}", parts, control))

    _, frequency, values = spice_io.read_wrdata_named(corner.folder / "switch_noise.txt")
    at = int(np.argmin(abs(frequency - F_IF)))
    total = values["onoise_spectrum"][at]
    flicker = sum(vector[at] for name, vector in values.items() if name.endswith(".1overf"))
    if not (total > 0 and flicker > 0):
        raise BenchError("the switch shows no drain current noise or no flicker noise in .noise")
    return total - flicker, flicker / gm_max ** 2


# tail capacitance

def tail_capacitance(corner, tail, extra=0.0):
    parts = [f"iprobe 0 {tail} dc 0 ac 1"]
    if extra:
        parts.append(f"cknown {tail} 0 {extra:.6g}")
    name = "cp_check" if extra else "cp_probe"
    control = [f"ac lin 2 {F_LO:.6g} {F_LO * 1.001:.6g}", f"wrdata {name}.txt {voltage(tail)}"]
    simulate(corner, name, mixer_deck(corner, "ac probe at the tail, lo at its common mode", 0, parts, control))
    frequency, values = spice_io.read_wrdata(corner.folder / f"{name}.txt", [voltage(tail)], complex_values=True)
    admittance = 1 / values[voltage(tail)][0]
    return admittance.imag / (2 * np.pi * frequency[0])


# densities at the quiescent point

def contributions(values):
    """{generator: density} of a noise plot, each device once, without its own parts (.id, _thermal and so on)."""
    names = [name for name in values if name.startswith("onoise") and name != "onoise_spectrum"]

    def is_part(name):
        return any(name.startswith((other + ".", other + "_")) for other in names if other != name)

    return {name: values[name] for name in names if not is_part(name)}


def noise_tables(corner, cells, switches, name, title, parts, runs, devices=None):
    """.noise for each (output, vector, band) of runs. Returns {(output, term): (frequencies, densities)}, and
    fills devices, where given, with {(output, path): (frequencies, densities)} of each device."""
    bands = {"upper": (ORDERS + 1, F_IF, F_IF + ORDERS * F_LO),
             "lower": (ORDERS, F_LO - F_IF, ORDERS * F_LO - F_IF),
             "if": (2, F_IF, 2 * F_IF)}
    control = ["save all", "op", f"let iref_ua = {IREF_VECTOR}", "let nominal_ua = v(inom)",
               f"print iref_ua > {name}_op.txt", f"print nominal_ua >> {name}_op.txt",
               "set sqrnoise", "set wr_singlescale", "set wr_vecnames"]
    for output, vector, band in runs:
        points, start, stop = bands[band]
        control += [f"noise {vector} vsup lin {points} {start:.9g} {stop:.9g} 1", "setplot previous",
                    f"wrdata noise_{output}_{band}.txt all"]
    simulate(corner, name, mixer_deck(corner, title, 0, parts, control, supply_ac=True))

    quiescent = spice_io.read_values(corner.folder / f"{name}_op.txt")
    check_bias(quiescent["iref_ua"], quiescent["nominal_ua"], f"the operating point of {name}.sp")

    terms = device_terms(cells, switches, parts)
    tables = {}
    for output, _, band in runs:
        _, frequency, values = spice_io.read_wrdata_named(corner.folder / f"noise_{output}_{band}.txt")
        found = contributions(values)
        if not np.allclose(sum(found.values()), values["onoise_spectrum"], rtol=1e-3, atol=0):
            raise BenchError(f"the generators in noise_{output}_{band}.txt do not add up to onoise_spectrum")
        by_group = {}
        for generator, density in found.items():
            device = generator_device(generator, terms)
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


def tail_parts(switches):
    # the gates are ac-grounded here, so that gate noise does not enter the tail's short
    return [
        "* ac shorts at the tail, the gates and each output, the tail and outputs sensed by 0 V sources",
        f"cxs {switches.tail} xs 1",
        "vxs xs 0 dc 0",
        "hx tail_current 0 vxs 1",
        f"cgp {switches.gate[0]} 0 1",
        f"cgn {switches.gate[1]} 0 1",
        f"cps {switches.drain[0]} ps 1",
        "vps ps 0 dc 0",
        f"cns {switches.drain[1]} ns 1",
        "vns ns 0 dc 0",
        "hifp if_current mid vps 1",
        "hifn mid 0 vns -1",
    ]


def densities(corner, cells, switches):
    tail_runs = [("tail", "v(tail_current)", "upper"), ("tail", "v(tail_current)", "lower"),
                 ("output", "v(if_current)", "if")]
    tail = noise_tables(corner, cells, switches, "tail_noise",
                        ".noise into an ac short at the tail, lo at its common mode", tail_parts(switches),
                        tail_runs)
    # The switching instants move with the difference of the gate voltages, so the gate noise is taken across
    # the pair and halved into one gate's share. vlocm's bias noise is common to both gates and only its
    # difference between them is counted this way, where one gate alone would count all of it.
    devices = {}
    across = f"v({switches.gate[0]},{switches.gate[1]})"
    gate = noise_tables(corner, cells, switches, "gate_noise", ".noise across the switch gates, lo at its common mode",
                        [], [("gate", across, "upper"), ("gate", across, "lower")], devices)
    check_gate_resistors(gate_resistors(cells, switches), devices)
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


def main():
    corner = Corner()
    cells = read_cells(corner.netlist)
    switches = Switches(cells)

    bias, iref_ua, nominal_ua = switching(corner, switches)
    print(f"iref_ua = {iref_ua:.4g} estimate input from the transient")
    print(f"iref_nominal_ua = {nominal_ua:.4g} estimate input from the bench copy of RB")
    check_bias(iref_ua, nominal_ua, "the transient")

    gm1, gm2 = gm_waveforms(corner, switches, bias)
    peak = int(np.argmax(gm1))
    s_switch, v_flicker = switch_noise(corner, switches, bias[0][peak], gm1[peak])

    cp = tail_capacitance(corner, switches.tail)
    moved = tail_capacitance(corner, switches.tail, CP_CHECK) - cp
    if abs(moved - CP_CHECK) > CP_CHECK_TOLERANCE:
        raise BenchError(f"a known {CP_CHECK * 1e15:g} fF at the tail moved the Cp reading "
                         f"by {moved * 1e15:.2f} fF")

    s_trans, s_src, s_gate, s_load = densities(corner, cells, switches)
    result = lptv.estimate(gm1, gm2, cp, F_LO, F_IF, s_trans, s_src, s_gate, s_switch, v_flicker, s_load,
                           orders=ORDERS)
    check_truncation(gm1, gm2, cp, result)
    figures = {
        "nf_ssb_db": result.nf_db,
        "c_gain": result.c,
        "alpha": result.alpha,
        "beta": result.beta,
        "beta_eff": result.beta_eff,
        "cp_ff": cp * 1e15,
        "gm1_max_ms": result.gm1_max * 1e3,
        **{f"share_{name}_pct": share * 100 for name, share in result.shares().items()},
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g} estimate from .noise and the LPTV method")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError, subprocess.SubprocessError) as error:
        print(f"noise bench: {error}", file=sys.stderr)
        sys.exit(1)
