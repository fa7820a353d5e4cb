# model: the model's eye rose more than the lane's when the LSB mux got its dummy load

## What was seen
The main LSB mux carries a dummy gate load (spice/txout.sp, `xdum_n` / `xdum_p`,
note "txout: the main MSB mux switches 14 to 18 ps after the main LSB mux"), so
the MSB and LSB steps reach the DAC cells' gates together (bench lane at tt:
+16.28 ps before, +0.49 ps after). The model's error against the transistors
(row `model_agreement`, at most 20 %) rose with it:

| run (bench lane, output stage extracted, package 1 nH / 0.1 ohm, lane's decap) | transistor eye | model eye | model error |
|---|---|---|---|
| `signoff sim ... lane --corner tt_1v80_25C`, tree with the decap, no dummy (DCC 13, post 11) | 70.9 mV | 76.5 mV | 7.89 % |
| the same with the dummy (DCC 13, post 12) | 71.5 mV | 80.9 mV | 13.20 % |
| clean-clone CI run of the tree with both, tt / ss / ff | 71.5 / 72.1 / 68.0 mV | 80.9 / 82.1 / 75.6 mV | 13.20 / 13.83 / 11.22 % |
| the same CI run, bench lane12 (12 dB ladder) | | | 10.26 % (0.95 % without the dummy) |

Every row stays met; the row's margin shrank.

## Cause
Not found yet. The model characterises the output stage with its own loads
(benches/model.py, the stage's extraction from `$SIGNOFF_NETLIST`, which holds
the dummy), so its mux fits should carry the dummy's load. Candidates not yet
run: the model's single MSB/LSB timing (`t_mux_delay_s` is the MSB mux's
delay) against the lane, where the two muxes' pulses and streams arrive through
the real clock path on the package; the post code, which moved from 11 to 12 at
tt between the two runs.

## Next
Run the model's characterisation with and without the dummy at one post code
and compare `mux_m_delay_s` / `mux_l_delay_s` and the model's eye at fixed codes
(`benches/lane.py lane --dcc 13 --post 11`) on both trees.
