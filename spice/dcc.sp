* dcc: duty-cycle corrector for one 1 GHz phase, 5-bit trim, falling edge only
*
* What it does
*   Passes one buffered 1 GHz phase, non-inverting, and moves the FALLING edge of
*   its output by a 5-bit code t4..t0 (code = 16 t4 + 8 t3 + 4 t2 + 2 t1 + t0); the
*   rising edge does not move with the code. A higher code delays the falling
*   edge and lengthens the high time, by about 0.32 .. 0.61 % of the period a
*   code (corner and code dependent, below). The rising edge is the retimers'
*   sampling edge and the edge that starts each 25 % pulse, so their timing does
*   not depend on the code (notes/clk-dcc-falling-edge-only.md: the previous dcc
*   moved both edges, its rising edge about 4.3 ps a code at ss_1v71_85C).
*   The four dcc of the lane (one a phase) share the code, which the duty loop
*   sets from dutydet's up, and one bias cell (dccbias), whose current is a copy
*   of the lane's reference current. Code 16 is the no-correction code ("5-bit
*   trim, code 16 = no correction", blocks.md), set between the corners: on
*   dcc_tb +1.80 % at tt, -0.16 % at ss, -0.06 % at ff (below), since the tt
*   centre sits 2 % above ss and ff and the range at ff is the narrowest.
*   The technique, a trimmed rise / fall imbalance in the shared clock path
*   ahead of the 25 % pulse generator, answers the clock-duty sensitivity of the
*   latch-less quarter-rate multiplexing of "Design of a DAC-based Cryo-CMOS
*   51.2 Gb/s PAM4 Wireline Transmitter" (N. Fakkel, TU Delft, 2021), section 3.1.
*
* Topology: current-starved inverter with fixed mirrored pull-down and pull-up
* currents (gates from dccbias: vbn, vbp), a binary MIM bank that loads node a
* only while a rises, then three restoring inverters
*
*                   vdd                      vdd
*                    |                        |
*     xmp: np = 150 pfet mirror units (vbp)  xkp 6 um (gate b): sp to vdd once a is high
*                    | mp                     |
*     xsp: 150 x 0.42 / 0.2 um, gate vss      |
*                    +---- sp ----------------+
*                    |
*   in ---+------ xcp 6 um                 first inverter   (x2)       (x5)
*         |          |                      xn2 5 / xp2 4
*         |          +---- a --------------|>o---- b ----|>o---- c ---|>o--- out
*         |          |     |                       |       2 x 1/2.4 |  5 x 1/2.4
*         +------ xcn 2 um |                       |                 +--|>o--- d
*                    |    xtg 4 um (gate d)        |                    1/2.4
*                    |     y                       |
*                    |    xtb 4 um (gate b) -------+
*                    |     x ---- xrs 6 um (gate in) to vss
*                    |     |
*                    |     +-- bank: leg k = 2^k x [nfet switch 0.42 um (gate t_k)
*                    |                              in series with a MIM 2.6 x 2.6 um]
*                    +---- sn ---- xkn 2 um (gate b): sn to vss once a is low
*     xsn: 19 x 0.42 / 0.15 um, gate vdd
*                    | mn
*     xmn: nd = 19 nfet mirror units (vbn)
*                    |
*                   vss
*
*   in rising: the core nfet pulls a down at the fixed pull-down current (19
*   units); the bank is off a (xtg open: d is low while out is low), so out rises
*   when a crosses the first inverter's threshold at a time that no code bit
*   touches. When out has risen, d is high and b is high: node x, which xrs has
*   reset to vss while in was high, joins a (both near vss then).
*   in falling: a rises at the fixed pull-up current (150 units) and charges the
*   bank's switched-in capacitors with it (code x one unit): the ramp to the
*   threshold grows by one unit's charge a code, linearly, and out falls later.
*   When a crosses the threshold, b falls and xtb cuts the bank off, so a ends its
*   swing on its own capacitance (and xkp ties sp to vdd): a is back at vdd
*   before in rises again, whatever the code.
*
* Ports
*   in      in   1.8 V CMOS, 1 GHz phase from a ckbuf (~40 ps edges); 17.4 fF (tt)
*   out     out  1.8 V CMOS, corrected phase, same polarity as in; design load 40 fF
*                (pulsegen inputs, two retimer clocks, a dutydet input (the
*                detector or its dummy), wire)
*   t0..t4  in   1.8 V CMOS, static trim code, t4 the MSB; t_k drives the gates of
*                2^k nfet bank switches (0.42 / 0.15 um each)
*   vbn     in   analog, pull-down mirror gate from dccbias, about 0.96 V at tt
*                (gates of nd = 19 units, 0.42 / 0.6 um)
*   vbp     in   analog, pull-up mirror gate from dccbias, about 0.48 V at tt
*                (gates of np = 150 units, 1 / 0.5 um)
*   vdd     supply 1.8 V;  vss ground
*
* Sizing (tt; L = 0.15 um except the mirrors and xsp)
*   Why a capacitor bank, not trimmed currents: the time to the threshold goes as
*     charge / current. Trimming only the pull-up current (the previous legs with
*     fixed pull-down legs) makes the step go as 1 / units^2, so over 31 codes the
*     top steps are several times the bottom ones, and a 45 % and a 55 % input
*     with codes to spare need a ramp longer than half the period. A capacitor
*     switched in at a fixed current adds a fixed charge a code: equal steps.
*   Mirror units: as dccbias's diodes (nfet 0.42 / 0.6 um on vbn, pfet 1 / 0.5 um
*     on vbp), a unit carries about 10.1 / 10.7 uA saturated (dccbias header).
*   Pull-down nd = 19 units (about 0.19 mA) with the core nfet 2 um: sets the
*     rising edge; its ramp, with the first inverter's threshold and np, sets
*     where code 16 sits. With nd = 17 (the first version) code 16 was +0.63 /
*     -1.33 / -1.15 % at tt / ss / ff on dcc_tb, and in the duty bench at ss a
*     45 % input settled at code 30, one code from the end; 19 moves every
*     corner up by 1.1 .. 1.2 % (45 % at ss and ff now best at code 27 on
*     dcc_tb) and steepens a's fall, which lowers the rising-edge spread. The
*     core nfet is 2 um for the mirror's headroom (sn 0.42 V when a crosses
*     vdd/2 at tt); with 0.8 um, in the first
*     draft of this topology, code 16 sat about 4 % lower at ss than at tt in
*     the exploration decks, 1.9 % with 2 um (and 2 um series devices); on
*     dcc_tb it is now 2.0 % lower (+1.80 / -0.16 %).
*   Pull-up np = 150 units (1.6 mA if they were saturated; they are not, see
*     Headroom below): the ramp of a with no bank is short,
*     so the bank's charge sets most of the falling delay: 178.4 / 267.5 /
*     356.3 ps at codes 0 / 16 / 31 (dcc_tb, tt).
*   Bank unit MIM 2.6 x 2.6 um (about 14 fF) behind a 0.42 um switch: one code
*     is one unit's charge at the threshold, 0.41 .. 0.61 % a code at tt.
*     The bank's ratio to the pull-up current (not either alone) sets the step.
*     The step is smallest at ff, where the range is tightest: 2.6 um gives
*     0.32 .. 0.44 % there (dcc_tb); 2.2 um units gave 0.38 % at ff in an
*     exploration deck (one transient, one dcc a code on its own dccbias,
*     nd = 34, first inverter 4 / 9.6 um; the deck is not kept in the tree).
*   xrs 6 um (gate in): resets the bank (31 units, about 0.42 pF) to vss
*     while in is high. At 2 um the reset was slow (x still at 0.19 V 250 ps
*     after in rose, code 31, ss, in the first draft), and with 1.9 um units,
*     np = 130 the top steps fell to 0.25 % at ss (exploration deck as above);
*     with 6 um the steps stayed 0.51 .. 0.56 % from code 0 to 31 at ss
*     (exploration deck, 1.5 um units, np = 84).
*   xtb (gate b) in series with xtg (gate d), 4 um each: xtg joins the bank at out
*     rising (after the rising edge is made) and xtb cuts it at the threshold
*     crossing of a's rise. With xtg alone (gate d, three stages after the
*     crossing) the bank kept loading a during its last swing, and at the top
*     codes a was still 80 mV below vdd when in rose: the rising edge moved 9.6 ps
*     over the codes at ss (exploration deck, ideal bias lines, 50 % in, the
*     first draft: 1.5 um units, np = 84, xrs 2 um).
*   Keepers: xkp 6 um ties sp (and through xsp the mirror drains mp) to vdd once
*     a is high, xkn 2 um ties sn to vss once a is low, so each ramp starts from
*     the same rail state.
*   First inverter 5 / 4 um: a lower threshold than an equal-strength inverter,
*     which lowers the code 16 duty (a falls further, rises less far) to centre
*     code 16 at tt; the area is 20 um^2 of gate (the previous dcc's 4 / 9.6 um
*     was chosen for threshold matching, notes/clk-dcc-centre-matching.md; this
*     one has not been run with mismatch). Then 2 x (1 / 2.4) to c, 5 x (1 / 2.4)
*     to out, 1 / 2.4 to d (the join switch's gate).
*   Mismatch: every multi-finger device carries mult = m
*     (notes/clk-dcc-mismatch-mult.md). Not run with mismatch yet.
*   Devices: 24 MOSFET cards (2 core, 4 mirror and series, 2 keepers, 2 join,
*     1 reset, 5 bank switches, 8 restoring), 5 MIM capacitor cards (31 units).
*
* Measured (benches/blocks/dcc_tb.sp, schematic, 1 GHz, input through a ckbuf,
* 40 fF load, three dcc (45 / 50 / 55 % in) on one dccbias fed from the lane's
* bias block at 100 uA; codes 0 .. 31, one transient a code):
*   rising edge over codes 0 .. 31 (input pin to output at vdd/2):
*     50 % copy 1.22 ps (249.90 .. 248.68 ps) at tt, 1.62 ps (311.62 .. 310.00 ps)
*     at ss, 0.61 ps (205.07 .. 204.46 ps) at ff; worst of the three copies
*     (rise_spread_ps; the 55 % one at the top codes, where its shorter low half
*     leaves node a less time to return to vdd) 1.91 / 2.93 / 0.78 ps.
*   tt_1v80_25C: code 16 error +1.80 % (50 % in: 50.00 % at the pins);
*     codes 0 .. 31: 42.85 .. 60.78 % (-8.95 / +8.98 % around code 16); steps
*     0.41 .. 0.61 % a code; monotonic; 45 % in (45.00 % at the pins): best code
*     21, 49.78 %; 55 % in: best code 4, 49.75 %; delay 249.5 ps rising, 267.6 ps
*     falling (code 16; falling 178.4 / 356.5 ps at codes 0 / 31); output edges
*     40.2 / 33.2 ps; input 17.4 fF; supply 360 uA per dcc at 1 GHz (code 16,
*     bias apart)
*   ss_1v71_85C: code 16 error -0.16 %; codes 0 .. 31 40.99 .. 57.67 %
*     (-8.40 / +8.28 %); steps 0.37 .. 0.57 %; monotonic; 45 % (44.55 % at the
*     pins) -> 27, 49.98 %; 55 % (54.55 %) -> 8, 49.90 %; delay 311.1 / 309.5 ps;
*     edges 48.3 / 43.4 ps; 333 uA
*   ff_1v89_0C: code 16 error -0.06 %; codes 0 .. 31 43.75 .. 56.74 %
*     (-6.49 / +6.50 %); steps 0.32 .. 0.43 %; monotonic; 45 % (45.29 % at the
*     pins) -> 27, 50.02 %; 55 % (55.29 %) -> 3, 49.81 %; delay 204.8 / 204.3 ps;
*     edges 35.6 / 27.6 ps; 370 uA
*   Headroom (tt, a at vdd/2): sn 0.42 V, mn 0.36 V; sp 1.66 V, mp 1.71 V: the
*     pull-up mirror runs in triode (0.09 V across it; 0.07 V at ss), so the
*     pull-up is set by the mirror's on-resistance more than by Iref, and the
*     bank's charging through its switches is partly resistance-limited: wider
*     switches (8 um join, 0.84 um bank) doubled the step at ff and made ss
*     run away (exploration decks). A corner-robust step wants a pull-up mirror
*     in saturation; not done.
*   Bias lines over a period at code 16 (tt): vbn 0.964 .. 0.971 V, vbp
*     0.465 .. 0.485 V.
*   Against the previous dcc (same bench): delays 258.7 / 264.5 ps, edges
*     38.4 / 31.5 ps, input 8.6 fF, 325 uA at tt.
* Measured in the lane's clock path (benches/clockpath.py deck: ckbuf, four dcc
* on dccbias, pulsegen, dutydet, schematic; 50 % in, codes 0 / 16 / 31; rising
* edge of k0..k270 modulo the period, worst phase):
*   tt_1v80_25C: code 16 51.58 .. 51.61 %; 0 / 31: 42.73 .. 42.76 / 60.57 ..
*     60.60 %; rising edge 1.40 ps over the three codes
*   ss_1v71_85C: code 16 49.22 .. 49.29 %; 0 / 31: 40.95 .. 41.02 / 57.41 ..
*     57.47 %; rising edge 1.76 ps
*   ff_1v89_0C: code 16 50.00 .. 50.01 %; 0 / 31: 43.62 / 56.48 .. 56.49 %;
*     rising edge 0.67 ps
*   The previous dcc, ss, 50 % in: k0 rising at 597.3 / 561.0 / 528.1 ps at
*     codes 8 / 16 / 24.
* Duty bench (signoff sim signoff/lane.toml duty --corner ss_1v71_85C --at
* duty_in_pct=N --schematic --samples 0; dcc_rise_spread_ps read from the
* characterisation's runs at codes 0, 8, 16, 24, 31):
*   55 % in: code 8, corrected 49.91 / 49.91 / 49.84 / 49.84 % (k0 .. k270);
*     rising edge 3.08 ps over the codes (0.9 ps over 0 .. 16; k0 538.8 ps at
*     code 8, 538.2 ps at code 16)
*   45 % in: code 27, 49.75 / 49.75 / 49.68 / 49.68 %; rising edge 1.15 ps
*   50 % in: code 17, 49.85 / 49.85 / 49.78 / 49.78 %; rising edge 1.76 ps
*     (k0 539.1 / 538.8 / 538.2 ps at codes 8 / 16 / 24)
* Duty bench at ff_1v89_0C, same options:
*   45 % in: code 28, 50.17 % (all four phases); rising edge 0.54 ps
*   55 % in: code 4, 50.10 / 50.08 / 50.08 / 50.08 %; rising edge 0.88 ps
* Duty bench at tt_1v80_25C, same options:
*   55 % in: code 5, 50.23 / 50.23 / 50.20 / 50.20 %; rising edge 2.16 ps
*   (not run: tt and ff at the other duties, any mismatch sample)
*   Not measured: mismatch; jitter and supply sensitivity.
*
* Bench: benches/blocks/dcc_tb.sp (duty and both edge delays against code at
*   45 / 50 / 55 % input, rise_spread_ps, range, steps, monotonicity, edges,
*   input capacitance, bias and headroom at code 16); benches/clockpath.py (the
*   lane's clock path, dcc_rise_spread_ps).

.subckt dcc in out t0 t1 t2 t3 t4 vbn vbp vdd vss
.param lch = 0.15
* mirror units of the fixed current sources
.param wmn = 0.42
.param lmn = 0.6
.param wmp = 1
.param lmp = 0.5
* fixed pull-down and pull-up strengths (units)
.param nd = 19
.param np = 150
* always-on series device of each mirror unit (gate at the rail)
.param wsn = 0.42
.param wsp = 0.42
.param lsp = 0.2
* keepers (gate b): sp to vdd once a is high, sn to vss once a is low
.param wkn = 2
.param wkp = 6
* core inverter
.param wcn = 2
.param wcp = 6
* trim bank on node x: unit MIM side (um), switch width a unit
.param wcu = 2.6
.param wsw = 0.42
* join switches a - y (gate d) and y - x (gate b), reset x -> vss (gate in)
.param wtg = 4
.param wrs = 6
* restoring stages
.param wn2 = 5
.param wp2 = 4
.param wn = 1
.param wp = 2.4
.param m3 = 2
.param m4 = 5
.param m5 = 1

* core inverter between the starved rails sn, sp and node a
xcn a in sn vss sky130_fd_pr__nfet_01v8 w={wcn} l={lch} ad={0.29*wcn} as={0.29*wcn} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xcp a in sp vdd sky130_fd_pr__pfet_01v8 w={wcp} l={lch} ad={0.29*wcp} as={0.29*wcp} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}
* fixed pull-down (sets out rising) and pull-up (with the bank, sets out falling)
xmn mn vbn vss vss sky130_fd_pr__nfet_01v8 w={wmn} l={lmn} m={nd} mult={nd} ad={0.29*wmn} as={0.29*wmn} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xsn sn vdd mn vss sky130_fd_pr__nfet_01v8 w={wsn} l={lch} m={nd} mult={nd} ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xmp mp vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wmp} l={lmp} m={np} mult={np} ad={0.29*wmp} as={0.29*wmp} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xsp sp vss mp vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lsp} m={np} mult={np} ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}

* keepers on b: sp to vdd once a is high, sn to vss once a is low
xkp sp b vdd vdd sky130_fd_pr__pfet_01v8 w={wkp} l={lch} ad={0.29*wkp} as={0.29*wkp} pd={2*(wkp+0.29)} ps={2*(wkp+0.29)}
xkn sn b vss vss sky130_fd_pr__nfet_01v8 w={wkn} l={lch} ad={0.29*wkn} as={0.29*wkn} pd={2*(wkn+0.29)} ps={2*(wkn+0.29)}

* node x: joined to a from out rising (d) until a's rise crosses the first
* inverter's threshold (b); reset to vss while in is high
xtg a d y vss sky130_fd_pr__nfet_01v8 w={wtg} l={lch} ad={0.29*wtg} as={0.29*wtg} pd={2*(wtg+0.29)} ps={2*(wtg+0.29)}
xtb y b x vss sky130_fd_pr__nfet_01v8 w={wtg} l={lch} ad={0.29*wtg} as={0.29*wtg} pd={2*(wtg+0.29)} ps={2*(wtg+0.29)}
xrs x in vss vss sky130_fd_pr__nfet_01v8 w={wrs} l={lch} ad={0.29*wrs} as={0.29*wrs} pd={2*(wrs+0.29)} ps={2*(wrs+0.29)}
* trim bank: 2^k unit capacitors behind 2^k unit switches on t_k
xs0 x t0 c0 vss sky130_fd_pr__nfet_01v8 w={wsw} l={lch} m=1 mult=1 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xs1 x t1 c1 vss sky130_fd_pr__nfet_01v8 w={wsw} l={lch} m=2 mult=2 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xs2 x t2 c2 vss sky130_fd_pr__nfet_01v8 w={wsw} l={lch} m=4 mult=4 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xs3 x t3 c3 vss sky130_fd_pr__nfet_01v8 w={wsw} l={lch} m=8 mult=8 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xs4 x t4 c4 vss sky130_fd_pr__nfet_01v8 w={wsw} l={lch} m=16 mult=16 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xc0 c0 vss sky130_fd_pr__cap_mim_m3_1 w={wcu} l={wcu} m=1 mult=1
xc1 c1 vss sky130_fd_pr__cap_mim_m3_1 w={wcu} l={wcu} m=2 mult=2
xc2 c2 vss sky130_fd_pr__cap_mim_m3_1 w={wcu} l={wcu} m=4 mult=4
xc3 c3 vss sky130_fd_pr__cap_mim_m3_1 w={wcu} l={wcu} m=8 mult=8
xc4 c4 vss sky130_fd_pr__cap_mim_m3_1 w={wcu} l={wcu} m=16 mult=16

* restoring inverters: a -> b -> c -> out
xn2 b a vss vss sky130_fd_pr__nfet_01v8 w={wn2} l={lch} ad={0.29*wn2} as={0.29*wn2} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
xp2 b a vdd vdd sky130_fd_pr__pfet_01v8 w={wp2} l={lch} ad={0.29*wp2} as={0.29*wp2} pd={2*(wp2+0.29)} ps={2*(wp2+0.29)}
xn3 c b vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lch} m={m3} mult={m3} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp3 c b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lch} m={m3} mult={m3} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn5 d c vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lch} m={m5} mult={m5} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp5 d c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lch} m={m5} mult={m5} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn4 out c vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lch} m={m4} mult={m4} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp4 out c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lch} m={m4} mult={m4} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dcc
