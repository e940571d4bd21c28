import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
from ngspice import HEADER, NETLIST, ROOT, RUN_DIR, VDD, prepare, simulate  # noqa: E402
from measure import edges, wave  # noqa: E402

# The chain divides over one range of input frequencies, so the sweep runs its low end, the
# oscillator's centre, both limits and one point above them.
SWEEP_GHZ = (3.0, 4.0, 4.8, 5.0, 5.5)
CURRENT_GHZ = 4.0

AMPLITUDE = 0.4  # each side, the smallest tank swing
SOURCE_OHMS = 150
RELEASE = 3e-9
POINTS_PER_CYCLE = 32  # same failure edge as 50 points (7.0 to 7.25 GHz at ss, -40 C)

# The tap64 falls come 35 to 39 and 99 to 103 input cycles after release, so this run
# holds one whole tap64 period and four tap32 periods with a few cycles to spare.
RUN_CYCLES = 112
TAP32_PERIODS = 3
TAP64_PERIODS = 1


class BenchError(Exception):
    pass


def timing(freq):
    period = 1 / freq
    return period / POINTS_PER_CYCLE, RELEASE + RUN_CYCLES * period


def deck_text(freq, data_path):
    step, stop = timing(freq)
    half = VDD / 2
    return f"""Divide chain at {freq / 1e9:.2f} GHz
.include {HEADER}
.include {NETLIST}
.include {ROOT}/blocks/divider_output.spice
.include {ROOT}/blocks/divider.spice

* SUPPLIES
vdiv vdiv 0 {{vdd}}
vdd vdd 0 {{vdd}}
vpd pd 0 0

* TANK DRIVE
vtp tp 0 sin({half} {AMPLITUDE} {freq} 0 0 0)
vtn tn 0 sin({half} {AMPLITUDE} {freq} 0 0 180)
rtp tp inp {SOURCE_OHMS}
rtn tn inn {SOURCE_OHMS}

* RESET
vrst rsts 0 pwl(0 {{vdd}} {RELEASE} {{vdd}} {RELEASE + 50e-12} 0)
rrst rsts rst 100

* DIVIDER AND BIAS
xbias nc_cp nc_opamp nc_vco ibias nc_out vcm pd vdd 0 bias
xdiv inp inn rst clk2g clk1g tap32 tap64 ibias pd vdiv 0 divider

* LOADS
* Each output sees an input of the next block as one kit inverter plus its route.
xlp32 l32 tap32 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PFD input
xln32 l32 tap32 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PFD input
cw32 tap32 0 10f $ wire load estimate, route to the PFD
xlp64 l64 tap64 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic clock pin
xln64 l64 tap64 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic clock pin
cw64 tap64 0 10f $ wire load estimate, route to the logic
xlp2g l2g clk2g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mux input
xln2g l2g clk2g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mux input
cw2g clk2g 0 10f $ wire load estimate, route to the mux
xlp1g l1g clk1g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mux input
xln1g l1g clk1g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mux input
cw1g clk1g 0 10f $ wire load estimate, route to the mux

* The prescaler is symmetric, so its metastable state is a solution of the operating point.
* Setting both latches at time zero stands in for the noise that starts it on silicon.
.ic v(xdiv.xscl.mp)={VDD:.3f} v(xdiv.xscl.mn)={VDD - 0.5:.3f} v(xdiv.xscl.sp)={VDD - 0.5:.3f} v(xdiv.xscl.sn)={VDD:.3f}

.options method=trap
.control
tran {step:.6e} {stop:.6e} 0 {step:.6e}
linearize v(inp) v(inn) v(rst) v(tap32) v(tap64) i(vdiv)
wrdata {data_path} v(inp) v(inn) v(rst) v(tap32) v(tap64) i(vdiv)
.endc
.end
"""


def run_deck(freq):
    tag = f"div_{freq / 1e9:.2f}ghz"
    data_path = os.path.join(RUN_DIR, tag + ".txt")
    log_path = os.path.join(RUN_DIR, tag + ".log")
    step, stop = timing(freq)
    if os.path.exists(data_path):
        os.remove(data_path)

    # ngspice can end a complete run with a time step too small on the very last point. That
    # run is kept, and any other abort fails the bench.
    try:
        simulate(tag, deck_text(freq, data_path))
    except RuntimeError:
        text = ""
        for path in (log_path, os.path.join(RUN_DIR, tag + ".err")):
            if os.path.exists(path):
                with open(path, errors="replace") as log:
                    text += log.read()
        abort = re.search(r"Timestep too small; time = ([-+0-9.eE]+)", text)
        if "Fatal" in text or abort is None or abs(float(abort.group(1)) - stop) >= step:
            raise BenchError(f"ngspice failed at {freq / 1e9:.2f} GHz, see {log_path}") from None
    try:
        data = wave.read_wrdata(data_path)
    except ValueError as error:
        raise BenchError(f"no waveform at {freq / 1e9:.2f} GHz: {error}") from None
    if data[0][-1] < stop - 2 * step:
        raise BenchError(f"the run at {freq / 1e9:.2f} GHz ends at {data[0][-1]:.4e} s, before {stop:.4e} s")
    return data


def check(freq, data):
    """Return (divides, release cycles, divider current in A, reason)."""
    time, inp, inn, rst, tap32, tap64, current = data
    half = VDD / 2
    input_rises = edges.crossings(time, inp - inn, 0.0, "rise")
    release = edges.crossings(time, rst, half, "fall")
    if len(release) != 1:
        raise BenchError(f"reset has {len(release)} falling edges at {freq / 1e9:.2f} GHz")
    release = release[0]
    supply = -float(np.mean(current[time > release]))

    # RESET STATE
    held = time < release
    if tap32[held][-1] < 0.9 * VDD or tap64[held][-1] < 0.9 * VDD:
        return False, None, supply, "tap32 or tap64 not held high by rst"

    # PERIODS
    # Rise to rise and fall to fall both count, which halves the run needed for one tap64 period.
    taps = {}
    for name, signal in (("tap32", tap32), ("tap64", tap64)):
        taps[name] = [times[times > release] for times in
                      (edges.crossings(time, signal, half, "rise"), edges.crossings(time, signal, half, "fall"))]
    rises32 = taps["tap32"][0]
    release_cycles = None
    if len(rises32):
        release_cycles = int(np.count_nonzero((input_rises > release) & (input_rises <= rises32[0])))

    # A tap edge can land on an input edge, so each period is timed against the ideal input
    # period instead of counting input edges between tap edges.
    for name, ratio, needed in (("tap32", 32, TAP32_PERIODS), ("tap64", 64, TAP64_PERIODS)):
        cycles = np.concatenate([np.diff(times) * freq for times in taps[name]])
        if len(cycles) < needed:
            return False, release_cycles, supply, f"{len(cycles)} {name} periods after release, {needed} needed"
        if np.any(np.abs(cycles - ratio) > 0.5):
            span = f"{cycles.min():.2f} to {cycles.max():.2f}"
            return False, release_cycles, supply, f"/{ratio} periods span {span} cycles"
    return True, release_cycles, supply, ""


def run(ghz, figures):
    divides, cycles, supply, reason = check(ghz * 1e9, run_deck(ghz * 1e9))
    verdict = "divides" if divides else "fails, " + reason
    print(f"# {ghz:.2f} GHz: {verdict}, release after {cycles} cycles, {supply * 1e3:.3f} mA", flush=True)
    if abs(ghz - CURRENT_GHZ) < 1e-9:
        figures[CURRENT_GHZ] = (cycles, supply)
    return divides, cycles, supply


def main():
    prepare()

    fmax = None
    figures = {}
    for ghz in SWEEP_GHZ:
        divides, cycles, supply = run(ghz, figures)
        if not divides:
            break
        fmax = ghz
    if fmax is None:
        print(f"the chain does not divide correctly at {SWEEP_GHZ[0]:.2f} GHz", file=sys.stderr)
        return 1

    if CURRENT_GHZ not in figures:
        run(CURRENT_GHZ, figures)
    release_cycles, divider_current = figures[CURRENT_GHZ]

    if release_cycles is None:
        print(f"no valid run at {CURRENT_GHZ:.2f} GHz for release_cycles and divider_ma", file=sys.stderr)
        return 1
    print(f"fmax_ghz = {fmax:.2f}")
    print(f"release_cycles = {release_cycles}")
    print(f"divider_ma = {divider_current * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(error, file=sys.stderr)
        sys.exit(1)
