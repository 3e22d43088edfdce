import math

import pytest

from deck_runner import run_bench

CASE = "standin_mux_mixer.spice"
NODES = {"x": 0.3, "if_p": 1.2, "if_n": 1.1, "vbias_test": 0.7}
STANDIN = {"standin_path": 20e3, "standin_x": 0.3, "standin_if": 1.2, "standin_vbias": 0.7}


def bench(**params):
    return run_bench("test_mux.sp", mixer=CASE, **dict(STANDIN, **params))


def expected_settling_us(offset, path=20e3, vdd=1.8):
    """First-order settling of the 100 pF pin into the 3 mV band, from 0 V and then from vdd, node by node."""
    tau = path*100e-12
    times = []
    for rail in (0.0, vdd):
        for node in NODES.values():
            final = node + offset
            times.append(tau*math.log(abs(rail - final)/3e-3)*1e6)
    return times


def lo_case_share(path=20e3):
    """Share of a pin offset reached in the lo case, 9 us after release from the mean of x."""
    return 1 - math.exp(-9e-6/(path*100e-12))


@pytest.mark.parametrize("offset", [1.5e-3, -2.0e-3])
def test_reads_a_known_pin_offset_with_its_sign(offset):
    figures, _ = bench(standin_offset=offset)
    *idle, lo_running = figures["error_mv"]
    assert len(idle) == 8
    for value in idle:
        assert value == pytest.approx(offset*1e3, abs=0.02)
    assert lo_running == pytest.approx(offset*1e3*lo_case_share(), abs=0.02)


def test_reads_known_settling_times():
    figures, _ = bench(standin_offset=0.0)
    assert len(figures["settle_us"]) == 8
    for measured, expected in zip(figures["settle_us"], expected_settling_us(0.0)):
        assert measured == pytest.approx(expected, abs=0.05)


def test_settling_follows_the_path_resistance():
    slow, _ = bench(standin_offset=0.0, standin_path=30e3)
    fast, _ = bench(standin_offset=0.0, standin_path=15e3)
    for slow_us, fast_us in zip(slow["settle_us"], fast["settle_us"]):
        assert slow_us == pytest.approx(2*fast_us, rel=0.01)


def test_an_unsettled_pin_reads_the_window_and_its_offset():
    figures, log = bench(standin_offset=5e-3)
    assert figures["settle_us"] == [22.5]*8
    assert all(value == pytest.approx(5.0, abs=0.02) for value in figures["error_mv"][:8])
    assert "did not settle within the window" in log


@pytest.mark.parametrize("iref", [5e-6, 14e-6])
def test_prints_no_figure_with_the_bias_off_nominal(iref):
    figures, log = bench(standin_offset=0.0, standin_iref=iref)
    assert not {"error_mv", "settle_us", "iref_ua"} & set(figures)
    assert "no figure printed" in log


def test_prints_no_figure_without_the_reference_device():
    figures, log = run_bench("test_mux.sp", mixer="standin_no_reference.spice", fails=True, **STANDIN,
                             standin_offset=0.0)
    assert not {"error_mv", "settle_us"} & set(figures)
    assert "singular matrix:  check node xdut.xbias.nrb" in log
