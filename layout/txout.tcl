# txout.tcl: the Adsteer output stage (txout) drawn in Magic from the kit's
# device generators, placed and wired at coordinates computed here.
#
#   cd build/layout && magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/txout.tcl
#   (make layout does this) writes build/layout/txout.mag, the generated device
#   cells beside it, and txout.gds for the plot. Nothing here is committed output.
#
# It matches spice/txout.sp with its children spice/cmlmux4.sp, icell.sp,
# postcell.sp and term.sp (signoff's LVS, signoff/txout.toml).
#
# Floor plan (x to the right, y up; um; origin at the array's lower-left; the
# cell is 241.0 x 206.5 um, 0.0498 mm2):
#
#   y 180..203.5 input lines, metal 4: vss, vbm, vss, then p0 vss p1 vss p2 vss
#               p3 (pins at the left edge), vss, then four tracks of stream
#               pairs (m_k m_kb over the two MSB muxes, l_k l_kb over the two
#               LSB muxes) with a vss line between pairs; each stream's pin at
#               the top edge on a metal 3 stub
#   y 176..182  vdd strap, metal 5, from the left edge (a vdd pin) to the vdd
#               spine, over the mux row's vdd rail
#   y 140..180  mux row: cmlmux4 x 4 (main MSB, post MSB, main LSB, post LSB),
#               vdd rail on top; vss strap, metal 5, y 138..155.5 over its two
#               vss rails and tails
#   y 135..137  gate lines, metal 4: each mux's two outputs, over its own width
#   y 128..134  padp line, metal 5 -----------------------> termp (x 179..213)
#   y 121..128  switch row: the 20 switch halves of the DAC, under their muxes,
#               and the main LSB mux's two dummy gate loads (under it, outside
#               its four halves), in a p+ tap ring on vss
#   y 115..121  padn line, metal 5 -----------------------> termn (x 179..213)
#   y 101..113  common-source lines, metal 3: A, B, C (icell units), post MSB, LSB
#   y   0..101  current array: 4 rows x 17 columns of unit legs (2 dummy columns);
#               vss straps, metal 5, over each row's tails (25 r + 3.2 .. 10.4)
#   x -19..-11  vss spine and pin, metal 5 (y -3..156), over the metal 4 spines:
#   x -19..-1   spines, metal 4: vss (4 um), vbn, vbc, and the five common sources
#   x 171..177  right vss spine and pin, metal 5 (y -3..113.4), metal 3 (6 um)
#               under the pad lines, metal 5 again from y 135.6 to the mux
#               row's strap (a third vss pin piece)
#   x 218..222  vdd spine and pin, metal 5
#
# Current array. One leg is a cascode over a tail (4 um fingers: tail 9 x
# L 0.5 um, cascode 6 x L 0.15 um, 266.7 uA); a post slice is the same leg split
# 2/3 : 1/3 onto its MSB and LSB common sources, with an enable device (t_j)
# between tail and cascode. 45 icell legs (units A, B: the MSB; C: the LSB) and
# 15 post slices fill a 4 x 15 array in which every column holds one leg of
# each of A, B, C and P, so a gradient along x moves every unit alike. The rows
# (LEGS below) come from a seeded random search over the columns' permutations
# (200000 trials, seed 1) that minimised, in this order, the largest distance
# of a unit's mean row from the array's centre row 1.5, then |A + B - 45|, then
# the x-y cross moment: each unit's mean row is 1.5 +- 1/30 and A and B
# together sit exactly on 1.5, so a gradient along y leaves the 2:1 weight of
# MSB to LSB and the three level steps equal to within 1/30 of a row pitch
# (0.8 um) times the gradient. Post slice j sits in column j, so the
# thermometer steps walk across the array. A dummy leg (every terminal on vss)
# closes each end of each row. The legs' common sources leave each row on five
# metal 3 buses and climb the spines at the left edge.
#
# Switch row. Each icell switch (12 x 3 um) and post switch (8 and 4 x 3 um) is
# split in two halves, and each mux's halves sit under it, in an order that
# gives each unit's n and p halves one centroid: under the main MSB mux
#   An Bn Ap Bp Bp Ap Bn An   (A and B share that mux's outputs)
# and Cn Cp Cp Cn, Mn Mp Mp Mn, Ln Lp Lp Ln under the other three; the main
# LSB mux's row is Dn . Cn Cp Cp Cn . Dp, with Dn and Dp its dummy gate loads
# (spice/txout.sp, xdum_n on lo_p and xdum_p on lo_n: 11 fingers of 3 um /
# 0.15 um LVT each, every stripe on vss; the size equation is in that file's
# header), so that it drives the gates and the gate wire of two cells as the
# main MSB mux does. They carry no DC current (gate oxide only, drain = source
# = bulk = vss), so they have no via sizing.
# The level weights are set by the current array (the switches only steer its
# currents and sit under cascodes), so the switch row is ordered for short gate
# wiring: each mux output runs about 40 um to its switches, not the row's
# length.
#
# Pad lines. padp above the switch row and padn below it are mirror images
# about the switch row's centre line: the same layer (metal 5), width, length
# and drain connections (10 each), each ending at its termination (termp above,
# termn below, mirror images too). A pad line carries at most 16 mA (code 15,
# all units steered to one pad): 6 um of metal 5, 26 % of the LEF's limit.
#
# Current density. The kit's technology LEF (sky130_fd_sc_hd__max.tlef,
# DCCURRENTDENSITY AVERAGE, Tj 90 C) allows mcon 0.36, via1 0.29, via2 and
# via3 0.48, via4 2.49 mA a cut, and metal 1 and 2 2.8, metal 3 and 4 6.8,
# metal 5 10.17 mA/um of average current; its ACCURRENTDENSITY RMS (Tj 90 C)
# allows metal 1 and 2 6.1, metal 3 and 4 14.9, metal 5 22.34 mA/um of rms
# current (it gives a cut no rms limit). Every via array and wire on a DC path
# is held to half of that at the full-scale level with the post tap at code
# 15 (a mux's own paths: a held level, each slot's average and rms):
#     cuts = ceil(I / (0.5 x limit a cut)),  width = I / (0.5 x limit a um).
# Currents: a unit leg 266.7 uA (spice/icell.sp; a post slice 2/3 and 1/3 of
# it), a unit 4 mA, a switch half 2 mA (A, B, C; post MSB 1.33, post LSB
# 0.67 mA), a mux 1.463 mA (spice/cmlmux4.sp: a held level keeps it on one
# output line and one load; each pulse switch and data pair carries it one
# slot in four, 0.366 mA on average, the LEF's limits being on the average), a
# pad line 16 mA, a termination 8 mA with the far end's 50 ohm at DC and 16 mA
# without it (sized for 16). Cuts as Magic puts them (counted in txout.gds);
# first figure of each pair: the draw before this sizing.
#
#   via array (current, mA)                     cuts       % of the limit
#   leg cascode to its row bus, via2 (0.267)     1 -> 2     56 -> 28
#   row bus to its spine, via3 (B in row 1,
#     7 legs, 1.87; the others less)             4 -> 9     97 -> 43
#   spine to its cs line, via3 (4.0)             9 -> 18    93 -> 46
#   cs line to a switch half's drop, via2 (2.0)  6 -> 9     69 -> 46
#   drop to the half's source plate, via2 (2.0)     9          46
#   switch stripe, via1 (0.67, an inner stripe)  3 -> 5     77 -> 46
#   switch stripe, mcon (0.67)                   8          23
#   switch half's drain strap, via2 (2.0)        6          69
#     now a finger to the drain plate (0.67)     3          46
#   switch finger to the source plate, via2 (0.67)
#                                                3          46
#   n half's drain plate to metal 4, via3 (2.0)     9          46
#   landing on padp: via3, via4 (2.0)            21, 2      20, 40
#   landing on padn: via4 (2.0)                  2          40
#   mux load, each end, via1 (1.463)             10 -> 15   50 -> 34
#   termination head, mcon (2.0 a segment)       66          8
#   tail and cascode stripes, via1 (at most 0.18: a post enable)
#                                                4          15
#   supply mesh (bench pi's network and currents, below): every via array
#     of the vss and vdd stacks at most 10 % (a termination's via4 16 %)
#
#   wire (current, mA)                           width um   % of the limit
#   switch half's source drop, metal 2 (2.0)     0.8 -> 1.5 89 -> 48
#   p half's drain riser, metal 3 (2.0)          0.6 -> 0.8 49 -> 37
#   n half's drain, metal 3 -> metal 4 (2.0)     0.6 -> 0.8 49 -> 37
#   switch stripe's own metal 1, beyond its via1 column (0.27)
#                                                0.23       41
#   switch finger, metal 2, to its plate (0.39, beside the stripe's metal 1)
#                                                0.28+0.26  26 (metal 2 alone 50)
#   spine, metal 4 (4.0)                         1.2        49
#   cs line, metal 3 (4.0)                       1.5        39
#   row bus, metal 3 (1.87)                      0.8        34
#   mux output line, metal 2 (1.097 on average: three slots of a held
#     level on one side of the load; 1.463 while one is on)
#                                                0.8        49 (65)
#   mux cs line, metal 2 (0.73 on average, 1.463 while a slot is on)
#                                                0.8 -> 1.1 33 -> 24 (65 -> 47)
#   mux pair's source link and outp drain riser, metal 2 (0.366)
#                                                0.26 -> 0.4 50 -> 33
#   termination to the vdd spine, metal 5 (16)   1.95 -> 3.35 80 -> 47
#   pad line, metal 5 (16)                       6          26
#   supply mesh (the same): at most 24 % (a termination's metal 5 to the
#     vdd spine, 8.0 mA of the operating point)
#
# The table's percentages are by hand, at the currents above. Bench pi
# (benches/pi.py on the DC network this script writes: the supply, tail,
# common-source and pad paths and each mux's own common-source line, pair
# links and output lines; the schematic's operating points at tt, ss and ff,
# the worst of them, ff's; the LEF's largest resistances and licon at the
# Magic tech file's high variant, 280 ohm on diffusion) reads em_worst_pct
# 49.1 %: each mux output line's worst segment, three slots' drains on one
# side of its load's contact, 1.100 mA on average of ff's 1.467 mA mux
# current (49.1 % of the DC limit; its rms 1.270 mA, 26.0 % of the rms
# limit); then the unit spines' metal 4 (3.987 mA at ff, 48.9 %), the switch
# halves' source drops (47.5 %), the cs lines' landings (46.2 %) and the
# switch halves' via2 and via3 arrays (46.1 %); no via array or wire over
# 50 %, so none was widened. A mux's slot devices carry its whole current on
# one drain stripe while their slot is on (4 via1 cuts, 31.6 % of the DC
# limit on average), and its outn risers' 2 via2 cuts 38.2 % on average
# (152.8 % while the slot is on: the LEF's limits are an average and an rms,
# and the LEF gives a cut no rms limit).
#
# Bias and pulses. vbn and vbc run along each array row on metal 1 (the tail
# and cascode gate bars joined) and up the spines at the left edge, far from
# the pulse lines, which stay in the mux row. vbm is the mux tails' gate bar,
# brought to its input line by one riser at the mux row's left end between two
# vss risers; its input line has a vss line on either side, between it and the
# pulse lines. Each pulse line runs between two vss lines (0.5 um wide, 0.5 um
# apart), so that every pulse sees the same neighbours: with the four lines
# side by side, adjacent pulses coupled 16.2 fF (p0-p1, p1-p2, p2-p3) and p0
# and p3 had a vss line on one side only, which made the four symbol slots
# unequal. Extracted (`make extract`, capacitance to every net summed): p0..p3
# 58.9 / 58.8 / 58.8 / 59.6 fF (1.4 % apart), adjacent pulses 0.48 fF, the
# others 0.27 fF (their gate risers cross under the lower pulse lines).
#
# Supply mesh. The tails' gates take their bias from spice/bias.sp, whose
# reference devices sit on the vss pin, so any drop from that pin to a tail's
# source takes the same off its Vgs: a leg's current and a mux's current (its
# swing) fall with it. The first draw's 2 um metal 2 rails, tied only at a
# 4 um metal 4 spine with one pin at its foot, left a source up to 38.5 mV (a
# leg) and 49.3 mV (a mux source) above the pin (a solve of metal 2 and
# above on that draw's rails, nominal LEF). Now every tail's vss rail (metal 2) climbs through via2, via3
# and via4 arrays, in each gap that the other metal 3 and 4 leave, to a metal 5
# strap (array rows: 7.2 um over the tails, off the common-source buses; mux
# row: 17.5 um over its two rails and tails); the straps run from a left metal
# 5 spine to a right one and both spines are vss pin pieces, so each strap is
# fed at both ends. The right spine's metal 5 above the pad lines (up to the
# mux row's strap) is a third pin piece, and its metal 3 bridge under the pad
# lines is as wide as the spine (6 um): with the bridge alone (3 um) the mux
# row's strap reached the pins at its right end through about 0.68 ohm (a
# solve of metal 2 and above, nominal LEF). Worst tail source above the vss
# pins (bench pi: layout/pi_net.py on the network this script writes, every
# layer from each source stripe's licons up, the technology LEF's largest
# resistances, licon at 280 ohm a cut (the tech file's high variant), the
# currents of the schematic's operating points at tt, ss and ff, full
# scale, post tap at code 15): 2.579 mV at ff (a unit leg's end stripe, C_t2;
# 2.551 mV at tt, 2.541 mV at ss; 2.047 mV at tt with licon at the nominal
# 185 ohm), mux sources up to 2.07 mV at ff. vdd: a metal 5 strap over the
# mux row's vdd rail, stacked to it, tied at the left edge and at the vdd
# spine: the mux loads' heads sit at most 4.2 mV under the pins, the
# terminations' vdd ends 29.9 mV, most of it in their poly contacts at
# 252 ohm (bench pi, ff; the first draw: 45.7 mV from metal 2 up, nominal
# LEF).
#
# Ties. A substrate tap strip under every array row's vss rail and under both
# mux tail rows, and a tap ring round the switch row (strips below and above
# it, between the row and the pad lines, and at its two ends), each on vss. No
# n-well (every device is an nfet or a poly resistor). The taps carry none of
# the stage's DC currents (they only hold the substrate), so they are not in
# the DC network that bench pi solves.
#
# Generators: every device comes from magic::gencell sky130::..., guard ring
# off (the taps above tie the substrate); a MOSFET is one device of nf fingers
# (the schematic's per-finger w with m), its source/drain stripes strapped here
# on metal 2 (even stripes low, odd stripes high in the device; the switch
# halves' stripes instead through a via1 column over 1.72 um of each stripe
# and metal 2 fingers, proc swcomb), its gate contacts joined by metal 1 bars top and bottom and a side
# link. The mux's
# 8 um data devices and tail switches are each drawn as 2 fingers of 4 um
# (LVS merges the fingers to the schematic's one 8 um device).

units microns
cellname rename (UNNAMED) txout
load txout
snap internal
drc off

# ---------------------------------------------------------------- helpers
proc q {v} { return [expr {round($v * 200.0) / 200.0}] }

# The DC network (benches/pi.py, layout/pi_net.py): while `Rec NET LABEL` has
# set a net, R writes every li and metal rectangle it paints and V every via
# region to txout_pi.txt (um), as the same call paints them; `Rec` alone stops.
# The nets recorded: vss, vdd, the five common-source nets cs0..cs4, padp and
# padn, and each mux M's own: mxcs_M (its tails' drains, their join and
# riser, its common-source line, its pulse switches' sources and links),
# mxs_Mk (pulse switch k's drain, pair k's sources and link) and its two
# outputs (the data drains and their risers, the output line, the load's
# lower contact and head). Not recorded (no DC current): gate, bias, pulse
# and stream lines, the gate lines, taps, dummy legs and dummy gate loads.
# strap with a net, Rhead and Tsegs write a device's own contacts (the
# generator's licon, li, mcon and metal 1 of each stripe or head) and the
# device's terminal; Gp the pins. One place of the coordinates.
set PI [open txout_pi.txt w]
puts $PI "# txout DC network, written by layout/txout.tcl (make layout), um; read by layout/pi_net.py"
set RNET ""; set RLABEL "-"
array set RECLAYER {locali 1 metal1 1 metal2 1 metal3 1 metal4 1 metal5 1}
proc Rec {{net ""} {label "-"}} {
    global RNET RLABEL
    set RNET $net
    set RLABEL $label
}
proc R {layer x1 y1 x2 y2} {
    global RNET RLABEL RECLAYER PI
    box [q $x1] [q $y1] [q $x2] [q $y2]
    paint $layer
    if {$RNET ne "" && [info exists RECLAYER($layer)]} {
        puts $PI "wire $RNET $layer [q $x1] [q $y1] [q $x2] [q $y2] $RLABEL"
    }
}

# via between metal n and n+1 over a region, both metals grown around it
set VMIN {0 0.26 0.28 0.32 1.18}
proc V {n x1 y1 x2 y2} {
    set vt [lindex {x via1 via2 via3 via4} $n]
    set mb [lindex {x metal1 metal2 metal3 metal4} $n]
    set mt [lindex {x metal2 metal3 metal4 metal5} $n]
    # metal grown around the via: enclosure, and for a lone via the upper
    # metal's minimum area (0.24 um2 on metal 3 and 4)
    set g [lindex {0 0.07 0.11 0.09 0.14} $n]
    R $mb [expr {$x1 - $g}] [expr {$y1 - $g}] [expr {$x2 + $g}] [expr {$y2 + $g}]
    R $mt [expr {$x1 - $g}] [expr {$y1 - $g}] [expr {$x2 + $g}] [expr {$y2 + $g}]
    R $vt $x1 $y1 $x2 $y2
    global RNET RLABEL PI
    if {$RNET ne ""} { puts $PI "via $RNET $vt [q $x1] [q $y1] [q $x2] [q $y2] $RLABEL" }
}
# a minimum via at a point
proc Vp {n x y} {
    global VMIN
    set h [expr {[lindex $VMIN $n] / 2.0}]
    V $n [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
# a stack of minimum vias from metal a up to metal b at a point
proc Stack {a b x y} {
    for {set n $a} {$n < $b} {incr n} { Vp $n $x $y }
}
# wires: horizontal and vertical, by centre line and width
proc H {layer x1 x2 y w} { Rr $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc Vt {layer x y1 y2 w} { Rr $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }
# R, and every metal 3 and metal 4 wire drawn by H and Vt kept in OBS: the
# supply stacks keep clear of them
set OBS(metal3) {}; set OBS(metal4) {}
proc Rr {layer x1 y1 x2 y2} {
    global OBS
    R $layer $x1 $y1 $x2 $y2
    if {$layer eq "metal3" || $layer eq "metal4"} { lappend OBS($layer) [list $x1 $y1 $x2 $y2] }
}

# ---------------------------------------------------------------- supply network
# The supply rails are painted through these calls, which set their net for R
# and V (above), so each rectangle and via region lands in txout_pi.txt as it
# is painted. G* paint exactly what R, H, Vt, V and Va paint.
proc Gw {net layer x1 y1 x2 y2} {
    global RNET RLABEL
    set old [list $RNET $RLABEL]
    if {$RNET ne $net} { Rec $net }
    R $layer $x1 $y1 $x2 $y2
    Rec {*}$old
}
proc GH {net layer x1 x2 y w} { Gw $net $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc GVt {net layer x y1 y2 w} { Gw $net $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }
# a via region and the two metals grown around it, as V paints them
proc GV {net n x1 y1 x2 y2} {
    global RNET RLABEL
    set old [list $RNET $RLABEL]
    if {$RNET ne $net} { Rec $net }
    V $n $x1 $y1 $x2 $y2
    Rec {*}$old
}
proc GVa {net n x y w h} {
    GV $net $n [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}
proc Gp {net layer x1 y1 x2 y2} {
    global PI
    puts $PI "pin $net $layer [q $x1] [q $y1] [q $x2] [q $y2]"
}
# supply stacks from a metal 2 rail up to a metal 5 strap: via2 over y2a..y2b,
# via3 over y3a..y3b, via4 over y4a..y4b, in every gap of xlo..xhi at least
# 1.4 um long that the metal 3 and metal 4 wires crossing the band (OBS)
# leave: 0.6 um clear of them along the rail (a lone via's pad beside such a
# wire is 0.05 um wider than it, and metal 3 beside a pad over 3 um wide keeps
# 0.4 um, met3.3c) and 0.44 um across it (the pads grow 0.14 um at most; 0.3 um
# spacing)
proc Stacks {net xlo xhi y2a y2b y3a y3b y4a y4b} {
    global OBS RNET RLABEL
    set old [list $RNET $RLABEL]
    Rec $net stack
    # metal 3 spans the via2 and via3 bands, metal 4 the via3 and via4 bands
    set band(metal3) [list [expr {min($y2a, $y3a)}] [expr {max($y2b, $y3b)}]]
    set band(metal4) [list [expr {min($y3a, $y4a)}] [expr {max($y3b, $y4b)}]]
    set iv {}
    foreach m {metal3 metal4} {
        lassign $band($m) ya yb
        foreach r $OBS($m) {
            lassign $r x1 y1 x2 y2
            if {$y2 > $ya - 0.44 + 1e-6 && $y1 < $yb + 0.44 - 1e-6 && $x2 > $xlo - 0.6 && $x1 < $xhi + 0.6} {
                lappend iv [list [expr {$x1 - 0.6}] [expr {$x2 + 0.6}]]
            }
        }
    }
    lappend iv [list $xhi $xhi]
    set x $xlo
    set n 0
    foreach r [lsort -real -index 0 $iv] {
        lassign $r a b
        set xe [expr {min($a, $xhi)}]
        if {$xe - $x >= 1.4} {
            GV $net 2 $x $y2a $xe $y2b
            GV $net 3 $x $y3a $xe $y3b
            GV $net 4 [expr {$x + 0.1}] $y4a [expr {$xe - 0.1}] $y4b
            # metal 3 from the via2 pad to the via3 pad, metal 4 from the via3
            # pad to the via4 pad (where the bands do not overlap)
            Gw $net metal3 [expr {$x - 0.09}] [expr {min($y2a - 0.11, $y3a - 0.09)}] \
                [expr {$xe + 0.09}] [expr {max($y2b + 0.11, $y3b + 0.09)}]
            Gw $net metal4 [expr {$x - 0.04}] [expr {min($y3a - 0.09, $y4a - 0.14)}] \
                [expr {$xe + 0.04}] [expr {max($y3b + 0.09, $y4b + 0.14)}]
            incr n
        }
        set x [expr {max($x, $b)}]
    }
    Rec {*}$old
    return $n
}

# substrate tap strip (p+ tap, li, mcon, metal 1) centred on y from x1 to x2
proc Tap {x1 x2 y} {
    R psd [expr {$x1 - 0.12}] [expr {$y - 0.085}] [expr {$x2 + 0.12}] [expr {$y + 0.085}]
    R locali [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    R psc $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    R metal1 [expr {$x1 - 0.06}] [expr {$y - 0.2}] [expr {$x2 + 0.06}] [expr {$y + 0.2}]
    R mcon $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

# the same strip upright, centred on x from y1 to y2
proc TapV {x y1 y2} {
    R psd [expr {$x - 0.085}] [expr {$y1 - 0.12}] [expr {$x + 0.085}] [expr {$y2 + 0.12}]
    R locali [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
    R psc [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    R metal1 [expr {$x - 0.2}] [expr {$y1 - 0.06}] [expr {$x + 0.2}] [expr {$y2 + 0.06}]
    R mcon [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# ---------------------------------------------------------------- MOSFETs
# dev NAME TYPE W L NF XC YC: a generated device centred near (XC, YC). Stores
# its centre, finger pitch and size in D(NAME,...).
proc dev {name type w l nf xc yc} {
    global D
    # the generator's box: nf x pitch + 0.29 wide, w + 0.88 high
    set pitch [expr {$l < 0.26 ? $l + 0.33 : $l + 0.29}]
    set bw [expr {$nf * $pitch + 0.29}]
    set bh [expr {$w + 0.88}]
    set x0 [q [expr {$xc - $bw / 2.0}]]
    set y0 [q [expr {$yc - $bh / 2.0}]]
    box $x0 $y0 $x0 $y0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf m 1 guard 0
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    select clear
    set D($name,xc) [expr {($bx1 + $bx2) / 2.0}]
    set D($name,yc) [expr {($by1 + $by2) / 2.0}]
    set D($name,pitch) [expr {($bx2 - $bx1 - 0.29) / $nf}]
    set D($name,nf) $nf
    set D($name,w) $w
    set D($name,l) $l
    set D($name,box) [list $bx1 $by1 $bx2 $by2]
}
# x of stripe i (0 .. nf) of a device
proc sx {name i} {
    global D
    return [expr {$D($name,xc) + ($i - $D($name,nf) / 2.0) * $D($name,pitch)}]
}
# the metal 2 strap over the stripes of one parity, low or high in the device;
# returns {x1 x2 y1 y2} of the strap
# With NET (and TERM, s or d: the device's source or drain), the strap and
# each stripe's generated contacts are written to txout_pi.txt: per stripe the
# licon row on the diffusion (a `term` line: the device's node under it), its
# li, the mcon row and the generator's metal 1 (sky130 nfet generator, full
# metal: licon and mcon 0.17 um wide over w - 0.12 um, li w + 0.04 um long,
# metal 1 0.23 um wide over w), then this strap's via1, metal 1 and metal 2.
proc strap {name parity where {net ""} {term ""}} {
    global D RNET RLABEL PI
    set old [list $RNET $RLABEL]
    if {$net ne ""} { Rec $net $name }
    set yc $D($name,yc)
    set hw [expr {$D($name,w) / 2.0}]
    if {$where eq "lo"} {
        set y1 [expr {$yc - $hw + 0.25}]; set y2 [expr {$yc - 0.25}]
    } else {
        set y1 [expr {$yc + 0.25}]; set y2 [expr {$yc + $hw - 0.25}]
    }
    set first [expr {$parity eq "even" ? 0 : 1}]
    set xs {}
    for {set i $first} {$i <= $D($name,nf)} {incr i 2} {
        set x [sx $name $i]
        lappend xs $x
        # via1 on the stripe, metal 1 grown along the stripe only (nf = 1
        # devices put the two stripes 0.44 um apart)
        R metal1 [expr {$x - 0.13}] [expr {$y1 - 0.07}] [expr {$x + 0.13}] [expr {$y2 + 0.07}]
        R via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
        if {$net ne ""} {
            set hc [expr {$D($name,w) / 2.0 - 0.06}]
            set yc $D($name,yc)
            set c [list [q [expr {$x - 0.085}]] [q [expr {$yc - $hc}]] [q [expr {$x + 0.085}]] [q [expr {$yc + $hc}]]]
            puts $PI "term $net $name $term $i $D($name,nf) licon [join $c]"
            puts $PI "wire $net locali [lindex $c 0] [q [expr {$yc - $hc - 0.08}]] [lindex $c 2] [q [expr {$yc + $hc + 0.08}]] $name"
            puts $PI "via $net mcon [join $c] $name"
            puts $PI "wire $net metal1 [q [expr {$x - 0.115}]] [q [expr {$yc - $hc - 0.06}]] [q [expr {$x + 0.115}]] [q [expr {$yc + $hc + 0.06}]] $name"
            puts $PI "via $net via1 [q [expr {$x - 0.13}]] [q $y1] [q [expr {$x + 0.13}]] [q $y2] $name"
        }
    }
    set x1 [expr {[lindex $xs 0] - 0.13}]
    set x2 [expr {[lindex $xs end] + 0.13}]
    R metal2 $x1 [expr {$y1 - 0.07}] $x2 [expr {$y2 + 0.07}]
    Rec {*}$old
    return [list $x1 $x2 [expr {$y1 - 0.07}] [expr {$y2 + 0.07}]]
}
# A high-resistance poly load's head (sky130_fd_pr__res_high_po_2p85, w 2.85,
# the generator's cell centred on (xc, yc)), top (+1) or bottom (-1): its li
# over the poly contact (a `term` line of kind li: the kit's model of the
# device holds the head's contact), the mcon region and the generator's metal 1.
proc Rhead {net name xc yc side} {
    global PI
    set s $side
    set y1 [expr {$yc + $s * 1.225}]; set y2 [expr {$yc + $s * 3.385}]
    set c [list [q [expr {$xc - 1.425}]] [q [expr {min($y1, $y2)}]] [q [expr {$xc + 1.425}]] [q [expr {max($y1, $y2)}]]]
    puts $PI "term $net $name r 0 1 li [join $c]"
    puts $PI "wire $net locali [join $c] $name"
    set y1 [expr {$yc + $s * 1.31}]; set y2 [expr {$yc + $s * 3.295}]
    puts $PI "via $net mcon [q [expr {$xc - 1.345}]] [q [expr {min($y1, $y2)}]] [q [expr {$xc + 1.345}]] [q [expr {max($y1, $y2)}]] $name"
    set y1 [expr {$yc + $s * 1.28}]; set y2 [expr {$yc + $s * 3.325}]
    puts $PI "wire $net metal1 [q [expr {$xc - 1.405}]] [q [expr {min($y1, $y2)}]] [q [expr {$xc + 1.405}]] [q [expr {max($y1, $y2)}]] $name"
}
# The termination's eight segments (sky130_fd_pr__res_generic_po, w 4, l TL,
# nx 8: segment pitch 4.21 um, the cell centred on (xc, yc)) at one end (+1
# top, -1 bottom): each segment's licon row on the poly (a `term` line of kind
# licon), the li and mcon region over its head and the generator's metal 1.
# The generator puts the licon row's centre 1.985 um beyond the body's end
# (res_to_endcont), the li and mcon region from 0.085 um beyond it to the
# row's outer edge.
set TL 26.68
proc Tsegs {net name xc yc side} {
    global PI TL
    set s $side
    set h [expr {$TL / 2.0}]
    for {set k 0} {$k < 8} {incr k} {
        set xs [expr {$xc + ($k - 3.5) * 4.21}]
        set y1 [expr {$yc + $s * ($h + 1.90)}]; set y2 [expr {$yc + $s * ($h + 2.07)}]
        set c [list [q [expr {$xs - 1.92}]] [q [expr {min($y1, $y2)}]] [q [expr {$xs + 1.92}]] [q [expr {max($y1, $y2)}]]]
        puts $PI "term $net $name r $k 8 pcon [join $c]"
        set y1 [expr {$yc + $s * ($h + 0.085)}]
        set m [list [q [expr {$xs - 1.92}]] [q [expr {min($y1, $y2)}]] [q [expr {$xs + 1.92}]] [q [expr {max($y1, $y2)}]]]
        puts $PI "wire $net locali [join $m] $name"
        puts $PI "via $net mcon [join $m] $name"
        set y1 [expr {$yc + $s * ($h + 0.055)}]; set y2 [expr {$yc + $s * ($h + 2.10)}]
        puts $PI "wire $net metal1 [q [expr {$xs - 1.98}]] [q [expr {min($y1, $y2)}]] [q [expr {$xs + 1.98}]] [q [expr {max($y1, $y2)}]] $name"
    }
}
# the switch halves' stripes (3 um): a via1 column over 1.72 um of each stripe
# (5 cuts; a drain stripe's from 0.35 um below the device's centre up, a
# source stripe's from its foot to 0.35 um above the centre), a metal 2
# finger (0.28 um) over it, and a via2 column on each finger (3 cuts) up to a
# metal 3 plate: the drains' plate over the device's upper half, the sources'
# over its lower half (0.37 um apart). Two metal 2 straps over the two halves
# left 4 via1 cuts a stripe at most; fingers over whole stripes (9 cuts) ran a
# pad's finger beside a common source's over 2.9 um, and the pads extracted
# at 117.5 / 116.8 fF (padp / padn; 103.3 / 105.9 fF with the two straps), with
# the 0.7 um here at 107.6 / 107.1 fF.
# Returns {x1 x2} of the drains' plate; the sources' plate spans the device.
# SNET and DNET, the source and drain nets: each stripe's generated contacts
# (licon row as a `term` line, li, mcon, the generator's metal 1, as strap
# writes them), its metal 1, via1 column, finger and via2 column, and each
# plate are written to txout_pi.txt under its net.
proc swcomb {name {dw 0.0} {snet ""} {dnet ""}} {
    global D RNET RLABEL PI
    set old [list $RNET $RLABEL]
    set yc $D($name,yc)
    set hw [expr {$D($name,w) / 2.0}]
    for {set i 0} {$i <= $D($name,nf)} {incr i} {
        set x [sx $name $i]
        set net [expr {$i % 2 ? $dnet : $snet}]
        Rec $net $name
        # a drain stripe's column from 0.35 um below the centre to its top, a
        # source stripe's from its foot to 0.35 um above the centre (5 cuts
        # each): the two parities' fingers run side by side over 0.7 um only
        if {$i % 2} {
            set yb [expr {$yc - 0.35}]; set yt [expr {$yc + $hw + 0.01}]
        } else {
            set yb [expr {$yc - $hw - 0.01}]; set yt [expr {$yc + 0.35}]
        }
        R metal1 [expr {$x - 0.13}] $yb [expr {$x + 0.13}] $yt
        R via1 [expr {$x - 0.13}] [expr {$yb + 0.07}] [expr {$x + 0.13}] [expr {$yt - 0.07}]
        R metal2 [expr {$x - 0.14}] $yb [expr {$x + 0.14}] $yt
        if {$i % 2} {
            set v2 [list [expr {$x - 0.14}] [expr {$yc + 0.25}] [expr {$x + 0.14}] [expr {$yc + $hw - 0.05}]]
        } else {
            set v2 [list [expr {$x - 0.14}] [expr {$yc - $hw + 0.05}] [expr {$x + 0.14}] [expr {$yc - 0.25}]]
        }
        R via2 {*}$v2
        if {$net ne ""} {
            set hc [expr {$D($name,w) / 2.0 - 0.06}]
            set c [list [q [expr {$x - 0.085}]] [q [expr {$yc - $hc}]] [q [expr {$x + 0.085}]] [q [expr {$yc + $hc}]]]
            puts $PI "term $net $name [expr {$i % 2 ? "d" : "s"}] $i $D($name,nf) licon [join $c]"
            puts $PI "wire $net locali [lindex $c 0] [q [expr {$yc - $hc - 0.08}]] [lindex $c 2] [q [expr {$yc + $hc + 0.08}]] $name"
            puts $PI "via $net mcon [join $c] $name"
            puts $PI "wire $net metal1 [q [expr {$x - 0.115}]] [q [expr {$yc - $hc - 0.06}]] [q [expr {$x + 0.115}]] [q [expr {$yc + $hc + 0.06}]] $name"
            puts $PI "via $net via1 [q [expr {$x - 0.13}]] [q [expr {$yb + 0.07}]] [q [expr {$x + 0.13}]] [q [expr {$yt - 0.07}]] $name"
            puts $PI "via $net via2 [q [lindex $v2 0]] [q [lindex $v2 1]] [q [lindex $v2 2]] [q [lindex $v2 3]] $name"
        }
    }
    set xd1 [expr {min([sx $name 1] - 0.205, $D($name,xc) - $dw)}]
    set xd2 [expr {max([sx $name [expr {$D($name,nf) - 1}]] + 0.205, $D($name,xc) + $dw)}]
    Rec $dnet $name
    R metal3 $xd1 [expr {$yc + 0.185}] $xd2 [expr {$yc + $hw + 0.015}]
    Rec $snet $name
    R metal3 [expr {[sx $name 0] - 0.205}] [expr {$yc - $hw - 0.015}] \
        [expr {[sx $name $D($name,nf)] + 0.205}] [expr {$yc - 0.185}]
    Rec {*}$old
    return [list $xd1 $xd2]
}
# gate bars: metal 1 over the gate contacts top and bottom, joined by a side
# link left (or right) of the device; returns the side link's x
proc gate {name {side left} {bars {top bot}} {xa ""} {xb ""}} {
    global D
    set yc $D($name,yc)
    set hw [expr {$D($name,w) / 2.0}]
    set x1 [expr {[sx $name 0] - 0.115}]
    set x2 [expr {[sx $name $D($name,nf)] + 0.115}]
    if {$side eq "left"} {
        set xl [expr {$x1 - 0.565 + 0.115}]
    } else {
        set xl [expr {$x2 + 0.565 - 0.115}]
    }
    set bx1 [expr {min($x1, $xl - 0.15)}]
    set bx2 [expr {max($x2, $xl + 0.15)}]
    if {$xa ne ""} { set bx1 [expr {min($bx1, $xa)}] }
    if {$xb ne ""} { set bx2 [expr {max($bx2, $xb)}] }
    if {"top" in $bars} { R metal1 $bx1 [expr {$yc + $hw + 0.16}] $bx2 [expr {$yc + $hw + 0.39}] }
    if {"bot" in $bars} { R metal1 $bx1 [expr {$yc - $hw - 0.39}] $bx2 [expr {$yc - $hw - 0.16}] }
    if {[llength $bars] == 2} {
        R metal1 [expr {$xl - 0.15}] [expr {$yc - $hw - 0.39}] [expr {$xl + 0.15}] [expr {$yc + $hw + 0.39}]
    }
    return $xl
}
# y of a device's top or bottom gate bar centre
proc bary {name which} {
    global D
    set hw [expr {$D($name,w) / 2.0}]
    if {$which eq "top"} { return [expr {$D($name,yc) + $hw + 0.275}] }
    return [expr {$D($name,yc) - $hw - 0.275}]
}

set NF nfet_01v8
set NL nfet_01v8_lvt
set NFT sky130_fd_pr__nfet_01v8
set NLT sky130_fd_pr__nfet_01v8_lvt

# ================================================================ current array
set CP 10.0          ;# column pitch
set RP 25.0          ;# row pitch
set NCOL 17          ;# 15 legs + a dummy at each end
# LEGS(r): the unit of each of the 15 leg columns in row r (A, B: MSB units;
# C: LSB unit; P: post slice of that column)
set LEGS(3) {C B A C A A P P C A P B B C A}
set LEGS(2) {P A C B P P C B B P A C C P P}
set LEGS(1) {B P B P B C B A A B B A A B C}
set LEGS(0) {A C P A C B A C P C C P P A B}
# the row's common-source bus of each unit: A B C PM PL
set BUSK(A) 0; set BUSK(B) 1; set BUSK(C) 2; set BUSK(Pm) 3; set BUSK(Pl) 4
proc busy {r k} { global RP; return [expr {$r * $RP + 18.6 + $k * 1.3}] }

set XSP_VSS -17.0     ;# 4 um wide: the stage's whole current, about 24 mA
set WSP_VSS 4.0
set XSP_VBN -12.8
set XSP_VBC -11.3
set XSP_CS(0) -9.5    ;# 1.2 um wide: a unit's 4 mA
set XSP_CS(1) -7.5
set XSP_CS(2) -5.5
set XSP_CS(3) -3.5
set XSP_CS(4) -1.5
# a via array of n x m cuts' worth between two metals, centred on (x, y)
proc Va {n x y w h} {
    V $n [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}
set XRIGHT [expr {$NCOL * $CP}]

set legcount(A) 0; set legcount(B) 0; set legcount(C) 0
for {set r 0} {$r < 4} {incr r} {
    set yB [expr {$r * $RP}]
    set yt [expr {$yB + 4.04}]
    set ye [expr {$yB + 9.52}]
    set yk [expr {$yB + 15.0}]
    # vss rail and tap strip
    # 2 um of metal 2: a row's 4 mA at 2.8 mA/um
    GH vss metal2 $XSP_VSS $XRIGHT [expr {$yB + 0.5}] 2.0
    Tap 0.5 [expr {$XRIGHT - 0.5}] [expr {$yB + 0.5}]
    for {set x 1.0} {$x < $XRIGHT - 1.0} {set x [expr {$x + 2.0}]} {
        V 1 $x [expr {$yB + 0.37}] [expr {$x + 0.6}] [expr {$yB + 0.63}]
    }
    # row common-source buses (metal 3), from their spines across the row
    for {set k 0} {$k < 5} {incr k} {
        Rec cs$k bus
        H metal3 [expr {$XSP_CS($k) - 0.4}] [expr {$XRIGHT - $CP}] [busy $r $k] 0.8
        # the bus's landing on its spine: 3 x 3 via3 (a row's 7 legs of a unit,
        # 1.87 mA, at most), 1.2 um square, grown up into bus k+1's track, which
        # starts only 1.6 um right of spine k
        Va 3 $XSP_CS($k) [expr {[busy $r $k] + 0.2}] 1.2 1.2
        Rec
    }
    for {set c 0} {$c < $NCOL} {incr c} {
        set xL [expr {$c * $CP}]
        set xm [expr {$xL + 5.0}]
        if {$c == 0 || $c == $NCOL - 1} {
            # dummy leg: tail and cascode, every terminal on vss
            set t d_t_${r}_$c
            set k d_k_${r}_$c
            dev $t $NF 4 0.5 9 $xm $yt
            dev $k $NF 4 0.15 6 $xm $yk
            foreach d [list $t $k] {
                set s1 [strap $d even lo]
                set s2 [strap $d odd hi]
                set xg [gate $d left]
                # one metal 2 plate over both straps, the gate link into it
                R metal2 [lindex $s1 0] [lindex $s1 2] [lindex $s1 1] [lindex $s2 3]
                Vp 1 $xg $D($d,yc)
                R metal2 [expr {$xg - 0.2}] [expr {$D($d,yc) - 0.2}] [expr {$xm}] [expr {$D($d,yc) + 0.2}]
            }
            # the tail's join down to the vss rail on metal 2; the cascode's on
            # metal 3 (it crosses the vbn and vbc lines' metal 2 hops)
            R metal2 [expr {$xm - 0.4}] [expr {$yB + 0.5}] [expr {$xm + 0.4}] $D($t,yc)
            set x3 [expr {$xm + 1.2}]
            R metal2 [expr {$xm}] [expr {$D($k,yc) - 0.2}] [expr {$x3 + 0.2}] [expr {$D($k,yc) + 0.2}]
            Vp 2 $x3 $D($k,yc)
            Vt metal3 $x3 [expr {$yB + 0.3}] $D($k,yc) 0.4
            Vp 2 $x3 [expr {$yB + 0.5}]
            continue
        }
        set j [expr {$c - 1}]
        set u [lindex $LEGS($r) $j]
        if {$u ne "P"} {
            set n $legcount($u)
            incr legcount($u)
            set t ${u}_t$n
            set k ${u}_k$n
            dev $t $NF 4 0.5 9 $xm $yt
            dev $k $NF 4 0.15 6 $xm $yk
            # tail: even stripes vss (low), odd stripes mid (high)
            set sv [strap $t even lo vss s]
            set sm [strap $t odd hi]
            Gw vss metal2 [expr {$xm - 0.4}] [expr {$yB + 0.5}] [expr {$xm + 0.4}] [lindex $sv 3]
            # cascode: even stripes mid (low), odd stripes cs (high)
            set km [strap $k even lo]
            set kc [strap $k odd hi cs$BUSK($u) d]
            R metal2 [expr {$xm - 0.4}] [lindex $sm 2] [expr {$xm + 0.4}] [lindex $km 3]
            # cs riser to the unit's row bus
            set yb [busy $r $BUSK($u)]
            Rec cs$BUSK($u) riser
            R metal2 [expr {$xm - 0.2}] [lindex $kc 2] [expr {$xm + 0.2}] [expr {$yb + 0.2}]
            # 2 via2 cuts along the bus: the leg's 266.7 uA
            Va 2 $xm $yb 0.68 0.28
            Rec
            # tail gate bar is the row's vbn line; cascode bars and side link
            gate $t left top
            gate $k left
        } else {
            # post slice j: MSB 2/3 (tail 6, enable 2, cascode 4 fingers) over
            # the left, LSB 1/3 (3, 1, 2) over the right
            set xa [expr {$xL + 0.6 + 2.515}]
            set xb [expr {$xL + 0.6 + 5.03 + 0.7 + 1.33}]
            dev P_tm$j $NF 4 0.5 6 $xa $yt
            dev P_tl$j $NF 4 0.5 3 $xb $yt
            dev P_em$j $NF 4 0.15 2 $xa $ye
            dev P_el$j $NF 4 0.15 1 $xb $ye
            dev P_cm$j $NF 4 0.15 4 $xa $yk
            dev P_cl$j $NF 4 0.15 2 $xb $yk
            foreach s {m l} x [list $xa $xb] {
                set sv [strap P_t$s$j even lo vss s]
                set sb [strap P_t$s$j odd hi]
                Gw vss metal2 [expr {$x - 0.4}] [expr {$yB + 0.5}] [expr {$x + 0.4}] [lindex $sv 3]
                set eb [strap P_e$s$j even lo]
                set ea [strap P_e$s$j odd hi]
                set ka [strap P_c$s$j even lo]
                set kc [strap P_c$s$j odd hi cs$BUSK(P$s) d]
                # tail drain -> enable source, enable drain -> cascode source
                set ex1 [lindex $eb 0]; set ex2 [expr {min([lindex $eb 1], $ex1 + 0.8)}]
                if {$s eq "m"} { set ex1 [expr {$x - 0.4}]; set ex2 [expr {$x + 0.4}] }
                R metal2 $ex1 [lindex $sb 2] $ex2 [lindex $eb 3]
                set ax1 [lindex $ea 0]; set ax2 [lindex $ea 1]
                R metal2 $ax1 [lindex $ea 2] $ax2 [lindex $ka 3]
                set yb [busy $r $BUSK(P$s)]
                set xr [expr {([lindex $kc 0] + [lindex $kc 1]) / 2.0}]
                Rec cs$BUSK(P$s) riser
                R metal2 [expr {$xr - 0.13}] [lindex $kc 2] [expr {$xr + 0.13}] [expr {$yb + 0.2}]
                Vp 2 $xr $yb
                Rec
                gate P_t$s$j left top
                gate P_c$s$j left
            }
            # enable gates: one pair of bars over both devices, one side link
            set xg [gate P_em$j left {top bot} "" [expr {[sx P_el$j 1] + 0.115}]]
            # t_j: metal 4 from the side link down to the array's lower edge
            Stack 1 4 $xg $ye
            Vt metal4 $xg -3.0 [expr {$ye + 0.3}] 0.4
            set TX($j) $xg
        }
    }
    # vbn line (tail top bars) and vbc line (cascode bottom bars), metal 1,
    # over columns 1 .. 15; hopped over the left dummy on metal 2 to the spines
    set yvbn [expr {$yt + 2.275}]
    set yvbc [expr {$yk - 2.275}]
    H metal1 [expr {$CP - 0.8}] [expr {$XRIGHT - $CP - 0.1}] $yvbn 0.23
    H metal1 [expr {$CP - 0.8}] [expr {$XRIGHT - $CP - 0.1}] $yvbc 0.23
    Vp 1 [expr {$CP - 0.5}] $yvbn
    Vp 1 [expr {$CP - 0.5}] $yvbc
    H metal2 $XSP_VBN [expr {$CP - 0.3}] $yvbn 0.28
    H metal2 $XSP_VBC [expr {$CP - 0.3}] $yvbc 0.28
    Stack 2 4 $XSP_VBN $yvbn
    Stack 2 4 $XSP_VBC $yvbc
    GVa vss 2 $XSP_VSS [expr {$yB + 0.5}] 3.6 1.6
    GVa vss 3 $XSP_VSS [expr {$yB + 0.5}] 3.6 1.6
}
set YTOP_ARRAY [expr {4 * $RP}]
# a tap strip along the array's top edge (the top row's cascodes are 15 um
# from their own row's strip), on metal 1 to the vss spine
Tap 0.5 [expr {$XRIGHT - 0.5}] [expr {$YTOP_ARRAY + 0.5}]
H metal1 $XSP_VSS 0.5 [expr {$YTOP_ARRAY + 0.5}] 0.4
Stack 1 4 $XSP_VSS [expr {$YTOP_ARRAY + 0.5}]

# ================================================================ common-source lines
# five lines (metal 3) above the array, fed by the spines
set YCS(0) 102.0
set YCS(1) 104.5
set YCS(2) 107.0
set YCS(3) 109.5
set YCS(4) 112.0
proc cslines {} {
    global XSP_CS YCS CSXMAX
    for {set k 0} {$k < 5} {incr k} {
        Rec cs$k csline
        H metal3 [expr {$XSP_CS($k) - 0.75}] [expr {$CSXMAX($k) + 0.75}] $YCS($k) 1.5
        # the line's landing on its spine: 3 x 6 via3 (a unit's 4 mA), 2.4 um
        # high, up into line k+1's track, which starts 1.25 um right of spine k
        Va 3 $XSP_CS($k) [expr {$YCS($k) + 0.45}] 1.2 2.4
        # spine k: metal 4 from row 0's bus to its line
        Rec cs$k spine
        Vt metal4 $XSP_CS($k) [expr {[busy 0 $k] - 0.5}] [expr {$YCS($k) + 1.75}] 1.2
        Rec
    }
}
# spines of vss, vbn, vbc
GVt vss metal4 $XSP_VSS 0.0 [expr {140.0 + 40.0 + 0.25}] $WSP_VSS
Vt metal4 $XSP_VBN -3.0 [expr {3 * $RP + 7.0}] 1.0
Vt metal4 $XSP_VBC -3.0 [expr {3 * $RP + 13.0}] 1.0

# ================================================================ pad lines and switch row
set YPADN1 115.0; set YPADN2 121.0
set YSW 124.44                      ;# switch row centre
set YPADP1 [expr {2 * $YSW - $YPADN2}]
set YPADP2 [expr {2 * $YSW - $YPADN1}]
set XPAD2 214.0

# the muxes' places (drawn below): mux i starts at MX0(i); the main MSB mux,
# which feeds 8 switch halves, has 2 um more on each side for them
set WM 36.0
set XMR 15.05
set MUXN {m pm l pl}
set MUXE(m) 2.0; set MUXE(l) 0.0; set MUXE(pm) 0.0; set MUXE(pl) 0.0
set x $XMR
foreach mn $MUXN {
    set MX0($mn) [expr {$x + $MUXE($mn)}]
    set x [expr {$MX0($mn) + $WM + $MUXE($mn) + 1.0}]
}
set XMEND $x
# each mux's outputs come down on metal 3 at its two edges
foreach mn $MUXN {
    set XDN($mn,p) [expr {$MX0($mn) + 0.8 - $MUXE($mn)}]
    set XDN($mn,n) [expr {$MX0($mn) + 35.2 + $MUXE($mn)}]
}

# gate lines (metal 4): each mux's two outputs on two lines that span only
# that mux's width, the p output below the n output
set YG(0) [expr {$YPADP2 + 1.6}]
set YG(1) [expr {$YPADP2 + 2.8}]
foreach mn $MUXN {
    foreach lv {0 1} {
        H metal4 [expr {$XDN($mn,p) - 0.3}] [expr {$XDN($mn,n) + 0.3}] $YG($lv) 0.6
    }
}

# the switch halves under each mux, in an order that gives each unit's n and
# p halves one centroid: unit, side (n: drain padn, gate the mux's p output)
set SWSEQ(m)  {{A n} {B n} {A p} {B p} {B p} {A p} {B n} {A n}}
set SWSEQ(l)  {{C n} {C p} {C p} {C n}}
set SWSEQ(pm) {{M n} {M p} {M p} {M n}}
set SWSEQ(pl) {{L n} {L p} {L p} {L n}}
set SWNF(A) 6; set SWNF(B) 6; set SWNF(C) 6; set SWNF(M) 4; set SWNF(L) 2
set SWK(A) 0; set SWK(B) 1; set SWK(C) 2; set SWK(M) 3; set SWK(L) 4
set XSWP 4.3
set i 0
set XSWMIN 1e9; set XSWMAX -1e9
foreach mn $MUXN {
    set nsw [llength $SWSEQ($mn)]
    set j 0
    foreach h $SWSEQ($mn) {
        lassign $h u sd
        set nm sw_${u}${sd}$i
        set xc [expr {$MX0($mn) + 18.0 + ($j - ($nsw - 1) / 2.0) * $XSWP}]
        set XSWMIN [expr {min($XSWMIN, $xc)}]; set XSWMAX [expr {max($XSWMAX, $xc)}]
        set k $SWK($u)
        if {![info exists CSXMAX($k)] || $xc > $CSXMAX($k)} { set CSXMAX($k) $xc }
        dev $nm $NL 3 0.15 $SWNF($u) $xc $YSW
        # sources: even stripes, low; drains: odd stripes, high
        # stripes, fingers and the two plates (the post LSB's drain plate
        # widened to 0.72 um for its via3 column); sources on the unit's
        # common-source net, drains on the pad's
        swcomb $nm [expr {$SWNF($u) >= 4 ? 0.0 : 0.36}] cs$k pad$sd
        set xg [gate $nm left]
        # source: the plate grown 1.9 um under the device (1.42 um wide), 3 x 3
        # via2 there down to a 1.5 um metal 2 drop (a half's 2 mA), and 3 x 3
        # via2 up to the unit's common-source line
        set k $SWK($u)
        Rec cs$k $nm
        R metal3 [expr {$xc - 0.71}] [expr {$YSW - 3.41}] [expr {$xc + 0.71}] [expr {$YSW - 1.5}]
        Va 2 $xc [expr {$YSW - 2.675}] 1.2 1.25
        R metal2 [expr {$xc - 0.75}] [expr {$YCS($k) - 0.75}] [expr {$xc + 0.75}] [expr {$YSW - 2.5}]
        Va 2 $xc $YCS($k) 1.2 1.2
        Rec pad$sd $nm
        # drain: p halves up on metal 3 from the plate to the padp line (0.8 um,
        # 2 mA; 0.6 um for the post LSB's 0.67 mA), n halves through a 3 x 3
        # via3 array on the plate (1 x 3 for the post LSB) down on metal 4 over
        # the source plate to the padn line; 3 x 7 via3 and 1 x 2 via4 on padp,
        # 1 x 2 via4 on padn
        set hw [expr {$SWNF($u) >= 4 ? 0.6 : 0.3}]
        set rw [expr {$SWNF($u) >= 4 ? 0.4 : 0.3}]
        if {$sd eq "p"} {
            R metal3 [expr {$xc - $rw}] [expr {$YSW + 0.5}] [expr {$xc + $rw}] [expr {$YPADP1 + 3.6}]
            V 3 [expr {$xc - $hw}] [expr {$YPADP1 + 0.5}] [expr {$xc + $hw}] [expr {$YPADP1 + 3.4}]
            V 4 [expr {$xc - 0.59}] [expr {$YPADP1 + 0.4}] [expr {$xc + 0.59}] [expr {$YPADP1 + 3.5}]
        } else {
            set hv [expr {$SWNF($u) >= 4 ? 0.6 : 0.28}]
            V 3 [expr {$xc - $hv}] [expr {$YSW + 0.25}] [expr {$xc + $hv}] [expr {$YSW + 1.42}]
            R metal4 [expr {$xc - $rw}] [expr {$YPADN2 - 3.6}] [expr {$xc + $rw}] [expr {$YSW + 1.0}]
            V 4 [expr {$xc - 0.59}] [expr {$YPADN2 - 3.5}] [expr {$xc + 0.59}] [expr {$YPADN2 - 0.4}]
        }
        Rec
        # gate: up on metal 3 from the side link to its gate line (n halves:
        # the mux's p output, line 0; p halves: its n output, line 1)
        set lv [expr {$sd eq "n" ? 0 : 1}]
        foreach dn [list $XDN($mn,p) $XDN($mn,n)] {
            if {abs($dn - $xg) < 1.5} { error "switch gate riser at $xg too near a mux output at $dn" }
        }
        Stack 1 3 $xg [bary $nm top]
        Vt metal3 $xg [bary $nm top] [expr {$YG($lv) + 0.2}] 0.3
        Vp 3 $xg $YG($lv)
        incr i
        incr j
    }
}
# the common-source lines, as far as their last switch; the pad lines from
# the first switch to the terminations
cslines
set XPAD1 [expr {$XSWMIN - 3.0}]
Rec padn padline
R metal5 $XPAD1 $YPADN1 $XPAD2 $YPADN2
Rec padp padline
R metal5 $XPAD1 $YPADP1 $XPAD2 $YPADP2
Rec

# a guard ring round the switch row: tap strips below and above it (mirror
# images about its centre line, between the row and the pad lines) and at its
# two ends, on vss through metal 1 to the spine
set YSWTAP [expr {$YSW - 1.94 - 0.45 - 0.6}]
set YSWTAP2 [expr {2 * $YSW - $YSWTAP}]
Tap [expr {$XSWMIN - 3.0}] [expr {$XSWMAX + 3.0}] $YSWTAP
Tap [expr {$XSWMIN - 3.0}] [expr {$XSWMAX + 3.0}] $YSWTAP2
TapV [expr {$XSWMIN - 3.0}] $YSWTAP $YSWTAP2
TapV [expr {$XSWMAX + 3.0}] $YSWTAP $YSWTAP2
H metal1 $XSP_VSS [expr {$XSWMIN - 3.0}] $YSWTAP 0.4
Stack 1 4 $XSP_VSS $YSWTAP

# the main LSB mux's dummy gate load (spice/txout.sp, xdum_n and xdum_p): one
# LVT device of DUMNF fingers of 3 um / 0.15 um on each of lo_p (left, gate
# line 0) and lo_n (right, line 1), 12.25 um either side of the mux's centre,
# outside its four C halves and 1.7 um clear of its output risers. Every
# stripe is on vss: a metal 2 plate over the two stripe straps, dropped onto
# the switch row's lower tap strip through via1. Its gate joins its line as a
# switch half's does (side link, metal 3 riser, via3).
set DUMNF 11
foreach nm {dum_n dum_p} dx {-12.25 12.25} lv {0 1} {
    set xc [expr {$MX0(l) + 18.0 + $dx}]
    dev $nm $NL 3 0.15 $DUMNF $xc $YSW
    set s1 [strap $nm even lo]
    set s2 [strap $nm odd hi]
    R metal2 [lindex $s1 0] [lindex $s1 2] [lindex $s1 1] [lindex $s2 3]
    R metal2 [expr {$xc - 0.4}] [expr {$YSWTAP - 0.2}] [expr {$xc + 0.4}] [lindex $s1 2]
    V 1 [expr {$xc - 0.3}] [expr {$YSWTAP - 0.13}] [expr {$xc + 0.3}] [expr {$YSWTAP + 0.13}]
    set xg [gate $nm left]
    foreach dn [list $XDN(l,p) $XDN(l,n)] {
        if {abs($dn - $xg) < 1.5} { error "dummy gate riser at $xg too near a mux output at $dn" }
    }
    Stack 1 3 $xg [bary $nm top]
    Vt metal3 $xg [bary $nm top] [expr {$YG($lv) + 0.2}] 0.3
    Vp 3 $xg $YG($lv)
}

# ================================================================ muxes
# cmlmux4 x 4, each 36 um wide; outputs down on metal 3 at the mux's edges
set YM 140.0
set MUXES {
    {m {m0 m0b m1 m1b m2 m2b m3 m3b} mo_p mo_n}
    {pm {m3b m3 m0b m0 m1b m1 m2b m2} pm_p pm_n}
    {l {l0 l0b l1 l1b l2 l2b l3 l3b} lo_p lo_n}
    {pl {l3b l3 l0b l0 l1b l1 l2b l2} pl_p pl_n}
}
# input lines (metal 4), bottom to top: vbm and the pulses over the whole
# row, pins at the left edge; then the eight stream pairs, each pair's two
# lines (q and its complement, driven by one retimer at one time) between vss
# lines, so that no stream line runs beside another retimer's: the retimers
# hold their outputs with a weak keeper for half of each period, and two
# unshielded lines driven at different times disturbed each other (notes). The
# MSB streams feed only the main and post MSB muxes and the LSB streams only
# the two LSB muxes, which stand side by side, so each stream line spans two
# muxes, and an MSB and an LSB stream share a track.
set INS {vss_a vbm vss_b p0 vss_h p1 vss_i p2 vss_j p3 vss_c g0 g0b vss_d g1 g1b vss_e g2 g2b vss_f g3 g3b vss_g}
set YIN0 [expr {$YM + 40.0}]
set i 0
foreach n $INS {
    set YI($n) [expr {$YIN0 + $i * 1.0}]
    incr i
}
for {set k 0} {$k < 4} {incr k} {
    foreach g {m l} {
        set YI($g$k) $YI(g$k)
        set YI($g${k}b) $YI(g${k}b)
    }
}
set XIN1 -11.0
set XIN2 $XMEND
foreach n {vbm p0 p1 p2 p3} { H metal4 $XIN1 $XIN2 $YI($n) 0.5 }
set XG_M1 [expr {$MX0(m) - $MUXE(m) + 0.3}]
set XG_M2 [expr {$MX0(pm) + $WM - 0.3}]
set XG_L1 [expr {$MX0(l) + 0.3}]
set XG_L2 [expr {$MX0(pl) + $WM - 0.3}]
for {set k 0} {$k < 4} {incr k} {
    foreach sfx {"" b} {
        H metal4 $XG_M1 $XG_M2 $YI(m$k$sfx) 0.5
        H metal4 $XG_L1 $XG_L2 $YI(l$k$sfx) 0.5
    }
}
# the vss lines run from the vss spine (which ends at the lowest) over the
# whole row, joined on metal 3 at the spine's x
set VSSI {vss_a vss_b vss_h vss_i vss_j vss_c vss_d vss_e vss_f vss_g}
foreach n $VSSI {
    H metal4 [expr {$XSP_VSS - 0.5}] $XIN2 $YI($n) 0.5
    Vp 3 $XSP_VSS $YI($n)
}
Vt metal3 $XSP_VSS $YI(vss_a) $YI(vss_g) 0.4
set YTOP_IN [expr {$YI(vss_g) + 1.5}]
# each stream's pin: a metal 3 stub from its line up to the top edge, in the
# free slot at 7.3 um into each pair column of a mux it feeds
set STUBS(m) {m0 m1 m2 m3}
set STUBS(pm) {m0b m1b m2b m3b}
set STUBS(l) {l0 l1 l2 l3}
set STUBS(pl) {l0b l1b l2b l3b}
foreach mn $MUXN {
    for {set k 0} {$k < 4} {incr k} {
        set nn [lindex $STUBS($mn) $k]
        set xs [expr {$MX0($mn) + 2.0 + 8.0 * $k + 7.3}]
        Vp 3 $xs $YI($nn)
        Vt metal3 $xs [expr {$YI($nn) - 0.2}] $YTOP_IN 0.3
        set XPIN($nn) $xs
    }
}

set YMV1 [expr {$YM + 0.5}]          ;# vss rail 1 (1.6 um: 4 mA)
set YMT1 [expr {$YM + 4.04}]         ;# tail row 1
set YMT2 [expr {$YM + 9.52}]         ;# tail row 2
set YMV2 [expr {$YM + 12.9}]         ;# vss rail 2 (1.3 um and its tap strip)
set YMCS [expr {$YM + 14.3}]         ;# cs line
set YMP  [expr {$YM + 17.74}]        ;# pulse row
set YMD  [expr {$YM + 23.74}]        ;# data row
set YOP  [expr {$YM + 27.8}]         ;# outp line
set YON  [expr {$YM + 29.5}]         ;# outn line
set YML  [expr {$YM + 33.99}]        ;# loads
set YMVDD [expr {$YM + 39.25}]       ;# vdd rail (2.9 um: the four loads, 7.6 mA)

GH vss metal2 $XSP_VSS $XMEND $YMV1 1.6
GH vss metal2 $XSP_VSS $XMEND $YMV2 1.3
Tap [expr {$XMR + 0.5}] [expr {$XMEND - 0.5}] $YMV1
Tap [expr {$XMR + 0.5}] [expr {$XMEND - 0.5}] $YMV2
for {set x [expr {$XMR + 1.0}]} {$x < $XMEND - 1.0} {set x [expr {$x + 2.0}]} {
    V 1 $x [expr {$YMV2 - 0.13}] [expr {$x + 0.6}] [expr {$YMV2 + 0.13}]
}
GVa vss 2 $XSP_VSS $YMV1 3.6 1.2
GVa vss 3 $XSP_VSS $YMV1 3.6 1.2
GVa vss 2 $XSP_VSS $YMV2 3.6 1.0
GVa vss 3 $XSP_VSS $YMV2 3.6 1.0
for {set x [expr {$XMR + 1.0}]} {$x < $XMEND - 1.0} {set x [expr {$x + 2.0}]} {
    V 1 $x [expr {$YMV1 - 0.13}] [expr {$x + 0.6}] [expr {$YMV1 + 0.13}]
}
GH vdd metal2 $XMR 221.0 $YMVDD 2.9

set mi 0
foreach mx $MUXES {
    lassign $mx mn ins op on
    set x0 $MX0($mn)
    set e $MUXE($mn)
    # tails: 2 rows x 2 devices of 16 fingers (64 x 4 um / 0.5 um)
    foreach row {1 2} yy [list $YMT1 $YMT2] {
        foreach col {0 1} {
            set nm mx_${mn}_t$row$col
            set xc [expr {$x0 + 18.0 + ($col == 0 ? -6.865 : 6.865)}]
            dev $nm $NF 4 0.5 16 $xc $yy
            if {$row == 1} {
                set sv [strap $nm even lo vss s]
                set sc [strap $nm odd hi mxcs_$mn d]
                Gw vss metal2 [expr {$xc - 0.5}] $YMV1 [expr {$xc + 0.5}] [lindex $sv 3]
                set C1($col) $sc
            } else {
                set sc [strap $nm even lo mxcs_$mn d]
                set sv [strap $nm odd hi vss s]
                Gw vss metal2 [expr {$xc - 0.5}] [lindex $sv 2] [expr {$xc + 0.5}] $YMV2
                # join the two rows' cs straps, riser to the cs line
                Rec mxcs_$mn tailjoin
                R metal2 [expr {$xc - 0.5}] [lindex $C1($col) 2] [expr {$xc + 0.5}] [lindex $sc 3]
                # riser (metal 3, 0.8 um) from row 2's cs strap to the cs line,
                # 2 x 3 and 2 x 2 via2 arrays: the two tails' 0.95 mA
                set xr [expr {$xc + 3.0}]
                set yr [expr {([lindex $sc 2] + [lindex $sc 3]) / 2.0}]
                Va 2 $xr $yr 0.8 1.2
                Vt metal3 $xr [expr {$yr - 0.6}] [expr {$YMCS + 0.45}] 0.8
                Va 2 $xr $YMCS 0.8 0.7
                Rec
            }
        }
    }
    # cs line: 1.1 um (up to the mux's current while a slot is on, half of it
    # on average; bench pi: at most 24 % at ff), grown upwards: rail 2 is
    # 0.35 um below
    Rec mxcs_$mn csline
    H metal2 [expr {$x0 + 2.0}] [expr {$x0 + 34.0}] [expr {$YMCS + 0.15}] 1.1
    Rec
    # the four pairs
    for {set k 0} {$k < 4} {incr k} {
        set xk [expr {$x0 + 2.0 + 8.0 * $k}]
        set da mx_${mn}_d$k
        set db mx_${mn}_d${k}b
        set ps mx_${mn}_s$k
        dev $da $NL 4 0.15 2 [expr {$xk + 1.5}] $YMD
        dev $db $NL 4 0.15 2 [expr {$xk + 6.5}] $YMD
        dev $ps $NL 4 0.15 2 [expr {$xk + 4.0}] $YMP
        # pulse switch: sources (even, low) to the cs line, drain s_k (odd, high)
        set pc [strap $ps even lo mxcs_$mn s]
        set pd [strap $ps odd hi mxs_$mn$k d]
        Rec mxcs_$mn pslink
        R metal2 [expr {$xk + 4.0 - 0.3}] [expr {$YMCS}] [expr {$xk + 4.0 + 0.3}] [lindex $pc 3]
        # data pair: stripe 0 (low) s_k, stripe 1 (high) the drain
        set sa [strap $da even lo mxs_$mn$k s]
        set sb [strap $db even lo mxs_$mn$k s]
        set ha [strap $da odd hi $on d]
        set hb [strap $db odd hi $op d]
        Rec mxs_$mn$k pairlink
        R metal2 [lindex $sa 0] [lindex $sa 2] [lindex $sb 1] [lindex $sa 3]
        # (0.4 um: the pair's 0.37 mA on average, one slot in four)
        R metal2 [expr {$xk + 4.0 - 0.2}] [lindex $pd 2] [expr {$xk + 4.0 + 0.2}] [lindex $sa 3]
        # d_kb drain -> outp (metal 2 straight up); d_k drain -> outn (metal 3)
        set xdb [sx $db 1]
        Rec $op riser
        R metal2 [expr {$xdb - 0.2}] [lindex $hb 2] [expr {$xdb + 0.2}] [expr {$YOP + 0.4}]
        set xda [sx $da 1]
        Rec $on riser
        Va 2 $xda [expr {[lindex $ha 3] - 0.6}] 0.28 1.0
        Vt metal3 $xda [expr {[lindex $ha 3] - 1.1}] [expr {$YON + 0.35}] 0.3
        Va 2 $xda $YON 0.28 0.7
        Rec
        # gates up to the input lines
        set ga [gate $da left]
        set gb [gate $db left]
        set gp [gate $ps left]
        foreach gx [list $ga $gb $gp] gd [list $da $db $ps] \
                net [list [lindex $ins [expr {2 * $k}]] [lindex $ins [expr {2 * $k + 1}]] p$k] {
            set gy [bary $gd top]
            Stack 1 3 $gx $gy
            Vt metal3 $gx $gy [expr {$YI($net) + 0.2}] 0.3
            Vp 3 $gx $YI($net)
        }
    }
    # output lines and loads
    # 0.8 um each: a held level puts the mux's current on one line, and on
    # average 3/4 of it (three slots' drains on one side of the load's
    # contact) on its worst segment: bench pi at ff (1.467 mA a mux), 1.100 mA
    # on average, 49.1 % of the LEF's DC limit, rms 1.270 mA, 26.0 % of its
    # rms limit; 1.1 um lines added 2.2 fF to each mux output and took
    # 0.02 UI off bench lane's eye at tt
    Rec $op outline
    H metal2 [expr {$x0 + 0.4 - $e}] [expr {$x0 + 35.6 + $e}] $YOP 0.8
    Rec $on outline
    H metal2 [expr {$x0 + 0.4 - $e}] [expr {$x0 + 35.6 + $e}] $YON 0.8
    Rec
    box [expr {$x0 + 12.0 - 1.425}] [expr {$YML - 3.385}] [expr {$x0 + 12.0 - 1.425}] [expr {$YML - 3.385}]
    magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 mx_${mn}_rp w 2.85 l 2.61 m 1 nx 1 guard 0
    box [expr {$x0 + 24.0 - 1.425}] [expr {$YML - 3.385}] [expr {$x0 + 24.0 - 1.425}] [expr {$YML - 3.385}]
    magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 mx_${mn}_rn w 2.85 l 2.61 m 1 nx 1 guard 0
    foreach rn {rp rn} xr [list [expr {$x0 + 12.0}] [expr {$x0 + 24.0}]] yl [list $YOP $YON] \
            onet [list $op $on] {
        select cell mx_${mn}_$rn
        lassign [box values] rx1 ry1 rx2 ry2
        select clear
        set rc [expr {($rx1 + $rx2) / 2.0}]
        set ryc [expr {($ry1 + $ry2) / 2.0}]
        # bottom contact down on metal 1 to its line, top contact up to vdd
        # (5 x 3 via1 at each end: a held level's 1.463 mA through one load)
        Rec $onet mx_${mn}_$rn
        R metal1 [expr {$rc - 1.0}] [expr {$yl - 0.55}] [expr {$rc + 1.0}] [expr {$ryc - 1.6}]
        V 1 [expr {$rc - 0.9}] [expr {$yl - 0.45}] [expr {$rc + 0.9}] [expr {$yl + 0.45}]
        Rhead $onet mx_${mn}_$rn $rc $ryc -1
        Rec vdd mx_${mn}_$rn
        R metal1 [expr {$rc - 1.0}] [expr {$ryc + 1.6}] [expr {$rc + 1.0}] [expr {$YMVDD}]
        V 1 [expr {$rc - 0.9}] [expr {$YMVDD - 1.3}] [expr {$rc + 0.9}] [expr {$YMVDD - 0.4}]
        Rec
        Rhead vdd mx_${mn}_$rn $rc $ryc 1
    }
    # outputs down to their gate lines
    set xo $XDN($mn,p)
    Vp 2 $xo $YOP
    Vt metal3 $xo [expr {$YG(0) - 0.2}] $YOP 0.4
    Vp 3 $xo $YG(0)
    set xo $XDN($mn,n)
    Vp 2 $xo $YON
    Vt metal3 $xo [expr {$YG(1) - 0.2}] $YON 0.4
    Vp 3 $xo $YG(1)
    incr mi
}
# vbm: the tails' top bars joined along the mux row, one riser between two
# vss risers at the left end
set XVBM [expr {$XMR - 1.5}]
foreach yy [list $YMT1 $YMT2] {
    H metal1 [expr {$XVBM - 0.2}] [expr {$XMEND - 1.0}] [expr {$yy + 2.275}] 0.23
}
Vt metal1 $XVBM [expr {$YMT1 + 2.1}] [expr {$YMT2 + 2.45}] 0.3
Stack 1 3 $XVBM [expr {$YMT2 + 2.275}]
Vt metal3 $XVBM [expr {$YMT2 + 2.275}] [expr {$YI(vbm) + 0.2}] 0.3
Vp 3 $XVBM $YI(vbm)
foreach dx {-1.0 1.0} {
    set xs [expr {$XVBM + $dx}]
    Vp 2 $xs $YMV2
    Vt metal3 $xs $YMV2 [expr {$YI(vss_b) + 0.2}] 0.3
    Vp 3 $xs $YI(vss_b)
}

# ================================================================ terminations
# 8 segments of 4 um x TL (res_generic_po) a pad, mirror images about the
# switch row's centre line: termp above padp, termn below padn; the cell is
# the body and 2.15 um of head at each end high
set XT 196.0
set TH [expr {$TL + 4.3}]
foreach nm {termp termn} {
    if {$nm eq "termp"} {
        set yc [expr {$YPADP2 + 1.5 + $TH / 2.0}]
    } else {
        set yc [expr {$YPADN1 - 1.5 - $TH / 2.0}]
    }
    box [expr {$XT - 16.84}] [expr {$yc - $TH / 2.0}] [expr {$XT - 16.84}] [expr {$yc - $TH / 2.0}]
    magic::gencell sky130::sky130_fd_pr__res_generic_po $nm w 4 l $TL m 1 nx 8 guard 0
    select cell $nm
    lassign [box values] tx1 ty1 tx2 ty2
    select clear
    set tyc [expr {($ty1 + $ty2) / 2.0}]
    set ytop1 [expr {$tyc + $TL / 2.0 + 0.1}]; set ytop2 [expr {$tyc + $TL / 2.0 + 2.05}]
    set ybot1 [expr {$tyc - $TL / 2.0 - 2.05}]; set ybot2 [expr {$tyc - $TL / 2.0 - 0.1}]
    set bx1 [expr {$tx1 + 0.2}]; set bx2 [expr {$tx2 - 0.2}]
    # the pad's and vdd's ends: termp's vdd end on top, termn's below
    set pnet [expr {$nm eq "termp" ? "padp" : "padn"}]
    set pside [expr {$nm eq "termp" ? -1 : 1}]
    Rec [expr {$pside < 0 ? "vdd" : $pnet}] $nm
    R metal1 $bx1 $ytop1 $bx2 $ytop2
    Rec [expr {$pside < 0 ? $pnet : "vdd"}] $nm
    R metal1 $bx1 $ybot1 $bx2 $ybot2
    Rec
    Tsegs $pnet $nm [expr {($tx1 + $tx2) / 2.0}] $tyc $pside
    Tsegs vdd $nm [expr {($tx1 + $tx2) / 2.0}] $tyc [expr {-$pside}]
    if {$nm eq "termp"} {
        set padend [list $ybot1 $ybot2]; set vddend [list $ytop1 $ytop2]
    } else {
        set padend [list $ytop1 $ytop2]; set vddend [list $ybot1 $ybot2]
    }
    # pad end: via arrays up to metal 5, which reaches the pad line
    lassign $padend ya yb
    Rec $pnet ${nm}_pad
    for {set n 1} {$n <= 3} {incr n} {
        V $n [expr {$bx1 + 0.3}] [expr {$ya + 0.3}] [expr {$bx2 - 0.3}] [expr {$yb - 0.3}]
    }
    V 4 [expr {$bx1 + 0.4}] [expr {$ya + 0.35}] [expr {$bx2 - 0.4}] [expr {$yb - 0.35}]
    if {$nm eq "termp"} {
        R metal5 $bx1 $YPADP1 $bx2 $yb
    } else {
        R metal5 $bx1 $ya $bx2 $YPADN2
    }
    # vdd end: via arrays up to metal 5 and across to the vdd spine
    lassign $vddend ya yb
    Rec vdd ${nm}_vdd
    for {set n 1} {$n <= 3} {incr n} {
        V $n [expr {$bx1 + 0.3}] [expr {$ya + 0.3}] [expr {$bx2 - 0.3}] [expr {$yb - 0.3}]
    }
    V 4 [expr {$bx1 + 0.4}] [expr {$ya + 0.35}] [expr {$bx2 - 0.4}] [expr {$yb - 0.35}]
    # 3.35 um of metal 5 to the spine, grown outwards from the bar: all
    # 16 mA of code 15 through one termination is 48 % of the LEF's limit
    if {$nm eq "termp"} {
        Gw vdd metal5 $bx1 $ya 222.0 [expr {$yb + 1.4}]
    } else {
        Gw vdd metal5 $bx1 [expr {$ya - 1.4}] 222.0 $yb
    }
    Rec
}
# vdd spine (metal 5) at the right edge, joined to the mux row's vdd rail
set XVDD 220.0
set VDD_SPINE [list [expr {$XVDD - 2.0}] 70.0 [expr {$XVDD + 2.0}] [expr {$YMVDD + 2.0}]]
Gw vdd metal5 {*}$VDD_SPINE
GVa vdd 2 $XVDD $YMVDD 3.0 2.5
GVa vdd 3 $XVDD $YMVDD 3.0 2.5
GVa vdd 4 $XVDD $YMVDD 3.0 2.5

# ================================================================ supply mesh
# vss: a metal 5 strap over each array row's rail and its tails, one over the
# mux row's two rails and tails, all from the left spine to the right spine;
# stacks (via2, via3, via4) from each metal 2 rail up to its strap wherever the
# band is clear; both spines are vss pins. vdd: a metal 5 strap over the mux
# row's vdd rail from the left edge (a vdd pin) to the vdd spine (the other).
set XL5 -19.0; set XL5R -11.0       ;# left vss spine, metal 5
set XR5 171.0; set XR5R 177.0       ;# right vss spine, metal 5 (4 below the pad lines)
set YR5TOP 113.4                    ;# right spine's metal 5 ends 1.6 um under padn
set YR5UP 135.6                     ;# and starts again 1.6 um over padp
set YMX1 138.0; set YMX2 155.5      ;# the mux row's strap
set YL5TOP 156.0
# the spines' metal 5 below the mux row is each spine's pin (pins, below)
set VSS_LEFT [list $XL5 -3.0 $XL5R $YL5TOP]
set VSS_RIGHT [list $XR5 -3.0 $XR5R $YR5TOP]
Gw vss metal5 {*}$VSS_LEFT
Gw vss metal5 {*}$VSS_RIGHT
# under the pad lines on metal 3 (farther from them than metal 4), 6 um wide
# (the spine's width; 3 um left the mux row's strap 0.68 ohm from the pins)
set XR3 [expr {($XR5 + $XR5R) / 2.0}]
GVt vss metal3 $XR3 [expr {$YR5TOP - 5.4}] [expr {$YR5UP + 5.8}] [expr {$XR5R - $XR5}]
foreach {ya yb} [list [expr {$YR5TOP - 5.2}] [expr {$YR5TOP - 0.2}] [expr {$YR5UP + 0.6}] [expr {$YR5UP + 5.6}]] {
    GV vss 3 [expr {$XR3 - 2.6}] $ya [expr {$XR3 + 2.6}] $yb
    GV vss 4 [expr {$XR3 - 2.6}] $ya [expr {$XR3 + 2.6}] $yb
}
# the upper piece, from over padp to the mux row's strap, is a vss pin piece
# too: the level above ties it, so the strap's right end does not reach the
# pins only through the bridge
set VSS_RUP [list $XR5 $YR5UP $XR5R $YMX2]
Gw vss metal5 {*}$VSS_RUP
for {set r 0} {$r < 4} {incr r} {
    set yB [expr {$r * $RP}]
    # 7.2 um over the tails; the stacks climb from the rail's upper half (their
    # metal 3 0.94 um from the row below's common-source buses, metal 3 too:
    # pads along the whole rail 0.34 um from them added 37 fF to the post LSB
    # source, extracted) to the strap over the tails
    Gw vss metal5 $XL5 [expr {$yB + 3.2}] $XR5R [expr {$yB + 10.4}]
    Stacks vss 0.3 [expr {$XRIGHT - 0.3}] [expr {$yB + 0.25}] [expr {$yB + 1.35}] \
        [expr {$yB + 3.5}] [expr {$yB + 6.2}] [expr {$yB + 3.7}] [expr {$yB + 6.0}]
    GVa vss 4 $XSP_VSS [expr {$yB + 0.64}] 3.4 1.18
}
Gw vss metal5 $XL5 $YMX1 $XR5R $YMX2
Stacks vss [expr {$XMR - 0.5}] [expr {$XMEND - 0.3}] [expr {$YMV1 - 0.65}] [expr {$YMV1 + 0.65}] \
    [expr {$YMV1 - 0.65}] [expr {$YMV1 + 0.65}] [expr {$YMV1 - 0.59}] [expr {$YMV1 + 0.59}]
Stacks vss [expr {$XMR - 0.5}] [expr {$XMEND - 0.3}] [expr {$YMV2 - 0.5}] [expr {$YMV2 + 0.5}] \
    [expr {$YMV2 - 0.5}] [expr {$YMV2 + 0.5}] [expr {$YMV2 - 0.59}] [expr {$YMV2 + 0.59}]
GVa vss 4 $XSP_VSS $YMV1 3.4 1.18
GVa vss 4 $XSP_VSS $YMV2 3.4 1.18
# vdd: the rail's stacks keep their metal 4 under the lowest input line
set YV5A [expr {$YMVDD - 2.85}]; set YV5B [expr {$YMVDD + 2.65}]
Gw vdd metal5 $XL5 $YV5A [expr {$XVDD + 2.0}] $YV5B
Stacks vdd [expr {$XMR + 0.3}] [expr {$XVDD - 2.5}] [expr {$YMVDD - 1.3}] [expr {$YMVDD + 1.3}] \
    [expr {$YMVDD - 1.3}] [expr {$YMVDD + 0.05}] [expr {$YMVDD - 1.25}] [expr {$YMVDD - 0.07}]

# ================================================================ pins
# in the order of spice/txout.sp's port list
proc pin {name layer x1 y1 x2 y2 n cls use} {
    box [q $x1] [q $y1] [q $x2] [q $y2]
    label $name c $layer
    port make $n
    port class $cls
    port use $use
}
set n 1
foreach s {m0 m0b m1 m1b m2 m2b m3 m3b l0 l0b l1 l1b l2 l2b l3 l3b} {
    pin $s metal3 [expr {$XPIN($s) - 0.15}] [expr {$YTOP_IN - 0.5}] [expr {$XPIN($s) + 0.15}] $YTOP_IN $n input signal
    incr n
}
foreach s {p0 p1 p2 p3} {
    pin $s metal4 $XIN1 [expr {$YI($s) - 0.25}] [expr {$XIN1 + 1.0}] [expr {$YI($s) + 0.25}] $n input signal
    incr n
}
for {set j 0} {$j < 15} {incr j} {
    pin t$j metal4 [expr {$TX($j) - 0.2}] -3.0 [expr {$TX($j) + 0.2}] -2.0 $n input signal
    incr n
}
pin vbn metal4 [expr {$XSP_VBN - 0.5}] -3.0 [expr {$XSP_VBN + 0.5}] -2.0 $n input signal; incr n
pin vbc metal4 [expr {$XSP_VBC - 0.5}] -3.0 [expr {$XSP_VBC + 0.5}] -2.0 $n input signal; incr n
pin vbm metal4 $XIN1 [expr {$YI(vbm) - 0.25}] [expr {$XIN1 + 1.0}] [expr {$YI(vbm) + 0.25}] $n input signal; incr n
pin padp metal5 [expr {$XPAD2 - 1.0}] $YPADP1 $XPAD2 $YPADP2 $n output signal; incr n
pin padn metal5 [expr {$XPAD2 - 1.0}] $YPADN1 $XPAD2 $YPADN2 $n output signal; incr n
Gp padp metal5 [expr {$XPAD2 - 1.0}] $YPADP1 $XPAD2 $YPADP2
Gp padn metal5 [expr {$XPAD2 - 1.0}] $YPADN1 $XPAD2 $YPADN2
# vdd: the vdd spine and the left end of the mux row's vdd strap (one port,
# two pieces); vss: the two metal 5 spines, the right one in two pieces (its
# metal 5 below and above the pad lines): one port, three pieces that the
# level above joins.
# Each piece is labelled and written to txout_pi.txt as a pin by the same
# call (Gpin), so the network's pins are the drawn ones.
proc pin2 {name layer x1 y1 x2 y2 n} {
    box [q $x1] [q $y1] [q $x2] [q $y2]
    label $name c $layer
    port make $n
}
proc Gpin {net layer x1 y1 x2 y2 n {use ""}} {
    if {$use ne ""} {
        pin $net $layer $x1 $y1 $x2 $y2 $n inout $use
    } else {
        pin2 $net $layer $x1 $y1 $x2 $y2 $n
    }
    Gp $net $layer $x1 $y1 $x2 $y2
}
Gpin vdd metal5 {*}$VDD_SPINE $n power
Gpin vdd metal5 $XL5 $YV5A $XL5R $YV5B $n
incr n
Gpin vss metal5 {*}$VSS_LEFT $n ground
Gpin vss metal5 {*}$VSS_RIGHT $n
Gpin vss metal5 {*}$VSS_RUP $n
incr n

# ================================================================ write
select top cell
set bb [box values]
select clear
puts $PI "end"
close $PI
writeall force
gds write txout.gds
puts "txout: written, bounding box $bb (um)"
quit -noprompt
