* txout bench: the output stage at 4 GBd, PAM4 levels, RLM, de-emphasis and supply current
* cells: cmlmux4 icell postcell term bias txout
*
* Stand-ins (bench only): each of the 16 stream pins is driven like a retimer output,
* a kit inverter (1 / 2.5 um) fed by a 40 ps PWL edge, with 9 fF of wire; each pulse
* like the pulse generator, a kit inverter (6 / 15 um) fed by a 40 ps pulse, with
* 9 fF of wire. Stream q changes tcq = 60 ps after phase q (q x 250 ps) and holds
* 1 ns; pk is high from (k+1) x 250 ps for 250 ps. Bias from 100 uA into bias.
* Pads: 50 ohm to vdd (the far end through the channel at DC) and 200 fF each.
* Symbols, 250 ps each (symbol n goes out on pulse n mod 4), by level:
*   -3 x 10, -1 x 10, +1 x 10, +3 x 10, -3 x 10, +3 x 10, -3 ...
* Levels: each level held 10 UI, read as the mean over its last 2 UI (symbols
* 8, 9 of the run): V0 from the second -3 run, V1, V2, V3 from the first runs.
* rlm = 3 min(V3 - V2, V2 - V1, V1 - V0) / (V3 - V0), at code 0.
* Its windows reach into the next transition (notes/txout-levels-taps-bench.md:
* 0.907 against 0.980 on the same wave), so its rlm and de-emphasis are a quick
* look only; the specification's figures are bench levels and bench taps
* (benches/txout_bench.py), whose settled windows end before the next edge.
* De-emphasis at code c: DE(c) = 20 log10(V_peak / V_settled) for the -3 -> +3 step
* at symbol 50, V_peak the largest padp - padn in the first UI after the step (from
* its zero crossing), V_settled the mean over the last 2 UI of the 10 UI +3 hold.

* ---- parameters
.param code = 0
.param ui = 250p
.param tedge = 40p
.param cwdata = 9f
.param cwpulse = 9f
.param cwbias = 15f

* ---- sources
vsup vdd 0 {vdd}
* the output stage has its own supply source
vsuptx vddtx 0 {vdd}
iref vdd iref 100u
.subckt standin_inv a y vdd vss wn=1 wp=2.5
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends standin_inv
* pulses
vp0 sp0 0 pulse({vdd} 0 {1*ui - tedge/2} {tedge} {tedge} {ui - tedge} {4*ui})
xip0 sp0 p0 vdd 0 standin_inv wn=6 wp=15
cwp0 p0 0 {cwpulse}
vp1 sp1 0 pulse({vdd} 0 {2*ui - tedge/2} {tedge} {tedge} {ui - tedge} {4*ui})
xip1 sp1 p1 vdd 0 standin_inv wn=6 wp=15
cwp1 p1 0 {cwpulse}
vp2 sp2 0 pulse({vdd} 0 {3*ui - tedge/2} {tedge} {tedge} {ui - tedge} {4*ui})
xip2 sp2 p2 vdd 0 standin_inv wn=6 wp=15
cwp2 p2 0 {cwpulse}
vp3 sp3 0 pulse({vdd} 0 {4*ui - tedge/2} {tedge} {tedge} {ui - tedge} {4*ui})
xip3 sp3 p3 vdd 0 standin_inv wn=6 wp=15
cwp3 p3 0 {cwpulse}
* streams: MSB m_q and LSB l_q, with complements
vm0 sm0 0 pwl(0 {1*vdd} 5060p {1*vdd} 5100p {0*vdd} 10060p {0*vdd} 10100p {1*vdd} 13060p {1*vdd} 13100p {0*vdd} 15060p {0*vdd} 15100p {1*vdd})
xim0 sm0 m0 vdd 0 standin_inv
cwm0 m0 0 {cwdata}
vm0b sm0b 0 pwl(0 {0*vdd} 5060p {0*vdd} 5100p {1*vdd} 10060p {1*vdd} 10100p {0*vdd} 13060p {0*vdd} 13100p {1*vdd} 15060p {1*vdd} 15100p {0*vdd})
xim0b sm0b m0b vdd 0 standin_inv
cwm0b m0b 0 {cwdata}
vm1 sm1 0 pwl(0 {1*vdd} 5310p {1*vdd} 5350p {0*vdd} 10310p {0*vdd} 10350p {1*vdd} 13310p {1*vdd} 13350p {0*vdd} 15310p {0*vdd} 15350p {1*vdd})
xim1 sm1 m1 vdd 0 standin_inv
cwm1 m1 0 {cwdata}
vm1b sm1b 0 pwl(0 {0*vdd} 5310p {0*vdd} 5350p {1*vdd} 10310p {1*vdd} 10350p {0*vdd} 13310p {0*vdd} 13350p {1*vdd} 15310p {1*vdd} 15350p {0*vdd})
xim1b sm1b m1b vdd 0 standin_inv
cwm1b m1b 0 {cwdata}
vm2 sm2 0 pwl(0 {1*vdd} 5560p {1*vdd} 5600p {0*vdd} 10560p {0*vdd} 10600p {1*vdd} 12560p {1*vdd} 12600p {0*vdd} 15560p {0*vdd} 15600p {1*vdd})
xim2 sm2 m2 vdd 0 standin_inv
cwm2 m2 0 {cwdata}
vm2b sm2b 0 pwl(0 {0*vdd} 5560p {0*vdd} 5600p {1*vdd} 10560p {1*vdd} 10600p {0*vdd} 12560p {0*vdd} 12600p {1*vdd} 15560p {1*vdd} 15600p {0*vdd})
xim2b sm2b m2b vdd 0 standin_inv
cwm2b m2b 0 {cwdata}
vm3 sm3 0 pwl(0 {1*vdd} 5810p {1*vdd} 5850p {0*vdd} 10810p {0*vdd} 10850p {1*vdd} 12810p {1*vdd} 12850p {0*vdd} 15810p {0*vdd} 15850p {1*vdd})
xim3 sm3 m3 vdd 0 standin_inv
cwm3 m3 0 {cwdata}
vm3b sm3b 0 pwl(0 {0*vdd} 5810p {0*vdd} 5850p {1*vdd} 10810p {1*vdd} 10850p {0*vdd} 12810p {0*vdd} 12850p {1*vdd} 15810p {1*vdd} 15850p {0*vdd})
xim3b sm3b m3b vdd 0 standin_inv
cwm3b m3b 0 {cwdata}
vl0 sl0 0 pwl(0 {1*vdd} 3060p {1*vdd} 3100p {0*vdd} 5060p {0*vdd} 5100p {1*vdd} 8060p {1*vdd} 8100p {0*vdd} 10060p {0*vdd} 10100p {1*vdd} 13060p {1*vdd} 13100p {0*vdd} 15060p {0*vdd} 15100p {1*vdd})
xil0 sl0 l0 vdd 0 standin_inv
cwl0 l0 0 {cwdata}
vl0b sl0b 0 pwl(0 {0*vdd} 3060p {0*vdd} 3100p {1*vdd} 5060p {1*vdd} 5100p {0*vdd} 8060p {0*vdd} 8100p {1*vdd} 10060p {1*vdd} 10100p {0*vdd} 13060p {0*vdd} 13100p {1*vdd} 15060p {1*vdd} 15100p {0*vdd})
xil0b sl0b l0b vdd 0 standin_inv
cwl0b l0b 0 {cwdata}
vl1 sl1 0 pwl(0 {1*vdd} 3310p {1*vdd} 3350p {0*vdd} 5310p {0*vdd} 5350p {1*vdd} 8310p {1*vdd} 8350p {0*vdd} 10310p {0*vdd} 10350p {1*vdd} 13310p {1*vdd} 13350p {0*vdd} 15310p {0*vdd} 15350p {1*vdd})
xil1 sl1 l1 vdd 0 standin_inv
cwl1 l1 0 {cwdata}
vl1b sl1b 0 pwl(0 {0*vdd} 3310p {0*vdd} 3350p {1*vdd} 5310p {1*vdd} 5350p {0*vdd} 8310p {0*vdd} 8350p {1*vdd} 10310p {1*vdd} 10350p {0*vdd} 13310p {0*vdd} 13350p {1*vdd} 15310p {1*vdd} 15350p {0*vdd})
xil1b sl1b l1b vdd 0 standin_inv
cwl1b l1b 0 {cwdata}
vl2 sl2 0 pwl(0 {1*vdd} 2560p {1*vdd} 2600p {0*vdd} 5560p {0*vdd} 5600p {1*vdd} 7560p {1*vdd} 7600p {0*vdd} 10560p {0*vdd} 10600p {1*vdd} 12560p {1*vdd} 12600p {0*vdd} 15560p {0*vdd} 15600p {1*vdd})
xil2 sl2 l2 vdd 0 standin_inv
cwl2 l2 0 {cwdata}
vl2b sl2b 0 pwl(0 {0*vdd} 2560p {0*vdd} 2600p {1*vdd} 5560p {1*vdd} 5600p {0*vdd} 7560p {0*vdd} 7600p {1*vdd} 10560p {1*vdd} 10600p {0*vdd} 12560p {0*vdd} 12600p {1*vdd} 15560p {1*vdd} 15600p {0*vdd})
xil2b sl2b l2b vdd 0 standin_inv
cwl2b l2b 0 {cwdata}
vl3 sl3 0 pwl(0 {1*vdd} 2810p {1*vdd} 2850p {0*vdd} 5810p {0*vdd} 5850p {1*vdd} 7810p {1*vdd} 7850p {0*vdd} 10810p {0*vdd} 10850p {1*vdd} 12810p {1*vdd} 12850p {0*vdd} 15810p {0*vdd} 15850p {1*vdd})
xil3 sl3 l3 vdd 0 standin_inv
cwl3 l3 0 {cwdata}
vl3b sl3b 0 pwl(0 {0*vdd} 2810p {0*vdd} 2850p {1*vdd} 5810p {1*vdd} 5850p {0*vdd} 7810p {0*vdd} 7850p {1*vdd} 10810p {1*vdd} 10850p {0*vdd} 12810p {0*vdd} 12850p {1*vdd} 15810p {1*vdd} 15850p {0*vdd})
xil3b sl3b l3b vdd 0 standin_inv
cwl3b l3b 0 {cwdata}
* thermometer code
vt0 t0 0 {code > 0 ? vdd : 0}
vt1 t1 0 {code > 1 ? vdd : 0}
vt2 t2 0 {code > 2 ? vdd : 0}
vt3 t3 0 {code > 3 ? vdd : 0}
vt4 t4 0 {code > 4 ? vdd : 0}
vt5 t5 0 {code > 5 ? vdd : 0}
vt6 t6 0 {code > 6 ? vdd : 0}
vt7 t7 0 {code > 7 ? vdd : 0}
vt8 t8 0 {code > 8 ? vdd : 0}
vt9 t9 0 {code > 9 ? vdd : 0}
vt10 t10 0 {code > 10 ? vdd : 0}
vt11 t11 0 {code > 11 ? vdd : 0}
vt12 t12 0 {code > 12 ? vdd : 0}
vt13 t13 0 {code > 13 ? vdd : 0}
vt14 t14 0 {code > 14 ? vdd : 0}

* ---- DUT and its loads
xbias iref vbn vbc vbm vdd 0 bias
cwbn vbn 0 {cwbias}
cwbc vbc 0 {cwbias}
cwbm vbm 0 {cwbias}
xdut m0 m0b m1 m1b m2 m2b m3 m3b l0 l0b l1 l1b l2 l2b l3 l3b p0 p1 p2 p3
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vbn vbc vbm padp padn vddtx vsstx txout
* 0 V sense source in the stage's ground: all the current the stage sinks
vgnd vsstx 0 0
rfp padp vdd 50
rfn padn vdd 50
cpp padp 0 200f
cpn padn 0 200f

* ---- analysis
.tran 1p 16250p
.control
let de = vector(16)
alterparam code = 0
reset
run
let vd = v(padp) - v(padn)
* step at symbol 50: the zero crossing of the pad voltage after its pulse
meas tran tx0 when vd=0 rise=1 td=12750p
let tsd = tx0 + 1p
let tpe = tx0 + 250p
meas tran vpk max vd from=$&tsd to=$&tpe
let ts1 = tx0 + 8*250p
let ts2 = tx0 + 10*250p
meas tran vset avg vd from=$&ts1 to=$&ts2
let de[0] = 20*log10(vpk/vset)
let de0 = de[0]
echo "de_code00_db = $&de0"
let vpk0 = vpk*1e3
let vset0 = vset*1e3
echo "vpeak_code00_mv = $&vpk0"
echo "vsettled_code00_mv = $&vset0"
* levels at code 0, each over the last 2 UI of its 10 UI run (delay from the step)
let dly = tx0 - 1.2750e-08
let ta = 1.2250e-08 + dly
let tb = 1.2750e-08 + dly
meas tran v0 avg vd from=$&ta to=$&tb
let ta = 4.7500e-09 + dly
let tb = 5.2500e-09 + dly
meas tran v1 avg vd from=$&ta to=$&tb
let ta = 7.2500e-09 + dly
let tb = 7.7500e-09 + dly
meas tran v2 avg vd from=$&ta to=$&tb
let ta = 9.7500e-09 + dly
let tb = 1.0250e-08 + dly
meas tran v3 avg vd from=$&ta to=$&tb
let e1 = v1 - v0
let e2 = v2 - v1
let e3 = v3 - v2
let emin = e1
if e2 < emin
let emin = e2
end
if e3 < emin
let emin = e3
end
let rlm = 3*emin/(v3 - v0)
let v0_mv = v0*1e3
echo "level_v0_mv = $&v0_mv"
let v1_mv = v1*1e3
echo "level_v1_mv = $&v1_mv"
let v2_mv = v2*1e3
echo "level_v2_mv = $&v2_mv"
let v3_mv = v3*1e3
echo "level_v3_mv = $&v3_mv"
echo "rlm = $&rlm"
let dly_ps = dly*1e12
echo "pad_delay_from_pulse_ps = $&dly_ps"
* supply current over the pattern (symbols 8..56), code 0
meas tran itx avg i(vsuptx) from=2250p to=14250p
meas tran isnk avg i(vgnd) from=2250p to=14250p
let itx_ma = -itx*1e3
let isunk_ma = isnk*1e3
echo "i_vdd_txout_ma = $&itx_ma"
echo "i_sunk_txout_ma = $&isunk_ma"
let p_mw = -itx*v(vdd)[0]*1e3
echo "p_vdd_txout_mw = $&p_mw"
alterparam code = 4
reset
run
let vd = v(padp) - v(padn)
* step at symbol 50: the zero crossing of the pad voltage after its pulse
meas tran tx0 when vd=0 rise=1 td=12750p
let tsd = tx0 + 1p
let tpe = tx0 + 250p
meas tran vpk max vd from=$&tsd to=$&tpe
let ts1 = tx0 + 8*250p
let ts2 = tx0 + 10*250p
meas tran vset avg vd from=$&ts1 to=$&ts2
let de[4] = 20*log10(vpk/vset)
let de4 = de[4]
echo "de_code04_db = $&de4"
let vpk4 = vpk*1e3
let vset4 = vset*1e3
echo "vpeak_code04_mv = $&vpk4"
echo "vsettled_code04_mv = $&vset4"
alterparam code = 8
reset
run
let vd = v(padp) - v(padn)
* step at symbol 50: the zero crossing of the pad voltage after its pulse
meas tran tx0 when vd=0 rise=1 td=12750p
let tsd = tx0 + 1p
let tpe = tx0 + 250p
meas tran vpk max vd from=$&tsd to=$&tpe
let ts1 = tx0 + 8*250p
let ts2 = tx0 + 10*250p
meas tran vset avg vd from=$&ts1 to=$&ts2
let de[8] = 20*log10(vpk/vset)
let de8 = de[8]
echo "de_code08_db = $&de8"
let vpk8 = vpk*1e3
let vset8 = vset*1e3
echo "vpeak_code08_mv = $&vpk8"
echo "vsettled_code08_mv = $&vset8"
alterparam code = 15
reset
run
let vd = v(padp) - v(padn)
* step at symbol 50: the zero crossing of the pad voltage after its pulse
meas tran tx0 when vd=0 rise=1 td=12750p
let tsd = tx0 + 1p
let tpe = tx0 + 250p
meas tran vpk max vd from=$&tsd to=$&tpe
let ts1 = tx0 + 8*250p
let ts2 = tx0 + 10*250p
meas tran vset avg vd from=$&ts1 to=$&ts2
let de[15] = 20*log10(vpk/vset)
let de15 = de[15]
echo "de_code15_db = $&de15"
let vpk15 = vpk*1e3
let vset15 = vset*1e3
echo "vpeak_code15_mv = $&vpk15"
echo "vsettled_code15_mv = $&vset15"

* ---- measures
let deemph_range_db = de[15] - de[0]
echo "deemph_range_db = $&deemph_range_db"
let step_4 = (de[4] - de[0])/4
let step_8 = (de[8] - de[4])/4
let step_15 = (de[15] - de[8])/7
echo "de_step_mean_0_4_db = $&step_4"
echo "de_step_mean_4_8_db = $&step_8"
echo "de_step_mean_8_15_db = $&step_15"
.endc
.end
