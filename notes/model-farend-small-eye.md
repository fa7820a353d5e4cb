# Training on the 12 dB channel at ss: train_fail while the model's eye is open

Bench side: the far end's model (`model/farend_rnm.sv`) on the 12 dB member of the
channel family (`benches/channel/channel_gen.py` FAMILY `12db`, the nominal line 1.5 x
as long). Figures from `make train-channels` (benches/train_channels.py, extracted
output stage `build/extracted/txout.spice`, block simulations of the same corner).

## What failed
- ss_1v71_85C, channel 12db: training ended in train_fail, cause 2 (no post code
  opens the eye), after 528 word clocks, DCC 19, post 15 left. Every post code 11 to
  15 got errors at offset 0 (175, 130, 132, 114 errors of 256 at codes 11, 13, 14,
  15; code 12 all 256), each with a far-end eye estimate near -300 mV.
- Yet PRBS7 played through the same model at ss on the same channel
  (`model.play_prbs()`, 508 symbols, eye measured by `lanemeas/eye.py`) is open at
  post 15: 6.6 mV, 0 errors in 1016 bits (post 14: -0.6 mV, 4 errors).
- The far end's own reading in that play run (no requests, many windows): eye
  -231.6 mV at phase 12 at post 15, ss. At tt the same holds for post 14 (played
  eye 12.3 mV, far end -172.6 mV, phase 12); at tt post 15 (22.2 mV) it locks: 22.55 mV,
  phase 24.

## Cause (as far as it was run)
The far end does not acquire an eye of about 12 mV or less from a closed state: its
self-synchronising checker decides at the running phase and thresholds of the
previous window; once the windows before were closed (codes 11 to 14 here), that
phase is not the narrow eye's centre, the decisions carry errors, the expected
levels are then wrong, and the statistics never show the eye. During training at tt
code 13 (5.8 mV played) was still counted with 0 errors after code 12, so the
history decides; a cold start was not tried at every code.

## Fix
None made here (the far end's model and the sequencer are not in this change). What
would show it: the far end bootstrapping its phase from the largest mean |v| (as at
start-up) when a window's every eye is negative, then a training rerun at ss on
`12db`. The transistor lane at tt on 12db gave 12 mV more eye than the model
(notes/model-channel-12db.md), so the ss failure is on the model and its far end, not
a transistor result.

## Since
With the final check one STEP below the margin found (notes/logic-train-check-margin.md),
training on 12db at ss_1v71_85C ends in train_done: bench model (`signoff sim
signoff/lane.toml model --corner ss_1v71_85C`, output stage extracted) printed
train_12db_done 1, DCC 17, post 15, search margin 4 mV, after 593 word clocks (tt: DCC
13, post 15, 8 mV, 629; ff: DCC 15, post 15, 12 mV, 558), so row train_12db is met at
every corner. The far end's acquisition of a small eye from a closed state is not
mended: the 4 mV margin at ss is still that limit.
