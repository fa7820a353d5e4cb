# The clock-path characterisation failed on a detector of the wrong polarity

Seen: with the duty detector's comparator inputs swapped (the planted fault
tests/faults/dutydet_inputs_swapped.patch), benches/clockpath.py characterise()
raised "detector gave up = 0 ...: its threshold lies outside the swept window",
so bench model would have crashed. signoff counts a crash as no catch, and a
real layout slip of that kind would have shown as a bench error rather than as
the wrong duty code it causes.

Cause: the detector run sweeps vp - vn through the comparator's threshold from a
known side and expected the first decision of a detector with up = 1 for
vp > vn; any other start was read as a threshold outside the window.

Fix: flip_bracket(..., allow_inverted=True) tells the two apart: a sweep that
starts with the other decision and flips exactly once is a detector of inverted
polarity; one that never flips still raises. characterise() returns
det_polarity, benches/model.py writes it as dutydet_polarity, and
model/dutydet_rnm.sv decides up with that sign. On the faulted copy at
tt_1v80_25C the polarity read -1, the duty loop on the model stepped to code 31
and failed its check (cause 1), and bench model printed train_cycles = 8001
(the time-out count), missing its row, without a crash.

Also met: closed_channel_flagged counted any train_fail before the time-out, so
on that faulted copy a duty-loop failure flagged the closed channel too. It now
needs fail cause 2 (no post-tap code opens the eye).
