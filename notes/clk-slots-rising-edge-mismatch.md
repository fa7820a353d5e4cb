# clock path: the slots under mismatch are the copies' rising edges, and a duty loop per phase makes them worse

## What failed
Bench duty's check run at the code found (ten mismatch samples at tt_1v80_25C,
45 % and 55 % injected, one DCC code for the four copies) gave slot skew 3.94 ..
17.07 ps against the 6 ps of row `slot_skew_mismatch`. The first plan was a duty
loop per phase (each copy's duty to 50 % through a detector that sees it) and a
timing trim of each phase (`spice/ckdly.sp`, both edges) closed from spacing
detectors.

## What the waves say
A scratch reading of those ten check runs' own waves (`check/wave.txt` of each
bench duty folder of the clean-clone CI run of tree d61f603; the four corrected
phases and the four pulses, means over the 10 periods the figure uses; the
script was not kept):
- The spacings of the four copies' rising edges lie from 243.1 to 261.8 ps
  against 250 (sample 5 at 45 %: 251.8 / 243.5 / 261.4 / 243.3 ps). One rerun
  of that sample's check deck with the ckbuf outputs saved split it: at the
  ckbuf outputs the rising edges are 0 / +0.7 / -2.4 / +2.7 ps off, at the dcc
  outputs 0 / +1.8 / -4.7 / +6.7 ps: ckbuf and dcc add about alike. The dcc
  moves only falling edges, so no DCC code moves a rising edge.
- A handover h_k is the midpoint of p_k+1 rising (the rise of phase k+2) and p_k
  falling (the fall of phase k). Moving each phase's fall to 50 % duty (each
  copy's fall shifted by its own duty error, the pulse ends following their
  phase's fall one for one) gives slot skew 5.1 .. 21.9 ps over the ten samples:
  over 6 ps in six of them and worse than with the shared code in five, because
  the falls that the shared code left uneven were partly covering the rising
  edges' errors.
- Each phase's fall moves its own handover alone. Choosing the four falls to
  make the four slots equal gives every phase's duty within 48.77 .. 51.22 %
  (the duty rows allow 48 .. 52 %). With the DCC's real step (about 6 ps of fall
  a code at tt, 5.6 .. 6.4 ps over the copies from the characterisation runs at
  codes 16 and 24), the best integer codes give slot skew 0.66 .. 2.84 ps in
  every sample, duties 48.55 .. 51.30 %.
- A rising-edge trim would move two handovers alike (phase k's rise starts
  pulse k-1, its fall ends pulse k, and h_k-2 and h_k move together): with all
  duties at 50 % it sets only the spacing of the pair (h0, h2) against (h1, h3).
  The pulse generator's own slices add a further 2 to 3 ps between h0 and h2
  in sample 5, which only the falls can take out.

## What follows from it (the lane still carries one shared code)
The falling edges are the handover trims: each dcc copy on its own code, closed
by the logic from three detectors on the pulses themselves (A: slots 1 + 2
against half the period, B: slots 2 + 3, Q: slots 0 + 2 against slots 1 + 3; at
zero together they mean four equal slots), after a duty loop that finds the
common code on both duty detectors (k0 / k180 and k90 / k270). The timing trim
`spice/ckdly.sp` is not needed for the slots, and its insertion delay (191 ps
at tt) would move the retimers' phases against the serialisers'. Built so far,
as a block alone: the slot detector `spice/slotdet.sp` (its own note). Its
offsets at the three corners are under a code, but under the kit's mismatch
its random offset is several codes (its header), so the logic must cancel it:
the detector gets an input swap (chop) and the slot loop runs in both states
and keeps the midpoint. The per-phase codes in the lane, the model (each copy's
falling edge alone, its rising edge and the pulse slices' delays from the
clock path's characterisation) and the logic (per-phase registers, the slot
loop) were built beside it and are not in this tree yet: with the slot loop's
first end rule, bench duty's model loop ended with 6.0 ps of model slot skew
at tt with 45 % injected (6.36 ps on the transistors at those codes), because
the three detectors were stepped on shared codes and stopped while one of them
was still off. A second loop, also not in this tree, steps each detector on its
own code (A on phase 180's, B on phase 270's, Q on phase 90's, phase 0's the
reference), runs two passes, the slot detectors' inputs swapped in the second
(chop), keeps the two passes' mean and re-centres the four codes' mean on the
duty detectors; tracking steps the common mode only when both duty detectors
agree and judges each slot detector in both chop states. On the model (bench
logic, typical params, copy 2's rising edge 12 ps late) it ended with 5.61 ps of
slot skew without detector offsets and 5.54 ps with offsets of +3 / -4 / +12 ps
on A / B / Q, the codes within one of each other: the offsets cancel, but B and
Q dither together and leave about 5.6 ps, near the 6 ps of the row. Tracking
with the offsets held the codes within one code over 20 000 word clocks. The
logic's slow-corner setup was -0.065 ns on the chop's path into the codes.
What is left: a loop whose end leaves the slots within about 3 ps, a slot
detector fit to close it (its chop attempt, "slotdet: chopping the slot
detector"), and a DCC whose range holds the per-copy offsets at every corner.

## The three attempts at row slot_skew_mismatch, and where it stands
This tree keeps one DCC code for the four copies: 3.94 .. 17.07 ps over the ten
samples at tt (8 over 6 ps). Three closed loops on per-copy falling-edge codes
were built and run beside it, each on a tree not merged:
1. The first slot loop, the three detectors stepping shared codes (branch
   `int16`): bench duty at tt with 45 % injected, two samples: the model ended
   at 6.0 ps (6.36 ps on the transistors at those codes) and 9.5 ps; the loop
   stopped while detector B was still off.
2. One code a detector (A on phase 180's, B on 270's, Q on 90's), two chopped
   passes and their mean, a detector settled when its latest step reversed the
   one before (branch `loop16`, before commit 4cc1d84): the nominal run and
   sample 1 never ended (train_fail cause 5; note "logic: the slot loop never
   ended on detectors that read their history at zero"), no figure.
3. The same with a detector settled when either of its last two steps reversed
   (branch `loop16`, commit 2edca1a; note "clock path: the per-phase loops
   closed on the model, measured on the transistor clock path under
   mismatch"): 0.72 .. 10.43 ps over the 19 samples that reached the check (45
   and 55 % injected, ten each), 6 over 6 ps, one sample in train_fail cause 6;
   rows `overlap_mismatch` (2.06 ps) and `duty_mismatch` (47.22 %) missed in one
   sample, and the nominal runs at 5.29 .. 5.89 ps.

Analysis (from attempt 3's runs): the model's slots lie within about 1 ps of
the transistors', so the loop gets what its codes promise; a code moves a
handover by 2.6 .. 3.0 ps at tt, a sign loop ends each handover up to one code
off its best, and one slot lies between two handovers, so up to 5.1 .. 6.0 ps
sits in one slot before any detector offset. With the present DCC step a
sign-detector loop cannot hold 6 ps in every sample; the best integer codes do
(1.0 .. 2.8 ps on the model). What would: a handover step of about 1.5 ps or
less (a finer DCC step, or a separate fine trim of each copy's edges), an end
that keeps the middle of the dither's codes, a rising-edge trim for samples
like 45 % sample 5, and the detectors' chop in the lane. Row
`slot_skew_mismatch` stays pending with this tree's figure and attempt 3's best
(10.43 ps at worst).

A finer DCC step, tried since at block level on a tree not merged (branch
`dccfine`, commit dba4f80; its notes "dcc7: a DCC with a quarter-code step, at
block level" and "dcc7: the fine legs' share of a unit step is not their
capacitor ratio" there): the lane's dcc with two more
bank legs of about a quarter and a half unit (7-bit code) steps at most 0.257 %
(1.3 ps of handover) at tt, ss_1v71_85C and ff_1v89_0C with the range kept
(`dcc7_tb`, schematic), but its codes are not monotonic at low codes at all
three corners (5 / 13 / 3 negative steps, DNL down to -2.3 LSB at ss) and at ss
under mismatch: the small legs charge through the unit's switch and follow the
ramp better, so their share of a unit grows at fast ramps and weak switches. Not
taken further yet: each fine leg's RC made equal to a unit's (a series resistor)
is the next thing to try.
