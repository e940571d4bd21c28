import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor

# The model bench in this folder shares its name with the model package, so the folder leaves the search path.
BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
sys.path[:] = [ROOT] + [path for path in sys.path if os.path.abspath(path or ".") != BENCHES]
from benches import block_figures as blocks, ngspice, oscillator_deck  # noqa: E402
from model import loopgain, trim_table  # noqa: E402

REFERENCE = 125e6
TRIM_TABLE = os.path.join(ROOT, "rtl", "trim_table.sv")

# Band search of the logic
TARGET = 512
LONG_WINDOW = 1024   # reference cycles of a trial count
SHORT_WINDOW = 512   # band 0 is recounted over this and the count doubled
TAP_DIVIDE = 64


class SearchFailure(ValueError):
    pass


# BAND SEARCH

def window_count(f_hz, cycles, f_ref=REFERENCE):
    """tap64 edges in a window of reference cycles, rounded to the nearest whole count."""
    return int(round(cycles * f_hz / (TAP_DIVIDE * f_ref)))


def band_search(count_of):
    """Band, count error and trial counts that the logic's search ends with.

    count_of(band, cycles) is the band's count over a window of that many
    reference cycles. The steps follow rtl/band_search.sv: four trials from
    band 8, then the nearer of the two bands that bracket the target, with
    band 0 recounted over the short window and band 15 taken as found.
    """
    counts = {}
    band = 8
    for bit in (3, 2, 1, 0):
        counts[band] = count_of(band, LONG_WINDOW)
        if counts[band] >= TARGET:
            band &= ~(1 << bit)
        if bit:
            band |= 1 << (bit - 1)

    if band == 0:
        counts[0] = 2 * count_of(0, SHORT_WINDOW)
    low = counts.get(band, TARGET) - TARGET
    if band == 15:
        step = (counts[14] - counts[12]) >> 1
        if low < 0 and -low > step:
            raise SearchFailure(f"band 15 counts {low} below the target, more than a band step of {step}")
        return 15, low, counts
    high = counts.get(band + 1, TARGET) - TARGET
    if band == 0 and low > 0 and low > counts[2] - counts[1]:
        raise SearchFailure(f"band 0 counts {low} above the target, more than a band step")
    if abs(low) <= abs(high):
        return band, low, counts
    return band + 1, high, counts


# BLOCK RUNS

def tune(points, folder, calibration):
    """Tank frequency at each (band, vctrl) point, by the model's tuning deck, in one ngspice session."""
    return blocks.tune_points(points, "tuning", folder, ngspice.HEADER, ngspice.NETLIST, ngspice.VDD,
                              calibration=calibration)


def search_and_pump(run_dir, vcm):
    """The logic's search at VCM, one tuning run per trial, then the pump at the trim code it loads."""
    results = {}

    # The first trial calibrates the gates at VCM on band 8, and every later trial reuses it,
    # as the model bench's tuning does for the bands it runs at VCM.
    calibration = oscillator_deck.Calibration()

    def count_of(band, cycles):
        if (band, vcm) not in results:
            results.update(tune([(band, vcm)], os.path.join(run_dir, f"search_{band}"), calibration))
        return window_count(results[band, vcm], cycles)

    band, error, counts = band_search(count_of)

    # The model bench also measures the end bands at the mapping check.
    if band in (0, 15):
        results.update(tune([(band, blocks.MAPPING_CHECK)], os.path.join(run_dir, f"check_{band}"), calibration))

    code = trim_table.table_code(trim_table.read_module(TRIM_TABLE), band, error)
    measured = blocks.measure_blocks(os.path.join(run_dir, "pump"), ngspice.HEADER, ngspice.NETLIST, ngspice.VDD,
                                     trims=[code], parts=("pump",))
    return band, error, counts, code, results, measured


def shape_and_filter(run_dir, vcm):
    """The shape band's curve away from VCM, then the op-amp and the filter parts."""
    _, plan = blocks.tuning_plan([blocks.SHAPE_BAND], ngspice.VDD)
    results = tune([point for point in plan if point[1] != vcm], os.path.join(run_dir, "shape"),
                   oscillator_deck.Calibration())
    measured = blocks.measure_blocks(os.path.join(run_dir, "parts"), ngspice.HEADER, ngspice.NETLIST, ngspice.VDD,
                                     parts=("opamp", "filter"))
    return results, measured


def lock_point_loop(measured, band, code, f_ref=REFERENCE):
    """Loop at the band's lock point with the pump at trim code code, and its lock voltage."""
    v_lock, kvco = loopgain.lock_point(measured, band, f_ref)
    index = list(measured["pump"]["trim_codes"]).index(code)
    return loopgain.from_loop(measured, band, index, f_ref, kvco=kvco), v_lock


# MAIN

def main():
    ngspice.prepare()
    run_dir = ngspice.RUN_DIR
    vdd = ngspice.VDD
    vcm = blocks.vcm_point(vdd)

    # Each job runs its decks one at a time, so the bench keeps two ngspice processes.
    blocks.WORKERS = 1
    with ThreadPoolExecutor(2) as pool:
        search = pool.submit(search_and_pump, run_dir, vcm)
        shape = pool.submit(shape_and_filter, run_dir, vcm)
        band, error, counts, code, search_results, pump = search.result()
        shape_results, parts = shape.result()

    tuning = blocks.build_tuning({**search_results, **shape_results}, sorted({blocks.SHAPE_BAND, band}), vdd)
    measured = dict(pump, tuning=tuning, opamp=parts["opamp"], filter=parts["filter"])
    with open(os.path.join(run_dir, "measured.json"), "w") as handle:
        json.dump(measured, handle, indent=1)

    loop, v_lock = lock_point_loop(measured, band, code)
    fc, pm = loopgain.crossover(loop)
    print("search counts " + ", ".join(f"band {b} {c}" for b, c in counts.items()), file=sys.stderr)
    print(f"band = {band}")
    print(f"count_error = {error}")
    print(f"trim = {code}")
    print(f"vctrl_v = {v_lock:.4f}")
    print(f"kvco_mhz_per_v = {loop.kvco / 1e6:.2f}")
    print(f"i_main_ua = {loop.i_main * 1e6:.3f}")
    print(f"r1_kohm = {loop.r1 / 1e3:.3f}")
    print(f"bw_mhz = {fc / 1e6:.4f}")
    print(f"pm_deg = {pm:.2f}")
    print(f"bw3db_mhz = {loopgain.closed_loop_3db(loop) / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"loop_gain bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
