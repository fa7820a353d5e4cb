* slotdet: slot detector, up = 1 when avg(pa OR pb) > avg(pc OR pd)
*
* What it does
*   Compares the average of pa OR pb with the average of pc OR pd, once per
*   rising edge of the 125 MHz word clock clk, and holds the decision on up
*   (the same clocked comparison as dutydet, which it reuses). vp - vn =
*   vdd (avg(pa|pb) - avg(pc|pd)): 18 mV per 1 % of the period, 3.6 mV per ps
*   of a handover (below). The inputs are the four 25 % pulses p0..p3 of
*   pulsegen (p_k = k_k AND k_k+1, mod 4). Handover h_k = (start_k+1 + end_k) / 2,
*   the midpoint of p_k+1 rising and p_k falling; slot k = h_k - h_k-1; each
*   phase's fall (its dcc code) moves its h_k alone, by half the fall's shift.
*   Three uses in the lane (T = 1 ns):
*     A = slotdet(p1, p2, p3, p0): avg(p1|p2) - avg(p3|p0) = 2 (h2 - h0 - T/2) / T
*         up = 1 when slots 1 and 2 together are wider than T/2
*     B = slotdet(p2, p3, p0, p1): avg(p2|p3) - avg(p0|p1) = 2 (h3 - h1 - T/2) / T
*         up = 1 when slots 2 and 3 together are wider than T/2
*     Q = slotdet(p0, p2, p1, p3): avg(p0|p2) - avg(p1|p3) = (W0 + W2 - W1 - W3) / T
*         = ((s0 + s2) - (s1 + s3)) / T (W_k the width of p_k, s_k slot k)
*         up = 1 when slots 0 and 2 together are wider than slots 1 and 3
*   For A and B the two pulses of a side overlap (the handover's overlap), so
*   each side is one pulse a period; for Q each side is two separate pulses a
*   period (2 GHz). A, B and Q at zero together mean four equal slots.
*
* Topology
*
*   pa, pb -[NOR2 sym]- na -|>o a- na1 -|>o b- na2 -|>o c- orp ----------> dutydet ckp
*                                                     (ckp path: TG, inv, inv -> vp)
*   pc, pd -[NOR2 sym]- nc -|>o a- nc1 -[TG on]- nc1t -|>o b- nc2 -------> dutydet ckn
*                                                     (ckn path: inv, inv, inv -> vn)
*   Xdd orp nc2 clk up vdd vss dutydet: RC filters, preamplifier, StrongARM, SR latch
*
*   vp averages orp = pa OR pb; dutydet's ckn path inverts, so vn averages
*   not(nc2) = pc OR pd.
*   Path balance. Each stage stretches the low time of what it passes by a few
*   ps (its rise against its fall, its load), so the two paths cancel only when
*   they hold the same stages, each on the same polarity of the signal and on
*   the same load. The ckp side needs one inversion more than the ckn side
*   before dutydet, and dutydet's ckp pin is a TG where its ckn pin is an
*   inverter; so the ckn side gets an always-on TG (dutydet's TG's size) where
*   the ckp side has its third inverter. Counted from the NOR2, both paths are
*   then NOR2, inverter, inverter, inverter, TG, inverter, inverter:
*     ckp: NOR2, a, b, c, [TG, inv2, inv3 of dutydet]
*     ckn: NOR2, a, TG, b, [inv1, inv2, inv3 of dutydet]
*   and the pairs see the same polarity: both TGs pass the OR polarity and are
*   driven by an inverter of the same size from the NOR polarity (c on the ckp
*   side, a on the ckn side) and drive an inverter gate (dutydet's inv2, b);
*   c and dutydet's inv1 (the same size) both invert the NOR polarity into an
*   inverter gate or a TG. Other orders were tried (notes/slotdet-path-balance.md):
*   the TG placed on the NOR polarity left -25 mV at the filters at tt, and
*   nulling that by a skewed inverter left -3.6 ps at ss.
*   NOR2 symmetric: one nfet per input to vss; two parallel series pfet stacks,
*   stack 1 with pa on top (at vdd) and pb below it, stack 2 with pb on top and
*   pa below, so both inputs see the same devices (one nfet, one top and one
*   bottom pfet) and present the same load and delay: every pulse line of the
*   lane carries three NOR inputs (one in each of A, B, Q), so the four lines
*   stay loaded alike.
*
* Ports
*   pa, pb  in   1.8 V CMOS pulse lines (pulsegen outputs, 1 GHz, 25 %), OR side
*                to vp; each one NOR2 input (one 0.42 um nfet and two 0.84 um
*                pfet gates, L 0.15 um): about 2.2 fF a pin (bench, below)
*   pc, pd  in   1.8 V CMOS pulse lines, OR side to vn; the same NOR2 input
*   clk     in   1.8 V CMOS, buffered 125 MHz word clock, rising edge decides;
*                dutydet's clk pin (one 0.84 / 2.0 um inverter gate, ~3.6 fF)
*   up      out  1.8 V CMOS, held between clock edges; design load one CMOS gate
*   vdd     supply 1.8 V;  vss ground
*
* Sizing (tt, L = 0.15 um)
*   The pulse lines carry about 104 fF (four muxes' tail-switch gates and the
*   wire) with 32 .. 43 ps edges: the NOR inputs must add little. NOR2 nfet
*   0.42 um (the kit's narrowest), pfets 0.84 um: a stack of two 0.84 um pfets
*   in series, two stacks in parallel, pulls up about as one 0.84 um pfet, about
*   the one 0.42 um nfet's pull-down (mobility ratio ~2). Gate per input
*   0.42 + 2 x 0.84 = 2.1 um, about 2.6 fF estimated (1.26 fF / um); three
*   inputs a line: about 8 fF estimated, 6.6 fF measured at tt (by charge, below).
*   Inverters a, b: 0.84 / 1.8 um, dutydet's first inverter's size, so b
*   drives about the same gate on both sides (c on the ckp side, dutydet's
*   inv1 on the ckn side).
*   TG here: 0.84 / 2.0 um, gates at vdd / vss, dutydet's TG's size.
*   Inverter c: 0.84 / 1.9 um.
*   Why 1.9 and not 1.8: the balanced order above leaves -6.8 mV (A) and
*     -6.4 mV (Q) at the filter drivers at tt, -7.1 / -11.7 mV at ss (the
*     diagnostic variant of the bench below, at a = b = q = 0); a wider c pfet raises orp's
*     high time on each pulse (+48 mV per um on A, about twice on Q, which has
*     two pulses a side). 1.9 um spreads the remainder between A and Q: at
*     1.95 um A was +0.3 mV and Q +7.4 mV at tt (+1.2 / +5.4 mV at ss).
*   Devices: 24 MOSFETs here + dutydet's 45 MOSFETs, 5 resistors, 2 MIM
*   capacitors. Single fingers here (no mult).
*
* Measured (benches/blocks/slotdet_tb.sp, schematic; the real pulsegen from
* ideal 1 GHz phases, the pulse lines loaded as in the lane, the three
* detectors A, B, Q; `python3 benches/run_block.py benches/blocks/slotdet_tb.sp
* CORNER [--seed N]`; offset = the imbalance on the pulse lines at which up
* flips, ps of each detector's quantity: a = h2 - h0 - T/2, b = h3 - h1 - T/2,
* q = (s0 + s2) - (s1 + s3); > 0: up needs that much; one dcc code moves a or b
* by about 3 ps and q by about 6 ps at tt):
*   Systematic offset, ps of a / b / q (in % of the period, 2 a / T, 2 b / T,
*   q / T), with the filters' lag the up-and-down staircase cancelled:
*     tt_1v80_25C: -0.61 / -0.01 / -0.89 ps (-0.12 / -0.00 / -0.09 %); lag
*       2.6 / 2.6 / 8.0 ps; 314 CPU s
*     ss_1v71_85C: -0.21 / +0.03 / +1.13 ps (-0.04 / +0.01 / +0.11 %); lag
*       3.75 / 3.75 / 9.0 ps; 262 CPU s
*     ff_1v89_0C:  -2.08 / -0.43 / -0.68 ps (-0.42 / -0.09 / -0.07 %); lag
*       2.25 / 2.25 / 6.0 ps; 469 CPU s
*     At most 0.7 of a dcc code (about 3 ps of a or b, 6 ps of q a code at
*     tt). The four slots that these offsets would leave (solved from a, b, q
*     and s0 + s1 + s2 + s3 = T): skew 1.06 / 0.78 / 2.50 ps at tt / ss / ff.
*     A and B differ by 0.6 ps at tt and 1.6 ps at ff though their front
*     ends are alike: each detector's comparator samples its filters' 1 GHz
*     ripple at its own phase (A's sides are high with k180 / k0, B's with
*     k270 / k90), so that part follows the word clock's timing against the
*     phases (the clock-path bench's timing here; not swept).
*     The pulse generator's own part on these ideal phases (pulse_x_ps): within
*     -0.20 .. +0.14 ps of a and b, +0.11 .. +0.32 ps of q.
*   Random offset (the kit's mismatch, tt_1v80_25C, --seed N; ps of a / b / q;
*   "above" / "below": up did not change over the staircase, so the flip
*   point lies beyond the levels reached less the lag):
*     seed 1: +2.51 / above +7 / above +11 (332 CPU s)
*     seed 2: not measured: the transient's first time point failed
*       ("timestep too small", after the operating point needed source
*       stepping)
*     seed 3: +0.87 / +7.06 / above +14 (328 CPU s)
*     seed 4: -2.58 / +4.86 / below -10 (340 CPU s)
*     seed 5: -3.90 / -2.07 / above +14 (393 CPU s)
*     Reading: the random offset is far above the systematic one and above
*     the one-code aim: a spreads over -3.90 .. +2.51 ps (sigma 3.0 ps over
*     the four samples), b over -2.07 .. above +7 ps, and q lies beyond
*     +/- 10 ps in every sample (the staircase's range was too narrow for
*     it). Its share between this front end (0.42 um NOR2 nfets and 0.84 um inverters on
*     30 .. 60 ps edges, four to five stages a side, twice the edges on Q) and
*     dutydet's own random offset (sigma 0.2 % of duty in per-phase use, about
*     1 ps of a, 2 ps of q) was not split out. Not done: larger and longer
*     front-end devices, a wider staircase for the mismatch samples.
*   Added pulse-line load (cload_pk_ff, three NOR2 inputs a line, by charge
*   over the line's rising edge): 6.55 .. 6.82 fF at tt (6.3 .. 6.6 % of the
*   line's 104 fF), 6.34 .. 6.50 fF at ss, 6.41 .. 7.08 fF at ff; within
*   0.27 fF of each other at tt (the NOR2s present the same load on all four).
*   Supply current (isup_x_ua, dutydet's 85 uA included, with 1 GHz pulses):
*     A and B 182.5 .. 182.7 / 173.6 .. 173.9 / 196.4 .. 196.8 uA, Q 314.7 /
*     300.8 / 335.2 uA at tt / ss / ff; 680 uA for the three at tt (Q's
*     front end runs at 2 GHz).
*   Path balance at the filter drivers (a diagnostic variant of the bench with
*   the staircase off, not kept in the tree; notes/slotdet-path-balance.md).
*   Not measured: the decision delay, an extracted netlist, the lane itself.
*
* Bench: benches/blocks/slotdet_tb.sp (the three detectors A, B, Q on the real
*   pulsegen with the lane's pulse-line load, each flip point in ps, the added
*   line load, the supply current).

.subckt slotdet pa pb pc pd clk up vdd vss
.param lch = 0.15
* NOR2: nfet per input, pfets of the two series stacks
.param wnr = 0.42
.param wpr = 0.84
* inverters a, b after each NOR2; ckp side inverter c; ckn side TG
.param wni = 0.84
.param wpi = 1.8
.param wnb = 0.84
.param wpb = 1.8
.param wnc = 0.84
.param wpc = 1.9
.param wtn = 0.84
.param wtp = 2.0

* NOR2 on (pa, pb): na = not(pa or pb); stack 1 pa on top, stack 2 pb on top
xnra na pa vss vss sky130_fd_pr__nfet_01v8 w={wnr} l={lch} ad={0.29*wnr} as={0.29*wnr} pd={2*(wnr+0.29)} ps={2*(wnr+0.29)}
xnrb na pb vss vss sky130_fd_pr__nfet_01v8 w={wnr} l={lch} ad={0.29*wnr} as={0.29*wnr} pd={2*(wnr+0.29)} ps={2*(wnr+0.29)}
xpra1 sa1 pa vdd vdd sky130_fd_pr__pfet_01v8 w={wpr} l={lch} ad={0.29*wpr} as={0.29*wpr} pd={2*(wpr+0.29)} ps={2*(wpr+0.29)}
xprb1 na pb sa1 vdd sky130_fd_pr__pfet_01v8 w={wpr} l={lch} ad={0.29*wpr} as={0.29*wpr} pd={2*(wpr+0.29)} ps={2*(wpr+0.29)}
xprb2 sa2 pb vdd vdd sky130_fd_pr__pfet_01v8 w={wpr} l={lch} ad={0.29*wpr} as={0.29*wpr} pd={2*(wpr+0.29)} ps={2*(wpr+0.29)}
xpra2 na pa sa2 vdd sky130_fd_pr__pfet_01v8 w={wpr} l={lch} ad={0.29*wpr} as={0.29*wpr} pd={2*(wpr+0.29)} ps={2*(wpr+0.29)}

* NOR2 on (pc, pd): nc = not(pc or pd); stack 1 pc on top, stack 2 pd on top
xnrc nc pc vss vss sky130_fd_pr__nfet_01v8 w={wnr} l={lch} ad={0.29*wnr} as={0.29*wnr} pd={2*(wnr+0.29)} ps={2*(wnr+0.29)}
xnrd nc pd vss vss sky130_fd_pr__nfet_01v8 w={wnr} l={lch} ad={0.29*wnr} as={0.29*wnr} pd={2*(wnr+0.29)} ps={2*(wnr+0.29)}
xprc1 sc1 pc vdd vdd sky130_fd_pr__pfet_01v8 w={wpr} l={lch} ad={0.29*wpr} as={0.29*wpr} pd={2*(wpr+0.29)} ps={2*(wpr+0.29)}
xprd1 nc pd sc1 vdd sky130_fd_pr__pfet_01v8 w={wpr} l={lch} ad={0.29*wpr} as={0.29*wpr} pd={2*(wpr+0.29)} ps={2*(wpr+0.29)}
xprd2 sc2 pd vdd vdd sky130_fd_pr__pfet_01v8 w={wpr} l={lch} ad={0.29*wpr} as={0.29*wpr} pd={2*(wpr+0.29)} ps={2*(wpr+0.29)}
xprc2 nc pc sc2 vdd sky130_fd_pr__pfet_01v8 w={wpr} l={lch} ad={0.29*wpr} as={0.29*wpr} pd={2*(wpr+0.29)} ps={2*(wpr+0.29)}

* ckp side: three inverters a, b, c; orp = pa OR pb (c drives dutydet's TG)
xnaa na1 na vss vss sky130_fd_pr__nfet_01v8 w={wni} l={lch} ad={0.29*wni} as={0.29*wni} pd={2*(wni+0.29)} ps={2*(wni+0.29)}
xpaa na1 na vdd vdd sky130_fd_pr__pfet_01v8 w={wpi} l={lch} ad={0.29*wpi} as={0.29*wpi} pd={2*(wpi+0.29)} ps={2*(wpi+0.29)}
xnab na2 na1 vss vss sky130_fd_pr__nfet_01v8 w={wnb} l={lch} ad={0.29*wnb} as={0.29*wnb} pd={2*(wnb+0.29)} ps={2*(wnb+0.29)}
xpab na2 na1 vdd vdd sky130_fd_pr__pfet_01v8 w={wpb} l={lch} ad={0.29*wpb} as={0.29*wpb} pd={2*(wpb+0.29)} ps={2*(wpb+0.29)}
xnio orp na2 vss vss sky130_fd_pr__nfet_01v8 w={wnc} l={lch} ad={0.29*wnc} as={0.29*wnc} pd={2*(wnc+0.29)} ps={2*(wnc+0.29)}
xpio orp na2 vdd vdd sky130_fd_pr__pfet_01v8 w={wpc} l={lch} ad={0.29*wpc} as={0.29*wpc} pd={2*(wpc+0.29)} ps={2*(wpc+0.29)}

* ckn side: inverter a, an always-on TG, inverter b; nc2 = not(pc or pd), which
* dutydet's ckn path inverts. The TG passes the OR polarity here as dutydet's TG
* does on the ckp side, and a drives it as c drives dutydet's TG.
xnca nc1 nc vss vss sky130_fd_pr__nfet_01v8 w={wni} l={lch} ad={0.29*wni} as={0.29*wni} pd={2*(wni+0.29)} ps={2*(wni+0.29)}
xpca nc1 nc vdd vdd sky130_fd_pr__pfet_01v8 w={wpi} l={lch} ad={0.29*wpi} as={0.29*wpi} pd={2*(wpi+0.29)} ps={2*(wpi+0.29)}
xtgn nc1t vdd nc1 vss sky130_fd_pr__nfet_01v8 w={wtn} l={lch} ad={0.29*wtn} as={0.29*wtn} pd={2*(wtn+0.29)} ps={2*(wtn+0.29)}
xtgp nc1t vss nc1 vdd sky130_fd_pr__pfet_01v8 w={wtp} l={lch} ad={0.29*wtp} as={0.29*wtp} pd={2*(wtp+0.29)} ps={2*(wtp+0.29)}
xncb nc2 nc1t vss vss sky130_fd_pr__nfet_01v8 w={wnb} l={lch} ad={0.29*wnb} as={0.29*wnb} pd={2*(wnb+0.29)} ps={2*(wnb+0.29)}
xpcb nc2 nc1t vdd vdd sky130_fd_pr__pfet_01v8 w={wpb} l={lch} ad={0.29*wpb} as={0.29*wpb} pd={2*(wpb+0.29)} ps={2*(wpb+0.29)}

* filters and clocked comparison: vp = avg(orp), vn = avg(not nc2) = avg(pc OR pd)
xdd orp nc2 clk up vdd vss dutydet
.ends slotdet
