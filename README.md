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

RESULTS_TABLE

Only `signoff`'s last line `SIGNOFF PASS` is a sign-off; the project ends
`SIGNOFF OPEN` today, with every open row in `signoff/pending`.

## Two commands

On a fresh machine with the kit and tools of this workplace (`$PDK_ROOT`
holding sky130A, ngspice, and the sign-off command `signoff` on PATH):

    make lane    # the whole transistor lane at the typical corner, PRBS7 to the far end, and its eye PNG (about 15 min)
    make test    # the unit tests, then `signoff run signoff/lane.toml`, whole (about 30 min)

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

Kind models of `signoff` does not check that corners are simulated, that the
blocks are transistors, or that a figure comes from a simulation. The lane bench
makes these true itself: it builds one ngspice deck from `$SIGNOFF_HEADER` (the
corner's kit models, supply and temperature) and `$SIGNOFF_NETLIST` (every leaf
block as listed in `signoff/lane.toml`), includes `spice/txout.sp` and
`spice/lane.sp`, which hold only block instances and `cw_*` wire-load estimates,
and reads every figure from that one transient run. Every clock and data source
is a bench source behind 50 ohm with 50 ps edges; the reference current is a bench
source; nothing ideal stands inside or between the blocks.
