# txout: the main MSB mux switched 14 to 18 ps after the main LSB mux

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
| `signoff sim signoff/lane.toml lane --corner tt_1v80_25C --out build/simlane` (DCC 13, post 12), the dummy gate load applied (below) | extracted (C only) | +0.49 ps | 71.5 mV / 0.42 UI |

Every run above is on the package with the lane's decap; 0 errors in 256 bits
in each. The extraction adds the wire to the two MSB cells, hence the larger
skew there.

## The second mux (tried on a schematic copy, not applied)
Give each MSB cell its own mux: a second main MSB mux (`xmux_m1`, the same
cmlmux4 on the same streams m0..m3 and pulses) drives `xcell_m1`, so each main
mux drives one cell's gates, as the LSB mux does. On a copy of spice/txout.sp
(run folder build/balance/split, not committed) the skew fell from +14.47 to
+2.31 ps, the smallest eye rose by 1.5 mV, the width stayed at 0.44 UI; it
costs one more mux: energy 4.448 -> 4.750 pJ/bit (+0.30), and each retimer's
MSB output and each pulse drive one mux input more (main-mux setup 306.2 ->
298.7 ps, slot_skew 1.26 -> 1.42 ps).
Not applied: the dummy load below does the same at no power.

## Fix (applied): a dummy gate load on the main LSB mux

`spice/txout.sp` now holds `xdum_n` (gate `lo_p`) and `xdum_p` (gate `lo_n`):
LVT devices of the switch's kind, 11 fingers of 3 um / 0.15 um each, with
drain, source and bulk on vss. Both muxes are now as slow as the MSB's was.
`layout/txout.tcl` draws them in the switch row under the main LSB mux,
12.25 um either side of its centre (outside its four C halves, 1.7 um clear of
its output risers). All their stripes are strapped on metal 2 onto the row's
lower tap strip, and each gate climbs to its gate line like a switch half's.
The rows did not move; the cell stays 241.0 x 206.5 um.

Why the capacitance matches: a dummy's Vgs stays at 1.2 to 1.8 V over the
whole CML swing, with Vds = 0, so it is in strong inversion and its gate
capacitance hardly changes (Cgg 2.86 fF a finger at tt, Vgs 1.5 V; 2.81 fF at
1.2 V, kit model). A switch half pair has less per finger: the on device is
saturated, with its source following its gate, and the off device has only its
overlaps. Size, as in the header of spice/txout.sp: ndum = n_gate + n_wire.
- n_gate = 10 is the equal-delay point of the gates alone. The new block bench
  `benches/blocks/muxbal_tb.sp` (schematic) runs eight cmlmux4 on the same
  drivers into two icells, one icell, one icell plus a dummy of 9, 10, 11 and
  `ndum` fingers, and the post cell's two pairs.
- n_wire = 3.9 fF / 2.86 fF = 1.4. The 3.9 fF is the extracted wire the MSB's
  second cell adds: mo_p / mo_n are 44.31 / 46.76 fF, lo_p / lo_n 40.38 /
  42.81 fF with a 10-finger dummy drawn, and 35.10 / 37.02 fF with no dummy.
- ndum = 11. The extraction with it gives lo_p / lo_n 40.74 / 43.18 fF and
  padp / padn 108.32 / 107.25 fF (107.63 / 107.09 fF before: the dummies'
  gate risers cross the padp line).

`benches/blocks/muxbal_tb.sp` at tt / ss / ff (`python3
benches/run_block.py benches/blocks/muxbal_tb.sp CORNER`, schematic); the
figure is the main (two-cell) mux's crossings minus the other's, mean of 12:

| LSB-side load | tt | ss | ff |
|---|---|---|---|
| one icell (no dummy) | +17.19 ps | +19.86 ps | +14.01 ps |
| one icell + 9-finger dummy | +1.79 | +3.22 | +0.83 |
| one icell + 10 | +0.20 | +1.54 | -0.56 |
| one icell + 11 (applied) | -1.37 | -0.11 | -1.94 |
| post MSB pair minus post LSB pair (code 11) | +5.93 | +7.16 | +4.76 |

The drivers in this bench carry all eight muxes, so its absolute delays are
slower than the lane's (the lane's schematic skew is +14.47 ps at tt, against
+17.19 ps here). Only its differences are used.

The post muxes have the same 2 : 1 load, at a third of the main pair's size
(post MSB 8 x 3 um a side, post LSB 4 x 3 um) and about a third of its skew
(+5.93 ps at tt above). The lane's skew line does not cover them, and they are
not balanced here.

DC paths: the dummies add none. Their only terminal off vss is the gate
(oxide), and drain = source = bulk = vss. They need no via sizing. The energy
budget (`model/energy.py`) counts them as a passive kind (`gate_dummy`, like
the decap) that stands in no slice. Its netlist reader had taken every X line
of txout for a subcircuit and failed on the kit devices
(tests/test_energy_budget.py, test_counts_from_the_lane); it now gives a kit
device the ports d g s b.

The skew is measured and printed by every lane bench; no row of the
specification judges it.


## Bench lane with the dummy (tt only)

`signoff sim signoff/lane.toml lane --corner tt_1v80_25C --out build/simlane`
(output stage extracted, C only; the other blocks schematic; on the package
with the decap), against the same run before the dummy:

| figure | before | with the dummy |
|---|---|---|
| codes found (DCC / post) | 13 / 11 | 13 / 12 |
| bits / errors | 256 / 0 | 256 / 0 |
| smallest eye | 70.9 mV / 0.40 UI | 71.5 mV / 0.42 UI |
| slot skew | 1.56 ps | 1.55 ps |
| energy | 4.602 pJ/bit | 4.632 pJ/bit |
| supply ripple (peak to peak) | 18.88 mV | 18.84 mV |
| MSB minus LSB at the DAC cells' gates | +16.28 ps | +0.49 ps (65 / 65 crossings) |

Every lane row that the run judges is met. Training found post code 12 here
instead of 11. The energy rises by 0.030 pJ/bit, and that step was not split
between the post code and the dummies. The dummies draw no DC current, and a
cmlmux4's current is set by its tail, not by its load. Only tt was run; ss and
ff were not run with the dummy.

`signoff run signoff/txout.toml -j 1` on this drawing: SIGNOFF PASS. DRC is
clean, LVS matches 254 devices (252 before, plus the two dummies) and 42
ports, both faults are caught, and the area is 49766 um2 (unchanged). rlm reads
0.9783 / 0.9751 / 0.9807 at tt / ss / ff, extracted (0.9784 / 0.9749 / 0.9810
before).
