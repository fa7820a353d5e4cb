* postcell bench: tap current at every code 0..15, steps, monotonicity, MSB:LSB split
* cells: postcell bias term
*
* xp: the lane's loads: mp, lp at vdd and mn, ln at vdd - 0.5 V (the CML levels of a
* cmlmux4, each through the mux's 440 ohm load), so the whole tap goes into outn;
* outputs into the pads (term, 50 ohm to vdd, 200 fF). The thermometer code comes
* from DC sources t_i = vdd for i < code. The code is stepped by alterparam.
* xs: code 15, MSB pair on (mp high), LSB pair the other way (ln high), outputs held
* at vdd - 0.2 V: outn carries the MSB share, outp the LSB share.
* xq: code 15, only the MSB sub-cell switches: mp/mn complementary CML edges at
* 4 GBd (swing vswt, 80 ps ramps, each through 440 ohm), the LSB pair held (lp high,
* ln low, through 440 ohm), both outputs at the lowest pad voltage (vdd - 0.45 V).
* The LSB share of the tail, from the four switch currents at every time point,
* shows whether the 2:1 split moves while the MSB sub-cell switches.

* ---- parameters
.param code = 0
.param vsw = 0.5
.param rmux = 440
.param vswt = 0.55
.param tr = 80p

* ---- sources
vsup vdd 0 {vdd}
iref vdd iref 100u
vhi hi_s 0 {vdd}
vlo lo_s 0 {vdd - vsw}
rmp hi_s mp {rmux}
rlp hi_s lp {rmux}
rmn lo_s mn {rmux}
rln lo_s ln {rmux}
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
vhold hold 0 {vdd - 0.2}
* xq: MSB edges, LSB held, outputs at the lowest pad voltage
vqp qp_s 0 pulse({vdd} {vdd - vswt} 1n {tr} {tr} {250p - tr} 500p)
vqn qn_s 0 pulse({vdd - vswt} {vdd} 1n {tr} {tr} {250p - tr} 500p)
rqp qp_s qmp {rmux}
rqn qn_s qmn {rmux}
rql hi_s qlp {rmux}
rqm lo_s qln {rmux}
vqo qo 0 {vdd - 0.45}

* ---- DUT and its loads
xbias iref vbn vbc vbm vdd 0 bias
xp mp mn lp ln sp sn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vbn vbc 0 postcell
vsp sp padp 0
vsn sn padn 0
xterm padp padn vdd term
rfp padp vdd 50
rfn padn vdd 50
cpp padp 0 200f
cpn padn 0 200f
* xs: split at code 15 (every t_i at vdd)
vssp hold xsp 0
vssn hold xsn 0
xs hi_s lo_s lo_s hi_s xsp xsn vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vbn vbc 0 postcell
* xq: the split while only the MSB sub-cell switches
xq qmp qmn qlp qln qo qo vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vbn vbc 0 postcell

* ---- analysis
.control
let icode = vector(16)
alterparam code = 0
reset
op
let icode[0] = i(vsn)
alterparam code = 1
reset
op
let icode[1] = i(vsn)
alterparam code = 2
reset
op
let icode[2] = i(vsn)
alterparam code = 3
reset
op
let icode[3] = i(vsn)
alterparam code = 4
reset
op
let icode[4] = i(vsn)
alterparam code = 5
reset
op
let icode[5] = i(vsn)
alterparam code = 6
reset
op
let icode[6] = i(vsn)
alterparam code = 7
reset
op
let icode[7] = i(vsn)
alterparam code = 8
reset
op
let icode[8] = i(vsn)
alterparam code = 9
reset
op
let icode[9] = i(vsn)
alterparam code = 10
reset
op
let icode[10] = i(vsn)
alterparam code = 11
reset
op
let icode[11] = i(vsn)
alterparam code = 12
reset
op
let icode[12] = i(vsn)
alterparam code = 13
reset
op
let icode[13] = i(vsn)
alterparam code = 14
reset
op
let icode[14] = i(vsn)
alterparam code = 15
reset
op
let icode[15] = i(vsn)

* ---- measures
* the sense source reads the current out of padn into the cell as negative
let icode = -icode
let ilsb = icode[15]/15
let dnl_max = 0
let nmono = 0
let mono = 1
let ic = icode[0]*1e3
echo "i_code00_ma = $&ic"
let ic = icode[1]*1e3
echo "i_code01_ma = $&ic"
let ic = icode[2]*1e3
echo "i_code02_ma = $&ic"
let ic = icode[3]*1e3
echo "i_code03_ma = $&ic"
let ic = icode[4]*1e3
echo "i_code04_ma = $&ic"
let ic = icode[5]*1e3
echo "i_code05_ma = $&ic"
let ic = icode[6]*1e3
echo "i_code06_ma = $&ic"
let ic = icode[7]*1e3
echo "i_code07_ma = $&ic"
let ic = icode[8]*1e3
echo "i_code08_ma = $&ic"
let ic = icode[9]*1e3
echo "i_code09_ma = $&ic"
let ic = icode[10]*1e3
echo "i_code10_ma = $&ic"
let ic = icode[11]*1e3
echo "i_code11_ma = $&ic"
let ic = icode[12]*1e3
echo "i_code12_ma = $&ic"
let ic = icode[13]*1e3
echo "i_code13_ma = $&ic"
let ic = icode[14]*1e3
echo "i_code14_ma = $&ic"
let ic = icode[15]*1e3
echo "i_code15_ma = $&ic"
let st = (icode[1] - icode[0])
let dnl = abs(st/ilsb - 1)
if dnl > dnl_max
let dnl_max = dnl
end
if st > 0
if mono > 0
let nmono = nmono + 1
end
else
let mono = 0
end
let st = (icode[2] - icode[1])
let dnl = abs(st/ilsb - 1)
if dnl > dnl_max
let dnl_max = dnl
end
if st > 0
if mono > 0
let nmono = nmono + 1
end
else
let mono = 0
end
let st = (icode[3] - icode[2])
let dnl = abs(st/ilsb - 1)
if dnl > dnl_max
let dnl_max = dnl
end
if st > 0
if mono > 0
let nmono = nmono + 1
end
else
let mono = 0
end
let st = (icode[4] - icode[3])
let dnl = abs(st/ilsb - 1)
if dnl > dnl_max
let dnl_max = dnl
end
if st > 0
if mono > 0
let nmono = nmono + 1
end
else
let mono = 0
end
let st = (icode[5] - icode[4])
let dnl = abs(st/ilsb - 1)
if dnl > dnl_max
let dnl_max = dnl
end
if st > 0
if mono > 0
let nmono = nmono + 1
end
else
let mono = 0
end
let st = (icode[6] - icode[5])
let dnl = abs(st/ilsb - 1)
if dnl > dnl_max
let dnl_max = dnl
end
if st > 0
if mono > 0
let nmono = nmono + 1
end
else
let mono = 0
end
let st = (icode[7] - icode[6])
let dnl = abs(st/ilsb - 1)
if dnl > dnl_max
let dnl_max = dnl
end
if st > 0
if mono > 0
let nmono = nmono + 1
end
else
let mono = 0
end
let st = (icode[8] - icode[7])
let dnl = abs(st/ilsb - 1)
if dnl > dnl_max
let dnl_max = dnl
end
if st > 0
if mono > 0
let nmono = nmono + 1
end
else
let mono = 0
end
let st = (icode[9] - icode[8])
let dnl = abs(st/ilsb - 1)
if dnl > dnl_max
let dnl_max = dnl
end
if st > 0
if mono > 0
let nmono = nmono + 1
end
else
let mono = 0
end
let st = (icode[10] - icode[9])
let dnl = abs(st/ilsb - 1)
if dnl > dnl_max
let dnl_max = dnl
end
if st > 0
if mono > 0
let nmono = nmono + 1
end
else
let mono = 0
end
let st = (icode[11] - icode[10])
let dnl = abs(st/ilsb - 1)
if dnl > dnl_max
let dnl_max = dnl
end
if st > 0
if mono > 0
let nmono = nmono + 1
end
else
let mono = 0
end
let st = (icode[12] - icode[11])
let dnl = abs(st/ilsb - 1)
if dnl > dnl_max
let dnl_max = dnl
end
if st > 0
if mono > 0
let nmono = nmono + 1
end
else
let mono = 0
end
let st = (icode[13] - icode[12])
let dnl = abs(st/ilsb - 1)
if dnl > dnl_max
let dnl_max = dnl
end
if st > 0
if mono > 0
let nmono = nmono + 1
end
else
let mono = 0
end
let st = (icode[14] - icode[13])
let dnl = abs(st/ilsb - 1)
if dnl > dnl_max
let dnl_max = dnl
end
if st > 0
if mono > 0
let nmono = nmono + 1
end
else
let mono = 0
end
let st = (icode[15] - icode[14])
let dnl = abs(st/ilsb - 1)
if dnl > dnl_max
let dnl_max = dnl
end
if st > 0
if mono > 0
let nmono = nmono + 1
end
else
let mono = 0
end
let step_ua = ilsb*1e6
let i15_ma = icode[15]*1e3
let i0_ua = icode[0]*1e6
echo "i_full_ma = $&i15_ma"
echo "i_code0_ua = $&i0_ua"
echo "step_mean_ua = $&step_ua"
echo "dnl_max_lsb = $&dnl_max"
echo "monotonic_steps = $&nmono"
* split at code 15 (the last op above ran at code 15 for xp; xs is always at 15)
let imsb = i(vssn)
let ilsb2 = i(vssp)
let frac_msb = imsb/(imsb + ilsb2)
let imsb_ma = imsb*1e3
let ilsb_ma = ilsb2*1e3
echo "split_msb_ma = $&imsb_ma"
echo "split_lsb_ma = $&ilsb_ma"
echo "split_msb_fraction = $&frac_msb"

* split while only the MSB sub-cell switches
save @m.xq.xmn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xq.xmp.msky130_fd_pr__nfet_01v8_lvt[id] @m.xq.xln.msky130_fd_pr__nfet_01v8_lvt[id] @m.xq.xlp.msky130_fd_pr__nfet_01v8_lvt[id]
tran 1p 3n
let iq_l = @m.xq.xln.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xq.xlp.msky130_fd_pr__nfet_01v8_lvt[id]
let iq_m = @m.xq.xmn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xq.xmp.msky130_fd_pr__nfet_01v8_lvt[id]
let share_l = iq_l/(iq_l + iq_m)
meas tran sh_avg avg share_l from=1.5n to=3n
meas tran sh_min min share_l from=1.5n to=3n
meas tran sh_max max share_l from=1.5n to=3n
meas tran sh_set avg share_l from=1.9n to=2n
meas tran il_avg avg iq_l from=1.5n to=3n
meas tran il_min min iq_l from=1.5n to=3n
meas tran il_max max iq_l from=1.5n to=3n
let il_ripple_pct = 100*(il_max - il_min)/il_avg
echo "switching_lsb_current_ripple_pct = $&il_ripple_pct"
let il_avg_ma = il_avg*1e3
echo "switching_lsb_share_mean = $&sh_avg"
echo "switching_lsb_share_min = $&sh_min"
echo "switching_lsb_share_max = $&sh_max"
echo "switching_lsb_share_settled = $&sh_set"
echo "switching_lsb_current_mean_ma = $&il_avg_ma"
.endc
.end
