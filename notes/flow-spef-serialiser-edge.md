# flow: the judge timed no wires, and tx_data was budgeted on the wrong edge

Bench flow's judge (`flow/judge.tcl`) and the SDC (`flow/adsteer_tx.sdc`) as they
stood at commit f84cf64, the failures found in them, their causes and fixes, and
the slacks before and after. Every figure below is from `benches/flow.py`
(sky130hd, one CPU) or from a replay of its 6_final.odb, timed one Liberty corner
a session: slow = ss_100C_1v60 with the kit's OpenRCX max rules, fast =
ff_n40C_1v95 with the min rules, propagated clocks, the 5 % derate early and late.

- Seen: the judge printed the slacks of a timer with no wires in it. On run A's
  6_final.odb (below), without the SPEF round trip,
  `report_parasitic_annotation -report_unannotated` listed 2132 drivers
  unannotated, every driver pin of the design.
  Cause: `extract_parasitics` leaves its result in the database and not in the
  timer; the stock `final_report.tcl` writes the SPEF and reads it back.
  Fix: each judge session (slow, fast and the power session at typical) writes its
  extraction as SPEF (`define_process_corner`, `write_spef`) and reads it back
  before timing, and again after the SDC (a `set_load` after `read_spef` is timed
  wrongly until the SPEF is read again). The bench now prints
  `unannotated_drivers`: the drivers that report lists whose net has a load
  (the judge writes the load count of every driver pin's net beside it), summed
  over both corners. With the round trip it lists 47 drivers at each corner on
  run A's layout (38 clock-tree dummy loads, two tie cells' unused outputs,
  seven half adders' unused sums), none of them with a load: 0.
- Seen: the SDC budgeted `tx_data` against the rising edge of `clk_load`
  (`-max 1.0`, `-min 0.0`, 4 ns after the launch), but every serialiser takes its
  bus on the rising edge of `ld`, and the lane's `ld` is `~clk_load`
  (`model/tb_rnm.sv`, `tb/logic_tb.sv`; bench lane applies the bus 2 ns after
  `ld` rises): the bus has half a load period, not a whole one. Timed on the
  falling edge with the SPEF read back, run A's layout missed setup at slow by
  0.349 ns on `tx_data[1]`: the flop's clock-to-q (0.869 ns) and a delay buffer
  (`clkdlybuf4s15_1`, 0.485 ns) that the flow had put on the output to meet the
  rising edge's hold budget of 0 ns.
  Cause: the budget's edge was not the serialiser's.
  Fix: `-clock_fall` on both output delays of `tx_data`; budgets from the lane's
  own input timing, measured for this (`benches/blocks/ser4in_tb.sp`: the
  input flops behind the load buffer need the bus from 150 ps after the `ld`
  pin's edge until 260 ps after it, worst corners), with a margin for the route:
  `-max 0.3`, `-min -0.5` ns; clock uncertainty 0.2 ns (setup) and 0.05 ns (hold)
  on both clocks.
- Seen: the word-to-load crossing worked only because of a zero-cycle hold
  between the two clock trees: at the load edge aligned with a word edge,
  `tx_data` took symbols 16..31 from `drv_q`, and `first_q` the old `tog_q`,
  while both were changing at that same edge. The timer passed it (two
  unrelated clocks, no uncertainty), with the `clk_word` tree 0.5 to 0.7 ns
  later than the `clk_load` tree at slow (run A: 1.15 to 1.27 ns against 0.59
  to 0.66 ns at the crossing's registers).
  Cause: the 2:1 read the word domain at every load edge.
  Fix (`rtl/pam4_map.sv`): the middle edge takes the whole word (symbols 0..15
  onto `tx_data`, symbols 16..31 into a load-domain register `second_q`), the
  aligned edge puts `second_q` out; `tog_q` is taken on the falling edge of
  `clk_load` (`tog_fall_q`), 2 ns either side of its change. No word-domain
  output is used at an aligned edge. Same order and latency on `tx_data`; the
  unit bench's map and line checks pass unchanged (`tests/test_rtl.py`).
  Left as it was (rtl/adsteer_tx.sv): the load domain's reset register
  `rst_load_q` takes `rst_copy_q` at every load edge, meant to release at a
  middle edge. Released one edge early (the aligned edge's race, at reset
  release only), the load domain would take `drv_q` at one aligned edge (its
  first value against its reset value) and follow `tog_fall_q` from the next
  edge on.
- Seen: the first run of that RTL (run B) met setup at slow by only 0.049 ns, on
  `tog_q` into `tog_fall_q`, a half-period path that carries the skew between the
  trees (`clk_word` 1.245 ns, `clk_load` 0.676 ns) and the setup of a
  falling-edge flop with reset (`dfrtn_1`, 0.380 ns at slow).
  Cause: the reset on a register that needs none.
  Fix: `tog_fall_q` and `second_q` have no reset (with the clocks running in
  reset they take the word domain's reset values; `first_q` and `tx_data_q`,
  which read them, are held in reset); `first_q` leaves reset at 0, so the load
  domain's first edge (an aligned one) takes `second_q`, not `drv_q`. Run C:
  +0.152 ns on that path.
- Seen: in run C the derate read back printed 1.39 % at slow and 0.66 % at fast.
  Cause: the read-back divided clock arrivals counted from the rising source
  edge; `tog_fall_q` is clocked through an inverter, so its pin's rising arrival
  comes from the falling edge, 2 ns later, and the 5 % of its latency became
  a small part of that. Fix: the judge subtracts the source edge's time (from
  the path's tag) before dividing: 5.00 % at both corners, on the same run.

## Runs and slacks

- Run A: the tree at f84cf64 (`python3 benches/flow.py --work DIR`, outside
  signoff): the same figures to every digit as the README's (the
  clean-clone CI run). Replays of its 6_final.odb with a scratch copy of the
  judge's timing steps (not committed): with the SPEF round trip and the old
  SDC; then the same with the old budgets on `clk_load`'s falling edge.
- Run B: the new judge and SDC (first budgets, `-max 0.6`) and the RTL with
  `tog_fall_q` and `second_q` reset (outside signoff).
- Run C: as run B with the budgets of the table in the SDC and no reset on
  `tog_fall_q` and `second_q` (outside signoff; judged again after the
  derate read-back's fix). The final run of this tree is in the flow note
  (`notes/flow.md`, "Runs").

| ns | slow setup | slow hold | fast setup | fast hold |
|---|---|---|---|---|
| run A as published (no SPEF in the timer, rising-edge budgets) | +1.0889 | +0.1764 | +2.6178 | +0.1103 |
| run A, SPEF read back, rising-edge budgets | +0.5399 | +0.2603 | +2.5656 | +0.1413 |
| run A, SPEF read back, the old budgets on the falling edge | -0.3491 | +0.2603 | +0.5720 | +0.1413 |
| run A's layout judged by the new judge and SDC (old RTL) | +0.1509 | +0.2103 | +1.0720 | +0.0913 |
| run B | +0.0490 | +0.2755 | +0.8540 | +0.0789 |
| run C | +0.1391 | +0.2205 | +1.0819 | +0.0792 |

In run C the worst setup at slow is `reg_rdata[1]` (+0.139 ns, an output of the
word domain, now with the 0.2 ns uncertainty), then `tog_q` into `tog_fall_q`
(+0.152 ns) and `tx_data[10]` (+0.193 ns); the worst hold at both corners is the
removal check of word-domain registers in `train_seq` (+0.079 ns at fast).
The timer still checks hold from `drv_q` into `tx_data_q` and `second_q` at the
aligned edge, though there the 2:1 passes `second_q` and `second_q`'s own sample
is not used: +1.010 ns at slow, +0.301 ns at fast.

The logic's power (typical session) now counts the wires: 7.06 mW on run A's
layout as published, 8.30 mW on the same layout with the SPEF read back, 9.05 mW
in run C (33 more registers and the flow's repairs for the new budgets).
