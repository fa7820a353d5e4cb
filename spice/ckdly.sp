* ckdly: 4-bit timing trim of one 1 GHz phase, both edges alike
*
* What it does
*   Sits between a ckbuf output and a dcc input and delays BOTH edges of one
*   buffered 1 GHz phase, non-inverting, by an amount set by a static 4-bit
*   code s3..s0 (code = 8 s3 + 4 s2 + 2 s1 + s0; a higher code = more delay).
*   Each of the four phases carries its own copy and its own code, which the
*   logic closes from a quadrature detector: it moves the phase's edges, and so
*   the handovers of the 25 % pulses, without touching its duty (the dcc after
*   it corrects the duty of what it gets).
*   Range and step, sized from the mismatch of the open-loop clock paths: in
*   bench duty's ten mismatch samples at tt_1v80_25C (the lane without this
*   block; the figures quoted, not rerun here) the four symbol slots differ by
*   4.0 .. 16.9 ps (slot skew, widest minus narrowest slot), so single
*   handovers sit up to about +-8.5 ps off, and the four phases' needs spread
*   by up to about 17 ps. Only the differences between the four phases' delays
*   move the slots (a delay common to all four moves every slot alike), so a
*   range of 18 ps or more at every corner covers that spread; code 8 sits
*   near the middle (10.7 ps above code 0 and 9.3 ps below code 15 at tt)
*   so a phase can move about 9 ps either way. A step of at most 1.5 ps leaves
*   a phase within +-0.75 ps of its aim, a slot (two handovers) within 1.5 ps:
*   a quarter of the specification's 6 ps slot skew. Range 19.4 .. 21.6 ps and
*   step 1.28 .. 1.45 ps over the three corners (measured, below).
*
* Topology: four inverters (non-inverting), a binary bank of switched nfet MOS
* capacitors on each of the two inner nodes a and b
*
*   in --|>o-- a --|>o-- b --|>o-- c --|>o-- out
*        x1    |   x2    |   x3         x4
*            bank A    bank B
*
*   bank (on node a; bank B the same on b): bit k = 2^k unit cells (mult)
*
*     a ----+------------ ... (2^k cells of bit k in parallel)
*           |
*        xca_k  nfet capacitor 0.42 x 0.165 um: gate on a, source and drain
*           |   joined on node xa_k
*         xa_k
*           |
*        xsa_k  nfet switch 0.42 / 0.15 um, gate s_k: xa_k to vss
*           |
*          vss
*
*   With s_k high the channel of xca_k is tied to vss and the gate's charge
*   loads a; with s_k low xa_k floats and the capacitor holds only its overlap
*   and what the floating junction lets through (part of the delay at code 0).
*
* Ports
*   in      in   1.8 V CMOS, 1 GHz phase from a ckbuf (~40 ps edges); 3.5 fF (tt)
*   out     out  1.8 V CMOS, same polarity as in; design load about 28 fF (a
*                dcc input, 17.4 fF, and 10 fF of wire)
*   s0..s3  in   1.8 V CMOS, static trim code, s3 the MSB; s_k drives the gates
*                of 2 x 2^k nfet switches (0.42 / 0.15 um each, banks A and B)
*   vdd     supply 1.8 V +/- 5 %;  vss ground
*
* Sizing (tt, L = 0.15 um except the bank capacitors)
*   Why nfet MOS capacitors, not MIM: the delay a unit adds is the charge it
*     takes on the way to the next inverter's threshold over the driver's
*     current. A MIM takes C vdd / 2 whatever the corner, so its step would
*     follow the inverters' delay, ss / ff = 1.56 on the ckbuf (248 / 159 ps),
*     times the kit's MIM corner (2.0 fF/um^2 +-11.5 %): a range of 18 ps at ff
*     would come with steps of about 18 x 1.56 x 1.26 / 15 = 2.4 ps at ss (an
*     estimate from those figures, not simulated); and the smallest MIM that
*     the rules allow (1 x 1 um, capm.1) holds about 1.5 fF with the kit's
*     width loss, 2.5 times the unit these drivers need. An nfet capacitor
*     holds its channel only above Vtn, so the charge it takes falls with a
*     lower vdd and a higher Vtn, as the driver's current does: on ckdly_tb
*     the range moves only 19.4 / 20.0 / 21.3 ps (ff / tt / ss) where the
*     delay at code 0 moves 153 / 191 / 250 ps (rising).
*   Why two banks, a and b: a falling node (vdd -> vdd/2) keeps the nfet
*     capacitor in inversion all the way and sees its whole charge,
*     Cox W L vdd/2; a rising node (0 -> vdd/2) sees it only from Vtn up,
*     Cox W L (vdd/2 - Vtn). a falls when b rises and rises when b falls, so
*     each input edge sees one bank whole and the other in part: both edges
*     move alike (duty change over the 16 codes -0.01 .. +0.05 %, below). One
*     bank alone (bank A of units twice as wide, no bank B; an exploration
*     run of ckdly_tb at tt, the deck not kept) moved the rising edge 18.6 ps
*     and the falling one 7.9 ps over the codes: a duty change of -1.08 %,
*     twice the aim of 0.5 %. x1 and x2 are one size so that a unit of
*     bank A and a unit of bank B add the same delay.
*   Unit capacitor 0.42 x 0.165 um (0.069 um^2, Cox about 8.4 fF/um^2 ->
*     0.58 fF of gate): the step in ps is the unit's charge over the driver's
*     current, set by simulation: with L = 0.15 um the range at ff was 18.7 ps,
*     with 0.18 um (and 1 / 2.4 um drivers) the step at ss reached 1.35 ps and
*     the current 150 .. 167 uA (notes/clk-ckdly-sizing.md); 0.165 um gives
*     19.4 ps at ff and 1.45 ps at ss, the middle of the window that the two
*     aims leave (at ff range >= 18 ps, at ss step <= 1.5 ps: the ss step is
*     0.074 of the ff range, so the ff range must lie within 18 .. 20.1 ps).
*   Switch 0.42 / 0.15 um per unit: its on-resistance (about 1 kohm at
*     vgs = 1.8 V, an estimate) with the unit's 0.58 fF is under 1 ps, short
*     against the ramps of the inner nodes.
*   x1, x2: Wn = 0.84 um, Wp = rp Wn = 2.0 um (rp = 2.4, the ckbuf's ratio):
*     x1 sets the input load, (0.84 + 2.0) x 1.26 fF/um = 3.6 fF (3.5 fF
*     measured), and with x2 the delay per unit. At 1 / 2.4 um the current at
*     tt was 150 .. 161 uA over the codes; 0.84 um (with the unit from 0.18 to
*     0.165 um, for the same step) brought it to 139 .. 147 uA (tt, ckdly_tb).
*   x3: 1 / 2.4 um drives c, the gates of x4: (3 x 3.4 um) x 1.26 = 12.9 fF,
*     a fan-out of 3.
*   x4: m4 = 3 fingers of 1 / 2.4 um into about 28 fF (dcc input and wire)
*     plus its own drains: a fan-out of about 2.5; output edges 41.6 / 35.6 ps
*     (tt), the ckbuf's 43.5 / 34.8 ps. With 1.15 / 2.76 um fingers (and
*     1 / 2.4 um drivers, an exploration run at tt) they were 38.9 / 33.7 ps.
*   The ckdly's current is mostly its own output's charge: about 28 fF of dcc
*     input and wire plus x4's drains, 35 fF x 1.8 V x 1 GHz = 63 uA of the
*     143 uA at code 8; in the stage split of an earlier draft
*     (notes/clk-ckdly-sizing.md) x4 drew 67 uA and x3, on x4's gates, 32 uA.
*   Fixed skew: the rising delay is 8.3 ps shorter than the falling one at
*     every code at tt (7.4 .. 7.9 ps at ss, 8.3 ps at ff), a fixed duty shift
*     of +0.8 % that the dcc after it takes out with the rest of the phase's
*     duty error.
*   Multi-finger devices carry mult = m (the kit's mismatch scales as
*     1 / sqrt(l w mult); notes/clk-dcc-mismatch-mult.md).
*   Devices: 24 MOSFET cards (8 inverter, 8 capacitor, 8 switch), 72 fingers.
*
* Measured (benches/blocks/ckdly_tb.sp, schematic, 1 GHz, 50 % source through
* 50 ohm with 50 ps edges -> ckbuf -> ckdly -> a dcc at code 16 on its dccbias
* and 10 fF of wire; codes 0 .. 15, one transient a code;
* python3 benches/run_block.py benches/blocks/ckdly_tb.sp CORNER):
*   delays below: ckdly input pin to output at vdd/2, codes 0 / 8 / 15
*   tt_1v80_25C: rising 191.13 / 201.88 / 211.15 ps, falling 199.49 / 210.16 /
*     219.56 ps; range (code 15 less 0) 20.02 ps rising, 20.07 ps falling;
*     code 8 less code 0 10.75 / 10.67 ps; steps 1.317 .. 1.353 ps, every one
*     of the 30 (two edges) positive (nonmonotonic_steps 0); duty change code
*     15 less code 0 +0.001 % (output 50.80 %, input pin 49.96 %); output edges
*     20-80 % 41.6 ps rise, 35.6 ps fall at code 8 (slowest over the codes 41.8 /
*     35.6 ps); input 3.56 fF; supply 138.9 / 143.4 / 147.3 uA at 1 GHz (its
*     output load included).
*   ss_1v71_85C: rising 250.48 / 261.79 / 271.56 ps, falling 257.89 / 269.37 /
*     279.47 ps; range 21.08 / 21.58 ps; code 8 less code 0 11.31 / 11.48 ps;
*     steps 1.389 .. 1.446 ps; monotonic; duty change +0.046 %; edges 50.7 /
*     46.5 ps (slowest 50.9 / 46.5 ps; the ckbuf's at ss 51.1 / 45.6 ps); input
*     3.53 fF; supply 133.5 / 136.9 / 140.0 uA.
*   ff_1v89_0C: rising 152.90 / 163.34 / 172.35 ps, falling 161.29 / 171.61 /
*     180.71 ps; range 19.45 / 19.42 ps; code 8 less code 0 10.45 / 10.31 ps;
*     steps 1.279 .. 1.315 ps; monotonic; duty change -0.006 %; edges 36.6 /
*     29.6 ps; input 3.65 fF; supply 145.1 / 150.9 / 156.0 uA.
*   Mismatch (the same bench with the kit's mismatch on, seeds 1 .. 5, tt;
*   python3 benches/run_block.py benches/blocks/ckdly_tb.sp tt_1v80_25C
*   --seed N; the ckbuf and dcc drawn too, the delay taken from the ckdly's
*   own input pin): at code 8 rising 199.52 / 201.69 / 201.58 / 198.24 /
*   204.20 ps (spread 5.96 ps, sample sd 2.3 ps), falling 205.88 / 209.26 /
*   212.25 / 212.13 / 209.25 ps (spread 6.37 ps, sd 2.6 ps); the mean of the
*   two edges spreads 4.2 ps. That spread adds to what the trim must cover:
*   with the 17 ps of the open-loop paths, the four phases could need up to
*   about 17 + 6 = 23 ps if the worst cases add, more than the 19.4 ps range
*   at ff (about 18 ps if they add as independent parts,
*   sqrt(17^2 + 6^2)); the lane with the trim and mismatch has not been run.
*   Over the codes, per sample: range 19.09 .. 20.66 ps; steps 1.19 ..
*   1.60 ps (largest step 1.48 / 1.60 / 1.45 / 1.40 / 1.53 ps, against
*   1.35 ps without mismatch: the units' own mismatch, at a binary bank's
*   major transitions (7 -> 8 in samples 2 and 5, 3 -> 4 in 1) or on the LSB's
*   steps (3, 4); two of the five samples pass 1.5 ps at tt); monotonic in
*   all five; duty change -0.07 .. +0.10 %.
*
* Bench: benches/blocks/ckdly_tb.sp (delays of both edges at every code,
* steps, range, monotonicity, duty change, output edges, input capacitance,
* supply current).

.subckt ckdly in out s0 s1 s2 s3 vdd vss
.param lch = 0.15
.param rp = 2.4
* first two inverters (drive the banks; one size, so the banks' units match)
.param wn1 = 0.84
.param wp1 = {wn1*rp}
* restoring inverters
.param wn3 = 1.0
.param wp3 = {wn3*rp}
.param wn4 = 1.0
.param wp4 = {wn4*rp}
.param m4 = 3
* bank unit: nfet capacitor wcu x lcu behind an nfet switch wsw / lch
.param wcu = 0.42
.param lcu = 0.165
.param wsw = 0.42

* inverter chain in -> a -> b -> c -> out
xn1 a in vss vss sky130_fd_pr__nfet_01v8 w={wn1} l={lch} ad={0.29*wn1} as={0.29*wn1} pd={2*(wn1+0.29)} ps={2*(wn1+0.29)}
xp1 a in vdd vdd sky130_fd_pr__pfet_01v8 w={wp1} l={lch} ad={0.29*wp1} as={0.29*wp1} pd={2*(wp1+0.29)} ps={2*(wp1+0.29)}
xn2 b a vss vss sky130_fd_pr__nfet_01v8 w={wn1} l={lch} ad={0.29*wn1} as={0.29*wn1} pd={2*(wn1+0.29)} ps={2*(wn1+0.29)}
xp2 b a vdd vdd sky130_fd_pr__pfet_01v8 w={wp1} l={lch} ad={0.29*wp1} as={0.29*wp1} pd={2*(wp1+0.29)} ps={2*(wp1+0.29)}
xn3 c b vss vss sky130_fd_pr__nfet_01v8 w={wn3} l={lch} ad={0.29*wn3} as={0.29*wn3} pd={2*(wn3+0.29)} ps={2*(wn3+0.29)}
xp3 c b vdd vdd sky130_fd_pr__pfet_01v8 w={wp3} l={lch} ad={0.29*wp3} as={0.29*wp3} pd={2*(wp3+0.29)} ps={2*(wp3+0.29)}
xn4 out c vss vss sky130_fd_pr__nfet_01v8 w={wn4} l={lch} m={m4} mult={m4} ad={0.29*wn4} as={0.29*wn4} pd={2*(wn4+0.29)} ps={2*(wn4+0.29)}
xp4 out c vdd vdd sky130_fd_pr__pfet_01v8 w={wp4} l={lch} m={m4} mult={m4} ad={0.29*wp4} as={0.29*wp4} pd={2*(wp4+0.29)} ps={2*(wp4+0.29)}

* bank A on a: 2^k nfet capacitors (gate a, channel xa_k) behind 2^k switches on s_k
xca0 xa0 a xa0 vss sky130_fd_pr__nfet_01v8 w={wcu} l={lcu} m=1 mult=1 ad={0.29*wcu} as={0.29*wcu} pd={2*(wcu+0.29)} ps={2*(wcu+0.29)}
xca1 xa1 a xa1 vss sky130_fd_pr__nfet_01v8 w={wcu} l={lcu} m=2 mult=2 ad={0.29*wcu} as={0.29*wcu} pd={2*(wcu+0.29)} ps={2*(wcu+0.29)}
xca2 xa2 a xa2 vss sky130_fd_pr__nfet_01v8 w={wcu} l={lcu} m=4 mult=4 ad={0.29*wcu} as={0.29*wcu} pd={2*(wcu+0.29)} ps={2*(wcu+0.29)}
xca3 xa3 a xa3 vss sky130_fd_pr__nfet_01v8 w={wcu} l={lcu} m=8 mult=8 ad={0.29*wcu} as={0.29*wcu} pd={2*(wcu+0.29)} ps={2*(wcu+0.29)}
xsa0 xa0 s0 vss vss sky130_fd_pr__nfet_01v8 w={wsw} l={lch} m=1 mult=1 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xsa1 xa1 s1 vss vss sky130_fd_pr__nfet_01v8 w={wsw} l={lch} m=2 mult=2 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xsa2 xa2 s2 vss vss sky130_fd_pr__nfet_01v8 w={wsw} l={lch} m=4 mult=4 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xsa3 xa3 s3 vss vss sky130_fd_pr__nfet_01v8 w={wsw} l={lch} m=8 mult=8 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}

* bank B on b: the same
xcb0 xb0 b xb0 vss sky130_fd_pr__nfet_01v8 w={wcu} l={lcu} m=1 mult=1 ad={0.29*wcu} as={0.29*wcu} pd={2*(wcu+0.29)} ps={2*(wcu+0.29)}
xcb1 xb1 b xb1 vss sky130_fd_pr__nfet_01v8 w={wcu} l={lcu} m=2 mult=2 ad={0.29*wcu} as={0.29*wcu} pd={2*(wcu+0.29)} ps={2*(wcu+0.29)}
xcb2 xb2 b xb2 vss sky130_fd_pr__nfet_01v8 w={wcu} l={lcu} m=4 mult=4 ad={0.29*wcu} as={0.29*wcu} pd={2*(wcu+0.29)} ps={2*(wcu+0.29)}
xcb3 xb3 b xb3 vss sky130_fd_pr__nfet_01v8 w={wcu} l={lcu} m=8 mult=8 ad={0.29*wcu} as={0.29*wcu} pd={2*(wcu+0.29)} ps={2*(wcu+0.29)}
xsb0 xb0 s0 vss vss sky130_fd_pr__nfet_01v8 w={wsw} l={lch} m=1 mult=1 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xsb1 xb1 s1 vss vss sky130_fd_pr__nfet_01v8 w={wsw} l={lch} m=2 mult=2 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xsb2 xb2 s2 vss vss sky130_fd_pr__nfet_01v8 w={wsw} l={lch} m=4 mult=4 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xsb3 xb3 s3 vss vss sky130_fd_pr__nfet_01v8 w={wsw} l={lch} m=8 mult=8 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
.ends ckdly
