# clock-path deck: the characterisation stopped on a singular matrix at an undriven gate

## What failed
Bench duty at tt_1v80_25C with 45 % injected (`signoff sim signoff/lane.toml duty
--corner tt_1v80_25C --samples 10 --at duty_in_pct=45 -j 2`), every run (the
nominal, the ten mismatch samples, 85 C): the clock path's block simulations
(`benches/clockpath.py` `characterise()`) ended on `Warning: singular matrix:
check node m.xgn_sd_a.msky130_fd_pr__nfet_01v8#drain` at the operating point of
the session's second transient (code 8, after code 0 had run), then dynamic and
true gmin stepping failed. No figure of the bench came out.

## Cause
Since the slot detectors stand in the check run only (the characterisation reads
the copies' and slices' differences, which their equal load does not move),
`deck()` left out `Xsda`, `Xsdb`, `Xsdq` but still wrote the logic's gate load on
each detector output, sd_a, sd_b and sd_q. Those three nets then had only
MOSFET gates on them: no DC path, so the matrix is singular wherever gmin does
not carry it. The first transient of the session got through; the second did not.

## Fix
`deck()` writes the gate loads of the detectors present only: dd_up and dd_up90
always, sd_a, sd_b and sd_q with `slot_detectors=True` (the check run).
`tests/test_clockpath.py` checks that the characterisation's deck has no sd_*
gate load and the check's deck has all six devices. The figures the
characterisation gives the model do not move: the removed gates hung on nets
that nothing drove and that no other device saw.
