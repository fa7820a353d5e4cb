* muxbal bench: the main and post muxes' output crossings against their loads (load balance)
* cells: cmlmux4 icell postcell bias term
*
* Eight cmlmux4 on the same drivers (the stimulus of cmlmux4_tb: stand-in
* retimer inverters with cdpost, stand-in pulse inverters with cpgen, stream k
* changing 60 ps after phase k; output bit n is stream n mod 4 in window n div
* 4), each output with cwire of wire, into these loads:
*   a    two icell units (the main MSB load of spice/txout.sp, xcell_m0 and m1)
*   b    one icell unit (the main LSB load without its dummy)
*   c9, c10, c11, cd   one icell unit plus a dummy pair as spice/txout.sp's
*        xdum_n / xdum_p (LVT, 3 um / 0.15 um fingers, drain, source and bulk
*        on vss) of 9, 10, 11 and ndum fingers a side
*   pm, pl  the post cell's MSB and LSB pairs, one postcell at code t0..t(code-1)
* Each cell's outputs on their own pads (term, 50 ohm to vdd for the far end,
* 200 fF); bias from 100 uA. The drivers carry all eight muxes, so absolute
* delays are slower than in the lane; only the differences are figures.
* Figures: skew_a_minus_X_ps = the mean over 12 zero crossings of out_p - out_n
* (from 2 ns on) of mux a's crossing time minus mux X's (positive: the two-cell
* load later); skew_pm_minus_pl_ps likewise for the post pair. Schematic runs
* (tt / ss / ff, ndum = 11, code = 11): a - b +17.19 / +19.86 / +14.01 ps;
* a - c9 +1.79 / +3.22 / +0.83; a - c10 +0.20 / +1.54 / -0.56; a - c11 (= cd)
* -1.37 / -0.11 / -1.94 ps; pm - pl +5.93 / +7.16 / +4.76 ps
* (python3 benches/run_block.py benches/blocks/muxbal_tb.sp CORNER).

* ---- parameters
.param ndum = 11
.param code = 11
.param ui = 250p
.param tedge = 40p
.param cwire = 10f
.param cpgen = 40f
.param cdpost = 15.4f

* ---- sources
vsup vdd 0 {vdd}
* the muxes' own supply
vsupm vddm 0 {vdd}
iref vdd iref 100u
.subckt standin_inv a y vdd vss wn=1 wp=2.5
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends standin_inv
* pulses (sources are inverted, the stand-in inverter restores them)
vp0 sp0 0 pulse({vdd} 0 {1*ui - tedge/2} {tedge} {tedge} {ui - tedge} {4*ui})
vp1 sp1 0 pulse({vdd} 0 {2*ui - tedge/2} {tedge} {tedge} {ui - tedge} {4*ui})
vp2 sp2 0 pulse({vdd} 0 {3*ui - tedge/2} {tedge} {tedge} {ui - tedge} {4*ui})
vp3 sp3 0 pulse({vdd} 0 {4*ui - tedge/2} {tedge} {tedge} {ui - tedge} {4*ui})
xip0 sp0 p0_s vdd 0 standin_inv wn=6 wp=15
cpg0 p0_s 0 {cpgen}
xip1 sp1 p1 vdd 0 standin_inv wn=6 wp=15
cpg1 p1 0 {cpgen}
xip2 sp2 p2 vdd 0 standin_inv wn=6 wp=15
cpg2 p2 0 {cpgen}
xip3 sp3 p3 vdd 0 standin_inv wn=6 wp=15
cpg3 p3 0 {cpgen}
* data streams
vd0 sd0 0 pwl(0 {1*vdd} 1060p {1*vdd} 1100p {0*vdd} 2060p {0*vdd} 2100p {1*vdd} 3060p {1*vdd} 3100p {0*vdd} 5060p {0*vdd} 5100p {1*vdd})
vd0b sd0b 0 pwl(0 {0*vdd} 1060p {0*vdd} 1100p {1*vdd} 2060p {1*vdd} 2100p {0*vdd} 3060p {0*vdd} 3100p {1*vdd} 5060p {1*vdd} 5100p {0*vdd})
vd1 sd1 0 pwl(0 {1*vdd} 1310p {1*vdd} 1350p {0*vdd} 3310p {0*vdd} 3350p {1*vdd} 4310p {1*vdd} 4350p {0*vdd} 5310p {0*vdd} 5350p {1*vdd} 6310p {1*vdd} 6350p {0*vdd})
vd1b sd1b 0 pwl(0 {0*vdd} 1310p {0*vdd} 1350p {1*vdd} 3310p {1*vdd} 3350p {0*vdd} 4310p {0*vdd} 4350p {1*vdd} 5310p {1*vdd} 5350p {0*vdd} 6310p {0*vdd} 6350p {1*vdd})
vd2 sd2 0 pwl(0 {1*vdd} 1560p {1*vdd} 1600p {0*vdd} 2560p {0*vdd} 2600p {1*vdd} 5560p {1*vdd} 5600p {0*vdd})
vd2b sd2b 0 pwl(0 {0*vdd} 1560p {0*vdd} 1600p {1*vdd} 2560p {1*vdd} 2600p {0*vdd} 5560p {0*vdd} 5600p {1*vdd})
vd3 sd3 0 pwl(0 {1*vdd} 1810p {1*vdd} 1850p {0*vdd} 3810p {0*vdd} 3850p {1*vdd} 4810p {1*vdd} 4850p {0*vdd} 6810p {0*vdd} 6850p {1*vdd})
vd3b sd3b 0 pwl(0 {0*vdd} 1810p {0*vdd} 1850p {1*vdd} 3810p {1*vdd} 3850p {0*vdd} 4810p {0*vdd} 4850p {1*vdd} 6810p {1*vdd} 6850p {0*vdd})
xid0 sd0 d0_s vdd 0 standin_inv
cdp0 d0_s 0 {cdpost}
xid0b sd0b d0b vdd 0 standin_inv
cdp0b d0b 0 {cdpost}
xid1 sd1 d1 vdd 0 standin_inv
cdp1 d1 0 {cdpost}
xid1b sd1b d1b vdd 0 standin_inv
cdp1b d1b 0 {cdpost}
xid2 sd2 d2 vdd 0 standin_inv
cdp2 d2 0 {cdpost}
xid2b sd2b d2b vdd 0 standin_inv
cdp2b d2b 0 {cdpost}
xid3 sd3 d3 vdd 0 standin_inv
cdp3 d3 0 {cdpost}
xid3b sd3b d3b vdd 0 standin_inv
cdp3b d3b 0 {cdpost}
* 0 V sense sources: charge into the d0 and p0 pins
vsd0 d0_s d0 0
vsp0 p0_s p0 0

* ---- DUTs and their loads: one mux a load variant, the same drivers
xbias iref vbn vbc vbm vdd 0 bias
* load a
xmux_a d0 d0b d1 d1b d2 d2b d3 d3b p0 p1 p2 p3 op_a on_a vbm vddm 0 cmlmux4
cwp_a op_a 0 {cwire}
cwn_a on_a 0 {cwire}
xc0_a op_a on_a pp_a pn_a vbn vbc 0 icell
xterm_a pp_a pn_a vdd term
rfp_a pp_a vdd 50
rfn_a pn_a vdd 50
cpp_a pp_a 0 200f
cpn_a pn_a 0 200f
xc1_a op_a on_a pp_a pn_a vbn vbc 0 icell
* load b
xmux_b d0 d0b d1 d1b d2 d2b d3 d3b p0 p1 p2 p3 op_b on_b vbm vddm 0 cmlmux4
cwp_b op_b 0 {cwire}
cwn_b on_b 0 {cwire}
xc0_b op_b on_b pp_b pn_b vbn vbc 0 icell
xterm_b pp_b pn_b vdd term
rfp_b pp_b vdd 50
rfn_b pn_b vdd 50
cpp_b pp_b 0 200f
cpn_b pn_b 0 200f
* load c9
xmux_c9 d0 d0b d1 d1b d2 d2b d3 d3b p0 p1 p2 p3 op_c9 on_c9 vbm vddm 0 cmlmux4
cwp_c9 op_c9 0 {cwire}
cwn_c9 on_c9 0 {cwire}
xc0_c9 op_c9 on_c9 pp_c9 pn_c9 vbn vbc 0 icell
xterm_c9 pp_c9 pn_c9 vdd term
rfp_c9 pp_c9 vdd 50
rfn_c9 pn_c9 vdd 50
cpp_c9 pp_c9 0 200f
cpn_c9 pn_c9 0 200f
xdn_c9 0 op_c9 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 m=9 mult=9 ad={0.29*3} as={0.29*3} pd={2*(3+0.29)} ps={2*(3+0.29)}
xdp_c9 0 on_c9 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 m=9 mult=9 ad={0.29*3} as={0.29*3} pd={2*(3+0.29)} ps={2*(3+0.29)}
* load c10
xmux_c10 d0 d0b d1 d1b d2 d2b d3 d3b p0 p1 p2 p3 op_c10 on_c10 vbm vddm 0 cmlmux4
cwp_c10 op_c10 0 {cwire}
cwn_c10 on_c10 0 {cwire}
xc0_c10 op_c10 on_c10 pp_c10 pn_c10 vbn vbc 0 icell
xterm_c10 pp_c10 pn_c10 vdd term
rfp_c10 pp_c10 vdd 50
rfn_c10 pn_c10 vdd 50
cpp_c10 pp_c10 0 200f
cpn_c10 pn_c10 0 200f
xdn_c10 0 op_c10 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 m=10 mult=10 ad={0.29*3} as={0.29*3} pd={2*(3+0.29)} ps={2*(3+0.29)}
xdp_c10 0 on_c10 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 m=10 mult=10 ad={0.29*3} as={0.29*3} pd={2*(3+0.29)} ps={2*(3+0.29)}
* load c11
xmux_c11 d0 d0b d1 d1b d2 d2b d3 d3b p0 p1 p2 p3 op_c11 on_c11 vbm vddm 0 cmlmux4
cwp_c11 op_c11 0 {cwire}
cwn_c11 on_c11 0 {cwire}
xc0_c11 op_c11 on_c11 pp_c11 pn_c11 vbn vbc 0 icell
xterm_c11 pp_c11 pn_c11 vdd term
rfp_c11 pp_c11 vdd 50
rfn_c11 pn_c11 vdd 50
cpp_c11 pp_c11 0 200f
cpn_c11 pn_c11 0 200f
xdn_c11 0 op_c11 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 m=11 mult=11 ad={0.29*3} as={0.29*3} pd={2*(3+0.29)} ps={2*(3+0.29)}
xdp_c11 0 on_c11 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 m=11 mult=11 ad={0.29*3} as={0.29*3} pd={2*(3+0.29)} ps={2*(3+0.29)}
* load cd
xmux_cd d0 d0b d1 d1b d2 d2b d3 d3b p0 p1 p2 p3 op_cd on_cd vbm vddm 0 cmlmux4
cwp_cd op_cd 0 {cwire}
cwn_cd on_cd 0 {cwire}
xc0_cd op_cd on_cd pp_cd pn_cd vbn vbc 0 icell
xterm_cd pp_cd pn_cd vdd term
rfp_cd pp_cd vdd 50
rfn_cd pn_cd vdd 50
cpp_cd pp_cd 0 200f
cpn_cd pn_cd 0 200f
xdn_cd 0 op_cd 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 m={ndum} mult={ndum} ad={0.29*3} as={0.29*3} pd={2*(3+0.29)} ps={2*(3+0.29)}
xdp_cd 0 on_cd 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 m={ndum} mult={ndum} ad={0.29*3} as={0.29*3} pd={2*(3+0.29)} ps={2*(3+0.29)}
* the post pair: both muxes on the same streams, one post cell at code
xmux_pm d0 d0b d1 d1b d2 d2b d3 d3b p0 p1 p2 p3 op_pm on_pm vbm vddm 0 cmlmux4
cwp_pm op_pm 0 {cwire}
cwn_pm on_pm 0 {cwire}
xmux_pl d0 d0b d1 d1b d2 d2b d3 d3b p0 p1 p2 p3 op_pl on_pl vbm vddm 0 cmlmux4
cwp_pl op_pl 0 {cwire}
cwn_pl on_pl 0 {cwire}
xpost op_pm on_pm op_pl on_pl pp_p pn_p t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vbn vbc 0 postcell
vt0 t0 0 {0 < code ? vdd : 0}
vt1 t1 0 {1 < code ? vdd : 0}
vt2 t2 0 {2 < code ? vdd : 0}
vt3 t3 0 {3 < code ? vdd : 0}
vt4 t4 0 {4 < code ? vdd : 0}
vt5 t5 0 {5 < code ? vdd : 0}
vt6 t6 0 {6 < code ? vdd : 0}
vt7 t7 0 {7 < code ? vdd : 0}
vt8 t8 0 {8 < code ? vdd : 0}
vt9 t9 0 {9 < code ? vdd : 0}
vt10 t10 0 {10 < code ? vdd : 0}
vt11 t11 0 {11 < code ? vdd : 0}
vt12 t12 0 {12 < code ? vdd : 0}
vt13 t13 0 {13 < code ? vdd : 0}
vt14 t14 0 {14 < code ? vdd : 0}
xterm_p pp_p pn_p vdd term
rfp_p pp_p vdd 50
rfn_p pn_p vdd 50
cpp_p pp_p 0 200f
cpn_p pn_p 0 200f
* ---- analysis
.tran 0.5p 7500p
.control
run

* ---- measures
let vd_a = v(op_a) - v(on_a)
meas tran ta_1 when vd_a=0 td=2000p cross=1
meas tran ta_2 when vd_a=0 td=2000p cross=2
meas tran ta_3 when vd_a=0 td=2000p cross=3
meas tran ta_4 when vd_a=0 td=2000p cross=4
meas tran ta_5 when vd_a=0 td=2000p cross=5
meas tran ta_6 when vd_a=0 td=2000p cross=6
meas tran ta_7 when vd_a=0 td=2000p cross=7
meas tran ta_8 when vd_a=0 td=2000p cross=8
meas tran ta_9 when vd_a=0 td=2000p cross=9
meas tran ta_10 when vd_a=0 td=2000p cross=10
meas tran ta_11 when vd_a=0 td=2000p cross=11
meas tran ta_12 when vd_a=0 td=2000p cross=12
let vd_b = v(op_b) - v(on_b)
meas tran tb_1 when vd_b=0 td=2000p cross=1
meas tran tb_2 when vd_b=0 td=2000p cross=2
meas tran tb_3 when vd_b=0 td=2000p cross=3
meas tran tb_4 when vd_b=0 td=2000p cross=4
meas tran tb_5 when vd_b=0 td=2000p cross=5
meas tran tb_6 when vd_b=0 td=2000p cross=6
meas tran tb_7 when vd_b=0 td=2000p cross=7
meas tran tb_8 when vd_b=0 td=2000p cross=8
meas tran tb_9 when vd_b=0 td=2000p cross=9
meas tran tb_10 when vd_b=0 td=2000p cross=10
meas tran tb_11 when vd_b=0 td=2000p cross=11
meas tran tb_12 when vd_b=0 td=2000p cross=12
let vd_c9 = v(op_c9) - v(on_c9)
meas tran tc9_1 when vd_c9=0 td=2000p cross=1
meas tran tc9_2 when vd_c9=0 td=2000p cross=2
meas tran tc9_3 when vd_c9=0 td=2000p cross=3
meas tran tc9_4 when vd_c9=0 td=2000p cross=4
meas tran tc9_5 when vd_c9=0 td=2000p cross=5
meas tran tc9_6 when vd_c9=0 td=2000p cross=6
meas tran tc9_7 when vd_c9=0 td=2000p cross=7
meas tran tc9_8 when vd_c9=0 td=2000p cross=8
meas tran tc9_9 when vd_c9=0 td=2000p cross=9
meas tran tc9_10 when vd_c9=0 td=2000p cross=10
meas tran tc9_11 when vd_c9=0 td=2000p cross=11
meas tran tc9_12 when vd_c9=0 td=2000p cross=12
let vd_c10 = v(op_c10) - v(on_c10)
meas tran tc10_1 when vd_c10=0 td=2000p cross=1
meas tran tc10_2 when vd_c10=0 td=2000p cross=2
meas tran tc10_3 when vd_c10=0 td=2000p cross=3
meas tran tc10_4 when vd_c10=0 td=2000p cross=4
meas tran tc10_5 when vd_c10=0 td=2000p cross=5
meas tran tc10_6 when vd_c10=0 td=2000p cross=6
meas tran tc10_7 when vd_c10=0 td=2000p cross=7
meas tran tc10_8 when vd_c10=0 td=2000p cross=8
meas tran tc10_9 when vd_c10=0 td=2000p cross=9
meas tran tc10_10 when vd_c10=0 td=2000p cross=10
meas tran tc10_11 when vd_c10=0 td=2000p cross=11
meas tran tc10_12 when vd_c10=0 td=2000p cross=12
let vd_c11 = v(op_c11) - v(on_c11)
meas tran tc11_1 when vd_c11=0 td=2000p cross=1
meas tran tc11_2 when vd_c11=0 td=2000p cross=2
meas tran tc11_3 when vd_c11=0 td=2000p cross=3
meas tran tc11_4 when vd_c11=0 td=2000p cross=4
meas tran tc11_5 when vd_c11=0 td=2000p cross=5
meas tran tc11_6 when vd_c11=0 td=2000p cross=6
meas tran tc11_7 when vd_c11=0 td=2000p cross=7
meas tran tc11_8 when vd_c11=0 td=2000p cross=8
meas tran tc11_9 when vd_c11=0 td=2000p cross=9
meas tran tc11_10 when vd_c11=0 td=2000p cross=10
meas tran tc11_11 when vd_c11=0 td=2000p cross=11
meas tran tc11_12 when vd_c11=0 td=2000p cross=12
let vd_cd = v(op_cd) - v(on_cd)
meas tran tcd_1 when vd_cd=0 td=2000p cross=1
meas tran tcd_2 when vd_cd=0 td=2000p cross=2
meas tran tcd_3 when vd_cd=0 td=2000p cross=3
meas tran tcd_4 when vd_cd=0 td=2000p cross=4
meas tran tcd_5 when vd_cd=0 td=2000p cross=5
meas tran tcd_6 when vd_cd=0 td=2000p cross=6
meas tran tcd_7 when vd_cd=0 td=2000p cross=7
meas tran tcd_8 when vd_cd=0 td=2000p cross=8
meas tran tcd_9 when vd_cd=0 td=2000p cross=9
meas tran tcd_10 when vd_cd=0 td=2000p cross=10
meas tran tcd_11 when vd_cd=0 td=2000p cross=11
meas tran tcd_12 when vd_cd=0 td=2000p cross=12
let vd_pm = v(op_pm) - v(on_pm)
meas tran tpm_1 when vd_pm=0 td=2000p cross=1
meas tran tpm_2 when vd_pm=0 td=2000p cross=2
meas tran tpm_3 when vd_pm=0 td=2000p cross=3
meas tran tpm_4 when vd_pm=0 td=2000p cross=4
meas tran tpm_5 when vd_pm=0 td=2000p cross=5
meas tran tpm_6 when vd_pm=0 td=2000p cross=6
meas tran tpm_7 when vd_pm=0 td=2000p cross=7
meas tran tpm_8 when vd_pm=0 td=2000p cross=8
meas tran tpm_9 when vd_pm=0 td=2000p cross=9
meas tran tpm_10 when vd_pm=0 td=2000p cross=10
meas tran tpm_11 when vd_pm=0 td=2000p cross=11
meas tran tpm_12 when vd_pm=0 td=2000p cross=12
let vd_pl = v(op_pl) - v(on_pl)
meas tran tpl_1 when vd_pl=0 td=2000p cross=1
meas tran tpl_2 when vd_pl=0 td=2000p cross=2
meas tran tpl_3 when vd_pl=0 td=2000p cross=3
meas tran tpl_4 when vd_pl=0 td=2000p cross=4
meas tran tpl_5 when vd_pl=0 td=2000p cross=5
meas tran tpl_6 when vd_pl=0 td=2000p cross=6
meas tran tpl_7 when vd_pl=0 td=2000p cross=7
meas tran tpl_8 when vd_pl=0 td=2000p cross=8
meas tran tpl_9 when vd_pl=0 td=2000p cross=9
meas tran tpl_10 when vd_pl=0 td=2000p cross=10
meas tran tpl_11 when vd_pl=0 td=2000p cross=11
meas tran tpl_12 when vd_pl=0 td=2000p cross=12
let sk_a_b = ((ta_1 - tb_1) + (ta_2 - tb_2) + (ta_3 - tb_3) + (ta_4 - tb_4) + (ta_5 - tb_5) + (ta_6 - tb_6) + (ta_7 - tb_7) + (ta_8 - tb_8) + (ta_9 - tb_9) + (ta_10 - tb_10) + (ta_11 - tb_11) + (ta_12 - tb_12))/12*1e12
echo skew_a_minus_b_ps = $&sk_a_b
let sk_a_c9 = ((ta_1 - tc9_1) + (ta_2 - tc9_2) + (ta_3 - tc9_3) + (ta_4 - tc9_4) + (ta_5 - tc9_5) + (ta_6 - tc9_6) + (ta_7 - tc9_7) + (ta_8 - tc9_8) + (ta_9 - tc9_9) + (ta_10 - tc9_10) + (ta_11 - tc9_11) + (ta_12 - tc9_12))/12*1e12
echo skew_a_minus_c9_ps = $&sk_a_c9
let sk_a_c10 = ((ta_1 - tc10_1) + (ta_2 - tc10_2) + (ta_3 - tc10_3) + (ta_4 - tc10_4) + (ta_5 - tc10_5) + (ta_6 - tc10_6) + (ta_7 - tc10_7) + (ta_8 - tc10_8) + (ta_9 - tc10_9) + (ta_10 - tc10_10) + (ta_11 - tc10_11) + (ta_12 - tc10_12))/12*1e12
echo skew_a_minus_c10_ps = $&sk_a_c10
let sk_a_c11 = ((ta_1 - tc11_1) + (ta_2 - tc11_2) + (ta_3 - tc11_3) + (ta_4 - tc11_4) + (ta_5 - tc11_5) + (ta_6 - tc11_6) + (ta_7 - tc11_7) + (ta_8 - tc11_8) + (ta_9 - tc11_9) + (ta_10 - tc11_10) + (ta_11 - tc11_11) + (ta_12 - tc11_12))/12*1e12
echo skew_a_minus_c11_ps = $&sk_a_c11
let sk_a_cd = ((ta_1 - tcd_1) + (ta_2 - tcd_2) + (ta_3 - tcd_3) + (ta_4 - tcd_4) + (ta_5 - tcd_5) + (ta_6 - tcd_6) + (ta_7 - tcd_7) + (ta_8 - tcd_8) + (ta_9 - tcd_9) + (ta_10 - tcd_10) + (ta_11 - tcd_11) + (ta_12 - tcd_12))/12*1e12
echo skew_a_minus_cd_ps = $&sk_a_cd
let sk_pm_pl = ((tpm_1 - tpl_1) + (tpm_2 - tpl_2) + (tpm_3 - tpl_3) + (tpm_4 - tpl_4) + (tpm_5 - tpl_5) + (tpm_6 - tpl_6) + (tpm_7 - tpl_7) + (tpm_8 - tpl_8) + (tpm_9 - tpl_9) + (tpm_10 - tpl_10) + (tpm_11 - tpl_11) + (tpm_12 - tpl_12))/12*1e12
echo skew_pm_minus_pl_ps = $&sk_pm_pl
.endc
.end
