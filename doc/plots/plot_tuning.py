import csv
import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(tuning_csv, output, corner, run_name):
    curves = defaultdict(list)
    with open(tuning_csv) as handle:
        for row in csv.DictReader(handle):
            curves[int(row["band"])].append((float(row["vctrl"]), float(row["f_ghz"])))
    if not curves:
        raise SystemExit(f"{tuning_csv} holds no points")

    figure, (axis, slope_axis) = plt.subplots(2, 1, figsize=(6.4, 6.4), dpi=80, sharex=True,
                                              gridspec_kw={"height_ratios": [3, 2]})
    for band in sorted(curves):
        points = sorted(curves[band])
        colour = plt.cm.viridis(band / 15)
        axis.plot([p[0] for p in points], [p[1] for p in points], marker=".", linewidth=0.8, color=colour)
        axis.annotate(str(band), points[-1], fontsize=7, xytext=(3, 0), textcoords="offset points")

        # Kvco between neighbouring points, placed at their midpoint
        middles = [(a[0] + b[0]) / 2 for a, b in zip(points, points[1:])]
        slopes = [(b[1] - a[1]) / (b[0] - a[0]) * 1e3 for a, b in zip(points, points[1:])]
        slope_axis.plot(middles, slopes, marker=".", linewidth=0.8, color=colour)
    for edge in (3.90, 4.10):
        axis.axhline(edge, color="grey", linewidth=0.6, linestyle="--")
    axis.set_ylabel("oscillator frequency (GHz)")
    axis.set_title(f"Tuning curves of the 16 bands, {corner} (schematic, {run_name})", fontsize=9)
    axis.grid(alpha=0.3)
    slope_axis.set_xlabel("vctrl (V)")
    slope_axis.set_ylabel("Kvco (MHz/V)")
    slope_axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit("usage: plot_tuning.py TUNING_CSV OUTPUT.png CORNER RUN_NAME")
    main(*sys.argv[1:])
