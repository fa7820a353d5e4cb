# term: the installed res_generic_po model has no head term

- What was expected: a short res_generic_po is mostly its contact heads, so the
  50 ohm would have to be sized from the model rather than from the sheet
  resistance.
- What the model does: in the installed kit
  (`combined/continuous/models_resistors.spice`) res_generic_po is a single
  resistor r = rsh * l / (w - 0.056) + r, with rsh = sw_rp1 = 48.2 ohm/sq at nominal
  (55.6 high, 42.1 low) and the extra r = 0 by default: no head is simulated
  (res_high_po and res_xhigh_po do have heads). A 1 x 1 um resistor reads
  51.0 ohm = 48.2 / 0.944 in a DC probe.
- Consequence then: sized from that equation; 8 parallel segments of 4 x 32.8 um
  (8.3 squares each, 2 mA each at 16 mA) gave 50.0 ohm at tt, 61.3 ohm at ss and
  42.5 ohm at ff (term_tb), heads left out.

# term: the drawn heads were 9.3 ohm of a 59.3 ohm termination

- Failure: the drawn terminations were not 50 ohm. Neither the schematic (body
  only, above) nor the extraction (capacitance only: the extracted instance is
  `sky130_fd_pr__res_generic_po w=4 l=32.8`, the body) held the heads, so every
  bench simulated 50.0 / 61.3 / 42.5 ohm. Bench pi's network showed the licons
  (termn's vdd end 18.25 mV below the pins at 8.02 mA, 13.9 mV of it in the
  licons: about 1.7 ohm an end), but it starts at the licon row.
- Cause: the generator draws each head beyond the body marker: 1.9 um of plain
  poly of the body's width (48.2 ohm/sq, 23.2 ohm a segment end at tt) up to
  one row of 11 licons (13.2 ohm), then li under a 6 x 11 mcon array (0.94 ohm).
  The poly is the larger part, and no licon count shows it. With the heads,
  the drawing of 32.8 um read 59.34 / 74.27 / 48.86 ohm a pad at tt / ss / ff
  (term_tb's deck with the heads and l = 32.8, one-off runs), not the
  53.3 / 66.8 / 43.8 that the licons alone give.
- Fix: the heads go into the kit model's own series term r, as expressions of
  the kit's corner parameters (sw_rp1, sw_rcp1, sw_rl1, sw_rcl1, sw_polycd),
  so that the corner's parameter file sets them as it sets the body
  (spice/term.sp's header gives the equations). The schematic writes them
  from the generator's drawing at w = 4; the benches fold them into each
  extracted res_generic_po instance from what benches/termheads.py measures on
  build/layout/txout.gds (the cuts, the poly from the body to them, the li),
  in benches/config.py's netlist paths, next to the finger merge. LVS still
  matches (it does not compare resistor bodies; r and the new l pass). The
  body is now 26.68 um: 50.0044 ohm at tt, 62.8330 at ss, 40.9335 at ff (bench
  termr of signoff/txout.toml on the extraction with the drawn heads; term_tb
  on the schematic the same), rows term_padp and term_padn hold it to
  49 .. 51 ohm at tt.
- The lane after it: the whole transistor lane at tt (`make lane-dcc
  CORNER=tt_1v80_25C DCC=16 POST=12`, extracted) read the smallest eye
  68.353 mV (eyes 69.7 / 75.6 / 68.4 mV, widths 0.48 / 0.52 / 0.38 UI, 0 errors
  in 256 bits) against 68.304 mV (68.9 / 76.3 / 68.3, the same widths) for the
  tree before, run the same way in the same sitting: at tt the simulated value
  moved only from 50.0 to 50.0044 ohm, and the shorter body loads the pads
  less. Bench levels (`signoff sim signoff/lane.toml levels --corner C`,
  extracted) read rlm 0.98058 / 0.97689 / 0.98344 at tt / ss / ff and bench
  taps at tt deemph_range_db 6.0296 with 15 monotonic steps.
- Left as it is: the heads are 19 % of a segment at tt and spread more over
  the corners than the body (a head is 26.1 ohm at ff, 49.1 at ss), so the
  corner spread grew from 42.5 .. 61.3 to 40.9 .. 62.8 ohm. The licon figure
  is the models' (145 / 229 / 61 ohm a cut); Magic's tech file gives 152 /
  252 / 52 for pc, and bench pi uses Magic's. The metal 1 bars and the via
  arrays up to metal 5 are not in the head: bench pi solves them (about
  0.54 ohm at termn's vdd end, from its 18.25 mV less the licons' 13.9).
- Not taken: "rc" extraction, which would give the heads from the drawing:
  signoff's parasitics key is a cell's, not a device's, so it would bring the
  whole stage's wiring resistance into every bench of the output stage.
