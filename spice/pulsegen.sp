* pulsegen: 25 % pulse generator, p_k = phase k AND phase k+1 (mod 4)
*
* What it does
*   From the four corrected 1 GHz quadrature phases makes four 250 ps pulses,
*   one per UI: p_k is high while phase k and phase k+1 (mod 4) are both high,
*   from (k+1) x 250 to (k+2) x 250 ps after phase 0 rises, plus the delay Dp. The
*   pulses switch the tails of the four cmlmux4 inputs (technique: "Design of a
*   DAC-based Cryo-CMOS 51.2 Gb/s PAM4 Wireline Transmitter", N. Fakkel, TU Delft,
*   2021, chapter 6: 25 % pulses select the inputs of a direct 4:1 CML multiplexer).
*
* Topology: four identical slices, a symmetric NAND2 then three inverters (AND)
*
*   ck_k   --+--[ symmetric  ]-- nq_k --|>o-- b_k --|>o-- c_k --|>o-- p_k
*   ck_k+1 --+--[ NAND2      ]          x1          x3          x9
*
*   symmetric NAND2: two parallel nfet stacks, ck_k on top in one and at the
*   bottom in the other (ck_k+1 likewise), two parallel pfets. Either input then
*   sees the same pull-down, so the rising edge of p_k (set by the later input,
*   phase k+1) has the same delay whichever slice it is, and every phase pin sees
*   the same load: each phase drives the first input of its own slice and the
*   second input of the slice before it.
*   p_k rises Dp after phase k+1 rises; it falls Df after phase k falls. With
*   50 % phases the width is 250 ps + Df - Dp.
*
* Ports
*   ck0 ck90 ck180 ck270  in  1.8 V CMOS, corrected 1 GHz phases (dcc outputs),
*                 phase k rises k x 250 ps after ck0; 8.1 fF each
*   p0 p1 p2 p3   out 1.8 V CMOS, 25 % pulses; design load 60 fF each (the input k
*                 tail switches of four cmlmux4, four nfet gates 4 / 0.15 um, and
*                 40 fF of wire)
*   vdd  supply 1.8 V;  vss ground
*
* Sizing (tt, L = 0.15 um; inverter unit finger 1 / 2.4 um, gate 1.26 fF per um
* of Wn + Wp)
*   NAND2: nfets 0.65 um (each input drives two: one top, one bottom), pfets
*     2 x 1.1 um; per input 3.5 um of gate, two slices a pin: 7 um -> 8.8 fF
*     estimated, 8.1 fF measured.
*   Buffer: multipliers 1, 3, 9 (3.4, 10.2, 30.6 um of gate), fan-out 3 a stage;
*     the output stage (Wn 9 um, Wp 21.6 um, 39 fF of gate) drives 60 fF, a 20-80 %
*     edge of about 60f * 1.08 / (0.8 * 0.48m * 9) = 19 ps plus its own drain,
*     measured 35 ps rise, 30 ps fall (the 30 ps input edges and the NAND's
*     stack slow the chain). Three inverters, not one, so that the NAND sees
*     a 3.4 um gate and the 60 fF is reached by a taper of 3.
*   P/N 2.4 as in ckbuf: rise and fall delays match, Dp - Df = 0.2 ps.
*   Devices: 4 slices x (6 NAND + 6 buffer) = 48.
*
* Measured (benches/blocks/pulsegen_tb.sp, tt_1v80_25C, 1 GHz phases with 50 ps
* (0-100 %) edges through 50 ohm, 60 fF a pulse):
*   width 249.8 ps on all four pulses (spread < 0.001 ps); Dp 181.7 ps (later
*   input rising to p_k rising), Df 181.5 ps (earlier input falling to p_k
*   falling); output edges 20-80 % 35.2 ps rise, 30.3 ps fall; input 8.1 fF (ck90);
*   load seen 60.2 fF (p3); supply 1.14 mA for the four slices at 1 GHz.
*   Same bench, other corners (run once for the record): ss_1v71_85C width
*   242.7 ps, Dp 237.1 ps, Df 229.9 ps, edges 43.3 / 39.7 ps; ff_1v89_0C width
*   253.2 ps, Dp 146.6 ps, Df 149.9 ps, edges 30.5 / 25.1 ps (width = 250 + Df - Dp).
*   The bench phases are ideal (exact 250 ps steps, 50 % duty); the width follows
*   any phase skew or duty error one for one, which this bench does not exercise.
*
* Bench: benches/blocks/pulsegen_tb.sp (width, delays Dp and Df, edges, input
*   and load capacitance, supply current).

.subckt pulsegen ck0 ck90 ck180 ck270 p0 p1 p2 p3 vdd vss
.param lch = 0.15
* symmetric NAND: each input drives one top and one bottom nfet of two stacks
.param wnn = 0.65
.param wpn = 1.1
* buffer: three inverters of unit finger wn / wp, multipliers m2, m3, m4
.param wn = 1
.param rp = 2.4
.param wp = {wn*rp}
.param m2 = 1
.param m3 = 3
.param m4 = 9


* p0 = ck0 AND ck90: symmetric NAND (stack 1: ck0 on top, stack 2: ck90 on top)
xna0 nq0 ck0 s1_0 vss sky130_fd_pr__nfet_01v8 w={wnn} l={lch} ad={0.29*wnn} as={0.29*wnn} pd={2*(wnn+0.29)} ps={2*(wnn+0.29)}
xnb0 s1_0 ck90 vss vss sky130_fd_pr__nfet_01v8 w={wnn} l={lch} ad={0.29*wnn} as={0.29*wnn} pd={2*(wnn+0.29)} ps={2*(wnn+0.29)}
xnc0 nq0 ck90 s2_0 vss sky130_fd_pr__nfet_01v8 w={wnn} l={lch} ad={0.29*wnn} as={0.29*wnn} pd={2*(wnn+0.29)} ps={2*(wnn+0.29)}
xnd0 s2_0 ck0 vss vss sky130_fd_pr__nfet_01v8 w={wnn} l={lch} ad={0.29*wnn} as={0.29*wnn} pd={2*(wnn+0.29)} ps={2*(wnn+0.29)}
xpa0 nq0 ck0 vdd vdd sky130_fd_pr__pfet_01v8 w={wpn} l={lch} m=2 ad={0.29*wpn} as={0.29*wpn} pd={2*(wpn+0.29)} ps={2*(wpn+0.29)}
xpb0 nq0 ck90 vdd vdd sky130_fd_pr__pfet_01v8 w={wpn} l={lch} m=2 ad={0.29*wpn} as={0.29*wpn} pd={2*(wpn+0.29)} ps={2*(wpn+0.29)}
* p0 buffer: three inverters
xn2_0 b0 nq0 vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lch} m={m2} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp2_0 b0 nq0 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lch} m={m2} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn3_0 c0 b0 vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lch} m={m3} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp3_0 c0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lch} m={m3} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn4_0 p0 c0 vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lch} m={m4} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp4_0 p0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lch} m={m4} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}

* p1 = ck90 AND ck180: symmetric NAND (stack 1: ck90 on top, stack 2: ck180 on top)
xna1 nq1 ck90 s1_1 vss sky130_fd_pr__nfet_01v8 w={wnn} l={lch} ad={0.29*wnn} as={0.29*wnn} pd={2*(wnn+0.29)} ps={2*(wnn+0.29)}
xnb1 s1_1 ck180 vss vss sky130_fd_pr__nfet_01v8 w={wnn} l={lch} ad={0.29*wnn} as={0.29*wnn} pd={2*(wnn+0.29)} ps={2*(wnn+0.29)}
xnc1 nq1 ck180 s2_1 vss sky130_fd_pr__nfet_01v8 w={wnn} l={lch} ad={0.29*wnn} as={0.29*wnn} pd={2*(wnn+0.29)} ps={2*(wnn+0.29)}
xnd1 s2_1 ck90 vss vss sky130_fd_pr__nfet_01v8 w={wnn} l={lch} ad={0.29*wnn} as={0.29*wnn} pd={2*(wnn+0.29)} ps={2*(wnn+0.29)}
xpa1 nq1 ck90 vdd vdd sky130_fd_pr__pfet_01v8 w={wpn} l={lch} m=2 ad={0.29*wpn} as={0.29*wpn} pd={2*(wpn+0.29)} ps={2*(wpn+0.29)}
xpb1 nq1 ck180 vdd vdd sky130_fd_pr__pfet_01v8 w={wpn} l={lch} m=2 ad={0.29*wpn} as={0.29*wpn} pd={2*(wpn+0.29)} ps={2*(wpn+0.29)}
* p1 buffer: three inverters
xn2_1 b1 nq1 vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lch} m={m2} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp2_1 b1 nq1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lch} m={m2} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn3_1 c1 b1 vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lch} m={m3} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp3_1 c1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lch} m={m3} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn4_1 p1 c1 vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lch} m={m4} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp4_1 p1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lch} m={m4} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}

* p2 = ck180 AND ck270: symmetric NAND (stack 1: ck180 on top, stack 2: ck270 on top)
xna2 nq2 ck180 s1_2 vss sky130_fd_pr__nfet_01v8 w={wnn} l={lch} ad={0.29*wnn} as={0.29*wnn} pd={2*(wnn+0.29)} ps={2*(wnn+0.29)}
xnb2 s1_2 ck270 vss vss sky130_fd_pr__nfet_01v8 w={wnn} l={lch} ad={0.29*wnn} as={0.29*wnn} pd={2*(wnn+0.29)} ps={2*(wnn+0.29)}
xnc2 nq2 ck270 s2_2 vss sky130_fd_pr__nfet_01v8 w={wnn} l={lch} ad={0.29*wnn} as={0.29*wnn} pd={2*(wnn+0.29)} ps={2*(wnn+0.29)}
xnd2 s2_2 ck180 vss vss sky130_fd_pr__nfet_01v8 w={wnn} l={lch} ad={0.29*wnn} as={0.29*wnn} pd={2*(wnn+0.29)} ps={2*(wnn+0.29)}
xpa2 nq2 ck180 vdd vdd sky130_fd_pr__pfet_01v8 w={wpn} l={lch} m=2 ad={0.29*wpn} as={0.29*wpn} pd={2*(wpn+0.29)} ps={2*(wpn+0.29)}
xpb2 nq2 ck270 vdd vdd sky130_fd_pr__pfet_01v8 w={wpn} l={lch} m=2 ad={0.29*wpn} as={0.29*wpn} pd={2*(wpn+0.29)} ps={2*(wpn+0.29)}
* p2 buffer: three inverters
xn2_2 b2 nq2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lch} m={m2} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp2_2 b2 nq2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lch} m={m2} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn3_2 c2 b2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lch} m={m3} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp3_2 c2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lch} m={m3} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn4_2 p2 c2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lch} m={m4} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp4_2 p2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lch} m={m4} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}

* p3 = ck270 AND ck0: symmetric NAND (stack 1: ck270 on top, stack 2: ck0 on top)
xna3 nq3 ck270 s1_3 vss sky130_fd_pr__nfet_01v8 w={wnn} l={lch} ad={0.29*wnn} as={0.29*wnn} pd={2*(wnn+0.29)} ps={2*(wnn+0.29)}
xnb3 s1_3 ck0 vss vss sky130_fd_pr__nfet_01v8 w={wnn} l={lch} ad={0.29*wnn} as={0.29*wnn} pd={2*(wnn+0.29)} ps={2*(wnn+0.29)}
xnc3 nq3 ck0 s2_3 vss sky130_fd_pr__nfet_01v8 w={wnn} l={lch} ad={0.29*wnn} as={0.29*wnn} pd={2*(wnn+0.29)} ps={2*(wnn+0.29)}
xnd3 s2_3 ck270 vss vss sky130_fd_pr__nfet_01v8 w={wnn} l={lch} ad={0.29*wnn} as={0.29*wnn} pd={2*(wnn+0.29)} ps={2*(wnn+0.29)}
xpa3 nq3 ck270 vdd vdd sky130_fd_pr__pfet_01v8 w={wpn} l={lch} m=2 ad={0.29*wpn} as={0.29*wpn} pd={2*(wpn+0.29)} ps={2*(wpn+0.29)}
xpb3 nq3 ck0 vdd vdd sky130_fd_pr__pfet_01v8 w={wpn} l={lch} m=2 ad={0.29*wpn} as={0.29*wpn} pd={2*(wpn+0.29)} ps={2*(wpn+0.29)}
* p3 buffer: three inverters
xn2_3 b3 nq3 vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lch} m={m2} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp2_3 b3 nq3 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lch} m={m2} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn3_3 c3 b3 vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lch} m={m3} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp3_3 c3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lch} m={m3} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn4_3 p3 c3 vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lch} m={m4} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp4_3 p3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lch} m={m4} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pulsegen
