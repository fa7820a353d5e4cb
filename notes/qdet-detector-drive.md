# qdet: the duty detector's own offset at 2 GHz depends on x's drive

## What failed
With the NAND-NAND qdet driving the detector's two pins straight from its output
NAND (1.26 / 2.4 um), the spacing error was -5.2 ps at tt and -8.1 ps at ss
(exploration runs as in notes/qdet-xor-corner-drift.md), although x itself was
only +2.9 / +3.0 ps of high time off: the detector added -13 ps of x's high time.

## Cause
The detector's two input paths differ in their first element: the ckp path
starts with an always-on transmission gate, the ckn path with an inverter. On
one 2 GHz signal the paths' distortions add once a pulse, twice a period; the
transmission gate's share grows as the pin's edges slow down (a weaker driver
in series with the gate's resistance).

## Fix
Two output inverters (0.84 / 2.0 um, then 1.26 / 3.0 um onto x): the error
became -1.64 / -2.13 / -0.59 ps (tt / ss / ff). The part left is common to the
corners; the input buffer's second inverter's pfet (2.2 um instead of 2.0 um,
its rise 2 ps faster than its fall) adds about +1.3 ps of spacing and centres
it: -0.30 / -0.34 / +0.52 ps in the same exploration runs. The block bench's
figures (ramped spacing, the comparator included) are in spice/qdet.sp.
