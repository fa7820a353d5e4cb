* postcell: post-cursor cell, MSB and LSB sub-cells on one thermometer-coded tail
*
* What it does: adds a 0..4 mA post-cursor tap to the pads in 15 steps of
* 266.7 uA. The post muxes feed it the previous symbol with its wires swapped, so
* the tap subtracts the previous symbol (de-emphasis). The tap current is split
* between an MSB sub-cell (2/3) and an LSB sub-cell (1/3), the same 2:1 weights as
* the main cells, so the tap is a scaled copy of the previous PAM4 level.
*
* Topology: two LVT switch pairs on one shared tail node; the MSB pair is 2/3 of
* the icell switch width, the LSB pair 1/3, so with both "on" gates at vdd the
* tail current divides 2:1 between them. The tail is 15 unit legs (the icell leg:
* cascode over tail device, biased by the same vbn and vbc), each with an NMOS
* series switch between tail device and cascode, gated by t_i.
*
*     outn        outp        outn        outp
*      |           |           |           |
* mp -|xmn   xmp|- mn    lp -|xln   xlp|- ln     MSB pair 8 x 3 um, LSB pair 4 x 3 um
*      '-----+-----'           '-----+-----'
*            '------------ cs -------'
*      vbc -|xc_i      (i = 0..14: cascode, 3 x 4 um / 0.15 um)
*      t_i -|xe_i      (series switch, 2 x 4 um / 0.15 um)
*      vbn -|xt_i      (tail, 6 x 4 um / 0.5 um)
*            vss
*
* Ports
*   mp, mn      in     CML from the post MSB mux (previous MSB drive, inverted)
*   lp, ln      in     CML from the post LSB mux (previous LSB drive, inverted)
*   outp, outn  out    current into the pads (1.3 V .. vdd), 0..4 mA in total
*   t0..t14     in     thermometer code, CMOS 0 / vdd (t_i = 1 for i < code)
*   vbn, vbc    in     unit-leg biases from bias (the icell's)
*   vss         ground 0 V
*   mp high steers the MSB share into outn (as icell's inp), raising padp - padn.
*
* Sizing
*   unit leg: exactly the icell leg (266.7 uA at vbn, vbc); code c gives
*     I = c x 266.7 uA, 4.0 mA at code 15, which is 1/3 of the 12 mA main.
*   de-emphasis of a -3 -> +3 step at code c: (12 + 4c/15) / (12 - 4c/15), i.e.
*     0 dB at code 0 to 20 log10(16/8) = 6.0 dB at code 15, each step 0.36..0.5 dB.
*   series switch: Vgs = vdd - 0.33 V = 1.47 V; Ron = 1 / (k' W/L (Vgs - Vth))
*     = 1 / (250u x 53 x 0.9) = 84 ohm -> 22 mV at 266.7 uA taken from the tail's
*     Vds (0.33 V -> 0.31 V, Vdsat 0.19 V); the cascode keeps the leg current
*     within 0.3 % of an icell leg (postcell_tb).
*   switch pairs: the MSB pair (2/3 x 36 um) carries 2.67 mA at code 15, the
*     icell current density, so the same CML swing switches it; the LSB pair
*     likewise at 1.33 mA. Input capacitance 2/3 and 1/3 of an icell input.
*
* Measured (postcell_tb, schematic; tt / ss / ff):
*   code 15: 3.90 / 3.85 / 3.95 mA; mean step 259.8 / 256.8 / 263.5 uA;
*   largest step error 0.007 / 0.020 / 0.005 LSB; 15 of 15 steps rise at every
*   corner; MSB share at code 15 0.666 / 0.665 / 0.667 (2/3 by design).
*   De-emphasis with the whole stage (txout_tb): DE(15) - DE(0) = 5.77 / 5.72 /
*   5.79 dB, about 0.37..0.39 dB a code.
*
* Bench: benches/blocks/postcell_tb.sp (tap current at every code 0..15, its
* steps and monotonicity, the MSB:LSB split).

.subckt postcell mp mn lp ln outp outn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vbn vbc vss
* unit leg (the icell's)
.param lt = 0.5
.param wt = 4
.param mt = 6
.param lc = 0.15
.param wc = 4
.param mc = 3
* leg enable switch
.param le = 0.15
.param we = 4
.param me = 2
* switch pairs: icell pair is nsw fingers of wsw; MSB 2/3, LSB 1/3
.param lsw = 0.15
.param wsw = 3
.param nsw = 12
.param nmsb = {nsw*2/3}
.param nlsb = {nsw/3}

* MSB sub-cell: mp high steers its share into outn
xmn outn mp cs vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l={lsw} m={nmsb} mult={nmsb} ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xmp outp mn cs vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l={lsw} m={nmsb} mult={nmsb} ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
* LSB sub-cell: lp high steers its share into outn
xln outn lp cs vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l={lsw} m={nlsb} mult={nlsb} ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xlp outp ln cs vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l={lsw} m={nlsb} mult={nlsb} ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}

* leg 0: cascode, series switch on t0, tail
xc0 cs vbc a0 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mc} mult={mc} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xe0 a0 t0 b0 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={me} mult={me} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xt0 b0 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mt} mult={mt} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
* leg 1: cascode, series switch on t1, tail
xc1 cs vbc a1 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mc} mult={mc} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xe1 a1 t1 b1 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={me} mult={me} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xt1 b1 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mt} mult={mt} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
* leg 2: cascode, series switch on t2, tail
xc2 cs vbc a2 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mc} mult={mc} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xe2 a2 t2 b2 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={me} mult={me} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xt2 b2 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mt} mult={mt} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
* leg 3: cascode, series switch on t3, tail
xc3 cs vbc a3 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mc} mult={mc} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xe3 a3 t3 b3 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={me} mult={me} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xt3 b3 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mt} mult={mt} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
* leg 4: cascode, series switch on t4, tail
xc4 cs vbc a4 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mc} mult={mc} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xe4 a4 t4 b4 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={me} mult={me} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xt4 b4 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mt} mult={mt} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
* leg 5: cascode, series switch on t5, tail
xc5 cs vbc a5 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mc} mult={mc} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xe5 a5 t5 b5 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={me} mult={me} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xt5 b5 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mt} mult={mt} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
* leg 6: cascode, series switch on t6, tail
xc6 cs vbc a6 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mc} mult={mc} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xe6 a6 t6 b6 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={me} mult={me} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xt6 b6 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mt} mult={mt} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
* leg 7: cascode, series switch on t7, tail
xc7 cs vbc a7 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mc} mult={mc} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xe7 a7 t7 b7 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={me} mult={me} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xt7 b7 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mt} mult={mt} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
* leg 8: cascode, series switch on t8, tail
xc8 cs vbc a8 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mc} mult={mc} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xe8 a8 t8 b8 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={me} mult={me} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xt8 b8 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mt} mult={mt} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
* leg 9: cascode, series switch on t9, tail
xc9 cs vbc a9 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mc} mult={mc} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xe9 a9 t9 b9 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={me} mult={me} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xt9 b9 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mt} mult={mt} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
* leg 10: cascode, series switch on t10, tail
xc10 cs vbc a10 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mc} mult={mc} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xe10 a10 t10 b10 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={me} mult={me} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xt10 b10 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mt} mult={mt} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
* leg 11: cascode, series switch on t11, tail
xc11 cs vbc a11 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mc} mult={mc} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xe11 a11 t11 b11 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={me} mult={me} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xt11 b11 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mt} mult={mt} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
* leg 12: cascode, series switch on t12, tail
xc12 cs vbc a12 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mc} mult={mc} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xe12 a12 t12 b12 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={me} mult={me} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xt12 b12 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mt} mult={mt} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
* leg 13: cascode, series switch on t13, tail
xc13 cs vbc a13 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mc} mult={mc} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xe13 a13 t13 b13 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={me} mult={me} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xt13 b13 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mt} mult={mt} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
* leg 14: cascode, series switch on t14, tail
xc14 cs vbc a14 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mc} mult={mc} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xe14 a14 t14 b14 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={me} mult={me} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xt14 b14 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mt} mult={mt} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
.ends postcell
