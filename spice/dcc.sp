* dcc: duty-cycle corrector for one 1 GHz phase, 5-bit trim, falling edge only
*
* What it does
*   Passes one buffered 1 GHz phase, non-inverting, and moves the FALLING edge of
*   its output by a 5-bit code t4..t0 (code = 16 t4 + 8 t3 + 4 t2 + 2 t1 + t0); the
*   rising edge does not move with the code. A higher code delays the falling
*   edge and lengthens the high time, by 0.46 .. 0.73 % of the period a code
*   (corner dependent, below). The rising edge is the retimers' sampling edge and the edge that
*   starts each 25 % pulse, so their timing does not depend on the code (note
*   "dcc: the trim code moved the rising edge of the corrected phases").
*   The four dcc of the lane (one a phase) share the code, which the duty loop
*   sets from dutydet's up, and one bias cell (dccbias), whose current is a copy
*   of the lane's reference current. Code 16 sits near no correction, not on it:
*   +3.8 % at tt, -0.6 % at ss_1v71_85C, +3.5 % at ff_1v89_0C (dcc_tb, below);
*   the duty loop finds the code.
*   The technique, a trimmed rise / fall imbalance in the shared clock path
*   ahead of the 25 % pulse generator, answers the clock-duty sensitivity of the
*   latch-less quarter-rate multiplexing of "Design of a DAC-based Cryo-CMOS
*   51.2 Gb/s PAM4 Wireline Transmitter" (N. Fakkel, TU Delft, 2021), section 3.1.
*
* Topology: current-starved inverter whose two currents are saturated mirror
* copies of dccbias's reference (gates vbn, vbp), a binary bank of MOS
* capacitors that loads node a only while a rises, then three restoring inverters
*
*                 vdd                        vdd
*                  |                          |
*   xmp: np = 80 pfet mirror units (vbp)     xkp 8 um (gate b): sp to vdd once a is high
*                  +---- sp ------------------+
*                  |
*   in ---+---- xcp 16 um (gate in): switch, and the mirror's cascode while in is low
*         |        |
*         |        +---- a ---------+---|>o--- b ---|>o--- c ---|>o--- out
*         |        |     |          | xn2 6 / xp2 8 (lvt)  4 x 1/2.4   5 x 1/2.4
*         +---- xcn 4 um |          |
*                  |    xj 16 um lvt nfet, gate g = nor(a, c)
*                  |     x ---- xrs 6 um (gate in) to vss
*                  |     +-- bank: leg k = 2^k x [lvt nfet switch 0.84 um (gate t_k)
*                  |                  in series with a pfet accumulation capacitor
*                  |                  2.2 / 0.5 um, gate on the leg, well, source and drain at vss]
*                  +---- sn ---- xkn 2 um (gate b): sn to vss once a is low
*   xmn: nd = 27 nfet mirror units (vbn)
*                  |
*                 vss
*
*   in rising: xcn lets the nfet mirror pull a down at its fixed current (27
*   units); the bank is off a (g is low while c is high), so out rises when a
*   crosses the first inverter's threshold at a time that no code bit touches.
*   When out has risen (c low, a low) g joins x to a; x has been reset to vss by
*   xrs since in rose.
*   in falling: xcp turns on and the pfet mirror charges a and the switched-in
*   bank units at its fixed current; the ramp grows by one unit's charge a
*   code, linearly, and out falls later. When a's rise crosses the nor's
*   threshold g falls and cuts the bank off; a ends its swing on its own
*   capacitance, b falls and xkp ties sp to vdd: a is back at vdd before in
*   rises again (at the top codes of a 55 % input not quite: rise_spread below).
*
* Ports
*   in      in   1.8 V CMOS, 1 GHz phase from a ckbuf (~40 ps edges); 28.6 fF (tt)
*   out     out  1.8 V CMOS, corrected phase, same polarity as in; design load 40 fF
*                (pulsegen inputs, two retimer clocks, a dutydet input (the
*                detector or its dummy), wire)
*   t0..t4  in   1.8 V CMOS, static trim code, t4 the MSB; t_k drives the gates of
*                2^k lvt nfet bank switches (0.84 / 0.15 um each)
*   vbn     in   analog, pull-down mirror gate from dccbias, about 0.85 V at tt
*                (gates of nd = 27 units, 1 / 0.6 um)
*   vbp     in   analog, pull-up mirror gate from dccbias, about 0.83 V at tt
*                (gates of np = 80 units, 1 / 0.15 um)
*   vdd     supply 1.8 V;  vss ground
*
* Sizing (tt; L = 0.15 um except the nfet mirror, the bank capacitors and the
* first inverter's lvt pfet)
*   Why saturated currents: the step is one bank unit's charge over the
*     pull-up current, Cu V / I_up, and the rising edge is C_a (vdd - V_th) / I_dn
*     plus the restoring inverters. With both currents mirror copies of one flat
*     reference, working in saturation, the step follows only Cu (gate oxide:
*     +/- 3.7 % over the kit's ss / ff), the cut voltage V (a CMOS threshold,
*     about vdd / 2) and the reference. The previous pull-up (150 units of 1 /
*     0.5 um behind an always-on series pfet, MIM units) ran in triode, 0.09 V
*     across it at tt: its current was set by switch resistances, and the step
*     and range moved with corner and temperature (note "dcc: the pull-up mirror
*     ran in triode").
*   Why MOS capacitors, not MIM: the kit's MIM corner moves its capacitance
*     by +20 / -17 % (2.6 um units, cap high / low), against a current that does
*     not follow it; the cross corners pair ss devices with low and ff devices
*     with high capacitors. A pfet in accumulation (gate on the leg, its well,
*     source and drain at vss) follows the oxide only. Unit 2.2 / 0.5 um (Cox W L
*     = 9.1 fF at full accumulation; about 6.6 fF over 0 .. 0.9 V, from the step).
*   Pull-up: np = 80 units of 1 / 0.15 um on vbp, I_up = np Iref / (6 rdp) =
*     80 x 63.8 / 5.64 = 905 uA while a ramps (from the ratio; not printed). The core pfet xcp (16 um = np x
*     0.2 um) is the switch and, with its gate low, the mirror's cascode: sp sits
*     at xcp's Vsg, 1.41 V at tt when a crosses vdd/2, so the mirror has 0.39 V
*     across it (0.31 V at ss_1v71_85C), and dccbias's replica of xcp holds its
*     diode's drain at the same voltage, so the copy does not depend on the
*     short unit's drain conductance. Short units keep sp's capacitance (charged
*     to vdd between ramps by xkp, dumped into a at each ramp's start) small.
*   Pull-down: nd = 27 units of 1 / 0.6 um on vbn, I_dn = 27 x 63.8 / 6 = 287 uA,
*     through xcn 4 um; the previous always-on series device (gate vdd) is gone,
*     and the unit is 1 um wide (was 0.42) for a lower overdrive: sn 0.66 V at tt,
*     0.56 V at ss when a crosses vdd/2. nd sets where code 16 sits: one unit
*     moves code 16 by about +0.9 % (nd 25 gave +1.95 % at tt, -2.63 % at ss).
*   Step: Cu V / I_up = 6.3 .. 7.0 ps at tt (0.63 .. 0.70 %); charge a code
*     I_up x 6.6 ps = 6.0 fC.
*   Join: one lvt nfet xj (16 um) gated by g = nor(a, c): on from out rising
*     (c low, a low) until a's rise crosses the nor's threshold, which cuts the
*     bank at about 0.8 .. 1.1 V (x's highest voltage, code 31 / 0). It replaces
*     the two 4 um switches in series (gates d and b), whose resistance made x
*     lag a by 0.15 V at the top codes (exploration decks): the top steps were
*     20 % smaller than the bottom ones. The bank switches are lvt nfets 0.84 um
*     (more overdrive with the leg at 0.9 V); the steps are nearly equal over the
*     codes (0.63 .. 0.70 % at tt, 0.54 .. 0.56 % at ss).
*   xrs 6 um (gate in): resets x and the switched-in bank to vss while in is high.
*   Keepers: xkp 8 um ties sp to vdd once a is high (a then reaches vdd through
*     xcp before in rises), xkn 2 um ties sn to vss once a is low.
*   First inverter 6 / 8 um, its pfet lvt (L 0.35 um): at ss the pfet of the
*     first inverter sees a slow falling ramp near a threshold where a standard
*     pfet is barely on, which made out rise 40 .. 70 ps later at ss than at tt
*     (exploration decks); with the lvt pfet and the faster pull-down the rising
*     edge is still 50 ps later at ss (344.2 against 293.9 ps, code 16, dcc_tb),
*     which is most of code 16's 4.4 % move between tt and ss. Then
*     4 x (1 / 2.4) to c, 5 x (1 / 2.4) to out. The previous fourth inverter (d,
*     the join switch's gate) is gone.
*   Mismatch: every multi-finger device carries mult = m (note "dcc: a
*     multiplier device got the mismatch of one finger"). Not run with mismatch.
*   Devices: 28 MOSFET cards (2 core, 2 mirrors, 2 keepers, 1 join, 4 nor,
*     1 reset, 5 bank switches, 5 bank capacitors of 31 units, 6 restoring); no
*     MIM.
*
* Measured (benches/blocks/dcc_tb.sp, schematic, 1 GHz, input through a ckbuf,
* 40 fF load, three dcc (45 / 50 / 55 % in) on one dccbias fed from the lane's
* bias block at 100 uA; codes 0 .. 31, one transient a code; run folders
* under build/, not committed):
*   tt_1v80_25C (benches/run_block.py): code 16 error +3.77 % (50 % in: 49.95 %
*     at the pins); codes 0 .. 31: 42.98 .. 63.18 %; steps 0.63 .. 0.70 % a
*     code; monotonic; 45 % in (44.95 % at the pins): best code 19, 50.14 %;
*     55 % in: best code 3, 50.27 %; delay 293.9 ps rising, 331.7 ps falling
*     (code 16; falling 224.7 / 424.7 ps at codes 0 / 31); output edges 37.9 /
*     30.0 ps; input 28.6 fF; supply 605 uA a dcc at 1 GHz (code 16, bias apart);
*     rising edge over codes 0 .. 31: 2.04 ps (50 % copy), 8.67 ps worst copy
*     (rise_spread_ps: the 55 % one at the top codes, where its 450 ps low half
*     leaves node a too little time to return to vdd)
*   ss_1v71_85C (run_block.py): code 16 error -0.58 %; codes 0 .. 31 40.01 ..
*     57.03 %; steps 0.54 .. 0.56 %; monotonic; 45 % (44.47 % at the pins) ->
*     30, 50.25 %; 55 % (54.48 %) -> 8, 50.20 %; delay 344.2 / 338.5 ps; edges
*     45.0 / 39.6 ps; input 26.2 fF; 552 uA; rising edge 1.43 ps (50 % copy),
*     5.44 ps worst copy
*   ff_1v89_0C (run_block.py): code 16 error +3.50 %; codes 0 .. 31 43.52 ..
*     62.58 %; steps 0.58 .. 0.69 %; monotonic; 45 % (45.25 % at the pins) ->
*     18, 49.87 %; 55 % (55.25 %) -> 2, 49.91 %; delay 261.4 / 296.5 ps; edges
*     33.8 / 24.7 ps; input 32.0 fF; 654 uA; rising edge 1.11 ps (50 % copy),
*     3.61 ps worst copy
*   ss_1v71_0C_rlow (crosscorner.py: ss devices, 1.71 V, 0 C, low resistors
*     and capacitors): code 16 error +2.10 %; codes 0 .. 31 41.16 .. 62.63 %;
*     steps 0.66 .. 0.73 %; monotonic; 45 % (45.05 %) -> 22, 50.30 %; 55 %
*     (55.06 %) -> 5, 50.18 %; delay 337.4 / 358.6 ps; input 25.2 fF; 548 uA;
*     pull-up mirror 0.25 V across it when a crosses vdd/2; rising edge 3.35 ps
*     (50 % copy), 17.7 ps worst copy (the 55 % one at the top codes)
*   ff_1v89_85C_rhigh (benches/crosscorner.py: ff devices, 1.89 V, 85 C, high
*     resistors and capacitors): code 16 error +1.52 %; codes 0 .. 31 43.13 ..
*     58.54 %; steps 0.46 .. 0.57 %; monotonic; 45 % (44.99 %) -> 24, 50.11 %;
*     55 % (54.99 %) -> 3, 49.88 %; delay 268.4 / 283.8 ps; input 33.1 fF;
*     675 uA; Iref 72.2 uA; rising edge 0.80 ps (50 % copy), 1.72 ps worst copy
*   Node voltages (node_max_v / node_min_v: a, sp, sn, x, g, b, c and out of the
*     three copies, every code): the largest overshoot is node g (the nor's
*     output, the join switch's gate), 2.19 V at ff_1v89_85C_rhigh,
*     2.18 V at ff_1v89_0C, 2.09 V at tt, 1.97 V at ss_1v71_85C (code 0, the
*     55 % copy); node a reaches 2.04 V at ff_1v89_0C, 1.95 V at tt.
*     The kit models its 1.8 V devices up to 1.95 V: g exceeds it at tt and ff
*     (xj's gate-drain coupling from a's rise lifts g, which two series pfets
*     hold only weakly); not fixed. The input pin itself (the ckbuf's output)
*     reaches 1.99 V at ff_1v89_0C, 1.90 V at tt.
*   Bias lines over a period at code 16 (tt): vbn 0.846 .. 0.865 V, vbp
*     0.828 .. 0.839 V.
*   Against the previous dcc (same bench, tt): code 16 +1.80 %, steps 0.41 ..
*     0.61 %, delays 249.5 / 267.6 ps, input 17.4 fF, 360 uA.
* Bench duty (signoff sim signoff/lane.toml duty --corner C --at duty_in_pct=D
* [--at temp=T] --schematic --samples 0; the lane's clock path, the logic's duty
* loop on the model, a check deck at the code found):
*   ff_1v89_0C at 85 C (row duty_hot_fast): 45 % in: code 25, corrected 49.876 %,
*     loop done; 55 % in: code 5, 50.249 %, loop done (before: 45 % in ended at
*     code 31 with 47.03 %, loop not done)
*   ff_1v89_0C: 55 % in: code 3, 49.494 %, loop done
*   ss_1v71_85C: 45 % in: code 30, 49.799 %, loop done (one code to spare)
*   tt_1v80_25C: 50 % in: code 11, 49.886 %, loop done; the same run at 85 C:
*     code 14, 49.801 %; 55 % in: code 3, 49.618 % (at 85 C: code 5, 49.892 %)
*   make duty-cross (ss_1v71_85C at 0 C; ff_1v89_0C at 85 C gave the figures
*     above again): ss at 0 C, 45 % in: code 23, 50.120 %; 55 % in:
*     code 6, 50.119 %, both loops done
*   (not run: ff_1v89_0C 45 %, ss_1v71_85C 55 %, tt 45 % in bench duty)
*   Not measured: mismatch; jitter and supply sensitivity; tt at 0 and 85 C;
*   the lane's clock path deck alone (benches/clockpath.py) apart from bench
*   duty's characterisation.
*
* Bench: benches/blocks/dcc_tb.sp (duty and both edge delays against code at
*   45 / 50 / 55 % input, rise_spread_ps, range, steps, monotonicity, edges,
*   input capacitance, bias, headroom at code 16, node extremes); benches/
*   clockpath.py (the lane's clock path, dcc_rise_spread_ps).

.subckt dcc in out t0 t1 t2 t3 t4 vbn vbp vdd vss
.param lch = 0.15
.param llvt = 0.35
* mirror units of the current sources (as dccbias's)
.param wmn = 1
.param lmn = 0.6
.param wmp = 1
.param lmp = 0.15
* pull-down and pull-up strengths (units)
.param nd = 27
.param np = 80
* pull-down: always-on series device of each unit (gate vdd)
* pull-up: input switch and cascode widths a unit (dccbias's replicas use the same)
.param wcu = 0.2
* keepers
.param wkn = 2
.param wkp = 8
* pull-down core nfet
.param wcn = 4
* trim bank: accumulation pfet unit (w, l), switch width a unit
.param wbu = 2.2
.param lbu = 0.5
.param wsw = 0.84
* join switches a - y (gate d) and y - x (gate b), reset x -> vss (gate in)
.param wj = 16
.param wgp = 5
.param wgn = 5
.param wrs = 6
* restoring stages
.param wn2 = 6
.param wp2 = 8
.param wn = 1
.param wp = 2.4
.param m3 = 4
.param m4 = 5

* pull-down (sets out rising): core nfet, always-on series unit, nfet mirror
xcn a in sn vss sky130_fd_pr__nfet_01v8 w={wcn} l={lch} ad={0.29*wcn} as={0.29*wcn} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xmn sn vbn vss vss sky130_fd_pr__nfet_01v8 w={wmn} l={lmn} m={nd} mult={nd} ad={0.29*wmn} as={0.29*wmn} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xkn sn b vss vss sky130_fd_pr__nfet_01v8 w={wkn} l={lch} ad={0.29*wkn} as={0.29*wkn} pd={2*(wkn+0.29)} ps={2*(wkn+0.29)}

* pull-up (with the bank, sets out falling): pfet mirror (vbp), then the core
* pfet (gate in), which once in is low is the mirror's cascode
xmp sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wmp} l={lmp} m={np} mult={np} ad={0.29*wmp} as={0.29*wmp} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xcp a in sp vdd sky130_fd_pr__pfet_01v8 w={np*wcu} l={lch} ad={0.29*np*wcu} as={0.29*np*wcu} pd={2*(np*wcu+0.29)} ps={2*(np*wcu+0.29)}
* keeper: sp to vdd once a is high (b low)
xkp sp b vdd vdd sky130_fd_pr__pfet_01v8 w={wkp} l={lch} ad={0.29*wkp} as={0.29*wkp} pd={2*(wkp+0.29)} ps={2*(wkp+0.29)}

* node x: joined to a (xj, gate g = nor(a, c)) from out rising (c low) until
* a's rise crosses the nor's threshold; reset to vss while in is high
xj a g x vss sky130_fd_pr__nfet_01v8_lvt w={wj} l={lch} ad={0.29*wj} as={0.29*wj} pd={2*(wj+0.29)} ps={2*(wj+0.29)}
xgpc gq c vdd vdd sky130_fd_pr__pfet_01v8 w={wgp} l={lch} ad={0.29*wgp} as={0.29*wgp} pd={2*(wgp+0.29)} ps={2*(wgp+0.29)}
xgpa g a gq vdd sky130_fd_pr__pfet_01v8 w={wgp} l={lch} ad={0.29*wgp} as={0.29*wgp} pd={2*(wgp+0.29)} ps={2*(wgp+0.29)}
xgna g a vss vss sky130_fd_pr__nfet_01v8 w={wgn} l={lch} ad={0.29*wgn} as={0.29*wgn} pd={2*(wgn+0.29)} ps={2*(wgn+0.29)}
xgnc g c vss vss sky130_fd_pr__nfet_01v8 w={wgn} l={lch} ad={0.29*wgn} as={0.29*wgn} pd={2*(wgn+0.29)} ps={2*(wgn+0.29)}
xrs x in vss vss sky130_fd_pr__nfet_01v8 w={wrs} l={lch} ad={0.29*wrs} as={0.29*wrs} pd={2*(wrs+0.29)} ps={2*(wrs+0.29)}
* trim bank: 2^k unit switches on t_k, each to a unit accumulation capacitor
* (pfet gate on c_k, its n-well, source and drain at vss)
xs0 x t0 c0 vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l={lch} m=1 mult=1 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xs1 x t1 c1 vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l={lch} m=2 mult=2 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xs2 x t2 c2 vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l={lch} m=4 mult=4 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xs3 x t3 c3 vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l={lch} m=8 mult=8 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xs4 x t4 c4 vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l={lch} m=16 mult=16 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xc0 vss c0 vss vss sky130_fd_pr__pfet_01v8 w={wbu} l={lbu} m=1 mult=1 ad={0.29*wbu} as={0.29*wbu} pd={2*(wbu+0.29)} ps={2*(wbu+0.29)}
xc1 vss c1 vss vss sky130_fd_pr__pfet_01v8 w={wbu} l={lbu} m=2 mult=2 ad={0.29*wbu} as={0.29*wbu} pd={2*(wbu+0.29)} ps={2*(wbu+0.29)}
xc2 vss c2 vss vss sky130_fd_pr__pfet_01v8 w={wbu} l={lbu} m=4 mult=4 ad={0.29*wbu} as={0.29*wbu} pd={2*(wbu+0.29)} ps={2*(wbu+0.29)}
xc3 vss c3 vss vss sky130_fd_pr__pfet_01v8 w={wbu} l={lbu} m=8 mult=8 ad={0.29*wbu} as={0.29*wbu} pd={2*(wbu+0.29)} ps={2*(wbu+0.29)}
xc4 vss c4 vss vss sky130_fd_pr__pfet_01v8 w={wbu} l={lbu} m=16 mult=16 ad={0.29*wbu} as={0.29*wbu} pd={2*(wbu+0.29)} ps={2*(wbu+0.29)}

* restoring inverters: a -> b -> c -> out
xn2 b a vss vss sky130_fd_pr__nfet_01v8 w={wn2} l={lch} ad={0.29*wn2} as={0.29*wn2} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
xp2 b a vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wp2} l={llvt} ad={0.29*wp2} as={0.29*wp2} pd={2*(wp2+0.29)} ps={2*(wp2+0.29)}
xn3 c b vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lch} m={m3} mult={m3} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp3 c b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lch} m={m3} mult={m3} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn4 out c vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lch} m={m4} mult={m4} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp4 out c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lch} m={m4} mult={m4} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dcc
