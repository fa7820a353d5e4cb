* ckdly bench: delay of both edges against the 4-bit code, in the lane's clock path
* cells: ckbuf ckdly bias dccbias dcc
*
* One copy of a phase path as the lane would carry it with the trim in place:
* a 50 ohm source (1 GHz, 50 % duty, 50 ps 0-100 % edges) -> ckbuf -> ckdly ->
* its next stage, a dcc at code 16 (no correction) on its own dccbias, whose vbi
* comes from the lane's bias block fed 100 uA by the bench (as dcc_tb), plus
* 10 fF of wire on the ckdly output. The dcc carries dcc_tb's 40 fF load (6 kit
* inverters Wn = 1 um, Wp = 2 um and 17 fF of wire). The ckdly draws from its
* own supply source, to read its current alone. The code s3..s0 is stepped over
* 0..15 (one transient a code, in one session). Figures are taken on the sixth
* period and after (the start-up has settled); thresholds follow the corner's
* supply.
* Printed figures (echo lines):
*   tpd_rise_ps_cNN, tpd_fall_ps_cNN  ckdly input pin to output at vdd/2, rising
*                     and falling, one line each per code NN = 0..15
*   duty_out_pct_cNN  ckdly output duty at vdd/2 (periods 6 to 8)
*   step_max_ps, step_min_ps  largest and smallest code step of either edge
*   nonmonotonic_steps  steps (of either edge) whose delay does not grow
*   range_rise_ps, range_fall_ps  delay at code 15 less code 0
*   centre_rise_ps, centre_fall_ps  delay at code 8 less code 0 (where the
*                     range's centre code sits)
*   duty_change_pct   ckdly output duty at code 15 less code 0
*   duty_in_pct       duty at the ckdly input pin (code 0 run)
*   tr_out_ps, tf_out_ps  20-80 % edges of the ckdly output at code 8;
*   tr_out_max_ps, tf_out_max_ps  the slowest over the 16 codes
*   cin_ff            charge into the ckdly input pin over the rising half
*                     period around its rising edge / vdd (code 8)
*   isup_ua_c0, isup_ua_c8, isup_ua_c15  mean supply current of the ckdly at
*                     1 GHz (its output load included), codes 0, 8, 15
*   dcc_tpd_rise_ps, dcc_tpd_fall_ps  the dcc's own delays at code 8 (a check
*                     that the dcc behaves as on dcc_tb)
* The measure lines of each run (tr, tf, hi, pe, ... with their trig/targ
* times) are printed too; they are the raw values behind the echo lines.

* ---- parameters
.param per = 1n
.param tedge = 50p
.param td = 200p
.param cwire = 10f
.param cwdcc = 17f
.param nload = 6
.param tstop = {td + 9*per}

* ---- sources
vsup vdd 0 {vdd}
* the ckdly draws from its own supply source
vsupk vdk 0 {vdd}
vclk src 0 pulse(0 {vdd} {td} {tedge} {tedge} {0.5*per - tedge} {per})
rsrc src bin 50
* trim bits of the ckdly, set by the control loop (0 or vdd)
vs0 s0 0 dc 0
vs1 s1 0 dc 0
vs2 s2 0 dc 0
vs3 s3 0 dc 0
* the dcc at code 16: t4 high, t3..t0 low
vt0 t0 0 dc 0
vt1 t1 0 dc 0
vt2 t2 0 dc 0
vt3 t3 0 dc 0
vt4 t4 0 dc {vdd}

* ---- DUT and its loads
* input driver: the lane's clock buffer
xbuf bin dis vdd 0 ckbuf
* a 0 V sense source to integrate the charge into the ckdly input
vsin dis di 0
xdut di do s0 s1 s2 s3 vdk 0 ckdly
cw_do do 0 {cwire}
* next stage: a dcc at code 16 on its own dccbias, biased as in dcc_tb
ibref vdd irefp 100u
xlb irefp vbi vbc_l vbm_l vdd 0 bias
cw_vbi vbi 0 15f
xdb vbi vbn vbp vdd 0 dccbias
xdcc do ko t0 t1 t2 t3 t4 vbn vbp vdd 0 dcc
xln ld ko 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={nload} ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp ld ko vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m={nload} ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_ko ko 0 {cwdcc}

* ---- analysis and measures: one transient a code
.tran 1p {tstop}
.control
set wr_singlescale
let code = 0
let nonmono = 0
let stepmax = 0
let stepmin = 100
let prevr = -1
let prevf = -1
let r0 = 0
let f0 = 0
let r8 = 0
let f8 = 0
let r15 = 0
let f15 = 0
let d0 = 0
let d15 = 0
let din = 0
let tro = 0
let tfo = 0
let tromax = 0
let tfomax = 0
let cin = 0
let i0 = 0
let i8 = 0
let i15 = 0
let dccr = 0
let dccf = 0
let v0 = 0
let v1 = 0
let v2 = 0
let v3 = 0
let tw0 = 0
let tw1 = 0
let vsupv = 0
op
let vsupv = op1.v(vdd)
let vhv = vsupv/2
let v20v = 0.2*vsupv
let v80v = 0.8*vsupv
set vh = "$&vhv"
set v20 = "$&v20v"
set v80 = "$&v80v"
setplot const
while code < 16
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8)
  let v0 = b0*vsupv
  let v1 = b1*vsupv
  let v2 = b2*vsupv
  let v3 = b3*vsupv
  alter vs0 dc = $&v0
  alter vs1 dc = $&v1
  alter vs2 dc = $&v2
  alter vs3 dc = $&v3
  run
  meas tran tr trig v(di) val=$vh rise=6 targ v(do) val=$vh rise=6
  meas tran tf trig v(di) val=$vh fall=6 targ v(do) val=$vh fall=6
  meas tran hi trig v(do) val=$vh rise=6 targ v(do) val=$vh fall=6
  meas tran pe trig v(do) val=$vh rise=6 targ v(do) val=$vh rise=8
  meas tran tro_c trig v(do) val=$v20 rise=6 targ v(do) val=$v80 rise=6
  meas tran tfo_c trig v(do) val=$v80 fall=6 targ v(do) val=$v20 fall=6
  meas tran isup avg i(vsupk) from=5.2n to=7.2n
  let trps = tr*1e12
  let tfps = tf*1e12
  let duty = 200*hi/pe
  let isua = -isup*1e6
  echo "tpd_rise_ps_c$&code = $&trps"
  echo "tpd_fall_ps_c$&code = $&tfps"
  echo "duty_out_pct_c$&code = $&duty"
  if tro_c > tromax
    let tromax = tro_c
  end
  if tfo_c > tfomax
    let tfomax = tfo_c
  end
  if code > 0
    let sr = trps - prevr
    let sf = tfps - prevf
    if sr <= 0.0
      let nonmono = nonmono + 1
    end
    if sf <= 0.0
      let nonmono = nonmono + 1
    end
    if sr > stepmax
      let stepmax = sr
    end
    if sf > stepmax
      let stepmax = sf
    end
    if sr < stepmin
      let stepmin = sr
    end
    if sf < stepmin
      let stepmin = sf
    end
  end
  let prevr = trps
  let prevf = tfps
  if code = 0
    let r0 = trps
    let f0 = tfps
    let d0 = duty
    let i0 = isua
    meas tran hin trig v(di) val=$vh rise=6 targ v(di) val=$vh fall=6
    meas tran pin trig v(di) val=$vh rise=6 targ v(di) val=$vh rise=8
    let din = 200*hin/pin
  end
  if code = 8
    let r8 = trps
    let f8 = tfps
    let i8 = isua
    let tro = tro_c*1e12
    let tfo = tfo_c*1e12
    meas tran tx6 when v(di)=$vh rise=6
    let tw0 = tx6 - 100e-12
    let tw1 = tx6 + 400e-12
    meas tran qin integ i(vsin) from=$&tw0 to=$&tw1
    let cin = qin/vsupv*1e15
    meas tran dtr trig v(do) val=$vh rise=6 targ v(ko) val=$vh rise=6
    meas tran dtf trig v(do) val=$vh fall=6 targ v(ko) val=$vh fall=6
    let dccr = dtr*1e12
    let dccf = dtf*1e12
  end
  if code = 15
    let r15 = trps
    let f15 = tfps
    let d15 = duty
    let i15 = isua
  end
  let code = code + 1
end
let rr = r15 - r0
let rf = f15 - f0
let cr = r8 - r0
let cf = f8 - f0
let dchg = d15 - d0
let tromaxps = tromax*1e12
let tfomaxps = tfomax*1e12
echo "step_max_ps = $&stepmax"
echo "step_min_ps = $&stepmin"
echo "nonmonotonic_steps = $&nonmono"
echo "range_rise_ps = $&rr"
echo "range_fall_ps = $&rf"
echo "centre_rise_ps = $&cr"
echo "centre_fall_ps = $&cf"
echo "duty_change_pct = $&dchg"
echo "duty_in_pct = $&din"
echo "tpd_rise_c8_ps = $&r8"
echo "tpd_fall_c8_ps = $&f8"
echo "tr_out_ps = $&tro"
echo "tf_out_ps = $&tfo"
echo "tr_out_max_ps = $&tromaxps"
echo "tf_out_max_ps = $&tfomaxps"
echo "cin_ff = $&cin"
echo "isup_ua_c0 = $&i0"
echo "isup_ua_c8 = $&i8"
echo "isup_ua_c15 = $&i15"
echo "dcc_tpd_rise_ps = $&dccr"
echo "dcc_tpd_fall_ps = $&dccf"
.endc

* ---- measures: printed by the control loop above
.end
