import math
import os
import shutil
import subprocess
import sys

import numpy as np

MODEL = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(MODEL)
for folder in (MODEL, ROOT):
    if folder not in sys.path:
        sys.path.insert(0, folder)
import simulator as ngspice  # noqa: E402
from fit import frequency  # noqa: E402

PORTS = ("ref_in hold div_rst pd band3 band2 band1 band0 trim2 trim1 trim0 sel1 sel0 out_en "
         "clk_out ref_clk tap32 tap64 lockwin vdd vss")
LOGIC_PORTS = ("ref_clk rst_n tap64 lockwin reg_addr2 reg_addr1 reg_addr0 "
               + " ".join(f"reg_wdata{k}" for k in range(7, -1, -1))
               + " reg_we cfg_clk hold div_rst band3 band2 band1 band0 trim2 trim1 trim0 sel1 sel0 out_en pd "
               + " ".join(f"reg_rdata{k}" for k in range(7, -1, -1)) + " lock cal_fail vdd vss")
SOURCES = ("vco.va", "filter.va", "reference.va")

REFERENCE = {"f_hz": 125e6, "first_edge_s": 2e-9, "edge_s": 80e-12, "step_s": 0.0, "step_time_s": None,
             "stop_s": None, "modulation": None}
SOURCE_OHM = 50
CLK_OUT_LOAD = 100e-15
MAX_STEP = 1e-9
WINDOW = 1.2           # edge guard reach in largest steps
RESET_RELEASE = 10e-9
SAVES = ("ref_in", "tap32", "tap64", "lockwin", "hold", "div_rst", "xmodel.hold_r", "xmodel.div_rst_r",
         "xmodel.up", "xmodel.dn", "xmodel.vctrl", "xmodel.out", "xmodel.main", "xmodel.aux")
LOGIC_SAVES = ("cfg_clk", "lock", "cal_fail", "band3", "band2", "band1", "band0", "trim2", "trim1", "trim0")

# cfg_clk is kept digital unless a run saves it, because it feeds no analog part and its bridge ramp on
# every rising reference edge costs a cold start about a tenth of its time points.
DIGITAL_ONLY = ("cfg_clk",)


class ModelError(Exception):
    pass


# COMPILATION

def osdi(run_dir):
    """Compile model/*.va with OpenVAF into run_dir and return the .osdi paths."""
    if shutil.which("openvaf") is None:
        raise ModelError("openvaf is not on the path")
    os.makedirs(run_dir, exist_ok=True)
    paths = []
    for source in SOURCES:
        source_path = os.path.join(MODEL, source)
        target = os.path.join(os.path.abspath(run_dir), source.replace(".va", ".osdi"))
        if not os.path.exists(target) or os.path.getmtime(target) < os.path.getmtime(source_path):
            result = subprocess.run(["openvaf", source_path, "-o", target], capture_output=True, text=True)
            if result.returncode != 0 or not os.path.exists(target):
                raise ModelError(f"openvaf failed on {source}: {result.stdout}{result.stderr}")
        paths.append(target)
    return paths


# ANALOG MODEL

def opamp_gain(params):
    return 10 ** (params["opamp"]["gain_db"] / 20)


def vco_card(params, clk_out, max_step):
    fit = params["vco"]
    divider = params["divider"]
    values = {"window": WINDOW * max_step, "v_mid": fit["v_mid"], "v_half": fit["v_half"], "warp": fit["warp"],
              "tap32_delay": divider["tap32_delay_s"], "tap64_delay": divider["tap64_delay_s"],
              "clk_mode": 1 if clk_out else 0}
    if divider.get("prescaler_phase"):
        values["prescaler_phase"] = divider["prescaler_phase"]
    for band in range(16):
        for power, coefficient in enumerate(fit["coefficients"][str(band)]):
            values[f"f{band}_{power}"] = coefficient
    return card("swavelo_vco_model", "swavelo_vco", values)


def filter_card(params):
    pump, opamp, parts = params["pump"], params["opamp"], params["filter"]
    values = {f"main{code}": current for code, current in enumerate(pump["main_a"])}
    values.update({f"aux{code}": current for code, current in enumerate(pump["aux_a"])})
    values.update({
        "compliance_low": pump["compliance_low_v"], "compliance_high": pump["compliance_high_v"],
        "a0": opamp_gain(params), "gbw": opamp["gbw_hz"],
        "out_low": opamp["out_low_v"], "out_high": opamp["out_high_v"],
        "in_low": opamp["in_low_v"], "in_high": opamp["in_high_v"],
        "r1": parts["r1_ohm"], "c1": parts["c1_f"], "c2": parts["c2_f"], "r4": parts["r4_ohm"], "c4": parts["c4_f"],
        "c_main": parts["c_main_f"], "c_aux": parts["c_aux_f"], "c_vctrl": parts["c_vctrl_f"],
        "r_hold": params["hold_switch_ohm"], "vcm_fraction": params["vcm_v"] / params["vdd"]})
    return card("swavelo_filter_model", "swavelo_filter", values)


def card(name, module, values):
    lines = [f".model {name} {module}"]
    items = [f"{key}={value:.9g}" for key, value in values.items()]
    for start in range(0, len(items), 5):
        lines.append("+ " + " ".join(items[start:start + 5]))
    return "\n".join(lines)


def analog_subckt(params, preset=False, clk_out=False, max_step=MAX_STEP):
    """Text of subckt swavelo_model, with the ports of blocks/swavelo_analog.spice.

    preset starts the release flip-flops open (hold and div_rst already
    retimed low), for decks that drive hold and div_rst low from t = 0.
    clk_out gives clk_out at the selected tap's frequency, which needs about
    25 time points a cycle; otherwise clk_out carries the reference when sel
    is 3 and stays low on the other taps. max_step is the transient's largest
    step, which sets how near an edge the edge guard acts.
    """
    vdd = params["vdd"]
    pfd = params["pfd"]
    released = 0 if preset else 1
    tick = 1e-12
    reset_and = pfd["reset_delay_s"] - 3 * tick
    if reset_and <= 0:
        raise ModelError("the detector's reset delay is shorter than its gates")

    text = f"""
.subckt swavelo_model {PORTS}

* INPUT BRIDGES
ain [ref_in tap32 hold div_rst pd] [dref_in dfb dhold_in ddiv_in dpd] model_adc

* REFERENCE BUFFER
* ref_clk is ref_in itself, which saves the breakpoints of a bridge on every
* edge. The logic then runs a buffer delay early, so the release flops sample
* on the unbuffered reference and their outputs take the buffer delay after.
aref dref_in dref model_refbuf
apd dpd dpd_n model_gate_inv
aref_pfd [dref dpd_n] dref_pfd model_gate_and
arefn dref drefn model_gate_inv
arefn_in dref_in drefn_in model_gate_inv
rclock ref_in ref_clk 1

* RELEASE
* div_rst is retimed on the rising reference edge and hold on the falling one,
* and hold stays high until div_rst has fallen.
adiv ddiv_in dref_in null null ddiv_early null model_retime
adiv_delay ddiv_early ddiv model_refbuf
ahold_request [dhold_in ddiv] dhold_request model_gate_or
ahold dhold_request drefn_in null null dhold_early null model_retime
ahold_delay dhold_early dhold model_refbuf

* DETECTOR
ahigh dhigh model_pullup
alow dlow model_pulldown
aup dhigh dref_pfd null dclear dup null model_pfd
adn dhigh dfb null dclear ddn null model_pfd
aboth [dup ddn] dboth model_reset_and
aclear [dboth dhold] dclear model_gate_or

* LOCK WINDOW
* Only the time that UP or DN is high alone is timed, against a copy delayed
* by the threshold. The flag is taken and cleared on the falling reference edge.
aalone [dup ddn] dalone model_gate_xor
aslow dalone dslow model_window
awide [dalone dslow] dwide model_gate_and
aflag dlow drefn dwide null dflag null model_flag
alast dflag drefn null null dlast null model_flag
aprevious dlast drefn null null dprevious null model_flag
alock [dlast dprevious] dlock model_gate_or

* OUTPUT BRIDGES
apump [dup ddn] [up dn] model_pump_dac
acontrol [ddiv dhold] [div_rst_r hold_r] model_control_dac
aoutput [dlock] [lockwin] model_output_dac

* OSCILLATOR, DIVIDER AND FILTER
nvco vctrl band3 band2 band1 band0 pd div_rst_r sel1 sel0 out_en ref_clk clk_out tap32 tap64 count tank vdd vss
+ swavelo_vco_model
nfilter up dn hold_r pd trim2 trim1 trim0 main aux out vctrl vdd vss swavelo_filter_model

{vco_card(params, clk_out, max_step)}
{filter_card(params)}

.model model_adc adc_bridge (in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} rise_delay={tick:g} fall_delay={tick:g})
.model model_refbuf d_buffer (rise_delay={params["refbuf"]["delay_s"]:.6g} fall_delay={params["refbuf"]["delay_s"]:.6g})
.model model_gate_inv d_inverter (rise_delay={tick:g} fall_delay={tick:g})
.model model_gate_and d_and (rise_delay={tick:g} fall_delay={tick:g})
.model model_gate_or d_or (rise_delay={tick:g} fall_delay={tick:g})
.model model_gate_xor d_xor (rise_delay={tick:g} fall_delay={tick:g})
.model model_pullup d_pullup (load=0)
.model model_pulldown d_pulldown (load=0)
.model model_retime d_dff (clk_delay=10p set_delay=10p reset_delay=10p ic={released} rise_delay={tick:g} fall_delay={tick:g})
.model model_pfd d_dff (clk_delay={pfd["ref_to_up_s"] - tick:.6g} set_delay={tick:g} reset_delay={tick:g} ic=0
+ rise_delay={tick:g} fall_delay={tick:g})
.model model_reset_and d_and (rise_delay={reset_and:.6g} fall_delay={tick:g})
.model model_window d_buffer (rise_delay={pfd["lockwin_threshold_s"]:.6g} fall_delay={tick:g})
.model model_flag d_dff (clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay={tick:g} fall_delay={tick:g})
.model model_pump_dac dac_bridge (out_low=0 out_high={vdd:.6g} out_undef={vdd / 2:.6g} t_rise=10p t_fall=10p)
.model model_control_dac dac_bridge (out_low=0 out_high={vdd:.6g} out_undef={vdd / 2:.6g} t_rise=2p t_fall=2p)
.model model_output_dac dac_bridge (out_low=0 out_high={vdd:.6g} out_undef={vdd / 2:.6g} t_rise=20p t_fall=20p)
.ends swavelo_model
"""
    return text


# STIMULI

def reference_edges(reference, stop):
    """Mid-edge times of the reference as (time, rising) pairs up to stop, and the full options."""
    options = dict(REFERENCE)
    unknown = set(reference) - set(REFERENCE)
    if unknown:
        raise ModelError(f"unknown reference keys {sorted(unknown)}")
    options.update(reference)
    period = 1 / options["f_hz"]
    step_time, step = options["step_time_s"], options["step_s"]
    amplitude, rate = options["modulation"] or (0.0, 0.0)
    edges = []
    k = 0
    while True:
        nominal = options["first_edge_s"] + 0.5 * k * period
        shift = amplitude * math.sin(2 * math.pi * rate * nominal)
        if step_time is not None:
            if abs(nominal + step - step_time) < abs(step) + 2 * options["edge_s"] or \
                    abs(nominal - step_time) < abs(step) + 2 * options["edge_s"]:
                raise ModelError("the reference step must fall between two edges")
            if nominal + step >= step_time:
                shift += step
        moment = nominal + shift
        if moment > stop:
            break
        rising = k % 2 == 0
        if options["stop_s"] is not None and moment > options["stop_s"]:
            if not rising:
                edges.append((moment, rising))
            break
        edges.append((moment, rising))
        k += 1
    return edges, options


def reference_source(reference, stop, vdd, max_step=MAX_STEP):
    """The reference generator, through 50 ohm to ref_in, and its mid-edge times."""
    edges, options = reference_edges(reference, stop)
    if not edges or edges[0][0] < 2 * options["edge_s"]:
        raise ModelError("the first reference edge must come after two edge times")
    amplitude, rate = options["modulation"] or (0.0, 1e6)
    values = {"window": WINDOW * max_step, "level": vdd, "freq": options["f_hz"], "first_edge": options["first_edge_s"],
              "edge_time": options["edge_s"], "step": options["step_s"],
              "step_time": 1.0 if options["step_time_s"] is None else options["step_time_s"],
              "modulation": amplitude, "modulation_freq": rate,
              "stop": 1.0 if options["stop_s"] is None else options["stop_s"]}
    text = "\n".join([card("swavelo_reference_model", "swavelo_reference", values),
                      "nref ref_source 0 swavelo_reference_model", f"rref ref_source ref_in {SOURCE_OHM}"])
    return text, edges


def pwl(head, points):
    items = [f"{t:.6e} {v:.6g}" for t, v in points]
    lines = [head + " pwl("]
    for start in range(0, len(items), 6):
        lines.append("+ " + " ".join(items[start:start + 6]))
    lines[-1] += ")"
    return "\n".join(lines)


def register_sources(registers, edges, vdd, stop):
    """PWL sources for the write port. Each write holds for two reference periods
    from a falling reference edge, so exactly one rising cfg_clk edge takes it."""
    falling = [moment for moment, rising in edges if not rising]
    names = ["reg_we"] + [f"reg_addr{k}" for k in range(3)] + [f"reg_wdata{k}" for k in range(8)]
    changes = {name: [(0.0, 0)] for name in names}
    busy = 0.0
    ramp = 100e-12
    for moment, address, data in sorted(registers):
        if not (0 <= address < 8 and 0 <= data < 256):
            raise ModelError(f"register write {address}, {data} is out of range")
        starts = [edge for edge in falling if edge >= max(moment, busy)]
        if len(starts) < 3:
            raise ModelError(f"no room for the register write at {moment:.3e} s before the reference stops")
        start, end = starts[0], starts[2]
        if end > stop:
            raise ModelError(f"the register write at {moment:.3e} s ends after the stop time")
        values = {"reg_we": 1}
        values.update({f"reg_addr{k}": (address >> k) & 1 for k in range(3)})
        values.update({f"reg_wdata{k}": (data >> k) & 1 for k in range(8)})
        for name, bit in values.items():
            changes[name] += [(start, bit), (end, 0 if name == "reg_we" else bit)]
        busy = end + 1e-9
    lines = []
    for name in names:
        points = [(0.0, 0.0)]
        level = 0
        for moment, bit in changes[name][1:]:
            if bit != level:
                points += [(moment, level * vdd), (moment + ramp, bit * vdd)]
                level = bit
        lines.append(pwl(f"v{name} {name} 0", points) if len(points) > 1 else f"v{name} {name} 0 0")
    return "\n".join(lines)


def preset_state(params, preset, reference_first):
    """Initial node voltages of a preset run, with the op-amp state consistent with them."""
    vcm = params["vcm_v"]
    band, trim = int(preset["band"]), int(preset["trim"])
    vctrl = float(preset["vctrl_v"])
    integrator = float(preset.get("integrator_v", vctrl - vcm))
    aux = float(preset.get("aux_v", vcm))
    a0 = opamp_gain(params)
    out = (vcm + a0 * (aux + integrator)) / (1 + a0)
    main = out - integrator
    f0 = frequency(params, band, vctrl)
    first = float(preset.get("first_edge_s", reference_first))
    if not 0 < first * f0 <= 32:
        raise ModelError("the first feedback edge must come within one feedback period of t = 0")
    count = 32 - f0 * first + f0 * params["divider"]["tap32_delay_s"]
    count += 2 * params["divider"].get("prescaler_phase", 0.0)
    return {"xmodel.vctrl": vctrl, "xmodel.out": out, "xmodel.main": main, "xmodel.aux": aux,
            "xmodel.count": count}


def bits(value, count):
    return [(value >> k) & 1 for k in range(count)]


# DECK

def macro_deck(params, run_dir, reference, registers=(), stop=45e-6, saves=None, preset=None,
               reset_release=RESET_RELEASE, max_step=MAX_STEP, clk_out=False, logic=None, title=None):
    """A whole ngspice deck of the behavioural macro.

    reference: dict of f_hz (125e6), first_edge_s (mid-edge time of the first
        rising edge, 2e-9), edge_s (10% to 90%, 80e-12), step_s and
        step_time_s (the reference moves step_s later from that time, which
        must fall between two edges), stop_s (no rising edge after it) and
        modulation ((amplitude_s, f_hz), sinusoidal phase modulation). It
        drives ref_in through 50 ohm.
    registers: (time_s, address, data) writes, each placed at the first falling
        reference edge after time_s and held for two reference periods.
    stop: transient length in s.
    saves: node names to save (model nodes as xmodel.NAME); the defaults
        cover the detector, the release and the filter.
    preset: None for a cold start with the logic, or a dict for a run without
        it: band, trim, vctrl_v, and optionally integrator_v (C2, default
        vctrl_v - vcm), aux_v (C1, default vcm), first_edge_s (first tap32
        rise, default the first reference edge at the detector), sel (0) and
        out_en (1). hold, div_rst and pd are held low.
    reset_release: rst_n rises at this time (cold start only).
    logic: a function with the signature of logic_subckt in model/cosim.py,
        which is the default.
    """
    vdd = params["vdd"]
    files = osdi(run_dir)
    source, edges = reference_source(reference, stop, vdd, max_step)
    sections = [title or f"swavelo behavioural macro at {params['corner']}",
                analog_subckt(params, preset is not None, clk_out, max_step)]
    names = list(SAVES if saves is None else saves)
    if preset is None:
        if saves is None:
            names += LOGIC_SAVES
        if logic is None:
            from cosim import logic_subckt as logic
        sections.append(logic(os.path.abspath(run_dir), vdd,
                              digital_only=[name for name in DIGITAL_ONLY if name not in names]))
    sections += ["* SUPPLY AND REFERENCE", "vdd vdd 0 {:.6g}".format(vdd), source]

    initial = {}
    if preset is None:
        sections += [
            "* RESET AND REGISTER PORT",
            pwl("vrst rst_n 0", [(0.0, 0.0), (reset_release, 0.0), (reset_release + 100e-12, vdd)]),
            register_sources(registers, edges, vdd, stop),
            "* MODEL AND LOGIC",
            f"xmodel {PORTS.replace('vss', '0')} swavelo_model",
            f"xlogic {LOGIC_PORTS.replace('vss', '0')} swavelo_logic_cosim"]
    else:
        band, trim = int(preset["band"]), int(preset["trim"])
        levels = {"hold": 0, "div_rst": 0, "pd": 0, "out_en": int(preset.get("out_en", 1))}
        levels.update({f"band{k}": bit for k, bit in enumerate(bits(band, 4))})
        levels.update({f"trim{k}": bit for k, bit in enumerate(bits(trim, 3))})
        levels.update({f"sel{k}": bit for k, bit in enumerate(bits(int(preset.get("sel", 0)), 2))})
        first_reference = edges[0][0] + params["refbuf"]["delay_s"]
        initial = preset_state(params, preset, first_reference)
        sections += ["* PRESET CONTROLS"] + [f"v{name} {name} 0 {level * vdd:.6g}" for name, level in levels.items()]
        sections += ["* MODEL", f"xmodel {PORTS.replace('vss', '0')} swavelo_model"]
        sections.append(".ic " + " ".join(f"v({node})={value:.9g}" for node, value in initial.items()))

    sections += ["* LOADS", f"cload clk_out 0 {CLK_OUT_LOAD:g}"]
    sections.append(".save " + " ".join(f"v({name})" for name in names))
    # XSPICE cuts trtol to 1 unless xtrtol is set. The detector's edges are
    # placed by the edge guards, so the usual 7 serves and saves a third of the
    # time points.
    control = [".options method=trap reltol=1e-4",
               ".control"] + [f"pre_osdi {path}" for path in files] + [
        "set xtrtol=7",
        f"tran 10p {stop:.6e} 0 {max_step:.6e}",
        "set filetype=binary",
        "write {raw} " + " ".join(f"v({name})" for name in names),
        ".endc", ".end"]
    return "\n".join(sections + control) + "\n"


# RUN

def run(deck_text, run_dir, name):
    """Run a deck from macro_deck and return time and the saved node voltages by node name.

    cpu_s holds the CPU time of the ngspice run (user and system).
    """
    if shutil.which("ngspice") is None:
        raise ModelError("ngspice is not on the path")
    run_dir = os.path.abspath(run_dir)
    os.makedirs(run_dir, exist_ok=True)
    init = os.path.join(run_dir, ".spiceinit")
    existing = open(init).read() if os.path.exists(init) else ""
    if "num_threads=1" not in existing:
        with open(init, "a") as handle:
            handle.write("set num_threads=1\n")
    raw = os.path.join(run_dir, name + ".raw")
    log = os.path.join(run_dir, name + ".log")
    if os.path.exists(raw):
        os.remove(raw)
    try:
        ngspice.simulate(name, deck_text.replace("{raw}", raw), run_dir)
    except RuntimeError as error:
        raise ModelError(str(error)) from None
    if not os.path.exists(raw):
        raise ModelError(f"ngspice wrote no {raw}, see {log}")
    data = read_raw(raw)
    data["cpu_s"] = np.float64(ngspice.cpu_seconds(name, run_dir))
    return data


def read_raw(path):
    """Vectors of a binary ngspice raw file, keyed by node name (v(...) removed)."""
    with open(path, "rb") as handle:
        content = handle.read()
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise ModelError(f"{path} is not a binary raw file")
    header = content[:marker].decode("latin-1").splitlines()
    count = points = None
    names = []
    for index, line in enumerate(header):
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for entry in header[index + 1:index + 1 + count]:
                names.append(entry.split()[1])
    if count is None or points is None or len(names) != count:
        raise ModelError(f"{path} has an unreadable header")
    values = np.frombuffer(content[marker + 8:], dtype=np.float64, count=count * points)
    values = values.reshape(points, count)
    data = {}
    for index, name in enumerate(names):
        key = name[2:-1] if name.lower().startswith("v(") and name.endswith(")") else name
        data[key.lower()] = values[:, index].copy()
    return data


# MEASUREMENTS

def crossings(time, signal, level, rising):
    above = signal >= level
    index = np.where(~above[:-1] & above[1:])[0] if rising else np.where(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def landed_edges(time, signal, level, rising=True):
    """Times of the first time point past each crossing of level.

    The edge guards place a time point just past each tap32 and reference
    edge, and adc_bridge takes the edge there, so this is the edge time that
    the detector uses. A straight line between time points misplaces it by
    up to a few ps, because the point before a guarded edge is far from it.
    """
    above = signal >= level
    index = np.where(~above[:-1] & above[1:])[0] if rising else np.where(above[:-1] & ~above[1:])[0]
    return time[index + 1]


def first_pulse(data, vdd):
    """The first detector pulse after release (hold at the detector falling), from a cold-start run.

    Returns release_s, delay_s (release to the first UP or DN rise), up_width_s,
    dn_width_s and error_s (UP width less DN width, positive when the
    reference leads).
    """
    time = data["time"]
    released = crossings(time, data["xmodel.hold_r"], vdd / 2, rising=False)
    if len(released) == 0:
        raise ModelError("hold never falls at the detector")
    release = released[-1]
    widths = {}
    for name in ("up", "dn"):
        signal = data[f"xmodel.{name}"]
        rises = crossings(time, signal, vdd / 2, rising=True)
        falls = crossings(time, signal, vdd / 2, rising=False)
        rises = rises[rises > release]
        if len(rises) == 0:
            raise ModelError(f"no {name.upper()} pulse after release")
        ends = falls[falls > rises[0]]
        if len(ends) == 0:
            raise ModelError(f"the first {name.upper()} pulse does not end")
        widths[name] = (rises[0], ends[0] - rises[0])
    first = min(widths["up"][0], widths["dn"][0])
    for name, (rise, _) in widths.items():
        if rise - first > 0.5 / 125e6:
            widths[name] = (rise, 0.0)
    return {"release_s": release, "delay_s": first - release, "up_width_s": widths["up"][1],
            "dn_width_s": widths["dn"][1], "error_s": widths["up"][1] - widths["dn"][1]}


def small_signal(params, run_dir, f_ref=125e6, trim=4, band=None, step_s=100e-12, settle=0.3e-6, length=4e-6,
                 frequencies=None):
    """Closed-loop phase response of the model preset in lock, from a small reference phase step.

    The output phase is the tap32 edge time at the detector less the nominal
    reference edge. Two runs step the reference by +step_s and -step_s, and
    half their difference, over step_s, is the unit step response, which
    removes the preset's own settling and even-order distortion. Its
    difference sequence is the sampled impulse response, and the closed-loop
    transfer function at each frequency is its transform. Returns time_s
    (from the step), step_response, f_hz, closed_loop (complex), peaking_db,
    bw3db_hz, band, vctrl_v and cpu_s.
    """
    from fit import control_voltage, lock_point
    if band is None:
        band, vctrl = lock_point(params, 32 * f_ref)
    else:
        vctrl = control_voltage(params, band, 32 * f_ref)
    stop = settle + length
    vdd = params["vdd"]
    offsets, cpu = [], 0.0
    for sign, name in ((1, "small_signal_up"), (-1, "small_signal_down")):
        reference = {"f_hz": f_ref, "first_edge_s": 2e-9, "step_s": sign * step_s, "step_time_s": settle}
        deck = macro_deck(params, run_dir, reference, stop=stop, saves=("ref_in", "tap32", "xmodel.vctrl"),
                          preset={"band": band, "trim": trim, "vctrl_v": vctrl})
        data = run(deck, run_dir, name)
        cpu += float(data["cpu_s"])
        feedback = landed_edges(data["time"], data["tap32"], vdd / 2)
        cycles = np.round((feedback - reference["first_edge_s"] - params["refbuf"]["delay_s"]) * f_ref)
        nominal = reference["first_edge_s"] + cycles / f_ref
        offsets.append(dict(zip(cycles.astype(int), feedback - nominal)))
    common = sorted(set(offsets[0]) & set(offsets[1]))
    cycles = np.array(common)
    nominal = 2e-9 + cycles / f_ref
    response = np.array([offsets[0][k] - offsets[1][k] for k in common]) / (2 * step_s)
    after = nominal >= settle
    if after.sum() < 0.9 * length * f_ref:
        raise ModelError("feedback edges are missing after the step")
    moments = nominal[after] - settle
    samples = response[after]
    if abs(samples[-1] - 1) > 0.02:
        raise ModelError(f"the step response ends at {samples[-1]:.3f}, not settled")
    if frequencies is None:
        frequencies = np.logspace(5, 7.5, 101)
    closed, peaking, bw3db = closed_loop(moments, samples, frequencies)
    return {"time_s": moments, "step_response": samples, "f_hz": np.asarray(frequencies), "closed_loop": closed,
            "peaking_db": peaking, "bw3db_hz": bw3db, "band": band, "vctrl_v": vctrl, "cpu_s": cpu}


def closed_loop(moments, samples, frequencies):
    """Transfer function of a sampled unit step response at each frequency, its peak in dB and -3 dB point.

    The differences of the samples form the impulse response, taken as
    impulses at the sample times.
    """
    moments = np.asarray(moments, dtype=float)
    samples = np.asarray(samples, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if len(moments) != len(samples) or len(samples) < 8:
        raise ModelError("the step response needs matching times and at least 8 samples")
    impulse = np.diff(np.concatenate([[0.0], samples]))
    closed = np.array([np.sum(impulse * np.exp(-2j * np.pi * f * moments)) for f in frequencies])
    magnitude = 20 * np.log10(np.abs(closed))
    below = np.where(magnitude < -3)[0]
    if len(below) == 0 or below[0] == 0:
        raise ModelError("the response does not cross -3 dB inside the frequency range")
    k = below[0]
    bw3db = float(np.exp(np.interp(-3, [magnitude[k], magnitude[k - 1]],
                                   [np.log(frequencies[k]), np.log(frequencies[k - 1])])))
    return closed, float(magnitude.max()), bw3db


# COMMAND LINE

def lock_time(data, vdd):
    rises = crossings(data["time"], data["lock"], vdd / 2, rising=True)
    if len(rises) == 0:
        raise ModelError("lock never rises")
    return float(rises[0])


def main():
    import argparse
    import json
    parser = argparse.ArgumentParser(description="Behavioural macro runs.")
    parser.add_argument("run", choices=["cold", "small_signal"])
    parser.add_argument("--params", default=os.path.join(MODEL, "params", "tt.json"))
    parser.add_argument("--reference", type=float, default=125e6, help="reference frequency in Hz")
    parser.add_argument("--stop", type=float, default=45e-6, help="cold-start length in s")
    parser.add_argument("--dir", required=True, help="run folder")
    options = parser.parse_args()
    with open(options.params) as handle:
        params = json.load(handle)
    vdd = params["vdd"]
    if options.run == "cold":
        deck = macro_deck(params, options.dir, {"f_hz": options.reference}, stop=options.stop)
        data = run(deck, options.dir, "cold")
        pulse = first_pulse(data, vdd)
        print(f"release_us = {pulse['release_s'] * 1e6:.4f}")
        print(f"first_pulse_delay_ns = {pulse['delay_s'] * 1e9:.4f}")
        print(f"first_up_width_ps = {pulse['up_width_s'] * 1e12:.1f}")
        print(f"first_dn_width_ps = {pulse['dn_width_s'] * 1e12:.1f}")
        print(f"first_error_ps = {abs(pulse['error_s']) * 1e12:.1f}")
        print(f"lock_time_us = {lock_time(data, vdd) * 1e6:.3f}")
        print(f"cpu_s = {float(data['cpu_s']):.1f}")
    else:
        result = small_signal(params, options.dir, f_ref=options.reference)
        print(f"bw3db_mhz = {result['bw3db_hz'] / 1e6:.3f}")
        print(f"peaking_db = {result['peaking_db']:.2f}")
        print(f"cpu_s = {result['cpu_s']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, OSError, KeyError, ValueError) as error:
        print(f"model run failed: {error}", file=sys.stderr)
        sys.exit(1)
