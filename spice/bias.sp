* bias: tail, cascode and mux bias voltages from the bench reference current
*
* What it does: takes the 100 uA reference current that the bench pushes into
* iref and makes three gate voltages: vbn for the tail of every 266.7 uA unit leg
* (icell and postcell), vbc for their cascodes, vbm for the cmlmux4 current
* sources. The outputs drive gates only.
*
* Topology (reference, section 7.3, for the idea of a replica of the unit leg):
*
*   iref -> xin (diode, NMOS) ==> xn1 sinks 100 uA from the PMOS diode xp0
*   xp0 ==> xp1 (x 8/3) -> replica unit leg xrc/xrt, its cascode drain tied to the
*                          tail gate: vbn (wide-swing cascode mirror)
*       ==> xp2 (x 8/3) -> xbc1 (cascode replica, diode) over xbc2 (gate vbc, in
*                          triode): vbc = Vgs_cascode + Vds(xbc2)
*       ==> xp3 (x 1)   -> xm (diode, 2 fingers of the mux source finger): vbm
*
* Ports
*   iref  in     reference current, 100 uA into the pin (pin at about 0.78 V)
*   vbn   out    tail gate of the unit legs, about 0.83 V (a leg then carries 266.7 uA)
*   vbc   out    cascode gate of the unit legs, about 1.2 V
*   vbm   out    gate of the cmlmux4 current sources, about 0.84 V (50 uA a finger)
*   vdd   supply 1.8 V +/- 5 %
*   vss   ground 0 V
*
* Sizing
*   xin, xn1: 8 x 4 um / 2 um at 100 uA (Vgs 0.78 V); L = 2 um so that the
*     0.2 V between their drains costs < 1 % of current.
*   PMOS mirror: fingers of 8 um / 1 um, 8.3 uA each; xp0 and xp3 12 fingers
*     (100 uA), xp1 and xp2 32 fingers (8/3 x 100 uA = 266.7 uA).
*   replica leg xrc/xrt: one unit leg exactly as in icell (tail 6 x 4 um / 0.5 um,
*     cascode 3 x 4 um / 0.15 um) at 266.7 uA; since its cascode sits on the
*     same vbc, its tail sees the same Vds as the legs it copies.
*   vbc: xbc1 is the cascode of one leg at 266.7 uA (same Vgs as in the cells,
*     same body effect), xbc2 (4 um / 0.5 um, gate at vbc) works in triode at
*     Vds = I / (k' W/L (vbc - Vth)) ~ 0.35 V, which is the tail Vds of every
*     leg: 0.33 V tt, 0.37 V ss against a tail Vdsat of 0.19..0.22 V.
*   vbm: xm is two 4 um / 0.5 um fingers at 100 uA; the mux current source is
*     22 such fingers (1.1 mA at equal Vds; its Vds is lower, see cmlmux4).
*   supply: 100 + 266.7 + 266.7 + 100 uA = 0.73 mA from vdd, plus iref.
*
* Measured (bias_tb, schematic; tt / ss / ff):
*   vbn 0.835 / 0.841 / 0.821 V, vbc 1.222 / 1.299 / 1.171 V, vbm 0.840 / 0.848 /
*   0.826 V, iref pin 0.780 / 0.782 / 0.770 V; supply 0.82 mA with iref;
*   an icell on these biases 3.94 / 3.92 / 3.98 mA (leg 2.63 / 2.62 / 2.65 x iref,
*   ideal 2.667), tail Vds 0.33 / 0.37 / 0.33 V; a cmlmux4 1.03 / 0.97 / 1.07 mA.
*
* Bench: benches/blocks/bias_tb.sp (voltages, supply current, the current of an
* icell and of a cmlmux4 on these biases, at each corner).

.subckt bias iref vbn vbc vbm vdd vss
* reference input and its NMOS mirror
.param lin = 2
.param win = 4
.param nin = 8
* PMOS mirror finger
.param lpm = 1
.param wpm = 8
.param mp_ref = 12
.param mp_leg = {mp_ref*8/3}
* unit leg (same as icell and postcell)
.param lt = 0.5
.param wt = 4
.param mt = 6
.param lc = 0.15
.param wc = 4
.param mc = 3
* triode device under the vbc diode
.param wbc = 4
.param lbc = 0.5
* mux current source finger
.param lm = 0.5
.param wm = 4
.param mm = 2

* reference input (diode) and its mirror into the PMOS diode
xin iref iref vss vss sky130_fd_pr__nfet_01v8 w={win} l={lin} m={nin} mult={nin} ad={0.29*win} as={0.29*win} pd={2*(win+0.29)} ps={2*(win+0.29)}
xn1 pg iref vss vss sky130_fd_pr__nfet_01v8 w={win} l={lin} m={nin} mult={nin} ad={0.29*win} as={0.29*win} pd={2*(win+0.29)} ps={2*(win+0.29)}
xp0 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w={wpm} l={lpm} m={mp_ref} mult={mp_ref} ad={0.29*wpm} as={0.29*wpm} pd={2*(wpm+0.29)} ps={2*(wpm+0.29)}

* vbn: a replica unit leg at 266.7 uA, cascode drain tied to the tail gate
xp1 vbn pg vdd vdd sky130_fd_pr__pfet_01v8 w={wpm} l={lpm} m={mp_leg} mult={mp_leg} ad={0.29*wpm} as={0.29*wpm} pd={2*(wpm+0.29)} ps={2*(wpm+0.29)}
xrc vbn vbc rmid vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mc} mult={mc} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xrt rmid vbn vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} m={mt} mult={mt} ad={0.29*wt} as={0.29*wt} pd={2*(wt+0.29)} ps={2*(wt+0.29)}

* vbc: cascode replica (diode) over a triode device that sets the tail Vds
xp2 vbc pg vdd vdd sky130_fd_pr__pfet_01v8 w={wpm} l={lpm} m={mp_leg} mult={mp_leg} ad={0.29*wpm} as={0.29*wpm} pd={2*(wpm+0.29)} ps={2*(wpm+0.29)}
xbc1 vbc vbc ybc vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} m={mc} mult={mc} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xbc2 ybc vbc vss vss sky130_fd_pr__nfet_01v8 w={wbc} l={lbc} ad={0.29*wbc} as={0.29*wbc} pd={2*(wbc+0.29)} ps={2*(wbc+0.29)}

* vbm: diode of two mux current-source fingers at 100 uA
xp3 vbm pg vdd vdd sky130_fd_pr__pfet_01v8 w={wpm} l={lpm} m={mp_ref} mult={mp_ref} ad={0.29*wpm} as={0.29*wpm} pd={2*(wpm+0.29)} ps={2*(wpm+0.29)}
xm vbm vbm vss vss sky130_fd_pr__nfet_01v8 w={wm} l={lm} m={mm} mult={mm} ad={0.29*wm} as={0.29*wm} pd={2*(wm+0.29)} ps={2*(wm+0.29)}
.ends bias
