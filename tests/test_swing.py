"""benches/lanemeas/swing.py: swing and 20-80 % edge times of a two-level
signal. Known answers on trapezoids written here, unequal rise and fall in
both orders, and inputs that must fail."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))

from lanemeas import swing as sw  # noqa: E402


def trapezoid(lo, hi, t_rise, t_fall, dt=1e-12):
    """lo for 1 ns, a linear rise of t_rise (0-100 %), hi for 1 ns, a linear fall
    of t_fall, lo for 1 ns."""
    pts = [(0, lo), (1e-9, lo), (1e-9 + t_rise, hi), (2e-9 + t_rise, hi),
           (2e-9 + t_rise + t_fall, lo), (3e-9 + t_rise + t_fall, lo)]
    t = np.arange(0, pts[-1][0], dt)
    v = np.interp(t, [p[0] for p in pts], [p[1] for p in pts])
    return t, v


def test_known_swing_and_edges():
    t, v = trapezoid(-0.3, 0.3, 100e-12, 50e-12)
    s, edges = sw.swing_and_edges(t, v)
    assert s == pytest.approx(0.6, abs=1e-9)
    rise, fall = sw.mean_edges(edges)
    # 20-80 % of a linear edge is 60 % of its 0-100 % time
    assert rise == pytest.approx(60e-12, abs=0.5e-12)
    assert fall == pytest.approx(30e-12, abs=0.5e-12)
    assert [k for _, _, k in edges] == ["rise", "fall"]


def test_unequal_edges_in_the_other_order():
    t, v = trapezoid(-0.3, 0.3, 50e-12, 100e-12)
    rise, fall = sw.mean_edges(sw.swing_and_edges(t, v)[1])
    assert rise == pytest.approx(30e-12, abs=0.5e-12)
    assert fall == pytest.approx(60e-12, abs=0.5e-12)


def test_inverted_signal_swaps_rise_and_fall():
    t, v = trapezoid(-0.3, 0.3, 100e-12, 50e-12)
    s, edges = sw.swing_and_edges(t, -v)
    rise, fall = sw.mean_edges(edges)
    assert s == pytest.approx(0.6, abs=1e-9)
    assert fall == pytest.approx(60e-12, abs=0.5e-12)
    assert rise == pytest.approx(30e-12, abs=0.5e-12)


def test_offset_and_scale():
    t, v = trapezoid(1.2, 1.8, 80e-12, 80e-12)
    s, edges = sw.swing_and_edges(t, v)
    assert s == pytest.approx(0.6, abs=1e-9)
    assert sw.mean_edges(edges)[0] == pytest.approx(48e-12, abs=0.5e-12)
    s2, _ = sw.swing_and_edges(t, 2 * v)
    assert s2 == pytest.approx(1.2, abs=1e-9)


@pytest.mark.parametrize("t, v, why", [
    ([], [], "3 samples"),
    ([0, 1, 2], [0, 1], "equal"),
    ([0, 2, 1, 3], [0, 1, 0, 1], "increasing"),
    ([0, 1, 2, 3], [0, np.nan, 0, 1], "finite"),
    ([0, 1, 2, 3], [0.1, 0.1, 0.1, 0.1], "one level"),
])
def test_bad_input_fails(t, v, why):
    with pytest.raises(sw.SwingError, match=why):
        sw.swing_and_edges(np.array(t, dtype=float), np.array(v, dtype=float))


def test_edge_cut_by_the_start_is_not_counted():
    # the record starts halfway up a rise (above its 20 % point): only the
    # complete fall that follows is counted
    t = np.arange(0, 101) * 1e-12
    v = np.concatenate([[0.0], np.full(50, 0.3), np.full(50, -0.3)])
    s, edges = sw.swing_and_edges(t, v)
    assert s == pytest.approx(0.6)
    assert [k for _, _, k in edges] == ["fall"]
