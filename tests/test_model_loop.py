import json
import os

import numpy as np
import pytest

from model import fit, loopgain, macro

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMS = os.path.join(ROOT, "model", "params", "tt.json")
F_REF = 125e6


@pytest.fixture(scope="module")
def params():
    with open(PARAMS) as handle:
        return json.load(handle)


def test_later_reference_slows_the_oscillator_and_the_loop_recovers(params, tmp_path):
    band, vctrl = fit.lock_point(params, 32 * F_REF)
    reference = {"f_hz": F_REF, "first_edge_s": 2e-9, "step_s": 0.25e-9, "step_time_s": 0.3e-6}
    deck = macro.macro_deck(params, str(tmp_path), reference, stop=1.8e-6, saves=("tap32", "xmodel.vctrl"),
                            preset={"band": band, "trim": 4, "vctrl_v": vctrl})
    data = macro.run(deck, str(tmp_path), "step")
    time = data["time"]
    feedback = macro.landed_edges(time, data["tap32"], params["vdd"] / 2)
    nominal = 2e-9 + np.round((feedback - 2e-9 - params["refbuf"]["delay_s"]) * F_REF) / F_REF
    lag = feedback - nominal - np.where(nominal >= 0.3e-6, 0.25e-9, 0.0)
    before = np.mean(lag[(nominal > 0.2e-6) & (nominal < 0.3e-6)])
    first = lag[nominal >= 0.3e-6][0] - before
    assert first == pytest.approx(-0.25e-9, abs=5e-12)

    after = (time > 0.3e-6) & (time < 0.35e-6)
    assert np.min(data["xmodel.vctrl"][after]) < vctrl - 5e-3
    assert abs(lag[-1] - before) < 5e-12


def test_small_signal_bandwidth_matches_the_transfer_function(params, tmp_path):
    result = macro.small_signal(params, str(tmp_path))
    kvco = fit.kvco(params, result["band"], result["vctrl_v"])
    loop = loopgain.from_loop(params, result["band"], 4, F_REF, kvco=kvco)
    assert result["bw3db_hz"] == pytest.approx(loopgain.closed_loop_3db(loop), rel=0.1)
    assert result["step_response"][-1] == pytest.approx(1.0, abs=0.01)
