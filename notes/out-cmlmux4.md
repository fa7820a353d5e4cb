# cmlmux4: two sizing attempts that failed, and why

## 1. A 2 um data device cannot carry the mux current
- What failed: with data devices of 2 um (the first guess for a data pin well under
  5 fF), a 0.9 mA mux current pulled the data-device sources below 0.15 V at tt and
  below 0 V at ss (DC probe of one pair, tail switch and an ideal sink): no room
  was left for the tail switch and the current source.
- Cause: the data device works as a source follower with its gate at vdd; with
  body effect and 2 um of width it needs Vgs of 1.5-1.7 V for 0.9 mA, while the
  5 fF pin limit was assumed to need W <= 2 um.
- Fix: the kit model gives Cgg = 0.8 fF/um for an LVT device of L = 0.15 um in
  strong inversion, so W = 5 um LVT fits the 5 fF limit (cmlmux4_tb: 4.0 fF by
  charge at every corner) and carries 1.0-1.1 mA with its source at 0.25-0.5 V (tt).

## 2. The first load resistor gave 2.2 GHz, not 2.8 GHz
- What failed: R_D = 590 ohm, I_SS = 0.8 mA (0.47 V swing) gave a 100-107 ps
  20-80 % rise into two icell inputs, i.e. R_D C_M = 74 ps, 2.2 GHz against the
  2.8 GHz of eq. (6.2) of the reference (section 6.4).
- Cause: the icell input is 49 fF over a full CML edge (from the edge with 0, 1
  and 2 icell loads), not the 30 fF small-signal figure the first estimate used;
  C_M = 130 fF with the mux's own 22 fF and 10 fF of wire.
- Fix: R_D = 440 ohm (res_high_po 2 x 1.48 um) and I_SS = 1.1 mA (22 source
  fingers) keep the 0.49 V swing: 78 ps 20-80 % at tt (2.8 GHz). The slow corner
  gives 92 ps (2.4 GHz); left as it is (the typical corner is the design point).

## 3. A 2 um res_high_po load cannot be drawn
- What failed: R_D was res_high_po at w = 2 um; the kit's Magic generator draws
  res_high_po and res_xhigh_po only at 0.35, 0.69, 1.41, 2.85 and 5.73 um.
- Fix: w = 2.85 um, l = 2.61 um (440 ohm at tt in a DC probe of the model; 509
  high, 375 low). The same segment, ten in series, is the replica in bias.

## 4. The swing rested on the resistor corner, and the data devices set the current
- What failed: I_SS came from iref through a mirror, so the swing I_SS x R_D moved
  with the poly corner, and the spec corners hid it (ss has slow devices and high
  resistors together). The current source (22 fingers, about 47 uA each at tt) had Vdsat 182 / 221 /
  165 mV with its drain at 0.44 / 0.26 / 0.60 V (bias_tb, one held state, tt /
  ss / ff): 39 mV of margin at ss, so there the data devices, not vbm, nearly set
  the current.
- Fix: bias makes I_SS = 8 V_G / (10 R_D) from a ten-segment replica of the load
  (V_G: Vgs of an LVT device at 25 uA, 0.66 .. 0.69 V), so the swing is 0.8 V_G
  whatever the resistor corner; the source is 64 fingers at 19 uA (Vdsat 127 / 146 /
  122 mV). 96 fingers gave 12 mV more swing at ss with low resistors but slowed
  the tt rise from 80 to 85 ps (the larger source drain on the common node at
  each handover); 48 fingers gave 78 ps and 9 mV less; 64 was kept.
- Result, mux swing (cmlmux4_tb) against the icell's 99 % steering step
  (icell_tb), `benches/crosscorner.py`, schematic:

| corner | mux swing mV | icell 99 % mV | margin mV | source Vds - Vdsat mV (bias_tb) |
|---|---|---|---|---|
| tt_1v80_25C | 594 | 384 | 210 | 224 |
| ss_1v71_85C | 564 | 449 | 116 | 87 |
| ff_1v89_0C | 591 | 352 | 239 | 328 |
| ss devices, res/cap low (ss_1v71_85C_rlow) | 473 | 449 | 24 | -14 |
| ff devices, res/cap high (ff_1v89_0C_rhigh) | 629 | 352 | 277 | 458 |

- The first cut at the same cross corners (the previous revision's cmlmux4,
  bias and icell; same bench): 395 mV at ss devices with low resistors, 53 mV short of the 449 mV step,
  and 571 mV at ff devices with high resistors.
- The whole output stage after the change (txout_tb, schematic, tt / ss / ff):
  RLM 0.965 / 0.953 / 0.972, DE(15) - DE(0) 5.63 / 5.66 / 5.66 dB, 19.8 / 16.2 /
  23.5 mW from vdd.
- Left: at ss devices with low resistors the swing asks for the most current
  (0.54 V / 375 ohm = 1.44 mA in DC); the mux reaches 1.20 mA there with its
  source 14 mV into triode, and the swing still clears the 99 % step by 24 mV.
  Wider tail switches (10 um; about 35 mV more at the source, estimated from their
  drop, not simulated) would load the pulse generator by about 2 fF a mux and
  were not tried.

## Fixed since: the handover dip
- Each pulse handover used to interrupt the mux current for about 50 ps (the tail
  switch of the pair that ends and that of the pair that starts were both weakly on
  near the crossing): a 0.15 V dip on both mux outputs and about 15 mV (5 %) at the
  pad in every UI, which is why DE(0) read 0.48 dB (first cut) and 0.84 dB (after
  the swing change, tt) in txout_tb. Fixed in the pulse generator: adjacent pulses
  now overlap by about 20 ps, and the pad dip at a handover is 0.7 / 2.4 / 0.6 mV at
  tt / ss / ff (handover_tb, case pg; notes/pulsegen-handover.md).
