# Output stage layout: via arrays and wires over half the LEF's current limit

Checks named here: the cut counts of `build/layout/txout.gds` (`make layout`;
counted in the regions named by a one-off KLayout script, not committed),
the metal-2-and-above supply solve that `make ground-drop` ran then
(`layout/ground_drop.py`, since replaced by bench pi; the branch currents by a
one-off script on its own solve, not committed), `signoff run
signoff/txout.toml`, and bench pi (`signoff sim signoff/lane.toml pi --corner
tt_1v80_25C`) on the drawing with its DC network recorded. Wire currents off
the supply network are by hand, from the currents below.

## What failed

The layout script's header said that every via array on a path was sized at
half the cut's DC limit of the kit's technology LEF
(`sky130_fd_sc_hd__max.tlef`, DCCURRENTDENSITY AVERAGE at Tj 90 C: mcon 0.36,
via1 0.29, via2 and via3 0.48, via4 2.49 mA a cut; metal 1 and 2 2.8, metal 3
and 4 6.8, metal 5 10.17 mA/um). Read against the drawing at the full-scale
level with the post tap at code 15, it was not so:

| array or wire (current) | cuts or width | % of the limit |
|---|---|---|
| row bus to its metal 4 spine, via3, 0.8 x 0.8 um (unit B's 7 legs in row 1, 1.87 mA) | 4 | 97 |
| common-source line to its spine, via3 (a unit's 4 mA) | 9 | 93 |
| a leg's cascode drain to its row bus, via2 (266.7 uA) | 1 | 56 |
| a switch half's source drop to its cs line, via2 (2 mA) | 6 | 69 |
| a switch half's drain strap, via2 (2 mA) | 6 | 69 |
| a switch stripe, via1 (0.67 mA: two 3 um fingers) | 3 | 77 |
| a switch half's source drop, metal 2 (2 mA) | 0.8 um | 89 |
| a mux's cs line, metal 2 (1.463 mA while a slot is on, 0.73 mA on average) | 0.8 um | 65 (33 on average) |
| a mux load's contacts, via1 (1.463 mA) | 10 | 50.4 |
| a mux pair's source link and outp drain riser, metal 2 (0.366 mA on average) | 0.26 um | 50.3 |
| a termination's metal 5 to the vdd spine (16 mA, all of code 15 on one pad) | 1.95 um | 80 |

Cause: the arrays were sized when the paths were laid out, each for a rough
current, and never counted against what Magic cuts into each region; the
switch stripes could not be fixed by counting alone, since the two metal 2
straps over the two halves of a 3 um stripe leave room for 4 via1 cuts at
most (57 %).

## Fix (`layout/txout.tcl`; its header, "Current density", has the table)

The rule: cuts = ceil(I / (0.5 x the cut's limit)), width = I / (0.5 x the
layer's limit), with the currents of that level (a leg 266.7 uA, a unit 4 mA,
a switch half 2 mA, a mux 1.463 mA, a pad line 16 mA).

- Row bus landings: 3 x 3 via3 on a 1.2 um square grown up into the next
  bus's track, which starts only 1.6 um right of the spine: 9 cuts, 43 %.
- Common-source line landings: 3 x 6 via3 on 1.2 x 2.4 um, grown up into the
  next line's track (free there too), the spine's metal 4 lengthened to it:
  18 cuts, 46 %.
- A leg's via2 to its bus: 2 cuts along the bus, 28 %.
- Switch halves: a new proc `swcomb` (the call sites' `strap` calls replaced;
  `strap` itself unchanged) puts a via1 column over 1.72 um of each stripe
  (5 cuts, 46 %: a drain stripe's from 0.35 um below the device's centre up,
  a source stripe's from its foot to 0.35 um above the centre; the stripe's
  own metal 1 carries the rest, 0.27 mA on 0.23 um, 41 %), a 0.28 um metal 2
  finger over it and a via2 column of 3 cuts on each finger (46 %) up to a
  metal 3 plate, the drains' over the device's upper half and the sources'
  over its lower half. A first comb with the columns over whole stripes (9
  cuts) put each pad's fingers beside the common sources' over 2.9 um: the
  pads extracted at 117.5 / 116.8 fF against 103.3 / 105.9 fF before; the
  0.7 um overlap kept here gives 107.6 / 107.1 fF. The
  source plate grows 1.9 um under the device to a 3 x 3 via2 array (46 %) on
  a 1.5 um metal 2 drop (48 %), which meets its cs line through another
  3 x 3 via2 (46 %). p halves' drains climb on 0.8 um of metal 3 (37 %); n
  halves' drains go through a 3 x 3 via3 array on the plate (46 %) and down
  on 0.8 um of metal 4 over the source plate to padn (37 %), since their
  metal 3 would have crossed the source plate.
- Mux: the cs line 1.1 um (47 % while a slot is on, 24 % on average), the
  loads' contacts 5 x 3 via1 (34 %), the pair's source link and the outp
  drain riser 0.4 um (33 %). The output lines stay 0.8 um: a held level puts
  the mux current on one line, and its worst segment (three slots' drains on
  one side of the load's contact) carries 3/4 of it on average, 1.10 mA,
  49 % (65 % while one of those slots is on). Drawn at 1.1 um they added
  2.2 fF to each mux output (45.6 / 48.0 fF on mo_p / mo_n) and bench lane at
  tt read a 0.38 UI eye; at 0.8 um, 0.40 UI (below).
- Terminations: the metal 5 from each vdd bar to the vdd spine 3.35 um
  (47 % at 16 mA), grown away from the resistor.
- Checked and left as they were: the tail, cascode and enable stripes (4 via1
  cuts, at most 15 %), every stripe's mcon (at least 8 a stripe, 23 % on a
  switch), the termination heads (66 mcon a segment, 8 %), the pad landings
  (via3 20 %, via4 40 %), the spines (49 %), cs lines (39 %), row buses
  (34 %), pad lines (26 %), and the supply mesh (every via array under 19 %,
  every wire under 24 %: the branch currents of the old solver's network
  at the nominal LEF).

Not held to the rule: a mux's pulse switch and data device carry the mux's
1.463 mA on one drain stripe of 4 via1 cuts while their slot is on (126 %
then, 32 % on average over the four slots); only a clock stopped with that
pulse high would hold it there. The LEF's limits are averages.

The cell stays 241.0 x 206.5 um; the rows did not move. In the same draw: the
right vss spine's metal 5 over the pad lines is a third vss pin piece and its
metal 3 bridge is 6 um (note "Output stage layout: the tail sources above the vss pin (supply drop)", section "The right end of the mux row's
strap"), and the switch row sits in a p+ tap ring on vss (strips
below and above it, between the row and the pad lines, and at its two ends).

## Figures after the fix

- `signoff run signoff/txout.toml -j 1`: `SIGNOFF PASS` (DRC clean in the
  KLayout deck and Magic's full rules; LVS 252 devices and 42 ports match;
  both faults caught; area 49766 um2, unchanged); row rlm 0.9784 / 0.9749 /
  0.9810 at tt / ss / ff (extracted), the datasheet's figures of the drawing
  before to the digits printed.
- Extraction (that run's pex, capacitance to every net summed; the drawing
  before extracted the same way): padp / padn 107.6 / 107.1 fF (103.3 /
  105.9 fF), mo_p / mo_n 44.3 / 46.8 fF (43.4 / 46.1), pulse lines 58.8 to
  59.6 fF (58.6 to 59.4), adjacent pulses 0.48 fF as before, streams 27.7 to
  29.5 fF (27.6 to 29.5).
- The old solver (`layout/ground_drop.py`, metal 2 up, currents typed in,
  since replaced): 0.531 mV worst (a leg), mux sources 0.428 mV (nominal
  LEF; 0.712 / 0.621 mV at the maximum one).
- Bench pi on the same geometry with its DC network recorded (`signoff sim
  signoff/lane.toml pi --corner tt_1v80_25C --out build/simpi`; every layer
  from the licons up, the technology LEF's largest resistances, the
  schematic's operating point at tt, full scale, post tap at code 15, 16 mA
  on padn): `ground_drop_mv` 2.0467 mV (a leg's end stripe, C_t2; mux
  sources 1.42 mV), `em_worst_pct` 48.35 % (the unit spines' metal 4, 3.945
  mA; then the switch halves' source drops 46.9 %, the cs lines' landings
  45.7 %), no via array over 50 %; the opposite symbol (16 mA on padp, a
  one-off run) 48.35 % as well. The table's hand figures above are at the
  rule's currents (4 mA a unit, 2 mA a half), bench pi's at the operating
  point's (3.945 and 1.972 mA) and the LEF's largest resistances; they agree
  within about one percentage point where both exist (spine 49 / 48.3, drop
  48 / 46.9, cs landing 46 / 45.7, stripe via1 46 / 45.3). The cut counts that
  bench pi uses were checked against `build/layout/txout.gds` (a one-off
  KLayout script, not committed: 2907 via and licon regions, all equal).
- Bench lane at tt_1v80_25C on this extraction (`signoff sim lane --corner
  tt_1v80_25C` on a scratch copy of `signoff/lane.toml` naming this drawing,
  the other blocks schematics), against the drawing before run the same way:
  256 bits, 0 errors (0); eye 71.06 mV / 0.40 UI (71.07 mV / 0.40 UI); slot
  skew 0.13 ps (0.13); energy 4.613 pJ/bit (4.612); model error 7.79 %
  (7.62 %); codes DCC 13 / post 11 (the same). With the 1.1 um output lines
  (and, before that, whole-stripe fingers with the pads at 117.5 fF): 71.14 mV
  / 0.38 UI both times. Only tt was run.
