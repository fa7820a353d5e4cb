# txout: what went wrong in making the drawn output stage a listed cell

`txout` is a listed cell of `signoff/lane.toml` (a `[[cell]]` with its layout
`build/layout/txout.mag` and its schematic list: `spice/txout.sp` and its
children's files) and the one cell of `signoff/txout.toml` (kind analog). The
items below were met while wiring the benches to it; the layout itself did not
exist yet (`make layout` failed in `layout/txout.tcl`), so everything here ran on
the schematic.

## 1. Each child of txout defined twice in $SIGNOFF_NETLIST
- What failed: with `txout` added to a bench's `cell` list beside `cmlmux4`,
  `icell`, `postcell` and `term`, `signoff sim ... --schematic` wrote a
  `cells.spice` that held those four twice: once as cells of their own, once
  from txout's schematic list (signoff writes a cell's schematic with every
  subcircuit under it). ngspice keeps the first and only warns ("redefinition
  of .subckt"), which `benches/spicerun.py` rejects, so every bench of the
  output stage would have failed on the schematic. Seen on a probe
  configuration in build/ (the same cells as bench levels): `.subckt cmlmux4`
  at lines 3 and 260 of its `cells.spice`.
- With the layout, signoff puts the flat extraction of txout first and the
  schematics of the other cells after it, so the four would then be defined
  once, but unused.
- Fix: the benches that hold the output stage (lane, model, duty, levels,
  taps) name `txout` and the leaf cells their decks instantiate, not txout's
  children. The children stay in `[library] cells` for their block benches.
  `tests/test_txout_plumbing.py` checks both lists and that the runner rejects a
  deck that defines one subcircuit twice.
- Follow-on: the model's ac deck (`benches/model.py`, `ac_deck`) measured the
  termination on a `term` instance of its own, which is no cell of the bench any
  more. It now reads it on a second `txout` with every input, bias and tail at
  0 V, so that the termination it measures is the drawn one once txout is
  extracted.

## 2. A control-block `meas` does not take v(a,b)
- What failed: the first version of `benches/txout_rlm.sp` measured `avg
  v(padp,padn)` inside `.control`; ngspice answered "no such vector as
  'v(padp,padn)'" for each of the four windows (`signoff sim
  signoff/txout.toml rlm --corner tt_1v80_25C --schematic`).
- Fix: `let vpad = v(padp) - v(padn)` and `meas tran vN avg vpad ...`. The
  deck then printed rlm = 0.978487 at tt_1v80_25C on the schematic.

## 3. Magic exits 0 when its script fails
- What was seen: `magic -dnull -noconsole -rcfile ... script.tcl < /dev/null`
  on a script with an unknown command printed "Error parsing ..." and exited 0;
  `make layout` on the present `layout/txout.tcl` stopped at "No import routine
  for sky130 library cell nfet_01v8!" and magic again exited 0.
- Fix: `make layout` removes `build/layout/txout.mag` before Magic runs and
  fails when Magic does not write it again (so a stale file can't pass); it also
  fails when `layout/txout.tcl` is missing. Magic's own non-zero exit still fails
  the target.

## Open
- The circuit fault `post_unswapped` (`tests/faults/post_unswapped.patch`)
  patches `spice/txout.sp`. Once `build/layout/txout.mag` exists, kind models
  simulates txout's extraction, not that file, and the extraction's match
  against a patched schematic is expected to fail, so the fault would crash
  rather than be caught. It was not run here (no layout). A layout fault (a
  patch of `layout/txout.tcl`, the pending key `faults`) or a fault in a cell
  that stays schematic stands in for it then.
- `signoff run signoff/txout.toml -j 1` with no layout: `lock` passed ("this
  configuration includes no locked *.limits.toml, so its limits are its own"),
  drc, lvs, pex and spec errored ("there is no file build/layout/txout.mag"),
  SIGNOFF FAIL. Nothing of it was added to `signoff/pending`: the missing file
  is the pending key `layout`, and `make signoff` stops at `make layout` first.
