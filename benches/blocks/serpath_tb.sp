* serpath_tb: one ser4 into four retimers on the four 1 GHz phases, bit check and timing margins
* cells: ser4 retime ckbuf dcc dccbias bias pulsegen dutydet
*
* What it measures (vdd/2 crossings at the block pins)
*   errors_k (k = 0..3)  bits that retimer k (on 1 GHz phase k) got wrong, of bits_k;
*                        q_k and qb_k are read 250 ps and 950 ps after its clock edge
*                        (250 ps: pulse pk of the cmlmux4 starts 250 ps + Dp after phase k)
*   setup_min, setup_max  1 GHz phase 0 rising minus the ser4 q transition just before it,
*                        over the 15 transitions of the stream (all four windows, both
*                        directions): the setup retimer 0 gets (retimer k gets k x 250 ps more)
*   hold_min, hold_max   the ser4 q transition minus the 1 GHz phase 3 edge just before it,
*                        over the same transitions: the hold retimer 3 gets (retimer k gets
*                        (3 - k) x 250 ps more)
*   setup_slack, hold_slack  setup_min - tsu and hold_min - th, with the retimer's tsu and th
*                        from retime_tb at tt (20 ps and 59 ps; set below as tsurt, thrt)
*   tsel_min, tsel_max   ser4 selector delay here: the 250 MHz phase edge that opens a window
*                        to the q transition (ser4 q carries four retimer inputs here)
*   tcen                 the 250 MHz offset that balances setup_slack against hold_slack,
*                        found from a first run at t250 = t250o
*   setup_margin         how much later the 250 MHz phases (with ld and the bus) can move from
*                        the balanced point before a retimer errs (bisection, 6 steps, 4 ps)
*   hold_margin          how much earlier they can move, likewise
*   off_pin, off_pin_min, off_pin_max   250 MHz phase 0 rising at the ser4 ck0 pin minus
*                        1 GHz phase 0 rising at the retimer 0 ck pin (modulo 1 ns, in
*                        -0.5 .. 0.5 ns): at the balanced point and at the two error limits
*   off_src, off_src_min, off_src_max   the same offset at this bench's sources (250 MHz phase
*                        0 source edge minus 1 GHz phase 0 source edge)
*   setup_at_limit, tcq0_at_limit   at the last passing shift on the setup side: the
*                        smallest setup of retimer 0 (negative: d moved after the ck edge)
*                        and its largest clock-to-q
*   hold_at_limit        at the last passing shift on the hold side: the smallest hold of
*                        retimer 3
*   tpd_1g, tpd_250      at the balanced point: 1 GHz phase 0 from its source (50 % crossing)
*                        through its ckbuf and dcc to the retimer 0 ck pin, and 250 MHz phase 0
*                        from its source through its ckbuf to the ser4 ck0 pin (rising edges)
*   tr_g0, tf_g0, tr_ck0, tf_ck0   20-80 % edges of 1 GHz phase 0 at the retimer 0 ck pin
*                        and of 250 MHz phase 0 at the ser4 ck0 pin
*   duty_g0              high time over period of 1 GHz phase 0 at the retimer pin, one period
*   The error limits are functional (the bit is right 250 ps after the edge); they lie
*   beyond the 10 % push-out setup and hold of retime_tb, which the slacks use.
*
* Clocks as the lane has them (spice/lane.sp): every bench clock is a 50 ohm source with
* 50 ps (0-100 %) edges into a ckbuf (Xb250_k, Xbld for the 250 MHz phases and ld; Xb1g_k
* for the 1 GHz phases); each buffered 1 GHz phase then passes a dcc at the code of the
* '.param code' line (default 16, the no-correction code; its trim bits static sources
* through 1 kohm, as the duty deck sets them), the four dcc on one dccbias, which copies
* its current from the vbn of the lane's bias block, fed 100 uA into iref. The corrected
* phases g0..g3 are the lane's k0..k270.
* Loads as the lane gives them:
*   corrected phase k: 15 fF of wire (cw_k), the ck pin of retimer k (a real instance) and
*     the clock gates of the lane's second retimer on that phase (the gates ck drives in
*     spice/retime.sp: LVT tail 4 um, precharge pfets 2 x 0.84 and 2 x 0.42 um, channels
*     on the rails they switch against, as in the duty deck; there the eight real retimers
*     moved the duties by 0.004 %), the pulse generator's inputs (a real pulsegen) and
*     the detector's input pins (two real dutydet: k0 / k180 and k90 / k270; the clock
*     of both held low, as the lane's dummy has it: the input paths do not see the clock).
*   each pulse: the input-k tail-switch gates of four cmlmux4 (kit LVT nfets 8 / 0.15 um,
*     drain and source at 0.25 V, where the tails sit), 9 fF of lane wire (cw_p) and the
*     drawn pulse line as txout's extraction gives it (fixed capacitors with the values
*     of pulsegen_tb: to vss with the stage's other nets, to vdd, between pulse lines).
*   250 MHz phase k: the ser4 under test, 30 fF of wire (cw_c250_k) and the clock gates of
*     the lane's seven other ser4 (below); ld: the ser4, 30 fF, seven ld pin inverters.
*   The seven other ser4 stand as the gates each phase pin drives in spice/ser4.sp, seven
*     times over: per ser4 and phase two selector nfets 1.5 um and two selector pfets
*     3.75 um, the rank-2 flop's two clock nfets 0.42 um and pfets 0.42 and 0.84 um, the
*     local inverter 0.6 / 1.2 um (nfets 4.44 um, pfets 9.96 um of gate); channels on the
*     rails. Seven real ser4 would add about 1200 devices to the 720 of this deck.
* Clock plan: 1 GHz phase k source rises at t1g + k x 250 ps (+ n ns); the 250 MHz phase k
* source at t250 + k ns (+ 4n ns), ld at t250 + ldoff, the bus 2 ns after ld;
* t250 = t250o + tcen + tsh. The 1 GHz path (ckbuf and dcc, 426.8 ps at tt, tpd_1g) is
* 229.7 ps longer than the 250 MHz path (ckbuf, 197.1 ps, tpd_250): t1g = 0.1 ns puts
* 1 GHz phase 0 at the retimer pin at 4.55 ns (tt; 4.66 ns at ss) inside the 4 .. 5 ns
* window the measures use (the stand-ins' 0.36 ns would put it near 5 ns at ss), and
* t250o = 0.02 ns puts the first pass (t250 = t250o) near the balanced point: a first run
* at t250o = 0 gave tcen = 17.4 ps at tt; with 0.02 ns, tcen = -4.0 ps at tt and -17.3 ps
* at ss. t250 nominal is then moved by tcen to balance the setup of retimer 0 against the
* hold of retimer 3.
* The ser4 output carries four retimers (23 fF with wire; 7 fF in the lane), so tsel here
* is longer than in the lane and the offsets above apply to this load.
*
* Measured (make serpath, schematics, code 16; limits setup / hold, shifts later / earlier,
* slacks setup / hold, tcq0_at_limit):
*   tt_1v80_25C  -14.6 / 57.4 ps, 108 / 72 ps, 73.1 / 72.6 ps, 191.1 ps; tsel 193.9 ..
*                220.5 ps; g0 edges 43.5 / 36.6 ps, duty 51.66 %; ck0 edges 40.5 / 36.8 ps
*   ss_1v71_85C  -14.0 / 87.8 ps, 92 / 32 ps, 60.3 / 60.3 ps, 235.8 ps; tsel 251.1 ..
*                303.2 ps; tpd_1g 538.2 ps, tpd_250 252.1 ps; duty_g0 49.34 %
*   ff_1v89_0C   -14.8 / 35.2 ps, 112 / 96 ps, 76.7 / 76.6 ps, 155.2 ps; tsel 152.3 ..
*                171.2 ps; tpd_1g 349.3 ps, tpd_250 161.7 ps; duty_g0 50.05 % (tcen -0.3 ps)
*   With the former stand-in clocks (two inverters, ~30 ps edges, fixed wire loads):
*   tt -19.1 / 51.0 ps, 112 / 80 ps, 68.9 / 69.5 ps; ss -12.4 / 84.0 ps, 96 / 40 ps,
*   65.9 / 64.5 ps; ff -17.9 / 35.3 ps, 112 / 100 ps, 72.4 / 78.0 ps.
*   CPU 2929 s at tt, 2719 s at ss, 3056 s at ff (on a shared machine; about 1000 s
*   with the stand-ins).
*
* words sent, d0 d1 d2 d3: 0000 0101 0011 1000 0100 0010 0001 1010 1111
*
* ---------------------------------------------------------------- parameters
.param tr=50p
.param ldoff=1.2n
.param code=16
.param t1g=0.1n
.param t250o=0.02n
.param tcen=0
.param tsh=0
.param t250={t250o+tcen+tsh}
* read by the analysis below
.csparam tr={tr}
.csparam t1g={t1g}
.csparam t250o={t250o}
.param iref=100u
*
* ---------------------------------------------------------------- sources
Vdd vdd 0 {vdd}
Vss vss 0 0
* the lane's reference current into the bias block
Iref 0 iref {iref}
* trim bits t_k = bit k of code, static, through 1 kohm
Vt0 t0s 0 {vdd*(floor(code/1) - 2*floor(code/2))}
Rt0 t0s trim0 1k
Vt1 t1s 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Rt1 t1s trim1 1k
Vt2 t2s 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Rt2 t2s trim2 1k
Vt3 t3s 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Rt3 t3s trim3 1k
Vt4 t4s 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Rt4 t4s trim4 1k
* 250 MHz quadrature phases, each into a ckbuf (Xb250_k in spice/lane.sp)
Vck0 ck0s 0 pulse(0 {vdd} {t250+0*1n} {tr} {tr} {2n-tr} 4n)
Rck0 ck0s ck0a 50
Vck90 ck90s 0 pulse(0 {vdd} {t250+1*1n} {tr} {tr} {2n-tr} 4n)
Rck90 ck90s ck90a 50
Vck180 ck180s 0 pulse(0 {vdd} {t250+2*1n} {tr} {tr} {2n-tr} 4n)
Rck180 ck180s ck180a 50
Vck270 ck270s 0 pulse(0 {vdd} {t250+3*1n} {tr} {tr} {2n-tr} 4n)
Rck270 ck270s ck270a 50
* load clock into a ckbuf (Xbld), and the bus (two inverters a bit)
Vld lds 0 pulse(0 {vdd} {t250+ldoff} {tr} {tr} {2n-tr} 4n)
Rld lds lda 50
Vd0 d0s 0 pwl(0 {0*vdd} {t250+ldoff+2n} {0*vdd} {t250+ldoff+2n+tr} {0*vdd} {t250+ldoff+6n} {0*vdd} {t250+ldoff+6n+tr} {0*vdd} {t250+ldoff+10n} {0*vdd} {t250+ldoff+10n+tr} {1*vdd} {t250+ldoff+14n} {1*vdd} {t250+ldoff+14n+tr} {0*vdd} {t250+ldoff+18n} {0*vdd} {t250+ldoff+18n+tr} {0*vdd} {t250+ldoff+22n} {0*vdd} {t250+ldoff+22n+tr} {0*vdd} {t250+ldoff+26n} {0*vdd} {t250+ldoff+26n+tr} {1*vdd} {t250+ldoff+30n} {1*vdd} {t250+ldoff+30n+tr} {1*vdd})
Rd0 d0s d0a 50
Xbd01n bd0m d0a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xbd01p bd0m d0a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbd02n d0 bd0m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbd02p d0 bd0m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vd1 d1s 0 pwl(0 {0*vdd} {t250+ldoff+2n} {0*vdd} {t250+ldoff+2n+tr} {1*vdd} {t250+ldoff+6n} {1*vdd} {t250+ldoff+6n+tr} {0*vdd} {t250+ldoff+10n} {0*vdd} {t250+ldoff+10n+tr} {0*vdd} {t250+ldoff+14n} {0*vdd} {t250+ldoff+14n+tr} {1*vdd} {t250+ldoff+18n} {1*vdd} {t250+ldoff+18n+tr} {0*vdd} {t250+ldoff+22n} {0*vdd} {t250+ldoff+22n+tr} {0*vdd} {t250+ldoff+26n} {0*vdd} {t250+ldoff+26n+tr} {0*vdd} {t250+ldoff+30n} {0*vdd} {t250+ldoff+30n+tr} {1*vdd})
Rd1 d1s d1a 50
Xbd11n bd1m d1a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xbd11p bd1m d1a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbd12n d1 bd1m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbd12p d1 bd1m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vd2 d2s 0 pwl(0 {0*vdd} {t250+ldoff+2n} {0*vdd} {t250+ldoff+2n+tr} {0*vdd} {t250+ldoff+6n} {0*vdd} {t250+ldoff+6n+tr} {1*vdd} {t250+ldoff+10n} {1*vdd} {t250+ldoff+10n+tr} {0*vdd} {t250+ldoff+14n} {0*vdd} {t250+ldoff+14n+tr} {0*vdd} {t250+ldoff+18n} {0*vdd} {t250+ldoff+18n+tr} {1*vdd} {t250+ldoff+22n} {1*vdd} {t250+ldoff+22n+tr} {0*vdd} {t250+ldoff+26n} {0*vdd} {t250+ldoff+26n+tr} {1*vdd} {t250+ldoff+30n} {1*vdd} {t250+ldoff+30n+tr} {1*vdd})
Rd2 d2s d2a 50
Xbd21n bd2m d2a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xbd21p bd2m d2a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbd22n d2 bd2m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbd22p d2 bd2m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vd3 d3s 0 pwl(0 {0*vdd} {t250+ldoff+2n} {0*vdd} {t250+ldoff+2n+tr} {1*vdd} {t250+ldoff+6n} {1*vdd} {t250+ldoff+6n+tr} {1*vdd} {t250+ldoff+10n} {1*vdd} {t250+ldoff+10n+tr} {0*vdd} {t250+ldoff+14n} {0*vdd} {t250+ldoff+14n+tr} {0*vdd} {t250+ldoff+18n} {0*vdd} {t250+ldoff+18n+tr} {0*vdd} {t250+ldoff+22n} {0*vdd} {t250+ldoff+22n+tr} {1*vdd} {t250+ldoff+26n} {1*vdd} {t250+ldoff+26n+tr} {0*vdd} {t250+ldoff+30n} {0*vdd} {t250+ldoff+30n+tr} {1*vdd})
Rd3 d3s d3a 50
Xbd31n bd3m d3a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xbd31p bd3m d3a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbd32n d3 bd3m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbd32p d3 bd3m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 GHz quadrature phases, each into a ckbuf (Xb1g_k) and then a dcc (Xdcc_k)
Vg0 g0s 0 pulse(0 {vdd} {t1g+0*0.25n} {tr} {tr} {0.5n-tr} 1n)
Rg0 g0s g0a 50
Vg1 g1s 0 pulse(0 {vdd} {t1g+1*0.25n} {tr} {tr} {0.5n-tr} 1n)
Rg1 g1s g1a 50
Vg2 g2s 0 pulse(0 {vdd} {t1g+2*0.25n} {tr} {tr} {0.5n-tr} 1n)
Rg2 g2s g2a 50
Vg3 g3s 0 pulse(0 {vdd} {t1g+3*0.25n} {tr} {tr} {0.5n-tr} 1n)
Rg3 g3s g3a 50
* drains and sources of the pulse loads' tail-switch gates
Vtsw vtsw 0 0.25
*
* ---------------------------------------------------------------- clock path, as spice/lane.sp
Xb250_0 ck0a ck0 vdd vss ckbuf
Xb250_90 ck90a ck90 vdd vss ckbuf
Xb250_180 ck180a ck180 vdd vss ckbuf
Xb250_270 ck270a ck270 vdd vss ckbuf
Xbld lda ld vdd vss ckbuf
Xb1g_0 g0a b1g0 vdd vss ckbuf
Xb1g_90 g1a b1g1 vdd vss ckbuf
Xb1g_180 g2a b1g2 vdd vss ckbuf
Xb1g_270 g3a b1g3 vdd vss ckbuf
* bias block from the reference current; dccbias copies its unit-leg tail current from vbn
Xbias iref vbn vbc vbm vdd vss bias
Xdccb vbn vbnd vbpd vdd vss dccbias
Xdcc_0 b1g0 g0 trim0 trim1 trim2 trim3 trim4 vbnd vbpd vdd vss dcc
Xdcc_90 b1g1 g1 trim0 trim1 trim2 trim3 trim4 vbnd vbpd vdd vss dcc
Xdcc_180 b1g2 g2 trim0 trim1 trim2 trim3 trim4 vbnd vbpd vdd vss dcc
Xdcc_270 b1g3 g3 trim0 trim1 trim2 trim3 trim4 vbnd vbpd vdd vss dcc
* the corrected phases' other blocks: pulse generator, detector and its dummy (clock held low)
Xpg g0 g1 g2 g3 p0 p1 p2 p3 vdd vss pulsegen
Xdd g0 g2 vss ddup vdd vss dutydet
Xddm g1 g3 vss ddupm vdd vss dutydet
* lane wire loads of the bias lines (cw_vbn, cw_vbc, cw_vbm, cw_vbnd, cw_vbpd)
cw_vbn vbn vss 15f
cw_vbc vbc vss 15f
cw_vbm vbm vss 15f
cw_vbnd vbnd vss 15f
cw_vbpd vbpd vss 15f
* each pulse: the input-k tail-switch gates of the four cmlmux4, 9 fF of lane wire (cw_p),
* and the drawn pulse line (txout's extraction, as pulsegen_tb carries it)
Xtsw0 vtsw p0 vtsw vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xtsw1 vtsw p1 vtsw vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xtsw2 vtsw p2 vtsw vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xtsw3 vtsw p3 vtsw vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_p0 p0 vss 9f
cw_p1 p1 vss 9f
cw_p2 p2 vss 9f
cw_p3 p3 vss 9f
cx_p0_g p0 vss 53.03f
cx_p1_g p1 vss 53.93f
cx_p2_g p2 vss 54.72f
cx_p3_g p3 vss 55.95f
cx_p0_d p0 vdd 4.69f
cx_p1_d p1 vdd 3.42f
cx_p2_d p2 vdd 2.67f
cx_p3_d p3 vdd 2.46f
cx_p0_p1 p0 p1 0.479f
cx_p1_p2 p1 p2 0.479f
cx_p2_p3 p2 p3 0.479f
cx_p0_p2 p0 p2 0.269f
cx_p1_p3 p1 p3 0.269f
cx_p3_p0 p3 p0 0.268f
* ---------------------------------------------------------------- DUT and loads
Xser d0 d1 d2 d3 ld ck0 ck90 ck180 ck270 s vdd vss ser4
* ser4 q: four retimer inputs here (one in the lane) plus 6 fF of wire
Csw s 0 6f
Xrt0 s g0 q0 qb0 vdd vss retime
Xrt1 s g1 q1 qb1 vdd vss retime
Xrt2 s g2 q2 qb2 vdd vss retime
Xrt3 s g3 q3 qb3 vdd vss retime
* each q / qb: two mux data gate stand-ins (nfet 2 um in a pair) plus 19.5 fF, 23.7 fF in all
* by charge, the load of retime_tb (the two 8 um cmlmux4 data pins and the wire, spice/retime.sp)
Vtail tail 0 0.6
Vlda lda2 0 1.5
Xq0l1 lda2 q0 tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xq0l2 lda2 q0 tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cq0w q0 0 19.5f
Xqb0l1 lda2 qb0 tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xqb0l2 lda2 qb0 tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cqb0w qb0 0 19.5f
Xq1l1 lda2 q1 tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xq1l2 lda2 q1 tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cq1w q1 0 19.5f
Xqb1l1 lda2 qb1 tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xqb1l2 lda2 qb1 tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cqb1w qb1 0 19.5f
Xq2l1 lda2 q2 tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xq2l2 lda2 q2 tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cq2w q2 0 19.5f
Xqb2l1 lda2 qb2 tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xqb2l2 lda2 qb2 tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cqb2w qb2 0 19.5f
Xq3l1 lda2 q3 tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xq3l2 lda2 q3 tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cq3w q3 0 19.5f
Xqb3l1 lda2 qb3 tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xqb3l2 lda2 qb3 tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cqb3w qb3 0 19.5f
* lane loads of the clock nets
* corrected phase k: 15 fF of wire (cw_k) and the clock gates of the lane's second retimer
Xr2t_0 vss g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xr2p_0 vdd g0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=2 mult=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xr2q_0 vdd g0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_k0 g0 vss 15f
Xr2t_1 vss g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xr2p_1 vdd g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=2 mult=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xr2q_1 vdd g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_k1 g1 vss 15f
Xr2t_2 vss g2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xr2p_2 vdd g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=2 mult=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xr2q_2 vdd g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_k2 g2 vss 15f
Xr2t_3 vss g3 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xr2p_3 vdd g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=2 mult=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xr2q_3 vdd g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_k3 g3 vss 15f
* 250 MHz phase k: 30 fF of wire (cw_c250_k) and the phase gates of seven more ser4
cw_c250_0 ck0 vss 30f
Xs7sn_0 vss ck0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=14 mult=14 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xs7fn_0 vss ck0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=14 mult=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xs7cn_0 vss ck0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=7 mult=7 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xs7sp_0 vdd ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 m=14 mult=14 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
Xs7fp_0 vdd ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=7 mult=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xs7kp_0 vdd ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=7 mult=7 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xs7cp_0 vdd ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 m=7 mult=7 ad=0.348 as=0.348 pd=2.98 ps=2.98
cw_c250_90 ck90 vss 30f
Xs7sn_90 vss ck90 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=14 mult=14 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xs7fn_90 vss ck90 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=14 mult=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xs7cn_90 vss ck90 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=7 mult=7 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xs7sp_90 vdd ck90 vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 m=14 mult=14 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
Xs7fp_90 vdd ck90 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=7 mult=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xs7kp_90 vdd ck90 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=7 mult=7 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xs7cp_90 vdd ck90 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 m=7 mult=7 ad=0.348 as=0.348 pd=2.98 ps=2.98
cw_c250_180 ck180 vss 30f
Xs7sn_180 vss ck180 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=14 mult=14 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xs7fn_180 vss ck180 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=14 mult=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xs7cn_180 vss ck180 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=7 mult=7 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xs7sp_180 vdd ck180 vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 m=14 mult=14 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
Xs7fp_180 vdd ck180 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=7 mult=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xs7kp_180 vdd ck180 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=7 mult=7 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xs7cp_180 vdd ck180 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 m=7 mult=7 ad=0.348 as=0.348 pd=2.98 ps=2.98
cw_c250_270 ck270 vss 30f
Xs7sn_270 vss ck270 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=14 mult=14 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xs7fn_270 vss ck270 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=14 mult=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xs7cn_270 vss ck270 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=7 mult=7 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xs7sp_270 vdd ck270 vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 m=14 mult=14 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
Xs7fp_270 vdd ck270 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=7 mult=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xs7kp_270 vdd ck270 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=7 mult=7 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xs7cp_270 vdd ck270 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 m=7 mult=7 ad=0.348 as=0.348 pd=2.98 ps=2.98
* ld: 30 fF of wire (cw_ld) and the ld pin inverters of seven more ser4 (0.6 / 1.2 um)
cw_ld ld vss 30f
Xs7ln vss ld vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=7 mult=7 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xs7lp vdd ld vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 m=7 mult=7 ad=0.348 as=0.348 pd=2.98 ps=2.98
*
* ---------------------------------------------------------------- analysis and measures
.control
set noaskquit
* only the nodes the measures read are kept (each of the 15 transients keeps its plot)
save v(vdd) v(g0) v(g3) v(ck0) v(s) v(q0) v(q1) v(q2) v(q3) v(qb0) v(qb1) v(qb2) v(qb3)
set expbits = ( 0 0 0 0 0 1 0 1 0 0 1 1 1 0 0 0 0 1 0 0 0 0 1 0 0 0 0 1 1 0 1 0 1 1 1 1 )
* stream bit j leaves ser4 near 4 + j ns (window j mod 4, opened by the 250 MHz phase
* edge near 4 + j ns) and is taken by 1 GHz phase k near 4.46 + j + k/4 ns
* transitions of the stream: the bits j that differ from bit j - 1
set trlist = ( 5 6 7 8 10 13 17 18 22 23 27 29 30 31 32 )
* retimer setup and hold, retime_tb at tt_1v80_25C (max of rising and falling d)
set tsurt = "20e-12"
set thrt = "59e-12"
* a bit is right when q_k and qb_k are both right 250 ps and 950 ps after the clock edge
* of retimer k: the main cmlmux4 switches input k with pulse pk, which rises 250 ps + Dp
* after phase k (Dp, the pulsegen delay, ~180 ps at tt, is left as slack), and the bit
* must still be there just before the next edge
set tchk = ( 250e-12 950e-12 )
* ---- 1: t250 = t250o (first pass), then the balanced point t250 = t250o + tcen (second pass)
foreach stage 1 2
  if $stage = 2
    alterparam tcen = $tcs
    reset
  end
  tran 5p 41.6n
  if $stage = 1
    meas tran vsup FIND v(vdd) AT=1n
    let vh = vsup/2
    set vhs = "$&vh"
    let v20 = 0.2*vsup
    let v80 = 0.8*vsup
    set v20s = "$&v20"
    set v80s = "$&v80"
  end
  meas tran tg0 WHEN v(g0)=$vhs RISE=1 FROM=4n TO=5n
  let tt = tg0 + 1n
  meas tran tg3 WHEN v(g3)=$vhs RISE=1 FROM=$&tg0 TO=$&tt
  meas tran tc0p WHEN v(ck0)=$vhs RISE=1 FROM=3.5n TO=4.5n
  let sumin = 1
  let sumax = -1
  let homin = 1
  let homax = -1
  let tsmin = 1
  let tsmax = -1
  foreach j $trlist
    let fr = tg0 + $j*1n - 600p
    let to = tg0 + $j*1n + 300p
    meas tran tx WHEN v(s)=$vhs CROSS=1 FROM=$&fr TO=$&to
    let su = tg0 + $j*1n - tx
    let ho = tx - (tg3 + ($j - 1)*1n)
    let ts = tx - (tc0p + $j*1n)
    if su < sumin
      let sumin = su
    end
    if su > sumax
      let sumax = su
    end
    if ho < homin
      let homin = ho
    end
    if ho > homax
      let homax = ho
    end
    if ts < tsmin
      let tsmin = ts
    end
    if ts > tsmax
      let tsmax = ts
    end
  end
  if $stage = 1
    * later 250 MHz phases take setup from retimer 0 and give hold to retimer 3
    let tc = ((sumin - $tsurt) - (homin - $thrt))/2
    set tcs = "$&tc"
  end
end
* ---- 2: the balanced point: timing and bits
let tcen = $tcs
let setup_min = sumin
let setup_max = sumax
let hold_min = homin
let hold_max = homax
let setup_slack = sumin - $tsurt
let hold_slack = homin - $thrt
let tsel_min = tsmin
let tsel_max = tsmax
let ofs = tc0p - tg0
let off_pin = ofs - 1n*floor(ofs/1n + 0.5)
let ofs = t250o + tcen - t1g
let off_src = ofs - 1n*floor(ofs/1n + 0.5)
* the clock paths' delays and edges at the balanced point (g0 from its source edge
* at t1g + 4 ns, ck0 from its source edge at t250 + 4 ns; 50 % crossings)
let tpd_1g = tg0 - (t1g + tr/2 + 4n)
let tpd_250 = tc0p - (t250o + tcen + tr/2 + 4n)
meas tran tr_g0 TRIG v(g0) VAL=$v20s RISE=5 TARG v(g0) VAL=$v80s RISE=5
meas tran tf_g0 TRIG v(g0) VAL=$v80s FALL=5 TARG v(g0) VAL=$v20s FALL=5
meas tran tr_ck0 TRIG v(ck0) VAL=$v20s RISE=2 TARG v(ck0) VAL=$v80s RISE=2
meas tran tf_ck0 TRIG v(ck0) VAL=$v80s FALL=2 TARG v(ck0) VAL=$v20s FALL=2
meas tran thi_g0 TRIG v(g0) VAL=$vhs RISE=6 TARG v(g0) VAL=$vhs FALL=6
let duty_g0 = thi_g0/1n
echo "tcen = $&tcen"
echo "setup_min = $&setup_min"
echo "setup_max = $&setup_max"
echo "hold_min = $&hold_min"
echo "hold_max = $&hold_max"
echo "setup_slack = $&setup_slack"
echo "hold_slack = $&hold_slack"
echo "tsel_min = $&tsel_min"
echo "tsel_max = $&tsel_max"
echo "off_pin = $&off_pin"
echo "off_src = $&off_src"
echo "tpd_1g = $&tpd_1g"
echo "tpd_250 = $&tpd_250"
echo "tr_g0 = $&tr_g0"
echo "tf_g0 = $&tf_g0"
echo "tr_ck0 = $&tr_ck0"
echo "tf_ck0 = $&tf_ck0"
echo "duty_g0 = $&duty_g0"
set offpins = "$&off_pin"
set offsrcs = "$&off_src"
set sumins = "$&sumin"
set homins = "$&homin"
set tg0s = "$&tg0"
linearize v(q0) v(q1) v(q2) v(q3) v(qb0) v(qb1) v(qb2) v(qb3)
let nb = 36
foreach k 0 1 2 3
  let nerr = 0
  let j = 0
  foreach b $expbits
    let bad = 0
    foreach tcx $tchk
      let idx = floor(($tg0s + j*1n + $k*250p + $tcx)/5p + 0.5)
      let vq = v(q$k)[idx]
      let vqb = v(qb$k)[idx]
      if (($b = 1) & ((vq < $vhs) | (vqb > $vhs))) | (($b = 0) & ((vq > $vhs) | (vqb < $vhs)))
        let bad = 1
      end
    end
    let nerr = nerr + bad
    let j = j + 1
  end
  echo "errors_$k = $&nerr"
  echo "bits_$k = $&nb"
end
* ---- 3: margins: the 250 MHz side (phases, ld, bus) moved from the balanced point,
* bisection between a pass (0) and a fail (256 ps) on each side, 6 steps (4 ps)
set sulim = "0"
set tqlim = "0"
set holim = "0"
foreach dir 1 -1
  set pass = "0"
  set fail = "256e-12"
  repeat 6
    let mid = ($pass + $fail)/2
    set mids = "$&mid"
    let sh = $dir*mid
    set shs = "$&sh"
    alterparam tsh = $shs
    reset
    tran 5p 41.6n
    meas tran tg0 WHEN v(g0)=$vhs RISE=1 FROM=4n TO=5n
    set tg0s = "$&tg0"
    * timing of this run (kept if it passes): setup of retimer 0, hold of retimer 3;
    * measured before linearize, whose new plot holds only q and qb
    let tt = tg0 + 1n
    meas tran tg3 WHEN v(g3)=$vhs RISE=1 FROM=$&tg0 TO=$&tt
    let sumin = 1
    let homin = 1
    foreach j $trlist
      let fr = tg0 + $j*1n - 600p
      let to = tg0 + $j*1n + 300p
      meas tran tx WHEN v(s)=$vhs CROSS=1 FROM=$&fr TO=$&to
      let su = tg0 + $j*1n - tx
      let ho = tx - (tg3 + ($j - 1)*1n)
      if su < sumin
        let sumin = su
      end
      if ho < homin
        let homin = ho
      end
    end
    set rsu = "$&sumin"
    set rho = "$&homin"
    linearize v(q0) v(q1) v(q2) v(q3) v(qb0) v(qb1) v(qb2) v(qb3)
    let nerr = 0
    foreach k 0 1 2 3
      let j = 0
      foreach b $expbits
        let bad = 0
        foreach tcx $tchk
          let idx = floor(($tg0s + j*1n + $k*250p + $tcx)/5p + 0.5)
          let vq = v(q$k)[idx]
          let vqb = v(qb$k)[idx]
          if (($b = 1) & ((vq < $vhs) | (vqb > $vhs))) | (($b = 0) & ((vq > $vhs) | (vqb < $vhs)))
            let bad = 1
          end
        end
        let nerr = nerr + bad
        let j = j + 1
      end
    end
    if nerr = 0
      set pass = "$mids"
      if $dir = 1
        set sulim = "$rsu"
      else
        set holim = "$rho"
      end
    else
      set fail = "$mids"
    end
  end
  if $dir = 1
    set sm = "$pass"
  else
    set hm = "$pass"
  end
end
* clock-to-q of retimer 0 at the last passing shift on the setup side (a run of its own:
* in a failing run q0 may not move, and a failed measure would stop the bench)
alterparam tsh = $sm
reset
tran 5p 41.6n
meas tran tg0 WHEN v(g0)=$vhs RISE=1 FROM=4n TO=5n
let tqmax = 0
foreach j $trlist
  let te = tg0 + $j*1n
  let te2 = te + 600p
  meas tran tq0 WHEN v(q0)=$vhs CROSS=1 FROM=$&te TO=$&te2
  let tq = tq0 - te
  if tq > tqmax
    let tqmax = tq
  end
end
set tqlim = "$&tqmax"
alterparam tsh = 0
let setup_margin = $sm
let hold_margin = $hm
let off_pin_min = $offpins - hold_margin
let off_pin_max = $offpins + setup_margin
let off_src_min = $offsrcs - hold_margin
let off_src_max = $offsrcs + setup_margin
* measured at the last passing shift of each side: the setup retimer 0 had and its
* largest clock-to-q, and the hold retimer 3 had (what the retimers need in circuit)
let setup_at_limit = $sulim
let tcq0_at_limit = $tqlim
let hold_at_limit = $holim
echo "setup_margin = $&setup_margin"
echo "hold_margin = $&hold_margin"
echo "off_pin_min = $&off_pin_min"
echo "off_pin_max = $&off_pin_max"
echo "off_src_min = $&off_src_min"
echo "off_src_max = $&off_src_max"
echo "setup_at_limit = $&setup_at_limit"
echo "tcq0_at_limit = $&tcq0_at_limit"
echo "hold_at_limit = $&hold_at_limit"
.endc
.end
