"""The single-symbol response of a far-end wave, its cursors and its worst-case eye.

A single-symbol run sends one level, held, with one symbol of another level in it
(the lone symbol). The wave before the lone symbol can reach the far end (the
causal window: it ends at the time that symbol is put on the bus, which no path
can beat) holds the held level alone, with the lane's own ripple of one 1 GHz
period (the four pulse slots); that period, averaged over the window, is the
baseline, repeated over the whole wave. The pulse response to a = 1 is

    y(t) = (v(t) - baseline(t)) / (L_lone - L_held)

(volts a unit of a; PAM4 symbols a in {-3, -1, +1, +3}). Better, the baseline is a
second run of the held level alone (ref): the same run but for the lone symbol,
which also takes out the held level's own slow settling (the long tail of a lossy
line's response to the start-up); the two runs must agree over the causal window.

- Cursors: y sampled once a UI, c_k = y(t_pk + k UI), t_pk the time of the
  pulse's largest value; main = c_0, pre_1 = c_-1, post_1 = c_1, ...
- Peak distortion (worst case, noiseless): adjacent PAM4 levels lie 2 c_main
  apart; the worst interference on either side of a slicer threshold is
  3 sum_{k != main} |c_k|, so each eye is 2 c_main - 6 sum |c_k| (negative:
  closed). The eye of the pulse is the best of its sampling phases (a phase grid
  of 'steps' a UI about the peak), over every cursor that the wave holds after the
  causal window.

Every check fails loudly (PulseError): a wave that does not cover the windows, a
causal window shorter than one period, a lone symbol equal to the held level, a
pulse whose peak lies inside the causal window, non-finite samples.
"""
import numpy as np


class PulseError(ValueError):
    pass


def peak_distortion_eye(cursors, main_index):
    """Worst-case height of each PAM4 eye by peak distortion from cursors c_k (the
    response to a = 1 once a UI) with c[main_index] the main one:
    2 c_main - 6 sum_{k != main} |c_k|. Raises ValueError on an empty list, a
    bad index or a non-finite cursor."""
    c = np.asarray(cursors, dtype=float)
    if c.ndim != 1 or len(c) == 0 or not 0 <= main_index < len(c):
        raise ValueError("peak distortion: need cursors and a main index inside them")
    if not np.all(np.isfinite(c)):
        raise ValueError("peak distortion: non-finite cursor")
    isi = float(np.sum(np.abs(c))) - abs(c[main_index])
    return 2.0 * c[main_index] - 6.0 * isi


def response(t, v, t_causal_end, period, a_step, n_periods=4, ref=None, tol=0.02):
    """(t, y): the pulse response to a = 1 on t from t_causal_end - n_periods x
    period onwards. a_step is L_lone - L_held (nonzero). Without ref the baseline
    is the mean period of the causal window, repeated (y = 0 on average there);
    with ref = (t_ref, v_ref), a run of the held level alone (the same run without
    the lone symbol), the baseline is that run itself, which takes out the held
    level's own slow settling too; the two runs must then agree over the causal
    window within tol of the pulse's peak (PulseError otherwise)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 4:
        raise PulseError("pulse: time and wave must be equal 1-D arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise PulseError("pulse: non-finite samples in the wave")
    if np.any(np.diff(t) <= 0):
        raise PulseError("pulse: time is not increasing")
    if a_step == 0:
        raise PulseError("pulse: the lone symbol is the held level")
    if n_periods < 1 or period <= 0:
        raise PulseError("pulse: the causal window needs at least one whole period")
    t_base0 = t_causal_end - n_periods * period
    if t_base0 < t[0] or t_causal_end >= t[-1]:
        raise PulseError("pulse: the wave does not cover the causal window")
    sel = t >= t_base0
    ts = t[sel]
    if ref is not None:
        tr, vr = (np.asarray(x, dtype=float) for x in ref)
        if tr.ndim != 1 or tr.shape != vr.shape or len(tr) < 4 or \
                not (np.all(np.isfinite(tr)) and np.all(np.isfinite(vr))) or \
                np.any(np.diff(tr) <= 0):
            raise PulseError("pulse: the held run's wave is garbled")
        if tr[0] > t_base0 or tr[-1] < ts[-1]:
            raise PulseError("pulse: the held run does not cover the lone run's wave")
        y = (v[sel] - np.interp(ts, tr, vr)) / a_step
        before = ts <= t_causal_end
        peak = float(np.max(np.abs(y)))
        if peak == 0 or float(np.max(np.abs(y[before]))) > tol * peak:
            raise PulseError("pulse: the lone and the held runs differ before the lone symbol "
                             "can arrive (not the same run)")
        return ts, y
    # the baseline: the mean period of the causal window, on a 1 ps grid of phase
    nph = max(int(round(period / 1e-12)), 8)
    ph = np.arange(nph) * (period / nph)
    base = np.mean([np.interp(t_base0 + k * period + ph, t, v) for k in range(n_periods)],
                   axis=0)
    b = np.interp(np.mod(ts - t_base0, period), ph, base, period=period)
    return ts, (v[sel] - b) / a_step


def cursors(t, y, t_causal_end, ui, n_pre=2, n_post=3):
    """{'t_peak', 'main', 'pre': [c_-1, c_-2, ...], 'post': [c_1, c_2, ...]} of the
    pulse (t, y): the peak at the largest |y| after the causal window (its sign
    kept), cursors UI apart from it. Raises PulseError when the peak is not after
    the causal window or the cursors run outside the wave."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    after = t > t_causal_end
    if np.count_nonzero(after) < 3:
        raise PulseError("pulse: no samples after the causal window")
    if t[int(np.argmax(np.abs(y)))] <= t_causal_end:
        raise PulseError("pulse: the largest excursion lies inside the causal window (the "
                         "lone symbol cannot have arrived yet)")
    i = int(np.argmax(np.where(after, np.abs(y), -1.0)))
    # the peak on a 1 ps grid about the sample found (the wave's step is coarser)
    tf = np.arange(max(t[i] - 20e-12, t[0]), min(t[i] + 20e-12, t[-1]), 1e-12)
    yf = np.interp(tf, t, y)
    t_pk = float(tf[int(np.argmax(np.abs(yf)))])
    if t_pk <= t_causal_end:
        raise PulseError("pulse: the peak lies inside the causal window")
    if t_pk - n_pre * ui < t[0] or t_pk + n_post * ui > t[-1]:
        raise PulseError("pulse: the cursors run outside the wave")
    at = lambda k: float(np.interp(t_pk + k * ui, t, y))  # noqa: E731
    return {"t_peak": t_pk, "main": at(0), "pre": [at(-k) for k in range(1, n_pre + 1)],
            "post": [at(k) for k in range(1, n_post + 1)]}


def pd_eye(t, y, t_causal_end, ui, steps=25):
    """(eye, phase offset from the peak in s, cursors at that phase, main index):
    the best peak-distortion eye over 'steps' phases a UI about the pulse's peak,
    each phase's cursors taken over the whole wave after the causal window."""
    c = cursors(t, y, t_causal_end, ui, n_pre=0, n_post=0)
    best = None
    for j in range(steps):
        off = (j - steps // 2) * ui / steps
        tm = c["t_peak"] + off
        k_lo = -int(np.floor((tm - max(t_causal_end, t[0])) / ui))
        k_hi = int(np.floor((t[-1] - tm) / ui))
        ks = np.arange(k_lo, k_hi + 1)
        cur = np.interp(tm + ks * ui, t, y)
        main = int(np.nonzero(ks == 0)[0][0])
        if cur[main] < 0:
            cur = -cur
        e = peak_distortion_eye(cur, main)
        if best is None or e > best[0]:
            best = (e, off, cur, main)
    return best
