# Duty loop: which side of the detector's flip to keep, and the model's view of it

Seen: bench duty under signoff at tt_1v80_25C with five mismatch samples missed
duty_mismatch: 52.53 % and 52.18 % in two of ten samples (45 % and 55 %
injected), while the nominal cases sat at 50.47 % (45 % in) and 50.10 % (55 % in).

Causes, two:
1. The duty loop kept the first code past the flip, F. From below (45 % in, first
   reading dd_up = 0) that is a code that reads dd_up = 1: its duty lies within a
   step above the detector's threshold, which itself sits above 50 % by the
   detector's systematic offset (+0.07 to +0.42 % of duty, benches/clockpath.py
   at the three corners). From above (55 % in) F reads 0 and lies within a step
   below it. So a 45 % input ended about one step (0.8 % at tt) higher than a 55 %
   one.
2. The model gave all four corrected phases one shift table, the mean of the four
   dcc copies, while the transistor detector reads phases 0 and 180 only. In a
   mismatch sample those two copies differ from the mean (0.48 % in signoff's
   sample 5 at 55 %), so the logic on the model stopped half a step from where the
   transistor detector would have flipped.

Fixes: rtl/train_seq.sv keeps, of F and the code before it, the one that reads
dd_up = 0 (the check already visits both), so both directions end on the low
side of the detector's threshold. model/dcc_rnm.sv takes the table of its own
copy (dcc_shift_pct_k<phase>_<code>, from the four duties that the clock-path
bench measures at each code), so the model's detector sees phases 0 and 180 as
the transistors do. Rerun, signoff sim duty at tt_1v80_25C: 49.65 % (45 % in),
50.10 % (55 % in); mismatch samples 48.60 .. 51.47 % over the ten.
