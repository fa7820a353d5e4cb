# clock path: the per-phase loops closed on the model, measured on the transistor clock path under mismatch

## What ran
Tree: branch loop16 at the commit that adds this note (the slot loop's end rule
of the note "logic: the slot loop never ended on detectors that read their
history at zero", the reading's state flags of flow run 20, the clock-path deck
without undriven gate loads of the note "clock-path deck: the characterisation
stopped on a singular matrix at an undriven gate"). The nominal run and sample 1
at 45 % built the logic before the state flags went in; the flags change no
step (assertion a_state_flags, `tests/test_rtl.py`).

    signoff sim signoff/lane.toml duty --corner tt_1v80_25C --samples 10 --at duty_in_pct=45 -j 2 --out build/sd45
    signoff sim signoff/lane.toml duty --corner tt_1v80_25C --samples 10 --at duty_in_pct=55 -j 2 --out build/sd55

one after the other (23 min and 21 min of wall time, 45 and 41 CPU minutes),
the clock path's cells as schematics, txout from its layout's extraction.
Each run: the clock path's block simulations of that sample (schematics, the
sample's mismatch draw) give the model its copies and slices; the logic's duty
loop and slot loop run on the model's duty-loop build; the transistor clock
path (same netlist and draw) runs at the four codes found. Besides the rows'
samples signoff runs the nominal devices and row duty_hot_fast's 85 C (at tt,
since `--corner` replaces the row's ff).

## Figures
Codes phase 0 / 90 / 180 / 270. Model slots: the model's pulses at the end of
its run (skew in brackets). Check slots: the transistor check's slot widths
p0 .. p3 on the pulses' lane load, 10 periods. slot_skew_ps and the smallest of
the four overlaps from the same check; duties k0 / k90 / k180 / k270 of the
corrected phases (transistors). Word clocks: the model's run to the loops' end.

| run | codes | model slots ps (skew) | check slots ps | slot_skew_ps | min overlap ps | duties % | word clocks |
|---|---|---|---|---|---|---|---|
| 45 % nominal | 21/20/21/21 | 250.0 / 247.5 / 252.6 / 249.9 (5.1) | 250.11 / 247.01 / 252.91 / 249.97 | 5.89 | 27.23 | 49.54 / 48.96 / 49.53 / 49.52 | 1651 |
| 45 % s1 | 20/21/20/22 | 249.5 / 250.0 / 250.6 / 249.9 (1.1) | 249.00 / 249.52 / 250.95 / 250.53 | 1.95 | 19.63 | 49.62 / 49.28 / 49.60 / 49.21 | 1851 |
| 45 % s2 | 21/22/23/21 | 249.0 / 249.5 / 251.0 / 250.5 (2.0) | 249.18 / 249.55 / 250.39 / 250.88 | 1.71 | 32.18 | 49.88 / 49.64 / 49.99 / 49.50 | 1931 |
| 45 % s3 | 21/23/22/21 | 249.0 / 250.0 / 250.6 / 250.4 (1.5) | 249.73 / 249.83 / 250.00 / 250.45 | 0.72 | 29.19 | 50.16 / 51.17 / 50.00 / 50.28 | 1891 |
| 45 % s4 | 21/21/21/20 | 251.0 / 247.0 / 254.6 / 247.4 (7.6) | 251.18 / 246.33 / 254.67 / 247.82 | **8.34** | 21.58 | 49.54 / 49.28 / 49.73 / 48.80 | 1770 |
| 45 % s5 | 20/18/22/21 | 246.5 / 250.5 / 251.5 / 251.5 (5.0) | 246.81 / 250.87 / 252.66 / 249.66 | 5.85 | **2.06** | 48.91 / **47.22** / 50.10 / 48.21 | 2131 |
| 45 % s6 | 23/23/21/23 | 246.0 / 253.0 / 247.6 / 253.4 (7.4) | 246.49 / 252.52 / 247.24 / 253.75 | **7.26** | 32.12 | 50.06 / 50.17 / 49.60 / 50.35 | 2212 |
| 45 % s7 | 22/23/21/23 | 247.5 / 250.5 / 249.6 / 252.4 (4.9) | 246.75 / 251.18 / 249.81 / 252.25 | 5.50 | 28.37 | 50.43 / 50.79 / 49.77 / 51.38 | 2052 |
| 45 % s8 | 20/18/21/20 | 249.5 / 249.0 / 253.5 / 248.0 (5.5) | 249.28 / 249.19 / 254.26 / 247.27 | **7.00** | 14.60 | 49.21 / 48.48 / 50.17 / 48.64 | 1770 |
| 45 % s9 | 21/19/21/23 | 253.0 / 246.5 / 255.1 / 245.4 (9.6) | 251.95 / 246.87 / 254.82 / 246.36 | **8.45** | 26.54 | 49.49 / 49.03 / 49.85 / 49.94 | 1769 |
| 45 % s10 | 22/19/21/22 | 250.0 / 248.0 / 252.1 / 249.9 (4.1) | 249.60 / 247.21 / 252.47 / 250.73 | 5.26 | 26.69 | 50.10 / 49.51 / 49.47 / 50.26 | 1930 |
| 55 % nominal | 5/4/5/5 | 250.0 / 247.5 / 252.5 / 250.0 (5.0) | 250.12 / 247.31 / 252.60 / 249.97 | 5.29 | 34.42 | 50.23 / 49.70 / 50.21 / 50.21 | 2331 |
| 55 % s1 | 4/4/4/5 | 250.0 / 249.0 / 252.0 / 249.0 (3.0) | 249.84 / 249.04 / 252.21 / 248.91 | 3.30 | 23.97 | 50.18 / 49.71 / 50.30 / 49.59 | 1891 |
| 55 % s2 | 4/4/5/4 | 249.5 / 249.0 / 251.5 / 250.0 (2.5) | 249.45 / 249.17 / 251.29 / 250.09 | 2.12 | 30.40 | 49.83 / 49.49 / 50.04 / 49.38 | 1851 |
| 55 % s3 | 4/4/5/3 | 250.5 / 247.5 / 255.0 / 247.0 (8.0) | 250.63 / 246.52 / 255.54 / 247.31 | **9.02** | 25.06 | 49.92 / 50.26 / 50.20 / 49.85 | 2130 |
| 55 % s4 | 5/5/4/4 | 248.5 / 250.0 / 248.5 / 253.0 (4.5) | 248.91 / 249.35 / 248.61 / 253.14 | 4.53 | 30.89 | 50.10 / 50.41 / 49.67 / 49.76 | 1850 |
| 55 % s5 | 3/0/3/3 left | training ended train_fail cause 6 (c1 would go below 0): no check | | **none** | none | none | 1146 |
| 55 % s6 | 5/4/4/5 | 249.0 / 249.0 / 251.5 / 250.5 (2.5) | 248.79 / 249.29 / 251.65 / 250.27 | 2.87 | 29.82 | 49.96 / 49.44 / 49.73 / 49.79 | 2051 |
| 55 % s7 | 4/3/3/3 | 253.0 / 245.5 / 255.5 / 246.0 (10.0) | 252.99 / 245.53 / 255.96 / 245.53 | **10.43** | 22.59 | 49.81 / 49.07 / 49.22 / 49.53 | 1889 |
| 55 % s8 | 3/1/5/4 | 249.0 / 249.5 / 253.0 / 248.5 (4.5) | 248.99 / 248.77 / 253.20 / 249.04 | 4.43 | 18.80 | 49.72 / 48.87 / 50.41 / 49.17 | 2131 |
| 55 % s9 | 3/1/3/5 | 249.5 / 248.5 / 252.5 / 249.5 (4.0) | 250.01 / 247.86 / 252.96 / 249.17 | 5.09 | 26.68 | 49.34 / 49.09 / 49.52 / 50.20 | 2049 |
| 55 % s10 | 5/4/4/6 | 247.0 / 252.0 / 248.5 / 252.5 (5.5) | 247.00 / 251.97 / 248.18 / 252.85 | 5.85 | 28.79 | 50.20 / 50.51 / 49.65 / 50.84 | 2292 |

The 85 C runs (row duty_hot_fast's combination at tt): 55 % codes 5/5/5/5, skew
0.39 ps, overlap 27.16 ps, duties 49.62 .. 49.67 %; 45 % ended train_fail cause 1
at code 31 (the duty loop found no flip: the DCC's upper reach at tt and 85 C,
note "dcc: at tt devices and 85 C the trim range ends below 50 % with 45 %
injected"), no check.

## Against the specification's rows (mismatch samples, 45 and 55 %)
- slot_skew_mismatch (at most 6 ps in every sample): **not met**. 0.72 .. 10.43 ps
  over the 19 samples that reached the check, 6 over 6 ps (45 %: s4, s6, s8, s9;
  55 %: s3, s7), and 55 % s5 gives no value. The tree without the per-phase loops
  gave 3.94 .. 17.07 ps over the ten samples of its run, 8 of 10 over 6 ps.
- overlap_mismatch (at least 10 ps): **not met** in 45 % s5 (2.06 ps, p1-p2);
  14.60 .. 34.42 ps everywhere else; 55 % s5 no value.
- duty_mismatch (48 .. 52 %): **not met** in 45 % s5 (k90 47.22 %); 48.21 ..
  51.38 % everywhere else; 55 % s5 no value.
- The nominal runs: duty 48.96 % (45 %) and 49.70 % (55 %), met.

## Why not
1. The loop's end, not the step. Each of the model's four slots lies within
   0.19 .. 1.05 ps of the check's (45 % s5: 1.84 ps), so the transistors got
   what the model's codes promised. On a linear plant (each code moves
   its handover by half its copy's fall shift, each run's own shift table),
   integer codes within one code of the found ones (two for c1 in 55 % s7)
   give the model 0.99 .. 2.84 ps in every sample, and the check's slots moved
   the same way 0.72 .. 3.02 ps (45 % s5 5.84 ps, below). The slot loop is a
   sign loop: each detector ends dithering between two codes (or over three,
   up, up, down, down), and the pass ends on whichever code the last step left;
   the passes' mean then rounds. Each handover can so stand one code off in
   either direction, and one slot sits between two handovers: up to two codes'
   worth, 5.1 .. 6.0 ps, in one slot, more where a round-off adds, as in 45 % s9
   (the passes ended c1 at 20 and 19, the mean rounded to 19, Q's quantity left
   at 16 ps where 20 / 20 / 24 gives 1.6 ps).
2. The DCC step per code sets that scale: 2.83 .. 2.99 ps of handover a code at
   45 % (codes about 21) and 2.57 .. 2.76 ps at 55 % (about 4), from each run's
   characterisation. With a sign detector, a step of at most about 1.5 ps of
   handover (0.3 % of the period a code) would leave two codes' error in a slot
   under 3 ps; the present DCC cannot.
3. The detectors' residual offsets after the chop do not enter this bench: the
   loops run on the model, whose slot detectors carry no offset
   (slotdet_offset_pct_a/b/q 0 in every run's params.txt). On a chip the
   transistor detectors' random offsets (spice/slotdet.sp's header: A about 3 ps
   sigma, Q beyond +-10 ps at tt) would add to item 1 whatever the chop leaves;
   not measured here. The transistor slot detector has no chop pin yet
   (`.subckt slotdet pa pb pc pd clk up vdd vss`, spice/lane.sp's Xsda, Xsdb,
   Xsdq): the logic's `sd_chop` swaps only the model's detectors' sides.
4. Falls alone trade overlap and duty for slots. 45 % s5 needs c1 two codes
   under the common code to even its slots (in the run of the tree without
   the loops its copies' rising edges were the farthest apart of the ten,
   243.5 .. 261.4 ps, note "clock path: the slots under mismatch are the
   copies' rising edges"): phase 90 falls 12 ps early,
   its duty drops to 47.22 % and the overlap p1-p2 to 2.06 ps. The best codes
   there still give 5.84 ps on the check's slots (the model's slices are 1 to
   2 ps off this sample's). A rising-edge trim, or a wider nominal overlap, is
   what this sample needs.
5. Range at 55 %: the duty loop's common code is 3 .. 5, so a slot code two or
   more below it leaves the range: 55 % s5 ended in cause 6 (c1 at 0). The
   common code at 55 % sits near the DCC range's lower end.

## The nominal lane and the model's training with the loops
- `signoff sim signoff/lane.toml lane --corner tt_1v80_25C --out build/lane_tt`
  (20 min of wall time, one core): training on the model train_done in 2243
  word clocks, codes 13 / 13 / 13 / 13, post 11, margin 36 mV; the whole
  transistor lane at those codes: 0 errors in 256 bits, eye 71.562 mV and 0.4
  UI, slot_skew 0.16 ps, retimers' setup / hold margins 82.3 / 139.8 ps,
  energy 4.782 pJ/bit, model agreement 6.87 %: every row of the run met.
- `make model CORNER=tt_1v80_25C` (7 min): nominal channel train_done,
  train_cycles 2243 (the specification's 4000), codes 13 / 13 / 13 / 13, the
  model's slots 249.5 / 250.0 / 250.5 / 250.0 ps (skew 1.0 ps); closed channel
  flagged (train_fail cause 2); 12 dB channel train_done in 2111, post 14,
  margin 12 mV. model/params_tt.txt was regenerated on this tree first
  (`python3 benches/model.py --corner tt_1v80_25C --write-typical --extracted
  build/extracted/txout.spice`).

## Not done here
A finer DCC step, an end that picks between the dither's codes, a rising-edge
trim, a DCC range centred for 55 % and the transistor slot detector's chop
swap are not built. The transistor slot
detectors' offsets are not in the model's loop. Only tt_1v80_25C ran.
