# What a lane run and a clock-path run cost, and the analysis options that cut it

CI must fit in about 200 core-minutes; bench lane (three whole-transistor-lane
runs) and bench duty (sixteen clock-path characterisations) were most of the
233 core-minutes of the last whole run. This note gives what each ngspice run
of bench lane's deck (`benches/lane.py`) and of the clock-path deck
(`benches/clockpath.py`) spends its CPU on, which analysis options were tried,
what each moved, and what was adopted.

## How the candidates were compared

Bench lane: one run a candidate at tt_1v80_25C on the same netlist (the drawn
output stage extracted, `make extract`, its fingers merged; every other block
a schematic), at fixed codes DCC 16 and post 12 (`benches/lane.py lane
--corner tt_1v80_25C --dcc 16 --post 12 --extracted build/extracted/txout.spice`,
no training). Each candidate is the same deck text with `option` lines added to
its control block, or another `TSTEP_MAX`, and `rusage all` before `quit` (the
counts below). Every figure was measured again from each run's `wave.txt` by
the bench's own `measure()` at full precision; RLM is `3 x (smallest level
step) / (top level - bottom level)` from the four far-end level means that the
bench prints. Clock path: `characterise()`, `search_code()` and `check()` at
tt_1v80_25C with 45 % injected (the `python3 benches/clockpath.py --corner
tt_1v80_25C --duty 45` sequence, seven ngspice runs).

CPU seconds are user + system of the ngspice process (rusage). The machine was
shared (load 8 to 12 on 8 cores) during every run, and the same deck's CPU
seconds varied by up to 15 % between runs (the clock path on Sparse: 189 and
204 s); the Newton iteration and time-point counts do not depend on the load
and are given beside them.

## Where the CPU goes (bench lane, tt, 5 ps step)

- The solver was not KLU: every log said `Using SPARSE 1.3 as Direct Linear
  Solver`. ngspice 45 here is built with KLU but starts on Sparse 1.3.
- Loading the deck (the kit's model files, 462 361 lines with the cells, and
  the subcircuit and parameter expansion): 127 s CPU, measured by the same deck
  with `op` in place of `tran`. This is the same for every option below.
  `set ng_nomodcheck` (from the kit's spinit) left it unchanged (expansion
  128.1 s and 128.5 s).
- The transient: 11 869 time points over 51 ns, none rejected: the 5 ps
  largest step binds at every point (the truncation error alone would take
  about 10 ps). 43 210 Newton iterations (3.6 a point). On KLU, device
  evaluation (matrix load) is 75 % of the transient, factor 10 %, solve 2 %.
- The save set is already what `measure()` reads (32 vectors); the peak
  resident size was 2.19 GB in every variant, whatever the number of time
  points, so it is the models, not the saved vectors.

## Bench lane: the candidates (tt_1v80_25C, DCC 16, post 12, extracted txout)

| run | solver, step, options | CPU s | time points (rejected) | iterations | largest change of a figure |
|---|---|---|---|---|---|
| r0 (old) | Sparse 1.3, 5 ps | 1170 | 11869 (0) | 43210 | - |
| k0 | KLU, 5 ps | 882 | 11869 (0) | 43210 | 0.0003 % |
| k3 | KLU, 5 ps, reltol 3e-3 | 905 | 11869 (0) | 41702 | 0.005 % |
| k4 (new) | KLU, 8 ps | 707 | 8007 (17) | 31133 | upper eye height -0.95 %, smallest eye -0.34 % |
| k2 | KLU, 10 ps | 519 | 6706 (42) | 27030 | smallest eye -1.08 %, upper eye -1.68 % |
| k1 | KLU, 20 ps | 523 | 4520 (301) | 21567 | smallest eye -2.22 %, setup margin +3.85 % |
| g4 | KLU, 8 ps, gear | 761 | 8116 (276) | 32681 | upper eye -2.46 %, smallest eye -1.86 % |

(k1 and k2 ran under different loads: their iteration counts, not their CPU
seconds, give their order.)

Adopted: KLU (for every deck run through `benches/spicerun.py`: its start-up
file says `option klu`; a deck's own `.options sparse`, as `benches/noise_deck.py`
needs for `.noise`, still wins, checked on a small deck) and `TSTEP_MAX` 8 ps in
`benches/lane.py`. reltol 3e-3 saved 3.5 % of the iterations and no
measurable CPU: not adopted. 10 ps moved the smallest eye by more than 1 %.
Gear at 8 ps moved the eyes further than trapezoidal integration at 8 ps
(-1.86 % the smallest) and took more iterations (16 times as many rejected
steps): not adopted.

Every figure, old (r0: Sparse, 5 ps) against new (k4: KLU, 8 ps):

| figure | old | new | change |
|---|---|---|---|
| PRBS7 bits compared / errors | 256 / 0 | 256 / 0 | 0 |
| eye height, smallest of three (eye_height_mv) | 74.440 mV | 74.186 mV | -0.34 % |
| eye heights, lower / middle / upper | 74.440 / 74.655 / 74.899 mV | 74.836 / 74.532 / 74.186 mV | +0.53 / -0.17 / -0.95 % |
| eye width, smallest (eye_width_ui) | 0.44 UI | 0.44 UI | 0 |
| eye widths, lower / middle / upper | 0.46 / 0.54 / 0.44 UI | 0.46 / 0.54 / 0.44 UI | 0 |
| level means, -3 / -1 / +1 / +3 | -171.57 / -53.32 / 56.66 / 170.12 mV | -171.09 / -53.16 / 56.52 / 169.69 mV | -0.28 / -0.30 / -0.24 / -0.26 % |
| RLM from the level means | 0.96554 | 0.96556 | +0.002 % |
| latency, slicer phase | 41 UI, 245 ps | 41 UI, 245 ps | 0 |
| energy_pj_per_bit | 4.4967 | 4.4972 | +0.012 % |
| energy_farend_pj_per_bit | 1.4788 | 1.4788 | 0.000 % |
| dd_up | 0 | 0 | 0 |
| setup_margin_ps (retimers) | 89.44 | 89.68 | +0.27 % |
| hold_margin_ps (retimers) | 132.67 | 132.53 | -0.11 % |
| mux_setup_ps | 256.80 | 256.64 | -0.06 % |
| post_hold_ps | 167.40 | 167.58 | +0.11 % |
| ngspice CPU | 1170 s | 707 s | -40 % |
| CPU a compared bit | 4.57 s | 2.76 s | -40 % |

The committed bench (`make lane-dcc CORNER=tt_1v80_25C DCC=16 POST=12`, KLU
from `benches/spicerun.py`, 8 ps) printed the same figures as k4 to every digit
and its cost line `# cpu 688 s for 256 compared bits: 2.69 s a bit` (under a
lighter load than k4's 707 s).

The eye widths are found in steps of 1/50 UI (`lanemeas/eye.py`), so a width
either keeps its value or moves by at least 0.02 UI (4.5 % of 0.44 UI); none
moved in any candidate up to 20 ps.

The same pair at ss_1v71_85C (same netlist and codes, both on KLU; s0 5 ps
against s4 8 ps), to see the margin at the slow corner: the smallest eye (the
upper one there) 74.779 -> 74.061 mV (-0.96 %), the other two +0.43 / +0.05 %,
widths 0.42 / 0.52 / 0.40 UI unchanged, level means -0.20 to -0.23 %, RLM
+0.012 %, energy +0.008 %, setup / hold / mux setup / post hold margins
84.58 / 103.91 / 262.61 / 159.57 ps moved -0.10 / +0.13 / +0.11 / +0.09 %,
0 errors in 256 bits in both; CPU 905 -> 715 s, 11869 -> 7995 time points,
41754 -> 30074 iterations. And at ff_1v89_0C (f0 5 ps against f4 8 ps, KLU): the
smallest eye (the lower one there) 71.215 -> 71.563 mV (+0.49 %), the others
-0.04 / -0.81 %, widths 0.48 / 0.56 / 0.46 UI unchanged, level means -0.23 to
-0.27 %, RLM +0.001 %, energy +0.03 %, setup / hold / mux setup / post hold
79.91 / 148.90 / 248.71 / 188.73 ps moved +0.31 / -0.17 / -0.03 / +0.10 %, 0
errors in 256 bits in both; CPU 935 -> 739 s, 44891 -> 33693 iterations. The
upper eye's height is the figure nearest the 1 % rule at every corner (-0.95 %
tt, -0.96 % ss, -0.81 % ff); a 7 ps step would leave more room (not run).

## The clock-path deck (tt_1v80_25C, 45 % injected)

Each run is small (1934 equations): device evaluation is about 77 % of its
transient, factor and solve together about 14 %, and loading the models about
5 s of each code run's 16 s. Its 10 ps step binds too (the 48 ns detector
run: 6533 time points, none rejected).

| run | solver, step, options | CPU s (7 runs) | detector run: points, iterations | largest change of a figure |
|---|---|---|---|---|
| cp0 / cp0b (old) | Sparse 1.3, 10 ps | 189 / 204 | 6533, 25669 | - |
| cp1 / cp1b | KLU, 10 ps | 220 / 191 | 6533, 25671 | none at 6 digits (det_offset_lo_pct 1e-6 %) |
| cp3 | KLU, 10 ps, reltol 3e-3 | 211 | 6533, 25061 | det_offset_lo_pct +0.21 %, det_offset_pct +0.10 %, det_tau_ns +0.07 % |
| cp2 | KLU, 20 ps | 176 | 4452, 20717 | det_offset_pct +9.0 %, det_filter_offset_mv -12.9 %, det_tau_ns -6.2 %, shift table by 1.1 % of its span (-13.67 .. +11.48 %) |

Figures of the old run: shift table (codes 0, 8, 16, 23, 24, 31) -13.672,
-6.210, -0.803, +3.901, +4.661, +11.478 %; det_offset_pct 0.4222 (bounds
0.2022 .. 0.6421); det_tau_ns 27.97; det_filter_offset_mv -10.99;
det_comparator_mv 4.21; search code 25; corrected duties there 50.471 /
50.469 / 50.452 / 50.447 %; clock-path power 7.334 mW. KLU gave the same
figures to every digit printed and the same iteration count; reltol 3e-3 moved
the detector figures by up to 0.2 % for 2.4 % fewer iterations; 20 ps fails.
So no analysis option cuts the clock path's cost within 1 %: `clockpath.py`
keeps its 10 ps step and its options; it runs on KLU through
`benches/spicerun.py` like every deck, with no measurable change (191 against
204 s in the pair run one after the other, inside the spread of the load).

## Other benches on KLU

Bench levels and bench taps at tt_1v80_25C on the extraction
(`benches/txout_bench.py levels|taps --corner tt_1v80_25C --extracted
build/extracted/txout.spice`), Sparse against KLU: every figure printed
identical; CPU 57.5 / 59.7 s (levels) and 237 / 207 s (taps). Bench model,
the energy budget (`model/energy.py`), the block benches and the channel decks
also run through `benches/spicerun.py` and so now on KLU; they were not run
here against Sparse.

## What remains

With these options the lane deck costs about 460 CPU s less a run (five lane
runs in the configuration with the new rows: about 38 core-minutes); the clock
path, bench duty's bulk, is unchanged. Options alone do not bring CI to 200
core-minutes. What is left is structural: the 127 s of model loading in every
lane run and about 5 s in each of the clock path's seven runs a
characterisation (the same model files read again each time), and the
clock-path characterisation that bench lane's and bench duty's model stages
each repeat.

## The whole CI, measured

`/usr/bin/time -v bash .ci/run` on a clean clone of the tree (empty HOME),
2026-12-19, 8 cores, with two `make dutylane` runs, `make ber` and `make
train-channels` running beside it: exit 0, 1 h 23 min 53 s of wall time, 20731 s
user and 353 s system CPU, 351 core-minutes. That is over the 200 core-minutes
the project aims at; on 2 cores the run would take about three hours, past CI's
120 minutes. Not met.

Cut in this tree: the lane deck's solver and step (above; the five lane decks
took 615 .. 713 CPU s each in that run, 2.40 .. 2.78 s a compared bit), and the
Verilator builds through ccache (benches/vcache.py: 65 s -> 3.5 s a build after
the first; about 35 builds a run).

Where the rest goes (from the runs' file times, not a CPU count a bench): bench
duty's 19 runs (two duties at three corners, 50 % at three, five mismatch
samples of two duties at tt), each a full clock-path characterisation (five code
runs of about 18 s and a detector run of about 3.3 min at ss, wall time under
load), the model's output-stage block simulations (about 1.2 min) and the check;
five whole transistor lanes (lane at three corners, dutylane twice at ss), each
with its own block simulations; serpath_tb in each dutylane run (about 16 min of
wall time at ss, the same figures in both); bench model at three corners and its
fault run; bench flow (about 9 min). Candidates not tried: one clock-path
characterisation a corner and duty shared by the benches of one sign-off run;
serpath_tb once a corner; a shorter detector run with its fit still judged.

## Bench duty without the output stage, serpath_tb out of bench dutylane

Bench duty ran the model's whole characterisation (`all_params()`: the ac and
op run of txout, its 4 GBd transient, the nominal and closed channel
responses, the mux and cell shape fits, then the clock path) and the whole
training on the model, and used only the duty loop's code. From the CI run's
folder of bench duty at tt_1v80_25C with 45 % injected (file times, wall, on a
loaded machine): ac 11 s, transient 61 s, the two channel decks 4 s, the shape
fits about 5 s, the clock path 237 s, the Verilator build 5 s, the training
7.4 s (7.3 s of model CPU, 822 word clocks, of which the duty loop the first
386), the check 15 s.

Now the bench runs `model.duty_params()` (the clock path alone) and the
harness's duty-loop build (`tb_rnm` with `CLOCK_PATH_ONLY = 1`: no output
stage, channel, far end or 10 ps step), whose `+mode=duty` run ends when
STATUS says the duty loop is done or the logic sets `train_fail`; a run that
ends with the loop still running raises and the bench prints no code. The duty
loop reads only `dd_up`, so its codes are those of the whole training: on
`model/params_tt.txt` at 45 and 55 % the duty-loop build's trace is the first
rows of the whole model's trace, word clock for word clock, and its code the
same (21, 4); the model run takes 0.3 to 0.4 s of CPU against 7 to 12 s. The
whole build's training, play and closed-channel run gave byte-identical traces
and waves before and after the harness change.

| run (`signoff sim signoff/lane.toml duty`, this tree) | before | after | figures |
|---|---|---|---|
| tt_1v80_25C, 45 %, at 25 C and at 85 C (two runs side by side, `--samples 0`) | 711.6 CPU s (693.1 user + 18.5 system), 6 min 28 s | 533.4 CPU s (520.5 + 13.0), 4 min 50 s; the runs' own lines 260 and 251 s | identical: 49.508 %, code 21, 49.523 %, done 1; at 85 C 49.609 %, code 31, 49.633 %, done 0 (train_fail cause 1: note "dcc: at tt devices and 85 C the trim range ends below 50 % with 45 % injected") |
| ss_1v71_85C, 50 % (`--samples 0`) | CI folder: 393 s of wall | the run's own line 254 CPU s, 4 min 15 s of wall | identical to the CI run: 49.780 %, code 17, 49.807 %, done 1 |
| tt_1v80_25C, 45 %, `--samples 2 -j 1` (nominal, samples 1 and 2, 85 C) | - | 1056.8 CPU s for the four, the runs' lines 219 / 287 / 270 / 255 s | every figure identical to the CI run's folders (sample 1: 48.048 %, code 20, 48.977 %) |

About 89 CPU s less a bench duty run (the CI run has 21): about 31
core-minutes. The clock path is now nearly the whole bench (the detector run
the largest part).

serpath_tb ran inside each bench dutylane run (852 s of wall in the CI run at
ss, 45 %; the same limits in both runs: its bench sources stand in for ckbuf and
the DCC, so no duty or code reaches it, and no figure of the bench used its
limits). It is now `make serpath CORNER=C` (`benches/serpath.py`, the
schematics of ser4 and retime, the corner's model header), run here one corner
after another: ss_1v71_85C 930 CPU s, -12.4 / 84.0 ps; tt_1v80_25C 1065 CPU s,
-19.1 / 51.0 ps; ff_1v89_0C 1067 CPU s, -17.9 / 35.3 ps: the limits the bench
printed before (at ss every figure of serpath_tb's in both of the CI run's
runs; at tt and ff the limits of this tree's `make dutylane` runs in the README).
Bench dutylane at ss_1v71_85C with 45 % injected (`signoff sim
signoff/lane.toml dutylane --corner ss_1v71_85C --at duty_in_pct=45 --samples
0`, this tree): 1048 CPU s (1035.6 user + 12.6 system), 17 min 55 s of wall,
against 1905 s of wall for the CI run's (852 s of it serpath_tb); every figure
the same as the CI run's to the last digit, less the four serpath and headroom
figures, which no row reads. About 28 core-minutes less a CI run.

### Other waste seen in benches lane, dutylane and model (left alone)

From the CI run's folders (file times, wall, loaded machine):

- The same clock-path characterisation at 50 % runs three times a corner:
  bench lane's model stage, bench model and bench duty's 50 % run build the same
  decks from the same header and cells (249 / 234 / 244 s of wall at tt, the
  detector figures identical). Benches share no results, so it stays; sharing
  it would save six runs of about 4 min.
- The model's output-stage characterisation (ac, transient, channels, fits;
  about 80 s of wall) runs in bench lane and bench model at each corner and in
  both dutylane runs at ss, with the same netlist and corner each time (it does
  not depend on the injected duty): 8 runs where 3 would do, under the same rule.
- Benches lane and dutylane characterise the closed channel (3.0 to 3.4 s, and
  its ladder written) that only bench model trains on. `model.all_params()`
  has no switch for it; left for a change of the model's driver.
- The mux and cell shape fits (`model.shape_params()`, a 31 x 31 grid of a
  Python loop) take about 5 s of wall each in benches lane, dutylane and model.
- The Verilator build takes 3.6 to 5 s of wall a run through ccache (about 35
  builds a CI run); the model's play of the lane's bits 0.2 s; bench model's
  closed-channel sweep 16 x 0.2 s. None is worth a change.
- `signoff sim ... duty --corner tt_1v80_25C --at duty_in_pct=45` also runs row
  duty_hot_fast's 85 C combination at that corner, and `--at duty_in_pct=50`
  does too (that row's `at` holds temp); at ss the 85 C run is the corner's own
  temperature again. A single-bench check costs twice what it seems.

## The clock-path characterisation in one process, with a shorter detector run

What a characterisation ran before (`benches/clockpath.py` `characterise()`):
five code runs of 12.5 ns and a detector run of 161 / 209 / 129 ns at tt / ss
/ ff, each its own ngspice process (six model and cell loads of about 5 s),
and filter_rc. Every bench duty, model, lane and dutylane run makes one: 32 in
a CI run. What it runs now:
- one ngspice process in pipe mode (`ngspice -p`, `_Session`) for all the code
  runs and the detector run; filter_rc stays a run of its own (0.6 s);
- the code is set by `alter` of the five trim sources, not by `alterparam` and
  `reset`: `reset` reads the netlist again (at tt on the CI run's header and
  cells: subcircuit and parameter expansion 3.1 s and parsing 1.4 s each
  time, against 6.2 s for a whole load), `alter` reads nothing;
- the code runs measure 4 whole periods after T_SETTLE (CHAR_PERIODS; 8.5 ns
  a run, was 8 periods and 12.5 ns; check() keeps 8);
- the detector run is two settlings of 53 / 61 / 45 ns fitted together
  (notes/clk-dutydet-settling-fit.md, the section on the detector run from
  both sides), started by currents drawn from the filter nodes at the
  operating point (the forcing sources of the deck) in place of an .ic, so
  that no netlist is read again.

Checked on the way:
- Same devices. At tt_1v80_25C, 45 % injected, mismatch sample 1 (the CI run's
  header of `tt_1v80_25C_duty_in_pct_45.0_sample_1`, `.param MC_MM_SWITCH=1`,
  `.option seed=1`): the one process's waves at codes 0, 16 and 24 equal at
  every one of their 1161 time points, to every digit written, those of a
  separate ngspice run of `check()` at that code and those of the CI run's
  own code runs (12.5 ns; compared over the first 8.5 ns). Its detector
  settlings' duties at their code, 19, differ from a separate check run's by
  2e-6 % (their filter nodes start elsewhere). The same comparison with
  `alterparam code` and `reset` gave identical waves too (codes 0 -> 8 -> 0),
  at 4.5 s a reset.
- The forcing sources cost nothing when zero: a code run with them gives the
  CI run's wave to every digit. But a PWL's corners are time-step breakpoints:
  with the zero current written as `pwl(0 0 1p 0)` every time point from 1 ps
  on moved (duties equal to 4 decimals); the code runs restore the deck's own
  `pwl(0 0 1 0)`.
- The forced operating point: ngspice's first, direct Newton attempt meets a
  singular matrix at the preamplifier pair's drain, and dynamic gmin stepping
  then completes (an .ic on the same nodes needs gmin stepping too). The
  session lets the singular-matrix line through only in those operating
  points and only when a stepping completed in the same output. The first
  settling then starts where the .ic run did: the comparator's flip is at the
  same vp - vn within 0.005 mV in every run compared.
- CHAR_PERIODS 4 against 8: over every code run of every CI bench duty folder
  (three corners, three duties, ten mismatch samples, two at 85 C) the duties
  differ by 0.014 % at most (6 periods: 0.006 %; 3: 0.020 %; 2: 0.031 %).

Options tried on the new runs (tt_1v80_25C, 50 % injected, the CI run's
header and cells), not adopted:
- `option bypass=1`: the whole characterisation took 127 against 158 CPU s
  (run side by side with the one without), but det_tau_ns moved 27.94 -> 26.04
  (-6.8 %), det_offset_pct 0.181 -> 0.120, det_filter_offset_mv -5.76 ->
  -3.74, the search code 14 -> 13; a code run's duties moved by 0.018 %
  (twice the error of the 10 ps step against a 2 ps run).
- A larger step in the settlings alone: 12.5 ps moved the fitted filter
  offset by +2.2 mV, 15 ps by -0.7 mV (0.06 and 0.02 % of duty, not steady
  with the step) for 9 and 13 % fewer Newton iterations (the pulse sources'
  breakpoints, not the step bound, set most time points: 124 a ns at 10 ps).
- Fit windows of 4 ns (one clock edge each): the comparator's kick makes them
  alternate by about 0.6 mV in the second settling (1 % of the step), where
  8 ns windows leave 0.15 mV; windows of 8 ns every 4 ns save 4 ns a settling
  but count points twice. Fit windows from the first rising edge (0.5 ns, in
  the first 3 ns while the bias settles) would save 4 ns a settling; they
  moved the final value by 0.2 mV and were left out with T_SETTLE.

Cost, old (HEAD's `clockpath.py`) and new `characterise()` run side by side on
the CI run's header and cells at 50 % injected (both started together; CPU
seconds of the ngspice processes):

| corner | before | after | after / before | after: load, five code runs, forced operating points, two settlings |
|---|---|---|---|---|
| tt_1v80_25C | 249.3 s | 133.4 s | 54 % | 4.4, 39.7, 0.3, 44.9 + 43.1 s |
| ss_1v71_85C | 285.3 s | 168.8 s | 59 % | 5.0, 41.5, 0.7, 59.0 + 61.5 s |
| ff_1v89_0C | 210.1 s | 135.6 s | 65 % | 5.1, 48.3, 1.6, 42.6 + 36.4 s |

The aim was 45 % at every corner: not met. What is left is simulated time at
about 0.8 .. 1.1 CPU s a ns: 42.5 ns of code runs and 90 .. 122 ns of
settlings (each spanning one time constant at 1.6 x RC, as the fit's judgment
needs). 45 % at ff would need about 40 ns less, more than the code runs and
the settlings' 4 ns lead-ins could give up together.

Bench runs of this tree (CPU of the whole bench: block simulations,
characterisation, model, check), against about 390 s a bench duty run and
335 s a bench model run in the CI run (its file times, under load): bench duty
at mismatch sample 1 (`benches/lane.py duty` on the CI folder's header and
netlist) 243 s; `signoff sim signoff/lane.toml duty -j 1 --corner C --at
duty_in_pct=D --samples 0` (each also runs the 85 C point of duty_hot_fast,
so two runs) 520 s at tt 45 %, 543 s at tt 55 %, 486 s at ff 50 % (user +
system of signoff and its children, beside other work on the machine); bench
model at tt 263 s. A characterisation now saves about 75 .. 116 CPU s, about
50 core-minutes over the 32 of a CI run.

## Bench flow

Bench flow took 1143 CPU s in the clean-clone CI run (its run folder's
command.log), 1192 s when run again alone on this tree: two thirds of it pin
access (about 4.5 CPU minutes in global route and again at the start of
detailed route, for 154 distinct cell placements) and detailed route's
iterations (about 7 minutes from 1009 violations, 846 of them on met1, where
global route had put 46 % of its wiring). Cut (flow/config.mk,
flow/pre_global_route.tcl, benches/flow.py; causes, trials and the CPU of each
stage in the flow note, "Runs"): pin access asks for one access point a pin;
detailed route reuses global route's access points; global route derates met1
by 85 % instead of 20 %; the flow's own metric reports are skipped; the bench
stops at the final report (6_final.odb), without `finish`'s GDS merge.
Placement and clock-tree synthesis are unchanged (the same databases).

| run | flow and judge, CPU s | pin access | detailed route |
|---|---|---|---|
| clean-clone CI run | 1143 | 251 + 281 s | 707 s |
| this tree before the cut, outside signoff | 1192 | 264 + 267 s | 738 s |
| `make flow` after the cut, load 4 | 381 | 74 s | 173 s |
| `signoff sim ... flow` after the cut, load 2.5 to 4 | 385 | 51 s | 191 s |

Every figure bench flow prints is the same to every digit in all four runs
(route_violations 0, setup / hold slack +1.0889 / +0.1764 ns at slow and
+2.6178 / +0.1103 ns at fast, derate 5.00 %, 1919 cells, 47745.8 um2, 7.0600
mW); signoff judged the six flow rows met. The slacks do not see the routing:
the judge's timer is not annotated with the extracted parasitics (the
flow_unannotated row, not built yet). A scratch judge that writes and reads the
SPEF back gave setup +0.288 ns before the cut and +0.540 ns after at slow, and
hold +0.272 / +0.260 ns (slow) and +0.139 / +0.141 ns (fast); once the judge
reads the SPEF the flow rows will move with the routing. Not cut: the judge's
route DRC, run in both its slow and fast sessions on the same database (about
14 s each); placement density or cell padding (they move the placement).

## The whole CI, measured again

`env -i PATH=... PDK_ROOT=/opt/pdk HOME=<empty folder> LANG=C.UTF-8
/usr/bin/time -v bash .ci/run` on a clean clone of the tree with every cut
above, 2026-12-20, this 8-core machine with nothing else running (the apt
packages patch and ccache installed by the run itself): exit 0, 28 min 39 s of
wall time, 7548 s user and 241 s system CPU, **130 core-minutes**, 453 % of a
core on average; largest resident set 2.16 GB. `signoff/txout.toml` SIGNOFF
PASS; `signoff/lane.toml` SIGNOFF OPEN, 30 of 46 rows met (every row met
before, each with the figure of the README's table), the 16 rows of
`signoff/pending` open, its four faults caught (291 s). The spec check took
1170 s of wall time; the last ten minutes were the two bench dutylane runs and
nothing else.

From the runs' own lines: bench duty's 21 runs took 84 .. 108 CPU s each, 2029
s in all (about 34 core-minutes); the five whole-lane decks 469 / 472 / 478 s
(bench lane at ss / tt / ff, 1.83 .. 1.87 s a compared bit) and 453 / 459 s
(bench dutylane at ss, 45 / 55 %). The earlier measurement of this note (351
core-minutes) had other simulations beside CI: a process's CPU seconds grow
when others share the cores, so compare only runs made alone. On 2 cores the
130 core-minutes are about 65 minutes of wall time if both stay busy, and the
longest single bench run (a dutylane run, about 18 minutes) sets the floor.

A second clean-clone run the same way, on the tree with the README and
datasheet written from the first (only docs, notes and comment lines
changed): exit 0, 26 min 03 s of wall time, 6878 s user and 211 s system CPU,
118 core-minutes; every row's status and text in `signoff/lane.toml`'s report
the same as the first run's; txout SIGNOFF PASS. The README gives the first
run's 130 core-minutes, the larger of the two.

## Bench lane12 and bench model's 12 dB training: what they add

Bench lane12's rows (lane12_errors, lane12_bits, model_agreement_12db) are at
tt_1v80_25C alone, and signoff runs a command bench at the corners of its rows:
`signoff sim signoff/lane.toml lane12 -j 1` (no `--corner`) ran it at
tt_1v80_25C alone. That run, nothing else on the machine: 7 min 56 s of wall
time, 469 s user and 8 s system CPU (its own cost line: the lane deck 369 s, 1.44 s
a compared bit), about 8 core-minutes: one whole lane more a sign-off run (its
model stage repeats bench lane's block simulations at tt, under the rule that
benches share no results). Bench model's training on the 12 dB channel adds, a
corner, one step-response deck (about 1 s) and one model run (about 3.5 s of
wall at ff, from the run's file times); bench model took 2 min 49 s / 2 min 23 s /
1 min 56 s of wall at tt / ss / ff under `signoff sim`, run one after another.
The CI run above has neither; a new clean-clone measurement was not made.

## The clean-clone CI run with the 12 dB rows, the far end's windows and the transient fits

`.ci/run` on a clean clone of the tree with bench lane12, bench model's and bench
logic's 12 dB training, the far end's 508-symbol windows, the model's transient
fits and the logic timed on its wires (the same command as above: `env -i` PATH,
PDK_ROOT, an empty HOME, LANG; `/usr/bin/time -v`; nothing else running on this
8-core machine): exit 0, 34 min 25 s of wall time, 9145 s user and 257 s system
CPU, **157 core-minutes** (130 before), largest resident set 2.16 GB. From the
runs' own lines: each whole-lane deck 453 .. 488 CPU s (lane, lane12), 460 .. 469 s
(dutylane); bench flow 475 CPU s of flow and judge (2518 cells, 2595 signal nets;
about 300 s on the tree before); bench logic three model runs and one channel
deck. The 27 core-minutes more are lane12's whole lane (about 8), the model's
transient fits in every bench that characterises the model (about 40 s a corner a
bench), the larger flow and the longer trainings. On a 2-core machine the same
work is about 79 min if both cores stay busy, under CI's 120.
A second clean-clone run, of the tree after it (6b2f19b: only docs, notes, help
text, the datasheet generator's text and the regenerated datasheet and plots
changed), alone, the same command: exit 0, 33 min 25 s of wall time, 8716 s user
and 257 s system CPU, 150 core-minutes; every row's and every fault's status and
text in `signoff/lane.toml`'s report the same as the first run's; txout SIGNOFF
PASS. The README gives the first run's 157 core-minutes, the larger of the two.

## The clean-clone CI run of the tree with duty tracking and bench dutytemp (2026-12-20)
`env -i` with PATH, PDK_ROOT, FLOW_HOME, PYTHON_EXE, LANG and an empty HOME,
`/usr/bin/time -v bash .ci/run` on a clone of tree d61f603, this session's 8-core
machine, nothing else running until its last fault run (one `make
train-channels` then started in another folder): exit 0, 53 min 12 s of wall
time, 13839 s user and 256 s system: 235 core-minutes, over the 200 aimed at
(`ci_cost` in signoff/pending). From the runs' own lines: bench duty's 21 runs
2755 CPU s (2029 s in the earlier tree's run: the check now keeps the four pulses
and measures 10 periods), bench dutytemp 443 s (new), benches lane 1724 s, lane12
525 s, dutylane 1089 s; bench logic about 6 CPU minutes a run with the tracking
cases (about 1 before), four runs of it with its three logic faults. The lane
deck at tt took 532 CPU s here against 453 s in the earlier tree's run, the same
deck and figures: this machine is slower, so the two totals are not compared one
for one. Candidates, not tried: the tracking cases of bench logic on shorter
mission windows, the logic faults aimed at a bench logic that runs the cases
they bite alone.

## The clean-clone CI run of the tree with the simulation cache and the aimed faults (2026-12-20)
The same command on a clone of tree b9acf75 (this session's 8-core machine):
exit 0, 53 min 4 s of wall time, 12854 s user and 260 s system: 219 core-minutes,
still over the 200 aimed at (`ci_cost` in signoff/pending). It did not run alone:
for about its first half hour up to three other jobs shared the cores (two
block-bench ngspice runs of the slot detector, and a flow run and bench-logic
runs of other work), which raises every process's CPU seconds; the figure is an
upper bound for this tree on this machine. Every row's figure the same to the
digit as the run before (the README's results table regenerated from both runs
is the same). What changed against the run before:
- benches/simcache.py: the clock path's block simulations
  (model.characterise_clock_path()) and the output stage's and channels'
  (model.characterise_cached()) are computed once for one key and read back by
  the other benches with the same inputs. In this run the lane benches at each
  corner computed them and bench model read them (its figures say so), bench
  lane12 and bench dutytemp's 25 C training read bench lane's at tt, bench
  dutylane read bench duty's clock path at ss_1v71_85C. About 120 CPU s of clock
  path and about 100 s of output stage and channels saved each time (estimates
  from the runs' own lines, not timed apart).
- The three logic faults run their own cases (benches/logic.py --cases) and the
  duty detector's fault bench duty at one corner: the faults took 424 s of wall
  time against 905 s.
- Bench duty's 21 runs took 132 .. 202 CPU s each (their own lines); the larger
  ones were the mismatch samples while the other jobs ran.

## The clean-clone CI run of the final tree of that session, alone (2026-12-21)
The same command on a clone of tree 03ba818 (the tree above with the slot
detector's chop attempt, a block alone, and docs), nothing else running: exit 0,
50 min 3 s of wall time, 14019 s user and 270 s system: 238 core-minutes. Every
row's figure and status the same as in the run above; faults 6 of 6 (524 s of wall
time). The machine was slower than earlier that day: the six whole-lane decks took
662 / 594 / 596 (lane), 625 (lane12), 640 / 685 (dutylane) CPU s against 532 /
606 / 586, 525, 543 / 546 in the run of tree d61f603 (3802 against 3338 s, 14 %
more), bench duty's runs 141 .. 180 s against 120 .. 152 s. Scaled by the lane
decks' ratio the run is about 209 core-minutes at the earlier speed (an estimate
from one ratio, not a measurement). So the cache and the aimed faults cut the
cost by about a tenth; 200 needs more than that.

## The clean-clone CI run of tree 108acfe, alone (2026-12-21)
The same command on a clone of the tree of commit 108acfe (the tree above with
the model's DCC range check, its test, the session's question fix and records),
nothing else running: exit 0, 51 min 42 s of wall time, 14510 s user and 291 s
system: 247 core-minutes. Every row's figure and status the same as in the run
above (the results table regenerated from it is the same); faults 6 of 6 (562 s
of wall time); unit tests 478 s. The machine was slower again: the six
whole-lane decks took 682 / 637 / 635 (lane), 656 (lane12), 642 / 683 (dutylane)
CPU s, 3935 s in all against 3802 s in the run above and 3338 s in the run of
tree d61f603; bench duty's 21 runs 160 .. 228 s (3593 s against 3325 s). Scaled
by the lane decks' ratio to the d61f603 run, about 210 core-minutes (an estimate
from one ratio). No change to the benches' cost was made between the two runs.

## Where the 247 core-minutes of the run of tree 108acfe went, and what this tree cuts

### The breakdown
From that run's kept sign-off folder and log (no new whole CI run). Bench duty,
bench dutytemp and bench flow print their CPU; the lane decks print theirs (`# cpu
N s for 256 compared bits`); for every other step the figure is the wall time of
its run folder (its first file to its last; each run is one process at a time on
one core), which for bench duty's 20 runs with a line gave 3885 s of wall against
3593 s of CPU. The steps add up to about 14 850 s against the 14 801 s that
`/usr/bin/time` gave the whole run.

| step | core-seconds | core-minutes | from |
|---|---|---|---|
| Python environment (`make setup`) | about 35 | 0.6 | this session's `make setup`: 34 CPU s |
| unit tests (738, one pytest process) | about 478 | 8.0 | its wall time, 478 s |
| layout (Magic) | about 10 | 0.2 | wall |
| `signoff/txout.toml` (pex 18 s, LVS 20 s, DRC 24 s, bench rlm at three corners 53 s, two LVS faults 44 s) | about 160 | 2.7 | its checks' seconds (wall) |
| bench duty, 21 runs (three corners at 45 / 50 / 55 %, ten mismatch samples at tt, ff at 85 C twice) | 3758 | 62.6 | 3593 printed by 20 runs, 165 s wall of the ff 45 % 85 C run (it exits before its line) |
| bench lane, 3 runs | 3015 | 50.3 | wall; its lane decks 1954 s printed |
| bench dutylane, 2 runs (ss, 45 / 55 %) | 1750 | 29.2 | wall; lane decks 1325 s printed |
| bench lane12 | 720 | 12.0 | wall; lane deck 656 s printed |
| bench flow | 594 | 9.9 | printed (flow and judge) |
| bench taps, 3 runs | 496 | 8.3 | wall |
| bench levels, 8 runs | 380 | 6.3 | wall |
| bench logic | 346 | 5.8 | wall; its Verilator build 126 s of it (build.log) |
| bench dutytemp | 339 | 5.7 | printed |
| bench model, 3 runs (both block simulations read from the cache) | 241 | 4.0 | wall |
| bench pulsegen, 3 runs | 49 | 0.8 | wall |
| fault post_unswapped_range (make layout, extraction, bench taps at three corners) | 551 | 9.2 | wall |
| fault post_unswapped_steps (the same) | 519 | 8.7 | wall |
| faults logic_duty_step_reversed, _handshake_id_ignored, _post_ovr_range, and their commands' three runs on a clean copy | 428 + 447 | 14.6 | wall |
| fault dutydet_inputs_swapped, and its command's run on a clean copy | 237 + 260 | 8.3 | wall; the clean run printed 259 CPU s |

So: the six whole-lane decks 3935 s (66 core-minutes), bench duty 63, the rest
of the lane benches' model stages and the other benches 66, the faults 41, unit
tests 8, everything else 3.5.

### Is the duty detector's characterisation shared across injected duties? No
The characterisation (`clockpath.characterise()`) depends on the injected duty
by construction: the bench's four 1 GHz phases are high `duty_in_pct` of their
period in every run (`deck()`); the five code runs measure the corrected duties
at that input; the detector run is made at the code whose interpolated detector
duty is nearest 49 % (`detector()`: `dm = duty_in + det_shift_pct`), so the code
and the duty the detector sees move with the injected duty. The run pair that
shows it is in the same CI run (tree 108acfe, the same header but for its duty
line and the same cells, tt_1v80_25C, no mismatch): at 45 / 50 / 55 % injected
the detector run was made at codes 20 / 12 / 2 with Dm 48.920 / 49.193 / 48.637 %
and gave offsets +0.0544 / +0.1813 / +0.3222 % of duty (bounds -0.10 .. +0.21,
+0.04 .. +0.32, +0.09 .. +0.56 %), comparator levels -4.48 / +0.77 / +5.66 mV,
time constants 27.83 / 27.94 / 27.73 ns; sample 1 at 45 and 55 %: +0.136 and
+0.421 %. Bench duty prints the offset to three decimals and the model's duty
loop reads it, so one characterisation a (corner, sample, netlist, temperature)
for all duties would move printed figures: not done. Only filter_rc (0.6 s, the
header alone) does not depend on the duty.

What is the same: bench duty's 50 % run at each corner ran the very
characterisation of bench lane at that corner. In the CI run its five code runs'
waves and its detector.txt equal bench lane's byte for byte at tt, and its
detector.txt at ss and ff; the cache missed only because signoff's header for a
row with `at = {duty_in_pct = ...}` has the run's duty in its first (comment)
line and a `.param duty_in_pct=50.0` line that no deck reads. Likewise bench
dutylane's output-stage and channel block simulations at ss (tran.txt, both
channel responses, pad_y.txt byte-identical to bench lane's at ss).

### What was changed
- `benches/simcache.py`: the comment lines of every SPICE file of a key are
  left out (the header's too, not only the cells'); ngspice reads no comment
  line of an included file.
- `benches/lane.py` `block_header()`: benches duty and dutylane give their block
  simulations (and bench duty its check run) signoff's header less its one
  `.param duty_in_pct=N` line, written to `header_blocks.spice` in the run folder;
  the decks take the duty as a number from `$SIGNOFF_DUTY_IN_PCT`. Bench
  dutylane's lane deck keeps the header itself. So bench duty's three 50 % runs
  read bench lane's clock path (or bench lane reads theirs, whichever runs
  first; the key's lock makes the other wait), and bench dutylane reads bench
  lane's output stage and channels at ss besides bench duty's clock path, as
  before.
- `benches/vcache.py`, `benches/logic.py` and `benches/model.py` `build()`:
  verilator runs in the project root with the sources named relative to it, and
  the compile cache's default folder is the user's cache folder
  (`~/.cache/adsteer-ccache`), not `build/ccache`. Verilator writes each source's
  name as given into the generated C++, so with absolute names a build in
  another copy of the project (signoff plants each fault in a copy under
  /var/tmp and runs each fault's command once on a clean copy) missed its two
  largest compiles; and a copy of a large build folder holds no file over 1 MB,
  so the compiled headers (about 11 MB each) were not there either.
- Tried and left out: one command for the three logic faults (`benches/logic.py
  --cases 1,10,15`, the cases that guard any of them), since signoff runs each
  distinct fault command once on a clean copy (one clean run in place of three).
  Run here (a copy of the tree, then one with logic_duty_step_reversed.patch,
  uncached builds): the clean run exited 0 in 177 s of wall (its build 127 s, the
  three cases about 50 s), the faulty one exited 1 with "failed checks" in 180 s
  (build 110 s, cases about 70 s, against about 27 s for `--cases 1` alone in the
  CI run). With the builds from the cache a clean run of the separate commands
  costs its cases alone (about 25 .. 40 s), so the union saves about 80 s of clean
  runs and costs about 75 s more in the three faulty runs: no gain, and the
  commands stay as they were.

Characterisations of the clock path a CI run: before, 28 run (bench duty 21,
bench lane 3, bench dutytemp at 0 and 85 C, the dutydet fault's clean and
faulty runs) and 7 read from the cache (bench model 3, lane12, dutytemp's 25 C,
dutylane 2); after, 25 run and 10 read (bench duty's three 50 % runs).

Not changed, and why:
- The two post_unswapped faults (18 core-minutes) each simulate bench taps at
  three corners, because a fault with `fails = "spec:ROW"` simulates that row at
  its corners, and two rows need two entries. A command at one corner would need
  a check printed by the bench itself and would catch the bug at one corner in
  place of three.
- The faulty runs of the logic faults still build the bench whole: the patched
  RTL changes the generated C++ (about 115 CPU s each in the CI run).
- The lane decks (66 core-minutes), bench flow.
- The unit tests: 744 passed in 268 s of wall, 280 CPU s, on this tree with a
  warm compile cache (the CI run's 478 s include its first, uncached Verilator
  builds). The slowest are model runs of the harness (31 s the longest) and the
  channel family's ngspice decks (18 s); none repeats a bench's simulation, and
  the builds of the model they make are the benches' own (the same sources and
  arguments), which the benches then read from the compile cache.

### Runs of this tree against the committed tree before it
Each `signoff sim` below ran with an empty simulation store (`ADSTEER_SIMCACHE`)
and an empty compile cache (`CCACHE_DIR`) of its own, on this 8-core machine
shared with other work (load 5 to 10); "before" ran from a copy of the committed
tree (`git archive HEAD`), "after" from this tree; CPU is user + system of
`/usr/bin/time` (signoff, its extraction of txout and every run).

`signoff sim signoff/lane.toml duty --corner tt_1v80_25C --at duty_in_pct=45
--samples 2` (the nominal run, samples 1 and 2, and row duty_hot_fast's 85 C
combination at that corner):

| pair | before | after |
|---|---|---|
| `-j 2`, one after the other (the before run's first half beside two Verilator builds of bench logic) | 997.9 CPU s (968.7 + 29.2), 10 min 52 s; runs 316 / 312 / 185 s | 963.1 (932.4 + 30.7), 9 min 17 s; runs 315 / 305 / 168 s |
| `-j 1` each, the two side by side | 860.3 (836.1 + 24.3), 14 min 31 s; runs 189 / 305 / 188 s | 861.0 (837.2 + 23.8), 14 min 33 s; runs 317 / 203 / 177 s |

(runs: the nominal run and samples 1 and 2, from their own lines; the first run of
each command carries the uncached Verilator build, about 120 s; the 85 C run
prints no line, it exits with train_fail cause 1 at code 31, as in the earlier
trees.) Every line of every run's log but its paths and CPU is the same in the
four, and the same as the CI run's; detector.txt byte-identical: corrected_pct
49.510 / 48.049 / 49.393, dcc_code 21 / 20 / 22, model_corrected_pct 49.518 /
48.972 / 49.913, slot_skew_ps 0.432 / 10.186 / 10.676, pulse_overlap_ps 27.354 /
13.485 / 30.689. The cut does not reach these runs (each has a duty, sample or
temperature of its own), and their cost is the same.

The sharing, on one store: `signoff sim signoff/lane.toml model --corner
tt_1v80_25C --samples 0 -j 1` and, started 60 s after it, `signoff sim
signoff/lane.toml duty --corner tt_1v80_25C --at duty_in_pct=50 --samples 0 -j 1`:
bench duty's 50 % run took the key's lock first and ran the clock path (its
line 291 CPU s, with the uncached Verilator build; its 85 C run 161 s), and bench
model read it back ("read from benches/simcache.py's store") where on the
committed tree the two keys differed (the CI run's bench duty at 50 % ran its
own, 196 s). The same duty command again on that store: 74.1 CPU s in all (66.1
+ 8.0, with signoff's extraction), the runs' lines 25 and 24 s against 291 and
161 s. Figures: bench duty at 50 % corrected_pct 49.793, slot_skew_ps 0.351,
pulse_overlap_ps 30.465, dcc_code 13, model_corrected_pct 49.808, the same in
both runs and as the CI run's; bench model train_cycles 860, dcc_code 13,
post_code 11, train_12db_done 1 and every other figure as the CI run's.
Bench dutylane's output-stage sharing was not run here (its lane deck is 11
minutes); the CI run's files show the two simulations byte-identical, and the
keys this tree computes (`simcache.key()` as model.py calls it) from that run's
own headers and cells, through `block_header()`, are equal: bench duty's 50 %
clock path and bench lane's at each of the three corners (unequal with the
header as signoff wrote it), bench dutylane's output stage and channels and
bench lane's at ss_1v71_85C for both duties, and bench dutylane's clock path and
bench duty's at ss for both duties (the sharing the committed tree had, kept).

The Verilator builds in signoff's fault copies: `signoff run` on a copy of
`signoff/lane.toml` that keeps the dutydet_inputs_swapped fault alone (`--only
faults -j 2`), the compile cache as the unit tests of this tree had left it:
PASS ("the command exited with 1 and printed 'fail cause 1'"), 324 s of wall,
288.8 CPU s (278.9 + 9.9) for the copies, the clean run and the faulty run. The
clean run (bench duty at tt_1v80_25C, 45 %, in a copy under /var/tmp) printed
`# cpu of this run 116 s` against 259 s in the CI run's; the faulty one ran 200 s
of wall against 237 s there (the CI run's six faults shared the cores).

### Estimate for a clean-clone CI run of this tree
From the breakdown above (not measured by a clean-clone run):
- bench duty's three 50 % runs no longer run the clock path: their
  characterisations took 175 / 208 / 174 s of wall in the CI run: about 557 s,
  9 core-minutes;
- bench dutylane's two runs no longer run the output stage and channels: 149 and
  151 s of wall there: about 300 s, 5 core-minutes;
- the faults: the three clean logic runs' Verilator builds from the cache (each
  about 110 s: those runs took 144 .. 159 s of wall for about 25 .. 40 s of
  cases), the dutydet fault's clean and faulty runs' builds from the cache (about
  100 s each: the clean run took 260 s against 161 s for the same bench at the
  same corner in the spec check): about 530 s, 9 core-minutes. The faulty logic
  runs still build their patched RTL uncached.
About 1390 s, 23 core-minutes: about 224 core-minutes for the run of tree
108acfe, still over 200; on 2 cores at least 112 minutes of wall time with both
busy throughout. Beside the 66 core-minutes of lane decks (5 % more is about 3.3),
the largest items left are bench duty's 18 runs that characterise (about 55), the
two post_unswapped faults (18), the faulty logic builds (about 6) and bench
flow (10).
