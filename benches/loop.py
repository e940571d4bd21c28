import os
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
from ngspice import HEADER, NETLIST, ROOT, RUN_DIR, VDD, prepare, simulate  # noqa: E402
from measure import edges, frequency, phase, settling, wave  # noqa: E402

VCM = VDD / 2

PARENTS = ["loop_filter", "oscillator", "divider", "swavelo_analog"]

F_REF = 125e6
T_REF = 1 / F_REF
N = 32
F_TARGET = N * F_REF
KVCO_NOMINAL = 100e6
TRIM_NOMINAL = 4
TRIM_STEP = 1.104
START_OFFSET = 0.6e-9
LAST_CYCLES = 32
SETTLE_TOLERANCE = 50e-12

# Tuning runs
TUNE_STOP = 9e-9
TUNE_MEASURE = 5e-9
TOP_TUNE_STOP = 30e-9
TOP_TUNE_MEASURE = 15e-9
TUNE_DELTA = 0.1
BAND_GUESS = 8
MIN_SWING = 0.15

# Lock runs
T_RELEASE = 10e-9
LOCK_LENGTH = float(os.environ.get("SWAVELO_LOCK_US", "1.5")) * 1e-6
STEP = 10e-12
HOLD_RUN = 60e-9
POWER_WINDOW = 200e-9
DUTY_WINDOW = 100e-9
WORKERS = 3

COMMON = """.include {header}
.include {netlist}
{parents}
.options method=trap klu
"""

TUNE_DECK = """loop bench, oscillator tuning at band {band} and {vctrl:.4f} V
{common}
vdd vdd 0 {vdd}
vpd pd 0 0
xbias ib_cp ib_opamp ib_vco ib_div ib_out vcm pd vdd 0 bias
xmcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pump bias diode
xmop ib_opamp ib_opamp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ op-amp bias diode

* CONTROL VOLTAGE THROUGH R4 AND C4
vset vset 0 {vctrl:.4f}
xr4 vset vctrl 0 sky130_fd_pr__res_high_po w=1 l=14.3
xc4 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

{band_sources}
xosc tankp tankn vctrl band3 band2 band1 band0 ib_vco pd vdd 0 oscillator
xdiv tankp tankn vdd clk2g clk1g tap32 tap64 ib_div pd vdd 0 divider
xout tankp tankn clk2g clk1g 0 0 0 vdd clk_out ib_out pd vdd 0 outbuf
cload clk_out 0 100f

* START-UP KICK
ikick tankp tankn pulse(0 1m 10p 10p 10p 100p 1)
.ic v(tankp)={tank_cm} v(tankn)={tank_cm}
.ic v(xdiv.xscl.mp)={vdd} v(xdiv.xscl.mn)={vdd_low:.3f} v(xdiv.xscl.sp)={vdd_low:.3f} v(xdiv.xscl.sn)={vdd}

.control
set wr_singlescale
tran {step} {stop} {measure_from} {step}
wrdata {data} v(tankp) v(tankn)
.endc
.end
"""

TOP_DECK = """loop bench, {title}
{common}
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

xdut ref_in hold div_rst pd band3 band2 band1 band0 trim2 trim1 trim0 sel1 sel0 out_en clk_out ref_clk tap32 tap64 lockwin vdd 0 swavelo_analog
cload clk_out 0 100f

* START-UP KICK AND PRESET
* Hold is high only at the operating point and for the first 100 ps, which resets
* the detector and barely touches the preset charge on C2.
ikick xdut.tankp xdut.tankn pulse(0 1m 10p 10p 10p 100p 1)
.ic v(xdut.tankp)={tank_cm} v(xdut.tankn)={tank_cm} v(xdut.main)={vcm:.4f} v(xdut.aux)={vcm:.4f}
+ v(xdut.xfilter.out)={vctrl:.4f} v(xdut.vctrl)={vctrl:.4f}
* The prescaler latches need a defined start, or they can sit at their metastable point.
.ic v(xdut.xdiv.xscl.mp)={vdd} v(xdut.xdiv.xscl.mn)={vdd_low:.3f} v(xdut.xdiv.xscl.sp)={vdd_low:.3f} v(xdut.xdiv.xscl.sn)={vdd}

.control
set wr_singlescale
save {saves}
tran {step} {stop} 0 {step}
wrdata {data} {saves}
rusage
.endc
.end
"""


def band_sources(band):
    lines = []
    for bit in range(4):
        level = VDD if (band >> bit) & 1 else 0
        lines.append(f"vband{bit} band{bit} 0 {level}")
    return "\n".join(lines)


def trim_sources(code):
    return "\n".join(f"vtrim{bit} trim{bit} 0 {VDD if (code >> bit) & 1 else 0}" for bit in range(3))


def common():
    parents = "\n".join(f".include {ROOT}/blocks/{name}.spice" for name in PARENTS)
    return COMMON.format(header=HEADER, netlist=NETLIST, parents=parents)


# OSCILLATOR TUNING AT THIS CORNER

def tuned_frequency(band, vctrl):
    """Tank frequency and common mode of the oscillator with its loads."""
    name = f"tune_{band}_{vctrl * 1000:.0f}"
    data = name + ".txt"
    simulate(name, TUNE_DECK.format(band=band, vctrl=vctrl, common=common(), vdd=VDD,
                                    band_sources=band_sources(band), tank_cm=VCM * 0.75, vdd_low=VDD - 0.5,
                                    step=STEP, stop=TUNE_STOP, measure_from=TUNE_MEASURE / 2, data=data))
    time, positive, negative = wave.read_wrdata(os.path.join(RUN_DIR, data))
    tank = positive - negative
    window = time >= TUNE_MEASURE
    swing = 0.5 * (tank[window].max() - tank[window].min())
    if swing < MIN_SWING:
        raise RuntimeError(f"band {band} at {vctrl:.3f} V does not oscillate ({swing:.3f} V peak)")
    common_mode = float(np.mean((positive + negative)[window])) / 2
    return frequency.mean_frequency(time, tank, 0.0, t_start=TUNE_MEASURE), common_mode


def choose_band():
    """Band whose frequency at VCM lies nearest the target, and its tank common mode."""
    at_vcm = {}
    band = BAND_GUESS
    while band not in at_vcm:
        at_vcm[band] = tuned_frequency(band, VCM)
        guess = band + int(round((F_TARGET - at_vcm[band][0]) / (at_vcm[band][0] * 0.01)))
        band = min(15, max(0, guess))
    nearest = min(at_vcm, key=lambda b: abs(at_vcm[b][0] - F_TARGET))
    # The neighbour on the target's side decides between the two.
    neighbour = nearest + (1 if at_vcm[nearest][0] < F_TARGET else -1)
    if 0 <= neighbour <= 15 and neighbour not in at_vcm:
        at_vcm[neighbour] = tuned_frequency(neighbour, VCM)
    band = min(at_vcm, key=lambda b: abs(at_vcm[b][0] - F_TARGET))
    return band, at_vcm[band][1]


# TOP-LEVEL RUNS

SAVES = "v(xdut.ref) v(tap32) v(tap64) v(clk_out) v(xdut.aux) v(xdut.vcm) v(xdut.vctrl) v(xdut.tankp) v(xdut.tankn) i(vdd)"


# The tank starts at its running common mode, because the varactor gates are AC
# coupled with a time constant of about 25 ns and would otherwise drift for 100 ns.
Preset = namedtuple("Preset", "band vctrl trim tank_cm")


def top_run(name, preset, stop, reference, release=T_RELEASE, hold_after=0.0, title="lock run"):
    data = name + ".txt"
    simulate(name, TOP_DECK.format(
        title=title, common=common(), vdd=VDD, hold_end=100e-12, hold_fall=150e-12,
        hold_after=hold_after, t_release=release, release_fall=release + 50e-12,
        band_sources=band_sources(preset.band), trim_sources=trim_sources(preset.trim), reference=reference,
        tank_cm=f"{preset.tank_cm:.4f}", vcm=VCM, vdd_low=VDD - 0.5, vctrl=preset.vctrl, saves=SAVES,
        step=STEP, stop=stop, data=data))
    columns = wave.read_wrdata(os.path.join(RUN_DIR, data))
    names = ["time", "ref", "fb", "tap64", "out", "aux", "vcm", "vctrl", "tankp", "tankn", "supply"]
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
    return Preset(band, vctrl, trim_for(slope), tank_cm), slope


def trim_for(slope):
    """Trim code that brings the pump current times Kvco back to nominal."""
    code = TRIM_NOMINAL - np.log(slope / KVCO_NOMINAL) / np.log(TRIM_STEP)
    return int(min(7, max(0, round(code))))


def reference_source(first_edge):
    return f"pulse(0 {VDD} {first_edge:.6e} 60p 60p {T_REF / 2 - 60e-12:.6e} {T_REF:.6e})"


def first_feedback_edge(preset):
    """Time of the first feedback edge after release, with the reference held low."""
    run = top_run("align", preset, T_RELEASE + 12e-9, "0", title="alignment")
    rises = edges.crossings(run["time"], run["fb"], VDD / 2, "rise")
    rises = rises[rises > T_RELEASE]
    if len(rises) == 0:
        raise RuntimeError("the divider gave no feedback edge after release")
    return float(rises[0])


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


def judge_lock(run, label):
    """Figures of one lock run, and the ones that could not be measured."""
    time = run["time"]
    end = time[-1]
    last_start = end - LAST_CYCLES * T_REF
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
    measured("settle_us", lambda: settling.settle_time(times, errors, SETTLE_TOLERANCE, t0=times[0]) * 1e6)

    proportional = (run["aux"] - run["vcm"])[time > T_RELEASE]
    figures["prop_up_mv"] = max(0.0, float(proportional.max())) * 1e3
    figures["prop_down_mv"] = max(0.0, float(-proportional.min())) * 1e3

    tank = run["tankp"] - run["tankn"]
    measured("f_lock_ghz", lambda: frequency.mean_frequency(time, tank, 0.0, t_start=last_start) / 1e9)

    figures["out_missed_cycles"] = edges.missed_cycles(time, run["out"], 0.2 * VDD, 0.8 * VDD, F_TARGET,
                                                       last_start, end)
    measured("out_duty_pct", lambda: edges.duty_cycle(time, run["out"], VDD / 2, end - DUTY_WINDOW, end))

    window = time >= end - POWER_WINDOW
    charge = np.trapezoid(run["supply"][window], time[window])
    figures["power_mw"] = -charge / (time[window][-1] - time[window][0]) * VDD * 1e3
    return figures, failed


def hold_tap64(preset):
    """Missing tap64 edges with hold high, since the band search counts them in hold."""
    run = top_run("hold", preset._replace(vctrl=VCM), T_RELEASE + HOLD_RUN, "0", hold_after=VDD,
                  title="tap64 in hold")
    start = T_RELEASE + HOLD_RUN / 3
    time = run["time"]
    f_tank = frequency.mean_frequency(time, run["tankp"] - run["tankn"], 0.0, t_start=start)
    rises = edges.crossings(time, run["tap64"], VDD / 2, "rise")
    counted = int(np.count_nonzero(rises > start))
    expected = int(np.floor((time[-1] - start) * f_tank / 64))
    return max(0, expected - counted)


def main():
    prepare()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        preset, slope = choose_preset(pool)
        print(f"band_preset = {preset.band}")
        print(f"vctrl_preset_v = {preset.vctrl:.4f}")
        print(f"kvco_mhz_per_v = {slope / 1e6:.2f}")
        print(f"trim_preset = {preset.trim}")

        delay = reference_delay()
        fb_first = first_feedback_edge(preset)
        starts = {"early": fb_first - START_OFFSET - delay, "late": fb_first + START_OFFSET - delay}
        stop = T_RELEASE + LOCK_LENGTH
        jobs = {label: pool.submit(top_run, f"lock_{label}", preset, stop, reference_source(first),
                                   title=f"lock from a {label} reference")
                for label, first in starts.items()}
        missing = pool.submit(hold_tap64, preset)
        runs = {label: job.result() for label, job in jobs.items()}
        print(f"hold_tap64_missing = {missing.result()}")

    failures = []
    settle = []
    for label in ("early", "late"):
        figures, failed = judge_lock(runs[label], label)
        failures += failed
        for name in ("start_phase_error_ps", "phase_error_ps", "out_missed_cycles"):
            if name in figures:
                print(f"{name} = {figures[name]:.3f}")
        for name, printed in (("prop_up_mv", f"prop_up_{label}_mv"), ("prop_down_mv", f"prop_down_{label}_mv"),
                              ("f_lock_ghz", f"f_lock_{label}_ghz")):
            if name in figures:
                print(f"{printed} = {figures[name]:.5g}")
        settle.append(figures.get("settle_us"))
        if label == "early":
            for name in ("power_mw", "out_duty_pct"):
                if name in figures:
                    print(f"{name} = {figures[name]:.3f}")
    if None not in settle:
        print(f"settle_us = {max(settle):.3f}")
    if failures:
        raise RuntimeError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
