# tb_rnm: bench phase 0 never rose (a negative delay)

Model harness, play mode, tt_1v80_25C, nominal channel.

## What failed
A held -3 came out with the pad current at zero for about 450 ps of every 1 ns,
and a PRBS7 eye was closed (-172 mV, 321 errors in 1016 bits).

## Cause
Each bench 1 GHz phase k was started after `#(k * 250 - 1)` ps; for k = 0 that is
a negative delay, and phase 0 never toggled. Without phase 0 the pulses p3 and p0
(ANDs with phase 0) never came, so two of the four mux inputs were never switched
in and the mux output decayed to zero in their slots.

## Fix
The phases start after `#(1000 + k * 250 - 1)` ps (all of them 1 ns later). The
same PRBS7 at post code 12 then gave a 72.2 mV, 0.40 UI eye with 0 errors at the
far end (the transistor lane: 79.1 mV, 0.44 UI at tt, README).
