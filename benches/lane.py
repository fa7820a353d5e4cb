"""The lane bench: the whole transistor lane carrying PRBS7 at 4 GBd through
pads and channel to the far-end slicer.

    python3 benches/lane.py lane                      # under signoff (bench lane)
    python3 benches/lane.py lane --corner tt_1v80_25C  # outside signoff, build/lane/CORNER
    python3 benches/lane.py lane --standin             # whole-transmitter stand-in (tests)
    python3 benches/lane.py lane --frontend-standin    # transistor output stage and bias only
    python3 benches/lane.py lane --dir D --remeasure   # measure and plot the wave of an earlier run in D

Under signoff the script reads $SIGNOFF_HEADER (models of the corner),
$SIGNOFF_NETLIST (the leaf cells), $SIGNOFF_VDD and works in $SIGNOFF_DIR.
Outside signoff it writes the header with benches/corners.py and takes the cells
from spice/. It builds one deck (models, cells, spice/txout.sp, spice/lane.sp,
benches/channel.sp, benches/farend.sp, the sources), runs ngspice once with one
thread, reads the far-end differential voltage, the lane's supply current and
the reference pin, and prints the figures:

    prbs_bits, prbs_errors        PRBS7 bits compared at the far end, and errors
    eye_height_mv, eye_width_ui   smallest of the three eyes at the slicer's phase
    energy_pj_per_bit             lane supply and reference power / 8 Gb/s
    dd_up                         the duty detector's output at the end (0 or 1)

It exits non-zero when ngspice fails or anything it needs cannot be read.

The stand-in (--standin) replaces the whole transmitter by two Thevenin sources
(vdd - I x 50 ohm behind 50 ohm, PWL with 40 ps edges, a fixed latency): it
proves the deck, the channel, the slicer, the alignment and the compare without
transistors. It is a bench and test fixture, never part of the IP.

The front-end stand-in (--frontend-standin) keeps the transistor output stage
(spice/txout.sp) and bias, and replaces what drives them (serialisers, retimers,
pulse generator, clock path) by PWL sources through 100 ohm with 40 ps edges,
timed as the timing plan says: stream q changes at q x 250 ps within each 1 ns,
pulse k is high from (k+1) x 250 ps. It is the step between the two, used to
choose the post-tap code on the real output stage.
"""
import argparse
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import corners  # noqa: E402
from lanemeas import eye, energy, pam4, prbs, spicedata  # noqa: E402

# ---- parameters of the bench -------------------------------------------------
UI = 250e-12              # s, 4 GBd
T1G = 1e-9                # s, 1 GHz phase period
T250 = 4e-9               # s, 250 MHz load period (16 symbols)
EDGE = 50e-12             # s, 0-100 % edge of every bench clock and data source
RSRC = 50.0               # ohm, source impedance of every bench clock and data source
RCTL = 1e3                # ohm, source impedance of the static control inputs
IREF = 100e-6             # A, reference current into the iref pin
# Bench clock placement (s, rising edge of phase 0 of each clock). The 1 GHz
# phases are the time base. The 250 MHz phases are placed so that the serialiser
# outputs change between the samples of retimers 3 and 0 (margins in
# docs/architecture.md), and ld so that
# the serialiser's second rank reads a settled first rank (spice/ser4.sp).
T1G_0 = 1.0e-9
T250_0 = 0.975e-9
TLD = 2.28e-9
TDATA = 2.0e-9            # s after ld rising: the bus changes (as the logic's flops would)
TW_0 = 0.5e-9             # s, rising edge of the 125 MHz word clock
POST_CODE = 12            # post-tap code 0..15, chosen for the channel (see README)
DCC_CODE = 16             # DCC code, 16 = no correction
# Run length: symbols sent, the compared window and the latency search
SETTLE = 16e-9            # s, far-end time at which the compared window starts
NCOMPARE = 128            # symbols compared (256 bits, at least 254)
LAT_MAX = 16e-9           # s, the largest latency searched, sources to far end
TAIL = 3e-9               # s simulated after the compared window
TSTEP_MAX = 5e-12         # s, largest transient step


def pulse(name, node, v, t0, period, duty=0.5):
    """A bench clock: 0..v pulse through RSRC into node, high 'duty' of the
    period at the 50 % crossings."""
    pw = duty * period - EDGE
    return (f"V{name} {name}_s 0 pulse(0 {v} {t0:.6e} {EDGE:.3e} {EDGE:.3e} "
            f"{pw:.6e} {period:.6e})\nR{name} {name}_s {node} {RSRC}\n")


def pwl_bits(name, node, v, bits, t_first, period):
    """Bench data: bit k held from t_first + k*period, edges EDGE, through RSRC."""
    pts = [(0.0, v * bits[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t = t_first + k * period
            pts.append((t, v * bits[k - 1]))
            pts.append((t + EDGE, v * bits[k]))
    body = " ".join(f"{t:.6e} {x:.4g}" for t, x in pts)
    return f"V{name} {name}_s 0 pwl({body})\nR{name} {name}_s {node} {RSRC}\n"


def sent_symbols(nsym):
    bits = prbs.prbs7(2 * nsym)
    return bits, pam4.bits_to_symbols(bits)


def therm(code):
    if not 0 <= code <= 15:
        raise ValueError("post-tap code is 0..15")
    return [1 if i < code else 0 for i in range(15)]


def trim_bits(code):
    if not 0 <= code <= 31:
        raise ValueError("DCC code is 0..31")
    return [(code >> i) & 1 for i in range(5)]


def frontend_standin(vdd, symbols, post):
    """Sources standing in for the lane's front end, driving txout directly."""
    s = []
    t_base = 4e-9          # stream q of 1 ns slot n changes at t_base + n ns + q x 250 ps
    e = 40e-12
    nslot = len(symbols) // 4

    def src(name, node, vals, t_first, period):
        pts = [(0.0, vdd * vals[0])]
        for k in range(1, len(vals)):
            if vals[k] != vals[k - 1]:
                t = t_first + k * period
                pts += [(t, vdd * vals[k - 1]), (t + e, vdd * vals[k])]
        body = " ".join(f"{t:.6e} {x:.4g}" for t, x in pts)
        return f"V{name} {name}_s 0 pwl({body})\nR{name} {name}_s {node} 100\n"
    for q in range(4):
        msb = [pam4.drives(symbols[4 * n + q])[0] for n in range(nslot)]
        lsb = [pam4.drives(symbols[4 * n + q])[1] for n in range(nslot)]
        t0 = t_base + q * UI
        s.append(src(f"m{q}", f"m{q}", msb, t0, T1G))
        s.append(src(f"m{q}b", f"m{q}b", [1 - b for b in msb], t0, T1G))
        s.append(src(f"l{q}", f"l{q}", lsb, t0, T1G))
        s.append(src(f"l{q}b", f"l{q}b", [1 - b for b in lsb], t0, T1G))
    for k in range(4):
        # 25 % pulses at the 50 % crossings: pw + edge = UI
        s.append(f"Vp{k} p{k}_s 0 pulse(0 {vdd} {t_base + (k + 1) * UI:.6e} {e:.3e} {e:.3e} "
                 f"{UI - e:.6e} {T1G:.6e})\nRp{k} p{k}_s p{k} 100\n")
    for i, v in enumerate(therm(post)):
        s.append(f"Vt{i} t{i}_s 0 {vdd * v}\nRt{i} t{i}_s t{i} {RCTL}\n")
    s.append(f"Iref 0 iref {IREF}\nXbias iref vbn vbc vbm vdd 0 bias\n")
    ms = " ".join(f"m{q} m{q}b" for q in range(4))
    ls = " ".join(f"l{q} l{q}b" for q in range(4))
    t = " ".join(f"t{i}" for i in range(15))
    s.append(f"Xtx {ms} {ls}\n+ p0 p1 p2 p3 {t}\n+ vbn vbc vbm padp padn vdd 0 txout\n")
    s.append("Vdu dd_up 0 0\n")
    return "".join(s)


def deck(header, netlist, vdd, tend, symbols, standin=False, post=None, frontend=False):
    post = POST_CODE if post is None else post
    inc = lambda p: f".include {p}\n"   # noqa: E731
    s = ["* Adsteer lane bench: PRBS7 at 4 GBd through pads and channel\n",
         inc(header)]
    if not standin:
        s += [inc(netlist), inc(os.path.join(ROOT, "spice", "txout.sp"))]
    if not standin and not frontend:
        s.append(inc(os.path.join(ROOT, "spice", "lane.sp")))
    s += [inc(os.path.join(HERE, "channel.sp")), inc(os.path.join(HERE, "farend.sp"))]
    s.append(f".param vsup={vdd}\n")
    s.append("* supplies: the lane's own, the far end's, the bench's\n")
    s.append(f"Vdd vdd 0 {vdd}\nVtt vtt 0 {vdd}\nVbench vbench 0 {vdd}\n")
    words = pam4.bus_words(symbols)
    if frontend:
        s.append(frontend_standin(vdd, symbols, post))
    elif standin:
        # Thevenin of the current cells behind the on-chip 50 ohm terminations:
        # each pad at vdd - I_pad x 50 ohm behind 50 ohm. The 12 mA main cells put
        # 12 mA x (L + 3)/6 into padn for level L; the post cell puts
        # I_post x (3 - L_prev)/6 there (the previous symbol, inverted), with
        # I_post = code x 4 mA / 15. A fixed latency of 10 ns.
        lat = 10e-9
        i_post = post * 4e-3 / 15
        tp, tn = [], []
        prev = pam4.gray_level(symbols[0])
        for m, sym in enumerate(symbols):
            lvl = pam4.gray_level(sym)
            i_n = 12e-3 * (lvl + 3) / 6 + i_post * (3 - prev) / 6
            i_p = 12e-3 + i_post - i_n
            prev = lvl
            t = lat + m * UI
            tp += [(t, vdd - 50 * i_p), (t + 40e-12, vdd - 50 * i_p)]
            tn += [(t, vdd - 50 * i_n), (t + 40e-12, vdd - 50 * i_n)]

        def pw(pts):
            out, last = [(0.0, pts[0][1])], pts[0][1]
            for k in range(0, len(pts), 2):
                t, x = pts[k]
                if x != last:
                    out += [(t, last), (t + 40e-12, x)]
                    last = x
            return " ".join(f"{t:.6e} {x:.5g}" for t, x in out)
        s.append(f"Vsp sp 0 pwl({pw(tp)})\nRsp sp padp 50\n")
        s.append(f"Vsn sn 0 pwl({pw(tn)})\nRsn sn padn 50\n")
    else:
        s.append("* bench clocks, each through a 50 ohm source with 50 ps edges\n")
        for k, p in enumerate(("0", "90", "180", "270")):
            s.append(pulse(f"ck1g_{p}", f"ck1g_{p}", vdd, T1G_0 + k * T1G / 4, T1G))
        for k, p in enumerate(("0", "90", "180", "270")):
            s.append(pulse(f"ck250_{p}", f"ck250_{p}", vdd, T250_0 + k * T250 / 4, T250))
        s.append(pulse("ld", "ld", vdd, TLD, T250))
        s.append(pulse("clkw", "clkw", vdd, TW_0, 2 * T250))
        s.append("* the 32-bit bus, PRBS7 in Gray PAM4, word w applied TDATA after ld edge w\n")
        for b in range(32):
            col = [w[b] for w in words]
            s.append(pwl_bits(f"d{b}", f"d{b}", vdd, col, TLD + TDATA, T250))
        s.append("* static controls through 1 kohm: DCC code and post-tap code\n")
        for i, v in enumerate(trim_bits(DCC_CODE)):
            s.append(f"Vtrim{i} trim{i}_s 0 {vdd * v}\nRtrim{i} trim{i}_s trim{i} {RCTL}\n")
        for i, v in enumerate(therm(post)):
            s.append(f"Vt{i} t{i}_s 0 {vdd * v}\nRt{i} t{i}_s t{i} {RCTL}\n")
        s.append(f"* reference current into iref\nIref 0 iref {IREF}\n")
        s.append("* the logic's input that reads dd_up: one kit inverter on the bench supply\n")
        s.append("XLn ddl dd_up 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42\n")
        s.append("XLp ddl dd_up vbench vbench sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26\n")
        d = " ".join(f"d{i}" for i in range(32))
        tr = " ".join(f"trim{i}" for i in range(5))
        t = " ".join(f"t{i}" for i in range(15))
        s.append(f"* the lane\nXlane {d} ld ck250_0 ck250_90 ck250_180 ck250_270\n"
                 f"+ ck1g_0 ck1g_90 ck1g_180 ck1g_270 clkw {tr}\n+ {t}\n"
                 f"+ dd_up iref padp padn vdd 0 lane\n")
    s.append("* channel and far end\nXch padp padn fp fn 0 channel\nXfe fp fn vtt farend\n")
    probes = "v(fp) v(fn) v(padp) v(padn)" + ("" if standin else " i(vdd) v(iref) v(dd_up)")
    s.append(f"""* analysis
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1p {tend:.6e} 0 {TSTEP_MAX:.3e}
wrdata wave.txt {probes}
quit
.endc
.end
""")
    return "".join(s)


def measure(wavefile, vdd, symbols, standin=False):
    need = ["v(fp)", "v(fn)"] + ([] if standin else ["i(vdd)", "v(iref)", "v(dd_up)"])
    w = spicedata.read_wrdata(wavefile, need=need)
    t = w["time"]
    v = w["v(fp)"] - w["v(fn)"]
    levels = [pam4.gray_level(x) for x in symbols]
    max_delay = int(round(LAT_MAX / UI))
    # slot j of the window (far-end time SETTLE + j*UI) carries the symbol sent
    # at slot j - k of the same time base, k = latency in UI; the reference list
    # starts max_delay symbols before the window. Symbol m is on the bus for the
    # slot (TLD + TDATA)/UI + m, so the list starts at that index's offset.
    first = int(round(SETTLE / UI)) - max_delay
    if first < 0:
        raise SystemExit("lane bench: the latency search reaches before time 0")
    ref = levels[first: first + max_delay + NCOMPARE]
    if len(ref) < max_delay + NCOMPARE:
        raise SystemExit("lane bench: not enough symbols sent for the compared window")
    r = eye.measure(t, v, ref, SETTLE, UI, NCOMPARE, max_delay, steps=50)
    t1, t2 = SETTLE, SETTLE + NCOMPARE * UI
    if not standin:
        # i(vdd) is the current into the source's + node: the lane draws -i(vdd)
        r["energy_pj_per_bit"] = energy.energy_pj_per_bit(
            t, -w["i(vdd)"], vdd, w["v(iref)"], IREF, t1, t2)
        r["dd_up"] = 1 if w["v(dd_up)"][-1] > vdd / 2 else 0
    r["t"], r["v"] = t, v
    return r


def plot_eye(r, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    t, v = r["t"], r["v"]
    # two-UI traces of the compared window, folded on the slicer's phase
    fig, ax = plt.subplots(figsize=(6, 4), dpi=90)
    ph = r["phase"]
    ts = SETTLE + ph - UI
    n = NCOMPARE - 2
    x = np.linspace(0, 2 * UI, 101)
    for j in range(n):
        tt = ts + j * UI + x
        ax.plot(x / UI - 1, 1e3 * np.interp(tt, t, v), color="tab:blue", lw=0.4, alpha=0.35)
    for th in r["thresholds"]:
        ax.axhline(1e3 * th, color="k", lw=0.6, ls="--")
    ax.axvline(0, color="tab:red", lw=0.6)
    ax.set_xlabel("time from the slicer's phase (UI)")
    ax.set_ylabel("far-end differential voltage (mV)")
    ax.set_title(title, fontsize=9)
    fig.tight_layout()
    # a 64-colour palette keeps the committed PNG small
    import io
    from PIL import Image
    buf = io.BytesIO()
    fig.savefig(buf, format="png")
    buf.seek(0)
    Image.open(buf).convert("RGB").quantize(64).save(path, optimize=True)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("mode", choices=["lane"])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--dir", default=None)
    ap.add_argument("--standin", action="store_true")
    ap.add_argument("--frontend-standin", action="store_true")
    ap.add_argument("--plot", default=None, help="write the far-end eye PNG here")
    ap.add_argument("--timeout", type=float, default=3000)
    ap.add_argument("--post", type=int, default=None, help="post-tap code (default POST_CODE)")
    ap.add_argument("--remeasure", action="store_true",
                    help="measure (and plot) the wave.txt of an earlier run in --dir, without ngspice")
    a = ap.parse_args()
    if a.remeasure and not a.dir:
        sys.exit("lane bench: --remeasure needs the --dir of the earlier run")

    if os.environ.get("SIGNOFF_DIR") and not a.corner:
        work = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ.get("SIGNOFF_CORNER", "?")
    else:
        corner = a.corner or "tt_1v80_25C"
        tag = "_standin" if a.standin else "_frontend" if a.frontend_standin else ""
        work = a.dir or os.path.join(ROOT, "build", "lane", corner + tag)
        os.makedirs(work, exist_ok=True)
        header = os.path.join(work, "header.spice")
        with open(header, "w") as f:
            f.write(corners.header(corner))
        netlist = os.path.join(work, "cells.spice")
        with open(netlist, "w") as f:
            for c in ("ckbuf", "dcc", "dutydet", "pulsegen", "ser4", "retime",
                      "cmlmux4", "icell", "postcell", "term", "bias"):
                with open(os.path.join(ROOT, "spice", c + ".sp")) as g:
                    f.write(g.read() + "\n")
        vdd = corners.CORNERS[corner][1]

    tend = SETTLE + NCOMPARE * UI + TAIL
    nsym = int(tend / UI) + 16
    nsym += (-nsym) % 16
    _, symbols = sent_symbols(nsym)
    path = os.path.join(work, "lane.sp")
    wave = os.path.join(work, "wave.txt")
    if a.remeasure:
        if not os.path.exists(wave):
            sys.exit(f"lane bench: no {wave} to measure")
        run_and_report(a, work, wave, vdd, symbols, corner, simulate=False)
        return
    with open(path, "w") as f:
        f.write(deck(header, netlist, vdd, tend, symbols, a.standin, a.post,
                     a.frontend_standin))
    with open(os.path.join(work, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\n")
    run_and_report(a, work, wave, vdd, symbols, corner, simulate=True)


def simulate_deck(a, work, wave):
    """Run ngspice on work/lane.sp; exit non-zero when it fails."""
    if os.path.exists(wave):
        os.remove(wave)
    try:
        p = subprocess.run(["ngspice", "-b", "lane.sp"], cwd=work, capture_output=True,
                           text=True, timeout=a.timeout)
    except subprocess.TimeoutExpired:
        sys.exit(f"lane bench: ngspice timed out after {a.timeout} s")
    with open(os.path.join(work, "ngspice.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    bad = [l for l in (p.stdout + p.stderr).splitlines()
           if "error" in l.lower() and "no error" not in l.lower()]
    if p.returncode != 0 or bad or not os.path.exists(wave):
        for l in bad[:20]:
            print("ngspice:", l, file=sys.stderr)
        sys.exit(f"lane bench: ngspice failed (exit {p.returncode}), see {work}/ngspice.log")


def run_and_report(a, work, wave, vdd, symbols, corner, simulate):
    if simulate:
        simulate_deck(a, work, wave)
    try:
        r = measure(wave, vdd, symbols, a.standin)
    except (spicedata.DataError, eye.EyeError, ValueError) as e:
        sys.exit(f"lane bench: {e}")
    print(f"prbs_bits = {r['bits']}")
    print(f"prbs_errors = {r['errors']}")
    print(f"eye_height_mv = {1e3 * r['eye_height']:.3f}")
    print(f"eye_width_ui = {r['eye_width_ui']:.3f}")
    if not a.standin:
        print(f"energy_pj_per_bit = {r['energy_pj_per_bit']:.3f}")
        print(f"dd_up = {r['dd_up']}")
    print(f"# corner {corner}; latency {r['delay']} UI past the search start, slicer phase "
          f"{r['phase'] * 1e12:.0f} ps; eye heights (mV) "
          + ", ".join(f"{1e3 * h:.1f}" for h in r["heights"])
          + "; widths (UI) " + ", ".join(f"{w:.2f}" for w in r["widths"])
          + "; level means (mV) " + ", ".join(f"{1e3 * m:.1f}" for m in r["means"]))
    if a.plot:
        kind = "stand-in transmitter" if a.standin else "transistor lane, schematic with wire loads"
        plot_eye(r, a.plot, f"far-end eye, bench lane, {corner}, post-tap code {a.post if a.post is not None else POST_CODE}\n"
                 f"{kind}; {r['bits']} bits, {r['errors']} errors")


if __name__ == "__main__":
    main()
