# txout: what went wrong in reading levels and de-emphasis at the pad

Benches `levels` and `taps` (`benches/txout_bench.py`, measurements in
`benches/lanemeas/levels.py`): the output stage and bias as transistors
(schematic with the `cw_*` wire loads), the pads loaded by the lane's channel
and far end, bench stream and pulse sources. Figures below are tt_1v80_25C;
the runs compared in each item were made back to back on the same spice/ files
and the same bench sources.

## 1. The settled window of txout_tb reached into the next transition
- What failed: `benches/blocks/txout_tb.sp` read each settled level over
  [t_x + 8 UI, t_x + 10 UI], t_x the midpoint crossing of the edge that starts a
  10 UI run. The next edge's crossing is at t_x + 10 UI, so the window ended at
  the middle of the next edge and averaged its first half.
- How much: on one `levels` wave, that window read +1 at 123.6 mV and +3 at
  313.6 mV, where the bench's window reads 111.7 and 320.1 mV; RLM from that
  window 0.907, from the bench's 0.980.
- Fix: the edges are found on the waveform. From the midpoint crossing t50 of
  the next edge, a backward search finds its 10 % point t10; the edge starts at
  t10 - (t50 - t10), which lies at or before the start of a raised-cosine,
  linear or exponential edge. The 2 UI window ends there. A unit test holds a
  synthetic 100 ps edge's level to 0.1 mV.

## 2. The first block of the taps sweep followed power-up, not a block
- What failed: with the code-0 block first in the run, its -3 run started from
  the quiet pads of t = 0 while every later block followed a +3 run. DE(0) read
  +0.025 dB and the steps from code 0 to 1 and 1 to 2 were 0.050 and 0.352 dB,
  against 0.384 to 0.421 dB for codes 3 to 14.
- Cause: the channel's skin and dielectric branches keep a level moving by a
  few mV for many UI after a step, so a 10 UI reading depends on what came
  before it by more than 5 ns.
- Fix: a preamble block at code 0, not read: with it DE(0) reads -0.329 dB and
  the first two steps 0.363 and 0.387 dB (deemph_range_db 5.861 instead of
  5.507 dB); the steps from code 3 on agree within 0.001 dB. Likewise in
  `levels`, each read level follows a one-level step (a falling preamble +3,
  +1, -1 before the rising staircase): -3 read after -1 is -317.9 mV, read
  after the full-scale step from +3 it is -323.4 mV (printed as
  `level_v0_after_v3_mv`).

## Open
- The order of the codes matters through the same tail: in a trial run with
  codes 13, 14, 15, 15, 14, 13 (after a code-0 preamble), DE(14) read 5.27 dB
  after code 13 and 4.97 dB after code 15. The bench steps the codes upwards,
  once each, so every read block follows the block of the code below it.
- At code 15 the settled +3 (217.2 mV) lies 2.5 mV further from zero than the
  settled -3 before it (-214.7 mV), while at codes 11 to 14 the two agree within
  0.5 mV; so the last step, DE(15) - DE(14), is 0.30 dB against 0.42 dB for the
  step before (the same with and without the preamble). Its cause in the stage
  was not looked for here.
