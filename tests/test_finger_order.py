import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from culvert import finger_order

ROOT = Path(__file__).absolute().parent.parent
BENCH = ROOT / "benches" / "finger_order.py"
BUILT = ROOT / "build" / "layout" / "culvert_core.gds"
BUILT_BIAS = ROOT / "build" / "layout" / "culvert_bias.gds"

PITCH = 0.49
GAP = 0.3
LABELLED = ("if_p", "if_n", "x", "vss", "vdd")

# strips and gates of the pair as planned: D D A A B B B B A A D D, dummies on x
DUMMY_STRIPS = ["x", "x"]
PAIR_STRIPS = ["x", "if_p", "x", "if_n", "x", "if_n", "x", "if_p", "x"]
PAIR_GATES = ["gp", "gp", "gn", "gn", "gn", "gn", "gp", "gp"]
LOADS = [("vss", "vss"), ("vdd", "if_p"), ("vdd", "if_n"), ("vss", "vss")]


class Drawing:
    """A small flat GDS: finger rows in a band, with every net on a met2 bus above and below it."""

    def __init__(self, cell="culvert_core", labelled=LABELLED, ports="vdd vss if_p if_n x"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(cell)
        self.labelled = labelled
        self.ports = ports
        self.right = 40.0
        self.nets = []
        self.devices = []

    def paint(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, size=0.17):
        self.paint(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def bus_y(self, net, side):
        if net not in self.nets:
            self.nets.append(net)
        index = self.nets.index(net)
        return 3.0 + 0.6 * index if side > 0 else -0.8 - 0.6 * index

    def tie(self, net, x, y, side):
        # contact at (x, y) up to met1, met1 to the net's bus on that side
        self.square(finger_order.LICON, x, y)
        self.square(finger_order.LI, x, y, 0.3)
        self.square(finger_order.MCON, x, y)
        bus = self.bus_y(net, side)
        self.paint(finger_order.MET1, x - 0.07, min(y, bus) - 0.1, x + 0.07, max(y, bus) + 0.1)
        self.square(finger_order.VIA1, x, bus, 0.15)

    def mos(self, start, strips, gates, pitch=PITCH, length=0.15, model="sky130_fd_pr__nfet_01v8_lvt"):
        """One diffusion island; returns where the next island may start."""
        end = start + pitch * (len(strips) - 1)
        self.right = max(self.right, end + 2.0)
        self.paint(finger_order.DIFF, start - 0.145, 0.0, end + 0.145, 2.0)
        for index, net in enumerate(strips):
            self.tie(net, start + pitch * index, 1.0, -1)
        for index, net in enumerate(gates):
            x = start + pitch * (index + 0.5)
            self.devices.append(f"{strips[index]} {net} {strips[index + 1]} vss {model} w=2 l={length}")
            self.paint(finger_order.POLY, x - length / 2, -0.2, x + length / 2, 2.6)
            self.tie(net, x, 2.45, +1)
        return end + 0.29 + GAP

    def resistors(self, start, ends, pitch=1.0):
        self.right = max(self.right, start + pitch * len(ends) + 2.0)
        for index, (top, bottom) in enumerate(ends):
            x = start + pitch * index
            self.devices.append(f"{top} {bottom} vss sky130_fd_pr__res_high_po_1p41 l=1.4")
            self.paint(finger_order.POLY, x - 0.25, -0.3, x + 0.25, 2.3)
            self.paint(finger_order.POLY_RESISTOR, x - 0.25, 0.3, x + 0.25, 1.7)
            self.tie(top, x, 2.0, +1)
            self.tie(bottom, x, 0.0, -1)

    def write(self, path):
        # each net's two buses, joined in met3 left of the drawing, labelled on the lower one
        for index, net in enumerate(self.nets):
            column = -2.0 - 0.6 * index
            low, high = self.bus_y(net, -1), self.bus_y(net, +1)
            for y in (low, high):
                self.paint(finger_order.MET2, column - 0.2, y - 0.2, self.right, y + 0.2)
                self.square(finger_order.VIA2, column, y, 0.2)
            self.paint(finger_order.MET3, column - 0.2, low - 0.2, column + 0.2, high + 0.2)
            if net in self.labelled:
                label = db.DText(net, db.DTrans(db.DVector(column + 1.0, low)))
                self.cell.shapes(self.layout.layer(69, 5)).insert(label)
        self.layout.write(str(path))
        return path

    def netlist(self, path, skip=0):
        lines = [f".subckt {self.cell.name} {self.ports}"]
        lines += [f"X{index} {device}" for index, device in enumerate(self.devices[skip:])]
        path.write_text("* extracted\n" + "\n".join(lines + [".ends", ""]))
        return path


def core(path, left=(DUMMY_STRIPS,), right=(DUMMY_STRIPS,), strips=PAIR_STRIPS, gates=PAIR_GATES, loads=LOADS,
         left_gates=None, right_gates=None):
    """left and right: the dummies' strips beyond the row's end strip, one list for each diffusion island,
    nearest island first; an island after the first starts one GAP further out."""
    drawing = Drawing()
    left_gates = left_gates or [["x"] * len(island) for island in left]
    right_gates = right_gates or [["x"] * len(island) for island in right]

    # the row with the first island of dummies each side in its diffusion
    near_left = list(left[0]) if left else []
    near_right = list(right[0]) if right else []
    row_strips = near_left + list(strips) + near_right
    row_gates = (left_gates[0] if left else []) + list(gates) + (right_gates[0] if right else [])
    start = 10.0
    end = drawing.mos(start, row_strips, row_gates)

    # further islands: each holds its strips around the shared net
    for island, island_gates in zip(right[1:], right_gates[1:]):
        end = drawing.mos(end, ["x"] + list(island), island_gates)
    edge = start - 0.29 - GAP
    for island, island_gates in zip(left[1:], left_gates[1:]):
        width = PITCH * len(island)
        drawing.mos(edge - width, list(island) + ["x"], island_gates)
        edge -= width + 0.29 + GAP

    if loads:
        drawing.resistors(30.0, loads)
    return drawing


def figures(path):
    return {name: value for result in finger_order.measure(path) for name, value in result.figures().items()}


def orders(path):
    return {result.plan.name: result.order for result in finger_order.measure(path)}


def test_planned_rows_pass(tmp_path):
    path = core(tmp_path).write(tmp_path / "core.gds")
    assert set(figures(path).values()) == {0}
    assert orders(path) == {"pair": "DDAABBBBAADD", "load": "DPND"}


def test_alternating_pairs_are_out_of_order(tmp_path):
    # M1A M2A M1B M2B: A A B B A A B B
    strips = ["x", "if_p", "x", "if_n", "x", "if_p", "x", "if_n", "x"]
    gates = ["gp", "gp", "gn", "gn", "gp", "gp", "gn", "gn"]
    path = core(tmp_path, strips=strips, gates=gates).write(tmp_path / "core.gds")
    result = figures(path)
    assert result["pair_out_of_order"] == 4
    assert result["pair_dummies_missing"] == 0
    assert orders(path)["pair"] == "DDAABBAABBDD"


@pytest.mark.parametrize("side", ["left", "right"])
def test_missing_end_dummy(tmp_path, side):
    path = core(tmp_path, **{side: ()}).write(tmp_path / "core.gds")
    result = figures(path)
    assert result["pair_dummies_missing"] == 2
    assert result["pair_dummies_apart"] == 0
    assert result["pair_out_of_order"] == 0


def test_one_dummy_short_at_one_end(tmp_path):
    path = core(tmp_path, left=(["x"],)).write(tmp_path / "core.gds")
    assert figures(path)["pair_dummies_missing"] == 1
    assert orders(path)["pair"] == "DAABBBBAADD"


@pytest.mark.parametrize("left, right, apart", [
    (([], DUMMY_STRIPS), (DUMMY_STRIPS,), 2),
    ((DUMMY_STRIPS,), ([], DUMMY_STRIPS), 2),
    (([], DUMMY_STRIPS), ([], DUMMY_STRIPS), 4),
])
def test_dummy_on_its_own_island(tmp_path, left, right, apart):
    result = figures(core(tmp_path, left=left, right=right).write(tmp_path / "core.gds"))
    assert result["pair_dummies_apart"] == apart
    assert result["pair_dummies_missing"] == 0


def test_dummy_gate_on_another_net_is_no_dummy(tmp_path):
    # the outer left dummy's gate on vss: a real device from x to vss
    path = core(tmp_path, left_gates=[["vss", "x"]]).write(tmp_path / "core.gds")
    assert figures(path)["pair_dummies_missing"] == 1
    assert orders(path)["pair"] == "DAABBBBAADD"


def test_loads_swapped_and_short_of_a_dummy(tmp_path):
    swapped = core(tmp_path, loads=[LOADS[0], LOADS[2], LOADS[1], LOADS[3]]).write(tmp_path / "swapped.gds")
    assert figures(swapped)["load_out_of_order"] == 2
    assert orders(swapped)["load"] == "DNPD"
    short = core(tmp_path, loads=LOADS[:3]).write(tmp_path / "short.gds")
    result = figures(short)
    assert result["load_dummies_missing"] == 1
    assert result["load_out_of_order"] == 0


def test_load_dummy_off_the_pitch(tmp_path):
    drawing = core(tmp_path, loads=LOADS[:3])
    drawing.resistors(30.0 + 3 * 1.0 + 0.5, [LOADS[3]])
    result = figures(drawing.write(tmp_path / "core.gds"))
    assert result["load_dummies_apart"] == 1
    assert result["load_dummies_missing"] == 0


def test_row_not_found(tmp_path):
    path = core(tmp_path, loads=()).write(tmp_path / "core.gds")
    with pytest.raises(finger_order.FingerOrderError, match="load row"):
        finger_order.measure(path)


def test_missing_and_garbled_gds(tmp_path):
    with pytest.raises(finger_order.FingerOrderError, match="missing"):
        finger_order.measure(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(finger_order.FingerOrderError):
        finger_order.measure(garbled)
    good = core(tmp_path).write(tmp_path / "core.gds").read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(good[:len(good) // 2])
    with pytest.raises(finger_order.FingerOrderError):
        finger_order.measure(truncated)


def test_wrong_top_cell(tmp_path):
    drawing = core(tmp_path)
    drawing.cell.name = "other"
    with pytest.raises(finger_order.FingerOrderError, match="culvert_core"):
        finger_order.measure(drawing.write(tmp_path / "core.gds"))


def run_bench(*paths):
    return subprocess.run([sys.executable, str(BENCH), *map(str, paths)], capture_output=True, text=True, cwd=ROOT)


def test_netlist_agrees_with_the_drawing(tmp_path):
    drawing = core(tmp_path)
    path = drawing.write(tmp_path / "core.gds")
    assert len(finger_order.measure(path, drawing.netlist(tmp_path / "core.spice"))) == 2
    # the netlist one dummy short: the GDS read is not this circuit's
    with pytest.raises(finger_order.FingerOrderError, match="pair row holds"):
        finger_order.measure(path, drawing.netlist(tmp_path / "short.spice", skip=1))
    with pytest.raises(finger_order.FingerOrderError, match="missing"):
        finger_order.measure(path, tmp_path / "none.spice")
    (tmp_path / "other.spice").write_text(".subckt other a b\n.ends\n")
    with pytest.raises(finger_order.FingerOrderError, match="no subcircuit"):
        finger_order.measure(path, tmp_path / "other.spice")


def test_netlist_continuation_and_sizes():
    text = """* extracted
.subckt culvert_core vdd vss if_p if_n x
X0 if_p gp x vss sky130_fd_pr__nfet_01v8_lvt
+ w=5 l=0.2
X1 x x x vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.2
X2 x x x vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.2
X3 x gn if_n vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.2
X4 s g x vss sky130_fd_pr__nfet_01v8 w=9 l=0.5
.ends
"""
    lines = finger_order.read_subcircuit(text, "culvert_core")
    assert finger_order.netlist_counts(lines, finger_order.PAIR) == {"A": 1, "B": 1, "D": 1}


def test_bench_prints_figures_and_order(tmp_path):
    drawing = core(tmp_path, right=())
    run = run_bench(drawing.write(tmp_path / "core.gds"), drawing.netlist(tmp_path / "core.spice"))
    assert run.returncode == 0, run.stderr
    printed = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M))
    assert printed["pair_dummies_missing"] == "2"
    assert len(printed) == 6
    order_lines = [line for line in run.stdout.splitlines() if line.startswith("pair order")]
    assert order_lines == ["pair order: D D A A B B B B A A (plan D D A A B B B B A A D D)"]
    assert "=" not in order_lines[0]


@pytest.mark.parametrize("name, content", [("none.gds", None), ("garbled.gds", b"not a stream file\n" * 40)])
def test_bench_fails_without_a_readable_gds(tmp_path, name, content):
    path = tmp_path / name
    if content is not None:
        path.write_bytes(content)
    drawing = core(tmp_path)
    run = run_bench(path, drawing.netlist(tmp_path / "core.spice"))
    assert run.returncode != 0
    assert " = " not in run.stdout


def test_bench_fails_without_a_netlist(tmp_path):
    path = core(tmp_path).write(tmp_path / "core.gds")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    run = subprocess.run([sys.executable, str(BENCH), str(path)], capture_output=True, text=True, cwd=ROOT,
                         env=environment)
    assert run.returncode != 0
    assert "netlist" in run.stderr


def test_built_core_follows_the_plan():
    # make builds the layout before the tests
    assert set(figures(BUILT).values()) == {0}
    assert orders(BUILT) == {"pair": "DDAABBBBAADD", "load": "DPND"}


# culvert_bias: the MK/MREF row in three diffusions, the pfet mirror and the RB/RRG array of series units
BIAS_LABELLED = ("nrb", "pb", "nb1", "nrg1", "vss", "vdd")
MK = (["nrb", "nrb", "pb", "nrb", "pb", "nrb", "nrb"], ["nrb", "nb1", "nb1", "nb1", "nb1", "nrb"])
MREF = (["vss", "vss", "nb1", "vss", "vss"], ["vss", "nb1", "nb1", "vss"])
MIRROR = (["nb1", "nb1", "vdd", "pb", "vdd", "nb1", "nb1"], ["nb1", "pb", "pb", "pb", "pb", "nb1"])
ARRAY = "AABBBBAAAABBBBAA"


def array_units(order):
    """Each unit's two heads: the A units in series from nrb to vss and the B units from nrg1 to vss, left to right."""
    chains = {"A": ["nrb"] + [f"rb{i}" for i in range(2, 9)] + ["vss"],
              "B": ["nrg1"] + [f"rg{i}" for i in range(2, 9)] + ["vss"]}
    seen = {"A": 0, "B": 0}
    units = []
    for letter in order:
        chain, index = chains[letter], seen[letter]
        units.append((chain[index], chain[index + 1]))
        seen[letter] += 1
    return units


def bias(islands=(MK, MREF, MK), mirror=MIRROR, units=None, left_dummy=True, right_dummy=True):
    drawing = Drawing("culvert_bias", BIAS_LABELLED, "vdd vss vgm vlocm vbias_test")
    start = 2.0
    for strips, gates in islands:
        start = drawing.mos(start, strips, gates, model="sky130_fd_pr__nfet_01v8")
    drawing.mos(start + 2.0, *mirror, pitch=0.7, length=0.3, model="sky130_fd_pr__pfet_01v8")
    # a lone start-up device on the mirror's nets, of another size, is no part of the row
    drawing.mos(start + 8.0, ["vdd", "nb1"], ["vss"], pitch=0.9, length=0.5, model="sky130_fd_pr__nfet_01v8")
    ends = array_units(ARRAY) if units is None else units
    ends = ([("vss", "vss")] if left_dummy else []) + list(ends) + ([("vss", "vss")] if right_dummy else [])
    drawing.resistors(start + 12.0, ends)
    return drawing


def bias_figures(path):
    return {name: value for result in finger_order.measure(path, top="culvert_bias")
            for name, value in result.figures().items()}


def bias_orders(path):
    return {result.plan.name: result.order for result in finger_order.measure(path, top="culvert_bias")}


PLANNED_BIAS = {"reference": "DKKKKDDRRDDKKKKD", "mirror": "DABBAD", "array": "DAABBBBAAAABBBBAAD"}


def test_bias_rows_pass(tmp_path):
    drawing = bias()
    path = drawing.write(tmp_path / "bias.gds")
    assert set(bias_figures(path).values()) == {0}
    assert bias_orders(path) == PLANNED_BIAS
    results = finger_order.measure(path, drawing.netlist(tmp_path / "bias.spice"), top="culvert_bias")
    assert [result.counts for result in results] == [{"K": 8, "R": 2, "D": 6}, {"A": 2, "B": 2, "D": 2},
                                                     {"A": 8, "B": 8, "D": 2}]


def test_bias_rows_out_of_order(tmp_path):
    # the mirror drawn A A B B with its sources outside, and the array's second and third units swapped
    mirror = (["vdd", "vdd", "nb1", "vdd", "pb", "vdd", "vdd"], ["vdd", "pb", "pb", "pb", "pb", "vdd"])
    swapped = ARRAY[0] + ARRAY[2] + ARRAY[1] + ARRAY[3:]
    path = bias(mirror=mirror, units=array_units(swapped)).write(tmp_path / "bias.gds")
    result = bias_figures(path)
    assert result["mirror_out_of_order"] == 2
    assert result["array_out_of_order"] == 2
    assert result["reference_out_of_order"] == 0
    assert bias_orders(path)["mirror"] == "DAABBD"
    # MREF's diffusion at the left end
    path = bias(islands=(MREF, MK, MK)).write(tmp_path / "left.gds")
    assert bias_figures(path)["reference_out_of_order"] == 8
    assert bias_orders(path)["reference"] == "DRRDDKKKKDDKKKKD"


def test_bias_missing_dummies(tmp_path):
    # MK's left diffusion without its outer dummy, and the array without its right one
    short = (MK[0][1:], MK[1][1:])
    path = bias(islands=(short, MREF, MK), right_dummy=False).write(tmp_path / "bias.gds")
    result = bias_figures(path)
    assert result["reference_dummies_missing"] == 1
    assert result["array_dummies_missing"] == 1
    assert result["mirror_dummies_missing"] == 0
    assert bias_orders(path)["array"] == "DAABBBBAAAABBBBAA"


def test_bias_missing_and_garbled_gds(tmp_path):
    with pytest.raises(finger_order.FingerOrderError, match="missing"):
        finger_order.measure(tmp_path / "none.gds", top="culvert_bias")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file\n" * 40)
    with pytest.raises(finger_order.FingerOrderError):
        finger_order.measure(garbled, top="culvert_bias")
    with pytest.raises(finger_order.FingerOrderError, match="culvert_bias"):
        finger_order.measure(core(tmp_path).write(tmp_path / "core.gds"), top="culvert_bias")
    with pytest.raises(finger_order.FingerOrderError, match="no finger plan"):
        finger_order.measure(tmp_path / "none.gds", top="culvert_other")


def test_chain_ends():
    # a - b - c in series, d alone, and e shorted
    pairs = [("a", "n1"), ("n1", "n2"), ("n2", "c"), ("d", "f"), ("e", "e")]
    assert finger_order.chain_ends(pairs, {"n1", "n2"}) == [("a", "c"), ("a", "c"), ("a", "c"), ("d", "f"), ("e", "e")]
    with pytest.raises(finger_order.FingerOrderError, match="does not continue"):
        finger_order.chain_ends([("a", "n1"), ("n1", "b"), ("n1", "c")], {"n1"})


def test_netlist_series_chains_and_ports():
    text = """* extracted
.subckt culvert_bias vdd vss vgm vlocm vbias_test
X0 nrb net_1 vss sky130_fd_pr__res_high_po_1p41 l=1.66
X1 net_1 vss vss sky130_fd_pr__res_high_po_1p41 l=1.66
X2 nrg1 vlocm vss sky130_fd_pr__res_high_po_1p41 l=1.66
X3 vlocm vss vss sky130_fd_pr__res_high_po_1p41 l=1.66
X4 vss vss vss sky130_fd_pr__res_high_po_1p41 l=1.66
X5 nrg1 net_2 vss sky130_fd_pr__res_high_po_1p41 l=1.66
X6 net_2 vss vss sky130_fd_pr__res_high_po_1p41 l=1.66
X7 vgm vgm nrg1 vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.5
Cw0 net_1 vss 1e-15
Cw1 net_2 vdd 1e-15
.ends
"""
    ports = set()
    lines = finger_order.read_subcircuit(text, "culvert_bias", ports)
    assert ports == {"vdd", "vss", "vgm", "vlocm", "vbias_test"}
    # vlocm joins two heads but is a port, so X2 and X3 are no chain; the wiring capacitors count for nothing
    assert finger_order.netlist_counts(lines, finger_order.ARRAY, ports) == {"A": 2, "B": 2, "D": 1}
    assert finger_order.netlist_counts(lines, finger_order.ARRAY) == {"A": 2, "B": 4, "D": 1}


def test_bench_prints_bias_figures(tmp_path):
    drawing = bias()
    path = drawing.write(tmp_path / "bias.gds")
    run = run_bench("--cell", "culvert_bias", path, drawing.netlist(tmp_path / "bias.spice"))
    assert run.returncode == 0, run.stderr
    printed = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M))
    assert len(printed) == 9
    assert set(printed.values()) == {"0"}


def test_built_bias_follows_the_plan():
    # make builds the layout before the tests
    assert set(bias_figures(BUILT_BIAS).values()) == {0}
    assert bias_orders(BUILT_BIAS) == PLANNED_BIAS


# culvert_core_iq: sixteen two-finger units of four switches in one row, and four loads of two series halves
BUILT_QUADRATURE = ROOT / "build" / "layout" / "culvert_core_iq.gds"
QUADRATURE_LABELLED = ("if_i_p", "if_i_n", "if_q_p", "if_q_n", "x", "vss", "vdd")
QUADRATURE_UNITS = "IQRJRJQJIQIRIRQJ"
QUADRATURE_DRAIN = {"I": "if_i_p", "J": "if_i_n", "Q": "if_q_p", "R": "if_q_n"}
QUADRATURE_HALVES = "IRQJRIJQ"


def quadrature_row(units):
    """Strips and gates of the units between two dummy gates at each end, all sources on x."""
    strips, gates = ["x", "x"], ["x", "x"]
    for unit in units:
        strips += ["x", QUADRATURE_DRAIN[unit]]
        gates += [f"g{unit}", f"g{unit}"]
    return strips + ["x", "x", "x"], gates + ["x", "x"]


def quadrature_halves(order):
    """Each half's two heads: the first half of each load from vdd to its inner net, the second on to the drain."""
    seen = set()
    ends = []
    for letter in order:
        inner = f"m{letter}"
        ends.append((inner, QUADRATURE_DRAIN[letter]) if letter in seen else ("vdd", inner))
        seen.add(letter)
    return ends


def quadrature_core(units=QUADRATURE_UNITS, halves=QUADRATURE_HALVES):
    drawing = Drawing("culvert_core_iq", QUADRATURE_LABELLED, "vdd vss if_i_p if_i_n if_q_p if_q_n x")
    drawing.mos(5.0, *quadrature_row(units))
    drawing.resistors(30.0, [("vss", "vss")] + quadrature_halves(halves) + [("vss", "vss")])
    return drawing


def quadrature_figures(path):
    return {name: value for result in finger_order.measure(path, top="culvert_core_iq")
            for name, value in result.figures().items()}


def test_quadrature_rows_pass(tmp_path):
    path = quadrature_core().write(tmp_path / "core_iq.gds")
    assert set(quadrature_figures(path).values()) == {0}


def test_quadrature_units_of_i_and_q_exchanged_are_out_of_order(tmp_path):
    path = quadrature_core(units="QIRJRJQJIQIRIRQJ").write(tmp_path / "core_iq.gds")
    found = quadrature_figures(path)
    assert found["iq_pair_out_of_order"] == 4
    assert found["iq_load_out_of_order"] == 0


def test_quadrature_load_halves_exchanged_are_out_of_order(tmp_path):
    path = quadrature_core(halves="IRQJRIQJ").write(tmp_path / "core_iq.gds")
    found = quadrature_figures(path)
    assert found["iq_load_out_of_order"] == 2
    assert found["iq_pair_out_of_order"] == 0


def test_quadrature_bench_agrees_with_the_netlist_and_fails_on_a_missing_device(tmp_path):
    drawing = quadrature_core()
    path = drawing.write(tmp_path / "core_iq.gds")
    run = run_bench("--cell", "culvert_core_iq", path, drawing.netlist(tmp_path / "core_iq.spice"))
    assert run.returncode == 0, run.stderr
    assert re.search(r"^iq_pair_out_of_order = 0$", run.stdout, re.M)
    run = run_bench("--cell", "culvert_core_iq", path, drawing.netlist(tmp_path / "short.spice", skip=1))
    assert run.returncode != 0


def test_quadrature_garbled_gds_fails(tmp_path):
    path = tmp_path / "core_iq.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(finger_order.FingerOrderError):
        finger_order.measure(path, top="culvert_core_iq")


def test_built_quadrature_core_follows_the_plan():
    # make builds the layout before the tests
    assert set(quadrature_figures(BUILT_QUADRATURE).values()) == {0}
    orders = {result.plan.name: result.order for result in finger_order.measure(BUILT_QUADRATURE, top="culvert_core_iq")}
    assert orders == {"iq_pair": "DD" + "".join(unit * 2 for unit in QUADRATURE_UNITS) + "DD",
                      "iq_load": "D" + QUADRATURE_HALVES + "D"}
