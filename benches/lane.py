"""The lane and model benches: one script, a mode a bench.

    python3 benches/lane.py model                     # bench model, under signoff
    python3 benches/lane.py lane                      # bench lane, under signoff
    python3 benches/lane.py lane12                    # bench lane12, under signoff
    python3 benches/lane.py lane --corner tt_1v80_25C  # outside signoff, build/lane/CORNER
    python3 benches/lane.py lane --corner C --dcc 16 --post 12   # at given codes, no training
    python3 benches/lane.py lane --standin             # whole-transmitter stand-in (tests)
    python3 benches/lane.py lane --frontend-standin    # transistor output stage and bias only
    python3 benches/lane.py lane --dir D --remeasure   # measure and plot the wave of an earlier run in D
    python3 benches/lane.py lane --corner C --extracted build/extracted/txout.spice   # drawn txout
    python3 benches/lane.py lane --corner C --channel 4db    # another channel of the family
    python3 benches/lane.py lane12 --corner C          # bench lane12 outside signoff, build/lane12/CORNER
    python3 benches/lane.py pulse --corner C --channel 12db --dcc 13 --post 15   # bench pulse:
                      # single-symbol response of the transistor lane and of the model

Each mode reads as inputs, deck, simulate, measure, report.

Inputs. Under signoff the script reads $SIGNOFF_HEADER (models of the corner),
$SIGNOFF_NETLIST, $SIGNOFF_VDD and works in $SIGNOFF_DIR. Benches lane, model and
duty name the leaf cells they instantiate and txout (signoff/lane.toml), so the
output stage comes from $SIGNOFF_NETLIST alone: the extraction of the drawn
stage (capacitance only), or with `signoff sim --schematic` spice/txout.sp with
its children; no deck of this script includes a spice/ file of txout's.
Outside signoff it writes the header with benches/corners.py and the cell
netlist with benches/config.py (write_netlist()): every leaf cell of
signoff/lane.toml from spice/, then txout once, from spice/txout.sp
(schematic), or with --extracted PATH from that extracted netlist (for example
build/extracted/txout.spice, written by `make extract`) in its place. Every run
prints a comment line `# txout netlist: schematic` or `# txout netlist:
extracted ...` (not a figure: the figure parsers skip '#' lines).

Model (both modes). The block simulations of benches/model.py run at the corner
on the same cells, the real RTL trains on the real-number model with their
parameters, and the codes it found (DCC trim, post tap) are printed with the
word clocks it took (model.train_cycles) and whether it flagged the closed
channel (model.closed_channel_flagged).

Bench model also trains the logic on the 12 dB channel (LANE12_CHANNEL, the
nominal line 1.5 x as long): the generator writes that member into the run
folder (channel_12db.sp), the model stage adds its step response through the
same deck as the nominal channel's, and the logic trains on the model on it with
the same block simulations. train_12db_done is 1 when that training ended in
train_done, 0 when it ended in train_fail (the logic's own time-out is a
train_fail, cause 3); beside it, with no row, the codes it left and its fail
cause (dcc_code_12db, post_code_12db, fail_cause_12db, margin_12db_mv,
train_cycles_12db). A run that printed no verdict (a figure missing, both bits
set, the harness's limit reached with the logic still training) fails the
bench, as does a crash: no 0 is printed for a training that did not run.

Lane (mode lane). One ngspice deck: models, the cell netlist (txout among its
cells), spice/lane.sp (with its own decoupling, spice/decap.sp), the channel and
the far end, the bench sources; the lane's vdd is fed from the corner's supply
through the package (PACKAGE_L_H in series with PACKAGE_R_OHM); the lane runs
at the codes the logic found. ngspice runs once with one thread and saves only
the vectors the measurement reads: the far-end differential voltage, the pads,
the lane's supply current, the lane's vdd pin, the reference pin, dd_up, the
eight serialiser outputs, the four corrected 1 GHz phases, the eight retimed
streams, the four pulses and the main MSB and LSB mux outputs. Figures:

    prbs_bits, prbs_errors        PRBS7 bits compared at the far end, and errors
    eye_height_mv, eye_width_ui   smallest of the three eyes at the slicer's phase
    energy_pj_per_bit             lane supply and reference power / 8 Gb/s
    energy_farend_pj_per_bit      power the far-end termination supply delivers
                                  into the pads / 8 Gb/s (no row; an estimate)
    setup_margin_ps, hold_margin_ps   worst over the eight retimers: serialiser
                                  output against the rising corrected phase
    mux_setup_ps                  worst over the main mux inputs: stream k settled
                                  before pulse pk rises
    post_hold_ps                  worst over the post mux inputs: stream k-1 held
                                  after pulse pk falls (the tightest, by the plan)
    dd_up                         the duty detector's output at the end (0 or 1)
    model_error_pct               the model's eye height against the lane's
    model_eye_height_mv           the model's eye on the same bits (no row)
    model_pd_eye_height_mv        the model's worst-case eye by peak distortion of
                                  its own single-symbol response (a run of the
                                  SystemVerilog model, model.sv_pulse(); no row)

and comment lines (no row): `# supply ripple` (peak-to-peak and rms of the
lane's vdd pin over the compared window, lanemeas/supply.py), `# supply current
steps` (the largest change of the 1-ns mean of the package's current), `# MSB /
LSB skew` (the main MSB mux's zero crossings at the DAC cells' gates less the
main LSB mux's, on the UI grid, lanemeas/timing.py pair_skew()), `# supply
current spectrum` (the package's current over the compared window: its largest
lines and its rms in bands), `# decap oxide voltage` (the peak of each of the
decap's gate nodes over the run) and `# supply, start-up step` (the first
STARTUP_WINDOW of every lane run: the supply settled at the op, the lane
drawing its static current, then the bench's clocks start with their real
edges and the lane's clock path, serialisers and retimers switch on; no
simulated time is added for it). Mode lane then runs on after the PRBS run
(TEND_PRBS) for one more window, which no other mode pays for: `# supply,
square-wave window` (symbols a square wave whose transitions put the lane's
data-path current at the damped network's peak); every source and symbol up to
TEND_PRBS is the PRBS run's, and no figure of the PRBS run is read after it.

Then the model plays the same bits at the same codes on the same channel, and
its far-end wave is measured by the same eye code. The figures are printed and
written to figures.txt beside the wave; the script exits non-zero when ngspice
fails or anything it needs cannot be read.

Bench lane12 (mode lane12) is mode lane on the 12 dB channel, LANE12_CHANNEL, under
signoff too: the logic trains on the model on that channel at the corner (its figures
carry train_nominal()'s names: dcc_code, post_code, train_done, ...), the whole
transistor lane runs on it at the codes found, and the model plays the same bits on it
(model_error_pct). Its figures are bench lane's. Outside signoff its run folder is
build/lane12/CORNER (with _extracted, _standin, ... as for mode lane); every option of
mode lane but --channel applies.

The channel (--channel NAME, outside signoff only). By default the lane deck and the
model stage use the nominal channel, benches/channel/channel.sp. With --channel NAME,
a member of benches/channel/channel_gen.py's FAMILY (4db, nominal, 12db, step60,
closed), the generator writes that member into the run folder (channel_NAME.sp, the
same subcircuit `channel`, checked before use: channel_sp_checked()); the lane deck
includes it in place of channel.sp, the model
stage adds its step response (model.add_channel()) and the logic trains on the model
on that channel (so the lane runs at the codes found there), and the model plays the
lane's bits on it. Nothing else changes; the run folder's name ends in _NAME.

Bench pulse (mode pulse, outside signoff, pulse_bench()): the lane deck twice at
the given codes on the given channel, a held level and the same with one lone
symbol, and the model's own single-symbol run (model.sv_pulse()) at the same
codes; both responses measured by benches/lanemeas/pulseresp.py (main cursor,
first pre and post cursors, peak-distortion eye), in build/pulse/ (make
pulse-channel). It is how the model's pulse is checked against the transistors
off the nominal channel.

The stand-in (--standin) replaces the whole transmitter by two Thevenin sources
(vdd - I x 50 ohm behind 50 ohm, PWL with 40 ps edges, a fixed latency): it
proves the deck, the channel, the slicer, the alignment and the compare without
transistors. It is a bench and test fixture, never part of the IP.

The front-end stand-in (--frontend-standin) keeps the transistor output stage
(txout from the cell netlist) and bias, and replaces what drives them (serialisers, retimers,
pulse generator, clock path) by PWL sources through 100 ohm with 40 ps edges,
timed as the timing plan says: stream q changes at q x 250 ps within each 1 ns,
pulse k is high from (k+1) x 250 ps. It is the step between the two; `make
sweep-post` runs it at every post-tap code.
"""
import argparse
import math
import os
import re
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import corners  # noqa: E402
from lanemeas import eye, energy, pam4, prbs, spicedata, supply, timing  # noqa: E402
import config  # noqa: E402
import spicerun  # noqa: E402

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
# outputs change between the samples of retimers 3 and 0, and ld so that the
# serialiser's second rank reads a settled first rank (spice/ser4.sp). The
# chip's clock plan has to hold this placement at the lane's pins
# (docs/architecture.md, "The clock inputs at the lane's pins").
T1G_0 = 1.0e-9
T250_0 = 0.975e-9
TLD = 2.28e-9
TDATA = 2.0e-9            # s after ld rising: the bus changes (as the logic's flops would)
TW_0 = 0.5e-9             # s, rising edge of the 125 MHz word clock
POST_CODE = 12            # post-tap code 0..15, chosen for the channel (see README)
DCC_CODE = 16             # DCC code: 16, the reset code, the middle of the range
# Run length: symbols sent, the compared window and the latency search
SETTLE = 16e-9            # s, far-end time at which the compared window starts
NCOMPARE = 128            # symbols compared (256 bits, at least 254)
LAT_MAX = 16e-9           # s, the largest latency searched, sources to far end
TAIL = 3e-9               # s simulated after the compared window
# Largest transient step. The step binds at every time point (no step rejected
# at 5 ps), so it sets the run's cost. 8 ps against 5 ps, one run each at
# tt_1v80_25C, ss_1v71_85C and ff_1v89_0C (extracted txout, DCC 16, post 12,
# KLU): every figure the bench prints within 1 % (the upper eye's height -0.95 /
# -0.96 / -0.81 %, the nearest; the margins within 0.35 %), a third fewer time
# points, 40 % less CPU than Sparse at 5 ps at tt; 10 ps moved the smallest eye
# -1.08 % at tt, gear at 8 ps -1.86 % (notes/sim-lane-cost.md). The solver (KLU)
# comes from spicerun's start-up file; reltol 3e-3 saved 3.5 % of the
# iterations only and is not set.
TSTEP_MAX = 8e-12         # s, largest transient step
TIMING_FROM = 8e-9        # s, retimer setup / hold measured from here to the end
R_FAREND = 50.0           # ohm, each far-end termination resistor (benches/farend.sp)
# The package between the board's 1.8 V and the lane's vdd pin: the bond wire and
# the package's plane, 1 nH in series with 0.1 ohm (the figures' statement of
# the supply, "What each locked figure measures", lane). Set once here: every
# deck that holds the lane (benches lane, lane12, dutylane, pulse) feeds its vdd
# through it; the far end's and the bench's sources stay ideal. Passive elements
# of the bench, outside the IP.
PACKAGE_L_H = 1e-9        # H, series inductance
PACKAGE_R_OHM = 0.1       # ohm, series resistance
# The main MSB and main LSB mux outputs at the DAC cells' gates (spice/txout.sp
# nets mo_p/mo_n, lo_p/lo_n; the extraction keeps their names)
MUXOUT = ("xtx.mo_p", "xtx.mo_n", "xtx.lo_p", "xtx.lo_n")
# The 12 dB member of the channel family (benches/channel/channel_gen.py FAMILY, the
# nominal line 1.5 x as long): bench lane12's channel and bench model's train_12db_done.
LANE12_CHANNEL = "12db"

# ---- the supply's windows beyond the PRBS window --------------------------------
# 1. The start-up step, in every lane run, at no cost: the op settles the supply
#    with the lane drawing its static current (bias, CML stage: 8.9 mA from the
#    package, bench lane at tt on the damped decap); the bench's clocks start
#    with their EDGE edges from CLOCKS_START on (the word clock at TW_0, the
#    250 MHz phases at T250_0, the 1 GHz phases at T1G_0) and the lane's clock
#    path, serialisers and retimers switch on (21.1 mA over 7 .. 8 ns, the same
#    run). The lane has no enable of its own; this is its current switching on.
#    Read over STARTUP_WINDOW.
# 2. The square wave, in mode lane only, after the PRBS run, which ends at
#    TEND_PRBS (the compared window and its TAIL): mode lane runs on to
#    TEND_SUPPLY; every source and symbol up to TEND_PRBS is the PRBS run's, so
#    nothing the run compares or prints of it moves (its timing windows end
#    where they ended, at TEND_PRBS - T1G; dd_up is read at TEND_PRBS). From
#    bus word SQUARE_WORD (the first one the bus applies after TEND_PRBS) on,
#    the symbols are a square wave of levels +3 / -3 (both drives toggle),
#    SQUARE_HALF_UI symbols a level. The lane's data-path current comes at each
#    transition, so its line sits at 1 / (SQUARE_HALF_UI x UI) = 363.6 MHz,
#    where bench pdn puts the damped network's peak at tt (364.1 MHz; 427.8 MHz
#    at ss, 332.1 MHz at ff; the peak is broad, Q under 1), and the square's own
#    fundamental at half of it. Read over one square period after half a period
#    of build-up from the ld edge that loads the word (the word's first symbols
#    leave the serialisers there). A whole-lane deck costs about 10 CPU s a
#    simulated ns at tt (bench lane's run at tt on the damped decap: 729 s of
#    ngspice for 70.53 ns): this adds 11.5 ns to mode lane's 51 ns (about 23 %,
#    some 120 CPU s a run), nothing to benches lane12, dutylane and pulse.
# (An enable step of the bench's reference current after the PRBS run, Iref to 0
# for 3 ns and back, was tried and dropped: the lane's bias holds its charge, so
# its current fell 0.4 mA in the 3 ns; note "decap: the lane's decoupling rang
# with the package".)
CLOCKS_START = min(TW_0, T250_0, T1G_0, TLD)
STARTUP_WINDOW = (0.0, 8e-9)
TEND_PRBS = SETTLE + NCOMPARE * UI + TAIL
SQUARE_HALF_UI = 11
SQUARE_LEVELS = (3, -3)
SQUARE_WORD = math.ceil((TEND_PRBS - TLD - TDATA) / T250)
SQUARE_T0 = TLD + (SQUARE_WORD + 1) * T250
SQUARE_WINDOW = (SQUARE_T0 + SQUARE_HALF_UI * UI, SQUARE_T0 + 3 * SQUARE_HALF_UI * UI)
TEND_SUPPLY = SQUARE_WINDOW[1]
# The decap's two gate nodes (spice/decap.sp): bank 1 on the lane's vdd pin,
# bank 2 behind the damping resistance; their peak over the run is the oxide's
DECAP_GATES = ("vdd", "xlane.xdecap.g2")
# The supply current's spectrum: the window sampled every SPECTRUM_DT, the
# largest SPECTRUM_LINES lines, and the rms in each band (Hz)
SPECTRUM_DT = 5e-12
SPECTRUM_LINES = 5
SPECTRUM_BANDS = ((0.0, 250e6), (250e6, 1e9), (1e9, 4e9), (4e9, 100e9))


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


def lane_symbols(tend, windows):
    """(symbols, n_prbs): the symbols a lane deck of length tend sends, whole bus
    words, PRBS7 from the start; with windows (mode lane's supply windows) PRBS7
    up to bus word SQUARE_WORD and the square wave from there (SQUARE_LEVELS,
    SQUARE_HALF_UI symbols a level). n_prbs counts the PRBS7 symbols."""
    nsym = int(tend / UI) + 16
    nsym += (-nsym) % 16
    _, symbols = sent_symbols(nsym)
    if not windows:
        return symbols, nsym
    m0 = pam4.SYMBOLS_PER_WORD * SQUARE_WORD
    if m0 >= nsym:
        raise ValueError("the square wave starts after the run's last symbol")
    sq = [pam4.level_bits(SQUARE_LEVELS[(m // SQUARE_HALF_UI) % 2]) for m in range(nsym - m0)]
    return list(symbols[:m0]) + sq, m0


def supply_windows_comment(square):
    """The lane deck's comment lines on its windows, each with its span; the
    square-wave window with square (mode lane)."""
    t = (f"* the run's windows: the PRBS run to {TEND_PRBS * 1e9:.2f} ns, its compared window "
         f"{SETTLE * 1e9:g} .. {(SETTLE + NCOMPARE * UI) * 1e9:g} ns\n"
         f"* (the far end's bits and eye, the supply ripple, the current spectrum and the slot\n"
         f"* skew are read there); the start-up step {STARTUP_WINDOW[0] * 1e9:g} .. "
         f"{STARTUP_WINDOW[1] * 1e9:g} ns: the supply settled at the op,\n"
         f"* the bench's clocks start at {CLOCKS_START * 1e9:g} ns and the lane's clock path "
         f"switches on\n")
    if square:
        s1, s2 = SQUARE_WINDOW
        t += (f"* square wave, after the PRBS run: from bus word {SQUARE_WORD} (applied at "
              f"{(TLD + TDATA + SQUARE_WORD * T250) * 1e9:.2f} ns) the symbols alternate "
              f"{SQUARE_LEVELS[0]:+d} / {SQUARE_LEVELS[1]:+d},\n"
              f"*   {SQUARE_HALF_UI} a level: the data path's current at "
              f"{1e-6 / (SQUARE_HALF_UI * UI):.1f} MHz, the damped network's peak; read "
              f"{s1 * 1e9:.2f} .. {s2 * 1e9:.2f} ns\n")
    return t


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


SER = ("sm0", "sl0", "sm1", "sl1", "sm2", "sl2", "sm3", "sl3")   # serialiser outputs
KPH = ("k0", "k90", "k180", "k270")                               # corrected 1 GHz phases
RET = ("m0", "l0", "m1", "l1", "m2", "l2", "m3", "l3")           # retimer outputs (streams)
PUL = ("p0", "p1", "p2", "p3")                                   # 25 % pulses


def deck(header, netlist, vdd, tend, symbols, standin=False, post=None, frontend=False,
         dcc=None, channel_sp=None, duty_pct=50.0, square=False):
    """The lane deck at post-tap code post and DCC code dcc (defaults POST_CODE, DCC_CODE),
    on the channel netlist channel_sp (default benches/channel/channel.sp), the bench's
    four 1 GHz phases high duty_pct % of the period at their 50 % crossings (bench
    dutylane injects 45 or 55; the rising edges stay where they are at 50 %).
    With the lane in the deck (not the stand-ins) its vdd pin is fed from the
    corner's vdd through the package (PACKAGE_R_OHM, PACKAGE_L_H); the source
    Vdd is the supply, so i(vdd) is the current the package carries and v(vdd)
    the lane's pin. The front-end stand-in, which holds txout without the lane's
    decoupling, keeps an ideal supply on its pin. square says that the symbols
    carry mode lane's square wave after the PRBS run (lane_symbols()), for the
    deck's comment on its windows."""
    post = POST_CODE if post is None else post
    dcc = DCC_CODE if dcc is None else dcc
    inc = lambda p: f".include {p}\n"   # noqa: E731
    s = ["* Adsteer lane bench: PRBS7 at 4 GBd through pads and channel\n",
         inc(header)]
    if not standin:
        # the cell netlist holds txout: $SIGNOFF_NETLIST, or the one inputs() wrote
        s.append(inc(netlist))
    if not standin and not frontend:
        s.append(inc(os.path.join(ROOT, "spice", "lane.sp")))
    s += [inc(channel_sp or os.path.join(HERE, "channel", "channel.sp")),
          inc(os.path.join(HERE, "farend.sp"))]
    s.append(f".param vsup={vdd}\n")
    s.append("* supplies: the lane's own, the far end's, the bench's\n")
    if standin or frontend:
        s.append(f"Vdd vdd 0 {vdd}\n")
    else:
        s.append(f"* the lane's supply through the package: {PACKAGE_R_OHM:g} ohm, "
                 f"{PACKAGE_L_H * 1e9:g} nH\n"
                 f"Vdd vsupply 0 {vdd}\nRpkg vsupply vpkg {PACKAGE_R_OHM:g}\n"
                 f"Lpkg vpkg vdd {PACKAGE_L_H:.4e}\n")
    s.append(f"Vtt vtt 0 {vdd}\nVbench vbench 0 {vdd}\n")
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
        if not 100 * 2 * EDGE / T1G < duty_pct < 100 * (1 - 2 * EDGE / T1G):
            raise ValueError(f"the 1 GHz phases cannot be high {duty_pct} % of the period "
                             f"with {EDGE * 1e12:.0f} ps edges")
        if duty_pct != 50.0:
            s.append(f"* the four 1 GHz phases high {duty_pct:g} % of the period (injected duty)\n")
        for k, p in enumerate(("0", "90", "180", "270")):
            s.append(pulse(f"ck1g_{p}", f"ck1g_{p}", vdd, T1G_0 + k * T1G / 4, T1G,
                           duty=duty_pct / 100))
        for k, p in enumerate(("0", "90", "180", "270")):
            s.append(pulse(f"ck250_{p}", f"ck250_{p}", vdd, T250_0 + k * T250 / 4, T250))
        s.append(pulse("ld", "ld", vdd, TLD, T250))
        s.append(pulse("clkw", "clkw", vdd, TW_0, 2 * T250))
        s.append("* the 32-bit bus, PRBS7 in Gray PAM4, word w applied TDATA after ld edge w\n")
        for b in range(32):
            col = [w[b] for w in words]
            s.append(pwl_bits(f"d{b}", f"d{b}", vdd, col, TLD + TDATA, T250))
        s.append("* static controls through 1 kohm: DCC code and post-tap code\n")
        for i, v in enumerate(trim_bits(dcc)):
            s.append(f"Vtrim{i} trim{i}_s 0 {vdd * v}\nRtrim{i} trim{i}_s trim{i} {RCTL}\n")
        for i, v in enumerate(therm(post)):
            s.append(f"Vt{i} t{i}_s 0 {vdd * v}\nRt{i} t{i}_s t{i} {RCTL}\n")
        if tend >= TEND_PRBS:
            # the decks of the PRBS run (not bench pulse's, which sends no PRBS)
            s.append(supply_windows_comment(square))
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
    probes = ["v(fp)", "v(fn)", "v(padp)", "v(padn)"]
    if not standin:
        probes += ["i(vdd)", "v(iref)", "v(dd_up)"]
    if not standin and not frontend:
        probes += [f"v(xlane.{n})" for n in SER + KPH + RET + PUL + MUXOUT]
        probes += [f"v({n})" for n in DECAP_GATES]
    pr = " ".join(probes)
    s.append(f"""* analysis: only the vectors the measurement reads are kept
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 16 digits: ngspice steps a few fs past a source's breakpoint, which 8 digits
* print as one time at 55 ns (a repeated time the reader refuses)
option numdgt=15
save {pr}
tran 1p {tend:.6e} 0 {TSTEP_MAX:.3e}
wrdata wave.txt {pr}
quit
.endc
.end
""")
    return "".join(s)


def measure(wavefile, vdd, symbols, standin=False, frontend=False):
    need = ["v(fp)", "v(fn)", "v(padp)", "v(padn)"]
    if not standin:
        need += ["i(vdd)", "v(iref)", "v(dd_up)"]
    lane_probes = not standin and not frontend
    if lane_probes:
        need += [f"v(xlane.{n})" for n in SER + KPH + RET + PUL + MUXOUT]
        need += [f"v({n})" for n in DECAP_GATES]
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
    # the PRBS run's end: the wave's, or TEND_PRBS when mode lane ran on past it
    # for its supply windows (nothing of the PRBS run is read after it)
    t_end = min(t[-1], TEND_PRBS)
    if not standin:
        # i(vdd) is the current into the source's + node: the lane draws -i(vdd)
        r["energy_pj_per_bit"] = energy.energy_pj_per_bit(
            t, -w["i(vdd)"], vdd, w["v(iref)"], IREF, t1, t2)
        r["energy_farend_pj_per_bit"] = energy.farend_share_pj_per_bit(
            t, w["v(padp)"], w["v(padn)"], w["v(fp)"], w["v(fn)"], vdd, R_FAREND, t1, t2)
        r["dd_up"] = 1 if float(np.interp(t_end, t, w["v(dd_up)"])) > vdd / 2 else 0
    if lane_probes:
        # retimer q (MSB and LSB) samples its serialiser's output on corrected phase q
        su, ho = [], []
        tw1, tw2 = TIMING_FROM, t_end - T1G
        for n in SER:
            q = int(n[2])
            s_, h_, _ = timing.setup_hold(t, w[f"v(xlane.{n})"], w[f"v(xlane.{KPH[q]})"],
                                          vdd / 2, tw1, tw2, T1G)
            su.append((s_, n))
            ho.append((h_, n))
        r["setup_margin_ps"], r["setup_worst"] = min(su)[0] * 1e12, min(su)[1]
        r["hold_margin_ps"], r["hold_worst"] = min(ho)[0] * 1e12, min(ho)[1]
        # the muxes: main input k is stream k, switched by pulse pk; its data must
        # have settled before pk rises (setup against pk's rising edge). Post input
        # k is stream k-1 (mod 4), which must hold until pk has fallen (hold
        # against pk's falling edge: the rising edge of vdd - v(pk)). Times at vdd/2.
        ms, ph = [], []
        for k in range(4):
            pk = w[f"v(xlane.p{k})"]
            for kind in ("m", "l"):
                s_, _, _ = timing.setup_hold(t, w[f"v(xlane.{kind}{k})"], pk, vdd / 2,
                                             tw1, tw2, T1G)
                ms.append((s_, f"{kind}{k}/p{k}"))
                _, h_, _ = timing.setup_hold(t, w[f"v(xlane.{kind}{(k - 1) % 4})"], vdd - pk,
                                             vdd / 2, tw1, tw2, T1G)
                ph.append((h_, f"{kind}{(k - 1) % 4}/p{k}"))
        r["mux_setup_ps"], r["mux_setup_worst"] = min(ms)[0] * 1e12, min(ms)[1]
        r["post_hold_ps"], r["post_hold_worst"] = min(ph)[0] * 1e12, min(ph)[1]
        # the four symbol slots the pulses set at the muxes' pulse inputs, over
        # the compared window (timing.slot_skew(): handover midpoints modulo 1 ns)
        r["slot_skew_ps"], r["slot_widths_ps"] = timing.slot_skew(
            t, *(w[f"v(xlane.{n})"] for n in PUL), vdd, t1, t2, T1G)
        # the supply on the lane's vdd pin (through the package) over the window,
        # and the steps of the 1-ns mean of the current the package carries
        r["ripple_pp_v"], r["ripple_rms_v"] = supply.ripple(t, w["v(vdd)"], t1, t2)
        r["current_step_a"], _ = supply.current_steps(t, -w["i(vdd)"], t1, t2, T1G)
        r.update(supply_figures(t, w))
        # the main MSB against the main LSB mux at the DAC cells' gates: the
        # phase of their differential zero crossings on the UI grid
        mux = [w[f"v(xlane.{n})"] for n in MUXOUT]
        (r["msb_lsb_skew_ps"], r["msb_crossings"], r["lsb_crossings"], sa, sb) = \
            timing.pair_skew(t, *mux, t1, t2, UI, names=("the main MSB mux",
                                                          "the main LSB mux"))
        r["msb_lsb_skew_ps"] *= 1e12
        r["msb_spread_ps"], r["lsb_spread_ps"] = sa * 1e12, sb * 1e12
    r["t"], r["v"] = t, v
    return r


def supply_figures(t, w):
    """The supply's figures beyond the ripple line, from the lane's wave: the
    spectrum of the package's current over the compared window, the start-up
    step, the decap's gate voltages' peak over the whole run, and, when the wave
    runs on to TEND_SUPPLY (mode lane), the square-wave window."""
    i = -w["i(vdd)"]
    t1, t2 = SETTLE, SETTLE + NCOMPARE * UI
    out = {}
    f, a = supply.spectrum(t, i, t1, t2, SPECTRUM_DT)
    out["spectrum_mean_a"] = supply.window_mean(t, i, t1, t2)
    out["spectrum_lines"] = supply.largest_lines(f, a, SPECTRUM_LINES)
    out["spectrum_bands"] = [(lo, hi, supply.band_rms(f, a, lo, hi)) for lo, hi in SPECTRUM_BANDS]
    u1, u2 = STARTUP_WINDOW
    out["startup_pp_v"], _ = supply.ripple(t, w["v(vdd)"], u1, u2)
    out["startup_extremes"] = supply.extremes(t, w["v(vdd)"], u1, u2)
    means = [(supply.window_mean(t, i, x, x + T1G), x)
             for x in np.arange(u1, u2 - T1G / 2, T1G)]
    out["startup_currents_a"] = (supply.window_mean(t, i, u1, CLOCKS_START), max(means),
                                 supply.window_mean(t, i, u2 - T1G, u2))
    out["gate_peaks"] = []
    for n in DECAP_GATES:
        _, _, vmax, tmax = supply.extremes(t, w[f"v({n})"], t[0], t[-1])
        out["gate_peaks"].append((n, vmax, tmax))
    out["run_end_s"] = float(t[-1])
    if t[-1] < TEND_SUPPLY - 1e-3 * UI:
        return out
    s1, s2 = SQUARE_WINDOW
    out["square_pp_v"], out["square_rms_v"] = supply.ripple(t, w["v(vdd)"], s1, s2)
    f, a = supply.spectrum(t, i, s1, s2, SPECTRUM_DT)
    out["square_lines"] = supply.largest_lines(f, a, 3)
    return out


def supply_lines(r):
    """bench lane's comment lines of supply_figures()' figures."""
    ms = lambda x: f"{1e3 * x:.2f}"   # noqa: E731
    out = [("# supply current spectrum: the package's current i(vdd) over the compared "
            f"window ({SETTLE * 1e9:g} .. {(SETTLE + NCOMPARE * UI) * 1e9:g} ns, lines "
            f"{1e-6 / (NCOMPARE * UI):.2f} MHz apart, its mean {ms(r['spectrum_mean_a'])} mA "
            "removed), sine amplitudes: largest lines "
            + ", ".join(f"{fz / 1e6:.1f} MHz {ms(az)} mA" for fz, az in r["spectrum_lines"])
            + "; rms in bands "
            + ", ".join(f"{lo / 1e6:g} .. {hi / 1e6:g} MHz {ms(x)} mA"
                        for lo, hi, x in r["spectrum_bands"]))]
    u1, u2 = STARTUP_WINDOW
    vmin, tmin, vmax, tmax = r["startup_extremes"]
    c0, (cmax, tcmax), c1 = r["startup_currents_a"]
    out.append(f"# supply, start-up step (the supply settled at the op, the bench's clocks "
               f"start at {CLOCKS_START * 1e9:g} ns with {EDGE * 1e12:g} ps edges and the "
               f"lane's clock path, serialisers and retimers switch on; read {u1 * 1e9:g} .. "
               f"{u2 * 1e9:g} ns): {ms(r['startup_pp_v'])} mV peak to peak on the lane's vdd "
               f"pin, from {vmin:.4f} V at {tmin * 1e9:.2f} ns to {vmax:.4f} V at "
               f"{tmax * 1e9:.2f} ns; the package's current: {ms(c0)} mA before the clocks, "
               f"{ms(c1)} mA over the window's last ns (a step of {ms(c1 - c0)} mA), the "
               f"largest 1-ns mean {ms(cmax)} mA from {tcmax * 1e9:g} ns")
    if "square_pp_v" in r:
        s1, s2 = SQUARE_WINDOW
        out.append(f"# supply, square-wave window (after the PRBS run: levels "
                   f"{SQUARE_LEVELS[0]:+d} / {SQUARE_LEVELS[1]:+d}, {SQUARE_HALF_UI} symbols a "
                   f"level from bus word {SQUARE_WORD}, transitions at "
                   f"{1e-6 / (SQUARE_HALF_UI * UI):.1f} MHz; read {s1 * 1e9:.2f} .. "
                   f"{s2 * 1e9:.2f} ns): {ms(r['square_pp_v'])} mV peak to peak, "
                   f"{ms(r['square_rms_v'])} mV rms on the lane's vdd pin; the package's "
                   "current's largest lines there "
                   + ", ".join(f"{fz / 1e6:.1f} MHz {ms(az)} mA" for fz, az in r["square_lines"]))
    g = r["gate_peaks"]
    out.append(f"# decap oxide voltage, peak over the run (0 .. {r['run_end_s'] * 1e9:.2f} ns): "
               + "; ".join(f"{'bank 1, gates on the lane vdd pin' if n == 'vdd' else 'bank 2, gates behind the damping resistance'} "
                           f"({n}) {v:.4f} V at {tv * 1e9:.2f} ns" for n, v, tv in g)
               + " (the channel under each gate at vss); gate leakage not modelled: the kit's "
               "nfet models set igcmod = igbmod = 0")
    return out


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


class Run:
    """Where a bench run works and what it simulates: corner, supply, model
    header, cell netlist, run folder."""

    def __init__(self, corner, vdd, header, netlist, work, signoff, txout="schematic"):
        self.corner, self.vdd, self.header, self.netlist = corner, vdd, header, netlist
        self.work, self.signoff, self.txout = work, signoff, txout


def say(msg):
    """Progress on stderr (signoff keeps it in the bench's log)."""
    print(f"lane bench: {msg}", file=sys.stderr, flush=True)


def inputs(a):
    """The run's corner, models and cells: signoff's, or written here outside it."""
    if os.environ.get("SIGNOFF_DIR") and not a.corner:
        if a.extracted:
            sys.exit("lane bench: under signoff txout comes from $SIGNOFF_NETLIST; "
                     "--extracted is for runs outside it")
        try:
            netlist, kind = config.bench_netlist(os.environ["SIGNOFF_NETLIST"],
                                                 os.environ["SIGNOFF_DIR"])
        except (OSError, config.ConfigError) as e:
            sys.exit(f"lane bench: {e}")
        return Run(os.environ.get("SIGNOFF_CORNER", "?"), float(os.environ["SIGNOFF_VDD"]),
                   os.environ["SIGNOFF_HEADER"], netlist, os.environ["SIGNOFF_DIR"], True,
                   f"{kind}, from $SIGNOFF_NETLIST")
    corner = a.corner or "tt_1v80_25C"
    channel = getattr(a, "channel", None)
    # bench lane12's folder is its own; its channel is in its name, not the folder's
    lane12 = getattr(a, "mode", None) == "lane12"
    tag = ("_standin" if a.standin else "_frontend" if a.frontend_standin else "") + (
        "_extracted" if a.extracted else "") + (f"_{channel}" if channel and not lane12 else "")
    work = os.path.abspath(a.dir or os.path.join(ROOT, "build", "lane12" if lane12 else "lane",
                                                 corner + tag))
    os.makedirs(work, exist_ok=True)
    header = os.path.join(work, "header.spice")
    if not a.remeasure:
        with open(header, "w") as f:
            f.write(corners.header(corner))
    netlist = os.path.join(work, "cells.spice")
    kind = "schematic"
    if a.standin:
        kind = "none (the stand-in transmitter)"
    if not a.remeasure:
        try:
            label = config.write_netlist(netlist, a.extracted)
        except (config.ConfigError, OSError) as e:
            sys.exit(f"lane bench: {e}")
        kind = kind if a.standin else label
    elif os.path.exists(netlist):
        with open(netlist) as f:
            kind = kind if a.standin else config.netlist_kind(f.read())
    return Run(corner, corners.CORNERS[corner][1], header, netlist, work, False, kind)


CHANNEL_PORTS = ("np", "nn", "fp", "fn", "vss")   # subcircuit channel's, as the decks connect it


def channel_sp_checked(path, name):
    """path, once the channel netlist there is read: its subcircuits each closed by
    `.ends` before the next begins, one of them `.subckt channel np nn fp fn vss`
    (the ports the lane deck and the model's step-response deck connect; parameters
    may follow) with at least one element inside. Raises ValueError on a missing,
    empty or garbled file, so that no deck runs on a channel that is not there."""
    try:
        with open(path) as f:
            lines = [l.split() for l in f if l.strip() and not l.lstrip().startswith("*")]
    except OSError as e:
        raise ValueError(f"channel {name}: cannot read {path}: {e}") from e
    inside, found = None, 0
    for t in lines:
        key = t[0].lower()
        if key == ".subckt":
            if inside is not None or len(t) < 2:
                raise ValueError(f"channel {name}: {path}: a .subckt inside another or unnamed")
            inside, body = t[1], 0
            if t[1] == "channel":
                ports = tuple(x for x in t[2:] if x.lower() != "params:" and "=" not in x)
                if ports != CHANNEL_PORTS:
                    raise ValueError(f"channel {name}: {path}: subcircuit channel has ports "
                                     f"{' '.join(ports)}, not {' '.join(CHANNEL_PORTS)}")
                found += 1
        elif key == ".ends":
            if inside is None:
                raise ValueError(f"channel {name}: {path}: .ends outside a subcircuit")
            if inside == "channel" and body == 0:
                raise ValueError(f"channel {name}: {path}: subcircuit channel is empty")
            inside = None
        elif inside is not None and not key.startswith((".", "+")):
            body += 1
    if inside is not None:
        raise ValueError(f"channel {name}: {path}: subcircuit {inside} is not closed by .ends")
    if found != 1:
        raise ValueError(f"channel {name}: {path} holds {found} subcircuits channel, not one")
    return path


def channel_netlist(run, name):
    """A member of the channel family (--channel NAME, bench lane12, bench model's
    12 dB training): written into the run folder by the generator and checked
    (channel_sp_checked()); its path. Raises ValueError when it cannot be written
    or read back."""
    import model as rnm
    path = os.path.join(run.work, f"channel_{name}.sp")
    if os.path.exists(path):
        os.remove(path)
    try:
        rnm.family_channel_sp(name, path)
    except (KeyError, OSError) as e:
        raise ValueError(f"channel {name}: the generator wrote no netlist: {e}") from e
    return channel_sp_checked(path, name)


def model_stage(run, closed, channel=None, channel_sp=None, train_12db=False):
    """Block simulations at the corner on the same cells, then the real RTL trains
    on the model: the nominal channel (or with channel the family member of that name,
    whose netlist is channel_sp), with closed the channel that no code opens, and
    with train_12db the 12 dB channel as well (train_12db_done and its codes,
    train_on_channel()). Returns (model module, executable, params path, figures,
    comment lines, params)."""
    import model as rnm
    mdir = os.path.join(run.work, "model")
    say(f"block simulations for the model at {run.corner} (in {mdir})")
    p = rnm.all_params(run.header, run.netlist, run.vdd, mdir)
    extra = [(channel, channel_sp)] if channel else []
    if train_12db and channel != LANE12_CHANNEL:
        extra.append((LANE12_CHANNEL, channel_netlist(run, LANE12_CHANNEL)))
    for name, sp in extra:
        say(f"the step response of channel {name} for the model")
        rnm.add_channel(p, name, sp, os.path.join(mdir, "char"))
    params_path = os.path.join(mdir, "params.txt")
    rnm.write_params(p, params_path, f"model parameters of {run.corner}"
                     + "".join(f" with channel {n}" for n, _ in extra)
                     + ", written by benches/lane.py from this run's block simulations")
    say("the model and the logic: their Verilator build "
        "(make, build/verilator; redone when a source is newer)")
    exe = rnm.build()
    if channel:
        # the figures carry train_nominal()'s names, from the run on that channel
        f, lines = train_on_channel(rnm, exe, params_path, mdir, run.corner, channel)
        figs = {k: f[k] for k in ("train_cycles", "dcc_code", "post_code", "margin_mv",
                                  "train_done", "train_fail", "fail_cause")}
    else:
        say("the logic trains on the model: nominal channel")
        figs, lines = rnm.train_nominal(exe, params_path, os.path.join(mdir, "train"),
                                        run.corner)
    if closed:
        say("the logic trains on the model: the closed channel")
        f, l = rnm.train_closed(exe, params_path, p, os.path.join(mdir, "closed"))
        figs.update(f)
        lines += l
    if train_12db:
        f, l = train_on_channel(rnm, exe, params_path, mdir, run.corner, LANE12_CHANNEL)
        figs.update(train_12db_figures(f))
        lines += l
    return rnm, exe, params_path, figs, lines, p


def train_on_channel(rnm, exe, params_path, mdir, corner, channel):
    """The logic trains on the model on the named channel (its response already in
    the params): (model.channel_train_figures(), comment lines). Raises
    model.ModelError on a run that did not train."""
    say(f"the logic trains on the model: channel {channel}")
    wd = os.path.join(mdir, f"train_{channel}")
    r = rnm.train_channel(exe, params_path, wd, channel)
    f = rnm.channel_train_figures(r, channel, wd)
    lines = [f"# train on channel {channel} ({corner}): "
             + ", ".join(f"{k} {int(r[k])}" for k in ("train_done", "train_fail", "fail_cause",
                                                       "dcc_code", "post_code", "margin_mv",
                                                       "train_cycles", "train_timed_out"))
             + f"; traces {r['trace']}, {r['fe_trace']}"]
    return f, lines


def train_12db_figures(f):
    """Bench model's figures of its training on the 12 dB channel, from
    model.channel_train_figures()'s f: train_12db_done (1 on train_done, 0 on
    train_fail, whatever its cause) and, with no row, the codes the logic left, its
    fail cause, its margin and its word clocks."""
    return {"train_12db_done": 1 if f["train_done"] else 0,
            "dcc_code_12db": f["dcc_code"], "post_code_12db": f["post_code"],
            "fail_cause_12db": f["fail_cause"], "margin_12db_mv": f["margin_mv"],
            "train_cycles_12db": f["train_cycles"]}


# The logic's fail causes (STATUS cause, rtl/train_seq.sv), for the one line a
# bench prints when training did not end where it should
FAIL_CAUSES = {1: "the duty loop found no flip in the DCC's code range (or its check failed "
                  "on every retry)",
               2: "no post-tap code opened the eye at the far end",
               3: "a far-end answer or the whole training timed out",
               4: "the far end never locked on its window"}


def training_failed(what, figs):
    """The one line a bench exits with when training ended in train_fail (or not
    at all): what, the fail cause with its meaning, and the codes it left."""
    cause = int(figs.get("fail_cause", 0))
    return (f"lane bench: {what}: training did not end in train_done (train_fail "
            f"{int(figs.get('train_fail', 0))}, fail cause {cause}: "
            f"{FAIL_CAUSES.get(cause, 'no cause given')}); codes left: DCC "
            f"{figs.get('dcc_code', '?')}, post {figs.get('post_code', '?')}")


def figures_of(path):
    """The name = value lines of an earlier run's figures.txt ({} when there is none)."""
    if not os.path.exists(path):
        return {}
    return spicerun.figures(open(path).read())


def report(lines, run, name="figures.txt"):
    """Print the figures and keep them in a file in the run folder (figures.txt,
    or another name for a measurement of an earlier run)."""
    for l in lines:
        print(l)
    with open(os.path.join(run.work, name), "w") as f:
        f.write("\n".join(lines) + "\n")
    say(f"figures in {run.work}/{name}")


def model_lines(figs, lines):
    out = [f"{k} = {v}" for k, v in figs.items()]
    return out + lines


# `at` parameters of the configuration that a mode applies. signoff hands each as
# SIGNOFF_<NAME>; a mode handed one it does not apply exits with one line naming
# it, so that no row reads a figure measured without it. SIGNOFF_TEMP is the
# corner's or the row's temperature, which the header's .temp applies.
AT_APPLIED = {
    "lane": (), "lane12": (), "model": (), "pulse": (),
    "duty": ("DUTY_IN_PCT",), "dutylane": ("DUTY_IN_PCT",), "dutytemp": (),
}
AT_KNOWN = ("DUTY_IN_PCT", "QUAD_ERR_PS")


def unapplied_at_params(mode, environ):
    """The SIGNOFF_<NAME> `at` parameters in environ that mode does not apply, by
    name (a list, empty when none)."""
    return [n for n in AT_KNOWN if f"SIGNOFF_{n}" in environ and n not in AT_APPLIED[mode]]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("mode", choices=["lane", "lane12", "model", "duty", "dutytemp", "dutylane",
                                     "pulse"])
    ap.add_argument("--duty", type=float, default=None,
                    help="duty and dutylane modes outside signoff: injected duty of the "
                         "1 GHz phases, %%")
    ap.add_argument("--corner", default=None)
    ap.add_argument("--dir", default=None)
    ap.add_argument("--standin", action="store_true")
    ap.add_argument("--frontend-standin", action="store_true")
    ap.add_argument("--plot", default=None, help="write the far-end eye PNG here")
    ap.add_argument("--timeout", type=float, default=3000)
    ap.add_argument("--post", type=int, default=None,
                    help="post-tap code; outside signoff only, with --dcc: no training")
    ap.add_argument("--dcc", type=int, default=None,
                    help="DCC code; outside signoff only, with --post: no training")
    ap.add_argument("--remeasure", action="store_true",
                    help="measure (and plot) the wave.txt of an earlier run in --dir, without ngspice")
    ap.add_argument("--extracted", default=None, metavar="PATH",
                    help="outside signoff: this extracted txout netlist (e.g. "
                         "build/extracted/txout.spice) in place of spice/txout.sp")
    ap.add_argument("--params", default=None, metavar="FILE",
                    help="mode pulse: the model's params file of an earlier run (with the "
                         "channel's response), in place of this run's block simulations")
    ap.add_argument("--reuse-wave", action="store_true",
                    help="mode pulse: the transistor wave of an earlier pulse run in --dir, "
                         "without ngspice")
    ap.add_argument("--channel", default=None, metavar="NAME",
                    help="outside signoff: this member of the channel family "
                         "(benches/channel/channel_gen.py FAMILY) in the lane deck and the "
                         "model stage in place of the nominal channel")
    a = ap.parse_args()
    unapplied = unapplied_at_params(a.mode, os.environ)
    if unapplied:
        sys.exit(f"lane bench: bench {a.mode} does not apply the at parameter "
                 + ", ".join(f"{n.lower()} (SIGNOFF_{n}={os.environ['SIGNOFF_' + n]})"
                             for n in unapplied))
    if a.mode == "lane12":
        # bench lane12: mode lane on the 12 dB channel, under signoff too
        if a.channel:
            sys.exit(f"lane bench: bench lane12 runs on channel {LANE12_CHANNEL}; --channel is "
                     "for mode lane")
        a.channel = LANE12_CHANNEL
    if a.channel:
        sys.path.insert(0, os.path.join(HERE, "channel"))
        import channel_gen
        if a.channel not in channel_gen.FAMILY:
            sys.exit(f"lane bench: no channel {a.channel!r} in the family: "
                     + ", ".join(channel_gen.FAMILY))
    if a.remeasure and not a.dir:
        sys.exit("lane bench: --remeasure needs the --dir of the earlier run")
    if a.extracted and a.standin:
        sys.exit("lane bench: the stand-in transmitter holds no txout, so --extracted does not apply")
    duty_in = None
    if a.mode == "dutylane":
        # the whole transistor lane at an injected duty, at the codes found for it:
        # no stand-in, no fixed codes, the nominal channel; its own run folder
        if a.standin or a.frontend_standin or a.remeasure or a.channel \
                or a.post is not None or a.dcc is not None or a.plot:
            sys.exit("lane bench: bench dutylane runs the whole transistor lane on the nominal "
                     "channel at the codes the logic finds; --standin, --frontend-standin, "
                     "--remeasure, --channel, --post, --dcc and --plot are for mode lane")
        under = bool(os.environ.get("SIGNOFF_DIR")) and not a.corner
        duty_in = dutylane_duty(a, under)
        if not under and not a.dir:
            a.dir = os.path.join(ROOT, "build", "dutylane",
                                 f"{a.corner or 'tt_1v80_25C'}_duty{duty_in:g}"
                                 + ("_extracted" if a.extracted else ""))
    if a.mode == "dutytemp" and not a.dir and not os.environ.get("SIGNOFF_DIR"):
        a.dir = os.path.join(ROOT, "build", "dutytemp", (a.corner or "tt_1v80_25C")
                             + ("_extracted" if a.extracted else ""))
    if (a.params or a.reuse_wave) and a.mode != "pulse":
        sys.exit("lane bench: --params and --reuse-wave are for mode pulse")
    if a.mode == "pulse" and not a.dir and a.dcc is not None and a.post is not None:
        a.dir = os.path.join(ROOT, "build", "pulse",
                             f"{a.corner or 'tt_1v80_25C'}_{a.channel or 'nominal'}_dcc{a.dcc}"
                             f"_post{a.post}" + ("_extracted" if a.extracted else ""))
    run = inputs(a)
    print(f"# txout netlist: {run.txout}", flush=True)
    if a.mode == "dutylane":
        dutylane_bench(run, a, duty_in)
        return
    if run.signoff and (a.post is not None or a.dcc is not None):
        sys.exit("lane bench: under signoff the codes come from the logic, not from options")
    if run.signoff and a.channel and a.mode != "lane12":
        sys.exit("lane bench: under signoff the channel is the nominal one (bench lane12's the "
                 f"{LANE12_CHANNEL} one); --channel is for runs outside it")
    if a.mode in ("duty", "dutytemp") and a.channel:
        sys.exit(f"lane bench: bench {a.mode} runs on the nominal channel; --channel is for lane "
                 "and model")
    try:
        channel_sp = channel_netlist(run, a.channel) if a.channel else None
    except ValueError as e:
        sys.exit(f"lane bench: {e}")
    if a.mode == "duty":
        duty_bench(run, a)
        return
    if a.mode == "dutytemp":
        dutytemp_bench(run, a)
        return
    if a.mode == "pulse":
        pulse_bench(run, a, channel_sp)
        return

    # ---- model: block simulations, then training on the model
    lines, trained = [], None
    stand = a.standin or a.frontend_standin
    fixed = a.post is not None and a.dcc is not None
    if a.mode == "model" or not (stand or fixed or a.remeasure):
        import model as rnm
        try:
            trained = model_stage(run, closed=(a.mode == "model"), channel=a.channel,
                                  channel_sp=channel_sp, train_12db=(a.mode == "model"))
        except (spicerun.SpiceError, rnm.ModelError, eye.EyeError, spicedata.DataError,
                ValueError) as e:
            sys.exit(f"lane bench: the model stage failed: {e}")
        lines += model_lines(trained[3], trained[4])
        if a.mode == "model":
            report(lines, run)
            return
    if trained and not trained[3]["train_done"]:
        sys.exit(training_failed(f"bench {a.mode} at {run.corner}", trained[3]))
    dcc = trained[3]["dcc_code"] if trained else (a.dcc if a.dcc is not None else DCC_CODE)
    post = trained[3]["post_code"] if trained else (a.post if a.post is not None else POST_CODE)
    if a.remeasure and a.dcc is None and a.post is None:
        # the codes of the run being measured again, from its own figures
        got = figures_of(os.path.join(run.work, "figures.txt"))
        dcc, post = int(got.get("dcc_code", dcc)), int(got.get("post_code", post))

    # ---- lane: deck, simulate, measure (mode lane runs on for its supply windows)
    windows = a.mode == "lane" and not stand
    tend = TEND_SUPPLY if windows else TEND_PRBS
    symbols, n_prbs = lane_symbols(tend, windows)
    wave = os.path.join(run.work, "wave.txt")
    cpu_s = None
    if a.remeasure:
        if not os.path.exists(wave):
            sys.exit(f"lane bench: no {wave} to measure")
    else:
        text = deck(run.header, run.netlist, run.vdd, tend, symbols, a.standin, post,
                    a.frontend_standin, dcc, channel_sp, square=windows)
        if os.path.exists(wave):
            os.remove(wave)
        say(f"ngspice on the lane deck at {run.corner}, DCC code {dcc}, post-tap code {post} "
            f"(in {run.work}; the whole transistor lane takes about 15 min)")
        try:
            cpu_s = spicerun.run(text, run.work, name="lane.sp", timeout_s=a.timeout,
                                 progress_s=120).cpu_s
        except spicerun.SpiceError as e:
            sys.exit(f"lane bench: {e}")
        if not os.path.exists(wave):
            sys.exit(f"lane bench: ngspice wrote no {wave}")
    try:
        r = measure(wave, run.vdd, symbols, a.standin, a.frontend_standin)
    except (spicedata.DataError, eye.EyeError, timing.TimingError, ValueError) as e:
        sys.exit(f"lane bench: {e}")
    # the cost of the run: this run's ngspice CPU, or the earlier run's line
    try:
        r["cpu_line"] = (cpu_line(cpu_s, r["bits"]) if not a.remeasure else
                         earlier_cpu_line(os.path.join(run.work, "figures.txt")))
    except ValueError as e:
        sys.exit(str(e))

    # ---- the model's agreement: the same bits at the same codes on the same channel
    if trained:
        rnm, exe, params_path = trained[:3]
        say("the model plays the lane's bits at the same codes")
        first_symbol = int(round(SETTLE / UI)) - r["delay"]
        # the same PRBS7 from the same seed, longer than the lane ran, so that the
        # model's own latency search has room; its first symbols are the lane's
        levels = rnm.prbs_levels(first_symbol + NCOMPARE + 3 * 64 + 32)
        # the lane's PRBS part (its square wave after the PRBS run is not the model's)
        if levels[:n_prbs] != [pam4.gray_level(x) for x in symbols[:n_prbs]]:
            sys.exit("lane bench: the model's PRBS7 is not the lane's")
        try:
            m = rnm.play_symbols(exe, params_path, os.path.join(run.work, "model", "play"),
                                 levels, first_symbol, NCOMPARE, post, dcc,
                                 channel=a.channel or "nominal")
        except (rnm.ModelError, spicedata.DataError, eye.EyeError) as e:
            sys.exit(f"lane bench: the model's eye could not be measured: {e}")
        r["model_eye_height"] = m["eye_height_mv"] / 1e3
        # beside it, the worst case by peak distortion of the model's own
        # single-symbol response at the same codes on the same channel
        try:
            r["model_pd_eye_height"] = rnm.pd_eye_sv(
                exe, params_path, os.path.join(run.work, "model", "pulse"), post, dcc,
                channel=a.channel or "nominal")
        except (rnm.ModelError, spicedata.DataError) as e:
            sys.exit(f"lane bench: the model's single-symbol run failed: {e}")
        r["model_error_pct"] = 100 * abs(r["model_eye_height"] - r["eye_height"]) / r["eye_height"]

    # ---- report
    lines += lane_lines(r, a, run.corner, dcc, post)
    if a.channel:
        lines.append(f"# channel {a.channel} (benches/channel/channel_gen.py FAMILY, "
                     f"{channel_sp}) in the lane deck and the model stage")
    report(lines, run, "figures_remeasured.txt" if a.remeasure else "figures.txt")
    if a.plot:
        kind = "stand-in transmitter" if a.standin else f"transistor lane, txout {run.txout}"
        plot_eye(r, a.plot, f"far-end eye, bench {a.mode}, {run.corner}, DCC code {dcc}, post-tap code {post}\n"
                 + (f"channel {a.channel}; " if a.channel else "")
                 + f"{kind}; {r['bits']} bits, {r['errors']} errors")


def pulse_bench(run, a, channel_sp):
    """Bench pulse (outside signoff): the single-symbol response at the far end of
    the whole transistor lane and of the model, at the same codes on the same channel.

    1. The lane deck of mode lane (deck()) at --dcc and --post, on --channel (or the
       nominal channel), twice: level model.PULSE_HELD held (folder held/), and the
       same with one symbol of model.PULSE_LONE at model.PULSE_SYMBOL
       (model.pulse_levels(), folder lone/), each until model.PULSE_END_S (36 ns;
       about 5 min of one core each at tt). With --reuse-wave a run whose wave.txt
       an earlier pulse run left in --dir is measured again without ngspice.
    2. The model: this run's block simulations at the corner on the same cells (or
       --params FILE, an earlier run's), the channel's response, the SystemVerilog
       model built, and its own single-symbol run at the same codes on the same
       channel (model.sv_pulse()).
    3. Both measured by benches/lanemeas/pulseresp.py: the lone run less the held
       run over a = 6 (the two must agree until the lone symbol's word is on the
       bus: the lane's bus word is applied at TLD + TDATA + n x 4 ns, the model's at
       its load clock), the main cursor at its peak and the first pre and post
       cursors, and the peak-distortion eye over the main cursor and 20 post
       cursors (the span both waves hold).
    Figures: pulse_main_mv, pulse_pre1_mv, pulse_post1_mv, pulse_post2_mv,
    pulse_pd_eye_mv (transistors), the same with model_ in front, and each cursor's
    model-minus-transistor difference as a share of the transistor main cursor."""
    import model as rnm
    from lanemeas import pulseresp
    if a.dcc is None or a.post is None:
        sys.exit("lane bench: mode pulse needs --dcc and --post")
    if run.signoff:
        sys.exit("lane bench: mode pulse runs outside signoff (--corner)")
    channel = a.channel or "nominal"
    nsym = int(round(rnm.PULSE_END_S / UI)) + 32
    nsym += (-nsym) % 16
    waves, cpu_s = {}, 0.0
    for kind, levels in (("held", [rnm.PULSE_HELD] * nsym), ("lone", rnm.pulse_levels(nsym))):
        wd = os.path.join(run.work, kind)
        os.makedirs(wd, exist_ok=True)
        wave = os.path.join(wd, "wave.txt")
        if a.reuse_wave and os.path.exists(wave):
            say(f"the {kind} run's wave of an earlier run: {wave}")
        else:
            symbols = [pam4.level_bits(L) for L in levels]
            text = deck(run.header, run.netlist, run.vdd, rnm.PULSE_END_S, symbols, post=a.post,
                        dcc=a.dcc, channel_sp=channel_sp)
            if os.path.exists(wave):
                os.remove(wave)
            say(f"ngspice on the lane deck, {kind} run, at {run.corner}, DCC code {a.dcc}, "
                f"post-tap code {a.post}, channel {channel} (in {wd})")
            try:
                cpu_s += spicerun.run(text, wd, name="lane.sp", timeout_s=a.timeout,
                                      progress_s=120).cpu_s
            except spicerun.SpiceError as e:
                sys.exit(f"lane bench: {e}")
        waves[kind] = wave
    n_pd = 20
    try:
        wl = spicedata.read_wrdata(waves["lone"], need=["v(fp)", "v(fn)"])
        wh = spicedata.read_wrdata(waves["held"], need=["v(fp)", "v(fn)"])
        t_ce = TLD + TDATA + (rnm.PULSE_SYMBOL // 16) * T250
        t, y = pulseresp.response(wl["time"], wl["v(fp)"] - wl["v(fn)"], t_ce,
                                  rnm.PULSE_PERIOD_S, rnm.PULSE_LONE - rnm.PULSE_HELD,
                                  ref=(wh["time"], wh["v(fp)"] - wh["v(fn)"]))
        tr = rnm.pulse_figures(t, y, t_ce, n_post_pd=n_pd)
    except (spicedata.DataError, pulseresp.PulseError) as e:
        sys.exit(f"lane bench: the transistor single-symbol response: {e}")
    mdir = os.path.join(run.work, "model")
    try:
        if a.params:
            params_path = os.path.abspath(a.params)
            if f"resp_{channel}_file" not in rnm.read_params(params_path):
                sys.exit(f"lane bench: {params_path} has no response of channel {channel}")
        else:
            say(f"block simulations for the model at {run.corner} (in {mdir})")
            p = rnm.all_params(run.header, run.netlist, run.vdd, mdir)
            if a.channel:
                rnm.add_channel(p, a.channel, channel_sp, os.path.join(mdir, "char"))
            params_path = os.path.join(mdir, "params.txt")
            rnm.write_params(p, params_path, f"model parameters of {run.corner}, written by "
                             "benches/lane.py pulse from this run's block simulations")
        exe = rnm.build()
        md = rnm.sv_pulse(exe, params_path, os.path.join(mdir, "pulse"), a.post, a.dcc,
                          channel, n_post_pd=n_pd)
    except (spicerun.SpiceError, rnm.ModelError, spicedata.DataError) as e:
        sys.exit(f"lane bench: the model stage of bench pulse failed: {e}")
    keys = (("main", "main"), ("pre_1", "pre1"), ("post_1", "post1"), ("post_2", "post2"))
    out = [f"pulse_{n}_mv = {1e3 * tr[k]:.3f}" for k, n in keys]
    out.append(f"pulse_pd_eye_mv = {1e3 * tr['pd_eye_v']:.3f}")
    out += [f"model_pulse_{n}_mv = {1e3 * md[k]:.3f}" for k, n in keys]
    out.append(f"model_pulse_pd_eye_mv = {1e3 * md['pd_eye_v']:.3f}")
    out += [f"model_pulse_{n}_err_pct = {100 * (md[k] - tr[k]) / tr['main']:.2f}"
            for k, n in keys]
    out.append(f"# bench pulse, {run.corner}, channel {channel}, DCC code {a.dcc}, post-tap "
               f"code {a.post}, txout {run.txout}; the response to a = 1 (mV), level "
               f"{rnm.PULSE_HELD} held, one {rnm.PULSE_LONE} at symbol {rnm.PULSE_SYMBOL}; "
               f"cursors UI apart from the peak (transistors at {tr['t_peak_s'] * 1e9:.3f} ns, "
               f"the model at {md['t_peak_s'] * 1e9:.3f} ns); err_pct: model minus "
               f"transistors over the transistor main cursor; peak-distortion eyes over "
               f"the main and {n_pd} post cursors, best phase "
               f"{tr['pd_phase_s'] * 1e12:+.0f} / {md['pd_phase_s'] * 1e12:+.0f} ps from the "
               "peak (transistors / model)")
    out.append(f"# model params {params_path}")
    if cpu_s:
        out.append(f"# cpu {cpu_s:.0f} s of ngspice on the two lane decks of this run")
    # the two responses, side by side on the model's 10 ps grid, for plots
    import numpy as np
    tg = np.arange(-2, 12 * 25) * 10e-12
    with open(os.path.join(run.work, "pulse_responses.txt"), "w") as f:
        f.write("# written by benches/lane.py pulse: time from each peak (s), the transistor "
                "and the model response to a = 1 (V)\n")
        for x in tg:
            f.write(f"{x:.4e} {np.interp(tr['t_peak_s'] + x, t, y):.6e} "
                    f"{np.interp(md['t_peak_s'] + x, md['t'], md['y']):.6e}\n")
    report(out, run, "figures_pulse.txt")


def duty_bench(run, a):
    """Bench duty: a bench-injected duty error on the four 1 GHz phases.

    1. The clock path's block simulations at the corner with that duty injected
       (benches/clockpath.py: ckbuf, dccbias, dcc, dutydet, pulsegen with their
       loads) give the model the DCC's shift at each code and the detector's
       offset, time constant and polarity (model.duty_params()).
    2. The real RTL trains on the model's duty-loop build with the same injected
       duty (model.train_duty()), and the run ends when its duty loop has ended:
       the code it found, and whether the loop ended done (duty_loop_done, the
       STATUS bit). A run that ends with the loop still running exits non-zero.
    3. The same clock-path deck runs at that code (the same netlist, so a mismatch
       sample draws the same devices), and corrected_pct is the duty of the
       corrected phase farthest from 50 %, high time over period at vdd/2 at the
       pulse generator's inputs over 10 periods after settling.
    Steps 1 and 3 include the run's header as it is (under signoff,
    $SIGNOFF_HEADER), and every one of their simulations runs here, in this
    run's folder.

    What it does not run, and why no figure moves: the model's output-stage and
    channel block simulations (model.characterise(): the ac and op run, the
    transient of txout, the nominal and closed channel responses) and the shape
    fits, and the post search after the duty loop. The duty loop reads dd_up
    alone, which the clock path's models make from the bench phases and the DCC
    code; the output stage, the channel and the far end do not reach it, and the
    post search never changes the DCC code (rtl/train_seq.sv). So the duty-loop
    build (tb_rnm's CLOCK_PATH_ONLY: no output stage, channel or far end) walks
    the same codes as the whole model's training up to the loop's end, and
    dcc_code, model_corrected_pct (from the same shift table) and corrected_pct
    (from the same check deck) are unchanged. duty_loop_done is now the loop's own
    STATUS bit where it was train_done of the whole training: the two differ only
    when the duty loop passed and the post search then failed."""
    import clockpath
    import model as rnm
    cpu0 = time.process_time()
    if run.signoff:
        if "SIGNOFF_DUTY_IN_PCT" not in os.environ:
            sys.exit("lane bench: bench duty needs SIGNOFF_DUTY_IN_PCT")
        duty_in = float(os.environ["SIGNOFF_DUTY_IN_PCT"])
    else:
        if a.duty is None:
            sys.exit("lane bench: duty mode outside signoff needs --duty")
        duty_in = a.duty
    mdir = os.path.join(run.work, "model")
    try:
        say(f"the clock path's block simulations at {run.corner} with {duty_in:g} % duty "
            f"injected (in {mdir})")
        header = run.header
        p = rnm.duty_params(header, run.netlist, run.vdd, mdir, duty_in)
        params_path = os.path.join(mdir, "params.txt")
        rnm.write_params(p, params_path, f"duty-loop model parameters of {run.corner}, "
                         f"{duty_in:g} % duty injected (the clock path only), written by "
                         "benches/lane.py duty from this run's block simulations")
        say("the model's duty-loop build and the logic: their Verilator build "
            "(make, build/verilator; redone when a source is newer)")
        exe = rnm.build(clock_path_only=True)
        say("the logic's duty loop runs on the model")
        figs, lines = rnm.train_duty(exe, params_path, os.path.join(mdir, "duty"), run.corner,
                                     duty_in)
        code = figs["dcc_code"]
        if not figs["duty_loop_done"]:
            sys.exit(training_failed(f"bench duty at {run.corner}, {duty_in:g} % injected",
                                     dict(figs, post_code="not reached")))
        say(f"the transistor clock path at the code the logic found, {code}")
        chk = clockpath.check(header, run.netlist, run.vdd, duty_in, code,
                              os.path.join(run.work, "check"))
    except (spicerun.SpiceError, rnm.ModelError, clockpath.MeasureError, ValueError,
            OSError) as e:
        sys.exit(f"lane bench: bench duty failed: {e}")
    pred = duty_in + p[f"dcc_shift_pct_{code}"]
    ch = os.times()
    out = [f"corrected_pct = {chk['worst_pct']:.3f}",
           f"dcc_code = {code}",
           f"duty_in_pct = {duty_in:g}",
           f"model_corrected_pct = {pred:.3f}",
           f"duty_loop_done = {figs['duty_loop_done']}",
           f"# {run.corner}, {duty_in:g} % injected: the duty loop on the model found code {code} "
           f"(duty_loop_done {figs['duty_loop_done']}, train_fail {figs['train_fail']}, cause "
           f"{figs['fail_cause']}; the clock path's block simulations and the duty loop only: "
           "no output-stage or channel simulation, no post search); transistor clock path at "
           "that code: k0 / k90 / k180 / k270 = "
           + " / ".join(f"{d:.2f}" for d in chk["duty_pct"])
           + f" %; the model's shift table gave {pred:.2f} %"]
    out += duty_detector_lines(p, run.corner)
    if chk["pulse_lines"]:
        out[1:1] = [f"slot_skew_ps = {chk['slot_skew_ps']:.3f}",
                    f"pulse_overlap_ps = {min(chk['overlaps_ps']):.3f}"]
        out.append("# the pulse generator's outputs on their lane load (four cmlmux4's tail-switch "
                   "gates, the lane wire and the drawn pulse line's capacitance from txout's "
                   "extraction), same check run, averaged over "
                   f"{clockpath.N_PERIODS} periods: slot widths p0 / p1 / p2 / p3 = "
                   + " / ".join(f"{x:.2f}" for x in chk["slot_widths_ps"])
                   + " ps; overlaps p0-p1 / p1-p2 / p2-p3 / p3-p0 = "
                   + " / ".join(f"{x:.2f}" for x in chk["overlaps_ps"]) + " ps")
    else:
        out.append("# no slot or overlap figures: the netlist holds no extraction of txout, so "
                   "the pulses do not carry the drawn pulse lines")
    cpu_s = time.process_time() - cpu0 + ch.children_user + ch.children_system
    lines.append(f"# cpu of this run {cpu_s:.0f} s (this script, ngspice, make and the Verilator "
                 "build when it was not current, the model)")
    report(out + lines, run)


def duty_detector_lines(p, corner):
    """Comment lines of the detector's figures that this run's clock-path
    characterisation gave the model (model.clock_params()): offset, time
    constant, its ratio to the filters' RC and the fit's residual."""
    d = p.get("_det", {})
    line = (f"# detector ({corner}, this run's clock-path characterisation): offset "
            f"{p['dutydet_offset_pct']:+.3f} % of duty, time constant "
            f"{p['dutydet_tau_s'] * 1e9:.1f} ns, polarity {int(p['dutydet_polarity']):+d}")
    if d:
        line += (f"; filters' RC {d['det_rc_ns']:.1f} ns (ratio {d['det_tau_ratio']:.2f}), fit "
                 f"residual {d['det_fit_rms_mv']:.3f} mV rms ({100 * d['det_fit_rms_rel']:.1f} % "
                 "of the step)")
    return [line]


# ---- bench dutytemp ----------------------------------------------------------
DUTYTEMP_TEMPS_C = (0.0, 85.0)   # the two ends of the specification's temperature range
DUTYTEMP_DUTY_PCT = 50.0         # duty injected on the bench's 1 GHz phases
DUTYTEMP_CYCLES = 20000          # word clocks of mission mode on the model at each temperature


def header_at_temp(header, temp_c, path):
    """A copy of the model header file with its one '.temp' line set to temp_c,
    written to path: the same devices, supply and resistor and capacitor corner at
    another temperature. ValueError when the header holds no '.temp' line or more
    than one."""
    with open(header) as f:
        text = f.read()
    lines = text.splitlines(keepends=True)
    at = [i for i, ln in enumerate(lines) if re.match(r"^\s*\.temp\b", ln, re.I)]
    if len(at) != 1:
        raise ValueError(f"the model header {header} holds {len(at)} '.temp' lines, not one")
    lines[at[0]] = f".temp {temp_c:g}\n"
    with open(path, "w") as f:
        f.write(f"* {os.path.basename(header)} at {temp_c:g} C (benches/lane.py dutytemp)\n")
        f.write("".join(lines))
    return path


def dutytemp_bench(run, a):
    """Bench dutytemp: the duty after training, when the temperature moves.

    1. As bench duty at the corner (its own temperature, 25 C at tt) with 50 %
       injected: the clock path's block simulations give the model the DCC's
       shift tables and the detector, and the logic's duty loop trains on the
       model (train_done with the post search skipped: the duty-loop build has no
       output stage, channel or far end).
    2. For each of 0 C and 85 C: the same clock path's block simulations with the
       header's '.temp' set to it (the same devices, supply and injected duty)
       give the model its clock path there; the logic goes on from its trained
       state, without a restart, for 20 000 word clocks of mission mode on that
       model (model.track_duty(): its duty tracking moves the code or holds it);
       the transistor clock path then runs at that temperature at the code the
       logic holds (clockpath.check()).
    corrected_pct is the phase farthest from 50 % over both temperatures; each
    temperature's figure is printed beside it as a comment. Exits non-zero with
    one line when training or the mission-mode run does not end as it should."""
    import clockpath
    import model as rnm
    cpu0 = time.process_time()
    duty_in = DUTYTEMP_DUTY_PCT
    mdir = os.path.join(run.work, "model")
    out, lines, worst_t = [], [], None
    try:
        say(f"the clock path's block simulations at {run.corner} with {duty_in:g} % injected")
        pa = rnm.duty_params(run.header, run.netlist, run.vdd, os.path.join(mdir, "trained"),
                             duty_in)
        pa_path = os.path.join(mdir, "params_trained.txt")
        rnm.write_params(pa, pa_path, f"duty-loop model parameters of {run.corner}, "
                         f"{duty_in:g} % injected, written by benches/lane.py dutytemp")
        say("the model's duty-loop build and the logic: their Verilator build "
            "(make, build/verilator; redone when a source is newer)")
        exe = rnm.build(clock_path_only=True)
        per_t = {}
        for temp_c in DUTYTEMP_TEMPS_C:
            tdir = os.path.join(run.work, f"t{temp_c:g}C")
            os.makedirs(tdir, exist_ok=True)
            hdr = header_at_temp(run.header, temp_c, os.path.join(tdir, "header.spice"))
            say(f"the clock path's block simulations at {temp_c:g} C")
            pb = rnm.duty_params(hdr, run.netlist, run.vdd, os.path.join(tdir, "model"), duty_in)
            pb_path = os.path.join(tdir, "params.txt")
            rnm.write_params(pb, pb_path, f"duty-loop model parameters of {run.corner} at "
                             f"{temp_c:g} C, {duty_in:g} % injected, written by "
                             "benches/lane.py dutytemp")
            say(f"the logic trains at the corner's temperature, then {DUTYTEMP_CYCLES} word "
                f"clocks of mission mode on the model at {temp_c:g} C")
            figs, tl = rnm.track_duty(exe, pa_path, pb_path, os.path.join(tdir, "track"),
                                      run.corner, duty_in, cycles=DUTYTEMP_CYCLES)
            if not figs.get("train_done"):
                sys.exit(training_failed(f"bench dutytemp at {run.corner}", figs))
            code = int(figs["dcc_code"])
            say(f"the transistor clock path at {temp_c:g} C at the code the logic holds, {code}")
            chk = clockpath.check(hdr, run.netlist, run.vdd, duty_in, code,
                                  os.path.join(tdir, "check"))
            per_t[temp_c] = (figs, chk)
            lines += tl
    except (spicerun.SpiceError, rnm.ModelError, clockpath.MeasureError, ValueError,
            OSError) as e:
        sys.exit(f"lane bench: bench dutytemp failed: {e}")
    worst_t = max(per_t, key=lambda t: abs(per_t[t][1]["worst_pct"] - 50.0))
    out.append(f"corrected_pct = {per_t[worst_t][1]['worst_pct']:.3f}")
    for temp_c, (figs, chk) in per_t.items():
        model_txt = (f"; the model's duty there {figs['duty_worst_pct']:.2f} %"
                     if "duty_worst_pct" in figs else "")
        out.append(f"# {temp_c:g} C: code held {int(figs['dcc_code'])} after "
                   f"{DUTYTEMP_CYCLES} word clocks of mission mode (code "
                   f"{figs.get('switch_dcc_code', '?')} when the temperature moved, "
                   f"{figs.get('track_steps', '?')} tracking steps, track_limit "
                   f"{figs.get('track_limit', '?')}{model_txt}); transistor clock path at that "
                   "code and temperature: k0 / k90 / k180 / k270 = "
                   + " / ".join(f"{d:.2f}" for d in chk["duty_pct"])
                   + f" %, worst {chk['worst_pct']:.3f} %")
    out.append(f"# trained at {run.corner}'s own temperature with {duty_in:g} % injected; the "
               f"worst of the two temperatures is at {worst_t:g} C")
    ch = os.times()
    cpu_s = time.process_time() - cpu0 + ch.children_user + ch.children_system
    lines.append(f"# cpu of this run {cpu_s:.0f} s (this script, ngspice, make and the Verilator "
                 "build when it was not current, the model)")
    report(out + lines, run)


# ---- bench dutylane ----------------------------------------------------------
def dutylane_duty(a, signoff):
    """The duty injected on the bench's 1 GHz phases, in %: $SIGNOFF_DUTY_IN_PCT
    under signoff, --duty outside it. Exits when it is missing, not a number, or
    not a duty the bench's 50 ps edges can make."""
    if signoff:
        if a.duty is not None:
            sys.exit("lane bench: under signoff bench dutylane's duty comes from "
                     "SIGNOFF_DUTY_IN_PCT, not from --duty")
        raw = os.environ.get("SIGNOFF_DUTY_IN_PCT")
        if raw is None or not raw.strip():
            sys.exit("lane bench: bench dutylane needs SIGNOFF_DUTY_IN_PCT (45 or 55)")
        try:
            duty = float(raw)
        except ValueError:
            sys.exit(f"lane bench: SIGNOFF_DUTY_IN_PCT={raw!r} is not a number")
    else:
        if a.duty is None:
            sys.exit("lane bench: dutylane mode outside signoff needs --duty (45 or 55)")
        duty = a.duty
    lo, hi = 100 * 2 * EDGE / T1G, 100 * (1 - 2 * EDGE / T1G)
    if not lo < duty < hi:
        sys.exit(f"lane bench: an injected duty of {duty:g} % is outside {lo:g} .. {hi:g} %")
    return duty


def dutylane_bench(run, a, duty_in):
    """Bench dutylane: the whole transistor lane (as bench lane) with duty_in %
    injected on the bench's four 1 GHz phases, at the codes the logic finds for it.

    1. The block simulations of the model at the corner with that duty injected
       (as bench duty: the clock path gives the DCC's shift table and the
       detector), and the real RTL trains on the model with the same duty: its
       duty loop finds the DCC code, its post-tap search the post-tap code.
    2. The lane deck at those codes with the 1 GHz phases at duty_in %; prbs_bits,
       prbs_errors, the eye and the retimer and mux margins as bench lane.
    3. The model plays the same bits at the same codes and the same duty
       (model_error_pct).

    serpath_tb (one ser4 into four retimers: the smallest setup and hold at which
    the retimers still gave every bit right) no longer runs here: it runs the
    lane's clock path from 50 % bench phases at a code of its own, so neither the
    injected duty nor the codes found reach it. It is its own
    block run a corner (benches/serpath.py, make serpath), whose limits the
    README sets beside this bench's retimer margins; this bench's figures never
    used them."""
    import model as rnm
    mdir = os.path.join(run.work, "model")
    try:
        say(f"block simulations at {run.corner} with {duty_in:g} % duty injected (in {mdir})")
        p = rnm.all_params(run.header, run.netlist, run.vdd, mdir, duty_in_pct=duty_in)
        params_path = os.path.join(mdir, "params.txt")
        rnm.write_params(p, params_path, f"model parameters of {run.corner}, {duty_in:g} % duty "
                         "injected, written by benches/lane.py dutylane from this run's block "
                         "simulations")
        say("the model and the logic: their Verilator build "
            "(make, build/verilator; redone when a source is newer)")
        exe = rnm.build()
        say(f"the logic trains on the model with {duty_in:g} % injected: nominal channel")
        figs, tlines = rnm.train_nominal(exe, params_path, os.path.join(mdir, "train"),
                                         run.corner, duty_in)
    except (spicerun.SpiceError, rnm.ModelError, eye.EyeError, spicedata.DataError,
            ValueError, OSError) as e:
        sys.exit(f"lane bench: the model stage of bench dutylane failed: {e}")
    if not figs["train_done"]:
        sys.exit(training_failed(f"bench dutylane at {run.corner}, {duty_in:g} % injected", figs))
    dcc, post = figs["dcc_code"], figs["post_code"]

    tend = SETTLE + NCOMPARE * UI + TAIL
    nsym = int(tend / UI) + 16
    nsym += (-nsym) % 16
    _, symbols = sent_symbols(nsym)
    wave = os.path.join(run.work, "wave.txt")
    try:
        text = deck(run.header, run.netlist, run.vdd, tend, symbols, post=post, dcc=dcc,
                    duty_pct=duty_in)
    except ValueError as e:
        sys.exit(f"lane bench: {e}")
    if os.path.exists(wave):
        os.remove(wave)
    say(f"ngspice on the lane deck at {run.corner}, {duty_in:g} % injected, DCC code {dcc}, "
        f"post-tap code {post} (in {run.work}; the whole transistor lane takes about 15 min)")
    try:
        cpu_s = spicerun.run(text, run.work, name="lane.sp", timeout_s=a.timeout,
                             progress_s=120).cpu_s
    except spicerun.SpiceError as e:
        sys.exit(f"lane bench: {e}")
    if not os.path.exists(wave):
        sys.exit(f"lane bench: ngspice wrote no {wave}")
    try:
        r = measure(wave, run.vdd, symbols)
        # the cost of the run, printed with the lane's figures (lane_lines)
        r["cpu_line"] = cpu_line(cpu_s, r["bits"])
    except (spicedata.DataError, eye.EyeError, timing.TimingError, ValueError) as e:
        sys.exit(f"lane bench: {e}")
    for k in ("setup_margin_ps", "hold_margin_ps", "mux_setup_ps", "post_hold_ps"):
        if k not in r:
            sys.exit(f"lane bench: the lane's {k} was not measured")

    say(f"the model plays the lane's bits at the same codes with {duty_in:g} % injected")
    first_symbol = int(round(SETTLE / UI)) - r["delay"]
    levels = rnm.prbs_levels(first_symbol + NCOMPARE + 3 * 64 + 32)
    if levels[:len(symbols)] != [pam4.gray_level(x) for x in symbols]:
        sys.exit("lane bench: the model's PRBS7 is not the lane's")
    try:
        m = rnm.play_symbols(exe, params_path, os.path.join(run.work, "model", "play"),
                             levels, first_symbol, NCOMPARE, post, dcc, channel="nominal",
                             duty_in_pct=duty_in)
        r["model_pd_eye_height"] = rnm.pd_eye_sv(
            exe, params_path, os.path.join(run.work, "model", "pulse"), post, dcc,
            channel="nominal", duty_in_pct=duty_in)
    except (rnm.ModelError, spicedata.DataError, eye.EyeError, OSError, KeyError) as e:
        sys.exit(f"lane bench: the model's eye could not be measured: {e}")
    r["model_eye_height"] = m["eye_height_mv"] / 1e3
    r["model_error_pct"] = 100 * abs(r["model_eye_height"] - r["eye_height"]) / r["eye_height"]

    out = model_lines(figs, tlines)
    out.append(f"duty_in_pct = {duty_in:g}")
    out += lane_lines(r, a, run.corner, dcc, post)
    out.append(f"# {run.corner}, {duty_in:g} % injected on the bench's 1 GHz phases, DCC code "
               f"{dcc}, post-tap code {post} (found by the logic on the model of this run): "
               f"retimers setup {r['setup_margin_ps']:.1f} ps, hold {r['hold_margin_ps']:.1f} ps; "
               f"muxes: main setup {r['mux_setup_ps']:.1f} ps, post hold {r['post_hold_ps']:.1f} "
               "ps (serpath_tb's limits at the corner: make serpath)")
    report(out, run)


CPU_LINE = re.compile(r"# cpu \d+ s for \d+ compared bits: \d+\.\d\d s a bit")


def cpu_line(cpu_s, bits):
    """The comment line of a run's cost: the lane deck's ngspice CPU seconds
    (user + system, spicerun.run()'s Log.cpu_s) and those per compared bit.
    Raises ValueError on a missing, negative or non-finite CPU time and on a
    bit count that is not a positive integer."""
    if isinstance(cpu_s, bool) or not isinstance(cpu_s, (int, float)) or \
            not math.isfinite(cpu_s) or cpu_s < 0:
        raise ValueError(f"lane bench: no cost a bit from CPU time {cpu_s!r}")
    if isinstance(bits, bool) or not isinstance(bits, int) or bits <= 0:
        raise ValueError(f"lane bench: no cost a bit from {bits!r} compared bits")
    return f"# cpu {cpu_s:.0f} s for {bits} compared bits: {cpu_s / bits:.2f} s a bit"


def earlier_cpu_line(path):
    """The cost line of an earlier run's figures (for --remeasure, which runs no
    ngspice); None when there is no figures file or it holds no cost line (a run
    made before the line existed). Raises ValueError on a garbled cost line."""
    if not os.path.exists(path):
        return None
    for l in open(path).read().splitlines():
        if l.startswith("# cpu"):
            if not CPU_LINE.fullmatch(l):
                raise ValueError(f"lane bench: garbled cost line in {path}: {l!r}")
            return l
    return None


def lane_lines(r, a, corner, dcc, post):
    out = [f"prbs_bits = {r['bits']}",
           f"prbs_errors = {r['errors']}",
           f"eye_height_mv = {1e3 * r['eye_height']:.3f}",
           f"eye_width_ui = {r['eye_width_ui']:.3f}"]
    if not a.standin:
        out += [f"energy_pj_per_bit = {r['energy_pj_per_bit']:.3f}",
                f"energy_farend_pj_per_bit = {r['energy_farend_pj_per_bit']:.3f}",
                f"dd_up = {r['dd_up']}"]
    if "setup_margin_ps" in r:
        out += [f"setup_margin_ps = {r['setup_margin_ps']:.1f}",
                f"hold_margin_ps = {r['hold_margin_ps']:.1f}",
                f"mux_setup_ps = {r['mux_setup_ps']:.1f}",
                f"post_hold_ps = {r['post_hold_ps']:.1f}"]
    if "slot_skew_ps" in r:
        out += [f"slot_skew_ps = {r['slot_skew_ps']:.2f}",
                "# slot widths at the muxes' pulse inputs (ps; slot k from handover "
                "p(k-1) -> pk to pk -> p(k+1), midpoints at vdd/2 over the compared window), "
                "p0 / p1 / p2 / p3: " + " / ".join(f"{x:.2f}" for x in r["slot_widths_ps"])]
    if "ripple_pp_v" in r:
        out += [f"# supply ripple on the lane's vdd pin over the compared window (package "
                f"{PACKAGE_L_H * 1e9:g} nH, {PACKAGE_R_OHM:g} ohm): "
                f"{1e3 * r['ripple_pp_v']:.2f} mV peak to peak, "
                f"{1e3 * r['ripple_rms_v']:.2f} mV rms",
                f"# supply current steps: the largest change of the 1-ns mean of the "
                f"current through the package, {1e3 * r['current_step_a']:.2f} mA",
                f"# MSB / LSB skew at the DAC cells' gates (main MSB mux minus main LSB "
                f"mux, zero crossings of mo_p - mo_n and lo_p - lo_n on the UI grid over "
                f"the compared window; positive: the MSB later): "
                f"{r['msb_lsb_skew_ps']:+.2f} ps ({r['msb_crossings']} / "
                f"{r['lsb_crossings']} crossings, spread {r['msb_spread_ps']:.1f} / "
                f"{r['lsb_spread_ps']:.1f} ps rms)"]
        out += supply_lines(r)
    if "model_error_pct" in r:
        out += [f"model_eye_height_mv = {1e3 * r['model_eye_height']:.3f}",
                f"model_error_pct = {r['model_error_pct']:.2f}",
                f"model_pd_eye_height_mv = {1e3 * r['model_pd_eye_height']:.3f}"]
    out.append(f"# corner {corner}; DCC code {dcc}, post-tap code {post}; latency {r['delay']} UI "
               f"past the search start, slicer phase {r['phase'] * 1e12:.0f} ps; eye heights (mV) "
               + ", ".join(f"{1e3 * h:.1f}" for h in r["heights"])
               + "; widths (UI) " + ", ".join(f"{w:.2f}" for w in r["widths"])
               + "; level means (mV) " + ", ".join(f"{1e3 * m:.1f}" for m in r["means"])
               + (f"; retimers: worst setup {r['setup_worst']}, worst hold {r['hold_worst']}; "
                  f"muxes: worst main setup {r['mux_setup_worst']}, worst post hold "
                  f"{r['post_hold_worst']}" if "setup_worst" in r else ""))
    if r.get("cpu_line"):
        out.append(r["cpu_line"])
    return out


if __name__ == "__main__":
    main()
