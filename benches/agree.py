import copy
import json
import os
import resource
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
sys.path.insert(0, os.path.join(os.getcwd(), "model"))
import fit  # noqa: E402
import loop  # noqa: E402
import macro  # noqa: E402
import block_figures as blocks  # noqa: E402
from ngspice import HEADER, NETLIST, RUN_DIR, VDD, cpu_seconds, prepare, simulate  # noqa: E402
from measure import edges, phase, step, wave  # noqa: E402

T_REF = loop.T_REF
N = loop.N
STEP_DELAY = 0.25e-9
RAMP = 60e-12
LEAD_CYCLES = 24
COMPARED = float(os.environ.get("SWAVELO_AGREE_US", "0.8")) * 1e-6
STATE_WINDOW = 2e-9
WORKERS = 2

# A whole-transistor step run does not fit CI's time at any corner, so the step run
# takes the loop bench's phase-domain tank and divider, fitted at the corner.
WHOLE_CORNERS = ()
CORNER = os.environ["SIGNOFF_CORNER"]

MODEL_LEAD = 10
MODEL_FIRST = 2e-9
PRESET_ERROR = 5e6
BANDS = 16
TRIMS = 8

SAVES = "v(xdut.ref) v(tap32) v(xdut.vctrl) v(xdut.main) v(xdut.xfilter.out) v(xdut.aux) v(xdut.vcm)"
COLUMNS = ["time", "ref", "fb", "vctrl", "main", "out", "aux", "vcm"]

State = namedtuple("State", "vctrl main out aux vcm error slope f_vco")
Preset = namedtuple("Preset", "band trim state first_error")


# REFERENCE WITH THE PHASE STEP

def reference_edges(first, count, step_index, delay=STEP_DELAY):
    return first + T_REF * np.arange(count) + np.where(np.arange(count) >= step_index, delay, 0.0)


def reference_pwl(rises):
    """PWL text of a 50% reference with 60 ps edges rising at the given times."""
    points = ["0 0"]
    for rise in rises:
        fall = rise + T_REF / 2
        points += [f"{rise:.6e} 0", f"{rise + RAMP:.6e} {VDD}", f"{fall:.6e} {VDD}", f"{fall + RAMP:.6e} 0"]
    lines = [" ".join(points[i:i + 8]) for i in range(0, len(points), 8)]
    return "pwl(" + "\n+ ".join(lines) + ")"


# TRANSISTOR TOP

def transistor_step(top, first, step_index, stop, stand_ins=None):
    """The top preset in lock, with the reference 0.25 ns later from edge step_index on.

    stand_ins (the loop bench's phase-domain fit) selects its phase-domain tank
    and divider in place of the transistor ones.
    """
    count = int(np.ceil((stop - first) / T_REF)) + 1
    reference = reference_pwl(reference_edges(first, count, step_index))
    if stand_ins is None:
        tank = loop.TANK_START.format(tank_cm=top.tank_cm, vdd=VDD, vdd_low=VDD - 0.5)
        params, step_size, print_step, osdi = "", loop.STEP, loop.STEP, ""
    else:
        # The guards place the buffered reference edges before and after the step.
        window = 1.2 * loop.PHASE_STEP
        step_edge = first + step_index * T_REF + STEP_DELAY
        tank = loop.REFERENCE_GUARD.format(first=first + RAMP / 2, period=T_REF, delay=stand_ins.delay,
                                           window=window)
        tank += loop.REFERENCE_GUARD.format(first=step_edge + RAMP / 2, period=T_REF, delay=stand_ins.delay,
                                            window=window).replace("reference_guard_card", "reference_guard_after") \
            .replace("nguard ", "nguard_after ")
        params = loop.phase_params(stand_ins, window)
        step_size, print_step = loop.PHASE_STEP, loop.PHASE_PRINT
        osdi = "\n".join(f"pre_osdi {os.path.join(RUN_DIR, model)}.osdi" for model in loop.PHASE_MODELS)
    name = "transistor_step"
    data = name + ".txt"
    text = loop.TOP_DECK.format(
        title="the top under a 0.25 ns reference step, for the agree bench", common=loop.common(stand_ins is not None),
        params=params, vdd=VDD, hold_end=100e-12, hold_fall=150e-12, hold_after=0.0, t_release=loop.T_RELEASE,
        release_fall=loop.T_RELEASE + 50e-12, band_sources=loop.band_sources(top.band),
        trim_sources=loop.trim_sources(top.trim), reference=reference, vcm=loop.VCM, vctrl=top.vctrl,
        tank_start=tank, osdi=osdi, saves=SAVES, step=step_size, print_step=print_step, stop=stop, data=data,
        dut=loop.DUT)
    simulate(name, text)
    cpu = cpu_seconds(name)
    columns = wave.read_wrdata(os.path.join(RUN_DIR, data))
    if len(columns) != len(COLUMNS):
        raise RuntimeError(f"{data} holds {len(columns)} columns, {len(COLUMNS)} were saved")
    return dict(zip(COLUMNS, columns)), cpu


def errors_of(run, since):
    time = run["time"]
    ref_edges = edges.crossings(time, run["ref"], VDD / 2, "rise")
    fb_edges = edges.crossings(time, run["fb"], VDD / 2, "rise")
    return phase.phase_errors(ref_edges, fb_edges[fb_edges > since])


def state_at(run, times, errors, moment):
    """Filter nodes around a quiet moment between detector pulses, and the error and its slope there."""
    time = run["time"]
    if moment - STATE_WINDOW / 2 < time[0] or moment + STATE_WINDOW / 2 > time[-1]:
        raise RuntimeError(f"the run does not cover {moment * 1e9:.1f} ns, where the filter state is read")

    # The phase-domain runs take steps of up to 1 ns between edges, so the nodes are
    # read on an even grid through the window rather than at the simulator's points.
    grid = np.linspace(moment - STATE_WINDOW / 2, moment + STATE_WINDOW / 2, 21)
    mean = {name: float(np.mean(np.interp(grid, time, run[name]))) for name in ("vctrl", "main", "out", "aux", "vcm")}
    error, slope = step.error_before(times, errors, moment)
    return State(error=error, slope=slope, f_vco=N / T_REF / (1 + slope), **mean)


# MODEL AT THE LOCK POINT

def lock_point_params(band, trim):
    """Model parameters from block runs at this corner, for one band and one trim code."""
    measured = blocks.measure_blocks(os.path.join(RUN_DIR, "blocks"), HEADER, NETLIST, VDD, bands=[band],
                                     trims=[trim])

    # The preset run never leaves this band and trim code, so the fit's full
    # tables are filled with copies of the one measured.
    tuning = dict(measured["tuning"])
    tuning["bands"] = {str(other): tuning["bands"][str(band)] for other in range(BANDS)}
    pump = dict(measured["pump"])
    index = list(pump["trim_codes"]).index(trim)
    pump["main_a"] = [pump["main_a"][index]] * TRIMS
    pump["aux_a"] = [pump["aux_a"][index]] * TRIMS
    measured.update(tuning=tuning, pump=pump)
    return fit.fit(measured, source=f"benches/block_figures.py at {measured['corner']}, band {band} and trim code {trim}")


def anchored(params, band, state, preset_error=0.0):
    """Parameters whose band runs at the transistor's frequency at its control voltage.

    preset_error is added to the band's curve before the anchor is taken, as a
    tuning fit that is that far off at the lock point would be.
    """
    shifted = copy.deepcopy(params)
    coefficients = shifted["vco"]["coefficients"][str(band)]
    coefficients[0] += preset_error
    coefficients[0] += state.f_vco - fit.frequency(shifted, band, state.vctrl)
    return shifted


def model_errors(params, preset, name, stop, preset_error=0.0):
    """Phase errors of the model started from the transistor state, with the reference step at MODEL_LEAD."""
    run_dir = os.path.join(RUN_DIR, "model")
    state = preset.state
    delay = params["refbuf"]["delay_s"]
    step_time = MODEL_FIRST + MODEL_LEAD * T_REF
    reference = {"f_hz": 1 / T_REF, "first_edge_s": MODEL_FIRST, "step_s": STEP_DELAY,
                 "step_time_s": step_time - T_REF / 4}
    start = {"band": preset.band, "trim": preset.trim, "vctrl_v": state.vctrl,
             "integrator_v": state.out - state.main, "aux_v": params["vcm_v"] + state.aux - state.vcm,
             "first_edge_s": MODEL_FIRST + delay + preset.first_error}
    deck = macro.macro_deck(anchored(params, preset.band, state, preset_error), run_dir, reference, stop=stop,
                            saves=("ref_in", "tap32"), preset=start, title=f"agree bench, model run {name}")
    data = macro.run(deck, run_dir, name)
    time = data["time"]
    ref_edges = edges.crossings(time, data["ref_in"], VDD / 2, "rise") + delay
    fb_edges = edges.crossings(time, data["tap32"], VDD / 2, "rise")
    times, errors = phase.phase_errors(ref_edges, fb_edges)
    return times, errors, step_time, float(data["cpu_s"])


def model_response(params, preset, name, preset_error=0.0):
    """The model's step response, started from the transistor state and error."""
    stop = MODEL_FIRST + MODEL_LEAD * T_REF + COMPARED + 1.5 * T_REF
    times, errors, step_time, cpu = model_errors(params, preset, name, stop, preset_error)
    np.savetxt(os.path.join(RUN_DIR, f"phase_{name}.csv"), np.column_stack([times, errors]),
               delimiter=",", header="time_s,error_s", comments="")
    return step.response(times, errors, step_time), cpu


# MAIN

def main():
    prepare()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        top, slope = loop.choose_preset(pool)
    print(f"band_preset = {top.band}")
    print(f"trim_preset = {top.trim}")
    print(f"vctrl_preset_v = {top.vctrl:.4f}")
    print(f"kvco_mhz_per_v = {slope / 1e6:.2f}")

    delay = loop.reference_delay()
    feedback, clock = loop.alignment(top)
    first = feedback.time - delay
    step_time = first + LEAD_CYCLES * T_REF
    stop = step_time + COMPARED + T_REF
    stand_ins = None
    if CORNER not in WHOLE_CORNERS:
        loop.compile_models()
        stand_ins = loop.phase_fit(top, slope, feedback, clock, delay)
    print(f"first reference edge {first * 1e9:.4f} ns, step at {step_time * 1e9:.4f} ns, "
          f"{'transistor' if stand_ins is None else 'phase-domain'} tank and divider", file=sys.stderr)

    # Transistor step run beside the block runs of the model, one core each
    blocks.WORKERS = 1
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        transistor = pool.submit(transistor_step, top, first, LEAD_CYCLES, stop, stand_ins)
        measured = pool.submit(lock_point_params, top.band, top.trim)
        run, cpu = transistor.result()
        params = measured.result()
    print(f"transistor_cpu_min = {cpu / 60:.2f}")
    with open(os.path.join(RUN_DIR, "model_params.json"), "w") as handle:
        json.dump(params, handle, indent=1)

    times, errors = errors_of(run, loop.T_RELEASE)
    np.savetxt(os.path.join(RUN_DIR, "phase_transistor.csv"), np.column_stack([times, errors]),
               delimiter=",", header="time_s,error_s", comments="")
    before = state_at(run, times, errors, step_time - T_REF / 2)
    print("state before the step: " + ", ".join(f"{name} {value:.6g}" for name, value in before._asdict().items()),
          file=sys.stderr)
    transistor_response = step.response(times, errors, step_time)

    # Model started one lead before the step
    start_edge = first + (LEAD_CYCLES - MODEL_LEAD) * T_REF + RAMP / 2
    moment = start_edge - MODEL_FIRST
    paired = np.argmin(np.abs(times - start_edge))
    preset = Preset(top.band, top.trim, state_at(run, times, errors, moment), float(errors[paired]))
    # Both model runs share one folder, so the Verilog-A is compiled once before they start.
    macro.osdi(os.path.join(RUN_DIR, "model"))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        nominal = pool.submit(model_response, params, preset, "model_step")
        shifted = pool.submit(model_response, params, preset, "model_preset_error", PRESET_ERROR)
        (model, model_cpu), (shifted_model, shifted_cpu) = nominal.result(), shifted.result()
    print(f"model_cpu_min = {(model_cpu + shifted_cpu) / 60:.2f}")

    np.savetxt(os.path.join(RUN_DIR, "responses.csv"),
               np.column_stack([transistor_response[0], transistor_response[1]]),
               delimiter=",", header="time_since_step_s,transistor_s", comments="")
    figure = step.step_error_pct(transistor_response, model, COMPARED)
    shifted_figure = step.step_error_pct(transistor_response, shifted_model, COMPARED)
    print(f"step_error_pct = {figure:.3f}")
    print(f"preset_shift_pts = {abs(shifted_figure - figure):.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU of every ngspice run of the bench: {(usage.ru_utime + usage.ru_stime) / 60:.1f} min", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, macro.ModelError, fit.FitError) as error:
        print(f"agree bench failed: {error}", file=sys.stderr)
        sys.exit(1)
