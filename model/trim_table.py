import argparse
import csv
import json
import math
import os
import re

import numpy as np

KVCO_NOMINAL = 150e6
CODE_NOMINAL = 4
CODE_STEP = 1.104
CODES = 8
TARGET = 512
ERRORS = range(-16, 16)
BANDS = range(16)
SHAPE_BAND = 8
LOCK_LOW = 3.85e9
LOCK_HIGH = 4.15e9
GRID = 1201


# TUNING DATA

def read_points(path):
    """Measured (vctrl, f_hz) pairs of each band, from a vco bench tuning.csv or a model bench measured.json."""
    points = {}
    if path.endswith(".json"):
        with open(path) as handle:
            tuning = json.load(handle)["tuning"]
        volts = [float(v) for v in tuning["vctrl_v"]]
        for band, freqs in tuning["bands"].items():
            taken = tuning.get("measured_vctrl_v", {}).get(band, volts)
            points[int(band)] = [(v, float(f)) for v, f in zip(volts, freqs) if round(v, 4) in
                                 {round(float(t), 4) for t in taken}]
    else:
        with open(path) as handle:
            for row in csv.DictReader(handle):
                points.setdefault(int(row["band"]), []).append((float(row["vctrl"]), float(row["f_ghz"]) * 1e9))
    return points


def supply_midpoint(path):
    """Half the corner's supply from a measured.json, as its control points are rounded, or None."""
    if not path.endswith(".json"):
        return None
    with open(path) as handle:
        vdd = json.load(handle).get("vdd")
    return None if vdd is None else round(float(vdd) / 2, 4)


def read_tuning(path):
    """Tuning points of each band as {band: (vctrl array, f_hz array)}, sorted by vctrl.

    VCM is half the supply of a measured.json, and otherwise the middle point of band 0.
    Every band needs a point at VCM, and the shape band five points.
    """
    points = read_points(path)
    if sorted(points) != list(BANDS):
        raise ValueError(f"{path}: bands {sorted(points)} instead of 0 to 15")
    curves = {}
    for band, pairs in points.items():
        pairs.sort()
        volts = np.array([v for v, _ in pairs])
        freqs = np.array([f for _, f in pairs])
        if len(volts) == 0 or not np.all(np.diff(freqs) > 0):
            raise ValueError(f"{path}: band {band} has no points or falling ones")
        curves[band] = (volts, freqs)
    if len(curves[SHAPE_BAND][0]) < 5:
        raise ValueError(f"{path}: the shape band {SHAPE_BAND} needs five points")
    vcm = supply_midpoint(path)
    if vcm is None:
        vcm = float(np.median(curves[0][0]))
    for band in BANDS:
        volts = curves[band][0]
        if not volts[0] - 1e-3 <= vcm <= volts[-1] + 1e-3:
            raise ValueError(f"{path}: band {band} has no point at VCM ({vcm:.3f} V)")
    curves["vcm"] = vcm
    return curves


# CURVES

def monotone_slopes(volts, freqs):
    """Node slopes of the monotone cubic through the points (Fritsch and Carlson)."""
    h = np.diff(volts)
    secant = np.diff(freqs) / h
    slopes = np.zeros(len(volts))
    for k in range(1, len(volts) - 1):
        if secant[k - 1] * secant[k] > 0:
            w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
            slopes[k] = (w1 + w2) / (w1 / secant[k - 1] + w2 / secant[k])
    slopes[0] = ((2 * h[0] + h[1]) * secant[0] - h[0] * secant[1]) / (h[0] + h[1])
    slopes[-1] = ((2 * h[-1] + h[-2]) * secant[-1] - h[-1] * secant[-2]) / (h[-1] + h[-2])
    for end, inner in ((0, 0), (-1, -1)):
        if slopes[end] * secant[inner] <= 0:
            slopes[end] = 0.0
        elif abs(slopes[end]) > 3 * abs(secant[inner]):
            slopes[end] = 3 * secant[inner]
    return slopes


def monotone_curve(volts, freqs, grid):
    """Monotone cubic through the points, evaluated on grid (inside the points)."""
    slopes = monotone_slopes(volts, freqs)
    k = np.clip(np.searchsorted(volts, grid) - 1, 0, len(volts) - 2)
    h = volts[k + 1] - volts[k]
    t = (grid - volts[k]) / h
    return ((2 * t ** 3 - 3 * t ** 2 + 1) * freqs[k] + (t ** 3 - 2 * t ** 2 + t) * h * slopes[k]
            + (-2 * t ** 3 + 3 * t ** 2) * freqs[k + 1] + (t ** 3 - t ** 2) * h * slopes[k + 1])


def band_curve(curves, band):
    """Frequency of the band on a grid over the shape band's control range, as (grid, f_hz).

    The shape band's points are joined by a monotone cubic. Every other band
    follows it with 1/f^2 moved to pass through the band's own VCM point,
    because the varactor adds the same capacitance to every band.
    """
    vcm = curves["vcm"]
    shape_volts, shape_freqs = curves[SHAPE_BAND]
    grid = np.linspace(shape_volts[0], shape_volts[-1], GRID)
    shape = monotone_curve(shape_volts, shape_freqs, grid)
    if band == SHAPE_BAND:
        return grid, shape
    volts, freqs = curves[band]
    f_vcm = float(np.interp(vcm, volts, freqs))
    shape_vcm = float(np.interp(vcm, grid, shape))
    return grid, 1 / np.sqrt(1 / f_vcm ** 2 + 1 / shape ** 2 - 1 / shape_vcm ** 2)


def vcm_frequency(curves, band):
    grid, freqs = band_curve(curves, band)
    return float(np.interp(curves["vcm"], grid, freqs))


def ideal_code(curves, band, error):
    """Unrounded trim code that brings pump current times Kvco to nominal at the lock point.

    A lock point beyond the measured control range takes the slope at the
    range's end, and a slope below what the codes can correct is raised to it.
    """
    grid, freqs = band_curve(curves, band)
    slopes = np.gradient(freqs, grid)
    f_lock = vcm_frequency(curves, band) * TARGET / (TARGET + error)
    volt = float(np.interp(f_lock, freqs, grid))
    kvco = max(float(np.interp(volt, grid, slopes)), KVCO_NOMINAL / CODE_STEP ** CODES)
    return CODE_NOMINAL + math.log(KVCO_NOMINAL / kvco) / math.log(CODE_STEP)


def in_use(curves, band):
    """Whether the band can be chosen at this corner, its VCM point lying in the locked range or a step beyond."""
    return LOCK_LOW <= vcm_frequency(curves, band) <= LOCK_HIGH


# TABLE

def middle(values):
    return 0.5 * (float(np.min(values)) + float(np.max(values)))


def build_table(corners):
    """Code for each (band, error).

    Only the bands that a corner can choose enter its figures, so the chosen
    band also tells which corners it can come from (band 12 is chosen only at
    the slow corner, band 5 only at the fast one). Each band takes the code
    midway between the highest and lowest ideal codes of the corners that use
    it, which keeps the worst of them closest, where that differs from the
    midway code over all corners and bands in use by more than half a step.
    Otherwise, and for a band that no corner uses, the entry is that overall
    midway code.
    """
    table = {}
    used = np.array([[in_use(curves, band) for band in BANDS] for curves in corners])
    for error in ERRORS:
        ideal = np.array([[ideal_code(curves, band, error) for band in BANDS] for curves in corners])
        common = middle(ideal[used])
        for band in BANDS:
            value = common
            if used[:, band].any():
                own = middle(ideal[used[:, band], band])
                if abs(own - common) > 0.5:
                    value = own
            table[band, error] = int(min(max(round(value), 0), CODES - 1))
    return table


def write_module(table, sources, path):
    shared = all(len({table[band, error] for band in BANDS}) == 1 for error in ERRORS)
    lines = [f"// Generated by model/trim_table.py from {', '.join(sources)}; edit the generator, not this file.",
             "module trim_table (",
             "  input  logic [3:0]        band,",
             "  input  logic signed [4:0] error, // count error of the chosen band",
             "  output logic [2:0]        code",
             ");",
             "",
             "  always_comb",
             "    case (error)"]
    for error in ERRORS:
        codes = {band: table[band, error] for band in BANDS}
        label = f"      -5'sd{-error}" if error < 0 else f"      5'sd{error}"
        if len(set(codes.values())) == 1:
            lines.append(f"{label}: code = 3'd{codes[0]};")
            continue
        common = max(set(codes.values()), key=list(codes.values()).count)
        lines.append(f"{label}:")
        lines.append("        case (band)")
        for band in BANDS:
            if codes[band] != common:
                lines.append(f"          4'd{band}: code = 3'd{codes[band]};")
        lines.append(f"          default: code = 3'd{common};")
        lines.append("        endcase")
    lines += ["      default: code = 3'd4;", "    endcase", "", "endmodule", ""]
    if shared:
        lines.insert(8, "  // No band is split out at this data, so band is unused.")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


ERROR_LABEL = re.compile(r"^(-?)5'sd(\d+):(.*)$")
BAND_ENTRY = re.compile(r"^4'd(\d+): code = 3'd(\d);$")
DEFAULT_ENTRY = re.compile(r"^default: code = 3'd(\d);$")
WHOLE_ROW = re.compile(r"^code = 3'd(\d);$")


def read_module(path):
    """Code for each (band, error) from a trim_table module that write_module wrote."""
    table = {}
    error, named = None, {}
    with open(path) as handle:
        lines = [line.strip() for line in handle]
    for line in lines:
        label = ERROR_LABEL.match(line)
        if label:
            error = -int(label.group(2)) if label.group(1) else int(label.group(2))
            rest = label.group(3).strip()
            if rest:
                code = WHOLE_ROW.match(rest)
                if not code:
                    raise ValueError(f"{path}: cannot read {line!r}")
                table.update({(band, error): int(code.group(1)) for band in BANDS})
                error = None
            named = {}
            continue
        if error is None:
            continue
        entry = BAND_ENTRY.match(line)
        if entry:
            named[int(entry.group(1))] = int(entry.group(2))
            continue
        default = DEFAULT_ENTRY.match(line)
        if default:
            table.update({(band, error): named.get(band, int(default.group(1))) for band in BANDS})
            error = None
    missing = [(band, error) for error in ERRORS for band in BANDS if (band, error) not in table]
    if missing:
        raise ValueError(f"{path}: no code for {len(missing)} (band, error) pairs, first {missing[0]}")
    return table


def table_code(table, band, error):
    """Code the trim block loads, with errors beyond the table's span taking its end entries."""
    return table[band, min(max(int(error), ERRORS[0]), ERRORS[-1])]


def source_name(path):
    """Corner folder and file name, which is how a run's tuning data is told apart."""
    return f"{os.path.basename(os.path.dirname(os.path.abspath(path)))} {os.path.basename(path)}"


def main():
    parser = argparse.ArgumentParser(description="Write rtl/trim_table.sv from oscillator tuning curves.")
    parser.add_argument("tuning", nargs="+",
                        help="tuning.csv of the vco bench or measured.json of the model bench, one per corner")
    parser.add_argument("--source", help="runs the data came from, as named in the generated file")
    parser.add_argument("--out", default="rtl/trim_table.sv")
    args = parser.parse_args()
    corners = [read_tuning(path) for path in args.tuning]
    table = build_table(corners)
    names = [source_name(path) for path in args.tuning]
    if args.source:
        names = [f"{', '.join(names)} ({args.source})"]
    write_module(table, names, args.out)
    for error in ERRORS:
        print(error, [table[band, error] for band in BANDS])


if __name__ == "__main__":
    main()
