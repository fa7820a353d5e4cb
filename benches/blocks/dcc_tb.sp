* dcc bench: duty out against trim code for 45, 50 and 55 % input duty at 1 GHz
* cells: ckbuf bias dccbias dcc
* op: homotopy allowed
*
* Three copies of the lane's phase path run side by side, one per input duty, on
* one shared bias cell (dccbias, as the lane's four dcc share one), whose vbi
* comes from the lane's bias block fed 100 uA by the bench, as in the lane:
* a 50 ohm source (50 ps edges) -> ckbuf -> dcc -> 40 fF load (6 kit inverters
* Wn = 1 um, Wp = 2 um, 23 fF, standing for the pulse generator, retimer and
* detector inputs, plus 17 fF wire). The three dcc share the trim t4..t0, stepped
* over all 32 codes by the control loop (one transient a code). Duty is high time
* over period at vdd/2, taken on the dcc pins over periods 6 to 8.
* Printed figures (echo lines):
*   d50_pct_cNN       output duty at 50 % input, one line per code NN = 0..31
*   duty_in_45/50/55_pct  duty at the three dcc input pins (code 16 run)
*   code16_error_pct  output minus input duty at code 16, 50 % copy
*   range_up_pct, range_down_pct  d50 at code 31 less code 16, code 16 less code 0
*   step_max_pct, step_min_pct, nonmonotonic_steps  over the 31 code steps
*   best_code_45/55, best_duty_45/55_pct  the code nearest 50 % and its duty
*   tpd_rise/fall_c16_ps  input pin to output at vdd/2; tr/tf_out_c16_ps 20-80 %
*   tpd_rise_ps_cNN, tpd_fall_ps_cNN  the same delays of the 50 % copy at code NN
*   rise_spread_ps    max less min of the rising-edge delay over codes 0..31,
*                     worst of the three copies (the edge the code must not move)
*   fall_spread_ps    the same for the falling edge, 50 % copy
*   cin_ff            charge into the 50 % copy's input over a rising half period / vdd
*   isup_per_dcc_ua   mean supply current of one dcc at 1 GHz, code 16 (the
*                     dccbias static current taken out)
*   iref_ua, vbn_v, vbp_v  reference current of the shared dccbias (static supply / 2:
*                     Iref and its copy into vbp) and bias voltages, at
*                     the DC operating point (input low)
*   tpd_rise_buf_c16_ps  the rising edge from the ckbuf's input (b50) to the dcc
*                     output at vdd/2, 50 % copy, code 16 (the delay the lane's
*                     timing plan sees: the ckbuf's delay into the dcc input included)
*   a_fall/rise_c16_ps  20-80 % ramps of the rising-edge ramp node a (50 % copy, code 16)
*   aq_rise_c16_ps    20-80 % rise of the falling-edge ramp node aq (50 % copy, code 16)
*   vsn_mid_v, vmn_mid_v  the pull-down's starved rail sn and mirror drain mn when a
*                     crosses vdd/2 falling (the pull-down mirror's headroom)
*   vspq_mid_v        the ramp mirror's drain spq when aq crosses vdd/2 rising
*                     (vdd - vspq_mid_v is the ramp mirror's headroom)
*   vnode_max_v, vnode_min_v  the highest and lowest voltage of any node of the
*                     50 % copy (its pins in and out, and a, b, sp, sn, mn, aq, bq,
*                     spq, c, nx) over periods 2 to 8, over every code run
*   vbn_min/max_v, vbp_min/max_v  bias-line bounce over two periods at code 16
* The measure lines of each run (hi50, pe50, ... with their trig/targ times) are
* printed too; they are the raw values behind the echo lines.

* ---- parameters
.param per = 1n
.param tedge = 50p
.param td = 200p
.param cwire = 17f
.param nload = 6
.param tstop = {td + 9*per}

* ---- sources
vsup vdd 0 {vdd}
* the three dcc copies draw from their own supply source, to read their current
vsupd vdc 0 {vdd}
vc45 s45 0 pulse(0 {vdd} {td} {tedge} {tedge} {0.45*per - tedge} {per})
vc50 s50 0 pulse(0 {vdd} {td} {tedge} {tedge} {0.50*per - tedge} {per})
vc55 s55 0 pulse(0 {vdd} {td} {tedge} {tedge} {0.55*per - tedge} {per})
r45 s45 b45 50
r50 s50 b50 50
r55 s55 b55 50
* trim bits, set by the control loop (0 or vdd)
vt0 t0 0 dc 0
vt1 t1 0 dc 0
vt2 t2 0 dc 0
vt3 t3 0 dc 0
vt4 t4 0 dc 0

* ---- DUT and its loads
* input drivers: the lane's clock buffer
xb45 b45 i45 vdd 0 ckbuf
xb50 b50 i50s vdd 0 ckbuf
xb55 b55 i55 vdd 0 ckbuf
* a 0 V sense source on the 50 % copy to integrate the charge into the dcc input
vsin i50s i50 0
* the shared bias of the three dcc (the lane's dccbias)
xbias vbi vbn vbp vdc 0 dccbias
* the lane's bias block, from the bench reference current, sets vbi (its vbn)
ibref vdd irefp 100u
xlb irefp vbi vbc_l vbm_l vdd 0 bias
cw_vbi vbi 0 15f
xd45 i45 o45 t0 t1 t2 t3 t4 vbn vbp vdc 0 dcc
xd50 i50 o50 t0 t1 t2 t3 t4 vbn vbp vdc 0 dcc
xd55 i55 o55 t0 t1 t2 t3 t4 vbn vbp vdc 0 dcc
xln45 ld45 o45 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={nload} ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp45 ld45 o45 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m={nload} ad=0.58 as=0.58 pd=4.58 ps=4.58
cw45 o45 0 {cwire}
xln50 ld50 o50 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={nload} ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp50 ld50 o50 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m={nload} ad=0.58 as=0.58 pd=4.58 ps=4.58
cw50 o50 0 {cwire}
xln55 ld55 o55 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={nload} ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp55 ld55 o55 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m={nload} ad=0.58 as=0.58 pd=4.58 ps=4.58
cw55 o55 0 {cwire}

* ---- analysis and measures: one transient a code
.tran 2p {tstop}
.control
set wr_singlescale
let code = 0
let nonmono = 0
let prev = -1
let stepmax = 0
let stepmin = 100
let best45 = 100
let best55 = 100
let code45 = -1
let code55 = -1
let d50_c0 = 0
let d50_c16 = 0
let d50_c31 = 0
let vsupv = 0
let v0 = 0
let v1 = 0
let v2 = 0
let v3 = 0
let v4 = 0
let duty_in_45 = 0
let duty_in_50 = 0
let duty_in_55 = 0
let tr_ps = 0
let tf_ps = 0
let tr_o_ps = 0
let tf_o_ps = 0
let cin = 0
let isup_ua = 0
let a_f_ps = 0
let a_r_ps = 0
let vsn_mid = 0
let vmn_mid = 0
let vspq_mid = 0
let aq_r_ps = 0
let rbuf_ps = 0
let vnmax = -1
let vnmin = 10
let vbn_min = 0
let vbn_max = 0
let vbp_min = 0
let vbp_max = 0
let iref = 0
let rmin50 = 1
let rmax50 = 0
let rmin45 = 1
let rmax45 = 0
let rmin55 = 1
let rmax55 = 0
let fmin50 = 1
let fmax50 = 0
let vbnv = 0
let vbpv = 0
* thresholds from the corner's supply, kept as strings (a vector lives in its plot)
op
let vsupv = op1.v(vdd)
let iref = -op1.i(vsupd)/2*1e6
let vbnv = op1.v(vbn)
let vbpv = op1.v(vbp)
let vhv = vsupv/2
let v20v = 0.2*vsupv
let v80v = 0.8*vsupv
set vh = "$&vhv"
set v20 = "$&v20v"
set v80 = "$&v80v"
setplot const
while code < 32
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16)
  let v0 = b0*vsupv
  let v1 = b1*vsupv
  let v2 = b2*vsupv
  let v3 = b3*vsupv
  let v4 = b4*vsupv
  alter vt0 dc = $&v0
  alter vt1 dc = $&v1
  alter vt2 dc = $&v2
  alter vt3 dc = $&v3
  alter vt4 dc = $&v4
  run
  meas tran hi50 trig v(o50) val=$vh rise=6 targ v(o50) val=$vh fall=6
  meas tran pe50 trig v(o50) val=$vh rise=6 targ v(o50) val=$vh rise=8
  meas tran hi45 trig v(o45) val=$vh rise=6 targ v(o45) val=$vh fall=6
  meas tran pe45 trig v(o45) val=$vh rise=6 targ v(o45) val=$vh rise=8
  meas tran hi55 trig v(o55) val=$vh rise=6 targ v(o55) val=$vh fall=6
  meas tran pe55 trig v(o55) val=$vh rise=6 targ v(o55) val=$vh rise=8
  let d50 = 200*hi50/pe50
  let d45 = 200*hi45/pe45
  let d55 = 200*hi55/pe55
  echo "d50_pct_c$&code = $&d50"
  meas tran nmax0 max v(i50) from=2n
  meas tran nmin0 min v(i50) from=2n
  if nmax0 > vnmax
    let vnmax = nmax0
  end
  if nmin0 < vnmin
    let vnmin = nmin0
  end
  meas tran nmax1 max v(o50) from=2n
  meas tran nmin1 min v(o50) from=2n
  if nmax1 > vnmax
    let vnmax = nmax1
  end
  if nmin1 < vnmin
    let vnmin = nmin1
  end
  meas tran nmax2 max v(xd50.a) from=2n
  meas tran nmin2 min v(xd50.a) from=2n
  if nmax2 > vnmax
    let vnmax = nmax2
  end
  if nmin2 < vnmin
    let vnmin = nmin2
  end
  meas tran nmax3 max v(xd50.b) from=2n
  meas tran nmin3 min v(xd50.b) from=2n
  if nmax3 > vnmax
    let vnmax = nmax3
  end
  if nmin3 < vnmin
    let vnmin = nmin3
  end
  meas tran nmax4 max v(xd50.sp) from=2n
  meas tran nmin4 min v(xd50.sp) from=2n
  if nmax4 > vnmax
    let vnmax = nmax4
  end
  if nmin4 < vnmin
    let vnmin = nmin4
  end
  meas tran nmax5 max v(xd50.sn) from=2n
  meas tran nmin5 min v(xd50.sn) from=2n
  if nmax5 > vnmax
    let vnmax = nmax5
  end
  if nmin5 < vnmin
    let vnmin = nmin5
  end
  meas tran nmax6 max v(xd50.mn) from=2n
  meas tran nmin6 min v(xd50.mn) from=2n
  if nmax6 > vnmax
    let vnmax = nmax6
  end
  if nmin6 < vnmin
    let vnmin = nmin6
  end
  meas tran nmax7 max v(xd50.aq) from=2n
  meas tran nmin7 min v(xd50.aq) from=2n
  if nmax7 > vnmax
    let vnmax = nmax7
  end
  if nmin7 < vnmin
    let vnmin = nmin7
  end
  meas tran nmax8 max v(xd50.bq) from=2n
  meas tran nmin8 min v(xd50.bq) from=2n
  if nmax8 > vnmax
    let vnmax = nmax8
  end
  if nmin8 < vnmin
    let vnmin = nmin8
  end
  meas tran nmax9 max v(xd50.spq) from=2n
  meas tran nmin9 min v(xd50.spq) from=2n
  if nmax9 > vnmax
    let vnmax = nmax9
  end
  if nmin9 < vnmin
    let vnmin = nmin9
  end
  meas tran nmax10 max v(xd50.c) from=2n
  meas tran nmin10 min v(xd50.c) from=2n
  if nmax10 > vnmax
    let vnmax = nmax10
  end
  if nmin10 < vnmin
    let vnmin = nmin10
  end
  meas tran nmax11 max v(xd50.nx) from=2n
  meas tran nmin11 min v(xd50.nx) from=2n
  if nmax11 > vnmax
    let vnmax = nmax11
  end
  if nmin11 < vnmin
    let vnmin = nmin11
  end
  meas tran tr50 trig v(i50) val=$vh rise=6 targ v(o50) val=$vh rise=6
  meas tran tf50 trig v(i50) val=$vh fall=6 targ v(o50) val=$vh fall=6
  meas tran tr45 trig v(i45) val=$vh rise=6 targ v(o45) val=$vh rise=6
  meas tran tr55 trig v(i55) val=$vh rise=6 targ v(o55) val=$vh rise=6
  let tr50ps = tr50*1e12
  let tf50ps = tf50*1e12
  echo "tpd_rise_ps_c$&code = $&tr50ps"
  echo "tpd_fall_ps_c$&code = $&tf50ps"
  if tr50 < rmin50
    let rmin50 = tr50
  end
  if tr50 > rmax50
    let rmax50 = tr50
  end
  if tr45 < rmin45
    let rmin45 = tr45
  end
  if tr45 > rmax45
    let rmax45 = tr45
  end
  if tr55 < rmin55
    let rmin55 = tr55
  end
  if tr55 > rmax55
    let rmax55 = tr55
  end
  if tf50 < fmin50
    let fmin50 = tf50
  end
  if tf50 > fmax50
    let fmax50 = tf50
  end
  if abs(d45 - 50) < abs(best45 - 50)
    let best45 = d45
    let code45 = code
  end
  if abs(d55 - 50) < abs(best55 - 50)
    let best55 = d55
    let code55 = code
  end
  if code = 0
    let d50_c0 = d50
  end
  if code = 16
    let d50_c16 = d50
    meas tran tpd_rise trig v(i50) val=$vh rise=6 targ v(o50) val=$vh rise=6
    meas tran tpd_fall trig v(i50) val=$vh fall=6 targ v(o50) val=$vh fall=6
    meas tran hin45 trig v(i45) val=$vh rise=6 targ v(i45) val=$vh fall=6
    meas tran pin45 trig v(i45) val=$vh rise=6 targ v(i45) val=$vh rise=8
    meas tran hin50 trig v(i50) val=$vh rise=6 targ v(i50) val=$vh fall=6
    meas tran pin50 trig v(i50) val=$vh rise=6 targ v(i50) val=$vh rise=8
    meas tran hin55 trig v(i55) val=$vh rise=6 targ v(i55) val=$vh fall=6
    meas tran pin55 trig v(i55) val=$vh rise=6 targ v(i55) val=$vh rise=8
    meas tran tr_o trig v(o50) val=$v20 rise=6 targ v(o50) val=$v80 rise=6
    meas tran tf_o trig v(o50) val=$v80 fall=6 targ v(o50) val=$v20 fall=6
    meas tran qin integ i(vsin) from=5.18n to=5.68n
    meas tran isup avg i(vsupd) from=5.2n to=7.2n
    meas tran a_f trig v(xd50.a) val=$v80 fall=6 targ v(xd50.a) val=$v20 fall=6
    meas tran a_r trig v(xd50.a) val=$v20 rise=6 targ v(xd50.a) val=$v80 rise=6
    meas tran vsn_m find v(xd50.sn) when v(xd50.a)=$vh fall=6
    meas tran vmn_m find v(xd50.mn) when v(xd50.a)=$vh fall=6
    meas tran vspq_m find v(xd50.spq) when v(xd50.aq)=$vh rise=6
    meas tran aq_r trig v(xd50.aq) val=$v20 rise=6 targ v(xd50.aq) val=$v80 rise=6
    meas tran tpd_rbuf trig v(b50) val=$vh rise=6 targ v(o50) val=$vh rise=6
    meas tran vbn_lo min v(vbn) from=5.2n to=7.2n
    meas tran vbn_hi max v(vbn) from=5.2n to=7.2n
    meas tran vbp_lo min v(vbp) from=5.2n to=7.2n
    meas tran vbp_hi max v(vbp) from=5.2n to=7.2n
    let a_f_ps = a_f*1e12
    let a_r_ps = a_r*1e12
    let vsn_mid = vsn_m
    let vmn_mid = vmn_m
    let vspq_mid = vspq_m
    let aq_r_ps = aq_r*1e12
    let rbuf_ps = tpd_rbuf*1e12
    let vbn_min = vbn_lo
    let vbn_max = vbn_hi
    let vbp_min = vbp_lo
    let vbp_max = vbp_hi
    let duty_in_45 = 200*hin45/pin45
    let duty_in_50 = 200*hin50/pin50
    let duty_in_55 = 200*hin55/pin55
    let tr_ps = tpd_rise*1e12
    let tf_ps = tpd_fall*1e12
    let tr_o_ps = tr_o*1e12
    let tf_o_ps = tf_o*1e12
    let cin = qin/vsupv*1e15
    let isup_ua = (-isup*1e6 - 2*iref)/3
  end
  if code = 31
    let d50_c31 = d50
  end
  if prev > 0
    let st = d50 - prev
    if st < 0.0
      let nonmono = nonmono + 1
    end
    if st > stepmax
      let stepmax = st
    end
    if st < stepmin
      let stepmin = st
    end
  end
  let prev = d50
  let code = code + 1
end
let err16 = d50_c16 - duty_in_50
let rng_up = d50_c31 - d50_c16
let rng_dn = d50_c16 - d50_c0
let rsp = (rmax50 - rmin50)*1e12
if (rmax45 - rmin45)*1e12 > rsp
  let rsp = (rmax45 - rmin45)*1e12
end
if (rmax55 - rmin55)*1e12 > rsp
  let rsp = (rmax55 - rmin55)*1e12
end
let fsp = (fmax50 - fmin50)*1e12
echo "rise_spread_ps = $&rsp"
echo "fall_spread_ps = $&fsp"
echo "duty_in_45_pct = $&duty_in_45"
echo "duty_in_50_pct = $&duty_in_50"
echo "duty_in_55_pct = $&duty_in_55"
echo "code16_error_pct = $&err16"
echo "range_up_pct = $&rng_up"
echo "range_down_pct = $&rng_dn"
echo "step_max_pct = $&stepmax"
echo "step_min_pct = $&stepmin"
echo "nonmonotonic_steps = $&nonmono"
echo "best_code_45 = $&code45"
echo "best_duty_45_pct = $&best45"
echo "best_code_55 = $&code55"
echo "best_duty_55_pct = $&best55"
echo "tpd_rise_c16_ps = $&tr_ps"
echo "tpd_fall_c16_ps = $&tf_ps"
echo "tr_out_c16_ps = $&tr_o_ps"
echo "tf_out_c16_ps = $&tf_o_ps"
echo "cin_ff = $&cin"
echo "isup_per_dcc_ua = $&isup_ua"
echo "iref_ua = $&iref"
echo "vbn_v = $&vbnv"
echo "vbp_v = $&vbpv"
echo "a_fall_c16_ps = $&a_f_ps"
echo "a_rise_c16_ps = $&a_r_ps"
echo "vsn_mid_v = $&vsn_mid"
echo "vmn_mid_v = $&vmn_mid"
echo "vspq_mid_v = $&vspq_mid"
echo "aq_rise_c16_ps = $&aq_r_ps"
echo "tpd_rise_buf_c16_ps = $&rbuf_ps"
echo "vnode_max_v = $&vnmax"
echo "vnode_min_v = $&vnmin"
echo "vbn_min_v = $&vbn_min"
echo "vbn_max_v = $&vbn_max"
echo "vbp_min_v = $&vbp_min"
echo "vbp_max_v = $&vbp_max"
.endc

* ---- measures: printed by the control loop above
.end
