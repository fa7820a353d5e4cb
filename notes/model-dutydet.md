# dutydet_rnm: a duty of exactly 50 % and no detector offset fail the duty check

Model, tt_1v80_25C, placeholder clock-path figures (no offset), 50 % injected.

## What failed
The duty loop stopped at code 17 and its check failed (cause 1): at code 16 the
detector still read 1 after the settling time.

## Cause
With the placeholder table, code 16 gives exactly 50.0 % (the edges are placed
on the 1 ps grid), so the averaged duty error decays towards zero from above and
never crosses a zero threshold: the model's comparator has no offset of its own
to break the tie, which the transistor detector always has.

A first placeholder offset of 0.1 % failed the same way at 55 % injected: code 6
gives 55 - 10 x 0.49 = 50.10 %, exactly the threshold (cause 1 at code 5).

## Fix
The model's duties move on a 0.1 % grid (edges on the 1 ps grid over a 1 ns
period); the placeholder offset is 0.05 % of duty, which no duty on that grid
equals. With it, on model/params_tt.txt, training ends with train_done at 45 %
injected (DCC code 27, 897 word clocks) and at 55 % (DCC code 5, 850 word clocks).
With the clock-path bench's
figures (`benches/clockpath.py`, `det_offset_pct`, `det_tau_ns`) the measured
offset decides. The injected duties of the duty row (45 and 55 %) do not sit on
such a tie.
