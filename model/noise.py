import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
from measure import edges, wave  # noqa: E402
from model import loopgain  # noqa: E402
from benches.ngspice import simulate  # noqa: E402
from model.blocks import AUX_SLICES, BIAS, TANK_CM, bias_diodes, device_lines, filter_parts, head, placed  # noqa: E402

F_LOW = 10e3
F_HIGH = 40e6
POINTS_PER_DECADE = 20
WORKERS = 2

SOURCES = ("pump_main", "pump_aux", "opamp", "r1", "r4", "varactor_gate", "oscillator")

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


# INTEGRATION

def integrated_jitter(f_hz, l_dbc, f_carrier, f_low=F_LOW, f_high=F_HIGH):
    """RMS jitter in seconds of a single-sideband phase noise L(f) in dBc/Hz, integrated from f_low to f_high.

    L(f) is taken as a power law between the given points, and both
    sidebands are counted, so the phase variance is 2 times the integral of L.
    """
    f = np.asarray(f_hz, dtype=float)
    level = np.asarray(l_dbc, dtype=float)
    if f.ndim != 1 or f.shape != level.shape or len(f) < 2:
        raise ValueError("phase noise needs matching frequency and level vectors of two points or more")
    if not np.all(np.isfinite(f)) or not np.all(np.isfinite(level)):
        raise ValueError("phase noise holds a NaN or infinite value")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must be positive and rising")
    if not f_carrier > 0 or not 0 < f_low < f_high:
        raise ValueError("carrier and integration limits must be positive and ordered")
    if f[0] > f_low * (1 + 1e-9) or f[-1] < f_high * (1 - 1e-9):
        raise ValueError(f"the spectrum covers {f[0]:.3g} to {f[-1]:.3g} Hz, not {f_low:.3g} to {f_high:.3g} Hz")

    # Clip the spectrum to the limits, interpolating the end points in log-log
    log_f = np.log(f)
    log_l = level * math.log(10) / 10
    inside = (f > f_low) & (f < f_high)
    grid = np.concatenate([[math.log(f_low)], log_f[inside], [math.log(f_high)]])
    values = np.interp(grid, log_f, log_l)

    total = 0.0
    for k in range(len(grid) - 1):
        f1, f2 = math.exp(grid[k]), math.exp(grid[k + 1])
        p1, p2 = math.exp(values[k]), math.exp(values[k + 1])
        slope = (values[k + 1] - values[k]) / (grid[k + 1] - grid[k])
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * (grid[k + 1] - grid[k])
        else:
            total += (p2 * f2 - p1 * f1) / (slope + 1)
    return math.sqrt(2 * total) / (2 * math.pi * f_carrier)


def budget_grid(f_low=F_LOW, f_high=F_HIGH, per_decade=POINTS_PER_DECADE):
    decades = math.log10(f_high / f_low)
    return np.geomspace(f_low, f_high, int(round(decades * per_decade)) + 1)


def interpolate_density(f_from, density, f_to):
    """Noise density at f_to, interpolated in log-log from a sweep."""
    f_from = np.asarray(f_from, dtype=float)
    density = np.asarray(density, dtype=float)
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise ValueError("a noise density is zero, negative or not finite")
    return np.exp(np.interp(np.log(f_to), np.log(f_from), np.log(density)))


def windowed_density(f, sweep, density, duty, f_ref, harmonics=None):
    """Baseband density of a stationary noise passed only for duty of each reference period.

    A rectangular window of that duty has Fourier coefficients
    duty * sinc(k * duty), so the density at f gathers the source density at
    every |f - k f_ref| weighted by their squares. Beyond the sweep the
    source is taken at its last value, which adds the rest of the window's
    power, duty minus the sum over the harmonics used.
    """
    f = np.asarray(f, dtype=float)
    sweep = np.asarray(sweep, dtype=float)
    if not 0 < duty < 1:
        raise ValueError(f"the duty {duty} is not between 0 and 1")
    if harmonics is None:
        harmonics = int(sweep[-1] // f_ref)
    k = np.arange(-harmonics, harmonics + 1)
    weights = (duty * np.sinc(k * duty)) ** 2
    shifted = np.abs(f[:, None] - k[None, :] * f_ref)
    shifted = np.clip(shifted, sweep[0], sweep[-1])
    values = interpolate_density(sweep, density, shifted.ravel()).reshape(shifted.shape)
    return values @ weights + (duty - weights.sum()) * float(density[-1])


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
    mapping = {"a": "var_a", "b": "var_b", "vctrl": "var_ctrl", "vdd": "vdd", "vss": "0"}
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


def oscillator_phase_noise(f, sensitivity, densities, f_carrier, sweep):
    """Phase noise density (rad^2/Hz, single-sided) of one injection port.

    sensitivity is the phase step per coulomb at each bias point of the
    cycle, and densities the port's noise current sweeps (A^2/Hz) there over
    the frequencies of sweep. Noise at the offset f is slow against the
    cycle, so it acts through the mean of the sensitivity weighted by its
    amplitude at each point. Noise near the carrier and its harmonics acts
    through the rest of the mean square, taken at the carrier.
    """
    f = np.asarray(f, dtype=float)
    h = np.asarray(sensitivity, dtype=float)
    slow = np.array([interpolate_density(sweep, density, f) for density in densities])
    carrier = np.array([float(interpolate_density(sweep, density, f_carrier)) for density in densities])
    baseband = np.mean(h[:, None] * np.sqrt(slow), axis=0) ** 2
    folded = float(np.mean(h ** 2 * carrier) - np.mean(h * np.sqrt(carrier)) ** 2)
    return (baseband + folded) / (2 * math.pi * f) ** 2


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
    with ThreadPoolExecutor(WORKERS) as pool:
        list(pool.map(lambda deck: simulate(*deck, run_dir), decks))

    time, qa, qb = wave.read_wrdata(os.path.join(run_dir, "isf.txt"))[:3]

    # BIAS POINTS OF THE CYCLE
    _, points = cycle_points(time, qa, qb, SETTLE - 0.5e-9)
    simulate("bias_points", bias_point_deck(header, netlist, vdd, band, vctrl, points), run_dir)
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

    # SOURCES AT THE OUTPUT
    f = budget_grid()
    s = 2j * math.pi * f
    error = 1 / (1 + loopgain.open_loop(loop, f))
    to_phase = np.abs(loopgain.vctrl_to_phase(loop, f)) ** 2 * np.abs(error) ** 2
    output_pole = 1 / (1 + s * loop.r4 * (loop.c4 + loop.c_vctrl))
    duty = measured["pfd"]["reset_delay_s"] / loop.t_ref

    spectra = {}
    for name, node in (("pump_main", "main"), ("pump_aux", "aux")):
        sweep, density = read_spectrum(run_dir, f"noise_{name}.txt")
        current = windowed_density(f, sweep, density, duty, 1 / loop.t_ref)
        spectra[name] = current * np.abs(loopgain.filter_transimpedance(loop, f, node)) ** 2 * to_phase
    sweep, density = read_spectrum(run_dir, "noise_r1.txt")
    spectra["r1"] = (interpolate_density(sweep, density, f) * np.abs(loopgain.filter_transimpedance(loop, f, "aux")) ** 2
                     * to_phase)
    sweep, density = read_spectrum(run_dir, "noise_opamp.txt")
    noise_gain = 1 + loop.c_main / loop.c2
    spectra["opamp"] = interpolate_density(sweep, density, f) * noise_gain ** 2 * np.abs(output_pole) ** 2 * to_phase
    sweep, density = read_spectrum(run_dir, "noise_r4.txt")
    spectra["r4"] = interpolate_density(sweep, density, f) * np.abs(loop.r4 * output_pole) ** 2 * to_phase
    sweep, density = read_spectrum(run_dir, "noise_varactor_gate.txt")
    spectra["varactor_gate"] = interpolate_density(sweep, density, f) * to_phase

    oscillator = np.zeros_like(f)
    for mode, kick_phases, steps in (("dm", dm_phases, dm_steps), ("cm", cm_phases, cm_steps)):
        sensitivity = periodic_interpolate(kick_phases, steps / KICK_CHARGE, phases)
        sweeps = [read_spectrum(run_dir, f"bias_{mode}_{j}.txt") for j in range(BIAS_POINTS)]
        oscillator += oscillator_phase_noise(f, sensitivity, [d for _, d in sweeps], 1 / period, sweeps[0][0])
    spectra["oscillator"] = oscillator * np.abs(error) ** 2

    # FIGURES
    levels = {name: 10 * np.log10(spectra[name] / 2) for name in SOURCES}
    total = 10 * np.log10(sum(spectra[name] for name in SOURCES) / 2)
    result = {
        "kind": "estimate from simulated device noise",
        "jitter_ps": integrated_jitter(f, total, f_carrier) * 1e12,
        "sources": {name: integrated_jitter(f, levels[name], f_carrier) * 1e12 for name in SOURCES},
        "spectrum": {"f_hz": f.tolist(), **{name: levels[name].tolist() for name in SOURCES},
                     "total": total.tolist()},
        "lock_point": {"band": band, "vctrl_v": vctrl, "trim_code": code, "f_carrier_hz": f_carrier,
                       "pump_duty": duty},
        "isf": {"dm_phase_rad": dm_phases.tolist(), "dm_step_rad_per_c": (dm_steps / KICK_CHARGE).tolist(),
                "cm_phase_rad": cm_phases.tolist(), "cm_step_rad_per_c": (cm_steps / KICK_CHARGE).tolist(),
                "kick_charge_c": KICK_CHARGE, "period_s": period},
    }
    write_csv(os.path.join(run_dir, "phase_noise_estimate.csv"), f, levels, total)
    return result


def write_csv(path, f, levels, total):
    with open(path, "w") as handle:
        handle.write("f_hz," + ",".join(f"{name}_dbc_hz" for name in SOURCES) + ",total_dbc_hz\n")
        for k in range(len(f)):
            values = [levels[name][k] for name in SOURCES] + [total[k]]
            handle.write(f"{f[k]:.6e}," + ",".join(f"{v:.3f}" for v in values) + "\n")
