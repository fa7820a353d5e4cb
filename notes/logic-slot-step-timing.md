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
- Fix, first: both candidate steps (for a judgement of 1 and of 0) made from
  registers alone, the four codes after each and their range bits; the judgement
  only selects one of two 20-bit vectors. The next run (same bench) still missed:
  -1.5728 ns slow (hold +0.1678; fast +1.0539 / +0.0417), worst path from A's and
  B's parity register through the phase mux into a +-1 adder that synthesis made
  as a ripple of four fa_1 (about 0.95 ns each at ss_100C_1v60), into the codes.
- Fix, second: each code's + 1 and - 1 and its at-0 / at-31 bits are made once
  from the code registers (an incrementer and a decrementer a phase, shared with
  the common step); the slot step only chooses among them. Next run: -0.0186 ns
  slow, through the slot tracking's judgement (the reading count's adder, the
  majority, the detector's run of agreeing judgements and its compare).
- Fix, third: each majority taken from the count so far and this reading
  (count >= half with a 1, > half with a 0: no adder behind it), and the slot
  tracking's run and its TRACK_AGREE compare made for both judgements from
  registers. Next run: -0.0824 ns slow, now the four-code sum behind DCC_CODE
  (CTRL.dcc_ovr's mux, then a 4-operand adder of fa_1 into its register).
- Fix, fourth: DCC_CODE's sum taken from the registered pins (dcc_trim_q), so it
  reads the mean a clock after the pins change. The runs are in notes/flow.md.
- With the chopped slot loop (flow runs 18 and 19): -0.0646 ns slow through the
  slot judgement's chop XOR; with the step's two code sets swapped by the chop
  state instead, -0.0405 ns, now the duty loop's flip compare: state_q's decode
  (which detector the reading takes) ahead of the majority, the compare against
  first_q and the common step into code_q.
- Fix, fifth: the reading's states as flags of their own, set from state_d
  (duty_st_q, slot_st_q; the tracking state is done_q), so the reading's mux
  starts at a flop; assertion a_state_flags checks them against state_q. Run 20:
  +0.0167 ns slow, met.
