# slotdet: chopping the slot detector

## Why

With the kit's mismatch (bench slotdet_tb, tt_1v80_25C, seeds 1, 3, 4, 5,
before this change) the detector's flip points spread far beyond one dcc code
(a from -3.9 to +2.5 ps, q beyond +/- 10 ps in every sample): a slot loop on
them would leave the slots several codes off, and larger devices alone cannot
bring q under a code. The front end (NOR2, inverters, TGs) switches on 30 ..
60 ps edges with 0.42 .. 0.84 um devices: each stage's width error is about
its edge time x sigma Vt / vdd, half a ps or more a stage, and Q's sides carry
two pulses a period, so its error is four times A's in ps of its quantity.

## What was built

- A swap at the very inputs (spice/slotdet.sp): four transmission-gate 2:1
  selectors in front of the NOR2 inputs, eight equal TGs (0.5 / 1.0 um), chop
  and its complement from two small inverters inside the block. chop = 1
  exchanges the sides, so the signal's sign flips and every offset behind the
  swap keeps its sign; the logic takes the midpoint of the two flip points.
  Each pulse line drives two of the TGs in each detector, one on in either
  state: the same load in both states and from each of its three detectors.
- NOR2 devices at two fingers (mult = 2): faster NOR outputs and half the
  variance of the NOR2's own devices.
- The bench (benches/blocks/slotdet_tb.sp): the staircase in both chop
  states, +/- 12 ps of a and b (1.2 ps a step) and +/- 25 ps of q (2.5 ps a
  step), 20 steps up and 20 down in each state, with an 80 ns hold after the
  swap; residual_x_ps = half-sum of the two states' flip points.

## Found

1. The systematic offset at the three corners does not flip with chop: at
   ff_1v89_0C (no mismatch) a read -2.08 ps in both states, the value the
   unchopped detector gave there before: it swaps with the signal, so it is
   not a path imbalance. The likely cause is the comparator's sampling of the
   filters' 1 GHz ripple: each word-clock edge samples vp - vn at a fixed
   phase of the pulses, and the ripple there is made by the pulses
   themselves, so it swaps sides with the signal (the lines' edge shapes,
   also ahead of the swap, are the other candidate; not split). Chopping
   cannot remove it; it stays in the residual (-0.7 / -0.0 / -2.1 ps of a at
   tt / ss / ff). Its ripple part would follow the word clock's timing against the phases (the
   clock-path bench's timing here; not swept). Ways out, not tried: more
   filtering ahead of the comparator (a second pole in dutydet or on the
   preamplifier's outputs), or a word clock placed where the ripple's
   differential crosses zero.
2. A B-source quirk: in a B-source expression `{4*nhalf}` is written into the
   line as the text `4*10`, not as a number, so `v(sc)/{4*nhalf}` became
   `v(sc)/4*10` and the second staircase ran away (the first tt and ss runs:
   the pulse-line crossings vanished and the measures failed). Fix: brackets,
   `v(sc)/({4*nhalf})`.
3. The operating point at ff_1v89_0C needs source stepping (dynamic and true
   gmin stepping fail), and benches/run_block.py lets only "Dynamic gmin
   stepping failed" through, so the ff run exits non-zero although its
   transient ran in full and printed every figure (read from its run.log).
   Not fixed here (the runner is not this block's file; a nodeset on the
   detectors' latches is the next thing to try).
4. Line load: the selector and the two-finger NOR2s take the three detectors'
   load on each line from 6.6 .. 6.8 fF to 24.4 .. 24.8 fF at tt (23.5 % of the
   line's 104 fF). About half of it is the TGs (two a line a detector), half
   the NOR2 gates behind them.
5. Resolution: the staircase reads each flip point to half a step (0.6 ps of
   a or b, 1.25 ps of q), so a residual carries up to that much reading error;
   the residual's own spread over the seeds is the better figure.
6. Mismatch samples (tt_1v80_25C, seeds 1 and 2 on this netlist): the
   residual of a is +1.07 and +1.60 ps (against -0.67 ps without mismatch),
   above the aim of well under a ps; the raw offsets stay large (a 2.1 ..
   3.6 ps, b above 9 ps in seed 1, q about 15 and above 19 ps), so b and q
   left the staircase's reach in at least one state in both seeds. Not
   split: the selector's own mismatch against a signal-like part of the
   pulse generator's mismatch (the lines' edge shapes: the detectors average
   the waveform, the bench's quantities use the vdd/2 crossings; pulse_q_ps
   was -4.76 and +5.64 ps). Seed 2, whose transient did not start on the
   unchopped netlist, ran on this one; the cause there was not isolated.
   Seed 1's operating point reported failed gmin and source stepping (the
   runner exits non-zero), its transient ran in full. Seed 3: the same
   failed stepping, then "Timestep too small" at 0.38 ps with "trouble with
   node chop": the transient never started (the unchopped netlist's seed 2
   failure). Cause not isolated: the operating point left by failed source
   stepping is not a solution, and the first step cannot converge from it.
   Next to try: a nodeset on each detector's latch nodes and on chop.
   Seed 4: b read in both states, residual +0.39 ps; a and q one-sided
   (residual about -0.6 of a, -0.9 of q; raw about -6.6 of a, +10 of q).
   Seed 5 not run.

## Next

- Split the residual: per seed, each line's average against its vdd/2 width
  (the signal-like part of the pulse generator's mismatch) and the
  selector TGs' rise and fall delays (their own part).
- Larger raw-offset reduction for b and q (longer NOR2 and inverter devices,
  more fingers) and a wider staircase for q (or a search in the bench),
  weighed against the 24 fF line load.
- The ripple-sampling part of the residual against the word clock's timing.
