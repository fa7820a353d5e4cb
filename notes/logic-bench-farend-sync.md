# farend_rnm: after a bootstrap the far end mislabelled its first symbols and lost lock

Bench `logic` (`tb/logic_tb.sv`, `benches/logic.py`), model/params_tt.txt (typical,
placeholder clock path), nominal channel, the real RTL.

## What failed
Case 7 (restart): the second training ended with post code 14 where the first gave
12 (both train_done, margin 36 mV). The far end's trace (`+fe_trace`) showed every
post code 0 to 13 of the second search failing at offset 0 (120 to 256 errors in
256 symbols), although the bench's own far end had measured 28 to 36 mV of margin at
codes 9 to 13 just before. The far end bootstrapped again and again: windows that
followed a bootstrap had 2 to 4 symbols whose decision differed from the checker's
expected level and an eye of -150 to -450 mV at every phase; the next window then
jumped to another phase and lost lock (66 to 190 such symbols).

## Cause
The self-synchronising checker forms the expected level from bits 7 and 6 before
it. A bootstrap window does not advance the checker, so for the first 4 symbols
after it (7 bits) the expected levels still use bits decided before the bootstrap.
Those symbols were added to the level statistics under wrong labels; one wrong label
puts a sample of one level among another's and makes the window's eye negative at
every phase, so the phase of the "largest" eye was a guess, often a closed one.
The first training had locked at code 4 by luck of that guess.

## Fix
`model/farend_rnm.sv`: the first `SYNC_SYMBOLS` = 4 symbols after a bootstrap feed
the checker but not the statistics (a small fix to the model, made from the logic
bench). With it the restart found the same codes (DCC 17, post 12, 36 mV, 564 word
clocks), and every case of the bench passed. The model harness (`model/tb_rnm.sv`,
`benches/model.py` build and run on model/params_tt.txt) then gave: nominal
train_done in 561 word clocks, DCC 17, post 13, 36 mV (before the fix: 559, post 12,
36 mV; codes 12 to 15 lie within one STEP, see `notes/logic-bench-margin-ties.md`);
closed channel train_fail cause 2 after 507 (before: 509); 45 % and 55 % in: DCC 27
and 5, train_done in 881 and 871 word clocks (before: 897 and 850).
