import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

import deck_runner

ROOT = deck_runner.ROOT
MIXER_INCLUDE = ".include $ROOT/spice/culvert_mixer_iq.spice"
STANDIN = deck_runner.CASES / "standin_mixer_iq.spice"
GAIN_12DB = 2*10**(12/20)
DEFAULTS = dict(deck_runner.DEFAULTS, standin_gain=GAIN_12DB, standin_q_gain=1.0, standin_q_phase=0.0)


def run_iq(deck, folder, **params):
    """Run a quadrature bench deck on the stand-in mixer in folder, and return its figures and ngspice's
    output."""
    text = (ROOT / "benches" / deck).read_text()
    if MIXER_INCLUDE not in text:
        raise ValueError(f"{deck} does not include the quadrature mixer as expected")
    text = text.replace(MIXER_INCLUDE, f".include {STANDIN}").replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    settings = ".param " + " ".join(f"{name}={value!r}" for name, value in dict(DEFAULTS, **params).items())
    path = Path(folder) / "run.sp"
    path.write_text("\n".join([title, deck_runner.HEADER.format(m=deck_runner.MODELS), settings, body]))
    result = deck_runner.ngspice(path)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return figures_of(result.stdout), result.stdout


def figures_of(text):
    figures = {}
    for line in text.splitlines():
        match = deck_runner.FIGURE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def image_rejection(**params):
    """The image rejection deck and its post step on the stand-in: the post step's figures, exit status and
    messages, and the deck's output."""
    with tempfile.TemporaryDirectory() as folder:
        _, log = run_iq("irr_iq.sp", folder, **params)
        environment = dict(os.environ, SIGNOFF_DIR=folder)
        result = subprocess.run([sys.executable, str(ROOT / "benches" / "irr_post.py")], cwd=ROOT,
                                env=environment, capture_output=True, text=True)
    return figures_of(result.stdout), result.returncode, result.stderr, log


def irr_db(g, phi_deg):
    cosine = math.cos(math.radians(phi_deg))
    return 10*math.log10((1 + 2*g*cosine + g**2)/(1 - 2*g*cosine + g**2))


# conversion gain of each branch

@pytest.mark.parametrize("q_gain", [0.9, 1.1])
def test_conversion_reads_each_branch_and_the_power(q_gain):
    with tempfile.TemporaryDirectory() as folder:
        figures, _ = run_iq("conversion_iq.sp", folder, standin_q_gain=q_gain)
    assert figures["cg_i_db"][0] == pytest.approx(12.0, abs=0.05)
    assert figures["cg_q_db"][0] - figures["cg_i_db"][0] == pytest.approx(20*math.log10(q_gain), abs=0.01)
    # the stand-in's 100 uA and its 10 uA reference from the supply
    assert figures["power_mw"][0] == pytest.approx(1.8*110e-6*1e3, rel=0.01)


@pytest.mark.parametrize("iref", [5e-6, 14e-6])
def test_conversion_prints_no_figure_with_the_bias_off_nominal(iref):
    with tempfile.TemporaryDirectory() as folder:
        figures, log = run_iq("conversion_iq.sp", folder, standin_iref=iref)
    assert not {"cg_i_db", "cg_q_db", "power_mw"} & set(figures)
    assert "no figure printed" in log


# image rejection, deck and post step together

def test_a_q_gain_error_of_2_percent_reads_40_1_db():
    figures, status, _, _ = image_rejection(standin_q_gain=1.02)
    assert status == 0
    assert figures["g"][0] == pytest.approx(1.02, abs=1e-4)
    assert figures["phi_deg"][0] == pytest.approx(0.0, abs=0.01)
    assert figures["irr_db"][0] == pytest.approx(40.09, abs=0.05)


@pytest.mark.parametrize("phase", [2.0, -2.0])
def test_a_phase_error_reads_back_with_its_sign(phase):
    figures, status, _, _ = image_rejection(standin_q_phase=phase)
    assert status == 0
    assert figures["phi_deg"][0] == pytest.approx(phase, abs=0.01)
    assert figures["irr_db"][0] == pytest.approx(irr_db(1.0, phase), abs=0.05)


def test_q_in_antiphase_reads_a_failing_rejection():
    # the stand-in's rounded pi leaves the exchange a little short of minus infinity
    figures, status, _, _ = image_rejection(standin_q_phase=180.0)
    assert status == 0
    assert abs(figures["phi_deg"][0]) == pytest.approx(180.0, abs=0.01)
    assert figures["irr_db"][0] < -60


def test_no_outputs_are_written_with_the_bias_off_nominal():
    figures, status, message, log = image_rejection(standin_iref=5e-6, standin_q_gain=1.02)
    assert status != 0
    assert "irr_db" not in figures
    assert "no outputs written" in log
    assert "wrote no outputs" in message
