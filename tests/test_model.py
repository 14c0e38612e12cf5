import json
import math
import subprocess
import sys

import numpy as np
import pytest
from scipy import integrate, optimize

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
    assert gains["rfbb"] == pytest.approx(3.0)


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


def iec_a_weight(f):
    """The A-weighting of IEC 61672, normalised to 1 at 1 kHz by its own value there."""
    def ra(f):
        f2 = f * f
        return 12194.0 ** 2 * f2 ** 2 / ((f2 + 20.6 ** 2) * math.sqrt((f2 + 107.7 ** 2) * (f2 + 737.9 ** 2))
                                        * (f2 + 12194.0 ** 2))
    return ra(f) / ra(1000.0)


@pytest.mark.parametrize("f, db", [(1000.0, 0.0), (100.0, -19.1)])
def test_a_weighting_against_its_table(f, db):
    assert 20 * math.log10(model.a_weight(f)) == pytest.approx(db, abs=0.05)


# Unequal feedback resistors, so that a swap of RfbA and RfbB shows. Rt = 50 k + 100 k + 50 k x
# 100 k / 25 k = 350 k. Integrator: 1 + RfbA/(Rk/2) + Rt/Rin = 1 + 2 + 1.75. Rin: its noise is a
# current into X, so Rt/Rin. RfbB: no current flows in it, so F follows the source and OUT = F (1 +
# RfbA/(Rk/2)). RfbA: F stays at X, so OUT follows the source. Rk/2: F stays at X and the source's
# current through Rk/2 flows in RfbA, so RfbA/(Rk/2).
UNEQUAL = {"rin_ohm": 200e3, "rfb_a_ohm": 50e3, "rfb_b_ohm": 100e3, "rk_half_ohm": 25e3}
HAND_GAINS = {"integrator": 4.75, "rin": 1.75, "rfba": 1.0, "rfbb": 3.0, "rkhalf": 2.0}


def test_noise_gains_with_unequal_feedback_resistors():
    gains = model.noise_gains(UNEQUAL)
    assert set(gains) == set(HAND_GAINS)
    for name, value in HAND_GAINS.items():
        assert gains[name] == pytest.approx(value, rel=1e-12), name


def test_white_noise_total_against_4ktr():
    density = 20e-9
    p = {**UNEQUAL, "temp_c": 27.0, "noise_hz": [10.0, 100e3], "noise_v_rthz": [density, density]}
    bandwidth, _ = integrate.quad(lambda f: iec_a_weight(f) ** 2, 20.0, 20e3, limit=200)
    kt4 = 4 * 1.380649e-23 * 300.15
    resistors = {"rin": 200e3, "rfba": 50e3, "rfbb": 100e3, "rkhalf": 25e3}

    # each source once in each polarity
    hand = {"integrator": 2 * (HAND_GAINS["integrator"] * density) ** 2 * bandwidth}
    for name, r in resistors.items():
        hand[name] = 2 * kt4 * r * HAND_GAINS[name] ** 2 * bandwidth
    total, parts = model.noise(p)
    assert set(parts) == set(hand)
    for name, power in hand.items():
        assert parts[name] == pytest.approx(math.sqrt(power), rel=1e-3), name
    assert total == pytest.approx(math.sqrt(sum(hand.values())), rel=1e-3)


# tt at code 6 with an ideal amplifier: the delay is the mean of rise and fall at 0.2 V/us plus the
# integrator's excess delay, held constant, with no dead time
TT_DELAY_NS = (32.91 + 33.97) / 2 + 2.68949
TT_IDEAL = {"corner": "tt", "temp_c": 27.0, "vdd": 3.3, "code": 6,
            "rin_ohm": 368206.0, "rfb_a_ohm": 75038.8, "rfb_b_ohm": 149982.0, "rk_half_ohm": 22057.1,
            "cint_f": 5.0033e-12, "cu_f": 6.25506e-12, "a0_db": 160.0, "gbw_hz": 1e11, "excess_ns": 0.0,
            "slope_v_per_us": [0.1, 1.0], "td_rise_ns": [TT_DELAY_NS] * 2, "td_fall_ns": [TT_DELAY_NS] * 2,
            "tdead_rise_ns": 0.0, "tdead_fall_ns": 0.0, "ron_p_ohm": 0.525291, "ron_n_ohm": 0.538841,
            "diode_p_v": 0.305137, "diode_p_ohm": 6.74205, "diode_n_v": 0.30304, "diode_n_ohm": 7.53016,
            "cout_f": 9.88126e-12, "noise_hz": [20.0, 20e3], "noise_v_rthz": [10e-9, 10e-9]}


def relay_with_pole_period(tau, td):
    """Exact period of the relay loop with a feedback pole and a constant delay.

    OUT steps by +-A at t = 0 and the pole follows: f(t) = aA - (aA + f0) exp(-t/tau), and half-period
    symmetry gives f0 = aA tanh(h/(2 tau)) with h = T/2. The integrator ramps with -f, and its crossings
    lead the OUT steps by td, so the integral of f from -td to h - td is zero. With antisymmetry that is
    h - 2 tau tanh(h/(2 tau)) = 2 td - 4 tau E (exp(td/tau) - 1)/(1 + E), E = exp(-h/tau), which reads
    T^2 = 48 tau td for td << T << tau.
    """
    def balance(h):
        e = math.exp(-h / tau)
        return h - 2 * tau * math.tanh(h / (2 * tau)) - 2 * td + 4 * tau * e * (math.exp(td / tau) - 1) / (1 + e)
    return 2 * optimize.brentq(balance, td, 10 * tau)


def test_loop_with_its_pole_against_the_square_wave_solution():
    p = TT_IDEAL
    ra, rb = p["rfb_a_ohm"], p["rfb_b_ohm"]
    tau = (16 + 6) * p["cu_f"] * ra * rb / (ra + rb)
    exact = 1 / relay_with_pole_period(tau, TT_DELAY_NS * 1e-9)
    assert exact == pytest.approx(292.0e3, abs=50)
    edges, _ = model.Driver(p, integrator_residual=False).run(250e-6)
    for k in range(2):
        assert model.frequency(model.rises(edges[k])) == pytest.approx(exact, rel=5e-4)


def test_signal_gain_of_the_feedback_network():
    # The loop holds OUT_P - OUT_N at Rt/Rin times the input, and the load sees that less its wiring.
    p = {**TT_IDEAL, "a0_db": 96.0, "gbw_hz": 45e6, "tdead_rise_ns": 4.0, "tdead_fall_ns": 4.0}
    ra, rb, rk, rin = p["rfb_a_ohm"], p["rfb_b_ohm"], p["rk_half_ohm"], p["rin_ohm"]
    every, rate = model.sampling(model.STEP, 1000.0)
    _, samples = model.Driver(p, amplitude=0.5).run(2.3e-3, every=every)
    y = samples[-2 * 2000:]
    t = np.arange(len(y)) / rate
    fundamental = abs(np.sum(y * np.exp(-2j * math.pi * 1e3 * t))) * 2 / len(y)
    expected = 0.5 / model.GAIN * (ra + rb + ra * rb / rk) / rin * model.RLOAD / (model.RLOAD + 2 * model.RWIRE)
    assert fundamental == pytest.approx(expected, rel=1e-3)


class FixedCurrent(model.Driver):
    """A driver whose load current holds its start value, with the inductor made huge."""

    current = 0.1

    def initial(self, antiphase=False):
        z = super().initial(antiphase)
        z[model.IL] = self.current
        return z


def lags(decisions, edges):
    """Lag of each OUT edge after the comparator decision of the same direction before it."""
    out = {True: [], False: []}
    for t, up in edges:
        before = [d for d, rising in decisions if rising == up and d <= t]
        out[up].append(t - before[-1])
    return {up: np.asarray(values[5:]) for up, values in out.items()}


def duty(events, periods=20):
    """High fraction over the final whole periods of (time, up) events."""
    rises = [t for t, up in events if up][-(periods + 1):]
    highs = [next(f for f, up in events if not up and f > r) - r for r in rises[:-1]]
    return sum(highs) / (rises[-1] - rises[0])


def test_leg_with_a_fixed_current(monkeypatch):
    # 0.1 A out of OUT_P into the load and so into OUT_N. The edge that the current helps slews
    # through VDD/2 a dead time early plus Cout VDD / (2 I); the other waits for the on edge.
    monkeypatch.setattr(model, "LLOAD", 1e9)
    td, dead, cout = 100e-9, 20e-9, 1e-12
    p = {**relay_params(td * 1e9), "tdead_rise_ns": dead * 1e9, "tdead_fall_ns": dead * 1e9, "cout_f": cout}
    driver = FixedCurrent(p, integrator_residual=False)
    edges, _ = driver.run(20e-6)
    slew = cout * 3.3 / (2 * FixedCurrent.current)
    fsw = model.frequency(model.rises(edges[0]))
    for k, helped in ((0, False), (1, True)):
        lag = lags(driver.decisions[k], edges[k])
        assert lag[helped] == pytest.approx(td - dead + slew, abs=1e-12)
        assert lag[not helped] == pytest.approx(td, abs=1e-12)
        shift = duty(edges[k]) - duty(driver.decisions[k])
        assert shift == pytest.approx((1 if helped else -1) * (dead - slew) * fsw, abs=1e-6)


def test_sample_rate_follows_the_step():
    assert model.sampling(20e-9, 1000.0) == (25, pytest.approx(2e6))
    assert model.sampling(25e-9, 1000.0) == (20, pytest.approx(2e6))
    for step in (40e-9, 30e-9):
        with pytest.raises(ValueError, match="no whole number of samples"):
            model.sampling(step, 1000.0)
    with pytest.raises(ValueError, match="no whole number of samples"):
        model.sampling(20e-9, 3000.0)
    with pytest.raises(ValueError, match="step"):
        model.Driver(relay_params(30.0), step=1e-6)


def test_thd_does_not_depend_on_the_step():
    p = {**TT_IDEAL, "a0_db": 96.0, "gbw_hz": 45e6, "tdead_rise_ns": 4.0, "tdead_fall_ns": 4.0}
    short = model.thd_run(p, index=0.5, periods=2, settle=0.2e-3)
    long = model.thd_run(p, index=0.5, periods=2, settle=0.2e-3, step=25e-9)
    assert long == pytest.approx(short, rel=0.02)


@pytest.mark.parametrize("args", [["--tone", "3000"], ["--tone", "15000"], ["--step-ns", "40"],
                                  ["--index", "1.5"], ["--code", "16"], ["--tone", "abc"],
                                  ["--periods", "0"]])
def test_bad_argument_gives_one_error_line(args):
    run = subprocess.run([sys.executable, "-m", "backphasedriver.model", *args], capture_output=True, text=True)
    assert run.returncode != 0
    lines = run.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("error:"), run.stderr
    assert "Traceback" not in run.stderr and not run.stdout


def test_calibration_search_keeps_the_logic_rule(monkeypatch):
    # fsw as Cfb^-1/2 with code 6 at 290 kHz: LIMIT 259 keeps fsw down to 296.5 kHz, so code 5 at
    # 296.8 kHz, and LIMIT 266 keeps down to 288.7 kHz, so code 6
    trials = []

    def fsw(p, code=None):
        trials.append(code)
        return 290e3 * math.sqrt(22 / (16 + code))

    monkeypatch.setattr(model, "idle_fsw", fsw)
    assert 4 * 19.2e6 / 259 == pytest.approx(296.5e3, abs=50)
    assert model.calibrated_code({}, 259) == 5
    assert trials == [8, 4, 6, 5]
    trials.clear()
    assert model.calibrated_code({}, 266) == 6
    assert trials == [8, 4, 6, 7]


def test_calibration_limit_read_from_the_logic(tmp_path):
    source = tmp_path / "cal_ctrl.sv"
    source.write_text("module cal_ctrl #(\n    parameter int N_PER      = 2,\n"
                      "    parameter int LIMIT      = 259,  // comment\n) ();\nendmodule\n")
    assert model.cal_limit(source) == 259
    source.write_text("module cal_ctrl #(parameter int N_PER = 2) ();\nendmodule\n")
    with pytest.raises(model.ParamsError, match="LIMIT"):
        model.cal_limit(source)
    assert 200 <= model.cal_limit() <= 300


def test_second_harmonic_of_one_percent_reads_one_percent():
    rate, f0 = 2e6, 1e3
    t = np.arange(int(round(rate * 3e-3))) / rate
    samples = np.sin(2 * math.pi * f0 * t) + 0.01 * np.sin(2 * math.pi * 2 * f0 * t + 0.7)
    assert model.thd(samples, rate, f0, periods=2) == pytest.approx(0.01, rel=0.01)
    assert model.thd(samples, rate, f0, periods=2, filtered=False) == pytest.approx(0.01, rel=1e-6)


def slewing_driver(dead):
    p = {**relay_params(100.0), "tdead_rise_ns": dead * 1e9, "tdead_fall_ns": dead * 1e9, "cout_f": 1e-12}
    return model.Driver(p, integrator_residual=False)


@pytest.mark.parametrize("old, current", [("high", 0.5), ("low", 0.5), ("high", -0.5), ("low", -0.5)])
def test_dead_time_clamp_on_the_rail_the_current_drives_to(old, current):
    # Cout of 1 pF and 0.5 A reach a diode drop beyond either rail in 1.4 to 8 ns, within the
    # 20 ns dead time. A current out of the node (positive) pulls it below VSS, where the low
    # side's body diode takes it; a current into the node pushes it above VDD.
    dead, cout, vdd = 20e-9, 1e-12, 3.3
    driver = slewing_driver(dead)
    target = "low" if old == "high" else "high"
    start = vdd if old == "high" else 0.0
    clamp_v = -0.7 if current > 0 else vdd + 0.7
    mode, follow = driver.dead_node(target, current, dead)
    assert mode == old
    delay, action = follow[-1]
    assert action == ("diode_low" if current > 0 else "diode_high")
    assert driver.leg(action)[0] == pytest.approx(clamp_v)
    # the ramp's time to the clamp, held as a step at its middle
    assert delay == pytest.approx(cout * abs(start - clamp_v) / abs(current) / 2, rel=1e-9)


@pytest.mark.parametrize("mode, rail", [("slew_high", 3.3), ("slew_low", 0.0)])
def test_slewing_node_has_the_mean_of_its_ramp(mode, rail):
    # A node left by its on device carries the load current on Cout alone: over the dead time it
    # ramps from its rail, and the model's Thevenin source must give the ramp's mean voltage for
    # that current.
    dead, cout, current = 20e-9, 1e-12, 0.05
    vsrc, rsrc = slewing_driver(dead).leg(mode)
    t = np.linspace(0.0, dead, 2001)
    ramp = rail - current * t / cout
    assert vsrc == pytest.approx(rail)
    assert vsrc - current * rsrc == pytest.approx(np.trapezoid(ramp, t) / dead, rel=1e-9)
