* decap: the lane's own supply decoupling, damped: two banks of kit nfet gate
* oxide from vdd to vss, the second behind a kit poly resistance
*
* What it does
*   Holds the lane's vdd pin against the package (the bond wire and the
*   package's plane: about 1 nH in series with 0.1 ohm from the board's 1.8 V)
*   without making a resonator of it. A plain bank C on that package is a
*   parallel resonator at f0 = 1 / (2 pi sqrt(L C)) whose peak impedance is
*   about Z0 Q, Z0 = sqrt(L / C): the former block, one 121 pF bank of these
*   fingers, peaked at 34.83 ohm at 458.5 MHz (benches/pdn.py at tt on that
*   netlist, run outside signoff),
*   seven times the specification's 5 ohm, and bench lane's ripple on it was its
*   ring at f0 (18.84 mV p-p at tt, below). This block keeps the peak at 3.27 ohm
*   (tt) .. 3.36 ohm (ss) from 10 MHz to 4 GHz (runs below). No DC current.
*
* Topology
*   Bank 1 (n1 fingers) straight on vdd; bank 2 (n2 fingers) behind the damping
*   resistance R2 (nr poly segments in parallel), its gates on node g2:
*
*     vdd ---+--------------+
*            |              |
*           === bank 1     R2  decap_damp: nr x res_generic_po, 4 um x 8.2 um
*            |              |
*            |              +-- g2
*            |              |
*            |             === bank 2
*            |              |
*     vss ---+--------------+
*
*   A finger (decap_bank) is one nfet gate (poly, on the bank's gate node) over
*   a p-well channel, drawn as a stacked pair: two gates of w x lseg side by
*   side, their shared middle diffusion not contacted, the two outer diffusions
*   on vss (shared with the next finger). The gate is above threshold, so the
*   channel is inverted: the capacitor is the gate oxide, the channel its lower
*   plate. The kit's quasi-static model of one device with source and drain tied
*   hides the channel's own resistance; two halves in series put it between the
*   middle of the plate and the contacts, so each bank's ESR comes from its
*   devices (Rch / 16 a finger).
*   Why two banks: bank 2 behind R2 looks resistive at the network's resonance
*   and above it, and so damps the package's L; bank 1 takes the lane's fast
*   edges (60 pF: 0.66 ohm at 4 GHz), which a bank wholly behind R2 would meet
*   as R2 (2.3 ohm) at every frequency above a few hundred MHz.
*
* Ports
*   vdd  supply, in: the lane's vdd pin (1.8 V, the corner's vdd); bank 1's gates,
*        and through R2 bank 2's
*   vss  ground: the outer diffusions and the p-well (body)
*
* Sizing (the package L = 1 nH, R = 0.1 ohm; figures at tt unless named)
*   Aim. The specification's row holds the peak |Z| at the lane's vdd node to
*   5 ohm from 10 MHz to 4 GHz. Aimed at Zt = 3.3 ohm, so that a package at
*   2 nH (Z0 up by sqrt 2) stays near 5 ohm, and so that the lane's own largest
*   1-ns current step on the package, 1.17 mA (bench lane's deck at tt with no
*   decoupling, note "supply: the lane had no decoupling, and its benches an
*   ideal supply"), moves the pin about 1.17 mA x 3.3 ohm = 3.9 mV where the
*   former ring made 18.8 mV p-p.
*   The lumped network (L + R in parallel with C1, and with C2 + R2), swept
*   from 10 MHz to 4 GHz with R2 at the value that makes each peak smallest:
*     C1 / C2 (pF)   peak (ohm)   best R2 (ohm)   |Z| at 4 GHz (ohm)
*     40 / 200       3.51         2.58            0.90
*     60 / 200       3.69         2.63            0.64
*     40 / 240       3.14         2.34            0.88
*     60 / 240       3.28         2.38            0.63
*     80 / 240       3.40         2.41            0.49
*     121 / 0        34.8         (undamped: the former block)
*   At C2 / C1 = 4 the best R2 is 1.30 sqrt(L / (C1 + C2)) and the peak
*   1.80 sqrt(L / (C1 + C2)), so
*     C1 + C2 = L (1.80 / Zt)^2 = 1e-9 x (1.80 / 3.3)^2 = 298 pF -> 300 pF,
*     C1 = 60 pF, C2 = 240 pF,
*     R2 = 1.30 x sqrt(1e-9 / 300e-12) = 1.30 x 1.826 = 2.37 ohm.
*   More of the total on bank 1 raises the peak (bank 1 and L are an undamped
*   pair that bank 2 must load); less raises |Z| where the lane's edges are
*   (bank 1 sets |Z| above 1 GHz): 40 pF would take 0.14 ohm off the peak and
*   add 0.25 ohm at 4 GHz. The optimum is flat: R2 25 % above or 20 % below its
*   best adds 0.14 / 0.11 ohm to the peak.
*   Fingers: w = 5 um, a 3 um gate as two halves of lseg = 1.5 um: 0.1210 pF
*     and an ESR of 138.4 ohm a finger at 100 MHz (Rch of the whole gate at
*     vgs = 1.8 V, vds = 10 mV: 2189 ohm, 3.6 kohm a square; Rch / 16 = 137 ohm)
*     (benches/decap_char.py --corner tt_1v80_25C):
*       n1 = 60 pF / 0.1210 pF = 496 -> 500: C1 = 60.48 pF, ESR 0.277 ohm
*         (ESR x C = 17 ps against 250 ps a symbol);
*       n2 = 240 pF / 0.1210 pF = 1983 -> 2000: C2 = 241.91 pF, ESR 0.069 ohm,
*         in series with R2 (3 % of it).
*     At ss_1v71_85C 59.97 / 239.88 pF (ESR a finger 192.9 ohm); at ff_1v89_0C
*     60.82 / 243.27 pF (114.0 ohm). The whole block at 10 MHz: 302.13 pF (tt),
*     299.50 pF (ss), 303.89 pF (ff).
*   R2: the kit's generic poly, body only as installed:
*       R = rsh l / (w - 0.056) (1 + tc1 (T - 27) + tc2 (T - 27)^2),
*       rsh = 48.2 ohm/sq (55.6 at the high, 42.1 at the low corner),
*       tc1 = 8.9e-4 /K, tc2 = 8.4e-7 /K^2 (spice/term.sp's header);
*     a segment w = 4 um, l = 8.2 um: 48.2 x 8.2 / 3.944 x (1 - 0.0018) = 100.0
*     ohm at tt 25 C; nr = 100.0 / 2.37 = 42.2 -> 43: R2 = 2.326 ohm
*     (decap_char: 100.03 ohm a segment; R2 2.326 tt, 2.851 ss_1v71_85C, 1.977
*     ff_1v89_0C ohm: +23 / -15 %, inside the flat optimum). The model has no
*     head term: the drawn poly contacts add a few ohm to each 100 ohm segment,
*     a few per cent of R2, not trimmed for.
*   Oxide voltage: every gate sits at the corner's vdd (bank 2 through R2, which
*     carries no DC current): 1.8 V, 1.89 V at ff, the device's own rating. Peak
*     over the bench lane run at tt below: 1.8092 V on bank 1, 1.8020 V on bank
*     2, both in the start-up step.
*   Gate leakage: not modelled. The kit's nfet_01v8 models set igcmod = igbmod
*     = 0, so the simulations carry no gate tunnelling current and the block adds
*     nothing to the lane's energy figure; no estimate of it is made here.
*   Area, from the kit's oxide capacitance: Cox = 3.9 eps0 / toxe = 3.9 x
*     8.854e-12 / 4.148e-9 = 8.32 fF/um2 (nfet_01v8); C1 + C2 = 302.4 pF needs
*     302.4 / 8.32e-3 = 36 350 um2 of gate; drawn, 2500 fingers x 15 um2 =
*     37 500 um2 (the model gives 8.07 fF/um2 of drawn gate in inversion). A
*     finger's pitch is 3.8 um along the gate length (two 1.5 um gates, 0.27 um
*     of uncontacted middle diffusion, 0.54 um of contacted diffusion shared
*     with the next finger) by 5.6 um across (w, the poly end caps, the spacing
*     to the next row): 21.3 um2 a finger, 2500 fingers 0.0532 mm2; R2's 43
*     segments at about 4.5 x 10 um (the body and its two contact heads) add
*     0.0019 mm2: about 0.055 mm2 (a block of about 235 x 235 um), 1.5 x the
*     gate area the capacitance needs. An estimate: the block is not drawn.
*   Junction areas: outer diffusion 0.29 um deep a side (as the project's other
*     fingers: ad = 0.29 w, pd = 2 (w + 0.29)); middle diffusion 0.21 um, half of
*     it to each half (0.525 um2, 5.21 um).
*
* Measured: bench pdn (`signoff sim signoff/lane.toml pdn --corner C`,
* schematic), peak |Z| at the lane's vdd node over 10 MHz .. 4 GHz, package
* 1 nH + 0.1 ohm (the row's figure), and at 0.5 nH and 2 nH:
*   corner        1 nH                    0.5 nH               2 nH
*   tt_1v80_25C   3.266 ohm at 364.1 MHz  2.476 ohm at 678 MHz  5.189 ohm at 224 MHz
*   ss_1v71_85C   3.358 ohm at 427.8 MHz  2.762 ohm at 761 MHz  4.824 ohm at 241 MHz
*   ff_1v89_0C    3.340 ohm at 332.1 MHz  2.314 ohm at 605 MHz  5.630 ohm at 214 MHz
*
* Measured: bench lane (`signoff sim signoff/lane.toml lane --corner
* tt_1v80_25C`, run of tree 68bec41, whose decap netlist held these devices
* unnested; its wave measured again by this tree's benches/lane.py with
* --remeasure for the start-up step), output stage extracted (C only), other
* blocks schematic, at the codes the logic found on the model (DCC 13, post 12):
*   PRBS window (16 .. 48 ns): ripple 12.58 mV p-p, 2.59 mV rms (the former
*     block: 18.84 / 4.30 mV, bench lane at tt in the last clean-clone CI run,
*     "Adsteer PAM4 transmitter lane (SKY130)", section "Bench lane at every
*     corner"); largest
*     change of the package's 1-ns mean current 0.75 mA (3.42 mA before, the
*     ring in it); the package's current's largest lines 0.46 mA at 500 MHz,
*     0.33 mA at 1 GHz, 0.15 mA at 343.7 MHz, and 0.44 mA rms in 250 MHz ..
*     1 GHz (above the network's peak the decap, not the package, carries most
*     of the lane's current, so this is the package's share, not the lane's own).
*   Square wave at the network's peak (57.03 .. 62.53 ns, the current's lines
*     0.69 mA at 545.5 MHz and 0.57 mA at 363.6 MHz): 12.82 mV p-p, 2.99 mV rms.
*   Start-up step (0 .. 8 ns: the package's current 8.90 mA before the bench's
*     clocks, 21.05 mA over 7 .. 8 ns, a 12.15 mA step, its largest 1-ns mean
*     26.82 mA): 34.78 mV p-p, from 1.7744 V at 2.46 ns to 1.8092 V at 3.84 ns.
*   slot_skew 1.57 ps (row: at most 6 ps), eye 70.58 mV / 0.40 UI, 0 errors in
*     256 bits, energy 4.631 pJ/bit, model_error_pct 14.68 %.
*   Not run on this block: bench lane at ss and ff, benches lane12, dutylane
*     and pulse.
*
* Bench: bench pdn (the network, small signal), bench lane (and dutylane,
* lane12, pulse, which share its deck: the supply's ripple over the PRBS
* window and the start-up step, the current's spectrum and this block's oxide
* peak; mode lane adds the square-wave window at the network's peak); the finger,
* segment and bank figures from benches/decap_char.py.
.subckt decap_bank g vss n=1
* n fingers: each a stacked pair of w x lseg gates on g, the middle diffusion
* uncontacted, the outer diffusions on vss
xa vss g mid vss sky130_fd_pr__nfet_01v8 w=5 l=1.5 ad=1.45 as=0.525 pd=10.58 ps=5.21 m={n} mult={n}
xb mid g vss vss sky130_fd_pr__nfet_01v8 w=5 l=1.5 ad=0.525 as=1.45 pd=5.21 ps=10.58 m={n} mult={n}
.ends decap_bank

.subckt decap_damp a b n=1
* n poly segments of w x l in parallel
xr a b sky130_fd_pr__res_generic_po w=4 l=8.2 m={n} mult={n}
.ends decap_damp

.subckt decap vdd vss
.param n1 = 500
.param n2 = 2000
.param nr = 43
* bank 1, straight on vdd
xb1 vdd vss decap_bank n={n1}
* the damping resistance, from vdd to bank 2's gates (node g2)
xrd vdd g2 decap_damp n={nr}
* bank 2, behind it
xb2 g2 vss decap_bank n={n2}
.ends decap
