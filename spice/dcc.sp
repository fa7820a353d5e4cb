* dcc: duty-cycle corrector (header written after sizing)

.subckt dcc in out t0 t1 t2 t3 t4 vdd vss
.param lch = 0.15
* mirror units of the current-starving legs
.param wmn = 0.42
.param lmn = 0.6
.param wmp = 1
.param lmp = 0.5
* leg switches
.param wsn = 0.42
.param wsp = 0.42
* base legs always on (units), each side
.param an = 36
.param ap = 36
* reference: diode units and resistor length (xhigh_po, w = 0.69 um)
.param nd = 2
* pfet diode width over the pfet leg width: sets the pull-up unit current to 1/rdp of the pull-down unit
.param rdp = 1.0
.param lref = 19
* core inverter
.param wcn = 2
.param wcp = 6.7
* node a capacitor (MIM, square side in um)
.param wcap = 5.4
* restoring stages
.param wn2 = 1
.param wp2 = 2.4
.param wn = 1
.param wp = 2.4
.param m3 = 2
.param m4 = 5

* reference current: resistor into an nfet diode (vbn), mirrored into a pfet diode (vbp)
xrref vdd vbn vss sky130_fd_pr__res_xhigh_po w=0.69 l={lref}
xdn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w={wmn} l={lmn} m={nd} ad={0.29*wmn} as={0.29*wmn} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xmr vbp vbn vss vss sky130_fd_pr__nfet_01v8 w={wmn} l={lmn} m={nd} ad={0.29*wmn} as={0.29*wmn} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xdp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wmp*rdp} l={lmp} m={nd} ad={0.29*wmp*rdp} as={0.29*wmp*rdp} pd={2*(wmp*rdp+0.29)} ps={2*(wmp*rdp+0.29)}

* core inverter between the starved rails sn, sp and node a
xcn a in sn vss sky130_fd_pr__nfet_01v8 w={wcn} l={lch} ad={0.29*wcn} as={0.29*wcn} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xcp a in sp vdd sky130_fd_pr__pfet_01v8 w={wcp} l={lch} ad={0.29*wcp} as={0.29*wcp} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}

* pull-down legs: mirror unit (vbn) then switch; enabled by t_k = 1, strength an + code
xmn0 mn0 vbn vss vss sky130_fd_pr__nfet_01v8 w={wmn} l={lmn} m=1 ad={0.29*wmn} as={0.29*wmn} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xsn0 sn t0 mn0 vss sky130_fd_pr__nfet_01v8 w={wsn} l={lch} m=1 ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xmn1 mn1 vbn vss vss sky130_fd_pr__nfet_01v8 w={wmn} l={lmn} m=2 ad={0.29*wmn} as={0.29*wmn} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xsn1 sn t1 mn1 vss sky130_fd_pr__nfet_01v8 w={wsn} l={lch} m=2 ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xmn2 mn2 vbn vss vss sky130_fd_pr__nfet_01v8 w={wmn} l={lmn} m=4 ad={0.29*wmn} as={0.29*wmn} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xsn2 sn t2 mn2 vss sky130_fd_pr__nfet_01v8 w={wsn} l={lch} m=4 ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xmn3 mn3 vbn vss vss sky130_fd_pr__nfet_01v8 w={wmn} l={lmn} m=8 ad={0.29*wmn} as={0.29*wmn} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xsn3 sn t3 mn3 vss sky130_fd_pr__nfet_01v8 w={wsn} l={lch} m=8 ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xmn4 mn4 vbn vss vss sky130_fd_pr__nfet_01v8 w={wmn} l={lmn} m=16 ad={0.29*wmn} as={0.29*wmn} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xsn4 sn t4 mn4 vss sky130_fd_pr__nfet_01v8 w={wsn} l={lch} m=16 ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}
xmnb mnb vbn vss vss sky130_fd_pr__nfet_01v8 w={wmn} l={lmn} m={an} ad={0.29*wmn} as={0.29*wmn} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
xsnb sn vdd mnb vss sky130_fd_pr__nfet_01v8 w={wsn} l={lch} m={an} ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+0.29)} ps={2*(wsn+0.29)}

* pull-up legs: mirror unit (vbp) then switch; enabled by t_k = 0, strength ap + 31 - code
xmp0 mp0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wmp} l={lmp} m=1 ad={0.29*wmp} as={0.29*wmp} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xsp0 sp t0 mp0 vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lch} m=1 ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xmp1 mp1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wmp} l={lmp} m=2 ad={0.29*wmp} as={0.29*wmp} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xsp1 sp t1 mp1 vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lch} m=2 ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xmp2 mp2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wmp} l={lmp} m=4 ad={0.29*wmp} as={0.29*wmp} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xsp2 sp t2 mp2 vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lch} m=4 ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xmp3 mp3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wmp} l={lmp} m=8 ad={0.29*wmp} as={0.29*wmp} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xsp3 sp t3 mp3 vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lch} m=8 ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xmp4 mp4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wmp} l={lmp} m=16 ad={0.29*wmp} as={0.29*wmp} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xsp4 sp t4 mp4 vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lch} m=16 ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}
xmpb mpb vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wmp} l={lmp} m={ap} ad={0.29*wmp} as={0.29*wmp} pd={2*(wmp+0.29)} ps={2*(wmp+0.29)}
xspb sp vss mpb vdd sky130_fd_pr__pfet_01v8 w={wsp} l={lch} m={ap} ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+0.29)} ps={2*(wsp+0.29)}

* node a capacitor: with the leg currents it sets the edge rate
xca a vss sky130_fd_pr__cap_mim_m3_1 w={wcap} l={wcap}

* restoring inverters: a -> b -> c -> out
xn2 b a vss vss sky130_fd_pr__nfet_01v8 w={wn2} l={lch} ad={0.29*wn2} as={0.29*wn2} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
xp2 b a vdd vdd sky130_fd_pr__pfet_01v8 w={wp2} l={lch} ad={0.29*wp2} as={0.29*wp2} pd={2*(wp2+0.29)} ps={2*(wp2+0.29)}
xn3 c b vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lch} m={m3} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp3 c b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lch} m={m3} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn4 out c vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lch} m={m4} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp4 out c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lch} m={m4} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dcc
