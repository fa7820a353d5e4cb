"""Transistor benches of the output stage at the pad: `levels` (RLM) and `taps`
(de-emphasis at each post-tap code), and bench `rlm` of signoff/txout.toml with
the generator of its deck.

    python3 benches/txout_bench.py levels                      # under signoff
    python3 benches/txout_bench.py taps --corner ss_1v71_85C   # outside, build/bench/taps/CORNER
    python3 benches/txout_bench.py levels --corner tt_1v80_25C --seed 3   # mismatch sample 3
    python3 benches/txout_bench.py levels --corner tt_1v80_25C --extracted build/extracted/txout.spice
    python3 benches/txout_bench.py rlm                         # bench rlm of signoff/txout.toml
    python3 benches/txout_bench.py rlm-deck                    # writes benches/txout_rlm.sp

Which netlist of the output stage a run uses:
- Under signoff the script reads $SIGNOFF_HEADER (the corner's models; for a
  mismatch sample the kit's mismatch section and the seed), $SIGNOFF_NETLIST,
  $SIGNOFF_VDD, and works in $SIGNOFF_DIR. Benches levels and taps name bias and
  txout as their cells (signoff/lane.toml), so txout comes from $SIGNOFF_NETLIST
  alone: the extraction of the drawn stage (capacitance only), or with
  `signoff sim --schematic` spice/txout.sp with its children. The deck includes
  no spice/ file of its own.
- Outside signoff it writes the header with benches/corners.py (with --seed N:
  the kit's mismatch switch MC_MM_SWITCH = 1 and `.option seed=N`) and the cell
  netlist (benches/config.py, write_netlist()): every leaf cell of
  signoff/lane.toml from spice/, then txout once, from spice/txout.sp
  (schematic), or with --extracted PATH from that extracted netlist in its place,
  into build/bench/MODE/CORNER[_seedN][_extracted].
Each run prints a comment line `# txout netlist: schematic` or `# txout netlist:
extracted ...` (not a figure; the figure parsers skip '#' lines).

The deck, one ngspice transient a mode (benches/spicerun.py: one thread):
- models and the cell netlist: txout (four cmlmux4, three icell, postcell,
  term) and bias fed by a 100 uA bench reference current;
- the pads loaded as in the lane: benches/channel/channel.sp's `channel` (200 fF pads at
  both ends) into benches/farend.sp's 50 ohm to a far-end supply at vdd;
- the 16 stream pins driven by bench PWL sources through 100 ohm with 40 ps
  edges, timed as the lane's retimers deliver them: stream q of 1 ns slot j
  changes at T_BASE + j ns + q x 250 ps + TCQ, TCQ = 110 ps (retime's Tcq,
  retime_tb, tt_1v80_25C);
- the four 25 % pulses from bench sources of the same kind (100 ohm, 40 ps
  edges), timed as pulsegen delivers them (pulsegen_tb, tt_1v80_25C): pk rises
  at T_BASE + (k+1) x 250 ps + DP and falls at T_BASE + (k+2) x 250 ps + DF,
  DP = 174.2 ps, DF = 212.7 ps (pulsegen_tb at 50 % phases, on the drawn pulse
  lines of the extracted output stage), so adjacent pulses overlap by DF - DP =
  38.5 ps at each handover, and each stream leads its pulse by 250 + DP - TCQ =
  314.2 ps
  (the tt delays at every corner: they set only where in each stream's 1 ns
  steady window its pulse falls). Bench pulses rather than the real clock path
  (4 ckbuf -> 4 dcc at code 16 with dccbias -> pulsegen) for cost: that path is
  212 kit-device instances, more than the 193 of the output stage and bias, all
  switching at 1 GHz, for a pulse shape that pulsegen_tb already measures.
  Code 16 (the reset code, the middle of the range) is no zero-shift code (it
  moves a 50 % input by -0.17 % on dcc_tb at tt), so the bench pulses, with
  pulsegen's measured timing at 50 % phases, stand for corrected phases at
  50 %, where the duty loop aims them, not for the path at code 16 (they follow
  spice/pulsegen.sp only through DP and DF, which are to be renewed when its
  measured delays change);
- the post-tap thermometer t0..t14 from bench sources through 1 kohm: code 0 for
  `levels`; for `taps` stepped 0, 1, ..., 15 in one run, one code a block.

Patterns (levels held in whole UI; symbol n goes out on pulse n mod 4):
- levels: a preamble +3, +1, -1 (10 UI each), then -3 x 12, -1, +1, +3 (10 UI
  each) read as V0 .. V3, each over its last 2 UI before its next edge, so each
  read level follows a one-level step; then -3 x 10 (read again, printed) and
  -1 x 4. The channel's slow tail (skin and dielectric loss) keeps a level
  moving by a few mV for many UI, so the step that led to a level matters.
- taps: a preamble block at code 0, then for each code c = 0..15 a block of
  -3 x 12 (the code steps at its start) then +3 x 10; a closing -3 x 12. DE(c)
  from the -3 -> +3 step of block c, every read block after one like it.
Measurements: benches/lanemeas/levels.py (edges found on the waveform; the
settled window ends where the next edge starts).

The deck benches/txout_rlm.sp (rlm-deck, rlm_deck()): the same stage, drive,
load and levels pattern, with `{vdd}` for the supply, bias, channel and far end
included through $ROOT, and the four levels averaged over fixed windows
(rlm_windows(): each ends where the next level's pulse source starts to rise);
it prints rlm = number for the row of signoff/txout.toml. Mode `rlm` runs that
deck as it is committed (rlm_run_deck()), with the run's header and the cell
netlist of setup() (the extraction with its parallel fingers merged,
benches/mergefingers.py, under signoff) included ahead of it, and prints its rlm:
signoff ran the deck itself before, on the extraction's 1513 finger instances:
246 CPU s at tt under `signoff sim` on KLU; with the fingers merged into 244
instances the deck's ngspice run took 28.3 CPU s there, and rlm read 0.978369 /
0.974872 / 0.98098 at tt / ss / ff against 0.978369 / 0.974844 / 0.981008 when
signoff ran it (`signoff sim signoff/txout.toml rlm --corner C`, extracted).

Prints `name = value` lines: levels: rlm, level_v0_mv .. level_v3_mv,
level_v0_after_v3_mv, and the main MSB mux's differential output inside txout
(v(xtx.mo_p) - v(xtx.mo_n), a net of both the schematic and the extraction):
mux_swing_mv, mux_rise_ps, mux_fall_ps (20-80 %, benches/lanemeas/swing.py);
taps: deemph_range_db, monotonic_steps, de_code00_db ..
de_code15_db, vpeak_code00_mv .., vsettled_code00_mv ... Exits non-zero when
ngspice fails, prints an error, or a figure can't be read.
"""
import argparse
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import config  # noqa: E402
import corners  # noqa: E402
from lanemeas import levels as lv  # noqa: E402
from lanemeas import pam4, spicedata  # noqa: E402
from lanemeas import swing as sw  # noqa: E402
from spicerun import SpiceError, figures, need, run  # noqa: E402

# ---- parameters of the bench -------------------------------------------------
UI = 250e-12              # s, 4 GBd
T1G = 1e-9                # s, one 1 ns slot: four symbols, one per stream
EDGE = 40e-12             # s, 0-100 % edge of the stream, pulse and code sources
RSRC = 100.0              # ohm, source impedance of the stream and pulse sources
RCTL = 1e3                # ohm, source impedance of the thermometer code inputs
IREF = 100e-6             # A, reference current into bias's iref
TCQ = 110e-12             # s, retimer clock-to-q (retime_tb, tt_1v80_25C, mean of q rise/fall)
DP = 174.2e-12            # s, pulse generator delay to p_k rising (pulsegen_tb, tt_1v80_25C, 50 %, drawn line load)
DF = 212.7e-12            # s, pulse generator delay to p_k falling (pulsegen_tb, tt_1v80_25C, 50 %, drawn line load)
T_BASE = 1e-9             # s, the first 1 ns slot starts here
LAT_MAX = 2 * UI          # s, bound on pulse-to-pad delay of an edge
TSTEP_MAX = 5e-12         # s, largest transient step
TAIL = 0.5e-9             # s simulated after the last edge's window
PADS = ["v(padp)", "v(padn)"]
# the main MSB mux's outputs inside txout (levels only): nets of the schematic
# and of the extraction alike, but not of an extraction under a layout fault,
# where only the top cell's labels keep their names
MUX = ["v(xtx.mo_p)", "v(xtx.mo_n)"]

# levels: a falling staircase as preamble, then the rising staircase that is
# read (V0 .. V3 at runs LEVEL_READ), then -3 again after the full-scale step
LEVEL_RUNS = [(3, 10), (1, 10), (-1, 10),
              (-3, 12), (-1, 10), (1, 10), (3, 10), (-3, 10), (-1, 4)]
LEVEL_READ = (3, 4, 5, 6)
LEVEL_V0_AGAIN = 7
TAP_LOW_UI = 12           # -3 hold of each taps block (the code steps at its start)
TAP_HIGH_UI = 10          # +3 hold after the step
TAP_CODES = [0] + list(range(16))   # block 0 is a preamble at code 0, not read


def taps_runs():
    runs = []
    for _ in TAP_CODES:
        runs += [(-3, TAP_LOW_UI), (3, TAP_HIGH_UI)]
    runs.append((-3, TAP_LOW_UI))
    return runs


def symbols_of(runs):
    """Level of every symbol of a pattern, padded with its last level to whole
    1 ns slots."""
    syms = []
    for lvl, n in runs:
        syms += [lvl] * n
    syms += [syms[-1]] * ((-len(syms)) % 4)
    return syms


def t_pad(n):
    """Nominal time of symbol n at the pad (the start of its pulse)."""
    return T_BASE + (n + 1) * UI + DP


def level(vdd, x):
    """Source value x (0 or 1) times the supply: a number, or with vdd a
    parameter name (the plain deck's 'vdd') the expression {vdd}."""
    if isinstance(vdd, str):
        return "0" if x == 0 else "{" + vdd + "}" if x == 1 else "{" + f"{x:g}*{vdd}" + "}"
    return f"{vdd * x:.4g}"


def pwl(name, node, vals, times, vdd, rsrc):
    """A bench source stepping to vals[k] at times[k] (40 ps edges) through rsrc."""
    pts = [(0.0, vals[0])]
    for k in range(1, len(vals)):
        if vals[k] != vals[k - 1]:
            pts += [(times[k], vals[k - 1]), (times[k] + EDGE, vals[k])]
    body = " ".join(f"{t:.6e} {level(vdd, x)}" for t, x in pts)
    return f"V{name} {name}_s 0 pwl({body})\nR{name} {name}_s {node} {rsrc}\n"


def stream_sources(vdd, syms):
    s = []
    nslot = len(syms) // 4
    for q in range(4):
        dr = [pam4.drives(pam4.level_bits(syms[4 * j + q])) for j in range(nslot)]
        times = [T_BASE + j * T1G + q * UI + TCQ for j in range(nslot)]
        msb = [d[0] for d in dr]
        lsb = [d[1] for d in dr]
        s.append(pwl(f"m{q}", f"m{q}", msb, times, vdd, RSRC))
        s.append(pwl(f"m{q}b", f"m{q}b", [1 - b for b in msb], times, vdd, RSRC))
        s.append(pwl(f"l{q}", f"l{q}", lsb, times, vdd, RSRC))
        s.append(pwl(f"l{q}b", f"l{q}b", [1 - b for b in lsb], times, vdd, RSRC))
    return "".join(s)


def pulse_sources(vdd):
    s = []
    width = UI + DF - DP            # at the 50 % crossings, as pulsegen gives it
    for k in range(4):
        t0 = T_BASE + (k + 1) * UI + DP - EDGE / 2
        s.append(f"Vp{k} p{k}_s 0 pulse(0 {level(vdd, 1)} {t0:.6e} {EDGE:.3e} {EDGE:.3e} "
                 f"{width - EDGE:.6e} {T1G:.6e})\nRp{k} p{k}_s p{k} {RSRC}\n")
    return "".join(s)


def code_sources(vdd, codes, times):
    """Thermometer t_i = 1 for i < code; code k from times[k] on."""
    for c in codes:
        if not 0 <= c <= 15:
            raise ValueError("post-tap code is 0..15")
    return "".join(pwl(f"t{i}", f"t{i}", [1 if i < c else 0 for c in codes], times, vdd, RCTL)
                   for i in range(15))


def stage(vdd, runs, codes, code_times):
    """Supplies, bench sources, bias, the output stage and its loads (channel and
    far end) of a pattern: the part every deck of this bench shares. vdd is the
    supply in volts, or the name of the parameter that holds it."""
    syms = symbols_of(runs)
    ms = " ".join(f"m{q} m{q}b" for q in range(4))
    ls = " ".join(f"l{q} l{q}b" for q in range(4))
    t = " ".join(f"t{i}" for i in range(15))
    sup = level(vdd, 1)
    return "".join([
        "* ---- supplies: the stage's own, the far end's\n",
        f"Vdd vdd 0 {sup}\nVtt vtt 0 {sup}\n",
        "* ---- sources: streams and pulses as the retimers and pulsegen deliver them\n",
        stream_sources(vdd, syms), pulse_sources(vdd),
        "* ---- post-tap code through 1 kohm\n",
        code_sources(vdd, codes, code_times),
        f"* ---- reference current and bias\nIref 0 iref {IREF}\n",
        "Xbias iref vbn vbc vbm vdd 0 bias\n",
        f"* ---- the output stage and its loads\nXtx {ms} {ls}\n+ p0 p1 p2 p3 {t}\n"
        f"+ vbn vbc vbm padp padn vdd 0 txout\n",
        "Xch padp padn fp fn 0 channel\nXfe fp fn vtt farend\n"])


def deck(header, netlist, vdd, runs, codes, code_times, tend, probes=PADS):
    """The bench's own deck: the model header, the cell netlist (txout among its
    cells: $SIGNOFF_NETLIST, or the one setup() wrote), channel, far end, stage()."""
    inc = lambda p: f".include {p}\n"   # noqa: E731
    return "".join([
        "* Adsteer output stage at the pad: txout, bias, channel and far end\n",
        "* ---- models and cells (txout from the cell netlist, never from spice/ here)\n",
        inc(header), inc(netlist),
        inc(os.path.join(HERE, "channel", "channel.sp")), inc(os.path.join(HERE, "farend.sp")),
        stage(vdd, runs, codes, code_times),
        f"""* ---- analysis
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1p {tend:.6e} 0 {TSTEP_MAX:.3e}
wrdata wave.txt {' '.join(probes)}
quit
.endc
.end
"""])


# ---- the plain RLM deck of signoff/txout.toml (benches/txout_rlm.sp) ---------
RLM_DECK = os.path.join(HERE, "txout_rlm.sp")
RLM_GENERATOR = "python3 benches/txout_bench.py rlm-deck"
RLM_TAIL = 50e-12         # s simulated after the last window


def rlm_windows():
    """[(level, t_from, t_to)] of the four read levels -3, -1, +1, +3 of the
    levels pattern, fixed times for a deck that can't search for edges.

    Run r of LEVEL_RUNS starts at symbol n_r (the UI of the runs before it); its
    last symbol ends where run r+1's first symbol n_(r+1) begins. That symbol's
    pulse is high from t_pad(n_(r+1)) on, at its 50 % crossing, and its bench
    source starts to rise EDGE/2 earlier. Nothing that the pad's next level
    rests on moves before that, so each window ends there,
    t_to = t_pad(n_(r+1)) - EDGE/2, and reads the last WINDOW_UI before it."""
    starts = [0]
    for _, n in LEVEL_RUNS:
        starts.append(starts[-1] + n)
    out = []
    for r in LEVEL_READ:
        lvl, n = LEVEL_RUNS[r]
        if n < lv.MIN_HOLD_UI:
            raise ValueError(f"run {r} is held {n} UI, under the {lv.MIN_HOLD_UI} UI a read needs")
        t_to = t_pad(starts[r + 1]) - EDGE / 2
        out.append((lvl, t_to - lv.WINDOW_UI * UI, t_to))
    if [w[0] for w in out] != [-3, -1, 1, 3]:
        raise ValueError("the read runs of LEVEL_RUNS are not -3, -1, +1, +3")
    return out


def rlm_deck():
    """Text of the plain ngspice deck benches/txout_rlm.sp: bench levels' drive,
    load and pattern (post tap off), the four settled levels averaged over the
    fixed windows of rlm_windows(), and rlm = 3 min(gap) / (V3 - V0)."""
    runs, codes, times, _ = plan("levels")
    win = rlm_windows()
    tend = win[-1][2] + RLM_TAIL
    names = ["v0", "v1", "v2", "v3"]
    wtxt = "\n".join(f"*   {nm} (level {lvl:+d}): {a * 1e9:.4f} .. {b * 1e9:.4f} ns"
                     for nm, (lvl, a, b) in zip(names, win))
    meas = "let vpad = v(padp) - v(padn)\n" + "".join(
        f"meas tran {nm} avg vpad from={a:.6e} to={b:.6e}\n"
                   for nm, (_, a, b) in zip(names, win))
    return "".join([
        "* txout RLM at the pad, post tap off: the output stage alone on bench levels' drive and load\n",
        f"* GENERATED by `{RLM_GENERATOR}` (benches/txout_bench.py, rlm_deck()); do not\n",
        "* edit: change the generator and run it again (tests/test_txout_plumbing.py checks\n",
        "* that this file equals a fresh generation).\n",
        "*\n",
        "* Bench rlm of signoff/txout.toml, kind analog: signoff supplies the models, the\n",
        "* corner's {vdd} and txout (the extraction of build/layout/txout.mag, or with\n",
        "* --schematic spice/txout.sp and its children). bias is not a cell of that\n",
        "* configuration: its schematic, the lane's channel and the far end come in by\n",
        "* $ROOT, which signoff sets to the project's root.\n",
        "*\n",
        "* The drive, load and pattern are bench levels' (benches/txout_bench.py): streams\n",
        f"* and pulses from bench PWL sources through {RSRC:g} ohm with {EDGE * 1e12:g} ps edges, timed by\n",
        f"* TCQ = {TCQ * 1e12:g} ps, DP = {DP * 1e12:g} ps, DF = {DF * 1e12:g} ps (the typical corner's retimer and\n",
        f"* pulse generator); t0..t14 low through {RCTL / 1e3:g} kohm (post tap off); {IREF * 1e6:g} uA into\n",
        "* bias's iref; the pads into benches/channel/channel.sp and benches/farend.sp. The\n",
        "* pattern is bench levels' (+3, +1, -1 as a preamble, then -3 x 12, -1, +1, +3 x 10\n",
        "* UI, ...); the run stops after the +3 window.\n",
        "*\n",
        "* Windows: this deck can't search for edges, so each level is read over fixed\n",
        f"* times. Symbol n's pulse crosses 50 % at t_pad(n) = {T_BASE * 1e9:g} ns + (n + 1) x {UI * 1e12:g} ps +\n",
        "* DP; its bench source starts to rise EDGE/2 before that, and nothing the next\n",
        "* level rests on moves earlier. A level held from symbol a to symbol b - 1 is\n",
        "* read over the 2 UI that end at t_pad(b) - EDGE/2 (each level is held 10 or 12\n",
        "* UI, at least the 8 UI of the figure's definition). Bench levels ends each\n",
        "* window at the next edge's start found on the waveform instead, a pad\n",
        "* latency later; the two figures compare. Windows (differential pad voltage):\n",
        wtxt + "\n",
        "* RLM = 3 x min(V3 - V2, V2 - V1, V1 - V0) / (V3 - V0).\n",
        "\n",
        "* ---- the cells that are not signoff's: bias, and the bench's channel and far end\n",
        ".include $ROOT/spice/bias.sp\n",
        ".include $ROOT/benches/channel/channel.sp\n",
        ".include $ROOT/benches/farend.sp\n",
        stage("vdd", runs, codes, times),
        "* ---- analysis and figures; an inverted or dead stage (V3 <= V0), whose gaps\n",
        "* and span are all negative, would read a high ratio: it prints rlm = -1\n",
        ".control\n",
        "set num_threads=1\n",
        "* only the two vectors the figures read are kept (the solver, KLU, comes\n",
        "* from the start-up file benches/spicerun.py writes beside the deck)\n",
        "save v(padp) v(padn)\n",
        f"tran 1p {tend:.6e} 0 {TSTEP_MAX:.3e}\n",
        meas,
        "let g1 = v1 - v0\n",
        "let g2 = v2 - v1\n",
        "let g3 = v3 - v2\n",
        "let gmin = g1\n",
        "if g2 < gmin\n  let gmin = g2\nend\n",
        "if g3 < gmin\n  let gmin = g3\nend\n",
        "let span = v3 - v0\n",
        "if span > 0\n  let rlm = 3 * gmin / span\nelse\n  let rlm = -1\nend\n",
        'echo "rlm = $&rlm"\n',
        "quit\n",
        ".endc\n",
        ".end\n"])


def rlm_run_deck(header, netlist, deck_text=None):
    """The committed RLM deck (benches/txout_rlm.sp, or deck_text) as a run of
    mode rlm: its title line, then the run's header and cell netlist, then the
    rest with $ROOT resolved to the project's root. bias comes from the cell
    netlist where it holds one (outside signoff write_netlist() writes every
    leaf cell) and from the deck's own include of spice/bias.sp otherwise (under
    signoff/txout.toml, whose only cell is txout). ValueError when the deck has
    no title line or no include of spice/bias.sp."""
    if deck_text is None:
        with open(RLM_DECK) as f:
            deck_text = f.read()
    title, sep, rest = deck_text.partition("\n")
    bias_inc = ".include $ROOT/spice/bias.sp\n"
    if not sep or not title.startswith("*") or bias_inc not in rest:
        raise ValueError("the RLM deck has no title line or no include of spice/bias.sp")
    with open(netlist) as f:
        has_bias = "bias" in config.subckts(f.read())
    if has_bias:
        rest = rest.replace(bias_inc, "* (bias comes from the cell netlist above)\n")
    rest = rest.replace("$ROOT", ROOT)
    return (title + "\n" + "* ---- this run's models and cells (benches/txout_bench.py rlm)\n"
            + f".include {header}\n.include {netlist}\n" + rest)


def plan(mode):
    """(runs, codes, code change times, end time) of a mode."""
    if mode == "levels":
        runs = LEVEL_RUNS
        codes, times = [0], [0.0]
    else:
        runs = taps_runs()
        codes = list(TAP_CODES)
        # each block's code from the start of its -3 run, at the stream sources
        times, n = [], 0
        for _ in codes:
            times.append(T_BASE + n * UI)
            n += TAP_LOW_UI + TAP_HIGH_UI
        times[0] = 0.0
    nsym = sum(n for _, n in runs)
    tend = t_pad(nsym) + LAT_MAX + TAIL
    return runs, codes, times, tend


def setup(mode, corner, seed, workdir, extracted=None):
    """(header, netlist, vdd, workdir, corner, txout) for a run under or outside
    signoff; txout says which netlist of the output stage the run uses."""
    if os.environ.get("SIGNOFF_DIR") and not corner:
        if extracted:
            raise SystemExit("txout bench: under signoff txout comes from $SIGNOFF_NETLIST; "
                             "--extracted is for runs outside it")
        try:
            netlist, kind = config.bench_netlist(os.environ["SIGNOFF_NETLIST"],
                                                 os.environ["SIGNOFF_DIR"])
            return (os.environ["SIGNOFF_HEADER"], netlist,
                    float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_DIR"],
                    os.environ.get("SIGNOFF_CORNER", "?"), f"{kind}, from $SIGNOFF_NETLIST")
        except (KeyError, ValueError, OSError) as e:
            raise SystemExit(f"txout bench: signoff environment incomplete: {e}")
        except config.ConfigError as e:
            raise SystemExit(f"txout bench: {e}")
    corner = corner or "tt_1v80_25C"
    tag = corner + (f"_seed{seed}" if seed is not None else "") + ("_extracted" if extracted else "")
    work = os.path.abspath(workdir or os.path.join(ROOT, "build", "bench", mode, tag))
    os.makedirs(work, exist_ok=True)
    if seed is None:
        text = corners.header(corner)
    else:
        text = corners.header(corner, seed=seed, mismatch=True)
    header = os.path.join(work, "header.spice")
    with open(header, "w") as f:
        f.write(text)
    netlist = os.path.join(work, "cells.spice")
    try:
        kind = config.write_netlist(netlist, extracted)
    except (config.ConfigError, OSError) as e:
        raise SystemExit(f"txout bench: {e}")
    return header, netlist, corners.CORNERS[corner][1], work, corner, kind


def report_levels(res):
    v = [res[r]["v_settled"] for r in LEVEL_READ]
    v0_again = res[LEVEL_V0_AGAIN]["v_settled"]
    print(f"rlm = {lv.rlm(v):.5f}")
    for k, x in enumerate(v):
        print(f"level_v{k}_mv = {1e3 * x:.3f}")
    # the -3 level read a second time, 10 UI after the full-scale step from +3
    # (V0 above follows a one-level step, like V1 .. V3): the channel's slow tail
    print(f"level_v0_after_v3_mv = {1e3 * v0_again:.3f}")


def report_mux(t, v):
    """The main MSB mux's differential output (mo_p - mo_n inside txout): its
    swing and mean 20-80 % rise and fall times (benches/lanemeas/swing.py), after
    the preamble (from the first read run on), so schematic and extraction
    can be compared."""
    keep = t >= t_pad(sum(n for _, n in LEVEL_RUNS[:LEVEL_READ[0]]))
    s, edges = sw.swing_and_edges(t[keep], v[keep])
    rise, fall = sw.mean_edges(edges)
    print(f"mux_swing_mv = {1e3 * s:.2f}")
    if rise is None or fall is None:
        raise sw.SwingError("the mux output has no complete rise or no complete fall")
    print(f"mux_rise_ps = {1e12 * rise:.2f}")
    print(f"mux_fall_ps = {1e12 * fall:.2f}")


def report_taps(res):
    de, pk, st = [], [], []
    first = len(TAP_CODES) - 16          # blocks before code 0's read block
    for c in range(16):
        hi = res[2 * (first + c) + 1]
        pk.append(hi["v_peak"])
        st.append(hi["v_settled"])
        de.append(lv.deemphasis_db(hi["v_peak"], hi["v_settled"]))
    print(f"deemph_range_db = {lv.deemph_range_db(de):.4f}")
    print(f"monotonic_steps = {lv.monotonic_steps(de)}")
    for c in range(16):
        print(f"de_code{c:02d}_db = {de[c]:.4f}")
    for c in range(16):
        print(f"vpeak_code{c:02d}_mv = {1e3 * pk[c]:.3f}")
        print(f"vsettled_code{c:02d}_mv = {1e3 * st[c]:.3f}")


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("mode", choices=["levels", "taps", "rlm", "rlm-deck"])
    ap.add_argument("--corner", default=None, help="run outside signoff at this corner")
    ap.add_argument("--seed", type=int, default=None,
                    help="outside signoff: a mismatch sample with this seed")
    ap.add_argument("--dir", default=None)
    ap.add_argument("--timeout", type=float, default=1800)
    ap.add_argument("--extracted", default=None, metavar="PATH",
                    help="outside signoff: this extracted txout netlist (e.g. "
                         "build/extracted/txout.spice) in place of spice/txout.sp")
    ap.add_argument("--out", default=RLM_DECK, help="rlm-deck: where to write the deck")
    a = ap.parse_args(argv)
    if a.mode == "rlm-deck":
        with open(a.out, "w") as f:
            f.write(rlm_deck())
        print(f"wrote {a.out}")
        return
    if a.seed is not None and not a.corner:
        a.corner = "tt_1v80_25C" if not os.environ.get("SIGNOFF_DIR") else None
        if a.corner is None:
            sys.exit("txout bench: --seed is for runs outside signoff (give --corner)")
    header, netlist, vdd, work, corner, txout = setup(a.mode, a.corner, a.seed, a.dir,
                                                      a.extracted)
    print(f"# txout netlist: {txout}")
    if a.mode == "rlm":
        try:
            log = run(rlm_run_deck(header, netlist), work, name="txout_rlm.sp",
                      timeout_s=a.timeout)
            [rlm] = need(figures(log), "rlm")
        except (SpiceError, ValueError, OSError) as e:
            sys.exit(f"txout bench rlm ({corner}): {e}")
        print(f"rlm = {rlm:.6f}")
        print(f"# bench rlm, corner {corner}, txout {txout}; the deck benches/txout_rlm.sp; "
              f"ngspice cpu {log.cpu_s:.1f} s; run in {work}")
        return
    runs, codes, times, tend = plan(a.mode)
    wave = os.path.join(work, "wave.txt")
    if os.path.exists(wave):
        os.remove(wave)
    try:
        probes = PADS + (MUX if a.mode == "levels" else [])
        run(deck(header, netlist, vdd, runs, codes, times, tend, probes), work,
            name="txout_bench.sp", timeout_s=a.timeout)
        w = spicedata.read_wrdata(wave, need=probes)
        res = lv.measure_runs(w["time"], w["v(padp)"] - w["v(padn)"], runs, t_pad(0), UI,
                              LAT_MAX)
        if a.mode == "levels":
            report_levels(res)
            report_mux(w["time"], w["v(xtx.mo_p)"] - w["v(xtx.mo_n)"])
        else:
            report_taps(res)
    except (SpiceError, spicedata.DataError, lv.LevelError, sw.SwingError) as e:
        sys.exit(f"txout bench {a.mode} ({corner}): {e}")
    print(f"# bench {a.mode}, corner {corner}, txout {txout}; run in {work}")


if __name__ == "__main__":
    main()
