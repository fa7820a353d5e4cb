# slotdet_rnm: abutted pulses in the clock-path build made the slot detectors misread

Model, duty-loop build (`benches/model.py` `build(clock_path_only=True)`, lane_rnm
OUTPUT_STAGE = 0), model/params_tt.txt, 50 % injected, the logic's slot loop
(rtl16's train_seq) running on the model's three slot detectors.

## What failed
The run of mode duty ended with the codes 13 / 13 / 12 / 14 (phase 0 / 90 / 180 /
270), slots 247 / 250 / 247 / 256 ps on the model's pulses (skew 9 ps) and detector
B reading 0 although slots 2 and 3 together were 503 ps, more than half the period.
The same codes played on the whole model (`+dcc0=13 +dcc1=13 +dcc2=12 +dcc3=14`)
read B = 1.

## Cause
The clock-path build has no output-stage characterisation, so its pulse generator
read no `pulse_df_dp_s` and abutted the pulses: p_k ended T_DELAY_PS after phase k
fell, p_k+1 started T_DELAY_PS after phase k+2 rose. With the phases' duty below
50 % (49.2 .. 49.8 % at those codes) phase k falls before phase k+2 rises, so every
handover had a gap of several ps. A slot detector ORs two adjacent pulses (B:
avg(p2 | p3) - avg(p0 | p1)); a gap inside one pair drops out of its average and
the comparison reads the gaps, not the slots. The transistor pulse generator
overlaps adjacent pulses by Df - Dp (about 35 to 38 ps at tt), so its OR has no gap
at these duties.

## Fix
The clock-path characterisation gives the overlap itself: `pg_df_dp_ps`, the mean
of the four slices' end delays less the mean of their start delays in its code runs
(`benches/clockpath.py` `edge_offsets()`, `pg_end_mean_ps - pg_start_mean_ps`),
written by `clock_params()` beside the slices' offsets; `pulsegen_rnm` with
WITH_OVERLAP = 0 delays each end by it (the whole model keeps `pulse_df_dp_s` from
the output stage's characterisation). Both builds then read the same detectors at
the same codes.
