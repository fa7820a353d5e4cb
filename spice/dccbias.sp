* dccbias: shared bias of the four dcc, vbn and vbp, decoupled by kit MIM capacitors
*
* What it does
*   One reference current for the pull-down and pull-up current sources of all
*   four dcc (one a 1 GHz phase): a copy of the lane's reference current (from
*   the bias block's tail gate vbn, pin vbi) into a pfet diode branch gives vbp;
*   a copy of that current into an nfet diode gives vbn. Every dcc mirror unit
*   copies one diode unit, so a unit carries Iref / nd (nfet) or Iref / (nd rdp)
*   (pfet). A mismatch of this reference moves the four dcc together (a common
*   duty shift that the duty loop takes out); it does not give the four phases
*   different corrections, as a small reference in each dcc did (3 to 6 %
*   current error between copies by the kit's mismatch models, note "dcc: bias
*   lines that bounced, a reference in every copy, a range that moved with the
*   corner").
*
* Topology
*
*   vdd ----------+---------------------+------------------+
*                 |                     |                  |
*        xdp pfet (gate vbp,        xmp pfet copy          |
*        nd units of wmp rdp / lmp)  (gate vbp, same units) |
*                 | mp                  | mn               |
*        xcp pfet, gate vss         xcn pfet, gate vss     |
*        (replica of the dcc's      (the same replica)     |
*         core pfet)                    |                  |
*                 +---- vbp ---+        +---- vbn ----+    |
*                 |            |        |             |    |
*        xci nfet copy     === xcbp   xdn nfet     === xcbn
*        (gate vbi,        (to vdd)   diode (nd)   (to vss)
*         mci x 4 / 0.5 um)             |             |
*   vss ----------+---------------------+-------------+
*
*   The pfet branch is diode-connected around its replica: xdp's gate is the
*   node below xcp, so vbp settles where xdp carries Iref with its drain (mp)
*   held by xcp exactly as the dcc's pull-up mirror drain (sp) is held by the
*   dcc's core pfet xcp (gate at vss here, at the input, low, there).
*   vbi is the bias block's vbn, the gate of the icell unit-leg tails (fingers of
*   4 / 0.5 um that carry the bench's 100 uA reference x 8/3 / 6 each). xci copies
*   that finger current mci times into the pfet branch; xmp copies it into the
*   nfet diode.
*
* Ports
*   vbi  in   analog, the lane's tail bias (bias vbn, about 0.79 V); one gate
*             (2 x 4 / 0.5 um), no DC current
*   vbn  out  analog bias, about 0.85 V at tt: gate of every nfet mirror unit
*             (1 / 0.6 um) of the four dcc's pull-downs
*   vbp  out  analog bias, about 0.83 V at tt: gate of every pfet mirror unit
*             (1 / 0.15 um) of the four dcc's pull-ups
*   vdd  supply 1.8 V;  vss ground
*
* Sizing (tt)
*   Current: mci = 2 tail fingers on vbi carry Iref = 63.8 uA (dcc_tb) at the
*     branch's drain voltage (vbp); a dcc pull-down unit carries Iref / nd =
*     10.6 uA, a pull-up unit Iref / (nd rdp) = 11.3 uA, nd = 6,
*     rdp = 0.94. Why a copy of the reference current, not a resistor: the dcc's
*     trim step in % of the period is a charge over a current; a resistor
*     reference ((vdd - Vgs) / R) moved 1.66 x between ss and ff (note "dcc: the
*     trim range is too narrow at ff_1v89_0C"); this copy gives 62.2 / 63.8 / 66.1 uA at ss_1v71_85C / tt / ff_1v89_0C (dcc_tb),
*     the rise at ff from the copy's drain at a higher vbp.
*   pfet unit 1 / 0.15 um (wmp / lmp): a short unit, so that the dcc's pull-up
*     of np units has little drain capacitance on its node sp (that node's charge
*     reaches node a at each ramp's start); the copy is accurate despite the short
*     channel because the drain voltage of every unit is set by a replica of the
*     same device: xcp here (wr wcu = nd rdp x 0.25 um, gate vss) is the dcc's
*     core pfet (np x 0.25 um, gate = input, low while the pull-up runs) at the
*     same current density, so mp here and sp in the dcc sit at the same
*     voltage (measured: VMP_TT here, VSP_TT in the dcc when a crosses vdd/2, tt).
*     xmp / xcn copy the same branch into the nfet diode.
*   Matching: the diodes are 6 units each and shared: an error of this cell
*     moves the four dcc together; the four dcc differ only by their own units.
*   Decoupling: each bias line carries a MIM of 30 x 30 um (about 1.9 pF at tt)
*     against the diode's small-signal resistance 1 / gm (a few kohm): a time
*     constant of some ns, longer than the 1 ns period; the mirror gate-drain
*     capacitance of the four dcc kicks the lines at every 1 GHz edge.
*   Every multi-finger device carries mult = m (the kit's mismatch scales as
*     1 / sqrt(l w mult); note "dcc: a multiplier device got the mismatch of one
*     finger").
*   Devices: 6 MOSFET cards (mci, nd, nd, nd fingers and two replicas), 2 MIM
*     capacitors.
*
* Measured (benches/blocks/dcc_tb.sp, schematic, three dcc on this cell, the
* bias block at 100 uA; DC operating point, and bounce over two periods at code 16):
*   tt_1v80_25C: Iref 63.8 uA; vbn 0.850 V, vbp 0.835 V; vbn 0.846 .. 0.865 V,
*     vbp 0.828 .. 0.839 V over a period
*   ss_1v71_85C: Iref 62.2 uA; vbn 0.861 V, vbp 0.775 V; vbn 0.858 .. 0.875 V,
*     vbp 0.767 .. 0.779 V
*   ff_1v89_0C: Iref 66.1 uA; vbn 0.835 V, vbp 0.958 V; vbn 0.830 .. 0.852 V,
*     vbp 0.952 .. 0.964 V
*   supply: 2 x Iref static (0.23 mW at tt).
*   Not measured: the mismatch of this cell alone.
*
* Bench: benches/blocks/dcc_tb.sp (bias voltages, Iref and the bias-line bounce);
*   benches/clockpath.py (the lane's clock path: four dcc on this cell).

.subckt dccbias vbi vbn vbp vdd vss
* mirror units: the same devices as the dcc's mirror units
.param wmn = 1
.param lmn = 0.6
.param wmp = 1
.param lmp = 0.15
.param lch = 0.15
* copy of the lane's tail current: fingers of the icell tail finger (4 / 0.5 um)
.param wci = 4
.param lci = 0.5
.param mci = 2
* diode units (a dcc nfet unit carries Iref / nd)
.param nd = 6
* pfet diode width over the pfet unit width: the pull-up unit carries Iref / (nd rdp)
.param rdp = 0.94
* replica of the dcc's core pfet xcp (np x wcu there): wcu a unit, nd rdp units here
.param wcu = 0.2
.param wr = {nd*rdp}
* decoupling MIM capacitors, square side in um
.param wdec = 30
* reference: copy of the lane's tail current (gate vbi) into the pfet branch,
* whose diode xdp takes its gate (vbp) below the replica xcp
xci vbp vbi vss vss sky130_fd_pr__nfet_01v8 w={wci} l={lci} m={mci} mult={mci} ad={0.29*wci} as={0.29*wci} pd={2*(wci+0.29)} ps={2*(wci+0.29)}
xdp mp vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wmp*rdp} l={lmp} m={nd} mult={nd} ad={0.29*wmp*rdp} as={0.29*wmp*rdp} pd={2*(wmp*rdp+0.29)} ps={2*(wmp*rdp+0.29)}
xcp vbp vss mp vdd sky130_fd_pr__pfet_01v8 w={wr*wcu} l={lch} ad={0.29*wr*wcu} as={0.29*wr*wcu} pd={2*(wr*wcu+0.29)} ps={2*(wr*wcu+0.29)}
* its copy into the nfet diode
xmp mn vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wmp*rdp} l={lmp} m={nd} mult={nd} ad={0.29*wmp*rdp} as={0.29*wmp*rdp} pd={2*(wmp*rdp+0.29)} ps={2*(wmp*rdp+0.29)}
xcn vbn vss mn vdd sky130_fd_pr__pfet_01v8 w={wr*wcu} l={lch} ad={0.29*wr*wcu} as={0.29*wr*wcu} pd={2*(wr*wcu+0.29)} ps={2*(wr*wcu+0.29)}
xdn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w={wmn} l={lmn} m={nd} mult={nd} ad={0.29*wmn} as={0.29*wmn} pd={2*(wmn+0.29)} ps={2*(wmn+0.29)}
* decoupling: vbn to vss, vbp to vdd (the mirrors' gate-source voltages)
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w={wdec} l={wdec}
xcbp vdd vbp sky130_fd_pr__cap_mim_m3_1 w={wdec} l={wdec}
.ends dccbias
