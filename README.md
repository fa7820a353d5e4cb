# Adsteer PAM4 transmitter lane (SKY130)

Adsteer is one PAM4 transmitter lane for SKY130 1.8 V chips: a 64-bit word at
125 MHz in, 4 GBd (8 Gb/s) on a differential pair out, for chip-to-chip links
across one board. It is quarter-rate current-steering DAC transmission with 25 %
pulsed clocks: eight latch-less CMOS 4:1 serialisers on quadrature 250 MHz phases,
eight retimers on quadrature 1 GHz phases, four direct 4:1 CML multiplexers
switched by 25 % pulses, binary MSB/LSB current cells of 12 mA and a post-cursor
cell of up to 4 mA, terminated 50 ohm on chip. Every block of the data path is a
hand-written SPICE subcircuit of kit devices, simulated in ngspice. The technique
follows "Design of a DAC-based Cryo-CMOS 51.2 Gb/s PAM4 Wireline Transmitter"
(N. Fakkel, MSc thesis, Delft University of Technology, 2021), chapters 5 to 7.

```
 word[63:0] @125 MHz -> RTL: Gray PAM4 map, 2:1 -> tx_data[31:0] @250 MHz (ld)
   -> 8 x ser4 (latch-less 4:1, 250 MHz quadrature) -> 8 x retime (1 GHz phase q)
   -> 4 x cmlmux4 (25 % pulses p0..p3) -> icell x2 (MSB 8 mA), icell x1 (LSB 4 mA),
                                          postcell (MSB+LSB sub-cells, 0..4 mA)
   -> term (50 ohm res_generic_po to vdd) -> padp/padn -> channel -> far end
 ck1g_0..270 -> ckbuf -> dcc (trim[4:0]) -> pulsegen -> p0..p3 ; rck for retime
                                    '-> dutydet -> dd_up -> logic (duty loop)
```

## Results

Figures of the last whole `signoff run signoff/lane.toml` (bench `lane`, one
ngspice transient a corner, the whole transistor lane: every leaf block from
`spice/`, schematic with the `cw_*` wire-load estimates, no layout extracted),
post-tap code 12, DCC code 16, 256 PRBS7 bits compared at each corner. Rows are
the specification's; "met" is signoff's verdict on that row.

| figure | limit (row) | tt_1v80_25C | ss_1v71_85C | ff_1v89_0C | verdict |
|---|---|---|---|---|---|
| PRBS7 bit errors, far-end slicer | 0 (`prbs_tt_errors`, typical; `prbs_errors`, every corner) | 0 | 0 | 0 | met |
| PRBS7 bits compared | at least 254 (`prbs_tt_bits`; `prbs_bits`) | 256 | 256 | 256 | met |
| smallest eye height, differential, far end | at least 30 mV at ss (`eye_height`); stretch 45 mV | 79.1 mV | 81.4 mV | 73.1 mV | met on the schematic; the row asks for the extracted output stage, not drawn yet |
| smallest eye width | at least 0.30 UI at ss (`eye_width`) | 0.44 UI | 0.42 UI | 0.44 UI | met on the schematic, as above |
| energy, all lane supply current over the compared bits at 8 Gb/s | at most 24 pJ/bit at tt (`energy`); stretch 12 | 3.98 pJ/bit | 3.47 | 4.43 | met (stretch too) |
| duty detector output `dd_up` at DCC code 16 | printed, no row | 0 | 0 | 0 | printed |

`dd_up` is the duty detector's output at the end of the run (1 when corrected
phase 0 is high longer than half the period). The run lasts 51 ns and the
detector's filters need about 200 ns from power-up to settle (its block bench,
`benches/blocks/dutydet_tb.sp`, tt_1v80_25C), so in the lane run it shows the
detector loading its phase and clocking, not yet a duty decision.

256 bits without an error show that the lane carries data at each corner in this
run; they prove no error rate. The eye figures are the smallest of the three eyes
over those 256 bits, at the slicer's best phase, on a noiseless simulation.

Output-stage figures from its own block bench (`benches/blocks/txout_tb.sp`,
schematic with wire loads); the specification judges them on benches `levels` and
`taps`, which are not written yet, so signoff lists them as open:

| figure | limit (row) | tt_1v80_25C | ss_1v71_85C | ff_1v89_0C |
|---|---|---|---|---|
| ratio of level mismatch at the pad, post tap off | at least 0.92 (`rlm`) | 0.966 | 0.956 | 0.970 |
| de-emphasis range, post-tap code 0 to 15 | at least 5 dB (`deemph_range`) | 5.77 dB | 5.72 dB | 5.79 dB |

The far-end eye at the typical corner, from the same bench (`make lane`;
`benches/lane.py` draws it), and the channel's loss (`make channel`;
`benches/channel/plot_channel.py`):

![far-end eye, tt_1v80_25C](docs/eye_tt_1v80_25C.png)
![channel loss](docs/channel_loss.png)

### The post-tap code
The lane runs with the post tap at code 12 of 15 (12 legs of 266.7 uA: 3.2 mA of the 4.0 mA post cell).
It was chosen on this channel (8.0 dB at 2 GHz for the line, 200 fF pads) as the
code of largest far-end eye height, from a sweep on the transistor output stage
and bias with their front end stood in by timed sources (`benches/lane.py lane
--frontend-standin --post N`, tt_1v80_25C, schematic with wire loads): smallest
eye height 63.5 mV at code 8, 73.7 at 10, 78.7 at 12, 76.6 at 14, 76.2 at 15.
The channel's one-UI pulse response gives the reason (`benches/channel/channel_pulse.py`,
with pads, 50 ohm ends; cursors as fractions of the DC gain): main cursor 0.626,
first post-cursor 0.134, second 0.063. The post tap subtracts a scaled copy of
the previous symbol, which cancels part of that post-cursor (0.134 / 0.626 = 0.21
of the main cursor) at the cost of main-cursor height; the sweep shows the eye
growing up to code 12 and shrinking slowly past it, where the lost main-cursor
height outweighs the post-cursor removed. The training loop of the specification will pick
the code itself once the logic is written.

Only `signoff`'s last line `SIGNOFF PASS` is a sign-off; the project ends
`SIGNOFF OPEN` today, with every open row in `signoff/pending`.

## Two commands

On a fresh machine with the kit and tools of this workplace (`$PDK_ROOT`
holding sky130A, ngspice, and the sign-off command `signoff` on PATH):

    make lane    # the whole transistor lane at the typical corner, PRBS7 to the far end, and its eye PNG (about 15 min)
    make test    # the unit tests, then `signoff run signoff/lane.toml`, whole (about 17 min with three free cores)

Each sets up its own Python environment (`build/venv`, from `requirements.txt`)
on first use. `.ci/run` installs the system packages it needs and calls
`make test`. `make help` lists every target.

The project needs `signoff`, the machine's tested sign-off command: it runs the
project's benches at the corners of the specification and holds each figure to
the locked limits in `signoff/lane.limits.toml` (an unchanged copy of the
specification's locked file, included by `signoff/lane.toml`). Its last line is
the verdict: only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every miss is
listed in `signoff/pending`; `SIGNOFF FAIL` fails CI.

## The tree

| folder | what |
|---|---|
| `spice/` | one block a file (`ckbuf dcc dutydet pulsegen ser4 retime cmlmux4 icell postcell term bias`), and the levels above, `txout.sp` and `lane.sp` |
| `benches/` | `lane.py` (the lane bench), `channel_gen.py` and the generated `channel.sp`, `farend.sp`, `lanemeas/` (PRBS, PAM4 map, slicer, eye, energy), `blocks/` (a bench deck a block) |
| `tests/` | unit tests of the measurements, the channel and the bench script |
| `docs/` | `architecture.md` (pins, timing plan, loads), plots |
| `notes/` | each design failure met, with its cause and fix |
| `signoff/` | the configuration, the locked limits, `pending` |

## How the benches make their figures true

For this kind of project (`models`), `signoff` takes the lane bench's figures
as printed: it does not itself check that the corners are simulated, that the
blocks are transistors, or that a figure comes from a simulation. The lane bench
makes these true itself: it builds one ngspice deck from `$SIGNOFF_HEADER` (the
corner's kit models, supply and temperature) and `$SIGNOFF_NETLIST` (every leaf
block as listed in `signoff/lane.toml`), includes `spice/txout.sp` and
`spice/lane.sp`, which hold only block instances and `cw_*` wire-load estimates,
and reads every figure from that one transient run. Every clock and data source
is a bench source behind 50 ohm with 50 ps edges; the reference current is a bench
source; nothing ideal stands inside or between the blocks.
