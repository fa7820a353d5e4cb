# prbs7: the checker's ones count was too slow for 8 ns at the slow corner

- Seen, first cut: a static timing check outside the flow (Yosys `synth`,
  `dfflibmap` and `abc -D 8000` on `sky130_fd_sc_hd__ss_100C_1v60`, then OpenSTA
  with ideal clocks, no wires, 5 % derate; `build/rtl/sta/`) put the checker's
  error-count register at -2.9 ns of setup slack on the 8 ns word clock: 10.6 ns
  from `word_q` through the recurrence XORs, a 64-input ones count and the
  saturating add, all in one clock.
- Seen, second cut (count in four registered groups of 16, then their sum, then
  the add): a trial run of the stock flow (`build/rtl/flow/`, sky130hd, slow and
  fast corners) still gave -0.62 ns at the slow corner after clock-tree synthesis,
  and -0.89 ns once routed (OpenRCX extraction with the kit's max rules, 5 %
  derate, ss Liberty), on a group register: the loop `cnt = cnt + bit` was synthesised as one chain of
  seven full adders (`sky130_fd_sc_hd__fa_2`, about 1 ns a sum output at ss).
- Seen, third cut (groups of 8 as trees, then one sum of the eight groups, then
  the add): a second trial flow run gave -0.15 ns at the slow corner after
  clock-tree synthesis (the flow's own figure, no derate), now on the sum of the
  eight groups.
- Seen, fourth cut (groups of 8 as trees, two sums of four groups, their sum,
  the add): the second run's placed and clock-tree database, timed with placement
  parasitics, the 5 % derate and the ss Liberty, still gave -0.62 ns on the sum,
  -0.31 ns on the 16-bit add into CHK_ERR and -0.03 ns on the groups of 8 (the
  sum's stage of this cut is the one of the third cut).
- Cause: a running sum in a loop is a chain, not a tree; the flow maps adds to
  ripple chains of `fa` and `ha` cells, about 1 ns a sum output and 0.45 ns a
  carry at ss, so a 16-bit add (one carry through 16 bits) or three levels of adds
  do not fit 8 ns with the derate.
- Fix: five registered stages: ones in eight groups of 8 as a carry-save tree of
  full and half adders (three levels), two sums of four groups, their sum, the add
  to a running count split in a low and a high byte with the carry between them
  registered (count = 256 x (hi + carry) + lo at every clock), and a saturated copy
  that CHK_ERR reads. The checker's latency is three word clocks longer than the
  first cut's (errors of the word on the pins at edge k are in CHK_ERR after edge
  k+5); the count is exact and saturates at 0xFFFF (unit bench cases `checker` and
  `checker_rand`, the latter against `check_prbs7` on random words, 20 and 2600 of
  them).
- The lock (`notes/logic-prbs7-checker-lock.md`) replaced the recurrence's breaks in the
  first stage by the differences from a registered expected word, one XOR and one
  OR deep before the groups of 8.
