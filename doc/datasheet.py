"""Write doc/datasheet.md from doc/datasheet_template.md and the figures of one signoff run."""
import csv
import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))
from model import area  # noqa: E402
import results_table  # noqa: E402

TEMPLATE = ROOT / "doc" / "datasheet_template.md"
CORNERS = ("tt", "ss_hot", "ff_cold")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*$")

# Blocks of the analog top by instance, grouped as in the plan's power budget, with its figures in mW
POWER_GROUPS = [
    ("Oscillator core", ("osc",), 6.3),
    ("Divider (SCL prescaler, TSPC chain, tap32 driver)", ("div",), 4.5),
    ("Output buffer and driver", ("out",), 6.3),
    ("Pumps, bias of pumps, op-amp and filter", ("cpbias", "main", "aux1", "aux2", "aux3", "aux4", "aux5", "filter"),
     1.8),
    ("Bias, reference buffer and detector", ("bias", "refbuf", "pfd"), 1.0),
]

# Words after a row's name in the rows table, where the row alone would be read wider than it is
ROW_LABELS = {
    "lock_start": "preset start",
    "settling_transistors": "preset starts",
    "output_duty": "4.0 GHz tap",
}


class DatasheetError(Exception):
    pass


# RUN FOLDER

def bench_figures(run, bench, corner=None):
    """Every `name = value` line that a bench printed at a corner, the last one of each name."""
    folder = run / "spec" / bench
    if corner is not None:
        folder = folder / corner
    logs = [folder / "command.log", folder / "run.log"]
    log = next((path for path in logs if path.exists()), None)
    if log is None:
        raise DatasheetError(f"no log of bench {bench}{' at ' + corner if corner else ''} in {folder}")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    if not figures:
        raise DatasheetError(f"{log} holds no figures")
    return figures


def no_corner_figures(run, bench):
    """Figures of a bench that runs once, whatever folder signoff gave it."""
    folder = run / "spec" / bench
    if (folder / "command.log").exists():
        return bench_figures(run, bench)
    found = [path.parent.name for path in folder.glob("*/command.log")]
    if len(found) != 1:
        raise DatasheetError(f"expected one run of bench {bench} in {folder}, found {len(found)}")
    return bench_figures(run, bench, found[0])


def row_values(run):
    values = {}
    with open(run / "spec" / "values.csv") as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return values


def worst(values, row, pick):
    found = values.get(row)
    if not found:
        raise DatasheetError(f"the run has no figure for row {row}")
    return pick(found, key=lambda item: item[1])


def verdict(run):
    report = run / "report.json"
    if not report.exists():
        raise DatasheetError(f"{report} is missing")
    value = json.loads(report.read_text()).get("verdict")
    if not value:
        raise DatasheetError(f"{report} has no verdict")
    return value


# SECTIONS

def modes_section():
    """The register sequences of the modes note, whose times come from `make modes`."""
    text = (ROOT / "doc" / "notes" / "modes.md").read_text()
    match = re.search(r"^## Register sequences\n(.*?)(?=^## )", text, re.S | re.M)
    if not match or "|" not in match.group(1):
        raise DatasheetError("the modes note has no section Register sequences with its tables")
    return match.group(1).strip()


def power_table(figures, logic_mw):
    lines = ["| Block | Power (mW) | Plan (mW) |", "|---|---|---|"]
    total = 0.0
    used = set()
    for label, instances, plan in POWER_GROUPS:
        missing = [name for name in instances if f"power_{name}_mw" not in figures]
        if missing:
            raise DatasheetError(f"the loop bench printed no power for {', '.join(missing)}")
        value = sum(figures[f"power_{name}_mw"] for name in instances)
        used.update(instances)
        total += value
        lines.append(f"| {label} | {value:.2f} | {plan:.1f} |")
    others = sorted(name[6:-3] for name in figures
                    if name.startswith("power_") and name.endswith("_mw") and name != "power_mw"
                    and name[6:-3] not in used)
    if others:
        raise DatasheetError(f"the loop bench printed power for blocks outside the table: {', '.join(others)}")
    if abs(total - figures["power_mw"]) > 0.02 * figures["power_mw"]:
        raise DatasheetError(f"the blocks add up to {total:.2f} mW against {figures['power_mw']:.2f} mW in all")
    lines.append(f"| Logic (flow, typical corner) | {logic_mw:.3f} | 0.5 |")
    lines.append(f"| Total | {total + logic_mw:.2f} | 20.4 |")
    return "\n".join(lines), total


def pd_table(values):
    found = dict(values.get("power_down_current", []))
    lines = ["| Corner | Supply current in power-down (µA) |", "|---|---|"]
    for corner in CORNERS:
        if corner not in found:
            raise DatasheetError(f"the run has no power-down current at {corner}")
        lines.append(f"| {corner} | {found[corner]:.3g} |")
    return "\n".join(lines)


def margin_table(values):
    spur_corner, spur = worst(values, "reference_spur", max)
    jitter_corner, jitter = worst(values, "jitter", max)
    lines = ["| Figure | Worst | Corner | Limit | Margin | Source |", "|---|---|---|---|---|---|",
             f"| Reference spur | {spur:.1f} dBc | {spur_corner} | −42 dBc | {-42 - spur:.1f} dB | "
             f"detector and pump bench with Kvco at the corner, schematic |",
             f"| Reference spur, stretch | {spur:.1f} dBc | {spur_corner} | −45 dBc | {-45 - spur:.1f} dB | "
             f"same run |",
             f"| Integrated jitter, 10 kHz to 40 MHz | {jitter:.3f} ps rms | {jitter_corner} | 1.5 ps | "
             f"{1.5 - jitter:.3f} ps ({100 * (1.5 - jitter) / 1.5:.0f}%) | model, an estimate from device noise |",
             f"| Integrated jitter, stretch | {jitter:.3f} ps rms | {jitter_corner} | 1.2 ps | "
             f"{1.2 - jitter:.3f} ps | same run |"]
    return "\n".join(lines)


def area_section(values, b):
    ratios = area.area_ratios(b, root=str(ROOT))
    parts = ratios["parts"]
    for row, key in (("filter_area_ratio", "filter_area_ratio"),
                     ("filter_area_ratio_same_current", "filter_area_ratio_same_current")):
        figure = worst(values, row, max)[1]
        if abs(figure - ratios[key]) > 0.002:
            raise DatasheetError(f"{row} is {figure} in the run but {ratios[key]:.4f} from the netlists here")
    cz_r, cp_r = ratios["passive_same_resistor_f"]
    cz_i, cp_i = ratios["passive_same_current_f"]
    text = (f"The dual path's loop gain per main-pump ampere is K (1 + s R1 (C1 + B C2)) / (s² C2 (1 + s R1 C1)), "
            f"with B = {b:g} the auxiliary over the main pump current (measured pump currents at tt). "
            "A passive filter (R in series with Cz, shunted by Cp) gives the same loop, the same zero and the same "
            "pole in two ways: with the same resistor, and so the same resistor noise, where Cz = C1 + B C2 and "
            "Cp = C1 Cz / (B C2), or with the same pump current, where Cp = C2 C1 / (C1 + B C2) and Cz = C2 − Cp. "
            "Both keep the R4 C4 output pole. Capacitance uses the kit's typical MIM density (2.00 fF/µm² and "
            "0.19 fF/µm of edge), each passive capacitor is one MIM square, and the op-amp's compensation counts "
            "on the active side. The ratios equal the model bench's figures filter_area_ratio and "
            "filter_area_ratio_same_current in the run named above.")
    lines = ["| Capacitor | Capacitance (pF) | Drawn area (µm²) |", "|---|---|---|"]
    for role, label in (("c2", "C2, integrator"), ("c1", "C1, proportional pole"), ("c4", "C4, output pole"),
                        ("compensation", "op-amp compensation")):
        lines.append(f"| {label} | {parts[role]['capacitance_f'] * 1e12:.3f} | {parts[role]['area_um2']:.0f} |")
    lines.append(f"| Dual path, in all | | {ratios['active_area_um2']:.0f} |")
    lines.append(f"| Passive, same resistor: Cz, Cp, C4 | {cz_r * 1e12:.2f}, {cp_r * 1e12:.2f}, "
                 f"{ratios['c4_f'] * 1e12:.2f} | {ratios['passive_same_resistor_area_um2']:.0f} |")
    lines.append(f"| Passive, same current: Cz, Cp, C4 | {cz_i * 1e12:.2f}, {cp_i * 1e12:.2f}, "
                 f"{ratios['c4_f'] * 1e12:.2f} | {ratios['passive_same_current_area_um2']:.0f} |")
    lines.append(f"| Ratio against the same resistor | | {ratios['filter_area_ratio']:.3f} |")
    lines.append(f"| Ratio against the same current | | {ratios['filter_area_ratio_same_current']:.3f} |")
    return text, "\n".join(lines)


def flow_table(figures, flow_run):
    needed = ("route_violations", "setup_slack_ns", "hold_slack_ns", "period_ns", "tap_period_ns", "derate_pct",
              "cells", "die_area_um2", "power_tt_uw")
    missing = [name for name in needed if name not in figures]
    if missing:
        raise DatasheetError(f"the flow bench printed no {', '.join(missing)}")
    return "\n".join([
        f"The logic runs at reference/2 and is hardened by the stock OpenROAD flow on sky130hd (flow/, {flow_run}).",
        "",
        "| Figure | Value |", "|---|---|",
        f"| Logic clock period timed | {figures['period_ns']:g} ns |",
        f"| tap64 period timed | {figures['tap_period_ns']:g} ns |",
        f"| Derate, early and late | {figures['derate_pct']:g}% |",
        f"| Worst setup slack, slow and fast corners | {figures['setup_slack_ns']:.3f} ns |",
        f"| Worst hold slack, slow and fast corners | {figures['hold_slack_ns']:.3f} ns |",
        f"| Routing violations | {figures['route_violations']:.0f} |",
        f"| Standard cells | {figures['cells']:.0f} |",
        f"| Die area | {figures['die_area_um2']:.0f} µm² |",
        f"| Power at the typical corner, 0.1 transitions a logic cycle on every data net | "
        f"{figures['power_tt_uw'] / 1e3:.2f} mW |"])


# DATASHEET

def build(run, run_name, prescaler_run):
    values = row_values(run)
    loop_tt = bench_figures(run, "loop", "tt")
    flow = no_corner_figures(run, "flow")
    params = json.loads((ROOT / "model" / "params" / "tt.json").read_text())
    pump = params["pump"]
    b = sum(aux / main for aux, main in zip(pump["aux_a"], pump["main_a"])) / len(pump["main_a"])

    if "power_tt_uw" not in flow:
        raise DatasheetError("the flow bench printed no power_tt_uw")
    logic_mw = flow["power_tt_uw"] / 1e3
    power, analog_total = power_table(loop_tt, logic_mw)
    area_text, area_rows = area_section(values, b)
    lock_corner, lock_time = worst(values, "lock_time", max)
    jitter_corner, jitter = worst(values, "jitter", max)
    spur_corner, spur = worst(values, "reference_spur", max)
    pushing_corner, pushing = worst(values, "supply_pushing", max)
    pending = [line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines() if line.strip()]
    bench_run = f"{run_name}, bench"

    fields = {
        "generated": ("This datasheet is generated by doc/datasheet.py from doc/datasheet_template.md and the "
                      f"figures of {run_name}. Edit those two files, not this one."),
        "lock_time": f"{lock_time:.1f} µs at {lock_corner} (model)",
        "jitter": f"{jitter:.2f} ps rms at {jitter_corner} (model, an estimate)",
        "spur": f"{spur:.1f} dBc at {spur_corner} (schematic)",
        "power_total": f"{analog_total:.1f} mW analog with the output buffer, {logic_mw:.2f} mW logic",
        "area_ratio": f"{worst(values, 'filter_area_ratio', max)[1]:.2f}",
        "run_sentence": (f"All figures come from one run, {run_name}, whose `signoff run signoff/swavelo.toml` "
                         f"ended SIGNOFF {verdict(run)}."),
        "rows_table": "\n".join(results_table.table(run / "spec" / "values.csv", run_name, ROW_LABELS)),
        "pending_sentence": ("Rows marked pending stand in signoff/pending with their reasons. The list also "
                             "holds the project's own open items: "
                             + ", ".join(key for key in pending if ":" not in key) + "."),
        "power_run": f"{bench_run} loop",
        "flow_run": f"{bench_run} flow",
        "pd_run": f"{bench_run} power_down",
        "tuning_run": "`make tuning`, the vco bench with dense points at tt",
        "pushing": f"{pushing:.1f} MHz/V at {pushing_corner}",
        "pushing_spur": (f"1 mV of ripple at 10 MHz gives sidebands of "
                         f"{20 * math.log10(abs(pushing) * 1e6 * 1e-3 / (2 * 10e6)):.0f} dBc "
                         f"(20 log10 of the deviation over twice the ripple frequency)"),
        "pushing_run": f"{bench_run} pushing",
        "noise_run": f"{bench_run} model",
        "power_table": power,
        "modes": modes_section(),
        "pd_table": pd_table(values),
        "margin_table": margin_table(values),
        "area_text": area_text,
        "area_table": area_rows,
        "flow_table": flow_table(flow, f"{bench_run} flow"),
        "layout_sentence": (f"In {run_name} its configuration ended SIGNOFF {verdict(prescaler_run)}, and every "
                            "bench that holds the prescaler simulated its extracted layout."),
    }
    text = TEMPLATE.read_text()
    for key, value in fields.items():
        marker = "{{" + key + "}}"
        if marker not in text:
            raise DatasheetError(f"the template has no {marker}")
        text = text.replace(marker, value)
    left = re.findall(r"\{\{(\w+)\}\}", text)
    if left:
        raise DatasheetError(f"the template names fields that no run fills: {', '.join(sorted(set(left)))}")
    return text


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: datasheet.py RUN_FOLDER PRESCALER_RUN_FOLDER RUN_NAME")
    text = build(Path(argv[1]), argv[3], Path(argv[2]))
    (ROOT / "doc" / "datasheet.md").write_text(text)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except DatasheetError as error:
        raise SystemExit(f"datasheet: {error}")
