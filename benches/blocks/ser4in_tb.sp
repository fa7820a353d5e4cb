* ser4in_tb: the lane's bus input: setup and hold of the serialisers' input flops at the lane's pins, through the load buffer
* cells: ser4 ckbuf
*
* What it measures (vdd/2 crossings at the lane's pins: the ld pin ahead of the
* load buffer, the d pin of a serialiser; times in ps)
*   setup_rise_ps, setup_fall_ps   smallest time from a rising / falling data edge
*                     to the rising edge of ld at which the input flop still
*                     takes the new bit (vernier: the data edge walks 10 ps a
*                     load period from 100 ps ahead of ld to 490 ps after it)
*   hold_rise_ps, hold_fall_ps     smallest time from the rising edge of ld to a
*                     rising / falling data edge at which the flop still keeps
*                     the old bit (the same vernier from 600 ps after ld to
*                     10 ps); the bit is read on the flop's output 1.5 ns after ld
*   ldbuf_ps          ld pin to the load buffer's output (cld), rising, at vdd/2
*   setup_found, hold_found   1 when every vernier found its limit inside its range;
*                     0 fails the run (an error line)
* The lane's ld path as in spice/lane.sp: one ckbuf (Xbld) drives cld, which
* carries 30 fF of wire and the ld pins of eight ser4: one here, whose d0..d3
* take the four verniers (setup rising, setup falling, hold falling, hold
* rising), and seven stand-ins of 2.3 fF (the ld pin of a ser4, its header). The
* bus and ld come through 50 ohm with 50 ps edges, as in bench lane.
* The 250 MHz phases run as in the lane (phase k rises k ns after ck0, ld rises
* 1.25 ns after ck0) so that the second rank works as it does there.
*
* ---------------------------------------------------------------- parameters
.param tper=4n
.param tr=50p
.param ldoff=1.25n
.param dstep=10p
.param s0=100p
.param h0=600p
.param wide=1.5n
.param ncyc=60
* the same values for the measures below
.csparam tper={tper}
.csparam ldoff={ldoff}
.csparam dstep={dstep}
.csparam s0={s0}
.csparam h0={h0}
.csparam ncyc={ncyc}
*
* ---------------------------------------------------------------- sources
Vdd vdd 0 {vdd}
Vss vss 0 0
* 250 MHz quadrature phases through 50 ohm
Vck0 ck0s 0 pulse(0 {vdd} {0*1n} {tr} {tr} {tper/2-tr} {tper})
Rck0 ck0s ck0 50
Vck90 ck90s 0 pulse(0 {vdd} {1*1n} {tr} {tr} {tper/2-tr} {tper})
Rck90 ck90s ck90 50
Vck180 ck180s 0 pulse(0 {vdd} {2*1n} {tr} {tr} {tper/2-tr} {tper})
Rck180 ck180s ck180 50
Vck270 ck270s 0 pulse(0 {vdd} {3*1n} {tr} {tr} {tper/2-tr} {tper})
Rck270 ck270s ck270 50
* ld at the lane's pin: rises at ldoff + n x tper (first at 4 ns + ldoff)
Vld lds 0 pulse(0 {vdd} {tper+ldoff-tr/2} {tr} {tr} {tper/2-tr} {tper})
Rld lds ld 50
* data verniers (d0 of each serialiser), period tper + dstep or tper - dstep:
* load period n sees its edge dstep x n further along
* setup, rising: a 1 from s0 - n x dstep before ld n, for wide
Vsr dsrs 0 pulse(0 {vdd} {tper+ldoff-s0-tr/2} {tr} {tr} {wide} {tper+dstep})
Rsr dsrs dsr 50
* setup, falling: a 0 from s0 - n x dstep before ld n, for wide
Vsf dsfs 0 pulse({vdd} 0 {tper+ldoff-s0-tr/2} {tr} {tr} {wide} {tper+dstep})
Rsf dsfs dsf 50
* hold, falling: a 1 from wide before ld n to h0 - n x dstep after it
Vhf dhfs 0 pulse(0 {vdd} {tper+ldoff-wide-tr/2} {tr} {tr} {wide+h0-tr} {tper-dstep})
Rhf dhfs dhf 50
* hold, rising: a 0 from wide before ld n to h0 - n x dstep after it
Vhr dhrs 0 pulse({vdd} 0 {tper+ldoff-wide-tr/2} {tr} {tr} {wide+h0-tr} {tper-dstep})
Rhr dhrs dhr 50
*
* ---------------------------------------------------------------- DUT and loads
* the load buffer and its net
Xbld ld cld vdd vss ckbuf
Ccldw cld 0 30f
Ccldp cld 0 {7*2.3f}
* the serialiser: d0..d3 on the verniers, q into 10 fF (its design load)
Xdut dsr dsf dhf dhr cld ck0 ck90 ck180 ck270 q vdd vss ser4
Cq q 0 10f
*
* ---------------------------------------------------------------- analysis and measures
.control
set noaskquit
tran 5p 252n
meas tran vsup FIND v(vdd) AT=1n
let vh = vsup/2
meas tran tlp WHEN v(ld)=$&vh RISE=2
meas tran tlb WHEN v(cld)=$&vh RISE=2
let ldbuf_ps = (tlb - tlp)*1e12
* each load period n: is the bit the flop took the one the vernier asks for?
* setup: the new bit (1 for rise, 0 for fall); hold: the old one (1 for the
* falling hold vernier, 0 for the rising one). A limit is the last passing step
* before the first failing one.
let setup_rise_ps = -1e6
let setup_fall_ps = -1e6
let hold_rise_ps = -1e6
let hold_fall_ps = -1e6
let ok_sr = 1
let ok_sf = 1
let ok_hr = 1
let ok_hf = 1
let n = 0
while n < ncyc
  let tread = 4n + ldoff + n*tper + 1.5n
  meas tran fsr FIND v(xdut.f0) AT=$&tread
  meas tran fsf FIND v(xdut.f1) AT=$&tread
  meas tran fhr FIND v(xdut.f3) AT=$&tread
  meas tran fhf FIND v(xdut.f2) AT=$&tread
  let sn = (s0 - n*dstep)*1e12
  let hn = (h0 - n*dstep)*1e12
  if ok_sr
    if fsr > vh
      let setup_rise_ps = sn
    else
      let ok_sr = 0
    end
  end
  if ok_sf
    if fsf < vh
      let setup_fall_ps = sn
    else
      let ok_sf = 0
    end
  end
  if ok_hf
    if fhf > vh
      let hold_fall_ps = hn
    else
      let ok_hf = 0
    end
  end
  if ok_hr
    if fhr < vh
      let hold_rise_ps = hn
    else
      let ok_hr = 0
    end
  end
  let n = n + 1
end
* found: each vernier passed at its first step and failed before its last
let setup_found = (setup_rise_ps gt -1e5) * (setup_fall_ps gt -1e5) * (1 - ok_sr) * (1 - ok_sf)
let hold_found = (hold_rise_ps gt -1e5) * (hold_fall_ps gt -1e5) * (1 - ok_hr) * (1 - ok_hf)
echo "ldbuf_ps = $&ldbuf_ps"
echo "setup_rise_ps = $&setup_rise_ps"
echo "setup_fall_ps = $&setup_fall_ps"
echo "hold_rise_ps = $&hold_rise_ps"
echo "hold_fall_ps = $&hold_fall_ps"
echo "setup_found = $&setup_found"
echo "hold_found = $&hold_found"
* a limit outside its vernier's range is no figure: the run fails (the runner's error rule)
if setup_found < 1
  echo "error: ser4in_tb: a setup vernier found no limit inside its range"
end
if hold_found < 1
  echo "error: ser4in_tb: a hold vernier found no limit inside its range"
end
.endc
.end
