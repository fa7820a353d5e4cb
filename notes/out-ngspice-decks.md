# ngspice 45: three things that broke the block decks

- A subcircuit parameter named `ln` or `min` is read as the function of that
  name: "Expression err: ln ... Undefined parameter [l]" and a fatal error. The
  blocks use other names (`lin`, `nin`).
- A `.meas` result cannot be used in the `val=` of another `.meas` (the deck
  stops with "Undefined parameter"). Benches that need 20-80 % levels of a measured
  swing run their measures in `.control` (`meas`, `let`, `echo "name = $&vec"`).
- In `.control`, an `echo` whose text contains `gnd` loses its spaces
  (`echo "i_gnd_x = $&v"` prints `i_gnd_x=...`), which the figure reader still
  takes but is easy to misread; names avoid it.
