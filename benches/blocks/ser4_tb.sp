* ser4_tb: bit order, clean bits, edges, clock-to-q of the selector, input capacitance, ld window
* cells: ser4 retime
*
* What it measures (vdd/2 crossings at the DUT pins; times relative to the
* rising edge of ck0 unless said)
*   errors, bits      q sampled mid-bit against the words sent, d0 first, 16 words
*   glitch_max        worst excursion of q toward the other rail at the 1 ns
*                     boundaries where the bit does not change (V)
*   q_rise2080, q_fall2080   20-80 % edges of q (worst of two each)
*   tpr_ckN, tpf_ckN  rising edge of phase N (the one that opens a window) to q
*                     rising / falling at vdd/2, one boundary of each kind
*   lat_ld            ld rising (the edge that takes a word) to the first bit (d0) of that word on q
*   ck_edge2080, ld_edge2080   20-80 % edges of the bench clocks at the pins
*   cin_d0, cin_ld, cin_ck0    charge through the pin over a full swing / vdd
*   ld_min, ld_max    earliest and latest ld phase (ld rising minus ck0 rising)
*                     with every bit right, by bisection (7 steps over 1 ns, 8 ps)
* The word clock plan: ld rises at ldoff after ck0 (ldoff = 1.3 ns nominal); the
* bus changes 2 ns after ld rises; word n appears on q from 4 (n+1) ns + the
* selector delay, bit k in the k-th ns.
*
* words sent, d0 d1 d2 d3: 0000 0101 0011 1000 0100 0010 0001 1111 1010 1100 0110 1001 1110 0111 1011 1101
*
* ---------------------------------------------------------------- parameters
.param tper=4n
.param tr=50p
.param ldoff=1.3n
*
* ---------------------------------------------------------------- sources
Vdd vdd 0 {vdd}
Vss vss 0 0
* 250 MHz quadrature phases: pulse sources, 50 ohm, two-inverter stand-ins for ckbuf;
* each phase net carries 40 fF for the other serialisers and the wire
* phase k rises at k ns, 50 % duty
Vck0 ck0s 0 pulse(0 {vdd} {0*1n} {tr} {tr} {tper/2-tr} {tper})
Rck0 ck0s ck0a 50
Xbck01n bck0m ck0a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xbck01p bck0m ck0a vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xbck02n ck0o bck0m vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xbck02p ck0o bck0m vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Cck0w ck0o 0 40f
Vick0 ck0o ck0 0
Vck90 ck90s 0 pulse(0 {vdd} {1*1n} {tr} {tr} {tper/2-tr} {tper})
Rck90 ck90s ck90a 50
Xbck901n bck90m ck90a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xbck901p bck90m ck90a vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xbck902n ck90o bck90m vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xbck902p ck90o bck90m vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Cck90w ck90o 0 40f
Vick90 ck90o ck90 0
Vck180 ck180s 0 pulse(0 {vdd} {2*1n} {tr} {tr} {tper/2-tr} {tper})
Rck180 ck180s ck180a 50
Xbck1801n bck180m ck180a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xbck1801p bck180m ck180a vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xbck1802n ck180o bck180m vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xbck1802p ck180o bck180m vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Cck180w ck180o 0 40f
Vick180 ck180o ck180 0
Vck270 ck270s 0 pulse(0 {vdd} {3*1n} {tr} {tr} {tper/2-tr} {tper})
Rck270 ck270s ck270a 50
Xbck2701n bck270m ck270a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xbck2701p bck270m ck270a vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xbck2702n ck270o bck270m vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xbck2702p ck270o bck270m vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Cck270w ck270o 0 40f
Vick270 ck270o ck270 0
* load clock: rises at ldoff, 250 MHz
Vld lds 0 pulse(0 {vdd} {ldoff} {tr} {tr} {tper/2-tr} {tper})
Rld lds lda 50
Xbld1n bldm lda vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xbld1p bldm lda vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xbld2n ldo bldm vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xbld2p ldo bldm vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Cldw ldo 0 40f
Vild ldo ld 0
* bus: pwl sources (word n from ldoff + 4n - 2 ns), 50 ohm, two-inverter buffers
Vd0 d0s 0 pwl(0 {0*vdd} {ldoff+2n} {0*vdd} {ldoff+2n+tr} {0*vdd} {ldoff+6n} {0*vdd} {ldoff+6n+tr} {0*vdd} {ldoff+10n} {0*vdd} {ldoff+10n+tr} {1*vdd} {ldoff+14n} {1*vdd} {ldoff+14n+tr} {0*vdd} {ldoff+18n} {0*vdd} {ldoff+18n+tr} {0*vdd} {ldoff+22n} {0*vdd} {ldoff+22n+tr} {0*vdd} {ldoff+26n} {0*vdd} {ldoff+26n+tr} {1*vdd} {ldoff+30n} {1*vdd} {ldoff+30n+tr} {1*vdd} {ldoff+34n} {1*vdd} {ldoff+34n+tr} {1*vdd} {ldoff+38n} {1*vdd} {ldoff+38n+tr} {0*vdd} {ldoff+42n} {0*vdd} {ldoff+42n+tr} {1*vdd} {ldoff+46n} {1*vdd} {ldoff+46n+tr} {1*vdd} {ldoff+50n} {1*vdd} {ldoff+50n+tr} {0*vdd} {ldoff+54n} {0*vdd} {ldoff+54n+tr} {1*vdd} {ldoff+58n} {1*vdd} {ldoff+58n+tr} {1*vdd})
Rd0 d0s d0a 50
Xbd01n bd0m d0a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xbd01p bd0m d0a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbd02n d0o bd0m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbd02p d0o bd0m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vid0 d0o d0 0
Vd1 d1s 0 pwl(0 {0*vdd} {ldoff+2n} {0*vdd} {ldoff+2n+tr} {1*vdd} {ldoff+6n} {1*vdd} {ldoff+6n+tr} {0*vdd} {ldoff+10n} {0*vdd} {ldoff+10n+tr} {0*vdd} {ldoff+14n} {0*vdd} {ldoff+14n+tr} {1*vdd} {ldoff+18n} {1*vdd} {ldoff+18n+tr} {0*vdd} {ldoff+22n} {0*vdd} {ldoff+22n+tr} {0*vdd} {ldoff+26n} {0*vdd} {ldoff+26n+tr} {1*vdd} {ldoff+30n} {1*vdd} {ldoff+30n+tr} {0*vdd} {ldoff+34n} {0*vdd} {ldoff+34n+tr} {1*vdd} {ldoff+38n} {1*vdd} {ldoff+38n+tr} {1*vdd} {ldoff+42n} {1*vdd} {ldoff+42n+tr} {0*vdd} {ldoff+46n} {0*vdd} {ldoff+46n+tr} {1*vdd} {ldoff+50n} {1*vdd} {ldoff+50n+tr} {1*vdd} {ldoff+54n} {1*vdd} {ldoff+54n+tr} {0*vdd} {ldoff+58n} {0*vdd} {ldoff+58n+tr} {1*vdd})
Rd1 d1s d1a 50
Xbd11n bd1m d1a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xbd11p bd1m d1a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbd12n d1o bd1m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbd12p d1o bd1m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vid1 d1o d1 0
Vd2 d2s 0 pwl(0 {0*vdd} {ldoff+2n} {0*vdd} {ldoff+2n+tr} {0*vdd} {ldoff+6n} {0*vdd} {ldoff+6n+tr} {1*vdd} {ldoff+10n} {1*vdd} {ldoff+10n+tr} {0*vdd} {ldoff+14n} {0*vdd} {ldoff+14n+tr} {0*vdd} {ldoff+18n} {0*vdd} {ldoff+18n+tr} {1*vdd} {ldoff+22n} {1*vdd} {ldoff+22n+tr} {0*vdd} {ldoff+26n} {0*vdd} {ldoff+26n+tr} {1*vdd} {ldoff+30n} {1*vdd} {ldoff+30n+tr} {1*vdd} {ldoff+34n} {1*vdd} {ldoff+34n+tr} {0*vdd} {ldoff+38n} {0*vdd} {ldoff+38n+tr} {1*vdd} {ldoff+42n} {1*vdd} {ldoff+42n+tr} {0*vdd} {ldoff+46n} {0*vdd} {ldoff+46n+tr} {1*vdd} {ldoff+50n} {1*vdd} {ldoff+50n+tr} {1*vdd} {ldoff+54n} {1*vdd} {ldoff+54n+tr} {1*vdd} {ldoff+58n} {1*vdd} {ldoff+58n+tr} {0*vdd})
Rd2 d2s d2a 50
Xbd21n bd2m d2a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xbd21p bd2m d2a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbd22n d2o bd2m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbd22p d2o bd2m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vid2 d2o d2 0
Vd3 d3s 0 pwl(0 {0*vdd} {ldoff+2n} {0*vdd} {ldoff+2n+tr} {1*vdd} {ldoff+6n} {1*vdd} {ldoff+6n+tr} {1*vdd} {ldoff+10n} {1*vdd} {ldoff+10n+tr} {0*vdd} {ldoff+14n} {0*vdd} {ldoff+14n+tr} {0*vdd} {ldoff+18n} {0*vdd} {ldoff+18n+tr} {0*vdd} {ldoff+22n} {0*vdd} {ldoff+22n+tr} {1*vdd} {ldoff+26n} {1*vdd} {ldoff+26n+tr} {1*vdd} {ldoff+30n} {1*vdd} {ldoff+30n+tr} {0*vdd} {ldoff+34n} {0*vdd} {ldoff+34n+tr} {0*vdd} {ldoff+38n} {0*vdd} {ldoff+38n+tr} {0*vdd} {ldoff+42n} {0*vdd} {ldoff+42n+tr} {1*vdd} {ldoff+46n} {1*vdd} {ldoff+46n+tr} {0*vdd} {ldoff+50n} {0*vdd} {ldoff+50n+tr} {1*vdd} {ldoff+54n} {1*vdd} {ldoff+54n+tr} {1*vdd} {ldoff+58n} {1*vdd} {ldoff+58n+tr} {1*vdd})
Rd3 d3s d3a 50
Xbd31n bd3m d3a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xbd31p bd3m d3a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbd32n d3o bd3m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbd32p d3o bd3m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vid3 d3o d3 0
* 1 GHz phase for the load retimer (its ck only sets the state of its input)
Vrk rks 0 pulse(0 {vdd} 0.25n {tr} {tr} {0.5n-tr} 1n)
Rrk rks rka 50
Xbrk1n brkm rka vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbrk1p brkm rka vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbrk2n rck brkm vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xbrk2p rck brkm vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
*
* ---------------------------------------------------------------- DUT and loads
Xdut d0 d1 d2 d3 ld ck0 ck90 ck180 ck270 q vdd vss ser4
* q: one retimer d input plus 6 fF of wire (10 fF design load)
Xload q rck lq lqb vdd vss retime
Cqw q 0 6f
*
* ---------------------------------------------------------------- analysis and measures
.control
set noaskquit
* expected stream, bit j leaves q in [4 + j, 5 + j) ns
set expbits = ( 0 0 0 0 0 1 0 1 0 0 1 1 1 0 0 0 0 1 0 0 0 0 1 0 0 0 0 1 1 1 1 1 1 0 1 0 1 1 0 0 0 1 1 0 1 0 0 1 1 1 1 0 0 1 1 1 1 0 1 1 1 1 0 1 )
tran 5p 69n
* supply value at this corner (a bare vdd here would be the node vector)
meas tran vsup FIND v(vdd) AT=1n
let vh = vsup/2
let v20 = 0.2*vsup
let v80 = 0.8*vsup
meas tran tc_ck0_f WHEN v(ck0)=$&vh RISE=1 FROM=11.70n TO=12.30n
meas tran tq_ck0_f WHEN v(q)=$&vh FALL=1 FROM=11.70n TO=12.70n
let tpf_ck0 = tq_ck0_f - tc_ck0_f
meas tran tc_ck0_r WHEN v(ck0)=$&vh RISE=1 FROM=39.70n TO=40.30n
meas tran tq_ck0_r WHEN v(q)=$&vh RISE=1 FROM=39.70n TO=40.70n
let tpr_ck0 = tq_ck0_r - tc_ck0_r
meas tran tc_ck90_f WHEN v(ck90)=$&vh RISE=1 FROM=16.70n TO=17.30n
meas tran tq_ck90_f WHEN v(q)=$&vh FALL=1 FROM=16.70n TO=17.70n
let tpf_ck90 = tq_ck90_f - tc_ck90_f
meas tran tc_ck90_r WHEN v(ck90)=$&vh RISE=1 FROM=8.70n TO=9.30n
meas tran tq_ck90_r WHEN v(q)=$&vh RISE=1 FROM=8.70n TO=9.70n
let tpr_ck90 = tq_ck90_r - tc_ck90_r
meas tran tc_ck180_f WHEN v(ck180)=$&vh RISE=1 FROM=9.70n TO=10.30n
meas tran tq_ck180_f WHEN v(q)=$&vh FALL=1 FROM=9.70n TO=10.70n
let tpf_ck180 = tq_ck180_f - tc_ck180_f
meas tran tc_ck180_r WHEN v(ck180)=$&vh RISE=1 FROM=13.70n TO=14.30n
meas tran tq_ck180_r WHEN v(q)=$&vh RISE=1 FROM=13.70n TO=14.70n
let tpr_ck180 = tq_ck180_r - tc_ck180_r
meas tran tc_ck270_f WHEN v(ck270)=$&vh RISE=1 FROM=26.70n TO=27.30n
meas tran tq_ck270_f WHEN v(q)=$&vh FALL=1 FROM=26.70n TO=27.70n
let tpf_ck270 = tq_ck270_f - tc_ck270_f
meas tran tc_ck270_r WHEN v(ck270)=$&vh RISE=1 FROM=10.70n TO=11.30n
meas tran tq_ck270_r WHEN v(q)=$&vh RISE=1 FROM=10.70n TO=11.70n
let tpr_ck270 = tq_ck270_r - tc_ck270_r
meas tran r20_0 WHEN v(q)=$&v20 RISE=1 FROM=8.70n TO=9.70n
meas tran r80_0 WHEN v(q)=$&v80 RISE=1 FROM=8.70n TO=9.70n
meas tran r20_1 WHEN v(q)=$&v20 RISE=1 FROM=10.70n TO=11.70n
meas tran r80_1 WHEN v(q)=$&v80 RISE=1 FROM=10.70n TO=11.70n
meas tran f80_0 WHEN v(q)=$&v80 FALL=1 FROM=9.70n TO=10.70n
meas tran f20_0 WHEN v(q)=$&v20 FALL=1 FROM=9.70n TO=10.70n
meas tran f80_1 WHEN v(q)=$&v80 FALL=1 FROM=11.70n TO=12.70n
meas tran f20_1 WHEN v(q)=$&v20 FALL=1 FROM=11.70n TO=12.70n
let q_rise2080 = max(r80_0 - r20_0, r80_1 - r20_1)
let q_fall2080 = max(f20_0 - f80_0, f20_1 - f80_1)
* latency: word 9 (1100) is taken by the ld edge near 37.3 ns; its d0 (a 1 after a 0) rises on q near 40 ns
meas tran tld WHEN v(ld)=$&vh RISE=1 FROM=36n TO=40n
meas tran tlq WHEN v(q)=$&vh RISE=1 FROM=39.7n TO=40.7n
let lat_ld = tlq - tld
meas tran tc0 WHEN v(ck0)=$&vh RISE=1 FROM=7.5n TO=8.5n
meas tran tl0 WHEN v(ld)=$&vh RISE=1 FROM=$&tc0 TO=12n
let ld_phase = tl0 - tc0
meas tran c20 WHEN v(ck0)=$&v20 RISE=1 FROM=7.5n TO=8.5n
meas tran c80 WHEN v(ck0)=$&v80 RISE=1 FROM=7.5n TO=8.5n
let ck_edge2080 = c80 - c20
meas tran l20 WHEN v(ld)=$&v20 RISE=1 FROM=$&tc0 TO=12n
meas tran l80 WHEN v(ld)=$&v80 RISE=1 FROM=$&tc0 TO=12n
let ld_edge2080 = l80 - l20
* input charge over one rising and one falling edge of each pin
meas tran qd_r INTEG i(Vid0) FROM=11.1n TO=11.8n
meas tran qd_f INTEG i(Vid0) FROM=15.1n TO=15.8n
meas tran ql_r INTEG i(Vild) FROM=9.1n TO=9.8n
meas tran ql_f INTEG i(Vild) FROM=11.1n TO=11.8n
meas tran qc_r INTEG i(Vick0) FROM=7.8n TO=8.5n
meas tran qc_f INTEG i(Vick0) FROM=9.8n TO=10.5n
let cin_d0 = (abs(qd_r) + abs(qd_f))/(2*vsup)
let cin_ld = (abs(ql_r) + abs(ql_f))/(2*vsup)
let cin_ck0 = (abs(qc_r) + abs(qc_f))/(2*vsup)
echo "q_rise2080 = $&q_rise2080"
echo "q_fall2080 = $&q_fall2080"
echo "tpf_ck0 = $&tpf_ck0"
echo "tpr_ck0 = $&tpr_ck0"
echo "tpf_ck90 = $&tpf_ck90"
echo "tpr_ck90 = $&tpr_ck90"
echo "tpf_ck180 = $&tpf_ck180"
echo "tpr_ck180 = $&tpr_ck180"
echo "tpf_ck270 = $&tpf_ck270"
echo "tpr_ck270 = $&tpr_ck270"
echo "lat_ld = $&lat_ld"
echo "ld_phase = $&ld_phase"
echo "ck_edge2080 = $&ck_edge2080"
echo "ld_edge2080 = $&ld_edge2080"
echo "cin_d0 = $&cin_d0"
echo "cin_ld = $&cin_ld"
echo "cin_ck0 = $&cin_ck0"
* bits and glitches on the 5 ps grid of the run; linearize makes a new plot, so
* the constants cross over in shell variables
set vhs = "$&vh"
set vsups = "$&vsup"
linearize v(q)
let vq = v(q)
let errors = 0
let glitch_max = 0
let j = 0
foreach b $expbits
  let tm = 4.55n + j*1n
  let idx = floor(tm/5p + 0.5)
  let vs = vq[idx]
  if (($b = 1) & (vs < $vhs)) | (($b = 0) & (vs > $vhs))
    let errors = errors + 1
  end
  let j = j + 1
end
* boundaries with no change: worst excursion toward the other rail within -150..+250 ps
let j = 1
let nb = length(vq)
set prev = 9
foreach b $expbits
  if $prev = $b
    let i1 = floor((4n + (j-1)*1n - 150p)/5p)
    let i2 = floor((4n + (j-1)*1n + 250p)/5p)
    if $b = 1
      let g = $vsups - vecmin(vq[i1,i2])
    else
      let g = vecmax(vq[i1,i2])
    end
    if g > glitch_max
      let glitch_max = g
    end
  end
  set prev = $b
  let j = j + 1
end
let bits = 64
echo "errors = $&errors"
echo "bits = $&bits"
echo "glitch_max = $&glitch_max"
*
* ---- ld window: bisection on ldoff for the earliest and the latest ld phase with
* every bit right (first 8 words, 32 bits, 10 ps grid); the bus moves with ld
set swbits = ( 0 0 0 0 0 1 0 1 0 0 1 1 1 0 0 0 0 1 0 0 0 0 1 0 0 0 0 1 1 1 1 1 )
foreach side 0 1
  if $side = 0
    set pass = "1.3e-9"
    set fail = "0.3e-9"
  else
    set pass = "1.3e-9"
    set fail = "2.3e-9"
  end
  set phok = "0"
  repeat 7
    let mid = ($pass + $fail)/2
    set mids = "$&mid"
    alterparam ldoff = $mids
    reset
    tran 10p 36.5n
    meas tran wc0 WHEN v(ck0)=$vhs RISE=1 FROM=7.5n TO=8.5n
    meas tran wl0 WHEN v(ld)=$vhs RISE=1 FROM=$&wc0 TO=12n
    let ph = wl0 - wc0
    set phs = "$&ph"
    linearize v(q)
    let vq = v(q)
    let nerr = 0
    let j = 0
    foreach b $swbits
      let idx = floor((4.55n + j*1n)/10p + 0.5)
      let vs = vq[idx]
      if (($b = 1) & (vs < $vhs)) | (($b = 0) & (vs > $vhs))
        let nerr = nerr + 1
      end
      let j = j + 1
    end
    if nerr = 0
      set pass = "$mids"
      set phok = "$phs"
    else
      set fail = "$mids"
    end
  end
  if $side = 0
    set ldmin = "$phok"
  else
    set ldmax = "$phok"
  end
end
alterparam ldoff = 1.3n
echo "ld_min = $ldmin"
echo "ld_max = $ldmax"
.endc
.end
