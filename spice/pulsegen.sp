* pulsegen: 25 % pulse generator, p_k = phase k AND phase k+1 (mod 4)
*
* (header completed after sizing)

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
