# The real-number model of the lane

One SystemVerilog model a block of `spice/` (`BLOCK_rnm.sv`), the channel
(`channel_rnm.sv`), the far end (`farend_rnm.sv`), the shared helpers
(`rnm_pkg.sv`), the lane `lane_rnm.sv` (the blocks wired as `spice/lane.sp` and
`spice/txout.sp` wire the transistors) and the harness `tb_rnm.sv`, which connects
the real logic (`rtl/adsteer_tx.sv`) to the lane and the far end; the logic bench
(`tb/logic_tb.sv`) instantiates the same `lane_rnm`. It runs in Verilator (`--binary --timing`,
timescale 1 ps); the analog signals move on a 10 ps step (1/25 UI).
`benches/model.py` characterises it, builds it and runs it.

## Signal flow and how the nodes are solved

```
 adsteer_tx.tx_data -> 8 x ser4_rnm -> 8 x retime_rnm -> 4 x cmlmux4_rnm (real, V)
   -> icell_rnm x3, postcell_rnm (real, A drawn from each pad)
   -> sum at the pad nodes (lane_rnm: i_padp, i_padn) -> term_rnm (level correction)
   -> channel_rnm (FIR of the measured pad-to-far-end response) -> farend_rnm
 bench 1 GHz phases -> ckbuf_rnm -> 4 x dcc_rnm (its own code, shift table, rise offset)
   -> kq -> pulsegen_rnm (per-slice offsets) -> p0..p3 -> muxes, 3 x slotdet_rnm -> sd_up[2:0]
   kq -> retimers;  k0, k180 -> dutydet_rnm -> dd_up;  k90, k270 -> dutydet_rnm -> dd_up90
   dd_up, dd_up90, sd_up[2:0] -> adsteer_tx -> dcc_trim[19:0] (phase q: bits [5q+4:5q])
 farend_rnm <-> register bus (FE_CMD / FE_STAT) <-> adsteer_tx
```

- Ports are plain `real` (volts, or amperes where a current is passed) and
  `logic`; the block ports keep the names of `shared/blocks.md`.
- The pad is the one node where currents sum: each cell model outputs the current
  it draws from `padp` and `padn`; `lane_rnm` adds them into `i_padp`, `i_padn`,
  the explicit current inputs of `term_rnm`. Everything passive behind the pad
  (termination in parallel with the cells' output resistance, the pad
  capacitance, the channel with its 200 fF pads, the 50 ohm far end) is one
  linear network, whose step response ngspice gives; `channel_rnm` convolves the
  differential pad current with its increments.

## Parameters

Every block reads the params file named by `+params=FILE` (`name value`, SI
units, unit in the name; arrays `name_<i>`; `*_file` entries name files). The
file comes from `benches/model.py`, from block simulations made at the same corner
in the same run:

| params | from |
|---|---|
| `i_level_a_*`, `rlm_char`, `i_post_dc_a_0..15` | transient of `spice/txout.sp` + bias, pads 50 ohm + 200 fF: levels held 12 UI, the post code stepped 0..15 with +3 held (the DC readings, kept as records) |
| `mux_<m,l,pm,pl>_rise_2080_s`, `_fall_2080_s`, `_dip_ratio`, `_vswing_v`, `t_pad_rise_2080_s` | the same run: each of the four muxes' own output (main MSB, main LSB, post MSB, post LSB, each on its own load) on a full-scale rising and falling edge of the level runs, and its handover dip at +3 held |
| `mux_<m,l,pm,pl>_tau_rise_s`, `_tau_fall_s`, `_tail_exp` | fitted per mux to its rise, fall and dip (`fit_mux()`, the model's own equations); a best value on its grid's first or last point fails the characterisation |
| `i_msb_a`, `i_lsb_a`, `i_offset_a`, `i_cross_a`, `vk_cell_v`, `cell_droop_k`, `cell_droop_tau_s` | the same run: the level runs and a PRBS7 segment at code 0 fitted as the cells are used (`fit_main()`: least squares on the model's shapes, steering and delay on grids, then the cells' droop, `term_rnm`) |
| `i_post_a_0..15`, `post_msb_share`, `vk_post_v`, `mux_pm_extra_delay_s`, `mux_pl_extra_delay_s` (and `_m`, `_l`) | the same run: the same PRBS7 segment at code 15 less the one at code 0, the post cell as it is used (`fit_post()`); the DC table scaled by the transient current at code 15 |
| `pulse_dp_s`, `pulse_df_s`, `pulse_df_dp_s`, `pulse_rise_2080_s`, `pulse_fall_2080_s`, `pulse_edge_s` | `spice/pulsegen.sp` on its lane load (the output stage's pulse pins, the lane wire), bench phases at 50 % (`pulsegen_deck()`); `pulse_edge_s`, the muxes' tail ramp in the lane, is its mean 20-80 % edge over 0.6 |
| `r_pad_ohm`, `c_pad_f`, `pad_fit_err_pct`, `r_term_ohm`, `vbn_v`, `vbc_v`, `vbm_v` | ac and op run of the output stage and of `term` alone; the pad's admittance fitted as G + j w C from 100 MHz to 4 GHz (`fit_pad_admittance()`) |
| `resp_nominal_file`, `resp_closed_file` (and `resp_NAME_file` for each family channel that `benches/train_channels.py` or `lane.py --channel` adds), `resp_NAME_dc_far_ohm`, `resp_NAME_tail_far_a_ohm`, `resp_NAME_tail_far_r` (and `_near_`) | ngspice step response of the pad network, channel and far end (8 ns kept) and a dc run of the same deck: the exponential tail from the kept response to the DC value (`channel_response()`) |
| `dcc_shift_pct_k<phase>_<code>` (each copy), `dcc_shift_pct_<code>` (their mean), `dutydet_offset_pct`, `dutydet_tau_s`, `dutydet_polarity` | `benches/clockpath.py` on the transistor clock path at the run's injected duty (or placeholders with `clockpath_placeholder 1`, `--no-clockpath`) |
| `dcc_rise_ps_k<q>` (each copy's rising edge, ps; 0 for copy 0 by definition), `pg_start_ps_k<k>`, `pg_end_ps_k<k>` (each pulse slice's start and end delay less the four slices' mean, ps) | the same characterisation's code runs (codes 0, 8, 16, 24, 31 on the four copies at once; `clockpath.py` `edge_times()`, `edge_offsets()`): copy q's mean rising edge (vdd/2) less q x 250 ps after copy 0's, the mean over the codes (their spread over the codes, `dcc_rise_code_spread_ps`, should be near 0: the DCC moves only falling edges); p_k's rise less the rise of phase k+1, p_k's fall less the fall of phase k. Always in the file (0 with `clockpath_placeholder 1`) |
| `pg_df_dp_ps` (the clock-path build's Df - Dp, ps) | the same runs: the four slices' mean end delay less their mean start delay (`pg_end_mean_ps - pg_start_mean_ps`); the duty-loop build's pulses overlap by it (it has no output-stage characterisation and so no `pulse_df_dp_s`), so that the slot detectors' OR of two pulses sees no gap (`notes/model-slotdet-gaps.md`) |
| `slotdet_offset_pct_a`, `_b`, `_q` (`slotdet_rnm`, % of the period) | 0 from the nominal block: the slot detector's own characterisation is not run yet |
| `qdet_bias_ps_k<phase>` (`qdet_rnm`, the spacing detector of the pair that starts at phase k; not in `lane_rnm` yet) | 250 ps less the spacing at which `benches/blocks/qdet_tb.sp`'s up flips (its `bias_ps` with the sign changed); not written by `benches/model.py` yet. `qdet_rnm` keeps a 10 fs time precision so that a sub-ps bias is not rounded away |

`model/params_tt.txt` (with `response_*_tt.txt`) is the generated typical file for
the logic bench; its first line names the command that wrote it.

## The clock path's equations

Phase q's copy (`dcc_rnm` PHASE = q, its code `dcc_trim[5q+4:5q]`) moves only its
falling edge (the real block does: `spice/dcc.sp`), about a latency T_BASE_PS:

    t_rise_ps = T_BASE_PS + dcc_rise_ps_k<q> (+ a bench's +rise_ps_k<q>)
    t_fall_ps = t_rise_ps + dcc_shift_pct_k<q>_<code> / 100 x 1000 ps

The pulse generator (`pulsegen_rnm`): p_k = k_k AND k_k+1 (mod 4), its start T_DELAY_PS
+ `pg_start_ps_k<k>` after phase k+1 rises, its end T_DELAY_PS + Df - Dp + `pg_end_ps_k<k>`
after phase k falls (Df - Dp: `pulse_df_dp_s` in the whole model, `pg_df_dp_ps` in the
duty-loop build). Handover h_k = (start of p_k+1 + end of p_k) / 2; slot k lies
between h_k-1 and h_k, so phase k's fall (its code) moves h_k alone, by half its
shift. The detectors: `dutydet_rnm` twice (dd_up on k0 and k180, dd_up90 on k90 and
k270; up when the two phases' mean duty is above 50 % + `dutydet_offset_pct`, both on
the one detector's parameters); `slotdet_rnm` three times, up when avg(pa | pb) -
avg(pc | pd) + `slotdet_offset_pct_<n>` / 100 > 0, each period's high fractions from the
edge times and averaged with `dutydet_tau_s`, decided on the word clock's rising edge:

| detector | pins (pa, pb, pc, pd) | avg(pa \| pb) - avg(pc \| pd) | up when |
|---|---|---|---|
| A, `sd_up[0]` | p1, p2, p3, p0 | 2 (h2 - h0 - T/2) / T | slots 1 + 2 wider than T/2 |
| B, `sd_up[1]` | p2, p3, p0, p1 | 2 (h3 - h1 - T/2) / T | slots 2 + 3 wider than T/2 |
| Q, `sd_up[2]` | p0, p2, p1, p3 | ((s0 + s2) - (s1 + s3)) / T | slots 0 + 2 wider than 1 + 3 |

The harness prints, in every mode, each phase's code (`dcc_code_k0` .. `_k3`, from
`dcc_trim`), its corrected duty (`duty_k<q>_pct` = duty in + the copy's table at its
code), `duty_worst_pct`, the slots measured on the model's pulses (`slot_p0_ps` ..
`slot_p3_ps`, `slot_skew_ps`, as `benches/lanemeas/timing.py` `slot_skew()` defines
them: each edge's circular mean modulo 1 ns over the 32 periods after the run's end, or
over play's wave window) and the five detectors' outputs at that time (`dd_up_end`,
`dd_up90_end`, `sd_a_end`, `sd_b_end`, `sd_q_end`); `dcc_code` stays DCC_CODE (0x02),
the duty loop's common code. The model's edges lie on its 1 ps time grid, so a slot
is good to about 1 ps. Play takes `+dcc=` (all four) or `+dcc0=` .. `+dcc3=`;
`+rise_ps_k<q>=X` moves copy q's edges by X ps in any mode, `+rise_b_ps_k<q>=X` at
mode track's switch. `benches/model.py` `duty_codes()` returns the four codes the
loops find on the model with the model's duties and slots (bench duty's check at
four codes); `train_duty()` stays the one-code form.

## The duty-loop build

`benches/model.py` `build(..., clock_path_only=True)` verilates the harness with
`CLOCK_PATH_ONLY = 1`: `lane_rnm` without bias, the output stage and the
channel (`OUTPUT_STAGE = 0`, `vnear` and `vfar` held at 0), no far end and no
10 ps step. It runs `+mode=duty` (and `+mode=track`, below): the logic starts training from reset as
in mode train, the harness reads STATUS at each word clock, and the run ends
when the duty loop has ended (duty loop done, or `train_fail`). Its params file
holds `vdd_v` and the clock path's entries only (`duty_params()`). Bench duty
uses it: the duty loop reads only `dd_up`, so it walks the same codes as the
whole model's training up to the loop's end (`tests/test_duty_bench.py`
compares the two traces on `params_tt.txt` at 45 and 55 %), in about 0.3 s of
CPU against 7 to 12 s for the whole training.

## A change of temperature mid-run (mode track)

`+mode=track` (both builds; `benches/model.py` `track_duty()`): the logic trains
from reset on `+params`, and at word clock `+switch_at` the clock path's
parameters (`benches/model.py` `clock_param_names()`: the four DCC shift tables
`dcc_shift_pct_k<phase>_<code>`, the rise offsets `dcc_rise_ps_k<q>`, the pulse slices'
`pg_start_ps_k<k>` and `pg_end_ps_k<k>`, `dutydet_tau_s`, `dutydet_offset_pct`,
`dutydet_polarity`, `slotdet_offset_pct_a`, `_b`, `_q`) are read again from
`+params_b` (`rnm_pkg::reload()`, then each DCC's, the pulse generator's and the five
detectors' `load_params()`); a second file without one of them stops the run. The logic is
not reset: it goes on from its trained state for `+track_cycles` word clocks of
mission mode, its duty tracking (docs/registers.md, "Duty tracking") following
the new clock path; the detector's filter state carries on. In the clock-path
build the harness writes CTRL = 0x0019 at word clock 4 (the post search skipped:
there is no far end), so training ends train_done when its duty loop ends. The
run prints the codes held at the end (each phase's), the tracking register, the
codes' range after the switch, and the model's corrected duty of each phase at the
end (the injected duty plus the second file's table at that phase's code) with the
slots. A run of the clock-path
build of 24 000 word clocks takes about 10 s of CPU; of the whole model about
4 min (`tests/test_model_sv.py`, this tree).

## Not modelled

Delays of the clock buffers, serialisers and retimers (they move the latency
only; the far end and the eye measurement align themselves), noise and jitter
(the model is noiseless: an error count from it proves no error rate), the
pulse generator's own edge shape in the lane (the muxes ramp each tail over the
characterisation's 40 ps bench edge; the designed overlap, Df - Dp, is
modelled), the dependence of the cells' currents on the pad voltage beyond the
level fit and the droop, and mismatch except in the clock path, whose four DCC
copies (tables and rising edges), pulse slices and detector take this run's sample.
The detector on k90 and k270 takes the k0 / k180 detector's parameters (the bench
characterises that one only), and the slot detectors' offsets are 0 until their
block is characterised.

## The model's worst-case eye and its pulse

The worst-case eye by peak distortion that benches lane, dutylane and
train_channels print (`model_pd_eye_height_mv`, `pd_eye_mv`) comes from the
SystemVerilog model's own single-symbol run (`benches/model.py` `sv_pulse()`: two
runs of mode play at the bench's codes on its channel, -3 held and the same with
one +3, their difference over 6; `benches/lanemeas/pulseresp.py` takes the
cursors a UI apart and the best of 25 phases a UI). Bench pulse (`make
pulse-channel`, `benches/lane.py pulse`) runs the same measurement on the whole
transistor lane at the same codes and prints the two side by side
(`notes/model-transient-fits.md`).

## The far end's reading of its window

The far end judges every window of `FE_WINDOW` = 508 symbols (one period of PRBS7
against the four mux slots) on its own: each of the 25 phases on its own decisions
(thresholds from 0 and +-mean|v|, three decision-directed passes), those decisions
aligned with PRBS7 (the best of its 127 shifts) for the expected levels, a phase
locked when half of its decisions agree with the aligned pattern, the window's phase
the locked phase of the largest eye; a request's count is made on its own window
(docs/registers.md, "The far end over the bus"). Nothing is carried from one window
to the next, so a closed window before does not keep it from locking on a small eye
(`notes/model-farend-small-eye.md`). The harness prints `farend_lock` beside
`farend_eye_mv` and `farend_phase`; the far-end trace (`+fe_trace`) has a column
`locked`. Bench controls of the logic bench (off by default): `lock_off` (a far end
that never locks) and `vary_mv` (a count that varies from window to window).

## Figures of the last run

Bench model of the whole `signoff run signoff/lane.toml` (`.ci/run` on a clean
clone, 2026-12-19): block simulations of the same corner in the same run, the
output stage extracted from its layout (capacitance only), the other blocks
schematics of `spice/`, the measured clock path. Model eyes are on a noiseless
model: they prove no error rate.

| figure | tt_1v80_25C | ss_1v71_85C | ff_1v89_0C |
|---|---|---|---|
| train_cycles (nominal channel, word clocks to train_done) | 552 | 666 | 619 |
| code found: DCC / post / margin | 15 / 13 / 36 mV | 19 / 14 / 36 mV | 17 / 14 / 36 mV |
| closed_channel_flagged (20 dB line, train_fail cause 2) | 1 (532 clocks) | 1 (600) | 1 (555) |
| closed channel: post codes whose PRBS7 run has bit errors | 16 of 16 | 16 of 16 | 16 of 16 |
| bench lane: model eye on the lane's bits and codes / transistor lane | 74.1 / 74.1 mV | 72.8 / 72.1 mV | 74.7 / 71.5 mV |
| model_error_pct | 0.05 | 0.93 | 4.5 |
| peak-distortion (worst-case) eye at the code found (that tree's Python rebuild of the pulse, replaced since by the model's own single-symbol run) | 39.8 mV | 45.1 mV | 44.7 mV |

With the four phases' codes and the slot loop (this tree, `make model
CORNER=tt_1v80_25C`: its block simulations at tt, txout extracted, 5 min 5 s of one
core): train_cycles 1420, codes 13 / 13 / 12 / 13 (phase 0 / 90 / 180 / 270; DCC_CODE
13), post 11, margin 36 mV, the model's slots 249.5 / 250.0 / 247.5 / 253.0 ps (skew
5.5 ps; 1.0 ps with the four at the duty loop's 13: `notes/model-slot-loop-residual.md`),
closed channel flagged (cause 2, 1178 word clocks), the 12 dB channel trained (post
15, margin 12 mV, 1288 word clocks). ss and ff not run with this tree.

The model's fits changed after that run (`notes/model-transient-fits.md`): its
worst-case eye by peak distortion now comes from its own single-symbol run. This
tree's model (`benches/model.py --corner C play --dcc D --post P --extracted
build/extracted/txout.spice`, its block simulations at each corner, the codes of
the CI run's bench lane: 13 / 13, 17 / 14, 15 / 12): 45.9 / 51.4 / 43.0 mV at tt /
ss / ff, PRBS7 played at those codes 78.6 mV at tt. The bench lane runs of this
tree are in `notes/model-transient-fits.md`.
