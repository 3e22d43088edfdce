"""Blocks of the mixer found in its cells by the nets that their devices touch, as a bench flattens them."""

import re
from typing import NamedTuple

import numpy as np

from culvert import spice_io
from culvert.bench import BenchError

KIT_PREFIX = "sky130_fd_pr__"
SWITCH_MODEL = KIT_PREFIX + "nfet_01v8_lvt"
GM_MODEL = KIT_PREFIX + "nfet_01v8"
RESISTOR = re.compile(r"(sky130_fd_pr__res_\w+_po)(?:_(\d+)p(\d+))?$")
SOURCE_RESISTOR = "xrf.rsrc"
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd", "nrd": "nrs", "nrs": "nrd"}


def bench_instances(mixer, cells, parts=()):
    """Every instance of a bench with these parts added, flattened, with the top-level names of its nets."""
    cards = [line.strip().lower() for line in mixer.lines(0, 0, parts) if line.strip() and not line.startswith("*")]
    try:
        instances = spice_io.flatten(cells, spice_io.Subckt("bench", [], cards))
    except ValueError as error:
        raise BenchError(f"cannot flatten the bench: {error}") from None
    for instance in instances:
        if instance.leaf and instance.path.split(".")[-1].startswith("x") and \
                not instance.model.startswith(KIT_PREFIX):
            raise BenchError(f"{instance.path} calls {instance.model}, which is neither a cell nor a kit device")
    return instances


def core_ports(mixer, cells, instances):
    """The path of the one core instance and {port: top-level net} of it."""
    cores = [instance for instance in instances if instance.model == mixer.core and not instance.leaf]
    if len(cores) != 1:
        raise BenchError(f"the bench holds {len(cores)} instances of {mixer.core}, not 1")
    return cores[0].path, dict(zip(cells[mixer.core].ports, cores[0].nets))


class Switches:
    """The switches, found by the nets their devices touch: the nfet_01v8_lvt fingers in the core between the
    tail and a drain side, each listed with its drain on the IF side. drain, gate, gates and sides hold one entry
    a drain side, in the order of the mixer's outputs, so that a pair's positive side comes first. A side is
    built of the mixer's units, switches in parallel whose gates are driven alike through their own coupling, so
    gates lists its gate nets and gate the first of them."""

    def __init__(self, mixer, cells):
        instances = bench_instances(mixer, cells)
        core, ports = core_ports(mixer, cells, instances)
        outputs = [port for pair in mixer.outputs for port in pair]
        for port in (*outputs, mixer.tail):
            if port not in ports:
                raise BenchError(f"{mixer.core} has no port {port}")
        self.drain = [ports[port] for port in outputs]
        self.tail = ports[mixer.tail]

        # dummies have every terminal on one net
        self.sides = [[] for _ in self.drain]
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

        self.gates = []
        for drain, side in zip(self.drain, self.sides):
            if not side:
                raise BenchError(f"no {SWITCH_MODEL} finger in {mixer.core} joins the tail {self.tail} to {drain}")
            gates = sorted({finger.nets[1] for finger in side})
            if len(gates) != mixer.units:
                raise BenchError(f"the switch fingers between the tail and {drain} have their gates on "
                                 f"{len(gates)} nets ({', '.join(gates)}), not {mixer.units}")
            self.gates.append(gates)
        self.gate = [gates[0] for gates in self.gates]
        for index, gates in enumerate(self.gates):
            for other, earlier in enumerate(self.gates[:index]):
                for gate in set(gates) & set(earlier):
                    raise BenchError(f"both switch sides of {self.drain[other]} and {self.drain[index]} have "
                                     f"their gates on {gate}")
        bodies = sorted({finger.nets[3] for side in self.sides for finger in side})
        if len(bodies) != 1:
            raise BenchError(f"the switch fingers sit on {len(bodies)} body nets ({', '.join(bodies)}), not 1")
        self.body = bodies[0]
        self.paths = {finger.path for side in self.sides for finger in side}


def bias_path(mixer, instances, core, ports):
    """The path of the block that drives the switch gates' bias into the core, found by its nets."""
    blocks = [instance.path for instance in instances
              if not instance.leaf and ports[mixer.bias_net] in instance.nets
              and instance.path != core and not instance.path.startswith(core + ".")]
    drivers = [path for path in blocks if not any(path.startswith(other + ".") for other in blocks)]
    if len(drivers) != 1:
        raise BenchError(f"{len(drivers)} blocks beside {mixer.core} reach {mixer.bias_net}, not 1")
    return drivers[0]


# noise generators by the nets their devices touch

def device_terms(mixer, cells, switches, parts=()):
    """{path: term} of every leaf device of a bench with these parts added, from the nets it touches. The bias
    block that drives the gates' bias is a term of its own, because its noise reaches the switch gates through
    Rlo."""
    instances = bench_instances(mixer, cells, parts)
    core, ports = core_ports(mixer, cells, instances)
    bias = bias_path(mixer, instances, core, ports)
    gate_nets = {*(gate for gates in switches.gates for gate in gates), *(ports[port] for port in mixer.lo)}
    loads = load_resistors(instances, core, ports["vdd"], switches.drain)
    terms = {}
    for device in instances:
        if not device.leaf:
            continue
        nets = set(device.nets)
        if device.path in switches.paths:
            term = "switch"
        elif device.path.split(".")[0] in mixer.if_models:
            term = "if_model"
        elif device.path == SOURCE_RESISTOR:
            term = "source"
        elif nets & gate_nets:
            term = "gate"
        elif device.path in loads:
            term = "loads"
        elif device.path.startswith(bias + "."):
            term = "bias"
        else:
            term = "transconductor"
        terms[device.path] = term
    return terms


def load_resistors(instances, core, vdd, drains):
    """Paths of the core's resistors from vdd to a switch drain, alone or in a series chain whose inner nets
    join exactly two such resistors and nothing but wiring capacitance."""
    resistors = [device for device in instances if device.leaf and device.path.startswith(core + ".")
                 and device.model.startswith(KIT_PREFIX + "res_")]
    touching = {}
    for device in instances:
        if device.leaf and not device.path.split(".")[-1].startswith("c"):
            for net in set(device.nets):
                touching.setdefault(net, set()).add(device.path)
    ends = {vdd, *drains}
    paths = {device.path for device in resistors}

    def inner(net):
        return net not in ends and len(touching[net]) == 2 and touching[net] <= paths

    found = {}
    for device in resistors:
        terminals = device.nets[:2]
        if all(net in ends or inner(net) for net in terminals) and set(terminals) & ends \
                and len(set(terminals)) == 2:
            found[device.path] = terminals
    # each half of a chain needs its partner across the inner net
    return {path for path, terminals in found.items()
            if all(not inner(net) or touching[net] <= set(found) for net in terminals)}


def gate_resistors(mixer, cells, switches):
    """{gate net: [paths]} of the core's resistors that touch each switch gate (Rlo); the LO sources' own
    resistors lie outside the core and are left out."""
    instances = bench_instances(mixer, cells)
    core, _ = core_ports(mixer, cells, instances)
    found = {gate: [] for gates in switches.gates for gate in gates}
    for device in instances:
        name = device.path.split(".")[-1]
        resistor = device.model.startswith(KIT_PREFIX + "res_") or name.startswith("r")
        if device.leaf and resistor and device.path.startswith(core + "."):
            for gate in set(device.nets) & set(found):
                found[gate].append(device.path)
    for gate, paths in found.items():
        if not paths:
            raise BenchError(f"no resistor of {mixer.core} touches the switch gate {gate}")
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


def contributions(values):
    """{generator: density} of a noise plot, each device once, without its own parts (.id, _thermal and so on)."""
    names = [name for name in values if name.startswith("onoise") and name != "onoise_spectrum"]

    def is_part(name):
        return any(name.startswith((other + ".", other + "_")) for other in names if other != name)

    return {name: values[name] for name in names if not is_part(name)}


# the transconductor and the loads

class Transconductor:
    """M3: the nfet_01v8 fingers in the core with the tail on their drain or source."""

    def __init__(self, mixer, cells, switches):
        instances = bench_instances(mixer, cells)
        core, _ = core_ports(mixer, cells, instances)
        tail = switches.tail
        self.fingers, gates, sources = [], set(), set()
        for finger in instances:
            if not (finger.leaf and finger.model == GM_MODEL and finger.path.startswith(core + ".")):
                continue
            drain, gate, source, _ = finger.nets
            if len(set(finger.nets)) == 1 or tail not in (drain, source):
                continue
            self.fingers.append(finger)
            gates.add(gate)
            sources.add(source if drain == tail else drain)
        if not self.fingers:
            raise BenchError(f"no {GM_MODEL} finger in {mixer.core} touches the tail {tail}")
        if len(gates) != 1 or len(sources) != 1:
            raise BenchError(f"the transconductor fingers sit on {len(gates)} gate and {len(sources)} source nets, "
                             "not one of each")
        self.gate, self.source = gates.pop(), sources.pop()


class Loads:
    """The devices of the core that touch only vdd, ground and the IF nodes of one branch, and among them the two
    load resistors from vdd to its positive and negative output."""

    def __init__(self, mixer, cells, branch=0):
        instances = bench_instances(mixer, cells)
        core, ports = core_ports(mixer, cells, instances)
        supply, outputs = ports["vdd"], [ports[port] for port in mixer.outputs[branch]]
        allowed = {supply, "0", *outputs}
        self.devices = [device for device in instances
                        if device.leaf and device.path.startswith(core + ".") and set(device.nets) <= allowed
                        and set(device.nets) & set(outputs) and len(set(device.nets)) > 1]
        self.resistors = []
        for output in outputs:
            found = [device for device in self.devices if RESISTOR.match(device.model)
                     and set(device.nets[:2]) == {supply, output}]
            if len(found) != 1:
                raise BenchError(f"{len(found)} poly resistors join vdd to {output} in {mixer.core}, not 1")
            self.resistors.append(found[0])
        self.supply, self.outputs = supply, outputs

    def cards(self):
        lines = []
        for device in self.devices:
            name = device.path.replace(".", "_")
            nets = " ".join(device.nets)
            if device.path.split(".")[-1].startswith("x"):
                values = " ".join(f"{key}={value}" for key, value in device.parameters.items())
                lines.append(f"x{name} {nets} {device.model} {values}")
            else:
                lines.append(f"{device.path.split('.')[-1][0]}{name} {nets} {device.model}")
        return lines


def device_lines(side, drain, gate, source, body):
    """The fingers of one switch side as cards of their own between these nets, drain first."""
    lines = []
    for finger in side:
        values = " ".join(f"{key}={value}" for key, value in finger.parameters.items())
        name = finger.path.replace(".", "_")
        lines.append(f"x{name}_{drain} {drain} {gate} {source} {body} {finger.model} {values}")
    return lines


def number(instance, key, default=None):
    text = instance.parameters.get(key)
    if text is None:
        if default is None:
            raise BenchError(f"{instance.path} gives no {key}")
        return default
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"{instance.path} gives {key}={text}, which is not a number") from None


def area(instance):
    if number(instance, "m", 1.0) != 1:
        raise BenchError(f"{instance.path} has m={instance.parameters['m']}, whose copies share one mismatch draw")
    return number(instance, "w") * number(instance, "l") * number(instance, "mult", 1.0)


def resistor_size(instance):
    """(kit device, w, l, mult) of a poly resistor, whose width may be in its model's name (_1p41)."""
    match = RESISTOR.match(instance.model)
    if not match:
        raise BenchError(f"{instance.path} is a {instance.model}, not a poly resistor")
    width = float(f"{match[2]}.{match[3]}") if match[2] else number(instance, "w")
    return match[1], width, number(instance, "l"), number(instance, "mult", 1.0)


# 0 v sources in series with fingers on a net

class Probe(NamedTuple):
    cell: str
    net: str
    fingers: tuple
    model: str
    source: str
    vector: str


def probe(instances, cells, fingers, net, source):
    """A 0 V source between the net and the terminals of these fingers on it, placed in the one cell that holds
    them all. The vector is the current that the fingers draw from the net."""
    by_path = {instance.path: instance for instance in instances}
    parents = {finger.path.rsplit(".", 1)[0] for finger in fingers}
    if len(parents) != 1:
        raise BenchError(f"the fingers on {net} sit in {len(parents)} cells, so one probe cannot carry their current")
    parent = parents.pop()
    if parent not in by_path or by_path[parent].leaf:
        raise BenchError(f"{parent} is not a subcircuit instance of the bench")
    cell = by_path[parent].model
    calls = [instance for instance in instances if instance.model == cell and not instance.leaf]
    if len(calls) != 1:
        raise BenchError(f"{cell} is called {len(calls)} times in the bench, so a probe in it is not one current")

    cards = {name: nodes for name, nodes, _, _ in cells[cell].instances()}
    local = set()
    names = []
    for finger in fingers:
        name = finger.path.rsplit(".", 1)[1]
        nodes = cards[name]
        local |= {node for node, top in zip(nodes, by_path[finger.path].nets) if top == net}
        names.append(name)
    if len(local) != 1:
        raise BenchError(f"the fingers reach {net} through {len(local)} nets of {cell}, not 1")
    models = {finger.model for finger in fingers}
    if len(models) != 1:
        raise BenchError(f"the fingers on {net} are of {len(models)} device models, not 1")
    return Probe(cell, local.pop(), tuple(names), models.pop(), source, f"i(v.{parent}.{source})")


def insert_probes(text, probes):
    """The netlist text with each probe's fingers moved from its net to a new one, and the probe's 0 V source
    from the net to the new one. A finger's nodes must sit on its first line."""
    result, cell, pending, moved = [], None, [], set()
    for line in text.split("\n"):
        words = line.split()
        lowered = [word.lower() for word in words]
        if pending and not line.lstrip().startswith("+"):
            result += pending
            pending = []
        if lowered[:1] == [".subckt"] and len(words) > 1:
            cell = lowered[1]
            pending = [f"{item.source} {item.net} {item.net}_probe dc 0" for item in probes if item.cell == cell]
        elif lowered[:1] == [".ends"]:
            cell = None
        elif cell and lowered:
            for item in probes:
                if item.cell != cell or lowered[0] not in item.fingers:
                    continue
                nodes = lowered.index(item.model) if item.model in lowered else 0
                if item.net not in lowered[1:nodes]:
                    raise BenchError(f"{words[0]} of {cell} does not show {item.net} among the nodes of its "
                                     "first line")
                words = [f"{item.net}_probe" if 0 < index < nodes and word.lower() == item.net else word
                         for index, word in enumerate(words)]
                moved.add((cell, lowered[0]))
            line = " ".join(words) if (cell, lowered[0]) in moved else line
        result.append(line)
    result += pending

    wanted = {(item.cell, name) for item in probes for name in item.fingers}
    if moved != wanted:
        missing = ", ".join(f"{name} in {cell}" for cell, name in sorted(wanted - moved))
        raise BenchError(f"the netlist does not hold {missing}")
    return "\n".join(result)


def check_probe_nets(cells, probes):
    for item in probes:
        taken = {word for card in cells[item.cell].cards for word in spice_io.split_card(card)}
        if f"{item.net}_probe" in taken:
            raise BenchError(f"{item.cell} already has a net {item.net}_probe")
