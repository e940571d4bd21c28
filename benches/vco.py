import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
from ngspice import HEADER, NETLIST, ROOT, RUN_DIR, VDD, prepare, simulate  # noqa: E402
from measure import frequency, wave  # noqa: E402

VCM = VDD / 2

BANDS = range(16)
KVCO_BAND = 8
KVCO_DELTA = 0.1
WORKERS = 2

T_STOP = 9e-9
T_SAVE = 4e-9
T_MEASURE = 5e-9
MIN_SWING = 0.15
TANK_CM = 0.65

DECK = """vco tuning, part {part}
.include {header}
.include {netlist}
.include {root}/blocks/oscillator.spice

.param vc={vcm} bit3=0 bit2=0 bit1=0 bit0=0

* SUPPLIES AND BIAS
vdd vdd 0 {{vdd}}
vddo vddo 0 {{vdd}}
vpd pd 0 0
xbias ib_cp ib_opamp ib_vco ib_div ib_out vcm pd vdd 0 bias
xmlcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stands in for the pump bias diode
xmlop ib_opamp ib_opamp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stands in for the op-amp bias diode

* CONTROL VOLTAGE THROUGH R4 AND C4
vset vset 0 {{vc}}
xr4 vset vctrl 0 sky130_fd_pr__res_high_po w=0.35 l=4.6
xc4 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* BAND CODE
vb3 band3 0 {{bit3*vdd}}
vb2 band2 0 {{bit2*vdd}}
vb1 band1 0 {{bit1*vdd}}
vb0 band0 0 {{bit0*vdd}}

xosc a b vctrl band3 band2 band1 band0 ib_vco pd vddo 0 oscillator

* NEXT STAGES
xdiv a b clk2g clk2gb ib_div pd vdd 0 scl_div2
xout a b clk2g 0 0 0 0 vdd out ib_out pd vdd 0 outbuf
xmtp 0 clk2g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first TSPC stage clock gate
xmtn 0 clk2gb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balances the unused output
xcout out 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* START-UP KICK
* The tank starts at the common mode it has when running, so that the coupling
* capacitors of the varactor, the bank and the loads start with their final charge.
ikick a b pulse(0 1m 10p 10p 10p 100p 1)
.ic v(a)={tank_cm} v(b)={tank_cm}
.options method=trap
.control
set wr_singlescale
{runs}
.endc
.end
"""

RUN = """alterparam vc={vc}
alterparam bit3={b3}
alterparam bit2={b2}
alterparam bit1={b1}
alterparam bit0={b0}
reset
tran 5p {stop} {save} 5p
wrdata {name} v(a) v(b) i(vddo)
destroy all"""


def points():
    todo = [(band, vctrl) for band in BANDS for vctrl in (0.3, VCM, 1.5)]
    todo += [(KVCO_BAND, VCM - KVCO_DELTA), (KVCO_BAND, VCM + KVCO_DELTA)]
    return todo


def file_name(band, vctrl):
    return f"point_{band}_{vctrl * 1000:.0f}.txt"


def write_deck(part, todo):
    runs = []
    for band, vctrl in todo:
        bits = [(band >> k) & 1 for k in range(4)]
        runs.append(RUN.format(vc=f"{vctrl:.4f}", b3=bits[3], b2=bits[2], b1=bits[1], b0=bits[0],
                               stop=T_STOP, save=T_SAVE, name=file_name(band, vctrl)))
    text = DECK.format(part=part, header=HEADER, netlist=NETLIST, root=ROOT, vcm=f"{VCM:.4f}",
                       tank_cm=TANK_CM, runs="\n".join(runs))
    return f"vco_part{part}", text


def measure(band, vctrl):
    time, va, vb, current = wave.read_wrdata(os.path.join(RUN_DIR, file_name(band, vctrl)))
    tank = va - vb
    window = time >= T_MEASURE
    swing = 0.5 * (tank[window].max() - tank[window].min())
    if swing < MIN_SWING:
        raise ValueError(f"band {band} at {vctrl:.3f} V does not oscillate ({swing:.3f} V peak)")
    f_hz = frequency.mean_frequency(time, tank, 0.0, t_start=T_MEASURE)
    common_mode = float(np.mean(0.5 * (va + vb)[window]))
    return f_hz / 1e9, swing, common_mode, -float(np.mean(current[window]))


def lock_point(curve, target):
    """Band whose control voltage for target lies nearest VCM, and that voltage."""
    best = None
    for band in BANDS:
        volts = np.array([0.3, VCM, 1.5])
        freqs = np.array([curve[band, v] for v in volts])
        if not freqs[0] <= target <= freqs[-1]:
            continue
        voltage = float(np.interp(target, freqs, volts))
        if best is None or abs(voltage - VCM) < abs(best[1] - VCM):
            best = (band, voltage)
    return best


def main():
    prepare()
    todo = points()
    decks = [write_deck(part, todo[part::WORKERS]) for part in range(WORKERS)]
    with ThreadPoolExecutor(WORKERS) as pool:
        list(pool.map(lambda deck: simulate(*deck), decks))

    curve, swings, modes, currents = {}, [], [], []
    with open(os.path.join(RUN_DIR, "tuning.csv"), "w") as handle:
        handle.write("band,vctrl,f_ghz\n")
        for band, vctrl in todo:
            f_ghz, swing, common_mode, current = measure(band, vctrl)
            curve[band, vctrl] = f_ghz
            swings.append(swing)
            modes.append(common_mode)
            currents.append(current)
            handle.write(f"{band},{vctrl:.4f},{f_ghz:.5f}\n")

    low = {band: curve[band, 0.3] for band in BANDS}
    mid = {band: curve[band, VCM] for band in BANDS}
    high = {band: curve[band, 1.5] for band in BANDS}
    for band in BANDS:
        if not low[band] < mid[band] < high[band]:
            raise ValueError(f"band {band} does not rise with vctrl")

    # LOCAL BAND STEP
    # The step of a band is the mean spacing at VCM to its neighbours, one-sided at the ends.
    spacing = [mid[band + 1] - mid[band] for band in BANDS[:-1]]
    if min(spacing) <= 0:
        raise ValueError("band frequencies do not rise with the code")
    step = {}
    for band in BANDS:
        sides = [spacing[k] for k in (band - 1, band) if 0 <= k < len(spacing)]
        step[band] = sum(sides) / len(sides)

    f_low = min(low.values())
    f_high = max(high.values())
    f_centre = 0.5 * (f_low + f_high)
    overlap = min((high[band] - low[band + 1]) / spacing[band] for band in BANDS[:-1])
    span = min((high[band] - low[band]) / step[band] for band in BANDS)
    half_span = min(min(high[band] - mid[band], mid[band] - low[band]) / step[band] for band in BANDS)
    kvco = (curve[KVCO_BAND, VCM + KVCO_DELTA] - curve[KVCO_BAND, VCM - KVCO_DELTA]) / (2 * KVCO_DELTA) * 1e3
    band_step = 100 * (mid[15] - mid[0]) / 15 / f_centre
    lock = lock_point(curve, 4.0)
    if lock is None:
        raise ValueError("no band reaches 4.000 GHz")

    print(f"f_low_ghz = {f_low:.4f}")
    print(f"f_high_ghz = {f_high:.4f}")
    print(f"overlap_min_steps = {overlap:.3f}")
    print(f"range_pct = {100 * (f_high - f_low) / f_centre:.2f}")
    print(f"varactor_span_min_steps = {span:.3f}")
    print(f"half_span_min_steps = {half_span:.3f}")
    print(f"kvco_mhz_per_v = {kvco:.1f}")
    print(f"f_centre_ghz = {f_centre:.4f}")
    print(f"band_step_pct = {band_step:.3f}")
    print(f"lock_band = {lock[0]}")
    print(f"lock_vctrl_v = {lock[1]:.3f}")
    print(f"swing_min_v = {min(swings):.3f}")
    print(f"common_mode_v = {np.mean(modes):.3f}")
    print(f"current_ma = {1e3 * max(currents):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
