import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
from ngspice import RUN_DIR, VDD, prepare  # noqa: E402
from oscillator_deck import SHORT_START, tune  # noqa: E402

VCM = VDD / 2

BANDS = range(16)
KVCO_BAND = 8
KVCO_DELTA = 0.1
WORKERS = 2


def points():
    todo = [(band, vctrl) for band in BANDS for vctrl in (0.3, VCM, 1.5)]
    todo += [(KVCO_BAND, VCM - KVCO_DELTA), (KVCO_BAND, VCM + KVCO_DELTA)]
    # Dense curves for the datasheet's Kvco plot, from `make tuning` only
    if os.environ.get("SWAVELO_TUNING_SWEEP"):
        dense = [round(0.3 + 0.1 * k, 4) for k in range(13)]
        todo += [(band, vctrl) for band in BANDS for vctrl in dense if (band, vctrl) not in todo]
    return todo


def lock_point(curve, target):
    """Band whose control voltage for target lies nearest VCM, and that voltage."""
    best = None
    for band in BANDS:
        volts = np.array([0.3, VCM, 1.5])
        freqs = np.array([curve[band, v] for v in volts])
        if not freqs[0] <= target <= freqs[-1]:
            continue
        voltage = float(np.interp(target, freqs, volts))
        if best is None or abs(voltage - VCM) < abs(best[1] - VCM):
            best = (band, voltage)
    return best


def main():
    prepare()
    todo = points()
    results = tune(todo, name="vco", workers=WORKERS, title="vco tuning", **SHORT_START)

    curve = {}
    with open(os.path.join(RUN_DIR, "tuning.csv"), "w") as handle:
        handle.write("band,vctrl,f_ghz\n")
        for (band, vctrl), point in zip(todo, results):
            curve[band, vctrl] = point.f_hz / 1e9
            handle.write(f"{band},{vctrl:.4f},{point.f_hz / 1e9:.5f}\n")
    swings = [point.swing_v for point in results]
    modes = [point.common_mode_v for point in results]
    currents = [point.current_a for point in results]

    low = {band: curve[band, 0.3] for band in BANDS}
    mid = {band: curve[band, VCM] for band in BANDS}
    high = {band: curve[band, 1.5] for band in BANDS}
    for band in BANDS:
        if not low[band] < mid[band] < high[band]:
            raise ValueError(f"band {band} does not rise with vctrl")

    # LOCAL BAND STEP
    # The step of a band is the mean spacing at VCM to its neighbours, one-sided at the ends.
    spacing = [mid[band + 1] - mid[band] for band in BANDS[:-1]]
    if min(spacing) <= 0:
        raise ValueError("band frequencies do not rise with the code")
    step = {}
    for band in BANDS:
        sides = [spacing[k] for k in (band - 1, band) if 0 <= k < len(spacing)]
        step[band] = sum(sides) / len(sides)

    f_low = min(low.values())
    f_high = max(high.values())
    f_centre = 0.5 * (f_low + f_high)
    overlap = min((high[band] - low[band + 1]) / spacing[band] for band in BANDS[:-1])
    span = min((high[band] - low[band]) / step[band] for band in BANDS)
    half_span = min(min(high[band] - mid[band], mid[band] - low[band]) / step[band] for band in BANDS)
    kvco = (curve[KVCO_BAND, VCM + KVCO_DELTA] - curve[KVCO_BAND, VCM - KVCO_DELTA]) / (2 * KVCO_DELTA) * 1e3
    band_step = 100 * (mid[15] - mid[0]) / 15 / f_centre
    lock = lock_point(curve, 4.0)
    if lock is None:
        raise ValueError("no band reaches 4.000 GHz")

    print(f"f_low_ghz = {f_low:.4f}")
    print(f"f_high_ghz = {f_high:.4f}")
    print(f"overlap_min_steps = {overlap:.3f}")
    print(f"range_pct = {100 * (f_high - f_low) / f_centre:.2f}")
    print(f"varactor_span_min_steps = {span:.3f}")
    print(f"half_span_min_steps = {half_span:.3f}")
    print(f"kvco_mhz_per_v = {kvco:.1f}")
    print(f"f_centre_ghz = {f_centre:.4f}")
    print(f"band_step_pct = {band_step:.3f}")
    print(f"lock_band = {lock[0]}")
    print(f"lock_vctrl_v = {lock[1]:.3f}")
    print(f"swing_min_v = {min(swings):.3f}")
    print(f"common_mode_v = {np.mean(modes):.3f}")
    print(f"current_ma = {1e3 * max(currents):.3f}")
    print(f"gate_residual_max_mv = {1e3 * max(abs(point.gate_shift_v) for point in results):.2f}")
    print(f"gate_correction_max_mhz = {max(abs(point.correction_hz) for point in results) / 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
