* ckbuf: non-inverting CMOS clock buffer for one bench clock
*
* What it does: restores one bench clock (1 GHz or 250 MHz phase, 250 MHz load
* clock, 125 MHz word clock) to rail-to-rail CMOS with fast, balanced edges. One
* design serves every clock; it is sized for the largest load it meets in the
* lane, a 250 MHz phase net: the phase pins of eight ser4 plus 30 fF of wire,
* about 156 fF (the ld net is about the same). The 1 GHz copies drive one dcc
* input (about 10 fF) and the word-clock copy the detector's clock pin.
*
* Topology: four tapered inverters, so the buffer does not invert.
*
*   in --|>o-- n1 --|>o-- n2 --|>o-- n3 --|>o-- out
*        x1         x2         x3         x4
*
* Ports
*   in   input   clock, 0..vdd, V  (a 50 ohm bench source or a clock net)
*   out  output  clock, 0..vdd, V  (design load 156 fF)
*   vdd  supply  1.8 V +/- 5 %
*   vss  ground  0 V
*
* Sizing (tt, L = 0.15 um; kit currents at vgs = vds = 1.8 V: nfet 0.48 mA/um,
* pfet 0.18 mA/um; gate charge of an inverter 1.26 fF per um of Wn + Wp)
*   output stage: a 20-80 % edge into C = 156 fF takes about C * 0.6 vdd / (0.8 Id):
*     Wn = 18 um -> 156f * 1.08 / (0.8 * 0.48m * 18) = 24 ps (target <= 50 ps);
*     measured 43 ps rise, 35 ps fall: the estimate leaves out the stage's own
*     drain capacitance and the finite edge at its gate
*   P/N ratio rp = wp/wn = 2.4 (set by simulation so that the rise and fall
*     delays of the chain match at tt; the kit ratio of currents is 2.6)
*   input stage: Wn + Wp = 0.7 + 1.9 = 2.6 um -> Cin = 2.6 * 1.26 fF = 3.3 fF
*   taper: nfet widths 0.7, 2, 6, 18 um = 1 : 2.9 : 8.6 : 26 (multipliers m2, m3,
*     m4 of the 1 / 2.4 um unit finger); (156 fF / 3.3 fF)^(1/4) = 2.6 a stage;
*     stage gates 3.3, 8.6, 26, 77 fF, so the fan-outs are 2.6, 3.0, 3.0 and
*     2.0 into the 156 fF (the last one lower: the output edge matters most)
*   Was: m3 = 5, m4 = 14 for a 120 fF design load; into the 156 fF that the
*     phase nets carry, its output rise slowed to 51.6 ps (20-80 %) at tt and
*     61.0 ps at ss (notes/clk-ckbuf-load.md).
*   Multi-finger stages carry mult = m (the kit's mismatch scales as
*     1 / sqrt(l w mult); notes/clk-dcc-mismatch-mult.md).
*   Devices: 8.
*
* Measured (benches/blocks/ckbuf_tb.sp, tt_1v80_25C, schematic, 1 GHz, 50 % duty,
* 156 fF design load: 33 kit inverters and 30 fF of wire, 154.8 fF seen):
*   delay 194.0 ps rising, 192.9 ps falling (skew +1.0 ps); duty distortion
*   -0.10 %; output edges 20-80 % 43.5 ps rise, 34.8 ps fall; input 3.2 fF;
*   supply 743 uA at 1 GHz into that load.
*   Same bench, other corners: ss_1v71_85C delay 248.3 / 243.4 ps, duty
*   distortion -0.50 %, edges 51.1 / 45.6 ps, load seen 153.5 fF; ff_1v89_0C
*   delay 159.1 / 160.7 ps, duty distortion +0.16 %, edges 38.2 / 29.0 ps, load
*   seen 158.0 fF.
*
* Bench: benches/blocks/ckbuf_tb.sp (1 GHz, 50 ps edges through 50 ohm,
* 156 fF load of inverter gates and wire) measures edges, delays, duty
* distortion and input capacitance.

.subckt ckbuf in out vdd vss
.param lch = 0.15
.param wn1 = 0.7
.param wp1 = 1.9
.param wn = 1.0
.param rp = 2.4
.param wp = {wn*rp}
.param m2 = 2
.param m3 = 6
.param m4 = 18

* input stage, small for a low input capacitance
xn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w={wn1} l={lch} ad={0.29*wn1} as={0.29*wn1} pd={2*(wn1+0.29)} ps={2*(wn1+0.29)}
xp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w={wp1} l={lch} ad={0.29*wp1} as={0.29*wp1} pd={2*(wp1+0.29)} ps={2*(wp1+0.29)}

* second and third stages, tapered
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lch} m={m2} mult={m2} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lch} m={m2} mult={m2} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lch} m={m3} mult={m3} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lch} m={m3} mult={m3} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}

* output stage, sized for 120 fF
xn4 out n3 vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lch} m={m4} mult={m4} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp4 out n3 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lch} m={m4} mult={m4} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends ckbuf
