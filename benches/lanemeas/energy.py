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


def farend_share_pj_per_bit(t, v_padp, v_padn, v_fp, v_fn, vtt, r_fe, t1, t2, bitrate=8e9):
    """Power that the far end's termination supply delivers into the lane at its
    pads, over [t1, t2], per bit:

        P_fe = mean( v_padp * (vtt - v_fp) / r_fe + v_padn * (vtt - v_fn) / r_fe )

    The current into each pad is taken as the current of its far-end resistor:
    the channel's only DC path is its series branches, and the charge of its
    shunt capacitors averages out over a long window (an estimate, so named)."""
    if r_fe <= 0 or bitrate <= 0:
        raise ValueError("far-end resistance and bit rate must be positive")
    v_padp, v_padn, v_fp, v_fn = (np.asarray(x, dtype=float) for x in (v_padp, v_padn, v_fp, v_fn))
    p = v_padp * (vtt - v_fp) / r_fe + v_padn * (vtt - v_fn) / r_fe
    pm = mean_over(t, p, t1, t2)
    if pm <= 0:
        raise ValueError("the far end delivered no power into the pads: a probe or sign is wrong")
    return pm / bitrate * 1e12
