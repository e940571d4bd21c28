import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_errors(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path} holds no phase errors")
    return [float(row["time_s"]) * 1e6 for row in rows], [float(row["error_s"]) * 1e12 for row in rows]


def source(run_dir):
    """Title of the runs in a loop bench folder, by the decks that made them."""
    if (run_dir / "lock_early.sp").exists():
        return "Transistor lock runs (schematic)"
    if (run_dir / "settle_early.sp").exists():
        return "Settling runs (schematic loop, scaffold tank and divider)"
    raise SystemExit(f"{run_dir} holds neither lock_early.sp nor settle_early.sp")


def main(run_dir, output):
    run_dir = pathlib.Path(run_dir)
    title = source(run_dir)
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for label in ("early", "late"):
        path = run_dir / f"phase_{label}.csv"
        if not path.exists():
            raise SystemExit(f"missing {path}: run the loop bench first")
        times, errors = read_errors(path)
        axis.plot(times, errors, marker=".", markersize=2, linewidth=0.8, label=f"reference {label}")
    for bound in (-50, 50):
        axis.axhline(bound, color="grey", linewidth=0.6, linestyle="--")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("feedback minus reference (ps)")
    axis.set_title(f"{title}, {run_dir.name}")
    axis.legend()
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_lock.py RUN_DIR OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
