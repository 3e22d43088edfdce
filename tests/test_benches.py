import math

import numpy as np
import pytest

from deck_runner import run_bench

GAIN_12DB = 2*10**(12/20)


def test_conversion_reads_a_known_gain_and_power():
    figures, _ = run_bench("conversion.sp", standin_gain=GAIN_12DB)
    assert figures["cg_db"][0] == pytest.approx(12.0, abs=0.05)
    assert figures["power_mw"][0] == pytest.approx(1.8*110e-6*1e3, rel=0.01)
    assert figures["iref_ua"][0] == pytest.approx(10.0, rel=0.01)


def test_conversion_sees_a_doubled_gain():
    single, _ = run_bench("conversion.sp", standin_gain=GAIN_12DB)
    double, _ = run_bench("conversion.sp", standin_gain=2*GAIN_12DB)
    assert double["cg_db"][0] - single["cg_db"][0] == pytest.approx(20*math.log10(2), abs=0.05)


@pytest.mark.parametrize("iref", [5e-6, 14e-6])
def test_conversion_prints_no_figure_with_the_bias_off_nominal(iref):
    figures, log = run_bench("conversion.sp", standin_iref=iref)
    assert "cg_db" not in figures and "power_mw" not in figures
    assert "no figure printed" in log


def test_conversion_prints_figures_within_the_bias_window():
    figures, _ = run_bench("conversion.sp", standin_iref=12.5e-6)
    assert "cg_db" in figures


@pytest.mark.parametrize("offset", [5e-3, -5e-3])
def test_offset_reads_a_known_offset_with_its_sign(offset):
    figures, _ = run_bench("offset.sp", standin_offset=offset)
    assert figures["offset_mv"][0] == pytest.approx(offset*1e3, abs=0.05)


@pytest.mark.parametrize("change_db", [-0.1, 0.15])
def test_mux_loading_reads_a_known_gain_change(change_db):
    figures, _ = run_bench("mux_loading.sp", standin_mux_factor=10**(change_db/20))
    assert figures["cg_change_db"][0] == pytest.approx(change_db, abs=0.01)


def lag_settling_us(ramp, tau, vdd=1.8, stop=130e-6):
    """Settling of a first-order lag behind a supply ramp, from 90 % of the supply to 2 % of final."""
    time = np.linspace(0, stop, 2_000_001)
    supply = np.clip(time/ramp, 0, 1)*vdd
    step = time[1] - time[0]
    lag = np.zeros_like(time)
    for index in range(1, len(time)):
        lag[index] = lag[index - 1] + step/tau*(supply[index - 1] - lag[index - 1])
    error = np.abs(lag/lag[-1] - 1)
    t90 = time[np.argmax(supply >= 0.9*vdd)]
    return (time[np.nonzero(error > 0.02)[0][-1]] - t90)*1e6


def test_startup_reads_known_settling_times():
    tau = 2e-6
    figures, _ = run_bench("startup.sp", standin_tau=tau)
    fast, slow, full = figures["settle_us"]
    assert fast == pytest.approx(lag_settling_us(1e-6, tau), abs=0.2)
    assert slow == pytest.approx(lag_settling_us(100e-6, tau), abs=0.2)
    assert full == 0


def test_startup_prints_no_figure_with_the_bias_off_nominal():
    figures, _ = run_bench("startup.sp", standin_iref=3e-6)
    assert "settle_us" not in figures


def test_conversion_prints_no_figure_without_the_reference_device():
    figures, _ = run_bench("conversion.sp", mixer="standin_no_reference.spice")
    assert "cg_db" not in figures and "power_mw" not in figures
