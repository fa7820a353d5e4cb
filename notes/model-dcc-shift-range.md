# model: the DCC's shift table at ss devices, 1.71 V, 0 C stopped the model

## Seen
`make duty-cross` (bench duty at the cross points, schematic, no mismatch
samples), ss devices at 1.71 V and 0 C with 55 % injected: the model run stopped
at its start with `rnm: dcc_shift_pct_31 = 26.1854 outside -25 .. 25`
(`model/dcc_rnm.sv`'s range check), so the run gave no figure. The same point
with 45 % injected ran (code 14, 49.21 %).

## Cause
The range check's bound, +-25 % of the period, was narrower than the DCC's real
range at that point: its step is about 1 % a code at ss devices and 0 C (the
pull-up mirror in triode, `dcc_step` in signoff/pending), so code 31 moves the
duty by 26.2 % there. The bound was a guess at "no DCC moves more than this", not
the model's own limit. Writing the test for the new bound also showed that the
base-delay check took one sign only: a shift below -30 % would have given a
falling edge a negative delay without stopping the model.

## Fix
`model/dcc_rnm.sv`: the range check at +-40 % (no corner's table comes near it;
a garbled table is caught), and the base-delay check on the shift's magnitude, so
any shift whose half exceeds the 150 ps base delay (more than 30 % either way)
stops the model. Test: `tests/test_model_sv.py`, a table with +26.2 % at code 31
runs; +45 % and -31 % stop the model.
