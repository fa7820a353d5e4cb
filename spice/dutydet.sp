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
*   Per-phase use, the same circuit: with both inputs on one phase (ckp = ckn =
*   kq) vn averages not(kq) (the ckn path inverts), so vp - vn = (2 Dq - 1) vdd
*   and up says whether phase q alone is above 50 %; with both inputs on the x of
*   a qdet it says whether a phase spacing is above 250 ps (spice/qdet.sp).
*   Then vp and not(vn) carry opposite halves of one phase, so the filters'
*   1 GHz ripple is differential at the comparator, not common.
*
* Topology
*
*   ckp -[TG, always on]- pb1 -|>o- pb2 -|>o- pd -[R 44 k]-+- vp
*                                                          = C 0.5 pF
*   ckn ------|>o-------- nb1 -|>o- nb2 -|>o- nd -[R 44 k]-+- vn
*                                                          = C 0.5 pF
*          vp, vn -> preamplifier (nfet pair, resistor tail and loads, always on)
*                 on, op -> StrongARM comparator (evaluates while clk is high)
*                        oa, ob -> isolation inverters sa, sb -> SR latch (NOR2 pair)
*                        q, qb -> up = not(qb); a dummy inverter on q
*
*   ckp path: an always-on transmission gate stands in for the ckn path's first
*   inverter (same position, similar delay and edge), so both paths have three
*   stages of the same devices and the same filter; vp averages ckp and vn the
*   complement of ckn. Both filtered nodes ripple in phase (ckp and not(ckn) are
*   high in the same half period), so the ripple is common to vp and vn.
*   Preamplifier: vp drives the device whose drain is on, vn the one whose drain
*   is op, so vp > vn pulls on down and lets op rise: op - on = A (vp - vn). It
*   runs all the time, so the filters see a constant gate load and not the
*   StrongARM's switching: the StrongARM's kick (its internal nodes swing rail to
*   rail at each clk edge and couple through its input devices' gate charge)
*   lands on op and on (80 kohm nodes, which have the 4 ns half period to
*   recover) and reaches vp and vn only through the preamplifier's gate-drain
*   overlap. Without it the kick landed on the 44 kohm filter nodes directly,
*   where the 0.5 pF recovers in 22 ns, longer than the 8 ns between decisions
*   (notes/clk-dutydet-kickback.md).
*   StrongARM: clk -> two inverters -> cki. cki low: oa, ob, xa, xb precharged to
*   vdd, the SR latch holds. cki high: the tail turns on; op > on discharges xa
*   first, oa falls, sa rises and sets q = 1 (qb = 0), so up = 1; on > op resets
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
*     clock (benches/clockpath.py filter_rc: 22.2 / 28.8 / 16.6 ns at tt / ss /
*     ff). With the driving inverter and the preamplifier's gate load the
*     settling of vp - vn has a time constant of 26.5 .. 27.9 ns at tt and
*     33.4 .. 34.9 ns at ss_1v71_85C on the block bench, 29.5 / 37.3 / 22.7 ns
*     at tt / ss / ff in the clock-path bench (below). Ripple at 1 GHz:
*     vdd D (1 - D) T / tau ~ 20 mV peak-to-peak on each node, common to vp
*     and vn. Settling of vp - vn to 0.5 mV after a one-code step (0.5 % of
*     duty, 18 mV): ln(18 / 0.5) x 28 ns ~ 100 ns, about twelve word-clock
*     periods.
*   The resolution needed: one dcc code is 0.33 .. 1.2 % of duty over the corners
*     (dcc header), 12 .. 43 mV at the comparator, so the offset must stay well
*     under 12 mV.
*   Preamplifier pair: 4 fingers of 4 / 1 um a side (16 um^2 of gate each), long
*     and wide for a low random offset; the same devices that read the filters
*     before the preamplifier was added (the StrongARM's pair then), so the
*     filters carry the same gate area. Its gates sit at the filters' level,
*     ~0.89 V (vdd / 2).
*   Preamplifier tail and loads: res_high_po 0.35 um wide, 27 um (27.8 kohm)
*     and 80 um (80.5 kohm) long (kit values at tt, probed alone;
*     31.6 / 91.7 kohm at ss_1v71_85C, 24.2 / 70.2 kohm at ff_1v89_0C). No bias
*     line: the tail resistor sets about 9 uA from the 0.25 V left under the
*     pair at a 0.89 V input level; 4.5 uA through each 80 kohm load puts op and
*     on at 1.44 V (bench, tt), where the StrongARM's nfet pair has room over its
*     tail. Gain A = gm RL: 7.0 at tt, 6.0 at ss (bench), so the StrongARM's own
*     offset is divided by 6 .. 7 at the filters. A longer load gives more gain
*     but a slower op / on node, which has to recover from the kick in the 4 ns
*     half period. res_high_po and not xhigh_po: the xhigh_po model's voltage
*     coefficient gave the operating point a second, non-physical root with a
*     pair device off (notes/clk-dutydet-xhigh-op.md).
*   StrongARM input pair: 2 fingers of 2 / 0.5 um (2 um^2 each): a quarter of the
*     gate of the pair it replaced, so less kick charge and less load on op and
*     on; its larger random offset is divided by A. Tail 4 / 0.15 um;
*     cross-coupled latch 2 / 0.3 um (nfet and pfet), precharge pfets 1 / 0.15 um.
*     One decision every 8 ns leaves 4 ns to evaluate and 4 ns to precharge;
*     speed is not a constraint.
*   Path stages 0.84 / 1.8 .. 2.0 um: small, so the ckp and ckn pins load the
*     corrected phases little; equal in both paths so their duty distortion
*     cancels in vp - vn at tt (systematic offset 0.09 mV, below; it grows to
*     -5 mV at ss).
*   SR latch, isolation and output inverters 0.84 / 0.84 um (output pfet 2 x),
*     static logic at 125 MHz.
*   Multi-finger devices (input pairs, clock and output inverters) carry mult = m
*     (the kit's mismatch scales as 1 / sqrt(l w mult); notes/clk-dcc-mismatch-mult.md).
*   Devices: 45 MOSFETs, 5 resistors, 2 MIM capacitors.
*
* Measured (benches/blocks/dutydet_tb.sp, schematic, three detectors at 49, 50,
* 51 % source duty through a ckbuf each; tt_1v80_25C: 48.97 / 49.97 / 50.97 %
* at the pins, ss_1v71_85C: 48.51 / 49.51 / 50.51 %):
*   tt: up = 0 / 0 / 1 (correct: the 50 % detector's pins are at 49.97 %), steady
*     over the last 100 ns; vp - vn at 290 ns -36.95 / -1.14 / +35.56 mV against
*     (2 D_pins - 1) vdd = -37.13 / -1.23 / +34.80 mV (D_pins the mean of the
*     two pins); systematic offset (vp - vn less that, 50 % detector, the bench's
*     offset_mv) +0.09 mV = 0.002 % of duty (+0.11 mV without the preamplifier;
*     the bench's time step moves these figures by some 0.1 mV: the same decks
*     without the kick probes gave +0.16 and +0.15 mV).
*   ss: up = 0 / 0 / 1 (correct); vp - vn -56.15 / -21.92 / +12.60 mV; systematic
*     offset -5.17 mV = -0.15 % of duty (the paths' duty distortion; the same
*     bench without the preamplifier gave -5.46 mV).
*   Kick on the filter nodes (50 % detector, 280 .. 300 ns; kick_vp50_mv: the
*     largest change of vp from one 1 GHz period to the next, so the ripple
*     cancels; vp50_pp: peak-to-peak of vp, ripple included), this netlist
*     against the same bench on the detector without the preamplifier (its
*     StrongARM's 4 x 4 / 1 um pair on vp and vn):
*       tt: kick 5.1 mV (vn 5.1 mV), vp50_pp 23.3 mV; without: kick
*         71.8 mV (vn 71.2 mV), vp50_pp 88.0 mV
*       ss: kick 3.8 mV (vn 3.5 mV), vp50_pp 17.6 mV; without: kick 58.4 mV
*         (vn 58.9 mV), vp50_pp 71.6 mV
*   Preamplifier (bench's pre_cm_v, pre_gain, pre_op_pp): output level 1.44 V
*     (tt) / 1.37 V (ss), gain 7.0 / 6.0; the StrongARM's kick swings op by
*     0.97 V (tt) / 0.77 V (ss) peak-to-peak, away from the filters.
*   Settling from power-up (vp = 0, vn = vdd): time constant of vp - vn from
*     the error left at 50 / 100 / 150 ns, 26.5 .. 27.9 ns (tt), 33.4 .. 34.9 ns
*     (ss); the 51 % detector first gives up = 1 112 ns (tt) / 177 ns (ss) after
*     the first clk edge.
*   Supply 85.4 uA (tt) / 78.9 uA (ss) per detector (87.3 / 82.2 uA without the
*     preamplifier).
*   In the lane's clock path (benches/clockpath.py, schematic, the detector on
*     corrected phases 0 and 180 of four dcc, the word clock through a ckbuf):
*     two settlings at one code, the filter nodes forced to a start and
*     released at t = 0, one from vp - vn above the comparator's threshold and
*     one from its mirror image below, each over one time constant at 1.6 x
*     the filters' RC, fitted jointly over word-clock means with one final
*     value and one tau (bracket_fit; notes/clk-dutydet-settling-fit.md);
*     50 % injected, bench duty under signoff (`signoff sim signoff/lane.toml
*     duty --corner C --at duty_in_pct=50 --samples 0`;
*     model/clockpath/detector/detector.txt):
*       tt_1v80_25C: offset +0.181 % (bounds +0.043 .. +0.320 %), tau
*         27.94 ns = 1.260 x the filters' RC; duty loop code 13, corrected
*         49.793 %
*       ss_1v71_85C: offset +0.177 % (+0.073 .. +0.281 %), tau 35.37 ns =
*         1.229 x RC; code 17, corrected 49.780 %
*       ff_1v89_0C: offset -0.112 % (-0.252 .. +0.028 %), tau 21.65 ns =
*         1.306 x RC; code 15, corrected 49.580 %
*     Residual 0.10 .. 0.21 mV rms (0.18 .. 0.34 % of the step) in those runs
*     and at 45 / 55 % injected at tt (codes 21 / 5, corrected 49.508 /
*     50.230 %); polarity +1.
*     With the comparator's inputs swapped (tests/faults/dutydet_inputs_swapped.patch
*       applied to a copy; `python3 benches/clockpath.py --corner tt_1v80_25C
*       --duty 50`, run with the earlier single-settling fit): polarity -1, the
*       same offset magnitude and fit.
*   Per-phase use (benches/blocks/dutydet_self_tb.sp, schematic: four copies,
*     dutydet(kq, kq) on phase q = 0 / 90 / 180 / 270, each kq from ckbuf -> dcc
*     (code 16) on a 40 fF phase net, the word clock at the clock-path bench's
*     timing; each pin's duty ramped through 50 %, 0.11 % between decisions;
*     offset = the pin duty at which up flips less 50 %, from vp - vn at the
*     flip (vth) and the input paths' offset at the filters (vf)):
*     tt_1v80_25C: offset +0.322 / +0.062 / +0.217 / +0.335 %
*       (k0 / k90 / k180 / k270); vth +2.6 / -2.5 / +0.6 / +2.9 mV,
*       vf -9.0 / -4.8 / -7.2 / -9.1 mV;
*       the pins at code 16 from 50 % sources: 51.65 % (mean)
*     ss_1v71_85C: offset +0.432 / +0.309 / +0.265 / +0.287 %
*       (k0 / k90 / k180 / k270); vth +2.5 / -1.6 / +1.1 / +1.8 mV,
*       vf -12.3 / -12.2 / -8.0 / -8.0 mV;
*       the pins at code 16 from 50 % sources: 49.23 % (mean)
*     ff_1v89_0C: offset +0.239 / +0.010 / -0.054 / +0.163 %
*       (k0 / k90 / k180 / k270); vth +3.6 / -1.7 / -3.5 / +0.1 mV,
*       vf -5.4 / -2.1 / -1.4 / -6.1 mV;
*       the pins at code 16 from 50 % sources: 49.99 % (mean)
*     mismatch (the kit's, tt_1v80_25C, --seed 1 .. 5, four detectors a seed),
*       offset %:
*       seed 1: +0.315 / +0.285 / +0.235 / +0.779
*       seed 2: +0.263 / +0.308 / -0.009 / +0.507
*       seed 3: +0.331 / +0.188 / -0.250 / +0.270
*       seed 4: +0.338 / -0.001 / +0.294 / +0.063
*       seed 5: +0.316 / +0.079 / +0.188 / +0.454
*       mean +0.248 %, sigma 0.214 % over the 20 detectors;
*       less each phase's tt offset above: sigma 0.196 % (the random offset)
*     Reading: the systematic offsets lie within -0.05 .. +0.43 %, all but one
*     positive (up needs the phase that much above 50 %): the input paths' part vf (the ckp
*     path's transmission gate against the ckn path's inverter, now on one
*     signal, -1 .. -12 mV) outweighs the comparator's threshold vth (its offset
*     and its sampling of the differential ripple, which moves with the word
*     clock's timing against each phase). A duty loop on each phase would
*     leave it about that much above 50 %, under one dcc code (0.33 .. 1.2 %);
*     the random offset (sigma 0.2 %) spreads the phases by about as much
*     again. The same bench at tt_1v80_25C with a ramp of +/- 0.6 % (0.07 %
*     between decisions) gave +0.306 / +0.155 / +0.092 / +0.166 %: the two runs
*     differ by up to 0.17 %, more than the decision step, so about +/- 0.1 %
*     is this reading's uncertainty (the pin duty is taken over one period,
*     vdrv over eight; not resolved).
*   The lane also holds a dummy dutydet on phases 90 and 270 with clk tied to
*     vss (it never evaluates), so the four corrected phases carry equal loads.
*   Not measured: random offset on dutydet_tb (the per-phase bench has one,
*   above); the decision delay at a large input; ff_1v89_0C on dutydet_tb.
*
* Bench: benches/blocks/dutydet_tb.sp (decisions at 49 / 50 / 51 %, filter
*   settling, systematic offset, kick on the filter nodes, the preamplifier,
*   supply current); benches/blocks/dutydet_self_tb.sp (per-phase use: the
*   duty at which up flips, each phase, `python3 benches/run_block.py
*   benches/blocks/dutydet_self_tb.sp CORNER [--seed N]`).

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
* preamplifier: input pair (m fingers of wa x la), res_high_po tail and loads
.param wa = 4
.param la = 1
.param ma = 4
.param wr = 0.35
.param lrt = 27
.param lrl = 80
* StrongARM: input pair (m fingers of wi x li), tail, latch, precharge
.param wi = 2
.param li = 0.5
.param mi = 2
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

* preamplifier: always on, so the filters see a constant gate load and no kickback;
* vp > vn pulls on down and lets op rise (op - on = A (vp - vn), A ~ 7)
xpat ts vss vss sky130_fd_pr__res_high_po w={wr} l={lrt}
xpap on vp ts vss sky130_fd_pr__nfet_01v8 w={wa} l={la} m={ma} mult={ma} ad={0.29*wa} as={0.29*wa} pd={2*(wa+0.29)} ps={2*(wa+0.29)}
xpan op vn ts vss sky130_fd_pr__nfet_01v8 w={wa} l={la} m={ma} mult={ma} ad={0.29*wa} as={0.29*wa} pd={2*(wa+0.29)} ps={2*(wa+0.29)}
xplp vdd on vss sky130_fd_pr__res_high_po w={wr} l={lrl}
xpln vdd op vss sky130_fd_pr__res_high_po w={wr} l={lrl}

* StrongARM comparator: op > on (vp > vn) discharges xa first, so oa falls and ob stays high
* tail
xtail tl cki vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lch} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
* input pair on the preamplifier's outputs; its offset is divided by A
xinp xa op tl vss sky130_fd_pr__nfet_01v8 w={wi} l={li} m={mi} mult={mi} ad={0.29*wi} as={0.29*wi} pd={2*(wi+0.29)} ps={2*(wi+0.29)}
xinn xb on tl vss sky130_fd_pr__nfet_01v8 w={wi} l={li} m={mi} mult={mi} ad={0.29*wi} as={0.29*wi} pd={2*(wi+0.29)} ps={2*(wi+0.29)}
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
