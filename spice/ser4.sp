* ser4: 4:1 latch-less CMOS serialiser, four 250 Mb/s bits in, one 1 Gb/s stream out
*
* What it does
*   Takes d0..d3 on the rising edge of ld (250 MHz load clock) and sends them on q
*   as four 1 ns bits, d0 first, each in a window cut by the edges of the 250 MHz
*   quadrature phases (technique: "Design of a DAC-based Cryo-CMOS 51.2 Gb/s PAM4
*   Wireline Transmitter", N. Fakkel, TU Delft, 2021, chapter 5: selection by the
*   clock edges themselves, with the inputs staggered so none changes while selected).
*
* Topology
*   ld -> 2 inverters (ldb, ldi)        phase -> inverter (local complement), one per rank-2 flop
*
*   d0 -[FF ld]- f0 -[FF ck180]- e0 -\
*   d1 -[FF ld]- f1 -[FF ck270]- e1 --\  four clocked inverters   y
*   d2 -[FF ld]- f2 -[FF ck0  ]- e2 ---> (3-high stacks) ---------+--inv--> q
*   d3 -[FF ld]- f3 -[FF ck90 ]- e3 --/
*
*   FF = ser4_dff, a static positive-edge master-slave flop (transmission gates,
*   clocked keepers; 16 devices). Branch k conducts in window k only:
*     window 0: ck0 & ck270   [0,1) ns     window 2: ck180 & ck90  [2,3) ns
*     window 1: ck90 & ck0    [1,2) ns     window 3: ck270 & ck180 [3,4) ns
*   (times after ck0 rises; NMOS on the two phases, PMOS on their complements,
*   which are the other two phases). Exactly one branch drives y at any time, so
*   y is never left floating except for the few ps of a phase crossing, and two
*   equal bits in a row leave y untouched (no glitch at the boundary).
*   Rank 2 retimes e_k on the phase that rises 2 ns after window k opens: e_k
*   changes 1 ns after its window closes and 2 ns before it reopens. Rank 1 (ld)
*   must change between the rank-2 edges at 1 ns (ck90, e3) and 2 ns (ck180, e0).
*
* Ports
*   d0..d3  in   1.8 V CMOS, 250 Mb/s bus bits, steady around the rising edge of ld
*   ld      in   1.8 V CMOS, 250 MHz load clock, rising edge takes the bus; its
*                rising edge must fall 0.75 .. 1.68 ns after ck0 rises (tt), nominal 1.2 ns
*   ck0 ck90 ck180 ck270  in  1.8 V CMOS, 250 MHz quadrature phases, 50 % duty,
*                phase k rises k ns after ck0
*   q       out  1.8 V CMOS, 1 Gb/s: bit k of the word taken by ld in [k, k+1) ns after
*                the ck0 edge that follows that ld edge by 2.8 ns (about), plus the
*                selector delay; design load 10 fF (one retime d input and wire)
*   vdd     supply 1.8 V;  vss ground
*
* Timing and sizes (L = 0.15 um)
*   Selector delay: phase edge (50 ps) through a 3-high stack, R ~ 3 x 2.7 kohm.um /
*   1.5 um ~ 5.4 kohm into y (~12 fF: four branch drains and the output gate),
*   tau ~ 65 ps, then the output inverter (1.5/3 um) into 10 fF + its own drain:
*   measured 173..192 ps from the opening phase edge to q at vdd/2, 20-80 % edges
*   53..55 ps (ser4_tb, tt_1v80_25C). PMOS stacks 2.5 x the NMOS width to match rise
*   and fall.
*   Rank-2 flop: Tcq ~ 0.2 ns, so e_k settles 1.2 ns after its window closes.
*   ld window: t_ld + Tcq(rank 1) must lie in (1 ns + hold, 2 ns - setup) of the
*   rank-2 flops; measured 0.75 .. 1.68 ns, centre 1.21 ns (ser4_tb, tt_1v80_25C).
*   Latency ld -> first bit (d0 at vdd/2 on q): 4 ns - t_ld + selector delay,
*   measured 2.88 ns at t_ld = 1.29 ns (ser4_tb, tt_1v80_25C).
*   Flops at 250 MHz use minimum devices (0.42 / 0.84 um); local clock inverters
*   0.6 / 1.2 um keep the ld pin at one gate (2.3 fF).
*   Devices: 8 flops x 16 + 12 clock inverter devices + 24 selector + 2 output = 166.
*   Also measured (ser4_tb, tt_1v80_25C): 0 errors in 64 bits, worst excursion at a
*   boundary where the bit does not change 7 mV, input capacitance d0 4.5 fF, ck0
*   15.8 fF. Behind four retimer inputs (23 fF, serpath_tb, tt_1v80_25C) the selector
*   delay grows to 193.9..220.5 ps on the lane's ckbuf phases (202..234 ps on the
*   bench's former two-inverter stand-ins); 251.1..303.2 ps at ss_1v71_85C.
*
*   Input flops at the lane's pins (benches/blocks/ser4in_tb.sp, schematic: the
*   lane's load buffer on ld, its 30 fF of wire and eight ld pins), rising /
*   falling data, against the ld pin's rising edge: setup -220 / -180 ps, hold
*   210 / 190 ps at tt_1v80_25C (load buffer 179 ps); -290 / -230 and 260 / 240 ps
*   at ss_1v71_85C (231 ps); -180 / -150 and 170 / 150 ps at ff_1v89_0C (146 ps).
*   The capture follows ld by the load buffer and this cell's two inverters, so
*   the bus may settle after the ld pin's edge and must hold longer than it.
*
* Benches: benches/blocks/ser4_tb.sp (bits, glitches, edges, clock-to-q, input
*   capacitance, ld window); benches/blocks/serpath_tb.sp (into four retimers);
*   benches/blocks/ser4in_tb.sp (setup and hold of the input flops at the lane's
*   pins).
*
* positive-edge master-slave flop: transmission gates and clocked keepers, static
* ck and ckb come from the parent (shared); q = d after the rising edge of ck
.subckt ser4_dff d ck ckb q vdd vss
.param f_l=0.15
.param f_wn=0.42
.param f_wp=0.84
.param f_wk=0.42
* master: transmission gate open while ck is low, inverter, keeper on while ck is high
Xtmn a ckb d vss sky130_fd_pr__nfet_01v8 w={f_wn} l={f_l} ad={0.29*f_wn} as={0.29*f_wn} pd={2*(f_wn+0.29)} ps={2*(f_wn+0.29)}
Xtmp a ck d vdd sky130_fd_pr__pfet_01v8 w={f_wn} l={f_l} ad={0.29*f_wn} as={0.29*f_wn} pd={2*(f_wn+0.29)} ps={2*(f_wn+0.29)}
Xman ab a vss vss sky130_fd_pr__nfet_01v8 w={f_wn} l={f_l} ad={0.29*f_wn} as={0.29*f_wn} pd={2*(f_wn+0.29)} ps={2*(f_wn+0.29)}
Xmap ab a vdd vdd sky130_fd_pr__pfet_01v8 w={f_wp} l={f_l} ad={0.29*f_wp} as={0.29*f_wp} pd={2*(f_wp+0.29)} ps={2*(f_wp+0.29)}
Xkmn1 a ck kmn vss sky130_fd_pr__nfet_01v8 w={f_wk} l={f_l} ad={0.29*f_wk} as={0.29*f_wk} pd={2*(f_wk+0.29)} ps={2*(f_wk+0.29)}
Xkmn2 kmn ab vss vss sky130_fd_pr__nfet_01v8 w={f_wk} l={f_l} ad={0.29*f_wk} as={0.29*f_wk} pd={2*(f_wk+0.29)} ps={2*(f_wk+0.29)}
Xkmp1 a ckb kmp vdd sky130_fd_pr__pfet_01v8 w={f_wk*2} l={f_l} ad={0.29*f_wk*2} as={0.29*f_wk*2} pd={2*(f_wk*2+0.29)} ps={2*(f_wk*2+0.29)}
Xkmp2 kmp ab vdd vdd sky130_fd_pr__pfet_01v8 w={f_wk*2} l={f_l} ad={0.29*f_wk*2} as={0.29*f_wk*2} pd={2*(f_wk*2+0.29)} ps={2*(f_wk*2+0.29)}
* slave: transmission gate open while ck is high, inverter to q, keeper on while ck is low
Xtsn s ck ab vss sky130_fd_pr__nfet_01v8 w={f_wn} l={f_l} ad={0.29*f_wn} as={0.29*f_wn} pd={2*(f_wn+0.29)} ps={2*(f_wn+0.29)}
Xtsp s ckb ab vdd sky130_fd_pr__pfet_01v8 w={f_wn} l={f_l} ad={0.29*f_wn} as={0.29*f_wn} pd={2*(f_wn+0.29)} ps={2*(f_wn+0.29)}
Xqn q s vss vss sky130_fd_pr__nfet_01v8 w={f_wn} l={f_l} ad={0.29*f_wn} as={0.29*f_wn} pd={2*(f_wn+0.29)} ps={2*(f_wn+0.29)}
Xqp q s vdd vdd sky130_fd_pr__pfet_01v8 w={f_wp} l={f_l} ad={0.29*f_wp} as={0.29*f_wp} pd={2*(f_wp+0.29)} ps={2*(f_wp+0.29)}
Xksn1 s ckb ksn vss sky130_fd_pr__nfet_01v8 w={f_wk} l={f_l} ad={0.29*f_wk} as={0.29*f_wk} pd={2*(f_wk+0.29)} ps={2*(f_wk+0.29)}
Xksn2 ksn q vss vss sky130_fd_pr__nfet_01v8 w={f_wk} l={f_l} ad={0.29*f_wk} as={0.29*f_wk} pd={2*(f_wk+0.29)} ps={2*(f_wk+0.29)}
Xksp1 s ck ksp vdd sky130_fd_pr__pfet_01v8 w={f_wk*2} l={f_l} ad={0.29*f_wk*2} as={0.29*f_wk*2} pd={2*(f_wk*2+0.29)} ps={2*(f_wk*2+0.29)}
Xksp2 ksp q vdd vdd sky130_fd_pr__pfet_01v8 w={f_wk*2} l={f_l} ad={0.29*f_wk*2} as={0.29*f_wk*2} pd={2*(f_wk*2+0.29)} ps={2*(f_wk*2+0.29)}
.ends ser4_dff

.subckt ser4 d0 d1 d2 d3 ld ck0 ck90 ck180 ck270 q vdd vss
.param s4_l=0.15
.param s4_wfn=0.42
.param s4_wfp=0.84
.param s4_wfk=0.42
.param s4_wcn=0.6
.param s4_wcp={s4_wcn*2}
.param s4_wmn=1.5
.param s4_wmp={s4_wmn*2.5}
.param s4_won=1.5
.param s4_wop={s4_won*2}

* load clock: two local inverters, so the ld pin sees one gate
Xld1n ldb ld vss vss sky130_fd_pr__nfet_01v8 w={s4_wcn} l={s4_l} ad={0.29*s4_wcn} as={0.29*s4_wcn} pd={2*(s4_wcn+0.29)} ps={2*(s4_wcn+0.29)}
Xld1p ldb ld vdd vdd sky130_fd_pr__pfet_01v8 w={s4_wcp} l={s4_l} ad={0.29*s4_wcp} as={0.29*s4_wcp} pd={2*(s4_wcp+0.29)} ps={2*(s4_wcp+0.29)}
Xld2n ldi ldb vss vss sky130_fd_pr__nfet_01v8 w={s4_wcn} l={s4_l} ad={0.29*s4_wcn} as={0.29*s4_wcn} pd={2*(s4_wcn+0.29)} ps={2*(s4_wcn+0.29)}
Xld2p ldi ldb vdd vdd sky130_fd_pr__pfet_01v8 w={s4_wcp} l={s4_l} ad={0.29*s4_wcp} as={0.29*s4_wcp} pd={2*(s4_wcp+0.29)} ps={2*(s4_wcp+0.29)}

* first rank: the four bus bits on the rising edge of ld
Xr1_0 d0 ldi ldb f0 vdd vss ser4_dff
Xr1_1 d1 ldi ldb f1 vdd vss ser4_dff
Xr1_2 d2 ldi ldb f2 vdd vss ser4_dff
Xr1_3 d3 ldi ldb f3 vdd vss ser4_dff

* second rank: bit k again on the phase that rises 2 ns after its window opens,
* so each selector input changes midway through the 3 ns it is not selected
* (d0 on ck180, d1 on ck270, d2 on ck0, d3 on ck90); local complements of the phases
Xcb0n ck180b ck180 vss vss sky130_fd_pr__nfet_01v8 w={s4_wcn} l={s4_l} ad={0.29*s4_wcn} as={0.29*s4_wcn} pd={2*(s4_wcn+0.29)} ps={2*(s4_wcn+0.29)}
Xcb0p ck180b ck180 vdd vdd sky130_fd_pr__pfet_01v8 w={s4_wcp} l={s4_l} ad={0.29*s4_wcp} as={0.29*s4_wcp} pd={2*(s4_wcp+0.29)} ps={2*(s4_wcp+0.29)}
Xcb1n ck270b ck270 vss vss sky130_fd_pr__nfet_01v8 w={s4_wcn} l={s4_l} ad={0.29*s4_wcn} as={0.29*s4_wcn} pd={2*(s4_wcn+0.29)} ps={2*(s4_wcn+0.29)}
Xcb1p ck270b ck270 vdd vdd sky130_fd_pr__pfet_01v8 w={s4_wcp} l={s4_l} ad={0.29*s4_wcp} as={0.29*s4_wcp} pd={2*(s4_wcp+0.29)} ps={2*(s4_wcp+0.29)}
Xcb2n ck0b ck0 vss vss sky130_fd_pr__nfet_01v8 w={s4_wcn} l={s4_l} ad={0.29*s4_wcn} as={0.29*s4_wcn} pd={2*(s4_wcn+0.29)} ps={2*(s4_wcn+0.29)}
Xcb2p ck0b ck0 vdd vdd sky130_fd_pr__pfet_01v8 w={s4_wcp} l={s4_l} ad={0.29*s4_wcp} as={0.29*s4_wcp} pd={2*(s4_wcp+0.29)} ps={2*(s4_wcp+0.29)}
Xcb3n ck90b ck90 vss vss sky130_fd_pr__nfet_01v8 w={s4_wcn} l={s4_l} ad={0.29*s4_wcn} as={0.29*s4_wcn} pd={2*(s4_wcn+0.29)} ps={2*(s4_wcn+0.29)}
Xcb3p ck90b ck90 vdd vdd sky130_fd_pr__pfet_01v8 w={s4_wcp} l={s4_l} ad={0.29*s4_wcp} as={0.29*s4_wcp} pd={2*(s4_wcp+0.29)} ps={2*(s4_wcp+0.29)}
Xr2_0 f0 ck180 ck180b e0 vdd vss ser4_dff
Xr2_1 f1 ck270 ck270b e1 vdd vss ser4_dff
Xr2_2 f2 ck0 ck0b e2 vdd vss ser4_dff
Xr2_3 f3 ck90 ck90b e3 vdd vss ser4_dff

* selector: four clocked inverters into y, branch k conducts only in window k,
* window k = phase 90k (opens it, device next to y) AND phase 90(k-1) (closes it);
* the PMOS side takes the complementary phases. Data devices sit at the rails.
* window 0: ck0 and ck270 high (PMOS: ck180 and ck90 low)
Xw0n1 y ck0 w0na vss sky130_fd_pr__nfet_01v8 w={s4_wmn} l={s4_l} ad={0.29*s4_wmn} as={0.29*s4_wmn} pd={2*(s4_wmn+0.29)} ps={2*(s4_wmn+0.29)}
Xw0n2 w0na ck270 w0nb vss sky130_fd_pr__nfet_01v8 w={s4_wmn} l={s4_l} ad={0.29*s4_wmn} as={0.29*s4_wmn} pd={2*(s4_wmn+0.29)} ps={2*(s4_wmn+0.29)}
Xw0n3 w0nb e0 vss vss sky130_fd_pr__nfet_01v8 w={s4_wmn} l={s4_l} ad={0.29*s4_wmn} as={0.29*s4_wmn} pd={2*(s4_wmn+0.29)} ps={2*(s4_wmn+0.29)}
Xw0p1 y ck180 w0pa vdd sky130_fd_pr__pfet_01v8 w={s4_wmp} l={s4_l} ad={0.29*s4_wmp} as={0.29*s4_wmp} pd={2*(s4_wmp+0.29)} ps={2*(s4_wmp+0.29)}
Xw0p2 w0pa ck90 w0pb vdd sky130_fd_pr__pfet_01v8 w={s4_wmp} l={s4_l} ad={0.29*s4_wmp} as={0.29*s4_wmp} pd={2*(s4_wmp+0.29)} ps={2*(s4_wmp+0.29)}
Xw0p3 w0pb e0 vdd vdd sky130_fd_pr__pfet_01v8 w={s4_wmp} l={s4_l} ad={0.29*s4_wmp} as={0.29*s4_wmp} pd={2*(s4_wmp+0.29)} ps={2*(s4_wmp+0.29)}
* window 1: ck90 and ck0 high (PMOS: ck270 and ck180 low)
Xw1n1 y ck90 w1na vss sky130_fd_pr__nfet_01v8 w={s4_wmn} l={s4_l} ad={0.29*s4_wmn} as={0.29*s4_wmn} pd={2*(s4_wmn+0.29)} ps={2*(s4_wmn+0.29)}
Xw1n2 w1na ck0 w1nb vss sky130_fd_pr__nfet_01v8 w={s4_wmn} l={s4_l} ad={0.29*s4_wmn} as={0.29*s4_wmn} pd={2*(s4_wmn+0.29)} ps={2*(s4_wmn+0.29)}
Xw1n3 w1nb e1 vss vss sky130_fd_pr__nfet_01v8 w={s4_wmn} l={s4_l} ad={0.29*s4_wmn} as={0.29*s4_wmn} pd={2*(s4_wmn+0.29)} ps={2*(s4_wmn+0.29)}
Xw1p1 y ck270 w1pa vdd sky130_fd_pr__pfet_01v8 w={s4_wmp} l={s4_l} ad={0.29*s4_wmp} as={0.29*s4_wmp} pd={2*(s4_wmp+0.29)} ps={2*(s4_wmp+0.29)}
Xw1p2 w1pa ck180 w1pb vdd sky130_fd_pr__pfet_01v8 w={s4_wmp} l={s4_l} ad={0.29*s4_wmp} as={0.29*s4_wmp} pd={2*(s4_wmp+0.29)} ps={2*(s4_wmp+0.29)}
Xw1p3 w1pb e1 vdd vdd sky130_fd_pr__pfet_01v8 w={s4_wmp} l={s4_l} ad={0.29*s4_wmp} as={0.29*s4_wmp} pd={2*(s4_wmp+0.29)} ps={2*(s4_wmp+0.29)}
* window 2: ck180 and ck90 high (PMOS: ck0 and ck270 low)
Xw2n1 y ck180 w2na vss sky130_fd_pr__nfet_01v8 w={s4_wmn} l={s4_l} ad={0.29*s4_wmn} as={0.29*s4_wmn} pd={2*(s4_wmn+0.29)} ps={2*(s4_wmn+0.29)}
Xw2n2 w2na ck90 w2nb vss sky130_fd_pr__nfet_01v8 w={s4_wmn} l={s4_l} ad={0.29*s4_wmn} as={0.29*s4_wmn} pd={2*(s4_wmn+0.29)} ps={2*(s4_wmn+0.29)}
Xw2n3 w2nb e2 vss vss sky130_fd_pr__nfet_01v8 w={s4_wmn} l={s4_l} ad={0.29*s4_wmn} as={0.29*s4_wmn} pd={2*(s4_wmn+0.29)} ps={2*(s4_wmn+0.29)}
Xw2p1 y ck0 w2pa vdd sky130_fd_pr__pfet_01v8 w={s4_wmp} l={s4_l} ad={0.29*s4_wmp} as={0.29*s4_wmp} pd={2*(s4_wmp+0.29)} ps={2*(s4_wmp+0.29)}
Xw2p2 w2pa ck270 w2pb vdd sky130_fd_pr__pfet_01v8 w={s4_wmp} l={s4_l} ad={0.29*s4_wmp} as={0.29*s4_wmp} pd={2*(s4_wmp+0.29)} ps={2*(s4_wmp+0.29)}
Xw2p3 w2pb e2 vdd vdd sky130_fd_pr__pfet_01v8 w={s4_wmp} l={s4_l} ad={0.29*s4_wmp} as={0.29*s4_wmp} pd={2*(s4_wmp+0.29)} ps={2*(s4_wmp+0.29)}
* window 3: ck270 and ck180 high (PMOS: ck90 and ck0 low)
Xw3n1 y ck270 w3na vss sky130_fd_pr__nfet_01v8 w={s4_wmn} l={s4_l} ad={0.29*s4_wmn} as={0.29*s4_wmn} pd={2*(s4_wmn+0.29)} ps={2*(s4_wmn+0.29)}
Xw3n2 w3na ck180 w3nb vss sky130_fd_pr__nfet_01v8 w={s4_wmn} l={s4_l} ad={0.29*s4_wmn} as={0.29*s4_wmn} pd={2*(s4_wmn+0.29)} ps={2*(s4_wmn+0.29)}
Xw3n3 w3nb e3 vss vss sky130_fd_pr__nfet_01v8 w={s4_wmn} l={s4_l} ad={0.29*s4_wmn} as={0.29*s4_wmn} pd={2*(s4_wmn+0.29)} ps={2*(s4_wmn+0.29)}
Xw3p1 y ck90 w3pa vdd sky130_fd_pr__pfet_01v8 w={s4_wmp} l={s4_l} ad={0.29*s4_wmp} as={0.29*s4_wmp} pd={2*(s4_wmp+0.29)} ps={2*(s4_wmp+0.29)}
Xw3p2 w3pa ck0 w3pb vdd sky130_fd_pr__pfet_01v8 w={s4_wmp} l={s4_l} ad={0.29*s4_wmp} as={0.29*s4_wmp} pd={2*(s4_wmp+0.29)} ps={2*(s4_wmp+0.29)}
Xw3p3 w3pb e3 vdd vdd sky130_fd_pr__pfet_01v8 w={s4_wmp} l={s4_l} ad={0.29*s4_wmp} as={0.29*s4_wmp} pd={2*(s4_wmp+0.29)} ps={2*(s4_wmp+0.29)}

* output inverter: q = not y = the selected bit
Xon q y vss vss sky130_fd_pr__nfet_01v8 w={s4_won} l={s4_l} ad={0.29*s4_won} as={0.29*s4_won} pd={2*(s4_won+0.29)} ps={2*(s4_won+0.29)}
Xop q y vdd vdd sky130_fd_pr__pfet_01v8 w={s4_wop} l={s4_l} ad={0.29*s4_wop} as={0.29*s4_wop} pd={2*(s4_wop+0.29)} ps={2*(s4_wop+0.29)}
.ends ser4
