"""Print the README's results table from a signoff run's values and the configuration's rows."""
import csv
import sys
import tomllib
from pathlib import Path

CONFIG = Path("signoff/swavelo.toml")

# Benches whose figures are not the plain schematic's
SOURCES = {
    "model": "model, fitted to schematic block runs",
    "agree": "schematic with the phase-domain tank and divider, against the model",
    "logic": "logic in Icarus and the model",
    "loop": "schematic (settling figures with the phase-domain tank and count and the transistor /32 stage and tap32 driver)",
    "loop_gain": "model's loop gain, fitted to schematic block runs",
}


def rows(config):
    """Every [[spec]] row of the configuration and the files it includes, in order."""
    data = tomllib.loads(config.read_text())
    found = []
    for included in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        found += rows(Path(included))
    found += data.get("spec", [])
    return found


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']} {unit}"
    if "min" in row:
        return f">= {row['min']} {unit}"
    if "max" in row:
        return f"<= {row['max']} {unit}"
    return "reported"


def worst(row, values):
    """The value that is nearest to failing, and its corner."""
    if not values:
        return None
    if "max" in row and "min" not in row:
        return max(values, key=lambda item: item[1])
    if "min" in row and "max" not in row:
        return min(values, key=lambda item: item[1])
    if "min" in row and "max" in row:
        middle = (row["min"] + row["max"]) / 2
        return max(values, key=lambda item: abs(item[1] - middle))
    return values[0]


def table(values_path, run_name, labels=None):
    """Lines of the results table; labels adds a few words after a row's name."""
    labels = labels or {}
    measured = {}
    with open(values_path) as handle:
        for record in csv.DictReader(handle):
            measured.setdefault(record["row"], []).append((record["where"], float(record["value"]),
                                                           record["netlist"]))
    pending = {line.split()[0] for line in Path("signoff/pending").read_text().splitlines() if line.strip()}

    lines = ["| Row | Limit | Figure | Corner | Run | Source | Status |", "|---|---|---|---|---|---|---|"]
    for row in rows(CONFIG):
        name = row["name"]
        label = f"{name}, {labels[name]}" if name in labels else name
        bench = row["figure"].split(".")[0]
        found = worst(row, measured.get(name, []))
        kind = "stretch" if row.get("stretch") else "binding"
        listed = f"swavelo:spec:{name}" in pending
        if found is None:
            status = "pending, not built" if listed else "not measured"
            lines.append(f"| {label} | {limit_text(row)} | - | - | - | - | {status} ({kind}) |")
            continue
        where, value, netlist = found
        corners = sorted({item[0].split(" ")[0] for item in measured[name]})
        if len({item[1] for item in measured[name]}) == 1 and len(corners) > 1:
            where = "equal at " + ", ".join(corners)
        low, high = row.get("min"), row.get("max")
        met = (low is None or value >= low) and (high is None or value <= high)
        status = ("met" if met else "pending" if listed else "missed") + f" ({kind})"
        lines.append(f"| {label} | {limit_text(row)} | {value:.4g} {row.get('unit', '')} | {where} | "
                     f"{run_name}, bench {bench} | {SOURCES.get(bench, netlist)} | {status} |")
    return lines


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: results_table.py VALUES_CSV RUN_NAME")
    print("\n".join(table(sys.argv[1], sys.argv[2])))
