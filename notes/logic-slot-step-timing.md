# logic: the slot step missed the word clock's setup at the slow corner

- Seen: bench flow (`python3 benches/flow.py`, build/flow/work) on the first cut of
  the slot loop: setup slack -2.3789 ns at the slow corner (ss_100C_1v60, extracted
  wires, 5 % derate), hold met; fast corner met (+1.0481 / +0.0868 ns). The worst
  path: train_seq's state register, the reading count's adder (ones_sum), the
  majority (the judgement), the phase of the slot step chosen from the judgement,
  a 4-to-1 mux of that phase's code, the +-1 adder and its range bit, into the code
  registers (11.40 ns of arrival against 9.0 ns).
- Cause: the step's phase depended on the judgement of the same clock, so the
  code mux and the adder sat behind the majority.
- Fix: both candidate steps (for a judgement of 1 and of 0) are made from
  registers alone, the four codes after each and their range bits; the judgement
  only selects one of two 20-bit vectors. The run after the change is in
  notes/flow.md.
