* txout: the output stage of the Adsteer lane, from the retimed streams to the pads
*
* The one level above the leaf blocks that is drawn, whole, in Magic
* (layout/txout.tcl, build/layout/txout.mag), and so a listed cell of
* signoff/lane.toml with its schematic given as this file and its children's
* (cmlmux4, icell, postcell, term); signoff/txout.toml judges its DRC, LVS and
* one row on it alone. It holds only instances. Under signoff the benches take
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
* pad, post tap off, tt_1v80_25C, this schematic without wire loads: 0.9799
* (bench levels, signoff sim --schematic) and 0.9785 (bench rlm, signoff sim
* --schematic).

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

.ends txout
