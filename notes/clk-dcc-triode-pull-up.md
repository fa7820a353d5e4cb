# dcc: the pull-up mirror ran in triode, so the step and range moved with corner and temperature

## Status: attempt 1 for row duty_hot_fast, not kept in the lane
This note records a redesign of spice/dcc.sp and spice/dccbias.sp (commit
8ceafd3 in the project's history, merged and then taken back out). Below, "the
previous dcc" is the lane's DCC, which is again the one in spice/; "the dcc" is
the redesign. The redesign met row duty_hot_fast in the block and duty benches
(bench duty at ff devices, 1.89 V, 85 C: 49.86 % at code 25 with 45 % injected,
50.23 % at code 5 with 55 %; a clean-clone CI run of the merged tree) and kept
every bench duty run at the three corners and the ten mismatch samples inside
48 .. 52 %. It broke the lane at ss_1v71_85C in that same run (bench lane, the
whole transistor lane): the main muxes' setup against their pulses fell from
264.1 to 121.8 ps, the retimers' setup / hold moved from 62.0 / 129.7 to
111.5 / 79.7 ps, the middle eye fell to 50.5 mV (smallest eye 50.47 mV,
0.300 UI, from 72.6 mV and 0.36 UI) and the model, which does not hold that
timing, read 75.0 mV: model_error_pct 48.6 % against the 20 % of row
model_agreement. tt and ff held (72.4 mV / 0.40 UI and 69.2 mV / 0.44 UI,
model 5.6 % and 6.7 %). Cause, from those figures: the redesign's delay is
about 50 ps longer at ss than at tt (its header: the rising edge's corner
spread was not closed), which moves every corrected 1 GHz phase against the
250 MHz data and the pulses against the retimed streams; the lane's timing plan
(docs/architecture.md) was set on the previous dcc's delays. Not done: the
redesign with its ss delay brought back to the previous dcc's, or the timing
plan moved with it. Its other misses are below (step up to 0.73 % at ss devices
0 C, node g 2.19 V at ff, 605 uA a copy).

## Seen (the previous dcc)
The previous dcc charged node a and its trim bank through 150 pfet mirror units
(1 / 0.5 um) behind an always-on series pfet and the 6 um core pfet; the bank
was 31 MIM units of 2.6 x 2.6 um behind two 4 um join switches in series.
- Bench duty at ff devices, 1.89 V, 85 C (row duty_hot_fast), 45 % injected:
  code 27 gave 46.12 %, code 31, the top, 47.03 %; the duty loop ended at the
  top without the detector flipping. Figures of the clean-clone CI run of the
  previous tree (the pending list); not rerun here.
- At ss devices, 1.71 V, 0 C the step was about 1 % a code (code 20: 55.43 %,
  code 27: 62.26 %, bench duty's characterisation; not rerun here), against
  0.37 .. 0.57 % at ss_1v71_85C (dcc_tb).
- Node a rose to about 2.04 V at ff, above the 1.95 V up to which the kit
  models its 1.8 V devices.
- `benches/run_block.py benches/blocks/dcc_tb.sp tt_1v80_25C` on the previous
  netlist gave its header's figures again: code 16 +1.80 %, steps 0.41 ..
  0.61 %, 360 uA a dcc.

## Cause
With 0.09 V across it at tt (0.07 V at ss), the pull-up mirror was a
resistor: the current into node a and the bank was set by the mirror's, the
series pfet's and the switches' on-resistance, which move with process and
temperature (hot: higher), not by the reference. The step (one bank unit's
charge over that current) and the range moved with them; at ff, 85 C the top
code no longer reached 50 % with 45 % injected. Two more terms came out of the
same sizing: the MIM units move +20 / -17 % with the kit's capacitor corner,
which no current follows, and the two series join switches let x lag a by up
to 0.15 V at the top codes (exploration decks), so the top steps were about
20 % smaller than the bottom ones.

## Fix (applied; spice/dcc.sp and spice/dccbias.sp, their headers have the sizes)
- Pull-up: 80 short pfet mirror units (1 / 0.15 um) on vbp, about 0.9 mA while
  the ramp runs, in saturation: the core pfet xcp (gate in, low) is their
  cascode, so sp sits at xcp's Vsg (1.41 V at tt) and the mirror has 0.39 V
  across it (0.31 V at ss_1v71_85C). dccbias holds its pfet diode's drain with a
  replica of xcp at the same current density, so the copy does not depend on
  the short unit's drain conductance.
- Pull-down: the always-on series device is gone and the nfet unit is wider
  (1 / 0.6 um, 27 units) for a lower overdrive: sn 0.66 V at tt when a crosses
  vdd/2.
- Bank: pfet accumulation capacitors (2.2 / 0.5 um a unit, gate on the leg,
  well, source and drain at vss), which follow the gate oxide (+/- 3.7 %) and
  not the MIM corner; lvt nfet switches 0.84 um; one 16 um lvt join switch gated
  by nor(a, c) instead of the two series switches gated by d and b (node d and
  its inverter are gone).
- First inverter 6 / 8 um with an lvt pfet, kept from the exploration: a
  standard pfet barely on at its threshold on a slow falling ramp made out rise
  40 .. 70 ps later at ss than at tt; the lvt pfet did not narrow code 16's
  move between tt and ss (below).

## Result
benches/blocks/dcc_tb.sp, schematic (three dcc on one dccbias, 45 / 50 / 55 %
in, 32 codes):

| corner | code 16 error | step a code | 45 % in: code | 55 % in: code | rise spread, 50 % copy / worst | largest node voltage | supply a dcc |
|---|---|---|---|---|---|---|---|
| tt_1v80_25C (before) | +1.80 % | 0.41 .. 0.61 % | 21 | 4 | 1.22 / 1.91 ps | (not measured) | 360 uA |
| tt_1v80_25C | +3.77 % | 0.63 .. 0.70 % | 19 | 3 | 2.04 / 8.67 ps | g 2.09 V | 605 uA |
| ss_1v71_85C | -0.58 % | 0.54 .. 0.56 % | 30 | 8 | 1.43 / 5.44 ps | g 1.97 V | 552 uA |
| ff_1v89_0C | +3.50 % | 0.58 .. 0.69 % | 18 | 2 | 1.11 / 3.61 ps | g 2.18 V | 654 uA |
| ff_1v89_85C_rhigh | +1.52 % | 0.46 .. 0.57 % | 24 | 3 | 0.80 / 1.72 ps | g 2.19 V | 675 uA |
| ss_1v71_0C_rlow | +2.10 % | 0.66 .. 0.73 % | 22 | 5 | 3.35 / 17.7 ps | g 2.00 V | 548 uA |

Bench duty (`signoff sim signoff/lane.toml duty --corner C --at duty_in_pct=D
[--at temp=T] --schematic --samples 0`):

| corner | injected | dcc_code | corrected_pct | duty_loop_done |
|---|---|---|---|---|
| ff_1v89_0C, temp 85 (before, CI run) | 45 % | 31 | 47.03 % | 0 |
| ff_1v89_0C, temp 85 | 45 % | 25 | 49.876 % | 1 |
| ff_1v89_0C, temp 85 | 55 % | 5 | 50.249 % | 1 |
| ff_1v89_0C | 55 % | 3 | 49.494 % | 1 |
| ss_1v71_85C | 45 % | 30 | 49.799 % | 1 |
| ss_1v71_85C, temp 0 (make duty-cross) | 45 % | 23 | 50.120 % | 1 |
| ss_1v71_85C, temp 0 (make duty-cross) | 55 % | 6 | 50.119 % | 1 |
| tt_1v80_25C | 55 % | 3 | 49.618 % | 1 |
| tt_1v80_25C, temp 85 (same run) | 55 % | 5 | 49.892 % | 1 |
| tt_1v80_25C | 50 % | 11 | 49.886 % | 1 |
| tt_1v80_25C, temp 85 (same run) | 50 % | 14 | 49.801 % | 1 |

## Tried on the way (exploration decks: dcc_tb with codes 0, 1, 2, 3, 4, 8, 12, 15, 16, 17, 20, 24, 27 .. 31; not kept)
- The switch on the mirror's source side (vdd, switch, mirror, a): the mirror's
  gate-source capacitance (about 0.3 pF for 42 units of 2 / 0.5 um) sat on the
  switched node, which then never left vdd - 0.3 V, and node a did not fall
  below 1.48 V.
- Series join switches (gates d and b) 6 um each with the saturated pull-up:
  x reached only 0.62 V when a crossed 0.78 V at code 31, and the steps fell
  from 0.42 % (codes 0 .. 4) to 0.35 % (codes 27 .. 31) at tt.
- Removing the pull-down's series device with the 0.42 um nfet unit and
  nd = 20 made the rising edge slower (369 ps at tt); with the 1 um unit and
  nd = 22 .. 27 it stayed (294 ps at tt, nd = 27).
- A cascode on dccbias's copy of the lane's tail (lvt, gate vbi) dropped Iref to
  51.9 uA at tt and spread it 52 .. 61 uA between tt and ff at 85 C; not kept.
- Between tt and ss_1v71_85C, code 16 moved by -4.5 % (nd = 30, 4 / 8 um first
  inverter), -6.0 % (nd = 22), -7.5 % (lvt pfet in the first inverter,
  nd = 27, 2.4 um nor pfets), -4.1 % (5 um nor devices) and -4.4 % (the
  applied design, 8 um xkp): the rising
  edge's part that slows at ss (the first inverter's pfet, c's nfet, out's
  pfet, a's fall) was not matched by the falling edge's.

## What is not met
- The step is coarser than 0.6 % a code at tt (up to 0.70 %), ff (0.69 %)
  and ss devices at 0 C (0.73 %, ss_1v71_0C_rlow); it is 0.54 .. 0.56 % at
  ss_1v71_85C and 0.46 .. 0.57 % at ff_1v89_85C_rhigh. It follows vdd (the cut voltage) and the
  gate oxide: about 25 % from ss_1v71_85C to tt and ff. A finer step narrows
  the range, which at ss_1v71_85C with 45 % in already ends one code from the
  top (code 30 of 31).
- The centre moves about 4.4 % between tt and ss_1v71_85C (code 16 +3.77 /
  -0.58 %): the rising edge (a's fall, the first inverter's pfet, c's nfet, out's
  pfet) slows more at ss than the falling edge; with 0.54 % steps, the 31 codes
  cover that and a +/-5 % input with only one code to spare at ss (45 %) and
  two at ff (55 %).
- The rising edge moves up to 8.7 ps (tt) and 17.7 ps (ss devices, 0 C) over
  the codes for a 55 % input (the top codes, where a 55 % input never settles:
  the falling delay reaches 425 ps at code 31 and node a has little of the
  450 ps low half left to return to vdd); 0.8 .. 3.4 ps for 50 %.
- Node g (the nor's output) overshoots to 2.18 V at ff and 2.09 V at tt
  (xj's gate-drain coupling from a's rise); node a reaches 2.04 V at ff; the
  input pin (the ckbuf's output) 1.99 V at ff. Above the kit's 1.95 V.
- Supply 605 uA a dcc at tt (was 360 uA): the bank is larger (31 x about
  6.6 fF charged to the cut voltage, and the mirror drains). Input 28.6 fF (was
  17.4 fF).
- Not run: mismatch samples; tt at 0 and 85 C; the lane (benches/lane.py).
