* dcc7 bench: duty out against the 7-bit trim code for 45, 50 and 55 % input duty at 1 GHz
* cells: ckbuf bias dccbias dcc7
*
* The lane's dcc bench (benches/blocks/dcc_tb.sp) with the dcc7 variant and its
* 7-bit code: code7 = 4 x code5 + 2 f1 + f0 (code5 = t4..t0), stepped by the
* control loop from cfirst to clast in steps of cstride, at every code inside
* the window dlo .. dhi, and always at clast (the 'let' lines marked CODE RANGE
* below; as committed the deck runs all 128 codes, one transient a code, about
* 11 s a code single-threaded). A run over fewer codes (stride 4 with a dense
* window, or a mismatch run over codes 60 .. 72) is this deck with those lines
* changed, written into the run folder.
* Three copies of the lane's phase path run side by side, one per input duty, on
* one shared bias cell (dccbias), whose vbi comes from the lane's bias block fed
* 100 uA by the bench, as in the lane: a 50 ohm source (50 ps edges) -> ckbuf ->
* dcc7 -> 40 fF load (6 kit inverters Wn = 1 um, Wp = 2 um, 23 fF, plus 17 fF
* wire). Duty is high time over period at vdd/2, taken on the dcc7 pins over
* periods 6 to 8.
* Printed figures (echo lines; LSB = one code7 step, a quarter of a dcc code):
*   d50_pct_cNN       output duty at 50 % input, one line per code NN
*   tpd_rise_ps_cNN, tpd_fall_ps_cNN  input pin to output at vdd/2, 50 % copy
*   duty_in_45/50/55_pct  duty at the three dcc7 input pins (code 64 run)
*   code64_error_pct  output minus input duty at code 64 (= dcc code 16), 50 % copy
*   range_up_pct, range_down_pct  d50 at the last code less code 64, code 64 less
*                     the first code (when code 64 is in the run)
*   lsb_mean_pct      (d50 at the last code - d50 at the first) / (codes spanned)
*   step_pct_cNN      (d50 at NN - d50 at the code run before) / codes between
*   step_max_pct, step_min_pct, nonmonotonic_steps  over the run's code steps
*   dnl_max_lsb, dnl_min_lsb  step / lsb_mean_pct - 1, largest and smallest
*   fine_step_max_pct, fine_step_min_pct  the same over the steps that switch
*                     f0 or f1 alone (one-code steps into a code7 not a multiple of 4)
*   coarse_step_max_pct, coarse_step_min_pct  over the one-code steps into a
*                     multiple of 4 (a carry into t0..t4, the fine legs switched off)
*   best_code_45/55, best_duty_45/55_pct  the code nearest 50 % and its duty
*   tpd_rise/fall_c64_ps  input pin to output at vdd/2; tr/tf_out_c64_ps 20-80 %
*   rise_spread_ps    max less min of the rising-edge delay over the run's codes,
*                     worst of the three copies (the edge the code must not move)
*   fall_spread_ps    the same for the falling edge, 50 % copy
*   cin_ff            charge into the 50 % copy's input over a rising half period / vdd
*   isup_per_dcc_ua   mean supply current of one dcc7 at 1 GHz, code 64 (the
*                     dccbias static current taken out)
*   iref_ua, vbn_v, vbp_v  reference current of the shared dccbias and bias
*                     voltages at the DC operating point (input low)
*   a_fall/rise_c64_ps, vsn/vsp_mid_v, vmn/vmp_mid_v, vbn/vbp_min/max_v  as the
*                     dcc bench's c16 figures, at code 64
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
* trim bits f0, f1 (fine) and t0..t4, set by the control loop (0 or vdd)
vf0 f0 0 dc 0
vf1 f1 0 dc 0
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
xd45 i45 o45 f0 f1 t0 t1 t2 t3 t4 vbn vbp vdc 0 dcc7
xd50 i50 o50 f0 f1 t0 t1 t2 t3 t4 vbn vbp vdc 0 dcc7
xd55 i55 o55 f0 f1 t0 t1 t2 t3 t4 vbn vbp vdc 0 dcc7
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
* CODE RANGE: first code, last code, stride outside the dense window, and the
* dense window dlo .. dhi run at every code (the last code is always run)
let cfirst = 0
let clast = 127
let cstride = 1
let dlo = 0
let dhi = 0
let pcode = -1
let code = cfirst
let nonmono = 0
let prev = -1
let stepmax = 0
let stepmin = 100
let fmaxst = 0
let fminst = 100
let cmaxst = 0
let cminst = 100
let d50_first = 0
let d50_last = 0
let has64 = 0
let vf0v = 0
let vf1v = 0
let best45 = 100
let best55 = 100
let code45 = -1
let code55 = -1
let d50_c0 = 0
let d50_c64 = 0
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
let vsp_mid = 0
let vmp_mid = 0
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
while code <= clast
  let g0 = code - 2*floor(code/2)
  let g1 = floor(code/2) - 2*floor(code/4)
  let c5 = floor(code/4)
  let b0 = c5 - 2*floor(c5/2)
  let b1 = floor(c5/2) - 2*floor(c5/4)
  let b2 = floor(c5/4) - 2*floor(c5/8)
  let b3 = floor(c5/8) - 2*floor(c5/16)
  let b4 = floor(c5/16)
  let vf0v = g0*vsupv
  let vf1v = g1*vsupv
  let v0 = b0*vsupv
  let v1 = b1*vsupv
  let v2 = b2*vsupv
  let v3 = b3*vsupv
  let v4 = b4*vsupv
  alter vf0 dc = $&vf0v
  alter vf1 dc = $&vf1v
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
  if code = cfirst
    let d50_first = d50
  end
  let d50_last = d50
  if code = 64
    let d50_c64 = d50
    let has64 = 1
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
    meas tran vsp_m find v(xd50.sp) when v(xd50.a)=$vh rise=6
    meas tran vmp_m find v(xd50.mp) when v(xd50.a)=$vh rise=6
    meas tran vbn_lo min v(vbn) from=5.2n to=7.2n
    meas tran vbn_hi max v(vbn) from=5.2n to=7.2n
    meas tran vbp_lo min v(vbp) from=5.2n to=7.2n
    meas tran vbp_hi max v(vbp) from=5.2n to=7.2n
    let a_f_ps = a_f*1e12
    let a_r_ps = a_r*1e12
    let vsn_mid = vsn_m
    let vmn_mid = vmn_m
    let vsp_mid = vsp_m
    let vmp_mid = vmp_m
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
  if prev > 0
    let st = (d50 - prev)/(code - pcode)
    echo "step_pct_c$&code = $&st"
    if st < 0.0
      let nonmono = nonmono + 1
    end
    if st > stepmax
      let stepmax = st
    end
    if st < stepmin
      let stepmin = st
    end
    if code - pcode > 1
      let g0 = 0
    else
      if g0 + g1 > 0
        let g0 = 1
      else
        let g0 = 2
      end
    end
    if g0 = 1
      if st > fmaxst
        let fmaxst = st
      end
      if st < fminst
        let fminst = st
      end
    end
    if g0 = 2
      if st > cmaxst
        let cmaxst = st
      end
      if st < cminst
        let cminst = st
      end
    end
  end
  let prev = d50
  let pcode = code
  if code >= dlo & code < dhi
    let code = code + 1
  else
    let code = code + cstride
  end
  if code > clast & pcode < clast
    let code = clast
  end
end
let lsb = (d50_last - d50_first)/(clast - cfirst)
let dnlmax = stepmax/lsb - 1
let dnlmin = stepmin/lsb - 1
echo "lsb_mean_pct = $&lsb"
echo "dnl_max_lsb = $&dnlmax"
echo "dnl_min_lsb = $&dnlmin"
echo "fine_step_max_pct = $&fmaxst"
echo "fine_step_min_pct = $&fminst"
echo "coarse_step_max_pct = $&cmaxst"
echo "coarse_step_min_pct = $&cminst"
if has64 > 0
  let err64 = d50_c64 - duty_in_50
  let rng_up = d50_last - d50_c64
  let rng_dn = d50_c64 - d50_first
  echo "code64_error_pct = $&err64"
  echo "range_up_pct = $&rng_up"
  echo "range_down_pct = $&rng_dn"
end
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
echo "step_max_pct = $&stepmax"
echo "step_min_pct = $&stepmin"
echo "nonmonotonic_steps = $&nonmono"
echo "best_code_45 = $&code45"
echo "best_duty_45_pct = $&best45"
echo "best_code_55 = $&code55"
echo "best_duty_55_pct = $&best55"
echo "tpd_rise_c64_ps = $&tr_ps"
echo "tpd_fall_c64_ps = $&tf_ps"
echo "tr_out_c64_ps = $&tr_o_ps"
echo "tf_out_c64_ps = $&tf_o_ps"
echo "cin_ff = $&cin"
echo "isup_per_dcc_ua = $&isup_ua"
echo "iref_ua = $&iref"
echo "vbn_v = $&vbnv"
echo "vbp_v = $&vbpv"
echo "a_fall_c64_ps = $&a_f_ps"
echo "a_rise_c64_ps = $&a_r_ps"
echo "vsn_mid_v = $&vsn_mid"
echo "vmn_mid_v = $&vmn_mid"
echo "vsp_mid_v = $&vsp_mid"
echo "vmp_mid_v = $&vmp_mid"
echo "vbn_min_v = $&vbn_min"
echo "vbn_max_v = $&vbn_max"
echo "vbp_min_v = $&vbp_min"
echo "vbp_max_v = $&vbp_max"
.endc

* ---- measures: printed by the control loop above
.end
