"""A bit-error-rate estimate of the lane at each corner, from the model, with
the noise and jitter it assumes; a bathtub plot.

    python3 benches/ber.py --extracted build/extracted/txout.spice          # the three corners
    python3 benches/ber.py --corner tt_1v80_25C --extracted build/extracted/txout.spice
    make ber                                                                  # the same, three corners
    python3 benches/ber.py --replot --plot docs/bathtub.png   # redraw from build/ber/*/bathtub.txt

The transistor lane and the model are noiseless (ngspice's devices are silent
in transient; the model adds no noise): the lane's PRBS7 runs stay the count of
bits simulated, and prove no error rate. This script gives an ESTIMATE of the
rate: the model's far-end samples (its ISI), convolved with a Gaussian noise
and a jitter that come from separate simulations of the circuits, each printed
with its value. Every figure printed names what it comes from.

At each corner, one after another, in build/ber/CORNER (one ngspice at a time):
1. The model as bench model makes it (benches/model.py): block simulations of
   the output stage (its extraction with --extracted, else spice/txout.sp) and
   of the transistor clock path at this corner, 50 % duty in; the real logic
   trains on it (the DCC and post-tap codes); then the model plays PRBS7
   (benches/lanemeas/prbs.py, seed 0x7F, Gray PAM4) at those codes, --symbols
   symbols compared (default 100000) from 40 ns on, its far-end waveform on the
   model's 10 ps step.
2. Noise (benches/noise_deck.py): the output stage with bias held at each of
   the four levels (DC streams, pulse p0 high), at the post code found, loaded
   by the channel and the far end as in bench levels; .noise of v(fp, fn);
   the density integrated from 1 MHz through a first-order receiver band of
   corner RX_FC_HZ = 4 GHz (the baud rate; noise bandwidth pi/2 x 4 GHz =
   6.3 GHz). sigma_n is the worst of the four levels.
3. Jitter (benches/clockpath.py's deck: the lane's transistor clock path with its
   loads, 50 % duty in, at the DCC code found), three transients: at the corner's
   supply and at supply +/- SUPPLY_STEP_V on both supplies (the bench clock
   amplitudes stay at the corner's supply):
   (a) duty: the corrected phase farthest from 50 %: its falling edge, which
       ends its pulse, moves by |D - 50 %| x 1 ns, and the symbol boundary (the
       middle of two pulses' overlap) by half that, |D - 50 %| x 0.5 ns. A move
       common to all four phases is a latency, not jitter, and the model's DCC
       table already plays it: counting it in DJ is conservative;
   (b) pulse skew: each pulse's rising and falling vdd/2 crossings against the
       ideal 250 ps grid (pk = p0 + k x 250 ps), mean over the window; the larger
       of the rising and the falling spreads (max - min over the four pulses);
   (c) supply: the largest change of a pulse edge time between supply - step and
       + step, per mV, times the supply noise peak-to-peak: the ripple on the
       lane's vdd pin that bench lane measured at this corner, fed through its
       package with its own decoupling (its `# supply ripple` line, read from
       --lane-figures DIR/CORNER/figures.txt, by default the last whole signoff
       run's bench lane, build/signoff/lane/spec/lane; `signoff sim ... lane
       --out D` leaves D/spec/lane). A corner with no such run or line stops the
       script before anything runs: no assumed value stands in for it;
   DJ = (a) + (b) + (c), peak-to-peak, dual-Dirac (a linear sum: conservative,
   (a) and (b) overlap where a phase's own duty error moves its pulse's edge);
   RJ = RJ_ASSUMED_S rms, an assumption (see RJ_ASSUMED_S).
4. Statistics (benches/lanemeas/ber.py): at each sampling phase over the UI
   (PHASE_STEPS a UI about the phase of best correlation), thresholds midway
   between the level means there; the samples at phase -/+ DJ/2, the RJ turned
   into amplitude through the waveform's slope there, with sigma_n, in
   quadrature; the three thresholds' crossing probabilities give the BER.
   Prints ber_estimate_log10 (best phase) and eye_width_ber1e12_ui, and a
   bathtub PNG (docs/bathtub.png with --plot) of all corners run.

Run time (this tree, 2026-12-19, extracted txout): 8 min 49 s for the three
corners, about 3 min a corner (block simulations and training about 75 s, the
100000-symbol play 20 s, four .noise runs and three clock-path runs, the
statistics), one ngspice at a time. The play's length is set by its wave file
(100000 symbols = 2.5 M rows, 65 MB), not by the model's speed (about 5000
symbols a cpu second).

Prints `name = value` lines per corner, with the corner in the name
(ber_estimate_log10_tt_1v80_25C = ...), and comment lines with the sources.
Exits non-zero when a simulation fails or a figure can't be read. Not a
sign-off bench: the specification holds no row for these figures.
"""
import argparse
import os
import re
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import clockpath  # noqa: E402
import model as rnm  # noqa: E402
import noise_deck  # noqa: E402
from lanemeas import ber as st  # noqa: E402
from lanemeas import eye, spicedata, supply  # noqa: E402
from spicerun import SpiceError, run as spice_run  # noqa: E402

CORNER_LIST = ("tt_1v80_25C", "ss_1v71_85C", "ff_1v89_0C")
UI_S = rnm.UI_S
T0_S = 40e-9              # first compared far-end slot (as bench model's play)
MAX_DELAY = 64            # latency search, symbols
ALIGN_N = 1024            # symbols of the latency search
PHASE_STEPS = 50          # sampling phases a UI (5 ps)
RX_FC_HZ = 4e9            # receiver band: first-order, corner at the baud rate
# The noise below 1 MHz is left out: it moves the levels over microseconds,
# which a far end that takes its thresholds from the level means it reads
# (benches/lanemeas/eye.py; the model's far end) follows.
SUPPLY_STEP_V = 0.050     # +/- supply step of the jitter runs
# Supply noise at the clock path, peak-to-peak: the specification gives only the
# static +/- 5 % (which sets the corner, and does not move an edge from one
# symbol to the next); the dynamic part is the ripple bench lane measures on the
# lane's vdd pin through the package, with the lane's own decoupling, at the
# same corner (supply_noise()).
LANE_FIGURES = os.path.join(ROOT, "build", "signoff", "lane", "spec", "lane")
# Random jitter, rms: an assumption. The lane's 1 GHz phases come from bench
# sources (a clock generator outside the lane, not simulated); 1 ps rms stands
# for that source and the thermal jitter of the lane's own clock path together
# (the latter, sqrt(kT/C) over the edge slope, is of order 0.02 ps a CMOS stage:
# sqrt(4.1e-21 J / 20 fF) = 0.45 mV against about 27 mV/ps, some ten stages).
RJ_ASSUMED_S = 1.0e-12
LEVELS = (-3, -1, 1, 3)


class BerBenchError(RuntimeError):
    pass


def say(msg):
    print(f"ber bench: {msg}", file=sys.stderr, flush=True)


# ---- 1. the model: block simulations, training, a long PRBS7 ------------------------
def model_stage(header, netlist, vdd, work, exe, nsym, corner):
    """(codes, far-end t, v, reference levels of the compared window, t0, phase
    of best correlation, cpu s of the play run)."""
    mdir = os.path.join(work, "model")
    say("block simulations for the model (output stage, channel, transistor clock path)")
    p = rnm.all_params(header, netlist, vdd, mdir)
    params_path = os.path.join(mdir, "params.txt")
    rnm.write_params(p, params_path, "model parameters written by benches/ber.py from this "
                     "run's block simulations")
    say("the logic trains on the model (nominal channel)")
    figs, lines = rnm.train_nominal(exe, params_path, os.path.join(mdir, "train"), corner)
    dcc, post = int(figs["dcc_code"]), int(figs["post_code"])
    n_total = int(round(T0_S / UI_S)) + nsym + 2 * MAX_DELAY + 16
    levels = rnm.prbs_levels(n_total)
    say(f"the model plays {len(levels)} PRBS7 symbols at DCC {dcc}, post {post}")
    t_from, t_to = T0_S - 2e-9, T0_S + (nsym + 4) * UI_S
    r = rnm.run(exe, params_path, "play", os.path.join(mdir, "play_long"), dcc=dcc, post=post,
                symbols=levels, wave_from_s=t_from, wave_to_s=t_to,
                timeout_s=1800)
    t, v = st.read_model_wave(r["wave"], rnm.DT_S)
    first = int(round(T0_S / UI_S)) - MAX_DELAY
    k, phase = eye.align(t, v, levels[first: first + MAX_DELAY + ALIGN_N], T0_S, UI_S, ALIGN_N,
                         MAX_DELAY, steps=25)
    ref = np.asarray(levels[first + MAX_DELAY - k: first + MAX_DELAY - k + nsym])
    if len(ref) != nsym:
        raise BerBenchError("the played pattern does not cover the compared window")
    return {"dcc": dcc, "post": post, "train_done": int(figs["train_done"]),
            "t": t, "v": v, "ref": ref, "t0": T0_S, "phase": phase, "delay": k,
            "play_cpu_s": r["cpu_s"], "n_played": len(levels), "train_lines": lines}


# ---- 2. noise -------------------------------------------------------------------------
def noise_stage(header, netlist, vdd, work, post):
    """{level: sigma_n V}, and the worst."""
    out = {}
    for L in LEVELS:
        d = os.path.join(work, "noise", f"level{L:+d}")
        wave = os.path.join(d, "noise.txt")
        if os.path.exists(wave):
            os.remove(wave)
        log = spice_run(noise_deck.deck(header, netlist, vdd, L, post,
                                        os.path.join(HERE, "channel", "channel.sp"),
                                        os.path.join(HERE, "farend.sp")), d,
                        allow=NOISE_OP_HOMOTOPY)
        if any(re.search(x, log) for x in NOISE_OP_HOMOTOPY) and \
                not re.search(r"stepping completed", log):
            raise BerBenchError(f"noise run in {d}: the operating point did not converge")
        f = spicedata.read_wrdata(wave, need=["onoise_spectrum"])
        fr = f[list(f)[0]]
        out[L] = noise_deck.integrate(fr, f["onoise_spectrum"], RX_FC_HZ)
        vfar = [l for l in log.splitlines() if l.startswith("v_far_dc_mv")]
        if not vfar:
            raise BerBenchError(f"noise run in {d}: no v_far_dc_mv printed")
        out[f"vfar_{L}"] = float(vfar[-1].split("=")[1])
    # the held levels must come out in order: a swapped drive or a dead stage stops here
    vf = [out[f"vfar_{L}"] for L in LEVELS]
    if any(b <= a for a, b in zip(vf, vf[1:])):
        raise BerBenchError("noise runs: the held far-end levels are not in order: "
                            + ", ".join(f"{x:.1f} mV" for x in vf))
    out["worst"] = st.worst([out[L] for L in LEVELS])
    return out


# ---- 3. jitter --------------------------------------------------------------------------
PULSES = ("p0", "p1", "p2", "p3")
# operating-point homotopy lines of a noise run that a later stepping recovers
# (seen at ff_1v89_0C: spice3 gmin stepping failed, source stepping completed)
NOISE_OP_HOMOTOPY = (r"gmin stepping failed",)


def clock_run(header, netlist, vdd, dv, code, workdir):
    """The clock-path deck at one code with both supplies at vdd + dv (the bench
    clocks keep amplitude vdd); the wave's arrays."""
    text = clockpath.deck(header, netlist, vdd, 50.0, code, clockpath._tstop_codes(),
                          probes=["v(k0)", "v(k90)", "v(k180)", "v(k270)"]
                          + [f"v({p})" for p in PULSES])
    for old in ("Vdd vdd 0 {vsup}\n", "Vck vck 0 {vsup}\n"):
        if old not in text:
            raise BerBenchError(f"clock-path deck has no line {old.strip()!r}")
        text = text.replace(old, old.replace("{vsup}", "{vsup+%g}" % dv))
    wave = os.path.join(workdir, "wave.txt")
    if os.path.exists(wave):
        os.remove(wave)
    spice_run(text, workdir, allow=clockpath.OP_HOMOTOPY)
    return spicedata.read_wrdata(wave, need=["v(k0)", "v(k180)"] + [f"v({p})" for p in PULSES])


def pulse_edges(w, vsup, t1):
    """{'rise': [mean edge time error of pk against p0 + k x 250 ps], 'fall': [...],
    'rise_abs': [mean edge time mod 1 ns of pk], 'fall_abs': [...]}."""
    t = w["time"]
    out = {"rise": [], "fall": [], "rise_abs": [], "fall_abs": []}
    ref = {}
    for kind, col in (("rise", 0), ("fall", 1)):
        for k, p in enumerate(PULSES):
            e = clockpath.crossings(t, w[f"v({p})"], vsup / 2)[col]
            e = e[e >= t1]
            if len(e) < 5:
                raise BerBenchError(f"pulse {p}: fewer than five {kind} edges after {t1:.2e} s")
            if k == 0:
                ref[kind] = e[0]
            # error against the grid, wrapped into (-0.5, 0.5] ns
            err = (e - ref[kind] - k * UI_S + 0.5e-9) % 1e-9 - 0.5e-9
            out[kind].append(float(np.mean(err)))
            # the edge's place in the 1 ns period: its first edge's, plus the mean
            # of the later edges' wrapped moves (no split at the period's end)
            move = (e - e[0] + 0.5e-9) % 1e-9 - 0.5e-9
            out[kind + "_abs"].append(float(e[0] % 1e-9 + np.mean(move)))
    return out


def supply_noise(lane_figures, corner):
    """(pp_mv, rms_mv, path): the supply ripple bench lane printed at corner, from
    lane_figures/CORNER/figures.txt. Raises supply.SupplyError when that run or
    its line is missing (lanemeas/supply.py read_ripple())."""
    path = os.path.join(lane_figures, corner, "figures.txt")
    pp, rms = supply.read_ripple(path)
    return pp, rms, path


def jitter_stage(header, netlist, vdd, work, code, noise_pp_mv):
    t1 = clockpath.T_SETTLE
    res = {}
    for tag, dv in (("nom", 0.0), ("up", SUPPLY_STEP_V), ("down", -SUPPLY_STEP_V)):
        w = clock_run(header, netlist, vdd, dv, code, os.path.join(work, "clock", tag))
        res[tag] = (w, pulse_edges(w, vdd + dv, t1))
    w, e = res["nom"]
    duties = [clockpath.measure_duty(w["time"], w[f"v({ph})"], vdd, t1, w["time"][-1])
              for ph in ("k0", "k90", "k180", "k270")]
    d_worst = max(duties, key=lambda d: abs(d - 50.0))
    # a duty error dD moves each pulse's falling edge by dD x 1 ns; the handover
    # between two symbols sits mid-way in the overlap of two pulses, so the
    # symbol boundary moves by half of that
    t_a = abs(d_worst - 50.0) / 100 * 1e-9 / 2
    sk_r, sk_f = st.spread(e["rise"]), st.spread(e["fall"])
    t_b = max(sk_r, sk_f)
    # supply: edge time change per mV, largest over the eight edges
    up, dn = res["up"][1], res["down"][1]
    dly = []
    for kind in ("rise_abs", "fall_abs"):
        for a, b in zip(up[kind], dn[kind]):
            d = (a - b + 0.5e-9) % 1e-9 - 0.5e-9
            dly.append(abs(d) / (2 * SUPPLY_STEP_V * 1e3))
    per_mv = st.worst(dly)
    t_c = per_mv * noise_pp_mv
    return {"duties": duties, "duty_worst_pct": d_worst, "t_a": t_a, "skew_rise": sk_r,
            "skew_fall": sk_f, "t_b": t_b, "delay_per_mv": per_mv, "t_c": t_c,
            "dj": t_a + t_b + t_c, "rj": RJ_ASSUMED_S}


# ---- 4. statistics -----------------------------------------------------------------------
def statistics(m, sigma_n, dj, rj):
    phases_rel = UI_S * (np.arange(-PHASE_STEPS // 2, PHASE_STEPS // 2 + 1) / PHASE_STEPS)
    tub = st.bathtub(m["t"], m["v"], m["ref"], m["t0"], UI_S, m["phase"] + phases_rel,
                     sigma_n, dj, rj)
    b = st.best(tub["log10_ber"])
    x_ui = phases_rel / UI_S
    return {"x_ui": x_ui, "log10_ber": tub["log10_ber"], "log10_eye": tub["log10_eye"],
            "best": b, "ber_log10": float(tub["log10_ber"][b]),
            "width_ui": st.width_at(x_ui, tub["log10_ber"], -12.0), "means": tub["means"][b]}


def read_bathtub(path):
    """(x_ui, log10_ber, sigma_n V, dj s, rj s) of a bathtub.txt this script wrote;
    BerBenchError on a missing or garbled file."""
    try:
        with open(path) as f:
            head = f.readline().split()
            vals = np.loadtxt(f, ndmin=2)
        sig = float(head[head.index("sigma_n") + 1])
        dj = float(head[head.index("DJ") + 1])
        rj = float(head[head.index("RJ") + 1])
    except (OSError, ValueError, IndexError) as e:
        raise BerBenchError(f"cannot read bathtub {path}: {e}") from e
    if vals.shape[1] != 2 or vals.shape[0] < 3:
        raise BerBenchError(f"{path}: garbled bathtub table")
    return vals[:, 0], vals[:, 1], sig, dj, rj


def plot(curves, path):
    """curves: {corner: (x_ui, log10_ber, sigma_n, dj, rj)}."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(7, 5.4))
    for c, (x, yb, sig, dj, rj) in curves.items():
        y = np.maximum(yb, -40)
        ax.plot(x, y, label=f"{c}: sigma_n {sig * 1e3:.2f} mV, "
                f"DJ {dj * 1e12:.1f} ps, RJ {rj * 1e12:.1f} ps")
    ax.axhline(-12, color="k", lw=0.7, ls="--")
    ax.set_xlabel("sampling phase about the phase of best correlation (UI)")
    ax.set_ylabel("log10 BER (estimate; clipped at -40)")
    ax.set_ylim(-40, 0)
    ax.set_title("Bathtub ESTIMATE from the model's far-end ISI with assumed noise and jitter\n"
                 "(PRBS7; the transistor runs stay 256 bits without error, no rate)", fontsize=9)
    ax.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.13))
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=110)


def corner_run(corner, work, extracted, exe, nsym, noise):
    t_start = time.monotonic()
    header, netlist, vdd, label = rnm.corner_setup(corner, work, extracted)
    print(f"# {corner}: txout netlist: {label}", flush=True)
    m = model_stage(header, netlist, vdd, work, exe, nsym, corner)
    say("noise: .noise of the output stage at four levels")
    nz = noise_stage(header, netlist, vdd, work, m["post"])
    say("jitter: the transistor clock path at three supplies")
    jt = jitter_stage(header, netlist, vdd, work, m["dcc"], noise[0])
    s = statistics(m, nz["worst"], jt["dj"], jt["rj"])
    s0 = statistics(m, nz["worst"], 0.0, 0.0)
    s_na = statistics(m, nz["worst"], jt["dj"] - jt["t_a"], jt["rj"])
    return {"corner": corner, "m": m, "noise": nz, "jit": jt, "stat": s, "stat0": s0,
            "supply": noise,
            "stat_na": s_na,
            "wall_s": time.monotonic() - t_start, "label": label}


def report(r):
    c, m, nz, jt, s = r["corner"], r["m"], r["noise"], r["jit"], r["stat"]
    lines = [f"# ---- {c}: ESTIMATE from the model (txout {r['label']}); the transistor lane's "
             "PRBS7 runs stay the count of bits simulated",
             *m["train_lines"],
             f"dcc_code_{c} = {m['dcc']}", f"post_code_{c} = {m['post']}",
             f"model_symbols_{c} = {len(m['ref'])}",
             f"# the model played {m['n_played']} PRBS7 symbols in {m['play_cpu_s']:.1f} cpu s; "
             f"the statistics take the {len(m['ref'])} from {m['t0'] * 1e9:g} ns (latency "
             f"{m['delay']} UI); PRBS7 repeats every 127 symbols, so its ISI has 127 distinct "
             "contexts"]
    for L in LEVELS:
        lines.append(f"sigma_n_level{L:+d}_mv_{c} = {nz[L] * 1e3:.4f}")
        lines.append(f"# level {L:+d} held: far-end DC {nz['vfar_' + str(L)]:.2f} mV")
    lines += [f"sigma_n_mv_{c} = {nz['worst'] * 1e3:.4f}",
              f"# sigma_n: .noise of txout + bias (benches/noise_deck.py) at the post code "
              f"found, channel and far end, 1 MHz .. 100 GHz through a first-order "
              f"{RX_FC_HZ / 1e9:g} GHz band; worst of the four levels",
              f"duty_worst_pct_{c} = {jt['duty_worst_pct']:.3f}",
              "# corrected phases k0 k90 k180 k270 (clock-path deck, DCC code "
              f"{m['dcc']}): " + ", ".join(f"{d:.3f} %" for d in jt["duties"]),
              f"dj_duty_ps_{c} = {jt['t_a'] * 1e12:.3f}",
              f"skew_rise_ps_{c} = {jt['skew_rise'] * 1e12:.3f}",
              f"skew_fall_ps_{c} = {jt['skew_fall'] * 1e12:.3f}",
              f"dj_skew_ps_{c} = {jt['t_b'] * 1e12:.3f}",
              f"delay_per_mv_ps_{c} = {jt['delay_per_mv'] * 1e12:.4f}",
              f"supply_noise_pp_mv_{c} = {r['supply'][0]:.3f}",
              f"dj_supply_ps_{c} = {jt['t_c'] * 1e12:.3f}",
              f"# supply: pulse edges at supply -/+ {SUPPLY_STEP_V * 1e3:g} mV, times "
              f"{r['supply'][0]:.2f} mV peak-to-peak, the ripple on the lane's vdd pin "
              f"that bench lane measured at {c} through the package ({r['supply'][1]:.2f} mV "
              f"rms; {os.path.relpath(r['supply'][2], ROOT)})",
              f"dj_ps_{c} = {jt['dj'] * 1e12:.3f}",
              f"rj_ps_{c} = {jt['rj'] * 1e12:.3f}",
              "# DJ dual-Dirac peak-to-peak (duty + skew + supply); RJ rms assumed (benches/ber.py)",
              f"ber_estimate_log10_{c} = {s['ber_log10']:.2f}",
              f"eye_width_ber1e12_ui_{c} = {s['width_ui']:.3f}",
              f"# best phase {s['x_ui'][s['best']]:+.2f} UI about the phase of best correlation; "
              "per eye there (log10): " + ", ".join(f"{x:.1f}" for x in s["log10_eye"][s["best"]]),
              f"# without jitter (sigma_n only): ber_estimate_log10 {r['stat0']['ber_log10']:.2f}, "
              f"width at 1e-12 {r['stat0']['width_ui']:.3f} UI",
              f"# without the duty term (a) in DJ: ber_estimate_log10 "
              f"{r['stat_na']['ber_log10']:.2f}, width at 1e-12 {r['stat_na']['width_ui']:.3f} UI",
              f"# {c}: wall {r['wall_s']:.0f} s"]
    for l in lines:
        print(l, flush=True)
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(description="BER estimate from the model with assumed noise "
                                 "and jitter")
    ap.add_argument("--corner", action="append", default=None,
                    help="a corner (repeatable); default the three of the specification")
    ap.add_argument("--extracted", default=None, metavar="PATH",
                    help="the extracted txout netlist (build/extracted/txout.spice)")
    ap.add_argument("--symbols", type=int, default=100000)
    ap.add_argument("--dir", default=os.path.join(ROOT, "build", "ber"))
    ap.add_argument("--plot", default=None, help="write the bathtub PNG here")
    ap.add_argument("--lane-figures", default=LANE_FIGURES, metavar="DIR",
                    help="bench lane's run folders, DIR/CORNER/figures.txt, whose supply "
                         "ripple is the supply noise (default: the last whole signoff run's)")
    ap.add_argument("--replot", action="store_true",
                    help="only draw --plot from the bathtub.txt files of an earlier run in --dir")
    a = ap.parse_args(argv)
    if a.replot:
        try:
            if not a.plot:
                raise BerBenchError("--replot needs --plot")
            plot({c: read_bathtub(os.path.join(a.dir, c, "bathtub.txt"))
                  for c in (a.corner or CORNER_LIST)}, a.plot)
        except BerBenchError as e:
            print(f"ber bench: {e}", file=sys.stderr)
            return 1
        say(f"wrote {a.plot}")
        return 0
    if a.symbols < 2000:
        print("ber bench: --symbols must be at least 2000", file=sys.stderr)
        return 1
    corners_run = a.corner or list(CORNER_LIST)
    results, all_lines = {}, []
    try:
        # every corner's supply noise before anything runs: a missing one stops here
        noise = {c: supply_noise(os.path.abspath(a.lane_figures), c) for c in corners_run}
    except supply.SupplyError as e:
        print(f"ber bench: the supply noise: {e}", file=sys.stderr)
        return 1
    try:
        say("the model and the logic: their Verilator build "
            "(make, build/verilator; redone when a source is newer)")
        exe = rnm.build()
        for c in corners_run:
            r = corner_run(c, os.path.join(os.path.abspath(a.dir), c), a.extracted, exe,
                           a.symbols, noise[c])
            results[c] = r
            all_lines += report(r)
            with open(os.path.join(os.path.abspath(a.dir), c, "bathtub.txt"), "w") as f:
                f.write(f"# bathtub ESTIMATE {c}: sigma_n {r['noise']['worst']:.6e} V, DJ "
                        f"{r['jit']['dj']:.6e} s, RJ {r['jit']['rj']:.6e} s; phase_ui "
                        "log10_ber\n")
                for x, y in zip(r["stat"]["x_ui"], r["stat"]["log10_ber"]):
                    f.write(f"{x:.4f} {y:.4f}\n")
    except (rnm.ModelError, SpiceError, clockpath.MeasureError, st.BerError, eye.EyeError,
            spicedata.DataError, BerBenchError, OSError, KeyError, ValueError) as e:
        print(f"ber bench: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    with open(os.path.join(a.dir, "figures.txt"), "w") as f:
        f.write("\n".join(all_lines) + "\n")
    if a.plot:
        plot({c: (r["stat"]["x_ui"], r["stat"]["log10_ber"], r["noise"]["worst"],
                  r["jit"]["dj"], r["jit"]["rj"]) for c, r in results.items()}, a.plot)
        say(f"wrote {a.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
