# rtl: Yosys's read_verilog -sv refused two SystemVerilog forms

- Seen: `read_slang` read the first cut of `rtl/` without a warning, but
  `read_verilog -sv` stopped with "syntax error, unexpected TOK_ID" at a `return`
  in a function (`rtl/prbs7.sv`) and at `state_q inside {...}`
  (`rtl/train_seq.sv`).
- Cause: Yosys's own reader does not take `return` in a function or the `inside`
  operator.
- Fix: the function assigns its result to its name, and the state test is written
  as explicit comparisons. Both readers now take `rtl/` and `synth -top
  adsteer_tx` runs through; the flow can use either front end.
