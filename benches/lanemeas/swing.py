"""Swing and edge times of a two-level signal: the main MSB mux's differential
output in bench levels (benches/txout_bench.py), so the schematic and the
extracted output stage can be set side by side.

    swing, edges = swing_and_edges(t, v)
    # swing: high level - low level (V); edges: [(t_mid, dt_20_80, "rise"|"fall")]

- Levels: the midpoint m = (max + min) / 2 splits the samples; the high level
  is the median of the samples above m, the low level the median of those
  below; swing = high - low.
- Edges: each crossing of m. A rising edge's time is from its last crossing of
  low + 20 % of the swing before the midpoint crossing to its first crossing of
  low + 80 % after it (linear interpolation between samples); a falling edge
  the same from high - 20 % to high - 80 %. An edge that starts before the
  first sample or ends after the last is not counted.

SwingError on an empty, unsorted, non-finite or mismatched input, on a signal
whose swing is under min_swing (one level only), and on one with no complete
edge of either direction.
"""
import numpy as np


class SwingError(ValueError):
    """The signal can't give a swing or edge times."""


def _cross(t, v, i, level):
    """Time at which v crosses level between samples i and i + 1."""
    v0, v1 = v[i], v[i + 1]
    if v1 == v0:
        return t[i]
    return t[i] + (level - v0) * (t[i + 1] - t[i]) / (v1 - v0)


def swing_and_edges(t, v, min_swing=0.05):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise SwingError("time and signal must be equal 1-D arrays of 3 samples or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise SwingError("time or signal is not finite")
    if np.any(np.diff(t) <= 0):
        raise SwingError("time is not increasing")
    mid = 0.5 * (v.max() + v.min())
    hi = float(np.median(v[v > mid])) if np.any(v > mid) else mid
    lo = float(np.median(v[v < mid])) if np.any(v < mid) else mid
    swing = hi - lo
    if swing < min_swing:
        raise SwingError(f"swing {swing:.4g} V is under {min_swing} V: one level only")
    above = v > mid
    edges = []
    for i in np.nonzero(above[1:] != above[:-1])[0]:
        rising = bool(above[i + 1])
        tm = _cross(t, v, i, mid)
        a = lo + 0.2 * swing if rising else hi - 0.2 * swing
        b = lo + 0.8 * swing if rising else hi - 0.8 * swing
        # back from the midpoint to the last crossing of a
        j = i
        while j >= 0 and ((v[j] > a) if rising else (v[j] < a)):
            j -= 1
        # forward to the first crossing of b
        k = i + 1
        while k < v.size and ((v[k] < b) if rising else (v[k] > b)):
            k += 1
        if j < 0 or k >= v.size:
            continue
        ta = _cross(t, v, j, a)
        tb = _cross(t, v, k - 1, b)
        edges.append((tm, tb - ta, "rise" if rising else "fall"))
    if not edges:
        raise SwingError("no complete edge")
    return swing, edges


def mean_edges(edges):
    """(mean rise time, mean fall time); None for a direction with no edge."""
    out = []
    for kind in ("rise", "fall"):
        d = [dt for _, dt, k in edges if k == kind]
        out.append(float(np.mean(d)) if d else None)
    return tuple(out)
