* ckbuf bench: edges, delays, duty distortion and input capacitance into 156 fF
* cells: ckbuf
*
* The clock comes from a 50 ohm source with 50 ps (0-100 %) edges, 50 % duty at
* 1 GHz. The load is a 250 MHz phase net of the lane, about 156 fF: 33 kit
* inverters (Wn = 1 um, Wp = 2 um, about 3.8 fF each, 126 fF; they stand for the
* phase pins of eight ser4) plus the lane's 30 fF wire estimate.
* Figures are taken on the sixth period and after (the start-up has settled).
* Printed (derived figures; the raw .meas values, in s, A and C, print too):
*   tpd_rise_ps, tpd_fall_ps  input pin to output at vdd/2, rising and falling
*   tpd_skew_ps               tpd_rise - tpd_fall
*   tr_out_ps, tf_out_ps      20-80 % output edges into the load
*   duty_in_pct, duty_out_pct, duty_dist_pct  duty at the input pin and the output
*                             at vdd/2, and their difference (the duty distortion)
*   cin_ff                    charge into the input pin over a rising half period / vdd
*   cload_ff                  charge into the load over the same half period / vdd
*   isup_ua                   mean supply current at 1 GHz

* ---- parameters
.param per = 1n
.param tedge = 50p
.param duty_in = 0.5
.param td = 200p
.param cwire = 30f
.param nload = 33
* start of the measured period (sixth rising edge of the source)
.param t6 = {td + 5*per}

* ---- sources
vsup vdd 0 {vdd}
vclk src 0 pulse(0 {vdd} {td} {tedge} {tedge} {duty_in*per - tedge} {per})
rsrc src in_s 50
* a 0 V sense source to integrate the charge drawn by the input pin
vsin in_s in 0

* ---- DUT and its loads
xdut in out_s vdd 0 ckbuf
* a 0 V sense source to integrate the charge taken by the load
vsout out_s out 0
xln ld out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={nload} ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp ld out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m={nload} ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire out 0 {cwire}

* ---- analysis
.tran 0.5p {td + 9*per}

* ---- measures
* delays, input rise -> output rise and input fall -> output fall, at vdd/2
.meas tran tpd_rise trig v(in) val={vdd/2} rise=6 targ v(out) val={vdd/2} rise=6
.meas tran tpd_fall trig v(in) val={vdd/2} fall=6 targ v(out) val={vdd/2} fall=6
* 20-80 % output edges
.meas tran tr_out trig v(out) val={0.2*vdd} rise=6 targ v(out) val={0.8*vdd} rise=6
.meas tran tf_out trig v(out) val={0.8*vdd} fall=6 targ v(out) val={0.2*vdd} fall=6
* duty at vdd/2, input pin and output
.meas tran hi_in trig v(in) val={vdd/2} rise=6 targ v(in) val={vdd/2} fall=6
.meas tran per_in trig v(in) val={vdd/2} rise=6 targ v(in) val={vdd/2} rise=7
.meas tran hi_out trig v(out) val={vdd/2} rise=6 targ v(out) val={vdd/2} fall=6
.meas tran per_out trig v(out) val={vdd/2} rise=6 targ v(out) val={vdd/2} rise=7
.meas tran duty_in_pct param='100*hi_in/per_in'
.meas tran duty_out_pct param='100*hi_out/per_out'
.meas tran duty_dist_pct param='duty_out_pct - duty_in_pct'
.meas tran tpd_rise_ps param='tpd_rise*1e12'
.meas tran tpd_fall_ps param='tpd_fall*1e12'
.meas tran tpd_skew_ps param='(tpd_rise - tpd_fall)*1e12'
* charge into the input pin and into the load over the rising half period
.meas tran qin integ i(vsin) from={t6 - 20p} to={t6 + 0.5*per - 20p}
.meas tran cin_ff param='qin/vdd*1e15'
.meas tran qload integ i(vsout) from={t6 - 20p} to={t6 + 0.5*per - 20p}
.meas tran cload_ff param='qload/vdd*1e15'
* supply current averaged over two periods
.meas tran isup_avg avg i(vsup) from={t6} to={t6 + 2*per}
.meas tran isup_ua param='-isup_avg*1e6'
.meas tran tr_out_ps param='tr_out*1e12'
.meas tran tf_out_ps param='tf_out*1e12'
.end
