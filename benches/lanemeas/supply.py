"""The supply's ripple on the lane's vdd pin, and the steps of its current, from
waveforms.

ripple(t, v, t1, t2): over [t1, t2], with v interpolated at the window's ends,

    pp  = max v - min v
    rms = sqrt(mean((v - mean v)^2))      (time averages, trapezoid rule)

in volts. A known sine of amplitude A over whole periods gives pp = 2 A and
rms = A / sqrt(2); a square wave of amplitude A gives pp = 2 A and rms = A.

current_steps(t, i, t1, t2, period): the supply current averaged over each whole
period in [t1, t2] (the 1 ns of the 1 GHz phases: what the package must carry,
the faster content being the decap's), and the largest change between two
consecutive periods' means, in amperes (when the current is the package's, any
ring of the supply network is in it).

spectrum(t, i, t1, t2, dt): the signal over [t1, t2] sampled on a uniform grid of
step dt (linear interpolation), its mean removed, as one-sided line amplitudes:
(frequencies, amplitudes), the k-th line at k / (t2 - t1), the amplitude that of
a sine (a sine of amplitude A whose whole periods fill the window gives A at its
frequency, nothing elsewhere). largest_lines(f, a, n) gives the n largest (f, a)
pairs, largest first; band_rms(f, a, f_lo, f_hi) the rms of the lines with
f_lo <= f < f_hi (sqrt(sum a^2 / 2)).

All raise SupplyError on a missing, empty, non-finite or constant-time signal,
or a window the wave does not cover.

read_ripple(path): the ripple a bench lane run printed (its `# supply ripple`
line), for the BER estimate and the datasheet.
"""
import os
import re

import numpy as np


class SupplyError(ValueError):
    pass


def _checked(t, v, t1, t2):
    if t is None or v is None:
        raise SupplyError("no supply signal")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise SupplyError("time and supply signal must be equal 1-D arrays of 2 samples or more")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(t))) or not np.all(np.diff(t) > 0):
        raise SupplyError("the supply signal holds a non-finite value or time does not increase")
    if not (np.isfinite(t1) and np.isfinite(t2) and t1 < t2):
        raise SupplyError("the window must be t1 < t2")
    tol = 1e-9 * (t2 - t1)     # rounding of window ends built from sums
    if not (t[0] <= t1 + tol and t[-1] >= t2 - tol):
        raise SupplyError("the supply signal does not cover the window")
    t1, t2 = max(t1, t[0]), min(t2, t[-1])
    inside = (t > t1) & (t < t2)
    tt = np.concatenate(([t1], t[inside], [t2]))
    return tt, np.interp(tt, t, v)


def _mean(tt, y):
    return float(np.sum((y[1:] + y[:-1]) * np.diff(tt)) / 2 / (tt[-1] - tt[0]))


def ripple(t, v, t1, t2):
    """(pp_v, rms_v) of the supply v over [t1, t2] (see the module's text)."""
    tt, y = _checked(t, v, t1, t2)
    m = _mean(tt, y)
    rms = float(np.sqrt(max(_mean(tt, (y - m) ** 2), 0.0)))
    return float(np.max(y) - np.min(y)), rms


def current_steps(t, i, t1, t2, period):
    """(largest step between consecutive period means, the period means) of the
    current i over the whole periods in [t1, t2], in A."""
    if not period > 0:
        raise SupplyError("the period must be positive")
    n = int(np.floor((t2 - t1) / period + 1e-9))
    if n < 2:
        raise SupplyError("fewer than two whole periods in the window")
    _checked(t, i, t1, t1 + n * period)
    means = []
    for k in range(n):
        tt, y = _checked(t, i, t1 + k * period, t1 + (k + 1) * period)
        means.append(_mean(tt, y))
    means = np.array(means)
    return float(np.max(np.abs(np.diff(means)))), means


def spectrum(t, i, t1, t2, dt):
    """(frequencies, line amplitudes) of i over [t1, t2] (see the module's text)."""
    if not dt > 0 or not (t2 - t1) / dt >= 4:
        raise SupplyError("the spectrum's step must be positive and fit the window 4 times")
    _checked(t, i, t1, t2)
    n = int(round((t2 - t1) / dt))
    tg = t1 + (t2 - t1) * np.arange(n) / n        # n points, the window's end left out
    y = np.interp(tg, np.asarray(t, dtype=float), np.asarray(i, dtype=float))
    y = y - np.mean(y)
    x = np.fft.rfft(y) / n
    a = 2 * np.abs(x)
    if n % 2 == 0:
        a[-1] /= 2                                # the Nyquist line is not doubled
    f = np.arange(len(a)) / (t2 - t1)
    return f[1:], a[1:]


def largest_lines(f, a, n):
    """The n largest lines as [(frequency, amplitude)], largest first."""
    if len(f) != len(a) or len(f) < n or n < 1:
        raise SupplyError("fewer lines than asked for")
    k = np.argsort(-np.asarray(a), kind="stable")[:n]
    return [(float(f[j]), float(a[j])) for j in k]


def band_rms(f, a, f_lo, f_hi):
    """rms of the lines with f_lo <= f < f_hi."""
    if not f_lo < f_hi:
        raise SupplyError("the band must be f_lo < f_hi")
    f, a = np.asarray(f), np.asarray(a)
    sel = (f >= f_lo) & (f < f_hi)
    if not np.any(sel):
        raise SupplyError(f"no line of the spectrum in {f_lo:.4g} .. {f_hi:.4g} Hz")
    return float(np.sqrt(np.sum(a[sel] ** 2) / 2))


def extremes(t, v, t1, t2):
    """(min, t_min, max, t_max) of v over [t1, t2]."""
    tt, y = _checked(t, v, t1, t2)
    kmin, kmax = int(np.argmin(y)), int(np.argmax(y))
    return float(y[kmin]), float(tt[kmin]), float(y[kmax]), float(tt[kmax])


def window_mean(t, v, t1, t2):
    """The time average of v over [t1, t2] (trapezoid rule)."""
    tt, y = _checked(t, v, t1, t2)
    return _mean(tt, y)


# bench lane's comment line of the supply's ripple (benches/lane.py lane_lines())
RIPPLE_LINE = re.compile(r"^# supply ripple on the lane's vdd pin over the compared window "
                         r"\(package [^)]*\): ([0-9.]+) mV peak to peak, ([0-9.]+) mV rms$")


def read_ripple(path):
    """(pp_mv, rms_mv) of the `# supply ripple ...` line of a bench lane run's
    figures.txt. Raises SupplyError when the file is missing, holds no such line
    (a run made before the lane was fed through its package), more than one, or
    a garbled one: no default stands in for a run that is not there."""
    if not os.path.isfile(path):
        raise SupplyError(f"no bench lane figures at {path}: run bench lane first")
    with open(path) as f:
        lines = [l.rstrip("\n") for l in f if l.startswith("# supply ripple")]
    if not lines:
        raise SupplyError(f"{path} holds no '# supply ripple' line (a run made before the "
                          "lane was fed through its package)")
    if len(lines) > 1:
        raise SupplyError(f"{path} holds {len(lines)} '# supply ripple' lines")
    m = RIPPLE_LINE.match(lines[0])
    if not m:
        raise SupplyError(f"{path}: garbled supply ripple line {lines[0]!r}")
    pp, rms = float(m.group(1)), float(m.group(2))
    if not (pp > 0 and rms > 0):
        raise SupplyError(f"{path}: a supply ripple of {pp} mV p-p is no measurement")
    return pp, rms
