"""Finger order and dummy count of the matched rows in a built GDS.

Every finger is named from the layout alone. A transistor finger is a gate over diffusion, named by the
labelled nets that its two diffusion strips reach through contacts and metal. A resistor finger is a body
under the poly resistor marker, named by the nets that its two heads reach; where a head meets an unlabelled
net that joins only one other resistor head, the finger belongs to a series chain and is named by the
chain's two ends. A finger whose terminals are all on one net is a dummy, which is what LVS drops. The row is the run of fingers between the first and the last
active one, and each end must continue into the planned number of dummies in the same diffusion at the pitch.
The count of each kind of finger must equal that among the devices of the extracted netlist, so that the GDS
that was read is the circuit that was extracted.
"""

from collections import Counter
from dataclasses import dataclass
from pathlib import Path
import re
import statistics

import klayout.db as db

# sky130 GDS layers
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RESISTOR = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
# each conductor with its label and pin layers
METALS = {
    "li": (LI, (67, 5), (67, 16)),
    "met1": (MET1, (68, 5), (68, 16)),
    "met2": (MET2, (69, 5), (69, 16)),
    "met3": (MET3, (70, 5), (70, 16)),
    "met4": (MET4, (71, 5), (71, 16)),
}

DUMMY = "D"
UNKNOWN = "?"
JOINED_LABELS = "+"
SIZE_TOLERANCE = 0.01
PITCH_TOLERANCE_UM = 0.005


class FingerOrderError(Exception):
    pass


@dataclass(frozen=True)
class RowPlan:
    name: str
    kind: str          # "mos" or "resistor"
    order: str         # the active fingers from one end to the other
    dummies: int       # at each end
    fingers: dict      # letter: (net at one terminal, net at the other)
    model: str         # the extracted device's model, or its start


@dataclass(frozen=True)
class Finger:
    position: float    # centre along the row, um
    span: tuple        # extent across the row, um
    width: float       # extent along the row, um
    island: int        # diffusion island, or 0 for a resistor array
    nets: tuple        # names of the terminals' nets: (one side, other side, gate) or (one head, other head)
    shorted: bool      # every terminal on one net
    ends: tuple        # the two sides, or a series chain's two ends

    def letter(self, plan):
        if self.shorted:
            return DUMMY
        ends = sorted(self.ends)
        for letter, pair in plan.fingers.items():
            if ends == sorted(pair):
                return letter
        return UNKNOWN


@dataclass(frozen=True)
class RowResult:
    plan: RowPlan
    order: str
    out_of_order: int
    dummies_missing: int
    dummies_apart: int
    counts: Counter    # fingers of each letter, in the row or apart from it

    def figures(self):
        return {
            f"{self.plan.name}_out_of_order": self.out_of_order,
            f"{self.plan.name}_dummies_missing": self.dummies_missing,
            f"{self.plan.name}_dummies_apart": self.dummies_apart,
        }

    def text(self):
        expected = DUMMY * self.plan.dummies + self.plan.order + DUMMY * self.plan.dummies
        return f"{self.plan.name} order: {' '.join(self.order)} (plan {' '.join(expected)})"


PAIR = RowPlan("pair", "mos", "AABBBBAA", 2, {"A": ("if_p", "x"), "B": ("if_n", "x")},
               "sky130_fd_pr__nfet_01v8_lvt")
LOADS = RowPlan("load", "resistor", "PN", 1, {"P": ("if_p", "vdd"), "N": ("if_n", "vdd")},
                "sky130_fd_pr__res_high_po")
PLANS = (PAIR, LOADS)

# culvert_bias: K is MK, R is MREF, both in W = 12 L = 2 fingers; A is MP1 and B is MP2; in the resistor
# array A is RB and B is RRG, eight 1.66 um units each
REFERENCE = RowPlan("reference", "mos", "KKKKDDRRDDKKKK", 1, {"K": ("nrb", "pb"), "R": ("nb1", "vss")},
                    "sky130_fd_pr__nfet_01v8")
MIRROR = RowPlan("mirror", "mos", "ABBA", 1, {"A": ("nb1", "vdd"), "B": ("pb", "vdd")}, "sky130_fd_pr__pfet_01v8")
ARRAY = RowPlan("array", "resistor", "AABBBBAAAABBBBAA", 1, {"A": ("nrb", "vss"), "B": ("nrg1", "vss")},
                "sky130_fd_pr__res_high_po")
BIAS_PLANS = (REFERENCE, MIRROR, ARRAY)

# culvert_core_iq: I J Q R are the switches on if_i_p, if_i_n, if_q_p and if_q_n, sixteen units of two fingers;
# in the loads each letter is one load of two halves in series
QUADRATURE_PAIR = RowPlan("iq_pair", "mos", "IIQQRRJJRRJJQQJJIIQQIIRRIIRRQQJJ", 2,
                          {"I": ("if_i_p", "x"), "J": ("if_i_n", "x"), "Q": ("if_q_p", "x"), "R": ("if_q_n", "x")},
                          "sky130_fd_pr__nfet_01v8_lvt")
QUADRATURE_LOADS = RowPlan("iq_load", "resistor", "IRQJRIJQ", 1,
                           {"I": ("if_i_p", "vdd"), "J": ("if_i_n", "vdd"), "Q": ("if_q_p", "vdd"),
                            "R": ("if_q_n", "vdd")},
                           "sky130_fd_pr__res_high_po")
QUADRATURE_PLANS = (QUADRATURE_PAIR, QUADRATURE_LOADS)

CELLS = {"culvert_core": PLANS, "culvert_bias": BIAS_PLANS, "culvert_core_iq": QUADRATURE_PLANS}


def chain_ends(pairs, internal):
    """The far ends of each two-terminal element's series chain through the internal nets."""
    touching = {}
    for index, pair in enumerate(pairs):
        for net in set(pair):
            touching.setdefault(net, []).append(index)

    def walk(index, net):
        seen = {index}
        while net in internal:
            onward = [other for other in touching[net] if other not in seen]
            if len(onward) != 1:
                raise FingerOrderError(f"series chain through {net} does not continue to one element")
            index = onward[0]
            seen.add(index)
            a, b = pairs[index]
            net = b if a == net else a
        return net

    return [(a, a) if a == b else (walk(index, a), walk(index, b)) for index, (a, b) in enumerate(pairs)]


def inner_point(polygon):
    trapezoid = polygon.decompose_trapezoids()[0]
    points = list(trapezoid.each_point())
    return db.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))


class Drawing:
    """The flattened top cell with its nets traced from diffusion and poly up to met4."""

    def __init__(self, path, top=None):
        path = Path(path)
        if not path.is_file():
            raise FingerOrderError(f"{path} is missing")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise FingerOrderError(f"{path} cannot be read: {error}") from None
        if top is None:
            tops = list(self.layout.each_top_cell())
            if len(tops) != 1:
                raise FingerOrderError(f"{path} holds {len(tops)} top cells, not 1")
            cell = self.layout.cell(tops[0])
        else:
            cell = self.layout.cell(top)
            if cell is None:
                raise FingerOrderError(f"{path} holds no cell {top}")
        self.layout.flatten(cell.cell_index(), -1, True)
        self.cell = cell
        self.dbu = self.layout.dbu
        self._trace()

    def _index(self, layer):
        return self.layout.find_layer(*layer)

    def region(self, layer):
        index = self._index(layer)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def _trace(self):
        l2n = db.LayoutToNetlist(self.cell.name, self.dbu)
        derived = {}

        def layer(key, region):
            derived[key] = region
            l2n.register(region, key)
            return region

        diff = self.region(DIFF)
        poly = self.region(POLY)
        marker = self.region(POLY_RESISTOR)
        capm = self.region(CAPM)
        layer("sd", diff - poly)
        layer("tap", self.region(TAP))
        layer("poly", poly - marker)
        layer("licon", self.region(LICON))
        layer("mcon", self.region(MCON))
        layer("via1", self.region(VIA1))
        layer("via2", self.region(VIA2))
        # via3 on a MIM top plate lands on capm, not on the met3 under it
        layer("via3", self.region(VIA3) - capm)
        for name, (drawing, _, pin) in METALS.items():
            layer(name, (self.region(drawing) + self.region(pin)).merged())

        chain = ["licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4"]
        for name in derived:
            l2n.connect(derived[name])
        for name in ("sd", "tap", "poly"):
            l2n.connect(derived[name], derived["licon"])
        for lower, upper in zip(chain, chain[1:]):
            l2n.connect(derived[lower], derived[upper])
        l2n.extract_netlist()

        self.l2n = l2n
        self.layers = derived
        self.names = {}
        for name, layers in METALS.items():
            for index in (self._index(layer) for layer in layers):
                if index is not None:
                    self._read_labels(index, derived[name])

    def _read_labels(self, index, conductor):
        shapes = self.cell.begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_text():
                text = shapes.shape().text.transformed(shapes.trans())
                net = self.l2n.probe_net(conductor, db.Point(text.x, text.y))
                if net is not None:
                    self.names.setdefault(net.cluster_id, set()).add(text.string)
            shapes.next()

    def net(self, layer, polygon):
        net = self.l2n.probe_net(self.layers[layer], inner_point(polygon))
        if net is None:
            raise FingerOrderError(f"no net found on {layer} at {polygon.bbox().to_dtype(self.dbu)}")
        return net.cluster_id

    def name(self, cluster):
        labels = self.names.get(cluster)
        if not labels:
            return f"net{cluster}"
        return JOINED_LABELS.join(sorted(labels))

    def mos_fingers(self):
        diff = self.region(DIFF)
        islands = list(diff.each())
        gates = self.region(POLY) & diff
        strips = self.layers["sd"]
        fingers = []
        for gate in gates.each():
            box = gate.bbox()
            vertical = box.height() >= box.width()
            sides = list(strips.interacting(db.Region(gate).sized(1)).each())
            if len(sides) != 2:
                raise FingerOrderError(f"gate at {box.to_dtype(self.dbu)} has {len(sides)} diffusion strips "
                                       "beside it")
            sides.sort(key=lambda side: side.bbox().center().x if vertical else side.bbox().center().y)
            clusters = [self.net("sd", side) for side in sides] + [self.net("poly", gate)]
            island = next(index for index, shape in enumerate(islands)
                          if not (db.Region(shape) & db.Region(gate)).is_empty())
            fingers.append(self._finger(box, vertical, island, clusters))
        return fingers

    def transistor_nets(self):
        """Clusters that reach a diffusion strip or a gate."""
        diff = self.region(DIFF)
        gates = self.region(POLY) & diff
        clusters = {self.net("sd", strip) for strip in self.layers["sd"].each()}
        return clusters | {self.net("poly", gate) for gate in gates.each()}

    def resistor_fingers(self):
        heads = self.layers["poly"]
        bodies = []
        for body in (self.region(POLY_RESISTOR) & self.region(POLY)).each():
            box = body.bbox()
            vertical = box.height() >= box.width()
            ends = list(heads.interacting(db.Region(body).sized(1)).each())
            if len(ends) != 2:
                raise FingerOrderError(f"resistor body at {box.to_dtype(self.dbu)} has {len(ends)} heads")
            bodies.append((box, vertical, tuple(self.net("poly", end) for end in ends)))

        # series nodes: unlabelled, between exactly two heads of different bodies, and on no transistor
        heads_on = Counter(net for _, _, pair in bodies if pair[0] != pair[1] for net in pair)
        transistors = self.transistor_nets() if heads_on else set()
        internal = {net for net, count in heads_on.items()
                    if count == 2 and net not in self.names and net not in transistors}
        ends = chain_ends([pair for _, _, pair in bodies], internal)
        return [self._finger(box, vertical, 0, pair, chain) for (box, vertical, pair), chain in zip(bodies, ends)]

    def _finger(self, box, vertical, island, clusters, ends=None):
        box = box.to_dtype(self.dbu)
        if vertical:
            position, span, width = box.center().x, (box.bottom, box.top), box.width()
        else:
            position, span, width = box.center().y, (box.left, box.right), box.height()
        ends = clusters[:2] if ends is None else ends
        return Finger(position, span, width, island, tuple(self.name(c) for c in clusters), len(set(clusters)) == 1,
                      tuple(self.name(c) for c in ends))


def close(a, b, tolerance):
    return abs(a - b) <= tolerance * max(abs(a), abs(b))


def measure_row(fingers, plan):
    active = [f for f in fingers if f.letter(plan) in plan.fingers]
    if not active:
        nets = sorted({net for pair in plan.fingers.values() for net in pair})
        raise FingerOrderError(f"no finger of the {plan.name} row reaches its planned nets ({', '.join(nets)})")
    # the row is the commonest finger size among those on the planned nets; a lone device elsewhere on the
    # same nets, such as a start-up transistor, is not part of it
    sizes = Counter((round(f.width, 2), round(f.span[1] - f.span[0], 2)) for f in active)
    size = max(sizes, key=lambda key: (sizes[key], key))
    reference = min((f for f in active if (round(f.width, 2), round(f.span[1] - f.span[0], 2)) == size),
                    key=lambda f: f.position)
    length = reference.span[1] - reference.span[0]

    def alike(finger):
        return (close(finger.width, reference.width, SIZE_TOLERANCE)
                and close(finger.span[1] - finger.span[0], length, SIZE_TOLERANCE)
                and finger.span[0] < reference.span[1] and reference.span[0] < finger.span[1])

    row = sorted((f for f in fingers if alike(f)), key=lambda f: f.position)
    active = [f for f in active if alike(f)]
    first = row.index(min(active, key=lambda f: f.position))
    last = row.index(max(active, key=lambda f: f.position))
    core = row[first:last + 1]
    letters = "".join(f.letter(plan) for f in core)
    out_of_order = abs(len(letters) - len(plan.order)) + sum(a != b for a, b in zip(letters, plan.order))

    steps = [b.position - a.position for a, b in zip(core, core[1:])]
    pitch = statistics.median(steps) if steps else None

    def end(outward):
        in_row = []
        previous, beyond = (core[-1], row[last + 1:]) if outward > 0 else (core[0], row[:first][::-1])
        for finger in beyond:
            at_pitch = pitch is None or abs(abs(finger.position - previous.position) - pitch) <= PITCH_TOLERANCE_UM
            if finger.shorted and finger.island == previous.island and at_pitch:
                in_row.append(finger)
                previous = finger
            else:
                break
        apart = sum(f.shorted for f in beyond[len(in_row):])
        return in_row, apart

    left, left_apart = end(-1)
    right, right_apart = end(+1)
    missing = apart = 0
    for in_row, elsewhere in ((left, left_apart), (right, right_apart)):
        short = max(0, plan.dummies - len(in_row))
        apart += min(short, elsewhere)
        missing += short - min(short, elsewhere)
    drawn = DUMMY * len(left) + letters + DUMMY * len(right)
    counts = Counter(f.letter(plan) for f in row if f.letter(plan) != UNKNOWN)
    return RowResult(plan, drawn, out_of_order, missing, apart, counts)


# the extracted netlist of the same cell

def read_subcircuit(text, name, ports=None):
    """The device lines of subcircuit name, continuation lines joined; its ports are added to ports if given."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines and inside:
            lines[-1] += " " + line[1:]
            continue
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name.lower():
            inside = found = True
            if ports is not None:
                ports.update(word for word in words[2:] if "=" not in word)
        elif words[0] == ".ends":
            inside = False
        elif inside and not words[0].startswith("."):
            lines.append(line)
    if not found:
        raise FingerOrderError(f"the netlist has no subcircuit {name}")
    return lines


def netlist_counts(lines, plan, ports=()):
    """Fingers of each letter among the netlist's devices of the plan's model, dummies of the active size only.
    A resistor in a series chain is named by the chain's ends, through nets that join two of its heads and
    nothing else and are no port."""
    terminals, parsed = Counter(), []
    for line in lines:
        words = line.split()
        # device instances only: the extraction's wiring capacitors touch every net
        if words[0][0].lower() not in "xm":
            continue
        model_at = next((index for index, word in enumerate(words) if "=" in word), len(words)) - 1
        nets = [word.lower() for word in words[1:model_at]]
        terminals.update(nets)
        if model_at > 0 and words[model_at].lower().startswith(plan.model):
            size = {key.lower(): float(value) for key, value in re.findall(r"\b([wlWL])\s*=\s*([-+.\deE]+)", line)}
            parsed.append((nets, size))

    if plan.kind == "mos":
        pairs = [(nets[0], nets[2]) for nets, _ in parsed]
        shorted = [len(set(nets[:3])) == 1 for nets, _ in parsed]
    else:
        pairs = [(nets[0], nets[1]) for nets, _ in parsed]
        shorted = [a == b for a, b in pairs]
        heads = Counter(net for (a, b), short in zip(pairs, shorted) if not short for net in (a, b))
        ports = {port.lower() for port in ports}
        internal = {net for net, count in heads.items() if count == 2 and terminals[net] == 2 and net not in ports}
        pairs = chain_ends(pairs, internal)

    devices = []
    for ends, short, (_, size) in zip(pairs, shorted, parsed):
        planned = (key for key, pair in plan.fingers.items() if sorted(ends) == sorted(pair))
        letter = DUMMY if short else next(planned, None)
        devices.append((letter, size))
    sizes = [size for letter, size in devices if letter in plan.fingers]

    def active_size(size):
        return any(all(key in size and close(size[key], value, SIZE_TOLERANCE) for key, value in other.items())
                   for other in sizes)

    return Counter(letter for letter, size in devices
                   if letter in plan.fingers or (letter == DUMMY and active_size(size)))


def check_netlist(results, text, top="culvert_core"):
    ports = set()
    lines = read_subcircuit(text, top, ports)
    for result in results:
        listed = netlist_counts(lines, result.plan, ports)
        if listed != result.counts:
            raise FingerOrderError(f"the {result.plan.name} row holds {dict(sorted(result.counts.items()))} in the GDS "
                                   f"and {dict(sorted(listed.items()))} in the extracted netlist")


def measure(path, netlist=None, top="culvert_core", plans=None):
    if plans is None:
        if top not in CELLS:
            raise FingerOrderError(f"no finger plan for cell {top}")
        plans = CELLS[top]
    drawing = Drawing(path, top)
    fingers = {"mos": None, "resistor": None}
    results = []
    for plan in plans:
        if fingers[plan.kind] is None:
            fingers[plan.kind] = drawing.mos_fingers() if plan.kind == "mos" else drawing.resistor_fingers()
        results.append(measure_row(fingers[plan.kind], plan))
    if netlist is not None:
        netlist = Path(netlist)
        if not netlist.is_file():
            raise FingerOrderError(f"{netlist} is missing")
        check_netlist(results, netlist.read_text(errors="replace"), top)
    return results
