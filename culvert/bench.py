"""The mixer on its testbench: the corner that signoff hands a command bench, the decks around the cells, and
ngspice runs in the run folder."""

from dataclasses import dataclass
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from culvert import spice_io

ROOT = Path(__file__).absolute().parent.parent
BENCH_PARTS = ROOT / "benches" / "bench_parts.spice"
GROUND = spice_io.GROUND
IREF_VECTOR = "v(iref)"
NOMINAL_VECTOR = "v(inom)"
IREF_WINDOW = 0.3

F_LO = 402.5e6
F_IF = 1e6
F_RF = F_LO + F_IF
LO_AMPLITUDE = 0.3

# the settings of signoff's own runs, so that a bench reads the same start-up file in a test as under signoff
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# a log line that voids a run
FAILURE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                     r"interrupted due to error|Timestep too small|no such command|"
                     r"is not a valid .* line, ignored|"
                     r"^Undefined parameter|Unable to open input file|no such vector|no such plot|has no AC value|"
                     r"Transient op started|^Too (few|many) parameters for subcircuit", re.M)


class BenchError(Exception):
    pass


class Corner:
    """The corner's header, netlist and run folder from signoff's settings. bench names the decks' title line."""

    def __init__(self, bench):
        names = ("HEADER", "NETLIST", "DIR", "CORNER", "TEMP")
        missing = [f"SIGNOFF_{name}" for name in names if not os.environ.get(f"SIGNOFF_{name}")]
        if missing:
            raise BenchError("not set: " + ", ".join(missing))
        self.bench = bench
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
    deck_path, log = corner.folder / f"{name}.sp", corner.folder / f"{name}.log"
    deck_path.write_text(text)

    # own start-up file and HOME on the run folder: a start-up file of the caller's would otherwise change the run
    (corner.folder / ".spiceinit").write_text(SPICEINIT)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("XDG_")}
    environment["HOME"] = str(corner.folder)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=corner.folder, env=environment, stdout=handle,
                              stderr=subprocess.STDOUT)
    output = log.read_text()
    found = FAILURE.search(output)
    if done.returncode != 0 or found:
        reason = f"exit code {done.returncode}"
        if found:
            reason = output[output.rfind("\n", 0, found.start()) + 1:].split("\n")[0].strip()
        raise BenchError(f"ngspice failed on {deck_path}: {reason}; see {log}")


def deck(corner, title, parts, control):
    return "\n".join([f"* culvert-mixer {corner.bench} bench: {title}", *parts, "", ".control",
                      "set num_threads=1", *control, ".endc", ".end", ""])


def voltage(node):
    return "0" if node in GROUND else f"v({node})"


def check_bias(iref_ua, nominal_ua, where):
    """A dead or runaway bias loop is a valid operating point, so no figure is formed from one."""
    if not (nominal_ua > 0 and abs(iref_ua / nominal_ua - 1) <= IREF_WINDOW):
        raise BenchError(f"the bias reference current in {where} is {iref_ua:.3g} uA, more than "
                         f"{IREF_WINDOW:.0%} from its nominal {nominal_ua:.3g} uA")


# the mixer and its bench parts

@dataclass(frozen=True)
class Mixer:
    """A mixer cell as the benches call it.

    nodes: the top-level nets in the order of the cell's ports.
    core: the cell that holds the switches. outputs: its drain-side ports in (positive, negative) pairs, a pair
    for each branch. tail, lo, bias_net: its ports of the tail, the LO and the bias of the switch gates.
    iref_net: RB's top node by its hierarchical name.
    lo_sources, if_loads: the bench's cards, the LO's with {vlo} and {flo} in them.
    selects: the test mux selects, held low.
    units: the switches in parallel on each drain side, each with a gate net of its own.
    spice: the hand SPICE levels.
    """
    cell: str
    nodes: tuple
    core: str
    outputs: tuple
    tail: str
    lo: tuple
    bias_net: str
    iref_net: str
    lo_sources: tuple
    if_loads: tuple
    selects: int
    units: int
    spice: tuple

    def lines(self, rf_amplitude, lo_amplitude, parts=(), supply_ac=False):
        return [
            f"vsup vdd 0 dc {{vdd}}{' ac 1' if supply_ac else ''}",
            "xdut " + " ".join(self.nodes) + f" {self.cell}",
            f"xrf rf_in 0 bench_rf_source vrf={rf_amplitude:g} frf={F_RF:.6g}",
            *(card.format(vlo=f"{lo_amplitude:g}", flo=f"{F_LO:.6g}") for card in self.lo_sources),
            *self.if_loads,
            "xpin test_out 0 bench_test_pin",
            "xnominal inom 0 bench_iref_nominal",
            f"xiref iref {self.iref_net} 0 bench_iref_reading",
            "",
            "* test mode off",
            *(f"rsel{index} sel_{index} 0 1k" for index in range(self.selects)),
            "",
            *parts,
        ]

    @property
    def if_models(self):
        return tuple(card.split()[0].lower() for card in self.if_loads)


SINGLE = Mixer(
    cell="culvert_mixer",
    nodes=tuple("vdd 0 rf_in lo_p lo_n if_p if_n test_out sel_0 sel_1 sel_2 sel_3".split()),
    core="culvert_core",
    outputs=(("if_p", "if_n"),),
    tail="x",
    lo=("lo_p", "lo_n"),
    bias_net="vlocm",
    iref_net="xdut.xbias.nrb",
    lo_sources=("xlo lo_p lo_n 0 bench_lo_source vlo={vlo} flo={flo}",),
    if_loads=("xif if_p if_n 0 bench_if_load",),
    selects=4,
    units=1,
    spice=(ROOT / "spice" / "culvert_core.spice", ROOT / "spice" / "culvert_mixer.spice"),
)

QUADRATURE = Mixer(
    cell="culvert_mixer_iq",
    nodes=tuple("vdd 0 rf_in lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n test_out "
                "sel_0 sel_1 sel_2 sel_3 sel_4 sel_5".split()),
    core="culvert_core_iq",
    outputs=(("if_i_p", "if_i_n"), ("if_q_p", "if_q_n")),
    tail="x",
    lo=("lo_i_p", "lo_i_n", "lo_q_p", "lo_q_n"),
    bias_net="vlocm",
    iref_net="xdut.xbias.nrb",
    lo_sources=("xlo lo_i_p lo_i_n lo_q_p lo_q_n 0 bench_lo_quadrature vlo={vlo} flo={flo}",),
    if_loads=("xif_i if_i_p if_i_n 0 bench_if_load", "xif_q if_q_p if_q_n 0 bench_if_load"),
    selects=6,
    units=1,
    spice=(ROOT / "spice" / "culvert_core_iq.spice", ROOT / "spice" / "culvert_mixer_iq.spice"),
)


def read_cells(mixer, netlist):
    """The cells as simulated: those of $SIGNOFF_NETLIST, then the hand SPICE levels and bench parts that it
    does not define. An extracted core in the netlist replaces the hand one."""
    cells = spice_io.read_subckts([netlist])
    for name, cell in spice_io.read_subckts([*mixer.spice, BENCH_PARTS]).items():
        cells.setdefault(name, cell)
    for name in (mixer.cell, mixer.core):
        if name not in cells:
            raise BenchError(f"{name} is neither in $SIGNOFF_NETLIST nor in spice/")
    return cells


def hand_levels(corner, mixer):
    """Writes the hand SPICE levels for the decks, less their .include lines and the subcircuits that
    $SIGNOFF_NETLIST defines, and returns the file's path."""
    defined = spice_io.read_subckts([corner.netlist])
    lines = [f"* hand SPICE levels above the cells of $SIGNOFF_NETLIST, for the {corner.bench} bench"]
    for path in mixer.spice:
        skipping = False
        for line in Path(path).read_text().split("\n"):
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


def mixer_deck(corner, mixer, title, lines, control, netlist=None):
    """A deck of the whole mixer at the corner: the header, the cells, the hand levels and the bench parts, then
    lines from Mixer.lines()."""
    include = [corner.header, netlist or corner.netlist, hand_levels(corner, mixer), BENCH_PARTS]
    parts = [f'.include "{path}"' for path in include]
    return deck(corner, title, parts + ["", *lines], control)


def window(path, vectors, step, start, length):
    """Uniform samples from a linearized transient, over exactly length seconds from start."""
    time, values = spice_io.read_wrdata(path, vectors)
    first = int(round(start / step))
    count = int(round(length / step))
    if time.size < first + count or abs(time[first] - start) > 1e-3 * step:
        raise BenchError(f"{path.name} does not hold {length * 1e6:g} us from {start * 1e6:g} us at {step:g} s steps")
    span = slice(first, first + count)
    return time[span], {name: vector[span] for name, vector in values.items()}


def last_periods(path, vectors, period, samples, stop, settled_volts, probes):
    """One LO period of each vector, counted back from stop, on a uniform grid of samples, from a wrdata file of
    a transient. Each probe's mean must move by no more than settled_volts between the last two periods. Returns
    period_of(vector, back), back = 1 for the last period."""
    time, values = spice_io.read_wrdata(path, vectors)
    values["0"] = np.zeros_like(time)

    def period_of(vector, back):
        grid = stop - back * period + period * np.arange(samples) / samples
        if grid[0] < time[0]:
            raise BenchError("the transient saved less than two LO periods")
        return np.interp(grid, time, values[vector])

    for vector in probes:
        drift = abs(np.mean(period_of(vector, 1)) - np.mean(period_of(vector, 2)))
        if drift > settled_volts:
            raise BenchError(f"{vector} moves {drift * 1e3:.2f} mV between the last two LO periods, "
                             "so it has not settled")
    return period_of
