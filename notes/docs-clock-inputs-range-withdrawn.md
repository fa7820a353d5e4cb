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
Whole transistor lane at ss_1v71_85C, DCC 18 and post 14 (the codes training
finds there), the nominal channel with a 50 ohm far end, 264 PRBS7 bits a run,
every clock through 50 ohm with 50 ps edges, `ld` 1.305 ns after `ck250_0`:
- `ck250_0` rising 85 ps before a `ck1g_0` rising edge: 3 bit errors, smallest
  eye -43.8 mV.
- 35 ps after: no error, about 4.5 ps of retimer setup left.
- 60 ps after: 4 bit errors. 100 ps before: 13; 100 ps after: 49.
No project command makes these runs (bench lane has no option that moves its
clocks), and they were not rerun for this change. At the placement the
README's table of the CI run gives the retimers 132.7 ps of hold at ss, so the
early failure is not the retimers' hold alone; which path errs there was not
looked into.

## Fix
Documents only. The subsection keeps bench lane's placement and that every bit
is right there at each sign-off run (row `prbs_errors`, three corners); it
withdraws the range and its three figures; it says that 85 ps before or 60 ps
after a `ck1g_0` rising edge gives bit errors at ss_1v71_85C (3 and 4 in 264),
that the clock plan has to hold bench lane's placement, and that no range
around it is claimed; the warning about a 250 MHz set divided from `ck1g_0`
now says it moves the clocks off the placement. The bench's comment on its
placement (`benches/lane.py`) and the retimer note's pointer no longer speak of
a range. The datasheet's Pins subsection is that subsection as
`docs/datasheet.py` takes it (`md_section`).

A range around the placement, if a user needs one, wants a bench that moves the
clocks and a row that judges it; none is built.
