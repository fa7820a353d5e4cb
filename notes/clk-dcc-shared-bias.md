# dcc: bias lines that bounced, a reference in every copy, a range that moved with the corner

The four dcc (one a 1 GHz phase, one shared 5-bit code) each had their own
reference: an xhigh_po resistor from vdd into a 2-unit nfet diode (vbn), copied
into a 2-unit pfet diode (vbp), with no capacitor on either line.

## What was wrong
- Bounce: over one period vbn moved 0.89 .. 0.97 V and vbp 0.51 .. 0.58 V
  (`benches/blocks/dcc_tb.sp`, tt_1v80_25C, code 16): the leg drains kick the
  mirror gates through their gate-drain capacitance at every edge, and a 2-unit
  diode holds the line only through its 1 / gm.
- Matching: a 2-unit reference in every copy gives each dcc its own current
  error (3 to 6 % by the kit's mismatch models), so one shared code would
  correct the four phases by different amounts, and the detector sees only
  phases 0 and 180.
- Range against corner: the reference current was (vdd - Vgs) / R and moved
  11.4 / 14.5 / 18.9 uA at ss / tt / ff, so the ramp of node a, and with it the
  trim range in % of the period, shrank 2.3 x from ss to ff: at ff a 45 % input
  reached only 48.31 % at the top code (`notes/clk-dcc-range-ff.md`).

## Fix (applied)
- A new leaf cell, `spice/dccbias.sp` (`vbi vbn vbp vdd vss`), makes vbn and vbp
  once for the four dcc; the dcc lost its reference and gained the ports
  `vbn vbp` (`in out t0 t1 t2 t3 t4 vbn vbp vdd vss`).
- Its current is a copy of the lane's reference current, not a resistor's: two
  fingers of the icell tail finger (4 / 0.5 um) on the bias block's `vbn` (pin
  `vbi`; the unit-leg tail gate, set by the bench's 100 uA) sink about 60 uA
  from a 6-unit pfet diode (vbp), copied into a 6-unit nfet diode (vbn):
  60.6 / 59.3 / 62.0 uA at tt / ss / ff (dcc_tb), flat within 5 %, where the
  old reference moved 1.66 x.
- Each line carries a 30 x 30 um MIM to its supply: the bounce over a period at
  tt fell to 0.963 .. 0.977 V on vbn and 0.489 .. 0.506 V on vbp (dcc_tb, three
  dcc on the one bias).
- Base units an = 33 (pull-down), ap = 27 (pull-up), was 36 / 36, and the
  pull-up unit 1 / 1.08 of the pull-down unit (`rdp`): the range covers a 45 %
  and a 55 % input at ff in the lane's clock path, with the step at ss near 1 %
  where the loop settles.

## Tried on the way (dcc_tb, not kept)
| bias, base units | corner | code 16 error | range around code 16 | step a code |
|---|---|---|---|---|
| own xhigh_po reference a dcc, 36 / 36 (before) | ff | -0.64 % | -4.21 / +3.79 % | 0.21 .. 0.36 % |
| shared resistor reference, 30 / 30 | ff | -0.99 % | -7.15 / +6.57 % | 0.35 .. 0.65 % |
| shared resistor reference, 30 / 30 | ss | -0.54 % | -21.4 / +21.5 % | 1.15 .. 1.94 % |
| copy of the reference current, 7 units, 30 / 30 | ff | -1.26 % | -7.75 / +7.02 % | 0.38 .. 0.71 % |
| copy of the reference current, 7 units, 30 / 30 | ss | -0.47 % | -14.2 / +13.8 % | 0.75 .. 1.22 % |
| copy, 6 units, rdp 1.08, 30 / 30 | ff | -0.94 % | -6.63 / +6.16 % | 0.33 .. 0.59 % |
| copy, 6 units, rdp 1.08, 30 / 30 | ss | +0.03 % | -12.5 / +12.6 % | 0.68 .. 1.12 % |

With 30 / 30 the lane's clock path (benches/clockpath.py, ff_1v89_0C, 45 % in)
reached only 50.1 .. 50.3 % at code 31, the top of the range (the path's loads
shorten the high time there by about 1 % more than the dcc bench's 40 fF);
33 / 27 moved the middle of the range up.

## What is left
- In the lane's clock path the 45 % input at ff settles at code 28 of 31
  (50.22 %, benches/clockpath.py): three codes of upward range to spare.
- The step at ss is 0.68 .. 1.38 % a code in dcc_tb (the largest at the top
  codes, where the pull-up has 27 units); at the codes where the loop settles
  at ss (23 for 45 %, 4 for 55 %) it is about 0.8 .. 0.9 %.
- Mismatch: four samples of the lane's clock path (dcc header) stay inside
  48 .. 52 %, the worst at 48.45 % (ss_1v71_85C, 45 % in, seed 6): the four dcc
  still differ by up to 2.5 % among themselves at one code, and the detector
  sees only phases 0 and 180. Tried: a 3 x larger first restoring inverter
  (no narrower spread). Not tried: larger leg mirror units (0.84 / 1.2 um for
  0.42 / 0.6 um) and larger leg switches, the next candidates; a change of
  either moves the range and the delay and needs the benches rerun.

## Since then
The base units and rdp were changed again (an = 29, ap = 26, rdp = 0.94) to
put code 16 at no correction, and the first restoring inverter was enlarged
for matching: `notes/clk-dcc-centre-matching.md`.
