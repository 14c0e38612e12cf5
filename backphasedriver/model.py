import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

# The matrices are 14 x 14: threaded BLAS only contends with the simulators running beside it.
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np
from scipy import linalg, optimize, signal

BOLTZMANN = 1.380649e-23
FULL_SCALE = 1.0                 # V peak differential at the output
GAIN = 2.0
UNITS_FIXED = 16
RWIRE = 0.5
RLOAD = 32.0
LLOAD = 100e-6
AA_HZ = 40e3                     # continuous-time anti-alias ahead of the sampler
SAMPLE_HZ = 2e6
STEP = 20e-9
MAX_STEP = 100e-9

# The anti-alias filter is over 150 dB down where a slower sampler would fold the switching into the
# audio band.
MIN_SAMPLE_HZ = 10 * AA_HZ
CLOCK_HZ = 19.2e6

PARAMS = Path(__file__).with_name("params")
CAL_CTRL = Path(__file__).resolve().parent.parent / "rtl" / "cal_ctrl.sv"
KEYS = ("corner", "temp_c", "vdd", "code",
        "rin_ohm", "rfb_a_ohm", "rfb_b_ohm", "rk_half_ohm", "cint_f", "cu_f",
        "a0_db", "gbw_hz", "excess_ns",
        "slope_v_per_us", "td_rise_ns", "td_fall_ns", "tdead_rise_ns", "tdead_fall_ns",
        "ron_p_ohm", "ron_n_ohm", "diode_p_v", "diode_p_ohm", "diode_n_v", "diode_n_ohm", "cout_f",
        "noise_hz", "noise_v_rthz")

# state vector
VINT, VC, F = 0, 1, 2            # per polarity, offset 3 for N
IL = 6
AA = 7                           # four anti-alias states
ONE = 11
SIN, COS = 12, 13
SIZE = 14


class ParamsError(Exception):
    pass


def transition(a, dt):
    """Exact state transition of dz/dt = A z over dt."""
    return linalg.expm(a * dt)


def load_params(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParamsError(f"cannot read parameter file {path}: {error.strerror}") from None
    try:
        params = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParamsError(f"parameter file {path} is not valid JSON: {error}") from None
    if not isinstance(params, dict):
        raise ParamsError(f"parameter file {path} holds no JSON object")
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise ParamsError(f"parameter file {path} lacks {', '.join(missing)}")
    for key in KEYS:
        value = params[key]
        numbers = value if isinstance(value, list) else [value]
        if key == "corner":
            continue
        if not numbers or not all(isinstance(x, (int, float)) and math.isfinite(x) for x in numbers):
            raise ParamsError(f"parameter file {path}: {key} is not a finite number or list of them")
    if not (len(params["slope_v_per_us"]) == len(params["td_rise_ns"]) == len(params["td_fall_ns"])):
        raise ParamsError(f"parameter file {path}: slope and delay lists differ in length")
    if len(params["noise_hz"]) != len(params["noise_v_rthz"]) or len(params["noise_hz"]) < 2:
        raise ParamsError(f"parameter file {path}: noise lists differ in length or are too short")
    return params


class Driver:
    """Both polarities, the bridge load and an anti-alias filter as one linear system per leg state."""

    def __init__(self, p, code=None, amplitude=0.0, tone=1000.0, cfb_scale_n=1.0, skew_n=0.0,
                 coupled=True, integrator_residual=True, step=STEP):
        # coupled=False opens both Rk and the load, which also pulls the polarities together
        if not 0 < step <= MAX_STEP:
            raise ValueError(f"a step of {step * 1e9:g} ns is outside 0 to {MAX_STEP * 1e9:g} ns, "
                             "which the comparator's crossing search needs")
        self.p = p
        self.step = step
        self.vdd = float(p["vdd"])
        self.vcm = self.vdd / 2
        code = p["code"] if code is None else code
        cfb = (UNITS_FIXED + code) * p["cu_f"]
        self.cfb = (cfb, cfb * cfb_scale_n)
        self.amplitude = amplitude / GAIN          # input, V peak differential
        self.omega = 2 * math.pi * tone
        self.coupled = coupled
        self.a0 = 10 ** (p["a0_db"] / 20)
        self.wp = 2 * math.pi * p["gbw_hz"] / self.a0

        slopes = np.log(np.asarray(p["slope_v_per_us"], float) * 1e6)
        order = np.argsort(slopes)
        self.log_slopes = slopes[order]
        residual = self.excess_residual() if integrator_residual else 0.0
        self.delay = {True: np.asarray(p["td_rise_ns"], float)[order] * 1e-9 + residual,
                      False: np.asarray(p["td_fall_ns"], float)[order] * 1e-9 + residual}
        self.skew = (0.0, skew_n)
        self.dead = {True: p["tdead_rise_ns"] * 1e-9, False: p["tdead_fall_ns"] * 1e-9}

        b, a = signal.butter(4, 2 * math.pi * AA_HZ, analog=True)
        self.aa = signal.tf2ss(b, a)
        self.cache = {}

    def excess_residual(self):
        """Measured integrator excess delay at 300 kHz less what the one-pole op-amp gives."""
        p, w = self.p, 2 * math.pi * 300e3
        gain = self.a0 / (1 + 1j * w / self.wp)
        h = -gain / (p["rin_ohm"] * (1 / p["rin_ohm"] + 1 / p["rfb_b_ohm"] + 1j * w * p["cint_f"] * (1 + gain)))
        excess = math.degrees(np.angle(h)) - 90.0
        return p["excess_ns"] * 1e-9 + excess / 360 / 300e3

    def leg(self, mode):
        """Thevenin source (V, R) of a leg in the given mode."""
        p, vdd = self.p, self.vdd
        return {"high": (vdd, p["ron_p_ohm"]), "low": (0.0, p["ron_n_ohm"]),
                "diode_high": (vdd + p["diode_p_v"], p["diode_p_ohm"]),
                "diode_low": (-p["diode_n_v"], p["diode_n_ohm"]),
                # Cout slewed by the load current over the dead time has the mean of a source
                # behind dead / (2 Cout).
                "slew_high": (vdd, self.dead[False] / (2 * p["cout_f"])),
                "slew_low": (0.0, self.dead[True] / (2 * p["cout_f"]))}[mode]

    def dead_node(self, target, current, dead):
        """The node while both devices are off: slewed by the load current from the rail just left
        and clamped a diode drop beyond either rail. Gives the mode to hold and (delay, action)
        pairs to follow, where the action is the clamp's mode or the edge."""
        old = "low" if target == "high" else "high"
        if current == 0.0:
            return old, []
        cout = self.p["cout_f"]
        clamp = "diode_low" if current > 0 else "diode_high"
        ramp = cout * abs(self.leg(old)[0] - self.leg(clamp)[0]) / abs(current)
        follow = []

        # the edge where the slew crosses VDD/2 towards the new rail
        if (current > 0) == (target == "low"):
            cross = cout * self.vdd / (2 * abs(current))
            if cross < dead:
                follow.append((cross, "edge"))

        # a ramp that reaches the clamp: a step of equal area at its middle
        if ramp < dead:
            return old, follow + [(ramp / 2, clamp)]
        return "slew_" + old, follow

    def rows(self, modes):
        """Linear expressions of OUT_P and OUT_N in the state."""
        p, out = self.p, []
        for k, mode in enumerate(modes):
            vsrc, rsrc = self.leg(mode)
            sign = 1.0 if k == 0 else -1.0
            row = np.zeros(SIZE)
            row[ONE] = vsrc
            row[IL] = -sign * rsrc
            row[3 * k + F] = rsrc / p["rfb_a_ohm"]
            out.append(row / (1 + rsrc / p["rfb_a_ohm"]))
        return out

    def matrix(self, modes):
        if modes in self.cache:
            return self.cache[modes][0]
        p = self.p
        a = np.zeros((SIZE, SIZE))
        outs = self.rows(modes)
        one = np.zeros(SIZE)
        one[ONE] = 1.0
        gk = 1 / p["rk_half_ohm"] if self.coupled else 0.0
        k_node = np.zeros(SIZE)
        k_node[F] = k_node[3 + F] = 0.5

        for k in range(2):
            o = 3 * k
            x = np.zeros(SIZE)
            x[o + VINT], x[o + VC] = 1.0, -1.0
            f = np.zeros(SIZE)
            f[o + F] = 1.0
            vin = self.vcm * one
            vin[SIN] = (-0.5 if k == 0 else 0.5) * self.amplitude   # INN feeds P

            # integrator
            current_in = (vin - x) / p["rin_ohm"] + (f - x) / p["rfb_b_ohm"]
            a[o + VC] = -current_in / p["cint_f"]
            a[o + VINT] = self.wp * (self.a0 * (self.vcm * one - x) + self.vcm * one - np.eye(SIZE)[o + VINT])

            # feedback pole and coupling
            a[o + F] = ((outs[k] - f) / p["rfb_a_ohm"] + (x - f) / p["rfb_b_ohm"]
                        + gk * (k_node - f)) / self.cfb[k]

        # load
        load = outs[0] - outs[1]
        load[IL] -= 2 * RWIRE
        if self.coupled:
            a[IL] = (load - RLOAD * np.eye(SIZE)[IL]) / LLOAD

        # anti-alias filter on the load voltage
        aa_a, aa_b, _, _ = self.aa
        a[AA:AA + 4, AA:AA + 4] = aa_a
        a[AA:AA + 4] += np.outer(aa_b[:, 0], load)

        # tone
        a[SIN, COS] = self.omega
        a[COS, SIN] = -self.omega
        self.cache[modes] = (a, transition(a, self.step))
        return a

    def propagator(self, modes, dt):
        a = self.matrix(modes)
        if abs(dt - self.step) < 1e-15:
            return self.cache[modes][1]
        return transition(a, dt)

    def output(self, z):
        _, _, c, _ = self.aa
        return float(c[0] @ z[AA:AA + 4])

    def delay_at(self, rising, slope, k):
        # held at the delay of the end slope outside the measured range
        x = math.log(max(slope, 1e-3))
        return float(np.interp(x, self.log_slopes, self.delay[rising])) + self.skew[k]

    def initial(self, antiphase=False):
        z = np.zeros(SIZE)
        z[ONE] = 1.0
        z[COS] = 1.0
        for k in range(2):
            o = 3 * k
            start = -0.01 if (antiphase and k == 1) else 0.01
            z[o + VINT] = self.vcm + start
            z[o + VC] = start
            z[o + F] = self.vcm
        return z

    def run(self, stop, antiphase=False, every=None):
        """Event-driven run; returns the OUT edge times of each polarity and a sample of the load
        voltage every so many steps. The comparator's decisions are kept in self.decisions."""
        z = self.initial(antiphase)
        above = [z[VINT] > self.vcm, z[3 + VINT] > self.vcm]
        modes = ["high" if above[0] else "low", "high" if above[1] else "low"]
        events = []                                   # (time, polarity, action, target)
        edges = ([], [])
        self.decisions = ([], [])
        edge_due = [False, False]
        samples = []
        t, n = 0.0, 0
        while t < stop:
            grid = (n + 1) * self.step
            t_next = min([grid] + [e[0] for e in events])
            dt = t_next - t
            key = tuple(modes)
            z_new = self.propagator(key, dt) @ z

            # comparator crossings within the step
            cross = []
            for k in range(2):
                if (z_new[3 * k + VINT] > self.vcm) != above[k]:
                    cross.append((self.crossing(key, z, dt, k), k))
            if cross:
                tau, k = min(cross)
                z = self.propagator(key, tau) @ z
                t += tau
                above[k] = not above[k]
                slope = abs(self.matrix(key)[3 * k + VINT] @ z)
                rising = above[k]
                self.decisions[k].append((t, rising))
                t_on = t + self.delay_at(rising, slope, k)
                t_off = t_on - self.dead[rising]
                target = "high" if rising else "low"
                edge_due[k] = True
                events = [e for e in events if e[1] != k]
                events += [(max(t_off, t), k, "off", target), (max(t_on, t), k, "on", target)]
                events.sort()
                continue

            z, t = z_new, t_next
            if t == grid:
                n += 1
                if every and n % every == 0:
                    samples.append(self.output(z))
            while events and events[0][0] <= t:
                _, k, action, target = events.pop(0)
                if action == "off":
                    current = z[IL] if k == 0 else -z[IL]        # out of the node into the load
                    on = next(e[0] for e in events if e[1] == k and e[2] == "on")
                    modes[k], follow = self.dead_node(target, current, on - t)
                    events += [(t + delay, k, then, target) for delay, then in follow]
                    events.sort()
                elif action.startswith("diode"):
                    modes[k] = action
                elif edge_due[k]:
                    # the slew's crossing, or else the on edge
                    edges[k].append((t, target == "high"))
                    edge_due[k] = False
                if action == "on":
                    modes[k] = target
        return edges, np.asarray(samples)

    def crossing(self, key, z, dt, k):
        row = np.eye(SIZE)[3 * k + VINT]
        a = self.matrix(key)

        def level(tau):
            return row @ (transition(a, tau) @ z) - self.vcm

        # The twin polarity can sit exactly on its crossing when the step starts.
        start, end = level(0.0), level(dt)
        if start == 0.0 or (start > 0) == (end > 0):
            return 0.0
        return optimize.brentq(level, 0.0, dt, xtol=1e-13, rtol=1e-12)


def rises(edges):
    return np.array([t for t, up in edges if up])


def lock(rise_p, rise_n, periods=10):
    """gap, phase (both in % of the P period) and locked over the final periods."""
    if len(rise_p) <= periods or len(rise_n) <= periods:
        return float("nan"), float("nan"), 0.0
    rp, rn = np.asarray(rise_p)[-(periods + 1):], np.asarray(rise_n)[-(periods + 1):]
    tp = (rp[-1] - rp[0]) / periods
    tn = (rn[-1] - rn[0]) / periods
    pairs = np.array([np.min(np.abs(np.asarray(rise_n) - edge)) for edge in rp])
    phase = float(np.mean(np.minimum(pairs, tp - pairs)) / tp * 100)
    gap = abs(tp - tn) / tp * 100
    return gap, phase, 1.0 if gap < 0.5 and phase < 5.0 else 0.0


def frequency(rise, periods=10):
    rise = np.asarray(rise)
    if len(rise) <= periods:
        return float("nan")
    return periods / (rise[-1] - rise[-(periods + 1)])


def aes17(samples, rate):
    sos = signal.ellip(10, 0.05, 100, 20e3, output="sos", fs=rate)
    return signal.sosfilt(sos, samples)


def thd(samples, rate, tone, periods, filtered=True):
    """THD (ratio, not %) from the final whole tone periods, at the exact harmonic bins up to 20 kHz."""
    per = rate / tone
    if abs(per - round(per)) > 1e-9:
        raise ValueError("the sample rate must hold a whole number of samples a tone period")
    count = int(round(per)) * periods
    if count > len(samples):
        raise ValueError("fewer samples than the tone periods asked for")
    y = np.asarray(samples[-count:], float)

    # The elliptic filter rings for milliseconds after a start: it is run over repeats of the
    # window, which is whole tone periods, and the last repeat is its steady state.
    if filtered:
        y = aes17(np.tile(y, 4), rate)[-count:]
    t = np.arange(count) / rate
    bins = [abs(np.sum(y * np.exp(-2j * math.pi * h * tone * t))) * 2 / count
            for h in range(1, int(20e3 // tone) + 1)]
    return math.sqrt(sum(b * b for b in bins[1:])) / bins[0]


def a_weight(f):
    f2 = np.asarray(f, float) ** 2
    ra = 12194.0 ** 2 * f2 ** 2 / ((f2 + 20.6 ** 2) * np.sqrt((f2 + 107.7 ** 2) * (f2 + 737.9 ** 2))
                                    * (f2 + 12194.0 ** 2))
    return ra * 10 ** (2.0 / 20)


def noise_gains(p):
    """Closed-loop gains from each source of one polarity to the differential output."""
    rin, ra, rb, rk = p["rin_ohm"], p["rfb_a_ohm"], p["rfb_b_ohm"], p["rk_half_ohm"]
    rt = ra + rb + ra * rb / rk
    return {"integrator": 1 + ra / rk + rt / rin, "rin": rt / rin, "rfba": 1.0,
            "rfbb": 1 + ra / rk, "rkhalf": ra / rk}


def noise(p):
    """A-weighted output noise, 20 Hz to 20 kHz, differential, both polarities: a .noise estimate.
    Gives the total and each source's share."""
    f = np.geomspace(20.0, 20e3, 2000)
    weight = a_weight(f) ** 2
    amp = np.exp(np.interp(np.log(f), np.log(p["noise_hz"]), np.log(p["noise_v_rthz"])))
    gains = noise_gains(p)
    kt4 = 4 * BOLTZMANN * (p["temp_c"] + 273.15)
    resistors = {"rin": p["rin_ohm"], "rfba": p["rfb_a_ohm"], "rfbb": p["rfb_b_ohm"],
                 "rkhalf": p["rk_half_ohm"]}

    # each source once in each polarity, all uncorrelated
    density = {"integrator": 2 * (gains["integrator"] * amp) ** 2}
    for name, r in resistors.items():
        density[name] = 2 * kt4 * r * gains[name] ** 2 * np.ones_like(f)
    parts = {name: math.sqrt(np.trapezoid(psd * weight, f)) for name, psd in density.items()}
    total = math.sqrt(sum(value ** 2 for value in parts.values()))
    return total, parts


def idle_fsw(p, code=None, stop=250e-6):
    edges, _ = Driver(p, code).run(stop)
    return frequency(rises(edges[0]))


def cal_limit(path=CAL_CTRL):
    """LIMIT of the calibration logic, read from its source each time."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParamsError(f"cannot read the calibration logic {path}: {error.strerror}") from None
    match = re.search(r"\bparameter\s+int\s+LIMIT\s*=\s*(\d+)", text)
    if not match:
        raise ParamsError(f"{path} gives no LIMIT parameter")
    return int(match.group(1))


def calibrated_code(p, limit):
    """The code the calibration logic ends at: a binary search from the MSB that keeps each bit
    while the clock cycles in four periods at the trial code are at most LIMIT."""
    code = 0
    for bit in (8, 4, 2, 1):
        fsw = idle_fsw(p, code | bit)
        if not math.isfinite(fsw):
            raise ValueError(f"the model does not switch at code {code | bit}")
        if 4 * CLOCK_HZ / fsw <= limit:
            code |= bit
    return code


def sampling(step, tone):
    """Steps between THD samples and the rate they give, with whole samples in a tone period."""
    every = max(1, math.floor(1 / (SAMPLE_HZ * step) + 1e-9))
    rate = 1 / (every * step)
    if rate < MIN_SAMPLE_HZ:
        raise ValueError(f"a {step * 1e9:g} ns step samples at {rate / 1e3:.4g} kHz, "
                         f"below the {MIN_SAMPLE_HZ / 1e3:g} kHz the anti-alias filter needs")
    per = rate / tone
    if abs(per - round(per)) > 1e-6 * per:
        raise ValueError(f"a {step * 1e9:g} ns step samples at {rate / 1e6:.6g} MHz, which holds "
                         f"no whole number of samples in a period of {tone:g} Hz")
    return every, rate


def thd_sampling(index, tone, periods, step):
    """Checks a THD run's arguments; gives the steps between samples and the sample rate."""
    if not 0 < index <= 1:
        raise ValueError(f"index {index:g} is outside 0 to 1 of full scale")
    if not 20 <= tone <= 10e3:
        raise ValueError(f"a tone of {tone:g} Hz is outside 20 Hz to 10 kHz, "
                         "where its second harmonic is below 20 kHz")
    if periods < 1:
        raise ValueError("THD needs at least one tone period")
    return sampling(step, tone)


def thd_run(p, code=None, index=0.5, tone=1000.0, periods=4, settle=0.5e-3, step=STEP):
    every, rate = thd_sampling(index, tone, periods, step)
    driver = Driver(p, code, amplitude=index * FULL_SCALE, tone=tone, step=step)
    _, samples = driver.run(settle + periods / tone, every=every)
    return thd(samples, rate, tone, periods)


def lock_point(p, code, mismatch, stop=300e-6):
    """Free-running fsw difference (% of P) and the coupled gap, phase, locked, for a Cfb mismatch."""
    free, _ = Driver(p, code, cfb_scale_n=1 + mismatch, coupled=False).run(stop / 2)
    fp, fn = frequency(rises(free[0])), frequency(rises(free[1]))
    edges, _ = Driver(p, code, cfb_scale_n=1 + mismatch).run(stop, antiphase=True)
    gap, phase, locked = lock(rises(edges[0]), rises(edges[1]))
    return (fp - fn) / fp * 100, gap, phase, locked


def lock_range(p, code=None, steps=(0.0, 0.01, 0.02, 0.03, 0.04, 0.06, 0.08, 0.1, 0.15, 0.2), refine=4):
    """Largest free-running fsw difference (%) that the coupling holds locked, and the table."""
    table = []
    locked_at, unlocked_at = None, None

    def trial(mismatch):
        nonlocal locked_at, unlocked_at
        row = (mismatch, *lock_point(p, code, mismatch))
        table.append(row)
        if row[4]:
            locked_at = row
        else:
            unlocked_at = row
        return row[4]

    for mismatch in steps:
        if not trial(mismatch):
            break
    if locked_at is None:
        return 0.0, table
    for _ in range(refine if unlocked_at else 0):
        trial((locked_at[0] + unlocked_at[0]) / 2)
    table.sort()
    return abs(locked_at[1]), table


def show(name, value):
    print(f"{name} = {value:.6g}")


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"error: {message}\n")


def main(argv=None):
    parser = Parser(description="PSSO driver model of errors and noise")
    parser.add_argument("--params", default=str(PARAMS / "tt.json"), help="corner parameter file")
    parser.add_argument("--code", type=int, help="bank code (default: the file's)")
    parser.add_argument("--cal", action="store_true", help="the code that the calibration logic chooses")
    parser.add_argument("--index", type=float, default=0.5, help="tone amplitude, of full scale")
    parser.add_argument("--tone", type=float, default=1000.0, help="Hz")
    parser.add_argument("--periods", type=int, default=4)
    parser.add_argument("--step-ns", type=float, default=STEP * 1e9, help="time step of the run")
    parser.add_argument("--fsw", action="store_true", help="idle switching frequency")
    parser.add_argument("--thd", action="store_true", help="THD of the load voltage, AES17 20 kHz")
    parser.add_argument("--noise", action="store_true", help="A-weighted output noise, a .noise estimate")
    parser.add_argument("--lock", action="store_true", help="lock range against P-N mismatch")
    args = parser.parse_args(argv)
    if args.code is not None and not 0 <= args.code <= 15:
        parser.error("code must be 0 to 15")
    if args.code is not None and args.cal:
        parser.error("--code and --cal exclude each other")
    chosen = [args.fsw, args.thd, args.noise, args.lock]
    if not any(chosen):
        args.thd = args.noise = True

    try:
        p = load_params(args.params)
        step = args.step_ns * 1e-9
        if args.thd:
            thd_sampling(args.index, args.tone, args.periods, step)
        if args.cal:
            code = calibrated_code(p, cal_limit())
        else:
            code = p["code"] if args.code is None else args.code
        print(f"model at {p['corner']}, code {code}")

        if args.fsw:
            show("fsw_khz", idle_fsw(p, code) * 1e-3)
        if args.thd:
            show("thd_pct", thd_run(p, code, args.index, args.tone, args.periods, step=step) * 100)
        if args.noise:
            total, parts = noise(p)
            print("noise: A-weighted, 20 Hz to 20 kHz, differential, a .noise estimate")
            show("noise_uv", total * 1e6)
            for name, value in parts.items():
                show(f"noise_{name}_uv", value * 1e6)
        if args.lock:
            edge, table = lock_range(p, code)
            print("lock: cfb mismatch %, free-running fsw difference %, gap %, phase %, locked")
            for mismatch, diff, gap, phase, locked in table:
                print(f"  {mismatch * 100:6.2f} {diff:8.3f} {gap:8.4f} {phase:8.3f} {locked:.0f}")
            show("lock_range_pct", edge)
    except (ParamsError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
