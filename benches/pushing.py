import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor

# The model bench in this folder shares its name with the model package, so the folder leaves the search path.
BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
sys.path[:] = [ROOT] + [path for path in sys.path if os.path.abspath(path or ".") != BENCHES]
import numpy as np  # noqa: E402

from benches import block_figures as blocks, ngspice, oscillator_deck  # noqa: E402
from benches.loop_gain import REFERENCE, band_search, window_count  # noqa: E402
from model import loopgain  # noqa: E402

SUPPLIES = (1.71, 1.80, 1.89)
PARAMS = os.path.join(ROOT, "model", "params")

# The fitted tuning predicts the lock point, and the oscillator deck must land on it.
# A band step is about 1.2%, so a miss of half a step means stale parameters.
MAX_LOCK_MISS = 0.006


def lock_point(params):
    """Band of the logic's search at VCM and the control voltage of 4.0 GHz, from the fitted tuning."""
    tuning = params["tuning"]
    vctrl = np.asarray(tuning["vctrl_v"], dtype=float)

    def count_of(band, cycles):
        f_vcm = np.interp(params["vcm_v"], vctrl, np.asarray(tuning["bands"][str(band)], dtype=float))
        return window_count(f_vcm, cycles)

    band, _, _ = band_search(count_of)
    v_lock, _ = loopgain.lock_point(params, band, REFERENCE)
    return band, v_lock


def main():
    ngspice.prepare()
    corner = os.environ["SIGNOFF_CORNER"]
    with open(os.path.join(PARAMS, f"{corner}.json")) as handle:
        params = json.load(handle)
    if params["corner"] != corner:
        raise ValueError(f"model/params/{corner}.json holds corner {params['corner']}")
    band, v_lock = lock_point(params)

    # SUPPLY POINTS
    # The control voltage is held at the lock point while the whole supply moves. The
    # lock point holds at the corner's own supply, which is added where it is not a point.
    corner_vdd = round(ngspice.VDD, 3)
    supplies = sorted(set(SUPPLIES) | {corner_vdd})

    def run(vdd):
        folder = os.path.join(ngspice.RUN_DIR, f"vdd_{vdd:.2f}")
        found = oscillator_deck.tune([(band, v_lock)], name="push", run_dir=folder, vdd=vdd,
                                     stop=blocks.TUNE_STOP, save_from=blocks.TUNE_MEASURE - 0.5e-9,
                                     measure_from=blocks.TUNE_MEASURE)
        return found[0].f_hz

    with ThreadPoolExecutor(len(supplies)) as pool:
        frequency = dict(zip(supplies, pool.map(run, supplies)))
    low, high, nominal = frequency[SUPPLIES[0]], frequency[SUPPLIES[-1]], frequency[corner_vdd]

    target = 32 * REFERENCE
    if abs(nominal / target - 1) > MAX_LOCK_MISS:
        raise ValueError(f"band {band} at {v_lock:.4f} V runs at {nominal / 1e9:.4f} GHz at {corner_vdd} V, "
                         "off the lock point")

    print(f"band = {band}")
    print(f"vctrl_v = {v_lock:.4f}")
    print(f"f_low_ghz = {low / 1e9:.5f}")
    print(f"f_mid_ghz = {frequency[SUPPLIES[1]] / 1e9:.5f}")
    print(f"f_high_ghz = {high / 1e9:.5f}")
    print(f"f_nominal_ghz = {nominal / 1e9:.5f}")
    print(f"pushing_mhz_per_v = {(high - low) / (SUPPLIES[-1] - SUPPLIES[0]) / 1e6:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"pushing bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
