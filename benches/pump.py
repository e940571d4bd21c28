import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
import pumpbench as bench  # noqa: E402

HOLD_CYCLES = 1056
HOLD_SETTLE_CYCLES = 4
HOLD_FB_PERIOD = bench.PERIOD * 1.01
COMPLIANCE_TOLERANCE = 0.01

CURRENT_DECK = """
* SUPPLY AND BIAS
vdd vdd 0 {{vdd}}
vpd pd 0 0
xbias ib_cp ib_opamp ib_vco ib_div ib_out vcm pd vdd 0 bias
xmlop ib_opamp ib_opamp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stands in for the op-amp bias diode
xmlvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stands in for the oscillator bias diode
xmldiv ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stands in for the divider bias diode
xmlout ib_out ib_out 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stands in for the output buffer bias diode
vtrim2 trim2 0 {{vdd}}
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xpumpbias ib_cp trim2 trim1 trim0 vcm vbp vbpc vbn vbnc dump pd vdd 0 cp_bias

* SWITCH STATES
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}

* OUTPUTS HELD AT VCM
xmain up upb dn dnb main dump vbp vbpc vbn vbnc vdd 0 cp
vmain main vcm 0
{aux}
vaux aux vcm 0

.control
op
alter vup dc={high}
alter vupb dc=0
op
let main_source = i(vmain)
let aux_source = i(vaux)
alter vup dc=0
alter vupb dc={high}
alter vdn dc={high}
alter vdnb dc=0
op
let main_sink = -i(vmain)
let aux_sink = -i(vaux)
print main_source main_sink aux_source aux_sink
dc vmain -0.6 0.6 0.005
wrdata sink.txt -i(vmain)
alter vdn dc=0
alter vdnb dc={high}
alter vup dc={high}
alter vupb dc=0
dc vmain -0.6 0.6 0.005
wrdata source.txt i(vmain)
.endc
.end
"""

HOLD_TAIL = """
.options method=trap
.control
set wr_singlescale
tran 100p {stop:.6e}
wrdata hold.txt v(vctrl) v(vcm)
.endc
.end
"""


def value(report, name):
    for line in report.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == name:
            return float(parts[1].split()[0])
    raise ValueError(f"{name} missing from the current run")


def compliance(name):
    """Offsets below and above VCM over which a slice stays within tolerance of its VCM current."""
    offset, current = bench.data(name)
    at_vcm = np.interp(0.0, offset, current)
    inside = np.abs(current / at_vcm - 1) <= COMPLIANCE_TOLERANCE
    centre = int(np.argmin(np.abs(offset)))
    low = high = centre
    while low > 0 and inside[low - 1]:
        low -= 1
    while high < len(offset) - 1 and inside[high + 1]:
        high += 1
    return -offset[low], offset[high]


def main():
    bench.prepare()

    # PUMP CURRENTS AT VCM
    report = bench.simulate("currents", bench.header("pump currents at vcm", ()) +
                            CURRENT_DECK.format(aux=bench.aux_slices(), high=bench.VDD))
    main_source = value(report, "main_source")
    main_sink = value(report, "main_sink")
    aux_source = value(report, "aux_source")
    aux_sink = value(report, "aux_sink")
    for current in (main_source, main_sink, aux_source, aux_sink):
        if current <= 0:
            raise ValueError("a pump current at vcm has the wrong sign")
    sink_down, sink_up = compliance("sink.txt")
    source_down, source_up = compliance("source.txt")

    # ZERO-CHARGE SKEW
    bench.simulate("delay", bench.calibration_deck())
    offset = bench.path_offset()
    bench.simulate("sweep", bench.sweep_deck(offset))
    zero, slope, zeros = bench.zero_charge_skew()

    # HOLD
    ref_edges = bench.PERIOD * (1 + np.arange(HOLD_CYCLES)) + bench.EDGE / 2
    fb_edges = ref_edges[0] + HOLD_FB_PERIOD * np.arange(HOLD_CYCLES)
    stop = ref_edges[-1] + bench.PERIOD
    text = bench.header("pump hold") + bench.core(bench.fb_pwl(fb_edges, stop), "{vdd}")
    bench.simulate("hold", text + HOLD_TAIL.format(stop=stop))
    time, vctrl, vcm = bench.data("hold.txt")
    window = time >= bench.PERIOD * (1 + HOLD_SETTLE_CYCLES)
    hold_offset = float(np.max(np.abs(vctrl[window] - vcm[window])))

    print(f"static_phase_error_ps = {abs(zero) * 1e12:.2f}")
    print(f"zero_charge_skew_ps = {zero * 1e12:.2f}")
    print(f"ramp_disagreement_ps = {abs(zeros[0] - zeros[1]) * 1e12:.2f}")
    print(f"hold_offset_mv = {hold_offset * 1e3:.3f}")
    print(f"main_ua = {0.5 * (main_source + main_sink) * 1e6:.3f}")
    print(f"aux_ua = {0.5 * (aux_source + aux_sink) * 1e6:.3f}")
    print(f"main_mismatch_pct = {100 * (main_source - main_sink) / (0.5 * (main_source + main_sink)):.3f}")
    print(f"compliance_below_mv = {1e3 * min(sink_down, source_down):.0f}")
    print(f"compliance_above_mv = {1e3 * min(sink_up, source_up):.0f}")


if __name__ == "__main__":
    main()
