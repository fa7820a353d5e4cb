# dcc: the bank's charge went through the join switches, so the reach upward fell with temperature; two ramps and a NAND

## What failed
At typical devices, 85 C, with 45 % injected on the bench's 1 GHz phases, the
duty loop walked to code 31, the top, and ended `train_fail`, fail cause 1, at
1.80 V and at 1.89 V (bench duty under `signoff sim signoff/lane.toml duty
--corner tt_1v80_25C --at duty_in_pct=45 --at temp=85 --at vdd=V --samples 0`,
on the tree before this change; bench dutylane exited at its training the same
way). The lane then ran at DCC 31 and post 0 unless the loop went on. 55 % was
met there (codes 6 and 5). No row ran typical devices at 85 C; the rows
`duty_hot_typical`, `duty_hot_typical_loop` and bench dutylane's three
`duty_lane_hot_typical_*` rows of `signoff/lane.toml` now do, and failed on that
tree. Row `duty_hot_fast` (ff devices, 1.89 V, 85 C) had the same end at 45 %
and was pending after three attempts (notes "dcc: the pull-up mirror ran in
triode", "dcc, attempt 2", "dcc, attempt 3").

## Cause
The earlier dcc charged node a (the node that also made the rising edge) from
the core pfet and, through two 4 um join switches in series, a bank of MIM
units on node x. In a probe deck (one dcc as dcc_tb's 50 % copy, code 31, local)
x stood at 0.313 V when a crossed vdd / 2 at 25 C and at 0.246 V at 85 C; at the
end of the bank's charging 0.28 / 0.21 V, while a went on to 1.27 V. The bank
lagged a by the current times the switches' resistance, about 0.6 V: what a code
adds is one unit's capacitance times (V_threshold - I R), the small difference of
two large terms, and R grows with temperature. So the whole step shrank to 0.68
of its 25 C value at 85 C at tt (codes 0 / 16 / 31 on dcc_tb: 42.85 / 51.81 /
60.78 % at 25 C, 42.85 / 49.13 / 55.07 % at 85 C), while code 0, which joins no
unit, did not move. Wider join switches gave the step back (8 um each: 0.83 of
25 C) but loaded a and b, which make the rising edge: +29 ps at tt and a 58 ps
rising-edge spread over the codes (exploration decks).

## Fix: spice/dcc.sp (its header has the sizes and figures)
Two ramps, one for each output edge, merged by a NAND:
- rising edge: the earlier dcc's rising path (starved pull-down into node a, the
  5 / 4 um first inverter, the keeper), with no bank and no join; its pull-up
  waits for the falling-edge stage (an enable pfet on bq in series with the core
  pfet), so node a falls after the other stage and is back at vdd before in
  rises;
- falling edge: node aq, pulled to vss at once while in is high, and charged
  after in falls by 56 mirror units on vbp (a copy of Iref, 0.6 mA) through an
  8 um switch, with the bank on aq itself: each leg's own switch carries only its
  own share, so no switch's resistance takes charge from the step; the bank's
  units are lvt nfet capacitors (gate at vdd, channel on the leg), which follow
  the gate oxide (+/- 3.7 %) where a MIM unit this small moves +33 / -24 % with
  the kit's capacitor corner;
- out = not nand(b, bq): out rises with b (bq rose 65 .. 125 ps before it) and
  falls with bq (b falls 48 .. 86 ps after it).
Sized so that the rising edge from the ckbuf's input is the earlier dcc's within
-2.0 .. +1.8 ps at seven corner points (the timing plan was set on it): nd = 18
units set its starved part and two load devices (an off nfet's drain on a, an
nfet gate on b) its gate-delay part.

## Result
dcc_tb (schematic, this netlist; the cross points through a local wrapper of
`benches/run_block.py` whose header is `benches/corners.py` header_of()):

| point | code 16 error | codes 0 / 16 / 31, 50 % in | step a code | best code 45 / 55 % | rising edge from the ckbuf's input (earlier dcc) | rise spread |
|---|---|---|---|---|---|---|
| tt_1v80_25C | -0.17 % | 42.91 / 49.76 / 56.97 % | 0.35 .. 0.49 % | 26 / 6 | 422.7 ps (422.5) | 0.76 ps |
| tt devices, 1.80 V, 85 C | +0.14 % | 43.11 / 49.79 / 57.01 % | 0.33 .. 0.49 % | 26 / 5 | 425.5 ps (427.2) | 0.68 ps |
| tt devices, 1.89 V, 85 C | +0.55 % | 43.48 / 50.18 / 57.56 % | 0.32 .. 0.50 % | 25 / 5 | 398.7 ps (400.6) | 0.59 ps |
| tt devices, 1.80 V, 0 C | -0.33 % | 42.79 / 49.72 / 56.93 % | 0.36 .. 0.49 % | 26 / 6 | 422.0 ps | 0.79 ps |
| ss_1v71_85C | -0.77 % | 41.51 / 48.68 / 56.23 % | 0.38 .. 0.51 % | 28 / 8 | 531.8 ps (533.8) | 2.74 ps |
| ss devices, 1.71 V, 0 C | -0.94 % | 41.49 / 49.11 / 56.84 % | 0.42 .. 0.53 % | 27 / 8 | 534.1 ps (532.3) | 5.04 ps |
| ff_1v89_0C | -0.36 % | 43.62 / 49.86 / 56.73 % | 0.29 .. 0.46 % | 26 / 5 | 343.2 ps (345.1) | 0.54 ps |
| ff devices, 1.89 V, 85 C | +0.60 % | 44.24 / 50.54 / 57.54 % | 0.30 .. 0.47 % | 25 / 3 | 352.8 ps (354.4) | 0.38 ps |

The earlier dcc on the same deck: steps 0.41 .. 0.61 % (tt), 0.37 .. 0.57 %
(ss_1v71_85C), 0.32 .. 0.43 % (ff_1v89_0C), 0.61 .. 1.20 % (ss devices 0 C),
0.23 .. 0.29 % (ff devices 85 C); code 16 +1.80 / -0.60 / -0.87 % at tt 25 C /
tt 85 C 1.80 V / tt 85 C 1.89 V.

Bench duty (`signoff sim ... duty --corner C --at duty_in_pct=D --at temp=T --at
vdd=V --samples 0`; the code the logic's duty loop found, the worst corrected
phase; the clock path's characterisation gave code 31 +7.52 % at tt 25 C and
+7.56 % at tt 85 C with 45 % injected, where the earlier dcc gave +10.35 / +4.63 %):

| point | 45 % injected | 55 % injected |
|---|---|---|
| tt_1v80_25C | 26, 49.95 % | 5, 49.76 % |
| tt devices, 85 C, 1.80 V | 26, 49.97 % | 4, 49.51 % |
| tt devices, 85 C, 1.89 V | 25, 50.10 % | 3, 49.46 % |
| ss_1v71_85C | 28, 49.85 % | 8, 49.94 % |
| ss devices, 1.71 V, 0 C | 27, 49.91 % | 7, 49.64 % |
| ff_1v89_0C | 26, 50.06 % | 4, 49.86 % |
| ff devices, 1.89 V, 85 C (row duty_hot_fast) | 24, 49.68 % | 1, 49.48 % |
| tt_1v80_25C, mismatch samples 1 .. 5 | 25 .. 27, 49.37 .. 50.51 % | 4 .. 5, 49.15 .. 49.79 % |

The whole transistor lane (`signoff sim signoff/lane.toml lane` or `dutylane`,
extracted output stage, codes found by the logic on the model): 256 bits, 0
errors in each of bench lane at tt, ss and ff, bench dutylane at ss_1v71_85C
with 45 and 55 % and at typical devices, 85 C, 1.80 V and 1.89 V, with 45 and
55 %. Bench lane at ss_1v71_85C: smallest eye 72.99 mV, 0.40 UI, model error
13.03 %; retimers 64.1 / 132.7 ps setup / hold, main-mux setup 263.6 ps (the
clean-clone CI run of tree ded4338, the earlier dcc: 73.0 mV, 0.40 UI, 13.5 %,
66.1 / 130.4 ps, 263.6 ps). The CI run's figures of this tree are in the README.

## On the way
- Exploration decks (dcc_tb over codes 0 / 16 / 31 at seven points, one variant
  netlist each, local): with a 4 um ramp switch the ramp current at ss was the
  switch's, not the mirror's (spq at 1.5 V, the range 29 % at ss against 15 % at
  ff); 8 um gives the mirror 0.28 .. 0.42 V and the range 13 .. 15 % at every
  point. MIM units instead of the MOS ones: the range 2 x wider at ss than at ff.
  The q inverter 2 / 2 um raised bq after b at code 31 (rising edge spread
  60 ps); 6 / 8 um and a 6 um pull-down put bq 65 ps or more ahead.
- Operating points: the bias block and dccbias alone need gmin stepping at
  ff_1v89_0C (their direct solve fails there, with any dcc), and with this dcc
  dynamic gmin stepping gave up in 7 of dcc_tb's 33 operating points at
  ff_1v89_0C before true gmin stepping completed; dcc_tb now carries `* op:
  homotopy allowed` (`benches/run_block.py` then lets those lines through only
  when a stepping completed). Lane decks run to their operating point only
  (local): two candidates of this topology with floating nodes (the NAND's stack
  node, the deselected legs, the pull-up's middle node) printed a `singular
  matrix` warning at the lane's vdd in the direct solve, which the lane bench's
  error rule refuses; those nodes are now held (xnk, the hold-downs on not t_k,
  xrp), and 16 lane decks of this netlist at the three corners and at typical
  devices 85 C, codes from 0 to 31, reached their operating point with no such
  line (10 of them through dynamic gmin stepping, as 5 of 8 of the earlier
  dcc's lane decks did).
- The clock path's check run met `singular matrix` at the detector's
  preamplifier inside dynamic gmin stepping, after which true gmin stepping
  completed (tt_1v80_25C, mismatch sample 1, 45 %, code 27). The detector run's
  settlings already let that line through in a completed operating point;
  `benches/clockpath.py` now does the same for the code runs and, in its batch
  check run, for lines in ngspice's stderr that come before the last stepping
  note when that note says completed (`singular_in_stepping()`, tests in
  `tests/test_clockpath.py`). The same characterisation at ff_1v89_0C, 55 %,
  1.89 V failed once on its detector wave: two time points printed alike with
  7 digits (the lane deck's failure of note "Bench lane: the wave's time printed
  with 8 digits repeated itself at ff"); the clock path's decks now print 16.

## Not met, or not run
- Node peaks: dcc_tb's nodes reach 2.054 V at ff_1v89_0C (a and b; the earlier
  dcc's a 2.039 V) and 2.05 V at ff devices, 85 C; the ckbuf's output (the dcc's
  input) 1.99 V. Over the 1.95 V of row `clock_node_peak` (pending: bench duty
  prints no node peak) and of the project's row `dcc_node_rating`.
- Supply: 530 uA a dcc at tt (the earlier dcc 360 uA), input 29.2 fF (17.4 fF).
- The rising-edge spread over the codes is 5.0 ps at ss devices, 1.71 V, 0 C (a
  55 % input at the top codes).
- Bench dccstep (rows `dcc_step`, `dcc_monotonic`, `dcc_range`) is not built;
  the figures above are dcc_tb's.
- Not run: the DCC's jitter and supply sensitivity; mismatch at the cross points.
