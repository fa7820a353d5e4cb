# logic: the slot loop's choice of code drifted the common mode

- Seen: the first cut of the slot loop (rtl/train_seq.sv) chose a detector's code
  by a turn counter of its own, advanced at every step whatever the judgement:
  A alternated c2 / c0, Q rotated c0, c1, c2, c3, each with the sign of the
  judgement. Worked by hand on the unit bench's slot plant (tb/rtl_unit_tb.sv,
  A = c2 - c0 > 0), a detector at its zero judges 1, 0, 1, 0, ...: A stepped
  c2 - 1, c0 - 1, c2 - 1, c0 - 1 and Q c0 - 1, c1 - 1, c2 - 1, c3 - 1. The
  detector's own quantity dithered as it should, but every code walked down: a
  common-mode drift of one code per four steps of Q, about 5 codes (3 % of duty)
  over the 64 steps the loop may take, which no duty detector is read against
  during the slot loop.
- Cause: the step's effect on the sum of the four codes (the common mode, which
  the duty loop had set) was left to the sequence of judgements.
- Fix: of a detector's candidate codes, the step takes the one whose change of
  the code sum has the sign opposite to that detector's previous step (a parity
  bit for A and B, bit 0 of Q's rotation). Steps of one direction still alternate
  c2 / c0 and c3 / c1 and rotate over c0..c3 for Q, so a detector's steps cancel
  in the other detectors' quantities; a detector at its zero now moves one code
  back and forth. Each detector adds 0 or -1 (A, Q; their first step lowers the
  sum) or 0 or +1 (B, its first step raises it) to the sum, so it stays within
  4c - 2 .. 4c + 1 of the duty loop's common code c and the rounded mean
  (DCC_CODE) stays c. Checked in tests/test_rtl.py against a reference of the rule
  (slot_reference) on three plants, and the sum window on every step.
