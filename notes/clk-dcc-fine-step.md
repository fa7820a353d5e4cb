# dcc7: a DCC with a quarter-code step, at block level (not in the lane)

## Why
A slot loop on per-copy DCC codes ("clock path: the per-phase loops closed on
the model, measured on the transistor clock path under mismatch") moves a
handover by half the falling-edge shift of a code, 2.6 .. 3.0 ps at tt, and
ends each handover up to one code off: up to about 6 ps in one slot against the
specification's 6 ps slot skew. A handover step of about 1.5 ps or less (a
falling-edge step of about 0.3 % of the 1 ns period) is the aim, with the range
still covering 45 .. 55 % injected duty at every corner.

## What was built
spice/dcc7.sp, subckt `dcc7 in out f0 f1 t0 t1 t2 t3 t4 vbn vbp vdd vss`: the
lane's dcc device for device, plus two legs on the bank node x, each one unit
switch (0.42 / 0.15 um) and a MIM: f0 1.0 x 1.0 um (the kit's smallest side,
2.65 fF), f1 1.55 x 1.55 um (5.78 fF), against the unit's 2.6 um (15.1 fF).
code7 = 4 x code5 + 2 f1 + f0; code 64 is the dcc's code 16. The fine MIMs are
set from measured steps, not the area ratio, and the fine switches are not
scaled (the kit's smallest nfet already): why, and what that costs at ss, in
"dcc7: the fine legs' share of a unit step is not their capacitor ratio, and it
grows at ss" (the notes). Bench: benches/blocks/dcc7_tb.sp, the dcc bench
(three copies at 45 / 50 / 55 % input through ckbufs, one dccbias from the
lane's bias block at 100 uA, 40 fF loads) with the 7-bit code and its CODE
RANGE lines (first, last, stride, a window run at every code).

## Figures
Runs: `build/venv/bin/python3 benches/run_block.py DECK CORNER` on the bench
with CODE RANGE set to stride 4 and every code 60 .. 68 (codes 0, 4, .. 56,
60 .. 68, 72, .. 124, 127), schematic, at each corner. Step: duty change a code7
step, % of the period (a stride-4 step is the mean of its four); falling-edge
step in ps is ten times it, the handover step five times. DNL: step over the
run's mean step, less 1. Fine steps: the one-code steps into codes with f0 or
f1 on (window 60 .. 68); carry: into 64 and 68.

| corner | codes 0 / 64 / 127 % | mean step % | steps % (min .. max) | DNL LSB | fine steps % | carry % | monotonic | rise spread ps (50 % / worst copy) | 45 % in -> code | 55 % in -> code | supply uA |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v80_25C | 42.91 / 51.84 / 61.24 | 0.144 | 0.102 .. 0.174 | -0.29 / +0.20 | 0.136 .. 0.174 | 0.125 .. 0.130 | yes | 1.28 / 2.02 | 84 (49.82 %) | 16 (49.80 %) | 360 |
| ss_1v71_85C | 41.06 / 49.43 / 58.16 | 0.135 | 0.017 .. 0.209 | -0.88 / +0.55 | 0.140 .. 0.209 | 0.017 .. 0.023 | yes | 1.71 / 3.16 | 108 (50.02 %) | 32 (49.96 %) | 334 |
| ff_1v89_0C | 43.79 / 50.27 / 57.06 | 0.104 | 0.080 .. 0.114 | -0.23 / +0.09 | 0.095 .. 0.114 | 0.108 .. 0.111 | yes | 0.63 / 0.81 | 108 (50.05 %) | 12 (49.84 %) | 370 |

The lane's dcc on its bench (its header): rise spread 1.91 / 2.93 / 0.78 ps
(worst copy) at tt / ss / ff over codes 0 .. 31, steps 0.41 .. 0.61 / 0.37 ..
0.57 / 0.32 .. 0.43 %. dcc7 keeps the range (45 % and 55 % in both land within
0.2 % of 50 % at every corner) and the rising edge.

Mismatch, tt_1v80_25C, five seeds (1 .. 5; `run_block.py ... --seed N`),
codes 60 .. 72 at every code:

| seed | fine steps % | f0 step % (3 codes) | f1 alone % | carries % (64 / 68 / 72) | min step % | monotonic | rise spread ps |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 0.141 .. 0.176 | 0.173 .. 0.176 | 0.315 .. 0.319 | 0.079 / 0.144 / 0.107 | 0.079 | yes | 0.19 |
| 2 | 0.140 .. 0.176 | 0.172 .. 0.176 | 0.313 .. 0.318 | 0.188 / 0.113 / 0.115 | 0.113 | yes | 0.20 |
| 3 | 0.123 .. 0.170 | 0.165 .. 0.170 | 0.289 .. 0.295 | 0.244 / 0.106 / 0.165 | 0.106 | yes | 0.15 |
| 4 | 0.139 .. 0.177 | 0.173 .. 0.177 | 0.312 .. 0.318 | 0.172 / 0.106 / 0.180 | 0.106 | yes | 0.16 |
| 5 | 0.133 .. 0.169 | 0.167 .. 0.169 | 0.300 .. 0.304 | 0.105 / 0.111 / 0.132 | 0.105 | yes | 0.19 |

Nominal (tt): f0 0.172 %, f1 0.308 %. The quarter leg's step moves by -0.007 ..
+0.005 % over the seeds (-4 .. +3 % of its step, 0.05 LSB); the carries spread
far more (0.079 .. 0.244 %), from the dcc's own unit legs (the carry into 64 is
t4 against t3 .. t0 and both fine legs).

## Does a 0.3 % step hold?
- Nominal: every step is at or under 0.21 % at the three corners (falling edge
  2.1 ps, handover 1.05 ps), monotonic, in the runs above (stride 4 outside
  60 .. 68: steps inside the stride-4 spans were not each run).
- Mismatch at tt, codes 60 .. 72, five seeds: every step 0.079 .. 0.244 %,
  monotonic.
- Not shown: mismatch at ss, where the nominal carry step is 0.017 % and a
  seed could make a carry negative; mismatch at other codes; every code at
  ss and ff.
So, at block level: a 0.3 % step holds at the three corners and monotonic under
mismatch at tt over the runs above; the ss carry is the weak point.

## What integrating it would take (not done)
- Ports: two more trim lines (f0, f1) to each of the four copies in
  spice/lane.sp; per-copy codes for the slot loop mean 7 lines a copy.
- Logic: rtl/train_seq.sv and rtl/regs.sv carry 5-bit codes (dcc_code_o,
  DCC_OVR); the duty loop and the slot loop step code7 (128 codes), the reset
  code 64, the duty loop's waits and its end rule (a sign loop over four times
  the codes takes up to four times the steps).
- Model: model/dcc_rnm.sv reads a 32-entry shift table (dcc_shift_pct_*),
  measured by the clock-path bench at codes 0 .. 31; it would read 128 entries,
  measured on the clock path with dcc7, and model/params_tt.txt and the
  clock tables regenerated.
- The lane's figures (clock path, duty bench, lane) rerun with dcc7.
dcc7 is a block alone: nothing in the lane, the logic or the model uses it.
