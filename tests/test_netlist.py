import numpy as np
import pytest

from bench_cases import (ALL_EXTRACTED, BIAS_EXTRACTED, BIAS_SCHEMATIC, CASES, EXTRACTED, QUADRATURE, QUADRATURE_EXTRACTED,
                         ROOT, SCHEMATIC, corner_on, reverse_fingers, switches_of, write_netlist)
from culvert import bench, measure, netlist, spice_io

SINGLE = bench.SINGLE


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
    lines = netlist.device_lines(switches.sides[0], "d1", "g", "0", "b")
    assert [line.split()[:6] for line in lines] == [
        ["xxdut_xcore_x10_d1", "d1", "g", "0", "b", netlist.SWITCH_MODEL],
        ["xxdut_xcore_x11_d1", "d1", "g", "0", "b", netlist.SWITCH_MODEL]]
    assert all("ad=1.45" in line and "as=2.9" in line for line in lines)


@pytest.mark.parametrize("case, message", [
    ("extracted_one_side.spice", "joins the tail xdut.x to if_n"),
    ("extracted_two_gates.spice", "gates on 2 nets"),
    ("extracted_off_tail.spice", "not to the tail"),
])
def test_garbled_pair_is_refused(tmp_path, case, message):
    with pytest.raises(bench.BenchError, match=message):
        switches_of(tmp_path, [case, "standin_bias_mux.spice"])


def test_pair_with_both_sides_on_one_gate_is_refused(tmp_path):
    with pytest.raises(bench.BenchError, match="both switch sides"):
        switches_of(tmp_path, EXTRACTED, lambda text: text.replace("xsw_gn", "xsw_gp"))


def test_missing_cell_is_refused(tmp_path):
    with pytest.raises(bench.BenchError, match="culvert_bias, which is neither a cell nor a kit device"):
        switches_of(tmp_path, ["extracted_core.spice"])


def test_unclosed_subcircuit_is_refused(tmp_path):
    with pytest.raises(ValueError):
        switches_of(tmp_path, ["switches_unclosed.spice"])


def test_hand_levels_leave_out_an_extracted_core(tmp_path, monkeypatch):
    for name, case, expected in (("schematic", SCHEMATIC, ["culvert_core", "culvert_mixer"]),
                                 ("extracted", EXTRACTED, ["culvert_mixer"])):
        folder = tmp_path / name
        folder.mkdir()
        levels = bench.hand_levels(corner_on(folder, monkeypatch, write_netlist(folder, case)), SINGLE)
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
    terms = netlist.device_terms(SINGLE, cells, switches, measure.tail_parts(switches))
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
    assert netlist.generator_device(generator, paths) == device


@pytest.mark.parametrize("generator", ["onoise.m.xdut.xcore.x7.msky130_fd_pr__nfet_01v8", "onoise_rsel9"])
def test_generator_of_no_device_is_refused(generator):
    with pytest.raises(bench.BenchError):
        netlist.generator_device(generator, {"xdut.xcore.x1", "rsel0"})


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
    found = netlist.contributions(values)
    assert sorted(found) == ["onoise.m.xdut.xcore.xsw.xm1.msky130_fd_pr__nfet_01v8_lvt",
                             "onoise_r.xdut.xcore.xload.xrlp.rbody", "onoise_r.xrf.rsrc"]
    assert sum(found.values())[0] == values["onoise_spectrum"][0]


# rlo at the switch gates

def test_each_gate_has_its_own_rlo_and_not_the_lo_source(tmp_path):
    cells, switches = switches_of(tmp_path, EXTRACTED)
    resistors = netlist.gate_resistors(SINGLE, cells, switches)
    assert resistors == {"xdut.xcore.xsw_gp": ["xdut.xcore.x8"], "xdut.xcore.xsw_gn": ["xdut.xcore.x9"]}


def test_silent_rlo_with_a_zero_density_fails():
    resistors = {"gp": ["xrlo"]}
    frequency = np.array([1e6, 2e6])
    netlist.check_gate_resistors(resistors, {("gate", "xrlo"): (frequency, np.array([1e-18, 2e-18]))})
    with pytest.raises(bench.BenchError, match="shows no noise"):
        netlist.check_gate_resistors(resistors, {("gate", "xrlo"): (frequency, np.array([1e-18, 0.0]))})


def test_gate_with_no_resistor_is_refused(tmp_path):
    cells, switches = switches_of(tmp_path, EXTRACTED, lambda text: text.replace(
        "X9 xsw_gn vlocm vss sky130_fd_pr__res_high_po w=1.41 l=11.8", ""))
    with pytest.raises(bench.BenchError, match="touches the switch gate xdut.xcore.xsw_gn"):
        netlist.gate_resistors(SINGLE, cells, switches)


# the bias block, on its schematic and flat

@pytest.mark.parametrize("case, reference, resistor, count", [
    (SCHEMATIC, None, "xdut.xbias.xrb1", 12),
    (BIAS_SCHEMATIC, "xdut.xbias.xmref", "xdut.xbias.xrb", 29),
    (BIAS_EXTRACTED, "xdut.xbias.x32", "xdut.xbias.x2", 48),
    (ALL_EXTRACTED, "xdut.xbias.x40", "xdut.xbias.x2", 48),
], ids=["standin", "schematic", "extracted", "extracted_with_core"])
def test_bias_block_is_found_by_the_vlocm_net(tmp_path, case, reference, resistor, count):
    cells, switches = switches_of(tmp_path, case)
    instances = netlist.bench_instances(SINGLE, cells)
    core, ports = netlist.core_ports(SINGLE, cells, instances)
    assert netlist.bias_path(SINGLE, instances, core, ports) == "xdut.xbias"
    terms = netlist.device_terms(SINGLE, cells, switches)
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
        by_path = {instance.path: instance for instance in netlist.bench_instances(SINGLE, cells)}
        assert by_path["xiref"].nets == ("iref", SINGLE.iref_net, "0")
        assert SINGLE.iref_net in by_path[resistor].nets


# probes in the netlist

def bench_cells(folder, names):
    path = folder / "netlist.spice"
    path.write_text("\n".join((CASES / name).read_text() for name in names))
    cells = bench.read_cells(SINGLE, path)
    switches = netlist.Switches(SINGLE, cells)
    return path, cells, switches, netlist.Transconductor(SINGLE, cells, switches)


def probed(folder, names):
    path, cells, switches, transconductor = bench_cells(folder, names)
    instances = netlist.bench_instances(SINGLE, cells)
    found = [netlist.probe(instances, cells, transconductor.fingers, switches.tail, "vprobe_tail")]
    for index, side in enumerate(switches.sides):
        found.append(netlist.probe(instances, cells, side, switches.drain[index], f"vprobe_drain{index + 1}"))
    text = netlist.insert_probes(path.read_text(), found)
    result = folder / "probed.spice"
    result.write_text(text)
    return found, spice_io.read_subckts([result])


def cards(cell):
    return {card.split()[0]: card.split() for card in cell.cards}


def test_probes_in_a_flat_core_carry_m3_and_each_side(tmp_path):
    found, cells = probed(tmp_path, ["extracted_core.spice", "standin_bias_mux.spice"])
    assert [item.vector for item in found] == ["i(v.xdut.xcore.vprobe_tail)", "i(v.xdut.xcore.vprobe_drain1)",
                                               "i(v.xdut.xcore.vprobe_drain2)"]
    core = cards(cells["culvert_core"])
    assert core["vprobe_tail"][1:3] == ["x", "x_probe"]
    assert core["vprobe_drain1"][1:3] == ["if_p", "if_p_probe"]
    assert core["vprobe_drain2"][1:3] == ["if_n", "if_n_probe"]
    # m3 moves to the probe, the switches keep the tail, and each side's drains move whichever way it is listed
    assert core["x3"][1:5] == ["x_probe", "xgm_g", "xgm_s", "vss"]
    assert core["x10"][1:5] == ["if_p_probe", "xsw_gp", "x", "vss"]
    assert core["x11"][1:5] == ["x", "xsw_gp", "if_p_probe", "vss"]
    assert core["x12"][1:5] == ["x", "xsw_gn", "if_n_probe", "vss"]
    # the dummy and the wiring stay where they were
    assert core["x0"][1:5] == ["vss", "vss", "vss", "vss"]
    assert core["c0"][1:3] == ["x", "vss"]


def test_probes_in_a_hierarchical_core_sit_in_the_cells_of_the_fingers(tmp_path):
    found, cells = probed(tmp_path, ["schematic_core.spice", "standin_bias_mux.spice"])
    assert [item.vector for item in found] == ["i(v.xdut.xcore.xgm.vprobe_tail)",
                                               "i(v.xdut.xcore.xsw.vprobe_drain1)",
                                               "i(v.xdut.xcore.xsw.vprobe_drain2)"]
    transconductor, switches = cards(cells["culvert_transconductor"]), cards(cells["culvert_switches"])
    assert transconductor["xm3"][1:5] == ["x_probe", "g", "s", "vss"]
    assert transconductor["cwx"][1:3] == ["x", "vss"]
    assert switches["xm1"][1:4] == ["if_p_probe", "gp", "x"]
    assert switches["xm4"][1:4] == ["if_n_probe", "gn", "x"]


def test_a_probe_whose_finger_is_missing_from_the_netlist_fails(tmp_path):
    path, cells, switches, transconductor = bench_cells(tmp_path, ["extracted_core.spice",
                                                                   "standin_bias_mux.spice"])
    instances = netlist.bench_instances(SINGLE, cells)
    found = [netlist.probe(instances, cells, transconductor.fingers, switches.tail, "vprobe_tail")]
    text = path.read_text().replace("X3 x xgm_g", "X33 x xgm_g")
    with pytest.raises(bench.BenchError, match="x3"):
        netlist.insert_probes(text, found)


# the quadrature mixer

def test_quadrature_sides_hold_one_gate_each(tmp_path):
    _, switches = switches_of(tmp_path, QUADRATURE, mixer=bench.QUADRATURE)
    assert switches.drain == ["if_i_p", "if_i_n", "if_q_p", "if_q_n"]
    assert switches.tail == "xdut.x"
    assert switches.gates == [[f"xdut.xcore.xsw_{branch}.{side}"] for branch in ("i", "q") for side in ("gp", "gn")]
    assert switches.gate == [gates[0] for gates in switches.gates]
    assert [len(side) for side in switches.sides] == [4, 4, 4, 4]
    assert {finger.nets[0] for finger in switches.sides[2]} == {"if_q_p"}


def test_extracted_quadrature_core_gives_each_finger_on_its_side(tmp_path):
    _, switches = switches_of(tmp_path, QUADRATURE_EXTRACTED, mixer=bench.QUADRATURE)
    assert switches.gates == [[f"xdut.xcore.xsw_{branch}_{side}"] for branch in ("i", "q") for side in ("gp", "gn")]
    assert [len(side) for side in switches.sides] == [2, 2, 2, 2]
    assert all(finger.nets[0] == "if_i_n" and finger.nets[2] == "xdut.x" for finger in switches.sides[1])


def test_quadrature_terms_take_both_if_loads_and_every_gate(tmp_path):
    cells, switches = switches_of(tmp_path, QUADRATURE, mixer=bench.QUADRATURE)
    terms = netlist.device_terms(bench.QUADRATURE, cells, switches, measure.tail_parts(switches))
    counts = {term: list(terms.values()).count(term) for term in set(terms.values())}
    assert counts["switch"] == 16
    assert counts["loads"] == 8
    assert counts["if_model"] == 6
    for branch in ("i", "q"):
        for resistor in ("xrlop1", "xrlop2", "xrlon1", "xrlon2"):
            assert terms[f"xdut.xcore.xsw_{branch}.{resistor}"] == "gate"
        assert terms[f"xdut.xcore.xload_{branch}.xrlp1"] == "loads"
        assert terms[f"xdut.xcore.xload_{branch}.xrln2"] == "loads"
    assert terms["xlo.rloqn"] == "gate"
    resistors = netlist.gate_resistors(bench.QUADRATURE, cells, switches)
    assert len(resistors) == 4 and all(len(paths) == 2 for paths in resistors.values())


def test_extracted_quadrature_terms_find_the_loads_in_halves(tmp_path):
    cells, switches = switches_of(tmp_path, QUADRATURE_EXTRACTED, mixer=bench.QUADRATURE)
    terms = netlist.device_terms(bench.QUADRATURE, cells, switches, measure.tail_parts(switches))
    counts = {term: list(terms.values()).count(term) for term in set(terms.values())}
    assert counts["switch"] == 8
    assert counts["loads"] == 8
    assert terms["xdut.xcore.x29"] != "loads"


def test_a_load_half_that_ends_on_vss_is_not_a_load(tmp_path):
    def half_to_vss(text):
        return text.replace("XRLP2 if_p mp vss", "XRLP2 vss mp vss")

    cells, switches = switches_of(tmp_path, QUADRATURE, half_to_vss, mixer=bench.QUADRATURE)
    terms = netlist.device_terms(bench.QUADRATURE, cells, switches, measure.tail_parts(switches))
    assert terms["xdut.xcore.xload_i.xrlp1"] != "loads"
    assert terms["xdut.xcore.xload_i.xrln1"] == "loads"


def test_a_quadrature_side_on_two_gate_nets_is_refused(tmp_path):
    def split_gate(text):
        return text.replace("XM1D if_p gp x vss", "XM1D if_p gp2 x vss")

    with pytest.raises(bench.BenchError, match="gates on 2 nets .* not 1"):
        switches_of(tmp_path, QUADRATURE, split_gate, mixer=bench.QUADRATURE)


def test_quadrature_description_matches_the_mixer_cell():
    cell = spice_io.read_subckts([ROOT / "spice" / "culvert_mixer_iq.spice"])["culvert_mixer_iq"]
    assert [node if node != "0" else "vss" for node in bench.QUADRATURE.nodes] == cell.ports
    core = spice_io.read_subckts([ROOT / "spice" / "culvert_core_iq.spice"])["culvert_core_iq"]
    for port in (*bench.QUADRATURE.lo, *(name for pair in bench.QUADRATURE.outputs for name in pair),
                 bench.QUADRATURE.tail, bench.QUADRATURE.bias_net):
        assert port in core.ports
