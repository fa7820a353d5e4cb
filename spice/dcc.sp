* dcc: duty-cycle corrector for one 1 GHz phase, 5-bit trim, code 16 = no correction
*
* What it does
*   Passes one buffered 1 GHz phase, non-inverting, and moves its duty cycle by a
*   5-bit code t4..t0 (code = 16 t4 + 8 t3 + 4 t2 + 2 t1 + t0). Code 16 leaves the
*   duty as it came in; a higher code lengthens the high time, a lower one
*   shortens it, by about 0.5 % of the period a code. The four dcc of the lane
*   (one a phase) share the code, which the duty loop sets from dutydet's up.
*
* Topology: current-starved inverter with binary-weighted mirrored legs, then three
* restoring inverters
*
*                     vdd
*                      |
*        pull-up legs: 36 + (31 - code) pfet units   (vbp mirrors, switches on t_k)
*                      |
*                      sp
*                      |
*         in --+--- xcp 6.7 um
*              |       |
*              |       +----- a ----|>o-- b --|>o-- c --|>o-- out
*              |       |      |       x1        x2        x5
*              +--- xcn 2 um  |
*                      |     === MIM 62 fF
*                      sn     |
*                      |     vss
*        pull-down legs: 36 + code nfet units        (vbn mirrors, switches on t_k)
*                      |
*                     vss
*
*   x1, x2, x5: multiples of a 1 / 2.4 um inverter.
*   Reference: vdd - xhigh_po 0.69 x 19 um - nfet diode (2 units) = vbn; a 2-unit
*   nfet copies Iref into the pfet diode (2 units) = vbp. One leg unit is a mirror
*   device (nfet 0.42 / 0.6 um, pfet 1 / 0.5 um) in series with a switch
*   (0.42 / 0.15 um). Leg k = 0..4 has 2^k units on each side: its nfet switch
*   (gate t_k) conducts for t_k = 1, its pfet switch (gate t_k) for t_k = 0, and 36
*   base units a side are always on. So the pull-down has 36 + code units and the
*   pull-up 36 + 31 - code: the two strengths move in opposite directions and are
*   nearly equal (52 / 51) at code 16.
*   in rising: a falls at the pull-down current and out rises when a crosses the
*   first inverter's threshold; in falling: a rises at the pull-up current and out
*   falls. A higher code makes a fall faster and rise slower, so out rises earlier
*   and falls later: longer high time.
*
* Ports
*   in      in   1.8 V CMOS, 1 GHz phase from a ckbuf (~40 ps edges); 9.3 fF
*   out     out  1.8 V CMOS, corrected phase, same polarity as in; design load 40 fF
*                (pulsegen inputs, two retimer clocks, the dutydet input, wire)
*   t0..t4  in   1.8 V CMOS, static trim code, t4 the MSB; t_k drives the gates of
*                2^k nfet and 2^k pfet switches (0.42 / 0.15 um each)
*   vdd     supply 1.8 V;  vss ground
*
* Sizing (tt; L = 0.15 um except the mirrors)
*   Reference: R = 59.9 kohm (kit value at tt, probed alone), vbn = 0.91 V,
*     Iref = 14.5 uA, vbp = 0.56 V; static supply 29 uA (Iref and its copy).
*     One leg unit carries Iref / 2 = 7.3 uA. Long mirror devices (0.6 / 0.5 um)
*     for matching between units and for output resistance.
*   Code 16: 52 pull-down and 51 pull-up units, about 0.38 mA a side at the DC
*     bias (more while a moves, as the bias lines bounce, below).
*   Node a: MIM 5.4 x 5.4 um = 62 fF (kit value at tt) plus ~8 fF of gates and
*     drains, ~70 fF; 0.38 mA / 70 fF = 5.4 V/ns, so a 20-80 % ramp of ~200 ps;
*     measured 167 ps falling, 203 ps rising. The MIM dominates node a, so the ramp
*     time follows the leg current.
*   Step: one unit changes a side's current by ~1/52, so each ramp to vdd/2
*     (~105 ps from the input edge, probe run) moves by ~2 ps, and the two move
*     in opposite directions: ~4 ps of high time, 0.4 % a code; measured 0.40 % at code 16,
*     rising to 0.68 % at the ends of the range, where the weaker side's ramp time
*     goes as 1 / units (36 units at code 0 or 31).
*   Base units 36: the trim's +/-16 units then span 36 .. 67 units a side, about
*     +/-7.5 % of duty at 1 GHz at tt, which covers a +/-5 % input error with
*     margin there (not at ff: notes/clk-dcc-range-ff.md).
*   Headroom: when a crosses vdd/2, sn = 0.31 V and the nfet mirror drains are at
*     0.28 V (vgs 0.91 V); sp = 1.46 V and the pfet mirror drains at 1.56 V
*     (vsd 0.24 V, vsg 1.24 V). The mirrors run near the edge of saturation, one
*     reason the step is not constant over the code. The bias lines carry no
*     decoupling capacitor: over a period vbn moves 0.89 .. 0.97 V and vbp
*     0.51 .. 0.58 V (coupling from the leg drains).
*   Core inverter 2 / 6.7 um: when a crosses vdd/2 the nfet has 0.59 V across it
*     (a 0.9 V, sn 0.31 V) with its gate at vdd, so the legs, not the core
*     device, set the current; its gates (9.3 fF) are the input load.
*   Restoring inverters 1 / 2.4, 2 x (1 / 2.4) and 5 x (1 / 2.4) um: the first is
*     small, so it adds ~4 fF to node a against the 62 fF MIM; then a fan-out of
*     2 to 2.5 a stage into 40 fF. Output 20-80 % edges 39 ps rise, 32 ps fall.
*   Delay: input to a at vdd/2 ~106 ps, a to out ~174 ps (the first inverter
*     switches on a slow ramp; this split is from a probe run of the bench's
*     setup at code 16, not printed by the bench); 281 ps in all.
*   Devices: 35 MOSFETs (3 reference, 2 core, 24 leg, 6 restoring), 1 resistor,
*     1 MIM capacitor.
*
* Measured (benches/blocks/dcc_tb.sp, tt_1v80_25C, 1 GHz, input through a ckbuf,
* 40 fF load; the code-16 internal figures above are printed by the same bench):
*   code 16, 50.01 % at the input pin: out 49.94 % (error -0.07 %)
*   code 0 .. 31: 42.05 .. 57.21 % (-7.90 / +7.26 % around code 16); steps
*     0.40 .. 0.68 % a code, 0.49 % on average; monotonic (no step below 0)
*   45 % in: best code 28, 49.77 %;  55 % in: best code 4, 50.19 %
*   delay 281.0 ps rising, 280.2 ps falling (code 16); input 9.3 fF; supply
*     320 uA per dcc at 1 GHz (code 16)
*   Same bench, other corners (run once for the record; input duty at the pins
*   differs by the ckbuf's distortion):
*     ss_1v71_85C: code 16 error -0.54 %; codes 0 .. 31 35.73 .. 61.88 %
*       (-13.2 / +12.9 %); steps 0.71 .. 1.15 %, monotonic; 45 % -> code 26,
*       49.72 %; 55 % -> code 8, 50.06 %; delay 378 / 372 ps
*     ff_1v89_0C: code 16 error -0.64 %; codes 0 .. 31 45.49 .. 53.48 %
*       (-4.21 / +3.79 %); steps 0.21 .. 0.36 %, monotonic; 45 % (45.34 % at
*       the pin) -> code 31, 48.31 %; 55 % (55.34 %) -> code 0, 50.64 %: both at
*       the end of the range, so at ff the range does not cover a +/-5 % error
*       (see notes/clk-dcc-range-ff.md); delay 211 / 204 ps
*   Not measured: mismatch between the four dcc copies or between the legs (no
*   mismatch run), jitter and supply sensitivity.
*
* Bench: benches/blocks/dcc_tb.sp (duty against code at 45 / 50 / 55 % input,
*   range, steps, monotonicity, delays, edges, input capacitance, bias and
*   headroom at code 16).

.subckt dcc in out t0 t1 t2 t3 t4 vdd vss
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
.param an = 36
.param ap = 36
* reference: diode units and resistor length (xhigh_po, w = 0.69 um)
.param nd = 2
* pfet diode width over the pfet leg width: sets the pull-up unit current to 1/rdp of the pull-down unit
.param rdp = 1.0
.param lref = 19
* core inverter
.param wcn = 2
.param wcp = 6.7
* node a capacitor (MIM, square side in um)
.param wcap = 5.4
* restoring stages
.param wn2 = 1
.param wp2 = 2.4
.param wn = 1
.param wp = 2.4
.param m3 = 2
.param m4 = 5

* reference current: resistor into an nfet diode (vbn), mirrored into a pfet diode (vbp)
xrref vdd vbn vss sky130_fd_pr__res_xhigh_po w=0.69 l={lref}
xdn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w={wmn} l={lmn} m={nd} ad={0.29*wmn} as={0.29*wmn} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xmr vbp vbn vss vss sky130_fd_pr__nfet_01v8 w={wmn} l={lmn} m={nd} ad={0.29*wmn} as={0.29*wmn} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xdp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wmp*rdp} l={lmp} m={nd} ad={0.29*wmp*rdp} as={0.29*wmp*rdp} pd={2*(wmp*rdp+0.29)} ps={2*(wmp*rdp+0.29)}

* core inverter between the starved rails sn, sp and node a
xcn a in sn vss sky130_fd_pr__nfet_01v8 w={wcn} l={lch} ad={0.29*wcn} as={0.29*wcn} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xcp a in sp vdd sky130_fd_pr__pfet_01v8 w={wcp} l={lch} ad={0.29*wcp} as={0.29*wcp} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}

* pull-down legs: mirror unit (vbn) then switch; enabled by t_k = 1, strength an + code
xmn0 mn0 vbn vss vss sky130_fd_pr__nfet_01v8 w={wmn} l={lmn} m=1 ad={0.29*wmn} as={0.29*wmn} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xsn0 sn t0 mn0 vss sky130_fd_pr__nfet_01v8 w={wsn} l={lch} m=1 ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xmn1 mn1 vbn vss vss sky130_fd_pr__nfet_01v8 w={wmn} l={lmn} m=2 ad={0.29*wmn} as={0.29*wmn} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xsn1 sn t1 mn1 vss sky130_fd_pr__nfet_01v8 w={wsn} l={lch} m=2 ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xmn2 mn2 vbn vss vss sky130_fd_pr__nfet_01v8 w={wmn} l={lmn} m=4 ad={0.29*wmn} as={0.29*wmn} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xsn2 sn t2 mn2 vss sky130_fd_pr__nfet_01v8 w={wsn} l={lch} m=4 ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xmn3 mn3 vbn vss vss sky130_fd_pr__nfet_01v8 w={wmn} l={lmn} m=8 ad={0.29*wmn} as={0.29*wmn} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xsn3 sn t3 mn3 vss sky130_fd_pr__nfet_01v8 w={wsn} l={lch} m=8 ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xmn4 mn4 vbn vss vss sky130_fd_pr__nfet_01v8 w={wmn} l={lmn} m=16 ad={0.29*wmn} as={0.29*wmn} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xsn4 sn t4 mn4 vss sky130_fd_pr__nfet_01v8 w={wsn} l={lch} m=16 ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xmnb mnb vbn vss vss sky130_fd_pr__nfet_01v8 w={wmn} l={lmn} m={an} ad={0.29*wmn} as={0.29*wmn} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xsnb sn vdd mnb vss sky130_fd_pr__nfet_01v8 w={wsn} l={lch} m={an} ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}

* pull-up legs: mirror unit (vbp) then switch; enabled by t_k = 0, strength ap + 31 - code
xmp0 mp0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wmp} l={lmp} m=1 ad={0.29*wmp} as={0.29*wmp} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xsp0 sp t0 mp0 vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lch} m=1 ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xmp1 mp1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wmp} l={lmp} m=2 ad={0.29*wmp} as={0.29*wmp} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xsp1 sp t1 mp1 vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lch} m=2 ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xmp2 mp2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wmp} l={lmp} m=4 ad={0.29*wmp} as={0.29*wmp} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xsp2 sp t2 mp2 vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lch} m=4 ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xmp3 mp3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wmp} l={lmp} m=8 ad={0.29*wmp} as={0.29*wmp} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xsp3 sp t3 mp3 vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lch} m=8 ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xmp4 mp4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wmp} l={lmp} m=16 ad={0.29*wmp} as={0.29*wmp} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xsp4 sp t4 mp4 vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lch} m=16 ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xmpb mpb vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wmp} l={lmp} m={ap} ad={0.29*wmp} as={0.29*wmp} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xspb sp vss mpb vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lch} m={ap} ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}

* node a capacitor: with the leg currents it sets the edge rate
xca a vss sky130_fd_pr__cap_mim_m3_1 w={wcap} l={wcap}

* restoring inverters: a -> b -> c -> out
xn2 b a vss vss sky130_fd_pr__nfet_01v8 w={wn2} l={lch} ad={0.29*wn2} as={0.29*wn2} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
xp2 b a vdd vdd sky130_fd_pr__pfet_01v8 w={wp2} l={lch} ad={0.29*wp2} as={0.29*wp2} pd={2*(wp2+0.29)} ps={2*(wp2+0.29)}
xn3 c b vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lch} m={m3} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp3 c b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lch} m={m3} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn4 out c vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lch} m={m4} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp4 out c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lch} m={m4} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dcc
