import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from culvert import two_tone

ROOT = Path(__file__).absolute().parent.parent
CASES = ROOT / "tests" / "cases" / "two_tone"
LEVELS = (-60, -55, -50, -45, -40, -35)


def emf(level_dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (level_dbm / 10))


def level(emf_volts):
    return 10 * math.log10(emf_volts ** 2 / (8 * 50) / 1e-3)


def cubic(intercept_volts, gain=4.0, levels=LEVELS, floor=0.0, low_scale=1.0, high_scale=1.0):
    # y = a1 x + a3 x^3 driven by two equal tones: tones a1 A + 9/4 a3 A^3, products 3/4 a3 A^3
    a3 = -4 * gain / (3 * intercept_volts ** 2)
    readings = []
    for value in levels:
        amplitude = emf(value)
        tone = abs(gain * amplitude + 9 / 4 * a3 * amplitude ** 3)
        product = abs(3 / 4 * a3 * amplitude ** 3) + floor
        readings.append(two_tone.Reading(value, product * low_scale, tone, tone, product * high_scale))
    return readings


def log_text(readings):
    lines = ["Circuit: two-tone case"]
    for r in readings:
        lines.append(f"two_tone {r.level_dbm:g} {r.low_product:.6e} {r.low_tone:.6e} {r.high_tone:.6e} "
                     f"{r.high_product:.6e}")
    return "\n".join(lines) + "\n"


def test_cubic_gives_its_intercept():
    result = two_tone.intercept(cubic(0.2))
    assert result.iip3_dbm == pytest.approx(level(0.2), abs=0.02)
    assert level(0.2) == pytest.approx(-10.0)


def test_intercept_moves_with_the_cubic():
    # twice the intercept voltage is 6 dB more
    assert two_tone.intercept(cubic(0.4)).iip3_dbm - two_tone.intercept(cubic(0.2)).iip3_dbm == pytest.approx(
        6.02, abs=0.03)


def test_floor_and_compression_are_left_out():
    # a floor under the low products and compression at the top
    readings = cubic(0.05, floor=2e-8)
    result = two_tone.intercept(readings)
    assert min(result.levels_dbm) > -60
    assert max(result.levels_dbm) < -35
    assert result.iip3_dbm == pytest.approx(level(0.05), abs=0.1)


def test_larger_product_sets_the_intercept_in_either_order():
    low = two_tone.intercept(cubic(0.2, low_scale=2.0))
    high = two_tone.intercept(cubic(0.2, high_scale=2.0))
    assert low.iip3_dbm == pytest.approx(high.iip3_dbm, abs=1e-9)
    assert low.iip3_dbm == pytest.approx(level(0.2) - 3.01, abs=0.03)


def test_level_order_does_not_matter():
    readings = cubic(0.2)
    assert two_tone.intercept(readings[::-1]).iip3_dbm == pytest.approx(two_tone.intercept(readings).iip3_dbm)


def test_no_valid_slope_fails():
    # products that grow with a slope of 2 are no third-order products
    readings = [two_tone.Reading(value, 1e-6 * 10 ** (value / 10), emf(value), emf(value), 1e-6 * 10 ** (value / 10))
                for value in LEVELS]
    with pytest.raises(ValueError, match="slopes"):
        two_tone.intercept(readings)


@pytest.mark.parametrize("readings", [
    [],
    cubic(0.2)[:1],
    [two_tone.Reading(-50, 0.0, 1e-2, 1e-2, 1e-6), two_tone.Reading(-45, 1e-6, 2e-2, 2e-2, 1e-6)],
    [two_tone.Reading(-50, float("nan"), 1e-2, 1e-2, 1e-6), two_tone.Reading(-45, 1e-6, 2e-2, 2e-2, 1e-6)],
    [two_tone.Reading(-50, 1e-6, 1e-2, 1e-2, 1e-6), two_tone.Reading(-50, 1e-6, 1e-2, 1e-2, 1e-6)],
])
def test_bad_readings_fail(readings):
    with pytest.raises(ValueError):
        two_tone.intercept(readings)


def test_garbled_line_fails():
    with pytest.raises(ValueError, match="four amplitudes"):
        two_tone.parse((CASES / "garbled.log").read_text().splitlines())


def run_fit(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "two_tone_fit.py")], env=environment,
                          capture_output=True, text=True)


def test_post_step_prints_the_intercept(tmp_path):
    (tmp_path / "run.log").write_text(log_text(cubic(0.2)))
    result = run_fit(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["iip3_transistor_dbm"]) == pytest.approx(-10.0, abs=0.02)


def test_post_step_fails_without_a_log(tmp_path):
    assert run_fit(tmp_path).returncode != 0


def test_post_step_fails_on_a_missing_reading(tmp_path):
    text = log_text(cubic(0.2)) + "bias reference current missing or more than 30 % from nominal at -35 dBm: no reading\n"
    (tmp_path / "run.log").write_text(text)
    assert run_fit(tmp_path).returncode != 0
