# tb: the first benches did not align the two clocks' rising edges

- Seen: the first cut of `tb/reset_tb.sv` and `tb/rtl_unit_tb.sv` started both
  clocks low (`always #2 clk_load = ~clk_load; always #4 clk_word = ~clk_word`), so
  `clk_load` rose at 2, 6, 10 ns and `clk_word` at 4, 12, 20 ns: every word edge
  fell on a falling load edge, not on a rising one as the interface asks. A
  printout of the reset release (rst_n at 32 ns, internal reset at 44 ns) showed it.
- Why it matters: the 2:1 of `pam4_map` relies on the aligned edge (the load edge
  that coincides with a word edge must still see the old word and toggle); with
  misaligned clocks that case is never simulated, so the checks would pass on an
  RTL that fails on the real clocks.
- Fix: `clk_load` starts high, so both rise at 4, 12, 20 ns (and `clk_load` also
  at 8, 16, ...). The map check (`tests/test_rtl.py`) passes with the aligned
  edges, with the latency of `docs/registers.md`.
