# Bench flow: Yosys kept a merged Liberty in /tmp and read it back

Checks named here: the empty HOME and /tmp after the clean-clone CI runs of
trees ec23bc5 and ded4338, and `benches/flow.py --work build/flow/tmpcheck`
on tree dbaed01.

## What failed
After the clean-clone CI run of tree ec23bc5, /tmp held
`yosys-liberty-scl-cache-0/yosys_merged_7f668a73.scl` (1.9 MB), written by the
stock flow's synthesis (Yosys merges the Liberty files for ABC and keeps the
merge in its temporary folder). The CI run of tree ded4338, an hour later,
found it there: a result of one run read by another, and a file written
outside the project. The same runs left `pytest-of-root` in /tmp (the unit
tests' `tmp_path` folders).

## Cause
Both tools take their temporary folder from TMPDIR, which was unset: /tmp.

## Fix
- `benches/flow.py` runs the flow and its judge sessions with TMPDIR set to a
  folder inside their work folder (`flow_tmpdir()`), which the bench empties
  before each run; a test checks that the flow gets a TMPDIR inside its work
  folder. The run of tree dbaed01 left the merge in
  `build/flow/tmpcheck/tmp/` and none in /tmp.
- `make unit` runs pytest with TMPDIR and `--basetemp` under `build/tmp`,
  emptied first.

## Left as it is
The empty HOME of those CI runs held the tools' own history files
(`.ngspice_history`, `.local/state/yosys/history`) and `.rustup/settings.toml`;
they hold no result that any bench reads.
