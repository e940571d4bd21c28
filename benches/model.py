import json
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

# This script shares its name with the model package, so its own folder leaves the search path.
BENCHES = os.path.dirname(os.path.abspath(__file__))
sys.path[:] = [os.getcwd()] + [path for path in sys.path if os.path.abspath(path or ".") != BENCHES]
from benches.ngspice import HEADER, NETLIST, RUN_DIR, VDD, prepare  # noqa: E402
from measure.coldstart import acquisition, calibration, crossing_of, sampled_closed_loop  # noqa: E402
from model import area, blocks, fit, loopgain, macro, noise  # noqa: E402

REFERENCES = (121.9e6, 125e6, 128.1e6)
NOMINAL = 125e6
N = 32
WORKERS = 2

# Cold starts
# A run covers the 45 us row at the nominal reference with a little room to see the phase settle after
# lock, and is stretched for a slower reference, because the search windows are counted in its cycles.
STOP = 47e-6
SAVES = {"rst_n": "rst_n", "xmodel.hold_r": "hold", "lock": "lock", "cal_fail": "cal_fail",
         "band3": "band3", "band2": "band2", "band1": "band1", "band0": "band0",
         "trim2": "trim2", "trim1": "trim1", "trim0": "trim0",
         "xmodel.up": "up", "xmodel.dn": "dn"}

# Release-phase sweep, a make target
SWEEP = os.environ.get("SWAVELO_MODEL_SWEEP", "")
SWEEP_PHASES = 8
SWEEP_OFFSET = 0.7
BAND_OVERRIDE = 2
CTRL = 0
CTRL_OVERRIDE_START = 0x12

# Agreement with the model's small-signal run
# The loop gain takes the detector's sampling as half a period of delay, which costs about 2 degrees more
# margin than the sampled response of the model shows.
SMALL_SIGNAL_FREQUENCIES = np.geomspace(1e5, 3e7, 301)
FC_TOLERANCE = 0.05
PM_TOLERANCE = 4.0


# RUNS

def reference_name(f_ref):
    return f"ref_{f_ref / 1e6:.1f}".replace(".", "_")


def band0_reference(params):
    """Reference that puts the target on band 0 at VCM, so that the search ends there."""
    return fit.frequency(params, 0, params["vcm_v"]) / N


def start_from_reset(params, f_ref, name, **options):
    run_dir = os.path.join(RUN_DIR, name)
    stop = STOP * max(1.0, NOMINAL / f_ref)
    deck = macro.macro_deck(params, run_dir, {"f_hz": f_ref}, stop=stop, saves=list(SAVES),
                            title=f"model bench, cold start at {f_ref / 1e6:.4f} MHz", **options)
    data = macro.run(deck, run_dir, name)
    run = {"time": data["time"]}
    run.update({label: data[node] for node, label in SAVES.items()})
    return calibration(run, VDD), run


def small_signal_figures(params, name, f_ref, band, trim):
    """Crossover and phase margin of the model itself, from its response to a small reference step."""
    result = macro.small_signal(params, os.path.join(RUN_DIR, name + "_small"), f_ref=f_ref, trim=trim, band=band)

    # Each sample is timed from the first moved reference edge, so the transform adds no delay of its own.
    moments = np.asarray(result["time_s"])
    closed = sampled_closed_loop(moments - moments[0], result["step_response"], SMALL_SIGNAL_FREQUENCIES)
    return crossing_of(SMALL_SIGNAL_FREQUENCIES, closed / (1 - closed))


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(u.ru_utime + u.ru_stime for u in usage)


# RELEASE-PHASE SWEEP

def sweep_target(params):
    """Band nearest the nominal target, and a reference 0.7 band step from it on the side the varactor reaches least."""
    band, _ = fit.lock_point(params, N * NOMINAL)
    vcm = params["vcm_v"]
    centre = fit.frequency(params, band, vcm)
    sides = []
    for direction, limit in ((1, params["opamp"]["out_high_v"]), (-1, params["opamp"]["out_low_v"])):
        neighbour = band + direction
        if 0 <= neighbour <= 15:
            step = abs(fit.frequency(params, neighbour, vcm) - centre)
            reach = abs(fit.frequency(params, band, limit) - centre) / step
            sides.append((reach, direction, step))
    reach, direction, step = min(sides)
    return band, (centre + direction * SWEEP_OFFSET * step) / N, reach


def release_sweep(params):
    band, f_ref, reach = sweep_target(params)
    print(f"sweep_band = {band}")
    print(f"sweep_ref_mhz = {f_ref / 1e6:.4f}")
    print(f"sweep_reach_steps = {reach:.3f}")
    registers = [(0.1e-6, BAND_OVERRIDE, band), (0.3e-6, CTRL, CTRL_OVERRIDE_START)]
    names = [f"phase_{k}" for k in range(SWEEP_PHASES)]
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(start_from_reset, params, f_ref, name, registers=registers,
                            reset_release=macro.RESET_RELEASE + k / (SWEEP_PHASES * f_ref))
                for k, name in enumerate(names)]
        starts = [job.result() for job in jobs]

    failures, times = [], []
    for name, (found, run) in zip(names, starts):
        print(f"{name}_band = {found['band']}")
        print(f"{name}_trim = {found['trim']}")
        try:
            acquired = acquisition(run, VDD, found["release_s"], found["loop_release_s"])
        except ValueError as error:
            failures.append(f"{name}: {error}")
            continue
        times.append(acquired["lock_time_s"])
        print(f"{name}_lock_time_us = {acquired['lock_time_s'] * 1e6:.3f}")
        print(f"{name}_acquisition_us = {(acquired['lock_s'] - found['loop_release_s']) * 1e6:.3f}")
        print(f"{name}_first_pulse_ps = {abs(acquired['first_pulse_s']) * 1e12:.1f}")
        print(f"{name}_first_pulse_up = {int(acquired['first_pulse_s'] > 0)}")
        if found["band"] != band:
            failures.append(f"{name} locked in band {found['band']}, not the overridden band {band}")
    if times:
        print(f"sweep_lock_time_max_us = {max(times) * 1e6:.3f}")
    print(f"cpu_min = {cpu_seconds() / 60:.2f}")
    return failures


# MAIN

def main():
    prepare()
    failures = []

    # BLOCKS AND FIT
    measured = blocks.measure_blocks(os.path.join(RUN_DIR, "blocks"), HEADER, NETLIST, VDD)
    with open(os.path.join(RUN_DIR, "measured.json"), "w") as handle:
        json.dump(measured, handle, indent=1)
    params = fit.fit(measured, f"model/blocks.py measure_blocks at {measured['corner']}, model bench")
    with open(os.path.join(RUN_DIR, "params.json"), "w") as handle:
        json.dump(params, handle, indent=1)
    print(f"blocks_cpu_min = {cpu_seconds() / 60:.2f}")

    if SWEEP == "release":
        failures = release_sweep(params)
        for line in failures:
            print(f"model bench: {line}", file=sys.stderr)
        return 1 if failures else 0
    if SWEEP:
        raise ValueError(f"unknown sweep {SWEEP!r}")

    # COLD STARTS
    # The band 0 case is run only when the lowest reference has not already ended in band 0.
    references = {reference_name(f): f for f in REFERENCES}
    starts = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {name: pool.submit(start_from_reset, params, f, name) for name, f in references.items()}
        lowest = reference_name(min(REFERENCES))
        starts[lowest] = jobs[lowest].result()
        band0 = band0_reference(params)
        if starts[lowest][0]["band"] == 0:
            band0_name = lowest
        else:
            band0_name = "band0"
            references[band0_name] = band0
            jobs[band0_name] = pool.submit(start_from_reset, params, band0, band0_name)
        for name, job in jobs.items():
            starts[name] = job.result()
    print(f"band0_in_lowest_reference = {int(band0_name == lowest)}")
    print(f"band0_ref_mhz = {references[band0_name] / 1e6:.4f}")
    if starts[band0_name][0]["band"] != 0:
        failures.append(f"the band 0 case at {references[band0_name] / 1e6:.4f} MHz ended in band "
                        f"{starts[band0_name][0]['band']}")

    # LOOP AT EACH LOCK POINT
    loops, figures, lock_times = {}, {}, {}
    for name, f_ref in references.items():
        found, run = starts[name]
        band, trim = found["band"], found["trim"]
        vctrl = fit.control_voltage(params, band, N * f_ref)
        kvco = fit.kvco(params, band, vctrl)
        loop = loopgain.from_loop(measured, band, trim, f_ref, kvco=kvco)
        loops[name] = loop
        fc, pm = loopgain.crossover(loop)
        figures[name] = (fc, pm, loopgain.closed_loop_3db(loop))
        print(f"{name}_band = {band}")
        print(f"{name}_trim = {trim}")
        print(f"{name}_vctrl_v = {vctrl:.4f}")
        print(f"{name}_kvco_mhz_per_v = {kvco / 1e6:.2f}")
        print(f"{name}_fc_mhz = {fc / 1e6:.4f}")
        print(f"{name}_pm_deg = {pm:.2f}")
        print(f"{name}_bw3db_mhz = {figures[name][2] / 1e6:.4f}")
        try:
            acquired = acquisition(run, VDD, found["release_s"], found["loop_release_s"])
        except ValueError as error:
            failures.append(f"{name}: {error}")
            continue
        lock_times[name] = acquired["lock_time_s"]
        print(f"{name}_lock_time_us = {acquired['lock_time_s'] * 1e6:.3f}")
        print(f"{name}_first_pulse_ps = {abs(acquired['first_pulse_s']) * 1e12:.1f}")
        print(f"{name}_first_pulse_up = {int(acquired['first_pulse_s'] > 0)}")

    # SMALL-SIGNAL CHECK
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {name: pool.submit(small_signal_figures, params, name, references[name], starts[name][0]["band"],
                                  starts[name][0]["trim"]) for name in references}
        for name, job in jobs.items():
            fc, pm, _ = figures[name]
            fc_model, pm_model = job.result()
            gap_fc, gap_pm = abs(fc_model - fc) / fc, abs(pm_model - pm)
            print(f"{name}_model_fc_mhz = {fc_model / 1e6:.4f}")
            print(f"{name}_model_pm_deg = {pm_model:.2f}")
            print(f"{name}_fc_gap_pct = {100 * gap_fc:.2f}")
            print(f"{name}_pm_gap_deg = {gap_pm:.2f}")
            if gap_fc > FC_TOLERANCE or gap_pm > PM_TOLERANCE:
                failures.append(f"{name}: the loop gives {fc / 1e6:.3f} MHz and {pm:.1f} deg, the model's "
                                f"small-signal run {fc_model / 1e6:.3f} MHz and {pm_model:.1f} deg")

    # NOISE AND AREA
    noise_loop = loops[reference_name(NOMINAL)]
    budget = noise.noise_budget(os.path.join(RUN_DIR, "noise"), HEADER, NETLIST, VDD, noise_loop, measured)
    ratios = area.area_ratios(noise_loop.b)

    # FIGURES
    # The rows cover the three references. The band 0 case joins the lock time only inside the reference range.
    ranged = [figures[reference_name(f)] for f in REFERENCES]
    print(f"bw_min_mhz = {min(fc for fc, _, _ in ranged) / 1e6:.4f}")
    print(f"bw_max_mhz = {max(fc for fc, _, _ in ranged) / 1e6:.4f}")
    print(f"pm_min_deg = {min(pm for _, pm, _ in ranged):.2f}")
    print(f"bw3db_max_mhz = {max(f3db for _, _, f3db in ranged) / 1e6:.4f}")
    counted = [name for name, f in references.items() if min(REFERENCES) <= f <= max(REFERENCES)]
    if all(name in lock_times for name in counted):
        print(f"lock_time_us = {max(lock_times[name] for name in counted) * 1e6:.3f}")
    print(f"jitter_ps = {budget['jitter_ps']:.4f}")
    print(f"filter_area_ratio = {ratios['filter_area_ratio']:.4f}")
    print(f"filter_area_ratio_same_current = {ratios['filter_area_ratio_same_current']:.4f}")
    print(f"cpu_min = {cpu_seconds() / 60:.2f}")

    for line in failures:
        print(f"model bench: {line}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"model bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
