# Adsteer lane: architecture, timing plan and block contracts

This page is the one place that lists the pins, the timing plan and the loads each
block is designed for. Ports are the `.subckt` order; names are the same in SPICE,
RTL, model and datasheet. The technique follows "Design of a DAC-based Cryo-CMOS
51.2 Gb/s PAM4 Wireline Transmitter" (N. Fakkel, MSc thesis, TU Delft, 2021):
latch-less CMOS serialiser on quadrature clocks (chapter 5), retimers, 25 % pulse
generator and direct 4:1 CML multiplexer (chapter 6), current-steering DAC with
cascoded tails (chapter 7).

```
 word[63:0] @125 MHz -> RTL: Gray PAM4 map, 2:1 -> tx_data[31:0] @250 MHz (ld)
   -> 8 x ser4 (latch-less 4:1, 250 MHz quadrature) -> 8 x retime (1 GHz phase q)
   -> 4 x cmlmux4 (25 % pulses p0..p3) -> icell x2 (MSB 8 mA), icell x1 (LSB 4 mA),
                                          postcell (MSB+LSB sub-cells, 0..4 mA)
   -> term (50 ohm res_generic_po to vdd) -> padp/padn -> channel -> far end
 ck1g_0..270 -> ckbuf -> dcc (trim[4:0]) -> pulsegen -> p0..p3 ; rck for retime
                                    '-> dutydet -> dd_up -> logic (duty loop)
```

## Conventions
- Supply `vdd` 1.8 V +/- 5 %, `vss` 0 V; 0 to 85 C. Corners tt_1v80_25C,
  ss_1v71_85C, ff_1v89_0C.
- Devices: `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8` (and `_lvt` where
  speed needs it), `sky130_fd_pr__res_high_po` / `res_xhigh_po` / `res_generic_po`,
  `sky130_fd_pr__cap_mim_m3_1`, called as subcircuits (`X...`). Sizes in um.
  Every MOSFET carries junction areas and perimeters of a single finger with end
  contacts: `ad = as = 0.29*W`, `pd = ps = 2*(W + 0.29)`; parallel devices use `m`.
- No ideal source, switch, delay, amplifier or behavioural element inside a block
  or between blocks. Estimated wire loads are plain capacitors named `cw_*` on the
  nets between blocks, in `lane.sp` only. The output stage `txout` is drawn
  (`layout/txout.tcl`); its extraction (capacitance only) replaces its estimates,
  and `txout.sp` holds none (LVS refuses ideal elements).
- Polarity: every data path is non-inverting. A 1 on an MSB or LSB drive raises
  `padp - padn`. In `cmlmux4`, `dk` high during pulse `pk` makes `outp - outn` > 0.
  In `icell`, `inp` high steers the tail into `outn` (pulling `padn` down), so
  `outp` goes to `padp`.
- Gray code: bits (g1 g0) 00, 01, 11, 10 are levels -3, -1, +1, +3. MSB drive = g1,
  LSB drive = g1 xor g0. Symbol s of a 4 ns load period: `tx_data[s]` MSB,
  `tx_data[16+s]` LSB, symbol 0 first on the line. MSB serialiser q takes
  `d0..d3` = MSB drives of symbols q, q+4, q+8, q+12; LSB serialiser q likewise.

## Timing plan (times at the block pins, relative to the rising edge of corrected phase 0)
- 1 GHz phases k = 0..3 rise at k x 250 ps (UI = 250 ps). Pulse `pk` = phase k AND
  phase k+1 (mod 4) is high from (k+1) x 250 ps + Dp to (k+2) x 250 ps + Df, Dp
  from phase k+1 rising, Df from phase k falling. The overlap of adjacent pulses
  is duty x 1 ns - 500 ps + Df - Dp: a duty error of the corrected phases moves
  it one for one (1 % = 10 ps), so Df - Dp is sized (38 to 40 ps) for at least
  10 ps of overlap with the phases at 48 %, the low end of the duty row: 17.9 /
  18.1 / 18.3 ps at tt / ss / ff, 38.3 / 39.4 / 38.6 ps at 50 %
  (`benches/blocks/pulsegen_tb.sp`, schematic pulse generator on the drawn
  pulse lines: each carries its 9 fF of lane wire and the 58.6 to 59.4 fF the
  extracted output stage gives it; `notes/pulsegen-overlap-duty.md`,
  `notes/pulsegen-line-load.md`), and the mux current is not interrupted at a
  handover (`notes/pulsegen-handover.md`). Dp / Df at 50 % are 174.2 / 212.7 ps
  (tt), 229.2 / 268.9 ps (ss), 137.4 / 176.1 ps (ff), same bench; the pulse
  edges (20-80 %) 34.7 / 32.0 ps rise / fall at tt, 43.3 / 42.8 ps at ss.
- The dcc moves only the falling edge of each corrected phase with its trim code;
  the rising edges (the retimers' sampling edges and the start of each pulse, Dp
  from phase k+1 rising) do not move with the code: 0.55 / 0.98 / 0.51 ps over the
  32 codes at tt / ss / ff (`benches/blocks/dcc_tb.sp`, 50 % input, schematic;
  0.76 / 2.74 / 0.54 ps the worst of 45, 50 and 55 % inputs; `spice/dcc.sp`
  header). The rising edge has its own ramp (node a), the falling edge another
  (node aq, which carries the trim bank), merged by a NAND. The duty loop's code
  therefore moves the end of each pulse (Df) and the overlap, not the retimers'
  sampling instants.
- `ser4` emits one 1 Gb/s stream; its four 1 ns windows are cut by the edges of the
  250 MHz phases. All eight `ser4` share the windows. The bench places the 250 MHz
  phases so that the `ser4` outputs change between retimer samples 3 and 0, before
  phase 0 rises. The four `ser4` windows do not open at exactly equal delays (27 ps
  apart, `benches/blocks/serpath_tb.sp` on the lane's clock buffers and DCCs at
  code 16, tt_1v80_25C; 52 ps at ss_1v71_85C), so even at the balanced point the
  retimers see about 93 ps of setup (stream 0) and 132 ps of hold (stream 3). In the lane, bench lane measures them (`setup_margin_ps`,
  `hold_margin_ps`, serialiser output against the rising corrected phase at vdd/2,
  worst of eight; the README has the last run's figures). The block bench shows the 250 MHz side may move about
  108 ps later and 72 ps earlier than serpath_tb's balanced point before a bit
  errs (tt), 92 / 32 ps at ss_1v71_85C, 112 / 96 ps at ff_1v89_0C (serpath_tb
  with the lane's earlier dcc, not rerun); the placement at the lane's pins is in
  "The clock inputs at the lane's pins" below; see
  `notes/lane-retimer-sampling-collision.md`.
- The bus `d0..d31` is launched by the logic on the rising edge of its 250 MHz
  load clock and taken by the serialisers on the rising edge of `ld`, its
  complement, half a load period later. At the lane's pins the input flops need
  the bus from 150 ps after the `ld` edge (setup -150 ps, the worst of rising and
  falling data at ff_1v89_0C) until 260 ps after it (hold, ss_1v71_85C), because
  `ld` reaches them through the load buffer and two inverters
  (`benches/blocks/ser4in_tb.sp`, schematic; all corners in the `spice/ser4.sp`
  header). The flow's budgets for `tx_data` (`flow/adsteer_tx.sdc`) start from
  these figures.
- `retime` q (MSB and LSB) is clocked by corrected 1 GHz phase q and holds stream q
  from q x 250 + Tcq for 1 ns.
- Main MSB and LSB `cmlmux4`: input k takes stream k and is switched by `pk`.
  Post MSB and LSB `cmlmux4`: input k takes stream k-1 (mod 4) with its two wires
  swapped, so the post cell subtracts the previous symbol. From the plan, each
  main-mux stream is steady from 250 + Dp - Tcq before its pulse rises to
  500 + Tcq - Df after it falls; each post-mux stream (stream k-1 on pulse k) from
  500 + Dp - Tcq before to only 250 + Tcq - Df after. The post-mux hold is the
  tightest margin of the data path: with Tcq = 110 ps (retime_tb, tt, mean of
  q rising and falling, 109.7 ps, into the 23 fF design load) and Df = 212.7 ps
  about 147 ps at tt by this plan (172 ps with the Df of 187.4 ps that the
  output-stage benches took before the drawn pulse lines were in the pulse
  generator's bench). Bench lane measures it in the whole transistor lane at each corner
  (`post_hold_ps`: stream k-1 against pulse pk's falling edge at vdd/2, worst of
  eight), beside the main-mux setup (`mux_setup_ps`) and the retimers' setup and
  hold against the corrected phases (`setup_margin_ps`, `hold_margin_ps`); the
  README gives the figures of the last run.

### The clock inputs at the lane's pins
The integrator supplies the three clocks: the four 1 GHz phases `ck1g_0..270`,
the four 250 MHz phases `ck250_0..270` and the load clock `ld`. The lane does not
align them to one another; their phases at its pins are part of the chip's clock
plan.
- Bench lane's placement (`benches/lane.py`, `T1G_0`, `T250_0`, `TLD`), at every
  corner: `ck250_0` rises 25 ps before a rising edge of `ck1g_0`; the 250 MHz
  phases are 1 ns apart (`ck250_90` rises 1 ns after `ck250_0`, and so on), the
  1 GHz phases 250 ps apart; `ld` rises 1.305 ns after `ck250_0`. Every bench
  clock comes through 50 ohm with 50 ps edges. Every bit is right at this
  placement at each sign-off run of bench lane, at each of the three corners
  (row `prbs_errors`).
- Off the placement, at ss_1v71_85C, with `ld` moved with `ck250_0` (1.305 ns
  after it), `ck250_0` rising 85 ps before or 60 ps after a `ck1g_0` rising edge
  gives bit errors. Bench lane at ss_1v71_85C under `signoff sim` (txout
  extracted, the other blocks schematic; DCC 18 and post 14, the codes training
  finds there; the nominal channel; 256 PRBS7 bits compared), run from a copy
  with its `T250_0` and `TLD` moved together:
  - 85 ps before (`T250_0` 0.915 ns, `TLD` 2.22 ns): 3 bit errors, smallest
    eye -36.16 mV. The bench itself stops at its check that the main MSB mux
    crosses on the symbol grid (a crossing strays 115 ps); the count is the
    bench's PRBS compare of that wave, which comes before that check.
  - 60 ps after (`T250_0` 1.06 ns, `TLD` 2.365 ns): 2 bit errors, smallest eye
    -44.15 mV, retimers' setup 0.3 ps.
- The clock plan has to hold bench lane's placement; no range around it is
  claimed. At tt_1v80_25C and ff_1v89_0C no lane run has moved the clocks off it.
- A 250 MHz set made on the chip by dividing `ck1g_0` lags it by the divider's
  own delay, and so moves `ck250_0` and `ld` off that placement: the clock plan
  has to place them against `ck1g_0` at these pins as bench lane does.
- The block bench `serpath_tb` (one ser4 into four retimers on the lane's clock
  buffers and DCCs at code 16) gives its own freedom of the 250 MHz side about
  its balanced point (the ser4 bullet of the timing plan in
  `docs/architecture.md`); that is a block figure, not a placement at the pins.

## Blocks: ports, what drives them, what they drive
| block | ports | driven by | drives (design load) |
|---|---|---|---|
| ckbuf | `in out vdd vss` | bench source, 50 ohm, 50 ps edges | largest: a 250 MHz phase net (phase pins of 8 `ser4`) plus 30 fF wire, design for 156 fF |
| dcc | `in out t0 t1 t2 t3 t4 vbn vbp vdd vss` | ckbuf; `vbn`, `vbp` from dccbias | pulsegen (2 gate inputs), 2 retimer clocks, a dutydet input (the detector or its dummy), wire: design for 40 fF |
| dccbias | `vbi vbn vbp vdd vss` | `vbi` = bias `vbn` (one gate) | the mirror gates of the four dcc (pull-down and ramp units), decoupled by two 30 x 30 um MIMs |
| dutydet | `ckp ckn clk up vdd vss` | ckp = corrected phase 0, ckn = corrected phase 180, clk = buffered 125 MHz word clock | `up` to the logic: one CMOS gate (5 fF) |
| qdet | `a b x vdd vss` | a = corrected phase k, b = corrected phase k+1 (not in the lane yet) | `x` (a XOR b) to one dutydet's two input pins (ckp = ckn = x) |
| pulsegen | `ck0 ck90 ck180 ck270 p0 p1 p2 p3 vdd vss` | corrected phases | each `pk`: the tail switches of input k of four `cmlmux4` plus wire |
| ser4 | `d0 d1 d2 d3 ld ck0 ck90 ck180 ck270 q vdd vss` | bus through bench source impedance; buffered `ld` and 250 MHz phases | one retimer `d` plus wire (10 fF) |
| retime | `d ck q qb vdd vss` | ser4 `q`; corrected phase | `q`, `qb`: one data pin of a main mux and one of a post mux plus 9 fF wire (2 x 6.4 + 9 = 21.8 fF at tt, 21.2 / 22.1 fF at ss / ff): design for 23 fF; Tcq 110 / 145 / 87 ps (tt / ss / ff, mean of q rising and falling), q edges 20-80 % 76 / 90 / 65 ps rising, 31 / 40 / 26 ps falling (retime_tb, 23.7 fF) |
| cmlmux4 | `d0 d0b d1 d1b d2 d2b d3 d3b p0 p1 p2 p3 outp outn vbm vdd vss` | retimers, pulses | main MSB: two `icell` inputs; main LSB: one; post: the post cell's sub-cell |
| icell | `inp inn outp outn vbn vbc vss` | a `cmlmux4` | the pads |
| postcell | `mp mn lp ln outp outn t0 ... t14 vbn vbc vss` | post MSB mux (`mp mn`), post LSB mux (`lp ln`), thermometer code | the pads |
| term | `padp padn vdd` | | 50 ohm from each pad to vdd |
| bias | `iref vbn vbc vbm vdd vss` | bench reference current into `iref` | gates of all tails and cascodes |
| decap | `vdd vss` | the lane's vdd pin, fed through the package (1 nH, 0.1 ohm from 1.8 V) | no signal: 300 pF of nfet gate oxide from vdd to vss, 60 pF on vdd and 240 pF behind 2.3 ohm of poly that damps the package's inductance (bench pdn), about 0.055 mm2 |

The duty detector compares the average of corrected phase 0 with the average of the
complement of corrected phase 180. With all four phases carrying the same duty error
(a rise and fall imbalance in a shared clock path, which is what one shared DCC code
can correct), phase 0 is high D of the period and the complement of phase 180 is
high 1 - D, so the difference of the averages is (2D - 1) x vdd. Each average is an
RC filter (44 kohm, 0.5 pF); an always-on preamplifier reads the two filters and a
clocked comparator reads the preamplifier, so the comparator's kick at each decision
lands on the preamplifier's outputs and not on the filters (`spice/dutydet.sp`).

## Levels above: ports
| level | ports | holds |
|---|---|---|
| txout | `m0 m0b m1 m1b m2 m2b m3 m3b l0 l0b l1 l1b l2 l2b l3 l3b p0 p1 p2 p3 t0 ... t14 vbn vbc vbm padp padn vdd vss` | four `cmlmux4`, three `icell`, `postcell`, `term`; drawn whole (`layout/txout.tcl`), a listed cell |
| lane | `d0 ... d31 ld ck250_0 ck250_90 ck250_180 ck250_270 ck1g_0 ck1g_90 ck1g_180 ck1g_270 clkw trim0 ... trim4 t0 ... t14 dd_up iref padp padn vdd vss` | everything: the clock path, serialisers, retimers, bias, `txout` |

Levels above: `spice/txout.sp` (four `cmlmux4`, three `icell`, `postcell`, `term`;
drawn in Magic, so its extraction stands in for it under signoff) and `spice/lane.sp` (a `ckbuf` on every bench clock, four `dcc`,
`dutydet`, `pulsegen`, eight `ser4`, eight `retime`, `bias`, `txout`).
