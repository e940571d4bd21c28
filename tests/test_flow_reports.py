import importlib.util
import json
import shutil

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# CORNER SLACK

def test_worst_setup_at_slow_and_worst_hold_at_fast():
    slacks, periods = flow.corner_report(case("corner_slack_slow_setup.rpt"))
    assert flow.worst_slack(slacks, "setup") == pytest.approx(0.3120)
    assert flow.worst_slack(slacks, "hold") == pytest.approx(0.0870)
    assert periods == {"ref_clk": 7.8, "tap64": 13.3, "cfg_clk": 15.6}


def test_worst_setup_at_fast_and_worst_hold_at_slow():
    slacks, _ = flow.corner_report(case("corner_slack_fast_setup.rpt"))
    assert flow.worst_slack(slacks, "setup") == pytest.approx(0.5400)
    assert flow.worst_slack(slacks, "hold") == pytest.approx(0.0610)
    assert slacks["slow", "setup"] == pytest.approx(2.1000)
    assert slacks["fast", "hold"] == pytest.approx(0.2300)


def test_missing_corner_check_raises():
    with pytest.raises(flow.ReportError, match="hold slack at corner fast"):
        flow.corner_report(case("corner_slack_no_fast_hold.rpt"))


def test_garbled_slack_raises():
    with pytest.raises(flow.ReportError, match="unparsed line"):
        flow.corner_report(case("corner_slack_garbled.rpt"))


def test_missing_clock_period_raises():
    text = "\n".join(line for line in case("corner_slack_slow_setup.rpt").splitlines()
                     if not line.startswith("period tap64"))
    with pytest.raises(flow.ReportError, match="tap64"):
        flow.corner_report(text)


def test_slack_must_agree_with_the_flow_metrics():
    slacks, _ = flow.corner_report(case("corner_slack_fast_setup.rpt"))
    with pytest.raises(flow.ReportError, match="setup slack"):
        flow.check_against_metrics(slacks, json.loads(case("final_report.json")))
    slacks, _ = flow.corner_report(case("corner_slack_slow_setup.rpt"))
    flow.check_against_metrics(slacks, json.loads(case("final_report.json")))


# DERATE

def test_derate_takes_the_smaller_early_side():
    assert flow.derate_pct(case("final_early.sdc")) == pytest.approx(4.0)


def test_derate_takes_the_smaller_late_side():
    assert flow.derate_pct(case("final_late.sdc")) == pytest.approx(3.0)


def test_derate_split_by_cells_and_nets():
    assert flow.derate_pct(case("final_split.sdc")) == pytest.approx(2.0)


def test_derate_on_cells_alone_raises():
    with pytest.raises(flow.ReportError, match="derate on net delays"):
        flow.derate_pct(case("final_cells_only.sdc"))


def test_no_derate_raises():
    with pytest.raises(flow.ReportError, match="no early derate"):
        flow.derate_pct("current_design swavelo_logic\n")


# ROUTING

def test_route_violations_counted_in_both_reports():
    assert flow.route_violations(json.loads(case("route_two.json")), case("route_drc_two.rpt")) == 2
    assert flow.route_violations(json.loads(case("route_clean.json")), case("route_drc_clean.rpt")) == 0


def test_route_reports_that_disagree_raise():
    with pytest.raises(flow.ReportError, match="DRC report lists 2"):
        flow.route_violations(json.loads(case("route_clean.json")), case("route_drc_two.rpt"))


def test_route_metric_missing_raises():
    with pytest.raises(flow.ReportError, match="drc_errors is missing"):
        flow.route_violations({"detailedroute__route__drc_errors__iter:0": 3}, "")


# AREA, CELLS AND POWER

def test_cells_leave_out_tap_cells():
    metrics = json.loads(case("final_report.json"))
    assert flow.cell_count(metrics) == 2197 - 532
    assert flow.die_area_um2(metrics) == pytest.approx(44411.3)


def test_power_total_in_microwatts():
    power, activity = flow.power_tt_uw(case("power_tt.rpt"))
    assert power == pytest.approx(1215.536)
    assert activity == pytest.approx(0.00641)


def test_power_without_a_number_raises():
    with pytest.raises(flow.ReportError, match="no Total row"):
        flow.power_tt_uw(case("power_tt_nan.rpt"))


# WHOLE RUN FOLDER

def run_folder(tmp_path, corner_case="corner_slack_slow_setup.rpt"):
    logs = tmp_path / "logs" / flow.DESIGN_PATH
    reports = tmp_path / "reports" / flow.DESIGN_PATH
    results = tmp_path / "results" / flow.DESIGN_PATH
    for folder in (logs, reports, results):
        folder.mkdir(parents=True)
    shutil.copy(CASES / "final_report.json", logs / "6_report.json")
    shutil.copy(CASES / "route_two.json", logs / "5_2_route.json")
    shutil.copy(CASES / "route_drc_two.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / corner_case, reports / "6_corner_slack.rpt")
    shutil.copy(CASES / "power_tt.rpt", reports / "6_power_tt.rpt")
    shutil.copy(CASES / "final_late.sdc", results / "6_final.sdc")
    return tmp_path


def test_figures_of_a_run_folder(tmp_path):
    values = flow.figures(str(run_folder(tmp_path)))
    assert values["route_violations"] == 2
    assert values["setup_slack_ns"] == pytest.approx(0.3120)
    assert values["hold_slack_ns"] == pytest.approx(0.0870)
    assert values["period_ns"] == pytest.approx(15.6)
    assert values["tap_period_ns"] == pytest.approx(13.3)
    assert values["derate_pct"] == pytest.approx(3.0)
    assert values["cells"] == 1665
    assert values["power_tt_uw"] == pytest.approx(1215.536)


@pytest.mark.parametrize("missing", ["logs/{}/6_report.json", "logs/{}/5_2_route.json",
                                     "reports/{}/5_route_drc.rpt", "reports/{}/6_corner_slack.rpt",
                                     "reports/{}/6_power_tt.rpt", "results/{}/6_final.sdc"])
def test_missing_report_raises(tmp_path, missing):
    folder = run_folder(tmp_path)
    (folder / missing.format(flow.DESIGN_PATH)).unlink()
    with pytest.raises(flow.ReportError, match="missing report"):
        flow.figures(str(folder))


def test_truncated_metrics_raise(tmp_path):
    folder = run_folder(tmp_path)
    path = folder / "logs" / flow.DESIGN_PATH / "6_report.json"
    path.write_text(path.read_text()[:120])
    with pytest.raises(flow.ReportError, match="not JSON"):
        flow.figures(str(folder))
