* channel_ac: insertion loss of the channel model at 2 GHz, line alone and with pads
*
* Drives leg p of the channel from 50 ohm and loads it with 50 ohm (S21 in a 50 ohm
* system, one leg; the legs are identical and uncoupled, so this is also the
* differential S21 in 100 ohm). Leg n is terminated at both ends. The line alone is
* `channel_line`, the line with its four 200 fF pad capacitors is `channel`;
* `channel` with cpad=0 must give the line alone again, and a differential drive
* of `channel` must give the same loss as one leg.
* Each source has an open-circuit ac amplitude of 1 V: S21 = 2 v(far) / 1 V.
*
* Run: cd benches && ngspice -b channel_ac.sp   (channel.sp is included from beside it)
* Prints: loss_2g_db, loss_pads_2g_db, loss_diff_pads_2g_db, loss_cpad0_2g_db
*         (`channel` with cpad=0), loss_pads_{1g,4g,8g}_db,
*         gain_dc (S21 at 0 Hz, line alone), as name = value lines.

* ---- models and cells
.include channel.sp

* ---- parameters
.param rterm = 50

* ---- sources (open-circuit amplitude 1 V, 50 ohm source resistance)
vsa sa 0 dc 0 ac 1
rsa sa pa {rterm}
vsb sb 0 dc 0 ac 1
rsb sb pb {rterm}
vsc sc 0 dc 0 ac 1
rsc sc pc {rterm}
vdp sdp 0 dc 0 ac 0.5
rdp sdp pd {rterm}
vdn sdn 0 dc 0 ac -0.5
rdn sdn nd {rterm}

* ---- devices under test and their loads
* line alone, leg p driven; leg n terminated at both ends
xa pa na fa fna 0 channel_line
rna na 0 {rterm}
rfa fa 0 {rterm}
rfna fna 0 {rterm}
* line with pads, leg p driven
xb pb nb fb fnb 0 channel
rnb nb 0 {rterm}
rfb fb 0 {rterm}
rfnb fnb 0 {rterm}
* the same with the pad parameter set to 0: must equal the line alone
xc pc nc fc fnc 0 channel cpad=0
rnc nc 0 {rterm}
rfc fc 0 {rterm}
rfnc fnc 0 {rterm}
* line with pads, differential drive (1 V open circuit between the two sources)
xd pd nd fd fnd 0 channel
rfd fd 0 {rterm}
rfnd fnd 0 {rterm}

* ---- analysis and measures
.control
set num_threads=1
ac lin 1 2e9 2e9
let loss_2g_db = -db(2*v(fa))
let loss_pads_2g_db = -db(2*v(fb))
let loss_diff_pads_2g_db = -db(2*(v(fd)-v(fnd)))
echo "loss_2g_db = $&loss_2g_db"
echo "loss_pads_2g_db = $&loss_pads_2g_db"
let loss_cpad0_2g_db = -db(2*v(fc))
echo "loss_diff_pads_2g_db = $&loss_diff_pads_2g_db"
echo "loss_cpad0_2g_db = $&loss_cpad0_2g_db"
ac lin 4 1e9 4e9
let loss_pads_1g_db = -db(2*v(fb)[0])
let loss_pads_4g_db = -db(2*v(fb)[3])
echo "loss_pads_1g_db = $&loss_pads_1g_db"
echo "loss_pads_4g_db = $&loss_pads_4g_db"
ac lin 1 8e9 8e9
let loss_pads_8g_db = -db(2*v(fb))
echo "loss_pads_8g_db = $&loss_pads_8g_db"
ac lin 1 0 0
let gain_dc = real(2*v(fa))
echo "gain_dc = $&gain_dc"
.endc
.end
