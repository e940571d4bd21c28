import math

import numpy as np
import pytest

from measure.coldstart import bus_value, cold_start, crossing_of, sampled_closed_loop

VDD = 1.8
T_REF = 8e-9
RELEASE = 0.1e-6
OPEN = 35e-6
END = 40e-6
EDGE = 20e-12
TAU = 0.5e-6
START_ERROR = 0.6e-9
SETTLED = OPEN + TAU * math.log(START_ERROR / 50e-12)


def steps(changes, start=0.0):
    """Breakpoints of a logic signal that starts at START (0 or 1) and toggles at each time in CHANGES."""
    times, values, level = [0.0], [start * VDD], start
    for moment in changes:
        times += [moment, moment + EDGE]
        values += [level * VDD, (1 - level) * VDD]
        level = 1 - level
    times.append(END)
    values.append(level * VDD)
    return np.array(times), np.array(values)


def pulses(rises, width):
    return steps([t for rise in rises for t in (rise, rise + width)])


def make_run(lock_changes=(37e-6,), band=12, trim=6, error_sign=1.0, cal_fail=0, rst_rises=(RELEASE,)):
    ref = np.arange(OPEN - 50 * T_REF, END - T_REF, T_REF) + 1e-9
    errors = np.where(ref > OPEN, error_sign * START_ERROR * np.exp(-(ref - OPEN) / TAU), 0.3e-9)
    fb = ref + errors
    compared = ref > OPEN
    up = ref[compared]
    dn = fb[compared]

    signals = {
        "rst_n": steps(rst_rises),
        "hold": steps([2e-6, OPEN]),
        "lock": steps(lock_changes),
        "cal_fail": steps([], cal_fail),
        "up": pulses(up, 0.3e-9),
        "dn": pulses(dn, 0.3e-9),
    }
    for k, name in enumerate(("band3", "band2", "band1", "band0")):
        signals[name] = steps([], (band >> (3 - k)) & 1)
    for k, name in enumerate(("trim2", "trim1", "trim0")):
        signals[name] = steps([], (trim >> (2 - k)) & 1)

    time = np.unique(np.concatenate([t for t, _ in signals.values()]))
    run = {"time": time}
    for name, (t, v) in signals.items():
        run[name] = np.interp(time, t, v)
    return run


def test_lock_after_the_phase_settles():
    result = cold_start(make_run(), VDD)
    assert result["band"] == 12
    assert result["trim"] == 6
    assert result["release_s"] == pytest.approx(RELEASE, abs=EDGE)
    assert result["loop_release_s"] == pytest.approx(OPEN, abs=EDGE)
    assert result["settled_s"] == pytest.approx(SETTLED, abs=T_REF)
    assert result["lock_time_s"] == pytest.approx(37e-6 - RELEASE, abs=EDGE)


def test_lock_before_the_phase_settles_waits_for_it():
    result = cold_start(make_run(lock_changes=(35.5e-6,)), VDD)
    assert result["lock_time_s"] == pytest.approx(SETTLED - RELEASE, abs=T_REF)


def test_a_lost_lock_counts_from_the_last_rise():
    result = cold_start(make_run(lock_changes=(36.5e-6, 36.6e-6, 38e-6)), VDD)
    assert result["lock_time_s"] == pytest.approx(38e-6 - RELEASE, abs=EDGE)


def test_first_pulse_sign_and_size():
    late = cold_start(make_run(), VDD)["first_pulse_s"]
    early = cold_start(make_run(error_sign=-1.0), VDD)["first_pulse_s"]
    first_error = START_ERROR * math.exp(-(np.ceil((OPEN - 1e-9) / T_REF) * T_REF + 1e-9 - OPEN) / TAU)
    assert late == pytest.approx(first_error, rel=1e-3)
    assert early == pytest.approx(-first_error, rel=1e-3)


@pytest.mark.parametrize("band, trim", [(12, 6), (3, 3), (0, 0), (15, 7)])
def test_bus_order(band, trim):
    result = cold_start(make_run(band=band, trim=trim), VDD)
    assert (result["band"], result["trim"]) == (band, trim)


def test_bus_between_levels_fails():
    run = {"time": np.array([0.0, 1.0]), "a": np.array([0.9, 0.9])}
    with pytest.raises(ValueError, match="between levels"):
        bus_value(run, ("a",), VDD, 0.5)


@pytest.mark.parametrize("kind", ["never_locks", "loses_lock", "cal_fail", "two_resets", "missing_signal",
                                  "not_settled"])
def test_failed_starts_raise(kind):
    if kind == "never_locks":
        run = make_run(lock_changes=())
    elif kind == "loses_lock":
        run = make_run(lock_changes=(37e-6, 39e-6))
    elif kind == "cal_fail":
        run = make_run(cal_fail=1)
    elif kind == "two_resets":
        run = make_run(rst_rises=(RELEASE, 0.2e-6, 0.3e-6))
    elif kind == "missing_signal":
        run = make_run()
        del run["up"]
    else:
        run = make_run()
        run["dn"] = np.interp(run["time"], run["time"] + 0.2e-9, run["dn"])
        run["dn"][run["time"] > END - 3 * T_REF] = 0.0
    with pytest.raises(ValueError):
        cold_start(run, VDD)


# SMALL-SIGNAL CROSSING

def type_two(f, fc=2e6):
    s = 2j * math.pi * np.asarray(f)
    wc = 2 * math.pi * fc
    return wc ** 2 / math.sqrt(37) * (1 + 6 * s / wc) / s ** 2


def test_crossing_of_sampled_type_two():
    f = np.geomspace(1e3, 1e9, 601)
    fc, pm = crossing_of(f, type_two(f))
    assert fc == pytest.approx(2e6, rel=2e-3)
    assert pm == pytest.approx(math.degrees(math.atan(6)), abs=0.05)


def test_crossing_of_sees_a_delay():
    f = np.geomspace(1e3, 1e9, 601)
    _, pm = crossing_of(f, type_two(f) * np.exp(-2j * math.pi * f * 4e-9))
    assert pm == pytest.approx(math.degrees(math.atan(6)) - 360 * 2e6 * 4e-9, abs=0.05)


@pytest.mark.parametrize("kind", ["short", "falling", "nan", "no_crossing"])
def test_crossing_of_bad_input(kind):
    f = np.geomspace(1e3, 1e9, 601)
    gain = type_two(f)
    if kind == "short":
        f, gain = f[:2], gain[:2]
    elif kind == "falling":
        f = f[::-1]
    elif kind == "nan":
        gain[10] = np.nan
    else:
        gain = gain * 1e-9
    with pytest.raises(ValueError):
        crossing_of(f, gain)


# SAMPLED STEP RESPONSE

def test_sampled_first_order_loop():
    # y[k] = 1 - a^k has H(z) = (1 - a) z^-1 / (1 - a z^-1).
    a = 0.9
    k = np.arange(400)
    f = np.array([1e5, 1e6, 5e6])
    z = np.exp(2j * math.pi * f * T_REF)
    expected = (1 - a) / z / (1 - a / z)
    assert sampled_closed_loop(k * T_REF, 1 - a ** k, f) == pytest.approx(expected, rel=1e-6)


def test_sampled_response_from_a_late_origin_fails():
    k = np.arange(400)
    with pytest.raises(ValueError, match="moved edge"):
        sampled_closed_loop(6e-9 + k * T_REF, 1 - 0.9 ** k, [1e6])


@pytest.mark.parametrize("kind", ["short", "uneven", "nan"])
def test_sampled_response_bad_input(kind):
    k = np.arange(400)
    moments, response = k * T_REF, 1 - 0.9 ** k
    if kind == "short":
        moments, response = moments[:4], response[:4]
    elif kind == "uneven":
        moments = moments * (1 + 0.1 * (k % 2))
    else:
        response[5] = np.nan
    with pytest.raises(ValueError):
        sampled_closed_loop(moments, response, [1e6])
