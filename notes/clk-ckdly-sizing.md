# ckdly: the first sizings gave steps six times too coarse, then too much current

The timing trim (`spice/ckdly.sp`: four inverters, a binary bank of switched
nfet MOS capacitors on each of the two inner nodes) was sized in two wrong
drafts before the committed one. All runs below are exploration decks: the
block bench `benches/blocks/ckdly_tb.sp` (ckbuf -> ckdly -> dcc at code 16 and
10 fF of wire, codes 0 .. 15, schematic) with a templated draft of the block in
place of `spice/ckdly.sp`; the drafts are not kept in the tree.

## 1. Steps of 8 to 9 ps
- What: first draft, unit capacitor 0.5 x 0.5 um, first two inverters
  0.7 / 1.7 um: at tt steps of 7.5 .. 9.0 ps, range 119 ps rising and 131 ps
  falling, delay at code 0 265 ps, against an aim of at most 1.5 ps a step.
- Cause: the unit was picked without working out its charge against the
  driver's current. A unit takes about Cox W L vdd/2 on the falling node and
  Cox W L (vdd/2 - Vtn) on the rising one (about 8.4 fF/um^2 of gate), and a
  0.7 um inverter moves a node by roughly 30 ps for each um^2 of bank gate on
  it (this run): 0.25 um^2 units came to about 4 ps a node.
- Fix: minimum-width units (0.42 um) of short length and stronger drivers
  (1 / 2.4 um): with 0.42 x 0.15 um units the step was 0.94 .. 1.09 ps and the
  range 15.0 / 15.4 / 16.1 ps at ff / tt / ss, the MOS capacitors' charge
  tracking the drivers' current over the corners (the range moved 8 % where
  the delay at code 0 moved 63 %).

## 2. Supply current over the aim of about 150 uA
- What: unit 0.42 x 0.18 um (range 18.2 ps at ff, step 1.35 ps at ss),
  drivers 1 / 2.4 um, output stage 3 x 1.15 / 2.76 um: 150 .. 161 uA over the
  codes at tt, 155 .. 167 uA at ff. At code 8, tt, split by stage (one supply
  source a stage, one run): x1 28 uA, x2 27 uA, x3 32 uA, x4 67 uA.
- Cause: most of it is fixed charge: the output node (the dcc input, 17.4 fF,
  10 fF of wire and x4's drains, about 35 fF: 63 uA at 1.8 V and 1 GHz) and
  x4's gates on node c; the drivers' own gates and drains on the bank nodes.
- Fix: drivers 0.84 / 2.0 um (a weaker driver gives each unit more delay, so
  the unit shortens for the same step) and output fingers of 1 / 2.4 um: with
  0.42 x 0.16 um units 138 .. 146 uA at tt, output edges 41.6 / 35.6 ps at tt
  (the ckbuf's own: 43.5 / 34.8 ps), but a range of 18.7 ps at ff, too close
  to 18; the committed block has 0.165 um units (19.5 ps at ff, 1.45 ps
  largest step at ss in the draft run); its bench figures are in its header.

## The window the two aims leave
The range is smallest at ff and the step largest at ss; on these drafts the
largest ss step came to 0.074 of the ff range, so range >= 18 ps at ff and
step <= 1.5 ps at ss hold together only for an ff range of 18 .. 20.1 ps.

## Not fixed: the step and the range under the kit's mismatch
- What: the committed block on `ckdly_tb` with mismatch on, seeds 1 .. 5 at
  tt (`python3 benches/run_block.py benches/blocks/ckdly_tb.sp tt_1v80_25C
  --seed N`): largest step 1.48 / 1.60 / 1.45 / 1.40 / 1.53 ps against
  1.35 ps without mismatch, so two of the five samples exceed the 1.5 ps aim at tt
  (the ss margin is smaller still: 1.45 ps without mismatch); every sample
  monotonic. The delay at code 8 spreads 6.0 ps (rising) and 6.4 ps
  (falling) over the five samples, which adds to the 17 ps the trim must
  cover for the open-loop paths: 23 ps if the worst cases add, more than the
  19.4 ps range at ff.
- Cause: the units are small (0.42 x 0.165 um capacitor, 0.42 / 0.15 um
  switch) and each finger draws its own mismatch; a binary bank's error peaks
  at its major transitions (7 -> 8 in samples 2 and 5) or on its LSB. The
  inverters' own mismatch moves the whole delay.
- Ways out, not tried: larger units with drivers as much stronger (the
  step stays, the mismatch falls as 1 / sqrt(area), the current and input
  load grow with the drivers); a thermometer-coded MSB pair (three equal
  segments of four units, decoded inside the block); a fifth bit, which lets
  the range grow past 20 ps at ff without a coarser step. With four bits the
  two aims leave an ff range of 18 .. 20.1 ps (above), so a wider range
  costs the 1.5 ps step.
