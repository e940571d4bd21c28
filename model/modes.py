import argparse
import json
import os
import platform
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

MODEL = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(MODEL)
if MODEL not in sys.path:
    sys.path.insert(0, MODEL)
import macro  # noqa: E402
from fit import frequency  # noqa: E402

F_REF = 125e6
LOCK_WITHIN = 45e-6
RESET_RELEASE = macro.RESET_RELEASE
OVERRIDE_BAND = 9      # the search picks band 8 or 9 at tt, a near tie
BIAS_CYCLES = 128      # reference cycles
WINDOW_CYCLES = 1024 + 32
WORKERS = 3

# REGISTER WRITES
CTRL, BAND_OVR, STATUS = 0, 2, 4
NORMAL, BYPASS, BAND_OVERRIDE = 0, 1, 2
PD, RECAL, START = 1 << 2, 1 << 3, 1 << 4
STATUS_LOCKED = 0b0101  # lock and cal_done

# Each run starts from reset. A write to STATUS changes nothing, and it leaves
# reg_addr there, so reg_rdata shows STATUS from then on.
RUNS = {
    "normal_bypass": {
        "stop": 40.5e-6,
        "writes": ((0.2e-6, STATUS, 0), (38.5e-6, CTRL, BYPASS), (39.5e-6, CTRL, NORMAL), (40.0e-6, STATUS, 0)),
        "saves": ("clk_out", "sel1", "sel0", "out_en"),
    },
    "band_override": {
        "stop": 54e-6,
        "writes": ((0.1e-6, BAND_OVR, OVERRIDE_BAND), (0.2e-6, CTRL, BAND_OVERRIDE | START),
                   (16e-6, CTRL, NORMAL | START), (16.2e-6, STATUS, 0)),
        "saves": (),
    },
    # recal_on_loss is set, so that a power-down read as a loss of lock would start a search.
    "power_down": {
        "stop": 79.5e-6,
        "writes": ((0.1e-6, CTRL, RECAL), (0.2e-6, STATUS, 0), (38.5e-6, CTRL, PD | RECAL), (39.5e-6, CTRL, RECAL),
                   (39.7e-6, STATUS, 0)),
        "saves": ("pd", "cfg_clk", "xmodel.count", "xmodel.div_rst_r"),
    },
}
BASE_SAVES = ("ref_in", "tap32", "tap64", "hold", "xmodel.hold_r", "lock", "cal_fail",
              "band3", "band2", "band1", "band0", "trim2", "trim1", "trim0",
              "reg_rdata3", "reg_rdata2", "reg_rdata1", "reg_rdata0")


# WAVEFORMS

class Wave:
    def __init__(self, data, vdd):
        self.data = data
        self.time = data["time"]
        self.threshold = vdd / 2

    def rises(self, name, start=0.0, end=np.inf):
        moments = macro.crossings(self.time, self.data[name], self.threshold, rising=True)
        return moments[(moments > start) & (moments < end)]

    def falls(self, name, start=0.0, end=np.inf):
        moments = macro.crossings(self.time, self.data[name], self.threshold, rising=False)
        return moments[(moments > start) & (moments < end)]

    def high(self, name, moment):
        index = min(np.searchsorted(self.time, moment), len(self.time) - 1)
        return bool(self.data[name][index] > self.threshold)

    def code(self, prefix, width, moment):
        return sum(self.high(f"{prefix}{k}", moment) << k for k in range(width))

    def codes(self, prefix, width, start, end):
        """Codes held between start and end, in order, with the time each appeared."""
        inside = (self.time >= start) & (self.time <= end)
        values = sum((self.data[f"{prefix}{k}"][inside] > self.threshold).astype(int) << k for k in range(width))
        moments = self.time[inside]
        changes = [0] + list(np.where(np.diff(values) != 0)[0] + 1)
        return [(float(moments[i]), int(values[i])) for i in changes]

    def edges_in(self, name, start, end):
        return len(self.rises(name, start, end)) + len(self.falls(name, start, end))


class Checks:
    def __init__(self):
        self.failures = 0

    def record(self, name, passed, value):
        self.failures += 0 if passed else 1
        print(f"{'PASS' if passed else 'FAIL'} {name}: {value}", flush=True)


def us(seconds):
    return f"{seconds * 1e6:.3f} us"


def write_time(run, index):
    return RUNS[run]["writes"][index][0]


# MODE CHECKS

def search_bands(params):
    """Bands the search can pick at F_REF: the one whose count at VCM is nearest 512, and a
    neighbour within one count of a tie with it, since a count can read one high or low."""
    errors = [abs(512 * frequency(params, band, params["vcm_v"]) / (32 * F_REF) - 512) for band in range(16)]
    best = int(np.argmin(errors))
    return sorted(band for band in range(16) if abs(band - best) <= 1 and errors[band] - errors[best] < 1)


def check_normal(wave, checks, expected):
    locks = wave.rises("lock")
    if len(locks) == 0:
        checks.record("normal_lock_from_reset", False, "lock never rises")
        return
    lock_time = locks[0] - RESET_RELEASE
    checks.record("normal_lock_from_reset", lock_time <= LOCK_WITHIN, f"{us(lock_time)} (limit {us(LOCK_WITHIN)})")
    band = wave.code("band", 4, locks[0])
    trim = wave.code("trim", 3, locks[0])
    failed = len(wave.rises("cal_fail")) > 0
    checks.record("normal_calibration", not failed and band in expected,
                  f"band {band} (search rule {expected}), trim {trim}, cal_fail raised {failed}")
    status = wave.code("reg_rdata", 4, write_time("normal_bypass", 1) - 20e-9)
    checks.record("normal_status_read", status == STATUS_LOCKED, f"STATUS 0x{status:02x} before the bypass write")


def check_bypass(wave, checks):
    entered, left = write_time("normal_bypass", 1), write_time("normal_bypass", 2)
    opened = wave.rises("out_en", entered, left)
    closed = wave.falls("out_en", left)
    if len(opened) == 0 or len(closed) == 0 or not (wave.high("sel1", opened[0]) and wave.high("sel0", opened[0])):
        checks.record("bypass_clk_out_is_reference", False, "out_en never reopens with sel 3 after the write")
        return
    start, end = opened[0] + 1e-9, closed[0] - 1e-9
    reference = wave.rises("ref_in", start, end)
    output = wave.rises("clk_out", start, end)
    period = float(np.mean(np.diff(output))) if len(output) > 1 else np.nan
    delay = float(np.median([edge - reference[np.argmin(abs(reference - edge))] for edge in output])) \
        if len(output) and len(reference) else np.nan
    passed = len(reference) > 50 and abs(len(output) - len(reference)) <= 1 and abs(period * F_REF - 1) < 1e-3
    checks.record("bypass_clk_out_is_reference", passed,
                  f"{len(output)} clk_out rising edges against {len(reference)} on ref_in in "
                  f"{us(end - start)}, mean period {period * 1e9:.4f} ns against {1e9 / F_REF:.4f} ns, "
                  f"{delay * 1e12:.1f} ps after ref_in")

    # The model draws clk_out only for the reference unless a run asks for the taps, so
    # after the return to sel 0 no reference edge may reach clk_out.
    reopened = wave.rises("out_en", closed[0])
    sel = wave.code("sel", 2, wave.time[-1])
    after = len(wave.rises("clk_out", reopened[0])) if len(reopened) else -1
    checks.record("bypass_back_to_normal", len(reopened) > 0 and sel == 0 and after == 0,
                  f"sel {sel}, out_en high again at {us(reopened[0]) if len(reopened) else 'never'}, "
                  f"{after} reference edges on clk_out after it")

    first = wave.rises("lock")
    drops = wave.falls("lock", first[0] if len(first) else 0.0)
    held = len(first) > 0 and first[0] < entered and len(drops) == 0 and wave.high("lock", wave.time[-1])
    checks.record("bypass_lock_after_return", held,
                  f"lock high from {us(first[0]) if len(first) else 'never'} to the end at {us(wave.time[-1])}, "
                  f"{len(drops)} falls through the bypass")


def check_override(wave, checks, expected):
    written, back = write_time("band_override", 1), write_time("band_override", 2)
    locks = wave.rises("lock", written, back)
    lock = locks[0] if len(locks) else None
    codes = wave.codes("band", 4, written, back)
    values = [code for _, code in codes]
    if values[0] == 8 and OVERRIDE_BAND != 8:
        values = values[1:]
    checks.record("override_band_kept", values == [OVERRIDE_BAND],
                  "bands after the write: " + ", ".join(f"{code} from {us(moment)}" for moment, code in codes)
                  + " (8 is the reset value)")

    releases = wave.falls("hold", written, back)
    if len(releases):
        windows = ((releases[0] - written) * F_REF - BIAS_CYCLES) / WINDOW_CYCLES
        checks.record("override_no_search", round(windows) == 1,
                      f"hold opens {us(releases[0] - written)} after the write, {windows:.2f} count windows "
                      "(the override band is counted once for the trim, a search counts four)")
    else:
        checks.record("override_no_search", False, "hold never opens after the write")

    band = wave.code("band", 4, lock) if lock is not None else None
    trim = wave.code("trim", 3, lock) if lock is not None else None
    checks.record("override_lock", lock is not None and band == OVERRIDE_BAND,
                  f"lock {us(lock - written)} after the write in band {band}, trim {trim}" if lock is not None
                  else "no lock before the return to normal")

    relocks = wave.rises("lock", back)
    if len(relocks):
        band = wave.code("band", 4, relocks[0])
        delay = relocks[0] - back
        checks.record("override_back_to_normal", delay <= LOCK_WITHIN and band in expected,
                      f"lock {us(delay)} after the normal write in band {band} (search rule {expected})")
    else:
        checks.record("override_back_to_normal", False, "no lock after the return to normal")


def check_power_down(wave, checks):
    entered_write, left_write = write_time("power_down", 2), write_time("power_down", 3)
    entered = wave.rises("pd", entered_write)
    left = wave.falls("pd", entered_write)
    first = wave.rises("lock")
    if len(entered) == 0 or len(left) == 0 or len(first) == 0 or first[0] > entered[0]:
        checks.record("power_down_entered", False, f"pd edges {len(entered)} up, {len(left)} down, "
                                                   f"lock first at {first[:1]}")
        return
    on, off = entered[0], left[0]
    drops = wave.falls("lock", first[0], off)
    held = wave.high("hold", on + 100e-9)
    checks.record("power_down_entered", len(drops) == 1 and held,
                  f"pd high {(on - entered_write) * 1e9:.1f} ns after the write request, lock low "
                  f"{(drops[0] - on) * 1e9:.1f} ns after pd" if len(drops) else "lock stays high in pd")

    raised = wave.rises("cal_fail")
    codes = wave.codes("band", 4, first[0], off)
    checks.record("power_down_no_search", len(raised) == 0 and len(codes) == 1,
                  f"with recal_on_loss set, cal_fail raised {len(raised)} times, band {codes[0][1]} held "
                  f"from lock to the end of pd")

    # The divide chain is held in reset through pd, so the taps rise once to their
    # reset level and the count stays at zero from then on. The oscillator starts
    # again while pd falls, so the window ends 1 ns before pd's mid-point.
    resets = wave.rises("xmodel.div_rst_r", on, off)
    if not resets:
        checks.record("power_down_oscillator_stopped", False, "div_rst does not rise in pd")
    else:
        quiet, wake = resets[0] + 20e-9, off - 1e-9
        count = wave.data["xmodel.count"]
        cycles = float(np.interp(wake, wave.time, count) - np.interp(quiet, wave.time, count))
        taps = wave.edges_in("tap32", quiet, wake) + wave.edges_in("tap64", quiet, wake)
        held = wave.high("xmodel.div_rst_r", wake) and wave.high("tap64", wake)
        checks.record("power_down_oscillator_stopped", taps == 0 and abs(cycles) < 0.01 and held,
                      f"div_rst high {(resets[0] - on) * 1e9:.1f} ns after pd, then {taps} tap32 and tap64 edges "
                      f"and {cycles:.2e} oscillator cycles in {us(wake - quiet)}, tap64 at its reset level")

    clocks = len(wave.rises("cfg_clk", on, off))
    expected = (off - on) * F_REF / 2
    checks.record("power_down_cfg_clk_runs", abs(clocks - expected) <= 1,
                  f"{clocks} cfg_clk rising edges in pd against {expected:.1f} expected")

    relocks = wave.rises("lock", off)
    status = wave.code("reg_rdata", 4, wave.time[-1])
    if len(relocks):
        delay = relocks[0] - off
        checks.record("power_down_left", delay <= LOCK_WITHIN and status == STATUS_LOCKED,
                      f"pd low {(off - left_write) * 1e9:.1f} ns after the write request, lock again {us(delay)} "
                      f"after pd, STATUS 0x{status:02x} at the end")
    else:
        checks.record("power_down_left", False, f"no lock after pd, STATUS 0x{status:02x} at the end")


# RUNS

def simulate(params, folder, name):
    settings = RUNS[name]
    run_dir = os.path.join(folder, name)
    deck = macro.macro_deck(params, run_dir, {"f_hz": F_REF}, registers=settings["writes"], stop=settings["stop"],
                            saves=BASE_SAVES + settings["saves"], title=f"swavelo mode run {name}")
    return macro.run(deck, run_dir, name)


def processor():
    try:
        with open("/proc/cpuinfo") as handle:
            for line in handle:
                if line.startswith("model name"):
                    return line.split(":", 1)[1].strip()
    except OSError:
        pass
    return platform.processor() or "unknown"


def main():
    parser = argparse.ArgumentParser(description="Register sequences of each mode in the behavioural macro.")
    parser.add_argument("--params", default=os.path.join(MODEL, "params", "tt.json"))
    parser.add_argument("--dir", default=os.path.join(ROOT, "build", "modes"), help="run folder")
    options = parser.parse_args()
    with open(options.params) as handle:
        params = json.load(handle)
    folder = os.path.abspath(options.dir)
    started = time.time()

    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {name: pool.submit(simulate, params, folder, name) for name in RUNS}
    results, errors = {}, {}
    for name, job in jobs.items():
        try:
            results[name] = job.result()
        except (macro.ModelError, RuntimeError, OSError, ValueError) as error:
            errors[name] = str(error)

    checks = Checks()
    print(f"runs in {os.path.relpath(folder, ROOT)} at {params['corner']}, reference {F_REF / 1e6:.1f} MHz")
    for name, error in errors.items():
        checks.record(f"{name}_run", False, error)
    vdd = params["vdd"]
    expected = search_bands(params)
    if "normal_bypass" in results:
        wave = Wave(results["normal_bypass"], vdd)
        check_normal(wave, checks, expected)
        check_bypass(wave, checks)
    if "band_override" in results:
        check_override(Wave(results["band_override"], vdd), checks, expected)
    if "power_down" in results:
        check_power_down(Wave(results["power_down"], vdd), checks)

    for name, data in results.items():
        print(f"cpu_s {name} = {float(data['cpu_s']):.1f}")
    usage = os.times()
    total = usage.user + usage.system + usage.children_user + usage.children_system
    print(f"cpu_s total = {total:.1f} (ngspice, Icarus, OpenVAF and Python) on {processor()}")
    print(f"wall_s = {time.time() - started:.1f}")
    print(f"checks failed = {checks.failures}")
    return 1 if checks.failures or errors else 0


if __name__ == "__main__":
    sys.exit(main())
