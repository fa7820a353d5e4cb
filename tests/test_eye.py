"""The far-end slicer, eye and compare on signals with known answers."""
import numpy as np
import pytest

from lanemeas import eye, pam4, prbs

UI = 250e-12


def synth(levels, scale=0.1, offsets=(0, 0, 0, 0), delay=3, rise=50e-12,
          pts=25, t_start=0.0):
    """A PAM4 waveform: level L of symbol m held from (m+delay)*UI, with a
    linear edge of 'rise', plus a per-level offset (which closes eyes unevenly)."""
    lv = {L: scale * L + offsets[i] for i, L in enumerate(eye.LEVELS)}
    n = len(levels) + delay + 2
    t = t_start + np.arange(n * pts) * UI / pts
    v = np.zeros_like(t)
    seq = [levels[0]] * delay + list(levels) + [levels[-1]] * 2
    for m in range(n):
        a = lv[seq[m - 1]] if m > 0 else lv[seq[0]]
        b = lv[seq[m]]
        sl = slice(m * pts, (m + 1) * pts)
        tt = t[sl] - t_start - m * UI
        v[sl] = a + (b - a) * np.clip(tt / rise, 0, 1)
    return t, v


def sent(nsym):
    syms = pam4.bits_to_symbols(prbs.prbs7(2 * nsym))
    return [pam4.gray_level(s) for s in syms]


def run(levels, t, v, max_delay=8, n=150):
    # compared window starts at symbol slot max_delay; the caller's levels start
    # at slot 0, so levels_sent is levels itself
    t0 = max_delay * UI
    return eye.measure(t, v, levels, t0, UI, n, max_delay, steps=50)


def test_clean_eye_known_height_width_and_no_errors():
    lv = sent(170)
    t, v = synth(lv, scale=0.1, delay=3, rise=50e-12)
    r = run(lv, t, v)
    assert r["errors"] == 0 and r["bits"] == 300
    assert r["delay"] == 3
    # levels 0.2 V apart, flat after the edge: every eye is 0.2 V high
    assert r["eye_height"] == pytest.approx(0.2, rel=0.02)
    # open except during the 50 ps edge and where the threshold is crossed:
    # a linear 50 ps edge crosses the middle threshold at 25 ps -> width about
    # (250 - 50) / 250 + a bit = 0.8 to 0.9 UI, surely not 0.4 or 1.0
    assert 0.75 <= r["eye_width_ui"] <= 0.92


def test_factor_of_two_in_amplitude_doubles_height():
    lv = sent(170)
    r1 = run(lv, *synth(lv, scale=0.1))
    r2 = run(lv, *synth(lv, scale=0.2))
    assert r2["eye_height"] == pytest.approx(2 * r1["eye_height"], rel=0.02)


@pytest.mark.parametrize("which", [0, 1, 2])
def test_smallest_eye_is_picked_in_any_order(which):
    # shrink eye 'which' by 60 mV by moving its upper level down
    off = [0.0, 0.0, 0.0, 0.0]
    off[which + 1] = -0.06
    # keep the eyes above it unchanged by moving the rest too
    for j in range(which + 2, 4):
        off[j] = -0.06
    lv = sent(170)
    r = run(lv, *synth(lv, offsets=off))
    assert r["heights"][which] == pytest.approx(0.14, abs=0.005)
    others = [h for i, h in enumerate(r["heights"]) if i != which]
    assert all(h == pytest.approx(0.2, abs=0.005) for h in others)
    assert r["eye_height"] == pytest.approx(0.14, abs=0.005)
    assert r["errors"] == 0


def test_sign_swap_is_caught():
    lv = sent(170)
    t, v = synth(lv)
    r = run(lv, t, -v)
    assert not r["levels_ordered"]
    assert r["errors"] == r["bits"]
    assert r["eye_height"] < 0


def test_closed_eye_gives_errors_and_negative_height():
    lv = sent(170)
    t, v = synth(lv)
    rng = np.random.default_rng(1)
    v = v + rng.normal(0, 0.08, size=v.shape)
    r = run(lv, t, v)
    assert r["eye_height"] < 0
    assert r["errors"] > 0


def test_missing_or_garbled_input_fails():
    lv = sent(170)
    t, v = synth(lv)
    with pytest.raises(eye.EyeError):
        eye.measure(t, v[:-5], lv, 8 * UI, UI, 150, 8)
    with pytest.raises(eye.EyeError):
        eye.measure(t, v, lv[:100], 8 * UI, UI, 150, 8)     # sent bits too short
    with pytest.raises(eye.EyeError):
        eye.measure(t[:100], v[:100], lv, 8 * UI, UI, 150, 8)  # waveform too short
    with pytest.raises(eye.EyeError):
        eye.measure(t, np.zeros_like(v), lv, 8 * UI, UI, 150, 8)  # flat: no correlation
    with pytest.raises(eye.EyeError):
        eye.slice_levels([0.0], [0.1, 0.0, 0.2])


def synth_bump(levels, bump_level, bump, width=100e-12, delay=3, pts=25):
    """Like synth (40 ps edges), and each symbol at bump_level carries an extra
    'bump' volts for its first 'width' seconds: the one eye the bump reaches
    into loses that much width, the others do not."""
    t, v = synth(levels, delay=delay, rise=40e-12, pts=pts)
    seq = [levels[0]] * delay + list(levels) + [levels[-1]] * 2
    for m, L in enumerate(seq):
        if L == bump_level:
            sl = slice(m * pts, (m + 1) * pts)
            tt = t[sl] - m * UI
            v[sl] += np.where(tt < width, bump, 0.0)
    return t, v


@pytest.mark.parametrize("bump_level,bump,narrow", [(-1, -0.15, 0), (1, 0.15, 2)])
def test_narrowest_eye_is_picked_in_either_order(bump_level, bump, narrow):
    lv = sent(170)
    r = run(lv, *synth_bump(lv, bump_level, bump))
    w = r["widths"]
    other = 2 - narrow
    # 100 ps of a 250 ps UI lost: the narrow eye is about 0.4 UI narrower
    assert w[narrow] < w[other] - 0.25
    assert r["eye_width_ui"] == w[narrow]
    assert r["errors"] == 0
