# qdet: a complementary XOR's bias moved with the corner

The spacing detector reads x = a XOR b of two adjacent corrected phases with a
duty detector: x is high for (rise_b - rise_a) + (fall_b - fall_a) of each
period, and any excess high time beta of x (0 ideal) moves the spacing at which
the detector flips by -beta / 2. x's rising edges all come from input a, its
falling edges all from input b.

## What failed
Exploration runs (a 24 ns transient of two ckbuf -> dcc (code 16) chains into
the qdet and a dutydet on x; beta at vdd/2 over one period, and the spacing
error the detector's filter drivers give, from the means of pd and nd over
8 ns; the deck was not kept in the tree), schematic:

| qdet draft | beta tt | beta ss | beta ff | spacing error tt / ss / ff |
|---|---|---|---|---|
| static XOR straight onto x (2-stacks, 0.84 / 2.0 um) | -27.3 ps | -28.5 ps | | -18.8 / - / - ps |
| XNOR core + one output inverter | +16.2 ps | +6.6 ps | +13.9 ps | +6.7 / +0.2 / +6.9 ps |

The first drive was too weak: x's edges were 90 / 63 ps (20-80 %), x did not
reach vdd in its 220 ps pulses, and the detector's ckp path (its transmission
gate) lost 25 ps of x's high time. The second moved by 10 ps of beta between tt
and ss: 5 ps of spacing, against an aim of 1 ps.

## Cause
Every rising edge of x (or of the XNOR node) is made by a pfet stack and every
falling edge by an nfet stack. Their delays do not track: from tt to ss the
nfet stacks slowed by 41 % (58 -> 83 ps) and the pfet stacks by 24 % (67 ->
82 ps), so their difference, which is the bias, changed sign.

## Fix
Two levels of the same symmetric NAND2 (n1 = not(a and not b), n2 = not(not a
and b), then xb = not(n1 and n2)), at about the same fan-out: each edge of x
passes one falling nfet-stack transition and one rising pfet transition, in
opposite levels, so their difference cancels at every corner. Then two output
inverters at the same fan-out, which cancel the same way. The NAND pair alone
gave beta +2.93 ps at tt and +3.04 ps at ss (same exploration runs).
