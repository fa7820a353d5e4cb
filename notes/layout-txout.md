# Output stage layout (layout/txout.tcl): what failed on the way, and the fixes

Checks named here: `signoff run signoff/txout.toml --only drc,lvs` on a scratch
configuration with the same cell, layout and schematic keys (KLayout deck and
Magic's full rules, netgen LVS), and `signoff extract` for the wiring figures.
LVS matched from the first draw (294 devices, 180 nets after merging); the
failures were DRC, current density and wiring load.

1. **Stripes of nf = 1 devices.** The generator puts the two source/drain
   stripes of a one-finger L 0.15 um device 0.44 um apart (0.48 um for two or
   more fingers). The strap vias grew metal 1 by 0.07 um on every side, so a
   via pad on one stripe came 0.125 um from the plain neighbour stripe: 4470
   Magic met1.2 markers (mux data devices, post enable devices). Fix: on a
   stripe, metal 1 is grown along the stripe only (the via.5a extension lies
   along it); 0.195 um remain.
2. **Lone vias.** A via2 over a via3 left a 0.46 x 0.46 um metal 3 pad, under
   the 0.24 um2 minimum area (m3.6, 30 markers). Fix: via pads grow by 0.11
   (via2) and 0.09 um (via3), enough for a lone pad.
3. **Latch-up distance (LU.2).** With one tap strip under each array row, the
   top row's cascodes sat 16.5 um from a tap, and the mux data row 23 um from
   the mux row's only strip (234 markers). Fix: a strip along the array's top
   edge and one under the mux row's second vss rail; Magic's LU.2 (every
   n-diffusion within 15 um of a p-tap) now passes.
4. **Wide metal at the dummies.** A dummy's two straps joined by a narrow
   metal 2 bar made notches against the via pads (met2.3a), and the vbn hop
   over the dummy ran 0.255 um from that now wide (> 3 um) metal (m2.3ab, which
   asks 0.28 um). Fix: one metal 2 plate over each dummy, the hops 0.28 um wide.
5. **Mux outputs on long lines.** The first floor plan mirrored the 20 switch
   halves over the whole switch row (An Ap Bn Bp ... | ... Bp Bn Ap An), so each
   of the eight gate lines ran 155 um: extracted, mo_p / mo_n carried 60 / 68 fF
   against the 9 fF estimated in the schematic (lo_*, pm_*, pl_* 50 to 59 fF).
   Since the current array sets the weights and the switches only steer, the
   halves were regrouped under their muxes (n and p halves of a unit still on
   one centroid), and each mux's two lines span only its own width: 41 / 43 fF
   on mo_p / mo_n, 30 to 34 fF on the others (`signoff extract`, capacitance to
   every net summed). What remains is mostly the mux's own output lines and
   the switch gate wiring, plus 7 fF between the two lines of a pair.
6. **Current density.** The first draft had single cuts where 2 to 4 mA pass
   (a switch half's source drop and landing, the common-source spines) and
   1 um metal 2 rails for a row's 4 mA. Checked against the kit's technology LEF
   (DC, Iavg at Tj 90 C: metal 1 / 2 2.8 mA/um, metal 3 / 4 6.8 mA/um, metal 5
   10.17 mA/um; via1 0.29, via2 and via3 0.48, via4 2.49 mA a cut) for the
   static worst case (a symbol held), the paths were widened and given arrays
   (layout/txout.tcl, header "Pad lines", and the comments at each array).
7. **Simulation cost.** Magic writes one instance a finger: 1481 MOSFETs for
   the stage, and bench levels took 3.5 min at tt against 17 s on the
   schematic. benches/mergefingers.py merges parallel fingers into
   m-multiplied instances (exact for BSIM4: same nets, w, l; junction areas and
   perimeters summed per net): 244 instances, 17 s, and the same figures to the
   digits printed (bench levels at tt_1v80_25C on the extraction, not merged /
   merged: rlm 0.97909 / 0.97909, levels -318.073, -99.901, 111.765, 320.013 mV
   both). tests/test_mergefingers.py compares a three-finger device with its
   merged instance in ngspice.

8. **Stream lines beside other retimers' lines.** The first input bus ran the
   16 stream lines side by side over the whole mux row (175 um, 0.5 um apart):
   extracted, a stream net carried 44 fF, 15 fF of it to its neighbours, some
   driven by other retimers. The retimer drives its outputs only while its
   clock is high and holds them with a weak keeper otherwise, so a neighbour's
   edge during the hold moved the line: bench lane at ss_1v71_85C on that
   extraction (outside signoff, --extracted) saw stream l1 dip to -0.23 V and
   20-80 % edges of 250 ps rising and 700 ps falling (85 / 35 ps on the
   schematic run of the last CI), the main-mux setup margin fell from 327 to
   165 ps, the smallest eye from 77.8 to 60.8 mV at 0.38 UI, and the model's
   error rose to 19.9 % (limit 20 %), since the model's block simulations drive
   the stage from bench sources. Fix: the main and post MSB muxes now stand
   side by side, as do the two LSB muxes, so each stream line spans only the
   two muxes it feeds; the q and complement lines of one retimer (which switch
   together, while driven) share a pair of tracks with a vss line on either
   side, and each stream's pin is a metal 3 stub to the top edge. A stream net
   now carries 27 fF, under 1 fF of it to any other retimer's line.

9. **Adjacent pulse lines coupled.** The four pulse lines ran side by side on
   metal 4 over the mux row, and p0 and p3 had a vss line on one side only.
   Extracted (`signoff extract` of the drawing of commit 2dcd1c4, the same as
   b315bb1's, with that commit's `spice/cmlmux4.sp`; capacitance to every net
   summed): p0-p1, p1-p2 and p2-p3 16.16 fF each, against 0.27 fF for the
   others, on 56.2 to 57.2 fF a line, so a pulse's edge reached the next
   symbol slot's switch gates. Fix: a vss line (0.5 um, 0.5 um apart) on
   either side of each pulse line. Extracted (`make extract`, commit
   a5d4a9f): adjacent pulses 0.48 fF, the others 0.27 fF (their gate risers
   cross under the lower pulse lines); p0..p3 58.7 / 58.6 / 58.6 / 59.4 fF,
   39 to 40 fF of it to vss.
10. **Tail sources above the vss pin.** The vss rails, 2 um metal 2 tied
   only at the left spine with one pin, left a mux current source 49.3 mV and
   a leg 38.5 mV above the pin (`make ground-drop`'s script on that draw's
   network): cause, fix and figures in `notes/layout-ground-drop.md`. With the
   metal 5 mesh tied at both spines the worst is 0.86 mV (nominal LEF) and
   1.21 mV (maximum LEF). The mesh and the shields kept the stage clean:
   `signoff run signoff/txout.toml -j 2` on commit a5d4a9f ended
   `SIGNOFF PASS` (DRC; LVS, 294 devices and 180 nets after merging; pex;
   bench rlm 0.9778 / 0.9744 / 0.9804 at tt / ss / ff on the extraction; both
   faults caught by LVS; 241.0 x 206.5 um, `txout.area_um2` 49766). The mux
   data devices are now drawn 4 um x 2 fingers for the 8 um devices of
   `spice/cmlmux4.sp`. Extracted (`make extract`, commit a5d4a9f): mo_p /
   mo_n 43.4 / 46.1 fF, the other mux outputs 31.6 to 36.7 fF, a stream line
   27.6 to 28.3 fF (the figures of items 5 and 8 were of earlier draws).

11. **Via arrays over half the LEF's limit.** Item 6's arrays, counted against
   the cuts Magic puts in them, ran up to 97 % of the LEF's limit (the row
   buses' via3 landings on their spines), and the switch stripes' via1 to 77 %;
   a switch half's metal 2 drop to 89 %. Cause, the rule now written in the
   layout script's header (cuts = ceil(I / (0.5 x limit))), each array's
   cuts before and after, and the switch halves' new stripe comb: the
   note "Output stage layout: via arrays and wires over half the LEF's current limit".

Not an issue here: signoff's LVS merges two resistors meeting at an inner net
as a series pair without looking at their far ends. txout has no such net:
each termination is eight segments in parallel between its pad and vdd, and
each mux load is one resistor between vdd and its output, so no pending row
is needed for it.
