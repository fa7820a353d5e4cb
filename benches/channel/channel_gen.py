"""Generate benches/channel/channel.sp, the project's own differential channel model.

    python3 benches/channel/channel_gen.py            # writes benches/channel/channel.sp, prints the design
    python3 benches/channel/channel_gen.py --check    # prints the design, writes nothing
    python3 benches/channel/channel_gen.py --family build/channels   # every member of FAMILY

The channel is bench side (not IP): two identical, uncoupled single-ended legs
(np -> fp, nn -> fn), each an RLGC ladder with skin loss and dielectric loss, 50 ohm
a leg (100 ohm differential), 8.0 dB insertion loss at 2 GHz between 50 ohm ends
for the line alone, plus 200 fF of pad and ESD capacitance to vss at each end of
each leg. It is the project's own model; no standard is claimed.

Equations, per leg, as totals over the whole line (f0 = 2 GHz, w = 2 pi f):

 (1) Lossless part at f0:  L(f0) = Z0 td,  C(f0) = td / Z0.
 (2) Loss budget at f0:    a0 = IL0_dB ln(10) / 20 nepers, split into a skin and a
                           dielectric share: a_s = k_s a0, a_d = (1 - k_s) a0.
     Low-loss line:        a = R / (2 Z0) + G Z0 / 2, so
                           r_0 = 2 Z0 a_s (skin resistance at f0),
                           g_0 = 2 a_d / Z0 (dielectric conductance at f0).
 (3) Targets:              R(f) = r_dc + r_0 sqrt(f / f0),  G(f) = g_0 f / f0.
 (4) Skin branches:        Zs(jw) = sum_k r_sk jw / (jw + w_k): branch k is r_sk in
                           parallel with l_sk = r_sk / w_k, the K branches in series.
                           Re Zs rises from 0 (DC) to sum r_sk; Im Zs / w is the
                           internal inductance, falling with f as it should.
 (5) Dielectric branches:  Yd(jw) = sum_k g_dk jw / (jw + u_k): branch k is
                           r_dk = 1 / g_dk in series with c_dk = g_dk / u_k, node to
                           vss. Re Yd rises like f over the band; Im Yd / w is the
                           extra low-frequency capacitance (causal dispersion).
 (6) Fits:                 Re Zs = r_0 sqrt(f / f0) and Re Yd = g_0 f / f0 by
                           non-negative least squares on the relative error over
                           FIT_BAND_HZ; the K corners log-spaced between two ends
                           picked on a fixed grid to minimise the largest relative
                           error (minimax over the grid, fixed count).
 (7) Lossless elements:    l_ext = L(f0) - Im Zs(f0) / w0,
                           c_inf = C(f0) - Im Yd(f0) / w0,
                           so that at f0 the line's L and C give Z0 and td.
 (8) Ladder:               nsec sections. Section s holds two lossless pi cells
                           (series l_ext / (2 nsec), shunt c_inf / (2 nsec)) and 1/nsec
                           of the loss: r_dc / nsec and the skin branches (values
                           r_sk / nsec, l_sk / nsec) in series with its first cell's
                           inductor; the dielectric branches (r_dk nsec, c_dk / nsec)
                           at its middle node. The end nodes carry c_inf / (4 nsec).
                           LC cell cutoff f_c = 2 nsec / (pi td) with the line's L
                           and C at f0; far above the corners only l_ext and c_inf
                           remain and it is 2 nsec / (pi sqrt(l_ext c_inf)). The
                           loss repeats every td / nsec, a period whose first Bragg
                           frequency nsec / (2 td) is also far above the band.
 (9) Exact loss:           one common factor on r_0 and g_0 (the split kept) is
                           solved (secant, fixed count) so that the ladder's own S21
                           (ABCD cascade of the same elements, 50 ohm ends, no pads)
                           is IL0_dB at f0. ngspice's ac bench
                           (benches/channel/channel_ac.sp) measures the same figure.
(10) Pads:                 cpad = 200 fF from each of np, nn, fp, fn to vss, four
                           named elements in `channel`; `channel_line` is the line alone.

The report compares the ladder's S21 with the distributed line of the same
R, L, G, C (eq. 4 to 7): the difference is the ladder's discretisation error.
"""
import argparse
import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
OUT = os.path.join(HERE, "channel.sp")

# ---- design inputs ---------------------------------------------------------------
Z0_OHM = 50.0            # a leg (100 ohm differential)
TD_S = 0.4e-9            # one-way delay at f0
F0_HZ = 2.0e9            # the loss is specified here (Nyquist of 4 GBd)
IL0_DB = 8.0             # insertion loss of the line alone at f0, 50 ohm ends
K_SKIN = 0.5             # share of the loss at f0 that is skin (series) loss
RDC_OHM = 2.0            # DC resistance of one leg
NSEC = 20                # sections a leg: LC cell cutoff 2 NSEC / (pi TD) = 31.8 GHz
N_SKIN = 3               # skin branches (eq. 4)
N_DIEL = 3               # dielectric branches (eq. 5)
CPAD_F = 200e-15         # pad and ESD capacitance at each end of each leg
FIT_BAND_HZ = (50e6, 10e9)      # band of the fits (eq. 6)
FIT_POINTS = 300
CORNER_LO_HZ = (3e6, 300e6)     # grid of the lowest corner (eq. 6)
CORNER_HI_HZ = (2e9, 40e9)      # grid of the highest corner
CORNER_GRID = 21                # grid points on each end
SCALE_ITERS = 30                # secant steps of eq. (9), limit by count
CHECK_HZ = (0.1e9, 1e9, 2e9, 4e9, 6e9, 8e9, 10e9)


def nnls(a, b, iters=200):
    """Non-negative least squares, min |a x - b| with x >= 0 (C. L. Lawson and
    R. J. Hanson, "Solving Least Squares Problems", 1974, chapter 23), limited by
    count; raises when it does not converge."""
    n = a.shape[1]
    x = np.zeros(n)
    passive = np.zeros(n, dtype=bool)
    for _ in range(iters):
        grad = a.T @ (b - a @ x)
        free = np.where(passive, -np.inf, grad)
        if passive.all() or np.max(free) <= 1e-12:
            return x
        passive[np.argmax(free)] = True
        for _ in range(iters):
            z = np.zeros(n)
            z[passive], *_ = np.linalg.lstsq(a[:, passive], b, rcond=None)
            if np.all(z[passive] > 0):
                x = z
                break
            neg = passive & (z <= 0)
            t = np.min(x[neg] / (x[neg] - z[neg]))
            x = x + t * (z - x)
            passive &= x > 1e-15
    raise RuntimeError("nnls did not converge")


def fit_branches(shape, nbranch):
    """Eq. (6): corners (Hz) and weights of sum_k x_k w^2 / (w^2 + c_k^2) = shape(f)."""
    f = np.logspace(math.log10(FIT_BAND_HZ[0]), math.log10(FIT_BAND_HZ[1]), FIT_POINTS)
    w = 2 * math.pi * f
    target = shape(f)
    best = (math.inf, None, None)
    for lo in np.logspace(*np.log10(CORNER_LO_HZ), CORNER_GRID):
        for hi in np.logspace(*np.log10(CORNER_HI_HZ), CORNER_GRID):
            corners = np.logspace(math.log10(lo), math.log10(hi), nbranch)
            c = 2 * math.pi * corners
            basis = w[:, None] ** 2 / (w[:, None] ** 2 + c[None, :] ** 2)
            x = nnls(basis / target[:, None], np.ones_like(target))
            if np.any(x <= 0):
                continue                    # a branch unused: not this corner set
            err = float(np.max(np.abs(basis @ x / target - 1)))
            if err < best[0]:
                best = (err, corners, x)
    if best[1] is None:
        raise RuntimeError("no corner set gave all branches positive")
    return best


def design(il0_db=IL0_DB):
    """Return a dict of one leg's totals (eq. 1 to 9)."""
    a0 = il0_db * math.log(10) / 20.0                                      # (2)
    w0 = 2 * math.pi * F0_HZ
    skin_err, skin_hz, rk1 = fit_branches(lambda f: np.sqrt(f / F0_HZ), N_SKIN)
    diel_err, diel_hz, gk1 = fit_branches(lambda f: f / F0_HZ, N_DIEL)
    wk = 2 * math.pi * skin_hz
    uk = 2 * math.pi * diel_hz

    def build(scale):
        r0 = 2 * Z0_OHM * K_SKIN * a0 * scale                              # (2)
        g0 = 2 * (1 - K_SKIN) * a0 / Z0_OHM * scale
        rk = rk1 * r0                                                      # (4)
        gk = gk1 * g0                                                      # (5)
        zs0 = np.sum(rk * 1j * w0 / (1j * w0 + wk))
        yd0 = np.sum(gk * 1j * w0 / (1j * w0 + uk))
        l_ext = Z0_OHM * TD_S - zs0.imag / w0                              # (7)
        c_inf = TD_S / Z0_OHM - yd0.imag / w0
        if l_ext <= 0 or c_inf <= 0:
            raise RuntimeError("internal L or extra C exceed the line's own: longer td")
        return dict(td=TD_S, nsec=NSEC, r0=r0, g0=g0, rdc=RDC_OHM, l_ext=l_ext,
                    c_inf=c_inf, rk=rk, lk=rk / wk, wk=wk, gk=gk, ck=gk / uk, uk=uk,
                    skin_fit_err=skin_err, diel_fit_err=diel_err, scale=scale)

    def loss_db(scale):
        return -20 * math.log10(abs(s21_ladder(build(scale), [F0_HZ], 0.0)[0]))

    s_a, s_b = 1.0, 1.05                                                   # (9)
    l_a, l_b = loss_db(s_a), loss_db(s_b)
    for _ in range(SCALE_ITERS):
        if abs(l_b - il0_db) < 1e-7:
            return build(s_b)
        s_a, s_b, l_a = s_b, s_b + (il0_db - l_b) * (s_b - s_a) / (l_b - l_a), l_b
        l_b = loss_db(s_b)
    raise RuntimeError(f"loss did not converge: {l_b} dB")


# ---- the ladder of one leg, as an element list (the netlist and the ABCD share it)
def ladder(d):
    """One leg as a list of ('series', parts) and ('shunt', parts), node order a to b.

    parts: list of (kind, value) with kind 'l', 'r', 'rl' (r_sk || l_sk as a pair),
    'c', 'rc' (r_dk + c_dk in series, a pair)."""
    n = d["nsec"]
    if d.get("step"):
        return _ladder_step(d)
    lad = [("shunt", [("c", d["c_inf"] / (4 * n))])]
    for s in range(n):
        loss = [("l", d["l_ext"] / (2 * n)), ("r", d["rdc"] / n)]
        loss += [("rl", (d["rk"][k] / n, d["lk"][k] / n)) for k in range(len(d["rk"]))]
        lad.append(("series", loss))
        mid = [("c", d["c_inf"] / (2 * n))]
        mid += [("rc", (n / d["gk"][k], d["ck"][k] / n)) for k in range(len(d["gk"]))]
        lad.append(("shunt", mid))
        lad.append(("series", [("l", d["l_ext"] / (2 * n))]))
        last = s == n - 1
        lad.append(("shunt", [("c", d["c_inf"] / ((4 if last else 2) * n))]))
    return lad


def section_ratio(d, s):
    """Impedance ratio zr of section s (0-based): Z0_step / Z0 inside the step, else 1."""
    st = d.get("step")
    if st and st[0] <= s < st[1]:
        return st[2] / Z0_OHM
    return 1.0


def _ladder_step(d):
    """ladder() of a line whose sections step[0] .. step[1] - 1 (0-based) are at
    Z0_step = step[2]: every series element of such a section times zr = Z0_step / Z0,
    every shunt admittance divided by zr, so that its delay and loss per section
    (sqrt(Z Y)) stay those of the line and only its impedance (sqrt(Z / Y)) moves.
    A node between two sections carries a quarter cell of each (c_inf / (4 nsec) / zr)."""
    n = d["nsec"]
    q = [d["c_inf"] / (4 * n) / section_ratio(d, s) for s in range(n)]
    lad = [("shunt", [("c", q[0])])]
    for s in range(n):
        zr = section_ratio(d, s)
        loss = [("l", d["l_ext"] / (2 * n) * zr), ("r", d["rdc"] / n * zr)]
        loss += [("rl", (d["rk"][k] / n * zr, d["lk"][k] / n * zr)) for k in range(len(d["rk"]))]
        lad.append(("series", loss))
        mid = [("c", d["c_inf"] / (2 * n) / zr)]
        mid += [("rc", (n / d["gk"][k] * zr, d["ck"][k] / n / zr)) for k in range(len(d["gk"]))]
        lad.append(("shunt", mid))
        lad.append(("series", [("l", d["l_ext"] / (2 * n) * zr)]))
        lad.append(("shunt", [("c", q[s] + (q[s + 1] if s < n - 1 else 0.0))]))
    return lad


def abcd_series(z):
    one, zero = np.ones_like(z), np.zeros_like(z)
    return np.stack([np.stack([one, z], -1), np.stack([zero, one], -1)], -2)


def abcd_shunt(y):
    one, zero = np.ones_like(y), np.zeros_like(y)
    return np.stack([np.stack([one, zero], -1), np.stack([y, one], -1)], -2)


def s_from_abcd(m, z0=Z0_OHM):
    """(S21, S11) of a two-port between z0 ends."""
    a, b, c, dd = m[..., 0, 0], m[..., 0, 1], m[..., 1, 0], m[..., 1, 1]
    den = a + b / z0 + c * z0 + dd
    return 2 / den, (a + b / z0 - c * z0 - dd) / den


def abcd_ladder(d, f, cpad):
    s = 2j * math.pi * np.asarray(f, dtype=float) + 0j
    m = abcd_shunt(s * cpad)
    for kind, parts in ladder(d):
        tot = 0
        for p, v in parts:
            if p == "l":
                tot = tot + s * v
            elif p == "r":
                tot = tot + v
            elif p == "rl":
                tot = tot + v[0] * s * v[1] / (v[0] + s * v[1])
            elif p == "c":
                tot = tot + s * v
            elif p == "rc":
                tot = tot + 1 / (v[0] + 1 / (s * v[1]))
        m = m @ (abcd_series(tot) if kind == "series" else abcd_shunt(tot))
    return m @ abcd_shunt(s * cpad)


def s21_ladder(d, f, cpad):
    """S21 of one leg (the netlist's elements) plus pads, 50 ohm ends."""
    return s_from_abcd(abcd_ladder(d, f, cpad))[0]


def line_totals(d, f):
    """Total series impedance and shunt admittance of one leg (eq. 4 to 7)."""
    s = 2j * math.pi * np.asarray(f, dtype=float)[:, None] + 0j
    z = d["rdc"] + s[:, 0] * d["l_ext"] + np.sum(d["rk"] * s / (s + d["wk"]), axis=1)
    y = s[:, 0] * d["c_inf"] + np.sum(d["gk"] * s / (s + d["uk"]), axis=1)
    return z, y


def s21_distributed(d, f):
    z, y = line_totals(d, f)
    gl = np.sqrt(z * y)
    zc = np.sqrt(z / y)
    m = np.stack([np.stack([np.cosh(gl), zc * np.sinh(gl)], -1),
                  np.stack([np.sinh(gl) / zc, np.cosh(gl)], -1)], -2)
    return s_from_abcd(m)[0]


# ---- the netlist -----------------------------------------------------------------
def fmt(x):
    return f"{x:.6g}"


def leg_netlist(d):
    """channel_leg: the element list of ladder(), written with named parameters."""
    if d.get("step"):
        return _leg_netlist_step(d)
    n = d["nsec"]
    ks, kd = len(d["rk"]), len(d["gk"])
    w = []
    w.append(".subckt channel_leg a b vss")
    w.append("* end node a: a quarter of a section's lossless capacitance")
    w.append("cq0 a vss {c_inf/(4*nsec)}")
    for s in range(1, n + 1):
        u = "a" if s == 1 else f"u{s-1}"
        v = "b" if s == n else f"u{s}"
        m = f"m{s}"
        w.append(f"* section {s}: first cell, its series branch carries the section's loss")
        w.append(f"la{s} {u} x{s} {{l_ext/(2*nsec)}}")
        w.append(f"rdc{s} x{s} s{s}_0 {{r_dc/nsec}}")
        for k in range(1, ks + 1):
            right = m if k == ks else f"s{s}_{k}"
            w.append(f"rs{s}_{k} s{s}_{k-1} {right} {{r_s{k}/nsec}}")
            w.append(f"ls{s}_{k} s{s}_{k-1} {right} {{l_s{k}/nsec}}")
        w.append(f"* section {s}: middle node, lossless capacitance and dielectric branches")
        w.append(f"cm{s} {m} vss {{c_inf/(2*nsec)}}")
        for k in range(1, kd + 1):
            w.append(f"rd{s}_{k} {m} d{s}_{k} {{r_d{k}*nsec}}")
            w.append(f"cd{s}_{k} d{s}_{k} vss {{c_d{k}/nsec}}")
        w.append(f"* section {s}: second cell")
        w.append(f"lb{s} {m} {v} {{l_ext/(2*nsec)}}")
        if s < n:
            w.append(f"cu{s} {v} vss {{c_inf/(2*nsec)}}")
    w.append("* end node b: a quarter of a section's lossless capacitance")
    w.append(f"cq{n} b vss {{c_inf/(4*nsec)}}")
    w.append(".ends channel_leg")
    return w


def _leg_netlist_step(d):
    """channel_leg of a line with an impedance step (_ladder_step): the sections of
    the step carry the factor zr on every series element and 1 / zr on every shunt one."""
    n = d["nsec"]
    ks, kd = len(d["rk"]), len(d["gk"])
    zs = lambda s: "*zr" if section_ratio(d, s - 1) != 1.0 else ""          # noqa: E731
    ys = lambda s: "/zr" if section_ratio(d, s - 1) != 1.0 else ""          # noqa: E731
    qn = lambda s: "1/zr" if section_ratio(d, s - 1) != 1.0 else "1"        # noqa: E731
    w = []
    w.append(".subckt channel_leg a b vss")
    w.append("* end node a: a quarter of a section's lossless capacitance")
    w.append(f"cq0 a vss {{c_inf/(4*nsec){ys(1)}}}")
    for s in range(1, n + 1):
        u = "a" if s == 1 else f"u{s-1}"
        v = "b" if s == n else f"u{s}"
        m = f"m{s}"
        z, y = zs(s), ys(s)
        tag = " (impedance step: series x zr, shunt / zr)" if z else ""
        w.append(f"* section {s}{tag}: first cell, its series branch carries the section's loss")
        w.append(f"la{s} {u} x{s} {{l_ext/(2*nsec){z}}}")
        w.append(f"rdc{s} x{s} s{s}_0 {{r_dc/nsec{z}}}")
        for k in range(1, ks + 1):
            right = m if k == ks else f"s{s}_{k}"
            w.append(f"rs{s}_{k} s{s}_{k-1} {right} {{r_s{k}/nsec{z}}}")
            w.append(f"ls{s}_{k} s{s}_{k-1} {right} {{l_s{k}/nsec{z}}}")
        w.append(f"* section {s}: middle node, lossless capacitance and dielectric branches")
        w.append(f"cm{s} {m} vss {{c_inf/(2*nsec){y}}}")
        for k in range(1, kd + 1):
            w.append(f"rd{s}_{k} {m} d{s}_{k} {{r_d{k}*nsec{z}}}")
            w.append(f"cd{s}_{k} d{s}_{k} vss {{c_d{k}/nsec{y}}}")
        w.append(f"* section {s}: second cell")
        w.append(f"lb{s} {m} {v} {{l_ext/(2*nsec){z}}}")
        if s < n:
            w.append(f"cu{s} {v} vss {{c_inf/(4*nsec)*({qn(s)}+{qn(s+1)})}}")
    w.append("* end node b: a quarter of a section's lossless capacitance")
    w.append(f"cq{n} b vss {{c_inf/(4*nsec){ys(n)}}}")
    w.append(".ends channel_leg")
    return w


def netlist(d):
    n = d["nsec"]
    fc = 2 * n / (math.pi * d["td"])
    fb = n / (2 * d["td"])
    out = []
    w = out.append
    w("* channel.sp: GENERATED by benches/channel/channel_gen.py; do not edit, edit the generator")
    w("* and run: python3 benches/channel/channel_gen.py")
    w("*")
    w("* The project's own differential channel (bench side, not IP; no standard claimed).")
    w("* Two identical uncoupled legs np -> fp and nn -> fn, each an RLGC ladder of")
    w(f"* {n} sections with skin loss (r || l series branches, R rising like sqrt(f)) and")
    w("* dielectric loss (series r-c shunt branches, G rising like f); 50 ohm a leg,")
    w(f"* 100 ohm differential, delay {d['td']*1e9:.3g} ns at 2 GHz. Insertion loss of the line")
    w(f"* alone {IL0_DB:.1f} dB at 2 GHz between 50 ohm ends; measured by benches/channel/channel_ac.sp.")
    w("*")
    w("* Subcircuits:")
    w("*   channel_leg  a b vss            one leg, the line alone")
    w("*   channel_line np nn fp fn vss    two legs, the line alone")
    w("*   channel      np nn fp fn vss    two legs plus cpad (default 200 fF) from each")
    w("*                                   end of each leg to vss: cpad_np ... cpad_fn")
    w("* Ports: np, nn near end (from the pads), fp, fn far end (to the far-end")
    w("* termination), vss the reference; all analog, volts.")
    w("*")
    w("* Equations (benches/channel/channel_gen.py; one leg, totals over the line, f0 = 2 GHz):")
    w("*   L(f0) = Z0 td, C(f0) = td / Z0; loss a0 at f0 split k_s skin, 1 - k_s dielectric")
    w("*   R(f) = r_dc + r_0 sqrt(f/f0), r_0 = 2 Z0 a_s;  G(f) = g_0 f/f0, g_0 = 2 a_d / Z0")
    w("*   skin:  Zs = sum_k r_sk jw / (jw + w_k), branch k = r_sk || l_sk, l_sk = r_sk / w_k")
    w("*   diel:  Yd = sum_k g_dk jw / (jw + u_k), branch k = r_dk + c_dk in series,")
    w("*          r_dk = 1 / g_dk, c_dk = g_dk / u_k")
    w("*   l_ext = Z0 td - Im Zs(f0) / w0,  c_inf = td / Z0 - Im Yd(f0) / w0")
    w("*   section: two pi cells l_ext/(2 nsec), c_inf/(2 nsec); the first cell's series")
    w("*   branch adds r_dc/nsec and every skin branch / nsec, the middle node every")
    w("*   dielectric branch / nsec (r_dk nsec, c_dk / nsec); end nodes c_inf/(4 nsec).")
    fc2 = 2 * n / (math.pi * math.sqrt(d["l_ext"] * d["c_inf"]))
    w(f"*   LC cell cutoff 2 nsec / (pi td) = {fc/1e9:.1f} GHz (L, C at f0), "
      f"2 nsec / (pi sqrt(l_ext c_inf))")
    w(f"*   = {fc2/1e9:.1f} GHz (far above the corners); loss period td / nsec, first Bragg")
    w(f"*   frequency nsec / (2 td) = {fb/1e9:.1f} GHz.")
    w("*")
    w(f"* Design: Z0 = {Z0_OHM:g} ohm, td = {d['td']*1e9:g} ns, k_s = {K_SKIN:g}, "
      f"r_dc = {d['rdc']:g} ohm,")
    w(f"*   r_0 = {d['r0']:.4g} ohm, g_0 = {d['g0']*1e3:.4g} mS at 2 GHz (loss solve "
      f"factor {d['scale']:.4f});")
    w(f"*   largest fit error {FIT_BAND_HZ[0]/1e6:g} MHz to {FIT_BAND_HZ[1]/1e9:g} GHz: "
      f"skin {d['skin_fit_err']*100:.1f} %, dielectric {d['diel_fit_err']*100:.1f} %")
    if d.get("member"):
        w(f"* Family member '{d['member']}' (benches/channel/channel_gen.py FAMILY): "
          f"{FAMILY[d['member']]['what']}")
    if d.get("step"):
        st = d["step"]
        w(f"* Impedance step: sections {st[0] + 1} to {st[1]} of {n} "
          f"({st[0] * d['td'] / n * 1e9:.3g} to {st[1] * d['td'] / n * 1e9:.3g} ns from the near "
          f"end) at Z0 = {st[2]:g} ohm: their series")
        w("*   elements times zr = Z0_step / Z0, their shunt admittances / zr (same delay and loss")
        w("*   a section, sqrt(Z Y); impedance sqrt(Z / Y) times zr); a node between a stepped and")
        w("*   a plain section carries a quarter cell of each. The other elements are the nominal")
        w(f"*   line's; with the step its loss at 2 GHz, line alone, is {member_loss_db(d):.2f} dB "
          f"(ABCD cascade).")
    w("")
    w(f".param nsec = {n}")
    w(f".param l_ext = {fmt(d['l_ext'])}    $ H, lossless inductance of one leg")
    w(f".param c_inf = {fmt(d['c_inf'])}    $ F, lossless capacitance of one leg")
    w(f".param r_dc = {fmt(d['rdc'])}    $ ohm, DC resistance of one leg")
    if d.get("step"):
        w(f".param zr = {fmt(d['step'][2] / Z0_OHM)}    $ impedance ratio of the step sections")
    w("* skin branch k (one leg): r_sk || l_sk, corner f_k = r_sk / (2 pi l_sk)")
    for k in range(len(d["rk"])):
        w(f".param r_s{k+1} = {fmt(d['rk'][k])} l_s{k+1} = {fmt(d['lk'][k])}"
          f"    $ f_{k+1} = {d['wk'][k]/2/math.pi/1e9:.4g} GHz")
    w("* dielectric branch k (one leg): r_dk + c_dk to vss, corner u_k = 1 / (2 pi r_dk c_dk)")
    for k in range(len(d["gk"])):
        w(f".param r_d{k+1} = {fmt(1/d['gk'][k])} c_d{k+1} = {fmt(d['ck'][k])}"
          f"    $ u_{k+1} = {d['uk'][k]/2/math.pi/1e9:.4g} GHz")
    w("")
    out += leg_netlist(d)
    w("")
    w(".subckt channel_line np nn fp fn vss")
    w("xlp np fp vss channel_leg")
    w("xln nn fn vss channel_leg")
    w(".ends channel_line")
    w("")
    w(f".subckt channel np nn fp fn vss params: cpad={CPAD_F*1e15:g}f")
    w("xline np nn fp fn vss channel_line")
    w("* pad and ESD capacitance at each end of each leg")
    w("cpad_np np vss {cpad}")
    w("cpad_nn nn vss {cpad}")
    w("cpad_fp fp vss {cpad}")
    w("cpad_fn fn vss {cpad}")
    w(".ends channel")
    return "\n".join(out) + "\n"


def count_elements(lines):
    return sum(1 for l in lines if l[:1].lower() in "rlc")


def report(d):
    f = np.array(CHECK_HZ)
    s21, s11 = s_from_abcd(abcd_ladder(d, f, 0.0))
    s21p = s21_ladder(d, f, CPAD_F)
    dist = s21_distributed(d, f)
    z, y = line_totals(d, f)
    n_leg = count_elements(leg_netlist(d))
    n = d["nsec"]
    print(f"design: Z0 = {Z0_OHM:g} ohm a leg, td = {d['td']*1e9:g} ns, nsec = {n}, "
          f"LC cell cutoff = {2*n/(math.pi*d['td'])/1e9:.1f} GHz "
          f"({2*n/(math.pi*math.sqrt(d['l_ext']*d['c_inf']))/1e9:.1f} GHz with l_ext, c_inf), "
          f"loss Bragg = {n/(2*d['td'])/1e9:.1f} GHz")
    print(f"  one leg: l_ext = {d['l_ext']*1e9:.4f} nH, c_inf = {d['c_inf']*1e12:.4f} pF, "
          f"r_dc = {d['rdc']:g} ohm")
    print(f"  loss split at 2 GHz: skin {K_SKIN:g}, dielectric {1-K_SKIN:g}; "
          f"r_0 = {d['r0']:.4f} ohm, g_0 = {d['g0']*1e3:.4f} mS, factor {d['scale']:.4f}")
    print(f"  largest fit error: skin {d['skin_fit_err']*100:.2f} %, dielectric "
          f"{d['diel_fit_err']*100:.2f} %")
    for k in range(len(d["rk"])):
        print(f"  skin {k+1}: f_k = {d['wk'][k]/2/math.pi/1e9:8.4f} GHz  r = {d['rk'][k]:8.4f}"
              f" ohm  l = {d['lk'][k]*1e9:9.4f} nH   (one leg)")
    for k in range(len(d["gk"])):
        print(f"  diel {k+1}: u_k = {d['uk'][k]/2/math.pi/1e9:8.4f} GHz  r = {1/d['gk'][k]:9.2f}"
              f" ohm  c = {d['ck'][k]*1e12:8.5f} pF   (one leg)")
    print(f"  elements: {n_leg} a leg, {2*n_leg + 4} in channel (two legs and four pads)")
    print("  f_GHz   R_ohm   G_mS |Zc|_ohm  IL_line_dB IL_distr_dB dphase_ps  S11_dB "
          "IL_pads_dB")
    for i, fi in enumerate(f):
        zc = abs(np.sqrt(z[i] / y[i]))
        dph = np.angle(s21[i] / dist[i]) / (2 * math.pi * fi) * 1e12
        print(f"  {fi/1e9:5.1f} {z[i].real:7.2f} {y[i].real*1e3:6.3f} {zc:8.2f} "
              f"{-20*math.log10(abs(s21[i])):11.3f} {-20*math.log10(abs(dist[i])):11.3f} "
              f"{dph:9.2f} {20*math.log10(abs(s11[i])):7.1f} "
              f"{-20*math.log10(abs(s21p[i])):10.3f}")
    il = -20 * math.log10(abs(s21_ladder(d, [F0_HZ], 0.0)[0]))
    ilp = -20 * math.log10(abs(s21_ladder(d, [F0_HZ], CPAD_F)[0]))
    print(f"loss_2g_db = {il:.4f}")
    print(f"loss_pads_2g_db = {ilp:.4f}")


# ---- the family: the same line at other lengths, and one with an impedance step ------
# Each member is the nominal design (eq. 1 to 10) with the line 'length' times as long:
# delay, loss at f0 and sections all scaled (the section stays td / nsec = 20 ps, as fine
# as the nominal one), the loss solved again (eq. 9) to IL0_DB x length. 'step' puts
# sections step[0] .. step[1] - 1 (0-based) at another Z0 (_ladder_step). The closed
# member is the line of benches/model.py closed_channel_sp() (CLOSED_FACTOR 2.5).
FAMILY = {
    "4db": dict(length=0.5, what="the line half as long, 4 dB at 2 GHz"),
    "nominal": dict(length=1.0, what="the nominal line, 8 dB at 2 GHz (channel.sp)"),
    "12db": dict(length=1.5, what="the line 1.5 x as long, 12 dB at 2 GHz"),
    "step60": dict(length=1.0, step=(7, 12, 60.0),
                   what="the nominal line with a quarter of it (sections 8 to 12 of 20) "
                        "at 60 ohm, as a connector or via field would give"),
    "closed": dict(length=2.5, what="the line 2.5 x as long, 20 dB at 2 GHz (closed)"),
}


def member_loss_target_db(name):
    """The loss at f0 of a member's line alone that the design solves to (eq. 9) before
    any step: IL0_DB x length. The step adds its mismatch loss on top."""
    return IL0_DB * FAMILY[name]["length"]


def member(name):
    """(design dict, netlist text) of a family member. The module's design inputs are
    scaled for the call and put back (the nominal design is left as it was)."""
    if name not in FAMILY:
        raise KeyError(f"no channel {name!r} in the family: {', '.join(FAMILY)}")
    m = FAMILY[name]
    g = globals()
    saved = (g["TD_S"], g["NSEC"], g["IL0_DB"])
    try:
        g["TD_S"] = saved[0] * m["length"]
        g["NSEC"] = int(round(saved[1] * m["length"]))
        g["IL0_DB"] = saved[2] * m["length"]
        d = design(g["IL0_DB"])
        if name != "nominal" and name != "closed":
            d["member"] = name           # the closed text stays model.closed_channel_sp()'s
        if "step" in m:
            d["step"] = m["step"]
        text = netlist(d)
    finally:
        g["TD_S"], g["NSEC"], g["IL0_DB"] = saved
    return d, text


def member_loss_db(d, cpad=0.0):
    """The ladder's own loss at f0 (ABCD cascade of the netlist's elements)."""
    return -20 * math.log10(abs(s21_ladder(d, [F0_HZ], cpad)[0]))


def write_family(outdir, names=None):
    """Write each member's netlist as outdir/NAME.sp; return {name: (path, design)}."""
    os.makedirs(outdir, exist_ok=True)
    out = {}
    for name in names or FAMILY:
        d, text = member(name)
        path = os.path.join(outdir, f"{name}.sp")
        with open(path, "w") as f:
            f.write(text)
        out[name] = (path, d)
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--check", action="store_true", help="print the design, write nothing")
    ap.add_argument("--out", default=OUT)
    ap.add_argument("--family", default=None, metavar="DIR",
                    help="write every member of FAMILY as DIR/NAME.sp (the nominal one too), "
                         "print each one's loss, and write nothing else")
    a = ap.parse_args()
    if a.family:
        for name, (path, d) in write_family(a.family).items():
            print(f"{name}: td = {d['td']*1e9:g} ns, nsec = {d['nsec']}, loss target "
                  f"{member_loss_target_db(name):.2f} dB, ladder loss at 2 GHz "
                  f"{member_loss_db(d):.4f} dB (line alone), {member_loss_db(d, CPAD_F):.4f} dB "
                  f"(pads); wrote {path}")
        return 0
    d = design()
    report(d)
    if not a.check:
        with open(a.out, "w") as f:
            f.write(netlist(d))
        print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
