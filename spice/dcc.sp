* dcc: duty-cycle corrector for one 1 GHz phase, 5-bit trim
*
* What it does
*   Passes one buffered 1 GHz phase, non-inverting, and moves its duty cycle by a
*   5-bit code t4..t0 (code = 16 t4 + 8 t3 + 4 t2 + 2 t1 + t0). A higher code
*   lengthens the high time, a lower one shortens it, by about 0.45 .. 1.6 % of
*   the period a code (corner and code dependent, below). The four dcc of the
*   lane (one a phase) share the code, which the duty loop sets from dutydet's
*   up, and one bias cell (dccbias), whose current is a copy of the lane's
*   reference current. Code 16 is the no-correction code ("5-bit trim, code 16 =
*   no correction", blocks.md): a 50 % input leaves the lane's clock path at
*   50.41 % at tt, 49.41 % at ss and 49.58 % at ff at code 16 (benches/clockpath.py,
*   below; the path's own rise / fall imbalance moves with the corner, so one
*   sizing centres tt and leaves ss and ff within 0.6 %).
*   The technique, a trimmed rise / fall imbalance in the shared clock path
*   ahead of the 25 % pulse generator, answers the clock-duty sensitivity of the
*   latch-less quarter-rate multiplexing of "Design of a DAC-based Cryo-CMOS
*   51.2 Gb/s PAM4 Wireline Transmitter" (N. Fakkel, TU Delft, 2021), section 3.1.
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
*              +--- xcn 2 um  |     (4 / 9.6)  (2 x 1 / 2.4)  (5 x 1 / 2.4)
*                      |     === MIM 62 fF
*                      sn     |
*                      |     vss
*        pull-down legs: an + code nfet units        (vbn mirrors, switches on t_k)
*                      |
*                     vss
*
*   One leg unit is a mirror device (nfet 0.42 / 0.6 um on vbn, pfet 1 / 0.5 um on
*   vbp) in series with a switch (0.42 / 0.15 um). Leg k = 0..4 has 2^k units on
*   each side: its nfet switch (gate t_k) conducts for t_k = 1, its pfet switch
*   (gate t_k) for t_k = 0, and an = 29 pull-down and ap = 26 pull-up base units
*   are always on. So the pull-down has 29 + code units and the pull-up
*   26 + 31 - code: the two strengths move in opposite directions.
*   in rising: a falls at the pull-down current and out rises when a crosses the
*   first inverter's threshold; in falling: a rises at the pull-up current and out
*   falls. A higher code makes a fall faster and rise slower, so out rises earlier
*   and falls later: longer high time.
*
* Ports
*   in      in   1.8 V CMOS, 1 GHz phase from a ckbuf (~40 ps edges); 8.6 fF (tt)
*   out     out  1.8 V CMOS, corrected phase, same polarity as in; design load 40 fF
*                (pulsegen inputs, two retimer clocks, a dutydet input (the
*                detector or its dummy), wire)
*   t0..t4  in   1.8 V CMOS, static trim code, t4 the MSB; t_k drives the gates of
*                2^k nfet and 2^k pfet switches (0.42 / 0.15 um each)
*   vbn     in   analog, nfet leg mirror gate from dccbias, about 0.96 V at tt
*                (gates of an + 31 = 60 units, 0.42 / 0.6 um)
*   vbp     in   analog, pfet leg mirror gate from dccbias, about 0.48 V at tt
*                (gates of ap + 31 = 57 units, 1 / 0.5 um)
*   vdd     supply 1.8 V;  vss ground
*
* Sizing (tt; L = 0.15 um except the mirrors)
*   Leg unit current: dccbias makes Iu = Iref / nd = 60.3 uA / 6 = 10.1 uA for a
*     saturated pull-down unit and Iu / rdp = Iu / 0.94 = 10.7 uA for a saturated
*     pull-up unit (dccbias's rdp); Iref is a copy of the lane's reference current,
*     so Iu moves little over the corners (Iref 60.3 / 59.0 / 61.8 uA at tt / ss /
*     ff, dcc_tb). The legs work at the edge of saturation (headroom below), so
*     the real unit currents also follow the rail voltages sn and sp.
*   Base units an = 29, ap = 26 and rdp = 0.94 (the previous pass had 33, 27,
*     1.08, which put code 16 at +1.38 % in the lane's clock path at tt): the
*     centre was set in the clock path with a 50 % input at code 16, where one
*     more pull-down base unit moves the duty by about +0.22 %, one more pull-up
*     base unit by about -0.35 %, and rdp by about +0.036 % per +0.01 (benches/clockpath.py
*     decks at tt, code 16, run folders build/clk2/). Fewer base units than
*     36 / 36 make each code a larger fraction of the leg current, so the range
*     covers a 45 % and a 55 % input at ff with codes to spare
*     (notes/clk-dcc-range-ff.md); 29 / 26 leave four codes at the top end at ff
*     (45 % in settles at code 27), where 32 / 29 left none (code 29 gave 49.57 %).
*   Node a: MIM 5.4 x 5.4 um = 62 fF (kit value at tt) plus ~25 fF of gates and
*     drains (the first restoring inverter's 13.6 um of gate about 18 fF of it),
*     ~87 fF; at code 16 the pull-down has 45 units: 45 x 10.1 uA = 0.45 mA
*     -> 5.2 V/ns, a 20-80 % ramp of ~210 ps by the DC current; measured
*     216 ps falling, 264 ps rising (the mirrors leave saturation during the
*     ramp: sn at 0.34 V when a crosses vdd/2).
*   Step: one code moves one unit on each side, ~1/45 and ~1/41 of the two
*     currents at code 16, so each ramp to vdd/2 moves by ~2.5 ps, in opposite
*     directions: ~5 ps of high time, 0.5 % a code; measured 0.61 .. 1.19 % (tt),
*     larger towards the ends of the range, where the weaker side's ramp time
*     goes as 1 / units; at the codes where the loop settles in the clock path
*     (6 and 25 at tt) it is 0.80 .. 0.81 %, at ss (8 and 25) 0.94 .. 1.12 %.
*   Headroom: when a crosses vdd/2, sn = 0.34 V and the nfet mirror drains are
*     at 0.31 V; sp = 1.42 V and the pfet mirror drains at 1.53 V (tt).
*     The mirrors run near the edge of saturation, one reason the step is not
*     constant over the code.
*   Bias lines: dccbias decouples vbn and vbp with 30 x 30 um MIMs; over a
*     period at code 16 vbn moves 0.962 .. 0.976 V and vbp 0.468 .. 0.485 V (tt,
*     three dcc on the bias in dcc_tb).
*   Core inverter 2 / 6.7 um: its gates (9 fF) are the input load; the legs,
*     not the core device, set the current.
*   Restoring inverters 4 / 9.6, 2 x (1 / 2.4) and 5 x (1 / 2.4) um. The first
*     one's switching threshold decides when out moves on the slow ramp of
*     node a (5.2 V/ns), so its threshold mismatch is a duty error between the
*     four copies: at 4 / 9.6 um (4 x the area of the 1 / 2.4 um it was) the
*     spread the four dcc add in a mismatch sample fell from 2.07 % to 1.34 %
*     (notes/clk-dcc-centre-matching.md). Larger or longer first inverters
*     load node a more, slow the ramp and widened the spread again. Output
*     20-80 % edges 38 ps rise, 32 ps fall (tt, 40 fF).
*   Mismatch: every multi-finger device carries mult = m, since the kit's
*     mismatch scales as 1 / sqrt(l w mult) and m alone would give m fingers the
*     error of one (notes/clk-dcc-mismatch-mult.md). What moves the duty of one
*     copy against the others most, by a sample (tt, seed 5): the ramp of node
*     a (leg switches, pfet leg mirrors and core devices, each a part; the nfet
*     leg mirrors not measurably) and the first restoring inverter's threshold;
*     notes/clk-dcc-centre-matching.md gives the runs.
*   Devices: 32 MOSFETs (2 core, 24 leg, 6 restoring), 1 MIM capacitor.
*
* Measured (benches/blocks/dcc_tb.sp, schematic, 1 GHz, input through a ckbuf,
* 40 fF load, three dcc on one dccbias fed from the lane's bias block at 100 uA):
*   tt_1v80_25C: code 16 error +0.58 % (50 % in: 49.93 % at the pins);
*     codes 0 .. 31: 38.23 .. 62.69 % (-12.29 / +12.18 % around code 16);
*     steps 0.61 .. 1.19 % a code; monotonic; 45 % in (44.93 % at the pins): best
*     code 24, 49.75 %; 55 % in (54.93 %): best code 6, 50.23 %; delay 258.7 ps
*     rising, 264.5 ps falling; output edges 38.4 / 31.5 ps; input 8.6 fF;
*     supply 325 uA per dcc at 1 GHz (code 16, bias apart)
*   ss_1v71_85C: code 16 error -0.04 %; codes 0 .. 31 33.65 .. 66.41 %
*     (-15.78 / +16.98 %); steps 0.87 .. 1.57 %; monotonic; 45 % (44.45 % at the
*     pins) -> 25, 50.26 %; 55 % (54.47 %) -> 8, 50.22 %; delay 336.3 / 335.9 ps;
*     edges 45.8 / 41.5 ps; 310 uA
*   ff_1v89_0C: code 16 error -0.51 %; codes 0 .. 31 40.35 .. 58.95 %
*     (-9.37 / +9.22 %); steps 0.45 .. 0.94 %; monotonic; 45 % (45.23 % at the
*     pins) -> 27, 50.15 %; 55 % (55.23 %) -> 5, 49.80 %; delay 203.6 / 198.5 ps;
*     edges 34.0 / 26.2 ps; 344 uA
* In the lane's clock path (benches/clockpath.py, schematic: ckbuf, dcc on
* dccbias, pulsegen, detector and dummy, the retimers' clock gates and the
* lane's wire loads), code 16 with a 50 % input (--duty 50 --code 16; the four
* corrected duties, k0 / k180): tt 50.41 / 50.39 %, ss 49.47 / 49.41 %, ff
* 49.58 / 49.58 %; the code the detector flips at (clockpath.py's search) and the
* corrected duty farthest from 50 % there:
*   tt_1v80_25C: 45 % in: code 25, 50.47 %;  55 % in: code 6, 50.10 %
*   ss_1v71_85C: 45 % in: code 25, 50.25 %;  55 % in: code 8, 50.31 %
*   ff_1v89_0C:  45 % in: code 27, 50.00 %;  55 % in: code 6, 50.25 %
*   clock-path power (five ckbuf, dccbias, four dcc, pulsegen, two dutydet) at
*   code 16, 50 % in: 7.33 / 6.71 / 8.14 mW at tt / ss / ff (7.09 / 6.53 / 7.76
*   mW before this pass).
*   Mismatch samples (kit mismatch on, benches/clockpath.py --seed N, tt_1v80_25C;
*   the code the detector flips at, then k0 / k90 / k180 / k270, and the spread):
*   45 % in: seed 1: 25, 50.64 / 50.49 / 49.96 / 49.36 % (1.29 %); seed 2: 24,
*   50.25 / 49.79 / 50.01 / 48.93 % (1.32 %); seed 3: 24, 50.36 / 50.25 / 49.87 /
*   50.03 % (0.49 %); seed 4: 25, 49.65 / 49.97 / 50.70 / 50.98 % (1.33 %);
*   seed 5: 25, 51.65 / 50.06 / 50.16 / 49.62 % (2.02 %).
*   55 % in: seed 1: 6, 50.84 / 50.67 / 50.44 / 49.81 % (1.03 %); seed 2: 6,
*   50.58 / 50.29 / 50.23 / 49.14 % (1.44 %); seed 3: 5, 50.07 / 50.11 / 49.87 /
*   50.14 % (0.27 %); seed 4: 7, 50.03 / 50.50 / 51.21 / 51.47 % (1.44 %);
*   seed 5: 6, 51.47 / 49.93 / 49.73 / 49.36 % (2.10 %).
*   Every phase inside 48 .. 52 %; the worst 51.65 % (seed 5, 45 % in), 0.35 %
*   from the limit; 6 of the 10 samples keep every phase 1 % inside (49 .. 51 %),
*   4 do not (seed 2 45 %: 48.93; seed 4 55 %: 51.47; seed 5: 51.65, 51.47 %).
*   Seed 5 at 45 % in before this pass: code 23, 51.25 / 48.78 / 49.11 / 49.17 %
*   (2.47 %). Part of each spread is the ckbufs' (0.5 .. 1.0 % between the four
*   dcc inputs, seeds 1 .. 5), and the detector centres only k0 and k180.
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
* restoring stages: the first one 4 x the area of the others' unit, for matching (header)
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
