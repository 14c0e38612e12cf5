import argparse
import math
import sys

import numpy as np

RLOAD = 32.0
VRATED = 3.63   # the kit's 3.3 v hv rating plus 10 %

# efficiency is printed only with at least this modulation index across the load, since an idle
# load carries offset and ripple alone and their ratio to the supply power means nothing
INDEX_MIN = 0.05


def read(path):
    """{lower-case vector name: numpy array} of the first plot of a raw file."""
    from spicelib import RawRead
    raw = RawRead(str(path), dialect="ngspice", verbose=False)
    return {name.lower(): np.real(np.asarray(raw.get_trace(name).get_wave(0), dtype=complex)).astype(float)
            for name in raw.get_trace_names()}


def bare(vectors):
    """The same vectors under names without v(): v(outp) and outp are one vector."""
    return {(name[2:-1] if name.startswith("v(") and name.endswith(")") else name).lower(): value
            for name, value in vectors.items()}


def crossings(t, v, level, rising=True):
    """Times at which v crosses level, linearly interpolated, in the direction asked."""
    above = v > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def window_mean(t, y, t0, t1):
    """Time average of y from t0 to t1 (trapezoids on the simulator's own time points)."""
    keep = (t >= t0) & (t <= t1)
    tt, yy = np.concatenate(([t0], t[keep], [t1])), np.concatenate(([np.interp(t0, t, y)], y[keep], [np.interp(t1, t, y)]))
    return float(np.trapezoid(yy, tt) / (t1 - t0))


def done_time(vectors):
    """Time of DONE's first rising edge (half its final swing), or None where it never rises."""
    done = vectors["done"]
    top = float(np.max(done))
    if top <= 0.0:
        return None
    rises = crossings(vectors["time"], done, 0.5 * top)
    return float(rises[0]) if len(rises) else None


def figures(vectors, periods=10, after=0.0, vdd=None, settle=None):
    """The figures as a dict; edge figures are nan where there are too few edges."""
    vectors = bare(vectors)
    t = vectors["time"]
    if vdd is None:
        vdd = float(vectors["vdd"][-1]) if "vdd" in vectors else None
    if vdd is None:
        raise ValueError("the raw file has no v(vdd), and no --vdd was given")
    out = {}
    if settle is not None:
        if "done" not in vectors:
            raise ValueError("--settle-us needs v(done) in the raw file")
        t_done = done_time(vectors)
        out["done_us"] = t_done * 1e6 if t_done is not None else float("nan")
        after = max(after, t_done + settle) if t_done is not None else float(t[-1])
    vp, vn = vectors["outp"], vectors["outn"]
    keep = t >= min(after, float(t[-2]))
    rp = crossings(t[keep], vp[keep], vdd / 2)
    rn = crossings(t[keep], vn[keep], vdd / 2)
    fp = crossings(t[keep], vp[keep], vdd / 2, rising=False)
    switching = len(rp) > periods and len(rn) > periods
    nan = float("nan")
    if not switching:
        out.update(fsw_khz=nan, duty_pct=nan, gap_pct=nan, phase_pct=nan, locked=0.0, offset_mv=nan)
        t0, t1 = float(t[keep][0]), float(t[-1])
    else:
        rp, rn = rp[-(periods + 1):], rn[-(periods + 1):]
        t0, t1 = float(rp[0]), float(rp[-1])
        tp = (rp[-1] - rp[0]) / periods
        tn = (rn[-1] - rn[0]) / periods
        falls = fp[(fp > t0) & (fp <= t1)]
        highs = [f - r for r, f in zip(rp[:-1], [falls[(falls > r)][0] if np.any(falls > r) else nan for r in rp[:-1]])]
        pairs = np.array([np.min(np.abs(rn - edge)) for edge in rp])
        phase = float(np.mean(np.minimum(pairs, tp - pairs)) / tp * 100)
        gap = abs(tp - tn) / tp * 100
        out["fsw_khz"] = 1e-3 / tp
        out["duty_pct"] = float(np.nanmean(highs) / tp * 100)
        out["gap_pct"] = gap
        out["phase_pct"] = phase
        out["locked"] = 1.0 if gap < 0.5 and phase < 5.0 else 0.0
        a, b = (vectors["la"], vectors["lb"]) if "la" in vectors else (vp, vn)
        out["offset_mv"] = abs(window_mean(t, a - b, t0, t1)) * 1e3
    if "i(vvdd)" in vectors and not switching:
        out.update(pin_mw=float("nan"), idle_ma=float("nan"))
    elif "i(vvdd)" in vectors:
        # ngspice gives the current into a source's + terminal, so the supply delivers -i
        pin = window_mean(t, -vectors["i(vvdd)"] * vectors.get("vdd", vdd), t0, t1)
        if "i(vvcm)" in vectors and "vcm" in vectors:
            pin += max(0.0, window_mean(t, -vectors["i(vvcm)"] * vectors["vcm"], t0, t1))
        out["pin_mw"] = pin * 1e3
        out["idle_ma"] = pin / vdd * 1e3
        if "la" in vectors:
            # the 32 ohm alone, across la-lm where the bench saved the node between r and l
            across = vectors["la"] - vectors.get("lm", vectors["lb"])
            pout = window_mean(t, across ** 2 / RLOAD, t0, t1)
            out["pout_mw"] = pout * 1e3
            index = abs(window_mean(t, vectors["la"] - vectors["lb"], t0, t1)) / vdd
            if index >= INDEX_MIN:
                out["efficiency_pct"] = pout / pin * 100 if pin > 0 else nan
    if "hold" in vectors:
        # differential dc under hold, over whole periods from the fifth rising edge after hold
        # rises to the last one before it falls
        held = vectors["hold"] > 0.5 * np.max(vectors["hold"])
        if np.any(held):
            h0, h1 = t[np.argmax(held)], t[len(held) - 1 - np.argmax(held[::-1])]
            edges = crossings(t, vp, vdd / 2)
            edges = edges[(edges > h0) & (edges < h1)]
            out["hold_dc_mv"] = (abs(window_mean(t, vp - vn, edges[4], edges[-1])) * 1e3
                                 if len(edges) > 6 else nan)
    legs = [(f"gp{side}", f"gn{side}", f"out{side}") for side in "pn"]
    if all(name in vectors for leg in legs for name in leg):
        vs = vectors.get("vdd", np.full_like(t, vdd))
        stress = []
        for gp, gn, o in legs:
            g_p, g_n, v_o = vectors[gp], vectors[gn], vectors[o]
            stress += [np.abs(vs - v_o), np.abs(vs - g_p), np.abs(g_p - v_o),   # pmos vds, vgs, vgd
                       np.abs(v_o), np.abs(g_n), np.abs(g_n - v_o)]            # nmos vds, vgs, vgd
        worst = np.max(np.vstack(stress), axis=0)
        out["vmax_v"] = float(np.max(worst))
        over = worst > VRATED
        dt = np.diff(t, append=t[-1])
        out["tover_ns"] = float(np.sum(dt[over]) * 1e9)
    return out


def show(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if not math.isnan(value) else f"{name} = nan")


def main(argv=None):
    parser = argparse.ArgumentParser(description="edge-time figures of a backphasedriver run")
    parser.add_argument("raw")
    parser.add_argument("--periods", type=int, default=10)
    parser.add_argument("--after-us", type=float, default=0.0, help="ignore edges before this time")
    parser.add_argument("--settle-us", type=float,
                        help="judge only edges this long after DONE rises (needs v(done))")
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)
    settle = args.settle_us * 1e-6 if args.settle_us is not None else None
    values = figures(read(args.raw), args.periods, args.after_us * 1e-6, args.vdd, settle)
    show(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
