* retime: 1 GHz retiming flip-flop with complementary, aligned outputs
*
* What it does
*   Samples d on the rising edge of ck (one corrected 1 GHz phase) and holds the
*   bit for one period on q, with its complement on qb. q and qb drive the two
*   gates of a differential pair (one main and one post cmlmux4 input each), so
*   both are driven by the same decision and cross near vdd/2 at the same time.
*
* Topology: sense-amplifier flip-flop (no ck complement needed)
*
*        vdd   pc(ck)  cp x2 (cross)  pc(ck)  vdd        s = not sb,  r = not rb
*          sb +------------------------+ rb              q : pull-up P(sb),  pull-down N(r)
*             cn1 (gate rb)    cn2 (gate sb)             qb: pull-up P(rb),  pull-down N(s)
*          a  +                        + b   pc(ck)      weak cross-coupled inverters
*             in1 (gate d)     in2 (gate db)             q <-> qb hold the bit while the
*               +------- t ---------+                    sense stage precharges
*                    tail (gate ck)
*
*   ck low: sb, rb, a, b precharged high; s = r = 0, every output driver off, the
*   keeper holds q/qb. ck rising: the side whose input is high discharges (sb for
*   d = 1) and the cross-coupled pair latches it. sb falling turns on q's pull-up
*   at once, and one inverter later s turns on qb's pull-down (an NMOS, faster than
*   the PMOS), so the two outputs cross together for either bit. db = not d comes
*   from a local inverter. The sense devices are LVT NMOS: the aperture is the time
*   the sense stage needs to decide, and LVT cuts it from 87 to 76 ps (retime_tb,
*   tt_1v80_25C; the 87 ps with the five sense devices swapped to nfet_01v8).
*   After the decision the losing side is held high by its cross PMOS; the winning
*   side stays low for the rest of the high phase even if d changes (it then floats
*   low for < 500 ps, with the output held by the keeper and the drivers).
*
* Ports
*   d    in   1.8 V CMOS, 1 Gb/s data (one ser4 stream); 4.2 fF
*   ck   in   1.8 V CMOS, 1 GHz corrected phase (rail to rail, ~30 ps edges), rising
*             edge samples; 8.5 fF
*   q    out  1.8 V CMOS, retimed data, design load 23 fF: a main and a post cmlmux4
*             data pin (6.39 / 6.10 / 6.56 fF at tt / ss / ff with the 8 um data
*             devices, cmlmux4_tb) and 9 fF of wire (spice/lane.sp), 21.8 / 21.2 /
*             22.1 fF; retime_tb loads each output with 23.7 fF (cload_q)
*   qb   out  1.8 V CMOS, complement of q, design load 23 fF
*   vdd  supply 1.8 V
*   vss  ground 0 V
*
* Sizing (L = 0.15 um; keeper L = 0.3 um)
*   Output drivers into C = 23.7 fF (the bench's load) + ~5 fF own drain and keeper:
*   pull-down Wn = 2.8 um, R ~ 2.7 kohm.um / 2.8 um ~ 1.0 kohm, tau ~ 29 ps (fall
*   20-80 % 31 ps, rise 76 ps); pull-up Wp = 3.4 um (not 2.2 x Wn) because sb is one
*   inverter ahead of s: the PMOS starts first and is made slower so the q and qb
*   crossings meet near vdd/2 (0.85 V at tt, skew 4.2 ps; retime_tb, tt_1v80_25C).
*   s / r inverters: NMOS 0.6 um, PMOS 1.6 um. The PMOS turns the output pull-down
*   on (s or r rising), so it is made 2.7 x the NMOS; the NMOS only turns it off
*   while the sense stage precharges.
*   Why these sizes: the first output stage (Wn 2.5, Wp 3, s / r 0.6 / 1.2 um) was
*   sized for 20 fF; retime_tb then loaded it with 17.0 fF (two 2 um gate stand-ins
*   and 13 fF). With the 8 um cmlmux4 data pins the load is 21.2 .. 22.1 fF, and
*   into the bench's 23.7 fF the first stage gave Tcq 149 / 153 ps (q rising /
*   falling; qb 153 / 150 ps) at ss_1v71_85C, over the 150 ps asked of the retimer
*   (notes/ser-retime-aperture.md), 116 / 115 ps at tt. A wider pull-down alone
*   made q's fall slower (the 0.6 / 1.2 um r inverter drives its gate); the s / r
*   PMOS sets how fast the pull-downs turn on. Every um added to Wp or to the s / r
*   PMOS loads sb / rb, which then fall more slowly, and lengthens the hold for a
*   falling d: Wn 3.0, Wp 3.8, s / r PMOS 2.0 um gave a worst Tcq of 143.5 ps at
*   ss but a 80.4 ps window at tt (hold 60.0 ps), over the
*   80 ps limit. The sizes above keep both: worst Tcq 147 ps at ss (qb rising) and a
*   78.6 ps window at tt (notes/retime-output-load.md).
*   Sense stage: tail 4 um and pair 2 um so the falling side (sb or rb) reaches vdd/2
*   36 ps (sb) / 39 ps (rb) after ck (retime_tb, tt_1v80_25C) with ~13 fF on sb
*   (s inverter, output PMOS, cross pair, precharge).
*   Keeper 0.42 um at L = 0.3 um: weak enough that the drivers overpower it at once.
*   Measured (retime_tb, schematic, 23.7 fF on each output; tt / ss / ff):
*     Tcq, q rising 110.4 / 143.6 / 88.0 ps, q falling 108.9 / 145.9 / 85.8 ps;
*     qb rising 113.1 / 147.2 / 90.1 ps, qb falling 106.4 / 142.5 / 83.7 ps;
*     q/qb skew 4.2 / 1.2 / 4.4 ps, crossing at 0.854 / 0.844 / 0.885 V;
*     q edges 20-80 % rise 75.6 / 90.3 / 65.1 ps, fall 31.0 / 39.9 / 25.9 ps;
*     setup 15.0 / 14.5 / 14.6 ps (d rising), 19.9 / 21.8 / 20.6 ps (d falling);
*     hold 27.9 / 38.4 / 20.7 ps (d rising), 58.7 / 82.3 / 43.5 ps (d falling)
*     (10 % clock-to-q push-out); window 78.6 / 104.1 / 64.2 ps (80 ps is asked at
*     tt only); d pin 4.16 / 4.18 / 4.23 fF, ck pin 8.45 / 8.09 / 8.84 fF.
*   The first output stage, same bench with its 17.0 fF load (tt): Tcq 103.7 /
*   108.7 ps, window 76.2 ps; the LVT sense devices' 87 -> 76 ps above is from
*   that stage and load.
*   Behind one ser4 on four phases (serpath_tb, tt_1v80_25C, first output stage;
*   not rerun with the present one) the retimer still gives
*   the right bit 250 ps after the edge with d changing up to 21 ps after the ck edge
*   (clock-to-q then 248 ps) and with 50 ps of hold: the functional limits lie beyond
*   the 10 % push-out setup and hold above.
*   With the lane's clocks (serpath_tb on ckbuf and dcc at code 16, schematic, the
*   present output stage's load): right with d changing up to 14.6 ps after the ck
*   edge (clock-to-q then 191.1 ps) and with 57.4 ps of hold at tt_1v80_25C; 14.0 ps
*   (235.8 ps) and 87.8 ps at ss_1v71_85C.
*   Devices: 25.
*
* Benches: benches/blocks/retime_tb.sp (Tcq, setup, hold, q/qb crossing and skew,
*   edges, input capacitance, load); benches/blocks/serpath_tb.sp (behind ser4, four phases).
*
.subckt retime d ck q qb vdd vss
.param rt_l=0.15
.param rt_wdb=0.5
.param rt_wt=4.0
.param rt_wi=2.0
.param rt_wcn=2.0
.param rt_wcp=0.84
.param rt_wpc=0.84
.param rt_wpi=0.42
.param rt_wsr=0.6
.param rt_wsrp=1.6
.param rt_wdp=3.4
.param rt_wdn=2.8
.param rt_wkn=0.42
.param rt_wkp=0.42
.param rt_lk=0.3

* local data complement db = not d
Xdbn db d vss vss sky130_fd_pr__nfet_01v8 w={rt_wdb} l={rt_l} ad={0.29*rt_wdb} as={0.29*rt_wdb} pd={2*(rt_wdb+0.29)} ps={2*(rt_wdb+0.29)}
Xdbp db d vdd vdd sky130_fd_pr__pfet_01v8 w={rt_wdb*2} l={rt_l} ad={0.29*rt_wdb*2} as={0.29*rt_wdb*2} pd={2*(rt_wdb*2+0.29)} ps={2*(rt_wdb*2+0.29)}

* sense stage: clocked tail, input pair, cross-coupled pair; sb falls when d = 1, rb when d = 0
Xtl t ck vss vss sky130_fd_pr__nfet_01v8_lvt w={rt_wt} l={rt_l} ad={0.29*rt_wt} as={0.29*rt_wt} pd={2*(rt_wt+0.29)} ps={2*(rt_wt+0.29)}
Xin1 a d t vss sky130_fd_pr__nfet_01v8_lvt w={rt_wi} l={rt_l} ad={0.29*rt_wi} as={0.29*rt_wi} pd={2*(rt_wi+0.29)} ps={2*(rt_wi+0.29)}
Xin2 b db t vss sky130_fd_pr__nfet_01v8_lvt w={rt_wi} l={rt_l} ad={0.29*rt_wi} as={0.29*rt_wi} pd={2*(rt_wi+0.29)} ps={2*(rt_wi+0.29)}
Xcn1 sb rb a vss sky130_fd_pr__nfet_01v8_lvt w={rt_wcn} l={rt_l} ad={0.29*rt_wcn} as={0.29*rt_wcn} pd={2*(rt_wcn+0.29)} ps={2*(rt_wcn+0.29)}
Xcn2 rb sb b vss sky130_fd_pr__nfet_01v8_lvt w={rt_wcn} l={rt_l} ad={0.29*rt_wcn} as={0.29*rt_wcn} pd={2*(rt_wcn+0.29)} ps={2*(rt_wcn+0.29)}
Xcp1 sb rb vdd vdd sky130_fd_pr__pfet_01v8 w={rt_wcp} l={rt_l} ad={0.29*rt_wcp} as={0.29*rt_wcp} pd={2*(rt_wcp+0.29)} ps={2*(rt_wcp+0.29)}
Xcp2 rb sb vdd vdd sky130_fd_pr__pfet_01v8 w={rt_wcp} l={rt_l} ad={0.29*rt_wcp} as={0.29*rt_wcp} pd={2*(rt_wcp+0.29)} ps={2*(rt_wcp+0.29)}

* precharge while ck is low: outputs and the inner nodes (no memory from the last decision)
Xpc1 sb ck vdd vdd sky130_fd_pr__pfet_01v8 w={rt_wpc} l={rt_l} ad={0.29*rt_wpc} as={0.29*rt_wpc} pd={2*(rt_wpc+0.29)} ps={2*(rt_wpc+0.29)}
Xpc2 rb ck vdd vdd sky130_fd_pr__pfet_01v8 w={rt_wpc} l={rt_l} ad={0.29*rt_wpc} as={0.29*rt_wpc} pd={2*(rt_wpc+0.29)} ps={2*(rt_wpc+0.29)}
Xpc3 a ck vdd vdd sky130_fd_pr__pfet_01v8 w={rt_wpi} l={rt_l} ad={0.29*rt_wpi} as={0.29*rt_wpi} pd={2*(rt_wpi+0.29)} ps={2*(rt_wpi+0.29)}
Xpc4 b ck vdd vdd sky130_fd_pr__pfet_01v8 w={rt_wpi} l={rt_l} ad={0.29*rt_wpi} as={0.29*rt_wpi} pd={2*(rt_wpi+0.29)} ps={2*(rt_wpi+0.29)}

* active-high set and reset: s = not sb, r = not rb
Xsn s sb vss vss sky130_fd_pr__nfet_01v8 w={rt_wsr} l={rt_l} ad={0.29*rt_wsr} as={0.29*rt_wsr} pd={2*(rt_wsr+0.29)} ps={2*(rt_wsr+0.29)}
Xsp s sb vdd vdd sky130_fd_pr__pfet_01v8 w={rt_wsrp} l={rt_l} ad={0.29*rt_wsrp} as={0.29*rt_wsrp} pd={2*(rt_wsrp+0.29)} ps={2*(rt_wsrp+0.29)}
Xrn r rb vss vss sky130_fd_pr__nfet_01v8 w={rt_wsr} l={rt_l} ad={0.29*rt_wsr} as={0.29*rt_wsr} pd={2*(rt_wsr+0.29)} ps={2*(rt_wsr+0.29)}
Xrp r rb vdd vdd sky130_fd_pr__pfet_01v8 w={rt_wsrp} l={rt_l} ad={0.29*rt_wsrp} as={0.29*rt_wsrp} pd={2*(rt_wsrp+0.29)} ps={2*(rt_wsrp+0.29)}

* output drivers: each output is pulled up by its active-low decision and pulled
* down by the other side's active-high one, so q and qb move together
Xdqp q sb vdd vdd sky130_fd_pr__pfet_01v8 w={rt_wdp} l={rt_l} ad={0.29*rt_wdp} as={0.29*rt_wdp} pd={2*(rt_wdp+0.29)} ps={2*(rt_wdp+0.29)}
Xdqn q r vss vss sky130_fd_pr__nfet_01v8 w={rt_wdn} l={rt_l} ad={0.29*rt_wdn} as={0.29*rt_wdn} pd={2*(rt_wdn+0.29)} ps={2*(rt_wdn+0.29)}
Xdbqp qb rb vdd vdd sky130_fd_pr__pfet_01v8 w={rt_wdp} l={rt_l} ad={0.29*rt_wdp} as={0.29*rt_wdp} pd={2*(rt_wdp+0.29)} ps={2*(rt_wdp+0.29)}
Xdbqn qb s vss vss sky130_fd_pr__nfet_01v8 w={rt_wdn} l={rt_l} ad={0.29*rt_wdn} as={0.29*rt_wdn} pd={2*(rt_wdn+0.29)} ps={2*(rt_wdn+0.29)}

* keeper: weak cross-coupled inverters hold q/qb while the sense stage precharges
Xkn1 qb q vss vss sky130_fd_pr__nfet_01v8 w={rt_wkn} l={rt_lk} ad={0.29*rt_wkn} as={0.29*rt_wkn} pd={2*(rt_wkn+0.29)} ps={2*(rt_wkn+0.29)}
Xkp1 qb q vdd vdd sky130_fd_pr__pfet_01v8 w={rt_wkp} l={rt_lk} ad={0.29*rt_wkp} as={0.29*rt_wkp} pd={2*(rt_wkp+0.29)} ps={2*(rt_wkp+0.29)}
Xkn2 q qb vss vss sky130_fd_pr__nfet_01v8 w={rt_wkn} l={rt_lk} ad={0.29*rt_wkn} as={0.29*rt_wkn} pd={2*(rt_wkn+0.29)} ps={2*(rt_wkn+0.29)}
Xkp2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w={rt_wkp} l={rt_lk} ad={0.29*rt_wkp} as={0.29*rt_wkp} pd={2*(rt_wkp+0.29)} ps={2*(rt_wkp+0.29)}
.ends retime
