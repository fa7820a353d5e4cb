# model: qdet_rnm and Verilator's zero-delay warning

## What failed
`verilator --lint-only model/rnm_pkg.sv model/qdet_rnm.sv` (Verilator 5.046)
stopped on two ZERODLY warnings: "Value of # delay control statically unknown.
Assuming it can be #0", on the two delayed assignments whose delays are read from
the parameters at start. The same command on model/dcc_rnm.sv stops the same way
(the model build passes -Wno-fatal, so it was not seen there).

## Cause
A delay held in a variable is unknown to the linter, which assumes it may be 0.

## Fix
Both delays are range-checked at start (at least 1 ps), and a lint_off ZERODLY
/ lint_on pair with a comment surrounds the two assignments. The plain lint
command passes.
