import math
import tempfile
from pathlib import Path

import pytest

from deck_runner import CASES, FIGURE, HEADER, MODELS, ROOT, ngspice

DECK = ROOT / "benches" / "test_mux_alone.sp"
LEVELS = [(0.29, 1.16, 1.16, 0.70), (0.39, 1.36, 1.36, 0.74)]


def bench(case="standin_test_mux.spice", fails=False, path=10e3, offset=0.0):
    """Run the deck on a stand-in mux and return every figure it printed, with ngspice's output."""
    title, body = DECK.read_text().replace("$ROOT", str(ROOT)).split("\n", 1)
    settings = f".param standin_path={path!r} standin_offset={offset!r}"
    text = "\n".join([title, HEADER.format(m=MODELS), settings, f".include {CASES / case}", body])
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "run.sp"
        deck.write_text(text)
        result = ngspice(deck)
    if (result.returncode != 0) != fails:
        raise RuntimeError(f"ngspice exit status {result.returncode}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures, result.stdout + result.stderr


def expected_settling_us(offset, path=10e3, vdd=1.8):
    """First-order settling of the 100 pF pin into the 3 mV band, in the deck's order of levels, rails and nodes."""
    tau = path*100e-12
    return [tau*math.log(abs(rail - (node + offset))/3e-3)*1e6
            for levels in LEVELS for rail in (0.0, vdd) for node in levels]


@pytest.mark.parametrize("offset", [1.5e-3, -2.0e-3])
def test_reads_a_known_pin_offset_with_its_sign(offset):
    figures, _ = bench(offset=offset)
    assert len(figures["error_mv"]) == 16
    for value in figures["error_mv"]:
        assert value == pytest.approx(offset*1e3, abs=0.01)


def test_reads_known_settling_times_at_both_ends_of_each_range():
    figures, _ = bench()
    assert len(figures["settle_us"]) == 16
    for measured, expected in zip(figures["settle_us"], expected_settling_us(0.0)):
        assert measured == pytest.approx(expected, abs=0.05)


def test_settling_follows_the_path_resistance():
    slow, _ = bench(path=15e3)
    fast, _ = bench(path=7.5e3)
    for slow_us, fast_us in zip(slow["settle_us"], fast["settle_us"]):
        assert slow_us == pytest.approx(2*fast_us, rel=0.01)


def test_an_unsettled_pin_reads_the_window_and_its_offset():
    figures, log = bench(offset=5e-3)
    assert figures["settle_us"] == [22.5]*16
    assert all(value == pytest.approx(5.0, abs=0.01) for value in figures["error_mv"])
    assert "did not settle within the window" in log


def test_prints_no_figure_without_the_mux():
    figures, _ = bench(case="standin_test_mux_renamed.spice", fails=True)
    assert not {"error_mv", "settle_us"} & set(figures)
