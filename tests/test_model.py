import json
import math
import subprocess
import sys

import numpy as np
import pytest

from backphasedriver import model


def relay_params(td_ns):
    """A loop with no feedback pole, an ideal amplifier, no dead time and a constant delay."""
    return {"corner": "relay", "temp_c": 27.0, "vdd": 3.3, "code": 0,
            "rin_ohm": 200e3, "rfb_a_ohm": 100e3, "rfb_b_ohm": 100e3, "rk_half_ohm": 50e3,
            "cint_f": 5e-12, "cu_f": 1e-18, "a0_db": 160.0, "gbw_hz": 1e11, "excess_ns": 0.0,
            "slope_v_per_us": [0.1, 1.0], "td_rise_ns": [td_ns, td_ns], "td_fall_ns": [td_ns, td_ns],
            "tdead_rise_ns": 0.0, "tdead_fall_ns": 0.0, "ron_p_ohm": 1e-3, "ron_n_ohm": 1e-3,
            "diode_p_v": 0.7, "diode_p_ohm": 5.0, "diode_n_v": 0.7, "diode_n_ohm": 5.0,
            "cout_f": 10e-12, "noise_hz": [20.0, 20e3], "noise_v_rthz": [10e-9, 10e-9]}


def test_rc_step_against_closed_form():
    r, c, vs = 10e3, 1e-9, 2.0
    a = np.array([[-1 / (r * c), vs / (r * c)], [0.0, 0.0]])
    z = np.array([0.0, 1.0])
    for t in (1e-6, 10e-6, 37e-6):
        assert (model.transition(a, t) @ z)[0] == pytest.approx(vs * (1 - math.exp(-t / (r * c))), rel=1e-10)


def test_rc_driven_by_the_tone_rotation():
    tau, w = 1e-4, 2 * math.pi * 1e3
    a = np.array([[-1 / tau, 1 / tau, 0.0], [0.0, 0.0, w], [0.0, -w, 0.0]])
    z = np.array([0.0, 0.0, 1.0])
    t = 2.3e-3
    exact = (math.sin(w * t) - w * tau * math.cos(w * t) + w * tau * math.exp(-t / tau)) / (1 + (w * tau) ** 2)
    assert (model.transition(a, t) @ z)[0] == pytest.approx(exact, rel=1e-9)


def test_relay_loop_period_is_four_delays():
    td = 100e-9
    edges, _ = model.Driver(relay_params(td * 1e9), integrator_residual=False).run(8e-6)
    assert model.frequency(model.rises(edges[0])) == pytest.approx(1 / (4 * td), rel=2e-3)
    assert model.frequency(model.rises(edges[1])) == pytest.approx(1 / (4 * td), rel=2e-3)


def tone(rate, f0, seconds, third=0.0):
    t = np.arange(int(round(rate * seconds))) / rate
    return np.sin(2 * math.pi * f0 * t) + third * np.sin(2 * math.pi * 3 * f0 * t + 0.3)


def test_pure_tone_has_no_distortion():
    assert model.thd(tone(2e6, 1e3, 3e-3), 2e6, 1e3, periods=2) < 1e-6


def test_third_harmonic_of_one_percent_reads_one_percent():
    assert model.thd(tone(2e6, 1e3, 3e-3, third=0.01), 2e6, 1e3, periods=2) == pytest.approx(0.01, rel=0.01)


def test_harmonics_above_20_khz_are_not_counted():
    t = np.arange(6000) / 2e6
    y = np.sin(2 * math.pi * 1e3 * t) + 0.01 * np.sin(2 * math.pi * 25e3 * t)
    assert model.thd(y, 2e6, 1e3, periods=2) < 1e-4


def edges(f, count, delay=0.0):
    return delay + np.arange(count) / f


@pytest.mark.parametrize("fp, fn", [(300e3, 303e3), (303e3, 300e3)])
def test_lock_gap_either_polarity_faster(fp, fn):
    gap, _, locked = model.lock(edges(fp, 40), edges(fn, 40))
    assert gap == pytest.approx(1.0, rel=0.02)
    assert locked == 0.0


@pytest.mark.parametrize("delay", [0.03 / 300e3, -0.03 / 300e3])
def test_lock_phase_either_polarity_late(delay):
    gap, phase, locked = model.lock(edges(300e3, 40), edges(300e3, 40, delay + 3 / 300e3))
    assert gap < 1e-6
    assert phase == pytest.approx(3.0, abs=0.01)
    assert locked == 1.0


def test_lock_fails_on_phase_alone():
    _, phase, locked = model.lock(edges(300e3, 40), edges(300e3, 40, 0.1 / 300e3))
    assert phase == pytest.approx(10.0, abs=0.01)
    assert locked == 0.0


def test_noise_gain_of_the_first_cut():
    gains = model.noise_gains({"rin_ohm": 200e3, "rfb_a_ohm": 100e3, "rfb_b_ohm": 100e3, "rk_half_ohm": 50e3})
    assert gains["integrator"] == pytest.approx(5.0)
    assert gains["rin"] == pytest.approx(2.0)
    assert gains["rfb_b"] == pytest.approx(3.0)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ParamsError):
        model.load_params(tmp_path / "none.json")
    run = subprocess.run([sys.executable, "-m", "backphasedriver.model", "--params", str(tmp_path / "none.json")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "cannot read" in run.stderr


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "tt.json"
    path.write_text('{"corner": "tt", "vdd": 3.3,')
    with pytest.raises(model.ParamsError):
        model.load_params(path)
    run = subprocess.run([sys.executable, "-m", "backphasedriver.model", "--params", str(path)],
                         capture_output=True, text=True)
    assert run.returncode != 0


def test_missing_key_fails(tmp_path):
    params = relay_params(30.0)
    del params["ron_p_ohm"]
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(params))
    with pytest.raises(model.ParamsError, match="ron_p_ohm"):
        model.load_params(path)
