"""The duty deck: the lane's transistor clock path with a bench-injected duty error.

    python3 benches/clockpath.py --corner tt_1v80_25C --duty 45            # characterise, search, check
    python3 benches/clockpath.py --corner tt_1v80_25C --duty 45 --code 24  # check one code
    python3 benches/clockpath.py --corner tt_1v80_25C --duty 45 --seed 3   # one mismatch sample

The deck holds the clock path exactly as spice/lane.sp has it: a ckbuf on each of
the four bench 1 GHz phases, the four dcc on their shared dccbias (which copies
the lane's reference current from the bias block, fed 100 uA as in the
lane), the pulse generator, the duty detector on corrected phases 0 and 180 with its dummy on 90
and 270 (clock held low), the 125 MHz word clock through a ckbuf into the
detector, and the lane's cw_ wire loads on those nets. Each block sees its next
stage: on each corrected phase the clock-pin gates of its two retimers (the
devices that ck drives in spice/retime.sp, channels on the rails they switch
against; deck(retimers="full") puts the eight retime instances there instead,
with static data, which moved the duties by 0.004 % at tt, code 16, and doubled
the run time); on each
pulse the gates of the four cmlmux4 tail switches it drives (kit LVT nfets
8 / 0.15 um, drain and source on a bench node at 0.25 V, where the tails sit);
on dd_up one CMOS gate. Bench sources: the four 1 GHz phases and the word clock
through 50 ohm with 50 ps (0-100 %) edges, each high duty_in_pct of its period
at its 50 % crossings (the word clock at 50 %); the trim bits are static sources
through 1 kohm whose values come from the one '.param code = N' line, so that
decks of two codes differ in that line only and the kit's mismatch models draw
the same devices in the same order (they draw by device order). After every
device, two ideal current sources on the detector's filter nodes, zero in every
run but the detector run's settlings, where they set the start at the
operating point (force_filters).

The clock path (every block above, not the loads) draws from its own supply
source, so its power is read apart from the loads'.

characterise() runs all its code runs and the detector run in one ngspice
process (_Session, ngspice -p): the deck is loaded once, and each run sets its
code by altering the five trim sources to the values the '.param code' line
gives them. A run keeps its mismatch draws across alter (no netlist is read
again): at tt_1v80_25C with 45 % injected and the kit's mismatch on (signoff's
header of sample 1), the waves of the one process at codes 0, 16 and 24 equal,
at every time point and to every digit written, those of a separate ngspice
run of the deck written at that code (check()), so the check run at the code
found sees the same devices. check() is a batch run of its own.

Functions:
  deck(...)          the deck text
  measure_duty(...)  high time over period in %, at vdd/2, over whole periods
  characterise(...)  the figures the real-number model needs (codes, shift table,
                     detector offset and time constant, clock-path power)
  bracket_fit(...)   the detector run's joint fit of two settlings, judged
  check(...)         the four corrected duties at one code and the worst of them
  search_code(...)   the code at which the detector flips, on the characterisation

Outside signoff the script writes its header with benches/corners.py and takes
its cells from spice/; under signoff ($SIGNOFF_DIR set and no --corner) it reads
$SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_VDD and $SIGNOFF_DUTY_IN_PCT. It exits
non-zero when a simulation fails or a figure cannot be measured.
"""
import argparse
import math
import os
import re
import resource
import select
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import corners  # noqa: E402
import mergefingers  # noqa: E402
import spicerun  # noqa: E402
from spicerun import run, SpiceError  # noqa: E402
from lanemeas import spicedata, timing  # noqa: E402

# ---- bench parameters ----------------------------------------------------------
T1G = 1e-9            # s, period of the 1 GHz phases
TW = 8e-9             # s, period of the 125 MHz word clock
EDGE = 50e-12         # s, 0-100 % edge of every bench clock
RSRC = 50.0           # ohm, clock source impedance
RCTL = 1e3            # ohm, source impedance of the static trim bits
T1G_0 = 1.0e-9        # s, first 50 % crossing (rising) of bench phase 0
TW_0 = 0.5e-9         # s, first 50 % crossing (rising) of the word clock
V_TAIL = 0.25         # V, drain and source of the tail-switch gate loads
IREF = 100e-6         # A, the lane's reference current into the bias block
TSTEP_MAX = 10e-12    # s, largest transient step (duty within 0.01 % of a 2 ps run)
# (it binds at every point; 20 ps moved det_offset_pct by 9 %, reltol 3e-3 and KLU saved
# no measurable CPU: the step and the default options stay, notes/sim-lane-cost.md)
NBITS = 5
NCODES = 2 ** NBITS
# The cells this deck needs (a subset of signoff/lane.toml's list; outside signoff
# only these are written, in this order)
CELLS = ("ckbuf", "bias", "dccbias", "dcc", "dutydet", "pulsegen", "retime")
# Lane wire loads of the clock path (spice/lane.sp), F
CW_K = 15e-15         # corrected phases k0..k270
CW_P = 9e-15          # pulses p0..p3
CW_CWK = 8e-15        # buffered word clock
CW_BIAS = 15e-15      # dcc bias lines vbnd, vbpd
# Measurement plan
T_SETTLE = 3e-9       # s, the bias lines and edges have settled by then (see check())
N_PERIODS = 10        # whole periods check() measures a phase and the pulses' handovers (the
                      # duty and slot figures are defined over at least 10 periods after
                      # settling; 8 were used for a while: the duties of the same waves
                      # over 8 periods differed by 0.02 % at most, tt and ss)
CHAR_PERIODS = 4      # whole periods each code run of characterise() measures (the duties
                      # of the code runs of every baseline bench duty folder over 4 periods
                      # differ from those over 8 by 0.014 % at most: notes/sim-lane-cost.md)
MAX_DRIFT_PCT = 0.25  # %, largest duty change between the window's halves that check() takes
                      # (a quarter of a code step; 0.02 .. 0.13 % seen at the three corners)
CODES = (0, 8, 16, 24, 31)   # codes characterise() runs, besides the detector run's
DET_SWEEP_PCT = 1.0   # % of duty: the detector run sweeps vp - vn over +/- this
DET_FIT_START = 4e-9  # s, each settling's fit takes the word-clock periods (falling edge to
                      # falling edge) that start after this (T_SETTLE and the next falling edge)
# The detector's filters as spice/dutydet.sp draws them (lres, wcf there; a test
# holds the two files equal): xhigh_po 0.69 x 14 um and a MIM of 15.7 x 15.7 um.
# filter_rc() simulates the two kit devices alone at the corner: their R C is the
# reference of the fitted time constant.
FILTER_RES_W = 0.69
FILTER_RES_L = 14
FILTER_CAP_SIDE = 15.7
# the settling fit's acceptance (bracket_fit): tau within TAU_RATIO of the
# filters' RC at the corner (the driving inverter's resistance and the
# preamplifier's gate load lengthen it: 1.16 .. 1.26 x RC on the detector's
# block bench at tt and ss, 1.27 .. 1.46 in this bench at the three corners
# with 45, 50 and 55 % injected, fitted over four time constants from one side),
# each settling's points spanning at least FIT_MIN_SPANS time constants, a
# residual rms under FIT_RMS_REL of each settling's step, the two settlings
# on opposite sides of the final value. Each settling (det_tstop) is long
# enough that its points span FIT_MIN_SPANS time constants at the largest
# accepted ratio, TAU_RATIO[1] x RC, at every corner.
TAU_RATIO = (1.0, 1.6)
FIT_MIN_SPANS = 1.0
FIT_RMS_REL = 0.02
FIT_MIN_AMP_V = 5e-3  # V, smallest settling step worth a fit
FIT_MIN_POINTS = 4    # points of each settling (5 .. 7 at the three corners)
TAU_FIT_RANGE = (0.5e-9, 5e-6)  # s, range of tau that exp_fit() searches
# The detector run's start (force_filters): at the operating point a current is
# drawn from each filter node (a source after every device, zero in every other
# run) until the node sits within DET_FORCE_TOL_V of its start value, at most
# DET_FORCE_ITER operating points; the current falls to zero over DET_RELEASE_S
# from t = 0, as an .ic is released.
DET_FORCE_TOL_V = 0.1e-3
DET_FORCE_ITER = 6
DET_RELEASE_S = 1e-12
PHASES = ("k0", "k90", "k180", "k270")
# Lines that ngspice prints when one homotopy of the operating point fails and
# the next one succeeds (seen with mismatch on: an xhigh_po body expression
# overflows during dynamic gmin stepping, then true gmin stepping completes);
# let through only when the log also says a stepping completed.
OP_HOMOTOPY = (r"out of range for \^", r"Dynamic gmin stepping failed")
# One more for an operating point with the detector's filter nodes forced
# (force_filters): ngspice's first, direct Newton attempt meets a singular matrix
# at the preamplifier's drain and dynamic gmin stepping then completes (seen at
# tt_1v80_25C; an .ic on the same nodes needs gmin stepping too). The code runs
# and the check run meet it now and then too, inside dynamic gmin stepping, with
# the kit's mismatch on. Let through only in the operating point (before a
# transient's first time point; in a batch run, singular_in_stepping()) and only
# when a stepping completed
FORCED_OP_SINGULAR = (r"singular matrix", )
TRAN_START = "Initial Transient Solution"
# a question ngspice puts on its console and waits on (e.g. after numparam errors in
# the netlist: "Run Spice anyway? y/n"): a session fails on it at once
SESSION_PROMPT = re.compile(r"\? *y/n *\?")
# The vectors every run keeps and writes
PROBES = ("v(k0)", "v(k90)", "v(k180)", "v(k270)", "v(xdd.vp)", "v(xdd.vn)", "v(dd_up)",
          "v(clkw)", "i(vck)")
PULSES = ("p0", "p1", "p2", "p3")
# check()'s run keeps the pulses as well (slot widths and overlaps)
CHECK_PROBES = PROBES + tuple(f"v({p})" for p in PULSES)
# The sources that set the detector run's start: name -> filter node
FORCED_NODES = {"Ifp": "xdd.vp", "Ifn": "xdd.vn"}
# The analysis settings of every run (the deck's .control block, or a session's first commands)
CONTROL_SETUP = """set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
* KLU, ngspice's sparse solver for larger circuits: the same duties to 0.0001 %
option klu
save {probes}"""


class MeasureError(ValueError):
    """A waveform could not be measured as asked (too short, garbled, missing)."""


def code_bits(code):
    """The trim bits t0..t4 of a code, t4 the MSB."""
    if not (isinstance(code, (int, np.integer)) and 0 <= code < NCODES):
        raise ValueError(f"code must be an integer 0..{NCODES - 1}, not {code!r}")
    return [(int(code) >> k) & 1 for k in range(NBITS)]


def _clock(name, node, vdd, t_cross, period, duty_pct, start_high=False):
    """A bench clock through RSRC, high duty_pct of the period between its 50 %
    crossings, a rising crossing at t_cross (edges EDGE, 0-100 %). start_high:
    the clock is high from t = 0 and falls at t_cross - period + duty x period
    (t_cross must then be one period after the wave's virtual first rise at 0)."""
    if not 0 < duty_pct < 100:
        raise ValueError(f"duty {duty_pct} % is not inside (0, 100)")
    hi = duty_pct / 100 * period
    if start_high:
        t0 = t_cross - period + hi - EDGE / 2
        if t0 < 0:
            raise ValueError("a clock that starts high needs t_cross >= period")
        return (f"V{name} {name}_s 0 pulse({vdd} 0 {t0:.6e} {EDGE:.3e} {EDGE:.3e} "
                f"{period - hi - EDGE:.6e} {period:.6e})\nR{name} {name}_s {node} {RSRC}\n")
    t0 = t_cross - EDGE / 2
    return (f"V{name} {name}_s 0 pulse(0 {vdd} {t0:.6e} {EDGE:.3e} {EDGE:.3e} "
            f"{hi - EDGE:.6e} {period:.6e})\nR{name} {name}_s {node} {RSRC}\n")


def pulse_line_caps(netlist):
    """The drawn pulse lines' wire capacitance, from the capacitance-only
    extraction of txout that the netlist file holds (the capacitors of its
    '.subckt txout' with a pulse net p0..p3 on one terminal): {pulse: {other
    terminal: farads}}, the other terminal being vss, vdd, another pulse net, or
    'other' for the output stage's remaining nets (the mux data pins, tails,
    sources and outputs, vbm: held or moving by a CML swing only, so the deck takes
    them to ground, as the pulse generator's block bench does). None when the
    netlist holds no txout or a txout with no capacitor on a pulse net (the
    schematic, whose wire loads are left out for LVS); ValueError on a capacitor
    line that cannot be read."""
    if not isinstance(netlist, str) or not os.path.isfile(netlist):
        return None
    caps, inside = {}, False
    with open(netlist) as f:
        for line in f:
            w = line.split()
            if not w:
                continue
            key = w[0].lower()
            if key == ".subckt":
                inside = len(w) > 1 and w[1] == "txout"
                continue
            if key == ".ends":
                inside = False
                continue
            if not inside or key[0] != "c":
                continue
            if len(w) < 4:
                raise ValueError(f"txout's extraction: capacitor line not read: {line.strip()}")
            a, b = w[1], w[2]
            try:
                c_f = mergefingers.number(w[3])
            except ValueError:
                raise ValueError(f"txout's extraction: capacitor value not read: "
                                 f"{line.strip()}") from None
            for x, y in ((a, b), (b, a)):
                if x in PULSES:
                    other = y if y in PULSES + ("vss", "vdd") else "other"
                    caps.setdefault(x, {}).setdefault(other, 0.0)
                    caps[x][other] += c_f
    if not caps:
        return None
    if set(caps) != set(PULSES):
        raise ValueError("txout's extraction has wire capacitance on "
                         + ", ".join(sorted(caps)) + " only, not on every pulse line")
    return caps


def pulse_line_text(caps):
    """Deck lines of the drawn pulse lines' capacitance (pulse_line_caps()): each
    line's capacitance to vss, to vdd and to the other nets of the output stage
    (taken to ground), and between two pulse lines once; a comment alone when caps
    is None."""
    if caps is None:
        return ("* the drawn pulse lines: not loaded (the netlist holds no extraction of\n"
                "* txout); check() then gives no slot or overlap figures\n")
    s = ["* the drawn pulse lines inside the output stage: their wire capacitance in the\n"
         "* extraction of txout that the netlist holds (to vss, to vdd, to the stage's\n"
         "* other nets taken to ground, and between pulse lines)\n"]
    for k in PULSES:
        gnd = caps[k].get("vss", 0.0) + caps[k].get("other", 0.0)
        s.append(f"cx_{k}_g {k} 0 {gnd:.5e}\n")
        if caps[k].get("vdd", 0.0) > 0:
            s.append(f"cx_{k}_d {k} vdd {caps[k]['vdd']:.5e}\n")
    for i, a in enumerate(PULSES):
        for b in PULSES[i + 1:]:
            c_ab = caps[a].get(b, 0.0)
            if c_ab > 0:
                s.append(f"cx_{a}_{b} {a} {b} {c_ab:.5e}\n")
    return "".join(s)


def deck(header, netlist, vdd, duty_in_pct, code, tstop, ic=None, probes=None,
         tstep_max=None, retimers="gates", control=True):
    """The clock-path deck at one trim code.

    header, netlist: paths of the model header and of the cells (or text to
    include); vdd in V; duty_in_pct the injected duty of all four 1 GHz phases;
    code 0..31; tstop in s. ic: optional {node: volts} initial conditions (for
    the detector's filter nodes, e.g. {'xdd.vp': 0.9, 'xdd.vn': 0.9}); they are
    '.ic' lines, not devices, so they move no mismatch draw. The deck writes
    wave.txt (time, the probes) in its run folder. control=False leaves out the
    .control block (the netlist alone, for a session that sends its commands,
    _Session); tstop is then not used."""
    code_bits(code)
    if control and tstop <= 0:
        raise ValueError("tstop must be positive")
    s = [f"* clockpath: lane clock path, {duty_in_pct} % injected duty\n",
         f".include {header}\n", f".include {netlist}\n",
         "* ---- parameters: the trim code (the only line that differs between codes)\n",
         f".param code = {int(code)}\n",
         f".param vsup = {vdd}\n",
         "* ---- sources\n",
         "* supply of the loads and of the clock path (read apart)\n",
         "Vdd vdd 0 {vsup}\n", "Vck vck 0 {vsup}\n",
         f"Vtail vtail 0 {V_TAIL}\n",
         f"* the lane's reference current\nIref 0 iref {IREF}\n"]
    s.append("* 1 GHz phases, periodic from t = 0: phase 0 starts high (it falls at duty x\n"
             "* period and rises at 1 ns), phases 90, 180, 270 first rise at 0.25, 0.5, 0.75 ns;\n"
             "* at t = 0 both detector filters are driven high (phase 0 high, phase 180\n"
             "* low), so vp - vn does not move before the clocks run\n")
    for k, ph in enumerate(("0", "90", "180", "270")):
        t_cross = T1G_0 if k == 0 else T1G_0 - T1G + k * T1G / 4
        s.append(_clock(f"c{ph}", f"ck1g_{ph}", vdd, t_cross, T1G, duty_in_pct,
                        start_high=(k == 0)))
    s.append(_clock("w", "clkw", vdd, TW_0, TW, 50.0))
    s.append("* trim bits t_k = bit k of code, static, through 1 kohm\n")
    for k in range(NBITS):
        s.append(f"Vt{k} t{k}_s 0 {{vsup*(floor(code/{2 ** k}) - 2*floor(code/{2 ** (k + 1)}))}}\n"
                 f"Rt{k} t{k}_s trim{k} {RCTL}\n")
    s.append("""* ---- the clock path, as spice/lane.sp has it
Xb1g_0 ck1g_0 b1g_0 vck 0 ckbuf
Xb1g_90 ck1g_90 b1g_90 vck 0 ckbuf
Xb1g_180 ck1g_180 b1g_180 vck 0 ckbuf
Xb1g_270 ck1g_270 b1g_270 vck 0 ckbuf
Xbw clkw cwk vck 0 ckbuf
Xdccb vbn vbnd vbpd vck 0 dccbias
Xdcc_0 b1g_0 k0 trim0 trim1 trim2 trim3 trim4 vbnd vbpd vck 0 dcc
Xdcc_90 b1g_90 k90 trim0 trim1 trim2 trim3 trim4 vbnd vbpd vck 0 dcc
Xdcc_180 b1g_180 k180 trim0 trim1 trim2 trim3 trim4 vbnd vbpd vck 0 dcc
Xdcc_270 b1g_270 k270 trim0 trim1 trim2 trim3 trim4 vbnd vbpd vck 0 dcc
Xdd k0 k180 cwk dd_up vck 0 dutydet
Xddm k90 k270 0 dd_upm vck 0 dutydet
Xpg k0 k90 k180 k270 p0 p1 p2 p3 vck 0 pulsegen
* the lane's bias block (not the clock path: on the load supply); dccbias copies
* its unit-leg tail current from vbn
Xbias iref vbn vbc vbm vdd 0 bias
* ---- loads: the next stages
""")
    if retimers == "full":
        s.append("""* retimer clock pins: eight spice/retime.sp, MSB retimer data held low, LSB high
Xrm0 0 k0 m0 m0b vdd 0 retime
Xrl0 vdd k0 l0 l0b vdd 0 retime
Xrm1 0 k90 m1 m1b vdd 0 retime
Xrl1 vdd k90 l1 l1b vdd 0 retime
Xrm2 0 k180 m2 m2b vdd 0 retime
Xrl2 vdd k180 l2 l2b vdd 0 retime
Xrm3 0 k270 m3 m3b vdd 0 retime
Xrl3 vdd k270 l3 l3b vdd 0 retime
""")
    elif retimers == "gates":
        s.append("* retimer clock pins: the gates that ck drives in two spice/retime.sp a phase\n"
                 "* (LVT tail 4 um, precharge pfets 2 x 0.84 and 2 x 0.42 um), channels on\n"
                 "* the rails they switch against\n")
        for ph in PHASES:
            s.append(f"Xrt_{ph} 0 {ph} 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=2 "
                     f"ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
                     f"Xrp_{ph} vdd {ph} vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 "
                     f"ad=0.2436 as=0.2436 pd=2.26 ps=2.26\n"
                     f"Xrq_{ph} vdd {ph} vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 "
                     f"ad=0.1218 as=0.1218 pd=1.42 ps=1.42\n")
    else:
        raise ValueError(f"retimers must be 'gates' or 'full', not {retimers!r}")
    s.append("""* each pulse: the tail-switch gates of input k of the four cmlmux4
""")
    for k in range(4):
        s.append(f"Xtsw{k} vtail p{k} vtail 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 m=4 "
                 f"ad=2.32 as=2.32 pd=16.58 ps=16.58\n")
    s.append("""* dd_up: one CMOS gate of the logic
Xgn gup dd_up 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgp gup dd_up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the lane's wire loads
""")
    for ph in PHASES:
        s.append(f"cw_{ph} {ph} 0 {CW_K:.3e}\n")
    for k in range(4):
        s.append(f"cw_p{k} p{k} 0 {CW_P:.3e}\n")
    s.append(pulse_line_text(pulse_line_caps(netlist)))
    s.append(f"cw_cwk cwk 0 {CW_CWK:.3e}\ncw_vbnd vbnd 0 {CW_BIAS:.3e}\n"
             f"cw_vbpd vbpd 0 {CW_BIAS:.3e}\n")
    for n in ("vbn", "vbc", "vbm"):
        s.append(f"cw_{n} {n} 0 {CW_BIAS:.3e}\n")
    s.append("""* the detector run's start (characterise): a current drawn from each filter node
* at the operating point and released at t = 0, zero in every other run; ideal
* sources after every device, so they draw no mismatch and add no matrix entry
* (a code run gives the same wave to every digit with them and without them)
""")
    for n, node in FORCED_NODES.items():
        s.append(f"{n} {node} 0 dc 0 pwl(0 0 1 0)\n")
    if ic:
        s.append("* initial conditions of the detector's filter nodes\n")
        s.append(".ic " + " ".join(f"v({n})={v:.6f}" for n, v in ic.items()) + "\n")
    if not control:
        s.append(".end\n")
        return "".join(s)
    pr = " ".join(probes or PROBES)
    s.append(f"""* ---- analysis: only the vectors the measurement reads are kept
.control
{CONTROL_SETUP.format(probes=pr)}
tran 1p {tstop:.6e} 0 {tstep_max or TSTEP_MAX:.3e}
wrdata wave.txt {pr}
quit
.endc
.end
""")
    return "".join(s)


# ---- measurements -----------------------------------------------------------------
def crossings(t, v, level):
    """Times at which v crosses level, rising and falling, by linear
    interpolation: (rising, falling) arrays."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be 1-D arrays of one length (>= 2)")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("non-finite samples")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    above = v >= level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    tc = t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])
    rising = above[idx + 1]
    return tc[rising], tc[~rising]


def measure_duty(t, v, vdd, t1, t2, min_periods=N_PERIODS):
    """High time over period, in %, at vdd/2, over the whole periods inside [t1, t2].

    A period runs from one rising vdd/2 crossing to the next; the periods used
    are those between the first and the last rising crossing inside the window,
    each with exactly one falling crossing. Raises MeasureError when fewer than
    min_periods whole periods lie in the window, when a period holds no falling
    crossing or more than one (a garbled or glitching signal), when the periods
    differ by more than 20 % (a missing edge), or on bad input arrays."""
    if not vdd > 0:
        raise MeasureError("vdd must be positive")
    if not t2 > t1:
        raise MeasureError("empty window")
    r, f = crossings(t, v, vdd / 2)
    r = r[(r >= t1) & (r <= t2)]
    f = f[(f >= t1) & (f <= t2)]
    n = len(r) - 1
    if n < min_periods:
        raise MeasureError(f"{max(n, 0)} whole periods in the window, at least {min_periods} needed")
    per = np.diff(r)
    if np.max(per) > 1.2 * np.median(per) or np.min(per) < 0.8 * np.median(per):
        raise MeasureError("unequal periods: a missing or extra edge")
    high = 0.0
    for a, b in zip(r[:-1], r[1:]):
        inside = f[(f > a) & (f < b)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling crossings in the period at {a:.4e} s")
        high += inside[0] - a
    return 100.0 * high / (r[-1] - r[0])


def rise_phase(t, v, vdd, t1, t2, period=T1G):
    """Mean time of the rising vdd/2 crossings inside [t1, t2], modulo the period,
    in s: where in the period the rising edge sits. Raises MeasureError when
    fewer than two rising crossings lie in the window or when they are not one
    period apart (within 10 %: a missing or extra edge)."""
    r, _ = crossings(t, v, vdd / 2)
    r = r[(r >= t1) & (r <= t2)]
    if len(r) < 2:
        raise MeasureError(f"{len(r)} rising crossings in the window, at least 2 needed")
    d = np.diff(r)
    if np.max(np.abs(d - period)) > 0.1 * period:
        raise MeasureError("rising crossings not one period apart: a missing or extra edge")
    off = r - r[0] - np.round((r - r[0]) / period) * period
    return float((r[0] + np.mean(off)) % period)


def rise_spread_ps(phases_by_code, period=T1G):
    """Rising-edge spread over the codes, in ps: for each phase, the largest less
    the smallest rising-edge time (rise_phase) over the codes, taken about the
    first code (modulo the period); the worst phase. phases_by_code:
    {code: [time of phase 0, 1, ...]} in s. Raises ValueError with fewer than
    two codes or unequal numbers of phases."""
    codes = sorted(phases_by_code)
    if len(codes) < 2:
        raise ValueError("the rising-edge spread needs at least two codes")
    n = len(phases_by_code[codes[0]])
    if n == 0 or any(len(phases_by_code[c]) != n for c in codes):
        raise ValueError("every code needs the same, non-zero number of phases")
    worst_ps = 0.0
    for k in range(n):
        x = np.array([phases_by_code[c][k] for c in codes], float)
        d = x - x[0]
        d -= np.round(d / period) * period
        worst_ps = max(worst_ps, float(np.max(d) - np.min(d)) * 1e12)
    return worst_ps


def _window_mean(t, v, t1, t2):
    """Mean of v over [t1, t2] (trapezoids on the simulator's own time points)."""
    m = (t >= t1) & (t <= t2)
    if np.count_nonzero(m) < 2:
        raise MeasureError(f"no samples in [{t1:.3e}, {t2:.3e}]")
    tm, vm = t[m], v[m]
    return float(np.sum((vm[1:] + vm[:-1]) * np.diff(tm)) / 2 / (tm[-1] - tm[0]))


def joint_exp_fit(sets):
    """Least-squares fit of settlings that share one final value and one time
    constant: y_j(t) = yinf + a_j exp(-(t - t_j[0]) / tau) for each (t_j, y_j)
    of sets, a_j the step of settling j at its first point.

    For each tau the fit is linear in (yinf, a_1, a_2, ...); tau is the one
    that minimises the squared residual of all the points, found on a log grid
    from TAU_FIT_RANGE[0] to TAU_FIT_RANGE[1] and refined by golden section.
    Returns a dict: yinf, tau (s), at_bound (True when the best tau is an end
    of the range: no exponential inside it), and for each settling, in lists:
    a, rms and max_abs (of its residual, the units of y), n (points), span
    (t_j[-1] - t_j[0]), last (y_j[-1] - yinf, the last point's distance from
    the final value). Raises MeasureError on no settling, fewer than
    FIT_MIN_POINTS points in a settling, arrays of unequal length, non-finite
    values or a time that does not increase. It judges nothing: bracket_fit()
    does."""
    if not sets:
        raise MeasureError("no settling to fit")
    ts, ys = [], []
    for t, y in sets:
        t = np.asarray(t, float)
        y = np.asarray(y, float)
        if t.ndim != 1 or t.shape != y.shape:
            raise MeasureError("time and value must be 1-D arrays of one length")
        if t.size < FIT_MIN_POINTS:
            raise MeasureError(f"{t.size} points in a settling, at least {FIT_MIN_POINTS} needed")
        if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
            raise MeasureError("non-finite samples")
        if np.any(np.diff(t) <= 0):
            raise MeasureError("time does not increase")
        ts.append(t - t[0])
        ys.append(y)
    yy = np.concatenate(ys)
    rows = np.cumsum([0] + [t.size for t in ts])

    def solve(tau):
        m = np.zeros((yy.size, 1 + len(ts)))
        m[:, 0] = 1.0
        for j, x in enumerate(ts):
            m[rows[j]:rows[j + 1], 1 + j] = np.exp(-x / tau)
        coef, _, _, _ = np.linalg.lstsq(m, yy, rcond=None)
        r = yy - m @ coef
        return float(r @ r), coef, r

    lo, hi = (math.log(v) for v in TAU_FIT_RANGE)
    grid = np.linspace(lo, hi, 241)
    ss = [solve(math.exp(g))[0] for g in grid]
    k = int(np.argmin(ss))
    a_, b_ = grid[max(k - 1, 0)], grid[min(k + 1, len(grid) - 1)]
    g = (math.sqrt(5) - 1) / 2
    c_, d_ = b_ - g * (b_ - a_), a_ + g * (b_ - a_)
    fc, fd = solve(math.exp(c_))[0], solve(math.exp(d_))[0]
    for _ in range(60):
        if fc < fd:
            b_, d_, fd = d_, c_, fc
            c_ = b_ - g * (b_ - a_)
            fc = solve(math.exp(c_))[0]
        else:
            a_, c_, fc = c_, d_, fd
            d_ = a_ + g * (b_ - a_)
            fd = solve(math.exp(d_))[0]
    tau = math.exp((a_ + b_) / 2)
    _, coef, r = solve(tau)
    parts = [r[rows[j]:rows[j + 1]] for j in range(len(ts))]
    return {"yinf": float(coef[0]), "tau": tau, "at_bound": k == 0 or k == len(grid) - 1,
            "a": [float(x) for x in coef[1:]],
            "rms": [float(np.sqrt(np.mean(p ** 2))) for p in parts],
            "max_abs": [float(np.max(np.abs(p))) for p in parts],
            "n": [int(x.size) for x in ts], "span": [float(x[-1]) for x in ts],
            "last": [float(y[-1] - coef[0]) for y in ys]}


def exp_fit(t, y):
    """joint_exp_fit() of one settling: y(t) = yinf + a exp(-(t - t[0]) / tau),
    the same dict with plain numbers (a, rms, max_abs, n, span, last) in place
    of lists."""
    f = joint_exp_fit([(t, y)])
    return {k: (v[0] if isinstance(v, list) else v) for k, v in f.items()}


def filter_rc(header, workdir):
    """The R C of the detector's filter devices at the corner of header, in s:
    the kit's xhigh_po resistor (FILTER_RES_W x FILTER_RES_L) from an operating
    point with 0.1 V across it about vdd / 2, and the MIM capacitor
    (FILTER_CAP_SIDE square) from its current at 1 MHz, biased at vdd / 2.
    Returns {'r_ohm', 'c_f', 'rc_s', 'cpu_s'} (cpu_s: the run's CPU seconds);
    raises SpiceError or MeasureError."""
    text = f"""* detector filter devices alone: R and C at the corner
.include {header}
Vr ra 0 {{vdd/2 + 0.05}}
Vb rb 0 {{vdd/2 - 0.05}}
Xr ra rb 0 sky130_fd_pr__res_xhigh_po w={FILTER_RES_W} l={FILTER_RES_L}
Vc ca 0 dc {{vdd/2}} ac 1
Xc ca 0 sky130_fd_pr__cap_mim_m3_1 w={FILTER_CAP_SIDE} l={FILTER_CAP_SIDE}
.control
set num_threads=1
op
let filt_r_ohm = 0.1/abs(i(vr))
print filt_r_ohm
ac lin 1 1meg 1meg
let filt_c_f = abs(imag(i(vc)))/(2*pi*1e6)
print filt_c_f
quit
.endc
.end
"""
    log = run(text, workdir)
    got = {}
    for name in ("filt_r_ohm", "filt_c_f"):
        m = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.M)
        if not m:
            raise MeasureError(f"filter_rc in {workdir}: {name} not printed")
        got[name] = float(m.group(1))
    r, c = got["filt_r_ohm"], got["filt_c_f"]
    if not (1e3 < r < 1e6 and 1e-14 < c < 1e-11):
        raise MeasureError(f"filter_rc in {workdir}: R {r:.4g} ohm, C {c:.4g} F out of range")
    return {"r_ohm": r, "c_f": c, "rc_s": r * c, "cpu_s": log.cpu_s}


def det_tstop(rc):
    """Length of each of the detector run's two settlings for filters of time
    constant rc (s): from the first falling word-clock edge after
    DET_FIT_START, enough whole word-clock periods that their centres span
    FIT_MIN_SPANS time constants at the largest accepted ratio, TAU_RATIO[1] x
    rc, and a sixteenth of a period more (the last edge falls inside the run)."""
    e0 = TW_0 + TW / 2 + TW * math.ceil((DET_FIT_START - TW_0 - TW / 2) / TW)
    n = math.ceil(FIT_MIN_SPANS * TAU_RATIO[1] * rc / TW) + 1
    return e0 + n * TW + TW / 16


def bracket_fit(sets, rc, ratio=None, rms_rel=None, min_spans=None, min_amp=None):
    """joint_exp_fit() of two settlings of one node from opposite sides of its
    final value, judged: the result of joint_exp_fit() plus 'tau_ratio'
    (tau / rc) and 'rms_rel' (the largest of each settling's rms over its own
    step |a_j|), or MeasureError when

      - the best tau is an end of the fit's range (a straight line or a step),
      - a settling's step |a_j| is under min_amp (default FIT_MIN_AMP_V),
        nothing to fit,
      - the two settlings do not bracket the final value: their steps have one
        sign (both start on one side), or a settling's last point is not on
        its own starting side of the final value by more than four times the
        larger residual rms (the final value would be an extrapolation, not
        lie between the two waves),
      - tau / rc lies outside ratio (default TAU_RATIO): the wave is not the
        filters' settling (a drifting or pumped filter, a wrong node),
      - a settling's points span fewer than min_spans (default FIT_MIN_SPANS)
        time constants,
      - a settling's residual rms exceeds rms_rel (default FIT_RMS_REL) of its
        step, or its largest point 4 times that (noise, kickback, a strong
        second time constant).

    Not caught: two settlings towards final values a few mV apart (over one or
    two time constants the joint fit takes a value between them with a small
    residual, as it rightly does for one final value and a weak second time
    constant, which moves the two lone fits' final values apart the same way).

    sets: [(t, y) of one settling, (t, y) of the other]; rc: the filters' own
    time constant in s, the reference of the ratio."""
    ratio = TAU_RATIO if ratio is None else ratio
    rms_rel = FIT_RMS_REL if rms_rel is None else rms_rel
    min_spans = FIT_MIN_SPANS if min_spans is None else min_spans
    min_amp = FIT_MIN_AMP_V if min_amp is None else min_amp
    if not rc > 0:
        raise MeasureError("the reference time constant must be positive")
    if len(sets) != 2:
        raise MeasureError(f"{len(sets)} settlings, two needed (one from each side)")
    f = joint_exp_fit(sets)
    f["tau_ratio"] = f["tau"] / rc
    amp = [abs(a) for a in f["a"]]
    f["rms_rel"] = max(r / a if a > 0 else math.inf for r, a in zip(f["rms"], amp))
    what = (f"tau {f['tau'] * 1e9:.1f} ns ({f['tau_ratio']:.2f} x RC), final value "
            f"{f['yinf'] * 1e3:.2f} mV, steps " + " / ".join(f"{a * 1e3:+.2f}" for a in f["a"])
            + " mV, residual rms " + " / ".join(f"{r * 1e3:.3f}" for r in f["rms"])
            + f" mV ({100 * f['rms_rel']:.1f} % of the step at most), "
            + " + ".join(str(n) for n in f["n"]) + " points over "
            + " / ".join(f"{x * 1e9:.0f}" for x in f["span"]) + " ns")
    if f["at_bound"]:
        raise MeasureError(f"no exponential settling in the waves ({what})")
    if min(amp) < min_amp:
        raise MeasureError(f"a settling step under {min_amp * 1e3:.1f} mV: nothing to fit ({what})")
    gap = 4 * max(f["rms"])
    if f["a"][0] * f["a"][1] >= 0 or any(l * math.copysign(1.0, a) <= gap
                                          for l, a in zip(f["last"], f["a"])):
        raise MeasureError(f"the two settlings do not bracket the final value (last points "
                           + " / ".join(f"{l * 1e3:+.2f}" for l in f["last"])
                           + f" mV from it; {what})")
    if not ratio[0] <= f["tau_ratio"] <= ratio[1]:
        raise MeasureError(f"time constant outside {ratio[0]} .. {ratio[1]} x the filters' RC "
                           f"of {rc * 1e9:.1f} ns ({what})")
    if min(f["span"]) < min_spans * f["tau"]:
        raise MeasureError(f"a settling shorter than {min_spans:g} time constant(s) ({what})")
    if any(r > rms_rel * a or m > 4 * rms_rel * a
           for r, m, a in zip(f["rms"], f["max_abs"], amp)):
        raise MeasureError(f"residual above {100 * rms_rel:.1f} % of the step rms or "
                           f"{400 * rms_rel:.0f} % at a point ({what})")
    return f


def period_means(t, v, edges):
    """Means of v over the intervals between successive times of edges (the
    word clock's rising crossings): (centres, means). Each interval holds
    whole 1 GHz periods and one comparator decision, so the filters' ripple
    and the kickback weigh the same in every mean."""
    edges = np.asarray(edges, float)
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise MeasureError("fewer than two increasing edges")
    c = (edges[1:] + edges[:-1]) / 2
    m = [_window_mean(t, v, a, b) for a, b in zip(edges[:-1], edges[1:])]
    return c, np.array(m)


# ---- runs -------------------------------------------------------------------------
STEPPING_DONE = r"gmin stepping completed|source stepping completed"


def _op_converged(log, where):
    """SpiceError when the log shows a failed homotopy of the operating point and
    no stepping that completed (OP_HOMOTOPY lines are let through only then)."""
    if any(re.search(a, l) for a in OP_HOMOTOPY for l in log.splitlines()) and \
            not re.search(STEPPING_DONE, log):
        raise SpiceError(f"clockpath run in {where}: the operating point did not converge")


STEPPING_END = r"stepping (completed|failed)"


def singular_in_stepping(stderr, where):
    """SpiceError unless every FORCED_OP_SINGULAR line of a batch run's stderr
    (ngspice's standard error alone, in the order it was written) comes before
    the operating point's last stepping note and that note says the stepping
    completed: the line belongs to a homotopy of the operating point that a
    stepping then finished, not to the transient after it. A batch run's log
    holds the whole of stdout before stderr, so there a line's place against the
    transient's start cannot be read; inside stderr the stepping notes and the
    warnings keep their order. (Seen: dynamic gmin stepping met a singular matrix
    at the detector's preamplifier, gave up, and true gmin stepping completed; the
    clock path's check run at tt_1v80_25C, mismatch sample 1, 45 % injected.)"""
    lines = stderr.splitlines()
    ends = [k for k, l in enumerate(lines) if re.search(STEPPING_END, l)]
    last_ok = ends[-1] if ends and "completed" in lines[ends[-1]] else -1
    for k, l in enumerate(lines):
        if any(re.search(a, l) for a in FORCED_OP_SINGULAR) and k > last_ok:
            raise SpiceError(f"clockpath run in {where}: a singular matrix that no completed "
                             f"stepping of the operating point follows: {l.strip()}")


def _read_wave(path, where):
    try:
        return spicedata.read_wrdata(path, need=("time",) + PROBES)
    except spicedata.DataError as e:
        raise SpiceError(f"clockpath run in {where}: {e}") from e


def _simulate(header, netlist, vdd, duty_in_pct, code, tstop, workdir, ic=None, probes=None):
    """One batch run of the deck (check() and the command line's --code)."""
    text = deck(header, netlist, vdd, duty_in_pct, code, tstop, ic=ic, probes=probes)
    wave = os.path.join(workdir, "wave.txt")
    if os.path.exists(wave):
        os.remove(wave)
    log = run(text, workdir, allow=OP_HOMOTOPY + FORCED_OP_SINGULAR)
    _op_converged(log, workdir)
    singular_in_stepping(log.stderr, workdir)
    return _read_wave(wave, workdir)


class _Session:
    """One ngspice process in pipe mode (ngspice -p) holding one deck: loaded once,
    then driven one group of commands at a time (alter, op, tran, wrdata), so
    that a characterisation's runs load the models and cells once.

    The error rule is spicerun's: each group's output is read up to an echoed
    mark and fails (SpiceError) on a line that spicerun.bad_lines() rejects and
    that no `allow` pattern lets through, on an operating point that did not
    converge, on ngspice exiting, or when the whole session passes timeout_s.
    The log goes to workdir/run.log; close() returns the CPU seconds of the
    process (this process's waited-for children, as spicerun.run() counts them:
    nothing else may run beside it)."""

    def __init__(self, text, workdir, name="deck.sp", timeout_s=3600):
        os.makedirs(workdir, exist_ok=True)
        self.workdir = workdir
        with open(os.path.join(workdir, name), "w") as f:
            f.write(text)
        with open(os.path.join(workdir, ".spiceinit"), "w") as f:
            f.write("".join(l + "\n" for l in spicerun.SPICEINIT))
        self.logpath = os.path.join(workdir, "run.log")
        self._log = []
        self._n = 0
        self._buf = b""
        self._cpu0 = _children_cpu_s()
        self._deadline = time.monotonic() + timeout_s
        try:
            self._p = subprocess.Popen(["ngspice", "-p", name], cwd=workdir, stdin=subprocess.PIPE,
                                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise SpiceError("ngspice is not on PATH")
        self.send([], allow=OP_HOMOTOPY)     # the load: parse errors show here

    def send(self, commands, allow=(), allow_in_op=()):
        """Send the commands (comment lines dropped), wait for ngspice to finish
        them and return their output. allow: patterns of lines let through
        anywhere; allow_in_op: patterns let through only before a transient's
        first time point (TRAN_START) and when a stepping completed."""
        self._n += 1
        mark = f"@@clockpath_done_{self._n}"
        text = "".join(c + "\n" for c in commands if c.strip() and not c.lstrip().startswith("*"))
        try:
            self._p.stdin.write((text + f"echo {mark}\n").encode())
            self._p.stdin.flush()
        except (BrokenPipeError, OSError):
            self._fail("ngspice exited before the commands were sent")
        out = self._read_until(mark)
        self._log.append(out + f"# clockpath: ngspice CPU {self.cpu_so_far():.2f} s so far\n")
        lines = out.splitlines()
        n_op = next((k for k, l in enumerate(lines) if TRAN_START in l), len(lines))
        op_done = bool(re.search(STEPPING_DONE, "\n".join(lines[:n_op])))
        bad = [l for k, l in enumerate(lines) if spicerun.bad_lines(l)
               and not any(re.search(a, l) for a in allow)
               and not (op_done and k < n_op and any(re.search(a, l) for a in allow_in_op))]
        if bad:
            self._fail("; ".join(l.strip() for l in bad[:5]))
        try:
            _op_converged(out, self.workdir)
        except SpiceError as e:
            self._fail(str(e))
        return out

    def _read_until(self, mark):
        lines = []
        fd = self._p.stdout.fileno()
        while True:
            while b"\n" in self._buf:
                line, self._buf = self._buf.split(b"\n", 1)
                line = line.decode(errors="replace")
                if line.strip() == mark:
                    return "\n".join(lines) + "\n"
                lines.append(line)
            left = self._deadline - time.monotonic()
            if left <= 0:
                self._log.append("\n".join(lines))
                self._fail("ngspice timed out")
            ready, _, _ = select.select([fd], [], [], min(left, 60.0))
            if ready:
                chunk = os.read(fd, 1 << 16)
                if not chunk:
                    self._log.append("\n".join(lines))
                    self._p.wait()
                    self._fail(f"ngspice exited (code {self._p.returncode})")
                self._buf += chunk
                # a question on the console (its answer would come from stdin, which
                # holds no answer): it would wait until the time-out
                if SESSION_PROMPT.search(self._buf.decode(errors="replace")):
                    self._log.append("\n".join(lines) + "\n" + self._buf.decode(errors="replace"))
                    # the error lines before the question may still be in the buffer,
                    # unsplit, when they came in the same read as the question
                    seen = lines + self._buf.decode(errors="replace").split("\n")
                    err = [l for l in seen if spicerun.bad_lines(l)
                           and not SESSION_PROMPT.search(l)][-3:]
                    self._fail("ngspice asks " + repr(SESSION_PROMPT.search(
                        self._buf.decode(errors="replace")).group(0))
                        + (" after: " + "; ".join(l.strip() for l in err) if err else ""))

    def cpu_so_far(self):
        """CPU seconds of the running ngspice process (Linux /proc; nan elsewhere)."""
        try:
            with open(f"/proc/{self._p.pid}/stat") as f:
                fields = f.read().rsplit(")", 1)[1].split()
            return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
        except (OSError, ValueError, IndexError):
            return math.nan

    def _write_log(self):
        with open(self.logpath, "w") as f:
            f.write("".join(self._log))

    def _fail(self, why):
        if self._p.poll() is None:
            self._p.kill()
            self._p.wait()
        self._write_log()
        raise SpiceError(f"ngspice session in {self.workdir}: {why}; log {self.logpath}")

    def abort(self):
        """Stop ngspice (after a failure elsewhere) and keep its log."""
        if self._p.poll() is None:
            self._p.kill()
            self._p.wait()
        self._write_log()

    def close(self):
        """Quit ngspice; return the CPU seconds of the session."""
        if self._p.poll() is None:
            try:
                self._p.stdin.write(b"quit\n")
                self._p.stdin.flush()
                rest, _ = self._p.communicate(timeout=60)
                self._log.append(rest.decode(errors="replace"))
            except (subprocess.TimeoutExpired, BrokenPipeError, OSError):
                self._p.kill()
                self._p.wait()
        self._write_log()
        if self._p.returncode != 0:
            raise SpiceError(f"ngspice session in {self.workdir} exited with code "
                             f"{self._p.returncode}; log {self.logpath}")
        return _children_cpu_s() - self._cpu0


def _children_cpu_s():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


class _Runner:
    """The runs of one characterisation in one _Session: the deck is loaded at
    the first code; each run sets the code by altering the five trim sources to
    the values the '.param code' line gives them (vsup or 0, so a run at a code
    is the deck written at that code, the check run's netlist), and the
    detector run's settlings set their start through the forced sources
    (force_filters)."""

    def __init__(self, header, netlist, vdd, duty_in_pct, code, workdir, r_ohm, tstep_max=None):
        self.vdd = vdd
        self.r_ohm = r_ohm
        self.tmax = tstep_max or TSTEP_MAX
        self.workdir = workdir
        self.session = _Session(deck(header, netlist, vdd, duty_in_pct, code, 0, control=False),
                                workdir)
        self.session.send(CONTROL_SETUP.format(probes=" ".join(PROBES)).splitlines())

    def _trim(self, code):
        return [f"alter vt{k} dc = {self.vdd if b else 0}" for k, b in enumerate(code_bits(code))]

    def _force(self, currents):
        """alter commands that draw currents (A, one a forced node) at the
        operating point and release them over DET_RELEASE_S; zero currents
        restore the deck's own source (pwl(0 0 1 0): its corners are time-step
        breakpoints, so a code run takes the check run's steps)."""
        out = []
        for (n, _), i in zip(FORCED_NODES.items(), currents):
            pwl = f"0 {i:.9e} {DET_RELEASE_S:.3e} 0" if i else "0 0 1 0"
            out += [f"alter {n.lower()} dc = {i:.9e}", f"alter @{n.lower()}[pwl] = [ {pwl} ]"]
        return out

    def _tran(self, tstop, name, allow_in_op=()):
        path = os.path.join(self.workdir, name)
        if os.path.exists(path):
            os.remove(path)
        self.session.send([f"tran 1p {tstop:.6e} 0 {self.tmax:.3e}",
                           f"wrdata {name} " + " ".join(PROBES), "destroy all"],
                          allow=OP_HOMOTOPY, allow_in_op=allow_in_op)
        return _read_wave(path, f"{self.workdir} ({name})")

    def code(self, code, tstop, name):
        """A code run: the wave (its operating point may meet FORCED_OP_SINGULAR in a
        stepping that a later one completes, as the check run's may)."""
        self.session.send(self._trim(code) + self._force([0.0] * len(FORCED_NODES)))
        return self._tran(tstop, name, allow_in_op=FORCED_OP_SINGULAR)

    def _op_filters(self, currents):
        out = self.session.send(self._force(currents) + ["op", "print " + " ".join(
            f"v({node})" for node in FORCED_NODES.values()), "destroy all"],
            allow=OP_HOMOTOPY, allow_in_op=FORCED_OP_SINGULAR)
        v = []
        for node in FORCED_NODES.values():
            m = re.search(rf"^v\({re.escape(node)}\)\s*=\s*([-+0-9.eE]+)", out, re.M)
            if not m:
                raise MeasureError(f"operating point in {self.workdir}: v({node}) not printed")
            v.append(float(m.group(1)))
        return np.array(v)

    def force_filters(self, target):
        """The currents that put the filter nodes at target (V, one a node) at the
        operating point: from the free operating point (no current), secant steps
        on each node until every node is within DET_FORCE_TOL_V. Returns
        (currents, the nodes' voltages reached); MeasureError after
        DET_FORCE_ITER operating points."""
        target = np.asarray(target, float)
        free = self._op_filters([0.0] * len(target))
        i_prev, v_prev = np.zeros(len(target)), free
        i = (free - target) / self.r_ohm
        for _ in range(DET_FORCE_ITER):
            v = self._op_filters(i)
            if np.max(np.abs(v - target)) <= DET_FORCE_TOL_V:
                return i, v
            slope = (v - v_prev) / np.where(i != i_prev, i - i_prev, np.nan)
            if not np.all(np.isfinite(slope)) or np.any(slope >= 0):
                raise MeasureError(f"operating point in {self.workdir}: the filter nodes do not "
                                   "fall with the current drawn from them")
            i_prev, v_prev = i, v
            i = i + (target - v) / slope
        raise MeasureError(f"operating point in {self.workdir}: the filter nodes did not reach "
                           f"{target} V in {DET_FORCE_ITER} steps (last {v} V)")

    def settle(self, code, tstop, target, name):
        """A detector settling: the code set, the filter nodes forced to target at
        the operating point and released at t = 0. Returns (wave, the nodes'
        voltages at the operating point)."""
        self.session.send(self._trim(code))
        i, v = self.force_filters(target)
        self.session.send(self._force(i))
        w = self._tran(tstop, name, allow_in_op=FORCED_OP_SINGULAR)
        self.session.send(self._force([0.0] * len(FORCED_NODES)))
        return w, v

    def close(self):
        return self.session.close()

    def abort(self):
        self.session.abort()


def _tstop_codes(n_periods=N_PERIODS):
    """Length of a code run that measures n_periods whole periods after T_SETTLE."""
    return T_SETTLE + (n_periods + 1.5) * T1G


def _run_code(header, netlist, vdd, duty_in_pct, code, workdir, pulses=False):
    """One code: the four corrected duties over N_PERIODS whole periods after
    T_SETTLE, the largest change of a duty between the two halves of that
    window (settling check) and the clock-path power; with pulses, the pulses'
    slot widths, slot skew and overlaps over the same window (pulse_figures())."""
    w = _simulate(header, netlist, vdd, duty_in_pct, code, _tstop_codes(), workdir,
                  probes=CHECK_PROBES if pulses else None)
    res = _code_figures(w, vdd, w["time"][-1])
    if pulses:
        res.update(pulse_figures(w, vdd, T_SETTLE, w["time"][-1]))
    return res


def _code_figures(w, vdd, t2, n_periods=N_PERIODS):
    """The four corrected duties over [T_SETTLE, t2] (at least n_periods whole
    periods), the largest change of a duty between the two halves of that
    window, the clock-path power and the rising edges' place in the period."""
    t = w["time"]
    d = [measure_duty(t, w[f"v({ph})"], vdd, T_SETTLE, t2, n_periods) for ph in PHASES]
    half = T_SETTLE + (t2 - T_SETTLE) / 2
    n_half = n_periods // 2
    d_a = [measure_duty(t, w[f"v({ph})"], vdd, T_SETTLE, half + 0.6 * T1G, n_half) for ph in PHASES]
    d_b = [measure_duty(t, w[f"v({ph})"], vdd, half - 0.6 * T1G, t2, n_half) for ph in PHASES]
    drift = max(abs(a - b) for a, b in zip(d_a, d_b))
    # power over whole periods of phase 0
    r, _ = crossings(t, w["v(k0)"], vdd / 2)
    r = r[(r >= T_SETTLE) & (r <= t2)]
    p_mw = -_window_mean(t, w["i(vck)"], r[0], r[-1]) * vdd * 1e3
    rise = [rise_phase(t, w[f"v({ph})"], vdd, T_SETTLE, t2) for ph in PHASES]
    return {"duty_pct": d, "drift_pct": drift, "power_mw": p_mw, "rise_s": rise}


def check(header, netlist, vdd, duty_in_pct, code, workdir):
    """Run the deck at one code; return {'duty_pct': [k0, k90, k180, k270],
    'worst_pct': the one farthest from 50 %, 'drift_pct': the largest change of a
    phase's duty between the two halves of the window, 'power_mw', and, when the
    pulses carry the drawn pulse lines (pulse_line_caps() found txout's extraction
    in the netlist), 'slot_widths_ps' and 'slot_skew_ps' (lanemeas.timing.slot_skew())
    and 'overlaps_ps' (pulse_overlaps(), k -> k+1) of the pulse generator's
    outputs p0..p3; 'pulse_lines' says whether they were loaded so}.

    Each duty is high time over period at vdd/2 at the pulse generator's inputs
    (k0..k270), over N_PERIODS whole periods after T_SETTLE (3 ns: the dcc bias
    lines have settled by then; drift_pct shows it); the handovers are averaged
    over the same window. Raises MeasureError when the halves differ by more than
    MAX_DRIFT_PCT (not settled) or the pulses cannot be measured."""
    lines = pulse_line_caps(netlist) is not None
    res = _run_code(header, netlist, vdd, duty_in_pct, code, workdir, lines)
    if res["drift_pct"] > MAX_DRIFT_PCT:
        raise MeasureError(f"duty still moving at code {code}: {res['drift_pct']:.3f} % "
                           "between the two halves of the window")
    res["worst_pct"] = worst(res["duty_pct"])
    res["code"] = code
    res["pulse_lines"] = lines
    return res


def pulse_figures(w, vdd, t1, t2):
    """Slot widths, slot skew and overlaps of the pulses p0..p3 of wave w over
    [t1, t2] (lanemeas.timing): {'slot_widths_ps', 'slot_skew_ps', 'overlaps_ps'}.
    Raises MeasureError on a pulse that is missing or cannot be measured."""
    miss = [f"v({k})" for k in PULSES if f"v({k})" not in w]
    if miss:
        raise MeasureError("the wave holds no " + ", ".join(miss))
    t = w["time"]
    p = [w[f"v({k})"] for k in PULSES]
    try:
        skew, widths = timing.slot_skew(t, *p, vdd, t1, t2, T1G)
        ov = timing.pulse_overlaps(t, *p, vdd, t1, t2, T1G)
    except timing.TimingError as e:
        raise MeasureError(f"the pulses: {e}") from e
    return {"slot_widths_ps": widths, "slot_skew_ps": skew, "overlaps_ps": ov}


def worst(duties):
    """The duty farthest from 50 % (the first of equals)."""
    if not duties:
        raise MeasureError("no duties")
    return max(duties, key=lambda d: abs(d - 50.0))


def interpolate_table(codes, values):
    """Linear interpolation of values measured at increasing codes to every code
    0..31 (the codes must include 0 and 31)."""
    codes = list(codes)
    if codes[0] != 0 or codes[-1] != NCODES - 1 or any(b <= a for a, b in zip(codes, codes[1:])):
        raise ValueError("codes must increase from 0 to 31")
    return [float(x) for x in np.interp(np.arange(NCODES), codes, values)]


def characterise(header, netlist, vdd, duty_in_pct, workdir, codes=CODES, tstep_max=None):
    """The figures the real-number model takes from the transistor clock path.

    One ngspice process (_Runner) runs the deck at each code of `codes` (default
    0, 8, 16, 24, 31) and then the detector run, two settlings at a code near
    the flip, whose corrected duties join the measured codes; returns a dict:
      codes               the codes measured (`codes` and the detector run's)
      duty_pct[c]         the four corrected duties (k0, k90, k180, k270) at code c
      dcc_shift_pct[c]    c = 0..31: mean of the four corrected duties minus
                          duty_in_pct, measured at `codes` and linearly
                          interpolated between them (only those codes are measured)
      det_shift_pct[c]    the same for the detector's own view, the mean of the
                          duties of k0 and k180
      det_offset_pct      the detector's decision threshold in % of duty: up = 1
                          when Dm > 50 + det_offset_pct, Dm = (D(k0) + D(k180)) / 2
                          the mean of the duties of the two phases it reads (the
                          duty of k0 and of the complement of k180 then average to
                          Dm and 1 - Dm; vp - vn = (2 Dm - 1) vdd + Vf). It is
                          100 (Vc - Vf) / (2 vdd), with Vc the vp - vn at which
                          the comparator flips and Vf the filters' own offset
                          (settled vp - vn less (2 Dm - 1) vdd)
      det_offset_bounds_pct  the interval the flip was seen in (one word-clock
                          decision either side)
      det_tau_ns          time constant of the settling of vp - vn
      det_filter_offset_mv, det_comparator_mv   Vf and Vc
      power_mw            mean power of the clock path at code 16 (five ckbuf,
                          dccbias, four dcc, pulsegen, two dutydet; not the loads)
      max_drift_pct       largest change of a duty between the halves of a window
      dcc_rise_spread_ps  rising-edge spread over the measured codes (rise_spread_ps
                          of the corrected phases: the edge the code must not move)
      cpu_s               CPU seconds of the characterisation's ngspice processes
    The detector run (detector()): at the code whose interpolated Dm lies
    nearest 50 - DET_SWEEP_PCT (or 50 + DET_SWEEP_PCT when no code reaches below
    50), two settlings of vp - vn towards one final value, each from the
    operating point with the filter nodes forced (force_filters, as an .ic):
    the first from vp - vn = +2 vdd DET_SWEEP_PCT / 100 (or minus that) about
    vdd / 2, through the comparator's threshold (crossed after about 0.7 time
    constants) to about the opposite value; the second from the mirror image of
    that start about the first settling's own fitted final value, so from the
    other side. Every 8 ns decision of the first is read against the mean
    vp - vn over the 1 ns before its clock edge; the window covers thresholds
    within about +/- DET_SWEEP_PCT of duty, one decision moves vp - vn by about
    0.3 DET_SWEEP_PCT there, the resolution of the offset (its bounds say it);
    every decision of the second must equal the first's last. vp - vn is
    averaged over each word-clock period (falling edge to falling edge, whole
    1 GHz periods and one decision each) after DET_FIT_START and both
    settlings are fitted jointly by least squares with one final value and
    one time constant (bracket_fit), so the final value lies between the two
    waves rather than beyond one; the run raises MeasureError when the two do
    not bracket it, when the time constant is not within TAU_RATIO of the
    filters' RC at the corner (filter_rc), when a settling's points span fewer
    than FIT_MIN_SPANS time constants, or when a residual exceeds FIT_RMS_REL
    of its step, rather than hand a wrong offset on. det_tau_ratio,
    det_fit_rms_mv, det_fit_rms_rel, det_fit_step_mv (both steps),
    det_fit_last_mv, det_fit_points and det_rc_ns report the fit. The code runs
    take T_SETTLE + (CHAR_PERIODS + 1.5) periods each; each settling det_tstop(RC)
    (53 ns at tt, 61 ns at ss_1v71_85C, 45 ns at ff_1v89_0C); the first
    settling's corrected duties join the table (a measured code near the flip)."""
    os.makedirs(workdir, exist_ok=True)
    rc = filter_rc(header, os.path.join(workdir, "filter_rc"))
    runner = _Runner(header, netlist, vdd, duty_in_pct, codes[0], workdir, rc["r_ohm"], tstep_max)
    try:
        per_code = {}
        for c in codes:
            w = runner.code(c, _tstop_codes(CHAR_PERIODS), f"wave_code{c:02d}.txt")
            per_code[c] = _code_figures(w, vdd, w["time"][-1], CHAR_PERIODS)

        def tables():
            cs = sorted(per_code)
            mean4 = [float(np.mean(per_code[c]["duty_pct"])) - duty_in_pct for c in cs]
            mean2 = [float(np.mean([per_code[c]["duty_pct"][0], per_code[c]["duty_pct"][2]]))
                     - duty_in_pct for c in cs]
            return cs, interpolate_table(cs, mean4), interpolate_table(cs, mean2)

        _, _, det_table = tables()
        det = detector(runner, vdd, duty_in_pct, det_table, rc, workdir)
    except BaseException:
        runner.abort()
        raise
    cpu_s = runner.close() + rc["cpu_s"]
    # the detector run measures the corrected duties at its code too (near the flip)
    per_code.setdefault(det["det_code_run"], det.pop("run"))
    det.pop("run", None)
    cs, dcc_table, det_table = tables()
    out = {
        "codes": cs,
        "duty_in_pct": duty_in_pct,
        "duty_pct": {c: per_code[c]["duty_pct"] for c in cs},
        "dcc_shift_pct": dcc_table,
        "det_shift_pct": det_table,
        "power_mw": per_code[16]["power_mw"] if 16 in per_code else
        float(np.mean([p["power_mw"] for p in per_code.values()])),
        "max_drift_pct": max(p["drift_pct"] for p in per_code.values()),
        "dcc_rise_spread_ps": rise_spread_ps({c: per_code[c]["rise_s"] for c in cs}),
        "cpu_s": cpu_s,
    }
    out.update(det)
    return out


def _settling(w, vdd):
    """One settling of the detector run: its word-clock period means of vp - vn
    after DET_FIT_START (tc, ym), Dm over the run (dm), the comparator's
    decisions (dec: time of the clock edge, mean vp - vn over the 1 ns before
    it, up read just before the next edge), the corrected duties over the code
    runs' window (figs) and vp - vn at the start (vd0)."""
    t = w["time"]
    vd = w["v(xdd.vp)"] - w["v(xdd.vn)"]
    rw, fw = crossings(t, w["v(clkw)"], vdd / 2)
    tc, ym = period_means(t, vd, fw[fw >= DET_FIT_START])
    # each filter node averages a rail-to-rail clock of about 50 % duty
    for node in ("v(xdd.vp)", "v(xdd.vn)"):
        level = _window_mean(t, w[node], DET_FIT_START, t[-1])
        if not 0.25 * vdd < level < 0.75 * vdd:
            raise MeasureError(f"detector filter node {node} at {level:.3f} V on average, "
                               "not about vdd / 2: a missing or wrong node")
    dm = (measure_duty(t, w["v(k0)"], vdd, T_SETTLE, t[-1]) +
          measure_duty(t, w["v(k180)"], vdd, T_SETTLE, t[-1])) / 2
    dec = []
    for k, te in enumerate(rw):
        if te - t[0] < 0.3e-9:
            continue
        t_read = rw[k + 1] - 0.2e-9 if k + 1 < len(rw) else t[-1]
        if t_read > t[-1] or t_read - te < 1e-9:
            break
        up = float(np.interp(t_read, t, w["v(dd_up)"])) > vdd / 2
        dec.append((te, _window_mean(t, vd, max(t[0], te - T1G), te), up))
    return {"tc": tc, "ym": ym, "dm": dm, "dec": dec, "vd0": float(vd[0]),
            "figs": _code_figures(w, vdd, _tstop_codes(CHAR_PERIODS), CHAR_PERIODS)}


def detector(runner, vdd, duty_in_pct, det_shift_pct, rc, workdir):
    """The detector run of characterise(); see its docstring. runner: a _Runner
    (its settle()); rc: filter_rc()'s result; the fit and the decisions go to
    workdir/detector.txt."""
    dm = [duty_in_pct + x for x in det_shift_pct]
    # sweep down (start above the threshold) at a code whose Dm is near 49 %, or
    # up at one near 51 % when no code brings Dm that low
    if min(dm) <= 50.0 - DET_SWEEP_PCT / 2:
        sign = +1
    elif max(dm) >= 50.0 + DET_SWEEP_PCT / 2:
        sign = -1
    else:
        raise MeasureError("the code range moves the detector's duty by less than "
                           f"{DET_SWEEP_PCT} %: no sweep possible")
    target = 50.0 - sign * DET_SWEEP_PCT
    c_det = min(range(NCODES), key=lambda c: abs(dm[c] - target))
    a = 2 * vdd * DET_SWEEP_PCT / 100          # V: vp - vn starts at +a (or -a)
    # common level of vp and vn: vdd D(k0) and vdd (1 - D(k180)) average to about vdd / 2
    cm = vdd / 2
    tstop = det_tstop(rc["rc_s"])
    # the first settling: through the threshold
    wa, va = runner.settle(c_det, tstop, (cm + sign * a / 2, cm - sign * a / 2), "wave_det_a.txt")
    sa = _settling(wa, vdd)
    rough = exp_fit(sa["tc"], sa["ym"])
    if rough["at_bound"]:
        raise MeasureError("no exponential settling in the detector run's first settling "
                           f"(tau {rough['tau'] * 1e9:.1f} ns at an end of the searched range)")
    # the second: from the mirror image of the first's start about its own final value
    vd_b = 2 * rough["yinf"] - (va[0] - va[1])
    wb, vb = runner.settle(c_det, tstop, (cm + vd_b / 2, cm - vd_b / 2), "wave_det_b.txt")
    sb = _settling(wb, vdd)
    fit = bracket_fit([(sa["tc"], sa["ym"]), (sb["tc"], sb["ym"])], rc["rc_s"])
    vinf, tau = fit["yinf"], fit["tau"]
    dm_run = (sa["dm"] + sb["dm"]) / 2
    vf = vinf - (2 * dm_run / 100 - 1) * vdd
    v_before, v_after, polarity = flip_bracket(sa["dec"], sweep_down=sign > 0, allow_inverted=True)
    last = sa["dec"][-1][2]
    if not sb["dec"] or any(u != last for _, _, u in sb["dec"]):
        raise MeasureError("the detector's decisions in the second settling are not all the "
                           f"first settling's last (up {int(last)}): noisy, or its threshold "
                           "is not where the first settling put it")
    vc = (v_before + v_after) / 2
    to_pct = 100 / (2 * vdd)
    lo, hi = sorted(((v_before - vf) * to_pct, (v_after - vf) * to_pct))
    out = {
        "det_code_run": c_det,
        "det_polarity": polarity,
        "det_dm_run_pct": dm_run,
        "det_offset_pct": (vc - vf) * to_pct,
        "det_offset_bounds_pct": [lo, hi],
        "det_tau_ns": tau * 1e9,
        "det_tau_ratio": fit["tau_ratio"],
        "det_rc_ns": rc["rc_s"] * 1e9,
        "det_fit_rms_mv": max(fit["rms"]) * 1e3,
        "det_fit_rms_rel": fit["rms_rel"],
        "det_fit_step_mv": [x * 1e3 for x in fit["a"]],
        "det_fit_last_mv": [x * 1e3 for x in fit["last"]],
        "det_fit_points": sum(fit["n"]),
        "det_start_mv": [(va[0] - va[1]) * 1e3, (vb[0] - vb[1]) * 1e3],
        "det_filter_offset_mv": vf * 1e3,
        "det_comparator_mv": vc * 1e3,
        "det_duty_ab_pct": max(abs(x - y) for x, y in zip(sa["figs"]["duty_pct"],
                                                           sb["figs"]["duty_pct"])),
        "det_decisions": [(te, v, int(u)) for te, v, u in sa["dec"]],
    }
    # the fit and the decisions stay in the run folder (bench model and bench
    # duty print neither)
    os.makedirs(workdir, exist_ok=True)
    with open(os.path.join(workdir, "detector.txt"), "w") as f:
        f.write("# the detector run of benches/clockpath.py characterise(): two settlings "
                "fitted jointly (bracket_fit)\n")
        for k in ("det_code_run", "det_polarity", "det_dm_run_pct", "det_offset_pct",
                  "det_tau_ns", "det_rc_ns", "det_tau_ratio", "det_fit_rms_mv",
                  "det_fit_rms_rel", "det_fit_points", "det_filter_offset_mv",
                  "det_comparator_mv", "det_duty_ab_pct"):
            f.write(f"{k} = {out[k]:.5g}\n")
        f.write("det_offset_bounds_pct = {:.4f} {:.4f}\n".format(lo, hi))
        for k in ("det_start_mv", "det_fit_step_mv", "det_fit_last_mv"):
            f.write(f"{k} = " + " ".join(f"{x:+.3f}" for x in out[k]) + "\n")
        for name, st in (("first", sa), ("second", sb)):
            for te, v, u in st["dec"]:
                f.write(f"# {name} settling, decision at {te * 1e9:.2f} ns: vp - vn "
                        f"{v * 1e3:+.2f} mV, up {int(u)}\n")
            for c, m in zip(st["tc"], st["ym"]):
                f.write(f"# {name} settling, period mean at {c * 1e9:.2f} ns: {m * 1e3:+.3f} mV\n")
    out["run"] = sa["figs"]
    return out


def flip_bracket(dec, sweep_down, allow_inverted=False):
    """The two vp - vn values between which the comparator flipped.

    dec: the decisions in time order, each (time, vp - vn before it, up). A
    downward sweep starts with up = 1 and must end with up = 0 (an upward one the
    other way), flipping once. Returns (vd of the last decision before the flip,
    vd of the first after it). Raises MeasureError on fewer than three
    decisions, a wrong first decision, no flip, a flip back, or vd not moving
    in the sweep's direction.

    With allow_inverted, a sweep that starts with the other decision and flips
    exactly once is a detector of inverted polarity (up = 1 when vp < vn), and
    the result is (vd before, vd after, polarity) with polarity +1 or -1; a sweep
    with no flip still raises (its threshold lies outside the window)."""
    if len(dec) < 3:
        raise MeasureError("fewer than three detector decisions in the run")
    expected = bool(sweep_down)
    first = bool(dec[0][2])
    if first != expected and not allow_inverted:
        raise MeasureError(f"detector gave up = {int(dec[0][2])} at vp - vn = "
                           f"{dec[0][1] * 1e3:.1f} mV: its threshold lies outside the swept window")
    flip = next((k for k, x in enumerate(dec) if bool(x[2]) != first), None)
    if flip is None:
        raise MeasureError(f"detector kept up = {int(first)} to vp - vn = {dec[-1][1] * 1e3:.1f} mV: "
                           "its threshold lies outside the swept window")
    if any(bool(x[2]) == first for x in dec[flip:]):
        raise MeasureError("detector decisions went back after flipping (noisy or garbled)")
    v_before, v_after = dec[flip - 1][1], dec[flip][1]
    if (v_after - v_before) * (1 if not sweep_down else -1) <= 0:
        raise MeasureError("vp - vn did not move in the sweep's direction across the flip")
    if allow_inverted:
        return v_before, v_after, (1 if first == expected else -1)
    return v_before, v_after


def search_code(char):
    """The code at which the detector flips, on the characterisation: with the
    detector's duty Dm(c) = duty_in + det_shift_pct[c] (rising with c), up(c) = 1
    when Dm(c) > 50 + det_offset_pct. The duty loop settles between the last code
    with up = 0 and the first with up = 1; of the two, this returns the one whose
    Dm lies nearer the threshold (0 or 31 when up never changes)."""
    thr = 50.0 + char["det_offset_pct"]
    dm = [char["duty_in_pct"] + s for s in char["det_shift_pct"]]
    ups = [x > thr for x in dm]
    if all(ups):
        return 0
    if not any(ups):
        return NCODES - 1
    c1 = ups.index(True)
    if c1 == 0:
        return 0
    return c1 if abs(dm[c1] - thr) <= abs(dm[c1 - 1] - thr) else c1 - 1


# ---- command line -------------------------------------------------------------------
def _setup(corner, work, seed=None, extracted=None):
    """Header and cells outside signoff; seed: the kit's mismatch on, drawn from it;
    extracted: a file of txout's extraction, appended to the cells (the deck does not
    instantiate txout; its pulse lines' capacitance loads the pulses)."""
    work = os.path.abspath(work)
    os.makedirs(work, exist_ok=True)
    header = os.path.join(work, "header.spice")
    with open(header, "w") as f:
        f.write(corners.header(corner) if seed is None else
                corners.header(corner, seed=seed, mismatch=True))
    netlist = os.path.join(work, "cells.spice")
    with open(netlist, "w") as f:
        for c in CELLS:
            with open(os.path.join(ROOT, "spice", c + ".sp")) as g:
                f.write(g.read() + "\n")
        if extracted:
            with open(extracted) as g:
                f.write(g.read() + "\n")
    return header, netlist, corners.CORNERS[corner][1]


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--duty", type=float, default=None, help="injected duty, %")
    ap.add_argument("--code", type=int, default=None,
                    help="check this code only (default: characterise, search, check)")
    ap.add_argument("--dir", default=None)
    ap.add_argument("--seed", type=int, default=None,
                    help="outside signoff: switch the kit's mismatch on, drawn from this seed")
    ap.add_argument("--extracted", default=None, metavar="PATH",
                    help="outside signoff: txout's extraction (e.g. build/extracted/txout.spice), "
                         "whose drawn pulse lines then load the pulses")
    a = ap.parse_args()
    if os.environ.get("SIGNOFF_DIR") and not a.corner:
        work = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        duty = a.duty if a.duty is not None else float(os.environ["SIGNOFF_DUTY_IN_PCT"])
    else:
        corner = a.corner or "tt_1v80_25C"
        duty = 45.0 if a.duty is None else a.duty
        tag = "" if a.seed is None else f"_mm{a.seed}"
        work = a.dir or os.path.join(ROOT, "build", "clk", "clockpath", f"{corner}_{duty:g}{tag}")
        header, netlist, vdd = _setup(corner, work, a.seed, a.extracted)
    try:
        if a.code is None:
            ch = characterise(header, netlist, vdd, duty, os.path.join(work, "char"))
            for c in ch["codes"]:
                print(f"duty_c{c:02d}_pct = " + ", ".join(f"{x:.3f}" for x in ch["duty_pct"][c]))
                print(f"shift_c{c:02d}_pct = {ch['dcc_shift_pct'][c]:.3f}")
            for k in ("det_offset_pct", "det_tau_ns", "det_rc_ns", "det_tau_ratio", "det_fit_rms_mv",
                      "det_fit_rms_rel", "det_fit_points", "det_filter_offset_mv",
                      "det_comparator_mv", "det_code_run", "det_polarity", "det_duty_ab_pct",
                      "power_mw", "max_drift_pct", "dcc_rise_spread_ps"):
                print(f"{k} = {ch[k]:.4f}")
            lo, hi = ch["det_offset_bounds_pct"]
            print(f"det_offset_lo_pct = {lo:.4f}\ndet_offset_hi_pct = {hi:.4f}")
            for k, tags in (("det_fit_step_mv", ("a", "b")), ("det_fit_last_mv", ("a", "b"))):
                for tag, x in zip(tags, ch[k]):
                    print(f"{k[:-3]}_{tag}_mv = {x:.4f}")
            print(f"characterise_cpu_s = {ch['cpu_s']:.1f}")
            code = search_code(ch)
            print(f"search_code = {code}")
        else:
            code = a.code
        res = check(header, netlist, vdd, duty, code, os.path.join(work, f"check{code:02d}"))
    except (SpiceError, MeasureError, ValueError) as e:
        print(f"clockpath: {e}", file=sys.stderr)
        sys.exit(1)
    print(f"code = {code}")
    for ph, d in zip(PHASES, res["duty_pct"]):
        print(f"duty_{ph}_pct = {d:.3f}")
    print(f"corrected_pct = {res['worst_pct']:.3f}")
    print(f"drift_pct = {res['drift_pct']:.4f}")
    print(f"clock_power_mw = {res['power_mw']:.4f}")
    if res["pulse_lines"]:
        print(f"slot_skew_ps = {res['slot_skew_ps']:.3f}")
        print(f"pulse_overlap_ps = {min(res['overlaps_ps']):.3f}")
        for k, (wd, ov) in enumerate(zip(res["slot_widths_ps"], res["overlaps_ps"])):
            print(f"slot_p{k}_ps = {wd:.3f}\noverlap_p{k}_ps = {ov:.3f}")


if __name__ == "__main__":
    main()
