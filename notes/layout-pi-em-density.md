# Output stage layout: the common-source and switch paths' vias over the DC limit (em_density)

Since: the figures below are of a network without the muxes' own paths, at tt's
currents, licon at the nominal 185 ohm and the LEF's DC limits alone; note
"Output stage layout: bench pi's network left out the muxes' own paths" has
the bench since and its figures (49.105 %, 2.5791 mV).

Check named here: bench pi (`benches/pi.py`, row `em_density` of the
specification: the largest DC current of any wire width or via array of the
supply, tail and pad paths at most 50 % of the technology LEF's
DCCURRENTDENSITY AVERAGE), run as
`signoff sim signoff/lane.toml pi --corner tt_1v80_25C --out build/simpi` on
this tree's drawing (`make layout`). The network is the one
`layout/txout.tcl` writes as it paints (`build/layout/txout_pi.txt`), the
currents those of one operating point of the schematic at tt, full-scale
level, post tap at code 15, slot 3 opposite to slot 0, so that all 16 mA of
the DAC run into padn (15.743 mA through the switch drains; 8.024 mA into
termn, 7.718 mA out of the pad pin to the far end). The opposite symbol puts
the same on padp, whose drawing was padn's mirror image in the drawing
before the current-density pass (see "Figures after the fix" for the one
after it).

## What failed

On the drawing before the current-density pass, `em_worst_pct` = 95.9 %
(over 50 %): the worst element is the via3 array
(2 x 2 cuts, 0.8 x 0.8 um) where row 1's common-source bus of unit B joins its
metal 4 spine at the left edge, 1.841 mA, 0.460 mA a cut against the LEF's
0.48 mA. The five worst:

| % of the LEF's limit | element | current |
|---|---|---|
| 95.9 | cs1 (unit B) row 1 bus to spine, via3, 4 cuts | 1.841 mA |
| 91.3 | cs2 (unit C) spine to its common-source line, via3, 9 cuts (1.2 x 1.4 um) | 3.945 mA |
| 91.3 | cs0 (unit A) spine to its line, via3, 9 cuts | 3.945 mA |
| 91.3 | cs1 (unit B) spine to its line, via3, 9 cuts | 3.945 mA |
| 88.0 | cs2 switch half Cn12's source drop, metal 2, 0.8 um wide | 1.972 mA |

103 via arrays are over 50 %, of seven kinds:

- each unit's spine-to-line via3 (9 cuts): 91.3 % for A, B and C (3.945 mA),
  60.4 % for the post MSB part (2.609 mA);
- the row buses' via3 into the spines (4 cuts): 95.9 % (B, row 1, seven legs),
  68.5 % (A row 3, C row 0: five legs), 54.8 % (A rows 0 and 1, C rows 2 and
  3), 54.4 % (post MSB, row 2);
- the switch halves' via1 on each source and drain stripe (a 0.26 um strap,
  3 cuts): 75.5 % for the A, B, C halves, 74.9 % for the post halves that
  carry current (0.657 and 0.652 mA a stripe), on both the source (cs) and the
  drain (padn) side of each half: 38 arrays;
- the switch halves' source via2 onto the common-source line (6 cuts, 0.8 x
  1.2 um): 68.5 % (1.972 mA), six arrays;
- the post LSB halves' drain via2 (2 cuts, 0.28 um wide): 67.9 % (0.652 mA);
- every unit leg's cascode riser via2 onto its row bus, one minimum cut:
  54.8 % (0.263 mA), 45 arrays.

46 wires are over 50 %: the switch halves' 0.8 um metal 2 source drops
(88.0 % for the A, B and C halves that carry 1.972 mA, 58.2 % for the post MSB
ones, 1.304 mA) and the generator's 0.23 um metal 1 on 38 switch stripes
(56.2 .. 56.7 %, up to 0.365 mA along a stripe). The bench's output lists the
five worst elements and every via array over 50 %.

## Cause

The drawing sized the common-source paths for half the LEF's limit of the
metal (3.4 mA/um) and the pad paths' via arrays "at half the cut's limit", but
the arrays where a unit's whole 4 mA (or a bus's 1 to 2 mA) changes layer are
2 x 2 and 3 x 3 cuts, and the switch stripes and leg risers take one column of
via1 or a single via2: nothing checked the cut counts against the currents
until this bench.

## Fix

By the figures above, each
array needs cuts for its current at 0.24 mA a via2 or via3 cut and 0.145 mA a
via1 cut (50 % of the LEF's limit): the spine-to-line via3 17 cuts (3.945 mA),
the row buses' via3 8 cuts (1.841 mA), the switch source via2 9 cuts, the post
LSB drain via2 3 cuts, the leg risers' via2 2 cuts, the switch stripes' via1
5 cuts a stripe (the strap's half of the stripe holds 3 in one column; a
second column needs a wider strap, or via1 over the whole stripe, which also
takes the current off the generator's 0.23 um metal 1 sooner), and the switch
source drops 1.5 um of metal 2.

The drawing now has the current-density pass of the note "Output stage
layout: via arrays and wires over half the LEF's current limit": row bus
landings 3 x 3 via3 (9 cuts), cs line landings 3 x 6 (18), a leg's riser 2
via2 cuts, the switch halves as a comb (a 5-cut via1 column on each stripe, a
metal 2 finger, a 3-cut via2 column up to a metal 3 plate, the sources' plate
down through 3 x 3 via2 to a 1.5 um drop and 3 x 3 via2 to the cs line), the
n halves' drains on metal 4. `layout/txout.tcl` records each of these as it
paints them (proc `swcomb` writes each stripe's licon row as the device's
terminal, its li, mcon and metal 1, the via1 and via2 columns, the fingers and
the plates); the recorded via and licon regions were checked against the
cuts of `build/layout/txout.gds` (a one-off KLayout script, not committed:
2907 regions, every count equal to `layout/pi_net.py`'s).

## Figures after the fix

`signoff sim signoff/lane.toml pi --corner tt_1v80_25C --out build/simpi` on
that drawing (`make layout`): `em_worst_pct` 48.35 % (met, at most 50), no
via array and no wire over 50 %. The five worst:

| % of the LEF's limit | element | current |
|---|---|---|
| 48.3 | cs2 (unit C) spine, metal 4, 1.2 um | 3.945 mA |
| 48.3 | cs0 (unit A) spine, metal 4 | 3.945 mA |
| 48.3 | cs1 (unit B) spine, metal 4 | 3.945 mA |
| 46.9 | cs0 switch half An7's source drop, metal 2, 1.5 um | 1.972 mA |
| 46.9 | cs0 switch half An0's source drop, metal 2 | 1.972 mA |

Then the cs lines' via3 landings (18 cuts, 45.7 %), the switch halves' 3 x 3
via2 arrays and 3-cut via2 columns (45.3 .. 45.6 %), the n halves' drain via3
(9 cuts, 45.6 %) and the stripes' via1 columns (45.0 .. 45.3 %); the row
buses' landings 42.6 % (B, row 1, 1.841 mA over 9 cuts). `ground_drop_mv`
2.0467 mV in the same run. The operating point puts all 16 mA on padn; the
p halves' drains are no longer padn's mirror image (metal 3 up to padp, not
metal 4 down), so the same solve was run once with the opposite symbol (a
one-off run outside the bench, slot 0 at -3 and slot 3 at +3): 48.35 % as
well, padp carrying the 15.743 mA. Row em_density has left signoff/pending.
