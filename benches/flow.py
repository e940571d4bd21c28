import argparse
import json
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
from benches.ngspice import cpu_minutes  # noqa: E402
FLOW_SCRIPT = os.path.join(ROOT, "flow", "run.sh")
DESIGN_PATH = os.path.join("sky130hd", "swavelo_logic", "base")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# The logic clock and the tap64 clock, as the constraints name them
LOGIC_CLOCK = "cfg_clk"
TAP_CLOCK = "tap64"
REFERENCE_CLOCK = "ref_clk"

# Worst slack in the final report's metrics and in the corner report, ns
SLACK_AGREEMENT = 0.001

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(ValueError):
    pass


# REPORT FILES

def read_text(path):
    if not os.path.isfile(path):
        raise ReportError(f"missing report {path}")
    with open(path, errors="replace") as handle:
        return handle.read()


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from error


def metric(metrics, key, kind=float):
    if key not in metrics:
        raise ReportError(f"metric {key} is missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"metric {key} is not a number: {value!r}")
    if kind is int:
        if value != int(value):
            raise ReportError(f"metric {key} is not a whole count: {value!r}")
        return int(value)
    return float(value)


# ROUTING

def route_violations(route_metrics, drc_report):
    """Violations left by detailed routing, which the metrics and the DRC report must agree on."""
    count = metric(route_metrics, "detailedroute__route__drc_errors", int)
    listed = 0
    for line in drc_report.splitlines():
        if line.startswith("violation type:"):
            listed += 1
        elif line.strip() and not line.startswith((" ", "\t")):
            raise ReportError(f"unparsed line in the DRC report: {line!r}")
    if listed != count:
        raise ReportError(f"the route metrics give {count} violations and the DRC report lists {listed}")
    return count


# TIMING

def corner_report(text):
    """Worst slack by (corner, check) and clock periods from the report that the flow's last step writes."""
    slacks, periods = {}, {}
    for line in text.splitlines():
        if not line.strip():
            continue
        words = line.split()
        if words[0] == "slack" and len(words) == 5 and re.fullmatch(NUMBER, words[3]):
            key = (words[1], words[2])
            if key in slacks:
                raise ReportError(f"{words[2]} slack at {words[1]} is given twice")
            slacks[key] = float(words[3])
        elif words[0] == "period" and len(words) == 3 and re.fullmatch(NUMBER, words[2]):
            periods[words[1]] = float(words[2])
        else:
            raise ReportError(f"unparsed line in the corner report: {line!r}")
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slacks:
                raise ReportError(f"no {check} slack at corner {corner}")
    for clock in (LOGIC_CLOCK, TAP_CLOCK, REFERENCE_CLOCK):
        if clock not in periods or periods[clock] <= 0:
            raise ReportError(f"no period for clock {clock}")
    return slacks, periods


def worst_slack(slacks, check):
    return min(slacks[corner, check] for corner in CORNERS)


def check_against_metrics(slacks, final_metrics):
    """The corner report must give the same worst slack as the flow's own metrics."""
    for check in CHECKS:
        flow_value = metric(final_metrics, f"finish__timing__{check}__ws")
        ours = worst_slack(slacks, check)
        if abs(flow_value - ours) > SLACK_AGREEMENT:
            raise ReportError(f"worst {check} slack is {ours} ns in the corner report and {flow_value} ns in the metrics")


def derate_pct(sdc):
    """Smallest on-chip derate, in percent, over early and late, cells and nets, from the written SDC."""
    found = {}
    for line in sdc.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        words = line.split()
        if words[-1].startswith("["):
            raise ReportError(f"a derate on listed objects is not read: {line!r}")
        if not re.fullmatch(NUMBER, words[-1]):
            raise ReportError(f"unparsed derate: {line!r}")
        value = float(words[-1])
        options = set(words[1:-1])
        sides = [side for side in ("early", "late") if f"-{side}" in options]
        if len(sides) != 1:
            raise ReportError(f"derate without one of -early and -late: {line!r}")
        known = {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check", "-clock", "-data", "-rise", "-fall"}
        if options - known:
            raise ReportError(f"unparsed derate option in {line!r}")
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in options]
        if not kinds and "-cell_check" not in options:
            kinds = ["cell", "net"]
        # Clock-only, data-only or one-edge derates do not count as the full derate.
        if options & {"-clock", "-data", "-rise", "-fall"}:
            continue
        for kind in kinds:
            found[sides[0], kind] = value
    derates = []
    for side in ("early", "late"):
        for kind in ("cell", "net"):
            if (side, kind) not in found:
                raise ReportError(f"no {side} derate on {kind} delays in the SDC")
            value = found[side, kind]
            derates.append(100.0 * ((1.0 - value) if side == "early" else (value - 1.0)))
    return min(derates)


# AREA, CELLS AND POWER

def die_area_um2(final_metrics):
    return metric(final_metrics, "finish__design__die__area")


def cell_count(final_metrics):
    """Placed cells other than tap and fill cells (the flow's count leaves the fill cells out)."""
    total = metric(final_metrics, "finish__design__instance__count__stdcell", int)
    taps = metric(final_metrics, "finish__design__instance__count__class:tap_cell", int)
    if taps >= total:
        raise ReportError(f"{taps} tap cells among {total} cells")
    return total - taps


def power_tt_uw(text):
    """Total power in the typical report, in microwatts, with the activity that the report states."""
    activity = re.search(rf"^activity ({NUMBER}) per ns", text, re.MULTILINE)
    if not activity:
        raise ReportError("the power report does not state its activity")
    total = re.search(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s", text, re.MULTILINE)
    if not total:
        raise ReportError("no Total row in the power report")
    watts = float(total.group(4))
    if not watts > 0:
        raise ReportError(f"total power {watts} W")
    return watts * 1e6, float(activity.group(1))


# FIGURES

def figures(work):
    """Every figure of the bench from a finished flow in folder work."""
    logs = os.path.join(work, "logs", DESIGN_PATH)
    reports = os.path.join(work, "reports", DESIGN_PATH)
    results = os.path.join(work, "results", DESIGN_PATH)

    final_metrics = read_json(os.path.join(logs, "6_report.json"))
    slacks, periods = corner_report(read_text(os.path.join(reports, "6_corner_slack.rpt")))
    check_against_metrics(slacks, final_metrics)
    power, activity = power_tt_uw(read_text(os.path.join(reports, "6_power_tt.rpt")))

    values = {
        "route_violations": route_violations(read_json(os.path.join(logs, "5_2_route.json")),
                                             read_text(os.path.join(reports, "5_route_drc.rpt"))),
        "setup_slack_ns": worst_slack(slacks, "setup"),
        "hold_slack_ns": worst_slack(slacks, "hold"),
    }
    for corner in CORNERS:
        for check in CHECKS:
            values[f"{check}_slack_{corner}_ns"] = slacks[corner, check]
    values.update({
        "period_ns": periods[LOGIC_CLOCK],
        "tap_period_ns": periods[TAP_CLOCK],
        "ref_period_ns": periods[REFERENCE_CLOCK],
        "derate_pct": derate_pct(read_text(os.path.join(results, "6_final.sdc"))),
        "die_area_um2": die_area_um2(final_metrics),
        "cells": cell_count(final_metrics),
        "power_tt_uw": power,
        "power_activity_per_ns": activity,
    })
    return values


def run_flow(work, log):
    with open(log, "w") as handle:
        result = subprocess.run([FLOW_SCRIPT, work], stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        with open(log, errors="replace") as handle:
            tail = handle.read()[-4000:]
        raise RuntimeError(f"the flow failed with exit code {result.returncode}, see {log}:\n{tail}")


def main():
    parser = argparse.ArgumentParser(description="Stock OpenROAD flow of the logic and its figures.")
    parser.add_argument("--reports", metavar="WORK",
                        help="read the figures of a finished flow in WORK (e.g. build/flow) instead of running it")
    options = parser.parse_args()

    start = time.time()
    if options.reports:
        work = os.path.abspath(options.reports)
    else:
        run_dir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow_bench")
        os.makedirs(run_dir, exist_ok=True)
        work = os.path.join(os.path.abspath(run_dir), "flow")
        if os.path.exists(work):
            subprocess.run(["rm", "-rf", work], check=True)
        run_flow(work, os.path.join(run_dir, "flow.log"))

    values = figures(work)
    print(f"flow folder {work}, {(time.time() - start) / 60:.1f} minutes", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    print(f"bench_cpu_min = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"flow bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
