import math
import re
import tempfile
from pathlib import Path

import pytest

import deck_runner

ROOT = deck_runner.ROOT
STANDINS = {
    ".include $ROOT/spice/culvert_mixer.spice": "standin_port_mixer.spice",
    ".include $ROOT/spice/culvert_mixer_iq.spice": "standin_port_mixer_iq.spice",
}
DEFAULTS = dict(deck_runner.DEFAULTS, standin_lo_r=500.0, standin_lo_c=1e-12, standin_if_r=8e3, standin_if_c=2e-12,
                standin_feed_p=0.0, standin_feed_n=0.0, standin_feed2_p=0.0, standin_feed2_n=0.0)
W_LO = 2*math.pi*402.5e6
TONES_MHZ = [1, 2, 4, 6, 7, 8, 9, 10, 11, 12, 14, 16, 20, 30, 40]

# the bench's source: 300 mV peak open-circuit behind 50 ohm
AVAILABLE_DBM = 10*math.log10(0.3**2/(8*50)/1e-3)


def run_ports(deck, standin=None, fails=False, **params):
    """Run a port bench on the port stand-in (or on standin from tests/cases/benches) and return its figures and
    ngspice's output."""
    text = (ROOT / "benches" / deck).read_text()
    for include, default in STANDINS.items():
        if include in text:
            text = text.replace(include, f".include {deck_runner.CASES / (standin or default)}")
            break
    else:
        raise ValueError(f"{deck} does not include a mixer as expected")
    text = text.replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    settings = ".param " + " ".join(f"{name}={value!r}" for name, value in dict(DEFAULTS, **params).items())
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "run.sp"
        path.write_text("\n".join([title, deck_runner.HEADER.format(m=deck_runner.MODELS), settings, body]))
        result = deck_runner.ngspice(path)
    if (result.returncode != 0) != fails:
        raise RuntimeError(f"ngspice {'exited 0' if fails else 'failed'} on {deck}:\n{result.stdout[-3000:]}")
    figures = {}
    for line in result.stdout.splitlines():
        match = deck_runner.FIGURE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return {name: values[0] for name, values in figures.items()}, result.stdout + result.stderr


def series_rc(r, c, w):
    return complex(r, -1/(w*c))


def delivered_dbm(impedance):
    current = 0.3/(impedance + 50)
    return 10*math.log10(0.5*abs(current)**2*impedance.real/1e-3)


def parallel_rc(r, c, w):
    return 1/complex(1/r, w*c)


def pole_mhz(if_r, if_c):
    """Differential-mode pole of one IF pin with the bench's IF load: 100 kohm to the midpoint and 0.5 pF."""
    return 1/(2*math.pi*(1/(1/if_r + 1/100e3))*(if_c + 0.5e-12))/1e6


def check_pin(figures, pin, impedance):
    admittance = 1/impedance
    assert figures[f"{pin}_r_ohm"] == pytest.approx(impedance.real, rel=5e-3)
    assert figures[f"{pin}_x_ohm"] == pytest.approx(impedance.imag, rel=5e-3)
    assert figures[f"{pin}_rp_kohm"] == pytest.approx(1/admittance.real/1e3, rel=5e-3)
    assert figures[f"{pin}_cp_pf"] == pytest.approx(admittance.imag/W_LO*1e12, rel=5e-3)
    assert figures[f"{pin}_power_dbm"] == pytest.approx(delivered_dbm(impedance), abs=0.03)


# LO port

def test_lo_port_reads_known_series_rc_pins():
    figures, _ = run_ports("lo_port.sp")
    check_pin(figures, "lo_p", series_rc(500, 1e-12, W_LO))
    check_pin(figures, "lo_n", series_rc(1000, 0.5e-12, W_LO))
    assert figures["lo_available_dbm"] == pytest.approx(AVAILABLE_DBM, abs=0.02)
    assert figures["lo_available_dbm"] == pytest.approx(-6.48, abs=0.01)


def test_a_matched_resistor_takes_the_available_power():
    figures, _ = run_ports("lo_port.sp", standin_lo_r=50.0, standin_lo_c=1.0)
    assert figures["lo_p_r_ohm"] == pytest.approx(50, rel=5e-3)
    assert abs(figures["lo_p_x_ohm"]) < 0.25
    assert figures["lo_p_power_dbm"] == pytest.approx(figures["lo_available_dbm"], abs=0.02)
    assert figures["lo_n_power_dbm"] == pytest.approx(10*math.log10(0.5*(0.3/150)**2*100/1e-3), abs=0.02)


def test_lo_port_iq_reads_each_of_the_four_pins():
    figures, _ = run_ports("lo_port_iq.sp")
    for scale, pin in enumerate(["lo_i_p", "lo_i_n", "lo_q_p", "lo_q_n"], start=1):
        check_pin(figures, pin, series_rc(500*scale, 1e-12/scale, W_LO))
    assert figures["lo_available_dbm"] == pytest.approx(AVAILABLE_DBM, abs=0.02)


# IF port

def check_bandwidth(figures, gain_name, bandwidth_name, if_r, if_c):
    pole = pole_mhz(if_r, if_c)

    def response_db(f):
        return -10*math.log10(1 + (f/pole)**2)

    for tone in TONES_MHZ:
        expected = response_db(tone) - response_db(1)
        measured = figures[gain_name.format(tone)] - figures[gain_name.format(1)]
        assert measured == pytest.approx(expected, abs=0.03)

    # the tones bracketing the 3 dB fall, interpolated linearly in dB against log frequency
    drops = [response_db(1) - response_db(tone) for tone in TONES_MHZ]
    above = next(index for index, drop in enumerate(drops) if drop >= 3)
    share = (3 - drops[above - 1])/(drops[above] - drops[above - 1])
    interpolated = TONES_MHZ[above - 1]*(TONES_MHZ[above]/TONES_MHZ[above - 1])**share
    assert figures[bandwidth_name] == pytest.approx(interpolated, rel=3e-3)
    assert figures[bandwidth_name] == pytest.approx(math.sqrt(pole**2 + 2), rel=0.03)


def check_zout(figures, prefix, if_r, if_c):
    impedance = parallel_rc(2*if_r, if_c/2, 2*math.pi*1e6)
    assert figures[f"{prefix}zout_r_kohm"] == pytest.approx(impedance.real/1e3, rel=5e-3)
    assert figures[f"{prefix}zout_x_kohm"] == pytest.approx(impedance.imag/1e3, rel=1e-2)
    assert figures[f"{prefix}zout_rp_kohm"] == pytest.approx(2*if_r/1e3, rel=5e-3)
    assert figures[f"{prefix}zout_cp_pf"] == pytest.approx(if_c/2*1e12, rel=1e-2)


@pytest.mark.parametrize("if_c", [2e-12, 4e-12])
def test_if_port_reads_a_known_output_and_its_pole(if_c):
    figures, _ = run_ports("if_port.sp", standin_if_c=if_c)
    check_zout(figures, "if_", 8e3, if_c)
    check_bandwidth(figures, "cg_{}mhz_db", "if_bandwidth_mhz", 8e3, if_c)


@pytest.mark.parametrize("deck", ["if_port.sp", "if_port_iq.sp"])
def test_if_port_reads_the_tones_that_its_source_drives(deck):
    text = (ROOT / "benches" / deck).read_text()
    source = re.search(r"^brf .*?\)\)$", text, re.M | re.S).group(0)
    driven = [round(float(f)/1e6 - 402.5, 6) for f in re.findall(r"sin\(2\*pi\*([0-9.e]+)\*time\)", source)]
    read = [float(f)/1e6 for f in re.search(r"compose f_if values (.*)", text).group(1).split()]
    assert driven == read == TONES_MHZ


def test_if_port_prints_no_bandwidth_beyond_the_highest_tone():
    figures, log = run_ports("if_port.sp", standin_if_r=2e3, standin_if_c=1e-18)
    assert "if_bandwidth_mhz" not in figures
    assert "cg_40mhz_db" in figures
    assert "no bandwidth printed" in log


def test_if_port_iq_reads_each_branch_apart():
    figures, _ = run_ports("if_port_iq.sp")
    check_zout(figures, "if_i_", 8e3, 2e-12)
    check_zout(figures, "if_q_", 16e3, 1e-12)
    check_bandwidth(figures, "cg_i_{}mhz_db", "if_i_bandwidth_mhz", 8e3, 2e-12)
    check_bandwidth(figures, "cg_q_{}mhz_db", "if_q_bandwidth_mhz", 16e3, 1e-12)


# LO feedthrough, with the LO pins open so that the pins carry the sources' 300 mV

FEEDTHROUGH = dict(standin_lo_r=1e9, standin_if_r=1.0, standin_if_c=1e-18, standin_feed_p=0.01, standin_feed_n=0.03,
                   standin_feed2_p=0.05, standin_feed2_n=0.02)


def test_feedthrough_reads_known_components_at_each_pin():
    figures, _ = run_ports("lo_feedthrough.sp", **FEEDTHROUGH)
    assert figures["if_p_lo_mv"] == pytest.approx(6.0, rel=0.01)
    assert figures["if_n_lo_mv"] == pytest.approx(18.0, rel=0.01)
    assert figures["if_diff_lo_mv"] == pytest.approx(24.0, rel=0.01)
    assert figures["if_p_2lo_mv"] == pytest.approx(9.0, rel=0.01)
    assert figures["if_n_2lo_mv"] == pytest.approx(3.6, rel=0.01)
    assert figures["if_diff_2lo_mv"] == pytest.approx(5.4, rel=0.01)


def test_feedthrough_iq_reads_each_branch_apart():
    figures, _ = run_ports("lo_feedthrough_iq.sp", **FEEDTHROUGH)
    for branch, scale in (("if_i", 1.0), ("if_q", 1.5)):
        assert figures[f"{branch}_p_lo_mv"] == pytest.approx(6.0*scale, rel=0.01)
        assert figures[f"{branch}_n_lo_mv"] == pytest.approx(18.0*scale, rel=0.01)
        assert figures[f"{branch}_diff_lo_mv"] == pytest.approx(24.0*scale, rel=0.01)
        assert figures[f"{branch}_p_2lo_mv"] == pytest.approx(9.0*scale, rel=0.01)
        assert figures[f"{branch}_n_2lo_mv"] == pytest.approx(3.6*scale, rel=0.01)
        assert figures[f"{branch}_diff_2lo_mv"] == pytest.approx(5.4*scale, rel=0.01)


# a missing or off-nominal bias reference gives no figure

BENCHES = ["lo_port.sp", "if_port.sp", "lo_feedthrough.sp", "lo_port_iq.sp", "if_port_iq.sp", "lo_feedthrough_iq.sp"]


@pytest.mark.parametrize("deck", BENCHES)
@pytest.mark.parametrize("iref", [5e-6, 14e-6])
def test_no_figure_with_the_bias_off_nominal(deck, iref):
    figures, log = run_ports(deck, standin_iref=iref, **FEEDTHROUGH)
    assert set(figures) <= {"iref_ua", "iref_nominal_ua"}
    assert "no figure printed" in log


@pytest.mark.parametrize("deck", ["lo_port.sp", "if_port.sp", "lo_feedthrough.sp"])
def test_no_figure_without_the_reference_device(deck):
    figures, _ = run_ports(deck, standin="standin_no_reference.spice", fails=True)
    assert set(figures) <= {"iref_nominal_ua"}
