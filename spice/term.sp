* term: on-chip 50 ohm terminations of the two pads to vdd
*
* What it does: terminates padp and padn each in 50 ohm of
* sky130_fd_pr__res_generic_po to vdd. The DAC cells steer their current
* into these resistors (in parallel with the 50 ohm far end through the channel),
* which turns the 12 mA of main current into the pad levels.
*
* Topology: eight equal poly segments in parallel from each pad to vdd.
*
*   vdd --+-- R x 8 -- padp      R = one 400 ohm segment, eight in parallel (m = 8)
*         '-- R x 8 -- padn
*
* Ports
*   padp  inout  pad, 1.3 V .. vdd, V (cell outputs, 200 fF pad, channel)
*   padn  inout  pad, 1.3 V .. vdd, V
*   vdd   supply 1.8 V +/- 5 %
*
* Sizing
*   The kit's generic poly model, as installed, is body only:
*     R = rsh * l / (w - 0.056) * (1 + tc1 (T - 27) + tc2 (T - 27)^2),
*     rsh = 48.2 ohm/sq at nominal (55.6 at the high, 42.1 at the low corner),
*     tc1 = 8.9e-4 /K, tc2 = 8.4e-7 /K^2; it has no head term (r = 0), so the
*     contacts that a drawn resistor adds are not simulated. The segments are
*     kept long (8.3 squares each) so that a drawn head, a few ohm, stays a small
*     part of each segment.
*   current density: a pad carries up to 16 mA DC (12 mA main + 4 mA post);
*     8 segments of w = 4 um carry 2 mA each, 0.5 mA per um of width (the
*     design's own limit for unsilicided poly; to be checked against the kit's
*     electromigration rules when the block is drawn).
*   length for 50 ohm at tt 25 C: 8 x R_seg = 400 ohm,
*     l = 400 * (4 - 0.056) / 48.2 / (1 - 8.9e-4 * 2) = 32.79 um -> 32.8 um.
*   expected per pad: tt 25 C 50.0 ohm; ss (high) 85 C 50 * 55.6/48.2 * 1.055
*     = 60.8 ohm; ff (low) 0 C 50 * 42.1/48.2 * 0.977 = 42.7 ohm. The kit's
*     sheet spread is not trimmed here.
*   measured (term_tb, schematic): tt 50.0 ohm, ss 61.3 ohm, ff 42.5 ohm per pad,
*     the same at 1 mA and 16 mA (the model has no voltage coefficient).
*   substrate capacitance: the installed res_generic_po model has none. The drawn
*     body (8 x 4 um x 32.8 um a pad) gives 111 fF of area and 51 fF of fringe
*     capacitance to substrate (kit poly-over-field figures), 162 fF spread along
*     each termination, 54 fF seen at the pad (C/3 of a line shorted at vdd); the
*     extraction of the drawn output stage (txout) carries it in its place.
*
* Bench: benches/blocks/term_tb.sp (DC resistance of each pad at 16 mA and at
* 1 mA, and the segment current density).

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
