* txout: the output stage of the Adsteer lane, from the retimed streams to the pads
*
* A level above the leaf blocks (not a listed cell): the benches .include it after
* the cells. It holds only instances and estimated wire loads.
*
* What it does: four direct 4:1 CML muxes turn the eight retimed 1 Gb/s streams
* into four 4 Gb/s CML signals; these steer the binary DAC cells (MSB = two icell
* units, 8 mA; LSB = one unit, 4 mA) and the post-cursor cell (0..4 mA, code
* t0..t14) into the pads, which are terminated in 50 ohm to vdd (term).
*
*   m0..m3 (+b) -> xmux_m  -> mo_p/mo_n -> xcell_m0, xcell_m1 --.
*   l0..l3 (+b) -> xmux_l  -> lo_p/lo_n -> xcell_l -------------+--> padp/padn, xterm
*   m(k-1)b, m(k-1) -> xmux_pm -> pm_p/pm_n --> xpost (MSB pair) |
*   l(k-1)b, l(k-1) -> xmux_pl -> pl_p/pl_n --> xpost (LSB pair) '
*   pulse pk switches input k of all four muxes.
*
* Post muxes: input k takes stream k-1 (mod 4) with its two wires swapped, so
* during pk the post cell carries the inverse of the symbol sent during pk-1: the
* tap subtracts the previous symbol.
*
* Ports (direction, domain, unit):
*   m0..m3, m0b..m3b  in   MSB streams q and complements from the retimers (CMOS)
*   l0..l3, l0b..l3b  in   LSB streams likewise (CMOS)
*   p0..p3            in   25 % pulses (CMOS), pk high from (k+1) x 250 ps
*   t0..t14           in   post-tap thermometer code (CMOS, t_i = 1 for i < code)
*   vbn, vbc, vbm     in   biases from bias (unit-leg tail, cascode, mux source)
*   padp, padn        out  PAM4 pads, terminated on chip; padp - padn = +-0.3 V at
*                          full scale into the 50 ohm far end
*   vdd, vss          supply 1.8 V and ground
*
* Wire loads (cw_*): plain capacitors, estimated at 0.15 fF/um for a minimum-width
* metal 2/3 line (as in lane.sp) and 0.4 fF/um for the 4 um wide metal 3 output
* lines that carry up to 16 mA, over a floor plan in which the four muxes stand in
* a row beside the cells and the cells beside the pads:
*   main MSB mux to two icell units, 60 um       -> 9 fF on each of mo_p, mo_n
*   main LSB mux to one icell unit, 40 um        -> 6 fF on each of lo_p, lo_n
*   post muxes to the post cell, 40 um           -> 6 fF on each of pm_*, pl_*
*   cell outputs and termination to the pad, 100 um of 4 um metal 3 -> 40 fF a pad
*   termination poly to substrate (the kit's res_generic_po model has none), from
*   term's drawn body, 8 segments of w 4 um x l 32.8 um a pad, and the kit's
*   poly-over-field figures (cp1f 0.106 fF/um2 area, cp1fsw 0.0864 fF/um fringe):
*     area 8 x 4 x 32.8 = 1049.6 um2 -> 111.3 fF; perimeter 8 x 2 x (4 + 32.8)
*     = 588.8 um -> 50.9 fF; 162.2 fF spread along a resistor whose far end is
*     vdd (AC ground). A uniform RC line shorted at its far end looks like
*     1/R + j w C/3 from its near end (R C = 8 ps here, far below the UI), so
*     C/3 = 54 fF a pad, until extraction of the drawn termination replaces it.
* The pad's own 200 fF and the channel are outside (bench or lane).

.subckt txout m0 m0b m1 m1b m2 m2b m3 m3b l0 l0b l1 l1b l2 l2b l3 l3b
+ p0 p1 p2 p3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ vbn vbc vbm padp padn vdd vss

* main muxes: input k = stream k on pulse pk
xmux_m m0 m0b m1 m1b m2 m2b m3 m3b p0 p1 p2 p3 mo_p mo_n vbm vdd vss cmlmux4
xmux_l l0 l0b l1 l1b l2 l2b l3 l3b p0 p1 p2 p3 lo_p lo_n vbm vdd vss cmlmux4

* post muxes: input k = stream k-1 (mod 4), wires swapped
xmux_pm m3b m3 m0b m0 m1b m1 m2b m2 p0 p1 p2 p3 pm_p pm_n vbm vdd vss cmlmux4
xmux_pl l3b l3 l0b l0 l1b l1 l2b l2 p0 p1 p2 p3 pl_p pl_n vbm vdd vss cmlmux4

* DAC cells: MSB = two units, LSB = one unit
xcell_m0 mo_p mo_n padp padn vbn vbc vss icell
xcell_m1 mo_p mo_n padp padn vbn vbc vss icell
xcell_l lo_p lo_n padp padn vbn vbc vss icell

* post-cursor cell
xpost pm_p pm_n pl_p pl_n padp padn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ vbn vbc vss postcell

* terminations
xterm padp padn vdd term

* estimated wire loads
cw_mo_p mo_p vss 9f
cw_mo_n mo_n vss 9f
cw_lo_p lo_p vss 6f
cw_lo_n lo_n vss 6f
cw_pm_p pm_p vss 6f
cw_pm_n pm_n vss 6f
cw_pl_p pl_p vss 6f
cw_pl_n pl_n vss 6f
cw_padp padp vss 40f
cw_padn padn vss 40f
cw_termp padp vss 54f
cw_termn padn vss 54f
.ends txout
