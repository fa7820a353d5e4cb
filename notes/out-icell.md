# icell: the cascode left saturation at each switching at ss

Bench `benches/blocks/icell_tb.sp`, schematic, ss_1v71_85C unless said.

## What failed
- With the first balance (tail 6 x 4 um / 0.5 um a leg, cascode 3 x 4 um / 0.15 um,
  `xbc2` 4 um / 0.5 um in bias), the DC point at the lowest pad voltage
  (vdd - 0.45 V) left the tail 149 mV above its Vdsat (Vds 0.37 V) and the
  cascode only 97 mV (common source at 0.62 V).
- A 4 GBd switching transient (unit `xd`: complementary 0.55 V CML edges of
  80 ps through 440 ohm, outputs at vdd - 0.45 V) dipped the common source by
  111 mV at each crossing; the cascode's Vds - Vdsat fell to -3.9 mV (triode)
  while the tail kept 131 mV.

## Cause
The common source is set by the switch pair, vdd - Vgs_switch, and at the
crossing both switches are half on with their gates at vdd - swing/2, so it
falls by about 0.1 V. The bias put the spare voltage under the tail, where the
transient does not reach, instead of under the cascode, which takes the dip.

## Fix
- Tail 9 fingers (Vdsat 0.18 V at ss), cascode 6 fingers (lower Vdsat), the same
  leg in `bias.sp` (replica) and `postcell.sp`; `xbc2` widened to 6 um so that
  vbc holds the tail at Vds 0.30 V at ss (0.27 V tt).
- Result (icell_tb, ss_1v71_85C): DC margins tail 116 mV, cascode 199 mV; through
  the transient the smallest margins are cascode 98 mV and tail 106 mV (dip
  106 mV). tt: cascode 282 mV, tail 105 mV; ff: 439 / 124 mV. Unit current
  3.94 / 3.92 / 3.99 mA (tt / ss / ff), still 15 legs of 266.7 uA (2:1 MSB/LSB
  by instance count, unchanged).
