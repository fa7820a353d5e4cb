# rtl: assertions, and what each simulator and reader made of them

- Seen: `rtl/` had no assertion, and the logic bench's two concurrent properties
  (never train_done and train_fail together, post_therm a thermometer) held by the
  way the RTL computes those outputs, so neither could catch a slip.
- Fix: immediate assertions in clocked blocks at the end of `rtl/adsteer_tx.sv`,
  `rtl/regs.sv` and `rtl/prbs7.sv` inside `` `ifndef SYNTHESIS ``, each written
  apart from the logic it checks (the thermometer from a shift of POST_CODE, the
  register rule from the previous edge's bus, the lock from the recurrence run on
  from the tail), with counters of passed and failed checks that the benches read
  (`docs/registers.md`, Assertions in the RTL).
- Met on the way:
  - Icarus 13 takes no concurrent assertion: `assert property (@(posedge clk)
    disable iff (...) ...)` is a syntax error at `disable iff`, and without it
    "sorry: concurrent_assertion_item not supported" (`-gsupported-assertions`
    only drops them). Immediate assertions run in both simulators, so the unit
    bench and the reset test (Icarus) check them too.
  - Icarus 13 gave `$isunknown` = 1 for a 38-bit concatenation of known signals
    (`{dcc_trim, post_therm, train_done, train_fail, reg_rdata}`, all 0 or 1);
    one `$isunknown` a signal gives the right answer, and a deliberate X on
    `dcc_trim` made `a_known_word` fire in the reset test.
  - Verilator 5.046 compiles assertions in by default (`--assert` is accepted,
    `--no-assert` leaves them out: their pass-action counters then stay 0, which
    bench logic's case 13 reports). A failed assertion's `$error` stops the run at
    the first one (`$stop`), `--no-stop-fail` does not change that; the run-time
    `+verilator+error+limit+N` does, so bench logic reaches its end and counts the
    failures.
  - Verilator's lint (`-Wall`) warned SYNCASYNCNET when a check block tested the
    word domain's reset synchronously (the flops reset on it asynchronously), and
    PROCASSINIT for counters given a value in their declaration: the check blocks
    have the reset in their event list, and the counters start in an `initial`.
  - Yosys: `read_slang` defines SYNTHESIS unless given `--no-synthesis-define`
    (with it, slang elaborates the check blocks and refuses them as flops it
    cannot model); `read_verilog` defines it too; the stock flow passes `-D
    SYNTHESIS --ignore-assertions` to slang.
