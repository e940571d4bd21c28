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
from benches import block_figures as blocks, noise_sources as noise  # noqa: E402
from model import area, fit, loopgain, macro  # noqa: E402

REFERENCES = (121.9e6, 125e6, 128.1e6)
NOMINAL = 125e6
N = 32
WORKERS = 2

# Cold starts
# A run covers the 45 us row at the nominal reference with a little room to see the phase settle after
# lock, and is stretched for a slower reference, because the search windows are counted in its cycles.
STOP = 47e-6

# A run ends once lock has stayed high for about 2 us (an RC of 0.5 us on lock reaching 98% of vdd), since
# the model has no noise and a loop that has settled does not leave lock later. In lock the model takes
# three to four times the time points of the search. The phase error settles within 0.8 us of lock at
# every corner.
LOCK_HOLD_TAU = 0.5e-6
LOCK_HOLD_LEVEL = 0.98
SAVES = {"rst_n": "rst_n", "xmodel.hold_r": "hold", "lock": "lock", "cal_fail": "cal_fail",
         "band3": "band3", "band2": "band2", "band1": "band1", "band0": "band0",
         "trim2": "trim2", "trim1": "trim1", "trim0": "trim0",
         "xmodel.up": "up", "xmodel.dn": "dn"}

# Release-phase sweep, a make target
SWEEP = os.environ.get("SWAVELO_MODEL_SWEEP", "")
SWEEP_PHASES = 8
SWEEP_WORKERS = 3
# The prescaler runs through reset, so the first tap32 edge comes 0 to 1 of its periods late. The
# error grows with the phase, so the sweep takes both ends and the cold starts the late one.
PRESCALER_PHASES = (0.0, 1.0)
PRESCALER_WORST = 1.0
SWEEP_OFFSET = 0.7
BAND_OVERRIDE = 2
CTRL = 0
CTRL_OVERRIDE_START = 0x12

# Agreement with the model's small-signal run
# The loop gain takes the detector's sampling as half a period of delay, which costs about 2 degrees more
# margin than the sampled response of the model shows.
SMALL_SIGNAL_FREQUENCIES = np.geomspace(1e5, 3e7, 301)
SMALL_SIGNAL_LENGTH = 2e-6   # the response is within 0.6% of its end by then
FC_TOLERANCE = 0.05
PM_TOLERANCE = 4.0


# RUNS

def reference_name(f_ref):
    return f"ref_{f_ref / 1e6:.1f}".replace(".", "_")


def band0_params(params, f_ref):
    """Parameters with every band's curve scaled by one factor, so that band 0 runs at N f_ref at VCM."""
    factor = N * f_ref / fit.frequency(params, 0, params["vcm_v"])
    shifted = json.loads(json.dumps(params))
    shifted["vco"]["coefficients"] = {band: [factor * c for c in coefficients]
                                      for band, coefficients in params["vco"]["coefficients"].items()}
    return shifted, factor


def prescaled(params, phase):
    """Parameters whose divider releases its first edge PHASE of a prescaler period late."""
    late = json.loads(json.dumps(params))
    late["divider"]["prescaler_phase"] = phase
    return late


def held_lock_stop(deck, vdd):
    """Deck that stops once lock has been held, with an RC watch on the lock pin."""
    watch = (f"* LOCK WATCH\nrlockheld lock lockheld {LOCK_HOLD_TAU / 1e-12:.6g}\n"
             "clockheld lockheld 0 1p\n")
    anchors = (("* LOADS\n", watch + "* LOADS\n"),
               (".save ", ".save v(lockheld) "),
               ("set xtrtol=7\n", f"set xtrtol=7\nstop when v(lockheld) > {LOCK_HOLD_LEVEL * vdd:.4f}\n"))
    for anchor, replacement in anchors:
        if deck.count(anchor) != 1:
            raise ValueError(f"the cold-start deck does not hold {anchor.strip()!r} exactly once")
        deck = deck.replace(anchor, replacement)
    return deck


def start_from_reset(params, f_ref, name, held_stop=True, **options):
    run_dir = os.path.join(RUN_DIR, name)
    stop = STOP * max(1.0, NOMINAL / f_ref)
    deck = macro.macro_deck(params, run_dir, {"f_hz": f_ref}, stop=stop, saves=list(SAVES),
                            title=f"model bench, cold start at {f_ref / 1e6:.4f} MHz", **options)
    if held_stop:
        deck = held_lock_stop(deck, params["vdd"])
    data = macro.run(deck, run_dir, name)
    run = {"time": data["time"]}
    run.update({label: data[node] for node, label in SAVES.items()})
    return calibration(run, VDD), run


def small_signal_figures(params, name, f_ref, band, trim):
    """Crossover and phase margin of the model itself, from its response to a small reference step."""
    result = macro.small_signal(params, os.path.join(RUN_DIR, name + "_small"), f_ref=f_ref, trim=trim, band=band,
                                length=SMALL_SIGNAL_LENGTH)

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
    points = [(k, prescaler) for prescaler in PRESCALER_PHASES for k in range(SWEEP_PHASES)]
    names = [f"phase_{k}_prescaler_{prescaler:.2f}".replace(".", "_") for k, prescaler in points]
    with ThreadPoolExecutor(SWEEP_WORKERS) as pool:
        jobs = [pool.submit(start_from_reset, prescaled(params, prescaler), f_ref, name, held_stop=False,
                            registers=registers, reset_release=macro.RESET_RELEASE + k / (SWEEP_PHASES * f_ref))
                for (k, prescaler), name in zip(points, names)]
        starts = [job.result() for job in jobs]

    failures, times, pulses = [], [], []
    for name, (found, run) in zip(names, starts):
        print(f"{name}_band = {found['band']}")
        print(f"{name}_trim = {found['trim']}")
        try:
            acquired = acquisition(run, VDD, found["release_s"], found["loop_release_s"])
        except ValueError as error:
            failures.append(f"{name}: {error}")
            continue
        times.append((acquired["lock_time_s"], name))
        pulses.append((acquired["first_pulse_s"], name))
        print(f"{name}_lock_time_us = {acquired['lock_time_s'] * 1e6:.3f}")
        print(f"{name}_acquisition_us = {(acquired['lock_s'] - found['loop_release_s']) * 1e6:.3f}")
        print(f"{name}_first_pulse_ps = {abs(acquired['first_pulse_s']) * 1e12:.1f}")
        print(f"{name}_first_pulse_up = {int(acquired['first_pulse_s'] > 0)}")
        if found["band"] != band:
            failures.append(f"{name} locked in band {found['band']}, not the overridden band {band}")
    if times:
        worst, name = max(times)
        print(f"sweep_lock_time_max_us = {worst * 1e6:.3f}")
        print(f"sweep lock time is longest at {name}", file=sys.stderr)
    if pulses:
        widest, name = max((abs(pulse), name) for pulse, name in pulses)
        print(f"sweep_first_pulse_max_ps = {widest * 1e12:.1f}")
        print(f"sweep_first_pulse_up_runs = {sum(pulse > 0 for pulse, _ in pulses)}")
        print(f"sweep first comparison is widest at {name}", file=sys.stderr)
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
    params = fit.fit(measured, f"benches/block_figures.py measure_blocks at {measured['corner']}, model bench")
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
    # The band 0 case runs at the lowest reference with every band's curve scaled by one factor, so that
    # the search ends in band 0 there.
    late = prescaled(params, PRESCALER_WORST)
    cases = {reference_name(f): (late, f) for f in REFERENCES}
    shifted, factor = band0_params(late, min(REFERENCES))
    cases["band0"] = (shifted, min(REFERENCES))
    print(f"band0_curve_factor = {factor:.5f}")
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {name: pool.submit(start_from_reset, case, f, name) for name, (case, f) in cases.items()}
        starts = {name: job.result() for name, job in jobs.items()}
    print(f"cpu_after_cold_starts_min = {cpu_seconds() / 60:.2f}")
    if starts["band0"][0]["band"] != 0:
        failures.append(f"the band 0 case ended in band {starts['band0'][0]['band']}")

    # LOOP AT EACH LOCK POINT
    # The rows take Kvco from the measured points (0.1 V apart near VCM) at the lock point. The
    # small-signal check compares the model with the loop gain at the model's own Kvco.
    loops, model_loops, figures, lock_times = {}, {}, {}, {}
    for name, (case, f_ref) in cases.items():
        found, run = starts[name]
        band, trim = found["band"], found["trim"]
        vctrl = fit.control_voltage(case, band, N * f_ref)
        kvco_model = fit.kvco(case, band, vctrl)
        if name == "band0":
            kvco = kvco_model
        else:
            _, kvco = loopgain.lock_point(measured, band, f_ref)
        loop = loopgain.from_loop(measured, band, trim, f_ref, kvco=kvco)
        loops[name] = loop
        model_loops[name] = loopgain.from_loop(measured, band, trim, f_ref, kvco=kvco_model)
        fc, pm = loopgain.crossover(loop)
        figures[name] = (fc, pm, loopgain.closed_loop_3db(loop))
        print(f"{name}_band = {band}")
        print(f"{name}_trim = {trim}")
        print(f"{name}_vctrl_v = {vctrl:.4f}")
        print(f"{name}_kvco_mhz_per_v = {kvco / 1e6:.2f}")
        print(f"{name}_model_kvco_mhz_per_v = {kvco_model / 1e6:.2f}")
        print(f"{name}_fc_mhz = {fc / 1e6:.4f}")
        print(f"{name}_pm_deg = {pm:.2f}")
        print(f"{name}_bw3db_mhz = {figures[name][2] / 1e6:.4f}")
        print(f"{name}_run_end_us = {run['time'][-1] * 1e6:.3f}")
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
    # One check at each reference. The band 0 case runs the same model on scaled curves.
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {name: pool.submit(small_signal_figures, params, name, f_ref, starts[name][0]["band"],
                                  starts[name][0]["trim"]) for name, f_ref in
                ((reference_name(f), f) for f in REFERENCES)}
        for name, job in jobs.items():
            fc, pm = loopgain.crossover(model_loops[name])
            fc_model, pm_model = job.result()
            gap_fc, gap_pm = abs(fc_model - fc) / fc, abs(pm_model - pm)
            print(f"{name}_model_fc_mhz = {fc_model / 1e6:.4f}")
            print(f"{name}_model_pm_deg = {pm_model:.2f}")
            print(f"{name}_fc_gap_pct = {100 * gap_fc:.2f}")
            print(f"{name}_pm_gap_deg = {gap_pm:.2f}")
            if gap_fc > FC_TOLERANCE or gap_pm > PM_TOLERANCE:
                failures.append(f"{name}: the loop gives {fc / 1e6:.3f} MHz and {pm:.1f} deg, the model's "
                                f"small-signal run {fc_model / 1e6:.3f} MHz and {pm_model:.1f} deg")
    print(f"cpu_after_small_signal_min = {cpu_seconds() / 60:.2f}")

    # NOISE AND AREA
    noise_loop = loops[reference_name(NOMINAL)]
    budget = noise.noise_budget(os.path.join(RUN_DIR, "noise"), HEADER, NETLIST, VDD, noise_loop, measured)
    ratios = area.area_ratios(noise_loop.b)

    # FIGURES
    # The bandwidth and margin rows cover the three references, and the lock time also the band 0 case.
    ranged = [figures[reference_name(f)] for f in REFERENCES]
    print(f"bw_min_mhz = {min(fc for fc, _, _ in ranged) / 1e6:.4f}")
    print(f"bw_max_mhz = {max(fc for fc, _, _ in ranged) / 1e6:.4f}")
    print(f"pm_min_deg = {min(pm for _, pm, _ in ranged):.2f}")
    print(f"bw3db_max_mhz = {max(f3db for _, _, f3db in ranged) / 1e6:.4f}")
    if all(name in lock_times for name in cases):
        print(f"lock_time_us = {max(lock_times.values()) * 1e6:.3f}")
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
