import math
import tempfile
from pathlib import Path

import numpy as np
import pytest

import deck_runner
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
    assert figures["iref_ua"][0] == pytest.approx(12.5, rel=1e-3)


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
    figures, log = run_bench("conversion.sp", mixer="standin_no_reference.spice", fails=True)
    assert "cg_db" not in figures and "power_mw" not in figures
    assert "singular matrix:  check node xdut.xbias.nrb" in log


def read_rb(current, reading=True):
    """A known current into a copy of RB at nrb, read by the bench's reading, or left alone."""
    lines = [".include $ROOT/benches/bench_parts.spice",
             f"itest 0 nrb dc {current!r}",
             *(f"xrb{unit} {'nrb' if unit == 1 else f'rb{unit}'} {0 if unit == 8 else f'rb{unit + 1}'} 0 "
               "sky130_fd_pr__res_high_po w=1.41 l=1.66" for unit in range(1, 9)),
             "xiref iref nrb 0 bench_iref_reading" if reading else "",
             ".control", "op", "let nrb_v = v(nrb)", "print nrb_v"]
    if reading:
        lines += ["let iref_ua = v(iref)", "print iref_ua"]
    text = "\n".join(["* bias reference reading", deck_runner.HEADER.format(m=deck_runner.MODELS), *lines,
                      ".endc", ".end", ""]).replace("$ROOT", str(deck_runner.ROOT))
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "reading.sp"
        path.write_text(text)
        result = deck_runner.ngspice(path)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = [deck_runner.FIGURE.match(line.strip()) for line in result.stdout.splitlines()]
    return {match.group(1): float(match.group(2)) for match in found if match}


@pytest.mark.parametrize("current", [7e-6, 13e-6])
def test_iref_reading_gives_the_current_through_rb_in_ua(current):
    assert read_rb(current)["iref_ua"] == pytest.approx(current*1e6, rel=1e-6)


def test_iref_reading_does_not_load_nrb():
    assert read_rb(10e-6)["nrb_v"] == read_rb(10e-6, reading=False)["nrb_v"]
