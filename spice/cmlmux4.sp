* cmlmux4: direct 4:1 CML multiplexer on 25 % pulses
*
* What it does: merges four 1 Gb/s CMOS streams into one 4 Gb/s CML signal that
* drives the switch pairs of the DAC cells. During pulse pk, pair k steers the
* mux current into outn when dk is high (outp - outn > 0) or into outp when dkb is
* high. The same cell serves the main MSB mux (load: two icell inputs), the main
* LSB mux (one icell) and the two post muxes (the post cell's sub-cells).
* Technique: reference, section 6.4 (direct 4:1 multiplexer, eqs. 6.1 and 6.2).
*
* Topology: four LVT differential pairs with drains on the shared outputs, each
* pair's source on an LVT tail switch gated by its pulse, all four switches on one
* NMOS current source; kit high-sheet poly loads to vdd.
*
*   vdd --R-- outp        vdd --R-- outn
*              |                     |
*        dkb -|xdkb            xdk|- dk     (k = 0..3, drains shared)
*              '------ sk ----------'
*                      |
*                pk --|xsk                  (tail switch)
*                      |
*                      cs  (common to the four switches)
*                vbm --|xcs                 (current source)
*                      vss
*
* Ports
*   d0..d3, d0b..d3b  in   rail-to-rail CMOS from the retimers; dk steady around pk
*   p0..p3            in   25 % pulses (CMOS), pk high from (k+1) x 250 ps for 250 ps
*   outp, outn        out  CML, high = vdd, low = vdd - I_SS R_D (0.51 .. 0.57 V down
*                          in DC over the seven corners below, 0.56 .. 0.66 V in cmlmux4_tb)
*   vbm               in   current-source gate from bias (set from a replica of R_D)
*   vdd               supply 1.8 V +/- 5 %
*   vss               ground 0 V
*
* Sizing (tt unless said)
*   swing, eq. (6.1): R_D I_SS >= sqrt(2 I_tail / (k' W/L)) of the driven cell;
*     for the icell switch (4 mA, 36 um / 0.15 um LVT) 0.37 V by the square law,
*     384 / 449 / 352 mV (tt / ss / ff) for 99 % steering in icell_tb; 377 mV at
*     ss devices at 0 C, 426 mV at ff devices at 85 C (the step follows the
*     devices and the temperature, not the resistors).
*   swing tracks the load: bias sets I_SS = 8 V_G / (10 R_D) with a ten-segment
*     replica of this load and V_G = Vgs of an LVT device at 25 uA (0.66 .. 0.69 V),
*     so R_D I_SS = 0.8 V_G = 0.54 V in DC, whatever the resistor corner (the
*     first cut took I_SS from iref, so its swing moved with R_D: 395 mV at ss
*     devices with low resistors in cmlmux4_tb, notes/out-cmlmux4.md).
*   bandwidth, eq. (6.2): 1 / (2 pi R_D C_M) >= 0.7 x 4 GBd = 2.8 GHz, so
*     R_D C_M <= 57 ps (20-80 % edge <= 79 ps). C_M for the main MSB load, from
*     the edges in cmlmux4_tb: two icell inputs 2 x 49 fF (large-signal), the
*     mux's own drains and load 22 fF, wire 10 fF: C_M = 130 fF -> R_D <= 440 ohm.
*     The 8 um data devices (below) add drain area on both outputs: from the
*     edges (rise 85.6 against 80.5 ps at tt) C_M is now about 138 fF, R_D C_M =
*     61 ps (2.6 GHz), 7 ps over the 79 ps target at tt; accepted for the headroom
*     at ss devices with low resistors (notes/cmlmux4-cross-corner.md).
*   R_D = 440 ohm: res_high_po at w = 2.85 um, one of the generator's fixed widths
*     (0.35 0.69 1.41 2.85 5.73 um), l = 2.61 um: head 345.8 / (w + 0.156) = 115 ohm
*     + body 325 x (l + 0.247) / w = 326 ohm (the model reads 440 ohm at tt,
*     509 high, 375 low).
*   current source: mcs = 64 fingers of 4 um / 0.5 um, 8 x the bias diode (mm = 8);
*     at 19 uA a finger (tt) its Vdsat is 127 / 146 / 122 mV (bias_tb), 162 mV at
*     ss devices with low resistors, where bias asks for the most current
*     (8 I_R = 1.46 mA: 0.8 V_G / 375 ohm). The first cut's 22 fingers at 47 uA had
*     Vdsat 182 / 221 / 165 mV.
*   headroom, one held state (d0 and p0 high): from vss, the source's Vds, the
*     tail switch's drop (triode, gate at vdd) and the on data device's Vgs (a
*     source follower with its gate at vdd, body effect included) must fit in vdd:
*       V_cs = vdd - Vgs_d(I_SS, W_d) - V_sw(I_SS) >= Vdsat_cs + margin.
*     At ss devices with low resistors (vdd 1.71 V) the stack asks the most, since
*     the current is the largest there and the devices the slowest; with 5 um data
*     devices the source kept -14 mV (in triode, 1.20 mA instead of 1.46 mA, swing
*     463 mV static), which is what set the data device width.
*   data devices: W = 8 um LVT, L = 0.15 um (layout/txout.tcl draws each as 2
*     fingers of 4 um, which LVS merges to this one 8 um device). Their Vgs
*     sets how much of vdd is left under them; by the square law, Vov = sqrt(2 I / (k' W / L)) falls by
*     sqrt(5 / 8) = 0.79 from 5 to 8 um. In a DC probe of one mux held in the
*     state of bias_tb on bias (schematic), the on device's source rises
*     from 0.34 to 0.50 V at ss devices with low resistors (0.51 -> 0.69 V tt,
*     0.41 -> 0.57 V ss), and the current source's node cs from 0.15 to 0.25 V.
*     There 7 um gave 59 mV of DC source margin and 92 mV of swing margin in
*     cmlmux4_tb; 8 um gives 89 mV and 111 mV; 10 um data devices with 10 um
*     tail switches 179 mV and 148 mV, but a 90 ps rise at tt (+12 %). Data pin
*     4.1 -> 6.4 fF at tt (Cgg 0.8 fF/um).
*   retimer load: each retimer output drives one main-mux and one post-mux data
*     pin and 9 fF of wire (spice/lane.sp): 2 x 4.06 + 9 = 17.1 fF with 5 um data
*     devices, 2 x 6.39 + 9 = 21.8 fF with 8 um at tt (+4.7 fF, +27 %; ss 16.8 ->
*     21.2 fF, ff 17.3 -> 22.1 fF; data pins from cmlmux4_tb), over the retimer's
*     20 fF design load of the time; the retimer's output stage has since been
*     resized for 23 fF (spice/retime.sp, notes/retime-output-load.md). The
*     stand-in in cmlmux4_tb loads each data driver with cdpost = 15.4 fF (the
*     6.4 fF post-mux pin at tt and 9 fF of wire; 14 fF before, a 5 fF pin and
*     the wire). The figures below were made
*     with 14 fF; with 15.4 fF at tt the bench reads swing 628.5 mV (629.1), rise
*     / fall 85.3 / 72.4 ps (85.6 / 72.4), delay 47.8 / 47.7 ps, eye 952 mV (951),
*     data pin 6.32 fF (6.39: the slower stand-in edge), pulse pin 8.93 fF,
*     1.245 mA, source Vds - Vdsat mean 291 / smallest 189 mV (cmlmux4_tb,
*     tt_1v80_25C, schematic); at ss / ff swing 616.5 / 622.0 mV (617.6 /
*     622.1), rise 101.9 / 68.8 ps (102.5 / 69.0), fall 83.9 / 60.8 ps (83.8 /
*     60.8), data pin 5.99 / 6.52 fF, 1.057 / 1.462 mA, source smallest 61 /
*     287 mV (cmlmux4_tb, ss_1v71_85C / ff_1v89_0C, schematic); the cross
*     corners were not rerun with 15.4 fF.
*   tail switches: W = 8 um LVT (pulse pin <= 12 fF; 10 um read 11.4 fF by
*     charge); kept at 8 um so that the pulse nets' load and the pulse generator's
*     overlap do not move (10 um with 8 um data devices: 16 mV more swing at ss
*     devices with low resistors in cmlmux4_tb, pulse pin 11.1 fF at tt).
*   current: 1.24 mA a mux at tt (cmlmux4_tb), 5.0 mA for the lane's four muxes.
*     The tail setting is the same as with 5 um data devices: bias, mcs and vbm
*     do not change (vbm 0.7541 V at tt, 0.7623 V at ss devices with low
*     resistors, bias_tb, either width). The source delivers more because its
*     Vds rose (cmlmux4_tb, 5 -> 8 um): +1.7 .. +2.5 % where it was saturated
*     (its output conductance; tt 1.215 -> 1.245 mA, ff 1.430 -> 1.463 mA, ff
*     devices with high resistors 1.126 -> 1.145 and 1.084 -> 1.102 mA), +4.9 %
*     at ss (1.008 -> 1.057 mA; the 5 um source touched triode at the bench's
*     handovers, smallest margin -7 mV), +9 .. +14 % at ss devices with low
*     resistors, where the 5 um stack held it in triode (1.138 -> 1.294 mA at
*     85 C, 1.256 -> 1.373 mA at 0 C). The largest mux current of the seven
*     corners is 1.463 mA (ff), 1.430 mA before.
*
* Measured (cmlmux4_tb, schematic, main MSB load; tt / ss / ff;
* `python3 benches/run_block.py benches/blocks/cmlmux4_tb.sp CORNER`):
*   single-ended swing 629 / 618 / 622 mV (differential 1217 / 1185 / 1210 mV pp);
*   20-80 % rise 85.6 / 102.5 / 69.0 ps, fall 72.4 / 83.8 / 60.8 ps (5 um data
*   devices, same bench: rise 80.5 / 94.8 / 65.5 ps, fall 69.4 / 82.1 / 58.5 ps;
*   at most 8 % slower, the ss rise);
*   delay, pulse at vdd/2 to output zero crossing: 48 / 60 / 38 ps;
*   eye at the slot centres over the pattern: 951 / 845 / 1025 mV;
*   data pin 6.4 / 6.1 / 6.6 fF, pulse pin 8.9 / 9.2 / 8.8 fF (charge of one
*   rising edge over vdd); supply current 1.24 / 1.06 / 1.46 mA (5 um data
*   devices: 1.21 / 1.01 / 1.43 mA);
*   current source Vds - Vdsat over the pattern, mean 291 / 137 / 418 mV, smallest
*   189 / 61 / 287 mV (at a handover of the bench's non-overlapping pulses).
*   At the cross corners (same bench, `make sweep-cross`): rise 78.6 / 75.2 /
*   96.1 / 107.5 ps, fall 70.2 / 69.6 / 75.8 / 80.0 ps, data pin 6.1 / 6.0 / 6.6 /
*   6.7 fF (ss devices with low resistors at 85 / 0 C, ff devices with high
*   resistors at 0 / 85 C); the slowest edge is ff devices with high resistors
*   and capacitors at 85 C (5 um data devices: 99.2 ps).
*   Against the icell's 99 % steering step (`make sweep-cross`,
*   benches/crosscorner.py: cmlmux4_tb and icell_tb, schematic), at least 60 mV
*   at every corner (the script fails under it; the worst is 111.3 mV, ss
*   devices with low resistors at 85 C):
*
*     corner              mux swing mV  icell 99 % mV  margin mV  mux mA  source min mV
*     tt_1v80_25C                629.1          384.1      245.0   1.245      189.3
*     ss_1v71_85C                617.6          448.6      169.1   1.057       61.1
*     ff_1v89_0C                 622.1          352.4      269.7   1.463      287.2
*     ss_1v71_85C_rlow           559.9          448.6      111.3   1.294      -19.1
*     ss_1v71_0C_rlow            592.6          376.7      215.9   1.373       14.2
*     ff_1v89_0C_rhigh           655.8          352.4      303.4   1.145      394.8
*     ff_1v89_85C_rhigh          649.5          426.2      223.3   1.102      347.4
*
*   (5 um data devices, same bench: margins 210 / 116 / 239 mV and 24 / 141 / 277 /
*   196 mV at the four cross corners; notes/cmlmux4-cross-corner.md.) The source
*   column is the smallest Vds - Vdsat over the pattern: at ss devices with low
*   resistors it dips 19 mV into triode for a few ps at the handovers of the
*   bench's non-overlapping pulses, its mean over the pattern is +31 mV.
*   Current source Vds - Vdsat in one held state (bias_tb, schematic, tail-node
*   probe on mid0; tt / ss / ff from the committed deck, `python3
*   benches/run_block.py benches/blocks/bias_tb.sp CORNER`, the cross corners
*   through benches/crosscorner.py from a copy with the same probe):
*   359 / 208 / 484 mV (5 um data devices: 224 / 87 / 328 mV); cross corners ss
*   devices with low resistors 89 mV at 85 C (was -14 mV), 176 mV at 0 C, ff
*   devices with high resistors
*   589 mV at 0 C, 515 mV at 85 C; static swing there 515 / 526 / 566 / 559 mV.
*   RLM at the pad (bench levels, `make levels CORNER=C EXTRACTED=`, schematic
*   output stage): 0.982 / 0.979 / 0.983 (5 um data devices: 0.980 / 0.977 / 0.982).
*   Pulse handover: the pulse generator overlaps adjacent pulses by about 20 ps
*   (20.5 / 18.9 / 20.6 ps at vdd/2); the low output of the main MSB mux rises
*   113 / 130 / 89 mV at a handover and the pad dips 3.2 / 6.5 / 2.2 mV (1.1 /
*   2.0 / 0.8 % of the settled level) (handover_tb, case pg, tt / ss / ff,
*   `python3 benches/handover.py --case pg`, schematic). With 5 um data devices
*   the same bench reads 39 / 59 / 16 mV and 0.9 / 2.8 / 0.9 mV (overlap 21.0 /
*   19.3 / 21.0 ps), 7 um data devices 97 mV and 2.6 mV at tt: the wider data
*   devices give back part of the pulse generator's overlap fix
*   (notes/pulsegen-handover.md). With bench
*   pulses overlapping by 40 ps (case wp40s0, tt) the dip is 1.8 mV and the
*   rise 9.9 mV. A likely cause, not probed: cs sits higher (0.35 -> 0.49 V in
*   the held state at tt, bias_tb), so a tail switch conducts only above about
*   cs + Vt and less of the 20 ps overlap at vdd/2 carries current.
*
* Bench: benches/blocks/cmlmux4_tb.sp (swing, 20-80 % edges and delay at 4 GBd
* into the main MSB load, pin capacitances, supply current, the current source's
* saturation margin); benches/crosscorner.py (`make sweep-cross`: the swing against
* the icell's step at the three corners and four cross corners, 60 mV or fail).

.subckt cmlmux4 d0 d0b d1 d1b d2 d2b d3 d3b p0 p1 p2 p3 outp outn vbm vdd vss
* data pairs
.param wd = 8
.param ld = 0.15
* tail switches
.param wpl = 8
.param lpl = 0.15
* current source: mcs fingers of the bias diode's finger (8 x its mm)
.param wcs = 4
.param lcs = 0.5
.param mcs = 64
* poly loads
.param rw = 2.85
.param rl = 2.61

* loads: high-sheet poly to vdd, body on vss
xrp vdd outp vss sky130_fd_pr__res_high_po w={rw} l={rl}
xrn vdd outn vss sky130_fd_pr__res_high_po w={rw} l={rl}

* data pairs: dk high pulls outn down during pk
xd0 outn d0 s0 vss sky130_fd_pr__nfet_01v8_lvt w={wd} l={ld} ad={0.29*wd} as={0.29*wd} pd={2*(wd+0.29)} ps={2*(wd+0.29)}
xd0b outp d0b s0 vss sky130_fd_pr__nfet_01v8_lvt w={wd} l={ld} ad={0.29*wd} as={0.29*wd} pd={2*(wd+0.29)} ps={2*(wd+0.29)}
xd1 outn d1 s1 vss sky130_fd_pr__nfet_01v8_lvt w={wd} l={ld} ad={0.29*wd} as={0.29*wd} pd={2*(wd+0.29)} ps={2*(wd+0.29)}
xd1b outp d1b s1 vss sky130_fd_pr__nfet_01v8_lvt w={wd} l={ld} ad={0.29*wd} as={0.29*wd} pd={2*(wd+0.29)} ps={2*(wd+0.29)}
xd2 outn d2 s2 vss sky130_fd_pr__nfet_01v8_lvt w={wd} l={ld} ad={0.29*wd} as={0.29*wd} pd={2*(wd+0.29)} ps={2*(wd+0.29)}
xd2b outp d2b s2 vss sky130_fd_pr__nfet_01v8_lvt w={wd} l={ld} ad={0.29*wd} as={0.29*wd} pd={2*(wd+0.29)} ps={2*(wd+0.29)}
xd3 outn d3 s3 vss sky130_fd_pr__nfet_01v8_lvt w={wd} l={ld} ad={0.29*wd} as={0.29*wd} pd={2*(wd+0.29)} ps={2*(wd+0.29)}
xd3b outp d3b s3 vss sky130_fd_pr__nfet_01v8_lvt w={wd} l={ld} ad={0.29*wd} as={0.29*wd} pd={2*(wd+0.29)} ps={2*(wd+0.29)}

* tail switches, one a pulse
xs0 s0 p0 cs vss sky130_fd_pr__nfet_01v8_lvt w={wpl} l={lpl} ad={0.29*wpl} as={0.29*wpl} pd={2*(wpl+0.29)} ps={2*(wpl+0.29)}
xs1 s1 p1 cs vss sky130_fd_pr__nfet_01v8_lvt w={wpl} l={lpl} ad={0.29*wpl} as={0.29*wpl} pd={2*(wpl+0.29)} ps={2*(wpl+0.29)}
xs2 s2 p2 cs vss sky130_fd_pr__nfet_01v8_lvt w={wpl} l={lpl} ad={0.29*wpl} as={0.29*wpl} pd={2*(wpl+0.29)} ps={2*(wpl+0.29)}
xs3 s3 p3 cs vss sky130_fd_pr__nfet_01v8_lvt w={wpl} l={lpl} ad={0.29*wpl} as={0.29*wpl} pd={2*(wpl+0.29)} ps={2*(wpl+0.29)}

* common current source
xcs cs vbm vss vss sky130_fd_pr__nfet_01v8 w={wcs} l={lcs} m={mcs} mult={mcs} ad={0.29*wcs} as={0.29*wcs} pd={2*(wcs+0.29)} ps={2*(wcs+0.29)}
.ends cmlmux4
