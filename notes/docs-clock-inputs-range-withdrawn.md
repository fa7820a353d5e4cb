# Documents: the clock inputs' range at the lane's pins failed at its early end

## What was wrong
The timing plan's "The clock inputs at the lane's pins" (`docs/architecture.md`),
copied into the datasheet's Pins section, said that at ss_1v71_85C every bit was
right with `ck250_0` (and `ld` with it) moved from 60 ps earlier to 60 ps later
than bench lane's placement, "that is `ck250_0` rising from 85 ps before to
35 ps after a `ck1g_0` rising edge", and gave 13 and 45 bit errors in 264 at
100 ps either way.

## Cause
The whole-lane runs behind that range had moved `ck250_0` against the `ck1g_0`
rising edge itself, not against bench lane's placement (`ck250_0` 25 ps before
that edge). Writing the range down, the offsets were read as relative to the
placement (because "60 ps later leaves about 1 ps of retimer setup" seemed to
fit the 64 .. 66 ps of setup at the placement that way) and so shifted by 25 ps.
Its early end, 85 ps before the `ck1g_0` edge, is 60 ps earlier than the
placement, where no run had found every bit right.

## What runs of this tree show
Bench lane at ss_1v71_85C under `signoff sim` (txout extracted, the other
blocks schematic), each from its own copy of a clean clone with `T250_0` and
`TLD` moved together (`ld` stays 1.305 ns after `ck250_0`); training on the
model found DCC 18 and post 14 in both; 256 PRBS7 bits compared:
- `ck250_0` rising 85 ps before a `ck1g_0` rising edge (60 ps earlier than the
  placement): the bench stops at its check that the main MSB mux crosses on
  the symbol grid (a crossing strays 115 ps). Its own `--remeasure` of that
  wave, in the copy with that one check (`timing.pair_skew`) stubbed, gives 3
  bit errors, smallest eye -36.16 mV, retimers' setup / hold 124.1 / 66.5 ps,
  main-mux setup 153.2 ps, post-mux hold 53.7 ps.
- 60 ps after (85 ps later than the placement): 2 bit errors, smallest eye
  -44.15 mV, retimers' setup 0.3 ps; signoff refused that run's
  model_error_pct (-286.87 %) by its sign, as the eye height it divides by is
  negative.
Other runs of this tree, with 264 PRBS7 bits a run and not rerun here, gave 3
errors at 85 ps before, none at 35 ps after (about 4.5 ps of retimer setup),
4 at 60 ps after, 13 at 100 ps before and 49 at 100 ps after.
At 85 ps before, the retimers and the muxes keep more than 50 ps of every
margin bench lane measures; which path errs there was not looked into.

## Fix
Documents only. The subsection keeps bench lane's placement and that every bit
is right there at each sign-off run (row `prbs_errors`, three corners); it
withdraws the range and its three figures; it says that 85 ps before or 60 ps
after a `ck1g_0` rising edge gives bit errors at ss_1v71_85C, with the two bench
lane runs above (3 and 2 errors in 256), that the clock plan has to hold bench lane's placement, and that no range
around it is claimed; the warning about a 250 MHz set divided from `ck1g_0`
now says it moves the clocks off the placement. The bench's comment on its
placement (`benches/lane.py`) and the retimer note's pointer no longer speak of
a range. The datasheet's Pins subsection is that subsection as
`docs/datasheet.py` takes it (`md_section`).

A range around the placement, if a user needs one, wants a bench that moves the
clocks and a row that judges it; none is built.
