import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
from measure import edges, wave  # noqa: E402
from model import noise  # noqa: E402
from model.noise import SOURCES  # noqa: E402
from benches.ngspice import simulate  # noqa: E402
from benches.block_figures import AUX_SLICES, BIAS, TANK_CM, bias_diodes, device_lines, filter_parts, head, placed  # noqa: E402

WORKERS = 2

# Device noise sweeps
NOISE_START = 1e3
NOISE_STOP = 10e9
NOISE_PER_DECADE = 4

# Charge kicks
KICKS = 10                # of each kind, differential then common mode
KICK_CHARGE = 10e-15
KICK_WIDTH = 10e-12
KICK_SPACING_CYCLES = 3.618   # the golden fraction spreads the kicks over the cycle for any period
SETTLE = 3e-9
KICK_STEP = 4e-12
BIAS_POINTS = 12


# DECK HELPERS

def noise_run(index, output, source, data):
    """Control lines for the index-th noise analysis of a session.

    The op-amp's run (input source vin) writes its input-referred spectrum,
    every other run its output spectrum. Each analysis adds two plots, the
    spectrum first.
    """
    vector = "inoise_spectrum" if source == "vin" else "onoise_spectrum"
    return "\n".join([f"noise {output} {source} dec {NOISE_PER_DECADE} {NOISE_START:.3e} {NOISE_STOP:.3e}",
                      f"setplot noise{2 * index + 1}", f"wrdata {data} {vector}", "setplot const"])


def read_spectrum(run_dir, name):
    f, amplitude = wave.read_wrdata(os.path.join(run_dir, name))
    if len(f) < 3:
        raise ValueError(f"{name} holds {len(f)} noise points")
    return f, amplitude ** 2


def trim_code(measured, i_main):
    """Trim code whose measured main pump current is nearest i_main."""
    currents = measured["pump"]["main_a"]
    codes = measured["pump"].get("trim_codes", list(range(len(currents))))
    k = int(np.argmin([abs(current - i_main) for current in currents]))
    if abs(currents[k] / i_main - 1) > 0.01:
        raise ValueError(f"no measured trim code gives the loop's {i_main * 1e6:.2f} uA")
    return codes[k]


def lock_point(measured, f_out):
    """Band whose curve reaches f_out nearest VCM, and the control voltage there."""
    tuning = measured["tuning"]
    vctrl = np.asarray(tuning["vctrl_v"], dtype=float)
    best = None
    for band, curve in tuning["bands"].items():
        curve = np.asarray(curve, dtype=float)
        if not curve[0] <= f_out <= curve[-1]:
            continue
        voltage = float(np.interp(f_out, curve, vctrl))
        if best is None or abs(voltage - measured["vcm_v"]) < abs(best[1] - measured["vcm_v"]):
            best = (int(band), voltage)
    if best is None:
        raise ValueError(f"no band reaches {f_out / 1e9:.4f} GHz")
    return best


# DEVICE NOISE AT THE LOCK POINT

DEVICE_DECK = """
{bias}{diodes}
vtrim2 trim2 0 {t2}
vtrim1 trim1 0 {t1}
vtrim0 trim0 0 {t0}
xpumpbias ib_cp trim2 trim1 trim0 vcm vbp vbpc vbn vbnc dump pd vdd 0 cp_bias

* PUMPS STEERED TO THEIR OUTPUTS
* Both halves of every slice conduct into an output held at VCM, as during the reset overlap.
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
xmain up upb dn dnb main_out dump vbp vbpc vbn vbnc vdd 0 cp
vsense_main main_out vcm 0
hmain sense_main 0 vsense_main 1
{aux}
vsense_aux aux_out vcm 0
haux sense_aux 0 vsense_aux 1

* OP-AMP AS A FOLLOWER WITH THE FILTER'S OUTPUT LOAD
vin amp_in vcm dc 0 ac 1
xamp amp_in amp_out amp_out ib_opamp pd vdd 0 opamp
{r4c4}

* FILTER RESISTORS, SHORT-CIRCUIT NOISE CURRENT
{r1}
vsense_r1 r1_a vcm 0
hr1 sense_r1 0 vsense_r1 1
{r4}
vsense_r4 r4_a vcm 0
hr4 sense_r4 0 vsense_r4 1

* VARACTOR GATE BIAS WITH THE TANK AND VCTRL HELD
vtank_a var_a 0 {tank_cm}
vtank_b var_b 0 {tank_cm}
vvarctrl var_ctrl 0 {vctrl:.4f}
{varactor}
egate_half gate_half 0 var_ga 0 0.5
egate_mean gate_mean gate_half var_gb 0 0.5

{reference}
.options method=trap
.control
op
{runs}
.endc
.end
"""

DEVICE_OUTPUTS = (("pump_main", "v(sense_main)", "vref"), ("pump_aux", "v(sense_aux)", "vref"),
                  ("opamp", "v(amp_out)", "vin"), ("r1", "v(sense_r1)", "vref"), ("r4", "v(sense_r4)", "vref"),
                  ("varactor_gate", "v(gate_mean)", "vref"))

# .noise needs an input source with an AC value, even where only the output noise is read.
NOISE_REFERENCE = """vref noise_reference 0 dc 0 ac 1
rref noise_reference 0 1k
"""


def device_deck(header, netlist, vdd, code, vctrl):
    lines = device_lines()
    parts = filter_parts(lines)
    varactor = device_lines(os.path.join(ROOT, "blocks", "varactor.spice"))
    bits = [vdd * ((code >> k) & 1) for k in range(3)]
    aux = "\n".join(f"xaux{k} up upb dn dnb aux_out dump vbp vbpc vbn vbnc vdd 0 cp"
                    for k in range(1, AUX_SLICES + 1))
    r4c4 = "\n".join(placed(parts["r4"] + parts["c4"], {"out": "amp_out", "vctrl": "amp_ctrl", "vss": "0"}, "load_"))
    r1 = "\n".join(placed(parts["r1"], {"aux": "r1_a", "vcm": "vcm", "vss": "0"}, "n"))
    r4 = "\n".join(placed(parts["r4"], {"out": "r4_a", "vctrl": "vcm", "vss": "0"}, "n"))
    mapping = {"a": "var_a", "b": "var_b", "vctrl": "var_ctrl", "pd": "pd", "vdd": "vdd", "vss": "0"}
    runs = "\n".join(noise_run(k, output, source, f"noise_{name}.txt")
                     for k, (name, output, source) in enumerate(DEVICE_OUTPUTS))
    varactor = "\n".join(placed(varactor, mapping, "var_", inner="var_"))
    text = head("device noise of the loop at its lock point", header, netlist)
    return text + DEVICE_DECK.format(bias=BIAS.format(vdd=vdd), diodes=bias_diodes("ib_vco", "ib_div", "ib_out"),
                                     t2=bits[2], t1=bits[1], t0=bits[0], vdd=vdd, aux=aux, r4c4=r4c4, r1=r1, r4=r4,
                                     tank_cm=TANK_CM, vctrl=vctrl, varactor=varactor, runs=runs,
                                     reference=NOISE_REFERENCE)


# OSCILLATOR IMPULSE SENSITIVITY

# Two identical copies run in one transient, so they share every time step and
# the numerical phase error cancels in their difference. Only one is kicked.
ISF_DECK = """
vdd vdd 0 {vdd}
vctrl vctrl 0 {vctrl:.4f}
vb3 band3 0 {b3}
vb2 band2 0 {b2}
vb1 band1 0 {b1}
vb0 band0 0 {b0}

.subckt oscillator_copy tankp tankn vctrl band3 band2 band1 band0 vdd vss
xbias ib_cp ib_opamp ib_vco ib_div ib_out vcm vss vdd vss bias
{diodes}
xosc tankp tankn vctrl band3 band2 band1 band0 ib_vco vss vdd vss oscillator
cwtankp tankp vss 15f $ wire load estimate, tank to prescaler and output buffer
cwtankn tankn vss 15f $ wire load estimate, tank to prescaler and output buffer
.ends oscillator_copy

xquiet qa qb vctrl band3 band2 band1 band0 vdd 0 oscillator_copy
xkicked ka kb vctrl band3 band2 band1 band0 vdd 0 oscillator_copy
istartq qa qb pulse(0 1m 10p 10p 10p 100p 1)
istartk ka kb pulse(0 1m 10p 10p 10p 100p 1)
.ic v(qa)={tank_cm} v(qb)={tank_cm} v(ka)={tank_cm} v(kb)={tank_cm}

* KICKS
* Differential kicks move charge from kb to ka, common-mode kicks add it to both.
ikick_dm kb ka pwl({dm})
ikick_cma 0 ka pwl({cm})
ikick_cmb 0 kb pwl({cm})

.options method=trap
.control
set wr_singlescale
tran {step} {stop} {save} {step}
wrdata isf.txt v(qa) v(qb) v(ka) v(kb)
.endc
.end
"""


def kick_times(period):
    spacing = KICK_SPACING_CYCLES * period
    times = SETTLE + spacing * np.arange(2 * KICKS)
    return times[:KICKS], times[KICKS:], SETTLE + spacing * (2 * KICKS + 0.5)


def kick_pwl(times):
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = [(0.0, 0.0)]
    for t in times:
        points += [(t, 0.0), (t + KICK_WIDTH / 2, peak), (t + KICK_WIDTH, 0.0)]
    return " ".join(f"{t:.6e} {i:.6e}" for t, i in points)


def isf_deck(header, netlist, vdd, band, vctrl, f_out):
    dm, cm, stop = kick_times(1 / f_out)
    bits = [vdd * ((band >> k) & 1) for k in range(4)]
    diodes = bias_diodes("ib_cp", "ib_opamp", "ib_div", "ib_out", vss="vss")
    text = head("oscillator impulse sensitivity from charge kicks", header, netlist, ("oscillator",))
    return text + ISF_DECK.format(vdd=vdd, vctrl=vctrl, b3=bits[3], b2=bits[2], b1=bits[1], b0=bits[0],
                                  diodes=diodes, tank_cm=TANK_CM, dm=kick_pwl(dm), cm=kick_pwl(cm),
                                  step=KICK_STEP, stop=stop, save=SETTLE - 1e-9)


def phase_steps(time, quiet, kicked, kicks, t_end):
    """Phase shift in radians that each kick leaves, with the kick's phase in the quiet cycle.

    The shift is read from the zero crossings of both directions, as the
    change of the kicked copy's lag behind the quiet copy from just before
    one kick to just before the next.
    """
    quiet_edges = edges.crossings(time, quiet, 0.0, "both")
    kicked_edges = edges.crossings(time, kicked, 0.0, "both")
    rises = edges.crossings(time, quiet, 0.0, "rise")
    if len(quiet_edges) != len(kicked_edges):
        raise ValueError(f"the kicked copy has {len(kicked_edges)} zero crossings, the quiet one {len(quiet_edges)}")
    if len(rises) < 3:
        raise ValueError("the quiet copy does not oscillate")
    period = float(np.median(np.diff(rises)))
    if np.max(np.abs(kicked_edges - quiet_edges)) > 0.25 * period:
        raise ValueError("the kicked copy slipped by more than a quarter cycle")
    lag = kicked_edges - quiet_edges

    def lag_before(t):
        chosen = np.flatnonzero(quiet_edges < t)[-2:]
        if len(chosen) < 2 or quiet_edges[chosen[0]] < t - 1.5 * period:
            raise ValueError(f"no full cycle of crossings before {t:.3e} s")
        return float(np.mean(lag[chosen]))

    bounds = list(kicks) + [t_end]
    steps, phases = [], []
    for k, t in enumerate(kicks):
        steps.append(-2 * math.pi * (lag_before(bounds[k + 1]) - lag_before(t)) / period)
        last = rises[rises <= t]
        if len(last) == 0:
            raise ValueError(f"no rising crossing before the kick at {t:.3e} s")
        centre = t + KICK_WIDTH / 2
        phases.append(2 * math.pi * ((centre - last[-1]) / period % 1.0))
    return np.array(phases), np.array(steps), period


def periodic_interpolate(phases, values, at):
    order = np.argsort(phases)
    x = np.asarray(phases)[order]
    y = np.asarray(values)[order]
    x = np.concatenate([x - 2 * math.pi, x, x + 2 * math.pi])
    y = np.concatenate([y, y, y])
    return np.interp(np.asarray(at) % (2 * math.pi), x, y)


# OSCILLATOR NOISE AT THE CYCLE'S BIAS POINTS

BIAS_POINT_DECK = """
vdd vdd 0 {vdd}
vpd pd 0 0
xbias ib_cp ib_opamp ib_vco ib_div ib_out vcm pd vdd 0 bias
{diodes}
vctrl vctrl 0 {vctrl:.4f}
vb3 band3 0 {b3}
vb2 band2 0 {b2}
vb1 band1 0 {b1}
vb0 band0 0 {b0}
xosc tankp tankn vctrl band3 band2 band1 band0 ib_vco pd vdd 0 oscillator
cwtankp tankp 0 15f $ wire load estimate, tank to prescaler and output buffer
cwtankn tankn 0 15f $ wire load estimate, tank to prescaler and output buffer

* TANK HELD AT ONE POINT OF THE CYCLE
vhold_a tankp 0 {tank_cm}
vhold_b tankn 0 {tank_cm}
hdm_a dm_half 0 vhold_a 0.5
hdm_b dm dm_half vhold_b -0.5
hcm_a cm_half 0 vhold_a 0.5
hcm_b cm cm_half vhold_b 0.5
{reference}
.options method=trap
.control
{runs}
.endc
.end
"""


def bias_point_deck(header, netlist, vdd, band, vctrl, points):
    bits = [vdd * ((band >> k) & 1) for k in range(4)]
    runs = []
    for j, (va, vb) in enumerate(points):
        runs += [f"alter vhold_a dc={va:.5f}", f"alter vhold_b dc={vb:.5f}",
                 noise_run(2 * j, "v(dm)", "vref", f"bias_dm_{j}.txt"),
                 noise_run(2 * j + 1, "v(cm)", "vref", f"bias_cm_{j}.txt")]
    diodes = bias_diodes("ib_cp", "ib_opamp", "ib_div", "ib_out")
    text = head("oscillator noise at points of its cycle", header, netlist, ("oscillator",))
    return text + BIAS_POINT_DECK.format(vdd=vdd, diodes=diodes, vctrl=vctrl, b3=bits[3], b2=bits[2],
                                         b1=bits[1], b0=bits[0], tank_cm=TANK_CM, runs="\n".join(runs),
                                         reference=NOISE_REFERENCE)


# BUDGET

def cycle_points(time, va, vb, t_from):
    """Tank voltages at BIAS_POINTS equally spaced phases of one quiet cycle after t_from, with their phases."""
    rises = edges.crossings(time, va - vb, 0.0, "rise")
    rises = rises[rises >= t_from]
    if len(rises) < 2:
        raise ValueError("no full quiet cycle to take bias points from")
    period = rises[1] - rises[0]
    phases = 2 * math.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    times = rises[0] + period * phases / (2 * math.pi)
    return phases, list(zip(np.interp(times, time, va), np.interp(times, time, vb)))


def noise_budget(run_dir, header, netlist, vdd, loop, measured):
    """Output phase noise by source and jitter from 10 kHz to 40 MHz, estimated from simulated device noise.

    The pumps, the op-amp, R1, R4 and the varactor's gate bias come from
    .noise at the lock point, and the oscillator from its impulse sensitivity
    (charge kicks in one transient) with .noise at points of its cycle. Each
    is carried through the loop's transfer functions to the output.
    """
    run_dir = os.path.abspath(run_dir)
    f_carrier = loop.n / loop.t_ref
    code = trim_code(measured, loop.i_main)
    band, vctrl = lock_point(measured, f_carrier)

    # DEVICE NOISE AND KICKS
    decks = [("device_noise", device_deck(header, netlist, vdd, code, vctrl)),
             ("isf", isf_deck(header, netlist, vdd, band, vctrl, f_carrier))]
    # A transient operating point hid a floating node in the device deck, so every noise deck refuses one.
    with ThreadPoolExecutor(WORKERS) as pool:
        list(pool.map(lambda deck: simulate(*deck, run_dir, refuse_transient_op=True), decks))

    time, qa, qb = wave.read_wrdata(os.path.join(run_dir, "isf.txt"))[:3]

    # BIAS POINTS OF THE CYCLE
    _, points = cycle_points(time, qa, qb, SETTLE - 0.5e-9)
    simulate("bias_points", bias_point_deck(header, netlist, vdd, band, vctrl, points), run_dir,
             refuse_transient_op=True)
    return budget_from_runs(run_dir, loop, measured)


def budget_from_runs(run_dir, loop, measured):
    """The budget from the files that noise_budget's runs left in run_dir."""
    f_carrier = loop.n / loop.t_ref
    code = trim_code(measured, loop.i_main)
    band, vctrl = lock_point(measured, f_carrier)
    time, qa, qb, ka, kb = wave.read_wrdata(os.path.join(run_dir, "isf.txt"))
    dm_kicks, cm_kicks, stop = kick_times(1 / f_carrier)
    quiet, kicked = qa - qb, ka - kb
    dm_phases, dm_steps, period = phase_steps(time, quiet, kicked, dm_kicks, cm_kicks[0])
    cm_phases, cm_steps, _ = phase_steps(time, quiet, kicked, cm_kicks, stop - 0.5 * period)
    phases, _ = cycle_points(time, qa, qb, SETTLE - 0.5e-9)

    # SWEEPS AND SENSITIVITIES
    sweeps = {name: read_spectrum(run_dir, f"noise_{name}.txt") for name, _, _ in DEVICE_OUTPUTS}
    duty = measured["pfd"]["reset_delay_s"] / loop.t_ref
    ports = []
    for mode, kick_phases, steps in (("dm", dm_phases, dm_steps), ("cm", cm_phases, cm_steps)):
        sensitivity = periodic_interpolate(kick_phases, steps / KICK_CHARGE, phases)
        bias = [read_spectrum(run_dir, f"bias_{mode}_{j}.txt") for j in range(BIAS_POINTS)]
        ports.append((sensitivity, bias[0][0], [density for _, density in bias]))
    figures = noise.budget(loop, duty, sweeps, ports, period)

    levels, total = figures["levels"], figures["total"]
    result = {
        "kind": "estimate from simulated device noise",
        "jitter_ps": figures["jitter_ps"],
        "sources": figures["sources"],
        "spectrum": {"f_hz": figures["f_hz"].tolist(), **{name: levels[name].tolist() for name in SOURCES},
                     "total": total.tolist()},
        "lock_point": {"band": band, "vctrl_v": vctrl, "trim_code": code, "f_carrier_hz": f_carrier,
                       "pump_duty": duty},
        "isf": {"dm_phase_rad": dm_phases.tolist(), "dm_step_rad_per_c": (dm_steps / KICK_CHARGE).tolist(),
                "cm_phase_rad": cm_phases.tolist(), "cm_step_rad_per_c": (cm_steps / KICK_CHARGE).tolist(),
                "kick_charge_c": KICK_CHARGE, "period_s": period},
    }
    write_csv(os.path.join(run_dir, "phase_noise_estimate.csv"), figures["f_hz"], levels, total)
    return result


def write_csv(path, f, levels, total):
    with open(path, "w") as handle:
        handle.write("f_hz," + ",".join(f"{name}_dbc_hz" for name in SOURCES) + ",total_dbc_hz\n")
        for k in range(len(f)):
            values = [levels[name][k] for name in SOURCES] + [total[k]]
            handle.write(f"{f[k]:.6e}," + ",".join(f"{v:.3f}" for v in values) + "\n")
