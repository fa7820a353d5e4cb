# Output stage layout: bench pi's first grid did not solve (slivers)

Check named here: bench pi (`benches/pi.py`, `layout/pi_net.py`), on this
tree's drawing.

## What failed

The first grid of `layout/pi_net.py` cut every plate along every edge of every
rectangle, via region and terminal on it, with no cell longer than 1 um. The
metal grown around each via (0.07 .. 0.14 um) and the strap's metal 1 over the
generator's (0.26 against 0.23 um) left cells 0.015 um wide beside 1 um ones:
93 360 nodes on vss, and the conjugate-gradient solve (Jacobi preconditioner,
relative residual 1e-12) ran 10 minutes with no answer before it was stopped.

## Fix

The grid lines are now only the edges that bound the plate's union (an edge
inside another rectangle of the same plate bounds nothing) and those of the
terminals and pins on it; lines closer than 0.03 um are one; vias may cut
cells, and each via joins the cells it overlaps by their overlap's share of
its cuts. vss: 34 260 nodes, built and solved in about 20 s. The solve agreed
with ngspice on the same resistors and sources to 2e-12 (relative) at the
2255 terminal nodes of the whole vss net, and to 6e-10 on cs0 (a one-off
check, outside the tests; `tests/test_pi.py` does the same on one leg's
drawn piece). Halving the longest cell side to 0.5 um (107 256 nodes) moves
ground_drop_mv from 2.047 to 2.030 mV: the 1 um grid reads 0.8 % high.
