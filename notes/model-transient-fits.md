# Model against transistors off the nominal channel: the fits made as the stage is used

The model's eye on the 12 dB member of the channel family was 26.6 % below the
transistor lane's (bench lane, `benches/lane.py lane --corner tt_1v80_25C
--channel 12db --extracted build/extracted/txout.spice`, the tree before this
change): the nominal channel cannot show the terms a longer line weighs
(`notes/model-channel-12db.md`). This note gives the single-symbol comparison that
isolated them, what failed, the causes and the fixes, and the runs after.

## The single-symbol response, model against transistors (bench pulse)

`benches/lane.py pulse --corner tt_1v80_25C --channel 12db --dcc 13 --post 15
--extracted build/extracted/txout.spice` (`make pulse-channel DCC=13 POST=15`): the
whole transistor lane (extracted output stage, the other blocks schematics)
twice, -3 held and the same with one +3 at symbol 80, 36 ns each; the model's own
single-symbol run at the same codes on the same channel (`model.sv_pulse()`);
both measured by `benches/lanemeas/pulseresp.py` (the lone run less the held run,
over 6: the response to a = 1). DCC 13 / post 15 are the codes the logic finds
on the model on this channel at tt, before and after this change. Cursors UI apart
from the peak, mV; the worst-case eye by peak distortion over the main and 20
post cursors:

| far end, 12 dB line, tt | main | pre 1 | post 1 | post 2 | peak-distortion eye |
|---|---|---|---|---|---|
| transistor lane | 42.84 | 2.51 | 1.64 | 3.63 | -16.19 |
| model before (the tree of f84cf64, its own block simulations) | 41.43 | 1.87 | 3.74 | 2.95 | -29.22 |
| model after | 44.42 | 2.20 | 1.76 | 3.21 | -16.51 |

(The model before: that tree's SystemVerilog model built and run in mode play on
the same two level lists with the params of its bench lane run, measured by the
same code.) At the pad (`v(padp) - v(padn)` of the same runs, the model with
`+near`) the transistor pulse's flat top is 104.2 mV; the model before gave 90.2
mV (9 % of it the near-end response's lost first sample, below), the model after
104.7 mV.

## What failed, and why

1. **One edge set for four muxes.** The fit was made on the main MSB mux's rising
   edge and served all four. On their own loads at tt the 20-80 % edges are: main
   MSB 90.0 / 89.8 ps (rise / fall; it drives two cells), main LSB 56.2 / 55.7 ps,
   post MSB 38.8 / 38.5 ps, post LSB 34.9 / 34.2 ps; at ss 109.4 / 109.1, 69.2 /
   68.7, 47.2 / 47.1, 42.1 / 41.6 ps. The post tap was modelled 2.4 times as slow
   as it is. Rise and fall differ by under 1 % on this bench (the output stage with
   bench sources); the model still fits and uses each apart.
2. **Fits on their grid's edge.** The tail exponent sat at its grid's top (4.0, a
   fitted dip of 0.812 against 0.778 measured) at tt, and at ss, in the run of the
   tree before, the lag at its top (80 ps: a fitted edge of 103.5 ps against 111.2
   ps). The lags now lie on 4 .. 400 ps (81 points, then refined between the best
   point's neighbours), the exponent on 0.6 .. 12; a best value on a grid's first
   or last point fails the characterisation (`_grid_best()`, `tests/test_model.py`).
   At ss the main MSB mux now fits 90.2 / 89.2 ps (rise / fall lag) to 109.8 /
   108.8 ps (transistors 109.4 / 109.1 ps).
3. **Abutting pulses.** `pulsegen_rnm` abutted its pulses, so the model's mux dipped
   at every handover as it does on the characterisation's bench pulses (dip ratio
   0.78 at +3 held), while the lane's pulse generator overlaps them by Df - Dp =
   38.4 ps (tt, on its lane load: Dp 174.3, Df 212.7 ps; 39.7 ps at ss) and the
   mux current is not interrupted. The pulse generator is now characterised on its
   load (`pulsegen_deck()`), `pulse_df_dp_s` delays each pulse's fall, and the mux
   model shares the common source's current among the switches that are on (never
   more than its whole current). The lane's pulse edges (34.9 / 32.2 ps 20-80 % at
   tt, 43.5 ps at ss) replace the bench's 40 ps ramp in the lane; the fits keep the
   bench's.
4. **The cells' current as they switch.** The main cells' currents came from the
   level runs (each held 12 UI, read over its last 2 UI). Fitted instead to the pad
   wave of the level runs and a 64-symbol PRBS7 segment at code 0 (least squares on
   the model's own shapes, steering and delay on grids, `fit_main()`), the cells
   give 13.6 % more current as they switch than the held levels show, and settle
   by 9 % with a 0.12 ns lag (4 % and 0.18 ns at ss): the droop, now in `term_rnm`.
   The residual of the fit fell from 7.9 % (no droop) to 3.6 % of the wave's rms.
   The cause in the transistors was not isolated (a fast node of the cells or their
   bias); the model takes it as measured.
5. **The post weight at DC.** The post table came from the code ramp, 1.25 ns a
   code with +3 held; the pad was still moving at the end of each code (204.5 mV at
   the end of code 15, 202.2 mV 2 ns later). The same PRBS7 segment at code 15 less
   the one at code 0 is the post cell as it is used: fitted with its own steering
   (vk 0.38 V against the main cells' 0.25 V) and the droop, its current at code 15
   is 1.15 times the DC table's (the table is scaled by it), its MSB share 0.668
   (the design's 2/3, now measured), and its path 10 ps later than the main
   cells' (the fits' delays 20 and 10 ps: `mux_pm_extra_delay_s`,
   `mux_pl_extra_delay_s`). The fit's residual is 8.7 % of the wave's rms.
6. **The pad network at one frequency.** r_pad and c_pad came from the ac run's
   2.05 GHz point. Fitted as G + j w C from 100 MHz to 4 GHz (40 points): 48.9 ohm
   and 261 fF at tt (272 fF at 2.05 GHz), largest error 4.3 % of |Y| (5.5 % at ss):
   the real part rises from 1/49.9 to 1/47.2 S over the band, which one G cannot
   follow.
7. **The channel response cut at 8 ns** and the near-end response's first sample:
   `notes/model-channel-tail.md`.
8. **The pulse measurement itself.** With the baseline taken as the held level's
   mean 1 ns period before the lone symbol, the transistor pulse's tail came out
   0.1 to 0.2 mV low: the held level was still creeping (the start-up's tail on
   the 12 dB line). Bench pulse now runs the held level as a run of its own and
   takes the difference; the two must agree until the lone symbol can arrive.

## The agreement, attempt by attempt

The model replayed on the bits and codes of the transistor run of bench lane
(12 dB, tt, extracted, DCC 13 / post 15; transistors 32.14 mV, eyes 47.1 / 35.2 /
32.1 mV, level means -129.3, -39.0, 43.2, 125.7 mV), each row adding to the one
above:

| model | eye (mV) | model_error_pct |
|---|---|---|
| before (the tree of f84cf64) | 23.58 | 26.6 |
| 1: each mux's own fit, the pulse overlap, the pad's band fit, the channel's tail, the post cell's transient current (the main cells from the held levels) | 19.88 | 38.2 |
| 2: the main cells' currents fitted in transient, no droop | 20.18 | 37.2 |
| 3: the post cell's own steering and its path's delay | 25.45 | 20.8 |
| 4: the cells' droop | 31.83 | 0.96 |
| 5: the pulse generator's edges in the lane | 32.01 | 0.41 |

Beside attempt 1, the same model with abutting pulses gave 24.47 mV, and with
the main MSB mux's fit on all four muxes 26.38 mV: on this line the eye moves
several mV for each term, which is why the single-symbol cursors, not the eye,
chose the fixes.

## Runs of this tree

Bench lane (`benches/lane.py lane --corner C [--channel 12db] --extracted
build/extracted/txout.spice`: block simulations at the corner, the logic trains on
the model, the whole transistor lane at the codes found, the extracted output
stage and the other blocks schematics, then the model on the same bits), after
this change; "before" is the same bench on the tree before (12db: this tree's run
of it; nominal: the CI run of the README, codes 13 / 13, 17 / 14, 15 / 12):

| corner, channel | codes found: DCC / post | transistors | model | model_error_pct | before |
|---|---|---|---|---|---|
| tt_1v80_25C, 12db | 13 / 15 | 32.14 mV | 32.01 mV | 0.41 | 26.64 |
| tt_1v80_25C, nominal | 13 / 11 | 71.07 mV | 76.49 mV | 7.62 | 7.36 |
| ss_1v71_85C, nominal | 17 / 12 | 72.62 mV | 75.07 mV | 3.37 | 10.3 |
| ff_1v89_0C, nominal | 15 / 11 | 69.64 mV | 73.89 mV | 6.10 | 3.04 |

Every run: 256 bits, 0 errors on transistors. The model's worst-case eyes by peak
distortion of its own single-symbol run at those codes: -18.8 / 41.2 / 44.3 / 39.7
mV (this time over the whole response it holds, not 20 post cursors). The nominal
rows stay under the row `model_agreement`'s 20 %; the 12db row is the row
`model_agreement_12db`'s figure once bench lane12 runs it under signoff.

Two more transistor lanes at fixed codes (`benches/lane.py lane --corner C
--channel NAME --dcc D --post P --extracted build/extracted/txout.spice`: no
training, so the bench prints no model figure), the model replayed on their bits
at the same codes with the params of `make train-channels` at the corner (its
block simulations of this tree):

| corner, channel, codes | transistors | model | error |
|---|---|---|---|
| ss_1v71_85C, 12db, DCC 17 / post 15 (the codes training left there) | 20.27 mV | 19.64 mV | 3.1 % |
| tt_1v80_25C, 4db, DCC 13 / post 5 (the code the search found there) | 112.14 mV | 129.40 mV | 15.4 % |

On the 4 dB ladder the model is 15 % high: its level means lie 5 % beyond the
transistors' (-240.7, -79.0, 80.2, 238.3 against -229.1, -73.9, 75.6, 226.9 mV),
where they lie 3 % beyond on the nominal line and 4 % on the 12 dB one: the
excess grows with the content the line lets through, as the steeper edges of the
model's pad pulse say (below). With the tail exponents of all four muxes at 2
(not fitted) the three tt errors were 13.9 / 5.6 / 5.1 % (4db / nominal / 12db),
at 3 14.9 / 7.1 / 3.2 %: not the term that sets it. The lane's 15 fF bias-line
wires and the DCC bias's load on vbn in the characterisation moved no fit (the
droop 0.09 / 0.12 ns again).

Training across the channel family on this model (`make train-channels`): the
nominal and step60 ladders train at every corner, the closed one is flagged; the
12 dB ladder trains at tt only and the 4 dB ladder fails at tt and ss, on the far
end's model (`notes/model-farend-small-eye.md`, `notes/model-farend-4db-check.md`).

## Cost
The characterisation grew by the pulse generator's deck (10 s at tt), the PRBS7
segments in the output stage's transient (47 s against about 28 s) and the fits
(13 s of Python for the four muxes, the cells, the droop and the post cell); the
model's own runs by the tail's recursion (a few multiplies a step). The worst-case
eye is two short play runs of the model (36 ns each) where it was a convolution in
Python.

## Still open

- The main cursor after the 12 dB line is 3.7 % high (44.42 against 42.84 mV):
  the model's pad pulse has the transistors' flat top but steeper edges (it
  reaches 98 mV 50 ps after its half-rise, the transistors 75 ps). On the 4 dB
  ladder the model's eye is 15.4 % high at tt (above): within the 20 % that the
  rows allow elsewhere, but the margin the model's search finds there is larger
  than the transistors would give.
- The droop has no slower part: the model's held level on the 12 dB line settles
  3 % beyond the transistor lane's (`notes/model-channel-tail.md`).
- Single-symbol runs were made at tt on the 12 dB line only.
