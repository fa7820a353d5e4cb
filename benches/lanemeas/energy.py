"""Energy per bit of the lane: mean power drawn from the lane's supply and its
reference current over the compared window, divided by the bit rate.

    P = mean over [t1, t2] of (vdd * i_vdd(t) + v_iref(t) * i_ref)
    E = P / bitrate

i_vdd is the current the lane draws from its supply (positive when drawn)."""
import numpy as np


def mean_over(t, y, t1, t2):
    """Time average of y over [t1, t2] by the trapezoid rule on y interpolated
    at the window's ends."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if not t[0] <= t1 < t2 <= t[-1]:
        raise ValueError("averaging window lies outside the waveform")
    inside = (t > t1) & (t < t2)
    tt = np.concatenate(([t1], t[inside], [t2]))
    yy = np.interp(tt, t, y)
    return float(np.sum((yy[1:] + yy[:-1]) * np.diff(tt)) / 2 / (t2 - t1))


def energy_pj_per_bit(t, i_vdd, vdd, v_iref, i_ref, t1, t2, bitrate=8e9):
    if bitrate <= 0 or vdd <= 0:
        raise ValueError("bit rate and supply must be positive")
    p = vdd * mean_over(t, i_vdd, t1, t2) + i_ref * mean_over(t, v_iref, t1, t2)
    if p <= 0:
        raise ValueError("the lane drew no power: supply current sign or probe is wrong")
    return p / bitrate * 1e12
