import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
from ngspice import HEADER, NETLIST, ROOT, RUN_DIR, VDD, compile_verilog_a, prepare, simulate  # noqa: E402,F401
from measure import edges, wave  # noqa: E402

PERIOD = 8e-9
EDGE = 50e-12  # stand-in sources of the hold run
REF_EDGE = 60e-12  # reference source, as in the loop bench
DIV16_EDGE = 60e-12
RESET_END = 1e-9
AUX_SLICES = 5
CELLS = os.path.join("sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")  # under $PDK_ROOT

# SKEW SWEEP
# The skew ramps up and then down by a few ps a cycle. The charge per cycle
# is read from C2 before each reference edge, and the lag of the op-amp and
# of the proportional node cancels between the two ramps.
SETTLE_CYCLES = 6
SWEEP_STEP = 8e-12  # within 0.2 ps of a 4 ps step with the pulse guard, at half the cost
SWEEP_SPAN = 80e-12
SAMPLE_LEAD = 1e-9

# PULSE GUARD
# The step is held to GUARD_STEP from before the earliest detector input edge until the
# pump pulses have ended and the pumps have settled. Left to the truncation error control
# at a 200 ps largest step, the zero moved by 6 ps at tt with the loop's edges.
GUARD_STEP = 20e-12
GUARD_BEFORE = 0.1e-9
GUARD_AFTER = 1.6e-9
MAX_STEP = 1e-9  # between the guard windows, where the pulses have ended
GUARD_SOURCE = os.path.join(ROOT, "benches", "scaffold", "phase", "reference_guard.va")

# Hold is released before the first reference edge. The operating point is
# found in hold, where C2 is shorted and the op-amp follows R1, because with
# C2 open at DC the op-amp would start at a rail.
RELEASE = "pwl(0 {vdd} 4n {vdd} 4.1n 0)"

CORE = """
* SUPPLY AND BIAS
vdd vdd 0 {{vdd}}
vpd pd 0 0
xbias ib_cp ib_opamp ib_vco ib_div ib_out vcm pd vdd 0 bias
xmlvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stands in for the oscillator bias diode
xmldiv ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stands in for the divider bias diode
xmlout ib_out ib_out 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stands in for the output buffer bias diode

* UNTRIMMED, CODE 4
vtrim2 trim2 0 {{vdd}}
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xpumpbias ib_cp trim2 trim1 trim0 vcm vbp vbpc vbn vbnc dump pd vdd 0 cp_bias

* REFERENCE PATH
{ref_path}

* FEEDBACK PATH
{fb_path}

* DETECTOR
vhold hold 0 {hold}
xpfd ref fb hold up upb dn dnb lockwin vdd 0 pfd
xmlwn lockwin_sink lockwin 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic input
xmlwp lockwin_sink lockwin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic input
cwup up 0 10f $ wire load estimate, PFD to six slices
cwupb upb 0 10f $ wire load estimate, PFD to six slices
cwdn dn 0 10f $ wire load estimate, PFD to six slices
cwdnb dnb 0 10f $ wire load estimate, PFD to six slices

* PUMPS
* The main slice takes UP on its dn inputs, so it sinks from the integrator when the reference leads.
xmain dn dnb up upb main dump vbp vbpc vbn vbnc vdd 0 cp
{aux}

* FILTER AND VARACTOR LOAD
xfilter main aux vcm hold vctrl ib_opamp pd vdd 0 loop_filter
{vctrl_load}
"""

# The reference buffer and the tap32 driver are the top's own, with the top's loads on every
# net that they drive, so the detector sees the loop's edges.
REF_BUFFER = """{ref_source}
rref ref_source ref_in 50
xrefbuf ref_in ref ref_clk pd vdd 0 refbuf
cwref ref 0 5f $ wire load estimate, as in the top
xclock_root ref_clk 0 0 vdd vdd ref_clk_tree sky130_fd_sc_hd__clkbuf_8 $ root of the logic's ref_clk tree
xmp_mux_ref mux_ref ref_clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ output buffer reference gate
xmp_mux_sel mux_ref 0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ output buffer reference gate, 4 GHz tap selected
xmn_mux_ref mux_ref ref_clk mux_stack 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output buffer reference gate
xmn_mux_sel mux_stack 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output buffer reference gate, 4 GHz tap selected"""

# rst holds both stages with their outputs high until RESET_END, so tap32 rises on the second,
# fourth and later div16 rises.
FB_DIVIDER = """{fb_source}
vdivrst div_rst 0 pwl(0 {{vdd}} {reset_end:.3e} {{vdd}} {reset_fall:.3e} 0)
xdivout div16 div_rst fb tap64 vdd 0 divider_output
cw16 div16 0 2f $ wire load estimate, as in the divider
cwtap fb 0 10f $ wire load estimate, as in the top
xtap64_root tap64 0 0 vdd vdd tap64_tree sky130_fd_sc_hd__clkbuf_8 $ root of the logic's tap64 tree"""

# The hold run keeps the detector reset, so its inputs see one inverter each in place of the
# two drivers, fed by inverted sources with 50 ps edges. The reference buffer's clock branch
# took half the Newton iterations of that run.
REF_INVERTER = """{ref_source}
rref ref_source ref_in 100
xmrefn ref ref_in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the refbuf output stage
xmrefp ref ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the refbuf output stage
cwref ref 0 20f $ wire load estimate"""

FB_INVERTER = """{fb_source}
rfb fb_source fb_in 100
xmfbn fb fb_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the TSPC output stage
xmfbp fb fb_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the TSPC output stage
cwfb fb 0 20f $ wire load estimate"""

# Two nfet_01v8 varactors as in the oscillator, gates held at the oscillator's
# varactor gate bias (12/13 of vdd), for benches that have no varactor cell.
VARACTOR_STANDIN = """vgate gate 0 {gate:.4f}
xmva vctrl gate vctrl 0 sky130_fd_pr__nfet_01v8 w=90 l=0.5 nf=30 ad=13.05 as=13.92 pd=98.7 ps=105.3 $ varactor of the oscillator
xmvb vctrl gate vctrl 0 sky130_fd_pr__nfet_01v8 w=90 l=0.5 nf=30 ad=13.05 as=13.92 pd=98.7 ps=105.3 $ varactor of the oscillator"""


def aux_slices(inputs="up upb dn dnb"):
    return "\n".join(f"xaux{k} {inputs} aux dump vbp vbpc vbn vbnc vdd 0 cp" for k in range(1, AUX_SLICES + 1))


def ref_pulse(inverted=False):
    edge = EDGE if inverted else REF_EDGE
    high = PERIOD / 2 - edge
    low, top = ("{vdd}", 0) if inverted else (0, "{vdd}")
    return f"vref ref_source 0 pulse({low} {top} {PERIOD}s {edge}s {edge}s {high}s {PERIOD}s)"


def fb_pwl(rise_times, t_stop):
    """div16 source whose second, fourth and later rises come at rise_times, so tap32 rises on each of them.

    Each time is the mid-edge of a rise. A rise half a period earlier makes tap32 fall.
    """
    half = DIV16_EDGE / 2
    points = [(0.0, 0.0)]
    for rise in rise_times:
        for start, up in ((rise - PERIOD / 2, True), (rise - PERIOD / 4, False), (rise, True), (rise + PERIOD / 4, False)):
            low, high = (0.0, VDD) if up else (VDD, 0.0)
            points += [(start - half, low), (start + half, high)]
    if points[1][0] <= RESET_END + half:
        raise ValueError(f"the first div16 rise at {points[1][0] * 1e9:.3f} ns comes before the divider's reset ends")
    if t_stop > points[-1][0]:
        points.append((t_stop, 0.0))
    text = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
    return f"vdiv16 div16 0 pwl({text})"


def core(fb_source, hold, vctrl_load=None, ref_path=REF_BUFFER, fb_path=FB_DIVIDER):
    if vctrl_load is None:
        vctrl_load = VARACTOR_STANDIN.format(gate=VDD * 12 / 13)
    ref = ref_path.format(ref_source=ref_pulse(inverted=ref_path is REF_INVERTER))
    fb = fb_path.format(fb_source=fb_source, reset_end=RESET_END, reset_fall=RESET_END + 50e-12)
    return CORE.format(ref_path=ref, fb_path=fb, hold=hold, aux=aux_slices(), vctrl_load=vctrl_load)


def header(title, parents=("loop_filter", "divider_output"), cells=True):
    lines = [title, f".include {HEADER}", f".include {NETLIST}"]
    lines += [f".include {ROOT}/blocks/{name}.spice" for name in parents]
    if cells:
        lines.append(f".include {os.path.join(os.environ['PDK_ROOT'], CELLS)}")
    return "\n".join(lines) + "\n"


def data(name):
    return wave.read_wrdata(os.path.join(RUN_DIR, name))


# SKEW SWEEP

def sweep_skews():
    ramp = np.arange(-SWEEP_SPAN, SWEEP_SPAN + SWEEP_STEP / 2, SWEEP_STEP)
    return np.concatenate([np.full(SETTLE_CYCLES, ramp[0]), ramp, ramp[::-1]])


def calibration_deck(cycles=4):
    ref_edges = PERIOD * (1 + np.arange(cycles)) + REF_EDGE / 2
    t_stop = ref_edges[-1] + PERIOD / 2
    text = header("pump path delays") + core(fb_pwl(ref_edges, t_stop), "{vdd}")
    text += f"""
.options method=trap klu
.control
set wr_singlescale
tran 200p {t_stop:.6e}
wrdata delay.txt v(ref) v(fb)
.endc
.end
"""
    return text


def path_offset():
    """Skew at the PFD pins when both sources switch together."""
    time, ref, fb = data("delay.txt")
    ref_times = edges.crossings(time, ref, VDD / 2, "rise")
    fb_times = edges.crossings(time, fb, VDD / 2, "rise")
    if len(ref_times) < 2 or len(ref_times) != len(fb_times):
        raise ValueError(f"delay run shows {len(ref_times)} reference and {len(fb_times)} feedback edges")
    return float(np.mean(fb_times[1:] - ref_times[1:]))


def compile_guard():
    """Compile the step guard of the loop bench's settling runs into the run folder."""
    return compile_verilog_a(GUARD_SOURCE, os.path.join(RUN_DIR, "reference_guard.osdi"))


def pulse_guard(first, step=None):
    """Guard card that bounds the step around every reference source edge from first on."""
    step = step or GUARD_STEP
    return (f"* PULSE GUARD\n.model pulse_guard_card phase_reference_guard first={first:.6e} period={PERIOD:.6e} "
            f"delay=0 before={GUARD_BEFORE:.4e} after={GUARD_AFTER:.4e} step={step:.4e} window={MAX_STEP:.4e}\n"
            "npulse_guard 0 pulse_guard_card\n")


def sweep_deck(offset, centre=0.0, title="pump skew sweep", vctrl_load=None):
    """Ramp the pin skew around centre, given the pin offset of aligned sources."""
    skews = sweep_skews() + centre - offset
    ref_edges = PERIOD * (1 + np.arange(len(skews))) + REF_EDGE / 2
    t_stop = ref_edges[-1] + PERIOD
    text = header(title) + core(fb_pwl(ref_edges + skews, t_stop), RELEASE, vctrl_load=vctrl_load)
    text += pulse_guard(ref_edges[0])
    text += f"""
.options method=trap klu
.save v(ref) v(fb) v(xfilter.out) v(main)
.control
pre_osdi {compile_guard()}
set wr_singlescale
tran {MAX_STEP:.4e} {t_stop:.6e}
wrdata sweep.txt v(ref) v(fb) v(xfilter.out) v(main)
.endc
.end
"""
    return text


def zero_charge_skew(offset, centre=0.0):
    """Skew at the PFD pins where the charge into C2 per cycle is zero, the zeros of
    both ramps, and the mean pin skew minus source skew over the sweep."""
    time, ref, fb, out, main = data("sweep.txt")
    level = VDD / 2
    ref_times = edges.crossings(time, ref, level, "rise")
    fb_times = edges.crossings(time, fb, level, "rise")
    count = len(sweep_skews())
    if len(ref_times) < count or len(fb_times) < count:
        raise ValueError(f"sweep shows {len(ref_times)} reference and {len(fb_times)} feedback edges, {count} expected")
    ref_times = ref_times[:count]
    fb_times = fb_times[:count]
    skew = fb_times - ref_times
    pin_offset = float(np.mean(skew - (sweep_skews() + centre - offset)))

    c2_volts = np.interp(ref_times - SAMPLE_LEAD, time, out - main)
    charge_step = np.diff(c2_volts)
    skew = skew[:-1]

    ramp = (count - SETTLE_CYCLES) // 2
    rising = slice(SETTLE_CYCLES, SETTLE_CYCLES + ramp - 1)
    falling = slice(SETTLE_CYCLES + ramp, count - 1)
    zeros = []
    for part in (rising, falling):
        x, y = skew[part], charge_step[part]
        if not (y.min() < 0 < y.max()):
            raise ValueError("the charge per cycle does not change sign over the swept skew")
        slope, intercept = np.polyfit(x, y, 1)
        if slope <= 0:
            raise ValueError("the charge per cycle falls with the skew, the sign chain is wrong")
        zero = -intercept / slope
        if not x.min() < zero < x.max():
            raise ValueError(f"zero-charge skew {zero * 1e12:.1f} ps lies outside the swept range")
        zeros.append(zero)
    return float(np.mean(zeros)), zeros, pin_offset
