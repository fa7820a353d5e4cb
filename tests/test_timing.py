"""The retimer setup / hold measurement on waveforms with known answers."""
import numpy as np
import pytest

from lanemeas import timing

T = 1e-9


def square(t, t_first_rise, period, duty=0.5, v=1.8, edge=20e-12):
    """A clock: rises at t_first_rise + k period, high duty * period."""
    ph = np.mod(t - t_first_rise, period)
    hi = duty * period
    y = np.where(ph < hi, v, 0.0)
    return y


def data_steps(t, times, v=1.8):
    """Data that toggles at each of the given times, starting low."""
    y = np.zeros_like(t)
    for x in times:
        y = np.where(t >= x, v - y, y)
    return y


def grid():
    return np.arange(0, 10e-9, 1e-12)


def test_known_margins():
    t = grid()
    ck = square(t, 0.5e-9, T)
    # data changes 200 ps before each clock edge from 2.5 ns on: setup 200 ps,
    # hold 800 ps (the next change is a period later)
    d = data_steps(t, [k * T + 0.3e-9 for k in range(2, 9)])
    s, h, n = timing.setup_hold(t, d, ck, 0.9, 2e-9, 8.6e-9, T)
    assert s == pytest.approx(200e-12, abs=2e-12)
    assert h == pytest.approx(800e-12, abs=2e-12)
    assert n == 7


def test_picks_the_worst_edge_in_either_order():
    t = grid()
    ck = square(t, 0.5e-9, T)
    for first, second in ((150e-12, 300e-12), (300e-12, 150e-12)):
        d = data_steps(t, [3.5e-9 - first, 5.5e-9 - second])
        s, h, _ = timing.setup_hold(t, d, ck, 0.9, 3e-9, 6e-9, T)
        assert s == pytest.approx(150e-12, abs=2e-12)


def test_hold_is_after_the_edge_not_before():
    t = grid()
    ck = square(t, 0.5e-9, T)
    d = data_steps(t, [3.5e-9 + 100e-12])       # 100 ps after the edge at 3.5 ns
    s, h, _ = timing.setup_hold(t, d, ck, 0.9, 3.2e-9, 4.8e-9, T)
    assert h == pytest.approx(100e-12, abs=2e-12)
    assert s == pytest.approx(900e-12, abs=2e-12)   # before the edge at 4.5 ns


def test_steady_data_and_garbled_input_fail():
    t = grid()
    ck = square(t, 0.5e-9, T)
    with pytest.raises(timing.TimingError):
        timing.setup_hold(t, np.zeros_like(t), ck, 0.9, 2e-9, 8e-9, T)
    with pytest.raises(timing.TimingError):
        timing.setup_hold(t, ck, np.zeros_like(t), 0.9, 2e-9, 8e-9, T)
    bad = ck.copy()
    bad[100] = np.nan
    with pytest.raises(timing.TimingError):
        timing.setup_hold(t, bad, ck, 0.9, 2e-9, 8e-9, T)
    with pytest.raises(timing.TimingError):
        timing.setup_hold(t[:-1], ck, ck, 0.9, 2e-9, 8e-9, T)


# ---- slot_skew: the four symbol slots set by the 25 % pulses

VDD = 1.8


def ramp_pulses(t, widths_ps, overlaps_ps, t0=2e-9, edge=30e-12, period=T, jitter=None):
    """Four 25 % pulses with linear edges whose handovers (midpoint of p_(k+1)
    rising and p_k falling at vdd/2) make slots of widths_ps: slot k (pulse pk's)
    ends at handover k. Handover k overlaps by overlaps_ps[k]; jitter(n, k) adds
    a shift to handover k of period n."""
    assert abs(sum(widths_ps) - 1000) < 1e-9
    h = np.cumsum(widths_ps) * 1e-12   # end of slot k, from t0
    waves = [np.zeros_like(t) for _ in range(4)]
    n_per = int((t[-1] - t0) / period) + 2
    for n in range(-1, n_per):
        for k in range(4):
            def hand(j):
                m, jj = divmod(j, 4)
                x = t0 + (n + m) * period + h[jj]
                return x + (jitter(n + m, jj) if jitter else 0.0)
            # pk rises at handover k-1 minus half its overlap, falls at handover k plus half
            tr = hand(k - 1) - overlaps_ps[(k - 1) % 4] * 0.5e-12
            tf = hand(k) + overlaps_ps[k] * 0.5e-12
            up = np.clip((t - (tr - edge / 2)) / edge, 0, 1)
            dn = np.clip(((tf + edge / 2) - t) / edge, 0, 1)
            waves[k] = np.maximum(waves[k], VDD * np.minimum(up, dn))
    return waves


def tgrid(step=1e-12, end=40e-9):
    return np.arange(0, end, step)


def test_slots_of_known_widths_are_recovered():
    t = tgrid()
    widths = [246.0, 252.0, 249.0, 253.0]
    p = ramp_pulses(t, widths, [30, 10, 45, 20])
    sk, w = timing.slot_skew(t, *p, VDD, 8e-9, 36e-9, T)
    assert w == pytest.approx(widths, abs=0.1)
    assert sk == pytest.approx(7.0, abs=0.1)


def test_the_handover_is_the_midpoint_not_one_edge():
    # equal slots, very unequal overlaps: the midpoints are even, the edges are not
    t = tgrid()
    p = ramp_pulses(t, [250.0] * 4, [0, 60, 10, 40])
    sk, w = timing.slot_skew(t, *p, VDD, 8e-9, 36e-9, T)
    assert sk == pytest.approx(0.0, abs=0.1)


def test_handover_times_are_averaged_over_the_window_and_across_the_wrap():
    t = tgrid(step=0.7e-12)
    widths = [251.0, 249.0, 255.0, 245.0]
    # handover 3 sits 0.2 ps before a multiple of 1 ns: its times wrap modulo 1 ns
    t0 = 3e-9 - 1000e-12 - 0.2e-12
    jit = lambda n, k: (3e-12 if n % 2 else -3e-12) * (1 + k)   # noqa: E731
    p = ramp_pulses(t, widths, [25, 25, 25, 25], t0=t0, jitter=jit)
    sk, w = timing.slot_skew(t, *p, VDD, 8e-9, 36e-9, T)
    assert w == pytest.approx(widths, abs=0.1)
    assert sk == pytest.approx(10.0, abs=0.1)


def test_unequal_slots_in_either_order():
    t = tgrid()
    for widths in ([240.0, 260.0, 250.0, 250.0], [250.0, 250.0, 260.0, 240.0]):
        sk, w = timing.slot_skew(t, *ramp_pulses(t, widths, [20] * 4), VDD, 8e-9, 36e-9, T)
        assert sk == pytest.approx(20.0, abs=0.1)
        assert w == pytest.approx(widths, abs=0.1)


def test_a_swapped_pulse_order_fails():
    t = tgrid()
    p0, p1, p2, p3 = ramp_pulses(t, [250.0] * 4, [20] * 4)
    for order in ((p0, p2, p1, p3), (p3, p2, p1, p0), (p1, p0, p2, p3)):
        with pytest.raises(timing.TimingError):
            timing.slot_skew(t, *order, VDD, 8e-9, 36e-9, T)


def test_a_swapped_edge_fails():
    t = tgrid()
    p = ramp_pulses(t, [250.0] * 4, [20] * 4)
    p[2] = VDD - p[2]    # p2 inverted: its rising and falling crossings trade places
    with pytest.raises(timing.TimingError):
        timing.slot_skew(t, *p, VDD, 8e-9, 36e-9, T)


def test_a_pulse_a_slot_late_fails():
    t = tgrid()
    p = ramp_pulses(t, [250.0] * 4, [20] * 4)
    i = int(round(250e-12 / 1e-12))
    p[1] = np.concatenate([np.zeros(i), p[1][:-i]])
    with pytest.raises(timing.TimingError):
        timing.slot_skew(t, *p, VDD, 8e-9, 36e-9, T)


def test_missing_crossings_fail():
    t = tgrid()
    p = ramp_pulses(t, [250.0] * 4, [20] * 4)
    # a pulse held low throughout
    with pytest.raises(timing.TimingError):
        timing.slot_skew(t, p[0], np.zeros_like(t), p[2], p[3], VDD, 8e-9, 36e-9, T)
    # one pulse of p3 missing inside the window (p3 is high from about 20.73 to
    # 21.02 ns there)
    q = p[3].copy()
    q[(t > 20.6e-9) & (t < 21.1e-9)] = 0.0
    with pytest.raises(timing.TimingError):
        timing.slot_skew(t, p[0], p[1], p[2], q, VDD, 8e-9, 36e-9, T)
    # one rising edge of p3 100 ps late (cut off from its start)
    q = p[3].copy()
    q[(t > 20.6e-9) & (t < 20.85e-9)] = 0.0
    with pytest.raises(timing.TimingError):
        timing.slot_skew(t, p[0], p[1], p[2], q, VDD, 8e-9, 36e-9, T)
    # a window with fewer than two handovers
    with pytest.raises(timing.TimingError):
        timing.slot_skew(t, *p, VDD, 10e-9, 10.6e-9, T)
    # a window beyond the wave, or reaching past its end
    with pytest.raises(timing.TimingError):
        timing.slot_skew(t, *p, VDD, 50e-9, 60e-9, T)
    with pytest.raises(timing.TimingError):
        timing.slot_skew(t, *p, VDD, 30e-9, 45e-9, T)


def test_garbled_input_fails():
    t = tgrid()
    p = ramp_pulses(t, [250.0] * 4, [20] * 4)
    bad = p[1].copy()
    bad[5000] = np.nan
    with pytest.raises(timing.TimingError):
        timing.slot_skew(t, p[0], bad, p[2], p[3], VDD, 8e-9, 36e-9, T)
    with pytest.raises(timing.TimingError):
        timing.slot_skew(t, p[0], p[1][:-1], p[2], p[3], VDD, 8e-9, 36e-9, T)
    with pytest.raises(timing.TimingError):
        timing.slot_skew(t[::-1], *p, VDD, 8e-9, 36e-9, T)
    with pytest.raises(timing.TimingError):
        timing.slot_skew(t, *p, VDD, 36e-9, 8e-9, T)
    with pytest.raises(timing.TimingError):
        timing.slot_skew(t, *p, VDD, 8e-9, 36e-9, 0.0)
    with pytest.raises(timing.TimingError):
        timing.slot_skew(t, *p, 0.0, 8e-9, 36e-9, T)


def test_lane_prints_the_slot_skew_and_the_four_widths():
    import types
    import lane
    r = {"bits": 256, "errors": 0, "eye_height": 0.1, "eye_width_ui": 0.5,
         "energy_pj_per_bit": 1.0, "energy_farend_pj_per_bit": 0.5, "dd_up": 0,
         "setup_margin_ps": 1.0, "hold_margin_ps": 2.0, "mux_setup_ps": 3.0,
         "post_hold_ps": 4.0, "setup_worst": "sm0", "hold_worst": "sl0",
         "mux_setup_worst": "m0/p0", "post_hold_worst": "m3/p0",
         "slot_skew_ps": 7.0, "slot_widths_ps": [246.0, 252.0, 249.0, 253.0],
         "delay": 10, "phase": 100e-12, "heights": [0.1] * 3, "widths": [0.5] * 3,
         "means": [-0.3, -0.1, 0.1, 0.3]}
    out = lane.lane_lines(r, types.SimpleNamespace(standin=False), "tt_1v80_25C", 16, 12)
    assert "slot_skew_ps = 7.00" in out
    com = [x for x in out if x.startswith("# slot widths")]
    assert len(com) == 1 and com[0].endswith("p0 / p1 / p2 / p3: 246.00 / 252.00 / 249.00 / 253.00")


# ---- pulse_overlaps: falling p_k less rising p_(k+1), from the same handovers

def test_overlaps_of_known_unequal_values_are_recovered():
    t = tgrid()
    ov = timing.pulse_overlaps(t, *ramp_pulses(t, [246.0, 252.0, 249.0, 253.0],
                                               [30, 10, 45, 20]), VDD, 8e-9, 36e-9, T)
    assert ov == pytest.approx([30.0, 10.0, 45.0, 20.0], abs=0.1)


def test_a_gap_reads_negative_and_a_factor_of_two_shows():
    t = tgrid()
    ov = timing.pulse_overlaps(t, *ramp_pulses(t, [250.0] * 4, [-6, 12, 24, 48]),
                               VDD, 8e-9, 36e-9, T)
    assert ov == pytest.approx([-6.0, 12.0, 24.0, 48.0], abs=0.1)


def test_overlaps_do_not_depend_on_the_slot_widths():
    t = tgrid()
    a = timing.pulse_overlaps(t, *ramp_pulses(t, [250.0] * 4, [20] * 4), VDD, 8e-9, 36e-9, T)
    b = timing.pulse_overlaps(t, *ramp_pulses(t, [240.0, 260.0, 245.0, 255.0], [20] * 4),
                              VDD, 8e-9, 36e-9, T)
    assert a == pytest.approx([20.0] * 4, abs=0.1)
    assert b == pytest.approx([20.0] * 4, abs=0.1)


def test_overlaps_fail_on_swapped_or_missing_pulses():
    t = tgrid()
    p = ramp_pulses(t, [250.0] * 4, [20] * 4)
    with pytest.raises(timing.TimingError):
        timing.pulse_overlaps(t, p[1], p[0], p[2], p[3], VDD, 8e-9, 36e-9, T)
    with pytest.raises(timing.TimingError):
        timing.pulse_overlaps(t, p[0], np.zeros_like(t), p[2], p[3], VDD, 8e-9, 36e-9, T)
    with pytest.raises(timing.TimingError):
        timing.pulse_overlaps(t[:10], *[x[:10] for x in p], VDD, 8e-9, 36e-9, T)
