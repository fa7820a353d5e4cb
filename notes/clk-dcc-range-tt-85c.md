# dcc: at tt devices and 85 C the trim range ends below 50 % with 45 % injected

## Seen
`signoff sim signoff/lane.toml duty --corner tt_1v80_25C --at duty_in_pct=45
--samples 0` runs, beside the 25 C run, row `duty_hot_fast`'s 85 C combination
at tt (the corner given replaces the row's ff). There the clock path's
characterisation (bench duty, this tree, twice: before and after the bench's
model ran its duty loop alone) gave a DCC shift of -7.15 % at code 0, -1.00 %
at code 16 and +4.63 % at code 31; at 25 C the same deck gives -7.27 / +1.55 /
+10.35 %. With the detector's threshold at +0.08 % the loop reads `dd_up` = 0
at every code, walks to 31 and ends `train_fail`, fail cause 1
(`duty_loop_done = 0`); the transistor check at code 31 reads 49.61 % (k0 49.66,
k180 49.61 %), inside the 48 .. 52 % of the duty rows. Both runs gave the same
figures.

## Cause
Not looked into here (see the Fix section). The upper end of the range (the DCC's pull-up, which
lengthens the high time) loses more than half its reach between 25 and 85 C at
tt, while the lower end hardly moves; at ss_1v71_85C the dcc block bench gives
-13.2 / +12.9 % about code 16 (note "dcc: the trim range is too narrow at
ff_1v89_0C"), so the temperature alone does not explain it.

## Fix
None in the tree this note was written on: no row ran tt at 85 C, and the row at
ff and 85 C was pending with the DCC's range there (duty_hot_fast). Since then:
rows `duty_hot_typical`, `duty_hot_typical_loop` and bench dutylane's
`duty_lane_hot_typical_*` run typical devices at 85 C, at 1.80 V and 1.89 V, and
the DCC has its falling edge on a ramp of its own whose step does not follow the
switches' resistance (note "dcc: the bank's charge went through the join
switches, so the reach upward fell with temperature; two ramps and a NAND");
the cause is given there. A loop that ends at the end of its range
with the duty inside the limits still reports a failure, which is the right
reading for the logic: it could not find the flip.
