# dcc: a multiplier device got the mismatch of one finger

## What went wrong
A first mismatch sample of the lane's clock path (`benches/clockpath.py
--corner ss_1v71_85C --duty 55 --seed 4`, schematic, kit mismatch on) spread the
four corrected phases over 48.82 .. 51.89 % at the code the detector chose
(code 5), and 44.36 .. 48.52 % at code 0: far more than the averaging of 33 to
64 leg units a side could give.

## Cause
The kit's mismatch draws scale as 1 / sqrt(l w mult) (`swx_vth` of
`sky130_fd_pr__nfet_01v8` in `combined/continuous/models_fet.spice`). `mult`
is a parameter of the kit's subcircuit; the SPICE multiplier `m` copies the
instance but not its draw. A leg block written `m={an}` (33 units) was drawn
as one 0.42 / 0.6 um device, with the error of one finger, so each dcc's base
current was off by several % and the four phases got different corrections.
Upsizing the first restoring inverter (node a's threshold on the slow ramp,
3 x the area) was tried first and did not narrow the spread (48.59 .. 51.96 %
at the same sample), which pointed away from the inverters.

## Fix
Every multi-finger device in dcc, dccbias, ckbuf and dutydet carries
`mult` equal to its `m` (as `spice/bias.sp` does), so that m fingers draw the
error of m fingers. The nominal figures do not move (the mismatch term is zero
with the kit's mismatch off). The other blocks that write `m=` without `mult`
(pulsegen, for one) have the same pessimism in mismatch runs.
