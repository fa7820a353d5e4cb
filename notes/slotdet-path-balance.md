# slotdet: balancing the two paths into dutydet

The slot detector feeds dutydet's ckp pin with pa OR pb and its ckn pin with
NOR(pc, pd) (dutydet's ckn path inverts). The ckp side needs one inversion more,
and dutydet's ckp pin is an always-on TG where its ckn pin is an inverter.

## What failed

1. First netlist: ckp = NOR2, one inverter; ckn = NOR2, an always-on TG (the
   plain form: one inverter against one TG). Bench slotdet_tb (schematic, an
   earlier staircase of +/- 6 ps of a, +/- 12 ps of q): at tt_1v80_25C no
   detector flipped (offset beyond about +4 ps of a); at ss_1v71_85C A and B
   flipped at +2.2 / +2.6 ps. The path nodes' averages (a diagnostic variant of
   the bench with the staircase off: 60 ns from the filters' start levels,
   averages over 44 .. 60 ns; not kept in the tree) showed the cause: every
   stage stretches the low time of what it passes by a few ps, and the
   inverter driven straight from the slow NOR2 output lost 33 mV at tt where
   the same-size inverter behind the TG lost 20 mV: -24 mV between the filter
   drivers (A) and -86 mV (Q, two pulses a side).
2. Two equal inverters after each NOR2, then the ckp side's third inverter c
   against the ckn side's TG (TG on the NOR polarity, just before dutydet's
   inv1): -27.6 mV (A) and -52.5 mV (Q) at tt, -18.7 / -46.4 mV at ss. A
   wider pfet in c (2.5 um) nulled tt (A -1.0 ps, B +0.35 ps, Q +0.08 ps on the
   bench) but left ss at -3.6 / -3.7 / -9.9 ps: with the four slots solved from
   A, B, Q that is a slot skew of about 8.6 ps, above the 6 ps row. The skew
   fought a difference of polarity: the two TGs passed opposite polarities, so
   their low-time stretches (about 4.5 mV each) added instead of cancelling,
   and the skewed inverter's correction grew by 17 % from tt to ss.

## Fix

Order the stages so that each has a partner on the other path with the same
input polarity and the same kind of load: ckp = NOR2, a, b, c, [dutydet's TG,
inv2, inv3]; ckn = NOR2, a, TG, b, [dutydet's inv1, inv2, inv3]. Both TGs now
pass the OR polarity, each driven by an inverter from the NOR polarity (c; a)
into an inverter gate (inv2; b). With all inverters 0.84 / 1.8 um the
diagnostic deck gave -6.8 mV (A) / -6.4 mV (Q) at tt and -7.1 / -11.7 mV at ss:
the tt-to-ss drift fell from +9 .. +14 mV to -0.3 mV (A) and -5.3 mV (Q). A
small skew of c (pfet 1.9 um) takes the remainder: see spice/slotdet.sp for the
bench's figures.

## Open: the random offset

With the kit's mismatch (bench slotdet_tb, tt_1v80_25C, seeds 1, 3, 4, 5; seed 2's
transient did not start) the flip points spread far beyond the systematic
offsets: a from -3.9 to +2.5 ps, b from -2.1 ps to above +7 ps, q beyond
+/- 10 ps in every sample (the staircase's range, +/- 9 ps of a and b and
+/- 24 ps of q less the filters' lag, was too narrow for these). One dcc code
moves a or b by about 3 ps and q by about 6 ps, so a slot loop on these
detectors would leave slots several codes off. Not yet split: the front end's
share (small NOR2 and inverter devices on 30 .. 60 ps edges) against
dutydet's own random offset (sigma 0.2 % of duty in per-phase use). Next:
larger and longer front-end devices, and a wider staircase for the samples.
