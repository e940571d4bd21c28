import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
from ngspice import HEADER, NETLIST, ROOT, RUN_DIR, VDD, prepare, simulate  # noqa: E402,F401
from measure import edges, wave  # noqa: E402

PERIOD = 8e-9
EDGE = 50e-12
AUX_SLICES = 5

# SKEW SWEEP
# The skew ramps up and then down by a few ps a cycle. The charge per cycle
# is read from C2 before each reference edge, and the lag of the op-amp and
# of the proportional node cancels between the two ramps.
SETTLE_CYCLES = 6
SWEEP_STEP = 4e-12
SWEEP_SPAN = 80e-12
SAMPLE_LEAD = 1e-9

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
cwref ref 0 20f $ wire load estimate, refbuf to PFD

* FEEDBACK PATH
* The source is inverted because the last TSPC stage, modelled by one inverter, inverts it again.
{fb_source}
rfb fb_source fb_in 100
xmfbn fb fb_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the TSPC output stage
xmfbp fb fb_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the TSPC output stage
cwfb fb 0 20f $ wire load estimate, divider to PFD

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

REF_BUFFER = """{ref_source}
rref ref_source ref_in 100
xrefbuf ref_in ref ref_clk pd vdd 0 refbuf
xmclkn ref_clk_sink ref_clk 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic clock buffer input
xmclkp ref_clk_sink ref_clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ logic clock buffer input"""

# The source is inverted because the inverter inverts it again.
REF_INVERTER = """{ref_source}
rref ref_source ref_in 100
xmrefn ref ref_in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the refbuf output stage
xmrefp ref ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the refbuf output stage"""

# Two nfet_01v8 varactors as in the oscillator, gates held at the oscillator's
# varactor gate bias (12/13 of vdd), for benches that have no varactor cell.
VARACTOR_STANDIN = """vgate gate 0 {gate:.4f}
xmva vctrl gate vctrl 0 sky130_fd_pr__nfet_01v8 w=90 l=0.5 nf=30 ad=13.05 as=13.92 pd=98.7 ps=105.3 $ varactor of the oscillator
xmvb vctrl gate vctrl 0 sky130_fd_pr__nfet_01v8 w=90 l=0.5 nf=30 ad=13.05 as=13.92 pd=98.7 ps=105.3 $ varactor of the oscillator"""


def aux_slices(inputs="up upb dn dnb"):
    return "\n".join(f"xaux{k} {inputs} aux dump vbp vbpc vbn vbnc vdd 0 cp" for k in range(1, AUX_SLICES + 1))


def ref_pulse(inverted=False):
    high = PERIOD / 2 - EDGE
    low, top = ("{vdd}", 0) if inverted else (0, "{vdd}")
    return f"vref ref_source 0 pulse({low} {top} {PERIOD}s {EDGE}s {EDGE}s {high}s {PERIOD}s)"


def fb_pwl(rise_times, t_stop):
    """Inverted feedback source whose inverter output rises at each of rise_times."""
    points = [(0.0, VDD)]
    for start in rise_times:
        points += [(start - EDGE, VDD), (start, 0.0), (start + PERIOD / 2 - EDGE, 0.0), (start + PERIOD / 2, VDD)]
    if t_stop > points[-1][0]:
        points.append((t_stop, VDD))
    text = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
    return f"vfb fb_source 0 pwl({text})"


def core(fb_source, hold, vctrl_load=None, ref_path=REF_BUFFER):
    if vctrl_load is None:
        vctrl_load = VARACTOR_STANDIN.format(gate=VDD * 12 / 13)
    ref = ref_path.format(ref_source=ref_pulse(inverted=ref_path is REF_INVERTER))
    return CORE.format(ref_path=ref, fb_source=fb_source, hold=hold, aux=aux_slices(), vctrl_load=vctrl_load)


def header(title, parents=("loop_filter",)):
    lines = [title, f".include {HEADER}", f".include {NETLIST}"]
    lines += [f".include {ROOT}/blocks/{name}.spice" for name in parents]
    return "\n".join(lines) + "\n"


def data(name):
    return wave.read_wrdata(os.path.join(RUN_DIR, name))


# SKEW SWEEP

def sweep_skews():
    ramp = np.arange(-SWEEP_SPAN, SWEEP_SPAN + SWEEP_STEP / 2, SWEEP_STEP)
    return np.concatenate([np.full(SETTLE_CYCLES, ramp[0]), ramp, ramp[::-1]])


def calibration_deck(cycles=4):
    ref_edges = PERIOD * (1 + np.arange(cycles)) + EDGE / 2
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


def sweep_deck(offset, centre=0.0, title="pump skew sweep", vctrl_load=None):
    """Ramp the pin skew around centre, given the pin offset of aligned sources."""
    skews = sweep_skews() + centre - offset
    ref_edges = PERIOD * (1 + np.arange(len(skews))) + EDGE / 2
    t_stop = ref_edges[-1] + PERIOD
    text = header(title) + core(fb_pwl(ref_edges + skews, t_stop), RELEASE, vctrl_load=vctrl_load)
    text += f"""
.options method=trap klu
.save v(ref) v(fb) v(xfilter.out) v(main)
.control
set wr_singlescale
tran 200p {t_stop:.6e}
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
