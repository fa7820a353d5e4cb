# postcell: the MSB/LSB split moved while one sub-cell switched

Bench `benches/blocks/postcell_tb.sp`, schematic, unit `xq`: code 15, the MSB
sub-cell switching at 4 GBd (0.55 V CML edges of 80 ps through 440 ohm), the LSB
pair held, outputs at vdd - 0.45 V; the LSB share of the tail from the four
switch currents at every time point.

## What failed
With both sub-cells on one shared tail node (the DC split was 0.666 / 0.334, as
the widths give), the LSB share averaged over the switching rose to 0.367 at
ss_1v71_85C and 0.375 at tt_1v80_25C, with peaks of 0.50 / 0.55 at each MSB
crossing: the post tap's LSB part carried 10 to 12 % more than 1/3 whenever the
previous MSB changed, so the tap was not a scaled copy of the previous level.

## Cause
During the MSB pair's crossing both MSB switches are half on with their gates
at vdd - swing/2, so their Vgs for the same current rises and the shared source
node falls; the LSB device, gate still at vdd, then sees more Vgs and takes
more of the shared tail. The 2:1 split held only in DC.

## Fix
Each of the 15 thermometer legs is split into an MSB part (2/3 of every device:
tail 6 of 9 fingers, cascode 4 of 6, enable switch 2 of 3) and an LSB part (1/3),
both enabled by the same t_i, on two tail nodes (`csm`, `csl`), one per sub-cell.
Result (postcell_tb, tt / ss / ff): switching LSB share mean 0.337 / 0.336 /
0.337 (settled 0.332 / 0.331 / 0.333), the LSB current itself within a
3.1 / 2.2 / 3.8 % peak-to-peak ripple while the MSB sub-cell switches; the
remaining share swing (0.28 .. 0.44) is the MSB current's own dip at its
crossing. DC: code 15 3.91 / 3.87 / 3.97 mA, 15 of 15 steps rise, MSB share
0.666 / 0.665 / 0.667.
