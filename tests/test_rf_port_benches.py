import math
import tempfile
from pathlib import Path

import pytest

import deck_runner

ROOT = deck_runner.ROOT
STANDIN = deck_runner.CASES / "standin_rf_mixer.spice"
INCLUDES = {
    "culvert_mixer": ".include $ROOT/spice/culvert_mixer.spice",
    "culvert_mixer_iq": ".include $ROOT/spice/culvert_mixer_iq.spice",
}
QUADRATURE = ("rf_input_iq.sp", "compression_iq.sp")
BAND = {"402": 402e6, "403_5": 403.5e6, "405": 405e6}
COIL_H = 73e-9
PAD_F = 0.25e-12
GAIN_12DB = 2*10**(12/20)
DEFAULTS = dict(deck_runner.DEFAULTS, standin_gain=GAIN_12DB, standin_q_gain=1.0, standin_rin=40.0,
                standin_cin=1.9e-12, standin_cubic=0.0)


def run(deck, **params):
    """Run a bench deck on the stand-in with its known input and compression, and return its figures and
    ngspice's output."""
    text = (ROOT / "benches" / deck).read_text()
    include = INCLUDES["culvert_mixer_iq" if deck in QUADRATURE else "culvert_mixer"]
    if include not in text:
        raise ValueError(f"{deck} does not include the mixer as expected")
    text = text.replace(include, f".include {STANDIN}").replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    settings = ".param " + " ".join(f"{name}={value!r}" for name, value in dict(DEFAULTS, **params).items())
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "run.sp"
        path.write_text("\n".join([title, deck_runner.HEADER.format(m=deck_runner.MODELS), settings, body]))
        result = deck_runner.ngspice(path)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    figures = {}
    for line in result.stdout.splitlines():
        match = deck_runner.FIGURE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures, result.stdout


def pin_impedance(frequency, resistance, capacitance):
    return resistance + 1/(2j*math.pi*frequency*capacitance)


def pad_impedance(frequency, pin):
    return 1/(1/pin + 2j*math.pi*frequency*PAD_F)


def source_side(frequency, pin):
    """Impedance at the source side of the bench's coil, whose resistance gives Q = 10 at the tone."""
    reactance = 2*math.pi*frequency*COIL_H
    return reactance/10 + 1j*reactance + pad_impedance(frequency, pin)


def s11_db(impedance):
    return 20*math.log10(abs((impedance - 50)/(impedance + 50)))


def series_load_for(frequency, target):
    """Series resistance and capacitance at the pin that put target ohms at the source side of the coil."""
    reactance = 2*math.pi*frequency*COIL_H
    pad = target - reactance/10 - 1j*reactance
    pin = 1/(1/pad - 2j*math.pi*frequency*PAD_F)
    return pin.real, -1/(2*math.pi*frequency*pin.imag)


def p1db_dbm(cubic, frequency=403.5e6):
    """Available power at which the stand-in's cubic takes 1 dB off the gain, through the coil and pad."""
    pin = pin_impedance(frequency, DEFAULTS["standin_rin"], DEFAULTS["standin_cin"])
    pad = pad_impedance(frequency, pin)
    transfer = abs(pad/(50 + source_side(frequency, pin)))
    pad_amplitude = math.sqrt((1 - 10**(-1/20))*4/(3*cubic))
    emf = pad_amplitude/transfer
    return 10*math.log10(emf**2/(8*50)*1e3)


# input impedance and s11

@pytest.mark.parametrize("deck", ["rf_input.sp", "rf_input_iq.sp"])
def test_a_series_rc_reads_back_at_the_pin_and_the_pad(deck):
    figures, _ = run(deck, standin_rin=10.0, standin_cin=1.5e-12)
    for tag, frequency in BAND.items():
        pin = pin_impedance(frequency, 10.0, 1.5e-12)
        pad = pad_impedance(frequency, pin)
        assert figures[f"zin_re_ohm_{tag}"][0] == pytest.approx(10.0, abs=0.3)
        assert figures[f"zin_im_ohm_{tag}"][0] == pytest.approx(pin.imag, rel=0.005)
        assert figures[f"zpad_re_ohm_{tag}"][0] == pytest.approx(pad.real, abs=0.3)
        assert figures[f"zpad_im_ohm_{tag}"][0] == pytest.approx(pad.imag, rel=0.005)
        assert figures[f"s11_db_{tag}"][0] == pytest.approx(s11_db(source_side(frequency, pin)), abs=0.1)
    # the stand-in's 100 uA and its 10 uA reference from the supply
    assert figures["idd_ua"] == pytest.approx([110.0]*3, rel=0.01)
    assert figures["power_mw"] == pytest.approx([1.8*110e-3]*3, rel=0.01)


def test_a_load_matched_through_the_coil_reads_far_below_minus_30_db():
    resistance, capacitance = series_load_for(403.5e6, 50.0)
    figures, _ = run("rf_input.sp", standin_rin=resistance, standin_cin=capacitance)
    assert figures["s11_db_403_5"][0] < -30


def test_25_ohm_through_the_coil_reads_minus_9_54_db():
    resistance, capacitance = series_load_for(403.5e6, 25.0)
    figures, _ = run("rf_input.sp", standin_rin=resistance, standin_cin=capacitance)
    assert figures["s11_db_403_5"][0] == pytest.approx(20*math.log10(1/3), abs=0.05)


@pytest.mark.parametrize("deck", ["rf_input.sp", "rf_input_iq.sp"])
@pytest.mark.parametrize("iref", [5e-6, 14e-6])
def test_rf_input_prints_no_figure_with_the_bias_off_nominal(deck, iref):
    figures, log = run(deck, standin_iref=iref)
    assert not [name for name in figures if name.startswith(("zin", "zpad", "s11", "idd", "power"))]
    assert "no figure printed" in log


# compression

@pytest.mark.parametrize("cubic", [8.0, 32.0])
def test_a_known_cubic_gives_its_compression_point(cubic):
    figures, _ = run("compression.sp", standin_cubic=cubic)
    assert figures["p1db_dbm"][0] == pytest.approx(p1db_dbm(cubic), abs=0.05)
    assert figures["cg_db"][0] == pytest.approx(12.0, abs=0.05)


def test_four_times_the_cubic_moves_the_point_down_6_db():
    weak, _ = run("compression.sp", standin_cubic=8.0)
    strong, _ = run("compression.sp", standin_cubic=32.0)
    assert weak["p1db_dbm"][0] - strong["p1db_dbm"][0] == pytest.approx(10*math.log10(4), abs=0.05)


@pytest.mark.parametrize("q_gain", [0.8, 1.25])
def test_each_branch_is_judged_against_its_own_small_signal_gain(q_gain):
    figures, _ = run("compression_iq.sp", standin_cubic=8.0, standin_q_gain=q_gain)
    assert figures["p1db_i_dbm"][0] == pytest.approx(p1db_dbm(8.0), abs=0.05)
    assert figures["p1db_q_dbm"][0] == pytest.approx(p1db_dbm(8.0), abs=0.05)
    assert figures["cg_q_db"][0] - figures["cg_i_db"][0] == pytest.approx(20*math.log10(q_gain), abs=0.01)


@pytest.mark.parametrize("deck", ["compression.sp", "compression_iq.sp"])
def test_no_point_is_printed_when_the_ladder_never_compresses(deck):
    figures, log = run(deck, standin_cubic=0.0)
    assert not [name for name in figures if name.startswith("p1db")]
    assert "less than 1 dB at the top of the ladder" in log


@pytest.mark.parametrize("deck", ["compression.sp", "compression_iq.sp"])
def test_compression_prints_no_figure_with_the_bias_off_nominal(deck):
    figures, log = run(deck, standin_cubic=32.0, standin_iref=5e-6)
    assert not [name for name in figures if name.startswith("p1db")]
    assert "no figure printed" in log
