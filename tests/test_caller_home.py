import subprocess

import pytest

import deck_runner
from bench_cases import CASES, corner_on, standin_tail
from culvert import bench, measure

DECK = "* plain divider\nr1 in out 1k\nr2 out 0 1k\nv1 in 0 dc 1\n.control\nop\nprint v(out)\n.endc\n.end\n"


@pytest.fixture
def broken_home(tmp_path, monkeypatch):
    """A caller HOME whose ngspice start-up file ends every run before its deck is read."""
    home = tmp_path / "home"
    home.mkdir()
    (home / ".spiceinit").write_text("quit\n")
    monkeypatch.setenv("HOME", str(home))
    return home


def test_the_broken_home_does_break_a_plain_run(tmp_path, broken_home):
    folder = tmp_path / "plain"
    folder.mkdir()
    (folder / "divider.sp").write_text(DECK)
    done = subprocess.run(["ngspice", "-b", "divider.sp"], cwd=folder, capture_output=True, text=True)
    assert "v(out)" not in done.stdout


def test_deck_runner_reads_its_own_start_up_file(tmp_path, broken_home):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "divider.sp").write_text(DECK)
    done = deck_runner.ngspice(folder / "divider.sp")
    assert "v(out) = 5.0000000000e-01" in done.stdout
    assert (folder / ".spiceinit").read_text() == deck_runner.SPICEINIT


def test_conversion_bench_runs_under_a_broken_home(broken_home):
    figures, _ = deck_runner.run_bench("conversion.sp")
    assert figures["cg_db"][0] == pytest.approx(12.0, abs=0.05)


def test_noise_bench_runs_under_a_broken_home(tmp_path, monkeypatch, broken_home):
    corner = corner_on(tmp_path, monkeypatch, CASES / "cells.spice")
    assert measure.tail_capacitance(corner, bench.SINGLE, standin_tail()) == pytest.approx(100e-15, abs=0.5e-15)
