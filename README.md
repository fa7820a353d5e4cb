# Adsteer PAM4 transmitter lane (SKY130)

Adsteer is one PAM4 transmitter lane for SKY130 1.8 V chips: a 64-bit word at
125 MHz in, 4 GBd (8 Gb/s) on a differential pair out, for chip-to-chip links
across one board. It is quarter-rate current-steering DAC transmission with 25 %
pulsed clocks: eight latch-less CMOS 4:1 serialisers on quadrature 250 MHz phases,
eight retimers on quadrature 1 GHz phases, four direct 4:1 CML multiplexers
switched by 25 % pulses, binary MSB/LSB current cells of 12 mA and a post-cursor
cell of up to 4 mA, terminated 50 ohm on chip. A duty-cycle corrector with a
5-bit trim acts on the 1 GHz phases, fed by an untrimmed transistor duty
detector. The logic (SystemVerilog) maps the word to Gray PAM4, serialises it 2:1
and trains the lane itself: the duty loop from the detector, then the post-tap
search against the error count that the far end reports through the registers;
after training the duty loop goes on in mission mode, one code a step, so the
duty follows the temperature.
Every block of the data path is a hand-written SPICE subcircuit of kit devices,
simulated in ngspice; the output stage (muxes, current cells, terminations) is
drawn in Magic from the kit's device generators by one script
(`layout/txout.tcl`, 241 x 204 um), DRC and LVS clean, and the lane is simulated
on its extraction. The logic runs against real-number SystemVerilog models of
the blocks and the channel. The technique follows "Design of a DAC-based
Cryo-CMOS 51.2 Gb/s PAM4 Wireline Transmitter" (N. Fakkel, MSc thesis, Delft
University of Technology, 2021), chapters 5 to 7.

```
 word[63:0] @125 MHz -> RTL: Gray PAM4 map, 2:1 -> tx_data[31:0] @250 MHz (ld)
   -> 8 x ser4 (latch-less 4:1, 250 MHz quadrature) -> 8 x retime (1 GHz phase q)
   -> 4 x cmlmux4 (25 % pulses p0..p3) -> icell x2 (MSB 8 mA), icell x1 (LSB 4 mA),
                                          postcell (MSB+LSB sub-cells, 0..4 mA)
   -> term (50 ohm res_generic_po to vdd) -> padp/padn -> channel -> far end
 ck1g_0..270 -> ckbuf -> dcc (trim[4:0], shared dccbias) -> pulsegen -> p0..p3 ; retimer clocks
                                    '-> dutydet -> dd_up -> logic (duty loop, then tracking)
 far end: error count at a slicer offset -> registers -> logic (post-tap search)
```

## Results

Figures of the last whole `signoff run` of `signoff/lane.toml` (kind models, the
whole lane) and `signoff/txout.toml` (kind analog, the drawn output stage alone),
made by `.ci/run` (`make test`) on a clean clone of tree 5240f62 (empty HOME,
nothing beside it), 2026-12-22; it exited 0. `signoff/txout.toml` ended `SIGNOFF
PASS`: DRC (the kit's KLayout deck and Magic's full rules), LVS, extraction, its
three rows (rlm, and the terminations' `term_padp` and `term_padn`, 50.004 ohm
at tt) and its two faults. `signoff/lane.toml` ended `SIGNOFF OPEN`: 46 of its
62 rows met (the locked file's 56 besides its two stretch rows, and the
project's six: `pulse_overlap` and the five at typical devices, 85 C), every row
met before still met, its six faults caught; of the 16
rows not met, 14 are not built yet (return loss, NRZ, the 4 dB channel's lane,
the post search's eye loss, bench dccstep's three rows, mission mode's wander,
the slots with a quadrature error), one is built and missed
(`slot_skew_mismatch`, the four slots under mismatch with one shared DCC code)
and one is missed on the block bench but not measured by the sign-off run
(`clock_node_peak`: the DCC's nodes reach 2.054 V at ff_1v89_0C on dcc_tb), each
listed in `signoff/pending` with its reason and shown below with its figure,
or as "not measured". The datasheet,
`docs/datasheet.md`, is generated from these runs (`make datasheet`).
Every bench that holds the output stage (lane, model, levels, taps) simulated
its extraction (capacitance only) from `$SIGNOFF_NETLIST`, as each run's log
says (`# txout netlist: extracted`); the other blocks (clock path, serialisers,
retimers, bias) are schematics, with the `cw_*` wire-load estimates of
`spice/lane.sp` between them. signoff's own verdict words read "met on the
schematic" for these rows, since every bench of this configuration also holds
blocks that are not drawn; the source column says what the benches ran. Model
figures come from the real-number model with the block simulations of the same
bench at the same corner; the logic rows from the RTL on the typical-corner
model; the six flow rows from bench flow (the logic through the stock OpenROAD
flow). Each row's figure is `BENCH.NAME` in `signoff/lane.limits.toml`. The
project's own rows (`signoff/lane.toml`: `pulse_overlap` and the five
`duty_hot_typical*` / `duty_lane_hot_typical_*` rows) are not in the table; their
figures are in the sections below (the clock phases, the margins).
The planted faults (`tests/faults/`), each caught in that run: in
`signoff/txout.toml`, the post muxes' input wires drawn unswapped in the layout
and the current cell's switch gates crossed in its schematic, both by LVS; in
`signoff/lane.toml`, the same layout slip by bench taps on its extraction
(`deemph_range` -5.9 to -7.6 dB, `deemph_steps` 0, at every corner); the logic's
duty step reversed, the post search taking any write of FE_STAT as its answer
without the request id, and POST_OVR's range check taking DCC_OVR's bits, each by
the cases of bench logic that guard it run alone (`benches/logic.py --cases`:
case 1, cases 1 and 10, cases 1 and 15, each with the assertions, case 13; 8, 32
and 5 failed checks, and the same cases pass on a clean copy); and the duty
detector's comparator inputs swapped, by bench duty at tt with 45 % injected run
alone (the duty loop on the model ends in fail cause 1 and the bench exits with
that line).

<!-- results table: generated by docs/results_table.py; do not edit -->
| row | limit | tt_1v80_25C | ss_1v71_85C | ff_1v89_0C | verdict (signoff) | source |
|---|---|---|---|---|---|---|
| `prbs_tt_errors` | at most 0 bits | 0 | - | - | met on the schematic | transistors, output stage extracted (C only), other blocks schematic |
| `prbs_tt_bits` | at least 254 bits | 256 | - | - | met on the schematic | transistors, output stage extracted (C only), other blocks schematic |
| `prbs_errors` | at most 0 bits | 0 | 0 | 0 | met on the schematic | transistors, output stage extracted (C only), other blocks schematic |
| `prbs_bits` | at least 254 bits | 256 | 256 | 256 | met on the schematic | transistors, output stage extracted (C only), other blocks schematic |
| `eye_height` | at least 30 mV | - | 72.99 | - | met on the schematic | transistors, output stage extracted (C only), other blocks schematic |
| `eye_width` | at least 0.3 UI | - | 0.4 | - | met on the schematic | transistors, output stage extracted (C only), other blocks schematic |
| `eye_height_stretch` (stretch) | at least 45 mV | - | 72.99 | - | met on the schematic (stretch) | transistors, output stage extracted (C only), other blocks schematic |
| `rlm` | at least 0.92 | 0.9806 | 0.9769 | 0.9834 | met on the schematic | transistors, output stage extracted (C only), other blocks schematic |
| `rlm_mismatch` | at least 0.92 | 0.9772 .. 0.9832 (5 values) | - | - | met on the schematic | transistors, output stage extracted (C only), other blocks schematic |
| `deemph_range` | at least 5 dB | 6.03 | 6.224 | 5.832 | met on the schematic | transistors, output stage extracted (C only), other blocks schematic |
| `deemph_steps` | at least 12 steps | 15 | 15 | 15 | met on the schematic | transistors, output stage extracted (C only), other blocks schematic |
| `duty` | at least 48 and at most 52 % | 49.76 .. 49.95 (2 values) | 49.85 .. 49.94 (2 values) | 49.86 .. 50.06 (2 values) | met on the schematic | transistors, the clock path (schematic; no drawn block in its deck) |
| `duty_mismatch` | at least 48 and at most 52 % | 49.15 .. 50.51 (10 values) | - | - | met on the schematic | transistors, the clock path (schematic; no drawn block in its deck) |
| `energy` | at most 24 pJ/bit | 4.817 | - | - | met on the schematic | transistors, output stage extracted (C only), other blocks schematic |
| `energy_stretch` (stretch) | at most 12 pJ/bit | 4.817 | - | - | met on the schematic (stretch) | transistors, output stage extracted (C only), other blocks schematic |
| `train_cycles` | at most 4000 cycles | 802 | 882 | 780 | met on the schematic | model, its block simulations (output stage extracted (C only), other blocks schematic) |
| `closed_channel` | at least 1 | 1 | 1 | 1 | met on the schematic | model, its block simulations (output stage extracted (C only), other blocks schematic) |
| `model_agreement` | at most 20 % | 14.11 | 13.03 | 11.63 | met on the schematic | model against transistors (output stage extracted (C only), other blocks schematic) |
| `logic_failures` | at most 0 | 0 | - | - | met | the RTL on the typical-corner model |
| `logic_cases` | at least 2 | 21 | - | - | met | the RTL on the typical-corner model |
| `reset_unknowns` | at most 0 bits | 0 | - | - | met | the RTL on the typical-corner model |
| `route_violations` | at most 0 | 0 | - | - | met | the logic through the stock OpenROAD flow (sky130hd), timed at its slow and fast Liberty corners |
| `setup_slack_slow` | at least 0 ns | 0.0433 | - | - | met | the logic through the stock OpenROAD flow (sky130hd), timed at its slow and fast Liberty corners |
| `hold_slack_slow` | at least 0 ns | 0.1924 | - | - | met | the logic through the stock OpenROAD flow (sky130hd), timed at its slow and fast Liberty corners |
| `setup_slack_fast` | at least 0 ns | 1.096 | - | - | met | the logic through the stock OpenROAD flow (sky130hd), timed at its slow and fast Liberty corners |
| `hold_slack_fast` | at least 0 ns | 0.0538 | - | - | met | the logic through the stock OpenROAD flow (sky130hd), timed at its slow and fast Liberty corners |
| `flow_derate` | at least 5 % | 5 | - | - | met | the logic through the stock OpenROAD flow (sky130hd), timed at its slow and fast Liberty corners |
| `duty_nominal` | at least 48 and at most 52 % | 49.97 | 49.84 | 49.66 | met on the schematic | transistors, the clock path (schematic; no drawn block in its deck) |
| `duty_lane_errors` | at most 0 bits | - | 0 .. 0 (2 values) | - | met on the schematic | transistors, output stage extracted (C only), other blocks schematic |
| `duty_lane_bits` | at least 254 bits | - | 256 .. 256 (2 values) | - | met on the schematic | transistors, output stage extracted (C only), other blocks schematic |
| `slot_skew` | at most 6 ps | 1.58 | 1.57 | 1.12 | met on the schematic | transistors, output stage extracted (C only), other blocks schematic |
| `train_12db` | at least 1 | 1 | 1 | 1 | met on the schematic | model, its block simulations (output stage extracted (C only), other blocks schematic) |
| `lane12_errors` | at most 0 bits | 0 | - | - | met on the schematic | transistors, output stage extracted (C only), other blocks schematic |
| `lane12_bits` | at least 254 bits | 256 | - | - | met on the schematic | transistors, output stage extracted (C only), other blocks schematic |
| `model_agreement_12db` | at most 20 % | 7.05 | - | - | met on the schematic | transistors, output stage extracted (C only), other blocks schematic |
| `flow_unannotated` | at most 0 | 0 | - | - | met | the logic through the stock OpenROAD flow (sky130hd), timed at its slow and fast Liberty corners |
| `return_loss` | at least 10 dB | - | - | - | not measured | - |
| `nrz_errors` | at most 0 bits | - | - | - | not measured | - |
| `nrz_bits` | at least 254 bits | - | - | - | not measured | - |
| `nrz_eye_height` | at least 150 mV | - | - | - | not measured | - |
| `nrz_model_eye` | at least 150 mV | - | - | - | not measured | - |
| `slot_skew_mismatch` | at most 6 ps | 2.307 .. 10.47 (10 values) | - | - | missed on the schematic | transistors, the clock path (schematic; no drawn block in its deck) |
| `overlap_mismatch` | at least 10 ps | 23.5 .. 29.59 (10 values) | - | - | met on the schematic | transistors, the clock path (schematic; no drawn block in its deck) |
| `duty_retemp` | at least 48 and at most 52 % | 50.56 | - | - | met on the schematic | transistors, output stage extracted (C only), other blocks schematic |
| `duty_hot_fast` | at least 48 and at most 52 % | - | - | 49.48 .. 49.68 (2 values) | met on the schematic | transistors, the clock path (schematic; no drawn block in its deck) |
| `ground_drop` | at most 3 mV | 2.579 | - | - | met | transistors, configured |
| `em_density` | at most 50 % | 49.1 | - | - | met | transistors, configured |
| `lane4_errors` | at most 0 bits | - | - | - | not measured | - |
| `lane4_bits` | at least 254 bits | - | - | - | not measured | - |
| `model_agreement_4db` | at most 10 % | - | - | - | not measured | - |
| `train_eye_loss` | at most 3 % | - | - | - | not measured | - |
| `pdn_impedance` | at most 5 ohm | 3.266 | 3.358 | 3.34 | met on the schematic | transistors, schematic with wire loads |
| `dcc_step` | at most 0.6 % | - | - | - | not measured | - |
| `dcc_monotonic` | at most 0 codes | - | - | - | not measured | - |
| `dcc_range` | at least 12 % | - | - | - | not measured | - |
| `clock_node_peak` | at most 1.95 V | - | - | - | not measured by this run; missed, on the block bench: the DCC's nodes a and b reach 2.054 V at ff_1v89_0C (benches/blocks/dcc_tb.sp, schematic) and the ckbuf's output, the DCC's input, 1.99 V, over the 1.95 V of the row; bench duty's check prints no node_peak_v yet (the highest node of the clock path), so the sign-off run measures none (row dcc_node_rating below) | - |
| `duty_wander` | at most 2 codes | - | - | - | not measured | - |
| `slot_skew_quadrature` | at most 6 ps | - | - | - | not measured | - |
<!-- end of the results table -->

### The output stage drawn

`layout/txout.tcl` draws the output stage (four `cmlmux4`, three `icell`
units, `postcell`, `term`) with the kit's device generators: 241.0 x 206.5 um
(0.050 mm2; 49766 um2), DRC clean in the kit's KLayout
deck and Magic's full rules, LVS clean against `spice/txout.sp` and its children
(294 devices and 180 nets after merging, netgen), `SIGNOFF PASS` in
`signoff/txout.toml`. Its header gives the floor plan and the reasons: the 45
icell legs and 15 post slices interleaved over a 4 x 15 array (each column one
leg of every unit; each unit's mean row within 1/30 of the centre row, MSB on
it exactly), dummies at every row end, each switch pair under its mux with its
halves on one centroid, the two pad lines mirror images in metal 5 (6 um:
16 mA at about a quarter of the kit's DC limit of the technology LEF), every via
array and wire on a DC path at most half that limit at the full-scale level
(bench pi's solve of the drawn network, the muxes' own lines included, reads
at most 49.1 % at ff), taps under every device row and a tap ring round the
switch row, the bias lines kept away from the pulse lines, each retimer's
stream pair between vss lines, vss shield lines between the four pulse lines
(adjacent lines couple 0.48 fF in the extraction, 16.2 fF before), and a supply
mesh: metal 5 vss straps over the array rows and the mux row between two vss
spines tied at both ends (three vss pin pieces, each to be tied along its
length by the level above), a metal 5 vdd strap over the mux row, stacked to
every rail (worst tail source 2.579 mV above the vss pins at ff from every
layer, licons up, bench pi; its largest current density 49.1 % of the LEF's
DC limit, the mux output lines under a held level; the block figures below).
The terminations are sized with their drawn heads: 26.68 um of body, 50.004 ohm
a pad at tt (bench termr). What failed on
the way is in `notes/layout-txout.md` and `notes/layout-ground-drop.md`, the
current-density pass in the note "Output stage layout: via arrays and wires
over half the LEF's current limit", and bench pi's in the notes "Output stage
layout: the common-source and switch paths' vias over the DC limit
(em_density)" and "Output stage layout: bench pi's first grid did not solve
(slivers)", the muxes' paths in "Output stage layout: bench pi's network left
out the muxes' own paths", and the terminations' heads in `notes/out-term.md`.

![output stage layout](docs/layout_txout.png)

The extraction (capacitance only; the pex of `signoff run signoff/txout.toml`
on this drawing, capacitance to every net summed) loads each pulse line with
58.8 to 59.6 fF (39 fF of it to the vss shields and mesh; the pulse generator
was resized for it, `notes/pulsegen-line-load.md`), the mux outputs with
44.3 / 46.8 fF (mo_p / mo_n), the retimers' streams with 27.7 to 29.5 fF and
the pads with 107.6 / 107.1 fF inside the stage (`notes/layout-txout.md`;
before the switch halves' comb and the wider mux cs lines of the
note "Output stage layout: via arrays and wires over half the LEF's current limit": 43.4 / 46.1, 27.6 to 29.5 and 103.3 / 105.9 fF).
The lane's figures below are those of the whole run of the tree before the
current-density pass (pads at 103.3 / 105.9 fF); bench lane at tt on this
drawing's extraction is in the note "Output stage layout: via arrays and wires
over half the LEF's current limit" (section "Figures after the fix"). The
schematic-against-extraction comparison of the earlier tree is in the git
history and was not rerun for this tree.

### The logic's flow

Bench flow (`benches/flow.py`, `flow/`, `make flow`): the stock OpenROAD flow on
sky130hd (`$FLOW_HOME`), repair at the slow and fast Liberty corners, one CPU;
then each Liberty corner judged alone on the routed database: route DRC and
unrouted nets, OpenRCX with the kit's max / min rules, the extraction written as
SPEF and read back before timing, `flow/adsteer_tx.sdc` (8 ns word clock, 4 ns
load clock, 0.2 ns of uncertainty, every port budgeted, `tx_data` against the
falling edge of `clk_load`, the edge of `ld` that loads the serialisers),
propagated clocks, 5 % derate early and late on cells and nets. The bench fails
on a no-path or unconstrained slack. Same CI run as above:

| figure (bench flow) | value |
|---|---|
| route DRC violations and unrouted nets | 0 (of 2737 signal nets) |
| setup / hold slack, slow (ss_100C_1v60, max RC) | +0.043 / +0.192 ns |
| setup / hold slack, fast (ff_n40C_1v95, min RC) | +1.096 / +0.054 ns |
| `tx_data` against `clk_load`'s falling edge: setup / hold, slow / fast | +0.234 / +2.446 ns, +1.096 / +1.780 ns |
| word-to-load crossing (captured at the middle edge): setup / hold, slow / fast | +0.043 / +1.110 ns, +1.243 / +0.335 ns |
| unannotated drivers of nets with a load (both corners) | 0 (59 more at each corner drive no load: clock-tree dummy loads, tie cells, unused adder sums) |
| derate applied, read back | 5.00 % (528 clock pins) |
| cells / core area | 2639 / 63426 um2 |
| logic power, typical Liberty, nominal RC | 9.65 mW |

The tightest path at the slow corner is the word-to-load crossing (+0.043 ns;
+0.110 ns before the duty tracking's logic was added: 2639 cells against 2518,
the path itself unchanged, a placement move that was not looked into further;
`notes/flow.md`).
The slacks the earlier tree published (+1.089 ns setup at slow) were timed with
no wires: its judge extracted the parasitics but never read them back (2132
drivers unannotated). Replayed on that tree's layout with the SPEF read back: setup
+0.540 ns at slow; with its `tx_data` budgets moved to the falling edge, where the
serialisers take the bus: -0.349 ns (a flop's 0.869 ns clock-to-Q plus a 0.485 ns
delay buffer the flow had inserted). The present
2:1 launches and captures as the lane loads it; the SDC's `tx_data` budgets come
from the serialiser's input window at its pins (`benches/blocks/ser4in_tb.sp`)
plus an estimated route and `ld` spread (`notes/flow-spef-serialiser-edge.md`).
The flow's runs and their figures: `notes/flow.md` (run 10, `make flow` on this
tree's logic, gave the figures above to the digit).

### Bench lane at every corner

The whole transistor lane (the output stage extracted, every other block of
`spice/` a schematic with the wire-load estimates of `spice/lane.sp`) carries
PRBS7 through the pads, the channel (`benches/channel/`, 8.0 dB at 2 GHz for the
line, 200 fF pads at each end) and the far end, at the codes the logic found by
training on the model at that corner. Same run as above.

| figure (bench lane) | tt_1v80_25C | ss_1v71_85C | ff_1v89_0C |
|---|---|---|---|
| codes the logic found on the model: DCC / post tap | 16 / 12 | 18 / 14 | 15 / 11 |
| margin at the chosen post code (far end, model) | 40 mV | 40 mV | 36 mV |
| training, word clocks from reset release | 802 | 882 | 780 |
| PRBS7 bits compared / bit errors | 256 / 0 | 256 / 0 | 256 / 0 |
| smallest eye height / width, far end | 70.9 mV / 0.42 UI | 73.0 mV / 0.40 UI | 66.5 mV / 0.42 UI |
| model on the same bits and codes: eye height, error (the model reads high) | 80.9 mV, 14.1 % | 82.5 mV, 13.0 % | 74.2 mV, 11.6 % |
| model's worst-case eye by peak distortion of its own single-symbol run at the same codes | 46.4 mV | 48.3 mV | 39.0 mV |
| energy: lane supply and reference current / 8 Gb/s | 4.82 pJ/bit | 4.21 pJ/bit | 5.53 pJ/bit |
| power the far-end termination supply delivers into the pads / 8 Gb/s (estimate) | 1.49 pJ/bit | 1.58 pJ/bit | 1.42 pJ/bit |
| both together | 6.30 pJ/bit | 5.79 pJ/bit | 6.95 pJ/bit |
| retimers: worst setup / hold (serialiser output against the corrected phase) | 82.7 / 140.3 ps | 64.1 / 132.7 ps | 80.3 / 148.8 ps |
| muxes: worst main-mux setup / post-mux hold (stream against its pulse) | 250.4 / 162.3 ps | 263.6 / 142.8 ps | 243.4 / 178.5 ps |
| symbol slots set by the pulses, p0 / p1 / p2 / p3 (ps) | 249.46 / 250.88 / 250.36 / 249.30 | 250.36 / 250.59 / 250.02 / 249.02 | 249.57 / 250.58 / 250.39 / 249.46 |
| slot skew, largest minus smallest (row `slot_skew`, at most 6 ps) | 1.58 ps | 1.57 ps | 1.12 ps |
| supply ripple on the lane's vdd pin over the compared window, package 1 nH / 0.1 ohm, the lane's damped decap: peak to peak / rms | 12.87 / 2.59 mV | 13.37 / 2.69 mV | 12.79 / 2.51 mV |
| the same on a square wave at the supply network's peak (+3 / -3, 11 symbols a level, 57.03 .. 62.53 ns, after the PRBS run) | 13.09 / 3.01 mV | 12.72 / 2.89 mV | 12.49 / 2.83 mV |
| the same through the start-up step (the bench's clocks start at 0.5 ns, the lane's current steps up; 0 .. 8 ns): peak to peak | 33.54 mV | 29.48 mV | 38.14 mV |
| largest change of the package's 1-ns mean current, compared window | 0.75 mA | 0.82 mA | 0.73 mA |
| the decap's oxide voltage, peak over the run (bank 1 on vdd, at the start-up step) | 1.8065 V | 1.7174 V | 1.9001 V |
| main MSB mux minus main LSB mux, crossings at the DAC cells' gates | +0.83 ps | +1.43 ps | +0.29 ps |
| ngspice CPU of the lane deck (the `# cpu` line of each run's figures) | 392 s, 1.53 s a compared bit | 413 s, 1.61 s a bit | 413 s, 1.61 s a bit |

The model's error against the transistors is inside its row (at most 20 %):
14.11 / 13.03 / 11.63 % at tt / ss / ff, and 7.05 % on the 12 dB ladder
(`model_agreement_12db`), against 14.68 / 13.46 / 11.24 % and 6.77 % in the
clean-clone CI run of tree ded4338, whose lane had the earlier DCC. The model
reads above the transistors in every one of these runs (its eye 80.9 mV against
70.9 mV at tt): the error is signed,
and the row takes its absolute value. Both runs are on the channels the
model's terms were chosen on (the nominal line and the 12 dB ladder); the check
on a channel it was not fitted on (the 4 dB member, bench lane4) is not built
yet (`signoff/pending`). Why the model gained more than the lane from the LSB
mux's dummy gate load, the step of the tree before that, is not found yet
(`notes/model-agreement-msb-lsb-dummy.md`).

The model is the one fitted as the stage is used (`notes/model-transient-fits.md`:
each mux's own edge fit, the designed pulse overlap, the cells' and the post cell's
currents as they switch, the channel's response to DC); its post codes on the
nominal channel are 12 / 14 / 11 at tt / ss / ff (the earlier model's 13 / 14 /
12). Its worst-case eye row is the peak-distortion eye of the model's
own single-symbol run (`model.sv_pulse()`), no longer a Python rebuild of the
pulse.

`energy_pj_per_bit` (the row) is what `figures.md` defines: the mean power
drawn from the lane's own supply and the reference current (every IP block:
clock buffers, DCC and its bias, detector and its dummy, pulse generator,
serialisers, retimers, bias, the output stage; not the bench's sources, the far
end or the logic) over the compared window. The far end's share beside it is
`v(pad) x (vtt - v(far end)) / 50 ohm` on each leg, averaged: in this DC-coupled
current-mode driver about half of the 15 mA DAC current flows from the far
end's termination supply. The logic's power is in neither figure: bench flow
gives it, 9.65 mW (the flow's power report of the routed netlist at the typical
Liberty, with the activity `flow/judge.tcl` sets: the word random at 0.0625
transitions/ns a bit, the register bus quiet), 1.21 pJ/bit. The energy budget
block by block (`model/energy.py --corner tt_1v80_25C --dcc 16 --post 12
--lane-pj 4.817 --flow-power` with the CI run's `logic_power.txt`, the codes of
bench lane at tt in that run; short ngspice runs of each block with its lane
activity and load, on the schematic without wire loads inside the output stage;
run in the CI clone after the CI run) gives 4.82 pJ/bit against the lane's 4.817
(+0.1 %): the output stage's muxes 1.25 pJ/bit and the DAC current from vdd
1.72, the four DCCs 0.49 (their two ramps: 543 uA a DCC at its code), the four
1 GHz clock buffers 0.34, the pulse generator 0.31, bias 0.22, retimers 0.15,
serialisers 0.10, the rest under 0.14; with the logic 6.03 pJ/bit, and 7.51
pJ/bit with the far end's share too.

The lane is signed off on a package, not an ideal supply: every deck that
holds the whole lane (benches lane, lane12, dutylane) feeds its `vdd` pin from
1.8 V through 1 nH and 0.1 ohm (`benches/lane.py`, PACKAGE_L_H and
PACKAGE_R_OHM), and the lane carries its own damped decoupling,
`spice/decap.sp`: bank 1, 500 nfet gate-oxide fingers (60.5 pF) straight on
vdd for the lane's fast edges, and bank 2, 2000 of the same fingers (241.9 pF)
behind 2.33 ohm of the kit's generic poly (43 segments of 4 x 8.2 um), which
looks resistive at the package's resonance and damps it; 302 pF in all at tt
(`benches/decap_char.py`, schematic), no DC current. Its area is an estimate,
the block not being drawn: 36 350 um2 of gate at the kit's 8.32 fF/um2
(nfet_01v8, toxe 4.148 nm), about 0.055 mm2 with its diffusions and the
resistor. Its gate leakage is not modelled (the kit's nfet models set igcmod =
igbmod = 0), so no figure here includes it. The network is held to row
`pdn_impedance` by bench pdn (`benches/pdn.py`: an ac run of the package and
the decoupling at the corner's devices, biased at its vdd, 1 A into the lane's
vdd node, 10 MHz to 4 GHz): 3.266 / 3.358 / 3.340 ohm at 364 / 428 / 332 MHz at
tt / ss / ff (CI run, schematic; at most 5 ohm). Printed beside it and not
judged: 2.48 / 2.76 / 2.31 ohm with the package at 0.5 nH and 5.19 / 4.82 /
5.63 ohm at 2 nH (`notes/decap-package-resonance.md`; those two figures from
the `signoff sim` runs of the same netlist). The single 121 pF bank it replaces
was a resonator with the package: 34.8 ohm at 458 MHz (Q about 12), 15.0 ohm at
500 MHz, the load clock's second harmonic. Each lane run prints, besides the
ripple over the compared window (the table above), the spectrum of the
package's current there (at tt its largest lines 0.46 mA at 500 MHz, 0.33 mA
at 1 GHz, 0.15 mA at 343.7 MHz), its largest 1-ns step, the start-up step (the
supply settled at the operating point, then the bench's clocks start and the
lane's current steps by about 12 mA: the step the lane takes when its clocks
are enabled), and the decap's oxide peak; bench lane (mode lane only) runs on
5.5 ns after the PRBS run with a square wave whose symbols put the data path's
current at the network's peak. On the former bank the compared window's
ripple was 18.84 / 17.47 / 20.17 mV peak to peak. With that supply the slot skew is
1.58 / 1.57 / 1.12 ps (row `slot_skew`, at most 6 ps). vss is ideal in every bench. Each run also prints the skew between
the main MSB and LSB muxes' crossings at the DAC cells' gates (`# MSB / LSB
skew`): the MSB mux drives two DAC cells' gates and the LSB mux one, so the LSB
mux carries a dummy gate load (`spice/txout.sp`, two 11-finger LVT devices on
vss, drawn under it), which took that skew from +16.28 to +0.49 ps in bench
lane at tt (`signoff sim`, the trees before and with it;
`notes/txout-msb-lsb-skew.md`; the post muxes' pair, +5.9 ps on the schematic
block bench `benches/blocks/muxbal_tb.sp` at tt, is not balanced). Without any
decoupling, on the same package, bench lane's tt deck (a copy of `spice/lane.sp`
without it, run on the tree that added the first bank) swung vdd by 164.95 mV
peak to peak with a slot skew of 11.09 ps (`notes/supply-package-decap.md`).
`make ber` takes its supply noise from each corner's ripple line of the last
bench lane run.

The timing margins are measured in the same transient at vdd/2 crossings, the
worst of eight streams (`benches/lanemeas/timing.py`); the post-mux hold (stream
k-1 held after pulse k falls) is the tightest margin of the timing plan
(`docs/architecture.md`). The DCC moves only the falling edges, so the retimers'
margins do not follow the code the duty loop picks: bench dutylane (below) runs
the same lane at the codes found for 45 % and 55 % injected.

256 bits without an error at each corner show that the lane carries data there
in this run; they prove no error rate. ngspice's devices are silent in
transient: the eyes are noiseless, from 256 bits at one slicer phase.

### Margins over the operating range

Duty right at 50 %, the lane at the trim codes the loop really picks, the slot
widths, the output stage's ground and the mux at the cross corners.

**Duty at 50 %** (row `duty_nominal`; bench duty with 50 % injected, same CI run;
the detector's characterisation of each run: a least-squares fit of its settling,
judged against the filters' RC at the corner and its residual, the bench fails on
a bad fit, `notes/clk-dutydet-settling-fit.md`; the comparator behind an always-on
preamplifier, which cut its kick on the 44 kOhm filters from 71.8 to 5.1 mV at tt,
`notes/clk-dutydet-kickback.md`):

| bench duty, 50 % injected | tt_1v80_25C | ss_1v71_85C | ff_1v89_0C |
|---|---|---|---|
| code found on the model, worst corrected phase (transistors) | 16, 49.97 % | 18, 49.84 % | 15, 49.66 % |
| detector offset, time constant (its ratio to the filters' RC), fit residual / step | +0.05 %, 27.9 ns (1.26), 0.1 % | +0.21 %, 35.3 ns (1.23), 0.1 % | -0.08 %, 21.6 ns (1.30), 0.3 % |

The ss run that the old three-point fit got wrong (offset 2.61 %, 134 ns, code 19,
52.16 %) now reads +0.19 % and 36.2 ns. The duty loop takes nine readings a code
(majority), waits 28 word clocks from a code change to the decision (5.6 time
constants at the 40 ns it is designed for) and retries a failed check: with the
model's detector deciding wrong with probability 0.30 within 1 % of its
threshold, 195 of 200 trainings (bench logic case 8, fixed seed, on
model/params_tt.txt of this DCC; in the CI run) ended at the flip (193 at the
noiseless code 16, 2 at the other code of the flip), 5 at another code and none
in train_fail (`notes/logic-duty-loop-noisy-detector.md`).

**The lane at the codes the loop picks** (rows `duty_lane_errors`,
`duty_lane_bits`, and the project's `duty_lane_hot_typical_trained`,
`duty_lane_hot_typical_errors`, `duty_lane_hot_typical_bits` at typical devices,
85 C; bench dutylane: the whole transistor lane with 45 % or 55 % injected on
the bench's 1 GHz phases, at the DCC and post codes the logic found on the model
of that run; ss and typical 85 C in the CI run of tree 5240f62; tt 25 C and ff
0 C by `make dutylane CORNER=C DUTY=D` on an earlier tree, with the lane's
earlier DCC and before the damped decap and the terminations' heads, not rerun;
the same script outside signoff). The DCC moves only the falling edge, so the
retimers' margins stay where bench lane (50 %, codes 16 / 18 / 15) has them.
Beside them, in brackets, the limits of `serpath_tb` at the same corner, from its
own block run (`make serpath CORNER=C` on an earlier tree with the earlier DCC,
ss, tt and ff one after another; schematics of ser4 and retime, as in every lane
run; none at 85 C with typical devices):

| run | DCC / post code | bits / errors | smallest eye | retimers: setup / hold (serpath_tb still right at, `make serpath`) | muxes: main setup / post hold | slot skew |
|---|---|---|---|---|---|---|
| ss_1v71_85C, 45 % (CI run of tree 5240f62) | 28 / 14 | 256 / 0 | 72.7 mV, 0.40 UI | 64.1 / 132.5 ps (-12.4 / 84.0 ps) | 263.6 / 141.7 ps | 1.57 ps |
| ss_1v71_85C, 55 % (CI run of tree 5240f62) | 8 / 14 | 256 / 0 | 72.9 mV, 0.40 UI | 62.5 / 132.7 ps (-12.4 / 84.0 ps) | 263.6 / 142.8 ps | 1.61 ps |
| ss_1v71_85C, 50 %: bench lane (CI run of tree 5240f62) | 18 / 14 | 256 / 0 | 73.0 mV, 0.40 UI | 64.1 / 132.7 ps (-12.4 / 84.0 ps) | 263.6 / 142.8 ps | 1.57 ps |
| typical devices, 85 C, 1.80 V, 45 % (CI run of tree 5240f62) | 26 / 15 | 256 / 0 | 71.9 mV, 0.44 UI | 64.8 / 148.3 ps | 257.3 / 163.7 ps | 1.52 ps |
| typical devices, 85 C, 1.80 V, 55 % (CI run of tree 5240f62) | 4 / 15 | 256 / 0 | 72.0 mV, 0.46 UI | 63.6 / 148.1 ps | 257.5 / 169.5 ps | 1.55 ps |
| typical devices, 85 C, 1.89 V, 45 % (CI run of tree 5240f62) | 25 / 13 | 256 / 0 | 72.2 mV, 0.40 UI | 63.0 / 150.7 ps | 256.1 / 168.5 ps | 1.43 ps |
| typical devices, 85 C, 1.89 V, 55 % (CI run of tree 5240f62) | 3 / 13 | 256 / 0 | 73.2 mV, 0.42 UI | 63.0 / 150.9 ps | 256.1 / 175.4 ps | 1.46 ps |
| tt_1v80_25C, 45 % (`make dutylane`, earlier DCC) | 21 / 13 | 256 / 0 | 70.6 mV, 0.44 UI | 82.3 / 140.0 ps (-19.1 / 51.0 ps) | 251.2 / 166.9 ps | 0.48 ps |
| tt_1v80_25C, 55 % (`make dutylane`, earlier DCC) | 5 / 13 | 256 / 0 | 69.8 mV, 0.44 UI | 82.5 / 139.7 ps (-19.1 / 51.0 ps) | 251.0 / 160.6 ps | 0.18 ps |
| tt_1v80_25C, 50 %: bench lane (CI run of tree 5240f62) | 16 / 12 | 256 / 0 | 70.9 mV, 0.42 UI | 82.7 / 140.3 ps (-19.1 / 51.0 ps) | 250.4 / 162.3 ps | 1.58 ps |
| ff_1v89_0C, 45 % (`make dutylane`, earlier DCC) | 27 / 13 | 256 / 0 | 68.3 mV, 0.46 UI | 82.3 / 146.4 ps (-17.9 / 35.3 ps) | 244.2 / 178.2 ps | 0.36 ps |
| ff_1v89_0C, 55 % (`make dutylane`, earlier DCC) | 3 / 13 | 256 / 0 | 68.3 mV, 0.46 UI | 82.8 / 145.9 ps (-17.9 / 35.3 ps) | 244.3 / 178.8 ps | 0.27 ps |
| ff_1v89_0C, 50 %: bench lane (CI run of tree 5240f62) | 15 / 11 | 256 / 0 | 66.5 mV, 0.42 UI | 80.3 / 148.8 ps (-17.9 / 35.3 ps) | 243.4 / 178.5 ps | 1.12 ps |

At typical devices and 85 C the retimers' setup is 63.0 .. 64.8 ps, near the
ss corner's 64.1 ps rather than the tt corner's 82.7 ps at 25 C; no row judges
the retimer margins, and the lane carried every bit at these four points.

`serpath_tb`'s limits are the smallest setup of retimer 0 and hold of retimer 3
at the last shift of the 250 MHz side that still gave every bit right (a 4 ps
bisection); the lane's margins are the same quantities in the lane's own wave,
so each stands that far beyond the point where a retimer was seen to sample
wrong. The bracketed limits in the table came from the bench as it was, on
stand-in clocks (pulse sources through two inverters, about 30 ps edges). The
bench now runs on the lane's clocks: every bench clock through a ckbuf, the
1 GHz phases through a dcc at code 16 on dccbias and the bias block, the
corrected phases loaded by the pulse generator, the detector and its dummy, a
second retimer's clock gates and the lane's wire, the 250 MHz phases by the
clock gates of seven more ser4. `make serpath CORNER=C`, run on an earlier
tree's sources for ser4, retime and the clock path with the lane's earlier DCC
(whose rising edge this DCC's matches within 2 ps on dcc_tb; not rerun on this
DCC), gave:

| serpath_tb on the lane's clocks (DCC code 16) | tt_1v80_25C | ss_1v71_85C | ff_1v89_0C |
|---|---|---|---|
| setup / hold limit (before, on stand-in clocks) | -14.6 / 57.4 ps (-19.1 / 51.0) | -14.0 / 87.8 ps (-12.4 / 84.0) | -14.8 / 35.2 ps (-17.9 / 35.3) |
| the 250 MHz side free to move later / earlier | 108 / 72 ps | 92 / 32 ps | 112 / 96 ps |
| slacks against retime_tb's tt setup / hold | 73.1 / 72.6 ps | 60.3 / 60.3 ps | 76.7 / 76.6 ps |
| CPU of the run (two runs side by side on a loaded machine) | 2929 s | 2719 s | 3056 s |

**Slot widths** (row `slot_skew`, bench lane above): 1.58 / 1.57 / 1.12 ps of
skew at tt / ss / ff in the CI run of tree 5240f62, under the 6 ps limit. An earlier tree's bench lane at tt
read 8.1 ps, on the drawn stage before the vss shields between the pulse lines
(adjacent lines coupled 16.2 fF, now 0.48 fF); the shields came in the same
tree as the supply mesh and the wider mux data devices, and no run took them
apart, so the 8.1 ps is no measure of the shields alone
(`notes/pulsegen-slot-skew.md`). Adjacent pulses overlap by at least 17.9 ps with
the phases at 48 % and at most 60.1 ps at 52 % (pulsegen_tb, the block figures
below).

**Ground and cross corners:** the worst tail source sits 2.579 mV above the vss
pins at ff, every layer of the drawn geometry from its licons up at the LEF's
largest resistances and the tech file's high licon variant, the muxes' own lines
in the network (bench pi), and the mux clears the current cell's 99 % step by 110.1 mV
at its worst cross corner (`make sweep-cross`); both in the block figures below.

**Cost of a sign-off:** `.ci/run` on a clean clone of tree 5240f62 (`env -i`
with an empty HOME, `/usr/bin/time -v bash .ci/run`, this 8-core machine,
nothing else running) exited 0 in 29 min 2 s of wall time with 9764 s user and
168 s system CPU: 166 core-minutes, under the 200 the project aims at; largest
resident set 2.26 GB; txout `SIGNOFF PASS`, lane `SIGNOFF OPEN` with 46 of 62
rows and six faults; the unit tests took 229 s, lane's spec check 1257 s of wall
time and its faults 194 s. It ran four more whole-lane decks than the run of
tree ded4338 (bench dutylane at typical devices, 85 C) and four more bench duty
runs, and each lane deck took 392 .. 413 s of ngspice (509 .. 603 s in that run,
203 core-minutes on a machine of this kind in an earlier session): CPU seconds
move with the machine, so the two totals do not measure the change. In this
tree every bench runs the simulations its figures come from: no bench reads
another's block simulations, and the Verilator builds are make targets under
`build/verilator`, remade when a source is newer, with no compiler cache
(`notes/sim-no-shared-results.md`). On 2 cores this run would take at least 83
minutes of wall time with both cores busy throughout: under CI's 120 and under
the 90 aimed at.

Cut in earlier trees, each figure unchanged to the digit against the run
before: the three logic faults run the cases that guard them (about 25 s of
simulation each against the whole bench logic's 165 s), and the duty
detector's by bench duty at one corner (102 CPU s in a run of this tree, the
Verilator build already made) instead of bench model at three. A process's CPU
seconds grow when other simulations share the cores, so the figure holds for CI
alone on the machine. What was cut before, each change compared on one run at
tt against the run before (`notes/sim-lane-cost.md`): the lane deck on KLU with
an 8 ps step (every figure within 1 %); bench duty runs the clock path's block
simulations and the duty loop alone; the clock path's characterisation in one
ngspice process, four periods a code run and a detector run of two short
settlings from both sides fitted together (`notes/clk-dutydet-settling-fit.md`;
every code and corrected duty unchanged); `serpath_tb` out of bench dutylane
(`make serpath`); bench flow's pin access once, metal 1 derated at global route
and no final GDS merge (every flow figure unchanged); bench rlm of
`signoff/txout.toml` on the extraction with its fingers merged (rlm within
0.003 %). Tried and left out: ngspice's HSPICE mode and device bypass
(`notes/sim-hspice-mode.md`). The shared block simulations and the compile
cache of earlier trees are gone (above).

### The four clock phases: mismatch, temperature, the hot fast corner

Bench duty's check run (`benches/clockpath.py`, the transistor clock path at the
code the logic found) now loads each pulse generator output as the lane does: the
four muxes' tail-switch gates, the lane wire and the drawn pulse line's wire
capacitance, read from the extraction of txout that the run's netlist holds
(about 59 fF a line; `notes/clk-duty-check-pulse-load.md`), and gives the four
slot widths (`slot_skew_ps`, as bench lane measures it) and the four overlaps of
adjacent pulses (`pulse_overlap_ps`, the smallest), over 10 periods after
settling, beside the four corrected duties. Figures of the CI run above
(`docs/clock_tables.py` on its bench duty and dutytemp folders):

| injected, sample | code | duties k0 / k90 / k180 / k270 (%) | slot widths p0 / p1 / p2 / p3 (ps) | slot skew | overlaps p0-p1 / p1-p2 / p2-p3 / p3-p0 (ps) |
|---|---|---|---|---|---|
| tt_1v80_25C, 45 %, 1 | 27 | 50.16 / 50.34 / 50.18 / 49.41 | 250.25 / 256.02 / 245.56 / 248.17 | 10.47 ps | 30.43 / 29.59 / 36.25 / 32.89 |
| tt_1v80_25C, 45 %, 2 | 26 | 49.92 / 50.51 / 49.94 / 49.49 | 249.95 / 254.87 / 244.81 / 250.38 | 10.07 ps | 35.92 / 27.38 / 34.94 / 30.48 |
| tt_1v80_25C, 45 %, 3 | 25 | 49.99 / 49.93 / 49.82 / 50.03 | 249.99 / 248.72 / 251.92 / 249.37 | 3.20 ps | 39.39 / 40.83 / 28.18 / 27.72 |
| tt_1v80_25C, 45 %, 4 | 26 | 49.91 / 50.36 / 50.34 / 50.46 | 248.99 / 249.15 / 250.56 / 251.30 | 2.31 ps | 41.99 / 41.34 / 27.01 / 38.49 |
| tt_1v80_25C, 45 %, 5 | 26 | 50.35 / 49.37 / 49.64 / 49.43 | 253.41 / 249.02 / 245.82 / 251.75 | 7.60 ps | 41.23 / 35.26 / 32.52 / 26.31 |
| tt_1v80_25C, 55 %, 1 | 5 | 50.09 / 50.01 / 49.71 / 49.15 | 251.21 / 254.73 / 244.84 / 249.22 | 9.89 ps | 29.84 / 26.35 / 31.95 / 30.45 |
| tt_1v80_25C, 55 %, 2 | 5 | 49.81 / 50.19 / 49.65 / 49.39 | 249.91 / 253.82 / 244.96 / 251.31 | 8.86 ps | 34.93 / 24.34 / 32.52 / 29.46 |
| tt_1v80_25C, 55 %, 3 | 4 | 49.98 / 49.85 / 49.78 / 50.11 | 249.59 / 248.31 / 252.30 / 249.81 | 3.99 ps | 39.54 / 40.62 / 28.18 / 28.50 |
| tt_1v80_25C, 55 %, 4 | 5 | 49.47 / 50.09 / 49.98 / 50.20 | 248.26 / 249.84 / 250.30 / 251.61 | 3.35 ps | 37.76 / 38.85 / 23.50 / 35.84 |
| tt_1v80_25C, 55 %, 5 | 5 | 50.14 / 49.23 / 49.38 / 49.26 | 253.19 / 249.40 / 245.22 / 252.20 | 7.97 ps | 39.30 / 33.90 / 30.26 / 24.83 |

| corner, injected | code | worst corrected phase | slot skew | smallest overlap |
|---|---|---|---|---|
| ff_1v89_0C, 45 % | 26 | 50.06 % | 0.12 ps | 33.85 ps |
| ff_1v89_0C, 50 % | 15 | 49.66 % | 0.08 ps | 29.83 ps |
| ff_1v89_0C, 55 % | 4 | 49.86 % | 0.13 ps | 31.99 ps |
| ff_1v89_0C at 85 C, 45 % | 24 | 49.68 % | 0.26 ps | 27.39 ps |
| ff_1v89_0C at 85 C, 55 % | 1 | 49.48 % | 0.28 ps | 25.34 ps |
| ss_1v71_85C, 45 % | 28 | 49.85 % | 0.81 ps | 32.53 ps |
| ss_1v71_85C, 50 % | 18 | 49.84 % | 0.82 ps | 32.32 ps |
| ss_1v71_85C, 55 % | 8 | 49.94 % | 0.85 ps | 33.40 ps |
| tt_1v80_25C, 45 % | 26 | 49.95 % | 0.34 ps | 31.92 ps |
| tt_1v80_25C, 50 % | 16 | 49.97 % | 0.34 ps | 32.30 ps |
| tt_1v80_25C, 55 % | 5 | 49.76 % | 0.22 ps | 30.14 ps |
| tt_1v80_25C, 90 / 270 degree phases -5 ps, 50 % | - | the bench exited: bench duty does not apply the at parameter quad_err_ps (SIGNOFF_QUAD_ERR_PS=-5.0) | - | - |
| tt_1v80_25C, 90 / 270 degree phases +5 ps, 50 % | - | the bench exited: bench duty does not apply the at parameter quad_err_ps (SIGNOFF_QUAD_ERR_PS=5.0) | - | - |
| tt_1v80_25C at 85 C, 1.8 V, 45 % | 26 | 49.97 % | 0.58 ps | 30.80 ps |
| tt_1v80_25C at 85 C, 1.8 V, 55 % | 4 | 49.51 % | 0.69 ps | 26.12 ps |
| tt_1v80_25C at 85 C, 1.89 V, 45 % | 25 | 50.09 % | 0.55 ps | 30.77 ps |
| tt_1v80_25C at 85 C, 1.89 V, 55 % | 3 | 49.46 % | 0.64 ps | 25.05 ps |

The overlap holds under mismatch (row `overlap_mismatch`, smallest 23.50 ps
against 10). The slots do not (row `slot_skew_mismatch`, 2.31 .. 10.47 ps over the ten samples, 6 of them over
the 6 ps allowed; pending): one DCC code serves the four copies and no timing trim moves a
phase, so each copy's own delay through its ckbuf, dcc and the pulse generator
stays in the slots; the same samples' duties spread over 49.15 .. 50.51 %. The
blocks for each phase's own loops are built and characterised alone, not yet in
the lane, the model's loops or the logic (`signoff/pending`, `clock_phase_loops`):
- `spice/ckdly.sp`, a timing trim of both edges of one phase (four inverters, two
  binary banks of nfet capacitors, 4 bits): range 20.0 / 21.1 / 19.4 ps, steps
  1.32 .. 1.35 / 1.39 .. 1.45 / 1.28 .. 1.32 ps at tt / ss / ff, duty change over
  the range under 0.05 %, 143 uA at tt (`benches/blocks/ckdly_tb.sp`, schematic).
  With the kit's mismatch (five seeds at tt) its own delay spreads 6.0 ps and two
  samples step 1.53 and 1.60 ps (`notes/clk-ckdly-sizing.md`).
- The detectors that see every phase: dutydet with both inputs on one phase reads
  that phase's duty against 50 % (offsets +0.01 .. +0.43 % over the four phases
  and three corners, random 0.20 % sigma over five seeds at tt;
  `benches/blocks/dutydet_self_tb.sp`), and `spice/qdet.sp` (two levels of one
  symmetric NAND2 on two adjacent phases) into a dutydet reads their spacing
  against 250 ps: bias -0.24 .. +1.02 ps over the three pairs and corners, but
  1.9 ps sigma under mismatch at tt, more than three trimmed spacings allow
  (`benches/blocks/qdet_tb.sp`, `notes/qdet-*.md`).

**Where the slots' skew comes from** (`notes/clk-slots-rising-edge-mismatch.md`,
a scratch reading of the ten mismatch samples' own check waves of the clean-clone
CI run of an earlier tree, with the lane's earlier DCC, the script not kept): the copies' rising
edges, which no DCC code moves, sit 243.1 .. 261.8 ps apart against 250 (ckbuf
and dcc add about alike: one rerun of sample 5 with the ckbuf outputs saved).
A handover is the midpoint of the next pulse's start (a rise) and this pulse's
end (phase k's fall), so phase k's fall moves handover k alone. Moving each
phase's fall to 50 % duty makes the slots worse (5.1 .. 21.9 ps, over 6 ps in six
samples); choosing the four falls to equalise the slots leaves every duty within
48.77 .. 51.22 %, and at that DCC's own step (about 6 ps of fall a code at tt)
the best integer codes give 0.66 .. 2.84 ps of slot skew in every sample with
duties 48.55 .. 51.30 %. So the lane's next clock path keeps the falling edges as
the handover trims, one DCC code a copy, closed by the logic from detectors on
the pulses themselves; the timing trim `spice/ckdly.sp` is not needed for it.
Built for it so far, as a block alone: the slot detector `spice/slotdet.sp`
(two symmetric NOR2 front ends on a dutydet; A reads slots 1 + 2 against half the
period, B slots 2 + 3, Q slots 0 + 2 against slots 1 + 3; at zero together they
mean four equal slots). Without a swap its offsets were -0.61 / -0.01 / -0.89 ps
of A / B / Q at tt and at most 2.1 ps over the corners, but under the kit's
mismatch A spread over -3.9 .. +2.5 ps and Q beyond +-10 ps (four seeds at tt;
`notes/slotdet-path-balance.md`), several DCC codes, so a loop on it would end at
its own offset. It now has an input swap (`chop`: the logic reads both states
and keeps the midpoint, which cancels every offset behind the swap;
`notes/slotdet-chop.md`, `benches/blocks/slotdet_tb.sp`, schematic): the
residual of A under mismatch is +1.07 / +1.60 ps (seeds 1, 2 at tt), but the
offsets seen at the corners stay (-0.67 / +0.27 / +0.81 ps at tt, -2.08 ps of A
at ff: they flip with the signal, so they come from ahead of the comparator's
inputs, most likely its sampling of the filters' 1 GHz ripple), B's and Q's raw
offsets still run out of the staircase in some seeds (B above +9 ps, Q below
-19 ps in seed 1), the swap and the larger NOR2s load each pulse line with
24.4 .. 24.8 fF (23.5 % of its 104 fF), and two seeds' operating points need
source stepping (one transient did not start). Not yet fit to close the loop.
The lane, the model and the logic still carry one shared code
(`clock_phase_loops` in `signoff/pending`).

**The closed slot loops, three attempts** (each on a tree not merged; the
attempts section of `notes/clk-slots-rising-edge-mismatch.md`). The per-phase
codes, the live k90 / k270 duty detector, the three slot detectors in the lane,
the model's per-copy clock path, the register map's per-phase codes and the
logic's slot loop were built together (flow timing met at both corners, bench
logic's 26 cases pass, bench lane at tt every row met with 0.16 ps of slot
skew). The third loop (one code a detector, two chopped passes and their mean;
`notes/clk-slots-closed-loop.md`), bench duty at tt with 45 and 55 % injected,
ten samples each: slot skew 0.72 .. 10.43 ps over the 19 samples that reached
the check, 6 of them over 6 ps, one sample in train_fail cause 6; in one sample
the overlap fell to 2.06 ps and a duty to 47.22 %, rows this tree meets, and the
nominal runs' slot skew rose to 5.29 .. 5.89 ps. So it stays out. The cause is
the scale of the trim: a DCC code moves a handover by 2.6 .. 3.0 ps at tt, a
sign loop ends each handover up to a code off its best, and a slot lies between
two handovers; codes within one of those found give 1.0 .. 2.8 ps on the model.
Row `slot_skew_mismatch` stays pending after these three attempts: it needs a
handover step of about 1.5 ps or less (a finer DCC step or a fine edge trim a
copy) and an end that keeps the middle of the dither.

**Temperature after training** (row `duty_retemp`, bench dutytemp: bench duty's
clock path and duty loop at 25 C with 50 % injected, then at 0 C and at 85 C the
clock path's block simulations there, 20 000 word clocks of mission mode on that
model from the trained state, and the transistor clock path at the code the logic
holds; same CI run):

| corner | temperature | code at the move / held after 20 000 word clocks | tracking steps | transistor duties k0 / k90 / k180 / k270 (%) |
|---|---|---|---|---|
| tt_1v80_25C | 0 C | 16 / 17 | 93 | 50.47 / 50.47 / 50.45 / 50.44 |
| tt_1v80_25C | 85 C | 16 / 17 | 93 | 50.56 / 50.56 / 50.51 / 50.50 |

The duty loop now goes on in mission mode (`rtl/train_seq.sv`, the registers page's
"Duty tracking"): after `train_done` it judges the code in use every 64 word
clocks by the loop's nine-reading majority and steps one code after four
judgements in a row agree, never past 0 .. 31 (sticky `TRACK.track_limit`), off
with `CTRL.dcc_ovr` or `CTRL.track_off`, and it never starts a training or
touches the post code: the line keeps the user's data (bench logic case 17: the
far end counted no error in 77 windows while the code stepped six times). At rest
it alternates between the two codes either side of the detector's flip (one code,
0.4 .. 0.6 % of duty at tt), so the code held after a run is either of them
(`notes/logic-duty-tracking.md`).

**The hot corners and the DCC** (rows `duty_hot_fast`, ff devices, 1.89 V, 85 C,
and the project's `duty_hot_typical` and `duty_hot_typical_loop`, typical devices,
85 C, 1.80 V and 1.89 V; bench duty, same CI run, in the corner table above): met,
codes 24 and 1 at ff 85 C, 26 / 4 (1.80 V) and 25 / 3 (1.89 V) at typical 85 C,
with 45 / 55 % injected, each within 48 .. 52 %. The DCC (`spice/dcc.sp`,
`notes/clk-dcc-two-ramps.md`) makes each output edge on a ramp of its own,
merged by a NAND: the rising edge on the starved pull-down of the lane's
earlier DCC, whose delay the timing plan was set on (within 2.0 ps of it at
seven corner points on dcc_tb), and the falling edge on a node charged by a
copy of the reference current with the trim bank on it, each leg behind its own
switch, the bank's units lvt nfet capacitors that follow the gate oxide. Its
step is 0.29 .. 0.53 % of the period a code over the three corners and five
cross points of dcc_tb, over a range of 13.1 .. 15.4 %; the earlier DCC's
bank took its charge through two series switches whose resistance grows with
temperature, so its step fell to 0.68 of its 25 C value at 85 C, and with
45 % injected its duty loop ran out of codes at typical devices, 85 C (1.80
and 1.89 V) and at ff devices, 1.89 V, 85 C (`notes/clk-dcc-range-tt-85c.md`,
and the three attempts at row `duty_hot_fast` in the notes on the DCC). `make
duty-cross` runs bench duty at ss devices 1.71 V 0 C and ff devices 1.89 V
85 C outside the sign-off; on this DCC bench duty under `signoff sim` gave
codes 27 and 7 at ss devices, 1.71 V, 0 C with 45 / 55 % injected (49.91 /
49.64 %; the `spice/dcc.sp` header). Its costs: 530 uA a DCC at tt against
360 uA, 29.2 fF of input against 17.4 fF. The DCC's other aims stay open as the
project's own row `dcc_node_rating` in `signoff/pending`: its nodes a and b
reach 2.054 V at ff_1v89_0C on dcc_tb (the earlier DCC's node a 2.039 V), over
the 1.95 V up to which the kit models its 1.8 V devices, and the ckbuf before
it 1.99 V.

### Duty correction, the model and the training

| figure (bench duty; bench model) | tt_1v80_25C | ss_1v71_85C | ff_1v89_0C |
|---|---|---|---|
| 45 % injected: code found on the model, worst corrected phase (transistors) | 26, 49.95 % | 28, 49.85 % | 26, 50.06 % |
| 50 % injected (row `duty_nominal`) | 16, 49.97 % | 18, 49.84 % | 15, 49.66 % |
| 55 % injected: code found, worst corrected phase | 5, 49.76 % | 8, 49.94 % | 4, 49.86 % |
| the same, five mismatch samples each of 45 % and 55 % (tt only) | 49.15 .. 50.51 % over the ten | - | - |
| closed channel (the nominal ladder 2.5 x as long, 20.0 dB at 2 GHz): training ends | train_fail, no code opens, after 538 word clocks | after 618 | after 538 |
| closed channel: post codes whose PRBS7 run on the model has bit errors | 16 of 16 | 16 of 16 | 16 of 16 |

The lowest mismatch sample (55 % injected, sample 1, code 5) sits at 49.15 %:
there the four corrected phases read 50.09 / 50.01 / 49.71 / 49.15 % (k0 / k90 /
k180 / k270), and the detector sees only k0 and k180, so the mismatch between the
four DCC copies (0.94 % between k0 and k270) is what no shared code can correct.
The ten samples stay 0.85 % or more inside the row's 48 .. 52 %.

In bench duty the four 1 GHz bench phases carry the injected duty; the block
simulations of that run (the transistor clock path of `benches/clockpath.py`:
ckbuf, dccbias, four dcc, dutydet and its dummy, pulse generator, with the
retimers' clock gates and the mux tail-switch gates as loads) give the model
each DCC copy's shift at each code and the detector's offset, time constant and
polarity; the logic's duty loop finds the code on the model; the same clock-path
deck then runs at that code. The bench runs no other block simulation and no
post search: the duty loop reads only `dd_up`, which the clock path makes, and
the post search never moves the DCC code, so the model runs its duty-loop build
(the harness's `CLOCK_PATH_ONLY`: the clock path, serialisers, retimers and the
real logic, no output stage, channel or far end), which ends when the loop has
ended, and `duty_loop_done` is the loop's own STATUS bit. Under `signoff sim`
on this tree's netlist, before the CI run, it printed the CI run's figures to
every digit at tt_1v80_25C with 45 % injected (code 26, 49.949 % corrected,
49.901 % on the model, and the five mismatch samples) and at ss_1v71_85C with
50 % (code 18, 49.836 %). A run that ends with the loop still running exits
without a code. A mismatch sample draws the same devices in the
characterisation and the check (one netlist, the code in one `.param`).

The training trace on the model at tt (`benches/plot_training.py`, the committed
typical parameters `model/params_tt.txt`): the duty loop steps from code 16,
checks the two codes either side of the detector's flip and keeps the one that
reads `dd_up` = 0; the post search then asks the far end for its error count at
a rising slicer offset for each code and keeps the code of largest margin.

![training on the model, tt](docs/training_tt.png)

**The logic's own checks** (bench logic in the CI run: 21 cases over the
nominal, closed and 12 dB channels, `failures = 0`; `docs/registers.md` has every
case): the duty tracking of mission mode follows DCC tables moved by +2 % and
-2 % one code a step (case 16), steps six codes while the line carries PRBS7 with
no error at the far end (case 17), walks to an end of the range and sets the
sticky `TRACK.track_limit` with a detector stuck at 1 or 0 without touching the
training's result (case 18), and holds with `CTRL.track_off` or `dcc_ovr` (case 19); the far end answers with the request's id and its lock bit, and the
sequencer takes an answer only from a fresh FE_STAT write carrying the current id
(a restart with a request outstanding refused its one late answer, case 10); a far
end that never locks ends in fail cause 4, not 2 (case 9); the final check of the
chosen post code sits 8 mV below the margin found, so counts up to 6 mV worse from
window to window still train (case 11); the PRBS7 checker locks before it counts,
counts a flipped bit once and counts errors on all-zero input (case 6: 448 errors
for 8 zero words); a write out of a field's range is refused and REG_ERR says
which field (case 15); the RTL's immediate assertions (handshake, legal states and
steps, the request's and the training's time-out bounds, the thermometer code, no
unknown output after reset, the register rule, the checker's lock) ran in every
run with none failed, each reached (case 13; Verilator has no X, so the checks of
unknown outputs bite in the Icarus reset test, `reset_unknowns = 0`). Three planted faults of the logic are
caught by it (the results above).

### Training across a family of channels

`make train-channels` (`benches/train_channels.py`) trains the real RTL on the
model on five of the project's own ladders (`benches/channel/channel_gen.py`
FAMILY: the nominal line half as long (4 dB at 2 GHz), the nominal (8 dB), 1.5 x
as long (12 dB), 2.5 x (the closed channel, 20 dB), and the nominal with
sections 8 to 12 of 20 at 60 ohm (an impedance step 0.14 to 0.24 ns from the
near end)), at each corner, the model's block simulations on the extracted
output stage (`make train-channels` run in the clone of tree 5240f62 after its CI
run, on the extraction of that tree's drawing). Search
margin: the MARGIN register; model eye: PRBS7 played through the model at the
codes found, 508 symbols (the model is noiseless):

| channel | loss at 2 GHz, line / with pads (dB) | corner | training ends | word clocks | DCC | post | search margin (mV) | model eye at the code, PRBS7 (mV, errors / bits) | peak-distortion eye (mV) |
|---|---|---|---|---|---|---|---|---|---|
| 4db | 4.00 / 4.04 | tt_1v80_25C | train_done | 934 | 16 | 6 | 64 | 130.1, 0 / 1016 | 109.9 |
| 4db | 4.00 / 4.04 | ss_1v71_85C | train_done | 1014 | 18 | 6 | 64 | 132.8, 0 / 1016 | 110.2 |
| 4db | 4.00 / 4.04 | ff_1v89_0C | train_done | 912 | 15 | 5 | 60 | 121.3, 0 / 1016 | 99.2 |
| nominal | 8.00 / 8.03 | tt_1v80_25C | train_done | 802 | 16 | 12 | 40 | 81.2, 0 / 1016 | 46.4 |
| nominal | 8.00 / 8.03 | ss_1v71_85C | train_done | 882 | 18 | 14 | 40 | 82.7, 0 / 1016 | 48.2 |
| nominal | 8.00 / 8.03 | ff_1v89_0C | train_done | 780 | 15 | 11 | 36 | 74.5, 0 / 1016 | 39.0 |
| 12db | 12.00 / 12.03 | tt_1v80_25C | train_done | 648 | 16 | 15 | 12 | 32.7, 0 / 1016 | -21.7 |
| 12db | 12.00 / 12.03 | ss_1v71_85C | train_done | 684 | 18 | 15 | 4 | 17.4, 0 / 1016 | -41.2 |
| 12db | 12.00 / 12.03 | ff_1v89_0C | train_done | 670 | 15 | 15 | 16 | 34.8, 0 / 1016 | -17.9 |
| step60 | 8.11 / 8.11 | tt_1v80_25C | train_done | 802 | 16 | 13 | 40 | 82.5, 0 / 1016 | 49.0 |
| step60 | 8.11 / 8.11 | ss_1v71_85C | train_done | 882 | 18 | 14 | 40 | 82.4, 0 / 1016 | 50.4 |
| step60 | 8.11 / 8.11 | ff_1v89_0C | train_done | 780 | 15 | 12 | 36 | 73.6, 0 / 1016 | 39.4 |
| closed | 20.00 / 20.03 | tt_1v80_25C | train_fail, cause 2 (no post code opens the eye) | 538 | 16 | 15 | 0 | - | - |
| closed | 20.00 / 20.03 | ss_1v71_85C | train_fail, cause 2 (no post code opens the eye) | 618 | 18 | 15 | 0 | - | - |
| closed | 20.00 / 20.03 | ff_1v89_0C | train_fail, cause 2 (no post code opens the eye) | 538 | 15 | 15 | 0 | - | - |

Every open channel trains at every corner, and the closed channel is flagged at
every corner (fail cause 2: the far end locked at every code, and no code opens
the eye). The 12 dB ladder trains to the end of the tap range (post 15; 12 / 4 /
16 mV of search margin at tt / ss / ff, the final check then at 4 / 0 / 8 mV, the
margin less the 8 mV guard band, clamped at 0). Two changes made this so, each in its note:
- the far end judges each 508-symbol window on its own, each phase on its own
  decisions, and locks on any eye the slicer can open; FE_STAT carries its lock and
  the request's id, and a search whose answers never came locked ends in fail cause
  4, not 2 (`notes/model-farend-small-eye.md`, `notes/logic-train-check-guard.md`,
  `notes/logic-handshake-late-answer.md`);
- the model is fitted as the stage is used: each mux's own edges, the designed
  pulse overlap, the cells' currents and the post cell in transient, the pad's
  admittance over the band and the channel response's tail
  (`notes/model-transient-fits.md`). With these fits but the earlier far end, the
  4 dB ladder ended train_fail at tt and ss (its final check at the margin found
  itself, after the far end's phase had walked away) and the 12 dB ladder at ss and
  ff (`notes/model-farend-4db-check.md`); with the far end above every one trains.

The trainings take 802 / 882 / 780 word clocks on the nominal channel at tt /
ss / ff: each far-end request takes 22 word clocks (a 508-symbol window). The
table is from `make train-channels` in the clone of tree 5240f62 after its CI
run (extracted output stage, the model's block simulations at each corner).

Bench model trains on the 12 dB ladder too (`train_12db_done`, row `train_12db` at
every corner, with the codes and fail cause beside it), and bench lane12 runs the
whole transistor lane on it at the codes found there (the CI run of tree 5240f62,
output stage extracted, capacitance only, the other blocks schematic; bench model's
12 dB training there: post 15 at every corner, DCC 16 / 18 / 15, margin 12 / 4 / 16
mV, 648 / 684 / 670 word clocks at tt / ss / ff). Bench lane12: train_done in 648
word clocks, DCC 16 / post 15, margin 12 mV; 256 bits, 0 errors; smallest eye
29.874 mV, 0.28 UI (no row holds the 12 dB ladder's eye); the model on the same
bits and codes 31.980 mV, model_error_pct 7.05 (row `model_agreement_12db`, at
most 20; the model reads high). Bench pulse
(`make pulse-channel DCC=13 POST=15`, the single-symbol response of the transistor
lane and of the model on the 12 dB ladder at tt, an earlier tree, not rerun) gave
the main cursor 42.84 mV on transistors and 44.42 mV on the model, the first post
cursor 1.64 / 1.76 mV (`notes/model-transient-fits.md`). The eye plot below is
bench lane12's own wave in that CI run (`benches/lane.py lane12 --remeasure
--plot`). `make lane12` runs bench lane12 outside signoff and redraws it.

![training across the channel family, tt](docs/training_channels_tt.png)
![far-end eye on the 12 dB ladder, tt](docs/eye_tt_1v80_25C_12db.png)

### Bit-error rate: an estimate from the model

`make ber` (`benches/ber.py`, run in the clone of tree 5240f62 after its CI run,
on that run's bench lane figures) plays 100000 PRBS7 symbols through the model at each corner, at the codes
the logic found, and turns the far end's sample distributions into a bathtub
with the noise and jitter below. It is an ESTIMATE: the transistor runs stay the
256 bits simulated. The supply noise is the ripple bench lane measured on the
lane's vdd pin at that corner (package 1 nH / 0.1 ohm, the lane's damped decap); the
1 ps rms random jitter is an assumption, not a simulation. PRBS7 repeats every
127 symbols, so the ISI has 127 contexts.

| estimate | tt_1v80_25C | ss_1v71_85C | ff_1v89_0C |
|---|---|---|---|
| noise at the far end, worst level (`.noise` of the extracted output stage, 1 MHz .. 100 GHz, first-order 4 GHz band) | 0.1766 mV rms | 0.1830 mV rms | 0.1669 mV rms |
| duty error of the corrected phases (clock-path deck at the code found), as time | 0.15 ps | 0.82 ps | 1.70 ps |
| pulse skew against the 250 ps grid | 3.07 ps | 4.49 ps | 2.34 ps |
| supply ripple (bench lane, peak to peak) / pulse-edge delay per mV x that ripple | 12.87 mV / 7.29 ps | 13.37 mV / 11.13 ps | 12.79 mV / 4.70 ps |
| deterministic jitter, dual-Dirac peak-to-peak (sum of the three) | 10.5 ps | 16.4 ps | 8.7 ps |
| random jitter (assumed) | 1.0 ps rms | 1.0 ps rms | 1.0 ps rms |
| eye width at BER 1e-12 | 0.387 UI | 0.339 UI | 0.404 UI |
| the same with noise only, no jitter | 0.517 UI | 0.498 UI | 0.530 UI |

The log10 BER at the best phase comes out at -1054 / -736 / -1400: the Gaussian
tails this far out say only that these noise and jitter figures do not close
the eye; the width at 1e-12 is the useful figure. The corrected phases sit at
49.97 / 49.84 / 49.66 % at the codes found (16 / 18 / 15); the clone of tree
ded4338, with the earlier DCC, gave widths of 0.381 / 0.342 / 0.399 UI
(`notes/ber.md`).

![bathtub estimate, three corners](docs/bathtub.png)

### Block figures not judged by a row

- Pulse overlap (bench pulsegen, `signoff sim signoff/lane.toml pulsegen
  --corner C --at duty=0.48,0.50,0.52`: `benches/blocks/pulsegen_tb.sp`,
  schematic, on the drawn pulse lines' extracted load): adjacent pulses overlap
  at vdd/2 by 17.9 / 18.1 / 18.3 ps (tt / ss / ff) with the 1 GHz phases at
  48 %, 38.3 / 39.4 / 38.6 ps at 50 %, 58.4 / 60.1 / 58.4 ps at 52 % (row
  `pulse_overlap` of `signoff/lane.toml` asks at least 10 ps at 48 %;
  `notes/pulsegen-line-load.md`).
- Pulse handover (`benches/handover.py --case pg --duty D --extracted
  build/extracted/txout.spice`: `benches/blocks/handover_tb.sp`, post tap at
  code 0, a full-scale level held). On the drawn stage's extraction (case pg,
  the pulse generator before its resize for the drawn lines) the
  largest dip of |padp - padn| at a handover is 9.1 / 6.2 / 4.8 mV at tt,
  10.4 / 6.3 / 4.6 mV at ss and 9.0 / 6.1 / 5.3 mV at ff with the phases at
  48 / 50 / 52 %;
  bench pulses overlapping by 40 ps read 4.8 mV there (tt), the drawn stage's
  floor (`notes/pulsegen-handover.md`).
- Mux swing against the current cell's 99 % steering step (`make sweep-cross`,
  `benches/crosscorner.py`, cmlmux4_tb on the schematic, run in this tree):
  margin 244.5 / 167.9 / 269.6 mV at tt / ss / ff; at the cross corners 110.1 mV
  (ss devices, low resistors, 85 C), 214.9 mV (the same at 0 C), 303.1 mV (ff
  devices, high resistors, 0 C) and 222.9 mV (the same at 85 C); the bench fails
  under 60 mV. The data devices went from 5 to 8 um for it; the bias and the
  source are unchanged, but the source's higher Vds gives 2.3 .. 2.5 % more mux
  current at tt and ff (1.245 mA at tt; `notes/cmlmux4-cross-corner.md`).
- The output stage's ground and current density (bench pi, `signoff sim
  signoff/lane.toml pi --out build/simpi` on this tree's drawing, `make layout`;
  the bench has no corner of its own and runs its three: `benches/pi.py`,
  `layout/pi_net.py` on the DC network `layout/txout.tcl` writes as it paints,
  every layer from each device's licons to the pins at the technology LEF's
  largest resistances, licon at the Magic tech file's high-resistance variant,
  280 ohm a contact on n diffusion and 252 ohm on poly; the muxes' own
  common-source lines, pair links and output lines included, each switched path
  with its average and rms over the four slots; the currents of nine operating
  points of the schematic at each of tt, ss and ff, the worst corner taken;
  the LEF's limits stated at Tj = 90 C): `ground_drop_mv` 2.579 mV at ff (a unit
  leg's end source stripe, C_t2; 2.551 at tt, 2.541 at ss; the worst mux source
  2.07 mV), met (at most 3 mV); `em_worst_pct` 49.1 % at ff (each mux output
  line's 0.8 um segment under a held level: 1.100 mA average, 49.1 % of the DC
  limit, 1.270 mA rms, 26.0 % of the rms limit), met (at most 50 %, 0.9 points
  of margin); next the unit spines (48.9 %), the switch halves' source drops
  (47.5 %) and the cs-line landings (46.2 %). The slot device's drain stripe
  that the layout header's hand figure put at 126 % carries the whole mux current
  only while its slot is on: its four via1 cuts are at 31.6 % on the average
  current the LEF's DC limit is stated for; an outn riser's two via2 cuts carry
  152.8 % of the DC limit while their slot is on and 38.2 % on average (judged
  on the average; the LEF gives cuts no rms limit). No path is over half its
  limit, so nothing was widened; the drawing and its extraction are unchanged
  by this bench, and bench lane at tt at fixed codes (DCC 16, post 12, `make
  lane-dcc`) read the same figures before and after (68.30 mV, 0.38 UI). The
  network's geometry is checked apart from the solver's resistor list: Magic's
  own `extresist` on two pieces cut out of the drawn cell (`layout/pi_magic.py`,
  printed by bench pi) reads 5.275 ohm (cs0 spine) and 1.359 ohm (row 0's vss
  rail to the left pin piece) against the solver's 5.307 and 1.315 ohm (0.6 and
  3.3 % apart; the bench fails above 5 %). vdd, not gated: the mux loads sit at
  most 4.20 mV and the terminations' vdd ends 30.4 mV below the vdd pins at ff.
  Before the muxes' paths, the rms limits, the licon variant and the three
  corners, the network read 2.047 mV and 48.35 % (tt, licon 185 ohm;
  `notes/layout-pi-mux-paths.md`).
- The terminations with their drawn heads (bench termr of
  `signoff/txout.toml`, rows `term_padp` and `term_padn`, 49 .. 51 ohm at tt;
  `benches/termr.py`, a DC run of the extracted stage with each
  `res_generic_po` segment given its drawn heads, `benches/termheads.py`): each
  segment end is 1.9 um of plain poly beyond the body marker, a row of 11
  licons and li under 6 x 11 mcons, 37.3 ohm a segment end at tt, carried in
  the kit model's own series term `r` as expressions of the corner's parameters;
  the body is 26.68 um so that a pad reads 50.004 ohm at tt, 62.83 ohm at ss
  and 40.93 ohm at ff (`signoff sim signoff/txout.toml termr --corner C`).
  The drawing before, 32.8 um of body with its heads unsimulated, read 59.3 /
  74.3 / 48.9 ohm with them against the 50.0 / 61.3 / 42.5 ohm simulated
  (`notes/out-term.md`). The heads vary more than the body, so the spread over
  the corners is wider than before; no row judges it at ss or ff.
- DCC (`benches/blocks/dcc_tb.sp`, schematic, three dcc on one dccbias): the code
  moves only the falling edge; the rising edge moves 0.55 / 0.98 / 0.51 ps over
  the 32 codes at tt / ss / ff (a 50 % input; 0.76 / 2.74 / 0.54 ps, the worst of
  45, 50 and 55 % inputs); code 16 leaves a 50 % input at -0.17 / -0.77 / -0.36 %
  (tt / ss / ff); a 50 % input spans 42.91 .. 56.97 % (tt), 41.51 .. 56.23 % (ss),
  43.62 .. 56.73 % (ff) over the codes, a step 0.35 .. 0.49 %, 0.38 .. 0.51 %,
  0.29 .. 0.46 %, monotonic at every corner; at the cross points (each corner's
  devices, supply and resistors / capacitors at the other temperature, and
  typical devices at 85 C at 1.80 and 1.89 V) the step stays within 0.30 ..
  0.53 % (the `spice/dcc.sp` header).

### Plots

The far-end eyes of the run above (`benches/lane.py lane --remeasure --plot`,
bench lane's own waves), and the channel's loss (`make channel`):

![far-end eye, tt_1v80_25C](docs/eye_tt_1v80_25C.png)
![far-end eye, ss_1v71_85C](docs/eye_ss_1v71_85C.png)
![channel loss](docs/channel_loss.png)

### Not verified here

- Rows missed: `slot_skew_mismatch` (2.31 .. 10.47 ps over the ten mismatch
  samples at tt, at most 6 ps; the CI run above) and `clock_node_peak` (not
  measured by the sign-off run, whose bench duty prints no node peak; on the
  block bench the DCC's nodes a and b reach 2.054 V at ff_1v89_0C, over the
  row's 1.95 V). The datasheet's "What is not verified" lists the same from the
  run and `signoff/pending`.
- Only the output stage is drawn and extracted, capacitance only (no wire
  resistance); the clock path, serialisers, retimers and bias are schematics,
  with estimated wire loads between the blocks (`spice/lane.sp`). Not checked
  on the layout: antennas, density, and LVS of the lane above the output
  stage. The DC and rms current density of the stage's supply,
  tail, mux and pad paths is bench pi's solve of the drawn network (its
  geometry checked against Magic's resistance extraction on two pieces only);
  the poly of the terminations' heads is in their value (bench termr) but not
  in bench pi's network, which starts at their licons.
- The logic's power is the flow's power report at the activity its script
  sets, not a simulation of the gates.
- The stock flow's Yosys keeps the merged Liberty of its ABC runs in /tmp and a
  later run reads it back (`flow_tmp_liberty` in `signoff/pending`): run with
  its temporary folder inside the bench's work folder, the flow hung in ABC
  under signoff, so it runs as before (the note "Bench flow: Yosys keeps a
  merged Liberty in /tmp and reads it back").
- Mismatch is simulated at the typical corner only (the rows' `samples`), five
  samples.
- Noise and jitter are in no transient run. `make ber` gives a bit-error-rate
  estimate from the model with the noise of a `.noise` run and the jitter of the
  clock path's edges, the supply ripple bench lane measured through the
  package, and one assumption (random jitter); it is not a measured rate
  (`notes/ber.md`).
- The model agrees with the transistors within 11.63 / 14.11 / 13.03 % (ff / tt /
  ss) on the nominal channel and 7.05 % on the 12 dB ladder at tt in the CI run
  of tree 5240f62, and 14.55 and 14.35 % in bench dutylane at ss with 45 and
  55 % injected, 11.09 .. 14.92 % at typical devices, 85 C (not rows); it reads
  above the transistors in each of these
  runs, all on channels its terms were chosen on. Its main cursor after the 12 dB
  line was 3.7 % above the transistors' (bench pulse, an earlier tree, not
  rerun), and it read 15.4 % high on the 4 dB ladder at tt in one run of an
  earlier tree (DCC 13 / post 5, `benches/lane.py lane --channel 4db`; bench
  lane4 and its rows are not built yet). Its far end, a model of a receiver
  and not a receiver's design, locks on every channel of the family at every
  corner (the training section above).
- The logic's timing margins at the slow corner are thin: +0.043 ns on the
  word-to-load crossing, +0.234 ns on `tx_data` against `clk_load`'s falling
  edge. The `tx_data` budgets start from the serialiser's input window at its pins
  (`benches/blocks/ser4in_tb.sp`); the route and `ld` spread added to them is an
  estimate, not an extraction of the lane's bus. The load domain's reset register
  still takes the word domain's reset at the aligned edge: a race there would
  misload one edge at reset release only (`notes/flow-spef-serialiser-edge.md`).
- The supply mesh's drop is computed from the drawn geometry and the LEF's
  resistances (bench pi), not simulated with the stage: the extraction holds no
  wire resistance, so no transient bench sees it.
- The pulse overlap under the kit's mismatch is now bench duty's (row
  `overlap_mismatch`, ten samples at tt, the pulses on their lane load); at ff it
  was sampled only for the pulse generator before its resize for the drawn lines
  (9.55 ps at worst with the phases at 48 %, `notes/pulsegen-overlap-duty.md`) and
  not rerun.
- The DCC's code 16 is not exactly the no-correction code: -0.17 / -0.77 / -0.36 %
  at tt / ss / ff on dcc_tb (schematic); the duty loop corrects it. The DCC's
  jitter and supply sensitivity are not measured on their own; its nodes a and b
  reach 2.054 V at ff_1v89_0C (row `clock_node_peak`, missed on the block bench,
  and `dcc_node_rating` in `signoff/pending`).
- The four phases share one DCC code and have no timing trim in the lane: the
  slots under mismatch miss their row (the clock phases section above); the
  timing trim and the detectors that see every phase are built as blocks only.
- The mux data devices' widening (for the cross corners) raised the delivered mux
  current by 2.3 .. 2.5 % at tt and ff with the bias unchanged (the source's
  output conductance at a higher Vds; `notes/cmlmux4-cross-corner.md`).
- Benches levels and taps drive the output stage with bench streams and pulses
  whose delays are the typical corner's retimer and pulse-generator figures, at
  every corner; bench lane and bench duty use the transistor clock path.

## Sign-off

The project needs `signoff`, the machine's tested sign-off command: it runs the
project's benches at the corners of the specification and holds each figure to
the locked limits in `signoff/lane.limits.toml` (an unchanged copy of the
specification's locked file, included by `signoff/lane.toml`), and judges the
drawn output stage in `signoff/txout.toml` (DRC, LVS, extraction and its RLM
row at the same three corners). CI runs both, each whole. Its last line is
the verdict: only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every miss is
listed in `signoff/pending`; `SIGNOFF FAIL` fails CI. In the last run
`signoff/txout.toml` ended `SIGNOFF PASS` and `signoff/lane.toml` `SIGNOFF OPEN`,
with the rows of the specification not built yet in `signoff/pending`: the lane
is not signed off until they are built and met.

## Two commands

On a fresh machine with the kit and tools of this workplace (`$PDK_ROOT`
holding sky130A; ngspice, Magic, Icarus, Verilator, Yosys and the sign-off
command `signoff` on PATH):

    make lane    # draws and extracts the output stage, then the whole lane at the typical corner: block simulations, the logic trains on the model, the transistor lane at the codes found, PRBS7 to the far end, its eye PNG (about 10 min: bench lane's wall time at tt in the CI run of tree 5240f62, 8 min 36 s, beside other benches)
    make test    # the unit tests, then the layout and `signoff run` whole on signoff/txout.toml and on signoff/lane.toml (the last clean-clone run took 29 min on 8 cores, 166 core-minutes)

Each sets up its own Python environment (`build/venv`, from `requirements.txt`)
on first use. `.ci/run` installs the system packages it needs and calls
`make test`. `make help` lists every target; `make model`, `make lane12`, `make logic`, `make
levels`, `make taps`, `make rtl`, `make energy` run one part at `CORNER`, on the
extracted output stage (`EXTRACTED=` empty runs its schematic); `make layout`,
`make extract` and `make layout-png` draw it, extract it and plot it.

## The tree

| folder | what |
|---|---|
| `spice/` | one block a file (`ckbuf dccbias dcc dutydet pulsegen ser4 retime cmlmux4 icell postcell term bias`; `ckdly` and `qdet`, the timing trim and spacing detector, built and characterised alone, not yet in the lane), and the levels above, `txout.sp` (drawn) and `lane.sp` |
| `layout/` | `txout.tcl`: the output stage drawn in Magic (its header gives the floor plan and the rules used), and the DC network it writes as it paints; `pi_net.py`, that network's solver (bench pi, `benches/pi.py`, `make pi`); `make layout` writes `build/layout/` |
| `rtl/` | the logic: `adsteer_tx` (top), `pam4_map`, `prbs7`, `regs`, `train_seq`; pins, registers and training in `docs/registers.md` |
| `model/` | one real-number SystemVerilog model a block (`BLOCK_rnm.sv`), `channel_rnm.sv`, `farend_rnm.sv`, the harness `tb_rnm.sv`, the typical-corner parameters `params_tt.txt` (generated by `benches/model.py --write-typical`), the energy budget `energy.py` |
| `benches/` | `lane.py` (benches model, lane, lane12, duty, dutylane and pulse: the single-symbol response of the transistor lane and of the model, `make pulse-channel`), `model.py` (the model's block simulations and driver), `serpath.py` (serpath_tb's retimer limits at a corner, `make serpath`), `txout_bench.py` (levels, taps, and bench rlm of `signoff/txout.toml`: the deck `txout_rlm.sp`, its generator and its run on the extraction with merged fingers), `clockpath.py` (the duty deck), `logic.py` (bench logic), `spicerun.py` (the one ngspice runner), `config.py` (cells, corners, the netlist a run includes), `mergefingers.py` (the extraction's parallel fingers merged), `channel/` (the channel's generator, netlist, ac deck and pulse check), `farend.sp`, `lanemeas/` (PRBS, PAM4 map, slicer and eye, levels, timing, energy, swing and edges), `blocks/` (a bench deck a block) |
| `flow/` | the logic's stock OpenROAD flow: `config.mk`, `adsteer_tx.sdc`, `post_cts.tcl`, `judge.tcl` (run by `benches/flow.py`, `make flow`) |
| `tb/` | the logic bench `logic_tb.sv`, the Icarus reset test `reset_tb.sh`, the logic's unit bench |
| `tests/` | unit tests of every measurement, generator and script; `tests/faults/`, the planted faults |
| `docs/` | `datasheet.md` (generated by `datasheet.py`, `make datasheet`), `architecture.md` (pins, timing plan, loads), `registers.md`, plots and their generators |
| `notes/` | each design failure met, with its cause and fix |
| `signoff/` | the configurations (`lane.toml`, kind models, the whole lane; `txout.toml`, kind analog, the drawn output stage alone), the locked limits, `pending` |

## How the benches make their figures true

For this kind of project (`models`), `signoff` takes the benches' figures as
printed: it does not itself check that the corners are simulated, that the blocks
are transistors, or that a figure comes from a simulation. The benches make these
true themselves. Each is a script that builds its ngspice decks from
`$SIGNOFF_HEADER` (the corner's kit models, supply and temperature, and for a
mismatch sample the kit's mismatch with a fixed seed) and `$SIGNOFF_NETLIST`
(every leaf block as `signoff/lane.toml` lists it), and reads every figure from
those runs. The output stage `txout` is a listed cell drawn whole (`[[cell]]` in
`signoff/lane.toml`): benches lane, lane12, model, duty, levels and taps name it in their
cell lists and take its extraction (capacitance only) from `$SIGNOFF_NETLIST`,
with its parallel fingers merged into m-multiplied instances
(`benches/mergefingers.py`: exact for the kit's BSIM4 models, checked by a
three-finger ngspice test and on bench levels, where the merged and the
unmerged extraction gave the same figures to every digit printed; a seventh
of the cost). `signoff/txout.toml` judges its DRC, LVS and RLM on it alone.
Bench lane includes `spice/lane.sp` above the cells, which holds only block
instances and `cw_*` wire-load estimates for the wiring between the other
blocks. Outside signoff the scripts write `spice/txout.sp`, or with
`--extracted PATH` an extracted netlist, after the leaf cells, and print which
one as `# txout netlist: ...`. The model's parameters come
from block simulations that the same bench runs at the same corner on the same
cells (output stage levels, edges, post legs and pad; the clock path's DCC shift
per code and the detector's offset, time constant and polarity; the channel's
response; bench duty, whose model runs the duty loop alone, the clock path's
only); only bench logic uses the committed typical-corner file. Every clock
and data source is a bench source behind a real source impedance with real
edges; the reference current is a bench source; nothing ideal stands inside or
between the blocks (`tests/test_netlists.py` checks the netlists for it).
