import os
import sys
import threading
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
from benches import ngspice  # noqa: E402
from measure import frequency, wave  # noqa: E402
PARENTS = ("oscillator", "divider_output", "divider")

TANK_CM = 0.65
STEP = 5e-12
STOP = 9e-9
MEASURE_FROM = 5e-9
MIN_SWING = 0.15
MIN_GATE_CHANGE = 0.002
MIN_PRESET_GAIN = 0.2
TRIAL_OFFSET = 0.01
MAX_GATE_RESIDUAL = 0.02
KICK = 1e-3
R4 = "xr4 vset vctrl 0 sky130_fd_pr__res_high_po w=1 l=14.3"

# SHORT START
# An 8 mA kick brings the tank near its full swing within 2 ns, and the frequency is read
# over the six cycles after that. vctrl is driven through 50 ohm instead of R4, because
# the charge that the varactor moves while the tank starts holds vctrl about 10 mV high
# behind R4 for tens of ns, which raises every point near VCM.
SHORT_START = {"stop": 3.5e-9, "measure_from": 2.0e-9, "save_from": 1.9e-9, "kick": 8e-3, "vctrl_ohms": 50}

Tuning = namedtuple("Tuning", "band vctrl f_hz swing_v common_mode_v current_a gate_shift_v correction_hz",
                    defaults=(0.0,))

DECK = """{title}
.include {header}
.include {netlist}
{parents}

.param vc={vctrl:.4f} bit3=0 bit2=0 bit1=0 bit0=0 gate=0

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vddosc vddosc 0 {vdd}
vpd pd 0 0
xbias ib_cp ib_opamp ib_vco ib_div ib_out vcm pd vdd 0 bias
xmcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pump bias diode
xmop ib_opamp ib_opamp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ op-amp bias diode

* CONTROL VOLTAGE THROUGH R4 AND C4
vset vset 0 {{vc}}
{r4}
xc4 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
cwvctrl vctrl 0 30f $ wire load estimate, run to the varactor

* BAND CODE
vband3 band3 0 {{bit3*{vdd}}}
vband2 band2 0 {{bit2*{vdd}}}
vband1 band1 0 {{bit1*{vdd}}}
vband0 band0 0 {{bit0*{vdd}}}

xosc tankp tankn vctrl band3 band2 band1 band0 ib_vco pd vddosc 0 oscillator

* TANK LOADS
* The divide chain is held in reset, so only the prescaler runs, as it does during the search.
xdiv tankp tankn vdd clk2g clk1g tap32 tap64 ib_div pd vdd 0 divider
xout tankp tankn clk2g clk1g 0 0 0 vdd clk_out ib_out pd vdd 0 outbuf
cload clk_out 0 100f

* START-UP KICK
* The tank starts at its running common mode, because the coupling capacitors of the
* varactor, the bank and the loads discharge through their bias resistors in about 30 ns.
ikick tankp tankn pulse(0 {kick:.4g} 10p 10p 10p 100p 1)
.ic v(tankp)={tank_cm:.4f} v(tankn)={tank_cm:.4f}
* The prescaler latches are symmetric and can sit at their metastable point.
.ic v(xdiv.xscl.mp)={vdd} v(xdiv.xscl.mn)={vdd_low:.3f} v(xdiv.xscl.sp)={vdd_low:.3f} v(xdiv.xscl.sn)={vdd}
{gate_ic}
.options method=trap
.control
set wr_singlescale
{gate_op}{runs}
rusage
.endc
.end
"""

GATE_A = "xosc.xvaractor.ga"
GATE_B = "xosc.xvaractor.gb"
GATE_BIAS = "xosc.xvaractor.vb"

GATE_IC = ".ic v({gate_a})={{gate}} v({gate_b})={{gate}}\n"
GATE_OP = """op
set gatebias = "$&v({gate_bias})"
destroy all
"""

RUN = """{preset}alterparam vc={vctrl:.4f}
alterparam bit3={bits[3]}
alterparam bit2={bits[2]}
alterparam bit1={bits[1]}
alterparam bit0={bits[0]}
reset
tran {step:.4e} {stop:.4e} {save_from:.4e} {step:.4e}
wrdata {data} v(tankp) v(tankn) i(vddosc) v({gate_a}) v({gate_b}) v({gate_bias})
destroy all"""


def data_name(name, index):
    return f"{name}_{index}.txt"


def oscillator_deck(points, name, header, netlist, vdd, title=None, tank_cm=TANK_CM, step=STEP, stop=STOP,
                    save_from=MEASURE_FROM - 1e-9, kick=KICK, vctrl_ohms=None, gate_offsets=None):
    """Deck text that runs the oscillator with its real loads at each (band, vctrl) of points.

    The oscillator is loaded by the divider (held in reset) and the output buffer (tap 0, enabled,
    100 fF on clk_out), every bias current comes from the bias block, and vctrl is driven through
    R4 and C4 of the loop filter. Each point is a transient of stop seconds at a step of step,
    started from a tank common mode of tank_cm with a 100 ps kick of kick amperes, with the prescaler
    latches set. vctrl_ohms, if given, replaces R4 with a plain resistor of that value, so that vctrl
    settles at once from the charge the varactor moves while the tank starts. gate_offsets, if given,
    holds one voltage a point: both varactor gates start that far above their bias node, whose
    voltage an operating point at the start of the deck gives.
    Point k writes v(tankp), v(tankn), i(vddosc) and the two gates and their bias node from save_from
    on to NAME_k.txt. header and netlist are $SIGNOFF_HEADER and $SIGNOFF_NETLIST, whose cells must
    include the oscillator's leaves, scl_div2, tspc_div2, outbuf and bias.
    """
    if gate_offsets is not None and len(gate_offsets) != len(points):
        raise ValueError("gate_offsets needs one offset a point")
    runs = []
    for index, (band, vctrl) in enumerate(points):
        bits = [(band >> k) & 1 for k in range(4)]
        preset = ""
        if gate_offsets is not None:
            preset = f"let preset = $gatebias + {gate_offsets[index]:.5f}\nalterparam gate=$&preset\n"
        runs.append(RUN.format(vctrl=vctrl, bits=bits, step=step, stop=stop, save_from=save_from,
                               data=data_name(name, index), preset=preset, gate_a=GATE_A, gate_b=GATE_B,
                               gate_bias=GATE_BIAS))
    parents = "\n".join(f".include {ROOT}/blocks/{parent}.spice" for parent in PARENTS)
    gate_ic, gate_op = "", ""
    if gate_offsets is not None:
        gate_ic = GATE_IC.format(gate_a=GATE_A, gate_b=GATE_B)
        gate_op = GATE_OP.format(gate_bias=GATE_BIAS)
    return DECK.format(title=title or f"oscillator with its loads, {name}", header=header, netlist=netlist,
                       parents=parents, vctrl=points[0][1], vdd=vdd, tank_cm=tank_cm, vdd_low=vdd - 0.5, kick=kick,
                       r4=R4 if vctrl_ohms is None else f"r4 vset vctrl {vctrl_ohms:g}",
                       gate_ic=gate_ic, gate_op=gate_op, runs="\n".join(runs))


def read_point(path, band, vctrl, measure_from=MEASURE_FROM):
    """Tuning of one point from its wrdata file; a tank that does not swing raises ValueError."""
    columns = wave.read_wrdata(path)
    if len(columns) != 7:
        raise ValueError(f"{path}: {len(columns) - 1} signals, expected 6")
    time, positive, negative, current, gate_a, gate_b, gate_bias = columns
    tank = positive - negative
    window = time >= measure_from
    swing = 0.5 * float(tank[window].max() - tank[window].min())
    if swing < MIN_SWING:
        raise ValueError(f"band {band} at {vctrl:.3f} V does not oscillate ({swing:.3f} V peak)")
    f_hz = frequency.mean_frequency(time, tank, 0.0, t_start=measure_from)
    common_mode = float(np.mean(0.5 * (positive + negative)[window]))
    gate_shift = float(np.mean(0.5 * (gate_a + gate_b)[window] - gate_bias[window]))
    return Tuning(band, vctrl, f_hz, swing, common_mode, -float(np.mean(current[window])), gate_shift)


def run_points(points, name, run_dir, header, netlist, vdd, workers, measure_from, gate_offsets=None,
               **deck_options):
    """Tuning of each point as read, from decks that run side by side."""
    workers = max(1, min(workers, len(points)))
    parts = [list(range(len(points)))[part::workers] for part in range(workers)]
    decks = []
    for part, indices in enumerate(parts):
        deck_name = name if workers == 1 else f"{name}_part{part}"
        decks.append((deck_name, indices))

    def run(deck):
        deck_name, indices = deck
        offsets = None if gate_offsets is None else [gate_offsets[i] for i in indices]
        text = oscillator_deck([points[i] for i in indices], deck_name, header, netlist, vdd,
                               gate_offsets=offsets, **deck_options)
        ngspice.simulate(deck_name, text, run_dir)

    with ThreadPoolExecutor(workers) as pool:
        list(pool.map(run, decks))

    results = [None] * len(points)
    for deck_name, indices in decks:
        for position, index in enumerate(indices):
            band, vctrl = points[index]
            path = os.path.join(run_dir, data_name(deck_name, position))
            results[index] = read_point(path, band, vctrl, measure_from)
    return results


def calibration_band(points):
    """The band with the most points, nearest the middle of the bank on a tie."""
    bands = [band for band, _ in points]
    return min(set(bands), key=lambda band: (-bands.count(band), abs(band - 7.5), band))


def trial_offset(shift):
    """Gate preset of the second calibration run: the shift undone, or a fixed step where it is small."""
    return -shift if abs(shift) >= TRIAL_OFFSET / 2 else TRIAL_OFFSET


def preset_offsets(unset, preset):
    """Gate preset for each control voltage that puts the gate mean on its bias node.

    unset is one band run with the gates started at their bias node, and preset the same band
    started at trial_offset of the shift read in unset. The gate mean moves less than the preset,
    because the swing rectifies differently at the new bias, so the offset is taken on a line
    through both runs.
    """
    offsets = {}
    for first, second in zip(unset, preset):
        if (first.band, first.vctrl) != (second.band, second.vctrl):
            raise ValueError("calibration points do not match")
        trial = trial_offset(first.gate_shift_v)
        gain = (second.gate_shift_v - first.gate_shift_v) / trial
        if not MIN_PRESET_GAIN < gain < 1 / MIN_PRESET_GAIN:
            raise ValueError(f"band {first.band} at {first.vctrl:.3f} V: the gate mean moved {gain:.2f} V "
                             "a volt of preset")
        offsets[first.vctrl] = -first.gate_shift_v / gain
    return offsets


def gate_slopes(runs):
    """df/dV of the gate mean at each control voltage, from a line through the runs of one band.

    runs holds the calibration points of each run in the same order. The reference frequency is
    that of the last run.
    """
    slopes = {}
    for same in zip(*runs):
        if len({(point.band, point.vctrl) for point in same}) != 1:
            raise ValueError("calibration points do not match")
        means = np.array([point.gate_shift_v for point in same])
        if np.ptp(means) < MIN_GATE_CHANGE:
            raise ValueError(f"band {same[0].band} at {same[0].vctrl:.3f} V: the presets moved the gates "
                             f"by {1e3 * np.ptp(means):.1f} mV only")
        slope = np.polyfit(means, [point.f_hz for point in same], 1)[0]
        slopes[same[0].vctrl] = (float(slope), same[-1].f_hz)
    return slopes


def settle(point, slope, reference_hz):
    """A point moved to the gate mean of its bias node along the slope, scaled as f cubed."""
    if abs(point.gate_shift_v) > MAX_GATE_RESIDUAL:
        raise ValueError(f"band {point.band} at {point.vctrl:.3f} V: gate mean {1e3 * point.gate_shift_v:.1f} mV "
                         "off its bias after the preset")
    correction = -slope * (point.f_hz / reference_hz) ** 3 * point.gate_shift_v
    return point._replace(f_hz=point.f_hz + correction, correction_hz=correction)


class Calibration:
    """Gate presets and frequency slopes of one band at each control voltage, for one deck setup.

    tune fills it for the control voltages it lacks and reuses it on later calls, so a bench that
    tunes a few points at a time calibrates each control voltage once. Calls from several threads
    may share one, and wait for each other only while one of them calibrates.
    """

    def __init__(self):
        self.band = None
        self.setup = None
        self.offsets = {}
        self.slopes = {}
        self.lock = threading.Lock()

    def bind(self, setup):
        if self.setup is None:
            self.setup = setup
        elif setup != self.setup:
            raise ValueError("the gate calibration was made for another deck setup")

    def missing(self, points):
        return sorted({vctrl for _, vctrl in points} - set(self.offsets))


def tune(points, name="tune", run_dir=None, header=None, netlist=None, vdd=None, workers=1,
         measure_from=MEASURE_FROM, settled=True, calibration=None, **deck_options):
    """Run the oscillator deck at each (band, vctrl) of points and return a Tuning for each, in order.

    Tuning fields: band, vctrl (V), f_hz (tank frequency from the zero crossings of
    v(tankp) - v(tankn) after measure_from), swing_v (peak differential), common_mode_v,
    current_a (oscillator supply), gate_shift_v (mean of the varactor gates less their bias node)
    and correction_hz (added to f_hz by the settling below). run_dir, header, netlist and vdd
    default to $SIGNOFF_DIR, $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_VDD. The points are
    split over workers decks that run side by side, each one ngspice thread. deck_options go to
    oscillator_deck (title, tank_cm, step, stop, save_from, kick, vctrl_ohms).

    With settled, the frequencies are those with the varactor gates at their running bias. One
    band is first run at each control voltage with the gates at their bias node, which gives the
    shift of the gate mean under the swing, and again with the gates preset by that shift (or by
    10 mV where the shift is under 5 mV). Every point then starts from the preset that a line
    through these two runs gives, and what remains of the shift is taken out along the slope of
    frequency against gate mean in that band. A Calibration passed as calibration keeps these
    presets and slopes for later calls with the same deck setup, which then run only their own
    points at the control voltages already calibrated. Raises RuntimeError if ngspice fails and
    ValueError if a point does not oscillate or its gates cannot be settled.
    """
    run_dir = run_dir or os.environ["SIGNOFF_DIR"]
    header = header or os.environ["SIGNOFF_HEADER"]
    netlist = netlist or os.environ["SIGNOFF_NETLIST"]
    vdd = float(vdd if vdd is not None else os.environ["SIGNOFF_VDD"])
    points = [(int(band), float(vctrl)) for band, vctrl in points]
    if not points:
        raise ValueError("no tuning points given")
    common = dict(run_dir=run_dir, header=header, netlist=netlist, vdd=vdd, workers=workers,
                  measure_from=measure_from, **deck_options)
    if not settled:
        return run_points(points, name, **common)

    calibration = calibration if calibration is not None else Calibration()
    setup = (header, netlist, vdd, measure_from,
             tuple(sorted((key, value) for key, value in deck_options.items() if key != "title")))
    calibration.bind(setup)
    if not calibration.missing(points):
        return settled_points(points, name, calibration, common)
    with calibration.lock:
        return settled_points(points, name, calibration, common)


def settled_points(points, name, calibration, common):
    """Points run from their gate presets and settled, after calibrating the control voltages missing."""
    # GATE SHIFT UNDER THE SWING
    band = calibration.band if calibration.band is not None else calibration_band(points)
    missing = [(band, vctrl) for vctrl in calibration.missing(points)]
    if missing:
        unset = run_points(missing, f"{name}_gates", gate_offsets=[0.0] * len(missing), **common)
        first = run_points(missing, f"{name}_gates_preset",
                           gate_offsets=[trial_offset(point.gate_shift_v) for point in unset], **common)
        offsets = {**calibration.offsets, **preset_offsets(unset, first)}
    else:
        offsets = calibration.offsets

    # PRESET RUN
    # The calibration's third run goes with the points, so a first call costs no extra deck.
    todo = points + [point for point in missing if point not in points]
    found = run_points(todo, name, gate_offsets=[offsets[vctrl] for _, vctrl in todo], **common)
    by_point = dict(zip(todo, found))
    if missing:
        slopes = gate_slopes([unset, first, [by_point[point] for point in missing]])
        # Slopes go in before the offsets, which other threads read to see what is calibrated.
        calibration.band = band
        calibration.slopes = {**calibration.slopes, **slopes}
        calibration.offsets = offsets
    return [settle(by_point[point], *calibration.slopes[point[1]]) for point in points]
