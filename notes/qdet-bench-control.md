# qdet and dutydet benches: three faults of the first control sections

## What failed
The first run of benches/blocks/dutydet_self_tb.sp at tt_1v80_25C (11 min)
printed no offset: "vector vsupv is not available", and three of the four
copies were put at 54 % instead of 50 %.

## Causes
- A vector made with `let` right after `op` lives in the op plot and is not
  seen from the transient plots that follow.
- The sine-compared sources run from t = 0, so the first crossing of a phase
  may be a falling one: `trig ... rise=8 targ ... fall=8` then measured a fall
  before its rise (a negative high time), and the offset set from it was wrong.
- In a control line `$name.vp` takes `.vp` into the variable's name.

## Fixes
The supply is stored in the const plot (`setplot const`, `let vsupv =
op1.v(vdd)`), as benches/blocks/dcc_tb.sp does; each duty is measured from a
rise to the first fall after it (`when ... from=`); node names are built as
`xd{$&q}.vp`.
