"""Unit tests of the single-symbol response (benches/lanemeas/pulseresp.py): known
pulses on a held level with a periodic ripple and a slow drift, the cursors and the
peak-distortion eye, the held-run baseline, and the failures on missing or garbled
input."""
import numpy as np
import pytest

from lanemeas import pulseresp

UI = 250e-12
T_CE = 20e-9            # the causal window ends here
T_PK = 23e-9            # the known pulse's peak


def tri_pulse(t, amp, t_pk=T_PK, half=UI):
    """A triangle of height amp at t_pk, half-width half: cursors amp at 0, 0 at +-1 UI."""
    return amp * np.clip(1 - np.abs(t - t_pk) / half, 0, None)


def wave(amp=0.05, post=0.0, drift=0.0, a_step=6):
    t = np.arange(0, 30e-9, 2e-12)
    held = -0.19 + 0.003 * np.sin(2 * np.pi * t / 1e-9) + drift * (t - T_CE)
    y = tri_pulse(t, amp) + tri_pulse(t, post, T_PK + UI)
    return t, held, held + a_step * y


@pytest.mark.parametrize("amp,post", [(0.05, 0.01), (0.02, -0.008)])
def test_cursors_known_answer(amp, post):
    t, held, v = wave(amp, post)
    ts, y = pulseresp.response(t, v, T_CE, 1e-9, 6)
    c = pulseresp.cursors(ts, y, T_CE, UI)
    assert c["t_peak"] == pytest.approx(T_PK, abs=2e-12)
    assert c["main"] == pytest.approx(amp, rel=1e-3)
    assert c["post"][0] == pytest.approx(post, rel=1e-3, abs=1e-6)
    assert c["pre"][0] == pytest.approx(0.0, abs=1e-6)


def test_a_negative_step_gives_the_same_pulse():
    t, held, v = wave(0.05, 0.01, a_step=-6)
    ts, y = pulseresp.response(t, v, T_CE, 1e-9, -6)
    assert pulseresp.cursors(ts, y, T_CE, UI)["main"] == pytest.approx(0.05, rel=1e-3)


def test_held_run_takes_out_a_drift_the_periodic_baseline_keeps():
    t, held, v = wave(0.05, 0.0, drift=2e5)          # 0.2 mV/ns creep of the held level
    ts, y = pulseresp.response(t, v, T_CE, 1e-9, 6, ref=(t, held))
    c = pulseresp.cursors(ts, y, T_CE, UI, n_post=8)
    assert c["main"] == pytest.approx(0.05, rel=1e-6)
    assert abs(c["post"][7]) < 1e-9
    ts2, y2 = pulseresp.response(t, v, T_CE, 1e-9, 6)
    assert abs(pulseresp.cursors(ts2, y2, T_CE, UI, n_post=8)["post"][7]) > 1e-4


def test_held_run_that_differs_early_fails():
    t, held, v = wave()
    other = held + 0.01 * (t > T_CE - 2e-9)            # not the same run before the symbol
    with pytest.raises(pulseresp.PulseError, match="differ"):
        pulseresp.response(t, v, T_CE, 1e-9, 6, ref=(t, other))


def test_pd_eye_known_answer_and_best_phase():
    t, held, v = wave(0.05, 0.01)
    ts, y = pulseresp.response(t, v, T_CE, 1e-9, 6)
    e, off, cur, main = pulseresp.pd_eye(ts, y, T_CE, UI)
    # at the peak: 2 x 0.05 - 6 x 0.01; any other phase is worse for a triangle
    assert e == pytest.approx(0.1 - 0.06, abs=1e-4)
    assert off == pytest.approx(0.0, abs=1e-15)
    assert cur[main] == pytest.approx(0.05, rel=1e-3)


def test_peak_distortion_eye_picks_the_larger_main():
    # unequal values both orders: the main index matters
    assert pulseresp.peak_distortion_eye([0.3, 1.0], 1) == pytest.approx(0.2)
    assert pulseresp.peak_distortion_eye([1.0, 0.3], 0) == pytest.approx(0.2)
    assert pulseresp.peak_distortion_eye([1.0, 0.3], 1) == pytest.approx(0.6 - 6.0)


@pytest.mark.parametrize("case", ["nan", "short", "order", "zero_step", "no_window", "peak_early"])
def test_garbled_input_fails(case):
    t, held, v = wave()
    kw = dict(t_causal_end=T_CE, period=1e-9, a_step=6)
    if case == "nan":
        v = v.copy()
        v[100] = np.nan
    elif case == "short":
        t, v = t[:3], v[:3]
    elif case == "order":
        t = t[::-1].copy()
    elif case == "zero_step":
        kw["a_step"] = 0
    elif case == "no_window":
        kw["t_causal_end"] = 2e-9                       # 4 periods before it: before the wave
    elif case == "peak_early":
        v = held + 6 * tri_pulse(t, 0.05, T_CE - 0.5e-9)
        ts, y = pulseresp.response(t, v, **kw)
        with pytest.raises(pulseresp.PulseError):
            pulseresp.cursors(ts, y, T_CE, UI)
        return
    with pytest.raises(pulseresp.PulseError):
        pulseresp.response(t, v, **kw)


def test_bench_pulse_needs_its_codes_and_runs_outside_signoff(tmp_path, monkeypatch):
    import lane
    import spicerun

    class A:
        dcc, post, channel, reuse_wave, params, timeout = None, 15, "12db", False, None, 60

    run = lane.Run("tt_1v80_25C", 1.8, "h", "n", str(tmp_path), False)
    with pytest.raises(SystemExit, match="needs --dcc and --post"):
        lane.pulse_bench(run, A(), None)
    A.dcc = 13
    under = lane.Run("tt_1v80_25C", 1.8, "h", "n", str(tmp_path), True)
    with pytest.raises(SystemExit, match="outside signoff"):
        lane.pulse_bench(under, A(), None)

    # an earlier run's wave asked for but missing: the bench simulates, and a
    # simulation that fails stops it (nothing is measured from no wave)
    def fail(*a, **k):
        raise spicerun.SpiceError("no ngspice here")
    monkeypatch.setattr(spicerun, "run", fail)
    A.reuse_wave = True
    with pytest.raises(SystemExit, match="no ngspice here"):
        lane.pulse_bench(run, A(), str(tmp_path / "ch.sp"))
