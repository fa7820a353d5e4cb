# decap: the lane's decoupling rang with the package

## What was wrong
The lane's former decoupling, one bank of 1000 nfet gate-oxide fingers (121 pF,
ESR 0.14 ohm from the fingers' channels), sat on a package of 1 nH in series
with 0.1 ohm. Together they are a parallel resonator: bench pdn's script on
that netlist at tt_1v80_25C (benches/pdn.py outside signoff, the netlist given
as $SIGNOFF_NETLIST, the models of benches/corners.py) reads a peak of 34.83 ohm at 458.5 MHz
(17.50 ohm with the package at 0.5 nH, 69.29 ohm at 2 nH), seven times the
specification's 5 ohm (row pdn_impedance). At 500 MHz, the second harmonic of
the 250 MHz load clock, |Z| was 15.0 ohm (the same run).

Causes:
- The block was sized as a capacitance for a ripple, C = L (2 dI / dV)^2, with
  an assumed effective step dI = 3.5 mA; nothing damped the L C pair but the
  package's 0.1 ohm and the bank's 0.14 ohm (Q = Z0 / (R + ESR) = 2.9 / 0.24 =
  12). The 3.42 mA that bench lane's `# supply current steps` line read as a
  check was the package's current with that ring in it; the lane's own largest
  1-ns step on the package, with no decoupling, is 1.17 mA (the note "supply:
  the lane had no decoupling, and its benches an ideal supply").
- Bench lane read the ripple on PRBS7 alone (16 .. 48 ns), a pattern with no
  content held at the resonance, and with no enable or code step, so the ring's
  worst case was never driven.
- The block's "no gate current" was the kit model's igcmod = igbmod = 0, not an
  estimate, and its 0.021 mm2 was about 1.45 x the gate area that 121 pF needs
  at the kit's oxide (8.32 fF/um2: 0.0145 mm2); neither was said.

## Fix (applied)
- spice/decap.sp: two banks of the same fingers, bank 1 (500 fingers, 60.5 pF)
  on vdd, bank 2 (2000 fingers, 241.9 pF) behind R2 = 2.33 ohm of kit generic
  poly (43 segments of 4 um x 8.2 um in parallel). Sized from the lumped
  network: at C2 / C1 = 4 the best R2 is 1.30 sqrt(L / (C1 + C2)) and the peak
  1.80 sqrt(L / (C1 + C2)); aimed at 3.3 ohm, C1 + C2 = 300 pF. The header gives
  the equations, the table of the other splits, the oxide voltage, the gate
  leakage (not modelled) and the area from the kit's oxide (about 0.055 mm2).
- benches/pdn.py (bench pdn, `make pdn CORNER=...`): an ac run of the package
  and the lane's decoupling biased at the corner's vdd, 1 A into the lane's vdd
  node, 10 MHz .. 4 GHz at 100 points a decade; lanemeas/pdn.py reads the peak
  (tests/test_pdn.py: a known R L C through the bench's own deck and reader).
- benches/lane.py: the spectrum of the package's current over the compared
  window (its largest lines and its rms in bands), the decap's oxide peak over
  the run, the start-up step in every lane run (0 .. 8 ns: the supply settled
  at the op, then the bench's clocks start and the lane's clock path switches
  on), and in mode lane, after the PRBS run, a square-wave window whose
  transitions put the data path's current at the network's peak (11.5 ns more
  a run, about 23 %, some 120 CPU s at tt). Nothing before the PRBS run's end (51 ns) changes: the
  same sources and symbols, and the figures of the PRBS run read no later than
  it.

## The enable step: a first window that did not step
- What: after the square wave, the bench's reference current to 0 with a 50 ps
  edge, 3 ns at 0, then back to 100 uA, read from 1 ns before the step to 5 ns
  after it (bench lane at tt, run of tree 68bec41).
- Figure: the package's 1-ns mean current was 19.83 mA before Iref fell, 19.43
  mA just before it came back and 17.19 mA at the window's end: no step on, a
  slow fall instead (the pin moved 12.67 mV p-p).
- Why: the lane's bias holds its charge: the iref pin fell only from 0.78 to
  0.62 V in the 3 ns, and the lane's current went on falling after Iref came
  back (16.94 mA over 68 .. 69 ns). Running the bias down and up again would
  cost tens of ns at about 10 CPU s a simulated ns (that run: 729 s of ngspice
  for 70.53 ns). Starting Iref from 0 in the
  preamble instead would charge the tail gates from the bias's 0.27 mA legs
  into the compared window (an estimate, not run: some 6 pF of tail gates to
  0.8 V from 0.27 mA is about 18 ns).
- Fix: the step the lane does take is its start: the op leaves the lane at its
  static current (8.90 mA from the package at tt), and when the bench's clocks
  start (0.5 ns) the clock path, serialisers and retimers switch on (21.05 mA
  over 7 .. 8 ns). That window is read in every lane run, at no cost; the Iref
  window was dropped, and the run ends with the square-wave window (62.53 ns).
  The figures of that run up to 62.53 ns are those of the deck as it is now
  (the same sources and symbols there); its wave was measured again with
  `benches/lane.py lane --dir D --remeasure` for the start-up step.

## Attempts
| attempt | what | peak (bench pdn, 1 nH, schematic) | why it was or was not taken |
|---|---|---|---|
| 0 | the former block: 121 pF, one bank | 34.83 ohm at 458.5 MHz (tt) | the row's 5 ohm missed seven times over |
| 1 | lumped sweep, not netlisted: the whole 121 pF behind its best R (3.3 ohm, the bank's 0.14 ohm beside it) | 3.98 ohm (lumped) | meets the row, but above a few hundred MHz the lane's edges would see 3.4 ohm: no bank takes them |
| 2 | lumped sweep: the same 121 pF split, 20 / 40 / 60 pF on vdd and the rest behind its best R | 4.97 / 6.31 / 8.25 ohm (lumped) | at the same area the row is missed, or met with no margin with 20 pF on vdd (a third of what this block puts there for the lane's edges) |
| 3 | this block: 60.5 pF on vdd, 241.9 pF behind 2.33 ohm | 3.266 ohm at 364.1 MHz (tt), 3.358 at 427.8 MHz (ss), 3.340 at 332.1 MHz (ff) | taken |

## With the fix
Bench pdn (`signoff sim signoff/lane.toml pdn --corner C`, schematic of decap):

| corner | 1 nH (row) | 0.5 nH | 2 nH |
|---|---|---|---|
| tt_1v80_25C | 3.266 ohm at 364.1 MHz | 2.476 ohm at 678.3 MHz | 5.189 ohm at 224.4 MHz |
| ss_1v71_85C | 3.358 ohm at 427.8 MHz | 2.762 ohm at 761.2 MHz | 4.824 ohm at 240.5 MHz |
| ff_1v89_0C | 3.340 ohm at 332.1 MHz | 2.314 ohm at 604.5 MHz | 5.630 ohm at 214.3 MHz |

Bench lane at tt_1v80_25C (`signoff sim signoff/lane.toml lane --corner
tt_1v80_25C`, run of tree 68bec41: output stage extracted, C only; other blocks
schematic; the codes the logic found on the model, DCC 13, post 12; the
start-up step from the same wave measured again by this tree's bench), against
the same bench on the former block in the table "Bench lane at every corner" of
"Adsteer PAM4 transmitter lane (SKY130)" (the last clean-clone CI run):

| figure | former block (121 pF) | this block |
|---|---|---|
| prbs_bits / prbs_errors | 256 / 0 | 256 / 0 |
| eye_height_mv / eye_width_ui | 71.5 / 0.42 | 70.578 / 0.400 |
| energy_pj_per_bit | 4.63 | 4.631 |
| model_error_pct (model's eye) | 13.2 % (80.9 mV) | 14.68 % (80.941 mV) |
| slot_skew_ps (row: at most 6) | 1.55 | 1.57 (249.40 / 250.80 / 250.57 / 249.23) |
| retimers setup / hold | 81.9 / 141.0 ps | 82.3 / 140.6 ps |
| muxes main setup / post hold | 249.8 / 162.8 ps | 250.2 / 164.3 ps |
| ripple, PRBS window 16 .. 48 ns, p-p / rms | 18.84 / 4.30 mV | 12.58 / 2.59 mV |
| largest change of the package's 1-ns mean current | 3.42 mA (the ring in it) | 0.75 mA |
| ripple, square wave at the network's peak, 57.03 .. 62.53 ns | not run | 12.82 / 2.99 mV |
| ripple, start-up step 0 .. 8 ns (12.15 mA step) | not read | 34.78 mV p-p (1.7744 .. 1.8092 V) |
| decap oxide peak over the run | not read | 1.8092 V (bank 1), 1.8020 V (bank 2), at 3.8 / 4.2 ns |

Every row the run judges at tt is met (prbs_tt_errors, prbs_tt_bits,
prbs_errors, prbs_bits, eye_height, eye_width, eye_height_stretch, energy,
energy_stretch, model_agreement, slot_skew). The transistor eye is 0.9 mV
lower and the model's the same, so model_error_pct rose by 1.5 points.
The package's current's spectrum over the PRBS window: 0.46 mA at 500 MHz,
0.33 mA at 1 GHz, 0.15 mA at 343.7 MHz, 0.14 mA at 187.5 MHz, 0.13 mA at 125
MHz; rms 0.18 mA below 250 MHz, 0.44 mA in 250 MHz .. 1 GHz, 0.10 mA in 1 .. 4
GHz. Above the network's peak the decap carries most of the lane's current, so
those lines are the package's share of it.
The start-up step is the largest excursion: 25 mV below the op's 1.7991 V at
2.46 ns, where the lane's current rises from 8.90 mA to a 1-ns mean of
26.82 mA; it settles by about 5 ns, before any compared symbol.

## What is left
- The block is not drawn; its area is the header's estimate, and R2's contact
  heads (a few per cent of R2) are not in the kit's model.
- With the package at 2 nH the peak is 5.2 ohm at tt and 5.6 ohm at ff (a
  comment figure, no row).
- Not run on this block: bench lane at ss and ff (the oxide peak at ff, vdd
  1.89 V, is not measured), benches lane12, dutylane and pulse.
- The lane's own current (the package's and the decap's together) is not
  separated in bench lane; its spectrum line is the package's current.
- No enable of the lane's bias was simulated (the lane has none; the reference
  current's own step was not run to its end, above).
