"""Print the CPU table of doc/notes/ci.md from the run folder of a signoff run."""
import re
import sys
from collections import defaultdict
from pathlib import Path


def bench_minutes(folder):
    """CPU minutes of one run: a command bench prints its own, a deck is one ngspice process timed by its log."""
    log = folder / "command.log"
    if log.exists():
        found = re.findall(r"^bench_cpu_min = ([0-9.]+)$", log.read_text(errors="replace"), re.MULTILINE)
        if found:
            return float(found[-1]), "CPU"
        start = (folder / "command.log.cmd").stat().st_mtime
        return (log.stat().st_mtime - start) / 60, "wall"
    log = folder / "run.log"
    if log.exists():
        start = (folder / "run.log.cmd").stat().st_mtime
        return (log.stat().st_mtime - start) / 60, "wall"
    raise ValueError(f"{folder} holds no log of a finished run")


def main(run_folder):
    runs = sorted(path for path in Path(run_folder, "spec").glob("*/*") if path.is_dir())
    if not runs:
        raise SystemExit(f"no bench runs under {run_folder}/spec")
    table = defaultdict(list)
    for folder in runs:
        minutes, kind = bench_minutes(folder)
        table[folder.parent.name].append((folder.name, minutes, kind))
    print("| Bench | Runs | Minutes in all | Longest run (minutes) | Measure |")
    print("|---|---|---|---|---|")
    total = 0.0
    for bench, entries in sorted(table.items(), key=lambda item: -sum(m for _, m, _ in item[1])):
        minutes = sum(m for _, m, _ in entries)
        total += minutes
        name, longest, _ = max(entries, key=lambda entry: entry[1])
        kinds = "/".join(sorted({kind for _, _, kind in entries}))
        print(f"| {bench} | {len(entries)} | {minutes:.1f} | {longest:.1f} ({name}) | {kinds} |")
    print(f"| all benches | {len(runs)} | {total:.1f} | | |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: ci_times.py BUILD/SIGNOFF/NAME")
    main(sys.argv[1])
