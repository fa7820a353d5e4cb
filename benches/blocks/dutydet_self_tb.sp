* dutydet_self_tb: the duty detector with both inputs on one corrected phase, per-phase offset
* cells: ckbuf bias dccbias dcc dutydet
* op: homotopy allowed
*   (the .ic on the filter nodes below: the operating point may need gmin stepping)
*
* With ckp = ckn = kq the detector compares the average of kq with the average of
* not(kq) (its ckn path inverts): vp - vn = (2 Dq - 1) vdd, so up says whether
* phase q alone is above or below 50 % duty. Four copies run side by side, one
* per phase q = 0, 90, 180, 270: a bench source -> 50 ohm -> ckbuf -> dcc (code
* 16; the four dcc on one dccbias, whose vbi comes from the lane's bias block
* fed 100 uA, as in benches/blocks/dcc_tb.sp) -> kq -> dutydet(kq, kq, clkw).
* kq also carries the rest of a phase net's load: 4 kit inverters (Wn = 1 um,
* Wp = 2 um) and 17 fF of wire, with the detector's two pins about 40 fF (the
* dcc's design load). Phase q's source crosses 50 % rising at 1 ns + q x 250 ps
* and the word clock's at 0.5 ns (the clock-path bench's timing), so each
* copy's detector decides at the phase of its own phase's ripple that the lane
* gives it. The word clock (125 MHz, 50 ohm, 50 ps edges) goes through one
* ckbuf to the four clk pins (plus 8 fF of wire). up drives one CMOS gate and 1 fF.
*
* Sources: each phase is a sine compared with a level, vdd/2 (1 + tanh(k (sin(2 pi
* (t - tq) / T) - cos(pi D)))), k = 8 (about 45 ps 10-90 % edges), so its duty D
* (at vdd/2, exactly) follows a control node without steps. D = 50 % + o_q + r(t),
* o_q a per-copy offset and r(t) a shared ramp, both in % of duty.
* Two transients, one netlist (the same mismatch draws in both):
*   1. 12 ns at o_q = 0 and r = 0: the duty of each pin kq at code 16 (from its 8th rise),
*      d_pin_q_pct; then o_q = 50 % - d_pin_q_pct, so each pin sits at 50 % when
*      r = 0 (the chain's duty gain is 1: the dcc's falling edge follows its input's).
*   2. 180 ns: r holds rlo = -0.6 % to 10 ns, ramps to rhi = +1.4 % at 150 ns and
*      holds (off centre: the offsets found are mostly positive; a copy outside
*      the range does not flip and the run stops on that measure). The
*      filter nodes start (.ic) below the ramp's bottom (vp - vn about -36 mV), so
*      vp - vn rises through the comparator's threshold once and up flips 0 -> 1
*      once (the flip taken is up's last rise: a decision in the first ns, before
*      the chains have settled, may set up for a while). At the flip (up crossing
*      vdd/2, t_flip), over the 8 ns (one decision
*      interval) that end 0.4 ns before it:
*        vth_q_mv   mean vp - vn: the threshold, vp - vn at the flip (the
*                   comparator's offset and its sampling of the filters' ripple,
*                   which is differential here: vp and not(vn) carry one phase)
*        vdrv_q_mv  mean of the filter drivers' difference pd - nd, which vp - vn
*                   settles to at that duty (the filters are linear RC with no DC load)
*        dflip_q_pct  the pin's duty at the window's centre (one period at vdd/2)
*        vf_q_mv    vdrv - (2 d - 1) vdd: the input paths' offset at the filters
*        offset_q_pct  (vth - vf) / (2 vdd): the pin duty at which up flips, less
*                   50 %, in % of duty (the detector's offset; > 0 means up needs
*                   a duty above 50 %)
*      The ramp moves vp - vn by about 0.51 mV per ns, 4.1 mV (0.11 % of duty)
*      between decisions: the window's mean is within about 2 mV of the
*      threshold (0.06 % of duty).
*      Time step 10 ps at most (as the clock-path bench).
*      upmin_after_q  min of up from 16 ns after the flip to the end (vdd units):
*                   1 when up stays set (no chatter).

* ---- parameters
.param per = 1n
.param t0 = 1n
.param perw = 8n
.param tedge = 50p
.param kedge = 8
.param rlo = -0.6
.param rhi = 1.4
.param tr0 = 10n
.param tr1 = 150n
.param tstop = 180n
.param cwire = 17f
.param nload = 4

* ---- sources
vsup vdd 0 {vdd}
* the four detectors draw from their own supply source
vsupd vdt 0 {vdd}
* duty control, volts = % of duty: per-copy offsets (set by the control section),
* the shared ramp and its on / off switch
vdo0 do0 0 dc 0
vdo1 do1 0 dc 0
vdo2 do2 0 dc 0
vdo3 do3 0 dc 0
vrg rg 0 dc 0
vrp rp 0 pwl(0 {rlo} {tr0} {rlo} {tr1} {rhi} {tstop} {rhi})
bs0 s0 0 v = {vdd/2}*(1 + tanh({kedge}*(sin(2*pi*(time - ({t0}))/{per}) - cos(pi*(50 + v(do0) + v(rg)*v(rp))/100))))
bs1 s1 0 v = {vdd/2}*(1 + tanh({kedge}*(sin(2*pi*(time - ({t0 + per/4}))/{per}) - cos(pi*(50 + v(do1) + v(rg)*v(rp))/100))))
bs2 s2 0 v = {vdd/2}*(1 + tanh({kedge}*(sin(2*pi*(time - ({t0 + per/2}))/{per}) - cos(pi*(50 + v(do2) + v(rg)*v(rp))/100))))
bs3 s3 0 v = {vdd/2}*(1 + tanh({kedge}*(sin(2*pi*(time - ({t0 + 3*per/4}))/{per}) - cos(pi*(50 + v(do3) + v(rg)*v(rp))/100))))
rs0 s0 b0 50
rs1 s1 b1 50
rs2 s2 b2 50
rs3 s3 b3 50
* word clock: first 50 % crossing (rising) at 0.5 ns
vw sw 0 pulse(0 {vdd} {0.5n - tedge/2} {tedge} {tedge} {0.5*perw - tedge} {perw})
rw sw bw 50
* trim code 16 (t4 the MSB)
vt0 t0 0 dc 0
vt1 t1 0 dc 0
vt2 t2 0 dc 0
vt3 t3 0 dc 0
vt4 t4 0 dc {vdd}
* the lane's bias block, from the bench reference current, sets dccbias's vbi
ibref vdd irefp 100u
xlb irefp vbi vbc_l vbm_l vdd 0 bias
cw_vbi vbi 0 15f

* ---- DUT and its loads
xbias vbi vbn vbp vdd 0 dccbias
xb0 b0 i0 vdd 0 ckbuf
xb1 b1 i1 vdd 0 ckbuf
xb2 b2 i2 vdd 0 ckbuf
xb3 b3 i3 vdd 0 ckbuf
xc0 i0 k0 t0 t1 t2 t3 t4 vbn vbp vdd 0 dcc
xc1 i1 k1 t0 t1 t2 t3 t4 vbn vbp vdd 0 dcc
xc2 i2 k2 t0 t1 t2 t3 t4 vbn vbp vdd 0 dcc
xc3 i3 k3 t0 t1 t2 t3 t4 vbn vbp vdd 0 dcc
xbw bw clkw vdd 0 ckbuf
cw_clkw clkw 0 8f
xd0 k0 k0 clkw up0 vdt 0 dutydet
xd1 k1 k1 clkw up1 vdt 0 dutydet
xd2 k2 k2 clkw up2 vdt 0 dutydet
xd3 k3 k3 clkw up3 vdt 0 dutydet
* the rest of each phase net: inverter gates and wire
xln0 ld0 k0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={nload} mult={nload} ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp0 ld0 k0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m={nload} mult={nload} ad=0.58 as=0.58 pd=4.58 ps=4.58
xln1 ld1 k1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={nload} mult={nload} ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp1 ld1 k1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m={nload} mult={nload} ad=0.58 as=0.58 pd=4.58 ps=4.58
xln2 ld2 k2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={nload} mult={nload} ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp2 ld2 k2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m={nload} mult={nload} ad=0.58 as=0.58 pd=4.58 ps=4.58
xln3 ld3 k3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={nload} mult={nload} ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp3 ld3 k3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m={nload} mult={nload} ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_k0 k0 0 {cwire}
cw_k1 k1 0 {cwire}
cw_k2 k2 0 {cwire}
cw_k3 k3 0 {cwire}
xgn0 g0 up0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp0 g0 up0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgn1 g1 up1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp1 g1 up1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgn2 g2 up2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp2 g2 up2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgn3 g3 up3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp3 g3 up3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cu0 up0 0 1f
cu1 up1 0 1f
cu2 up2 0 1f
cu3 up3 0 1f
* filter nodes start below the ramp's bottom (vp - vn = -2 x 1 % x vdd, the ramp's bottom -2 x 0.6 % x vdd)
.ic v(xd0.vp)={vdd*0.49} v(xd0.vn)={vdd*0.51}
.ic v(xd1.vp)={vdd*0.49} v(xd1.vn)={vdd*0.51}
.ic v(xd2.vp)={vdd*0.49} v(xd2.vn)={vdd*0.51}
.ic v(xd3.vp)={vdd*0.49} v(xd3.vn)={vdd*0.51}

* ---- analysis and measures
.control
* the supply from the operating point, kept in the const plot (seen from every plot)
let vsupv = 0
op
setplot const
let vsupv = op1.v(vdd)
let vhv = vsupv/2
set vh = "$&vhv"
* 1. pin duty at code 16 with the sources at 50 %
tran 10p 12n 0 10p
let q = 0
while q < 4
  set kq = "k$&q"
  meas tran rq when v($kq)=$vh rise=8
  meas tran fq when v($kq)=$vh fall=1 from=$&rq
  meas tran rq2 when v($kq)=$vh rise=1 from=$&fq
  let dq = 100*(fq - rq)/(rq2 - rq)
  let oq = 50 - dq
  echo "d_pin_pct_$&q = $&dq"
  if q = 0
    alter vdo0 dc = $&oq
  end
  if q = 1
    alter vdo1 dc = $&oq
  end
  if q = 2
    alter vdo2 dc = $&oq
  end
  if q = 3
    alter vdo3 dc = $&oq
  end
  let q = q + 1
end
* 2. the ramp through 50 % at each pin
alter vrg dc = 1
tran 10p 180n 0 10p
let q = 0
while q < 4
  set kq = "k$&q"
  set uq = "up$&q"
  set vpq = xd{$&q}.vp
  set vnq = xd{$&q}.vn
  set pdq = xd{$&q}.pd
  set ndq = xd{$&q}.nd
  meas tran tfl when v($uq)=$vh rise=last
  let ta = tfl - 8.4e-9
  let tb = tfl - 0.4e-9
  let tc = tfl - 4.4e-9
  meas tran vpa avg v($vpq) from=$&ta to=$&tb
  meas tran vna avg v($vnq) from=$&ta to=$&tb
  meas tran pda avg v($pdq) from=$&ta to=$&tb
  meas tran nda avg v($ndq) from=$&ta to=$&tb
  meas tran tr1 when v($kq)=$vh rise=1 from=$&tc
  meas tran tf1 when v($kq)=$vh fall=1 from=$&tr1
  meas tran tr2 when v($kq)=$vh rise=1 from=$&tf1
  let tu = tfl + 16e-9
  meas tran umin min v($uq) from=$&tu to=180e-9
  let dfl = (tf1 - tr1)/(tr2 - tr1)
  let vth = (vpa - vna)*1e3
  let vdrv = (pda - nda)*1e3
  let vf = vdrv - (2*dfl - 1)*vsupv*1e3
  let offs = (vth - vf)/(2*vsupv*1e3)*100
  let dflp = dfl*100
  let umv = umin/vsupv
  let tfn = tfl*1e9
  echo "t_flip_ns_$&q = $&tfn"
  echo "vth_mv_$&q = $&vth"
  echo "vdrv_mv_$&q = $&vdrv"
  echo "dflip_pct_$&q = $&dflp"
  echo "vf_mv_$&q = $&vf"
  echo "offset_pct_$&q = $&offs"
  echo "upmin_after_$&q = $&umv"
  let q = q + 1
end
.endc
.end
