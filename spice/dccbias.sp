* dccbias: shared bias of the four dcc, vbn and vbp, decoupled by kit MIM capacitors
*
* What it does
*   One reference current for the mirrors of all four dcc (one a 1 GHz phase):
*   a copy of the lane's reference current (from the bias block's tail gate vbn,
*   pin vbi) into a pfet diode gives vbp; a copy of that current into an nfet
*   diode gives vbn. Every mirror unit of a dcc (its rising edge's pull-down on
*   vbn, its falling edge's ramp on vbp) is a mirror of one diode unit, so a unit
*   carries Iref / nd or Iref / (nd rdp). A mismatch of this reference
*   moves the four dcc together (a common duty shift that the duty loop takes
*   out); it no longer gives the four phases different corrections, as a small
*   reference in each dcc did (3 to 6 % current error between copies by the
*   kit's mismatch models, notes/clk-dcc-shared-bias.md).
*
* Topology
*
*   vdd ------+-------------+-----------+-------------+
*             |             |           |             |
*        xdp pfet diode  === xcbp   xmp pfet copy      |
*        (nd units)         |       (nd units)         |
*             +---- vbp ----+-----------|----> vbp (to the four dcc)
*             |                         |
*        xci nfet copy (gate vbi)      vbn ------+-----+----> vbn (to the four dcc)
*        (mci x 4 / 0.5 um)             |        |
*             |                    xdn nfet   === xcbn
*             |                    diode (nd)    |
*   vss ------+-------------------------+--------+
*
*   vbi is the bias block's vbn, the gate of the icell unit-leg tails (fingers of
*   4 / 0.5 um that carry the bench's 100 uA reference x 8/3 / 6 each). xci copies
*   that finger current mci times into the pfet diode; xmp copies it into the
*   nfet diode. Every dcc leg unit mirrors one diode unit.
*
* Ports
*   vbi  in   analog, the lane's tail bias (bias vbn, about 0.79 V); one gate
*             (2 x 4 / 0.5 um), no DC current
*   vbn  out  analog bias, about 0.96 V at tt: gate of every nfet leg mirror unit
*             (0.42 / 0.6 um) of the four dcc
*   vbp  out  analog bias, about 0.48 V at tt (vdd - 1.32 V): gate of every pfet
*             leg mirror unit (1 / 0.5 um) of the four dcc
*   vdd  supply 1.8 V;  vss ground
*
* Sizing (tt)
*   Current: mci = 2 tail fingers on vbi; at the diode's drain voltage (about
*     0.5 V, above the 0.35 V of the tails it copies) they carry Iref = 60.3 uA
*     (dcc_tb): a saturated unit then carries Iref / nd = 10.1 uA (the dcc's
*     pull-down) and Iref / (nd rdp) = 10.7 uA (its ramp), nd = 6, rdp = 0.94.
*     Why a copy of the reference current, not a resistor: the dcc's step is one
*     unit capacitor's charge over its ramp current, so its trim range in % of
*     the period follows 1 / ramp current; a resistor reference ((vdd - Vgs) / R)
*     moved 1.66 x between ss and ff (notes/clk-dcc-range-ff.md); this copy moves
*     within 5 % (58.0 .. 64.0 uA over the three corners and the cross points of
*     the spice/dcc.sp header).
*   Matching: the diodes are 6 units each (3 x the 2 units that each dcc had),
*     and shared: an error of this cell moves the four dcc together (a common
*     duty shift that the duty loop takes out); the four dcc differ only by
*     their own mirror units.
*   Decoupling: each bias line carries a MIM of 30 x 30 um (about 1.9 pF at tt)
*     against the diode's small-signal resistance 1 / gm (a few kohm): a time
*     constant of some ns, longer than the 1 ns period. The mirror drains kick
*     the bias lines through their gate-drain capacitance at every 1 GHz edge
*     (four dcc, 18 pull-down units on vbn and 56 ramp units on vbp each); the
*     capacitors hold the lines over the period instead of letting them follow
*     each edge.
*   Every multi-finger device carries mult = m (the kit's mismatch scales as
*     1 / sqrt(l w mult); notes/clk-dcc-mismatch-mult.md).
*   Devices: 4 MOSFETs (mci, nd, nd, nd fingers), 2 MIM capacitors.
*
* Measured (benches/blocks/dcc_tb.sp, schematic, three dcc on this cell, the
* bias block at 100 uA; DC operating point, and bounce over two periods at code 16):
*   tt_1v80_25C: Iref 60.3 uA; vbn 0.963 V, vbp 0.482 V; vbn 0.964 .. 0.971 V,
*     vbp 0.460 .. 0.490 V over a period
*   ss_1v71_85C: Iref 59.0 uA; vbn 1.008 V, vbp 0.439 V; vbn 1.009 .. 1.016 V,
*     vbp 0.419 .. 0.445 V
*   ff_1v89_0C: Iref 61.8 uA; vbn 0.922 V, vbp 0.568 V; vbn 0.923 .. 0.931 V,
*     vbp 0.543 .. 0.578 V
*   supply: 2 x Iref, 121 uA static at tt (0.22 mW).
*   Not measured: the mismatch of this cell alone.
*
* Bench: benches/blocks/dcc_tb.sp (bias voltages, Iref and the bias-line bounce);
*   benches/clockpath.py (the lane's clock path: four dcc on this cell).

.subckt dccbias vbi vbn vbp vdd vss
* mirror units: the same devices as the dcc's mirror units
.param wmn = 0.42
.param lmn = 0.6
.param wmp = 1
.param lmp = 0.5
* copy of the lane's tail current: fingers of the icell tail finger (4 / 0.5 um)
.param wci = 4
.param lci = 0.5
.param mci = 2
* diode units (a dcc leg unit carries Iref / nd)
.param nd = 6
* pfet diode width over the pfet leg width: sets the pull-up unit current to 1/rdp of the pull-down unit
.param rdp = 0.94
* decoupling MIM capacitors, square side in um
.param wdec = 30

* reference: a copy of the lane's unit-leg tail current (gate vbi = bias vbn) into a pfet diode (vbp)
xci vbp vbi vss vss sky130_fd_pr__nfet_01v8 w={wci} l={lci} m={mci} mult={mci} ad={0.29*wci} as={0.29*wci} pd={2*(wci+0.29)} ps={2*(wci+0.29)}
xdp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wmp*rdp} l={lmp} m={nd} mult={nd} ad={0.29*wmp*rdp} as={0.29*wmp*rdp} pd={2*(wmp*rdp+0.29)} ps={2*(wmp*rdp+0.29)}
* its copy into an nfet diode (vbn)
xmp vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wmp*rdp} l={lmp} m={nd} mult={nd} ad={0.29*wmp*rdp} as={0.29*wmp*rdp} pd={2*(wmp*rdp+0.29)} ps={2*(wmp*rdp+0.29)}
xdn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w={wmn} l={lmn} m={nd} mult={nd} ad={0.29*wmn} as={0.29*wmn} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}

* decoupling: vbn to vss, vbp to vdd (the mirrors' gate-source voltages)
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w={wdec} l={wdec}
xcbp vdd vbp sky130_fd_pr__cap_mim_m3_1 w={wdec} l={wdec}
.ends dccbias
