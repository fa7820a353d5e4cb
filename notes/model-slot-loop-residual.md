# The slot loop on the model: it ends with 4.5 to 8.5 ps of slot skew left

Model, duty-loop build (`benches/model.py` `build(clock_path_only=True)`), mode duty
to STATUS slot loop done (`+duty_end_mask=a0`), model/params_tt.txt (tt_1v80_25C,
nominal devices, txout extracted), the logic of this tree (train_seq's slot loop:
A, B, Q in turn, one code a step, ends when each has reversed twice).

## What was seen
| injected | copy moved (+rise_ps_k<q>) | codes found, phase 0 / 90 / 180 / 270 | slots (ps) | skew | word clocks |
|---|---|---|---|---|---|
| 50 % | none | 13 / 13 / 12 / 13 | 249.5 / 250.0 / 247.5 / 253.0 | 5.5 ps | 826 |
| 50 % | k90 +8 ps | 13 / 13 / 13 / 13 | 245.5 / 254.0 / 246.5 / 254.0 | 8.5 ps | 866 |
| 50 % | k90 -8 ps | 12 / 13 / 12 / 14 | 247.5 / 249.0 / 251.5 / 252.0 | 4.5 ps | 826 |
| 50 % | k90 +6, k180 -4, k270 +8 ps | 14 / 12 / 14 / 12 | 246.5 / 253.0 / 247.5 / 253.0 | 6.5 ps | 1346 |
| 45 % | none | 21 / 21 / 20 / 21 | 249.5 / 250.0 / 247.5 / 253.0 | 5.5 ps | 946 |

(k180 +8 ps and k270 -8 ps give the k90 -8 ps row exactly: the slots depend on the
copies' edges only through the handovers.) The whole model's training
(`make model CORNER=tt_1v80_25C`) ends the same way: 13 / 13 / 12 / 13, skew 5.5 ps,
train_cycles 1420. With all four codes at the duty loop's 13 the skew is 1.0 ps
(slots 249.5 / 250.0 / 250.5 / 250.0).

## Cause (as the traces show it)
At the duty loop's end A and B sit at their zero (within 0.5 ps: a 1 ps edge grid),
so their first judgements step and step back at once; each such pair is a reversal,
and every A or B step moves Q's quantity by one code (about 6 ps of the 1 ns), so Q
reverses too without its own error having been removed. The end rule (each detector
reversed at least twice) is met after about 12 steps with one code still off or,
with k90 +8 ps, with the four codes back where they started (Q's error of 16 ps
untouched). The model's detectors read the slots as the formulas say (the play runs
of `tests/test_model_sv.py` at known codes and edges).

## Not fixed here
The loop is the logic's (train_seq); the model is unchanged by this. The slot
tracking in mission mode moves the codes on afterwards (the logic bench's case
slot_track: 8.7 -> 3.1 ps in 4000 word clocks).
