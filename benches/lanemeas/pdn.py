"""The supply network's impedance peak, from an ac run's table.

peak(f, z, f_lo, f_hi, per_decade): the largest |Z| over [f_lo, f_hi] and the
frequency where it sits, from the points of the table that lie in the band. The
table must cover the whole band (its first point at or below f_lo, its last at
or above f_hi, within 1e-6 of a decade) and hold at least per_decade points a
decade there: no two neighbouring points of the band more than 1 / per_decade
of a decade apart. The peak is that of the points (no interpolation): with 20
points a decade a resonance of Q up to about 10 is read within a few per cent.

A parallel resonator (L with a small series R, across C) fed by a 1 A current
gives |Z| = sqrt(L / C) x Q at f0 = 1 / (2 pi sqrt(L C)); the tests hold peak()
to that.

read_table(path, names): the wrdata table of an ac run ({name: array}, the
first column the frequency), each name in names required.

Both raise PdnError on a missing file, a garbled, short or non-finite table, a
frequency that does not increase, a band the table does not cover, too few
points a decade, or an impedance that is not positive.
"""
import math

import numpy as np

from . import spicedata


class PdnError(ValueError):
    pass


def read_table(path, names):
    try:
        return spicedata.read_wrdata(path, need=names)
    except spicedata.DataError as e:
        raise PdnError(str(e)) from e


def peak(f, z, f_lo, f_hi, per_decade):
    """(largest |Z|, its frequency) of z over the band [f_lo, f_hi]."""
    if f is None or z is None:
        raise PdnError("no impedance table")
    f = np.asarray(f, dtype=float)
    z = np.asarray(z, dtype=float)
    if f.ndim != 1 or f.shape != z.shape or len(f) < 2:
        raise PdnError("frequency and impedance must be equal 1-D arrays of 2 points or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(z))):
        raise PdnError("the table holds a non-finite value")
    if not (0 < f_lo < f_hi) or not per_decade > 0:
        raise PdnError("the band must be 0 < f_lo < f_hi, with points a decade > 0")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise PdnError("the frequencies are not positive and increasing")
    tol = 1e-6      # of a decade: the rounding of the run's own grid
    lf = np.log10(f)
    if lf[0] > math.log10(f_lo) + tol or lf[-1] < math.log10(f_hi) - tol:
        raise PdnError(f"the table spans {f[0]:.4g} .. {f[-1]:.4g} Hz, not the whole band "
                       f"{f_lo:.4g} .. {f_hi:.4g} Hz")
    inside = (lf >= math.log10(f_lo) - tol) & (lf <= math.log10(f_hi) + tol)
    idx = np.flatnonzero(inside)
    if len(idx) == 0:
        raise PdnError("no point of the table lies in the band")
    # a band edge that is not itself a point is covered by the point beyond it
    lo, hi = idx[0], idx[-1]
    if lf[lo] > math.log10(f_lo) + tol:
        lo -= 1
    if lf[hi] < math.log10(f_hi) - tol:
        hi += 1
    span = np.diff(lf[lo:hi + 1])
    if len(span) == 0 or np.max(span) > 1 / per_decade + tol:
        raise PdnError(f"fewer than {per_decade:g} points a decade in the band "
                       f"(widest step {np.max(span) if len(span) else float('inf'):.4f} "
                       "of a decade)")
    zb = z[inside]
    if np.any(zb <= 0):
        raise PdnError("an impedance magnitude in the band is not positive")
    k = int(np.argmax(zb))
    return float(zb[k]), float(f[inside][k])
