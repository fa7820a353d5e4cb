# train_seq: a restart took the far end's late answer to an older request

Logic, `rtl/train_seq.sv` and `rtl/regs.sv` (the FE_CMD / FE_STAT handshake), found
on the signed-off tree with the far end answering after a restart.

## What failed
With `CTRL.dcc_ovr` set, a restart while a far-end request was outstanding: the
sequencer took the old FE_STAT within 4 word clocks of the restart, so code 0 got
code 2's count and code 1 got code 3's; docs/registers.md said "a late answer never
matches".

## Cause
A request toggled FE_CMD.req and an answer was FE_STAT.ack equal to req. A restart
did not resynchronise the toggle, so after it the new request's toggle could equal
the ack already in FE_STAT (or the late answer's): one bit cannot tell two requests
apart once a start has happened between them, and FE_STAT holding an old value
looked like a fresh answer.

## Fix
- FE_CMD[15:12] is a request id, one more (mod 16) for each request and never reset
  by a start (the first after reset is 1; FE_STAT resets to id 0). The far end
  answers FE_STAT = {id, lock, count} ([15:12], [11], [10:0]).
- The register block flags each write of FE_STAT for the clock after it
  (`fe_new_o`); the sequencer takes an answer only from such a write whose id is
  that of its current request. A late answer carries an older id and is refused;
  the far end then sees the new id and answers it (it serves one request at a time:
  the new request waits for the old window, 21 word clocks at most on the model,
  inside REQ_TIMEOUT).
- Assertions (`ifndef SYNTHESIS`): `a_answer_id` in train_seq (an answer taken only
  from a fresh write with the current id), `a_fe_new` in regs (the flag follows
  exactly a write of FE_STAT, which changes only by a write).

## Shown by
- Unit bench (`tb/rtl_unit_tb.sv`, `tests/test_rtl.py`
  `test_training_refuses_a_late_answer_after_a_restart`, Icarus): far end answering
  20 word clocks after each request, `dcc_ovr` set, a restart 5 clocks after the far
  end saw its third request: the late answer is refused (`sva_refused` 1), and the
  training ends train_done at the post code and margin of the same training without
  the restart (post 8, 36 mV), with three more requests than it (the three before
  the restart). With the id compare removed it takes the late answer, its assertion
  fires 27 times and the training ends train_fail.
- Logic bench (`benches/logic.py`, case 10 `late_answer_refused`, model/params_tt.txt):
  restart with request 5 outstanding, one late answer refused, train_done in 606
  word clocks at post 13, margin 36 mV, as case 1. The planted test bug
  `tests/faults/logic_handshake_id_ignored.patch` (the id compare removed) makes
  case 10 (train_fail cause 2, post 13 at 40 mV) and case 13 (28 assertion failures)
  fail: `failures = 31`.

## Cost
Bench flow (`make flow`, the stock OpenROAD flow, sky130hd) on this tree: 1972 cells
(1919 before), core 49153 um2 (47746), 410 clock pins (404: the id's three more
bits, the lock seen, the cause's third bit, the answer flag), logic power 7.23 mW
(7.06); route violations 0; setup / hold slack +1.020 / +0.136 ns at the slow
corner (+1.089 / +0.176 before), +2.619 / +0.087 ns at the fast (+2.618 / +0.110).
Yosys's generic synthesis counts the same cells with and without the assertion
blocks.
