* farend: the far-end termination of the lane benches (bench side, not IP).
*
* 50 ohm from each leg to the far-end termination supply vtt, which the benches
* tie to a supply of the corner's vdd (a DC-coupled receiver on the same rail).
* The slicer reads v(fp) - v(fn) at these nodes; the pad and ESD capacitance of
* the far end is part of the channel model (benches/channel.sp).
.subckt farend fp fn vtt
Rtp fp vtt 50
Rtn fn vtt 50
.ends farend
