# Logic bench: the RTL's assertions stopped the run, and fired on an unknown reset

Bench `logic` (`tb/logic_tb.sv` through `benches/logic.py`, Verilator `--assert`)
and the unit bench (`tb/rtl_unit_tb.sv`, Icarus), after the assertions of
`rtl/train_seq.sv` and `rtl/regs.sv` were added.

## What failed
1. In Icarus every assertion fired once at the first rising edge (time 4 ns):
   state, ids and counters all unknown.
2. In Verilator a failing immediate assertion with `$error` stops the run at the
   first failure (its error limit is 1 by default): the bench would end without its
   `failures = N` line, which `benches/logic.py` reports as a broken run, not as a
   caught failure.

## Cause
1. The unit bench's `rst_n` starts at 0 without an edge, so the word domain's
   synchronised reset is unknown until the first clock; `if (!rst_ni) ... else`
   takes the else branch on an unknown reset.
2. Verilator's runtime default `+verilator+error+limit+1`.

## Fix
1. The assertions are checked only while the reset is known and released
   (`else if (rst_ni === 1'b1)`).
2. `benches/logic.py` runs the bench with `+verilator+error+limit+1000000`; each
   assertion also counts its failures (`sva_fail_n`), which case 13 adds to
   `failures`. Immediate assertions in a clocked block (not `assert property`) so
   that Icarus, which has no concurrent assertions, runs them too; the counts
   (answers taken, late answers refused, edges checked, longest wait, longest
   training) show that each was reached.
