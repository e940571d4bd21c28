import math

import numpy as np
import pytest

from model.loopgain import (Loop, closed_loop_3db, crossover, detector_currents, filter_transimpedance, from_loop,
                            lock_point, open_loop, peaking_db, vctrl_to_phase)

FC = 2e6
WC = 2 * math.pi * FC
C2 = 4.2e-12
B = 5
KVCO = 150e6
N = 32


def type_two(fc=FC, **changes):
    """Zero at fc/6 and no other pole: L = K (1 + s/wz) / s^2 with |L(j wc)| = 1."""
    wc = 2 * math.pi * fc
    gain = wc ** 2 / math.sqrt(37)
    values = dict(i_main=gain * N * C2 / KVCO, r1=6 / (wc * B * C2), c1=0.0, c2=C2, r4=0.0, c4=0.0,
                  a0=math.inf, gbw=math.inf, kvco=KVCO, n=N, t_ref=0.0)
    values["i_aux"] = B * values["i_main"]
    values.update(changes)
    return Loop(**values)


def plan_loop(**changes):
    values = dict(i_main=24e-6, i_aux=120e-6, r1=22.3e3, c1=0.45e-12, c2=4.2e-12, r4=5e3, c4=1e-12,
                  a0=1000.0, gbw=60e6, kvco=150e6, n=32, t_ref=8e-9)
    values.update(changes)
    return Loop(**values)


def exact_3db_ratio():
    # |(1 + 6jx) / (1 - sqrt(37) x^2 + 6jx)|^2 = 1/2 gives 37 y^2 - (36 + 2 sqrt(37)) y - 1 = 0 with y = x^2
    middle = 36 + 2 * math.sqrt(37)
    return math.sqrt((middle + math.sqrt(middle ** 2 + 4 * 37)) / (2 * 37))


# ANALYTIC TYPE-2 LOOP

def test_type_two_crossover_and_margin():
    fc, pm = crossover(type_two())
    assert fc == pytest.approx(FC, rel=1e-6)
    assert pm == pytest.approx(math.degrees(math.atan(6)), abs=1e-3)
    assert pm == pytest.approx(80.54, abs=0.01)


def test_type_two_closed_loop_3db():
    assert exact_3db_ratio() == pytest.approx(1.1499, abs=1e-4)
    assert closed_loop_3db(type_two()) == pytest.approx(exact_3db_ratio() * FC, rel=1e-6)


def test_bandwidth_figures_are_not_swapped():
    loop = type_two()
    fc, _ = crossover(loop)
    f3db = closed_loop_3db(loop)
    assert f3db / fc == pytest.approx(1.1499, abs=1e-3)
    assert abs(f3db - FC) / FC > 0.1


@pytest.mark.parametrize("fc", [0.5e6, 2e6, 7e6])
def test_type_two_scales_with_fc(fc):
    loop = type_two(fc=fc)
    assert crossover(loop)[0] == pytest.approx(fc, rel=1e-6)
    assert closed_loop_3db(loop) == pytest.approx(exact_3db_ratio() * fc, rel=1e-6)


def test_factor_two_in_gain_moves_fc():
    base = type_two()
    doubled = type_two(i_main=2 * base.i_main, i_aux=2 * base.i_aux)
    assert crossover(doubled)[0] / FC > 1.5
    halved_kvco = type_two(kvco=KVCO / 2)
    assert crossover(halved_kvco)[0] / FC < 0.7


def test_low_frequency_loop_is_negative_real():
    # A type-2 loop of the right sign is -K/w^2 well below the zero; the wrong sign would be positive.
    gain = open_loop(type_two(), 1e3)
    assert gain.real < 0
    assert abs(gain.imag) < 0.01 * abs(gain.real)


# FILTER AND OSCILLATOR TERMS

def test_main_path_is_an_inverting_integrator():
    loop = type_two()
    f = 1e5
    expected = -1 / (2j * math.pi * f * C2)
    assert filter_transimpedance(loop, f, "main") == pytest.approx(expected, rel=1e-9)


def test_aux_path_is_r1_below_its_pole():
    loop = plan_loop(a0=math.inf, gbw=math.inf, r4=0.0)
    assert filter_transimpedance(loop, 1e3, "aux") == pytest.approx(22.3e3, rel=1e-4)
    pole = 1 / (2 * math.pi * 22.3e3 * 0.45e-12)
    at_pole = filter_transimpedance(loop, pole, "aux")
    assert abs(at_pole) == pytest.approx(22.3e3 / math.sqrt(2), rel=1e-6)
    assert math.degrees(np.angle(at_pole)) == pytest.approx(-45, abs=1e-6)


def test_output_pole_r4_c4():
    loop = plan_loop(a0=math.inf, gbw=math.inf, c1=0.0)
    pole = 1 / (2 * math.pi * 5e3 * 1e-12)
    ratio = filter_transimpedance(loop, pole, "aux") / 22.3e3
    assert abs(ratio) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert math.degrees(np.angle(ratio)) == pytest.approx(-45, abs=1e-6)
    assert pole == pytest.approx(31.8e6, rel=1e-2)


def test_opamp_pole_and_finite_gain():
    loop = plan_loop(a0=math.inf, gbw=60e6, c1=0.0, r4=0.0)
    at_gbw = filter_transimpedance(loop, 60e6, "aux") / 22.3e3
    assert math.degrees(np.angle(at_gbw)) == pytest.approx(-45, abs=1e-6)
    finite = plan_loop(a0=100.0, gbw=math.inf)
    low = filter_transimpedance(finite, 10.0, "main")
    assert abs(low) == pytest.approx(1 / (2 * math.pi * 10.0 * 4.2e-12 * 1.01), rel=1e-6)


def test_input_capacitance_scales_the_aux_path():
    loop = plan_loop(a0=math.inf, gbw=math.inf, c1=0.0, r4=0.0, c_main=0.42e-12)
    assert filter_transimpedance(loop, 1e3, "aux") == pytest.approx(22.3e3 * 1.1, rel=1e-4)


def test_oscillator_integrates_phase():
    loop = type_two()
    assert vctrl_to_phase(loop, 1e6) == pytest.approx(2 * math.pi * KVCO / (2j * math.pi * 1e6))


def test_detector_sign_chain():
    main, aux = detector_currents(plan_loop())
    assert main == pytest.approx(-24e-6 / (2 * math.pi))
    assert aux == pytest.approx(120e-6 / (2 * math.pi))


def test_sampling_delay_is_half_a_period():
    ratio = open_loop(plan_loop(), 2e6) / open_loop(plan_loop(t_ref=0.0), 2e6)
    assert math.degrees(np.angle(ratio)) == pytest.approx(-360 * 2e6 * 4e-9, abs=1e-6)


# THE PLANNED LOOP

def test_planned_loop_against_the_design_review():
    # Design review DR-1: 2.05 MHz, 65 degrees, closed-loop -3 dB at 3.28 MHz with 1.1 dB of peaking.
    loop = plan_loop()
    fc, pm = crossover(loop)
    assert fc == pytest.approx(2.05e6, rel=0.01)
    assert pm == pytest.approx(65, abs=0.5)
    assert closed_loop_3db(loop) == pytest.approx(3.28e6, rel=0.01)
    assert peaking_db(loop) == pytest.approx(1.1, abs=0.05)
    assert loop.zero_hz == pytest.approx(fc / 6, rel=0.05)


def test_wrong_sign_on_one_path_is_not_a_loop():
    with pytest.raises(ValueError):
        crossover(plan_loop(i_aux=-120e-6))
    flipped = open_loop(plan_loop(), 1e3) * -1
    assert flipped.real > 0


# MEASURED DICTIONARY

def measured(slope=150e6, curve=0.0):
    vctrl = [0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5]
    bands = {}
    for band in range(16):
        centre = 3.85e9 + band * 0.048e9
        bands[str(band)] = [centre + slope * (v - 0.9) + curve * (v - 0.9) ** 2 for v in vctrl]
    return {
        "tuning": {"vctrl_v": vctrl, "bands": bands},
        "pump": {"main_a": [24e-6 * 1.104 ** (code - 4) for code in range(8)],
                 "aux_a": [120e-6 * 1.104 ** (code - 4) for code in range(8)]},
        "opamp": {"gain_db": 60.0, "gbw_hz": 60e6},
        "filter": {"r1_ohm": 22.3e3, "c1_f": 0.45e-12, "c2_f": 4.2e-12, "r4_ohm": 5e3, "c4_f": 1e-12,
                   "c_main_f": 20e-15, "c_aux_f": 0.1e-12, "c_vctrl_f": 0.3e-12},
    }


def test_from_loop_reads_trim_and_kvco():
    loop = from_loop(measured(), band=3, trim=6, f_ref=125e6)
    assert loop.kvco == pytest.approx(150e6, rel=1e-9)
    assert loop.i_main == pytest.approx(24e-6 * 1.104 ** 2)
    assert loop.i_aux / loop.i_main == pytest.approx(5)
    assert loop.a0 == pytest.approx(1000)
    assert loop.t_ref == pytest.approx(8e-9)
    assert loop.n == 32
    assert loop.c_aux == pytest.approx(0.1e-12)


def test_lock_point_on_a_bent_curve():
    # f = f0 + 150M (v - 0.9) - 60M (v - 0.9)^2 at band 3 reaches 4.0 GHz at a known vctrl.
    data = measured(curve=-60e6)
    offset = 4.0e9 - (3.85e9 + 3 * 0.048e9)
    root = (150e6 - math.sqrt(150e6 ** 2 - 4 * 60e6 * offset)) / (2 * 60e6)
    v_lock, kvco = lock_point(data, 3, 125e6)
    assert v_lock == pytest.approx(0.9 + root, abs=0.01)
    assert kvco == pytest.approx(150e6 - 2 * 60e6 * (v_lock - 0.9), rel=0.01)


def test_band_out_of_reach_fails():
    with pytest.raises(ValueError, match="does not reach"):
        lock_point(measured(), 15, 125e6)


@pytest.mark.parametrize("change", ["no_band", "no_filter", "trim", "falling", "short"])
def test_garbled_measurements_fail(change):
    data = measured()
    trim = 4
    if change == "no_band":
        del data["tuning"]["bands"]["3"]
    elif change == "no_filter":
        del data["filter"]["c2_f"]
    elif change == "trim":
        trim = 8
    elif change == "falling":
        data["tuning"]["bands"]["3"] = data["tuning"]["bands"]["3"][::-1]
    elif change == "short":
        data["tuning"]["bands"]["3"] = data["tuning"]["bands"]["3"][:4]
    with pytest.raises((KeyError, ValueError)):
        from_loop(data, band=3, trim=trim, f_ref=125e6)


# GARBLED LOOP

@pytest.mark.parametrize("name, value", [
    ("r1", -22.3e3), ("c2", None), ("kvco", float("nan")), ("i_main", 0.0), ("c1", "0.45p"), ("t_ref", math.inf),
    ("c4", -1e-12), ("n", 0),
])
def test_garbled_loop_fails(name, value):
    with pytest.raises(ValueError):
        plan_loop(**{name: value})


def test_missing_value_fails():
    values = dict(i_main=24e-6, i_aux=120e-6, r1=22.3e3, c1=0.45e-12, c2=4.2e-12, r4=5e3, c4=1e-12,
                  a0=1000.0, gbw=60e6, kvco=150e6, n=32)
    with pytest.raises(TypeError):
        Loop(**values)


def test_bad_frequency_or_node_fails():
    with pytest.raises(ValueError):
        open_loop(plan_loop(), [1e6, -1e6])
    with pytest.raises(ValueError):
        filter_transimpedance(plan_loop(), 1e6, "vctrl")
