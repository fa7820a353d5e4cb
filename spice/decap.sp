* decap: the lane's own supply decoupling, kit nfet gate-oxide capacitors from vdd to vss
*
* What it does
*   Holds the lane's vdd pin while the package (the bond wire and the package's
*   plane: about 1 nH in series with 0.1 ohm from the board's 1.8 V) cannot
*   follow the lane's current steps. Without it, bench lane's deck at tt on
*   that package swings vdd by 165 mV peak to peak and the symbol slots move
*   by 11 ps (runs below). The block draws no DC current (gate oxide only).
*
* Topology
*   A bank of nf identical fingers in parallel. A finger is one nfet gate
*   (poly, on vdd) over a p-well channel, drawn as a stacked pair: two gates of
*   w x lseg side by side, their shared middle diffusion not contacted, the two
*   outer diffusions contacted to vss (shared with the next finger). The gate
*   is above threshold (vgs = vdd), so the channel is inverted: the capacitor is
*   the gate oxide, the channel is its lower plate, reached through the channel
*   itself.
*
*          vdd ----+--------------------+-------  (poly gates, both halves)
*                  |                    |
*               === xa (w/lseg)      === xb (w/lseg)
*                  |                    |
*   vss (outer) ---+---- mid (middle ----+--- vss (outer)
*                        diffusion, uncontacted)
*
*   The middle node is why the finger is two devices: the kit's quasi-static
*   model of one device with source and drain tied hides the channel's own
*   resistance (its capacitance goes to the shorted pair); two halves in series
*   put the channel resistance of each half between the middle of the plate and
*   the contacts, so the block's ESR in every bench comes from the devices, with
*   no resistor element.
*
* Ports
*   vdd  supply, in: the lane's vdd pin (1.8 V, the corner's vdd); the gates
*   vss  ground: the outer diffusions and the p-well (body)
*
* Sizing (tt, 1.8 V; the finger and bank figures from `python3
* benches/decap_char.py --corner tt_1v80_25C`: a DC run of one half finger and
* AC runs of this subcircuit on the kit model, schematic)
*   Ripple that the capacitance must hold. The package is L = 1 nH with
*     R = 0.1 ohm; with the decap C the supply is a series resonator,
*     f0 = 1 / (2 pi sqrt(L C)), Z0 = sqrt(L / C). A step dI of the lane's
*     current slower than the decap can follow rings at f0 with amplitude
*     dI x Z0, so the peak-to-peak ripple is about dV = 2 dI Z0 and
*       C = L (2 dI / dV)^2.
*     dI is an effective step, the one the package sees: the lane's mean
*     supply current is 20.5 mA (4.61 pJ/bit x 8 Gb/s / 1.8 V, bench lane at
*     tt); what changes from one 1 ns period to the next is the
*     data-dependent part (serialisers, retimers, the CMOS clock path; the
*     CML stage draws a constant current), and the resonator, Q = 12 (below),
*     builds that part up where the lane's pattern has content near f0.
*     Taken for the sizing: dI = 3.5 mA (a sixth of the mean). For the ripple
*     aimed at, dV = 20 mV (inside the 20 .. 25 mV that holds slot_skew well
*     under its 6 ps):
*       C = 1e-9 x (2 x 3.5e-3 / 0.020)^2 = 122 pF  ->  C = 120 pF,
*       f0 = 459 MHz, Z0 = 2.9 ohm.
*     Checked in the runs below: the ripple is 18.9 mV at tt, an effective
*     dI = 18.9 mV / (2 x 2.9 ohm) = 3.3 mA. Bench lane's `# supply current
*     steps` line (the largest change of the 1-ns mean of the package's
*     current) reads 3.42 / 3.21 / 3.47 mA at tt / ss / ff with this block, the ring
*     included; on the same package without the block, where the package's
*     current is the lane's own, it reads 1.17 mA: a single step of the lane
*     (2 x 1.17 mA x 2.9 ohm = 6.8 mV) is not what sizes the block, the ring
*     at f0 is, hence the effective dI.
*   Finger: w = 5 um, two halves of lseg = 1.5 um (a 3 um gate): 0.121 pF at
*     tt (8.1 fF/um2 of gate in inversion).
*       nf = C / C_finger = 120 pF / 0.121 pF = 1000 fingers: C = 121.0 pF
*       (AC at 100 MHz), f0 = 457.6 MHz.
*   ESR: the whole 3 um gate at vgs = 1.8 V, vds = 10 mV has Rch = 2189 ohm
*     (3.6 kohm a square). The two-half netlist puts the middle half-plate
*     behind Rch / 4, so a finger's ESR is Rch / 16 (a continuous plate
*     contacted on both sides has Rch / 12): 2189 / 16 / 1000 = 0.137 ohm
*     for the bank; the AC run reads 0.138 ohm at 100 MHz and at f0, so 0.14
*     ohm for the bank (0.18 ohm by the continuous estimate). ESR x C = 17 ps;
*     at f0 the ESR adds to the package's 0.1 ohm and damps the resonance:
*     Q = Z0 / (R + ESR) = 2.9 / 0.24 = 12.
*     At the other corners (benches/decap_char.py --corner C): ss_1v71_85C
*     119.9 pF, ESR 0.19 ohm; ff_1v89_0C 121.6 pF, ESR 0.11 ohm.
*     Why 3 um gates and not shorter ones: the ESR follows the gate length
*     squared at a given C; 1 um halves (2 um gates) would give 0.44 of it
*     (0.06 ohm) and Q = 2.9 / 0.16 = 18, less damping of the ring at f0
*     (not run), while 3 um still lets the decap take the lane's edges
*     (ESR x C = 17 ps against 250 ps a symbol).
*   Area: a finger's pitch is 3.8 um along the gate length (two 1.5 um gates,
*     0.27 um of uncontacted middle diffusion, 0.54 um of contacted diffusion
*     shared with the next finger) by 5.6 um across (w plus the poly end caps
*     and the spacing to the next row): 21.3 um2 a finger, 1000 fingers
*     = 0.021 mm2 (a block of about 146 x 146 um; 5.7 fF/um2 drawn).
*   Junction areas: outer diffusion 0.29 um deep a side (as the project's other
*     fingers: ad = 0.29 w, pd = 2 (w + 0.29)); middle diffusion 0.21 um, half
*     of it to each half (0.525 um2, 5.21 um).
*   Gate voltage 1.8 V (1.89 V at ff) is the device's own rating. No DC
*   current: the kit's model has no gate tunnelling current (igcmod = igbmod
*   = 0): it adds nothing to the lane's energy figure (bench lane at tt with
*   it: 4.602 pJ/bit, run below).
*
* Measured figures: bench lane (`signoff sim signoff/lane.toml lane --corner C`,
* benches/lane.py lane), output stage extracted (C only), other blocks
* schematic, the package as above, at the codes the logic found; over the
* compared window, on the lane's vdd pin:
*   corner        ripple p-p   rms      current steps    slot_skew  eye
*   tt_1v80_25C   18.88 mV     4.29 mV  3.42 mA          1.56 ps    70.9 mV / 0.40 UI
*   ss_1v71_85C   17.57 mV     3.96 mV  3.21 mA          0.74 ps    72.4 mV / 0.38 UI
*   ff_1v89_0C    20.31 mV     4.58 mV  3.47 mA          1.27 ps    69.3 mV / 0.44 UI
* (0 errors in 256 bits at each.) These runs had the two halves' outer and
* middle diffusion areas swapped (1.45 um2 on the middle node); with them as
* netlisted here decap_char reads the same bank at tt (120.96 against 120.95
* pF, ESR 0.1384 ohm both), so the runs stand. Without this block, on the same package (bench lane's deck at tt, DCC 13, post 11, the
* same extraction), vdd swung 164.95 mV p-p and slot_skew was 11.09 ps, over
* the row's 6 ps (notes/supply-package-decap.md).
*
* Bench: bench lane (and dutylane, lane12, pulse, which share its deck), which
* feeds the lane's vdd through the package; the finger and bank figures from
* benches/decap_char.py.
.subckt decap vdd vss
* bank 1, straight on vdd: n1 fingers (60.5 pF at tt)
xa vss vdd mid vss sky130_fd_pr__nfet_01v8 w=5 l=1.5 ad=1.45 as=0.525 pd=10.58 ps=5.21 m=500 mult=500
xb mid vdd vss vss sky130_fd_pr__nfet_01v8 w=5 l=1.5 ad=0.525 as=1.45 pd=5.21 ps=10.58 m=500 mult=500
* the damping resistance: nr poly segments in parallel from vdd to bank 2's gates
xr vdd g2 sky130_fd_pr__res_generic_po w=4 l=8.2 m=43 mult=43
* bank 2, behind it: n2 fingers (242 pF at tt)
xc vss g2 mid2 vss sky130_fd_pr__nfet_01v8 w=5 l=1.5 ad=1.45 as=0.525 pd=10.58 ps=5.21 m=2000 mult=2000
xd mid2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=1.5 ad=0.525 as=1.45 pd=5.21 ps=10.58 m=2000 mult=2000
.ends decap
