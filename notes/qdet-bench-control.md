# qdet and dutydet benches: three faults of the first control sections

## What failed
- The first run of benches/blocks/dutydet_self_tb.sp at tt_1v80_25C (11 min)
  printed no offset: "vector vsupv is not available", and three of the four
  copies were put at 54 % instead of 50 %.
- The phases came out in the wrong order: phase q rose q x 250 ps before phase
  0, not after it, so qdet_tb's b led its a.
- At ss_1v71_85C the phase-0 copy's up rose at 9 ns, in the first decisions,
  and fell again later; the bench took that rise as the flip.
- With mismatch (tt_1v80_25C, --seed 1) the k270 detector's up never rose
  while the pin duty ramped from 49.4 to 50.6 %: its offset is above +0.6 %
  (the others of that seed: +0.13 .. +0.30 %). The failed measure kept an old
  value (ngspice keeps it) and the run stopped on the measure's error.
- qdet_tb with mismatch (tt_1v80_25C, --seed 4): the 180 -> 270 copy's up
  never rose while the spacing ramped from 245 to 255 ps (its bias is above
  +5 ps); the run stopped on that measure, and its other two copies printed
  their figures. Not fixed (no run with a wider ramp was made): the header
  counts it as beyond +5 ps.
- The runs at ff_1v89_0C (dutydet_self_tb) and tt_1v80_25C (qdet_tb) printed
  every figure but failed the runner's error rule: "Dynamic gmin stepping
  failed", then "True gmin stepping completed".

## Causes
- A vector made with `let` right after `op` lives in the op plot and is not
  seen from the transient plots that follow.
- The sine-compared sources run from t = 0, so the first crossing of a phase
  may be a falling one: `trig ... rise=8 targ ... fall=8` then measured a fall
  before its rise (a negative high time), and the offset set from it was wrong.
- In a control line `$name.vp` takes `.vp` into the variable's name.
- Inside a B source, `{t0 + per/4}` is pasted in without parentheses, so
  `time - {t0 + per/4}` became time - t0 + per/4.
- Phase 0's source sits at its own crossing at t = 0, so its chain starts from
  an operating point with its input at mid-rail and its first nanoseconds are
  not a clean clock: the filters take a kick that a decision then reads.
- The .ic on the filter nodes makes the transient's operating point need gmin
  stepping, as the clock-path bench's forced filter nodes do (its OP_HOMOTOPY
  and FORCED_OP_SINGULAR).

## Fixes
The supply is stored in the const plot (`setplot const`, `let vsupv =
op1.v(vdd)`), as benches/blocks/dcc_tb.sp does; each duty is measured from a
rise to the first fall after it (`when ... from=`); node names are built as
`xd{$&q}.vp`; every brace expression in a B source is put in parentheses;
the per-phase ramp runs from -0.6 to +1.4 % about 50 % (the offsets are all
positive); the flip is up's last rise (`rise=last`), and the threshold is read as vp - vn
at that flip, which does not depend on what came before; a deck may carry the
line `* op: homotopy allowed`, with which benches/run_block.py lets those lines
through when a stepping completed (the clock-path bench's rule).
