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
*   outp, outn        out  CML, high = vdd, low = vdd - I_SS R_D (about 0.5 V down)
*   vbm               in   current-source gate from bias
*   vdd               supply 1.8 V +/- 5 %
*   vss               ground 0 V
*
* Sizing (tt)
*   swing, eq. (6.1): R_D I_SS >= sqrt(2 I_tail / (k' W/L)) of the driven cell;
*     for the icell switch (4 mA, 36 um / 0.15 um LVT) 0.37 V by the square law,
*     0.42 V for 99 % steering in icell_tb. Target 0.5 V at tt, 0.45 V at ff.
*   bandwidth, eq. (6.2): 1 / (2 pi R_D C_M) >= 0.7 x 4 GBd = 2.8 GHz, so
*     R_D C_M <= 57 ps (20-80 % edge <= 79 ps). C_M for the main MSB load, from
*     the edges in cmlmux4_tb: two icell inputs 2 x 49 fF (large-signal), the
*     mux's own drains and load 22 fF, wire 10 fF: C_M = 130 fF -> R_D <= 440 ohm.
*   R_D = 440 ohm: res_high_po w = 2 um, l = 1.48 um
*     (head 345.8 / (w + 0.156) = 160 ohm + body 325 x (l + 0.247) / w = 281 ohm).
*   I_SS = 0.5 V / 440 ohm = 1.14 mA -> current source 22 fingers of 4 um / 0.5 um
*     (the bias diode is 2 such fingers at 100 uA: 1.1 mA at equal Vds).
*   data devices: W = 5 um LVT, the widest that keeps the data pin <= 5 fF
*     (Cgg 0.8 fF/um); at 1.1 mA their sources sit at 0.25..0.5 V (tt), so the
*     tail switch and current source keep about 0.2 V.
*   tail switches: W = 8 um LVT (pulse pin <= 12 fF; 10 um read 11.4 fF by
*     charge); Ron ~ 75 ohm at Vgs 1.4 V.
*   current: 1.0 mA a mux, 4.1 mA for the lane's four muxes (7.4 mW of 192 mW).
*
* Measured (cmlmux4_tb, schematic, main MSB load; tt / ss / ff):
*   single-ended swing 493 / 512 / 437 mV (differential 965 / 1005 / 856 mV pp);
*   20-80 % rise 78 / 92 / 65 ps, fall 70 / 83 / 58 ps (target 79 ps at tt);
*   delay, pulse at vdd/2 to output zero crossing: 44 / 56 / 36 ps;
*   eye at the slot centres over the pattern: 767 / 741 / 723 mV;
*   data pin 4.0 / 3.9 / 4.0 fF, pulse pin 9.2 / 9.6 / 8.9 fF (charge of one
*   rising edge over vdd); supply current 1.03 / 0.94 / 1.06 mA.
*   Open: each pulse handover dips both outputs by about 0.15 V for ~50 ps
*   (notes/out-cmlmux4.md).
*
* Bench: benches/blocks/cmlmux4_tb.sp (swing, 20-80 % edges and delay at 4 GBd
* into the main MSB load, pin capacitances, supply current).

.subckt cmlmux4 d0 d0b d1 d1b d2 d2b d3 d3b p0 p1 p2 p3 outp outn vbm vdd vss
* data pairs
.param wd = 5
.param ld = 0.15
* tail switches
.param wpl = 8
.param lpl = 0.15
* current source (finger of the bias diode)
.param wcs = 4
.param lcs = 0.5
.param mcs = 22
* poly loads
.param rw = 2
.param rl = 1.48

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
