* dcc: duty-cycle corrector for one 1 GHz phase, 5-bit trim, falling edge only
*
* What it does
*   Passes one buffered 1 GHz phase, non-inverting, and moves the FALLING edge of
*   its output by a 5-bit code t4..t0 (code = 16 t4 + 8 t3 + 4 t2 + 2 t1 + t0); the
*   rising edge does not move with the code. A higher code delays the falling
*   edge and lengthens the high time, by 0.29 .. 0.53 % of the period a code at
*   every corner and cross corner measured (below), over a range of 13.1 .. 15.4 %
*   of the period. The rising edge is the retimers' sampling edge and the edge
*   that starts each 25 % pulse, so their timing does not depend on the code; its
*   delay is the one the lane's timing plan was set on (docs/architecture.md,
*   within 2.0 ps at seven corner points, below). The four dcc of the lane (one a
*   phase) share the code, which the duty loop sets from dutydet's up, and one
*   bias cell (dccbias), whose currents are copies of the lane's reference
*   current. Code 16 is the reset code, the middle of the range; it is within
*   1.2 % of no correction at every point measured (below).
*   The technique, a trimmed rise / fall imbalance in the shared clock path
*   ahead of the 25 % pulse generator, answers the clock-duty sensitivity of the
*   latch-less quarter-rate multiplexing of "Design of a DAC-based Cryo-CMOS
*   51.2 Gb/s PAM4 Wireline Transmitter" (N. Fakkel, TU Delft, 2021), section 3.1.
*
* Topology: two ramps, one for each output edge, merged by a NAND
*
*   rising-edge stage (node a)                 falling-edge stage (node aq)
*
*   vdd --xen (gate bq)--+-- xkp (gate b)      vdd --xmpq: npq mirror units (vbp)--+-- xkpq (gate bq)
*                        sp                                                          spq
*                        |   xrp (gate in): sp to vss                                |
*   in --+-------------xcp                     in --+-----------------------------xcpq 8 um
*        |               +--- a ---|>o--- b    |                                    +--- aq ---|>o--- bq
*        |               |   (5 / 4)           |                                    |   (6 / 8)  |
*        +-------------xcn 2 um                +-----------------------------------xcnq 6 um  bank on aq:
*                        sn --- xkn (gate b)                                        |          leg k = 2^k x
*                        |                                                        vss          [switch (t_k),
*                  xsn, xmn: nd mirror units (vbn)                                              MOS capacitor,
*                        |                                                                       hold-down (not t_k)]
*                       vss
*
*   b ---+---|    xna1 (top)
*        |   NAND --- c ---|>o--- out   (5 x 1 / 2.4)
*   bq --+---|    xna2 (bottom), xnk holds their middle node at vss while c is high
*
*   in rising: xcnq (unstarved, 6 um) pulls aq and every selected leg of the bank
*   to vss, so bq rises 65 .. 125 ps before b (below); xcn pulls a
*   down at the fixed, starved pull-down current (nd units), a crosses the first
*   inverter's threshold, b rises, c falls, out rises. No node of this path sees
*   the bank or the code.
*   in falling: xcpq connects the ramp mirror (npq units on vbp, a copy of Iref)
*   to aq, which rises at I_q / (C_aq + code x C_u): one unit capacitor's charge a
*   code. When aq crosses the q inverter's threshold, bq falls, c rises, out falls;
*   xkpq then ties spq to vdd and aq completes its swing on a strong pull-up.
*   Only then may a rise: its pull-up (xcp, gate in, in series with xen, gate bq)
*   waits for bq, so b always falls after bq and the NAND's falling output edge
*   is q's alone, and a is back at vdd before in rises again.
*
* Ports
*   in      in   1.8 V CMOS, 1 GHz phase from a ckbuf (~40 ps edges); 29.2 fF (tt)
*   out     out  1.8 V CMOS, corrected phase, same polarity as in; design load 40 fF
*                (pulsegen inputs, two retimer clocks, a dutydet input (the
*                detector or its dummy), wire)
*   t0..t4  in   1.8 V CMOS, static trim code, t4 the MSB; t_k drives the gates of
*                2^k bank switches (0.42 / 0.15 um each) and one inverter (0.42 /
*                0.15 um) whose output holds the deselected legs at vss
*   vbn     in   analog, pull-down mirror gate from dccbias, about 0.96 V at tt
*                (gates of nd = 18 units, 0.42 / 0.6 um)
*   vbp     in   analog, ramp mirror gate from dccbias, about 0.48 V at tt
*                (gates of npq = 56 units, 1 / 0.5 um)
*   vdd     supply 1.8 V;  vss ground
*
* Sizing (tt; L = 0.15 um except the mirrors and the bank's capacitors)
*   The step. The falling delay grows by dt = C_u V_q / I_q a code, C_u one unit's
*     capacitance, V_q the q inverter's threshold (about vdd / 2), I_q the ramp
*     current. I_q = npq x 10.7 uA = 0.60 mA: 56 mirror units as dccbias's pfet
*     diode units, each a copy of Iref / (6 x 0.94) (dccbias header), so I_q
*     follows the lane's reference current (60.3 / 59.0 / 61.8 uA at tt / ss / ff,
*     dcc_tb) and not the devices. C_u is an nfet_01v8_lvt of 0.5 x 0.4 um, gate
*     at vdd, source and drain on the leg (1.66 fF of oxide; about 3 fF with its
*     overlap and the leg's switch and hold-down junctions, from the measured
*     step): in inversion over the whole ramp (the leg runs from 0 V to V_q, its
*     gate about 1 V above it; the lvt device's lower threshold keeps it so at
*     1.71 V), so its charge follows the gate oxide (+/- 3.7 % between the kit's
*     ss and ff) and not the MIM's corner (+33 / -24 % for a unit this small).
*     dt = 3 fF x 0.9 V / 0.60 mA = 4.5 ps, 0.45 % of the period; dcc_tb: 0.35 ..
*     0.49 % at tt.
*   Why no switch carries the bank's charge: each leg's own switch carries its own
*     leg's share of I_q (at most 16 / 31 of it), across 0.42 um per unit, so a leg
*     lags aq by R_sw C_u (a few ps), a time and not a loss of charge that grows
*     with the switch's resistance; and the bank sits on aq, which no rising-edge
*     device sees, so it stays joined through the whole period.
*   The ramp switch xcpq 8 um: wide enough that the mirror, not the switch, sets
*     I_q at ss (spq at 1.43 / 1.47 / 1.47 V when aq crosses vdd / 2 at ss / tt /
*     ff: 0.28 .. 0.42 V across the mirror). xcnq 6 um: discharges aq with the
*     whole bank (code 31, about 100 fF) early in the high half: bq rises 65 ..
*     125 ps before b at codes 0 and 31 (a probe deck of dcc_tb's 50 % copy, 45 and
*     55 % in, at tt_1v80_25C, ss_1v71_85C, ss devices 1.71 V 0 C and ff devices
*     1.89 V 85 C; local, not in the tree), fastest at ff 85 C.
*   The q inverter 6 / 8 um: its pfet raises bq early on the rising edge; its nfet
*     drives bq's fall (the NAND's pfet xpa, the enable xen, xkpq, xna2). It and
*     npq set code 16's place: code 16 within -0.77 .. +0.60 % of no correction on
*     dcc_tb over the points below, so that 45 % and 55 % inputs end 3 .. 8 codes
*     from either end of the range.
*   Hold-downs: a deselected leg is held at vss by an nfet on not t_k (0.42 um a
*     unit, so every unit carries the same junction and the steps stay equal), so
*     that no node of the bank floats and the operating point is defined at every
*     code.
*   The rising-edge stage keeps the earlier dcc's rising path: the core nfet xcn
*     2 um on the starved pull-down (nd = 18 units of 0.42 / 0.6 um behind 18
*     always-on 0.42 um series devices; sn 0.43 V, mn 0.38 V when a crosses vdd / 2),
*     the keeper xkn 2 um (sn to vss once a is low), the first inverter 5 / 4 um.
*     Its delay from the ckbuf's input to out is that of the earlier dcc within
*     -2.0 .. +1.8 ps at the seven points below (dcc_tb, tpd_rise_buf_c16_ps): nd
*     sets its Iref-flat part (a's starved fall), two load devices its gate-delay
*     part, which slows with the devices: xdum, an off nfet of 3 um (its drain
*     junction on a), and xdb, a 9 um nfet gate on b (drain, source and body at
*     vss). Without them the edge came 20 .. 40 ps early and tracked the corners
*     otherwise (exploration decks, not kept).
*   The pull-up of a: xcp 6 um (gate in) in series with the enable xen 8 um (gate
*     bq); xrp 1 um (gate in) holds sp at vss while in is high, so that sp holds
*     no charge for a when in falls and a stays low until bq falls; xkp 6 um (gate
*     b) ties sp to vdd once a is high. a rises 48 .. 86 ps after bq falls (the
*     probe deck above) and is back at vdd before in rises: rise_spread_ps (the
*     rising edge over the 32 codes, worst of 45 / 50 / 55 % in) is 0.4 .. 0.8 ps
*     at the tt and ff points below, 2.7 ps at ss_1v71_85C and 5.0 ps at ss
*     devices, 1.71 V, 0 C, where a 55 % input at the top codes (a case the duty
*     loop never picks) leaves a the least time to rise.
*   The NAND: xna1 (gate b, at the output) and xna2 (gate bq, at vss) 4 um each,
*     so that the late input b switches the stack whose lower half is already on;
*     xpa 4.8 um (gate bq) raises c on the falling edge, xpb 2.4 um (gate b). xnk
*     0.42 um (gate c) holds the stack's middle node at vss while c is high, so it
*     never floats. Then 5 x (1 / 2.4) to out, as the earlier dcc.
*   Mismatch: every multi-finger device carries mult = m
*     (notes/clk-dcc-mismatch-mult.md).
*   Devices: 50 MOSFET cards: 12 in the rising-edge stage, 6 in the falling-edge
*     ramp, 25 in the bank (5 switches, 5 capacitors, 5 hold-downs, 5 inverters of
*     two), 7 in the NAND and the output.
*
* Measured (benches/blocks/dcc_tb.sp, schematic, 1 GHz, input through a ckbuf,
* 40 fF load, three dcc (45 / 50 / 55 % in) on one dccbias fed from the lane's
* bias block at 100 uA; codes 0 .. 31, one transient a code; this netlist. "The
* earlier dcc": the lane's dcc before this topology, on which the timing plan
* was set, run locally on the same deck with only its rising-edge measures, whose
* nodes it has):
*   tt_1v80_25C: code 16 error -0.17 % (50 % in: 49.92 % at the pins); codes 0 ..
*     31: 42.91 .. 56.97 % (-6.85 / +7.21 % around code 16); steps 0.35 .. 0.49 %
*     a code; monotonic; 45 % in (44.92 % at the pins): best code 26, 49.83 %;
*     55 % in: best code 6, 50.14 %; delay 247.5 ps rising (422.7 ps from the
*     ckbuf's input; the earlier dcc 422.5 ps), 245.8 ps falling (code 16);
*     rise_spread_ps 0.76 ps; output edges 40.0 / 34.3 ps; input 29.2 fF; supply
*     530 uA a dcc at 1 GHz (code 16, bias apart); a's fall 104 ps, aq's rise
*     139 ps (20-80 %); nodes 1.966 V highest, -0.277 V lowest
*   ss_1v71_85C: code 16 error -0.77 %; codes 0 .. 31 41.51 .. 56.23 % (-7.16 /
*     +7.56 %); steps 0.38 .. 0.51 %; monotonic; 45 % (44.45 % at the pins) ->
*     28, 49.85 %; 55 % (54.45 %) -> 8, 49.79 %; delay 306.3 / 298.6 ps (531.8 ps
*     from the ckbuf's input; the earlier dcc 533.8 ps); rise_spread_ps 2.74 ps;
*     edges 47.3 / 44.8 ps; 506 uA; nodes 1.868 / -0.245 V
*   ff_1v89_0C: code 16 error -0.36 %; codes 0 .. 31 43.62 .. 56.73 % (-6.24 /
*     +6.87 %); steps 0.29 .. 0.46 %; monotonic; 45 % (45.22 % at the pins) ->
*     26, 49.83 %; 55 % (55.22 %) -> 5, 50.16 %; delay 200.9 / 197.3 ps (343.2 ps
*     from the ckbuf's input; the earlier dcc 345.1 ps); rise_spread_ps 0.54 ps;
*     edges 35.6 / 27.8 ps; 563 uA; nodes 2.054 V (a and b; the earlier dcc:
*     2.039 V on its node a, note "dcc, attempt 2") / -0.314 V (sp)
*   The cross points (the corner's devices, supply and resistor / capacitor corner
*   at the other temperature; the same deck through a local wrapper of
*   benches/run_block.py whose header is benches/corners.py header_of(), not in
*   the tree): code 16 error, range around code 16, steps, best codes 45 / 55 %,
*   from the ckbuf's input to the rising output (the earlier dcc in brackets), rise
*   spread:
*     tt devices, 1.80 V, 0 C: -0.33 %, -6.93 / +7.21 %, 0.36 .. 0.49 %, 26 / 6,
*       422.0 ps, 0.79 ps
*     tt devices, 1.80 V, 85 C: +0.14 %, -6.68 / +7.22 %, 0.33 .. 0.49 %, 26 / 5,
*       425.5 ps (427.2), 0.68 ps
*     tt devices, 1.89 V, 85 C: +0.55 %, -6.70 / +7.37 %, 0.32 .. 0.50 %, 25 / 5,
*       398.7 ps (400.6), 0.59 ps
*     ss devices, 1.71 V, 0 C: -0.94 %, -7.62 / +7.73 %, 0.42 .. 0.53 %, 27 / 8,
*       534.1 ps (532.3), 5.04 ps
*     ff devices, 1.89 V, 85 C: +0.60 %, -6.31 / +6.99 %, 0.30 .. 0.47 %, 25 / 3,
*       352.8 ps (354.4), 0.38 ps
*   Bias lines over a period at code 16 (tt): vbn 0.964 .. 0.971 V, vbp 0.460 ..
*     0.490 V.
* Measured in the lane's clock path (bench duty, `signoff sim signoff/lane.toml duty
* --corner C --at duty_in_pct=D --at temp=T --at vdd=V --samples 0`; the clock
* path's characterisation, dcc_shift_pct at codes 0 / 16 / 31 with 50 % injected,
* then the code the logic's duty loop found and the corrected duty):
*   tt_1v80_25C: -7.13 / -0.04 / +7.64 %; 45 % in: code 26, 49.95 %; 55 %: code 5,
*     49.76 %
*   ss_1v71_85C: -8.45 / -1.18 / +6.71 %; 45 %: 28, 49.85 %; 55 %: 8, 49.94 %
*   ff_1v89_0C: -6.37 / +0.13 / +7.56 %; 45 %: 26, 50.06 %; 55 %: 4, 49.86 %
*   tt devices, 85 C, 1.80 V: 45 %: 26, 49.97 %; 55 %: 4, 49.51 %; 1.89 V: 45 %:
*     25, 50.10 %; 55 %: 3, 49.46 %
*   ff devices, 1.89 V, 85 C: 45 %: 24, 49.68 %; 55 %: 1, 49.48 %
*   ss devices, 1.71 V, 0 C: 45 %: 27, 49.91 %; 55 %: 7, 49.64 %
*   tt_1v80_25C, five mismatch samples (--samples 5): 45 %: codes 25 .. 27,
*     49.37 .. 50.51 %; 55 %: codes 4 .. 5, 49.15 .. 49.79 %
*   Not measured here: jitter and supply sensitivity.
*
* Bench: benches/blocks/dcc_tb.sp (duty and both edge delays against code at
*   45 / 50 / 55 % input, rise_spread_ps, range, steps, monotonicity, edges,
*   input capacitance, bias, headroom and node extremes); benches/clockpath.py
*   (the lane's clock path, bench duty).

.subckt dcc in out t0 t1 t2 t3 t4 vbn vbp vdd vss
.param lch = 0.15
* mirror units: the same devices as dccbias's diode units
.param wmn = 0.42
.param lmn = 0.6
.param wmp = 1
.param lmp = 0.5
* rising-edge stage: pull-down units, its always-on series device, keeper, core
.param nd = 18
.param wsn = 0.42
.param wkn = 2
.param wcn = 2
* pull-up of a: core pfet, the enable on bq, sp's reset and keeper
.param wcp = 6
.param wen = 8
.param wrp = 1
.param wkp = 6
* first inverter, and the loads on a and b that set the rising edge's corner tracking
.param wn2 = 5
.param wp2 = 4
.param wdum = 3
.param wdb = 9
* falling-edge stage: pull-down, ramp switch, ramp mirror units, keeper, inverter
.param wcnq = 6
.param wcpq = 8
.param npq = 56
.param wkpq = 4
.param wn2q = 6
.param wp2q = 8
* bank: a unit's switch width, its MOS capacitor (W, L) and its hold-down
.param wsw = 0.42
.param wcw = 0.5
.param wcl = 0.40
.param wpk = 0.42
* trim-bit inverters (drive the hold-downs only)
.param wti = 0.42
* merge: NAND stack, its pfets, the stack node's hold, output inverter
.param wna = 4
.param wpa = 4.8
.param wpb = 2.4
.param wnk = 0.42
.param m4 = 5
.param wn = 1
.param wp = 2.4

* ---- rising-edge stage: a falls on the fixed, starved pull-down
xcn a in sn vss sky130_fd_pr__nfet_01v8 w={wcn} l={lch} ad={0.29*wcn} as={0.29*wcn} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xmn mn vbn vss vss sky130_fd_pr__nfet_01v8 w={wmn} l={lmn} m={nd} mult={nd} ad={0.29*wmn} as={0.29*wmn} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xsn sn vdd mn vss sky130_fd_pr__nfet_01v8 w={wsn} l={lch} m={nd} mult={nd} ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
* keeper: sn to vss once a is low
xkn sn b vss vss sky130_fd_pr__nfet_01v8 w={wkn} l={lch} ad={0.29*wkn} as={0.29*wkn} pd={2*(wkn+0.29)} ps={2*(wkn+0.29)}
* a's pull-up waits for bq: xcp (gate in) in series with the enable xen (gate bq);
* sp held at vss while in is high (xrp), tied to vdd once a is high (xkp)
xcp a in sp vdd sky130_fd_pr__pfet_01v8 w={wcp} l={lch} ad={0.29*wcp} as={0.29*wcp} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
xrp sp in vss vss sky130_fd_pr__nfet_01v8 w={wrp} l={lch} ad={0.29*wrp} as={0.29*wrp} pd={2*(wrp+0.29)} ps={2*(wrp+0.29)}
xen sp bq vdd vdd sky130_fd_pr__pfet_01v8 w={wen} l={lch} ad={0.29*wen} as={0.29*wen} pd={2*(wen+0.29)} ps={2*(wen+0.29)}
xkp sp b vdd vdd sky130_fd_pr__pfet_01v8 w={wkp} l={lch} ad={0.29*wkp} as={0.29*wkp} pd={2*(wkp+0.29)} ps={2*(wkp+0.29)}
* loads that hold the rising edge's delay to the timing plan's: an off nfet's
* drain on a, an nfet gate on b (drain, source and body at vss)
xdum a vss vss vss sky130_fd_pr__nfet_01v8 w={wdum} l={lch} ad={0.29*wdum} as={0.29*wdum} pd={2*(wdum+0.29)} ps={2*(wdum+0.29)}
xdb vss b vss vss sky130_fd_pr__nfet_01v8 w={wdb} l={lch} ad={0.29*wdb} as={0.29*wdb} pd={2*(wdb+0.29)} ps={2*(wdb+0.29)}
* first inverter a -> b
xn2 b a vss vss sky130_fd_pr__nfet_01v8 w={wn2} l={lch} ad={0.29*wn2} as={0.29*wn2} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
xp2 b a vdd vdd sky130_fd_pr__pfet_01v8 w={wp2} l={lch} ad={0.29*wp2} as={0.29*wp2} pd={2*(wp2+0.29)} ps={2*(wp2+0.29)}

* ---- falling-edge stage: aq falls at once, rises on the ramp mirror's current
xcnq aq in vss vss sky130_fd_pr__nfet_01v8 w={wcnq} l={lch} ad={0.29*wcnq} as={0.29*wcnq} pd={2*(wcnq+0.29)} ps={2*(wcnq+0.29)}
xcpq aq in spq vdd sky130_fd_pr__pfet_01v8 w={wcpq} l={lch} ad={0.29*wcpq} as={0.29*wcpq} pd={2*(wcpq+0.29)} ps={2*(wcpq+0.29)}
xmpq spq vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wmp} l={lmp} m={npq} mult={npq} ad={0.29*wmp} as={0.29*wmp} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
* keeper: spq to vdd once aq is high
xkpq spq bq vdd vdd sky130_fd_pr__pfet_01v8 w={wkpq} l={lch} ad={0.29*wkpq} as={0.29*wkpq} pd={2*(wkpq+0.29)} ps={2*(wkpq+0.29)}
* q inverter aq -> bq
xn2q bq aq vss vss sky130_fd_pr__nfet_01v8 w={wn2q} l={lch} ad={0.29*wn2q} as={0.29*wn2q} pd={2*(wn2q+0.29)} ps={2*(wn2q+0.29)}
xp2q bq aq vdd vdd sky130_fd_pr__pfet_01v8 w={wp2q} l={lch} ad={0.29*wp2q} as={0.29*wp2q} pd={2*(wp2q+0.29)} ps={2*(wp2q+0.29)}

* ---- the bank on aq: leg k = 2^k units, each a switch on t_k, an lvt nfet
* capacitor (gate at vdd, channel on the leg) and a hold-down on not t_k
xs0 aq t0 c0 vss sky130_fd_pr__nfet_01v8 w={wsw} l={lch} m=1 mult=1 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xs1 aq t1 c1 vss sky130_fd_pr__nfet_01v8 w={wsw} l={lch} m=2 mult=2 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xs2 aq t2 c2 vss sky130_fd_pr__nfet_01v8 w={wsw} l={lch} m=4 mult=4 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xs3 aq t3 c3 vss sky130_fd_pr__nfet_01v8 w={wsw} l={lch} m=8 mult=8 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xs4 aq t4 c4 vss sky130_fd_pr__nfet_01v8 w={wsw} l={lch} m=16 mult=16 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xc0 c0 vdd c0 vss sky130_fd_pr__nfet_01v8_lvt w={wcw} l={wcl} m=1 mult=1 ad={0.29*wcw} as={0.29*wcw} pd={2*(wcw+0.29)} ps={2*(wcw+0.29)}
xc1 c1 vdd c1 vss sky130_fd_pr__nfet_01v8_lvt w={wcw} l={wcl} m=2 mult=2 ad={0.29*wcw} as={0.29*wcw} pd={2*(wcw+0.29)} ps={2*(wcw+0.29)}
xc2 c2 vdd c2 vss sky130_fd_pr__nfet_01v8_lvt w={wcw} l={wcl} m=4 mult=4 ad={0.29*wcw} as={0.29*wcw} pd={2*(wcw+0.29)} ps={2*(wcw+0.29)}
xc3 c3 vdd c3 vss sky130_fd_pr__nfet_01v8_lvt w={wcw} l={wcl} m=8 mult=8 ad={0.29*wcw} as={0.29*wcw} pd={2*(wcw+0.29)} ps={2*(wcw+0.29)}
xc4 c4 vdd c4 vss sky130_fd_pr__nfet_01v8_lvt w={wcw} l={wcl} m=16 mult=16 ad={0.29*wcw} as={0.29*wcw} pd={2*(wcw+0.29)} ps={2*(wcw+0.29)}
* not t_k, for the hold-downs alone
xin0 tb0 t0 vss vss sky130_fd_pr__nfet_01v8 w={wti} l={lch} ad={0.29*wti} as={0.29*wti} pd={2*(wti+0.29)} ps={2*(wti+0.29)}
xip0 tb0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w={wti} l={lch} ad={0.29*wti} as={0.29*wti} pd={2*(wti+0.29)} ps={2*(wti+0.29)}
xin1 tb1 t1 vss vss sky130_fd_pr__nfet_01v8 w={wti} l={lch} ad={0.29*wti} as={0.29*wti} pd={2*(wti+0.29)} ps={2*(wti+0.29)}
xip1 tb1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w={wti} l={lch} ad={0.29*wti} as={0.29*wti} pd={2*(wti+0.29)} ps={2*(wti+0.29)}
xin2 tb2 t2 vss vss sky130_fd_pr__nfet_01v8 w={wti} l={lch} ad={0.29*wti} as={0.29*wti} pd={2*(wti+0.29)} ps={2*(wti+0.29)}
xip2 tb2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w={wti} l={lch} ad={0.29*wti} as={0.29*wti} pd={2*(wti+0.29)} ps={2*(wti+0.29)}
xin3 tb3 t3 vss vss sky130_fd_pr__nfet_01v8 w={wti} l={lch} ad={0.29*wti} as={0.29*wti} pd={2*(wti+0.29)} ps={2*(wti+0.29)}
xip3 tb3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w={wti} l={lch} ad={0.29*wti} as={0.29*wti} pd={2*(wti+0.29)} ps={2*(wti+0.29)}
xin4 tb4 t4 vss vss sky130_fd_pr__nfet_01v8 w={wti} l={lch} ad={0.29*wti} as={0.29*wti} pd={2*(wti+0.29)} ps={2*(wti+0.29)}
xip4 tb4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w={wti} l={lch} ad={0.29*wti} as={0.29*wti} pd={2*(wti+0.29)} ps={2*(wti+0.29)}
* a deselected leg held at vss
xpk0 c0 tb0 vss vss sky130_fd_pr__nfet_01v8 w={wpk} l={lch} m=1 mult=1 ad={0.29*wpk} as={0.29*wpk} pd={2*(wpk+0.29)} ps={2*(wpk+0.29)}
xpk1 c1 tb1 vss vss sky130_fd_pr__nfet_01v8 w={wpk} l={lch} m=2 mult=2 ad={0.29*wpk} as={0.29*wpk} pd={2*(wpk+0.29)} ps={2*(wpk+0.29)}
xpk2 c2 tb2 vss vss sky130_fd_pr__nfet_01v8 w={wpk} l={lch} m=4 mult=4 ad={0.29*wpk} as={0.29*wpk} pd={2*(wpk+0.29)} ps={2*(wpk+0.29)}
xpk3 c3 tb3 vss vss sky130_fd_pr__nfet_01v8 w={wpk} l={lch} m=8 mult=8 ad={0.29*wpk} as={0.29*wpk} pd={2*(wpk+0.29)} ps={2*(wpk+0.29)}
xpk4 c4 tb4 vss vss sky130_fd_pr__nfet_01v8 w={wpk} l={lch} m=16 mult=16 ad={0.29*wpk} as={0.29*wpk} pd={2*(wpk+0.29)} ps={2*(wpk+0.29)}

* ---- merge: c = nand(b, bq), out = not c; b's nfet at the output, bq's at vss;
* the stack's middle node held at vss while c is high
xna1 c b nx vss sky130_fd_pr__nfet_01v8 w={wna} l={lch} ad={0.29*wna} as={0.29*wna} pd={2*(wna+0.29)} ps={2*(wna+0.29)}
xna2 nx bq vss vss sky130_fd_pr__nfet_01v8 w={wna} l={lch} ad={0.29*wna} as={0.29*wna} pd={2*(wna+0.29)} ps={2*(wna+0.29)}
xnk nx c vss vss sky130_fd_pr__nfet_01v8 w={wnk} l={lch} ad={0.29*wnk} as={0.29*wnk} pd={2*(wnk+0.29)} ps={2*(wnk+0.29)}
xpa c bq vdd vdd sky130_fd_pr__pfet_01v8 w={wpa} l={lch} ad={0.29*wpa} as={0.29*wpa} pd={2*(wpa+0.29)} ps={2*(wpa+0.29)}
xpb c b vdd vdd sky130_fd_pr__pfet_01v8 w={wpb} l={lch} ad={0.29*wpb} as={0.29*wpb} pd={2*(wpb+0.29)} ps={2*(wpb+0.29)}
xn4 out c vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lch} m={m4} mult={m4} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp4 out c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lch} m={m4} mult={m4} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dcc
