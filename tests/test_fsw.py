import math
import subprocess

import numpy as np
import pytest

from backphasedriver import fsw

VDD = 3.3


def square(t, f, duty, delay=0.0):
    """A rail-to-rail square wave with 1 ns linear edges."""
    phase = ((t - delay) * f) % 1.0
    return np.where(phase < duty, VDD, 0.0)


def vectors(fp, fn, delay_n=0.0, duty=0.5, offset=0.0, n=400000, stop=100e-6):
    t = np.linspace(0, stop, n)
    vp, vn = square(t, fp, duty), square(t, fn, duty, delay_n)
    return {"time": t, "v(outp)": vp + offset, "v(outn)": vn, "v(vdd)": np.full_like(t, VDD)}


def test_frequency_duty_and_lock():
    out = fsw.figures(vectors(300e3, 300e3, delay_n=33e-9), vdd=VDD)
    assert out["fsw_khz"] == pytest.approx(300.0, rel=1e-3)
    assert out["duty_pct"] == pytest.approx(50.0, abs=0.2)
    assert out["gap_pct"] < 0.05
    assert out["phase_pct"] == pytest.approx(33e-9 * 300e3 * 100, abs=0.1)
    assert out["locked"] == 1.0


@pytest.mark.parametrize("fp, fn", [(300e3, 303e3), (303e3, 300e3)])
def test_gap_between_polarities_either_side_faster(fp, fn):
    out = fsw.figures(vectors(fp, fn), vdd=VDD)
    assert out["gap_pct"] == pytest.approx(1.0, rel=0.05)
    assert out["locked"] == 0.0


def test_anti_phase_is_not_locked():
    out = fsw.figures(vectors(300e3, 300e3, delay_n=0.5 / 300e3), vdd=VDD)
    assert out["phase_pct"] == pytest.approx(50.0, abs=0.2)
    assert out["locked"] == 0.0


def test_offset_over_whole_periods():
    out = fsw.figures(vectors(300e3, 300e3, duty=0.5, offset=0.012), vdd=VDD)
    assert out["offset_mv"] == pytest.approx(12.0, abs=0.3)


def loaded(across, current):
    v = vectors(300e3, 300e3)
    t = v["time"]
    v["i(vvdd)"] = np.full_like(t, -current)       # out of the supply's + terminal
    v["v(la)"], v["v(lb)"] = np.full_like(t, across), np.zeros_like(t)
    return v


def test_power_efficiency_and_current():
    out = fsw.figures(loaded(1.6, 30e-3), vdd=VDD)           # 80 mW in 32 ohm
    assert out["idle_ma"] == pytest.approx(30.0, rel=1e-6)
    assert out["pin_mw"] == pytest.approx(99.0, rel=1e-6)
    assert out["pout_mw"] == pytest.approx(80.0, rel=1e-6)
    assert out["efficiency_pct"] == pytest.approx(80.0 / 99.0 * 100, rel=1e-6)


@pytest.mark.parametrize("across", [0.0, 0.012, -0.15])
def test_no_efficiency_at_idle(across):
    out = fsw.figures(loaded(across, 0.5e-3), vdd=VDD)
    assert out["idle_ma"] == pytest.approx(0.5, rel=1e-6)
    assert "efficiency_pct" not in out


def test_efficiency_from_the_smallest_index():
    out = fsw.figures(loaded(-fsw.INDEX_MIN * VDD * 1.01, 5e-3), vdd=VDD)
    assert out["efficiency_pct"] > 0


def test_idle_run_prints_no_efficiency(capsys):
    fsw.show(fsw.figures(loaded(0.0, 0.5e-3), vdd=VDD))
    printed = capsys.readouterr().out
    assert "idle_ma = 0.5" in printed and "efficiency" not in printed


@pytest.mark.parametrize("high, low", [("p", "n"), ("n", "p")])
def test_device_voltage_stress_takes_the_worse_leg(high, low):
    v = vectors(300e3, 300e3)
    t = v["time"]
    for side in "pn":
        v[f"v(gp{side})"] = np.where(v[f"v(out{side})"] > 1, 0.0, VDD)
        v[f"v(gn{side})"] = np.where(v[f"v(out{side})"] > 1, 0.0, VDD)
    spike = (t > 50e-6) & (t < 50.01e-6)                                        # 10 ns body-diode spike
    v[f"v(out{high})"] = np.where(spike, 4.0, v[f"v(out{high})"])
    v[f"v(out{low})"] = np.where(spike, 3.8, v[f"v(out{low})"])
    out = fsw.figures(v, vdd=VDD)
    assert out["vmax_v"] == pytest.approx(4.0, abs=1e-6)
    assert out["tover_ns"] == pytest.approx(10.0, abs=0.5)


def with_done(t_done, stop=100e-6):
    v = vectors(300e3, 300e3, delay_n=33e-9, stop=stop)
    v["v(done)"] = np.where(v["time"] > t_done, 1.2, 0.0)
    return v


def test_idle_window_opens_after_done_and_settling():
    v = with_done(40e-6, stop=120e-6)
    slow = v["time"] < 60e-6                    # the last trial runs slower, under HOLD
    v["v(outp)"] = np.where(slow, square(v["time"], 250e3, 0.5), v["v(outp)"])
    v["v(outn)"] = np.where(slow, square(v["time"], 250e3, 0.5), v["v(outn)"])
    out = fsw.figures(v, vdd=VDD, settle=25e-6)
    assert out["done_us"] == pytest.approx(40.0, abs=0.01)
    assert out["fsw_khz"] == pytest.approx(300.0, rel=1e-3)
    assert out["locked"] == 1.0


def test_too_few_periods_after_done_fail():
    out = fsw.figures(with_done(80e-6), vdd=VDD, settle=10e-6)
    assert out["locked"] == 0.0
    assert math.isnan(out["fsw_khz"])


def test_done_that_never_rises_fails():
    v = with_done(1.0)
    v["i(vvdd)"] = np.full_like(v["time"], -1e-3)
    out = fsw.figures(v, vdd=VDD, settle=10e-6)
    assert math.isnan(out["done_us"]) and math.isnan(out["fsw_khz"]) and math.isnan(out["idle_ma"])
    assert out["locked"] == 0.0


def test_settling_needs_done_in_the_raw_file():
    with pytest.raises(ValueError):
        fsw.figures(vectors(300e3, 300e3), vdd=VDD, settle=10e-6)


def test_differential_dc_under_hold():
    v = vectors(300e3, 300e3)
    t = v["time"]
    v["hold"] = np.where((t > 10e-6) & (t < 60e-6), 1.2, 0.0)
    v["v(outp)"] = v["v(outp)"] + np.where(v["hold"] > 0, 0.05, 0.0)
    out = fsw.figures(v, vdd=VDD)
    assert out["hold_dc_mv"] == pytest.approx(50.0, abs=0.5)


def test_no_oscillation_fails_loudly():
    t = np.linspace(0, 100e-6, 1000)
    v = {"time": t, "v(outp)": np.zeros_like(t), "v(outn)": np.zeros_like(t), "v(vdd)": np.full_like(t, VDD)}
    out = fsw.figures(v, vdd=VDD)
    assert out["locked"] == 0.0
    assert math.isnan(out["fsw_khz"]) and math.isnan(out["gap_pct"])


def test_reads_ngspice_binary_raw(tmp_path):
    deck = tmp_path / "sq.sp"
    deck.write_text("* square\nVvdd vdd 0 3.3\nVp outp 0 pulse(0 3.3 0 1n 1n 1.6657u 3.3333u)\n"
                    "Vn outn 0 pulse(0 3.3 0 1n 1n 1.6657u 3.3333u)\nR1 outp outn 1k\n"
                    ".control\ntran 2n 50u\nwrite sq.raw v(outp) v(outn) v(vdd)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "sq.sp"], cwd=tmp_path, check=True, capture_output=True)
    out = fsw.figures(fsw.read(tmp_path / "sq.raw"))
    assert out["fsw_khz"] == pytest.approx(300.0, rel=1e-3)
    assert out["phase_pct"] < 0.1


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        fsw.main([str(tmp_path / "absent.raw")])


def test_garbled_raw_file_fails(tmp_path):
    raw = tmp_path / "cut.raw"
    raw.write_bytes(b"Title: cut\nDate: x\nPlotname: Transient Analysis\nFlags: real\n"
                    b"No. Variables: 2\nNo. Points: 100\nVariables:\n\t0\ttime\ttime\n"
                    b"\t1\tv(outp)\tvoltage\nBinary:\n\x01\x02\x03")
    with pytest.raises(Exception):
        fsw.main([str(raw)])


def test_raw_file_without_outputs_fails(tmp_path):
    deck = tmp_path / "flat.sp"
    deck.write_text("* flat\nVvdd vdd 0 3.3\nR1 vdd 0 1k\n"
                    ".control\ntran 10n 1u\nwrite flat.raw v(vdd)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "flat.sp"], cwd=tmp_path, check=True, capture_output=True)
    with pytest.raises(KeyError):
        fsw.main([str(tmp_path / "flat.raw")])
