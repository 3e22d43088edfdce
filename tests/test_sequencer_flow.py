import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sequencer_flow"
_spec = importlib.util.spec_from_file_location("sequencer_flow", ROOT / "benches" / "sequencer_flow.py")
sequencer_flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(sequencer_flow)


def figures(timing, route="route_clean.log"):
    return sequencer_flow.figures((CASES / timing).read_text(), (CASES / route).read_text())


def test_reads_known_slack_derate_and_violations():
    values = figures("timing_known.rpt")
    assert values["setup_slack_ns"] == pytest.approx(297.8325)
    assert values["hold_slack_ns"] == pytest.approx(0.1199)
    assert values["derate_pct"] == pytest.approx(5.0)
    assert values["route_violations"] == 0


@pytest.mark.parametrize("timing", ["timing_slow_worse.rpt", "timing_fast_worse.rpt"])
def test_takes_the_worse_corner_in_either_order(timing):
    values = figures(timing)
    assert values["setup_slack_ns"] == pytest.approx(12.5)
    assert values["hold_slack_ns"] == pytest.approx(-0.2)


@pytest.mark.parametrize("timing, derate", [("timing_early_weaker.rpt", 3.0), ("timing_late_weaker.rpt", 2.0)])
def test_takes_the_weaker_derate(timing, derate):
    assert figures(timing)["derate_pct"] == pytest.approx(derate)


@pytest.mark.parametrize("route, violations", [("route_left.log", 2), ("route_antenna.log", 1)])
def test_counts_what_the_last_routing_pass_leaves(route, violations):
    assert figures("timing_known.rpt", route)["route_violations"] == violations


@pytest.mark.parametrize("timing", ["timing_missing_corner.rpt", "timing_garbled.rpt", "timing_nan.rpt",
                                    "timing_no_derate.rpt", "timing_empty.rpt"])
def test_a_missing_or_garbled_timing_report_fails(timing):
    with pytest.raises(sequencer_flow.FlowError):
        figures(timing)


@pytest.mark.parametrize("route", ["route_no_count.log", "route_no_antenna.log"])
def test_a_routing_log_without_its_counts_fails(route):
    with pytest.raises(sequencer_flow.FlowError):
        figures("timing_known.rpt", route)


def test_a_flow_folder_without_reports_fails(tmp_path):
    with pytest.raises(sequencer_flow.FlowError):
        sequencer_flow.read_reports(tmp_path)


def test_each_flow_configuration_has_its_own_folder():
    assert sequencer_flow.default_work(ROOT / "flow" / "config.mk") == ROOT / "build" / "flow"
    assert sequencer_flow.default_work(ROOT / "flow" / "config_iq.mk") == ROOT / "build" / "flow_iq"


@pytest.mark.parametrize("config, design", [("config.mk", "culvert_sequencer"),
                                            ("config_iq.mk", "culvert_sequencer_iq")])
def test_reads_the_nickname_that_the_flow_reads(config, design):
    assert sequencer_flow.design_nickname(ROOT / "flow" / config) == design


def test_a_missing_flow_configuration_fails(tmp_path):
    with pytest.raises(sequencer_flow.FlowError):
        sequencer_flow.design_nickname(tmp_path / "config_none.mk")


def test_reports_are_read_from_the_design_folder(tmp_path):
    results = Path("sky130hd") / "culvert_sequencer_iq" / "base"
    (tmp_path / "reports" / results).mkdir(parents=True)
    (tmp_path / "logs" / results).mkdir(parents=True)
    (tmp_path / "reports" / results / "sequencer_timing.rpt").write_text((CASES / "timing_known.rpt").read_text())
    (tmp_path / "logs" / results / "5_2_route.log").write_text((CASES / "route_left.log").read_text())
    assert sequencer_flow.read_reports(tmp_path, "culvert_sequencer_iq")["route_violations"] == 2
    with pytest.raises(sequencer_flow.FlowError):
        sequencer_flow.read_reports(tmp_path)
