import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
import pumpbench as bench  # noqa: E402

HOLD_CYCLES = 1056
HOLD_SETTLE_CYCLES = 4
HOLD_FB_PERIOD = bench.PERIOD * 1.01
COMPLIANCE_TOLERANCE = 0.01

# The compliance ramp is slow enough that the output capacitance draws about 0.2% of the slice current.
RAMP_SPAN = 0.6
RAMP_START = 50e-9
RAMP_TIME = 2.4e-6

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

* SLICES
* Every slice has its own inputs and output. Idle slices have both switches on,
* so only one slice at a time steers its other half into dump.
{slices}

.options method=trap klu
.control
{steps}
.endc
.end
"""

SLICE = """vup{k} up{k} 0 {high}
vupb{k} upb{k} 0 0
vdn{k} dn{k} 0 {high}
vdnb{k} dnb{k} 0 0
x{name} up{k} upb{k} dn{k} dnb{k} out{k} dump vbp vbpc vbn vbnc vdd 0 cp
vout{k} out{k} vcm {ramp}"""

STATE = """alter vup{k} dc={up}
alter vupb{k} dc={upb}
alter vdn{k} dc={dn}
alter vdnb{k} dc={dnb}"""


def current_deck():
    """Deck measuring each slice alone at vcm, then a compliance ramp on slice 0 (source) and 1 (sink)."""
    ramp = (f"pwl(0 0 {RAMP_START:.3e} 0 {RAMP_START + RAMP_TIME / 2:.3e} {-RAMP_SPAN} "
            f"{RAMP_START + RAMP_TIME:.3e} {RAMP_SPAN})")
    names = ["main"] + [f"aux{k}" for k in range(1, bench.AUX_SLICES + 1)]
    slices = [SLICE.format(k=k, name=name, high=bench.VDD, ramp=ramp if k < 2 else 0) for k, name in enumerate(names)]

    def state(k, up, dn):
        high = bench.VDD
        return STATE.format(k=k, up=up * high, upb=(1 - up) * high, dn=dn * high, dnb=(1 - dn) * high)

    steps = []
    for k in range(len(names)):
        for kind, up, dn, sign in (("source", 1, 0, ""), ("sink", 0, 1, "-")):
            steps += [state(k, up, dn), "op", f"let current = {sign}i(vout{k})", f'echo "{kind}{k} = $&current"']
        steps.append(state(k, 1, 1))
    steps += [state(0, 1, 0), state(1, 0, 1), f"tran 1n {RAMP_START + RAMP_TIME:.3e}", "set wr_singlescale",
              "let offset = v(out0) - v(vcm)", "let sink = 0 - i(vout1)",
              "wrdata compliance.txt offset i(vout0) sink"]
    text = CURRENT_DECK.format(slices="\n".join(slices), steps="\n".join(steps))
    return bench.header("pump currents at vcm", (), cells=False) + text


# Nothing integrates in hold and vctrl is quasi-static, so a loose time
# tolerance is used to keep the 1,056 cycles affordable. Only the two read
# nodes are saved, because keeping every vector took about 0.8 GB.
HOLD_TAIL = """
.options method=trap klu trtol=20
.save v(vctrl) v(vcm)
.control
set wr_singlescale
tran 1n {stop:.6e}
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


def compliance(offset, current):
    """Offsets below and above VCM over which a slice stays within tolerance of its VCM current."""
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

    # ZERO-CHARGE SKEW
    bench.simulate("delay", bench.calibration_deck())
    offset = bench.path_offset()
    bench.simulate("sweep", bench.sweep_deck(offset))
    zero, zeros, _ = bench.zero_charge_skew(offset)
    print(f"static_phase_error_ps = {abs(zero) * 1e12:.2f}")

    # A mismatch sample only feeds the static phase error row, and signoff judges
    # the other rows on the nominal run, so the samples skip the long hold run.
    if os.environ.get("SIGNOFF_SEED", ""):
        return

    # PUMP CURRENTS AT VCM
    report = bench.simulate("currents", current_deck())
    source = [value(report, f"source{k}") for k in range(1 + bench.AUX_SLICES)]
    sink = [value(report, f"sink{k}") for k in range(1 + bench.AUX_SLICES)]
    if min(source + sink) <= 0:
        raise ValueError("a slice current at vcm has the wrong sign")
    main_source, main_sink = source[0], sink[0]
    aux_source, aux_sink = sum(source[1:]), sum(sink[1:])
    time, offset, source_ramp, sink_ramp = bench.data("compliance.txt")
    ramp = time >= RAMP_START + RAMP_TIME / 2
    source_down, source_up = compliance(offset[ramp], source_ramp[ramp])
    sink_down, sink_up = compliance(offset[ramp], sink_ramp[ramp])

    # HOLD
    stop = bench.PERIOD * (HOLD_CYCLES + 1)
    high = HOLD_FB_PERIOD / 2 - bench.EDGE
    fb_source = (f"vfb fb_source 0 pulse({{vdd}} 0 {bench.PERIOD - bench.EDGE}s {bench.EDGE}s {bench.EDGE}s "
                 f"{high}s {HOLD_FB_PERIOD}s)")
    text = bench.header("pump hold", ("loop_filter",), cells=False) + bench.core(
        fb_source, "{vdd}", ref_path=bench.REF_INVERTER, fb_path=bench.FB_INVERTER)
    bench.simulate("hold", text + HOLD_TAIL.format(stop=stop))
    time, vctrl, vcm = bench.data("hold.txt")
    window = time >= bench.PERIOD * (1 + HOLD_SETTLE_CYCLES)
    hold_offset = float(np.max(np.abs(vctrl[window] - vcm[window])))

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
