* txout: the output stage of the Adsteer lane, from the retimed streams to the pads
*
* The one level above the leaf blocks that is drawn, whole, in Magic
* (layout/txout.tcl, build/layout/txout.mag), and so a listed cell of
* signoff/lane.toml with its schematic given as this file and its children's
* (cmlmux4, icell, postcell, term); signoff/txout.toml judges its DRC, LVS and
* one row on it alone. It holds instances, and the two dummy devices of the
* main-mux load balance (below). Under signoff the benches take
* txout from $SIGNOFF_NETLIST (its extraction); outside signoff they write it
* after the leaf cells, from this file or from an extracted netlist
* (benches/config.py, write_netlist()).
*
* What it does: four direct 4:1 CML muxes turn the eight retimed 1 Gb/s streams
* into four 4 Gb/s CML signals; these steer the binary DAC cells (MSB = two icell
* units, 8 mA; LSB = one unit, 4 mA) and the post-cursor cell (0..4 mA, code
* t0..t14) into the pads, which are terminated in 50 ohm to vdd (term).
*
*   m0..m3 (+b) -> xmux_m  -> mo_p/mo_n -> xcell_m0, xcell_m1 --.
*   l0..l3 (+b) -> xmux_l  -> lo_p/lo_n -> xcell_l -------------+--> padp/padn, xterm
*                                      '-> xdum_n, xdum_p (gates only, on vss)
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
* Main-mux load balance. xmux_m drives the switch gates of two DAC cells and
* xmux_l those of one; with equal muxes the MSB's crossings came 14.47 ps
* (schematic) to 16.28 ps (extracted) after the LSB's at tt, so a symbol change
* that moves both bits reached the pad as a staircase. xdum_n (gate lo_p) and
* xdum_p (gate lo_n) give the LSB mux the second cell's load at no power: LVT
* devices of the switch's kind with drain, source and bulk on vss.
* Why their capacitance matches the switch gates: over the whole CML swing
* (vdd - 0.6 V .. vdd) a dummy's Vgs is 1.2 .. 1.8 V at Vds = 0, so it stays
* in strong inversion in the linear region and its gate capacitance is that of
* its whole inverted channel plus both overlaps, nearly the same over the swing
* (C_finger below) and on the rising and the falling edge. A switch half pair presents less per finger: the on device is
* saturated with its source (cs) following its gate, the off one has only its
* overlaps, so the charge an edge draws equals that of about 10 of its 12
* fingers in inversion (n_gate below).
* Size: ndum = n_gate + n_wire fingers of wdum x ldum = 3 x 0.15 um (the
* switch's finger) on each side;
*   n_gate = 10: the equal-delay point of the switch gates alone
*     (benches/blocks/muxbal_tb.sp, schematic: one cmlmux4 into two icells
*     against one into one icell plus a dummy of 9 / 10 / 11 fingers; main
*     minus LSB crossings, mean of 12: tt +1.79 / +0.20 / -1.37 ps, ss +3.22 /
*     +1.54 / -0.11 ps, ff +0.83 / -0.56 / -1.94 ps; without the dummy +17.19
*     / +19.86 / +14.01 ps), about 1.6 ps a finger;
*   n_wire = dC_wire / C_finger = 3.9 fF / 2.86 fF = 1.4: dC_wire the
*     extracted wire the second cell adds (mo_p / mo_n 44.31 / 46.76 fF against
*     lo_p / lo_n 40.38 / 42.81 fF with a 10-finger dummy drawn, its gate
*     riser and poly included; 35.10 / 37.02 fF without a dummy), C_finger a
*     dummy finger's Cgg in the kit model at tt (Vgs 1.5 V, Vds 0; 2.81 fF at
*     1.2 V);
*   ndum = 10 + 1.4 -> 11 (extracted with it: lo_p / lo_n 40.74 / 43.18 fF).
* Measured with it: MSB minus LSB +0.49 ps at tt, 0 errors, eye 71.5 mV /
* 0.42 UI (bench lane, signoff sim --corner tt_1v80_25C, txout extracted;
* +16.28 ps and 70.9 mV / 0.40 UI before).
* The dummies carry no DC current (gate oxide only; drain = source = bulk =
* vss) and need no via sizing. The post muxes have the same 2 : 1 imbalance at
* a third of the size (post MSB 8 x 3 um a side, post LSB 4 x 3 um): post MSB
* minus post LSB +5.93 / +7.16 / +4.76 ps at tt / ss / ff in the same bench
* (a third of the main pair's); it is not balanced here.
*
* Wire loads: none in this schematic (LVS refuses ideal elements). The
* extraction of the drawn stage (capacitance only: wires, the termination poly
* over substrate, the devices' own diffusion and overlaps) replaces the earlier
* wire-load estimates wherever a bench simulates txout under signoff; a run on
* this schematic (signoff sim --schematic, or outside signoff without
* --extracted) has no wire load inside txout.
* The pad's own 200 fF and the channel are outside (bench or lane).
*
* Benches: levels and taps of signoff/lane.toml (benches/txout_bench.py), and
* rlm of signoff/txout.toml (benches/txout_rlm.sp, fixed windows). RLM at the
* pad, post tap off, tt_1v80_25C, this schematic without wire loads and
* before the dummy gate loads: 0.9799 (bench levels, signoff sim --schematic)
* and 0.9785 (bench rlm, signoff sim --schematic); with them, extracted
* (signoff run signoff/txout.toml): 0.9783 / 0.9751 / 0.9807 at tt / ss / ff.
* The main muxes' load balance: benches/blocks/muxbal_tb.sp (above) and the
* `# MSB / LSB skew` line of bench lane.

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

* dummy gate load of the main LSB mux: one LVT device on each of lo_p and lo_n,
* drain, source and bulk on vss, so that the main LSB mux drives a load equal to
* one DAC cell's switch gates (sizing in the header)
.param wdum = 3
.param ldum = 0.15
.param ndum = 11
xdum_n vss lo_p vss vss sky130_fd_pr__nfet_01v8_lvt w={wdum} l={ldum} m={ndum} mult={ndum} ad={0.29*wdum} as={0.29*wdum} pd={2*(wdum+0.29)} ps={2*(wdum+0.29)}
xdum_p vss lo_n vss vss sky130_fd_pr__nfet_01v8_lvt w={wdum} l={ldum} m={ndum} mult={ndum} ad={0.29*wdum} as={0.29*wdum} pd={2*(wdum+0.29)} ps={2*(wdum+0.29)}

* post-cursor cell
xpost pm_p pm_n pl_p pl_n padp padn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ vbn vbc vss postcell

* terminations
xterm padp padn vdd term

.ends txout
