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
