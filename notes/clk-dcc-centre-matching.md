# dcc: code 16 was not "no correction", and the four copies matched poorly

## What was wrong
- Centre: blocks.md gives the dcc a 5-bit trim with code 16 = no correction.
  With base units an = 33 (pull-down), ap = 27 (pull-up) and dccbias's
  rdp = 1.08, a 50 % input left the lane's clock path at code 16 at 51.38 %
  (tt_1v80_25C), 51.67 % (ss_1v71_85C) and 50.25 % (ff_1v89_0C)
  (`benches/clockpath.py` decks at code 16, schematic, run folders
  `build/clk2/base/`). The offset had been put there on purpose, to move the
  middle of the range to where the ff corner needed it, and a 55 % input at ff
  then settled at code 1 of 31, one code from the end.
- Matching: in mismatch samples the four dcc (one shared code) differed by up
  to 2.5 % among themselves; the detector sees only phases 0 and 180, so the
  other two were left up to 1.55 % off 50 % (48.45 %, ss, 45 % in, seed 6).

## Cause
- Centre: the dcc's own imbalance at code 16 (49 pull-down against 42
  pull-up units, and the pull-up unit 1 / 1.08 of the pull-down one) added about +1.4 % at tt; the
  lane's path (ckbuf, pulsegen and detector loads) adds a corner-dependent
  imbalance of its own, about 1 % lower at ff than at ss.
- Matching: a split of one sample (tt, 45 % in, seed 5, code 24: dcc 0 about
  1.3 % above the other three) by node, duty at vdd/2 in each dcc: node a (the
  starved ramp) put +0.6 % of it in dcc 0, the first restoring inverter's
  threshold on that ramp +0.4 %, the later inverters 0.15 %. The ckbufs ahead
  of the dcc add 0.5 .. 1.0 % of spread between the four inputs of their own
  (seeds 1 .. 5, not a dcc device).

## Which devices move the duty most (runs, not kept unless said)
Spread that the four dcc add (largest minus smallest of corrected duty minus
dcc input duty), `benches/clockpath.py` deck through `build/clk2/mm.py`, tt,
45 % in, kit mismatch on, seed 5; each variant 4 x the area of one group
(both W and L x 2 for mirrors, in dccbias too, so the copy ratio stays):

| variant (on an 29 / ap 26 / rdp 0.9, code 22) | dcc spread | note |
|---|---|---|
| as is (first restoring inverter 1 / 2.4 um) | 2.07 % | |
| nfet leg mirrors 0.84 / 1.2 um | 2.06 % | not a contributor |
| pfet leg mirrors 2 / 1.0 um | 1.77 % | moves the centre by -3 % (mirrors near triode) |
| leg switches 1.68 um wide | 1.62 % | range collapses: the switches' drains load sn, sp |
| core inverter 8 / 26.8 um | 2.04 % | 4 x the input load on the ckbuf |
| all three restoring inverters x 4 | 1.28 % | |
| first restoring inverter 4 / 9.6 um only | **1.34 %** | kept |
| second and third restoring inverters x 4 | 2.63 % | worse: slower b edge |

On the kept design (first inverter 4 / 9.6 um, code 24), same sample: 1.28 %;
with the first inverter at L = 0.3 um 1.59 %, at 8 / 19.2 um L 0.3 2.17 %,
16 / 38.4 um 2.51 % (a larger first inverter loads node a and slows the
ramp, on which its threshold error counts); leg switches 0.84 um 1.21 %, and
with pfet mirrors 1.41 / 0.71 um 1.17 %; nfet mirror width x 4 1.25 %, pfet
mirror width x 4 1.14 %, both 1.10 %; core inverter x 4 1.05 %. None of these
gave more than 0.2 % for its area, load or centre shift, so only the first
inverter was changed. Seeds 1 .. 4 with the kept design: 0.66, 0.73, 0.82,
1.05 % (the ckbufs' input spread 0.97, 0.60, 0.50, 0.79 %; seed 5 0.68 %).

## Fix (applied)
- `spice/dcc.sp`: an = 29, ap = 26 (were 33, 27); first restoring inverter
  4 / 9.6 um (was 1 / 2.4). `spice/dccbias.sp`: rdp = 0.94 (was 1.08). The
  centre was set with a 50 % input at code 16 in the clock path: one
  more pull-down base unit moves it by about +0.22 %, one more pull-up base
  unit by -0.35 %, rdp by +0.036 % per +0.01 (tt).
- Code 16, 50 % in, clock path (worst of the four phases): 50.41 % tt,
  49.41 % ss, 49.58 % ff (before 51.39 / 51.71 / 50.25 %). The path's own
  imbalance differs by about 1 % between ss and ff, so tt is centred and ss,
  ff sit 0.4 .. 0.6 % low.
- Range: the codes the detector flips at (clockpath.py's search) are 25 / 6
  (tt), 25 / 8 (ss), 27 / 6 (ff) for 45 / 55 % in: at least four codes to
  spare at each end (before 24 / 3, 23 / 4, 28 / 1). A try with 32 / 29 base
  units (finer steps) left none at ff (45 % in: 49.57 % at code 29).

## Cost
- Step: 0.61 .. 1.19 % a code at tt, 0.87 .. 1.57 % at ss, 0.45 .. 0.94 % at
  ff (dcc_tb, 50 % copy; the largest at the two ends); 0.80 .. 0.81 % (tt) and
  0.94 .. 1.12 % (ss) at the codes the loop settles at. Fewer base units than
  before make the ends coarser; the ff range needs them.
- Power: 325 uA a dcc at tt (was 291); the clock path 7.33 mW at tt (was 7.10).
- Delay: 258.7 / 264.5 ps rising / falling at tt (was 277.6 / 292.9), 336.3 /
  335.9 at ss (was 366.5 / 388.4), 203.6 / 198.5 at ff (was 214.9 / 216.1),
  dcc_tb. The retimers sample on the rising corrected phases, which now
  arrive about 19 (tt), 30 (ss) and 11 ps (ff) earlier: the 250 MHz side is
  that much later against the retimer clocks, inside the 116 / 96 / 112 ps
  later that the block benches allow (docs/architecture.md). The pulses move
  with the phases (all four alike). A lane run (benches/lane.py) has not been
  made with this change.

## What is left
Mismatch samples after the change (`benches/clockpath.py --corner tt_1v80_25C
--duty D --seed N`, the code the detector flips at, schematic):

| seed | 45 % in: code, k0 / k90 / k180 / k270 | spread | 55 % in: code, k0 / k90 / k180 / k270 | spread |
|---|---|---|---|---|
| 1 | 25, 50.64 / 50.49 / 49.96 / 49.36 % | 1.29 % | 6, 50.84 / 50.67 / 50.44 / 49.81 % | 1.03 % |
| 2 | 24, 50.25 / 49.79 / 50.01 / **48.93** % | 1.32 % | 6, 50.58 / 50.29 / 50.23 / 49.14 % | 1.44 % |
| 3 | 24, 50.36 / 50.25 / 49.87 / 50.03 % | 0.49 % | 5, 50.07 / 50.11 / 49.87 / 50.14 % | 0.27 % |
| 4 | 25, 49.65 / 49.97 / 50.70 / 50.98 % | 1.33 % | 7, 50.03 / 50.50 / 51.21 / **51.47** % | 1.44 % |
| 5 | 25, **51.65** / 50.06 / 50.16 / 49.62 % | 2.02 % | 6, **51.47** / 49.93 / 49.73 / 49.36 % | 2.10 % |

- Every phase is inside 48 .. 52 %, but the aim of 1 % inside (49 .. 51 %) is
  met in 6 of the 10 samples only; the worst is 51.65 % (seed 5, 45 % in),
  0.35 % from the limit (seed 5 before: spread 2.47 %, worst 48.78 %).
- What remains of the spread is split: the ckbufs' (0.5 .. 1.0 %, not a dcc
  device), the ramp of node a (switches, pfet mirrors, core devices, each a
  part) and the first restoring inverter. The loop also settles off the
  centre: the detector's own offset (0.42 % at tt, clockpath.py) and half a
  code step (0.4 %) add to the error of the phases it does not see.
- Not tried: a first restoring inverter with a faster slope at its threshold
  (a steeper ramp of node a near vdd/2 only), matched ckbufs, a detector that
  reads all four phases, or one trim per phase (a port change).
- Not run: the whole lane (benches/lane.py) at the three corners with this
  change; ss and ff mismatch samples.
