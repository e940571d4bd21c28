import argparse
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import fit  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
N = 32
TARGET = 512
VCM = 0.9
I_NOMINAL = 24e-6
KVCO_NOMINAL = 150e6
GAIN_TOLERANCE = 0.15
LOCK_WITHIN_US = 45.0
STOP_NS = 46000.0
F_REF_LOWEST = 121.9e6
REFERENCE_NS = 8.0
ERROR_AT_NS = 40000.0

BENCH_SOURCES = ["tb/swavelo_logic_tb.sv"]
RESET_SOURCES = ["tb/reset_tb.sv"]


# RUN FOLDER AND ICARUS

def run_dir():
    path = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(path, exist_ok=True)
    return path


def rtl_sources():
    folder = os.path.join(ROOT, "rtl")
    return sorted(os.path.join(folder, name) for name in os.listdir(folder) if name.endswith(".sv"))


def compile_icarus(sources, image):
    result = subprocess.run(["iverilog", "-g2012", "-o", image] + sources + rtl_sources(),
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{result.stdout}{result.stderr}")


def simulate(image, plusargs, log):
    result = subprocess.run(["vvp", "-n", image] + [f"+{key}={value}" for key, value in plusargs.items()],
                            capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "end " not in result.stdout:
        raise RuntimeError(f"vvp failed, see {log}")
    return result.stdout


class Trace:
    """Output changes, register reads and the logic clock activity of one testbench run."""

    def __init__(self, text):
        self.changes = {}
        self.registers = {}
        self.cfg_edges_per_us = None
        self.end_ns = None
        self.last_reference_ns = None
        for line in text.splitlines():
            words = line.split()
            if not words:
                continue
            if words[0] == "trace":
                if words[2] == "ref_last":
                    self.last_reference_ns = float(words[1])
                else:
                    self.changes.setdefault(words[2], []).append((float(words[1]), int(words[3])))
            elif words[0] == "register":
                self.registers[int(words[1])] = int(words[2])
            elif words[0] == "cfg_clk_edges_per_us":
                self.cfg_edges_per_us = int(words[1])
            elif words[0] == "end":
                self.end_ns = float(words[1])

    def value(self, name, at_ns=None):
        result = None
        for when, value in self.changes.get(name, []):
            if at_ns is not None and when > at_ns:
                break
            result = value
        return result

    def first(self, name, value, after_ns=0.0):
        for when, level in self.changes.get(name, []):
            if when >= after_ns and level == value:
                return when
        return None

    def times(self, name, value=None):
        return [when for when, level in self.changes.get(name, []) if value is None or level == value]


# MODEL CURVES

def load_params(folder):
    params = {}
    for corner in CORNERS:
        path = os.path.join(folder, f"{corner}.json")
        if os.path.exists(path):
            with open(path) as handle:
                params[corner] = json.load(handle)
    return params


def band_frequencies(params):
    return [fit.frequency(params, band, params.get("vcm_v", VCM)) for band in range(16)]


def expected_count(f_band, f_ref, window=TARGET):
    return window * f_band / (N * f_ref)


def lock_point(params, band, f_target):
    """vctrl at which the band reaches f_target on the model's curve."""
    low, high = 0.0, 1.8
    for _ in range(60):
        middle = 0.5 * (low + high)
        if fit.frequency(params, band, middle) < f_target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def loop_gain_ratio(params, band, trim, f_target):
    """Main pump current times Kvco at the lock point, over its nominal."""
    v_lock = lock_point(params, band, f_target)
    return params["pump"]["main_a"][trim] * fit.kvco(params, band, v_lock) / (I_NOMINAL * KVCO_NOMINAL)


def search_choice(freqs, f_ref):
    """Band the search rule picks with exact counts, and whether band 0 or 15 is beyond reach."""
    count = [expected_count(f, f_ref) for f in freqs]
    band = 0
    for bit in (3, 2, 1, 0):
        trial = band | (1 << bit)
        if count[trial] < TARGET:
            band = trial
    if band == 15:
        return 15, TARGET - count[15] > 0.5 * (count[14] - count[12])
    low, high = count[band], count[band + 1]
    choice = band if abs(low - TARGET) <= abs(high - TARGET) else band + 1
    fail = band == 0 and low - TARGET > count[2] - count[1]
    return choice, fail


# MODEL RUNS

RESET_RELEASE_S = 10e-9
CTRL, PD, RECAL = 0, 1 << 2, 1 << 3
LOCK_AGAIN_US = 5.0
REGAIN_CYCLES = 512

# The 121.9 and 128.1 MHz cold starts go on past lock with recal_on_loss set.
# At 121.9 MHz the reference then moves to 128.1 MHz, beyond band 6's reach at
# either end of the control range, so lock cannot return without a search. At
# 128.1 MHz the reference steps 0.5 ns, and pd is then held for 40 us, longer
# than a search on a stopped tap64 would take to raise cal_fail.
MOVE = (38.5e-6, 128.1e6)
PHASE_STEP = (37e-6, 0.5e-9)
PD_WRITES = ((0.1e-6, CTRL, RECAL), (43e-6, CTRL, PD | RECAL), (83e-6, CTRL, RECAL))
COLD_STARTS = (
    {"f_ref": 121.9e6, "stop": 84e-6, "writes": ((0.1e-6, CTRL, RECAL),), "move": MOVE},
    {"f_ref": 125e6, "stop": 40.5e-6, "reference_stop": 40e-6},
    {"f_ref": 128.1e6, "stop": 128.5e-6, "writes": PD_WRITES, "step": PHASE_STEP},
)
TAP_WRITES = ((300e-9, 1, 1), (450e-9, 1, 2), (600e-9, 1, 0), (750e-9, 0, 1), (850e-9, 0, 5), (1000e-9, 0, 1))
RUNT_UNTIL_S = 820e-9
TAP_STOP_S = 1.15e-6
WORKERS = 2
REFERENCE_CARD = ".model swavelo_reference_model swavelo_reference\n"


def edges(time_s, wave, threshold):
    """Threshold crossings as (time, rising), interpolated between time points."""
    high = wave > threshold
    result = []
    for i in np.where(high[1:] != high[:-1])[0] + 1:
        t0, t1, v0, v1 = time_s[i - 1], time_s[i], wave[i - 1], wave[i]
        result.append((float(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)), bool(high[i])))
    return result


def level_at(time_s, wave, moment, threshold):
    return bool(wave[min(np.searchsorted(time_s, moment), len(wave) - 1)] > threshold)


def code_at(data, prefix, width, moment, threshold):
    return sum(level_at(data["time"], data[f"{prefix}{k}"], moment, threshold) << k for k in range(width))


def step_between_edges(f_ref, near, step, first_edge=2e-9):
    """A step time after near that leaves every reference edge clear of the step, halfway between two edges."""
    half = 0.5 / f_ref
    k = np.ceil((near - first_edge) / half)
    return float(first_edge + k * half + 0.5 * (half + step))


def moved_reference(deck, moment, f_hz, f_ref):
    """The deck with its reference moved from f_ref to f_hz at moment.

    Register writes after the move would be placed on the old edges, so a run
    that moves its reference writes nothing after it.
    """
    if deck.count(REFERENCE_CARD) != 1:
        raise RuntimeError("the deck has no single reference card to move")
    extra = f"+ freq_step={f_hz - f_ref:.9g} freq_step_time={moment:.9g}\n"
    return deck.replace(REFERENCE_CARD, REFERENCE_CARD + extra)


def lock_spans(time_s, lock, hold, start, end, threshold):
    """After start: the first fall of lock, its next rise, and every rise of hold up to end.

    Returns (fall, rise, hold_rises), with None for an edge that never came.
    """
    falls = [w for w, high in edges(time_s, lock, threshold) if not high and start < w < end]
    fall = falls[0] if falls else None
    rises = [w for w, high in edges(time_s, lock, threshold) if high and fall is not None and fall < w < end]
    opened = [w for w, high in edges(time_s, hold, threshold) if high and start < w < end]
    return fall, rises[0] if rises else None, opened


def cold_start(folder, params, f_ref, stop, reference_stop=None, writes=(), step=None, move=None):
    import macro
    reference = {"f_hz": f_ref}
    if reference_stop is not None:
        reference["stop_s"] = reference_stop
    if step is not None:
        reference["step_time_s"] = step_between_edges(f_ref, step[0], step[1])
        reference["step_s"] = step[1]
    name = f"cold_{f_ref / 1e6:.1f}".replace(".", "_")
    # cfg_clk stays unsaved and so without a bridge, whose ramp on every reference edge costs a tenth of the time points.
    saves = [node for node in macro.SAVES + macro.LOGIC_SAVES if node != "cfg_clk"] + (["pd"] if writes else [])
    deck = macro.macro_deck(params, os.path.join(folder, name), reference, registers=writes, stop=stop,
                            saves=saves, reset_release=RESET_RELEASE_S)
    if move is not None:
        deck = moved_reference(deck, move[0], move[1], f_ref)
    return macro.run(deck, os.path.join(folder, name), name)


def tap_run(folder, params):
    import macro
    name = "tap_change"
    saves = ["clk_out", "sel1", "sel0", "out_en", "cfg_clk", "pd", "tap64"]
    deck = macro.macro_deck(params, os.path.join(folder, name), {"f_hz": 125e6}, registers=TAP_WRITES,
                            stop=TAP_STOP_S, saves=saves, reset_release=RESET_RELEASE_S, clk_out=True)
    return macro.run(deck, os.path.join(folder, name), name)


def runt_pulses(time_s, clk_out, sel1, sel0, threshold, half_periods):
    """clk_out pulses shorter than 80% of the half period of the tap selected when they start.

    The long low spans while out_en is low are not pulses. half_periods is
    indexed by sel.
    """
    changes = edges(time_s, clk_out, threshold)
    runts = []
    for (start, high), (end, _) in zip(changes, changes[1:]):
        sel = 2 * level_at(time_s, sel1, start, threshold) + level_at(time_s, sel0, start, threshold)
        half = half_periods[sel]
        if end - start < 0.8 * half:
            runts.append((start, end - start, sel))
    return runts


def first_pulse(time_s, up, dn, release, threshold):
    """First complete UP or DN pulse that starts after release, as (start, name, width)."""
    found = None
    for name, wave in (("UP", up), ("DN", dn)):
        changes = [(when, high) for when, high in edges(time_s, wave, threshold) if when > release]
        for (start, high), (end, _) in zip(changes, changes[1:]):
            if high:
                if found is None or start < found[0]:
                    found = (start, name, end - start)
                break
    return found


def model_cases(bench):
    params = bench.params["tt"]
    threshold = params["vdd"] / 2
    freqs = band_frequencies(params)
    # The longest runs go first, so that the two workers end together.
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {id(case): pool.submit(cold_start, bench.folder, params, **case)
                for case in sorted(COLD_STARTS, key=lambda case: -case["stop"])}
        tap_job = pool.submit(tap_run, bench.folder, params)
        runs = []
        for case in COLD_STARTS:
            try:
                runs.append((case, jobs[id(case)].result(), None))
            except Exception as error:  # recorded as a failed case, and the bench exits non-zero
                runs.append((case, None, error))
                bench.broken.append(str(error))
        try:
            tap_data, tap_error = tap_job.result(), None
        except Exception as error:
            tap_data, tap_error = None, error
            bench.broken.append(str(error))

    # TAP CHANGE ON THE MODEL'S clk_out
    if tap_data is None:
        bench.record("tap_change_no_runt", False, f"model run failed: {tap_error}")
        bench.record("power_down_in_model", False, f"model run failed: {tap_error}")
    else:
        t = tap_data["time"]
        f_osc = fit.frequency(params, 8, params["vcm_v"])
        half_periods = [0.5 / f_osc, 1.0 / f_osc, 2.0 / f_osc, 4e-9]
        runts = runt_pulses(t, tap_data["clk_out"], tap_data["sel1"], tap_data["sel0"], threshold, half_periods)
        runts = [runt for runt in runts if runt[0] < RUNT_UNTIL_S]
        detail = ", ".join(f"{width * 1e12:.0f} ps on sel {sel} at {start * 1e9:.1f} ns" for start, width, sel in runts)
        bench.record("tap_change_no_runt", not runts, detail or "no pulse under 80% of its tap's half period")

        # POWER-DOWN BY WRITES IN THE MODEL
        pd_edges = edges(t, tap_data["pd"], threshold)
        cfg_rises = [w for w, h in edges(t, tap_data["cfg_clk"], threshold) if h and w > 50e-9]
        gap = max(np.diff(cfg_rises)) if len(cfg_rises) > 1 else float("inf")
        taps = edges(t, tap_data["tap64"], threshold)
        ok = [h for _, h in pd_edges] == [True, False] and gap < 17e-9 and cfg_rises[-1] > t[-1] - 20e-9
        if ok:
            entered, left = pd_edges[0][0], pd_edges[1][0]
            # div_rst holds the divide chain in reset through pd, so tap64 may rise
            # once to its reset level and must then stay there.
            inside = [(w, h) for w, h in taps if entered + 20e-9 < w < left]
            after = [w for w, _ in taps if w > left]
            quiet = not inside or (len(inside) == 1 and inside[0][1])
            ok = quiet and bool(after)
            detail = f"pd {entered * 1e9:.0f} to {left * 1e9:.0f} ns, {len(inside)} tap64 edges in it " \
                     f"({', '.join('rise' if h else 'fall' for _, h in inside) or 'none'}), " \
                     f"{len(after)} after, longest cfg_clk period {gap * 1e9:.2f} ns"
        else:
            detail = f"pd edges {[(round(w * 1e9), h) for w, h in pd_edges]}, longest cfg_clk period {gap * 1e9:.2f} ns"
        bench.record("power_down_in_model", ok, detail)

    for case, data, error in runs:
        f_ref = case["f_ref"]
        label = f"cold_start_{f_ref / 1e6:.1f}_mhz".replace(".", "_")
        if data is None:
            bench.record(label, False, f"model run failed: {error}")
            for name in recal_cases(case):
                bench.record(name, False, f"model run failed: {error}")
            continue
        t = data["time"]
        lock_edges = [when for when, high in edges(t, data["lock"], threshold) if high]
        locked = lock_edges[0] if lock_edges else None
        moment = locked if locked is not None else t[-1]
        band = code_at(data, "band", 4, moment, threshold)
        trim = code_at(data, "trim", 3, moment, threshold)
        expected, _ = search_choice(freqs, f_ref)
        counts = [expected_count(f, f_ref) for f in freqs]
        gap = abs(abs(counts[band] - TARGET) - abs(counts[expected] - TARGET))
        near_tie = abs(band - expected) == 1 and gap < 1.0
        ratio = loop_gain_ratio(params, band, trim, N * f_ref)
        failed = any(high for when, high in edges(t, data["cal_fail"], threshold) if when <= moment)
        lock_us = None if locked is None else (locked - RESET_RELEASE_S) * 1e6
        ok = lock_us is not None and lock_us <= LOCK_WITHIN_US and (band == expected or near_tie) \
            and abs(ratio - 1) <= GAIN_TOLERANCE and not failed
        bench.record(label, ok, f"lock {lock_us} us, band {band} (rule gives {expected}), trim {trim}, "
                                f"pump current times Kvco {ratio:.3f} of nominal, cal_fail seen {failed}")

        # FIRST DETECTOR PULSE
        hold_falls = [when for when, high in edges(t, data["xmodel.hold_r"], threshold) if not high]
        pulse = first_pulse(t, data["xmodel.up"], data["xmodel.dn"], hold_falls[0], threshold) if hold_falls else None
        detail = "no pulse after release" if pulse is None else \
            f"{pulse[1]} {pulse[2] * 1e12:.0f} ps at {(pulse[0] - hold_falls[0]) * 1e9:.2f} ns after hold"
        bench.record(f"first_pulse_{f_ref / 1e6:.1f}_mhz".replace(".", "_"), pulse is not None, detail)

        # TAPS AND div_rst
        if f_ref == 125e6:
            resets = edges(t, data["xmodel.div_rst_r"], threshold)
            spans = [(a, b) for (a, ha), (b, hb) in zip(resets, resets[1:]) if ha and not hb]
            inside = sum(1 for a, b in spans for w, _ in edges(t, data["tap64"], threshold) if a + 0.5e-9 < w < b)
            inside += sum(1 for a, b in spans for w, _ in edges(t, data["tap32"], threshold) if a + 0.5e-9 < w < b)
            chatter = sum(1 for a, b in spans for w, _ in edges(t, data["tap64"], threshold) if a - 1e-9 < w < a + 1e-9)
            search = [w for w, h in edges(t, data["tap64"], threshold) if h and 2e-6 < w < 9e-6]
            held = all(level_at(t, data["hold"], w, threshold) for w in search)
            ok = bool(spans) and inside == 0 and chatter <= 2 and len(search) > 400 and held
            bench.record("taps_obey_div_rst", ok, f"{len(search)} tap64 edges in hold from 2 to 9 us, "
                                                  f"{inside} tap edges inside div_rst, {chatter} at its rise")
        if "reference_stop" in case:
            ref_edges = [w for w, h in edges(t, data["ref_in"], threshold) if h]
            drops = [w for w, h in edges(t, data["lock"], threshold) if not h and w > ref_edges[-1] - 1e-9]
            delay = None if not drops or locked is None else (drops[0] - ref_edges[-1]) * 1e9
            bench.record("model_reference_stopped_in_lock", delay is not None and delay < 200.0,
                         f"lock low {delay} ns after the last reference edge")

        # LOSS OF LOCK AND POWER-DOWN WITH recal_on_loss
        if "step" in case:
            phase_step_case(bench, case, data, threshold)
            pd_in_lock_case(bench, case, data, threshold)
        if "move" in case:
            loss_case(bench, case, data, threshold, freqs)


def recal_cases(case):
    return (["phase_step_no_search", "pd_in_lock_recal"] if "step" in case else []) + \
        (["loss_searches_again"] if "move" in case else [])


def phase_step_case(bench, case, data, threshold):
    """A 0.5 ns reference step in lock: lock falls and returns within 5 us, and hold never rises."""
    t = data["time"]
    moment = step_between_edges(case["f_ref"], *case["step"])
    pd_write = case["writes"][1][0]
    fall, rise, opened = lock_spans(t, data["lock"], data["hold"], moment, pd_write, threshold)
    before = level_at(t, data["lock"], moment, threshold)
    failed = any(high for when, high in edges(t, data["cal_fail"], threshold) if moment < when < pd_write)
    bands = {code_at(data, "band", 4, when, threshold) for when in np.linspace(moment - 1e-7, pd_write, 41)}
    back_us = None if rise is None else (rise - moment) * 1e6
    ok = before and fall is not None and back_us is not None and back_us <= LOCK_AGAIN_US and not opened \
        and not failed and len(bands) == 1
    fell = "never" if fall is None else f"{(fall - moment) * 1e9:.0f} ns after it"
    bench.record("phase_step_no_search", ok,
                 f"{case['step'][1] * 1e9:.1f} ns step at {moment * 1e6:.3f} us with lock {'high' if before else 'low'}, "
                 f"lock low {fell}, lock again {'never' if back_us is None else f'{back_us:.3f} us'} after the step, "
                 f"{len(opened)} hold rises, bands {sorted(bands)}, cal_fail seen {failed}")


def pd_in_lock_case(bench, case, data, threshold):
    """pd written in lock with recal_on_loss set: no cal_fail, hold high in pd, lock within 45 us of release."""
    t = data["time"]
    pd_edges = edges(t, data["pd"], threshold)
    if [high for _, high in pd_edges] != [True, False]:
        bench.record("pd_in_lock_recal", False, f"pd edges {[(round(w * 1e9), h) for w, h in pd_edges]}")
        return
    entered, left = pd_edges[0][0], pd_edges[1][0]
    locked = level_at(t, data["lock"], entered, threshold)
    held = level_at(t, data["hold"], entered + 100e-9, threshold) and level_at(t, data["hold"], left, threshold)
    dark = not level_at(t, data["lock"], entered + 100e-9, threshold) and \
        not any(high for when, high in edges(t, data["lock"], threshold) if entered + 100e-9 < when < left)
    failed = any(high for when, high in edges(t, data["cal_fail"], threshold) if when > entered)
    relocks = [when for when, high in edges(t, data["lock"], threshold) if high and when > left]
    back_us = (relocks[0] - left) * 1e6 if relocks else None
    ok = locked and held and dark and not failed and back_us is not None and back_us <= LOCK_WITHIN_US
    bench.record("pd_in_lock_recal", ok,
                 f"pd {entered * 1e6:.3f} to {left * 1e6:.3f} us with lock {'high' if locked else 'low'} at entry, "
                 f"hold high in pd {held}, lock low in pd {dark}, cal_fail seen {failed}, "
                 f"lock again {'never' if back_us is None else f'{back_us:.3f} us'} after pd falls")


def loss_case(bench, case, data, threshold, freqs):
    """Reference moved beyond the band's reach: lock falls, the search starts 512 cycles later and locks."""
    t = data["time"]
    moment, f_new = case["move"]
    fall, rise, opened = lock_spans(t, data["lock"], data["hold"], moment, t[-1] + 1.0, threshold)
    before = level_at(t, data["lock"], moment, threshold)
    wait = None if fall is None or not opened else (opened[0] - fall) * f_new
    band = code_at(data, "band", 4, rise, threshold) if rise is not None else None
    expected, _ = search_choice(freqs, f_new)
    counts = [expected_count(f, f_new) for f in freqs]
    near_tie = band is not None and abs(band - expected) == 1 and \
        abs(abs(counts[band] - TARGET) - abs(counts[expected] - TARGET)) < 1.0
    failed = any(high for when, high in edges(t, data["cal_fail"], threshold) if when > moment)
    back_us = None if rise is None else (rise - moment) * 1e6
    ok = before and wait is not None and REGAIN_CYCLES <= wait <= REGAIN_CYCLES + 4 and back_us is not None \
        and back_us <= LOCK_WITHIN_US and (band == expected or near_tie) and not failed
    wait_text = "no search" if wait is None else f"search {wait:.1f} reference cycles after lock fell"
    bench.record("loss_searches_again", ok,
                 f"reference to {f_new / 1e6:.1f} MHz at {moment * 1e6:.1f} us with lock "
                 f"{'high' if before else 'low'}, {wait_text}, lock again "
                 f"{'never' if back_us is None else f'{back_us:.3f} us'} after the move in band "
                 f"{band} (rule gives {expected}), cal_fail seen {failed}")


# CASES

class Bench:
    def __init__(self, folder, params):
        self.folder = folder
        self.params = params
        self.results = []
        self.broken = []
        self.image = os.path.join(folder, "swavelo_logic_tb.vvp")
        compile_icarus([os.path.join(ROOT, s) for s in BENCH_SOURCES], self.image)

    def record(self, name, passed, detail):
        self.results.append((name, passed))
        print(f"{name}: {'pass' if passed else 'fail'} ({detail})")

    def run(self, name, plusargs):
        settings = {"stop_ns": STOP_NS}
        settings.update(plusargs)
        return Trace(simulate(self.image, settings, os.path.join(self.folder, f"{name}.log")))

    def corner_plusargs(self, freqs, f_ref):
        settings = {f"f{band}": f"{f:.6e}" for band, f in enumerate(freqs)}
        settings["ref_ps"] = f"{1e12 / f_ref:.4f}"
        return settings

    def search_case(self, name, position, expect_band=None, expect_fail=False):
        """Reference placed by the model's curves at each corner, then the search and release checked."""
        problems, notes = [], []
        for corner, params in self.params.items():
            freqs = band_frequencies(params)
            f_target = position(freqs)
            f_ref = f_target / N
            band = expect_band if expect_band is not None else search_choice(freqs, f_ref)[0]

            # A target at a band end can need a reference below the range, and the search,
            # counted in reference cycles, then takes that much longer.
            stretch = max(1.0, F_REF_LOWEST / f_ref)
            settings = self.corner_plusargs(freqs, f_ref) | {"stop_ns": STOP_NS * stretch}
            trace = self.run(f"{name}_{corner}", settings)
            found = trace.value("band")
            failed = trace.value("cal_fail") == 1
            locked = trace.first("lock", 1)
            released = trace.first("hold", 0)
            notes.append(f"{corner} {f_ref / 1e6:.3f} MHz band {found}")
            if expect_fail:
                if not failed or locked is not None or released is not None:
                    problems.append(f"{corner}: cal_fail {int(failed)}, released {released}, lock {locked}")
            elif found != band or failed or locked is None or locked > LOCK_WITHIN_US * 1e3 * stretch:
                problems.append(f"{corner}: band {found} for {band}, cal_fail {int(failed)}, lock at {locked} ns")
        if not self.params:
            problems.append("no model parameters")
        self.record(name, not problems, "; ".join(problems or notes))

    def lockwin_case(self, name, errors_ps, expect_lock):
        threshold = self.params["tt"]["pfd"]["lockwin_threshold_s"] * 1e12
        problems = []
        for error in errors_ps:
            trace = self.run(f"{name}_{error:+.0f}", {"error_ps": error, "threshold_ps": threshold})
            locked = trace.first("lock", 1) is not None
            if locked != expect_lock:
                problems.append(f"{error:+.0f} ps reads {'lock' if locked else 'no lock'}")
        self.record(name, not problems, "; ".join(problems) or f"threshold {threshold:.0f} ps")


def icarus_cases(bench):
    step = lambda freqs, k: freqs[k + 1] / freqs[k] - 1.0

    # BAND SEARCH AGAINST THE MODEL'S CURVES
    bench.search_case("search_045_step_from_centre", lambda f: f[7] * (1 + 0.45 * step(f, 7)), expect_band=7)
    bench.search_case("search_just_below_even_band", lambda f: f[8] * (1 - 0.1 * step(f, 7)), expect_band=8)
    bench.search_case("search_between_bands_0_and_1", lambda f: f[0] * (1 + 0.4 * step(f, 0)), expect_band=0)
    bench.search_case("search_band_0_within_reach", lambda f: f[0] * (1 - 0.5 * step(f, 0)), expect_band=0)
    bench.search_case("search_beyond_band_0", lambda f: f[0] * (1 - 1.5 * step(f, 0)), expect_fail=True)
    bench.search_case("search_beyond_band_15", lambda f: f[15] * (1 + 1.5 * step(f, 14)), expect_fail=True)

    # LOCK DETECTOR ON STEADY ERRORS
    bench.lockwin_case("lockwin_1ns_both_signs", (1000.0, -1000.0), expect_lock=False)
    bench.lockwin_case("lockwin_300ps_both_signs", (300.0, -300.0), expect_lock=True)

    # REFERENCE STOPPED IN LOCK
    trace = bench.run("reference_stopped", {"ref_stop_ns": 40000.0})
    locked = trace.first("lock", 1)
    dropped = trace.first("lock", 0, after_ns=locked or 0.0)
    last = trace.last_reference_ns
    delay = None if dropped is None or last is None else dropped - last
    ok = locked is not None and delay is not None and delay < 200.0
    bench.record("reference_stopped_in_lock", ok, f"lock low {delay} ns after the last reference edge")

    # REFERENCE ABSENT FROM RESET
    trace = bench.run("reference_absent", {"ref_absent": 1, "stop_ns": 6000.0})
    raised = trace.first("cal_fail", 1)
    ok = raised is not None and raised < 5000.0 and trace.first("lock", 1) is None
    bench.record("reference_absent_from_reset", ok, f"cal_fail at {raised} ns")

    # TAP64 COUNTED IN HOLD
    trace = bench.run("tap64_in_hold", {"stop_ns": 12000.0})
    count = trace.registers.get(6, 0) + 256 * trace.registers.get(7, 0)
    ok = trace.value("hold") == 1 and trace.value("div_rst") == 0 and abs(count - TARGET) <= 2 \
        and not trace.times("div_rst", 1)[1:]
    bench.record("tap64_counted_in_hold", ok, f"first count {count} with hold high and div_rst low")

    # RELEASE ORDER
    trace = bench.run("release_order", {})
    falls = trace.times("div_rst", 0)
    rise = trace.first("div_rst", 1)
    hold_low = trace.first("hold", 0)
    gap = None if hold_low is None or rise is None else hold_low - max(t for t in falls if t > rise)
    period = 8.0
    ok = gap is not None and abs(gap - period) < 1.0
    bench.record("release_order", ok, f"hold falls {gap} ns after div_rst, one reference period")

    # POWER-DOWN BY REGISTER WRITES
    trace = bench.run("power_down", {"w0": "37000:0:4", "w1": "40000:0:0", "stop_ns": 80000.0})
    entered = trace.first("pd", 1)
    left = trace.first("pd", 0, after_ns=entered or 0.0)
    relock = trace.first("lock", 1, after_ns=left or 0.0)
    ok = entered is not None and left is not None and relock is not None and trace.value("hold", entered + 100) == 1 \
        and trace.value("div_rst", entered + 100) == 1 and trace.value("lock", entered + 100) == 0 \
        and trace.cfg_edges_per_us >= 60
    bench.record("power_down_by_writes", ok,
                 f"pd {entered} to {left} ns, div_rst {trace.value('div_rst', (entered or 0.0) + 100)} in pd, "
                 f"lock again at {relock} ns, cfg_clk {trace.cfg_edges_per_us} edges per us")

    # REFERENCE BYPASS
    trace = bench.run("bypass", {"w0": "37000:0:1"})
    bench.record("reference_bypass", trace.value("sel") == 3 and trace.value("out_en") == 1 and
                 gated_change(trace), f"sel {trace.value('sel')}")

    # BAND OVERRIDE
    trace = bench.run("band_override", {"w0": "100:2:5", "w1": "200:0:18"})
    search_bands = {value for when, value in trace.changes.get("band", []) if when > 200}
    ok = trace.value("band") == 5 and search_bands == {5} and trace.first("lock", 1) is not None
    bench.record("band_override", ok, f"bands after the write {sorted(search_bands)}")

    # TRIM OVERRIDE
    trace = bench.run("trim_override", {"w0": "37000:3:10"})
    bench.record("trim_override", trace.value("trim") == 2, f"trim {trace.value('trim')}")

    # TAP CHANGE
    trace = bench.run("tap_change", {"w0": "37000:1:1", "w1": "38000:1:2", "w2": "39000:1:0"})
    ok = gated_change(trace) and [v for _, v in trace.changes["sel"]] == [0, 1, 2, 0]
    bench.record("tap_change_gated", ok, "out_en low across each sel change, 4 reference cycles after")

    # LOSS OF LOCK
    # With recal_on_loss a loss searches again only when lock has not returned
    # within 512 reference cycles, and hold rises one reference period after
    # the search starts.
    for recal in (0, 1):
        ctrl = 8 * recal
        trace = bench.run(f"loss_recal_{recal}", {"w0": f"100:0:{ctrl}", "error_change_ns": ERROR_AT_NS,
                                                "error_after_ps": 1000.0, "stop_ns": 54000.0})
        locked = trace.first("lock", 1)
        lost = trace.first("lock", 0, after_ns=locked or 0.0)
        reopened = trace.first("hold", 1, after_ns=locked or 0.0)
        delay = None if lost is None else lost - ERROR_AT_NS
        wait = None if lost is None or reopened is None else (reopened - lost) / REFERENCE_NS
        if recal:
            searched = [when for when in trace.times("band") if reopened is not None and when > reopened]
            ok = wait is not None and abs(wait - (REGAIN_CYCLES + 1)) < 0.1 and bool(searched)
        else:
            ok = lost is not None and reopened is None
        ok = ok and delay is not None and delay < 6 * REFERENCE_NS + 16.0
        bench.record(f"loss_of_lock_recal_{'on' if recal else 'off'}", ok,
                     f"lock low {delay} ns after the error, loop reopened "
                     f"{'never' if wait is None else f'{wait:.1f} reference cycles after lock fell'}")

    # LOCK BACK JUST INSIDE AND JUST OUTSIDE THE WAIT
    for name, length, search in (("regain_at_510_cycles", 3580.0, False), ("regain_at_512_cycles", 3600.0, True)):
        trace = bench.run(name, {"w0": "100:0:8", "error_change_ns": ERROR_AT_NS, "error_after_ps": 1000.0,
                                 "error_until_ns": ERROR_AT_NS + length, "stop_ns": 54000.0})
        locked = trace.first("lock", 1)
        lost = trace.first("lock", 0, after_ns=locked or 0.0)
        back = trace.first("lock", 1, after_ns=lost or 0.0)
        reopened = trace.first("hold", 1, after_ns=locked or 0.0)
        cycles = None if lost is None or back is None else (back - lost) / REFERENCE_NS
        expected = REGAIN_CYCLES if search else REGAIN_CYCLES - 2
        bands = [when for when in trace.times("band") if lost is not None and when > lost]
        ok = cycles is not None and abs(cycles - expected) < 0.1 and (reopened is not None) == search \
            and bool(bands) == search
        bench.record(name, ok, f"lock back {'never' if cycles is None else f'{cycles:.1f} reference cycles'} "
                               f"after it fell, loop reopened {'never' if reopened is None else f'at {reopened:.0f} ns'}, "
                               f"{len(bands)} band changes after")

    # LOST REFERENCE IN LOCK
    trace = bench.run("reference_gap", {"w0": "100:0:8", "ref_gap_ns": ERROR_AT_NS, "ref_gap_length_ns": 400.0,
                                        "stop_ns": 42000.0})
    locked = trace.first("lock", 1)
    resumed = trace.first("ref_gap", 0)
    reopened = trace.first("hold", 1, after_ns=locked or 0.0)
    wait = None if resumed is None or reopened is None else (reopened - resumed) / REFERENCE_NS
    ok = locked is not None and locked < ERROR_AT_NS and wait is not None and wait < 16
    bench.record("lost_reference_searches_at_once", ok,
                 f"loop reopened {'never' if wait is None else f'{wait:.1f} reference cycles'} after a 400 ns "
                 f"gap in the reference")


def gated_change(trace):
    """Every sel change falls inside an out_en low that lasts 4 reference cycles past it."""
    lows = trace.times("out_en", 0)
    highs = trace.times("out_en", 1)
    for when in trace.times("sel")[1:]:
        before = [t for t in lows if t < when]
        if not before:
            return False
        fall = max(before)
        rise = min([t for t in highs if t > fall], default=None)
        if rise is None or rise < when + 4 * 8.0 - 1.0 or rise < when:
            return False
    return True


def reset_case(folder):
    image = os.path.join(folder, "reset_tb.vvp")
    compile_icarus([os.path.join(ROOT, s) for s in RESET_SOURCES], image)
    result = subprocess.run(["vvp", "-n", image], capture_output=True, text=True)
    with open(os.path.join(folder, "reset.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError("the reset test did not finish")
    return reset_unknowns(result.stdout)


def reset_unknowns(text):
    """Unknown output count from the reset test's log, which must have run all three resets."""
    match = re.search(r"^reset_unknowns = (\d+)$", text, re.MULTILINE)
    checks = re.findall(r"^check \S+_after_2us ", text, re.MULTILINE)
    if not match or len(checks) != 3:
        raise ValueError("the reset test log is incomplete")
    return int(match.group(1))


def main():
    parser = argparse.ArgumentParser(description="Self-checking logic bench.")
    parser.add_argument("--params", default=os.path.join(ROOT, "model", "params"),
                        help="folder of the model's corner parameters")
    options = parser.parse_args()
    start = time.process_time()
    folder = run_dir()

    unknowns = reset_case(folder)
    print(f"reset: {'pass' if unknowns == 0 else 'fail'} ({unknowns} outputs unknown after reset)")

    params = load_params(options.params)
    bench = Bench(folder, params)
    bench.results.append(("reset", unknowns == 0))
    if "tt" not in params:
        bench.record("model_parameters", False, f"no tt parameters in {options.params}")
        bench.broken.append("no model parameters")
    else:
        icarus_cases(bench)
        model_cases(bench)

    failures = sum(1 for _, passed in bench.results if not passed)
    children = os.times()
    cpu = time.process_time() - start + children.children_user + children.children_system
    print(f"cpu_s {cpu:.1f}", file=sys.stderr)
    print(f"failures = {failures}")
    print(f"cases = {len(bench.results)}")
    print(f"reset_unknowns = {unknowns}")
    # A failed case is a figure for its row to judge. Only a simulation that
    # could not run makes the bench itself fail.
    for reason in bench.broken:
        print(f"simulation failed: {reason}", file=sys.stderr)
    return 1 if bench.broken else 0


if __name__ == "__main__":
    sys.exit(main())
