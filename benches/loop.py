import json
import os
import re
import resource
import subprocess
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
from ngspice import HEADER, NETLIST, ROOT, RUN_DIR, VDD, compile_verilog_a, metered_top, prepare  # noqa: E402
# benches.ngspice puts model/ on the path, where fit.py is found without the model package,
# which benches/model.py shadows here.
import fit as model_fit  # noqa: E402
from oscillator_deck import Calibration, tune  # noqa: E402
from measure import edges, frequency, lock, phase, settling, wave  # noqa: E402

VCM = VDD / 2

F_REF = 125e6
T_REF = 1 / F_REF
N = 32
F_TARGET = N * F_REF
KVCO_NOMINAL = 150e6
TRIM_NOMINAL = 4
TRIM_STEP = 1.104
LAST_CYCLES = 32
SETTLE_TOLERANCE = 50e-12

# Whole-transistor lock runs take 25 to 45 minutes of CPU each, more than CI can give,
# so by default the settling runs take the phase-domain oscillator and divider of
# benches/scaffold/phase. The divider counts the tank's phase up to div16 and clocks the
# transistor /32 and /64 stages and tap32 driver with it, so the detector sees the
# transistor tap32 edge. SWAVELO_WHOLE_LOCK=1 selects the lock runs instead.
WHOLE_LOCK = os.environ.get("SWAVELO_WHOLE_LOCK", "") == "1"

# Tuning runs
TUNE_MEASURE = 5e-9
TOP_TUNE_STOP = 30e-9
TOP_TUNE_MEASURE = 15e-9
TUNE_DELTA = 0.1
BAND_GUESS = 8

# Lock runs
T_RELEASE = 10e-9
LOCK_LENGTH = float(os.environ.get("SWAVELO_LOCK_US", "1.6")) * 1e-6
SETTLE_CYCLES = int(os.environ.get("SWAVELO_SETTLE_CYCLES", "288"))
STEP = 10e-12
PHASE_STEP = 1e-9
PHASE_PRINT = 20e-12
MID_EDGE = 30e-12  # half the reference source's rise
ALIGN_RUN = 10e-9
HOLD_WINDOW = 40e-9
HOLD_RELEASE = 4e-9  # the tank is at full swing 2 ns after the kick
POWER_WINDOW = 200e-9
DUTY_WINDOW = 100e-9
# Three runs go side by side. More would load the machine past its cores while signoff
# runs other benches, which costs CPU time in every run.
WORKERS = 3

# Release starts
# The release sweep of the model puts the reference 0.7 band step from the band at VCM, the
# farthest that its search leaves the tank from the target.
RELEASE_OFFSET_STEPS = 0.7

# Short runs in lock
ADVANCE = 200e-12
SHORT_CYCLES = 10

# Open-loop runs for the lock point
OPEN_ERROR = 20e-12
OPEN_CYCLES = 14
OPEN_SKIP = 6  # cycles for aux to settle through R1 C1 before the window

COMMON = """.include {header}
{stand_ins}
.include {netlist}
{parents}
.options method=trap klu
"""

REFERENCE_GUARD = """* REFERENCE EDGE GUARD
.model reference_guard_card phase_reference_guard first={first:.6e} period={period:.6e} delay={delay:.6e} window={window:.3e}
nguard 0 reference_guard_card
"""

TOP_DECK = """loop bench, {title}
{common}
{params}
vdd vdd 0 {vdd}
vpd pdsrc 0 0
rpd pdsrc pd 200
vhold holdsrc 0 pwl(0 {vdd} {hold_end} {vdd} {hold_fall} {hold_after})
rhold holdsrc hold 200
vdivrst divrstsrc 0 pwl(0 {vdd} {t_release} {vdd} {release_fall} 0)
rdivrst divrstsrc div_rst 200
{band_sources}
{trim_sources}
vsel1 sel1 0 0
vsel0 sel0 0 0
ven out_en 0 {vdd}

* REFERENCE THROUGH 50 OHM
vref refsrc 0 {reference}
rref refsrc ref_in 50

{dut}
cload clk_out 0 100f

* PRESET
* Hold is high only at the operating point and for the first 100 ps, which resets
* the detector and barely touches the preset charge on C2.
.ic v(xdut.main)={vcm:.4f} v(xdut.aux)={vcm:.4f} v(xdut.xfilter.out)={vctrl:.4f} v(xdut.vctrl)={vctrl:.4f}
{tank_start}

.control
{osdi}
set wr_singlescale
save {saves}
tran {print_step} {stop} 0 {step}
wrdata {data} {saves}
.endc
.end
"""

TANK_START = """* START-UP KICK
ikick xdut.tankp xdut.tankn pulse(0 1m 10p 10p 10p 100p 1)
.ic v(xdut.tankp)={tank_cm:.4f} v(xdut.tankn)={tank_cm:.4f}
* The prescaler latches need a defined start, or they can sit at their metastable point.
.ic v(xdut.xdiv.xscl.mp)={vdd} v(xdut.xdiv.xscl.mn)={vdd_low:.3f} v(xdut.xdiv.xscl.sp)={vdd_low:.3f} v(xdut.xdiv.xscl.sn)={vdd}
"""

# Step at 15 ps for 1.2 ns after each reference edge at the detector, where the pump pulses end.
# Left to the truncation error control, the pulse charge moved with the time points, and the
# settling runs stalled for hundreds of ns on false plateaus.
PULSE_GUARD = """.model {name} phase_reference_guard first={first:.6e} period={period:.6e} delay={delay:.6e} window={window:.3e} before=1p after={after:.4e} step=15p
n{name} 0 {name}
"""
PULSE_AFTER = 1.2e-9
PULSE_MARGIN = 150e-12
PULSE_TAIL = 0.6e-9  # from the later edge to the pulse end and the pumps settled
START_CYCLES = 120  # past the 50 ps settling point at every corner

PHASE_PARAMS = """* PHASE-DOMAIN OSCILLATOR AND DIVIDER, FITTED AT THIS CORNER
.param phase_f0={f0:.6e} phase_kvco={kvco:.6e} phase_vlock={vlock:.5f} phase_cvar={cvar:.4e}
.param phase_count0={count0:.9f} phase_edge={edge:.4f} phase_window={window:.3e}
.param phase_before={before:.4e} phase_after={after:.4e} phase_fine={fine:.4e} phase_coarse={coarse:.4e}
"""

# Divider edge guard: from DIV16_REACH div16 rises ahead of each div16 mid-edge to the tap32 edge
# it makes plus TAP32_REACH tap32 rises, at a sixth of the tap32 rise around the edges that make
# tap32 rise and at the whole tap32 rise around the others.
DIV16_REACH = 1.5
TAP32_REACH = 2.0
FINE_POINTS = 6
COARSE_POINTS = 1

PHASE_MODELS = ("divider", "reference_guard")


def pulse_guards(guards, pulse_end=None, start_error=0.0):
    """Pump pulse guard cards, cut after the start cycles to the pulse in lock when pulse_end is given.

    start_error, the feedback's lag at the first comparison, widens the window of the start cycles.
    """
    text = "* PUMP PULSE GUARD\n"
    if pulse_end is None:
        return text + PULSE_GUARD.format(name="pulse_guard", after=PULSE_AFTER, **guards)

    # The start pulses end up to the start error later than in lock, so each start cycle keeps the
    # wide window through a card of its own, which a period of 1 s fires only once.
    after = max(PULSE_AFTER, start_error + PULSE_TAIL)
    for cycle in range(-1, START_CYCLES):
        start = dict(guards, first=guards["first"] + cycle * T_REF, period=1.0)
        text += PULSE_GUARD.format(name=f"pulse_start{cycle + 1}", after=after, **start)
    late = dict(guards, first=guards["first"] + START_CYCLES * T_REF)
    return text + PULSE_GUARD.format(name="pulse_guard", after=min(PULSE_AFTER, pulse_end + PULSE_MARGIN), **late)


def band_sources(band):
    return "\n".join(f"vband{bit} band{bit} 0 {VDD if (band >> bit) & 1 else 0}" for bit in range(4))


def trim_sources(code):
    return "\n".join(f"vtrim{bit} trim{bit} 0 {VDD if (code >> bit) & 1 else 0}" for bit in range(3))


def common(phase_domain=False):
    """Includes of a top deck, with the phase-domain stand-ins in place of the tank and divider."""
    if phase_domain:
        # ngspice keeps the first definition of a subcircuit, so the stand-ins come
        # before the netlist and its transistor outbuf is ignored.
        folder = os.path.join(ROOT, "benches", "scaffold", "phase")
        stand_ins = "\n".join(f".include {folder}/{name}.spice"
                              for name in ("oscillator", "divider_guarded", "outbuf"))
        parents = ["loop_filter", "divider_output", "swavelo_analog"]
    else:
        stand_ins = ""
        parents = ["loop_filter", "oscillator", "divider_output", "divider", "swavelo_analog"]
    return COMMON.format(header=HEADER, netlist=NETLIST, stand_ins=stand_ins,
                         parents="\n".join(f".include {ROOT}/blocks/{name}.spice" for name in parents))


CPU_SECONDS = {}


def simulate(name, text):
    """Run NAME.sp in the run folder, keep its CPU time, and return its log; any error fails."""
    path = os.path.join(RUN_DIR, name + ".sp")
    log = os.path.join(RUN_DIR, name + ".log")
    with open(path, "w") as handle:
        handle.write(text)
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", path], cwd=RUN_DIR, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    CPU_SECONDS[name] = usage.ru_utime + usage.ru_stime
    with open(log, errors="replace") as handle:
        report = handle.read()
    if os.waitstatus_to_exitcode(status) != 0 or "Error" in report or "aborted" in report:
        raise RuntimeError(f"ngspice failed on {path}, see {log}")
    return report


def compile_models():
    """Compile the phase-domain Verilog-A into the run folder, before any run loads it."""
    for name in PHASE_MODELS:
        compile_verilog_a(os.path.join(ROOT, "benches", "scaffold", "phase", name + ".va"),
                          os.path.join(RUN_DIR, name + ".osdi"))


# RELEASE ERROR OF THE MODEL

def release_range(corner):
    """Least and largest first error of the model's release at this corner, prescaler period included."""
    with open(os.path.join(ROOT, "model", "params", corner + ".json")) as handle:
        params = json.load(handle)
    band, _ = model_fit.lock_point(params, F_TARGET)
    centre = model_fit.frequency(params, band, params["vcm_v"])
    steps = [abs(model_fit.frequency(params, neighbour, params["vcm_v"]) - centre) / centre
             for neighbour in (band - 1, band + 1) if 0 <= neighbour <= 15]
    return lock.release_errors(params["divider"]["tap32_delay_s"], max(steps), RELEASE_OFFSET_STEPS, F_TARGET, N)


# OSCILLATOR TUNING AT THIS CORNER

def tuned_frequency(band, vctrl, calibration):
    """Tank frequency and common mode of the oscillator with its loads."""
    point, = tune([(band, vctrl)], name=f"tune_{band}_{vctrl * 1000:.0f}", tank_cm=VCM * 0.75, step=STEP,
                  measure_from=TUNE_MEASURE, calibration=calibration)
    return point.f_hz, point.common_mode_v


def choose_band():
    """Band whose frequency at VCM lies nearest the target, and its tank common mode."""
    at_vcm = {}
    band = BAND_GUESS

    # The guess calibrates the varactor gates at VCM, and every later band reuses it.
    calibration = Calibration()
    while band not in at_vcm:
        at_vcm[band] = tuned_frequency(band, VCM, calibration)
        guess = band + int(round((F_TARGET - at_vcm[band][0]) / (at_vcm[band][0] * 0.01)))
        band = min(15, max(0, guess))
    nearest = min(at_vcm, key=lambda b: abs(at_vcm[b][0] - F_TARGET))
    # The neighbour on the target's side decides between the two.
    neighbour = nearest + (1 if at_vcm[nearest][0] < F_TARGET else -1)
    if 0 <= neighbour <= 15 and neighbour not in at_vcm:
        at_vcm[neighbour] = tuned_frequency(neighbour, VCM, calibration)
    band = min(at_vcm, key=lambda b: abs(at_vcm[b][0] - F_TARGET))
    return band, at_vcm[band][1]


# TOP-LEVEL RUNS

SAVES = "v(xdut.ref) v(tap32) v(tap64) v(clk_out) v(xdut.aux) v(xdut.vcm) v(xdut.vctrl) v(xdut.tankp) v(xdut.tankn) i(vdd)"
NAMES = ["time", "ref", "fb", "tap64", "out", "aux", "vcm", "vctrl", "tankp", "tankn", "supply"]
PHASE_SAVES = "v(xdut.ref) v(tap32) v(xdut.aux) v(xdut.vcm) v(xdut.vctrl) v(xdut.tankp) v(xdut.main)"
PHASE_NAMES = ["time", "ref", "fb", "aux", "vcm", "vctrl", "excess", "main"]
OPEN_SAVES = "v(xdut.ref) v(tap32) v(xdut.main) v(xdut.xfilter.out) v(xdut.up) v(xdut.dn)"
OPEN_NAMES = ["time", "ref", "fb", "main", "out", "up", "dn"]


# The tank starts at its running common mode, because the varactor gates are AC
# coupled with a time constant of about 25 ns and would otherwise drift for 100 ns.
Preset = namedtuple("Preset", "band vctrl trim tank_cm")

# Tuning of the phase-domain stand-ins, from the transistor top at this corner: the divider's
# div16 edge and the time from it to tap32 at the detector, and the reference buffer's delay
Fit = namedtuple("Fit", "kvco vlock cvar count0 edge div16_rise latency tap32_rise delay")

# Settled loop from the open-loop runs: static error, op-amp input level, slow pole, and
# the end of the detector pulses after the reference edge
LockPoint = namedtuple("LockPoint", "error main slow pulse_end")


DUT = ("xdut ref_in hold div_rst pd band3 band2 band1 band0 trim2 trim1 trim0 sel1 sel0 out_en clk_out ref_clk "
       "tap32 tap64 lockwin vdd 0 swavelo_analog")


def phase_params(fit, window):
    """Parameter cards of the phase-domain tank and divider for a fit, with the divider's edge guard."""
    return PHASE_PARAMS.format(f0=F_TARGET, kvco=fit.kvco, vlock=fit.vlock, cvar=fit.cvar, count0=fit.count0,
                               edge=fit.edge, window=window, before=DIV16_REACH * fit.div16_rise,
                               after=fit.latency + TAP32_REACH * fit.tap32_rise, fine=fit.tap32_rise / FINE_POINTS,
                               coarse=fit.tap32_rise / COARSE_POINTS)


def top_run(name, preset, stop, reference, release=T_RELEASE, hold_after=0.0, title="lock run", fit=None,
            first=None, main=VCM, saves=None, pulse_end=None, start_error=0.0, metered=False):
    """One run of the top from the preset; fit selects the phase-domain tank and divider.

    first is the reference's first rising edge, which the phase-domain run guards.
    main presets both op-amp inputs, and saves (a pair of ngspice vectors and
    names) replaces the saved vectors. pulse_end, the
    end of the pump pulses in lock, shortens the pulse guard after the start, and
    start_error, the feedback's lag at the start, widens it before.
    metered gives each block of the transistor top its own supply source,
    whose currents are saved as supply_BLOCK.
    """
    data = name + ".txt"
    if fit is None:
        tank = TANK_START.format(tank_cm=preset.tank_cm, vdd=VDD, vdd_low=VDD - 0.5)
        saves, names = saves or (SAVES, NAMES)
        params, step, print_step, osdi = "", STEP, STEP, ""
    else:
        window = 1.2 * PHASE_STEP
        # The source's mid-edge is half its 60 ps rise after the pulse starts.
        guards = dict(first=first + MID_EDGE, period=T_REF, delay=fit.delay, window=window)
        tank = REFERENCE_GUARD.format(**guards) + pulse_guards(guards, pulse_end, start_error)
        params = phase_params(fit, window)
        saves, names = saves or (PHASE_SAVES, PHASE_NAMES)
        step, print_step = PHASE_STEP, PHASE_PRINT
        osdi = "\n".join(f"pre_osdi {os.path.join(RUN_DIR, model)}.osdi" for model in PHASE_MODELS)
    dut = DUT
    if metered:
        subckt, blocks = metered_top()
        dut = subckt + "\n" + DUT.replace(" swavelo_analog", " " + " ".join(f"supply_{b}" for b in blocks)
                                           + " swavelo_analog_metered") + "\n" \
            + "\n".join(f"vsupply_{b} vdd supply_{b} 0" for b in blocks)
        saves = saves + " " + " ".join(f"i(vsupply_{b})" for b in blocks)
        names = names + [f"supply_{b}" for b in blocks]
    simulate(name, TOP_DECK.format(
        title=title, common=common(fit is not None), params=params, vdd=VDD, dut=dut, hold_end=100e-12,
        hold_fall=150e-12, hold_after=hold_after, t_release=release, release_fall=release + 50e-12,
        band_sources=band_sources(preset.band), trim_sources=trim_sources(preset.trim), reference=reference,
        vcm=main, vctrl=preset.vctrl, tank_start=tank, osdi=osdi, saves=saves, step=step, print_step=print_step,
        stop=stop, data=data))
    columns = wave.read_wrdata(os.path.join(RUN_DIR, data))
    return dict(zip(names, columns))


def free_running(preset):
    """Tank frequency in the top with C2 preset, the detector idle and the divider held."""
    run = top_run(f"free_{preset.vctrl * 1000:.0f}", preset, TOP_TUNE_STOP, "0", release=1.0,
                  title=f"free running at {preset.vctrl:.4f} V")
    time = run["time"]
    middle = (TOP_TUNE_MEASURE + TOP_TUNE_STOP) / 2
    # vctrl carries the tank's second harmonic through the varactors, so compare means.
    first = float(np.mean(run["vctrl"][(time >= TOP_TUNE_MEASURE) & (time < middle)]))
    second = float(np.mean(run["vctrl"][time >= middle]))
    if abs(second - first) > 0.005:
        raise RuntimeError(f"vctrl drifted by {(second - first) * 1e3:.1f} mV with the detector idle")
    return frequency.mean_frequency(time, run["tankp"] - run["tankn"], 0.0, t_start=TOP_TUNE_MEASURE), \
        (first + second) / 2


def choose_preset(pool):
    """Band, control voltage and trim for the target, the last two from the top itself."""
    band, tank_cm = choose_band()
    points = [Preset(band, VCM + offset, TRIM_NOMINAL, tank_cm) for offset in (-TUNE_DELTA, TUNE_DELTA)]
    (f_low, v_low), (f_high, v_high) = pool.map(free_running, points)
    slope = (f_high - f_low) / (v_high - v_low)
    if slope <= 0:
        raise RuntimeError(f"band {band} tunes the wrong way ({f_low / 1e9:.4f} to {f_high / 1e9:.4f} GHz)")
    vctrl = v_low + (F_TARGET - f_low) / slope
    if not 0.3 <= vctrl <= VDD - 0.3:
        raise RuntimeError(f"band {band} needs {vctrl:.3f} V for the target, outside the control range")
    return Preset(band, float(vctrl), trim_for(slope), tank_cm), float(slope)


def trim_for(slope):
    """Trim code that brings the pump current times Kvco back to nominal."""
    code = TRIM_NOMINAL - np.log(slope / KVCO_NOMINAL) / np.log(TRIM_STEP)
    return int(min(7, max(0, round(code))))


def reference_source(first_edge):
    return f"pulse(0 {VDD} {first_edge:.6e} 60p 60p {T_REF / 2 - 60e-12:.6e} {T_REF:.6e})"


Edge = namedtuple("Edge", "time rise")


def alignment(preset):
    """First feedback edge after release and the div16 edge that clocked it, reference held low.

    Each is given by its vdd/2 crossing and its 20 to 80% rise time.
    """
    run = top_run("align", preset, T_RELEASE + ALIGN_RUN, "0", title="alignment",
                  saves=(SAVES + " v(xdut.xdiv.div16)", NAMES + ["div16"]))
    try:
        feedback = Edge(*edges.rising_edge(run["time"], run["fb"], VDD, t_start=T_RELEASE))
        clock = Edge(*edges.rising_edge(run["time"], run["div16"], VDD, t_start=T_RELEASE,
                                        t_stop=feedback.time, which="last"))
    except ValueError as error:
        raise RuntimeError(f"align run: {error}") from error
    return feedback, clock


def reference_delay():
    """Delay of the reference buffer, loaded by the detector, from the 50 ohm source."""
    run_name = "refdelay"
    text = f"""loop bench, reference buffer delay
{common()}
vdd vdd 0 {VDD}
vpd pd 0 0
vref refsrc 0 {reference_source(2e-9)}
rref refsrc ref_in 50
xrefbuf ref_in ref ref_clk pd vdd 0 refbuf
xpfd ref 0 vdd up upb dn dnb lockwin vdd 0 pfd
cwire ref 0 5f $ wire load estimate, as in the top
.control
set wr_singlescale
tran {STEP} 12n 0 {STEP}
wrdata {run_name}.txt v(refsrc) v(ref)
.endc
.end
"""
    simulate(run_name, text)
    time, source, buffered = wave.read_wrdata(os.path.join(RUN_DIR, run_name + ".txt"))
    start = edges.crossings(time, source, VDD / 2, "rise")[0]
    arrive = edges.crossings(time, buffered, VDD / 2, "rise")
    arrive = arrive[arrive > start]
    if len(arrive) == 0:
        raise RuntimeError("the reference buffer passed no edge")
    return float(arrive[0] - start)


def varactor_load(preset):
    """Small-signal capacitance that the varactor puts on vctrl at the lock point."""
    run_name = "varactor"
    text = f"""loop bench, varactor load on vctrl
{common()}
vdd vdd 0 {VDD}
vtank tank 0 {preset.tank_cm:.4f}
vctrl vctrl 0 dc {preset.vctrl:.4f} ac 1
xvaractor tank tank vctrl 0 vdd 0 varactor
.control
ac lin 1 1meg 1meg
let farads = mag(i(vctrl)) / (2 * pi * 1e6)
print farads
.endc
.end
"""
    report = simulate(run_name, text)
    found = re.findall(r"^farads\s*=\s*([0-9.eE+-]+)", report, re.MULTILINE)
    if not found:
        raise RuntimeError("the varactor run printed no capacitance")
    return float(found[-1])


# FIGURES

def loop_figures(run, label):
    """Phase figures of one settling run, and the ones that could not be measured."""
    time = run["time"]
    figures, failed = {}, []

    def measured(name, function):
        try:
            figures[name] = function()
        except ValueError as error:
            failed.append(f"{label} run, {name}: {error}")

    ref_edges = edges.crossings(time, run["ref"], VDD / 2, "rise")
    fb_edges = edges.crossings(time, run["fb"], VDD / 2, "rise")
    times, errors = phase.phase_errors(ref_edges, fb_edges[fb_edges > T_RELEASE])
    np.savetxt(os.path.join(RUN_DIR, f"phase_{label}.csv"), np.column_stack([times, errors]),
               delimiter=",", header="time_s,error_s", comments="")

    figures["start_phase_error_ps"] = abs(errors[0]) * 1e12
    measured("phase_error_ps", lambda: phase.worst_over_last(errors, LAST_CYCLES) * 1e12)
    measured("static_error_ps", lambda: lock.mean_over_last(errors, LAST_CYCLES) * 1e12)
    if len(errors) >= 2 * LAST_CYCLES:
        before = float(np.mean(errors[-2 * LAST_CYCLES:-LAST_CYCLES])) * 1e12
        print(f"{label} run: mean error {before:+.2f} ps over the {LAST_CYCLES} cycles before the last {LAST_CYCLES}",
              file=sys.stderr)
        if "static_error_ps" in figures:
            figures["drift_ps"] = abs(figures["static_error_ps"] - before)
    else:
        failed.append(f"{label} run: {len(errors)} cycles, fewer than {2 * LAST_CYCLES}")
    measured("settle_us", lambda: settling.settle_time(times, errors, SETTLE_TOLERANCE, t0=times[0]) * 1e6)

    released = time > T_RELEASE
    proportional = (run["aux"] - run["vcm"])[released]
    figures["prop_up_mv"] = max(0.0, float(proportional.max())) * 1e3
    figures["prop_down_mv"] = max(0.0, float(-proportional.min())) * 1e3
    extremes = [f"{name} {float(run[name][released].min()):.3f} to {float(run[name][released].max()):.3f} V"
                for name in ("aux", "main", "vctrl") if name in run]
    print(f"{label} run: " + ", ".join(extremes), file=sys.stderr)
    return figures, failed


def output_figures(run, start, end):
    """clk_out, supply and tank figures of a transistor run over a window."""
    time = run["time"]
    # clk_out is judged against the tank's own rate, which the short run moves by a few MHz.
    f_tank = frequency.mean_frequency(time, run["tankp"] - run["tankn"], 0.0, t_start=start, t_stop=end)
    figures = {"f_lock_ghz": f_tank / 1e9}
    figures["out_missed_cycles"] = edges.missed_cycles(time, run["out"], 0.2 * VDD, 0.8 * VDD, f_tank, start, end)
    figures["out_duty_pct"] = edges.duty_cycle(time, run["out"], VDD / 2, max(start, end - DUTY_WINDOW), end)
    window = time >= max(start, end - POWER_WINDOW)
    charge = np.trapezoid(run["supply"][window], time[window])
    figures["power_mw"] = -charge / (time[window][-1] - time[window][0]) * VDD * 1e3
    for name in run:
        if name.startswith("supply_"):
            charge = np.trapezoid(run[name][window], time[window])
            figures[f"power_{name[7:]}_mw"] = charge / (time[window][-1] - time[window][0]) * VDD * 1e3
    return figures


def short_cycles(run, first_reference):
    """Reference and feedback edges over the cycles of a short run, and its divide count errors."""
    time = run["time"]
    end = first_reference + (SHORT_CYCLES + 0.5) * T_REF
    ref_edges = edges.crossings(time, run["ref"], VDD / 2, "rise")
    fb_edges = edges.crossings(time, run["fb"], VDD / 2, "rise")
    ref_edges = ref_edges[(ref_edges > T_RELEASE) & (ref_edges < end)]
    fb_edges = fb_edges[(fb_edges > T_RELEASE) & (fb_edges < end)]
    if len(ref_edges) != SHORT_CYCLES + 1:
        raise ValueError(f"{len(ref_edges)} reference edges in a short run, {SHORT_CYCLES + 1} expected")
    tank = edges.crossings(time, run["tankp"] - run["tankn"], 0.0, "rise")
    count = lock.count_errors(ref_edges, fb_edges, tank[(tank > fb_edges[0]) & (tank < end)], N)
    return ref_edges, fb_edges, count


def count_and_sign(short_runs, firsts):
    """Divide count and correction sign from the two short runs in lock."""
    count = 0
    errors = {}
    for label, run in short_runs.items():
        ref_edges, fb_edges, errors_here = short_cycles(run, firsts[label])
        count += errors_here
        times, errors[label] = lock.cycle_errors(ref_edges, fb_edges)
        np.savetxt(os.path.join(RUN_DIR, f"phase_short_{label}.csv"), np.column_stack([times, errors[label]]),
                   delimiter=",", header="time_s,error_s", comments="")
    correction = lock.corrections(errors["ahead"], errors["behind"])
    return {"count_errors": count, "wrong_sign_cycles": int(np.count_nonzero(correction <= 0)),
            "correction_first_ps": float(correction[0]) * 1e12, "correction_last_ps": float(correction[-1]) * 1e12,
            "drift_ps": float(np.mean(-np.diff(errors["ahead"]) - correction)) * 1e12}


def hold_tap64(preset):
    """Missing tap64 edges with hold high, since the band search counts them in hold."""
    run = top_run("hold", preset._replace(vctrl=VCM), HOLD_RELEASE + HOLD_WINDOW, "0", release=HOLD_RELEASE,
                  hold_after=VDD, title="tap64 in hold")
    start = HOLD_RELEASE
    time = run["time"]
    f_tank = frequency.mean_frequency(time, run["tankp"] - run["tankn"], 0.0, t_start=start)
    rises = edges.crossings(time, run["tap64"], VDD / 2, "rise")
    counted = int(np.count_nonzero(rises > start))
    expected = int(np.floor((time[-1] - start) * f_tank / 64))
    return max(0, expected - counted)


def open_loop(preset, fit, fb_first, delay, label, error):
    """Phase error, integrator slope, op-amp input level and pulse end over whole cycles, tank frequency frozen."""
    first = fb_first - error - delay - MID_EDGE
    run = top_run(f"open_{label}", preset, first + (OPEN_CYCLES + 0.5) * T_REF, reference_source(first),
                  title=f"open loop, reference {label}, phase-domain count at a fixed rate",
                  fit=fit._replace(kvco=0.0), first=first, saves=(OPEN_SAVES, OPEN_NAMES))
    time = run["time"]
    ref_edges = edges.crossings(time, run["ref"], VDD / 2, "rise")
    fb_edges = edges.crossings(time, run["fb"], VDD / 2, "rise")
    _, errors = lock.cycle_errors(ref_edges[ref_edges > T_RELEASE], fb_edges[fb_edges > T_RELEASE])
    window = ref_edges[ref_edges > T_RELEASE][OPEN_SKIP:]
    if len(window) < 4:
        raise ValueError(f"{len(window)} reference edges in the open-loop window, at least 4 are needed")

    integrator = lock.cycle_means(time, run["out"] - run["main"], window)
    slope = float(np.polyfit(np.arange(len(integrator)), integrator, 1)[0])
    main = float(np.mean(lock.cycle_means(time, run["main"], window)))

    falls = np.concatenate([edges.crossings(time, run[name], VDD / 2, "fall") for name in ("up", "dn")])
    ends = [falls[(falls > edge) & (falls < edge + T_REF / 2)] - edge for edge in window]
    if any(len(end) == 0 for end in ends):
        raise ValueError("a reference cycle of the open-loop window has no detector pulse")
    return float(np.mean(errors[OPEN_SKIP:])), slope, main, max(float(end.max()) for end in ends)


def lock_point(opens, fit):
    """Static error, op-amp input level and slow closed-loop pole from the open-loop runs."""
    errors, slopes, mains, ends = zip(*opens)
    error, integral, found = lock.static_point(errors, slopes, {"main": mains})
    main, proportional = found["main"]
    gain = fit.kvco / F_TARGET
    slow = lock.slow_pole(gain * proportional, gain * integral / T_REF)
    return LockPoint(error, main, slow, max(ends))


def settling_start(fit, point, fb_first, delay, offset):
    """Reference's first edge and the integrator's preset for a start offset from the first feedback edge.

    The integrator is preset off the lock point by the amount that it gains while
    the proportional path pulls in the start error, so the slow closed-loop pole
    is barely excited and the run can stop soon after the fast pole has settled.
    """
    error = -offset - MID_EDGE
    vctrl = fit.vlock + (error - point.error) * point.slow * F_TARGET / fit.kvco
    # The phase-domain tank runs off frequency from time zero, which moves the
    # first feedback edge, so the reference moves with it to keep the start error.
    shift = -fit.kvco * (vctrl - fit.vlock) * fb_first / F_TARGET
    return fb_first + shift + offset - delay, vctrl


def phase_fit(preset, slope, feedback, clock, delay):
    """Stand-in tuning: Kvco and vctrl at 4.000 GHz from the top, its div16 edge and the path to tap32."""
    # div16 rises at whole and half counts, and the rise at count 1 clocks the first tap32 rise.
    count0 = 1.0 - F_TARGET * clock.time / N
    # 0.5 (1 + tanh(k sin(4 pi c))) passes 20% and 80% 1.386 T / (4 pi k) apart.
    edge = np.log(16.0) / 2 * T_REF / (4 * np.pi * clock.rise)
    return Fit(slope, preset.vctrl, varactor_load(preset), float(count0), float(edge), clock.rise,
               feedback.time - clock.time, feedback.rise, delay)


# MAIN

def printed(name, value, digits=3):
    print(f"{name} = {value:.{digits}f}")


def main():
    prepare()
    whole = WHOLE_LOCK
    failures = []
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        preset, slope = choose_preset(pool)
        printed("band_preset", preset.band, 0)
        printed("vctrl_preset_v", preset.vctrl, 4)
        printed("kvco_mhz_per_v", slope / 1e6, 2)
        printed("trim_preset", preset.trim, 0)

        delay_job = pool.submit(reference_delay)
        feedback, clock = alignment(preset)
        fb_first = feedback.time
        delay = delay_job.result()
        print(f"first feedback edge {fb_first * 1e9:.4f} ns, 20 to 80% in {feedback.rise * 1e12:.1f} ps, "
              f"{(fb_first - clock.time) * 1e12:.1f} ps after a div16 edge of {clock.rise * 1e12:.1f} ps, "
              f"reference buffer {delay * 1e12:.1f} ps", file=sys.stderr)

        # The two short runs share the preset, so its own drift cancels in their difference.
        firsts = {"ahead": fb_first - ADVANCE - delay, "behind": fb_first + ADVANCE - delay}
        shorts = {label: pool.submit(top_run, f"short_{label}", preset, first + (SHORT_CYCLES + 0.5) * T_REF,
                                     reference_source(first),
                                     title=f"{SHORT_CYCLES} reference cycles in lock, reference {label}",
                                     metered=label == "ahead")
                  for label, first in firsts.items()}
        missing = pool.submit(hold_tap64, preset)

        # The model's retimed release always leaves the feedback late, so the late start has no release of
        # its own and mirrors the early one, which brackets the settled error from both sides. The analog top
        # does not retime the release, and no start here is the chip's release (loop note, section Top).
        least, largest = release_range(os.environ["SIGNOFF_CORNER"])
        printed("release_error_min_ps", least * 1e12, 1)
        printed("release_error_max_ps", largest * 1e12, 1)
        offsets = {"early": -largest, "late": largest}
        if whole:
            jobs = {label: pool.submit(top_run, f"lock_{label}", preset, T_RELEASE + LOCK_LENGTH,
                                       reference_source(fb_first + offset - delay),
                                       title=f"lock from a {label} reference")
                    for label, offset in offsets.items()}
        else:
            compile_models()
            fit = phase_fit(preset, slope, feedback, clock, delay)
            print(f"phase-domain fit: {fit}", file=sys.stderr)
            opens = [pool.submit(open_loop, preset, fit, fb_first, delay, label, error)
                     for label, error in (("ahead", OPEN_ERROR), ("behind", -OPEN_ERROR))]
            point = lock_point([job.result() for job in opens], fit)
            print(f"open loop: static error {point.error * 1e12:+.2f} ps, op-amp inputs at {point.main:.4f} V, "
                  f"slow pole {-1e6 / point.slow:.3f} us, pulses end {point.pulse_end * 1e12:.0f} ps after the "
                  f"reference", file=sys.stderr)
            jobs = {}
            for label, offset in offsets.items():
                first, vctrl = settling_start(fit, point, fb_first, delay, offset)
                print(f"{label} start: integrator preset {(vctrl - fit.vlock) * 1e3:+.2f} mV from the lock point",
                      file=sys.stderr)
                jobs[label] = pool.submit(top_run, f"settle_{label}", preset._replace(vctrl=vctrl),
                                          first + (SETTLE_CYCLES + 0.5) * T_REF, reference_source(first),
                                          title=f"settling from a {label} reference, phase-domain tank and divider",
                                          fit=fit, first=first, main=point.main, pulse_end=point.pulse_end,
                                          start_error=max(0.0, -offset))
        runs = {label: job.result() for label, job in jobs.items()}
        short_runs = {label: job.result() for label, job in shorts.items()}
        printed("hold_tap64_missing", missing.result(), 0)

    # SETTLING
    settle, static, drift = [], {}, []
    for label in ("early", "late"):
        figures, failed = loop_figures(runs[label], label)
        failures += failed
        for name in ("start_phase_error_ps", "phase_error_ps"):
            if name in figures:
                printed(name, figures[name])
        if "static_error_ps" in figures:
            static[label] = figures["static_error_ps"]
            printed(f"static_error_{label}_ps", abs(static[label]))
            print(f"signed static error, {label} start: {static[label]:+.2f} ps", file=sys.stderr)
        printed(f"prop_up_{label}_mv", figures["prop_up_mv"], 1)
        printed(f"prop_down_{label}_mv", figures["prop_down_mv"], 1)
        settle.append(figures.get("settle_us"))
        drift.append(figures.get("drift_ps"))
    if len(static) == 2:
        printed("static_error_ps", max(abs(value) for value in static.values()))
    if None not in settle:
        printed("settle_us", max(settle))
    if None not in drift:
        printed("settle_drift_ps", max(drift), 2)

    # TRANSISTOR OUTPUT
    try:
        if whole:
            for label in ("early", "late"):
                run = runs[label]
                end = run["time"][-1]
                figures = output_figures(run, end - LAST_CYCLES * T_REF, end)
                printed("out_missed_cycles", figures["out_missed_cycles"], 0)
                printed(f"f_lock_{label}_ghz", figures["f_lock_ghz"], 5)
                if label == "early":
                    printed("power_mw", figures["power_mw"])
                    printed("out_duty_pct", figures["out_duty_pct"])
        else:
            run = short_runs["ahead"]
            figures = output_figures(run, firsts["ahead"], run["time"][-1])
            for name in ("out_missed_cycles", "power_mw", "out_duty_pct"):
                printed(name, figures[name], 0 if name == "out_missed_cycles" else 3)
            for name in sorted(figures):
                if name.startswith("power_") and name != "power_mw":
                    printed(name, figures[name])
    except ValueError as error:
        failures.append(f"clk_out: {error}")

    # COUNT AND SIGN
    try:
        figures = count_and_sign(short_runs, firsts)
        printed("count_errors", figures["count_errors"], 0)
        printed("wrong_sign_cycles", figures["wrong_sign_cycles"], 0)
        printed("correction_first_ps", figures["correction_first_ps"], 2)
        printed("correction_last_ps", figures["correction_last_ps"], 2)
        print(f"preset drift: the feedback gains {figures['drift_ps']:+.2f} ps a cycle without correction",
              file=sys.stderr)
    except ValueError as error:
        failures.append(f"short runs: {error}")

    # CPU TIME
    for name, seconds in sorted(CPU_SECONDS.items()):
        print(f"ngspice CPU, {name}: {seconds:.1f} s", file=sys.stderr)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU of the runs above: {sum(CPU_SECONDS.values()):.1f} s, of every child process "
          f"(with the tuning decks): {usage.ru_utime + usage.ru_stime:.1f} s", file=sys.stderr)
    if failures:
        raise RuntimeError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
