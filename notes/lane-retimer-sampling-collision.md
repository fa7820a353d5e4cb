# Lane: serialiser edges landed on a retimer's sampling edge

Whole transistor lane, `benches/lane.py`, tt_1v80_25C, schematic with wire loads,
a 30 ns probe run with the block pins written out.

## What went wrong
With the bench's 250 MHz phases placed where the timing plan put them on paper
(phase 0 rising at 1.000 ns, `ld` at 3.5 ns), the far-end symbols of stream 3 came
out wrong now and then, and the serialiser outputs changed at about 215 ps past
each 1 ns, where the corrected 1 GHz phase 270 samples (220 ps).

## Cause
The paper plan left out the delays that the transistor clock path adds, and they
do not cancel between the two clock trees:
- 1 GHz path: `ckbuf` about 163 ps, `dcc` at code 16 about 282 ps, so a
  corrected phase rises about 445 ps after its bench source;
- 250 MHz path: `ckbuf` into the loaded phase nets of eight `ser4` about 214 ps,
  then the selector delay of `ser4` (173 to 191 ps) to `q`.
The serialiser edges therefore sat about 230 ps later, relative to the retimer
clocks, than the plan assumed: on top of the sampling edge of retimer 3.

## Fix
The bench moves the 250 MHz phases (and `ld` with them) so that the serialiser
outputs change between the samples of retimers 3 and 0: phase 0 of the
250 MHz set now rises at 0.975 ns and `ld` at 2.28 ns (`T250_0`, `TLD` in
`benches/lane.py`); `ld` then still lies in the serialiser's load window
(0.75 to 1.68 ns after its phase 0). No block was changed. With these offsets
the whole lane carries PRBS7 without an error at all three corners (bench lane,
256 bits a corner). An estimate from the block delays, not a lane measurement,
puts the serialiser edges about 64 ps before the phase-0 sample at tt (setup) and
167 ps after the phase-270 sample (hold): inside the window, not at its middle;
the block bench `serpath_tb` finds the balanced point about 35 ps earlier.
In a product the two clock trees come from one divider on the chip, so this
offset is a design constant of the clock plan, set once from the block delays.
The placement at the lane's pins, which the clock plan has to hold (no range
around it is claimed), is in `docs/architecture.md` ("The clock inputs at the
lane's pins", in the timing plan) and in the datasheet's Pins section; the
margins at the placement are bench lane's retimer setup and hold (the README);
`notes/docs-clock-inputs-range-withdrawn.md` says why no range is claimed.
