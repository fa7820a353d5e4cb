# txout: the main MSB mux switches 14 to 18 ps after the main LSB mux

## What is wrong
The main MSB mux (`xmux_m`) drives the gates of two DAC cells (`xcell_m0`,
`xcell_m1`, 8 mA), the main LSB mux (`xmux_l`) the gates of one (`xcell_l`,
4 mA). The muxes are the same cell with the same load resistors, so the MSB
output's RC is about twice the LSB's and its crossings come later. At the pad a
symbol change that moves both bits is then a staircase: the LSB's 4 mA step
first, the MSB's 8 mA step 14 to 18 ps later.

## Measured (bench lane's `# MSB / LSB skew` line: zero crossings of
`mo_p - mo_n` against `lo_p - lo_n` at the DAC cells' gates, on the UI grid over
the compared window; positive: the MSB later; 65 / 65 crossings)

| run | txout | MSB minus LSB | eye height / width |
|---|---|---|---|
| `signoff sim signoff/lane.toml lane --corner tt_1v80_25C` (codes found: DCC 13, post 11) | extracted (C only) | +16.28 ps | 70.9 mV / 0.40 UI |
| `signoff sim signoff/lane.toml lane --corner ss_1v71_85C` (DCC 17, post 12) | extracted (C only) | +18.38 ps | 72.4 mV / 0.38 UI |
| `signoff sim signoff/lane.toml lane --corner ff_1v89_0C` (DCC 15, post 11) | extracted (C only) | +14.05 ps | 69.3 mV / 0.44 UI |
| `benches/lane.py lane --corner tt_1v80_25C --dcc 13 --post 11` | schematic | +14.47 ps | 76.2 mV / 0.44 UI |
| the same, the MSB mux split in two (below) | schematic, split copy | +2.31 ps | 77.7 mV / 0.44 UI |

Every run above is on the package with the lane's decap; 0 errors in 256 bits
in each. The extraction adds the wire to the two MSB cells, hence the larger
skew there.

## Fix (tried on a schematic copy, not applied)
Give each MSB cell its own mux: a second main MSB mux (`xmux_m1`, the same
cmlmux4 on the same streams m0..m3 and pulses) drives `xcell_m1`, so each main
mux drives one cell's gates, as the LSB mux does. On a copy of spice/txout.sp
(run folder build/balance/split, not committed) the skew fell from +14.47 to
+2.31 ps, the smallest eye rose by 1.5 mV, the width stayed at 0.44 UI; it
costs one more mux: energy 4.448 -> 4.750 pJ/bit (+0.30), and each retimer's
MSB output and each pulse drive one mux input more (main-mux setup 306.2 ->
298.7 ps, slot_skew 1.26 -> 1.42 ps).
Another way, at no power: a dummy load of one DAC cell's gates on `lo_p/lo_n`
(both muxes then as slow as the MSB's is now), not tried.

Both change the drawn output stage: the layout script and spice/txout.sp
together (LVS holds the two equal), which this change does not touch. The skew
is measured and printed by every lane bench; no row of the specification judges
it.
