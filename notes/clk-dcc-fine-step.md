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
Runs: `build/venv/bin/python3 benches/run_block.py benches/blocks/dcc7_tb.sp
CORNER`, schematic: every code 0 .. 127 at tt_1v80_25C and ss_1v71_85C (the
deck as committed); at ff_1v89_0C the deck with CODE RANGE set to stride 4
outside a window 60 .. 68 run at every code (codes 0, 4, .. 56, 60 .. 68, 72,
.. 124, 127; a stride-4 step is the mean of its four codes, which hides a
negative carry), and every code 0 .. 32 (CODE RANGE 0 .. 32). Step: duty change a code7 step, % of the period;
the falling-edge step in ps is ten times it, the handover step five times.
DNL: step over the run's mean step, less 1. Fine steps: into codes with f0 or
f1 on; carries: into multiples of 4 (f0, f1 off, one more unit on).

| corner | codes run | codes 0 / 64 / 127 % | mean step % | steps % (min .. max) | DNL LSB | fine steps % | carries % | negative steps | rise spread ps (50 % / worst copy) | 45 % in -> code | 55 % in -> code | supply uA |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_1v80_25C | all 128 | 42.91 / 51.84 / 61.24 | 0.144 | -0.097 .. 0.215 | -1.67 / +0.49 | 0.094 .. 0.215 | -0.097 .. 0.154 | 5 (into 4 .. 20) | 1.28 / 2.02 | 85 (49.98 %) | 17 (50.01 %) | 360 |
| ss_1v71_85C | all 128 | 41.06 / 49.43 / 58.16 | 0.135 | -0.176 .. 0.257 | -2.30 / +0.91 | 0.073 .. 0.257 | -0.176 .. 0.063 | 13 (into 4 .. 52) | 1.71 / 3.16 | 108 (50.02 %) | 31 (50.02 %) | 334 |
| ff_1v89_0C | 39 at stride 4, and 0 .. 32 | 43.79 / 50.27 / 57.06 | 0.104 | -0.043 .. 0.146 | -1.41 / +0.40 (0 .. 32 and stride 4) | 0.078 .. 0.146 (0 .. 32, 60 .. 68) | -0.043 .. 0.111 | 3 (into 4, 8, 12) | 0.63 / 0.81 | 108 (50.05 %) | 12 (49.84 %) | 370 |

ff, codes 0 .. 32: carries -0.043 % into 4, -0.001 into 12, 0.017 into 16,
0.067 into 32; f0 alone 0.143 % at code 1. Carries against code (tt): -0.097 % into 4, -0.047 into 12, 0.000 into 20,
0.054 into 32, 0.125 into 64, 0.154 into 124; ss: -0.176 into 4, -0.069 into
32, -0.008 into 52, 0.017 into 64, 0.063 into 124. f0 alone: 0.205 % at code 1,
0.172 at 65, 0.150 at 125 (tt); the unit step: 0.41 % over codes 0 .. 4, 0.61
over 64 .. 68. The stride-4 run at tt and ss (the first runs, same deck) showed
none of these carries: only the window 60 .. 68 was run at every code there.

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

At ss_1v71_85C, seeds 1, 2, 4 (same codes): carries (64 / 68 / 72) -0.065 /
0.044 / -0.027, 0.116 / -0.013 / -0.008, 0.086 / -0.021 / 0.110 %; f0 steps
0.205 .. 0.218 % (0.206 nominal); rise spread 0.26 .. 0.29 ps.

Nominal (tt): f0 0.172 %, f1 0.308 %. The quarter leg's step moves by -0.007 ..
+0.005 % over the seeds (-4 .. +3 % of its step, 0.05 LSB); the carries spread
far more (0.079 .. 0.244 %), from the dcc's own unit legs (the carry into 64 is
t4 against t3 .. t0 and both fine legs).

## Does a 0.3 % step hold?
- Step size: yes at the three corners: at most 0.215 % at tt, 0.257 % at ss
  (every code), 0.146 % at ff (codes 0 .. 32, stride 4 above), so a falling-edge step
  of at most 2.6 ps and a handover step of at most 1.3 ps.
- Monotonic: no. At tt the carries into codes 4 .. 20, at ss into 4 .. 52, at
  ff into 4 .. 12 are negative (nominal, no mismatch). Steps into codes above 20 (tt), 12 (ff,
  run to 32) and 52 (ss) are all positive, and the window 60 .. 72 stayed monotonic in the five mismatch
  seeds at tt (every step 0.079 .. 0.244 %).
- Mismatch at ss_1v71_85C (seeds 1, 2, 4, codes 60 .. 72; seeds 3 and 5
  not run): 2, 2 and 1 negative carries, the smallest
  step -0.065 % (seed 1, into 64); fine steps 0.148 .. 0.218 %; every step at
  most 0.218 %. So at ss even the middle codes are not monotonic under
  mismatch.
- Cause (note "dcc7: the fine legs' share of a unit step is not their capacitor
  ratio, and it grows at ss"): the fine legs charge through the same minimum
  switch as a unit leg but hold a quarter or a half of its charge, so their RC
  is smaller and they keep up with a fast ramp that the unit legs lag. The
  faster the ramp (small bank, low codes) and the weaker the switch (ss), the
  larger the fine legs' share: at ss code 0 f0 alone is 0.63 of a unit, so no
  size of f1 makes both f1 > f0 and f0 + f1 < unit. A fix needs the fine legs'
  RC equal to the unit's without their capacitance growing (a series
  high-resistance poly resistor, or unit switches split into fingers so that
  the fine legs take fewer), then the figures rerun; not done.
So, at block level: the step is fine enough at every corner, but this dcc7 is
not monotonic at low codes at any corner (and at ss under mismatch in the
middle too), and is not ready to integrate.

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
