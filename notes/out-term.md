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
- Consequence: sized from that equation; 8 parallel segments of 4 x 32.8 um
  (8.3 squares each, 2 mA each at 16 mA) give 50.0 ohm at tt, 61.3 ohm at ss and
  42.5 ohm at ff (term_tb). Long segments keep a drawn head (a few ohm of contact)
  a small part of each segment; an extracted layout will show the heads.
