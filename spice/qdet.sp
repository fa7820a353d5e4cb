* qdet: phase-spacing detector front end, x = a XOR b of two adjacent corrected phases
*
* What it does
*   Makes x, high while exactly one of a (corrected phase k) and b (corrected
*   phase k+1) is high. With both phases near 50 % duty, x is a 2 GHz wave high
*   for (rise_b - rise_a) + (fall_b - fall_a) of each 1 ns period: 50 % when the
*   spacing s = ((rise_b - rise_a) + (fall_b - fall_a)) / 2 is T/4 = 250 ps,
*   whatever the phases' own duty. A dutydet with both inputs on x (ckp = ckn = x)
*   then reads vp - vn = (2 D_x - 1) vdd = (4 s / T - 1) vdd, 7.2 mV per ps of
*   spacing at 1.8 V: up = 1 when the spacing is above 250 ps (less the bias,
*   below). The logic trims the timing of three phases against three such
*   detectors (k0 -> k90, k90 -> k180, k180 -> k270); not wired in the lane yet.
*   The bias: x's rising edges all come from a and its falling edges all from b,
*   so any difference between the a -> x and b -> x delays, rise against fall,
*   and the detector's own input-path distortion on x, move the spacing at
*   which up flips by minus half the excess high time of x (beta, ps a period).
*
* Topology: the same input buffer on a and on b, two levels of the same
* symmetric NAND2, two output inverters
*
*   a --|>o-- an --|>o-- ap        n1 = not(ap and bn)  (low from a rising to b rising)
*   b --|>o-- bn --|>o-- bp        n2 = not(an and bp)  (low from a falling to b falling)
*       inv 1      inv 2           xb = not(n1 and n2) = a XOR b --|>o-- xi --|>o-- x
*
*   Each NAND2 is symmetric as pulsegen's is: two nfet stacks with the inputs in
*   opposite orders and two parallel pfets, so a and b see the same devices and
*   the block is the same with a and b exchanged.
*   Why two NAND levels and not one complementary XOR: each edge of x passes one
*   falling (nfet-stack) and one rising (pfet) transition, in opposite levels
*   (x rises: n falls, xb rises; x falls: n rises, xb falls), and likewise one
*   fall and one rise in the inverter pair. The bias then holds the differences
*   (rise - fall of level 1) - (rise - fall of level 2), which cancel at every
*   corner when the levels are the same gate at the same fan-out. A
*   complementary XOR makes every rising edge of x with pfet stacks and every
*   falling edge with nfet stacks, and those do not track: its bias moved by
*   10 ps of beta from tt to ss (notes/qdet-xor-corner-drift.md).
*   Inverter 1 appears in every path of both inputs and cancels; inverter 2
*   adds its (fall - rise) delay to beta once.
*
* Ports
*   a    in   1.8 V CMOS, corrected phase k (a dcc output), 1 GHz; one inverter
*             gate 0.84 / 2.0 um: 3.51 fF measured (qdet_tb, tt, charge over a
*             rising half period / vdd)
*   b    in   1.8 V CMOS, corrected phase k+1, 250 ps after a; the same pin as a
*   x    out  1.8 V CMOS, a XOR b, 2 GHz at the right spacing; design load one
*             dutydet's two input pins (ckp and ckn tied), about 8 fF
*   vdd  supply 1.8 V;  vss ground
*
* Sizing (tt, L = 0.15 um; gate about 1.26 fF per um of Wn + Wp)
*   Inverter 1, 0.84 / 2.0 um: the phase nets carry about 40 fF and may take
*     5 fF more a phase: (0.84 + 2.0) x 1.26 = 3.6 fF estimated, 3.51 fF
*     measured; each phase pin of the lane would see one qdet input as a and one
*     as b (two detectors), 7 fF.
*   NAND2 level 1 (n1, n2): nfets 0.84 um (two stacks of two), pfets 1.6 um; one
*     input 2 x 0.84 + 1.6 = 3.3 um, about 4.1 fF.
*   NAND2 level 2 (xb): the same gate (ks = 1), so that its rise - fall matches
*     level 1's: level 1 drives one level-2 input (4.1 fF), level 2 drives
*     inverter 4 (0.84 / 2.0 um, 3.6 fF): fan-out 1.0 and 0.9.
*   Output inverters 0.84 / 2.0 um, then 1.26 / 3.0 um onto x: fan-out 1.5 into
*     inverter 5 (5.4 fF) and about 1.5 into the detector's pins; they cancel as
*     the NAND levels do. They are there for the detector: driven straight from
*     the NAND2, its transmission-gate input path added -13 ps of beta
*     (notes/qdet-detector-drive.md).
*   Inverter 2's pfet is 2.2 um, not the balanced 2.0 um:
*     from 2.0 to 2.2 um its (fall - rise) delay, and so beta, grew by about
*     2.6 ps (+1.3 ps of spacing), which centres the detector's own part of the
*     bias (-1.64 /
*     -2.13 / -0.59 ps at tt / ss / ff with 2.0 um; exploration runs, a 24 ns
*     transient of this chain read from the detector's filter drivers, the deck
*     not kept in the tree).
*   Devices: 30 MOSFETs (single fingers).
*
* Measured (benches/blocks/qdet_tb.sp, schematic; three copies, pairs 0 -> 90,
* 90 -> 180, 180 -> 270, each through ckbuf -> dcc (code 16) on 40 fF phase nets,
* into dutydet(x, x) clocked by the word clock; bias = spacing at the pins at
* which up flips, less 250 ps, the ramp's step 0.57 ps between decisions):
*   tt_1v80_25C: bias -0.11 / +0.40 / -0.20 ps (0 -> 90 / 90 -> 180 / 180 -> 270);
*     vth +2.6 / +0.7 / +1.3 mV, vf +3.4 / -2.1 / +2.7 mV;
*     x at delta = 0 (pins 250.1 / 249.8 / 250.0 ps apart):
*     duty 50.45 / 50.36 / 50.42 %,
*     beta +4.27 / +4.08 / +4.19 ps; pin a 3.51 fF; supply 211.8 uA a qdet
*   ss_1v71_85C: bias -0.23 / +1.02 / +0.23 ps (0 -> 90 / 90 -> 180 / 180 -> 270);
*     vth +0.8 / +4.6 / +0.2 mV, vf +2.4 / -2.4 / -1.3 mV;
*     x at delta = 0 (pins 250.1 / 249.7 / 249.9 ps apart):
*     duty 50.82 / 50.75 / 50.73 %,
*     beta +7.90 / +8.06 / +7.55 ps; pin a 3.57 fF; supply 205.6 uA a qdet
*   ff_1v89_0C: bias -0.24 / +0.17 / +0.08 ps (0 -> 90 / 90 -> 180 / 180 -> 270);
*     vth +0.6 / -1.7 / +0.5 mV, vf +2.5 / -3.0 / -0.1 mV;
*     x at delta = 0 (pins 250.1 / 249.9 / 250.0 ps apart):
*     duty 50.20 / 50.19 / 50.37 %,
*     beta +2.26 / +1.86 / +3.05 ps; pin a 3.68 fF; supply 220.0 uA a qdet
*   mismatch (the kit's, tt_1v80_25C, --seed 1 .. 5, three detectors a seed), bias ps:
*     seed 1: -0.42 / -2.46 / -0.68
*     seed 2: +0.45 / -4.78 / -0.11
*     seed 3: +2.02 / +0.88 / -1.79
*     seed 4: -1.29 / -0.45 / > +5 (no flip)
*     seed 5: -2.91 / +1.61 / > +5 (no flip)
*     mean -0.76 ps, sigma 1.90 ps over the 13 detectors that flipped in the
*     ramp (+/- 5 ps); 2 more did not flip by +5 ps: the true sigma is larger
*   Reading: the systematic bias is within -0.24 .. +1.02 ps at the three
*   corners, under the 1 ps aimed at except the 90 -> 180 copy at ss (+1.02 ps);
*   that copy's detector samples x's 2 GHz ripple at the opposite phase from
*   the other two (its vth is the highest at tt and ss). x's own excess beta
*   (+2 .. +8 ps, 0.2 .. 0.8 % of duty at vdd/2) is what cancels the detector's
*   own offset on a 2 GHz input; it grows from ff to ss as the detector's part
*   does. The random bias, sigma about 2 ps at tt (two of the fifteen beyond
*   +5 ps, both on the 180 -> 270 copy), is far above the aim: three
*   trimmed slots against three such detectors would leave the fourth slot
*   several ps off (the slot skew row allows 6 ps). It sits in the paths, not
*   in the comparator: over the seeds vf spreads by 17.6 mV (sigma, 2.4 ps) and
*   vth by 1.6 mV. The per-phase detector's random offset (0.2 %, 2 ps of high
*   time on its one pulse a period) would, on x's two pulses, give about the
*   same 2 ps: the detector's own 0.84 um input paths may carry most of it;
*   the qdet's share is not split out here. Not done: larger input-path
*   devices, an extracted netlist, the word clock's timing swept against the
*   pairs.
*   Two runs at tt (.ic 7 ps and 5 ps below the ramp; the first stopped on
*   the runner's error rule for the operating point's gmin stepping after
*   printing its figures) gave -0.15 / -0.02 / -0.24 ps and the figures above:
*   about +/- 0.4 ps is this reading's uncertainty (decision step 0.57 ps).
*
* Bench: benches/blocks/qdet_tb.sp (x's duty at delta = 0, the spacing at which
*   up flips, the pin load and the supply current; `python3
*   benches/run_block.py benches/blocks/qdet_tb.sp CORNER [--seed N]`).

.subckt qdet a b x vdd vss
.param lch = 0.15
* input buffers, the same on both inputs: inverter 1 (the phase pin's load), inverter 2
.param wn1 = 0.84
.param wp1 = 2.0
.param wn2 = 0.84
* inverter 2's pfet 2.2 um, not 2.0: its faster rise centres the detector's bias (header)
.param wp2 = 2.2
* first-level NAND2 pair: nfet and pfet width (n1 = not(a and not b), n2 = not(not a and b))
.param wn3 = 0.84
.param wp3 = 1.6
* second-level NAND2, xb = not(n1 and n2): ks times the first level
.param ks = 1.0
* output inverters: xb -> xi -> x
.param wn4 = 0.84
.param wp4 = 2.0
.param wn5 = 1.26
.param wp5 = 3.0

* input buffers: a -> an (inverted) -> ap (true), b -> bn -> bp
xn1a an a vss vss sky130_fd_pr__nfet_01v8 w={wn1} l={lch} ad={0.29*wn1} as={0.29*wn1} pd={2*(wn1+0.29)} ps={2*(wn1+0.29)}
xp1a an a vdd vdd sky130_fd_pr__pfet_01v8 w={wp1} l={lch} ad={0.29*wp1} as={0.29*wp1} pd={2*(wp1+0.29)} ps={2*(wp1+0.29)}
xn2a ap an vss vss sky130_fd_pr__nfet_01v8 w={wn2} l={lch} ad={0.29*wn2} as={0.29*wn2} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
xp2a ap an vdd vdd sky130_fd_pr__pfet_01v8 w={wp2} l={lch} ad={0.29*wp2} as={0.29*wp2} pd={2*(wp2+0.29)} ps={2*(wp2+0.29)}
xn1b bn b vss vss sky130_fd_pr__nfet_01v8 w={wn1} l={lch} ad={0.29*wn1} as={0.29*wn1} pd={2*(wn1+0.29)} ps={2*(wn1+0.29)}
xp1b bn b vdd vdd sky130_fd_pr__pfet_01v8 w={wp1} l={lch} ad={0.29*wp1} as={0.29*wp1} pd={2*(wp1+0.29)} ps={2*(wp1+0.29)}
xn2b bp bn vss vss sky130_fd_pr__nfet_01v8 w={wn2} l={lch} ad={0.29*wn2} as={0.29*wn2} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
xp2b bp bn vdd vdd sky130_fd_pr__pfet_01v8 w={wp2} l={lch} ad={0.29*wp2} as={0.29*wp2} pd={2*(wp2+0.29)} ps={2*(wp2+0.29)}

* n1 = not(a and not b): low from a rising to b rising (gates ap, bn); symmetric NAND2:
* two nfet stacks in opposite orders, two parallel pfets
xg1na n1 ap g1s1 vss sky130_fd_pr__nfet_01v8 w={wn3} l={lch} ad={0.29*wn3} as={0.29*wn3} pd={2*(wn3+0.29)} ps={2*(wn3+0.29)}
xg1nb g1s1 bn vss vss sky130_fd_pr__nfet_01v8 w={wn3} l={lch} ad={0.29*wn3} as={0.29*wn3} pd={2*(wn3+0.29)} ps={2*(wn3+0.29)}
xg1nc n1 bn g1s2 vss sky130_fd_pr__nfet_01v8 w={wn3} l={lch} ad={0.29*wn3} as={0.29*wn3} pd={2*(wn3+0.29)} ps={2*(wn3+0.29)}
xg1nd g1s2 ap vss vss sky130_fd_pr__nfet_01v8 w={wn3} l={lch} ad={0.29*wn3} as={0.29*wn3} pd={2*(wn3+0.29)} ps={2*(wn3+0.29)}
xg1pa n1 ap vdd vdd sky130_fd_pr__pfet_01v8 w={wp3} l={lch} ad={0.29*wp3} as={0.29*wp3} pd={2*(wp3+0.29)} ps={2*(wp3+0.29)}
xg1pb n1 bn vdd vdd sky130_fd_pr__pfet_01v8 w={wp3} l={lch} ad={0.29*wp3} as={0.29*wp3} pd={2*(wp3+0.29)} ps={2*(wp3+0.29)}
* n2 = not(not a and b): low from a falling to b falling (gates an, bp), the same NAND2
xg2na n2 an g2s1 vss sky130_fd_pr__nfet_01v8 w={wn3} l={lch} ad={0.29*wn3} as={0.29*wn3} pd={2*(wn3+0.29)} ps={2*(wn3+0.29)}
xg2nb g2s1 bp vss vss sky130_fd_pr__nfet_01v8 w={wn3} l={lch} ad={0.29*wn3} as={0.29*wn3} pd={2*(wn3+0.29)} ps={2*(wn3+0.29)}
xg2nc n2 bp g2s2 vss sky130_fd_pr__nfet_01v8 w={wn3} l={lch} ad={0.29*wn3} as={0.29*wn3} pd={2*(wn3+0.29)} ps={2*(wn3+0.29)}
xg2nd g2s2 an vss vss sky130_fd_pr__nfet_01v8 w={wn3} l={lch} ad={0.29*wn3} as={0.29*wn3} pd={2*(wn3+0.29)} ps={2*(wn3+0.29)}
xg2pa n2 an vdd vdd sky130_fd_pr__pfet_01v8 w={wp3} l={lch} ad={0.29*wp3} as={0.29*wp3} pd={2*(wp3+0.29)} ps={2*(wp3+0.29)}
xg2pb n2 bp vdd vdd sky130_fd_pr__pfet_01v8 w={wp3} l={lch} ad={0.29*wp3} as={0.29*wp3} pd={2*(wp3+0.29)} ps={2*(wp3+0.29)}
* xb = not(n1 and n2) = a XOR b, the same NAND2 ks times wider
xg3na xb n1 g3s1 vss sky130_fd_pr__nfet_01v8 w={wn3*ks} l={lch} ad={0.29*wn3*ks} as={0.29*wn3*ks} pd={2*(wn3*ks+0.29)} ps={2*(wn3*ks+0.29)}
xg3nb g3s1 n2 vss vss sky130_fd_pr__nfet_01v8 w={wn3*ks} l={lch} ad={0.29*wn3*ks} as={0.29*wn3*ks} pd={2*(wn3*ks+0.29)} ps={2*(wn3*ks+0.29)}
xg3nc xb n2 g3s2 vss sky130_fd_pr__nfet_01v8 w={wn3*ks} l={lch} ad={0.29*wn3*ks} as={0.29*wn3*ks} pd={2*(wn3*ks+0.29)} ps={2*(wn3*ks+0.29)}
xg3nd g3s2 n1 vss vss sky130_fd_pr__nfet_01v8 w={wn3*ks} l={lch} ad={0.29*wn3*ks} as={0.29*wn3*ks} pd={2*(wn3*ks+0.29)} ps={2*(wn3*ks+0.29)}
xg3pa xb n1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp3*ks} l={lch} ad={0.29*wp3*ks} as={0.29*wp3*ks} pd={2*(wp3*ks+0.29)} ps={2*(wp3*ks+0.29)}
xg3pb xb n2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp3*ks} l={lch} ad={0.29*wp3*ks} as={0.29*wp3*ks} pd={2*(wp3*ks+0.29)} ps={2*(wp3*ks+0.29)}
* two output inverters, xb -> xi -> x (drive the detector's two input pins)
xn4 xi xb vss vss sky130_fd_pr__nfet_01v8 w={wn4} l={lch} ad={0.29*wn4} as={0.29*wn4} pd={2*(wn4+0.29)} ps={2*(wn4+0.29)}
xp4 xi xb vdd vdd sky130_fd_pr__pfet_01v8 w={wp4} l={lch} ad={0.29*wp4} as={0.29*wp4} pd={2*(wp4+0.29)} ps={2*(wp4+0.29)}
xn5 x xi vss vss sky130_fd_pr__nfet_01v8 w={wn5} l={lch} ad={0.29*wn5} as={0.29*wn5} pd={2*(wn5+0.29)} ps={2*(wn5+0.29)}
xp5 x xi vdd vdd sky130_fd_pr__pfet_01v8 w={wp5} l={lch} ad={0.29*wp5} as={0.29*wp5} pd={2*(wp5+0.29)} ps={2*(wp5+0.29)}
.ends qdet
