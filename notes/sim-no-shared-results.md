# Benches that share no results, and Verilator builds by make: what it costs

The project's rules: benches share no results, and nothing writes a cache. The
tree before this one broke both: a pickle store of block-simulation results
under build/simcache, read by every bench with the same header, cells and
arguments (the clock path's characterisation and the output stage's and
channels' block simulations), with bench duty's and dutylane's header stripped of
signoff's `.param duty_in_pct` line so that they hit bench lane's entries; and a
ccache folder in the user's cache folder, outside the project, shared by every
copy of it.

## What this tree does instead
- Every bench runs the block simulations its figures come from, in its own run
  folder, on `$SIGNOFF_HEADER` as signoff writes it (`model.all_params()`,
  `model.clock_params()`, `benches/lane.py` duty, dutytemp and dutylane).
- The Verilator builds are make targets under build/verilator
  (`benches/verilator.mk`, included by the Makefile): `tb_rnm` (the harness with
  the RTL), `tb_rnm_play` (without it), `tb_rnm_clock` (`-GCLOCK_PATH_ONLY=1`, the
  duty-loop build) and `logic_tb` (bench logic, `--assert`). Those options are
  the only ones that differed between the old builds, and each changes what is
  compiled, so each is a target of its own; everything else a bench varies
  (corner, codes, duty, channel, mode) was and is read at run time from its params
  file and plusargs. Each target has its sources and the rule file as
  prerequisites; a bench asks for it with `make -s TARGET` under a lock file
  beside the builds (`benches/verilated.py`), so benches side by side build it
  once. No compiler cache (OBJCACHE empty), the compiler's temporary files in the
  build's folder. In a copy of the project made as signoff makes its fault
  copies (times kept), a patched source rebuilds there and nothing else does;
  the four faults whose command runs a bench name the build they read in `needs`,
  so a copy of a project over 3 GB still holds it.

## A failure met: a rebuild that Verilator skipped
Cause: the rule first removed the executable (so that a failed build left none
behind). After an edit of benches/verilator.mk alone (a comment; the rule file is
a prerequisite of every build), make redid the builds, but Verilator found the
sources and its arguments as its own record in the build folder had them,
skipped the build ("Built from 0.000 MB sources in 0 modules") and left no
executable, and every test of the model harness failed with that line. Fix: the
rule no longer removes the executable before the run (a failed run still
removes it); when Verilator skips, the build is the one it recorded for the same
sources and options, and the touch marks it current. Where the executable is
missing (removed, or left out of a copy of a project over 3 GB) the rule passes
`--no-skip-identical`, so that Verilator builds whole rather than skip. Tests
with a stand-in Verilator that skips check both. (`--no-skip-identical` on every
run also cured it, but compiled the whole build again for a comment.)

## Measured here (2026-12-21, this 8-core machine, nothing else of this work beside each)
`/usr/bin/time -v`, user + system CPU; extracted txout (C only), other blocks
schematic, as in CI:

| command | CPU s | wall | figures | against the last CI run (README) |
|---|---|---|---|---|
| `signoff sim signoff/lane.toml model --corner tt_1v80_25C -j 1` | 294.7 | 4 min 54 s | train_cycles 882, closed_channel_flagged 1, train_12db_done 1 | the same; its run folder: output stage and channels 123 s, clock path 118 s, training 33 s (first to last file), both block simulations run by the bench itself |
| `signoff sim signoff/lane.toml duty --corner tt_1v80_25C --at duty_in_pct=45 --samples 0 -j 1` | 309.9 | 5 min 9 s | corrected_pct 49.510, dcc_code 21, model_corrected_pct 49.518, slot_skew_ps 0.435, pulse_overlap_ps 27.354 | the same (0.43 ps, 27.35 ps there); the run printed 152 CPU s; row duty_hot_fast's 85 C run (138 s of wall) exits at code 31, fail cause 1, as before |
| `signoff sim signoff/lane.toml logic -j 1` | 269.8 | 4 min 29 s | failures 0, cases 21, reset_unknowns 0, noisy 193 of 200 | the same; its build of logic_tb (not current) took 109.5 s of it |
| dutydet_inputs_swapped: `python3 benches/lane.py duty --corner tt_1v80_25C --duty 45` in a patched copy | 102.4 | 1 min 42 s | "fail cause 1" (exit 1) | its build current in the copy, not rebuilt |
| logic_duty_step_reversed: `python3 benches/logic.py --cases 1` in a patched copy | 117.1 | 1 min 57 s | 8 failed checks (exit 1) | the same count; logic_tb rebuilt from the patched RTL, 93.1 s |
| the same command in a clean copy | 21.0 | 21 s | failures 0 | no rebuild |
| `make -s build/verilator/tb_rnm_clock/tb_rnm`, from nothing | 98.6 | 1 min 39 s | - | - |

## What CI gains in cost (an estimate, not a clean-clone run)
Results that the tree before read from another bench, now run again (the
counts of signoff/lane.toml's rows, as the note "What a lane run and a
clock-path run cost" counts them):
- the clock path's characterisation 10 times: bench model at three corners,
  lane12, dutytemp's 25 C training, dutylane's two duties at ss_1v71_85C, bench
  duty's three 50 % runs; 118 s each here at tt, 174 .. 208 s of wall in the CI
  run of tree 108acfe: 1180 .. 1860 s;
- the output stage's and channels' block simulations 6 times: bench model at
  three corners, lane12, dutylane twice; 123 s here at tt, 149 and 151 s at ss
  in that run: 740 .. 900 s;
- the Verilator builds: the compile cache's hits (about 33 a run at 3.5 to 5 s)
  are gone and so is their cost, since each build is made once a tree (the unit
  tests make tb_rnm and tb_rnm_clock, bench logic makes logic_tb) and every other
  bench and copy finds it current; the three patched logic copies build as
  before (about 115 s each then, 117 s for the whole faulty run here): about
  -130 s.
So about 1800 .. 2650 CPU s more, 30 .. 44 core-minutes: from the last
clean-clone run's 251 to about 280 .. 295 core-minutes (`ci_cost` in
signoff/pending).
