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
