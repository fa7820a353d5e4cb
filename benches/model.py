"""The real-number model of the lane: its block simulations and its driver.

    python3 benches/model.py --corner tt_1v80_25C train       # characterise, build, train
    python3 benches/model.py --corner tt_1v80_25C play        # characterise, build, play PRBS7
    python3 benches/model.py --corner tt_1v80_25C closed      # train on the closed channel
    python3 benches/model.py --corner tt_1v80_25C sweep       # played eye at every post code
    python3 benches/model.py --corner tt_1v80_25C model       # train, then closed (bench model)
    python3 benches/model.py --corner tt_1v80_25C --write-typical   # model/params_tt.txt
    python3 benches/model.py model                            # under signoff (bench model)

Under signoff ($SIGNOFF_DIR set, no --corner) the script reads $SIGNOFF_HEADER,
$SIGNOFF_NETLIST and $SIGNOFF_VDD and works in $SIGNOFF_DIR; the output stage
txout is one of the bench's cells there (signoff/lane.toml): its extraction, or
with `signoff sim --schematic` spice/txout.sp with its children, and no deck
here includes a spice/ file of txout's. Outside signoff it writes the corner's
header with benches/corners.py and the cell netlist with benches/config.py
(write_netlist(): every leaf cell from spice/, then txout once, from
spice/txout.sp or with --extracted PATH from that extracted netlist in its
place), and works in build/model/CORNER. Each run prints the comment line
`# txout netlist: schematic` or `# txout netlist: extracted ...`.

What it does:
  characterise(header, netlist, vdd, workdir)
      short ngspice decks: the output stage (txout from the cell netlist, with
      bias; streams, pulses and codes from bench sources through 100 ohm / 1 kohm
      with 40 ps edges; pads loaded with 50 ohm and 200 fF: level runs, each mux's
      full-scale edges, PRBS7 at post codes 0 and 15, the post code ramp), an ac
      run of the pad over the band, the pulse generator on its lane load (Df - Dp
      and its edges), and the channel's step response from the pad current to the
      far end (with the pad resistance and capacitance of the ac run's fit) with
      its DC transfer; returns the params dict (SI units, names with unit
      suffixes) and writes the response files.
  shape_params(p)
      the fits of the model's own equations to those runs: each mux's rise, fall
      and dip (fit_mux(); a best value on a grid's edge fails), the main cells'
      currents, steering and droop and the post cell's as they are used
      (fit_main(), fit_post(), on the PRBS7 segments).
  write_params(params, path) / read_params(path)
      the params text file that the SystemVerilog models read (+params=FILE).
  build()      the harness (model/tb_rnm.sv) verilated, through make under
      build/verilator (benches/verilator.mk); with clock_path_only, its
      duty-loop build (no output stage, channel or far end).
  run(params, mode, workdir, ...)
      mode 'train': reset, the logic trains on the model; returns the figures
      and writes the trace of codes and counts against word clocks.
      mode 'play': fixed DCC and post codes, a symbol list through the data
      path; the far-end differential waveform at 10 ps is written for a window.
      mode 'duty': as train, but the run ends when the logic's duty loop has
      ended (bench duty: duty_params(), train_duty()).
      mode 'track': as train, then at a word clock the clock path's parameters
      are read again from a second params file (a change of temperature, the
      logic not reset) and the run goes on in mission mode (track_duty()).
  sv_pulse(exe, params_path, workdir, post, dcc, channel), pd_eye_sv(...)
      the SystemVerilog model's own single-symbol response at the far end (one
      play run: a held level with one lone symbol), its cursors and its
      worst-case eye by peak distortion (benches/lanemeas/pulseresp.py).
  family_channel_sp(name, path), add_channel(p, name, channel_sp, workdir),
  train_channel(exe, params_path, workdir, name)
      a named member of the channel family (benches/channel/channel_gen.py FAMILY):
      its netlist, its response through the same step-response deck (params entry
      resp_NAME_file, which the model's +channel=NAME reads), and training on it;
      channel_train_figures(r, name, workdir) reads that training's verdict and
      codes, and raises on a run that did not train (benches lane12 and model).

Sources of the equations are cited where they are used; the technique follows
"Design of a DAC-based Cryo-CMOS 51.2 Gb/s PAM4 Wireline Transmitter" (N. Fakkel,
MSc thesis, TU Delft, 2021).
"""
import argparse
import math
import os
import shutil
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "channel"))

import channel_gen  # noqa: E402
import config  # noqa: E402
import verilated  # noqa: E402
import corners  # noqa: E402
from lanemeas import eye, pam4, prbs, pulseresp, spicedata  # noqa: E402
from spicerun import SpiceError, figures, run as spice_run  # noqa: E402,F401

MODEL_DIR = os.path.join(ROOT, "model")

# ---- bench constants of the characterisation ---------------------------------
UI_S = 250e-12            # one PAM4 symbol at 4 GBd
DT_S = 10e-12             # time step of the model's analog signals (UI / 25)
EDGE_S = 40e-12           # 0-100 % edge of the bench stream and pulse sources
RSRC_OHM = 100.0          # source impedance of the stream and pulse sources
RCTL_OHM = 1e3            # source impedance of the thermometer code inputs
IREF_A = 100e-6           # reference current into bias
RFAR_OHM = 50.0           # DC load of each pad in the characterisation (far end)
CPAD_F = 200e-15          # pad and ESD capacitance at each pad in the characterisation
T_BASE_S = 4e-9           # bias settling before the first symbol
HOLD_UI = 12              # UI each level is held in the level runs
CODE_HOLD_S = 1.25e-9     # time each post-tap code is held in the code ramp
RESP_LEN_S = 8e-9         # length of the channel responses kept for the model
T_STEP_S = 100e-12        # start of the current step of the channel deck
CLOSED_FACTOR = 2.5       # the closed channel: this many times the nominal line
TIMEOUT_CYCLES = 8000     # the logic's TRAIN_TIMEOUT (word clocks)


class ModelError(RuntimeError):
    """The characterisation, the build or a model run failed or gave garbage."""


# ---- characterisation decks -----------------------------------------------------
def _pwl(name, node, vals, t_first, period, vdd, r=RSRC_OHM, edge=EDGE_S):
    """A bench source: 0/vdd levels vals[k] from t_first + k period, edges of 'edge'
    centred on the change times, behind r."""
    pts = [(0.0, vdd * vals[0])]
    for k in range(1, len(vals)):
        if vals[k] != vals[k - 1]:
            t = t_first + k * period
            pts += [(t - edge / 2, vdd * vals[k - 1]), (t + edge / 2, vdd * vals[k])]
    body = " ".join(f"{t:.6e} {x:.4g}" for t, x in pts)
    return f"V{name} {name}_s 0 pwl({body})\nR{name} {name}_s {node} {r:g}\n"


def level_symbols():
    """Symbol levels of the level and step runs: -3, -1, +1, +3, -3, +3, each
    HOLD_UI, and the index of the -3 -> +3 step."""
    runs = (-3, -1, 1, 3, -3, 3)
    lv = [L for L in runs for _ in range(HOLD_UI)]
    return lv, 5 * HOLD_UI


# The transient post-tap run: the same PRBS7 segment twice, at code 0 (after the
# level runs) and at code 15 (after the code ramp), each after +3 held; the two
# differ by the post cell's current alone, as it is used (switching every UI).
PRBS_SEG_UI = 64          # symbols of each PRBS7 segment (a multiple of 4)
PRBS_LEAD_UI = 8          # +3 held before each segment
PRBS_SKIP_UI = 4          # symbols of each segment left out of the fit (its start)


def prbs_segment():
    """The PRBS7 levels of the transient post-tap run (benches/lanemeas/prbs.py, seed
    0x7F, Gray PAM4)."""
    return prbs_levels(PRBS_SEG_UI)


def tran_layout():
    """The symbol plan of the characterisation transient: (levels, {mark: symbol
    index}): the level runs (level_symbols()), +3 for PRBS_LEAD_UI, PRBS segment A
    (code 0), +3 for 4 UI, the code ramp 0..15 with +3 held, +3 for PRBS_LEAD_UI,
    PRBS segment B (code 15), +3 for 8 UI; padded to whole 1 ns slots. Marks:
    'seg_a', 'ramp', 'seg_b' (first symbol of each), 'end'."""
    lv, _ = level_symbols()
    lv = lv + [3] * PRBS_LEAD_UI
    marks = {"seg_a": len(lv)}
    lv = lv + prbs_segment() + [3] * 4
    marks["ramp"] = len(lv)
    n_ramp = int(round(16 * CODE_HOLD_S / UI_S))
    lv = lv + [3] * (n_ramp + PRBS_LEAD_UI)
    marks["seg_b"] = len(lv)
    lv = lv + prbs_segment() + [3] * 8
    lv += [3] * ((-len(lv)) % 4)
    marks["end"] = len(lv)
    if (marks["seg_b"] - marks["seg_a"]) % 4:
        raise ModelError("tran_layout: the two PRBS segments sit on different pulse slots")
    return lv, marks


MUXES = ("m", "l", "pm", "pl")           # main MSB, main LSB, post MSB, post LSB
MUX_NODES = {"m": "mo", "l": "lo", "pm": "pm", "pl": "pl"}


def tran_deck(header, netlist, vdd):
    """The output stage at 4 GBd: level runs, a full-scale step, PRBS7 at code 0, the
    post-tap code ramp 0..15 with level +3 held (the post muxes then carry -3), PRBS7
    at code 15 (tran_layout()). Saves the pads and the four mux outputs."""
    lv, marks = tran_layout()
    ncode = 16
    nslot = len(lv) // 4
    syms = [pam4.level_bits(L) for L in lv]
    t_ramp = T_BASE_S + marks["ramp"] * UI_S
    s = ["* model characterisation: output stage (txout + bias), levels, edges, PRBS7 at\n",
         "* post codes 0 and 15, the post code ramp\n",
         "* ---- models and cells\n",
         f".include {header}\n.include {netlist}\n",
         "* ---- sources\n",
         f"Vdd vdd 0 {vdd}\nIref 0 iref {IREF_A:g}\n"]
    # stream q of 1 ns slot n carries symbol 4n + q; it changes at T_BASE + n ns +
    # q UI and is sent during pulse q, from T_BASE + n ns + (q+1) UI
    for q in range(4):
        msb = [pam4.drives(syms[4 * n + q])[0] for n in range(nslot)]
        lsb = [pam4.drives(syms[4 * n + q])[1] for n in range(nslot)]
        t0 = T_BASE_S + q * UI_S
        s.append(_pwl(f"m{q}", f"m{q}", msb, t0, 4 * UI_S, vdd))
        s.append(_pwl(f"m{q}b", f"m{q}b", [1 - b for b in msb], t0, 4 * UI_S, vdd))
        s.append(_pwl(f"l{q}", f"l{q}", lsb, t0, 4 * UI_S, vdd))
        s.append(_pwl(f"l{q}b", f"l{q}b", [1 - b for b in lsb], t0, 4 * UI_S, vdd))
    for k in range(4):
        # 25 % pulses: 50 % points UI apart (pw + edge = UI)
        s.append(f"Vp{k} p{k}_s 0 pulse(0 {vdd} {T_BASE_S + (k + 1) * UI_S - EDGE_S / 2:.6e} "
                 f"{EDGE_S:.3e} {EDGE_S:.3e} {UI_S - EDGE_S:.6e} {4 * UI_S:.6e})\n"
                 f"Rp{k} p{k}_s p{k} {RSRC_OHM:g}\n")
    # thermometer code: 0 through the level runs and segment A, then code c from
    # t_ramp + c hold; code 15 stays to the end (segment B)
    for i in range(15):
        vals = [0] + [1 if c > i else 0 for c in range(ncode)]
        s.append(_pwl(f"t{i}", f"t{i}", vals, t_ramp - CODE_HOLD_S, CODE_HOLD_S, vdd,
                      r=RCTL_OHM))
    ms = " ".join(f"m{q} m{q}b" for q in range(4))
    ls = " ".join(f"l{q} l{q}b" for q in range(4))
    t = " ".join(f"t{i}" for i in range(15))
    tend = T_BASE_S + (marks["end"] + 1) * UI_S
    probes = "v(padp) v(padn) " + " ".join(f"v(xtx.{MUX_NODES[x]}_p) v(xtx.{MUX_NODES[x]}_n)"
                                            for x in MUXES)
    s.append("* ---- device under test and its loads\n"
             "Xbias iref vbn vbc vbm vdd 0 bias\n"
             f"Xtx {ms} {ls}\n+ p0 p1 p2 p3 {t}\n+ vbn vbc vbm padp padn vdd 0 txout\n"
             f"Rfp padp vdd {RFAR_OHM:g}\nRfn padn vdd {RFAR_OHM:g}\n"
             f"Cpp padp 0 {CPAD_F:g}\nCpn padn 0 {CPAD_F:g}\n")
    s.append(f"""* ---- analysis
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save {probes}
tran 1p {tend:.6e} 0 5p
wrdata tran.txt {probes}
quit
.endc
.end
""")
    return s, t_ramp, ncode


# The pulse generator's timing: four bench phases at 50 % into spice/pulsegen.sp,
# its pulses on their lane load (the output stage's pulse pins, txout from the
# cell netlist with its drawn lines when extracted, and the lane wire cw_p of
# spice/lane.sp); Dp and Df of each pulse at vdd/2 on the sixth period.
PG_EDGE_S = 50e-12        # 0-100 % edge of the bench phases (the lane bench's clocks)
PG_RSRC_OHM = 50.0        # their source impedance
PG_T0_S = 2e-9            # first rising 50 % crossing of phase 0
PG_CW_F = 9e-15           # lane wire of each pulse (spice/lane.sp cw_p*)
PG_PERIOD = 6             # the period measured


def pulsegen_deck(header, netlist, vdd):
    """Dp_k (phase k+1 rising to p_k rising) and Df_k (phase k falling to p_k
    falling) at vdd/2, and the 20-80 % rise and fall of p_k, k = 0..3, of the
    transistor pulse generator on its lane load."""
    s = ["* model characterisation: pulse generator timing on its lane load\n",
         f".include {header}\n.include {netlist}\n",
         f"Vdd vdd 0 {vdd}\nIref 0 iref {IREF_A:g}\n"]
    for k, ph in enumerate(("0", "90", "180", "270")):
        t50 = PG_T0_S + k * UI_S
        s.append(f"Vc{ph} c{ph}_s 0 pulse(0 {vdd} {t50 - PG_EDGE_S / 2:.6e} {PG_EDGE_S:.3e} "
                 f"{PG_EDGE_S:.3e} {0.5e-9 - PG_EDGE_S:.6e} 1e-9)\n"
                 f"Rc{ph} c{ph}_s ck{ph} {PG_RSRC_OHM:g}\n")
    s.append("Xpg ck0 ck90 ck180 ck270 p0 p1 p2 p3 vdd 0 pulsegen\n")
    s.append("".join(f"cw_p{k} p{k} 0 {PG_CW_F:g}\n" for k in range(4)))
    # the output stage as the pulses' load: data and codes static, its bias on
    for q in range(4):
        for nm, v in ((f"m{q}", 1), (f"m{q}b", 0), (f"l{q}", 0), (f"l{q}b", 1)):
            s.append(f"V{nm} {nm}_s 0 {vdd * v}\nR{nm} {nm}_s {nm} {RSRC_OHM:g}\n")
    for i in range(15):
        s.append(f"Vt{i} t{i}_s 0 0\nRt{i} t{i}_s t{i} {RCTL_OHM:g}\n")
    ms = " ".join(f"m{q} m{q}b" for q in range(4))
    ls = " ".join(f"l{q} l{q}b" for q in range(4))
    t = " ".join(f"t{i}" for i in range(15))
    s.append("Xbias iref vbn vbc vbm vdd 0 bias\n"
             f"Xtx {ms} {ls}\n+ p0 p1 p2 p3 {t}\n+ vbn vbc vbm padp padn vdd 0 txout\n"
             f"Rfp padp vdd {RFAR_OHM:g}\nRfn padn vdd {RFAR_OHM:g}\n")
    n = PG_PERIOD
    nxt = ("90", "180", "270", "0")
    meas = []
    for k, ph in enumerate(("0", "90", "180", "270")):
        # p3's later input is phase 0 of the next period
        rise_in = n + 1 if k == 3 else n
        meas.append(f"meas tran dp{k} trig v(ck{nxt[k]}) val={vdd / 2:.4f} rise={rise_in} "
                    f"targ v(p{k}) val={vdd / 2:.4f} rise={n}")
        meas.append(f"meas tran df{k} trig v(ck{ph}) val={vdd / 2:.4f} fall={n} "
                    f"targ v(p{k}) val={vdd / 2:.4f} fall={n}")
    for k in range(4):
        meas.append(f"meas tran tr{k} trig v(p{k}) val={0.2 * vdd:.4f} rise={n} "
                    f"targ v(p{k}) val={0.8 * vdd:.4f} rise={n}")
        meas.append(f"meas tran tf{k} trig v(p{k}) val={0.8 * vdd:.4f} fall={n} "
                    f"targ v(p{k}) val={0.2 * vdd:.4f} fall={n}")
    body = "\n".join(meas)
    echo = "\n".join(f'echo "pg_dp{k}_s = $&dp{k}"\necho "pg_df{k}_s = $&df{k}"\n'
                     f'echo "pg_tr{k}_s = $&tr{k}"\necho "pg_tf{k}_s = $&tf{k}"'
                     for k in range(4))
    s.append(f""".control
set num_threads=1
tran 1p {PG_T0_S + (n + 2) * 1e-9:.6e} 0 5p
{body}
{echo}
quit
.endc
.end
""")
    return "".join(s)


# The pad's admittance is fitted as G + j w C over the band the lane's signal
# uses: from 100 MHz to 4 GHz (PAM4 at 4 GBd has its Nyquist frequency at 2 GHz;
# the 40 to 60 ps edges of the muxes carry the rest up to about 4 GHz), on an ac
# run of PAD_FIT_POINTS linear points; the fit's largest relative error over the
# band is printed (pad_fit_err_pct) and bounded.
PAD_FIT_F_LO_HZ = 100e6
PAD_FIT_F_HI_HZ = 4e9
PAD_FIT_POINTS = 40
PAD_FIT_MAX_ERR_PCT = 10.0


def fit_pad_admittance(f_hz, y_re, y_im):
    """(g_s, c_f, largest relative error of |Y| over the band, %) of the least-squares
    fit Y(f) = G + j 2 pi f C to the pad's admittance samples (real and imaginary
    parts fitted apart: G the mean of Re Y, C from Im Y through the origin)."""
    f = np.asarray(f_hz, float)
    yr, yi = np.asarray(y_re, float), np.asarray(y_im, float)
    if f.ndim != 1 or len(f) < 3 or f.shape != yr.shape or f.shape != yi.shape:
        raise ModelError("pad fit: need at least three frequencies with Re and Im of Y")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(yr)) and np.all(np.isfinite(yi))):
        raise ModelError("pad fit: non-finite admittance samples")
    w = 2 * math.pi * f
    g = float(np.mean(yr))
    c = float(np.sum(w * yi) / np.sum(w * w))
    fit = g + 1j * w * c
    err = float(np.max(np.abs(fit - (yr + 1j * yi)) / np.abs(yr + 1j * yi))) * 100
    return g, c, err


def ac_deck(header, netlist, vdd):
    """The pad seen from outside: txout at a static level (+3 on pulse p0, code 0),
    a differential ac current into the pads; the termination alone at 1 mA DC (a
    second txout with every input, bias and tail off, so that the drawn
    termination is the one measured once txout is extracted: term is not a cell
    of its own in the netlist then); the bias voltages."""
    s = ["* model characterisation: pad impedance, termination, bias\n",
         "* ---- models and cells (txout from the cell netlist)\n",
         f".include {header}\n.include {netlist}\n",
         f"Vdd vdd 0 {vdd}\nIref 0 iref {IREF_A:g}\n"]
    for q in range(4):
        for nm, v in ((f"m{q}", 1), (f"m{q}b", 0), (f"l{q}", 1), (f"l{q}b", 0)):
            s.append(f"V{nm} {nm}_s 0 {vdd * v}\nR{nm} {nm}_s {nm} {RSRC_OHM:g}\n")
    for k in range(4):
        s.append(f"Vp{k} p{k}_s 0 {vdd if k == 0 else 0}\nRp{k} p{k}_s p{k} {RSRC_OHM:g}\n")
    for i in range(15):
        s.append(f"Vt{i} t{i}_s 0 0\nRt{i} t{i}_s t{i} {RCTL_OHM:g}\n")
    ms = " ".join(f"m{q} m{q}b" for q in range(4))
    ls = " ".join(f"l{q} l{q}b" for q in range(4))
    t = " ".join(f"t{i}" for i in range(15))
    s.append("Xbias iref vbn vbc vbm vdd 0 bias\n"
             f"Xtx {ms} {ls}\n+ p0 p1 p2 p3 {t}\n+ vbn vbc vbm padp padn vdd 0 txout\n"
             "* pads held at their DC level by 50 ohm through 1 H (open at ac)\n"
             f"Lfp padp fpx 1\nRfp fpx vdd {RFAR_OHM:g}\nLfn padn fnx 1\nRfn fnx vdd {RFAR_OHM:g}\n"
             "Iap 0 padp dc 0 ac 1\nIan padn 0 dc 0 ac 1\n"
             "* the termination alone, 1 mA out of each pad: a second output stage with\n"
             "* its streams, pulses, code, biases (so every mux and cell tail) at 0 V\n"
             "Xtx2 " + " ".join(["0"] * 38) + "\n+ tp tn vdd 0 txout\n"
             "Itp tp 0 1m\nItn tn 0 1m\n")
    s.append(f""".control
set num_threads=1
op
let r_term = (v(vdd) - v(tp))/1e-3
echo "r_term_ohm = $&r_term"
let vbn_v = v(vbn)
let vbc_v = v(vbc)
let vbm_v = v(vbm)
echo "vbn_v = $&vbn_v"
echo "vbc_v = $&vbc_v"
echo "vbm_v = $&vbm_v"
ac lin {PAD_FIT_POINTS} {PAD_FIT_F_LO_HZ:g} {PAD_FIT_F_HI_HZ:g}
let zse = (v(padp) - v(padn))/2
let yse = 1/zse
let y_re = real(yse)
let y_im = imag(yse)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata pad_y.txt y_re y_im
quit
.endc
.end
""")
    return "".join(s)


def channel_deck(channel_sp, r_pad, c_pad, tend):
    """Step response of the passive network from the pad current to the far end:
    each pad r_pad to vdd (0 V here: the network is linear) and c_pad, both as
    measured at the pad; the channel with its 200 fF pads; 50 ohm far end."""
    return f"""* model characterisation: channel step response from a differential pad current
.include {channel_sp}
.include {os.path.join(HERE, 'farend.sp')}
* ---- the pad side: measured pad resistance and capacitance (bench equivalent)
Rpp padp 0 {r_pad:.6g}
Rpn padn 0 {r_pad:.6g}
Cpp padp 0 {c_pad:.6g}
Cpn padn 0 {c_pad:.6g}
* ---- source: 1 mA drawn from padn, a 10 ps edge (a pad current step I_n - I_p)
Istep padn 0 pwl(0 0 {T_STEP_S:.4e} 0 {T_STEP_S + 10e-12:.4e} 1m)
* ---- channel and far end
Xch padp padn fp fn 0 channel
Xfe fp fn 0 farend
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1p {tend:.6e} 0 2p
wrdata step.txt v(fp) v(fn) v(padp) v(padn)
* the network's own DC transfer (the step response's final value)
dc Istep 1e-3 1e-3 1e-3
let dc_far = (v(fp) - v(fn))/1e-3
let dc_near = (v(padp) - v(padn))/1e-3
echo "dc_far_ohm = $&dc_far"
echo "dc_near_ohm = $&dc_near"
quit
.endc
.end
"""


def closed_channel_sp(path):
    """Write the closed channel: the project's ladder generator (benches/channel/channel_gen.py)
    with the line CLOSED_FACTOR times as long: delay, loss at 2 GHz and sections
    all scaled, so that the ladder stays as fine a section as the nominal one."""
    saved = (channel_gen.TD_S, channel_gen.NSEC, channel_gen.IL0_DB)
    try:
        channel_gen.TD_S = saved[0] * CLOSED_FACTOR
        channel_gen.NSEC = int(round(saved[1] * CLOSED_FACTOR))
        channel_gen.IL0_DB = saved[2] * CLOSED_FACTOR
        d = channel_gen.design(channel_gen.IL0_DB)
        text = channel_gen.netlist(d)
    finally:
        channel_gen.TD_S, channel_gen.NSEC, channel_gen.IL0_DB = saved
    with open(path, "w") as f:
        f.write(text)
    return saved[2] * CLOSED_FACTOR


# ---- a named channel of the family (benches/channel/channel_gen.py FAMILY) -----------
def family_channel_sp(name, path):
    """Write the family member 'name' of benches/channel/channel_gen.py (FAMILY) to path;
    return its loss target at 2 GHz (dB, the line alone, before any impedance step)."""
    _, text = channel_gen.member(name)
    with open(path, "w") as f:
        f.write(text)
    return channel_gen.member_loss_target_db(name)


def response_tail(s_end, h_last, s_dc, what):
    """(a_ohm, r) of the exponential tail that carries a step response from its last
    kept sample s_end to its DC value s_dc: increments h[k] = a r^(k - N) past the
    kept N, with the last kept increment's slope (h_last) at the joint, so that
    a = h_last and sum of the tail = s_dc - s_end. No tail (0, 0) when the
    remainder is under 0.1 % of s_dc; ModelError when it and the slope disagree in
    sign (a response still swinging at its end)."""
    rem = s_dc - s_end
    if abs(rem) <= 1e-3 * abs(s_dc):
        return 0.0, 0.0
    if h_last == 0 or (rem > 0) != (h_last > 0) or abs(h_last) >= abs(rem):
        raise ModelError(f"channel response {what}: {rem:.4g} ohm short of its DC value "
                         f"{s_dc:.4g} ohm at its end with a last increment of {h_last:.4g} "
                         "ohm: no decaying tail joins the two (lengthen RESP_LEN_S)")
    r = 1.0 - h_last / rem
    return float(h_last), float(r)


def channel_response(p, name, channel_sp, workdir):
    """The step response deck on channel_sp (the pad's measured r_pad_ohm and
    c_pad_f, the channel with its 200 fF pads, the 50 ohm far end) in
    workdir/chan_NAME; writes workdir/response_NAME.txt (RESP_LEN_S of increments on
    the model's step) and sets p['resp_NAME_file'], p['resp_NAME_dc_far_ohm'] (the
    network's DC transfer, from a dc run of the same deck) and the exponential tail
    past the kept increments, p['resp_NAME_tail_far_a_ohm'], ['..._tail_far_r'] and
    likewise _near_ (response_tail(); model/channel_rnm.sv adds it), so that the
    model's far-end level settles at the network's DC value, not at the response's
    value at RESP_LEN_S. Returns the file's path."""
    cd = os.path.join(workdir, "chan_" + name)
    log = spice_run(channel_deck(channel_sp, p["r_pad_ohm"], p["c_pad_f"],
                                 T_STEP_S + RESP_LEN_S + 50e-12), cd)
    f = figures(log)
    for k in ("dc_far_ohm", "dc_near_ohm"):
        if k not in f:
            raise ModelError(f"channel response {name}: {k} missing from the dc run")
    wr = spicedata.read_wrdata(os.path.join(cd, "step.txt"),
                               need=["v(fp)", "v(fn)", "v(padp)", "v(padn)"])
    tt = wr["time"] - (T_STEP_S + 5e-12)          # from the middle of the edge
    n = int(round(RESP_LEN_S / DT_S))
    tk = np.arange(n) * DT_S
    s_far = np.interp(tk, tt, (wr["v(fp)"] - wr["v(fn)"]) / 1e-3, left=0.0)
    s_near = np.interp(tk, tt, (wr["v(padp)"] - wr["v(padn)"]) / 1e-3, left=0.0)
    # the model holds the current for one step: h[0] = s[0], h[k] = s[k] - s[k-1]
    # (ohm), so that the FIR's step response is s itself (its first sample kept: the
    # near end's fast rise, 9 % of its level at the first sample)
    h_far = np.diff(np.concatenate([[0.0], s_far]))
    h_near = np.diff(np.concatenate([[0.0], s_near]))
    path = os.path.join(workdir, f"response_{name}.txt")
    write_response(path, h_far, h_near, name)
    p[f"resp_{name}_file"] = path
    p[f"resp_{name}_dc_far_ohm"] = f["dc_far_ohm"]
    p[f"resp_{name}_end_far_ohm"] = float(s_far[-1])
    for side, s_, h_ in (("far", s_far, h_far), ("near", s_near, h_near)):
        a_, r_ = response_tail(float(s_[-1]), float(h_[-1]), f[f"dc_{side}_ohm"],
                               f"{name} ({side} end)")
        p[f"resp_{name}_tail_{side}_a_ohm"] = a_
        p[f"resp_{name}_tail_{side}_r"] = r_
    return path


def add_channel(p, name, channel_sp, workdir):
    """One more channel response for the params (channel_response(), whose entries
    the model's +channel=NAME reads); returns the response file's path."""
    return channel_response(p, name, channel_sp, workdir)


def train_channel(exe, params_path, workdir, channel, duty_in_pct=50.0):
    """The logic trains on the model on the channel named 'channel' (its params entry
    resp_CHANNEL_file): the model's figures (train_done, train_fail, fail_cause,
    dcc_code, post_code, margin_mv, train_cycles, train_timed_out, ...) and the two
    trace files, unchanged; nothing is replaced by a time-out count here."""
    return run(exe, params_path, "train", workdir, channel=channel, duty_in_pct=duty_in_pct)


CHANNEL_NEED = ("train_done", "train_fail", "fail_cause", "dcc_code", "post_code", "margin_mv",
                "train_cycles", "train_timed_out")


def channel_train_figures(r, channel, workdir):
    """{train_done, train_fail, fail_cause, dcc_code, post_code, margin_mv,
    train_cycles} (integers) of a train run on the channel named 'channel' (its
    figures r, train_channel()'s). Training has ended when the logic set train_done
    or train_fail (its own time-out is train_fail, fail cause 3). Anything else
    raises ModelError, so that no verdict is given for a run that did not train: a
    figure missing from the report, train_done and train_fail both set, or the
    harness's word-clock limit reached with the logic still training."""
    miss = [k for k in CHANNEL_NEED if k not in r]
    if miss:
        raise ModelError(f"training on channel {channel}: the model run printed no "
                         + ", ".join(miss) + f"; log {workdir}/run.log")
    figs = {k: int(r[k]) for k in CHANNEL_NEED if k != "train_timed_out"}
    if figs["train_done"] and figs["train_fail"]:
        raise ModelError(f"training on channel {channel}: both train_done and train_fail set; "
                         f"log {workdir}/run.log")
    if r["train_timed_out"] or not (figs["train_done"] or figs["train_fail"]):
        raise ModelError(f"training on channel {channel}: the model run ended after "
                         f"{figs['train_cycles']} word clocks with the logic still training (no "
                         f"train_done, no train_fail): no verdict; log {workdir}/run.log")
    return figs


# ---- measurements of the characterisation ---------------------------------------
def rise_2080(t, v, lo, hi, t_from):
    """(20-80 % rise time, 50 % crossing time) of v from lo to hi, first crossings
    after t_from; ModelError when a crossing is missing."""
    a, b = lo + 0.2 * (hi - lo), lo + 0.8 * (hi - lo)
    sel = t >= t_from
    ts, vs = t[sel], v[sel]

    def cross(x):
        i = np.nonzero(vs >= x)[0]
        if len(i) == 0 or i[0] == 0:
            raise ModelError("rise_2080: the signal does not cross its 20/80 % points")
        j = i[0]
        return ts[j - 1] + (x - vs[j - 1]) * (ts[j] - ts[j - 1]) / (vs[j] - vs[j - 1])
    return cross(b) - cross(a), cross(lo + 0.5 * (hi - lo))


def window_mean(t, v, t1, t2):
    sel = (t >= t1) & (t <= t2)
    if np.count_nonzero(sel) < 3:
        raise ModelError(f"window {t1:.3e}..{t2:.3e} s holds no samples")
    return float(np.mean(v[sel]))


def fit_levels(i_lv):
    """Main-cell currents from the four level currents I(L), L = -3, -1, +1, +3
    (differential pad current I_n - I_p at DC). Model: I = i0 + s_m i_m + s_l i_l +
    s_m s_l i_x, with s = +-1 the MSB and LSB drives (binary: -3 = (-,-), -1 = (-,+),
    +1 = (+,-), +3 = (+,+)); four equations, four unknowns, solved exactly. i_x is
    the interaction of the two main cells on one pad (both into one pad at +-3);
    i_0 and i_x are applied at the pad node (term_rnm), i_m and i_l by the cells."""
    s = np.array([[1, -1, -1, 1], [1, -1, 1, -1], [1, 1, -1, -1], [1, 1, 1, 1]], float)
    return np.linalg.solve(s, np.asarray(i_lv, float))


def edge_2080(t, v, t_edge, rising):
    """(20-80 % edge time, 50 % crossing time, settled value before, after) of the
    edge of v that starts at t_edge: settled values over the 2 UI before t_edge and
    over 4 .. 6 UI after it; a falling edge is measured on -v."""
    lo = window_mean(t, v, t_edge - 2 * UI_S, t_edge)
    hi = window_mean(t, v, t_edge + 4 * UI_S, t_edge + 6 * UI_S)
    if rising:
        tr, t50 = rise_2080(t, v, lo, hi, t_edge - UI_S)
    else:
        tr, t50 = rise_2080(t, -v, -lo, -hi, t_edge - UI_S)
    return tr, t50, lo, hi


def dip_ratio(v):
    """The handover dip of a held level: the smallest |v| over its mean (the sign
    of the held level taken out)."""
    v = np.asarray(v, float)
    sgn = 1.0 if np.mean(v) >= 0 else -1.0
    return float(np.min(sgn * v) / np.mean(sgn * v))


# Each mux's rising and falling full-scale edges in the level runs (level_symbols():
# -3, -1, +1, +3, -3, +3, HOLD_UI each): symbol index of the edge. The main muxes
# carry the symbol, the post muxes the previous symbol inverted (one UI later).
MUX_EDGES = {"m": (5 * HOLD_UI, 4 * HOLD_UI), "l": (5 * HOLD_UI, 4 * HOLD_UI),
             "pm": (4 * HOLD_UI + 1, 5 * HOLD_UI + 1), "pl": (4 * HOLD_UI + 1, 5 * HOLD_UI + 1)}


def characterise(header, netlist, vdd, workdir, closed=True):
    """Run the block simulations of the model at one corner; return the params."""
    os.makedirs(workdir, exist_ok=True)
    p = {"vdd_v": vdd, "ui_s": UI_S, "dt_s": DT_S}
    # 1. pad impedance over the band, termination, biases
    acd = os.path.join(workdir, "ac")
    log = spice_run(ac_deck(header, netlist, vdd), acd)
    f = figures(log)
    for k in ("r_term_ohm", "vbn_v", "vbc_v", "vbm_v"):
        if k not in f:
            raise ModelError(f"characterisation: {k} missing from the ac run")
    ya = spicedata.read_wrdata(os.path.join(acd, "pad_y.txt"), need=["y_re", "y_im"])
    g_pad, c_pad, err = fit_pad_admittance(ya["frequency"], ya["y_re"], ya["y_im"])
    if not (20 < f["r_term_ohm"] < 100 and g_pad > 0 and 10e-15 < c_pad < 2e-12):
        raise ModelError(f"characterisation: pad figures out of range: {f}, g {g_pad:.4g} S, "
                         f"c {c_pad:.4g} F")
    if err > PAD_FIT_MAX_ERR_PCT:
        raise ModelError(f"characterisation: the pad's G + jwC fit misses its ac run by "
                         f"{err:.1f} % over {PAD_FIT_F_LO_HZ:g} .. {PAD_FIT_F_HI_HZ:g} Hz")
    p["r_term_ohm"] = f["r_term_ohm"]
    p["r_pad_ohm"] = 1.0 / g_pad                   # termination || cell output resistance
    p["r_cell_out_ohm"] = 1.0 / max(g_pad - 1.0 / f["r_term_ohm"], 1e-9)
    p["c_pad_f"] = c_pad                           # cells, termination, wire (no 200 fF pad)
    p["pad_fit_err_pct"] = err
    for k in ("vbn_v", "vbc_v", "vbm_v"):
        p[k] = f[k]
    # 2. the pulse generator's Df - Dp on its lane load
    pg = figures(spice_run(pulsegen_deck(header, netlist, vdd), os.path.join(workdir, "pulsegen")))
    miss = [k for k in (f"pg_{x}{k}_s" for x in ("dp", "df", "tr", "tf") for k in range(4))
            if k not in pg]
    if miss:
        raise ModelError("characterisation: the pulse generator run printed no " + ", ".join(miss))
    dp = [pg[f"pg_dp{k}_s"] for k in range(4)]
    df = [pg[f"pg_df{k}_s"] for k in range(4)]
    if not all(20e-12 < x < 600e-12 for x in dp + df):
        raise ModelError(f"characterisation: pulse generator delays out of range: Dp {dp}, Df {df}")
    p["pulse_dp_s"] = float(np.mean(dp))
    p["pulse_df_s"] = float(np.mean(df))
    p["pulse_df_dp_s"] = p["pulse_df_s"] - p["pulse_dp_s"]
    edges = [pg[f"pg_{x}{k}_s"] for x in ("tr", "tf") for k in range(4)]
    if not all(5e-12 < x < 200e-12 for x in edges):
        raise ModelError(f"characterisation: pulse generator edges out of range: {edges}")
    p["pulse_rise_2080_s"] = float(np.mean(edges[:4]))
    p["pulse_fall_2080_s"] = float(np.mean(edges[4:]))
    # 3. the output stage in transient
    deck, t_ramp, ncode = tran_deck(header, netlist, vdd)
    td = os.path.join(workdir, "tran")
    spice_run("".join(deck), td)
    need = ["v(padp)", "v(padn)"] + [f"v(xtx.{MUX_NODES[x]}_{s_})" for x in MUXES
                                     for s_ in ("p", "n")]
    w = spicedata.read_wrdata(os.path.join(td, "tran.txt"), need=need)
    t = w["time"]
    vp = w["v(padp)"] - w["v(padn)"]
    vmux = {x: w[f"v(xtx.{MUX_NODES[x]}_p)"] - w[f"v(xtx.{MUX_NODES[x]}_n)"] for x in MUXES}
    vm = vmux["m"]
    lv, istep = level_symbols()
    t_step = T_BASE_S + (istep + 1) * UI_S        # nominal start of the +3 symbol
    # the pad's delay from the pulse: zero crossing of the full-scale step
    sel = t > t_step - UI_S
    iz = np.nonzero((vp[sel][:-1] < 0) & (vp[sel][1:] >= 0))[0]
    if len(iz) == 0:
        raise ModelError("characterisation: the full-scale step never crosses zero")
    t_zero = t[sel][iz[0]]
    delay = t_zero - t_step
    r_dc = 1.0 / (1.0 / p["r_pad_ohm"] + 1.0 / RFAR_OHM)
    p["r_dc_char_ohm"] = r_dc
    v_lv = []
    for r in range(4):
        t_end = T_BASE_S + (r * HOLD_UI + HOLD_UI + 1) * UI_S + delay
        v_lv.append(window_mean(t, vp, t_end - 2 * UI_S, t_end))
    for r, L in enumerate((0, 1, 2, 3)):
        p[f"v_level_char_v_{L}"] = v_lv[r]
    i_lv = [v / r_dc for v in v_lv]
    for r in range(4):
        p[f"i_level_a_{r}"] = i_lv[r]
    i0, im, il, ix = fit_levels(i_lv)
    p["i_offset_a"], p["i_msb_a"], p["i_lsb_a"], p["i_cross_a"] = i0, im, il, ix
    e = [v_lv[1] - v_lv[0], v_lv[2] - v_lv[1], v_lv[3] - v_lv[2]]
    p["rlm_char"] = 3 * min(e) / (v_lv[3] - v_lv[0])
    # the full-scale step at the pad
    v_lo = window_mean(t, vp, t_step - 2 * UI_S + delay, t_step + delay)
    v_hi = window_mean(t, vp, t_step + 4 * UI_S + delay, t_step + 6 * UI_S + delay)
    tr_pad, _ = rise_2080(t, vp, v_lo, v_hi, t_step - UI_S)
    p["t_pad_rise_2080_s"] = tr_pad
    p["t_pad_delay_s"] = delay
    # each mux's own rising and falling edge, swing and handover dip (its own load)
    t_h = T_BASE_S + (3 * HOLD_UI + 4) * UI_S      # +3 held: the last 8 UI of its run
    held = (t >= t_h) & (t <= t_h + 8 * UI_S)
    for x in MUXES:
        i_r, i_f = MUX_EDGES[x]
        tr, t50, lo, hi = edge_2080(t, vmux[x], T_BASE_S + (i_r + 1) * UI_S, True)
        tf, _, hi_f, lo_f = edge_2080(t, vmux[x], T_BASE_S + (i_f + 1) * UI_S, False)
        p[f"mux_{x}_rise_2080_s"] = tr
        p[f"mux_{x}_fall_2080_s"] = tf
        p[f"mux_{x}_vswing_v"] = (hi - lo + hi_f - lo_f) / 4     # differential peak
        p[f"mux_{x}_delay_s"] = t50 - (T_BASE_S + (i_r + 1) * UI_S)
        p[f"mux_{x}_dip_ratio"] = dip_ratio(vmux[x][held])
    p["t_mux_delay_s"] = p["mux_m_delay_s"]
    # the post code ramp: level +3 held, post cell on -3 (its whole current into padp)
    v_code = []
    for c in range(ncode):
        t2 = t_ramp + (c + 1) * CODE_HOLD_S
        v_code.append(window_mean(t, vp, t2 - 0.5e-9, t2))
    for c in range(ncode):
        p[f"i_post_dc_a_{c}"] = (v_code[0] - v_code[c]) / r_dc
    if not all(p[f"i_post_dc_a_{c}"] < p[f"i_post_dc_a_{c+1}"] for c in range(ncode - 1)):
        raise ModelError("characterisation: post-tap current not monotonic in the code: "
                         + ", ".join(f"{p[f'i_post_dc_a_{c}']:.3e}" for c in range(ncode)))
    # the post cell in transient: segment B (code 15) less segment A (code 0), the
    # same PRBS7; what the post cell draws as it is used (fitted in shape_params())
    _, marks = tran_layout()
    t_a = T_BASE_S + marks["seg_a"] * UI_S
    t_b = T_BASE_S + marks["seg_b"] * UI_S
    n_seg = PRBS_SEG_UI * int(round(UI_S / DT_S))
    # from the time segment A's first symbol is sent (its pulse, one UI after its
    # stream changes), as post_shapes() lays the model's segment out
    tk = t_a + UI_S + np.arange(n_seg) * DT_S
    post_wave = np.interp(tk + (t_b - t_a), t, vp) - np.interp(tk, t, vp)
    p["_post_wave_v"] = post_wave                  # on the model's step from t_a; not written
    # the main cells: from the first level run's first symbol to segment A's end
    # (held levels and PRBS7, code 0), on the model's step
    n_main = (marks["seg_a"] + PRBS_SEG_UI) * int(round(UI_S / DT_S))
    p["_main_wave_v"] = np.interp(T_BASE_S + UI_S + np.arange(n_main) * DT_S, t, vp)
    for k, (lo, hi) in {"i_msb_a": (4e-3, 12e-3), "i_lsb_a": (2e-3, 6e-3),
                        "mux_m_vswing_v": (0.1, 1.0), "mux_l_vswing_v": (0.1, 1.0),
                        "mux_pm_vswing_v": (0.1, 1.0), "mux_pl_vswing_v": (0.1, 1.0),
                        "mux_m_rise_2080_s": (5e-12, 300e-12),
                        "mux_m_fall_2080_s": (5e-12, 300e-12),
                        "i_post_dc_a_15": (2e-3, 6e-3)}.items():
        if not lo < p[k] < hi:
            raise ModelError(f"characterisation: {k} = {p[k]:.4g} outside {lo:g}..{hi:g}")
    # 3. the channel responses, nominal and closed
    chans = {"nominal": os.path.join(HERE, "channel", "channel.sp")}
    if closed:
        cp = os.path.join(workdir, "closed_channel.sp")
        p["closed_loss_db"] = closed_channel_sp(cp)
        chans["closed"] = cp
    for name, sp in chans.items():
        channel_response(p, name, sp, workdir)
    p["resp_len"] = int(round(RESP_LEN_S / DT_S))
    return p


def write_response(path, h_far, h_near, name):
    """The channel's response file: GENERATED by characterise() from an ngspice
    step response of the channel with the pad's resistance and capacitance."""
    with open(path, "w") as f:
        f.write("# GENERATED by benches/model.py (characterise: an ngspice step response of "
                "the channel with the pad's R and C); do not edit\n")
        f.write(f"# channel response '{name}': pad current step response increments,\n"
                f"# one line a model step of {DT_S:g} s: k h_far_ohm h_near_ohm\n"
                f"# (far-end and near-end differential voltage per ampere of I_n - I_p)\n")
        for k, (a, b) in enumerate(zip(h_far, h_near)):
            f.write(f"{k} {a:.9e} {b:.9e}\n")


def read_response(path):
    """(h_far, h_near) of a response file; raises ModelError on a garbled one."""
    rows = []
    try:
        with open(path) as f:
            for i, l in enumerate(f, 1):
                if not l.strip() or l.startswith("#"):
                    continue
                parts = l.split()
                if len(parts) != 3 or int(parts[0]) != len(rows):
                    raise ModelError(f"{path}:{i}: garbled response line")
                vals = [float(x) for x in parts[1:]]
                if not all(math.isfinite(x) for x in vals):
                    raise ModelError(f"{path}:{i}: non-finite value")
                rows.append(vals)
    except (OSError, ValueError) as e:
        raise ModelError(f"cannot read response {path}: {e}") from e
    if len(rows) < 10:
        raise ModelError(f"{path}: too few response samples")
    a = np.array(rows)
    return a[:, 0], a[:, 1]


# ---- the params file --------------------------------------------------------------
def write_params(p, path, first_line=None):
    with open(path, "w") as f:
        if first_line:
            f.write(f"# {first_line}\n")
        f.write("# Adsteer real-number model parameters: name value, SI units, unit in the name\n")
        for k in sorted(p):
            if k.startswith("_"):
                continue                      # a characterisation's own array, not a param
            v = p[k]
            if isinstance(v, str):
                f.write(f"{k} {v}\n")
            elif isinstance(v, (int, np.integer)) and not isinstance(v, bool):
                f.write(f"{k} {int(v)}\n")
            else:
                if not math.isfinite(float(v)):
                    raise ModelError(f"params: {k} is not finite")
                f.write(f"{k} {float(v):.9e}\n")


def read_params(path):
    """The params dict of a params file; ModelError on a garbled line."""
    out = {}
    try:
        with open(path) as f:
            for i, l in enumerate(f, 1):
                s = l.strip()
                if not s or s.startswith("#"):
                    continue
                parts = s.split()
                if len(parts) != 2:
                    raise ModelError(f"{path}:{i}: expected 'name value'")
                k, v = parts
                if k.endswith("_file"):
                    out[k] = v
                    continue
                try:
                    x = float(v)
                except ValueError:
                    raise ModelError(f"{path}:{i}: not a number: {v!r}") from None
                if not math.isfinite(x):
                    raise ModelError(f"{path}:{i}: non-finite value")
                out[k] = x
    except OSError as e:
        raise ModelError(f"cannot read params {path}: {e}") from e
    return out


# ---- clock path parameters (benches/clockpath.py) ---------------------------------
# Placeholders of the right form, used only when the clock-path bench is not run
# (--no-clockpath, or the unit tests): a linear DCC table of 0.49 % a code about
# code 16 (the spread of the dcc block bench at tt, notes/clk-dcc-range-ff.md), a
# detector offset of 0.05 % of duty (a comparator always has one; the model's duty
# moves on a 0.1 % grid, the 1 ps edge grid over 1 ns, so 0.05 % never ties with it:
# notes/model-dutydet.md), a 60 ns detector time constant. The params file says
# which (clockpath_placeholder 1).
PLACEHOLDER_SHIFT_PCT_PER_CODE = 0.49
PLACEHOLDER_DET_TAU_S = 60e-9
PLACEHOLDER_DET_OFFSET_PCT = 0.05


def clock_params(header, netlist, vdd, duty_in_pct, workdir, run_clockpath=True):
    """dcc_shift_pct_<c>, dutydet_offset_pct, dutydet_tau_s, dutydet_polarity for the params file."""
    out = {}
    if run_clockpath:
        import clockpath
        try:
            r = clockpath.characterise(header, netlist, vdd, duty_in_pct, workdir)
        except Exception as e:       # its own MeasureError, SpiceError, ValueError ...
            raise ModelError(f"clock path (benches/clockpath.py) failed: {type(e).__name__}: "
                             f"{e}") from e
        shift = r["dcc_shift_pct"]
        if len(shift) != 32:
            raise ModelError("clock path: the DCC shift table has not 32 codes")
        out["dutydet_offset_pct"] = float(r["det_offset_pct"])
        out["dutydet_tau_s"] = float(r["det_tau_ns"]) * 1e-9
        out["dutydet_polarity"] = int(r["det_polarity"])
        out["clockpath_placeholder"] = 0
        # the detector run's own figures, for the benches' comment lines (a key
        # with a leading underscore: write_params() leaves it out of the file)
        out["_det"] = {k: r[k] for k in ("det_rc_ns", "det_tau_ratio", "det_fit_rms_mv",
                                         "det_fit_rms_rel")}
    else:
        shift = [(c - 16) * PLACEHOLDER_SHIFT_PCT_PER_CODE for c in range(32)]
        out["dutydet_offset_pct"] = PLACEHOLDER_DET_OFFSET_PCT
        out["dutydet_tau_s"] = PLACEHOLDER_DET_TAU_S
        out["dutydet_polarity"] = 1
        out["clockpath_placeholder"] = 1
    for c in range(32):
        out[f"dcc_shift_pct_{c}"] = float(shift[c])
    # each copy's own table (phase k0, k90, k180, k270): the detector reads k0 and
    # k180 only, so a mismatch sample's copies must differ in the model too
    for ph in range(4):
        if run_clockpath:
            cs = r["codes"]
            tab = clockpath.interpolate_table(
                cs, [r["duty_pct"][c][ph] - duty_in_pct for c in cs])
        else:
            tab = shift
        for c in range(32):
            out[f"dcc_shift_pct_k{ph}_{c}"] = float(tab[c])
    out["duty_in_pct"] = duty_in_pct
    return out


# ---- fits of the mux and cell shapes (the same equations as the SV models) ----------
def mux_wave(tau_rise_s, tau_fall_s, tail_exp, signs, vswing, edge_s=EDGE_S, dt=DT_S):
    """cmlmux4_rnm's differential output for one sign a UI (pulse k = symbol k mod
    4; the bench's abutting pulses of the characterisation), on the model's step:
    the equations of model/cmlmux4_rnm.sv (the switches' drives g = w^tail_exp
    shared out of one source, never more than its whole current; the rising lag
    tau_rise_s, the falling one tau_fall_s)."""
    n_ui = int(round(UI_S / dt))
    a_r = 1.0 - math.exp(-dt / tau_rise_s)
    a_f = 1.0 - math.exp(-dt / tau_fall_s)
    v, out = 0.0, np.empty(len(signs) * n_ui)
    for n in range(len(out)):
        g_sum = gs_sum = 0.0
        t = n * dt
        for j in (n // n_ui - 1, n // n_ui):
            if j < 0:
                continue
            # the pulse of symbol j: on from j UI, off from (j + 1) UI
            on = min(max((t - j * UI_S) / edge_s, 0.0), 1.0)
            off = min(max((t - (j + 1) * UI_S) / edge_s, 0.0), 1.0)
            w = on - off
            if w > 0:
                g = w ** tail_exp
                g_sum += g
                gs_sum += g * signs[j]
        targ = vswing * gs_sum / max(g_sum, 1.0)
        v += (targ - v) * (a_r if targ > v else a_f)
        out[n] = v
    return np.arange(len(out)) * dt, out


EDGE_SIGNS = [-1] * 8 + [1] * 16 + [-1] * 16     # a rising and a falling full-scale edge


def mux_shape(tau_rise_s, tau_fall_s, tail_exp, vswing):
    """(20-80 % rise, 20-80 % fall, handover dip ratio) of mux_wave() on EDGE_SIGNS,
    measured as characterise() measures the transistor mux."""
    t, v = mux_wave(tau_rise_s, tau_fall_s, tail_exp, EDGE_SIGNS, vswing)
    tr, _, _, _ = edge_2080(t, v, 8 * UI_S, True)
    tf, _, _, _ = edge_2080(t, v, 24 * UI_S, False)
    held = (t >= 14 * UI_S) & (t < 22 * UI_S)
    return tr, tf, dip_ratio(v[held])


# The fit grids. A best value on a grid's first or last point is a failed fit: the
# transistor mux lies outside what the grid can reach (ModelError).
TAU_GRID_S = np.geomspace(4e-12, 400e-12, 81)
TAIL_EXP_GRID = np.linspace(0.6, 12.0, 58)
FIT_ROUNDS = 4


REFINE_POINTS = 21        # points of the refinement between a best point's neighbours


def _grid_best(grid, cost, what):
    """The grid point of least cost, then refined on REFINE_POINTS points between its
    two neighbours; ModelError when the grid's best is its first or last point."""
    def costs_of(xs):
        out = []
        for x in xs:
            try:
                out.append(cost(x))
            except ModelError:
                out.append(math.inf)        # a shape whose dip hides an edge
        return out
    costs = costs_of(grid)
    i = int(np.argmin(costs))
    if not math.isfinite(costs[i]):
        raise ModelError(f"fit of {what}: no point of the grid gives a measurable shape")
    if i == 0 or i == len(grid) - 1:
        raise ModelError(f"fit of {what}: the best value {grid[i]:.4g} is at its grid's edge "
                         f"({grid[0]:.4g} .. {grid[-1]:.4g}): the transistor figure lies "
                         "outside what the grid reaches")
    fine = np.linspace(grid[i - 1], grid[i + 1], REFINE_POINTS)
    return float(fine[int(np.argmin(costs_of(fine)))])


def fit_mux(t_rise_s, t_fall_s, dip_ratio_, vswing, what="mux"):
    """(tau_rise_s, tau_fall_s, tail_exp, fitted rise, fall, dip) whose model edges
    and handover dip match the transistor mux's: a fixed number of rounds, each a
    grid search of one parameter with the others held, on the sum of the squared
    relative errors of the rise, the fall and the dip. A best value on a grid's
    edge raises ModelError."""
    for x, nm in ((t_rise_s, "rise"), (t_fall_s, "fall"), (dip_ratio_, "dip")):
        if not (isinstance(x, (int, float, np.floating)) and math.isfinite(x) and x > 0):
            raise ModelError(f"fit of {what}: the transistor {nm} {x!r} is not a positive number")
    def cost(tau_r, tau_f, a):
        tr, tf, dip = mux_shape(tau_r, tau_f, a, vswing)
        return (((tr - t_rise_s) / t_rise_s) ** 2 + ((tf - t_fall_s) / t_fall_s) ** 2
                + ((dip - dip_ratio_) / dip_ratio_) ** 2)
    taus = [t_rise_s / 1.6, t_fall_s / 1.6]          # a start near the answer
    a = 2.0
    for _ in range(FIT_ROUNDS):
        a = _grid_best(TAIL_EXP_GRID, lambda x: cost(taus[0], taus[1], x),
                       f"{what} tail exponent")
        taus[0] = _grid_best(TAU_GRID_S, lambda x: cost(x, taus[1], a), f"{what} rising lag")
        taus[1] = _grid_best(TAU_GRID_S, lambda x: cost(taus[0], x, a), f"{what} falling lag")
    tr, tf, dip = mux_shape(taus[0], taus[1], a, vswing)
    return taus[0], taus[1], a, tr, tf, dip


def steer(v, vk, vswing):
    """icell_rnm's steering, 2 f - 1: tanh(v / vk) / tanh(vswing / vk), clipped."""
    return np.clip(np.tanh(np.asarray(v) / vk) / math.tanh(vswing / vk), -1.0, 1.0)


def one_pole(x, tau_s, dt=DT_S):
    """x through a one-pole low-pass of time constant tau_s on the step dt, from x[0]."""
    alpha = 1.0 - math.exp(-dt / tau_s)
    y, out = x[0], np.empty(len(x))
    for i, xi in enumerate(x):
        y += (xi - y) * alpha
        out[i] = y
    return out


def _mux_of(sh, x, signs):
    return mux_wave(sh[f"mux_{x}_tau_rise_s"], sh[f"mux_{x}_tau_fall_s"], sh[f"mux_{x}_tail_exp"],
                    signs, sh[f"mux_{x}_vswing_v"])


def pad_rise(vk, p, sh, tau_pad_s):
    """20-80 % rise of the model's pad for the full-scale step into the
    characterisation's pad load (r_dc || 50 ohm and its capacitance: one pole): the
    two MSB cells and the LSB cell, each on its own mux (sh: the muxes' fits). A
    record beside the transistor pad's t_pad_rise_2080_s (pad_fit_rise_2080_s); vk
    itself comes from the transient fit (fit_main())."""
    signs = [-1] * 8 + [1] * 16
    t, vmm = _mux_of(sh, "m", signs)
    _, vml = _mux_of(sh, "l", signs)
    x = (p["i_msb_a"] * steer(vmm, vk, sh["mux_m_vswing_v"])
         + p["i_lsb_a"] * steer(vml, vk, sh["mux_l_vswing_v"])) / (p["i_msb_a"] + p["i_lsb_a"])
    out = one_pole(x, tau_pad_s)
    lo = float(np.mean(out[(t >= 2 * UI_S) & (t < 8 * UI_S)]))
    hi = float(np.mean(out[(t >= 14 * UI_S) & (t < 22 * UI_S)]))
    tr, _ = rise_2080(t, out, lo, hi, 8 * UI_S - 2 * DT_S)
    return tr


def post_shapes(p, sh, vk, tau_pad_s):
    """The model's post-cell currents over the transient post-tap segment with its
    lead-in (the post muxes carry the previous symbol inverted), through the pad's
    pole, as voltages at the pad per ampere of each sub-cell (x r_dc): (u_msb,
    u_lsb), each r_dc x steer(mux output); vk is the post cell's own steering."""
    lv = [3] * PRBS_LEAD_UI + prbs_segment()
    drv = [pam4.drives(pam4.level_bits(L)) for L in lv]
    # the post muxes during symbol j carry symbol j-1 inverted: -1 for a drive of 1
    sg_m = [-(2 * drv[max(j - 1, 0)][0] - 1) for j in range(len(lv))]
    sg_l = [-(2 * drv[max(j - 1, 0)][1] - 1) for j in range(len(lv))]
    _, vm = _mux_of(sh, "pm", sg_m)
    _, vl = _mux_of(sh, "pl", sg_l)
    r_dc = p["r_dc_char_ohm"]
    return [r_dc * one_pole(steer(vm, vk, sh["mux_pm_vswing_v"]), tau_pad_s),
            r_dc * one_pole(steer(vl, vk, sh["mux_pl_vswing_v"]), tau_pad_s)]


def main_levels():
    """The symbols of the main cells' transient fit: the level runs, the lead-in
    and segment A (tran_layout())."""
    lv, marks = tran_layout()
    return lv[: marks["seg_a"] + PRBS_SEG_UI]


MAIN_SKIP_UI = 4          # symbols at the start of the main fit left out (the model's
                          # mux starts from 0 V)


def main_shapes(p, sh, vk, tau_pad_s):
    """The model's main-cell steering over main_levels(), through the pad's pole,
    as voltages at the pad per ampere (x r_dc): (u_msb, u_lsb, u_cross, u_one) for
    the main MSB cells, the LSB cell, term_rnm's cross term (s_m s_l) and its
    offset, the four terms of the levels' model (fit_levels()); vk is the main
    cells' steering."""
    drv = [pam4.drives(pam4.level_bits(L)) for L in main_levels()]
    _, vm = _mux_of(sh, "m", [2 * d[0] - 1 for d in drv])
    _, vl = _mux_of(sh, "l", [2 * d[1] - 1 for d in drv])
    sm = steer(vm, vk, sh["mux_m_vswing_v"])
    sl = steer(vl, vk, sh["mux_l_vswing_v"])
    return [p["r_dc_char_ohm"] * one_pole(x, tau_pad_s)
            for x in (sm, sl, sm * sl, np.ones_like(sm))]


def droop(u, k, tau_s, dt=DT_S):
    """term_rnm's droop of the cells' current: u - k x (u through a one-pole lag of
    tau_s from 0), so that a held current settles at (1 - k) of its first value."""
    u = np.asarray(u, float)
    if k == 0:
        return u
    alpha = 1.0 - math.exp(-dt / tau_s)
    lp, out = 0.0, np.empty(len(u))
    for i, x in enumerate(u):
        lp += (x - lp) * alpha
        out[i] = x - k * lp
    return out


SHIFT_STEPS = range(-10, 21)         # delays of the model's shapes tried (x 10 ps)
VK_GRID_V = np.geomspace(0.02, 1.0, 41)


def shifted(u, k):
    """u delayed by k samples (k < 0: advanced), its end values held."""
    u = np.asarray(u)
    if k >= 0:
        return np.concatenate([np.full(k, u[0]), u])[: len(u)]
    return np.concatenate([u[-k:], np.full(-k, u[-1])])


def _lstsq(cols, w, n0, n_skip, k):
    """(coefficients, rms residual / rms wave) of w on the columns delayed by k
    samples, from sample n0 + n_skip of the columns and n_skip of w."""
    c = [shifted(u, k)[n0:] for u in cols]
    n = min(len(c[0]), len(w))
    A = np.stack([x[n_skip:n] for x in c], axis=1)
    y = w[n_skip:n]
    coef, *_ = np.linalg.lstsq(A, y, rcond=None)
    return coef, float(np.sqrt(np.mean((A @ coef - y) ** 2)) / np.sqrt(np.mean(y ** 2)))


def _check_edge(grid, i, what, name, unit):
    if i in (0, len(grid) - 1):
        raise ModelError(f"fit of {what}: the best {name} {grid[i]:.4g} {unit} is at its grid's "
                         f"edge ({grid[0]:.4g} .. {grid[-1]:.4g} {unit})")


def fit_transient(shapes, wave, what, lead_ui=PRBS_LEAD_UI, skip_ui=PRBS_SKIP_UI,
                  droop_kt=None):
    """Least squares of a transient pad wave on the model's shapes over the vk grid
    (VK_GRID_V) and the delay grid (SHIFT_STEPS): shapes(vk) gives the model's
    shapes with their lead-in (lead_ui symbols); the wave starts where the lead-in
    ends, on the model's step; its first skip_ui symbols are left out. droop_kt =
    (k, tau_s) puts droop() on every shape. Returns (coefficients, vk, delay_s,
    rms residual / rms wave); a best vk or delay on its grid's edge, or a missing or
    garbled wave, raises ModelError."""
    w = np.asarray(wave, float)
    n_ui = int(round(UI_S / DT_S))
    n0, n_skip = lead_ui * n_ui, skip_ui * n_ui
    if w.ndim != 1 or len(w) <= 2 * n_skip or not np.all(np.isfinite(w)):
        raise ModelError(f"fit of {what}: the transient wave is missing or garbled")
    best, res_vk = None, []
    for vk in VK_GRID_V:
        us = shapes(float(vk))
        if droop_kt is not None:
            us = [droop(u, *droop_kt) for u in us]
        best_vk = None
        for k in SHIFT_STEPS:
            coef, res = _lstsq(us, w, n0, n_skip, k)
            if best_vk is None or res < best_vk[3]:
                best_vk = (coef, float(vk), k, res)
        res_vk.append(best_vk[3])
        if best is None or best_vk[3] < best[3]:
            best = best_vk
    _check_edge(VK_GRID_V, int(np.argmin(res_vk)), what, "steering vk", "V")
    if best[2] in (SHIFT_STEPS[0], SHIFT_STEPS[-1]):
        raise ModelError(f"fit of {what}: the best delay {best[2] * DT_S:.3g} s is at its grid's "
                         "edge")
    return [float(c) for c in best[0]], best[1], best[2] * DT_S, best[3]


# The cells' droop: a held current settles at (1 - k) of the current the cells give
# as they switch, with the lag tau (term_rnm). Grids of its fit (fit_droop()).
DROOP_K_GRID = np.linspace(-0.1, 0.3, 41)
DROOP_TAU_GRID_S = np.geomspace(0.1e-9, 30e-9, 31)


def fit_droop(shapes_vk, wave, vk, delay_s, what):
    """(k, tau_s, rms residual / rms wave) of the droop (droop()) that fits the main
    cells' wave (held levels and PRBS7) best with the steering vk and delay of the
    fit without it; a best value on either grid's edge raises ModelError (with a
    best k of 0 the time constant means nothing and the grid's middle is returned)."""
    w = np.asarray(wave, float)
    n_ui = int(round(UI_S / DT_S))
    k_sh = int(round(delay_s / DT_S))
    us = shapes_vk
    res = np.empty((len(DROOP_K_GRID), len(DROOP_TAU_GRID_S)))
    for j, tau in enumerate(DROOP_TAU_GRID_S):
        # droop(u, k, tau) = u - k x lag(u): the lag once a time constant
        lags = [u - droop(u, 1.0, tau) for u in us]
        for i, kk in enumerate(DROOP_K_GRID):
            _, res[i, j] = _lstsq([u - kk * g for u, g in zip(us, lags)], w, 0,
                                  MAIN_SKIP_UI * n_ui, k_sh)
    i, j = np.unravel_index(int(np.argmin(res)), res.shape)
    _check_edge(DROOP_K_GRID, i, what, "droop", "")
    if abs(DROOP_K_GRID[i]) < 1e-12:
        # no droop: every time constant fits alike; the grid's middle stands for none
        j = len(DROOP_TAU_GRID_S) // 2
    else:
        _check_edge(DROOP_TAU_GRID_S, j, what, "droop time constant", "s")
    return float(DROOP_K_GRID[i]), float(DROOP_TAU_GRID_S[j]), float(res[i, j])


def fit_post(p, sh, tau_pad_s, post_wave, droop_kt=None):
    """(i_msb_a, i_lsb_a, vk_v, delay_s, residual) of the post cell's two sub-cells at
    code 15 as it is used: the transient post wave (segment B less segment A) on the
    model's post-cell shapes (fit_transient(), with the cells' droop droop_kt). The
    sign convention is the DC table's (a post cell carrying -3 lowers padp - padn
    by i r_dc)."""
    (i_m, i_l), vk, d_s, res = fit_transient(lambda vk: post_shapes(p, sh, vk, tau_pad_s),
                                             post_wave, "the post cell", droop_kt=droop_kt)
    if not (i_m > 0 and i_l > 0):
        raise ModelError(f"fit of the post cell: sub-cell currents {i_m:.3g}, {i_l:.3g} A are not "
                         "both positive")
    return i_m, i_l, vk, d_s, res


def fit_main(p, sh, tau_pad_s, wave):
    """(i_offset_a, i_msb_a, i_lsb_a, i_cross_a, vk_v, delay_s, droop_k, droop_tau_s,
    residual): the four terms of the levels' model, the main cells' steering and
    the cells' droop fitted, as the cells are used, to the pad wave of the level
    runs and the PRBS7 segment A (code 0): first without droop (fit_transient() on
    main_shapes()), then the droop at that vk and delay (fit_droop()), then the
    vk, delay and currents again with it. The DC level fit (fit_levels()) is the
    same model on the held levels alone."""
    shapes = lambda vk: main_shapes(p, sh, vk, tau_pad_s)  # noqa: E731
    _, vk, d_s, _ = fit_transient(shapes, wave, "the main cells", 0, MAIN_SKIP_UI)
    k, tau, _ = fit_droop(shapes(vk), wave, vk, d_s, "the main cells' droop")
    (im, il, ix, i0), vk, d_s, res = fit_transient(shapes, wave, "the main cells", 0,
                                                   MAIN_SKIP_UI, droop_kt=(k, tau))
    if not (im > 0 and il > 0):
        raise ModelError(f"fit of the main cells: currents {im:.3g}, {il:.3g} A are not both "
                         "positive")
    return i0, im, il, ix, vk, d_s, k, tau, res


def shape_params(p):
    """The mux, cell, pulse and post-cell parameters fitted from the characterisation."""
    # the muxes are fitted on the bench's pulses (EDGE_S, mux_wave()); in the lane
    # they take the pulse generator's own edges: its 20-80 % edge as a 0-100 % ramp
    sh = {"pulse_edge_s": (p["pulse_rise_2080_s"] + p["pulse_fall_2080_s"]) / 2 / 0.6,
          "r_chan_dc_ohm": channel_gen.RDC_OHM}
    for x in MUXES:
        tr_, tf_, a, tr, tf, dip = fit_mux(p[f"mux_{x}_rise_2080_s"], p[f"mux_{x}_fall_2080_s"],
                                           p[f"mux_{x}_dip_ratio"], p[f"mux_{x}_vswing_v"],
                                           f"mux {x}")
        sh.update({f"mux_{x}_tau_rise_s": tr_, f"mux_{x}_tau_fall_s": tf_,
                   f"mux_{x}_tail_exp": a, f"mux_{x}_fit_rise_2080_s": tr,
                   f"mux_{x}_fit_fall_2080_s": tf, f"mux_{x}_fit_dip_ratio": dip,
                   f"mux_{x}_vswing_v": p[f"mux_{x}_vswing_v"]})
    c_tot = p["c_pad_f"] + CPAD_F
    tau_pad = p["r_dc_char_ohm"] * c_tot
    # the main cells as they are used (PRBS7, code 0): currents, cross term, steering
    i0, im, il, ix, vk, d_m, dk, dtau, res_m = fit_main(p, sh, tau_pad, p["_main_wave_v"])
    sh.update({"i_offset_a": i0, "i_msb_a": im, "i_lsb_a": il, "i_cross_a": ix,
               "vk_cell_v": vk, "main_fit_delay_s": d_m, "main_fit_residual": res_m,
               "cell_droop_k": dk, "cell_droop_tau_s": dtau,
               "main_tran_scale": (im + il) / (p["i_msb_a"] + p["i_lsb_a"])})
    sh["pad_fit_rise_2080_s"] = pad_rise(vk, dict(p, i_msb_a=im, i_lsb_a=il), sh, tau_pad)
    # the post cell as it is used (PRBS7, code 15 less code 0)
    i_m, i_l, vk_p, d_s, res = fit_post(p, sh, tau_pad, p["_post_wave_v"], (dk, dtau))
    i_dc = p["i_post_dc_a_15"]
    sh["vk_post_v"] = vk_p
    sh["post_msb_share"] = i_m / (i_m + i_l)
    sh["post_tran_scale"] = (i_m + i_l) / i_dc
    sh["post_fit_delay_s"] = d_s
    sh["post_fit_residual"] = res
    for c in range(16):
        sh[f"i_post_a_{c}"] = p[f"i_post_dc_a_{c}"] * sh["post_tran_scale"]
    # the post path's delay beyond the main path's, put on the muxes of the later one
    extra = d_s - d_m
    for x in MUXES:
        later = (x in ("pm", "pl")) == (extra > 0)
        sh[f"mux_{x}_extra_delay_s"] = abs(extra) if later else 0.0
    return sh


# ---- the single-symbol run and peak distortion ------------------------------------
# The model's worst-case eye comes from its own pulse: a single-symbol run of the
# SystemVerilog model (mode play: level PULSE_HELD held, one symbol of PULSE_LONE at
# PULSE_SYMBOL, less a run of PULSE_HELD alone), measured by
# benches/lanemeas/pulseresp.py, the same code that measures a transistor
# single-symbol run (benches/lane.py pulse).
PULSE_SYMBOL = 80         # index of the lone symbol (the first of a load word)
PULSE_HELD = -3           # the level held before and after it
PULSE_LONE = 3            # the lone symbol's level
PULSE_END_S = 36e-9       # end of the single-symbol runs (far-end time)
PULSE_PERIOD_S = 1e-9     # the held level's ripple repeats once a 1 GHz period
peak_distortion_eye = pulseresp.peak_distortion_eye


def pulse_levels(n):
    """The single-symbol run's level list, n symbols: PULSE_HELD, one PULSE_LONE at
    PULSE_SYMBOL."""
    if n <= PULSE_SYMBOL + 16:
        raise ModelError("pulse: the level list ends before the lone symbol is sent")
    lv = [PULSE_HELD] * n
    lv[PULSE_SYMBOL] = PULSE_LONE
    return lv


def model_causal_end_s():
    """The time the model's harness loads the lone symbol's word (tb_rnm.sv: the
    load clock rises at 4 ns + n x 4 ns and takes symbols 16 n .. 16 n + 15): no
    path of the model brings that symbol to the far end before it."""
    return 4e-9 * (1 + PULSE_SYMBOL // pam4.SYMBOLS_PER_WORD)


def pulse_figures(t, y, t_causal_end, n_post_pd=None):
    """{main, pre_1, pre_2, post_1 .. post_3 (V a unit of a), t_peak_s, pd_eye_v,
    pd_phase_s} of a pulse response (t, y) (benches/lanemeas/pulseresp.py);
    n_post_pd limits the peak-distortion sum to that many post cursors."""
    c = pulseresp.cursors(t, y, t_causal_end, UI_S)
    t, y = np.asarray(t), np.asarray(y)
    if n_post_pd is not None:
        keep = t <= c["t_peak"] + (n_post_pd + 0.5) * UI_S
        t, y = t[keep], y[keep]
    e, off, _, _ = pulseresp.pd_eye(t, y, t_causal_end, UI_S)
    out = {"main": c["main"], "t_peak_s": c["t_peak"], "pd_eye_v": e, "pd_phase_s": off}
    out.update({f"pre_{k + 1}": v for k, v in enumerate(c["pre"])})
    out.update({f"post_{k + 1}": v for k, v in enumerate(c["post"])})
    return out


def sv_pulse(exe, params_path, workdir, post, dcc=16, channel="nominal", duty_in_pct=50.0,
             n_post_pd=None):
    """The SystemVerilog model's own single-symbol response at the far end: two play
    runs at the codes given on the channel named, PULSE_HELD held (workdir/held)
    and pulse_levels() (workdir/lone), their difference over a = 6; returns
    pulse_figures() with the response itself ('t', 'y', V a unit of a)."""
    n = int(round(PULSE_END_S / UI_S)) + 32
    n += (-n) % pam4.SYMBOLS_PER_WORD
    wv = {}
    for kind, levels in (("held", [PULSE_HELD] * n), ("lone", pulse_levels(n))):
        r = run(exe, params_path, "play", os.path.join(workdir, kind), channel=channel,
                duty_in_pct=duty_in_pct, dcc=dcc, post=post, symbols=levels, wave_from_s=0.0,
                wave_to_s=PULSE_END_S)
        wv[kind] = (r["wave"], spicedata.read_wrdata(r["wave"], need=["v_far"]))
    t_ce = model_causal_end_s()
    try:
        (_, wl), (_, wh) = wv["lone"], wv["held"]
        t, y = pulseresp.response(wl["time"], wl["v_far"], t_ce, PULSE_PERIOD_S,
                                  PULSE_LONE - PULSE_HELD, ref=(wh["time"], wh["v_far"]))
        out = pulse_figures(t, y, t_ce, n_post_pd)
    except pulseresp.PulseError as e:
        raise ModelError(f"the model's single-symbol run: {e}; wave {wv['lone'][0]}") from e
    out.update(t=t, y=y, wave=wv["lone"][0])
    return out


def pd_eye_sv(exe, params_path, workdir, post, dcc=16, channel="nominal", duty_in_pct=50.0):
    """The model's worst-case eye by peak distortion (V) at the codes given: that of
    the SystemVerilog model's own single-symbol response (sv_pulse())."""
    return sv_pulse(exe, params_path, workdir, post, dcc, channel, duty_in_pct)["pd_eye_v"]


# ---- build and run the SystemVerilog model ------------------------------------------
def build(with_rtl=True, clock_path_only=False):
    """The harness model/tb_rnm.sv verilated (benches/verilated.py, a make target of
    benches/verilator.mk under build/verilator, redone when a source is newer than
    it, shared by the benches of a run); return the executable's path. with_rtl:
    the real RTL compiled in (+define+ADSTEER_RTL; without it, play mode only).
    clock_path_only: the duty loop's build (tb_rnm's CLOCK_PATH_ONLY): the clock
    path and the logic without the output stage, the channel and the far end, for
    run(mode='duty') only, on a params file of vdd_v and the clock path's entries
    (duty_params())."""
    if clock_path_only and not with_rtl:
        raise ModelError("build: the duty-loop build needs the RTL")
    name = "tb_rnm_clock" if clock_path_only else "tb_rnm" if with_rtl else "tb_rnm_play"
    try:
        return verilated.build(name)
    except verilated.BuildError as e:
        raise ModelError(f"build failed: {e}") from e


def _resolved(params_path, workdir, name):
    """params_path, or a copy in workdir (file name `name`) with the file entries that
    are named relative to the project root (the committed typical file) resolved,
    since the model runs in the run folder."""
    pr = read_params(params_path)
    rel = {k: v for k, v in pr.items() if k.endswith("_file") and not os.path.isabs(v)}
    if not rel:
        return params_path
    pr.update({k: os.path.join(ROOT, v) for k, v in rel.items()})
    out = os.path.join(workdir, name)
    write_params(pr, out, "a copy of a params file with its file names resolved")
    return out


def run(exe, params_path, mode, workdir, channel="nominal", duty_in_pct=50.0, dcc=16,
        post=0, symbols=None, wave_from_s=None, wave_to_s=None, near=False,
        max_cycles=TIMEOUT_CYCLES + 200, timeout_s=600, dd_noise=None,
        params_b=None, switch_at=None, track_cycles=None):
    """Run the model once; return {figure: value} and the paths of its files.
    dd_noise: None (the detector decides without noise), or (p, band_pct, seed): its
    decisions within band_pct of its threshold are wrong with probability p, from a
    seeded draw (model/dutydet_rnm.sv). Mode 'track' needs params_b (the clock path's
    parameters read at the switch), switch_at and track_cycles (word clocks; see
    track_duty())."""
    exe, params_path, workdir = (os.path.abspath(x) for x in (exe, params_path, workdir))
    os.makedirs(workdir, exist_ok=True)
    params_path = _resolved(params_path, workdir, "params_resolved.txt")
    args = [exe, f"+params={params_path}", f"+mode={mode}", f"+channel={channel}",
            f"+duty_in_pct={duty_in_pct:g}", f"+max_cycles={max_cycles}"]
    if dd_noise is not None:
        p_wrong, band_pct, seed = dd_noise
        if not (0.0 <= p_wrong <= 0.5 and band_pct >= 0.0 and int(seed) != 0):
            raise ModelError(f"dd_noise {dd_noise!r}: p in 0 .. 0.5, band >= 0, seed nonzero")
        args += [f"+dd_noise_p={p_wrong:g}", f"+dd_noise_band_pct={band_pct:g}",
                 f"+dd_noise_seed={int(seed)}"]
    out = {}
    if mode == "train":
        out["trace"] = os.path.join(workdir, "trace.txt")
        out["fe_trace"] = os.path.join(workdir, "fe_trace.txt")
        args += [f"+trace={out['trace']}", f"+fe_trace={out['fe_trace']}"]
    elif mode == "duty":
        # the run ends when the duty loop has ended: no far-end request was made
        out["trace"] = os.path.join(workdir, "trace.txt")
        args.append(f"+trace={out['trace']}")
    elif mode == "track":
        if params_b is None or switch_at is None or track_cycles is None:
            raise ModelError("track needs params_b, switch_at and track_cycles")
        pb = _resolved(os.path.abspath(params_b), workdir, "params_b_resolved.txt")
        out["trace"] = os.path.join(workdir, "trace.txt")
        args += [f"+trace={out['trace']}", f"+params_b={pb}", f"+switch_at={int(switch_at)}",
                 f"+track_cycles={int(track_cycles)}"]
    elif mode == "play":
        if symbols is None or wave_from_s is None or wave_to_s is None:
            raise ModelError("play needs symbols and a wave window")
        sp = os.path.join(workdir, "symbols.txt")
        with open(sp, "w") as f:
            f.write("# levels, symbol 0 first\n")
            f.write("".join(f"{int(L)}\n" for L in symbols))
        out["wave"] = os.path.join(workdir, "wave.txt")
        args += [f"+dcc={dcc}", f"+post={post}", f"+symbols={sp}", f"+wave={out['wave']}",
                 f"+wave_from_ps={wave_from_s * 1e12:.0f}", f"+wave_to_ps={wave_to_s * 1e12:.0f}"]
        if near:
            args.append("+near")
    else:
        raise ModelError(f"unknown mode {mode!r}")
    c0 = os.times()
    try:
        p = subprocess.run(args, capture_output=True, text=True, cwd=workdir, timeout=timeout_s)
    except subprocess.TimeoutExpired as e:
        raise ModelError(f"model run ({mode}) timed out after {timeout_s} s; run folder "
                         f"{workdir}") from e
    c1 = os.times()
    log = p.stdout + p.stderr
    with open(os.path.join(workdir, "run.log"), "w") as f:
        f.write(log)
    if p.returncode != 0 or "%Error" in log or "%Fatal" in log:
        bad = [l for l in log.splitlines() if "Error" in l or "Fatal" in l][:5]
        raise ModelError(f"model run failed (exit {p.returncode}): " + "; ".join(bad)
                         + f"; log {workdir}/run.log")
    out.update(figures(log))
    # the model's own CPU time: the child process's user and system time
    out["cpu_s"] = (c1.children_user - c0.children_user) + (c1.children_system - c0.children_system)
    return out


def _trace_rows(path, ncols, what, allow_empty=False):
    """The rows of a trace file of a train run, each split into ncols fields."""
    rows = []
    with open(path) as f:
        for l in f:
            if l.startswith("#") or not l.strip():
                continue
            a = l.split()
            if len(a) != ncols:
                raise ModelError(f"{path}: garbled {what} line {l!r}")
            rows.append(a)
    if not rows and not allow_empty:
        raise ModelError(f"{path}: no {what} rows")
    return rows


def read_fe_trace(path):
    """[(word_clock, offset_mv, errors, phase, eye_mv, locked)] of a far-end trace."""
    rows = []
    for a in _trace_rows(path, 6, "far-end trace", allow_empty=True):
        if a[5] not in ("0", "1"):
            raise ModelError(f"{path}: garbled far-end trace line (locked {a[5]!r})")
        rows.append((int(a[0]), int(a[1]), int(a[2]), int(a[3]), float(a[4]), int(a[5])))
    return rows


def read_trace(path):
    """[(word_clock, dcc_code, post_code, dd_up, train_done, train_fail)] of a train run."""
    return [tuple(int(x) for x in a) for a in _trace_rows(path, 6, "trace")]


def codes_failing(trace_path, fe_path):
    """Post codes whose first far-end measurement (offset 0) of the post search gave
    errors, from the two traces of a train run: each far-end row is matched to the
    post code in use at its word clock."""
    steps = [(r[0], r[2]) for r in read_trace(trace_path)]

    def code_at(w):
        c = 0
        for ws, pc in steps:
            if ws <= w:
                c = pc
        return c
    seen, fails = set(), set()
    for w, off, err, _, _, _ in read_fe_trace(fe_path):
        c = code_at(w)
        if off == 0 and c not in seen:
            seen.add(c)
            if err > 0:
                fails.add(c)
    return seen, fails


# ---- the whole flow of one corner ------------------------------------------------------
def corner_setup(corner, work, extracted=None):
    """Header and cells of a corner outside signoff (paths), its vdd, and which
    txout netlist the cells hold: every leaf cell from spice/, then txout once
    (benches/config.py, write_netlist()): spice/txout.sp, or the extracted
    netlist at 'extracted' in its place. A missing file raises."""
    os.makedirs(work, exist_ok=True)
    header = os.path.join(work, "header.spice")
    with open(header, "w") as f:
        f.write(corners.header(corner))
    netlist = os.path.join(work, "cells.spice")
    try:
        label = config.write_netlist(netlist, extracted)
    except config.ConfigError as e:
        raise ModelError(str(e))
    return header, netlist, corners.CORNERS[corner][1], label


def all_params(header, netlist, vdd, workdir, duty_in_pct=50.0, run_clockpath=True):
    """characterise() + the fitted shapes + the clock-path figures, as one dict: the
    block simulations of the output stage and the channels in workdir/char and the
    clock path's in workdir/clockpath, each run here."""
    p = characterise(header, netlist, vdd, os.path.join(workdir, "char"))
    p.update(shape_params(p))
    p.pop("_post_wave_v")
    p.pop("_main_wave_v")
    p.update(clock_params(header, netlist, vdd, duty_in_pct, os.path.join(workdir, "clockpath"),
                          run_clockpath))
    return p


def play_eye(exe, params_path, workdir, levels, t0, nsym, post, dcc=16, channel="nominal",
             duty_in_pct=50.0, max_delay=64, near=False):
    """Play a level list through the model and measure the far-end eye with
    lanemeas/eye.py over nsym symbols from far-end time t0 (the lane's own
    measurement: alignment by correlation within max_delay symbols, slicer at the
    phase of the largest smallest eye, thresholds midway between the level means)."""
    if int(round(t0 / UI_S)) - max_delay < 0 or len(levels) < int(round(t0 / UI_S)) + nsym + 8:
        raise ModelError("play: the level list does not cover the compared window")
    r = run(exe, params_path, "play", workdir, channel=channel, duty_in_pct=duty_in_pct,
            dcc=dcc, post=post, symbols=levels, wave_from_s=t0 - 2e-9,
            wave_to_s=t0 + (nsym + 4) * UI_S, near=near)
    w = spicedata.read_wrdata(r["wave"], need=["v_far"])
    first = int(round(t0 / UI_S)) - max_delay
    ref = levels[first: first + max_delay + nsym]
    m = eye.measure(w["time"], w["v_far"], ref, t0, UI_S, nsym, max_delay, steps=25)
    r.update(eye_height_mv=1e3 * m["eye_height"], eye_width_ui=m["eye_width_ui"],
             prbs_bits=m["bits"], prbs_errors=m["errors"], heights=m["heights"],
             means=m["means"], delay_ui=m["delay"])
    return r


def play_symbols(exe, params_path, workdir, levels, first_symbol, nsym, post, dcc=16,
                 channel="nominal", duty_in_pct=50.0, max_delay=64):
    """The far-end eye over the symbols levels[first_symbol : first_symbol + nsym]
    exactly (the same bits as another bench compares): one run whose waveform
    covers them, a first measurement for the model's latency k (symbols), then the
    measurement whose window starts at far-end time (first_symbol + k) UI."""
    t_end = (first_symbol + nsym + 2 * max_delay + 8) * UI_S
    if len(levels) < int(t_end / UI_S) + 16:
        raise ModelError("play: the level list is shorter than the run")
    if first_symbol < 0 or nsym < 8:
        raise ModelError("play: bad symbol window")
    r = run(exe, params_path, "play", workdir, channel=channel, duty_in_pct=duty_in_pct,
            dcc=dcc, post=post, symbols=levels, wave_from_s=0.0, wave_to_s=t_end)
    w = spicedata.read_wrdata(r["wave"], need=["v_far"])

    def measure(t0, search):
        first = int(round(t0 / UI_S)) - search
        ref = levels[first: first + search + nsym]
        return eye.measure(w["time"], w["v_far"], ref, t0, UI_S, nsym, search, steps=25)
    # first the model's latency k (symbols), from a window late enough for the
    # whole search; then the window of exactly those symbols
    t_guess = (first_symbol + max_delay) * UI_S
    k = measure(t_guess, max_delay)["delay"]          # the model's latency, symbols
    t0 = (first_symbol + k) * UI_S
    # the second search must still reach k, and its list must not start before
    # symbol 0: it reaches back at most to the window's first slot
    search = min(max_delay, int(round(t0 / UI_S)))
    if t0 - UI_S < 0 or search < k:
        raise ModelError("play: the window starts before the run")
    m = measure(t0, search)
    if int(round(t0 / UI_S)) - m["delay"] != first_symbol:
        raise ModelError("play: the latency moved between the two measurements")
    r.update(eye_height_mv=1e3 * m["eye_height"], eye_width_ui=m["eye_width_ui"],
             prbs_bits=m["bits"], prbs_errors=m["errors"], heights=m["heights"],
             means=m["means"], delay_ui=m["delay"], first_symbol=first_symbol)
    return r


def prbs_levels(nsym):
    """PRBS7 (benches/lanemeas/prbs.py, seed 0x7F) as Gray PAM4 levels."""
    return [pam4.gray_level(s) for s in pam4.bits_to_symbols(prbs.prbs7(2 * nsym))]


def play_prbs(exe, params_path, workdir, post, dcc=16, channel="nominal", nsym=508,
              duty_in_pct=50.0, near=False):
    """PRBS7 through the model, nsym symbols compared from 40 ns."""
    t0 = 40e-9
    return play_eye(exe, params_path, workdir, prbs_levels(int(t0 / UI_S) + nsym + 64), t0,
                    nsym, post, dcc, channel, duty_in_pct, near=near)


def code_sweep(exe, params_path, p, workdir, channel, dcc=16, duty_in_pct=50.0):
    """{code: (played PRBS7 eye mV, errors, peak-distortion eye mV)} for codes 0..15."""
    out = {}
    for c in range(16):
        d = os.path.join(workdir, f"code{c:02d}")
        r = play_prbs(exe, params_path, d, c, dcc, channel, duty_in_pct=duty_in_pct)
        e_pd = pd_eye_sv(exe, params_path, os.path.join(d, "pulse"), c, dcc, channel,
                         duty_in_pct)
        out[c] = (r["eye_height_mv"], r["prbs_errors"], 1e3 * e_pd)
    return out


def train_nominal(exe, params_path, workdir, corner, duty_in_pct=50.0):
    """The logic trains on the model on the nominal channel: ({figure: value},
    comment lines). train_cycles is the word clocks from reset release to
    train_done; when training ends in train_fail or times out it is the time-out
    count (above 4000), so that the train_cycles row is missed, and a line says so."""
    r = run(exe, params_path, "train", workdir, duty_in_pct=duty_in_pct)
    lines = [f"# train on the nominal channel ({corner}, duty in {duty_in_pct:g} %): "
             + ", ".join(f"{k} {int(r[k])}" for k in ("train_done", "train_fail", "fail_cause",
                                                       "dcc_code", "post_code", "margin_mv",
                                                       "train_cycles_reg", "train_timed_out"))]
    figs = {"train_cycles": int(r["train_cycles"])}
    if r["train_timed_out"] or r["train_fail"] or not r["train_done"]:
        lines.append(f"# training did not end with train_done: the count printed is the "
                     f"time-out count ({TIMEOUT_CYCLES} word clocks or more)")
        figs["train_cycles"] = max(int(r["train_cycles"]), TIMEOUT_CYCLES + 1)
    lines.append(f"# model run cpu {r['cpu_s']:.1f} s; traces {r['trace']}, {r['fe_trace']}")
    for k in ("dcc_code", "post_code", "margin_mv", "train_done", "train_fail", "fail_cause"):
        figs[k] = int(r[k])
    return figs, lines


def duty_params(header, netlist, vdd, workdir, duty_in_pct=50.0):
    """The params of the duty loop's build (build(clock_path_only=True)): vdd_v and
    clock_params() from the transistor clock path at duty_in_pct, in
    workdir/clockpath (where all_params() puts it). No output-stage or channel
    simulation: the duty loop reads only dd_up, which the clock path's models make."""
    os.makedirs(workdir, exist_ok=True)
    p = {"vdd_v": vdd, "ui_s": UI_S, "dt_s": DT_S}
    p.update(clock_params(header, netlist, vdd, duty_in_pct,
                          os.path.join(workdir, "clockpath")))
    return p


DUTY_NEED = ("duty_done", "train_done", "train_fail", "fail_cause", "dcc_code",
             "train_cycles", "train_cycles_reg", "train_timed_out")


def duty_loop_figures(r, workdir):
    """({dcc_code, duty_loop_done, train_fail, fail_cause, duty_cycles}, comment
    lines) of a run in mode 'duty' (its figures r). The duty loop has ended when
    STATUS's duty-loop-done bit is set (duty_loop_done 1), or when the logic ended
    its training with train_fail in the duty part (fail cause 1, the duty loop, or
    3, the training's time-out; duty_loop_done 0, the code the loop left). Anything
    else raises ModelError, so that no code is given from a loop still running: the
    harness's word-clock limit reached, a figure missing from the report, a failure
    of the post search (cause 2, which can only follow a finished duty loop)."""
    miss = [k for k in DUTY_NEED if k not in r]
    if miss:
        raise ModelError("duty loop: the model run printed no " + ", ".join(miss)
                         + f"; log {workdir}/run.log")
    done, fail, cause = int(r["duty_done"]), int(r["train_fail"]), int(r["fail_cause"])
    if r["train_timed_out"] or not (done or fail):
        raise ModelError(f"duty loop: the model run ended after {int(r['train_cycles'])} word "
                         "clocks with the duty loop still running (no duty-loop-done, no "
                         f"train_fail): it gives no code; log {workdir}/run.log")
    if not done and cause not in (1, 3):
        raise ModelError(f"duty loop: train_fail with fail cause {cause} and the duty loop "
                         f"not done; log {workdir}/run.log")
    figs = {"dcc_code": int(r["dcc_code"]), "duty_loop_done": done, "train_fail": fail,
            "fail_cause": cause, "duty_cycles": int(r["train_cycles"])}
    return figs


def train_duty(exe, params_path, workdir, corner, duty_in_pct=50.0):
    """The logic's duty loop on the model: run mode 'duty' (the logic starts training
    from reset as in train_nominal(); the run ends when its duty loop has ended,
    before the post search). ({figure: value}, comment lines); the figures are
    duty_loop_figures()'s, and it raises ModelError as that does."""
    r = run(exe, params_path, "duty", workdir, duty_in_pct=duty_in_pct)
    figs = duty_loop_figures(r, workdir)
    lines = [f"# duty loop on the model ({corner}, duty in {duty_in_pct:g} %; the run ends when "
             f"the duty loop has ended): duty_loop_done {figs['duty_loop_done']}, train_fail "
             f"{figs['train_fail']}, fail_cause {figs['fail_cause']}, dcc_code "
             f"{figs['dcc_code']}, after {figs['duty_cycles']} word clocks (train_cycles_reg "
             f"{int(r['train_cycles_reg'])})",
             f"# model run cpu {r['cpu_s']:.1f} s; trace {r['trace']}"]
    return figs, lines


TRACK_SWITCH_AT = 4000     # the train_cycles row's bound: training has ended by then
TRACK_NEED = ("switch_train_done", "switch_train_fail", "switch_dcc_code", "train_cycles",
              "train_done", "train_fail", "fail_cause", "dcc_code", "post_code", "track_on",
              "track_limit",
              "track_up", "track_steps", "track_code_changes", "track_code_min",
              "track_code_max", "track_training_seen", "duty_k0_pct", "duty_k1_pct",
              "duty_k2_pct", "duty_k3_pct", "duty_worst_pct")


def track_duty(exe, params_a, params_b, workdir, corner, duty_in_pct=50.0, cycles=20000,
               switch_at=TRACK_SWITCH_AT, timeout_s=1800):
    """The logic's duty tracking across a change of temperature, on the model: one run
    of mode 'track' (model/tb_rnm.sv). Returns ({figure: value}, comment lines).

    What it needs:
      exe       the harness built by build(clock_path_only=True) (the duty
                loop's build: no output stage, no far end; training skips the post
                search, see tb_rnm's header) or build() (the full build: the
                post search runs against the far end on the nominal channel).
      params_a  the params file the logic trains on from reset (e.g. duty_params() at
                25 C written with write_params(); for the full build a full params
                file such as model/params_tt.txt).
      params_b  the params file of the clock path at the other temperature: it must
                give all of dcc_shift_pct_k0_<c> .. dcc_shift_pct_k3_<c> (c = 0..31),
                dutydet_tau_s, dutydet_offset_pct and dutydet_polarity (clock_params()
                gives them; the run stops on a missing one). Nothing else is read
                from it.
      workdir   the run folder (created); corner: a name for the comment lines only.
      duty_in_pct  the duty injected on the bench's 1 GHz phases, the whole run.
      cycles    word clocks of mission mode after the switch (20 000 for row
                duty_retemp).
      switch_at the word clock (counted from reset release) of the switch; training
                must have ended with train_done by then (the default, 4000, is the
                train_cycles row's bound).
    The DUT is never reset at the switch: the logic goes on from its trained state.

    Figures (every one an int but the duties, %):
      dcc_code          the code the logic holds at the end (DCC_CODE)
      post_code         the post code at the end (0 with the clock-path build: skipped)
      switch_dcc_code   the code it held at the switch
      track_steps       tracking steps since training (TRACK[15:8], saturating at 255)
      track_limit       TRACK's sticky bit: tracking asked for a step past 0 or 31
      track_on          tracking was on at the end
      track_code_min, track_code_max, track_code_changes   dcc_trim after the switch
      train_done, train_fail, fail_cause   at the end (tracking never changes them)
      train_cycles      word clocks from reset release to train_done
      track_training_seen   word clocks after the switch with a training running (0)
      duty_k0_pct .. duty_k3_pct   the model's corrected duty of each phase at the end:
                        duty_in_pct + params_b's dcc_shift_pct_k<PHASE>_<dcc_code>
      duty_worst_pct    the one of the four farthest from 50 %
    Raises ModelError when the run fails or times out (timeout_s), prints no figures,
    or training had not ended with train_done at the switch."""
    if cycles < 1 or switch_at < 1:
        raise ModelError(f"track_duty: cycles {cycles} and switch_at {switch_at} must be >= 1")
    r = run(exe, params_a, "track", workdir, duty_in_pct=duty_in_pct, params_b=params_b,
            switch_at=switch_at, track_cycles=cycles, timeout_s=timeout_s)
    miss = [k for k in TRACK_NEED if k not in r]
    if miss:
        raise ModelError("track_duty: the model run printed no " + ", ".join(miss)
                         + f"; log {workdir}/run.log")
    if int(r["switch_train_done"]) != 1 or int(r["switch_train_fail"]) != 0:
        raise ModelError(f"track_duty: training had not ended with train_done at word clock "
                         f"{switch_at} (train_done {int(r['switch_train_done'])}, train_fail "
                         f"{int(r['switch_train_fail'])}); log {workdir}/run.log")
    figs = {k: (float(r[k]) if k.startswith("duty_") else int(r[k])) for k in TRACK_NEED}
    lines = [f"# duty tracking on the model ({corner}, duty in {duty_in_pct:g} %): trained on "
             f"{params_a} (train_done after {figs['train_cycles']} word clocks, code "
             f"{figs['switch_dcc_code']} at the switch), clock path from {params_b} at word "
             f"clock {switch_at}, then {cycles} word clocks: code {figs['dcc_code']} "
             f"(range {figs['track_code_min']} .. {figs['track_code_max']}), "
             f"{figs['track_steps']} steps, track_limit {figs['track_limit']}, train_done "
             f"{figs['train_done']}",
             "# corrected duty at the end (duty in + the shift table of the second file at "
             "the code held): " + ", ".join(f"phase {k} {figs[f'duty_k{k}_pct']:.2f} %"
                                             for k in range(4))
             + f"; worst {figs['duty_worst_pct']:.2f} %",
             f"# model run cpu {r['cpu_s']:.1f} s; trace {r['trace']}"]
    return figs, lines


def train_closed(exe, params_path, p, workdir, duty_in_pct=50.0, sweep=True):
    """The logic trains on the model on the closed channel: ({figure: value},
    comment lines). closed_channel_flagged = 1 when training ends with train_fail
    before its time-out, for the reason that no post-tap code opens the eye
    (fail cause 2). With sweep, PRBS7 is also played at every post code on
    that channel, to show that the model finds every code fails there."""
    rc = run(exe, params_path, "train", os.path.join(workdir, "train"), channel="closed",
             duty_in_pct=duty_in_pct)
    seen, fails = codes_failing(rc["trace"], rc["fe_trace"])
    # flagged for the right reason: the post search found no code that opens the
    # eye (fail cause 2), before the time-out; a duty-loop failure is not a flag
    flagged = int(rc["train_fail"] == 1 and rc["fail_cause"] == 2 and not rc["train_timed_out"]
                  and rc["train_cycles"] < TIMEOUT_CYCLES)
    figs = {"closed_channel_flagged": flagged, "closed_codes_measured": len(seen),
            "closed_codes_failing": len(fails)}
    lines = [f"# closed channel ({p.get('closed_loss_db', 0):.1f} dB at 2 GHz, the nominal "
             f"ladder {CLOSED_FACTOR:g} x as long): train_fail {int(rc['train_fail'])}, "
             f"fail_cause {int(rc['fail_cause'])}, after {int(rc['train_cycles'])} word clocks; "
             f"codes measured at offset 0: {len(seen)}, failing: {len(fails)}"]
    if sweep:
        sw = code_sweep(exe, params_path, p, os.path.join(workdir, "sweep"), "closed",
                        duty_in_pct=duty_in_pct)
        figs["closed_best_play_eye_mv"] = max(v[0] for v in sw.values())
        figs["closed_codes_with_errors"] = sum(1 for v in sw.values() if v[1] > 0)
        lines.append("# closed channel, PRBS7 played at each post code (508 symbols, eye mV / "
                     "bit errors / peak-distortion eye mV): "
                     + "; ".join(f"{c}: {v[0]:.1f} / {v[1]} / {v[2]:.0f}" for c, v in sw.items()))
    return figs, lines


def main(argv=None):
    ap = argparse.ArgumentParser(description="Adsteer real-number model: characterise, build, run")
    ap.add_argument("mode", nargs="?", default="model", choices=["model", "train", "play", "closed", "sweep"])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--dir", default=None)
    ap.add_argument("--duty", type=float, default=None, help="injected duty of the 1 GHz phases, %%")
    ap.add_argument("--post", type=int, default=None, help="play: post-tap code (default: trained)")
    ap.add_argument("--dcc", type=int, default=16, help="play: DCC code")
    ap.add_argument("--params", default=None, help="use this params file, skip the characterisation")
    ap.add_argument("--no-clockpath", action="store_true",
                    help="placeholder DCC table and detector (no clock-path simulation)")
    ap.add_argument("--write-typical", action="store_true",
                    help="write model/params_tt.txt from a characterisation at tt_1v80_25C")
    ap.add_argument("--extracted", default=None, metavar="PATH",
                    help="outside signoff: this extracted txout netlist (e.g. "
                         "build/extracted/txout.spice) in place of spice/txout.sp")
    a = ap.parse_args(argv)
    cpu0 = time.process_time()
    try:
        if os.environ.get("SIGNOFF_DIR") and not a.corner:
            if a.extracted:
                raise ModelError("under signoff txout comes from $SIGNOFF_NETLIST; --extracted "
                                 "is for runs outside it")
            work = os.environ["SIGNOFF_DIR"]
            header = os.environ["SIGNOFF_HEADER"]
            netlist, txout = config.bench_netlist(os.environ["SIGNOFF_NETLIST"], work)
            txout += ", from $SIGNOFF_NETLIST"
            vdd = float(os.environ["SIGNOFF_VDD"])
            corner = os.environ.get("SIGNOFF_CORNER", "?")
            duty = float(os.environ.get("SIGNOFF_DUTY_IN_PCT", a.duty or 50.0))
        else:
            corner = a.corner or "tt_1v80_25C"
            work = os.path.abspath(a.dir or os.path.join(ROOT, "build", "model", corner))
            header, netlist, vdd, txout = corner_setup(corner, work, a.extracted)
            duty = a.duty if a.duty is not None else 50.0
    except (ModelError, config.ConfigError, OSError, KeyError, ValueError) as e:
        print(f"model bench: {e}", file=sys.stderr)
        return 1
    print(f"# txout netlist: {txout}", flush=True)
    try:
        if a.write_typical:
            if corner != "tt_1v80_25C":
                raise ModelError("--write-typical is the typical corner's file")
            p = all_params(header, netlist, vdd, work, duty, not a.no_clockpath)
            # the response files go beside the committed file, named relative to it
            for name in ("nominal", "closed"):
                dst = os.path.join(MODEL_DIR, f"response_{name}_tt.txt")
                shutil.copyfile(p[f"resp_{name}_file"], dst)
                p[f"resp_{name}_file"] = os.path.relpath(dst, ROOT)
            out = os.path.join(MODEL_DIR, "params_tt.txt")
            cmd = "python3 benches/model.py --corner tt_1v80_25C --write-typical" + (
                " --no-clockpath" if a.no_clockpath else "") + (
                f" --extracted {os.path.relpath(os.path.abspath(a.extracted), ROOT)}"
                if a.extracted else "")
            write_params(p, out, f"GENERATED by `{cmd}` (block simulations at tt_1v80_25C, "
                         f"duty in {duty:g} %, txout netlist: {txout}); do not edit. Run from "
                         "the project root (the response files are named from it)."
                         + (" The clock-path figures are placeholders (clockpath_placeholder 1)."
                            if a.no_clockpath else ""))
            print(f"wrote {out}")
            return 0
        if a.params:
            params_path = os.path.abspath(a.params)
            p = read_params(params_path)
        else:
            p = all_params(header, netlist, vdd, work, duty, not a.no_clockpath)
            params_path = os.path.join(work, "params.txt")
            write_params(p, params_path, f"model parameters of {corner}, duty in {duty:g} %, "
                         "written by benches/model.py")
        exe = build()
        figs = {}
        if a.mode in ("model", "train") or (a.mode == "play" and a.post is None):
            f, lines = train_nominal(exe, params_path, os.path.join(work, "train"), corner, duty)
            figs.update(f)
            print("\n".join(lines))
        if a.mode in ("model", "closed"):
            f, lines = train_closed(exe, params_path, p, os.path.join(work, "closed"), duty)
            figs.update(f)
            print("\n".join(lines))
        if a.mode == "sweep":
            sw = code_sweep(exe, params_path, p, os.path.join(work, "sweep_nominal"), "nominal",
                            a.dcc, duty)
            print("# nominal channel, PRBS7 played at each post code (508 symbols, eye mV / "
                  "bit errors / peak-distortion eye mV): "
                  + "; ".join(f"{c}: {v[0]:.1f} / {v[1]} / {v[2]:.0f}" for c, v in sw.items()))
            best = max(sw, key=lambda c: sw[c][0])
            figs["sweep_best_code"] = best
            figs["sweep_best_eye_mv"] = sw[best][0]
        if a.mode == "play":
            post = a.post if a.post is not None else int(figs.get("post_code", 0))
            dcc = a.dcc if a.post is not None else int(figs.get("dcc_code", 16))
            r = play_prbs(exe, params_path, os.path.join(work, "play"), post, dcc, duty_in_pct=duty)
            e_pd = pd_eye_sv(exe, params_path, os.path.join(work, "play", "pulse"), post, dcc,
                             duty_in_pct=duty)
            figs.update(play_eye_height_mv=r["eye_height_mv"], play_eye_width_ui=r["eye_width_ui"],
                        play_prbs_bits=r["prbs_bits"], play_prbs_errors=r["prbs_errors"],
                        pd_eye_height_mv=1e3 * e_pd)
            print(f"# play: PRBS7 at post code {post}, DCC code {dcc}; eye heights (mV) "
                  + ", ".join(f"{1e3 * h:.1f}" for h in r["heights"])
                  + "; peak-distortion eye from the model's own single-symbol run (worst "
                  "case, noiseless)")
        for k, v in figs.items():
            print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
        ch = os.times()
        print(f"# cpu of this command {time.process_time() - cpu0:.1f} s, of its child processes "
              f"(ngspice, Verilator, the model) {ch.children_user + ch.children_system:.1f} s")
    except (ModelError, SpiceError, eye.EyeError, spicedata.DataError, OSError) as e:
        print(f"model bench: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
