* dutydet: duty detector (header completed after sizing)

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
xnc2 cki ckb vss vss sky130_fd_pr__nfet_01v8 w={wcn} l={lch} m=2 ad={0.29*wcn} as={0.29*wcn} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xpc2 cki ckb vdd vdd sky130_fd_pr__pfet_01v8 w={wcp} l={lch} m=2 ad={0.29*wcp} as={0.29*wcp} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}

* StrongARM comparator: vp > vn discharges xa first, so oa falls and ob stays high
* tail
xtail tl cki vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lch} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
* input pair, large for a low offset
xinp xa vp tl vss sky130_fd_pr__nfet_01v8 w={wi} l={li} m={mi} ad={0.29*wi} as={0.29*wi} pd={2*(wi+0.29)} ps={2*(wi+0.29)}
xinn xb vn tl vss sky130_fd_pr__nfet_01v8 w={wi} l={li} m={mi} ad={0.29*wi} as={0.29*wi} pd={2*(wi+0.29)} ps={2*(wi+0.29)}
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
xpu up qb vdd vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lch} m=2 ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xnd qd q vss vss sky130_fd_pr__nfet_01v8 w={wsn} l={lch} ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xpd qd q vdd vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lch} m=2 ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
.ends dutydet
