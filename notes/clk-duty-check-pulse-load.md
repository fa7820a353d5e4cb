# Bench duty's check run: the pulses on their lane load, slot widths and overlaps

## What was missing
Bench duty printed the four corrected duties only. The rows on the four symbol
slots and the pulse overlap under the kit's mismatch (`duty.slot_skew_ps`,
`duty.pulse_overlap_ps`, the same runs as `duty_mismatch`) had no figure, and the
clock-path deck loaded each pulse with the four muxes' tail-switch gates and 9 fF
of lane wire only: lighter than the lane, where each pulse also carries the drawn
pulse line inside the output stage (about 59 fF, to vss, vdd, the other pulse
lines and the stage's other nets). The check also measured 8 periods where the
duty and slot figures are defined over at least 10.

## What was done
- `benches/clockpath.py` `pulse_line_caps()` reads the drawn pulse lines'
  capacitance from the extraction of txout that the run's netlist holds (bench
  duty lists txout, so `$SIGNOFF_NETLIST` carries its capacitance-only
  extraction): every capacitor of `.subckt txout` with p0..p3 on a terminal,
  summed by the other terminal. `deck()` loads each pulse with its line to
  ground (vss and the stage's other nets, which move by a CML swing only, as the
  pulse generator's block bench takes them), to vdd, and between pulse lines.
  With the schematic txout (no capacitor on a pulse net) the deck says so and the
  check gives no slot figure, so the rows then fail as unmeasured.
  The figures read from this tree's extraction (`make extract`): 58.74 / 58.58 /
  58.61 / 59.42 fF on p0 / p1 / p2 / p3, the same as the pulse generator's bench
  types in.
- `check()` keeps the pulses in its wave and gives the slot widths and slot skew
  (`lanemeas.timing.slot_skew()`, bench lane's measurement) and the four overlaps
  (`lanemeas.timing.pulse_overlaps()`, new: falling crossing of p_k less rising
  crossing of p_k+1 at vdd/2, averaged over the same handovers), over
  `N_PERIODS` = 10 periods after settling (8 before).
- Bench duty prints `slot_skew_ps`, `pulse_overlap_ps` (the smallest of the
  four), the widths and overlaps as a comment, and the detector's offset, time
  constant, its ratio to the filters' RC and the fit's residual from its own
  clock-path characterisation.

## Figures from runs of this tree
- `python3 benches/clockpath.py --corner tt_1v80_25C --duty 50 --code 13
  --extracted build/extracted/txout.spice` (schematic clock path, the pulses on
  the extracted lines): slot skew 0.35 ps, widths 250.19 / 250.00 / 249.84 /
  249.96 ps, overlaps 36.21 / 36.18 / 30.47 / 30.69 ps.
- The same at 45 %, code 21, mismatch seeds 1 and 5 (outside signoff; the kit's
  mismatch drawn by benches/corners.py): slot skew 10.59 and 15.68 ps, smallest
  overlap 19.64 and 16.94 ps, duties 48.62 .. 50.23 % and 48.20 .. 49.50 %.
- `signoff sim signoff/lane.toml duty --corner tt_1v80_25C --at duty_in_pct=45
  --samples 0`: code 21, corrected 49.51 %, slot skew 0.432 ps, smallest
  overlap 27.354 ps; detector offset +0.054 % of duty, 27.8 ns (ratio 1.25 to
  the filters' 22.2 ns), residual 0.179 mV rms.

The slot skew under mismatch is the open problem: one shared DCC code and no
timing trim leave each copy's own delay in the slots.
