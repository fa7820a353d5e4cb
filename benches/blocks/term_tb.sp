* term bench: DC resistance of each pad termination and the segment current density
* cells: term
*
* Each pad is pulled down by a bench current sink: padp at the largest DC current
* a pad carries in the lane (16 mA: 12 mA main plus 4 mA post), padn at 1 mA. The
* resistance is (vdd - v(pad)) / i. The kit model is linear, so the two must agree;
* a difference would show a voltage coefficient.

* ---- parameters
.param imax = 16m
.param imin = 1m
* (the measures below repeat imax, imin and the 8 segments of w = 4 um as numbers:
* parameters are not vectors inside .control)

* ---- sources
vsup vdd 0 {vdd}
ip padp 0 {imax}
in padn 0 {imin}

* ---- DUT and its loads
xdut padp padn vdd term
cpp padp 0 200f
cpn padn 0 200f

* ---- analysis
.control
op

* ---- measures
let r_padp = (v(vdd) - v(padp))/16m
let r_padn = (v(vdd) - v(padn))/1m
let rdiff = 100*(r_padp - r_padn)/r_padn
let jseg = 16m/8/4*1e3
echo "r_padp_16ma_ohm = $&r_padp"
echo "r_padn_1ma_ohm = $&r_padn"
echo "r_mismatch_16_vs_1_pct = $&rdiff"
echo "jseg_ma_per_um = $&jseg"
.endc
.end
