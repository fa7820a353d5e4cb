* ckbuf: non-inverting CMOS clock buffer for one bench clock
*
* What it does: restores one bench clock (1 GHz or 250 MHz phase, 250 MHz load
* clock, 125 MHz word clock) to rail-to-rail CMOS with fast, balanced edges. One
* design serves every clock; it is sized for the largest load, the ld net (32
* flop clock pins of eight ser4 plus wire, 120 fF).
*
* Topology: four tapered inverters, so the buffer does not invert.
*
*   in --|>o-- n1 --|>o-- n2 --|>o-- n3 --|>o-- out
*        x1         x2         x3         x4
*
* Ports
*   in   input   clock, 0..vdd, V  (a 50 ohm bench source or a clock net)
*   out  output  clock, 0..vdd, V  (design load 120 fF)
*   vdd  supply  1.8 V +/- 5 %
*   vss  ground  0 V
*
* Sizing (tt, L = 0.15 um; kit currents at vgs = vds = 1.8 V: nfet 0.48 mA/um,
* pfet 0.18 mA/um; gate charge of an inverter 1.26 fF per um of Wn + Wp)
*   output stage: a 20-80 % edge into C = 120 fF takes about C * 0.6 vdd / (0.8 Id):
*     Wn = 14 um -> 120f * 1.08 / (0.8 * 0.48m * 14) = 24 ps (target <= 50 ps);
*     measured 42 ps rise, 34 ps fall: the estimate leaves out the stage's own
*     drain capacitance and the finite edge at its gate
*   P/N ratio rp = wp/wn = 2.4 (set by simulation so that the rise and fall
*     delays of the chain match; the kit ratio of currents is 2.6)
*   input stage: Wn + Wp = 0.7 + 1.9 = 2.6 um -> Cin = 2.6 * 1.26 fF = 3.3 fF
*   taper: nfet widths 0.7, 2, 5, 14 um = 1 : 2.9 : 7.1 : 20 (multipliers m2, m3,
*     m4 of the 1 / 2.4 um unit finger); fan-out per stage about 2.5, as
*     (120 fF / 3.3 fF)^(1/4) = 2.5; the output stage's gate is 60 fF, so it
*     drives 2 x its own input
*   Devices: 8.
*
* Measured (benches/blocks/ckbuf_tb.sp, tt_1v80_25C, 1 GHz, 50 % duty, 120 fF):
*   delay 183.8 ps rising, 184.0 ps falling (skew -0.1 ps); duty distortion
*   +0.01 %; output edges 20-80 % 41.9 ps rise, 33.9 ps fall; input 3.2 fF; load
*   seen 119.4 fF; supply 570 uA at 1 GHz.
*   Same bench, other corners (run once for the record): ss_1v71_85C delay
*   235.9 / 231.9 ps, duty distortion -0.40 %, edges 49.6 / 44.6 ps;
*   ff_1v89_0C delay 150.3 / 153.2 ps, duty distortion +0.28 %, edges 36.9 / 28.1 ps.
*
* Bench: benches/blocks/ckbuf_tb.sp (1 GHz, 50 ps edges through 50 ohm,
* 120 fF load of inverter gates and wire) measures edges, delays, duty
* distortion and input capacitance.

.subckt ckbuf in out vdd vss
.param lch = 0.15
.param wn1 = 0.7
.param wp1 = 1.9
.param wn = 1.0
.param rp = 2.4
.param wp = {wn*rp}
.param m2 = 2
.param m3 = 5
.param m4 = 14

* input stage, small for a low input capacitance
xn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w={wn1} l={lch} ad={0.29*wn1} as={0.29*wn1} pd={2*(wn1+0.29)} ps={2*(wn1+0.29)}
xp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w={wp1} l={lch} ad={0.29*wp1} as={0.29*wp1} pd={2*(wp1+0.29)} ps={2*(wp1+0.29)}

* second and third stages, tapered
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lch} m={m2} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lch} m={m2} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lch} m={m3} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lch} m={m3} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}

* output stage, sized for 120 fF
xn4 out n3 vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lch} m={m4} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp4 out n3 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lch} m={m4} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends ckbuf
