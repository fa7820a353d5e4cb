# train_seq: the post search checked at its own edge, on windows shorter than the pattern

Logic (`rtl/train_seq.sv`) with the far end's model (`model/farend_rnm.sv`), found
on the signed-off tree; the figures of the first two items are those found there,
not rerun in this change.

## What failed
1. On an easy channel (less loss than nominal) at ff_1v89_0C the search found a code
   with 44 mV of margin and the final check at 44 mV counted 2 errors: train_fail
   cause 2 on an eye open at every code. The check then asked one STEP below the
   margin it found (`notes/logic-train-check-margin.md`), which had already failed at
   ff on the nominal channel before that change with the check at the margin itself.
2. Small open eyes (5 to 10 mV) on a very lossy channel were reported as "no post code
   opens the eye" (cause 2) while the far end had simply never locked: FE_STAT had no
   lock bit, so the sequencer could not tell the two apart
   (`notes/model-farend-small-eye.md`).
3. The search decided on one 256-symbol window, shorter than the 508-symbol period
   the far end sees (PRBS7's 127 symbols against the four mux slots), so two windows
   of one code could read its margin a STEP apart (`notes/logic-bench-margin-ties.md`).

## Cause
The margin found is the largest multiple of STEP that passed in one window, so the
eye's edge lies anywhere from it to a STEP above; the check re-measures in another
window. With a window shorter than the period, the other window holds other patterns
and its worst case may be a few mV lower, more than a STEP on an easy channel whose
ISI patterns spread widely. And an answer carried only a count: "locked, errors" and
"not locked" were one answer.

## Fix
- The far end's window is `FE_WINDOW` = 508 symbols, one whole period: on the
  noiseless model two windows of one code count alike (the logic bench's case 1 now
  asks for equality between the search and the bench's own far end, and gets it).
- The check asks at the margin less `CHECK_GUARD` = 8 mV (two STEPs; at 0 when the
  margin is smaller): one STEP for the margin's quantisation (0 .. 4 mV of slack
  left), the second for a count that varies from window to window by up to a STEP,
  as a receiver's noise makes it. It costs nothing where the eye opens (MARGIN
  keeps the margin found) and still fails a code whose eye shrank by more than that
  (unit bench: a revisit 10 mV worse fails, 2 and 6 mV worse pass; logic bench case
  11: counts up to 6 mV worse, seeded, trains).
- FE_STAT[11] is the far end's lock; the search treats an answer that is not locked
  as errors at that code, and with no code passing it fails with cause 4 (far end not
  locked) when no answer of the search was locked, cause 2 (eye closed) when one was.
  STATUS's cause field is three bits ([4:2]); the done bits moved to [5] and [6].
- Cases that test it: logic bench cases 9 (a far end that never locks: cause 4),
  11 (a count that varies), 12 (the 12 dB channel, near threshold: post 15, margin
  8 mV, check at 0 mV), 4 (closed channel: cause 2 still).

## Runs of this change
- `make model CORNER=...` (benches/lane.py model, extracted output stage
  build/extracted/txout.spice, block simulations at the corner), one corner at a
  time: tt_1v80_25C train_cycles 860, DCC / post 13 / 13, margin 36 mV,
  closed_channel_flagged 1 (cause 2 after 618 word clocks, 16 of 16 codes failing);
  ss_1v71_85C 820, 17 / 14, 36 mV, flagged 1 (578); ff_1v89_0C 780, 15 / 12, 36 mV,
  flagged 1 (538). The codes are those of the signed-off tree (13 / 13, 17 / 14,
  15 / 12, margin 36 mV at each); the trainings are longer (723 / 659 / 610 there)
  since a request now takes 22 word clocks instead of about 12.
- `make train-channels` (the same netlist, 2026-12-20): every channel and corner
  ends with the signed-off tree's codes and margins; the 12 dB ladder train_done at
  post 15 with 8 / 4 / 12 mV (tt / ss / ff), the check at 0 / 0 / 4 mV; the closed
  channel cause 2 at every corner, the far end locked at all 16 codes there. The
  table is in README.md ("Training across a family of channels").
- bench logic (`make logic`): `failures = 0`, 16 case lines over three channels.
