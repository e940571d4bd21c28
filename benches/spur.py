import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
import pumpbench as bench  # noqa: E402
from measure import edges  # noqa: E402
from oscillator_deck import SHORT_START, tune  # noqa: E402

F_REF = 1 / bench.PERIOD
LOCK_CYCLES = 28  # the ripple is steady to 1% from the eighth cycle
RIPPLE_CYCLES = 16

KVCO_BAND = 8
KVCO_DELTA = 0.1

# The real varactor hangs on vctrl with its tank nodes held at the tank's
# mean voltage, which is vdd/2 for the complementary core.
VARACTOR_LOAD = """vtank tank 0 {tank:.4f}
xvaractor tank tank vctrl 0 vdd 0 varactor"""

LOCK_TAIL = """
.options method=trap klu
.control
set wr_singlescale
tran 20p {stop:.6e}
wrdata lock.txt v(ref) v(fb) v(vctrl)
.endc
.end
"""


def ripple_amplitude(time, signal, t_start, t_stop):
    """Peak amplitude at F_REF over whole cycles, after removing a straight-line drift."""
    grid = np.linspace(t_start, t_stop, 4096, endpoint=False)
    wave_grid = np.interp(grid, time, signal)
    wave_grid = wave_grid - np.polyval(np.polyfit(grid, wave_grid, 1), grid)
    phasor = np.mean(wave_grid * np.exp(-2j * np.pi * F_REF * grid))
    return 2 * abs(phasor)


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
    low, high = tune([(KVCO_BAND, vcm - KVCO_DELTA), (KVCO_BAND, vcm + KVCO_DELTA)], name="oscillator",
                     title="spur oscillator gain", **SHORT_START)
    kvco = (high.f_hz - low.f_hz) / (2 * KVCO_DELTA)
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
