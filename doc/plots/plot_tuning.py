import csv
import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(tuning_csv, output, corner):
    curves = defaultdict(list)
    with open(tuning_csv) as handle:
        for row in csv.DictReader(handle):
            curves[int(row["band"])].append((float(row["vctrl"]), float(row["f_ghz"])))
    if not curves:
        raise SystemExit(f"{tuning_csv} holds no points")

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for band in sorted(curves):
        points = sorted(curves[band])
        axis.plot([p[0] for p in points], [p[1] for p in points], marker=".", linewidth=0.8,
                  color=plt.cm.viridis(band / 15))
        axis.annotate(str(band), points[-1], fontsize=7, xytext=(3, 0), textcoords="offset points")
    for edge in (3.90, 4.10):
        axis.axhline(edge, color="grey", linewidth=0.6, linestyle="--")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("oscillator frequency (GHz)")
    axis.set_title(f"Tuning curves of the 16 bands, {corner} corner (schematic, vco bench)")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_tuning.py TUNING_CSV OUTPUT.png CORNER")
    main(*sys.argv[1:])
