# ckbuf: sized for 120 fF, loaded with about 156 fF

## What was wrong
The clock buffer was sized and benched for a 120 fF design load (the ld net as
first estimated). In the lane each 250 MHz phase net carries the phase pins of
eight ser4 plus the 30 fF wire estimate, about 156 fF, and the header's design
load statement did not match the net it drives.

## Measured (old sizes m3 = 5, m4 = 14, against the new m3 = 6, m4 = 18)
A side-by-side deck (old and new copies from one 50 ohm 1 GHz source, schematic,
into 33 kit inverters plus 30 fF, and into 10 fF for a 1 GHz copy that drives
one dcc input; run folder build/clk/ckcmp_*, not a committed bench):

| corner | rise 20-80 % into 156 fF, old / new | delay into 156 fF, old / new | delay into 10 fF, old / new |
|---|---|---|---|
| tt_1v80_25C | 51.6 / 43.5 ps | 189.5 / 194.0 ps | 162.6 / 171.8 ps |
| ss_1v71_85C | 61.0 / 51.1 ps | 242.6 / 248.3 ps | 210.1 / 221.3 ps |
| ff_1v89_0C | 45.2 / 38.2 ps | 155.7 / 159.1 ps | 131.4 / 139.1 ps |

## Fix (applied)
Output stage 18 units (Wn 18 um) and third stage 6 units: a 20-80 % edge into
156 fF under 52 ps at every corner and 43.5 ps at tt. The ckbuf bench now loads
the buffer with 156 fF (154.8 fF seen at tt).

## Cost and what it moves
- Supply: 743 uA at 1 GHz into 156 fF (tt), against 570 uA for the old buffer
  into 120 fF.
- Delay: the larger stages make the buffer 3 to 6 ps slower into 156 fF and 8 to
  11 ps slower into a dcc input. With the dcc's own change (shared bias, base 30)
  the corrected 1 GHz phases arrive about 13 ps (tt), 9 ps (ss) and 17 ps (ff)
  later against the bench sources, and the 250 MHz phases 3 to 6 ps later: an
  estimate from the block figures (not a lane run) puts the 250 MHz side about
  9 / 3 / 14 ps earlier against the retimer clocks than before, inside the
  80 / 40 / 100 ps that the block benches allow (docs/architecture.md).
