# dcc: the trim code moved the rising edge of the corrected phases

## What failed
The previous dcc (a current-starved inverter with binary trimmed legs on both
sides: pull-down an + code units, pull-up ap + 31 - code units) moved both
edges of its output, in opposite directions, to change the duty. The rising
edge of each corrected phase is the retimers' sampling edge and the edge that
starts each 25 % pulse, so the lane's retimer and mux timing moved with the
code. In the lane's clock path (benches/clockpath.py) at ss_1v71_85C the
rising edge of k0 sat at 597.3 / 561.0 / 528.1 ps at codes 8 / 16 / 24 (50 %
in), about 4.3 ps a code. A 55 % input needs a code near 8 at ss, where the
rising edge sat 36.3 ps from its place at code 16, and every retimer sample and
pulse start with it (the retimer margins were not rerun with the previous dcc here).

## Cause
A duty corrector that trims both edges puts half of every correction on the
rising edge. Nothing in the lane retimes the corrected phases after the dcc, so
that half is a code-dependent shift of the sampling instants.

## Fix
spice/dcc.sp now moves only the falling edge (its header has the topology,
sizes and figures):
- fixed pull-down (19 mirror units; 17 in the first version, below) and fixed
  pull-up (150 units): the rising
  edge of out is made by the fall of node a at a current that no code bit
  touches;
- the trim is a binary bank of MIM units (2.6 x 2.6 um) on a node x that joins
  node a only from out rising (switch gated by d, a late copy of out) until a's
  rise crosses the first inverter's threshold (series switch gated by b); x is
  reset to vss while in is high. Each code adds one unit's charge to a's rise,
  so the falling edge moves linearly with the code and the steps are nearly
  equal.

Why not simply trim only the pull-up legs (fixed pull-down legs, doubled
weights on the pull-up side): the time to the threshold goes as 1 / current,
so the step goes as 1 / units^2. Over 31 codes, a range that covers a 45 % and a
55 % input with codes to spare then needs either top steps several times the
bottom ones or a ramp longer than half the period. A capacitor switched in at a
fixed current adds a fixed charge a code instead.

Three details of the bank mattered for the rising edge and the steps
(exploration decks: one transient, one dcc a code on its own dccbias; not kept
in the tree):
- disconnecting the bank only at out falling (gate d alone) left the bank on
  node a for its last swing to vdd; at the top codes a was still 80 mV below
  vdd when in rose again, and the rising edge moved 9.6 ps over the codes at
  ss (ideal bias lines: not the bias-line bounce). The series switch gated by
  b cuts the bank at the threshold crossing: 2.2 ps;
- a 2 um reset switch was slow (x still at 0.19 V 250 ps after in rose, code
  31, ss), and with a larger bank the top steps fell to 0.25 % at ss; with
  6 um the steps stayed 0.51 .. 0.56 % from code 0 to 31 at ss;
- a larger core pfet (9 um instead of 6) dumps the charge of the pull-up rail
  into node a and the bank when in falls, and the steps collapsed to 0.13 ..
  0.19 % (ss).

## Result
benches/blocks/dcc_tb.sp (schematic; three dcc on one dccbias, 45 / 50 / 55 % in):

| corner | rising edge over codes 0..31, 50 % copy | worst of the 45 / 50 / 55 % copies | codes 0..31 (50 % in) | step a code | code 16 error | 45 % in: code | 55 % in: code |
|---|---|---|---|---|---|---|---|
| tt_1v80_25C | 1.22 ps | 1.91 ps | 42.85 .. 60.78 % | 0.41 .. 0.61 % | +1.80 % | 21 | 4 |
| ss_1v71_85C | 1.62 ps | 2.93 ps | 40.99 .. 57.67 % | 0.37 .. 0.57 % | -0.16 % | 27 | 8 |
| ff_1v89_0C | 0.61 ps | 0.78 ps | 43.75 .. 56.74 % | 0.32 .. 0.43 % | -0.06 % | 27 | 3 |

The lane's clock path (benches/clockpath.py deck, schematic, 50 % in, codes 0 /
16 / 31; rising edge of the corrected phases modulo the period, worst phase):
code 16 gives 51.58 .. 51.61 % at tt, 49.22 .. 49.29 % at ss, 50.00 .. 50.01 %
at ff; the rising edge moves 1.40 ps (tt), 1.76 ps (ss) and 0.67 ps (ff) over
the three codes. In the duty bench at
ss_1v71_85C (`signoff sim signoff/lane.toml duty --corner ss_1v71_85C --at
duty_in_pct=N --schematic --samples 0`), with the characterisation's own runs
(codes 0, 8, 16, 24, 31) read for the rising edge (dcc_rise_spread_ps):

| injected | code the loop found | corrected k0 / k90 / k180 / k270 | rising edge over codes 0..31 | k0 rising edge, code 8 / 16 / 24 |
|---|---|---|---|---|
| 55 % | 8 | 49.91 / 49.91 / 49.84 / 49.84 % | 3.08 ps | 538.8 / 538.2 / 537.4 ps |
| 45 % | 27 | 49.75 / 49.75 / 49.68 / 49.68 % | 1.15 ps | 539.2 / 538.9 / 538.6 ps |
| 50 % | 17 | 49.85 / 49.85 / 49.78 / 49.78 % | 1.76 ps | 539.1 / 538.8 / 538.2 ps |

At ff_1v89_0C (same options), 45 % injected: code 28, 50.17 % on all four
phases, rising edge 0.54 ps over the codes.
At ff, 55 % injected: code 4, 50.10 / 50.08 / 50.08 / 50.08 %, rising edge
0.88 ps. At tt, 55 % injected: code 5, 50.23 / 50.23 / 50.20 / 50.20 %, rising
edge 2.16 ps. Not run: tt and ff at the other duties, mismatch samples.

The previous dcc, same deck, ss, 50 % in: k0 rising at 597.3 / 561.0 / 528.1 ps at
codes 8 / 16 / 24 (this tree's benches/clockpath.py deck with the previous
spice/dcc.sp). With 55 % injected the rising edge now sits 0.6 ps from where it
is at code 16.

The first version of this fix (nd = 17 pull-down units) put code 16 at +0.63 /
-1.33 / -1.15 % (tt / ss / ff, dcc_tb); in the duty bench at ss a 45 % input
settled at code 30 (50.04 %), one code from the end, 55 % at code 10 (49.80 %),
50 % at code 19 (49.73 %). nd = 19 moves every corner up by 1.1 .. 1.2 % and
leaves four codes at the top at ss; the price is code 16 at +1.6 % at tt in the
clock path (the tt centre sits about 2 % above ss and ff, and ff has the
narrowest range).

What is left: with a 55 % input the low half is 50 ps shorter, and at the top
codes (where a 55 % input never settles) node a has less time to return to vdd
before in rises again; the rising edge of that copy moves up to 2.93 ps (ss,
dcc_tb) and 3.08 ps (ss, clock path) over the 32 codes, most of it above code 24.
The pull-up mirror runs in triode (0.07 .. 0.09 V across it), so the steps depend
on the bank switches' resistance and on the corner more than a current-set
ramp would.

Not met: the block list's "code 16 = no correction" holds at ss and ff (-0.16 /
-0.06 %, dcc_tb) but not at tt, where code 16 lengthens a 50 % input by +1.80 %
(dcc_tb) and the lane's clock path leaves it at 51.6 %; the duty loop corrects
it (the logic settles at code 13 to 15 at tt), so no row misses, but a user who
forces code 16 (`CTRL.dcc_ovr`) gets 51.6 % at tt. Centring tt without losing the
range at ss and ff needs the corner spread of the ramp itself cut (a pull-up
mirror kept in saturation, above); not attempted here.

## Since then
The pull-up of this version runs in triode, so its step and range move with
corner and temperature (the range runs out at ff devices, 1.89 V, 85 C). A
redesign with saturated mirror currents and a MOS accumulation-capacitor bank
met that corner but moved the ss lane's timing and was not kept: note "dcc: the
pull-up mirror ran in triode". This version is the lane's DCC.
