# flow: the logic through the stock OpenROAD flow (bench flow)

Failures met while building bench flow (`benches/flow.py`, `flow/`), each with its
cause and fix. Figures of the runs are in the last section.

- Seen: `set_power_activity -input_ports clk_word -density 0.25` stopped with
  STA-0310 ("activity cannot be set on clock ports"), once for each clock.
  Cause: OpenSTA takes a clock port's activity from its `create_clock` alone.
  Fix: the judge sets no activity on the clock ports; both clocks are primary
  ports of the logic (no divided clock), so their two transitions a period come
  from their `create_clock` of 8 and 4 ns. The data and bus inputs get theirs with
  `-density` (flow/judge.tcl).
- Seen: the flow's SDC files (`1_synth.sdc`, `4_cts.sdc`, written by `write_sdc`)
  hold no `set_timing_derate`, though flow/adsteer_tx.sdc sets it.
  Cause: OpenSTA's `write_sdc` does not write derates; the flow's stages read the
  SDC that the stage before them wrote.
  Fix: the derate is in the project's SDC, which the flow reads in synthesis and
  again after clock-tree synthesis (flow/post_cts.tcl), and the judge sets it again
  in its own session. The figure `derate_pct` is not read from an SDC file: the
  judge reads it back by its effect, the rising clock arrival at every register's
  clock pin with the derate set and with it removed (late and early; the smallest
  of the four figures of the two corners is printed).
- Seen: `sta::vertex_worst_arrival_path` returned NULL on a register's clock pin in
  a fresh session. Cause: no timing had been updated yet. Fix: the judge calls
  `sta::worst_slack_cmd max` before each read of an arrival.
- Seen, not a failure: the detailed router's first iteration left 30 violations;
  later iterations cleared them (route log "Number of violations = 0", and the
  judge's own `drt::check_drc` on 6_final.odb counted 0 markers at both corners).
- Seen, not a failure: the two clock trees are not balanced with each other: at
  ss_100C_1v60 the clock network delay is about 0.87 ns to the clk_word registers
  and 0.52 ns to the clk_load registers. The word-to-load crossing (`drv_q` through
  the 2:1, `tog_q` through the XOR) still meets setup and hold with the derate
  (worst clk_load setup +1.18 ns at slow, on `first_q` through the 2:1 into
  `tx_data_o`).

## Runs

- Run 1 (outside signoff, `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk
  ... finish` into build/flow/work, then `python3 benches/flow.py --judge-only`):
  flow 7 min 29 s wall, 7 min 9 s user CPU (one core). Judge (three openroad
  sessions) 18 s. Figures: route_violations 0 (0 DRC markers, 0 unrouted of 1908
  signal nets), setup / hold slack +0.867 / +0.089 ns at ss_100C_1v60 (OpenRCX max
  rules), +2.619 / +0.061 ns at ff_n40C_1v95 (min rules), derate read back 5.00 %
  on 393 clock pins, 1796 cells (6395 instances with taps, fill and decap), core
  46556 um2, logic power 7.02 mW at tt_025C_1v80 (nominal rules, activity of
  flow/judge.tcl). The worst hold at both corners is the removal check of the load
  domain's reset register (`rst_load_q`) at the `tx_data` flops, +0.06 ns at fast.
- Run 2 (`signoff sim signoff/lane.toml flow`, no corner; work folder under
  `$SIGNOFF_DIR`): 8 min 58 s wall, 8 min 0 s user and 14 s system CPU (flow 520 s,
  judge 17 s). The same figures to every digit printed as run 1; signoff: all six
  rows met (route_violations 0, setup_slack_slow +0.8672 ns, hold_slack_slow
  +0.0886 ns, setup_slack_fast +2.6192 ns, hold_slack_fast +0.0606 ns, flow_derate
  5 %).
- The energy budget with that power (`model/energy.py --corner tt_1v80_25C --dcc 15
  --post 12 --lane-pj 4.33 --flow-power build/flow/work/logic_power.txt`, ngspice
  slices on the schematic): logic 7.020 mW, 0.8775 pJ/bit; lane and logic 5.330
  pJ/bit without the far end's share, 6.809 pJ/bit with it; the lane's budget alone
  4.453 pJ/bit against bench lane's 4.33 (a figure given on the command line, not
  rerun).
