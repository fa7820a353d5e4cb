* slotdet_tb: the three slot detectors A, B, Q on the real pulse generator, flip point of each
* cells: ckbuf bias cmlmux4 pulsegen dutydet slotdet
* op: homotopy allowed
*   (a mismatch sample's operating point may need gmin stepping)
*
* Four ideal 1 GHz phases k0, k90, k180, k270 (bench sources through 50 ohm,
* 40 ps 10-90 % edges, the 10-90 % of a 50 ps linear edge) drive the real
* pulsegen; each pulse line p0..p3 carries its lane load as in
* benches/blocks/pulsegen_tb.sp (the input-k tail-switch gates of four real
* cmlmux4 on vbm from bias fed 100 uA, 9 fF of lane wire, the drawn line of the
* extracted output stage split to vss, vdd, the other lines and the stage's
* other nets) plus the three detectors, wired as in the lane:
*   A = slotdet(p1, p2, p3, p0)   quantity a = h2 - h0 - T/2 (ps)
*   B = slotdet(p2, p3, p0, p1)   quantity b = h3 - h1 - T/2 (ps)
*   Q = slotdet(p0, p2, p1, p3)   quantity q = (s0 + s2) - (s1 + s3) (ps)
* with h_k = (p_k+1 rising + p_k falling) / 2 at vdd/2 on the pulse lines and
* slot s_k = h_k - h_k-1; up = 1 is expected when the quantity is above zero.
* avg(pa|pb) - avg(pc|pd) is 2 a / T, 2 b / T and q / T: 1 ps of a or b is
* 0.2 % of the period (3.6 mV at the filters), 1 ps of q 0.1 % (1.8 mV).
* The word clock (125 MHz, 50 ohm, 50 ps edges, first 50 % rise at t0 - 0.5
* ns, phase 0 rising at t0 = 0.875 ns: the clock-path bench's timing, the word
* clock 0.5 ns ahead of phase 0; this t0 puts every phase at a rail at t = 0,
* where the operating point is solved: with t0 = 1 ns two phases sat at
* mid-rail and the operating point's homotopy failed) goes through one
* ckbuf to the three clk pins (plus 8 fF of wire). Each up drives one CMOS gate
* and 1 fF. Each detector has its own supply source.
*
* Phases: phase k rises at t0 + k T/4 + dr_k and falls at t0 + k T/4 + T/2 +
* df_k + f_k(t) (at vdd/2): dr_k, df_k static edge offsets (.param, ps), f_k a
* falling-edge shift that sets the three imbalances (phase k's fall moves h_k
* by half of it): with handover shifts x0 = -a/2 + q/8, x1 = -b/2 - q/8,
* x2 = a/2 + q/8, x3 = b/2 - q/8 and f_k = 2 x_k, a = x2 - x0, b = x3 - x1 and
* q = 2 (x0 + x2 - x1 - x3) are applied independently (a, b, q the commanded
* values). The figures use the quantities on the pulse lines: the commanded
* value plus the pulse generator's own part, pulse_x_ps, the mean over the 49
* levels of measured less commanded (single readings from crossings of one
* period scatter by pulse_x_rms_ps, 0.2 .. 0.9 ps: the time step's
* interpolation at a 20 ps largest step). Each phase is a sine compared with a
* level, vdd/2 (1 + tanh(k (sin(2 pi (t - c) / T) - cos(pi w / T)))), its
* centre c and high time w set from the edge times, so the edges move without
* steps.
* Stepping: each commanded imbalance is a centre (.param acen, bcen, qcen)
* plus a gain times a shared staircase n(t): n = -12 from 0 to tset = 204.5 ns
* (the settling), then
* one step of +1 every lev = 8 ns up to +12 and one step of -1 every 8 ns back
* down to -12 (the level changes over 1 ns, 4 ns after a word-clock decision,
* so each level holds one decision). Gains: 0.75 ps a step for a and b
* (+/- 9 ps; 2.7 mV, 0.15 % of the period at the filters), 2 ps for q (+/- 24
* ps; 3.6 mV, 0.2 %): wide enough for the ss corner's offset (some -4 ps of a,
* -11 ps of q, seen with an earlier path order) and the lag below on both
* sides; too narrow for the kit's mismatch samples (q beyond it in every
* sample, spice/slotdet.sp). Read at each level: each detector's decision (up 3 ns after the
* level's decision, vdd units) and the three quantities from one period of
* the pulse lines (from 2 ns into the level). Resolution: half a step at each
* change (0.375 ps of a or b, 1 ps of q), about as much again from the
* up-going change, which comes 3 .. 4 tau after the settling, before the lag
* is quite steady.
* Why up and down: the filters (tau about 27 ns at tt, 35 ns at ss) lag the
* staircase by its rate x tau (0.094 ps / ns x tau, about 2.5 / 3.3 ps of a;
* 0.25 ps / ns of q, 6.8 / 8.8 ps);
* up flips 0 -> 1 that far above the flip point on the way up and 1 -> 0 as far
* below it on the way down, so the mean of the two is the flip point and their
* half difference the lag. A settled level at each step (200 ns apiece) would
* cost some 20 times the transient. Time step: 20 ps at most (5 ps cost twice
* the CPU); the run takes about 5 CPU minutes.
* Printed: a_ps_i, b_ps_i, q_ps_i (measured), a_cmd_ps_i, b_cmd_ps_i, q_cmd_ps_i
* (commanded), upa_i, upb_i, upq_i at each level i = 0..48
* (i = 0 the settled first level); flips_x (the number of up changes over the
* levels: 2 expected); flip_up_x_ps, flip_dn_x_ps (the mean of the
* commanded quantity at the two levels around each change, plus pulse_x_ps);
* pulse_x_ps, pulse_x_rms_ps; offset_a_ps, offset_b_ps,
* offset_q_ps (the flip point: the mean of the two) and offset_x_pct (the same
* as avg(pa|pb) - avg(pc|pd) in % of the period: 2 a / T, 2 b / T, q / T);
* lag_x_ps (half the difference); cload_pk_ff (the three detectors' charge
* from line pk over its rising edge / vdd: the added pulse-line load);
* isup_x_ua (each detector's supply current over the last 16 ns).

* ---- parameters
.param per = 1n
.param t0 = 0.875n
.param perw = 8n
.param tedge = 50p
.param kedge = 8.74
.param cwire = 9f
.param kline = 1
* static edge offsets of the phases, ps
.param dr0 = 0
.param dr1 = 0
.param dr2 = 0
.param dr3 = 0
.param df0 = 0
.param df1 = 0
.param df2 = 0
.param df3 = 0
* staircase: centres (ps), gains (ps a step), timing
.param acen = 0
.param bcen = 0
.param qcen = 0
.param gab = 0.75
.param gq = 2
.param nhalf = 12
.param tset = 204.5n
.param lev = 8n
.param tramp = 1n
.param tstop = {tset + 4*nhalf*lev}

* ---- sources
vsup vdd 0 {vdd}
* the three detectors draw from their own supply sources
vsa vda 0 {vdd}
vsb vdb 0 {vdd}
vsq vdq 0 {vdd}
* imbalance control, volts = ps: centre + gain x staircase; the staircase
* counts the levels begun since tset (g, continuous: each step a 1 ns ramp)
* and folds at 2 nhalf (up, then down)
bsg sg 0 v = max(time - {tset}, 0)/{lev}
bsc sc 0 v = floor(v(sg)) + min(1, (v(sg) - floor(v(sg)))*{lev/tramp})
bst st 0 v = {nhalf} - abs(v(sc) - {2*nhalf})
bca ca 0 v = {acen} + {gab}*v(st)
bcb cb 0 v = {bcen} + {gab}*v(st)
bcq cq 0 v = {qcen} + {gq}*v(st)
* falling-edge shift of each phase, ps: f_k = 2 x_k
bf0 f0 0 v = {df0} - v(ca) + v(cq)/4
bf1 f1 0 v = {df1} - v(cb) - v(cq)/4
bf2 f2 0 v = {df2} + v(ca) + v(cq)/4
bf3 f3 0 v = {df3} + v(cb) - v(cq)/4
* phase k: centre t0 + k T/4 + T/4 + (dr_k + f_k)/2, high time T/2 + f_k - dr_k
bs0 s0 0 v = {vdd/2}*(1 + tanh({kedge}*(sin(2*pi*(time - {t0} - ({dr0} + v(f0))*0.5e-12)/{per}) - cos(pi*(0.5 + (v(f0) - {dr0})*1e-12/{per})))))
bs1 s1 0 v = {vdd/2}*(1 + tanh({kedge}*(sin(2*pi*(time - ({t0 + per/4}) - ({dr1} + v(f1))*0.5e-12)/{per}) - cos(pi*(0.5 + (v(f1) - {dr1})*1e-12/{per})))))
bs2 s2 0 v = {vdd/2}*(1 + tanh({kedge}*(sin(2*pi*(time - ({t0 + per/2}) - ({dr2} + v(f2))*0.5e-12)/{per}) - cos(pi*(0.5 + (v(f2) - {dr2})*1e-12/{per})))))
bs3 s3 0 v = {vdd/2}*(1 + tanh({kedge}*(sin(2*pi*(time - ({t0 + 3*per/4}) - ({dr3} + v(f3))*0.5e-12)/{per}) - cos(pi*(0.5 + (v(f3) - {dr3})*1e-12/{per})))))
rs0 s0 ck0 50
rs1 s1 ck90 50
rs2 s2 ck180 50
rs3 s3 ck270 50
* word clock: first 50 % crossing (rising) at t0 - 0.5 ns
vw sw 0 pulse(0 {vdd} {t0 - 0.5n - tedge/2} {tedge} {tedge} {0.5*perw - tedge} {perw})
rw sw bw 50

* ---- DUT and its loads
xpg ck0 ck90 ck180 ck270 p0 p1 p2 p3 vdd 0 pulsegen
* the four cmlmux4 of the output stage on the pulse lines; own supply
vsupl vddl 0 {vdd}
iref vddl iref 100u
xbias iref vbn vbc vbm vddl 0 bias
cwbm vbm 0 15f
vdh dh 0 {vdd}
xmux0 dh 0 dh 0 dh 0 dh 0 p0 p1 p2 p3 o0p o0n vbm vddl 0 cmlmux4
xmux1 dh 0 dh 0 dh 0 dh 0 p0 p1 p2 p3 o1p o1n vbm vddl 0 cmlmux4
xmux2 dh 0 dh 0 dh 0 dh 0 p0 p1 p2 p3 o2p o2n vbm vddl 0 cmlmux4
xmux3 dh 0 dh 0 dh 0 dh 0 p0 p1 p2 p3 o3p o3n vbm vddl 0 cmlmux4
* lane wire from the pulse generator to the output stage (spice/lane.sp cw_p*)
cw0 p0 0 {cwire}
cw1 p1 0 {cwire}
cw2 p2 0 {cwire}
cw3 p3 0 {cwire}
* the drawn pulse lines of the extracted output stage, as in pulsegen_tb.sp
cv0 p0 0 {kline*38.88f}
cv1 p1 0 {kline*38.69f}
cv2 p2 0 {kline*39.70f}
cv3 p3 0 {kline*40.34f}
cd0 p0 vdd {kline*4.69f}
cd1 p1 vdd {kline*3.42f}
cd2 p2 vdd {kline*2.67f}
cd3 p3 vdd {kline*2.46f}
co0 p0 0 {kline*14.15f}
co1 p1 0 {kline*15.24f}
co2 p2 0 {kline*15.02f}
co3 p3 0 {kline*15.61f}
cn01 p0 p1 {kline*0.479f}
cn12 p1 p2 {kline*0.479f}
cn23 p2 p3 {kline*0.479f}
cn02 p0 p2 {kline*0.269f}
cn13 p1 p3 {kline*0.269f}
cn30 p3 p0 {kline*0.268f}
* the detectors reach each line through a 0 V sense source (their input charge)
vsn0 p0 pd0 0
vsn1 p1 pd1 0
vsn2 p2 pd2 0
vsn3 p3 pd3 0
* the word clock through one ckbuf to the three clk pins
xbw bw clkw vdd 0 ckbuf
cw_clkw clkw 0 8f
* the three detectors, wired as in the lane
xsa pd1 pd2 pd3 pd0 clkw upa vda 0 slotdet
xsb pd2 pd3 pd0 pd1 clkw upb vdb 0 slotdet
xsq pd0 pd2 pd1 pd3 clkw upq vdq 0 slotdet
* each up drives one CMOS gate and 1 fF
xgna ga_o upa 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgpa ga_o upa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgnb gb_o upb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgpb gb_o upb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgnq gq_o upq 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgpq gq_o upq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cua upa 0 1f
cub upb 0 1f
cuq upq 0 1f
* No .ic on the filter nodes: with one, the operating point needed source
* stepping (dynamic and true gmin stepping failed). They start from the
* operating point at t = 0 (k0 and k270 high, k90 and k180 low: vp - vn = -vdd
* for A and Q, +vdd for B) and settle over tset: 1.8 V x exp(-204.5 ns / 35
* ns) = 5 mV at ss, 0.15 mV (0.04 ps of a) by the first change of up, some
* 120 ns later at an offset near zero (less at tt, tau 27 ns).

* ---- analysis and measures
* the staircase's timing as DC node voltages, read by the control section
vtset ntset 0 dc {tset}
vtlev ntlev 0 dc {lev}
vtstop ntstop 0 dc {tstop}
vtnlev nnlev 0 dc {4*nhalf + 1}
.control
* the supply and the timing from the operating point, kept in the const plot
* (seen from every plot)
let vsupv = 0
op
setplot const
let vsupv = op1.v(vdd)
let vhv = vsupv/2
set vh = "$&vhv"
let tsetv = op1.v(ntset)
let levv = op1.v(ntlev)
let tstopv = op1.v(ntstop)
let nlev = op1.v(nnlev)
tran 5p $&tstopv 0 20p
let i = 0
let fla = 0
let flb = 0
let flq = 0
let pua = 0
let pub = 0
let puq = 0
let pa = 0
let pb = 0
let pq = 0
let pca = 0
let pcb = 0
let pcq = 0
let xua = 0
let xub = 0
let xuq = 0
let xda = 0
let xdb = 0
let xdq = 0
let fua = 0
let fub = 0
let fuq = 0
let fda = 0
let fdb = 0
let fdq = 0
let sra = 0
let srb = 0
let srq = 0
let s2a = 0
let s2b = 0
let s2q = 0
while i < nlev
  * level i ends at te (level 0: the settling)
  let te = tsetv + i*levv
  let tx = te - levv + 2e-9
  if i = 0
    let tx = te - 7e-9
  end
  * the quantities over one period of the pulse lines
  meas tran mr0 when v(p0)=$vh rise=1 from=$&tx
  meas tran mf0 when v(p0)=$vh fall=1 from=$&mr0
  meas tran mr1 when v(p1)=$vh rise=1 from=$&mr0
  meas tran mf1 when v(p1)=$vh fall=1 from=$&mr1
  meas tran mr2 when v(p2)=$vh rise=1 from=$&mr1
  meas tran mf2 when v(p2)=$vh fall=1 from=$&mr2
  meas tran mr3 when v(p3)=$vh rise=1 from=$&mr2
  meas tran mf3 when v(p3)=$vh fall=1 from=$&mr3
  meas tran mr4 when v(p0)=$vh rise=1 from=$&mr3
  let h0 = (mr1 + mf0)/2
  let h1 = (mr2 + mf1)/2
  let h2 = (mr3 + mf2)/2
  let h3 = (mr4 + mf3)/2
  let xa = (h2 - h0 - 0.5e-9)*1e12
  let xb = (h3 - h1 - 0.5e-9)*1e12
  let xq = (2*(h0 + h2 - h1 - h3) + 1e-9)*1e12
  * the decisions, 3 ns after the level's word-clock edge
  let tu = te - 1e-9
  meas tran ua find v(upa) at=$&tu
  meas tran ub find v(upb) at=$&tu
  meas tran uq find v(upq) at=$&tu
  meas tran cma find v(ca) at=$&tu
  meas tran cmb find v(cb) at=$&tu
  meas tran cmq find v(cq) at=$&tu
  let ra = xa - cma
  let rb = xb - cmb
  let rq = xq - cmq
  let sra = sra + ra
  let srb = srb + rb
  let srq = srq + rq
  let s2a = s2a + ra*ra
  let s2b = s2b + rb*rb
  let s2q = s2q + rq*rq
  let da = ua gt vhv
  let db = ub gt vhv
  let dq = uq gt vhv
  echo "a_ps_$&i = $&xa"
  echo "a_cmd_ps_$&i = $&cma"
  echo "b_ps_$&i = $&xb"
  echo "b_cmd_ps_$&i = $&cmb"
  echo "q_ps_$&i = $&xq"
  echo "q_cmd_ps_$&i = $&cmq"
  echo "upa_$&i = $&da"
  echo "upb_$&i = $&db"
  echo "upq_$&i = $&dq"
  * the changes of up: the first 0 -> 1 and the first 1 -> 0 after it
  if i > 0
    if da <> pua
      let fla = fla + 1
      if da = 1
        if fua = 0
          let fua = 1
          let xua = (cma + pca)/2
        end
      else
        if fua = 1
          if fda = 0
            let fda = 1
            let xda = (cma + pca)/2
          end
        end
      end
    end
    if db <> pub
      let flb = flb + 1
      if db = 1
        if fub = 0
          let fub = 1
          let xub = (cmb + pcb)/2
        end
      else
        if fub = 1
          if fdb = 0
            let fdb = 1
            let xdb = (cmb + pcb)/2
          end
        end
      end
    end
    if dq <> puq
      let flq = flq + 1
      if dq = 1
        if fuq = 0
          let fuq = 1
          let xuq = (cmq + pcq)/2
        end
      else
        if fuq = 1
          if fdq = 0
            let fdq = 1
            let xdq = (cmq + pcq)/2
          end
        end
      end
    end
  end
  let pua = da
  let pub = db
  let puq = dq
  let pa = xa
  let pca = cma
  let pb = xb
  let pcb = cmb
  let pq = xq
  let pcq = cmq
  let i = i + 1
end
* the pulse generator's own part: the measured less the commanded quantity,
* its mean over the levels (the time step's interpolation of the crossings
* scatters the single readings; see pulse_x_rms_ps)
let pga = sra/nlev
let pgb = srb/nlev
let pgq = srq/nlev
let rma = sqrt(s2a/nlev - pga*pga)
let rmb = sqrt(s2b/nlev - pgb*pgb)
let rmq = sqrt(s2q/nlev - pgq*pgq)
echo "pulse_a_ps = $&pga"
echo "pulse_b_ps = $&pgb"
echo "pulse_q_ps = $&pgq"
echo "pulse_a_rms_ps = $&rma"
echo "pulse_b_rms_ps = $&rmb"
echo "pulse_q_rms_ps = $&rmq"
let xua = xua + pga
let xub = xub + pgb
let xuq = xuq + pgq
let xda = xda + pga
let xdb = xdb + pgb
let xdq = xdq + pgq
echo "flips_a = $&fla"
echo "flips_b = $&flb"
echo "flips_q = $&flq"
* the flip points, printed when both changes were seen (else flips_x tells)
if fua = 1
  if fda = 1
    let oa = (xua + xda)/2
    let la = (xua - xda)/2
    let oap = 2*oa/10
    echo "flip_up_a_ps = $&xua"
    echo "flip_dn_a_ps = $&xda"
    echo "offset_a_ps = $&oa"
    echo "offset_a_pct = $&oap"
    echo "lag_a_ps = $&la"
  end
end
if fub = 1
  if fdb = 1
    let ob = (xub + xdb)/2
    let lb = (xub - xdb)/2
    let obp = 2*ob/10
    echo "flip_up_b_ps = $&xub"
    echo "flip_dn_b_ps = $&xdb"
    echo "offset_b_ps = $&ob"
    echo "offset_b_pct = $&obp"
    echo "lag_b_ps = $&lb"
  end
end
if fuq = 1
  if fdq = 1
    let oq = (xuq + xdq)/2
    let lq = (xuq - xdq)/2
    let oqp = oq/10
    echo "flip_up_q_ps = $&xuq"
    echo "flip_dn_q_ps = $&xdq"
    echo "offset_q_ps = $&oq"
    echo "offset_q_pct = $&oqp"
    echo "lag_q_ps = $&lq"
  end
end
* the added line load, from the detectors' charge over each line's rising edge
let te = tstopv - 6e-9
meas tran e0 when v(p0)=$vh rise=1 from=$&te
meas tran e1 when v(p1)=$vh rise=1 from=$&te
meas tran e2 when v(p2)=$vh rise=1 from=$&te
meas tran e3 when v(p3)=$vh rise=1 from=$&te
let e0a = e0 - 100e-12
let e0b = e0 + 100e-12
let e1a = e1 - 100e-12
let e1b = e1 + 100e-12
let e2a = e2 - 100e-12
let e2b = e2 + 100e-12
let e3a = e3 - 100e-12
let e3b = e3 + 100e-12
meas tran qd0 integ i(vsn0) from=$&e0a to=$&e0b
meas tran qd1 integ i(vsn1) from=$&e1a to=$&e1b
meas tran qd2 integ i(vsn2) from=$&e2a to=$&e2b
meas tran qd3 integ i(vsn3) from=$&e3a to=$&e3b
let c0 = qd0/vsupv*1e15
let c1 = qd1/vsupv*1e15
let c2 = qd2/vsupv*1e15
let c3 = qd3/vsupv*1e15
echo "cload_p0_ff = $&c0"
echo "cload_p1_ff = $&c1"
echo "cload_p2_ff = $&c2"
echo "cload_p3_ff = $&c3"
* supply current of each detector over the last 16 ns
let tl0 = tstopv - 16e-9
meas tran ia avg i(vsa) from=$&tl0 to=$&tstopv
meas tran ib avg i(vsb) from=$&tl0 to=$&tstopv
meas tran iq avg i(vsq) from=$&tl0 to=$&tstopv
let iau = -ia*1e6
let ibu = -ib*1e6
let iqu = -iq*1e6
echo "isup_a_ua = $&iau"
echo "isup_b_ua = $&ibu"
echo "isup_q_ua = $&iqu"
.endc
.end
