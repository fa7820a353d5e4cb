# Duty loop: one reading a code failed on a noisy detector

Seen: with one code's `dd_up` made random in an Icarus bench around
`rtl/train_seq.sv`, 94 of 200 trainings ended `train_fail` cause 1. The loop took
one reading of `dd_up` a code, about 232 ns after the code change; a wrong reading
at the flip either moved the flip or failed the check that follows it, and a
failed check was the end of training. The wait was 1.7 time constants of the
134 ns that the ss model run's detector characterisation reported (that figure
was a bad fit: the detector's own time constant is 25 .. 34 ns, the detector's
header and `notes/clk-dutydet-settling-fit.md`).

Cause: no redundancy in the decision, and a wait sized from a figure that was not
checked.

Fix (`rtl/train_seq.sv`, `docs/registers.md`):
- a code is judged by `DUTY_READS` = 9 readings of `dd_up`, one a word clock, the
  majority decides; the comparator is clocked once a word clock, so its noise is
  independent reading to reading;
- the first reading comes `DUTY_SETTLE` = 32 word clocks after a code change (its
  decision 28 word clocks, 224 ns, after it): 5.6 time constants at the 40 ns the
  waits are designed for, over the slowest time constant measured in the clock
  path; the start code waits `DUTY_SETTLE_START` = 54 word clocks for the
  filters' power-up state;
- a failed check is retried from the code before the flip with fresh readings, at
  most `DUTY_RETRIES` = 7 times, before fail cause 1.

Check: bench logic case 8 (`tb/logic_tb.sv`; Verilator, the typical model
`model/params_tt.txt`), the model's detector deciding wrong with probability 0.30
within 1.0 % of duty of its threshold, fixed seed 0x1d5ec0de, 200 trainings. With
the typical parameters of the falling-edge-only dcc and the preamplified detector
(regenerated after both): 194 train_done at the flip (193 at the noiseless
detector's code 13, 1 at the other code of the flip), 6 train_done at another
code, 0 train_fail cause 1 (`noisy_duty_trials` = 200, `noisy_duty_successes` =
194; word clocks mean 351, max 1063); with the earlier parameters 197, 3 and 0
(mean 249, max 823). Both run under `signoff sim signoff/lane.toml logic`. The
case reports the count and sets no bar on it. The fault
`logic_duty_step_reversed` was regenerated against the new loop.

Those are runs of an earlier tree. On the present one (`model/params_tt.txt`
regenerated from the fits of the stage as used, the logic bench with its cases
renumbered), `python3 benches/logic.py` reads: 193 train_done at the flip (192
at the noiseless code 13, 1 at the other code of the flip), 7 train_done at
another code, 0 train_fail cause 1 (`noisy_duty_successes` = 193; word clocks
mean 343, max 903). Which of the changes moved it by one training was not run
apart.
