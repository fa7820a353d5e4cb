# The slot loop ended off its zero, on its detectors' offsets, and the common tracking drifted

## What failed
1. Bench duty at tt_1v80_25C with 45 % injected (two mismatch samples): the slot
   loop on the model ended at codes 21 / 22 / 21 / 20, the model's slots 253 / 253 /
   247 / 247 ps (6.0 ps skew; 9.5 ps in sample 2). B (slots 2 + 3 against T/2) read
   -12.5 ps there: Q's rotating step had moved phase 270's code down while B wanted
   it up, and the end rule (each detector reversed twice) fired while B was still
   off.
2. A sign detector's loop ends at the detector's own offset. The transistor slot
   detector's random offset under the kit's mismatch is several codes (spice/slotdet.sp
   header: A about 3 ps sigma, Q beyond +-10 ps at tt), so the slots would end that
   far off on a chip.
3. The common duty tracking stepped 13 -> 15 after training with dd_up = 0 and
   dd_up90 = 1 held: the majority of nine alternating readings counts a
   disagreement as one direction (five of one detector against four of the other).
   After the slot loop the two pairs' duties differ on purpose, so it drifted.

## Cause
1. Steps shared between detectors (A on c2 or c0, B on c3 or c1, Q rotating over
   all four) made every detector move the others' quantities; the end rule counted
   reversals that another detector's step had caused.
2. No way in the loop to tell the detector's offset from the signal.
3. One majority over both duty detectors' readings.

## Fix (rtl/train_seq.sv, its header; docs/registers.md, "Training sequence" 1b and
"Duty tracking")
1. One code per detector: A moves c2, B c3, Q c1 (phase 0 the reference); a detector
   has settled when its last two steps went opposite ways; a pass ends when all
   three settled in two rounds in a row; SLOT_STEPS = 32 a pass (cause 5), a code
   leaving 0..31 cause 6.
2. Chopping: the detectors' new chop pin (sd_chop) swaps their sides. Pass 1 in chop
   0, pass 2 in chop 1 (readings inverted) from pass 1's codes, the codes kept the
   passes' mean per phase (phase 90's ties round down, 180's and 270's up), then
   the duty loop again on both duty detectors (the common re-centre). SLOT_P1 /
   SLOT_P2 read the passes' codes.
3. Common tracking: both duty detectors judged separately; a step only when both
   agree, TRACK_AGREE times in a row; a disagreement holds. Slot tracking: chop
   toggles every period, so each detector is judged alternately in chop 0 and 1;
   TRACK_AGREE judgements in a row (both chop states) one way step its own code, so
   within +-offset it holds.

## Figures after the fix (bench logic, `python3 benches/logic.py`, on the model,
model/params_tt.txt; the same in a +slot_only run)
- case 20, copy 2 12 ps late, no offsets: codes 13 / 15 / 13 / 16, slots 247.3 /
  250.0 / 249.9 / 252.9 ps, skew 5.61 ps (12.26 ps with all four at the common code).
- case 24, the same with offsets A +3, B -4, Q +12 ps: codes 13 / 15 / 14 / 16 (within
  one of case 20's), SLOT_P1 16 / 13 / 17, SLOT_P2 14 / 14 / 14, skew 5.55 ps.
- case 23, with those offsets: 20 000 word clocks of tracking held the codes within
  one (2 slot steps); copy 2 then 18 ps late: 6 slot steps in 6000 word clocks,
  skew 16.00 -> 0.41 ps.

## Still open
The residual skew of about 5.6 ps with or without offsets is the B / Q dither: B's
code c3 and Q's code c1 move each other's quantity by the same amount, so the two
dither together and a pass ends with c3 (or c1) one code from the centre of its
dither; the mean of two passes halves it only when the two passes end on opposite
sides. The target of about 3 ps is not met on the model.

Bench logic's full run on this tree: 26 cases, failures = 2, both in case 18
(track_stuck): its checks counted every change of the codes as a common step,
and the slot tracking's one-code steps now come beside them (23 changes for 13
common steps, TRACK 0x0deb). The check now compares TRACK[15:8] (common steps)
with the common code's walk, within one; not re-run after that change.
The full run after the slot loop's new end rule (note "logic: the slot loop never
ended on detectors that read their history at zero") and model/params_tt.txt
regenerated: 26 cases, failures = 0 (case 18: common walk 14 -> 0 in 16 steps and
to 30 in 44, TRACK 0x0ddb / 0x2bff); case 20 codes 13 / 15 / 14 / 16, skew 5.58 ps
(12.25 ps at the common code); case 24 13 / 15 / 13 / 16, SLOT_P1 15 / 12 / 16,
SLOT_P2 15 / 13 / 15, skew 5.70 ps; case 23 held within one over 20 000 word
clocks (1 slot step), then 16.00 -> 0.41 ps.
