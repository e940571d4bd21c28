import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
from ngspice import HEADER, NETLIST, ROOT, RUN_DIR, VDD, prepare, simulate  # noqa: E402
from measure import edges, wave  # noqa: E402

# The sweep stops at the first failure. Points past 5.5 GHz show the margin over the row.
SWEEP_GHZ = (3.0, 4.0, 4.8, 5.0, 5.5, 6.0, 6.5, 7.0, 7.5, 8.0)

AMPLITUDE = 0.4  # each side, the smallest tank swing
SOURCE_OHMS = 150
POINTS_PER_CYCLE = 32
SETTLE = 3e-9
MEASURED_CYCLES = 40
LATCH_SWING = 0.5  # 1 kohm loads on 0.5 mA tails
KICK = 0.1

RATIO = 2
PERIOD_TOLERANCE = 0.5  # input cycles
LOW = 0.1  # of vdd
HIGH = 0.9  # of vdd
COLUMNS = ("inp", "inn", "outp", "outn")


class BenchError(Exception):
    pass


def timing(freq):
    period = 1 / freq
    return period / POINTS_PER_CYCLE, SETTLE + MEASURED_CYCLES * period


def deck_text(freq, data_path):
    step, stop = timing(freq)
    half = VDD / 2
    vectors = " ".join(f"v({name})" for name in COLUMNS)
    high, low = VDD - LATCH_SWING / 2 + KICK / 2, VDD - LATCH_SWING / 2 - KICK / 2
    return f"""Drawn prescaler at {freq / 1e9:.2f} GHz
.include {HEADER}
.include {NETLIST}
.include {ROOT}/blocks/bias.spice
.include {ROOT}/blocks/tspc_div2.spice

* SUPPLIES
vdd vdd 0 {{vdd}}
vpd pd 0 0
vrst rst 0 0
vsel sel 0 {{vdd}}

* TANK DRIVE
vtp tp 0 sin({half} {AMPLITUDE} {freq} 0 0 0)
vtn tn 0 sin({half} {AMPLITUDE} {freq} 0 0 180)
rtp tp inp {SOURCE_OHMS}
rtn tn inn {SOURCE_OHMS}

* PRESCALER AND BIAS
xbias nc_cp nc_opamp nc_vco ibias nc_out vcm pd vdd 0 bias
xdut inp inn outp outn ibias pd vdd 0 scl_div2

* FIRST TSPC STAGE
xdiv4 outp rst clk1g div4b vdd 0 tspc_div2
cw2g outp 0 3f $ wire load estimate, prescaler to first stage

* MUX INPUT
* The 2 GHz gate of the output mux, selected so that its output swings and its Miller load counts.
xmp_g1_a g1 outp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp_g1_b g1 sel vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn_g1_a g1 outp g1_stack 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_g1_b g1_stack sel 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* outn drives nothing in the divider, so it is left open here too.

* The prescaler is symmetric, so its metastable state is a solution of the operating point.
* Setting both latches at time zero stands in for the noise that starts it on silicon. The
* kick is centred on the latch's mean level because the converters' coupling caps take their
* charge from it, and a full 0.5 V kick held outn low for 3 ns at 6.5 GHz and tt.
.ic v(xdut.mp)={high:.3f} v(xdut.mn)={low:.3f} v(xdut.sp)={low:.3f} v(xdut.sn)={high:.3f}

.options method=trap
.control
tran {step:.6e} {stop:.6e} 0 {step:.6e}
linearize {vectors}
wrdata {data_path} {vectors}
.endc
.end
"""


def load(path):
    """Time and the four vectors of a run, or BenchError."""
    try:
        data = wave.read_wrdata(path)
    except ValueError as error:
        raise BenchError(f"no waveform: {error}") from None
    if len(data) != len(COLUMNS) + 1:
        raise BenchError(f"{path}: {len(data) - 1} vectors, expected {len(COLUMNS)} ({' '.join(COLUMNS)})")
    return data


def check(freq, vdd, time, inp, inn, outp, outn):
    """Return (divides, reason) for one run whose settle ends at SETTLE."""
    time = np.asarray(time, dtype=float)
    stop = time[-1]
    if stop - SETTLE < 4 * RATIO / freq:
        return False, f"only {(stop - SETTLE) * freq:.1f} input cycles after the settle"

    # INPUT
    # The columns must hold the drive, so outputs read in its place cannot pass.
    drive = np.asarray(inp, dtype=float) - np.asarray(inn, dtype=float)
    drive_rises = edges.crossings(time, drive, 0.0, "rise")
    drive_cycles = np.diff(drive_rises[drive_rises >= SETTLE]) * freq
    if len(drive_cycles) < 2 or np.any(np.abs(drive_cycles - 1) > 0.1):
        return False, "inp - inn is not the drive"

    outputs = {}
    for name, signal in (("outp", outp), ("outn", outn)):
        signal = np.asarray(signal, dtype=float)
        rises = edges.crossings(time, signal, vdd / 2, "rise")
        falls = edges.crossings(time, signal, vdd / 2, "fall")
        outputs[name] = rises, falls
        rises, falls = rises[rises >= SETTLE], falls[falls >= SETTLE]

        # PERIODS
        if min(len(rises), len(falls)) < 2:
            return False, f"{name} has {len(rises)} rises and {len(falls)} falls after the settle"
        cycles = np.concatenate([np.diff(rises), np.diff(falls)]) * freq
        if np.any(np.abs(cycles - RATIO) > PERIOD_TOLERANCE):
            return False, f"{name} periods span {cycles.min():.2f} to {cycles.max():.2f} input cycles"

        # A clock that stops late or starts late leaves a gap at one end of the window.
        first = min(rises[0], falls[0])
        last = max(rises[-1], falls[-1])
        gaps = np.array([first - SETTLE, stop - last]) * freq
        if np.any(gaps > RATIO / 2 + PERIOD_TOLERANCE):
            return False, f"{name} has no edge for {gaps.max():.2f} input cycles at one end of the run"

        # SWING
        for start, end in zip(rises[:-1], rises[1:]):
            cycle = signal[(time >= start) & (time <= end)]
            if cycle.min() > LOW * vdd or cycle.max() < HIGH * vdd:
                return False, (f"{name} swings {cycle.min():.3f} to {cycle.max():.3f} V"
                               f" in the cycle from {start * 1e9:.3f} ns")

    # PHASE
    # Each outp rise must meet an outn fall, so an outn in phase with outp fails. The outn
    # falls before the settle count too, since the first outp rise can meet one of them.
    rises, _ = outputs["outp"]
    rises = rises[rises >= SETTLE]
    _, falls = outputs["outn"]
    skew = np.array([np.min(np.abs(falls - rise)) for rise in rises]) * freq
    if np.any(skew > PERIOD_TOLERANCE):
        return False, f"outn falls {skew.max():.2f} input cycles away from an outp rise"
    return True, ""


def check_file(path, freq, vdd):
    return check(freq, vdd, *load(path))


def run_deck(freq):
    tag = f"div2_{freq / 1e9:.2f}ghz"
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
    data = load(data_path)
    if data[0][-1] < stop - 2 * step:
        raise BenchError(f"the run at {freq / 1e9:.2f} GHz ends at {data[0][-1]:.4e} s, before {stop:.4e} s")
    return data


def main():
    prepare()

    fmax = None
    for ghz in SWEEP_GHZ:
        divides, reason = check(ghz * 1e9, VDD, *run_deck(ghz * 1e9))
        print(f"# {ghz:.2f} GHz: " + ("divides" if divides else "fails, " + reason), flush=True)
        if not divides:
            break
        fmax = ghz
    if fmax is None:
        print(f"the prescaler does not divide by 2 at {SWEEP_GHZ[0]:.2f} GHz", file=sys.stderr)
        return 1
    print(f"fmax_ghz = {fmax:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(error, file=sys.stderr)
        sys.exit(1)
