#!/usr/bin/env python3
import argparse
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure import edges, phase, settling, wave  # noqa: E402

SCAFFOLD = ROOT / "benches" / "scaffold"
BLOCKS = ROOT / "blocks"

# Each unit is swapped as a whole. Its first file holds the subcircuit that
# the top instantiates, the rest are the leaves of a transistor parent.
UNITS = {
    "refbuf": ["refbuf"],
    "pfd": ["pfd"],
    "cp": ["cp"],
    "cp_bias": ["cp_bias"],
    "opamp": ["opamp"],
    "loop_filter": ["loop_filter"],
    "oscillator": ["oscillator", "coil", "vco_core", "varactor", "cap_bank"],
    "divider": ["divider", "divider_output", "scl_div2", "tspc_div2"],
    "outbuf": ["outbuf"],
    "bias": ["bias"],
}

REFERENCE_PERIOD = 8e-9
TOLERANCE = 50e-12
LAST_CYCLES = 32
PROBE_REFERENCE_NS = 12.0  # after release, between the first and second tap32 edges


class LoopError(Exception):
    pass


# ARGUMENTS

def arguments():
    parser = argparse.ArgumentParser(description="Closed loop on scaffold and transistor blocks.")
    parser.add_argument("--transistor", default="",
                        help="comma-separated units taken from blocks/ (" + ", ".join(UNITS) + ", or all)")
    parser.add_argument("--header", default="/work/hdr/tt.spice", help="corner header with .param vdd")
    parser.add_argument("--dir", default=str(ROOT / "build" / "scaffold"), help="run folder")
    parser.add_argument("--us", type=float, default=3.0, help="transient length in us")
    parser.add_argument("--start", choices=["early", "late"], default="early",
                        help="first reference edge before (early) or after (late) the first feedback edge")
    parser.add_argument("--offset-ps", type=float, default=600.0, help="start phase error magnitude")
    parser.add_argument("--band", type=int, default=8)
    parser.add_argument("--trim", type=int, default=4)
    parser.add_argument("--vctrl", type=float, default=0.9, help="vctrl preset (the lock point)")
    parser.add_argument("--release-ns", type=float, default=10.0, help="div_rst falls at this time")
    parser.add_argument("--max-step-ps", type=float, default=5.0)
    parser.add_argument("--solver", choices=["klu", "sparse"], default="klu",
                        help="sparse for decks on which KLU stops with a time step too small")
    parser.add_argument("--fb-first-ns", type=float,
                        help="first tap32 rise, which skips the probe run when given")
    parser.add_argument("--refbuf-delay-ps", type=float,
                        help="ref_in to PFD delay, used with --fb-first-ns")
    options = parser.parse_args()

    names = [name.strip() for name in options.transistor.split(",") if name.strip()]
    if names == ["all"]:
        names = list(UNITS)
    unknown = [name for name in names if name not in UNITS]
    if unknown:
        parser.error("unknown units: " + ", ".join(unknown))
    if not 0 <= options.band <= 15 or not 0 <= options.trim <= 7:
        parser.error("band must be 0 to 15 and trim 0 to 7")
    if (options.fb_first_ns is None) != (options.refbuf_delay_ps is None):
        parser.error("--fb-first-ns and --refbuf-delay-ps go together")
    options.units = names
    return options


# DECK

def supply(header):
    text = pathlib.Path(header).read_text()
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise LoopError(f"{header} sets no .param vdd")
    return float(match.group(1))


def block_files(units):
    files = []
    for unit, names in UNITS.items():
        if unit in units:
            files += [BLOCKS / f"{name}.spice" for name in names]
        else:
            files.append(SCAFFOLD / f"{names[0]}.spice")
    files.append(BLOCKS / "swavelo_analog.spice")
    missing = [str(path) for path in files if not path.exists()]
    if missing:
        raise LoopError("missing block files: " + ", ".join(missing))
    return files


def opamp_output(loop_filter):
    """Internal name of the op-amp output inside loop_filter, for the .ic."""
    text = re.sub(r"\n\s*\+", " ", loop_filter.read_text())
    for line in text.splitlines():
        tokens = [token for token in line.split("$")[0].split() if "=" not in token]
        if tokens and tokens[0].lower().startswith("x") and tokens[-1] == "opamp":
            return tokens[3]
    raise LoopError(f"no opamp instance in {loop_filter}")


def bits(value, count):
    return [(value >> index) & 1 for index in reversed(range(count))]


def level(bit):
    return "{vdd}" if bit else "0"


def deck(options, files, vdd, stop, reference_edge, title):
    release = options.release_ns * 1e-9
    delay = reference_edge - 25e-12
    band = bits(options.band, 4)
    trim = bits(options.trim, 3)
    filter_file = next(path for path in files if path.name == "loop_filter.spice")
    output = opamp_output(filter_file)
    vcm = 0.5 * vdd

    lines = [title, f".include {options.header}"]
    lines += [f".include {path}" for path in files]
    lines += [
        "",
        "* SUPPLY AND CONTROLS",
        "vdd vdd 0 {vdd}",
        f"vref ref_source 0 pulse(0 {{vdd}} {delay:.6e} 50p 50p {REFERENCE_PERIOD / 2 - 50e-12:.6e} {REFERENCE_PERIOD:.6e})",
        "rref ref_source ref_in 50",
        # Hold the detector in reset for 100 ps, whatever state the operating point gave it.
        "vhold hold 0 pwl(0 {vdd} 100p {vdd} 150p 0)",
        f"vrst div_rst 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 50e-12:.6e} 0)",
        "vpd pd 0 0",
    ]
    lines += [f"vband{3 - i} band{3 - i} 0 {level(bit)}" for i, bit in enumerate(band)]
    lines += [f"vtrim{2 - i} trim{2 - i} 0 {level(bit)}" for i, bit in enumerate(trim)]
    lines += ["vsel1 sel1 0 0", "vsel0 sel0 0 0", "ven out_en 0 {vdd}"]
    lines += [
        "",
        "* MACRO AND LOADS",
        "xtop ref_in hold div_rst pd band3 band2 band1 band0 trim2 trim1 trim0 sel1 sel0 out_en",
        "+ clk_out ref_clk tap32 tap64 lockwin vdd 0 swavelo_analog",
        "cclk clk_out 0 100f",
        "cref ref_clk 0 10f $ logic clock input, estimate",
        "ctap tap64 0 5f $ logic input, estimate",
        "clock lockwin 0 5f $ logic input, estimate",
        "",
        "* PRESET NEAR LOCK",
        f".ic v(xtop.main)={vcm:.4f} v(xtop.aux)={vcm:.4f}",
        f"+ v(xtop.xfilter.{output})={options.vctrl:.4f} v(xtop.vctrl)={options.vctrl:.4f}",
    ]
    if "divider" in options.units:
        lines += [
            "* The prescaler latches need a defined start, or they can sit at their metastable point.",
            f".ic v(xtop.xdiv.xscl.mp)={vdd:.4f} v(xtop.xdiv.xscl.mn)={vdd - 0.5:.4f}",
            f"+ v(xtop.xdiv.xscl.sp)={vdd - 0.5:.4f} v(xtop.xdiv.xscl.sn)={vdd:.4f}",
        ]
    if "oscillator" in options.units:
        lines += [
            "* The tank is balanced at the operating point, so a short current kick starts it.",
            f".ic v(xtop.tankp)={0.75 * vcm:.4f} v(xtop.tankn)={0.75 * vcm:.4f}",
            "ikick xtop.tankp xtop.tankn pulse(0 1m 10p 10p 10p 100p 1)",
        ]
    lines += [
        "",
        ".options method=trap" + (" klu" if options.solver == "klu" else ""),
        ".save v(ref_source) v(xtop.ref) v(tap32) v(xtop.vctrl)",
        f".tran 1p {stop:.6e} 0 {options.max_step_ps * 1e-12:.6e}",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata loop.txt v(ref_source) v(xtop.ref) v(tap32) v(xtop.vctrl)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# SIMULATION

def simulate(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset norefvalue\n")
    (folder / f"{name}.sp").write_text(text)
    result = folder / "loop.txt"
    if result.exists():
        result.unlink()

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / f"{name}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    if status != 0 or not result.exists():
        raise LoopError(f"ngspice failed on {folder / name}.sp (exit {status}), see {name}.log")
    renamed = folder / f"{name}.txt"
    result.replace(renamed)
    return wave.read_wrdata(renamed), seconds


def probe(options, files, vdd, folder):
    """First tap32 rise after release and the reference buffer delay."""
    release = options.release_ns * 1e-9
    reference_edge = release + PROBE_REFERENCE_NS * 1e-9
    text = deck(options, files, vdd, reference_edge + 1.5e-9, reference_edge,
                "swavelo scaffold loop, probe of the first feedback edge")
    (time, source, reference, feedback, _), seconds = simulate(folder, "probe", text)

    rises = edges.crossings(time, feedback, 0.5 * vdd, "rise")
    rises = rises[rises > release]
    if len(rises) == 0 or rises[0] > reference_edge:
        raise LoopError("no tap32 edge between release and the probe reference edge")
    source_edge = edges.crossings(time, source, 0.5 * vdd, "rise")
    buffered = edges.crossings(time, reference, 0.5 * vdd, "rise")
    if len(source_edge) == 0 or len(buffered) == 0:
        raise LoopError("the probe reference edge did not reach the PFD")
    return rises[0], buffered[0] - source_edge[0], seconds


# MAIN

def main():
    options = arguments()
    folder = pathlib.Path(options.dir).resolve()
    vdd = supply(options.header)
    files = block_files(options.units)
    label = ", ".join(options.units) if options.units else "none"

    if options.fb_first_ns is None:
        first_feedback, buffer_delay, probe_seconds = probe(options, files, vdd, folder)
    else:
        first_feedback = options.fb_first_ns * 1e-9
        buffer_delay = options.refbuf_delay_ps * 1e-12
        probe_seconds = 0.0

    sign = -1.0 if options.start == "early" else 1.0
    reference_edge = first_feedback + sign * options.offset_ps * 1e-12 - buffer_delay
    title = f"swavelo scaffold loop, transistor units: {label}, start {options.start}"
    text = deck(options, files, vdd, options.us * 1e-6, reference_edge, title)
    (time, _, reference, feedback, vctrl), seconds = simulate(folder, "loop", text)

    ref_edges = edges.crossings(time, reference, 0.5 * vdd, "rise")
    fb_edges = edges.crossings(time, feedback, 0.5 * vdd, "rise")
    fb_edges = fb_edges[fb_edges > options.release_ns * 1e-9]
    times, errors = phase.phase_errors(ref_edges, fb_edges)

    # A transistor tank puts its second harmonic on vctrl, so the last cycle is averaged.
    last = time >= time[-1] - REFERENCE_PERIOD
    vctrl_end = np.trapezoid(vctrl[last], time[last]) / (time[last][-1] - time[last][0])

    print(f"transistor units: {label}, header {options.header}, start {options.start}", file=sys.stderr)
    print(f"first feedback edge {first_feedback * 1e9:.4f} ns, refbuf delay {buffer_delay * 1e12:.1f} ps, "
          f"signed start error {errors[0] * 1e12:+.1f} ps", file=sys.stderr)
    print(f"vctrl over the last cycle {vctrl_end:.4f} V, last error {errors[-1] * 1e12:+.2f} ps", file=sys.stderr)
    print(f"ngspice CPU time: probe {probe_seconds:.1f} s, loop {seconds:.1f} s, folder {folder}",
          file=sys.stderr)

    # Figures are magnitudes, the signed start goes to the log.
    print(f"start_phase_error_ps = {abs(errors[0]) * 1e12:.1f}")
    print(f"phase_error_ps = {phase.worst_over_last(errors, LAST_CYCLES) * 1e12:.2f}")
    print(f"settle_us = {settling.settle_time(times, errors, TOLERANCE) * 1e6:.3f}")

if __name__ == "__main__":
    try:
        main()
    except (LoopError, ValueError) as error:
        print(f"loop.py: {error}", file=sys.stderr)
        sys.exit(1)
