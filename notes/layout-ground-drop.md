# Output stage layout: the tail sources above the vss pin (supply drop)

Since: bench pi takes licon at the tech file's high variant (280 ohm) and the
worst of the three corners' currents: 2.5791 mV (note "Output stage layout:
bench pi's network left out the muxes' own paths").

Since replaced: `layout/ground_drop.py` and its `make ground-drop` solved metal
2 and above only, a rectangle as a bar along its longer side, with currents
typed in. Bench pi (`benches/pi.py`, `layout/pi_net.py`; `make ground-drop` now
runs it) solves every layer from each device's licons to the pins, plates in
two dimensions, with the currents of the schematic's operating point: 2.047 mV
on this note's mesh (note "Output stage layout: bench pi's first grid did not
solve (slivers)" for its solver, and the row em_density's note for the
current densities). The figures below are the metal-2-and-above solve's.

Checks named here: `make ground-drop` (`layout/ground_drop.py` on the network
that `layout/txout.tcl` writes beside the drawing, `build/layout/txout_ground.txt`,
with the sheet and cut resistances of the kit's technology LEF,
`sky130_fd_sc_hd__nom.tlef` and `__max.tlef`; every current at its largest:
266.7 uA a unit leg, the mux current of ss with low resistors, 0.54 V / 375 ohm
= 1.44 mA a mux, post tap at code 15, 8 mA into each termination's vdd end),
and `signoff run signoff/txout.toml` (DRC, LVS, bench rlm, faults).

## What failed

The first draw (the drawing of commit b315bb1; the same script with only the
network written beside it, commit 2dcd1c4, draws the same cells, compared cell
by cell) took each array row's and the mux row's vss on a 2 um (mux row 1.6
and 1.3 um) metal 2 rail, tied only at the 4 um metal 4 spine at the left
edge, with one vss pin at its foot. The tail gates take their bias from
`spice/bias.sp`, a schematic outside the stage whose reference devices sit
on the stage's vss pin (`spice/lane.sp` joins both to one vss node), so a
tail whose source sits above the pin loses that much of its Vgs: a leg's
current and a mux's current (its swing, and with it the mux levels) fall
with it, more at the far end of each rail than at the spine.

`layout/ground_drop.py` on that draw's network (nominal LEF): a leg's source
up to 38.5 mV above the pin (at x 155, row 3), a mux current source up to
49.3 mV (the post LSB mux, at the rail's far end); on vdd the mux loads' tops
up to 45.7 mV below the vdd pin and the terminations' vdd ends 13.0 mV.

## Fix

A supply mesh tied at both ends (commits fa0352b, 1c69a60, a437f6e):

- vss: a metal 5 strap over each array row's tails (7.2 um wide) and one over
  the mux row's two rails and tails (17.5 um), each from a metal 5 spine at the
  left edge to a second one at x 171..177 (metal 3 where the pad lines cross
  it); both spines are pin pieces of the one vss port. Every metal 2 rail
  climbs to its strap through via2, via3 and via4 arrays in each gap of at
  least 1.4 um that the other metal 3 and 4 leave.
- vdd: a metal 5 strap over the mux row's vdd rail, stacked to it, from a vdd
  pin piece at the left edge to the vdd spine at the right.
- The bias: its replicas stay in `spice/bias.sp` on the lane's vss node; the
  figures below are each source's offset from the stage's vss pins (held at
  0 V over their whole metal 5 extent, the level above's vss), which is the
  replicas' reference.

Each rectangle, via region, current and pin of the network is written by the
same Tcl call that paints it (`Gw`, `GV`, `Gs`, `Gpin` in `layout/txout.tcl`),
so the network follows the drawing. A one-off check of commit a5d4a9f's
drawing with KLayout (outside the tests): all 826 wire and 4 pin rectangles
lie wholly on their layer in `build/layout/txout.gds`, every one of the 274
via regions holds at least the cuts that `ground_drop.py` counts, the 101
current points lie on metal, and each pin rectangle holds a label of its net.

Figures (`make ground-drop`, commit a5d4a9f; commit 8ddf4d3 draws the same
cells and writes the same network, compared line by line):

| figure | nominal LEF | maximum LEF |
|---|---|---|
| worst vss source offset (a mux current source, post LSB mux) | 0.863 mV | 1.213 mV |
| worst unit-leg source offset (legs span) | 0.531 mV (0.18 .. 0.53) | 0.712 mV |
| the same with vss tied at the left pin alone | 1.497 mV (a leg) | not run |
| vdd: a mux load's top below the pin | 1.417 mV | 2.015 mV |
| vdd: a termination's vdd end below the pin (termp and termn equal) | 2.585 mV | 3.247 mV |

`make ground-drop` fails above 3 mV on vss (the limit is the source offset;
the vdd figures are printed beside it). The terminations' vdd ends are mirror
images and sit equally low, so their 2.6 to 3.2 mV (all 8 mA of each taken at
the strap's centre) moves the pads' common mode, not their difference. The
extraction the benches simulate is capacitance only: these drops are not in
bench rlm's figure.

The DRC and LVS that the mesh cost on the way (stacks against the
common-source buses and the wide-metal spacing) are in the layout script's
comments at each array; `signoff run signoff/txout.toml` on commit a5d4a9f's
drawing ended `SIGNOFF PASS` (`notes/layout-txout.md`, item 10).

## The right end of the mux row's strap

In review of that drawing, the ground solver's figure broke down as: 0.67 mV
of the worst 0.863 mV in the mux row's metal 5 strap, whose right end reached
the pins only through about 0.68 ohm, since the right spine's metal 5 above
the pad lines was no pin and joined the pin piece below them through a 3 um
metal 3 bridge under the pad lines (1.50 mV with the left pin alone).

Fix (`layout/txout.tcl`): that upper piece (x 171 .. 177, y 135.6 .. 155.5)
is a third pin piece of the vss port (`Gpin`, the same port number; LVS sees
one vss net as before, and `spice/txout.sp`'s port list is unchanged), and the
bridge is 6 um, the spine's width. The datasheet ("Integrating the output
stage") asks the level above to tie every vss and vdd pin piece along its
length.

`make ground-drop` on that drawing, when it still ran `layout/ground_drop.py`
(nominal / maximum LEF; the figures of that solver, metal 2 up): worst source
offset 0.531 / 0.712 mV (a leg; mux sources 0.428 / 0.621 mV); with the upper
piece left untied (its pin line taken out of the network file, the bridge
6 um) 0.800 / 1.163 mV (a mux source); with vss tied at the left pin alone
1.491 mV (nominal, a leg). vdd: the terminations' vdd ends 1.504 / 1.890 mV
under the pin, their metal 5 to the spine now 3.35 um
(note "Output stage layout: via arrays and wires over half the LEF's current limit"); the mux loads 1.417 / 2.015 mV.

Bench pi on the drawing with that piece and bridge and the current-density
pass (`signoff sim signoff/lane.toml pi --corner tt_1v80_25C --out
build/simpi`; every layer from the licons up, the technology LEF's largest
resistances, the schematic's operating point at tt, full scale, post tap at
code 15): `ground_drop_mv` 2.0467 mV (a unit leg's end source stripe, C_t2:
the array's vss paths did not change, and the drawing before read the same);
the mux sources 1.42 mV (1.86 mV on the drawing before). The same solve with
a pin taken out of the network (one-off runs, `benches/pi.py --network` on
an edited copy): the upper piece untied, 2.0467 mV (mux sources 1.81 mV);
vss at the left piece alone, 3.147 mV (a leg, A_t3), over the
specification's 3 mV. vdd (not gated): the mux loads' heads 3.57 mV, the
terminations' vdd ends 18.2 mV below the vdd pins.
