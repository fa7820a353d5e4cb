# Bench lane: the wave's time printed with 8 digits repeated itself at ff

Checks named here: bench lane at ff_1v89_0C in the clean-clone CI run of
tree ec23bc5 (`signoff run signoff/lane.toml`, whole), and a rerun of that
run's own deck.

## What failed
Bench lane at ff_1v89_0C exited 1 after its ngspice run: `wave.txt: the scale
column does not increase`. Rows prbs_errors, prbs_bits, model_agreement and
slot_skew had no value at ff, and the run ended `SIGNOFF FAIL`.

## Cause
The lane deck wrote its wave with `option numdgt=7`: eight significant
digits, so at 55 ns a printed time resolves 1 fs. Past a source's breakpoint
ngspice takes steps far shorter than that. At 55.25 ns, inside the square-wave
window that mode lane now runs after the PRBS run (the note "decap: the lane's
decoupling rang with the package"), three time points printed as
`5.5250000e-08`. The values differed, so they were distinct points, and the
reader refused them, as it must refuse a scale that does not increase. The
decks before that window had never hit such a step. `option numdgt` changes
only what ngspice prints, not the simulation.

## Fix
- `benches/lane.py` writes the lane deck with `option numdgt=15` (16
  significant digits, a double's precision).
- `benches/lanemeas/spicedata.py` names the first two rows and times that do
  not increase, so the next such failure says where it is.
- The reader stays strict: a repeated or decreasing time still fails.

## Checked
- The same deck that failed (that CI run's `lane.sp` at ff_1v89_0C, DCC 15,
  post 11), with only `numdgt` changed, run by ngspice with the bench's start-up
  file. 9849 rows, every time increasing.
- That wave measured by this tree's bench (`benches/lane.py lane --corner
  ff_1v89_0C --dir D --remeasure --dcc 15 --post 11`): 256 bits compared, 0
  errors, smallest eye 66.686 mV / 0.420 UI, energy 5.327 pJ/bit, slot skew
  1.12 ps. This remeasure does not replay the model, so it gives no
  model_error_pct.
