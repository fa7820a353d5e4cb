# dcc, attempt 3: the timing ramp on its own node, a following it through one switch

Not in this tree: the netlist is commit a03bef2 (branch `dcc3`), run beside this
tree and not merged (node x over the kit's rating, 36 % more supply, twice the
input capacitance, a rising-edge spread of 13 .. 36 ps over the codes at ss
devices, and bench duty's deck stopped at the cross points). 'spice/dcc.sp' below
is that netlist; this tree's spice/dcc.sp is the lane's earlier DCC.

## Status
Attempt 3 at the DCC's rows (duty_hot_fast, the step, the node rating, the
rising edge's delay). spice/dcc.sp holds it; spice/dccbias.sp is unchanged.
Met: row duty_hot_fast's 45 % half in bench duty's clock-path deck at ff devices,
1.89 V, 85 C (code 26, 50.36 .. 50.39 %), its 55 % half in dcc_tb and the deck's
characterisation (the deck's check run failed its error rule), the rising
delay (within 3 ps of the previous dcc at the five points), the step at tt
and at ff 85 C. Not met: node x above 1.95 V (1.985 V at tt, 2.058 V at ff
85 C), the supply (489 against 360 uA at tt), the input (35 against 17 fF),
the step and the rising-edge spread at ss (low codes 0.06 .. 0.2 % a code,
top 0.68 % at ss 0 C; 13 / 36 ps), 45 % at ss_1v71_85C needing code 30, the
falling edge's mismatch, bench duty's deck at ss devices 0 C (its error rule).
Not run: bench lane, signoff, layout.

## What attempt 3 changed, and why
The second design (notes/clk-dcc-bank-join-lag.md) charged node a and, through
two series join switches, the bank; the bank lagged a by the bank's current
times the switches' resistance, which grows with temperature, so the step at
85 C was 0.7 .. 0.8 of its 0 C value, and its MIM units moved with the kit's
capacitor corner (+28 / -24 %), which the cross points pair with the slow and
fast devices. Here:
- the ramp current (60 mirror units on vbp, saturated: xsx 20 um) goes into a
  node of its own, x, which carries the bank; no switch carries the bank's
  charge but each leg's own switch (its own leg's current only), and node a
  follows x through one 10 um lvt switch that carries only a's share (a lag of
  R_j C_a, a time, not a code-dependent loss of charge);
- the bank units are nfet capacitors in inversion (gate on vdd), whose charge
  to 0.47 vdd moves 4.88 .. 5.19 fC over the five points where a MIM unit's
  moves 3.35 .. 4.85 fC;
- the rising path (pull-down, core nfet, first inverter, restoring chain,
  keepers) is the previous dcc's device for device; xcp is 3 um (was 6) because
  node a also carries the wider join's drain.
The join's gate j is and(b, d), a nand and an inverter (high from out's rise until a crosses the first
inverter's threshold): the previous dcc's d and b conditions in one switch.

## Result (dcc_tb, schematic, 32 codes; the previous dcc in brackets, as notes/clk-dcc-bank-join-lag.md records it on the same bench)
The cross points are the corner's devices, supply and resistors / capacitors
at the other temperature (as `make duty-cross`), run through a local wrapper of
`benches/run_block.py` that adds them to benches/corners.py's table, so the
header is header_of(); the wrapper is not in the tree.

| point | rise c16 | rise spread | step a code | code 16 | 45 %: code, duty | 55 %: code, duty | largest node | supply a dcc |
|---|---|---|---|---|---|---|---|---|
| tt_1v80_25C | 248.2 ps (249.5) | 3.84 ps (1.91) | 0.34 .. 0.52 % (0.41 .. 0.61) | +0.68 % (+1.80) | 26, 49.80 % (21) | 3, 49.84 % (4) | 1.985 V (x) (1.951 a) | 489 uA (360) |
| ss_1v71_85C | 310.8 ps (311.1) | 13.31 ps (2.93) | 0.06 .. 0.58 % (0.37 .. 0.57) | -1.18 % (-0.16) | 30, 49.87 % (27) | 8, 49.93 % (8) | 1.880 V (x) (1.851 d) | 453 uA (334) |
| ff_1v89_0C | 202.3 ps (204.8) | 1.10 ps (0.78) | 0.31 .. 0.48 % (0.32 .. 0.43) | -0.50 % (-0.06) | 27, 50.06 % (27) | 5, 50.12 % (3) | 2.070 V (x) (2.039 a) | 520 uA (370) |
| ss 1.71 V 0 C | 315.5 ps (316.5) | 35.56 ps (46.5) | 0.12 .. 0.68 % (0.61 .. 1.20) | +1.38 % (+6.60) | 23, 50.14 % (15) | 2, 50.10 % (5) | 1.895 V (x) (1.871 d) | 438 uA (355) |
| ff 1.89 V 85 C | 203.8 ps (206.6) | 1.26 ps (0.58) | 0.30 .. 0.48 % (0.23 .. 0.29) | +0.58 % (-1.37) | 25, 49.85 % (31 47.18) | 2, 50.05 % (3) | 2.058 V (x) (2.035 a) | 553 uA (368) |

rise c16: input pin to output at vdd/2, 50 % copy, code 16. From the ckbuf's
input instead (tpd_rise_buf_c16_ps, a probe added to the bench, which counts
the ckbuf's extra delay into this dcc's larger input): tt_1v80_25C 425.2 ps against 422.5 ps for the previous dcc (a local run of this bench at code 16) (pin to output 248.2 against 249.5 ps); ss_1v71_85C 538.5 ps against 533.8 ps for the previous dcc (a local run of this bench at code 16) (pin to output 310.8 against 311.1 ps); ff_1v89_0C 346.2 ps against 345.1 ps for the previous dcc (a local run of this bench at code 16) (pin to output 202.3 against 204.8 ps).
Input capacitance 35.1 fF at tt (the previous dcc 17.4 fF), most of it xsx's
20 um gate.

Bench duty's clock-path deck outside signoff (`benches/clockpath.py`:
characterise, search, check; cross points through the same kind of local
wrapper):

| point | injected | code found | corrected k0 / k90 / k180 / k270 |
|---|---|---|---|
| ff devices, 1.89 V, 85 C | 45 % | 26 | 50.389 / 50.384 / 50.370 / 50.356 % (dcc_rise_spread_ps 0.80) |
| ff devices, 1.89 V, 85 C | 55 % | search code 2, failed: the deck's error rule (the check run's operating point: singular matrix at the detector dummy in dynamic gmin stepping); characterised code 0: 49.540 %, code 4: 50.823 % | |
| ss devices, 1.71 V, 0 C | 45 % | failed: the deck's error rule (a code run's operating point in the characterisation: singular matrix at the detector dummy in dynamic gmin stepping) | |
| ss devices, 1.71 V, 0 C | 55 % | failed: the deck's error rule (a code run's operating point in the characterisation: singular matrix at the detector dummy in dynamic gmin stepping) | |
| tt_1v80_25C | 45 % | 27 | 50.357 / 50.353 / 50.340 / 50.325 % (dcc_rise_spread_ps 1.06) |

Mismatch (the kit's mismatch on, tt, dcc_tb at code 16, through a local runner;
a seed's draws differ between this netlist and the previous dcc's): seeds 1 .. 15: rising delay 243.2 .. 254.3 ps, sd 3.31 ps; falling 250.6 .. 261.0 ps, sd 3.43 ps (the previous dcc, seeds 1 .. 5 / 1 .. 15: rising sd 3.48 / 3.21 ps, falling 2.29 / 2.46 ps, the second design's note).
Bench duty's deck at tt_1v80_25C, 45 %, mismatch seeds: seed 1: code 27, 50.453 / 50.799 / 49.754 / 49.983 % (phases 1.05 % apart); seed 2: code 26, 50.512 / 49.295 / 49.779 / 48.674 % (phases 1.84 % apart); seed 3: code 26, 50.019 / 49.943 / 50.205 / 49.942 % (phases 0.26 % apart); seed 4: code 28, 50.651 / 51.562 / 49.762 / 51.792 % (phases 2.03 % apart); seed 5: code 27, 50.560 / 49.970 / 49.987 / 49.625 % (phases 0.94 % apart); the previous dcc (the second design's runs, seeds 1 .. 5): codes 21, 23, 22, 22, 22, phases 1.61, 1.11, 0.89, 0.44, 1.34 % apart.


## What is met, and what is not
- Met in the runs above: row duty_hot_fast's 45 % half in bench duty's deck at
  ff devices, 1.89 V, 85 C (code 26 of 31, 50.356 .. 50.389 %: five codes to
  spare; the second design needed code 31); its 55 % half in dcc_tb (code 2,
  50.05 %) and in the deck's characterisation (49.54 % at code 0, 50.82 % at
  code 4; the search found code 2), but the deck's check run at code 2 failed
  its error rule (below), so the row's 55 % half is not shown in bench duty's
  deck. The rising edge's delay within 1.3 / 0.3 ps of the previous dcc at tt /
  ss_1v71_85C (pin to output; ff_1v89_0C: 202.3 against 204.8 ps). The step at tt (0.34 ..
  0.52 %), at ff_1v89_0C (0.31 .. 0.48 %) and at ff devices 85 C (0.30 ..
  0.48 %). From the ckbuf's input (which counts the ckbuf's extra delay into
  the larger input) the rising edge is +2.7 / +4.7 / +1.1 ps against the
  previous dcc at tt / ss_1v71_85C / ff_1v89_0C (425.2 / 538.5 / 346.2 against
  422.5 / 533.8 / 345.1 ps).
- Not met:
  - node x: 1.985 V at tt, 2.058 V at ff devices 85 C (2.070 V at ff_1v89_0C). When in rises,
    xsx's 20 um channel charge and gate overlap go into x, which the mirror has
    taken to within 0.1 V of vdd by then (a kick of about 0.17 V at code 31);
    neither a charge-cancelling pfet on inb (inb moves after in) nor a wider
    reset (its own overlap adds to the kick) took it under 1.95 V.
  - supply: 489 uA a dcc at tt against 360 uA: the 0.6 mA ramp current flows
    whenever in is low until x reaches vdd (x is not stopped after the
    crossing: a series cut pfet starved the mirror, an nfet clamp too).
  - input capacitance 35.1 fF against 17.4 fF (xsx's gate); from the ckbuf's
    input the rising edge is given above (tpd_rise_buf_c16_ps).
  - at ss devices (85 and 0 C): the low codes move 0.06 .. 0.2 % a code and the
    top ones up to 0.58 % (85 C) and 0.68 % (0 C, coarser than 0.6 %); 45 % at
    ss_1v71_85C needs code 30 of 31; the rising edge moves 13.3 / 35.6 ps over
    the codes, in the 55 % copy at the top codes, where the falling delay
    (373 ps at code 31, ss_1v71_85C) leaves a too little of the 450 ps low half
    to return to vdd through xcp 3 um.
  - the falling edge's mismatch spread: sd 3.43 ps over seeds 1 .. 15
    against 2.29 ps (seeds 1 .. 5) and 2.46 ps (1 .. 15) for the previous dcc
    (the second design's runs; a seed's draws differ between the netlists).
  - bench duty's deck at ss devices, 1.71 V, 0 C (45 and 55 %) and the 55 %
    check at ff devices 85 C: the deck's error rule stopped them (an
    operating point whose dynamic gmin stepping met a singular matrix at the
    detector dummy's node, then completed by true gmin stepping, which the
    deck lets through only in its detector run). tt_1v80_25C passed. The
    operating point there is marginal and moves with small changes of the
    netlist: with the unselected legs floating the characterisation failed at
    ff 85 C (code 8); with them held it passed and the check at code 2 failed;
    with the nand's inner node held too (an nfet, gate c) the check passed
    (50.165 / 50.165 / 50.151 / 50.148 % at code 2) and the characterisation
    failed, as with that nfet 0.42 um or the hold-downs 0.5 um.

## Cause (of the step and range at ss)
At ss devices a follows x's slow ramp, and the first inverter and c's pfet see
it: the falling path (a's rise, b's fall, c's rise) is slower at ss than the
rising path, whose a falls on the fixed pull-down. The cut of the join
(nand(b, d)) decides how much of a's last swing the ramp still sets: cut
early (a 2 um nand pfet, this design), a at the low codes ends its swing on
xkp and xcp, whose pull depends on b's fall at 1.71 V, so the low codes move
little; cut late (0.5 um), a drags the bank up after the crossing and the
rising edge moves at the top codes. Neither setting held both at ss; the
exploration (below) did not find one.

## Not done
- A cut of x's ramp current after the crossing that does not starve the
  mirror (for the supply and node x), the input capacitance, the ss step and
  range; bench lane, signoff, layout; mismatch at the cross points; bench
  duty's deck at ss_1v71_85C and ff_1v89_0C, and at tt with 55 %.

## Tried on the way (exploration decks: dcc_tb with the second design's node probes over 3 .. 8 codes, a variant netlist each, through a local runner; not kept)
Rising delays against the previous dcc's at the same point (dcc_tb, 50 % copy,
code 16: 249.5 / 311.1 / 316.5 / 206.6 ps at tt / ss_1v71_85C / ss devices 0 C /
ff devices 85 C); duties are the 50 % copy's output at the codes named.
- A sequential ramp (x charged first, an inverter on x then lets a pull-up
  switch charge a): the fixed part of the falling delay was too long. At ff
  devices 85 C, code 0: in to x 28 ps, x to the detector's output 33 ps, a's
  rise 37 ps, a to out 97 ps: 195 ps against the rising edge's 169 ps, so code
  16 sat about +15 % (three inverters as the detector: +33 %). With a's pull-up
  switch on the a side, a also carried that switch's source node through its
  fall: rising edge +20 ps.
- The current into x and a following x through one lvt join (the applied
  topology) with a 4 um pfet cutting x's current after a's crossing (gate c):
  the two series pfets starved the mirror, step 0.95 %, code 16 +18 %. With
  xsx alone, 8 um: the mirror in triode at the slow corners (0.85 V on x:
  563 / 500 / 603 / 469 / 616 uA at tt / ss_1v71_85C / ff_1v89_0C / ss 0 C /
  ff 85 C, DC operating point of dccbias, the bias block and the 60 units);
  steps 0.45 % at ff 85 C, 0.70 % at ss 0 C. With 20 um: 605 / 587 / 623 / 566 /
  637 uA; steps 0.41 / 0.52 % (ff 85 C / ss 0 C), code 16 +0.0 / +6.2 %.
- The previous dcc's two series join switches (gates d and b, 4 um) with the
  current into x: code 16 +11.6 % at ff 85 C, no output edge at ss 0 C (a lags
  x through both). j passed from b by a transmission gate while d is high: the
  cut came before the crossing (steps 1.05 % at ss 0 C) and j rose to 2.38 V.
- The join 4 -> 10 um lvt (and xcp 6 -> 3 um, so a's load stays): code 0 at
  ss_1v71_85C 47.67 -> 43.72 % (the join's R C_a lag is longest at 1.71 V), code
  16 +5.1 -> +2.3 % there, +1.1 -> +2.1 % at ff 85 C; rising edge +3.1 / +3.0 ps.
  6 um with a 1 um nand: rising edge +9 .. +12 ps.
- Bank units with the nfet's gate on the leg (channel on vss, a charge that
  starts at the threshold): steps flat between the cross points (ss 0 C / ff 85
  C 0.97) but code 16 +7.8 % at ss 0 C and the low codes compressed at
  ss_1v71_85C (0.1 % a code over codes 0 .. 8).
- A gate capacitor on j (4 / 1 um, against j's bootstrap through the join):
  the low codes compressed at ss_1v71_85C (0.09 % a code); removed, the j
  driver widened to 12 um instead.
- The pfet on x gated by inb (xdx), first meant to cancel the charge xsx's
  channel puts on x when in rises: it does not (x's overshoot 2.058 -> 2.047 V
  at ff 85 C with 10 -> 16 um; inb rises, then falls, after in), but without it
  (or with a fixed 9 fF gate capacitor on x in its place) codes 0 .. 8 moved
  0.1 % a code at ss_1v71_85C; kept, the mechanism not isolated.
- An lvt nfet in x's path (gate vdd), to stop x at vdd - Vt: starved the mirror
  at ss_1v71_85C (code 16 +11.4 %) and its other node rose to 2.28 V. xsx 12 um:
  x 2.01 V at ff 85 C but steps 0.65 % at ss 0 C. xrs 8 um: x 2.065 V.
- The sp gate capacitor 4 um: more of sp's charge into a when in falls, code 16
  -2.7 % at ss 0 C but codes 0 .. 8 compressed at ss_1v71_85C; 2 um kept.
- The nand's b pfet: 0.5 um (its output loaded by the 14 um j inverter) cut a
  off x about 90 ps after b's crossing; at the top codes a dragged the bank up
  through xcp and was below vdd when in rose: rising-edge spread 16.5 ps at tt
  (55 % copy; 7 ps for 50 %). 2 um: 3.7 ps (codes 0 / 16 / 31), and with it the
  b load device the design then had (3.5 um, for the previous dcc's gate-b
  switch) removed: rising edge 255.4 -> 248.2 ps at tt. 1 um, or 0.5 um into a
  three-inverter chain: the low codes at ss_1v71_85C compressed again or the
  rising-edge spread rose (6.5 .. 22 ps); xcp 6 um with the chain: rising edge
  +22 ps at tt.
- The unselected legs floating (the previous dcc's legs floated too): bench
  duty's deck failed at ff devices 85 C and ss devices 0 C in its third code
  run's operating point (a singular matrix at the detector dummy during dynamic
  gmin stepping; true gmin stepping then completed, which the deck's error rule
  does not accept there); with each leg held at vss by an nfet while its bit is
  low, the runs below converged.

## The three attempts at row duty_hot_fast, and where it stands
This tree's DCC (pull-up mirror in triode) ends at code 31 with 45 % injected at
ff devices, 1.89 V, 85 C: train_fail cause 1, no figure (its clean-clone CI run,
and `make duty-cross` in the README).
1. Saturated mirror currents on both ramps, pfet accumulation capacitors
   (commit 8ceafd3, note "dcc: the pull-up mirror ran in triode"): met the row
   (49.86 % at code 25) in a clean-clone CI run, but slowed the rising edge by
   about 50 ps at ss, and row model_agreement at ss_1v71_85C failed (48.6 %).
2. A saturated pull-up with the rising path kept device for device (commit
   de319d1, note "dcc, attempt 2"): rising edge within 2.5 ps, but 48.93 % at
   code 31: the bank's charge through two series switches loses its step with
   temperature.
3. The ramp on its own node (this note, commit a03bef2): 50.36 .. 50.39 % at
   code 26 with 45 % injected there, rising edge within 1.3 ps at tt, but node x
   at 1.99 .. 2.07 V, 36 % more supply, 35 fF of input, the rising edge moving 13 ..
   36 ps over the codes at ss devices, and bench duty's deck stopped by its
   operating point at the cross points.
Analysis: each attempt that took the step off the switches' resistance (1 and
3) moved a figure that the lane's timing or rating holds: the charge that sets
the falling edge must come from a saturated source without loading the nodes
that make the rising edge, and at ss devices the join between them either
compresses the low codes or drags the rising edge. Row `duty_hot_fast` stays
pending after these three attempts, with attempt 3's 50.36 % (45 % half, its
deck) as the best figure; the next design separates the two edges' paths
altogether (a falling-edge ramp that no rising-edge node sees).

Since then (a later tree): the two edges' paths are apart in spice/dcc.sp, the
falling edge on a ramp node that no rising-edge node sees and that carries the
bank through each leg's own switch; row duty_hot_fast is met there in bench
duty (note "dcc: the bank's charge went through the join switches, so the reach
upward fell with temperature; two ramps and a NAND").
