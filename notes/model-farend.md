# farend_rnm: the far end bootstrapped on a still line and never recovered

Model, `benches/model.py --corner tt_1v80_25C model --no-clockpath` (placeholder
clock path), nominal channel.

## What failed
Training ended with `train_fail`, cause 2: every post code got about 190 errors in
256 symbols at offset 0, and the far end never reported an eye (no phase had four
ordered level means). The same waveform, sliced in Python with thresholds
0 and +-mean|v| at its best phases and checked with the self-synchronising PRBS7
rule, gave 0 errors in 1000 bits.

## Cause
The far end bootstraps in its first window (256 symbols from time 0): thresholds
0 and +-mean|v|, slicer phase of the largest mean |v|. Before reset release the
logic sends a constant -3, so every phase had the same mean |v|: the bootstrap
took phase 0, a phase where this channel's eye is closed. Its decisions were wrong,
so the checker's expected levels were noise, so no phase ever had ordered means
and the thresholds and phase were never updated again.

## Fix
A window in which no phase has four ordered level means starts the bootstrap
again (on the data then present). With it, training on the nominal channel ended
with `train_done` after 578 word clocks (post code 14, margin 36 mV), and the
closed channel still ended with `train_fail` (cause 2, 16 of 16 codes failing).
The first post codes (0 to 7) were measured while the far end was still settling;
they failed with or without it (the played eye at code 0 is closed, -22 mV).

# farend_rnm: the slicer could not reach the middle of the eye, and the check failed

Model, `benches/model.py` train, nominal channel, after the fix above.

## What failed
1. The far end settled on slicer phase 0 at every corner and reported eyes of
   56 to 61 mV at post codes 10 to 15, where the played PRBS7 eye (measured by
   `benches/lanemeas/eye.py`) was 62 to 80 mV.
2. With that fixed, training ended with `train_fail`, cause 2, at tt and ff: the
   chosen code passed at its margin (36 mV), then failed the sequencer's check at
   the same margin with 2 to 17 errors.

## Cause
1. A UI was processed at phase 24 of a free-running frame, and all 25 samples of
   the frame were labelled with the symbol decided at phase pb. When the eye's
   middle lay near the frame's edge, the phases on the far side of it carried the
   next symbol under this symbol's label, so they could never win.
2. The check came right after the last code (15) was measured, so its count used
   the phase and thresholds of a window of code 15; and the live labels of the
   window came from the checker running at that phase. The margin found has under
   one STEP (4 mV) of slack, so a threshold moved by a few mV, or two mislabelled
   symbols, fail it.

## Fix
1. The far end decides half a UI after the sample at phase pb, so every phase is
   labelled with the symbol nearest to it in time; a change of pb moves the next
   decision by the signed shift (no symbol skipped or taken twice).
2. A request's count is made on the counted window itself: its samples are
   recorded; phase and thresholds come from that window, the expected levels are
   made again at that phase from the checker's state at the window's start, and
   the window is sliced once more. With both fixes training ends with `train_done`
   at tt (559 word clocks, code 12, 36 mV), ss (596, code 14, 40 mV) and ff (574,
   code 13, 36 mV), and the closed channel ends with `train_fail` cause 2 at all
   three. This reads the interface's "phase and thresholds of the previous window"
   as the window being counted; with the literal previous window the check at the
   found margin fails as in 2.
