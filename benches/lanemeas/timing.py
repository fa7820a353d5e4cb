"""Setup and hold margins of a retimer's data against its clock, from waveforms.

The data d(t) and the clock ck(t) are sampled node voltages. A data transition
is a crossing of vth in either direction; a clock edge is a rising crossing of
vth. For each clock edge tc inside [t1, t2]:

    setup(tc) = tc - (last data transition before tc)
    hold(tc)  = (first data transition after tc) - tc

and the margins are the smallest of each over the clock edges. An edge with no
data transition within one clock period before (or after) it is left out of
setup (or hold): the data was steady for a whole period there. Crossing times
are found by linear interpolation between samples.

The quarter-rate mux's symbol slots, from its four 25 % pulses p0..p3 at the
muxes' pulse inputs (slot_skew()): the handover from pulse k to pulse k+1
(mod 4) is

    h_k = (rising crossing of p_(k+1) + falling crossing of p_k) / 2

at vdd/2, each falling crossing of p_k paired with the nearest rising crossing
of p_(k+1), which must lie within an eighth of the period of it (the pulses
overlap or gap by tens of ps; a pulse a slot early or late, inverted or out of
order has none so near). The handover's time modulo the period is averaged
over the handovers whose midpoints lie in [t1, t2] (a circular mean about the
first, so a handover near a multiple of the period averages right), and no
handover's time may stray more than a twentieth of the period from its mean (a
late or early edge somewhere). Slot k, pulse pk's,
runs from handover k-1 to handover k:

    width_k = (mean h_k - mean h_(k-1)) mod period

and the four widths add up to one period. The slot skew is the widest slot minus
the narrowest.

The overlap of adjacent pulses (pulse_overlaps()), from the same pairs of
crossings: overlap k is the mean of (falling crossing of p_k - rising crossing
of p_(k+1)) at vdd/2 over the handovers in the window; positive while both pulses
are above vdd/2 at once, negative for a gap.

The skew between two differential signals on the same symbol grid
(pair_skew(), the main MSB and main LSB mux outputs at the DAC cells' gates):
every crossing of zero of a = a_p - a_n and of b = b_p - b_n in [t1, t2]; each
signal's crossing phase is the circular mean of its crossing times modulo the
grid's period (the UI); the skew is a's phase minus b's, wrapped into half a
period either way (positive: a crosses later). No crossing may stray more than
a quarter of the period from its signal's phase (a crossing off the grid).
"""
import numpy as np


class TimingError(ValueError):
    pass


def crossings(t, v, vth, rising=None):
    """Times where v crosses vth: rising=True only upward, False only downward,
    None both."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise TimingError("time and voltage must be equal 1-D arrays of 2 samples or more")
    if not np.all(np.isfinite(v)) or not np.all(np.diff(t) > 0):
        raise TimingError("the waveform holds a non-finite value or time does not increase")
    a = v[:-1] - vth
    b = v[1:] - vth
    up = (a < 0) & (b >= 0)
    dn = (a >= 0) & (b < 0)
    sel = up if rising is True else dn if rising is False else (up | dn)
    i = np.nonzero(sel)[0]
    frac = (vth - v[i]) / (v[i + 1] - v[i])
    return t[i] + frac * (t[i + 1] - t[i])


def setup_hold(t, d, ck, vth, t1, t2, period):
    """(setup_s, hold_s, n_edges) of data d against the rising edges of ck in
    [t1, t2]. Raises TimingError when no clock edge lies in the window or no
    edge has a data transition near it (nothing was measured)."""
    if not t1 < t2 or period <= 0:
        raise TimingError("the window must be t1 < t2 and the period positive")
    tc = crossings(t, ck, vth, rising=True)
    tc = tc[(tc >= t1) & (tc <= t2)]
    if len(tc) == 0:
        raise TimingError("no rising clock edge inside the window")
    td = crossings(t, d, vth)
    setups, holds = [], []
    for c in tc:
        before = td[(td < c) & (td >= c - period)]
        after = td[(td > c) & (td <= c + period)]
        if len(before):
            setups.append(c - before[-1])
        if len(after):
            holds.append(after[0] - c)
    if not setups or not holds:
        raise TimingError("no data transition near any clock edge: the data never moved")
    return min(setups), min(holds), len(tc)


def _handovers(t, p0, p1, p2, p3, vdd, t1, t2, period):
    """The handovers of pulses p0..p3 in [t1, t2]: for k = 0..3 the pairs
    (falling crossing of p_k, nearest rising crossing of p_(k+1)) at vdd/2 whose
    midpoints lie in the window, as two arrays (tf, tr). Raises TimingError as
    slot_skew() says."""
    if not (np.isfinite(t1) and np.isfinite(t2) and t1 < t2) or not period > 0:
        raise TimingError("the window must be t1 < t2 and the period positive")
    if not vdd > 0:
        raise TimingError("vdd must be positive")
    tt = np.asarray(t, dtype=float)
    if tt.ndim != 1 or len(tt) < 2 or not (tt[0] <= t1 and tt[-1] >= t2):
        raise TimingError("the waves do not cover the window")
    pulses = (p0, p1, p2, p3)
    vth = vdd / 2
    q = period / 8
    rises = [crossings(t, p, vth, rising=True) for p in pulses]
    falls = [crossings(t, p, vth, rising=False) for p in pulses]
    pairs, counts = [], []
    for k in range(4):
        tf, tr = falls[k], rises[(k + 1) % 4]
        tf = tf[(tf >= t1 - q) & (tf <= t2 + q)]
        if len(tf) == 0 or len(tr) == 0:
            raise TimingError(f"no crossing of p{k} falling or p{(k + 1) % 4} rising "
                              "near the window")
        j = np.clip(np.searchsorted(tr, tf), 1, len(tr) - 1) if len(tr) > 1 else \
            np.zeros(len(tf), dtype=int)
        if len(tr) > 1:
            j = np.where(np.abs(tr[j - 1] - tf) <= np.abs(tr[j] - tf), j - 1, j)
        near = tr[j]
        if np.any(np.abs(near - tf) > q):
            raise TimingError(f"a falling crossing of p{k} has no rising crossing of "
                              f"p{(k + 1) % 4} within an eighth of the period: a "
                              "pulse is inverted, swapped or missing")
        mid = 0.5 * (near + tf)
        sel = (mid >= t1) & (mid <= t2)
        used = set(j[sel].tolist())
        inner = np.nonzero((tr >= t1 + q) & (tr <= t2 - q))[0]
        if any(i not in used for i in inner):
            raise TimingError(f"a rising crossing of p{(k + 1) % 4} in the window pairs "
                              f"with no falling crossing of p{k}")
        if np.count_nonzero(sel) < 2:
            raise TimingError(f"fewer than two handovers p{k} -> p{(k + 1) % 4} in the window")
        pairs.append((tf[sel], near[sel]))
        counts.append(int(np.count_nonzero(sel)))
    if max(counts) - min(counts) > 1:
        raise TimingError("the four handovers have different counts in the window: "
                          + " / ".join(str(c) for c in counts))
    return pairs


def slot_skew(t, p0, p1, p2, p3, vdd, t1, t2, period):
    """(skew_ps, widths_ps) of the four symbol slots set by pulses p0..p3 over
    the handovers in [t1, t2]: widths_ps[k] is slot k (pulse pk's, from handover
    p(k-1) -> pk to pk -> p(k+1)), skew_ps the widest minus the narrowest, in ps.

    Raises TimingError when the window, the period or vdd is not valid, the
    waves do not cover the window, a wave is garbled (timing.crossings()), a
    falling crossing of p_k has no rising crossing of p_(k+1) within an eighth of
    the period (an inverted, swapped or missing pulse), a handover strays more
    than a twentieth of the period from its mean, a rising crossing of p_(k+1) in
    the window pairs with no falling one of p_k, a handover has fewer than two
    crossing pairs in the window or a different count from the others, or the
    four slots do not add up to one period (handovers out of pulse order)."""
    means = []
    for k, (tf, tr) in enumerate(_handovers(t, p0, p1, p2, p3, vdd, t1, t2, period)):
        mid = 0.5 * (tf + tr)
        # circular mean of the times modulo the period, about the first
        d = np.mod(mid - mid[0] + period / 2, period) - period / 2
        if np.max(np.abs(d - np.mean(d))) > period / 20:
            raise TimingError(f"a handover p{k} -> p{(k + 1) % 4} strays "
                              f"{1e12 * np.max(np.abs(d - np.mean(d))):.0f} ps from its mean: "
                              "an edge is early or late")
        means.append(np.mod(mid[0] + np.mean(d), period))
    widths = [np.mod(means[k] - means[(k - 1) % 4], period) for k in range(4)]
    if abs(sum(widths) - period) > 1e-6 * period:
        raise TimingError("the four slots do not add up to one period: the handovers are "
                          "not in pulse order")
    w_ps = [float(x * 1e12) for x in widths]
    return max(w_ps) - min(w_ps), w_ps


def pulse_overlaps(t, p0, p1, p2, p3, vdd, t1, t2, period):
    """Overlaps of adjacent pulses, in ps: overlap k is the mean, over the
    handovers p_k -> p_(k+1) whose midpoints lie in [t1, t2], of p_k's falling
    crossing of vdd/2 less p_(k+1)'s rising crossing (positive: both pulses are
    above vdd/2 for that long; negative: a gap). Returns the four overlaps
    (k = 0..3). Raises TimingError as slot_skew() does, and when one overlap
    strays more than a twentieth of the period from its mean."""
    out = []
    for k, (tf, tr) in enumerate(_handovers(t, p0, p1, p2, p3, vdd, t1, t2, period)):
        ov = tf - tr
        if np.max(np.abs(ov - np.mean(ov))) > period / 20:
            raise TimingError(f"the overlap p{k} -> p{(k + 1) % 4} strays "
                              f"{1e12 * np.max(np.abs(ov - np.mean(ov))):.0f} ps from its mean")
        out.append(float(np.mean(ov) * 1e12))
    return out


def _grid_phase(tc, period, name):
    """Circular mean of crossing times tc modulo period, in [0, period)."""
    if len(tc) < 2:
        raise TimingError(f"fewer than two crossings of {name} in the window: it never moved")
    ang = 2 * np.pi * np.asarray(tc) / period
    c, s = np.mean(np.cos(ang)), np.mean(np.sin(ang))
    if np.hypot(c, s) < 1e-6:
        raise TimingError(f"the crossings of {name} lie all round the period: no grid")
    phase = np.mod(np.arctan2(s, c) / (2 * np.pi) * period, period)
    d = np.mod(np.asarray(tc) - phase + period / 2, period) - period / 2
    if np.max(np.abs(d)) > period / 4:
        raise TimingError(f"a crossing of {name} strays {1e12 * np.max(np.abs(d)):.0f} ps "
                          "from its phase: it is off the symbol grid")
    return float(phase), float(np.std(d))


def pair_skew(t, a_p, a_n, b_p, b_n, t1, t2, period, names=("a", "b")):
    """(skew_s, n_a, n_b, spread_a_s, spread_b_s): the phase of a = a_p - a_n's
    zero crossings in [t1, t2] minus that of b = b_p - b_n's, modulo period,
    wrapped into [-period/2, period/2) (see the module's text), the crossing
    counts and each signal's spread (standard deviation of its crossing times
    about its phase). Raises TimingError on a garbled wave, a window the waves do
    not cover, fewer than two crossings of either, or a crossing off the grid."""
    if not (np.isfinite(t1) and np.isfinite(t2) and t1 < t2) or not period > 0:
        raise TimingError("the window must be t1 < t2 and the period positive")
    tt = np.asarray(t, dtype=float)
    if tt.ndim != 1 or len(tt) < 2 or not (tt[0] <= t1 and tt[-1] >= t2):
        raise TimingError("the waves do not cover the window")
    out = []
    for name, p, n in ((names[0], a_p, a_n), (names[1], b_p, b_n)):
        d = np.asarray(p, dtype=float) - np.asarray(n, dtype=float)
        tc = crossings(tt, d, 0.0)
        tc = tc[(tc >= t1) & (tc <= t2)]
        ph, spread = _grid_phase(tc, period, name)
        out.append((ph, len(tc), spread))
    skew = np.mod(out[0][0] - out[1][0] + period / 2, period) - period / 2
    return float(skew), out[0][1], out[1][1], out[0][2], out[1][2]
