# Model against transistors on the 12 dB channel: 35 % apart (mended: 0.4 %)

Bench lane on the 12 dB member of the channel family (`make lane-channel`,
`benches/lane.py lane --channel 12db`, tt_1v80_25C, extracted output stage
`build/extracted/txout.spice`), at the codes the logic found on the model there.

## What failed
- Transistor lane, 12db, DCC 15 / post 15: 256 bits, 0 errors, smallest eye
  34.3 mV (eyes 48.9 / 39.1 / 34.3 mV), width 0.30 UI; level means -129.4, -39.7,
  44.6, 127.9 mV.
- The model on the same bits, codes and channel: 22.2 mV (37.6 / 25.8 / 22.2),
  width 0.24 UI; level means -125.2, -39.9, 45.7, 120.2 mV. model_error_pct 35.3, above
  the 20 % that the nominal lane's row allows.
- Not the post code: the nominal channel at the same codes, DCC 15 / post 15
  (`make lane-dcc DCC=15 POST=15`, extracted, tt), gave 73.3 mV on transistors and
  78.3 mV on the model at the same bits (6.9 %). The model is 5.0 mV high on the
  8 dB line and 12.1 mV low on the 12 dB one.
- At 12 dB the eye moves about 10 mV a post code on the model (post 13 / 14 / 15:
  5.8 / 12.3 / 22.2 mV), so 12 mV is about one code of equalisation; at the nominal
  optimum the eye moves little with the code, which hides an error of this kind.

## Cause (as far as it was run)
Not isolated. The outer level means are where the two differ most (4 to 8 mV larger
on transistors), the inner ones agree: the transistor pulse carries more of its
energy in the main cursor than the model's after 12 dB. The pulse shape terms
(mux_tau_s, mux_tail_exp, vk_cell_v, fitted to a full-scale step into a 50 ohm
pad load) and the pad network (r_pad_ohm, c_pad_f from the ac run at 2.05 GHz) are
the model's parts a longer channel weighs differently; neither was swept.

## Fix (a later tree: `notes/model-transient-fits.md`)
The runs asked for above were made on the tree before that change (its DCC,
detector, pulse generator, retimer and output stage as signed off): bench lane
on 12db at tt, extracted, trained to DCC 13 / post 15, transistors 32.14 mV (eyes
47.1 / 35.2 / 32.1 mV, level means -129.3, -39.0, 43.2, 125.7 mV), the model 23.58 mV
(26.6 %); and bench pulse (`benches/lane.py pulse`, the single-symbol response of
the transistor lane and of the model at the same codes). The model's pulse
had a 3 % low main cursor, a first post cursor twice the transistors' and the
outer levels short: each mux took the main MSB mux's edges (the post muxes are 2.4
times as fast), the model's pulses abutted where the lane's overlap by 38 ps, the
cells give 14 % more current as they switch than held levels show (a droop the
model now has), the post table was read before the code had settled, and the
channel's response was cut at 8 ns (`notes/model-channel-tail.md`). With the fits
made as the stage is used, the same bench lane run (tt, 12db, extracted, DCC 13 /
post 15 found again on the model): transistors 32.14 mV, the model 32.01 mV,
model_error_pct 0.41.
