# Datasheet: rows missed on record read "not measured"; the clock inputs' phase at the pins was nowhere

## What was wrong
- The datasheet's and the README's tables of specification rows copy signoff's
  verdict. A row that bench runs of the project show missed but that the
  sign-off run does not measure (bench duty prints no node peak, so row
  `clock_node_peak` has no value; row `duty_hot_fast` had none while bench duty
  exited at the end of the DCC's range) read "not measured", which a reader takes
  for "not known".
- The datasheet's "Operating conditions" said the rows were judged at the
  corners of the specification, under "1.8 V +- 5 %, 0 to 85 C", as if duty
  correction of a 45 / 55 % clock held over that whole range; it is judged at
  the three corners, at typical devices 85 C (1.80 and 1.89 V) and at fast
  devices 1.89 V 85 C only.
- No document gave the phase of `ck250_0..270` and `ld` against `ck1g_0..270` at
  the lane's pins, which the integrator must set. The timing plan gave the
  freedom of the 250 MHz side against `serpath_tb`'s balanced point, a block
  figure; note "Lane: serialiser edges landed on a retimer's sampling edge" said
  the offset was written in the architecture with its margins, and it was not.

## Fix
- `docs/results_table.py` reads `signoff/pending`: a row with no value in the run
  whose pending reason starts with "missed" gets "not measured by this run;" and
  that reason (the figure on record) in its verdict cell; `missed_rows()` lists
  every row missed, in the run or on record, and the datasheet's "What is not
  verified" ends with that list. Row `clock_node_peak`'s pending reason now
  starts "missed, on the block bench:" with the DCC's 2.054 V at ff_1v89_0C.
- The datasheet's operating conditions name each point at which a row judges
  the duty correction, with that row's verdict in the run, and say that no row
  judges the other crossings (`duty_judged()`).
- `docs/architecture.md` has "The clock inputs at the lane's pins" in its timing
  plan: bench lane's placement (`ck250_0` 25 ps before a `ck1g_0` rising edge, the
  250 MHz phases 1 ns apart, `ld` 1.305 ns after `ck250_0`), the range over which
  whole-lane runs at ss_1v71_85C found every bit right (60 ps either way of that
  placement; errors at 100 ps), that tt and ff were run at the placement only,
  and that a 250 MHz set divided from `ck1g_0` lags it by the divider's delay.
  (That range was wrong at its early end and is withdrawn:
  `notes/docs-clock-inputs-range-withdrawn.md`.)
  The datasheet's Pins section takes that subsection as it is; the note's
  sentence now points there.

## Checked
Unit tests of both generators (a row missed on record, a measured row keeping
its verdict, a run's miss with its range in either order, a garbled or missing
pending list, each duty point with its own verdict).
- `docs/clock_tables.py` read bench duty's run folders by a pattern that knew
  no `at` supply or quadrature error, and passed over a folder it could not
  read: the runs at typical devices, 85 C, 1.80 / 1.89 V were missing from the
  README's corner table. It now reads both parts of the folder name, names them
  in the row, and stops on a folder it cannot read (tests in
  `tests/test_clock_tables.py`).

The datasheet, the README's results table and its clock tables were made again
from the clean-clone CI run of tree 5240f62 (the generators as they are after
this change; `make unit` passed on the tree with them).
