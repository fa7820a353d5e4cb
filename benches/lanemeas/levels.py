"""Settled PAM4 levels, RLM and de-emphasis at the pad, as the specification's
figures `levels.rlm`, `taps.deemph_range_db` and `taps.monotonic_steps` define
them (shared figure definitions; benches/txout_bench.py runs the decks).

The signal is the pad voltage v(t) = padp - padn of a pattern of runs: run r
holds one PAM4 level for n_r UI. The bench gives the nominal pad time of the
first symbol of run 0 (t_first) and an upper bound on the delay from there to the
pad edge (lat_max). From these:

- Pass 1, estimates: each run's level is first estimated as the median of v over
  the part of its nominal span that no edge can reach (from lat_max + 1 UI after
  its nominal start to its nominal end).
- Edges: the edge between runs r and r+1 is the first crossing of the midpoint of
  the two estimates, in the transition's direction, within lat_max after the
  nominal start of run r+1 (t50). Searching back from t50 finds t10, the latest
  time at which v was still within 10 % of the step of the old level (a
  backward search, so ripple earlier in the run cannot stop it). The edge
  starts at t10 - (t50 - t10): at or before the true start of a raised-cosine,
  linear or exponential edge. That start is where run r ends and run r+1
  begins at the pad.
- Settled voltage of run r: the mean of v (trapezoidal, over time) in the last
  2 UI of the run, the window ending at the start of the next edge, so it never
  reaches into the next transition. Only runs held at least 8 UI are read.
- Peak of run r (r >= 1): the largest v (for a rising edge; the smallest for a
  falling one) in the first UI of the run, from the start of its edge.
- RLM = 3 x min(V3 - V2, V2 - V1, V1 - V0) / (V3 - V0).
- DE = 20 log10(V_peak / V_settled) of a -3 -> +3 step (both positive);
  deemph_range_db = DE(15) - DE(0); monotonic_steps counts c = 1, 2, ... with
  DE(c) > DE(c-1) up to the first code that does not raise it.

Every missing, garbled or contradictory input raises LevelError: a waveform
that is empty, unsorted, not finite or too short, a run held under 8 UI where a
settled value is read, an edge that is not found where the pattern puts it,
levels in the wrong order (a swapped sign) for RLM, non-positive voltages for DE.
"""
import math

import numpy as np

MIN_HOLD_UI = 8          # a level is held at least 8 UI before it is read
WINDOW_UI = 2            # and read over its last 2 UI
EDGE_FRAC = 0.10         # an edge starts where v leaves 10 % of the step


class LevelError(ValueError):
    pass


def _wave(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise LevelError("time and voltage must be 1-D arrays of one length")
    if t.size < 2:
        raise LevelError("the waveform has fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise LevelError("the waveform holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise LevelError("the time scale does not increase")
    return t, v


def window_mean(t, v, t1, t2):
    """Time-weighted mean of v over [t1, t2] (linear interpolation at the ends)."""
    t, v = _wave(t, v)
    if not t1 < t2:
        raise LevelError(f"empty window [{t1:.4e}, {t2:.4e}]")
    if t1 < t[0] or t2 > t[-1]:
        raise LevelError(f"window [{t1:.4e}, {t2:.4e}] lies outside the waveform")
    inside = (t > t1) & (t < t2)
    tt = np.concatenate(([t1], t[inside], [t2]))
    vv = np.concatenate(([np.interp(t1, t, v)], v[inside], [np.interp(t2, t, v)]))
    return float(np.sum(0.5 * (vv[1:] + vv[:-1]) * np.diff(tt)) / (t2 - t1))


def window_extreme(t, v, t1, t2, largest=True):
    """Largest (or smallest) v over [t1, t2], the ends interpolated."""
    t, v = _wave(t, v)
    if not t1 < t2 or t1 < t[0] or t2 > t[-1]:
        raise LevelError(f"window [{t1:.4e}, {t2:.4e}] is empty or outside the waveform")
    inside = (t > t1) & (t < t2)
    vv = np.concatenate(([np.interp(t1, t, v)], v[inside], [np.interp(t2, t, v)]))
    return float(vv.max() if largest else vv.min())


def crossing(t, v, level, t1, t2, rising):
    """First time in [t1, t2] at which v crosses 'level' upward (rising) or
    downward, by linear interpolation; LevelError if it does not."""
    t, v = _wave(t, v)
    i1 = max(int(np.searchsorted(t, t1)) - 1, 0)
    i2 = min(int(np.searchsorted(t, t2)) + 1, t.size)
    s = v[i1:i2] - level
    if not rising:
        s = -s
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    for k in idx:
        a = i1 + k
        tc = t[a] + (t[a + 1] - t[a]) * (-s[k]) / (s[k + 1] - s[k])
        if t1 <= tc <= t2:
            return float(tc)
    raise LevelError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} V "
                     f"in [{t1:.4e}, {t2:.4e}]")


def edge_start(t, v, t_cross, v_from, v_to, t_floor, frac=EDGE_FRAC):
    """Latest time before t_cross at which v was still within frac of the step
    (v_to - v_from) of v_from, searched backwards from t_cross down to t_floor."""
    t, v = _wave(t, v)
    step = v_to - v_from
    if step == 0:
        raise LevelError("an edge between equal levels")
    # progress of the edge: 0 at v_from, 1 at v_to
    g = (v - v_from) / step
    i = int(np.searchsorted(t, t_cross)) - 1
    while i >= 0 and t[i] >= t_floor:
        if g[i] <= frac:
            if i + 1 < t.size and g[i + 1] > frac:
                return float(t[i] + (t[i + 1] - t[i]) * (frac - g[i]) / (g[i + 1] - g[i]))
            return float(t[i])
        i -= 1
    raise LevelError(f"the edge crossing at {t_cross:.4e} s has no start after {t_floor:.4e} s")


def measure_runs(t, v, runs, t_first, ui, lat_max, min_hold=MIN_HOLD_UI,
                 window_ui=WINDOW_UI):
    """Settled voltage, peak and edge times of each run of a pattern.

    runs: list of (level, n_ui); run 0 starts at the nominal pad time t_first,
    run r at t_first + ui * sum(n of the runs before). lat_max: largest delay of
    an edge after its nominal time. Returns one dict a run with keys level, n_ui,
    t_start (None for run 0), t_end (None for the last run), v_settled (None for
    the last run, which has no edge to end it), v_peak (None for run 0)."""
    t, v = _wave(t, v)
    if len(runs) < 2:
        raise LevelError("a pattern needs at least two runs")
    if not (ui > 0 and lat_max > 0):
        raise LevelError("ui and lat_max must be positive")
    for lvl, n in runs:
        if not isinstance(n, (int, np.integer)) or n < 1:
            raise LevelError(f"run length {n!r} is not a whole number of UI")
    for r, (lvl, n) in enumerate(runs[:-1]):
        if n < min_hold:
            raise LevelError(f"run {r} is held {n} UI, under the {min_hold} UI a read needs")
        if n * ui < lat_max + ui + window_ui * ui:
            raise LevelError(f"run {r} is too short for the delay bound lat_max")
    starts = [t_first]
    for _, n in runs:
        starts.append(starts[-1] + n * ui)
    if t_first < t[0] or starts[-1] > t[-1]:
        raise LevelError("the pattern runs outside the waveform")
    # pass 1: estimates from the part of each run that no edge reaches
    est = []
    for r in range(len(runs)):
        a, b = starts[r] + lat_max + ui, starts[r + 1]
        sel = (t >= a) & (t <= b)
        if np.count_nonzero(sel) < 2:
            raise LevelError(f"run {r} has no samples clear of its edges")
        est.append(float(np.median(v[sel])))
    # edges between runs r and r+1
    edges = []
    for r in range(len(runs) - 1):
        lo, hi = est[r], est[r + 1]
        if runs[r][0] == runs[r + 1][0]:
            raise LevelError(f"runs {r} and {r + 1} hold the same level: no edge between them")
        rising = runs[r + 1][0] > runs[r][0]
        if (hi > lo) != rising or hi == lo:
            raise LevelError(f"the edge after run {r} goes the wrong way "
                             f"({lo:.4g} V -> {hi:.4g} V for level {runs[r][0]} -> {runs[r + 1][0]})")
        tc = crossing(t, v, 0.5 * (lo + hi), starts[r + 1], starts[r + 1] + lat_max, rising)
        floor = starts[r + 1] - (runs[r][1] - window_ui) * ui
        t10 = edge_start(t, v, tc, lo, hi, floor)
        # back from the 10 % point by its distance to the midpoint: at or before
        # the start of a raised-cosine, linear or exponential edge
        edges.append((t10 - (tc - t10), tc))
    # edge spacing must follow the pattern
    for r in range(1, len(edges)):
        d = edges[r][1] - edges[r - 1][1]
        if abs(d - runs[r][1] * ui) > 0.5 * ui:
            raise LevelError(f"edges {r - 1} and {r} are {d / ui:.2f} UI apart, "
                             f"the pattern holds run {r} for {runs[r][1]} UI")
    out = []
    for r, (lvl, n) in enumerate(runs):
        t_start = edges[r - 1][0] if r > 0 else None
        t_end = edges[r][0] if r < len(edges) else None
        item = {"level": lvl, "n_ui": n, "t_start": t_start, "t_end": t_end,
                "v_settled": None, "v_peak": None}
        if t_end is not None:
            w1 = t_end - window_ui * ui
            if t_start is not None and w1 < t_start + ui:
                raise LevelError(f"run {r}: the settled window reaches its first UI")
            item["v_settled"] = window_mean(t, v, w1, t_end)
        if t_start is not None:
            rising = lvl > runs[r - 1][0]
            item["v_peak"] = window_extreme(t, v, t_start, t_start + ui, largest=rising)
        out.append(item)
    return out


def rlm(levels):
    """3 x min(V3 - V2, V2 - V1, V1 - V0) / (V3 - V0) of the four settled levels
    V0 < V1 < V2 < V3 (levels -3, -1, +1, +3). A gap may be negative (a
    non-monotonic DAC gives RLM < 0); V3 <= V0 (no swing, or a swapped sign)
    raises, since RLM would then read high for an inverted stage."""
    vals = [float(x) for x in levels]
    if len(vals) != 4:
        raise LevelError(f"RLM needs four levels, got {len(vals)}")
    if not all(math.isfinite(x) for x in vals):
        raise LevelError("a level is not finite")
    v0, v1, v2, v3 = vals
    if not v3 > v0:
        raise LevelError(f"level +3 ({v3:.4g} V) is not above level -3 ({v0:.4g} V)")
    return 3.0 * min(v3 - v2, v2 - v1, v1 - v0) / (v3 - v0)


def deemphasis_db(v_peak, v_settled):
    """20 log10(V_peak / V_settled) of a step to a positive level."""
    if not (math.isfinite(v_peak) and math.isfinite(v_settled)):
        raise LevelError("peak or settled voltage is not finite")
    if v_peak <= 0 or v_settled <= 0:
        raise LevelError(f"de-emphasis needs a positive peak and settled voltage "
                         f"(got {v_peak:.4g} V, {v_settled:.4g} V)")
    return 20.0 * math.log10(v_peak / v_settled)


def _codes(de):
    vals = [float(x) for x in de]
    if len(vals) != 16:
        raise LevelError(f"de-emphasis needs one value for each code 0..15, got {len(vals)}")
    if not all(math.isfinite(x) for x in vals):
        raise LevelError("a de-emphasis value is not finite")
    return vals


def deemph_range_db(de):
    """DE(15) - DE(0) of the 16 codes' de-emphasis (dB)."""
    vals = _codes(de)
    return vals[15] - vals[0]


def monotonic_steps(de):
    """Codes c = 1, 2, ... with DE(c) > DE(c-1), counted up to the first code
    that does not raise the de-emphasis (0 .. 15)."""
    vals = _codes(de)
    n = 0
    for c in range(1, 16):
        if vals[c] > vals[c - 1]:
            n += 1
        else:
            break
    return n
