# dcc: the trim range is too narrow at ff_1v89_0C

The dcc is meant to take out a duty error of +/-5 % on the 1 GHz phases with one
shared 5-bit code (code 16 = no correction). At tt it does so with room to spare;
at ff it reaches the end of its range before it reaches 50 %. The circuit was not
changed (the lane is being closed on it); the change below was only tried on a
copy of the cell.

## What failed
`benches/blocks/dcc_tb.sp`, input through a ckbuf, 40 fF load, 1 GHz:

| corner | codes 0 .. 31 (50 % in) | around code 16 | step a code | 45 % in: best code, duty | 55 % in: best code, duty |
|---|---|---|---|---|---|
| tt_1v80_25C | 42.05 .. 57.21 % | -7.90 / +7.26 % | 0.40 .. 0.68 % | 28, 49.77 % | 4, 50.19 % |
| ss_1v71_85C | 35.73 .. 61.88 % | -13.2 / +12.9 % | 0.71 .. 1.15 % | 26, 49.72 % | 8, 50.06 % |
| ff_1v89_0C | 45.49 .. 53.48 % | -4.21 / +3.79 % | 0.21 .. 0.36 % | **31, 48.31 %** | **0, 50.64 %** |

At ff the pins see 45.34 / 55.34 % (the ckbuf adds +0.28 % there) and code 16
already gives -0.64 %, so the needed correction is about -5.7 / +6.3 %: more
than the range. The best codes are the two ends of the range. The lane's duty
limit (48 .. 52 % after correction) is then met at ff with only 0.3 % to spare,
before any mismatch.

## Cause
The correction is a change of the ramp time of node a (leg current into the
62 fF MIM). One unit moves the current by 1/(36 + code) of the pull-down and
1/(67 - code) of the pull-up, so the range in ps is a fixed fraction of the ramp
time. At ff the ramp is 2.3 x faster than at ss (node a 20-80 % fall 113 ps at
ff, 167 ps at tt, 256 ps at ss; Iref 18.9 / 14.5 / 11.4 uA, as the xhigh_po
reference resistor and the devices both move), so the range in % of the
period shrinks by the same factor. The 36 always-on base units a side were
sized at tt only.

## Fix (tried on a copy, not applied)
Fewer base units make each code a larger fraction of the leg current. Same
bench, the copy differs only in `an` and `ap`:

| base units an = ap | corner | around code 16 | step a code | code 16 error | 45 % in | 55 % in | delay (rise / fall) |
|---|---|---|---|---|---|---|---|
| 36 (as is) | ff | -4.21 / +3.79 % | 0.21 .. 0.36 % | -0.64 % | 31, 48.31 % | 0, 50.64 % | 211 / 204 ps |
| 30 | ff | -6.51 / +5.91 % | 0.31 .. 0.60 % | -0.51 % | 30, 49.91 % | 3, 50.24 % | 217 / 212 ps |
| 30 | tt | -12.3 / +11.3 % | 0.59 .. 1.12 % | +0.30 % | 25, 50.30 % | 6, 49.68 % | 289 / 292 ps |
| 30 | ss | -20.1 / +19.7 % | 1.03 .. 1.84 % | +0.03 % | 23, 49.61 % | 9, 49.63 % | 385 / 385 ps |
| 20 | ff | -16.6 / +15.2 % | 0.69 .. 1.80 % | -0.10 % | 23, 50.04 % | 8, 49.75 % | 233 / 232 ps |
| 20 | tt | -29.6 / +27.2 % | 1.35 .. 2.83 % | +1.34 % | 20, 50.15 % | 10, 49.82 % | 307 / 320 ps |

All runs monotonic. Base 20 makes the steps too coarse (up to 2.8 % a code at
tt, so up to +/-1.4 % left after the loop). Base 30 covers the ff error with a few
codes to spare and keeps the step at or under 1.1 % at tt and 1.8 % at ss (at
most +/-0.9 % left after the loop, inside 48 .. 52 %). Its cost: a coarser step
at tt and ss, 5 .. 10 ps more delay, and a larger code-16 error at tt (+0.30 %).
A change of `an` and `ap` alters the lane's clock path, so it needs a new lane
run; a 6-bit code (or a reference current that tracks the ramp) would keep the
fine step and the range, at the cost of a port-list change.

## Applied (after the shared bias)
The fix that went in is not base 30 alone: the four dcc now share one bias cell
whose current is a copy of the lane's reference current (flat within 5 % over
the corners instead of 1.66 x), which takes most of the corner spread out of
the ramp, and the base units are an = 33 (pull-down), ap = 27 (pull-up), with
the pull-up unit 1 / 1.08 of the pull-down one, which moves the middle of the
range up where the lane's clock path shortens the high time (at ff). See
`notes/clk-dcc-shared-bias.md` and the figures in the dcc header.

Since then the base units are an = 29, ap = 26 with rdp = 0.94, and code 16
is the no-correction code again: `notes/clk-dcc-centre-matching.md`.
