import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
from benches import ngspice, oscillator_deck  # noqa: E402
from measure import edges, wave  # noqa: E402

# benches.ngspice puts model/ on the path. fit is taken from there, because a script run from benches/
# finds benches/model.py under the name model.
import fit  # noqa: E402

PARTS = ("tuning", "pump", "opamp", "filter", "pfd", "refbuf", "divider")
WORKERS = 2

# Tuning
# The shape band is measured every 0.1 V around VCM, because the varactor's slope
# peaks there and Kvco at the lock point is read from these points. The loop locks
# between 0.78 and 1.10 V at every corner.
TUNING_ENDS = (0.3, 1.5)
TUNING_OFFSETS = (-0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3)
SHAPE_BAND = 8

# The end bands are also measured at the low end, where their curves differ most
# from the shape band's mapped curve, so the mapping error stays in the results.
MAPPING_CHECK = 0.3

# The tank frequency from 2.5 to 4 ns reads within 0.03% of the one from 3 to 6 ns.
TUNE_STOP = 4e-9
TUNE_MEASURE = 2.5e-9
TANK_CM = 0.65

# Pumps
AUX_SLICES = 5
COMPLIANCE_CODE = 4
COMPLIANCE_TOLERANCE = 0.01
COMPLIANCE_SPAN = 0.6
COMPLIANCE_STEP = 0.05

# Node capacitances
NODE_FREQUENCY = 1e6

# Divider
DIVIDER_BAND = 8
DIVIDER_RELEASE = 1.5e-9
DIVIDER_STOP = 11.5e-9
DIVIDER_STEP = 5e-12


# NGSPICE LOGS

def printed(report, name):
    """Value of the last line 'name = number' in an ngspice log."""
    found = None
    for line in report.splitlines():
        parts = line.split("=")
        if len(parts) >= 2 and parts[0].strip() == name:
            token = parts[1].split()
            if not token:
                continue
            try:
                found = float(token[0])
            except ValueError:
                raise ValueError(f"{name} is printed as {token[0]!r}, not a number") from None
    if found is None:
        raise ValueError(f"{name} was not printed")
    if not math.isfinite(found):
        raise ValueError(f"{name} is not finite")
    return found


def head(title, header, netlist, parents=()):
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT}/blocks/{name}.spice" for name in parents]
    return "\n".join(lines) + "\n"


BIAS = """vdd vdd 0 {vdd}
vpd pd 0 0
xbias ib_cp ib_opamp ib_vco ib_div ib_out vcm pd vdd 0 bias
"""

# Bias outputs that a deck leaves unused still need their diodes, so the
# bias block sees its loop loads.
BIAS_DIODE = ("xmdiode_{node} {node} {node} {vss} {vss} sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 "
              "ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stands in for a bias diode")


def bias_diodes(*nodes, vss="0"):
    return "\n".join(BIAS_DIODE.format(node=node, vss=vss) for node in nodes) + "\n"


# FILTER DEVICE LINES

def device_lines(path=None):
    """Device lines of the subcircuit in path (the loop filter by default), continuations joined, comments dropped."""
    path = path or os.path.join(ROOT, "blocks", "loop_filter.spice")
    with open(path) as handle:
        text = handle.read()
    lines = []
    inside = False
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        lowered = stripped.lower()
        if lowered.startswith(".subckt"):
            inside = True
            continue
        if lowered.startswith(".ends"):
            break
        if not inside:
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"{path}: continuation line without a device")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    if not lines:
        raise ValueError(f"{path}: no subcircuit device lines")
    return lines


# Each filter part is found by its kind and the two nodes it joins.
FILTER_PARTS = {
    "r1": ("res", {"aux", "vcm"}),
    "c1": ("cap", {"aux", "vss"}),
    "c2": ("cap", {"main", "out"}),
    "r4": ("res", {"out", "vctrl"}),
    "c4": ("cap", {"vctrl", "vss"}),
}


def device_nodes(line):
    """Kind ("res" or "cap" for a kit device, "wire" for a plain C or R, "other") and node tokens of a device line."""
    tokens = line.split()
    if tokens[0][0].lower() in "cr":
        return "wire", tokens[1:3]
    nodes = []
    for token in tokens[1:]:
        if "=" in token or token.lower().startswith("sky130_fd_pr__"):
            break
        nodes.append(token)
    else:
        nodes = nodes[:-1]   # the last token of a subcircuit call without parameters is its name
    model = tokens[1 + len(nodes)].lower() if len(tokens) > 1 + len(nodes) else ""
    if model.startswith("sky130_fd_pr__res"):
        return "res", nodes[:2]
    if model.startswith("sky130_fd_pr__cap"):
        return "cap", nodes
    return "other", nodes


def placed(lines, mapping, prefix, inner=None):
    """Device lines placed in a deck: instance names prefixed, nodes renamed by mapping,
    other nodes prefixed by inner, or kept when inner is None."""
    result = []
    for line in lines:
        tokens = line.split()
        count = len(device_nodes(line)[1])
        if tokens[0][0].lower() == "x" and device_nodes(line)[0] == "res":
            count += 1   # the body terminal of a kit resistor
        nodes = [mapping.get(node.lower(), node if inner is None else inner + node) for node in tokens[1:1 + count]]
        result.append(" ".join([tokens[0][0] + prefix + tokens[0][1:]] + nodes + tokens[1 + count:]))
    return result


def filter_parts(lines):
    """Kit device lines of each filter part, by part name."""
    parts = {name: [] for name in FILTER_PARTS}
    for line in lines:
        kind, nodes = device_nodes(line)
        for name, (want, pair) in FILTER_PARTS.items():
            if kind == want and {n.lower() for n in nodes} == pair:
                parts[name].append(line)
    for name, found in parts.items():
        if not found:
            raise ValueError(f"loop_filter has no {FILTER_PARTS[name][0]} between {sorted(FILTER_PARTS[name][1])}")
    return parts


# TUNING

def tuning_points(vdd):
    return sorted({round(v, 4) for v in TUNING_ENDS} | {round(vdd / 2 + v, 4) for v in TUNING_OFFSETS})


def vcm_point(vdd):
    return round(vdd / 2, 4)


def tuning_plan(bands, vdd):
    """(band, vctrl) points to simulate: the shape band at every point, the others at VCM,
    and the end bands also at MAPPING_CHECK."""
    points = tuning_points(vdd)
    vcm = vcm_point(vdd)
    shape = SHAPE_BAND if SHAPE_BAND in bands else bands[0]
    plan = [(shape, v) for v in points]
    for band in bands:
        if band == shape:
            continue
        plan.append((band, vcm))
        if band in (min(bands), max(bands)) and len(bands) > 2:
            plan.append((band, round(MAPPING_CHECK, 4)))
    return shape, plan


def mapped_curve(f_vcm, shape_curve, shape_vcm):
    """A band's curve from its VCM frequency and the shape band's curve.

    The varactor adds the same capacitance in every band, so 1/f^2 of each
    band moves with vctrl exactly as the shape band's does.
    """
    inverse = 1 / f_vcm ** 2 + (1 / np.asarray(shape_curve, dtype=float) ** 2 - 1 / shape_vcm ** 2)
    if np.any(inverse <= 0):
        raise ValueError("the shape band's curve cannot be mapped onto this band")
    return 1 / np.sqrt(inverse)


def build_tuning(results, bands, vdd):
    """Tuning dict from measured (band, vctrl) -> f_hz, with unmeasured points mapped from the shape band."""
    points = tuning_points(vdd)
    vcm = vcm_point(vdd)
    shape, plan = tuning_plan(bands, vdd)
    missing = [point for point in plan if point not in results]
    if missing:
        raise ValueError(f"tuning points missing: {missing}")
    shape_curve = [results[shape, v] for v in points]
    if np.any(np.diff(shape_curve) <= 0):
        raise ValueError(f"the shape band {shape} does not rise with vctrl: {shape_curve}")
    curves, measured, worst = {}, {}, 0.0
    for band in bands:
        curve = mapped_curve(results[band, vcm], shape_curve, shape_curve[points.index(vcm)])
        taken = [v for v in points if (band, v) in results]
        for k, v in enumerate(points):
            if (band, v) in results:
                if band != shape:
                    worst = max(worst, abs(curve[k] / results[band, v] - 1))
                curve[k] = results[band, v]
        if np.any(np.diff(curve) <= 0):
            raise ValueError(f"band {band} does not rise with vctrl: {list(curve)}")
        curves[str(band)] = [float(f) for f in curve]
        measured[str(band)] = taken
    return {"vctrl_v": points, "bands": curves, "measured_vctrl_v": measured, "shape_band": shape,
            "mapping_error_max_pct": 100 * worst}


def tune_points(points, name, run_dir, header, netlist, vdd, workers=1, calibration=None):
    """Tank frequency at each (band, vctrl) of points, by (band, vctrl) rounded as in the plan."""
    found = oscillator_deck.tune(points, name=name, run_dir=run_dir, header=header, netlist=netlist, vdd=vdd,
                                 workers=workers, stop=TUNE_STOP, save_from=TUNE_MEASURE - 0.5e-9,
                                 measure_from=TUNE_MEASURE, calibration=calibration)
    return {(t.band, round(t.vctrl, 4)): t.f_hz for t in found}


def tuning_jobs(header, netlist, vdd, bands, run_dir, plan=None, calibration=None):
    """One job for each worker, each running its share of plan (the tuning plan of bands by default) in one session."""
    if plan is None:
        _, plan = tuning_plan(bands, vdd)

    def job(part):
        return tune_points(plan[part::WORKERS], f"tuning_{part}", run_dir, header, netlist, vdd,
                           calibration=calibration)

    return [lambda part=part: job(part) for part in range(WORKERS) if plan[part::WORKERS]]


# PUMP CURRENTS AND COMPLIANCE

PUMP_DECK = """
{bias}{diodes}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xpumpbias ib_cp trim2 trim1 trim0 vcm vbp vbpc vbn vbnc dump pd vdd 0 cp_bias

* SLICES
* Every slice has its own inputs and output, held at VCM or on the compliance ramp.
{slices}

* COMPLIANCE SWEEP OF SLICES 0 AND 1
vramp ramp vcm 0

* Plain Newton fails from the start at every point of this deck and of the
* op-amp's, so neither tries it. This deck takes gmin stepping at once, because
* source stepping, which serves the op-amp, takes twice as long here.
.options method=trap noopiter
.control
{steps}
.endc
.end
"""

PUMP_SLICE = """vup{k} up{k} 0 {vdd}
vupb{k} upb{k} 0 0
vdn{k} dn{k} 0 {vdd}
vdnb{k} dnb{k} 0 0
x{name} up{k} upb{k} dn{k} dnb{k} out{k} dump vbp vbpc vbn vbnc vdd 0 cp
vout{k} out{k} {reference} 0"""

PUMP_STATE = """alter vup{k} dc={up}
alter vupb{k} dc={upb}
alter vdn{k} dc={dn}
alter vdnb{k} dc={dnb}"""


def trim_steps(code, vdd):
    bits = [vdd * ((code >> k) & 1) for k in range(3)]
    return [f"alter vtrim2 dc={bits[2]}", f"alter vtrim1 dc={bits[1]}", f"alter vtrim0 dc={bits[0]}"]


def pump_deck(header, netlist, vdd, trims):
    names = ["main"] + [f"aux{k}" for k in range(1, AUX_SLICES + 1)]
    slices = [PUMP_SLICE.format(k=k, name=name, vdd=vdd, reference="ramp" if k < 2 else "vcm")
              for k, name in enumerate(names)]

    def state(k, up, dn):
        return PUMP_STATE.format(k=k, up=up * vdd, upb=(1 - up) * vdd, dn=dn * vdd, dnb=(1 - dn) * vdd)

    # Slices alternate between sourcing and sinking, so the halves they steer
    # into dump cancel and the dump buffer is not loaded.
    steps = ["op", 'echo "vcm_v = $&v(vcm)"']
    for code in trims:
        steps += trim_steps(code, vdd)
        for phase in (0, 1):
            for k in range(len(names)):
                up = (k + phase) % 2 == 0
                steps.append(state(k, int(up), int(not up)))
            steps.append("op")
            for k in range(len(names)):
                up = (k + phase) % 2 == 0
                kind, sign = ("source", "") if up else ("sink", "-")
                steps += [f"let current = {sign}i(vout{k})", f'echo "{kind}_{code}_{k} = $&current"']
    for k in range(len(names)):
        steps.append(state(k, 1, 1))
    steps += trim_steps(COMPLIANCE_CODE, vdd)
    steps += [state(0, 1, 0), state(1, 0, 1),
              "set wr_singlescale"]
    # Each sweep starts at VCM, where the slices are well inside compliance.
    for side, sign in (("low", -1), ("high", 1)):
        steps += [f"dc vramp 0 {sign * COMPLIANCE_SPAN} {sign * COMPLIANCE_STEP}",
                  "let source = i(vout0)", "let sink = 0 - i(vout1)", f"wrdata compliance_{side}.txt source sink"]
    text = head("pump currents by trim code and compliance", header, netlist)
    return text + PUMP_DECK.format(bias=BIAS.format(vdd=vdd), diodes=bias_diodes("ib_opamp", "ib_vco", "ib_div", "ib_out"),
                                   slices="\n".join(slices), steps="\n".join(steps))


def compliance(offset, current, tolerance=COMPLIANCE_TOLERANCE):
    """Offsets below and above zero over which current stays within tolerance of its value at zero.

    Both are returned as magnitudes, interpolated between the last point
    inside and the first outside. A side that never leaves the tolerance
    returns the end of the sweep.
    """
    offset = np.asarray(offset, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(offset) < 3 or len(offset) != len(current) or np.any(np.diff(offset) <= 0):
        raise ValueError("compliance needs a rising sweep of at least three points")
    if not np.all(np.isfinite(current)):
        raise ValueError("the compliance sweep holds a NaN or infinite current")
    if not offset[0] < 0 < offset[-1]:
        raise ValueError("the sweep does not cross zero offset")
    at_zero = float(np.interp(0.0, offset, current))
    if at_zero == 0:
        raise ValueError("the current at zero offset is zero")
    error = np.abs(current / at_zero - 1)
    centre = int(np.argmin(np.abs(offset)))
    if error[centre] > tolerance:
        raise ValueError("the current leaves the tolerance at zero offset")

    def edge(direction):
        k = centre
        while 0 <= k + direction < len(offset) and error[k + direction] <= tolerance:
            k += direction
        if not 0 <= k + direction < len(offset):
            return float(offset[k])
        inside, outside = error[k], error[k + direction]
        fraction = (tolerance - inside) / (outside - inside)
        return float(offset[k] + fraction * (offset[k + direction] - offset[k]))

    return -edge(-1), edge(1)


def read_pump(run_dir, report, trims):
    main, aux = [], []
    for code in trims:
        source = [printed(report, f"source_{code}_{k}") for k in range(1 + AUX_SLICES)]
        sink = [printed(report, f"sink_{code}_{k}") for k in range(1 + AUX_SLICES)]
        if min(source + sink) <= 0:
            raise ValueError(f"a slice current at vcm has the wrong sign at trim code {code}")
        main.append(0.5 * (source[0] + sink[0]))
        aux.append(0.5 * (sum(source[1:]) + sum(sink[1:])))
    sweeps = []
    for side in ("low", "high"):
        path = os.path.join(run_dir, f"compliance_{side}.txt")
        table = np.loadtxt(path, ndmin=2)
        if table.shape[1] != 3 or len(table) < 3:
            raise ValueError(f"{path} does not hold a compliance sweep")
        sweeps.append(table.T)
    offset, source, sink = (np.concatenate([low[::-1], high[1:]]) for low, high in zip(*sweeps))
    source_low, source_high = compliance(offset, source)
    sink_low, sink_high = compliance(offset, sink)
    return {"main_a": main, "aux_a": aux, "trim_codes": list(trims),
            "compliance_low_v": min(source_low, sink_low), "compliance_high_v": min(source_high, sink_high),
            "compliance_code": COMPLIANCE_CODE}


# OP-AMP

# The circuit is the op-amp block bench's. Each range end is found by bisection
# on the 60 dB gain criterion that bench uses, instead of its 25 mV walk. Every
# operating point starts with source stepping (gminsteps=0), which here takes
# under a third of the iterations of gmin stepping and gives the same gain to 0.002 dB.
# Where source stepping fails (ff at 125 C and 1.71 V), ngspice falls back on a 10 us
# transient from zero, which leaves the 1 F and 1 Gohm loops of the deck far from their
# operating point. The deck then runs again with gmin stepping.
SOURCE_STEPPING = ".options noopiter gminsteps=0"
GMIN_STEPPING = ".options noopiter"

OPAMP_CONTROL = """{stepping}
.control
set units=degrees
setplot const
let mid = 0
let floor = 60

op
let const.mid = v(vcm)

ac dec 40 1 20g
let gain = -v(outo) / v(inno)
let gdb = db(gain)
let megahertz = frequency / 1e6
meas ac gain_db find gdb at=10
meas ac gbw_mhz find megahertz when gdb=0
destroy all

{searches}
.endc
.end
"""

OPAMP_SEARCH = """setplot const
let good = mid
let bad = {limit}
let level = bad
{apply}
ac lin 1 10 10
let g = db(v(outs) / v(inns))
if g >= const.floor
  let const.good = const.bad
end
destroy all
repeat {steps}
  setplot const
  let level = 0.5 * (const.good + const.bad)
  {apply}
  ac lin 1 10 10
  let g = db(v(outs) / v(inns))
  if g >= const.floor
    let const.good = const.level
  else
    let const.bad = const.level
  end
  destroy all
end
setplot const
let {name} = good
echo "{name} = $&{name}"
alter vins dc = mid
alter vshift dc = 0"""

# Input range at a fixed output, then output swing at a fixed input.
OPAMP_APPLY = {
    "in": "alter vins dc = const.level\n  alter vshift dc = const.level - const.mid",
    "out": "alter vshift dc = const.mid - const.level",
}
OPAMP_STEPS = 6
RAIL_MARGIN = 0.05


def opamp_deck(header, netlist, vdd, stepping=SOURCE_STEPPING):
    with open(os.path.join(ROOT, "benches", "blocks", "opamp.sp")) as handle:
        body = handle.read().split("\n", 1)[1]
    circuit = body[:body.index(".control")]
    searches = []
    for name, kind, limit in (("in_low_v", "in", RAIL_MARGIN), ("in_high_v", "in", vdd - RAIL_MARGIN),
                              ("out_low_v", "out", RAIL_MARGIN), ("out_high_v", "out", vdd - RAIL_MARGIN)):
        searches.append(OPAMP_SEARCH.format(name=name, limit=limit, steps=OPAMP_STEPS, apply=OPAMP_APPLY[kind]))
    return (head("op-amp gain, bandwidth, input range and swing", header, netlist) + circuit
            + OPAMP_CONTROL.format(stepping=stepping, searches="\n".join(searches)))


def opamp_report(header, netlist, vdd, run_dir):
    """Log of the op-amp deck with source stepping, or with gmin stepping where that needed a transient."""
    for name, stepping in (("opamp", SOURCE_STEPPING), ("opamp_gmin", GMIN_STEPPING)):
        # A run from a transient operating point can also fail its measures, so its error waits for the notes.
        try:
            report, failure = ngspice.simulate(name, opamp_deck(header, netlist, vdd, stepping), run_dir), None
        except RuntimeError as error:
            report, failure = None, error
        with open(os.path.join(run_dir, name + ".err"), errors="replace") as handle:
            if ngspice.simulator.transient_op(handle.read()):
                continue
        if failure is not None:
            raise failure
        return report
    raise ValueError("the op-amp deck reached an operating point only by a transient, with source and gmin stepping")


def read_opamp(report):
    result = {"gain_db": printed(report, "gain_db"), "gbw_hz": printed(report, "gbw_mhz") * 1e6}
    for name in ("in_low_v", "in_high_v", "out_low_v", "out_high_v"):
        result[name] = printed(report, name)
    return result


# FILTER PARTS AND NODE CAPACITANCES

PARTS_DECK = """
vcm vcm 0 {vcm:.4f}
{parts}
.options method=trap
.control
op
{ops}
ac lin 1 {f} {f}
{acs}
.endc
.end
"""

# The filter without its listed parts, at its lock operating point. The op-amp
# follows aux at DC through 1 G and its output is held by 1 F, so main can be
# driven through 1 F without forcing its DC level.
NODE_DECK = """
{bias}{diodes}
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xpumpbias ib_cp trim2 trim1 trim0 vcm vbp vbpc vbn vbnc dump pd vdd 0 cp_bias

* IDLE PUMPS
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
xmain dn dnb up upb main dump vbp vbpc vbn vbnc vdd 0 cp
{aux}

* FILTER WITHOUT ITS PARTS
vhold hold 0 0
{filter}
rfollow fout main 1g
chold fout 0 1

* VARACTOR WITH THE TANK AT ITS COMMON MODE
va tank_a 0 {tank_cm}
vb tank_b 0 {tank_cm}
xvaractor tank_a tank_b vctrl 0 vdd 0 varactor

vdrive_main drive_main 0 dc 0 ac 0
cdrive_main drive_main main 1
vdrive_aux aux vcm dc 0 ac 0
vdrive_vctrl vctrl vcm dc 0 ac 0
.options method=trap
.control
{runs}
.endc
.end
"""

NODE_RUN = """alter vdrive_{node} acmag=1
ac lin 1 {f} {f}
let c_{node}_f = imag(-i(vdrive_{node})) / (2 * pi * {f})
echo "c_{node}_f = $&c_{node}_f"
destroy all
alter vdrive_{node} acmag=0"""


def parts_deck(header, netlist, vdd, lines):
    parts = filter_parts(lines)
    text, ops, acs = [], [], []
    for name, found in parts.items():
        plus, minus = f"{name}_p", f"{name}_n"
        ends = [node.lower() for node in device_nodes(found[0])[1] if node.lower() != "vss"]
        mapping = {"vss": "0", ends[0]: plus}
        if len(ends) > 1:
            mapping[ends[1]] = minus
        text += placed(found, mapping, f"{name}_")
        if name.startswith("r"):
            text += [f"v{name}p {plus} vcm 5m", f"v{name}n {minus} vcm -5m"]
            ops += [f"let {name}_ohm = 0.01 / (-i(v{name}p))", f'echo "{name}_ohm = $&{name}_ohm"']
        else:
            text.append(f"v{name}p {plus} vcm dc 0 ac 1")
            if len(ends) > 1:
                text.append(f"v{name}n {minus} vcm 0")
            acs += [f"let {name}_f = imag(-i(v{name}p)) / (2 * pi * {NODE_FREQUENCY})", f'echo "{name}_f = $&{name}_f"']
    body = PARTS_DECK.format(vcm=vdd / 2, parts="\n".join(text), ops="\n".join(ops), f=NODE_FREQUENCY,
                             acs="\n".join(acs))
    return head("loop filter parts at the corner", header, netlist) + body


def filter_without_parts(lines):
    """Filter device lines other than its listed parts, with the op-amp output renamed fout."""
    parts = filter_parts(lines)
    listed = {line for found in parts.values() for line in found}
    kept = [line for line in lines if line not in listed]
    return "\n".join(placed(kept, {"out": "fout", "vss": "0", "ibias": "ib_opamp"}, "f"))


def node_deck(header, netlist, vdd, lines):
    aux = "\n".join(f"xaux{k} up upb dn dnb aux dump vbp vbpc vbn vbnc vdd 0 cp" for k in range(1, AUX_SLICES + 1))
    runs = "\n".join(NODE_RUN.format(node=node, f=NODE_FREQUENCY) for node in ("main", "aux", "vctrl"))
    text = head("loop filter node capacitances", header, netlist, ("oscillator",))
    return text + NODE_DECK.format(bias=BIAS.format(vdd=vdd), diodes=bias_diodes("ib_vco", "ib_div", "ib_out"),
                                   vdd=vdd, aux=aux, filter=filter_without_parts(lines), tank_cm=TANK_CM,
                                   runs=runs)


def read_filter(parts_report, node_report):
    result = {"r1_ohm": printed(parts_report, "r1_ohm"), "c1_f": printed(parts_report, "c1_f"),
              "c2_f": printed(parts_report, "c2_f"), "r4_ohm": printed(parts_report, "r4_ohm"),
              "c4_f": printed(parts_report, "c4_f"), "c_main_f": printed(node_report, "c_main_f"),
              "c_aux_f": printed(node_report, "c_aux_f"), "c_vctrl_f": printed(node_report, "c_vctrl_f")}
    for name, value in result.items():
        if value <= 0:
            raise ValueError(f"filter {name} is not positive: {value}")
    return result


# DETECTOR AND REFERENCE BUFFER

PFD_PERIOD = 8e-9
PFD_EDGE = 200e-12
PFD_RAMP_START = 225e-12
PFD_BUFFER_GUESS = 220e-12
PFD_RAMP_STEP = 25e-12
PFD_CYCLES = 17   # past the threshold at the three corners, cycle 16 at ss_hot
PFD_LONG_CYCLES = 25   # about 0.8 ns, past the lag threshold of 0.66 ns at ss, -40 C and 1.71 V
PFD_SETTLE_CYCLES = 2
PFD_STEP = 10e-12
PFD_MAX_STEP = 200e-12

# The delays are read in cycles 1 to 3, where a grid source holds the step to 10 ps from
# 0.4 ns before to 1 ns after the reference edge at the pins. The ramp cycles run at the
# default truncation tolerance, because the threshold only needs each cycle's decision.
PFD_GRID_CYCLES = (1, 2, 3)
PFD_GRID_BEFORE = 0.4e-9
PFD_GRID_AFTER = 1.0e-9
PFD_GRID_STEP = 10e-12

PFD_DECK = """
vdd vdd 0 {vdd}
vpd pd 0 0
vhold hold 0 0

* REFERENCE THROUGH THE BUFFER, AS AT THE TOP
.subckt reference_path ref_source ref vdd vss
rsource ref_source ref_in 100
xbuffer ref_in ref ref_clk vss vdd vss refbuf
cwref ref vss 20f $ wire load estimate, refbuf to PFD
xclockn ref_clk_sink ref_clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic clock buffer input
xclockp ref_clk_sink ref_clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ logic clock buffer input
cclock ref_clk vss 40f $ wire load estimate, refbuf to the logic clock tree
.ends reference_path

* Six pump slices hang on every output, about 36 fF of switch gates in all.
.subckt switch_load node vdd vss
xgaten vss node vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ nfet switch gates
xgatep vdd node vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ pfet switch gates
cwire node vss 15f $ wire load estimate, PFD to six pump slices
.ends switch_load

.subckt detector_case ref_source fb_source hold vdd vss
xreference ref_source ref vdd vss reference_path
rfb fb_source fb 100
cwfb fb vss 10f $ wire load estimate, divider to PFD
xdetector ref fb hold up upb dn dnb lockwin vdd vss pfd
xloadup up vdd vss switch_load
xloadupb upb vdd vss switch_load
xloaddn dn vdd vss switch_load
xloaddnb dnb vdd vss switch_load
xlogicn lockwin_sink lockwin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic input
xlogicp lockwin_sink lockwin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic input
clockwin lockwin vss 10f $ wire load estimate, PFD to logic
.ends detector_case

* STIMULUS
* The error grows by {step_ps} ps a cycle from about {start_ps} ps at the detector pins. The
* feedback sources are delayed by a guess of the buffer delay, and the threshold is read
* from the errors measured at the pins.
vref ref_source 0 pulse(0 {vdd} {t0:.4e} {edge:.3e} {edge:.3e} {high:.4e} {period:.4e})
vlag fb_lag 0 pulse(0 {vdd} {lag0:.4e} 50p 50p {high:.4e} {lag_period:.4e})
vlead fb_lead 0 pulse(0 {vdd} {lead0:.4e} 50p 50p {high:.4e} {lead_period:.4e})
xlag ref_source fb_lag hold vdd 0 detector_case
xlead ref_source fb_lead hold vdd 0 detector_case

* TIME STEP GRID
{grid}
rgrid grid 0 1k

.options method=trap
.control
set wr_singlescale
tran {step} {stop} 0 {max_step}
wrdata detector.txt v(xlag.xreference.ref_in) v(xlag.ref) v(xlag.fb) v(xlag.up) v(xlag.dn) v(xlag.lockwin) v(xlead.ref) v(xlead.fb) v(xlead.up) v(xlead.dn) v(xlead.lockwin)
.endc
.end
"""


def grid_source(centres, before=PFD_GRID_BEFORE, after=PFD_GRID_AFTER, step=PFD_GRID_STEP):
    """PWL source on node grid that toggles by 1 mV every step from before each centre to after it."""
    corners = []
    for centre in centres:
        count = int(round((before + after) / step))
        corners += [f"{centre - before + k * step:.5e} {k % 2}m" for k in range(count + 1)]
    lines = [" ".join(corners[k:k + 12]) for k in range(0, len(corners), 12)]
    return "vgrid grid 0 pwl(" + "\n+ ".join(lines) + ")"


def pfd_deck(header, netlist, vdd, cycles=PFD_CYCLES):
    t0 = 2e-9
    high = PFD_PERIOD / 2 - PFD_EDGE
    pins = [t0 + PFD_EDGE / 2 + PFD_BUFFER_GUESS + k * PFD_PERIOD for k in PFD_GRID_CYCLES]
    text = head("detector and reference buffer timing", header, netlist)
    return text + PFD_DECK.format(
        grid=grid_source(pins), vdd=vdd, start_ps=PFD_RAMP_START * 1e12, step_ps=PFD_RAMP_STEP * 1e12, t0=t0,
        edge=PFD_EDGE, high=high, period=PFD_PERIOD, lag0=t0 + PFD_EDGE / 2 - 25e-12 + PFD_BUFFER_GUESS + PFD_RAMP_START,
        lead0=t0 + PFD_EDGE / 2 - 25e-12 + PFD_BUFFER_GUESS - PFD_RAMP_START, lag_period=PFD_PERIOD + PFD_RAMP_STEP,
        lead_period=PFD_PERIOD - PFD_RAMP_STEP, step=PFD_STEP, max_step=PFD_MAX_STEP, stop=t0 + (cycles + 0.7) * PFD_PERIOD)


class ShortRamp(ValueError):
    pass


def first_wide_cycle(ref_rises, lockwin_rises, settle=PFD_SETTLE_CYCLES):
    """Index of the reference cycle whose decision first raised lockwin.

    lockwin changes only after the falling reference edge, so it rises
    within the cycle whose wide error set it. Rises in the first settle
    cycles come from the detector's start and are left out.
    """
    ref_rises = np.asarray(ref_rises, dtype=float)
    if len(ref_rises) <= settle + 1:
        raise ValueError("the ramp is too short to leave its settling cycles")
    rises = np.asarray(lockwin_rises, dtype=float)
    rises = rises[rises > ref_rises[settle]]
    if len(rises) == 0:
        raise ShortRamp("lockwin rose 0 times over the rising ramp, once is expected")
    if len(rises) != 1:
        raise ValueError(f"lockwin rose {len(rises)} times over the rising ramp, once is expected")
    cycle = int(np.searchsorted(ref_rises, rises[0])) - 1
    if cycle <= settle:
        raise ValueError("lockwin rose in the first counted cycle, so the ramp does not bracket it")
    return cycle


def detector_timing(time, signals, vdd, cycles=PFD_CYCLES):
    """Reset delay, lockwin threshold, reference to UP delay and reference buffer delay from the ramps."""
    mid = vdd / 2
    cross = {name: (edges.crossings(time, value, mid, "rise"), edges.crossings(time, value, mid, "fall"))
             for name, value in signals.items()}
    ref_pin = cross["lag_ref"][0]
    if len(ref_pin) < cycles:
        raise ValueError(f"{len(ref_pin)} reference edges at the detector, {cycles} expected")
    buffer_in = cross["buffer_in"][0][:len(ref_pin)]

    # Reset delay from the later output's width in the early cycles
    widths = []
    for name in ("lag_dn", "lead_up"):
        rises, falls = cross[name]
        for rise in rises[1:4]:
            after = falls[falls > rise]
            if len(after) == 0:
                raise ValueError(f"{name} never falls after {rise:.3e} s")
            widths.append(after[0] - rise)
    up_rises = cross["lag_up"][0]
    if len(up_rises) < 4:
        raise ValueError("UP rises fewer than four times in the lag ramp")
    ref_to_up = []
    for rise in up_rises[1:4]:
        before = ref_pin[ref_pin <= rise]
        ref_to_up.append(rise - before[-1])

    thresholds = []
    for side in ("lag", "lead"):
        ref_rises, fb_rises = cross[f"{side}_ref"][0], cross[f"{side}_fb"][0]
        errors = np.array([np.min(np.abs(fb_rises - rise)) for rise in ref_rises])
        cycle = first_wide_cycle(ref_rises, cross[f"{side}_lockwin"][0])
        if np.any(np.diff(errors[:cycle + 1]) <= 0):
            raise ValueError(f"the {side} ramp's error does not grow up to its first wide cycle")
        thresholds.append(float(0.5 * (errors[cycle - 1] + errors[cycle])))
    return {"reset_delay_s": float(np.mean(widths)), "lockwin_threshold_s": float(np.mean(thresholds)),
            "lockwin_threshold_lag_s": thresholds[0], "lockwin_threshold_lead_s": thresholds[1],
            "ref_to_up_s": float(np.mean(ref_to_up))}, float(np.mean(ref_pin[1:4] - buffer_in[1:4]))


def read_detector(run_dir, vdd, cycles=PFD_CYCLES):
    columns = wave.read_wrdata(os.path.join(run_dir, "detector.txt"))
    names = ["buffer_in", "lag_ref", "lag_fb", "lag_up", "lag_dn", "lag_lockwin",
             "lead_ref", "lead_fb", "lead_up", "lead_dn", "lead_lockwin"]
    if len(columns) != len(names) + 1:
        raise ValueError("detector.txt does not hold the expected columns")
    pfd, delay = detector_timing(columns[0], dict(zip(names, columns[1:])), vdd, cycles)
    return pfd, {"delay_s": delay}


def detector_figures(header, netlist, vdd, run_dir):
    """Detector and reference buffer figures, from the long ramp where lockwin has not risen by the short one's end."""
    try:
        ngspice.simulate("detector", pfd_deck(header, netlist, vdd), run_dir)
        return read_detector(run_dir, vdd)
    except ShortRamp:
        ngspice.simulate("detector_long", pfd_deck(header, netlist, vdd, PFD_LONG_CYCLES), run_dir)
        return read_detector(run_dir, vdd, PFD_LONG_CYCLES)


# DIVIDER

DIVIDER_DECK = """
{bias}{diodes}
vset vctrl 0 {vcm:.4f}
vb3 band3 0 {b3}
vb2 band2 0 {b2}
vb1 band1 0 {b1}
vb0 band0 0 {b0}
xosc tankp tankn vctrl band3 band2 band1 band0 ib_vco pd vdd 0 oscillator
vrst div_rst 0 pwl(0 {vdd} {release:.4e} {vdd} {release_end:.4e} 0)
xdiv tankp tankn div_rst clk2g clk1g tap32 tap64 ib_div pd vdd 0 divider
xout tankp tankn clk2g clk1g 0 0 0 vdd clk_out ib_out pd vdd 0 outbuf
cload clk_out 0 100f
cwtankp tankp 0 15f $ wire load estimate, tank to prescaler and output buffer
cwtankn tankn 0 15f $ wire load estimate, tank to prescaler and output buffer

* DETECTOR AND LOGIC LOADS
vhold hold 0 {vdd}
xpfd 0 tap32 hold up upb dn dnb lockwin vdd 0 pfd
cwtap tap32 0 10f $ wire load estimate, divider to PFD
xmlogicn tap64_sink tap64 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic input
xmlogicp tap64_sink tap64 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic input

ikick tankp tankn pulse(0 1m 10p 10p 10p 100p 1)
.ic v(tankp)={tank_cm} v(tankn)={tank_cm}
.ic v(xdiv.xscl.mp)={vdd} v(xdiv.xscl.mn)={vdd_low:.3f} v(xdiv.xscl.sp)={vdd_low:.3f} v(xdiv.xscl.sn)={vdd}
.options method=trap klu
.control
set wr_singlescale
tran {step} {stop} 0 {step}
wrdata divider.txt v(tankp) v(tankn) v(clk2g) v(clk1g) v(xdiv.div8) v(xdiv.div16) v(tap32)
.endc
.end
"""


def divider_deck(header, netlist, vdd):
    bits = [vdd * ((DIVIDER_BAND >> k) & 1) for k in range(4)]
    text = head("divider delay from the tank edge to tap32", header, netlist, ("oscillator", "divider_output", "divider"))
    return text + DIVIDER_DECK.format(bias=BIAS.format(vdd=vdd), diodes=bias_diodes("ib_cp", "ib_opamp"),
                                      vcm=vdd / 2, b3=bits[3], b2=bits[2], b1=bits[1], b0=bits[0], vdd=vdd,
                                      release=DIVIDER_RELEASE, release_end=DIVIDER_RELEASE + 50e-12,
                                      tank_cm=TANK_CM, vdd_low=vdd - 0.5, step=DIVIDER_STEP, stop=DIVIDER_STOP)


def chain_delay(time, stages, t_start=0.0):
    """Delay from the tank edge that causes the last rising edge of tap32 to that edge.

    stages lists the chain from the tank (a signal crossing zero), through
    the prescaler output, to tap32. A TSPC stage toggles on the rising edge
    of its clock, so its causing edge is the clock's latest rising crossing
    before its own edge. The prescaler's causing edge is the tank's latest
    crossing of either direction, because its delay is a small part of a
    tank half period.
    """
    time = np.asarray(time, dtype=float)
    window = time >= t_start
    levels = [0.0] + [0.5 * (float(s[window].max()) + float(s[window].min())) for s in stages[1:]]
    last = edges.crossings(time, stages[-1], levels[-1], "rise")
    last = last[last >= t_start]
    if len(last) == 0:
        raise ValueError("tap32 has no rising edge in the window")
    moment = edge = float(last[-1])
    for index in range(len(stages) - 2, -1, -1):
        kind = "both" if index == 0 else "rise"
        crossings = edges.crossings(time, stages[index], levels[index], kind)
        earlier = crossings[(crossings < moment) & (crossings >= t_start)]
        if len(earlier) == 0:
            raise ValueError(f"stage {index} of the chain has no edge before its output edge")
        moment = float(earlier[-1])
    return edge - moment


def read_divider(run_dir):
    time, va, vb, clk2g, clk1g, div8, div16, tap32 = wave.read_wrdata(os.path.join(run_dir, "divider.txt"))
    stages = [va - vb, clk2g, clk1g, div8, div16, tap32]
    return {"tap32_delay_s": chain_delay(time, stages, DIVIDER_RELEASE)}


# CORNER

def corner_of(header):
    """Corner name and temperature from the header, the environment first."""
    corner = os.environ.get("SIGNOFF_CORNER")
    temp = None
    with open(header) as handle:
        for line in handle:
            stripped = line.strip()
            if corner is None and stripped.startswith("*") and len(stripped) > 1:
                corner = stripped[1:].strip()
            if stripped.lower().startswith(".temp"):
                temp = float(stripped.split()[1])
    if corner is None or temp is None:
        raise ValueError(f"{header}: no corner name or .temp line")
    return corner, temp


# MEASUREMENTS

def measure_blocks(run_dir, header, netlist, vdd, bands=range(16), trims=range(8), parts=None):
    """Block figures at the corner of header, in SI units, from kit-level ngspice runs in run_dir."""
    parts = PARTS if parts is None else tuple(parts)
    unknown = set(parts) - set(PARTS)
    if unknown:
        raise ValueError(f"unknown parts {sorted(unknown)}")
    bands, trims = list(bands), list(trims)
    corner, temp = corner_of(header)
    lines = device_lines()
    run_dir = os.path.abspath(run_dir)

    def deck_job(name, text):
        return name, lambda: ngspice.simulate(name, text, run_dir)

    decks = []   # name and a job that returns the log, or the figures of the detector
    if "pump" in parts:
        decks.append(deck_job("pump", pump_deck(header, netlist, vdd, trims)))
    else:
        decks.append(deck_job("vcm", head("vcm at the corner", header, netlist)
                              + BIAS.format(vdd=vdd) + bias_diodes("ib_cp", "ib_opamp", "ib_vco", "ib_div", "ib_out")
                              + '.control\nop\necho "vcm_v = $&v(vcm)"\n.endc\n.end\n'))
    if "opamp" in parts:
        decks.append(("opamp", lambda: opamp_report(header, netlist, vdd, run_dir)))
    if "filter" in parts:
        decks.append(deck_job("filter_parts", parts_deck(header, netlist, vdd, lines)))
        decks.append(deck_job("filter_nodes", node_deck(header, netlist, vdd, lines)))
    if "pfd" in parts or "refbuf" in parts:
        decks.append(("detector", lambda: detector_figures(header, netlist, vdd, run_dir)))
    if "divider" in parts:
        decks.append(deck_job("divider", divider_deck(header, netlist, vdd)))

    # SHAPE BAND AND GATE CALIBRATION
    # The shape band holds every control voltage of the plan, so its runs calibrate the gates for
    # the other bands too, and the jobs below share that one calibration.
    tunings, jobs = {}, []
    if "tuning" in parts:
        calibration = oscillator_deck.Calibration()
        shape, plan = tuning_plan(bands, vdd)
        first = [point for point in plan if point[0] == shape]
        tunings = tune_points(first, "tuning_shape", run_dir, header, netlist, vdd, workers=WORKERS,
                              calibration=calibration)
        rest = [point for point in plan if point not in first]
        jobs = tuning_jobs(header, netlist, vdd, bands, run_dir, plan=rest, calibration=calibration)

    # Longest jobs first, so the two workers finish together.
    jobs += [lambda name=name, job=job: (name, job()) for name, job in decks]
    with ThreadPoolExecutor(WORKERS) as pool:
        outcomes = list(pool.map(lambda job: job(), jobs))
    tunings.update({key: f for outcome in outcomes if isinstance(outcome, dict) for key, f in outcome.items()})
    reports = dict(outcome for outcome in outcomes if isinstance(outcome, tuple))

    result = {"corner": corner, "vdd": vdd, "temp": temp,
              "vcm_v": printed(reports["pump" if "pump" in parts else "vcm"], "vcm_v")}
    if "tuning" in parts:
        result["tuning"] = build_tuning(tunings, bands, vdd)
    if "pump" in parts:
        result["pump"] = read_pump(run_dir, reports["pump"], trims)
    if "opamp" in parts:
        result["opamp"] = read_opamp(reports["opamp"])
    if "filter" in parts:
        result["filter"] = read_filter(reports["filter_parts"], reports["filter_nodes"])
    if "pfd" in parts or "refbuf" in parts:
        pfd, refbuf = reports["detector"]
        if "pfd" in parts:
            result["pfd"] = pfd
        if "refbuf" in parts:
            result["refbuf"] = refbuf
    if "divider" in parts:
        result["divider"] = read_divider(run_dir)
    return result


# PARAMETERS AT A CORNER

def main():
    """Measure the blocks in a signoff command bench, fit the model, and write measured.json and params.json."""
    ngspice.prepare()
    run_dir = ngspice.RUN_DIR
    measured = measure_blocks(run_dir, ngspice.HEADER, ngspice.NETLIST, ngspice.VDD)
    with open(os.path.join(run_dir, "measured.json"), "w") as handle:
        json.dump(measured, handle, indent=1)
    params = fit.fit(measured, f"benches/block_figures.py measure_blocks at {measured['corner']}")
    fit.write(params, os.path.join(run_dir, "params.json"))
    band, vctrl = fit.lock_point(params, 4e9)
    print(f"lock_band = {band}")
    print(f"lock_vctrl_v = {vctrl:.4f}")
    print(f"kvco_mhz_per_v = {fit.kvco(params, band, vctrl) / 1e6:.2f}")
    print(f"fit_error_mhz = {params['vco']['max_error_hz'] / 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (fit.FitError, OSError, KeyError, ValueError, RuntimeError) as error:
        print(f"block figures failed: {error}", file=sys.stderr)
        sys.exit(1)
