import os
import subprocess
import sys

import pytest

from bench_cases import EXTRACTED, QUADRATURE, ROOT, typical_header, write_netlist


def run_bench(tmp_path, name="noise.py", **settings):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update({f"SIGNOFF_{name}": str(value) for name, value in settings.items()})
    return subprocess.run([sys.executable, str(ROOT / "benches" / name)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("name", ["noise.py", "noise_iq.py"])
def test_bench_without_its_settings_exits_non_zero(tmp_path, name):
    done = run_bench(tmp_path, name, DIR=tmp_path, CORNER="tt", VDD="1.8", TEMP="27")
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr
    assert done.stdout == ""


def test_bench_exits_non_zero_when_ngspice_fails(tmp_path):
    header = typical_header(tmp_path, models=("models_resistors", "models_capacitors"))
    done = run_bench(tmp_path, HEADER=header, NETLIST=write_netlist(tmp_path, EXTRACTED), DIR=tmp_path / "run",
                     CORNER="tt", VDD="1.8", TEMP="27")
    assert done.returncode != 0
    assert "ngspice failed" in done.stderr
    assert "nf_ssb_db" not in done.stdout


def test_bench_on_a_garbled_pair_exits_non_zero_before_simulating(tmp_path):
    done = run_bench(tmp_path, HEADER=typical_header(tmp_path),
                     NETLIST=write_netlist(tmp_path, ["extracted_two_gates.spice", "standin_bias_mux.spice"]),
                     DIR=tmp_path / "run", CORNER="tt", VDD="1.8", TEMP="27")
    assert done.returncode != 0
    assert "gates on 2 nets" in done.stderr
    assert not list((tmp_path / "run").glob("*.sp"))


def test_quadrature_bench_on_the_single_mixer_exits_non_zero_before_simulating(tmp_path):
    # the extracted single core holds none of the leaves that culvert_core_iq calls
    done = run_bench(tmp_path, "noise_iq.py", HEADER=typical_header(tmp_path),
                     NETLIST=write_netlist(tmp_path, EXTRACTED), DIR=tmp_path / "run", CORNER="tt", VDD="1.8",
                     TEMP="27")
    assert done.returncode != 0
    assert "which is neither a cell nor a kit device" in done.stderr
    assert "nf_ssb_db" not in done.stdout
    assert not list((tmp_path / "run").glob("*.sp"))


def test_quadrature_bench_without_its_q_pair_exits_non_zero_before_simulating(tmp_path):
    def no_q_pair(text):
        return text.replace("xsw_q lo_q_p lo_q_n if_q_p if_q_n x vlocm vss culvert_switches_iq", "")

    done = run_bench(tmp_path, "noise_iq.py", HEADER=typical_header(tmp_path),
                     NETLIST=write_netlist(tmp_path, QUADRATURE, no_q_pair), DIR=tmp_path / "run", CORNER="tt",
                     VDD="1.8", TEMP="27")
    assert done.returncode != 0
    assert "joins the tail xdut.x to if_q_p" in done.stderr
    assert not list((tmp_path / "run").glob("*.sp"))
