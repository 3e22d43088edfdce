import csv
import shutil
from pathlib import Path

import numpy as np
import pytest

from culvert import tester_limits
from culvert.tester_limits import LimitError
from deck_runner import run_bench

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "tester_limits"
ROWS = CASES / "rows.toml"

UNITS = {"tester_x": "V", "tester_if_p": "V", "tester_if_n": "V", "tester_vbias_test": "V",
         "tester_supply_idle": "uA", "tester_supply_running": "uA", "tester_if_difference": "mV"}

# mean and sigma at tt, ss_cold and ff_hot
STATS = {
    "tester_x": {"tt": (0.32, 0.0075), "ss_cold": (0.29, 0.0075), "ff_hot": (0.40, 0.0050)},
    "tester_if_p": {"tt": (1.29, 0.025), "ss_cold": (1.17, 0.025), "ff_hot": (1.37, 0.020)},
    "tester_if_n": {"tt": (1.29, 0.015), "ss_cold": (1.17, 0.015), "ff_hot": (1.37, 0.015)},
    "tester_vbias_test": {"tt": (0.72, 0.003), "ss_cold": (0.74, 0.003), "ff_hot": (0.70, 0.003)},
    "tester_supply_idle": {"tt": (173.0, 4.5), "ss_cold": (138.0, 4.0), "ff_hot": (235.0, 5.0)},
    "tester_supply_running": {"tt": (175.0, 4.5), "ss_cold": (140.0, 4.0), "ff_hot": (237.0, 5.0)},
    "tester_if_difference": {"tt": (1.5, 5.0), "ss_cold": (1.0, 5.0), "ff_hot": (2.0, 6.0)},
}


def unit_normal(count=30, seed=3):
    """Seeded draws scaled to a mean of exactly 0 and a sample standard deviation of exactly 1."""
    draws = np.random.default_rng(seed).normal(size=count)
    draws -= draws.mean()
    return draws / draws.std(ddof=1)


def write_values(path, stats=STATS, counts=None, corners=("tt", "ss_cold", "ff_hot"), extra=None):
    counts = counts or {}
    with path.open("w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerow(["conversion_gain_mismatch", "ss_cold, 3sigma of 30 samples", "13.1", "dB", "schematic"])
        for row, by_corner in stats.items():
            for corner in corners:
                mean, sigma = by_corner[corner]
                count = counts.get((row, corner), 30)
                for sample, draw in enumerate(unit_normal(count), 1):
                    writer.writerow([row, f"{corner} sample {sample}", repr(float(mean + sigma * draw)), UNITS[row],
                                     "schematic"])
        for (row, corner), (mean, sigma) in (extra or {}).items():
            for sample, draw in enumerate(unit_normal(), 1):
                writer.writerow([row, f"{corner} sample {sample}", repr(float(mean + sigma * draw)), UNITS[row],
                                 "schematic"])
    return path


def with_stats(row, corner, mean, sigma):
    stats = {name: dict(by_corner) for name, by_corner in STATS.items()}
    stats[row][corner] = (mean, sigma)
    return stats


def table_row(lines, name, conditions_start=""):
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[0] == name and cells[1].startswith(conditions_start):
            return cells
    raise AssertionError(f"no table line for {name}")


# the dc_nodes bench on a stand-in mixer

STANDIN = {"standin_x": 0.31, "standin_x_slope": 0.0, "standin_if": 1.25, "standin_offset": 0.03,
           "standin_offset_lo": -0.004, "standin_vbias": 0.72, "standin_iref": 10e-6, "standin_isupply": 150e-6,
           "standin_isupply_lo": 5e-6}


def dc_nodes(mixer="standin_dc_mixer.spice", **params):
    return run_bench("dc_nodes.sp", mixer=str(CASES / mixer), **dict(STANDIN, **params))


def test_dc_nodes_reads_known_nodes_and_currents():
    figures, _ = dc_nodes()
    assert figures["x_v"] == pytest.approx([0.31], abs=1e-4)
    assert figures["if_p_v"] == pytest.approx([1.265], abs=1e-4)
    assert figures["if_n_v"] == pytest.approx([1.235], abs=1e-4)
    assert figures["vbias_test_v"] == pytest.approx([0.72], abs=1e-4)
    assert figures["iref_ua"] == pytest.approx([10.0, 10.0], rel=1e-3)

    # the supply feeds the stand-in's 150 uA and its 10 uA reference, and 5 uA more with the lo running
    assert figures["idd_ua"] == pytest.approx([160.0], rel=1e-3)
    assert figures["idd_lo_ua"] == pytest.approx([165.0], rel=1e-3)
    assert figures["if_diff_mv"] == pytest.approx([30.0], abs=0.05)
    assert figures["if_diff_lo_mv"] == pytest.approx([-4.0], abs=0.05)


def test_dc_nodes_keeps_the_signs_of_both_differences():
    figures, _ = dc_nodes(standin_offset=-0.012, standin_offset_lo=0.007)
    assert figures["if_diff_mv"] == pytest.approx([-12.0], abs=0.05)
    assert figures["if_diff_lo_mv"] == pytest.approx([7.0], abs=0.05)
    assert figures["if_p_v"][0] < figures["if_n_v"][0]


@pytest.mark.parametrize("iref", [5e-6, 14e-6])
def test_dc_nodes_prints_no_figure_with_the_bias_off_nominal(iref):
    figures, log = dc_nodes(standin_iref=iref)
    assert not {"x_v", "idd_ua", "idd_lo_ua", "if_diff_lo_mv"} & set(figures)
    assert "no figure printed" in log


def test_dc_nodes_prints_no_figure_while_a_node_moves():
    figures, log = dc_nodes(standin_x_slope=1e3)
    assert figures["drift_mv"] == pytest.approx([2.5], rel=0.01)
    assert "x_v" not in figures and "no figure printed" in log


def test_dc_nodes_prints_no_figure_without_the_reference_device():
    figures, log = run_bench("dc_nodes.sp", mixer="standin_no_reference.spice", fails=True)
    assert "x_v" not in figures and "idd_ua" not in figures
    assert "singular matrix:  check node xdut.xbias.nrb" in log


# statistics

def test_corner_limit_is_mean_and_four_sample_sigmas():
    values = 0.3 + 0.01 * unit_normal()
    low, high, sigma = tester_limits.corner_limit(values)
    assert sigma == pytest.approx(0.01, rel=1e-12)
    assert low == pytest.approx(0.26, rel=1e-12)
    assert high == pytest.approx(0.34, rel=1e-12)


def test_corner_limit_uses_sample_sigma_not_population_sigma():
    low, high, sigma = tester_limits.corner_limit([1.0, 3.0])
    assert sigma == pytest.approx(np.sqrt(2))
    assert (low, high) == pytest.approx((2 - 4 * np.sqrt(2), 2 + 4 * np.sqrt(2)))


def test_corner_limit_needs_two_samples():
    with pytest.raises(LimitError):
        tester_limits.corner_limit([0.3])


def samples(mean, sigma):
    return dict(enumerate(mean + sigma * unit_normal(), 1))


def test_joined_limit_takes_each_end_from_its_own_corner():
    by_corner = {"tt": samples(0.30, 0.01), "ss_cold": samples(0.25, 0.005), "ff_hot": samples(0.40, 0.008)}
    limit = tester_limits.joined_limit(by_corner)
    assert limit.low == pytest.approx(0.23) and limit.low_corner == "ss_cold"
    assert limit.high == pytest.approx(0.432) and limit.high_corner == "ff_hot"
    assert limit.sigma["ff_hot"] == pytest.approx(0.008)


def test_joined_limit_both_orders():
    wide = {"tt": samples(0.30, 0.03), "ss_cold": samples(0.25, 0.005), "ff_hot": samples(0.40, 0.008)}
    limit = tester_limits.joined_limit(wide)
    assert limit.low == pytest.approx(0.18) and limit.low_corner == "tt"
    assert limit.high == pytest.approx(0.432) and limit.high_corner == "ff_hot"

    swapped = {"ff_hot": samples(0.25, 0.005), "ss_cold": samples(0.40, 0.008), "tt": samples(0.30, 0.03)}
    limit = tester_limits.joined_limit(swapped)
    assert limit.low == pytest.approx(0.18) and limit.low_corner == "tt"
    assert limit.high == pytest.approx(0.432) and limit.high_corner == "ss_cold"


def test_joined_limit_missing_corner_fails():
    with pytest.raises(LimitError, match="ff_hot"):
        tester_limits.joined_limit({"tt": samples(0.3, 0.01), "ss_cold": samples(0.3, 0.01)})


def test_joined_limit_foreign_corner_fails():
    by_corner = {corner: samples(0.3, 0.01) for corner in ("tt", "ss_cold", "ff_hot", "ss_hot")}
    with pytest.raises(LimitError, match="ss_hot"):
        tester_limits.joined_limit(by_corner)


@pytest.mark.parametrize("numbers", [range(1, 30), range(1, 32), [*range(1, 30), 31]])
def test_joined_limit_wrong_samples_fail(numbers):
    partial = {number: 0.3 + 0.001 * number for number in numbers}
    by_corner = {"tt": samples(0.3, 0.01), "ss_cold": partial, "ff_hot": samples(0.3, 0.01)}
    with pytest.raises(LimitError, match="ss_cold"):
        tester_limits.joined_limit(by_corner)


def test_rounding_is_outwards():
    limit = tester_limits.Limit(0.25549, 0.42611, "ss_cold", "ff_hot", {})
    assert tester_limits.rounded(limit, 3) == (0.255, 0.427)
    limit = tester_limits.Limit(-24.04, 23.91, "ff_hot", "ff_hot", {})
    assert tester_limits.rounded(limit, 1) == (-24.1, 24.0)
    limit = tester_limits.Limit(0.26, 0.43, "ss_cold", "ff_hot", {})
    assert tester_limits.rounded(limit, 3) == (0.26, 0.43)


def test_outside_reports_each_end():
    window = tester_limits.Window(0.2, 0.45, "V")
    assert tester_limits.outside(0.21, 0.44, window) == []
    assert len(tester_limits.outside(0.19, 0.44, window)) == 1
    assert len(tester_limits.outside(0.21, 0.46, window)) == 1
    assert len(tester_limits.outside(0.19, 0.46, window)) == 2
    assert tester_limits.outside(0.1, 0.9, tester_limits.Window(None, 1.0, "V")) == []
    assert tester_limits.outside(0.1, 0.9, tester_limits.Window(0.5, None, "V")) != []


# the whole table

def test_table_known_answer(tmp_path):
    values = write_values(tmp_path / "values.csv")
    lines, faults = tester_limits.tester_limits(values, ROWS)
    assert faults == []
    assert len(lines) == 2 + len(tester_limits.READINGS)
    assert table_row(lines, "x")[2:7] == ["0.260", "0.420", "V", "0.2 to 0.45", "ss_cold, ff_hot"]
    assert table_row(lines, "if_p")[2:4] == ["1.070", "1.450"]
    assert table_row(lines, "vbias_test")[2:4] == ["0.688", "0.752"]
    assert table_row(lines, "vbias_test")[6] == "ff_hot, ss_cold"
    assert table_row(lines, "supply current", "LO idle")[2:4] == ["122", "255"]
    assert table_row(lines, "supply current", "LO running")[2:4] == ["124", "257"]
    assert table_row(lines, "if_p minus if_n")[2:6] == ["-22.0", "26.0", "mV", "-40 to 40"]
    assert table_row(lines, "if_p minus if_n")[7] == "6.00 (ff_hot)"


def test_windows_followed_through_include(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    values = write_values(tmp_path / "values.csv")
    lines, faults = tester_limits.tester_limits(values, CASES / "included.toml")
    assert faults == [] and table_row(lines, "x")[2:4] == ["0.260", "0.420"]


def extra_corners(vbias_sf=0.675, vbias_fs=0.765):
    extra = {}
    for row, by_corner in STATS.items():
        mean, sigma = by_corner["tt"]
        extra[(row, "test_sf_high")] = (mean, sigma)
        extra[(row, "test_fs_low")] = (mean, sigma)
    extra[("tester_vbias_test", "test_sf_high")] = (vbias_sf, 0.003)
    extra[("tester_vbias_test", "test_fs_low")] = (vbias_fs, 0.003)
    return extra


def test_more_corners_join_into_the_limits(tmp_path):
    values = write_values(tmp_path / "values.csv", extra=extra_corners())
    lines, faults = tester_limits.tester_limits(values, CASES / "more_corners.toml")
    assert faults == []
    assert table_row(lines, "vbias_test")[2:4] == ["0.663", "0.777"]
    assert table_row(lines, "vbias_test")[6] == "test_sf_high, test_fs_low"
    assert table_row(lines, "x")[2:4] == ["0.260", "0.420"]


def test_more_corners_both_orders(tmp_path):
    values = write_values(tmp_path / "values.csv", extra=extra_corners(0.765, 0.675))
    lines, _ = tester_limits.tester_limits(values, CASES / "more_corners.toml")
    assert table_row(lines, "vbias_test")[2:4] == ["0.663", "0.777"]
    assert table_row(lines, "vbias_test")[6] == "test_fs_low, test_sf_high"


def test_corner_of_the_row_missing_from_the_values_fails(tmp_path):
    extra = {key: value for key, value in extra_corners().items() if key[1] != "test_fs_low"}
    values = write_values(tmp_path / "values.csv", extra=extra)
    with pytest.raises(LimitError, match="no samples at test_fs_low"):
        tester_limits.tester_limits(values, CASES / "more_corners.toml")


def test_corner_the_row_does_not_run_at_fails(tmp_path):
    values = write_values(tmp_path / "values.csv", extra=extra_corners())
    with pytest.raises(LimitError, match="test_fs_low, test_sf_high"):
        tester_limits.tester_limits(values, ROWS)


@pytest.mark.parametrize("row, corner, mean, sigma, end", [
    ("tester_x", "ff_hot", 0.40, 0.0150, "high"),
    ("tester_x", "ss_cold", 0.29, 0.0250, "low"),
    ("tester_if_p", "ss_cold", 1.05, 0.0300, "low"),
    ("tester_if_difference", "tt", -30.0, 5.0, "low"),
    ("tester_if_difference", "tt", 30.0, 5.0, "high"),
    ("tester_supply_running", "ff_hot", 480.0, 10.0, "high"),
])
def test_limit_outside_window_fails(tmp_path, capsys, row, corner, mean, sigma, end):
    values = write_values(tmp_path / "values.csv", with_stats(row, corner, mean, sigma))
    lines, faults = tester_limits.tester_limits(values, ROWS)
    assert len(faults) == 1 and faults[0].startswith(f"{row}: {end} limit")
    assert tester_limits.main([str(values), "--config", str(ROWS)]) == 1
    assert row in capsys.readouterr().err


def test_limit_just_inside_window_passes(tmp_path):
    values = write_values(tmp_path / "values.csv", with_stats("tester_x", "ff_hot", 0.40, 0.0124))
    _, faults = tester_limits.tester_limits(values, ROWS)
    assert faults == []


def test_missing_corner_in_values_fails(tmp_path):
    values = write_values(tmp_path / "values.csv", corners=("tt", "ff_hot"))
    with pytest.raises(LimitError, match="ss_cold"):
        tester_limits.tester_limits(values, ROWS)


def test_short_sample_count_fails(tmp_path):
    values = write_values(tmp_path / "values.csv", counts={("tester_vbias_test", "tt"): 29})
    with pytest.raises(LimitError, match="tester_vbias_test: 29 samples at tt"):
        tester_limits.tester_limits(values, ROWS)


def test_missing_row_in_values_fails(tmp_path):
    stats = {row: by_corner for row, by_corner in STATS.items() if row != "tester_if_n"}
    values = write_values(tmp_path / "values.csv", stats)
    with pytest.raises(LimitError, match="tester_if_n"):
        tester_limits.tester_limits(values, ROWS)


def test_unit_unlike_its_row_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(UNITS, "tester_x", "mV")
    values = write_values(tmp_path / "values.csv")
    with pytest.raises(LimitError, match="tester_x"):
        tester_limits.tester_limits(values, ROWS)


@pytest.mark.parametrize("config, message", [
    ("missing_row.toml", "no row tester_if_difference"),
    ("few_samples.toml", "samples = 3"),
    ("two_corners.toml", "runs at"),
    ("twice_corner.toml", "once each"),
    ("no_window.toml", "neither min nor max"),
    ("statistic.toml", "statistic"),
    ("garbled.toml", "garbled.toml"),
    ("absent.toml", "no such configuration"),
])
def test_bad_configuration_fails(tmp_path, capsys, config, message):
    values = write_values(tmp_path / "values.csv")
    with pytest.raises(LimitError, match=message):
        tester_limits.tester_limits(values, CASES / config)
    assert tester_limits.main([str(values), "--config", str(CASES / config)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("case, message", [
    ("values_header.csv", "header"),
    ("values_empty.csv", "header"),
    ("values_not_number.csv", "not a number"),
    ("values_nan.csv", "finite"),
    ("values_no_sample.csv", "not a corner and sample"),
    ("values_short_line.csv", "3 fields"),
    ("values_twice.csv", "twice"),
    ("values_units.csv", "unit"),
    ("absent.csv", "no such file"),
])
def test_garbled_values_fail(capsys, case, message):
    with pytest.raises(LimitError, match=message):
        tester_limits.read_samples(CASES / case)
    assert tester_limits.main([str(CASES / case), "--config", str(ROWS)]) == 1
    assert capsys.readouterr().out == ""


# datasheet

def test_datasheet_table_rewritten(tmp_path, capsys):
    values = write_values(tmp_path / "values.csv")
    datasheet = shutil.copy(CASES / "datasheet.md", tmp_path / "datasheet.md")
    assert tester_limits.main([str(values), "--config", str(ROWS), "--datasheet", str(datasheet)]) == 0
    text = Path(datasheet).read_text()
    printed = capsys.readouterr().out
    assert printed.strip() in text
    assert "| x | 0 | 1 |" not in text
    assert text.startswith("## Tester procedure\n\nPass limits:\n\n")
    assert text.endswith("<!-- tester limits: end -->\n\nThe limits hold at every corner.\n")

    assert tester_limits.main([str(values), "--config", str(ROWS), "--datasheet", str(datasheet)]) == 0
    assert Path(datasheet).read_text() == text


def test_datasheet_without_markers_fails(tmp_path):
    values = write_values(tmp_path / "values.csv")
    datasheet = tmp_path / "datasheet.md"
    datasheet.write_text("## Tester procedure\n\n| x | 0 | 1 |\n")
    assert tester_limits.main([str(values), "--config", str(ROWS), "--datasheet", str(datasheet)]) == 1
    assert datasheet.read_text() == "## Tester procedure\n\n| x | 0 | 1 |\n"


def test_datasheet_untouched_when_a_limit_fails(tmp_path):
    values = write_values(tmp_path / "values.csv", with_stats("tester_x", "ff_hot", 0.40, 0.02))
    datasheet = shutil.copy(CASES / "datasheet.md", tmp_path / "datasheet.md")
    assert tester_limits.main([str(values), "--config", str(ROWS), "--datasheet", str(datasheet)]) == 1
    assert Path(datasheet).read_text() == (CASES / "datasheet.md").read_text()
