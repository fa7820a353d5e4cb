* term: on-chip 50 ohm terminations of the two pads to vdd
*
* What it does: terminates padp and padn each in 50 ohm of
* sky130_fd_pr__res_generic_po to vdd, body and heads together. The DAC cells
* steer their current into these resistors (in parallel with the 50 ohm far end
* through the channel), which turns the 12 mA of main current into the pad levels.
*
* Topology: eight equal poly segments in parallel from each pad to vdd; each
* segment is its body and a head at each end.
*
*   vdd --+-- [head - body - head] x 8 -- padp     one segment 400 ohm, m = 8
*         '-- [head - body - head] x 8 -- padn
*
* Ports
*   padp  inout  pad, 1.3 V .. vdd, V (cell outputs, 200 fF pad, channel)
*   padn  inout  pad, 1.3 V .. vdd, V
*   vdd   supply 1.8 V +/- 5 %
*
* The kit's model (combined/continuous/models_resistors.spice, the 48 ohm/sq
* scalable poly resistor) is body only:
*   R = (sw_rp1 * l / (w - 1e6 (4 sw_polycd - poly_dw)) + r) * (1 + tc1 (T - 27) + tc2 (T - 27)^2),
*   w - 0.056 um at tt, tc1 = 8.9e-4 /K, tc2 = 8.4e-7 /K^2, and r, a series
*   term, 0 unless the instance gives it; l is the body (the generator's l, the
*   poly.res marker). Magic's generator draws each head beyond the body: 1.9 um
*   of plain poly of the body's width (48.2 ohm/sq, as the body: res_to_endcont
*   1.985 um to the licon row's centre), one row of 11 licons (0.17 um cuts at
*   0.34 um across the 3.84 um row), then li 3.84 um wide under an mcon array
*   of 6 x 11 cuts over 1.97 um, and the generator's metal 1 (counted on
*   txout.gds by benches/termheads.py: 176 licons and 1056 mcons in the
*   resistor's cell, 16 heads).
*
* Heads: r holds a segment's two heads, from the kit's corner parameters
* (combined/continuous/parameters_res_{nom,high,low}.spice, which the corner's
* res key picks in the model header: nom at tt, high at ss, low at ff;
* sw_polycd from parameters_fet_*):
*   rext = sw_rp1 * 1.9 / (4 - 0.056)           poly to the licons
*   rlic = sw_rcp1 / 11                         licon on poly, 11 cuts
*   rlm  = sqrt(rli / gmc) / tanh(1.97 sqrt(rli gmc))   li into the mcons:
*          rli = sw_rl1 / 3.84 ohm/um, gmc = 66 / (sw_rcl1 * 1.97) S/um, a
*          resistive strip fed at its licon row, drained by the mcons along it
*   one head (ohm)      rext    rlic    rlm    head   segment's two heads
*   tt (nom, 48.2 / 145 / 12.3 / 9.3)     23.22   13.18   0.94   37.34   74.69
*   ss (high, 55.6 / 229 / 14.8 / 18.61)  26.78   20.82   1.46   49.06   98.1
*   ff (low, 42.1 / 61 / 9.6 / 1.6)       20.17    5.55   0.35   26.06   52.1
*   (sw_rp1, sw_rcp1, sw_rcl1 in ohm a cut, sw_rl1 in ohm/sq; Magic's tech
*   file, extract section, gives 152 / 252 / 52 ohm a poly licon, pc, against
*   the models' 145 / 229 / 61: the simulation takes the models' own.) The
*   model's tc then applies to the heads too: exact for the poly, within
*   0.36e-3 /K for the licons (the kit's tc1rcgp, 1.25e-3).
* Why r and not another element: r is the kit model's own series term, so the
*   schematic keeps one kit resistor a segment (an ideal resistor for the heads
*   would fail LVS, which does not compare resistor bodies: r, l changed, still
*   match); the heads follow the corner through the same parameter files as the
*   body. The extraction (capacitance only: "rc" would extract the whole
*   stage's wiring too) holds the body alone; the benches fold the heads into
*   each extracted res_generic_po instance (benches/config.py with
*   benches/termheads.py), measured on the drawn GDS (cuts, poly, li), not taken
*   from here, in the same expression.
*
* Sizing
*   current density: a pad carries up to 16 mA DC (12 mA main + 4 mA post);
*     8 segments of w = 4 um carry 2 mA each, 0.5 mA per um of width (the
*     design's own limit for unsilicided poly).
*   body for 50 ohm at tt 25 C, 8 x R_seg = 400 ohm, tc factor
*     1 - 8.9e-4 * 2 = 0.99822:
*     l = (400 / 0.99822 - 2 * 37.34) * (4 - 0.056) / 48.2 = 26.68 um
*     (32.8 um before, sized on the body alone).
*   expected per pad: tt (26.68 * 48.2 / 3.944 + 74.69) * 0.99822 / 8 = 50.00 ohm;
*     ss (high, 85 C) 62.8 ohm; ff (low, 0 C) 40.9 ohm. The kit's sheet and
*     contact spread is not trimmed here; the heads widen it (they are 19 % of
*     a segment at tt and vary more than the body).
*   measured (bench termr of signoff/txout.toml, `signoff sim signoff/txout.toml
*     termr --corner C`, extracted with the drawn heads): padp and padn 50.0044
*     ohm at tt, 62.8330 at ss, 40.9335 at ff; term_tb (schematic, run_block.py)
*     the same to 1e-3 ohm, at 1 mA and 16 mA alike (the model has no voltage
*     coefficient). The drawing before (l 32.8) with its heads reads 59.34 /
*     74.27 / 48.86 ohm (term_tb's deck with lseg = 32.8, one-off runs), where
*     its simulation without heads read 50.0 / 61.3 / 42.5.
*   substrate capacitance: the installed res_generic_po model has none. The drawn
*     body (8 x 4 um x 26.68 um a pad) gives 90 fF of area and 42 fF of fringe
*     capacitance to substrate (kit poly-over-field figures, scaled from 111 and
*     51 fF at 32.8 um), spread along each termination, about 44 fF seen at the
*     pad (C/3 of a line shorted at vdd); the extraction of the drawn output stage
*     (txout) carries it in its place.
*
* Benches: benches/blocks/term_tb.sp (DC resistance of each pad at 16 mA and at
* 1 mA, and the segment current density); bench termr of signoff/txout.toml
* (benches/termr.py: each pad on the extracted stage, rows term_padp and
* term_padn, 49 .. 51 ohm at tt).

.subckt term padp padn vdd
.param wseg = 4
.param lseg = 26.68
.param nseg = 8
* one head, as the kit's generator draws it at w = 4 (sizing above): poly from
* the body to its licon row, the licons, the li under the mcons, the mcons
.param lext = 1.9
.param nlic = 11
.param wli = 3.84
.param lmc = 1.97
.param nmc = 66
.param rext = {sw_rp1*lext/(wseg - 1e6*(4*sw_polycd - poly_dw))}
.param rlic = {sw_rcp1/nlic}
.param rli = {sw_rl1/wli}
.param gmc = {nmc/(sw_rcl1*lmc)}
.param rlm = {sqrt(rli/gmc)/tanh(lmc*sqrt(rli*gmc))}
.param rhead = {rext + rlic + rlm}

* m puts the segments in parallel; mult = m lets the kit's mismatch term see
* the whole area of the eight segments; r (the model's series term, per
* segment) holds the segment's two heads
* padp to vdd: eight parallel segments
xrp padp vdd sky130_fd_pr__res_generic_po w={wseg} l={lseg} r={2*rhead} m={nseg} mult={nseg}
* padn to vdd: eight parallel segments
xrn padn vdd sky130_fd_pr__res_generic_po w={wseg} l={lseg} r={2*rhead} m={nseg} mult={nseg}
.ends term
