# Channel model: one loss branch a section, taken in turn, failed

Bench side, `benches/channel/channel_gen.py`. Figures from the generator's own ABCD
cascade of the ladder, compared with the distributed line of the same R, L, G, C
(the comparison the generator still prints).

## The attempt
To keep the element count low, each of 40 sections (td = 0.5 ns) carried one skin
branch (r || l) and one dielectric branch (r + c), the branch index cycling
through 8 fitted corners (3 MHz to 40 GHz skin, 3 MHz to 60 GHz dielectric): the
sum over the line was the fitted R(f) and G(f) exactly, at 7 elements a section.

## What went wrong
- At 4 GHz the ladder lost 16.1 dB where the distributed line loses 13.2 dB; at
  10 GHz 31.9 dB against 28.2 dB.
- Cause: the sections were no longer alike. At an in-band frequency a dielectric
  branch whose corner lies above it is a capacitor, and one instance of the upper
  branches (about 0.3 pF) was twice the section's own 0.15 pF; a skin branch whose
  corner lies below is a resistor of several ohms. The pattern repeated every 8
  sections (100 ps), a grating whose first Bragg frequency, 1 / (2 x 100 ps) =
  5 GHz, sat in the band.
- Lumping every branch into one cell every 4 sections (10 cells, 50 ps) failed
  the same way: |S11| up to -11 dB, 1.8 dB extra loss at 6 GHz.

## The fix
- Every section carries every branch, so the sections are alike and the loss
  repeats every td / nsec: 20 sections of 0.4 ns / 20 = 20 ps, first Bragg
  frequency 25 GHz, each section two lossless LC cells (cell cutoff 31.8 GHz).
- Fewer branches pay for it: 3 skin and 3 dielectric, their corners picked on a
  grid to minimise the largest relative error of the fit over 50 MHz to 10 GHz
  (5.4 % skin, 6.2 % dielectric); 341 elements a leg, 686 in `channel`.
- Result: the ladder is within 0.03 dB of the distributed line at 2 GHz, 0.19 dB
  at 4 GHz, 1.0 dB (4 %) at 8 GHz; |S11| of the line alone stays below -24 dB
  from 1 to 8 GHz (with the 200 fF pads it reaches -13 dB at 8 GHz).
- The remaining excess loss at 8 GHz is the lumped ladder's own (attenuation a
  section rises as the cells approach cutoff); 24 sections (822 elements) bring it
  to 0.7 dB, 16 sections (550 elements) raise it to 1.6 dB.
