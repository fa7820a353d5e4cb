# clockpath edge_offsets(): the first bound on a pulse slice's delay refused the lane's pulses

Bench model's characterisation (`python3 benches/model.py --corner tt_1v80_25C
--write-typical --extracted build/extracted/txout.spice`), the clock path's code
runs (codes 0, 8, 16, 24, 31, nominal devices, 50 % injected).

## What failed
`clockpath.characterise()` stopped with "edge offsets: a pulse slice's end delay
of 215 .. 219 ps, outside -100 .. 200 ps: a swapped or missing pulse"; no params
file was written.

## Cause
The first bound on a slice's own delays (p_k's rise less the rise of phase k+1,
p_k's fall less the fall of phase k) took Dp and Df for a few tens of ps. On the
lane's pulse load (the four tail-switch gates, the lane wire and the drawn pulse
line of txout's extraction, about 104 fF) they are 174 and 213 ps at tt
(`pulse_dp_s`, `pulse_df_s` of the same run's pulse-generator deck); the code runs
read 182.7 ps (start) and 217.5 ps (end) as the four slices' means. The bound was
wrong, not the pulses.

## Fix
`PG_DELAY_RANGE_PS` is 0 .. 400 ps (a delay outside it cannot be a slice of this
generator); what catches a swapped or missing pulse is the check that no slice
strays more than `PG_OFFSET_MAX_PS` (50 ps) from the four slices' mean: a swapped
pair strays by about 250 ps (`tests/test_clockpath.py`,
`test_edge_offsets_fail_on_a_swapped_phase_or_pulse`).

The same runs' offsets at tt (nominal devices, extracted txout pulse lines):
dcc_rise_ps 0 / +0.00 / -1.31 / -1.30 ps (k0 / k90 / k180 / k270), spread over the
codes 0.013 ps; pg_start_ps +0.58 / -0.66 / -0.66 / +0.74 ps, pg_end_ps +0.73 /
+0.74 / -0.78 / -0.69 ps, the slices' delays spreading 1.9 ps over the codes.
