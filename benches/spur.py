import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
import pumpbench as bench  # noqa: E402
from measure import edges, frequency  # noqa: E402

F_REF = 1 / bench.PERIOD
LOCK_CYCLES = 40
RIPPLE_CYCLES = 16

KVCO_BAND = 8
KVCO_DELTA = 0.1
OSC_STOP = 10e-9
OSC_SAVE = 5e-9
OSC_MEASURE = 6e-9
MIN_SWING = 0.15

# The real varactor hangs on vctrl with its tank nodes held at the tank's
# mean voltage, which is vdd/2 for the complementary core.
VARACTOR_LOAD = """vtank tank 0 {tank:.4f}
xvaractor tank tank vctrl vdd 0 varactor"""

LOCK_TAIL = """
.options method=trap klu
.control
set wr_singlescale
tran 20p {stop:.6e}
wrdata lock.txt v(ref) v(fb) v(vctrl)
.endc
.end
"""

OSCILLATOR_DECK = """
.param vc={vcm:.4f}

* SUPPLY AND BIAS
vdd vdd 0 {{vdd}}
vpd pd 0 0
xbias ib_cp ib_opamp ib_vco ib_div ib_out vcm pd vdd 0 bias
xmlcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stands in for the pump bias diode
xmlop ib_opamp ib_opamp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stands in for the op-amp bias diode
xmldiv ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stands in for the divider bias diode
xmlout ib_out ib_out 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stands in for the output buffer bias diode

* CONTROL VOLTAGE THROUGH R4 AND C4
vset vset 0 {{vc}}
xr4 vset vctrl 0 sky130_fd_pr__res_high_po w=1 l=14.3
xc4 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* BAND 8
vb3 band3 0 {{vdd}}
vb2 band2 0 0
vb1 band1 0 0
vb0 band0 0 0
xosc a b vctrl band3 band2 band1 band0 ib_vco pd vdd 0 oscillator

* TANK LOADS
* Coupling capacitors and clock pair gates of the divider and the output buffer.
xcdiva a diva sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmdiva 0 diva 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ divider clock pairs
xrdiva diva vcm 0 sky130_fd_pr__res_high_po w=0.35 l=20
xcdivb b divb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmdivb 0 divb 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ divider clock pairs
xrdivb divb vcm 0 sky130_fd_pr__res_high_po w=0.35 l=20
xcbufa a bufa sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xmbufa 0 bufa 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output buffer input pair
xrbufa bufa vcm 0 sky130_fd_pr__res_high_po w=0.35 l=20
xcbufb b bufb sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xmbufb 0 bufb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output buffer input pair
xrbufb bufb vcm 0 sky130_fd_pr__res_high_po w=0.35 l=20

.ic v(a)={kick_a:.3f} v(b)={kick_b:.3f}
.options method=trap
.control
set wr_singlescale
{runs}
.endc
.end
"""

OSCILLATOR_RUN = """alterparam vc={vc:.4f}
reset
tran 5p {stop:.3e} {save:.3e} 5p
wrdata {name} v(a) v(b)
destroy all"""


def ripple_amplitude(time, signal, t_start, t_stop):
    """Peak amplitude at F_REF over whole cycles, after removing a straight-line drift."""
    grid = np.linspace(t_start, t_stop, 4096, endpoint=False)
    wave_grid = np.interp(grid, time, signal)
    wave_grid = wave_grid - np.polyval(np.polyfit(grid, wave_grid, 1), grid)
    phasor = np.mean(wave_grid * np.exp(-2j * np.pi * F_REF * grid))
    return 2 * abs(phasor)


def oscillator_frequency(name):
    time, va, vb = bench.data(name)
    tank = va - vb
    window = time >= OSC_MEASURE
    swing = 0.5 * (tank[window].max() - tank[window].min())
    if swing < MIN_SWING:
        raise ValueError(f"{name}: the oscillator does not run ({swing:.3f} V peak)")
    return frequency.mean_frequency(time, tank, 0.0, t_start=OSC_MEASURE)


def main():
    bench.prepare()
    vcm = bench.VDD / 2
    load = VARACTOR_LOAD.format(tank=vcm)

    # ZERO-CHARGE SKEW
    bench.simulate("delay", bench.calibration_deck())
    offset = bench.path_offset()
    bench.simulate("sweep", bench.sweep_deck(offset, title="spur skew sweep", vctrl_load=load))
    zero, _, pin_offset = bench.zero_charge_skew(offset)

    # LOCK AT THAT SKEW
    ref_edges = bench.PERIOD * (1 + np.arange(LOCK_CYCLES)) + bench.EDGE / 2
    stop = ref_edges[-1] + bench.PERIOD / 2
    fb_source = bench.fb_pwl(ref_edges + zero - pin_offset, stop)
    text = bench.header("spur lock") + bench.core(fb_source, bench.RELEASE, vctrl_load=load)
    bench.simulate("lock", text + LOCK_TAIL.format(stop=stop))
    time, ref, fb, vctrl = bench.data("lock.txt")
    ref_times = edges.crossings(time, ref, bench.VDD / 2, "rise")
    fb_times = edges.crossings(time, fb, bench.VDD / 2, "rise")
    count = min(len(ref_times), len(fb_times))
    if count < LOCK_CYCLES - 1:
        raise ValueError(f"lock run shows {len(ref_times)} reference and {len(fb_times)} feedback edges")
    lock_skew = float(np.mean(fb_times[count // 2:count] - ref_times[count // 2:count]))
    t_stop = ref_edges[-1] - bench.PERIOD / 2
    ripple = ripple_amplitude(time, vctrl, t_stop - RIPPLE_CYCLES * bench.PERIOD, t_stop)

    # OSCILLATOR GAIN
    points = {"low": vcm - KVCO_DELTA, "high": vcm + KVCO_DELTA}
    runs = [OSCILLATOR_RUN.format(vc=vc, stop=OSC_STOP, save=OSC_SAVE, name=f"osc_{key}.txt")
            for key, vc in points.items()]
    text = bench.header("spur oscillator gain", ("oscillator",))
    text += OSCILLATOR_DECK.format(vcm=vcm, kick_a=vcm + 0.1, kick_b=vcm - 0.1, runs="\n".join(runs))
    bench.simulate("oscillator", text)
    f_low = oscillator_frequency("osc_low.txt")
    f_high = oscillator_frequency("osc_high.txt")
    kvco = (f_high - f_low) / (2 * KVCO_DELTA)
    if kvco <= 0:
        raise ValueError("the oscillator does not speed up with vctrl")

    spur = 20 * math.log10(kvco * ripple / (2 * F_REF))
    print(f"ref_spur_dbc = {spur:.2f}")
    print(f"ripple_mv = {ripple * 1e3:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"zero_charge_skew_ps = {zero * 1e12:.2f}")
    print(f"lock_skew_ps = {lock_skew * 1e12:.2f}")


if __name__ == "__main__":
    main()
