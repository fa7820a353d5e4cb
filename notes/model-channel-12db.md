# Model against transistors on the 12 dB channel: 27 % apart (mended: 0.4 %)

Bench lane12 (`signoff sim signoff/lane.toml lane12`, which signoff ran at
tt_1v80_25C alone, the corner of its rows; `benches/lane.py lane12`): the output
stage extracted (capacitance only, from `$SIGNOFF_NETLIST`, fingers merged), the
other blocks schematic, on the 12 dB member of the channel family (the nominal line
1.5 x as long), at the codes the logic found by training on the model on that
channel with the run's own block simulations: train_done after 629 word clocks,
DCC 13, post 15 (the end of the tap range), search margin 8 mV.

## What failed
- Transistor lane: 256 bits, 0 errors (rows lane12_errors and lane12_bits met);
  smallest eye 32.1 mV (eyes 47.1 / 35.2 / 32.1 mV), width 0.32 UI; level means
  -129.3, -39.0, 43.2, 125.7 mV.
- The model on the same bits, codes and channel: 23.6 mV (39.5 / 27.1 / 23.6 mV),
  width 0.24 UI; level means -125.6, -40.1, 45.4, 120.2 mV. model_error_pct 26.64,
  above the 20 % of row model_agreement_12db.
- On the nominal channel the same bench script agrees within 3.0 to 10.3 % (bench
  lane, CI run), and an earlier tree at DCC 15 / post 15 on the nominal channel
  (`make lane-dcc`) gave 73.3 mV on transistors against 78.3 mV on the model
  (6.9 %, the model high). On 12 dB the model is low: an earlier tree's run
  (`make lane-channel CHANNEL=12db`, extracted, DCC 15 / post 15) gave 34.3 mV on
  transistors against 22.2 mV on the model (35.3 %); this tree's 32.1 against
  23.6 mV.
- At 12 dB the model's eye moves about 10 mV a post code (an earlier tree's model,
  post 13 / 14 / 15: 5.8 / 12.3 / 22.2 mV), so 8.5 mV is less than one code of
  equalisation; at the nominal optimum the eye moves little with the code, which
  hides an error of this kind.

## Cause (as far as it was run)
Not isolated. The outer level means are where the two differ most (3.7 and 5.5 mV
larger on transistors), the inner ones agree within 2.2 mV: the transistor pulse
carries more of its energy in the main cursor after 12 dB than the model's. The
pulse shape terms (mux_tau_s, mux_tail_exp, vk_cell_v, fitted to a full-scale step
into a 50 ohm pad load) and the pad network (r_pad_ohm, c_pad_f from the ac run at
2.05 GHz) are the model's parts a longer channel weighs differently; neither was
swept.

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
