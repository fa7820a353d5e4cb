* qdet_tb: spacing detector, qdet (a XOR b) into dutydet(x, x): the spacing at which up flips
* cells: ckbuf bias dccbias dcc qdet dutydet
* op: homotopy allowed
*   (the .ic on the filter nodes below: the operating point may need gmin stepping)
*
* Three copies run side by side, one per adjacent pair q -> q+1 of the lane's
* phases (0 -> 90, 90 -> 180, 180 -> 270), each with its own two chains: a bench
* source -> 50 ohm -> ckbuf -> dcc (code 16; the six dcc on one dccbias, whose vbi
* comes from the lane's bias block fed 100 uA, as in benches/blocks/dcc_tb.sp)
* -> corrected phases a_q, b_q -> qdet(a_q, b_q, x_q) -> dutydet(x_q, x_q, clkw).
* Each phase net also carries 6 kit inverters (Wn = 1 um, Wp = 2 um) and 17 fF of
* wire (dcc_tb's 40 fF design load) besides the qdet pin. Phase k's source
* crosses 50 % rising at 1 ns + k x 250 ps (b_q's 250 ps + delta after a_q's),
* the word clock's at 0.5 ns (the clock-path bench's timing), so each copy's
* detector decides at the phase of the 2 GHz ripple that the lane would give it.
* The word clock (125 MHz, 50 ohm, 50 ps edges) goes through one ckbuf to the
* three clk pins (plus 8 fF of wire); up drives one CMOS gate and 1 fF.
*
* Sources: vdd/2 (1 + tanh(8 sin(2 pi (t - t_k) / T))), 50 % duty at vdd/2 with
* about 45 ps 10-90 % edges; b_q's t_k carries 250 ps + o_q + r(t), o_q a per-copy
* offset and r(t) a shared ramp, in ps (control nodes, volts = ps).
* Two transients, one netlist (the same mismatch draws in both):
*   1. 12 ns at o_q = 0, r = 0 (delta = 0 at the sources), period 8 at the pins:
*        sp_pin_ps_q   spacing at the pins, ((rise_b - rise_a) + (fall_b - fall_a)) / 2
*        xduty_pct_q   x's high time over one period (two pulses) at vdd/2, % of 1 ns
*        xbeta_ps_q    x's high time less 2 sp_pin: the XOR's own excess (0 ideal)
*        cin_ff        charge into copy 0's pin a over a rising half period / vdd
*        iqdet_ua      mean supply current of one qdet (its own source), 8 ns
*      then o_q = 250 ps - sp_pin_ps_q, so each pair's pins sit 250 ps apart at r = 0.
*   2. 180 ns: r holds -rps (5 ps) to 10 ns, ramps to +rps at 150 ns and holds. The
*      filter nodes start (.ic) below the ramp's bottom, so vp - vn rises through
*      the comparator's threshold once and up flips 0 -> 1 once (the flip taken
*      is up's last rise: a decision in the first ns, before the chains have
*      settled, may set up for a while). A copy whose bias lies outside the
*      ramp's +/- 5 ps does not flip, and the run stops on that measure. At the
*      flip (up crossing vdd/2), over the 8 ns (one decision interval) that end
*      0.4 ns before it:
*        vth_mv_q     mean vp - vn: the threshold (comparator offset and ripple sampling)
*        vdrv_mv_q    mean of pd - nd, the filter drivers' difference that vp - vn
*                     settles to at that spacing
*        spflip_ps_q  the pins' spacing at the window's centre (one period)
*        vf_mv_q      vdrv - (4 sp / T - 1) vdd: the offset of x and the detector's
*                     input paths at the filters
*        bias_ps_q    (vth - vf) / (4 vdd / T): the spacing at which up flips less
*                     250 ps (> 0: up needs a spacing above 250 ps)
*      The ramp moves vp - vn by about 0.51 mV per ns, 4.1 mV (0.57 ps) between
*      decisions: the window's mean is within about 0.29 ps of the threshold.
*      Time step 10 ps at most (as the clock-path bench).
*      upmin_after_q  min of up from 16 ns after the flip to the end (vdd units).

* ---- parameters
.param per = 1n
.param t0 = 1n
.param perw = 8n
.param tedge = 50p
.param kedge = 8
.param rps = 5
.param tr0 = 10n
.param tr1 = 150n
.param tstop = 180n
.param cwire = 17f
.param nload = 6

* ---- sources
vsup vdd 0 {vdd}
* the three detectors and the three qdet draw from their own supply sources
vsupd vdt 0 {vdd}
vsupq vqd 0 {vdd}
* delay control, volts = ps: per-copy offsets (set by the control section), the
* shared ramp and its on / off switch
vdo0 do0 0 dc 0
vdo1 do1 0 dc 0
vdo2 do2 0 dc 0
vrg rg 0 dc 0
vrp rp 0 pwl(0 {-rps} {tr0} {-rps} {tr1} {rps} {tstop} {rps})
bsa0 sa0 0 v = {vdd/2}*(1 + tanh({kedge}*sin(2*pi*(time - ({t0 + 0*per/4}))/{per})))
bsb0 sb0 0 v = {vdd/2}*(1 + tanh({kedge}*sin(2*pi*(time - ({t0 + 1*per/4}) - 1e-12*(v(do0) + v(rg)*v(rp)))/{per})))
bsa1 sa1 0 v = {vdd/2}*(1 + tanh({kedge}*sin(2*pi*(time - ({t0 + 1*per/4}))/{per})))
bsb1 sb1 0 v = {vdd/2}*(1 + tanh({kedge}*sin(2*pi*(time - ({t0 + 2*per/4}) - 1e-12*(v(do1) + v(rg)*v(rp)))/{per})))
bsa2 sa2 0 v = {vdd/2}*(1 + tanh({kedge}*sin(2*pi*(time - ({t0 + 2*per/4}))/{per})))
bsb2 sb2 0 v = {vdd/2}*(1 + tanh({kedge}*sin(2*pi*(time - ({t0 + 3*per/4}) - 1e-12*(v(do2) + v(rg)*v(rp)))/{per})))
rsa0 sa0 ba0 50
rsb0 sb0 bb0 50
rsa1 sa1 ba1 50
rsb1 sb1 bb1 50
rsa2 sa2 ba2 50
rsb2 sb2 bb2 50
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
xba0 ba0 ia0 vdd 0 ckbuf
xca0 ia0 ka0 t0 t1 t2 t3 t4 vbn vbp vdd 0 dcc
xbb0 bb0 ib0 vdd 0 ckbuf
xcb0 ib0 kb0 t0 t1 t2 t3 t4 vbn vbp vdd 0 dcc
xba1 ba1 ia1 vdd 0 ckbuf
xca1 ia1 ka1 t0 t1 t2 t3 t4 vbn vbp vdd 0 dcc
xbb1 bb1 ib1 vdd 0 ckbuf
xcb1 ib1 kb1 t0 t1 t2 t3 t4 vbn vbp vdd 0 dcc
xba2 ba2 ia2 vdd 0 ckbuf
xca2 ia2 ka2 t0 t1 t2 t3 t4 vbn vbp vdd 0 dcc
xbb2 bb2 ib2 vdd 0 ckbuf
xcb2 ib2 kb2 t0 t1 t2 t3 t4 vbn vbp vdd 0 dcc
xbw bw clkw vdd 0 ckbuf
cw_clkw clkw 0 8f
* a 0 V sense source on copy 0's pin a, to integrate the charge into it
vsa ka0 qa0 0
xq0 qa0 kb0 x0 vqd 0 qdet
xd0 x0 x0 clkw up0 vdt 0 dutydet
xq1 ka1 kb1 x1 vqd 0 qdet
xd1 x1 x1 clkw up1 vdt 0 dutydet
xq2 ka2 kb2 x2 vqd 0 qdet
xd2 x2 x2 clkw up2 vdt 0 dutydet
* the rest of each phase net: inverter gates and wire
xlna0 lda0 ka0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={nload} mult={nload} ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpa0 lda0 ka0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m={nload} mult={nload} ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_ka0 ka0 0 {cwire}
xlnb0 ldb0 kb0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={nload} mult={nload} ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpb0 ldb0 kb0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m={nload} mult={nload} ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_kb0 kb0 0 {cwire}
xlna1 lda1 ka1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={nload} mult={nload} ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpa1 lda1 ka1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m={nload} mult={nload} ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_ka1 ka1 0 {cwire}
xlnb1 ldb1 kb1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={nload} mult={nload} ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpb1 ldb1 kb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m={nload} mult={nload} ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_kb1 kb1 0 {cwire}
xlna2 lda2 ka2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={nload} mult={nload} ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpa2 lda2 ka2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m={nload} mult={nload} ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_ka2 ka2 0 {cwire}
xlnb2 ldb2 kb2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={nload} mult={nload} ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpb2 ldb2 kb2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m={nload} mult={nload} ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_kb2 kb2 0 {cwire}
xgn0 g0 up0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp0 g0 up0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cu0 up0 0 1f
xgn1 g1 up1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp1 g1 up1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cu1 up1 0 1f
xgn2 g2 up2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp2 g2 up2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cu2 up2 0 1f
* filter nodes start below the ramp's bottom: vp - vn = -(rps + 4) x 4 mV = -36 mV (about -5 ps)
.ic v(xd0.vp)={vdd/2 - (rps + 4)*2e-3} v(xd0.vn)={vdd/2 + (rps + 4)*2e-3}
.ic v(xd1.vp)={vdd/2 - (rps + 4)*2e-3} v(xd1.vn)={vdd/2 + (rps + 4)*2e-3}
.ic v(xd2.vp)={vdd/2 - (rps + 4)*2e-3} v(xd2.vn)={vdd/2 + (rps + 4)*2e-3}

* ---- analysis and measures
.control
* the supply from the operating point, kept in the const plot (seen from every plot)
let vsupv = 0
op
setplot const
let vsupv = op1.v(vdd)
let vhv = vsupv/2
set vh = "$&vhv"
let gmv = 4*vsupv*1e-12/1e-9*1e3
* 1. delta = 0 at the sources: pin spacing, x's duty, load and current
tran 10p 12n 0 10p
let q = 0
while q < 3
  set ka = "ka$&q"
  set kb = "kb$&q"
  set xq = "x$&q"
  meas tran ra when v($ka)=$vh rise=8
  meas tran fa when v($ka)=$vh fall=1 from=$&ra
  meas tran rb when v($kb)=$vh rise=1 from=$&ra
  meas tran fb when v($kb)=$vh fall=1 from=$&rb
  meas tran xr1 when v($xq)=$vh rise=1 from=$&ra
  meas tran xf1 when v($xq)=$vh fall=1 from=$&xr1
  meas tran xr2 when v($xq)=$vh rise=1 from=$&xf1
  meas tran xf2 when v($xq)=$vh fall=1 from=$&xr2
  meas tran xr3 when v($xq)=$vh rise=1 from=$&xf2
  let sp = ((rb - ra) + (fb - fa))/2*1e12
  let xhi = ((xf1 - xr1) + (xf2 - xr2))*1e12
  let xper = (xr3 - xr1)*1e12
  let xdu = 100*xhi/xper
  let xbeta = xhi - 2*sp
  let oq = 250 - sp
  echo "sp_pin_ps_$&q = $&sp"
  echo "xduty_pct_$&q = $&xdu"
  echo "xbeta_ps_$&q = $&xbeta"
  if q = 0
    alter vdo0 dc = $&oq
  end
  if q = 1
    alter vdo1 dc = $&oq
  end
  if q = 2
    alter vdo2 dc = $&oq
  end
  let q = q + 1
end
meas tran ra0 when v(ka0)=$vh rise=8
let tq1 = ra0 - 150e-12
let tq2 = ra0 + 400e-12
meas tran qin integ i(vsa) from=$&tq1 to=$&tq2
let cin = qin/vsupv*1e15
echo "cin_ff = $&cin"
meas tran iqa avg i(vsupq) from=4e-9 to=12e-9
let iq = -iqa/3*1e6
echo "iqdet_ua = $&iq"
* 2. the ramp through 250 ps at each pair
alter vrg dc = 1
tran 10p 180n 0 10p
let q = 0
while q < 3
  set ka = "ka$&q"
  set kb = "kb$&q"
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
  meas tran ra when v($ka)=$vh rise=1 from=$&tc
  meas tran fa when v($ka)=$vh fall=1 from=$&ra
  meas tran rb when v($kb)=$vh rise=1 from=$&ra
  meas tran fb when v($kb)=$vh fall=1 from=$&rb
  let tu = tfl + 16e-9
  meas tran umin min v($uq) from=$&tu to=180e-9
  let sp = ((rb - ra) + (fb - fa))/2*1e12
  let vth = (vpa - vna)*1e3
  let vdrv = (pda - nda)*1e3
  let vf = vdrv - (4*sp*1e-12/1e-9 - 1)*vsupv*1e3
  let bias = (vth - vf)/gmv
  let umv = umin/vsupv
  let tfn = tfl*1e9
  echo "t_flip_ns_$&q = $&tfn"
  echo "vth_mv_$&q = $&vth"
  echo "vdrv_mv_$&q = $&vdrv"
  echo "spflip_ps_$&q = $&sp"
  echo "vf_mv_$&q = $&vf"
  echo "bias_ps_$&q = $&bias"
  echo "upmin_after_$&q = $&umv"
  let q = q + 1
end
.endc
.end
