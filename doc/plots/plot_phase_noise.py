import csv
import math
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LABELS = {
    "pump_main": "main pump",
    "pump_aux": "auxiliary pump",
    "opamp": "op-amp",
    "r1": "R1",
    "r4": "R4",
    "varactor_gate": "varactor gate bias",
    "oscillator": "oscillator",
    "total": "total",
}


def read_columns(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path} holds no rows")
    columns = {}
    for name in ["f_hz"] + [f"{key}_dbc_hz" for key in LABELS]:
        try:
            columns[name] = [float(row[name]) for row in rows]
        except (KeyError, TypeError, ValueError):
            raise SystemExit(f"{path} has no numeric column {name}") from None
        if not all(math.isfinite(value) for value in columns[name]):
            raise SystemExit(f"{path} column {name} holds a value that is not finite")
    return columns


def main(noise_csv, output, title):
    columns = read_columns(noise_csv)
    figure, axis = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    for index, key in enumerate(LABELS):
        style = {"color": "black", "linewidth": 1.6} if key == "total" else {
            "color": plt.cm.tab10(index), "linewidth": 1.0}
        axis.semilogx(columns["f_hz"], columns[f"{key}_dbc_hz"], label=LABELS[key], **style)
    axis.set_xlabel("offset from 4.0 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title("\n".join(textwrap.wrap(title, 72)), fontsize=9)
    axis.set_ylim(bottom=max(-180, min(min(columns[f"{key}_dbc_hz"]) for key in LABELS)))
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_phase_noise.py PHASE_NOISE_CSV OUTPUT.png TITLE")
    main(*sys.argv[1:])
