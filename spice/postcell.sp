* postcell: post-cursor cell, MSB and LSB sub-cells on a split thermometer-coded tail
*
* What it does: adds a 0..4 mA post-cursor tap to the pads in 15 steps of
* 266.7 uA. The post muxes feed it the previous symbol with its wires swapped, so
* the tap subtracts the previous symbol (de-emphasis). The tap current is split
* between an MSB sub-cell (2/3) and an LSB sub-cell (1/3), the same 2:1 weights as
* the main cells, so the tap is a scaled copy of the previous PAM4 level.
*
* Topology: two LVT switch pairs, each on a tail node of its own (csm, csl). The
* tail is 15 unit legs (the icell leg: cascode over tail device, biased by the
* same vbn and vbc, with an NMOS enable switch between them gated by t_i); every
* leg is split into an MSB part (2/3 of each of its devices) under csm and an LSB
* part (1/3) under csl, both on the same t_i. So the 2:1 split is set by device
* counts in every leg and holds while either pair switches (with one shared tail
* node it moved, notes/out-postcell.md).
*
*     outn        outp        outn        outp
*      |           |           |           |
* mp -|xmn   xmp|- mn    lp -|xln   xlp|- ln     MSB pair 8 x 3 um, LSB pair 4 x 3 um
*      '-----+-----'           '-----+-----'
*           csm                     csl
*  vbc -|xcm_i (4 x 4 um)   vbc -|xcl_i (2 x 4 um)      cascode / 0.15 um
*  t_i -|xem_i (2 x 4 um)   t_i -|xel_i (1 x 4 um)      enable switch / 0.15 um
*  vbn -|xtm_i (6 x 4 um)   vbn -|xtl_i (3 x 4 um)      tail / 0.5 um
*          vss                     vss                  (i = 0..14)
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
*   unit leg: exactly the icell leg (tail 9 x 4 um / 0.5 um, cascode 6 x 4 um /
*     0.15 um, 266.7 uA at vbn, vbc), split 6 + 3 and 4 + 2; code c gives
*     I = c x 266.7 uA, 4.0 mA at code 15, which is 1/3 of the 12 mA main.
*   de-emphasis of a -3 -> +3 step at code c: (12 + 4c/15) / (12 - 4c/15), i.e.
*     0 dB at code 0 to 20 log10(16/8) = 6.0 dB at code 15; a step is
*     20 log10(12.27 / 11.73) = 0.39 dB at code 1, rising to 0.43 dB at code 15.
*   enable switch: 3 fingers of 4 um / 0.15 um a leg (2 MSB + 1 LSB, W/L = 80),
*     Vgs = vdd - 0.27 V = 1.53 V; Ron = 1 / (k' W/L (Vgs - Vth)) = 1 / (250u x 80
*     x 0.93) = 54 ohm -> 14 mV at 266.7 uA taken from the tail's Vds (0.27 V ->
*     0.26 V at tt, Vdsat 0.15 V); the cascode keeps the leg current within 1 % of
*     an icell leg (postcell_tb).
*   switch pairs: the MSB pair (2/3 x 36 um) carries 2.67 mA at code 15, the
*     icell current density, so the same CML swing switches it; the LSB pair
*     likewise at 1.33 mA. Input capacitance 2/3 and 1/3 of an icell input.
*
* Measured (postcell_tb, schematic; tt / ss / ff):
*   code 15: 3.91 / 3.87 / 3.97 mA; mean step 260.9 / 258.2 / 264.5 uA;
*   largest step error 0.008 / 0.019 / 0.005 LSB; 15 of 15 steps rise at every
*   corner; MSB share at code 15 0.666 / 0.665 / 0.667 (2/3 by design).
*   Only the MSB sub-cell switching (unit xq, code 15, 4 GBd): LSB share of the
*   tail, mean over the switching 0.337 / 0.336 / 0.337, settled 0.332 / 0.331 /
*   0.333; the LSB current's peak-to-peak ripple 3.1 / 2.2 / 3.8 % (with one
*   shared tail node the mean share was 0.375 at tt and 0.367 at ss).
*   De-emphasis with the whole stage (txout_tb): DE(15) - DE(0) = 5.63 / 5.66 /
*   5.66 dB; mean steps 0.357 / 0.362 / 0.357 dB a code over codes 0..4, 0.368 /
*   0.376 / 0.371 over 4..8, 0.390 / 0.386 / 0.393 over 8..15 (DE(0) reads
*   0.84 / 0.81 / 0.80 dB: the handover dip lowers the settled level).
*
* Bench: benches/blocks/postcell_tb.sp (tap current at every code 0..15, its
* steps and monotonicity, the MSB:LSB split in DC and while the MSB sub-cell
* switches).

.subckt postcell mp mn lp ln outp outn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vbn vbc vss
* unit leg (the icell's): tail mt fingers, cascode mc fingers
.param lt = 0.5
.param wt = 4
.param mt = 9
.param lc = 0.15
.param wc = 4
.param mc = 6
* leg enable switch, me fingers a leg
.param le = 0.15
.param we = 4
.param me = 3
* each leg is split into an MSB part (2/3) and an LSB part (1/3), every device
* of the leg in the same ratio, so the two sub-cells have tails of their own
.param mtm = {mt*2/3}
.param mtl = {mt/3}
.param mcm = {mc*2/3}
.param mcl = {mc/3}
.param mem = {me*2/3}
.param mel = {me/3}
* switch pairs: icell pair is nsw fingers of wsw; MSB 2/3, LSB 1/3
.param lsw = 0.15
.param wsw = 3
.param nsw = 12
.param nmsb = {nsw*2/3}
.param nlsb = {nsw/3}

* MSB sub-cell on its own tail node csm: mp high steers its share into outn
xmn outn mp csm vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l={lsw} m={nmsb} mult={nmsb} ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xmp outp mn csm vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l={lsw} m={nmsb} mult={nmsb} ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
* LSB sub-cell on its own tail node csl: lp high steers its share into outn
xln outn lp csl vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l={lsw} m={nlsb} mult={nlsb} ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xlp outp ln csl vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l={lsw} m={nlsb} mult={nlsb} ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
* leg 0: MSB part (cascode, switch on t0, tail) and LSB part
xcm0 csm vbc am0 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mcm} mult={mcm} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xem0 am0 t0 bm0 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={mem} mult={mem} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xtm0 bm0 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mtm} mult={mtm} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
xcl0 csl vbc al0 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mcl} mult={mcl} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xel0 al0 t0 bl0 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={mel} mult={mel} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xtl0 bl0 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mtl} mult={mtl} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
* leg 1: MSB part (cascode, switch on t1, tail) and LSB part
xcm1 csm vbc am1 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mcm} mult={mcm} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xem1 am1 t1 bm1 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={mem} mult={mem} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xtm1 bm1 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mtm} mult={mtm} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
xcl1 csl vbc al1 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mcl} mult={mcl} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xel1 al1 t1 bl1 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={mel} mult={mel} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xtl1 bl1 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mtl} mult={mtl} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
* leg 2: MSB part (cascode, switch on t2, tail) and LSB part
xcm2 csm vbc am2 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mcm} mult={mcm} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xem2 am2 t2 bm2 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={mem} mult={mem} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xtm2 bm2 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mtm} mult={mtm} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
xcl2 csl vbc al2 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mcl} mult={mcl} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xel2 al2 t2 bl2 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={mel} mult={mel} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xtl2 bl2 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mtl} mult={mtl} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
* leg 3: MSB part (cascode, switch on t3, tail) and LSB part
xcm3 csm vbc am3 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mcm} mult={mcm} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xem3 am3 t3 bm3 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={mem} mult={mem} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xtm3 bm3 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mtm} mult={mtm} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
xcl3 csl vbc al3 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mcl} mult={mcl} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xel3 al3 t3 bl3 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={mel} mult={mel} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xtl3 bl3 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mtl} mult={mtl} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
* leg 4: MSB part (cascode, switch on t4, tail) and LSB part
xcm4 csm vbc am4 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mcm} mult={mcm} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xem4 am4 t4 bm4 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={mem} mult={mem} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xtm4 bm4 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mtm} mult={mtm} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
xcl4 csl vbc al4 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mcl} mult={mcl} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xel4 al4 t4 bl4 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={mel} mult={mel} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xtl4 bl4 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mtl} mult={mtl} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
* leg 5: MSB part (cascode, switch on t5, tail) and LSB part
xcm5 csm vbc am5 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mcm} mult={mcm} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xem5 am5 t5 bm5 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={mem} mult={mem} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xtm5 bm5 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mtm} mult={mtm} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
xcl5 csl vbc al5 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mcl} mult={mcl} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xel5 al5 t5 bl5 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={mel} mult={mel} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xtl5 bl5 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mtl} mult={mtl} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
* leg 6: MSB part (cascode, switch on t6, tail) and LSB part
xcm6 csm vbc am6 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mcm} mult={mcm} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xem6 am6 t6 bm6 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={mem} mult={mem} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xtm6 bm6 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mtm} mult={mtm} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
xcl6 csl vbc al6 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mcl} mult={mcl} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xel6 al6 t6 bl6 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={mel} mult={mel} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xtl6 bl6 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mtl} mult={mtl} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
* leg 7: MSB part (cascode, switch on t7, tail) and LSB part
xcm7 csm vbc am7 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mcm} mult={mcm} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xem7 am7 t7 bm7 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={mem} mult={mem} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xtm7 bm7 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mtm} mult={mtm} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
xcl7 csl vbc al7 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mcl} mult={mcl} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xel7 al7 t7 bl7 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={mel} mult={mel} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xtl7 bl7 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mtl} mult={mtl} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
* leg 8: MSB part (cascode, switch on t8, tail) and LSB part
xcm8 csm vbc am8 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mcm} mult={mcm} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xem8 am8 t8 bm8 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={mem} mult={mem} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xtm8 bm8 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mtm} mult={mtm} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
xcl8 csl vbc al8 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mcl} mult={mcl} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xel8 al8 t8 bl8 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={mel} mult={mel} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xtl8 bl8 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mtl} mult={mtl} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
* leg 9: MSB part (cascode, switch on t9, tail) and LSB part
xcm9 csm vbc am9 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mcm} mult={mcm} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xem9 am9 t9 bm9 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={mem} mult={mem} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xtm9 bm9 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mtm} mult={mtm} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
xcl9 csl vbc al9 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mcl} mult={mcl} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xel9 al9 t9 bl9 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={mel} mult={mel} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xtl9 bl9 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mtl} mult={mtl} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
* leg 10: MSB part (cascode, switch on t10, tail) and LSB part
xcm10 csm vbc am10 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mcm} mult={mcm} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xem10 am10 t10 bm10 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={mem} mult={mem} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xtm10 bm10 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mtm} mult={mtm} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
xcl10 csl vbc al10 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mcl} mult={mcl} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xel10 al10 t10 bl10 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={mel} mult={mel} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xtl10 bl10 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mtl} mult={mtl} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
* leg 11: MSB part (cascode, switch on t11, tail) and LSB part
xcm11 csm vbc am11 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mcm} mult={mcm} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xem11 am11 t11 bm11 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={mem} mult={mem} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xtm11 bm11 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mtm} mult={mtm} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
xcl11 csl vbc al11 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mcl} mult={mcl} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xel11 al11 t11 bl11 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={mel} mult={mel} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xtl11 bl11 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mtl} mult={mtl} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
* leg 12: MSB part (cascode, switch on t12, tail) and LSB part
xcm12 csm vbc am12 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mcm} mult={mcm} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xem12 am12 t12 bm12 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={mem} mult={mem} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xtm12 bm12 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mtm} mult={mtm} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
xcl12 csl vbc al12 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mcl} mult={mcl} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xel12 al12 t12 bl12 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={mel} mult={mel} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xtl12 bl12 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mtl} mult={mtl} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
* leg 13: MSB part (cascode, switch on t13, tail) and LSB part
xcm13 csm vbc am13 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mcm} mult={mcm} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xem13 am13 t13 bm13 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={mem} mult={mem} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xtm13 bm13 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mtm} mult={mtm} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
xcl13 csl vbc al13 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mcl} mult={mcl} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xel13 al13 t13 bl13 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={mel} mult={mel} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xtl13 bl13 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mtl} mult={mtl} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
* leg 14: MSB part (cascode, switch on t14, tail) and LSB part
xcm14 csm vbc am14 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mcm} mult={mcm} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xem14 am14 t14 bm14 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={mem} mult={mem} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xtm14 bm14 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mtm} mult={mtm} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
xcl14 csl vbc al14 vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mcl} mult={mcl} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xel14 al14 t14 bl14 vss sky130_fd_pr__nfet_01v8 w={we} l={le} m={mel} mult={mel} ad={0.29*we} as={0.29*we} pd={2*(we+0.29)} ps={2*(we+0.29)}
xtl14 bl14 vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mtl} mult={mtl} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
.ends postcell
