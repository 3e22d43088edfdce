import math
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "irr_post"
SCRIPT = ROOT / "benches" / "irr_post.py"


def post(case=None, folder_set=True):
    """Run the post step on a case copied in as the deck's outputs, and return its figures, its exit status
    and its messages."""
    with tempfile.TemporaryDirectory() as folder:
        if case:
            shutil.copy(CASES / case, Path(folder) / "irr_iq.data")
        environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
        if folder_set:
            environment["SIGNOFF_DIR"] = folder
        result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True,
                                text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return figures, result.returncode, result.stderr


def irr_db(g, phi_deg):
    cosine = math.cos(math.radians(phi_deg))
    return 10*math.log10((1 + 2*g*cosine + g**2)/(1 - 2*g*cosine + g**2))


# known answers, with a settling step before 1 us that the window must leave out

def test_a_gain_error_of_2_percent_reads_40_1_db():
    figures, status, _ = post("gain_error.data")
    assert status == 0
    assert figures["g"] == pytest.approx(1.02, abs=1e-6)
    assert figures["phi_deg"] == pytest.approx(0.0, abs=1e-4)
    assert figures["irr_db"] == pytest.approx(40.09, abs=0.01)


def test_a_phase_error_of_one_degree_reads_41_2_db_with_its_sign():
    figures, status, _ = post("phase_error.data")
    assert status == 0
    assert figures["g"] == pytest.approx(1.0, abs=1e-6)
    assert figures["phi_deg"] == pytest.approx(1.0, abs=1e-4)
    assert figures["irr_db"] == pytest.approx(41.18, abs=0.01)


def test_q_taller_and_i_taller_read_the_same_rejection():
    taller_q, _, _ = post("q_taller.data")
    taller_i, _, _ = post("i_taller.data")
    assert taller_q["g"] == pytest.approx(1.1, abs=1e-6)
    assert taller_i["g"] == pytest.approx(1/1.1, abs=1e-6)
    assert taller_q["phi_deg"] == pytest.approx(-3.0, abs=1e-4)
    assert taller_i["phi_deg"] == pytest.approx(-3.0, abs=1e-4)
    assert taller_q["irr_db"] == pytest.approx(irr_db(1.1, -3.0), abs=1e-3)
    assert taller_i["irr_db"] == pytest.approx(taller_q["irr_db"], abs=1e-3)


# no figure where the rejection is minus infinity or the outputs cannot be read

def test_i_and_q_exchanged_print_no_rejection_and_fail():
    figures, status, message = post("exchanged.data")
    assert status != 0
    assert "irr_db" not in figures
    assert figures["phi_deg"] == pytest.approx(180.0, abs=1e-4)
    assert "-inf" in message


@pytest.mark.parametrize("case, says", [
    ("garbled.data", "not a number"),
    ("missing_value.data", "does not hold 3 values"),
    ("wrong_columns.data", "columns"),
    ("short.data", "short of one IF period"),
    (None, "wrote no outputs"),
])
def test_unreadable_outputs_fail_with_no_figure(case, says):
    figures, status, message = post(case)
    assert status != 0
    assert figures == {}
    assert says in message


def test_a_run_without_its_folder_fails():
    figures, status, message = post("gain_error.data", folder_set=False)
    assert status != 0
    assert figures == {}
    assert "SIGNOFF_DIR" in message
