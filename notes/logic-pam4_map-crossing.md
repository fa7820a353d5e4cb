# pam4_map: the half select sat in the word-to-load crossing

- Seen: in the third trial flow run (`build/rtl/flow/`, placed and clock-tree
  database timed with placement parasitics, 5 % derate, ss Liberty) the worst
  setup slack of the whole design was +0.17 ns, on `tx_data_q`: the path from
  `tog_q` (clk_word) through the XOR with `tog_load_q`, a buffer tree for its 32
  loads and the 2:1, into the clk_load register 4 ns later, with the skew between
  the two clock trees on top. The first run had +0.93 ns on the same path after
  routing: the margin moved with each clock tree.
- Cause: the select of the 2:1 was computed inside the 4 ns crossing, so its
  fan-out buffering was in the crossing too.
- Fix: a load-domain register `first_q` holds the select for the next load edge
  (`~(tog_q ^ tog_load_q)`), so the crossing is `drv_q` through the 2:1 and `tog_q`
  through one XOR into one flop; the select's fan-out is a load-domain path of a
  full period. The map check of `tests/test_rtl.py` (60 words, both halves, the
  latency of docs/registers.md) passes unchanged.
- With this and the checker's five stages (`notes/logic-prbs7-checker-depth.md`),
  a fourth trial run of the stock flow (sky130hd, CORNERS slow fast,
  CORE_UTILIZATION 40, clocks of 8 and 4 ns, 1.6 ns input and word-clock output
  budgets, 0.8 ns on `tx_data`, `rst_n` a false path; config in the build area
  only) routed with 0 violations; timed one corner a session on the routed
  database with OpenRCX (kit max rules at ss, min at ff), propagated clocks and
  the 5 % derate: setup +0.91 ns and hold +0.27 ns at ss_100C_1v60, setup
  +2.68 ns and hold +0.13 ns at ff_n40C_1v95. These are trial figures, not the
  project's flow bench.
