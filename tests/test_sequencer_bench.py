import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sequencer"
BENCH = ROOT / "benches" / "sequencer.py"
_spec = importlib.util.spec_from_file_location("sequencer_bench", BENCH)
sequencer_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(sequencer_bench)

# the testbench runs vbias_test twice round, 32 cycles sampled four times each
VBIAS_SAMPLES = 2 * 32 * 4


def run_bench(rtl=None, channels=None):
    command = [sys.executable, str(BENCH)] + (["--rtl", str(CASES / rtl)] if rtl else [])
    command += ["--channels", str(channels)] if channels is not None else []
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    counts = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name in ("failures", "unknown_outputs"):
            counts[name] = int(value)
    return done.returncode, counts, done.stdout


def test_reads_a_count():
    assert sequencer_bench.read_count((CASES / "output_counted.txt").read_text(), "failures") == 37
    assert sequencer_bench.read_count((CASES / "output_clean.txt").read_text(), "failures") == 0


@pytest.mark.parametrize("case", ["output_twice.txt", "output_garbled.txt", "output_other_count.txt"])
def test_a_missing_doubled_or_garbled_count_fails(case):
    with pytest.raises(sequencer_bench.BenchError):
        sequencer_bench.read_count((CASES / case).read_text(), "failures")


@pytest.mark.parametrize("channels", [None, 6])
def test_the_sequencer_passes_both_benches(channels):
    code, counts, _ = run_bench(channels=channels)
    assert code == 0
    assert counts == {"failures": 0, "unknown_outputs": 0}


@pytest.mark.parametrize("channels", [None, 6])
def test_a_channel_never_selected_fails_each_of_its_samples(channels):
    code, counts, _ = run_bench("vbias_stuck_low.sv", channels)
    assert code == 0
    assert counts == {"failures": VBIAS_SAMPLES, "unknown_outputs": 0}


@pytest.mark.parametrize("channels", [None, 6])
@pytest.mark.parametrize("rtl, unknown", [("unknown_top_select.sv", 2), ("unknown_two_selects.sv", 4)])
def test_the_reset_test_counts_each_unknown_output(rtl, unknown, channels):
    code, counts, _ = run_bench(rtl, channels)
    assert code == 0
    assert counts["unknown_outputs"] == unknown
    assert counts["failures"] > 0


def test_a_count_that_wraps_after_four_channels_fails_only_at_six():
    assert run_bench("wraps_at_four.sv", 4)[1] == {"failures": 0, "unknown_outputs": 0}
    code, counts, _ = run_bench("wraps_at_four.sv", 6)
    assert code == 0
    assert counts["failures"] > 0


@pytest.mark.parametrize("channels", ["six", "6.0", "-6", "1", "0", ""])
def test_a_garbled_channel_count_fails(channels):
    code, counts, _ = run_bench(channels=channels)
    assert code != 0
    assert counts == {}


def test_a_missing_channel_count_fails():
    done = subprocess.run([sys.executable, str(BENCH), "--channels"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "failures =" not in done.stdout and "unknown_outputs =" not in done.stdout


def test_a_testbench_built_for_another_channel_count_fails(tmp_path):
    bench = tmp_path / "sequencer_tb.sv"
    bench.write_text(sequencer_bench.BENCHES["failures"].read_text().replace('"channels = %0d", $bits(sel)',
                                                                             '"channels = %0d", $bits(sel) + 1'))
    with pytest.raises(sequencer_bench.BenchError, match="ran 7 channels, not 6"):
        sequencer_bench.simulate(bench, sequencer_bench.RTL, tmp_path, 6)


def test_an_rtl_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text((ROOT / "rtl" / "culvert_sequencer.sv").read_text().replace("endmodule", ""))
    done = subprocess.run([sys.executable, str(BENCH), "--rtl", str(broken)], cwd=ROOT, capture_output=True,
                          text=True)
    assert done.returncode != 0
    assert "failures =" not in done.stdout and "unknown_outputs =" not in done.stdout
