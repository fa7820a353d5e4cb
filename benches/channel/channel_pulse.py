"""Pulse response of the channel model two ways, and the helpers that read ngspice.

    python3 benches/channel/channel_pulse.py [--dir DIR] [--line]

Runs two ngspice decks on `channel` (benches/channel/channel.sp; `--line` for
`channel_line`, the line alone), one leg driven from 50 ohm and loaded with 50 ohm:
  - ac: S21 on a uniform grid 0 .. FMAX_HZ in steps of DF_HZ (S21 = 2 v(far) / v_oc);
  - tran: a one-UI pulse (250 ps between the 50 % points, EDGE_S linear edges)
    from the source; v(far) written every step.
It then forms the pulse response from the ac run by an inverse FFT of
S21(f) / 2 x X(f), X the exact spectrum of the same trapezoid, compares it with the
transient, and prints name = value figures: the peak of each, their difference, the
RMS difference over the first COMPARE_S, and the cursors h(-1) .. h3 sampled at the
peak a UI apart, as fractions of the DC gain S21(0) / 2 (their sum over all k is 1).

Equations:
  trapezoid of 50 % width W and 0-100 % edges tr, rise starting at t0:
    x(t) = (1/tr) [q(t-t0) - q(t-t0-tr) - q(t-t0-W) + q(t-t0-W-tr)], q(t) = t u(t)
    X(f) = W sinc(f W) sinc(f tr) exp(-j 2 pi f (t0 + (W + tr)/2)), sinc(x) = sin(pi x)/(pi x)
  load voltage for a source of open-circuit voltage x(t): Y(f) = S21(f) / 2 X(f)
  inverse transform on the grid f_k = k df:  y(n dt) = N df irfft(Y)[n], dt = 1 / (N df)
  (time window 1 / df; the response must have died out within it).

Every reader fails loudly: a missing file, a non-numeric field, a wrong column
count, too few rows, a non-finite value, or a frequency grid that is not uniform
from 0 raises OutputError; an ngspice run that exits non-zero or prints an error
raises NgspiceError.
"""
import argparse
import math
import os
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))   # benches/
import spicerun  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
CHANNEL_SP = os.path.join(HERE, "channel.sp")

UI_S = 250e-12          # one PAM4 symbol at 4 GBd
EDGE_S = 30e-12         # 0-100 % edges of the test pulse
T0_S = 100e-12          # start of the pulse's rise
FMAX_HZ = 40e9          # top of the ac grid (the ladder's cells cut off at 31.8 GHz)
DF_HZ = 20e6            # ac grid step: time window 1 / DF = 50 ns
TSTOP_S = 6e-9          # transient length
TSTEP_S = 1e-12         # transient step (also its largest step)
COMPARE_S = 5e-9        # window of the RMS comparison, from t = 0
RTERM_OHM = 50.0
CURSORS = (-1, 0, 1, 2, 3)


class OutputError(RuntimeError):
    """An ngspice output file is missing or cannot be read as expected."""


class NgspiceError(RuntimeError):
    """An ngspice run failed."""


# ---- running ngspice: the project's one runner (benches/spicerun.py) ----------------
def run_deck(text, workdir, name="deck.sp", timeout_s=300):
    """Run one deck through benches/spicerun.py; its error rule raises NgspiceError."""
    try:
        return spicerun.run(text, workdir, name=name, timeout_s=timeout_s)
    except spicerun.SpiceError as e:
        raise NgspiceError(str(e)) from e


figures = spicerun.figures


# ---- reading its output --------------------------------------------------------------
def read_wrdata(path, ncols, min_rows=2):
    """Numeric table written by ngspice's wrdata (one header line of names allowed)."""
    if not os.path.isfile(path):
        raise OutputError(f"{path}: no such output file")
    rows = []
    with open(path) as f:
        lines = f.read().splitlines()
    for i, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        try:
            vals = [float(x) for x in fields]
        except ValueError:
            if i == 0 and not rows:
                continue                          # the header of vector names
            raise OutputError(f"{path}:{i+1}: not numeric: {line[:80]!r}") from None
        if len(vals) != ncols:
            raise OutputError(f"{path}:{i+1}: {len(vals)} columns, expected {ncols}")
        rows.append(vals)
    if len(rows) < min_rows:
        raise OutputError(f"{path}: {len(rows)} data rows, expected at least {min_rows}")
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise OutputError(f"{path}: non-finite values")
    return a


def read_ac(path):
    """(f, v) of one complex vector written as 'f re im' (wr_singlescale)."""
    a = read_wrdata(path, 3)
    return a[:, 0], a[:, 1] + 1j * a[:, 2]


def read_tran(path):
    """(t, v) of one real vector written as 't v'; time must increase."""
    a = read_wrdata(path, 2)
    if np.any(np.diff(a[:, 0]) <= 0):
        raise OutputError(f"{path}: time does not increase")
    return a[:, 0], a[:, 1]


def s21_from_load(v_load, v_open=1.0):
    """S21 between equal source and load resistances: 2 V_load / V_open-circuit."""
    return 2.0 * np.asarray(v_load) / v_open


def grid_step(f):
    """df of a uniform grid that starts at 0 Hz; raises otherwise."""
    f = np.asarray(f, dtype=float)
    if len(f) < 3 or f[0] != 0.0:
        raise OutputError("frequency grid must start at 0 Hz with at least 3 points")
    df = f[1] - f[0]
    if df <= 0 or np.max(np.abs(np.diff(f) - df)) > 1e-6 * df:
        raise OutputError("frequency grid is not uniform")
    return df


# ---- the pulse and the inverse transform -------------------------------------------
def trapezoid_spectrum(f, t0=T0_S, tr=EDGE_S, width=UI_S):
    f = np.asarray(f, dtype=float)
    return (width * np.sinc(f * width) * np.sinc(f * tr)
            * np.exp(-2j * math.pi * f * (t0 + (width + tr) / 2)))


def trapezoid(t, t0=T0_S, tr=EDGE_S, width=UI_S):
    q = lambda x: np.where(x > 0, x, 0.0)                     # noqa: E731
    t = np.asarray(t, dtype=float)
    return (q(t - t0) - q(t - t0 - tr) - q(t - t0 - width) + q(t - t0 - width - tr)) / tr


def pulse_response(f, s21, t0=T0_S, tr=EDGE_S, width=UI_S, oversample=4):
    """(t, y): load voltage for a trapezoid of open-circuit amplitude 1 (IFFT)."""
    df = grid_step(f)
    y_f = np.asarray(s21) / 2.0 * trapezoid_spectrum(f, t0, tr, width)
    n = 2 * (len(f) - 1) * oversample
    y = np.fft.irfft(y_f, n) * n * df
    return np.arange(n) / (n * df), y


def peak_time(t, y, half_s=10e-12):
    """Time of the largest sample, refined by a parabola through the samples within
    half_s of it (the grids of the IFFT and of the transient differ)."""
    i = int(np.argmax(y))
    sel = np.abs(t - t[i]) <= half_s
    if np.count_nonzero(sel) < 3:
        return float(t[i])
    a, b, _ = np.polyfit(t[sel] - t[i], y[sel], 2)
    if a >= 0:
        return float(t[i])
    return float(t[i] - b / (2 * a))


def cursors(t, y, gain_dc, ui=UI_S, ks=CURSORS):
    """(t_peak, {k: y(t_peak + k ui) / gain_dc}): the pulse response sampled at its
    peak and a whole number of UI from it, as fractions of the DC gain."""
    tp = peak_time(t, y)
    return tp, {k: float(np.interp(tp + k * ui, t, y)) / gain_dc for k in ks}


def compare(t_ifft, y_ifft, t_tran, y_tran, window_s=COMPARE_S):
    """Peak of each, and the RMS difference over [0, window] on the transient's times."""
    sel = t_tran <= window_s
    if t_tran[-1] < window_s * 0.999:
        raise OutputError(f"transient ends at {t_tran[-1]:.3g} s, before the window")
    y_i = np.interp(t_tran[sel], t_ifft, y_ifft)
    # trapezoidal time average: the transient's steps are not uniform
    tt = t_tran[sel]
    d2 = (y_tran[sel] - y_i) ** 2
    rms = math.sqrt(np.sum((d2[1:] + d2[:-1]) / 2 * np.diff(tt)) / (tt[-1] - tt[0]))
    return dict(peak_ifft=float(np.max(y_ifft)), peak_tran=float(np.max(y_tran)),
                rms_diff=rms)


# ---- decks ---------------------------------------------------------------------------
def dut_channel(subckt="channel", path=CHANNEL_SP):
    """The channel between nodes near and far, leg n terminated at both ends."""
    return (f".include {path}\n",
            f"xdut near nn far fn 0 {subckt}\n"
            f"rnn nn 0 {RTERM_OHM:g}\n"
            f"rfn fn 0 {RTERM_OHM:g}\n")


def ac_deck(dut, fmax=FMAX_HZ, df=DF_HZ, out="ac.txt"):
    cells, body = dut
    npts = int(round(fmax / df)) + 1
    return (f"* S21 of a two-port between {RTERM_OHM:g} ohm ends, uniform grid from 0 Hz\n"
            f"* ---- models and cells\n{cells}"
            f"* ---- sources: open-circuit ac amplitude 1 V through the source resistance\n"
            f"vs src 0 dc 0 ac 1\n"
            f"rs src near {RTERM_OHM:g}\n"
            f"* ---- device under test and its load\n{body}"
            f"rl far 0 {RTERM_OHM:g}\n"
            f"* ---- analysis\n"
            f".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            f"ac lin {npts} 0 {fmax:g}\n"
            f"wrdata {out} v(far)\n.endc\n.end\n")


def tran_deck(dut, t0=T0_S, tr=EDGE_S, width=UI_S, tstop=TSTOP_S, tstep=TSTEP_S,
              out="tran.txt"):
    cells, body = dut
    return (f"* one-UI pulse through a two-port between {RTERM_OHM:g} ohm ends\n"
            f"* ---- models and cells\n{cells}"
            f"* ---- sources: trapezoid of 1 V open circuit, 50 % width {width:g} s\n"
            f"vs src 0 pulse(0 1 {t0:g} {tr:g} {tr:g} {width - tr:g} 1)\n"
            f"rs src near {RTERM_OHM:g}\n"
            f"* ---- device under test and its load\n{body}"
            f"rl far 0 {RTERM_OHM:g}\n"
            f"* ---- analysis\n"
            f".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            f"tran {tstep:g} {tstop:g} 0 {tstep:g}\n"
            f"wrdata {out} v(far)\n.endc\n.end\n")


def run_both(dut, workdir):
    """Run the ac and the tran deck of one DUT; return everything the figures need."""
    run_deck(ac_deck(dut), workdir, "ac.sp")
    f, v = read_ac(os.path.join(workdir, "ac.txt"))
    s21 = s21_from_load(v)
    run_deck(tran_deck(dut), workdir, "tran.sp")
    t_tr, y_tr = read_tran(os.path.join(workdir, "tran.txt"))
    t_if, y_if = pulse_response(f, s21)
    gain_dc = s21[0].real / 2.0            # load voltage per volt at DC
    cmp_ = compare(t_if, y_if, t_tr, y_tr)
    tp, h = cursors(t_if, y_if, gain_dc)
    tp_tr, h_tr = cursors(t_tr, y_tr, gain_dc)
    ks = np.arange(-4, int((t_if[-1] - tp) / UI_S))
    h_sum = float(np.sum(np.interp(tp + ks * UI_S, t_if, y_if))) / gain_dc
    return dict(f=f, s21=s21, t_ifft=t_if, y_ifft=y_if, t_tran=t_tr, y_tran=y_tr,
                gain_dc=gain_dc, t_peak=tp, h=h, t_peak_tran=tp_tr, h_tran=h_tr,
                h_sum=h_sum, **cmp_)


def print_figures(r, tag):
    print(f"{tag}_gain_dc = {2*r['gain_dc']:.6f}")
    print(f"{tag}_peak_ifft = {r['peak_ifft']:.6f}")
    print(f"{tag}_peak_tran = {r['peak_tran']:.6f}")
    print(f"{tag}_peak_diff_pct = {100*(r['peak_tran']/r['peak_ifft']-1):.4f}")
    print(f"{tag}_rms_diff_pct_of_peak = {100*r['rms_diff']/r['peak_ifft']:.4f}")
    print(f"{tag}_t_peak_ps = {r['t_peak']*1e12:.2f}")
    for k, v in r["h"].items():
        name = f"h_m{-k}" if k < 0 else f"h{k}"
        print(f"{tag}_{name} = {v:.4f}")
    for k, v in r["h_tran"].items():
        name = f"h_m{-k}" if k < 0 else f"h{k}"
        print(f"{tag}_{name}_tran = {v:.4f}")
    print(f"{tag}_h_sum = {r['h_sum']:.4f}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--dir", default=None, help="run folder (default: a temporary one)")
    ap.add_argument("--line", action="store_true", help="the line alone, no pads")
    a = ap.parse_args()
    subckt = "channel_line" if a.line else "channel"
    if a.dir:
        r = run_both(dut_channel(subckt), a.dir)
    else:
        with tempfile.TemporaryDirectory() as d:
            r = run_both(dut_channel(subckt), d)
    print_figures(r, "line" if a.line else "pads")
    return 0


if __name__ == "__main__":
    sys.exit(main())
