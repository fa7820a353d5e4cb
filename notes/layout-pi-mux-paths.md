# Output stage layout: bench pi's network left out the muxes' own paths (em_density, ground_drop)

Checks named here: bench pi (`benches/pi.py`, `layout/pi_net.py`,
`layout/pi_magic.py`) run as `signoff sim signoff/lane.toml pi --out
build/simpi` (the bench has no corners; it runs its own), on this tree's
drawing (`make layout`), and `signoff run signoff/txout.toml -j 1`.

## What failed

Bench pi read `em_worst_pct` 48.35 % and `ground_drop_mv` 2.047 mV (the
figures of note "Output stage layout: the common-source and switch paths'
vias over the DC limit (em_density)") on a network that was not the whole
path the specification's section on bench pi names:

- The muxes' own common-source lines, pair links and output lines were not
  in the network: each mux's current source and loads were, on vss and vdd,
  and nothing between them. The layout header's hand figures put a mux
  output line at 65 % of the DC limit while a slot is on (49 % on average)
  and a slot device's drain stripe at 126 % of its four via1 cuts' limit
  while its slot is on.
- Only the LEF's DC (average) limits were read; its rms limits (metals)
  were not.
- licon was taken at the tech file's first (nominal) value, 185 ohm a cut,
  where its high-resistance variant gives 280 ohm on n diffusion and 252 ohm
  on poly.
- The currents were one operating point at tt; ff's mux currents are 18 %
  higher (1.467 against 1.247 mA, below).
- The test that compared the solver with ngspice gave ngspice the solver's
  own resistor list: it checked the solve, not the geometry.

Met on the way:

- The operating-point deck set `.param vdd = 1.8` after the corner's header,
  and ngspice keeps the last definition: run at ss or ff it would have run
  their devices at 1.8 V (checked on a two-line deck: `.param vdd=1.89`
  then `.param vdd = 1.8` gives v(a) = 1.800 V). Only tt had been run, so no
  figure of that bench was wrong. Fix: the deck takes vdd from the header.
- A mux output carries no current in the slots of the other sign (its data
  devices off): a net with no pin, held at its largest sink, whose currents
  are leakage (pA to nA) failed the balance test (0.1 % of the largest
  current, here itself leakage). Fix: a pinless net's currents balance within
  0.1 % of its largest or 10 nA (`IFLOOR`), whichever is larger.

## Fix

- `layout/txout.tcl` records each mux's nets as it paints them (the
  procedures' `Rec` calls and `strap` with a net; the drawing is unchanged:
  the extraction, `signoff extract signoff/txout.toml txout`, is the same
  line for line as before): `mxcs_M` (the tails' drain stripes, their join
  and metal 3 riser, the 1.1 um common-source line, the pulse switches'
  source stripes and links), `mxs_Mk` (pulse switch k's drain stripe, pair
  k's source stripes, the pair's source link and riser) and the two outputs
  (the data devices' drain stripes and risers, the 0.8 um output line, the
  load's lower contact and its head).
- Bench pi runs ngspice once at each of the three corners, nine operating
  points a run (`alter` between them): the full-scale level with the post tap
  at code 15 (the DC state of every other net), then a held level of each
  sign with each pulse high in turn, one slot's quarter of the period. Every
  net is solved at every corner; a mux's own net once for each of its four
  slots, the average and rms of each section's current over them (a DC net:
  its current). Each element is judged on its average against the LEF's
  DCCURRENTDENSITY AVERAGE and on its rms against its ACCURRENTDENSITY RMS
  (metals; the LEF gives cuts none), the higher share; each figure is the
  worst corner's. The LEF states those limits at Tj = 90 C (read from its
  comments, printed); a corner hotter than that fails the bench (the
  specification's corners are 0, 25 and 85 C).
- licon at the Magic tech file's high-resistance variant (extract style
  ngspice(hrhc)): 280 ohm on n diffusion (ndc: every source and drain stripe,
  all the stage's devices being nfets), 252 ohm on poly (pc: the
  terminations' heads). That variant's mcon and via values are the LEF's
  largest (23, 15, 8, 8, 0.891 ohm), so both are one corner.
- The geometry checked apart from the solver's resistor list
  (`layout/pi_magic.py`, `make pi-magic`, printed by bench pi): two pieces
  cut out of the drawn cell in Magic (the flattened `txout.mag`, the
  window's outside erased and, inside it, the layers the piece does not
  use), `extresist` between a `res:force@` label at one end and a
  `res:drive@` label at the other, in style ngspice(hrhc); the solver on the
  same window of `txout_pi.txt` at that variant's values. The pieces: unit
  A's common-source spine from row 0's bus to its common-source line (metal
  3, via3, metal 4), and row 0's vss rail from x -10.5 um through its stack
  (via2, via3, via4) to the left metal 5 spine, a vss pin piece. More than
  5 % apart fails the bench.

## Figures after the fix

`signoff sim signoff/lane.toml pi --out build/simpi` on this tree's drawing:

- Corners' currents (the full-scale op): mux 1.2465 / 1.0581 / 1.4666 mA,
  the DAC's tails 15.750 / 15.677 / 15.928 mA at tt / ss / ff. A unit leg's
  own current is largest at ss (264.4 against 263.2 uA at ff), the mux's and
  the sum at ff; every net is solved at all three, so each figure is its own
  worst corner's.
- `ground_drop_mv` 2.5791 mV (met, at most 3): C_t2's end stripe, at ff
  (2.551 mV at tt, 2.541 mV at ss); mux sources up to 2.069 mV (ff). Of the
  2.047 -> 2.551 mV at tt, the licon high variant is all.
- `em_worst_pct` 49.105 % (met, at most 50): each mux output line's worst
  segment (three slots' drains on one side of its load's contact), at ff, a
  held level: 1.100 mA on average (49.1 % of the DC limit), rms 1.270 mA
  (26.0 % of the rms limit), 1.467 mA while a slot is on. All eight output
  lines read this (the five worst printed: mo_p, lo_p, pm_n, pl_n, lo_n);
  then the unit spines' metal 4, 3.987 mA, 48.9 %; the switch halves'
  source drops 47.5 %; the cs lines' via3 landings 46.2 %; the switch
  halves' via2 and via3 arrays 46.1 %.
- The muxes' other paths: the tails' join via2 38.2 %, the outn risers' via2
  (2 cuts) 38.2 % on average (152.8 % while their slot is on), the loads'
  via1 33.7 %, the outp risers and pair links 32.7 % (rms 30.1 %), a slot
  device's drain stripe via1 (4 cuts) 31.6 % on average (the hand figure's
  126 % was the current while the slot is on, against the average limit),
  the common-source line 23.8 %.
- No via array and no wire over 50 %: nothing was widened, and the drawing
  and its extraction are those before. Bench lane at tt_1v80_25C (`make
  lane-dcc CORNER=tt_1v80_25C DCC=16 POST=12`, the extraction), run on the
  extraction before this work and again after it: every figure the same
  (0 errors in 256 bits, eye 68.30 mV / 0.380 UI, setup / hold margins
  81.8 / 141.3 ps, mux setup 249.9 ps, post hold 144.6 ps, slot skew
  1.49 ps, slot widths 249.24 / 250.19 / 250.73 / 249.84 ps, MSB / LSB skew
  +0.61 ps, 4.647 pJ/bit); only the CPU time differs (533 and 529 s).
- vdd (not gated): the mux loads' heads 4.20 mV, the terminations' vdd ends
  29.9 mV below the vdd pins (ff; mostly their poly contacts at 252 ohm).
- The Magic cross-check: the spine, Magic's extresist 5.2746 ohm, the solver
  5.3067 ohm (0.61 % apart); the rail, 1.3594 and 1.3147 ohm (3.29 %
  apart). Magic's rail figure is two resistors: 0.4455 ohm of via4 (0.891 /
  2 cuts, the solver's count too) and 0.9139 ohm from the rail's end to the
  stack's centre node (metal 2 over 6.5 um of 2 um, 0.471 ohm, and 36 via2
  and 36 via3 cuts of 8 ohm, 0.444 ohm): extresist lumps the array at its
  centre, where the solver spreads the current over its 3.6 um along the
  rail, which reads lower.
- `signoff run signoff/txout.toml -j 1` on this tree's drawing: SIGNOFF PASS
  (DRC, LVS, pex, row rlm 0.9751 as signoff reports it, both faults caught,
  area 49766 um2, as before). A first run of it failed its faults check
  ("there is no file build/layout/txout.mag"): `make layout` had been run
  beside it, and it removes the drawing before it redraws it; the run
  repeated with nothing beside it passed.
