* dcc: duty-cycle corrector for one 1 GHz phase, 5-bit trim, falling edge only
*
* What it does
*   Passes one buffered 1 GHz phase, non-inverting, and moves the FALLING edge of
*   its output by a 5-bit code t4..t0 (code = 16 t4 + 8 t3 + 4 t2 + 2 t1 + t0); the
*   rising edge does not move with the code. A higher code delays the falling
*   edge and lengthens the high time, by about 0.3 .. 0.6 % of the period a code
*   (corner and code dependent, below). The rising edge is the retimers'
*   sampling edge and the edge that starts each 25 % pulse, so their timing does
*   not depend on the code (notes/clk-dcc-falling-edge-only.md).
*   The four dcc of the lane (one a phase) share the code, which the duty loop
*   sets from dutydet's up, and one bias cell (dccbias), whose current is a copy
*   of the lane's reference current. Code 16 is the no-correction code ("5-bit
*   trim, code 16 = no correction", blocks.md), set between the corners.
*   The technique, a trimmed rise / fall imbalance in the shared clock path
*   ahead of the 25 % pulse generator, answers the clock-duty sensitivity of the
*   latch-less quarter-rate multiplexing of "Design of a DAC-based Cryo-CMOS
*   51.2 Gb/s PAM4 Wireline Transmitter" (N. Fakkel, TU Delft, 2021), section 3.1.
*   This is the third design of the trim (notes/clk-dcc-ramp-node.md has the
*   three and what each run gave): the timing ramp runs on its own node x, fed
*   by a saturated mirror, and node a (whose fall sets the rising edge, device
*   for device the previous dcc's) follows x through one switch.
*
* Topology: the previous dcc's rising path (starved pull-down, core inverter,
* first inverter 5 / 4 um, restoring chain); a timing node x that a saturated
* pfet mirror charges while in is low, with the trim bank on x; a joined to x
* through one lvt switch from out's rise until a crosses the first inverter's
* threshold
*
*        vdd                                        vdd
*         |                                          |
*   xmx: npx = 60 pfet mirror units (vbp)       xkp 6 um (gate b) --- sp --- xds (gate capacitor 2 / 1 um)
*         | px                                       |
*   xsx 20 um (gate in)                          xcp 3 um (gate in)
*         |                                          |           first inverter   (x2)        (x5)
*         x ---------- xj 10 um lvt (gate j) ------- a ---------|>o---- b ----|>o---- c ---|>o--- out
*         |   |   |                                  |           xn2 5 / xp2 4  2 x 1/2.4 |  5 x 1/2.4
*         |   |  xrs 4 um (gate in) to vss        xcn 2 um (gate in)                      +--|>o--- d
*         |  xdx pfet 10 um (gate inb, from in's own inverter)    |                          1/2.4
*         |                                          sn ---- xkn 2 um (gate b): sn to vss once a is low
*   bank: leg k = 2^k x [lvt switch 0.6 um (gate t_k) to l_k;        xsn: 19 x 0.42 / 0.15 um, gate vdd
*         nfet capacitor 0.42 / 0.53 um, channel on l_k,              | mn
*         gate on vdd]; l_k held at vss while t_k is low     xmn: nd = 19 nfet mirror units (vbn)
*                                                                     |
*   j = not nand(b, d): nand 0.5 um (its b pfet 2 um), inverter 2 / 12 um     vss
*
*   in rising: the core nfet pulls a down at the fixed pull-down current (19
*   units), as in the previous dcc; j is low (d low while out is low), so x and
*   the bank are off a, and out rises at a time no code bit touches. xrs resets
*   x (and the selected legs) to vss. When out has risen, d and b are high and j
*   joins a (low) to x (reset).
*   in falling: xsx lets the 60 mirror units' current (about 0.6 mA, saturated)
*   into x; the bank's selected units and, through xj, node a ramp with it. a
*   crosses the first inverter's threshold after
*     t = ((C_x0 + C_a + code C_u) V_th - Q_0) / I_x + R_j C_a
*   (C_x0 x's own capacitance, C_a a's, Q_0 the charge sp and px hand over when
*   in falls, R_j C_a the lag of a behind x through the join): one unit's charge
*   a code. The current goes into x itself: no switch carries the bank's charge
*   but each leg's own switch, which carries that leg's current only, and the
*   join carries only a's share, so its resistance adds a time (R_j C_a), not a
*   code-dependent loss of each unit's charge (the previous dcc's and the second
*   design's join lag, notes/clk-dcc-bank-join-lag.md).
*   When a crosses: b falls, xkp pulls sp and, through xcp, a to vdd; j falls and
*   cuts a off x; out falls. x goes on to vdd until in rises.
*
* Ports
*   in      in   1.8 V CMOS, 1 GHz phase from a ckbuf (~40 ps edges); 35.1 fF (tt),
*                17.4 fF in the previous dcc (xsx's 20 um gate, below)
*   out     out  1.8 V CMOS, corrected phase, same polarity as in; design load 40 fF
*                (pulsegen inputs, two retimer clocks, a dutydet input (the
*                detector or its dummy), wire)
*   t0..t4  in   1.8 V CMOS, static trim code, t4 the MSB; t_k drives the gates of
*                2^k lvt bank switches (0.6 / 0.15 um each) and one inverter
*                (0.42 / 0.42 um)
*   vbn     in   analog, pull-down mirror gate from dccbias, about 0.96 V at tt
*                (gates of nd = 19 units, 0.42 / 0.6 um)
*   vbp     in   analog, ramp mirror gate from dccbias, about 0.48 V at tt
*                (gates of npx = 60 units, 1 / 0.5 um)
*   vdd     supply 1.8 V;  vss ground
*
* Sizing (tt; L = 0.15 um except the mirrors, the bank's capacitors and xds)
*   Rising edge, kept from the previous dcc: pull-down nd = 19 units (0.42 / 0.6
*     um, about 10.1 uA each) behind 19 always-on 0.42 / 0.15 um devices and the
*     2 um core nfet; first inverter 5 / 4 um; 2 x (1 / 2.4) to c, 5 x (1 / 2.4) to
*     out, 1 / 2.4 to d; keepers xkp 6 um, xkn 2 um. Node a now carries xcp 3 um
*     (was 6) and the 10 um lvt join's drain (the previous a-side join switch was
*     4 um): 3 um less pfet drain for 6 um more nfet drain. With xcp 6 um (and
*     the cut through an inverter chain) the rising edge was +22 ps at tt
*     (exploration deck). b carries the nand's
*     inputs (0.5 um nfet, 2 um pfet) where the previous dcc had its 4 um gate-b
*     join switch.
*   Ramp current I_x: npx = 60 units of 1 / 0.5 um on vbp (a unit carries about
*     10.7 uA saturated, dccbias header) into x through xsx, 20 um so that the
*     mirror stays in saturation while x rises to the threshold: with x held at
*     0.85 V the 60 units carry 605 / 587 / 623 / 566 / 637 uA at tt_1v80_25C /
*     ss_1v71_85C / ff_1v89_0C / ss devices 1.71 V 0 C / ff devices 1.89 V 85 C
*     (DC operating point of dccbias, the bias block at 100 uA and the 60 units;
*     with an 8 um switch 563 / 500 / 603 / 469 / 616 uA, the mirror in triode at
*     the slow points). px sits at 1.29 V at tt when a crosses vdd/2 (0.51 V across
*     the mirror; vpx_mid_v below).
*   Step = C_u V_th / I_x: one unit's charge to the first inverter's threshold
*     (x at 0.93 V when a crosses vdd/2 at tt, vx_mid_v) over the ramp current.
*     4.5 ps a code at 0.6 mA: C_u V_th = 2.7 fC, C_u about 2.9 fF: an nfet
*     capacitor 0.42 / 0.53 um in inversion (its gate on vdd, its channel on the
*     leg: about 2 fF) with the leg's switch and hold-down drains.
*     Why an nfet in inversion, not a MIM unit: the charge that takes a unit from
*     0 to 0.47 vdd, 1 / 0.5 um nfet (gate vdd) against a 1.4 x 1.4 um MIM, at the
*     five points above: 5.05 / 4.90 / 5.18 / 4.88 / 5.19 fC against 4.06 / 4.85 /
*     3.35 / 4.85 / 3.35 fC (the kit's capacitor corners move the MIM, and the
*     cross points pair the ss devices with high capacitors); an nfet with its
*     gate on the node (channel on vss) 2.07 / 1.95 / 2.27 / 1.80 / 2.41 fC (a
*     transient of each device alone, exploration deck).
*   Bank switches: each leg's own lvt switch, 0.6 um a unit (2^k fingers on
*     t_k), so a leg's charge flows through its own switch only: a unit's lag is
*     R_sw C_u, about 10 ps, the same for every leg. The unselected legs are held
*     at vss (an inverter a bit and a 0.42 um nfet a leg): floating, as in the
*     previous dcc, bench duty's deck failed at the cross points in the operating
*     point of a code run (a singular matrix in dynamic gmin stepping).
*   Join xj 10 um lvt: a lags x by R_j C_a; with 4 um, code 0 sat at 47.67 %
*     at ss_1v71_85C (43.72 % with 10 um), too high to correct 55 % there.
*     j = not nand(b, d): the nand's b pfet 2 um cuts a off x soon after the
*     crossing (with 0.5 um, about 90 ps after it, a dragged the bank up through
*     xcp and at the top codes was still below vdd when in rose: rising-edge
*     spread 16.5 ps at tt). j's inverter 2 / 12 um: with a 2 um pfet j
*     bootstrapped to 2.21 V at ff devices 85 C through the join's channel.
*   xsx 20 um and xrs 4 um (gate in): x's switch and reset; the input is 35 fF at
*     tt (17.4 fF in the previous dcc), most of it xsx's gate.
*   xds 2 / 1 um (gate on sp, channel on vss): holds sp against b's rise through
*     xkp (sp rose to 2.07 V at ff devices 85 C without it), and the charge it
*     holds at vdd goes to a when in falls: code 16 about -2.8 % at ss_1v71_85C.
*     4 um moved the low codes together at ss_1v71_85C (more charge than C_x0
*     V_th: a starts near the threshold).
*   xdx 10 um pfet on x, gate inb (in's own 0.5 / 1.5 um inverter): meant to
*     take back the charge xsx's channel puts on x when in rises; it does not
*     (x still overshoots, below), but without it (or with a fixed 9 fF gate
*     capacitor on x instead) codes 0 .. 8 moved 0.1 % a code at ss_1v71_85C
*     (exploration decks). Kept; the mechanism is not isolated.
*   Mismatch: every multi-finger device carries mult = m
*     (notes/clk-dcc-mismatch-mult.md).
*   Devices: 53 MOSFET cards (2 core, 3 mirror and series, 2 keepers, 1 sp
*     capacitor, 2 x switch and reset, 3 x pfet and inb inverter, 1 join, 6 join
*     logic, 5 bank switches, 5 bank capacitors, 15 bit inverters and hold-downs,
*     8 restoring).
*
* Measured (benches/blocks/dcc_tb.sp, schematic, 1 GHz, input through a ckbuf,
* 40 fF load, three dcc (45 / 50 / 55 % in) on one dccbias fed from the lane's
* bias block at 100 uA; codes 0 .. 31, one transient a code; the two cross
* points are the corner's devices, supply and resistors / capacitors at the other
* temperature, run through a local wrapper of benches/run_block.py whose header is
* benches/corners.py header_of()); the previous dcc in brackets, same bench (its
* figures as notes/clk-dcc-bank-join-lag.md records them):
*   point          rise c16 ps   rise spread  step a code     code 16   45 % in   55 % in   largest node   supply
*   tt_1v80_25C    248.2 (249.5)  3.84 (1.91) 0.34 .. 0.52  +0.68 %  26 49.80  3 49.84  1.985 V x  489 uA
*                                               (0.41 .. 0.61) (+1.80)  (21)  (4)    (1.951 a)  (360)
*   ss_1v71_85C    310.8 (311.1) 13.31 (2.93) 0.06 .. 0.58  -1.18 %  30 49.87  8 49.93  1.880 V x  453 uA
*                                               (0.37 .. 0.57) (-0.16)  (27)  (8)    (1.851 d)  (334)
*   ff_1v89_0C     202.3 (204.8)  1.10 (0.78) 0.31 .. 0.48  -0.50 %  27 50.06  5 50.12  2.070 V x  520 uA
*                                               (0.32 .. 0.43) (-0.06)  (27)  (3)    (2.039 a)  (370)
*   ss 1.71 V 0 C  315.5 (316.5) 35.56 (46.5) 0.12 .. 0.68  +1.38 %  23 50.14  2 50.10  1.895 V x  438 uA
*                                               (0.61 .. 1.20) (+6.60)  (15)  (5)    (1.871 d)  (355)
*   ff 1.89 V 85 C 203.8 (206.6)  1.26 (0.58) 0.30 .. 0.48  +0.58 %  25 49.85  2 50.05  2.058 V x  553 uA
*                                               (0.23 .. 0.29) (-1.37)  (31 47.18)  (3)    (2.035 a)  (368)
*   (rise c16: input pin to output at vdd/2, 50 % copy, code 16; rise spread:
*   max - min of the rising delay over the 32 codes, worst of the three copies;
*   45 / 55 % in: the code nearest 50 % and its duty; largest node: vnode_max_v
*   and the node, every dcc node and pin and dccbias's vbi over every code's
*   transient; supply: isup_per_dcc_ua at code 16.)
* Per point (same runs):
*   tt_1v80_25C: codes 0 .. 31 43.73 .. 57.77 % (50 % in); steps 0.40 % a code
*     over codes 0 .. 8, 0.48 % over 23 .. 31; falling delay 187.3 / 255.0 / 325.9
*     ps at codes 0 / 16 / 31; edges 40.3 / 33.4 ps; input 35.1 fF; lowest node
*     -0.080 V (inb); x 0.93 V, px 1.29 V, sn 0.41 V when a crosses vdd/2; vbn
*     0.965 .. 0.972 V, vbp 0.457 .. 0.499 V over two periods
*   ss_1v71_85C: codes 0 .. 31 45.63 .. 55.96 % (50 % in); steps 0.07 % a code
*     over codes 0 .. 8, 0.53 % over 23 .. 31; falling delay 274.0 / 299.0 / 372.8
*     ps at codes 0 / 16 / 31; edges 48.4 / 43.7 ps; input 33.3 fF; lowest node
*     -0.080 V (inb); x 0.91 V, px 1.26 V, sn 0.35 V when a crosses vdd/2; vbn
*     1.010 .. 1.017 V, vbp 0.415 .. 0.452 V over two periods
*   ff_1v89_0C: codes 0 .. 31 43.59 .. 56.41 % (50 % in); steps 0.35 % a code over
*     codes 0 .. 8, 0.44 % over 23 .. 31; falling delay 136.6 / 197.3 / 263.9 ps
*     at codes 0 / 16 / 31; edges 35.6 / 27.8 ps; input 37.1 fF; lowest node
*     -0.074 V (j); x 0.97 V, px 1.28 V, sn 0.49 V when a crosses vdd/2; vbn 0.924
*     .. 0.932 V, vbp 0.541 .. 0.591 V over two periods
*   ss 1.71 V 0 C: codes 0 .. 31 45.54 .. 60.15 % (50 % in); steps 0.22 % a code
*     over codes 0 .. 8, 0.60 % over 23 .. 31; falling delay 273.4 / 329.3 / 408.0
*     ps at codes 0 / 16 / 31; edges 47.3 / 38.3 ps; input 31.7 fF; lowest node
*     -0.096 V (inb); x 0.91 V, px 1.34 V, sn 0.35 V when a crosses vdd/2; vbn
*     1.000 .. 1.006 V, vbp 0.319 .. 0.353 V over two periods
*   ff 1.89 V 85 C: codes 0 .. 31 44.52 .. 57.25 % (50 % in); steps 0.34 % a code
*     over codes 0 .. 8, 0.45 % over 23 .. 31; falling delay 150.1 / 209.6 / 276.4
*     ps at codes 0 / 16 / 31; edges 37.8 / 31.1 ps; input 38.2 fF; lowest node
*     -0.081 V (j); x 0.97 V, px 1.22 V, sn 0.48 V when a crosses vdd/2; vbn 0.927
*     .. 0.937 V, vbp 0.640 .. 0.692 V over two periods
*   Rising delay from the ckbuf's input (tpd_rise_buf_c16_ps, which counts the
*     ckbuf's extra delay into this dcc's larger input): tt_1v80_25C 425.2 ps
*     against 422.5 ps for the previous dcc (a local run of this bench at code 16)
*     (pin to output 248.2 against 249.5 ps); ss_1v71_85C 538.5 ps against 533.8
*     ps for the previous dcc (a local run of this bench at code 16) (pin to
*     output 310.8 against 311.1 ps); ff_1v89_0C 346.2 ps against 345.1 ps for the
*     previous dcc (a local run of this bench at code 16) (pin to output 202.3
*     against 204.8 ps).
* Measured in the lane's clock path (benches/clockpath.py outside signoff:
* characterise, search, check; schematic; the cross points through a local
* wrapper that adds them to benches/corners.py's table):
*   ff devices, 1.89 V, 85 C, 45 % injected: code 26, 50.389 / 50.384 / 50.370 /
*     50.356 % (k0 .. k270); rising edge 0.80 ps over the characterised codes
*   ff devices, 1.89 V, 85 C, 55 % injected: search code 2, FAILED by the deck's
*     error rule (the check run's operating point: a singular matrix at the
*     detector dummy during dynamic gmin stepping); characterised code 0: 49.540
*     %, code 4: 50.823 %
*   ss devices, 1.71 V, 0 C, 45 % injected: FAILED by the deck's error rule (a
*     code run's operating point in the characterisation: a singular matrix at the
*     detector dummy during dynamic gmin stepping)
*   ss devices, 1.71 V, 0 C, 55 % injected: FAILED by the deck's error rule (a
*     code run's operating point in the characterisation: a singular matrix at the
*     detector dummy during dynamic gmin stepping)
*   tt_1v80_25C, 45 % injected: code 27, 50.357 / 50.353 / 50.340 / 50.325 % (k0
*     .. k270); rising edge 1.06 ps over the characterised codes
*   Mismatch (dcc_tb at code 16, the kit's mismatch on, tt, the bench over code 16
*   only through a local runner):
*     seeds 1 .. 15: rising delay 243.2 .. 254.3 ps, sd 3.31 ps; falling 250.6
*     .. 261.0 ps, sd 3.43 ps (the previous dcc, seeds 1 .. 5 / 1 .. 15: rising
*     sd 3.48 / 3.21 ps, falling 2.29 / 2.46 ps, the second design's note)
*   Bench duty's deck, tt_1v80_25C, 45 %, mismatch on:
*     seed 1: code 27, 50.453 / 50.799 / 49.754 / 49.983 % (phases 1.05 %
*     apart); seed 2: code 26, 50.512 / 49.295 / 49.779 / 48.674 % (phases 1.84
*     % apart); seed 3: code 26, 50.019 / 49.943 / 50.205 / 49.942 % (phases
*     0.26 % apart); seed 4: code 28, 50.651 / 51.562 / 49.762 / 51.792 %
*     (phases 2.03 % apart); seed 5: code 27, 50.560 / 49.970 / 49.987 / 49.625
*     % (phases 0.94 % apart); the previous dcc (the second design's runs, seeds
*     1 .. 5): codes 21, 23, 22, 22, 22, phases 1.61, 1.11, 0.89, 0.44, 1.34 %
*     apart
*
* Not met (notes/clk-dcc-ramp-node.md): node x above 1.95 V at tt (1.985 V) and
*   ff (2.058 V at ff devices 1.89 V 85 C): in's rising edge puts xsx's channel
*   charge on x while x is near vdd; supply 489 uA a dcc at tt (360 uA before):
*   the 0.6 mA ramp current flows while in is low until x reaches vdd; input
*   35.1 fF (17.4 fF); at ss (85 and 0 C) the low codes move 0.06 .. 0.2 % a
*   code and the top ones up to 0.58 / 0.68 %, the rising edge moves 13.3 / 35.6
*   ps over the codes (the 55 % copy at the top codes), and 45 % at ss_1v71_85C
*   needs code 30; bench duty's deck fails its own error rule (a singular
*   matrix in an operating point's dynamic gmin stepping at the detector dummy)
*   at the cross points except ff devices 1.89 V 85 C with 45 %.
*
* Bench: benches/blocks/dcc_tb.sp (duty and both edge delays against code at
*   45 / 50 / 55 % input, rise_spread_ps, range, steps, monotonicity, edges,
*   input capacitance, bias, headroom, every node's extremes, the delays from
*   the ckbuf's input); benches/clockpath.py (the lane's clock path,
*   dcc_rise_spread_ps).

.subckt dcc in out t0 t1 t2 t3 t4 vbn vbp vdd vss
.param lch = 0.15
* mirror units (as dccbias's diodes)
.param wmn = 0.42
.param lmn = 0.6
.param wmp = 1
.param lmp = 0.5
* pull-down units (sets out rising) and timing-ramp units (sets out falling)
.param nd = 19
.param npx = 60
* always-on series device of each pull-down unit (gate vdd)
.param wsn = 0.42
* keepers (gate b)
.param wkn = 2
.param wkp = 6
* core inverter
.param wcn = 2
.param wcp = 3
* timing node x: its switch from the ramp units (gate in), its reset (gate in)
.param wsx = 20
.param wrs = 4
* join of a to x (lvt) and its gate logic (nand of b and d, its b pfet wider, then an inverter)
.param wj = 10
.param wgn = 0.5
.param wgb = 2
.param wgp = 12
.param wjn = 2
* bank unit: nfet capacitor w x l (channel on the leg, gate on vdd); lvt switch width a unit
.param wcu = 0.42
.param lcu = 0.53
.param wsw = 0.6
* hold-down of the unselected legs (and each bit's inverter)
.param wun = 0.42
* sp capacitor; the pfet on x gated by inb (and inb's inverter)
.param wds = 2
.param lds = 1
.param wdx = 10
.param wibn = 0.5
.param wibp = 1.5
* restoring stages
.param wn2 = 5
.param wp2 = 4
.param wn = 1
.param wp = 2.4
.param m3 = 2
.param m4 = 5
.param m5 = 1
* core inverter between the starved rails sn, sp and node a (as the previous dcc, xcp narrower)
xcn a in sn vss sky130_fd_pr__nfet_01v8 w={wcn} l={lch} ad={0.29*wcn} as={0.29*wcn} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xcp a in sp vdd sky130_fd_pr__pfet_01v8 w={wcp} l={lch} ad={0.29*wcp} as={0.29*wcp} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
* fixed pull-down (sets out rising): nd nfet mirror units behind always-on series devices
xmn mn vbn vss vss sky130_fd_pr__nfet_01v8 w={wmn} l={lmn} m={nd} mult={nd} ad={0.29*wmn} as={0.29*wmn} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xsn sn vdd mn vss sky130_fd_pr__nfet_01v8 w={wsn} l={lch} m={nd} mult={nd} ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
* keepers on b: sp to vdd once a is high (a's own pull-up after its threshold crossing), sn to vss once a is low
xkp sp b vdd vdd sky130_fd_pr__pfet_01v8 w={wkp} l={lch} ad={0.29*wkp} as={0.29*wkp} pd={2*(wkp+0.29)} ps={2*(wkp+0.29)}
xkn sn b vss vss sky130_fd_pr__nfet_01v8 w={wkn} l={lch} ad={0.29*wkn} as={0.29*wkn} pd={2*(wkn+0.29)} ps={2*(wkn+0.29)}
* sp held by a gate capacitor (against the kick of b's rise through xkp); its charge, shared with a
* when in falls, starts a's ramp a fixed step up
xds vss sp vss vss sky130_fd_pr__nfet_01v8 w={wds} l={lds} ad={0.29*wds} as={0.29*wds} pd={2*(wds+0.29)} ps={2*(wds+0.29)}
* timing ramp: npx pfet mirror units on vbp into x through xsx (gate in) while in is low; x reset
* to vss while in is high
xmx px vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wmp} l={lmp} m={npx} mult={npx} ad={0.29*wmp} as={0.29*wmp} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xsx x in px vdd sky130_fd_pr__pfet_01v8 w={wsx} l={lch} ad={0.29*wsx} as={0.29*wsx} pd={2*(wsx+0.29)} ps={2*(wsx+0.29)}
xrs x in vss vss sky130_fd_pr__nfet_01v8 w={wrs} l={lch} ad={0.29*wrs} as={0.29*wrs} pd={2*(wrs+0.29)} ps={2*(wrs+0.29)}
* pfet on x, gate inb (from in's own small inverter): fixed capacitance and charge on x (see header)
xdx x inb x vdd sky130_fd_pr__pfet_01v8 w={wdx} l={lch} ad={0.29*wdx} as={0.29*wdx} pd={2*(wdx+0.29)} ps={2*(wdx+0.29)}
xibn inb in vss vss sky130_fd_pr__nfet_01v8 w={wibn} l={lch} ad={0.29*wibn} as={0.29*wibn} pd={2*(wibn+0.29)} ps={2*(wibn+0.29)}
xibp inb in vdd vdd sky130_fd_pr__pfet_01v8 w={wibp} l={lch} ad={0.29*wibp} as={0.29*wibp} pd={2*(wibp+0.29)} ps={2*(wibp+0.29)}
* join: a follows x through xj while j is high; j = b and d (from out's rise until a crosses the
* first inverter's threshold)
xj a j x vss sky130_fd_pr__nfet_01v8_lvt w={wj} l={lch} ad={0.29*wj} as={0.29*wj} pd={2*(wj+0.29)} ps={2*(wj+0.29)}
xgn1 jn d gq vss sky130_fd_pr__nfet_01v8 w={wgn} l={lch} ad={0.29*wgn} as={0.29*wgn} pd={2*(wgn+0.29)} ps={2*(wgn+0.29)}
xgn2 gq b vss vss sky130_fd_pr__nfet_01v8 w={wgn} l={lch} ad={0.29*wgn} as={0.29*wgn} pd={2*(wgn+0.29)} ps={2*(wgn+0.29)}
xgp1 jn b vdd vdd sky130_fd_pr__pfet_01v8 w={wgb} l={lch} ad={0.29*wgb} as={0.29*wgb} pd={2*(wgb+0.29)} ps={2*(wgb+0.29)}
xgp2 jn d vdd vdd sky130_fd_pr__pfet_01v8 w={wgn} l={lch} ad={0.29*wgn} as={0.29*wgn} pd={2*(wgn+0.29)} ps={2*(wgn+0.29)}
xin j jn vss vss sky130_fd_pr__nfet_01v8 w={wjn} l={lch} ad={0.29*wjn} as={0.29*wjn} pd={2*(wjn+0.29)} ps={2*(wjn+0.29)}
xip j jn vdd vdd sky130_fd_pr__pfet_01v8 w={wgp} l={lch} ad={0.29*wgp} as={0.29*wgp} pd={2*(wgp+0.29)} ps={2*(wgp+0.29)}
* trim bank on x: 2^k units on t_k, each an lvt switch to a leg l_k and an nfet capacitor (channel on
* l_k, gate on vdd)
xs0 x t0 l0 vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l={lch} m=1 mult=1 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xc0 l0 vdd l0 vss sky130_fd_pr__nfet_01v8 w={wcu} l={lcu} m=1 mult=1 ad={0.29*wcu} as={0.29*wcu} pd={2*(wcu+0.29)} ps={2*(wcu+0.29)}
xs1 x t1 l1 vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l={lch} m=2 mult=2 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xc1 l1 vdd l1 vss sky130_fd_pr__nfet_01v8 w={wcu} l={lcu} m=2 mult=2 ad={0.29*wcu} as={0.29*wcu} pd={2*(wcu+0.29)} ps={2*(wcu+0.29)}
xs2 x t2 l2 vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l={lch} m=4 mult=4 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xc2 l2 vdd l2 vss sky130_fd_pr__nfet_01v8 w={wcu} l={lcu} m=4 mult=4 ad={0.29*wcu} as={0.29*wcu} pd={2*(wcu+0.29)} ps={2*(wcu+0.29)}
xs3 x t3 l3 vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l={lch} m=8 mult=8 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xc3 l3 vdd l3 vss sky130_fd_pr__nfet_01v8 w={wcu} l={lcu} m=8 mult=8 ad={0.29*wcu} as={0.29*wcu} pd={2*(wcu+0.29)} ps={2*(wcu+0.29)}
xs4 x t4 l4 vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l={lch} m=16 mult=16 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xc4 l4 vdd l4 vss sky130_fd_pr__nfet_01v8 w={wcu} l={lcu} m=16 mult=16 ad={0.29*wcu} as={0.29*wcu} pd={2*(wcu+0.29)} ps={2*(wcu+0.29)}
* unselected legs held at vss: an inverter a bit (t_k -> u_k) and an nfet from l_k to vss (gate u_k)
xun0 u0 t0 vss vss sky130_fd_pr__nfet_01v8 w={wun} l={lch} ad={0.29*wun} as={0.29*wun} pd={2*(wun+0.29)} ps={2*(wun+0.29)}
xup0 u0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w={wun} l={lch} ad={0.29*wun} as={0.29*wun} pd={2*(wun+0.29)} ps={2*(wun+0.29)}
xh0 l0 u0 vss vss sky130_fd_pr__nfet_01v8 w={wun} l={lch} ad={0.29*wun} as={0.29*wun} pd={2*(wun+0.29)} ps={2*(wun+0.29)}
xun1 u1 t1 vss vss sky130_fd_pr__nfet_01v8 w={wun} l={lch} ad={0.29*wun} as={0.29*wun} pd={2*(wun+0.29)} ps={2*(wun+0.29)}
xup1 u1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w={wun} l={lch} ad={0.29*wun} as={0.29*wun} pd={2*(wun+0.29)} ps={2*(wun+0.29)}
xh1 l1 u1 vss vss sky130_fd_pr__nfet_01v8 w={wun} l={lch} ad={0.29*wun} as={0.29*wun} pd={2*(wun+0.29)} ps={2*(wun+0.29)}
xun2 u2 t2 vss vss sky130_fd_pr__nfet_01v8 w={wun} l={lch} ad={0.29*wun} as={0.29*wun} pd={2*(wun+0.29)} ps={2*(wun+0.29)}
xup2 u2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w={wun} l={lch} ad={0.29*wun} as={0.29*wun} pd={2*(wun+0.29)} ps={2*(wun+0.29)}
xh2 l2 u2 vss vss sky130_fd_pr__nfet_01v8 w={wun} l={lch} ad={0.29*wun} as={0.29*wun} pd={2*(wun+0.29)} ps={2*(wun+0.29)}
xun3 u3 t3 vss vss sky130_fd_pr__nfet_01v8 w={wun} l={lch} ad={0.29*wun} as={0.29*wun} pd={2*(wun+0.29)} ps={2*(wun+0.29)}
xup3 u3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w={wun} l={lch} ad={0.29*wun} as={0.29*wun} pd={2*(wun+0.29)} ps={2*(wun+0.29)}
xh3 l3 u3 vss vss sky130_fd_pr__nfet_01v8 w={wun} l={lch} ad={0.29*wun} as={0.29*wun} pd={2*(wun+0.29)} ps={2*(wun+0.29)}
xun4 u4 t4 vss vss sky130_fd_pr__nfet_01v8 w={wun} l={lch} ad={0.29*wun} as={0.29*wun} pd={2*(wun+0.29)} ps={2*(wun+0.29)}
xup4 u4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w={wun} l={lch} ad={0.29*wun} as={0.29*wun} pd={2*(wun+0.29)} ps={2*(wun+0.29)}
xh4 l4 u4 vss vss sky130_fd_pr__nfet_01v8 w={wun} l={lch} ad={0.29*wun} as={0.29*wun} pd={2*(wun+0.29)} ps={2*(wun+0.29)}
* restoring inverters (as the previous dcc): a -> b -> c -> out, c -> d (d gates the join logic)
xn2 b a vss vss sky130_fd_pr__nfet_01v8 w={wn2} l={lch} ad={0.29*wn2} as={0.29*wn2} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
xp2 b a vdd vdd sky130_fd_pr__pfet_01v8 w={wp2} l={lch} ad={0.29*wp2} as={0.29*wp2} pd={2*(wp2+0.29)} ps={2*(wp2+0.29)}
xn3 c b vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lch} m={m3} mult={m3} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp3 c b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lch} m={m3} mult={m3} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn5 d c vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lch} m={m5} mult={m5} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp5 d c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lch} m={m5} mult={m5} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn4 out c vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lch} m={m4} mult={m4} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp4 out c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lch} m={m4} mult={m4} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dcc
