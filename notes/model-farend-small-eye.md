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
`model/farend_rnm.sv` judges each window on its own, nothing carried from the one
before (docs/registers.md, "The far end over the bus"): each of the 25 phases on its
own decisions (thresholds from 0 and +-mean|v|, three decision-directed passes),
those decisions aligned with PRBS7 (the best of its 127 shifts) so that the expected
levels come from the pattern and not from decisions that may be wrong, a phase
locked when half of its decisions agree with the aligned pattern, the window's
phase the locked phase of the largest eye. The window is 508 symbols (one period of
the pattern against the four mux slots) instead of 256. FE_STAT carries the lock
bit (and the request's id), and the sequencer fails with cause 4 (far end not
locked) when no answer of its search came locked, so "far end not locked" and "eye
closed" no longer look the same.

With it, on the model (params_tt.txt, the 12 dB response made from its pad figures,
`benches/model.py` train): the far end locks at every post code of the 12 dB
channel from code 0 (eye -90 mV, 152 errors of 508) to 15 (eye 23.8 mV); training
ends train_done at post 15, margin 8 mV, check at 0 mV, 706 word clocks. On the
closed channel it locks at every code with errors (156 to 248 of 508) and the
training still ends train_fail cause 2. The nominal channel keeps its codes on
params_tt.txt (DCC 13, post 13, margin 36 mV, as before). The corners and the
channel family: `make train-channels`, table in docs/datasheet.md and README.md
(see notes/logic-train-check-guard.md for the runs of this change).

Bench model trains on 12db at every corner as well (`train_12db_done`, row
train_12db); its figures are in the README's results table.
