* dcc7: duty-cycle corrector for one 1 GHz phase, 7-bit trim (the lane's dcc with
* two finer LSB legs), falling edge only; a block alone, not in the lane
*
* What it does
*   The lane's dcc (spice/dcc.sp) with two more bank legs below its LSB: f0 a
*   quarter and f1 a half of the dcc's unit capacitor. The 7-bit code
*     code7 = 4 x code5 + 2 f1 + f0,   code5 = 16 t4 + 8 t3 + 4 t2 + 2 t1 + t0
*   spans the dcc's range (code7 = 4 x code5 gives the dcc's duty at code5) in
*   steps of about a quarter of a dcc code: at most 0.215 % of the period a step
*   at tt (a falling-edge step of 2.15 ps at 1 ns, a handover step, half of it,
*   of 1.08 ps), against the dcc's 0.41 .. 0.61 %, but NOT monotonic at low codes
*   at any corner (Measured). A higher code delays the falling edge (but for
*   those carries); the rising edge does not move with the code.
*   Code 64 is the dcc's code 16 (no-correction code). Everything but the two
*   fine legs is device for device the dcc (same parameters, same cards): the
*   rising path is the dcc's, and over codes 0 .. 127 its delay moves as the
*   dcc's over codes 0 .. 31 (Measured, below).
*
* Topology: the dcc's (spice/dcc.sp header: current-starved inverter with fixed
* mirrored pull-down and pull-up currents from dccbias, a binary MIM bank on node
* x, joined to the ramp node a only while a rises, three restoring inverters),
* with two more legs on x:
*
*     x --+-- xsq 0.42/0.15 (gate f0) -- cq -- MIM 1.0 x 1.0 um  -- vss   (1/4 unit)
*         +-- xsh 0.42/0.15 (gate f1) -- ch -- MIM 1.55 x 1.55 um -- vss  (1/2 unit)
*         +-- xs0 .. xs4 (gates t0..t4): 2^k x [0.42/0.15 switch, MIM 2.6 x 2.6 um]
*
* Ports
*   in      in   1.8 V CMOS, 1 GHz phase from a ckbuf (~40 ps edges); 17.4 fF (tt)
*   out     out  1.8 V CMOS, corrected phase, same polarity as in; design load 40 fF
*   f0      in   1.8 V CMOS, static trim, code7 bit 0 (quarter unit): the gate of
*                one 0.42 / 0.15 um nfet switch
*   f1      in   1.8 V CMOS, static trim, code7 bit 1 (half unit): one 0.42 / 0.15
*                um gate
*   t0..t4  in   1.8 V CMOS, static trim, code7 bits 2 .. 6 (the dcc's t0..t4, t4
*                the MSB); t_k drives 2^k bank switches (0.42 / 0.15 um each)
*   vbn     in   analog, pull-down mirror gate from dccbias, about 0.96 V at tt
*   vbp     in   analog, pull-up mirror gate from dccbias, about 0.48 V at tt
*   vdd     supply 1.8 V;  vss ground
*
* Sizing of the fine legs (every other size, and why, in the dcc's header)
*   Kit MIM model (cap_mim_m3_1, nominal cap corner): C = 2 fF/um^2 x (w + 0.15)^2
*   for a w x w square, so the dcc unit (2.6 um) is 2 x 2.75^2 = 15.1 fF.
*   A leg's charge at the threshold crossing is not its MIM alone: its switch
*   adds the channel (gate at vdd) and the cap-side junction, and the leg charges
*   through the switch's on-resistance while a ramps. The fine MIMs are set from
*   the measured steps, not from the area ratio:
*   - f1: 1.55 um, 2 x 1.70^2 = 5.78 fF (0.38 of the unit's MIM); measured 0.48 ..
*     0.60 of a unit step (ff .. ss; 0.51 at tt). The area ratio, 1.795 um (7.56
*     fF, half the unit's MIM), gave 0.62 of a unit at tt (exploration deck below).
*   - f0: 1.0 um, the kit's smallest MIM side (capm.1: 1.0 um), 2 x 1.15^2 =
*     2.65 fF (0.175 of the unit's MIM); measured 0.26 .. 0.36 of a unit step
*     (ff .. ss; 0.28 at tt). The area ratio, 1.225 um, gave 0.37 at tt. A smaller
*     quarter is not to be had from a MIM square.
*   Switches of the fine legs: the unit's own, 0.42 / 0.15 um, the smallest the
*     kit's rules let a core nfet be (width 0.42 um, length 0.15 um), so a fine
*     leg's switch is not scaled with its capacitor (a surprising choice):
*     the quarter leg's RC is about a quarter of the unit leg's, the half's a half.
*     Why not an RC kept as the unit's: a longer switch (0.42 / 0.6 um for f0,
*     0.42 / 0.3 um for f1, the same MIMs of the area ratio) raised f0 from 0.37 to
*     0.44 of a unit at tt (its channel, gate at vdd, adds about Cox x W x L =
*     2 fF to a 3.8 fF leg), and a series stack of unit switches has the same
*     gate area; the fraction then cannot reach a quarter with any MIM. A unit
*     switch of four 0.42 um fingers, with the half leg taking two and the
*     quarter one (RC equal by construction), changes every unit leg of the dcc
*     (not this variant: at ss it moved code 64 from 49.4 to 57.3 % and gave the
*     fine legs 0.21 / 0.43 of a unit step; exploration deck below).
*   Cost of the faster fine legs: the unit legs charge less completely through
*     their switches when the switch is weaker (ss: higher threshold, 1.71 V
*     gate), the fine legs more nearly fully, so the fine legs' share of a unit
*     step grows from ff to ss: f0 + f1 = 0.74 (ff), 0.79 (tt), 0.96 (ss) of a
*     unit step, and the step into each multiple of 4 (f0, f1 off, a carry into
*     t0..t4) shrinks to 0.02 % at ss at code 64, and turns negative at low
*     codes, where the bank is small and a ramps fast (Measured). The ratios
*     hold at 0.26 / 0.48 of a unit step at ff, code 64, the nearest to a quarter
*     and a half.
*   Junctions: each fine switch carries the unit switch's ad/as/pd/ps; its x-side
*     drain (0.12 um^2) loads node x whatever the code (the falling delay at
*     code 0 moves by 0.6 ps at tt: 179.0 against the dcc's 178.4 ps).
*   Mismatch: the kit's MIM mismatch goes as 0.47 % / sqrt(area / um^2): 0.41 %
*     for the quarter leg (1.15 x 1.15 um drawn-plus-bias area); the quarter
*     leg's step spread -4 .. +3 % over five seeds (below), so its switch and
*     the ramp, not its MIM, set most of its mismatch.
*   Devices: 26 MOSFET cards (the dcc's 24, two fine switches), 7 MIM capacitor
*     cards (the dcc's 31 units, a quarter and a half).
*
* Measured (benches/blocks/dcc7_tb.sp, schematic, 1 GHz, input through a ckbuf,
* 40 fF load, three dcc7 (45 / 50 / 55 % in) on one dccbias from the lane's bias
* block at 100 uA; one transient a code). Steps are in % of the period a code7
* step; DNL in LSB of the run's mean step (d50 at 127 less d50 at 0, over 127).
*   NOT MONOTONIC at low codes at all three corners: the step into each multiple of 4 (a
*   carry: f0, f1 off, one more unit on) is negative at codes 4 .. 20 at tt
*   (-0.097 % at 4, 0.000 at 20), 4 .. 52 at ss (-0.176 % at 4, -0.008 % at
*   52) and 4 .. 12 at ff (-0.043 % at 4): the fine legs' share of a unit grows where the bank is small (f0 alone
*   0.205 % at code 1 against 0.150 % at 125, tt; the unit step 0.41 % at codes
*   0 .. 4 against 0.61 % at 64 .. 68). The cause and what would fix it are in
*   the notes ("dcc7: the fine legs' share of a unit step is not their
*   capacitor ratio, and it grows at ss").
*   tt_1v80_25C, every code 0 .. 127 (the deck as committed): codes 0 / 64 /
*     127: 42.91 / 51.84 / 61.24 % (code 64 error +1.84 %, the dcc's code 16
*     +1.80 %); mean step 0.144 %; steps -0.097 .. 0.215 % (DNL -1.67 / +0.49
*     LSB); fine steps (into codes not a multiple of 4) 0.094 .. 0.215 %; carries
*     -0.097 .. 0.154 %; 5 negative steps (into 4, 8, 12, 16, 20); rising delay
*     249.90 .. 248.62 ps over the codes, 1.28 ps (50 % copy), 2.02 ps worst copy;
*     falling 179.0 / 267.9 / 361.0 ps at codes 0 / 64 / 127; 45 % in -> code 85,
*     49.98 %; 55 % in -> code 17, 50.01 %; supply 360 uA per dcc7 (code 64, bias
*     apart); input 17.4 fF
*   ss_1v71_85C, every code 0 .. 127: 41.06 / 49.43 / 58.16 % (code 64 error
*     -0.12 %); mean step 0.135 %; steps -0.176 .. 0.257 % (DNL -2.30 / +0.91
*     LSB); fine steps 0.073 .. 0.257 %; carries -0.176 .. 0.063 %; 13 negative
*     steps (into 4, 8, .. 52); rising 311.61 .. 309.90 ps, 1.71 ps (50 % copy),
*     3.16 ps worst copy; falling 226.7 / 309.9 / 396.0 ps; 45 % (44.55 % at the
*     pins) -> 108, 50.02 %; 55 % (54.55 %) -> 31, 50.02 %; 334 uA
*   ff_1v89_0C, codes 0, 4, .. 56, every code 60 .. 68, 72, 76, .. 124, 127 (the
*     deck with CODE RANGE set to stride 4 and the window 60 .. 68; a stride-4
*     step is the mean of its four codes, which hides a negative carry): 43.79 /
*     50.27 / 57.06 % (code 64 error -0.03 %); mean step 0.104 %; steps 0.080 ..
*     0.114 % (DNL -0.23 / +0.09 LSB); in the window fine steps 0.095 .. 0.114 %,
*     carries 0.108 .. 0.111 %; rising 205.07 .. 204.44 ps, 0.63 ps (50 % copy),
*     0.81 ps worst copy; falling 140.1 / 204.6 / 272.1 ps; 45 % (45.29 %) -> 108,
*     50.05 %; 55 % (55.29 %) -> 12, 49.84 %; 370 uA
*   ff_1v89_0C, every code 0 .. 32 (CODE RANGE 0 .. 32, stride 1): carries into
*     4, 8, 12 negative (-0.043 / -0.021 / -0.001 %), then 0.017 (16) .. 0.067 %
*     (32); fine steps 0.078 .. 0.146 %; f0 alone 0.143 % at code 1 against a
*     0.321 % unit over codes 0 .. 4.
*   Unit and fine legs in the window (d50 at 68 less 64; 65 less 64; 66 less 64):
*     tt 0.608 / 0.172 / 0.308 %, ss 0.572 / 0.206 / 0.345 %, ff 0.431 / 0.113 /
*     0.207 %.
*   Mismatch, tt_1v80_25C, kit mismatch seeds 1 .. 5 (run_block.py --seed N),
*     codes 60 .. 72 at every code: fine steps 0.123 .. 0.177 %; the quarter
*     leg's step 0.165 .. 0.177 % against 0.172 % nominal (-4 .. +3 % of it); f1
*     alone 0.289 .. 0.319 % (0.308 % nominal); carries (into 64, 68, 72) 0.079
*     .. 0.244 %, spread by the dcc's own unit legs; every step 0.079 .. 0.244 %,
*     monotonic in all five; rising delay over the 13 codes within 0.15 .. 0.20 ps.
*   Mismatch, ss_1v71_85C, seeds 1, 2, 4, codes 60 .. 72: NOT monotonic (2, 2, 1
*     negative carries, the smallest step -0.065 %, seed 1 into 64); fine steps
*     0.148 .. 0.218 %; rising delay within 0.26 .. 0.29 ps.
*   Not run: codes 33 .. 127 at ff but the stride-4 set; mismatch at ff, at ss seeds 3
*   and 5, at any corner outside codes 60 .. 72; the lane's clock path or duty
*   bench with dcc7 (it is not in the lane); jitter, supply sensitivity.
*   Exploration decks (not kept in the tree: this cell with other fine-leg
*   sizes, codes 64 .. 68 of this bench): MIMs 1.225 / 1.795 um, unit switches:
*   f0 / f1 0.37 / 0.62 of a unit at tt; the same with 0.42 / 0.6 and 0.42 / 0.3
*   um switches: 0.44 / 0.61; MIMs 1.0 / 1.55 um and every unit switch as four
*   0.42 um fingers (half leg two, quarter one): at ss 0.21 / 0.43 of a 0.77 %
*   unit step, code 64 at 57.3 %.
*
* Bench: benches/blocks/dcc7_tb.sp (the dcc bench with the 7-bit code: duty and
*   both edge delays against code at 45 / 50 / 55 % input, steps, DNL, fine and
*   carry steps, rise_spread_ps, range, monotonicity, supply current).

.subckt dcc7 in out f0 f1 t0 t1 t2 t3 t4 vbn vbp vdd vss
.param lch = 0.15
* mirror units of the fixed current sources
.param wmn = 0.42
.param lmn = 0.6
.param wmp = 1
.param lmp = 0.5
* fixed pull-down and pull-up strengths (units)
.param nd = 19
.param np = 150
* always-on series device of each mirror unit (gate at the rail)
.param wsn = 0.42
.param wsp = 0.42
.param lsp = 0.2
* keepers (gate b): sp to vdd once a is high, sn to vss once a is low
.param wkn = 2
.param wkp = 6
* core inverter
.param wcn = 2
.param wcp = 6
* trim bank on node x: unit MIM side (um), switch width a unit
.param wcu = 2.6
.param wsw = 0.42
* fractional legs: MIM sides of the quarter (f0) and half (f1) unit
.param wcq = 1.0
.param wch = 1.55
* fractional legs: switch lengths (um)
.param lsq = 0.15
.param lsh = 0.15
* join switches a - y (gate d) and y - x (gate b), reset x -> vss (gate in)
.param wtg = 4
.param wrs = 6
* restoring stages
.param wn2 = 5
.param wp2 = 4
.param wn = 1
.param wp = 2.4
.param m3 = 2
.param m4 = 5
.param m5 = 1

* core inverter between the starved rails sn, sp and node a
xcn a in sn vss sky130_fd_pr__nfet_01v8 w={wcn} l={lch} ad={0.29*wcn} as={0.29*wcn} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xcp a in sp vdd sky130_fd_pr__pfet_01v8 w={wcp} l={lch} ad={0.29*wcp} as={0.29*wcp} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
* fixed pull-down (sets out rising) and pull-up (with the bank, sets out falling)
xmn mn vbn vss vss sky130_fd_pr__nfet_01v8 w={wmn} l={lmn} m={nd} mult={nd} ad={0.29*wmn} as={0.29*wmn} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xsn sn vdd mn vss sky130_fd_pr__nfet_01v8 w={wsn} l={lch} m={nd} mult={nd} ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xmp mp vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wmp} l={lmp} m={np} mult={np} ad={0.29*wmp} as={0.29*wmp} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xsp sp vss mp vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lsp} m={np} mult={np} ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}

* keepers on b: sp to vdd once a is high, sn to vss once a is low
xkp sp b vdd vdd sky130_fd_pr__pfet_01v8 w={wkp} l={lch} ad={0.29*wkp} as={0.29*wkp} pd={2*(wkp+0.29)} ps={2*(wkp+0.29)}
xkn sn b vss vss sky130_fd_pr__nfet_01v8 w={wkn} l={lch} ad={0.29*wkn} as={0.29*wkn} pd={2*(wkn+0.29)} ps={2*(wkn+0.29)}

* node x: joined to a from out rising (d) until a's rise crosses the first
* inverter's threshold (b); reset to vss while in is high
xtg a d y vss sky130_fd_pr__nfet_01v8 w={wtg} l={lch} ad={0.29*wtg} as={0.29*wtg} pd={2*(wtg+0.29)} ps={2*(wtg+0.29)}
xtb y b x vss sky130_fd_pr__nfet_01v8 w={wtg} l={lch} ad={0.29*wtg} as={0.29*wtg} pd={2*(wtg+0.29)} ps={2*(wtg+0.29)}
xrs x in vss vss sky130_fd_pr__nfet_01v8 w={wrs} l={lch} ad={0.29*wrs} as={0.29*wrs} pd={2*(wrs+0.29)} ps={2*(wrs+0.29)}
* fine legs: one unit switch each, a quarter-unit (f0) and a half-unit (f1) MIM
xsq x f0 cq vss sky130_fd_pr__nfet_01v8 w={wsw} l={lsq} m=1 mult=1 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xsh x f1 ch vss sky130_fd_pr__nfet_01v8 w={wsw} l={lsh} m=1 mult=1 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xcq cq vss sky130_fd_pr__cap_mim_m3_1 w={wcq} l={wcq} m=1 mult=1
xch ch vss sky130_fd_pr__cap_mim_m3_1 w={wch} l={wch} m=1 mult=1
* trim bank: 2^k unit capacitors behind 2^k unit switches on t_k
xs0 x t0 c0 vss sky130_fd_pr__nfet_01v8 w={wsw} l={lch} m=1 mult=1 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xs1 x t1 c1 vss sky130_fd_pr__nfet_01v8 w={wsw} l={lch} m=2 mult=2 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xs2 x t2 c2 vss sky130_fd_pr__nfet_01v8 w={wsw} l={lch} m=4 mult=4 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xs3 x t3 c3 vss sky130_fd_pr__nfet_01v8 w={wsw} l={lch} m=8 mult=8 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xs4 x t4 c4 vss sky130_fd_pr__nfet_01v8 w={wsw} l={lch} m=16 mult=16 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xc0 c0 vss sky130_fd_pr__cap_mim_m3_1 w={wcu} l={wcu} m=1 mult=1
xc1 c1 vss sky130_fd_pr__cap_mim_m3_1 w={wcu} l={wcu} m=2 mult=2
xc2 c2 vss sky130_fd_pr__cap_mim_m3_1 w={wcu} l={wcu} m=4 mult=4
xc3 c3 vss sky130_fd_pr__cap_mim_m3_1 w={wcu} l={wcu} m=8 mult=8
xc4 c4 vss sky130_fd_pr__cap_mim_m3_1 w={wcu} l={wcu} m=16 mult=16

* restoring inverters: a -> b -> c -> out
xn2 b a vss vss sky130_fd_pr__nfet_01v8 w={wn2} l={lch} ad={0.29*wn2} as={0.29*wn2} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
xp2 b a vdd vdd sky130_fd_pr__pfet_01v8 w={wp2} l={lch} ad={0.29*wp2} as={0.29*wp2} pd={2*(wp2+0.29)} ps={2*(wp2+0.29)}
xn3 c b vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lch} m={m3} mult={m3} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp3 c b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lch} m={m3} mult={m3} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn5 d c vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lch} m={m5} mult={m5} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp5 d c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lch} m={m5} mult={m5} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn4 out c vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lch} m={m4} mult={m4} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp4 out c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lch} m={m4} mult={m4} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dcc7
