# logic: the slot loop can end in a cycle with one detector off its zero

- Seen: bench logic on the typical model (model/params_tt.txt, its copies' offsets
  under 1.3 ps): the slot loop ends train_done at codes 12/13/13/14 (the duty
  loop's common code 13) with a slot skew of 8.72 ps on the model's pulses (case
  23's first figure), where all four at 13 give less. At those codes A and B stand
  one step above their zeros and Q two steps below (h0 3 ps early, h3 3 ps late).
  With copy 2 12 ps late (case 20) the loop takes the skew from 12.25 ps to
  5.5 .. 5.9 ps; the unit bench's plant converges as its reference does.
- Cause: each detector's step moves the other detectors' quantities (A's step of
  c0 or c2 moves Q by as much as A, B's of c1 or c3 too, Q's moves A or B), and
  the candidate is chosen by the code-sum parity alone, not by what the other
  detectors read. The three detectors then dither in a cycle in which each one
  reverses at its turn while the state they share is not the joint zero; an end
  rule on reversals cannot see it. Requiring the latest judgement of each to be a
  reversal as well as two reversals each (now in rtl/train_seq.sv) did not change
  the typical run's end codes.
- Not fixed here. A candidate choice that also answers the coupled detector (for
  A, c2 when Q's latest judgement agrees with A's, c0 when it does not; likewise
  B with Q, and Q's rotation with A and B) should break the cycle, at the cost of
  the exact sum window (4c - 2 .. 4c + 1) that keeps DCC_CODE at the common code;
  it needs the unit reference, bench logic and the flow again.
