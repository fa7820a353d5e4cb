* slotdet: chopped slot detector; up = 1 when avg(pa OR pb) > avg(pc OR pd)
* (chop = 0), or when avg(pc OR pd) > avg(pa OR pb) (chop = 1)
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
*   Chopping: chop = 1 exchanges the two sides' inputs at the very pins (a
*   transmission-gate 2:1 selector in front of each NOR2 input), so the
*   signal's sign at the filters flips while every offset behind the swap (the
*   NOR2s, inverters, TGs, filters, preamplifier and comparator, systematic
*   and random) keeps its sign. The logic finds the flip point x0 with chop = 0
*   and x1 with chop = 1 and takes (x0 + x1) / 2: the offsets behind the swap
*   cancel; what remains (the residual) is the selector's own mismatch and
*   the reading's resolution.
*   Three uses in the lane's slot loop (T = 1 ns; built here as a block alone: spice/lane.sp
*   does not instantiate it yet, notes/clk-slots-rising-edge-mismatch.md):
*     A = slotdet(p1, p2, p3, p0): avg(p1|p2) - avg(p3|p0) = 2 (h2 - h0 - T/2) / T
*         up = 1 (chop = 0) when slots 1 and 2 together are wider than T/2
*     B = slotdet(p2, p3, p0, p1): avg(p2|p3) - avg(p0|p1) = 2 (h3 - h1 - T/2) / T
*         up = 1 (chop = 0) when slots 2 and 3 together are wider than T/2
*     Q = slotdet(p0, p2, p1, p3): avg(p0|p2) - avg(p1|p3) = (W0 + W2 - W1 - W3) / T
*         = ((s0 + s2) - (s1 + s3)) / T (W_k the width of p_k, s_k slot k)
*         up = 1 (chop = 0) when slots 0 and 2 together are wider than slots 1 and 3
*   For A and B the two pulses of a side overlap (the handover's overlap), so
*   each side is one pulse a period; for Q each side is two separate pulses a
*   period (2 GHz). A, B and Q at zero together mean four equal slots.
*
* Topology
*
*            chop = 0      chop = 1
*   ia  <-  pa [TG]   or   pc [TG]    (selector, one TG on at a time)
*   ib  <-  pb [TG]   or   pd [TG]
*   ic  <-  pc [TG]   or   pa [TG]
*   id  <-  pd [TG]   or   pb [TG]
*   chop -|>o- chb -|>o- chi  (chb, chi drive the eight TG gates)
*
*   ia, ib -[NOR2 sym]- na -|>o a- na1 -|>o b- na2 -|>o c- orp ----------> dutydet ckp
*                                                     (ckp path: TG, inv, inv -> vp)
*   ic, id -[NOR2 sym]- nc -|>o a- nc1 -[TG on]- nc1t -|>o b- nc2 -------> dutydet ckn
*                                                     (ckn path: inv, inv, inv -> vn)
*   Xdd orp nc2 clk up vdd vss dutydet: RC filters, preamplifier, StrongARM, SR latch
*
*   vp averages orp = ia OR ib; dutydet's ckn path inverts, so vn averages
*   not(nc2) = ic OR id.
*   Selector: eight equal TGs; each pulse line drives two of them in each
*   detector (pa: to ia, on with chop = 0, and to ic, on with chop = 1), one on
*   and one off in either state, so every line sees the same devices in both
*   states and from each of its three detectors. chb and chi come from two
*   inverters inside the block: the chop pin sees one small inverter gate.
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
*   nulling that by a skewed inverter left -3.6 ps at ss. With chopping the
*   balance no longer sets the loop's zero; it keeps the raw flip points, and
*   so both chopped zeros, near the middle of the loop's code range.
*   NOR2 symmetric: one nfet per input to vss; two parallel series pfet stacks,
*   stack 1 with ia on top (at vdd) and ib below it, stack 2 with ib on top and
*   ia below, so both inputs see the same devices (one nfet, one top and one
*   bottom pfet) and present the same load and delay.
*
* Ports
*   pa, pb  in   1.8 V CMOS pulse lines (pulsegen outputs, 1 GHz, 25 %), OR side
*                to vp with chop = 0, to vn with chop = 1; each pin drives two
*                selector TGs (one on), and through the on one a NOR2 input:
*                about 8.2 fF a pin (bench, below)
*   pc, pd  in   1.8 V CMOS pulse lines, OR side to vn with chop = 0, to vp
*                with chop = 1; the same load as pa, pb
*   chop    in   1.8 V CMOS, static, from the logic, changed only between
*                readings (the filters need some 150 ns after a change:
*                the bench's hold and first levels); one 0.42 / 0.84 um
*                inverter gate, about 1.6 fF (estimated)
*   clk     in   1.8 V CMOS, buffered 125 MHz word clock, rising edge decides;
*                dutydet's clk pin (one 0.84 / 2.0 um inverter gate, ~3.6 fF)
*   up      out  1.8 V CMOS, held between clock edges; design load one CMOS gate
*   vdd     supply 1.8 V;  vss ground
*
* Sizing (tt, L = 0.15 um)
*   The pulse lines carry about 104 fF (four muxes' tail-switch gates and the
*   wire) with 32 .. 43 ps edges: the inputs must add little.
*   Selector TGs: nfet 0.5 um, pfet 1.0 um (twice, the mobility ratio ~2).
*     Each one drives a NOR2 input, 2 x (0.42 + 2 x 0.84) = 4.2 um of gate,
*     about 5.3 fF (1.26 fF / um, estimated) plus its own diffusion: with
*     about 2 kohm on (estimated at mid-rail) RC ~ 12 ps, a third of the
*     line's edge. Its mismatch moves a pulse's width by the difference of its
*     rise and fall delays: a few % of RC, some 0.3 ps a TG (estimated; the
*     kit's mismatch on 0.5 x 0.15 um gives sigma Vt ~ 15 .. 20 mV on about
*     1 V of overdrive); a, b take half a width error, q a whole one on each
*     of two pulses a side. Larger TGs add line load as fast as they lower
*     the residual (load ~ W, residual ~ 1 / W^1.5 on a fixed NOR2 load).
*   NOR2: nfet 0.42 um, pfets 0.84 um, each mr = 2 fingers (mult = 2, the
*     kit's mismatch scales as 1 / sqrt(mult)): a stack of two 0.84 um pfets
*     in series, two stacks in parallel, pulls up about as one 0.84 um pfet,
*     about the one 0.42 um nfet's pull-down (mobility ratio ~2); two fingers
*     double the drive into inverter a, so na and nc have faster edges and the
*     stage's random width error falls (each stage's error ~ its edge time x
*     sigma Vt / vdd). The NOR2 inputs sit behind the TGs but still load
*     the lines.
*   Inverters a, b: 0.84 / 1.8 um, dutydet's first inverter's size, so b
*     drives about the same gate on both sides (c on the ckp side, dutydet's
*     inv1 on the ckn side).
*   TG here: 0.84 / 2.0 um, gates at vdd / vss, dutydet's TG's size.
*   Inverter c: 0.84 / 1.9 um.
*   Why 1.9 and not 1.8: the balanced order above left -6.8 mV (A) and
*     -6.4 mV (Q) at the filter drivers at tt with one-finger NOR2s and no
*     selector (a diagnostic variant of the bench at a = b = q = 0); a wider c
*     pfet raises orp's high time on each pulse (+48 mV per um on A, about
*     twice on Q). Kept at 1.9 um with the selector and the two-finger NOR2s:
*     the raw flip points below stay within 1.3 ps of a and 1.9 ps of q.
*   Chop buffer: two 0.42 / 0.84 um inverters (static).
*   Devices: 44 MOSFETs here (8 selector TGs of 2, 4 chop buffer, 12 NOR2
*   devices of 2 fingers, 12 path devices) + dutydet's 45 MOSFETs, 5 resistors,
*   2 MIM capacitors.
*
* Measured (benches/blocks/slotdet_tb.sp, schematic; the real pulsegen from
* ideal 1 GHz phases, the pulse lines loaded as in the lane, the three
* detectors A, B, Q, the staircase in each chop state; `python3
* benches/run_block.py benches/blocks/slotdet_tb.sp CORNER [--seed N]`;
* quantities in ps: a = h2 - h0 - T/2, b = h3 - h1 - T/2, q = (s0 + s2) -
* (s1 + s3); one dcc code moves a or b by about 3 ps and q by about 6 ps at
* tt). Sign convention: x0 = offset_x_chop0_ps, the quantity on the pulse
* lines at which up flips with chop = 0 (up = 1 above it); x1 =
* offset_x_chop1_ps, the same with chop = 1 (up = 1 below it); the residual
* (x0 + x1) / 2 is the zero a chopped loop settles to (> 0: it leaves the
* quantity that much above zero); the raw offset (x0 - x1) / 2 is the part
* that the swap reverses. Reading resolution: half a step at each of the four
* changes (0.6 ps of a or b, 1.25 ps of q).
*   Corners, ps of a / b / q (CPU s of the run, this machine, shared):
*     tt_1v80_25C: x0 -1.27 / -0.03 / -1.07, x1 -0.07 / +0.57 / +2.68;
*       residual -0.67 / +0.27 / +0.81, raw -0.60 / -0.30 / -1.88;
*       lag 4.2 .. 4.8 / 8.8 .. 10.0 ps (a, b / q); 523 CPU s
*     ss_1v71_85C: x0 -0.03 / +0.23 / +0.15, x1 -0.03 / +0.83 / +3.90;
*       residual -0.03 / +0.53 / +2.03, raw 0.00 / -0.30 / -1.88;
*       lag 5.4 .. 6.0 / 11.3 .. 12.5 ps; 461 CPU s
*     ff_1v89_0C: x0 = x1 = -2.08 / +0.43 / -1.48: residual the same, raw
*       0.00 / 0.00 / 0.00; lag 3.6 / 7.5 ps; 634 CPU s. The runner exits
*       non-zero on this run (its operating point needed source stepping:
*       "True gmin stepping failed" before "Source stepping completed"), but
*       the transient ran in full; figures from its run.log.
*     Reading: at the corners the raw part is within one reading step (0.6
*     ps of a, 1.9 ps of q) and the residual is what the unchopped detector
*     read there before (-0.61 / -0.21 / -2.08 ps of a at tt / ss / ff): that
*     offset is signal-like, it swaps with the signal. The likely cause is the
*     comparator's sampling of the filters' 1 GHz ripple (the word clock
*     samples vp - vn at a fixed phase of the pulses; the ripple is made by
*     the pulses themselves, so it swaps sides with the signal and chopping
*     keeps it); the lines' edge shapes (the average of a pulse against its
*     vdd/2 width) are the other candidate ahead of the swap; not split. The
*     ripple's part would follow the word
*     clock's timing against the phases (the clock-path bench's timing here;
*     not swept): at most -2.1 ps of a (0.7 of a code) at ff.
*     The pulse generator's own part on these ideal phases (pulse_x_ps):
*     -0.28 .. -0.03 ps of a and b, -0.23 .. +1.40 ps of q.
*   Mismatch samples (the kit's mismatch, tt_1v80_25C, --seed N; ps of a / b /
*   q on the pulse lines: x0, x1, residual; bounds where up did not change
*   over a state's staircase, from its levels, its lag and pulse_x_ps):
*     seed 1: a -2.53, +4.67, residual +1.07 (raw -3.60); b: x0 above
*       +8, x1 below -11 (raw above +9); q: x0 below -30, x1 above +9 (raw
*       below -19); pulse_q_ps -4.76. 1279 CPU s; the runner exits non-zero
*       (the operating point's gmin and source stepping reported failures),
*       the transient ran in full, figures from its run.log
*     seed 2: a -0.50, +3.70, residual +1.60 (raw -2.10); b: x0 -4.16
*       (read), x1 beyond the reach (up = 1 throughout, so above about +4);
*       q: x0 +13.1 (read), x1 about -16.9 (the way-up change only, with
*       x0's lag of 8.75 ps), so residual about -1.9 and raw about +15.0;
*       pulse_q_ps +5.64. 626 CPU s; the transient started and the
*       runner passed (the unchopped netlist's seed 2 had failed at the first
*       time point; the cause there was not isolated)
*     seed 3: not measured: the operating point's gmin and source stepping
*       failed and the transient stopped at its first step ("Timestep too
*       small", time 0.38 ps, "trouble with node chop"; 543 CPU s): the
*       failure the unchopped netlist met at seed 2; not fixed (a nodeset on
*       the detectors' latches and the chop node is the next thing to try)
*     seed 4: a: x0 about -7.2 (the way-up change only, with a lag of 4.2
*       ps), x1 +6.0 (read), residual about -0.6, raw about -6.6; b -0.21 ..
*       +0.99: x0 +0.99, x1 -0.21, residual +0.39 (raw +0.60); q: x0 +9.1
*       (read), x1 about -10.9 (way up only), residual about -0.9, raw about
*       +10.0; pulse_a / q_ps +1.20 / +6.63. 658 CPU s; runner passed
*     seed 5: not run (the time)
*     Reading: the residuals read from both changes in both states: a +1.07
*     / +1.60 ps (seeds 1, 2; -0.67 ps without mismatch), b +0.39 ps (seed
*     4); the one-sided ones (about -0.6 of a, -1.9 and -0.9 of q) are
*     estimates. Those of a lie above the aim of well under a ps: the selector's own
*     mismatch is larger than estimated, or a part of the pulse generator's
*     mismatch is signal-like (the lines' edge shapes: the detectors average
*     the waveform, the bench's quantities use the vdd/2 crossings); not
*     split. The raw offsets stay large (a 2.1 .. 6.6 ps, b above 9 ps in seed
*     1, q about 10, 15 and above 19 ps): the two-finger NOR2s did not bring b and q
*     inside the staircase's reach, and a loop would need both chopped zeros
*     inside its code range (15 .. 20 ps of q is 2.5 .. 3.5 codes each way).
*   Added pulse-line load (cload_pk_ff, three detectors a line, by charge
*   over the line's rising edge, chop = 1): 24.4 .. 24.8 fF at tt (23.5 .. 23.9 %
*   of the line's 104 fF; 6.6 .. 6.8 fF before the selector and the
*   two-finger NOR2s), 23.7 .. 24.5 fF at ss, 23.1 .. 25.4 fF at ff; about
*   8.2 fF a pin and detector.
*   Supply current (isup_x_ua, dutydet's 85 uA included, with 1 GHz pulses):
*     A and B 195.0 .. 195.7 / 186.3 .. 186.8 / 209.9 .. 210.3 uA, Q 336.3 /
*     322.5 / 357.2 uA at tt / ss / ff; 727 uA for the three at tt (Q's
*     front end runs at 2 GHz).
*   Not measured: the decision delay, the settling after a chop change
*   beyond the bench's hold, an extracted netlist, the lane itself, the
*   residual's dependence on the word clock's timing.
*
* Bench: benches/blocks/slotdet_tb.sp (the three detectors A, B, Q on the real
*   pulsegen with the lane's pulse-line load, each flip point in ps in both
*   chop states, the residual, the added line load, the supply current).

.subckt slotdet pa pb pc pd chop clk up vdd vss
.param lch = 0.15
* input swap: transmission gates of the four 2:1 selectors; chop buffer
.param wsn = 0.5
.param wsp = 1.0
.param wcn = 0.42
.param wcp = 0.84
* NOR2: nfet per input, pfets of the two series stacks, mr fingers each
.param wnr = 0.42
.param wpr = 0.84
.param mr = 2
* inverters a, b after each NOR2; ckp side inverter c; ckn side TG
.param wni = 0.84
.param wpi = 1.8
.param wnb = 0.84
.param wpb = 1.8
.param wnc = 0.84
.param wpc = 1.9
.param wtn = 0.84
.param wtp = 2.0

* chop buffer: chb = not(chop), chi = chop (the chop pin sees one small inverter)
xcbn chb chop vss vss sky130_fd_pr__nfet_01v8 w={wcn} l={lch} ad={0.29*wcn} as={0.29*wcn} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xcbp chb chop vdd vdd sky130_fd_pr__pfet_01v8 w={wcp} l={lch} ad={0.29*wcp} as={0.29*wcp} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
xcin chi chb vss vss sky130_fd_pr__nfet_01v8 w={wcn} l={lch} ad={0.29*wcn} as={0.29*wcn} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xcip chi chb vdd vdd sky130_fd_pr__pfet_01v8 w={wcp} l={lch} ad={0.29*wcp} as={0.29*wcp} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}

* input swap, four TG 2:1 selectors: chop = 0 passes pa, pb to the OR side of vp
* (ia, ib) and pc, pd to the side of vn (ic, id); chop = 1 exchanges the sides.
* Every input line drives two equal TGs (one on in each state), all eight alike.
* straight TGs, on when chop = 0 (nfet gate chb, pfet gate chi)
xsaan ia chb pa vss sky130_fd_pr__nfet_01v8 w={wsn} l={lch} ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xsaap ia chi pa vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lch} ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xsbbn ib chb pb vss sky130_fd_pr__nfet_01v8 w={wsn} l={lch} ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xsbbp ib chi pb vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lch} ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xsccn ic chb pc vss sky130_fd_pr__nfet_01v8 w={wsn} l={lch} ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xsccp ic chi pc vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lch} ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xsddn id chb pd vss sky130_fd_pr__nfet_01v8 w={wsn} l={lch} ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xsddp id chi pd vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lch} ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
* swapped TGs, on when chop = 1 (nfet gate chi, pfet gate chb)
xsacn ia chi pc vss sky130_fd_pr__nfet_01v8 w={wsn} l={lch} ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xsacp ia chb pc vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lch} ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xsbdn ib chi pd vss sky130_fd_pr__nfet_01v8 w={wsn} l={lch} ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xsbdp ib chb pd vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lch} ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xscan ic chi pa vss sky130_fd_pr__nfet_01v8 w={wsn} l={lch} ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xscap ic chb pa vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lch} ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xsdbn id chi pb vss sky130_fd_pr__nfet_01v8 w={wsn} l={lch} ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xsdbp id chb pb vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lch} ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}

* NOR2 on (ia, ib): na = not(ia or ib); stack 1 ia on top, stack 2 ib on top
xnra na ia vss vss sky130_fd_pr__nfet_01v8 w={wnr} l={lch} m={mr} mult={mr} ad={0.29*wnr} as={0.29*wnr} pd={2*(wnr+0.29)} ps={2*(wnr+0.29)}
xnrb na ib vss vss sky130_fd_pr__nfet_01v8 w={wnr} l={lch} m={mr} mult={mr} ad={0.29*wnr} as={0.29*wnr} pd={2*(wnr+0.29)} ps={2*(wnr+0.29)}
xpra1 sa1 ia vdd vdd sky130_fd_pr__pfet_01v8 w={wpr} l={lch} m={mr} mult={mr} ad={0.29*wpr} as={0.29*wpr} pd={2*(wpr+0.29)} ps={2*(wpr+0.29)}
xprb1 na ib sa1 vdd sky130_fd_pr__pfet_01v8 w={wpr} l={lch} m={mr} mult={mr} ad={0.29*wpr} as={0.29*wpr} pd={2*(wpr+0.29)} ps={2*(wpr+0.29)}
xprb2 sa2 ib vdd vdd sky130_fd_pr__pfet_01v8 w={wpr} l={lch} m={mr} mult={mr} ad={0.29*wpr} as={0.29*wpr} pd={2*(wpr+0.29)} ps={2*(wpr+0.29)}
xpra2 na ia sa2 vdd sky130_fd_pr__pfet_01v8 w={wpr} l={lch} m={mr} mult={mr} ad={0.29*wpr} as={0.29*wpr} pd={2*(wpr+0.29)} ps={2*(wpr+0.29)}

* NOR2 on (ic, id): nc = not(ic or id); stack 1 ic on top, stack 2 id on top
xnrc nc ic vss vss sky130_fd_pr__nfet_01v8 w={wnr} l={lch} m={mr} mult={mr} ad={0.29*wnr} as={0.29*wnr} pd={2*(wnr+0.29)} ps={2*(wnr+0.29)}
xnrd nc id vss vss sky130_fd_pr__nfet_01v8 w={wnr} l={lch} m={mr} mult={mr} ad={0.29*wnr} as={0.29*wnr} pd={2*(wnr+0.29)} ps={2*(wnr+0.29)}
xprc1 sc1 ic vdd vdd sky130_fd_pr__pfet_01v8 w={wpr} l={lch} m={mr} mult={mr} ad={0.29*wpr} as={0.29*wpr} pd={2*(wpr+0.29)} ps={2*(wpr+0.29)}
xprd1 nc id sc1 vdd sky130_fd_pr__pfet_01v8 w={wpr} l={lch} m={mr} mult={mr} ad={0.29*wpr} as={0.29*wpr} pd={2*(wpr+0.29)} ps={2*(wpr+0.29)}
xprd2 sc2 id vdd vdd sky130_fd_pr__pfet_01v8 w={wpr} l={lch} m={mr} mult={mr} ad={0.29*wpr} as={0.29*wpr} pd={2*(wpr+0.29)} ps={2*(wpr+0.29)}
xprc2 nc ic sc2 vdd sky130_fd_pr__pfet_01v8 w={wpr} l={lch} m={mr} mult={mr} ad={0.29*wpr} as={0.29*wpr} pd={2*(wpr+0.29)} ps={2*(wpr+0.29)}

* ckp side: three inverters a, b, c; orp = ia OR ib (c drives dutydet's TG)
xnaa na1 na vss vss sky130_fd_pr__nfet_01v8 w={wni} l={lch} ad={0.29*wni} as={0.29*wni} pd={2*(wni+0.29)} ps={2*(wni+0.29)}
xpaa na1 na vdd vdd sky130_fd_pr__pfet_01v8 w={wpi} l={lch} ad={0.29*wpi} as={0.29*wpi} pd={2*(wpi+0.29)} ps={2*(wpi+0.29)}
xnab na2 na1 vss vss sky130_fd_pr__nfet_01v8 w={wnb} l={lch} ad={0.29*wnb} as={0.29*wnb} pd={2*(wnb+0.29)} ps={2*(wnb+0.29)}
xpab na2 na1 vdd vdd sky130_fd_pr__pfet_01v8 w={wpb} l={lch} ad={0.29*wpb} as={0.29*wpb} pd={2*(wpb+0.29)} ps={2*(wpb+0.29)}
xnio orp na2 vss vss sky130_fd_pr__nfet_01v8 w={wnc} l={lch} ad={0.29*wnc} as={0.29*wnc} pd={2*(wnc+0.29)} ps={2*(wnc+0.29)}
xpio orp na2 vdd vdd sky130_fd_pr__pfet_01v8 w={wpc} l={lch} ad={0.29*wpc} as={0.29*wpc} pd={2*(wpc+0.29)} ps={2*(wpc+0.29)}

* ckn side: inverter a, an always-on TG, inverter b; nc2 = not(ic or id), which
* dutydet's ckn path inverts. The TG passes the OR polarity here as dutydet's TG
* does on the ckp side, and a drives it as c drives dutydet's TG.
xnca nc1 nc vss vss sky130_fd_pr__nfet_01v8 w={wni} l={lch} ad={0.29*wni} as={0.29*wni} pd={2*(wni+0.29)} ps={2*(wni+0.29)}
xpca nc1 nc vdd vdd sky130_fd_pr__pfet_01v8 w={wpi} l={lch} ad={0.29*wpi} as={0.29*wpi} pd={2*(wpi+0.29)} ps={2*(wpi+0.29)}
xtgn nc1t vdd nc1 vss sky130_fd_pr__nfet_01v8 w={wtn} l={lch} ad={0.29*wtn} as={0.29*wtn} pd={2*(wtn+0.29)} ps={2*(wtn+0.29)}
xtgp nc1t vss nc1 vdd sky130_fd_pr__pfet_01v8 w={wtp} l={lch} ad={0.29*wtp} as={0.29*wtp} pd={2*(wtp+0.29)} ps={2*(wtp+0.29)}
xncb nc2 nc1t vss vss sky130_fd_pr__nfet_01v8 w={wnb} l={lch} ad={0.29*wnb} as={0.29*wnb} pd={2*(wnb+0.29)} ps={2*(wnb+0.29)}
xpcb nc2 nc1t vdd vdd sky130_fd_pr__pfet_01v8 w={wpb} l={lch} ad={0.29*wpb} as={0.29*wpb} pd={2*(wpb+0.29)} ps={2*(wpb+0.29)}

* filters and clocked comparison: vp = avg(orp), vn = avg(not nc2) = avg(ic OR id)
xdd orp nc2 clk up vdd vss dutydet
.ends slotdet
