# clock path: an ngspice session hung on a question instead of failing

## What failed
A run of bench duty (`signoff sim signoff/lane.toml duty --corner tt_1v80_25C
--samples 2 --at duty_in_pct=45`) on a lane netlist that defined the subcircuit
`dutydet` twice (a block that instantiates dutydet was listed beside dutydet in
a bench's cell list, and signoff brings a listed cell's children with it) sat
for minutes with ngspice asleep and benches/clockpath.py asleep, both waiting
on a pipe, and would have waited for the session's one-hour time-out.

## Cause
The duplicate definition made ngspice's numparam expansion fail ("Undefined
parameter [swx_nrds]" in the kit's model subcircuits), and in pipe mode
(`ngspice -p`, the characterisation's `_Session`) ngspice then prints "Run Spice
anyway? y/n ?" without a newline and waits for an answer on stdin. The session
read ngspice's output only up to its echoed mark, which never came.

## Fix
`_Session` (benches/clockpath.py) fails at once when ngspice's output holds such
a question (`SESSION_PROMPT`), naming it and the error lines before it
(tests/test_clockpath.py: a deck with an undefined parameter fails in under a
minute). A bench cell list that names a block which instantiates another listed
block must not name the child too (the same rule as txout and its children in
signoff/lane.toml).
