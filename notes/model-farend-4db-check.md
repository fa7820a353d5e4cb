# Training on the 4 dB ladder: the final check fails after the far end walked away

Bench side: the far end's model (`model/farend_rnm.sv`) and the logic's post search
on the 4 dB member of the channel family (`benches/channel/channel_gen.py` FAMILY
`4db`, the nominal line half as long). Figures from `make train-channels`
(`benches/train_channels.py`, extracted output stage `build/extracted/txout.spice`,
block simulations of the same corner), on the model with its fits made as the
stage is used (`notes/model-transient-fits.md`).

## What failed
- tt_1v80_25C, 4db: train_fail, cause 2 (no post code opens the eye), after 776
  word clocks, DCC 13, post 5 left; ss_1v71_85C: the same after 735, DCC 17, post 6.
  On the model of the tree before, both ended train_done (post 6 / 7, margin 56 / 60
  mV). ff still trains (post 5, margin 60 mV).
- The eye is open: PRBS7 played through the same model at ss (`model.play_prbs()`,
  1016 bits) gives 132.8 mV at post 6 and 90.1 mV at post 15, 0 errors each.
- The far-end trace at tt (`build/train_channels/tt_1v80_25C/train_4db/fe_trace.txt`):
  at post 5 the search counts 0 errors at 64 mV of offset; its trials at 68 mV then
  err at every code from 6 to 15 (18 errors at 6, rising to 186 at 15), while the
  far end's slicer phase walks from 15 to 5 (of 25); back at post 5, the final
  check at 60 mV counts 203 errors at phase 22 with an eye estimate of -474 mV.

- The transistor lane at tt on 4db at DCC 13 / post 5 (`benches/lane.py lane
  --corner tt_1v80_25C --channel 4db --dcc 13 --post 5 --extracted
  build/extracted/txout.spice`): 256 bits, 0 errors, smallest eye 112.1 mV; the
  model on the same bits 129.4 mV (15.4 % high, `notes/model-transient-fits.md`).

## Cause (as far as it was run)
The model's eye on the short line is larger now (its cells' current as they
switch, 14 % above the held levels'), so the search climbs to offsets where every
other code errs. The far end decides at the running phase of the previous
window; through fifteen windows counted with offsets beyond the eye its phase
moves off the eye's centre, and the final check's window, at the right code,
is read at the wrong phase. The same kind of history as
`notes/model-farend-small-eye.md`, from large offsets rather than small eyes.

## Fix
None made here: the far end's model and the sequencer are not in this change. What
would show it: the final check counted after the far end has taken its phase from a
window at offset 0 (or the far end bootstrapping its phase from the largest mean
|v| when a window's every eye is negative), then `make train-channels` again.

## Since
The far end that judges each window on its own (`notes/model-farend-small-eye.md`:
each phase on its own decisions, nothing carried from the window before) and the
final check 8 mV below the margin found (`notes/logic-train-check-guard.md`) came
together with these fits in one tree. `make train-channels` there (2026-12-20,
extracted output stage): the 4 dB ladder ends train_done at every corner (post 5 /
6 / 5, search margin 64 / 64 / 60 mV at tt / ss / ff, 1014 / 974 / 912 word
clocks), the 12 dB ladder too (post 15, 16 / 8 / 16 mV), every other open channel
train_done and the closed one train_fail cause 2 (the README's training table).
