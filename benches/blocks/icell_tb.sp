* icell bench: current per unit, output resistance, steering and headroom
* cells: icell bias term
*
* Three icell units on one bias (100 uA into bias):
*   xa  the lane's loads: inputs at the CML levels of a cmlmux4 (vdd and
*       vdd - 0.5 V, each through the mux's 440 ohm load), outputs into the pads
*       (term, 50 ohm to vdd for the far end, 200 fF); gives the unit current.
*   xb  outn forced by vforce, swept from the lowest pad voltage of the lane at
*       the slow corner (vdd - 16 mA x 27.5 ohm = vdd - 0.44 V, taken as
*       vdd - 0.45 V) up to vdd: output resistance, and the saturation margins
*       (Vds - Vdsat) of tail, cascode and switch at the lowest pad voltage.
*   xc  outputs held at vdd - 0.2 V, inn swept down from vdd: the input swing
*       at which 99 % of the tail is steered (eq. 6.1 of the reference, section 6.4).
*   xd  switching at 4 GBd: inp and inn are complementary CML edges (swing vswt,
*       80 ps ramps, each through the mux's 440 ohm load), both outputs held at the
*       lowest pad voltage (vdd - 0.45 V); the transient gives the dip of the
*       common source at each crossing and the smallest Vds - Vdsat of cascode and
*       tail over the switching (the device's vdsat saved at every time point).

* ---- parameters
.param vsw = 0.5
.param rmux = 440
.param vpadlow = 0.45
.param vswt = 0.55
.param tr = 80p

* ---- sources
vsup vdd 0 {vdd}
iref vdd iref 100u
* xa inputs: CML high and low through the mux's load resistance
vina ina_s 0 {vdd}
vinb inb_s 0 {vdd - vsw}
rina ina_s ina {rmux}
rinb inb_s inb {rmux}
* xb: inputs at the CML levels, outn forced
vbp bp 0 {vdd}
vbn_in bn 0 {vdd - vsw}
vforce fo 0 {vdd - vpadlow}
vfp fp 0 {vdd}
* xc: inp at vdd, inn = vdd - vstep; outputs held
vcp cp 0 {vdd}
vstep vdd cn 0
vco co 0 {vdd - 0.2}
* xd: complementary CML edges, one each 250 ps from 1 ns on, and its output level
vdp dp_s 0 pulse({vdd} {vdd - vswt} 1n {tr} {tr} {250p - tr} 500p)
vdn dn_s 0 pulse({vdd - vswt} {vdd} 1n {tr} {tr} {250p - tr} 500p)
rdp dp_s dp {rmux}
rdn dn_s dn {rmux}
vfd fd 0 {vdd - vpadlow}

* ---- DUT and its loads
xbias iref vbn vbc vbm vdd 0 bias
* xa: sense sources in its outputs, then the pads
xa ina inb sa_p sa_n vbn vbc 0 icell
vsap sa_p padp 0
vsan sa_n padn 0
xterm padp padn vdd term
rfp padp vdd 50
rfn padn vdd 50
cpp padp 0 200f
cpn padn 0 200f
* xb: output resistance
xb bp bn fp fo vbn vbc 0 icell
* xc: steering
vscn co con 0
vscp co cop 0
xc cp cn cop con vbn vbc 0 icell
* xd: switching
xd dp dn fd fd vbn vbc 0 icell

* ---- analysis
.control
op

* ---- measures
* the sense sources read the current out of the pads into the cell as negative
let i_unit_ma = -i(vsan)*1e3
let i_off_ua = -i(vsap)*1e6
let v_padn = v(padn)
let i_leg_ua = -i(vsan)/15*1e6
echo "i_unit_ma = $&i_unit_ma"
echo "i_leg_ua = $&i_leg_ua"
echo "i_off_side_ua = $&i_off_ua"
echo "v_padn_v = $&v_padn"
* margins of xb at the lowest pad voltage
let m_tail = @m.xb.xtail0.msky130_fd_pr__nfet_01v8[vds] - @m.xb.xtail0.msky130_fd_pr__nfet_01v8[vdsat]
let m_tail = m_tail*1e3
let m_cas = @m.xb.xcas0.msky130_fd_pr__nfet_01v8[vds] - @m.xb.xcas0.msky130_fd_pr__nfet_01v8[vdsat]
let m_sw = @m.xb.xswn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xb.xswn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_cas = m_cas*1e3
let m_sw = m_sw*1e3
let v_cs = v(xb.cs)
let v_mid = v(xb.mid0)
echo "margin_tail_mv = $&m_tail"
echo "margin_cascode_mv = $&m_cas"
echo "margin_switch_mv = $&m_sw"
echo "v_common_source_v = $&v_cs"
echo "v_tail_drain_v = $&v_mid"

* output resistance of one unit between the lowest pad voltage and vdd
dc vforce 1.2 1.9 0.01
let ifo = -i(vforce)
let vtop = v(vdd)[0]
let vbot = vtop - 0.45
meas dc i_top find ifo at=$&vtop
meas dc i_bot find ifo at=$&vbot
let rout_kohm = 0.45/(i_top - i_bot)/1e3
let di_pct = 100*(i_top - i_bot)/i_top
echo "rout_kohm = $&rout_kohm"
echo "i_change_over_pad_range_pct = $&di_pct"

* steering against the input swing
dc vstep 0 0.7 0.005
let frac = i(vscn)/(i(vscn) + i(vscp))
meas dc dvin_99 when frac=0.99
meas dc dvin_999 when frac=0.999
let dvin_99_mv = dvin_99*1e3
let dvin_999_mv = dvin_999*1e3
meas dc frac_at_vsw find frac at=0.5
echo "dvin_99pct_mv = $&dvin_99_mv"
echo "dvin_999pct_mv = $&dvin_999_mv"
echo "steered_at_500mv = $&frac_at_vsw"

* switching: the cascode and tail margins through the transient
save v(xd.cs) v(xd.mid0) @m.xd.xcas0.msky130_fd_pr__nfet_01v8[vds] @m.xd.xcas0.msky130_fd_pr__nfet_01v8[vdsat] @m.xd.xtail0.msky130_fd_pr__nfet_01v8[vds] @m.xd.xtail0.msky130_fd_pr__nfet_01v8[vdsat]
tran 1p 3n
let mc_t = @m.xd.xcas0.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xcas0.msky130_fd_pr__nfet_01v8[vdsat]
let mt_t = @m.xd.xtail0.msky130_fd_pr__nfet_01v8[vds] - @m.xd.xtail0.msky130_fd_pr__nfet_01v8[vdsat]
let vcs_t = v(xd.cs)
meas tran mcas_min min mc_t from=1.5n to=3n
meas tran mtail_min min mt_t from=1.5n to=3n
meas tran vcs_min min vcs_t from=1.5n to=3n
meas tran vcs_max max vcs_t from=1.5n to=3n
let mcas_min_mv = mcas_min*1e3
let mtail_min_mv = mtail_min*1e3
let cs_dip_mv = (vcs_max - vcs_min)*1e3
echo "tran_margin_cascode_min_mv = $&mcas_min_mv"
echo "tran_margin_tail_min_mv = $&mtail_min_mv"
echo "tran_common_source_dip_mv = $&cs_dip_mv"
.endc
.end
