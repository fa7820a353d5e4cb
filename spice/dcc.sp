* dcc: duty-cycle corrector for one 1 GHz phase, 5-bit trim
*
* What it does
*   Passes one buffered 1 GHz phase, non-inverting, and moves its duty cycle by a
*   5-bit code t4..t0 (code = 16 t4 + 8 t3 + 4 t2 + 2 t1 + t0). A higher code
*   lengthens the high time, a lower one shortens it, by about 0.5 .. 1 % of the
*   period a code (corner and code dependent, below). The four dcc of the lane
*   (one a phase) share the code, which the duty loop sets from dutydet's up, and
*   one bias cell (dccbias), whose current is a copy of the lane's reference
*   current. Code 16 is near the middle of the range, not exactly "no correction":
*   the base units are set so that the range covers the lane's clock path at
*   every corner (with equal base units that path sat about 1 % short at code 16
*   at ff, notes/clk-dcc-shared-bias.md).
*
* Topology: current-starved inverter with binary-weighted mirrored legs, then three
* restoring inverters; the mirror gates come from dccbias (vbn, vbp)
*
*                     vdd
*                      |
*        pull-up legs: ap + (31 - code) pfet units   (vbp mirrors, switches on t_k)
*                      |
*                      sp
*                      |
*         in --+--- xcp 6.7 um
*              |       |
*              |       +----- a ----|>o-- b --|>o-- c --|>o-- out
*              |       |      |       x1        x2        x5
*              +--- xcn 2 um  |
*                      |     === MIM 62 fF
*                      sn     |
*                      |     vss
*        pull-down legs: an + code nfet units        (vbn mirrors, switches on t_k)
*                      |
*                     vss
*
*   x1, x2, x5: multiples of a 1 / 2.4 um inverter.
*   One leg unit is a mirror device (nfet 0.42 / 0.6 um on vbn, pfet 1 / 0.5 um on
*   vbp) in series with a switch (0.42 / 0.15 um). Leg k = 0..4 has 2^k units on
*   each side: its nfet switch (gate t_k) conducts for t_k = 1, its pfet switch
*   (gate t_k) for t_k = 0, and an = 33 pull-down and ap = 27 pull-up base units
*   are always on. So the pull-down has 33 + code units and the pull-up
*   27 + 31 - code: the two strengths move in opposite directions.
*   in rising: a falls at the pull-down current and out rises when a crosses the
*   first inverter's threshold; in falling: a rises at the pull-up current and out
*   falls. A higher code makes a fall faster and rise slower, so out rises earlier
*   and falls later: longer high time.
*
* Ports
*   in      in   1.8 V CMOS, 1 GHz phase from a ckbuf (~40 ps edges); 9 fF
*   out     out  1.8 V CMOS, corrected phase, same polarity as in; design load 40 fF
*                (pulsegen inputs, two retimer clocks, a dutydet input (the
*                detector or its dummy), wire)
*   t0..t4  in   1.8 V CMOS, static trim code, t4 the MSB; t_k drives the gates of
*                2^k nfet and 2^k pfet switches (0.42 / 0.15 um each)
*   vbn     in   analog, nfet leg mirror gate from dccbias, about 0.96 V at tt
*                (gates of an + 31 = 64 units, 0.42 / 0.6 um)
*   vbp     in   analog, pfet leg mirror gate from dccbias, about 0.50 V at tt
*                (gates of ap + 31 = 58 units, 1 / 0.5 um)
*   vdd     supply 1.8 V;  vss ground
*
* Sizing (tt; L = 0.15 um except the mirrors)
*   Leg unit current: dccbias makes Iu = Iref / nd = 60.6 uA / 6 = 10.1 uA for a
*     pull-down unit and Iu / 1.08 = 9.3 uA for a pull-up unit (dccbias's rdp);
*     Iref is a copy of the lane's reference current, so Iu moves little over the
*     corners (Iref 60.6 / 59.3 / 62.0 uA at tt / ss / ff; the old resistor
*     reference in each dcc moved 14.5 / 11.4 / 18.9 uA). Long mirror devices
*     (0.6 / 0.5 um) for matching between units and for output resistance.
*   Base units an = 33, ap = 27 (was 36 and 36): fewer units make each code a
*     larger fraction of the leg current, so the range covers the ff corner
*     (notes/clk-dcc-range-ff.md); more pull-down than pull-up base units, and
*     the weaker pull-up unit (rdp = 1.08), move the middle of the range up by
*     about 1 % of duty, where the lane's clock path sits at ff (a 45 % input
*     needs the upper end there, benches/clockpath.py).
*   Node a: MIM 5.4 x 5.4 um = 62 fF (kit value at tt) plus ~8 fF of gates and
*     drains, ~70 fF; at code 16 the pull-down has 49 units: 49 x 10.1 uA = 0.49 mA
*     -> 7 V/ns, a 20-80 % ramp of ~150 ps by the DC current; measured
*     165 ps falling, 224 ps rising (the mirrors leave saturation
*     during the ramp: sn at 0.30 V when a crosses vdd/2). The MIM dominates
*     node a, so the ramp time follows the leg current.
*   Step: one code moves one unit on each side, ~1/49 and ~1/42 of the two
*     currents at code 16, so each ramp to vdd/2 moves by ~2 ps, in opposite
*     directions: ~4 ps of high time, 0.4 % a code; measured 0.48 .. 1.01 % (tt),
*     larger towards the ends of the range, where the weaker side's ramp time
*     goes as 1 / units.
*   Headroom: when a crosses vdd/2, sn = 0.30 V and the nfet mirror drains are
*     at 0.27 V; sp = 1.43 V and the pfet mirror drains at 1.54 V (tt).
*     The mirrors run near the edge of saturation, one reason the step is not
*     constant over the code.
*   Bias lines: dccbias decouples vbn and vbp with 30 x 30 um MIMs; over a
*     period at code 16 vbn moves 0.963 .. 0.977 V and vbp 0.489 .. 0.506 V (tt, three dcc on
*     the bias in dcc_tb), against 0.89 .. 0.97 and 0.51 .. 0.58 V when each dcc
*     had its own undecoupled reference.
*   Core inverter 2 / 6.7 um: its gates (9 fF) are the input load; the legs,
*     not the core device, set the current.
*   Restoring inverters 1 / 2.4, 2 x (1 / 2.4) and 5 x (1 / 2.4) um: the first is
*     small, so it adds ~4 fF to node a against the 62 fF MIM; then a fan-out of
*     2 to 2.5 a stage into 40 fF. Output 20-80 % edges 39 ps rise, 32 ps fall.
*   Mismatch: every multi-finger device carries mult = m, since the kit's
*     mismatch scales as 1 / sqrt(l w mult) and m alone would give m fingers the
*     error of one (notes/clk-dcc-mismatch-mult.md).
*   Devices: 32 MOSFETs (2 core, 24 leg, 6 restoring), 1 MIM capacitor.
*
* Measured (benches/blocks/dcc_tb.sp, schematic, 1 GHz, input through a ckbuf,
* 40 fF load, three dcc on one dccbias fed from the lane's bias block at 100 uA):
*   tt_1v80_25C: code 16 error +1.53 % (50 % in: 49.93 % at the pins);
*     codes 0 .. 31: 42.99 .. 61.68 % (-8.47 / +10.22 % around code 16);
*     steps 0.48 .. 1.01 % a code; monotonic; 45 % in: best code 23, 49.68 %;
*     55 % in: best code 2, 50.01 %; delay 277.6 ps rising, 292.9 ps falling;
*     input 9.1 fF; supply 291 uA per dcc at 1 GHz (code 16, bias apart)
*   ss_1v71_85C: code 16 error +2.19 %; codes 0 .. 31 39.99 .. 66.10 %
*     (-11.66 / +14.44 %); steps 0.68 .. 1.38 %; monotonic; 45 % (44.46 % at the pins)
*     -> 23, 50.37 %; 55 % (54.47 %) -> 4, 50.01 %; delay 366.5 / 388.4 ps
*   ff_1v89_0C: code 16 error +0.12 %; codes 0 .. 31 44.42 .. 57.60 %
*     (-5.93 / +7.24 %); steps 0.33 .. 0.74 %; monotonic; 45 % (45.23 % at the pins)
*     -> 27, 49.78 %; 55 % (55.23 %) -> 1, 50.16 %; delay 214.9 / 216.1 ps
* In the lane's clock path (benches/clockpath.py, schematic: ckbuf, dcc on
* dccbias, pulsegen, detector and dummy, the retimers' clock gates and the
* lane's wire loads), the code the detector flips at and the four corrected
* duties there (the one farthest from 50 %):
*   tt_1v80_25C: 45 % in: code 24, 50.27 %;  55 % in: code 3, 50.48 %
*   ss_1v71_85C: 45 % in: code 23, 50.38 %;  55 % in: code 4, 50.08 %
*   ff_1v89_0C:  45 % in: code 28, 50.22 %;  55 % in: code 1, 50.03 %
*   (at ff, code 16 gives 45.02 % for a 45 % input: the path's own shift there
*   is about 0, where the dcc bench's lighter load gives +0.12 %)
*   Mismatch samples (kit mismatch on, benches/clockpath.py --seed N; the code
*   the detector flips at, then k0 / k90 / k180 / k270): ss_1v71_85C 55 % seed 4:
*   code 4, 49.05 / 48.95 / 50.42 / 50.57 %; ss_1v71_85C 45 % seed 6: code 22,
*   50.26 / 48.45 / 49.82 / 48.80 %; tt_1v80_25C 45 % seed 5: code 23,
*   51.25 / 48.78 / 49.11 / 49.17 %; ff_1v89_0C 45 % seed 3: code 26,
*   50.16 / 49.65 / 49.49 / 49.09 %. Every phase inside 48 .. 52 %, the worst
*   0.45 % from the limit: the four dcc differ by up to 2.5 % among themselves,
*   and one shared code centres only what the detector sees (phases 0 and 180).
*   Not measured: jitter and supply sensitivity.
*
* Bench: benches/blocks/dcc_tb.sp (duty against code at 45 / 50 / 55 % input,
*   range, steps, monotonicity, delays, edges, input capacitance, bias and
*   headroom at code 16); benches/clockpath.py (the lane's clock path).

.subckt dcc in out t0 t1 t2 t3 t4 vbn vbp vdd vss
.param lch = 0.15
* mirror units of the current-starving legs
.param wmn = 0.42
.param lmn = 0.6
.param wmp = 1
.param lmp = 0.5
* leg switches
.param wsn = 0.42
.param wsp = 0.42
* base legs always on (units), each side
.param an = 29
.param ap = 26
* core inverter
.param wcn = 2
.param wcp = 6.7
* node a capacitor (MIM, square side in um)
.param wcap = 5.4
* restoring stages
.param wn2 = 4
.param wp2 = 9.6
.param wn = 1
.param wp = 2.4
.param m3 = 2
.param m4 = 5

* core inverter between the starved rails sn, sp and node a
xcn a in sn vss sky130_fd_pr__nfet_01v8 w={wcn} l={lch} ad={0.29*wcn} as={0.29*wcn} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xcp a in sp vdd sky130_fd_pr__pfet_01v8 w={wcp} l={lch} ad={0.29*wcp} as={0.29*wcp} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}

* pull-down legs: mirror unit (vbn) then switch; enabled by t_k = 1, strength an + code
xmn0 mn0 vbn vss vss sky130_fd_pr__nfet_01v8 w={wmn} l={lmn} m=1 mult=1 ad={0.29*wmn} as={0.29*wmn} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xsn0 sn t0 mn0 vss sky130_fd_pr__nfet_01v8 w={wsn} l={lch} m=1 mult=1 ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xmn1 mn1 vbn vss vss sky130_fd_pr__nfet_01v8 w={wmn} l={lmn} m=2 mult=2 ad={0.29*wmn} as={0.29*wmn} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xsn1 sn t1 mn1 vss sky130_fd_pr__nfet_01v8 w={wsn} l={lch} m=2 mult=2 ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xmn2 mn2 vbn vss vss sky130_fd_pr__nfet_01v8 w={wmn} l={lmn} m=4 mult=4 ad={0.29*wmn} as={0.29*wmn} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xsn2 sn t2 mn2 vss sky130_fd_pr__nfet_01v8 w={wsn} l={lch} m=4 mult=4 ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xmn3 mn3 vbn vss vss sky130_fd_pr__nfet_01v8 w={wmn} l={lmn} m=8 mult=8 ad={0.29*wmn} as={0.29*wmn} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xsn3 sn t3 mn3 vss sky130_fd_pr__nfet_01v8 w={wsn} l={lch} m=8 mult=8 ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xmn4 mn4 vbn vss vss sky130_fd_pr__nfet_01v8 w={wmn} l={lmn} m=16 mult=16 ad={0.29*wmn} as={0.29*wmn} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xsn4 sn t4 mn4 vss sky130_fd_pr__nfet_01v8 w={wsn} l={lch} m=16 mult=16 ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xmnb mnb vbn vss vss sky130_fd_pr__nfet_01v8 w={wmn} l={lmn} m={an} mult={an} ad={0.29*wmn} as={0.29*wmn} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xsnb sn vdd mnb vss sky130_fd_pr__nfet_01v8 w={wsn} l={lch} m={an} mult={an} ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}

* pull-up legs: mirror unit (vbp) then switch; enabled by t_k = 0, strength ap + 31 - code
xmp0 mp0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wmp} l={lmp} m=1 mult=1 ad={0.29*wmp} as={0.29*wmp} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xsp0 sp t0 mp0 vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lch} m=1 mult=1 ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xmp1 mp1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wmp} l={lmp} m=2 mult=2 ad={0.29*wmp} as={0.29*wmp} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xsp1 sp t1 mp1 vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lch} m=2 mult=2 ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xmp2 mp2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wmp} l={lmp} m=4 mult=4 ad={0.29*wmp} as={0.29*wmp} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xsp2 sp t2 mp2 vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lch} m=4 mult=4 ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xmp3 mp3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wmp} l={lmp} m=8 mult=8 ad={0.29*wmp} as={0.29*wmp} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xsp3 sp t3 mp3 vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lch} m=8 mult=8 ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xmp4 mp4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wmp} l={lmp} m=16 mult=16 ad={0.29*wmp} as={0.29*wmp} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xsp4 sp t4 mp4 vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lch} m=16 mult=16 ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xmpb mpb vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wmp} l={lmp} m={ap} mult={ap} ad={0.29*wmp} as={0.29*wmp} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xspb sp vss mpb vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lch} m={ap} mult={ap} ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}

* node a capacitor: with the leg currents it sets the edge rate
xca a vss sky130_fd_pr__cap_mim_m3_1 w={wcap} l={wcap}

* restoring inverters: a -> b -> c -> out
xn2 b a vss vss sky130_fd_pr__nfet_01v8 w={wn2} l={lch} ad={0.29*wn2} as={0.29*wn2} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
xp2 b a vdd vdd sky130_fd_pr__pfet_01v8 w={wp2} l={lch} ad={0.29*wp2} as={0.29*wp2} pd={2*(wp2+0.29)} ps={2*(wp2+0.29)}
xn3 c b vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lch} m={m3} mult={m3} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp3 c b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lch} m={m3} mult={m3} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn4 out c vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lch} m={m4} mult={m4} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp4 out c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lch} m={m4} mult={m4} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dcc
