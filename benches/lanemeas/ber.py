"""Bit-error-rate statistics of a noiseless far-end waveform: an estimate, with
Gaussian noise and jitter that the caller assumes.

The far-end samples of a noiseless run carry the interference of the pattern
(ISI) and nothing else. At a sampling phase each symbol's sample is taken as
its own value plus Gaussian amplitude noise of sigma_n (the output stage's
random noise). Jitter of the sampling instant against the data:
- deterministic jitter DJ, dual-Dirac: half the symbols are sampled at
  phase - DJ/2, half at phase + DJ/2 (peak-to-peak DJ);
- random jitter RJ (rms, Gaussian), turned into amplitude through the
  waveform's slope at the instant sampled: sigma^2 = sigma_n^2 + (slope RJ)^2
  (a linearisation, valid while RJ is small against the waveform's edges).
The thresholds are midway between the level means at the nominal phase (no
jitter there), as the far end's slicer sets them. A symbol of level i errs when
its sample crosses threshold i - 1 (below) or threshold i (above); in Gray PAM4
one crossing to the adjacent level is one bit error of two, so
BER = sum of crossing probabilities / (bits per symbol x symbols).

Every probability is carried as a natural logarithm (log_q()), so an estimate
far below 1e-300 is still a number; the Q function's logarithm comes from the
Chebyshev fit of erfc of Numerical Recipes (2nd ed., section 6.2, erfcc:
fractional error under 1.2e-7 everywhere), written as a logarithm.

    from lanemeas import ber
    lq = ber.log_q(x)                          # ln Q(x), any real x
    r = ber.ber_at(s_lo, s_hi, k_lo, k_hi, ref, th, sigma_n, rj)
    tub = ber.bathtub(t, v, ref, t0, ui, phases, sigma_n, dj, rj)
    w = ber.width_at(phases_ui, log10_ber, -12)
"""
import math

import numpy as np

LEVELS_PAM4 = (-3, -1, 1, 3)
LN10 = math.log(10.0)


class BerError(ValueError):
    """Input the statistics cannot use: missing, garbled, inconsistent."""


def _arr(x, name):
    a = np.asarray(x, dtype=float)
    if a.ndim != 1 or a.size == 0:
        raise BerError(f"{name}: need a non-empty 1-D array")
    if not np.all(np.isfinite(a)):
        raise BerError(f"{name}: non-finite value")
    return a


def log_erfc(z):
    """ln erfc(z) for real z (array or scalar)."""
    z = np.asarray(z, dtype=float)
    az = np.abs(z)
    t = 1.0 / (1.0 + 0.5 * az)
    poly = (-az * az - 1.26551223 + t * (1.00002368 + t * (0.37409196 + t * (0.09678418 + t * (
        -0.18628806 + t * (0.27886807 + t * (-1.13520398 + t * (1.48851587 + t * (
            -0.82215223 + t * 0.17087277)))))))))
    lpos = np.log(t) + poly                       # ln erfc(|z|)
    # erfc(-a) = 2 - erfc(a)
    neg = np.log(np.maximum(2.0 - np.exp(lpos), 1e-300))
    return np.where(z >= 0, lpos, neg)


def log_q(x):
    """ln Q(x), Q(x) = P(N(0, 1) > x) = erfc(x / sqrt 2) / 2."""
    return log_erfc(np.asarray(x, dtype=float) / math.sqrt(2.0)) - math.log(2.0)


def _logsumexp(a):
    a = np.asarray(a, dtype=float)
    m = float(np.max(a))
    if not math.isfinite(m):
        return m
    return m + math.log(float(np.sum(np.exp(a - m))))


def thresholds(samples, ref, levels=LEVELS_PAM4):
    """(means, thresholds): mean sample of each level, thresholds midway between
    adjacent means. BerError when a level is never sent, a label is not a level,
    or the means are not in the levels' order (swapped or collapsed levels)."""
    s = _arr(samples, "samples")
    r = np.asarray(ref)
    if r.shape != s.shape:
        raise BerError("samples and labels differ in length")
    bad = ~np.isin(r, levels)
    if np.any(bad):
        raise BerError(f"label {r[bad][0]!r} is not one of the levels {levels}")
    means = []
    for L in levels:
        g = s[r == L]
        if g.size == 0:
            raise BerError(f"level {L} was never sent")
        means.append(float(g.mean()))
    if any(b <= a for a, b in zip(means, means[1:])):
        raise BerError("level means out of order: levels swapped or collapsed")
    return means, [(a + b) / 2 for a, b in zip(means, means[1:])]


def ber_at(s_lo, s_hi, k_lo, k_hi, ref, th, sigma_n, rj, levels=LEVELS_PAM4):
    """The error rate at one phase from the samples at phase - DJ/2 (s_lo, slopes
    k_lo in V/s) and at phase + DJ/2 (s_hi, k_hi), labels ref, thresholds th
    (increasing), noise sigma_n (V) and random jitter rj (s rms).

    Returns {'log10_ber': total bit-error rate, 'log10_eye': [crossing rate of
    threshold i over the symbols of levels i and i+1, i = 0..], 'log10_ser'}.
    Raises BerError on unequal lengths, thresholds not increasing or not one
    fewer than the levels, sigma_n <= 0 or rj < 0."""
    arrs = [_arr(x, n) for x, n in ((s_lo, "s_lo"), (s_hi, "s_hi"), (k_lo, "k_lo"),
                                    (k_hi, "k_hi"))]
    r = np.asarray(ref)
    if any(a.shape != arrs[0].shape for a in arrs) or r.shape != arrs[0].shape:
        raise BerError("samples, slopes and labels differ in length")
    th = [float(x) for x in th]
    if len(th) != len(levels) - 1:
        raise BerError(f"{len(th)} thresholds for {len(levels)} levels")
    if any(b <= a for a, b in zip(th, th[1:])) or not all(math.isfinite(x) for x in th):
        raise BerError("thresholds are not increasing: swapped or collapsed")
    if not (sigma_n > 0 and math.isfinite(sigma_n)):
        raise BerError("sigma_n must be positive")
    if not (rj >= 0 and math.isfinite(rj)):
        raise BerError("rj must be zero or positive")
    idx = np.searchsorted(np.asarray(levels), r)
    if np.any(idx >= len(levels)) or np.any(np.asarray(levels)[np.minimum(idx, len(levels) - 1)] != r):
        raise BerError("a label is not one of the levels")
    n = r.size
    nbits = math.log2(len(levels))
    eye_terms = [[] for _ in th]
    for s, k in ((arrs[0], arrs[2]), (arrs[1], arrs[3])):
        sig = np.sqrt(sigma_n ** 2 + (k * rj) ** 2)
        for i, x in enumerate(th):
            below = idx == i            # level i: errs above threshold i
            above = idx == i + 1        # level i + 1: errs below threshold i
            if np.any(below):
                eye_terms[i].append(log_q((x - s[below]) / sig[below]))
            if np.any(above):
                eye_terms[i].append(log_q((s[above] - x) / sig[above]))
    log_eye, all_terms = [], []
    for i, terms in enumerate(eye_terms):
        cat = np.concatenate(terms)
        # each symbol appears twice (the two Diracs), weight 1/2 each
        cnt = 2 * int(np.count_nonzero((idx == i) | (idx == i + 1)))
        log_eye.append((_logsumexp(cat) - math.log(cnt / 2) - math.log(2)) / LN10)
        all_terms.append(cat)
    tot = _logsumexp(np.concatenate(all_terms)) - math.log(2)     # sum over symbols, Diracs halved
    return {"log10_ber": (tot - math.log(n * nbits)) / LN10,
            "log10_ser": (tot - math.log(n)) / LN10,
            "log10_eye": log_eye}


def bathtub(t, v, ref, t0, ui, phases, sigma_n, dj, rj, levels=LEVELS_PAM4, h=None):
    """The bathtub of a waveform v(t): symbol j (label ref[j]) sampled at
    t0 + j ui + phase for each phase of `phases` (s), at phase -/+ dj/2, slopes
    by a central difference over +/- h (default ui / 50). Thresholds at each
    phase from the level means there (no jitter). Returns {'phases', 'log10_ber'
    (array), 'log10_eye' (array, phases x eyes), 'means', 'thresholds' (lists a
    phase)}. BerError when the sampling times run outside the waveform or an
    input is garbled."""
    t = _arr(t, "t")
    v = _arr(v, "v")
    if t.shape != v.shape or t.size < 4:
        raise BerError("time and voltage differ in length or hold too few samples")
    if np.any(np.diff(t) <= 0):
        raise BerError("time does not increase")
    if not (ui > 0 and dj >= 0):
        raise BerError("ui must be positive and dj not negative")
    ph = _arr(phases, "phases")
    r = np.asarray(ref)
    n = r.size
    if n < 8:
        raise BerError("too few symbols")
    h = ui / 50 if h is None else h
    base = t0 + ui * np.arange(n)
    lo_t = base[0] + ph.min() - dj / 2 - h
    hi_t = base[-1] + ph.max() + dj / 2 + h
    if lo_t < t[0] or hi_t > t[-1]:
        raise BerError("sampling times run outside the waveform")

    def at(x):
        return np.interp(x, t, v)

    def slope(x):
        return (at(x + h) - at(x - h)) / (2 * h)
    out_b, out_e, means, ths = [], [], [], []
    for p in ph:
        m, th = thresholds(at(base + p), r, levels)
        tl, th_ = base + p - dj / 2, base + p + dj / 2
        res = ber_at(at(tl), at(th_), slope(tl), slope(th_), r, th, sigma_n, rj, levels)
        out_b.append(res["log10_ber"])
        out_e.append(res["log10_eye"])
        means.append(m)
        ths.append(th)
    return {"phases": ph, "log10_ber": np.array(out_b), "log10_eye": np.array(out_e),
            "means": means, "thresholds": ths}


def read_model_wave(path, dt, column="v_far"):
    """(t, v) of the model's far-end wave file (a header 'time v_far', one row a
    model step dt). The model prints time with 7 significant digits, which past
    10 us no longer resolves a 10 ps step (rows repeat a time), so the time axis
    is rebuilt as t_first + k dt and checked against the printed times within
    half their last digit. BerError on a missing file, a garbled header or row,
    too few rows, a non-finite value, or printed times that leave the grid (a
    dropped or doubled row)."""
    try:
        with open(path) as f:
            head = f.readline().split()
            if column not in head or head[0] != "time":
                raise BerError(f"{path}: header {head!r} lacks 'time' and {column!r}")
            data = np.loadtxt(f, ndmin=2)
    except OSError as e:
        raise BerError(f"cannot read {path}: {e}") from e
    except ValueError as e:
        raise BerError(f"{path}: garbled row: {e}") from e
    if data.shape[0] < 4 or data.shape[1] != len(head):
        raise BerError(f"{path}: too few rows or a wrong column count")
    if not np.all(np.isfinite(data)):
        raise BerError(f"{path}: non-finite value")
    tp = data[:, 0]
    t = tp[0] + dt * np.arange(len(tp))
    digit = 10.0 ** (np.floor(np.log10(np.maximum(np.abs(tp), 1e-30))) - 6)
    if np.any(np.abs(tp - t) > 0.5 * digit + 1e-3 * dt):
        k = int(np.argmax(np.abs(tp - t) > 0.5 * digit + 1e-3 * dt))
        raise BerError(f"{path}: row {k + 2} at {tp[k]:.6e} s leaves the {dt:g} s grid")
    return t, data[:, head.index(column)]


def best(log10_ber):
    """Index of the lowest error rate (the first of equals)."""
    a = _arr(log10_ber, "log10_ber")
    return int(np.argmin(a))


def width_at(x, log10_ber, target=-12.0):
    """Width (in x's unit) of the contiguous span around the best point over
    which log10 BER <= target; the edges interpolated linearly in log10 BER
    between grid points. 0 when even the best point is above the target. A span
    that reaches an end of the grid is measured to that end (the caller's grid
    must cover the eye). BerError on unequal or unsorted input."""
    xs = _arr(x, "x")
    y = _arr(log10_ber, "log10_ber")
    if xs.shape != y.shape or xs.size < 2:
        raise BerError("x and log10_ber differ in length or hold one point")
    if np.any(np.diff(xs) <= 0):
        raise BerError("x does not increase")
    b = best(y)
    if y[b] > target:
        return 0.0
    i = b
    while i + 1 < len(y) and y[i + 1] <= target:
        i += 1
    right = xs[i] if i + 1 == len(y) else (
        xs[i] + (target - y[i]) / (y[i + 1] - y[i]) * (xs[i + 1] - xs[i]))
    j = b
    while j - 1 >= 0 and y[j - 1] <= target:
        j -= 1
    left = xs[j] if j == 0 else (
        xs[j] - (target - y[j]) / (y[j - 1] - y[j]) * (xs[j] - xs[j - 1]))
    return float(right - left)


def worst(values):
    """The largest of a list of figures (a noise sigma, a delay per mV), first of equals."""
    if len(values) == 0:
        raise BerError("no values")
    a = _arr(values, "values")
    return float(a[int(np.argmax(a))])


def spread(times):
    """Peak-to-peak spread of a list of edge-time errors (max - min)."""
    a = _arr(times, "times")
    if a.size < 2:
        raise BerError("a spread needs two edges or more")
    return float(a.max() - a.min())
