* dcc: duty-cycle corrector for one 1 GHz phase, 5-bit trim, falling edge only
*
* What it does
*   Passes one buffered 1 GHz phase, non-inverting, and moves the FALLING edge of
*   its output by a 5-bit code t4..t0 (code = 16 t4 + 8 t3 + 4 t2 + 2 t1 + t0); the
*   rising edge does not move with the code. A higher code delays the falling
*   edge and lengthens the high time, by 0.27 .. 0.69 % of the period a code
*   (corner, temperature and code dependent, below). The rising edge is the
*   retimers' sampling edge and the edge that starts each 25 % pulse; its delay
*   from in to out is the previous dcc's within 2.5 ps at the five corner /
*   temperature points below, the delay on which the lane's timing plan ("Adsteer
*   lane: architecture, timing plan and block contracts", section "Timing plan")
*   was set.
*   The four dcc of the lane (one a phase) share one bias cell (dccbias), whose
*   current is a copy of the lane's reference current; the duty loop sets each
*   copy's code. Code 16 is the no-correction code ("5-bit trim, code 16 = no
*   correction", blocks.md): on dcc_tb +0.51 % at tt, -0.60 % at ss, -0.68 % at
*   ff (below).
*   The technique, a trimmed rise / fall imbalance in the shared clock path
*   ahead of the 25 % pulse generator, answers the clock-duty sensitivity of the
*   latch-less quarter-rate multiplexing of "Design of a DAC-based Cryo-CMOS
*   51.2 Gb/s PAM4 Wireline Transmitter" (N. Fakkel, TU Delft, 2021), section 3.1.
*   This is the second redesign against the pull-up mirror that ran in triode
*   (the notes "dcc: the pull-up mirror ran in triode, so the step and range
*   moved with corner and temperature" for the first, "dcc, attempt 2: a
*   saturated pull-up with the rising path kept; the bank's join lag still makes
*   the step follow temperature" for this one). It starts from the previous
*   dcc, not from the first redesign: that one changed the pull-down and the
*   first inverter and moved the rising edge by about 50 ps at ss. Here the rising path (pull-down,
*   core nfet, first inverter, restoring chain, the load on a and on b) is the
*   previous dcc's device for device; only the pull-up side and the bank changed.
*
* Topology: current-starved inverter with mirrored pull-down and pull-up
* currents (gates from dccbias: vbn, vbp), a binary bank that loads node a
* only while a rises, then three restoring inverters
*
*                   vdd                      vdd
*                    |                        |
*     xmp: np = 60 pfet mirror units (vbp)   xkp 6 um (gate b): sp to vdd once a is high
*                    |                        |
*                    +---- sp ----------------+
*                    |
*   in ---+------ xcp 6 um (the mirror's cascode while in is low)
*         |          |                      first inverter   (x2)       (x5)
*         |          +---- a --------------|>o---- b ----|>o---- c ---|>o--- out
*         |          |     |                xn2 5 / xp2 4   2 x 1/2.4 |  5 x 1/2.4
*         +------ xcn 2 um |                       |                 +--|>o--- d
*                    |    xtb 4 um lvt (gate b) ---+                    1/2.4
*                    |     y
*                    |    xtg 4 um lvt (gate d)
*                    |     x ---- xrs 2 um (gate in) to vss
*                    |     |
*                    |     +-- bank: leg k = 2^k x [nfet switch 0.42 um (gate t_k) to a
*                    |                 unit: MIM 1.12 x 1.12 um || pfet 1 / 0.33 um]
*                    +---- sn ---- xkn 2 um (gate b): sn to vss once a is low
*     xsn: 19 x 0.42 / 0.15 um, gate vdd
*                    | mn
*     xmn: nd = 19 nfet mirror units (vbn)
*                    |
*                   vss
*
*   in rising: the core nfet pulls a down at the fixed pull-down current (19
*   units); the bank is off a (xtb open while b is low, xtg open while d is
*   low), so out rises when a crosses the first inverter's threshold at a time
*   that no code bit touches. When out has risen, d and b are high: node x,
*   which xrs has reset to vss while in was high, joins a (both near vss then).
*   in falling: the 60 mirror units charge a and the bank's switched-in units
*   through xcp: the ramp to the threshold grows by one unit's charge a code and
*   out falls later. When a crosses the threshold, b falls and xtb cuts the bank
*   off, so a ends its swing on its own capacitance (and xkp ties sp to vdd).
*
* Ports
*   in      in   1.8 V CMOS, 1 GHz phase from a ckbuf (~40 ps edges); 12.3 fF (tt)
*   out     out  1.8 V CMOS, corrected phase, same polarity as in; design load 40 fF
*                (pulsegen inputs, two retimer clocks, a dutydet input (the
*                detector or its dummy), wire)
*   t0..t4  in   1.8 V CMOS, static trim code, t4 the MSB; t_k drives the gates of
*                2^k nfet bank switches (0.42 / 0.15 um each)
*   vbn     in   analog, pull-down mirror gate from dccbias, about 0.96 V at tt
*                (gates of nd = 19 units, 0.42 / 0.6 um)
*   vbp     in   analog, pull-up mirror gate from dccbias, about 0.48 V at tt
*                (gates of np = 60 units, 1 / 0.5 um)
*   vdd     supply 1.8 V;  vss ground
*
* Sizing (tt; L = 0.15 um except the mirrors and the bank's pfet units)
*   Rising edge, kept: pull-down nd = 19 units (0.42 / 0.6 um, about 10.1 uA
*     each) behind 19 always-on 0.42 / 0.15 um devices and the 2 um core nfet;
*     first inverter 5 / 4 um; 2 x (1 / 2.4) to c, 5 x (1 / 2.4) to out, 1 / 2.4
*     to d. Node a carries the same devices' drains and gates as before (xcp
*     6 um, xcn 2 um, the a-side join switch 4 um, the first inverter), and b the
*     same gates (xkp 6, xkn 2, xtb 4 um, the second inverter): the rising delay
*     is set by a's starved fall (C_a about 18 fF: 0.19 mA x a's 20-80 % fall of
*     106 ps / 1.08 V) and b's rise on that slow ramp; it moved +30 ps with both
*     join switches 8 um (4 um more gate on b, 4 um more drain on a) and +6.6 ps
*     with one more d inverter on c (exploration decks), so neither load changed.
*   Pull-up np = 60 units of 1 / 0.5 um on vbp, straight onto sp (the previous
*     dcc's always-on 0.42 / 0.2 um series pfets are gone): about 0.6 mA. Each
*     unit carries 10.4 uA at Vsd 0.8 V, 9.2 uA at 0.3 V, 7.4 uA at 0.2 V (DC
*     sweep, tt, vbp 0.482 V); while a crosses vdd/2 sp sits at 1.55 V at tt
*     (0.25 V across the mirror, near the edge of saturation), 1.50 V at ss
*     (0.21 V of 1.71 V), 1.55 .. 1.58 V at ff (0.31 .. 0.34 V). The previous
*     dcc had 0.09 V across it (triode). The core pfet xcp carries the current at
*     Vsd about 0.9 V; 6 um kept for node a's load.
*   Step = C_u V_cut / I_p: one unit's charge to the cut voltage over the
*     pull-up current. Unit C_u = MIM 1.12 x 1.12 um (2 fF/um^2 x (1.12 + 0.15
*     um)^2 = 3.2 fF nominal; the kit's capacitor corners move it +28 / -24 %)
*     in parallel with a pfet gate capacitor 1 / 0.33 um (gate on the unit node,
*     n-well, source and drain at vss): the MIM part grows at ss (capacitors
*     high) where the pfet part and the cut voltage (vdd 1.71 V) shrink. With
*     MOS units alone (1 / 0.55 um pfet, 40 pull-up units, the previous join)
*     the step was 0.82 of tt at ss_1v71_85C, 1.06 at ff_1v89_0C; with this mix
*     1.04 / 0.78 (exploration decks, 9 codes).
*     I_p = 0.6 mA and 4.5 ps a code give C_u V_cut = 2.7 fC (0.45 % at tt).
*   Join: xtb (gate b) on the a side, xtg (gate d) on the bank side, both lvt
*     4 um. lvt for a lower on-resistance at a's level (0.5 .. 0.8 V when the
*     bank is cut): the bank lags a through the pair, and the lag sets how much
*     of each unit's charge is taken before the cut (below). xtb on the a side:
*     with xtg there (the previous order) d rose to 2.03 V at ff_1v89_0C, code
*     31, as a's last swing after the cut reached d through xtg's channel
*     (exploration deck); here the largest node is a.
*   xrs 2 um (was 6): it resets about 31 x 5 fF; its gate is on in (input
*     12.3 fF, was 17.4 fF).
*   Keepers: xkp 6 um ties sp to vdd once a is high, xkn 2 um ties sn to vss
*     once a is low, so each ramp starts from the same rail state.
*   Mismatch: every multi-finger device carries mult = m
*     (notes/clk-dcc-mismatch-mult.md).
*   Devices: 23 MOSFET cards (2 core, 3 mirror and series, 2 keepers, 2 join,
*     1 reset, 5 bank switches, 8 restoring), 5 MIM and 5 pfet capacitor cards
*     (31 units each).
*
* Measured (benches/blocks/dcc_tb.sp, schematic, 1 GHz, input through a ckbuf,
* 40 fF load, three dcc (45 / 50 / 55 % in) on one dccbias fed from the lane's
* bias block at 100 uA; codes 0 .. 31, one transient a code; the two cross
* points are the corner's devices, supply and resistors / capacitors at the other
* temperature, run through a local wrapper of benches/run_block.py whose header is
* benches/corners.py header_of()); previous dcc in brackets, same bench:
*   point          rise c16 ps   rise spread  step a code     code 16   45 % in   55 % in   largest node    supply
*   tt_1v80_25C    250.5 (249.5) 1.07 (1.91)  0.42 .. 0.47    +0.51 %   26 50.17  4 49.80   1.956 V a       329 uA
*                                             (0.41 .. 0.61)  (+1.80)   (21)      (4)       (1.951 a)       (360)
*   ss_1v71_85C    312.4 (311.1) 2.10 (2.93)  0.40 .. 0.49    -0.60 %   30 49.85  8 49.93   1.858 V a       314 uA
*                                             (0.37 .. 0.57)  (-0.16)   (27)      (8)       (1.851 d)       (334)
*   ff_1v89_0C     205.1 (204.8) 0.49 (0.78)  0.32 .. 0.37    -0.68 %   30 50.09  4 50.16   2.046 V a       339 uA
*                                             (0.32 .. 0.43)  (-0.06)   (27)      (3)       (2.039 a)       (370)
*   ss 1.71 V 0 C  319.0 (316.5) 5.22 (46.5)  0.61 .. 0.69    +2.44 %   20 50.20  5 49.88   1.872 V a       316 uA
*                                             (0.61 .. 1.20)  (+6.60)   (15)      (5)       (1.871 d)       (355)
*   ff 1.89 V 85 C 206.8 (206.6) 0.53 (0.58)  0.27 .. 0.29    -0.98 %   31 48.79  2 49.99   2.036 V a       349 uA
*                                             (0.23 .. 0.29)  (-1.37)   (31 47.18)(3)       (2.035 a)       (368)
*   (rise c16: input pin to output at vdd/2, 50 % copy, code 16; rise spread:
*   max - min of the rising delay over the 32 codes, worst of the three copies;
*   45 / 55 % in: the code nearest 50 % and its duty; largest node: vnode_max_v
*   over every node of the three dcc and their pins, all codes; supply a dcc at
*   code 16, bias apart.) Lowest node: -0.08 V (x, a or the input pin).
*   Ranges around code 16 (50 % in, code 0 / 31): tt -7.34 / +6.62 %, ss -7.64 /
*   +6.65 %, ff -5.67 / +5.39 %, ss 0 C -10.80 / +9.75 %, ff 85 C -4.52 / +4.40 %.
*   Edges (code 16): out 40.5 / 33.1 ps at tt, 48.5 / 43.3 ps at ss, 35.9 / 27.6
*   ps at ff; bias lines over a period at tt: vbn 0.963 .. 0.971 V, vbp 0.461 ..
*   0.489 V.
*   Largest node: node a overshoots vdd by 0.15 V at ff (2.046 V) when in rises:
*   in's edge reaches a through xcp's and xcn's gate capacitance while xcp turns
*   off. Not fixed (the previous dcc: 2.039 V, the same cause); above the 1.95 V
*   up to which the kit models its 1.8 V devices by 0.10 V.
*   The step falls with temperature: at 85 C it is about 0.8 (ff) and 0.7 (ss)
*   of its 0 C value. The bank takes its charge through the two series join
*   switches, whose on-resistance grows with temperature; with both 16 um
*   (exploration deck; the rising edge then +75 ps) the ff 85 C step was 0.48 ..
*   0.51 %, flat over the codes. Not fixed: a wider join loads a or b.
* Measured in the lane's clock path (bench duty's deck, benches/clockpath.py,
* outside signoff: characterise, search, check; ckbuf, four dcc on dccbias,
* pulsegen, dutydet, schematic; the cross points through a local wrapper that
* gives clockpath.py the header_of() header above):
*   ff devices 1.89 V 85 C (row duty_hot_fast): 45 % in: code 31, corrected
*     48.956 / 48.953 / 48.934 / 48.928 % (k0 / k90 / k180 / k270; the top code,
*     none to spare); 55 % in: code 2, 50.068 / 50.069 / 50.045 / 50.044 %
*     (the previous dcc, the pending list's figure: 45 % ended at code 31 at
*     47.03 %)
*   ss devices 1.71 V 0 C: 45 % in: code 20, 50.213 / 50.216 / 50.201 /
*     50.203 %; 55 % in: code 5, 49.950 / 49.951 / 49.941 / 49.940 %
*   tt_1v80_25C: 45 % in: code 26, 50.252 / 50.251 / 50.233 / 50.227 %;
*     the characterisation's rising-edge spread over codes 0, 8, 16, 24, 31
*     (dcc_rise_spread_ps) 0.76 ps (ff 85 C 0.47 / 0.54 ps, ss 0 C 1.92 / 6.04 ps
*     at 45 / 55 %)
*   Mismatch (the kit's mismatch on, tt; a seed's draws are not the previous
*   dcc's, which has other devices in another order):
*     dcc_tb at code 16 (a local copy of the bench over that code only, through
*     benches/run_block.py --seed N), seeds 1 .. 15: rising delay over the 45
*     copies (three a seed) 244.1 .. 256.5 ps, standard deviation 3.19 ps (the
*     previous dcc 242.3 .. 256.6 ps, 3.21 ps); falling delay of the 50 % copy
*     250.9 .. 259.0 ps, 2.81 ps (the previous dcc 262.4 .. 270.1 ps, 2.46 ps).
*     Seeds 1 .. 5 alone: rising 4.11 against 3.48 ps, falling 2.88 against
*     2.29 ps.
*     bench duty's deck (benches/clockpath.py --seed N), 45 % in, seeds 1 .. 5:
*     codes 25 / 25 / 24 / 25 / 25, corrected (k0 / k90 / k180 / k270)
*     50.276 / 49.577 / 49.618 / 48.867 %, 49.964 / 49.547 / 49.794 / 49.077 %,
*     50.117 / 49.266 / 49.864 / 49.189 %, 49.723 / 50.126 / 49.812 / 50.165 %,
*     50.460 / 49.375 / 50.201 / 49.265 %: 48.867 .. 50.460 %, the four phases
*     0.44 .. 1.41 % apart (the previous dcc, same runs: codes 21 / 23 / 22 /
*     22 / 22, 48.623 .. 51.085 %, 0.44 .. 1.61 % apart)
*   Not run: bench lane (the whole transistor lane) and signoff with this dcc;
*   the other corners' duty runs; jitter and supply sensitivity.
*
* Bench: benches/blocks/dcc_tb.sp (duty and both edge delays against code at
*   45 / 50 / 55 % input, rise_spread_ps, range, steps, monotonicity, edges,
*   input capacitance, bias and headroom at code 16, every node's extremes);
*   benches/clockpath.py (the lane's clock path, dcc_rise_spread_ps).

.subckt dcc in out t0 t1 t2 t3 t4 vbn vbp vdd vss
.param lch = 0.15
* mirror units (as dccbias's diodes)
.param wmn = 0.42
.param lmn = 0.6
.param wmp = 1
.param lmp = 0.5
* fixed pull-down and pull-up strengths (units)
.param nd = 19
.param np = 60
* always-on series device of each pull-down unit (gate vdd)
.param wsn = 0.42
* keepers (gate b)
.param wkn = 2
.param wkp = 6
* core inverter
.param wcn = 2
.param wcp = 6
* bank unit: pfet capacitor w x l, MIM side (um); switch width a unit
.param wbu = 1
.param wmu = 1.12
.param lbu = 0.33
.param wsw = 0.42
* join switches (lvt) and the bank reset
.param wtg = 4
.param wtb = 4
.param wrs = 2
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
* fixed pull-down (sets out rising): nd nfet mirror units behind always-on series devices
xmn mn vbn vss vss sky130_fd_pr__nfet_01v8 w={wmn} l={lmn} m={nd} mult={nd} ad={0.29*wmn} as={0.29*wmn} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xsn sn vdd mn vss sky130_fd_pr__nfet_01v8 w={wsn} l={lch} m={nd} mult={nd} ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
* pull-up (with the bank, sets out falling): np pfet mirror units straight onto sp, in
* saturation while a ramps; the core pfet xcp (gate in) is their cascode
xmp sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wmp} l={lmp} m={np} mult={np} ad={0.29*wmp} as={0.29*wmp} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
* keepers on b: sp to vdd once a is high, sn to vss once a is low
xkp sp b vdd vdd sky130_fd_pr__pfet_01v8 w={wkp} l={lch} ad={0.29*wkp} as={0.29*wkp} pd={2*(wkp+0.29)} ps={2*(wkp+0.29)}
xkn sn b vss vss sky130_fd_pr__nfet_01v8 w={wkn} l={lch} ad={0.29*wkn} as={0.29*wkn} pd={2*(wkn+0.29)} ps={2*(wkn+0.29)}
* join of the bank node x to a: xtb (gate b, on the a side) cuts at a's threshold
* crossing, xtg (gate d, on the bank side) joins after out has risen; x reset to vss
* while in is high
xtg y d x vss sky130_fd_pr__nfet_01v8_lvt w={wtg} l={lch} ad={0.29*wtg} as={0.29*wtg} pd={2*(wtg+0.29)} ps={2*(wtg+0.29)}
xtb a b y vss sky130_fd_pr__nfet_01v8_lvt w={wtb} l={lch} ad={0.29*wtb} as={0.29*wtb} pd={2*(wtb+0.29)} ps={2*(wtb+0.29)}
xrs x in vss vss sky130_fd_pr__nfet_01v8 w={wrs} l={lch} ad={0.29*wrs} as={0.29*wrs} pd={2*(wrs+0.29)} ps={2*(wrs+0.29)}
* trim bank: 2^k unit switches on t_k, each to a unit of a MIM and a pfet capacitor in parallel
xs0 x t0 c0 vss sky130_fd_pr__nfet_01v8 w={wsw} l={lch} m=1 mult=1 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xs1 x t1 c1 vss sky130_fd_pr__nfet_01v8 w={wsw} l={lch} m=2 mult=2 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xs2 x t2 c2 vss sky130_fd_pr__nfet_01v8 w={wsw} l={lch} m=4 mult=4 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xs3 x t3 c3 vss sky130_fd_pr__nfet_01v8 w={wsw} l={lch} m=8 mult=8 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xs4 x t4 c4 vss sky130_fd_pr__nfet_01v8 w={wsw} l={lch} m=16 mult=16 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
xm0 c0 vss sky130_fd_pr__cap_mim_m3_1 w={wmu} l={wmu} m=1 mult=1
xc0 vss c0 vss vss sky130_fd_pr__pfet_01v8 w={wbu} l={lbu} m=1 mult=1 ad={0.29*wbu} as={0.29*wbu} pd={2*(wbu+0.29)} ps={2*(wbu+0.29)}
xm1 c1 vss sky130_fd_pr__cap_mim_m3_1 w={wmu} l={wmu} m=2 mult=2
xc1 vss c1 vss vss sky130_fd_pr__pfet_01v8 w={wbu} l={lbu} m=2 mult=2 ad={0.29*wbu} as={0.29*wbu} pd={2*(wbu+0.29)} ps={2*(wbu+0.29)}
xm2 c2 vss sky130_fd_pr__cap_mim_m3_1 w={wmu} l={wmu} m=4 mult=4
xc2 vss c2 vss vss sky130_fd_pr__pfet_01v8 w={wbu} l={lbu} m=4 mult=4 ad={0.29*wbu} as={0.29*wbu} pd={2*(wbu+0.29)} ps={2*(wbu+0.29)}
xm3 c3 vss sky130_fd_pr__cap_mim_m3_1 w={wmu} l={wmu} m=8 mult=8
xc3 vss c3 vss vss sky130_fd_pr__pfet_01v8 w={wbu} l={lbu} m=8 mult=8 ad={0.29*wbu} as={0.29*wbu} pd={2*(wbu+0.29)} ps={2*(wbu+0.29)}
xm4 c4 vss sky130_fd_pr__cap_mim_m3_1 w={wmu} l={wmu} m=16 mult=16
xc4 vss c4 vss vss sky130_fd_pr__pfet_01v8 w={wbu} l={lbu} m=16 mult=16 ad={0.29*wbu} as={0.29*wbu} pd={2*(wbu+0.29)} ps={2*(wbu+0.29)}
* restoring inverters: a -> b -> c -> out (and c -> d, the join switch's gate)
xn2 b a vss vss sky130_fd_pr__nfet_01v8 w={wn2} l={lch} ad={0.29*wn2} as={0.29*wn2} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
xp2 b a vdd vdd sky130_fd_pr__pfet_01v8 w={wp2} l={lch} ad={0.29*wp2} as={0.29*wp2} pd={2*(wp2+0.29)} ps={2*(wp2+0.29)}
xn3 c b vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lch} m={m3} mult={m3} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp3 c b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lch} m={m3} mult={m3} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn5 d c vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lch} m={m5} mult={m5} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp5 d c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lch} m={m5} mult={m5} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn4 out c vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lch} m={m4} mult={m4} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp4 out c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lch} m={m4} mult={m4} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dcc
