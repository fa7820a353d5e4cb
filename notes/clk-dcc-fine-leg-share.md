# dcc7: the fine legs' share of a unit step is not their capacitor ratio, and it grows at ss

## Status: not fixed; dcc7 is not monotonic at low codes at every corner

## Seen
spice/dcc7.sp (the lane's dcc with a quarter-unit leg f0 and a half-unit leg f1
below its LSB), bench benches/blocks/dcc7_tb.sp, schematic, codes 64 .. 68 (one
dcc code of four fine steps), 50 % input copy:
- Fine MIMs at the area ratio (1.225 and 1.795 um squares, 3.78 and 7.56 fF
  against the unit's 15.1 fF), behind the unit's 0.42 / 0.15 um switch: at
  tt_1v80_25C f0 gave 0.37 and f1 0.62 of the 0.608 % unit step, so the step
  into code 68 (a carry: f0, f1 off, t0 on) was 0.010 % against 0.22 % for f0.
- The same MIMs behind longer switches (0.42 / 0.6 um for f0, 0.42 / 0.3 um for
  f1, to keep each leg's RC as the unit's): f0 0.44, f1 0.61 of a unit at tt.
- The kept sizes (f0 1.0 um, the kit's smallest MIM side; f1 1.55 um; unit
  switches): f0 / f1 of a unit step 0.26 / 0.48 at ff_1v89_0C, 0.28 / 0.51 at
  tt, 0.36 / 0.60 at ss_1v71_85C; the carry step falls to 0.017 % (code 64) and
  0.023 % (code 68) at ss, against 0.108 .. 0.111 % at ff and 0.125 .. 0.130 % at
  tt (codes 64 .. 68).
- Every code 0 .. 127 with the kept sizes: the carries grow with code and are
  negative at low codes: into 4 .. 20 at tt (-0.097 % at 4), into 4 .. 52 at ss
  (-0.176 % at 4), into 4 .. 12 at ff (-0.043 % at 4; codes 0 .. 32 run). f0 alone is 0.205 % at code 1 and 0.150 % at 125 (tt), while
  the unit step is 0.41 % over codes 0 .. 4 and 0.61 % over 64 .. 68. A first
  run at stride 4 (every code only in 60 .. 68) had hidden this.

## Cause
A leg's charge by the time node a crosses the first inverter's threshold is
its MIM's plus its switch's own (the channel, whose gate is at vdd, and the
cap-side junction), taken through the switch's on-resistance while a ramps.
The switch is the kit's smallest nfet, the same in every leg, so its parasitic
is a larger share of a small leg (the area ratio overshoots), and a small leg's
RC is smaller than the unit's. The faster a ramps (a small bank: low codes)
the more the unit legs lag their switches while the fine legs keep up, so the
share is largest at low codes. A longer switch raises the RC but its channel
adds about Cox W L = 2 fF to a 3.8 fF leg. At ss (higher threshold, 1.71 V on
the gates) the unit legs lag their switches more than the fine legs do, so the
fine legs' share grows from ff to ss.

## Fix (kept) and what is left
Fine MIMs set from the measured steps (1.0 / 1.55 um): every step stays at or
under 0.26 % at every corner, 0.3 % being the aim. Not fixed: the negative
carries at low codes (every corner). No MIM size fixes them: at ss code 0 f0 alone
is 0.63 of a unit (0.235 against 0.373 %), so f1 cannot be both above f0 and
below unit - f0. What would: the fine legs' RC made equal to the unit's
without adding capacitance. Ways not taken: equal RC by construction, with
every unit switch made of four 0.42 um fingers so that the half leg takes two
and the quarter leg one (tried at ss in an exploration deck, not kept: it
changes every unit leg, moved code 64 from 49.4 to 57.3 % and gave the fine legs
0.21 / 0.43 of a 0.77 % unit step); or a series high-resistance poly resistor
in each fine leg (not tried; its resistance does not track the switch's over
the corners).
