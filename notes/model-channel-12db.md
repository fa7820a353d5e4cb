# Model against transistors on the 12 dB channel: 35 % apart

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

## Fix
None made. Runs that would isolate it: the transistor lane on 12db at post 14 (is the
slope 10 mV a code?), and the model's pulse response on 12db against a transistor
single-symbol response through the same channel.
