# logic: the slot loop never ended on detectors that read their history at zero

## What failed
Bench duty at tt_1v80_25C with 45 % injected (`signoff sim signoff/lane.toml duty
--corner tt_1v80_25C --samples 10 --at duty_in_pct=45 -j 2`), the RTL of the
chopped slot loop (end rule: a detector settled when its latest step reversed the
one before, a pass over after two settled rounds in a row): the nominal run and
mismatch sample 1 (the two that had ended when the run was stopped) ended their
training on the model in train_fail cause 5 (SLOT_STEPS steps without an end),
after 1706 and 1666 word clocks, codes 21 / 21 / 20 / 22 and 20 / 22 / 19 / 23
(phase 0 / 90 / 180 / 270). The bench stops there, so no transistor check ran.

## Cause (the nominal run's trace, `model/duty/trace.txt`)
From the slot loop's start (word clock 427, common code 21) every detector
stepped up, up, down, down (A's c2, B's c3, Q's c1 each over 20 .. 22) in a cycle
of four rounds: at code 21 each quantity sat at its zero, and the model's
detector there reads the side its filters came from (slotdet_rnm's comparator
on an RC-filtered quantity that the model's 1 ps edge grid puts at exactly zero;
a real comparator's hysteresis does the same). Such a detector reverses only
every other round, all three on the same rounds, so two settled rounds in a row
never came. The unit bench's plant, a sign with no memory, never showed it.

## Fix (rtl/train_seq.sv, its header; docs/registers.md "Training sequence" 1b)
A detector is settled in a round when its step of that round or of the round
before reversed the step before it; a pass ends when all three settled in three
rounds in a row (each has reversed at least twice in its last four steps).
SLOT_STEPS stays 32 (about 26 steps a pass now). The unit bench has a plant with
that memory (`+slot_hyst=1`: a detector exactly at its zero reads as it last read
away from it); `tests/test_rtl.py` runs it at zeros (0, 0, 0) and (-4, 5, -3),
steps equal to the reference's, both passes ended. On that plant the old rule
ended in cause 5 at all nine zero settings tried in the reference; the new one
ends at eight of them ((3, -2, 1) needs more than 32 steps a pass).

## After the fix
The same two model runs (this branch's RTL, the runs' own params.txt, the
duty-loop build): nominal train_done, codes 21 / 20 / 21 / 21, the model's slot
skew 5.1 ps, 1651 word clocks; sample 1 20 / 21 / 20 / 22, 1.1 ps, 1851 word
clocks. The whole bench duty runs on this fix are in the note on the closed
slot loops under mismatch ("clock path: the per-phase loops closed ...").
Bench logic (`python3 benches/logic.py`, model/params_tt.txt regenerated on this
tree) passes all 26 cases with the new rule: case 20 skew 5.58 ps, case 24 5.70
ps (case 20's plus the offsets, within its 3 ps), 792 CPU s.
