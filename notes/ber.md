# BER estimate (benches/ber.py): what went wrong while building it

The transistor lane and the model are both noiseless. Their PRBS7 runs give a
count of bits simulated (256 bits on the transistors), not an error rate.
`benches/ber.py` (`make ber`) gives an ESTIMATE. It takes the model's far-end
ISI and adds the Gaussian noise and the jitter listed below, each with its value.

## .noise: the operating point of the noise run did not converge

Seen (tt_1v80_25C, extracted txout, level +3, post code 13): the `op` before
the noise run converged with dynamic gmin stepping, but `noise v(fp,fn) vm0 ...`
printed "doAnalyses: Too many iterations without convergence" and
"noise simulation(s) aborted", and then stopped on "no such plot named noise1".
ngspice also warned "Noise input source vm0 has no AC value".

Cause: the noise analysis computes its own operating point again. With the
default iteration limits that second op did not converge. The input source
had no ac value (a warning only; the output noise does not depend on it).

Fix (`benches/noise_deck.py`): `.options sparse itl1=500 gminsteps=20`. Sparse
1.3 is used because KLU breaks `.noise` (tooling notes). With those options
spice3 gmin stepping completes. `vm0` now gets `ac 1`. At ff_1v89_0C
(level -3) spice3 gmin stepping failed and source stepping completed. The
bench lets the "gmin stepping failed" line through only when the log also
says a stepping completed. It also checks that the four held far-end levels
come out in order.

## The model's wave file past 10 us: times repeat

Seen: with 100000 symbols the model's play writes 2.5 M rows at 10 ps.
`spicedata.read_wrdata` stopped on "the scale column does not increase" at row
996204 (1.000002e-05 printed twice).

Cause: `model/tb_rnm.sv` prints time with 7 significant digits. Past 10 us,
one unit of the last digit is 10 ps, which is the model's step, so rounding
prints some times twice.

Fix (`benches/lanemeas/ber.py`, `read_model_wave`): the time axis is rebuilt
as t_first + k x 10 ps. The rebuilt times are checked against the printed
ones to within half a printed digit, so a dropped or doubled row still fails.
A better fix is to print more digits in `tb_rnm.sv`. That file has another
owner, so it is left unchanged here.

## The duty term counted the fall edge's whole move

First version: DJ term (a) was |D - 50 %| x 1 ns, the move of a pulse's
falling edge. At ss (code 19, corrected phases at 52.16 %) that gave 21.6 ps,
the largest term.

What the edge move does to the data: the mux changes symbol during the
overlap of two pulses, so a symbol boundary sits in the middle of that
overlap and moves by half the falling edge's move. A move shared by all four
phases is a latency, not jitter, and the model's DCC table plays it anyway.

Fix: (a) = |D - 50 %| x 0.5 ns, still counted in DJ (a conservative choice).
Each corner also prints the estimate without (a).

## What the estimate assumes

- sigma_n: from `.noise` of txout + bias (the extraction, at the post code
  the logic found), loaded by the channel and the far end, at each of the four
  levels. The worst level is used. The output noise density v(fp, fn) is
  integrated from 1 MHz to 100 GHz through a first-order receiver band with its
  corner at the baud rate, 4 GHz (noise bandwidth pi/2 x 4 GHz). Noise below
  1 MHz is left out because it changes the levels over microseconds, which a far
  end that takes its thresholds from the level means follows. Flicker noise
  below 100 MHz accounts for most of the figure.
- DJ (dual-Dirac, peak-to-peak) = (a) duty + (b) pulse skew + (c) supply. All
  three come from `benches/clockpath.py`'s deck (the transistor clock path with
  its loads, 50 % duty in, at the DCC code found), run three times in this
  bench: at the corner's supply and at +/- 50 mV on both supplies. Term (c) is
  the largest pulse-edge change per mV times 20 mV peak-to-peak of supply noise,
  an assumption. The specification gives only the static +/- 5 %.
- RJ: 1 ps rms, an assumption. It stands for the clock source of the 1 GHz
  phases (outside the lane, not simulated) together with the lane's own
  thermal jitter. No `.noise` run of the clock path was made.
- Jitter enters as sampling at phase +/- DJ/2. RJ becomes amplitude through
  the waveform's slope at the sampled instant, in quadrature with sigma_n.
- PRBS7 repeats every 127 symbols, so the 100000 symbols hold 127 distinct
  ISI contexts.
- The figure at the best phase (log10 near -300 to -900) only says that these
  Gaussian tails, 50 sigma and more out, do not close the eye there. No real
  noise is known that far out. The eye width at 1e-12 is the more useful
  figure.

## Figures of the last run

`make ber` ran in this tree on 2026-12-19 and took 8 min 18 s. txout was the
extraction `build/extracted/txout.spice` (fingers merged). The other blocks
were the schematics of `spice/`. Each corner's model was built from this run's
own block simulations, and its codes are the ones the logic found by training
on that model. Every figure below is an ESTIMATE, made with the noise and
jitter listed above it.

| figure (benches/ber.py) | tt_1v80_25C | ss_1v71_85C | ff_1v89_0C |
|---|---|---|---|
| codes found on the model: DCC / post | 15 / 13 | 19 / 14 | 17 / 14 |
| PRBS7 symbols played / used in the statistics | 100304 / 100000 | 100304 / 100000 | 100304 / 100000 |
| sigma_n, worst level (+-3), mV rms | 0.173 | 0.180 | 0.159 |
| sigma_n at +-1, mV rms | 0.100 | 0.109 | 0.094 |
| corrected duty, worst phase (clock-path deck) | 49.77 % | 52.16 % | 50.05 % |
| DJ (a) duty, ps | 1.13 | 10.80 | 0.25 |
| DJ (b) pulse skew (rise / fall spread), ps | 3.01 (2.45 / 3.01) | 4.38 (3.19 / 4.38) | 1.93 (1.93 / 1.91) |
| pulse-edge delay per mV of supply, ps/mV | 0.602 | 0.865 | 0.389 |
| DJ (c) supply, times 20 mV pk-pk assumed, ps | 12.03 | 17.30 | 7.79 |
| DJ total (dual-Dirac, pk-pk), ps | 16.17 | 32.49 | 9.97 |
| RJ (assumed), ps rms | 1.0 | 1.0 | 1.0 |
| ber_estimate_log10 at the best phase | -852 | -291 | -1371 |
| eye width at BER 1e-12, UI | 0.341 | 0.222 | 0.401 |
| the same without the duty term (a), UI | 0.346 | 0.275 | 0.403 |
| the same with sigma_n alone (no jitter), UI | 0.506 | 0.467 | 0.521 |

At every corner the supply term (c) is the largest part of DJ. At ss the
duty term (a) comes next: the DCC code that the loop finds at ss (19) leaves
the corrected phases at 52.16 %, which the README also notes for that corner.
