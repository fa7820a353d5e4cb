# Bench flow: Yosys keeps a merged Liberty in /tmp and reads it back (open)

Checks named here: /tmp and the empty HOME after the clean-clone CI runs of
trees ec23bc5 and ded4338; `benches/flow.py --work build/flow/tmpcheck` on tree
dbaed01; the clean-clone CI run of tree 9906e21, stopped.

## What was found
After the clean-clone CI run of tree ec23bc5, /tmp held
`yosys-liberty-scl-cache-0/yosys_merged_7f668a73.scl` (1.9 MB), written by the
stock flow's synthesis: Yosys merges the Liberty files for ABC and keeps the
merge in its temporary folder. The CI run of tree ded4338, an hour later, found
it there. That is a result of one run read by another, and a file written
outside the project. The same runs left `pytest-of-root` in /tmp, the unit tests'
`tmp_path` folders.

## Cause
Both tools take their temporary folder from TMPDIR, which was unset, so they used
/tmp.

## Tried
- `benches/flow.py` ran the flow and its judge sessions with TMPDIR set to a
  folder inside their work folder (tree dbaed01).
- Outside signoff (`--work build/flow/tmpcheck`) the flow ran through, with the
  same figures as the CI run (setup slack slow +0.0433 ns, route violations 0).
  The merge landed in `build/flow/tmpcheck/tmp/`, and none in /tmp.
- Under signoff, in the clean-clone CI run of tree 9906e21, the flow's synthesis
  stopped in its first ABC pass. ABC had written its `output.blif` into
  `$SIGNOFF_DIR/flow/tmp/yosys-abc-*` at 17:54. Both `yosys` and `yosys-abc -s`
  then waited on each other's pipes with no CPU until 18:24, when the run was
  stopped.
- The cause of that wait was not found. The visible difference from the run
  that worked is the folder's path: 81 characters against 36.

## State
- The flow runs with TMPDIR unset again, as in tree ded4338, whose clean-clone
  CI run passed.
- The merged Liberty in /tmp stays open in `signoff/pending` (row
  `flow_tmp_liberty`).
- The unit tests keep their folders under `build/tmp` (`make unit`: TMPDIR
  and `--basetemp`). That stage passed, 813 tests, in the run of tree 9906e21.
- The next thing to try is a short folder made for the run and removed after it,
  or Yosys's own option for the folder, if it has one.
