* dutydet: duty detector, up = 1 when phase 0 is high longer than half the period
*
* What it does
*   Compares the average of corrected phase 0 (ckp) with the average of the
*   complement of corrected phase 180 (ckn), once per rising edge of the 125 MHz
*   word clock clk, and holds the decision on up. With the same duty D on every
*   phase (a rise / fall imbalance of the shared clock path, what one shared dcc
*   code corrects), ckp is high D of the period and not(ckn) is high 1 - D, so
*   vp - vn = (2D - 1) vdd: 36 mV per 1 % of duty. Polarity: up = 1 when D > 50 %
*   (vp > vn), up = 0 when D < 50 %. A higher dcc code lengthens the high time, so
*   the duty loop lowers the code while up = 1 and raises it while up = 0.
*
* Topology
*
*   ckp -[TG, always on]- pb1 -|>o- pb2 -|>o- pd -[R 44 k]-+- vp
*                                                          = C 0.5 pF
*   ckn ------|>o-------- nb1 -|>o- nb2 -|>o- nd -[R 44 k]-+- vn
*                                                          = C 0.5 pF
*                 vp, vn -> StrongARM comparator (evaluates while clk is high)
*                        oa, ob -> isolation inverters sa, sb -> SR latch (NOR2 pair)
*                        q, qb -> up = not(qb); a dummy inverter on q
*
*   ckp path: an always-on transmission gate stands in for the ckn path's first
*   inverter (same position, similar delay and edge), so both paths have three
*   stages of the same devices and the same filter; vp averages ckp and vn the
*   complement of ckn. Both filtered nodes ripple in phase (ckp and not(ckn) are
*   high in the same half period), so the ripple is common to vp and vn.
*   StrongARM: clk -> two inverters -> cki. cki low: oa, ob, xa, xb precharged to
*   vdd, the SR latch holds. cki high: the tail turns on; vp > vn discharges xa
*   first, oa falls, sa rises and sets q = 1 (qb = 0), so up = 1; vn > vp resets
*   it. The isolation inverters give the comparator the same load whatever the
*   latch holds; the dummy inverter on q matches the load of qb's output inverter.
*
* Ports
*   ckp  in   1.8 V CMOS, corrected phase 0 (a dcc output), 1 GHz; the TG's
*             diffusion and, through it, a 0.84 / 2.0 um inverter gate (not measured)
*   ckn  in   1.8 V CMOS, corrected phase 180 (a dcc output); one 0.84 / 1.8 um
*             inverter gate, about 3 fF (estimated, not measured)
*   clk  in   1.8 V CMOS, buffered 125 MHz word clock, rising edge decides; one
*             0.84 / 2.0 um inverter gate, about 3.6 fF (estimated)
*   up   out  1.8 V CMOS, held between clock edges; design load one CMOS gate (5 fF)
*   vdd  supply 1.8 V;  vss ground
*
* Sizing (tt, L = 0.15 um unless stated)
*   Filters: xhigh_po 0.69 x 14 um = 44.1 kohm and MIM 15.7 x 15.7 um = 502 fF
*     (kit values at tt, probed alone), RC = 22 ns, 22 periods of the 1 GHz
*     clock; with the driving inverter (0.84 / 2.0 um) and the comparator's
*     kickback the bench's settling gives an effective 25 .. 28 ns (error of
*     vp - vn ~42 mV at 100 ns, 0.8 .. 1.2 mV at 200 ns).
*     Ripple at 1 GHz: vdd D (1 - D) T / tau ~ 20 mV peak-to-peak on each node,
*     common to vp and vn. Settling of vp - vn to 0.5 mV after a one-code step
*     (0.5 % of duty, 18 mV): ln(18 / 0.5) x 27 ns ~ 100 ns, about twelve
*     word-clock periods; from power-up (vp = 0, vn = vdd) about 200 ns (bench).
*   The resolution needed: one dcc code is 0.33 .. 1.2 % of duty over the corners
*     (dcc header), 12 .. 43 mV at the comparator, so the offset must stay well
*     under 12 mV.
*   Input pair: 4 fingers of 4 / 1 um a side (16 um^2 of gate each), long and wide
*     for a low random offset; the gates sit at the filters' level, ~0.89 V
*     (vdd / 2, the bench's vp50_mean), which leaves room for the nfet pair
*     over the nfet tail. Tail 4 / 0.15 um; cross-coupled latch 2 / 0.3 um
*     (nfet and pfet), precharge pfets 1 / 0.15 um. One decision every 8 ns leaves 4 ns to
*     evaluate and 4 ns to precharge; speed is not a constraint.
*   Path stages 0.84 / 1.8 .. 2.0 um: small, so the ckp and ckn pins load the
*     corrected phases little; equal in both paths so their duty distortion
*     cancels in vp - vn (systematic offset 0.18 mV, below).
*   SR latch, isolation and output inverters 0.84 / 0.84 um (output pfet 2 x),
*     static logic at 125 MHz.
*   Multi-finger devices (input pair, clock and output inverters) carry mult = m
*     (the kit's mismatch scales as 1 / sqrt(l w mult); notes/clk-dcc-mismatch-mult.md).
*   Devices: 43 MOSFETs, 2 resistors, 2 MIM capacitors.
*
* Measured (benches/blocks/dutydet_tb.sp, tt_1v80_25C, three detectors at 49, 50,
* 51 % source duty, 49.06 / 50.06 / 51.06 % at the pins through a ckbuf each):
*   49 %: up = 0 steady over the last 100 ns; vp - vn = -34.07 mV at 290 ns
*     (expected (2 D_pins - 1) vdd = -33.84 mV, D_pins the mean of the two pins)
*   51 %: up = 1 steady; vp - vn = +38.59 mV (expected +38.08 mV)
*   50 %: up = 1 (the pins are at 50.06 %, +2.06 mV expected); vp - vn = +2.24 mV
*   systematic offset (vp - vn less the expected value, the bench's offset_mv
*     on the 50 % detector): +0.18 mV = 0.005 % of duty; the same residual is
*     -0.23 mV at 49 % and +0.51 mV at 51 % (from the printed figures), under
*     0.015 % of duty
*   settling from power-up: vp - vn of the 49 % detector -74 mV at 100 ns, -35.0 mV
*     at 200 ns, -34.1 mV at 290 ns; the 51 % detector first gives up = 1 on the
*     clk edge at 106.8 ns, up rising 0.59 ns after that edge (a near-zero input,
*     so a slow decision)
*   ripple on vp (50 % detector, 280 .. 300 ns): 88 mV peak-to-peak with the
*     comparator's kickback spikes; mean 0.893 V
*   supply 87 uA per detector.
*   Same bench, other corners (run once for the record): ss_1v71_85C, pins at
*     48.57 / 49.56 / 50.57 %: up = 0 / 0 / 1 (correct), systematic offset
*     -5.1 mV (-0.15 % of duty), slower filter (effective tau ~34 ns);
*     ff_1v89_0C, pins at 49.37 / 50.37 / 51.37 %: up = 0 / 1 / 1 (correct),
*     offset +3.4 mV (+0.09 %).
*   In the lane's clock path (benches/clockpath.py, schematic, the detector on
*     corrected phases 0 and 180 of four dcc, the 125 MHz word clock through a
*     ckbuf; its filter nodes started by .ic and vp - vn swept through the
*     threshold): decision threshold at Dm = 50 % + offset, Dm the mean duty of
*     ckp and ckn, offset +0.29 % (bounds 0.10 .. 0.49 %, one decision either
*     side) sweeping down and +0.15 % (0.01 .. 0.30 %) sweeping up at tt;
*     bounds 0.12 .. 0.55 / 0.03 .. 0.29 % at ss_1v71_85C, 0.04 .. 0.57 /
*     -0.31 .. 0.18 % at ff_1v89_0C; time constant of vp - vn 25 .. 27 ns (tt),
*     27 .. 30 ns (ss), 24 .. 30 ns (ff).
*   The lane also holds a dummy dutydet on phases 90 and 270 with clk tied to
*     vss (it never evaluates), so the four corrected phases carry equal loads.
*   Not measured: random offset on this block bench (no mismatch run); the
*   decision delay at a large input.
*
* Bench: benches/blocks/dutydet_tb.sp (decisions at 49 / 50 / 51 %, filter
*   settling, systematic offset, supply current).

.subckt dutydet ckp ckn clk up vdd vss
.param lch = 0.15
* input stages: inverter (ckn path) and always-on transmission gate (ckp path)
.param wn1 = 0.84
.param wp1 = 1.8
.param wtn = 0.84
.param wtp = 2.0
* second stage and filter drivers, identical in both paths
.param wn2 = 0.84
.param wp2 = 2.0
.param wn3 = 0.84
.param wp3 = 2.0
* filter: xhigh_po resistor (w = 0.69 um) and MIM capacitor (square side)
.param lres = 14
.param wcf = 15.7
* StrongARM: input pair (m fingers of wi x li), tail, latch, precharge
.param wi = 4
.param li = 1
.param mi = 4
.param wt = 4
.param wln = 2
.param wlp = 2
.param lla = 0.3
.param wpc = 1
* clock buffer and SR latch
.param wcn = 0.84
.param wcp = 2.0
.param wsn = 0.84
.param wsp = 0.84

* ckn path: complement of ckn by an inverter, then two inverters to the filter

xn1n nb1 ckn vss vss sky130_fd_pr__nfet_01v8 w={wn1} l={lch} ad={0.29*wn1} as={0.29*wn1} pd={2*(wn1+0.29)} ps={2*(wn1+0.29)}
xp1n nb1 ckn vdd vdd sky130_fd_pr__pfet_01v8 w={wp1} l={lch} ad={0.29*wp1} as={0.29*wp1} pd={2*(wp1+0.29)} ps={2*(wp1+0.29)}
xn2n nb2 nb1 vss vss sky130_fd_pr__nfet_01v8 w={wn2} l={lch} ad={0.29*wn2} as={0.29*wn2} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
xp2n nb2 nb1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp2} l={lch} ad={0.29*wp2} as={0.29*wp2} pd={2*(wp2+0.29)} ps={2*(wp2+0.29)}
xn3n nd nb2 vss vss sky130_fd_pr__nfet_01v8 w={wn3} l={lch} ad={0.29*wn3} as={0.29*wn3} pd={2*(wn3+0.29)} ps={2*(wn3+0.29)}
xp3n nd nb2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp3} l={lch} ad={0.29*wp3} as={0.29*wp3} pd={2*(wp3+0.29)} ps={2*(wp3+0.29)}

* ckp path: an always-on transmission gate matched to the inverter's delay, then the same two inverters
xtn pb1 vdd ckp vss sky130_fd_pr__nfet_01v8 w={wtn} l={lch} ad={0.29*wtn} as={0.29*wtn} pd={2*(wtn+0.29)} ps={2*(wtn+0.29)}
xtp pb1 vss ckp vdd sky130_fd_pr__pfet_01v8 w={wtp} l={lch} ad={0.29*wtp} as={0.29*wtp} pd={2*(wtp+0.29)} ps={2*(wtp+0.29)}
xn2p pb2 pb1 vss vss sky130_fd_pr__nfet_01v8 w={wn2} l={lch} ad={0.29*wn2} as={0.29*wn2} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
xp2p pb2 pb1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp2} l={lch} ad={0.29*wp2} as={0.29*wp2} pd={2*(wp2+0.29)} ps={2*(wp2+0.29)}
xn3p pd pb2 vss vss sky130_fd_pr__nfet_01v8 w={wn3} l={lch} ad={0.29*wn3} as={0.29*wn3} pd={2*(wn3+0.29)} ps={2*(wn3+0.29)}
xp3p pd pb2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp3} l={lch} ad={0.29*wp3} as={0.29*wp3} pd={2*(wp3+0.29)} ps={2*(wp3+0.29)}

* two equal RC low-pass filters: vp = average of ckp, vn = average of the complement of ckn
xrp pd vp vss sky130_fd_pr__res_xhigh_po w=0.69 l={lres}
xcp vp vss sky130_fd_pr__cap_mim_m3_1 w={wcf} l={wcf}
xrn nd vn vss sky130_fd_pr__res_xhigh_po w=0.69 l={lres}
xcn vn vss sky130_fd_pr__cap_mim_m3_1 w={wcf} l={wcf}

* clock buffer: two inverters, ck_i high = evaluate
xnc1 ckb clk vss vss sky130_fd_pr__nfet_01v8 w={wcn} l={lch} ad={0.29*wcn} as={0.29*wcn} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xpc1 ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w={wcp} l={lch} ad={0.29*wcp} as={0.29*wcp} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
xnc2 cki ckb vss vss sky130_fd_pr__nfet_01v8 w={wcn} l={lch} m=2 mult=2 ad={0.29*wcn} as={0.29*wcn} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xpc2 cki ckb vdd vdd sky130_fd_pr__pfet_01v8 w={wcp} l={lch} m=2 mult=2 ad={0.29*wcp} as={0.29*wcp} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}

* StrongARM comparator: vp > vn discharges xa first, so oa falls and ob stays high
* tail
xtail tl cki vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lch} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
* input pair, large for a low offset
xinp xa vp tl vss sky130_fd_pr__nfet_01v8 w={wi} l={li} m={mi} mult={mi} ad={0.29*wi} as={0.29*wi} pd={2*(wi+0.29)} ps={2*(wi+0.29)}
xinn xb vn tl vss sky130_fd_pr__nfet_01v8 w={wi} l={li} m={mi} mult={mi} ad={0.29*wi} as={0.29*wi} pd={2*(wi+0.29)} ps={2*(wi+0.29)}
* cross-coupled latch
xlna oa ob xa vss sky130_fd_pr__nfet_01v8 w={wln} l={lla} ad={0.29*wln} as={0.29*wln} pd={2*(wln+0.29)} ps={2*(wln+0.29)}
xlnb ob oa xb vss sky130_fd_pr__nfet_01v8 w={wln} l={lla} ad={0.29*wln} as={0.29*wln} pd={2*(wln+0.29)} ps={2*(wln+0.29)}
xlpa oa ob vdd vdd sky130_fd_pr__pfet_01v8 w={wlp} l={lla} ad={0.29*wlp} as={0.29*wlp} pd={2*(wlp+0.29)} ps={2*(wlp+0.29)}
xlpb ob oa vdd vdd sky130_fd_pr__pfet_01v8 w={wlp} l={lla} ad={0.29*wlp} as={0.29*wlp} pd={2*(wlp+0.29)} ps={2*(wlp+0.29)}
* precharge of outputs and internal nodes while ck_i is low
xrpa oa cki vdd vdd sky130_fd_pr__pfet_01v8 w={wpc} l={lch} ad={0.29*wpc} as={0.29*wpc} pd={2*(wpc+0.29)} ps={2*(wpc+0.29)}
xrpb ob cki vdd vdd sky130_fd_pr__pfet_01v8 w={wpc} l={lch} ad={0.29*wpc} as={0.29*wpc} pd={2*(wpc+0.29)} ps={2*(wpc+0.29)}
xrxa xa cki vdd vdd sky130_fd_pr__pfet_01v8 w={wpc} l={lch} ad={0.29*wpc} as={0.29*wpc} pd={2*(wpc+0.29)} ps={2*(wpc+0.29)}
xrxb xb cki vdd vdd sky130_fd_pr__pfet_01v8 w={wpc} l={lch} ad={0.29*wpc} as={0.29*wpc} pd={2*(wpc+0.29)} ps={2*(wpc+0.29)}

* isolation inverters: the comparator sees the same load whatever the latch holds
xian sa oa vss vss sky130_fd_pr__nfet_01v8 w={wsn} l={lch} ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xiap sa oa vdd vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lch} ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xibn sb ob vss vss sky130_fd_pr__nfet_01v8 w={wsn} l={lch} ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xibp sb ob vdd vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lch} ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
* SR latch of two NOR2: sa high (oa fell) sets q = 1, sb high resets it; both low hold
* NOR qb = not(sa or q)
xsa1 qb sa vss vss sky130_fd_pr__nfet_01v8 w={wsn} l={lch} ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xsa2 qb q vss vss sky130_fd_pr__nfet_01v8 w={wsn} l={lch} ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xsa3 na sa vdd vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lch} ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xsa4 qb q na vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lch} ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
* NOR q = not(sb or qb)
xsb1 q sb vss vss sky130_fd_pr__nfet_01v8 w={wsn} l={lch} ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xsb2 q qb vss vss sky130_fd_pr__nfet_01v8 w={wsn} l={lch} ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xsb3 nb sb vdd vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lch} ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xsb4 q qb nb vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lch} ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}

* output: up = not(qb); a matching inverter on q keeps the latch loads equal
xnu up qb vss vss sky130_fd_pr__nfet_01v8 w={wsn} l={lch} ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xpu up qb vdd vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lch} m=2 mult=2 ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xnd qd q vss vss sky130_fd_pr__nfet_01v8 w={wsn} l={lch} ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xpd qd q vdd vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lch} m=2 mult=2 ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
.ends dutydet
