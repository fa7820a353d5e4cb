* lane: the whole Adsteer PAM4 transmitter lane, from the 32-bit 250 MHz bus to the pads.
*
* A level above the leaf blocks (not a listed cell): the benches .include it after
* the cells and spice/txout.sp. It holds only instances and estimated wire loads.
*
*   d0..d31 -> 8 x ser4 (input flops on ld, latch-less 4:1 on the 250 MHz phases)
*           -> 8 x retime (stream q on corrected 1 GHz phase q)
*           -> txout (4 x cmlmux4 on pulses p0..p3, icell x3, postcell, term) -> padp/padn
*   ck1g_k -> ckbuf -> dcc (trim0..4, shared code; shared bias dccbias from vbn) -> k0..k270
*          -> pulsegen -> p0..p3;  k0..k270 -> retimers;  k0, k180 -> dutydet -> dd_up;
*          k90, k270 -> a dummy dutydet (clock held low) for equal phase loads
*   ck250_k, ld, clkw -> ckbuf
*   iref -> bias -> vbn, vbc, vbm
*   vdd -> decap (the lane's own decoupling, 300 pF of nfet gate oxide to vss, damped)
*
* Ports (direction, domain, unit):
*   d0..d31        in   250 MHz CMOS bus tx_data[31:0]: d[s] MSB drive, d[16+s] LSB drive of symbol s
*   ld             in   250 MHz load clock (CMOS); the bus changes away from its rising edge
*   ck250_0..270   in   250 MHz quadrature phases (CMOS, 1 ns apart)
*   ck1g_0..270    in   1 GHz quadrature phases (CMOS, 250 ps apart)
*   clkw           in   125 MHz word clock (CMOS), clocks the duty detector
*   trim0..trim4   in   DCC code, binary, trim4 the MSB; code 16 the reset code, the middle of the range
*   t0..t14        in   post-tap thermometer code (t_i = 1 for i < code)
*   dd_up          out  duty detector: 1 when corrected phase 0 is high longer than half the period
*   iref           in   reference current, 100 uA into the pin
*   padp, padn     out  PAM4 differential output, terminated 50 ohm to vdd on chip
*   vdd, vss       supply 1.8 V and ground; the benches feed vdd through the
*                  package (1 nH in series with 0.1 ohm from the 1.8 V source),
*                  against which the decap block holds the pin (spice/decap.sp
*                  gives its sizes; bench lane prints the supply's ripple)
*
* Serialiser order (block list): MSB serialiser q takes the MSB drives of symbols
* q, q+4, q+8, q+12 (d[q], d[q+4], d[q+8], d[q+12]); LSB serialiser q takes
* d[16+q], ... . Retimer q (MSB and LSB) runs on corrected phase q, which staggers
* stream q by q x 250 ps (see docs/architecture.md for the timing plan).
*
* Wire loads (cw_*): plain capacitors, estimated at 0.15 fF/um of a minimum-width
* metal 2/3 line over the lengths of a floor plan in which the serialisers and
* retimers stand in one column of about 200 um beside the output stage:
*   250 MHz phases and ld, across eight serialisers, 200 um    -> 30 fF each
*   corrected 1 GHz phases to pulse generator, retimers, detector, 100 um -> 15 fF
*   ser4 output to its retimer, 20 um                           -> 3 fF
*   retimer outputs to the output stage, 60 um                  -> 9 fF
*   pulses to the four muxes, 60 um                             -> 9 fF
*   word clock to the detector, 50 um                           -> 8 fF
*   dcc bias lines vbnd, vbpd to the four dcc, 100 um           -> 15 fF
*   bias lines to the output stage, 100 um                      -> 15 fF
.subckt lane d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 ld ck250_0 ck250_90 ck250_180 ck250_270
+ ck1g_0 ck1g_90 ck1g_180 ck1g_270 clkw trim0 trim1 trim2 trim3 trim4
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ dd_up iref padp padn vdd vss

* clock buffers, one on every bench clock
Xb1g_0 ck1g_0 b1g_0 vdd vss ckbuf
Xb1g_90 ck1g_90 b1g_90 vdd vss ckbuf
Xb1g_180 ck1g_180 b1g_180 vdd vss ckbuf
Xb1g_270 ck1g_270 b1g_270 vdd vss ckbuf
Xb250_0 ck250_0 c250_0 vdd vss ckbuf
Xb250_90 ck250_90 c250_90 vdd vss ckbuf
Xb250_180 ck250_180 c250_180 vdd vss ckbuf
Xb250_270 ck250_270 c250_270 vdd vss ckbuf
Xbld ld cld vdd vss ckbuf
Xbw clkw cwk vdd vss ckbuf
* duty-cycle correctors, one a 1 GHz phase, one shared code, one shared bias
* (dccbias copies the unit-leg tail current of the bias block from vbn)
Xdccb vbn vbnd vbpd vdd vss dccbias
Xdcc_0 b1g_0 k0 trim0 trim1 trim2 trim3 trim4 vbnd vbpd vdd vss dcc
Xdcc_90 b1g_90 k90 trim0 trim1 trim2 trim3 trim4 vbnd vbpd vdd vss dcc
Xdcc_180 b1g_180 k180 trim0 trim1 trim2 trim3 trim4 vbnd vbpd vdd vss dcc
Xdcc_270 b1g_270 k270 trim0 trim1 trim2 trim3 trim4 vbnd vbpd vdd vss dcc
* duty detector on corrected phase 0 and corrected phase 180
Xdd k0 k180 cwk dd_up vdd vss dutydet
* its dummy on phases 90 and 270, clock held low (never decides): the four
* corrected phases then carry equal loads
Xddm k90 k270 vss dd_upm vdd vss dutydet
* 25 % pulse generator
Xpg k0 k90 k180 k270 p0 p1 p2 p3 vdd vss pulsegen
* serialisers: MSB q on d[q + 4j], LSB q on d[16 + q + 4j]
Xsm0 d0 d4 d8 d12 cld c250_0 c250_90 c250_180 c250_270 sm0 vdd vss ser4
Xsl0 d16 d20 d24 d28 cld c250_0 c250_90 c250_180 c250_270 sl0 vdd vss ser4
Xsm1 d1 d5 d9 d13 cld c250_0 c250_90 c250_180 c250_270 sm1 vdd vss ser4
Xsl1 d17 d21 d25 d29 cld c250_0 c250_90 c250_180 c250_270 sl1 vdd vss ser4
Xsm2 d2 d6 d10 d14 cld c250_0 c250_90 c250_180 c250_270 sm2 vdd vss ser4
Xsl2 d18 d22 d26 d30 cld c250_0 c250_90 c250_180 c250_270 sl2 vdd vss ser4
Xsm3 d3 d7 d11 d15 cld c250_0 c250_90 c250_180 c250_270 sm3 vdd vss ser4
Xsl3 d19 d23 d27 d31 cld c250_0 c250_90 c250_180 c250_270 sl3 vdd vss ser4
* retimers: stream q on corrected phase q
Xrm0 sm0 k0 m0 m0b vdd vss retime
Xrl0 sl0 k0 l0 l0b vdd vss retime
Xrm1 sm1 k90 m1 m1b vdd vss retime
Xrl1 sl1 k90 l1 l1b vdd vss retime
Xrm2 sm2 k180 m2 m2b vdd vss retime
Xrl2 sl2 k180 l2 l2b vdd vss retime
Xrm3 sm3 k270 m3 m3b vdd vss retime
Xrl3 sl3 k270 l3 l3b vdd vss retime
* bias from the reference current
Xbias iref vbn vbc vbm vdd vss bias
* the lane's own supply decoupling (spice/decap.sp: 60 pF on vdd and 240 pF
* behind 2.3 ohm of poly, about 0.055 mm2; bench pdn gives its impedance)
Xdecap vdd vss decap
* output stage: four CML muxes, current cells, post cell, terminations
Xtx m0 m0b m1 m1b m2 m2b m3 m3b l0 l0b l1 l1b l2 l2b l3 l3b
+ p0 p1 p2 p3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ vbn vbc vbm padp padn vdd vss txout
* estimated wire loads
cw_c250_0 c250_0 vss 30f
cw_c250_90 c250_90 vss 30f
cw_c250_180 c250_180 vss 30f
cw_c250_270 c250_270 vss 30f
cw_ld cld vss 30f
cw_k0 k0 vss 15f
cw_k90 k90 vss 15f
cw_k180 k180 vss 15f
cw_k270 k270 vss 15f
cw_sm0 sm0 vss 3f
cw_sl0 sl0 vss 3f
cw_sm1 sm1 vss 3f
cw_sl1 sl1 vss 3f
cw_sm2 sm2 vss 3f
cw_sl2 sl2 vss 3f
cw_sm3 sm3 vss 3f
cw_sl3 sl3 vss 3f
cw_m0 m0 vss 9f
cw_m0b m0b vss 9f
cw_l0 l0 vss 9f
cw_l0b l0b vss 9f
cw_m1 m1 vss 9f
cw_m1b m1b vss 9f
cw_l1 l1 vss 9f
cw_l1b l1b vss 9f
cw_m2 m2 vss 9f
cw_m2b m2b vss 9f
cw_l2 l2 vss 9f
cw_l2b l2b vss 9f
cw_m3 m3 vss 9f
cw_m3b m3b vss 9f
cw_l3 l3 vss 9f
cw_l3b l3b vss 9f
cw_p0 p0 vss 9f
cw_p1 p1 vss 9f
cw_p2 p2 vss 9f
cw_p3 p3 vss 9f
cw_cwk cwk vss 8f
cw_vbnd vbnd vss 15f
cw_vbpd vbpd vss 15f
cw_vbn vbn vss 15f
cw_vbc vbc vss 15f
cw_vbm vbm vss 15f
.ends lane
