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

## Open
- Each pulse handover interrupts the mux current for about 50 ps (the tail switch
  of the pair that ends and that of the pair that starts are both weakly on near
  the crossing), which shows as a 0.15 V dip on both mux outputs and a dip of about
  15 mV (5 %) at the pad in every UI. It lowers the mean of a settled level by
  about 5 % against its peak, which is why DE(0) reads 0.48 dB instead of 0 dB in
  txout_tb. Pulses that overlap slightly at the tail switches would remove it; that
  is the pulse generator's edge placement, not sized here.
